from pathlib import Path

import numpy as np
import pytest

from vibrad import mismatch
from vibrad import training
from vibrad.equaliser import (UI, acquired_clusters, choose_setting, cursors, decide, dither_codes, least_rounding,
                              memory_ui, pinned_settings, tracking_settings)

LSB = np.arange(1, 65) * 12.5e-3 / 8
CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def triangle_pulse(values, peak_at=3 * UI):
    """Pulse through the given cursors, linear between them, with its main cursor at peak_at."""
    span = np.arange(0, 20 * UI, 1e-12)
    knots = peak_at + UI * np.arange(-2, len(values) - 1)
    return span, np.interp(span, knots, [0.0] + list(values), left=0.0, right=0.0)


def thermometer(y, lsb):
    return [y > (j - 3) * lsb for j in range(7)]


def received(bits, h, lsb):
    symbols = 2 * np.asarray(bits) - 1
    y = np.convolve(symbols, h)[: len(bits)]
    return [thermometer(value, lsb) for value in y]


def test_decide_cancels_a_whole_lsb_tap():
    bits = np.random.default_rng(5).integers(0, 2, 200)
    h = [0.10, 0.12]                       # first post-cursor larger than the main cursor
    codes = received(bits, h, 0.04)
    assert np.array_equal(decide(codes, 3, 0)[2:], bits[2:])
    assert np.count_nonzero(decide(codes, 0, 0)[2:] != bits[2:]) > 20


def test_decide_tap_sign_matters():
    bits = np.random.default_rng(6).integers(0, 2, 200)
    codes = received(bits, [0.10, -0.12], 0.04)
    assert np.array_equal(decide(codes, -3, 0)[2:], bits[2:])
    assert np.count_nonzero(decide(codes, 3, 0)[2:] != bits[2:]) > 20


def test_decide_second_tap():
    bits = np.random.default_rng(7).integers(0, 2, 200)
    codes = received(bits, [0.10, 0.0, 0.08], 0.04)
    assert np.array_equal(decide(codes, 0, 2)[2:], bits[2:])
    assert np.count_nonzero(decide(codes, 2, 0)[2:] != bits[2:]) > 10


def test_cursors_sample_at_the_phase():
    span, pulse = triangle_pulse([0.01, 0.15, 0.05, 0.02])
    h = cursors(span, pulse, 3 * UI)
    assert h[:4] == pytest.approx([0.01, 0.15, 0.05, 0.02], abs=1e-9)


def test_choose_setting_finds_code_and_tap():
    span, pulse = triangle_pulse([0.0, 0.15, 0.05, 0.0])
    setting = choose_setting(span, pulse, LSB, np.zeros((4, 7, 2)))
    assert setting["tap1"] == 1 and setting["tap2"] == 0
    assert setting["lsb"] == pytest.approx(0.05)
    assert setting["code"] == 31
    assert setting["phase"] == pytest.approx(3 * UI, abs=1e-12)
    assert setting["margin"] == pytest.approx(0.15, abs=1e-6)


def test_choose_setting_negative_tap():
    span, pulse = triangle_pulse([0.0, 0.15, -0.05, 0.0])
    setting = choose_setting(span, pulse, LSB, np.zeros((4, 7, 2)))
    assert setting["tap1"] == -1 and setting["code"] == 31


def test_choose_setting_pays_for_offsets():
    span, pulse = triangle_pulse([0.0, 0.15, 0.05, 0.0])
    offsets = np.zeros((4, 7, 2))
    offsets[2, [0, 1, 2, 4, 5, 6], 0] = 0.02   # every threshold of sub-ADC 2 but the centre
    setting = choose_setting(span, pulse, LSB, offsets)
    assert setting["margin"] == pytest.approx(0.13, abs=1e-6)
    offsets[1, 3, 1] = -0.03               # the centre threshold is not used with a tap
    assert choose_setting(span, pulse, LSB, offsets)["margin"] == pytest.approx(0.13, abs=1e-6)


