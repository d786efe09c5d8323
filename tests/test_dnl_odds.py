import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dnl_odds  # noqa: E402

SIGMA = 5e-3


def union_bound(sigma, limit):
    return 6 * 2 * norm.sf(limit / (np.sqrt(2) * sigma))


def test_a_wide_limit_almost_always_passes():
    failing = 1 - dnl_odds.pass_chain(SIGMA, 30e-3, 0.0)
    assert failing == pytest.approx(union_bound(SIGMA, 30e-3), rel=0.02)


def test_twice_the_sigma_is_seen():
    failing = 1 - dnl_odds.pass_chain(2 * SIGMA, 30e-3, 0.0)
    assert failing > 10 * (1 - dnl_odds.pass_chain(SIGMA, 30e-3, 0.0))


def test_systematic_step_raises_the_odds_in_either_sign():
    plain = dnl_odds.pass_chain(SIGMA, 30e-3, 0.0)
    assert dnl_odds.pass_chain(SIGMA, 30e-3, 3e-3) < plain
    assert dnl_odds.pass_chain(SIGMA, 30e-3, -3e-3) == pytest.approx(dnl_odds.pass_chain(SIGMA, 30e-3, 3e-3))


def test_the_grid_agrees_with_seeded_draws():
    grid = dnl_odds.pass_chain(7.07e-3, 30e-3, 0.0)
    sampled = dnl_odds.pass_sampled(7.07e-3, 30e-3, 0.0, samples=200_000)
    assert sampled == pytest.approx(grid, abs=0.002)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        dnl_odds.pass_chain(0.0, 30e-3, 0.0)
    with pytest.raises(ValueError):
        dnl_odds.pass_chain(SIGMA, -30e-3, 0.0)
