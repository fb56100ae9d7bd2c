import math
import re

import lmfit
import numpy as np
import pandas as pd

from . import acm

WEAK_LEVEL = 0.1
STRONG_LEVEL = 10.0
CELL_GEOMETRIES = (("nfet_01v8", 0.42, 0.15), ("nfet_01v8", 0.65, 0.15), ("pfet_01v8", 0.42, 0.15), ("pfet_01v8", 1.0, 0.15))
RESAMPLES = 2000
SEED = 20261219
LEVEL = 0.95

# kit mismatch coefficients, sw_mm_vth0 in V um
KIT_THRESHOLD = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3}

# fitting units keep every lmfit parameter near one
MV_UM = 1e-9
NOI_UNIT = 1e16
PERCENT_UM = 1e-8

# lmfit and the closed-form refit of the bootstrap must agree this closely
AGREEMENT = 1e-4

POINT_COLUMNS = ("device", "w", "l", "region", "target_level", "vg", "vds", "level_forward", "level_reverse", "reachable", "count",
                 "sigma_ln", "ratio_std_mean", "sigma_ln_low", "sigma_ln_high", "nominal_current", "gm_over_id", "threshold_slope", "threshold_slope_error")
MEASURED_COLUMNS = ("vg", "vds", "level_forward", "level_reverse", "count", "sigma_ln", "ratio_std_mean", "sigma_ln_low", "sigma_ln_high",
                    "nominal_current", "threshold_slope", "threshold_slope_error")
SHIFT_COLUMNS = ("device", "w", "l", "instance", "seed", "drawn_delvto", "extracted_shift")
SAMPLE_COLUMNS = ("device", "w", "l", "region", "target_level", "vg", "vds", "instance", "seed", "current")
PARAMETER_FIELDS = ("w", "l", "vt0", "slope", "specific_current", "sheet_current", "phi_t", "toxe", "epsrox", "cox", "n_star")
REGIONS = ("linear", "saturation")


def geometry_key(device: str, w: float, l: float) -> str:
    return f"{device} {float(w):g}x{float(l):g}"


def kit_sigma_vt(device: str, w, l):
    """Sigma of the kit's delvto draw in V, with w and l in um."""
    if device not in KIT_THRESHOLD:
        raise ValueError(f"no kit mismatch expression for device {device!r}")
    w, l = np.asarray(w, dtype=float), np.asarray(l, dtype=float)
    if np.any(~(w > 0)) or np.any(~(l > 0)):
        raise ValueError(f"w and l must be positive, got {w} and {l}")
    sigma = KIT_THRESHOLD[device] / np.sqrt(w * l)
    if device == "nfet_01v8":
        sigma = sigma * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def impurities_from_threshold(sigma_vt, area, n_star, slope, phi_t):
    """N_oi (m^-2) that gives the weak-inversion sigma of ln I_D of a threshold shift, sigma_VT / (n phi_t)."""
    a_vt = np.asarray(sigma_vt, dtype=float) * np.sqrt(np.asarray(area, dtype=float))
    return (a_vt * n_star / (slope * phi_t)) ** 2


def worst(rows: list[dict], field: str) -> dict:
    """The row whose field lies furthest from zero."""
    if not rows:
        raise ValueError(f"no rows to pick the worst {field} from")
    values = [row[field] for row in rows]
    if any(value is None or not math.isfinite(value) for value in values):
        raise ValueError(f"{field} is missing or not finite in a row")
    return rows[int(np.argmax(np.abs(values)))]


def _number(value):
    value = float(value)
    return value if math.isfinite(value) else None


def _same(first: float, second: float) -> bool:
    return abs(first - second) <= 1e-9 * max(abs(first), abs(second), 1.0)


def _interval(values: np.ndarray) -> tuple[float, float]:
    tail = (1.0 - LEVEL) / 2.0
    low, high = np.quantile(values, [tail, 1.0 - tail])
    return float(low), float(high)


def _agree(what: str, fitted: float, closed: float, floor: float) -> None:
    if abs(fitted - closed) > AGREEMENT * max(abs(closed), floor):
        raise ValueError(f"lmfit gave {what} {fitted:.6g} where least squares gives {closed:.6g}; the fit did not converge")


# inputs

