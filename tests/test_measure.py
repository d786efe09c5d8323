import numpy as np
import pytest

from vibrad.measure import (compare_bits, crossings, decision_overdrive, differential_offset, energy_pj_per_bit,
                            eye, eye_height, offset_from_reference, prbs7, sample, window_errors)


# PRBS7

def test_prbs7_recurrence_from_seed():
    bits = prbs7(300)
    history = np.concatenate((np.ones(7, dtype=int), bits))
    for n in range(7, len(history)):
        assert history[n] == history[n - 6] ^ history[n - 7]


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    words = {tuple(bits[n:n + 7]) for n in range(127)}
    assert len(words) == 127


def test_prbs7_other_seed_and_zero_seed():
    assert not np.array_equal(prbs7(20, state=0x01), prbs7(20))
    with pytest.raises(ValueError):
        prbs7(10, state=0)


# CROSSINGS AND SAMPLES

RAMP_T = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
RAMP_V = np.array([0.0, 1.0, 0.0, 1.0, 0.0])


def test_crossings_rising_and_falling():
    assert np.allclose(crossings(RAMP_T, RAMP_V, 0.25, rising=True), [0.25, 2.25])
    assert np.allclose(crossings(RAMP_T, RAMP_V, 0.25, rising=False), [1.75, 3.75])


def test_crossings_of_a_steep_ramp():
    t = np.array([0.0, 10e-12, 40e-12, 50e-12])
    v = np.array([-0.3, -0.3, 0.3, 0.3])
    assert crossings(t, v, 0.1) == pytest.approx([30e-12])
    assert len(crossings(t, v, 0.1, rising=False)) == 0


def test_sample_interpolates():
    assert np.allclose(sample(RAMP_T, RAMP_V, [0.5, 1.25, 4.0]), [0.5, 0.75, 0.0])


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 2.0]),
])
def test_garbled_waveforms_raise(t, v):
    with pytest.raises(ValueError):
        sample(t, v, [0.5])
    with pytest.raises(ValueError):
        crossings(t, v, 0.5)


def test_sample_outside_raises():
    with pytest.raises(ValueError):
        sample(RAMP_T, RAMP_V, [4.5])
    with pytest.raises(ValueError):
        sample(RAMP_T, RAMP_V, [-0.1])


# WINDOW ERRORS

def step_at(edge, rising=True):
    t = np.linspace(0.0, 1e-9, 1001)
    v = np.where(t < edge, 0.0, 1.0)
    return t, (v if rising else 1.0 - v)


@pytest.mark.parametrize("rising", [True, False])
def test_window_errors_inside_and_outside_guard(rising):
    sample_time = 500e-12
    for offset, expected in [(90e-12, 1), (-90e-12, 1), (110e-12, 0), (-110e-12, 0)]:
        t, v = step_at(sample_time + offset, rising)
        assert window_errors(t, v, [sample_time], 0.5) == expected, offset


def test_window_errors_count_each_sample():
    t, v = step_at(500e-12)
    assert window_errors(t, v, [200e-12, 450e-12, 560e-12, 800e-12], 0.5) == 2


# ENERGY AND OFFSET

def test_energy_of_constant_current():
    t = np.array([0.0, 1e-9, 2e-9])
    current = np.full(3, 10e-3)
    # 10 mA at 0.7 V over 1 ns is 7 pJ, over 8 bits
    assert energy_pj_per_bit(t, current, 0.7, 0.5e-9, 1.5e-9, 8) == pytest.approx(7.0 / 8)


def test_energy_of_triangle_with_partial_intervals():
    t = np.array([0.0, 1e-9, 2e-9])
    current = np.array([0.0, 20e-3, 0.0])
    assert energy_pj_per_bit(t, current, 1.0, 0.0, 2e-9, 1) == pytest.approx(20.0)
    # 0.5..1.5 ns: trapezoids 10..20 mA and 20..10 mA, 15 pC in all
    assert energy_pj_per_bit(t, current, 1.0, 0.5e-9, 1.5e-9, 1) == pytest.approx(15.0)
    assert energy_pj_per_bit(t, current, 1.0, 0.25e-9, 0.75e-9, 1) == pytest.approx(5.0)


@pytest.mark.parametrize("start, stop, bits", [(0.0, 1e-9, 0), (1e-9, 1e-9, 4),
                                               (1.5e-9, 1e-9, 4), (0.0, 3e-9, 4),
                                               (-1e-9, 1e-9, 4)])
