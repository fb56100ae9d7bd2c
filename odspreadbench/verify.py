import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
from liberty.parser import parse_liberty

from . import arcs as arcs_module
from . import flow, interp, stats, tables, verdict
from .methods import control, parameters
from .characterise import Cell, CellError, Point, load_cells

BOUND_PCT = 10.0
BOUND_PS = 1.0
WIDE_PCT = 20.0
WIDE_PS = 1.0
HALF_WIDTH_LIMIT_PCT = 10.0
SIGMA_KEYS = ["related", "when", "edge", "slew", "load", "quantity"]
TABLES = {("delay", "rise"): "ocv_sigma_cell_rise", ("delay", "fall"): "ocv_sigma_cell_fall",
          ("transition", "rise"): "ocv_sigma_rise_transition", ("transition", "fall"): "ocv_sigma_fall_transition"}


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class CheckPoint:
    cell: str
    related: str
    edge: str
    slew: float
    load: float
    why: str
    # the timing group of a non-unate arc, which carries one for each sense; empty on a unate arc
    sense: str = ""


def read_points(path: Path) -> list[CheckPoint]:
    if not path.is_file():
        raise CheckError(f"check point list {path} is missing")
    try:
        entries = tomllib.loads(path.read_text()).get("point", [])
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: {error}") from error
    points = []
    for number, entry in enumerate(entries, start=1):
        try:
            point = CheckPoint(entry["cell"], entry["related"], entry["edge"], float(entry["slew"]), float(entry["load"]), entry["why"],
                               entry.get("sense", ""))
        except (KeyError, TypeError, ValueError) as error:
            raise CheckError(f"{path}: point {number} is incomplete or garbled ({error})") from error
        if point.edge not in ("rise", "fall") or point.slew <= 0 or point.load <= 0:
            raise CheckError(f"{path}: point {number} has edge {point.edge!r}, slew {point.slew} and load {point.load}")
        if point.sense not in ("", "positive_unate", "negative_unate"):
            raise CheckError(f"{path}: point {number} has sense {point.sense!r}, not positive_unate or negative_unate")
        points.append(point)
    if not points:
        raise CheckError(f"{path} lists no check points")
    return points


# liberty side

def read_library(path: Path):
    if not path.is_file():
        raise CheckError(f"Liberty {path} is missing")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise CheckError(f"Liberty {path} does not parse: {error}") from error


def _unquote(value) -> str:
    return str(value).strip('"')


def _condition(timing) -> str:
    return "" if timing["when"] is None else _unquote(timing["when"]).replace(" ", "")


DELAY_TABLES = {"rise": "cell_rise", "fall": "cell_fall"}


def timing_group(library, cell: str, related: str, sense: str = "", condition: str = ""):
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise CheckError(f"cell {cell} appears {len(groups)} times in the Liberty")
    timings = [timing for pin in groups[0].get_groups("pin") for timing in pin.get_groups("timing") if _unquote(timing["related_pin"]) == related]
    if sense:
        timings = [timing for timing in timings if _unquote(timing["timing_sense"]) == sense]
    timings = [timing for timing in timings if _condition(timing) == condition]
    if len(timings) != 1:
        named = (f" with timing_sense {sense}" if sense else "") + (f" and when {condition}" if condition else "")
        hint = "" if sense or len(timings) < 2 else "; a point on a pin with a timing group for each sense names its sense"
        raise CheckError(f"{cell}: {len(timings)} timing groups for related pin {related}{named}{hint}")
    return timings[0]


def nominal_table(library, cell: str, related: str, name: str, sense: str = "", condition: str = ""):
    tables = timing_group(library, cell, related, sense, condition).get_groups(name)
    if len(tables) != 1:
        raise CheckError(f"{cell} {related}{' when ' + condition if condition else ''}: {len(tables)} {name} tables")
    table = tables[0]
    return table.get_array("index_1")[0], table.get_array("index_2")[0], table.get_array("values")


