import os
import re
import subprocess
import sys
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np
import pandas as pd
from liberty.parser import parse_liberty

from . import arcs as arcs_module
from . import flow, spice, stats, verdict
from .characterise import SUPPLIES, Cell, load_cells, slew_share

BOUND_PCT = 10.0
SIGMA_BOUND_PCT = 10.0
SIGMA_BOUND_PS = 1.0
WIDE_SIGMA_PCT = 20.0
HALF_WIDTH_LIMIT_PCT = 10.0
SCRIPT = "sta/paths.tcl"
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
STEP = 0.5e-12
SEEDS = flow.SEEDS
GROUP_PATHS = 8


class PathError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stage:
    pin: str
    edge: str
    arrival: float
    cell: str | None


@dataclass
class Netlist:
    top: str
    inputs: list[str]
    outputs: list[str]
    instances: dict[str, tuple[str, dict[str, str]]]


# mapped netlist

def read_netlist(path: Path) -> Netlist:
    if not path.is_file():
        raise PathError(f"mapped netlist {path} is missing")
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", path.read_text(), flags=re.DOTALL)
    module = re.search(r"module\s+\\?(\w+)\s*\(", text)
    if not module:
        raise PathError(f"{path} holds no module")
    inputs = re.findall(r"^\s*input\s+(\w+)\s*;", text, re.MULTILINE)
    outputs = re.findall(r"^\s*output\s+(\w+)\s*;", text, re.MULTILINE)
    instances = {}
    for cell, name, body in re.findall(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\);", text, re.MULTILINE | re.DOTALL):
        if cell in ("module", "input", "output", "wire", "assign"):
            continue
        pins = dict(re.findall(r"\.(\w+)\(\s*([^)\s]+)\s*\)", body))
        instances[name] = (cell, pins)
    if not instances or not inputs or not outputs:
        raise PathError(f"{path}: no instances, inputs or outputs found")
    return Netlist(module.group(1), inputs, outputs, instances)


def _level(net: str, values: dict[str, int]) -> int:
    if net in ("1'h1", "1'b1"):
        return 1
    if net in ("1'h0", "1'b0"):
        return 0
    if net not in values:
        raise PathError(f"net {net} has no value")
    return values[net]


def evaluate(netlist: Netlist, cells: dict[str, Cell], inputs: dict[str, int]) -> dict[str, int]:
    values = dict(inputs)
    pending = dict(netlist.instances)
    while pending:
        progress = False
        for name, (cell, pins) in list(pending.items()):
            model = cells[cell]
            sources = [pins[pin] for pin in model.inputs]
            if all(net in values or net.startswith("1'") for net in sources):
                function = arcs_module.parse(model.function)
                values[pins[model.output]] = function({pin: _level(pins[pin], values) for pin in model.inputs})
                del pending[name]
                progress = True
        if not progress:
            raise PathError(f"netlist {netlist.top} has a loop or an undriven net at {', '.join(pending)}")
    return values


# opensta

def _sta(root: Path, liberty: Path, netlist: Path, top: str, slew: float, load: float, mode: str, commands: list[str]) -> str:
    environment = dict(os.environ, LIBERTY=str(liberty), NETLIST=str(netlist), TOP=top, SLEW=f"{slew:g}", LOAD=f"{load:g}", MODE=mode)
    script = f"source {SCRIPT}\n" + "\n".join(commands) + "\n"
    result = subprocess.run(["sta", "-no_init", "-exit", "/dev/stdin"], input=script, cwd=root, env=environment, capture_output=True, text=True, check=False)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^(Error|Warning)", output, re.MULTILINE):
        raise PathError(f"OpenSTA failed or warned on {netlist.name}:\n{output[-1500:]}")
    return output


def sta_paths(root: Path, liberty: Path, netlist: Path, top: str, slew: float, load: float, mode: str) -> dict[str, list[Stage]]:
    return parse_report(_sta(root, liberty, netlist, top, slew, load, mode, ["report_worst"]), netlist.name)


