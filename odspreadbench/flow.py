import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import pandas as pd

from . import arcs as arcs_module
from . import between, kit, spice, stats
from .characterise import STEPS_PER_EDGE, Cell, Corner, Point, deck, state_runs

SEEDS = tuple(range(1, 201))
QUANTITIES = ("delay", "transition")


class FlowError(RuntimeError):
    pass


@dataclass
class Setup:
    root: Path
    corner: Corner
    header: kit.Header
    models: dict[str, str]
    build: Path

    @property
    def kit_liberty(self) -> Path:
        return kit.liberty_path(self.corner.name)


def prepare(root: Path, corner_name: str = "tt_025C_1v80", build: str = "build") -> Setup:
    root = Path(root).resolve()
    liberty = kit.liberty_path(corner_name)
    header = kit.read_header(liberty)
    process = corner_name.split("_")[0]
    folder = root / "build" / "kit"
    kit.write_header(folder / f"header_{corner_name}.json", header)
    written = kit.write_models(folder / "models", process)
    models = {label: str(path.relative_to(root)) for label, path in written.items()}
    corner = Corner(corner_name, process, header.voltage, header.temperature)
    return Setup(root, corner, header, models, root / build)


# grids

def twin_grid(setup: Setup, cell: Cell) -> tuple[list[float], list[float]]:
    return kit.twin_grid(setup.kit_liberty, cell.name)


def _midpoints(axis: list[float], count: int) -> list[float]:
    return [round(math.sqrt(axis[index] * axis[index + 1]), 7) for index in range(len(axis) - count - 1, len(axis) - 1)]


def table_grid(setup: Setup, cell: Cell) -> tuple[list[float], list[float]]:
    slews, loads = twin_grid(setup, cell)

    # geometric midpoints in the upper three slew intervals and, twice over, in the upper two
    # load intervals, where the output edge turns from following the input ramp to charging the
    # load and the transition sigma bends sharply
    loads = sorted(loads + _midpoints(loads, 2))
    return sorted(slews + _midpoints(slews, 3)), sorted(loads + _midpoints(loads, 2))


def sigma_grid(setup: Setup, cell: Cell) -> tuple[list[float], list[float]]:
    """The sigma tables' grid, which is the whole table grid.

    Sigma bends where the nominal values do. Interpolated from subsets of the table grid's sigma of inv_1, NAND3, inv_4 and
    NOR2, every smaller grid of twin points and added midpoints missed 10 % or 1 ps at some table point that it leaves out,
    except the twin's slews with the upper two slew midpoints by every load (99 points), which saves a tenth of the runs.
    """
    return table_grid(setup, cell)


# rounds of added grid points, a limit by count
REFINE_ROUNDS = 6

# the grid stops growing at 0.9 of the bound at the geometric middles, because in intervals of a load ratio of 2.3 to
# 3.2 that middle reads down to 0.92 of the error at the arithmetic middle, where a smooth bend peaks
REFINE_SHARE = 0.9


def nldm_grid(setup: Setup, cell: Cell, table: pd.DataFrame) -> tuple[tuple[list[float], list[float]], pd.DataFrame, pd.DataFrame]:
    """The nominal tables' grid, their runs on it and the last judgement of the middles of its table cells and their sides.

    It starts from the table grid, whose runs table holds, and runs every side state at the geometric middle of every
    table cell and of each of its sides. Where a table lies farther from the run than REFINE_SHARE of 5 % or 2 ps, the
    intervals that between.splits names gain their geometric middles, and the new grid's middles are judged again.
    """
    slews, loads = table_grid(setup, cell)
    floor = between.BOUND_PS * 1e-12 / setup.header.time_scale
    for number in range(1, REFINE_ROUNDS + 1):
        centres = points(between.middles(slews, "slew"), between.middles(loads, "load"))
        edges = between.side_middles(slews, loads)
        direct, _ = nominal(setup, cell, centres + [Point(*point) for point in edges], f"middles round {number}", charge=False)
        on_edge = pd.MultiIndex.from_frame(direct[["slew", "load"]]).isin(edges)
        judged = pd.concat([between.compare(table, slews, loads, direct[~on_edge], floor).assign(place="cell"),
                            between.compare(table, slews, loads, direct[on_edge], floor).assign(place="side")], ignore_index=True)
        missed = judged[judged.share_of_bound > REFINE_SHARE]
        if missed.empty:
            reference_gap(cell, table, floor)
            return (slews, loads), table, judged
        slew_splits, load_splits = between.splits(judged[judged.place == "cell"], judged[judged.place == "side"], slews, loads, REFINE_SHARE)
        slews, loads = between.split(slews, slew_splits), between.split(loads, load_splits)
        have = set(zip(table.slew, table.load))
        added = [point for point in points(slews, loads) if (point.slew, point.load) not in have]
        runs, _ = nominal(setup, cell, added, f"grid round {number}", charge=False)
        table = pd.concat([table, runs], ignore_index=True)
    worst = missed.loc[missed.share_of_bound.idxmax()]
    raise FlowError(f"{cell.name}: after {REFINE_ROUNDS} rounds of added grid points the nominal tables still lie past {REFINE_SHARE:g} of "
                    f"5 % or 2 ps at {len(missed)} middles, the worst {worst.related} {worst.edge} {worst.quantity} when '{worst['when']}' at "
                    f"{worst.slew:g} ns, {worst.load:g} pF, {worst.error_pct:+.1f} %")


