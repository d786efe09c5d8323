#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMIT_MV = 10


def read_trace(path):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise ValueError(f"{path} has no title line")
    data = np.genfromtxt(path, delimiter=",", names=True, skip_header=1)
    if data.size == 0:
        raise ValueError(f"{path} holds no rows")
    return lines[0].lstrip("# ").strip(), data


def plot(trace, out):
    title, data = read_trace(trace)
    position = data["position"]
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(5.6, 5.4), dpi=90,
                                                 gridspec_kw=dict(height_ratios=(2, 1.3, 1)))

    # margin
    top.step(position, data["margin_mv"], where="post", color="C0", linewidth=0.9)
    top.axhline(LIMIT_MV, color="C3", linewidth=0.8, linestyle="--")
    top.set_ylabel("margin (mV)")
    top.set_title(title.replace(", written by benches/ramp.py", ""), fontsize=8)
    top.grid(alpha=0.3)
    least = int(np.argmin(data["margin_mv"]))
    top.annotate(f"{data['margin_mv'][least]:.1f} mV", (position[least], data["margin_mv"][least]),
                 textcoords="offset points", xytext=(-40, -12), fontsize=7)

    # temperature and supply on the top axis
    marks = np.linspace(0, 1, 6)
    labels = [f"{np.interp(m, position, data['temperature_c']):.0f} C\n{np.interp(m, position, data['supply_v']):.3f} V"
              for m in marks]
    conditions = top.secondary_xaxis("top")
    conditions.set_xticks(marks)
    conditions.set_xticklabels(labels, fontsize=6)

    # FS code: held at each interval's start, and the span visited in it
    middle.fill_between(position, data["fs_code_min"], data["fs_code_max"], step="post", color="C1", alpha=0.3,
                        linewidth=0, label="visited")
    middle.step(position, data["fs_code"], where="post", color="C1", linewidth=0.4, label="held at the interval's start")
    middle.set_ylabel("FS code")
    middle.yaxis.set_major_locator(MaxNLocator(integer=True, nbins=5))
    middle.legend(fontsize=6, loc="best")
    middle.grid(alpha=0.3)

    # taps
    bottom.step(position, data["tap1"], where="post", color="C2", label="tap 1")
    bottom.step(position, data["tap2"], where="post", color="C4", linestyle="--", label="tap 2")
    bottom.set_ylabel("taps (LSB)")
    bottom.yaxis.set_major_locator(MaxNLocator(integer=True, nbins=5))
    bottom.set_xlabel("ramp position (fraction of 2e6 UI)")
    bottom.legend(fontsize=6, loc="best")
    bottom.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the ramp bench's folder of the run to draw")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "ramp_ff.png"))
    args = parser.parse_args()
    trace = Path(args.run) / "ramp_trace.csv"
    if not trace.exists():
        print(f"plot_ramp: {trace} does not exist", file=sys.stderr)
        return 1
    plot(trace, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
