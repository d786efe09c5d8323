#!/usr/bin/env python3
import argparse
import copy
import functools
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import staircase  # noqa: E402

from vibrad import measure, mismatch, model, spice, training  # noqa: E402
from vibrad.equaliser import UI, acquired_clusters, decide, pinned_settings  # noqa: E402

PERIOD = 4 * UI
TX_SWING = 0.4            # open-circuit volts a side, 800 mVppd into a matched load
TX_RAMP = 30e-12 / 0.6    # full ramp of a 30 ps 20-80 % edge
CLOCK_LOW, CLOCK_HIGH = 0.25, 0.65
CLOCK_RAMP = 25e-12 / 0.6
CLOCK_DELAY = 100e-12     # first rising edge of phase 0
IDLE = 0.75e-9            # transmitter at its common mode while the clocks start
SETTLE = 0.4e-9           # tail of the idle time over which the pad offset is taken
COMPARED = 127
SAMPLE_AFTER_CAP = 50e-12
CAPTURE_DELAY = 750e-12   # T/H sampling edge to its capture edge
HOLD_TO_CAPTURE = 625e-12 # comparator sampling edge to its capture edge
GUARD = 100e-12
DRAW = "A"
DRAWS = ("A", "B", "C")
REFERENCE_CODE = 31       # 400 mVppd at the taps, where the thresholds are measured
PRECURSORS = 2
HISTORY = 32              # UI of data level ahead of the probe
AFTER_PROBE = 56          # UI after the probe: flight time and memory
# The run without the probe has its last edge 4 ns before the stretch that is read, where a
# 10 ps step moves it by less than 3 uV.
STEADY_STEP = "10p"
# A threshold's level at the T/H input is its tap over the coupling ratio (0.87 to 0.91) and over
# the T/H's gain from its input to the held value (0.86 to 0.99 on the staircase), so 1.11 to 1.33
# times the tap. Two levels bracket that range for each outer threshold, and the preamp is linear
# enough over it that the trip moves by less than 0.07 mV against a third level in between.
LEVEL_RATIOS = (1.08, 1.36)
CENTRE_LEVEL = 10e-3
QUIET = 0                 # periods at zero input, none because the lead-in covers the clocks' start
SINE_FREQUENCY = 1.37e9   # not a divisor of 2 GHz, so the samples walk over the sine
SINE_LEVEL = 0.5
SINE_START = 0.1e-9
SINE_STOP = 2.6e-9        # three or four sampling edges of each T/H after FIRST_SAMPLE
FIRST_SAMPLE = 0.5e-9     # the CTLE may still settle, but the fit compares T/H outputs only
APERTURES = np.arange(-40e-12, 40e-12, 0.1e-12)
# Local truncation error sets the step; 5 ps only caps it in quiet stretches. The operating
# point of the whole slice fails to converge at the cold corners without a shunt on every
# node; 1 Gohm leaks about 1 nA, far below any bias current in the slice.
MAX_STEP = "5p"
# A clocked deck that stops on "timestep too small" at a clock crossing is run again at this cap,
# so a corner where 5 ps runs through keeps its figures and CPU time.
RETRY_STEP = "4p"
TRAN_OPTIONS = ".options klu rshunt=1e9"
# The front end without clocks finds its operating point by source stepping in a quarter of the
# time that gmin stepping takes, where gmin stepping often fails first anyway.
OP_OPTIONS = ".options klu rshunt=1e9 noopiter gminsteps=0"
# Under KLU source stepping ended at the bias cell's ncm in the front end's settled-level run at
# ss_cold with the 9 kohm preamp loads (clean-clone CI replica of commit 11f8de7). The same search
# under sparse found the point in 5 s, so a stopped deck on OP_OPTIONS is searched again that way.
OP_RETRY_OPTIONS = ".options rshunt=1e9 noopiter gminsteps=0"
PARENTS = ["comparator", "subadc", "slice"]
BIAS_OUTPUTS = ("vbn", "vbp", "vcm_clk", "vcm_in", "vref_cm")
RUNS_AT_ONCE = 2
GUARD_LOG2 = 2            # vibrad_rx_logic's GuardLog2


# SETUP

class Setup:
    def __init__(self, args):
        self.bench = args.bench
        self.corner = os.environ.get("SIGNOFF_CORNER") or args.corner
        self.folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder
                           or ROOT / "build" / "run" / self.bench / self.corner)
        self.folder.mkdir(parents=True, exist_ok=True)

        # signoff writes the corner's header and the leaf cells; the bench runs only under it
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        except KeyError as missing:
            raise spice.SpiceError(f"{missing} is not set: run the bench with signoff sim or signoff run")
        self.vdd = self.param("vdd")

        self.cells = netlist
        parents = [ROOT / "circuits" / f"{c}.sp" for c in PARENTS]
        self.parents = "".join(p.read_text() + "\n" for p in parents)
        self.channel = Path(args.channel or ROOT / "benches" / "channel.sp").read_text()

    def at(self, temp, vdd, folder):
        """A copy of the setup at another temperature and supply, working in its own folder."""
        other = copy.copy(self)
        lines, found = [], set()
        for line in self.header.splitlines():
            words = line.replace("=", " ").split()
            if words and words[0].lower() == ".temp":
                line = f".temp {temp}"
                found.add("temp")
            elif len(words) == 3 and words[0].lower() == ".param" and words[1] == "vdd":
                line = f".param vdd={vdd}"
                found.add("vdd")
            lines.append(line)
        if found != {"temp", "vdd"}:
            raise spice.SpiceError("header has no .temp line or no .param vdd")
        other.header = "\n".join(lines) + "\n"
        other.vdd = other.param("vdd")
        other.folder = Path(folder)
        other.folder.mkdir(parents=True, exist_ok=True)
        return other

    def param(self, name):
        for line in self.header.splitlines():
            words = line.replace("=", " ").split()
            if len(words) == 3 and words[0].lower() == ".param" and words[1] == name:
                return float(words[2])
        raise spice.SpiceError(f"header has no .param {name}")

    def deck(self, title, body, parents=False):
        text = f"* {title}\n{self.header}\n{self.cells}\n{self.channel}\n"
        if parents:
            text += self.parents
        return text + body + "\n.end\n"

    def run(self, name, title, body, parents=False, retry=None):
        """Run a deck in its own folder. A deck that stops is run once more as `retry` where one is
        given, or under sparse where it searched its operating point with OP_OPTIONS, and the first
        attempt's deck and log are kept beside it."""
        # the log's resource summary splits each run's time into operating point and transient
        try:
            return spice.run(self.deck(title, body.replace("\n.endc", "\nrusage all\n.endc"), parents),
                             self.folder / name, name)
        except spice.SpiceError as error:
            if retry is None and OP_OPTIONS in body:
                retry = body.replace(OP_OPTIONS, OP_RETRY_OPTIONS)
            if retry is None:
                raise
            folder = self.folder / name
            for suffix in ("sp", "log"):
                if (folder / f"{name}.{suffix}").exists():
                    (folder / f"{name}.{suffix}").rename(folder / f"{name}.first.{suffix}")
            print(f"{self.bench}: the {name} run stopped ({error}) and was run again with its second settings",
                  file=sys.stderr)
            if callable(retry):
                retry = retry()
            return spice.run(self.deck(title, retry.replace("\n.endc", "\nrusage all\n.endc"), parents),
                             folder, name)

    def table(self, name, columns):
        """Time and the named columns of a run's wrdata table."""
        return spice.read_table(self.folder / name / f"{name}.txt", columns)