def reference_gap(cell: Cell, table: pd.DataFrame, floor: float) -> None:
    """Stops where a group's reference state is faster than its slowest state by more than 5 % or 2 ps at a grid point."""
    table = table.assign(when=table["when"].fillna(""))
    for group in (group for arc in cell.arcs() for group in arcs_module.timing_groups(arc)):
        if len(group.states) < 2:
            continue
        for edge in ("rise", "fall"):
            delays = {}
            for state in group.states:
                part = table[(table.related == group.related) & (table["when"] == state.when()) & (table.edge == edge)]
                delays[state.when()] = part.pivot_table(index="slew", columns="load", values="delay", aggfunc="first")
            chosen = arcs_module.reference_state({when: frame.to_numpy(dtype=float) for when, frame in delays.items()})
            slowest = pd.concat(delays.values()).groupby(level=0).max()
            gap = slowest - delays[chosen]
            over = gap > between.allowed(slowest, floor)
            if over.to_numpy().any():
                slew, load = next((slew, load) for slew in over.index for load in over.columns if over.loc[slew, load])
                raise FlowError(f"{cell.name} {group.related} {edge}: the reference state {chosen} lies {gap.loc[slew, load] * between.BOUND_PS / floor:.2f} ps "
                                f"below the slowest state at {slew:g} ns, {load:g} pF, past 5 % or 2 ps")


def stored_grid(table: pd.DataFrame, name: str) -> tuple[list[float], list[float]]:
    """The grid of a stored nominal table, which must hold every point of it for every state."""
    slews, loads = sorted(set(table.slew)), sorted(set(table.load))
    counts = table.groupby(["related", "when", "edge"], dropna=False).size()
    if table.empty or (counts != len(slews) * len(loads)).any() or len(table.drop_duplicates(subset=["related", "when", "edge", "slew", "load"])) != len(table):
        raise FlowError(f"{name} is not one full grid of slews and loads for every state")
    return slews, loads


def points(slews: list[float], loads: list[float]) -> list[Point]:
    return [Point(slew, load) for slew in slews for load in loads]


# runs

def records(cell: Cell, state: arcs_module.SideState, runs, values: dict[str, float], scale: float, seed: int | None = None) -> list[dict]:
    rows = []
    for run in runs:
        if run.charge:
            continue
        for edge in ("rise", "fall"):
            row = {
                "related": state.related, "when": state.when(), "edge": edge,
                "slew": run.point.slew, "load": run.point.load,
                "delay": values[f"d{run.tag}{edge[0]}"] / scale,
                "transition": values[f"t{run.tag}{edge[0]}"] / scale,
            }
            if seed is not None:
                row["seed"] = seed
            rows.append(row)
    return rows


def nominal_pass(setup: Setup, cell: Cell, grid: list[Point], label: str, pacing: dict | None = None, charge: bool = True) -> tuple[pd.DataFrame, pd.DataFrame]:
    jobs, plans = [], []
    charged = set()
    for arc in cell.arcs():
        for state in arc.states:
            first = charge and state.related not in charged
            charged.add(state.related)
            runs = state_runs(state, grid, charge=first, pacing=pacing)
            text, expect = deck(cell, runs, setup.header, setup.corner, setup.models["nominal"], f"{label} {state.related} {state.when() or '-'}")
            jobs.append(spice.Job(f"{cell.name} {label} {state.related} when '{state.when()}'", text, (setup.models["nominal"], cell.netlist), tuple(expect)))
            plans.append((state, runs))
    results = spice.run(jobs, setup.root, quiet=True)

    scale = setup.header.time_scale
    rows, capacitance = [], []
    for (state, runs), values in zip(plans, results):
        rows += records(cell, state, runs, values, scale)
        for run in runs:
            if run.charge:
                volts = setup.corner.vdd
                unit = setup.header.capacitance_scale
                capacitance.append({
                    "pin": state.related,
                    "rise": abs(values[f"q{run.tag}r"]) / volts / unit,
                    "fall": abs(values[f"q{run.tag}f"]) / volts / unit,
                })
    return pd.DataFrame(rows), pd.DataFrame(capacitance)


