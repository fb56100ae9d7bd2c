import json
import math
import time
import tomllib
from pathlib import Path
from string import Template

from .. import characterise, flow, kit, spice
from ..characterise import Corner, Point, Run
from ..device import acm, sweeps

INVERTER = "sky130_fd_sc_hd__inv_1"
DEVICES = ("nfet_01v8 0.65x0.15", "pfet_01v8 1x0.15")
REGION = "saturation"
LIMIT = 10.0
STEP = 0.01
TEMPERATURE = 25.0
NOMINAL = "tt_025C_1v80"
PROCESS = "tt"
STEPS_DOWN = 20

# arc runs at both supplies
# the first-pass settle of 0.3 ns + 60 ns/pF ends mid-edge at the low supply, where inv_1 takes 1.5 to 2.2 ns
SETTLE = 100e-9
STEPS_PER_RAMP = 40
SETTLED_SHARE = 0.001

PARAMETERS = Path("build") / "device" / "parameters.json"
CORNERS = Path("cells") / "corners.toml"
RESULT = Path("build") / "device" / "supply.json"
TWIN = "twin"
RERUN = "python -m odspreadbench supply"
RELEASE = "its cells are characterised in release 2"


class SupplyError(ValueError):
    pass


# fitted parameters

def _number(key: str, name: str, value, positive: bool = True) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SupplyError(f"parameters of {key}: {name} is not a finite number, got {value!r}")
    if positive and not value > 0:
        raise SupplyError(f"parameters of {key}: {name} must be positive, got {value!r}")
    return float(value)


def device_parameters(parameters: dict, key: str) -> dict:
    if not isinstance(parameters, dict):
        raise SupplyError(f"parameters must be the dict of {PARAMETERS}, got {type(parameters).__name__}")
    entry = parameters.get(key)
    if not isinstance(entry, dict):
        raise SupplyError(f"parameters hold no entry for {key}")
    regions = entry.get("regions")
    if not isinstance(regions, dict) or not isinstance(regions.get(REGION), dict):
        raise SupplyError(f"parameters of {key} hold no {REGION} region")
    own = regions[REGION]
    temperature = _number(key, "temperature", entry.get("temperature"), positive=False)
    if temperature != TEMPERATURE:
        raise SupplyError(f"parameters of {key} were fitted at {temperature:g} C, the supply rule needs {TEMPERATURE:g} C")
    device = {
        "vt0": _number(key, f"{REGION} vt0", own.get("vt0"), positive=False),
        "slope": _number(key, f"{REGION} slope", own.get("slope")),
        "specific_current": _number(key, f"{REGION} specific_current", own.get("specific_current")),
        "phi_t": _number(key, "phi_t", entry.get("phi_t")),
    }

    # the magnitude of a threshold lies inside the swept supply range, and n = 1 + C_dep / C_ox is at least 1
    if not 0 < device["vt0"] < sweeps.SUPPLY:
        raise SupplyError(f"parameters of {key}: {REGION} vt0 of {device['vt0']:g} V lies outside the supply range of 0 to {sweeps.SUPPLY:g} V, "
                          f"so it is no threshold of this device")
    if device["slope"] < 1:
        raise SupplyError(f"parameters of {key}: {REGION} slope factor {device['slope']:g} is below 1")
    return device


def forward_level(device: dict, supply: float) -> float:
    return float(acm.level_from_potential((supply - device["vt0"]) / (device["slope"] * device["phi_t"])))


def reverse_level(device: dict, supply: float, drain: float) -> float:
    pinch_off = (supply - device["vt0"]) / device["slope"]
    return float(acm.level_from_potential((pinch_off - drain) / device["phi_t"]))


def _volts(count: int, step: float) -> float:
    return round(count * step, 9)


# choice from the fit

