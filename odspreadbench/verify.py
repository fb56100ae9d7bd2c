import json
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
from liberty.parser import parse_liberty

from . import arcs as arcs_module
from . import flow, interp, stats
from .characterise import Cell, Point, load_cells

BOUND_PCT = 10.0
BOUND_PS = 1.0
WIDE_PCT = 20.0
WIDE_PS = 1.0
HALF_WIDTH_LIMIT_PCT = 10.0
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
            point = CheckPoint(entry["cell"], entry["related"], entry["edge"], float(entry["slew"]), float(entry["load"]), entry["why"])
        except (KeyError, TypeError, ValueError) as error:
            raise CheckError(f"{path}: point {number} is incomplete or garbled ({error})") from error
        if point.edge not in ("rise", "fall") or point.slew <= 0 or point.load <= 0:
            raise CheckError(f"{path}: point {number} has edge {point.edge!r}, slew {point.slew} and load {point.load}")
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


def sigma_table(library, cell: str, related: str, quantity: str, edge: str, sigma_type: str):
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise CheckError(f"cell {cell} appears {len(groups)} times in the Liberty")
    timings = [timing for pin in groups[0].get_groups("pin") for timing in pin.get_groups("timing") if _unquote(timing["related_pin"]) == related]
    if len(timings) != 1:
        raise CheckError(f"{cell}: {len(timings)} timing groups for related pin {related}")
    name = TABLES[(quantity, edge)]
    tables = [table for table in timings[0].get_groups(name) if _unquote(table["sigma_type"]) == sigma_type]
    if len(tables) != 1:
        raise CheckError(f"{cell} {related}: {len(tables)} {name} tables with sigma_type {sigma_type}")
    table = tables[0]
    return table.get_array("index_1")[0], table.get_array("index_2")[0], table.get_array("values")


def library_cells(library) -> list[str]:
    return [_unquote(group.args[0]) for group in library.get_groups("cell")]


# monte carlo side

def reference(setup: flow.Setup, cell: Cell, points: list[CheckPoint], seeds=flow.SEEDS) -> pd.DataFrame:
    grid = sorted({Point(point.slew, point.load) for point in points}, key=lambda point: (point.slew, point.load))
    nominal, _ = flow.nominal(setup, cell, grid, "check points nominal", charge=False)
    samples, _ = flow.monte_carlo(setup, cell, grid, "check points", flow.pacing(setup, nominal, margin=0.9), seeds)

    rows = []
    for point in points:
        if not any(arc.related == point.related for arc in cell.arcs()):
            raise CheckError(f"{cell.name} has no arc from {point.related}")
        at = nominal[(nominal.related == point.related) & (nominal.edge == point.edge) & (nominal.slew == point.slew) & (nominal.load == point.load)]
        delays = {row["when"] if isinstance(row["when"], str) else "": np.array(row["delay"]) for _, row in at.iterrows()}
        when = str(arcs_module.slowest(delays)[()])
        centre = at[at["when"].fillna("") == when].iloc[0]
        chosen = samples[(samples.related == point.related) & (samples["when"].fillna("") == when) & (samples.edge == point.edge) & (samples.slew == point.slew) & (samples.load == point.load)]
        for quantity in flow.QUANTITIES:
            values = chosen[quantity].to_numpy()
            spread = stats.fit_spread(values)
            intervals = dict(zip(("early", "late"), stats.bootstrap_early_late(values)))
            for sigma_type in ("early", "late"):
                estimate = spread.early if sigma_type == "early" else spread.late
                interval = intervals[sigma_type]
                rows.append({
                    "cell": cell.name, "related": point.related, "when": when, "edge": point.edge,
                    "slew": point.slew, "load": point.load, "why": point.why,
                    "quantity": quantity, "sigma_type": sigma_type, "nominal": float(centre[quantity]), "median": spread.median,
                    "std": spread.std, "reference": estimate, "low": interval[0], "high": interval[1],
                    "half_width_pct": 100 * stats.relative_half_width(interval, estimate),
                })
    return pd.DataFrame(rows)


# judgement

REFERENCE_KEYS = ["cell", "related", "edge", "slew", "load", "quantity", "sigma_type"]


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
            "median_half_width_pct": half,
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


