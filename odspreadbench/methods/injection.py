import math
import re

import numpy as np

from ..device import acm
from ..device.sweeps import DEVICES

FIELDS = {"voltage": ("vt0", "slope", "phi_t", "n_star"), "current": ("specific_current", "phi_t", "n_star")}
NODE = re.compile(r"[A-Za-z0-9_]+")
SERIES_BELOW = acm.SERIES_BELOW

# the channel-less copy takes this threshold shift on the kit's own nominal threshold parameter, which the
# kit multiplies by its width and length factors (delvto about 15 V at the inverter's geometries)
CHANNEL_OFF = 5.0
THRESHOLD_PARAMETER = "sw_vth0_sky130_fd_pr__{device}"


def _number(label, value, lower=None):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{label} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"{label} is not finite: {value!r}")
    if lower == "positive" and not number > 0:
        raise ValueError(f"{label} must be above 0, got {number:g}")
    if lower == "zero" and number < 0:
        raise ValueError(f"{label} must be at least 0, got {number:g}")
    return number


def _polarity(device):
    if device not in DEVICES:
        raise ValueError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    return DEVICES[device].polarity


def _size(w, l):
    return _number("w", w, "positive"), _number("l", l, "positive")


def _parameters(parameters, fields):
    if not hasattr(parameters, "get"):
        raise ValueError(f"acm parameters are not a mapping: {parameters!r}")
    missing = [field for field in fields if parameters.get(field) is None]
    if missing:
        raise ValueError(f"acm parameters have no {', '.join(missing)}")
    return {field: _number(field, parameters[field], None if field == "vt0" else "positive") for field in fields}


def node_names(name):
    if not isinstance(name, str) or not acm.NODE_NAME.fullmatch(name):
        raise ValueError(f"instance name is not a node name: {name!r}")
    return {
        "drain": f"{name}_drain",
        "forward": acm.level_node(f"{name}_forward"),
        "reverse": acm.level_node(f"{name}_reverse"),
        "impurity": f"{name}_sigma_impurity",
        "current": f"{name}_sigma_current",
        "channel": f"{name}_channel_current",
        "sense": f"v{name}_sense",
        "channel_sense": f"v{name}_channel_sense",
        "injection": f"b{name}_mismatch",
        "copy": f"x{name}_channel",
    }


def relative_sigma(level_forward, level_reverse, w, l, n_oi, n_star, b_isq):
    w, l = _size(w, l)
    area = w * l * 1e-12
    n_oi = _number("N_oi", n_oi, "zero")
    b_isq = _number("B_ISQ", b_isq, "zero")

    # the variance of eq. 4a is proportional to N_oi, which may be zero here
    variance = n_oi * acm.relative_variance(level_forward, level_reverse, area, 1.0, n_star)
    return np.sqrt(variance)[()], b_isq / math.sqrt(area)


def _node(name, expression):
    # 1 A per unit into 1 ohm, as in the newton nodes
    return [f"b{name} 0 {name} i = {expression}", f"r{name} {name} 0 1"]


def _bulk_referenced(node, bulk, polarity):
    return f"(v({node}) - v({bulk}))" if polarity > 0 else f"(v({bulk}) - v({node}))"


def _channel_copy(name, device, w, l, nodes, polarity):
    names = node_names(name)
    wrapper = f"{name}_channel"

    # the kit folds its agauss parameter into the instance line, so a delvto or swx_vth given on the
    # instance is dropped without a word; a .param in a wrapper shadows the kit's global for the one
    # instance inside it, and the shift holds in every run of the deck, alter or not
    lines = [
        f".subckt {wrapper} d g s b",
        f".param {THRESHOLD_PARAMETER.format(device=device)} = {polarity * CHANNEL_OFF:g}",
        f"xkit d g s b sky130_fd_pr__{device} w={w:g} l={l:g}",
        ".ends",
    ]

    # unity sources drive the copy from the real terminals, so it loads none of them
    terminals = []
    for label, node in zip(("drain", "gate", "source", "bulk"), nodes):
        terminals.append(f"{wrapper}_{label}")
        lines.append(f"e{wrapper}_{label} {wrapper}_{label} 0 {node} 0 1")
    lines.append(f"{names['channel_sense']} {wrapper}_drain {wrapper}_inner 0")
    lines.append(f"{names['copy']} {wrapper}_inner {' '.join(terminals[1:])} {wrapper}")
    return lines


