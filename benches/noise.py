#!/usr/bin/env python3
import argparse
import ast
import operator
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import receiver  # noqa: E402
from vibrad import measure, spice  # noqa: E402

BOLTZMANN = 1.380649e-23
SWEEP = "dec 10 1meg 1t"    # flicker noise below 1 MHz adds under 0.1 % of the power at tt
GATE_BIAS = "1meg"        # ties each floating preamp gate to its crossed tap for the operating point
K_FREQUENCY = 1e9         # well above the gate bias pole (7 kHz) and below the gate node's own poles
GAIN_FREQUENCY = 100e6    # below the preamp's output pole
TEST_LEVEL = 0.1          # transmitter volts a side for the T/H gain, about 55 mV at the hold node
LEVEL_STEP = 0.55e-9      # between T/H 0's first and second sampling edges
STOP = 1.05e-9
TRACK_READ = 10e-12       # tracking value read this long before the sampling edge
HELD_READ = 100e-12       # held value read this long after it, ahead of the comparators' edge
CLOCK_WINDOW = 100e-12    # latch clock levels averaged over the end of phase 0's high half
SLAVE_SWING = 0.3         # a side, for the slaves' starting state where source stepping fails
CENTRE = 3                # the one preamp whose pair is balanced with no input, as every pair is at its threshold
COMPARATOR = "xadc0.xc{j}"
CENTRE_COMPARATOR = COMPARATOR.format(j=CENTRE)
NOISE_OUTPUTS = {"hold": "hp0,hn0", "preamp": f"{CENTRE_COMPARATOR}.pre_p,{CENTRE_COMPARATOR}.pre_n",
                 "master": f"{CENTRE_COMPARATOR}.master_p,{CENTRE_COMPARATOR}.master_n"}
GENERATORS = {"thermal", "flicker", "shot", "id", "1overf", "igd", "igs", "igb", "igbd", "igbs", "rd", "rs", "rg",
              "corl"}
BLOCKS = (("source", r"rtx"), ("termination", r"xterm\."), ("ctle", r"xctle\."), ("bias", r"xbias\."),
          ("track_hold", r"xth\d+\."),
          ("preamps", r"(xpre\d+_\d+|xadc\d+\.xc\d+\.xpreamp)\."), ("ladder", r"xladder\."),
          ("latches", r"xadc\d+\.xc\d+\.x(master|slave|convert)\."))


# NUMBERS

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.lower())
    if not match:
        raise ValueError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def spice_value(text, params):
    """Value of a netlist field: a number or a braced product, sum or quotient of numbers and parameters."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)
    expression = re.sub(r"(?i)(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpfa])\b",
                        lambda m: repr(spice_number(m.group(0))), text[1:-1])

    def evaluate(node):
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in params:
            return params[node.id]
        raise ValueError(f"cannot evaluate {text!r}")

    return evaluate(ast.parse(expression, mode="eval").body)


def header_params(header):
    params, temperature = {}, None
    for line in header.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param":
            params[words[1]] = spice_number(words[2])
        elif len(words) == 2 and words[0].lower() == ".temp":
            temperature = float(words[1])
    if temperature is None:
        raise ValueError("header has no .temp")
    return params, temperature


def capacitance_on(cells, subckt, node, params, other=None):
    """Sum of a subcircuit's capacitors with a plate on `node`, and the other on `other` if given."""
    inside, total, found = False, 0.0, False
    for line in cells.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) >= 4 and words[0][0].lower() == "c" and node in words[1:3]:
            if other is None or other in words[1:3]:
                total += spice_value(words[3], params)
                found = True
    if not found:
        raise ValueError(f"{subckt} has no capacitor on {node}" + (f" to {other}" if other else ""))
    return total


# NOISE SUMS

