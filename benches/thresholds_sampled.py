#!/usr/bin/env python3
"""Thresholds, gain, reset and kick figures of the sampled-reference preamp in four sub-ADCs, draws A to C."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import receiver  # noqa: E402
import staircase  # noqa: E402
from staircase import PERIOD, SETTLE_BEFORE, UI  # noqa: E402
from vibrad import measure, mismatch, spice  # noqa: E402

PAIRS = ("in",)
COUPLING_GUESS = 0.88      # T/H input to gate at tt, from which the first code is chosen
TARGET_FS = 0.4            # at the T/H's input
STEP = 15e-3               # between levels at the T/H input
LEVELS = 31                # -225 to +225 mV, which the T/H holds at about 0.85
QUIET_PERIODS = 3          # at zero input ahead of the staircase
PULSE = 0.2                # at T/H 0's return to track in the first quiet period
RESET_READ = 10e-12        # gate and tap residuals read this long before the window closes
LARGE = 0.1                # levels above this give the T/H gain and the kick per volt
FULL_SCALE = 0.2           # differential input at which the gates' leakage is found
FLOATING = 3 * UI          # from the window's end to the next window's start
BOLTZMANN = 1.380649e-23
PROBE = 1e8                # capacitance probe, well under the switches' corners
NOISE_BAND = (1e6, 1e12)
LSB_NEAR = 50e-3           # samples this close to a threshold show the preamp's settling
MAX_STEP = "2p"
RUNS_AT_ONCE = 4
PARENTS = [ROOT / "circuits" / "comparator.sp", ROOT / "circuits" / "subadc.sp"]
PHASE0 = receiver.phase_fall(0)


# SETUP

class Setup:
    def __init__(self, args):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        except KeyError as missing:
            raise spice.SpiceError(f"{missing} is not set: run the bench with signoff sim")
        self.folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder
                           or ROOT / "build" / "run" / "thresholds_sampled").resolve()
        self.cells = netlist
        self.parents = "".join(path.read_text() + "\n" for path in PARENTS)
        self.vdd = self.param("vdd")
        self.temp = self.param("temp", keyword=".temp")

    def param(self, name, keyword=".param"):
        for line in self.header.splitlines():
            words = line.replace("=", " ").split()
            if keyword == ".temp" and words[:1] == [".temp"]:
                return float(words[1])
            if len(words) == 3 and words[0].lower() == keyword and words[1] == name:
                return float(words[2])
        raise spice.SpiceError(f"header has no {keyword} {name}")

    def run(self, name, title, body, parents=False):
        text = f"* {title}\n{self.header}\n{self.cells}\n"
        if parents:
            text += self.parents
        return spice.run(text + body + "\n.end\n", self.folder / name, name)


# STAIRCASE

def level_values():
    return (np.arange(LEVELS) - (LEVELS - 1) / 2) * STEP


def run_staircase(setup, name, code, offsets, taps, levels=None):
    levels = level_values() if levels is None else levels
    table = f"{name}.txt"
    body = staircase.deck_body(setup.vdd, receiver.clock_sources(stop_time(len(levels))),
                               receiver.code_sources(code, setup.vdd), offsets, levels, taps,
                               PHASE0, QUIET_PERIODS, table, pulse=PULSE, max_step=MAX_STEP)
    setup.run(name, f"sampled-reference thresholds at code {code}, {name}", body, parents=True)
    return spice.read_table(setup.folder / name / table, staircase.saved_nodes())


def stop_time(count):
    return staircase.stop_time(PHASE0, QUIET_PERIODS, count)


def sub_adc_figures(t, data, k, vdd, first):
    """Thresholds, gains and reset figures of sub-ADC k from one staircase run."""
    result = staircase.sub_adc_thresholds(t, data, k, vdd, first, LEVELS)
    starts, ends, samples, edges = result["instants"].T
    held, held_wave = result["held"], data[f"v(hp{k})"] - data[f"v(hn{k})"]
    result.update(settle=[], reset_spread=[], reset_memory=[])
    for j, threshold in enumerate(result["thresholds"]):
        comparator = f"xadc{k}.xc{j}"
        output_wave = data[f"v({comparator}.pre_p)"] - data[f"v({comparator}.pre_n)"]
        late = measure.sample(t, output_wave, edges - SETTLE_BEFORE)
        earlier = measure.sample(t, output_wave, edges - 2 * SETTLE_BEFORE)
        near = np.abs(held - threshold) < LSB_NEAR
        result["settle"].append(np.max(np.abs(late - earlier)[near], initial=0.0) / result["gains"][j])

        # gates against their crossed taps where the reset ahead of each sample ends, against the
        # held level of the sample before it, which the reset must forget
        gates = data[f"v({comparator}.xpreamp.gate_p)"] - data[f"v({comparator}.xpreamp.gate_n)"]
        taps = data[f"v(rn{j})"] - data[f"v(rp{j})"]
        residual = measure.sample(t, gates - taps, ends - RESET_READ)
        before = measure.sample(t, held_wave, starts - 2e-12)
        result["reset_spread"].append(float(np.ptp(residual)))
        result["reset_memory"].append(float(np.polyfit(before, residual, 1)[0]))
    return result


def worst_dnl(thresholds, lsb):
    """Largest |DNL| in LSB, [sub-ADC][threshold] thresholds, with where it falls."""
    shift = np.asarray(thresholds) - (np.arange(mismatch.THRESHOLDS) - 3) * lsb
    return mismatch.worst_dnl(shift, lsb)


def nominal_lsb(thresholds):
    thresholds = np.asarray(thresholds)
    lsb = float(np.mean(thresholds[:, -1] - thresholds[:, 0]) / (mismatch.THRESHOLDS - 1))
    if not lsb > 0:
        raise spice.SpiceError(f"nominal thresholds {thresholds} do not rise")
    return lsb


# KICKS

def tap_kick(t, data, windows):
    """Largest tap movement inside a reset window and what is left of it where the window closes,
    both against the tap just before the window opens. windows holds (start, end) pairs."""
    peak, left = 0.0, 0.0
    for j in range(mismatch.THRESHOLDS):
        for side in ("rp", "rn"):
            wave = data[f"v({side}{j})"]
            for start, end in windows:
                before = measure.sample(t, wave, [start - 2e-12])[0]
                inside = (t >= start) & (t <= end)
                if np.any(inside):
                    peak = max(peak, float(np.max(np.abs(wave[inside] - before))))
                left = max(left, abs(measure.sample(t, wave, [end - RESET_READ])[0] - before))
    return peak, left


def restart(t, data, k, found):
    """Gain from the T/H's input at the sampling edge to the held level at the latch edge, and the
    kick on the CTLE when the T/H returns to track from zero, per volt of input: its peak and what
    is left one UI later, where the next T/H samples."""
    held_wave = data[f"v(hp{k})"] - data[f"v(hn{k})"]
    source = data["v(thp)"] - data["v(thn)"]
    ctle = data["v(ctp)"] - data["v(ctn)"]
    gains, peak, left = [], 0.0, 0.0
    for start, end, sample, edge in found:
        level = measure.sample(t, source, [sample])[0]
        if abs(level) > LARGE:
            gains.append(measure.sample(t, held_wave, [edge])[0] / level)
        level = measure.sample(t, source, [end])[0]
        if abs(level) > LARGE:
            before = measure.sample(t, ctle, [end - 2e-12])[0]
            inside = (t >= end) & (t <= end + UI - 5e-12)
            peak = max(peak, float(np.max(np.abs(ctle[inside] - before))) / abs(level))
            left = max(left, abs(measure.sample(t, ctle, [end + UI - 5e-12])[0] - before) / abs(level))
    if not gains:
        raise spice.SpiceError(f"sub-ADC {k} has no sample above {LARGE} V")
    return min(gains), max(gains), peak, left


def gate_error(t, data, k, vdd, coupling, period):
    """Gate error in one quiet period, against the taps where the reset ends and the held level,
    referred to the input, [threshold]."""
    first = receiver.phase_fall(0) + period * PERIOD - UI / 2
    found = staircase.instants(t, data, k, vdd, first)
    found = found[found[:, 2] < first + PERIOD]
    if len(found) != 1:
        raise spice.SpiceError(f"sub-ADC {k} has {len(found)} samples in quiet period {period}")
    start, end, sample, edge = found[0]
    held = measure.sample(t, data[f"v(hp{k})"] - data[f"v(hn{k})"], [edge - SETTLE_BEFORE])[0]
    errors = []
    for j in range(mismatch.THRESHOLDS):
        comparator = f"xadc{k}.xc{j}"
        gates = data[f"v({comparator}.xpreamp.gate_p)"] - data[f"v({comparator}.xpreamp.gate_n)"]
        closing = measure.sample(t, data[f"v(rn{j})"] - data[f"v(rp{j})"], [end - RESET_READ])[0]
        errors.append((measure.sample(t, gates, [edge - SETTLE_BEFORE])[0] - closing - coupling * held) / coupling)
    return np.array(errors)


def switch_charge(t, data, k, vdd, coupling):
    """Gate error after a reset at zero input, from the switches' charge, referred to the input."""
    return float(np.abs(gate_error(t, data, k, vdd, coupling, QUIET_PERIODS - 1)).max())


