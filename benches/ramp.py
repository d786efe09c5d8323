#!/usr/bin/env python3
import argparse
import json
import os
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

from vibrad import drift, model, spice, training  # noqa: E402
from vibrad.equaliser import UI  # noqa: E402

# (name, temperature, supply) in the order of the ramp
POINTS = (("cold", -40, 0.735), ("middle", 25, 0.70), ("hot", 125, 0.665))
# The temperature rises linearly in time, so the middle point sits 65/165 of the way, and the
# supply is piecewise linear through the three points.
FRACTIONS = (0.0, 65 / 165, 1.0)
THRESHOLDS_POINT = 1
LADDER_CODES = list(range(3, 64, 4))   # code 63 last, as ladder_taps reads vcm_in after it
RAMP_WORDS = 125000                    # 2e6 UI
GRID = 500                             # intervals of the ramp for the line and the margin
TAP_LAG_WORDS = 16
LEVEL_STEP = 0.05                      # volts a side of the transmitter's open-circuit swing
SEED = 1
RUNS_AT_ONCE = 2


# BLOCK SIMULATIONS

def ladder_lsb(codes, lsb):
    """LSB for every code, the step LSB/(code + 1) linear between the codes run and flat beyond them."""
    codes = np.asarray(codes)
    steps = np.asarray(lsb) / (codes + 1)
    every = np.arange(model.CODES)
    return np.interp(every, codes, steps) * (every + 1)


def signal_delay(span, pulse):
    """Time at which the pulse first rises through half its peak."""
    peak = int(np.argmax(pulse))
    half = pulse[peak] / 2
    below = np.nonzero(pulse[:peak] < half)[0]
    if not len(below):
        raise ValueError("the pulse starts above half its peak")
    i = below[-1]
    return float(span[i] + (half - pulse[i]) / (pulse[i + 1] - pulse[i]) * (span[i + 1] - span[i]))


def swept_level(setup, vcm_in):
    """Settled differential level at a tracking T/H, from a DC sweep of the transmitter from -1 to +1.

    The model bench's operating point at +1 fails at tt, -40 C and 0.735 V, so the sweep starts at
    -1 and walks to +1 from each step's solution.
    """
    body = receiver.front_end(setup, holding=(2, 3))
    body += [f"vtxcm tx_cm 0 {vcm_in}", f"vdrive drive 0 {-receiver.TX_SWING}",
             "etxp txp_s tx_cm drive 0 1", "etxn txn_s tx_cm drive 0 -1", receiver.transmitter_load(),
             receiver.OP_OPTIONS, ".control",
             f"dc vdrive {-receiver.TX_SWING} {receiver.TX_SWING} {LEVEL_STEP}",
             "let last = length(v(hp0)) - 1",
             "let low = v(hp0)[0] - v(hn0)[0]", "let high = v(hp0)[last] - v(hn0)[last]",
             'echo "low = $&low"', 'echo "high = $&high"', ".endc"]
    found = spice.measures(setup.run("level", "settled data level, swept", "\n".join(body)))
    if "high" not in found or "low" not in found:
        raise spice.SpiceError("level run printed no level")
    return (found["high"] - found["low"]) / 2


def block_runs(setup):
    """Pulse, DC level, clock paths and T/H fit at the three points, the ladder at the codes of
    LADDER_CODES at each, and one thresholds staircase at the middle point."""
    points = [setup.at(temp, vdd, setup.folder / name) for name, temp, vdd in POINTS]
    reference = LADDER_CODES.index(receiver.REFERENCE_CODE)
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        ladders = [pool.submit(receiver.ladder_taps, point, LADDER_CODES) for point in points]
        middle = ladders[THRESHOLDS_POINT].result()
        staircase = pool.submit(receiver.thresholds, points[THRESHOLDS_POINT], middle[2][reference])
        ladders = [future.result() for future in ladders]
        jobs = []
        for point, (_, vcm_in, taps) in zip(points, ladders):
            jobs.append(dict(
                sampler=pool.submit(receiver.sampler_run, point, vcm_in, taps[reference]),
                tracking=pool.submit(receiver.reference_run, point, vcm_in),
                high=pool.submit(receiver.pulse_run, point, vcm_in, +1, "probe_high"),
                low=pool.submit(receiver.pulse_run, point, vcm_in, -1, "probe_low", receiver.STEADY_STEP),
                level=pool.submit(swept_level, point, vcm_in)))
        nominal, gains, wrong, decided = staircase.result()

        span = np.arange(0.0, receiver.AFTER_PROBE * UI, 1e-12)
        measured = []
        for (lsb, vcm_in, taps), job in zip(ladders, jobs):
            delays, skews, held, instants = job["sampler"].result()
            fit = model.fit_sampler(held, instants, *job["tracking"].result(), receiver.APERTURES)
            (t_high, v_high, probe), (t_low, v_low, _) = job["high"].result(), job["low"].result()
            pulse = model.flipped_probe_pulse((t_high, v_high), (t_low, v_low), probe, span)
            measured.append(dict(pulse=pulse, delay=signal_delay(span, pulse), level=job["level"].result(),
                                 fit=fit, delays=np.array(delays), skews=np.array(skews),
                                 lsb_taps=ladder_lsb(LADDER_CODES, lsb), vcm_in=vcm_in, taps=taps[reference]))

    middle = measured[THRESHOLDS_POINT]
    ratio, systematic, coupling, offsets = receiver.threshold_offsets(
        nominal, middle["taps"], middle["lsb_taps"][receiver.REFERENCE_CODE])
    return dict(span=span, points=measured, ratio=ratio, systematic=systematic, coupling=coupling,
                offsets=offsets, gains=gains, wrong=wrong, decided=decided)


