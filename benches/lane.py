#!/usr/bin/env python3
"""The lane bench: PRBS7 from the bench transmitter through channel, pads and the whole slice."""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vibrad import measure, mismatch, spice  # noqa: E402
from vibrad.equaliser import UI, choose_setting, decide, memory_ui  # noqa: E402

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
GUARD = 100e-12
PULSE_RUN = 52            # UI of one level either side of a probe pulse: flight time and memory
DRAW = "A"
# Local truncation error sets the step; 5 ps only caps it in quiet stretches. The operating
# point of the whole slice fails to converge at the cold corners without a shunt on every
# node; 1 Gohm leaks about 1 nA, far below any bias current in the slice.
MAX_STEP = "5p"
TRAN_OPTIONS = ".options klu rshunt=1e9"
PARENTS = ["comparator", "subadc", "slice"]


# SETUP

class Setup:
    def __init__(self, args):
        self.corner = os.environ.get("SIGNOFF_CORNER") or args.corner
        self.folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder
                           or ROOT / "build" / "run" / "lane" / self.corner)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.behavioural = args.behavioural

        # signoff writes the corner's header and the leaf cells; the bench runs only under it
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        except KeyError as missing:
            raise spice.SpiceError(f"{missing} is not set: run the bench with signoff sim or signoff run")
        self.vdd = self.param("vdd")

        if self.behavioural:
            folder = ROOT / "benches" / "behavioural"
            self.cells = "".join((folder / f"{c}.sp").read_text() for c in spice.LEAF_CELLS
                                 if (folder / f"{c}.sp").exists())
            parents = [folder / "comparator.sp"] + [ROOT / "circuits" / f"{c}.sp" for c in PARENTS[1:]]
        else:
            self.cells = netlist
            parents = [ROOT / "circuits" / f"{c}.sp" for c in PARENTS]
        self.parents = "".join(p.read_text() + "\n" for p in parents)
        self.channel = Path(args.channel or ROOT / "benches" / "channel.sp").read_text()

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


def tx_sources(points, common_mode):
    """Transmitter: two PWL sources behind 50 ohm, 200 fF pads, into the channel."""
    def pwl(sign):
        pairs = " ".join(f"{t:.5e} {common_mode + sign * TX_SWING * v:.5f}" for t, v in points)
        return pairs
    return "\n".join([
        f"vtxp txp_s 0 pwl({pwl(+1)})",
        f"vtxn txn_s 0 pwl({pwl(-1)})",
        "rtxp txp_s txp 50", "rtxn txn_s txn 50",
        "ctxp txp 0 200f", "ctxn txn 0 200f",
        "xchannel txp txn rxp rxn channel"])


def code_sources(code, vdd):
    return "\n".join(f"vcode{i} code{i}_s 0 {vdd if (code >> i) & 1 else 0}\nrcode{i} code{i}_s code{i} 100"
                     for i in range(6))


# LADDER FULL SCALE

def ladder_lsb(setup):
    """LSB of the ladder, in volts, for each of the 64 codes at this corner."""
    body = [f"vsup vdd 0 {setup.vdd}",
            "xbias vbn vbp vcm_clk vcm_in vref_cm vdd 0 bias",
            "xladder code0 code1 code2 code3 code4 code5 "
            + " ".join(f"rp{j} rn{j}" for j in range(7)) + " vref_cm vbn vbp vdd 0 ladder",
            code_sources(0, setup.vdd), ".control"]
    for code in range(64):
        for i in range(6):
            body.append(f"alter vcode{i} dc = {setup.vdd if (code >> i) & 1 else 0}")
        body += ["op", "let lsb = (v(rp6) - v(rn6) - v(rp0) + v(rn0))/6",
                 f'echo "lsb_{code} = $&lsb"']
    body += ["let vin = v(vcm_in)", 'echo "vcm_in = $&vin"', ".endc"]
    log = spice.run(setup.deck("ladder full scale", "\n".join(body)), setup.folder / "ladder", "ladder")
    found = spice.measures(log)
    try:
        lsb = np.array([found[f"lsb_{code}"] for code in range(64)])
        vcm_in = found["vcm_in"]
    except KeyError as missing:
        raise spice.SpiceError(f"ladder run printed no {missing}")
    return lsb, vcm_in


# PULSE RESPONSE ESTIMATE