def device_lines(name, device, w, l, nodes, parameters, n_oi, b_isq, z_impurity, z_current, level="voltage"):
    polarity = _polarity(device)
    w, l = _size(w, l)
    area = w * l * 1e-12
    names = node_names(name)
    if isinstance(nodes, str) or len(nodes) != 4:
        raise ValueError(f"nodes must be drain, gate, source and bulk, got {nodes!r}")
    for node in nodes:
        if not isinstance(node, str) or not NODE.fullmatch(node):
            raise ValueError(f"{node!r} is not a node name")
    drain, gate, source, bulk = nodes
    if level not in FIELDS:
        raise ValueError(f"level must come from one of {', '.join(FIELDS)}, got {level!r}")
    values = _parameters(parameters, FIELDS[level])
    n_oi = _number("N_oi", n_oi, "zero")
    b_isq = _number("B_ISQ", b_isq, "zero")
    z_impurity = _number("z of the N_oi term", z_impurity)
    z_current = _number("z of the B_ISQ term", z_current)

    lines = [
        f"{names['sense']} {drain} {names['drain']} 0",
        f"x{name} {names['drain']} {gate} {source} {bulk} sky130_fd_pr__{device} w={w:g} l={l:g}",
    ]
    impurity = z_impurity != 0 and n_oi > 0
    current = z_current != 0 and b_isq > 0
    if not (impurity or current):
        return lines

    # channel current, the sensed drain current less the copy's junction and overlap currents
    lines += _channel_copy(name, device, w, l, nodes, polarity)
    channel = f"(i({names['sense']}) - i({names['channel_sense']}))"
    exponent = []

    # n_oi term at the instantaneous inversion levels
    if impurity:
        phi_t = f"{values['phi_t']:.17g}"
        if level == "current":
            potential = f"{name}_drain_potential"
            lines += _node(potential, f"{_bulk_referenced(drain, source, polarity)} / {phi_t}")
            lines += _node(names["channel"], f"{polarity:d} * {channel} / {values['specific_current']:.17g}")
            lines += acm.current_level_node_lines(name, names["channel"], potential)
        else:
            vt0, slope = (f"{values[field]:.17g}" for field in ("vt0", "slope"))
            pinch = f"({_bulk_referenced(gate, bulk, polarity)} - {vt0}) / {slope}"
            for label, terminal in (("forward", source), ("reverse", drain)):
                potential = f"{name}_{label}_potential"
                lines += _node(potential, f"({pinch} - {_bulk_referenced(terminal, bulk, polarity)}) / {phi_t}")
                lines += acm.newton_node_lines(f"{name}_{label}", potential)

        # ln((1 + i_f)/(1 + i_r))/(i_f - i_r) as ln(1 + d)/d/(1 + i_r), with a series near d = 0.
        # the levels are clamped at zero because newton iterates of q below zero give negative levels,
        # 1 + d below zero and a failed operating point. d stays inline, because on a node of its own
        # it left the operating point 5e-5 off in s
        if level == "current":
            bracket = acm.current_bracket_expression(name)
        else:
            forward, reverse = (f"max(v({names[label]}), 0)" for label in ("forward", "reverse"))
            d = f"(({forward} - {reverse}) / (1 + {reverse}))"
            series = f"1 - {d} / 2 + {d} * {d} / 3 - {d} * {d} * {d} / 4"
            bracket = f"(abs({d}) < {SERIES_BELOW:g} ? {series} : ln(1 + {d}) / {d}) / (1 + {reverse})"
        weak = float(acm.relative_variance_weak(area, n_oi, values["n_star"]))
        lines += _node(names["impurity"], f"sqrt({weak:.17g} * {bracket})")
        exponent.append(f"{z_impurity:.17g} * v({names['impurity']})")

    # b_isq term, constant for the instance
    if current:
        lines += _node(names["current"], f"{b_isq / math.sqrt(area):.17g}")
        exponent.append(f"{z_current:.17g} * v({names['current']})")

    # drain to source beside the sensed branch, so the external drain current gains the channel current times exp(z s) - 1
    lines.append(f"{names['injection']} {drain} {source} i = {channel} * (exp({' + '.join(exponent)}) - 1)")
    return lines