def rms_from_density(frequency, density):
    """Root of the integral of a one-sided noise density (V/rtHz) over a frequency grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("frequency and density must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("noise table holds NaN or infinite values")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise ValueError("frequencies must rise")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    # trapezoid in log frequency, close to exact for a power law between points on a log grid
    power = np.trapezoid(density ** 2 * frequency, np.log(frequency))
    # Above the sweep the density is taken to fall as 1/f, as past a single pole. That errs high
    # where it falls faster, and leaves out none of a pole near the top (1 % of kT/C at 32 GHz).
    return float(np.sqrt(power + density[-1] ** 2 * frequency[-1]))


def reset_noise(capacitance, coupling, temperature):
    """Differential kT/C of the two gate nodes, referred to the input through the coupling ratio."""
    if capacitance <= 0 or not 0 < coupling <= 1:
        raise ValueError(f"gate capacitance {capacitance:g} F or coupling ratio {coupling:g} is out of range")
    kelvin = temperature + 273.15
    return float(np.sqrt(2 * BOLTZMANN * kelvin / capacitance) / coupling)


def sampled_terms(couplings, coupling_cap, temperature, pair_gate, latch_gate):
    """Reset, pair and latch noise at the input of the comparator of least coupling, whose gate
    terms grow the most when referred to the input."""
    couplings = np.asarray(couplings, dtype=float)
    if couplings.ndim != 1 or not len(couplings):
        raise ValueError("no coupling ratios")
    worst = int(np.argmin(couplings))
    coupling = float(couplings[worst])
    gate_cap = coupling_cap / coupling
    return {"index": worst, "coupling": coupling, "gate_cap": gate_cap,
            "reset": reset_noise(gate_cap, coupling, temperature),
            "pair": pair_gate / coupling, "latch": latch_gate / coupling}


def rss(terms):
    terms = np.asarray(list(terms), dtype=float)
    if not len(terms) or not np.all(np.isfinite(terms)) or np.any(terms < 0):
        raise ValueError("noise terms must be finite and not negative")
    return float(np.sqrt(np.sum(terms ** 2)))


def read_raw(path):
    """Frequency and every vector of an ngspice ASCII raw file of noise densities."""
    path = Path(path)
    if not path.exists():
        raise spice.SpiceError(f"{path} was not written")
    text = path.read_text()
    head, values = text.split("Values:", 1) if "Values:" in text else (text, "")
    counts = re.search(r"No. Variables:\s*(\d+)\s*\nNo. Points:\s*(\d+)", head)
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", head)
    if counts is None or not values or len(names) != int(counts.group(1)):
        raise spice.SpiceError(f"{path} is garbled")
    width, points = int(counts.group(1)), int(counts.group(2))
    try:
        numbers = np.array(values.split(), dtype=float)
    except ValueError:
        raise spice.SpiceError(f"{path} holds a value that is not a number")
    if numbers.size != points * (width + 1) or points < 2:
        raise spice.SpiceError(f"{path} holds {numbers.size} values, expected {points * (width + 1)}")
    table = numbers.reshape(points, width + 1)[:, 1:]
    if names[0] != "frequency":
        raise spice.SpiceError(f"{path} does not start with frequency")
    # generators of one device may share a name, and the first one stands
    vectors = {}
    for column, name in enumerate(names[1:], start=1):
        vectors.setdefault(name.lower(), table[:, column])
    return table[:, 0], vectors


def device_noise(frequency, vectors):
    """Integrated output noise of each device, and of all, from the densities of a noise run.

    ngspice's own integrated totals for single devices can be wrong by a factor of ten where a
    density has a deep notch, so every density is integrated here on the same grid.
    """
    if "onoise_spectrum" not in vectors:
        raise ValueError("noise run has no output spectrum")
    found = {name[len("onoise_"):]: density for name, density in vectors.items()
             if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for name, density in found.items():
        base, _, generator = name.rpartition("_")
        if generator in GENERATORS and base in found:
            continue
        devices[name] = rms_from_density(frequency, density)
    if not devices:
        raise ValueError("noise run has no device densities")
    total = rms_from_density(frequency, vectors["onoise_spectrum"])
    summed = rss(devices.values())
    if not np.isclose(summed, total, rtol=0.01):
        raise ValueError(f"devices add to {summed:g} V, the output to {total:g} V")
    return devices, total


def by_block(devices):
    """Root-sum-square of the devices' noise in each block, and in the rest."""
    squares = {}
    for name, value in devices.items():
        bare = re.sub(r"^[a-z]\.", "", name)
        block = next((block for block, pattern in BLOCKS if re.match(pattern, bare)), "other")
        squares[block] = squares.get(block, 0.0) + value ** 2
    return {block: float(np.sqrt(square)) for block, square in squares.items()}


# DECKS