def _require(frame: pd.DataFrame, columns, what: str) -> None:
    if not isinstance(frame, pd.DataFrame):
        raise ValueError(f"{what} must be a DataFrame, got {type(frame).__name__}")
    missing = [column for column in columns if column not in frame.columns]
    if missing:
        raise ValueError(f"{what} lacks the columns {', '.join(missing)}")
    if frame.empty:
        raise ValueError(f"{what} holds no rows")


def _finite(frame: pd.DataFrame, columns, what: str) -> None:
    for column in columns:
        values = pd.to_numeric(frame[column], errors="coerce").to_numpy(dtype=float)
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            row = frame.iloc[bad[0]]
            raise ValueError(f"{what}: {column} is not a finite number in {bad.size} rows, first at {geometry_key(row.device, row.w, row.l)}")


def _check_points(points: pd.DataFrame) -> pd.DataFrame:
    _require(points, POINT_COLUMNS, "points")
    points = points.copy()
    _finite(points, ("w", "l", "target_level"), "points")
    regions = set(points.region) - set(REGIONS)
    if regions:
        raise ValueError(f"points: unknown regions {sorted(map(str, regions))}")
    if points.reachable.isna().any() or not points.reachable.isin([True, False]).all():
        raise ValueError("points: reachable must be true or false in every row")
    points["reachable"] = points.reachable.astype(bool)
    points["geometry"] = [geometry_key(*row) for row in points[["device", "w", "l"]].itertuples(index=False)]
    duplicated = points.duplicated(["geometry", "region", "target_level"])
    if duplicated.any():
        row = points[duplicated].iloc[0]
        raise ValueError(f"points: {row.geometry} {row.region} level {row.target_level:g} appears twice")

    reachable = points[points.reachable]
    if reachable.empty:
        raise ValueError("points: no reachable point")
    _finite(reachable, MEASURED_COLUMNS, "points")
    for column in ("sigma_ln", "sigma_ln_low", "sigma_ln_high", "nominal_current"):
        if not (reachable[column].abs() > 0).all():
            raise ValueError(f"points: {column} is zero in a reachable row")
    if not (reachable.threshold_slope > 0).all():
        raise ValueError("points: threshold_slope is zero or negative in a reachable row")
    if not ((reachable.gm_over_id > 0) | reachable.gm_over_id.isna()).all():
        raise ValueError("points: gm_over_id is zero or negative in a reachable row")
    if (reachable.sigma_ln_low > reachable.sigma_ln_high).any():
        raise ValueError("points: sigma_ln_low lies above sigma_ln_high")
    if (reachable.level_forward < 0).any() or (reachable.level_reverse < 0).any():
        raise ValueError("points: a negative inversion level")
    if (reachable["count"] < 2).any():
        raise ValueError("points: fewer than two instances behind a sigma")
    return points


def _check_parameters(parameters: dict) -> dict:
    if not isinstance(parameters, dict) or not parameters:
        raise ValueError("parameters must be a non-empty dict keyed by 'device WxL'")
    table = {}
    for name, entry in parameters.items():
        match = re.fullmatch(r"(\S+) ([0-9.eE+-]+)x([0-9.eE+-]+)", str(name))
        if match is None:
            raise ValueError(f"parameters: key {name!r} is not 'device WxL'")
        missing = [field for field in PARAMETER_FIELDS if field not in entry]
        if missing:
            raise ValueError(f"parameters {name}: lacks {', '.join(missing)}")
        values = {field: float(entry[field]) for field in PARAMETER_FIELDS}
        bad = [field for field, value in values.items() if not math.isfinite(value)]
        if bad:
            raise ValueError(f"parameters {name}: {', '.join(bad)} not finite")
        for field in ("w", "l", "slope", "specific_current", "sheet_current", "phi_t", "cox", "n_star"):
            if not values[field] > 0:
                raise ValueError(f"parameters {name}: {field} is {values[field]}, must be positive")
        device, w, l = match.group(1), float(match.group(2)), float(match.group(3))
        if not (_same(w, values["w"]) and _same(l, values["l"])):
            raise ValueError(f"parameters {name}: holds w {values['w']} and l {values['l']}")
        star = float(acm.n_star(values["slope"], values["cox"], values["phi_t"]))
        if abs(star / values["n_star"] - 1.0) > 1e-3:
            raise ValueError(f"parameters {name}: n_star {values['n_star']:.4g} disagrees with Eq. 4b, {star:.4g}")
        table[geometry_key(device, w, l)] = values | {"device": device}
    return table


