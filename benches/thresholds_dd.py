#!/usr/bin/env python3
"""DC thresholds, gain and output common mode of the differential-difference preamp prototype."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import thresholds  # noqa: E402
from vibrad import mismatch, spice  # noqa: E402

CODE = 41                  # nearest 400 mVppd at alpha 0.76, tt
SWEEP = 0.36               # largest half input, volts
STEP = 0.5e-3              # of the half input


def nominal_deck(header, cells, code, vdd, instance, data):
    lines = [f"* prototype preamp at code {code}, no mismatch", header, cells,
             f"Vdd vdd 0 {vdd}",
             "Xbias vbn vbp vcm_clk vcm_in vref_cm vdd 0 bias",
             thresholds.code_sources(code, vdd),
             "Xladder code0 code1 code2 code3 code4 code5 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 "
             "rp4 rn4 rp5 rn5 rp6 rn6 vref_cm vbn vbp vdd 0 ladder",
             "",
             "* HELD INPUT",
             "Vinp inp vref_cm 0",
             "Einn inn vref_cm inp vref_cm -1",
             "",
             "* PREAMPS"]
    for j in range(mismatch.THRESHOLDS):
        lines.append(f"Xp{j} inp inn rp{j} rn{j} op{j} on{j} vbn vdd 0 {instance}")
    outputs = " ".join(f"v(op{j}) v(on{j})" for j in range(mismatch.THRESHOLDS))
    lines += ["", ".options rshunt=1e9", ".control", "op"]
    lines += [f'echo "ref {j} $&v(rp{j}) $&v(rn{j})"' for j in range(mismatch.THRESHOLDS)]
    lines += [f"dc Vinp {-SWEEP} {SWEEP} {STEP}",
              f"wrdata {data} v(inp,inn) {outputs}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def nominal_figures(path):
    """Trip point, gain and output common mode of each preamp, from the sweep's wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * (1 + 2 * mismatch.THRESHOLDS):
        raise spice.SpiceError(f"{path}: {data.shape[1]} columns")
    vin = data[:, 1]
    trips, gains, common = [], [], []
    for j in range(mismatch.THRESHOLDS):
        outp, outn = data[:, 4 * j + 3], data[:, 4 * j + 5]
        diff = outp - outn
        cross = np.nonzero(np.diff((diff >= 0).astype(int)))[0]
        if len(cross) != 1:
            raise spice.SpiceError(f"preamp {j} crosses zero {len(cross)} times")
        i = cross[0]
        share = diff[i] / (diff[i] - diff[i + 1])
        trips.append(vin[i] + share * (vin[i + 1] - vin[i]))
        gains.append((diff[i + 1] - diff[i]) / (vin[i + 1] - vin[i]))
        common.append((outp[i] + outn[i]) / 2)
    return np.array(trips), np.array(gains), np.array(common)


def systematic(trips):
    """LSB from the end thresholds, each threshold's error against that LSB, and the DNL."""
    lsb = (trips[-1] - trips[0]) / (len(trips) - 1)
    if not lsb > 0:
        raise spice.SpiceError(f"thresholds {trips} do not rise")
    error = trips - (np.arange(len(trips)) - 3) * lsb - (trips[-1] + trips[0]) / 2
    return lsb, error, np.abs(np.diff(trips) / lsb - 1).max()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=CODE)
    parser.add_argument("--rdeg-in", default="5k")
    parser.add_argument("--rdeg-ref", default="8k")
    parser.add_argument("--draws", default="ABC")
    args = parser.parse_args()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        raise spice.SpiceError(f"{missing} is not set: run the bench with signoff sim")
    cells += "\n" + (ROOT / "circuits" / "preamp_dd.sp").read_text()
    vdd = next(float(line.replace("=", " ").split()[2]) for line in header.splitlines()
               if line.replace("=", " ").split()[:2] == [".param", "vdd"])
    instance = f"preamp_dd rdeg_in={args.rdeg_in} rdeg_ref={args.rdeg_ref}"

    # NOMINAL
    log = spice.run(nominal_deck(header, cells, args.code, vdd, instance, folder / "nominal.txt"),
                    folder, "nominal")
    refs = np.full(mismatch.THRESHOLDS, np.nan)
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "ref":
            refs[int(words[1])] = float(words[2]) - float(words[3])
    if np.isnan(refs).any():
        raise spice.SpiceError("the log lacks a ladder reference")
    trips, gains, common = nominal_figures(folder / "nominal.txt")
    lsb, error, dnl = systematic(trips)
    alpha = lsb / ((refs[-1] - refs[0]) / (mismatch.THRESHOLDS - 1))
    print(f"alpha = {alpha:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.2f}")
    print("systematic_mv: " + " ".join(f"{e * 1e3:+.2f}" for e in error))
    print(f"systematic_dnl_lsb = {dnl:.4f}")
    print("gain: " + " ".join(f"{g:.3f}" for g in gains))
    print(f"gain_min = {gains.min():.3f}")
    print(f"output_cm_min_mv = {common.min() * 1e3:.1f}")

    # DRAWS
    for name in args.draws:
        offsets = mismatch.draw(name, pairs=mismatch.TWO_PAIRS)
        deck = thresholds.deck(header, cells, offsets, args.code, vdd, sweep=2 * SWEEP, step=2 * STEP,
                               instance=instance)
        _, drawn = thresholds.parse(spice.run(deck, folder, f"thresholds_{name}"))
        worst, k, j = mismatch.worst_dnl(drawn - (np.arange(mismatch.THRESHOLDS) - 3) * lsb, lsb)
        predicted = -(offsets[:, :, 0] + alpha * offsets[:, :, 1]) + error
        print(f"dnl_{name}_lsb = {abs(worst):.4f}")
        print(f"dnl_{name}_where: sub-ADC {k}, thresholds {j} to {j + 1}")
        print(f"predicted_dnl_{name}_lsb = {abs(mismatch.worst_dnl(predicted, lsb)[0]):.4f}")


if __name__ == "__main__":
    main()