# BENCH SOURCES

def clock_sources(stop):
    """Bench phases 0/2 (I pair) and 1/3 (Q pair) at 2 GHz behind 50 ohm a side.

    Both sides start at the crossing level, so the clock buffers' coupling capacitors
    start charged to the clock's mean and need no settling time.
    """
    middle = (CLOCK_LOW + CLOCK_HIGH) / 2
    lines = []
    for pair, delay in (("i", CLOCK_DELAY), ("q", CLOCK_DELAY + UI)):
        points = [(0.0, 0.0), (delay, 0.0), (delay + CLOCK_RAMP / 2, 1.0)]
        edge = delay + PERIOD / 2
        level = 1.0
        while edge < stop + PERIOD:
            level = -level
            points += [(edge, -level), (edge + CLOCK_RAMP, level)]
            edge += PERIOD / 2
        for side, sign in (("p", 1), ("n", -1)):
            pwl = " ".join(f"{t:.5e} {middle + sign * (CLOCK_HIGH - middle) * v:.4f}" for t, v in points)
            lines += [f"vck{pair}{side} ck{pair}{side}_s 0 pwl({pwl})",
                      f"rck{pair}{side} ck{pair}{side}_s ck{pair}{side} 50"]
    return "\n".join(lines)


def phase_fall(k):
    """50 % falling crossing of bench phase k in its first period."""
    return CLOCK_DELAY + k * UI + PERIOD / 2 + CLOCK_RAMP / 2


def tx_pwl(symbols, start):
    """Piecewise-linear levels, -1..1, with symbol n centred on start + (n + 0.5) UI."""
    points = [(0.0, 0.0)]
    level = 0.0
    for n, value in enumerate(symbols):
        edge = start + n * UI
        if value != level:
            points += [(edge - TX_RAMP / 2, level), (edge + TX_RAMP / 2, value)]
            level = value
    return points


def tx_sources(points, common_mode, channel=True):
    """Transmitter: two PWL sources behind 50 ohm, 200 fF pads, into the channel or the pads."""
    def pwl(sign):
        return " ".join(f"{t:.5e} {common_mode + sign * TX_SWING * v:.5f}" for t, v in points)
    return "\n".join([f"vtxp txp_s 0 pwl({pwl(+1)})", f"vtxn txn_s 0 pwl({pwl(-1)})",
                      transmitter_load(channel)])


def transmitter_load(channel=True):
    padp, padn = ("txp", "txn") if channel else ("rxp", "rxn")
    lines = [f"rtxp txp_s {padp} 50", f"rtxn txn_s {padn} 50", f"ctxp {padp} 0 200f", f"ctxn {padn} 0 200f"]
    if channel:
        lines.append("xchannel txp txn rxp rxn channel")
    return "\n".join(lines)


def code_sources(code, vdd):
    return "\n".join(f"vcode{i} code{i}_s 0 {vdd if (code >> i) & 1 else 0}\nrcode{i} code{i}_s code{i} 100"
                     for i in range(6))


def front_end(setup, holding=()):
    """Bias, termination, CTLE, four T/Hs and the 28 preamps on the ladder, without clocks.

    A T/H in `holding` has its switch off and the others track, so the CTLE sees the
    slice's load with two T/Hs tracking. Each preamp is in its track state, its reset off and
    its gates floating behind the coupling capacitors, as while its T/H tracks.
    """
    lines = [f"vsup vdd 0 {setup.vdd}",
             "xbias vbn vbp vcm_clk vcm_in vref_cm vdd 0 bias",
             "xterm rxp rxn tapp tapn vcm_in vdd 0 rx_term",
             "xctle tapp tapn ctp ctn vbn vdd 0 ctle",
             "xladder code0 code1 code2 code3 code4 code5 "
             + " ".join(f"rp{j} rn{j}" for j in range(7)) + " vref_cm vbn vbp vdd 0 ladder",
             code_sources(REFERENCE_CODE, setup.vdd)]
    for k in range(4):
        gates = "0 vdd" if k in holding else "vdd 0"
        lines.append(f"xth{k} ctp ctn {gates} hp{k} hn{k} vdd 0 track_hold")
        for j in range(7):
            lines.append(f"xpre{k}_{j} hp{k} hn{k} rp{j} rn{j} pp{k}_{j} pn{k}_{j} vdd 0 vdd 0 vbn vdd 0 preamp")
    return lines


# LADDER AND DC LEVEL

def ladder_lsb(setup):
    """LSB between the ladder's taps, in volts, for each of the 64 codes, and vcm_in."""
    lsb, vcm_in, _ = ladder_taps(setup)
    return lsb, vcm_in


def ladder_taps(setup, codes=range(64), name="ladder"):
    """LSB between the ladder's taps for each code, vcm_in, and each code's taps."""
    names = [f"{side}{j}" for side in ("rp", "rn") for j in range(7)]
    body = [f"vsup vdd 0 {setup.vdd}",
            "xbias vbn vbp vcm_clk vcm_in vref_cm vdd 0 bias",
            "xladder code0 code1 code2 code3 code4 code5 "
            + " ".join(f"rp{j} rn{j}" for j in range(7)) + " vref_cm vbn vbp vdd 0 ladder",
            code_sources(0, setup.vdd),
            # The ladder's reference amplifiers need a shunt on every node to converge at ff_cold.
            # Gmin stepping stays here: with the constant-density bias, source stepping alone ground
            # on for minutes at one code at tt, where gmin stepping takes the 64 codes in 85 s.
            ".options rshunt=1e9", ".control"]
    for code in codes:
        for i in range(6):
            body.append(f"alter vcode{i} dc = {setup.vdd if (code >> i) & 1 else 0}")
        body += ["op", "let lsb = (v(rp6) - v(rn6) - v(rp0) + v(rn0))/6",
                 f'echo "lsb_{code} = $&lsb"']
        body += [f'echo "{name}_{code} = $&v({name})"' for name in names]
    body += ["let vin = v(vcm_in)", 'echo "vcm_in = $&vin"', ".endc"]
    found = spice.measures(setup.run(name, "ladder full scale", "\n".join(body)))
    try:
        lsb = np.array([found[f"lsb_{code}"] for code in codes])
        vcm_in = found["vcm_in"]
        taps = [{name: found[f"{name}_{code}"] for name in names} for code in codes]
    except KeyError as missing:
        raise spice.SpiceError(f"{name} run printed no {missing}")
    return lsb, vcm_in, taps


