import math
from types import SimpleNamespace

import pandas as pd
import pytest
from test_between import LOADS, SLEWS, frame, grid_points, plane

from odspreadbench import flow, kit
from odspreadbench.characterise import Cell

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

INVERTER = Cell("nokit_inv", "Y", "(!A)", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), (("xn", "nfet"),), "cells/nokit_inv.spice")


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
    (slews, loads), grown, judged = flow.nldm_grid(_Setup(), INVERTER, table)
    assert judged.share_of_bound.max() <= 1
    assert slews[0] == 0.01 and slews[-1] == 1.0 and loads[0] == 0.001 and loads[-1] == 0.4
    # the delay is straight in slew at each load, so only load intervals gain points
    assert len(loads) > 4 and slews == SLEWS
    assert set(zip(grown.slew, grown.load)) == set(grid_points(slews, loads))
    # the middles of the final grid's table cells and of their sides were judged, every one of them
    assert (judged.place == "cell").sum() == 2 * (len(slews) - 1) * (len(loads) - 1)
    assert (judged.place == "side").sum() == 2 * ((len(slews) - 1) * len(loads) + len(slews) * (len(loads) - 1))
    assert calls[0] == "middles round 1" and calls[-1].startswith("middles round")


def test_grid_that_still_misses_after_its_rounds_fails(monkeypatch):
    def nominal(setup, cell, points, label, charge=True):
        # a step that no grid of geometric middles follows
        return frame([(point.slew, point.load) for point in points], lambda slew, load: 0.05 if load > 0.0123456 else 0.01), None

    monkeypatch.setattr(flow, "nominal", nominal)
    monkeypatch.setattr(flow, "table_grid", lambda setup, cell: (SLEWS, LOADS))
    monkeypatch.setattr(flow, "REFINE_ROUNDS", 2)

    table = frame(grid_points(), lambda slew, load: 0.05 if load > 0.0123456 else 0.01)
    with pytest.raises(flow.FlowError, match="nokit_inv: after 2 rounds"):
        flow.nldm_grid(_Setup(), INVERTER, table)


def test_stored_grid_needs_a_full_grid():
    table = frame(grid_points(), plane)
    assert flow.stored_grid(table, "nominal.csv") == (SLEWS, LOADS)
    with pytest.raises(flow.FlowError, match="not one full grid"):
        flow.stored_grid(table.iloc[1:], "nominal.csv")
    with pytest.raises(flow.FlowError, match="not one full grid"):
        flow.stored_grid(pd.concat([table, table.iloc[:1]]), "nominal.csv")


@pytest.mark.parametrize("place, point", [("cell", (0.0316228, 0.0031623)), ("side", (0.0316228, 0.01))])
@pytest.mark.parametrize("share, grows", [(0.89, False), (0.91, True)])
def test_grid_grows_just_past_nine_tenths_of_the_bound(monkeypatch, share, grows, place, point):
    # a flat 10 ps table, whose bound is the 2 ps floor, with one place off by the share of it: the middle of a table
    # cell, or the middle of a side (a slew middle at a grid load)
    def value(slew, load):
        return 0.010 + (0.002 * share if (slew, load) == point else 0.0)

    monkeypatch.setattr(flow, "nominal", lambda setup, cell, points, label, charge=True: (frame([(p.slew, p.load) for p in points], value), None))
    monkeypatch.setattr(flow, "table_grid", lambda setup, cell: (SLEWS, LOADS))
    monkeypatch.setattr(flow, "REFINE_ROUNDS", 1)
    if grows:
        with pytest.raises(flow.FlowError, match="past 0.9 of 5 % or 2 ps at 1 middles"):
            flow.nldm_grid(_Setup(), INVERTER, frame(grid_points(), value))
    else:
        (slews, loads), _, judged = flow.nldm_grid(_Setup(), INVERTER, frame(grid_points(), value))
        assert (slews, loads) == (SLEWS, LOADS)
        worst = judged.loc[judged.share_of_bound.idxmax()]
        assert (worst.place, worst.slew, worst.load, worst.share_of_bound) == (place, *point, pytest.approx(0.89, rel=1e-6))


def _ridge(slew, load):
    # a flat 10 ps table with a 2.8 ps ridge at the slew 0.0316 ns, tallest at the lightest load: the side of the first
    # table cell at 0.001 pF lies 1.4 times the 2 ps floor off, its middle 0.7 times
    across = max(0.0, 1 - abs(math.log(slew / 0.0316228)) / math.log(math.sqrt(10)))
    down = min(1.0, max(0.0, math.log(0.01 / load) / math.log(10)))
    return 0.010 + 0.0028 * across * down


def test_grid_gains_a_slew_where_only_a_side_misses(monkeypatch):
    monkeypatch.setattr(flow, "nominal", lambda setup, cell, points, label, charge=True: (frame([(p.slew, p.load) for p in points], _ridge), None))
    monkeypatch.setattr(flow, "table_grid", lambda setup, cell: (SLEWS, LOADS))
    (slews, loads), _, judged = flow.nldm_grid(_Setup(), INVERTER, frame(grid_points(), _ridge))
    assert slews == [0.01, 0.0316228, 0.1, 1.0] and loads == LOADS
    assert judged.share_of_bound.max() <= 0.9


def _states(first, second):
    # B1 of a made-up AOI21 on a 2 by 2 grid, the third state always fastest
    from test_liberty import CELL
    rows = []
    for when, values in (("!A1&!A2", first), ("!A1&A2", second), ("A1&!A2", [[0.001, 0.001], [0.001, 0.001]])):
        for i, slew in enumerate([0.01, 0.1]):
            for j, load in enumerate([0.001, 0.01]):
                for edge in ("rise", "fall"):
                    rows.append({"related": "B1", "when": when, "edge": edge, "slew": slew, "load": load, "delay": values[i][j], "transition": 0.02})
    return CELL, pd.DataFrame(rows)


X = [[0.010, 0.200], [0.012, 0.400]]
Y = [[0.007, 0.204], [0.009, 0.408]]


@pytest.mark.parametrize("first, second", [(X, Y), (Y, X)])
def test_reference_state_past_the_bound_below_the_slowest_stops_in_both_orders(first, second):
    # Y sums to 628 ps against X's 622 ps, but X is 3 ps slower at the two light loads, past the 2 ps floor
    cell, table = _states(first, second)
    with pytest.raises(flow.FlowError, match="B1 rise: the reference state .* lies 3.00 ps below the slowest state at 0.01 ns, 0.001 pF"):
        flow.reference_gap(cell, table, 0.002)


def test_reference_state_just_inside_the_bound_passes():
    # 1.9 ps below at the light loads, inside the 2 ps floor
    cell, table = _states(X, [[0.0081, 0.204], [0.0101, 0.408]])
    flow.reference_gap(cell, table, 0.002)
