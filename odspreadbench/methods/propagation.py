import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from .. import arcs as arcs_module
from .. import flow, spice, stats
from ..characterise import Cell, Point, Run, deck, tag
from . import control, parameters, surrogate

SOLO = (1.0, -1.0, 2.0, -2.0, 3.0, -3.0)
PAIRS = ((1.0, 1.0), (1.0, -1.0), (-1.0, 1.0), (-1.0, -1.0))
VARIANTS = ("quadratic", "cubic", "quadratic with pairs", "cubic with pairs")
RESAMPLES = 2000
SEED = 20261221


class PropagationError(ValueError):
    pass


@dataclass(frozen=True)
class Where:
    cell: str
    related: str
    edge: str
    slew: float
    load: float

    @classmethod
    def parse(cls, text: str) -> "Where":
        parts = text.split(",")
        if len(parts) != 5:
            raise PropagationError(f"point {text!r} is not CELL,RELATED,EDGE,SLEW,LOAD")
        cell, related, edge, slew, load = (part.strip() for part in parts)
        if edge not in ("rise", "fall"):
            raise PropagationError(f"point {text!r} has edge {edge!r}, not rise or fall")
        try:
            slew_value, load_value = float(slew), float(load)
        except ValueError as error:
            raise PropagationError(f"point {text!r} has a slew or load that is not a number") from error
        if not (slew_value > 0 and load_value > 0 and math.isfinite(slew_value) and math.isfinite(load_value)):
            raise PropagationError(f"point {text!r} needs a positive slew and load")
        return cls(cell, related, edge, slew_value, load_value)


# surrogate variants

def fit_solo(moves: dict[float, float], degree: int, zs) -> np.ndarray:
    """Polynomial terms of a log value in z through the nominal run, by least squares over the runs at zs."""
    missing = [z for z in zs if z not in moves]
    if missing or 0.0 not in moves:
        raise PropagationError(f"no run at z = {', '.join(f'{z:+g}' for z in ([0.0] if 0.0 not in moves else missing))}")
    z = np.array(zs, dtype=float)
    y = np.array([moves[value] - moves[0.0] for value in zs])
    design = np.column_stack([z ** power for power in range(1, degree + 1)])
    terms, *_ = np.linalg.lstsq(design, y, rcond=None)
    return terms


def pair_term(centre: float, first: dict[float, float], second: dict[float, float], pairs: dict[tuple[float, float], float]) -> float:
    """Cross term c of c z_i z_j from the four runs at (+-1, +-1), less each device's own run at the same z."""
    if sorted(pairs) != sorted(PAIRS):
        raise PropagationError(f"pair runs at {sorted(pairs)}, expected {sorted(PAIRS)}")
    return sum(a * b * (value - first[a] - second[b] + centre) for (a, b), value in pairs.items()) / 4.0


def variant_values(centre: float, solo: list[np.ndarray], cross: dict[tuple[int, int], float], z: np.ndarray) -> np.ndarray:
    """Log value at each row of z."""
    log = np.full(z.shape[0], centre)
    for index, terms in enumerate(solo):
        for power, term in enumerate(terms, start=1):
            log = log + term * z[:, index] ** power
    for (first, second), term in cross.items():
        log = log + term * z[:, first] * z[:, second]
    return log


# runs at one point

def _shifts(cell: Cell, sigmas: dict[str, float], moved: dict[str, float]) -> tuple[tuple[str, str, float], ...]:
    return tuple((instance, model, moved.get(instance, 0.0) * sigmas[instance]) for instance, model in cell.devices)


def plan(cell: Cell) -> list[dict[str, float]]:
    """Device shifts in units of sigma_VT: the nominal run, each device alone and each pair together."""
    devices = [instance for instance, _ in cell.devices]
    shifts = [{}]
    shifts += [{device: z} for device in devices for z in SOLO]
    shifts += [{first: a, second: b} for first, second in itertools.combinations(devices, 2) for a, b in PAIRS]
    return shifts


def sensitivity(setup, cell: Cell, state: arcs_module.SideState, point: Point, pace, sigmas: dict[str, float], workers=None) -> list[dict]:
    step, settle = pace
    shifts = plan(cell)
    runs = [Run(tag(index), state, point, step=step, settle=settle, shifts=_shifts(cell, sigmas, moved)) for index, moved in enumerate(shifts)]
    title = f"propagation {state.related} slew {point.slew:g} load {point.load:g}"
    text, expect = deck(cell, runs, setup.header, setup.corner, setup.models["nominal"], title)
    job = spice.Job(f"{cell.name} {title}", text, (setup.models["nominal"], cell.netlist), tuple(expect))
    values = spice.run([job], setup.root, workers=workers, quiet=True)[0]
    scale = setup.header.time_scale
    rows = []
    for moved, run in zip(shifts, runs):
        for input_edge in ("rise", "fall"):
            edge = state.output_edge(input_edge)
            rows.append({"moved": moved, "edge": edge, "input_edge": input_edge,
                         "delay": values[f"d{run.tag}{edge[0]}"] / scale, "transition": values[f"t{run.tag}{edge[0]}"] / scale})
    return rows


