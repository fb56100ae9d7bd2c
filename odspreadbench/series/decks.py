import math
from dataclasses import dataclass
from string import Template

import numpy as np

from .. import spice
from ..device import sweeps
from ..device.sweeps import REGIONS, TEMPERATURE, Geometry
from ..methods import injection
from .rules import SeriesError, central_slope, step_error

MC_DECK = sweeps.DECKS / "series_mc.sp"
NOMINAL_DECK = sweeps.DECKS / "series_nominal.sp"

# the pair over long ratio of two independent sets carries about +-1.96/sqrt(N) of itself at 95 %,
# so this count puts the kit ratio's interval near +-6 %
INSTANCES = 1000

# ngspice's time grows with the square of the instances in one deck (11 s for 200 pairs,
# 204 s for 800), so the Monte Carlo is split into decks of this many, each with its own seed
CHUNK = 200
GROUPS = ("pair", "long")
ROLES = {"pair": ("upper", "lower"), "long": ("long",)}
TERMS = ("impurity", "current")
SIGNS = (("plus", 1), ("minus", -1))

# method b's threshold copies sit at +-h with h a twentieth of sigma_VT, because a step of sigma_VT
# itself carried 2.3 to 2.8 % of error in the slope at the short nfet and h^2 shrinks that by 400
STEP_SHARE = 0.05
STEPS = (("plus", 1), ("minus", -1))
STEP_ERROR = 1e-3

# the copies at +-2h that measure the step error run in a deck of their own: beside the injected
# copies they moved the z = 0 copy's weakest current by 2.6e-9 of itself
TWICE = (("plus_twice", 2), ("minus_twice", -2))

# a z = 0 injection leaves the plain instance and a zero-volt sense, so its current must match
# the plain copy's to 1e-9 of itself, or to the decks' abstol where that is larger: at 0.27 nA the
# two copies of a full run differed by 8.6e-19 A whatever the solver tolerances
INJECTED_NOMINAL = 1e-9
SOLVER_ABSTOL = 1e-16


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


@dataclass(frozen=True)
class Copy:
    name: str
    method: str
    role: str | None = None
    term: str | None = None
    sign: int = 0


def copies(group: str, twice: bool = False) -> list[Copy]:
    if group not in GROUPS:
        raise SeriesError(f"group {group!r} is not one of {', '.join(GROUPS)}")
    listed = [Copy("nominal", "nominal")]
    for role in ROLES[group]:
        listed += [Copy(f"{role}_{name}", "threshold", role, None, sign) for name, sign in (TWICE if twice else STEPS)]
    if twice:
        return listed
    listed.append(Copy("injected", "injection"))
    for role in ROLES[group]:
        for term in TERMS:
            listed += [Copy(f"{role}_{term}_{name}", "injection", role, term, sign) for name, sign in SIGNS]
    return listed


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

def chunks(seed: int, instances: int = INSTANCES) -> list[tuple[int, int]]:
    """Seed and instance count of each Monte Carlo deck of one circuit."""
    if isinstance(instances, bool) or not isinstance(instances, int) or instances < 1:
        raise SeriesError(f"instances must be a whole number of at least 1, got {instances!r}")
    sizes = [CHUNK] * (instances // CHUNK) + ([instances % CHUNK] if instances % CHUNK else [])
    return [(seed * 1000 + index, size) for index, size in enumerate(sizes)]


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


def nominal_job(pairing: Pairing, group: str, region: str, gates: list[float], models: str, steps: dict[str, float],
                acm_parameters: dict[str, dict], n_oi: float, b_isq: float, twice: bool = False, static: str | None = None) -> spice.Job:
    """Operating points of every copy of a group; static names the static models that an injected copy needs."""
    _region(region)
    if group not in GROUPS:
        raise SeriesError(f"group {group!r} is not one of {', '.join(GROUPS)}")
    if not gates:
        raise SeriesError(f"{NOMINAL_DECK.name} {pairing.label} {group} {region}: no gate voltage to run")
    for role in ROLES[group]:
        if role not in steps or not steps[role] > 0:
            raise SeriesError(f"{NOMINAL_DECK.name} {pairing.label} {group}: no positive threshold step for the {role} device")
        if role not in acm_parameters:
            raise SeriesError(f"{NOMINAL_DECK.name} {pairing.label} {group}: no ACM parameters for the {role} device")
    if static is None:
        raise SeriesError(f"{NOMINAL_DECK.name} {pairing.label} {group}: no static models for the injected copies")
    sign = pairing.polarity

    circuits, altered, runs, expect = [], [], [], []
    listed = copies(group, twice)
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
            altered.append(f"alter {delvto_path(pairing, copy.role, index)} = {copy.sign * steps[copy.role]:.9g}")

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
        static=f"$ROOT/{static}",
        temp=f"{TEMPERATURE:g}",
        drain=f"{sign * REGIONS[region]:g}",
        circuits="\n".join(circuits),
        shifts="\n".join(altered),
        runs="\n".join(runs),
    )
    label = f"{NOMINAL_DECK.name} {pairing.label} {group} {region}" + (" at twice the threshold step" if twice else "")
    return spice.Job(label, text, (models, static), tuple(expect))