def _check_shifts(shifts: pd.DataFrame) -> pd.DataFrame:
    _require(shifts, SHIFT_COLUMNS, "shifts")
    _finite(shifts, ("w", "l", "instance", "drawn_delvto", "extracted_shift"), "shifts")
    shifts = shifts.copy()
    shifts["geometry"] = [geometry_key(*row) for row in shifts[["device", "w", "l"]].itertuples(index=False)]
    duplicated = shifts.duplicated(["geometry", "instance"])
    if duplicated.any():
        row = shifts[duplicated].iloc[0]
        raise ValueError(f"shifts: instance {row.instance} of {row.geometry} appears twice")
    counts = shifts.groupby("geometry").size()
    if (counts < 3).any():
        raise ValueError(f"shifts: fewer than three instances at {', '.join(counts[counts < 3].index)}")
    return shifts.sort_values(["geometry", "instance"])


def _sample_matrices(samples: pd.DataFrame, points: pd.DataFrame) -> dict:
    _require(samples, SAMPLE_COLUMNS, "samples")
    _finite(samples, ("w", "l", "target_level", "instance", "current"), "samples")
    samples = samples.copy()
    samples["geometry"] = [geometry_key(*row) for row in samples[["device", "w", "l"]].itertuples(index=False)]
    samples["level"] = samples.target_level.round(12)
    matrices = {}
    for geometry, group in points[points.reachable].groupby("geometry", sort=False):
        mine = samples[samples.geometry == geometry]
        table = mine.pivot_table(index="instance", columns=["region", "level"], values="current", aggfunc="count")
        columns = []
        for row in group.itertuples():
            column = (row.region, round(float(row.target_level), 12))
            if column not in table.columns:
                raise ValueError(f"samples: no currents at {geometry} {row.region} level {row.target_level:g}")
            if (table[column] != 1).any() or len(table) != int(row.count):
                raise ValueError(f"samples: {geometry} {row.region} level {row.target_level:g} does not hold one current for each of its {int(row.count)} instances")
            columns.append(column)
        currents = mine.pivot_table(index="instance", columns=["region", "level"], values="current", aggfunc="first")[columns].to_numpy(dtype=float)
        signs = np.sign(currents)
        if np.any(currents == 0) or np.any(signs != signs[:1]):
            raise ValueError(f"samples: {geometry} has a zero current or one whose sign differs from the other instances")
        logarithm = np.log(np.abs(currents))
        sigma = logarithm.std(axis=0, ddof=1)
        mismatch = np.abs(sigma / group.sigma_ln.to_numpy() - 1.0)
        if np.any(mismatch > 0.02):
            k = int(np.argmax(mismatch))
            raise ValueError(f"samples: sigma of ln I_D at {geometry} {columns[k][0]} level {columns[k][1]:g} is {sigma[k]:.4g}, "
                             f"points hold {group.sigma_ln.iloc[k]:.4g}")
        matrices[geometry] = (np.sort(mine.instance.unique()), logarithm)
    return matrices


# resampling

def _draws(labels: dict, rng: np.random.Generator) -> dict:
    # groups with the same instance labels get the same draw, so that a seed shared across geometries stays paired
    arrays = list(labels.values())
    shared = all(array.size == arrays[0].size and np.array_equal(array, arrays[0]) for array in arrays)
    if shared:
        drawn = rng.integers(0, arrays[0].size, (RESAMPLES, arrays[0].size))
        return {key: drawn for key in labels}
    return {key: rng.integers(0, array.size, (RESAMPLES, array.size)) for key, array in labels.items()}


def _resampled_variance(values: np.ndarray, draws: np.ndarray) -> np.ndarray:
    if values.ndim == 1:
        values = values[:, None]
    out = np.empty((draws.shape[0], values.shape[1]))
    for start in range(0, draws.shape[0], 200):
        out[start:start + 200] = values[draws[start:start + 200]].var(axis=1, ddof=1)
    if not np.all(out > 0):
        raise ValueError("a resample has zero spread")
    return out


