import math
import re
from pathlib import Path
from string import Template

import numpy as np
from scipy import constants, integrate, optimize
from scipy.special import lambertw, wrightomega

DECK = Path(__file__).resolve().parent.parent.parent / "decks" / "acm_inverse.sp"
CURRENT_DECK = DECK.with_name("acm_levels_from_current.sp")

CELSIUS_ZERO = 273.15
CLAMP_LOW = -40.0
CLAMP_HIGH = 1e4
LOG_FLOOR = 1e-30
SERIES_BELOW = 1e-6
OMEGA_ABOVE = 700.0
NODE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def _values(name, value, lower=None, above=False):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} is not finite: {value!r}")
    if lower is not None:
        bad = array <= lower if above else array < lower
        if np.any(bad):
            relation = "above" if above else "at least"
            raise ValueError(f"{name} must be {relation} {lower:g}, got {array[bad].ravel()[0]:g}")
    return array


def _steps(steps):
    if isinstance(steps, bool) or not isinstance(steps, (int, np.integer)) or steps < 1:
        raise ValueError(f"steps must be a whole number of at least 1, got {steps!r}")
    return int(steps)


def thermal_voltage(temperature_c):
    kelvin = _values("temperature", temperature_c, -CELSIUS_ZERO, above=True) + CELSIUS_ZERO
    return (constants.k * kelvin / constants.e)[()]


# unified current-charge relation
def potential_from_level(level):
    level = _values("inversion level", level, 0.0, above=True)

    # q = sqrt(1 + i) - 1 written without the cancellation at small i
    charge = level / (1.0 + np.sqrt(1.0 + level))
    return (charge - 1.0 + np.log(charge))[()]


def level_from_potential(potential):
    x = _values("potential", potential) + 1.0

    # exp(v + 1) overflows above v = 708, so large potentials go through the
    # wright omega function, which is W(exp(x)) without forming exp(x)
    high = x > OMEGA_ABOVE
    charge = np.empty_like(x)
    charge[~high] = lambertw(np.exp(x[~high])).real
    charge[high] = wrightomega(x[high]).real
    return (charge * (charge + 2.0))[()]


def _newton_start(x):
    # softplus ln(1 + exp(x)) as max(x, 0) + ln(1 + y), y = exp(-|x|); ngspice has no
    # log1p and ln(1 + y) rounds to zero below y = 1e-16, which would start deep weak
    # inversion at q = 0, so ln(1 + y) is taken as the rational y (6 + y) / (6 + 4 y)
    y = np.exp(-np.abs(x))
    return np.maximum(x, 0.0) + y * (6.0 + y) / (6.0 + 4.0 * y)


def level_newton(potential, steps=3):
    steps = _steps(steps)
    v = np.clip(_values("potential", potential), CLAMP_LOW, CLAMP_HIGH)

    # newton on q + ln q = v + 1, one line for each ngspice node
    charge = _newton_start(v + 1.0)
    for _ in range(steps):
        charge = charge * (2.0 + v - np.log(np.maximum(charge, LOG_FLOOR))) / (1.0 + charge)
    return (charge * (charge + 2.0))[()]


def level_node(name):
    return f"{name}_level"


def newton_node_lines(name, potential_node, steps=3):
    steps = _steps(steps)
    for label, text in (("name", name), ("potential node", potential_node)):
        if not isinstance(text, str) or not NODE_NAME.fullmatch(text):
            raise ValueError(f"{label} is not a node name: {text!r}")

    # each expression drives 1 A per unit into 1 ohm, so its node voltage is the value
    def node(suffix, expression):
        return [f"b{name}_{suffix} 0 {name}_{suffix} i = {expression}", f"r{name}_{suffix} {name}_{suffix} 0 1"]

    v = f"v({name}_v)"
    y = f"exp(-abs({v} + 1))"
    lines = node("v", f"max(min(v({potential_node}), {CLAMP_HIGH:g}), {CLAMP_LOW:g})")
    lines += node("q0", f"max({v} + 1, 0) + {y} * (6 + {y}) / (6 + 4 * {y})")
    for step in range(1, steps + 1):
        q = f"v({name}_q{step - 1})"
        lines += node(f"q{step}", f"{q} * (2 + {v} - ln(max({q}, {LOG_FLOOR:g}))) / (1 + {q})")

    # i = (1 + q)^2 - 1 as q (q + 2), which keeps small levels
    q = f"v({name}_q{steps})"
    lines += node("level", f"{q} * ({q} + 2)")
    return lines


