import math
import re
import tomllib
from pathlib import Path

import numpy as np

from .. import kit, spice, verdict
from ..device import acm, nominal, sweeps
from ..device.sweeps import DEVICES

FIELDS = {"voltage": ("vt0", "slope", "phi_t", "n_star"), "current": ("specific_current", "phi_t", "n_star")}
NODE = re.compile(r"[A-Za-z0-9_]+")
SERIES_BELOW = acm.SERIES_BELOW

# the channel current that method c scales and reads its levels from is that of a static copy of the moved device
# (kit.static_models: no intrinsic charge, no capacitance), less the junction leakage of a channel-less twin of the
# copy. the twin takes this threshold shift on the kit's own nominal threshold parameter, which the
# kit multiplies by its width and length factors (delvto about 15 V at the inverter's geometries)
CHANNEL_OFF = 5.0


def _number(label, value, lower=None):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{label} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"{label} is not finite: {value!r}")
    if lower == "positive" and not number > 0:
        raise ValueError(f"{label} must be above 0, got {number:g}")
    if lower == "zero" and number < 0:
        raise ValueError(f"{label} must be at least 0, got {number:g}")
    return number


def _polarity(device):
    if device not in DEVICES:
        raise ValueError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    return DEVICES[device].polarity


def _size(w, l):
    return _number("w", w, "positive"), _number("l", l, "positive")


def _parameters(parameters, fields):
    if not hasattr(parameters, "get"):
        raise ValueError(f"acm parameters are not a mapping: {parameters!r}")
    missing = [field for field in fields if parameters.get(field) is None]
    if missing:
        raise ValueError(f"acm parameters have no {', '.join(missing)}")
    return {field: _number(field, parameters[field], None if field == "vt0" else "positive") for field in fields}


def node_names(name):
    if not isinstance(name, str) or not acm.NODE_NAME.fullmatch(name):
        raise ValueError(f"instance name is not a node name: {name!r}")
    return {
        "drain": f"{name}_drain",
        "forward": acm.level_node(f"{name}_forward"),
        "reverse": acm.level_node(f"{name}_reverse"),
        "impurity": f"{name}_sigma_impurity",
        "current": f"{name}_sigma_current",
        "channel": f"{name}_channel_current",
        "sense": f"v{name}_sense",
        "channel_sense": f"v{name}_channel_sense",
        "injection": f"b{name}_mismatch",
        "copy": f"x{name}_channel",
        "static_sense": f"v{name}_static_sense",
        "static": f"x{name}_static",
    }


def relative_sigma(level_forward, level_reverse, w, l, n_oi, n_star, b_isq):
    w, l = _size(w, l)
    area = w * l * 1e-12
    n_oi = _number("N_oi", n_oi, "zero")
    b_isq = _number("B_ISQ", b_isq, "zero")

    # the variance of eq. 4a is proportional to N_oi, which may be zero here
    variance = n_oi * acm.relative_variance(level_forward, level_reverse, area, 1.0, n_star)
    return np.sqrt(variance)[()], b_isq / math.sqrt(area)


def _node(name, expression):
    # 1 A per unit into 1 ohm, as in the newton nodes
    return [f"b{name} 0 {name} i = {expression}", f"r{name} {name} 0 1"]


def _bulk_referenced(node, bulk, polarity):
    return f"(v({node}) - v({bulk}))" if polarity > 0 else f"(v({bulk}) - v({node}))"