def sigma_table(library, cell: str, related: str, quantity: str, edge: str, sigma_type: str, sense: str = "", condition: str = ""):
    # the arc's tables are the group without when; the groups with when carry its side states one by one
    timing = timing_group(library, cell, related, sense, condition)
    name = TABLES[(quantity, edge)]
    tables = [table for table in timing.get_groups(name) if _unquote(table["sigma_type"]) == sigma_type]
    if len(tables) != 1:
        raise CheckError(f"{cell} {related}: {len(tables)} {name} tables with sigma_type {sigma_type}")
    table = tables[0]
    return table.get_array("index_1")[0], table.get_array("index_2")[0], table.get_array("values")


def library_cells(library) -> list[str]:
    return [_unquote(group.args[0]) for group in library.get_groups("cell")]


# monte carlo side

def point_group(cell: Cell, point: CheckPoint) -> arcs_module.Arc:
    """The timing group that a check point judges: the arc's only one, or the one of the point's sense."""
    arcs = [arc for arc in cell.arcs() if arc.related == point.related]
    if not arcs:
        raise CheckError(f"{cell.name} has no arc from {point.related}")
    groups = arcs_module.timing_groups(arcs[0])
    if point.sense:
        groups = [group for group in groups if group.sense == point.sense]
        if not groups:
            raise CheckError(f"{cell.name} {point.related} has no timing group of sense {point.sense}")
    if len(groups) != 1:
        raise CheckError(f"{cell.name} {point.related} {point.edge} at {point.slew:g} ns, {point.load:g} pF: the arc has a timing group "
                         f"for each sense, and the point names none")
    return groups[0]


def reference(setup: flow.Setup, cell: Cell, points: list[CheckPoint], seeds=flow.SEEDS, keep_samples: bool = False) -> pd.DataFrame:
    grid = sorted({Point(point.slew, point.load) for point in points}, key=lambda point: (point.slew, point.load))
    nominal, _ = flow.nominal(setup, cell, grid, "check points nominal", charge=False)
    label = "check points" if tuple(seeds) == flow.SEEDS else f"check points, seeds {seeds[0]} to {seeds[-1]}"
    paces = flow.pacing(setup, nominal, margin=0.9)
    samples, draws = flow.monte_carlo(setup, cell, grid, label, paces, seeds)

    sigmas, method_b, corrected = tables.with_method_b(setup, cell, grid, paces, samples, draws, seeds, "check points")
    lumped_sigma = method_b.sigma.assign(when=method_b.sigma["when"].fillna("")).set_index(SIGMA_KEYS)
    corrected = corrected.assign(when=corrected["when"].fillna("")).set_index(SIGMA_KEYS)
    if keep_samples:
        index = {tuple(row[key] for key in SIGMA_KEYS): position for position, (_, row) in enumerate(method_b.surrogate.keys.assign(
            when=method_b.surrogate.keys["when"].fillna("")).iterrows())}
        at_draws = control.surrogate_at_draws(method_b.surrogate, draws, seeds, sigmas)

    rows = []
    for point in points:
        group = point_group(cell, point)
        states = [state.when() for state in group.states]

        # a group of one state has no when; each state of several has a group of its own, and the group without when
        # takes the rows of the reference state that the library's own tables name (check_library)
        conditions = [(state, state) for state in states] if len(states) > 1 else [("", states[0])]
        for condition, when in conditions:
            rows += _reference_rows(cell, point, group, states, condition, when, nominal, samples, corrected, lumped_sigma, seeds,
                                    keep_samples and (index, at_draws))
    return pd.DataFrame(rows)


