import math

import numpy as np

from .. import stats
from ..device.extract import central_slope, step_error

CONSISTENT = 1e-3
RESAMPLES = 2000
SEED = 20261219
LEVEL = 0.95

# a term whose relative sigma is below this moves the current by less than the
# solver resolves, so no sensitivity is read from it
SENSITIVITY_FLOOR = 1e-6


class SeriesError(ValueError):
    pass


def sensitivity(share: float, sigma: float) -> float:
    """A device's share of the circuit's sigma of ln I_D over its own relative sigma, or nan where that sigma is below the floor."""
    for name, value in (("share", share), ("sigma", sigma)):
        if value is None or not math.isfinite(value):
            raise SeriesError(f"{name} {value!r} is not a finite number")
    if sigma < 0:
        raise SeriesError(f"relative sigma {sigma:g} is negative")
    return share / sigma if sigma > SENSITIVITY_FLOOR else math.nan


def consistent(ratio: float, limit: float = CONSISTENT) -> bool:
    if ratio is None or not math.isfinite(ratio) or not ratio > 0:
        raise SeriesError(f"ratio {ratio!r} is not a positive number")
    return abs(ratio - 1.0) <= limit


def inside(value: float, low: float, high: float) -> bool:
    for name, number in (("value", value), ("low end", low), ("high end", high)):
        if number is None or not math.isfinite(number):
            raise SeriesError(f"{name} {number!r} is not a finite number")
    if low > high:
        raise SeriesError(f"interval {low:g} to {high:g} runs backwards")
    return low <= value <= high


def follows(pair: float, long: float, pair_interval: tuple[float, float], long_interval: tuple[float, float]) -> bool:
    """Both circuits' sigma inside the kit's interval of the same circuit."""
    return inside(pair, *pair_interval) and inside(long, *long_interval)


def ratio_range(values) -> tuple[float, float]:
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise SeriesError("no ratio to take a range of")
    if not np.all(np.isfinite(values)):
        raise SeriesError("a ratio is not finite")
    return float(values.min()), float(values.max())


def furthest_from_one(rows: list[dict], field: str) -> dict:
    """The row whose ratio lies furthest from one, on a log scale so that 0.5 and 2 weigh alike."""
    if not rows:
        raise SeriesError(f"no rows to pick the largest departure of {field} from")
    values = [row.get(field) for row in rows]
    if any(value is None or not math.isfinite(value) or not value > 0 for value in values):
        raise SeriesError(f"{field} is missing or not a positive number in a row")
    return rows[int(np.argmax(np.abs(np.log(values))))]


def _log_sigma(values):
    return float(np.std(values, ddof=1))


def kit_sigma(currents) -> dict[str, float]:
    logs = _logs(currents, "kit devices")
    currents = np.asarray(currents, dtype=float)
    low, high = stats.bootstrap(logs, _log_sigma)
    return {"sigma": _log_sigma(logs), "low": low, "high": high, "std_mean": float(np.std(currents, ddof=1) / np.mean(currents)),
            "count": int(currents.size)}


def _logs(currents, what: str) -> np.ndarray:
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 2:
        raise SeriesError(f"the {what} need at least two currents, got shape {currents.shape}")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise SeriesError(f"a current of the {what} is not a positive number")
    return np.log(currents)


def ratio_interval(pair_currents, long_currents, resamples: int = RESAMPLES, seed: int = SEED, level: float = LEVEL) -> tuple[float, float]:
    """Percentile interval of sigma(ln I) of the pairs over that of the long devices, each set resampled on its own."""
    pair, long = _logs(pair_currents, "pairs"), _logs(long_currents, "long devices")
    if resamples < 1:
        raise SeriesError(f"resamples must be at least 1, got {resamples}")
    if not 0.0 < level < 1.0:
        raise SeriesError(f"level must lie between 0 and 1, got {level}")
    rng = np.random.default_rng(seed)
    pair_sigma = np.std(pair[rng.integers(0, pair.size, (resamples, pair.size))], axis=1, ddof=1)
    long_sigma = np.std(long[rng.integers(0, long.size, (resamples, long.size))], axis=1, ddof=1)
    if np.any(long_sigma <= 0):
        raise SeriesError("a resample of the long devices has no spread")
    tail = (1.0 - level) / 2.0
    low, high = np.quantile(pair_sigma / long_sigma, [tail, 1.0 - tail])
    return float(low), float(high)
