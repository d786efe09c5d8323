import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import thresholds  # noqa: E402
from vibrad import spice  # noqa: E402

LSB = 0.05
REFS = (np.arange(7) - 3) * LSB


def log_of(refs, trips):
    lines = ["Doing analysis"]
    lines += [f"ref {j} {refs[j]:.6g}" for j in range(7)]
    lines += [f"trip {k} {j} {trips[k, j] / 2:.6g}" for k in range(4) for j in range(7)]
    return "\n".join(lines)


def test_parse_doubles_the_swept_half_input():
    trips = np.tile(REFS, (4, 1))
    refs, parsed = thresholds.parse(log_of(REFS, trips))
    assert np.allclose(refs, REFS)
    assert np.allclose(parsed, trips)


def test_parse_rejects_a_missing_trip():
    text = log_of(REFS, np.tile(REFS, (4, 1)))
    text = "\n".join(line for line in text.splitlines() if not line.startswith("trip 3 6"))
    with pytest.raises(spice.SpiceError):
        thresholds.parse(text)


def test_figures_of_one_offset_comparator():
    offsets = np.zeros((4, 7, 2))
    offsets[2, 4] = (-6e-3, -4e-3)
    trips = np.tile(REFS, (4, 1))
    trips[2, 4] += 10e-3
    result = thresholds.figures(REFS, trips, offsets)
    assert result["lsb_mv"] == pytest.approx(50)
    assert result["dnl_lsb"] == pytest.approx(0.2)
    assert result["dnl_subadc"] == 2
    assert result["offset_dnl_lsb"] == pytest.approx(0.2)
    assert result["largest_offset_mv"] == pytest.approx(10)
    assert result["model_error_mv"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("neighbour, step, value", [(5, 3, 0.2), (3, 4, -0.2)])
def test_figures_name_the_worse_of_two_unequal_steps(neighbour, step, value):
    trips = np.tile(REFS, (4, 1))
    trips[2, 4] += 10e-3
    trips[2, neighbour] += 4e-3
    result = thresholds.figures(REFS, trips, np.zeros((4, 7, 2)))
    assert result["dnl_lsb"] == pytest.approx(abs(value))
    assert (result["dnl_subadc"], result["dnl_step"]) == (2, step)


def test_figures_catch_a_sign_slip():
    offsets = np.zeros((4, 7, 2))
    offsets[0, 0] = (-6e-3, -4e-3)
    trips = np.tile(REFS, (4, 1))
    trips[0, 0] -= 10e-3
    assert thresholds.figures(REFS, trips, offsets)["model_error_mv"] == pytest.approx(20)


def test_figures_measure_against_the_ladder_step():
    refs = REFS * 0.9
    trips = np.tile(refs, (4, 1))
    result = thresholds.figures(refs, trips, np.zeros((4, 7, 2)))
    assert result["lsb_mv"] == pytest.approx(45)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)


def test_figures_reject_a_falling_ladder():
    with pytest.raises(spice.SpiceError):
        thresholds.figures(-REFS, np.tile(-REFS, (4, 1)), np.zeros((4, 7, 2)))
