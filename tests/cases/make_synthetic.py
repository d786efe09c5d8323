#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from vibrad import mismatch  # noqa: E402

GENERATOR = "tests/cases/make_synthetic.py"
DAC_STEP_MV = 12.5 / 8
BOW = 0.01  # LSB per code falls 1 % over the range, inside the ladder's 2 % linearity

# Cursors in mV from the precursors on, the main cursor's index, and the tail in mV. The fast case
# has the ff_hot cursors of the design review (finding L5), where the tap rounds to 0.
PULSES = {
    "fast": ([-4.0, 118.0, 9.6, -3.5, 2.0], 1, 2.0),
    "dr1": ([120.0, 30.0], 0, 0.0),
    "dr2": ([130.0, 0.18 * 130.0], 0, 0.0),
    "clean": ([120.0], 0, 0.0),
    "no_signal": ([0.0], 0, 0.0),
    "dac_limit": ([420.0, 40.0], 0, 0.0),
}


def lsb_mv():
    codes = np.arange(64)
    return list(np.round((codes + 1) * DAC_STEP_MV * (1 - BOW * codes / 63), 4))


def offsets_mv():
    draw = mismatch.draw("A", pairs=("in",))[:, :, 0] * 1e3
    return [list(np.round(row, 3)) for row in draw]


def case(name):
    cursors, main, tail = PULSES[name]
    return {
        "generator": GENERATOR,
        "corner": f"synthetic_{name}",
        "ui_ps": 125,
        "phase_ps": 0.0,
        "cursors_mv": [round(value, 3) for value in cursors],
        "main": main,
        "tail_mv": tail,
        "lsb_mv": lsb_mv(),
        "offsets_mv": offsets_mv(),
        "noise_mv": 1.5,
    }


def main():
    for name in PULSES:
        path = HERE / f"synthetic_{name}.json"
        lines = [f' "{key}": {json.dumps(value, default=float)}' for key, value in case(name).items()]
        path.write_text("{\n" + ",\n".join(lines) + "\n}\n")
        print(path.relative_to(HERE.parent.parent))


if __name__ == "__main__":
    main()