def _reference_rows(cell, point, group, states, condition, when, nominal, samples, corrected, lumped_sigma, seeds, kept) -> list[dict]:
    rows = []
    centre = nominal[(nominal.related == point.related) & (nominal["when"].fillna("") == when) & (nominal.edge == point.edge)
                     & (nominal.slew == point.slew) & (nominal.load == point.load)].iloc[0]
    chosen = samples[(samples.related == point.related) & (samples["when"].fillna("") == when) & (samples.edge == point.edge) & (samples.slew == point.slew) & (samples.load == point.load)]
    for quantity in flow.QUANTITIES:
        key = (point.related, when, point.edge, point.slew, point.load, quantity)
        if key not in corrected.index or key not in lumped_sigma.index:
            raise CheckError(f"no corrected reference or method b sigma at {dict(zip(SIGMA_KEYS, key))}")
        estimate = corrected.loc[key]
        for sigma_type in ("early", "late"):
            row = {
                "cell": cell.name, "related": point.related, "sense": group.sense, "group": point.sense, "condition": condition,
                "states": ";".join(states), "when": when, "edge": point.edge,
                "slew": point.slew, "load": point.load, "why": point.why,
                "quantity": quantity, "sigma_type": sigma_type, "nominal": float(centre[quantity]),
                "reference": float(estimate[sigma_type]), "low": float(estimate[f"{sigma_type}_low"]), "high": float(estimate[f"{sigma_type}_high"]),
                "half_width_pct": 100 * stats.relative_half_width((estimate[f"{sigma_type}_low"], estimate[f"{sigma_type}_high"]), estimate[sigma_type]),
                "plain": float(estimate[f"plain_{sigma_type}"]), "plain_low": float(estimate[f"plain_{sigma_type}_low"]),
                "plain_high": float(estimate[f"plain_{sigma_type}_high"]),
                "plain_half_width_pct": 100 * stats.relative_half_width((estimate[f"plain_{sigma_type}_low"], estimate[f"plain_{sigma_type}_high"]),
                                                                      estimate[f"plain_{sigma_type}"]),
                "surrogate": float(estimate[f"surrogate_{sigma_type}"]), "exact": float(estimate[f"exact_{sigma_type}"]),
                "method_b": float(lumped_sigma.loc[key, sigma_type]),
            }
            if kept:
                index, at_draws = kept
                row["samples"] = chosen.set_index("seed").loc[list(seeds), quantity].to_numpy(dtype=float)
                row["at_draws"] = at_draws[index[key]]
            rows.append(row)
    return rows


# judgement

REFERENCE_KEYS = ["cell", "related", "sense", "condition", "edge", "slew", "load", "quantity", "sigma_type"]


def class_bounds(table: pd.DataFrame) -> pd.DataFrame:
    # a cell checked in two libraries shares one reference, so it counts once
    if all(key in table.columns for key in REFERENCE_KEYS):
        table = table.drop_duplicates(subset=REFERENCE_KEYS)
    rows = []
    for (quantity, sigma_type), group in table.groupby(["quantity", "sigma_type"], sort=True):
        half = float(np.median(group.half_width_pct))
        wide = half > HALF_WIDTH_LIMIT_PCT
        rows.append({
            "quantity": quantity, "sigma_type": sigma_type, "points": len(group),
            "median_half_width_pct": half, "median_plain_half_width_pct": float(np.median(group.plain_half_width_pct)),
            "bound_pct": WIDE_PCT if wide else BOUND_PCT, "bound_ps": WIDE_PS if wide else BOUND_PS,
        })
    return pd.DataFrame(rows)


def judge(table: pd.DataFrame, bounds: pd.DataFrame, time_scale_ps: float) -> pd.DataFrame:
    merged = table.merge(bounds[["quantity", "sigma_type", "bound_pct", "bound_ps"]], on=["quantity", "sigma_type"])
    error = (merged.liberty - merged.reference).abs()
    allowed = np.maximum(merged.bound_pct / 100 * merged.reference.abs(), merged.bound_ps / time_scale_ps)
    merged["error_pct"] = 100 * error / merged.reference.abs()
    merged["error_ps"] = error * time_scale_ps
    merged["share_of_bound"] = error / allowed
    merged["percent_governs"] = merged.bound_pct / 100 * merged.reference.abs() >= merged.bound_ps / time_scale_ps
    merged["passed"] = error <= allowed
    return merged


def known_cells(points: list[CheckPoint], known: set[str], path: Path) -> None:
    unknown = sorted({point.cell for point in points} - known)
    if unknown:
        raise CheckError(f"{path}: check points name cell {', '.join(unknown)}, which is not in cells/cells.toml")


