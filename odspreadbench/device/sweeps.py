import math
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from .. import spice
from . import extract

DECKS = Path(__file__).resolve().parent.parent.parent / "decks"
SWEEP_DECK = DECKS / "device_sweep.sp"
MC_DECK = DECKS / "device_mc.sp"

TEMPERATURE = 25.0
SUPPLY = 1.8
STEP = 0.005
REGIONS = {"linear": 0.02, "saturation": 1.8}

# single-device monte carlo, enough for each sigma_VT to carry below 2 % sampling error, 1/sqrt(2 (N - 1))
DEVICE_INSTANCES = 1500

# delvto steps of the threshold-slope runs; BSIM's d ln I_D / d delvto departs from gm/I_D by up to a fifth
# in strong inversion, so the first-order figure and the extracted shifts take it from these runs
THRESHOLD_STEP = 1e-3
THRESHOLD_STEPS = (0.0, 1.0, -1.0, 2.0, -2.0)

# each instance carries its own mismatch model, and a deck's run time grows with the square of its instances
# (200 in 3.3 s, 1,500 in 179 s), so a large monte carlo is split into decks of this many, each with its own seed
PART = 100
GATE_DIGITS = 6


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: int


DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "sky130_fd_pr__nfet_01v8", 1),
    "pfet_01v8": Device("pfet_01v8", "sky130_fd_pr__pfet_01v8", -1),
}


@dataclass(frozen=True)
class Geometry:
    device: str
    w: float
    l: float
    seed: int

    @property
    def label(self) -> str:
        return f"{self.device} {self.w:g}/{self.l:g}"

    @property
    def key(self) -> str:
        return f"{self.device} {self.w:g}x{self.l:g}"

    @property
    def area(self) -> float:
        return self.w * self.l * 1e-12

    @property
    def model(self) -> str:
        return DEVICES[self.device].model

    @property
    def polarity(self) -> int:
        return DEVICES[self.device].polarity


# w and l in um as the kit's instance parameters take them
GEOMETRIES = (
    Geometry("nfet_01v8", 5.0, 4.0, 1001),
    Geometry("nfet_01v8", 2.0, 1.0, 1002),
    Geometry("nfet_01v8", 0.42, 0.15, 1003),
    Geometry("nfet_01v8", 0.65, 0.15, 1004),
    Geometry("pfet_01v8", 5.0, 4.0, 2001),
    Geometry("pfet_01v8", 2.0, 1.0, 2002),
    Geometry("pfet_01v8", 0.42, 0.15, 2003),
    Geometry("pfet_01v8", 1.0, 0.15, 2004),
)


def sweep_points(stop: float = SUPPLY, step: float = STEP) -> int:
    return int(round(stop / step)) + 1


# nominal sweeps

def sweep_job(geometry: Geometry, models: str) -> spice.Job:
    # a pfet keeps source and bulk at 0 V and takes negative gate and drain voltages
    sign = geometry.polarity
    text = Template(SWEEP_DECK.read_text()).substitute(
        title=f"{geometry.label}, gate 0 to {SUPPLY:g} V in {STEP * 1e3:g} mV steps",
        models=f"$ROOT/{models}",
        temp=f"{TEMPERATURE:g}",
        model=geometry.model,
        w=f"{geometry.w:g}",
        l=f"{geometry.l:g}",
        polarity=f"{sign:d}",
        linear=f"{sign * REGIONS['linear']:g}",
        saturation=f"{sign * REGIONS['saturation']:g}",
        stop=f"{sign * SUPPLY:g}",
        step=f"{sign * STEP:g}",
    )
    count = sweep_points()
    expect = [f"points_{region}" for region in REGIONS]
    expect += [f"{region}_{index}" for region in REGIONS for index in range(count)]
    return spice.Job(f"{SWEEP_DECK.name} {geometry.label}", text, (models,), tuple(expect))


def read_sweep(values: dict[str, float], geometry: Geometry, deck: str = SWEEP_DECK.name) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    count = sweep_points()
    gate = np.round(np.arange(count) * STEP, 9)
    curves = {}
    for region in REGIONS:
        points = values.get(f"points_{region}")
        if points is None or not math.isfinite(points) or int(points) != count:
            raise SweepError(f"{deck} {geometry.label}: {region} sweep has {points} points, expected {count}")
        missing = [index for index in range(count) if f"{region}_{index}" not in values]
        if missing:
            raise SweepError(f"{deck} {geometry.label}: {region} current missing at {len(missing)} points, first at index {missing[0]}")
        current = np.array([values[f"{region}_{index}"] for index in range(count)], dtype=float)
        if not np.all(np.isfinite(current)):
            raise SweepError(f"{deck} {geometry.label}: {region} current is not finite")
        curves[region] = (gate.copy(), current)
    return curves


