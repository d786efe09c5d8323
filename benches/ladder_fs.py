#!/usr/bin/env python3
import argparse
import copy
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import receiver  # noqa: E402
from vibrad import model, spice  # noqa: E402

SHOWN_CODES = (0, 8, 31, 63)
LOOP_CODES = (0, 8, 31, 63)
STEPS = ((31, 32), (62, 63))
STEP_AT = 1e-9
STEP_STOP = 41e-9
SETTLED_LSB = 0.01
# the devices and capacitors on each amplifier's own output stay on it when the loop is cut
LOOPS = {"nmos": ("vbnh", ("Nns", "Nno", "Chn", "Cwvbnh")),
         "pmos": ("vbph", ("Ncs", "Nco", "Chp", "Cwvbph"))}
REFERENCES = {"nmos": "nhnd", "pmos": "nhpd"}


def ladder_instance():
    return ("xladder code0 code1 code2 code3 code4 code5 "
            + " ".join(f"rp{j} rn{j}" for j in range(7)) + " vref_cm vbn vbp vdd 0 ladder")


def fixture(setup):
    return [f"vsup vdd 0 {setup.vdd}", "xbias vbn vbp vcm_clk vcm_in vref_cm vdd 0 bias", ladder_instance()]


def alter_code(code, vdd):
    return [f"alter vcode{i} dc = {vdd if (code >> i) & 1 else 0}" for i in range(6)]


# REFERENCE CURRENTS

def reference_drift(setup):
    """Change of each reference device's current from code 8 to code 63, in percent."""
    body = fixture(setup) + [receiver.code_sources(0, setup.vdd), ".options rshunt=1e9", ".control"]
    for code in (8, 63):
        body += alter_code(code, setup.vdd) + ["op"]
        for half, device in REFERENCES.items():
            body.append(f'echo "{half}_{code} = $&@n.xladder.{device}[ids]"')
    body.append(".endc")
    found = spice.measures(setup.run("references", "ladder reference currents", "\n".join(body)))
    try:
        return {half: 100 * (found[f"{half}_63"] / found[f"{half}_8"] - 1) for half in REFERENCES}
    except KeyError as missing:
        raise spice.SpiceError(f"reference run printed no {missing}")


# LOOP MARGINS

def cut_loop(cells, node, drivers):
    """Ladder netlist with `node` cut behind its drivers and an AC source on the far side."""
    lines, inside, seen = [], False, set()
    for line in cells.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "ladder":
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            lines += [f"Lcut {node} {node}_far 1e6", f"Ccut cut_ac {node}_far 1",
                      "Vcut cut_ac vss dc 0 ac 1"]
            inside = False
        elif inside and words:
            if words[0] in drivers:
                seen.add(words[0])
            else:
                line = re.sub(rf"\b{node}\b", f"{node}_far", line)
        lines.append(line)
    if seen != set(drivers):
        raise spice.SpiceError(f"ladder has no {sorted(set(drivers) - seen)} to cut {node} behind")
    return "\n".join(lines)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing of the return ratio."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or not len(below):
        raise spice.SpiceError("loop gain has no unity crossing in the sweep")
    k = below[0]
    x = np.log([magnitude[k - 1], magnitude[k]])
    return float(180 + np.interp(0.0, x[::-1], [phase[k], phase[k - 1]]))


def loop_margins(setup, half):
    """Least phase margin of one reference loop over LOOP_CODES."""
    node, drivers = LOOPS[half]
    cut = copy.copy(setup)
    cut.cells = cut_loop(setup.cells, node, drivers)
    name = f"loop_{half}"
    body = fixture(setup) + [receiver.code_sources(0, setup.vdd), ".options rshunt=1e9", ".control",
                             "set wr_singlescale", "option numdgt=7"]
    for code in LOOP_CODES:
        body += alter_code(code, setup.vdd) + [
            "ac dec 40 1k 100g", f"let ratio = -v(xladder.{node})/v(xladder.{node}_far)",
            f"wrdata {name}_{code}.txt real(ratio) imag(ratio)"]
    body.append(".endc")
    cut.run(name, f"{half} reference loop gain", "\n".join(body))
    margins = []
    for code in LOOP_CODES:
        path = setup.folder / name / f"{name}_{code}.txt"
        if not path.exists():
            raise spice.SpiceError(f"{name} run wrote no table for code {code}")
        data = np.loadtxt(path, ndmin=2)
        margins.append(phase_margin(data[:, 0], data[:, 1] + 1j * data[:, 2]))
    return min(margins)


# CODE STEPS

def step_settling(setup, start, end):
    """Time after a code step until FS stays within SETTLED_LSB of its final value, in ns."""
    name = f"step_{start}_{end}"
    sources = []
    for i in range(6):
        before = setup.vdd if (start >> i) & 1 else 0
        after = setup.vdd if (end >> i) & 1 else 0
        sources.append(f"vcode{i} code{i}_s 0 pwl(0 {before} {STEP_AT:.4e} {before} "
                       f"{STEP_AT + 30e-12:.4e} {after})\nrcode{i} code{i}_s code{i} 100")
    body = fixture(setup) + sources + [
        ".options rshunt=1e9 method=gear", ".control", f"tran 1p {STEP_STOP:.4e} 0 5p",
        "let fs = 8*(v(rp6) - v(rn6) - v(rp0) + v(rn0))/6",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"wrdata {name}.txt fs", ".endc"]
    setup.run(name, f"ladder code step {start} to {end}", "\n".join(body))
    t, data = setup.table(name, ["fs"])
    error = np.abs(data["fs"] - data["fs"][-1]) / (data["fs"][-1] / 8)
    outside = np.nonzero((t > STEP_AT) & (error > SETTLED_LSB))[0]
    return 0.0 if not len(outside) else 1e9 * (t[outside[-1]] - STEP_AT)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    setup = receiver.Setup(argparse.Namespace(bench="ladder", corner=args.corner, folder=args.folder,
                                              channel=None))

    # same DC code sweep as the model bench
    lsb, vcm_in = receiver.ladder_lsb(setup)
    fs = 8e3 * lsb
    for code in SHOWN_CODES:
        print(f"fs_code{code}_mvppd = {fs[code]:.2f}")
    per_step = fs[list(model.LINEAR_CODES)] / [code + 1 for code in model.LINEAR_CODES]
    print(f"fs_step_first_mvppd = {per_step[0]:.3f}")
    print(f"fs_step_last_mvppd = {per_step[-1]:.3f}")
    print(f"ladder_linearity_pct = {model.ladder_linearity_pct(lsb):.2f}")
    print(f"vcm_in_v = {vcm_in:.4f}")

    for half, drift in reference_drift(setup).items():
        print(f"{half}_reference_drift_pct = {drift:.2f}")

    with ThreadPoolExecutor(receiver.RUNS_AT_ONCE) as pool:
        margins = dict(zip(LOOPS, pool.map(lambda half: loop_margins(setup, half), LOOPS)))
        settling = list(pool.map(lambda step: step_settling(setup, *step), STEPS))
    for half, margin in margins.items():
        print(f"{half}_loop_margin_deg = {margin:.1f}")
    for (start, end), time in zip(STEPS, settling):
        print(f"step_{start}_{end}_settle_ns = {time:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"ladder_fs: {error}", file=sys.stderr)
        sys.exit(1)
