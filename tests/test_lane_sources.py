import re
import sys

import numpy as np
import pytest

from vibrad import measure, spice

sys.path.insert(0, str(spice.ROOT / "benches"))
import receiver as lane  # noqa: E402


def pwl_wave(points):
    t, v = zip(*points)
    return np.array(t), np.array(v, dtype=float)


def parse_pwl(line):
    values = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_tx_edges_sit_on_symbol_boundaries():
    start = 1e-9
    t, v = pwl_wave(lane.tx_pwl([1, -1, -1, 1], start))
    rising = measure.crossings(t, v, 0.0, rising=True)
    falling = measure.crossings(t, v, 0.0, rising=False)
    assert rising == pytest.approx([start + 3 * lane.UI])
    assert falling == pytest.approx([start + lane.UI])
    # the first edge leaves the idle level, so its middle is at half the swing
    assert measure.crossings(t, v, 0.5, rising=True)[0] == pytest.approx(start)


def test_tx_edge_is_30ps_from_20_to_80_percent():
    t, v = pwl_wave(lane.tx_pwl([-1, 1, 1], 0.5e-9))
    low = measure.crossings(t, v, -0.6, rising=True)[0]
    high = measure.crossings(t, v, 0.6, rising=True)[0]
    assert high - low == pytest.approx(30e-12, rel=1e-6)


def test_tx_swing_is_800_mvppd_into_a_matched_load():
    text = lane.tx_sources(lane.tx_pwl([1, -1], 1e-10), 0.5)
    tp, vp = parse_pwl(next(l for l in text.splitlines() if l.startswith("vtxp")))
    tn, vn = parse_pwl(next(l for l in text.splitlines() if l.startswith("vtxn")))
    open_circuit = (vp - vn).max() - (vp - vn).min()
    assert open_circuit / 2 == pytest.approx(0.8)
    assert (vp + vn) / 2 == pytest.approx(0.5)


def test_clock_phases_lag_by_one_ui():
    text = lane.clock_sources(3e-9)
    waves = {}
    for line in text.splitlines():
        if line.startswith("vck"):
            waves[line.split()[0]] = parse_pwl(line)
    ti, vi = waves["vckip"]
    tq, vq = waves["vckqp"]
    fall_i = measure.crossings(ti, vi - waves["vckin"][1], 0.0, rising=False)
    fall_q = measure.crossings(tq, vq - waves["vckqn"][1], 0.0, rising=False)
    assert fall_i[0] == pytest.approx(lane.phase_fall(0), abs=1e-13)
    assert fall_q[0] == pytest.approx(lane.phase_fall(1), abs=1e-13)
    assert np.diff(fall_i) == pytest.approx(lane.PERIOD)
    rise_i = measure.crossings(ti, vi - waves["vckin"][1], 0.0, rising=True)
    assert rise_i[0] == pytest.approx(lane.CLOCK_DELAY + lane.PERIOD + lane.CLOCK_RAMP / 2, abs=1e-13)


def test_clocks_start_at_their_crossing_level():
    for line in lane.clock_sources(1e-9).splitlines():
        if line.startswith("vck"):
            t, v = parse_pwl(line)
            assert v[0] == pytest.approx((lane.CLOCK_LOW + lane.CLOCK_HIGH) / 2)
            assert v.min() == pytest.approx(lane.CLOCK_LOW) and v.max() == pytest.approx(lane.CLOCK_HIGH)


def test_code_sources_put_the_code_in_binary():
    text = lane.code_sources(37, 0.7)
    levels = [float(l.split()[3]) for l in text.splitlines() if l.startswith("vcode")]
    assert levels == [0.7, 0, 0.7, 0, 0, 0.7]


