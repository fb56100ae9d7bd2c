import math

import numpy as np
import pandas as pd

from . import interp

# nominal tables against direct runs off the grid, whichever is larger
BOUND_PCT = 5.0
BOUND_PS = 2.0

# each nominal table and the output edge and quantity of the runs it holds
TABLES = {"cell_rise": ("rise", "delay"), "rise_transition": ("rise", "transition"),
          "cell_fall": ("fall", "delay"), "fall_transition": ("fall", "transition")}
KEYS = ["related", "when", "edge"]


class BetweenError(ValueError):
    pass


def _axis(axis, name: str) -> list[float]:
    values = [float(value) for value in axis]
    if len(values) < 2 or not all(math.isfinite(value) and value > 0 for value in values):
        raise BetweenError(f"{name} axis {values} needs two or more positive finite points")
    if any(high <= low for low, high in zip(values, values[1:])):
        raise BetweenError(f"{name} axis {values} is not strictly increasing")
    return values


def middle(low: float, high: float) -> float:
    """The geometric middle of an interval, rounded as the grids' own added points are."""
    return round(math.sqrt(low * high), 7)


def middles(axis, name: str = "index") -> list[float]:
    values = _axis(axis, name)
    return [middle(low, high) for low, high in zip(values, values[1:])]


def arithmetic_middles(axis, name: str = "index") -> list[float]:
    values = _axis(axis, name)
    return [round((low + high) / 2, 7) for low, high in zip(values, values[1:])]


def side_middles(slews, loads, arithmetic: bool = False) -> list[tuple[float, float]]:
    """The middle of every side of every table cell: each slew middle at each grid load, and each grid slew at each load middle."""
    place = arithmetic_middles if arithmetic else middles
    slews, loads = _axis(slews, "slew"), _axis(loads, "load")
    return [(slew, load) for slew in place(slews, "slew") for load in loads] + [(slew, load) for slew in slews for load in place(loads, "load")]


def allowed(direct, floor: float):
    """The bound at a direct value: 5 % of it or the floor (2 ps in the table's time unit), whichever is larger."""
    return np.maximum(BOUND_PCT / 100 * np.abs(direct), floor)


def interval(axis: list[float], value: float) -> int:
    """The index of the interval that holds a point strictly inside the axis."""
    if not axis[0] < value < axis[-1]:
        raise BetweenError(f"{value:g} lies on or outside the axis {axis[0]:g} to {axis[-1]:g}")
    return int(np.searchsorted(axis, value, side="right")) - 1


def compare(grid: pd.DataFrame, slews, loads, direct: pd.DataFrame, floor: float) -> pd.DataFrame:
    """Each state's nominal tables on the grid, interpolated at the points of the direct runs, against those runs.

    grid and direct hold rows of related, when, edge (the output's), slew, load, delay and transition; grid holds every
    grid point of every state that direct holds.
    """
    slews, loads = _axis(slews, "slew"), _axis(loads, "load")
    if direct.empty:
        raise BetweenError("no direct run to compare")
    grid = grid.assign(when=grid["when"].fillna(""))
    direct = direct.assign(when=direct["when"].fillna(""))
    rows = []
    for key, runs in direct.groupby(KEYS, sort=True):
        part = grid[(grid.related == key[0]) & (grid["when"] == key[1]) & (grid.edge == key[2])]
        tables = {}
        for quantity in ("delay", "transition"):
            table = part.pivot_table(index="slew", columns="load", values=quantity, aggfunc="first")
            table = table.reindex(index=slews, columns=loads)
            if table.isna().to_numpy().any():
                raise BetweenError(f"{key[0]} {key[2]} when '{key[1]}': the {quantity} table lacks a grid point")
            tables[quantity] = table.to_numpy(dtype=float)
        for run in runs.itertuples():
            for quantity in ("delay", "transition"):
                value = interp.lookup(slews, loads, tables[quantity], run.slew, run.load)
                measured = float(getattr(run, quantity))
                bound = float(allowed(measured, floor))
                rows.append({"related": key[0], "when": key[1], "edge": key[2], "slew": run.slew, "load": run.load, "quantity": quantity,
                             "table": value, "direct": measured, "error": value - measured,
                             "error_pct": 100 * (value - measured) / abs(measured) if measured else math.inf,
                             "share_of_bound": abs(value - measured) / bound})
    return pd.DataFrame(rows)


def splits(judged: pd.DataFrame, edges: pd.DataFrame, slews, loads, share: float = 1.0) -> tuple[set[int], set[int]]:
    """The slew and load intervals that gain a point, from the middles of table cells and of their sides past the share of the bound.

    edges judges the middles of the cells' sides: a side of constant load shows how the slew interval bends, a side of
    constant slew how the load interval does. A side past the share splits the interval that it lies across. A cell
    whose middle lies past the share splits each interval whose sides reach half that share or more, and both where
    neither does, because then the bend lies across the two axes.
    """
    slews, loads = _axis(slews, "slew"), _axis(loads, "load")
    missed = judged[judged.share_of_bound > share]
    on_slew = {round(value, 12) for value in slews}
    on_load = {round(value, 12) for value in loads}
    slew_splits, load_splits = set(), set()
    for slew, load in sorted(set(zip(missed.slew, missed.load))):
        i, j = interval(slews, slew), interval(loads, load)
        inside = edges[(edges.slew >= slews[i]) & (edges.slew <= slews[i + 1]) & (edges.load >= loads[j]) & (edges.load <= loads[j + 1])]
        along_slew = inside[inside.load.round(12).isin(on_load) & ~inside.slew.round(12).isin(on_slew)]
        along_load = inside[inside.slew.round(12).isin(on_slew) & ~inside.load.round(12).isin(on_load)]
        if along_slew.empty or along_load.empty:
            raise BetweenError(f"no direct run on the sides of the table cell at {slew:g} ns, {load:g} pF")
        slew_bends = along_slew.share_of_bound.max() >= share / 2
        load_bends = along_load.share_of_bound.max() >= share / 2
        if slew_bends or not load_bends:
            slew_splits.add(i)
        if load_bends or not slew_bends:
            load_splits.add(j)
    for side in edges[edges.share_of_bound > share].itertuples():
        if round(side.slew, 12) not in on_slew:
            slew_splits.add(interval(slews, side.slew))
        if round(side.load, 12) not in on_load:
            load_splits.add(interval(loads, side.load))
    return slew_splits, load_splits


def split(axis, chosen: set[int]) -> list[float]:
    values = _axis(axis, "index")
    return sorted(values + [middle(values[index], values[index + 1]) for index in chosen])