# INTERPOLATED MODEL

def conditions(fraction):
    temps = [temp for _, temp, _ in POINTS]
    supplies = [vdd for _, _, vdd in POINTS]
    return (float(training.interpolate(fraction, FRACTIONS, temps)),
            float(training.interpolate(fraction, FRACTIONS, supplies)))


def model_at(blocks, fraction):
    """The model at a fraction of the ramp. The pulse's shape and its delay are interpolated
    apart, so that a pulse moving in time keeps its height."""
    span, points = blocks["span"], blocks["points"]

    def between(key):
        return training.interpolate(fraction, FRACTIONS, [point[key] for point in points])

    index, weight = training.knot_weights(fraction, FRACTIONS)
    delay = float(between("delay"))
    pulse = sum(w * np.interp(span - delay + points[i]["delay"], span, points[i]["pulse"])
                for i, w in ((index, 1 - weight), (index + 1, weight)))
    fit = {key: float(training.interpolate(fraction, FRACTIONS, [point["fit"][key] for point in points]))
           for key in ("gain", "aperture", "pedestal", "rms")}
    built = receiver.Model(span, pulse, float(between("level")), fit, list(between("delays")),
                           list(between("skews")), blocks["ratio"] * between("lsb_taps"), blocks["offsets"],
                           fit["pedestal"])
    built.delay = delay
    return built


def sampling_phases(models, start_phase):
    """The phase held against the bench clocks: it moves with T/H 0's own instant."""
    return [start_phase + built.instants[0] - models[0].instants[0] for built in models]


def margin(built, phase, setting):
    code, tap1, tap2 = setting
    chosen = dict(fs_code=code, tap1=tap1, tap2=tap2)
    return min(built.budget(phase, chosen, draw)["margin"] for draw in receiver.DRAWS)


# LOOPS IN COCOTB