def _static_copies(name, device, w, l, nodes, polarity):
    names = node_names(name)
    wrapper = f"{name}_channel"
    static = kit.static_name(f"sky130_fd_pr__{device}")

    # the channel-less copy: the kit folds its agauss parameter into the instance line, so a delvto or swx_vth
    # given on the instance is dropped without a word; a .param in a wrapper shadows the kit's global for the
    # one instance inside it, and the shift holds in every run of the deck, alter or not
    lines = [
        f".subckt {wrapper} d g s b",
        f".param {kit.THRESHOLD_PARAMETER.format(device=f'sky130_fd_pr__{device}')} = {polarity * CHANNEL_OFF:g}",
        f"xkit d g s b {static} w={w:g} l={l:g}",
        ".ends",
    ]

    # unity sources drive both copies from the real terminals, so they load none of them
    terminals = []
    for label, node in zip(("drain", "gate", "source", "bulk"), nodes):
        terminals.append(f"{wrapper}_{label}")
        lines.append(f"e{wrapper}_{label} {wrapper}_{label} 0 {node} 0 1")
    lines.append(f"{names['static_sense']} {wrapper}_drain {name}_static_inner 0")
    lines.append(f"{names['static']} {name}_static_inner {' '.join(terminals[1:])} {static} w={w:g} l={l:g}")
    lines.append(f"{names['channel_sense']} {wrapper}_drain {wrapper}_inner 0")
    lines.append(f"{names['copy']} {wrapper}_inner {' '.join(terminals[1:])} {wrapper}")
    return lines


def device_lines(name, device, w, l, nodes, parameters, n_oi, b_isq, z_impurity, z_current, level="voltage"):
    polarity = _polarity(device)
    w, l = _size(w, l)
    area = w * l * 1e-12
    names = node_names(name)
    if isinstance(nodes, str) or len(nodes) != 4:
        raise ValueError(f"nodes must be drain, gate, source and bulk, got {nodes!r}")
    for node in nodes:
        if not isinstance(node, str) or not NODE.fullmatch(node):
            raise ValueError(f"{node!r} is not a node name")
    drain, gate, source, bulk = nodes
    if level not in FIELDS:
        raise ValueError(f"level must come from one of {', '.join(FIELDS)}, got {level!r}")
    values = _parameters(parameters, FIELDS[level])
    n_oi = _number("N_oi", n_oi, "zero")
    b_isq = _number("B_ISQ", b_isq, "zero")
    z_impurity = _number("z of the N_oi term", z_impurity)
    z_current = _number("z of the B_ISQ term", z_current)

    lines = [
        f"{names['sense']} {drain} {names['drain']} 0",
        f"x{name} {names['drain']} {gate} {source} {bulk} sky130_fd_pr__{device} w={w:g} l={l:g}",
    ]
    impurity = z_impurity != 0 and n_oi > 0
    current = z_current != 0 and b_isq > 0
    if not (impurity or current):
        return lines

    # channel current, the static copy's DC drain current less the junction leakage of its channel-less twin
    lines += _static_copies(name, device, w, l, nodes, polarity)
    channel = f"(i({names['static_sense']}) - i({names['channel_sense']}))"
    exponent = []

    # n_oi term at the instantaneous inversion levels
    if impurity:
        phi_t = f"{values['phi_t']:.17g}"
        if level == "current":
            potential = f"{name}_drain_potential"
            lines += _node(potential, f"{_bulk_referenced(drain, source, polarity)} / {phi_t}")
            lines += _node(names["channel"], f"{polarity:d} * {channel} / {values['specific_current']:.17g}")
            lines += acm.current_level_node_lines(name, names["channel"], potential)
        else:
            vt0, slope = (f"{values[field]:.17g}" for field in ("vt0", "slope"))
            pinch = f"({_bulk_referenced(gate, bulk, polarity)} - {vt0}) / {slope}"
            for label, terminal in (("forward", source), ("reverse", drain)):
                potential = f"{name}_{label}_potential"
                lines += _node(potential, f"({pinch} - {_bulk_referenced(terminal, bulk, polarity)}) / {phi_t}")
                lines += acm.newton_node_lines(f"{name}_{label}", potential)

        # ln((1 + i_f)/(1 + i_r))/(i_f - i_r) as ln(1 + d)/d/(1 + i_r), with a series near d = 0.
        # the levels are clamped at zero because newton iterates of q below zero give negative levels,
        # 1 + d below zero and a failed operating point. d stays inline, because on a node of its own
        # it left the operating point 5e-5 off in s
        if level == "current":
            bracket = acm.current_bracket_expression(name)
        else:
            forward, reverse = (f"max(v({names[label]}), 0)" for label in ("forward", "reverse"))
            d = f"(({forward} - {reverse}) / (1 + {reverse}))"
            series = f"1 - {d} / 2 + {d} * {d} / 3 - {d} * {d} * {d} / 4"
            bracket = f"(abs({d}) < {SERIES_BELOW:g} ? {series} : ln(1 + {d}) / {d}) / (1 + {reverse})"
        weak = float(acm.relative_variance_weak(area, n_oi, values["n_star"]))
        lines += _node(names["impurity"], f"sqrt({weak:.17g} * {bracket})")
        exponent.append(f"{z_impurity:.17g} * v({names['impurity']})")

    # b_isq term, constant for the instance
    if current:
        lines += _node(names["current"], f"{b_isq / math.sqrt(area):.17g}")
        exponent.append(f"{z_current:.17g} * v({names['current']})")

    # drain to source beside the sensed branch, so the external drain current gains the channel current times exp(z s) - 1
    lines.append(f"{names['injection']} {drain} {source} i = {channel} * (exp({' + '.join(exponent)}) - 1)")
    return lines


