import functools
import json
import os
import time
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from vibrad import training
from vibrad.training import (ACQUIRE_TIMEOUT, BIT_COUNT, CLEAR_COUNTS, CLUSTERS, CONTROL, ENABLE,
                             ERROR_COUNT, FAIL_CAUSE, FS_CODE, INVERT, ISI, LIMIT_TIMEOUT, LOCK_TIMEOUT, LOCKED,
                             MEASURING, PRBS31, PRBS_SYNC, RESTART, ROUND_SPACING, ROUNDS, SETTLE_WORDS, SIGNAL_TIMEOUT,
                             START_CODE, STATUS, SYNC_LOSSES, SYNC_LOST, TAPS, Harness, Line, PathLine)

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
OUTPUTS = ("word_clk", "data", "fs_code", "locked", "fail", "prdata", "pready", "pslverr")
EYE_SHARE = 0.8
CLEAN_WORDS = 256
TRACK_WORDS = 100000
CODE_SPAN = 2             # codes, since an LMS dither of one step either way is no limit cycle
ERRORS = 24
ERROR_SPACING = 97        # symbols, so that no word carries more than one error
DRIFT_WORDS = 100000
RECHOOSE_MARGIN_STEPS = 1   # vibrad_rx_logic's RechooseMarginSteps
ROUND_SPACING_WORDS = 16384  # and its RoundSpacingWords
GUARD = 1 / 4               # and h0 / 2^GuardLog2
AFTER_DRIFT_WORDS = ROUND_SPACING_WORDS + 8192   # a whole round starts and ends after the ramp
NOISE_MV = 2.5
NOISE_ROUNDS = 10
NOISE_SPACING_WORDS = 256
NOISE_WORDS = 80000         # bound on the noise case's length
LIMIT_PATH_WORDS = (40000, 20000, 20000)   # ramp to the limit case, hold there, ramp beyond the limit
LIMIT_AFTER_WORDS = 8192
LIMIT_HOLD_WORDS = 256      # longest stay at the top code, as the loop dithers onto it while it measures
RELEASE_OFFSETS_PS = (0, 1, 124, 250, 373, 375, 499, 700, 1125, 1750)   # 373 and 375 straddle a cap[0] edge by 1 ps
RELEASE_WORDS = 24
SWAP_WORDS = 64           # words run after each change of polarity


def record(name, **figures):
    path = os.environ.get("LOGIC_RECORD")
    if path:
        with open(path, "a") as stream:
            stream.write(json.dumps(dict(case=name, **figures), default=str) + "\n")


def case(function):
    """A bench case that records its CPU time and its outcome."""

    @functools.wraps(function)
    async def timed(dut):
        start = time.process_time()
        figures = {}
        try:
            await function(dut, figures)
        except BaseException as error:
            record(function.__name__, passed=False, cpu_s=round(time.process_time() - start, 2),
                   error=str(error).splitlines()[0] if str(error) else type(error).__name__, **figures)
            raise
        record(function.__name__, passed=True, cpu_s=round(time.process_time() - start, 2), **figures)

    return cocotb.test()(timed)


def load(name):
    path = CASES / f"{name}.json"
    if not path.exists():
        raise AssertionError(f"expected the case file {path.relative_to(ROOT)}, saw none")
    return training.load_case(path)


def check(failures, what, expected, seen):
    if expected != seen:
        failures.append(f"{what}: expected {expected}, saw {seen}")


async def trained(dut, name, figures, order=31, noise_mv=None, **options):
    """Train on a case from reset and check that it locked."""
    case_data = load(name)
    if noise_mv is not None:
        case_data = dict(case_data, noise_mv=noise_mv)
    harness = Harness(dut, Line(case_data, seed=1, order=order))
    result = await harness.train(order=order, **options)
    figures.update({key: result[key] for key in ("fs_code", "tap1", "tap2", "level", "cluster", "words",
                                                 "state", "fail_cause")})
    if not result["locked"]:
        raise AssertionError(f"{name}: expected LOCKED, saw {result['state']} (cause {result['fail_cause']}) "
                             f"after {result['words']} words at code {result['fs_code']}")

    # error-free data at the trained setting
    await harness.run(words=CLEAN_WORDS)
    errors = await harness.read(ERROR_COUNT)
    bits = await harness.read(BIT_COUNT)
    figures.update(errors_in_lock=errors, bits_in_lock=bits)
    if errors or bits < 16 * (CLEAN_WORDS - 16):
        raise AssertionError(f"{name}: expected no PRBS error in at least {16 * (CLEAN_WORDS - 16)} bits after lock, "
                             f"saw {errors} errors in {bits} bits")
    return case_data, harness, result