def run_loops(folder, cases):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    plan_path = folder / "ramp_line.json"
    plan_path.write_text(json.dumps(dict(cases=cases, fractions=list(np.linspace(0, 1, GRID + 1)),
                                         words=RAMP_WORDS, seed=SEED)))
    result_path = folder / "ramp_loops.json"
    result_path.unlink(missing_ok=True)
    runner = training.build(folder)
    try:
        training.simulate(runner, folder, "vibrad.drift",
                          {"VIBRAD_RAMP": str(plan_path), "VIBRAD_RESULT": str(result_path)})
    except SystemExit as error:
        raise RuntimeError(f"the ramp's logic run in {folder} stopped with code {error.code}") from error
    if not result_path.exists():
        raise RuntimeError(f"the ramp's logic run in {folder} wrote no result (see {folder / 'sim.log'})")
    return json.loads(result_path.read_text())


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--channel")
    args = parser.parse_args(argv)
    args.bench = "ramp"
    setup = receiver.Setup(args)
    started = time.time()

    # block simulations at the three points
    blocks = block_runs(setup)
    block_cpu = children_cpu()

    # models along the ramp, and the phase chosen at the start
    fractions = np.linspace(0, 1, GRID + 1)
    models = [model_at(blocks, f) for f in fractions]
    start_phase = models[0].choose_phase()
    phases = sampling_phases(models, start_phase)
    cases = [built.case(phase, setup.corner) for built, phase in zip(models, phases)]

    # acquisition, lock and the ramp in the logic
    loops = run_loops(setup.folder / "logic", cases)
    loops_cpu = children_cpu() - block_cpu
    start = loops["start"]
    if not start["locked"]:
        raise RuntimeError(f"the loops did not lock at the start conditions: {start['state']}, "
                           f"cause {start['fail_cause']}, after {start['words']} words")

    # margin of the settings held in each interval of the ramp
    first, counted_from, counted_to = loops["first"], loops["counted_from"], loops["counted_to"]
    edges = first + RAMP_WORDS * fractions
    edges[0], edges[-1] = min(edges[0], counted_from), max(edges[-1], counted_to)
    settings = drift.interval_settings(loops["code_events"], loops["tap_events"], counted_from, counted_to,
                                       edges, TAP_LAG_WORDS)
    cache = {}

    def margin_at(i, setting):
        if (i, setting) not in cache:
            cache[i, setting] = margin(models[i], phases[i], setting)
        return cache[i, setting]

    margins, worst = drift.interval_margins(settings, margin_at)
    least = int(np.argmin(margins))

    # trace for the plot
    trace = setup.folder / "ramp_trace.csv"
    held_codes = drift.held(loops["code_events"], edges[:-1].astype(int))[:, 0]
    held_taps = drift.held(loops["tap_events"], edges[:-1].astype(int))
    with trace.open("w") as stream:
        stream.write(f"# drift ramp, corner {setup.corner}, commit {receiver.commit()}, written by benches/ramp.py\n")
        stream.write("position,temperature_c,supply_v,margin_mv,fs_code,fs_code_min,fs_code_max,tap1,tap2\n")
        for j in range(GRID):
            temp, vdd = conditions(fractions[j])
            codes = [s[0] for s in settings[j]]
            stream.write(f"{fractions[j]:.4f},{temp:.2f},{vdd:.5f},{1e3 * margins[j]:.3f},{held_codes[j]},"
                         f"{min(codes)},{max(codes)},{held_taps[j][0]},{held_taps[j][1]}\n")

    dropped = loops["dropped"]
    if dropped is not None:
        end = loops["end"]
        raise RuntimeError(f"the loops left LOCKED {dropped - first} words into the ramp "
                           f"({end['state']}, cause {end['fail_cause']}); trace in {trace}")

    # figures
    temp, vdd = conditions(fractions[least])
    code, tap1, tap2 = worst[least]
    print("ramp: margins are estimates at 1e-12 with 1.5 mV rms noise at the ADC input and 0.8 ps rms jitter")
    print(f"min_margin_mv = {1e3 * margins[least]:.2f}")
    print(f"errors = {loops['errors']}")
    print(f"bits = {loops['bits']}")
    print(f"min_margin_position = {fractions[least]:.3f}")
    print(f"min_margin_temp_c = {temp:.1f}")
    print(f"min_margin_vdd = {vdd:.4f}")
    print(f"min_margin_fs_code = {code}")
    print(f"min_margin_tap1 = {tap1}")
    print(f"min_margin_tap2 = {tap2}")
    print(f"start_margin_mv = {1e3 * margins[0]:.2f}")
    print(f"end_margin_mv = {1e3 * margins[-1]:.2f}")
    print(f"start_phase_ps = {1e12 * start_phase:.1f}")
    print(f"end_phase_ps = {1e12 * phases[-1]:.1f}")
    print(f"start_fs_code = {start['fs_code']}")
    print(f"start_tap1 = {start['tap1']}")
    print(f"start_tap2 = {start['tap2']}")
    print(f"acquisition_words = {start['words']}")
    print(f"end_fs_code = {loops['end']['fs_code']}")
    print(f"end_tap1 = {loops['end']['tap1']}")
    print(f"end_tap2 = {loops['end']['tap2']}")
    print(f"rounds = {loops['rounds']}")
    print(f"rechoices = {loops['rechoices']}")
    print(f"measuring_polls = {loops['measuring_polls']}")
    print(f"polls = {loops['polls']}")
    print(f"ramp_words = {counted_to - counted_from}")
    for (name, _, _), f in zip(POINTS, FRACTIONS):
        built = models[int(round(f * GRID))]
        phase = phases[int(round(f * GRID))]
        h = built.cursors(phase)[0][receiver.PRECURSORS:receiver.PRECURSORS + 3]
        print(f"{name}_h0_mv = {1e3 * h[0]:.2f}")
        print(f"{name}_h1_mv = {1e3 * h[1]:.2f}")
        print(f"{name}_clock_delay_ps = {1e12 * built.delays[0]:.2f}")
        print(f"{name}_signal_delay_ps = {1e12 * built.delay:.2f}")
        print(f"{name}_th_gain = {built.gain:.4f}")
        print(f"{name}_lsb31_mv = {1e3 * built.lsb[receiver.REFERENCE_CODE]:.3f}")
    print(f"threshold_gain = {blocks['ratio']:.4f}")
    print(f"threshold_systematic_mv = {1e3 * blocks['systematic']:.2f}")
    print(f"threshold_wrong_decisions = {blocks['wrong']}")
    print(f"threshold_decisions = {blocks['decided']}")
    print(f"block_cpu_s = {block_cpu:.1f}")
    print(f"loops_cpu_s = {loops_cpu:.1f}")
    print(f"model_cpu_s = {time.process_time():.1f}")
    print(f"cpu_s = {children_cpu() + time.process_time():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        sys.exit(1)