def choose_supply(parameters: dict, limit: float = LIMIT, step: float = STEP) -> dict:
    for name, value in (("limit", limit), ("step", step)):
        _number("the rule", name, value)
    devices = {key: device_parameters(parameters, key) for key in DEVICES}

    def below(count):
        return all(forward_level(device, _volts(count, step)) < limit for device in devices.values())

    # supply that puts each device exactly at the limit, then the step below it
    boundary = min(device["vt0"] + device["slope"] * device["phi_t"] * float(acm.potential_from_level(limit)) for device in devices.values())
    count = math.floor(boundary / step)
    while count > 0 and not below(count):
        count -= 1
    while below(count + 1):
        count += 1
    if count < 1:
        raise SupplyError(f"no supply of at least {step:g} V keeps {' and '.join(DEVICES)} below inversion level {limit:g}")

    supply, above = _volts(count, step), _volts(count + 1, step)
    levels = {key: {"supply": forward_level(device, supply), "next": forward_level(device, above)} for key, device in devices.items()}
    deciding = [key for key in DEVICES if levels[key]["next"] >= limit]
    if not deciding or any(level["supply"] >= limit for level in levels.values()):
        raise SupplyError(f"the choice of {supply:g} V is wrong: levels {levels} against the limit {limit:g}")
    return {"supply": supply, "next": above, "limit": limit, "step": step, "levels": levels, "deciding": deciding}


# direct runs of each device

def _geometry(key: str) -> sweeps.Geometry:
    found = [geometry for geometry in sweeps.GEOMETRIES if geometry.key == key]
    if len(found) != 1:
        raise SupplyError(f"{key} is not one of the device geometries of odspreadbench.device.sweeps")
    return found[0]


def current_name(index: int, drain: str) -> str:
    return f"current_{drain}_{index}"


# gate at the supply, with the drain at the supply as in the inverter and at the
# drain of the sweep that the saturation parameters were fitted to
def drains(supply: float) -> dict[str, float]:
    return {"supply": supply, "sweep": sweeps.REGIONS[REGION]}


def device_job(key: str, supplies: list[float], models: str) -> spice.Job:
    geometry = _geometry(key)
    sign = geometry.polarity
    runs, expect = [], []
    for index, supply in enumerate(supplies):
        for drain, volts in drains(supply).items():
            name = current_name(index, drain)
            runs += [f"alter vd dc = {sign * volts:.6f}", f"alter vg dc = {sign * supply:.6f}", "op"]
            runs += [f"let {name} = {sign:d} * i(vsense1)", f"print {name}"]
            expect.append(name)
    text = Template(sweeps.MC_DECK.read_text()).substitute(
        title=f"{geometry.label}, gate at {', '.join(f'{supply:g}' for supply in supplies)} V, nominal",
        models=f"$ROOT/{models}",
        options="",
        temp=f"{TEMPERATURE:g}",
        drain="0",
        instances=f"vsense1 d d1 0\nx1 d1 g 0 0 {geometry.model} w={geometry.w:g} l={geometry.l:g}",
        runs="\n".join(runs),
    )
    return spice.Job(f"{sweeps.MC_DECK.name} {geometry.label} at {', '.join(f'{supply:g}' for supply in supplies)} V", text, (models,), tuple(expect))


def direct_levels(values: dict, job: spice.Job, device: dict, supplies: list[float]) -> list[dict]:
    rows = []
    for index, supply in enumerate(supplies):
        row = {"supply": supply}
        for drain, volts in drains(supply).items():
            current = values.get(current_name(index, drain))
            if current is None or not math.isfinite(current) or not current > 0:
                raise SupplyError(f"{job.label}: drain current at gate {supply:g} V and drain {volts:g} V is {current!r}, not a positive number")

            # in saturation i_r is negligible, so i_f is I_D / I_S; the fit's i_r is kept to show it
            suffix = "" if drain == "supply" else f"_{drain}"
            row |= {f"current{suffix}": current, f"level{suffix}": current / device["specific_current"],
                    f"reverse{suffix}": reverse_level(device, supply, volts)}
        rows.append(row)
    return rows


def confirm(root: Path, parameters: dict, choice: dict, models: str, workers: int) -> dict:
    limit, step = choice["limit"], choice["step"]
    devices = {key: device_parameters(parameters, key) for key in DEVICES}
    count = round(choice["supply"] / step)
    disagreements = []
    for _ in range(STEPS_DOWN + 1):
        supply, above = _volts(count, step), _volts(count + 1, step)
        jobs = [device_job(key, [supply, above], models) for key in DEVICES]
        results = spice.run(jobs, root, workers=workers, quiet=True)
        direct = {key: dict(zip(("supply", "next"), direct_levels(values, job, devices[key], [supply, above])))
                  for key, job, values in zip(DEVICES, jobs, results)}
        over = [key for key in DEVICES if direct[key]["supply"]["level"] >= limit]
        if not over:
            fitted = {key: {"supply": forward_level(devices[key], supply), "next": forward_level(devices[key], above)} for key in DEVICES}
            return {"supply": supply, "next": above, "direct": direct, "fitted": fitted, "disagreements": disagreements}
        disagreements.append({"supply": supply, "devices": {key: direct[key]["supply"]["level"] for key in over}})
        count -= 1
        if count < 1:
            break
    raise SupplyError(f"the direct runs keep a device at or above inversion level {limit:g} through {len(disagreements)} steps down from "
                      f"{choice['supply']:g} V: {disagreements}")