def test_energy_bad_arguments_raise(start, stop, bits):
    t = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(ValueError):
        energy_pj_per_bit(t, np.ones(3), 0.7, start, stop, bits)


def test_differential_offset_sign_and_weighting():
    t = np.array([0.0, 1e-9, 1.1e-9, 4e-9])
    vp = np.array([0.6, 0.6, 0.5, 0.5])
    vn = np.array([0.5, 0.5, 0.5, 0.5])
    # 100 mV for 1 ns, a 0.1 ns ramp, then 0 V for 2.9 ns
    expected = (0.1 * 1e-9 + 0.05 * 0.1e-9) / 4e-9
    assert differential_offset(t, vp, vn, 0.0, 4e-9) == pytest.approx(expected)
    assert differential_offset(t, vn, vp, 0.0, 4e-9) == pytest.approx(-expected)


def test_differential_offset_unequal_lengths_raise():
    with pytest.raises(ValueError):
        differential_offset([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], [0.0, 0.0], 0.0, 1.0)


# OFFSET UNDER DATA

UI = 125e-12


def channel_wave(offset, symbols, start=0.2e-9, step=2e-12):
    """A PRBS through a pulse with a 40 ps flight, a 60 ps rise and a slow tail, plus an offset."""
    t = np.arange(0.0, start + (len(symbols) + 1) * UI, step)
    v = np.full_like(t, offset)
    for n, d in enumerate(symbols):
        age = t - start - n * UI - 40e-12
        inside = age > 0
        rise = np.clip(age[inside] / 60e-12, 0.0, 1.0) - np.clip((age[inside] - UI) / 60e-12, 0.0, 1.0)
        tail = 0.05 * np.exp(-np.maximum(age[inside] - UI, 0.0) / (60 * UI)) * (age[inside] > UI)
        v[inside] += d * (0.3 * rise + tail)
    return t, v


def test_offset_from_reference_removes_the_data():
    symbols = 2 * prbs7(160) - 1
    t_ref, reference = channel_wave(0.0, symbols, step=3e-12)
    window = (0.2e-9 + 12 * UI, 0.2e-9 + 139 * UI)
    for offset in (3e-3, -2e-3):
        t, v = channel_wave(offset, symbols)
        assert offset_from_reference(t, v, t_ref, reference, *window) == pytest.approx(offset, abs=0.1e-3)
    # without the reference the mean carries the data's slow tail
    t, v = channel_wave(0.0, symbols)
    assert abs(differential_offset(t, v, np.zeros_like(v), *window)) > 1e-3


