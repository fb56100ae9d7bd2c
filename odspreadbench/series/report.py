import math
import os
import re
from pathlib import Path

import numpy as np
import pandas as pd
from matplotlib import image
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter

from ..device import fits
from ..device.sweeps import REGIONS, SUPPLY
from .decks import CHUNK, ROLES
from .rules import CONSISTENT, SENSITIVITY_FLOOR, SeriesError, furthest_from_one, ratio_range

DPI = 100
METHODS = {"b": "method b", "c": "method c"}
MODELS = {"acm": "Eq. 6", "lumped": "The lumped threshold model"}
COLOURS = {"kit": "black", "b": "tab:blue", "c": "tab:red", "current": "tab:grey"}
STYLES = {"linear": "-", "saturation": "--"}
POINT_FIELDS = ("device", "w", "l", "long_l", "region", "vds", "target_level", "vg", "reachable")
MEASURED_FIELDS = ("kit_pair", "kit_pair_low", "kit_pair_high", "kit_pair_std_mean", "kit_long", "kit_long_low", "kit_long_high", "kit_long_std_mean",
                   "kit_ratio", "kit_ratio_low", "kit_ratio_high", "pair_current", "long_current", "current_ratio", "middle", "pair_forward",
                   "pair_reverse", "b_pair", "b_long", "b_ratio", "b_step_error", "b_over_kit", "c_pair", "c_long", "c_long_equation", "c_ratio",
                   "c_ratio_equation", "c_over_kit", "level_ratio")
FLAGS = ("b_ratio_inside", "b_follows", "b_pair_inside", "b_long_inside", "c_ratio_inside", "c_follows", "c_pair_inside", "c_long_inside")
WORLD_FIELDS = ("device", "w", "l", "long_l", "region", "target_level", "level_forward", "level_reverse", "level_middle", "current_ratio",
                "sensitivity_lower", "sensitivity_upper", "acm_ratio", "lumped_ratio", "acm_consistent", "lumped_consistent", "scan")
HEADINGS = ("## Models on one ACM channel", "## Kit circuits", "### Summary", "### Weak-inversion hand check", "### Parameters",
            "### Kit Monte Carlo and nominal currents", "### Methods b and c", "### Devices of method c", "### Points not run")


def _table(header: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(header) + " |", "| " + " | ".join("---" for _ in header) + " |"] + ["| " + " | ".join(row) + " |" for row in rows]


def _name(row) -> str:
    return f"{row['device']} {row['w']:g}/{row['l']:g} pair against {row['w']:g}/{row['long_l']:g}"


def _yes(flag) -> str:
    return "yes" if flag else "no"


def _require(frame: pd.DataFrame, fields, what: str) -> None:
    if not isinstance(frame, pd.DataFrame) or frame.empty:
        raise SeriesError(f"{what} are missing or empty")
    missing = [field for field in fields if field not in frame.columns]
    if missing:
        raise SeriesError(f"{what} lack {', '.join(missing)}")


def check_points(points: pd.DataFrame) -> pd.DataFrame:
    _require(points, POINT_FIELDS, "the series points")
    points = points.copy()
    if points.reachable.isna().any() or not points.reachable.isin([True, False]).all():
        raise SeriesError("reachable must be true or false in every point")
    points["reachable"] = points.reachable.astype(bool)
    points["name"] = [_name(row) for _, row in points.iterrows()]
    duplicated = points.duplicated(["name", "region", "target_level"])
    if duplicated.any():
        row = points[duplicated].iloc[0]
        raise SeriesError(f"{row['name']} {row['region']} level {row['target_level']:g} appears twice")
    reached = points[points.reachable]
    if reached.empty:
        raise SeriesError("no series point was reachable")
    _require(points, MEASURED_FIELDS + FLAGS, "the series points")
    for field in MEASURED_FIELDS:
        values = pd.to_numeric(reached[field], errors="coerce").to_numpy(dtype=float)
        if not np.all(np.isfinite(values)):
            raise SeriesError(f"{field} is not a finite number at every reachable point")
    unreached = points[~points.reachable]
    if not unreached.empty and ("reason" not in points.columns or unreached.reason.isna().any()):
        raise SeriesError("an unreachable point carries no reason")
    return points