# fits, each on the relative residual of the variance (model over measured, less one)

def _minimize(name: str, start: float, residual, bounded: bool) -> float:
    parameters = lmfit.Parameters()
    parameters.add(name, value=start, min=0.0 if bounded else -np.inf)
    result = lmfit.minimize(residual, parameters, method="leastsq")
    if not result.success:
        raise ValueError(f"lmfit did not converge on {name}: {result.message}")
    return float(result.params[name].value)


def _threshold_closed(area: np.ndarray, variance: np.ndarray) -> np.ndarray:
    x = 1.0 / (area * variance)
    return np.sqrt(x.sum(axis=-1) / (x * x).sum(axis=-1))


def fit_threshold(area, sigma_vt) -> float:
    """A_VT in V m from sigma_VT = A_VT / sqrt(W L)."""
    area, variance = np.asarray(area, dtype=float), np.asarray(sigma_vt, dtype=float) ** 2
    start = float(np.median(np.sqrt(variance * area))) / MV_UM
    value = _minimize("a_vt", start, lambda p: (p["a_vt"].value * MV_UM) ** 2 / area / variance - 1.0, True) * MV_UM
    _agree("A_VT", value, float(_threshold_closed(area, variance)), 0.0)
    return value


def _impurity_closed(coefficient: np.ndarray, variance: np.ndarray) -> np.ndarray:
    a = coefficient / variance
    return a.sum(axis=-1) / (a * a).sum(axis=-1)


def fit_impurities(area, n_star, sigma_ln) -> float:
    """N_oi in m^-2 from Eq. 5a, sigma_ln^2 = N_oi / (W L N*^2)."""
    coefficient = np.asarray(acm.relative_variance_weak(np.asarray(area, dtype=float), 1.0, np.asarray(n_star, dtype=float)), dtype=float)
    variance = np.asarray(sigma_ln, dtype=float) ** 2
    start = float(np.median(variance / coefficient)) / NOI_UNIT
    value = _minimize("n_oi", start, lambda p: p["n_oi"].value * NOI_UNIT * coefficient / variance - 1.0, True) * NOI_UNIT
    _agree("N_oi", value, float(_impurity_closed(coefficient, variance)), 0.0)
    return value


def _current_closed(impurity: np.ndarray, area: np.ndarray, variance: np.ndarray) -> np.ndarray:
    e = 1.0 / (area * variance)
    t = 1.0 - impurity / variance
    return (e * t).sum(axis=-1) / (e * e).sum(axis=-1)


def fit_current_factor(level_forward, level_reverse, area, n_oi, n_star, sigma_ln) -> tuple[float, float]:
    """B_ISQ in m through Eq. 6 held at zero or above, and the unconstrained B_ISQ^2 in m^2."""
    i_f, i_r, area, n_oi, n_star = (np.asarray(value, dtype=float) for value in (level_forward, level_reverse, area, n_oi, n_star))
    variance = np.asarray(sigma_ln, dtype=float) ** 2
    impurity = np.asarray(acm.relative_variance(i_f, i_r, area, n_oi, n_star), dtype=float)
    closed = float(_current_closed(impurity, area, variance))
    scale = float(np.median(variance * area))

    def bounded(p):
        return np.asarray(acm.relative_variance_total(i_f, i_r, area, n_oi, n_star, p["b_isq"].value * PERCENT_UM), dtype=float) / variance - 1.0

    def signed(p):
        return (impurity + p["b_squared"].value * PERCENT_UM**2 / area) / variance - 1.0

    # the bounded fit starts inside the bound, where the transform of a min=0 parameter still has a slope
    start = math.sqrt(max(closed, 0.0) + 0.01 * scale) / PERCENT_UM
    b_isq = _minimize("b_isq", start, bounded, True) * PERCENT_UM
    b_squared = _minimize("b_squared", 0.0, signed, False) * PERCENT_UM**2
    _agree("B_ISQ^2", b_squared, closed, 0.1 * scale)
    _agree("bounded B_ISQ^2", b_isq**2, max(closed, 0.0), 0.1 * scale)
    return b_isq, b_squared


# pieces of fit_all

