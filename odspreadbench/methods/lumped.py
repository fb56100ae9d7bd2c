import math
import re
from dataclasses import dataclass

import numpy as np
import pandas as pd

from .. import spice
from ..arcs import SideState
from ..characterise import Cell, Point, Run, deck, tag
from . import surrogate
from .parameters import ParameterError, device_type

NARROW = (1.0, -1.0)
WIDE = (2.0, -2.0)
COLUMNS = ["related", "when", "edge", "input_edge", "slew", "load", "device", "z", "delay", "transition"]


class LumpedError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    state: SideState
    device: str
    z: float

    def describe(self, sigmas: dict[str, float] | None = None) -> str:
        moved = f"{self.device} at z = {self.z:+g}" if self.device else "nominal run"
        shift = f", delvto {self.z * sigmas[self.device]:+.4g} V" if self.device and sigmas and self.device in sigmas else ""
        return f"{moved}, {self.state.related} when '{self.state.when()}'{shift}"


@dataclass
class Result:
    surrogate: surrogate.Surrogate
    runs: pd.DataFrame
    sigma: pd.DataFrame
    counts: dict[str, int]


def lumped_sigmas(cell: Cell, a_vt: dict[str, float]) -> dict[str, float]:
    """sigma_VT of each instance in V, from the A_VT of its device type in V um and its drawn size."""
    sigmas = {}
    for instance, model in cell.devices:
        try:
            kind = device_type(model)
        except ParameterError as error:
            raise LumpedError(f"{cell.name}: {instance}: {error}") from error
        if kind not in a_vt:
            raise LumpedError(f"{cell.name}: no A_VT for {kind}, the type of {instance}")
        width, length = cell.size(instance)
        sigmas[instance] = a_vt[kind] / math.sqrt(width * length)
    return sigmas


def _check(cell: Cell, points: list[Point], paces: dict, sigmas: dict[str, float]) -> None:
    if not points:
        raise LumpedError(f"{cell.name}: no table points")
    devices = [instance for instance, _ in cell.devices]
    missing = [device for device in devices if device not in sigmas]
    if missing:
        raise LumpedError(f"{cell.name}: no sigma_VT for {', '.join(missing)}")
    unknown = sorted(set(sigmas) - set(devices))
    if unknown:
        raise LumpedError(f"{cell.name}: sigma_VT given for {', '.join(unknown)}, which the cell does not have")
    for device in devices:
        value = sigmas[device]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
            raise LumpedError(f"{cell.name}: sigma_VT of {device} is {value!r}, not a positive number of volts")
    unpaced = [point for point in points if point not in paces]
    if unpaced:
        point = unpaced[0]
        raise LumpedError(f"{cell.name}: no pacing for slew {point.slew:g}, load {point.load:g} ({len(unpaced)} points lack one)")


def _shifts(cell: Cell, sigmas: dict[str, float], device: str, z: float) -> tuple[tuple[str, str, float], ...]:
    return tuple((instance, model, z * sigmas[instance] if instance == device else 0.0) for instance, model in cell.devices)


@dataclass
class Plan:
    point: Point
    job: spice.Job
    runs: list[tuple[Case, Run]]
    names: dict[str, Case]


def _plan(setup, cell: Cell, point: Point, cases: list[Case], pace: tuple[float, float], sigmas: dict[str, float], label: str) -> Plan:
    step, settle = pace
    runs, names = [], {}
    for index, case in enumerate(cases):
        run = Run(tag(index), case.state, point, step=step, settle=settle, shifts=_shifts(cell, sigmas, case.device, case.z))
        runs.append((case, run))
        for edge in ("r", "f"):
            names[f"d{run.tag}{edge}"] = case
            names[f"t{run.tag}{edge}"] = case
    title = f"{label} slew {point.slew:g} load {point.load:g}"
    text, expect = deck(cell, [run for _, run in runs], setup.header, setup.corner, setup.models["nominal"], title)
    job = spice.Job(f"{cell.name} {title}", text, (setup.models["nominal"], cell.netlist), tuple(expect))
    return Plan(point, job, runs, names)


def _blame(error: spice.SpiceError, cell: Cell, label: str, plans: list[Plan], sigmas: dict[str, float] | None = None) -> LumpedError:
    text = str(error)
    for plan in plans:
        if not text.startswith(plan.job.label + ":"):
            continue
        where = f"{cell.name} {label}, slew {plan.point.slew:g}, load {plan.point.load:g}"

        # a bad cache entry is no failed run, so no run is blamed for it
        head = text.split("\nlog:")[0]
        if f"{plan.job.label}: cache entry " in head:
            return LumpedError(text)
        named = [case for name, case in plan.names.items() if re.search(rf"\b{name}\b", head)]
        if not named:
            return LumpedError(f"{where}: the deck failed before any single run could be named: {text}")
        blamed = "; ".join(dict.fromkeys(case.describe(sigmas) for case in named))
        return LumpedError(f"{where}: {blamed}: {text}")
    return LumpedError(f"{cell.name} {label}: {text}")