# level comparison over the inverter's ranges

REPORT = Path("reports") / "injection_tt_025C_1v80.md"
MISMATCH = Path("cells") / "mismatch.toml"
CORNERS = Path("cells") / "corners.toml"
DEVICE_REPORT = Path("reports") / "device.md"
INVERTER = ("nfet_01v8 0.65x0.15", "pfet_01v8 1x0.15")
GRID = 10
LOW_DRAIN = 0.01


def _table(path, text, field):
    try:
        entries = tomllib.loads(text).get(field)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from error
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"{path} holds no [[{field}]] entry")
    return entries


def read_mismatch(root):
    """N_oi (m^-2) of each cell geometry and B_ISQ (m) of each device type, from the device stage's file."""
    path = Path(root) / MISMATCH
    if not path.is_file():
        raise ValueError(f"mismatch parameters {path} are missing; make device writes them")
    text = path.read_text()
    impurities = {}
    for entry in _table(path, text, "impurities"):
        key = f"{entry.get('device')} {_number('w', entry.get('w'), 'positive'):g}x{_number('l', entry.get('l'), 'positive'):g}"
        impurities[key] = 1e4 * _number(f"n_oi of {key}", entry.get("n_oi"), "positive")
    current = {entry.get("device"): 1e-8 * _number(f"b_isq of {entry.get('device')}", entry.get("b_isq"), "zero")
               for entry in _table(path, text, "current_factor")}
    missing = [key for key in INVERTER if key not in impurities] + [device for device in DEVICES if device not in current]
    if missing:
        raise ValueError(f"{path} has no entry for {', '.join(missing)}")
    return impurities, current


def read_supplies(root):
    path = Path(root) / CORNERS
    if not path.is_file():
        raise ValueError(f"corner file {path} is missing")
    supplies = {}
    for entry in _table(path, path.read_text(), "corner"):
        supplies[entry.get("name")] = _number(f"vdd of {entry.get('name')}", entry.get("vdd"), "positive")
    if len(supplies) < 2:
        raise ValueError(f"{path} lists {len(supplies)} corner, the nominal and the low supply are both needed")
    return supplies


def grid(supply):
    gates = np.linspace(0.0, supply, GRID)
    drains = np.concatenate([[LOW_DRAIN], np.linspace(supply / (GRID - 1), supply, GRID - 1)])
    return [(gate, drain) for gate in gates for drain in drains]


