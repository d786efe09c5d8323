#!/usr/bin/env python3
"""Sub-ADC DNL at 400 mVppd full scale over draws A to C, and decisions at 2 mV after the opposite full scale."""

import argparse
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import receiver  # noqa: E402
import staircase  # noqa: E402
from vibrad import measure, mismatch, spice  # noqa: E402

TARGET_FS = 0.4            # at the T/H input
CODES = range(16, 44)      # ladder codes searched for the target
# The code is chosen before any clocked run, from the ladder's DC step and this gain from the T/H
# input to the preamp's gates. The bench measures both factors (coupling ratio 0.820 to 0.869, held
# gain 0.953 to 0.982 over the corners, so 0.811 to 0.833 from the full scale that it finds) and
# prints the code that they choose, and code_off is 0 where the two agree. Gains of 0.816 to 0.832
# choose that code at all five corners (runs of commit a1a1276); one code moves the full scale by
# about 3.5 %.
GAIN = 0.824
GAINS = (0.78, 0.90)       # bounds of that gain over corners, between which the levels bracket
MARGIN = 3e-3              # levels beyond each bracket, at the T/H input
# Held level beyond each threshold in the sequence. The fit that sets the levels misses the held
# level by up to 1.3 mV (sub-ADC 3 at ss_cold), so the cases aim 2 mV above the overdrive.
AIM = 4e-3
MAX_STEP = "5p"
QUIET = 0                  # the lead-in period covers the clocks' start
RUNS_AT_ONCE = 2
PHASE0 = receiver.phase_fall(0)


# LEVELS

def tap_levels(taps):
    return np.array([taps[f"rp{j}"] - taps[f"rn{j}"] for j in range(mismatch.THRESHOLDS)])


def choose_code(steps):
    """Ladder code whose full scale at the T/H input is nearest the target, from the DC steps."""
    codes = np.array(CODES)
    code = int(codes[np.argmin(np.abs(8 * steps / GAIN - TARGET_FS))])
    if code in (codes[0], codes[-1]):
        raise spice.SpiceError(f"code {code} for {TARGET_FS * 1e3:.0f} mVppd is at the end of the codes searched")
    return code


def draw_levels(taps, offsets):
    """Staircase levels at the T/H input, [sub-ADC][level], rising: two about each threshold of
    each sub-ADC, from its tap and the draw's shift over the bounds of the gain."""
    gates = tap_levels(taps) + mismatch.signed_shift(offsets)
    ends = np.stack([gates / GAINS[0], gates / GAINS[1]])
    low = ends.min(axis=0) - MARGIN
    high = ends.max(axis=0) + MARGIN
    return np.sort(np.concatenate([low, high], axis=1), axis=1)


def kicker(levels, k):
    """Levels of the T/H whose return to track kicks the CTLE's outputs in T/H k's last UI of
    track, aligned with T/H k's periods: T/H k+1 in the same period, or T/H 0 in the next one
    for T/H 3. Its tail holds the last level."""
    if k + 1 < mismatch.SUBADCS:
        return np.asarray(levels[k + 1])
    return np.append(levels[0][1:], levels[0][-1])


def held_fits(levels, held):
    """Held level of each sub-ADC against its own level and the kicker's, [sub-ADC](own, constant,
    kicker), from a staircase."""
    fits = []
    for k in range(mismatch.SUBADCS):
        columns = np.column_stack([levels[k], np.ones(len(levels[k])), kicker(levels, k)])
        fits.append(np.linalg.lstsq(columns, held[k], rcond=None)[0])
    return np.array(fits)


def sequence_levels(thresholds, held, levels, full_scale):
    """Levels at the T/H input, [sub-ADC][period], and the cases as (period, threshold, side):
    each threshold approached from the low full scale and taken AIM above it, then from the high
    full scale and taken AIM below it, and each case followed by the full scale opposite its
    decision.

    Each T/H returns to track from zero and draws its charge through the CTLE's outputs, which
    moves the level at the T/H that samples next by about -1.4 % of its own level. The targets
    take that from a fit to the staircase, because T/H 3's kicker is T/H 0 already on the next
    period's level, here the opposite full scale."""
    fits = held_fits(levels, held)
    cases = [(2 * j + 1, j, +1) for j in range(mismatch.THRESHOLDS)]
    cases += [(4 * mismatch.THRESHOLDS - 2 * j, j, -1) for j in range(mismatch.THRESHOLDS)]
    pattern = [-full_scale, 0.0] * mismatch.THRESHOLDS + [-full_scale] + [full_scale, 0.0] * mismatch.THRESHOLDS
    sequence = np.tile(pattern + [full_scale], (mismatch.SUBADCS, 1))

    # the kickers' own levels are targets too, and a few passes settle them
    for _ in range(4):
        for k in range(mismatch.SUBADCS):
            own, constant, kick = fits[k]
            others = kicker(sequence, k)
            for n, j, side in cases:
                sequence[k][n] = (thresholds[k][j] + side * AIM - constant - kick * others[n]) / own
    return sequence, sorted(cases)


