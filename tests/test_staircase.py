import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import staircase  # noqa: E402
from staircase import PERIOD, UI  # noqa: E402
from vibrad import spice  # noqa: E402

LSB = 0.05
LEVELS = (np.arange(31) - 15) * 0.0125


# TRIP POINT
def test_trip_finds_threshold_and_gain():
    threshold, gain = staircase.trip(LEVELS, 2.5 * (LEVELS - 0.031))
    assert threshold == pytest.approx(0.031, abs=1e-9)
    assert gain == pytest.approx(2.5)


def test_trip_does_not_depend_on_the_order_of_the_samples():
    order = np.random.default_rng(5).permutation(len(LEVELS))
    threshold, gain = staircase.trip(LEVELS[order], (1.8 * (LEVELS + 0.07))[order])
    assert threshold == pytest.approx(-0.07, abs=1e-9)
    assert gain == pytest.approx(1.8)


def test_trip_rejects_an_inverted_output():
    with pytest.raises(ValueError):
        staircase.trip(LEVELS, -2.0 * LEVELS)


def test_trip_rejects_an_output_that_never_crosses():
    with pytest.raises(ValueError):
        staircase.trip(LEVELS, LEVELS + 1.0)


def test_trip_rejects_two_crossings():
    with pytest.raises(ValueError):
        staircase.trip(LEVELS, (LEVELS - 0.05) * (LEVELS + 0.05) * (LEVELS - 0.15))


def test_trip_rejects_unmatched_inputs():
    with pytest.raises(ValueError):
        staircase.trip(LEVELS, LEVELS[:-1])


# CLOCK INSTANTS
def clocks(vdd=0.7):
    """Two CMOS phases one UI apart and the later phase's latch clock, with 10 ps edges."""
    t = np.arange(0, 3e-9, 1e-12)

    def square(delay, high, low):
        phase = (t - delay) % PERIOD
        return np.where(phase < PERIOD / 2, high, low)

    kernel = np.ones(10) / 10
    smooth = [np.convolve(square(d, h, l), kernel, mode="same") for d, h, l in
              ((0.1e-9, vdd, 0.0), (0.1e-9 + UI, vdd, 0.0), (0.1e-9 + UI, 0.2, -0.2))]
    data = {"v(cap0)": smooth[0], "v(cap1)": smooth[1], "v(lckp1)": smooth[2] / 2 + 0.45,
            "v(lckn1)": -smooth[2] / 2 + 0.45}
    return t, data


def test_instants_pair_each_sample_with_its_window_and_latch_edge():
    t, data = clocks()
    found = staircase.instants(t, data, 0, 0.7, 0.5e-9)
    assert len(found) >= 4
    start, end, sample, edge = found[1]
    assert sample - end == pytest.approx(PERIOD / 2, abs=2e-12)
    assert end - start == pytest.approx(UI, abs=2e-12)
    assert edge - sample == pytest.approx(UI, abs=2e-12)


def test_instants_find_no_latch_edge_on_a_swapped_latch_clock():
    t, data = clocks()
    data["v(lckp1)"], data["v(lckn1)"] = data["v(lckn1)"], data["v(lckp1)"]
    assert len(staircase.instants(t, data, 0, 0.7, 0.5e-9)) == 0


