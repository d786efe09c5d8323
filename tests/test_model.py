import json
from pathlib import Path

import numpy as np
import pytest

from vibrad import measure, model
from vibrad.equaliser import UI

U = 1.5625e-3
LSB = U * np.arange(1, 65)


def synthetic_case(**changes):
    case = dict(generator="tests/test_model.py", corner="tt", ui_ps=125, phase_ps=2100.0,
                cursors_mv=[1.0, 146.0, 31.0, -9.0, 3.0], main=1, tail_mv=2.0,
                lsb_mv=list(1e3 * LSB), offsets_mv=[[0.0] * 7 for _ in range(4)], noise_mv=1.5)
    case.update(changes)
    return case


# MARGIN BY HAND

def test_q_factor_at_1e_12():
    assert model.q_factor() == pytest.approx(7.034, abs=1e-3)


def test_margin_worked_by_hand():
    cursors = np.array([2.0, 150.0, 40.0, -10.0, 3.0, -1.0]) * 1e-3
    terms = model.eye(cursors, 1, 2e-3, 40e-3, 1, 0)
    assert terms["h0"] == pytest.approx(0.150)
    assert terms["rounding"] == pytest.approx(0.010)        # |40 - 40| + |-10 - 0|
    assert terms["residual"] == pytest.approx(0.008)        # 2 + 3 + 1 + tail 2
    assert terms["eye"] == pytest.approx(0.132)

    offsets = np.zeros((4, 7))
    offsets[1, 2] = 5e-3
    offsets[3, 4] = -7e-3
    offsets[0, 3] = 30e-3                                  # centre threshold, unused with tap1 = 1
    assert model.worst_offset(offsets, 1, 0) == pytest.approx(7e-3)
    assert model.worst_offset(offsets[::-1], 1, 0) == pytest.approx(7e-3)
    assert model.worst_offset(offsets, 0, 0) == pytest.approx(30e-3)

    # sigma = rss(1.5 mV, 0.8 ps x 2 mV/ps) = 2.193 mV
    noise = model.noise_term(2e9)
    assert noise == pytest.approx(7.034 * 2.1932e-3, rel=1e-3)
    assert terms["eye"] - 7e-3 - noise == pytest.approx(109.57e-3, abs=0.02e-3)


def test_rounding_follows_tap_sign():
    cursors = np.array([0.0, 150.0, -40.0, 10.0]) * 1e-3
    assert model.eye(cursors, 1, 0.0, 40e-3, -1, 0)["rounding"] == pytest.approx(0.010)
    assert model.eye(cursors, 1, 0.0, 40e-3, 1, 0)["rounding"] == pytest.approx(0.090)


def test_used_thresholds():
    assert model.used_thresholds(0, 0) == [3]
    assert model.used_thresholds(1, 0) == [2, 4]
    assert model.used_thresholds(2, -1) == [0, 2, 4, 6]


# PULSE

def test_flipped_probe_cancels_a_settling_level():
    probe = 2e-9
    span = np.arange(0, 10 * UI, 1e-12)

    def pulse(t):
        return 0.14 * np.exp(-(((t - probe) - 60e-12) / 40e-12) ** 2)

    def level(t):
        return -0.195 + 0.021 * np.exp(-t / 3e-9)

    t_with = np.arange(0, 4e-9, 0.7e-12)
    t_without = np.arange(0, 4e-9, 1.3e-12)
    with_probe = level(t_with) + 2 * pulse(t_with)
    without_probe = level(t_without)
    found = model.flipped_probe_pulse((t_with, with_probe), (t_without, without_probe), probe, span)
    assert found == pytest.approx(pulse(probe + span), abs=1e-4)

    # the level alone would have moved the pulse by several millivolts over the span
    drift = level(probe + span[-1]) - level(probe)
    assert abs(drift) > 3e-3


def test_flipped_probe_rejects_garbled_runs():
    t = np.linspace(0, 1e-9, 100)
    v = np.zeros(100)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        model.flipped_probe_pulse((t, bad), (t, v), 0.0, np.arange(0, 0.5e-9, 1e-12))
    with pytest.raises(ValueError):
        model.flipped_probe_pulse((t, v), (t, v), 0.8e-9, np.arange(0, 0.5e-9, 1e-12))
    with pytest.raises(ValueError):
        model.flipped_probe_pulse((t, v[:50]), (t, v), 0.0, np.arange(0, 0.5e-9, 1e-12))