def home_codes(polls, from_word=0):
    """FS codes polled while the loop is home, since it visits the other clusters by design."""
    return [code for word, code, status, _ in polls if word >= from_word and not status & MEASURING]


def home_share(polls, from_word=0):
    """Share of the polls in LOCKED that find the loop settled on the tracked cluster."""
    locked = [status for word, _, status, _ in polls if word >= from_word and status & LOCKED]
    if not locked:
        return None
    return round(sum(not status & MEASURING for status in locked) / len(locked), 3)


def eye_check(case_data, result, figures):
    best = training.best_eye(case_data)
    got = training.eye(case_data, result["fs_code"], result["tap1"], result["tap2"])
    figures.update(eye_mv=round(got, 2), best_eye_mv=round(best["eye_mv"], 2),
                   best=(best["fs_code"], best["tap1"], best["tap2"]))
    if best["eye_mv"] <= 0:
        raise AssertionError(f"expected an open reference eye, saw {best['eye_mv']:.1f} mV at code "
                             f"{best['fs_code']} with taps {best['tap1']}, {best['tap2']}")
    if got < EYE_SHARE * best["eye_mv"]:
        raise AssertionError(
            f"expected an eye of at least {EYE_SHARE * best['eye_mv']:.1f} mV (80 % of {best['eye_mv']:.1f} mV at "
            f"code {best['fs_code']}, taps {best['tap1']}, {best['tap2']}), saw {got:.1f} mV at code "
            f"{result['fs_code']}, taps {result['tap1']}, {result['tap2']}")


# RESET

@case
async def reset(dut, figures):
    unknown = set()

    def sample():
        for name in OUTPUTS:
            text = str(getattr(dut, name).value)
            for bit, level in enumerate(reversed(text)):
                if level not in "01":
                    unknown.add(f"{name}[{bit}]" if len(text) > 1 else name)

    # rst_n falls from unknown at time 0, with every input known
    dut.rst_n.value = 0
    for _ in range(32):
        await Timer(250, "ps")
        sample()
    dut.rst_n.value = 1
    for _ in range(64):
        await RisingEdge(dut.frame)
        await Timer(600, "ps")
        sample()

    figures["reset_unknowns"] = len(unknown)
    if unknown:
        raise AssertionError(f"expected no unknown output bit, saw {len(unknown)}: {', '.join(sorted(unknown))}")


# REGISTERS

RESET_VALUES = {
    CONTROL: 0x1, FAIL_CAUSE: 0x0, FS_CODE: 31, TAPS: 0x300, CLUSTERS: 0x0, ERROR_COUNT: 0x0, BIT_COUNT: 0x0,
    SETTLE_WORDS: 25000, SIGNAL_TIMEOUT: 4096, ACQUIRE_TIMEOUT: 65536, LIMIT_TIMEOUT: 4096,
    LOCK_TIMEOUT: 4096, START_CODE: 31, ISI: 0x0, ROUNDS: 0x0, ROUND_SPACING: ROUND_SPACING_WORDS,
    SYNC_LOSSES: 0x0,
}
WRITABLE = {SETTLE_WORDS: 0xFFFFFFFF, SIGNAL_TIMEOUT: 0xFFFFFFFF, ACQUIRE_TIMEOUT: 0xFFFFFFFF,
            LIMIT_TIMEOUT: 0xFFFFFFFF, LOCK_TIMEOUT: 0xFFFFFFFF, START_CODE: 0x3F, ROUND_SPACING: 0xFFFFFFFF}