def check_world(world: pd.DataFrame) -> pd.DataFrame:
    _require(world, WORLD_FIELDS, "the rows of the models on one ACM channel")
    for field in WORLD_FIELDS[5:14]:
        values = pd.to_numeric(world[field], errors="coerce").to_numpy(dtype=float)
        if not np.all(np.isfinite(values)):
            raise SeriesError(f"{field} is not a finite number in every row of the models on one ACM channel")
    world = world.copy()
    world["name"] = [_name(row) for _, row in world.iterrows()]
    return world


def summary(points: pd.DataFrame) -> list[dict]:
    points = check_points(points)
    rows = []
    for (name, region), group in points[points.reachable].groupby(["name", "region"], sort=False):
        row = {"device": group.device.iloc[0], "name": name, "region": region, "points": int(len(group)),
               "levels": [float(level) for level in group.target_level]}
        for field in ("kit_ratio", "current_ratio", "b_ratio", "c_ratio", "c_ratio_equation", "level_ratio"):
            row[field] = ratio_range(group[field])
        for method in METHODS:
            row[f"{method}_ratio_inside"] = int(group[f"{method}_ratio_inside"].astype(bool).sum())
            row[f"{method}_follows"] = int(group[f"{method}_follows"].astype(bool).sum())
            pick = furthest_from_one(group.to_dict("records"), f"{method}_over_kit")
            row[f"{method}_furthest"] = (float(pick["target_level"]), float(pick[f"{method}_ratio"]), float(pick["kit_ratio"]))
        rows.append(row)
    return rows


def world_summary(world: pd.DataFrame) -> list[dict]:
    world = check_world(world)
    scanned = world.scan.astype(bool)
    if not scanned.any() or scanned.all():
        raise SeriesError("the models on one ACM channel need both the sweep's levels and the scan")
    rows = []
    for model in MODELS:
        for region, group in world.groupby("region", sort=False):
            flags = group[f"{model}_consistent"].astype(bool)
            sweep, scan = ~group.scan.astype(bool), group.scan.astype(bool)
            worst = furthest_from_one(group[scan].to_dict("records"), f"{model}_ratio")
            rows.append({"model": model, "region": region, "points": int(sweep.sum()), "consistent": int((flags & sweep).sum()),
                         "ratio": ratio_range(group[f"{model}_ratio"][sweep]),
                         "missed": sorted({float(level) for level in group.target_level[~flags & sweep]}),
                         "scan_points": int(scan.sum()), "scan_consistent": int((flags & scan).sum()),
                         "scan_missed": sorted({float(level) for level in group.target_level[~flags & scan]}),
                         "scan_worst": (float(worst["target_level"]), float(worst[f"{model}_ratio"]))})
    return rows


def world_statements(world: pd.DataFrame) -> list[str]:
    lines = []
    for row in world_summary(world):
        low, high = row["ratio"]
        digits = 6 if row["model"] == "acm" else 4
        where = f"{MODELS[row['model']]} in the {row['region']} region"
        if row["consistent"] == row["points"]:
            text = f"{where} is consistent at all {row['points']} levels of the sweep, with ratios from {low:.{digits}f} to {high:.{digits}f}."
        else:
            text = (f"{where} is consistent at {row['consistent']} of {row['points']} levels of the sweep, with ratios from {low:.{digits}f} to "
                    f"{high:.{digits}f}. It misses the limit at level {_levels(row['missed'])}.")
        level, ratio = row["scan_worst"]
        if row["scan_consistent"] == row["scan_points"]:
            text += f" The scan holds the limit at all {row['scan_points']} levels, and departs furthest at i_f = {level:.3g} ({ratio:.{digits}f})."
        else:
            missed = row["scan_missed"]
            text += (f" The scan misses the limit at {row['scan_points'] - row['scan_consistent']} of its {row['scan_points']} levels, "
                     f"from i_f = {missed[0]:.3g} to {missed[-1]:.3g}, and departs furthest at i_f = {level:.3g} ({ratio:.{digits}f}).")
        lines.append(text)
    return lines


def _levels(values) -> str:
    return ", ".join(f"{value:g}" for value in values)


