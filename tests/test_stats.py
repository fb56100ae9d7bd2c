import math

import numpy as np
import pytest
from scipy import optimize
from scipy import stats as scipy_stats

from odspreadbench import stats
from odspreadbench.stats import (
    MINIMUM_SIDE,
    bootstrap,
    fit_spread,
    relative_half_width,
)


def test_normal_set_matches_known_points():
    rng = np.random.default_rng(11)
    samples = rng.normal(1.0, 0.05, 200_000)

    spread = fit_spread(samples)

    assert spread.median == pytest.approx(1.0, abs=0.005 * 0.05)
    assert spread.low == pytest.approx(0.95, abs=0.01 * 0.05)
    assert spread.high == pytest.approx(1.05, abs=0.01 * 0.05)
    assert spread.early == pytest.approx(0.05, rel=0.01)
    assert spread.late == pytest.approx(0.05, rel=0.01)


def shifted_lognormal(shift, mu, sigma, count, seed):
    return shift + np.random.default_rng(seed).lognormal(mu, sigma, count)


def test_shifted_lognormal_matches_exact_quantiles():
    shift, mu, sigma = 0.2, math.log(0.1), 0.25
    samples = shifted_lognormal(shift, mu, sigma, 200_000, seed=12)

    spread = fit_spread(samples)

    # tolerance is 1 % of the one-sigma width
    tolerance = 0.01 * math.exp(mu) * sigma
    assert spread.median == pytest.approx(shift + math.exp(mu), abs=tolerance)
    assert spread.low == pytest.approx(shift + math.exp(mu - sigma), abs=tolerance)
    assert spread.high == pytest.approx(shift + math.exp(mu + sigma), abs=tolerance)
    assert spread.late > 1.2 * spread.early


def test_mirrored_lognormal_gives_mirrored_points():
    shift, mu, sigma = 0.2, math.log(0.1), 0.25
    samples = shifted_lognormal(shift, mu, sigma, 200_000, seed=13)
    mirrored = 1.0 - samples

    spread = fit_spread(samples)
    flipped = fit_spread(mirrored)

    assert flipped.skew < 0
    assert flipped.median == pytest.approx(1.0 - spread.median, abs=1e-12)
    assert flipped.low == pytest.approx(1.0 - spread.high, abs=1e-12)
    assert flipped.high == pytest.approx(1.0 - spread.low, abs=1e-12)

    tolerance = 0.01 * math.exp(mu) * sigma
    assert flipped.median == pytest.approx(1.0 - shift - math.exp(mu), abs=tolerance)
    assert flipped.low == pytest.approx(1.0 - shift - math.exp(mu + sigma), abs=tolerance)
    assert flipped.high == pytest.approx(1.0 - shift - math.exp(mu - sigma), abs=tolerance)


def skewed_set(target):
    # a symmetric set bent by t * z^2 has skewness rising smoothly with t
    z = np.random.default_rng(14).normal(0.0, 1.0, 1000)
    base = np.concatenate([z, -z])

    def excess(t):
        return scipy_stats.skew(base + t * base**2, bias=False) - target

    t = optimize.brentq(excess, 0.0, 0.01, xtol=1e-15)
    return 10.0 + base + t * base**2


@pytest.mark.parametrize("target", [0.00099, -0.00099])
def test_tiny_skew_falls_back_to_normal(target):
    samples = skewed_set(target) if target > 0 else 20.0 - skewed_set(-target)

    spread = fit_spread(samples)

    assert spread.skew == pytest.approx(target, rel=1e-6)
    assert spread.median == spread.mean
    assert spread.low == spread.mean - spread.std
    assert spread.high == spread.mean + spread.std


def test_skew_just_over_threshold_takes_lognormal_branch():
    spread = fit_spread(skewed_set(0.00101))

    assert spread.skew == pytest.approx(0.00101, rel=1e-6)

    # for a small skew g the lognormal median sits g/6 standard deviations below the mean
    assert spread.median < spread.mean
    assert (spread.mean - spread.median) / spread.std == pytest.approx(0.00101 / 6, rel=0.01)