@case
async def registers(dut, figures):
    harness = Harness(dut, Line(load("synthetic_no_signal")))
    failures = []
    await harness.reset()
    harness.feeder = cocotb.start_soon(harness.feed())

    # reset values
    for address, value in RESET_VALUES.items():
        check(failures, f"reset value of {address:#04x}", hex(value), hex(await harness.read(address)))
    check(failures, "STATUS after reset (SETTLE)", hex(0x1), hex(await harness.read(STATUS)))
    check(failures, "fs_code port after reset", 31, harness.code)

    # write and read back
    await harness.write(CONTROL, 0)
    for address, mask in WRITABLE.items():
        for pattern in (0xFFFFFFFF, 0x5A5A5A5A, 0x00A5A5A5 & mask or 1):
            await harness.write(address, pattern)
            check(failures, f"{address:#04x} after writing {pattern:#x}", hex(pattern & mask),
                  hex(await harness.read(address)))
    await harness.write(CONTROL, 0x1F)
    check(failures, "CONTROL after writing 0x1f (restart and clear_counts read 0)", hex(0x7),
          hex(await harness.read(CONTROL)))

    # start code reaches the ladder in RESET
    await harness.write(CONTROL, 0)
    await harness.write(START_CODE, 17)
    await harness.run(words=8)
    check(failures, "fs_code port in RESET after START_CODE = 17", 17, harness.code)
    check(failures, "STATUS with enable low (RESET)", hex(0x0), hex(await harness.read(STATUS)))

    # slave errors
    _, error = await harness.access(STATUS, 0x1)
    check(failures, "pslverr on a write to STATUS", 1, error)
    _, error = await harness.access(0x80)
    check(failures, "pslverr on a read of 0x80", 1, error)
    _, error = await harness.access(0x80, 0x1)
    check(failures, "pslverr on a write to 0x80", 1, error)
    _, error = await harness.access(CONTROL)
    check(failures, "pslverr on a read of CONTROL", 0, error)
    await Timer(1, "ns")
    check(failures, "prdata between transfers", 0, int(dut.prdata.value))

    figures["mismatches"] = len(failures)
    if failures:
        raise AssertionError("; ".join(failures))


# TRAINING AT EACH CORNER

def corner_case(corner):
    async def train_corner(dut, figures):
        case_data, _, result = await trained(dut, f"pulse_{corner}", figures)
        eye_check(case_data, result, figures)

    train_corner.__name__ = train_corner.__qualname__ = f"train_{corner}"
    return case(train_corner)


for _corner in CORNERS:
    globals()[f"train_{_corner}"] = corner_case(_corner)


# DESIGN REVIEW CASES

@case
async def taps_at_quarter_h1(dut, figures):
    case_data, _, result = await trained(dut, "synthetic_dr1", figures)
    if (result["tap1"], result["tap2"]) != (1, 0):
        raise AssertionError(f"h1/h0 = 0.25: expected taps 1, 0, saw {result['tap1']}, {result['tap2']} "
                             f"at code {result['fs_code']}")
    eye_check(case_data, result, figures)


@case
async def tracking_without_limit_cycle(dut, figures):
    case_data, harness, result = await trained(dut, "synthetic_dr2", figures)
    start = harness.words
    mark = len(harness.trace)
    first_poll = len(harness.polls)
    rounded = result["rounded_at"]
    dropped = []

    def watch(h):
        if not h.locked or h.fail:
            dropped.append(h.words)
        return bool(dropped)

    await harness.run(words=TRACK_WORDS, until=watch)
    end = await harness.result(0)
    rounds = await harness.read(ROUNDS)

    home = home_codes(harness.polls[first_poll:])
    changes = len(harness.codes_since(start)) - 1
    figures.update(tracked_words=harness.words - start, rounds=rounds & 0xFFFF, rechoices=rounds >> 16,
                   home_share=home_share(harness.polls[first_poll:]), home_polls=len(home),
                   home_code_min=min(home, default=None),
                   home_code_max=max(home, default=None), code_changes=changes,
                   taps_after=(end["tap1"], end["tap2"]))

    failures = []
    if dropped:
        failures.append(f"expected LOCKED for {TRACK_WORDS} words, saw it drop after {dropped[0] - start} words "
                        f"({end['state']}, cause {end['fail_cause']})")
    check(failures, "taps after tracking", (result["tap1"], result["tap2"]), (end["tap1"], end["tap2"]))
    check(failures, "cluster and level after tracking", (result["cluster"], result["level"]),
          (end["cluster"], end["level"]))
    check(failures, "code at which the taps were chosen", rounded, end["rounded_at"])
    check(failures, "re-choices", 0, rounds >> 16)
    if rounds & 0xFFFF < 2:
        failures.append(f"expected at least 2 measurement rounds in {TRACK_WORDS} words, saw {rounds & 0xFFFF}")
    if not home:
        failures.append("expected polls with the loop home, saw none")
    elif max(home) - min(home) > CODE_SPAN:
        failures.append(f"expected the home FS code within {CODE_SPAN} codes over {len(home)} polls, saw "
                        f"{min(home)} to {max(home)}")
    retaps = [row for row in harness.trace[mark:] if row[2:] != (result["tap1"], result["tap2"])]
    if retaps:
        failures.append(f"expected no tap change in tracking, saw {retaps[:4]}")
    if failures:
        raise AssertionError("; ".join(failures))
    eye_check(case_data, end, figures)


