#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import receiver  # noqa: E402
from vibrad import model, spice  # noqa: E402

SHOWN_CODES = (0, 8, 31, 63)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    setup = receiver.Setup(argparse.Namespace(bench="ladder", corner=args.corner, folder=args.folder,
                                              channel=None, behavioural=False))

    # same DC code sweep as the model bench
    lsb, vcm_in = receiver.ladder_lsb(setup)
    fs = 8e3 * lsb
    for code in SHOWN_CODES:
        print(f"fs_code{code}_mvppd = {fs[code]:.2f}")
    per_step = fs[list(model.LINEAR_CODES)] / [code + 1 for code in model.LINEAR_CODES]
    print(f"fs_step_first_mvppd = {per_step[0]:.3f}")
    print(f"fs_step_last_mvppd = {per_step[-1]:.3f}")
    print(f"ladder_linearity_pct = {model.ladder_linearity_pct(lsb):.2f}")
    print(f"vcm_in_v = {vcm_in:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"ladder_fs: {error}", file=sys.stderr)
        sys.exit(1)
