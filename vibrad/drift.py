import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import First, ValueChange

from vibrad import training
from vibrad.training import (BIT_COUNT, CLEAR_COUNTS, CONTROL, ENABLE, ERROR_COUNT, MEASURING, PRBS31, ROUNDS,
                             Harness)

LEAD_WORDS = 16           # counts cleared this many words before the path starts
AFTER_WORDS = 32          # words after the path, so that its last words reach the checker


# SETTINGS HELD

def held(events, words):
    """Value of (word, value) events held at each word; a word before the first event takes its value."""
    events = sorted(events, key=lambda event: event[0])
    if not events:
        raise ValueError("no events")
    at = np.array([event[0] for event in events])
    values = np.array([event[1:] for event in events])
    index = np.clip(np.searchsorted(at, np.asarray(words), side="right") - 1, 0, None)
    return values[index]


def interval_settings(code_events, tap_events, first, last, edges, lag):
    """Settings (code, tap1, tap2) held in each interval between edges over words first .. last - 1.

    A tap change reaches the decisions a few words after the codes it goes with, so each word's
    code is paired with the taps held from lag words before it to lag words after it.
    """
    words = np.arange(first, last)
    interval = np.clip(np.searchsorted(edges, words, side="right") - 1, 0, len(edges) - 2)
    codes = held(code_events, words)[:, 0]
    rows = [np.column_stack([interval, codes, held(tap_events, words + shift)])
            for shift in (-lag, 0, lag)]
    rows = np.unique(np.concatenate(rows), axis=0)
    settings = [[] for _ in range(len(edges) - 1)]
    for j, code, tap1, tap2 in rows:
        settings[j].append((int(code), int(tap1), int(tap2)))
    return settings


def interval_margins(settings, margin_at):
    """Least margin of each interval, over its settings at both of its ends, and the setting that gives it.

    margin_at(i, setting) is the margin of a setting at edge i.
    """
    margins, worst = [], []
    for j, held_settings in enumerate(settings):
        if not held_settings:
            raise ValueError(f"interval {j} holds no setting")
        found = min((min(margin_at(j, s), margin_at(j + 1, s)), s) for s in held_settings)
        margins.append(found[0])
        worst.append(found[1])
    return np.array(margins), worst


# RAMP IN THE LOGIC

async def follow_taps(dut, harness, events):
    logic = dut.dut
    while True:
        await First(ValueChange(logic.tap1), ValueChange(logic.tap2))
        events.append((harness.words, training.signed3(int(logic.tap1.value) & 7),
                       training.signed3(int(logic.tap2.value) & 7)))


@cocotb.test(skip=os.environ.get("VIBRAD_RAMP") is None)
async def ramp(dut):
    plan = json.loads(Path(os.environ["VIBRAD_RAMP"]).read_text())
    result_path = Path(os.environ["VIBRAD_RESULT"])
    cases = [training.check_case(case) for case in plan["cases"]]
    line = training.PathLine(cases, plan["fractions"], seed=plan["seed"])
    harness = Harness(dut, line)

    # acquisition at the start conditions
    start = await harness.train(order=31)
    outcome = dict(start={key: start[key] for key in ("fs_code", "tap1", "tap2", "level", "cluster", "locked",
                                                      "state", "fail_cause", "words")})
    if not start["locked"]:
        result_path.write_text(json.dumps(outcome))
        return

    # the path, with the counts cleared just ahead of it
    tap_events = [(harness.words, start["tap1"], start["tap2"])]
    cocotb.start_soon(follow_taps(dut, harness, tap_events))
    first = line.start_path(plan["words"])
    await harness.run(words=max(0, first - LEAD_WORDS - harness.words))
    counted_from = harness.words
    await harness.write(CONTROL, ENABLE | PRBS31 | CLEAR_COUNTS)
    rounds_before = await harness.read(ROUNDS)
    polls_from = len(harness.polls)
    dropped = []

    def watch(h):
        if not h.locked or h.fail:
            dropped.append(h.words)
        return bool(dropped)

    await harness.run(words=first + plan["words"] + AFTER_WORDS - harness.words, until=watch)
    counted_to = harness.words
    errors = await harness.read(ERROR_COUNT)
    bits = await harness.read(BIT_COUNT)
    rounds_after = await harness.read(ROUNDS)
    end = await harness.result(0)
    polls = harness.polls[polls_from:]

    outcome.update(first=first, counted_from=counted_from, counted_to=counted_to, errors=errors, bits=bits,
                   rounds=(rounds_after & 0xFFFF) - (rounds_before & 0xFFFF),
                   rechoices=(rounds_after >> 16) - (rounds_before >> 16),
                   dropped=dropped[0] if dropped else None,
                   end={key: end[key] for key in ("fs_code", "tap1", "tap2", "level", "cluster", "state",
                                                  "fail_cause")},
                   polls=len(polls), measuring_polls=sum(1 for poll in polls if poll[2] & MEASURING),
                   code_events=harness.changes, tap_events=tap_events)
    result_path.write_text(json.dumps(outcome))
