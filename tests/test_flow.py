import numpy as np
import pandas as pd
import pytest

from odspreadbench import flow, stats

KEY = {"related": "A", "when": "", "edge": "fall", "slew": 0.1, "load": 0.01}


def _samples(values):
    return pd.DataFrame([KEY | {"delay": value, "transition": 2 * value, "seed": seed} for seed, value in enumerate(values, 1)])


def test_sigma_is_measured_from_the_fitted_median():
    values = np.random.default_rng(3).normal(0.050, 0.002, 200)
    spread = stats.fit_spread(values)

    # a nominal value a quarter sigma off the mean must not move early or late
    nominal = pd.DataFrame([KEY | {"delay": 0.0505, "transition": 0.101}])
    table = flow.spreads(_samples(values), nominal).set_index("quantity")
    assert table.loc["delay", "early"] == pytest.approx(spread.median - spread.low)
    assert table.loc["delay", "late"] == pytest.approx(spread.high - spread.median)
    assert table.loc["delay", "early"] / table.loc["delay", "late"] == pytest.approx(1.0, abs=0.1)
    assert table.loc["delay", "nominal"] == 0.0505
    assert table.loc["delay", "median"] == pytest.approx(spread.median)


def test_missing_nominal_run_fails():
    values = np.random.default_rng(3).normal(0.050, 0.002, 200)
    nominal = pd.DataFrame([KEY | {"slew": 0.2, "delay": 0.05, "transition": 0.1}])
    with pytest.raises(flow.FlowError, match="no nominal run"):
        flow.spreads(_samples(values), nominal)


def test_pacing_takes_the_shortest_edge_and_the_slowest_settling():
    setup = type("Setup", (), {"header": type("Header", (), {"time_scale": 1e-9})()})()
    table = pd.DataFrame([KEY | {"delay": 0.3, "transition": 0.4}, KEY | {"edge": "rise", "delay": 0.5, "transition": 0.2}])
    step, settle = flow.pacing(setup, table, margin=0.5)[flow.Point(0.1, 0.01)]
    assert step == pytest.approx(0.5 * 0.2e-9 / 40)

    # 1.5 times the slower delay and eight of the longer edges, over the margin, plus 10 ps
    assert settle == pytest.approx((1.5 * 0.5e-9 + 8 * 0.4e-9) / 0.5 + 10e-12)
