#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from vibrad import model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RUNS = ROOT / "build" / "signoff" / "vibrad.sim.model" / "spec" / "model"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=CORNERS)
    args = parser.parse_args(argv)
    unknown = set(args.corners) - set(CORNERS)
    if unknown:
        parser.error(f"unknown corner {', '.join(sorted(unknown))}")

    # signoff's command benches call python3, which must be the project's environment
    env = dict(os.environ)
    env["PATH"] = f"{ROOT / 'build' / 'venv' / 'bin'}{os.pathsep}{env['PATH']}"
    for corner in args.corners:
        command = ["signoff", "sim", "signoff/vibrad.toml", "model", "--corner", corner]
        # signoff sim exits 1 when a row is missed, which says nothing of the case. The bench
        # writes the case last, so a case there after the old one is removed comes from a
        # bench that ran to its end.
        path = RUNS / corner / "case.json"
        path.unlink(missing_ok=True)
        run = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
        sys.stdout.write(run.stdout)
        sys.stderr.write(run.stderr)
        if not path.exists():
            print(f"pulse_cases: the model bench wrote no case at {corner}", file=sys.stderr)
            return 1
        case = model.read_case(path)
        if case["corner"] != corner:
            print(f"pulse_cases: the bench wrote a case for {case['corner']} at {corner}", file=sys.stderr)
            return 1
        case["generator"] = "tests/cases/pulse_cases.py"
        model.write_case(ROOT / "tests" / "cases" / f"pulse_{corner}.json", case)
        print(f"pulse_cases: wrote tests/cases/pulse_{corner}.json")
    return 0


if __name__ == "__main__":
    sys.exit(main())