def front_end(setup, clocked=False, clocks=None):
    """Bias, termination, CTLE, ladder at code 31 and four T/Hs on the transmitter.

    T/Hs 0 and 1 track and 2 and 3 hold, so the CTLE sees two T/Hs tracking as in the slice. With
    `clocked`, T/H 0 runs from clock buffer 0 instead. T/Hs 0 and 1 carry their seven preamps each,
    in their track state with the gates tied to their crossed taps through a noiseless 1 Mohm in
    place of the reset's charge. Given the latch clock levels in `clocks`, T/H 0 carries its whole
    sub-ADC instead, its masters tracking and its slaves holding.
    """
    # The held T/Hs' preamps sit behind open switches and cost half the run time, so they are left out.
    dropped = r"xpre[023]_" if clocks else r"xpre[23]_"
    lines = [line for line in receiver.front_end(setup, holding=(2, 3)) if not re.match(dropped, line)]
    if clocked:
        lines = [re.sub(r"^xth0 ctp ctn vdd 0 ", "xth0 ctp ctn cmos0 cmosb0 ", line) for line in lines]
    gates = {f"xpre1_{j}": j for j in range(7)}
    if clocks:
        ports = " ".join(f"rp{j} rn{j}" for j in range(7))
        outputs = " ".join(f"d0_{j}" for j in range(7))
        lines += [f"vlckh latch_high 0 {clocks['latch_high']:.5f}", f"vlckl latch_low 0 {clocks['latch_low']:.5f}",
                  f"xadc0 hp0 hn0 {ports} latch_high latch_low vdd 0 vdd 0 {outputs} vbn vdd 0 subadc"]
        lines += [f"cd0_{j} d0_{j} 0 1f" for j in range(7)]
        gates.update({f"{COMPARATOR.format(j=j)}.xpreamp": j for j in range(7)})
    else:
        gates.update({f"xpre0_{j}": j for j in range(7)})
    for n, (preamp, j) in enumerate(gates.items()):
        lines += [f"rgp{n} {preamp}.gate_p rn{j} {GATE_BIAS} noisy=0",
                  f"rgn{n} {preamp}.gate_n rp{j} {GATE_BIAS} noisy=0"]
    lines += [receiver.transmitter_load(channel=False), ".options rshunt=1e9"]
    return lines


def clock_load():
    """Clock buffer 0's fan-out besides T/H 0, as the track and hold bench loads it."""
    return """xbuf0 ckip ckin lckp0 lckn0 cmos0 cmosb0 vcm_clk vbn vdd 0 clkbuf
vld ld 0 0.4
nldp ld lckp0 0 0 nmos_rvt l=20n nfin=12 m=14 asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
nldn ld lckn0 0 0 nmos_rvt l=20n nfin=12 m=14 asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
crlp lckp0 0 10f
crln lckn0 0 10f
nrtn rtn cmos0 0 0 nmos_lvt l=20n nfin=1 m=7 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
nrtn_p rtn cmos0 vdd vdd pmos_lvt l=20n nfin=1 m=7 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
nrtp rtp cmosb0 0 0 nmos_lvt l=20n nfin=1 m=7 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
nrtp_p rtp cmosb0 vdd vdd pmos_lvt l=20n nfin=1 m=7 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
ccap cmos0 0 1f
crcp cmos0 0 10f
crcn cmosb0 0 10f"""


def sampling_run(setup):
    """T/H 0 behind its clock buffer samples two DC levels: its gain from the tracking value to
    the held value, and the latch clock levels while the master tracks."""
    def pwl(sign):
        high, low = sign * TEST_LEVEL, -sign * TEST_LEVEL
        return f"pwl(0 {high:.4f} {LEVEL_STEP:.4e} {high:.4f} {LEVEL_STEP + 30e-12:.4e} {low:.4f})"

    saved = ["v(hp0)", "v(hn0)", "v(cmos0)", "v(lckp0)", "v(lckn0)"]
    body = front_end(setup, clocked=True) + [
        receiver.clock_sources(STOP), clock_load(), f"vtxp txp_s vcm_in {pwl(1)}", f"vtxn txn_s vcm_in {pwl(-1)}",
        ".options klu", f".tran {receiver.MAX_STEP} {STOP:.4e}", *spice.table_control("sampling.txt", saved)]
    setup.run("sampling", "T/H gain and latch clock levels", "\n".join(body))
    t, data = setup.table("sampling", saved)
    return sampling_figures(t, data, setup.vdd)