def _geometries(points: pd.DataFrame, parameters: dict, cells) -> dict:
    table = {}
    for (geometry, device), group in points.groupby(["geometry", "device"], sort=False):
        entry = parameters.get(geometry)
        if entry is None:
            raise ValueError(f"parameters: no entry for {geometry}")
        w, l = float(group.w.iloc[0]), float(group.l.iloc[0])
        table[geometry] = {"device": device, "w": w, "l": l, "area": w * l * 1e-12, "cell": geometry in cells} | {
            field: entry[field] for field in ("vt0", "slope", "specific_current", "sheet_current", "phi_t", "toxe", "epsrox", "cox", "n_star")}
    return table


def _threshold(shifts: pd.DataFrame, geometries: dict, cells: list[str]) -> tuple[dict, list[dict], list[dict]]:
    rng = np.random.default_rng(SEED)
    groups = {geometry: group for geometry, group in shifts.groupby("geometry", sort=False)}
    for geometry in cells:
        if geometry not in groups:
            raise ValueError(f"shifts: no instances at the cell geometry {geometry}")
    areas = {geometry: float(group.w.iloc[0] * group.l.iloc[0] * 1e-12) for geometry, group in groups.items()}
    draws = _draws({geometry: group.instance.to_numpy() for geometry, group in groups.items()}, rng)

    sigma_rows, resampled = [], {}
    for geometry, group in groups.items():
        device, w, l = group.device.iloc[0], float(group.w.iloc[0]), float(group.l.iloc[0])
        kit = float(kit_sigma_vt(device, w, l))
        row = {"geometry": geometry, "device": device, "w": w, "l": l, "instances": int(len(group)), "kit": kit}
        for column, name in (("drawn_delvto", "drawn"), ("extracted_shift", "extracted")):
            values = group[column].to_numpy(dtype=float)
            variance = _resampled_variance(values, draws[geometry])[:, 0]
            resampled[(geometry, name)] = variance
            sigma = float(values.std(ddof=1))
            low, high = _interval(np.sqrt(variance))
            row |= {name: sigma, f"{name}_low": low, f"{name}_high": high, f"{name}_over_kit": sigma / kit}
        sigma_rows.append(row)
    measured = {row["geometry"]: row for row in sigma_rows}

    types, residuals = {}, []
    for device in sorted({geometries[geometry]["device"] for geometry in cells}):
        fitted = [geometry for geometry in cells if geometries[geometry]["device"] == device]
        area = np.array([areas[geometry] for geometry in fitted])
        types[device] = {"geometries": fitted}
        for name in ("drawn", "extracted"):
            value = fit_threshold(area, [measured[geometry][name] for geometry in fitted])
            boot = _threshold_closed(area, np.column_stack([resampled[(geometry, name)] for geometry in fitted]))
            low, high = _interval(boot)
            types[device][name] = {"a_vt": value, "low": low, "high": high}

    for geometry, entry in geometries.items():
        row = {"geometry": geometry, "device": entry["device"], "cell": entry["cell"]}
        if entry["device"] not in types:
            residuals.append(row | {"reason": f"no A_VT for {entry['device']}, which has no cell geometry"})
            continue
        if geometry not in measured:
            residuals.append(row | {"reason": "no threshold shifts at this geometry"})
            continue
        kit = measured[geometry]["kit"]
        row["kit"] = kit
        for name in ("drawn", "extracted"):
            fitted = types[entry["device"]][name]["a_vt"] / math.sqrt(entry["area"])
            row |= {f"sigma_{name}": measured[geometry][name], f"fitted_{name}": fitted,
                    f"residual_{name}_pct": 100.0 * (fitted / measured[geometry][name] - 1.0), f"kit_residual_{name}_pct": 100.0 * (fitted / kit - 1.0)}
        residuals.append(row)
    for device in types:
        rows = [row for row in residuals if row["device"] == device and "reason" not in row]
        cells_only = [row for row in rows if row["cell"]]
        types[device]["worst_residual"] = {name: {field: worst(rows, f"residual_{name}_pct")[field] for field in ("geometry", f"residual_{name}_pct")}
                                           for name in ("drawn", "extracted")}
        types[device]["worst_kit_residual"] = {
            scope: {name: {field: worst(chosen, f"kit_residual_{name}_pct")[field] for field in ("geometry", f"kit_residual_{name}_pct")}
                    for name in ("drawn", "extracted")}
            for scope, chosen in (("cells", cells_only), ("all", rows))}
    return types, residuals, sigma_rows


