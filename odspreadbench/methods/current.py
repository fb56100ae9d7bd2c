import json
import math
import os
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pandas as pd

from .. import flow, spice
from ..characterise import Cell, Point, Run, deck, tag
from ..device import nominal, sweeps
from . import injection, lumped, parameters, surrogate
from .parameters import ParameterError, device_type

NARROW = lumped.NARROW
WIDE = lumped.WIDE
COLUMNS = lumped.COLUMNS

# b_isq is zero for both types, because the kit's mismatch is a threshold shift only; the fitted values in
# the mismatch file are reported, not used. a nonzero value needs runs of the current-factor term
CURRENT_FACTORS = {"nfet_01v8": 0.0, "pfet_01v8": 0.0}


class CurrentError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    instance: str
    kind: str
    w: float
    l: float
    n_oi: float

    @property
    def key(self) -> str:
        return f"{self.kind} {self.w:g}x{self.l:g}"


def read_devices(root: Path, cell: Cell, current_factors: dict[str, float] | None = None) -> list[Device]:
    """Each instance of the cell with its type, drawn size and the N_oi of its geometry (m^-2), read before any run."""
    current_factors = CURRENT_FACTORS if current_factors is None else current_factors
    try:
        impurities, _ = injection.read_mismatch(root)
    except ValueError as error:
        raise CurrentError(f"{cell.name}: {error}") from error

    devices = []
    for instance, model in cell.devices:
        try:
            kind = device_type(model)
        except ParameterError as error:
            raise CurrentError(f"{cell.name}: {instance}: {error}") from error
        w, l = cell.size(instance)
        device = Device(instance, kind, w, l, 0.0)
        if device.key not in impurities:
            raise CurrentError(f"{cell.name}: {root / injection.MISMATCH} has no N_oi for {device.key}, the geometry of {instance}")
        if kind not in current_factors:
            raise CurrentError(f"{cell.name}: no B_ISQ for {kind}, the type of {instance}")
        factor = current_factors[kind]
        if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not math.isfinite(factor) or factor < 0:
            raise CurrentError(f"{cell.name}: B_ISQ of {kind} is {factor!r}, not a number of metres of 0 or more")
        if factor != 0:
            raise CurrentError(f"{cell.name}: B_ISQ of {kind} is {factor:g} m, but method c runs only the N_oi term; "
                               "a nonzero B_ISQ needs its own runs at z = +1 and -1, which are not built")
        devices.append(replace(device, n_oi=impurities[device.key]))
    return devices


def acm_parameters(setup, devices: list[Device], workers: int | None = None) -> dict[str, dict]:
    """ACM set of each geometry from the device stage's own nominal sweeps, which the runner caches."""
    if setup.corner.temp != sweeps.TEMPERATURE:
        raise CurrentError(f"the ACM sets come from sweeps at {sweeps.TEMPERATURE:g} C, and corner {setup.corner.name} is at {setup.corner.temp:g} C")
    known = {geometry.key: geometry for geometry in sweeps.GEOMETRIES}
    keys = sorted({device.key for device in devices})
    missing = [key for key in keys if key not in known]
    if missing:
        raise CurrentError(f"no device sweep of {', '.join(missing)} gives an ACM set")
    entries, _ = nominal.parameters(setup.root, [known[key] for key in keys], setup.models, workers)
    return entries


# netlists with one device moved

def netlist_path(setup, cell: Cell, device: Device, z: float) -> Path:
    return setup.build / "cells" / setup.corner.name / cell.name / "current" / f"{device.instance}_z{z:+g}.spice"


def moved_netlist(setup, cell: Cell, device: Device, z: float, entry: dict) -> str:
    """The cell netlist with the device's line replaced by its injection at z, written under build/; its path from the root."""
    source = setup.root / cell.netlist
    lines = source.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == device.instance]
    if len(found) != 1:
        raise CurrentError(f"{cell.netlist} has {len(found)} lines of {device.instance}, expected one")
    words = lines[found[0]].split()
    try:
        injected = injection.device_lines(words[0][1:], device.kind, device.w, device.l, tuple(words[1:5]), entry, device.n_oi,
                                          0.0, z, 0.0, level="current")
    except ValueError as error:
        raise CurrentError(f"{cell.name}: {device.instance}: {error}") from error
    text = "\n".join([f"* {cell.name} with {device.instance} at z = {z:+g} by method c's current injection",
                      *lines[:found[0]], *injected, *lines[found[0] + 1:]]) + "\n"

    # another process may write the same file, so it is renamed into place whole
    path = netlist_path(setup, cell, device, z)
    if not path.is_file() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_name(f"{path.name}.{os.getpid()}.tmp")
        temporary.write_text(text)
        temporary.replace(path)
    return os.path.relpath(path, setup.root)


