import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import acm, fits, sweeps

DPI = 100
COLOURS = {"linear": "tab:blue", "saturation": "tab:red"}
SECTIONS = ("settings", "geometries", "threshold", "threshold_residuals", "sigma_vt", "impurities", "current_factor", "first_order", "comparison",
            "misses", "unreachable", "worst")
LOWEST_SPECIFIED = 1e-4
HIGHEST_SPECIFIED = 100.0


@dataclass
class Written:
    text: str
    moves: dict[Path, Path]

    @property
    def draft(self) -> Path:
        [path] = [staged for staged, final in self.moves.items() if final.suffix == ".md"]
        return path


def temporary(path: Path) -> Path:
    return path.with_name(f".{path.name}.tmp")


def publish(written: Written) -> None:
    """Rename the staged report and plots onto their own names."""
    for staged, final in written.moves.items():
        staged.replace(final)


def _missing(row: dict) -> str:
    return f"not computed ({row.get('reason', 'no value')})"


def _format(row: dict, field: str, scale: float = 1.0, spec: str = ".3g") -> str:
    value = row.get(field)
    if value is None or not math.isfinite(value):
        return _missing(row)
    return f"{value * scale:{spec}}"


def _interval(row: dict, low: str, high: str, scale: float = 1.0, spec: str = ".3g") -> str:
    if row.get(low) is None or row.get(high) is None:
        return _missing(row)
    return f"{row[low] * scale:{spec}} to {row[high] * scale:{spec}}"


def _percent(row: dict, field: str) -> str:
    value = row.get(field)
    return _missing(row) if value is None else f"{value:+.1f} %"


def _table(header: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(header) + " |", "| " + " | ".join("---" for _ in header) + " |"] + ["| " + " | ".join(row) + " |" for row in rows]


def _check(points, shifts, parameters, fitted, run_name) -> tuple:
    if not isinstance(run_name, str) or not run_name.strip():
        raise ValueError("the report needs the name of the run that made it")
    if not isinstance(fitted, dict):
        raise ValueError(f"fitted must be the dict of fit_all, got {type(fitted).__name__}")
    missing = [section for section in SECTIONS if section not in fitted]
    if missing:
        raise ValueError(f"fitted lacks {', '.join(missing)}")
    points = fits._check_points(points)
    shifts = fits._check_shifts(shifts)
    table = fits._check_parameters(parameters)

    geometries = fitted["geometries"]
    for geometry in sorted(set(points.geometry)):
        if geometry not in geometries:
            raise ValueError(f"fitted holds no {geometry}; the fits are older than the points")
        if geometry not in table:
            raise ValueError(f"parameters: no entry for {geometry}")
    if len(fitted["comparison"]) != len(points):
        raise ValueError(f"fitted compares {len(fitted['comparison'])} points, the points hold {len(points)}")
    counts = shifts.groupby("geometry").size()
    for row in fitted["sigma_vt"]:
        if counts.get(row["geometry"]) != row["instances"]:
            raise ValueError(f"fitted took {row['instances']} instances at {row['geometry']}, the shifts hold {counts.get(row['geometry'], 0)}")
    return points, table


def _curve(group, entry: dict, n_oi: float, b_isq: float) -> tuple[np.ndarray, np.ndarray]:
    group = group.sort_values("level_forward")
    forward = group.level_forward.to_numpy(dtype=float)
    drain = np.abs(group.vds.to_numpy(dtype=float))
    if forward.size < 2:
        return forward, np.sqrt(acm.relative_variance_total(forward, group.level_reverse.to_numpy(dtype=float), entry["area"], n_oi, entry["n_star"], b_isq))

    # the drain voltage between points follows the sweep, log-linear in i_f
    grid = np.logspace(np.log10(forward[0]), np.log10(forward[-1]), 200)
    vds = np.interp(np.log(grid), np.log(forward), drain)
    reverse = acm.level_from_potential(acm.potential_from_level(grid) - vds / entry["phi_t"])
    return grid, np.sqrt(acm.relative_variance_total(grid, reverse, entry["area"], n_oi, entry["n_star"], b_isq))


