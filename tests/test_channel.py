import subprocess
import sys

import numpy as np
import pytest

from vibrad import channel

ROOT = channel.spice.ROOT
RUN = ROOT / "build" / "run" / "channel"
UI = 125e-12
EDGE = 30e-12


@pytest.fixture(scope="module")
def s21_ngspice():
    return channel.s21_from_ngspice(RUN / "test_ac")


@pytest.fixture(scope="module")
def pulses(s21_ngspice):
    time, transient = channel.pulse_from_ngspice(RUN / "test_tran", ui=UI, edge=EDGE, stop=5e-9)
    freqs, s21 = s21_ngspice
    return time, transient, channel.pulse_from_s21(freqs, s21, UI, EDGE, time)


# NETLIST AND LOSS

def test_committed_netlist_is_generated():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "channel_gen.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_loss_at_4ghz(s21_ngspice):
    freqs, s21 = s21_ngspice
    loss = -20 * np.log10(abs(np.interp(4e9, freqs, np.abs(s21))))
    assert loss == pytest.approx(14.0, abs=0.2)


def test_netlist_matches_two_port_model(s21_ngspice):
    freqs, s21 = s21_ngspice
    model = channel.s21_model(freqs)
    assert np.max(np.abs(s21 - model)) < 1e-4


def test_loss_rises_with_frequency(s21_ngspice):
    freqs, s21 = s21_ngspice
    loss = -20 * np.log10(np.abs(s21[freqs <= 10e9]))
    assert np.all(np.diff(loss) > 0)


def test_sections_follow_the_distributed_line():
    freqs = np.linspace(0.1e9, 16e9, 160)
    deviation = 20 * np.log10(np.abs(channel.s21_model(freqs) / channel.s21_distributed(freqs)))
    assert np.max(np.abs(deviation[freqs <= 8e9])) < 0.05
    assert np.max(np.abs(deviation)) < 0.2


# PULSE, TRANSIENT AGAINST FFT

def test_pulse_peak_agrees(pulses):
    time, transient, fft = pulses
    assert transient.max() == pytest.approx(fft.max(), rel=0.03)
    assert abs(time[np.argmax(transient)] - time[np.argmax(fft)]) < 3e-12


def test_pulse_shape_agrees(pulses):
    time, transient, fft = pulses
    grid = np.arange(0.0, time[-1], 1e-12)
    difference = np.interp(grid, time, transient) - np.interp(grid, time, fft)
    peak_time = time[np.argmax(fft)]
    window = (grid > peak_time - 0.5e-9) & (grid < peak_time + 2e-9)
    assert np.sqrt(np.mean(difference[window] ** 2)) < 0.02 * fft.max()


# PULSE FROM S21, KNOWN ANSWERS

FREQS = np.arange(1, 4001) * 10e6
TIME = np.arange(0.0, 3e-9, 0.5e-12)


def assert_band_limited_equal(pulse, expected):
    # the ramp corners ring by about 1 % once S21 stops at 40 GHz
    assert np.max(np.abs(pulse - expected)) < 0.03
    assert np.sqrt(np.mean((pulse - expected) ** 2)) < 0.003


def test_pulse_through_pure_delay_is_shifted():
    delay = 1.234e-9
    pulse = channel.pulse_from_s21(FREQS, np.exp(-2j * np.pi * FREQS * delay), UI, EDGE, TIME)
    expected = channel.pulse_input(UI, EDGE, TIME - delay)
    assert_band_limited_equal(pulse, expected)
    assert TIME[np.argmax(pulse)] == pytest.approx(delay + UI / 2 + channel.rise_time(EDGE) / 2,
                                                   abs=30e-12)
    assert np.max(np.abs(pulse[TIME < delay - 20e-12])) < 0.01


def test_pulse_through_half_is_halved():
    pulse = channel.pulse_from_s21(FREQS, np.full(len(FREQS), 0.5), UI, EDGE, TIME)
    expected = 0.5 * channel.pulse_input(UI, EDGE, TIME)
    assert_band_limited_equal(pulse, expected)
    assert pulse.max() == pytest.approx(0.5, abs=0.005)


def test_pulse_input_shape():
    ramp = channel.rise_time(EDGE)
    assert ramp == pytest.approx(50e-12)
    level = channel.pulse_input(UI, EDGE, np.array([-1e-12, ramp / 2, ramp, UI + ramp / 2, UI + ramp]))
    assert np.allclose(level, [0.0, 0.5, 1.0, 0.5, 0.0])


def test_pulse_from_s21_rejects_uneven_grid():
    freqs = np.array([10e6, 20e6, 35e6])
    with pytest.raises(ValueError):
        channel.pulse_from_s21(freqs, np.ones(3), UI, EDGE, TIME)