def dc_level(setup, vcm_in):
    """Settled differential level at a tracking T/H for a long run of +1 and of -1."""
    body = front_end(setup, holding=(2, 3))
    body += [f"vtxp txp_s 0 {vcm_in + TX_SWING}", f"vtxn txn_s 0 {vcm_in - TX_SWING}",
             transmitter_load(),
             OP_OPTIONS, ".control", "op", "let high = v(hp0) - v(hn0)", 'echo "high = $&high"',
             f"alter vtxp dc = {vcm_in - TX_SWING}", f"alter vtxn dc = {vcm_in + TX_SWING}",
             "op", "let low = v(hp0) - v(hn0)", 'echo "low = $&low"', ".endc"]
    found = spice.measures(setup.run("level", "settled data level", "\n".join(body)))
    if "high" not in found or "low" not in found:
        raise spice.SpiceError("level run printed no level")
    return (found["high"] - found["low"]) / 2


# THRESHOLDS

def staircase_levels(taps):
    """Levels of the thresholds' staircase at the T/H input, rising: two about each outer tap,
    and two either side of zero for the middle one."""
    levels = [-CENTRE_LEVEL, CENTRE_LEVEL]
    for j in (0, 1, 2, 4, 5, 6):
        levels += [(taps[f"rp{j}"] - taps[f"rn{j}"]) * ratio for ratio in LEVEL_RATIOS]
    return np.sort(levels)


def thresholds(setup, taps):
    """Held-input threshold and gain of every comparator without mismatch, [sub-ADC][threshold],
    from the clocked staircase at the reference code.

    The preamp's gates take the reference while T/H k still holds, so a threshold exists only
    while the clocks run: the T/Hs, clock buffers and sub-ADCs run as in the slice.
    """
    levels = staircase_levels(taps)
    zero = np.zeros((4, 7, len(mismatch.PAIRS)))
    stop = staircase.stop_time(phase_fall(0), QUIET, len(levels))
    body = staircase.deck_body(setup.vdd, clock_sources(stop), code_sources(REFERENCE_CODE, setup.vdd),
                               zero, levels, taps, phase_fall(0), QUIET, "thresholds.txt", max_step=MAX_STEP)
    setup.run("thresholds", "comparator thresholds, clocked staircase", body, parents=True)
    found = staircase_results(setup, "thresholds", QUIET, len(levels))
    return (np.array([f["thresholds"] for f in found]), np.array([f["gains"] for f in found]),
            sum(f["wrong"] for f in found), sum(f["decided"] for f in found))


def staircase_results(setup, name, quiet, count):
    """Each sub-ADC's thresholds, gains and decisions from a finished staircase run."""
    t, data = setup.table(name, staircase.saved_nodes())
    first = staircase.first_read(phase_fall(0), quiet)
    return [staircase.sub_adc_thresholds(t, data, k, setup.vdd, first, count) for k in range(4)]


# PULSE RESPONSE

def pulse_run(setup, vcm_in, probe, name, step=MAX_STEP):
    """Large-signal run from the -1 level with the probe symbol at +1 or at -1."""
    start = 0.2e-9
    symbols = [-1] * HISTORY + [probe] + [-1] * AFTER_PROBE
    stop = start + len(symbols) * UI
    body = front_end(setup, holding=(2, 3)) + [
        tx_sources(tx_pwl(symbols, start), vcm_in), OP_OPTIONS, f".tran {step} {stop:.5e}",
        *spice.table_control(f"{name}.txt", ["v(hp0)", "v(hn0)"])]
    setup.run(name, f"pulse response, probe {probe:+d}", "\n".join(body))
    t, data = setup.table(name, ["v(hp0)", "v(hn0)"])
    return t, data["v(hp0)"] - data["v(hn0)"], start + HISTORY * UI


# SECOND ATTEMPTS

def bias_nodesets(setup, name, prefix=""):
    """.nodeset lines that start the bias cell `{prefix}xbias` and its outputs at the cell's own
    operating point, found in a deck of the cell alone (run `{name}_bias`).

    With the doubled comparator wire at ss_cold the staircase's operating point, searched over the
    whole slice at once, failed in every step with the bias cell's nodes far off (clean-clone CI run
    of commit b1f93ae). Started there, it converges.
    """
    body = [f"vsup vdd 0 {setup.vdd}", "xbias vbn vbp vcm_clk vcm_in vref_cm vdd 0 bias",
            ".control", "op", "print all", ".endc"]
    log = setup.run(f"{name}_bias", "bias cell operating point", "\n".join(body))
    return spice.nodesets(log, lambda node: node.startswith("xbias.") or node in BIAS_OUTPUTS, prefix)


def retry_staircase(setup, *args):
    """A staircase deck's second attempt, on the arguments of `staircase.deck_body` after the supply:
    the bias cell started at its own operating point, and the time step capped at RETRY_STEP."""
    name = Path(args[-1]).stem
    return staircase.deck_body(setup.vdd, *args, max_step=RETRY_STEP, nodesets=bias_nodesets(setup, name))


# CLOCK PATHS AND SAMPLER

def initial_states(vdd, taps):
    """Decided latches and preamp gates at their crossed taps for the slice's operating point.

    With the clocks at their crossing level all 56 latches sit at balance, and the operating
    point fails at some corners, codes and draws. The .ic lines hold each latch decided, and
    each gate at its tap, while the operating point is found and release them when the
    transient starts.
    """
    return "\n".join(staircase.latch_states("xslice.", vdd) + staircase.gate_states("xslice.", taps))


def sine_sources(vcm_in):
    """The sampler's sine at the pads, behind the transmitter's load, without the channel."""
    amplitude = SINE_LEVEL * TX_SWING
    # sine sources rather than a PWL, whose breakpoints every few ps would set the time step
    return "\n".join([f"vtxp txp_s 0 sin({vcm_in:.5f} {amplitude} {SINE_FREQUENCY} {SINE_START})",
                      f"vtxn txn_s 0 sin({vcm_in:.5f} {-amplitude} {SINE_FREQUENCY} {SINE_START})",
                      transmitter_load(channel=False)])


def reference_run(setup, vcm_in):
    """The sampler's sine through the front end of the pulse runs: a tracking T/H's output.

    The pulse is read at a tracking T/H, so the sampler's held values are fitted to the same
    waveform on the same sine. The slice's own T/Hs restart from zero differential, because the
    preamps short the hold nodes before each track, so none of them is a tracking reference.
    """
    body = front_end(setup, holding=(2, 3)) + [
        sine_sources(vcm_in), OP_OPTIONS, f".tran {MAX_STEP} {SINE_STOP:.5e}",
        *spice.table_control("reference.txt", ["v(hp0)", "v(hn0)"])]
    setup.run("reference", "tracking T/H on the sampler's sine", "\n".join(body))
    t, data = setup.table("reference", ["v(hp0)", "v(hn0)"])
    return t, data["v(hp0)"] - data["v(hn0)"]


