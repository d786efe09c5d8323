import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import noise  # noqa: E402
from vibrad import spice  # noqa: E402

KT = noise.BOLTZMANN * 298.15
GRID = np.logspace(6, 12, 61)   # the bench's sweep, 10 points a decade from 1 MHz to 1 THz


def one_pole(resistance, capacitance, frequency=GRID):
    corner = 1 / (2 * np.pi * resistance * capacitance)
    return np.sqrt(4 * KT * resistance) / np.sqrt(1 + (frequency / corner) ** 2)


def raw_text(names, rows):
    head = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{n}\t{name}\tvoltage-density" for n, name in enumerate(names)]
    values = []
    for n, row in enumerate(rows):
        values.append(f" {n}\t{row[0]:.15e}")
        values += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(head + ["Values:"] + values) + "\n"


# INTEGRAL

def test_resistor_on_capacitor_integrates_to_kt_over_c():
    for capacitance in (5e-15, 50e-15):
        rms = noise.rms_from_density(GRID, one_pole(1e3, capacitance))
        assert rms == pytest.approx(np.sqrt(KT / capacitance), rel=0.01)


def test_integral_scales_with_density():
    density = one_pole(400, 30e-15)
    assert noise.rms_from_density(GRID, 2 * density) == pytest.approx(2 * noise.rms_from_density(GRID, density))


@pytest.mark.parametrize("frequency, density", [
    (GRID, one_pole(1e3, 5e-15)[:-1]),
    (GRID[::-1], one_pole(1e3, 5e-15)),
    (GRID, np.where(GRID > 1e9, np.nan, 1e-9)),
    (GRID, -one_pole(1e3, 5e-15)),
    (GRID[:1], one_pole(1e3, 5e-15)[:1]),
])
def test_bad_density_fails(frequency, density):
    with pytest.raises(ValueError):
        noise.rms_from_density(frequency, density)


# SAMPLED TERMS

def test_reset_noise_known_answer():
    expected = np.sqrt(2 * KT / 20e-15) / 0.9
    assert noise.reset_noise(20e-15, 0.9, 25.0) == pytest.approx(expected, rel=1e-6)
    assert noise.reset_noise(20e-15, 0.9, 125.0) > noise.reset_noise(20e-15, 0.9, -40.0)


@pytest.mark.parametrize("capacitance, coupling", [(0.0, 0.9), (20e-15, 0.0), (20e-15, 1.2), (-1e-15, 0.9)])
def test_reset_noise_rejects_nonsense(capacitance, coupling):
    with pytest.raises(ValueError):
        noise.reset_noise(capacitance, coupling, 25.0)


def test_least_coupling_is_worst_in_both_orders():
    for couplings, worst in (([0.90, 0.92], 0), ([0.92, 0.90], 1)):
        terms = noise.sampled_terms(couplings, 20e-15, 25.0, 1e-3, 0.5e-3)
        assert terms["index"] == worst
        assert terms["gate_cap"] == pytest.approx(20e-15 / 0.90)
        assert terms["pair"] == pytest.approx(1e-3 / 0.90)
        assert terms["latch"] == pytest.approx(0.5e-3 / 0.90)


def test_no_couplings_fail():
    with pytest.raises(ValueError):
        noise.sampled_terms([], 20e-15, 25.0, 1e-3, 0.5e-3)


def test_rss():
    assert noise.rss([3e-4, 4e-4]) == pytest.approx(5e-4)
    for bad in ([], [1e-3, -1e-3], [np.nan]):
        with pytest.raises(ValueError):
            noise.rss(bad)


# NETLIST NUMBERS

def test_spice_values():
    params = {"cap_scale": 1.1, "res_scale": 0.85}
    assert noise.spice_value("{20f*cap_scale}", params) == pytest.approx(22e-15)
    assert noise.spice_value("{5.2k*res_scale}", params) == pytest.approx(4420.0)
    assert noise.spice_value("1meg", params) == pytest.approx(1e6)
    assert noise.spice_value("0.15f", params) == pytest.approx(0.15e-15)
    for bad in ("{20f*wire_scale}", "{__import__('os')}", "twenty"):
        with pytest.raises(ValueError):
            noise.spice_value(bad, params)


def test_capacitance_from_netlist():
    cells = (".subckt other inp gate_p\nCx inp gate_p 1p\n.ends\n"
             ".subckt preamp inp inn gate_p\nCcp inp gate_p {20f*cap_scale}\nCbottomp inp vss {2f*cap_scale}\n"
             "Ctopp gate_p vss {0.4f*cap_scale}\n.ends\n")
    params = {"cap_scale": 0.9}
    assert noise.capacitance_on(cells, "preamp", "inp", params, other="gate_p") == pytest.approx(18e-15)
    assert noise.capacitance_on(cells, "preamp", "inp", params) == pytest.approx(19.8e-15)
    with pytest.raises(ValueError):
        noise.capacitance_on(cells, "preamp", "inn", params)
    with pytest.raises(ValueError):
        noise.capacitance_on(cells, "track_hold", "outp", params)


