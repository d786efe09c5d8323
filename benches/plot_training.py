#!/usr/bin/env python3
"""Training trace of the RTL on one corner's case: FS code and taps against words from reset."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vibrad import training  # noqa: E402


def plot(path, result, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    words, codes, tap1, tap2 = zip(*result["trace"])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 3.6), dpi=90, sharex=True)
    upper.step(words, codes, where="post", color="C0", linewidth=0.9)
    upper.set_ylabel("FS code")
    lower.step(words, tap1, where="post", color="C1", linewidth=0.9, label="tap 1")
    lower.step(words, tap2, where="post", color="C2", linewidth=0.9, label="tap 2")
    lower.set_ylabel("tap (LSB)")
    lower.set_xlabel("words from reset")
    lower.legend(fontsize=7, loc="lower right")
    state = "locked" if result["locked"] else f"failed ({result['fail_cause']})"
    upper.set_title(f"RTL training on the {corner} model, {state} at code {result['fs_code']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", default=str(ROOT / "doc" / "plots" / "training_tt.png"))
    args = parser.parse_args()
    case = ROOT / "tests" / "cases" / f"pulse_{args.corner}.json"
    result = training.train(case, ROOT / "build" / "training" / args.corner)
    if not result["trace"]:
        raise RuntimeError("the training run returned no trace")
    plot(args.plot, result, args.corner)
    print(f"fs_code = {result['fs_code']}")
    print(f"tap1 = {result['tap1']}")
    print(f"tap2 = {result['tap2']}")
    print(f"words = {result['words']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