def sampler_run(setup, vcm_in, taps):
    """The slice with draw A on a sine at the pads: clock delays, skews, and each T/H's held
    values with their sampling edges, for the fit against a tracking T/H."""
    stop = SINE_STOP
    douts = " ".join(f"d{k}_{j}" for k in range(4) for j in range(7))
    body = [f"vsup vdd 0 {setup.vdd}", clock_sources(stop), sine_sources(vcm_in),
            code_sources(REFERENCE_CODE, setup.vdd),
            f"xslice rxp rxn ckip ckin ckqp ckqn code0 code1 code2 code3 code4 code5 {douts} "
            "cap0 cap1 cap2 cap3 vdd 0 slice", "+ " + " ".join(mismatch.slice_params(mismatch.draw(DRAW)))]
    body += [f"cload{k}_{j} d{k}_{j} 0 1f" for k in range(4) for j in range(7)]
    body += [f"ccap{k} cap{k} 0 2f" for k in range(4)]
    saved = ([f"v(cap{k})" for k in range(4)]
             + [f"v(xslice.lckp{k}) v(xslice.lckn{k})" for k in range(4)]
             + [f"v(xslice.hp{k}) v(xslice.hn{k})" for k in range(4)])
    body += [initial_states(setup.vdd, taps), TRAN_OPTIONS, f".tran {MAX_STEP} {stop:.5e}",
             *spice.table_control("sampler.txt", saved)]
    setup.run("sampler", "clock paths and T/H sampling", "\n".join(body), parents=True)
    t, data = setup.table("sampler", " ".join(saved).split())

    level = setup.vdd / 2
    held, instants = [], []
    delays, skews = [], []
    for k in range(4):
        nxt = (k + 1) % 4
        held_wave = data[f"v(xslice.hp{k})"] - data[f"v(xslice.hn{k})"]
        latch = measure.crossings(t, data[f"v(xslice.lckp{nxt})"] - data[f"v(xslice.lckn{nxt})"], 0.0,
                                  rising=False)
        falls = measure.crossings(t, data[f"v(cap{k})"], level, rising=False)
        falls = falls[(falls > FIRST_SAMPLE) & (falls + 2 * UI < t[-1])]
        if len(falls) < 3:
            raise spice.SpiceError(f"clock buffer {k} gave too few sampling edges")
        delays.append(float(np.mean((falls - phase_fall(k)) % PERIOD)))
        for fall in falls:
            after = latch[latch > fall]
            if not len(after) or after[0] - fall > 2 * UI:
                raise spice.SpiceError(f"no latch clock edge after T/H {k} samples at {fall:g} s")
            skews.append((k, after[0] - fall - UI))
            held.append(measure.sample(t, held_wave, [after[0]])[0])
            instants.append(fall)
    skew = [float(np.mean([s for kk, s in skews if kk == k])) for k in range(4)]
    return delays, skew, held, instants


# MODEL

class Model:
    """Sampled pulse, ladder and thresholds at one corner, and the margins that follow."""

    def __init__(self, span, pulse, level, fit, delays, skews, lsb, offsets, pedestal):
        self.span, self.pulse, self.level = span, pulse, level
        self.gain = fit["gain"]
        self.fit = fit
        self.delays, self.skews = delays, skews
        # effective sampling instants of each T/H in the first period, and their deviation
        self.instants = [phase_fall(k) + delays[k] + fit["aperture"] for k in range(4)]
        self.deviation = [self.instants[k] - self.instants[0] - k * UI for k in range(4)]
        self.lsb = lsb
        self.offsets = offsets
        self.pedestal = pedestal
        # The cursors reach as far as the pulse run, because the tail decays too slowly for a
        # cut at 1 % of h0 to leave only a small lump. The lane's preamble is that cut.
        peak = span[np.argmax(pulse)]
        self.post = int((span[-1] - peak) / UI) - 3
        self.memory = model.memory(model.sampled(span, pulse, peak, 0, self.post), 0)
        self.peak = peak

    def cursors(self, phase, k=None):
        """Cursors and tail at the ADC input for T/H k, or their mean over the four."""
        if k is None:
            values = [self.cursors(phase, k) for k in range(4)]
            return np.mean([v[0] for v in values], axis=0), float(np.mean([v[1] for v in values]))
        h = model.sampled(self.span, self.pulse, phase + self.deviation[k], -PRECURSORS, self.post, self.gain)
        return h, self.gain * self.level - h.sum()

    def case(self, phase, corner):
        cursors, tail = self.cursors(phase)
        return dict(generator="benches/receiver.py", corner=corner, ui_ps=125,
                    phase_ps=round(phase * 1e12, 2),
                    cursors_mv=[round(1e3 * h, 4) for h in cursors], main=PRECURSORS,
                    tail_mv=round(1e3 * tail, 4),
                    lsb_mv=[round(1e3 * x, 5) for x in self.lsb],
                    offsets_mv=[[round(1e3 * (x - self.pedestal), 4) for x in row] for row in self.offsets[DRAW]],
                    noise_mv=model.NOISE * 1e3)

    def budget(self, phase, setting, draw, noise=model.NOISE):
        """Statistical margin at 1e-12 and its terms, for the T/H with the least margin."""
        code, tap1, tap2 = setting["fs_code"], setting["tap1"], setting["tap2"]
        worst = None
        for k in range(4):
            h, tail = self.cursors(phase, k)
            terms = model.eye(h, PRECURSORS, tail, self.lsb[code], tap1, tap2)
            slope = model.slope(self.span, self.pulse, phase + self.deviation[k], self.gain)
            terms["offset"] = model.worst_offset(self.offsets[draw][k] - self.pedestal, tap1, tap2)
            terms["noise"] = model.noise_term(slope, noise)
            terms["slope"] = slope
            terms["margin"] = terms["eye"] - terms["offset"] - terms["noise"]
            terms["subadc"] = k
            if worst is None or terms["margin"] < worst["margin"]:
                worst = terms
        return worst

    def choose_phase(self):
        """Sampling phase of the widest statistical margin, with the stand-in's code and taps at each."""
        best = None
        for phase in np.arange(self.peak - UI, self.peak + UI / 2, 1e-12):
            setting = model.loop_stand_in(self.case(phase, "search"))
            margin = self.budget(phase, setting, DRAW)["margin"]
            if best is None or margin > best[0]:
                best = (margin, phase)
        return best[1]

    def worst_margin(self, phase, setting, noise=model.NOISE):
        """Statistical margin at 1e-12, worst of draws A to C."""
        return min(self.budget(phase, setting, draw, noise)["margin"] for draw in DRAWS)

    def bathtub(self, phase, setting, noise):
        """Phases within one UI of phase, and the worst draw's margin at each, at 1.5 mV and at noise."""
        phases = np.arange(phase - UI, phase + UI, 0.5e-12)
        margins = np.array([self.worst_margin(p, setting) for p in phases])
        noisy = np.array([self.worst_margin(p, setting, noise) for p in phases])
        return phases, margins, noisy

    def track_margin(self, phase, setting):
        """Least margin, worst of draws A to C, over the home setting and every setting that tracking
        may hold with the home taps, each at both codes of the loop's dither, and the setting that gives it."""
        cursors, _ = self.cursors(phase)
        clusters = acquired_clusters(*cursors[PRECURSORS:PRECURSORS + 3], self.lsb)
        home = (setting["cluster"], setting["level"], setting["fs_code"])
        candidates = pinned_settings(clusters, home, setting["tap1"], setting["tap2"], GUARD_LOG2)
        worst = None
        for candidate in candidates:
            held = dict(fs_code=candidate["code"], tap1=setting["tap1"], tap2=setting["tap2"])
            margin = self.worst_margin(phase, held)
            if worst is None or margin < worst["margin"]:
                worst = dict(candidate, margin=margin)
        worst["settings"] = len(candidates)
        return worst

    def levels(self, symbols, subadcs):
        """Held level that the model expects for each symbol, pedestal included."""
        per_subadc = []
        for k in range(4):
            h, tail = self.cursors(self.phase, k)
            per_subadc.append(model.received_levels(symbols, h, PRECURSORS, tail))
        return np.array([per_subadc[k][n] for n, k in enumerate(subadcs)]) + self.pedestal


