import numpy as np
import pytest

from vibrad import mismatch
from vibrad.equaliser import UI, choose_setting, cursors, decide, memory_ui

LSB = np.arange(1, 65) * 12.5e-3 / 8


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