def with_log_slope(points, curves: dict):
    """points with gm_over_id, |d ln I_D / d V_G| of the nominal sweep at each reachable point's gate voltage, in 1/V, and nan for a gate outside the sweep."""
    ratios = {}
    for geometry, curve in curves.items():
        for region, (gate, current) in curve.items():
            try:
                ratios[(geometry.key, region)] = (np.asarray(gate, dtype=float), extract.transconductance_ratio(gate, current))
            except extract.ExtractionError as error:
                raise SweepError(f"nominal {region} sweep of {geometry.key}: {error}") from error

    values = []
    for row in points.itertuples():
        if not row.reachable:
            values.append(math.nan)
            continue
        key = f"{row.device} {row.w:g}x{row.l:g}"
        if (key, row.region) not in ratios:
            raise SweepError(f"no nominal {row.region} sweep of {key} for gm/I_D at {row.vg:g} V")
        gate, ratio = ratios[(key, row.region)]
        # the weakest pfet levels sit at a gate just below 0 V, where the sweep has no figure; gm/I_D is shown, never used there
        if not gate[0] <= row.vg <= gate[-1]:
            values.append(math.nan)
            continue
        value = float(np.interp(row.vg, gate, ratio))
        if not value > 0:
            raise SweepError(f"{key} {row.region}: gm/I_D of the nominal sweep is {value:g} at {row.vg:g} V")
        values.append(value)
    return points.assign(gm_over_id=values)


# monte carlo and nominal runs at fixed gate voltages

def gate_text(gate: float) -> str:
    return f"{gate:.{GATE_DIGITS}f}"


def current_name(level_index: int, instance: int) -> str:
    return f"current_{level_index}_{instance}"


def delvto_name(instance: int) -> str:
    return f"delvto_{instance}"


def operating_runs(gates, sign: int, instances: int, draws: list[tuple[str, str]], current) -> tuple[list[str], list[str]]:
    # one op per gate voltage; the draws are printed once, and each instance's sensed drain current at every gate
    runs, expect = [], []
    for index, gate in enumerate(gates):
        runs += [f"alter vg dc = {gate_text(sign * gate)}", "op"]
        if index == 0:
            for name, path in draws:
                runs += [f"let {name} = {path}", f"print {name}"]
                expect.append(name)
        for instance in range(1, instances + 1):
            name = current(index, instance)
            runs += [f"let {name} = {sign:d} * i(vsense{instance})", f"print {name}"]
            expect.append(name)
    return runs, expect


def mc_job(geometry: Geometry, region: str, gates: list[float], models: str, instances: int = DEVICE_INSTANCES, seed: int | None = None, label: str = "monte carlo") -> spice.Job:
    if region not in REGIONS:
        raise SweepError(f"region {region!r} is not one of {', '.join(REGIONS)}")
    if not gates:
        raise SweepError(f"{MC_DECK.name} {geometry.label} {region}: no gate voltage to run")
    if instances < 1:
        raise SweepError(f"{MC_DECK.name} {geometry.label} {region}: {instances} instances")
    sign = geometry.polarity

    # one subcircuit instance each, so each draws its own delvto, with its own drain sense
    lines = []
    for instance in range(1, instances + 1):
        lines.append(f"vsense{instance} d d{instance} 0")
        lines.append(f"x{instance} d{instance} g 0 0 {geometry.model} w={geometry.w:g} l={geometry.l:g}")

    draws = [(delvto_name(instance), f"@m.x{instance}.m{geometry.model}[delvto]") for instance in range(1, instances + 1)]
    runs, expect = operating_runs(gates, sign, instances, draws, current_name)

    text = Template(MC_DECK.read_text()).substitute(
        title=f"{geometry.label}, {region}, {instances} instances, {label}",
        models=f"$ROOT/{models}",
        options=f".option seed={seed:d}" if seed is not None else "",
        temp=f"{TEMPERATURE:g}",
        drain=f"{sign * REGIONS[region]:g}",
        instances="\n".join(lines),
        runs="\n".join(runs),
    )
    seed_text = f" seed {seed}" if seed is not None else ""
    return spice.Job(f"{MC_DECK.name} {geometry.label} {region} {label}{seed_text}", text, (models,), tuple(expect))


def part_seed(seed: int, index: int) -> int:
    return seed * 1000 + index


