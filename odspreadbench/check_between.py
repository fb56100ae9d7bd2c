import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from . import arcs as arcs_module
from . import between, flow, interp, verdict, verify
from .characterise import Cell, CellError, Point, load_cells

ROWS = "verify/between.toml"
OUTPUTS = (".json", ".md", ".csv")


class BetweenCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    related: str
    table: str
    slew: float
    load: float
    why: str
    condition: str = ""
    sense: str = ""


@dataclass(frozen=True)
class Comparison:
    cell: str
    related: str
    sense: str
    condition: str
    table: str
    slew: float
    load: float
    source: str
    why: str = ""


def read_rows(path: Path) -> list[Row]:
    if not path.is_file():
        raise BetweenCheckError(f"row list {path} is missing")
    try:
        entries = tomllib.loads(path.read_text()).get("row", [])
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BetweenCheckError(f"{path}: {error}") from error
    if not isinstance(entries, list) or not entries:
        raise BetweenCheckError(f"{path} lists no row")
    rows = []
    for number, entry in enumerate(entries, start=1):
        try:
            row = Row(str(entry["cell"]), str(entry["related"]), str(entry["table"]), float(entry["slew"]), float(entry["load"]), str(entry["why"]),
                      str(entry.get("condition", "")).replace(" ", ""), str(entry.get("sense", "")))
        except (KeyError, TypeError, ValueError) as error:
            raise BetweenCheckError(f"{path}: row {number} is incomplete or garbled ({error})") from error
        if row.table not in between.TABLES:
            raise BetweenCheckError(f"{path}: row {number} names table {row.table!r}, not one of {', '.join(between.TABLES)}")
        if not (math.isfinite(row.slew) and math.isfinite(row.load) and row.slew > 0 and row.load > 0):
            raise BetweenCheckError(f"{path}: row {number} has slew {row.slew} and load {row.load}, not positive finite numbers")
        if row.sense not in ("", "positive_unate", "negative_unate"):
            raise BetweenCheckError(f"{path}: row {number} has sense {row.sense!r}, not positive_unate or negative_unate")
        rows.append(row)
    return rows


def _groups(library, cell: str) -> list[tuple[str, str, str]]:
    found = library.get_groups("cell", cell)
    if len(found) != 1:
        raise BetweenCheckError(f"cell {cell} appears {len(found)} times in the Liberty")
    return [(verify._unquote(timing["related_pin"]), verify._unquote(timing["timing_sense"]), verify._condition(timing))
            for pin in found[0].get_groups("pin") for timing in pin.get_groups("timing")]


def _table(library, cell: str, related: str, sense: str, condition: str, name: str):
    try:
        return verify.nominal_table(library, cell, related, name, sense, condition)
    except verify.CheckError as error:
        raise BetweenCheckError(str(error)) from error


def _cells(slews: list[float], loads: list[float]) -> list[tuple[float, float]]:
    return [(slew, load) for slew in slews for load in loads]


def comparisons(library, cell: str, rows: list[Row]) -> list[Comparison]:
    """The middles of every table cell and of its sides in every nominal table of the cell, then the cell's rows, each checked to lie in its table."""
    chosen = []
    groups = _groups(library, cell)
    if not groups:
        raise BetweenCheckError(f"cell {cell} has no timing group")
    for related, sense, condition in groups:
        for name in between.TABLES:
            index_1, index_2, _ = _table(library, cell, related, sense, condition, name)
            # the geometric middles of cells and sides stop the grid's growth, and the arithmetic ones, where a smooth bend peaks, it never ran
            try:
                places = {"middle": _cells(between.middles(index_1, "index_1"), between.middles(index_2, "index_2")),
                          "arithmetic middle": _cells(between.arithmetic_middles(index_1, "index_1"), between.arithmetic_middles(index_2, "index_2")),
                          "side": between.side_middles(index_1, index_2), "arithmetic side": between.side_middles(index_1, index_2, arithmetic=True)}
            except between.BetweenError as error:
                raise BetweenCheckError(f"{cell} {related} {name}: {error}") from error
            for source, found in places.items():
                chosen += [Comparison(cell, related, sense, condition, name, slew, load, source) for slew, load in found]
    for row in (row for row in rows if row.cell == cell):
        senses = {sense for related, sense, condition in groups if related == row.related and condition == row.condition}
        if row.sense:
            senses &= {row.sense}
        if len(senses) != 1:
            raise BetweenCheckError(f"{cell}: row on {row.related} when '{row.condition}' finds {len(senses)} timing groups"
                                    + ("; a row on a pin with a timing group for each sense names its sense" if len(senses) > 1 else ""))
        sense = senses.pop()
        index_1, index_2, _ = _table(library, cell, row.related, sense, row.condition, row.table)
        if not (index_1[0] <= row.slew <= index_1[-1] and index_2[0] <= row.load <= index_2[-1]):
            raise BetweenCheckError(f"{cell} {row.related} {row.table}: row at {row.slew:g} ns, {row.load:g} pF lies outside the table "
                                    f"({index_1[0]:g} to {index_1[-1]:g} ns, {index_2[0]:g} to {index_2[-1]:g} pF)")
        chosen.append(Comparison(cell, row.related, sense, row.condition, row.table, row.slew, row.load, "row", row.why))
    return chosen