def _selections(points: pd.DataFrame) -> tuple[pd.DataFrame, pd.DataFrame]:
    reachable = points[points.reachable]
    weak = reachable[reachable.target_level <= WEAK_LEVEL]
    strong = reachable[(reachable.target_level >= STRONG_LEVEL) & (reachable.region == "linear")]
    return weak, strong


def _per_point_sigma(points: pd.DataFrame, matrices: dict | None) -> dict:
    """Resampled sigma of ln I_D at every reachable point, keyed by the points index, or None without samples."""
    if matrices is None:
        return None
    reachable = points[points.reachable]
    rng = np.random.default_rng(SEED + 1)
    draws = _draws({geometry: labels for geometry, (labels, _) in matrices.items()}, rng)
    sigma = {}
    for geometry, group in reachable.groupby("geometry", sort=False):
        _, logarithm = matrices[geometry]
        values = np.sqrt(_resampled_variance(logarithm, draws[geometry]))
        for k, index in enumerate(group.index):
            sigma[index] = values[:, k]
    return sigma


def _impurities(points: pd.DataFrame, geometries: dict, resampled: dict | None, sigma_rows: list[dict]) -> tuple[list[dict], dict]:
    weak, _ = _selections(points)
    measured = {row["geometry"]: row for row in sigma_rows}
    rows, boot = [], {}
    for geometry, entry in geometries.items():
        group = weak[weak.geometry == geometry]
        if group.empty:
            raise ValueError(f"points: no reachable weak-inversion point (level {WEAK_LEVEL:g} or below) at {geometry}")
        area, star = entry["area"], entry["n_star"]
        value = fit_impurities(area, star, group.sigma_ln)
        coefficient = float(acm.relative_variance_weak(area, 1.0, star))
        if resampled is not None:
            variance = np.column_stack([resampled[index] ** 2 for index in group.index])
            boot[geometry] = _impurity_closed(np.full(variance.shape[1], coefficient), variance)
            low, high = _interval(boot[geometry])
            source = "instances"
        else:
            low = fit_impurities(area, star, group.sigma_ln_low)
            high = fit_impurities(area, star, group.sigma_ln_high)
            source = "point intervals"
        row = {"geometry": geometry, "device": entry["device"], "cell": entry["cell"], "points": int(len(group)), "n_oi": value, "low": low, "high": high,
               "n_oi_cm2": value * 1e-4, "low_cm2": low * 1e-4, "high_cm2": high * 1e-4, "interval": source,
               "level_forward_min": float(group.level_forward.min()), "level_forward_max": float(group.level_forward.max())}
        if geometry in measured:
            expected = float(impurities_from_threshold(measured[geometry]["drawn"], area, star, entry["slope"], entry["phi_t"]))
            row |= {"from_sigma_vt": expected, "from_sigma_vt_cm2": expected * 1e-4, "over_sigma_vt": value / expected}
        else:
            row |= {"reason": "no threshold shifts at this geometry"}
        rows.append(row)
    return rows, boot


def _current_fit(group: pd.DataFrame, geometries: dict, n_oi: dict, resampled: dict | None, boot_noi: dict) -> dict:
    entries = [geometries[geometry] for geometry in group.geometry]
    area = np.array([entry["area"] for entry in entries])
    star = np.array([entry["n_star"] for entry in entries])
    noi = np.array([n_oi[geometry] for geometry in group.geometry])
    i_f, i_r = group.level_forward.to_numpy(dtype=float), group.level_reverse.to_numpy(dtype=float)
    b_isq, b_squared = fit_current_factor(i_f, i_r, area, noi, star, group.sigma_ln)
    row = {"points": int(len(group)), "b_isq": b_isq, "b_squared": b_squared, "level_forward_min": float(i_f.min()), "level_forward_max": float(i_f.max())}

    if resampled is not None:
        # N_oi is fitted again on each resample, so the interval carries its spread too
        variance = np.column_stack([resampled[index] ** 2 for index in group.index])
        noi_boot = np.column_stack([boot_noi[geometry] for geometry in group.geometry])
        unit = np.asarray(acm.relative_variance(i_f, i_r, area, 1.0, star), dtype=float)
        squared = _current_closed(noi_boot * unit, area, variance)
        b_low, b_high = _interval(np.sqrt(np.maximum(squared, 0.0)))
        s_low, s_high = _interval(squared)
        source = "instances"
    else:
        b_low, s_low = fit_current_factor(i_f, i_r, area, noi, star, group.sigma_ln_low)
        b_high, s_high = fit_current_factor(i_f, i_r, area, noi, star, group.sigma_ln_high)
        source = "point intervals"
    return row | {"low": b_low, "high": b_high, "b_squared_low": s_low, "b_squared_high": s_high, "interval": source}


