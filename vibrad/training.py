import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, First, Lock, RisingEdge, Timer, ValueChange

from vibrad import equaliser, model

ROOT = Path(__file__).resolve().parent.parent
WORD = 16
SUBADCS = 4
THRESHOLDS = 7
CHUNK_WORDS = 4096
FEED_WORDS = 1024          # one bank of logic_tb
FLIP_MV = 1e6
BUBBLE_BIT = 49
CODES = 64
TAIL_SYMBOLS = 16
POLYNOMIALS = {7: (7, 6), 31: (31, 28)}
CaseError = model.CaseError


# CASE FILE
# The logic bench also trains on synthetic pulses that stop at the main cursor.

def load_case(path):
    return model.read_case(path, post_cursors=0)


def check_case(case, name="case"):
    return model.check_case(case, name, post_cursors=0)


def padded_cursors(case):
    """The cursors from the main one on, padded with zeros to h0, h1 and h2."""
    cursors = np.asarray(case["cursors_mv"], dtype=float)
    return np.concatenate([cursors, np.zeros(max(0, case["main"] + 3 - len(cursors)))])


# EYE

def eye(case, code, tap1, tap2):
    """Peak-distortion margin in mV at one FS code and whole-LSB tap pair, less the worst
    offset at the thresholds that the taps use."""
    budget = model.eye(padded_cursors(case), case["main"], case["tail_mv"], case["lsb_mv"][code],
                       tap1, tap2)
    return budget["eye"] - model.worst_offset(case["offsets_mv"], tap1, tap2)


def holdable_codes(case):
    main = case["main"]
    h0, h1, h2 = padded_cursors(case)[main:main + 3]
    return equaliser.cluster_codes(h0, h1, h2, np.asarray(case["lsb_mv"], dtype=float))


def best_eye(case):
    """Widest eye over the codes that the FS loop can hold and every tap pair."""
    best = None
    for code in holdable_codes(case):
        for tap1, tap2 in equaliser.TAPS:
            margin = eye(case, code, tap1, tap2)
            if best is None or margin > best[0]:
                best = (margin, code, tap1, tap2)
    return dict(eye_mv=best[0], fs_code=best[1], tap1=best[2], tap2=best[3])


# LINE

def prbs(order, count, seed=1, start=None):
    """PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) bits, b[n] = b[n - long] ^ b[n - short].

    With start, the sequence goes on from the last bits of start.
    """
    long, short = POLYNOMIALS[order]
    if start is None:
        start = np.array([(seed >> i) & 1 for i in range(long)], dtype=np.uint8)
        if not start.any():
            raise ValueError("a PRBS seed must not be zero")
    bits = np.concatenate([np.asarray(start[-long:], dtype=np.uint8), np.zeros(count, dtype=np.uint8)])
    step = short
    n = long
    while n < len(bits):
        end = min(n + step, len(bits))
        bits[n:end] = bits[n - long:end - long] ^ bits[n - short:end - short]
        n = end
    return bits[long:]


