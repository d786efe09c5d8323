import json

import numpy as np
import pytest

from vibrad import training
from vibrad.training import CaseError, Line, best_eye, check_case, eye, load_case, prbs, unpack_taps


def make_case(cursors, main=0, tail=0.0, lsb=None, offsets=None, noise=0.0):
    return check_case({
        "generator": "tests/test_training.py", "corner": "test", "ui_ps": 125, "phase_ps": 0.0,
        "cursors_mv": list(cursors), "main": main, "tail_mv": tail,
        "lsb_mv": list(lsb if lsb is not None else (np.arange(64) + 1) * 1.5625),
        "offsets_mv": offsets if offsets is not None else [[0.0] * 7 for _ in range(4)],
        "noise_mv": noise,
    })


def decode(word):
    """Thermometer bits [symbol][threshold] of a packed word."""
    return np.array([[(word >> (7 * s + j)) & 1 for j in range(7)] for s in range(16)])


# CASE FILE

def test_missing_key_fails(tmp_path):
    case = make_case([100.0])
    del case["lsb_mv"]
    path = tmp_path / "case.json"
    path.write_text(json.dumps(case))
    with pytest.raises(CaseError, match="lsb_mv"):
        load_case(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "case.json"
    path.write_text('{"cursors_mv": [1, 2')
    with pytest.raises(CaseError):
        load_case(path)
    with pytest.raises(CaseError):
        load_case(tmp_path / "absent.json")


def test_wrong_shapes_fail():
    with pytest.raises(CaseError, match="offsets_mv"):
        make_case([100.0], offsets=[[0.0] * 6 for _ in range(4)])
    with pytest.raises(CaseError, match="lsb_mv"):
        make_case([100.0], lsb=[10.0] * 63)
    with pytest.raises(CaseError, match="main"):
        make_case([100.0, 20.0], main=2)
    with pytest.raises(CaseError, match="finite"):
        make_case([100.0, float("nan")])


# EYE

def test_eye_known_answer():
    # h0 100, h1 30, h2 -10, precursor 5, tail 3; LSB 20 at code 9
    offsets = [[0.0] * 7 for _ in range(4)]
    offsets[2][4] = -4.0      # used by taps (1, 0) and (2, -1)
    offsets[1][1] = 9.0       # used by taps (1, 1) alone
    lsb = [20.0 if code == 9 else 1.0 + code for code in range(64)]
    case = make_case([5.0, 100.0, 30.0, -10.0], main=1, tail=3.0, lsb=lsb, offsets=offsets)
    assert eye(case, 9, 1, 0) == pytest.approx(100 - 10 - 10 - 8 - 4)
    assert eye(case, 9, 0, 0) == pytest.approx(100 - 30 - 10 - 8 - 0)
    assert eye(case, 9, -1, 0) == pytest.approx(100 - 50 - 10 - 8 - 4)
    assert eye(case, 9, 2, -1) == pytest.approx(100 - 10 - 10 - 8 - 4)
    assert eye(case, 9, 1, 1) == pytest.approx(100 - 10 - 30 - 8 - 9)


def test_eye_takes_the_worst_offset_in_either_order():
    for first, second in ((3.0, 7.0), (7.0, 3.0)):
        offsets = [[0.0] * 7 for _ in range(4)]
        offsets[0][2] = first
        offsets[3][4] = -second
        case = make_case([100.0, 20.0], offsets=offsets)
        assert eye(case, 15, 1, 0) == pytest.approx(100 - abs(20 - 25) - 7.0)


def test_best_eye_finds_the_exact_tap():
    # h1/h0 = 0.25: the cluster h0 - h1 on 3 LSB makes the tap exactly 1 LSB
    case = make_case([120.0, 30.0])
    best = best_eye(case)
    assert (best["tap1"], best["tap2"]) == (1, 0)
    assert case["lsb_mv"][best["fs_code"]] == pytest.approx(30.0, abs=1.6)
    mirrored = best_eye(make_case([120.0, -30.0]))
    assert (mirrored["tap1"], mirrored["tap2"]) == (-1, 0)


# LINE

def test_line_levels_follow_the_cursors():
    bits = np.random.default_rng(3).integers(0, 2, 4000).astype(np.uint8)
    case = make_case([-8.0, 100.0, 40.0, -20.0], main=1, tail=16.0)
    line = Line(case, bits=bits)
    words = [decode(line.next_word(31)) for _ in range(20)]
    d = 2.0 * line.sent(-line.last - 16, 20 * 16 + line.last + 17).astype(float) - 1.0
    history = line.last + 16
    for n in range(16, 300):
        i = n + history
        y = -8 * d[i + 1] + 100 * d[i] + 40 * d[i - 1] - 20 * d[i - 2] + 16 * d[i - 18:i - 2].mean()
        expected = [y > (j - 3) * case["lsb_mv"][31] for j in range(7)]
        assert list(words[n // 16][n % 16]) == expected, n


def test_line_offsets_belong_to_one_subadc():
    offsets = [[0.0] * 7 for _ in range(4)]
    offsets[2][3] = 150.0
    case = make_case([100.0], offsets=offsets)
    line = Line(case, bits=np.ones(64, dtype=np.uint8))
    codes = decode(line.next_word(31))
    assert [codes[s][3] for s in range(16)] == [0 if s % 4 == 2 else 1 for s in range(16)]


def test_line_noise_is_seeded():
    case = make_case([0.0], noise=1.5)
    first = [Line(case, seed=4).next_word(0) for _ in range(2)]
    assert first[0] == first[1]
    assert Line(case, seed=5).next_word(0) != first[0]


def test_flips_and_bubbles():
    case = make_case([100.0])
    line = Line(case, bits=np.ones(64, dtype=np.uint8))
    line.flips.add(5)
    line.bubbles.add(9)
    codes = decode(line.next_word(20))
    assert list(codes[5]) == [0] * 7
    assert list(codes[9]) == [1, 1, 1, 0, 1, 1, 1]
    assert list(codes[4]) == [1] * 7
    assert line.bubbled == [9]


def bits_at(packed, code):
    """Thermometer bits [symbol][threshold] that logic_tb makes from packed limits at a code."""
    limits = np.array([[(value >> (7 * j)) & 127 for j in range(7)] for value in packed.tolist()])
    return np.where(np.arange(7) < 3, code >= limits, code < limits).astype(int)


def test_chunk_limits_known_answer():
    case = make_case([100.0])
    bits = np.array([1, 0] * 32, dtype=np.uint8)
    packed = Line(case, bits=bits).chunk(2)
    high = [(packed[0] >> (7 * j)) & 127 for j in range(7)]
    low = [(packed[1] >> (7 * j)) & 127 for j in range(7)]
    # +100 mV is above j LSB for (c + 1) 1.5625 j < 100
    assert high == [0, 0, 0, 64, 63, 31, 21]
    # -100 mV is above -j LSB from (c + 1) 1.5625 j > 100 on
    assert low == [21, 32, 64, 0, 0, 0, 0]


def test_chunk_matches_the_word_reference_at_every_code():
    offsets = [[0.5 * (j - 3) + k for j in range(7)] for k in range(4)]
    case = make_case([-8.0, 100.0, 40.0, -20.0], main=1, tail=16.0, offsets=offsets, noise=30.0)
    packed = Line(case, seed=3).chunk(8)
    for code in (0, 17, 31, 63):
        reference = Line(case, seed=3)
        words = [decode(reference.next_word(code)) for _ in range(8)]
        assert np.array_equal(bits_at(packed, code), np.concatenate(words)), code


def test_chunk_flips_and_bubbles():
    case = make_case([100.0])
    line = Line(case, bits=np.ones(64, dtype=np.uint8))
    line.flips.add(5)
    line.bubbles.add(9)
    packed = line.chunk(1)
    assert list(bits_at(packed, 20)[5]) == [0] * 7
    assert list(bits_at(packed, 20)[4]) == [1] * 7
    assert packed[9] >> 49 == 1 and packed[8] >> 49 == 0


def test_chunk_needs_a_growing_lsb():
    case = make_case([100.0], lsb=[40.0 - 0.5 * code for code in range(64)])
    with pytest.raises(CaseError, match="LSB"):
        Line(case).chunk(1)


def test_ramp_moves_the_cursors_linearly():
    bits = np.random.default_rng(5).integers(0, 2, 40000).astype(np.uint8)
    start, end = make_case([100.0, 10.0]), make_case([60.0, 30.0])
    line = Line(start, bits=bits)
    line.extend(64)
    first = line.start_ramp(end, 100)
    assert first == 64
    line.extend(4096)
    d = 2.0 * line.sent(-line.last - 16, len(line.levels) + line.last + 16).astype(float) - 1.0
    history = line.last + 16
    for word, share in ((first - 1, 0.0), (first + 50, 0.5), (first + 100, 1.0), (first + 300, 1.0)):
        n = 16 * word + 3
        h0, h1 = 100 + share * (60 - 100), 10 + share * (30 - 10)
        assert line.levels[n] == pytest.approx(h0 * d[n + history] + h1 * d[n + history - 1], abs=0.6), word
    with pytest.raises(CaseError, match="main"):
        Line(start).start_ramp(make_case([0.0, 100.0], main=1), 100)


# PRBS AND REGISTERS

def test_prbs7_repeats_every_127_bits():
    bits = prbs(7, 300)
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    assert not np.array_equal(bits[:126], bits[1:127])


def test_prbs31_recurrence_and_continuation():
    bits = prbs(31, 2000)
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])
    assert np.array_equal(prbs(31, 500, start=bits[:1000]), bits[1000:1500])


def test_taps_are_twos_complement():
    assert unpack_taps(0x3015) == dict(tap1=-3, tap2=1, level=0, cluster=3)
    assert unpack_taps(0x0273) == dict(tap1=3, tap2=-1, level=2, cluster=0)


# TRAINING ON THE RTL

def test_train_locks_on_the_fast_corner_review_case(tmp_path):
    case = load_case(training.ROOT / "tests" / "cases" / "synthetic_fast.json")
    result = training.train(case, tmp_path)
    assert result["locked"], result["fail_cause"]
    assert eye(case, result["fs_code"], result["tap1"], result["tap2"]) >= 0.8 * best_eye(case)["eye_mv"]
    assert result["trace"] and result["trace"][0][0] >= 1