def models(rows: list[dict], devices: tuple[str, ...], quantity: str, offset: float) -> dict[str, tuple]:
    """Centre, solo terms and cross terms of each variant for one edge and quantity."""
    def log(value):
        if not value + offset > 0:
            raise PropagationError(f"{quantity} of {value:g} gives no positive time from the ramp start")
        return math.log(value + offset)

    nominal = [row for row in rows if not row["moved"]]
    if len(nominal) != 1:
        raise PropagationError(f"{len(nominal)} nominal runs")
    centre = log(nominal[0][quantity])
    solo_moves = {device: {0.0: centre} for device in devices}
    pair_moves = {}
    for row in rows:
        moved = row["moved"]
        if len(moved) == 1:
            (device, z), = moved.items()
            solo_moves[device][z] = log(row[quantity])
        elif len(moved) == 2:
            (first, a), (second, b) = moved.items()
            pair_moves.setdefault((devices.index(first), devices.index(second)), {})[(a, b)] = log(row[quantity])

    found = {}
    for name in VARIANTS:
        solo = []
        for device in devices:
            moves = solo_moves[device]
            if name.startswith("cubic"):
                solo.append(fit_solo(moves, 3, SOLO))
            else:
                # the project's own rule for the runs at twice sigma
                solo.append(fit_solo(moves, 2, (1.0, -1.0, 2.0, -2.0) if surrogate.needs_wide(moves) else (1.0, -1.0)))
        cross = {}
        if name.endswith("pairs"):
            for (first, second), runs in pair_moves.items():
                cross[(first, second)] = pair_term(centre, solo_moves[devices[first]], solo_moves[devices[second]], runs)
        found[name] = (centre, solo, cross)
    return found


# against the monte carlo on the same draws

def _paired(sample: np.ndarray, modelled: np.ndarray, level: float = 0.95) -> dict[str, tuple[float, float]]:
    rng = np.random.default_rng(SEED)
    index = rng.integers(0, sample.size, (RESAMPLES, sample.size))
    plain_early, plain_late = control._early_late(sample[index])
    own_early, own_late = control._early_late(modelled[index])
    tail = (1.0 - level) / 2.0
    return {kind: tuple(float(value) for value in np.quantile(own - plain, [tail, 1.0 - tail]))
            for kind, own, plain in (("early", own_early, plain_early), ("late", own_late, plain_late))}


def compare(sample: np.ndarray, z: np.ndarray, found: dict[str, tuple], offset: float) -> pd.DataFrame:
    """Early and late of each variant at the samples' own shifts against the samples' own, with paired intervals of the difference."""
    try:
        plain = stats.fit_spread(sample)
    except ValueError as error:
        raise PropagationError(f"monte carlo samples: {error}") from error
    rows = []
    for name, (centre, solo, cross) in found.items():
        modelled = np.exp(variant_values(centre, solo, cross, z)) - offset
        try:
            own = stats.fit_spread(modelled)
        except ValueError as error:
            raise PropagationError(f"{name}: {error}") from error
        intervals = _paired(sample, modelled)
        for kind in ("early", "late"):
            low, high = intervals[kind]
            reference = getattr(plain, kind)
            rows.append({"variant": name, "sigma_type": kind, "plain": reference, "surrogate": getattr(own, kind),
                         "error_pct": 100 * (getattr(own, kind) / reference - 1), "low_pct": 100 * low / reference, "high_pct": 100 * high / reference})
    return pd.DataFrame(rows)


def study(setup: flow.Setup, cell: Cell, where: Where, seeds=flow.SEEDS, workers=None) -> pd.DataFrame:
    """Every variant at one point, both quantities, against a Monte Carlo of that point alone."""
    point = Point(where.slew, where.load)
    nominal, _ = flow.nominal(setup, cell, [point], "propagation nominal", charge=False)
    try:
        when = arcs_module.slowest_state(nominal, where.related, where.edge, where.slew, where.load)
    except ValueError as error:
        raise PropagationError(f"{cell.name}: {error}") from error
    state = next(state for arc in cell.arcs() for state in arc.states if state.related == where.related and state.when() == when)

    paces = flow.pacing(setup, nominal, margin=0.9)
    samples, draws = flow.monte_carlo(setup, cell, [point], "propagation", paces, seeds)
    chosen = samples[(samples.related == where.related) & (samples["when"].fillna("") == when) & (samples.edge == where.edge)].set_index("seed")

    sigmas = control.instance_sigmas(cell, parameters.read_threshold(setup.root))
    lumped = dict(zip(sigmas.instance, sigmas.lumped))
    devices = tuple(instance for instance, _ in cell.devices)
    z = control.draw_matrix(draws, seeds, cell, sigmas.set_index("instance").lumped)
    rows = [row for row in sensitivity(setup, cell, state, point, paces[point], lumped, workers) if row["edge"] == where.edge]
    input_edge = rows[0]["input_edge"]

    tables = []
    for quantity in flow.QUANTITIES:
        offset = surrogate.input_offset(setup.header, input_edge, where.slew) if quantity == "delay" else 0.0
        found = models(rows, devices, quantity, offset)
        table = compare(chosen.loc[list(seeds), quantity].to_numpy(dtype=float), z, found, offset)
        tables.append(table.assign(cell=cell.name, related=where.related, when=when, edge=where.edge, slew=where.slew, load=where.load, quantity=quantity))
    return pd.concat(tables, ignore_index=True)


