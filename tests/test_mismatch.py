from pathlib import Path

import numpy as np
import pytest

from vibrad import mismatch

LSB = 0.05


def offsets_with(k, j, dvt_in, dvt_ref):
    offsets = np.zeros((4, 7, 2))
    offsets[k, j] = (dvt_in, dvt_ref)
    return offsets


def test_signed_shift_adds_both_pairs_with_sign():
    shift = mismatch.signed_shift(offsets_with(1, 2, 3e-3, 2e-3), pairs=mismatch.TWO_PAIRS)
    assert shift.shape == (4, 7)
    assert shift[1, 2] == pytest.approx(-5e-3)
    shift = mismatch.signed_shift(offsets_with(1, 2, 3e-3, -5e-3), pairs=mismatch.TWO_PAIRS)
    assert shift[1, 2] == pytest.approx(2e-3)
    assert np.count_nonzero(shift) == 1


def test_signed_shift_rejects_wrong_shape():
    with pytest.raises(ValueError):
        mismatch.signed_shift(np.zeros((4, 7)))
    with pytest.raises(ValueError):
        mismatch.signed_shift(np.zeros((7, 4, 2)), pairs=mismatch.TWO_PAIRS)
    with pytest.raises(ValueError):
        mismatch.signed_shift(np.zeros((4, 7, 2)))


def test_unknown_draw_fails():
    with pytest.raises(KeyError):
        mismatch.comparator_shift("D")


def test_dnl_of_one_moved_threshold():
    shift = np.zeros((4, 7))
    shift[2, 3] = 0.5 * LSB
    values = mismatch.dnl(shift, LSB)
    assert values.shape == (4, 6)
    assert values[2, 2] == pytest.approx(0.5)
    assert values[2, 3] == pytest.approx(-0.5)
    assert np.count_nonzero(values) == 2


def test_worst_dnl_finds_the_largest_in_either_order():
    shift = np.zeros((4, 7))
    shift[0, 1] = 0.2 * LSB
    shift[3, 5] = -0.4 * LSB
    assert mismatch.worst_dnl(shift, LSB) == (pytest.approx(-0.4), 3, 4)
    shift = np.zeros((4, 7))
    shift[0, 1] = -0.4 * LSB
    shift[3, 5] = 0.2 * LSB
    assert mismatch.worst_dnl(shift, LSB) == (pytest.approx(-0.4), 0, 0)


def test_dnl_rejects_garbled_input():
    with pytest.raises(ValueError):
        mismatch.dnl(np.zeros(7), LSB)
    with pytest.raises(ValueError):
        mismatch.dnl(np.zeros((4, 7)), 0.0)


def test_the_slice_draws_one_value_a_comparator():
    offsets = mismatch.draw("A")
    assert offsets.shape == (4, 7, 1)
    assert np.array_equal(offsets[:, :, 0].ravel(), mismatch.draw("A", pairs=mismatch.TWO_PAIRS).ravel()[:28])


def test_two_pair_draw_c_reproduces_the_recorded_worst_step():
    shift = mismatch.signed_shift(mismatch.draw("C", pairs=mismatch.TWO_PAIRS), pairs=mismatch.TWO_PAIRS)
    assert shift[0, 3] == pytest.approx(20.5e-3, abs=0.05e-3)
    assert shift[0, 4] == pytest.approx(-10.5e-3, abs=0.05e-3)
    value, k, j = mismatch.worst_dnl(shift, LSB)
    assert (k, j) == (0, 3)
    assert value == pytest.approx(-0.62, abs=0.005)


def test_the_comparator_deck_carries_the_named_draws():
    text = (Path(__file__).resolve().parent.parent / "benches" / "draws.sp").read_text()
    assert text == mismatch.deck_params()
    values = {}
    for line in text.splitlines()[1:]:
        keyword, name, equals, value = line.split()
        assert (keyword, equals) == (".csparam", "=")
        values[name] = float(value)
    assert len(values) == 84
    for name in ("A", "B", "C"):
        offsets = mismatch.draw(name)
        assert values[f"draw_{name.lower()}_0_0"] == pytest.approx(offsets[0, 0, 0], rel=1e-5)
        assert values[f"draw_{name.lower()}_3_6"] == pytest.approx(offsets[3, 6, 0], rel=1e-5)
    assert values["draw_a_1_2"] == pytest.approx(mismatch.draw("A")[1, 2, 0], rel=1e-5)
    assert values["draw_a_1_2"] != pytest.approx(mismatch.draw("A")[2, 1, 0], rel=1e-5)