SETTLE_EDGES = 8
SETTLE_DELAYS = 1.5
SETTLE_MARGIN = 10e-12


def pacing(setup: Setup, table: pd.DataFrame, margin: float = 1.0) -> dict[Point, tuple[float, float]]:
    scale = setup.header.time_scale
    grouped = table.groupby(["slew", "load"])
    shortest = grouped.transition.min()
    longest = grouped.transition.max()
    slowest = grouped.delay.max().clip(lower=0)
    return {
        Point(slew, load): (
            margin * shortest[(slew, load)] * scale / STEPS_PER_EDGE,
            (SETTLE_DELAYS * slowest[(slew, load)] + SETTLE_EDGES * longest[(slew, load)]) * scale / margin + SETTLE_MARGIN,
        )
        for slew, load in shortest.index
    }


def nominal(setup: Setup, cell: Cell, grid: list[Point], label: str = "nominal", charge: bool = True) -> tuple[pd.DataFrame, pd.DataFrame]:
    # the first pass only measures the output edges that set the second pass's steps
    coarse, _ = nominal_pass(setup, cell, grid, f"{label} first pass", charge=charge)
    return nominal_pass(setup, cell, grid, label, pacing(setup, coarse, margin=0.8), charge=charge)


def monte_carlo(setup: Setup, cell: Cell, grid: list[Point], label: str, paces: dict, seeds=SEEDS) -> tuple[pd.DataFrame, pd.DataFrame]:
    plans = []
    first = 0
    for arc in cell.arcs():
        for state in arc.states:
            runs = state_runs(state, grid, first=first, pacing=paces)
            first += len(runs)
            plans.append((state, runs))
    all_runs = [run for _, runs in plans for run in runs]

    jobs = []
    for seed in seeds:
        text, expect = deck(cell, all_runs, setup.header, setup.corner, setup.models["mismatch"], f"{label} seed {seed}", seed=seed)
        jobs.append(spice.Job(f"{cell.name} {label} seed {seed}", text, (setup.models["mismatch"], cell.netlist), tuple(expect)))
    results = spice.run(jobs, setup.root)

    scale = setup.header.time_scale
    rows, draws = [], []
    for seed, values in zip(seeds, results):
        for state, runs in plans:
            rows += records(cell, state, runs, values, scale, seed)
        for instance, _ in cell.devices:
            draws.append({"seed": seed, "instance": instance, "delvto": values[f"dv_{instance}"]})
    return pd.DataFrame(rows), pd.DataFrame(draws)


# sigma

KEYS = ["related", "when", "edge", "slew", "load"]


def spreads(samples: pd.DataFrame, centre: pd.DataFrame) -> pd.DataFrame:
    centre = centre.set_index(KEYS)
    rows = []
    for key, group in samples.groupby(KEYS, sort=True):
        if key not in centre.index:
            raise FlowError(f"no nominal run at {key}")
        for quantity in QUANTITIES:
            values = group[quantity].to_numpy()
            try:
                spread = stats.fit_spread(values)
            except ValueError as error:
                raise FlowError(f"sigma at {dict(zip(KEYS, key))} {quantity}: {error}") from error
            rows.append(dict(zip(KEYS, key)) | {
                "quantity": quantity, "nominal": float(centre.loc[key, quantity]), "count": spread.count,
                "median": spread.median, "mean": spread.mean, "std": spread.std, "skew": spread.skew,
                "below": spread.below, "above": spread.above,
                "early": spread.early, "late": spread.late,
            })
    return pd.DataFrame(rows)


@dataclass
class CellResult:
    cell: Cell
    nldm_grid: tuple[list[float], list[float]]
    sigma_grid: tuple[list[float], list[float]]
    nominal: pd.DataFrame
    capacitance: pd.DataFrame
    sigma: pd.DataFrame
    area: float
    notes: list[str] = field(default_factory=list)


def write_timing(path: Path, seconds: float, what: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as stream:
        stream.write(json.dumps({"what": what, "seconds": round(seconds, 1), "workers": spice.default_workers(),
                                 "runs": spice.COUNTS["run"], "cached": spice.COUNTS["cached"]}) + "\n")
