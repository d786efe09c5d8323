#!/usr/bin/env python3
"""Write benches/draws.sp, the named draws for the comparator deck, from vibrad/mismatch.py."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vibrad import mismatch, spice  # noqa: E402

NETLIST = ROOT / "benches" / "draws.sp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="exit 1 if the committed file differs from the generated one")
    args = parser.parse_args()

    return spice.write_generated(NETLIST, mismatch.deck_params(), "benches/draws_gen.py", args.check)


if __name__ == "__main__":
    sys.exit(main())