def corner_name(supply: float, process: str = PROCESS, temperature: float = TEMPERATURE) -> str:
    millivolts = round(supply * 1000)
    if not 0 < millivolts < 10000 or millivolts % 10 or abs(millivolts - supply * 1000) > 1e-6:
        raise SupplyError(f"supply {supply!r} V is not a positive multiple of 10 mV below 10 V")
    return f"{process}_{round(temperature):03d}C_{millivolts // 1000}v{millivolts % 1000 // 10:02d}"


# inverter delay at both supplies

def middle_point(slews: list[float], loads: list[float]) -> Point:
    if not slews or not loads:
        raise SupplyError("the twin grid has an empty axis")
    return Point(slews[len(slews) // 2], loads[len(loads) // 2])


def arc_job(cell: characterise.Cell, header: kit.Header, corner: Corner, point: Point, models: str, settle: float | None = SETTLE,
            step: float | None = None) -> tuple[spice.Job, Run, dict]:
    state = cell.arcs()[0].states[0]
    ramp = point.slew * header.time_scale / characterise.slew_share(header)
    if step is None:
        step = ramp / STEPS_PER_RAMP
    run = Run("p0", state, point, step=step, settle=settle)
    text, expect = characterise.deck(cell, [run], header, corner, models, f"{corner.name} delay at slew {point.slew:g} load {point.load:g}")

    # output level at the end of each edge's window, so a settle that is too short fails here rather than skewing a delay
    times = characterise._edge_times(point, header, step, settle)
    checks = [f"meas tran s{run.tag}a find v(out) at={times['second']:.6g}", f"meas tran s{run.tag}b find v(out) at={times['stop']:.6g}"]
    if text.count("\n.endc") != 1:
        raise SupplyError(f"{characterise.DECK.name} has no single .endc to put the settle check before")
    text = text.replace("\n.endc", "\n" + "\n".join(checks) + "\n.endc")
    expect += [f"s{run.tag}a", f"s{run.tag}b"]
    job = spice.Job(f"{cell.name} {corner.name} delay at slew {point.slew:g} load {point.load:g}", text, (models, cell.netlist), tuple(expect))
    return job, run, times


def read_delays(values: dict, job: spice.Job, run: Run, header: kit.Header, corner: Corner, times: dict) -> dict:
    missing = [name for name in job.expect if name not in values or not math.isfinite(values[name])]
    if missing:
        raise SupplyError(f"{job.label}: {', '.join(missing)} missing or not a number")

    # the output rests on the rail that each input edge drives it to
    for name, input_edge in ((f"s{run.tag}a", "rise"), (f"s{run.tag}b", "fall")):
        rail = corner.vdd if run.state.output_edge(input_edge) == "rise" else 0.0
        if abs(values[name] - rail) > SETTLED_SHARE * corner.vdd:
            raise SupplyError(f"{job.label}: output at {values[name]:.4g} V, not within {100 * SETTLED_SHARE:g} % of the supply from {rail:g} V "
                              f"at {times['second' if input_edge == 'rise' else 'stop'] * 1e9:.4g} ns; a settle of {(times['width'] - times['ramp']) * 1e9:.4g} ns is too short")
    delays = {}
    for input_edge in ("rise", "fall"):
        edge = run.state.output_edge(input_edge)
        delays[edge] = values[f"d{run.tag}{edge[0]}"] / header.time_scale
        if not delays[edge] > 0:
            raise SupplyError(f"{job.label}: {edge} delay {delays[edge]:g} is not positive")
    return delays


def delay_ratio(root: Path, setup: flow.Setup, supply: float, workers: int, settle: float | None = SETTLE) -> dict:
    cell = characterise.load_cells(root, [INVERTER])[0]
    slews, loads = kit.twin_grid(setup.kit_liberty, cell.name)
    point = middle_point(slews, loads)
    corners = {"1v80": setup.corner, "low": Corner(corner_name(supply), PROCESS, supply, TEMPERATURE)}
    plans = {label: arc_job(cell, setup.header, corner, point, setup.models["nominal"], settle) for label, corner in corners.items()}
    results = spice.run([job for job, _, _ in plans.values()], root, workers=workers, quiet=True)
    delays = {}
    for (label, (job, run, times)), values in zip(plans.items(), results):
        delays[label] = read_delays(values, job, run, setup.header, corners[label], times)

    # both output edges count alike
    mean = {label: sum(edges.values()) / len(edges) for label, edges in delays.items()}
    return {"cell": cell.name, "slew": point.slew, "load": point.load, "settle": settle, "delays": delays, "mean": mean,
            "ratio": mean["low"] / mean["1v80"]}


def scaled_axis(axis: list[float], ratio: float) -> list[float]:
    if not ratio > 0 or not math.isfinite(ratio):
        raise SupplyError(f"delay ratio must be a positive number, got {ratio!r}")
    return [float(f"{value * ratio:.6g}") for value in axis]


def shared_slews(setup: flow.Setup, root: Path) -> list[float]:
    axes = {cell.name: kit.twin_grid(setup.kit_liberty, cell.name)[0] for cell in characterise.load_cells(root)}
    first = axes[INVERTER]
    others = [name for name, axis in axes.items() if axis != first]
    if others:
        raise SupplyError(f"twin slew axes differ from {INVERTER}'s in {', '.join(others)}, so no single 1.8 V slew axis scales")
    return first


# corner file

def _axis(value, name: str, corner: str) -> list[float] | str:
    if value == TWIN:
        return value
    if not isinstance(value, list) or not value:
        raise SupplyError(f"corner {corner}: {name} must be \"{TWIN}\" or a list of numbers, got {value!r}")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item) or not item > 0:
            raise SupplyError(f"corner {corner}: {name} holds {item!r}, not a positive number")
    if any(later <= earlier for earlier, later in zip(value, value[1:])):
        raise SupplyError(f"corner {corner}: {name} must rise strictly")
    return [float(item) for item in value]


def read_corners(path: Path) -> list[dict]:
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"corner file {path} is missing")
    try:
        entries = tomllib.loads(path.read_text()).get("corner")
    except tomllib.TOMLDecodeError as error:
        raise SupplyError(f"{path}: {error}") from error
    if not isinstance(entries, list) or not entries:
        raise SupplyError(f"{path} lists no [[corner]]")
    corners = []
    for entry in entries:
        name = entry.get("name")
        for field, kind in (("name", str), ("process", str), ("built", bool), ("kit_liberty", bool)):
            if not isinstance(entry.get(field), kind):
                raise SupplyError(f"{path}: corner {name!r} has no {field} of type {kind.__name__}")
        for field in ("vdd", "temperature"):
            if isinstance(entry.get(field), bool) or not isinstance(entry.get(field), (int, float)):
                raise SupplyError(f"{path}: corner {name} has no number {field}")
        if corner_name(entry["vdd"], entry["process"], entry["temperature"]) != name:
            raise SupplyError(f"{path}: corner {name} has vdd {entry['vdd']} V, process {entry['process']} and temperature {entry['temperature']} C")
        if not entry["built"] and not isinstance(entry.get("reason"), str):
            raise SupplyError(f"{path}: corner {name} is not built and gives no reason")
        corners.append(entry | {"slews": _axis(entry.get("slews"), "slews", name), "loads": _axis(entry.get("loads"), "loads", name)})
    names = [entry["name"] for entry in corners]
    if len(set(names)) != len(names):
        raise SupplyError(f"{path} lists a corner twice: {names}")
    return corners