def test_sampled_cursors_and_slope():
    span = np.arange(0, 2e-9, 1e-12)
    pulse = 0.1 * np.sin(2 * np.pi * span / 2e-9)
    h = model.sampled(span, pulse, 0.5e-9, -1, 2, gain=2.0)
    times = 0.5e-9 + UI * np.arange(-1, 3)
    assert h == pytest.approx(0.2 * np.sin(2 * np.pi * times / 2e-9), abs=1e-6)
    expected = 0.2 * 2 * np.pi / 2e-9 * np.cos(2 * np.pi * 0.3e-9 / 2e-9)
    assert model.slope(span, pulse, 0.3e-9, gain=2.0) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(ValueError):
        model.sampled(span, pulse, 1.9e-9, -1, 2)


def test_memory_counts_post_cursors():
    assert model.memory(np.array([0.0, 100.0, 50.0, 20.0, 5.0, 0.5]), 1) == 3
    assert model.memory(np.array([100.0, 0.2, 0.1]), 0) == 2


# BATHTUB

def test_bathtub_edges_on_both_sides():
    phases = np.arange(-100e-12, 100e-12, 1e-12)
    margins = np.minimum(phases + 40e-12, 70e-12 - phases) * 1e9    # opens from -40 to 70 ps
    left, right = model.bathtub_edges(phases, margins, 10e-12)
    assert left == pytest.approx(-40e-12, abs=1e-15)
    assert right == pytest.approx(70e-12, abs=1e-15)
    margins = np.minimum(phases + 70e-12, 40e-12 - phases) * 1e9
    left, right = model.bathtub_edges(phases, margins, -10e-12)
    assert left == pytest.approx(-70e-12, abs=1e-15) and right == pytest.approx(40e-12, abs=1e-15)


def test_bathtub_fails_when_closed_or_open():
    phases = np.arange(-50e-12, 50e-12, 1e-12)
    with pytest.raises(ValueError):
        model.bathtub_edges(phases, -np.ones_like(phases), 0.0)
    with pytest.raises(ValueError):
        model.bathtub_edges(phases, np.ones_like(phases), 0.0)
    margins = np.ones_like(phases)
    margins[5] = np.nan
    with pytest.raises(ValueError):
        model.bathtub_edges(phases, margins, 0.0)


# LADDER

def test_ladder_linearity():
    assert model.ladder_linearity_pct(LSB) == pytest.approx(0.0, abs=1e-9)
    codes = np.arange(64)
    bent = LSB * (1 + 0.02 * np.clip(codes - 8, 0, None) / 55)     # 1.00 to 1.02 of nominal
    assert model.ladder_linearity_pct(bent) == pytest.approx(100 * 0.01 / 1.01, rel=1e-3)
    with pytest.raises(ValueError):
        model.ladder_linearity_pct(LSB[:63])
    with pytest.raises(ValueError):
        model.ladder_linearity_pct(-LSB)


# BLOCK MEASUREMENTS

def test_fit_sampler_finds_gain_aperture_and_pedestal():
    t = np.arange(0, 6e-9, 1e-12)
    reference = 0.15 * np.sin(2 * np.pi * 1.37e9 * t)
    instants = 0.5e-9 + 0.5e-9 * np.arange(10) + 125e-12 * (np.arange(10) % 4)
    held = 0.96 * 0.15 * np.sin(2 * np.pi * 1.37e9 * (instants + 3.2e-12)) + 1e-3
    fit = model.fit_sampler(held, instants, t, reference, np.arange(-20e-12, 20e-12, 0.1e-12))
    assert fit["gain"] == pytest.approx(0.96, abs=2e-3)
    assert fit["aperture"] == pytest.approx(3.2e-12, abs=0.15e-12)
    assert fit["pedestal"] == pytest.approx(1e-3, abs=1e-4)
    with pytest.raises(ValueError):
        model.fit_sampler(held[:3], instants[:3], t, reference, [0.0])


# LEVELS AND MARGINS

def test_received_levels_by_hand():
    cursors = [1.0, 10.0, 3.0, -2.0]                     # precursor, h0, h1, h2
    symbols = np.array([1, -1, -1, 1, 1] + [1] * 20)
    y = model.received_levels(symbols, cursors, 1, 0.5)
    assert y[0] == pytest.approx(10 - 1)                  # h0 d0 + pre d1
    assert y[1] == pytest.approx(-10 + 3 - 1)
    assert y[2] == pytest.approx(-10 - 3 - 2 + 1)
    assert y[3] == pytest.approx(10 - 3 + 2 + 1 + 0.5 / 16)      # d[0] is the first of the tail's 16
    # the tail sees the mean of d[n-18] .. d[n-3] once the line is full
    n = 19
    older = symbols[n - 18:n - 2]
    assert older.mean() == pytest.approx(0.75)
    assert y[n] == pytest.approx(1 + 10 + 3 - 2 + 0.5 * 0.75)
    with pytest.raises(ValueError):
        model.received_levels([1, 0, 1], cursors, 1, 0.0)