def test_lane_deck_runs_at_the_trained_code():
    offsets = np.zeros((4, 7, 1))
    taps = {f"{side}{j}": 0.45 + (0.01 * (j - 3) if side == "rp" else -0.01 * (j - 3))
            for side in ("rp", "rn") for j in range(7)}
    body, saved, stop = lane.lane_deck(0.7, 21, [1, -1, 1], 1e-9, 0.5, offsets, taps)
    levels = [float(l.split()[3]) for l in body.splitlines() if l.startswith("vcode")]
    assert levels == [0.7, 0, 0.7, 0, 0.7, 0]
    assert stop == pytest.approx(1e-9 + 3 * lane.UI)
    assert "v(xslice.hp3)" in saved


def test_latches_start_decided_and_gates_at_their_crossed_taps():
    taps = {f"{side}{j}": 0.45 + (0.01 * (j - 3) if side == "rp" else -0.01 * (j - 3))
            for side in ("rp", "rn") for j in range(7)}
    lines = lane.initial_states(0.7, taps).splitlines()
    assert len(lines) == 56 + 28
    assert lines[0] == ".ic v(xslice.xadc0.xc0.master_p)=0.7000 v(xslice.xadc0.xc0.master_n)=0.4000"
    assert ".ic v(xslice.xadc3.xc6.xpreamp.gate_p)=0.42000 v(xslice.xadc3.xc6.xpreamp.gate_n)=0.48000" in lines


def test_staircase_levels_straddle_each_predicted_threshold():
    taps = {f"{side}{j}": 0.45 + (0.025 * (j - 3) if side == "rp" else -0.025 * (j - 3))
            for side in ("rp", "rn") for j in range(7)}
    levels = lane.staircase_levels(taps)
    assert len(levels) == 14
    assert np.all(np.diff(levels) > 0)
    assert levels[6:8] == pytest.approx([-lane.CENTRE_LEVEL, lane.CENTRE_LEVEL])
    # each outer tap's threshold at the T/H input lies 1.11 to 1.33 times the tap out
    for tap in 0.05 * np.array([-3, -2, -1, 1, 2, 3]):
        for ratio in (1.11, 1.33):
            target = tap * ratio
            assert np.any(levels < target) and np.any(levels > target)
            below, above = levels[levels < target].max(), levels[levels > target].min()
            assert above - below < 0.3 * abs(tap)


def synthetic_model(offsets_a):
    span = np.arange(0.0, 56 * lane.UI, 1e-12)
    knots = 18 * lane.UI + lane.UI * np.arange(-2, 5)
    pulse = np.interp(span, knots, [0.0, 0.0, 0.150, 0.040, -0.010, 0.0, 0.0])
    fit = dict(gain=1.0, aperture=0.0, pedestal=0.0, rms=0.0)
    lsb = 1.5625e-3 * np.arange(1, 65)
    offsets = {"A": offsets_a, "B": np.zeros((4, 7)), "C": np.zeros((4, 7))}
    built = lane.Model(span, pulse, 0.180, fit, [0.0] * 4, [0.0] * 4, lsb, offsets, 0.0)
    return built, 18 * lane.UI


def test_budget_takes_the_worst_subadc_in_either_order():
    setting = dict(fs_code=24, tap1=1, tap2=0)          # LSB 39.06 mV
    offsets = np.zeros((4, 7))
    offsets[1, 4] = 0.012
    offsets[3, 2] = -0.004
    built, peak = synthetic_model(offsets)
    first = built.budget(peak, setting, "A")
    built, _ = synthetic_model(offsets[::-1].copy())
    second = built.budget(peak, setting, "A")
    assert first["offset"] == pytest.approx(0.012) and second["offset"] == pytest.approx(0.012)
    assert first["subadc"] == 1 and second["subadc"] == 2
    # h0 150 mV, rounding |40 - 39.06| + |-10| mV, tail 180 - 180 = 0; the slope across the
    # peak's corner is (1.2 - 0.88) / 2 mV/ps
    assert first["slope"] == pytest.approx(0.16e9, rel=1e-3)
    noise = 7.034 * np.hypot(1.5e-3, 0.8e-12 * 0.16e9)
    assert first["margin"] == pytest.approx(0.150 - 0.0009375 - 0.010 - 0.012 - noise, abs=2e-6)