def level_job(geometry, entry, n_oi, supply, models, static):
    polarity = geometry.polarity
    source = "0" if polarity > 0 else "vdd"
    lines = ["vm_plain d d_plain 0", f"xplain d_plain g {source} {source} {geometry.model} w={geometry.w:g} l={geometry.l:g}"]
    for mode in FIELDS:
        lines.append(f"vm_{mode} d d_{mode} 0")
        lines += device_lines(mode, geometry.device, geometry.w, geometry.l, (f"d_{mode}", "g", source, source), entry, n_oi, 0.0, 1.0, 0.0, level=mode)
    runs, expect = [], []
    for index, (gate, drain) in enumerate(grid(supply)):
        runs += [f"alter vg dc = {gate if polarity > 0 else supply - gate:.9g}", f"alter vd dc = {drain if polarity > 0 else supply - drain:.9g}", "op"]
        printed = {f"plain_{index}": "i(vm_plain)"}
        for mode in FIELDS:
            names = node_names(mode)
            printed |= {f"{mode}_forward_{index}": f"v({names['forward']})", f"{mode}_reverse_{index}": f"v({names['reverse']})",
                        f"{mode}_sigma_{index}": f"v({names['impurity']})"}
        for name, vector in printed.items():
            runs += [f"let {name} = {vector}", f"print {name}"]
            expect.append(name)
    text = "\n".join([
        f"* method c levels against bsim over the inverter's ranges, {geometry.label} at {supply:g} V",
        f'.include "$ROOT/{models}"',
        f'.include "$ROOT/{static}"',
        f".temp {entry['temperature']:g}",
        f"vdd vdd 0 {supply:g}",
        "vd d 0 0",
        "vg g 0 0",
        *lines,
        ".control",
        "set numdgt=15",
        *runs,
        ".endc",
        ".end",
    ])
    return spice.Job(f"injection levels {geometry.label} {supply:g} V", text, (models, static), tuple(expect))


def measure(root, workers):
    root = Path(root)
    models = nominal.write_models(root)
    geometries = [geometry for geometry in sweeps.GEOMETRIES if geometry.key in INVERTER]
    entries, _ = nominal.parameters(root, geometries, models, workers)
    impurities, current_factors = read_mismatch(root)
    supplies = read_supplies(root)
    keys = [(corner, supply, geometry) for corner, supply in supplies.items() for geometry in geometries]
    jobs = [level_job(geometry, entries[geometry.key], impurities[geometry.key], supply, models["nominal"], models["static"])
            for _, supply, geometry in keys]
    results = spice.run(jobs, root, workers=workers, quiet=True)

    rows = []
    for (corner, supply, geometry), job, values in zip(keys, jobs, results):
        entry = entries[geometry.key]
        n_oi = impurities[geometry.key]
        for index, (gate, drain) in enumerate(grid(supply)):
            current = geometry.polarity * values[f"plain_{index}"]
            if not current > 0:
                raise ValueError(f"{job.label}: the plain device carries {current:g} A at V_GS {gate:g} V, V_DS {drain:g} V, so BSIM gives no level")

            # bsim's level is its own drain current read through eq. 1 with the same I_S
            forward, reverse = acm.levels_from_current(current / entry["specific_current"], drain / entry["phi_t"])
            sigma, _ = relative_sigma(forward, reverse, geometry.w, geometry.l, n_oi, entry["n_star"], 0.0)
            row = {"corner": corner, "supply": supply, "geometry": geometry.key, "gate": gate, "drain": drain, "current": current,
                   "bsim_forward": float(forward), "bsim_reverse": float(reverse), "bsim_sigma": float(sigma)}
            for mode in FIELDS:
                row[f"{mode}_forward"] = values[f"{mode}_forward_{index}"]
                row[f"{mode}_reverse"] = values[f"{mode}_reverse_{index}"]
                row[f"{mode}_sigma"] = values[f"{mode}_sigma_{index}"]
            rows.append(row)
    return {"entries": entries, "impurities": impurities, "current_factors": current_factors, "supplies": supplies, "rows": rows,
            "models": models["nominal"]}


