"""Channel model: host stripline, connector and module trace as RLGC lines with lumped loss."""

import functools
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from vibrad import spice

C0 = 299_792_458.0
MU0 = 4e-7 * np.pi
RHO_COPPER = 1.72e-8
PORT = 50.0

# SEGMENTS
# Each line is one side of a loosely coupled pair, so its own impedance is 50 ohm. The host line is
# a 100 um half-ounce stripline in standard-loss FR4 laminate (eps_r 3.9, tan_delta 0.02 as in
# common laminate data), as long as a run from a host ASIC to a front-panel cage. The connector is
# the module edge contact with its pads, whose capacitance pulls it down to 44 ohm. The module
# trace is a shorter, slightly narrower line on the same class of laminate. Skin resistance is the
# smooth-copper surface resistance over 0.75 of the width (both faces of a centred stripline,
# crowded to the edges) times 1.5 for standard-profile foil. z0 and eps_r hold at 4 GHz, and the
# dielectric adds capacitance below that. Sections keep each lump under 30 ps of delay, so the
# stop band of the periodic lumps lies above 16 GHz.
SEGMENTS = {
    "host_stripline": dict(length=0.275, z0=50.0, eps_r=3.9, tan_delta=0.020, width=100e-6,
                           thickness=17e-6, roughness=1.5, sections=64),
    "connector": dict(length=0.006, z0=44.0, eps_r=3.0, tan_delta=0.010, width=300e-6,
                      thickness=30e-6, roughness=1.0, sections=1),
    "module_trace": dict(length=0.045, z0=50.0, eps_r=3.7, tan_delta=0.020, width=90e-6,
                         thickness=17e-6, roughness=1.5, sections=10),
}
ORDER = ["host_stripline", "connector", "module_trace"]

REFERENCE_FREQUENCY = 4e9
FIT_BAND = (20e6, 30e9)
SKIN_BRANCHES = 4
DIELECTRIC_BRANCHES = 5


# PER-METRE PARAMETERS

def dc_resistance(segment):
    return RHO_COPPER / (segment["width"] * segment["thickness"])


def resistance(segment, freq):
    surface = np.sqrt(np.pi * freq * MU0 * RHO_COPPER)
    skin = segment["roughness"] * surface / (0.75 * segment["width"])
    return np.hypot(dc_resistance(segment), skin)


def nominal_lc(segment):
    c = np.sqrt(segment["eps_r"]) / (C0 * segment["z0"])
    return segment["z0"] ** 2 * c, c


def _fit_band():
    return np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 300)


def per_segment(fit):
    """Cache a fit by the segment's values, since a segment is a dict."""
    cached = functools.cache(lambda frozen: fit(dict(frozen)))
    return functools.wraps(fit)(lambda segment: cached(tuple(sorted(segment.items()))))


@per_segment
def skin_branches(segment):
    """R || L branches in series with the DC resistance, R and L per metre."""
    freq = _fit_band()
    target = resistance(segment, freq)
    r_dc = dc_resistance(segment)

    def real_part(params):
        corner, value = 10 ** params[:SKIN_BRANCHES], 10 ** params[SKIN_BRANCHES:]
        ratio = freq[:, None] / corner[None, :]
        return r_dc + (value * ratio ** 2 / (1 + ratio ** 2)).sum(axis=1)

    start = np.concatenate((np.linspace(8, 10.3, SKIN_BRANCHES),
                            np.log10(target[-1]) - np.linspace(1.5, 0.3, SKIN_BRANCHES)))
    fit = least_squares(lambda params: real_part(params) / target - 1, start)
    corner, value = 10 ** fit.x[:SKIN_BRANCHES], 10 ** fit.x[SKIN_BRANCHES:]
    order = np.argsort(corner)
    return value[order], value[order] / (2 * np.pi * corner[order])


@per_segment
def dielectric_branches(segment):
    """Series R-C branches across the line capacitance, R and C per metre."""
    freq = _fit_band()
    _, c_nominal = nominal_lc(segment)

    def loss_tangent(params):
        pole, value = 10 ** params[:DIELECTRIC_BRANCHES], 10 ** params[DIELECTRIC_BRANCHES:]
        ratio = freq[:, None] / pole[None, :]
        return (value * ratio / (1 + ratio ** 2)).sum(axis=1) / c_nominal

    start = np.concatenate((np.linspace(6.7, 11, DIELECTRIC_BRANCHES),
                            np.log10(c_nominal * segment["tan_delta"]) * np.ones(DIELECTRIC_BRANCHES)))
    fit = least_squares(lambda params: loss_tangent(params) / segment["tan_delta"] - 1, start)
    pole, value = 10 ** fit.x[:DIELECTRIC_BRANCHES], 10 ** fit.x[DIELECTRIC_BRANCHES:]
    order = np.argsort(pole)
    return 1 / (2 * np.pi * pole[order] * value[order]), value[order]