def _toml(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (int, float)):
        return repr(float(value))
    if isinstance(value, list):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    raise SupplyError(f"no toml form for {value!r}")


def corner_text(corners: list[dict], notes: dict[str, list[str]] | None = None, command: str = RERUN) -> str:
    notes = notes or {}
    lines = [
        "# written by odspreadbench.corners.supply from build/device/parameters.json and its own ngspice runs; make device rewrites it",
        f"# last written by {command}",
        "# times in ns and loads in pF, as in the kit Liberty",
        f"# an axis given as \"{TWIN}\" is each cell's own axis from its twin in the kit Liberty",
    ]
    for corner in corners:
        lines += ["", "[[corner]]"]
        for field, value in corner.items():
            lines += [f"# {line}" for line in notes.get(f"{corner.get('name')}.{field}", [])]
            lines.append(f"{field} = {_toml(value)}")
    return "\n".join(lines) + "\n"


def write_corners(path: Path, corners: list[dict], notes: dict[str, list[str]] | None = None, command: str = RERUN) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(corner_text(corners, notes, command))
    temporary.replace(path)
    return path


def committed_supply(path: Path) -> float:
    low = [corner for corner in read_corners(path) if corner["name"] != NOMINAL]
    if len(low) != 1:
        raise SupplyError(f"{path} lists {len(low)} corners besides {NOMINAL}, not one low corner")
    return float(low[0]["vdd"])