def worst(rows, field):
    """The row whose field lies furthest from 1."""
    if not rows:
        raise ValueError("no rows to take a worst from")
    values = [row[field] for row in rows]
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise ValueError(f"{field} holds a value that is not a finite number")
    return max(rows, key=lambda row: abs(row[field] - 1.0))


def summary(rows):
    groups = {}
    for row in rows:
        row = row | {f"{mode}_{kind}_ratio": row[f"{mode}_{kind}"] / row[f"bsim_{kind}"] for mode in FIELDS for kind in ("forward", "sigma")}
        groups.setdefault((row["corner"], row["geometry"]), []).append(row)
    result = []
    for (corner, geometry), group in groups.items():
        full = max(group, key=lambda row: (row["gate"], row["drain"]))
        result.append({
            "corner": corner, "geometry": geometry, "supply": group[0]["supply"], "points": len(group), "full": full,
            "current_level": worst(group, "current_forward_ratio"), "current_sigma": worst(group, "current_sigma_ratio"),
            "voltage_level": worst(group, "voltage_forward_ratio"), "voltage_sigma": worst(group, "voltage_sigma_ratio"),
            "voltage_sigma_low": min(row["voltage_sigma_ratio"] for row in group), "voltage_sigma_high": max(row["voltage_sigma_ratio"] for row in group),
        })
    return result


# b_isq choice from the device report's own tables

CHOICE_LEVELS = (10.0, 100.0)


def markdown_rows(text, after, first_column):
    """Rows of the first table below the line that starts with after, as dicts keyed by its header."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith(after)), None)
    if start is None:
        raise ValueError(f"the device report has no section {after!r}")
    header = next((index for index in range(start, len(lines)) if lines[index].startswith(f"| {first_column} |")), None)
    if header is None:
        raise ValueError(f"the device report has no table under {after!r}")
    names = [cell.strip() for cell in lines[header].strip("|").split("|")]
    rows = []
    for line in lines[header + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(names):
            raise ValueError(f"the device report's table under {after!r} has a garbled row: {line}")
        rows.append(dict(zip(names, cells)))
    if not rows:
        raise ValueError(f"the device report's table under {after!r} is empty")
    return rows


def _figure(row, column):
    try:
        return float(row[column])
    except (KeyError, ValueError) as error:
        raise ValueError(f"the device report gives {row.get(column)!r} for {column} of {row.get('geometry')}") from error


def current_factor_choice(root, entries, impurities, current_factors):
    """Eq. 6 against the kit Monte Carlo at the inverter's geometries with B_ISQ zero, of its type and of its geometry."""
    path = Path(root) / DEVICE_REPORT
    if not path.is_file():
        raise ValueError(f"device report {path} is missing; make device writes it")
    text = path.read_text()
    own = {row["geometry"]: 1e-8 * _figure(row, "B_ISQ (% um)") for row in markdown_rows(text, "Each geometry fitted on its own", "geometry")}
    points = markdown_rows(text, "## Eq. 6 against the kit Monte Carlo", "geometry")
    rows = []
    for key in INVERTER:
        if key not in own:
            raise ValueError(f"the device report fits no B_ISQ of its own for {key}")
        device, size = key.split(" ")
        w, l = (float(value) for value in size.split("x"))
        area = w * l * 1e-12
        candidates = {"with_zero": 0.0, "with_type": current_factors[device], "with_geometry": own[key]}
        for point in points:
            if point["geometry"] != key or point["i_f"].startswith("not") or _figure(point, "target level") not in CHOICE_LEVELS:
                continue
            forward, reverse = _figure(point, "i_f"), _figure(point, "i_r")
            impurity, _ = relative_sigma(forward, reverse, w, l, impurities[key], entries[key]["n_star"], 0.0)
            monte_carlo = _figure(point, "Monte Carlo sigma of ln I_D (%)") / 100
            row = {"geometry": key, "region": point["region"], "level": _figure(point, "target level"), "i_f": forward, "monte_carlo": monte_carlo,
                   "first_order": _figure(point, "first-order threshold (%)") / 100}
            for name, value in candidates.items():
                row[name] = math.sqrt(impurity ** 2 + value ** 2 / area) / monte_carlo
            rows.append(row)
        if not any(row["geometry"] == key for row in rows):
            raise ValueError(f"the device report holds no Eq. 6 point of {key} at target levels {CHOICE_LEVELS}")
    return rows, own