# RUNS

def run(setup, name, title, code, offsets, taps, levels):
    """One clocked deck with each T/H on its own levels; its time and table."""
    args = (receiver.clock_sources(staircase.stop_time(PHASE0, QUIET, levels.shape[1])),
            receiver.code_sources(code, setup.vdd), offsets, levels, taps, PHASE0, QUIET, f"{name}.txt")
    body = staircase.deck_body(setup.vdd, *args, max_step=setup.max_step)
    log = setup.run(name, title, body, parents=True, retry=lambda: receiver.retry_staircase(setup, *args))
    found = re.search(r"Total elapsed time \(seconds\) = ([0-9.]+)", log)
    t, data = setup.table(name, staircase.saved_nodes(separate=True))
    return float(found.group(1)) if found else float("nan"), t, data


def draw_run(setup, name, code, taps):
    offsets = mismatch.draw(name)
    levels = draw_levels(taps, offsets)
    seconds, t, data = run(setup, f"draw_{name}", f"sub-ADC thresholds at code {code}, draw {name}",
                           code, offsets, taps, levels)
    first = staircase.first_read(PHASE0, QUIET)
    found = [staircase.sub_adc_thresholds(t, data, k, setup.vdd, first, levels.shape[1])
             for k in range(mismatch.SUBADCS)]
    return {"seconds": seconds, "levels": levels, "offsets": offsets,
            "thresholds": np.array([f["thresholds"] for f in found]),
            "gains": np.array([f["gains"] for f in found]),
            "held": np.array([f["held"] for f in found]),
            "wrong": sum(f["wrong"] for f in found)}


def sequence_run(setup, code, taps, drawn):
    """Full scale, then AIM beyond each threshold, through the T/Hs on the shared ladder, draw A."""
    held_gain = np.mean([np.polyfit(drawn["levels"][k], drawn["held"][k], 1)[0] for k in range(mismatch.SUBADCS)])
    full_scale = 4 * nominal_lsb(drawn["thresholds"]) / held_gain
    levels, cases = sequence_levels(drawn["thresholds"], drawn["held"], drawn["levels"], full_scale)
    seconds, t, data = run(setup, "sequence", f"full scale then 2 mV at code {code}, draw A",
                           code, drawn["offsets"], taps, levels)

    first = staircase.first_read(PHASE0, QUIET)
    count = levels.shape[1]
    wrong, overdrives = 0, []
    for k in range(mismatch.SUBADCS):
        found = staircase.instants(t, data, k, setup.vdd, first)
        found = found[found[:, 2] < first + count * staircase.PERIOD]
        if len(found) != count:
            raise spice.SpiceError(f"sub-ADC {k} has {len(found)} samples in the sequence, expected {count}")
        edges = found[:, 3]
        held = measure.sample(t, data[f"v(hp{k})"] - data[f"v(hn{k})"], edges)
        bits = staircase.captured_bits(t, data, k, setup.vdd, edges)
        wrong += measure.decision_errors(held, bits, np.tile(drawn["thresholds"][k], (count, 1)),
                                         staircase.OVERDRIVE)
        overdrives += [side * (held[n] - drawn["thresholds"][k][j]) for n, j, side in cases]
    overdrives = np.array(overdrives)
    return {"seconds": seconds, "wrong": wrong, "cases": int(np.count_nonzero(overdrives > staircase.OVERDRIVE)),
            "overdrives": overdrives, "full_scale": full_scale}


# FIGURES

def nominal_lsb(thresholds):
    thresholds = np.asarray(thresholds)
    lsb = float(np.mean(thresholds[:, -1] - thresholds[:, 0]) / (mismatch.THRESHOLDS - 1))
    if not lsb > 0:
        raise spice.SpiceError(f"nominal thresholds {thresholds} do not rise")
    return lsb


def worst_dnl(thresholds, lsb):
    """Largest |DNL| in LSB, [sub-ADC][threshold] thresholds, with where it falls."""
    shift = np.asarray(thresholds) - (np.arange(mismatch.THRESHOLDS) - 3) * lsb
    return mismatch.worst_dnl(shift, lsb)


def draw_figures(drawn, taps):
    """DNL against the draw's own mean step, the thresholds' offsets from (j - 3) LSB, and the
    coupling ratio that best maps the taps and the draw's shifts onto the thresholds."""
    thresholds = drawn["thresholds"]
    lsb = nominal_lsb(thresholds)
    value, k, j = worst_dnl(thresholds, lsb)
    offsets = thresholds - (np.arange(mismatch.THRESHOLDS) - 3) * lsb
    gates = tap_levels(taps) + mismatch.signed_shift(drawn["offsets"])
    coupling = float(np.sum(gates * thresholds) / np.sum(thresholds ** 2))
    held_gain = [np.polyfit(drawn["levels"][n], drawn["held"][n], 1)[0] for n in range(mismatch.SUBADCS)]
    return {"dnl": abs(value), "where": (k, j), "lsb": lsb, "offset": float(np.abs(offsets).max()),
            "span": bracket_span(drawn["held"], thresholds),
            "coupling": coupling, "model_error": float(np.abs(thresholds - gates / coupling).max()),
            "held_gain": float(np.mean(held_gain))}