def changed_supply(root: Path, supply: float, replace: bool) -> float | None:
    path = root / CORNERS
    if not path.is_file():
        if replace:
            return None
        raise SupplyError(f"{CORNERS} is missing, so the low supply of {supply:.2f} V has nothing to be compared with; "
                          f"give --replace-supply to write it")
    earlier = committed_supply(path)
    if earlier != supply and not replace:
        raise SupplyError(f"the low supply would change from {earlier:.2f} V in {CORNERS} to {supply:.2f} V, and signoff/pending and the reports "
                          f"name the committed one. Check the fitted parameters, and give --replace-supply to write it. No file was changed.")
    return earlier


def _has_liberty(name: str) -> bool:
    try:
        kit.liberty_path(name)
    except kit.KitError:
        return False
    return True


def corner_entries(setup: flow.Setup, supply: float, ratio: dict, slews: list[float]) -> tuple[list[dict], dict[str, list[str]]]:
    low = corner_name(supply)
    nominal = {
        "name": setup.corner.name, "process": setup.corner.process, "vdd": setup.header.voltage, "temperature": setup.header.temperature,
        "slews": TWIN, "loads": TWIN, "kit_liberty": _has_liberty(setup.corner.name), "built": True,
    }
    scaled = {
        "name": low, "process": PROCESS, "vdd": supply, "temperature": TEMPERATURE,
        "slews": scaled_axis(slews, ratio["ratio"]), "loads": TWIN, "kit_liberty": _has_liberty(low), "built": False, "reason": RELEASE,
        "ratio_cell": ratio["cell"], "ratio_slew": ratio["slew"], "ratio_load": ratio["load"],
        "delay": ratio["mean"]["low"], "delay_1v80": ratio["mean"]["1v80"], "delay_ratio": ratio["ratio"],
    }
    notes = {
        f"{low}.slews": ["the 1.8 V twin slew axis times delay_ratio, which is delay over delay_1v80, the mean rise and fall delays",
                         f"of {ratio['cell']} at {supply:g} V and at {setup.header.voltage:g} V, both at slew ratio_slew and load ratio_load, the middle of its twin grid"],
    }
    return [nominal, scaled], notes


# report

AGREE = 0.1
SECTION = "## Low supply"


def _level(value: float) -> str:
    return f"{value:.2f}"


def _name(key: str) -> str:
    return key.replace("x", "/")


