import numpy as np
import pandas as pd

from .. import arcs as arcs_module
from .. import interp

# method a enters by its plain tables of seeds 1 to 200, because its corrected tables share the
# reference's surrogate and would win by construction
COLUMNS = {"a": "plain_{kind}", "b": "{kind}", "c": "{kind}"}
NAMES = {"a": "method a (plain, seeds 1 to 200)", "b": "method b", "c": "method c"}
KEYS = ["cell", "related", "when", "edge", "slew", "load", "quantity", "sigma_type"]
ARC = ["cell", "related", "edge", "quantity"]
REFERENCE = ["reference", "bound_pct", "bound_ps"]


class ChoiceError(ValueError):
    pass


def grid_value(table: pd.DataFrame, nominal: pd.DataFrame, related: str, edge: str, quantity: str, column: str, slew: float, load: float,
               states: list[str] | None = None) -> float:
    """A method's sigma at a check point as the Liberty's timing group carries it: the tables of the group's reference
    side state (its only state, or of several the one whose nominal delay summed over the whole table is largest), among
    the states of the point's timing group where they are given, then OpenSTA's bilinear interpolation."""
    delays, sigmas = {}, {}
    whens = set(nominal[(nominal.related == related) & (nominal.edge == edge)]["when"])
    if states is not None:
        whens &= set(states)
    for when in sorted(whens):
        timing = nominal[(nominal.related == related) & (nominal["when"] == when) & (nominal.edge == edge)]
        rows = table[(table.related == related) & (table["when"] == when) & (table.edge == edge) & (table.quantity == quantity)]
        if rows.empty:
            raise ChoiceError(f"no {quantity} table of {related} when '{when}' with a {edge} output")
        if column not in rows:
            raise ChoiceError(f"the table has no column {column}")
        grid = rows.pivot_table(index="slew", columns="load", values=column, aggfunc="first")
        delay = timing.pivot_table(index="slew", columns="load", values="delay", aggfunc="first")
        if grid.isna().to_numpy().any() or delay.isna().to_numpy().any():
            raise ChoiceError(f"the {quantity} table of {related} {edge} when '{when}' is not a full grid with its nominal delays")
        delays[when], sigmas[when] = delay.to_numpy(dtype=float), grid
    if not delays:
        raise ChoiceError(f"no nominal delay of {related} with a {edge} output")
    try:
        when = arcs_module.reference_state(delays)
    except ValueError as error:
        raise ChoiceError(f"{related} {edge}: {error}") from error
    chosen = sigmas[when]
    return float(interp.lookup(chosen.index.to_numpy(), chosen.columns.to_numpy(), chosen.to_numpy(dtype=float), slew, load))


def score(reference: pd.DataFrame, tables: dict[str, dict[str, pd.DataFrame]], nominal: dict[str, pd.DataFrame], time_scale_ps: float) -> pd.DataFrame:
    """Each method's interpolated sigma against the reference at every check point, with its class bound."""
    missing = [column for column in KEYS + REFERENCE if column not in reference.columns]
    if missing:
        raise ChoiceError(f"the reference has no column {', '.join(missing)}")
    if reference.empty:
        raise ChoiceError("the reference holds no check point")
    values = reference[["slew", "load"] + REFERENCE].apply(pd.to_numeric, errors="coerce").to_numpy(dtype=float)
    if not np.all(np.isfinite(values)) or not np.all(reference.reference.to_numpy(dtype=float) > 0):
        raise ChoiceError("the reference holds a sigma, bound or point that is not a positive finite number")
    rows = []
    for method, cells in tables.items():
        if method not in COLUMNS:
            raise ChoiceError(f"unknown method {method!r}")
        for row in reference.itertuples():
            if row.cell not in cells or row.cell not in nominal:
                raise ChoiceError(f"{NAMES[method]} has no table or nominal run of {row.cell}")
            column = COLUMNS[method].format(kind=row.sigma_type)
            # the reference names the side states of a point's timing group; "" is the one state of a single-input cell
            states = getattr(row, "states", None)
            states = None if not isinstance(states, str) else states.split(";")
            value = grid_value(cells[row.cell], nominal[row.cell], row.related, row.edge, row.quantity, column, row.slew, row.load, states)
            allowed = max(row.bound_pct / 100 * row.reference, row.bound_ps / time_scale_ps)
            rows.append({key: getattr(row, key) for key in KEYS} | {
                "method": method, "sigma": value, "reference": row.reference, "error_pct": 100 * (value / row.reference - 1),
                "error_ps": (value - row.reference) * time_scale_ps, "passed": abs(value - row.reference) <= allowed})
    return pd.DataFrame(rows)


def summary(scored: pd.DataFrame) -> pd.DataFrame:
    """Arcs that meet the bound at every check point, and the median and worst error, for each method."""
    rows = []
    for method, group in scored.groupby("method", sort=False):
        met = group.groupby(ARC).passed.all()
        worst = group.iloc[int(np.argmax(group.error_pct.abs().to_numpy()))]
        rows.append({"method": method, "arcs": len(met), "met": int(met.sum()), "comparisons": len(group), "outside": int((~group.passed).sum()),
                     "median_magnitude_pct": float(np.median(group.error_pct.abs())), "worst_error_pct": float(worst.error_pct),
                     "worst_at": f"{worst.cell} {worst.related} {worst.edge} {worst.quantity} {worst.sigma_type} at {worst.slew:g} ns, {worst.load:g} pF"})
    return pd.DataFrame(rows)


def winner(table: pd.DataFrame) -> str:
    """The method that meets the bound on the most arcs, ties broken by the smaller median error, then by the order given."""
    if table.empty:
        raise ChoiceError("no method was scored")
    ranked = sorted(range(len(table)), key=lambda index: (-table.met.iloc[index], table.median_magnitude_pct.iloc[index], index))
    return str(table.method.iloc[ranked[0]])


def pending_rows(table: pd.DataFrame, chosen: str, corner: str) -> dict[str, str]:
    """The row that names method c where the choice is another method."""
    if chosen == "c":
        return {}
    mine = table[table.method == "c"]
    if mine.empty:
        raise ChoiceError("method c was not scored")
    row = mine.iloc[0]
    return {f"spec:method-c:choice:{corner}": (
        f"built but not chosen: {NAMES[chosen]} is chosen by the arcs that meet the sigma bound against the corrected Monte Carlo of "
        f"seeds 201 to 400, then by the median error; "
        f"method c meets it on {row.met} of {row.arcs} arcs, {row.outside} of {row.comparisons} comparisons outside, median error "
        f"{row.median_magnitude_pct:.1f} %, worst {row.worst_error_pct:+.1f} % at {row.worst_at}")}