def _plot(device: str, points, fitted: dict, path: Path) -> None:
    geometries = {key: entry for key, entry in fitted["geometries"].items() if entry["device"] == device}
    order = sorted(geometries, key=lambda key: -geometries[key]["area"])
    n_oi = {row["geometry"]: row["n_oi"] for row in fitted["impurities"]}
    b_isq = fitted["current_factor"]["types"][device]["b_isq"]
    columns = min(len(order), 2)
    rows = math.ceil(len(order) / columns)
    figure = Figure(figsize=(4.5 * columns, 3.4 * rows))
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, columns, squeeze=False)
    for axis in axes.flat[len(order):]:
        axis.set_visible(False)

    for axis, geometry in zip(axes.flat, order):
        entry = geometries[geometry]
        for region, colour in COLOURS.items():
            group = points[(points.geometry == geometry) & (points.region == region) & points.reachable]
            if group.empty:
                continue
            sigma = 100 * group.sigma_ln.to_numpy(dtype=float)
            error = [sigma - 100 * group.sigma_ln_low.to_numpy(dtype=float), 100 * group.sigma_ln_high.to_numpy(dtype=float) - sigma]
            axis.errorbar(group.level_forward, sigma, yerr=error, fmt="o", color=colour, markersize=4, capsize=2, label=f"Monte Carlo, {region}")
            level, model = _curve(group, entry, n_oi[geometry], b_isq)
            axis.plot(level, 100 * model, "-", color=colour, label=f"Eq. 6, {region}")
        axis.set_xscale("log")
        axis.set_ylim(bottom=0)
        axis.set_title(f"{device} W/L = {entry['w']:g}/{entry['l']:g} um", fontsize=9)
        axis.set_xlabel("inversion level i_f")
        axis.set_ylabel("sigma of ln I_D (%)")
        axis.grid(True, which="both", alpha=0.3)
    axes.flat[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, format="png")


def _parameters(fitted: dict, parameters: dict) -> list[str]:
    rows = []
    for geometry, entry in fitted["geometries"].items():
        linear = parameters[geometry].get("regions", {}).get("linear")
        own = [f"{linear['vt0']:.4f}", f"{linear['slope']:.3f}", f"{linear['specific_current']:.3e}"] if linear else ["not computed"] * 3
        rows.append([geometry, "yes" if entry["cell"] else "no", f"{entry['vt0']:.4f}", f"{entry['slope']:.3f}", f"{entry['specific_current']:.3e}",
                     f"{entry['sheet_current']:.3e}", f"{entry['n_star']:.4e}"] + own)
    return _table(["geometry (W x L, um)", "used by the cells", "V_T0 (V)", "n", "I_S (A)", "I_SQ (A)", "N* (m^-2)",
                   "linear V_T0 (V)", "linear n", "linear I_S (A)"], rows)