def inverse_deck(potentials, steps=3):
    potentials = np.atleast_1d(_values("potential", potentials))
    runs = []
    names = []
    for index, potential in enumerate(potentials):
        names.append(f"level_{index}")
        runs += [f"alter vpotential dc = {potential:.17g}", "op", f"let level_{index} = v({level_node('acm')})", f"print level_{index}"]
    text = Template(DECK.read_text()).substitute(
        steps=steps,
        lines="\n".join(newton_node_lines("acm", "potential", steps)),
        runs="\n".join(runs),
    )
    return text, tuple(names)


# eq. 1
def inversion_levels(vg, vs, vd, vt0, slope, phi_t):
    slope = _values("slope factor", slope, 0.0, above=True)
    phi_t = _values("thermal voltage", phi_t, 0.0, above=True)
    pinch_off = (_values("gate voltage", vg) - _values("threshold voltage", vt0)) / slope
    forward = level_from_potential((pinch_off - _values("source voltage", vs)) / phi_t)
    reverse = level_from_potential((pinch_off - _values("drain voltage", vd)) / phi_t)
    return forward, reverse


def drain_current(vg, vs, vd, vt0, slope, specific_current, phi_t):
    specific_current = _values("specific current", specific_current, 0.0, above=True)
    forward, reverse = inversion_levels(vg, vs, vd, vt0, slope, phi_t)
    return (specific_current * (forward - reverse))[()]


# eq. 4b and 4c
def oxide_capacitance(toxe, epsrox=3.9):
    toxe = _values("oxide thickness", toxe, 0.0, above=True)
    epsrox = _values("oxide permittivity", epsrox, 0.0, above=True)
    return (constants.epsilon_0 * epsrox / toxe)[()]


def n_star(slope, cox, phi_t):
    slope = _values("slope factor", slope, 0.0, above=True)
    cox = _values("oxide capacitance", cox, 0.0, above=True)
    phi_t = _values("thermal voltage", phi_t, 0.0, above=True)
    return (slope * cox * phi_t / constants.e)[()]


def impurity_integral(profile, depth):
    depth = float(_values("depletion depth", depth, 0.0, above=True))
    if not callable(profile):
        raise ValueError(f"impurity profile is not a function of depth: {profile!r}")

    def density(y):
        value = float(profile(y))
        if not np.isfinite(value) or value < 0.0:
            raise ValueError(f"impurity profile gives {value!r} at depth {y:g} m")
        return value * (1.0 - y / depth) ** 2

    total, _ = integrate.quad(density, 0.0, depth)
    return total


# eq. 4a to 6
def _bracket(forward, reverse):
    # ln((1 + i_f)/(1 + i_r))/(i_f - i_r) as log1p(d)/d/(1 + i_r), d = (i_f - i_r)/(1 + i_r), which keeps
    # its digits when the levels are close; log1p(d)/d is 0/0 at d = 0, so a series takes over below 1e-6
    forward, reverse = np.broadcast_arrays(forward, reverse)
    d = (forward - reverse) / (1.0 + reverse)
    small = np.abs(d) < SERIES_BELOW
    safe = np.where(small, 1.0, d)
    ratio = np.where(small, 1.0 - d / 2.0 + d * d / 3.0 - d ** 3 / 4.0, np.log1p(safe) / safe)
    return ratio / (1.0 + reverse)


def _weak(area, n_oi, n_star_value):
    area = _values("gate area", area, 0.0, above=True)
    n_oi = _values("N_oi", n_oi, 0.0, above=True)
    n_star_value = _values("N*", n_star_value, 0.0, above=True)
    return n_oi / (area * n_star_value ** 2)


def relative_variance(i_f, i_r, area, n_oi, n_star):
    forward = _values("forward level", i_f, 0.0)
    reverse = _values("reverse level", i_r, 0.0)
    return (_weak(area, n_oi, n_star) * _bracket(forward, reverse))[()]


def relative_variance_weak(area, n_oi, n_star):
    return _weak(area, n_oi, n_star)[()]


