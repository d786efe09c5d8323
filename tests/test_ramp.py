import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ramp  # noqa: E402

from vibrad import drift, training  # noqa: E402
from vibrad.training import WORD, Line, PathLine, check_case, interpolate, knot_weights  # noqa: E402


def make_case(cursors, tail=0.0, step=1.5625, offset=0.0, noise=0.0):
    return check_case({
        "generator": "tests/test_ramp.py", "corner": "test", "ui_ps": 125, "phase_ps": 0.0,
        "cursors_mv": list(cursors), "main": 0, "tail_mv": tail,
        "lsb_mv": list((np.arange(64) + 1) * step),
        "offsets_mv": [[offset] * 7 for _ in range(4)], "noise_mv": noise,
    })


# INTERPOLATION

def test_three_knots_piecewise_linear():
    knots = (0.0, 0.4, 1.0)
    values = (10.0, 30.0, 0.0)
    assert interpolate(0.0, knots, values) == pytest.approx(10.0)
    assert interpolate(0.2, knots, values) == pytest.approx(20.0)
    assert interpolate(0.4, knots, values) == pytest.approx(30.0)
    assert interpolate(0.7, knots, values) == pytest.approx(15.0)
    assert interpolate(1.0, knots, values) == pytest.approx(0.0)


def test_outside_knots_holds_the_ends():
    knots = (0.0, 0.4, 1.0)
    values = (10.0, 30.0, 0.0)
    assert interpolate(-0.5, knots, values) == pytest.approx(10.0)
    assert interpolate(1.5, knots, values) == pytest.approx(0.0)


def test_arrays_interpolate_elementwise():
    knots = (0.0, 0.5, 1.0)
    values = np.array([[0.0, 1.0], [2.0, 3.0], [4.0, 7.0]])
    assert interpolate(0.75, knots, values) == pytest.approx([3.0, 5.0])
    index, weight = knot_weights([0.0, 0.25, 0.5, 1.0], knots)
    assert list(index) == [0, 0, 1, 1]
    assert weight == pytest.approx([0.0, 0.5, 0.0, 1.0])


def test_knots_must_rise():
    with pytest.raises(ValueError):
        knot_weights(0.5, (0.0, 0.6, 0.6, 1.0))
    with pytest.raises(ValueError):
        interpolate(0.5, (0.0, 1.0), (1.0, 2.0, 3.0))


def test_ramp_conditions_at_the_points():
    for (_, temp, vdd), fraction in zip(ramp.POINTS, ramp.FRACTIONS):
        assert ramp.conditions(fraction) == pytest.approx((temp, vdd))
    # temperature is linear in time
    assert ramp.conditions(0.5)[0] == pytest.approx(42.5)


def test_ladder_lsb_between_codes():
    codes = [3, 7, 63]
    lsb = [4.0, 8.0, 128.0]          # 1 a code + 1, then 2
    every = ramp.ladder_lsb(codes, lsb)
    assert len(every) == 64
    assert every[0] == pytest.approx(1.0)
    assert every[5] == pytest.approx(6.0)
    assert every[63] == pytest.approx(128.0)
    assert every[35] == pytest.approx(36 * 1.5)


def test_signal_delay_of_a_shifted_pulse():
    span = np.arange(0.0, 2e-9, 1e-12)
    pulse = np.exp(-((span - 0.8e-9) / 60e-12) ** 2)
    later = np.exp(-((span - 0.83e-9) / 60e-12) ** 2)
    assert ramp.signal_delay(span, later) - ramp.signal_delay(span, pulse) == pytest.approx(30e-12, abs=0.1e-12)


# PATH LINE

def test_constant_path_matches_the_line():
    case = make_case([100.0, 20.0, -5.0, 2.0], tail=3.0, noise=1.5)
    line = Line(case, seed=3)
    path = PathLine([case, case, case], [0.0, 0.3, 1.0], seed=3)
    path.start_path(100)
    assert np.array_equal(line.chunk(64), path.chunk(64))
    assert path.levels == pytest.approx(line.levels)


def test_path_moves_through_the_middle_case():
    start = make_case([100.0, 0.0])
    middle = make_case([60.0, 40.0], step=2.0, offset=4.0)
    end = make_case([80.0, 0.0])
    path = PathLine([start, middle, end], [0.0, 0.5, 1.0], seed=1)
    path.extend(8)
    first = path.start_path(100)
    assert first == 8
    path.extend(200)
    bits = 2.0 * path.bits.astype(float) - 1.0
    history = path.last + training.TAIL_SYMBOLS

    def expected(n, h0, h1):
        return h0 * bits[n + history] + h1 * bits[n + history - 1]

    halfway = (first + 50) * WORD
    quarter = (first + 25) * WORD
    assert path.levels[halfway] == pytest.approx(expected(halfway, 60.0, 40.0))
    assert path.levels[quarter] == pytest.approx(expected(quarter, 80.0, 20.0))
    assert path.levels[(first + 150) * WORD] == pytest.approx(expected((first + 150) * WORD, 80.0, 0.0))
    table = path.threshold_table(first + 50)
    assert table[31, 0, 6] == pytest.approx(3 * 64.0 + 4.0)


def test_path_needs_its_ends():
    case = make_case([100.0])
    with pytest.raises(training.CaseError):
        PathLine([case, case], [0.0, 0.5])


# SETTINGS AND MARGINS

def test_held_values():
    events = [(0, 31), (10, 30), (12, 29)]
    assert list(drift.held(events, [0, 9, 10, 11, 12, 50])[:, 0]) == [31, 31, 30, 30, 29, 29]
    assert list(drift.held(events, [-5])[:, 0]) == [31]


def test_interval_settings_pair_codes_and_taps():
    codes = [(0, 20), (105, 24), (110, 20)]
    taps = [(0, 0, 0), (150, 1, 0)]
    edges = np.array([100, 125, 175, 200])
    settings = drift.interval_settings(codes, taps, 100, 200, edges, lag=4)
    assert sorted(settings[0]) == [(20, 0, 0), (24, 0, 0)]
    # the tap change pairs both taps with the code held around it
    assert sorted(settings[1]) == [(20, 0, 0), (20, 1, 0)]
    assert settings[2] == [(20, 1, 0)]


def test_least_margin_takes_both_ends_and_every_setting():
    settings = [[(20, 0, 0)], [(20, 0, 0), (24, 0, 0)], [(20, 1, 0)]]
    table = {(0, 20): 30.0, (1, 20): 28.0, (1, 24): 12.0, (2, 20): 26.0, (2, 24): 15.0, (3, 20): 25.0}

    def margin_at(i, setting):
        return table[i, setting[0]] - 5.0 * setting[1]

    margins, worst = drift.interval_margins(settings, margin_at)
    assert list(margins) == [28.0, 12.0, 20.0]
    assert worst[1] == (24, 0, 0)
    assert float(np.min(margins)) == 12.0


def test_an_interval_without_settings_fails():
    with pytest.raises(ValueError):
        drift.interval_margins([[(20, 0, 0)], []], lambda i, setting: 1.0)