def test_header():
    params, temperature = noise.header_params("* ss_hot\n.temp 125\n.param vdd=0.665\n.param cap_scale=1.10\n")
    assert temperature == 125.0 and params["cap_scale"] == pytest.approx(1.1)
    with pytest.raises(ValueError):
        noise.header_params(".param vdd=0.7\n")


# NOISE TABLES

def test_raw_file_and_device_split(tmp_path):
    first, second = one_pole(1e3, 20e-15), one_pole(1e3, 20e-15) * 0.5
    total = np.sqrt(first ** 2 + second ** 2)
    names = ["frequency", "inoise_spectrum", "onoise_n.xth0.nswp", "onoise_n.xth0.nswp_id",
             "onoise_r.xctle.rloadp", "onoise_r.xctle.rloadp_thermal", "onoise_spectrum"]
    rows = np.column_stack([GRID, total, first, first, second, second, total])
    path = tmp_path / "hold.raw"
    path.write_text(raw_text(names, rows))
    devices, rms = noise.device_noise(*noise.read_raw(path))
    assert set(devices) == {"n.xth0.nswp", "r.xctle.rloadp"}
    assert devices["n.xth0.nswp"] == pytest.approx(2 * devices["r.xctle.rloadp"])
    assert rms == pytest.approx(np.sqrt(5 / 4) * np.sqrt(KT / 20e-15), rel=0.01)
    blocks = noise.by_block(devices)
    assert blocks["track_hold"] == pytest.approx(devices["n.xth0.nswp"])
    assert blocks["ctle"] == pytest.approx(devices["r.xctle.rloadp"])


def test_devices_that_miss_the_total_fail(tmp_path):
    density = one_pole(1e3, 20e-15)
    names = ["frequency", "onoise_n.xth0.nswp", "onoise_spectrum"]
    path = tmp_path / "bad.raw"
    path.write_text(raw_text(names, np.column_stack([GRID, density, 2 * density])))
    with pytest.raises(ValueError):
        noise.device_noise(*noise.read_raw(path))


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        noise.read_raw(tmp_path / "absent.raw")
    density = one_pole(1e3, 20e-15)
    text = raw_text(["frequency", "onoise_spectrum"], np.column_stack([GRID, density]))
    short = tmp_path / "short.raw"
    short.write_text(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(spice.SpiceError):
        noise.read_raw(short)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("Values:\n 0\t", "Values:\n 0\tnumber"))
    with pytest.raises(spice.SpiceError):
        noise.read_raw(garbled)


def test_nodesets():
    lines = spice.nodesets("hp0 = 4.5e-01\nxadc0.xc3.pre_p = 5.3e-01\nvsup#branch = -1e-3\n")
    assert lines == [".nodeset v(hp0)=4.500000e-01", ".nodeset v(xadc0.xc3.pre_p)=5.300000e-01"]
    with pytest.raises(spice.SpiceError):
        spice.nodesets("Doing analysis\n")


# SAMPLING

def sampling_waves(gain, vdd=0.7):
    t = np.arange(0, 1.05e-9, 0.5e-12)
    edges = (0.371e-9, 0.871e-9)
    cmos = np.where((t % 0.5e-9 > 0.1e-9) & (t % 0.5e-9 < 0.371e-9), vdd, 0.0)
    tracked = np.where(t < noise.LEVEL_STEP, 0.05, -0.05)
    held = tracked.copy()
    for edge, level in zip(edges, (0.05, -0.05)):
        after = (t >= edge) & (t < edge + 0.229e-9)
        held[after] = gain * level + 0.002
    latch_p = np.where(cmos > vdd / 2, 0.58, 0.22)
    return t, {"v(hp0)": held / 2, "v(hn0)": -held / 2, "v(cmos0)": cmos,
               "v(lckp0)": latch_p, "v(lckn0)": 0.8 - latch_p}


def test_sampling_gain_and_latch_levels():
    for gain in (0.95, 0.80):
        t, data = sampling_waves(gain)
        found = noise.sampling_figures(t, data, 0.7)
        assert found["gain"] == pytest.approx(gain, rel=1e-3)
        assert found["latch_high"] == pytest.approx(0.58)
        assert found["latch_low"] == pytest.approx(0.22)


def test_sampling_without_two_edges_fails():
    t, data = sampling_waves(0.95)
    data["v(cmos0)"] = np.zeros_like(t)
    with pytest.raises(spice.SpiceError):
        noise.sampling_figures(t, data, 0.7)
