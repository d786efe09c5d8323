import sys

import numpy as np
import pytest

from vibrad import measure, model, spice

sys.path.insert(0, str(spice.ROOT / "benches"))
import receiver as lane  # noqa: E402

LEAD = 20                  # symbols ahead of the compared ones
EYE = 0.060                # every compared symbol this far past its threshold


def synthetic_lane(setting):
    """A model with a short pulse, and a lane whose held levels sit EYE past the model's thresholds
    in use on every compared symbol, so that every symbol sets the lane's margin."""
    span = np.arange(0.0, 56 * lane.UI, 1e-12)
    knots = 18 * lane.UI + lane.UI * np.arange(-2, 5)
    pulse = np.interp(span, knots, [0.0, 0.0, 0.150, 0.040, -0.010, 0.0, 0.0])
    fit = dict(gain=1.0, aperture=0.0, pedestal=0.0, rms=0.0)
    lsb = 1.5625e-3 * np.arange(1, 65)
    offsets = np.random.default_rng(4).normal(0.0, 4e-3, (4, 7))
    draws = {"A": offsets, "B": np.zeros((4, 7)), "C": np.zeros((4, 7))}
    built = lane.Model(span, pulse, 0.180, fit, [0.0] * 4, [0.0] * 4, lsb, draws, 0.0)
    built.phase, built.setting = 18 * lane.UI, setting

    total = lane.COMPARED + LEAD
    sent = measure.prbs7(total)
    symbols = 2 * sent - 1
    index = np.arange(LEAD, total)
    subadcs = index % 4
    predicted = lane.model_thresholds(built, setting["fs_code"])
    chosen = model.dfe_thresholds(symbols, np.arange(total) % 4, 0.0, setting["tap1"], setting["tap2"],
                                  predicted)[index]
    held = chosen + EYE * symbols[index]
    thermometers = held[:, None] > predicted[subadcs]
    found = dict(result=dict(latency=0), edges=[(n * lane.UI, n % 4) for n in range(total)],
                 subadcs=list(subadcs), held=held, thermometers=thermometers)
    return built, sent, found, predicted


def test_lane_margin_on_the_model_thresholds_is_the_eye():
    setting = dict(fs_code=24, tap1=1, tap2=0)
    built, sent, found, predicted = synthetic_lane(setting)
    agreement = lane.compare_with_model(built, sent, found, predicted)
    assert agreement["lane_margin"] == pytest.approx(EYE, abs=1e-9)
    assert agreement["decision_errors"] == 0


@pytest.mark.parametrize("shift", [0.040, -0.040])
@pytest.mark.parametrize("k, j", [(1, 4), (2, 2)])
def test_a_threshold_in_use_moves_the_lane_margin(shift, k, j):
    setting = dict(fs_code=24, tap1=1, tap2=0)         # thresholds 2 and 4 in use
    built, sent, found, predicted = synthetic_lane(setting)
    before = lane.compare_with_model(built, sent, found, predicted)
    measured = predicted.copy()
    measured[k, j] += shift
    after = lane.compare_with_model(built, sent, found, measured)
    assert before["lane_margin"] - after["lane_margin"] == pytest.approx(0.040, abs=1e-9)
    # the model keeps its own thresholds
    assert after["model_margin"] == before["model_margin"]
    assert after["error_pct"] != pytest.approx(before["error_pct"], abs=1.0)


@pytest.mark.parametrize("j", [0, 3, 6])
def test_an_unused_threshold_leaves_the_lane_margin(j):
    setting = dict(fs_code=24, tap1=1, tap2=0)
    built, sent, found, predicted = synthetic_lane(setting)
    before = lane.compare_with_model(built, sent, found, predicted)
    measured = predicted.copy()
    measured[:, j] += 0.040
    assert lane.compare_with_model(built, sent, found, measured)["lane_margin"] == before["lane_margin"]