# TRACKING WITH NOISE

def rounding(case_data, code, tap1, tap2):
    h = training.padded_cursors(case_data)[case_data["main"]:case_data["main"] + 3]
    lsb = case_data["lsb_mv"][code]
    return abs(h[1] - tap1 * lsb) + abs(h[2] - tap2 * lsb)


@case
async def noise_tracking_ff_hot(dut, figures):
    """Rounds on the ff_hot case with noise on the sampled values, with no PRBS error."""
    case_data, harness, _ = await trained(dut, "pulse_ff_hot", figures, noise_mv=NOISE_MV)
    figures.update(noise_mv=NOISE_MV, round_spacing=NOISE_SPACING_WORDS)
    start = harness.words
    first_poll = len(harness.polls)
    dropped = []

    def watch(h):
        if not h.locked or h.fail:
            dropped.append(h.words)
        return bool(dropped)

    # Rounds nearly back to back, so that the case spends most of its words at the visited
    # settings and ten rounds take about 43000 words rather than 200000 at the default spacing.
    await harness.write(ROUND_SPACING, NOISE_SPACING_WORDS)
    rounds = 0
    while not dropped and rounds & 0xFFFF < NOISE_ROUNDS and harness.words - start < NOISE_WORDS:
        await harness.run(words=2048, until=watch)
        rounds = await harness.read(ROUNDS)
    end = await harness.result(harness.words - start)
    errors = await harness.read(ERROR_COUNT)
    bits = await harness.read(BIT_COUNT)

    # every setting polled in LOCKED, its rounding against the guard with a code of dither
    h0 = training.padded_cursors(case_data)[case_data["main"]]
    held = set()
    for _, code, status, value in harness.polls[first_poll:]:
        if status & LOCKED:
            taps = training.unpack_taps(value)
            held.add((code, taps["tap1"], taps["tap2"]))
    figures.update(tracked_words=harness.words - start, rounds=rounds & 0xFFFF, rechoices=rounds >> 16,
                   errors=errors, bits=bits, home_share=home_share(harness.polls[first_poll:]),
                   codes_held=sorted({setting[0] for setting in held}))

    failures = []
    if held:
        worst = max(held, key=lambda setting: rounding(case_data, *setting))
        step = case_data["lsb_mv"][worst[0]] / (worst[0] + 1)
        allowed = GUARD * h0 + (abs(worst[1]) + abs(worst[2])) * step
        figures.update(worst_held=worst, worst_rounding_mv=round(rounding(case_data, *worst), 2),
                       allowed_rounding_mv=round(allowed, 2))
        if rounding(case_data, *worst) > allowed:
            failures.append(f"expected every polled setting's rounding within {allowed:.2f} mV (h0/4 and a code), "
                            f"saw {rounding(case_data, *worst):.2f} mV at code {worst[0]} with taps {worst[1]}, "
                            f"{worst[2]}")
    else:
        failures.append("expected polls in LOCKED, saw none")
    if dropped:
        failures.append(f"expected LOCKED through the rounds, saw it drop after {dropped[0] - start} words "
                        f"({end['state']}, cause {end['fail_cause']})")
    if rounds & 0xFFFF < NOISE_ROUNDS:
        failures.append(f"expected at least {NOISE_ROUNDS} rounds within {NOISE_WORDS} words, saw {rounds & 0xFFFF}")
    check(failures, f"PRBS errors with {NOISE_MV} mV rms of noise", 0, errors)
    if bits < 16 * (harness.words - start):
        failures.append(f"expected at least {16 * (harness.words - start)} bits compared, saw {bits}")
    if failures:
        raise AssertionError("; ".join(failures))


# DRIFT OF THE ISI