@dataclass
class Nominal:
    currents: dict[str, np.ndarray]
    middle: np.ndarray | None
    impurity: dict[str, np.ndarray]
    delvto: dict[str, float]


def read_nominal(values: dict[str, float], job: spice.Job, group: str, levels: int, steps: dict[str, float], twice: bool = False) -> Nominal:
    missing = [name for name in job.expect if name not in values]
    if missing or not job.expect:
        raise SeriesError(f"{job.label}: {len(missing)} values missing, first {missing[0] if missing else 'all'}")
    bad = [name for name in job.expect if not math.isfinite(values[name])]
    if bad:
        raise SeriesError(f"{job.label}: {len(bad)} values are not finite, first {bad[0]}")

    listed = copies(group, twice)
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
            wanted = copy.sign * steps[role] if copy.role == role else 0.0
            if abs(values[name] - wanted) > 1e-9 * max(1.0, abs(wanted)):
                raise SeriesError(f"{job.label}: the {role} device of the {copy.name} copy reads delvto {values[name]:.6g} V, expected {wanted:.6g} V")
            delvto[name] = values[name]

    if "injected" in currents:
        difference = np.abs(currents["injected"] - currents["nominal"])
        limit = INJECTED_NOMINAL * np.abs(currents["nominal"]) + SOLVER_ABSTOL
        if np.any(difference > limit):
            worst = int(np.argmax(difference / limit))
            raise SeriesError(f"{job.label}: the z = 0 injection moves the current by {difference[worst]:.3g} A of the plain copy's "
                              f"{currents['nominal'][worst]:.4g} A, past {limit[worst]:.3g} A")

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


def _positive(currents: dict[str, np.ndarray], key: str) -> np.ndarray:
    if key not in currents:
        raise SeriesError(f"no {key} run")
    value = np.asarray(currents[key], dtype=float)
    if not np.all(np.isfinite(value)) or np.any(value <= 0):
        raise SeriesError(f"the {key} run gives a current that is not a positive number")
    return value


def threshold_shares(currents: dict[str, np.ndarray], roles, steps: dict[str, float], sigmas: dict[str, float]):
    """Each device's d ln I / d V_T times its sigma_VT, their quadrature sum, and each slope's step error."""
    roles = list(roles)
    if not roles:
        raise SeriesError("no device to take a threshold slope of")
    shares, errors = {}, {}
    for role in roles:
        for name, value in (("threshold step", steps.get(role)), ("sigma_VT", sigmas.get(role))):
            if value is None or not math.isfinite(value) or not value > 0:
                raise SeriesError(f"the {role} device has no positive {name}")
        runs = {name: _positive(currents, f"{role}_{name}") for name, _ in STEPS + TWICE}
        slope = central_slope(runs["plus"], runs["minus"], steps[role])
        twice = central_slope(runs["plus_twice"], runs["minus_twice"], 2.0 * steps[role])
        shares[role] = slope * sigmas[role]
        errors[role] = step_error(slope, twice)
    total = np.sqrt(sum(share ** 2 for share in shares.values()))
    return shares, total, errors


def check_step(error: float, where: str, limit: float = STEP_ERROR) -> None:
    if error is None or not math.isfinite(error):
        raise SeriesError(f"{where}: method b's step error {error!r} is not a number")
    if not error < limit:
        raise SeriesError(f"{where}: method b's threshold slope carries a step error of {100 * error:.4f} %, not below {100 * limit:g} %")
