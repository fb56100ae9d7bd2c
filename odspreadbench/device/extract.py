import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from . import acm

PLATEAU_SHARE = 2.0 / 3.0
CROSSING_LEVEL = 3.0
MINIMUM_POINTS = 20
PLATEAU_DECADES = 1.0
BIN_TOLERANCE = 1e-9


class ExtractionError(ValueError):
    pass


@dataclass(frozen=True)
class Extraction:
    vt0: float
    slope: float
    specific_current: float
    plateau_gate: float
    plateau_current: float
    maximum_slope: float
    crossing_reverse: float = 0.0


def crossing(drain: float | None, phi_t: float) -> tuple[float, float]:
    # at i_f = 3 the unified relation puts V_P at the source, so the drain sits at -V_DS/phi_t
    # and gm/I_D = 2 / (n phi_t (sqrt(1 + i_f) + sqrt(1 + i_r))) falls to this share of its plateau
    if drain is None:
        return PLATEAU_SHARE, 0.0
    if not drain > 0:
        raise ExtractionError(f"drain voltage must be positive, got {drain}")
    reverse = float(acm.level_from_potential(-drain / phi_t))
    return 2.0 / (math.sqrt(1.0 + CROSSING_LEVEL) + math.sqrt(1.0 + reverse)), reverse


def _sweep(gate, current):
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if gate.ndim != 1 or current.ndim != 1 or gate.shape != current.shape:
        raise ExtractionError(f"gate and current must be equal 1-D arrays, got {gate.shape} and {current.shape}")
    if gate.size < MINIMUM_POINTS:
        raise ExtractionError(f"sweep has {gate.size} points, needs at least {MINIMUM_POINTS}")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise ExtractionError("sweep holds values that are not finite")
    if np.any(np.diff(gate) <= 0):
        raise ExtractionError("gate voltages must rise strictly through the sweep")
    if np.any(current <= 0):
        raise ExtractionError(f"drain current is not positive at gate {gate[current <= 0][0]:g} V")
    return gate, current


def transconductance_ratio(gate, current):
    gate, current = _sweep(gate, current)
    return np.gradient(np.log(current), gate, edge_order=2)


def plateau_index(ratio) -> int:
    ratio = np.asarray(ratio, dtype=float)

    # plateau before the final fall
    # the kit's pfets show a second, higher gm/I_D hump at currents far below moderate
    # inversion, so the plateau is the last local maximum, not the highest value
    index = ratio.size - 1
    while index > 0 and ratio[index - 1] >= ratio[index]:
        index -= 1
    return index


def extract(gate, current, phi_t, drain: float | None = None, slope: float | None = None) -> Extraction:
    gate, current = _sweep(gate, current)
    log_current = np.log(current)
    ratio = np.gradient(log_current, gate, edge_order=2)
    if not phi_t > 0:
        raise ExtractionError(f"thermal voltage must be positive, got {phi_t}")
    share_of_plateau, reverse = crossing(drain, phi_t)

    # slope factor from the plateau, unless the saturation sweep gave it: at 20 mV the kit's
    # pfets show no plateau of their own, only the tail of the low-current hump
    plateau = plateau_index(ratio)
    own_plateau = slope is None
    if own_plateau:
        peak = ratio[plateau]
        if not peak > 0:
            raise ExtractionError(f"gm/I_D never rises above zero; plateau {peak:g} 1/V at gate {gate[plateau]:g} V")
        slope = 1.0 / (phi_t * peak)
    elif not slope > 0:
        raise ExtractionError(f"slope factor must be positive, got {slope}")
    peak = 1.0 / (phi_t * slope)

    # i_f = 3 where gm/I_D last falls through its share of the plateau
    target = share_of_plateau * peak
    above = np.nonzero(ratio > target)[0]
    if above.size == 0:
        raise ExtractionError(f"gm/I_D never rises above {share_of_plateau:.3f} of its plateau {peak:.4g} 1/V")
    before = int(above[-1])
    after = before + 1
    if after >= gate.size:
        raise ExtractionError(f"gm/I_D never falls to {share_of_plateau:.3f} of its plateau {peak:.4g} 1/V by gate {gate[-1]:g} V")
    share = (ratio[before] - target) / (ratio[before] - ratio[after])
    step = gate[after] - gate[before]
    vt0 = gate[before] + share * step

    # ln I_D between the two points as a cubic with gm/I_D as its slope at both ends
    t = share
    log_crossing = (
        (2 * t**3 - 3 * t**2 + 1) * log_current[before]
        + (t**3 - 2 * t**2 + t) * step * ratio[before]
        + (-2 * t**3 + 3 * t**2) * log_current[after]
        + (t**3 - t**2) * step * ratio[after]
    )
    crossing_current = math.exp(log_crossing)

    # plateau well below moderate inversion
    decades = math.log10(crossing_current / current[plateau])
    if own_plateau and decades < PLATEAU_DECADES:
        raise ExtractionError(
            f"gm/I_D falls to {share_of_plateau:.3f} of its plateau within {decades:.2f} decades of current "
            f"(plateau at gate {gate[plateau]:g} V); the sweep holds no weak-inversion plateau"
        )
    return Extraction(
        vt0=float(vt0),
        slope=float(slope),
        specific_current=crossing_current / (CROSSING_LEVEL - reverse),
        plateau_gate=float(gate[plateau]),
        plateau_current=float(current[plateau]),
        maximum_slope=float(1.0 / (phi_t * np.max(ratio))),
        crossing_reverse=reverse,
    )


