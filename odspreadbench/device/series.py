import argparse
import json
import math
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np
import pandas as pd
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter

from .. import spice, stats
from ..methods import injection
from . import acm, extract, fits, flow, sweeps
from .sweeps import REGIONS, SUPPLY, TEMPERATURE, Geometry

MC_DECK = sweeps.DECKS / "series_mc.sp"
NOMINAL_DECK = sweeps.DECKS / "series_nominal.sp"

INSTANCES = sweeps.INSTANCES
CONSISTENT = 0.01
WEAK_LEVELS = (1e-3, 1e-2, 1e-1)
GROUPS = ("pair", "long")
ROLES = {"pair": ("upper", "lower"), "long": ("long",)}
TERMS = ("impurity", "current")
SIGNS = (("plus", 1), ("minus", -1))

# a z = 0 injection leaves the plain instance and a zero-volt sense, so its current
# must match the plain copy's to the solver's last digits
INJECTED_NOMINAL = 1e-9

# a term whose relative sigma is below this moves the current by less than the
# solver resolves, so no sensitivity is read from it
SENSITIVITY_FLOOR = 1e-6


class SeriesError(ValueError):
    pass


@dataclass(frozen=True)
class Pairing:
    device: str
    w: float
    l: float
    seed: int

    @property
    def unit(self) -> Geometry:
        return Geometry(self.device, self.w, self.l, self.seed)

    @property
    def long(self) -> Geometry:
        return Geometry(self.device, self.w, round(2.0 * self.l, 9), self.seed + 1)

    @property
    def single(self) -> Geometry:
        return Geometry(self.device, self.w, self.l, self.seed + 2)

    @property
    def key(self) -> str:
        return self.unit.key

    @property
    def label(self) -> str:
        return f"{self.device} {self.w:g}/{self.l:g} pair against {self.w:g}/{self.long.l:g}"

    @property
    def polarity(self) -> int:
        return self.unit.polarity

    @property
    def model(self) -> str:
        return self.unit.model

    def geometry(self, role: str) -> Geometry:
        return self.long if role == "long" else self.unit


# the cells' geometries and one long pair where short-channel effects are small
PAIRINGS = (
    Pairing("nfet_01v8", 0.65, 0.15, 3001),
    Pairing("pfet_01v8", 1.0, 0.15, 3011),
    Pairing("nfet_01v8", 5.0, 1.0, 3021),
    Pairing("pfet_01v8", 5.0, 1.0, 3031),
)

SUBSETS = {
    "full": (PAIRINGS, flow.LEVELS),
    "ci": (PAIRINGS[:2], (1e-2, 1.0, 100.0)),
}


@dataclass(frozen=True)
class Copy:
    name: str
    method: str
    role: str | None = None
    term: str | None = None
    sign: int = 0


def copies(group: str) -> list[Copy]:
    if group not in GROUPS:
        raise SeriesError(f"group {group!r} is not one of {', '.join(GROUPS)}")
    listed = [Copy("nominal", "nominal")]
    for role in ROLES[group]:
        listed += [Copy(f"{role}_{name}", "threshold", role, None, sign) for name, sign in SIGNS]
    listed.append(Copy("injected", "injection"))
    for role in ROLES[group]:
        for term in TERMS:
            listed += [Copy(f"{role}_{term}_{name}", "injection", role, term, sign) for name, sign in SIGNS]
    return listed


def output_folder(root: Path, subset: str) -> Path:
    return flow.output_folder(root, subset) / "series"


def _region(region: str) -> None:
    if region not in REGIONS:
        raise SeriesError(f"region {region!r} is not one of {', '.join(REGIONS)}")


def _terminals(role: str, top: str, middle: str) -> tuple[str, str, str, str]:
    if role == "upper":
        return top, "g", middle, "0"
    if role == "lower":
        return middle, "g", "0", "0"
    return top, "g", "0", "0"


def _instance(pairing: Pairing, role: str, index: int, nodes) -> str:
    geometry = pairing.geometry(role)
    return f"x{role}{index} {' '.join(nodes)} {pairing.model} w={geometry.w:g} l={geometry.l:g}"


def delvto_path(pairing: Pairing, role: str, index: int) -> str:
    return f"@m.x{role}{index}.m{pairing.model}[delvto]"


# kit monte carlo

def current_name(level_index: int, instance: int) -> str:
    return f"current_{level_index}_{instance}"


def delvto_name(role: str, instance: int) -> str:
    return f"delvto_{role}_{instance}"


def mc_job(pairing: Pairing, group: str, region: str, gates: list[float], models: str, instances: int = INSTANCES,
           seed: int | None = None, label: str = "monte carlo") -> spice.Job:
    _region(region)
    if group not in GROUPS:
        raise SeriesError(f"group {group!r} is not one of {', '.join(GROUPS)}")
    if not gates:
        raise SeriesError(f"{MC_DECK.name} {pairing.label} {group} {region}: no gate voltage to run")
    if instances < 1:
        raise SeriesError(f"{MC_DECK.name} {pairing.label} {group} {region}: {instances} instances")
    sign = pairing.polarity

    # each pair keeps its middle node to itself, and each instance draws its own delvto
    circuits = []
    for k in range(1, instances + 1):
        circuits.append(f"vsense{k} d d{k} 0")
        circuits += [_instance(pairing, role, k, _terminals(role, f"d{k}", f"m{k}")) for role in ROLES[group]]

    draws = [(delvto_name(role, k), delvto_path(pairing, role, k)) for k in range(1, instances + 1) for role in ROLES[group]]
    runs, expect = sweeps.operating_runs(gates, sign, instances, draws, current_name)

    text = Template(MC_DECK.read_text()).substitute(
        title=f"{pairing.label}, {group}, {region}, {instances} instances, {label}",
        models=f"$ROOT/{models}",
        options=f".option seed={seed:d}" if seed is not None else "",
        temp=f"{TEMPERATURE:g}",
        drain=f"{sign * REGIONS[region]:g}",
        circuits="\n".join(circuits),
        runs="\n".join(runs),
    )
    seed_text = f" seed {seed}" if seed is not None else ""
    return spice.Job(f"{MC_DECK.name} {pairing.label} {group} {region} {label}{seed_text}", text, (models,), tuple(expect))