def report_section(result: dict) -> str:
    try:
        choice, confirmed, ratio = result["choice"], result["confirmed"], result["ratio"]
        supply, above, limit, step = confirmed["supply"], confirmed["next"], choice["limit"], choice["step"]
        fitted, direct = confirmed["fitted"], confirmed["direct"]
        rows = [f"| {_name(key)} | " + " | ".join(f"{_level(fitted[key][which])} | {_level(direct[key][which]['level'])} | {_level(direct[key][which]['level_sweep'])}"
                                                   for which in ("supply", "next")) + " |" for key in DEVICES]
        reverse = max(direct[key][which][field] for key in DEVICES for which in ("supply", "next") for field in ("reverse", "reverse_sweep"))
        share = {key: direct[key]["supply"]["level"] / fitted[key]["supply"] for key in DEVICES}
        share_sweep = {key: direct[key]["supply"]["level_sweep"] / fitted[key]["supply"] for key in DEVICES}
        slews, scaled = result["slews"], result["corner"]["slews"]
        name, command, seconds, runs = result["corner"]["name"], result["command"], result["seconds"], result["runs"]
        delays, mean = ratio["delays"], ratio["mean"]
        sweep_drain = sweeps.REGIONS[REGION]
    except (KeyError, TypeError) as error:
        raise SupplyError(f"supply result lacks {error}") from error

    lines = [
        SECTION,
        "",
        f"The low supply is the highest multiple of {1000 * step:g} mV at which both devices of {INVERTER}, "
        f"{' and '.join(_name(key) for key in DEVICES)}, stay below inversion level {limit:g} with the gate-source voltage at the supply "
        f"and the source at 0 V. The fitted level is i_f from Eq. 1 of \"MOSFET Mismatch Modeling: A New Approach\" with each device's "
        f"saturation-region V_T0, n and I_S, because the inverter's devices switch with the drain far from the source. "
        f"The direct level is the drain current of a nominal ngspice run of the device alone at 25 C, with the gate at the supply, over the fitted I_S, "
        f"once with the drain at the supply as in the inverter and once at {sweep_drain:g} V, the drain of the sweep that the parameters were fitted to. "
        f"In saturation i_r is negligible (at most {reverse:.1e} by the fit at these biases), so I_D / I_S is i_f.",
        "",
        f"Written by `{command}` into `{RESULT}` and `{CORNERS}` in {seconds:.0f} s, with {runs['run']} ngspice runs and {runs['cached']} taken from the cache.",
        "",
    ]
    if supply == choice["supply"]:
        opening = f"The fit gives {supply:.2f} V."
    else:
        opening = (f"The fit gives {choice['supply']:.2f} V, but the direct runs with the drain at the supply put a device at or above level {limit:g} there, "
                   f"so the supply steps down to {supply:.2f} V.")
    for row in confirmed["disagreements"]:
        opening += f" At {row['supply']:.2f} V the direct run gives " + " and ".join(f"{level:.2f} for {_name(key)}" for key, level in row["devices"].items()) + "."
    deciding = [_name(key) for key in DEVICES if fitted[key]["next"] >= limit]
    if deciding:
        opening += f" The fitted level of {' and '.join(deciding)} reaches {limit:g} at {above:.2f} V."
    else:
        opening += f" No fitted level reaches {limit:g} at {above:.2f} V, because the supply stepped down."

    # the direct runs only step down, so a pass at the next step means they cannot place the supply
    opening += (f" With the drain at the supply the direct runs give " + " and ".join(f"{_level(direct[key]['supply']['level'])} for {_name(key)}" for key in DEVICES)
                + f" at {supply:.2f} V, and " + " and ".join(_level(direct[key]["next"]["level"]) for key in DEVICES) + f" at {above:.2f} V, against the limit of {limit:g}.")
    if all(direct[key]["next"]["level"] < limit for key in DEVICES):
        opening += (f" Both steps lie below the limit, so these runs show that the devices stay below it at {supply:.2f} V, "
                    f"not that {supply:.2f} V is the highest such supply. The choice rests on the fitted levels.")
    lines += [
        opening,
        "",
        "| device | " + " | ".join(f"fitted at {volts:.2f} V | direct at {volts:.2f} V, drain at {volts:.2f} V | direct at {volts:.2f} V, drain at {sweep_drain:g} V"
                                   for volts in (supply, above)) + " |",
        "| --- | --- | --- | --- | --- | --- | --- |",
        *rows,
        "",
        f"At {supply:.2f} V the direct level with the drain at the supply is " + " and ".join(f"{share[key]:.2f}" for key in DEVICES)
        + f" of the fitted one for the nfet and the pfet, and with the drain at {sweep_drain:g} V it is "
        + " and ".join(f"{share_sweep[key]:.2f}" for key in DEVICES) + " of it.",
    ]
    if all(value < 1 for value in share.values()) and all(abs(value - 1) <= AGREE for value in share_sweep.values()):
        lines[-1] += (f" The fitted saturation parameters carry the effect of a {sweep_drain:g} V drain on the current of these short devices, so at the "
                      f"supply that the rule picks from the fit the inverter's devices sit at lower levels than the fitted ones.")
    lines += [
        "",
        f"The low corner is {name}. Its slew axis is the 1.8 V twin slew axis scaled by the ratio of {ratio['cell']}'s nominal delays at {supply:.2f} V "
        f"and at 1.8 V, each the mean of the rise and fall delays from the arc deck at slew {ratio['slew']:g} ns and load {ratio['load']:g} pF, "
        f"the middle point of the twin grid. The ratio is {mean['low']:.4g} ns over {mean['1v80']:.4g} ns, or {ratio['ratio']:.2f}. "
        f"The load axis is each cell's twin load axis, unchanged.",
        "",
        f"| output edge | delay at 1.8 V (ns) | delay at {supply:.2f} V (ns) |",
        "| --- | --- | --- |",
        *[f"| {edge} | {delays['1v80'][edge]:.4g} | {delays['low'][edge]:.4g} |" for edge in ("rise", "fall")],
        "",
        f"| slew at 1.8 V (ns) | slew at {supply:.2f} V (ns) |",
        "| --- | --- |",
        *[f"| {first:g} | {second:g} |" for first, second in zip(slews, scaled)],
        "",
        f"The cells of {name} are built in release 2.",
    ]
    return "\n".join(lines) + "\n"