def library_points(path: Path, points: list[CheckPoint], sample: bool = False) -> tuple[object, dict[str, list[CheckPoint]]]:
    library = read_library(path)
    names = library_cells(library)
    if not names:
        raise CheckError(f"Liberty {path} holds no cell")

    # a sample library holds some of the cells, a full one every cell that the points name
    absent = sorted({point.cell for point in points} - set(names))
    if absent and not sample:
        raise CheckError(f"Liberty {path} has no cell {', '.join(absent)}, which the check points name")
    chosen = {}
    for name in names:
        mine = [point for point in points if point.cell == name]
        if not mine:
            raise CheckError(f"{path}: cell {name} has no check points")

        # a point beyond the table would judge extrapolation, not the table
        for point in mine:
            for quantity in flow.QUANTITIES:
                for sigma_type in ("early", "late"):
                    index_1, index_2, _ = sigma_table(library, name, point.related, quantity, point.edge, sigma_type, point.sense)
                    if not (index_1[0] <= point.slew <= index_1[-1] and index_2[0] <= point.load <= index_2[-1]):
                        raise CheckError(
                            f"{path}: check point {name} {point.related} {point.edge} at {point.slew:g} ns, {point.load:g} pF lies outside "
                            f"the {TABLES[(quantity, point.edge)]} table ({index_1[0]:g} to {index_1[-1]:g} ns, {index_2[0]:g} to {index_2[-1]:g} pF)")
        chosen[name] = mine
    return library, chosen


def library_reference_state(library, cell: str, related: str, sense: str, edge: str, states: list[str]) -> str:
    """The side state that a timing group without when carries for one output edge, by the writer's rule on the library's own groups."""
    delays = {}
    for when in states:
        index_1, index_2, values = nominal_table(library, cell, related, DELAY_TABLES[edge], sense, when)
        delays[when] = np.asarray(values, dtype=float)
    try:
        return arcs_module.reference_state(delays)
    except ValueError as error:
        raise CheckError(f"{cell} {related} {edge}: {error}") from error


def with_reference_states(library, cell: str, reference_table: pd.DataFrame) -> pd.DataFrame:
    """The reference rows with those of each several-state group's own group without when, taken from its reference state."""
    if reference_table.empty:
        return reference_table.copy()
    added = []
    several = reference_table[reference_table.condition != ""]
    for (related, sense, edge, states), rows in several.groupby(["related", "sense", "edge", "states"], sort=True):
        when = library_reference_state(library, cell, related, sense, edge, states.split(";"))
        added.append(rows[rows.condition == when].assign(condition=""))
    return pd.concat([reference_table, *added], ignore_index=True)


def check_library(setup: flow.Setup, path: Path, library, chosen: dict[str, list[CheckPoint]], references: dict[str, pd.DataFrame], seeds=flow.SEEDS) -> pd.DataFrame:
    cells = {cell.name: cell for cell in load_cells(setup.root, list(chosen))}
    tables = []
    for name, mine in chosen.items():
        # a cell in two libraries shares one reference, measured once
        if name not in references:
            references[name] = reference(setup, cells[name], mine, seeds)
        reference_table = with_reference_states(library, name, references[name])
        values = []
        for _, row in reference_table.iterrows():
            index_1, index_2, grid = sigma_table(library, name, row.related, row.quantity, row.edge, row.sigma_type, row.sense, row.condition)
            values.append(interp.lookup(index_1, index_2, grid, row.slew, row.load))
        reference_table["liberty"] = values
        reference_table["library"] = str(path)
        tables.append(reference_table)
    return pd.concat(tables, ignore_index=True)


