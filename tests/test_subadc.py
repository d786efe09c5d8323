import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import subadc  # noqa: E402
from vibrad import mismatch, spice  # noqa: E402

LSB = 0.05
TAP_LSB = 0.044
TAPS = {**{f"rp{j}": 0.45 + (j - 3) * TAP_LSB / 2 for j in range(7)},
        **{f"rn{j}": 0.45 - (j - 3) * TAP_LSB / 2 for j in range(7)}}


def drawn_case(name, coupling=0.89, held_gain=0.99):
    """A draw's run as the bench reads it, thresholds exactly on the taps and shifts over the coupling."""
    offsets = mismatch.draw(name)
    levels = subadc.draw_levels(TAPS, offsets)
    thresholds = (subadc.tap_levels(TAPS) + mismatch.signed_shift(offsets)) / coupling
    return {"offsets": offsets, "levels": levels, "held": levels * held_gain, "thresholds": thresholds}


# LEVELS
@pytest.mark.parametrize("gain", subadc.GAINS)
@pytest.mark.parametrize("name", "ABC")
def test_levels_bracket_every_threshold_at_both_gain_bounds(name, gain):
    case = drawn_case(name)
    inputs = (subadc.tap_levels(TAPS) + mismatch.signed_shift(case["offsets"])) / gain
    for k in range(4):
        for j in range(7):
            below = case["levels"][k][case["levels"][k] < inputs[k, j]]
            above = case["levels"][k][case["levels"][k] > inputs[k, j]]
            assert inputs[k, j] - below.max() >= subadc.MARGIN - 1e-9
            assert above.min() - inputs[k, j] >= subadc.MARGIN - 1e-9


def test_levels_rise_and_count_two_a_threshold():
    levels = drawn_case("C")["levels"]
    assert levels.shape == (4, 14)
    assert np.all(np.diff(levels, axis=1) > 0)


# CODE
def test_code_is_nearest_the_full_scale_at_the_gain():
    steps = (np.array(subadc.CODES) + 1) * 1.5e-3
    code = subadc.choose_code(steps)
    assert abs(8 * steps[list(subadc.CODES).index(code)] / subadc.GAIN - subadc.TARGET_FS) <= 8 * 1.5e-3 / subadc.GAIN / 2


# FIGURES
def test_figures_recover_the_coupling_and_the_draws_dnl():
    case = drawn_case("C")
    figures = subadc.draw_figures(case, TAPS)
    assert figures["coupling"] == pytest.approx(0.89, rel=1e-9)
    assert figures["model_error"] == pytest.approx(0.0, abs=1e-12)
    assert figures["held_gain"] == pytest.approx(0.99)
    lsb = np.mean(case["thresholds"][:, 6] - case["thresholds"][:, 0]) / 6
    steps = np.diff(case["thresholds"], axis=1) / lsb - 1
    assert figures["lsb"] == pytest.approx(lsb)
    assert figures["dnl"] == pytest.approx(np.abs(steps).max())
    assert steps[figures["where"]] == pytest.approx(np.sign(steps[figures["where"]]) * figures["dnl"])


# LSB AND DNL
def test_nominal_lsb_from_the_end_thresholds():
    thresholds = np.tile((np.arange(7) - 3) * LSB, (4, 1))
    thresholds[2] *= 1.1
    assert subadc.nominal_lsb(thresholds) == pytest.approx(LSB * (3 + 1.1) / 4)


def test_nominal_lsb_rejects_falling_thresholds():
    with pytest.raises(spice.SpiceError):
        subadc.nominal_lsb(-np.tile((np.arange(7) - 3) * LSB, (4, 1)))


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_worst_dnl_picks_the_larger_step_error(first, second):
    thresholds = np.tile((np.arange(7) - 3) * LSB, (4, 1))
    thresholds[first, 4] += 0.2 * LSB
    thresholds[second, 2] -= 0.3 * LSB
    value, k, j = subadc.worst_dnl(thresholds, LSB)
    assert value == pytest.approx(-0.3)
    assert (k, j) == (second, 1)


# SEQUENCE
KICK = -0.014


def kicked(levels, gain=0.99, pedestal=-1e-4):
    """Held levels of a T/H whose input the next T/H's return to track moves, [sub-ADC][period]."""
    return np.array([gain * levels[k] + pedestal + KICK * subadc.kicker(levels, k) for k in range(4)])


def test_held_fits_recover_the_gain_and_the_kick():
    levels = drawn_case("B")["levels"]
    fits = subadc.held_fits(levels, kicked(levels))
    assert fits == pytest.approx(np.tile([0.99, -1e-4, KICK], (4, 1)))


def test_sequence_takes_each_threshold_after_the_opposite_full_scale():
    case = drawn_case("A")
    levels, cases = subadc.sequence_levels(case["thresholds"], kicked(case["levels"]), case["levels"], 0.2)
    assert levels.shape == (4, 30) and len(cases) == 14
    assert {(j, side) for _, j, side in cases} == {(j, side) for j in range(7) for side in (1, -1)}
    held = kicked(levels)
    for k in range(4):
        for n, j, side in cases:
            assert side * (held[k][n] - case["thresholds"][k, j]) == pytest.approx(subadc.AIM, abs=1e-6)
            assert levels[k][n - 1] == -side * 0.2
            assert levels[k][n + 1] == -side * 0.2

def test_bracket_span_is_the_step_about_each_threshold():
    held = np.tile([-0.1, -0.09, 0.0, 0.02, 0.1, 0.13], (4, 1))
    thresholds = np.tile([-0.095, 0.01, 0.11], (4, 1))
    assert subadc.bracket_span(held, thresholds) == pytest.approx(0.03)
