#!/usr/bin/env python3
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CPU = re.compile(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)


def run_folders(root):
    """Folders that hold one bench run: a command bench's log or a deck's log."""
    logs = list(root.rglob("command.log")) + list(root.rglob("run.log"))
    return sorted({log.parent for log in logs})


def wall_seconds(folder):
    # first file written to last file written; the folder is emptied before each run
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(times) - min(times) if times else 0.0


def cpu_seconds(folder):
    log = folder / "command.log"
    if not log.exists():
        return None
    found = CPU.findall(log.read_text(errors="replace"))
    return float(found[-1]) if found else None


CPU_TOTAL = "CPU-minutes printed by the command benches"
WALL_TOTAL = "wall-minutes of the deck runs, one thread each"
SUM_TOTAL = "sum of both"


def table(root):
    """A row a bench folder (name, runs, CPU-minutes or None, least and most wall-minutes a run)
    and the totals in minutes."""
    groups = defaultdict(list)
    for folder in run_folders(root):
        groups[str(folder.parent.relative_to(root))].append(folder)

    rows = []
    total_cpu = total_wall_only = 0.0
    for name, members in sorted(groups.items()):
        cpus = [cpu_seconds(f) for f in members]
        walls = [wall_seconds(f) for f in members]
        known = [c for c in cpus if c is not None]
        total_cpu += sum(known)
        # a deck run prints no CPU; its single-threaded simulator's wall time stands in for it
        total_wall_only += sum(w for c, w in zip(cpus, walls) if c is None)
        rows.append((name, len(members), sum(known) / 60 if known else None, min(walls) / 60, max(walls) / 60))
    totals = {CPU_TOTAL: total_cpu / 60, WALL_TOTAL: total_wall_only / 60,
              SUM_TOTAL: (total_cpu + total_wall_only) / 60}
    return rows, totals


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "signoff" / "vibrad"))
    args = parser.parse_args()
    root = Path(args.folder)
    rows, totals = table(root)
    if not rows:
        print(f"no bench runs under {root}", file=sys.stderr)
        return 1

    print(f"{'bench':45s} {'runs':>4s} {'CPU-min':>9s} {'wall-min a run':>16s}")
    for name, runs, cpu, low, high in rows:
        cpu_text = f"{cpu:9.1f}" if cpu is not None else f"{'-':>9s}"
        wall_text = f"{low:.1f} to {high:.1f}"
        print(f"{name:45s} {runs:4d} {cpu_text} {wall_text:>16s}")
    for name, value in totals.items():
        print(f"{name}: {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
