"""Named mismatch draws: threshold offsets of the comparators' input pairs."""

import numpy as np

SIGMA = 5e-3
SEEDS = {"A": 11, "B": 23, "C": 37}
SUBADCS = 4
THRESHOLDS = 7
PAIRS = ("in", "ref")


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