def worst(table: pd.DataFrame) -> pd.DataFrame:
    """For each point and quantity, the signed error of larger magnitude of early and late for each variant, and the closest variant."""
    rows = []
    for key, group in table.groupby(["cell", "related", "edge", "slew", "load", "quantity"], sort=False):
        row = dict(zip(["cell", "related", "edge", "slew", "load", "quantity"], key))
        row["late"] = float(group[group.sigma_type == "late"].plain.iloc[0])
        magnitudes = {}
        for name in VARIANTS:
            errors = group[group.variant == name].error_pct.to_numpy()
            largest = float(errors[int(np.argmax(np.abs(errors)))])
            row[name.replace(" ", "_")] = largest
            magnitudes[name] = abs(largest)

        # the first of equal magnitudes in the order of VARIANTS, the simplest
        row["closest"] = min(VARIANTS, key=lambda name: (magnitudes[name], VARIANTS.index(name)))
        rows.append(row)
    return pd.DataFrame(rows)


def text(corner: str, table: pd.DataFrame, run: str, time_scale_ps: float) -> str:
    lines = [f"# Surrogate variants at {corner}", "",
             "Methods b and c share one surrogate: the logarithm of each crossing time from the ramp start and of each slew, quadratic in each "
             "device's shift, with the devices independent. Its error against the kit Monte Carlo is the propagation error of the methods report, "
             "the same for both methods. At each point below, the cell is run with every device alone at z = +-1, +-2 and +-3 and with every pair "
             "of devices at (+-1, +-1), z in units of the lumped sigma_VT. Each variant is evaluated at the drawn `delvto` of seeds 1 to 200 of a "
             "Monte Carlo of that point alone, and its early and late sigma are compared with the Monte Carlo's own, so that both see the same draws. "
             "The interval is the 95 % paired bootstrap interval of the difference.", "",
             "| variant | description |", "| --- | --- |",
             "| quadratic | the project's surrogate: z = +-1, and +-2 where its rule asks |",
             "| cubic | a cubic in each device through z = +-1, +-2 and +-3 by least squares |",
             "| quadratic with pairs | the quadratic with a cross term for every pair of devices |",
             "| cubic with pairs | the cubic with a cross term for every pair of devices |", "",
             f"This file is written by `{run}`.", "",
             "## Largest error of early and late", "",
             "| cell | arc | edge | slew (ns) | load (pF) | quantity | Monte Carlo late (ps) | " + " | ".join(VARIANTS) + " | closest |",
             "| --- | --- | --- | --- | --- | --- | --- | " + " | ".join("---" for _ in VARIANTS) + " | --- |"]
    for row in worst(table).itertuples():
        lines.append(f"| {row.cell} | {row.related} | {row.edge} | {row.slew:g} | {row.load:g} | {row.quantity} | {time_scale_ps * row.late:.4f} | "
                     + " | ".join(f"{getattr(row, name.replace(' ', '_')):+.1f} %" for name in VARIANTS) + f" | {row.closest} |")
    lines.append("")
    for (cell, related, edge, slew, load, quantity), group in table.groupby(["cell", "related", "edge", "slew", "load", "quantity"], sort=False):
        lines += [f"## {cell} {related} {edge} {quantity} at {slew:g} ns, {load:g} pF", "",
                  "| variant | sigma | Monte Carlo (ps) | surrogate (ps) | error | paired interval |", "| --- | --- | --- | --- | --- | --- |"]
        for row in group.itertuples():
            lines.append(f"| {row.variant} | {row.sigma_type} | {time_scale_ps * row.plain:.4f} | {time_scale_ps * row.surrogate:.4f} "
                         f"| {row.error_pct:+.1f} % | {row.low_pct:+.1f} to {row.high_pct:+.1f} % |")
        lines.append("")
    return "\n".join(lines)


def main(arguments) -> int:
    from .. import verdict
    from ..characterise import load_cells

    root = Path(arguments.root).resolve()
    places = [Where.parse(text) for text in arguments.point]
    setup = flow.prepare(root, arguments.corner)
    parameters.read_threshold(root)
    cells = {cell.name: cell for cell in load_cells(root, sorted({place.cell for place in places}))}
    run = verdict.run_name(root)
    table = pd.concat([study(setup, cells[place.cell], place) for place in places], ignore_index=True)
    out = root / arguments.out
    temporary = out.with_name(f".{out.name}.tmp")
    temporary.parent.mkdir(parents=True, exist_ok=True)
    body = text(arguments.corner, table, run, setup.header.time_scale / 1e-12)
    temporary.write_text(body)
    temporary.replace(out)
    print(body)
    return 0
