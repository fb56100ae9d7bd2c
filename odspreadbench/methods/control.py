import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
from scipy import stats as scipy_stats

from .. import flow, spice, stats
from ..characterise import Cell, deck
from ..device.fits import kit_sigma_vt
from . import parameters
from . import surrogate as surrogate_module
from .surrogate import KEYS, Surrogate

RESAMPLES = 2000
SEED = 20261219
LEVEL = 0.95

DRAW_SEEDS = tuple(range(1, 401))
TARGET_ERROR = 0.02

# three standard errors pass a correct sigma at 99.7 % of geometries, and at the 1251 draws
# that give a 2 % error they still catch the lumped sigma in place of the kit's at either nfet width
# (-21 % at 0.42 um and +9 % at 0.65 um with the device report's A_VT)
BOUND_ERRORS = 3.0


class ControlError(ValueError):
    pass


def relative_error(count: int) -> float:
    """Relative standard error of a normal sample's standard deviation."""
    if count < 2:
        raise ControlError(f"{count} draws give no standard deviation")
    return 1.0 / math.sqrt(2.0 * (count - 1))


# sigma of each instance

def instance_sigmas(cell: Cell, a_vt: dict[str, float]) -> pd.DataFrame:
    """Kit sigma and lumped sigma A_VT / sqrt(W L) of each instance's delvto, in V."""
    if len(cell.sizes) != len(cell.devices):
        raise ControlError(f"{cell.name} gives {len(cell.sizes)} sizes for {len(cell.devices)} devices")
    rows = []
    for instance, model in cell.devices:
        device = parameters.device_type(model)
        if device not in a_vt:
            raise ControlError(f"no A_VT for {device}, which {cell.name} {instance} uses")
        w, l = cell.size(instance)
        rows.append({"instance": instance, "model": model, "device": device, "w": w, "l": l,
                     "kit": float(kit_sigma_vt(device, w, l)), "lumped": a_vt[device] / math.sqrt(w * l)})
    return pd.DataFrame(rows)


def exact_sigma(sigmas: pd.DataFrame) -> pd.Series:
    """Sigma of each instance in V that the exact value draws with, indexed by instance."""
    return sigmas.set_index("instance")["kit"]


def exact_scales(sigmas: pd.DataFrame, devices) -> np.ndarray:
    """Standard deviation of each device's z in units of its lumped sigma, in the given order."""
    indexed = sigmas.set_index("instance")
    missing = [device for device in devices if device not in indexed.index]
    if missing:
        raise ControlError(f"no sigma for {', '.join(missing)}")
    exact = exact_sigma(sigmas)
    return np.array([exact[device] / indexed.loc[device, "lumped"] for device in devices], dtype=float)


# draws of each sample

def _shown(value) -> str:
    return repr(value) if isinstance(value, str) else f"{float(value):g}"


def _lumped_of(lumped, instances) -> np.ndarray:
    values = []
    for instance in instances:
        try:
            value = float(lumped[instance])
        except (KeyError, TypeError, ValueError) as error:
            raise ControlError(f"no lumped sigma for {instance}") from error
        if not math.isfinite(value) or not value > 0:
            raise ControlError(f"lumped sigma of {instance} is {value!r}, not a positive number")
        values.append(value)
    return np.array(values)


