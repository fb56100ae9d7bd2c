import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path
from string import Template

from . import arcs as arcs_module
from .kit import Header

SUPPLIES = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
DECK = Path(__file__).resolve().parent.parent / "decks" / "arc.sp"

# seconds of settling after an edge: a floor plus a generous rc of the weakest drive
SETTLE_FLOOR = 0.3e-9
SETTLE_PER_FARAD = 60e-9 / 1e-12

# first-pass step: a fortieth of the slower of the ramp and a strong driver's edge
STEPS_PER_EDGE = 40
STRONG_EDGE_PER_FARAD = 2e-9 / 1e-12
STEP_FLOOR = 0.05e-12


# instance parameters that the cell netlists use; ngspice takes its default for a missing one
DEVICE_PARAMETERS = ("w", "l")
DEVICE_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    output: str
    function: str
    ports: tuple[str, ...]
    devices: tuple[tuple[str, str], ...]
    netlist: str
    sizes: tuple[tuple[float, float], ...] = ()

    def size(self, instance: str) -> tuple[float, float]:
        """Drawn w and l of an instance in um."""
        for (name, _), size in zip(self.devices, self.sizes):
            if name == instance:
                return size
        raise CellError(f"{self.name} has no device {instance} with a size")

    @property
    def inputs(self) -> list[str]:
        return [port for port in self.ports if port not in SUPPLIES and port != self.output]

    def arcs(self) -> list[arcs_module.Arc]:
        return arcs_module.arcs(self.function, self.output, self.inputs)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Point:
    slew: float
    load: float


@dataclass(frozen=True)
class Run:
    tag: str
    state: arcs_module.SideState
    point: Point
    charge: bool = False
    step: float | None = None
    settle: float | None = None
    shifts: tuple[tuple[str, str, float], ...] = ()


def device_parameters(path: Path, line: str, fields: list[str]) -> dict[str, float]:
    values = {}
    for field in fields:
        key, sign, text = field.partition("=")
        key = key.lower()
        if not sign or key not in DEVICE_PARAMETERS:
            raise CellError(f"{path}: device line {line!r} has {field!r}, not one of {', '.join(f'{known}=' for known in DEVICE_PARAMETERS)}")
        if key in values:
            raise CellError(f"{path}: device line {line!r} gives {key} twice")
        try:
            values[key] = float(text)
        except ValueError:
            values[key] = math.nan
        if not values[key] > 0 or not math.isfinite(values[key]):
            raise CellError(f"{path}: device line {line!r} has {field!r}, not a positive number")
    missing = [key for key in DEVICE_PARAMETERS if key not in values]
    if missing:
        raise CellError(f"{path}: device line {line!r} gives no {' and no '.join(missing)}")
    return values


def read_netlist(path: Path, name: str) -> tuple[tuple[str, ...], tuple[tuple[str, str], ...]]:
    ports, devices, _ = read_sized_netlist(path, name)
    return ports, devices


def read_sized_netlist(path: Path, name: str) -> tuple[tuple[str, ...], tuple[tuple[str, str], ...], tuple[tuple[float, float], ...]]:
    if not path.is_file():
        raise CellError(f"netlist {path} is missing")
    ports = None
    devices = []
    sizes = []
    inside = False
    lines = path.read_text().splitlines()
    if not any(len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name for words in (line.split() for line in lines)):
        raise CellError(f"{path} has no subcircuit {name}")
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports = tuple(words[2:])
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            if len(words) < 6 or "=" in words[5]:
                raise CellError(f"{path}: device line {line!r} has too few fields")
            if words[5].lower() not in DEVICE_MODELS:
                raise CellError(f"{path}: device line {line!r} uses {words[5]}, not one of {', '.join(DEVICE_MODELS)}")
            values = device_parameters(path, line, words[6:])
            devices.append((words[0].lower(), words[5].lower()))
            sizes.append((values["w"], values["l"]))
        elif inside:
            # a continuation or any other element would reach ngspice unchecked
            raise CellError(f"{path}: line {line!r} is not a device instance on one line")
        else:
            # the whole file is included in every deck, so nothing may stand outside the cell
            raise CellError(f"{path}: line {line!r} stands outside the subcircuit {name}")
    if ports is None:
        raise CellError(f"{path} has no subcircuit {name}")
    if not devices:
        raise CellError(f"{path}: subcircuit {name} has no devices")
    return ports, tuple(devices), tuple(sizes)