def relative_variance_linear(i_f, area, n_oi, n_star):
    forward = _values("forward level", i_f, 0.0)
    return (_weak(area, n_oi, n_star) / (1.0 + forward))[()]


def relative_variance_saturation(i_f, area, n_oi, n_star):
    forward = _values("forward level", i_f, 0.0)
    return (_weak(area, n_oi, n_star) * _bracket(forward, 0.0))[()]


def relative_variance_total(i_f, i_r, area, n_oi, n_star, b_isq):
    b_isq = _values("B_ISQ", b_isq, 0.0)
    area = _values("gate area", area, 0.0, above=True)
    return (relative_variance(i_f, i_r, area, n_oi, n_star) + b_isq ** 2 / area)[()]


# levels from a current, eq. 1 read backwards

# i_f - i_r = c and F(i_f) - F(i_r) = u reduce to one unknown, t = ln(q_f/q_r) = u - (q_f - q_r), with
# q_f - q_r = c / (1 + sqrt(1 + c / tanh(t/2))); newton runs on ln t, whose function is close to linear in
# saturation and a power law in the linear region
CURRENT_STEPS = 4
CURRENT_FLOOR = 1e-20
CURRENT_CEILING = 1e12
DRAIN_FLOOR = 1e-9
DRAIN_CEILING = 600.0
RATIO_FLOOR = 1e-30
LOG_CHARGE_FLOOR = -300.0
LOG_CHARGE_CEILING = 30.0


def _current_pair(current, drain):
    current = _values("normalised current", current)
    drain = _values("normalised drain potential", drain)
    current, drain = np.broadcast_arrays(current, drain)
    if np.any(current * drain <= 0):
        bad = (current * drain <= 0).ravel().argmax()
        raise ValueError(f"no levels carry a current of {current.ravel()[bad]:g} I_S against a drain potential of {drain.ravel()[bad]:g} phi_t; "
                         "both must be non-zero and of one sign")
    return current, drain


def _charges_from_current(current, drain):
    # brentq on x = ln q_r, where a = q_f - q_r comes from i_f - i_r = c and the residual of the potentials falls with x
    def residual(x):
        charge = math.exp(x)
        difference = current / (1.0 + charge + math.sqrt((1.0 + charge) ** 2 + current))
        return difference + math.log1p(difference / charge) - drain

    high = math.log(current / (2.0 * drain)) + 1e-6
    while residual(high) > 0:
        high += 1.0
    low = high - 1.0
    while residual(low) <= 0:
        low = high - 2.0 * (high - low)
    reverse = math.exp(optimize.brentq(residual, low, high, xtol=1e-300, rtol=1e-15, maxiter=1000))
    return reverse + current / (1.0 + reverse + math.sqrt((1.0 + reverse) ** 2 + current)), reverse


def levels_from_current(current, drain):
    current, drain = _current_pair(current, drain)
    forward = np.empty(current.shape)
    reverse = np.empty(current.shape)
    for index in np.ndindex(current.shape):
        # a negative drain potential swaps the source and drain ends
        sign = 1.0 if drain[index] > 0 else -1.0
        high, low = _charges_from_current(sign * float(current[index]), sign * float(drain[index]))
        if sign < 0:
            high, low = low, high
        forward[index] = high * (high + 2.0)
        reverse[index] = low * (low + 2.0)
    return forward[()], reverse[()]


def _clamped_current(current, drain):
    current = np.abs(current)
    return np.clip(current, CURRENT_FLOOR, CURRENT_CEILING), np.clip(np.abs(drain), DRAIN_FLOOR, DRAIN_CEILING)


