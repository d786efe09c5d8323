#!/usr/bin/env python3
"""fT against current per fin with each corner's bias density marked, doc/plots/ft_density.png."""

# The committed plot was made on the tree of the commit that adds it from
#   signoff sim signoff/vibrad.toml bias --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
# and from three runs of "signoff sim signoff/vibrad.toml ft --corner CORNER" (tt, ss_cold and
# ff_cold), each run.log copied to FT_DIR/CORNER/run.log before the next run emptied the folder.

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIM = ROOT / "build" / "signoff"
PROCESS_RUN = {"tt": "tt", "ss": "ss_cold", "ff": "ff_cold"}
CORNERS = {"tt": ("tt", 25), "ss_cold": ("ss", -40), "ss_hot": ("ss", 125),
           "ff_cold": ("ff", -40), "ff_hot": ("ff", 125)}


def read_curves(text):
    """Rows of the ft bench's "curve" lines, keyed by temperature: (ua_lvt, ghz_lvt, ua_rvt, ghz_rvt)."""
    curves = {}
    for line in text.splitlines():
        if not line.startswith("curve "):
            continue
        fields = line.split()
        if len(fields) != 7:
            raise ValueError(f"garbled curve line: {line!r}")
        celsius = int(float(fields[1]))
        curves.setdefault(celsius, []).append(tuple(float(x) for x in fields[3:]))
    if sorted(curves) != [-40, 125] or min(len(rows) for rows in curves.values()) < 10:
        raise ValueError("the ft log lacks a full sweep at -40 and 125 C")
    return curves


def read_figure(text, name):
    """The value that ngspice printed as "name = value"."""
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{name} is printed {len(found)} times")
    return float(found[0])


def plot(path, curves_by_process, densities):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=90, sharey=True)
    colours = {"tt": "C0", "ss": "C1", "ff": "C2"}
    for panel, (flavour, column) in enumerate((("nmos_lvt", 0), ("nmos_rvt", 2))):
        axis = axes[panel]
        for process, curves in curves_by_process.items():
            for celsius, style in ((-40, "-"), (125, "--")):
                rows = curves[celsius]
                axis.plot([r[column] for r in rows], [r[column + 1] for r in rows], style,
                          color=colours[process], linewidth=0.9, label=f"{process} {celsius} C")
        if flavour == "nmos_rvt":
            for corner, density in densities.items():
                process, celsius = CORNERS[corner]
                axis.axvline(density, color=colours[process], linestyle=":", linewidth=0.8)
                axis.text(density, 10 + 60 * list(densities).index(corner), corner, rotation=90,
                          fontsize=6, color=colours[process], ha="right")
        axis.set_xlim(0, 30)
        axis.set_xlabel("drain current (uA per fin)")
        axis.set_title(f"{flavour}, one fin, V_DS 0.3 V", fontsize=9)
    axes[0].set_ylabel("fT (GHz)")
    axes[0].legend(fontsize=6, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", default=str(ROOT / "doc" / "plots" / "ft_density.png"))
    parser.add_argument("--ft-dir", default=str(SIM / "vibrad.sim.ft" / "spec" / "ft"))
    args = parser.parse_args()
    curves = {}
    for process, corner in PROCESS_RUN.items():
        log = Path(args.ft_dir) / corner / "run.log"
        curves[process] = read_curves(log.read_text())
    densities = {}
    for corner in CORNERS:
        log = SIM / "vibrad.sim.bias" / "spec" / "bias" / corner / "run.log"
        densities[corner] = read_figure(log.read_text(), "density_ua_per_fin")
    plot(args.plot, curves, densities)
    for corner, density in densities.items():
        print(f"{corner}: {density:.2f} uA per fin")
    return 0


if __name__ == "__main__":
    sys.exit(main())