def pulse_estimate(setup, vcm_in):
    """Large-signal pulse response at a tracking T/H output, and each T/H's sampling instant."""
    start = IDLE
    symbols = ([-1] * PULSE_RUN + [1] + [-1] * PULSE_RUN
               + [1] * PULSE_RUN + [-1] + [1] * PULSE_RUN)
    points = tx_pwl(symbols, start)
    stop = start + len(symbols) * UI
    body = [f"vsup vdd 0 {setup.vdd}", clock_sources(stop), tx_sources(points, vcm_in),
            "xbias vbn vbp vcm_clk vcm_in vref_cm vdd 0 bias",
            "xterm rxp rxn tapp tapn vcm_in vdd 0 rx_term",
            "xctle tapp tapn ctp ctn vbn vdd 0 ctle",
            "vtrack track 0 {vdd}", "vhold hold 0 0"]
    # tracking T/H on the data, clocked T/H on a quiet input for the clock timing
    body += [f"xth{k} ctp ctn track hold hp{k} hn{k} vdd 0 track_hold" for k in range(4)]
    pairs = ["ckip ckin", "ckqp ckqn", "ckin ckip", "ckqn ckqp"]
    for k in range(4):
        body += [f"xck{k} {pairs[k]} lckp{k} lckn{k} cmos{k} cmosb{k} vcm_clk vbn vdd 0 clkbuf",
                 f"xdummy{k} vref_cm vref_cm cmos{k} cmosb{k} dp{k} dn{k} vdd 0 track_hold"]
    body += [TRAN_OPTIONS, f".tran {MAX_STEP} {stop:.5e}",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata pulse.txt v(hp0) v(hn0) " + " ".join(f"v(cmos{k})" for k in range(4)),
             ".endc"]
    spice.run(setup.deck("pulse response estimate", "\n".join(body)), setup.folder / "pulse", "pulse")
    data = np.loadtxt(setup.folder / "pulse" / "pulse.txt", skiprows=1, ndmin=2)
    if data.shape[1] != 7:
        raise spice.SpiceError("pulse run wrote a garbled table")
    t, diff = data[:, 0], data[:, 1] - data[:, 2]

    # sampling instants: T/H k opens at the falling CMOS clock, taken in the second period
    instants = []
    for k in range(4):
        falls = measure.crossings(t, data[:, 3 + k], setup.vdd / 2, rising=False)
        falls = falls[falls > phase_fall(k) + PERIOD]
        if not len(falls):
            raise spice.SpiceError(f"clock buffer {k} gave no falling edge")
        instants.append(phase_fall(k) + (falls[0] - phase_fall(k)) % PERIOD)

    # symbol flips from the two settled levels, both polarities averaged
    first = start + PULSE_RUN * UI
    second = start + (3 * PULSE_RUN + 1) * UI
    span = np.arange(-2 * UI, (PULSE_RUN - 2) * UI, 1e-12)
    low = measure.sample(t, diff, [first + span[0]])[0]
    high = measure.sample(t, diff, [second + span[0]])[0]
    rising = (measure.sample(t, diff, first + span) - low) / 2
    falling = (high - measure.sample(t, diff, second + span)) / 2
    return span, (rising + falling) / 2, instants, (high - low) / 2


# LANE RUN

