#!/usr/bin/env python3
"""Odds that a named draw fails the sub-ADC DNL row, for each input structure of the preamp."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vibrad import mismatch  # noqa: E402

LSB = 50e-3
LIMIT = 0.6                # LSB
DRAWS = 3
GRID = 4001                # points over +-8 sigma of one threshold
SAMPLES = 2_000_000
SEED = 1

# Coupling ratios from the held level to the gates, least and most, and the largest systematic step
# error, from the comparator bench at the five corners (wire_cmp = 1, commit 15bed33)
COUPLINGS = (0.883, 0.911)
SYSTEMATIC = 0.033         # LSB, ff_cold

# Input structures: name, sigma of one threshold at the pair's gates, coupling ratio, and the
# systematic DNL added to every step
STRUCTURES = [
    ("two pairs (first preamp)", np.sqrt(2) * mismatch.SIGMA, 1.0, 0.0),
    ("one pair, at its gates", mismatch.SIGMA, 1.0, 0.0),
    ("one pair, least coupling", mismatch.SIGMA, COUPLINGS[0], 0.0),
    ("one pair, least coupling and systematic DNL", mismatch.SIGMA, COUPLINGS[0], SYSTEMATIC),
]


def pass_chain(sigma, limit, systematic, grid=GRID):
    """Probability that every step of one sub-ADC stays within the limit. The thresholds' offsets are
    independent normals, so the chain is integrated threshold by threshold on a grid."""
    if not sigma > 0 or not limit > 0:
        raise ValueError(f"sigma {sigma} and limit {limit} must be positive")
    x = np.linspace(-8 * sigma, 8 * sigma, grid)
    dx = x[1] - x[0]
    density = np.exp(-0.5 * (x / sigma) ** 2) / (sigma * np.sqrt(2 * np.pi))
    step = x[None, :] - x[:, None] + systematic          # next less this, [this][next]
    allowed = (np.abs(step) <= limit).astype(float)
    mass = density * dx
    for _ in range(mismatch.THRESHOLDS - 1):
        mass = (mass @ allowed) * density * dx
    return float(mass.sum())


def pass_sampled(sigma, limit, systematic, samples=SAMPLES, seed=SEED):
    """The same probability from seeded normal draws, as a check on the grid."""
    rng = np.random.default_rng(seed)
    passed = 0
    for chunk in np.array_split(np.arange(samples), 20):
        offsets = rng.normal(0.0, sigma, size=(len(chunk), mismatch.THRESHOLDS))
        steps = np.diff(offsets, axis=1) + systematic
        passed += int(np.count_nonzero(np.all(np.abs(steps) <= limit, axis=1)))
    return passed / samples


def odds(sigma, coupling, systematic_lsb):
    """Sigma of a threshold at the held level, sigma of one step in LSB, and the probabilities that
    one draw of four sub-ADCs fails and that one of three draws fails."""
    held_sigma = sigma / coupling
    chain = pass_chain(held_sigma, LIMIT * LSB, systematic_lsb * LSB)
    sampled = pass_sampled(held_sigma, LIMIT * LSB, systematic_lsb * LSB)
    one = 1 - chain ** mismatch.SUBADCS
    return {"sigma_mv": held_sigma * 1e3, "step_sigma_lsb": np.sqrt(2) * held_sigma / LSB,
            "one_draw": one, "three_draws": 1 - (1 - one) ** DRAWS,
            "one_draw_sampled": 1 - sampled ** mismatch.SUBADCS}


def table():
    rows = ["| Structure | σ of a threshold | σ of a step | Limit in σ | One draw fails | One of three fails |",
            "|---|---|---|---|---|---|"]
    checks = []
    for name, sigma, coupling, systematic in STRUCTURES:
        found = odds(sigma, coupling, systematic)
        margin = (LIMIT - systematic) / found["step_sigma_lsb"]
        rows.append(f"| {name} | {found['sigma_mv']:.2f} mV | {found['step_sigma_lsb']:.3f} LSB | {margin:.2f} "
                    f"| {found['one_draw']:.2e} | {found['three_draws']:.2e} |")
        checks.append(f"{name}: one draw {found['one_draw']:.3e} on the grid, "
                      f"{found['one_draw_sampled']:.3e} from {SAMPLES} seeded draws")
    return "\n".join(rows), checks


def named_draws(couplings):
    """Worst offsets-only DNL in LSB of each named draw, its offsets over each coupling ratio."""
    rows = ["| Draw | " + " | ".join(f"Worst DNL, k = {k:.3f}" for k in couplings) + " |",
            "|---|" + "---|" * len(couplings)]
    for name in mismatch.SEEDS:
        shift = mismatch.comparator_shift(name)
        cells = []
        for coupling in couplings:
            value, k, j = mismatch.worst_dnl(shift / coupling, LSB)
            cells.append(f"{abs(value):.3f} LSB (sub-ADC {k}, thresholds {j} to {j + 1})")
        rows.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--checks", action="store_true", help="also print the seeded-draw cross-check")
    args = parser.parse_args()
    text, checks = table()
    print(text)
    print()
    print(named_draws(COUPLINGS))
    if args.checks:
        print()
        print("\n".join(checks))
    return 0


if __name__ == "__main__":
    sys.exit(main())