def threshold_offsets(nominal, reference, lsb):
    """Slope of the nominal thresholds against the taps at the reference code, the worst systematic
    deviation from it, each threshold's coupling ratio, and each draw's shifts."""
    tap_levels = np.array([reference[f"rp{j}"] - reference[f"rn{j}"] for j in range(7)])
    ideal = np.outer(np.ones(4), (np.arange(7) - 3) * lsb)
    ratio = float(np.sum(nominal * ideal) / np.sum(ideal ** 2))
    systematic = float(np.abs(nominal - ratio * ideal).max())

    # A draw's offset moves a pair's trip point at its gates, and the gates carry the held input
    # times the coupling ratio, so the held threshold moves by the offset over that ratio. The
    # ratio of each threshold is its tap over its threshold, and the middle one, whose tap is
    # near zero, takes the mean of the others.
    coupling = tap_levels / nominal.mean(axis=0)
    coupling[3] = np.mean(np.delete(coupling, 3))
    offsets = {name: nominal - ratio * ideal + mismatch.signed_shift(mismatch.draw(name)) / coupling
               for name in DRAWS}
    return ratio, systematic, coupling, offsets


def build_model(setup):
    import noise

    # The reference code's operating point starts the clocked runs, and the 64 codes run beside
    # the thresholds staircase, which sets the bench's time. Code 63 comes last in both runs
    # because vcm_in is read after it.
    _, vcm_in, (start_taps, _) = ladder_taps(setup, [REFERENCE_CODE, 63], "ladder_reference")
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        staircase_run = pool.submit(thresholds, setup, start_taps)
        sweep = pool.submit(ladder_taps, setup)
        sampler = pool.submit(sampler_run, setup, vcm_in, start_taps)
        tracking = pool.submit(reference_run, setup, vcm_in)
        rising = pool.submit(pulse_run, setup, vcm_in, +1, "probe_high")
        steady = pool.submit(pulse_run, setup, vcm_in, -1, "probe_low", STEADY_STEP)
        level = pool.submit(dc_level, setup, vcm_in)
        noise_run = pool.submit(noise.figures, setup)
        nominal, gains, wrong, decided = staircase_run.result()
        delays, skews, held, instants = sampler.result()
        fit = model.fit_sampler(held, instants, *tracking.result(), APERTURES)
        (t_high, v_high, probe), (t_low, v_low, _) = rising.result(), steady.result()
        level = level.result()
        lsb_taps, _, taps = sweep.result()
        noise_figures = noise_run.result()
    ratio, systematic, coupling, offsets = threshold_offsets(nominal, taps[REFERENCE_CODE],
                                                             lsb_taps[REFERENCE_CODE])

    span = np.arange(0.0, AFTER_PROBE * UI, 1e-12)
    pulse = model.flipped_probe_pulse((t_high, v_high), (t_low, v_low), probe, span)
    result = Model(span, pulse, level, fit, delays, skews, ratio * lsb_taps, offsets, fit["pedestal"])
    result.ratio, result.systematic, result.vcm_in = ratio, systematic, vcm_in
    result.lsb_taps, result.taps = lsb_taps, taps
    result.coupling, result.preamp_gains = coupling, gains
    result.threshold_wrong, result.threshold_decided = wrong, decided
    result.noise = 1e-3 * noise_figures["adc_noise_mv"]
    return result


def trained_setting(case, folder):
    """FS code and taps that the RTL finds from reset on the corner's case, in Icarus."""
    setting = training.train(case, Path(folder) / "training")
    setting["fail"] = setting["fail_cause"] if setting["fail"] else None
    return setting


def run_model(setup):
    """The model at the code and taps where training stopped, locked or not."""
    built = build_model(setup)
    phase = built.choose_phase()
    built.phase = phase
    case = built.case(phase, setup.corner)
    setting = trained_setting(case, setup.folder)
    budgets = {draw: built.budget(phase, setting, draw) for draw in DRAWS}
    worst = min(budgets.values(), key=lambda b: b["margin"])
    phases, margins, noisy = built.bathtub(phase, setting, built.noise)
    write_bathtub(setup.folder / "bathtub.csv", phases - phase, margins, noisy, setup.corner, built.noise)
    built.setting = setting
    built.case_file = case
    built.report = dict(budgets=budgets, worst=worst, timing=model.timing_margin(phases, margins, phase),
                        noise_margin=built.worst_margin(phase, setting, built.noise),
                        track=built.track_margin(phase, setting))
    return built


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    name = found.stdout.strip() or "unknown"
    return name + (" with local changes" if dirty.stdout.strip() else "")


def write_bathtub(path, offsets, margins, noisy, corner, noise):
    with Path(path).open("w") as stream:
        stream.write(f"# bathtub, corner {corner}, commit {commit()}, noise {1e3 * noise:.3f} mV rms, "
                     "written by benches/receiver.py\n")
        stream.write("offset_ui,margin_mv,noise_margin_mv\n")
        for offset, margin, other in zip(offsets, margins, noisy):
            stream.write(f"{offset / UI:.4f},{1e3 * margin:.3f},{1e3 * other:.3f}\n")