def _simulate(setup, cell: Cell, wanted: dict[Point, list[Case]], paces: dict, sigmas: dict[str, float], label: str, workers: int | None) -> tuple[list[dict], int, int]:
    plans = [_plan(setup, cell, point, cases, paces[point], sigmas, label) for point, cases in wanted.items() if cases]
    if not plans:
        return [], 0, 0
    try:
        results = spice.run([plan.job for plan in plans], setup.root, workers=workers, quiet=True)
    except spice.SpiceError as error:
        raise _blame(error, cell, label, plans, sigmas) from error

    return run_rows(plans, results, setup.header.time_scale), len(plans), sum(len(plan.runs) for plan in plans)


def run_rows(plans, results, scale: float) -> list[dict]:
    """One row a run and output edge from each plan's measured values, in the library's time unit."""
    rows = []
    for plan, values in zip(plans, results):
        for case, run in plan.runs:
            for input_edge in ("rise", "fall"):
                edge = case.state.output_edge(input_edge)
                rows.append({
                    "related": case.state.related, "when": case.state.when(), "edge": edge, "input_edge": input_edge,
                    "slew": run.point.slew, "load": run.point.load, "device": case.device, "z": case.z,
                    "delay": values[f"d{run.tag}{edge[0]}"] / scale, "transition": values[f"t{run.tag}{edge[0]}"] / scale,
                })
    return rows


def wide_cases(header, runs: pd.DataFrame) -> set[tuple[float, float, str, str, str]]:
    """Slew, load, related pin, side state and device that need runs at z = +2 and -2.

    A device needs them where any log value (crossing time from the ramp start, or transition) of either
    output edge moves by more than the surrogate's limit at z = +1 or -1, or where its quadratic turns
    within the draws' reach.
    """
    chosen = set()
    for where, _, _, _, moves in surrogate.log_moves(runs, header):
        for device, mine in moves.items():
            missing = [z for z in NARROW if z not in mine]
            if missing:
                raise LumpedError(f"{device} has no run at z = {missing[0]:+g} at {where['related']} when '{where['when']}', "
                                  f"slew {where['slew']:g}, load {where['load']:g}")
            if surrogate.needs_wide(mine):
                chosen.add((where["slew"], where["load"], where["related"], where["when"], device))
    return chosen


def sensitivity_runs(setup, cell: Cell, points: list[Point], paces: dict, sigmas: dict[str, float], label: str, workers: int | None = None) -> tuple[pd.DataFrame, dict[str, int]]:
    """Nominal run and each device at z = +1 and -1 in one deck a point, then z = +2 and -2 where the rule asks.

    delvto is z times the device's sigma_VT, and every run names every device because alter keeps the
    value for the deck's later runs.
    """
    _check(cell, points, paces, sigmas)
    states = [state for arc in cell.arcs() for state in arc.states]
    devices = [instance for instance, _ in cell.devices]

    narrow = {}
    for point in points:
        narrow[point] = []
        for state in states:
            narrow[point] += [Case(state, "", 0.0)] + [Case(state, device, z) for device in devices for z in NARROW]
    rows, decks, count = _simulate(setup, cell, narrow, paces, sigmas, label, workers)

    chosen = wide_cases(setup.header, pd.DataFrame(rows, columns=COLUMNS))
    wide = {point: [Case(state, device, z) for state in states for device in devices for z in WIDE
                    if (point.slew, point.load, state.related, state.when(), device) in chosen]
            for point in points}
    more, more_decks, more_count = _simulate(setup, cell, wide, paces, sigmas, f"{label} wide", workers)

    counts = {"decks": decks + more_decks, "runs": count + more_count, "wide": len(chosen),
              "wide_points": len({(slew, load) for slew, load, *_ in chosen})}
    return pd.DataFrame(rows + more, columns=COLUMNS), counts


def run(setup, cell: Cell, points: list[Point], paces: dict, sigmas: dict[str, float], label: str, workers: int | None = None) -> Result:
    runs, counts = sensitivity_runs(setup, cell, points, paces, sigmas, label, workers)
    devices = tuple(instance for instance, _ in cell.devices)
    fitted = surrogate.fit(runs, setup.header, devices)
    sigma = surrogate.spreads(fitted, surrogate.normal_draws(np.ones(len(devices))))
    return Result(fitted, runs, sigma, counts)


def monte_carlo_runs(cell: Cell, points: list[Point], seeds) -> int:
    """Transient runs of method a on the same table: one a seed, side state and point."""
    states = sum(len(arc.states) for arc in cell.arcs())
    return len(seeds) * states * len(points)


def count_line(cell: Cell, points: list[Point], counts: dict[str, int], seeds) -> str:
    sampled = monte_carlo_runs(cell, points, seeds)
    return (f"{cell.name}: method b {counts['runs']} transient runs in {counts['decks']} decks, "
            f"method a {sampled} in {len(seeds)} decks, ratio {sampled / counts['runs']:.1f}")