def statements(points: pd.DataFrame, method: str) -> list[str]:
    points = check_points(points)
    reached = points[points.reachable]
    title = METHODS[method]
    lines = []
    for field, what in ((f"{method}_ratio_inside", "lies inside the kit ratio's interval"), (f"{method}_follows", "follows the kit Monte Carlo")):
        chosen = reached[reached[field].astype(bool)]
        if chosen.empty:
            lines.append(f"{title.capitalize()} {what} at no point.")
            continue
        places = [f"{name}, {region}, at level {_levels(group.target_level)}" for (name, region), group in chosen.groupby(["name", "region"], sort=False)]
        lines.append(f"{title.capitalize()} {what} at {len(chosen)} of {len(reached)} points: " + "; ".join(places) + ".")
    return lines


def weak_pair(w: float, l: float, n_oi: float, n_star: float, b_isq: float) -> float:
    """Eq. 5a with the B_ISQ term for a pair of W/L devices, each through a sensitivity of one half, w and l in um."""
    for name, value in (("w", w), ("l", l), ("N_oi", n_oi), ("N*", n_star)):
        if value is None or not math.isfinite(value) or not value > 0:
            raise SeriesError(f"{name} must be a positive number, got {value!r}")
    if b_isq is None or not math.isfinite(b_isq) or b_isq < 0:
        raise SeriesError(f"B_ISQ must be zero or above, got {b_isq!r}")
    area = w * l * 1e-12
    return math.sqrt(2.0 * 0.25 * (n_oi / n_star ** 2 + b_isq ** 2) / area)


def hand_checks(points: pd.DataFrame, devices: pd.DataFrame, fitted_constants: dict, geometries: dict) -> list[dict]:
    rows = []
    reached = points[points.reachable & (points.region == "linear")]
    for name, group in reached.groupby("name", sort=False):
        row = group.sort_values("target_level").iloc[0]
        key = fits.geometry_key(row["device"], row["w"], row["l"])
        values, entry = fitted_constants[key], geometries[key]
        hand = weak_pair(row["w"], row["l"], values["n_oi"], entry["n_star"], values["b_isq"])
        own = devices[(devices.device == row["device"]) & (devices.w == row["w"]) & (devices.l == row["l"]) & (devices.region == "linear")
                      & (devices.target_level == row["target_level"]) & (devices.group == "pair")]
        if len(own) != len(ROLES["pair"]):
            raise SeriesError(f"{name}: no device rows at linear level {row['target_level']:g}")
        rows.append({"name": name, "target_level": float(row["target_level"]), "level_forward": float(own.level_forward.max()), "hand": hand,
                     "c_pair": float(row["c_pair"]), "ratio": float(row["c_pair"]) / hand})
    return rows


def _minor_label(value: float, _) -> str:
    leading = round(value / 10 ** math.floor(math.log10(value)), 6)
    return f"{value:g}" if leading in (2.0, 5.0) else ""


def plot(points: pd.DataFrame, path: Path) -> None:
    points = check_points(points)
    names = list(dict.fromkeys(points.name))
    columns = min(len(names), 2)
    rows = math.ceil(len(names) / columns)
    figure = Figure(figsize=(4.6 * columns, 3.3 * rows))
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, columns, squeeze=False)
    for axis in axes.flat[len(names):]:
        axis.set_visible(False)
    for axis, name in zip(axes.flat, names):
        for region, style in STYLES.items():
            group = points[(points.name == name) & (points.region == region) & points.reachable].sort_values("target_level")
            if group.empty:
                continue
            axis.fill_between(group.target_level, group.kit_ratio_low, group.kit_ratio_high, color=COLOURS["kit"], alpha=0.12, linewidth=0)
            for field, colour, label in (("kit_ratio", "kit", "kit Monte Carlo"), ("b_ratio", "b", "method b"), ("c_ratio", "c", "method c"),
                                         ("current_ratio", "current", "nominal current")):
                axis.plot(group.target_level, group[field], style, marker="o", markersize=3, color=COLOURS[colour], label=f"{label}, {region}")
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        axis.yaxis.set_minor_formatter(FuncFormatter(_minor_label))
        axis.set_title(name, fontsize=8)
        axis.set_xlabel("target inversion level of the pair", fontsize=8)
        axis.set_ylabel("pair over long device", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", alpha=0.3)
    axes.flat[0].legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, format="png")