def restart_memory(t, data, vdd, coupling):
    """Share of the input at T/H 0's return to track that sub-ADC 0's gates keep, from the pulse."""
    pulsed = gate_error(t, data, 0, vdd, coupling, QUIET_PERIODS - 2)
    quiet = gate_error(t, data, 0, vdd, coupling, QUIET_PERIODS - 1)
    return float(np.abs(pulsed - quiet).max() / PULSE)


# STATIC RUNS

def static_deck(setup, code, taps, coupling):
    """One preamp in its reset state for the noise, one in its hold state with its gates forced
    where a full-scale input puts them for their leakage and capacitance, and one in its track
    state for the load on the hold node, beside the two-pair preamp's load."""
    ports = " ".join(f"rp{j} rn{j}" for j in range(mismatch.THRESHOLDS))
    swing = coupling * FULL_SCALE / 2
    return "\n".join([
        f"vsup vdd 0 {setup.vdd}", "xbias vbn vbp vcm_clk vcm_in vref_cm vdd 0 bias",
        receiver.code_sources(code, setup.vdd),
        f"xladder code0 code1 code2 code3 code4 code5 {ports} vref_cm vbn vbp vdd 0 ladder",
        "vhigh high 0 {vdd}", "vlow low 0 0",
        "",
        "* RESET STATE",
        "* One preamp on the ladder's taps, and one on quiet sources at the same levels.",
        "vhold hold vref_cm 0",
        "xreset hold hold rp6 rn6 rop ron low high low high vbn vdd 0 preamp",
        f"vquietp quietp 0 {taps['rp6']:.5f}",
        f"vquietn quietn 0 {taps['rn6']:.5f}",
        "xquiet hold hold quietp quietn qop qon low high low high vbn vdd 0 preamp",
        "vnoise noise_in 0 dc 0 ac 1",
        "",
        "* HOLD STATE",
        f"vheldp heldp vref_cm {FULL_SCALE / 2}",
        f"vheldn heldn vref_cm {-FULL_SCALE / 2}",
        "xleak heldp heldn rp6 rn6 lop lon low high high low vbn vdd 0 preamp",
        f"vgatep xleak.gate_p 0 dc {taps['rn6'] + swing:.5f} ac 0",
        f"vgaten xleak.gate_n 0 dc {taps['rp6'] - swing:.5f}",
        "",
        "* TRACK STATE",
        "vtrack tracking vref_cm dc 0 ac 0",
        "vrest rest vref_cm 0",
        "xtrack tracking rest rp3 rn3 top ton high low high low vbn vdd 0 preamp",
        "vpair pair vref_cm dc 0 ac 0",
        "xpair pair rest rp3 rn3 pop pon vbn vdd 0 preamp_pairs",
        ".options rshunt=1e9",
        ".control",
        "op",
        "let reset_left = v(xreset.gate_p) - v(xreset.gate_n) - v(rn6) + v(rp6)",
        'echo "reset_left = $&reset_left"',
        "let leak_p = i(vgatep)",
        "let leak_n = i(vgaten)",
        'echo "leak_p = $&leak_p"',
        'echo "leak_n = $&leak_n"',
        "alter @vgatep[acmag] = 1",
        f"ac lin 1 {PROBE} {PROBE}",
        f"let gate_f = -imag(i(vgatep))/(2*pi*{PROBE})",
        'echo "gate_capacitance = $&gate_f"',
        "alter @vgatep[acmag] = 0",
        "alter @vtrack[acmag] = 1",
        f"ac lin 1 {PROBE} {PROBE}",
        f"let track_f = -imag(i(vtrack))/(2*pi*{PROBE})",
        'echo "load_track = $&track_f"',
        "alter @vtrack[acmag] = 0",
        "alter @vpair[acmag] = 1",
        f"ac lin 1 {PROBE} {PROBE}",
        f"let pair_f = -imag(i(vpair))/(2*pi*{PROBE})",
        'echo "load_pair = $&pair_f"',
        f"noise v(xquiet.gate_p, xquiet.gate_n) vnoise dec 10 {NOISE_BAND[0]} {NOISE_BAND[1]}",
        'echo "reset_noise = $&onoise_total"',
        f"noise v(xreset.gate_p, xreset.gate_n) vnoise dec 10 {NOISE_BAND[0]} {NOISE_BAND[1]}",
        'echo "tap_noise = $&onoise_total"',
        ".endc"])


