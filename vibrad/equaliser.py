"""Whole-LSB DFE decisions, and the FS code, taps and phase from a sampled pulse response."""

import numpy as np

from vibrad import mismatch

UI = 125e-12


def cursors(span, pulse, phase, pre=1, post=None):
    """Pulse sampled at phase + m UI, from m = -pre."""
    post = post if post is not None else int((span[-1] - phase) / UI)
    times = phase + UI * np.arange(-pre, post + 1)
    return np.interp(times, span, pulse)


TAPS = [(t1, t2) for t1 in range(-3, 4) for t2 in range(-3, 4) if abs(t1) + abs(t2) <= 3]


def cluster_codes(h0, h1, h2, lsb):
    """FS codes that put one history's cluster, h0 + s1 h1 + s2 h2, on a whole-LSB threshold.

    These are the codes that the FS loop can settle on: it pins a cluster on a threshold.
    """
    codes = set()
    for s1 in (-1, 1):
        for s2 in (-1, 1):
            cluster = h0 + s1 * h1 + s2 * h2
            for level in (1, 2, 3):
                codes.add(int(np.argmin(np.abs(level * lsb - cluster))))
    return sorted(codes)


def least_rounding(h0, h1, h2, lsb):
    """Holdable FS code and whole-LSB taps that leave the least rounding |h1 - t1 LSB| + |h2 - t2 LSB|."""
    best = None
    for code in cluster_codes(h0, h1, h2, lsb):
        for t1, t2 in TAPS:
            rounding = abs(h1 - t1 * lsb[code]) + abs(h2 - t2 * lsb[code])
            key = (round(float(rounding), 9), code)
            if best is None or key < best[0]:
                best = (key, dict(code=code, tap1=t1, tap2=t2, rounding=rounding))
    return best[1]


def choose_setting(span, pulse, lsb, offsets):
    """Phase, FS code and whole-LSB taps with the widest peak-distortion margin."""
    best = None
    shift = mismatch.threshold_shift(offsets).max(axis=0)
    peak = span[np.argmax(pulse)]
    for phase in np.arange(peak - UI, peak + UI, 1e-12):
        h = cursors(span, pulse, phase)
        h0, h1, h2 = h[1], h[2], h[3]
        if h0 <= 0:
            continue
        residual = np.abs(h).sum() - abs(h0) - abs(h1) - abs(h2)
        for code in cluster_codes(h0, h1, h2, lsb):
            for t1, t2 in TAPS:
                used = {3 + t1 * d1 + t2 * d2 for d1 in (-1, 1) for d2 in (-1, 1)}
                offset = max(shift[j] for j in used)
                margin = (h0 - abs(h1 - t1 * lsb[code]) - abs(h2 - t2 * lsb[code])
                          - residual - offset)
                key = (round(margin, 6), -abs(lsb[code] - h0 / 3))
                if best is None or key > best[0]:
                    best = (key, dict(phase=phase, code=code, tap1=t1, tap2=t2,
                                      h=(h0, h1, h2), margin=margin, lsb=lsb[code]))
    if best is None:
        raise ValueError("the pulse has no positive main cursor")
    return best[1]


def memory_ui(span, pulse, phase, h0):
    """UI after the main cursor until the pulse stays under 1 % of it."""
    h = cursors(span, pulse, phase, pre=0)
    above = np.nonzero(np.abs(h) > 0.01 * h0)[0]
    return int(above[-1]) + 1 if len(above) else 1


def bubble_correct(thermometers):
    """Each thermometer bit replaced by the majority of it and its neighbours, as the RTL decoder does.

    The code is padded with a set bit below threshold 0 and a clear bit above threshold 6.
    """
    raw = np.asarray(thermometers)
    if raw.ndim != 2 or raw.shape[1] != mismatch.THRESHOLDS or not np.all((raw == 0) | (raw == 1)):
        raise ValueError(f"thermometers must be [symbol][{mismatch.THRESHOLDS}] bits")
    raw = raw.astype(bool)
    below = np.column_stack([np.ones(len(raw), dtype=bool), raw[:, :-1]])
    above = np.column_stack([raw[:, 1:], np.zeros(len(raw), dtype=bool)])
    return (below & raw) | (raw & above) | (below & above)