def check_library(setup: flow.Setup, path: Path, points: list[CheckPoint], references: dict[str, pd.DataFrame]) -> pd.DataFrame:
    library = read_library(path)
    names = library_cells(library)
    if not names:
        raise CheckError(f"Liberty {path} holds no cell")
    cells = {cell.name: cell for cell in load_cells(setup.root, names)}
    tables = []
    for name in names:
        mine = [point for point in points if point.cell == name]
        if not mine:
            raise CheckError(f"{path}: cell {name} has no check points")
        # a cell in two libraries shares one reference, measured once
        if name not in references:
            references[name] = reference(setup, cells[name], mine)
        reference_table = references[name].copy()
        values = []
        for _, row in reference_table.iterrows():
            index_1, index_2, grid = sigma_table(library, name, row.related, row.quantity, row.edge, row.sigma_type)
            values.append(interp.lookup(index_1, index_2, grid, row.slew, row.load))
        reference_table["liberty"] = values
        reference_table["library"] = str(path)
        tables.append(reference_table)
    return pd.concat(tables, ignore_index=True)


def report(judged: pd.DataFrame, bounds: pd.DataFrame) -> str:
    lines = ["| class | points | median bootstrap half-width | bound |", "| --- | --- | --- | --- |"]
    for _, row in bounds.iterrows():
        lines.append(f"| {row.quantity} {row.sigma_type} | {row.points} | {row.median_half_width_pct:.1f} % | {row.bound_pct:g} % or {row.bound_ps:g} ps |")
    lines += ["", "| library | cell | arc | edge | slew (ns) | load (pF) | quantity | sigma | Liberty (ps) | reference (ps) | error | result |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for _, row in judged.iterrows():
        lines.append(
            f"| {Path(row.library).name} | {row.cell} | {row.related} | {row.edge} | {row.slew:.4g} | {row.load:.4g} | {row.quantity} | {row.sigma_type} | "
            f"{1000 * row.liberty:.3f} | {1000 * row.reference:.3f} | {row.error_pct:.1f} % ({row.error_ps:.3f} ps) | {'pass' if row.passed else 'MISS'} |")
    return "\n".join(lines) + "\n"


def main(arguments) -> int:
    root = Path(arguments.root).resolve()
    setup = flow.prepare(root, arguments.corner, arguments.build)
    time_scale_ps = setup.header.time_scale / 1e-12
    try:
        points = read_points(root / arguments.points)
        references: dict[str, pd.DataFrame] = {}
        judged_parts = [check_library(setup, root / name, points, references) for name in arguments.libraries]
    except CheckError as error:
        print(f"sigma check: {error}", file=sys.stderr)
        return 1
    table = pd.concat(judged_parts, ignore_index=True)
    bounds = class_bounds(table)
    judged = judge(table, bounds, time_scale_ps)

    out = root / arguments.report
    out.parent.mkdir(parents=True, exist_ok=True)
    judged.to_csv(out.with_suffix(".csv"), index=False)
    text = report(judged, bounds)
    out.with_suffix(".md").write_text(text)
    summary = {
        "libraries": arguments.libraries, "points": int(len(judged)), "misses": int((~judged.passed).sum()),
        "worst_error_pct": float(judged.error_pct.max()),
        "worst_share_of_bound": float(judged.share_of_bound.max()),
        "worst_error_pct_where_percent_governs": float(judged[judged.percent_governs].error_pct.max()) if judged.percent_governs.any() else None,
        "worst_error_ps_where_floor_governs": float(judged[~judged.percent_governs].error_ps.max()) if (~judged.percent_governs).any() else None,
        "classes": bounds.to_dict(orient="records"),
    }
    out.with_suffix(".json").write_text(json.dumps(summary, indent=1) + "\n")
    print(text)
    misses = judged[~judged.passed]
    if len(misses):
        for _, row in misses.iterrows():
            print(f"sigma check: MISS {row.cell} {row.related} {row.edge} {row.quantity} {row.sigma_type} at {row.slew:g} ns, {row.load:g} pF: "
                  f"{1000 * row.liberty:.3f} ps against {1000 * row.reference:.3f} ps ({row.error_pct:.1f} %)")
        print(f"sigma check failed: {len(misses)} of {len(judged)} comparisons miss their bound")
        return 1
    print(f"sigma check passed: {len(judged)} comparisons, the worst at {100 * judged.share_of_bound.max():.0f} % of its bound")
    return 0