@pytest.mark.parametrize("mirror", [False, True])
def test_minimum_side_boundary(mirror):
    # two-point sets: the fitted median falls strictly between 1 and 2, so the
    # short side holds exactly the samples sitting at the rare value
    def two_point(rare):
        samples = np.concatenate([np.full(200 - rare, 1.0), np.full(rare, 2.0)])
        return 3.0 - samples if mirror else samples

    samples = two_point(MINIMUM_SIDE)
    spread = fit_spread(samples)
    assert 1.0 < spread.median < 2.0
    side_count = np.count_nonzero(samples < spread.median if mirror else samples > spread.median)
    assert side_count == MINIMUM_SIDE

    side = "below" if mirror else "above"
    with pytest.raises(ValueError, match=rf"only 19 of 200 samples lie {side}"):
        fit_spread(two_point(MINIMUM_SIDE - 1))


@pytest.mark.parametrize(
    "samples",
    [
        np.r_[np.linspace(1.0, 2.0, 199), np.nan],
        np.r_[np.linspace(1.0, 2.0, 199), np.inf],
        "1.5",
        ["1.0"] * 100 + ["2.0"] * 100,
        [],
        np.linspace(1.0, 2.0, 200).reshape(100, 2),
        np.full(200, 1.5),
        np.linspace(1.0, 2.0, 39),
        None,
    ],
    ids=["nan", "inf", "string", "strings", "empty", "2d", "zero-spread", "too-few", "none"],
)
def test_garbled_input_is_refused(samples):
    with pytest.raises(ValueError):
        fit_spread(samples)


def test_hand_calculation():
    samples = np.tile([1.0, 2.0, 4.0], 20)

    # moments of {1, 2, 4} repeated 20 times
    mean = 7 / 3
    std = math.sqrt(20 * (16 + 1 + 25) / 9 / 59)  # 1.257744
    m2 = (16 + 1 + 25) / 9 / 3  # 14/9
    m3 = (-64 - 1 + 125) / 27 / 3  # 20/27
    g = m3 / m2**1.5 * math.sqrt(60 * 59) / 58  # 0.381802 * 1.025826 = 0.391662

    # w solves (w + 2) sqrt(w - 1) = g
    w = 1.01685444
    assert (w + 2) * math.sqrt(w - 1) == pytest.approx(g, rel=1e-6)
    sigma = math.sqrt(math.log(w))  # 0.129283
    scale = std / math.sqrt(w * (w - 1))  # 9.6074
    shift = mean - scale * math.sqrt(w)  # -7.3547
    median = shift + scale  # 2.252708
    low = shift + scale * math.exp(-sigma)  # 1.087577
    high = shift + scale * math.exp(sigma)  # 3.578641

    spread = fit_spread(samples)

    assert spread.count == 60
    assert spread.mean == pytest.approx(mean, rel=1e-12)
    assert spread.std == pytest.approx(std, rel=1e-12)
    assert spread.skew == pytest.approx(g, rel=1e-12)
    assert spread.median == pytest.approx(median, rel=1e-5)
    assert spread.median == pytest.approx(2.252708, abs=1e-6)
    assert spread.low == pytest.approx(low, rel=1e-5)
    assert spread.low == pytest.approx(1.087577, abs=1e-6)
    assert spread.high == pytest.approx(high, rel=1e-5)
    assert spread.high == pytest.approx(3.578641, abs=1e-6)

    # sample median is 2: ones sit 1 below, fours sit 2 above
    assert spread.below == pytest.approx(1.0, rel=1e-12)
    assert spread.above == pytest.approx(2.0, rel=1e-12)


def sample_std(resample):
    return float(np.std(resample, ddof=1))


def test_bootstrap_is_repeatable_and_seeded():
    samples = np.random.default_rng(15).normal(1.0, 0.05, 200)

    first = bootstrap(samples, sample_std, resamples=500, seed=1)
    again = bootstrap(samples, sample_std, resamples=500, seed=1)
    other = bootstrap(samples, sample_std, resamples=500, seed=2)

    assert first == again
    assert first != other