def sta_same_path(root: Path, liberty: Path, netlist: Path, top: str, slew: float, load: float, stages: list[Stage], delay: str, mode: str,
                  case: dict[str, int] | None = None) -> list[Stage]:
    """The same path again, with the side inputs held at the given levels (case analysis) where they are given."""
    inner = [stage for stage in stages if stage.cell]
    start, end = stages[0], stages[-1]
    command = (f"report_path_through {delay} {start.pin} {start.edge} {{{' '.join(stage.pin for stage in inner)}}} "
               f"{{{' '.join(stage.edge for stage in inner)}}} {end.pin} {end.edge}")
    held = [f"set_case_analysis {level} [get_ports {name}]" for name, level in sorted((case or {}).items())]
    found = parse_report(_sta(root, liberty, netlist, top, slew, load, mode, held + [command]), netlist.name)
    same = found.get(end.pin)
    if same is None or [stage.pin for stage in same] != [stage.pin for stage in stages] or [stage.edge for stage in same] != [stage.edge for stage in stages]:
        raise PathError(f"OpenSTA gave another path than {' '.join(stage.pin for stage in stages)} for the {delay} report")
    return same


def group_requests(netlist: Netlist, cells: dict[str, Cell]) -> list[tuple[str, str, str, str, str]]:
    """Pin, input edge, output pin, output edge and sense of each timing group of every non-unate pin in the netlist."""
    requests = []
    for name, (cell, pins) in sorted(netlist.instances.items()):
        for arc in cells[cell].arcs():
            if arc.sense != "non_unate" or arc.related not in pins:
                continue
            for group in arcs_module.timing_groups(arc):
                for edge in ("rise", "fall"):
                    requests.append((f"{name}/{arc.related}", edge, f"{name}/{arc.output}", group.states[0].output_edge(edge), group.sense))
    return requests


def sta_group_paths(root: Path, liberty: Path, netlist: Path, top: str, slew: float, load: float, request) -> list[list[Stage]]:
    pin, edge, out, out_edge, _ = request
    output = _sta(root, liberty, netlist, top, slew, load, "scalar", [f"report_group_paths {pin} {edge} {out} {out_edge} {GROUP_PATHS}"])
    return read_paths(output, netlist.name)


def parse_report(output: str, name: str) -> dict[str, list[Stage]]:
    return {stages[-1].pin: stages for stages in read_paths(output, name)}


def read_paths(output: str, name: str) -> list[list[Stage]]:
    paths: list[list[Stage]] = []
    for block in output.split("Startpoint:")[1:]:
        stages = []
        for line in block.splitlines():
            match = re.match(r"^\s*(?:[-\d.]+\s+)*?([-\d.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$", line)
            if match:
                kind = match.group(4)
                stages.append(Stage(match.group(3), "rise" if match.group(2) == "^" else "fall", float(match.group(1)), None if kind in ("in", "out") else kind))
        if len(stages) < 3 or stages[-1].cell is not None or stages[0].cell is not None:
            raise PathError(f"OpenSTA path could not be read:\nStartpoint:{block[:800]}")
        paths.append(stages)
    if not paths:
        raise PathError(f"OpenSTA reported no path on {name}:\n{output[-800:]}")
    return paths


# transistor-level deck

def sensitise(netlist: Netlist, cells: dict[str, Cell], stages: list[Stage]) -> dict[str, int]:
    vectors = sensitising_vectors(netlist, cells, stages)
    if not vectors:
        raise PathError(f"no input vector sensitises the path from {stages[0].pin} to {stages[-1].pin}")
    return vectors[0]