def decide(thermometers, tap1, tap2):
    """Loop-unrolled two-tap DFE on bubble-corrected codes: pick the bit at the history's threshold.

    The history starts at two -1 decisions, the DFE's state after reset.
    """
    corrected = bubble_correct(thermometers)
    decisions = []
    for n, bits in enumerate(corrected):
        s1 = 2 * decisions[n - 1] - 1 if n >= 1 else -1
        s2 = 2 * decisions[n - 2] - 1 if n >= 2 else -1
        decisions.append(int(bits[3 + tap1 * s1 + tap2 * s2]))
    return np.array(decisions, dtype=int)


# TRACKING SETTINGS
# vibrad_tracker stores a cluster pinned on level L at quarter code a as v = L (a + 4), so the
# cluster's level is v u / 4 with u the LSB's step per code, and vibrad_tap_select works on these
# integers in 1/96 of a step. The functions below follow that arithmetic.

CLUSTER_SIGNS = ((1, 1), (1, -1), (-1, 1), (-1, -1))
LEVEL_WEIGHTS = ((3, 8), (2, 12), (1, 24))


def acquired_clusters(h0, h1, h2, lsb):
    """The four stored values v = 3 (a + 4) after acquisition, each cluster pinned on 3 LSB.

    The settled code a is taken where 3 LSB meets the cluster, between whole codes, in quarter codes.
    """
    lsb = np.asarray(lsb, dtype=float)
    codes = np.arange(len(lsb))
    values = []
    for s1, s2 in CLUSTER_SIGNS:
        code = float(np.interp((h0 + s1 * h1 + s2 * h2) / 3, lsb, codes))
        values.append(3 * (int(np.floor(4 * code + 0.5)) + 4))
    return values


def tracking_settings(clusters, tap1, tap2, guard_log2=2, code_min=0, code_max=63):
    """Every cluster, level and FS code that tracking may pin with the taps in use.

    A setting is admitted when its rounding |h1 - tap1 LSB| + |h2 - tap2 LSB|, with the LSB that
    puts the cluster on its level, is at most h0 / 2^guard_log2 and its code lies strictly inside
    the limits. The rounding is returned in DAC steps.
    """
    v0, v1, v2, v3 = (int(v) for v in clusters)
    s0 = v0 + v1 + v2 + v3
    s1 = v0 + v1 - v2 - v3
    s2 = v0 - v1 + v2 - v3
    settings = []
    if abs(tap1) + abs(tap2) > 3:
        return settings
    for cluster, v in enumerate((v0, v1, v2, v3)):
        for level, weight in LEVEL_WEIGHTS:
            code = {1: ((v + 2) >> 2) - 1, 2: ((v + 4) >> 3) - 1, 3: (v + 6) // 12 - 1}[level]
            cost = abs(6 * s1 - tap1 * weight * v) + abs(6 * s2 - tap2 * weight * v)
            if code_min < code < code_max and cost <= (6 * s0) >> guard_log2:
                settings.append(dict(cluster=cluster, level=level, code=code, rounding_steps=cost / 96))
    return settings


def dither_codes(value, level, code_min=0, code_max=63):
    """The two codes either side of the point where a stored cluster meets its level.

    The FS loop steps between these two codes once it has settled, and the code that the tracker
    predicts by rounding is one of them.
    """
    low = int(value) // (4 * level) - 1
    return [code for code in (low, low + 1) if code_min <= code <= code_max]


def pinned_settings(clusters, home, tap1, tap2, guard_log2=2, code_min=0, code_max=63):
    """Every cluster, level and FS code that the loop can hold in tracking with the taps in use.

    home is the trained setting (cluster, level, code). It and every setting of tracking_settings
    are taken at both codes of the loop's dither, and the home code itself is kept as trained.
    """
    found = []

    def add(cluster, level, code, rounding=None):
        if not any((s["cluster"], s["level"], s["code"]) == (cluster, level, code) for s in found):
            found.append(dict(cluster=cluster, level=level, code=code, rounding_steps=rounding))

    cluster, level, code = home
    add(cluster, level, code)
    for near in dither_codes(clusters[cluster], level, code_min, code_max):
        add(cluster, level, near)
    for setting in tracking_settings(clusters, tap1, tap2, guard_log2, code_min, code_max):
        for near in dither_codes(clusters[setting["cluster"]], setting["level"], code_min, code_max):
            add(setting["cluster"], setting["level"], near, setting["rounding_steps"])
    return found

