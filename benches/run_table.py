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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "signoff" / "vibrad"))
    args = parser.parse_args()
    root = Path(args.folder)
    folders = run_folders(root)
    if not folders:
        print(f"no bench runs under {root}", file=sys.stderr)
        return 1

    groups = defaultdict(list)
    for folder in folders:
        groups[str(folder.parent.relative_to(root))].append(folder)

    print(f"{'bench':45s} {'runs':>4s} {'CPU-min':>9s} {'wall-min a run':>16s}")
    total_cpu = total_wall_only = 0.0
    for name, members in sorted(groups.items()):
        cpus = [cpu_seconds(f) for f in members]
        walls = [wall_seconds(f) for f in members]
        known = [c for c in cpus if c is not None]
        total_cpu += sum(known)
        # a deck run prints no CPU; its single-threaded simulator's wall time stands in for it
        total_wall_only += sum(w for c, w in zip(cpus, walls) if c is None)
        cpu_text = f"{sum(known) / 60:9.1f}" if known else f"{'-':>9s}"
        wall_text = f"{min(walls) / 60:.1f} to {max(walls) / 60:.1f}"
        print(f"{name:45s} {len(members):4d} {cpu_text} {wall_text:>16s}")
    print(f"CPU-minutes printed by the command benches: {total_cpu / 60:.1f}")
    print(f"wall-minutes of the deck runs, one thread each: {total_wall_only / 60:.1f}")
    print(f"sum of both: {(total_cpu + total_wall_only) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
