# Quantiles: distribution-free intervals, medians with failures and quantiles of fit draws

import math

import numpy as np
import pytest

from ixtrap import quantiles


def hand_ranks(count, point, comparisons):
    """Ranks from P(B < r) for B ~ Bin(count, point), summed term by term."""
    tail = 0.01 / comparisons / 2
    terms = [math.comb(count, k) * point ** k * (1 - point) ** (count - k) for k in range(count + 1)]
    below = [sum(terms[:rank]) for rank in range(count + 2)]
    lower = [rank for rank in range(1, count + 1) if below[rank] <= tail]
    upper = [rank for rank in range(1, count + 1) if 1 - below[rank] <= tail]
    return (max(lower) if lower else None, min(upper) if upper else None)


@pytest.mark.parametrize("count,comparisons,low,high", [(426, 240, (1, 27), (400, 426)),
                                                        (319, 16, (1, 20), (300, 319))])
def test_interval_ranks_against_a_hand_calculation(count, comparisons, low, high):
    assert hand_ranks(count, 0.025, comparisons) == low
    assert hand_ranks(count, 0.975, comparisons) == high
    assert quantiles.interval_ranks(count, 0.025, comparisons) == low
    assert quantiles.interval_ranks(count, 0.975, comparisons) == high


def test_one_sample_fewer_leaves_a_limit_infinite():
    # 0.975^318 = 3.19e-4 lies above 0.01 / 32 = 3.125e-4
    assert quantiles.interval_ranks(318, 0.025, 16)[0] is None
    assert quantiles.interval_ranks(318, 0.975, 16)[1] is None
    delays = np.linspace(1.0, 2.0, 318)
    lower, upper = quantiles.interval(delays, np.zeros(318, bool), 0.025, 16)
    assert lower == -math.inf and math.isfinite(upper)
    assert not quantiles.inside(1.01, (lower, upper))


def test_interval_refuses_nonsense():
    for arguments in ((0, 0.5, 1), (10, 0.0, 1), (10, 1.0, 1), (10, 0.5, 0)):
        with pytest.raises(quantiles.QuantileError, match="no interval"):
            quantiles.interval_ranks(*arguments)


def samples(count=319, seed=3):
    return np.random.default_rng(seed).lognormal(np.log(25e-9), 0.1, count)


def test_quantiles_do_not_depend_on_the_order_of_the_samples():
    delays = samples()
    failed = np.zeros(len(delays), bool)
    failed[[5, 77]] = True
    shuffle = np.random.default_rng(9).permutation(len(delays))
    for order in (slice(None), slice(None, None, -1), shuffle):
        assert quantiles.median(delays[order], failed[order]) == quantiles.median(delays, failed)
        for point in quantiles.INTERVAL_POINTS:
            assert quantiles.interval(delays[order], failed[order], point, 16) == \
                quantiles.interval(delays, failed, point, 16)


def test_early_and_late_swapped_fail():
    delays = samples()
    failed = np.zeros(len(delays), bool)
    draws = np.random.default_rng(5).lognormal(np.log(25e-9), 0.1, 100_000)
    fitted = quantiles.draw_quantiles(draws)
    early = quantiles.interval(delays, failed, 0.025, 16)
    late = quantiles.interval(delays, failed, 0.975, 16)
    print(early, late, fitted[0.025], fitted[0.975])
    assert quantiles.inside(fitted[0.025], early) and quantiles.inside(fitted[0.975], late)
    assert not quantiles.inside(fitted[0.975], early) and not quantiles.inside(fitted[0.025], late)


def test_failures_count_as_infinite_delays():
    delays = np.array([1.0, 2.0, 3.0, np.nan, np.nan])
    failed = np.array([False, False, False, True, True])
    assert quantiles.median(delays, failed) == 3.0
    failed[2], delays[2] = True, np.nan
    assert quantiles.median(delays, failed) == math.inf
    assert quantiles.median(np.array([1.0, 2.0]), np.array([False, False])) == 1.5
    with pytest.raises(quantiles.QuantileError, match="no positive delay"):
        quantiles.median(np.array([1.0, np.nan]), np.array([False, False]))
    with pytest.raises(quantiles.QuantileError, match="2 delays against 3"):
        quantiles.median(np.array([1.0, 2.0]), np.array([False, False, False]))


def test_three_sigma_point_of_a_normal_from_draws():
    draws = np.random.default_rng(11).normal(5.0, 2.0, 100_000)
    found = quantiles.draw_quantiles(draws)
    print(found[0.99865], found[0.00135])
    assert abs(found[0.99865] - (5.0 + 3 * 2.0)) < 0.05 * 2.0
    assert abs(found[0.00135] - (5.0 - 3 * 2.0)) < 0.05 * 2.0
    with pytest.raises(quantiles.QuantileError, match="not finite"):
        quantiles.draw_quantiles(np.array([1.0, np.inf]))


def test_nearest_draw_in_both_orders():
    values = np.array([3.0, 1.0, 2.0, 5.0])
    assert quantiles.nearest(values, 2.2) == 2
    assert quantiles.nearest(values[::-1], 2.2) == 1
    with pytest.raises(quantiles.QuantileError, match="no draw"):
        quantiles.nearest(np.array([]), 1.0)