def group_states(library, cell: Cell, related: str, sense: str, condition: str, edge: str) -> str:
    """The side state that a timing group's tables of one output edge stand for."""
    groups = [group for arc in cell.arcs() if arc.related == related for group in arcs_module.timing_groups(arc) if group.sense == sense]
    if len(groups) != 1:
        raise BetweenCheckError(f"{cell.name} has {len(groups)} arcs from {related} of sense {sense}")
    states = [state.when() for state in groups[0].states]
    if condition:
        if condition not in states:
            raise BetweenCheckError(f"{cell.name} {related}: when '{condition}' is none of the arc's side states {', '.join(states)}")
        return condition
    if len(states) == 1:
        return states[0]
    try:
        return verify.library_reference_state(library, cell.name, related, sense, edge, states)
    except verify.CheckError as error:
        raise BetweenCheckError(str(error)) from error


def judge(library, cell: Cell, chosen: list[Comparison], direct: pd.DataFrame, floor: float) -> pd.DataFrame:
    direct = direct.assign(when=direct["when"].fillna(""))
    runs = {(row.related, row.when, row.edge, row.slew, row.load): row for row in direct.itertuples()}
    rows = []
    for item in chosen:
        edge, quantity = between.TABLES[item.table]
        when = group_states(library, cell, item.related, item.sense, item.condition, edge)
        key = (item.related, when, edge, item.slew, item.load)
        if key not in runs:
            raise BetweenCheckError(f"no direct run of {cell.name} {item.related} {edge} when '{when}' at {item.slew:g} ns, {item.load:g} pF")
        measured = float(getattr(runs[key], quantity))
        index_1, index_2, values = _table(library, cell.name, item.related, item.sense, item.condition, item.table)
        value = interp.lookup(index_1, index_2, values, item.slew, item.load)
        bound = float(between.allowed(measured, floor))
        rows.append({"cell": cell.name, "related": item.related, "sense": item.sense, "condition": item.condition, "state": when,
                     "table": item.table, "slew": item.slew, "load": item.load, "source": item.source, "why": item.why,
                     "liberty": value, "ngspice": measured, "error_pct": 100 * (value - measured) / abs(measured) if measured else math.inf,
                     "error": value - measured, "share_of_bound": abs(value - measured) / bound, "passed": abs(value - measured) <= bound})
    return pd.DataFrame(rows)


# the places of the comparisons, as the report's columns name them
PLACES = {"middle": "cell middles, geometric", "arithmetic middle": "cell middles, arithmetic", "side": "side middles, geometric",
          "arithmetic side": "side middles, arithmetic"}