def _threshold(fitted: dict) -> list[str]:
    rows = []
    for device, entry in fitted["threshold"].items():
        rows.append([device, ", ".join(entry["geometries"])] + [
            text for name in ("drawn", "extracted")
            for text in (_format(entry[name], "a_vt", 1e9, ".2f"), _interval(entry[name], "low", "high", 1e9, ".2f"))])
    lines = _table(["device type", "fitted at", "A_VT from drawn delvto (mV um)", "95 % interval", "A_VT from extracted shift (mV um)", "95 % interval"], rows)
    rows = []
    for row in fitted["threshold_residuals"]:
        rows.append([row["geometry"], "yes" if row["cell"] else "no", _format(row, "kit", 1e3, ".2f"),
                     _format(row, "sigma_drawn", 1e3, ".2f"), _format(row, "fitted_drawn", 1e3, ".2f"), _percent(row, "residual_drawn_pct"),
                     _percent(row, "kit_residual_drawn_pct"), _format(row, "sigma_extracted", 1e3, ".2f"), _format(row, "fitted_extracted", 1e3, ".2f"),
                     _percent(row, "residual_extracted_pct"), _percent(row, "kit_residual_extracted_pct")])
    lines += ["", "The residual is the fitted sigma_VT over the sample's own sigma_VT, less one, and the residual against the kit is the fitted sigma_VT "
              "over the kit expression, less one. Every geometry of the sweep is listed, including those that the fit did not use.", ""]
    lines += _table(["geometry", "in the fit", "kit expression (mV)", "sigma_VT of drawn delvto (mV)", "A_VT / sqrt(W L), drawn (mV)", "residual, drawn",
                     "against the kit, drawn", "sigma_VT of extracted shift (mV)", "A_VT / sqrt(W L), extracted (mV)", "residual, extracted",
                     "against the kit, extracted"], rows)
    lines += [""]
    for device, entry in fitted["threshold"].items():
        pick = entry["worst_residual"]["drawn"]
        cells, every = entry["worst_kit_residual"]["cells"]["drawn"], entry["worst_kit_residual"]["all"]["drawn"]
        lines.append(f"The largest residual of the {device} fit to the drawn delvto is {pick['residual_drawn_pct']:+.1f} % at {pick['geometry']}. "
                     f"Against the kit expression it is {cells['kit_residual_drawn_pct']:+.1f} % at {cells['geometry']} among the cell geometries "
                     f"and {every['kit_residual_drawn_pct']:+.1f} % at {every['geometry']} over every geometry.")
    return lines


def _sigma_vt(fitted: dict) -> list[str]:
    rows = []
    for row in fitted["sigma_vt"]:
        rows.append([row["geometry"], str(row["instances"]), _format(row, "drawn", 1e3, ".2f"), _format(row, "extracted", 1e3, ".2f"),
                     _interval(row, "extracted_low", "extracted_high", 1e3, ".2f"), _format(row, "kit", 1e3, ".2f"), _format(row, "drawn_over_kit", 1, ".3f"),
                     _format(row, "extracted_over_kit", 1, ".3f")])
    return _table(["geometry", "instances", "drawn delvto (mV)", "extracted shift (mV)", "95 % interval (mV)", "kit expression (mV)", "drawn over kit",
                   "extracted over kit"], rows)


def _impurities(fitted: dict) -> list[str]:
    rows = []
    for row in fitted["impurities"]:
        rows.append([row["geometry"], str(row["points"]), _interval(row, "level_forward_min", "level_forward_max", 1, ".4g"), _format(row, "n_oi_cm2", 1, ".3e"),
                     _interval(row, "low_cm2", "high_cm2", 1, ".3e"), row["interval"], _format(row, "from_sigma_vt_cm2", 1, ".3e"),
                     _format(row, "over_sigma_vt", 1, ".3f")])
    return _table(["geometry", "weak-inversion points", "their i_f", "N_oi (cm^-2)", "95 % interval (cm^-2)", "interval from", "(sigma_VT sqrt(W L) N* / (n phi_t))^2 (cm^-2)",
                   "fitted over that"], rows)


def _current_factor(fitted: dict) -> list[str]:
    header = ["strong-inversion linear points", "their i_f", "B_ISQ (% um)", "95 % interval (% um)", "unconstrained B_ISQ^2 ((% um)^2)", "95 % interval ((% um)^2)", "interval from"]

    def cells(row):
        if "reason" in row:
            return [_missing(row)] * len(header)
        return [str(row["points"]), _interval(row, "level_forward_min", "level_forward_max", 1, ".4g"), _format(row, "b_isq", 1e8, ".3f"),
                _interval(row, "low", "high", 1e8, ".3f"), _format(row, "b_squared", 1e16, "#.3g"), _interval(row, "b_squared_low", "b_squared_high", 1e16, "#.3g"),
                row["interval"]]

    lines = _table(["device type", "fitted at"] + header, [[device, ", ".join(row["geometries"])] + cells(row) for device, row in fitted["current_factor"]["types"].items()])
    lines += ["", "Each geometry fitted on its own, with its own N_oi:", ""]
    lines += _table(["geometry"] + header, [[row["geometry"]] + cells(row) for row in fitted["current_factor"]["geometries"]])
    return lines