def sampling_figures(t, data, vdd):
    held = data["v(hp0)"] - data["v(hn0)"]
    edges = measure.crossings(t, data["v(cmos0)"], vdd / 2, rising=False)
    edges = edges[edges + HELD_READ < t[-1]]
    if len(edges) < 2:
        raise spice.SpiceError(f"T/H 0 sampled {len(edges)} times, two are needed")
    first, second = edges[0], edges[1]
    if not first < LEVEL_STEP < second - 2 * receiver.UI:
        raise spice.SpiceError("the level step does not fall between T/H 0's two samples")
    tracked = measure.sample(t, held, [first - TRACK_READ, second - TRACK_READ])
    kept = measure.sample(t, held, [first + HELD_READ, second + HELD_READ])
    if abs(tracked[0] - tracked[1]) < 1e-3:
        raise spice.SpiceError("the two tracked levels are too close for a gain")
    gain = (kept[0] - kept[1]) / (tracked[0] - tracked[1])
    window = (t > second - CLOCK_WINDOW) & (t < second - TRACK_READ)
    return {"gain": float(gain), "latch_high": float(np.mean(data["v(lckp0)"][window])),
            "latch_low": float(np.mean(data["v(lckn0)"][window]))}


def noise_run(setup, clocks):
    """Noise at T/H 0's tracking output and at the centre comparator's preamp and master outputs,
    and the coupling ratio of each of T/H 0's preamps and the centre one's gains."""
    body = front_end(setup, clocks=clocks) + ["vtxp txp_s vcm_in dc 0 ac 0.5", "etxn txn_s vcm_in txp_s vcm_in -1"]

    # Sparse takes thousands of iterations to find this operating point, and KLU cannot run the
    # noise analysis, so KLU finds the point first and sparse starts from its nodesets (13
    # iterations). Direct iteration and both gmin steppings fail on this deck, so KLU goes straight
    # to source stepping (913 iterations against 2362 at tt). The slaves, which hold while their
    # masters track, come out at balance; the master sees only their data pairs, whose tail is off.
    # At ff, 0.665 V, 125 C source stepping ends on a singular slave tail, so a failed search is
    # repeated with every slave started decided and KLU's default steps. At ss, 0.735 V, -40 C with
    # the high passives both searches end at the bias cell's ncm under KLU, so a third starts the bias
    # cell at its own operating point and searches with sparse.
    try:
        operating = setup.run("operating", "front end operating point", "\n".join(
            body + [".options noopiter gminsteps=0", ".control", "option klu", "op", "print all", ".endc"]),
            parents=True)
    except spice.SpiceError:
        slaves = [f".nodeset v({COMPARATOR.format(j=j)}.slave_p)={setup.vdd:.4f} "
                  f"v({COMPARATOR.format(j=j)}.slave_n)={setup.vdd - SLAVE_SWING:.4f}" for j in range(7)]
        decided = body + slaves + [".control", "option klu", "op", "print all", ".endc"]
        operating = setup.run("operating_decided", "front end operating point, slaves decided", "\n".join(decided),
                              parents=True, retry=lambda: "\n".join(
                                  receiver.bias_nodesets(setup, "operating_decided")
                                  + [line.replace("option klu", "option sparse") for line in decided]))
        print("noise: source stepping failed, and the operating point was found with the slaves started decided")
    body += spice.nodesets(operating)
    body += [".control", "option sparse", "set filetype=ascii"]
    for n, (name, node) in enumerate(NOISE_OUTPUTS.items()):
        body += [f"noise v({node}) vtxp {SWEEP} 1", f"setplot noise{2 * n + 1}", f"write {name}.raw"]
    body.append(f"ac lin 1 {K_FREQUENCY:g} {K_FREQUENCY:g}")
    for j in range(7):
        gate = f"{COMPARATOR.format(j=j)}.xpreamp"
        body += [f"let k{j} = mag(v({gate}.gate_p,{gate}.gate_n)/v(hp0,hn0))", f'echo "k_{j} = $&k{j}"']
    gate = f"{COMPARATOR.format(j=CENTRE)}.xpreamp"
    gate, preamp, master = (f"v({gate}.gate_p,{gate}.gate_n)", f"v({NOISE_OUTPUTS['preamp']})",
                            f"v({NOISE_OUTPUTS['master']})")
    body += [f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}",
             f"let preamp_gain = mag({preamp}/{gate})", 'echo "preamp_gain = $&preamp_gain"',
             f"let master_gain = mag({master}/{preamp})", 'echo "master_gain = $&master_gain"', ".endc"]
    return setup.run("noise", "front end and comparator noise", "\n".join(body), parents=True)