def _parameter_rows(measured) -> list[list[str]]:
    rows = []
    for key, pairing in measured.parameters["pairings"].items():
        for role, geometry in (("W/L", pairing["unit"]), ("W/2L", pairing["long"])):
            entry = measured.parameters["geometries"][geometry]
            rows.append([geometry, role] + [f"{entry['regions'][region][field]:{spec}}" for region in REGIONS
                                            for field, spec in (("vt0", ".4f"), ("slope", ".3f"), ("specific_current", ".3e"))]
                        + [f"{entry['n_star']:.4e}"])
    return rows


def _constant_rows(measured) -> list[list[str]]:
    rows = []
    for key, values in measured.parameters["constants"].items():
        pairing = measured.parameters["pairings"][key]
        unit, long = (measured.parameters["geometries"][pairing[name]] for name in ("unit", "long"))
        rows.append([key, f"{values['a_vt'] * 1e9:.2f}", f"{values['a_vt'] / math.sqrt(unit['area']) * 1e3:.2f}",
                     f"{values['a_vt'] / math.sqrt(long['area']) * 1e3:.2f}", f"{values['n_oi'] * 1e-4:.3e}",
                     f"{values['n_oi_low'] * 1e-4:.3e} to {values['n_oi_high'] * 1e-4:.3e}", values["n_oi_source"], f"{values['b_isq'] * 1e8:.3f}",
                     f"{long['n_star'] / unit['n_star']:.3f}"])
    return rows


def _kit_rows(points: pd.DataFrame) -> list[list[str]]:
    rows = []
    for _, row in points.iterrows():
        head = [row["name"], row["region"], f"{row['target_level']:g}", f"{row['vg']:.4f}"]
        if not row["reachable"]:
            rows.append(head + [f"not run ({row['reason']})"] + ["not run"] * 10)
            continue
        rows.append(head + [f"{row['pair_forward']:.4g}", f"{row['middle'] * 1e3:.2f}",
                            f"{100 * row['kit_pair']:.2f} ({100 * row['kit_pair_low']:.2f} to {100 * row['kit_pair_high']:.2f})", f"{100 * row['kit_pair_std_mean']:.2f}",
                            f"{100 * row['kit_long']:.2f} ({100 * row['kit_long_low']:.2f} to {100 * row['kit_long_high']:.2f})", f"{100 * row['kit_long_std_mean']:.2f}",
                            f"{row['kit_ratio']:.3f} ({row['kit_ratio_low']:.3f} to {row['kit_ratio_high']:.3f})", f"{row['pair_current']:.4e}",
                            f"{row['long_current']:.4e}", f"{row['current_ratio']:.3f}"])
    return rows


def _method_rows(points: pd.DataFrame) -> list[list[str]]:
    rows = []
    for _, row in points.iterrows():
        head = [row["name"], row["region"], f"{row['target_level']:g}"]
        if not row["reachable"]:
            rows.append(head + [f"not run ({row['reason']})"] + ["not run"] * 13)
            continue
        rows.append(head + [f"{100 * row['b_pair']:.2f}", f"{100 * row['b_long']:.2f}", f"{row['b_ratio']:.3f}", f"{100 * row['b_step_error']:.4f}",
                            _yes(row["b_ratio_inside"]), f"{_yes(row['b_pair_inside'])}, {_yes(row['b_long_inside'])}",
                            f"{100 * row['c_pair']:.2f}", f"{100 * row['c_long']:.2f}", f"{100 * row['c_long_equation']:.2f}", f"{row['c_ratio']:.3f}",
                            f"{row['c_ratio_equation']:.3f}", _yes(row["c_ratio_inside"]), f"{_yes(row['c_pair_inside'])}, {_yes(row['c_long_inside'])}",
                            f"{row['level_ratio']:.3g}"])
    return rows


def _device_rows(devices: pd.DataFrame) -> list[list[str]]:
    rows = []
    for _, row in devices.iterrows():
        rows.append([f"{row['device']} {row['w']:g}/{row['l']:g}", row["region"], f"{row['target_level']:g}", row["role"], row["acm_region"],
                     f"{row['level_forward']:.4g}", f"{row['level_reverse']:.4g}", f"{100 * row['s_impurity']:.2f}", f"{100 * row['s_current']:.2f}",
                     f"{row['c_sensitivity_impurity']:.3f}",
                     f"{row['c_sensitivity_current']:.3f}" if math.isfinite(row["c_sensitivity_current"]) else f"none, s below {100 * SENSITIVITY_FLOOR:g} %",
                     f"{row['b_share'] / row['sigma_vt'] * 1e-3:.3f}"])
    return rows


