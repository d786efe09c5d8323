import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import preamp_headroom  # noqa: E402
import thresholds_dd  # noqa: E402
from vibrad import spice  # noqa: E402

LSB = 0.05
TRIPS = (np.arange(7) - 3) * LSB


def sweep_file(folder, trips, gains, common=0.5):
    """A wrdata file of seven preamps whose outputs cross zero at the given inputs."""
    vin = np.arange(-0.36, 0.36 + 1e-9, 0.5e-3) * 2
    columns = [vin, vin]
    for trip, gain in zip(trips, gains):
        diff = gain * (vin - trip)
        columns += [vin, common + diff / 2, vin, common - diff / 2]
    path = Path(folder) / "nominal.txt"
    np.savetxt(path, np.column_stack(columns))
    return path


# THRESHOLDS AND GAIN
def test_nominal_figures_find_trips_and_gains(tmp_path):
    gains = np.array([0.4, 0.5, 0.6, 0.7, 0.6, 0.5, 0.45])
    trips, measured, common = thresholds_dd.nominal_figures(sweep_file(tmp_path, TRIPS, gains))
    assert np.allclose(trips, TRIPS, atol=1e-6)
    assert np.allclose(measured, gains, rtol=1e-6)
    assert np.allclose(common, 0.5, atol=1e-3)


def test_nominal_figures_catch_a_swapped_output(tmp_path):
    gains = np.full(7, 0.5)
    gains[2] = -0.5
    _, measured, _ = thresholds_dd.nominal_figures(sweep_file(tmp_path, TRIPS, gains))
    assert measured[2] == pytest.approx(-0.5)


def test_nominal_figures_reject_a_preamp_that_never_trips(tmp_path):
    trips = TRIPS.copy()
    trips[6] = 1.0
    with pytest.raises(spice.SpiceError):
        thresholds_dd.nominal_figures(sweep_file(tmp_path, trips, np.full(7, 0.5)))


def test_nominal_figures_reject_a_short_file(tmp_path):
    path = tmp_path / "nominal.txt"
    np.savetxt(path, np.zeros((5, 4)))
    with pytest.raises(spice.SpiceError):
        thresholds_dd.nominal_figures(path)


# SYSTEMATIC ERROR
def test_systematic_of_one_shifted_threshold():
    trips = TRIPS.copy()
    trips[4] += 10e-3
    lsb, error, dnl = thresholds_dd.systematic(trips)
    assert lsb == pytest.approx(LSB)
    assert error[4] == pytest.approx(10e-3)
    assert dnl == pytest.approx(0.2)


def test_systematic_scales_with_the_end_thresholds():
    lsb, error, dnl = thresholds_dd.systematic(TRIPS * 0.76)
    assert lsb == pytest.approx(0.76 * LSB)
    assert np.allclose(error, 0, atol=1e-12)
    assert dnl == pytest.approx(0, abs=1e-9)


def test_systematic_rejects_falling_thresholds():
    with pytest.raises(spice.SpiceError):
        thresholds_dd.systematic(-TRIPS)


# HEADROOM LOG
def test_headroom_parse_reads_every_row():
    log = "\n".join(["Doing analysis",
                     "tap 31 0.43 0.50 0.36 0.11 0.24",
                     "tap 63 0.43 0.57 0.29 0.057 0.30",
                     "pair 0.000105 0.409 0.382",
                     "pmos 0.357"])
    taps, pair, pmos = preamp_headroom.parse(log)
    assert taps[63] == pytest.approx((0.43, 0.57, 0.29, 0.057, 0.30))
    assert taps[31][1] == pytest.approx(0.50)
    assert pair == pytest.approx((0.000105, 0.409, 0.382))
    assert pmos == pytest.approx(0.357)


@pytest.mark.parametrize("log", ["tap 31 0.43 0.50 0.36 0.11", "pmos", "pair 0.0001 0.409 x",
                                 "tap 31 0.43 0.50 0.36 0.11 0.24 0.1"])
def test_headroom_parse_rejects_a_garbled_row(log):
    with pytest.raises(spice.SpiceError):
        preamp_headroom.parse("Doing analysis\n" + log)


def test_headroom_parse_leaves_absent_rows_empty():
    taps, pair, pmos = preamp_headroom.parse("Doing analysis\ntap 31 0.43 0.50 0.36 0.11 0.24")
    assert list(taps) == [31] and pair is None and pmos is None