async def drift(dut, figures, cold, hot):
    """Lock on the cold case, move the cursors to the hot case over DRIFT_WORDS, then train afresh on it."""
    hot_case = load(f"pulse_{hot}")
    case_data, harness, result = await trained(dut, f"pulse_{cold}", figures)
    figures.clear()
    figures.update(cold_setting=(result["fs_code"], result["tap1"], result["tap2"], result["cluster"],
                                 result["level"]))
    line = harness.line
    first = line.start_ramp(hot_case, DRIFT_WORDS)
    await harness.write(CONTROL, ENABLE | PRBS31 | CLEAR_COUNTS)
    before = await harness.read(ERROR_COUNT)
    dropped = []

    def watch(h):
        if not h.locked or h.fail:
            dropped.append(h.words)
        return bool(dropped)

    await harness.run(words=first + DRIFT_WORDS + AFTER_DRIFT_WORDS - harness.words, until=watch)
    end = await harness.result(0)
    errors = await harness.read(ERROR_COUNT)
    bits = await harness.read(BIT_COUNT)
    rounds = await harness.read(ROUNDS)

    home = home_codes(harness.polls, first + DRIFT_WORDS)
    failures = []
    if home:
        end["fs_code"] = home[-1]
    else:
        failures.append("expected polls with the loop home after the drift, saw none")
    figures.update(drift_words=DRIFT_WORDS, ramp_first_word=first, errors=errors, bits=bits,
                   rounds=rounds & 0xFFFF, rechoices=rounds >> 16, home_share=home_share(harness.polls, first),
                   home_polls_after=len(home),
                   end_setting=(end["fs_code"], end["tap1"], end["tap2"], end["cluster"], end["level"]))

    if dropped:
        failures.append(f"expected LOCKED through the drift, saw it drop after {dropped[0] - first} words of it "
                        f"({end['state']}, cause {end['fail_cause']})")
    check(failures, "PRBS errors over the drift", 0, errors - before)
    if bits < 16 * (DRIFT_WORDS + AFTER_DRIFT_WORDS):
        failures.append(f"expected at least {16 * (DRIFT_WORDS + AFTER_DRIFT_WORDS)} bits compared, saw {bits}")

    # a fresh training on the hot case, on the same line
    await harness.write(CONTROL, ENABLE | PRBS31 | RESTART)
    await harness.run(words=4)
    start = harness.words
    await harness.run(training.MAX_WORDS, until=lambda h: h.locked or h.fail)
    fresh = await harness.result(harness.words - start)
    figures.update(fresh_setting=(fresh["fs_code"], fresh["tap1"], fresh["tap2"], fresh["cluster"], fresh["level"]))
    if not fresh["locked"]:
        failures.append(f"expected the fresh training on {hot} to lock, saw {fresh['state']}")
    end_rounding = rounding(hot_case, end["fs_code"], end["tap1"], end["tap2"])
    fresh_rounding = rounding(hot_case, fresh["fs_code"], fresh["tap1"], fresh["tap2"])
    step = hot_case["lsb_mv"][fresh["fs_code"]] / (fresh["fs_code"] + 1)
    tolerance = (abs(fresh["tap1"]) + abs(fresh["tap2"]) + RECHOOSE_MARGIN_STEPS) * step
    figures.update(end_rounding_mv=round(end_rounding, 2), fresh_rounding_mv=round(fresh_rounding, 2),
                   tolerance_mv=round(tolerance, 2),
                   end_eye_mv=round(training.eye(hot_case, end["fs_code"], end["tap1"], end["tap2"]), 2),
                   fresh_eye_mv=round(training.eye(hot_case, fresh["fs_code"], fresh["tap1"], fresh["tap2"]), 2))

    # both loops dither by a code, and a re-choice needs a gain of RechooseMarginSteps
    same = ((end["tap1"], end["tap2"]) == (fresh["tap1"], fresh["tap2"])
            and abs(end["fs_code"] - fresh["fs_code"]) <= 1)
    if not same and end_rounding > fresh_rounding + tolerance:
        failures.append(f"expected taps {fresh['tap1']}, {fresh['tap2']} within a code of {fresh['fs_code']} as a "
                        f"fresh training finds, or a rounding within {tolerance:.2f} mV of its "
                        f"{fresh_rounding:.2f} mV, saw {end['fs_code']}, {end['tap1']}, {end['tap2']} with "
                        f"{end_rounding:.2f} mV")
    if failures:
        raise AssertionError("; ".join(failures))


@case
async def drift_ff(dut, figures):
    await drift(dut, figures, "ff_cold", "ff_hot")


@case
async def drift_ss(dut, figures):
    await drift(dut, figures, "ss_cold", "ss_hot")


# RE-CHOICE AT THE CODE LIMIT