def _span(values, spec: str) -> str:
    low, high = ratio_range(values)
    first, last = f"{low:{spec}}", f"{high:{spec}}"
    return first if first == last else f"{first} to {last}"


def _world_rows(world: pd.DataFrame) -> list[list[str]]:
    rows = []
    for (region, level), group in world[~world.scan.astype(bool)].groupby(["region", "target_level"], sort=False):
        sensitivities = pd.concat([group.sensitivity_lower, group.sensitivity_upper])
        rows.append([region, f"{level:g}", _span(group.level_reverse, ".3g"), _span(group.level_middle / group.level_forward, ".4f"),
                     _span(sensitivities, ".6f"), _span(group.acm_ratio, ".6f"), _span(group.lumped_ratio, ".4f"), _span(group.current_ratio, ".6f")])
    return rows


def _check_written(text: str, image_path: Path, run_name: str) -> None:
    missing = [heading for heading in HEADINGS if f"\n{heading}\n" not in text]
    if missing:
        raise SeriesError(f"the written series report lacks {', '.join(missing)}")
    if run_name not in text.splitlines()[2]:
        raise SeriesError("the written series report does not name its run")
    if re.search(r"\b(nan|inf)\b", text):
        raise SeriesError("the written series report holds a figure that is not a number")
    picture = image.imread(image_path, format="png")
    if picture.ndim != 3 or picture.shape[0] < 100 or picture.shape[1] < 100:
        raise SeriesError(f"the series plot {image_path.name} has shape {picture.shape}")