def sensitising_vectors(netlist: Netlist, cells: dict[str, Cell], stages: list[Stage]) -> list[dict[str, int]]:
    """Every vector of the other inputs, in binary order, under which each net of the path switches as reported."""
    start = stages[0]
    others = [name for name in netlist.inputs if name != start.pin]
    vectors = []
    for levels in product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        before = evaluate(netlist, cells, side | {start.pin: 0 if start.edge == "rise" else 1})
        after = evaluate(netlist, cells, side | {start.pin: 1 if start.edge == "rise" else 0})
        ok = True
        for stage in stages[1:]:
            if "/" not in stage.pin and stage.pin not in netlist.outputs:
                continue
            net = stage.pin if "/" not in stage.pin else _net_of(netlist, stage.pin)
            if stage.cell is not None and not _is_output_pin(cells, stage):
                continue
            want = (0, 1) if stage.edge == "rise" else (1, 0)
            if (before[net], after[net]) != want:
                ok = False
                break
        if ok:
            vectors.append(side)
    return vectors


def slowest_vector(vectors: list[dict[str, int]], delays: list[float]) -> tuple[dict[str, int], float]:
    """The vector with the longest path delay, the first in binary order where two are equal."""
    if not vectors or len(vectors) != len(delays):
        raise PathError(f"{len(vectors)} vectors and {len(delays)} path delays")
    index = max(range(len(delays)), key=lambda position: (delays[position], -position))
    return vectors[index], delays[index]


def _net_of(netlist: Netlist, pin: str) -> str:
    instance, port = pin.split("/")
    return netlist.instances[instance][1][port]


def _is_output_pin(cells: dict[str, Cell], stage: Stage) -> bool:
    return stage.pin.split("/")[1] == cells[stage.cell].output