def test_choose_setting_rejects_inverted_pulse():
    span, pulse = triangle_pulse([0.0, -0.15, -0.05, 0.0])
    with pytest.raises(ValueError):
        choose_setting(span, -np.abs(pulse), LSB, np.zeros((4, 7, 2)))


def test_memory_counts_post_cursors():
    span, pulse = triangle_pulse([0.0, 0.10, 0.05, 0.02, 0.005, 0.0005])
    assert memory_ui(span, pulse, 3 * UI, 0.10) == 4
    span, pulse = triangle_pulse([0.0, 0.10, 0.0005])
    assert memory_ui(span, pulse, 3 * UI, 0.10) == 1


def test_draw_order_and_seed():
    first = mismatch.draw("A")
    assert first.shape == (4, 7, 1)
    assert np.array_equal(first, mismatch.draw("A"))
    assert not np.array_equal(first, mismatch.draw("B"))
    words = mismatch.slice_params(first)
    assert len(words) == 28
    assert words[0].startswith("dvt_in_0_0=") and words[1].startswith("dvt_in_0_1=")
    assert words[-1].startswith("dvt_in_3_6=")


# TRACKING SETTINGS

def settings(clusters, tap1, tap2, **options):
    return [(s["cluster"], s["level"], s["code"]) for s in tracking_settings(clusters, tap1, tap2, **options)]


def test_acquired_clusters_on_a_linear_ladder():
    # h0 48, h1 12, h2 0 with a 1 mV step: clusters 60, 60, 36 and 36 sit on 3 LSB at codes 19 and 11
    assert acquired_clusters(48.0, 12.0, 0.0, np.arange(1, 65) * 1.0) == [240, 240, 144, 144]


def test_tracking_settings_known_answer():
    clusters = [240, 240, 144, 144]
    found = tracking_settings(clusters, 1, 0)
    assert [(s["cluster"], s["level"], s["code"]) for s in found] == [
        (0, 3, 19), (1, 3, 19), (2, 3, 11), (2, 2, 17), (3, 3, 11), (3, 2, 17)]
    assert [s["rounding_steps"] for s in found] == [8, 8, 0, 6, 0, 6]


def test_guard_of_half_h0_admits_more():
    # LSB 30 leaves 18 steps against 12 and 24; LSB 36 leaves exactly 24
    assert settings([240, 240, 144, 144], 1, 0, guard_log2=1) == [
        (0, 3, 19), (0, 2, 29), (1, 3, 19), (1, 2, 29), (2, 3, 11), (2, 2, 17), (2, 1, 35),
        (3, 3, 11), (3, 2, 17), (3, 1, 35)]


def test_codes_strictly_inside_the_limits():
    assert settings([240, 240, 144, 144], 1, 0, code_min=11) == [(0, 3, 19), (1, 3, 19), (2, 2, 17), (3, 2, 17)]
    assert settings([240, 240, 144, 144], 1, 0, guard_log2=1, code_max=29) == [
        (0, 3, 19), (1, 3, 19), (2, 3, 11), (2, 2, 17), (3, 3, 11), (3, 2, 17)]


def test_taps_out_of_range_admit_nothing():
    assert settings([240, 240, 144, 144], 3, 1, guard_log2=0) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_every_cluster_is_measurable_within_a_quarter_h0(corner):
    case = training.load_case(CASES / f"pulse_{corner}.json")
    h0, h1, h2 = training.padded_cursors(case)[case["main"]:case["main"] + 3]
    lsb = np.asarray(case["lsb_mv"])
    home = least_rounding(h0, h1, h2, lsb)
    found = tracking_settings(acquired_clusters(h0, h1, h2, lsb), home["tap1"], home["tap2"])
    assert {s["cluster"] for s in found} == {0, 1, 2, 3}
    for s in found:
        rounding = abs(h1 - home["tap1"] * lsb[s["code"]]) + abs(h2 - home["tap2"] * lsb[s["code"]])
        assert rounding <= h0 / 4