def mc_jobs(geometry: Geometry, region: str, gates: list[float], models: str, instances: int = DEVICE_INSTANCES, seed: int | None = None,
            label: str = "monte carlo") -> list[spice.Job]:
    """One deck, or decks of PART instances with seeds part_seed(seed, 1), part_seed(seed, 2) and so on."""
    if seed is None or instances <= PART:
        return [mc_job(geometry, region, gates, models, instances, seed, label)]
    sizes = [PART] * (instances // PART) + ([instances % PART] if instances % PART else [])
    return [mc_job(geometry, region, gates, models, size, part_seed(seed, index), f"{label} part {index} of {len(sizes)}")
            for index, size in enumerate(sizes, start=1)]


def read_mc_parts(results: list[dict[str, float]], jobs: list[spice.Job], levels: int, instances: int) -> tuple[np.ndarray, np.ndarray]:
    """read_mc over the decks of mc_jobs, with the instances in deck order."""
    if not jobs or len(results) != len(jobs):
        raise SweepError(f"{len(results)} results for {len(jobs)} monte carlo decks")
    if len(jobs) == 1:
        return read_mc(results[0], jobs[0], levels, instances)
    sizes = [PART] * (instances // PART) + ([instances % PART] if instances % PART else [])
    if len(sizes) != len(jobs):
        raise SweepError(f"{jobs[0].label}: {len(jobs)} decks for {instances} instances, expected {len(sizes)}")
    parts = [read_mc(values, job, levels, size) for values, job, size in zip(results, jobs, sizes)]
    return np.concatenate([currents for currents, _ in parts], axis=1), np.concatenate([delvto for _, delvto in parts])


def read_mc(values: dict[str, float], job: spice.Job, levels: int, instances: int) -> tuple[np.ndarray, np.ndarray]:
    names = [delvto_name(instance) for instance in range(1, instances + 1)]
    names += [current_name(index, instance) for index in range(levels) for instance in range(1, instances + 1)]
    missing = [name for name in names if name not in values]
    if missing:
        raise SweepError(f"{job.label}: {len(missing)} values missing, first {missing[0]}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise SweepError(f"{job.label}: {len(bad)} values are not finite, first {bad[0]}")
    delvto = np.array([values[delvto_name(instance)] for instance in range(1, instances + 1)])
    currents = np.array([[values[current_name(index, instance)] for instance in range(1, instances + 1)] for index in range(levels)])
    return currents, delvto


def slope_job(geometry: Geometry, region: str, gates: list[float], models: str, step: float = THRESHOLD_STEP) -> spice.Job:
    """Nominal copies with delvto at 0, +h, -h, +2h and -2h, each at every gate voltage."""
    if not step > 0:
        raise SweepError(f"{geometry.label} {region}: threshold step {step!r} is not positive")
    job = mc_job(geometry, region, gates, models, len(THRESHOLD_STEPS), None, "threshold slope")
    altered = [f"alter @m.x{instance}.m{geometry.model}[delvto] = {multiple * step:.9g}"
               for instance, multiple in enumerate(THRESHOLD_STEPS, start=1) if multiple]
    text = job.deck.replace("set numdgt=12\n", "set numdgt=12\n" + "\n".join(altered) + "\n", 1)
    if text == job.deck:
        raise SweepError(f"{MC_DECK.name} has no 'set numdgt=12' line to place the delvto steps after")
    return spice.Job(f"{MC_DECK.name} {geometry.label} {region} threshold slope, step {step * 1e3:g} mV", text, job.files, job.expect)


def read_slope(values: dict[str, float], job: spice.Job, levels: int, polarity: int, step: float = THRESHOLD_STEP) -> tuple[np.ndarray, np.ndarray]:
    """|d ln I_D / d delvto| at each level in 1/V, from the Richardson blend of the h and 2h central differences, with the step error of the h difference."""
    currents, delvto = read_mc(values, job, levels, len(THRESHOLD_STEPS))
    wanted = np.array(THRESHOLD_STEPS) * step
    if not np.allclose(delvto, wanted, rtol=0.0, atol=1e-12):
        raise SweepError(f"{job.label}: delvto reads back {delvto.tolist()} V, not {wanted.tolist()} V")
    if np.any(currents <= 0):
        raise SweepError(f"{job.label}: a drain current is not positive")
    near = extract.central_slope(currents[:, 1], currents[:, 2], step)
    far = extract.central_slope(currents[:, 3], currents[:, 4], 2.0 * step)
    slope = (4.0 * near - far) / 3.0

    # a raised threshold takes current from an nfet and gives it to a pfet, whose vth0 is negative
    if np.any(polarity * slope >= 0) or np.any(polarity * near >= 0):
        raise SweepError(f"{job.label}: d ln I_D / d delvto has the wrong sign for polarity {polarity:+d}: {slope.tolist()}")
    return np.abs(slope), extract.step_error(near, far)


def with_threshold_slope(points, slopes: dict):
    """points with threshold_slope and its estimated error at each reachable point, from slopes[(key, region)] = (gates, slope, error)."""
    values, errors = [], []
    for _, row in points.iterrows():
        if not row.reachable:
            values.append(math.nan)
            errors.append(math.nan)
            continue
        key = f"{row.device} {row.w:g}x{row.l:g}"
        if (key, row.region) not in slopes:
            raise SweepError(f"no threshold-slope run of {key} {row.region}")
        gates, slope, error = slopes[(key, row.region)]
        found = [index for index, gate in enumerate(gates) if abs(gate - row.vg) <= 0.5 * 10 ** -GATE_DIGITS]
        if len(found) != 1:
            raise SweepError(f"{key} {row.region}: no threshold-slope run at {row.vg:g} V")
        values.append(float(slope[found[0]]))
        errors.append(float(error[found[0]]))
    return points.assign(threshold_slope=values, threshold_slope_error=errors)
