"""Peak-distortion model of the slice, built from block simulations at one corner."""

import json
from pathlib import Path

import numpy as np
from scipy.special import erfcinv

from vibrad.equaliser import UI, least_rounding

NOISE = 1.5e-3            # rms at the ADC input
JITTER = 0.8e-12          # rms
BER = 1e-12
TAIL_SYMBOLS = 16
LINEAR_CODES = range(8, 64)
SUBADCS = 4
THRESHOLDS = 7


def q_factor(ber=BER):
    return float(np.sqrt(2.0) * erfcinv(2.0 * ber))


# PULSE

def flipped_probe_pulse(with_probe, without_probe, probe_start, span):
    """Half the difference of two runs that differ only in the probe symbol, at probe_start + span.

    Each run is a (time, value) pair on its own time grid.
    """
    values = []
    for t, v in (with_probe, without_probe):
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
        if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
            raise ValueError("a pulse run needs one-dimensional time and value of equal length")
        if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
            raise ValueError("a pulse run holds NaN values or a time that does not increase")
        times = probe_start + np.asarray(span, dtype=float)
        if times[0] < t[0] or times[-1] > t[-1]:
            raise ValueError("the pulse span reaches outside a run")
        values.append(np.interp(times, t, v))
    return (values[0] - values[1]) / 2


def sampled(span, pulse, instant, first, last, gain=1.0):
    """gain x pulse at instant + m UI, for m = first..last."""
    times = instant + UI * np.arange(first, last + 1)
    if times[0] < span[0] or times[-1] > span[-1]:
        raise ValueError(f"cursors {first}..{last} at {instant * 1e12:.1f} ps reach outside the pulse")
    return gain * np.interp(times, span, pulse)


def slope(span, pulse, instant, gain=1.0, step=1e-12):
    ahead, behind = np.interp([instant + step, instant - step], span, pulse)
    return gain * (ahead - behind) / (2 * step)


def memory(cursors, main, fraction=0.01):
    """Post-cursors up to the last one above fraction of the main cursor, at least two."""
    post = np.abs(cursors[main + 1:])
    above = np.nonzero(post > fraction * abs(cursors[main]))[0]
    return max(2, int(above[-1]) + 1 if len(above) else 0)


# EYE

def used_thresholds(tap1, tap2):
    return sorted({3 + tap1 * d1 + tap2 * d2 for d1 in (-1, 1) for d2 in (-1, 1)})


def eye(cursors, main, tail, lsb, tap1, tap2):
    """Worst equalised eye of whole-LSB taps, with its budget terms."""
    cursors = np.asarray(cursors, dtype=float)
    if main < 0 or main + 2 >= len(cursors):
        raise ValueError("cursors need the main cursor and two post-cursors")
    h0, h1, h2 = cursors[main:main + 3]
    rounding = abs(h1 - tap1 * lsb) + abs(h2 - tap2 * lsb)
    residual = np.abs(np.delete(cursors, [main, main + 1, main + 2])).sum() + abs(tail)
    return dict(h0=h0, h1=h1, h2=h2, rounding=rounding, residual=residual,
                eye=h0 - rounding - residual)


def worst_offset(offsets, tap1, tap2):
    """Largest threshold offset magnitude at the thresholds that the taps use, over the sub-ADCs."""
    offsets = np.atleast_2d(offsets)
    return float(np.abs(offsets[:, used_thresholds(tap1, tap2)]).max())


def noise_term(slope_value, noise=NOISE, jitter=JITTER, ber=BER):
    """Q(ber) sigma, with sigma the rss of the noise and the jitter through the slope."""
    return q_factor(ber) * float(np.hypot(noise, jitter * slope_value))


# BATHTUB AND LADDER

def bathtub_centre(phases, margins, phase):
    """Checked phases and margins, and the index of the phase nearest to phase."""
    phases = np.asarray(phases, dtype=float)
    margins = np.asarray(margins, dtype=float)
    if phases.shape != margins.shape or np.any(np.diff(phases) <= 0):
        raise ValueError("phases must increase and match the margins")
    if not np.all(np.isfinite(margins)):
        raise ValueError("margins hold NaN values")
    return phases, margins, int(np.argmin(np.abs(phases - phase)))