def write_report(root, measured, out, run_name: str, publish: bool = True) -> str:
    if not isinstance(run_name, str) or not run_name.strip():
        raise SeriesError("the report needs the name of the run that made it")
    root, out = Path(root), Path(out)
    points = check_points(measured.points)
    world = check_world(measured.world)
    if measured.devices.empty or measured.draws.empty:
        raise SeriesError("the series measurement holds no device rows or no delvto draws")
    rows = summary(points)
    checks = hand_checks(points, measured.devices, measured.parameters["constants"], measured.parameters["geometries"])
    instances = measured.parameters["instances"]
    try:
        shown = out.resolve().relative_to(root.resolve())
    except ValueError:
        shown = out
    image_path = out.with_suffix(".png")
    reached = points[points.reachable]
    worst = reached.loc[reached.b_step_error.idxmax()]

    lines = [
        "# Series consistency of the mismatch models",
        "",
        f"Written by `{run_name}` into `{shown}`.",
        "",
        "Two equal devices in series, each W/L with the middle node internal to the pair, are compared with one device of the same width at "
        "double length (W/2L). \"MOSFET Mismatch Modeling: A New Approach\" states in its section on the mismatch model for drain current and in its "
        "closing section that its model is consistent for the series association of devices. Each mismatch model is judged first on one ACM "
        "channel, where the two circuits differ in nothing but their topology, and then on the kit's BSIM circuits against the kit Monte Carlo.",
        "",
        "## Models on one ACM channel",
        "",
        "All three devices take one parameter set, the ACM parameters of the W/L device in the region under test. The long device takes half its "
        "specific current and the same N_oi and N*. The gate voltage gives the long device the target forward level by Eq. 1 with the source at 0 V, "
        "and the middle node of the pair is solved from current continuity. Eq. 6 is evaluated for each device of the pair at its own i_f and i_r "
        "and reaches the pair current through d ln I_D / d ln I_k, the derivative with respect to that device's current factor. The lumped threshold "
        "model gives each device of the pair sigma_VT = A_VT / sqrt(W L) and the long device A_VT / sqrt(2 W L), each through its own "
        "d ln I_D / d V_T on the same channel. Both derivatives are central differences of the solved pair over 1 uV and 1e-6 in ln I_k. "
        f"A model is consistent at a point when its pair over long ratio lies within {CONSISTENT:g} of 1. Beside the sweep's levels each model "
        "is judged on a scan of eight levels a decade from i_f = 1e-4 to 1000, so that a departure between the sweep's levels is not missed.",
        "",
    ]
    lines += world_statements(world)
    lines += ["",
              "In the ACM model the lower device's drain conductance equals the upper device's source conductance, so each device reaches the pair "
              "current with a sensitivity of exactly one half, and the middle level is (i_f + i_r)/2, so the logarithms of Eq. 4a add. The lumped "
              "model's ratio depends on the levels alone. With a = sqrt(1 + i_f), m = sqrt(1 + i_m) and r = sqrt(1 + i_r), its square is "
              "(a + r)^2 / 2 (1/(a + m)^2 + 1/(m + r)^2). This is 1 where a = m = r, in weak inversion, and to first order in the linear region. "
              "In saturation it gives 1.031, 1.062 and 1.075 at i_f = 10, 100 and 1000.",
              "",
              "Each cell below gives the range over the pairings, or one figure where they agree to the digits shown. The middle level is given "
              "over i_f.",
              ""]
    lines += _table(["region", "target level", "i_r", "middle level over i_f", "sensitivity of each device", "Eq. 6 ratio", "lumped ratio",
                     "nominal current ratio"], _world_rows(world))

    lines += [
        "",
        "## Kit circuits",
        "",
        "Both circuits get the same gate and drain voltages with source and bulk at 0 V (a pfet takes negative gate and drain voltages), at "
        f"|V_DS| = {REGIONS['linear'] * 1e3:g} mV and {REGIONS['saturation']:g} V. The gate voltage of each target level is the one that gives the pair "
        "that forward level by Eq. 1 with the ACM parameters of the W/2L device in that region, because the W/2L device is the pair's effective device. "
        f"A gate voltage above the {SUPPLY:g} V supply is not run and is listed.",
        "",
        f"The kit Monte Carlo holds {instances} pairs and {instances} long devices, run in decks of {CHUNK} instances with a fixed seed each, and "
        "every level of a region is run in the same decks, so each level sees the same draws. The sigma of ln I_D carries a 95 % bootstrap interval and "
        "std/mean is given beside it. The kit ratio, pair sigma over long-device sigma, carries a 95 % bootstrap interval in which the pairs and "
        "the long devices are resampled as drawn, each set on its own.",
        "",
        "Method b gives each device of the pair sigma_VT = A_VT / sqrt(W L), with the A_VT of its device type fitted by the device stage to the "
        "threshold shifts extracted from the drain current, and the long device A_VT / sqrt(2 W L). Each device's share is sigma_VT times "
        "d ln I_D / d V_T, and the shares are added in quadrature. The derivative is the central difference of nominal runs with the device's "
        "delvto at plus and minus h, with h = sigma_VT / 20. The same difference over plus and minus 2 h gives the step error of the first, "
        "a third of their difference, which must stay below 0.1 % at every point. "
        f"The largest step error reached is {100 * worst['b_step_error']:.4f} % ({worst['name']}, {worst['region']}, level {worst['target_level']:g}).",
        "",
        "Method c injects beside each device a current that scales its drain current by exp(z s), where s is the relative sigma of Eq. 6 computed "
        "in the simulator from the device's own node voltages, so that each device of the pair sees its own i_f and i_r at the middle node. The "
        "N_oi and B_ISQ terms are run at z = +1 and -1 one device at a time and added in quadrature. The long device gets Eq. 6 through the same "
        "injection and, as a second figure, evaluated directly at its own i_f and i_r. Method c's devices take N_oi and N* of the W/L geometry, "
        "the long device too, because Eq. 6 carries the area law in its 1/(W L) and the weak-inversion fit fixes only N_oi / N*^2. The device "
        "whose drain is the pair's drain, and the long device, take the ACM parameters of the region under test, and the lower device of the "
        "pair takes the linear-region parameters, because its drain is the middle node and never sees the 1.8 V drain. B_ISQ is the fitted "
        "value of the device type.",
        "",
        "A method lies inside the kit ratio at a point when its pair over long ratio falls inside the kit ratio's interval. It follows the kit "
        "Monte Carlo at a point when its pair sigma lies inside the kit pair's interval and its long-device sigma inside the kit long device's "
        "interval. BSIM's short-channel terms see two short devices in the pair and one long device, so the kit's nominal currents of the two "
        "circuits differ, and their ratio is given beside the sigma ratios. The last column of the summary is the lower device's i_f over the "
        "long device's, both from Eq. 1 with their own parameters at the same gate voltage. ACM parameters that describe one channel in both "
        "geometries give 1 there, and where they do not, method c's two circuits are not biased alike in the model's own terms.",
        "",
        "### Summary",
        "",
    ]
    summary_rows = []
    for row in rows:
        summary_rows.append([row["device"], row["name"], row["region"], str(row["points"]),
                             f"{row['kit_ratio'][0]:.3f} to {row['kit_ratio'][1]:.3f}", f"{row['current_ratio'][0]:.3f} to {row['current_ratio'][1]:.3f}",
                             f"{row['b_ratio'][0]:.3f} to {row['b_ratio'][1]:.3f}", f"{row['b_ratio_inside']} of {row['points']}",
                             f"{row['b_follows']} of {row['points']}", f"{row['c_ratio'][0]:.3f} to {row['c_ratio'][1]:.3f}",
                             f"{row['c_ratio_equation'][0]:.3f} to {row['c_ratio_equation'][1]:.3f}", f"{row['c_ratio_inside']} of {row['points']}",
                             f"{row['c_follows']} of {row['points']}", f"{row['level_ratio'][0]:.3g} to {row['level_ratio'][1]:.3g}"])
    lines += _table(["device type", "circuits", "region", "points", "kit sigma ratio", "kit nominal current ratio", "method b ratio",
                     "b inside the kit ratio", "b follows the kit", "method c ratio", "method c ratio against Eq. 6", "c inside the kit ratio",
                     "c follows the kit", "lower i_f over long i_f"], summary_rows)
    lines += [""]
    for method in METHODS:
        lines += statements(points, method)
        lines += [""]
    for row in rows:
        b_level, b_ratio, b_kit = row["b_furthest"]
        c_level, c_ratio, c_kit = row["c_furthest"]
        lines.append(f"At {row['name']}, {row['region']}, method b departs furthest from the kit ratio at level {b_level:g} ({b_ratio:.3f} against "
                     f"{b_kit:.3f}) and method c at level {c_level:g} ({c_ratio:.3f} against {c_kit:.3f}).")
    lines += ["", f"![pair over long device against inversion level]({image_path.name})", "",
              "The shaded band is the kit ratio's 95 % interval, on a log scale of the ratio. Solid lines are the linear region and dashed lines "
              "saturation.", ""]

    lines += ["### Weak-inversion hand check", "",
              "A pair of Eq. 5a devices adds each device's sigma through a sensitivity of one half, so sigma_pair^2 = 2 (1/2)^2 (N_oi/N*^2 + B_ISQ^2)/(W L), "
              "which is the long device's (N_oi/N*^2 + B_ISQ^2)/(2 W L). Method c's pair at the lowest reachable linear-region level is held to it here, "
              "with N* of the W/L device. Eq. 5a holds only where the devices' i_f is well below one, which the third column shows.", ""]
    lines += _table(["circuits", "target level", "larger i_f of the two devices", "hand (%)", "method c pair (%)", "method c over hand"],
                    [[row["name"], f"{row['target_level']:g}", f"{row['level_forward']:.3g}", f"{100 * row['hand']:.2f}", f"{100 * row['c_pair']:.2f}",
                      f"{row['ratio']:.3f}"] for row in checks])

    lines += ["", "### Parameters", "",
              "ACM parameters of each geometry, extracted from its own nominal sweeps in each region as the device stage does. The kit's pfet shows "
              "two humps of gm/I_D below moderate inversion and the extraction takes the last local maximum, so two pfet geometries, or two regions "
              "of one, can take their slope factor from different humps (n near 1.4 against n above 2).", ""]
    lines += _table(["geometry", "role", "linear V_T0 (V)", "linear n", "linear I_S (A)", "saturation V_T0 (V)", "saturation n", "saturation I_S (A)",
                     "N* (m^-2)"], _parameter_rows(measured))
    lines += ["", "Fitted constants. sigma_VT is method b's. The last column is the factor by which method c's weak-inversion ratio would move "
              "if the long device took its own N*.", ""]
    lines += _table(["W/L geometry", "A_VT (mV um)", "sigma_VT of W/L (mV)", "sigma_VT of W/2L (mV)", "N_oi (cm^-2)", "95 % interval (cm^-2)", "N_oi from",
                     "B_ISQ (% um)", "N* of W/2L over N* of W/L"], _constant_rows(measured))
    lines += ["", "The kit's delvto draws of the Monte Carlo against the kit expression (3.356 mV um / sqrt(W L) times the width and length factors for "
              "the nfet, 5.856 mV um / sqrt(W L) for the pfet):", ""]
    lines += _table(["circuits", "device", "geometry", "seed", "instances", "drawn sigma (mV)", "kit expression (mV)", "drawn over kit"],
                    [[f"{row['device']} {row['w']:g}/{row['l']:g}", row["role"], row["geometry"], str(row["seed"]), str(row["instances"]),
                      f"{row['drawn'] * 1e3:.2f}", f"{row['kit'] * 1e3:.2f}", f"{row['drawn_over_kit']:.3f}"] for _, row in measured.draws.iterrows()])

    lines += ["", "### Kit Monte Carlo and nominal currents", "",
              "Sigma is the standard deviation of ln I_D over the instances, in percent, with its 95 % bootstrap interval. The pair's i_f is read back from "
              "its nominal current with the W/2L parameters, and V_mid is the nominal middle-node voltage (magnitude).", ""]
    lines += _table(["circuits", "region", "target level", "V_G (V)", "pair i_f", "V_mid (mV)", "pair sigma (%)", "pair std/mean (%)", "long sigma (%)",
                     "long std/mean (%)", "pair over long", "pair I_D (A)", "long I_D (A)", "pair I_D over long I_D"], _kit_rows(points))
    lines += ["", "### Methods b and c", "",
              "The ratio is the pair's sigma over the long device's. \"Inside\" says whether the ratio lies inside the kit ratio's interval, and the "
              "pair's and the long device's figures inside the kit's intervals of the same circuit. Method c's ratio uses the long device through the "
              "injection, and the ratio against Eq. 6 uses Eq. 6 at W/2L evaluated directly.", ""]
    lines += _table(["circuits", "region", "target level", "b pair (%)", "b long (%)", "b ratio", "b step error (%)", "b ratio inside",
                     "b inside (pair, long)", "c pair (%)", "c long (%)", "Eq. 6 long (%)", "c ratio", "c ratio against Eq. 6", "c ratio inside",
                     "c inside (pair, long)", "lower i_f over long i_f"], _method_rows(points))
    lines += ["", "### Devices of method c", "",
              "Each device's i_f and i_r follow from the nominal middle-node voltage with the ACM parameters named in the fifth column, and s is Eq. 6's "
              "relative sigma of each term. The sensitivity is the device's share of the pair's sigma of ln I_D over its own s, which is one half for two "
              "equal devices that obey the ACM model. The last column is method b's d ln I_D / d V_T in 1/mV.", ""]
    lines += _table(["circuits", "region", "target level", "device", "parameters", "i_f", "i_r", "s of N_oi (%)", "s of B_ISQ (%)", "sensitivity, N_oi",
                     "sensitivity, B_ISQ", "method b, d ln I_D / d V_T (1/mV)"], _device_rows(measured.devices))

    lines += ["", "### Points not run", ""]
    unreached = points[~points.reachable]
    if unreached.empty:
        lines.append("Every level of the sweep was reached.")
    else:
        lines += [f"- {row['name']}, {row['region']}, target level {row['target_level']:g}: {row['reason']}" for _, row in unreached.iterrows()]
    text = "\n".join(lines) + "\n"

    # both files go to temporary names first, so a failed check leaves the last report and plot as they were
    out.parent.mkdir(parents=True, exist_ok=True)
    draft_image, draft = drafts(out)
    try:
        plot(points, draft_image)
        draft.write_text(text)
        _check_written(draft.read_text(), draft_image, run_name)
    except Exception:
        for path in (draft, draft_image):
            path.unlink(missing_ok=True)
        raise
    if publish:
        publish_drafts(out)
    return text


def drafts(out: Path) -> tuple[Path, Path]:
    out = Path(out)
    return out.with_name(f".{out.with_suffix('.png').name}.tmp"), out.with_name(f".{out.name}.tmp")


def publish_drafts(out: Path) -> None:
    out = Path(out)
    draft_image, draft = drafts(out)
    os.replace(draft_image, out.with_suffix(".png"))
    os.replace(draft, out)