def static_figures(log, coupling, temp):
    """Reset noise and gate leakage at the input, hold-node loads, from the static run's log.

    The charge left on a gate when its switch opens has a variance of kT times the gate node's
    whole capacitance, whatever the plates do, so the reset noise follows from the capacitance
    probe. A noise analysis at the gates would also count the hold nodes' noise, which the T/H's
    track removes, and serves only to find the ladder's share, as the difference between preamps
    on the taps and on quiet sources.
    """
    found = spice.measures(log)
    names = ("reset_left", "leak_p", "leak_n", "gate_capacitance", "load_track", "load_pair",
             "reset_noise", "tap_noise")
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SpiceError(f"static run printed no {', '.join(missing)}")
    if not found["gate_capacitance"] > 0:
        raise spice.SpiceError(f"gate capacitance of {found['gate_capacitance']} F")
    drift = abs(found["leak_p"] - found["leak_n"]) * FLOATING / found["gate_capacitance"]
    taps_alone = np.sqrt(max(found["tap_noise"] ** 2 - found["reset_noise"] ** 2, 0.0))
    sampled = np.sqrt(2 * BOLTZMANN * (temp + 273.15) / found["gate_capacitance"])
    return {"reset_noise_mv": sampled / coupling * 1e3,
            "tap_noise_mv": taps_alone / coupling * 1e3,
            "reset_left_mv": found["reset_left"] * 1e3,
            "leakage_mv": drift / coupling * 1e3,
            "gate_capacitance_ff": found["gate_capacitance"] * 1e15,
            "load_track_ff": found["load_track"] * 1e15,
            "load_two_pair_ff": found["load_pair"] * 1e15}