def test_bootstrap_interval_brackets_true_std():
    samples = np.random.default_rng(16).normal(1.0, 0.05, 200)

    lo, hi = bootstrap(samples, sample_std)

    assert lo < 0.05 < hi
    assert lo < sample_std(samples) < hi
    assert relative_half_width((lo, hi), 0.05) == pytest.approx((hi - lo) / 0.1)


def test_bootstrap_default_level_is_95_percent():
    samples = np.random.default_rng(18).normal(1.0, 0.05, 200)

    # a standard deviation from n normal values has a relative standard error of 1 / sqrt(2 (n - 1)):
    # 1.96 / sqrt(398) = 9.82 %
    expected = 1.96 / math.sqrt(2 * 199)
    interval = bootstrap(samples, sample_std)

    # the drawn set's own kurtosis moves a bootstrap figure by some 7 %; a 68 % level gives about half
    assert relative_half_width(interval, sample_std(samples)) == pytest.approx(expected, rel=0.2)


def test_early_late_default_level_is_95_percent():
    samples = np.random.default_rng(19).normal(1.0, 0.05, 200)
    spread = fit_spread(samples)

    # near the normal the fitted median sits g/6 standard deviations below the mean and the 15.87 and 84.13 %
    # points stay one standard deviation off it, so early and late are s (1 -+ g/6); s and g are
    # uncorrelated for normal data, with var(s)/s^2 = 1/398 = 0.002513 and var(g)/36 = 0.02956/36 = 0.000821,
    # so the relative standard error is sqrt(0.003334) = 5.77 % and 1.96 times that is 11.3 %
    expected = 1.96 * math.sqrt(1 / (2 * 199) + 6 * 200 * 199 / (198 * 201 * 203) / 36)
    assert expected == pytest.approx(0.1132, abs=1e-4)

    # the drawn set's own kurtosis moves a bootstrap figure by some 10 %; a 68 % level gives about half
    early, late = stats.bootstrap_early_late(samples)
    assert relative_half_width(early, spread.early) == pytest.approx(expected, rel=0.25)
    assert relative_half_width(late, spread.late) == pytest.approx(expected, rel=0.25)


def test_bootstrap_refuses_bad_requests():
    samples = np.random.default_rng(17).normal(1.0, 0.05, 200)

    def fragile(resample):
        raise RuntimeError("solver diverged")

    with pytest.raises(ValueError, match="resamples"):
        bootstrap(samples, sample_std, resamples=0)
    with pytest.raises(ValueError, match="solver diverged"):
        bootstrap(samples, fragile, resamples=10)
    with pytest.raises(ValueError):
        bootstrap(samples, lambda resample: float("nan"), resamples=10)


def test_relative_half_width():
    assert relative_half_width((0.9, 1.3), -2.0) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        relative_half_width((0.9, 1.3), 0.0)


SIGMA_POINTS = scipy_stats.norm.cdf([0.0, -1.0, 1.0])


def lognormal_case(shape, location, scale, mirror):
    mean, variance, skew = (float(value) for value in scipy_stats.lognorm.stats(shape, location, scale, moments="mvs"))
    median, low, high = scipy_stats.lognorm.ppf(SIGMA_POINTS, shape, location, scale)
    if mirror:
        return (-mean, math.sqrt(variance), -skew), (-median, -high, -low)
    return (mean, math.sqrt(variance), skew), (median, low, high)


def shape_for_skew(skew):
    return optimize.brentq(lambda shape: float(scipy_stats.lognorm.stats(shape, moments="s")) - skew, 1e-6, 0.1, xtol=1e-15)


LOGNORMALS = [(0.25, 0.2, 0.1), (0.05, -1.0, 2.0), (0.6, 0.03, 0.01), (1.2, 5.0, 0.5)]