def limit_cases():
    """Cursors that take clusters 0 and 1 from 3 LSB at code 55 to code 62.7, then past code 63.

    Cluster 2 and 3 stay near 105 mV, so the trained setting (cluster 2 or 3 on 2 LSB with taps 1
    and 0) keeps its rounding within h0 / 4 at the hold, where clusters 0 and 1 on 3 LSB with
    taps 1 and 0 leave the least rounding of all at code 63.
    """
    base = load("synthetic_dr2")
    lsb = np.asarray(base["lsb_mv"], dtype=float)
    top = 3 * np.interp(62.7, np.arange(len(lsb)), lsb)
    beyond = 3 * 1.05 * lsb[-1]
    cursors = ([195.0, 63.0], [(top + 105.0) / 2, (top - 105.0) / 2], [(beyond + 105.0) / 2, (beyond - 105.0) / 2])
    return [dict(base, cursors_mv=[round(value, 3) for value in pair]) for pair in cursors]


@case
async def rechoice_at_code_limit(dut, figures):
    """Rounds held off while h1/h0 rises to 0.48, then one round there and a drift past the top code."""
    start_case, limit_case, beyond_case = limit_cases()
    line = PathLine([start_case, limit_case, limit_case, beyond_case], [0.0, 0.4, 0.8, 1.0], seed=1)
    harness = Harness(dut, line)
    result = await harness.train()
    figures.update({key: result[key] for key in ("fs_code", "tap1", "tap2", "level", "cluster", "words")})
    if not result["locked"]:
        raise AssertionError(f"expected LOCKED on the start case, saw {result['state']} (cause "
                             f"{result['fail_cause']}) at code {result['fs_code']}")
    dropped = []

    def watch(h):
        if not h.locked or h.fail:
            dropped.append(h.words)
        return bool(dropped)

    # the first round ends at the trained setting, and no round runs on the ramp
    await harness.write(ROUND_SPACING, 0xFFFFFFFF)
    first_round = 0
    while not dropped and not first_round & 0xFFFF and harness.words < result["words"] + 20000:
        await harness.run(words=256, until=watch)
        first_round = await harness.read(ROUNDS)
    ramp, hold, beyond = LIMIT_PATH_WORDS
    first = line.start_path(sum(LIMIT_PATH_WORDS))
    await harness.run(words=first + ramp - harness.words, until=watch)

    # one round at the limit case
    await harness.write(ROUND_SPACING, NOISE_SPACING_WORDS)
    rounds = first_round
    while not dropped and (rounds & 0xFFFF) == (first_round & 0xFFFF) and harness.words < first + ramp + hold:
        await harness.run(words=256, until=watch)
        rounds = await harness.read(ROUNDS)
    held = await harness.result(0)
    held_round = harness.words - first - ramp
    await harness.write(ROUND_SPACING, ROUND_SPACING_WORDS)
    await harness.run(words=first + sum(LIMIT_PATH_WORDS) + LIMIT_AFTER_WORDS - harness.words, until=watch)
    end = await harness.result(0)
    rounds = await harness.read(ROUNDS)
    errors = await harness.read(ERROR_COUNT)

    # time spent at the top code, from the record of code changes
    changes = harness.codes_since(first)
    stays = [(changes[i + 1][0] if i + 1 < len(changes) else harness.words) - word
             for i, (word, code) in enumerate(changes) if code == 63]
    home = home_codes(harness.polls, first)
    figures.clear()
    figures.update(trained=(result["fs_code"], result["tap1"], result["tap2"], result["cluster"], result["level"]),
                   round_at_limit_words=held_round,
                   after_round=(held["tap1"], held["tap2"], held["cluster"], held["level"]),
                   end_setting=(end["tap1"], end["tap2"], end["cluster"], end["level"]),
                   rounds=rounds & 0xFFFF, rechoices=rounds >> 16, errors=errors,
                   visits_to_63=len(stays), longest_at_63_words=max(stays, default=0),
                   home_code_max=max(home, default=None), state=end["state"], fail_cause=end["fail_cause"])

    failures = []
    if (rounds & 0xFFFF) <= (first_round & 0xFFFF) or held_round > hold:
        failures.append(f"expected a round within the {hold} words at the limit case, saw none")
    if dropped:
        failures.append(f"expected LOCKED through the ramps, saw it drop {dropped[0] - first} words into them "
                        f"({end['state']}, cause {end['fail_cause']})")
    if max(stays, default=0) > LIMIT_HOLD_WORDS:
        failures.append(f"expected the FS code at 63 for at most {LIMIT_HOLD_WORDS} words at a time, saw "
                        f"{max(stays)} words")
    if home and max(home) >= 63:
        failures.append(f"expected the home FS code below 63, saw {max(home)}")
    check(failures, "PRBS errors over the ramps", 0, errors)
    if failures:
        raise AssertionError("; ".join(failures))