# TABLE
def test_read_table_rejects_a_garbled_table(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time a b\n0 1 2\n1 nan 3\n")
    with pytest.raises(spice.SpiceError):
        spice.read_table(path, ["a", "b"])


def test_read_table_rejects_missing_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time a\n0 1\n1 2\n")
    with pytest.raises(spice.SpiceError):
        spice.read_table(path, ["a", "b"])


def test_read_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_table(tmp_path / "none.txt", ["a"])


# CAPTURED DECISIONS
STAIR = np.array([-0.19, -0.12, -0.07, -0.02, 0.005, 0.03, 0.08, 0.13, 0.17])
TRIPS = (np.arange(7) - 3) * LSB + 0.004


def staircase_record(flip=(), invert=False, stop=None, vdd=0.7):
    """Sub-ADC 0 on STAIR: clocks as in clocks(), preamp outputs 2.5 (held - trip), and each
    decision on d0_<j> from 400 ps after its latch edge to 400 ps after the next one."""
    stop = stop or 0.1e-9 + (len(STAIR) + 3) * PERIOD
    t = np.arange(0, stop, 1e-12)
    kernel = np.ones(10) / 10

    def square(delay, high, low):
        return np.convolve(np.where((t - delay) % PERIOD < PERIOD / 2, high, low), kernel, mode="same")

    latch = square(0.1e-9 + UI, 0.2, -0.2)
    data = {"v(cap0)": square(0.1e-9, vdd, 0.0), "v(cap1)": square(0.1e-9 + UI, vdd, 0.0),
            "v(lckp1)": latch / 2 + 0.45, "v(lckn1)": -latch / 2 + 0.45}
    samples = 0.35e-9 + PERIOD * (1 + np.arange(len(STAIR)))
    index = np.clip(np.floor((t - samples[0] + 0.1e-9) / PERIOD).astype(int), 0, len(STAIR) - 1)
    held = STAIR[index]
    data["v(hp0)"], data["v(hn0)"] = held / 2, -held / 2
    decided = np.clip(np.floor((t - samples[0] - UI - 400e-12) / PERIOD).astype(int), -1, len(STAIR) - 1)
    for j, trip in enumerate(TRIPS):
        output = 2.5 * (held - trip)
        data[f"v(xadc0.xc{j}.pre_p)"], data[f"v(xadc0.xc{j}.pre_n)"] = output / 2, -output / 2
        bits = STAIR > trip
        for n, m in flip:
            if m == j:
                bits[n] = not bits[n]
        if invert:
            bits = ~bits
        data[f"v(d0_{j})"] = np.where(decided >= 0, vdd * bits[np.maximum(decided, 0)], 0.0)
    return t, data, samples[0] - UI / 2


def test_thresholds_and_captured_decisions_of_a_clean_record():
    t, data, first = staircase_record()
    found = staircase.sub_adc_thresholds(t, data, 0, 0.7, first, len(STAIR))
    assert np.allclose(found["thresholds"], TRIPS, atol=1e-9)
    assert np.allclose(found["gains"], 2.5)
    assert found["wrong"] == 0
    assert found["decided"] == 7 * len(STAIR) - 1


def test_one_wrong_captured_decision_counts_one():
    t, data, first = staircase_record(flip=[(6, 2)])
    assert staircase.sub_adc_thresholds(t, data, 0, 0.7, first, len(STAIR))["wrong"] == 1


def test_inverted_decisions_count_every_decided_sample():
    t, data, first = staircase_record(invert=True)
    found = staircase.sub_adc_thresholds(t, data, 0, 0.7, first, len(STAIR))
    assert found["wrong"] == found["decided"] == 7 * len(STAIR) - 1


def test_a_decision_inside_the_overdrive_is_not_counted():
    t, data, first = staircase_record(flip=[(4, 3)])
    assert staircase.sub_adc_thresholds(t, data, 0, 0.7, first, len(STAIR))["wrong"] == 0


def test_a_run_that_ends_before_the_last_capture_fails():
    t, data, first = staircase_record(stop=0.1e-9 + (len(STAIR) + 1.6) * PERIOD)
    with pytest.raises(spice.SpiceError):
        staircase.sub_adc_thresholds(t, data, 0, 0.7, first, len(STAIR))


def test_a_record_without_the_outputs_fails():
    t, data, first = staircase_record()
    del data["v(d0_5)"]
    with pytest.raises(KeyError):
        staircase.sub_adc_thresholds(t, data, 0, 0.7, first, len(STAIR))