def _first_order(fitted: dict) -> list[str]:
    rows = fitted["first_order"]
    if not rows:
        raise ValueError(f"fitted holds no linear point at level {fitted['settings']['strong_level']:g} or above for the first-order split")
    table = []
    for row in rows:
        table.append([row["geometry"], f"{row['target_level']:g}", f"{row['level_forward']:.4g}", f"{row['spread_over_slope']:.2f}",
                      f"{100 * row['monte_carlo']:.2f}", f"{100 * row['first_order']:.2f}", f"{100 * row['impurity_only']:.2f}",
                      f"{row['first_order_ratio']:.3f}", f"{row['impurity_over_first_order']:.3f}", f"{1e16 * row['beyond_first_order']:#.3g}",
                      f"{1e16 * row['first_order_over_eq_4a']:#.3g}", _format(row, "b_isq", 1e8, ".3f")])
    lines = [
        "In a kit whose mismatch is a threshold shift only, Eq. 4a in the linear region equals the first-order threshold model, the sigma_VT of "
        "the kit expression times |d ln I_D / d V_T|. B_ISQ then comes out 0 only where the kit also follows the ACM model and the spread of ln I_D is first "
        "order in the shift. The table splits B_ISQ^2 at each linear point of its fit, (Monte Carlo^2 less Eq. 4a^2) W L, into the Monte Carlo's "
        "excess over the first-order figure and the first-order figure's excess over Eq. 4a alone (N_oi term, B_ISQ = 0).",
        "",
    ]
    lines += _table(["geometry", "target level", "i_f", "sigma_VT / (n phi_t)", "Monte Carlo (%)", "first-order threshold (%)", "Eq. 4a alone (%)",
                     "first-order over Monte Carlo", "Eq. 4a over first-order", "(Monte Carlo^2 less first-order^2) W L ((% um)^2)",
                     "(first-order^2 less Eq. 4a^2) W L ((% um)^2)", "B_ISQ of the geometry (% um)"], table)

    beyond = [row for row in rows if abs(row["beyond_first_order"]) >= abs(row["first_order_over_eq_4a"])]
    model = [row for row in rows if abs(row["beyond_first_order"]) < abs(row["first_order_over_eq_4a"])]
    far = fits.worst(rows, "log_first_order_ratio")
    ratio = [row["first_order_ratio"] for row in rows]
    share = [row["impurity_over_first_order"] for row in rows]
    lines += ["", f"At these points Eq. 4a alone gives {min(share):.3f} to {max(share):.3f} of the first-order figure, and the first-order figure gives "
              f"{min(ratio):.3f} to {max(ratio):.3f} of the Monte Carlo. It lies furthest from the Monte Carlo at {far['geometry']}, target level "
              f"{far['target_level']:g}, where the kit's sigma_VT is {far['spread_over_slope']:.2f} times n phi_t.", ""]
    groups = {"the Monte Carlo's departure from first order": beyond, "the departure of Eq. 4a from the first-order figure": model}
    named, other = sorted(groups, key=lambda name: len(groups[name]))
    if not groups[named]:
        where = f"{other} is the larger part in magnitude at every point"
    else:
        where = (f"{named} is the larger part in magnitude at {_points(groups[named])}, and {other} at the other "
                 f"{len(groups[other])} point{'s' if len(groups[other]) != 1 else ''}")
    lines.append(f"Of the fitted B_ISQ^2, {where}. B_ISQ in this kit therefore measures these two departures of the kit's BSIM "
                 "model from a first-order threshold shift in the ACM model, not a current-factor mismatch, which the kit does not draw.")
    return lines


def _points(rows: list[dict]) -> str:
    named = [f"{row['geometry']} (i_f = {row['level_forward']:.4g})" for row in rows]
    return named[0] if len(named) == 1 else ", ".join(named[:-1]) + " and " + named[-1]