def print_model(built):
    setting, report = built.setting, built.report
    worst = report["worst"]
    if setting["locked"]:
        print(f"model: training locked in {setting['words']} words")
    else:
        print(f"model: training did not lock, it stopped in state {setting['state']} after {setting['words']} "
              f"words with fail cause {setting['fail_cause']}, and the figures are at its code and taps there")
    print("model: margins are estimates at 1e-12 with 0.8 ps rms jitter and 1.5 mV rms noise at the ADC input, "
          "noise_margin_mv with the noise that the bench finds there")
    print(f"trained = {int(setting['locked'])}")
    print(f"margin_mv = {1e3 * worst['margin']:.2f}")
    for draw, terms in report["budgets"].items():
        print(f"margin_{draw.lower()}_mv = {1e3 * terms['margin']:.2f}")
    print(f"noise_mv = {1e3 * built.noise:.3f}")
    print(f"noise_margin_mv = {1e3 * report['noise_margin']:.2f}")
    print(f"timing_margin_ui = {report['timing']:.3f}")
    track = report["track"]
    print(f"track_margin_mv = {1e3 * track['margin']:.2f}")
    print(f"track_cluster = {track['cluster']}")
    print(f"track_level = {track['level']}")
    print(f"track_code = {track['code']}")
    print(f"track_settings = {track['settings']}")
    print(f"ladder_linearity_pct = {model.ladder_linearity_pct(built.lsb_taps):.2f}")
    print(f"h0_mv = {1e3 * worst['h0']:.2f}")
    print(f"h1_mv = {1e3 * worst['h1']:.2f}")
    print(f"h2_mv = {1e3 * worst['h2']:.2f}")
    print(f"rounding_mv = {1e3 * worst['rounding']:.2f}")
    print(f"residual_mv = {1e3 * worst['residual']:.2f}")
    print(f"offset_mv = {1e3 * worst['offset']:.2f}")
    print(f"noise_term_mv = {1e3 * worst['noise']:.2f}")
    print(f"slope_mv_per_ps = {1e-9 * worst['slope']:.3f}")
    print(f"training_words = {setting['words']}")
    print(f"fs_code = {setting['fs_code']}")
    print(f"tap1 = {setting['tap1']}")
    print(f"tap2 = {setting['tap2']}")
    print(f"cluster = {setting['cluster']}")
    print(f"level = {setting['level']}")
    print(f"lsb_mv = {1e3 * built.lsb[setting['fs_code']]:.2f}")
    print(f"phase_ps = {1e12 * built.phase:.1f}")
    print(f"post_cursors = {built.post}")
    print(f"memory_ui = {built.memory}")
    print(f"dc_level_mv = {1e3 * built.gain * built.level:.2f}")
    print(f"th_gain = {built.gain:.4f}")
    print(f"th_aperture_ps = {1e12 * built.fit['aperture']:.1f}")
    print(f"th_pedestal_mv = {1e3 * built.pedestal:.3f}")
    print(f"th_fit_rms_mv = {1e3 * built.fit['rms']:.3f}")
    print(f"threshold_gain = {built.ratio:.4f}")
    print(f"threshold_systematic_mv = {1e3 * built.systematic:.2f}")
    print(f"coupling_min = {built.coupling.min():.4f}")
    print(f"coupling_max = {built.coupling.max():.4f}")
    print(f"preamp_gain_min = {built.preamp_gains.min():.3f}")
    print(f"threshold_wrong_decisions = {built.threshold_wrong}")
    print(f"threshold_decisions = {built.threshold_decided}")
    for k in range(4):
        print(f"clock_delay_phase{k}_ps = {1e12 * built.delays[k]:.2f}")
    for k in range(4):
        print(f"skew_phase{k}_ps = {1e12 * built.skews[k]:.2f}")


# LANE RUN

# The lane's own thresholds in use come from a clocked staircase on the slice's front half at the
# trained code with draw A. Its levels at the T/H input bracket the model's thresholds in use on every
# sub-ADC for any T/H gain from its input to the held level over the corners, and one level beyond
# every threshold at each end makes each comparator trip exactly once. The preamp is linear enough
# that levels 41 to 92 mV apart found the thresholds of a 7 mV staircase within 0.25 to 0.64 mV (tt,
# draw A). No quiet period is needed because the first level read is the low end level, whose sign
# alone matters.
IN_USE_REACH = 8e-3        # held level either side of the model's thresholds in use
IN_USE_STEP = 50e-3        # largest step between levels at the T/H input
HELD_GAINS = (0.86, 0.99)  # T/H gain from its input to the held level on the staircase
OUTER_REACH = 25e-3        # end levels beyond every threshold, held level
IN_USE_QUIET = 0
LANE_RUNS_AT_ONCE = 2


def model_thresholds(built, code):
    """The model's held thresholds with draw A at a code, [sub-ADC][threshold]."""
    return (np.arange(7) - 3) * built.lsb[code] + np.asarray(built.offsets[DRAW])


def in_use_levels(predicted, used, pedestal):
    """Staircase levels at the T/H input, rising, for the thresholds in use of `predicted`
    ([sub-ADC][threshold], held levels)."""
    predicted = np.asarray(predicted, dtype=float)
    if predicted.shape != (4, 7) or not np.all(np.isfinite(predicted)) or not len(used):
        raise ValueError("the model's thresholds are garbled or none is in use")

    def inputs(held):
        return [(held - pedestal) / gain for gain in HELD_GAINS]

    groups = []
    for j in sorted(used):
        ends = inputs(predicted[:, j].min() - IN_USE_REACH) + inputs(predicted[:, j].max() + IN_USE_REACH)
        count = int(np.ceil((max(ends) - min(ends)) / IN_USE_STEP)) + 1
        groups.append(list(np.linspace(min(ends), max(ends), count)))

    # the top of one group and the bottom of the next become one level between them when close
    levels = groups[0]
    for group in groups[1:]:
        if group[0] - levels[-1] < 2 * IN_USE_STEP:
            levels[-1] = (levels[-1] + group[0]) / 2
            group = group[1:]
        levels += group
    outer = (np.abs(predicted).max() + OUTER_REACH + abs(pedestal)) / HELD_GAINS[0]
    return np.unique(np.round(np.concatenate([levels, [-outer, outer]]), 6))


def worst_deviation(measured, predicted, used):
    """Largest |measured - predicted| over the thresholds in use, and its sub-ADC and threshold."""
    deviation = np.abs(np.asarray(measured, dtype=float) - np.asarray(predicted, dtype=float))[:, used]
    if not np.all(np.isfinite(deviation)):
        raise ValueError("thresholds hold NaN values")
    k, i = np.unravel_index(np.argmax(deviation), deviation.shape)
    return float(deviation[k, i]), int(k), int(used[i])


def in_use_deck(setup, code, taps, levels):
    """Body of the thresholds-in-use deck, the model's clocked staircase at the trained code with
    draw A's offsets, and its second attempt."""
    stop = staircase.stop_time(phase_fall(0), IN_USE_QUIET, len(levels))
    args = (clock_sources(stop), code_sources(code, setup.vdd), mismatch.draw(DRAW), levels, taps,
            phase_fall(0), IN_USE_QUIET, "in_use.txt")
    return (staircase.deck_body(setup.vdd, *args, max_step=MAX_STEP),
            functools.partial(retry_staircase, setup, *args))


def in_use_thresholds(setup, count):
    """Held-input thresholds of every comparator from the thresholds-in-use run, [sub-ADC][threshold].
    Only those near the levels are exact: the thresholds in use."""
    found = staircase_results(setup, "in_use", IN_USE_QUIET, count)
    return np.array([f["thresholds"] for f in found])


def pads_deck(symbols, start, vcm_in):
    """The lane's transmitter and channel into the pads' capacitance and a DC-coupled 50 ohm a side,
    the data's own level at the pads without the receiver."""
    stop = start + len(symbols) * UI
    return "\n".join([tx_sources(tx_pwl(symbols, start), vcm_in), f"vpads_cm pads_cm 0 {vcm_in}",
                      "rpadsp rxp pads_cm {50*res_scale}", "rpadsn rxn pads_cm {50*res_scale}",
                      "cpadsp rxp 0 {200f*cap_scale}", "cpadsn rxn 0 {200f*cap_scale}",
                      f".tran {MAX_STEP} {stop:.5e}", *spice.table_control("pads.txt", ["v(rxp)", "v(rxn)"])])