def test_ff_hot_settings():
    case = training.load_case(CASES / "pulse_ff_hot.json")
    h0, h1, h2 = training.padded_cursors(case)[case["main"]:case["main"] + 3]
    clusters = acquired_clusters(h0, h1, h2, case["lsb_mv"])
    assert clusters == [267, 273, 171, 180]
    assert settings(clusters, 1, 0) == [(0, 3, 21), (1, 3, 22), (2, 3, 13), (2, 2, 20), (3, 3, 14), (3, 2, 22)]
    assert settings(clusters, 1, 0, guard_log2=1) == [
        (0, 3, 21), (0, 2, 32), (1, 3, 22), (1, 2, 33), (2, 3, 13), (2, 2, 20), (3, 3, 14), (3, 2, 22)]


# PINNED SETTINGS

def pinned(clusters, home, tap1, tap2, **options):
    return [(s["cluster"], s["level"], s["code"]) for s in pinned_settings(clusters, home, tap1, tap2, **options)]


def test_dither_codes_known_answer():
    # 765 on 3 LSB meets code 62.75, and 771 meets 63.25, past the top code
    assert dither_codes(765, 3) == [62, 63]
    assert dither_codes(771, 3) == [63]
    assert dither_codes(144, 2) == [17, 18]
    assert dither_codes(6, 1) == [0, 1]


def test_rounded_code_is_one_of_the_dither_codes():
    rounded = {1: lambda v: ((v + 2) >> 2) - 1, 2: lambda v: ((v + 4) >> 3) - 1, 3: lambda v: (v + 6) // 12 - 1}
    for level in (1, 2, 3):
        for value in range(4 * level, 1024):
            assert rounded[level](value) in dither_codes(value, level, code_max=1024)


def test_pinned_settings_known_answer():
    assert pinned([240, 240, 144, 144], (2, 2, 17), 1, 0) == [
        (2, 2, 17), (2, 2, 18), (0, 3, 19), (0, 3, 20), (1, 3, 19), (1, 3, 20), (2, 3, 11), (2, 3, 12),
        (3, 3, 11), (3, 3, 12), (3, 2, 17), (3, 2, 18)]


def test_trained_code_off_the_dither_is_kept():
    assert pinned([240, 240, 144, 144], (2, 2, 16), 1, 0)[:3] == [(2, 2, 16), (2, 2, 17), (2, 2, 18)]


def test_review_clusters_pin_no_setting_at_the_top_code():
    # clusters 0 and 1 round to code 63 on 3 LSB, so only clusters 2 and 3 on 2 LSB are admitted
    clusters = [773, 764, 267, 258]
    assert settings(clusters, 1, 0) == [(2, 2, 32), (3, 2, 31)]
    assert pinned(clusters, (2, 2, 32), 1, 0) == [(2, 2, 32), (2, 2, 33), (3, 2, 31), (3, 2, 32)]


@pytest.mark.parametrize("corner", CORNERS)
def test_pinned_settings_hold_every_tracking_setting(corner):
    case = training.load_case(CASES / f"pulse_{corner}.json")
    h0, h1, h2 = training.padded_cursors(case)[case["main"]:case["main"] + 3]
    lsb = np.asarray(case["lsb_mv"])
    home = least_rounding(h0, h1, h2, lsb)
    clusters = acquired_clusters(h0, h1, h2, lsb)
    admitted = [(s["cluster"], s["level"], s["code"]) for s in tracking_settings(clusters, home["tap1"], home["tap2"])]
    found = pinned(clusters, admitted[0], home["tap1"], home["tap2"])
    assert set(admitted) <= set(found)
    assert len(found) > len(admitted)
    assert all(0 <= code <= 63 for _, _, code in found)

