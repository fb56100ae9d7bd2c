import numpy as np
import pytest

from odspreadbench.interp import lookup

INDEX_1 = [0.01, 0.05, 0.2]
INDEX_2 = [0.001, 0.004, 0.01, 0.03]
VALUES = [
    [0.10, 0.13, 0.19, 0.31],
    [0.14, 0.18, 0.27, 0.46],
    [0.25, 0.32, 0.47, 0.83],
]


def bilinear(v00, v10, v01, v11, t, u):
    # v10 is one step along index_1, v01 one step along index_2
    return (1 - t) * (1 - u) * v00 + t * (1 - u) * v10 + (1 - t) * u * v01 + t * u * v11


def test_inside_both_axes():
    # x1 = 0.1 in [0.05, 0.2]: t = 0.05 / 0.15 = 1/3
    # x2 = 0.0055 in [0.004, 0.01]: u = 0.0015 / 0.006 = 1/4
    expected = bilinear(0.18, 0.32, 0.27, 0.47, 1 / 3, 1 / 4)

    # 0.18 * 1/2 + 0.32 * 1/4 + 0.27 * 1/6 + 0.47 * 1/12
    assert expected == pytest.approx(0.254167, abs=1e-6)
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.1, 0.0055) == pytest.approx(expected, rel=1e-12)


def test_last_interval_of_both_axes():
    # x1 = 0.15: t = 0.1 / 0.15 = 2/3; x2 = 0.025: u = 0.015 / 0.02 = 3/4
    expected = bilinear(0.27, 0.47, 0.46, 0.83, 2 / 3, 3 / 4)  # 0.630833

    assert lookup(INDEX_1, INDEX_2, VALUES, 0.15, 0.025) == pytest.approx(expected, rel=1e-12)


def test_extrapolates_beyond_last_point():
    # last cell extended: t = 0.25 / 0.15 = 5/3, u = 0.04 / 0.02 = 2
    expected = bilinear(0.27, 0.47, 0.46, 0.83, 5 / 3, 2)  # 1.55

    assert expected > 0.83
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.3, 0.05) == pytest.approx(expected, rel=1e-12)


def test_extrapolates_below_first_point():
    # first cell extended: t = -0.01 / 0.04 = -1/4, u = -0.001 / 0.003 = -1/3
    expected = bilinear(0.10, 0.14, 0.13, 0.18, -1 / 4, -1 / 3)  # 0.080833

    assert expected < 0.10
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.0, 0.0) == pytest.approx(expected, rel=1e-12)


def test_grid_points_are_exact():
    for i, x1 in enumerate(INDEX_1):
        for j, x2 in enumerate(INDEX_2):
            assert lookup(INDEX_1, INDEX_2, VALUES, x1, x2) == VALUES[i][j]


@pytest.mark.parametrize(
    "index_1, index_2, values, x1, x2",
    [
        ([0.01, 0.2, 0.05], INDEX_2, VALUES, 0.1, 0.005),
        ([0.01, 0.05, 0.05], INDEX_2, VALUES, 0.1, 0.005),
        ([0.05], INDEX_2, [VALUES[1]], 0.1, 0.005),
        (INDEX_1, INDEX_2, np.transpose(VALUES), 0.1, 0.005),
        (INDEX_1, INDEX_2, VALUES[:2], 0.1, 0.005),
        (INDEX_1, INDEX_2, VALUES[0], 0.1, 0.005),
        (INDEX_1, INDEX_2, [row[:3] + [float("nan")] for row in VALUES], 0.1, 0.005),
        (INDEX_1, INDEX_2, [[str(v) for v in row] for row in VALUES], 0.1, 0.005),
        (INDEX_1, [0.001, float("inf"), 0.01, 0.03], VALUES, 0.1, 0.005),
        (INDEX_1, INDEX_2, VALUES, float("inf"), 0.005),
        (INDEX_1, INDEX_2, VALUES, 0.1, float("nan")),
    ],
    ids=[
        "unsorted-axis",
        "repeated-point",
        "single-point-axis",
        "transposed",
        "missing-row",
        "one-dimensional",
        "nan-entry",
        "string-entries",
        "inf-axis",
        "inf-x1",
        "nan-x2",
    ],
)
def test_garbled_tables_are_refused(index_1, index_2, values, x1, x2):
    with pytest.raises(ValueError):
        lookup(index_1, index_2, values, x1, x2)