def test_dfe_thresholds_and_margin():
    symbols = np.array([1, 1, -1, -1])
    offsets = np.zeros((4, 7))
    offsets[2, 4] = 0.003
    thresholds = model.dfe_thresholds(symbols, [0, 1, 2, 3], 0.04, 1, 0, offsets)
    # history +1 picks threshold 4 (+1 LSB), -1 picks threshold 2 (-1 LSB)
    assert thresholds == pytest.approx([0.0, 0.04, 0.043, -0.04])
    levels = np.array([0.1, 0.09, -0.05, -0.2])
    assert model.equalised_margin(levels, symbols, thresholds) == pytest.approx(0.05)
    levels[2] = 0.05                                       # a wrong side gives a negative margin
    assert model.equalised_margin(levels, symbols, thresholds) == pytest.approx(-0.007)


def test_decision_errors_count_only_beyond_the_overdrive():
    thresholds = np.outer(np.ones(3), (np.arange(7) - 3) * 0.04)
    held = np.array([0.05, 0.0415, -0.07])
    bits = held[:, None] > thresholds
    assert measure.decision_errors(held, bits, thresholds) == 0
    wrong = bits.copy()
    wrong[0, 3] = False                                    # 50 mV above threshold 3, read low
    assert measure.decision_errors(held, wrong, thresholds) == 1
    wrong[1, 4] = False                                    # 1.5 mV above threshold 4, under 2 mV
    assert measure.decision_errors(held, wrong, thresholds) == 1
    wrong[2, 0] = False                                    # -70 mV is above -120 mV
    assert measure.decision_errors(held, wrong, thresholds) == 2


def test_decision_errors_reject_garbled_input():
    thresholds = np.zeros((3, 7))
    with pytest.raises(ValueError):
        measure.decision_errors([0.1, 0.2], np.zeros((3, 7)), thresholds)
    with pytest.raises(ValueError):
        measure.decision_errors([0.1, np.nan, 0.2], np.zeros((3, 7)), thresholds)
    with pytest.raises(ValueError):
        measure.decision_errors([0.1, 0.1, 0.2], np.full((3, 7), 2), thresholds)


# CASE FILE

def test_case_round_trip_and_stand_in(tmp_path):
    path = tmp_path / "pulse_tt.json"
    model.write_case(path, synthetic_case())
    case = model.read_case(path)
    # clusters 168, 124, 106 and 186 mV: 106 mV on 3 LSB gives code 22 and the least rounding
    setting = model.loop_stand_in(case)
    assert (setting["fs_code"], setting["tap1"], setting["tap2"]) == (22, 1, 0)
    assert setting["locked"]
    negative = model.loop_stand_in(synthetic_case(cursors_mv=[1.0, 146.0, -31.0, -9.0, 3.0]))
    assert negative["tap1"] == -1


@pytest.mark.parametrize("change", [
    dict(lsb_mv=list(1e3 * LSB[:63])),
    dict(offsets_mv=[[0.0] * 7 for _ in range(3)]),
    dict(main=3),
    dict(ui_ps=100),
    dict(tail_mv=float("nan")),
])
def test_garbled_case_fails(tmp_path, change):
    with pytest.raises(ValueError):
        model.check_case(synthetic_case(**change))


def test_case_missing_key_or_not_json_fails(tmp_path):
    case = synthetic_case()
    del case["noise_mv"]
    with pytest.raises(ValueError):
        model.check_case(case)
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(synthetic_case())[:-20])
    with pytest.raises(ValueError):
        model.read_case(path)


def test_case_post_cursor_rule():
    short = synthetic_case(cursors_mv=[0.0, 150.0], main=1)
    with pytest.raises(model.CaseError, match="post-cursors"):
        model.check_case(short)
    assert model.check_case(short, post_cursors=0) is short


# THRESHOLDS STAIRCASE
def staircase_taps():
    return {f"{side}{j}": 0.45 + (0.025 * (j - 3) if side == "rp" else -0.025 * (j - 3))
            for side in ("rp", "rn") for j in range(7)}