def lane_run(setup, setting, symbols, start, vcm_in, offsets):
    stop = start + len(symbols) * UI
    params = " ".join(mismatch.slice_params(offsets))
    douts = " ".join(f"d{k}_{j}" for k in range(4) for j in range(7))
    body = [f"vsup vdd 0 {setup.vdd}", clock_sources(stop),
            tx_sources(tx_pwl(symbols, start), vcm_in),
            code_sources(setting["code"], setup.vdd),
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
    body += [TRAN_OPTIONS, f".tran {MAX_STEP} {stop:.5e}",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
             "wrdata lane.txt " + " ".join(saved), ".endc"]
    spice.run(setup.deck("lane", "\n".join(body), parents=True), setup.folder / "lane", "lane")
    table = setup.folder / "lane" / "lane.txt"
    if not table.exists():
        raise spice.SpiceError("lane run wrote no table")
    data = np.loadtxt(table, skiprows=1, ndmin=2)
    if data.shape[1] != len(saved) + 1 or not np.all(np.isfinite(data)):
        raise spice.SpiceError("lane table is garbled")
    columns = dict(zip(saved, data[:, 1:].T))
    return data[:, 0], columns, stop


def analyse(setup, t, columns, setting, sent, start):
    level = setup.vdd / 2
    edges = []
    for k in range(4):
        for edge in measure.crossings(t, columns[f"v(cap{k})"], level, rising=True):
            if start <= edge and edge + SAMPLE_AFTER_CAP + GUARD < t[-1]:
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

    last = compared[-1][0]
    energy = measure.energy_pj_per_bit(t, -columns["i(vsup)"], setup.vdd, last - COMPARED * UI, last, COMPARED)
    offset = measure.differential_offset(t, columns["v(rxp)"], columns["v(rxn)"], IDLE - SETTLE, IDLE - TX_RAMP)

    skews = []
    for k in range(4):
        nxt = (k + 1) % 4
        falls = measure.crossings(t, columns[f"v(cap{k})"], level, rising=False)
        lck = columns[f"v(xslice.lckp{nxt})"] - columns[f"v(xslice.lckn{nxt})"]
        latch = measure.crossings(t, lck, 0.0, rising=False)
        falls = falls[falls > start]
        pairs = [latch[latch > f][0] - f - UI for f in falls if np.any(latch > f)]
        if not pairs:
            raise spice.SpiceError(f"no clock edges to measure the skew of phase {k}")
        skews.append(float(np.mean(pairs)))
    return result, window, energy, offset, skews, edges


def plot_eye(path, t, columns, start, stop, instants):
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
    axis.set_xlabel("time from the T/H sampling edge (ps)")
    axis.set_ylabel("T/H output (mV, differential)")
    axis.set_title("T/H outputs, four phases", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--channel")
    parser.add_argument("--behavioural", action="store_true")
    parser.add_argument("--plot")
    args = parser.parse_args(argv)
    setup = Setup(args)
    started = time.time()

    lsb, vcm_in = ladder_lsb(setup)
    offsets = mismatch.draw(DRAW)
    span, pulse, instants, level = pulse_estimate(setup, vcm_in)
    setting = choose_setting(span, pulse, lsb, offsets)
    memory = memory_ui(span, pulse, setting["phase"], setting["h"][0])

    # symbol n is sampled by T/H n mod 4 at instants[n mod 4] + n // 4 periods
    preamble = max(memory, 8)
    tail = int(np.ceil((setting["phase"] + CAPTURE_DELAY + SAMPLE_AFTER_CAP + GUARD) / UI)) + 2
    count = preamble + COMPARED + tail
    first = int(np.ceil((IDLE + TX_RAMP - instants[0] + setting["phase"]) / PERIOD)) + 1
    start = instants[0] + first * PERIOD - setting["phase"]
    sent = measure.prbs7(count)
    symbols = [1 if bit else -1 for bit in sent]

    t, columns, stop = lane_run(setup, setting, symbols, start, vcm_in, offsets)
    result, window, energy, offset, skews, edges = analyse(setup, t, columns, setting, sent, start)
    first_compared = len(edges) - COMPARED - result["latency"]
    if first_compared < preamble:
        raise spice.SpiceError(f"compared bits start at symbol {first_compared}, inside the preamble")

    if args.plot:
        plot_eye(args.plot, t, columns, start + preamble * UI, stop, instants)

    h0, h1, h2 = setting["h"]
    print(f"fs_code = {setting['code']}")
    print(f"tap1 = {setting['tap1']}")
    print(f"tap2 = {setting['tap2']}")
    print(f"lsb_mv = {1e3 * setting['lsb']:.2f}")
    print(f"phase_ps = {1e12 * setting['phase']:.1f}")
    print(f"h0_mv = {1e3 * h0:.2f}")
    print(f"h1_mv = {1e3 * h1:.2f}")
    print(f"h2_mv = {1e3 * h2:.2f}")
    print(f"dc_level_mv = {1e3 * level:.2f}")
    print(f"estimated_margin_mv = {1e3 * setting['margin']:.2f}")
    print(f"preamble_ui = {preamble}")
    print(f"latency_ui = {result['latency']}")
    print(f"errors = {result['errors']}")
    print(f"bits = {result['bits']}")
    print(f"window_errors = {window}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    print(f"pad_offset_mv = {1e3 * abs(offset):.3f}")
    for k, skew in enumerate(skews):
        print(f"skew_phase{k}_ps = {1e12 * skew:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError, KeyError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