def _unreachable(fitted: dict) -> list[str]:
    rows = fitted["unreachable"]
    swept = sorted({row["target_level"] for row in fitted["comparison"] if row["target_level"] <= HIGHEST_SPECIFIED})
    if swept and swept[0] <= LOWEST_SPECIFIED:
        covered = "which the sweep covers"
    elif swept:
        covered = f"of which this run sweeps {swept[0]:g} to {swept[-1]:g}"
    else:
        covered = "of which this run sweeps none"
    specification = f"The specification's six decades of inversion level are {LOWEST_SPECIFIED:g} to {HIGHEST_SPECIFIED:g}, {covered}."
    if not rows:
        return [f"Every level of the sweep was reached. {specification}"]

    lines = []
    for row in rows:
        gate = f", where Eq. 1 puts the gate at {row['vg']:.4f} V" if row.get("vg") is not None else ""
        lines.append(f"- {row['geometry']}, {row['region']}, target level {row['target_level']:g}: {row['reason']}{gate}")
    inside = sorted({row["target_level"] for row in rows if row["target_level"] <= HIGHEST_SPECIFIED})
    above = sorted({row["target_level"] for row in rows if row["target_level"] > HIGHEST_SPECIFIED})
    lines += ["", specification]
    if inside:
        lines.append(f"Of these, {_levels(inside)} inside the six decades and {'was' if len(inside) == 1 else 'were'} not reached at the geometries listed.")
    else:
        lines.append("Every geometry reaches every swept level of the six decades in both regions.")
    if above:
        lines.append(f"{_levels(above).capitalize()} above them, {'a further decade' if len(above) == 1 else 'further decades'} that the sweep "
                     "runs wherever the gate stays at or below the supply.")
    return lines


def _levels(levels: list[float]) -> str:
    if len(levels) == 1:
        return f"the level {levels[0]:g} lies"
    return f"the levels {', '.join(f'{level:g}' for level in levels[:-1])} and {levels[-1]:g} lie"


def _comparison(fitted: dict) -> list[str]:
    rows = []
    for row in fitted["comparison"]:
        head = [row["geometry"], row["region"], f"{row['target_level']:g}"]
        if "model" not in row:
            rows.append(head + [_missing(row)] + ["not computed"] * 13)
            continue
        rows.append(head + [f"{row['level_forward']:.4g}", f"{row['level_reverse']:.4g}", f"{row['vg']:.4f}", f"{row['vds']:.4g}",
                            f"{100 * row['monte_carlo']:.2f}", f"{100 * row['low']:.2f} to {100 * row['high']:.2f}", f"{100 * row['ratio_std_mean']:.2f}",
                            f"{100 * row['model']:.2f}", f"{row['ratio']:.3f}", "yes" if row["inside"] else "MISS",
                            f"{row['gm_over_id']:.3f}" if row.get("gm_over_id") is not None and math.isfinite(row["gm_over_id"]) else "gate outside the sweep", f"{row['threshold_slope']:.3f}", f"{100 * row['first_order']:.2f}", f"{row['first_order_ratio']:.3f}"])
    lines = _table(["geometry", "region", "target level", "i_f", "i_r", "V_G (V)", "V_DS (V)", "Monte Carlo sigma of ln I_D (%)", "95 % interval (%)",
                    "std/mean (%)", "Eq. 6 (%)", "Eq. 6 over Monte Carlo", "inside the interval", "gm/I_D (1/V)", "threshold slope (1/V)",
                    "first-order threshold (%)", "first-order over Monte Carlo"], rows)
    lines += ["", "The largest departure of Eq. 6 from the Monte Carlo, by device type and region:", ""]
    lines += _table(["device type", "region", "geometry", "target level", "Eq. 6 over Monte Carlo", "inside the interval"],
                    [[row["device"], row["region"], row["geometry"], f"{row['target_level']:g}", f"{row['ratio']:.3f}", "yes" if row["inside"] else "no"]
                     for row in fitted["worst"]])
    return lines