def timed_run(setup, name, title, body, parents=True, retry=None):
    """One deck and the CPU seconds of its simulator, a second attempt included.

    Children's CPU time is counted for a whole process, so the runs are timed in worker processes
    that take one deck at a time.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup.run(name, title, body, parents, retry)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def lane_deck(vdd, code, symbols, start, vcm_in, offsets, taps, max_step=MAX_STEP, nodesets=()):
    """Body of the lane deck, the vectors that it saves, and its stop time."""
    stop = start + len(symbols) * UI
    params = " ".join(mismatch.slice_params(offsets))
    douts = " ".join(f"d{k}_{j}" for k in range(4) for j in range(7))
    body = [f"vsup vdd 0 {vdd}", clock_sources(stop),
            tx_sources(tx_pwl(symbols, start), vcm_in),
            code_sources(code, vdd),
            "xslice rxp rxn ckip ckin ckqp ckqn code0 code1 code2 code3 code4 code5",
            f"+ {douts} cap0 cap1 cap2 cap3 vdd 0 slice",
            f"+ {params}"]
    # capture flop inputs and clock pins
    body += [f"cload{k}_{j} d{k}_{j} 0 1f" for k in range(4) for j in range(7)]
    body += [f"ccap{k} cap{k} 0 2f" for k in range(4)]
    saved = ([f"v(d{k}_{j})" for k in range(4) for j in range(7)]
             + [f"v(cap{k})" for k in range(4)]
             + [f"v(xslice.lckp{k})" for k in range(4)] + [f"v(xslice.lckn{k})" for k in range(4)]
             + [f"v(xslice.hp{k})" for k in range(4)] + [f"v(xslice.hn{k})" for k in range(4)]
             + ["v(rxp)", "v(rxn)", "i(vsup)"])
    body += [initial_states(vdd, taps), *nodesets, TRAN_OPTIONS, f".tran {max_step} {stop:.5e}",
             *spice.table_control("lane.txt", saved)]
    return "\n".join(body), saved, stop


def retry_lane(setup, *deck):
    """The lane deck's second attempt: the bias cell started at its own operating point, and the time
    step capped at RETRY_STEP."""
    return lane_deck(*deck, max_step=RETRY_STEP, nodesets=bias_nodesets(setup, "lane", "xslice."))[0]


def analyse(setup, t, columns, setting, sent, settled):
    """Decisions, held levels, energy and skews from the capture edges after `settled`."""
    level = setup.vdd / 2
    edges = []
    for k in range(4):
        for edge in measure.crossings(t, columns[f"v(cap{k})"], level, rising=True):
            if settled <= edge and edge + SAMPLE_AFTER_CAP + GUARD < t[-1]:
                edges.append((edge, k))
    edges.sort()
    if len(edges) < COMPARED + 4:
        raise spice.SpiceError(f"only {len(edges)} capture edges in the run")
    thermometers = np.zeros((len(edges), 7), dtype=bool)
    for k in range(4):
        rows = [n for n, (_, kk) in enumerate(edges) if kk == k]
        times = [edges[n][0] + SAMPLE_AFTER_CAP for n in rows]
        for j in range(7):
            thermometers[rows, j] = measure.sample(t, columns[f"v(d{k}_{j})"], times) > level
    received = decide(thermometers, setting["tap1"], setting["tap2"])
    result = measure.compare_bits(sent, received, COMPARED)

    compared = edges[-COMPARED:]
    window = 0
    for k in range(4):
        times = [edge + SAMPLE_AFTER_CAP for edge, kk in compared if kk == k]
        for j in range(7):
            window += measure.window_errors(t, columns[f"v(d{k}_{j})"], times, level, GUARD)

    # sampling edges of the comparators on each latch clock
    latch_falls = [measure.crossings(t, columns[f"v(xslice.lckp{k})"] - columns[f"v(xslice.lckn{k})"], 0.0,
                                     rising=False) for k in range(4)]

    # held T/H value at each compared comparator's own sampling edge
    held = np.empty(COMPARED)
    for i, (edge, k) in enumerate(compared):
        latch = latch_falls[(k + 1) % 4]
        before = latch[latch < edge - HOLD_TO_CAPTURE + 2 * UI]
        if not len(before):
            raise spice.SpiceError(f"no latch clock edge before the capture at {edge:g} s")
        wave = columns[f"v(xslice.hp{k})"] - columns[f"v(xslice.hn{k})"]
        held[i] = measure.sample(t, wave, [before[-1]])[0]

    last = compared[-1][0]
    energy = measure.energy_pj_per_bit(t, -columns["i(vsup)"], setup.vdd, last - COMPARED * UI, last, COMPARED)

    skews = []
    for k in range(4):
        falls = measure.crossings(t, columns[f"v(cap{k})"], level, rising=False)
        latch = latch_falls[(k + 1) % 4]
        falls = falls[falls > settled]
        pairs = [latch[latch > f][0] - f - UI for f in falls if np.any(latch > f)]
        if not pairs:
            raise spice.SpiceError(f"no clock edges to measure the skew of phase {k}")
        skews.append(float(np.mean(pairs)))
    return dict(result=result, window=window, energy=energy, skews=skews, edges=edges,
                thermometers=thermometers[-COMPARED:], held=held, subadcs=[k for _, k in compared])


def compare_with_model(built, sent, found, measured):
    """Decision errors, and the equalised margins of the lane's held voltages against its own
    thresholds in use (`measured`, [sub-ADC][threshold]) and of the model's levels against its own."""
    setting = built.setting
    code, tap1, tap2 = setting["fs_code"], setting["tap1"], setting["tap2"]
    symbols = 2 * np.asarray(sent) - 1
    latency = found["result"]["latency"]
    total = len(found["edges"])
    index = np.arange(total - COMPARED, total) - latency
    if index[0] < 0 or np.any(index % 4 != np.asarray(found["subadcs"])):
        raise spice.SpiceError("compared symbols do not line up with their sub-ADCs")
    measured = np.asarray(measured, dtype=float)
    if measured.shape != (4, 7) or not np.all(np.isfinite(measured)):
        raise spice.SpiceError("the lane's thresholds in use are missing or garbled")

    shift = built.offsets[DRAW]
    lsb = built.lsb[code]
    ladder = np.outer(np.ones(COMPARED), (np.arange(7) - 3) * lsb) + shift[found["subadcs"]]
    decision_errors = measure.decision_errors(found["held"], found["thermometers"], ladder)
    overdrive = measure.decision_overdrive(found["held"], found["thermometers"], ladder)

    subadcs = np.arange(len(symbols)) % 4
    chosen = model.dfe_thresholds(symbols, subadcs, lsb, tap1, tap2, shift)[index]
    # with no LSB the measured thresholds are taken as they are
    own = model.dfe_thresholds(symbols, subadcs, 0.0, tap1, tap2, measured)[index]
    lane_margin = model.equalised_margin(found["held"], symbols[index], own)
    expected = built.levels(symbols, subadcs)[index]
    model_margin = model.equalised_margin(expected, symbols[index], chosen)
    if model_margin <= 0:
        raise spice.SpiceError(f"the model's equalised margin on the lane's bits is closed ({model_margin:g} V)")
    rms = float(np.sqrt(np.mean((found["held"] - expected) ** 2)))
    return dict(decision_errors=decision_errors, overdrive=overdrive, lane_margin=lane_margin, model_margin=model_margin,
                error_pct=100 * abs(lane_margin - model_margin) / model_margin, rms=rms)