# decks

@dataclass
class Plan:
    job: spice.Job
    runs: list[tuple[lumped.Case, Run]]
    names: dict[str, tuple[lumped.Case, Point]]


def _plan(setup, cell: Cell, netlist: str, variant: str, wanted: list[tuple[lumped.Case, Point]], paces: dict, label: str) -> Plan:
    runs, names = [], {}
    for index, (case, point) in enumerate(wanted):
        step, settle = paces[point]
        run = Run(tag(index), case.state, point, step=step, settle=settle)
        runs.append((case, run))
        for edge in ("r", "f"):
            names[f"d{run.tag}{edge}"] = (case, point)
            names[f"t{run.tag}{edge}"] = (case, point)
    title = f"method c {label} {variant} slew {wanted[0][1].slew:g}"
    # the moved device's static copies come from the static models, which use the nominal models' parameters
    static = (setup.models["static"],) if netlist != cell.netlist else ()
    text, expect = deck(replace(cell, netlist=netlist), [run for _, run in runs], setup.header, setup.corner, setup.models["nominal"], title,
                        includes=static)
    job = spice.Job(f"{cell.name} {title}", text, (setup.models["nominal"], *static, netlist), tuple(expect))
    return Plan(job, runs, names)


def _blame(error: spice.SpiceError, cell: Cell, label: str, plans: list[Plan]) -> CurrentError:
    text = str(error)
    for plan in plans:
        if not text.startswith(plan.job.label + ":"):
            continue

        # a bad cache entry is no failed run, so no run is blamed for it
        head = text.split("\nlog:")[0]
        if f"{plan.job.label}: cache entry " in head:
            return CurrentError(text)
        named = [(case, point) for name, (case, point) in plan.names.items() if re.search(rf"\b{name}\b", head)]
        if not named:
            return CurrentError(f"{cell.name} method c {label}: the deck failed before any single run could be named: {text}")
        blamed = "; ".join(dict.fromkeys(f"{case.describe()}, slew {point.slew:g}, load {point.load:g}" for case, point in named))
        return CurrentError(f"{cell.name} method c {label}: {blamed}: {text}")
    return CurrentError(f"{cell.name} method c {label}: {text}")


def _simulate(setup, cell: Cell, wanted: dict[tuple[str, float], list[tuple[lumped.Case, Point]]], netlists: dict[tuple[str, float], str],
              paces: dict, label: str, workers: int | None) -> tuple[list[dict], int, int]:
    # one deck for each moved device, z and slew, with every load and side state of that slew
    plans = []
    for (device, z), cases in wanted.items():
        variant = f"{device} z {z:+g}" if device else "nominal"
        for slew in sorted({point.slew for _, point in cases}):
            plans.append(_plan(setup, cell, netlists[(device, z)], variant, [item for item in cases if item[1].slew == slew], paces, label))
    if not plans:
        return [], 0, 0
    try:
        results = spice.run([plan.job for plan in plans], setup.root, workers=workers, quiet=True)
    except spice.SpiceError as error:
        raise _blame(error, cell, label, plans) from error

    return lumped.run_rows(plans, results, setup.header.time_scale), len(plans), sum(len(plan.runs) for plan in plans)


def _check(cell: Cell, points: list[Point], paces: dict, devices: list[Device]) -> None:
    if not points:
        raise CurrentError(f"{cell.name}: no table points")
    if sorted(device.instance for device in devices) != sorted(instance for instance, _ in cell.devices):
        raise CurrentError(f"{cell.name}: method c is given devices {', '.join(device.instance for device in devices)}, "
                           f"and the cell has {', '.join(instance for instance, _ in cell.devices)}")
    unpaced = [point for point in points if point not in paces]
    if unpaced:
        point = unpaced[0]
        raise CurrentError(f"{cell.name}: no pacing for slew {point.slew:g}, load {point.load:g} ({len(unpaced)} points lack one)")


def _check_moved(cell: Cell, runs: pd.DataFrame, devices: list[Device], label: str) -> None:
    # a channel-less twin whose threshold did not move cancels the static copy, and the injection is then zero
    keys = ["related", "when", "edge", "slew", "load"]
    plain = runs[runs.device == ""].set_index(keys)
    for device in devices:
        moved = runs[(runs.device == device.instance) & (runs.z == 1.0)].set_index(keys)
        if moved.empty:
            raise CurrentError(f"{cell.name} method c {label}: no run of {device.instance} at z = +1")
        shift = (moved[["delay", "transition"]] - plain.loc[moved.index, ["delay", "transition"]]).abs().to_numpy()
        if not (shift > 0).any():
            raise CurrentError(f"{cell.name} method c {label}: {device.instance} at z = +1 leaves every delay and transition of "
                               f"{len(moved)} runs exactly as the plain cell's, so its injection carried no current")


