#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMIT_MV = 15
LIMIT_UI = 0.25


def read_bathtub(path):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise ValueError(f"{path} has no title line")
    data = np.genfromtxt(path, delimiter=",", names=True, skip_header=1)
    if data.size < 2:
        raise ValueError(f"{path} holds fewer than two rows")
    return lines[0].lstrip("# ").strip(), data


def plot(bathtub, out):
    title, data = read_bathtub(bathtub)
    noise = title.split("noise ")[1].split(" mV")[0] if "noise " in title else "own"
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    axis.plot(data["offset_ui"], data["margin_mv"], color="C0", linewidth=1.0, label="1.5 mV rms")
    axis.plot(data["offset_ui"], data["noise_margin_mv"], color="C1", linewidth=1.0,
              label=f"{noise} mV rms (own noise)")
    axis.axhline(0, color="k", linewidth=0.6)
    axis.axhline(LIMIT_MV, color="C3", linewidth=0.8, linestyle="--")
    axis.axvline(0, color="k", linewidth=0.6, linestyle=":")

    # timing_margin's limit either side
    for offset in (-LIMIT_UI, LIMIT_UI):
        axis.axvline(offset, color="C3", linewidth=0.6, linestyle=":")
    # a closed bathtub is drawn whole, an open one down to a little below zero
    top = max(data["margin_mv"].max(), LIMIT_MV)
    if data["margin_mv"].max() > 0:
        axis.set_ylim(-0.25 * top, 1.1 * top)
    axis.set_xlabel("phase from the sampling phase (UI)")
    axis.set_ylabel("margin at 1e-12 (mV)")
    axis.set_title(title.replace(", written by benches/receiver.py", ""), fontsize=7)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the model bench's folder of the run to draw")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "bathtub.png"))
    args = parser.parse_args()
    bathtub = Path(args.run) / "bathtub.csv"
    if not bathtub.exists():
        print(f"plot_bathtub: {bathtub} does not exist", file=sys.stderr)
        return 1
    plot(bathtub, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