def _slope_error(fitted: dict) -> str:
    errors = [row["threshold_slope_error"] for row in fitted["comparison"] if "threshold_slope_error" in row]
    if not errors or not all(math.isfinite(error) for error in errors):
        raise ValueError("the comparison holds no finite error of the threshold slope")
    return f"{100 * max(errors):.2g} %"


def _sampling(fitted: dict) -> str:
    counts = sorted({row["instances"] for row in fitted["sigma_vt"]})
    if not counts:
        raise ValueError("fitted holds no sigma_VT row")
    errors = [100 / math.sqrt(2 * (count - 1)) for count in counts]
    if len(counts) == 1:
        return (f"Each geometry draws {counts[0]} instances, so each sigma_VT carries a sampling error of 1/sqrt(2 (N - 1)) = {errors[0]:.1f} %, "
                f"and the kit check holds each drawn sigma_VT within four such errors ({4 * errors[0]:.1f} %) of the kit expression.")
    return (f"The geometries draw {counts[0]} to {counts[-1]} instances, so each sigma_VT carries a sampling error of 1/sqrt(2 (N - 1)) = "
            f"{errors[-1]:.1f} to {errors[0]:.1f} %, and the kit check holds each drawn sigma_VT within four such errors of the kit expression.")


def write(root, points, shifts, parameters, fitted, out, run_name) -> Written:
    """Write the report and its plots to temporary names beside out; publish renames them."""
    root, out = Path(root), Path(out)
    points, _ = _check(points, shifts, parameters, fitted, run_name)
    settings = fitted["settings"]
    devices = sorted(fitted["current_factor"]["types"])
    if not devices:
        raise ValueError("fitted holds no B_ISQ for any device type")
    interval = ("a 95 % bootstrap interval over the instances, with N_oi fitted again on each resample" if settings["interval"] == "instances"
                else "the fit to the lower and to the upper ends of the 95 % bootstrap intervals of the points, because the raw samples were not given")
    try:
        shown = out.resolve().relative_to(Path(root).resolve())
    except ValueError:
        shown = out

    lines = [
        "# Device mismatch of nfet_01v8 and pfet_01v8",
        "",
        f"Written by `{run_name}` into `{shown}`.",
        "",
        "Single nfet_01v8 and pfet_01v8 devices are swept over inversion level in the linear region and in saturation with the kit's own local "
        "mismatch switched on. Method b fits one A_VT for each device type to the threshold shifts, and method c fits N_oi for each "
        "geometry through Eq. 5a and one B_ISQ for each device type through Eq. 6 of \"MOSFET Mismatch Modeling: A New Approach\". "
        "The sigma of the drain current is the standard deviation of ln I_D over the instances, and the ratio std/mean is given beside it.",
        "",
        "In this kit local mismatch is a threshold shift only, because each instance draws delvto and nothing else. B_ISQ therefore has no physical "
        "counterpart here and measures only where Eq. 6 departs from the kit's BSIM model in strong inversion. The paper's 0.35-micron values of N_oi "
        "and B_ISQ belong to another process and are not compared.",
        "",
        f"All fits are made with lmfit on the relative residual of the variance (model over measured, less one). The bootstrap refits each resample "
        f"with the closed-form least-squares solution of the same objective, which is checked against lmfit on the full set. N_oi is fitted to the points whose target "
        f"level is {settings['weak_level']:g} or below, in both regions. B_ISQ is fitted to the linear-region points whose target level is "
        f"{settings['strong_level']:g} or above, with N_oi held at its fitted value and B_ISQ held at zero or above, and the unconstrained B_ISQ^2 is "
        f"given beside it. The target level is the i_f that the gate voltage gives by Eq. 1 with the ACM parameters of the geometry in that region. "
        f"The i_f and i_r in the tables are read back from each point's nominal drain current, and the N_oi and B_ISQ tables give the range of i_f at "
        f"the points that were fitted. A_VT and B_ISQ of a device type are fitted at the geometries that the cells use "
        f"({', '.join(settings['cell_geometries'])}). Each interval is {interval}; a fit that stops at B_ISQ = 0 has no Jacobian, so no interval "
        f"comes from lmfit. Eq. 4a lies 4.7 % below Eq. 5a at i_f = 0.1 in saturation, so N_oi from points up to that level reads low by a few percent, "
        f"and B_ISQ^2 takes up that share in strong inversion.",
        "",
        "## ACM parameters",
        "",
    ]
    lines += _parameters(fitted, parameters)
    lines += ["", "## Threshold mismatch (method b)", "",
              "sigma_VT = A_VT / sqrt(W L). The kit multiplies the nfet's shift by width and length factors, so the area law fails for the small nfets "
              "and the residuals below show by how much.", ""]
    lines += _threshold(fitted)
    lines += ["", "## sigma_VT against the kit expression", "",
              "The kit expression is 3.356 mV um / sqrt(W L) times (0.064/L + 0.992) (0.245/W + 0.965) (0.056/(W L) + 0.999) for the nfet and "
              "5.856 mV um / sqrt(W L) for the pfet, with W and L in um. The interval is a 95 % bootstrap interval over instances. "
              + _sampling(fitted), ""]
    lines += _sigma_vt(fitted)
    lines += ["", "## N_oi (method c)", "",
              "N_oi follows from Eq. 5a, sigma^2 = N_oi / (W L N*^2). The last two columns check it against the weak-inversion relation "
              "sigma(ln I_D) = sigma_VT / (n phi_t), with sigma_VT of the drawn delvto at the same geometry.", ""]
    lines += _impurities(fitted)
    lines += ["", "## B_ISQ (method c)", ""]
    lines += _current_factor(fitted)
    lines += ["", "### What B_ISQ measures in this kit", ""]
    lines += _first_order(fitted)
    lines += ["", "## Eq. 6 against the kit Monte Carlo", "",
              "Eq. 6 is evaluated with the N_oi of each geometry and the B_ISQ of its device type at the i_f and i_r of each point. A point whose Monte Carlo "
              "interval does not hold Eq. 6 is a miss and is listed below. The first-order threshold figure is the kit expression's sigma_VT of the "
              "geometry times the threshold slope |d ln I_D / d V_T|, taken at the point's gate voltage and drain from nominal runs with the device's delvto at "
              f"0, ±{sweeps.THRESHOLD_STEP * 1e3:g} and ±{2 * sweeps.THRESHOLD_STEP * 1e3:g} mV (the two central differences blended to fourth order). "
              "It is not gm/I_D of the sweep, because BSIM's mobility and drain terms see V_G and V_T apart in strong inversion, and both are "
              "given. The largest step error of the 1 mV difference at any point, an upper estimate of the blend's own error, is "
              f"{_slope_error(fitted)}.", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    moves = {}
    for device in devices:
        name = f"{out.stem}_{device}.png"
        staged = temporary(out.parent / name)
        _plot(device, points, fitted, staged)
        moves[staged] = out.parent / name
        lines += [f"![{device}: sigma of ln I_D against inversion level]({name})", ""]
    lines += _comparison(fitted)

    lines += ["", "## Unreachable levels", ""]
    lines += _unreachable(fitted)

    lines += ["", "## Misses", ""]
    if fitted["misses"]:
        lines += [f"- {row['geometry']}, {row['region']}, target level {row['target_level']:g}: Eq. 6 gives {100 * row['model']:.2f} %, the Monte Carlo "
                  f"{100 * row['monte_carlo']:.2f} % ({100 * row['low']:.2f} to {100 * row['high']:.2f} %), a ratio of {row['ratio']:.3f}"
                  for row in fitted["misses"]]
    else:
        lines.append("Eq. 6 lies inside the Monte Carlo interval at every reachable point.")

    text = "\n".join(lines) + "\n"
    temporary(out).write_text(text)
    moves[temporary(out)] = out
    return Written(text, moves)