def sensitivity_runs(setup, cell: Cell, points: list[Point], paces: dict, devices: list[Device], label: str,
                     workers: int | None = None) -> tuple[pd.DataFrame, dict[str, int]]:
    """The plain cell and each device injected at z = +1 and -1, then at z = +2 and -2 where the rule asks."""
    _check(cell, points, paces, devices)
    entries = acm_parameters(setup, devices, workers)
    states = [state for arc in cell.arcs() for state in arc.states]
    netlists = {("", 0.0): cell.netlist}
    for device in devices:
        for z in NARROW + WIDE:
            netlists[(device.instance, z)] = moved_netlist(setup, cell, device, z, entries[device.key])

    # nominal and narrow runs
    narrow = {("", 0.0): [(lumped.Case(state, "", 0.0), point) for point in points for state in states]}
    for device in devices:
        for z in NARROW:
            narrow[(device.instance, z)] = [(lumped.Case(state, device.instance, z), point) for point in points for state in states]
    rows, decks, count = _simulate(setup, cell, narrow, netlists, paces, label, workers)
    _check_moved(cell, pd.DataFrame(rows, columns=COLUMNS), devices, label)

    # wide runs where a log value moves past the limit or turns within reach
    chosen = lumped.wide_cases(setup.header, pd.DataFrame(rows, columns=COLUMNS))
    wide = {}
    for device in devices:
        for z in WIDE:
            cases = [(lumped.Case(state, device.instance, z), point) for point in points for state in states
                     if (point.slew, point.load, state.related, state.when(), device.instance) in chosen]
            if cases:
                wide[(device.instance, z)] = cases
    more, more_decks, more_count = _simulate(setup, cell, wide, netlists, paces, f"{label} wide", workers)

    counts = {"decks": decks + more_decks, "runs": count + more_count, "wide": len(chosen),
              "wide_points": len({(slew, load) for slew, load, *_ in chosen})}
    return pd.DataFrame(rows + more, columns=COLUMNS), counts


def fit(runs: pd.DataFrame, header, devices: tuple[str, ...]) -> tuple[surrogate.Surrogate, pd.DataFrame]:
    """Surrogate of the runs and its early and late sigma, each device's z a unit normal because s is already its sigma."""
    fitted = surrogate.fit(runs, header, devices)
    return fitted, surrogate.spreads(fitted, surrogate.normal_draws(np.ones(len(devices))))


def run(setup, cell: Cell, points: list[Point], paces: dict, devices: list[Device], label: str, workers: int | None = None) -> lumped.Result:
    runs, counts = sensitivity_runs(setup, cell, points, paces, devices, label, workers)
    fitted, sigma = fit(runs, setup.header, tuple(instance for instance, _ in cell.devices))
    return lumped.Result(fitted, runs, sigma, counts)


def count_line(cell: Cell, points: list[Point], method_b: dict[str, int], method_c: dict[str, int], seeds) -> str:
    sampled = lumped.monte_carlo_runs(cell, points, seeds)
    return (f"{cell.name}: transient runs, method a {sampled} in {len(seeds)} decks, method b {method_b['runs']} in {method_b['decks']} decks, "
            f"method c {method_c['runs']} in {method_c['decks']} decks; a over b {sampled / method_b['runs']:.1f}, "
            f"a over c {sampled / method_c['runs']:.1f}, c over b {method_c['runs'] / method_b['runs']:.2f}")


def stage(setup, cell: Cell, run_name: str = "", workers: int | None = None) -> Path:
    """Method c on a cell's sigma grid (the table grid) at method a's pacing, written beside the cell's other tables."""
    devices = read_devices(setup.root, cell)
    folder = setup.build / "cells" / setup.corner.name / cell.name
    grid = flow.points(*flow.sigma_grid(setup, cell))
    table, _ = flow.nominal(setup, cell, flow.points(*flow.table_grid(setup, cell)))
    result = run(setup, cell, grid, flow.pacing(setup, table, margin=0.9), devices, "grid", workers=workers)
    folder.mkdir(parents=True, exist_ok=True)
    result.sigma.to_csv(folder / "sigma_c.csv", index=False)
    counts = {"cell": cell.name, "run": run_name, "mismatch_sha256": parameters.mismatch_sha256(setup.root), "points": len(grid),
              "method_c_runs": result.counts["runs"], "method_c_decks": result.counts["decks"], "method_c_wide": result.counts["wide"]}
    (folder / "runs_c.json").write_text(json.dumps(counts, indent=1) + "\n")
    return folder / "sigma_c.csv"