# gate voltage of an inversion level with the source at 0 V
def gate_voltage(level, vt0, slope, phi_t):
    return vt0 + slope * phi_t * acm.potential_from_level(level)


def measured_levels(current, drain, vt0, slope, specific_current, phi_t) -> tuple[float, float]:
    if not current > 0:
        raise ExtractionError(f"drain current must be positive, got {current}")
    if not drain > 0:
        raise ExtractionError(f"drain voltage must be positive, got {drain}")
    normalised = current / specific_current
    offset = drain / phi_t

    # pinch-off potential that gives i_f - i_r = I_D/I_S at the measured current
    def excess(potential):
        forward = acm.level_from_potential(potential)
        reverse = acm.level_from_potential(potential - offset)
        return math.log(forward - reverse) - math.log(normalised)

    low, high = -50.0, 50.0
    while excess(low) > 0:
        low *= 2
    while excess(high) < 0:
        high *= 2
    potential = optimize.brentq(excess, low, high, xtol=1e-12, rtol=1e-14)
    forward = float(acm.level_from_potential(potential))
    reverse = float(acm.level_from_potential(potential - offset))
    return forward, reverse


def threshold_shift(current, nominal, slope, phi_t, polarity=1):
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0) or not nominal > 0:
        raise ExtractionError("threshold shifts need positive currents")

    # delvto moves the signed threshold, which a pfet's current follows with the opposite sign
    return -polarity * slope * phi_t * np.log(current / nominal)


# oxide of the model bins that hold the geometry

MODEL_LINE = re.compile(r"^\.model\s+(\S+)\s+([np]mos)\b", re.IGNORECASE)
PARAMETER = re.compile(r"\b(lmin|lmax|wmin|wmax|toxe|epsrox)\s*=\s*(\S+)", re.IGNORECASE)


def _subcircuit_models(text: str, subcircuit: str) -> list[dict[str, str]]:
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+" + re.escape(subcircuit) + r"\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise ExtractionError(f"subcircuit {subcircuit} is defined {len(starts)} times in the model file")
    models, current = [], None
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        match = MODEL_LINE.match(line)
        if match:
            current = {"name": match.group(1)}
            models.append(current)
        elif current is not None and line.startswith("+"):
            for name, value in PARAMETER.findall(line):
                current[name.lower()] = value
        elif current is not None and line.strip() and not line.startswith("*"):
            current = None
    if not models:
        raise ExtractionError(f"subcircuit {subcircuit} holds no .model card")
    return models


def _number(model: dict[str, str], name: str) -> float:
    if name not in model:
        raise ExtractionError(f"model {model['name']} has no {name}")
    try:
        return float(model[name])
    except ValueError as error:
        raise ExtractionError(f"model {model['name']} gives {name} as {model[name]!r}, not a number") from error


def oxide(models: Path, subcircuit: str, w: float, l: float) -> tuple[float, float]:
    text = Path(models).read_text()
    width, length = w * 1e-6, l * 1e-6

    # both bins count where the geometry sits on their common edge
    held = []
    for model in _subcircuit_models(text, subcircuit):
        lmin, lmax, wmin, wmax = (_number(model, name) for name in ("lmin", "lmax", "wmin", "wmax"))
        if lmin * (1 - BIN_TOLERANCE) <= length <= lmax * (1 + BIN_TOLERANCE) and wmin * (1 - BIN_TOLERANCE) <= width <= wmax * (1 + BIN_TOLERANCE):
            held.append(model)
    if not held:
        raise ExtractionError(f"no model bin of {subcircuit} holds w={w:g} l={l:g}")
    values = {(_number(model, "toxe"), _number(model, "epsrox")) for model in held}
    if len(values) != 1:
        raise ExtractionError(f"model bins {', '.join(model['name'] for model in held)} of {subcircuit} disagree on toxe and epsrox: {sorted(values)}")
    return values.pop()


# threshold slopes by central differences

def central_slope(plus, minus, step: float) -> np.ndarray:
    plus, minus = np.asarray(plus, dtype=float), np.asarray(minus, dtype=float)
    return (np.log(plus) - np.log(minus)) / (2.0 * step)


def step_error(slope, slope_twice) -> np.ndarray:
    """Relative error of a central difference over +-h, from the one over +-2h; the h^2 term grows by four."""
    slope, slope_twice = np.asarray(slope, dtype=float), np.asarray(slope_twice, dtype=float)
    if np.any(slope == 0):
        raise ExtractionError("a threshold slope is zero, so its step error is not defined")
    return np.abs((slope_twice - slope) / 3.0 / slope)
