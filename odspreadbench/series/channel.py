import math

import numpy as np
from scipy import optimize

from ..device import acm, extract
from .rules import CONSISTENT, SeriesError, consistent

FIELDS = ("vt0", "slope", "phi_t", "specific_current")

# steps of the numerical derivatives, far below any parameter's own scale
THRESHOLD_STEP = 1e-6
FACTOR_STEP = 1e-6

ROLES = ("lower", "upper")


def _parameters(parameters: dict) -> dict[str, float]:
    if not hasattr(parameters, "get"):
        raise SeriesError(f"acm parameters are not a mapping: {parameters!r}")
    values = {}
    for field in FIELDS:
        value = parameters.get(field)
        if value is None or not math.isfinite(value) or (field != "vt0" and not value > 0):
            raise SeriesError(f"acm parameter {field} must be a finite number{'' if field == 'vt0' else ' above 0'}, got {value!r}")
        values[field] = float(value)
    return values


def _current(gate, source, drain, values, shift=0.0, factor=1.0, specific_current=None) -> float:
    forward, reverse = acm.inversion_levels(gate, source, drain, values["vt0"] + shift, values["slope"], values["phi_t"])
    return factor * (specific_current or values["specific_current"]) * float(forward - reverse)


def pair(gate: float, drain: float, parameters: dict, shifts=(0.0, 0.0), factors=(1.0, 1.0)) -> tuple[float, float]:
    """Current and middle-node voltage of two equal W/L devices in series, lower device first in shifts and factors."""
    values = _parameters(parameters)
    if not drain > 0:
        raise SeriesError(f"drain voltage must be above 0, got {drain!r}")
    lower, upper = (dict(zip(("shift", "factor"), role)) for role in zip(shifts, factors))

    def excess(middle):
        return _current(gate, 0.0, middle, values, **lower) - _current(gate, middle, drain, values, **upper)

    middle = optimize.brentq(excess, 0.0, drain, xtol=1e-18, rtol=4 * np.finfo(float).eps, maxiter=500)
    return _current(gate, 0.0, middle, values, **lower), middle


def long_current(gate: float, drain: float, parameters: dict, shift: float = 0.0) -> float:
    """The W/2L device of the same channel, at half the specific current."""
    values = _parameters(parameters)
    return _current(gate, 0.0, drain, values, shift, 1.0, values["specific_current"] / 2.0)


def _slope(function, step: float) -> float:
    return (math.log(function(step)) - math.log(function(-step))) / (2.0 * step)


def threshold_slopes(gate: float, drain: float, parameters: dict) -> dict[str, float]:
    """d ln I / d V_T of each device of the pair and of the long device."""
    slopes = {}
    for index, role in enumerate(ROLES):
        def shifted(step, index=index):
            return pair(gate, drain, parameters, tuple(step if k == index else 0.0 for k in range(2)))[0]
        slopes[role] = _slope(shifted, THRESHOLD_STEP)
    slopes["long"] = _slope(lambda step: long_current(gate, drain, parameters, step), THRESHOLD_STEP)
    return slopes


def factor_sensitivities(gate: float, drain: float, parameters: dict) -> dict[str, float]:
    """d ln I / d ln I_k of each device of the pair, the share with which its own current mismatch reaches the pair."""
    sensitivities = {}
    for index, role in enumerate(ROLES):
        def scaled(step, index=index):
            return pair(gate, drain, parameters, factors=tuple(math.exp(step) if k == index else 1.0 for k in range(2)))[0]
        sensitivities[role] = _slope(scaled, FACTOR_STEP)
    return sensitivities


def point(level: float, drain: float, parameters: dict, w: float, l: float, a_vt: float, n_oi: float, n_star: float, b_isq: float) -> dict:
    """Both models' pair over long ratio at one forward level of the long device, on one ACM channel."""
    values = _parameters(parameters)
    for name, value in (("w", w), ("l", l), ("A_VT", a_vt), ("N_oi", n_oi), ("N*", n_star)):
        if value is None or not math.isfinite(value) or not value > 0:
            raise SeriesError(f"{name} must be a positive number, got {value!r}")
    if b_isq is None or not math.isfinite(b_isq) or b_isq < 0:
        raise SeriesError(f"B_ISQ must be zero or above, got {b_isq!r}")
    area = w * l * 1e-12
    gate = float(extract.gate_voltage(level, values["vt0"], values["slope"], values["phi_t"]))
    current, middle = pair(gate, drain, values)
    long = long_current(gate, drain, values)
    forward, reverse = acm.inversion_levels(gate, 0.0, drain, values["vt0"], values["slope"], values["phi_t"])
    middle_level = float(acm.inversion_levels(gate, middle, drain, values["vt0"], values["slope"], values["phi_t"])[0])

    # eq. 6 of each device at its own levels, through its current sensitivity
    own = {"lower": (forward, middle_level), "upper": (middle_level, reverse)}
    sensitivities = factor_sensitivities(gate, drain, values)
    acm_pair = math.sqrt(sum((sensitivities[role] ** 2) * float(acm.relative_variance_total(*own[role], area, n_oi, n_star, b_isq))
                             for role in ROLES))
    acm_long = math.sqrt(float(acm.relative_variance_total(forward, reverse, 2.0 * area, n_oi, n_star, b_isq)))

    # threshold shifts to first order, sigma_VT by the area law on each device
    slopes = threshold_slopes(gate, drain, values)
    sigma_vt = a_vt / math.sqrt(area)
    lumped_pair = sigma_vt * math.hypot(slopes["lower"], slopes["upper"])
    lumped_long = a_vt / math.sqrt(2.0 * area) * abs(slopes["long"])
    return {
        "target_level": float(level), "vg": gate, "vds": float(drain), "level_forward": float(forward), "level_reverse": float(reverse),
        "level_middle": middle_level, "middle": float(middle), "current_ratio": current / long,
        "sensitivity_lower": sensitivities["lower"], "sensitivity_upper": sensitivities["upper"],
        "acm_pair": acm_pair, "acm_long": acm_long, "acm_ratio": acm_pair / acm_long,
        "slope_lower": slopes["lower"], "slope_upper": slopes["upper"], "slope_long": slopes["long"],
        "lumped_pair": lumped_pair, "lumped_long": lumped_long, "lumped_ratio": lumped_pair / lumped_long,
        "acm_consistent": consistent(acm_pair / acm_long, CONSISTENT),
        "lumped_consistent": consistent(lumped_pair / lumped_long, CONSISTENT),
    }