@pytest.mark.parametrize("mirror", [False, True], ids=["positive", "mirrored"])
@pytest.mark.parametrize("shape, location, scale", LOGNORMALS)
def test_fit_points_are_the_lognormal_quantiles(shape, location, scale, mirror):
    (mean, std, skew), expected = lognormal_case(shape, location, scale, mirror)
    assert (skew < 0) is mirror

    scalar = stats.fit_points(mean, std, skew)
    many = stats.fit_points_many([mean], [std], [skew])

    assert scalar == pytest.approx(expected, rel=0, abs=1e-9 * std)
    assert [float(value[0]) for value in many] == pytest.approx(expected, rel=0, abs=1e-9 * std)


def test_fit_points_many_keeps_each_set_apart():
    cases = [lognormal_case(*case, mirror) for case in LOGNORMALS for mirror in (False, True)]
    mean, std, skew = (np.array(values) for values in zip(*(moments for moments, _ in cases)))

    median, low, high = stats.fit_points_many(mean, std, skew)

    for index, (_, expected) in enumerate(cases):
        got = (median[index], low[index], high[index])
        assert got == pytest.approx(expected, rel=0, abs=1e-9 * std[index]), index


@pytest.mark.parametrize("mirror", [False, True], ids=["positive", "mirrored"])
@pytest.mark.parametrize("skew, normal", [(0.00099, True), (0.00101, False)])
def test_fit_points_on_both_sides_of_the_normal_cut(skew, normal, mirror):
    shape = shape_for_skew(skew)
    (mean, std, fitted_skew), lognormal = lognormal_case(shape, 1.0, 0.1 / shape, mirror)
    assert abs(fitted_skew) == pytest.approx(skew, rel=1e-6)
    gaussian = (mean, mean - std, mean + std)

    # the two answers sit skew / 6 standard deviations apart at the median
    assert abs(lognormal[0] - gaussian[0]) == pytest.approx(skew / 6 * std, rel=0.01)

    expected = gaussian if normal else lognormal
    scalar = stats.fit_points(mean, std, fitted_skew)
    many = stats.fit_points_many([mean], [std], [fitted_skew])
    assert scalar == pytest.approx(expected, rel=0, abs=1e-9 * std)
    assert [float(value[0]) for value in many] == pytest.approx(expected, rel=0, abs=1e-9 * std)


def test_vectorised_bootstrap_matches_the_loop():
    values = np.random.default_rng(11).lognormal(0.0, 0.3, 200) + 1.0
    early, late = stats.bootstrap_early_late(values, resamples=400, seed=5)
    loop_early = stats.bootstrap(values, lambda x: stats.fit_spread(x).early, resamples=400, seed=5)
    loop_late = stats.bootstrap(values, lambda x: stats.fit_spread(x).late, resamples=400, seed=5)
    assert early == pytest.approx(loop_early, rel=1e-9)
    assert late == pytest.approx(loop_late, rel=1e-9)


def test_bootstrap_difference_adds_two_independent_widths():
    rng = np.random.default_rng(11)
    first, second = rng.normal(1.0, 0.1, 200), rng.normal(1.0, 0.1, 200)
    difference = stats.bootstrap_difference(first, second)
    one, other = stats.bootstrap_early_late(first), stats.bootstrap_early_late(second)

    # independent estimates: the difference's width is the root sum of squares of the two widths
    for index in (0, 1):
        low, high = difference[index]
        widths = [interval[index][1] - interval[index][0] for interval in (one, other)]
        assert low < 0 < high
        assert high - low == pytest.approx(np.hypot(*widths), rel=0.1)

    # a second set with twice the spread shifts the difference below zero
    (low, high), _ = stats.bootstrap_difference(first, rng.normal(1.0, 0.2, 200))
    assert high < 0
    (low, high), _ = stats.bootstrap_difference(rng.normal(1.0, 0.2, 200), first)
    assert low > 0


def test_bootstrap_difference_refuses_bad_input():
    with pytest.raises(ValueError):
        stats.bootstrap_difference([], np.ones(50))
    with pytest.raises(ValueError):
        stats.bootstrap_difference(np.arange(50.0), [np.nan] * 50)