CELL_FIELDS = ("name", "output", "function")


def read_cell_list(listing: Path) -> dict[str, dict]:
    if not listing.is_file():
        raise CellError(f"cell list {listing} is missing")
    try:
        entries = tomllib.loads(listing.read_text()).get("cell", [])
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CellError(f"cell list {listing} does not read: {error}") from error
    if not isinstance(entries, list) or not entries:
        raise CellError(f"cell list {listing} lists no cell; every command needs at least one [[cell]] entry")
    known = {}
    for number, entry in enumerate(entries, start=1):
        for field in CELL_FIELDS:
            if not isinstance(entry, dict) or not isinstance(entry.get(field), str) or not entry[field].strip():
                raise CellError(f"{listing}: cell {number} gives no {field}")
        if entry["name"] in known:
            raise CellError(f"{listing}: cell {entry['name']} is listed twice")
        known[entry["name"]] = entry
    return known


def load_cells(root: Path, names: list[str] | None = None) -> list[Cell]:
    listing = root / "cells" / "cells.toml"
    known = read_cell_list(listing)
    chosen = names if names else list(known)
    cells = []
    for name in chosen:
        if name not in known:
            raise CellError(f"cell {name} is not in {listing}")
        entry = known[name]
        netlist = f"cells/{name}.spice"
        ports, devices, sizes = read_sized_netlist(root / netlist, name)
        missing = [port for port in SUPPLIES if port not in ports] + ([entry["output"]] if entry["output"] not in ports else [])
        if missing:
            raise CellError(f"{netlist}: ports {', '.join(missing)} are missing")
        cells.append(Cell(name, entry["output"], entry["function"], ports, devices, netlist, sizes))
    return cells


def _seconds(value: float) -> str:
    return f"{value:.6g}"


def _edge_times(point: Point, header: Header, step: float | None = None, settle: float | None = None) -> dict[str, float]:
    ramp = point.slew * header.time_scale / slew_share(header)
    load = point.load * header.capacitance_scale
    if settle is None:
        settle = SETTLE_FLOOR + SETTLE_PER_FARAD * load
    settle += ramp
    if step is None:
        step = max(ramp, STRONG_EDGE_PER_FARAD * load) / STEPS_PER_EDGE
    step = max(STEP_FLOOR, step)
    start = 10e-12
    second = start + ramp + settle
    return {"ramp": ramp, "load": load, "start": start, "width": settle, "second": second, "stop": second + ramp + settle, "step": step}


def slew_share(header: Header) -> float:
    # the input ramp's 20 to 80 percent time is the table slew
    thresholds = header.thresholds
    return (thresholds["slew_upper_threshold_pct_rise"] - thresholds["slew_lower_threshold_pct_rise"]) / 100.0


