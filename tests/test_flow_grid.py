import math
from types import SimpleNamespace

import pandas as pd
import pytest
from test_between import LOADS, SLEWS, frame, grid_points, plane

from odspreadbench import flow, kit

INV_1 = SimpleNamespace(name="sky130_fd_sc_hd__inv_1")


def _setup():
    return SimpleNamespace(kit_liberty=kit.liberty_path("tt_025C_1v80"))


def test_table_grid_adds_the_upper_intervals_middles_by_hand():
    twin_slews, twin_loads = kit.twin_grid(kit.liberty_path("tt_025C_1v80"), INV_1.name)
    slews, loads = flow.table_grid(_setup(), INV_1)
    assert len(slews) == 10 and len(loads) == 11
    added = [slew for slew in slews if slew not in twin_slews]
    assert added == [pytest.approx(math.sqrt(low * high), abs=1e-7) for low, high in zip(twin_slews[3:6], twin_slews[4:7])]

    # inv_1's last load interval runs from 0.0678883 to 0.181284 pF and is split twice over
    middle = math.sqrt(0.0678883 * 0.181284)
    assert [load for load in loads if load > 0.0678883 and load < 0.181284] == [
        pytest.approx(math.sqrt(0.0678883 * middle), abs=2e-7), pytest.approx(middle, abs=1e-7), pytest.approx(math.sqrt(middle * 0.181284), abs=2e-7)]


def test_sigma_takes_the_whole_table_grid_of_every_twin():
    for name in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nor2_1",
                 "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__mux2_1"):
        cell = SimpleNamespace(name=name)
        assert flow.sigma_grid(_setup(), cell) == flow.table_grid(_setup(), cell)
        assert len(flow.points(*flow.sigma_grid(_setup(), cell))) == 110


# the grid of the nominal tables

class _Setup:
    header = kit.read_header(kit.liberty_path())


def _bent(slew, load):
    # a delay that bends in load at slow slews, as a slow ramp into a light load does
    return 0.01 + 5 * slew * math.sqrt(load) + 2 * load


def test_grid_gains_points_where_the_middles_miss(monkeypatch):
    calls = []

    def nominal(setup, cell, points, label, charge=True):
        calls.append(label)
        return frame([(point.slew, point.load) for point in points], _bent), None

    monkeypatch.setattr(flow, "nominal", nominal)
    monkeypatch.setattr(flow, "table_grid", lambda setup, cell: (SLEWS, [0.001, 0.01, 0.1, 0.4]))
    table = frame(grid_points(SLEWS, [0.001, 0.01, 0.1, 0.4]), _bent)
    (slews, loads), grown, judged = flow.nldm_grid(_Setup(), None, table)
    assert judged.share_of_bound.max() <= 1
    assert slews[0] == 0.01 and slews[-1] == 1.0 and loads[0] == 0.001 and loads[-1] == 0.4
    # the delay is straight in slew at each load, so only load intervals gain points
    assert len(loads) > 4 and slews == SLEWS
    assert set(zip(grown.slew, grown.load)) == set(grid_points(slews, loads))
    # the middles of the final grid were judged, every one of them
    assert len(judged) == 2 * (len(slews) - 1) * (len(loads) - 1)
    assert calls[0] == "middles round 1" and calls[-1].startswith("middles round")


def test_grid_that_still_misses_after_its_rounds_fails(monkeypatch):
    def nominal(setup, cell, points, label, charge=True):
        # a step that no grid of geometric middles follows
        return frame([(point.slew, point.load) for point in points], lambda slew, load: 0.05 if load > 0.0123456 else 0.01), None

    monkeypatch.setattr(flow, "nominal", nominal)
    monkeypatch.setattr(flow, "table_grid", lambda setup, cell: (SLEWS, LOADS))
    monkeypatch.setattr(flow, "REFINE_ROUNDS", 2)

    class Named:
        name = "nokit_inv"

    table = frame(grid_points(), lambda slew, load: 0.05 if load > 0.0123456 else 0.01)
    with pytest.raises(flow.FlowError, match="nokit_inv: after 2 rounds"):
        flow.nldm_grid(_Setup(), Named(), table)


def test_stored_grid_needs_a_full_grid():
    table = frame(grid_points(), plane)
    assert flow.stored_grid(table, "nominal.csv") == (SLEWS, LOADS)
    with pytest.raises(flow.FlowError, match="not one full grid"):
        flow.stored_grid(table.iloc[1:], "nominal.csv")
    with pytest.raises(flow.FlowError, match="not one full grid"):
        flow.stored_grid(pd.concat([table, table.iloc[:1]]), "nominal.csv")