def path_deck(setup: flow.Setup, netlist: Netlist, cells: dict[str, Cell], stages: list[Stage], side: dict[str, int],
              slew: float, load: float, models: str, seed: int | None) -> tuple[str, list[str]]:
    vdd = setup.corner.vdd
    ramp = slew * setup.header.time_scale / slew_share(setup.header)
    start, end = stages[0], stages[-1]
    lines = [f"* odspreadbench timed path {start.pin} to {end.pin} of {netlist.top}", f'.include "$ROOT/{models}"']
    for name in sorted({cell for cell, _ in netlist.instances.values()}):
        lines.append(f'.include "$ROOT/{cells[name].netlist}"')
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {setup.corner.temp:g}", f"vpwr vpwr 0 {vdd:g}", "vgnd vgnd 0 0"]
    for name in netlist.inputs:
        if name == start.pin:
            low, high = (0, vdd) if start.edge == "rise" else (vdd, 0)
            lines.append(f"v_{name} n_{name} 0 pwl(0 {low:g} 10p {low:g} {10e-12 + ramp:.6g} {high:g})")
        else:
            lines.append(f"v_{name} n_{name} 0 {vdd * side[name]:g}")
    for name, (cell, pins) in sorted(netlist.instances.items()):
        nodes = []
        for port in cells[cell].ports:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            else:
                net = pins[port]
                nodes.append("vpwr" if net in ("1'h1", "1'b1") else "vgnd" if net in ("1'h0", "1'b0") else f"n_{net}")
        lines.append(f"x{name.strip(chr(92))} {' '.join(nodes)} {cell}")
    for name in netlist.outputs:
        lines.append(f"c_{name} n_{name} 0 {load * setup.header.capacitance_scale:.6g}")
    stop = 10e-12 + ramp + 4 * max(stages[-1].arrival, 0.05) * setup.header.time_scale + 0.3e-9
    half = 0.5 * vdd
    lines += [
        ".control",
        f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
        f"meas tran path trig v(n_{start.pin}) val={half:g} {start.edge}=1 targ v(n_{end.pin}) val={half:g} {end.edge}=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["path"]


def group_paths(netlist: Netlist, cells: dict[str, Cell], planned: list, find) -> list[dict]:
    """Adds to the planned paths the worst path of each timing group of a non-unate pin that a vector sensitises.

    OpenSTA does not know the logic, so its worst path through a group can be false. Each false path that it
    ranks above the first true one is returned by name. Where OpenSTA lists fewer paths than it was asked for
    and all are false, the group has no true path in the design; where it lists as many, the rest is unknown,
    and the check stops.
    """
    false_rows = []
    for request in group_requests(netlist, cells):
        pin, edge, _, _, sense = request
        through = f"{pin} {edge} {sense}"
        found = find(request)
        for stages in found:
            try:
                side = sensitise(netlist, cells, stages)
            except PathError:
                false_rows.append({"design": netlist.top, "through": through, "path": " ".join(f"{stage.pin} {stage.edge}" for stage in stages)})
                continue
            if not any(_same(stages, other) for _, other, _ in planned):
                planned.append((through, stages, side))
            break
        else:
            if len(found) >= GROUP_PATHS:
                raise PathError(f"no path through {through} that a vector sensitises among OpenSTA's worst {GROUP_PATHS}")
    return false_rows


def _same(stages: list[Stage], other: list[Stage]) -> bool:
    return [(stage.pin, stage.edge) for stage in stages] == [(stage.pin, stage.edge) for stage in other]


def judge_paths(rows: pd.DataFrame, time_scale_ps: float = 1000.0) -> pd.DataFrame:
    rows = rows.copy()
    rows["error_pct"] = 100 * (rows.sta_ns - rows.spice_ns).abs() / rows.spice_ns.abs()
    rows["passed"] = rows.error_pct <= BOUND_PCT

    # without case analysis an arc takes its slowest state, so that arrival may lie above the run but never below it by the bound
    if "sta_unheld_ns" in rows:
        rows["unheld_error_pct"] = 100 * (rows.sta_unheld_ns - rows.spice_ns) / rows.spice_ns.abs()
        rows["passed"] &= rows.unheld_error_pct >= -BOUND_PCT
    for sigma_type in ("late", "early"):
        if f"mc_{sigma_type}_ns" not in rows:
            continue

        # the sigma check's class rule: 20 % only where the median half-width of the reference passes
        # 10 %, with a path that two libraries share counted once
        keys = [key for key in ("design", "start", "start_edge", "end", "end_edge") if key in rows]
        unique = rows.drop_duplicates(subset=keys) if keys else rows
        half = float(np.median(unique[f"{sigma_type}_half_width_pct"]))
        bound_pct = WIDE_SIGMA_PCT if half > HALF_WIDTH_LIMIT_PCT else SIGMA_BOUND_PCT
        error = (rows[f"sta_{sigma_type}_ns"] - rows[f"mc_{sigma_type}_ns"]).abs()
        allowed = np.maximum(bound_pct / 100 * rows[f"mc_{sigma_type}_ns"].abs(), SIGMA_BOUND_PS / time_scale_ps)
        rows[f"{sigma_type}_error_pct"] = 100 * (rows[f"sta_{sigma_type}_ns"] - rows[f"mc_{sigma_type}_ns"]) / rows[f"mc_{sigma_type}_ns"].abs()
        rows[f"{sigma_type}_bound_pct"] = bound_pct
        rows["passed"] &= error <= allowed
    return rows


def check(root: Path, liberty: Path, mapped: Path, slew: float, load: float, monte_carlo: bool) -> tuple[pd.DataFrame, list[dict]]:
    setup = flow.prepare(root)
    netlist = read_netlist(mapped)
    cells = {cell.name: cell for cell in load_cells(root)}
    missing = sorted({cell for cell, _ in netlist.instances.values()} - set(cells))
    if missing:
        raise PathError(f"{mapped.name} uses cells without a netlist: {', '.join(missing)}")
    planned = [("worst", stages, sensitise(netlist, cells, stages))
               for _, stages in sorted(sta_paths(root, liberty, mapped, netlist.top, slew, load, "scalar").items())]

    false_rows = group_paths(netlist, cells, planned, lambda request: sta_group_paths(root, liberty, mapped, netlist.top, slew, load, request))

    # the slowest vector that sensitises the path is run, and opensta times it with that vector held, so that an arc
    # of several side states takes the state the path holds; the arrival without it is kept beside
    rows = []
    liberty_name = str(liberty.relative_to(root)) if liberty.is_relative_to(root) else liberty.name
    files = (setup.models["nominal"],) + tuple(sorted({cells[cell].netlist for cell, _ in netlist.instances.values()}))
    for through, stages, _ in planned:
        output = stages[-1].pin
        vectors = sensitising_vectors(netlist, cells, stages)
        jobs = []
        for side in vectors:
            text, expect = path_deck(setup, netlist, cells, stages, side, slew, load, setup.models["nominal"], None)
            label = " ".join(f"{name}={level}" for name, level in sorted(side.items()))
            jobs.append(spice.Job(f"path {through} to {output} nominal, {label}", text, files, tuple(expect)))
        side, value = slowest_vector(vectors, [result["path"] for result in spice.run(jobs, root, quiet=True)])
        scale = setup.header.time_scale
        row = {"liberty": liberty_name, "design": netlist.top, "through": through, "start": stages[0].pin, "start_edge": stages[0].edge,
               "end": output, "end_edge": stages[-1].edge, "stages": sum(1 for stage in stages if stage.cell),
               "side": " ".join(f"{name}={level}" for name, level in sorted(side.items())), "vectors": len(vectors),
               "sta_ns": sta_same_path(root, liberty, mapped, netlist.top, slew, load, stages, "max", "scalar", side)[-1].arrival,
               "sta_unheld_ns": stages[-1].arrival, "spice_ns": value / scale}
        if monte_carlo:
            jobs = []
            for seed in SEEDS:
                text, expect = path_deck(setup, netlist, cells, stages, side, slew, load, setup.models["mismatch"], seed)
                jobs.append(spice.Job(f"path {through} to {output} seed {seed}", text, (setup.models["mismatch"],) + files[1:], tuple(expect)))
            samples = [result["path"] / scale for result in spice.run(jobs, root, quiet=True)]
            spread = stats.fit_spread(samples)

            # a min report merges the faster slews of every arc into a net, so the early sigma is
            # taken against the same path's own scalar min arrival, never against the max one
            arrival = {}
            for delay, mode in (("max", "scalar"), ("max", "lvf"), ("min", "scalar"), ("min", "lvf")):
                arrival[(delay, mode)] = sta_same_path(root, liberty, mapped, netlist.top, slew, load, stages, delay, mode, side)[-1].arrival
            early_interval, late_interval = stats.bootstrap_early_late(samples)
            row |= {"late_half_width_pct": 100 * stats.relative_half_width(late_interval, spread.late),
                    "early_half_width_pct": 100 * stats.relative_half_width(early_interval, spread.early)}
            row |= {"sta_late_ns": arrival[("max", "lvf")] - arrival[("max", "scalar")], "mc_late_ns": spread.late,
                    "sta_early_ns": arrival[("min", "scalar")] - arrival[("min", "lvf")], "mc_early_ns": spread.early,
                    "sta_min_ns": arrival[("min", "scalar")]}
        rows.append(row)
    return judge_paths(pd.DataFrame(rows)), [entry | {"liberty": liberty_name} for entry in false_rows]


def index_range(liberty: Path) -> tuple[tuple[float, float], tuple[float, float]]:
    """Slews and loads that every delay and transition table of the library covers."""
    if not liberty.is_file():
        raise PathError(f"Liberty {liberty} is missing")
    try:
        library = parse_liberty(liberty.read_text())
    except Exception as error:
        raise PathError(f"Liberty {liberty} does not parse: {error}") from error
    slews, loads = [], []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for name in TIMING_TABLES:
                    for table in timing.get_groups(name):
                        index_1, index_2 = table.get_array("index_1")[0], table.get_array("index_2")[0]
                        slews.append((float(min(index_1)), float(max(index_1))))
                        loads.append((float(min(index_2)), float(max(index_2))))
    if not slews:
        raise PathError(f"Liberty {liberty} holds no delay or transition table")
    slew_range = (max(low for low, _ in slews), min(high for _, high in slews))
    load_range = (max(low for low, _ in loads), min(high for _, high in loads))
    if slew_range[0] > slew_range[1] or load_range[0] > load_range[1]:
        raise PathError(f"the tables of {liberty} share no slew and load")
    return slew_range, load_range


def operating_point(liberty: Path, slew: float, load: float, shown: str | None = None) -> None:
    """Refuses an input slew or output load that OpenSTA would extrapolate to on some table."""
    (slew_low, slew_high), (load_low, load_high) = index_range(liberty)
    shown = shown or str(liberty)
    if not slew_low <= slew <= slew_high:
        raise PathError(f"--slew {slew:g} ns lies outside the slew index of {shown} ({slew_low:g} to {slew_high:g} ns)")
    if not load_low <= load <= load_high:
        raise PathError(f"--load {load:g} pF lies outside the load index of {shown} ({load_low:g} to {load_high:g} pF)")


def expected_designs(root: Path, liberty: Path, folder: Path) -> list[Path]:
    from .mapping import DESIGNS, library_cells, mapped_name

    if not liberty.is_file():
        raise PathError(f"Liberty {liberty} is missing")
    present = library_cells(liberty)
    wanted = [folder / mapped_name(root, liberty, top) for _, top, _, needs in DESIGNS if needs <= present]
    if not wanted:
        raise PathError(f"no design of the mapping fits the cells of {liberty.name}")
    missing = [path for path in wanted if not path.is_file()]
    if missing:
        raise PathError(f"mapped design {', '.join(str(path.relative_to(root)) if path.is_relative_to(root) else str(path) for path in missing)} "
                        f"is missing for {liberty.name}; run the mapping first")
    return wanted


def main(arguments) -> int:
    root = Path(arguments.root).resolve()
    out = root / arguments.report
    for suffix in (".csv", ".json"):
        out.with_suffix(suffix).unlink(missing_ok=True)
    record = {"libraries": list(arguments.libraries), "library_sha256": verdict.library_hashes(root, arguments.libraries), "run": verdict.run_name(root)}
    tables, false_paths = [], []
    try:
        # every library, operating point and mapped design is read before the first run
        planned = []
        for name in arguments.libraries:
            liberty = root / name
            designs = expected_designs(root, liberty, root / arguments.mapped)
            operating_point(liberty, arguments.slew, arguments.load, name)
            for path in designs:
                read_netlist(path)
            planned.append((liberty, designs))
        for liberty, designs in planned:
            for path in designs:
                table, false = check(root, liberty, path, arguments.slew, arguments.load, arguments.monte_carlo)
                tables.append(table)
                false_paths += false
    except (PathError, spice.SpiceError, ValueError) as error:
        print(f"odspreadbench: paths: {verdict.one_line(error)}", file=sys.stderr)
        verdict.write_json(out.with_suffix(".json"), record | {"verdict": verdict.verdict(False, str(error))})
        return 1
    table = pd.concat(tables, ignore_index=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    table.to_csv(out.with_suffix(".csv"), index=False)
    columns = ["liberty", "through", "start", "start_edge", "end", "end_edge", "stages", "sta_ns", "sta_unheld_ns", "spice_ns", "error_pct", "unheld_error_pct", "passed"]
    if "mc_late_ns" in table:
        columns[-1:-1] = ["sta_late_ns", "mc_late_ns", "late_error_pct", "sta_early_ns", "mc_early_ns", "early_error_pct"]
    print(table[columns].to_string(index=False))
    for entry in false_paths:
        print(f"false path, not timed: {entry['liberty']} {entry['design']} through {entry['through']}: {entry['path']}")
    misses = int((~table.passed).sum())
    passed = misses == 0
    reason = (f"{len(table)} paths, each within its bound" if passed else
              f"{misses} of {len(table)} paths miss {BOUND_PCT:g} % in delay or {SIGMA_BOUND_PCT:g} % or {SIGMA_BOUND_PS:g} ps in sigma")
    verdict.write_json(out.with_suffix(".json"), record | {"verdict": verdict.verdict(passed, reason), "paths": int(len(table)), "misses": misses,
                                                           "worst_error_pct": float(table.error_pct.max()), "false_paths": false_paths})
    if not passed:
        print(f"path check failed: {reason}")
        return 1
    print(f"path check passed: {len(table)} paths, worst error {table.error_pct.max():.1f} %")
    return 0
