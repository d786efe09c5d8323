#!/usr/bin/env python3
"""DC thresholds of the 28 preamps of one mismatch draw, on the shared ladder at one FS code."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vibrad import mismatch, spice  # noqa: E402

CODE = 31
LSB = 0.05                 # nominal at code 31, 400 mVppd
SWEEP = 0.2                # largest differential input, volts
STEP = 0.1e-3              # of the differential input


def code_sources(code, vdd):
    return "\n".join(f"Vcode{b} code{b} 0 {vdd if code >> b & 1 else 0}" for b in range(6))


def deck(header, cells, offsets, code, vdd, sweep=SWEEP, step=STEP, instance="preamp_pairs"):
    lines = [f"* preamp thresholds at code {code}", header, cells,
             "Vdd vdd 0 {vdd}",
             "Xbias vbn vbp vcm_clk vcm_in vref_cm vdd 0 bias",
             code_sources(code, vdd),
             "Xladder code0 code1 code2 code3 code4 code5 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 "
             "rp4 rn4 rp5 rn5 rp6 rn6 vref_cm vbn vbp vdd 0 ladder",
             "",
             "* HELD INPUT",
             "* The held input sits at the replica of the CTLE's output common mode.",
             "Vinp inp vref_cm 0",
             "Einn inn vref_cm inp vref_cm -1",
             "",
             "* PREAMPS"]
    for k in range(mismatch.SUBADCS):
        for j in range(mismatch.THRESHOLDS):
            params = " ".join(f"dvt_{pair}={offsets[k, j, p]:.6g}"
                              for p, pair in enumerate(mismatch.TWO_PAIRS))
            lines.append(f"Xp{k}_{j} inp inn rp{j} rn{j} op{k}_{j} on{k}_{j} vbn vdd 0 {instance} {params}")
    lines += ["", "* The reference loops need a shunt on every node to converge at ff_cold.",
              ".options rshunt=1e9", "", ".control", "op"]
    for j in range(mismatch.THRESHOLDS):
        lines.append(f"let ref{j} = v(rp{j}) - v(rn{j})")
        lines.append(f'echo "ref {j} $&ref{j}"')
    lines.append(f"dc Vinp {-sweep / 2} {sweep / 2} {step / 2}")
    for k in range(mismatch.SUBADCS):
        for j in range(mismatch.THRESHOLDS):
            lines.append(f"meas dc trip{k}_{j} when v(op{k}_{j})=v(on{k}_{j}) cross=1")
            lines.append(f'echo "trip {k} {j} $&trip{k}_{j}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(log):
    """Ladder references [threshold] and differential trip points [sub-ADC][threshold]."""
    refs = np.full(mismatch.THRESHOLDS, np.nan)
    trips = np.full((mismatch.SUBADCS, mismatch.THRESHOLDS), np.nan)
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "ref":
            refs[int(words[1])] = float(words[2])
        elif len(words) == 4 and words[0] == "trip":
            trips[int(words[1]), int(words[2])] = 2 * float(words[3])
    if np.isnan(refs).any() or np.isnan(trips).any():
        raise spice.SpiceError("the log lacks a reference or a trip point")
    return refs, trips


def figures(refs, trips, offsets):
    """DNL against the ladder's own step, and the offsets against the mismatch model."""
    lsb = (refs[-1] - refs[0]) / (mismatch.THRESHOLDS - 1)
    if not lsb > 0:
        raise spice.SpiceError(f"ladder references {refs} do not rise")
    shift = trips - refs
    predicted = mismatch.signed_shift(offsets, pairs=mismatch.TWO_PAIRS)
    nominal = (np.arange(mismatch.THRESHOLDS) - 3) * lsb
    worst, k, j = mismatch.worst_dnl(trips - nominal, lsb)
    return {
        "lsb_mv": lsb * 1e3,
        "dnl_lsb": abs(worst),
        "dnl_subadc": k,
        "dnl_step": j,
        "offset_dnl_lsb": abs(mismatch.worst_dnl(predicted, LSB)[0]),
        "largest_offset_mv": np.abs(shift).max() * 1e3,
        "model_error_mv": np.abs(shift - predicted).max() * 1e3,
        "ladder_dnl_lsb": np.abs(np.diff(refs) / lsb - 1).max(),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draw", default="C", choices=sorted(mismatch.SEEDS))
    parser.add_argument("--code", type=int, default=CODE)
    parser.add_argument("--folder")
    args = parser.parse_args()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except KeyError as missing:
        raise spice.SpiceError(f"{missing} is not set: run the bench with signoff sim or signoff run")
    vdd = next(float(line.replace("=", " ").split()[2]) for line in header.splitlines()
               if line.replace("=", " ").split()[:2] == [".param", "vdd"])
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder or ROOT / "build" / "run" / "thresholds")
    offsets = mismatch.draw(args.draw, pairs=mismatch.TWO_PAIRS)
    log = spice.run(deck(header, cells, offsets, args.code, vdd), folder, f"thresholds_{args.draw}")
    refs, trips = parse(log)
    for j in range(mismatch.THRESHOLDS):
        print(f"reference_{j}_mv = {refs[j] * 1e3:.2f}")
    for k in range(mismatch.SUBADCS):
        row = " ".join(f"{(trips[k, j] - refs[j]) * 1e3:+.2f}" for j in range(mismatch.THRESHOLDS))
        print(f"sub-ADC {k} shift in mV: {row}")
    for name, value in figures(refs, trips, offsets).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
