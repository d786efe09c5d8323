"""Measurements on simulated waveforms and bit streams."""

import numpy as np


# INPUT CHECKS

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("waveforms must be one-dimensional")
    if len(t) != len(v):
        raise ValueError(f"time has {len(t)} points and the waveform {len(v)}")
    if len(t) < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _bits(values, name):
    bits = np.asarray(values)
    if bits.ndim != 1 or len(bits) == 0:
        raise ValueError(f"{name} is empty or not one-dimensional")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(int)


def _interval(t, t_start, t_stop):
    if not t_stop > t_start:
        raise ValueError("t_stop must be later than t_start")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"interval {t_start:g}..{t_stop:g} s lies outside {t[0]:g}..{t[-1]:g} s")


# SEQUENCES

def prbs7(count, state=0x7F):
    """PRBS7 of x^7 + x^6 + 1, so b[n] = b[n-6] xor b[n-7]."""
    if count < 0:
        raise ValueError("count must not be negative")
    state &= 0x7F
    if state == 0:
        raise ValueError("a PRBS7 state of zero never leaves zero")
    bits = np.empty(count, dtype=int)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


# WAVEFORMS

def crossings(t, v, level, rising=True):
    t, v = _waveform(t, v)
    d = v - level
    if rising:
        index = np.flatnonzero((d[:-1] < 0) & (d[1:] >= 0))
    else:
        index = np.flatnonzero((d[:-1] > 0) & (d[1:] <= 0))
    fraction = -d[index] / (d[index + 1] - d[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times):
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise ValueError("sample times hold NaN or infinite values")
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError(f"a sample time lies outside {t[0]:g}..{t[-1]:g} s")
    return np.interp(times, t, v)


def _integral(t, v, t_start, t_stop):
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    return np.trapezoid(values, times)


def energy_pj_per_bit(t, supply_current, vdd, t_start, t_stop, bits):
    t, current = _waveform(t, supply_current)
    if bits <= 0:
        raise ValueError("bits must be positive")
    _interval(t, t_start, t_stop)
    return vdd * _integral(t, current, t_start, t_stop) / bits * 1e12


def differential_offset(t, vp, vn, t_start, t_stop):
    t, vp = _waveform(t, vp)
    _, vn = _waveform(t, vn)
    _interval(t, t_start, t_stop)
    return _integral(t, vp - vn, t_start, t_stop) / (t_stop - t_start)


def offset_from_reference(t, v, t_ref, v_ref, t_start, t_stop):
    """Mean of v less a reference on its own time grid, over t_start..t_stop.

    With the reference the same data through a DC-coupled load, the data's own level drops out
    and what is left is the offset of v, a stored charge included.
    """
    t, v = _waveform(t, v)
    t_ref, v_ref = _waveform(t_ref, v_ref)
    _interval(t, t_start, t_stop)
    _interval(t_ref, t_start, t_stop)
    return _integral(t, v - np.interp(t, t_ref, v_ref), t_start, t_stop) / (t_stop - t_start)


def window_errors(t, v, sample_times, level, guard=100e-12):
    sample_times = np.asarray(sample_times, dtype=float)
    centre = sample(t, v, sample_times) > level
    early = sample(t, v, sample_times - guard) > level
    late = sample(t, v, sample_times + guard) > level
    return int(np.count_nonzero((early != centre) | (late != centre)))


# EYE

def eye(t, v, ui, t_ref, t_start, t_stop, points=64):
    """Fold v at period ui from t_ref, one row per whole UI inside t_start..t_stop."""
    t, v = _waveform(t, v)
    _interval(t, t_start, t_stop)
    if ui <= 0 or points < 2:
        raise ValueError("ui must be positive and points at least 2")
    phase = np.linspace(0.0, ui, points)
    first = int(np.ceil((t_start - t_ref) / ui - 1e-9))
    last = int(np.floor((t_stop - t_ref) / ui + 1e-9)) - 1
    if last < first:
        raise ValueError("the interval holds no whole UI")
    starts = t_ref + ui * np.arange(first, last + 1)
    traces = sample(t, v, (starts[:, None] + phase[None, :]).ravel())
    return phase, traces.reshape(len(starts), points)


def eye_height(traces, column):
    values = np.asarray(traces, dtype=float)[:, column]
    if np.any(~np.isfinite(values)):
        raise ValueError("eye traces hold NaN or infinite values")
    upper = values[values > 0]
    lower = values[values < 0]
    if len(upper) == 0 or len(lower) == 0:
        raise ValueError("eye has traces on one side of zero only")
    return upper.min() - lower.max()


# DECISIONS AGAINST HELD VOLTAGES

def decision_errors(held, thermometers, thresholds, overdrive=2e-3):
    """Captured comparator bits that disagree with the held voltage by more than the overdrive.

    thermometers and thresholds are [symbol][threshold]; a bit is expected high when the held
    voltage is above its threshold.
    """
    difference, bits = _decisions(held, thermometers, thresholds)
    wrong = (difference > 0) != bits
    return int(np.count_nonzero(wrong & (np.abs(difference) > overdrive)))


def decision_overdrive(held, thermometers, thresholds):
    """Least |held - threshold| over every captured decision, arrays as for decision_errors."""
    difference, _ = _decisions(held, thermometers, thresholds)
    return float(np.abs(difference).min())


def _decisions(held, thermometers, thresholds):
    held = np.asarray(held, dtype=float)
    bits = np.asarray(thermometers)
    thresholds = np.asarray(thresholds, dtype=float)
    if held.ndim != 1 or len(held) == 0:
        raise ValueError("held voltages are empty or not one-dimensional")
    if bits.shape != thresholds.shape or bits.shape[0] != len(held) or bits.ndim != 2:
        raise ValueError("thermometers, thresholds and held voltages do not match")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("thermometers hold values other than 0 and 1")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(thresholds))):
        raise ValueError("held voltages or thresholds hold NaN values")
    return held[:, None] - thresholds, bits.astype(bool)


# BIT COMPARISON

def compare_bits(sent, received, window):
    """Find the latency L with received[i] = sent[i - L] over the last window bits."""
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if window <= 0 or window > len(received):
        raise ValueError(f"window {window} does not fit {len(received)} received bits")
    first = len(received) - window
    latencies = range(max(0, len(received) - len(sent)), first + 1)
    if len(latencies) == 0:
        raise ValueError("sent is too short for any latency over the window")

    compared = received[first:]
    errors = [int(np.count_nonzero(compared != sent[first - latency:len(received) - latency]))
              for latency in latencies]
    best = int(np.argmin(errors))
    return dict(latency=latencies[best], errors=errors[best], bits=window)
