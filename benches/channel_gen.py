#!/usr/bin/env python3
"""Write benches/channel.sp and doc/plots/channel_loss.png from vibrad/channel.py."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vibrad import channel, spice  # noqa: E402

NETLIST = ROOT / "benches" / "channel.sp"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"


def plot_loss(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.linspace(10e6, 16e9, 800)
    loss = 20 * np.log10(np.abs(channel.s21_model(freq)))
    at_nyquist = 20 * np.log10(np.abs(channel.s21_model([4e9])[0]))

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(freq / 1e9, loss, color="tab:blue", linewidth=1.2)
    axes.plot([4.0], [at_nyquist], "o", color="tab:red")
    axes.annotate(f"{at_nyquist:.2f} dB at 4 GHz", (4.0, at_nyquist), xytext=(6, 6),
                  textcoords="offset points", fontsize=8)
    axes.set_xlim(0, 16)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="exit 1 if the committed netlist differs from the generated one")
    args = parser.parse_args()

    status = spice.write_generated(NETLIST, channel.netlist(), "benches/channel_gen.py", args.check)
    if not args.check:
        plot_loss(PLOT)
    return status


if __name__ == "__main__":
    sys.exit(main())