# MAIN

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", default="ABC")
    parser.add_argument("--code", type=int, help="skip the search for the code nearest 400 mVppd")
    parser.add_argument("--folder")
    args = parser.parse_args()
    setup = Setup(args)
    print(f"temp_c = {setup.temp:g}")

    # CODE NEAREST 400 MVPPD
    steps, _, ladder = receiver.ladder_taps(setup)
    zero = np.zeros((mismatch.SUBADCS, mismatch.THRESHOLDS, len(PAIRS)))
    first = staircase.first_read(PHASE0, QUIET_PERIODS)
    code = args.code or int(np.argmin(np.abs(8 * steps / COUPLING_GUESS - TARGET_FS)))
    while True:
        t, data = run_staircase(setup, f"nominal_{code}", code, zero, ladder[code])
        nominal = [sub_adc_figures(t, data, k, setup.vdd, first) for k in range(mismatch.SUBADCS)]
        thresholds = np.array([figures["thresholds"] for figures in nominal])
        lsb = nominal_lsb(thresholds)
        coupling = steps[code] / lsb

        # sub-ADCs 2 and 3 track a level that is still from their reset to their sample
        restarts = [restart(t, data, k, nominal[k]["instants"]) for k in range(mismatch.SUBADCS)]
        input_gain = float(np.mean([r[0] for r in restarts[2:]] + [r[1] for r in restarts[2:]]))
        best = int(np.argmin(np.abs(8 * steps / (coupling * input_gain) - TARGET_FS)))
        if args.code or best == code:
            break
        print(f"code {code} gives {8 * lsb / input_gain * 1e3:.1f} mVppd at the T/H input, rerun at code {best}")
        code = best

    # NOMINAL FIGURES
    taps = np.array([measure.sample(t, data[f"v(rp{j})"] - data[f"v(rn{j})"], [t[-1]])[0]
                     for j in range(mismatch.THRESHOLDS)])
    ratios = taps / thresholds.mean(axis=0)
    ratios[3] = np.mean(np.delete(ratios, 3))
    systematic = thresholds - (np.arange(mismatch.THRESHOLDS) - 3) * lsb
    gains = np.array([figures["gains"] for figures in nominal])
    print(f"code = {code}")
    print(f"fs_input_mvppd = {8 * lsb / input_gain * 1e3:.2f}")
    print(f"lsb_held_mv = {lsb * 1e3:.3f}")
    print(f"ladder_lsb_mv = {steps[code] * 1e3:.3f}")
    print(f"coupling = {coupling:.4f}")
    print("coupling by threshold: " + " ".join(f"{r:.4f}" for r in ratios))
    for k in range(mismatch.SUBADCS):
        print(f"systematic_mv sub-ADC {k}: " + " ".join(f"{e * 1e3:+.2f}" for e in systematic[k]))
    systematic_dnl, where_k, where_j = worst_dnl(thresholds, lsb)
    print(f"systematic_dnl_lsb = {abs(systematic_dnl):.4f}")
    print(f"gain_min = {gains.min():.3f}")
    print(f"gain_max = {gains.max():.3f}")
    print(f"wrong_decisions = {sum(figures['wrong'] for figures in nominal)}")
    print(f"settle_before_latch_mv = {max(max(f['settle']) for f in nominal) * 1e3:.4f}")
    print(f"reset_spread_lsb = {max(max(f['reset_spread']) for f in nominal) / steps[code]:.4f}")
    print(f"reset_memory = {max(max(np.abs(f['reset_memory'])) for f in nominal):.5f}")

    # KICKS AND LEAKAGE
    windows = [(start, end) for figures in nominal for start, end, _, _ in figures["instants"]]
    peak, left = tap_kick(t, data, windows)
    print(f"tap_kick_peak_lsb = {peak / steps[code]:.4f}")
    print(f"tap_kick_left_lsb = {left / steps[code]:.4f}")
    print(f"input_gain_min = {min(r[0] for r in restarts[2:]):.4f}")
    print(f"input_gain_max = {max(r[1] for r in restarts[2:]):.4f}")
    print(f"ctle_kick_peak_per_volt = {max(r[2] for r in restarts):.4f}")
    print(f"ctle_kick_left_per_volt = {max(r[3] for r in restarts):.4f}")
    charge = max(switch_charge(t, data, k, setup.vdd, coupling) for k in range(mismatch.SUBADCS))
    print(f"switch_charge_mv = {charge * 1e3:.3f}")
    print(f"restart_memory = {restart_memory(t, data, setup.vdd, coupling):.5f}")

    # DRAWS, NOISE, LEAKAGE AND LOAD
    def one_draw(name):
        offsets = mismatch.draw(name, pairs=PAIRS)
        t_draw, data_draw = run_staircase(setup, f"draw_{name}", code, offsets, ladder[code])
        figures = [sub_adc_figures(t_draw, data_draw, k, setup.vdd, first) for k in range(mismatch.SUBADCS)]
        return offsets, np.array([f["thresholds"] for f in figures])

    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        static = pool.submit(setup.run, "static", "reset noise, leakage and hold load",
                             static_deck(setup, code, ladder[code], coupling))
        draws = {name: pool.submit(one_draw, name) for name in args.draws}
        for name, value in static_figures(static.result(), coupling, setup.temp).items():
            print(f"{name} = {value:.4g}")
        results = {name: job.result() for name, job in draws.items()}

    worst = 0.0
    nominal_steps = (np.arange(mismatch.THRESHOLDS) - 3) * lsb
    for name, (offsets, drawn) in results.items():
        value, k, j = worst_dnl(drawn, lsb)
        shift = -offsets[:, :, 0] / ratios
        model_error = np.abs(drawn - nominal_steps - (systematic + shift)).max()
        print(f"dnl_{name}_lsb = {abs(value):.4f}")
        print(f"dnl_{name}_where: sub-ADC {k}, thresholds {j} to {j + 1}")
        print(f"offset_dnl_{name}_lsb = {abs(mismatch.worst_dnl(shift, lsb)[0]):.4f}")
        print(f"offset_model_error_{name}_mv = {model_error * 1e3:.3f}")
        worst = max(worst, abs(value))
    print(f"dnl_lsb = {worst:.4f}")


if __name__ == "__main__":
    main()