def plot_eye(path, t, columns, start, stop, instants, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    for k in range(4):
        diff = 1e3 * (columns[f"v(xslice.hp{k})"] - columns[f"v(xslice.hn{k})"])
        phase, traces = measure.eye(t, diff, PERIOD, instants[k] - PERIOD / 2, start, stop, points=250)
        for trace in traces:
            axis.plot(1e12 * (phase - PERIOD / 2), trace, color=f"C{k}", linewidth=0.4, alpha=0.5)
    axis.axvline(0, color="k", linewidth=0.6)
    axis.set_xlabel("time from the T/H sampling instant (ps)")
    axis.set_ylabel("T/H output (mV, differential)")
    axis.set_title(f"T/H outputs, four phases ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def run_lane(setup, built, plot):
    setting = built.setting
    phase = built.phase
    instants = built.instants
    code = setting["fs_code"]

    # symbol n is sampled by T/H n mod 4 at instants[n mod 4] + n // 4 periods
    preamble = built.memory
    tail = int(np.ceil((phase + CAPTURE_DELAY + SAMPLE_AFTER_CAP + GUARD) / UI)) + 1
    count = preamble + COMPARED + tail

    # The slice idles through the channel's flight time anyway, so the transmitter starts as soon as
    # its first symbol reaches T/H 0 after the clocks have started.
    first = int(np.ceil((max(TX_RAMP + phase, IDLE) - instants[0]) / PERIOD))
    start = instants[0] + first * PERIOD - phase
    sent = measure.prbs7(count)
    symbols = [1 if bit else -1 for bit in sent]

    # lane deck, thresholds in use and the pads' reference, two at a time
    predicted = model_thresholds(built, code)
    used = model.used_thresholds(setting["tap1"], setting["tap2"])
    levels = in_use_levels(predicted, used, built.pedestal)
    deck = (setup.vdd, code, symbols, start, built.vcm_in, mismatch.draw(DRAW), built.taps[code])
    body, saved, stop = lane_deck(*deck)
    retry = functools.partial(retry_lane, setup, *deck)
    steps, steps_retry = in_use_deck(setup, code, built.taps[code], levels)
    with ProcessPoolExecutor(LANE_RUNS_AT_ONCE) as pool:
        lane = pool.submit(timed_run, setup, "lane", "lane", body, True, retry)
        in_use = pool.submit(timed_run, setup, "in_use", "thresholds in use, clocked staircase", steps, True,
                             steps_retry)
        pads = pool.submit(timed_run, setup, "pads", "lane data at DC-coupled pads",
                           pads_deck(symbols, start, built.vcm_in), False)
        lane_cpu, in_use_cpu, pads_cpu = lane.result(), in_use.result(), pads.result()
    t, columns = setup.table("lane", saved)
    measured = in_use_thresholds(setup, len(levels))
    t_pads, reference = setup.table("pads", ["v(rxp)", "v(rxn)"])

    found = analyse(setup, t, columns, setting, sent, IDLE)
    first_compared = len(found["edges"]) - COMPARED - found["result"]["latency"]
    if first_compared < preamble:
        raise spice.SpiceError(f"compared bits start at symbol {first_compared}, inside the preamble")
    agreement = compare_with_model(built, sent, found, measured)

    # The pads' offset over one PRBS7 period of the compared bits as they pass the pads, less the same
    # data into a DC-coupled load. A plain mean would carry the channel's slow tail of the data.
    passing = start + phase + (first_compared - 0.5) * UI
    at_pads = columns["v(rxp)"] - columns["v(rxn)"]
    offset = measure.offset_from_reference(t, at_pads, t_pads, reference["v(rxp)"] - reference["v(rxn)"],
                                           passing, passing + COMPARED * UI)
    data_mean = measure.differential_offset(t, at_pads, np.zeros_like(at_pads), passing, passing + COMPARED * UI)
    if plot:
        sampled = [start + phase + k * UI for k in range(4)]
        plot_eye(plot, t, columns, sampled[0] + preamble * UI, stop, sampled,
                 f"lane bench, {setup.corner}, commit {commit()}")

    result = found["result"]
    deviation, worst_k, worst_j = worst_deviation(measured, predicted, used)
    print(f"preamble_ui = {preamble}")
    print(f"latency_ui = {result['latency']}")
    print(f"errors = {result['errors']}")
    print(f"bits = {result['bits']}")
    print(f"window_errors = {found['window']}")
    print(f"decision_errors = {agreement['decision_errors']}")
    print(f"decision_overdrive_min_mv = {1e3 * agreement['overdrive']:.2f}")
    print(f"lane_margin_mv = {1e3 * agreement['lane_margin']:.2f}")
    print(f"model_margin_mv = {1e3 * agreement['model_margin']:.2f}")
    print(f"margin_error_pct = {agreement['error_pct']:.2f}")
    print(f"held_rms_error_mv = {1e3 * agreement['rms']:.2f}")
    for k in range(4):
        for j in used:
            print(f"threshold_in_use_k{k}_j{j}_mv = {1e3 * measured[k, j]:.2f}")
    for k in range(4):
        for j in used:
            print(f"model_threshold_k{k}_j{j}_mv = {1e3 * predicted[k, j]:.2f}")
    print(f"threshold_deviation_mv = {1e3 * deviation:.2f}")
    print(f"threshold_deviation_subadc = {worst_k}")
    print(f"threshold_deviation_index = {worst_j}")
    print(f"in_use_levels = {len(levels)}")
    print(f"energy_pj_per_bit = {found['energy']:.4f}")
    print(f"pad_offset_mv = {1e3 * abs(offset):.4f}")
    print(f"pad_data_mean_mv = {1e3 * data_mean:.3f}")
    for k, skew in enumerate(found["skews"]):
        print(f"lane_skew_phase{k}_ps = {1e12 * skew:.2f}")
    print(f"lane_deck_cpu_s = {lane_cpu:.1f}")
    print(f"in_use_cpu_s = {in_use_cpu:.1f}")
    print(f"pads_cpu_s = {pads_cpu:.1f}")


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["model", "lane"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--channel")
    # the eye plot's path, also from VIBRAD_LANE_PLOT because signoff sim passes no options
    parser.add_argument("--plot", default=os.environ.get("VIBRAD_LANE_PLOT"))
    args = parser.parse_args(argv)
    setup = Setup(args)
    started = time.time()

    built = run_model(setup)
    print_model(built)
    if args.bench == "lane":
        if not built.setting["locked"]:
            raise spice.SpiceError(f"training did not lock ({built.setting['fail_cause']}), so the lane cannot run")
        model_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"model_cpu_s = {model_cpu.ru_utime + model_cpu.ru_stime:.1f}")
        run_lane(setup, built, args.plot)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")

    # written last, so that a case on disk comes from a bench that ran to its end
    model.write_case(setup.folder / "case.json", built.case_file)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"receiver: {error}", file=sys.stderr)
        sys.exit(1)
