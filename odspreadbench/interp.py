import math

import numpy as np


def _axis(values, name):
    axis = np.asarray(values)
    if axis.dtype.kind not in "iuf" or axis.ndim != 1:
        raise ValueError(f"{name} must be a 1-D list of numbers")
    axis = axis.astype(float)
    if axis.size < 2:
        raise ValueError(f"{name} needs at least two points, got {axis.size}")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{name} holds non-finite points")
    if not np.all(np.diff(axis) > 0):
        raise ValueError(f"{name} is not strictly increasing: {axis.tolist()}")
    return axis


def _interval(axis, x):
    # outside the axis the end interval is extended, as OpenSTA does
    if x <= axis[0]:
        return 0
    if x >= axis[-1]:
        return axis.size - 2
    return int(np.searchsorted(axis, x, side="right")) - 1


def lookup(index_1, index_2, values, x1, x2) -> float:
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    table = np.asarray(values)
    if table.dtype.kind not in "iuf":
        raise ValueError("values must be numbers")
    if table.shape != (axis_1.size, axis_2.size):
        raise ValueError(
            f"values have shape {table.shape}, axes need ({axis_1.size}, {axis_2.size})"
        )
    table = table.astype(float)
    if not np.all(np.isfinite(table)):
        raise ValueError("values hold non-finite entries")
    x1 = float(x1)
    x2 = float(x2)
    if not (math.isfinite(x1) and math.isfinite(x2)):
        raise ValueError(f"lookup point ({x1}, {x2}) is not finite")

    i = _interval(axis_1, x1)
    j = _interval(axis_2, x2)
    t = (x1 - axis_1[i]) / (axis_1[i + 1] - axis_1[i])
    u = (x2 - axis_2[j]) / (axis_2[j + 1] - axis_2[j])

    return float(
        (1 - t) * (1 - u) * table[i, j]
        + t * (1 - u) * table[i + 1, j]
        + t * u * table[i + 1, j + 1]
        + (1 - t) * u * table[i, j + 1]
    )