def report(judged: pd.DataFrame, bounds: pd.DataFrame) -> str:
    if "median_difference_half_width_pct" in bounds:
        lines = ["| class | points | median half-width, plain | median half-width, corrected | median half-width of the difference | median error "
                 "| median error against the plain reference | worst share of the bound | outside | bound |",
                 "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for _, row in bounds.iterrows():
            lines.append(f"| {row.quantity} {row.sigma_type} | {row.points} | {row.median_plain_half_width_pct:.1f} % | {row.median_half_width_pct:.1f} % "
                         f"| {row.median_difference_half_width_pct:.1f} % | {row.median_error_pct:.1f} % | {row.median_plain_error_pct:.1f} % "
                         f"| {100 * row.worst_share_of_bound:.0f} % | {row.outside} | {row.bound_pct:g} % or {row.bound_ps:g} ps |")
    else:
        lines = ["| class | points | median half-width, plain | median half-width, corrected | bound |", "| --- | --- | --- | --- | --- |"]
        for _, row in bounds.iterrows():
            lines.append(f"| {row.quantity} {row.sigma_type} | {row.points} | {row.median_plain_half_width_pct:.1f} % | {row.median_half_width_pct:.1f} % "
                         f"| {row.bound_pct:g} % or {row.bound_ps:g} ps |")
    lines += ["", "| library | cell | arc | edge | slew (ns) | load (pF) | quantity | sigma | Liberty (ps) | plain reference (ps) | corrected reference (ps) "
              "| method b (ps) | error | result |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for _, row in judged.iterrows():
        named = getattr(row, "group", "")
        arc = f"{row.related} ({named})" if isinstance(named, str) and named else row.related
        condition = getattr(row, "condition", "")
        arc += f" when {condition}" if isinstance(condition, str) and condition else ""
        lines.append(
            f"| {Path(row.library).name} | {row.cell} | {arc} | {row.edge} | {row.slew:.4g} | {row.load:.4g} | {row.quantity} | {row.sigma_type} | "
            f"{1000 * row.liberty:.3f} | {1000 * row.plain:.3f} ({1000 * row.plain_low:.3f} to {1000 * row.plain_high:.3f}) "
            f"| {1000 * row.reference:.3f} ({1000 * row.low:.3f} to {1000 * row.high:.3f}) | {1000 * row.method_b:.3f} "
            f"| {row.error_pct:.1f} % ({row.error_ps:.3f} ps) | {'pass' if row.passed else 'MISS'} |")
    return "\n".join(lines) + "\n"


SCORE_KEY = "spec:sigma-seeds"
OUTPUTS = (".json", ".md", ".csv")


def parse_seeds(text: str) -> tuple[int, ...]:
    try:
        first, last = (int(part) for part in text.split("-"))
    except ValueError as error:
        raise CheckError(f"seeds {text!r} are not of the form FIRST-LAST") from error
    if not 1 <= first <= last:
        raise CheckError(f"seeds {text!r} do not run upwards from 1 or more")
    return tuple(range(first, last + 1))


def score_key(row) -> str:
    # a point on one of a non-unate arc's timing groups names its sense after the pin
    named = getattr(row, "group", "")
    pin = f"{row.related}({named})" if isinstance(named, str) and named else row.related
    condition = getattr(row, "condition", "")
    pin += f"[{condition}]" if isinstance(condition, str) and condition else ""
    return f"{SCORE_KEY}:{row.cell}/{pin}/{row.edge}/{row.quantity}/{row.sigma_type}/{row.slew:g}ns/{row.load:g}pF"


def pending_rows(path: Path, prefix: str) -> dict[str, str]:
    try:
        return verdict.pending_rows(path, (prefix,))
    except verdict.PendingError as error:
        raise CheckError(str(error)) from error


def difference_half_widths(table: pd.DataFrame, gated: pd.DataFrame) -> list[float]:
    # the tables carry the sampling error of seeds 1 to 200 and the score that of its own seeds, so the
    # difference of the two corrected estimates is resampled from both sets at once
    keys = ["cell", "related", "when", "edge", "slew", "load", "quantity"]
    own = {tuple(row[key] for key in keys): row for _, row in gated.iterrows()}
    exact = {(tuple(row[key] for key in keys), row.sigma_type): row.exact for _, row in gated.iterrows()}
    cache = {}
    widths = []
    for _, row in table.iterrows():
        key = tuple(row[key] for key in keys)
        if key not in own:
            raise CheckError(f"no seeds 1 to 200 reference at {key}")
        if key not in cache:
            first = own[key]
            found = control.difference(first.samples, first.at_draws, row.samples, row.at_draws, exact[(key, "early")], exact[(key, "late")])
            cache[key] = {"early": found.early_interval, "late": found.late_interval}
        low, high = cache[key][row.sigma_type]
        widths.append(100 * (high - low) / 2 / abs(row.reference))
    return widths


def score_classes(judged: pd.DataFrame, bounds: pd.DataFrame) -> pd.DataFrame:
    rows = []
    for _, bound in bounds.iterrows():
        group = judged[(judged.quantity == bound.quantity) & (judged.sigma_type == bound.sigma_type)]
        rows.append(bound.to_dict() | {
            "median_difference_half_width_pct": float(np.median(group.difference_half_width_pct)),
            "median_error_pct": float(np.median(group.error_pct)), "worst_error_pct": float(group.error_pct.max()),
            "median_plain_error_pct": float(np.median(100 * (group.liberty - group.plain).abs() / group.plain.abs())),
            "worst_share_of_bound": float(group.share_of_bound.max()), "outside": int((~group.passed).sum()),
        })
    return pd.DataFrame(rows)


def _clear(out: Path) -> None:
    # a failed run must leave no figures of an earlier one behind
    for suffix in OUTPUTS:
        out.with_suffix(suffix).unlink(missing_ok=True)
    lumped_table(out).unlink(missing_ok=True)


def lumped_table(out: Path) -> Path:
    return out.with_name(f"{out.name}_b.csv")


def unlisted_and_stale(misses: pd.DataFrame, listed: dict[str, str]) -> tuple[list[str], list[str]]:
    outside = {score_key(row) for _, row in misses.iterrows()}
    return sorted(outside - set(listed)), sorted(set(listed) - outside)


def main(arguments) -> int:
    root = Path(arguments.root).resolve()
    out = root / arguments.report
    _clear(out)
    samples = list(getattr(arguments, "sample", None) or [])
    names = list(arguments.libraries) + samples
    score = getattr(arguments, "score", False)
    record = {"libraries": names, "samples": samples, "score": score, "library_sha256": verdict.library_hashes(root, names), "run": verdict.run_name(root)}
    try:
        # method b's parameters are read before the first run, and their hash goes into the record
        record["mismatch_sha256"] = parameters.mismatch_sha256(root)
        parameters.read_threshold(root)
        setup = flow.prepare(root, arguments.corner, arguments.build)
        time_scale_ps = setup.header.time_scale / 1e-12
        seeds = parse_seeds(getattr(arguments, "seeds", None) or f"{flow.SEEDS[0]}-{flow.SEEDS[-1]}")
        record["seeds"] = [seeds[0], seeds[-1]]
        points = read_points(root / arguments.points)
        known_cells(points, {cell.name for cell in load_cells(root)}, root / arguments.points)
        prepared = [(root / name, *library_points(root / name, points, name in samples)) for name in names]
        references: dict[str, pd.DataFrame] = {}
        if score:
            cells = {cell.name: cell for cell in load_cells(root, sorted({name for _, _, chosen in prepared for name in chosen}))}
            references = {name: reference(setup, cell, [point for point in points if point.cell == name], seeds, keep_samples=True)
                          for name, cell in cells.items()}
            gated = pd.concat([reference(setup, cell, [point for point in points if point.cell == name], keep_samples=True)
                               for name, cell in cells.items()], ignore_index=True)
        judged_parts = [check_library(setup, path, library, chosen, references, seeds) for path, library, chosen in prepared]
        table = pd.concat(judged_parts, ignore_index=True)
        if score:
            table["difference_half_width_pct"] = difference_half_widths(table, gated)
            table = table.drop(columns=["samples", "at_draws"])
            listed = pending_rows(root / "signoff" / "pending", SCORE_KEY)
    except (CheckError, CellError, parameters.ParameterError) as error:
        print(f"odspreadbench: sigma check: {verdict.one_line(error)}", file=sys.stderr)
        verdict.write_json(out.with_suffix(".json"), record | {"verdict": verdict.verdict(False, str(error))})
        return 1
    except Exception as error:
        verdict.write_json(out.with_suffix(".json"), record | {"verdict": verdict.verdict(False, f"stopped: {error}")})
        raise
    bounds = class_bounds(table)
    judged = judge(table, bounds, time_scale_ps)

    out.parent.mkdir(parents=True, exist_ok=True)
    judged.to_csv(out.with_suffix(".csv"), index=False)
    judged.drop_duplicates(subset=REFERENCE_KEYS)[REFERENCE_KEYS + ["when", "method_b"]].to_csv(lumped_table(out), index=False)
    classes = score_classes(judged, bounds) if score else bounds
    text = report(judged, classes)
    out.with_suffix(".md").write_text(text)
    misses = judged[~judged.passed]
    if score:
        unlisted, stale = unlisted_and_stale(misses, listed)
        passed = not unlisted and not stale
        reason = (f"{len(misses)} comparisons outside their class bound, each listed in signoff/pending" if passed else
                  f"{len(unlisted)} comparisons outside their class bound are not in signoff/pending and {len(stale)} rows of it stand for comparisons inside")
    else:
        passed = misses.empty
        reason = (f"{len(judged)} comparisons, each within its bound" if passed else f"{len(misses)} of {len(judged)} comparisons miss their bound")
    summary = record | {
        "verdict": verdict.verdict(passed, reason),
        "points": int(len(judged)), "misses": int((~judged.passed).sum()),
        "worst_error_pct": float(judged.error_pct.max()),
        "worst_share_of_bound": float(judged.share_of_bound.max()),
        "worst_error_pct_where_percent_governs": float(judged[judged.percent_governs].error_pct.max()) if judged.percent_governs.any() else None,
        "worst_error_ps_where_floor_governs": float(judged[~judged.percent_governs].error_ps.max()) if (~judged.percent_governs).any() else None,
        "classes": classes.to_dict(orient="records"),
        "restored": judged[judged.why.str.startswith("restored")][["cell", "related", "edge", "slew", "load", "quantity", "sigma_type", "liberty", "reference", "error_pct", "passed"]].to_dict(orient="records"),
    }
    if score:
        summary["outside"] = [{"key": score_key(row), "error_pct": float(row.error_pct), "error_ps": float(row.error_ps)} for _, row in misses.iterrows()]
    verdict.write_json(out.with_suffix(".json"), summary)
    print(text)
    if score:
        return _score_verdict(misses, listed, seeds)
    if len(misses):
        for _, row in misses.iterrows():
            print(f"sigma check: MISS {row.cell} {row.related} {row.edge} {row.quantity} {row.sigma_type} at {row.slew:g} ns, {row.load:g} pF: "
                  f"{1000 * row.liberty:.3f} ps against {1000 * row.reference:.3f} ps ({row.error_pct:.1f} %)")
        print(f"sigma check failed: {len(misses)} of {len(judged)} comparisons miss their bound")
        return 1
    print(f"sigma check passed: {len(judged)} comparisons, the worst at {100 * judged.share_of_bound.max():.0f} % of its bound")
    return 0


def _score_verdict(misses: pd.DataFrame, listed: dict[str, str], seeds) -> int:
    # a score, not a gate: every point outside its class bound must stand on the pending list, and no row may stand for one inside
    outside = {score_key(row): row for _, row in misses.iterrows()}
    unlisted, stale = unlisted_and_stale(misses, listed)
    for key, row in outside.items():
        print(f"{key}  {row.error_pct:.1f} % ({row.error_ps:.3f} ps) off seeds {seeds[0]} to {seeds[-1]}, outside {row.bound_pct:g} % or {row.bound_ps:g} ps")
    if unlisted or stale:
        for key in unlisted:
            print(f"sigma score: {key} is outside its class bound but not in signoff/pending")
        for key in stale:
            print(f"sigma score: {key} stands in signoff/pending but is inside its class bound")
        print("sigma score: signoff/pending does not match the score")
        return 1
    print(f"sigma score: {len(outside)} comparisons outside their class bound, each listed in signoff/pending")
    return 0