def _draw_matrix(draws: pd.DataFrame, seeds, instances, lumped) -> np.ndarray:
    missing = [column for column in ("seed", "instance", "delvto") if column not in draws.columns]
    if missing:
        raise ControlError(f"draws have no column {', '.join(missing)}")
    seeds = [int(seed) for seed in seeds]
    if not seeds:
        raise ControlError("no seeds")
    if len(set(seeds)) != len(seeds):
        raise ControlError("seeds repeat")
    scale = _lumped_of(lumped, instances)

    table = draws[draws.seed.isin(seeds)].copy()
    table["instance"] = table.instance.astype(str).str.lower()
    unknown = sorted(set(table.instance) - set(instances))
    if unknown:
        raise ControlError(f"draws name instances {', '.join(unknown)}, which the cell does not have")
    repeated = table[table.duplicated(["seed", "instance"], keep=False)]
    if not repeated.empty:
        first = repeated.iloc[0]
        raise ControlError(f"seed {first.seed} has more than one draw of {first.instance}")
    values = pd.to_numeric(table.delvto, errors="coerce")
    bad = table[~np.isfinite(values.to_numpy(dtype=float))]
    if not bad.empty:
        first = bad.iloc[0]
        raise ControlError(f"draw of {first.instance} at seed {first.seed} is {_shown(first.delvto)}, not a number")
    table["delvto"] = values

    drawn = table.pivot(index="seed", columns="instance", values="delvto")
    absent = [seed for seed in seeds if seed not in drawn.index]
    if absent:
        raise ControlError(f"no draws at seed {', '.join(str(seed) for seed in absent[:10])}")
    for instance in instances:
        if instance not in drawn.columns or drawn[instance].isna().any():
            lacking = [seed for seed in seeds if instance not in drawn.columns or pd.isna(drawn.loc[seed, instance])]
            raise ControlError(f"no draw of {instance} at seed {', '.join(str(seed) for seed in lacking[:10])}")
    return drawn.loc[seeds, list(instances)].to_numpy(dtype=float) / scale


def draw_matrix(draws: pd.DataFrame, seeds, cell: Cell, lumped) -> np.ndarray:
    """z of each seed (rows) and device (columns, in cell.devices order) in units of the lumped sigma."""
    return _draw_matrix(draws, seeds, tuple(instance for instance, _ in cell.devices), lumped)


# exact value

def exact_spreads(surrogate: Surrogate, scales) -> pd.DataFrame:
    """Estimator values of the surrogate under normal z with the given standard deviation per device, in closed form."""
    if np.size(scales) != len(surrogate.devices):
        raise ControlError(f"{np.size(scales)} scales for {len(surrogate.devices)} devices")
    try:
        return surrogate_module.exact_spreads(surrogate, scales)
    except surrogate_module.SurrogateError as error:
        raise ControlError(f"exact value: {error}") from error


# corrected estimate