# RESET RELEASE

@case
async def reset_release(dut, figures):
    """Words out after reset release at several instants against the capture clocks."""
    rng = np.random.default_rng(7)
    line = Line(load("synthetic_clean"), bits=rng.integers(0, 2, 1 << 20).astype(np.uint8))
    harness = Harness(dut, line)
    await harness.reset()
    harness.feeder = cocotb.start_soon(harness.feed())
    await harness.write(CONTROL, 0)
    failures = []
    latencies, alignments = set(), set()

    for offset in RELEASE_OFFSETS_PS:
        dut.rst_n.value = 0
        for _ in range(4):
            await RisingEdge(dut.frame)
        await Timer(offset + 1, "ps")
        dut.rst_n.value = 1
        released = cocotb.utils.get_sim_time("ps")

        # second rising edge of cap[0] after the release, where its synchroniser lets go
        period = 500
        first_edge = 250 + period * ((int(released) - 250) // period + 1)
        edge_index = (first_edge + period - 250) // period

        words = []
        for _ in range(RELEASE_WORDS):
            await FallingEdge(dut.word_clk)
            words.append(training.resolved(dut.data, "data"))
        leading = next((i for i, w in enumerate(words) if w), len(words))
        if leading == len(words):
            failures.append(f"release at +{offset} ps: expected data, saw only zero words")
            continue

        # the output symbols must be the sent ones, in order, from the first word on
        stream = np.array([(w >> b) & 1 for w in words[leading:] for b in range(16)], dtype=np.uint8)
        sent = line.sent(0, 16 * line.word)
        hits = [p for p in range(0, len(sent) - len(stream) + 1, 4) if np.array_equal(sent[p:p + len(stream)], stream)]
        if len(hits) != 1:
            failures.append(f"release at +{offset} ps: expected the {len(stream)} symbols after {leading} zero words "
                            f"once in what was sent, on a sub-ADC 0 symbol, saw {len(hits)} places")
            continue
        latencies.add(leading)
        alignments.add(hits[0] // 4 - edge_index)

    figures.update(releases=len(RELEASE_OFFSETS_PS), zero_words=sorted(latencies),
                   alignment_spread=max(alignments) - min(alignments) if alignments else None)
    if len(latencies) > 1:
        failures.append(f"expected the same number of zero words after every release, saw {sorted(latencies)}")
    if len(alignments) > 1:
        failures.append(f"expected the first word to start at the same cap[0] edge after every release, saw "
                        f"offsets {sorted(alignments)}")
    if failures:
        raise AssertionError("; ".join(failures))


# CALIBRATION THAT CANNOT SUCCEED

async def failing(dut, name, cause, figures, code=None):
    harness = Harness(dut, Line(load(name), seed=1))
    result = await harness.train()
    figures.update(state=result["state"], fail_cause=result["fail_cause"], words=result["words"],
                   fs_code=result["fs_code"])
    if not result["fail"] or result["fail_cause"] != cause:
        raise AssertionError(f"{name}: expected FAIL with cause '{cause}', saw {result['state']} with cause "
                             f"'{result['fail_cause']}' after {result['words']} words at code {result['fs_code']}")
    failures = []
    check(failures, "fail port", 1, int(dut.fail.value))
    check(failures, "locked port", 0, int(dut.locked.value))
    if code is not None:
        check(failures, "FS code at the failure", code, result["fs_code"])

    # restart leaves FAIL
    await harness.write(CONTROL, ENABLE | PRBS31 | RESTART)
    await harness.run(words=4)
    state = training.state_name(await harness.read(STATUS))
    if state not in ("SETTLE", "ACQUIRE"):
        failures.append(f"expected SETTLE or ACQUIRE after restart, saw {state}")
    check(failures, "fail port after restart", 0, harness.fail)
    if failures:
        raise AssertionError("; ".join(failures))


@case
async def fail_no_signal(dut, figures):
    await failing(dut, "synthetic_no_signal", "no signal", figures)


@case
async def fail_dac_limit(dut, figures):
    # every cluster sits above 3 LSB at the top code, so the loop must stop there
    await failing(dut, "synthetic_dac_limit", "DAC at a limit", figures, code=63)


# PRBS31 ERRORS

@case
async def prbs31_errors(dut, figures):
    case_data, harness, result = await trained(dut, "synthetic_clean", figures)
    line = harness.line
    await harness.write(CONTROL, ENABLE | PRBS31 | CLEAR_COUNTS)
    await harness.run(words=8)
    before = await harness.read(ERROR_COUNT)

    # whole-code errors, and single bubbles that the decoder must correct
    first = (line.word + 16) * training.WORD
    flips = [first + i * ERROR_SPACING for i in range(ERRORS)]
    bubbles = [n + ERROR_SPACING // 2 for n in flips]
    line.flips.update(flips)
    line.bubbles.update(bubbles)
    bubbled_before = harness.bubbled()
    last = bubbles[-1] // training.WORD + 32
    await harness.run(words=last - harness.words)
    bubbled = harness.bubbled() - bubbled_before
    errors = await harness.read(ERROR_COUNT)
    bits = await harness.read(BIT_COUNT)

    # in lock the checker predicts from its own state, so each wrong bit counts once
    expected = len(flips)
    figures.update(injected=ERRORS, bubbles=bubbled, expected_errors=expected, counted_errors=errors,
                   errors_before=before, bits=bits)
    failures = []
    check(failures, "taps on a pulse with no ISI", (0, 0), (result["tap1"], result["tap2"]))
    if not bubbled:
        failures.append(f"expected some of the {len(bubbles)} bubbles to be clear of the thresholds, saw none")
    check(failures, "errors counted before injection", 0, before)
    check(failures, f"errors counted for {ERRORS} whole-code errors and {len(bubbles)} bubbles", expected, errors)
    if not harness.locked:
        failures.append("expected LOCKED through the injected errors, saw it drop")
    if failures:
        raise AssertionError("; ".join(failures))


# PRBS SYNC LOSS

async def polarity_swap(dut, order, figures):
    """Lock, swap the polarity into the checker, restore it, then clear the counts."""
    control = ENABLE | (PRBS31 if order == 31 else 0)
    _, harness, _ = await trained(dut, "synthetic_clean", figures, order=order)
    figures.clear()
    failures = []

    async def sync_state():
        status = await harness.read(STATUS)
        return (bool(status & PRBS_SYNC), bool(status & SYNC_LOST), await harness.read(SYNC_LOSSES),
                await harness.read(ERROR_COUNT), await harness.read(BIT_COUNT))

    # clean run
    sync, lost, losses, errors_before, bits_before = await sync_state()
    figures.update(clean=(int(lost), losses))
    check(failures, "sync in lock", True, sync)
    check(failures, "STATUS.sync_lost and SYNC_LOSSES on a clean run", (False, 0), (lost, losses))

    # inverted
    await harness.write(CONTROL, control | INVERT)
    await harness.run(words=SWAP_WORDS)
    sync, lost, losses, errors, bits = await sync_state()
    figures.update(swapped=(int(lost), losses), errors_at_swap=errors - errors_before,
                   bits_at_swap=bits - bits_before)
    check(failures, "sync with the polarity swapped", False, sync)
    check(failures, "STATUS.sync_lost with the polarity swapped", True, lost)
    if losses < 1:
        failures.append(f"expected SYNC_LOSSES of at least 1 with the polarity swapped, saw {losses}")
    if not harness.locked:
        failures.append("expected LOCKED with the polarity swapped, saw it drop")

    # restored, and the flag holds
    await harness.write(CONTROL, control)
    await harness.run(words=SWAP_WORDS)
    sync, lost, held, _, _ = await sync_state()
    figures.update(restored=(int(lost), held))
    check(failures, "sync with the polarity restored", True, sync)
    check(failures, "STATUS.sync_lost and SYNC_LOSSES with the polarity restored", (True, losses), (lost, held))

    # cleared
    await harness.write(CONTROL, control | CLEAR_COUNTS)
    await harness.run(words=SWAP_WORDS)
    sync, lost, losses, errors, bits = await sync_state()
    figures.update(cleared=(int(lost), losses), errors_after_clear=errors, bits_after_clear=bits)
    check(failures, "STATUS.sync_lost and SYNC_LOSSES after clear_counts", (False, 0), (lost, losses))
    check(failures, "errors after clear_counts", 0, errors)
    if bits < 16 * (SWAP_WORDS - 16):
        failures.append(f"expected at least {16 * (SWAP_WORDS - 16)} bits compared after clear_counts, saw {bits}")
    if failures:
        raise AssertionError(f"PRBS{order}: " + "; ".join(failures))


@case
async def sync_loss_prbs7(dut, figures):
    await polarity_swap(dut, 7, figures)


@case
async def sync_loss_prbs31(dut, figures):
    await polarity_swap(dut, 31, figures)
