#!/usr/bin/env python3
"""Write benches/draws.sp, the named draws for the comparator deck, from vibrad/mismatch.py."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vibrad import mismatch  # noqa: E402

NETLIST = ROOT / "benches" / "draws.sp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="exit 1 if the committed file differs from the generated one")
    args = parser.parse_args()

    text = mismatch.deck_params()
    if args.check:
        if not NETLIST.exists() or NETLIST.read_text() != text:
            print(f"{NETLIST.relative_to(ROOT)} differs from what benches/draws_gen.py writes")
            return 1
        return 0

    NETLIST.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