def test_offset_from_reference_refuses_a_short_reference():
    symbols = 2 * prbs7(160) - 1
    t, v = channel_wave(0.0, symbols)
    with pytest.raises(ValueError):
        offset_from_reference(t, v, t[: len(t) // 2], v[: len(v) // 2], 0.2e-9 + 12 * UI, 0.2e-9 + 139 * UI)
    with pytest.raises(ValueError):
        offset_from_reference(t, v, t, np.full_like(v, np.nan), 0.2e-9, 1e-9)


# EYE

def test_eye_folds_and_measures():
    ui = 125e-12
    levels = np.array([1, -1, -1, 1, 1, -1, 1, -1]) * 0.2
    t = np.arange(len(levels)) * ui
    t = np.repeat(t, 2) + np.tile([0.0, ui - 1e-15], len(levels))
    v = np.repeat(levels, 2)
    phase, traces = eye(t, v, ui, 0.0, 0.0, len(levels) * ui - 1e-15, points=5)
    assert phase[0] == 0.0 and phase[-1] == pytest.approx(ui)
    assert traces.shape == (7, 5)
    assert np.allclose(traces[:, 2], levels[:7])
    assert eye_height(traces, 2) == pytest.approx(0.4)


def test_eye_height_open_and_closed():
    open_eye = np.array([[0.0, 0.1], [0.0, -0.05], [0.0, 0.03], [0.0, -0.2]])
    assert eye_height(open_eye, 1) == pytest.approx(0.08)
    closed = np.array([[0.01], [-0.03], [0.002], [0.004], [-0.001]])
    assert eye_height(closed, 0) == pytest.approx(0.003)
    closed = np.array([[0.01], [-0.03], [0.002], [-0.02]])
    assert eye_height(closed, 0) == pytest.approx(0.022)
    assert eye_height(np.array([[-0.01], [0.02], [-0.03]]), 0) == pytest.approx(0.03)


def test_eye_height_one_sided_raises():
    with pytest.raises(ValueError):
        eye_height(np.array([[0.1], [0.2]]), 0)


# BIT COMPARISON

def delayed(sent, latency, garbage_seed=5):
    leading = np.random.default_rng(garbage_seed).integers(0, 2, latency)
    return np.concatenate((leading, sent))


def test_compare_finds_latency_and_two_errors():
    sent = prbs7(300)
    received = delayed(sent, 17)[:280]
    received[200] ^= 1
    received[250] ^= 1
    result = compare_bits(sent, received, 127)
    assert result == dict(latency=17, errors=2, bits=127)


def test_compare_error_free():
    sent = prbs7(200)
    assert compare_bits(sent, delayed(sent, 9)[:190], 127) == dict(latency=9, errors=0, bits=127)


def test_compare_inverted_polarity_reports_errors():
    sent = prbs7(300)
    received = 1 - delayed(sent, 17)[:280]
    result = compare_bits(sent, received, 127)
    assert result["errors"] > 30
    assert result["bits"] == 127


def periodic_case():
    # with a 127-bit period, latencies 10 and 137 compare the same received bits;
    # latency 10 reads sent[143:270] and latency 137 reads sent[16:143]
    sent = prbs7(300)
    received = delayed(sent, 10)[:280]
    return sent, received


def test_compare_fewest_errors_at_larger_latency():
    sent, received = periodic_case()
    sent[200] ^= 1
    assert compare_bits(sent, received, 127) == dict(latency=137, errors=0, bits=127)


def test_compare_fewest_errors_at_smaller_latency():
    sent, received = periodic_case()
    sent[50] ^= 1
    assert compare_bits(sent, received, 127) == dict(latency=10, errors=0, bits=127)


def test_compare_ties_take_smaller_latency():
    sent, received = periodic_case()
    assert compare_bits(sent, received, 127) == dict(latency=10, errors=0, bits=127)
    sent[50] ^= 1
    sent[200] ^= 1
    assert compare_bits(sent, received, 127) == dict(latency=10, errors=1, bits=127)
    sent, received = periodic_case()
    received[-3] ^= 1
    assert compare_bits(sent, received, 127) == dict(latency=10, errors=1, bits=127)


@pytest.mark.parametrize("sent, received, window", [
    ([], [0, 1, 0], 2),
    ([0, 1, 0], [], 1),
    ([0, 1, 2, 1], [0, 1, 0, 1], 2),
    ([0, 1, 0, 1], [0, 1, -1, 1], 2),
    ([0, 1, 0, 1], [0, 1, 0.5, 1], 2),
    ([0, 1, 0, 1], [0, 1, 0, 1], 0),
    ([0, 1, 0, 1], [0, 1, 0, 1], 5),
    ([0, 1, 0], [0, 1, 0, 1, 1, 0, 1], 6),
])
def test_compare_garbled_raises(sent, received, window):
    with pytest.raises(ValueError):
        compare_bits(sent, received, window)


# DECISION OVERDRIVE

def test_decision_overdrive_is_the_least_distance_to_any_threshold():
    thresholds = np.outer(np.ones(3), (np.arange(7) - 3) * 0.04)
    held = np.array([0.05, 0.0415, -0.07])
    bits = held[:, None] > thresholds
    # 1.5 mV from threshold 4 at the second symbol, whichever way the comparator decided
    assert decision_overdrive(held, bits, thresholds) == pytest.approx(1.5e-3, abs=1e-12)
    bits[1, 4] = False
    assert decision_overdrive(held, bits, thresholds) == pytest.approx(1.5e-3, abs=1e-12)
    # each symbol has its own thresholds, and one below a held level counts as one above it
    thresholds[2, 0] = -0.0705
    assert decision_overdrive(held, bits, thresholds) == pytest.approx(0.5e-3, abs=1e-12)
    with pytest.raises(ValueError):
        decision_overdrive(held[:2], bits, thresholds)
    with pytest.raises(ValueError):
        decision_overdrive([0.1, np.nan, 0.2], bits, thresholds)