def _vector(values, label: str) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ControlError(f"{label} are not all numbers: {error}") from error
    if array.ndim != 1 or array.size == 0:
        raise ControlError(f"{label} must be a non-empty 1-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ControlError(f"{np.count_nonzero(~np.isfinite(array))} of {array.size} {label} are not finite")
    return array


def _early_late(drawn: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    mean = drawn.mean(axis=1)
    std = drawn.std(axis=1, ddof=1)
    if not np.all(std > 0):
        raise ControlError("a resample has zero spread")
    skew = scipy_stats.skew(drawn, axis=1, bias=False)
    median, low, high = stats.fit_points_many(mean, std, skew)
    return median - low, high - median


def _interval(values: np.ndarray, level: float) -> tuple[float, float]:
    if not 0.0 < level < 1.0:
        raise ControlError(f"level must lie between 0 and 1, got {level}")
    tail = (1.0 - level) / 2.0
    low, high = np.quantile(values, [tail, 1.0 - tail])
    return float(low), float(high)


def _positive(label: str, value) -> float:
    number = float(value)
    if not math.isfinite(number) or not number > 0:
        raise ControlError(f"{label} is {value!r}, not a positive number")
    return number


def _spread(values: np.ndarray, label: str) -> stats.Spread:
    try:
        return stats.fit_spread(values)
    except ValueError as error:
        raise ControlError(f"{label}: {error}") from error


@dataclass(frozen=True)
class Corrected:
    count: int
    plain_early: float
    plain_late: float
    plain_early_interval: tuple[float, float]
    plain_late_interval: tuple[float, float]
    surrogate_early: float
    surrogate_late: float
    exact_early: float
    exact_late: float
    early: float
    late: float
    early_interval: tuple[float, float]
    late_interval: tuple[float, float]
    early_residual_interval: tuple[float, float]
    late_residual_interval: tuple[float, float]

    @property
    def plain_early_half(self) -> float:
        return stats.relative_half_width(self.plain_early_interval, self.plain_early)

    @property
    def plain_late_half(self) -> float:
        return stats.relative_half_width(self.plain_late_interval, self.plain_late)

    @property
    def early_half(self) -> float:
        return stats.relative_half_width(self.early_interval, self.early)

    @property
    def late_half(self) -> float:
        return stats.relative_half_width(self.late_interval, self.late)

    @property
    def early_residual_half(self) -> float:
        return stats.relative_half_width(self.early_residual_interval, self.early)

    @property
    def late_residual_half(self) -> float:
        return stats.relative_half_width(self.late_residual_interval, self.late)


def correct(samples, at_draws, exact_early, exact_late, resamples=RESAMPLES, seed=SEED, level=LEVEL, exact_errors=(0.0, 0.0)) -> Corrected:
    """Sample early and late less the surrogate's over the same draws plus its exact value, with bootstrap intervals.

    exact_errors are the standard errors of the exact early and late from their own finite draws; each resample
    takes a normal draw of that size, so the interval holds them too.
    """
    sample = _vector(samples, "samples")
    surrogate = _vector(at_draws, "surrogate values")
    if sample.size != surrogate.size:
        raise ControlError(f"{sample.size} samples but {surrogate.size} surrogate values")
    if resamples < 1:
        raise ControlError(f"resamples must be at least 1, got {resamples}")
    exact_early = _positive("exact early", exact_early)
    exact_late = _positive("exact late", exact_late)
    errors = [float(value) for value in exact_errors]
    if len(errors) != 2 or not all(math.isfinite(value) and value >= 0 for value in errors):
        raise ControlError(f"exact errors {exact_errors!r} must be two numbers of 0 or more")
    plain = _spread(sample, "samples")
    own = _spread(surrogate, "surrogate values")
    early = plain.early - own.early + exact_early
    late = plain.late - own.late + exact_late
    if not (early > 0 and late > 0):
        raise ControlError(f"corrected early {early:g} and late {late:g} must both be positive")

    # one index vector for the sample and its surrogate value keeps each pair together
    rng = np.random.default_rng(seed)
    index = rng.integers(0, sample.size, (resamples, sample.size))
    plain_early, plain_late = _early_late(sample[index])
    own_early, own_late = _early_late(surrogate[index])
    exact_early_drawn = exact_early + errors[0] * rng.standard_normal(resamples)
    exact_late_drawn = exact_late + errors[1] * rng.standard_normal(resamples)
    residual_early, residual_late = plain_early - own_early, plain_late - own_late
    return Corrected(
        count=sample.size,
        plain_early=plain.early, plain_late=plain.late,
        plain_early_interval=_interval(plain_early, level), plain_late_interval=_interval(plain_late, level),
        surrogate_early=own.early, surrogate_late=own.late,
        exact_early=exact_early, exact_late=exact_late,
        early=early, late=late,
        early_interval=_interval(residual_early + exact_early_drawn, level),
        late_interval=_interval(residual_late + exact_late_drawn, level),
        early_residual_interval=_interval(residual_early + exact_early, level),
        late_residual_interval=_interval(residual_late + exact_late, level),
    )


@dataclass(frozen=True)
class Difference:
    early: float
    late: float
    early_interval: tuple[float, float]
    late_interval: tuple[float, float]


def difference(first, first_at, second, second_at, exact_early, exact_late, resamples=RESAMPLES, seed=SEED, level=LEVEL) -> Difference:
    """Corrected early and late of the first set less those of the second, each set resampled on its own."""
    sets = []
    for label, samples, at_draws in (("first", first, first_at), ("second", second, second_at)):
        sample = _vector(samples, f"{label} samples")
        surrogate = _vector(at_draws, f"{label} surrogate values")
        if sample.size != surrogate.size:
            raise ControlError(f"{sample.size} {label} samples but {surrogate.size} surrogate values")
        sets.append((sample, surrogate))
    if resamples < 1:
        raise ControlError(f"resamples must be at least 1, got {resamples}")
    exact_early = _positive("exact early", exact_early)
    exact_late = _positive("exact late", exact_late)

    rng = np.random.default_rng(seed)
    estimates, resampled = [], []
    for (sample, surrogate), label in zip(sets, ("first", "second")):
        plain = _spread(sample, f"{label} samples")
        own = _spread(surrogate, f"{label} surrogate values")
        estimates.append((plain.early - own.early + exact_early, plain.late - own.late + exact_late))
        index = rng.integers(0, sample.size, (resamples, sample.size))
        plain_early, plain_late = _early_late(sample[index])
        own_early, own_late = _early_late(surrogate[index])
        resampled.append((plain_early - own_early + exact_early, plain_late - own_late + exact_late))
    return Difference(
        early=estimates[0][0] - estimates[1][0], late=estimates[0][1] - estimates[1][1],
        early_interval=_interval(resampled[0][0] - resampled[1][0], level),
        late_interval=_interval(resampled[0][1] - resampled[1][1], level),
    )


def surrogate_at_draws(surrogate: Surrogate, draws: pd.DataFrame, seeds, sigmas: pd.DataFrame) -> np.ndarray:
    """The surrogate at each sample's own drawn delvto: keys in rows, seeds in columns."""
    return surrogate.values(_draw_matrix(draws, seeds, surrogate.devices, sigmas.set_index("instance")["lumped"]))


def _key(row) -> tuple:
    return tuple(row[column] for column in KEYS)


def correct_table(samples: pd.DataFrame, draws: pd.DataFrame, surrogate: Surrogate, sigmas: pd.DataFrame, seeds,
                  resamples=RESAMPLES, seed=SEED, level=LEVEL) -> pd.DataFrame:
    """Plain and corrected early and late of every key and quantity, with their intervals."""
    missing = [column for column in KEYS + ["seed", "delay", "transition"] if column not in samples.columns]
    if missing:
        raise ControlError(f"samples have no column {', '.join(missing)}")
    seeds = [int(value) for value in seeds]
    instances = tuple(sigmas.instance)
    if sorted(instances) != sorted(surrogate.devices):
        raise ControlError(f"sigmas name {', '.join(instances)} but the surrogate has {', '.join(surrogate.devices)}")

    samples = samples[samples.seed.isin(seeds)].copy()
    samples["when"] = samples["when"].fillna("")
    keys = surrogate.keys.copy()
    keys["when"] = keys["when"].fillna("")
    sampled = {key: group for key, group in samples.groupby(KEYS, sort=True)}
    modelled = {_key(row) for _, row in keys.iterrows()}
    extra = sorted(set(sampled) - modelled)
    if extra:
        raise ControlError(f"samples at {dict(zip(KEYS, extra[0]))} have no surrogate key")
    lacking = sorted(modelled - set(sampled))
    if lacking:
        raise ControlError(f"surrogate key {dict(zip(KEYS, lacking[0]))} has no samples at seeds {seeds[0]} to {seeds[-1]}")

    at_draws = surrogate_at_draws(surrogate, draws, seeds, sigmas)
    exact = exact_spreads(surrogate, exact_scales(sigmas, surrogate.devices))
    spread = float(scipy_stats.norm.ppf(0.5 + level / 2))

    rows = []
    for index, (_, row) in enumerate(keys.iterrows()):
        key = _key(row)
        group = sampled[key].set_index("seed")
        if group.index.duplicated().any() or sorted(group.index) != sorted(seeds):
            raise ControlError(f"samples at {dict(zip(KEYS, key))} do not hold each of seeds {seeds[0]} to {seeds[-1]} exactly once")
        quantity = row["quantity"]
        try:
            result = correct(group.loc[seeds, quantity].to_numpy(dtype=float), at_draws[index],
                             exact.early.iloc[index], exact.late.iloc[index], resamples, seed, level,
                             (exact.early_error.iloc[index], exact.late_error.iloc[index]))
        except ControlError as error:
            raise ControlError(f"{quantity} at {dict(zip(KEYS, key))}: {error}") from error
        rows.append(dict(zip(KEYS, key)) | {
            "quantity": quantity, "count": result.count,
            "plain_early": result.plain_early, "plain_early_low": result.plain_early_interval[0],
            "plain_early_high": result.plain_early_interval[1], "plain_early_half": result.plain_early_half,
            "plain_late": result.plain_late, "plain_late_low": result.plain_late_interval[0],
            "plain_late_high": result.plain_late_interval[1], "plain_late_half": result.plain_late_half,
            "early": result.early, "early_low": result.early_interval[0], "early_high": result.early_interval[1],
            "early_half": result.early_half,
            "late": result.late, "late_low": result.late_interval[0], "late_high": result.late_interval[1],
            "late_half": result.late_half,
            "early_residual_half": result.early_residual_half, "late_residual_half": result.late_residual_half,
            "surrogate_early": result.surrogate_early, "surrogate_late": result.surrogate_late,
            "exact_early": result.exact_early, "exact_late": result.exact_late,
            "exact_early_error": float(exact.early_error.iloc[index]), "exact_late_error": float(exact.late_error.iloc[index]),
            "early_exact_half": spread * float(exact.early_error.iloc[index]) / abs(result.early),
            "late_exact_half": spread * float(exact.late_error.iloc[index]) / abs(result.late),
        })
    return pd.DataFrame(rows)


# pooled draws against the exact value's sigma

def draw_job(setup: flow.Setup, cell: Cell, seed: int) -> spice.Job:
    """Deck that only prints each instance's drawn delvto at one seed."""
    text, expect = deck(cell, [], setup.header, setup.corner, setup.models["mismatch"], f"draws seed {seed}", seed=seed)

    # without an analysis ngspice ends batch mode with an error, so the deck quits after printing
    if text.count("\n.endc") != 1:
        raise ControlError(f"{cell.name}: the arc deck has no single .endc line")
    text = text.replace("\n.endc", "\nquit\n.endc")
    return spice.Job(f"{cell.name} draws seed {seed}", text, (setup.models["mismatch"], cell.netlist), tuple(expect))


def recorded_draws(root: Path, cells: list[Cell], seeds=DRAW_SEEDS, workers: int | None = None,
                   corner: str = "tt_025C_1v80") -> pd.DataFrame:
    """Drawn delvto of every instance of every cell at every seed, from draw-only decks."""
    setup = flow.prepare(root, corner)
    jobs, plans = [], []
    for cell in cells:
        for seed in seeds:
            jobs.append(draw_job(setup, cell, seed))
            plans.append((cell, seed))
    results = spice.run(jobs, setup.root, workers=workers, quiet=True)
    rows = []
    for (cell, seed), values in zip(plans, results):
        for instance, _ in cell.devices:
            rows.append({"cell": cell.name, "seed": seed, "instance": instance, "delvto": values[f"dv_{instance}"]})
    return pd.DataFrame(rows)


def pool_draws(draws: pd.DataFrame, sigmas: pd.DataFrame, count: float = BOUND_ERRORS, target: float = TARGET_ERROR) -> pd.DataFrame:
    """Draws of each geometry pooled over cells, instances and seeds, repeats dropped, against the exact value's sigma."""
    for label, table, columns in (("draws", draws, ("cell", "seed", "instance", "delvto")),
                                  ("sigmas", sigmas, ("cell", "instance", "device", "w", "l", "kit", "lumped"))):
        missing = [column for column in columns if column not in table.columns]
        if missing:
            raise ControlError(f"{label} have no column {', '.join(missing)}")
    values = pd.to_numeric(draws.delvto, errors="coerce")
    bad = draws[~np.isfinite(values.to_numpy(dtype=float))]
    if not bad.empty:
        first = bad.iloc[0]
        raise ControlError(f"draw of {first.cell} {first.instance} at seed {first.seed} is {_shown(first.delvto)}, not a number")
    draws = draws.assign(delvto=values)

    sigmas = pd.concat([group.assign(exact=group.instance.map(exact_sigma(group)).to_numpy())
                        for _, group in sigmas.groupby("cell", sort=False)], ignore_index=True)
    joined = draws.merge(sigmas, on=["cell", "instance"], how="left", indicator=True)
    unknown = joined[joined._merge != "both"]
    if not unknown.empty:
        first = unknown.iloc[0]
        raise ControlError(f"no sigma for {first.cell} {first.instance}")

    rows = []
    for (device, w, l), group in joined.groupby(["device", "w", "l"], sort=True):
        exact = group.exact.unique()
        if len(exact) != 1:
            raise ControlError(f"{device} {w:g}x{l:g} has instances with different sigmas {exact.tolist()}")
        distinct = np.unique(group.delvto.to_numpy())
        row = {"device": device, "w": w, "l": l, "instances": len(group[["cell", "instance"]].drop_duplicates()),
               "draws": len(group), "distinct": distinct.size,
               "mean": float(distinct.mean()), "std": math.nan, "exact": float(exact[0]), "lumped": float(group.lumped.iloc[0]),
               "ratio": math.nan, "error": math.nan, "bound": math.nan}
        if distinct.size < 2:
            rows.append(row | {"status": "too few"})
            continue
        std = float(np.std(distinct, ddof=1))
        error = relative_error(distinct.size)
        ratio = std / row["exact"] - 1.0
        if error > target:
            status = "too few"
        elif abs(ratio) <= count * error:
            status = "pass"
        else:
            status = "fail"
        rows.append(row | {"std": std, "ratio": ratio, "error": error, "bound": count * error, "status": status})
    if not rows:
        raise ControlError("no draws to pool")
    return pd.DataFrame(rows)


@dataclass(frozen=True)
class DrawCheck:
    table: pd.DataFrame

    @property
    def passed(self) -> bool:
        return bool((self.table.status == "pass").all())

    def lines(self) -> list[str]:
        lines = []
        for row in self.table.itertuples():
            plural = "" if row.instances == 1 else "s"
            line = f"{row.device} {row.w:g}x{row.l:g}: {row.distinct} distinct of {row.draws} draws from {row.instances} instance{plural}"
            if row.distinct > 1:
                line += f", pooled sigma {1e3 * row.std:.3f} mV against {1e3 * row.exact:.3f} mV ({100 * row.ratio:+.2f} %)"
            if row.status == "too few":
                error = f"{100 * relative_error(row.distinct):.2f} %" if row.distinct > 1 else "none"
                line += f", too few for a {100 * TARGET_ERROR:g} % standard error of sigma (these give {error}), not passed"
            else:
                line += f", bound {BOUND_ERRORS:g} x {100 * row.error:.2f} % = {100 * row.bound:.2f} %, {row.status}"
            lines.append(line)
        return lines


def draw_check(root: Path, cells: list[Cell], seeds=DRAW_SEEDS, workers: int | None = None, a_vt: dict[str, float] | None = None,
               corner: str = "tt_025C_1v80") -> DrawCheck:
    """Recorded delvto of every geometry held to the sigma that the exact value uses."""
    if a_vt is None:
        a_vt = parameters.read_threshold(root)
    sigmas = pd.concat([instance_sigmas(cell, a_vt).assign(cell=cell.name) for cell in cells], ignore_index=True)
    draws = recorded_draws(root, cells, seeds, workers, corner)
    check = DrawCheck(pool_draws(draws, sigmas))
    for line in check.lines():
        print(line, file=sys.stderr, flush=True)
    return check