def report(judged: pd.DataFrame, time_scale_ps: float) -> str:
    lines = ["| cell | tables | " + " | ".join(PLACES.values()) + " | rows | " + " | ".join(f"worst share of the bound, {name}" for name in PLACES.values())
             + " | misses |", "| --- " * (4 + 2 * len(PLACES)) + "|"]
    for cell, part in judged.groupby("cell", sort=False):
        tables = part.drop_duplicates(subset=["related", "sense", "condition", "table"])
        places = [part[part.source == source] for source in PLACES]
        lines.append(f"| {cell} | {len(tables)} | " + " | ".join(str(len(place)) for place in places) + f" | {int((part.source == 'row').sum())} | "
                     + " | ".join(f"{100 * place.share_of_bound.max():.0f} %" for place in places) + f" | {int((~part.passed).sum())} |")
    shown = judged[(judged.source == "row") | ~judged.passed]
    lines += ["", "Listed rows, and every middle that misses:", "",
              "| cell | related | when | state | table | slew (ns) | load (pF) | Liberty (ps) | ngspice (ps) | error | share of the bound | result |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in shown.itertuples():
        lines.append(f"| {row.cell} | {row.related} | {row.condition or '-'} "
                     f"| {row.state or '-'} | {row.table} | {row.slew:.4g} | {row.load:.4g} | {row.liberty * time_scale_ps:.2f} "
                     f"| {row.ngspice * time_scale_ps:.2f} | {row.error_pct:+.1f} % | {row.share_of_bound:.2f} | {'pass' if row.passed else 'MISS'} |")
    return "\n".join(lines) + "\n"


def _clear(out: Path) -> None:
    for suffix in OUTPUTS:
        out.with_suffix(suffix).unlink(missing_ok=True)


def main(arguments) -> int:
    root = Path(arguments.root).resolve()
    out = root / arguments.report
    _clear(out)
    record = {"library": arguments.library, "rows": arguments.rows, "library_sha256": verdict.library_hashes(root, [arguments.library]),
              "run": verdict.run_name(root)}
    try:
        # every input is read and every comparison placed before the first run
        rows = read_rows(root / arguments.rows)
        library = verify.read_library(root / arguments.library)
        names = verify.library_cells(library)
        if not names:
            raise BetweenCheckError(f"Liberty {arguments.library} holds no cell")
        absent = sorted({row.cell for row in rows} - set(names))
        if absent:
            raise BetweenCheckError(f"{arguments.rows} names cell {', '.join(absent)}, which {arguments.library} does not hold")
        cells = {cell.name: cell for cell in load_cells(root, names)}
        chosen = {name: comparisons(library, name, rows) for name in names}
        setup = flow.prepare(root, arguments.corner, arguments.build)
        floor = between.BOUND_PS * 1e-12 / setup.header.time_scale
        parts = []
        for name in names:
            places = sorted({(item.slew, item.load) for item in chosen[name]})
            direct, _ = flow.nominal(setup, cells[name], [Point(slew, load) for slew, load in places], "between check", charge=False)
            parts.append(judge(library, cells[name], chosen[name], direct, floor))
        judged = pd.concat(parts, ignore_index=True)
    except (BetweenCheckError, verify.CheckError, CellError, between.BetweenError, flow.FlowError) as error:
        print(f"odspreadbench: between check: {verdict.one_line(error)}", file=sys.stderr)
        verdict.write_json(out.with_suffix(".json"), record | {"verdict": verdict.verdict(False, str(error))})
        return 1
    except Exception as error:
        verdict.write_json(out.with_suffix(".json"), record | {"verdict": verdict.verdict(False, f"stopped: {error}")})
        raise
    time_scale_ps = setup.header.time_scale / 1e-12
    out.parent.mkdir(parents=True, exist_ok=True)
    judged.to_csv(out.with_suffix(".csv"), index=False)
    text = report(judged, time_scale_ps)
    out.with_suffix(".md").write_text(text)
    misses = judged[~judged.passed]
    passed = misses.empty
    reason = (f"{len(judged)} comparisons, each within 5 % or 2 ps" if passed else f"{len(misses)} of {len(judged)} comparisons miss 5 % or 2 ps")
    worst = judged.loc[judged.share_of_bound.idxmax()]
    verdict.write_json(out.with_suffix(".json"), record | {
        "verdict": verdict.verdict(passed, reason), "comparisons": int(len(judged)), "misses": int(len(misses)),
        "rows": int((judged.source == "row").sum()), "row_misses": int(((judged.source == "row") & ~judged.passed).sum()),
        "worst_share_of_bound": float(worst.share_of_bound),
        "worst_share_of_bound_arithmetic": float(judged[judged.source == "arithmetic middle"].share_of_bound.max()),
        "worst_share_of_bound_sides": float(judged[judged.source.isin(["side", "arithmetic side"])].share_of_bound.max()),
        "worst": {key: (worst[key].item() if hasattr(worst[key], "item") else worst[key]) for key in
                  ("cell", "related", "condition", "table", "slew", "load", "liberty", "ngspice", "error_pct")},
    })
    print(text)
    for row in misses.itertuples():
        print(f"between check: MISS {row.cell} {row.related}{' when ' + row.condition if row.condition else ''} {row.table} at {row.slew:g} ns, "
              f"{row.load:g} pF: {row.liberty * time_scale_ps:.2f} ps against {row.ngspice * time_scale_ps:.2f} ps ({row.error_pct:+.1f} %)")
    if not passed:
        print(f"between check failed: {reason}")
        return 1
    print(f"between check passed: {len(judged)} comparisons, the worst at {100 * worst.share_of_bound:.0f} % of the bound "
          f"({worst.cell} {worst.related} {worst.table} at {worst.slew:g} ns, {worst.load:g} pF)")
    return 0