def bathtub_edges(phases, margins, phase):
    """Phases either side of phase where the margin first falls to zero."""
    phases, margins, centre = bathtub_centre(phases, margins, phase)
    if margins[centre] <= 0:
        raise ValueError("the margin is closed at the sampling phase")
    edges = []
    for direction in (-1, 1):
        i = centre
        while 0 <= i + direction < len(phases) and margins[i + direction] > 0:
            i += direction
        j = i + direction
        if not 0 <= j < len(phases):
            raise ValueError("the bathtub does not close inside the phases searched")
        fraction = margins[i] / (margins[i] - margins[j])
        edges.append(phases[i] + fraction * (phases[j] - phases[i]))
    return edges[0], edges[1]


def timing_margin(phases, margins, phase):
    """Distance in UI from phase to the nearer bathtub edge, 0 where the bathtub is closed at phase."""
    phases, margins, centre = bathtub_centre(phases, margins, phase)
    if margins[centre] <= 0:
        return 0.0
    left, right = bathtub_edges(phases, margins, phase)
    return float(min(phase - left, right - phase) / UI)


def ladder_linearity_pct(lsb, codes=LINEAR_CODES):
    """Worst deviation of FS/(code + 1) from its mean over the codes, in percent."""
    lsb = np.asarray(lsb, dtype=float)
    if lsb.shape != (64,) or not np.all(np.isfinite(lsb)) or np.any(lsb <= 0):
        raise ValueError("the ladder needs 64 positive LSB values")
    codes = np.asarray(list(codes))
    per_step = lsb[codes] / (codes + 1)
    return float(100 * np.abs(per_step / per_step.mean() - 1).max())


# BLOCK MEASUREMENTS

def fit_sampler(held, instants, t_ref, v_ref, apertures):
    """Gain, aperture and pedestal with held = gain x v_ref(instant + aperture) + pedestal.

    The aperture is taken on the grid given, at the least squares residual.
    """
    held = np.asarray(held, dtype=float)
    instants = np.asarray(instants, dtype=float)
    v_ref = np.atleast_2d(np.asarray(v_ref, dtype=float))
    if held.shape != instants.shape or len(held) < 4:
        raise ValueError("the sampler fit needs at least four held values with their instants")
    if len(v_ref) == 1:
        v_ref = np.repeat(v_ref, len(held), axis=0)
    if v_ref.shape != (len(held), len(t_ref)):
        raise ValueError("each held value needs a reference waveform on the reference time")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(v_ref))):
        raise ValueError("sampler data hold NaN values")

    def reference_at(times):
        return np.array([np.interp(time, t_ref, row) for time, row in zip(times, v_ref)])

    best = None
    for aperture in apertures:
        times = instants + aperture
        if times.min() < t_ref[0] or times.max() > t_ref[-1]:
            raise ValueError("an aperture reaches outside the reference waveform")
        x = reference_at(times)
        design = np.column_stack([x, np.ones_like(x)])
        (gain, pedestal), *_ = np.linalg.lstsq(design, held, rcond=None)
        rms = float(np.sqrt(np.mean((design @ [gain, pedestal] - held) ** 2)))
        if best is None or rms < best["rms"]:
            best = dict(gain=float(gain), aperture=float(aperture), pedestal=float(pedestal), rms=rms)
    if np.ptp(reference_at(instants + best["aperture"])) <= 0:
        raise ValueError("the reference does not move at the sampling instants")
    return best


# RECEIVED LEVELS

def received_levels(symbols, cursors, main, tail):
    """y[n] = sum of cursors x d[n - m] + tail x mean of the 16 symbols before the last cursor.

    Symbols before the first one are 0, the transmitter's idle level.
    """
    d = np.asarray(symbols, dtype=float)
    cursors = np.asarray(cursors, dtype=float)
    if not np.all(np.isin(d, (-1, 1))):
        raise ValueError("symbols must be +1 or -1")
    last = len(cursors) - 1 - main
    padded = np.concatenate([np.zeros(last + TAIL_SYMBOLS), d, np.zeros(main)])
    y = np.empty(len(d))
    for n in range(len(d)):
        centre = n + last + TAIL_SYMBOLS
        window = padded[centre - last:centre + main + 1][::-1]
        older = padded[centre - last - TAIL_SYMBOLS:centre - last]
        y[n] = window @ cursors + tail * older.mean()
    return y


