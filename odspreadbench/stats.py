import math
from dataclasses import dataclass

import numpy as np
from scipy import stats as scipy_stats

MINIMUM_SIDE = 20
NORMAL_SKEW = 0.001


@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    std: float
    skew: float
    median: float
    low: float
    high: float
    below: float
    above: float

    @property
    def early(self) -> float:
        return self.median - self.low

    @property
    def late(self) -> float:
        return self.high - self.median


def _finite_vector(samples, what="samples"):
    array = np.asarray(samples)
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{what} must be real numbers, got dtype {array.dtype}")
    if array.ndim != 1:
        raise ValueError(f"{what} must be a 1-D array, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{what} are empty")
    array = array.astype(float)
    bad = int(np.count_nonzero(~np.isfinite(array)))
    if bad:
        raise ValueError(f"{bad} of {array.size} {what} are not finite")
    return array


def fit_points(mean, std, skew):
    """Median, 15.87 % and 84.13 % points of the moment-matched shifted lognormal."""
    median, low, high = fit_points_many([mean], [std], [skew])
    return float(median[0]), float(low[0]), float(high[0])


def _semideviations(array):
    centre = float(np.median(array))
    lower = array[array < centre] - centre
    upper = array[array > centre] - centre
    below = math.sqrt(float(np.mean(lower**2))) if lower.size else 0.0
    above = math.sqrt(float(np.mean(upper**2))) if upper.size else 0.0
    return below, above


def fit_spread(samples) -> Spread:
    array = _finite_vector(samples)
    count = array.size
    if count < 2 * MINIMUM_SIDE:
        raise ValueError(
            f"only {count} samples; need at least {2 * MINIMUM_SIDE} "
            f"({MINIMUM_SIDE} on each side of the median)"
        )

    # sample estimates: ddof=1 spread, bias-corrected skewness
    mean = float(np.mean(array))
    std = float(np.std(array, ddof=1))
    if not std > 0.0:
        raise ValueError(f"all {count} samples are equal; spread is zero")
    skew = float(scipy_stats.skew(array, bias=False))
    if not math.isfinite(skew):
        raise ValueError(f"skewness of {count} samples is not finite")

    median, low, high = fit_points(mean, std, skew)

    # enough samples on both sides of the fitted median
    sides = {
        "below": int(np.count_nonzero(array < median)),
        "above": int(np.count_nonzero(array > median)),
    }
    for side, number in sides.items():
        if number < MINIMUM_SIDE:
            raise ValueError(
                f"only {number} of {count} samples lie {side} the fitted median "
                f"{median:.6g}; need at least {MINIMUM_SIDE}"
            )

    below, above = _semideviations(array)
    return Spread(
        count=count,
        mean=mean,
        std=std,
        skew=skew,
        median=median,
        low=low,
        high=high,
        below=below,
        above=above,
    )


def bootstrap(samples, statistic, resamples=2000, seed=20261219, level=0.95):
    array = _finite_vector(samples)
    if resamples < 1:
        raise ValueError(f"resamples must be at least 1, got {resamples}")
    if not 0.0 < level < 1.0:
        raise ValueError(f"level must lie between 0 and 1, got {level}")

    rng = np.random.default_rng(seed)
    values = np.empty(resamples)
    for k in range(resamples):
        resample = array[rng.integers(0, array.size, array.size)]
        try:
            value = float(statistic(resample))
        except Exception as error:
            raise ValueError(f"statistic failed on resample {k} of {resamples}: {error}") from error
        if not math.isfinite(value):
            raise ValueError(f"statistic gave {value} on resample {k} of {resamples}")
        values[k] = value

    tail = (1.0 - level) / 2.0
    lo, hi = np.quantile(values, [tail, 1.0 - tail])
    return float(lo), float(hi)


def fit_points_many(mean, std, skew):
    mean, std, skew = (np.asarray(value, dtype=float) for value in (mean, std, skew))

    # fit the mirrored set for negative skew, then mirror back
    g = np.maximum(np.abs(skew), NORMAL_SKEW)
    b = (g + np.sqrt(g * g + 4.0)) / 2.0

    # w - 1 = (b^(1/3) - b^(-1/3))^2 keeps its precision when the skew is tiny
    root = np.cbrt(b)
    w_minus_one = (root - 1.0 / root) ** 2
    log_w = np.log1p(w_minus_one)
    sigma = np.sqrt(log_w)
    scale = std / np.sqrt((1.0 + w_minus_one) * w_minus_one)

    # offsets from the mean: scale * (exp(z sigma) - sqrt(w))
    root_w_minus_one = np.expm1(log_w / 2.0)
    median = -scale * root_w_minus_one
    low = scale * (np.expm1(-sigma) - root_w_minus_one)
    high = scale * (np.expm1(sigma) - root_w_minus_one)

    normal = np.abs(skew) < NORMAL_SKEW
    positive = skew > 0
    median = np.where(normal, mean, np.where(positive, mean + median, mean - median))
    low, high = (
        np.where(normal, mean - std, np.where(positive, mean + low, mean - high)),
        np.where(normal, mean + std, np.where(positive, mean + high, mean - low)),
    )
    return median, low, high


def _resampled_early_late(array, rng, resamples):
    drawn = array[rng.integers(0, array.size, (resamples, array.size))]
    mean = drawn.mean(axis=1)
    std = drawn.std(axis=1, ddof=1)
    if not np.all(std > 0):
        raise ValueError("a resample has zero spread")
    skew = scipy_stats.skew(drawn, axis=1, bias=False)
    median, low, high = fit_points_many(mean, std, skew)
    return median - low, high - median


def _intervals(early, late, level):
    if not 0.0 < level < 1.0:
        raise ValueError(f"level must lie between 0 and 1, got {level}")
    tail = (1.0 - level) / 2.0
    early = np.quantile(early, [tail, 1.0 - tail])
    late = np.quantile(late, [tail, 1.0 - tail])
    return (float(early[0]), float(early[1])), (float(late[0]), float(late[1]))


def bootstrap_early_late(samples, resamples=2000, seed=20261219, level=0.95):
    """Percentile intervals of early and late, each resample about its own fitted median."""
    array = _finite_vector(samples)
    if resamples < 1:
        raise ValueError(f"resamples must be at least 1, got {resamples}")
    early, late = _resampled_early_late(array, np.random.default_rng(seed), resamples)
    return _intervals(early, late, level)


def bootstrap_difference(first, second, resamples=2000, seed=20261219, level=0.95):
    """Percentile intervals of early and late of the first set less those of the second, resampled independently."""
    first = _finite_vector(first, "first samples")
    second = _finite_vector(second, "second samples")
    if resamples < 1:
        raise ValueError(f"resamples must be at least 1, got {resamples}")
    rng = np.random.default_rng(seed)
    early_1, late_1 = _resampled_early_late(first, rng, resamples)
    early_2, late_2 = _resampled_early_late(second, rng, resamples)
    return _intervals(early_1 - early_2, late_1 - late_2, level)


def relative_half_width(interval, estimate) -> float:
    lo, hi = interval
    if estimate == 0 or not math.isfinite(estimate):
        raise ValueError(f"relative half width needs a finite non-zero estimate, got {estimate}")
    return (hi - lo) / 2.0 / abs(estimate)