def line_lc(segment):
    """L and C left for the ideal line once the branches take their share at 4 GHz."""
    l_nominal, c_nominal = nominal_lc(segment)
    omega = 2 * np.pi * REFERENCE_FREQUENCY
    r_skin, l_skin = skin_branches(segment)
    r_diel, c_diel = dielectric_branches(segment)
    l_line = l_nominal - np.sum(l_skin / (1 + (omega * l_skin / r_skin) ** 2))
    c_line = c_nominal - np.sum(c_diel / (1 + (omega * r_diel * c_diel) ** 2))
    return l_line, c_line


# ELEMENTS

def _round(value):
    return float(f"{value:.4g}")


def segment_blocks(segment):
    """Ideal delays with the loss of each section lumped at its centre."""
    count = segment["sections"]
    fraction = segment["length"] / count
    l_line, c_line = line_lc(segment)
    r_skin, l_skin = skin_branches(segment)
    r_diel, c_diel = dielectric_branches(segment)
    z0 = _round(np.sqrt(l_line / c_line))
    td = fraction * np.sqrt(l_line * c_line)
    series = ("series", _round(dc_resistance(segment) * fraction),
              [(_round(r * fraction), _round(l * fraction)) for r, l in zip(r_skin, l_skin)])
    shunt = ("shunt", [(_round(r / fraction), _round(c * fraction)) for r, c in zip(r_diel, c_diel)])
    blocks = [("line", _round(td / 2), z0)]
    for index in range(count):
        blocks += [series, shunt]
        blocks.append(("line", _round(td / 2 if index == count - 1 else td), z0))
    return blocks


def channel_blocks():
    return [(name, segment_blocks(SEGMENTS[name])) for name in ORDER]


# NETLIST

def netlist(generator="benches/channel_gen.py"):
    lines = [f"* Generated by {generator} from vibrad/channel.py. Do not edit by hand.",
             "* Two identical uncoupled lines, one a side, referred to node 0."]
    lines.append(".subckt channel inp inn outp outn")
    for side, (start, end) in (("p", ("inp", "outp")), ("n", ("inn", "outn"))):
        lines.append(f"xline{side} {start} {end} channel_line")
    lines.append(".ends channel")
    lines.append("")
    lines.append(".subckt channel_line in out")
    node = "in"
    count = 0
    for name, blocks in channel_blocks():
        lines.append(f"* {name.replace('_', ' ').upper()}")
        for block in blocks:
            count += 1
            if block is blocks[-1] and name == ORDER[-1]:
                following = "out"
            else:
                following = f"n{count}"
            if block[0] == "line":
                _, td, z0 = block
                # rel=10 stops each line from forcing a breakpoint at every slope change of its
                # input, which tripled the transient time
                lines.append(f"t{count} {node} 0 {following} 0 z0={z0:g} td={td:g} rel=10")
            elif block[0] == "series":
                _, r_dc, branches = block
                inner = f"n{count}a"
                lines.append(f"r{count} {node} {inner} {r_dc:g}")
                for index, (r, l) in enumerate(branches):
                    nxt = following if index == len(branches) - 1 else f"n{count}{chr(98 + index)}"
                    lines.append(f"r{count}{chr(97 + index)} {inner} {nxt} {r:g}")
                    lines.append(f"l{count}{chr(97 + index)} {inner} {nxt} {l:g}")
                    inner = nxt
            else:
                _, branches = block
                for index, (r, c) in enumerate(branches):
                    middle = f"n{count}{chr(97 + index)}"
                    lines.append(f"r{count}{chr(97 + index)} {node} {middle} {r:g}")
                    lines.append(f"c{count}{chr(97 + index)} {middle} 0 {c:g}")
                following = node
            node = following
    lines.append(".ends channel_line")
    return "\n".join(lines) + "\n"


# TWO-PORT OF THE NETLIST

def _chain(first, second):
    return np.einsum("ijf,jkf->ikf", first, second)


def block_abcd(block, freq):
    omega = 2 * np.pi * freq
    one = np.ones_like(omega, dtype=complex)
    zero = np.zeros_like(omega, dtype=complex)
    if block[0] == "line":
        _, td, z0 = block
        theta = omega * td
        return np.array([[np.cos(theta), 1j * z0 * np.sin(theta)],
                         [1j * np.sin(theta) / z0, np.cos(theta)]], dtype=complex)
    if block[0] == "series":
        _, r_dc, branches = block
        z = r_dc + sum(r * 1j * omega * l / (r + 1j * omega * l) for r, l in branches)
        return np.array([[one, z], [zero, one]])
    _, branches = block
    y = sum(1j * omega * c / (1 + 1j * omega * r * c) for r, c in branches)
    return np.array([[one, zero], [y, one]])