def test_thresholds_follow_the_taps():
    # with taps 0 and 0 only the centre threshold is in use
    setting = dict(fs_code=24, tap1=0, tap2=0)
    built, sent, found, predicted = synthetic_lane(setting)
    measured = predicted.copy()
    measured[3, 3] -= 0.040
    assert lane.compare_with_model(built, sent, found, measured)["lane_margin"] == pytest.approx(EYE - 0.040)
    measured = predicted.copy()
    measured[:, [2, 4]] += 0.040
    assert lane.compare_with_model(built, sent, found, measured)["lane_margin"] == pytest.approx(EYE)


@pytest.mark.parametrize("measured", [np.zeros((4, 6)), np.full((4, 7), np.nan), None])
def test_missing_or_garbled_thresholds_fail(measured):
    built, sent, found, _ = synthetic_lane(dict(fs_code=24, tap1=1, tap2=0))
    with pytest.raises((spice.SpiceError, ValueError, TypeError)):
        lane.compare_with_model(built, sent, found, measured)


def test_staircase_levels_bracket_every_threshold_in_use():
    lsb = 0.0367
    predicted = (np.arange(7) - 3) * lsb + np.random.default_rng(8).normal(0.0, 6e-3, (4, 7))
    pedestal = 2e-3
    levels = lane.in_use_levels(predicted, [2, 4], pedestal)
    assert np.all(np.diff(levels) > 0)
    for gain in lane.HELD_GAINS:
        held = gain * levels + pedestal
        for j in range(7):
            for k in range(4):
                # every comparator trips once between the end levels
                assert held[0] < predicted[k, j] < held[-1]
        for j in (2, 4):
            for k in range(4):
                below = held[held < predicted[k, j]].max()
                above = held[held > predicted[k, j]].min()
                # a group's end may move a step towards the next group's, where the two merge
                assert above - below <= 2 * lane.IN_USE_STEP
                assert predicted[k, j] - below < lane.IN_USE_REACH + 2 * lane.IN_USE_STEP
    # the two ends, one level below threshold 2, one shared between 2 and 4, and one above 4
    assert len(levels) == 5
    for gain in lane.HELD_GAINS:
        assert predicted[:, 2].max() < gain * levels[2] + pedestal < predicted[:, 4].min()


@pytest.mark.parametrize("predicted", [np.zeros((4, 6)), np.full((4, 7), np.nan)])
def test_staircase_levels_refuse_garbled_thresholds(predicted):
    with pytest.raises(ValueError):
        lane.in_use_levels(predicted, [2, 4], 0.0)
    with pytest.raises(ValueError):
        lane.in_use_levels(np.zeros((4, 7)), [], 0.0)


def test_worst_deviation_in_either_order():
    predicted = np.zeros((4, 7))
    measured = np.zeros((4, 7))
    measured[1, 2] = -0.012
    measured[3, 4] = 0.005
    measured[0, 6] = 0.030                 # not in use
    assert lane.worst_deviation(measured, predicted, [2, 4]) == (pytest.approx(0.012), 1, 2)
    assert lane.worst_deviation(measured[::-1], predicted, [2, 4]) == (pytest.approx(0.012), 2, 2)
    assert lane.worst_deviation(measured[:, ::-1], predicted, [2, 4]) == (pytest.approx(0.012), 1, 4)
    assert lane.worst_deviation(measured, predicted, [3]) == (0.0, 0, 3)


def test_staircase_levels_for_other_taps():
    predicted = np.outer(np.ones(4), (np.arange(7) - 3) * 0.040)
    # taps 0 and 0 use the centre threshold only
    assert len(lane.in_use_levels(predicted, [3], 0.0)) == 4
    # thresholds 1 and 5 lie too far apart to share a level
    levels = lane.in_use_levels(predicted, [1, 5], 0.0)
    assert len(levels) == 6
    assert not np.any((levels > -0.05) & (levels < 0.05))