# stage

def _replace_section(text: str, section: str) -> str:
    # the section replaces its own earlier copy, so a rerun does not stack them
    if SECTION in text:
        text = text[:text.index(SECTION)].rstrip("\n") + "\n"
    return text + "\n" + section.strip("\n") + "\n"


def main(root, workers: int = 2, command: str = RERUN, report: Path | None = None, replace: bool = False, staged: dict | None = None) -> int:
    """Choose, run and write the low supply; with staged, the written files stay under temporary names, listed there by their final names."""
    started = time.time()
    root = Path(root).resolve()
    path = root / PARAMETERS
    if not path.is_file():
        raise SupplyError(f"{PARAMETERS} is missing; make device writes it")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SupplyError(f"{PARAMETERS}: {error}") from error
    if report is not None and not (root / report).is_file():
        raise SupplyError(f"{report} is missing; make device writes it")

    counts = dict(spice.COUNTS)
    setup = flow.prepare(root, NOMINAL)
    choice = choose_supply(parameters)
    confirmed = confirm(root, parameters, choice, setup.models["nominal"], workers)
    earlier = changed_supply(root, confirmed["supply"], replace)
    ratio = delay_ratio(root, setup, confirmed["supply"], workers)
    slews = shared_slews(setup, root)
    corners, notes = corner_entries(setup, confirmed["supply"], ratio, slews)

    result = {"command": command, "ngspice": spice.ngspice_version(), "parameters": str(PARAMETERS), "choice": choice, "confirmed": confirmed,
              "ratio": ratio, "slews": slews, "corner": corners[1], "seconds": round(time.time() - started, 1),
              "runs": {name: spice.COUNTS[name] - counts[name] for name in counts}}
    if earlier != confirmed["supply"]:
        result["replaced"] = earlier
    section = report_section(result)

    # every output goes to a temporary name first, and none is renamed before all of them are written and read back
    outputs = {root / CORNERS: corner_text(corners, notes, command), root / RESULT: json.dumps(result, indent=1) + "\n"}
    if report is not None:
        outputs[root / report] = _replace_section((root / report).read_text(), section)
    temporaries = {}
    try:
        for target, text in outputs.items():
            target.parent.mkdir(parents=True, exist_ok=True)
            temporaries[target] = target.with_name(f"{target.name}.tmp")
            temporaries[target].write_text(text)
        if read_corners(temporaries[root / CORNERS]) != corners:
            raise SupplyError(f"{CORNERS} does not read back as written")
    except BaseException:
        for temporary in temporaries.values():
            temporary.unlink(missing_ok=True)
        raise
    if staged is not None:
        staged |= {temporary: target for target, temporary in temporaries.items()}
    else:
        for target, temporary in temporaries.items():
            temporary.replace(target)

    if "replaced" in result:
        print(f"replaced the low supply of {earlier:.2f} V by {confirmed['supply']:.2f} V in {CORNERS}, as --replace-supply asked"
              if earlier is not None else f"wrote a new {CORNERS}, as --replace-supply asked")
    print(f"low supply {confirmed['supply']:.2f} V, corner {corners[1]['name']}, delay ratio {ratio['ratio']:.3f}, "
          f"wrote {CORNERS} and {RESULT}" + (f" and the section {SECTION[3:]} of {report}" if report is not None else "")
          + f" in {result['seconds']:.0f} s")
    return 0