def test_staircase_has_two_levels_about_each_threshold():
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import receiver

    levels = receiver.staircase_levels(staircase_taps())
    assert len(levels) == 14
    assert np.all(np.diff(levels) > 0)
    assert levels[6:8] == pytest.approx([-receiver.CENTRE_LEVEL, receiver.CENTRE_LEVEL])
    # each outer threshold lies 1.11 to 1.33 times its tap out, between the two levels about it
    for n, tap in enumerate(0.05 * np.array([-3, -2, -1, 1, 2, 3])):
        pair = levels[2 * n + (n > 2) * 2:][:2]
        for ratio in (1.11, 1.33):
            assert pair.min() < tap * ratio < pair.max()
        assert pair.max() - pair.min() < 0.3 * abs(tap)


# BATHTUB AND NOISE MARGIN OF THE MODEL BENCH

def test_timing_margin_is_zero_when_closed_at_the_phase():
    phases = np.arange(-100e-12, 100e-12, 1e-12)
    assert model.timing_margin(phases, -np.ones_like(phases), 0.0) == 0.0
    # open elsewhere but closed at the sampling phase
    margins = np.abs(phases) - 20e-3 * 1e-9
    assert model.timing_margin(phases, margins, 0.0) == 0.0


def test_timing_margin_of_an_open_bathtub():
    phases = np.arange(-100e-12, 100e-12, 1e-12)
    margins = np.minimum(phases + 40e-12, 70e-12 - phases) * 1e9
    assert model.timing_margin(phases, margins, 10e-12) == pytest.approx(50e-12 / UI, abs=1e-6)
    with pytest.raises(ValueError):
        model.timing_margin(phases, np.ones_like(phases), 0.0)


def synthetic_model(offset=0.0):
    import receiver

    span = np.arange(0.0, 56 * UI, 1e-12)
    knots = 18 * UI + UI * np.arange(-2, 5)
    pulse = np.interp(span, knots, [0.0, 0.0, 0.150, 0.040, -0.010, 0.0, 0.0])
    fit = dict(gain=1.0, aperture=0.0, pedestal=0.0, rms=0.0)
    draws = {"A": np.zeros((4, 7)), "B": np.full((4, 7), offset), "C": np.zeros((4, 7))}
    return receiver.Model(span, pulse, 0.180, fit, [0.0] * 4, [0.0] * 4, LSB, draws, 0.0)


def test_noise_margin_by_hand():
    built = synthetic_model(offset=5e-3)
    phase, setting = 18 * UI - 10e-12, dict(fs_code=24, tap1=1, tap2=0)
    slope = model.slope(built.span, built.pulse, phase)
    assert slope > 0
    for noise in (1.5e-3, 3e-3):
        terms = built.budget(phase, setting, "B", noise)
        expected = terms["eye"] - 5e-3 - model.q_factor() * np.hypot(noise, model.JITTER * slope)
        assert terms["margin"] == pytest.approx(expected, abs=1e-12)
        # draw B carries the offset, so it is the worst
        assert built.worst_margin(phase, setting, noise) == pytest.approx(expected, abs=1e-12)
    loss = built.worst_margin(phase, setting) - built.worst_margin(phase, setting, 3e-3)
    assert loss == pytest.approx(model.q_factor() * (np.hypot(3e-3, model.JITTER * slope)
                                                     - np.hypot(1.5e-3, model.JITTER * slope)), abs=1e-12)


def test_bathtub_of_the_model_at_two_noises(tmp_path):
    import receiver

    built = synthetic_model()
    phase, setting = 18 * UI - 10e-12, dict(fs_code=24, tap1=1, tap2=0)
    phases, margins, noisy = built.bathtub(phase, setting, 3e-3)
    assert len(phases) == len(margins) == len(noisy) == 500
    assert np.all(noisy < margins)
    assert 0 < model.timing_margin(phases, noisy, phase) < model.timing_margin(phases, margins, phase)

    # an offset larger than the eye closes it at every phase
    closed = synthetic_model(offset=0.2)
    phases, margins, _ = closed.bathtub(phase, setting, 3e-3)
    assert model.timing_margin(phases, margins, phase) == 0.0

    path = tmp_path / "bathtub.csv"
    receiver.write_bathtub(path, phases - phase, margins, noisy, "tt", 3e-3)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# bathtub, corner tt") and lines[1] == "offset_ui,margin_mv,noise_margin_mv"
    assert len(lines) == 502 and lines[2].startswith("-1.0000,")
