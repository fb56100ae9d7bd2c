import math
from dataclasses import dataclass

import numpy as np
import pandas as pd
from scipy import stats as scipy_stats

from .. import stats
from ..kit import Header

KEYS = ["related", "when", "edge", "slew", "load"]
QUANTITIES = ("delay", "transition")
WIDE_MOVE = 0.1
FOLD_REACH = 3.0
FOLD_FLOOR = 1e-3
DRAWS = 100_000
DRAW_SEED = 20261220
BATCHES = 20
BLOCK = 64


class SurrogateError(ValueError):
    pass


def input_offset(header: Header, input_edge: str, slew: float) -> float:
    """Time from the start of the input ramp to its delay threshold, in the library's time unit."""
    thresholds = header.thresholds
    share = (thresholds["slew_upper_threshold_pct_rise"] - thresholds["slew_lower_threshold_pct_rise"]) / 100.0
    ramp = slew / share
    if input_edge == "rise":
        return ramp * thresholds["input_threshold_pct_rise"] / 100.0
    if input_edge == "fall":
        return ramp * (1.0 - thresholds["input_threshold_pct_fall"] / 100.0)
    raise SurrogateError(f"unknown input edge {input_edge!r}")


def fit_moves(moves: dict[float, float]) -> tuple[float, float]:
    """Linear and quadratic terms of a log value against z, through the z = 0 run exactly."""
    if 0.0 not in moves:
        raise SurrogateError("no z = 0 run")
    needed = {1.0, -1.0}
    missing = sorted(needed - set(moves))
    if missing:
        raise SurrogateError(f"no run at z = {', '.join(f'{value:+g}' for value in missing)}")
    extra = sorted(set(moves) - {0.0, 1.0, -1.0, 2.0, -2.0})
    if extra:
        raise SurrogateError(f"unexpected run at z = {', '.join(f'{value:+g}' for value in extra)}")
    if (2.0 in moves) != (-2.0 in moves):
        raise SurrogateError("a run at z = 2 needs its partner at z = -2")
    values = np.array(list(moves.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise SurrogateError(f"log values {values.tolist()} are not all finite")

    # least squares with the intercept held at the nominal run, which every device shares
    z = np.array([value for value in moves if value != 0.0])
    y = np.array([moves[value] - moves[0.0] for value in z])
    design = np.column_stack([z, z * z])
    (linear, quadratic), *_ = np.linalg.lstsq(design, y, rcond=None)
    return float(linear), float(quadratic)


def needs_wide(moves: dict[float, float], limit: float = WIDE_MOVE) -> bool:
    """True where the log value moves by more than the limit at z = +1 or -1, or where its quadratic turns within the draws' reach."""
    up, down = moves[1.0] - moves[0.0], moves[-1.0] - moves[0.0]
    largest = max(abs(up), abs(down))
    if largest > limit:
        return True

    # a turning point inside |z| < 3 folds the surrogate back on itself, so five runs must place it
    linear, quadratic = (up - down) / 2.0, (up + down) / 2.0
    return largest > FOLD_FLOOR and quadratic != 0.0 and abs(linear / (2.0 * quadratic)) < FOLD_REACH


@dataclass(frozen=True)
class Surrogate:
    keys: pd.DataFrame
    devices: tuple[str, ...]
    centre: np.ndarray
    linear: np.ndarray
    quadratic: np.ndarray
    offset: np.ndarray

    def values(self, z: np.ndarray) -> np.ndarray:
        """Delay or transition at each key (rows) for each row of z (columns), z in units of the lumped sigma."""
        z = np.asarray(z, dtype=float)
        if z.ndim != 2 or z.shape[1] != len(self.devices):
            raise SurrogateError(f"z has shape {z.shape}, expected (draws, {len(self.devices)})")
        if not np.all(np.isfinite(z)):
            raise SurrogateError("z holds values that are not finite")
        log = self.centre[:, None] + self.linear @ z.T + self.quadratic @ (z * z).T
        return np.exp(log) - self.offset[:, None]

    def select(self, mask) -> "Surrogate":
        mask = np.asarray(mask, dtype=bool)
        return Surrogate(self.keys[mask].reset_index(drop=True), self.devices, self.centre[mask], self.linear[mask], self.quadratic[mask], self.offset[mask])


def _log_time(value: float, where: str) -> float:
    if not value > 0 or not math.isfinite(value):
        raise SurrogateError(f"{where} gives {value:g} from the ramp start, not a positive time")
    return math.log(value)


def log_moves(runs: pd.DataFrame, header: Header, devices: tuple[str, ...] | None = None):
    """Log of the crossing time from the ramp start, and of the slew, at every run, by key and quantity.

    Runs hold the columns KEYS, input_edge, device, z, delay and transition, with the nominal run as device ""
    at z = 0. Each item is the key, the quantity, the time added to a delay, the nominal value and the moves of
    each device (every device given, or every device that has runs), z = 0 holding the nominal run.
    """
    columns = KEYS + ["input_edge", "device", "z", "delay", "transition"]
    missing = [column for column in columns if column not in runs.columns]
    if missing:
        raise SurrogateError(f"sensitivity runs have no column {', '.join(missing)}")
    runs = runs.copy()
    runs["when"] = runs["when"].fillna("")
    runs["device"] = runs["device"].fillna("")
    if devices is not None:
        unknown = sorted(set(runs.device) - set(devices) - {""})
        if unknown:
            raise SurrogateError(f"sensitivity runs name devices {', '.join(unknown)}, which the cell does not have")
    if runs.empty:
        raise SurrogateError("no sensitivity runs")

    for key, group in runs.groupby(KEYS, sort=True):
        where = dict(zip(KEYS, key))
        edges = set(group.input_edge)
        if len(edges) != 1:
            raise SurrogateError(f"runs at {where} mix input edges {sorted(edges)}")
        shift = input_offset(header, edges.pop(), float(where["slew"]))
        nominal = group[group.device == ""]
        if len(nominal) != 1 or float(nominal.z.iloc[0]) != 0.0:
            raise SurrogateError(f"{len(nominal)} nominal runs at {where}, expected one at z = 0")
        chosen = devices if devices is not None else tuple(sorted(set(group.device) - {""}))
        for quantity in QUANTITIES:
            added = shift if quantity == "delay" else 0.0
            value = float(nominal[quantity].iloc[0])
            centre = _log_time(value + added, f"nominal {quantity} at {where}")
            moves = {}
            for device in chosen:
                mine = {0.0: centre}
                for run in group[group.device == device].itertuples():
                    z = float(run.z)
                    if z in mine:
                        raise SurrogateError(f"{device} has two runs at z = {z:+g} at {where}")
                    mine[z] = _log_time(float(getattr(run, quantity)) + added, f"{device} at z = {z:+g}, {where}: {quantity}")
                moves[device] = mine
            yield where, quantity, added, value, moves


def fit(runs: pd.DataFrame, header: Header, devices: tuple[str, ...]) -> Surrogate:
    """Surrogate of each key and quantity from sensitivity runs, as log_moves reads them."""
    keys, centre, linear, quadratic, offset = [], [], [], [], []
    for where, quantity, added, nominal, moves in log_moves(runs, header, devices):
        row_linear, row_quadratic = [], []
        for device in devices:
            try:
                first, second = fit_moves(moves[device])
            except SurrogateError as error:
                raise SurrogateError(f"{device} at {where}, {quantity}: {error}") from error
            row_linear.append(first)
            row_quadratic.append(second)
        keys.append(where | {"quantity": quantity, "nominal": nominal})
        centre.append(math.log(nominal + added))
        linear.append(row_linear)
        quadratic.append(row_quadratic)
        offset.append(added)
    return Surrogate(pd.DataFrame(keys), tuple(devices), np.array(centre), np.array(linear, dtype=float).reshape(len(keys), len(devices)),
                     np.array(quadratic, dtype=float).reshape(len(keys), len(devices)), np.array(offset))


def normal_draws(scales, count: int = DRAWS, seed: int = DRAW_SEED) -> np.ndarray:
    """Independent normal z of each device with the given standard deviations, from a fixed seed."""
    scales = np.asarray(scales, dtype=float)
    if scales.ndim != 1 or not np.all(np.isfinite(scales)) or not np.all(scales > 0):
        raise SurrogateError(f"draw scales {scales.tolist()} must be positive and finite")
    return np.random.default_rng(seed).standard_normal((count, scales.size)) * scales


def log_cumulant_differences(linear: np.ndarray, quadratic: np.ndarray, order: int) -> np.ndarray:
    """K(order) - order K(1) of the log value's cumulant function, one per row, for z of unit variance.

    The log value less its centre is a sum of a u + b u^2 over independent unit normals u, whose
    moment function is (1 - 2 t b)^(-1/2) exp(t^2 a^2 / (2 (1 - 2 t b))). The difference is summed in a
    form without the cancellation of K(order) and order K(1), because the spreads are tiny against the value.
    """
    first = 1.0 - 2.0 * quadratic
    higher = 1.0 - 2.0 * order * quadratic
    logs = -0.5 * np.log1p(-2.0 * order * quadratic) + 0.5 * order * np.log1p(-2.0 * quadratic)
    squares = linear * linear * order * (order - 1) / (2.0 * higher * first)
    return np.sum(logs + squares, axis=1)


def moments(surrogate: Surrogate, scales) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Mean, standard deviation and skewness of each key's value under normal z with the given standard deviations.

    These are the limits that the estimator's sample moments reach as the draws grow, so the exact
    value carries no draw error.
    """
    scales = np.asarray(scales, dtype=float)
    if scales.ndim != 1 or scales.size != len(surrogate.devices) or not np.all(np.isfinite(scales)) or not np.all(scales > 0):
        raise SurrogateError(f"scales {scales.tolist()} must be {len(surrogate.devices)} positive finite numbers")
    linear = surrogate.linear * scales
    quadratic = surrogate.quadratic * scales * scales

    # the third moment of exp(b u^2) is finite only for b below 1/6
    reach = quadratic >= 1.0 / (2.0 * 3)
    if np.any(reach):
        row, column = (int(index[0]) for index in np.nonzero(reach))
        raise SurrogateError(f"{surrogate.devices[column]} at {surrogate.keys.iloc[row].to_dict()}: quadratic term "
                             f"{quadratic[row, column]:.4g} in units of its sigma leaves the value without a third moment (limit 1/6)")

    log_mean = surrogate.centre + np.sum(-0.5 * np.log1p(-2.0 * quadratic) + linear * linear / (2.0 * (1.0 - 2.0 * quadratic)), axis=1)
    with np.errstate(over="ignore"):
        second = np.expm1(log_cumulant_differences(linear, quadratic, 2))
        third = np.expm1(log_cumulant_differences(linear, quadratic, 3))
    if not np.all(second > 0):
        row = int(np.nonzero(~(second > 0))[0][0])
        raise SurrogateError(f"surrogate at {surrogate.keys.iloc[row].to_dict()} has no spread")
    scale = np.exp(log_mean)
    return scale - surrogate.offset, scale * np.sqrt(second), (third - 3.0 * second) / second ** 1.5


def exact_spreads(surrogate: Surrogate, scales) -> pd.DataFrame:
    """The estimator's limit for infinitely many draws of the surrogate, one row a key and quantity."""
    mean, std, skew = moments(surrogate, scales)
    with np.errstate(all="ignore"):
        median, low, high = stats.fit_points_many(mean, std, skew)
    finite = np.isfinite(skew) & np.isfinite(low) & np.isfinite(high)
    if not np.all(finite):
        row = int(np.nonzero(~finite)[0][0])
        raise SurrogateError(f"surrogate at {surrogate.keys.iloc[row].to_dict()} gives a skewness of {skew[row]:g}, beyond the estimator's reach")
    table = surrogate.keys.copy()
    table["mean"], table["std"], table["skew"], table["median"] = mean, std, skew, median
    table["early"], table["late"] = median - low, high - median
    table["early_error"], table["late_error"] = 0.0, 0.0
    return table


def batch_errors(values: np.ndarray, batches: int = BATCHES) -> tuple[float, float]:
    """Standard errors of early and late from the spread of the estimator over equal batches of the draws."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < batches * 2 * stats.MINIMUM_SIDE:
        raise SurrogateError(f"{values.size} draws are too few for {batches} batches")
    parts = values[: values.size - values.size % batches].reshape(batches, -1)
    median, low, high = stats.fit_points_many(parts.mean(axis=1), parts.std(axis=1, ddof=1), scipy_stats.skew(parts, axis=1, bias=False))
    scale = 1.0 / math.sqrt(batches)
    return float(np.std(median - low, ddof=1) * scale), float(np.std(high - median, ddof=1) * scale)


def spreads(surrogate: Surrogate, z: np.ndarray) -> pd.DataFrame:
    """The project's estimator applied to the surrogate at each row of z, one row a key and quantity."""
    rows = []
    positions = np.arange(len(surrogate.keys))
    for start in range(0, len(positions), BLOCK):
        # keys in blocks, because a whole cell's values at 100,000 draws need gigabytes
        block = surrogate.select((positions >= start) & (positions < start + BLOCK))
        values = block.values(z)
        for index, key in block.keys.iterrows():
            try:
                spread = stats.fit_spread(values[index])
            except ValueError as error:
                raise SurrogateError(f"surrogate at {key.to_dict()}: {error}") from error
            early_error, late_error = batch_errors(values[index])
            rows.append(key.to_dict() | {
                "count": spread.count, "median": spread.median, "mean": spread.mean, "std": spread.std, "skew": spread.skew,
                "below": spread.below, "above": spread.above, "early": spread.early, "late": spread.late,
                "early_error": early_error, "late_error": late_error,
            })
    return pd.DataFrame(rows)