def charges_current_newton(current, drain, steps=CURRENT_STEPS):
    """ln(q_f - q_r) and ln q_r of the smaller end, as the ngspice nodes hold them."""
    steps = _steps(steps)
    current = _values("normalised current", current)
    drain = _values("normalised drain potential", drain)
    c, u = _clamped_current(*np.broadcast_arrays(current, drain))

    # start from the larger of the linear and the saturation limits
    linear = (2.0 * u / (np.sqrt(c / 2.0) + np.sqrt(c / 2.0 + 4.0 * u))) ** 2
    saturation = u - c / (1.0 + np.sqrt(1.0 + c))
    log_ratio = np.log(np.minimum(u, np.maximum(linear, saturation)))
    for _ in range(steps):
        held = np.clip(log_ratio, math.log(RATIO_FLOOR), math.log(DRAIN_CEILING))
        ratio = np.exp(held)
        slope = np.tanh(ratio / 2.0)
        root = np.sqrt(1.0 + c / slope)
        excess = u - ratio - c / (1.0 + root)
        rise = c * c * (1.0 - slope * slope) / (4.0 * root * slope * slope * (1.0 + root) ** 2)
        log_ratio = np.minimum(held + excess / ((1.0 + rise) * ratio), np.log(u))

    ratio = np.exp(np.clip(log_ratio, math.log(RATIO_FLOOR), math.log(DRAIN_CEILING)))
    log_difference = np.log(c) - np.log(1.0 + np.sqrt(1.0 + c / np.tanh(ratio / 2.0)))
    log_charge = log_difference - np.log(2.0 * np.sinh(ratio / 2.0)) - ratio / 2.0
    return tuple(np.clip(value, LOG_CHARGE_FLOOR, LOG_CHARGE_CEILING)[()] for value in (log_difference, log_charge))


def levels_current_newton(current, drain, steps=CURRENT_STEPS):
    log_difference, log_charge = charges_current_newton(current, drain, steps)
    low = np.exp(log_charge)
    high = low + np.exp(log_difference)
    forward_end = np.asarray(_values("normalised drain potential", drain)) >= 0
    forward = np.where(forward_end, high * (high + 2.0), low * (low + 2.0))
    reverse = np.where(forward_end, low * (low + 2.0), high * (high + 2.0))
    return forward[()], reverse[()]


def current_node_names(name):
    return {
        "forward": level_node(f"{name}_forward"),
        "reverse": level_node(f"{name}_reverse"),
        "log_difference": f"{name}_solve_log_difference",
        "log_charge": f"{name}_solve_log_charge",
        "current": f"{name}_solve_c",
        "drain": f"{name}_solve_u",
    }


def current_level_node_lines(name, current_node, drain_node, steps=CURRENT_STEPS):
    steps = _steps(steps)
    for label, text in (("name", name), ("current node", current_node), ("drain node", drain_node)):
        if not isinstance(text, str) or not NODE_NAME.fullmatch(text):
            raise ValueError(f"{label} is not a node name: {text!r}")
    names = current_node_names(name)

    def node(node_name, expression):
        return [f"b{node_name} 0 {node_name} i = {expression}", f"r{node_name} {node_name} 0 1"]

    # between the circuit's newton iterations a node holds its linear prediction, not its own clamped
    # value, so every use clamps again to keep exp, ln and the divisions finite. the charges are held as
    # logarithms, because a node below vntol (1e-6) converges no further than that in absolute terms
    def clamped(node_name, low, high):
        return f"min(max(v({node_name}), {low:.17g}), {high:.17g})"

    # a current against the drain potential has no levels. a DC channel current takes the drain potential's
    # sign, but near a potential of zero the two may disagree by roundoff (and a channel current that held
    # the device's intrinsic charge current did so by far), so magnitudes are taken; the levels then rise as
    # the potential falls through zero, from either side, and s stays continuous there. with the sign
    # floored instead, s jumped from its weak-inversion value to zero and an inverter transient stopped
    lines = node(names["current"], f"abs(v({current_node}))")
    lines += node(names["drain"], f"abs(v({drain_node}))")
    c = clamped(names["current"], CURRENT_FLOOR, CURRENT_CEILING)
    u = clamped(names["drain"], DRAIN_FLOOR, DRAIN_CEILING)
    low, high = math.log(RATIO_FLOOR), math.log(DRAIN_CEILING)
    root_linear = f"(2 * {u} / (sqrt({c} / 2) + sqrt({c} / 2 + 4 * {u})))"
    linear = f"{root_linear} * {root_linear}"
    saturation = f"({u} - {c} / (1 + sqrt(1 + {c})))"
    lines += node(f"{name}_solve_w0", f"ln(min({u}, max({linear}, {saturation})))")
    for step in range(1, steps + 1):
        w = clamped(f"{name}_solve_w{step - 1}", low, high)
        t, slope = f"exp({w})", f"tanh(exp({w}) / 2)"
        root = f"sqrt(1 + {c} / {slope})"
        excess = f"({u} - {t} - {c} / (1 + {root}))"
        rise = f"({c} * {c} * (1 - {slope} * {slope}) / (4 * {root} * {slope} * {slope} * (1 + {root}) * (1 + {root})))"
        lines += node(f"{name}_solve_w{step}", f"min({w} + {excess} / ((1 + {rise}) * {t}), ln({u}))")

    w = clamped(f"{name}_solve_w{steps}", low, high)
    lines += node(names["log_difference"], f"ln({c}) - ln(1 + sqrt(1 + {c} / tanh(exp({w}) / 2)))")
    lines += node(names["log_charge"], f"v({names['log_difference']}) - ln(2 * sinh(exp({w}) / 2)) - exp({w}) / 2")
    a = f"exp({clamped(names['log_difference'], LOG_CHARGE_FLOOR, LOG_CHARGE_CEILING)})"
    q = f"exp({clamped(names['log_charge'], LOG_CHARGE_FLOOR, LOG_CHARGE_CEILING)})"
    lower, upper = f"{q} * ({q} + 2)", f"({q} + {a}) * ({q} + {a} + 2)"
    lines += node(names["forward"], f"v({drain_node}) >= 0 ? {upper} : {lower}")
    lines += node(names["reverse"], f"v({drain_node}) >= 0 ? {lower} : {upper}")
    return lines