def read_mc(values: dict[str, float], job: spice.Job, group: str, levels: int, instances: int) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    names = [delvto_name(role, k) for k in range(1, instances + 1) for role in ROLES[group]]
    names += [current_name(index, k) for index in range(levels) for k in range(1, instances + 1)]
    missing = [name for name in names if name not in values]
    if missing:
        raise SeriesError(f"{job.label}: {len(missing)} values missing, first {missing[0]}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise SeriesError(f"{job.label}: {len(bad)} values are not finite, first {bad[0]}")
    currents = np.array([[values[current_name(index, k)] for k in range(1, instances + 1)] for index in range(levels)])
    if np.any(currents <= 0):
        raise SeriesError(f"{job.label}: a drain current is not positive")
    delvto = {role: np.array([values[delvto_name(role, k)] for k in range(1, instances + 1)]) for role in ROLES[group]}
    return currents, delvto


# nominal, threshold-shifted and injected copies

def acm_values(entry: dict, region: str, n_star: float) -> dict[str, float]:
    own = entry["regions"][region]
    return {"vt0": own["vt0"], "slope": own["slope"], "phi_t": entry["phi_t"], "n_star": n_star}


def device_regions(group: str, region: str) -> dict[str, str]:
    # the lower device's drain is the middle node, never more than a few hundred mV, so it
    # takes the linear-region parameters; the upper device and the long device see the drain
    return {role: ("linear" if role == "lower" else region) for role in ROLES[group]}


def nominal_job(pairing: Pairing, group: str, region: str, gates: list[float], models: str, shifts: dict[str, float],
                acm_parameters: dict[str, dict], n_oi: float, b_isq: float) -> spice.Job:
    _region(region)
    if group not in GROUPS:
        raise SeriesError(f"group {group!r} is not one of {', '.join(GROUPS)}")
    if not gates:
        raise SeriesError(f"{NOMINAL_DECK.name} {pairing.label} {group} {region}: no gate voltage to run")
    for role in ROLES[group]:
        if role not in shifts or not shifts[role] > 0:
            raise SeriesError(f"{NOMINAL_DECK.name} {pairing.label} {group}: no positive sigma_VT for the {role} device")
        if role not in acm_parameters:
            raise SeriesError(f"{NOMINAL_DECK.name} {pairing.label} {group}: no ACM parameters for the {role} device")
    sign = pairing.polarity

    circuits, altered, runs, expect = [], [], [], []
    listed = copies(group)
    for index, copy in enumerate(listed):
        top, middle = f"d{index}", f"m{index}"
        circuits.append(f"* {copy.name}")
        circuits.append(f"vsense{index} d {top} 0")
        for role in ROLES[group]:
            nodes = _terminals(role, top, middle)
            if copy.method == "injection":
                z = {term: (copy.sign if copy.role == role and copy.term == term else 0) for term in TERMS}
                geometry = pairing.geometry(role)
                circuits += injection.device_lines(f"{role}{index}", pairing.device, geometry.w, geometry.l, nodes, acm_parameters[role],
                                                   n_oi, b_isq, z["impurity"], z["current"])
            else:
                circuits.append(_instance(pairing, role, index, nodes))
        if copy.method == "threshold":
            altered.append(f"alter {delvto_path(pairing, copy.role, index)} = {copy.sign * shifts[copy.role]:.9g}")

    for level, gate in enumerate(gates):
        runs += [f"alter vg dc = {sweeps.gate_text(sign * gate)}", "op"]
        if level == 0:
            for index, copy in enumerate(listed):
                if copy.method != "injection":
                    for role in ROLES[group]:
                        name = f"delvto_{copy.name}_{role}"
                        runs += [f"let {name} = {delvto_path(pairing, role, index)}", f"print {name}"]
                        expect.append(name)
        for index, copy in enumerate(listed):
            name = f"current_{level}_{copy.name}"
            runs += [f"let {name} = {sign:d} * i(vsense{index})", f"print {name}"]
            expect.append(name)
            if copy.method == "injection" and copy.term == "impurity" and copy.sign > 0 and n_oi > 0:
                name = f"impurity_{level}_{copy.role}"
                runs += [f"let {name} = v({injection.node_names(f'{copy.role}{index}')['impurity']})", f"print {name}"]
                expect.append(name)
        if group == "pair":
            name = f"middle_{level}"
            runs += [f"let {name} = {sign:d} * v(m0)", f"print {name}"]
            expect.append(name)

    text = Template(NOMINAL_DECK.read_text()).substitute(
        title=f"{pairing.label}, {group}, {region}, {len(listed)} copies",
        models=f"$ROOT/{models}",
        temp=f"{TEMPERATURE:g}",
        drain=f"{sign * REGIONS[region]:g}",
        circuits="\n".join(circuits),
        shifts="\n".join(altered),
        runs="\n".join(runs),
    )
    return spice.Job(f"{NOMINAL_DECK.name} {pairing.label} {group} {region}", text, (models,), tuple(expect))


@dataclass
class Nominal:
    currents: dict[str, np.ndarray]
    middle: np.ndarray | None
    impurity: dict[str, np.ndarray]
    delvto: dict[str, float]


def read_nominal(values: dict[str, float], job: spice.Job, group: str, levels: int, shifts: dict[str, float]) -> Nominal:
    missing = [name for name in job.expect if name not in values]
    if missing or not job.expect:
        raise SeriesError(f"{job.label}: {len(missing)} values missing, first {missing[0] if missing else 'all'}")
    bad = [name for name in job.expect if not math.isfinite(values[name])]
    if bad:
        raise SeriesError(f"{job.label}: {len(bad)} values are not finite, first {bad[0]}")

    listed = copies(group)
    currents = {}
    for copy in listed:
        names = [f"current_{level}_{copy.name}" for level in range(levels)]
        if any(name not in values for name in names):
            raise SeriesError(f"{job.label}: no current of the {copy.name} copy at every level")
        currents[copy.name] = np.array([values[name] for name in names])
        if np.any(currents[copy.name] <= 0):
            raise SeriesError(f"{job.label}: the {copy.name} copy's current is not positive")

    # the altered threshold must read back, and every other instance must stay at zero
    delvto = {}
    for copy in listed:
        if copy.method == "injection":
            continue
        for role in ROLES[group]:
            name = f"delvto_{copy.name}_{role}"
            if name not in values:
                raise SeriesError(f"{job.label}: no delvto of the {role} device in the {copy.name} copy")
            wanted = copy.sign * shifts[role] if copy.role == role else 0.0
            if abs(values[name] - wanted) > 1e-9 * max(1.0, abs(wanted)):
                raise SeriesError(f"{job.label}: the {role} device of the {copy.name} copy reads delvto {values[name]:.6g} V, expected {wanted:.6g} V")
            delvto[name] = values[name]

    difference = np.abs(currents["injected"] / currents["nominal"] - 1.0)
    if np.any(difference > INJECTED_NOMINAL):
        raise SeriesError(f"{job.label}: the z = 0 injection moves the current by {difference.max():.3g} of the plain copy's")

    impurity = {role: np.array([values[f"impurity_{level}_{role}"] for level in range(levels)])
                for role in ROLES[group] if f"impurity_0_{role}" in values}
    middle = None
    if group == "pair":
        middle = np.array([values.get(f"middle_{level}", math.nan) for level in range(levels)])
        if not np.all(np.isfinite(middle)):
            raise SeriesError(f"{job.label}: no middle-node voltage at every level")
    return Nominal(currents, middle, impurity, delvto)


# propagation

def propagate(currents: dict[str, np.ndarray], labels) -> tuple[dict[str, np.ndarray], np.ndarray]:
    """Each label's share of sigma(ln I), half the difference of ln I between its plus and minus copies, and their quadrature sum."""
    labels = list(labels)
    if not labels:
        raise SeriesError("nothing to propagate")
    shares = {}
    for label in labels:
        pair = []
        for name, _ in SIGNS:
            key = f"{label}_{name}"
            if key not in currents:
                raise SeriesError(f"no {name} run of {label}")
            value = np.asarray(currents[key], dtype=float)
            if not np.all(np.isfinite(value)) or np.any(value <= 0):
                raise SeriesError(f"the {name} run of {label} gives a current that is not a positive number")
            pair.append(value)
        shares[label] = (np.log(pair[0]) - np.log(pair[1])) / 2.0
    total = np.sqrt(sum(share ** 2 for share in shares.values()))
    return shares, total


def sensitivity(share: float, sigma: float) -> float:
    """A device's share of the circuit's sigma of ln I_D over its own relative sigma, or nan where that sigma is below the floor."""
    for name, value in (("share", share), ("sigma", sigma)):
        if value is None or not math.isfinite(value):
            raise SeriesError(f"{name} {value!r} is not a finite number")
    if sigma < 0:
        raise SeriesError(f"relative sigma {sigma:g} is negative")
    return share / sigma if sigma > SENSITIVITY_FLOOR else math.nan


def consistent(ratio: float, limit: float = CONSISTENT) -> bool:
    if ratio is None or not math.isfinite(ratio) or not ratio > 0:
        raise SeriesError(f"ratio {ratio!r} is not a positive number")
    return abs(ratio - 1.0) <= limit


def inside(value: float, low: float, high: float) -> bool:
    for name, number in (("value", value), ("low end", low), ("high end", high)):
        if number is None or not math.isfinite(number):
            raise SeriesError(f"{name} {number!r} is not a finite number")
    if low > high:
        raise SeriesError(f"interval {low:g} to {high:g} runs backwards")
    return low <= value <= high


def ratio_range(values) -> tuple[float, float]:
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise SeriesError("no ratio to take a range of")
    if not np.all(np.isfinite(values)):
        raise SeriesError("a ratio is not finite")
    return float(values.min()), float(values.max())


def furthest_from_one(rows: list[dict], field: str) -> dict:
    """The row whose ratio lies furthest from one, on a log scale so that 0.5 and 2 weigh alike."""
    if not rows:
        raise SeriesError(f"no rows to pick the largest departure of {field} from")
    values = [row.get(field) for row in rows]
    if any(value is None or not math.isfinite(value) or not value > 0 for value in values):
        raise SeriesError(f"{field} is missing or not a positive number in a row")
    return rows[int(np.argmax(np.abs(np.log(values))))]


def _log_sigma(values):
    return float(np.std(values, ddof=1))


def kit_sigma(currents) -> dict[str, float]:
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 2:
        raise SeriesError(f"a kit sigma needs at least two currents, got shape {currents.shape}")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise SeriesError("a kit current is not a positive number")
    logs = np.log(currents)
    low, high = stats.bootstrap(logs, _log_sigma)
    return {"sigma": _log_sigma(logs), "low": low, "high": high, "std_mean": float(np.std(currents, ddof=1) / np.mean(currents)),
            "count": int(currents.size)}


# fitted constants

def constants(fitted: dict, pairings, own: dict[str, dict]) -> dict[str, dict]:
    for section in ("threshold", "impurities", "current_factor"):
        if not isinstance(fitted, dict) or section not in fitted:
            raise SeriesError(f"the device fits hold no {section}")
    impurities = {row["geometry"]: row for row in fitted["impurities"]}
    table = {}
    for pairing in pairings:
        threshold = fitted["threshold"].get(pairing.device, {}).get("extracted", {}).get("a_vt")
        current = fitted["current_factor"]["types"].get(pairing.device, {}).get("b_isq")
        if threshold is None or not threshold > 0:
            raise SeriesError(f"the device fits hold no A_VT for {pairing.device}")
        if current is None or not current >= 0:
            raise SeriesError(f"the device fits hold no B_ISQ for {pairing.device}")
        if pairing.key in impurities and impurities[pairing.key].get("n_oi"):
            row = impurities[pairing.key]
            n_oi = {"n_oi": row["n_oi"], "low": row["low"], "high": row["high"], "source": "device stage"}
        elif pairing.key in own:
            n_oi = own[pairing.key]
        else:
            raise SeriesError(f"no N_oi for {pairing.key}: the device fits hold none and no own fit was made")
        if not n_oi["n_oi"] > 0:
            raise SeriesError(f"N_oi of {pairing.key} is {n_oi['n_oi']}, not positive")
        table[pairing.key] = {"a_vt": float(threshold), "b_isq": float(current), "n_oi": float(n_oi["n_oi"]), "n_oi_low": n_oi["low"],
                              "n_oi_high": n_oi["high"], "n_oi_source": n_oi["source"]}
    return table


def own_impurities(root: Path, pairings, workers: int) -> dict[str, dict]:
    # w/l geometries that the device stage does not sweep get n_oi from their own
    # single-device weak-inversion monte carlo, through the same fit as the device stage
    geometries = [pairing.single for pairing in pairings]
    if not geometries:
        return {}
    measured = flow.measure(root, geometries, WEAK_LEVELS, workers)
    table = {}
    for geometry in geometries:
        entry = measured.parameters[geometry.key]
        points = measured.points
        weak = points[(points.device == geometry.device) & (points.w == geometry.w) & (points.l == geometry.l) & points.reachable
                      & (points.target_level <= fits.WEAK_LEVEL)]
        if weak.empty:
            raise SeriesError(f"{geometry.label}: no reachable weak-inversion point for an own N_oi fit")
        value = fits.fit_impurities(entry["area"], entry["n_star"], weak.sigma_ln)
        low = fits.fit_impurities(entry["area"], entry["n_star"], weak.sigma_ln_low)
        high = fits.fit_impurities(entry["area"], entry["n_star"], weak.sigma_ln_high)
        table[geometry.key] = {"n_oi": value, "low": low, "high": high, "points": int(len(weak)), "seed": geometry.seed,
                               "source": f"own weak-inversion Monte Carlo, {len(weak)} points, seed {geometry.seed}"}
    return table


def device_fits(root: Path, subset: str, workers: int) -> dict:
    geometries, levels = flow.SUBSETS[subset]
    return flow.fit(flow.measure(root, geometries, levels, workers), subset)


# measurement

@dataclass
class Measurement:
    parameters: dict
    points: pd.DataFrame
    devices: pd.DataFrame
    samples: pd.DataFrame
    draws: pd.DataFrame


def _plans(entries: dict, pairings, levels) -> dict:
    plans = {}
    for pairing in pairings:
        for region in REGIONS:
            plans[(pairing, region)] = flow.bias_plan(entries[pairing.long.key], region, levels)
    return plans


def measure(root: Path, pairings, levels, fitted: dict, workers: int = 3) -> Measurement:
    root = Path(root).resolve()
    models = flow.write_models(root)
    geometries = [geometry for pairing in pairings for geometry in (pairing.unit, pairing.long)]
    entries, _ = flow.parameters(root, geometries, models, workers)
    impurities = {row["geometry"] for row in fitted.get("impurities", [])} if isinstance(fitted, dict) else set()
    own = own_impurities(root, [pairing for pairing in pairings if pairing.key not in impurities], workers)
    table = constants(fitted, pairings, own)

    plans = _plans(entries, pairings, levels)
    jobs, keys, settings = [], [], {}
    for pairing in pairings:
        unit, long = entries[pairing.unit.key], entries[pairing.long.key]
        values = table[pairing.key]
        shifts = {"upper": values["a_vt"] / math.sqrt(unit["area"]), "lower": values["a_vt"] / math.sqrt(unit["area"]),
                  "long": values["a_vt"] / math.sqrt(long["area"])}
        for region in REGIONS:
            gates = [row["vg"] for row in plans[(pairing, region)] if row["reachable"]]
            if not gates:
                continue
            for group in GROUPS:
                seed = pairing.unit.seed if group == "pair" else pairing.long.seed
                jobs.append(mc_job(pairing, group, region, gates, models["mismatch"], INSTANCES, seed))
                keys.append((pairing, region, group, "mc"))
                # the weak-inversion fit fixes N_oi / N*^2, so the long device keeps the W/L device's N* beside its N_oi
                parameters = {role: acm_values(long if role == "long" else unit, own_region, unit["n_star"])
                              for role, own_region in device_regions(group, region).items()}
                settings[(pairing, region, group)] = (shifts, parameters)
                jobs.append(nominal_job(pairing, group, region, gates, models["nominal"], shifts, parameters, values["n_oi"], values["b_isq"]))
                keys.append((pairing, region, group, "nominal"))
    results = spice.run(jobs, root, workers=workers, quiet=True)

    read = {}
    for key, job, values in zip(keys, jobs, results):
        pairing, region, group, kind = key
        count = sum(row["reachable"] for row in plans[(pairing, region)])
        if kind == "mc":
            read[key] = read_mc(values, job, group, count, INSTANCES)
        else:
            read[key] = read_nominal(values, job, group, count, settings[(pairing, region, group)][0])

    points, devices, samples, draws = [], [], [], []
    for pairing in pairings:
        draws += draw_rows(pairing, read)
        for region in REGIONS:
            rows, device_rows, sample_rows = region_points(pairing, region, plans[(pairing, region)], entries, table[pairing.key], read, settings)
            points += rows
            devices += device_rows
            samples += sample_rows

    parameters = {
        "geometries": entries,
        "constants": table,
        "pairings": {pairing.key: {"label": pairing.label, "unit": pairing.unit.key, "long": pairing.long.key, "pair_seed": pairing.unit.seed,
                                   "long_seed": pairing.long.seed, "device_regions": {region: {group: device_regions(group, region) for group in GROUPS}
                                                                                      for region in REGIONS}}
                     for pairing in pairings},
        "instances": INSTANCES,
        "consistent": CONSISTENT,
        "decks": [f"decks/{MC_DECK.name}", f"decks/{NOMINAL_DECK.name}"],
        "models": models,
    }
    return Measurement(parameters, pd.DataFrame(points), pd.DataFrame(devices), pd.DataFrame(samples), pd.DataFrame(draws))


def draw_rows(pairing: Pairing, read: dict) -> list[dict]:
    rows = []
    for group in GROUPS:
        found = [read[key][1] for key in read if key[0] == pairing and key[2] == group and key[3] == "mc"]
        if not found:
            continue

        # the same seed in both regions must give the same devices
        first = found[0]
        for other in found[1:]:
            if any(not np.array_equal(first[role], other[role]) for role in ROLES[group]):
                raise SeriesError(f"{MC_DECK.name} {pairing.label} {group}: the regions drew other delvto values from the same seed")
        for role in ROLES[group]:
            geometry = pairing.geometry(role)
            drawn = float(np.std(first[role], ddof=1))
            kit = float(fits.kit_sigma_vt(pairing.device, geometry.w, geometry.l))
            rows.append({"device": pairing.device, "w": pairing.w, "l": pairing.l, "group": group, "role": role, "geometry": geometry.key,
                         "seed": pairing.unit.seed if group == "pair" else pairing.long.seed, "instances": int(first[role].size),
                         "drawn": drawn, "kit": kit, "drawn_over_kit": drawn / kit})
    return rows


def record_unreached(pairing: Pairing, region: str, row: dict) -> dict:
    return {"device": pairing.device, "w": pairing.w, "l": pairing.l, "long_l": pairing.long.l, "region": region, "vds": REGIONS[region],
            "target_level": row["target_level"], "vg": row["vg"], "reachable": False,
            "reason": f"gate voltage {row['vg']:.4f} V lies above the {SUPPLY:g} V supply"}


def region_points(pairing: Pairing, region: str, plan: list[dict], entries: dict, values: dict, read: dict, settings: dict):
    drain = REGIONS[region]
    long = entries[pairing.long.key]
    reachable = [row["target_level"] for row in plan if row["reachable"]]
    points, devices, samples = [], [], []
    if not reachable:
        return [record_unreached(pairing, region, row) for row in plan], devices, samples

    # shares of every level at once
    pair, single = read[(pairing, region, "pair", "nominal")], read[(pairing, region, "long", "nominal")]
    labels = {group: [f"{role}_{term}" for role in ROLES[group] for term in TERMS] for group in GROUPS}
    b_pair_shares, b_pair = propagate(pair.currents, ROLES["pair"])
    b_long_shares, b_long = propagate(single.currents, ROLES["long"])
    c_pair_shares, c_pair = propagate(pair.currents, labels["pair"])
    c_long_shares, c_long = propagate(single.currents, labels["long"])

    for row in plan:
        if not row["reachable"]:
            points.append(record_unreached(pairing, region, row))
            continue
        record = {"device": pairing.device, "w": pairing.w, "l": pairing.l, "long_l": pairing.long.l, "region": region, "vds": drain,
                  "target_level": row["target_level"], "vg": row["vg"], "reachable": True}
        index = reachable.index(row["target_level"])
        gate = row["vg"]

        # kit monte carlo
        for group in GROUPS:
            currents, drawn = read[(pairing, region, group, "mc")]
            found = kit_sigma(currents[index])
            record |= {f"kit_{group}": found["sigma"], f"kit_{group}_low": found["low"], f"kit_{group}_high": found["high"],
                       f"kit_{group}_std_mean": found["std_mean"], f"kit_{group}_count": found["count"]}
            seed = pairing.unit.seed if group == "pair" else pairing.long.seed
            samples += [{"device": pairing.device, "w": pairing.w, "l": pairing.l, "group": group, "region": region, "target_level": row["target_level"],
                         "vg": gate, "vds": drain, "instance": k, "seed": seed, "current": float(value)}
                        | {f"delvto_{role}": float(drawn[role][k - 1]) for role in ROLES[group]}
                        for k, value in enumerate(currents[index], start=1)]
        record["kit_ratio"] = record["kit_pair"] / record["kit_long"]

        # nominal currents and levels
        pair_current, long_current = float(pair.currents["nominal"][index]), float(single.currents["nominal"][index])
        middle = float(pair.middle[index])
        own = long["regions"][region]
        pair_forward, pair_reverse = extract.measured_levels(pair_current, drain, own["vt0"], own["slope"], own["specific_current"], long["phi_t"])
        long_forward, long_reverse = extract.measured_levels(long_current, drain, own["vt0"], own["slope"], own["specific_current"], long["phi_t"])
        record |= {"pair_current": pair_current, "long_current": long_current, "current_ratio": pair_current / long_current, "middle": middle,
                   "pair_forward": pair_forward, "pair_reverse": pair_reverse, "long_forward": long_forward, "long_reverse": long_reverse}

        # methods b and c
        record |= {"b_pair": float(b_pair[index]), "b_long": float(b_long[index]), "b_ratio": float(b_pair[index] / b_long[index])}
        long_parameters = settings[(pairing, region, "long")][1]["long"]
        forward, reverse = acm.inversion_levels(gate, 0.0, drain, long_parameters["vt0"], long_parameters["slope"], long_parameters["phi_t"])
        impurity, current = injection.relative_sigma(forward, reverse, pairing.w, pairing.long.l, values["n_oi"], long_parameters["n_star"], values["b_isq"])
        equation = math.hypot(float(impurity), float(current))
        record |= {"c_pair": float(c_pair[index]), "c_long": float(c_long[index]), "c_long_equation": equation,
                   "c_ratio": float(c_pair[index] / c_long[index]), "c_ratio_equation": float(c_pair[index] / equation)}

        for method in ("b", "c"):
            record[f"{method}_consistent"] = consistent(record[f"{method}_ratio"])
            for group in GROUPS:
                record[f"{method}_{group}_inside"] = inside(record[f"{method}_{group}"], record[f"kit_{group}_low"], record[f"kit_{group}_high"])
            record[f"{method}_follows"] = record[f"{method}_pair_inside"] and record[f"{method}_long_inside"]

        # each device's levels, eq. 6 and shares
        forward_levels = {}
        shares = {"pair": (pair, b_pair_shares, c_pair_shares), "long": (single, b_long_shares, c_long_shares)}
        for group in GROUPS:
            nominal, threshold_shares, injection_shares = shares[group]
            shifts, parameters = settings[(pairing, region, group)]
            for role in ROLES[group]:
                acm_parameters = parameters[role]
                source, top = {"upper": (middle, drain), "lower": (0.0, middle), "long": (0.0, drain)}[role]
                forward, reverse = acm.inversion_levels(gate, source, top, acm_parameters["vt0"], acm_parameters["slope"], acm_parameters["phi_t"])
                geometry = pairing.geometry(role)
                impurity, current = injection.relative_sigma(forward, reverse, geometry.w, geometry.l, values["n_oi"], acm_parameters["n_star"], values["b_isq"])
                simulated = nominal.impurity.get(role)
                device = {"device": pairing.device, "w": pairing.w, "l": pairing.l, "region": region, "target_level": row["target_level"], "vg": gate,
                          "group": group, "role": role, "geometry": geometry.key, "acm_region": device_regions(group, region)[role],
                          "source": source, "drain": top, "level_forward": float(forward), "level_reverse": float(reverse),
                          "sigma_vt": shifts[role], "b_share": float(threshold_shares[role][index]),
                          "s_impurity": float(impurity), "s_current": float(current),
                          "s_impurity_simulated": float(simulated[index]) if simulated is not None else math.nan}
                for term, s in (("impurity", float(impurity)), ("current", float(current))):
                    share = float(injection_shares[f"{role}_{term}"][index])
                    device[f"c_share_{term}"] = share
                    device[f"c_sensitivity_{term}"] = sensitivity(share, s)
                devices.append(device)
                forward_levels[role] = float(forward)

        # two geometries whose parameters describe one channel give the lower device the long device's i_f
        record["level_ratio"] = forward_levels["lower"] / forward_levels["long"]
        points.append(record)
    return points, devices, samples


# files

def write(folder: Path, measured: Measurement) -> dict[str, Path]:
    folder.mkdir(parents=True, exist_ok=True)
    paths = {name: folder / name for name in ("parameters.json", "points.csv", "devices.csv", "mc.csv", "draws.csv")}
    paths["parameters.json"].write_text(json.dumps(fits._clean(measured.parameters), indent=1) + "\n")
    measured.points.to_csv(paths["points.csv"], index=False)
    measured.devices.to_csv(paths["devices.csv"], index=False)
    measured.samples.to_csv(paths["mc.csv"], index=False)
    measured.draws.to_csv(paths["draws.csv"], index=False)
    return paths


# report

DPI = 100
METHODS = {"b": "method b", "c": "method c"}
COLOURS = {"kit": "black", "b": "tab:blue", "c": "tab:red", "current": "tab:grey"}
STYLES = {"linear": "-", "saturation": "--"}
POINT_FIELDS = ("device", "w", "l", "long_l", "region", "vds", "target_level", "vg", "reachable")
MEASURED_FIELDS = ("kit_pair", "kit_pair_low", "kit_pair_high", "kit_pair_std_mean", "kit_long", "kit_long_low", "kit_long_high", "kit_long_std_mean",
                   "kit_ratio", "pair_current", "long_current", "current_ratio", "middle", "pair_forward", "pair_reverse",
                   "b_pair", "b_long", "b_ratio", "c_pair", "c_long", "c_long_equation", "c_ratio", "c_ratio_equation", "level_ratio")
FLAGS = ("b_consistent", "b_follows", "b_pair_inside", "b_long_inside", "c_consistent", "c_follows", "c_pair_inside", "c_long_inside")


def _table(header: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(header) + " |", "| " + " | ".join("---" for _ in header) + " |"] + ["| " + " | ".join(row) + " |" for row in rows]


def _name(row) -> str:
    return f"{row['device']} {row['w']:g}/{row['l']:g} pair against {row['w']:g}/{row['long_l']:g}"


def _yes(flag) -> str:
    return "yes" if flag else "no"


def check_points(points: pd.DataFrame) -> pd.DataFrame:
    if not isinstance(points, pd.DataFrame) or points.empty:
        raise SeriesError("the series points are missing or empty")
    missing = [field for field in POINT_FIELDS if field not in points.columns]
    if missing:
        raise SeriesError(f"the series points lack {', '.join(missing)}")
    points = points.copy()
    if points.reachable.isna().any() or not points.reachable.isin([True, False]).all():
        raise SeriesError("reachable must be true or false in every point")
    points["reachable"] = points.reachable.astype(bool)
    points["name"] = [_name(row) for _, row in points.iterrows()]
    duplicated = points.duplicated(["name", "region", "target_level"])
    if duplicated.any():
        row = points[duplicated].iloc[0]
        raise SeriesError(f"{row['name']} {row['region']} level {row['target_level']:g} appears twice")
    reached = points[points.reachable]
    if reached.empty:
        raise SeriesError("no series point was reachable")
    missing = [field for field in MEASURED_FIELDS + FLAGS if field not in points.columns]
    if missing:
        raise SeriesError(f"the series points lack {', '.join(missing)}")
    for field in MEASURED_FIELDS:
        values = pd.to_numeric(reached[field], errors="coerce").to_numpy(dtype=float)
        if not np.all(np.isfinite(values)):
            raise SeriesError(f"{field} is not a finite number at every reachable point")
    unreached = points[~points.reachable]
    if not unreached.empty and ("reason" not in points.columns or unreached.reason.isna().any()):
        raise SeriesError("an unreachable point carries no reason")
    return points


def summary(points: pd.DataFrame) -> list[dict]:
    points = check_points(points)
    rows = []
    for (name, region), group in points[points.reachable].groupby(["name", "region"], sort=False):
        row = {"device": group.device.iloc[0], "name": name, "region": region, "points": int(len(group)),
               "levels": [float(level) for level in group.target_level]}
        for field in ("kit_ratio", "current_ratio", "b_ratio", "c_ratio", "c_ratio_equation", "level_ratio"):
            row[field] = ratio_range(group[field])
        for method in METHODS:
            row[f"{method}_consistent"] = int(group[f"{method}_consistent"].astype(bool).sum())
            row[f"{method}_follows"] = int(group[f"{method}_follows"].astype(bool).sum())
            pick = furthest_from_one(group.to_dict("records"), f"{method}_ratio")
            row[f"{method}_furthest"] = (float(pick["target_level"]), float(pick[f"{method}_ratio"]))
        rows.append(row)
    return rows


def _levels(values) -> str:
    return ", ".join(f"{value:g}" for value in values)


def statements(points: pd.DataFrame, method: str) -> list[str]:
    points = check_points(points)
    reached = points[points.reachable]
    title = METHODS[method]
    lines = []
    for field, what in ((f"{method}_consistent", "is consistent"), (f"{method}_follows", "follows the kit Monte Carlo")):
        chosen = reached[reached[field].astype(bool)]
        if chosen.empty:
            lines.append(f"{title.capitalize()} {what} at no point.")
            continue
        places = [f"{name}, {region}, at level {_levels(group.target_level)}" for (name, region), group in chosen.groupby(["name", "region"], sort=False)]
        lines.append(f"{title.capitalize()} {what} at {len(chosen)} of {len(reached)} points: " + "; ".join(places) + ".")
    return lines


def weak_pair(w: float, l: float, n_oi: float, n_star: float, b_isq: float) -> float:
    """Eq. 5a with the B_ISQ term for a pair of W/L devices, each through a sensitivity of one half, w and l in um."""
    for name, value in (("w", w), ("l", l), ("N_oi", n_oi), ("N*", n_star)):
        if value is None or not math.isfinite(value) or not value > 0:
            raise SeriesError(f"{name} must be a positive number, got {value!r}")
    if b_isq is None or not math.isfinite(b_isq) or b_isq < 0:
        raise SeriesError(f"B_ISQ must be zero or above, got {b_isq!r}")
    area = w * l * 1e-12
    return math.sqrt(2.0 * 0.25 * (n_oi / n_star ** 2 + b_isq ** 2) / area)


def hand_checks(points: pd.DataFrame, devices: pd.DataFrame, fitted_constants: dict, geometries: dict) -> list[dict]:
    rows = []
    reached = points[points.reachable & (points.region == "linear")]
    for name, group in reached.groupby("name", sort=False):
        row = group.sort_values("target_level").iloc[0]
        key = fits.geometry_key(row["device"], row["w"], row["l"])
        values, entry = fitted_constants[key], geometries[key]
        hand = weak_pair(row["w"], row["l"], values["n_oi"], entry["n_star"], values["b_isq"])
        own = devices[(devices.device == row["device"]) & (devices.w == row["w"]) & (devices.l == row["l"]) & (devices.region == "linear")
                      & (devices.target_level == row["target_level"]) & (devices.group == "pair")]
        if len(own) != len(ROLES["pair"]):
            raise SeriesError(f"{name}: no device rows at linear level {row['target_level']:g}")
        rows.append({"name": name, "target_level": float(row["target_level"]), "level_forward": float(own.level_forward.max()), "hand": hand,
                     "c_pair": float(row["c_pair"]), "ratio": float(row["c_pair"]) / hand})
    return rows


def _minor_label(value: float, _) -> str:
    leading = round(value / 10 ** math.floor(math.log10(value)), 6)
    return f"{value:g}" if leading in (2.0, 5.0) else ""


def plot(points: pd.DataFrame, path: Path) -> None:

    points = check_points(points)
    names = list(dict.fromkeys(points.name))
    columns = min(len(names), 2)
    rows = math.ceil(len(names) / columns)
    figure = Figure(figsize=(4.6 * columns, 3.3 * rows))
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, columns, squeeze=False)
    for axis in axes.flat[len(names):]:
        axis.set_visible(False)
    for axis, name in zip(axes.flat, names):
        axis.axhspan(1 - CONSISTENT, 1 + CONSISTENT, color="tab:green", alpha=0.25, linewidth=0)
        for region, style in STYLES.items():
            group = points[(points.name == name) & (points.region == region) & points.reachable].sort_values("target_level")
            if group.empty:
                continue
            for field, colour, label in (("kit_ratio", "kit", "kit Monte Carlo"), ("b_ratio", "b", "method b"), ("c_ratio", "c", "method c"),
                                         ("current_ratio", "current", "nominal current")):
                axis.plot(group.target_level, group[field], style, marker="o", markersize=3, color=COLOURS[colour], label=f"{label}, {region}")
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        axis.yaxis.set_minor_formatter(FuncFormatter(_minor_label))
        axis.set_title(name, fontsize=8)
        axis.set_xlabel("target inversion level of the pair", fontsize=8)
        axis.set_ylabel("pair over long device", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", alpha=0.3)
    axes.flat[0].legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def _parameter_rows(measured: Measurement) -> list[list[str]]:
    rows = []
    for key, pairing in measured.parameters["pairings"].items():
        for role, geometry in (("W/L", pairing["unit"]), ("W/2L", pairing["long"])):
            entry = measured.parameters["geometries"][geometry]
            rows.append([geometry, role] + [f"{entry['regions'][region][field]:{spec}}" for region in REGIONS
                                            for field, spec in (("vt0", ".4f"), ("slope", ".3f"), ("specific_current", ".3e"))]
                        + [f"{entry['n_star']:.4e}"])
    return rows


def _constant_rows(measured: Measurement) -> list[list[str]]:
    rows = []
    for key, values in measured.parameters["constants"].items():
        pairing = measured.parameters["pairings"][key]
        unit, long = (measured.parameters["geometries"][pairing[name]] for name in ("unit", "long"))
        rows.append([key, f"{values['a_vt'] * 1e9:.2f}", f"{values['a_vt'] / math.sqrt(unit['area']) * 1e3:.2f}",
                     f"{values['a_vt'] / math.sqrt(long['area']) * 1e3:.2f}", f"{values['n_oi'] * 1e-4:.3e}",
                     f"{values['n_oi_low'] * 1e-4:.3e} to {values['n_oi_high'] * 1e-4:.3e}", values["n_oi_source"], f"{values['b_isq'] * 1e8:.3f}",
                     f"{long['n_star'] / unit['n_star']:.3f}"])
    return rows


def _kit_rows(points: pd.DataFrame) -> list[list[str]]:
    rows = []
    for _, row in points.iterrows():
        head = [row["name"], row["region"], f"{row['target_level']:g}", f"{row['vg']:.4f}"]
        if not row["reachable"]:
            rows.append(head + [f"not run ({row['reason']})"] + ["not run"] * 10)
            continue
        rows.append(head + [f"{row['pair_forward']:.4g}", f"{row['middle'] * 1e3:.2f}",
                            f"{100 * row['kit_pair']:.2f} ({100 * row['kit_pair_low']:.2f} to {100 * row['kit_pair_high']:.2f})", f"{100 * row['kit_pair_std_mean']:.2f}",
                            f"{100 * row['kit_long']:.2f} ({100 * row['kit_long_low']:.2f} to {100 * row['kit_long_high']:.2f})", f"{100 * row['kit_long_std_mean']:.2f}",
                            f"{row['kit_ratio']:.3f}", f"{row['pair_current']:.4e}", f"{row['long_current']:.4e}", f"{row['current_ratio']:.3f}"])
    return rows


def _method_rows(points: pd.DataFrame) -> list[list[str]]:
    rows = []
    for _, row in points.iterrows():
        head = [row["name"], row["region"], f"{row['target_level']:g}"]
        if not row["reachable"]:
            rows.append(head + [f"not run ({row['reason']})"] + ["not run"] * 12)
            continue
        rows.append(head + [f"{100 * row['b_pair']:.2f}", f"{100 * row['b_long']:.2f}", f"{row['b_ratio']:.3f}", _yes(row["b_consistent"]),
                            f"{_yes(row['b_pair_inside'])}, {_yes(row['b_long_inside'])}",
                            f"{100 * row['c_pair']:.2f}", f"{100 * row['c_long']:.2f}", f"{100 * row['c_long_equation']:.2f}", f"{row['c_ratio']:.3f}",
                            f"{row['c_ratio_equation']:.3f}", _yes(row["c_consistent"]), f"{_yes(row['c_pair_inside'])}, {_yes(row['c_long_inside'])}",
                            f"{row['level_ratio']:.3g}"])
    return rows


def _device_rows(devices: pd.DataFrame) -> list[list[str]]:
    rows = []
    for _, row in devices.iterrows():
        rows.append([f"{row['device']} {row['w']:g}/{row['l']:g}", row["region"], f"{row['target_level']:g}", row["role"], row["acm_region"],
                     f"{row['level_forward']:.4g}", f"{row['level_reverse']:.4g}", f"{100 * row['s_impurity']:.2f}", f"{100 * row['s_current']:.2f}",
                     f"{row['c_sensitivity_impurity']:.3f}",
                     f"{row['c_sensitivity_current']:.3f}" if math.isfinite(row["c_sensitivity_current"]) else f"none, s below {100 * SENSITIVITY_FLOOR:g} %",
                     f"{row['b_share'] / row['sigma_vt'] * 1e-3:.3f}"])
    return rows


def write_report(root, measured: Measurement, out, run_name: str) -> str:
    if not isinstance(run_name, str) or not run_name.strip():
        raise SeriesError("the report needs the name of the run that made it")
    root, out = Path(root), Path(out)
    points = check_points(measured.points)
    if measured.devices.empty or measured.draws.empty:
        raise SeriesError("the series measurement holds no device rows or no delvto draws")
    rows = summary(points)
    checks = hand_checks(points, measured.devices, measured.parameters["constants"], measured.parameters["geometries"])
    try:
        shown = out.resolve().relative_to(root.resolve())
    except ValueError:
        shown = out
    image = out.with_suffix(".png")

    lines = [
        "# Series consistency of the mismatch models",
        "",
        f"Written by `{run_name}` into `{shown}`.",
        "",
        "Two equal devices in series, each W/L with the middle node internal to the pair, are compared with one device of the same width at "
        "double length, W/2L. \"MOSFET Mismatch Modeling: A New Approach\" states in its section on the mismatch model for drain current and in its "
        "closing section that its model is consistent for the series association of devices, and this test measures whether methods b and c are. "
        "Both circuits get the same gate and drain voltages with source and bulk at 0 V (a pfet takes negative gate and drain voltages), at "
        f"|V_DS| = {REGIONS['linear'] * 1e3:g} mV and {REGIONS['saturation']:g} V. The gate voltage of each target level is the one that gives the pair "
        "that forward level by Eq. 1 with the ACM parameters of the W/2L device in that region, because the W/2L device is the pair's effective device. "
        f"A gate voltage above the {SUPPLY:g} V supply is not run and is listed.",
        "",
        f"The kit Monte Carlo holds {INSTANCES} pairs in one deck and {INSTANCES} long devices in another, each with its own fixed seed, and every "
        "level of a region is run in the same deck, so each level sees the same draws. The sigma of ln I_D carries a 95 % bootstrap interval and "
        "std/mean is given beside it. Method b gives each device of the pair sigma_VT = A_VT / sqrt(W L), with the A_VT of its device type fitted by the "
        "device stage to the threshold shifts extracted from the drain current, and the long device A_VT / sqrt(2 W L). Each device's share is half "
        "the change of ln I_D between nominal runs with its delvto at plus and minus sigma_VT, and the shares are added in quadrature. Method c "
        "injects beside each device a current that scales its drain current by exp(z s), where s is the relative sigma of Eq. 6 computed in the "
        "simulator from the device's own node voltages, so that each device of the pair sees its own i_f and i_r at the middle node. The N_oi and "
        "B_ISQ terms are run at z = +1 and -1 one device at a time and added in quadrature. The long device gets Eq. 6 through the same injection "
        "and, as a second figure, evaluated directly at its own i_f and i_r.",
        "",
        "Method c's devices take N_oi of the W/L geometry, the long device too, because Eq. 6 carries the area law in its 1/(W L). The "
        "weak-inversion fit fixes only N_oi / N*^2, so the long device also keeps N* of the W/L device. With its own N* instead, method c's "
        "weak-inversion ratio would move by the ratio of the two N* values, which the constants table gives. The device whose drain is the pair's drain, and the long device, take the ACM parameters of the region under test, "
        "and the lower device of the pair takes the linear-region parameters, because its drain is the middle node and never sees the 1.8 V "
        "drain. B_ISQ is the fitted value of the device type.",
        "",
        f"A method is consistent at a point when its pair over long-device ratio lies within {100 * CONSISTENT:g} % of 1. It follows the kit Monte "
        "Carlo at a point when both its pair and its long-device sigma lie inside the kit's 95 % intervals. BSIM's short-channel terms see two short "
        "devices in the pair and one long device, so the kit's nominal currents of the two circuits differ, and their ratio is given beside the "
        "sigma ratios so that a model's inconsistency is not confused with it. The kit's own delvto draw does not follow the area law for the nfet, "
        "whose width and length factors are listed with the draws. The last column of the summary is the lower device's i_f over the long "
        "device's, both from Eq. 1 with their own parameters at the same gate voltage. ACM parameters that describe one channel in both "
        "geometries give 1 there, and where they do not, method c's two circuits are not biased alike in the model's own terms.",
        "",
        "## Summary",
        "",
    ]
    summary_rows = []
    for row in rows:
        summary_rows.append([row["device"], row["name"], row["region"], str(row["points"]),
                             f"{row['kit_ratio'][0]:.3f} to {row['kit_ratio'][1]:.3f}", f"{row['current_ratio'][0]:.3f} to {row['current_ratio'][1]:.3f}",
                             f"{row['b_ratio'][0]:.3f} to {row['b_ratio'][1]:.3f}", f"{row['b_consistent']} of {row['points']}", f"{row['b_follows']} of {row['points']}",
                             f"{row['c_ratio'][0]:.3f} to {row['c_ratio'][1]:.3f}", f"{row['c_ratio_equation'][0]:.3f} to {row['c_ratio_equation'][1]:.3f}",
                             f"{row['c_consistent']} of {row['points']}", f"{row['c_follows']} of {row['points']}",
                             f"{row['level_ratio'][0]:.3g} to {row['level_ratio'][1]:.3g}"])
    lines += _table(["device type", "circuits", "region", "points", "kit sigma ratio", "kit nominal current ratio", "method b ratio", "b consistent",
                     "b follows the kit", "method c ratio", "method c ratio against Eq. 6", "c consistent", "c follows the kit",
                     "lower i_f over long i_f"], summary_rows)
    lines += [""]
    for method in METHODS:
        lines += statements(points, method)
        lines += [""]
    for row in rows:
        lines.append(f"At {row['name']}, {row['region']}, method b departs furthest from consistency at level {row['b_furthest'][0]:g} "
                     f"(ratio {row['b_furthest'][1]:.3f}) and method c at level {row['c_furthest'][0]:g} (ratio {row['c_furthest'][1]:.3f}).")
    lines += ["", f"![pair over long device against inversion level]({image.name})", "",
              "The shaded band is the 1 % consistency limit, on a log scale of the ratio. Solid lines are the linear region and dashed lines saturation.", ""]

    lines += ["## Weak-inversion hand check", "",
              "A pair of Eq. 5a devices adds each device's sigma through a sensitivity of one half, so sigma_pair^2 = 2 (1/2)^2 (N_oi/N*^2 + B_ISQ^2)/(W L), "
              "which is the long device's (N_oi/N*^2 + B_ISQ^2)/(2 W L). Method c's pair at the lowest reachable linear-region level is held to it here, "
              "with N* of the W/L device. Eq. 5a holds only where the devices' i_f is well below one, which the third column shows.", ""]
    lines += _table(["circuits", "target level", "larger i_f of the two devices", "hand (%)", "method c pair (%)", "method c over hand"],
                    [[row["name"], f"{row['target_level']:g}", f"{row['level_forward']:.3g}", f"{100 * row['hand']:.2f}", f"{100 * row['c_pair']:.2f}",
                      f"{row['ratio']:.3f}"] for row in checks])

    lines += ["", "## Parameters", "",
              "ACM parameters of each geometry, extracted from its own nominal sweeps in each region as the device stage does. The kit's pfet shows "
              "two humps of gm/I_D below moderate inversion and the extraction takes the last local maximum, so two pfet geometries, or two regions "
              "of one, can take their slope factor from different humps (n near 1.4 against n above 2).", ""]
    lines += _table(["geometry", "role", "linear V_T0 (V)", "linear n", "linear I_S (A)", "saturation V_T0 (V)", "saturation n", "saturation I_S (A)",
                     "N* (m^-2)"], _parameter_rows(measured))
    lines += ["", "Fitted constants. sigma_VT is method b's. The last column is the factor by which method c's weak-inversion ratio would move "
              "if the long device took its own N*.", ""]
    lines += _table(["W/L geometry", "A_VT (mV um)", "sigma_VT of W/L (mV)", "sigma_VT of W/2L (mV)", "N_oi (cm^-2)", "95 % interval (cm^-2)", "N_oi from",
                     "B_ISQ (% um)", "N* of W/2L over N* of W/L"], _constant_rows(measured))
    lines += ["", "The kit's delvto draws of the Monte Carlo against the kit expression (3.356 mV um / sqrt(W L) times the width and length factors for "
              "the nfet, 5.856 mV um / sqrt(W L) for the pfet):", ""]
    lines += _table(["circuits", "device", "geometry", "seed", "instances", "drawn sigma (mV)", "kit expression (mV)", "drawn over kit"],
                    [[f"{row['device']} {row['w']:g}/{row['l']:g}", row["role"], row["geometry"], str(row["seed"]), str(row["instances"]),
                      f"{row['drawn'] * 1e3:.2f}", f"{row['kit'] * 1e3:.2f}", f"{row['drawn_over_kit']:.3f}"] for _, row in measured.draws.iterrows()])

    lines += ["", "## Kit Monte Carlo and nominal currents", "",
              "Sigma is the standard deviation of ln I_D over the instances, in percent, with its 95 % bootstrap interval. The pair's i_f is read back from "
              "its nominal current with the W/2L parameters, and V_mid is the nominal middle-node voltage (magnitude).", ""]
    lines += _table(["circuits", "region", "target level", "V_G (V)", "pair i_f", "V_mid (mV)", "pair sigma (%)", "pair std/mean (%)", "long sigma (%)",
                     "long std/mean (%)", "pair over long", "pair I_D (A)", "long I_D (A)", "pair I_D over long I_D"], _kit_rows(points))
    lines += ["", "## Methods b and c", "",
              "The ratio is the pair's sigma over the long device's, and \"inside\" says whether the pair's and the long device's figures lie inside the kit's "
              "intervals. Method c's ratio uses the long device through the injection, and the ratio against Eq. 6 uses Eq. 6 at W/2L evaluated directly.", ""]
    lines += _table(["circuits", "region", "target level", "b pair (%)", "b long (%)", "b ratio", "b consistent", "b inside (pair, long)", "c pair (%)",
                     "c long (%)", "Eq. 6 long (%)", "c ratio", "c ratio against Eq. 6", "c consistent", "c inside (pair, long)", "lower i_f over long i_f"],
                    _method_rows(points))
    lines += ["", "## Devices of method c", "",
              "Each device's i_f and i_r follow from the nominal middle-node voltage with the ACM parameters named in the fifth column, and s is Eq. 6's "
              "relative sigma of each term. The sensitivity is the device's share of the pair's sigma of ln I_D over its own s, which is one half for two "
              "equal devices that obey the ACM model. The last column is method b's share over sigma_VT, d ln I_D / d V_T in 1/mV.", ""]
    lines += _table(["circuits", "region", "target level", "device", "parameters", "i_f", "i_r", "s of N_oi (%)", "s of B_ISQ (%)", "sensitivity, N_oi",
                     "sensitivity, B_ISQ", "method b, d ln I_D / d V_T (1/mV)"], _device_rows(measured.devices))

    lines += ["", "## Points not run", ""]
    unreached = points[~points.reachable]
    if unreached.empty:
        lines.append("Every level of the sweep was reached.")
    else:
        lines += [f"- {row['name']}, {row['region']}, target level {row['target_level']:g}: {row['reason']}" for _, row in unreached.iterrows()]

    out.parent.mkdir(parents=True, exist_ok=True)
    plot(points, image)
    text = "\n".join(lines) + "\n"
    out.write_text(text)
    return text


def run(root, subset: str = "full", workers: int = 3, fitted: dict | None = None, out=None, run_name: str | None = None) -> dict:
    if subset not in SUBSETS:
        raise SeriesError(f"subset {subset!r} is not one of {', '.join(SUBSETS)}")
    root = Path(root).resolve()
    pairings, levels = SUBSETS[subset]
    if fitted is None:
        fitted = device_fits(root, subset, workers)
    measured = measure(root, pairings, levels, fitted, workers)
    paths = write(output_folder(root, subset), measured)
    if out is None:
        out = root / "reports" / "series.md" if subset == "full" else output_folder(root, subset) / "series.md"
    text = write_report(root, measured, root / out, run_name or f"python -m odspreadbench.device.series --subset {subset}")
    return {"paths": paths, "measured": measured, "report": text, "out": root / out}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m odspreadbench.device.series")
    parser.add_argument("--root", default=".")
    parser.add_argument("--subset", choices=sorted(SUBSETS), default="full")
    parser.add_argument("--out", help="report path; reports/series.md for the full subset, build/ci/device/series/series.md for ci")
    arguments = parser.parse_args(argv)
    started = time.time()
    root = Path(arguments.root).resolve()
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True, check=False).stdout.strip() or "unknown"
    shown = " ".join(sys.argv[1:] if argv is None else argv)
    command = f"python -m odspreadbench.device.series {shown} on commit {commit.replace('-dirty', ' with uncommitted changes')}"
    outcome = run(root, arguments.subset, spice.default_workers(), out=arguments.out, run_name=command)
    for path in outcome["paths"].values():
        print(f"wrote {path.relative_to(root)}")
    print(f"wrote {outcome['out'].relative_to(root)} and {outcome['out'].with_suffix('.png').relative_to(root)}")
    print(f"series stage, {arguments.subset} subset, in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
