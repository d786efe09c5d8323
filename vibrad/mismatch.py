"""Named mismatch draws: threshold offsets of the comparators' input pairs."""

import numpy as np

SIGMA = 5e-3
SEEDS = {"A": 11, "B": 23, "C": 37}
SUBADCS = 4
THRESHOLDS = 7
PAIRS = ("in",)             # the slice's preamp: one input pair, its reference sampled on its gates
TWO_PAIRS = ("in", "ref")   # the first preamp, kept for the record benches of its input structure

# Threshold shift per volt of delvtrand on each pair, referred to the pair's gates. dvt_in sits
# on the device whose gate follows inp; in the two-pair preamp dvt_ref sits on the refn device
# of the inn/refn pair. A positive value of either lowers the comparator's threshold, as the
# DC and clocked thresholds benches measure through the preamp.
WEIGHTS = {"in": -1.0, "ref": -1.0}


def draw(name, pairs=PAIRS, sigma=SIGMA):
    """Offsets in volts, indexed [sub-ADC][threshold][pair], filled in that order."""
    rng = np.random.default_rng(SEEDS[name])
    values = rng.normal(0.0, sigma, size=SUBADCS * THRESHOLDS * len(pairs))
    return values.reshape(SUBADCS, THRESHOLDS, len(pairs))


def slice_params(offsets, pairs=PAIRS):
    """Instance parameters of the slice for one draw."""
    words = []
    for k in range(SUBADCS):
        for j in range(THRESHOLDS):
            for p, pair in enumerate(pairs):
                words.append(f"dvt_{pair}_{k}_{j}={offsets[k, j, p]:.6g}")
    return words


def threshold_shift(offsets):
    """Bound on each comparator's input-referred threshold shift, [sub-ADC][threshold]."""
    return np.abs(offsets).sum(axis=2)


def signed_shift(offsets, pairs=PAIRS):
    """Input-referred threshold shift in volts, [sub-ADC][threshold], positive when the
    comparator trips above its nominal threshold."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (SUBADCS, THRESHOLDS, len(pairs)):
        raise ValueError(f"offsets of shape {offsets.shape}, expected "
                         f"{(SUBADCS, THRESHOLDS, len(pairs))}")
    weights = np.array([WEIGHTS[pair] for pair in pairs])
    return offsets @ weights


def comparator_shift(name):
    """Signed threshold shift of every comparator for a named draw, [sub-ADC][threshold]."""
    return signed_shift(draw(name))


def dnl(shift, lsb):
    """DNL in LSB, [sub-ADC][step], from each comparator's threshold shift (its threshold
    less (j - 3) LSB), [sub-ADC][threshold]."""
    shift = np.asarray(shift, dtype=float)
    if shift.ndim != 2 or shift.shape[1] < 2:
        raise ValueError(f"shift of shape {shift.shape}, expected [sub-ADC][threshold]")
    if not lsb > 0:
        raise ValueError(f"LSB of {lsb}")
    return np.diff(shift, axis=1) / lsb


def worst_dnl(shift, lsb):
    """Largest |DNL| in LSB and where it is: (value, sub-ADC, lower threshold index)."""
    values = dnl(shift, lsb)
    k, j = np.unravel_index(np.argmax(np.abs(values)), values.shape)
    return float(values[k, j]), int(k), int(j)