class Line:
    """The case's channel, noise and sub-ADC thresholds, one 16-symbol word at a time.

    With ramp = (end_case, first_word, words) the cursors, tail, LSBs and offsets move linearly
    from the case to end_case over words words from first_word.
    """

    def __init__(self, case, seed=1, order=31, bits=None, ramp=None):
        self.case = case
        self.order = order
        self.ramp = None
        self.main = case["main"]
        self.ends(ramp[0] if ramp else case)
        self.ramp = ramp
        self.rng = np.random.default_rng(seed)
        self.source = bits
        self.bits = np.zeros(0, dtype=np.uint8)
        self.levels = np.zeros(0)
        self.word = 0
        self.flips = set()
        self.bubbles = set()
        self.bubbled = []

    def ends(self, end):
        if end["main"] != self.main:
            raise CaseError("a ramp needs the same main cursor index at both ends")
        self.end = end
        length = max(len(self.case["cursors_mv"]), len(end["cursors_mv"]))
        self.cursors = np.zeros((2, length))
        self.cursors[0, :len(self.case["cursors_mv"])] = self.case["cursors_mv"]
        self.cursors[1, :len(end["cursors_mv"])] = end["cursors_mv"]
        self.last = length - 1 - self.main

    def start_ramp(self, end, words):
        """Start a ramp to end at the first word whose levels are not made yet, and return that word."""
        if len(self.cursors[1]) < len(end["cursors_mv"]) and len(self.levels):
            raise CaseError("a ramp's end case may not reach further back than the case")
        first = len(self.levels) // WORD
        self.ends(end)
        self.ramp = (end, first, words)
        return first

    def share(self, symbols):
        """How far the ramp has gone at these symbol indices, 0 to 1."""
        if self.ramp is None:
            return np.zeros(np.shape(symbols))
        _, first, words = self.ramp
        return np.clip((np.asarray(symbols) / WORD - first) / words, 0.0, 1.0)

    def ladder_at(self, word):
        """LSB of every code and each sub-ADC's offsets, in mV, at a word."""
        f = float(self.share(word * WORD))
        lsb = (1 - f) * np.asarray(self.case["lsb_mv"], dtype=float) + f * np.asarray(self.end["lsb_mv"], dtype=float)
        offsets = ((1 - f) * np.asarray(self.case["offsets_mv"], dtype=float)
                   + f * np.asarray(self.end["offsets_mv"], dtype=float))
        return lsb, offsets

    def threshold_table(self, word):
        """Thresholds [code][symbol][j] in mV at a word."""
        lsb, offsets = self.ladder_at(word)
        steps = np.arange(THRESHOLDS) - 3
        subadc = np.arange(WORD) % SUBADCS
        return steps[None, None, :] * lsb[:, None, None] + offsets[subadc][None, :, :]

    def more_bits(self, need):
        """Bits up to need in all, from the source or the PRBS."""
        if self.source is not None:
            new = np.resize(self.source, need)[len(self.bits):]
        elif len(self.bits) == 0:
            new = prbs(self.order, need)
        else:
            new = prbs(self.order, need - len(self.bits), start=self.bits)
        self.bits = np.concatenate([self.bits, new])

    def extend(self, words):
        """Levels with noise for the next words, with enough bits on both sides for the ISI."""
        history = self.last + TAIL_SYMBOLS
        start = len(self.levels)
        need = start + words * WORD + self.main + history
        self.more_bits(need)

        symbols = 2.0 * self.bits.astype(float) - 1.0
        count = words * WORD
        index = np.arange(start, start + count) + history
        ends = np.zeros((2, count))
        for end in range(2):
            for q, value in enumerate(self.cursors[end]):
                if value:
                    ends[end] += value * symbols[index + self.main - q]
        tails = (self.case["tail_mv"], self.end["tail_mv"])
        if any(tails):
            sums = np.concatenate([[0.0], np.cumsum(symbols)])
            newest = index - self.last - 1
            mean = (sums[newest + 1] - sums[newest + 1 - TAIL_SYMBOLS]) / TAIL_SYMBOLS
            for end in range(2):
                ends[end] += tails[end] * mean
        f = self.share(np.arange(start, start + count))
        y = (1 - f) * ends[0] + f * ends[1]
        y += self.rng.normal(0.0, self.case["noise_mv"], count)
        self.levels = np.concatenate([self.levels, y])

    def sent(self, start, count):
        """Bits sent as symbols start .. start + count - 1."""
        history = self.last + TAIL_SYMBOLS
        return self.bits[history + start:history + start + count]

    def next_word(self, code):
        """Thermometer bits of the next word, symbol s at bits 7 s .. 7 s + 6, as logic_tb makes them."""
        first = self.word * WORD
        if first + WORD > len(self.levels):
            self.extend(CHUNK_WORDS)
        levels = self.levels[first:first + WORD]
        bits = levels[:, None] > self.threshold_table(self.word)[code]
        if self.flips or self.bubbles:
            sent = self.sent(first, WORD)
            for n in range(first, first + WORD):
                if n in self.flips:
                    bits[n - first, :] = not sent[n - first]
                # a bubble counts only where both neighbours of the centre bit agree with it
                thermometer = bits[n - first]
                if n in self.bubbles and thermometer[2] == thermometer[3] == thermometer[4]:
                    thermometer[3] = not thermometer[3]
                    self.bubbled.append(n)
        self.word += 1
        return int.from_bytes(np.packbits(bits.ravel(), bitorder="little").tobytes(), "little")

    def chunk(self, words):
        """The next words for logic_tb, one integer a symbol.

        Bits 7 j .. 7 j + 6 hold the FS code at which threshold j's bit changes. Above the middle
        threshold the bit is set for codes below it, under the middle from it on, and the middle bit is
        set for every code (64) or none (0). Bit 49 marks a bubble. A flipped symbol gets a level beyond
        every threshold on the wrong side.
        """
        first = self.word * WORD
        count = words * WORD
        while first + count > len(self.levels):
            self.extend(CHUNK_WORDS)
        levels = self.levels[first:first + count].copy()
        for n in self.flips:
            if first <= n < first + count:
                levels[n - first] = -FLIP_MV if self.sent(n, 1)[0] else FLIP_MV
        table = self.threshold_table(self.word + words // 2)
        if np.any(np.diff(table[:, 0, 0]) >= 0) or np.any(np.diff(table[:, 0, 6]) <= 0):
            raise CaseError("the LSB must grow with the FS code")
        packed = np.zeros(count, dtype=np.int64)
        for k in range(SUBADCS):
            above = levels[k::SUBADCS][None, :, None] > table[:, k, :][:, None, :]
            limit = above.sum(axis=0)
            limit[:, :3] = CODES - limit[:, :3]
            packed[k::SUBADCS] = (limit << (7 * np.arange(THRESHOLDS))).sum(axis=1)
        for n in self.bubbles:
            if first <= n < first + count:
                packed[n - first] |= 1 << BUBBLE_BIT
        self.word += words
        return packed


def knot_weights(fraction, knots):
    """Knot index i and weight w of piecewise-linear interpolation, value = (1 - w) v[i] + w v[i + 1].

    Fractions outside the knots take the end knots' values.
    """
    knots = np.asarray(knots, dtype=float)
    if len(knots) < 2 or np.any(np.diff(knots) <= 0):
        raise ValueError("interpolation needs two or more rising knots")
    fraction = np.asarray(fraction, dtype=float)
    index = np.clip(np.searchsorted(knots, fraction, side="right") - 1, 0, len(knots) - 2)
    weight = np.clip((fraction - knots[index]) / (knots[index + 1] - knots[index]), 0.0, 1.0)
    return index, weight


def interpolate(fraction, knots, values):
    """Values given at the knots, piecewise linear at fraction; the first axis of values runs over the knots."""
    index, weight = knot_weights(fraction, knots)
    values = np.asarray(values, dtype=float)
    if len(values) != len(knots):
        raise ValueError("one value a knot")
    weight = np.reshape(weight, np.shape(weight) + (1,) * (values.ndim - 1))
    return (1 - weight) * values[index] + weight * values[index + 1]


class PathLine(Line):
    """A line whose case moves piecewise-linearly through cases at rising fractions of a ramp.

    The line holds the first case until start_path.
    """

    def __init__(self, cases, fractions, seed=1, order=31):
        if len(cases) != len(fractions) or fractions[0] != 0 or fractions[-1] != 1:
            raise CaseError("a path needs one case a fraction, from 0 to 1")
        super().__init__(cases[0], seed=seed, order=order)
        if any(case["main"] != self.main for case in cases):
            raise CaseError("a path needs the same main cursor index in every case")
        length = max(len(case["cursors_mv"]) for case in cases)
        self.knots = np.asarray(fractions, dtype=float)
        self.knot_cursors = np.zeros((len(cases), length))
        for i, case in enumerate(cases):
            self.knot_cursors[i, :len(case["cursors_mv"])] = case["cursors_mv"]
        self.knot_tails = np.array([case["tail_mv"] for case in cases], dtype=float)
        self.knot_lsb = np.array([case["lsb_mv"] for case in cases], dtype=float)
        self.knot_offsets = np.array([case["offsets_mv"] for case in cases], dtype=float)
        self.last = length - 1 - self.main
        self.path = None
        knot_weights(0.0, self.knots)

    def start_path(self, words):
        """Start the path at the first word whose levels are not made yet, and return that word."""
        first = len(self.levels) // WORD
        self.path = (first, words)
        return first

    def fraction(self, symbols):
        """How far the path has gone at these symbol indices, 0 to 1."""
        if self.path is None:
            return np.zeros(np.shape(symbols))
        first, words = self.path
        return np.clip((np.asarray(symbols) / WORD - first) / words, 0.0, 1.0)

    def ladder_at(self, word):
        f = self.fraction(word * WORD)
        return interpolate(f, self.knots, self.knot_lsb), interpolate(f, self.knots, self.knot_offsets)

    def extend(self, words):
        history = self.last + TAIL_SYMBOLS
        start = len(self.levels)
        need = start + words * WORD + self.main + history
        self.more_bits(need)

        symbols = 2.0 * self.bits.astype(float) - 1.0
        count = words * WORD
        length = self.knot_cursors.shape[1]
        index = np.arange(start, start + count) + history
        knot, weight = knot_weights(self.fraction(np.arange(start, start + count)), self.knots)
        cursors = (1 - weight)[:, None] * self.knot_cursors[knot] + weight[:, None] * self.knot_cursors[knot + 1]

        # row n holds symbols[index[n] + main - q] for q = 0 .. length - 1
        windows = np.lib.stride_tricks.sliding_window_view(symbols, length)
        rows = windows[index + self.main - length + 1][:, ::-1]
        y = np.einsum("nq,nq->n", cursors, rows)
        tails = (1 - weight) * self.knot_tails[knot] + weight * self.knot_tails[knot + 1]
        if np.any(tails):
            sums = np.concatenate([[0.0], np.cumsum(symbols)])
            newest = index - self.last - 1
            y += tails * (sums[newest + 1] - sums[newest + 1 - TAIL_SYMBOLS]) / TAIL_SYMBOLS
        y += self.rng.normal(0.0, self.case["noise_mv"], count)
        self.levels = np.concatenate([self.levels, y])


# REGISTERS

CONTROL = 0x00
STATUS = 0x04
FAIL_CAUSE = 0x08
FS_CODE = 0x0C
TAPS = 0x10
CLUSTERS = 0x14
ERROR_COUNT = 0x18
BIT_COUNT = 0x1C
SETTLE_WORDS = 0x20
SIGNAL_TIMEOUT = 0x24
ACQUIRE_TIMEOUT = 0x28
LIMIT_TIMEOUT = 0x2C
LOCK_TIMEOUT = 0x30
START_CODE = 0x34

ISI = 0x38
ROUNDS = 0x3C
ROUND_SPACING = 0x40
SYNC_LOSSES = 0x44

ENABLE = 1 << 0
PRBS31 = 1 << 1
INVERT = 1 << 2
RESTART = 1 << 3
CLEAR_COUNTS = 1 << 4

LOCKED = 1 << 4           # STATUS bits
PRBS_SYNC = 1 << 7
MEASURING = 1 << 8        # the loop is away from the tracked cluster or not settled on it
SYNC_LOST = 1 << 9

STATES = ("RESET", "SETTLE", "ACQUIRE", "TRACK", "CHECK", "LOCKED", "FAIL")
CAUSES = ("none", "no signal", "DAC at a limit", "acquisition time-out", "no PRBS lock")
SETTLE = 64               # words, as the model has no coupling capacitors to settle
POLL_WORDS = 64
MAX_WORDS = 100000


def state_name(status):
    state = status & 7
    return STATES[state] if state < len(STATES) else f"state {state}"


def signed3(value):
    return value - 8 if value & 4 else value


def unpack_taps(value):
    return dict(tap1=signed3(value & 7), tap2=signed3((value >> 4) & 7),
                level=(value >> 8) & 3, cluster=(value >> 12) & 3)


# HARNESS

class UnknownValue(AssertionError):
    pass


def resolved(signal, name):
    value = signal.value
    if not value.is_resolvable:
        raise UnknownValue(f"{name} is {value} at {cocotb.utils.get_sim_time('ns')} ns")
    return int(value)


class Harness:
    """Drives vibrad_rx_logic in logic_tb: reset, APB and the line a bank of words at a time."""

    def __init__(self, dut, line=None):
        self.dut = dut
        self.line = line
        self.changes = []         # (word, fs_code) from that word on, counted from 0
        self.trace = []           # (word, fs_code, tap1, tap2) from that word on, counted from 1
        self.polls = []           # (word, fs_code, STATUS, TAPS) every POLL_WORDS words
        self.taps = (0, 0)
        self.locked = 0
        self.fail = 0
        self.apb_busy = Lock()
        self.feeder = None

    @property
    def words(self):
        return resolved(self.dut.words, "words")

    @property
    def code(self):
        return resolved(self.dut.fs_code, "fs_code")

    def bubbled(self):
        return resolved(self.dut.bubbled, "bubbled")

    def codes_since(self, word):
        """FS codes fed from a word on, as (word, code) at each change and the code at that word first."""
        before = [row for row in self.changes if row[0] <= word]
        rows = [(word, before[-1][1])] if before else []
        return rows + [row for row in self.changes if row[0] > word]

    # APB
    async def access(self, address, value=None):
        clock = self.dut.word_clk
        dut = self.dut
        async with self.apb_busy:
            await FallingEdge(clock)
            dut.paddr.value = address
            dut.pwrite.value = int(value is not None)
            dut.pwdata.value = value if value is not None else 0
            dut.psel.value = 1
            dut.penable.value = 0
            await FallingEdge(clock)
            dut.penable.value = 1

            # sample late in the access phase, clear of the rising edge
            await Timer(800, "ps")
            ready = resolved(dut.pready, "pready")
            error = resolved(dut.pslverr, "pslverr")
            data = resolved(dut.prdata, "prdata")
            if not ready:
                raise AssertionError(f"pready low in the access phase at address {address:#04x}")
            await RisingEdge(clock)
            await FallingEdge(clock)
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0
            return data, error

    async def read(self, address):
        data, error = await self.access(address)
        if error:
            raise AssertionError(f"pslverr on a read of {address:#04x}")
        return data

    async def write(self, address, value):
        _, error = await self.access(address, value)
        if error:
            raise AssertionError(f"pslverr on a write of {value:#x} to {address:#04x}")

    # RESET AND START
    async def reset(self, words=4):
        self.dut.rst_n.value = 1
        await RisingEdge(self.dut.frame)
        self.dut.rst_n.value = 0
        for _ in range(words):
            await RisingEdge(self.dut.frame)
        self.dut.rst_n.value = 1
        for _ in range(2):
            await RisingEdge(self.dut.frame)

    async def start(self, order=31, settle=SETTLE):
        """Reset, hold the sequencer, shorten its settle time, then enable it."""
        await self.reset()
        if self.feeder is None:
            self.feeder = cocotb.start_soon(self.feed())
        await self.write(CONTROL, 0)
        await self.write(SETTLE_WORDS, settle)
        await self.write(CONTROL, ENABLE | (PRBS31 if order == 31 else 0))

    # LINE
    def load(self, bank):
        Path("line_limits.hex").write_text("\n".join(f"{value:x}" for value in self.line.chunk(FEED_WORDS).tolist()))
        self.dut.load_bank.value = bank
        self.dut.load.value = 1

    async def feed(self):
        """Keep both banks of logic_tb filled, and follow the FS code and the taps."""
        dut = self.dut
        dut.feeding.value = 0
        dut.words.value = 0
        dut.bubbled.value = 0
        await Timer(1, "ps")
        for bank in (0, 1):
            self.load(bank)
            await Timer(1, "ps")
            dut.load.value = 0
            await Timer(1, "ps")
        self.changes.append((self.words, self.code))
        self.trace.append((self.words + 1, self.code) + self.taps)
        dut.feeding.value = 1
        cocotb.start_soon(self.follow())
        cocotb.start_soon(self.poll())
        while True:
            await ValueChange(dut.bank)
            self.load(1 - resolved(dut.bank, "bank"))
            await Timer(1, "ps")
            dut.load.value = 0

    async def follow(self):
        while True:
            await ValueChange(self.dut.fs_code)
            code = self.code
            self.changes.append((self.words, code))
            self.trace.append((self.words + 1, code) + self.taps)

    async def poll(self):
        while True:
            await ValueChange(self.dut.poll)
            if self.apb_busy.locked():
                continue
            status = await self.read(STATUS)
            value = await self.read(TAPS)
            taps = unpack_taps(value)
            taps = (taps["tap1"], taps["tap2"])
            self.polls.append((self.words, self.code, status, value))
            if taps != self.taps:
                self.taps = taps
                self.trace.append((self.words + 1, self.code) + taps)

    async def run(self, words=None, until=None):
        """Feed words until the condition holds or the count is reached, and say whether it held.

        The condition is tried whenever locked or fail changes.
        """
        dut = self.dut
        limit = self.words + (words if words is not None else MAX_WORDS)
        dut.alarm_words.value = limit
        while True:
            self.locked = resolved(dut.locked, "locked")
            self.fail = resolved(dut.fail, "fail")
            if until is not None and until(self):
                return True
            if self.words >= limit:
                return False
            await First(RisingEdge(dut.alarm), ValueChange(dut.locked), ValueChange(dut.fail))

    async def train(self, order=31, settle=SETTLE, max_words=MAX_WORDS):
        """From reset until locked or failed, then the trained setting from the registers."""
        await self.start(order, settle)
        first = self.words
        await self.run(max_words, until=lambda harness: harness.locked or harness.fail)
        return await self.result(self.words - first)

    async def result(self, words):
        status = await self.read(STATUS)
        taps = unpack_taps(await self.read(TAPS))
        code = await self.read(FS_CODE)
        cause = await self.read(FAIL_CAUSE) & 7
        return dict(fs_code=code & 63, rounded_at=(code >> 8) & 63, tap1=taps["tap1"], tap2=taps["tap2"],
                    level=taps["level"], cluster=taps["cluster"], locked=bool(status >> 4 & 1),
                    fail=bool(status >> 5 & 1), fail_cause=CAUSES[cause] if cause < len(CAUSES) else str(cause),
                    state=state_name(status), words=words, trace=list(self.trace))


# SIMULATOR

def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise FileNotFoundError(f"no RTL in {ROOT / 'rtl'}")
    return rtl + [ROOT / "benches" / "logic" / "logic_tb.sv"]


def build(folder):
    """Compile the RTL and the wrapper with Icarus into folder."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel="logic_tb", build_dir=folder,
                 timescale=("1ps", "1ps"), always=True, log_file=Path(folder) / "build.log")
    return runner


def simulate(runner, folder, module, environment, cases=None):
    """Run one cocotb module, or some of its cases, in folder and return its results file.

    The simulator's log goes to sim.log, because a traceback line such as "x = f(y)" on
    standard output would read as a figure.
    """
    for path in (str(ROOT), str(ROOT / "benches" / "logic")):
        if path not in sys.path:
            sys.path.insert(0, path)
    return runner.test(test_module=module, hdl_toplevel="logic_tb", build_dir=folder, test_dir=folder,
                       extra_env=environment, results_xml=str(Path(folder) / "results.xml"),
                       testcase=cases or None, log_file=Path(folder) / "sim.log")


def train(case, folder, seed=1, order=31, max_words=MAX_WORDS):
    """Run the RTL from reset on one case until locked or failed.

    case is a case dict or the path of a case file. Returns fs_code, tap1, tap2, locked,
    fail_cause, words (from enable to the end) and the trace of (word, fs_code, tap1, tap2),
    whose words count from the first word fed after reset.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    case = load_case(case) if not isinstance(case, dict) else check_case(case)
    case_path = folder / "case.json"
    case_path.write_text(json.dumps(case))
    result_path = folder / "training.json"
    result_path.unlink(missing_ok=True)

    runner = build(folder)
    try:
        simulate(runner, folder, "vibrad.training",
                 {"VIBRAD_CASE": str(case_path), "VIBRAD_RESULT": str(result_path),
                  "VIBRAD_SEED": str(seed), "VIBRAD_ORDER": str(order), "VIBRAD_MAX_WORDS": str(max_words)})
    except SystemExit as error:
        raise RuntimeError(f"the training run in {folder} stopped with code {error.code}") from error
    if not result_path.exists():
        raise RuntimeError(f"the training run in {folder} wrote no result")
    result = json.loads(result_path.read_text())
    result["trace"] = [tuple(row) for row in result["trace"]]
    return result


@cocotb.test(skip=os.environ.get("VIBRAD_CASE") is None)
async def run_case(dut):
    case = load_case(os.environ["VIBRAD_CASE"])
    order = int(os.environ.get("VIBRAD_ORDER", 31))
    line = Line(case, seed=int(os.environ.get("VIBRAD_SEED", 1)), order=order)
    harness = Harness(dut, line)
    result = await harness.train(order=order, max_words=int(os.environ.get("VIBRAD_MAX_WORDS", MAX_WORDS)))
    Path(os.environ["VIBRAD_RESULT"]).write_text(json.dumps(result))