def current_bracket_expression(name):
    """ln((1 + i_f)/(1 + i_r))/(i_f - i_r) of eq. 4a from the log-charge nodes, as an ngspice expression."""
    if not isinstance(name, str) or not NODE_NAME.fullmatch(name):
        raise ValueError(f"name is not a node name: {name!r}")
    names = current_node_names(name)

    # with d = (q_f - q_r)/(1 + q_r) the bracket is 2 ln(1 + d) / (d (1 + q_r)^2 (2 + d)), which keeps its digits
    # where i_f and i_r are large and close; ln(1 + d)/d takes a series below 1e-6, as in _bracket
    a = f"exp(min(max(v({names['log_difference']}), {LOG_CHARGE_FLOOR:g}), {LOG_CHARGE_CEILING:g}))"
    q = f"exp(min(max(v({names['log_charge']}), {LOG_CHARGE_FLOOR:g}), {LOG_CHARGE_CEILING:g}))"
    d = f"({a} / (1 + {q}))"
    series = f"1 - {d} / 2 + {d} * {d} / 3 - {d} * {d} * {d} / 4"
    return f"2 * ({d} < {SERIES_BELOW:g} ? {series} : ln(1 + {d}) / {d}) / ((1 + {q}) * (1 + {q}) * (2 + {d}))"


def current_bracket(current, drain, steps=CURRENT_STEPS):
    log_difference, log_charge = charges_current_newton(current, drain, steps)
    charge = np.exp(log_charge)
    d = np.exp(log_difference) / (1.0 + charge)
    small = d < SERIES_BELOW
    safe = np.where(small, 1.0, d)
    ratio = np.where(small, 1.0 - d / 2.0 + d * d / 3.0 - d ** 3 / 4.0, np.log1p(safe) / safe)
    return (2.0 * ratio / ((1.0 + charge) ** 2 * (2.0 + d)))[()]


def current_deck(currents, drains, steps=CURRENT_STEPS):
    currents, drains = np.broadcast_arrays(np.atleast_1d(_values("normalised current", currents)), np.atleast_1d(_values("normalised drain potential", drains)))
    names = current_node_names("acm")
    runs = []
    printed = []
    for index, (current, drain) in enumerate(zip(currents.ravel(), drains.ravel())):
        runs += [f"alter vcurrent dc = {current:.17g}", f"alter vdrain dc = {drain:.17g}", "op"]
        for label in ("forward", "reverse"):
            runs += [f"let {label}_{index} = v({names[label]})", f"print {label}_{index}"]
            printed.append(f"{label}_{index}")
    text = Template(CURRENT_DECK.read_text()).substitute(
        steps=steps,
        lines="\n".join(current_level_node_lines("acm", "current", "drain", steps)),
        runs="\n".join(runs),
    )
    return text, tuple(printed)