def _current_factor(points: pd.DataFrame, geometries: dict, impurity_rows: list[dict], resampled, boot_noi, cells: list[str]) -> tuple[dict, list[dict]]:
    _, strong = _selections(points)
    n_oi = {row["geometry"]: row["n_oi"] for row in impurity_rows}
    types = {}
    for device in sorted({geometries[geometry]["device"] for geometry in cells}):
        fitted = [geometry for geometry in cells if geometries[geometry]["device"] == device]
        group = strong[strong.geometry.isin(fitted)]
        if group.empty:
            raise ValueError(f"points: no reachable linear point at level {STRONG_LEVEL:g} or above for {device} at {', '.join(fitted)}")
        types[device] = {"geometries": fitted} | _current_fit(group, geometries, n_oi, resampled, boot_noi)

    rows = []
    for geometry, entry in geometries.items():
        group = strong[strong.geometry == geometry]
        row = {"geometry": geometry, "device": entry["device"], "cell": entry["cell"]}
        if group.empty:
            rows.append(row | {"reason": f"no reachable linear point at level {STRONG_LEVEL:g} or above"})
            continue
        rows.append(row | _current_fit(group, geometries, n_oi, resampled, boot_noi))
    return types, rows


def _comparison(points: pd.DataFrame, geometries: dict, impurity_rows: list[dict], types: dict) -> list[dict]:
    n_oi = {row["geometry"]: row["n_oi"] for row in impurity_rows}
    rows = []
    for point in points.sort_values(["device", "w", "l", "region", "target_level"]).itertuples():
        entry = geometries[point.geometry]
        row = {"geometry": point.geometry, "device": point.device, "w": float(point.w), "l": float(point.l), "cell": entry["cell"],
               "region": point.region, "target_level": float(point.target_level), "reachable": bool(point.reachable)}
        if not point.reachable:
            gate = {"vg": float(point.vg)} if math.isfinite(point.vg) else {}
            rows.append(row | gate | {"reason": "level not reachable"})
            continue
        if point.device not in types:
            rows.append(row | {"reason": f"no B_ISQ for {point.device}, which has no cell geometry"})
            continue
        model = math.sqrt(float(acm.relative_variance_total(point.level_forward, point.level_reverse, entry["area"], n_oi[point.geometry],
                                                            entry["n_star"], types[point.device]["b_isq"])))
        row |= {"vg": float(point.vg), "vds": float(point.vds), "level_forward": float(point.level_forward), "level_reverse": float(point.level_reverse),
                "model": model, "monte_carlo": float(point.sigma_ln), "low": float(point.sigma_ln_low), "high": float(point.sigma_ln_high),
                "ratio_std_mean": float(point.ratio_std_mean), "ratio": model / float(point.sigma_ln),
                "inside": bool(point.sigma_ln_low <= model <= point.sigma_ln_high)}
        row["log_ratio"] = math.log(row["ratio"])
        row |= first_order(point, entry, n_oi[point.geometry])
        rows.append(row)
    return rows