def _run_lines(cell: Cell, run: Run, header: Header, vdd: float) -> tuple[list[str], list[str]]:
    times = _edge_times(run.point, header, run.step, run.settle)
    thresholds = header.thresholds
    lines = [f"alter cload = {_seconds(times['load'])}"]

    # alter keeps an instance parameter for later runs, so a shifted run names every device
    for instance, model, value in run.shifts:
        lines.append(f"alter @m.xdut.{instance}.m{model}[delvto] = {value:.9g}")
    for pin in cell.inputs:
        if pin == run.state.related:
            wave = [0, vdd, times["start"], times["ramp"], times["ramp"], times["width"], 4 * times["stop"]]
        else:
            level = vdd * run.state.values.get(pin, 0)
            wave = [level, level, 0, 1e-12, 1e-12, 1e-9, 2e-9]
        lines.append(f"alter @v{pin.lower()}[pulse] = [ {' '.join(_seconds(value) for value in wave)} ]")
    lines.append(f"tran {_seconds(times['step'])} {_seconds(times['stop'])} 0 {_seconds(times['step'])}")

    expect = []
    for input_edge in ("rise", "fall"):
        edge = run.state.output_edge(input_edge)
        tag = f"{run.tag}{edge[0]}"
        into = vdd * thresholds[f"input_threshold_pct_{input_edge}"] / 100
        out = vdd * thresholds[f"output_threshold_pct_{edge}"] / 100
        lower = vdd * thresholds[f"slew_lower_threshold_pct_{edge}"] / 100
        upper = vdd * thresholds[f"slew_upper_threshold_pct_{edge}"] / 100
        first, last = (lower, upper) if edge == "rise" else (upper, lower)
        lines.append(f"meas tran d{tag} trig v(in_{run.state.related.lower()}) val={into:.6g} {input_edge}=1 targ v(out) val={out:.6g} {edge}=1")
        lines.append(f"meas tran t{tag} trig v(out) val={first:.6g} {edge}=1 targ v(out) val={last:.6g} {edge}=1")
        expect += [f"d{tag}", f"t{tag}"]
    if run.charge:
        pin = run.state.related.lower()
        lines.append(f"meas tran q{run.tag}r integ i(v{pin}) from=0 to={_seconds(times['second'])}")
        lines.append(f"meas tran q{run.tag}f integ i(v{pin}) from={_seconds(times['second'])} to={_seconds(times['stop'])}")
        expect += [f"q{run.tag}r", f"q{run.tag}f"]
    return lines, expect


def deck(cell: Cell, runs: list[Run], header: Header, corner: Corner, models: str, title: str, seed: int | None = None,
         includes: tuple[str, ...] = ()) -> tuple[str, list[str]]:
    sources = [f"v{pin.lower()} in_{pin.lower()} 0 pulse(0 0 0 1p 1p 1n 2n)" for pin in cell.inputs]
    connections = []
    for port in cell.ports:
        if port in SUPPLIES:
            connections.append(SUPPLIES[port])
        elif port == cell.output:
            connections.append("out")
        else:
            connections.append(f"in_{port.lower()}")

    # alter keeps delvto for later runs, so a deck that shifts any device names every device in every run
    shifted = [run for run in runs if run.shifts]
    if shifted:
        devices = sorted((instance, model) for instance, model in cell.devices)
        for run in runs:
            named = sorted((instance, model) for instance, model, _ in run.shifts)
            if named != devices:
                raise CellError(f"{cell.name} {title}: run {run.tag} sets delvto of {', '.join(name for name, _ in named) or 'no device'}, "
                                f"but a deck with shifted runs must set every device ({', '.join(name for name, _ in devices)}) in every run")

    body = []
    expect = []
    for run in runs:
        lines, names = _run_lines(cell, run, header, corner.vdd)
        body += lines
        expect += names

    records = []
    if seed is not None:
        for instance, model in cell.devices:
            records.append(f"let dv_{instance} = @m.xdut.{instance}.m{model}[delvto]")
            records.append(f"print dv_{instance}")
            expect.append(f"dv_{instance}")

    text = Template(DECK.read_text()).substitute(
        cell=cell.name,
        title=title,
        models=f"$ROOT/{models}",
        netlist=f"$ROOT/{cell.netlist}",
        options="\n".join([*(f'.include "$ROOT/{path}"' for path in includes), *([f".option seed={seed}"] if seed is not None else [])]),
        temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}",
        sources="\n".join(sources),
        connections=" ".join(connections),
        runs="\n".join(body),
        records="\n".join(records),
    )
    return text, expect


def tag(index: int) -> str:
    return f"p{index}"


def state_runs(state: arcs_module.SideState, points: list[Point], first: int = 0, charge: bool = False, pacing: dict | None = None) -> list[Run]:
    pacing = pacing or {}
    runs = []
    for index, point in enumerate(points):
        step, settle = pacing.get(point, (None, None))
        runs.append(Run(tag(first + index), state, point, step=step, settle=settle))
    if charge:
        # charge over swing at the smallest load and a mid-table slew
        middle = sorted(points, key=lambda point: point.slew)[len(points) // 2]
        smallest = min(point.load for point in points)
        charged = Point(middle.slew, smallest)
        step, settle = pacing.get(charged, (None, None))
        runs.append(Run(tag(first + len(points)), state, charged, charge=True, step=step, settle=settle))
    return runs


def safe(text: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", text)