# report

SIGMA_LIMIT = 1e-4


def _ratio(value):
    return f"{value:.4f}"


def _where(row):
    return f"{row['gate']:.3g}, {row['drain']:.3g}"


def check(summaries, limit=SIGMA_LIMIT):
    """The injection's s must follow BSIM's over the whole grid of every corner and device."""
    misses = []
    for entry in summaries:
        row = entry["current_sigma"]
        if not abs(row["current_sigma_ratio"] - 1.0) <= limit:
            misses.append(f"{entry['corner']} {entry['geometry']}: s from the channel current is {row['current_sigma_ratio']:.6f} of BSIM's "
                          f"at V_GS {row['gate']:g} V, V_DS {row['drain']:g} V")
    if misses:
        raise ValueError("; ".join(misses) + f", outside {limit:g}")


def report_text(measured, summaries, choice, own, run_name):
    entries, impurities = measured["entries"], measured["impurities"]
    lines = [
        "# Method c injection levels",
        "",
        f"Written by `{run_name}`.",
        "",
        "Method c injects, beside each moved device, a current that scales the device's channel current by exp(z s) - 1. The channel current is "
        "the drain current of a static copy of the device, whose models have BSIM4's intrinsic charge turned off (xpart below zero) and every "
        "overlap, fringing and junction capacitance at zero, less that of a channel-less twin of the copy, which carries the same junction "
        "leakage. Both copies are driven from the real terminals through unity voltage sources, so in a transient the channel current is the "
        "DC current at the instantaneous voltages and holds none of the moved device's own charge currents. The inversion levels of Eq. 6 of \"MOSFET Mismatch Modeling: "
        "A New Approach\" are read from that current through Eq. 1: i_f - i_r = I_ch / I_S together with F(i_f) - F(i_r) = V_DS / phi_t, "
        f"which {acm.CURRENT_STEPS} Newton nodes solve in ngspice. The levels then need only I_S and phi_t of the saturation-region set, "
        "and the slope factor reaches s only through N_oi / N*^2, which is carried from the set that N_oi was fitted with.",
        "",
        f"The comparison runs each inverter device alone on a grid of {GRID} gate-source by {GRID} drain-source voltages over the inverter's "
        f"input and output ranges (V_DS from {LOW_DRAIN * 1e3:g} mV to the supply), at every supply of the corner file. At each point the "
        "injection's levels and the N_oi term of its s are set against those that the device's own BSIM drain current gives through the same "
        "two equations and the same I_S. The earlier form, which took the levels from the terminal voltages through Eq. 1 with the fitted "
        "V_T0 and n, is given beside it.",
        "",
        "## Parameters",
        "",
        "| device | V_T0 (V) | n | I_S (A) | N* (m^-2) | N_oi (m^-2) | N_oi / N*^2 (m^2) | weak-inversion s |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for key in INVERTER:
        entry = entries[key]
        coefficient = impurities[key] / entry["n_star"] ** 2
        weak = math.sqrt(coefficient / (entry["w"] * entry["l"] * 1e-12))
        lines.append(f"| {key} | {entry['vt0']:.4f} | {entry['slope']:.3f} | {entry['specific_current']:.4g} | {entry['n_star']:.5g} | "
                     f"{impurities[key]:.5g} | {coefficient:.4g} | {100 * weak:.2f} % |")

    lines += [
        "",
        "## Levels over the inverter's ranges",
        "",
        "The level column gives i_f at V_GS = V_DS = V_DD. Each ratio column gives the point of the grid that lies furthest from 1, with "
        "V_GS and V_DS in volts.",
        "",
        "| corner | device | points | i_f from BSIM's current | i_f from the channel current | i_f from the voltages | "
        "s from the channel current over BSIM's | at | s from the voltages over BSIM's, range | furthest at | "
        "i_f from the channel current over BSIM's | at |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for entry in summaries:
        full = entry["full"]
        sigma, voltage, level = entry["current_sigma"], entry["voltage_sigma"], entry["current_level"]
        lines.append(f"| {entry['corner']} | {entry['geometry']} | {entry['points']} | {full['bsim_forward']:.4g} | {full['current_forward']:.4g} | "
                     f"{full['voltage_forward']:.4g} | {sigma['current_sigma_ratio']:.7f} | {_where(sigma)} | "
                     f"{_ratio(entry['voltage_sigma_low'])} to {_ratio(entry['voltage_sigma_high'])} | {_where(voltage)} | "
                     f"{level['current_forward_ratio']:.4g} | {_where(level)} |")
    furthest = max((entry["current_sigma"] for entry in summaries), key=lambda row: abs(row["current_sigma_ratio"] - 1))
    lowest = min(summaries, key=lambda entry: entry["voltage_sigma_low"])
    lines += [
        "",
        f"Over both supplies and both devices, s from the channel current lies within {abs(furthest['current_sigma_ratio'] - 1):.1e} of s from "
        f"BSIM's current at every point (the furthest at {furthest['corner']}, {furthest['geometry']}), and the command fails past {SIGMA_LIMIT:.0e}. "
        "The level itself departs from BSIM's only where the drain junction's leakage, which the channel-less twin takes out, is most of the drain current "
        "(gate at 0 V), and there s sits on its weak-inversion plateau. The voltage form gave s down to "
        f"{lowest['voltage_sigma_low']:.3f} of BSIM's ({lowest['corner']}, {lowest['geometry']}).",
        "",
        "The comparison is made at rest. In a transient the static copy still gives the DC current, and the injected-charge test bounds the "
        "charge that the injection carries up to the output crossing against a DC replay of the run's waveforms within 2 % at inv_1's fastest "
        "and middle points.",
        "",
        "## Hand check",
        "",
    ]
    nfet = next(entry for entry in summaries if entry["geometry"] == INVERTER[0] and entry["supply"] == max(measured["supplies"].values()))
    full = nfet["full"]
    entry = entries[INVERTER[0]]
    potential = (full["gate"] - entry["vt0"]) / entry["slope"] / entry["phi_t"]
    lines += [
        f"At V_GS = V_DS = {full['gate']:g} V the {INVERTER[0]} carries {1e6 * full['current']:.1f} uA, or "
        f"{full['current'] / entry['specific_current']:.1f} I_S. In saturation i_r is nil, so i_f is that current, {full['bsim_forward']:.1f}, "
        f"and the injection gives {full['current_forward']:.1f}. From the voltages, V_P = ({full['gate']:g} - {entry['vt0']:.4f}) / {entry['slope']:.3f} "
        f"puts (V_P - V_S) / phi_t at {potential:.2f}, and q + ln q = {potential + 1:.2f} gives q = {math.sqrt(1 + full['voltage_forward']) - 1:.2f} "
        f"and i_f = {full['voltage_forward']:.0f}. The N_oi term of s goes as sqrt(ln(1 + i_f) / i_f), so the voltage form's s is "
        f"sqrt((ln {1 + full['voltage_forward']:.0f} / {full['voltage_forward']:.0f}) / (ln {1 + full['bsim_forward']:.0f} / {full['bsim_forward']:.0f})) = "
        f"{math.sqrt((math.log1p(full['voltage_forward']) / full['voltage_forward']) / (math.log1p(full['bsim_forward']) / full['bsim_forward'])):.3f} "
        f"of BSIM's, as the table's {full['voltage_sigma_ratio']:.3f}.",
        "",
    ]
    lines += current_factor_section(choice, own, measured["current_factors"])
    return "\n".join(lines) + "\n"


def current_factor_section(choice, own, current_factors):
    lines = [
        "## B_ISQ",
        "",
        "The table sets Eq. 6 against the kit Monte Carlo of the device report (\"Device mismatch of nfet_01v8 and pfet_01v8\", section "
        "\"Eq. 6 against the kit Monte Carlo\") at the inverter's geometries and the target levels 10 and 100, with the report's own i_f and "
        "i_r, N_oi of the mismatch file and B_ISQ at zero, at its device type's fit and at the fit of the geometry alone.",
        "",
        "| geometry | region | target level | i_f | Monte Carlo (%) | first-order threshold over Monte Carlo | "
        "Eq. 6 over Monte Carlo, B_ISQ zero | of the type | of the geometry |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for row in choice:
        lines.append(f"| {row['geometry']} | {row['region']} | {row['level']:g} | {row['i_f']:.4g} | {100 * row['monte_carlo']:.2f} | "
                     f"{row['first_order'] / row['monte_carlo']:.3f} | {row['with_zero']:.3f} | {row['with_type']:.3f} | {row['with_geometry']:.3f} |")
    nfet = [row for row in choice if row["geometry"] == INVERTER[0]]
    moved = max(nfet, key=lambda row: row["with_type"] - row["with_zero"])
    others = [row for row in nfet if row is not moved]
    spread = max(max(row["with_zero"], row["with_type"], row["with_geometry"]) - min(row["with_zero"], row["with_type"], row["with_geometry"])
                 for row in others)
    saturated = next(row for row in nfet if row["region"] == "saturation" and row["level"] == max(CHOICE_LEVELS))
    sizes = ", ".join(f"{100 * 1e6 * value:.3g}" for key, value in sorted(own.items(), key=lambda item: -item[1]) if key.startswith("nfet"))
    lines += [
        "",
        f"B_ISQ is set to zero for both device types. The kit draws a threshold shift and nothing else, so it holds no current-factor "
        f"mismatch for B_ISQ to describe. The nfet's fitted value ({100 * 1e6 * current_factors['nfet_01v8']:.3g} % um for the type) falls with "
        f"the device's size when each geometry is fitted alone ({sizes} % um), so it is no device constant, and the type's value lies "
        f"between the two cell geometries' own. At {INVERTER[0]} it moves Eq. 6 only at the linear point of target level {moved['level']:g}, "
        f"from {moved['with_zero']:.3f} of the Monte Carlo at zero to {moved['with_geometry']:.3f} with the geometry's value and "
        f"{moved['with_type']:.3f} with the type's. At the other three points the three choices lie within {spread:.3f} of each other, far "
        f"inside Eq. 4a's own departure from the kit. In saturation at target level {saturated['level']:g}, the region of the switching nfet at "
        f"the output crossing at 1.8 V, Eq. 6 is already {saturated['with_zero']:.3f} of the Monte Carlo at zero, and every B_ISQ raises it. "
        f"The pfet's fit is zero at every geometry, and Eq. 4a alone already lies above the kit at all four of its points.",
        "",
        "The B_ISQ term stays in the injection as a variable of its own, so a later choice scales the stored sensitivity without a new run. "
        "With B_ISQ at zero the planted fault that drops it from Eq. 6 moves no sigma, and it stays on the pending list.",
    ]
    return lines


def write(root, workers, out=REPORT, run_name="python -m odspreadbench injection"):
    root = Path(root)
    measured = measure(root, workers)
    summaries = summary(measured["rows"])
    check(summaries)
    choice, own = current_factor_choice(root, measured["entries"], measured["impurities"], measured["current_factors"])
    text = report_text(measured, summaries, choice, own, run_name)
    out = root / out
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(out.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(out)
    return out, text


def main(arguments):
    root = Path(arguments.root).resolve()
    path, _ = write(root, spice.default_workers(), arguments.out, verdict.run_name(root, (str(arguments.out),)))
    print(f"wrote {path.relative_to(root) if path.is_relative_to(root) else path}")
    return 0