def first_order(point, entry: dict, n_oi: float) -> dict:
    """The kit's sigma_VT times |d ln I_D / d delvto| of the threshold-slope runs, beside Eq. 4a alone, at one reachable point."""
    sigma_vt = float(kit_sigma_vt(point.device, point.w, point.l))
    figure = sigma_vt * float(point.threshold_slope)
    impurity = math.sqrt(float(acm.relative_variance(point.level_forward, point.level_reverse, entry["area"], n_oi, entry["n_star"])))
    return {"kit_sigma_vt": sigma_vt, "gm_over_id": float(point.gm_over_id), "threshold_slope": float(point.threshold_slope),
            "threshold_slope_error": float(point.threshold_slope_error), "first_order": figure, "first_order_ratio": figure / float(point.sigma_ln),
            "impurity_only": impurity, "impurity_over_first_order": impurity / figure,
            "spread_over_slope": sigma_vt / (entry["slope"] * entry["phi_t"])}


def _first_order_shares(comparison: list[dict], geometries: dict, per_geometry: list[dict]) -> list[dict]:
    """B_ISQ^2 at each linear point of its fit, split into the Monte Carlo's excess over first order and first order's over Eq. 4a."""
    b_isq = {row["geometry"]: row.get("b_isq") for row in per_geometry}
    rows = []
    for row in comparison:
        if "first_order" not in row or row["region"] != "linear" or row["target_level"] < STRONG_LEVEL:
            continue
        area = geometries[row["geometry"]]["area"]
        rows.append({field: row[field] for field in ("geometry", "device", "cell", "target_level", "level_forward", "monte_carlo", "first_order",
                                                     "impurity_only", "first_order_ratio", "impurity_over_first_order", "spread_over_slope")}
                    | {"log_first_order_ratio": math.log(row["first_order_ratio"]),
                       "beyond_first_order": (row["monte_carlo"] ** 2 - row["first_order"] ** 2) * area,
                       "first_order_over_eq_4a": (row["first_order"] ** 2 - row["impurity_only"] ** 2) * area,
                       "b_isq": b_isq.get(row["geometry"])})
    return rows


def _clean(value):
    if isinstance(value, dict):
        return {str(key): _clean(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_clean(item) for item in value]
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, (int, np.integer)):
        return int(value)
    if isinstance(value, (float, np.floating)):
        return _number(value)
    return value


def fit_all(points: pd.DataFrame, shifts: pd.DataFrame, parameters: dict, samples: pd.DataFrame | None = None, cell_geometries=CELL_GEOMETRIES) -> dict:
    points = _check_points(points)
    cells = [geometry_key(*cell) for cell in cell_geometries]
    present = set(points.geometry)
    absent = [cell for cell in cells if cell not in present]
    if absent:
        raise ValueError(f"points: no rows at the cell geometries {', '.join(absent)}")
    table = _check_parameters(parameters)
    shifts = _check_shifts(shifts)
    geometries = _geometries(points, table, cells)

    threshold, residuals, sigma_rows = _threshold(shifts, geometries, cells)
    matrices = _sample_matrices(samples, points) if samples is not None else None
    resampled = _per_point_sigma(points, matrices)
    impurity_rows, boot_noi = _impurities(points, geometries, resampled, sigma_rows)
    current_types, current_rows = _current_factor(points, geometries, impurity_rows, resampled, boot_noi, cells)
    comparison = _comparison(points, geometries, impurity_rows, current_types)
    shares = _first_order_shares(comparison, geometries, current_rows)

    compared = [row for row in comparison if "model" in row]
    worst_rows = []
    for device in sorted({row["device"] for row in compared}):
        for region in REGIONS:
            rows = [row for row in compared if row["device"] == device and row["region"] == region]
            if rows:
                pick = worst(rows, "log_ratio")
                worst_rows.append({field: pick[field] for field in ("device", "region", "geometry", "target_level", "ratio", "inside")})

    return _clean({
        "settings": {"weak_level": WEAK_LEVEL, "strong_level": STRONG_LEVEL, "selected_by": "target_level", "cell_geometries": cells, "resamples": RESAMPLES, "seed": SEED,
                     "level": LEVEL, "interval": "instances" if samples is not None else "point intervals"},
        "geometries": geometries,
        "threshold": threshold,
        "threshold_residuals": residuals,
        "sigma_vt": sigma_rows,
        "impurities": impurity_rows,
        "current_factor": {"types": current_types, "geometries": current_rows},
        "first_order": shares,
        "comparison": comparison,
        "misses": [row for row in compared if not row["inside"]],
        "unreachable": [row for row in comparison if not row["reachable"]],
        "worst": worst_rows,
    })