# FIGURES

# printed to three decimals unless listed
DIGITS = {"th_gain": 4, "latch_clock_high_v": 4, "latch_clock_low_v": 4, "coupling_min": 4, "coupling_max": 4,
          "gate_cap_ff": 2, "short_cap_ff": 2}


def figures(setup):
    """The noise runs in the setup's folder and the bench's figures, in mV, fF and plain ratios,
    in print order. The model bench calls this too, on its own setup and folder."""
    params, temperature = header_params(setup.header)
    coupling_cap = capacitance_on(setup.cells, "preamp", "inp", params, other="gate_p")
    # While the preamps reset, their gates sit on the taps and the short holds the hold nodes
    # together. The differential level it leaves there is stored with the reference, so its kT/C
    # reaches the input unscaled. Junctions are left out, which errs high.
    reset_hold_cap = (capacitance_on(setup.cells, "track_hold", "outp", params)
                      + 7 * capacitance_on(setup.cells, "preamp", "inp", params))

    clocks = sampling_run(setup)
    log = noise_run(setup, clocks)
    found = spice.measures(log)
    gain = clocks["gain"]
    result = {"th_gain": gain, "latch_clock_high_v": clocks["latch_high"], "latch_clock_low_v": clocks["latch_low"]}

    # front end at the hold node
    devices, hold = device_noise(*read_raw(setup.folder / "noise" / "hold.raw"))
    blocks = by_block(devices)
    front = gain * hold
    for block, value in sorted(blocks.items()):
        result[f"{block}_mv"] = 1e3 * gain * value
    result["frontend_mv"] = 1e3 * front
    slice_front = gain * np.sqrt(hold ** 2 - blocks.get("source", 0.0) ** 2)

    # preamp and master at the threshold
    try:
        couplings = np.array([found[f"k_{j}"] for j in range(7)])
        preamp_gain, master_gain = found["preamp_gain"], found["master_gain"]
    except KeyError as missing:
        raise spice.SpiceError(f"noise run printed no {missing}")
    preamp_devices = rf"(\w\.)?{re.escape(CENTRE_COMPARATOR)}\.xpreamp\."
    master_devices = rf"(\w\.)?{re.escape(CENTRE_COMPARATOR)}\.xmaster\."
    at_preamp, _ = device_noise(*read_raw(setup.folder / "noise" / "preamp.raw"))
    at_master, _ = device_noise(*read_raw(setup.folder / "noise" / "master.raw"))
    pair_unfiltered = rss(v for name, v in at_preamp.items() if re.match(preamp_devices, name)) / preamp_gain
    through = preamp_gain * master_gain
    pair_gate = rss(v for name, v in at_master.items() if re.match(preamp_devices, name)) / through
    latch_gate = rss(v for name, v in at_master.items() if re.match(master_devices, name)) / through
    result["preamp_gain"] = preamp_gain
    result["master_gain"] = master_gain

    # every comparator's sampled terms; the one of least coupling is the worst
    terms = sampled_terms(couplings, coupling_cap, temperature, pair_gate, latch_gate)
    reset, pair, latch = terms["reset"], terms["pair"], terms["latch"]
    short = reset_noise(reset_hold_cap, 1.0, temperature)
    result.update({
        "coupling_min": couplings.min(), "coupling_max": couplings.max(),
        "gate_cap_ff": 1e15 * terms["gate_cap"], "reset_mv": 1e3 * reset,
        "short_cap_ff": 1e15 * reset_hold_cap, "short_mv": 1e3 * short,
        "pair_unfiltered_mv": 1e3 * pair_unfiltered / terms["coupling"], "pair_mv": 1e3 * pair,
        "latch_track_mv": 1e3 * latch,
        "slice_noise_mv": 1e3 * rss([slice_front, reset, short, pair, latch]),
        "adc_noise_mv": 1e3 * rss([front, reset, short, pair, latch])})
    return {name: float(value) for name, value in result.items()}


def figure_line(name, value):
    return f"{name} = {value:.{DIGITS.get(name, 3)}f}"


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    setup = receiver.Setup(argparse.Namespace(bench="noise", corner=args.corner, folder=args.folder,
                                              channel=None))
    started = time.time()
    for name, value in figures(setup).items():
        print(figure_line(name, value))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