def bracket_span(held, thresholds):
    """Widest step between the two held levels about a threshold, over every sub-ADC."""
    widest = 0.0
    for levels, found in zip(held, thresholds):
        levels = np.sort(levels)
        above = np.searchsorted(levels, found)
        widest = max(widest, float(np.max(levels[above] - levels[above - 1])))
    return widest


# MAIN

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--draws", default="ABC")
    parser.add_argument("--code", type=int, help="ladder code, instead of the one nearest 400 mVppd")
    parser.add_argument("--no-sequence", action="store_true")
    parser.add_argument("--max-step", default=MAX_STEP)
    args = parser.parse_args()
    setup = receiver.Setup(argparse.Namespace(bench="subadc", corner=args.corner, folder=args.folder, channel=None))
    setup.max_step = args.max_step
    started = time.time()

    # CODE
    steps, _, ladder = receiver.ladder_taps(setup, CODES)
    steps = np.asarray(steps)
    code = args.code or choose_code(steps)
    taps = ladder[list(CODES).index(code)]

    # DRAWS AND SEQUENCE
    # the sequence takes draw A's thresholds, and starts as soon as they are found
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        jobs = {name: pool.submit(draw_run, setup, name, code, taps) for name in args.draws}
        sequence = None
        if not args.no_sequence and "A" in jobs:
            sequence = pool.submit(sequence_run, setup, code, taps, jobs["A"].result())
        results = {name: job.result() for name, job in jobs.items()}
        sequence = sequence and sequence.result()

    figures = {name: draw_figures(drawn, taps) for name, drawn in results.items()}
    worst = max(figures, key=lambda name: figures[name]["dnl"])
    lsb = float(np.mean([f["lsb"] for f in figures.values()]))
    held_gain = float(np.mean([f["held_gain"] for f in figures.values()]))
    fs_input = 8 * lsb / held_gain
    nearest = int(np.array(CODES)[np.argmin(np.abs(fs_input * steps / steps[list(CODES).index(code)] - TARGET_FS))])
    print(f"code = {code}")
    print(f"code_nearest = {nearest}")
    print(f"code_off = {abs(nearest - code)}")
    print(f"lsb_mv = {lsb * 1e3:.3f}")
    print(f"ladder_lsb_mv = {steps[list(CODES).index(code)] * 1e3:.3f}")
    print(f"fs_input_mvppd = {fs_input * 1e3:.2f}")
    print(f"held_gain = {held_gain:.4f}")
    for name, f in figures.items():
        k, j = f["where"]
        print(f"dnl_{name.lower()}_lsb = {f['dnl']:.4f}")
        print(f"dnl_{name.lower()}_where: sub-ADC {k}, thresholds {j} to {j + 1}")
        print(f"offset_{name.lower()}_mv = {f['offset'] * 1e3:.3f}")
        print(f"coupling_{name.lower()} = {f['coupling']:.4f}")
        print(f"offset_model_error_{name.lower()}_mv = {f['model_error'] * 1e3:.3f}")
        print(f"span_{name.lower()}_mv = {f['span'] * 1e3:.2f}")
    print(f"dnl_lsb = {figures[worst]['dnl']:.4f}")
    print(f"dnl_where: draw {worst}, sub-ADC {figures[worst]['where'][0]}, thresholds "
          f"{figures[worst]['where'][1]} to {figures[worst]['where'][1] + 1}")
    gains = np.concatenate([drawn["gains"].ravel() for drawn in results.values()])
    print(f"gain_min = {gains.min():.3f}")
    print(f"gain_max = {gains.max():.3f}")
    print(f"staircase_wrong = {sum(drawn['wrong'] for drawn in results.values())}")
    if sequence:
        print(f"sequence_wrong = {sequence['wrong']}")
        print(f"sequence_cases = {sequence['cases']}")
        print(f"sequence_overdrive_min_mv = {sequence['overdrives'].min() * 1e3:.3f}")
        print(f"sequence_overdrive_max_mv = {sequence['overdrives'].max() * 1e3:.3f}")
        print(f"sequence_full_scale_mv = {sequence['full_scale'] * 1e3:.2f}")
    for name, drawn in results.items():
        print(f"draw_{name.lower()}_s = {drawn['seconds']:.1f}")
    if sequence:
        print(f"sequence_s = {sequence['seconds']:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"subadc: {error}", file=sys.stderr)
        sys.exit(1)