def s21_model(freq):
    """S21 of the generated circuit between 50 ohm ports."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    total = np.repeat(np.eye(2, dtype=complex)[:, :, None], len(freq), axis=2)
    for _, blocks in channel_blocks():
        for block in blocks:
            total = _chain(total, block_abcd(block, freq))
    a, b, c, d = total[0, 0], total[0, 1], total[1, 0], total[1, 1]
    return 2 / (a + b / PORT + c * PORT + d)


def s21_distributed(freq):
    """S21 of the same per-metre parameters as continuous lines, to judge the sectioning."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    omega = 2 * np.pi * freq
    total = np.repeat(np.eye(2, dtype=complex)[:, :, None], len(freq), axis=2)
    for name in ORDER:
        segment = SEGMENTS[name]
        l_line, c_line = line_lc(segment)
        r_skin, l_skin = skin_branches(segment)
        r_diel, c_diel = dielectric_branches(segment)
        z = (dc_resistance(segment) + 1j * omega * l_line
             + sum(r * 1j * omega * l / (r + 1j * omega * l) for r, l in zip(r_skin, l_skin)))
        y = (1j * omega * c_line
             + sum(1j * omega * c / (1 + 1j * omega * r * c) for r, c in zip(r_diel, c_diel)))
        gl = np.sqrt(z * y) * segment["length"]
        zc = np.sqrt(z / y)
        total = _chain(total, np.array([[np.cosh(gl), zc * np.sinh(gl)],
                                        [np.sinh(gl) / zc, np.cosh(gl)]]))
    a, b, c, d = total[0, 0], total[0, 1], total[1, 0], total[1, 1]
    return 2 / (a + b / PORT + c * PORT + d)


# PULSES

def rise_time(edge):
    """0-100 % ramp of a linear edge whose 20-80 % time is edge."""
    return edge / 0.6


def pulse_input(ui, edge, time):
    """Unit pulse, one UI wide at half height, its rising ramp starting at t = 0."""
    ramp = rise_time(edge)
    time = np.asarray(time, dtype=float)
    rising = np.clip(time / ramp, 0.0, 1.0)
    falling = np.clip((time - ui) / ramp, 0.0, 1.0)
    return rising - falling


def pulse_from_s21(freqs, s21, ui, edge, time):
    """Response to pulse_input through S21 given on a uniform grid from df (or 0) upwards."""
    freqs = np.asarray(freqs, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    step = np.diff(freqs)
    if len(freqs) < 2 or np.any(step <= 0) or np.ptp(step) > 1e-6 * step[0]:
        raise ValueError("S21 must be given on a uniform, increasing frequency grid")
    df = step[0]
    if freqs[0] > 0:
        if abs(freqs[0] - df) > 1e-6 * df:
            raise ValueError("the grid must start at 0 or at its own step")
        freqs = np.concatenate(([0.0], freqs))
        s21 = np.concatenate(([abs(s21[0])], s21))

    ramp = rise_time(edge)
    spectrum = ui * np.sinc(freqs * ui) * np.sinc(freqs * ramp) * np.exp(-1j * np.pi * freqs * (ui + ramp))

    # zero-pad far past the last frequency so the time step is fine
    points = 1 << int(np.ceil(np.log2(2 * max(len(freqs), 1 / (df * 0.25e-12)))))
    padded = np.zeros(points // 2 + 1, dtype=complex)
    padded[:len(freqs)] = spectrum * s21
    wave = np.fft.irfft(padded, points) * points * df
    grid = np.arange(points) / (points * df)
    return np.interp(time, grid, wave)


# NGSPICE

def _ports(source_p, source_n):
    """The generated channel between 50 ohm ports, driven by the two given sources."""
    return f""".include {spice.ROOT / "benches" / "channel.sp"}
xchannel inp inn outp outn channel
vsp sp 0 {source_p}
vsn sn 0 {source_n}
rsp sp inp {PORT:g}
rsn sn inn {PORT:g}
rlp outp 0 {PORT:g}
rln outn 0 {PORT:g}"""


def s21_from_ngspice(folder, stop=20e9, step=10e6):
    """Differential S21 = 2 Vout / Vsource of the generated netlist, from an ngspice .ac."""
    points = int(round(stop / step))
    deck = f"""* channel s21
{_ports("dc 0 ac 1", "dc 0 ac 1 180")}
.control
save outp outn
ac lin {points} {step:g} {stop:g}
let s21 = v(outp) - v(outn)
let s21re = real(s21)
let s21im = imag(s21)
wrdata s21.txt s21re s21im
.endc
.end
"""
    spice.run(deck, folder, "s21")
    data = np.loadtxt(Path(folder) / "s21.txt", ndmin=2)
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def pulse_from_ngspice(folder, ui=125e-12, edge=30e-12, stop=8e-9, max_step=1e-12):
    """Differential transient response to pulse_input at the transmitter, 1 V incident."""
    ramp = rise_time(edge)
    width = ui - ramp
    deck = f"""* channel pulse
{_ports(f"pulse(0 1 0 {ramp:g} {ramp:g} {width:g} 1)", f"pulse(0 -1 0 {ramp:g} {ramp:g} {width:g} 1)")}
.control
save outp outn
tran {max_step:g} {stop:g} 0 {max_step:g}
let out = v(outp) - v(outn)
wrdata pulse.txt out
.endc
.end
"""
    spice.run(deck, folder, "pulse")
    data = np.loadtxt(Path(folder) / "pulse.txt", ndmin=2)
    time, value = data[:, 0], data[:, 1]
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], value[keep]