def dfe_thresholds(symbols, subadcs, lsb, tap1, tap2, offsets):
    """Threshold that the DFE picks for each symbol with a correct history, offset included."""
    d = np.asarray(symbols, dtype=int)
    thresholds = np.empty(len(d))
    for n in range(len(d)):
        d1 = d[n - 1] if n >= 1 else 0
        d2 = d[n - 2] if n >= 2 else 0
        j = 3 + tap1 * d1 + tap2 * d2
        thresholds[n] = (j - 3) * lsb + offsets[subadcs[n]][j]
    return thresholds


def equalised_margin(levels, symbols, thresholds):
    """min over n of d[n] (y[n] - threshold[n])."""
    levels = np.asarray(levels, dtype=float)
    if not np.all(np.isfinite(levels)) or len(levels) != len(symbols) or len(levels) == 0:
        raise ValueError("levels are garbled or do not match the symbols")
    return float(np.min(np.asarray(symbols) * (levels - np.asarray(thresholds))))


# CASE FILE

CASE_KEYS = ("generator", "corner", "ui_ps", "phase_ps", "cursors_mv", "main", "tail_mv",
             "lsb_mv", "offsets_mv", "noise_mv")
CODES = 64


class CaseError(ValueError):
    pass


def check_case(case, name="case", post_cursors=2):
    """Check a pulse case's keys, shapes and values. The model needs the two post-cursors
    that the DFE cancels; the logic bench's synthetic cases may stop at the main cursor."""
    if not isinstance(case, dict):
        raise CaseError(f"{name}: not a JSON object")
    missing = [key for key in CASE_KEYS if key not in case]
    if missing:
        raise CaseError(f"{name}: missing {', '.join(missing)}")
    cursors = np.asarray(case["cursors_mv"], dtype=float)
    main = case["main"]
    if cursors.ndim != 1 or not isinstance(main, int) or not 0 <= main < len(cursors) - post_cursors:
        raise CaseError(f"{name}: main cursor {main} is not in cursors_mv "
                        f"with {post_cursors} post-cursors after it")
    if np.shape(case["lsb_mv"]) != (CODES,):
        raise CaseError(f"{name}: lsb_mv needs {CODES} values")
    if np.shape(case["offsets_mv"]) != (SUBADCS, THRESHOLDS):
        raise CaseError(f"{name}: offsets_mv needs {SUBADCS} lists of {THRESHOLDS}")
    if case["ui_ps"] != 125:
        raise CaseError(f"{name}: ui_ps is {case['ui_ps']}, not 125")
    values = np.concatenate([cursors, [case["tail_mv"], case["noise_mv"], case["phase_ps"]],
                             np.ravel(case["lsb_mv"]), np.ravel(case["offsets_mv"])])
    if not np.all(np.isfinite(values)):
        raise CaseError(f"{name}: a value is not a finite number")
    if np.any(np.asarray(case["lsb_mv"]) <= 0) or case["noise_mv"] < 0:
        raise CaseError(f"{name}: lsb_mv must be positive and noise_mv not negative")
    return case


def read_case(path, post_cursors=2):
    path = Path(path)
    try:
        case = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CaseError(f"{path}: {error}") from error
    return check_case(case, str(path), post_cursors)


def write_case(path, case):
    Path(path).write_text(json.dumps(check_case(case), indent=1) + "\n")


def loop_stand_in(case):
    """Python stand-in for the RTL's acquisition: the holdable code and taps of least rounding.

    It returns what the RTL's training returns, with locked set and no trace.
    """
    check_case(case)
    h = np.asarray(case["cursors_mv"], dtype=float)[case["main"]:case["main"] + 3]
    setting = least_rounding(*h, np.asarray(case["lsb_mv"], dtype=float))
    return dict(fs_code=setting["code"], tap1=setting["tap1"], tap2=setting["tap2"],
                locked=True, fail=None, words=0, trace=[])
