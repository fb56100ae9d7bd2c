import math
from types import SimpleNamespace

import pytest

from odspreadbench import flow, kit

INV_1 = SimpleNamespace(name="sky130_fd_sc_hd__inv_1")


def _setup():
    return SimpleNamespace(kit_liberty=kit.liberty_path("tt_025C_1v80"))


def test_sigma_grid_adds_the_last_intervals_middles_by_hand():
    twin_slews, twin_loads = kit.twin_grid(kit.liberty_path("tt_025C_1v80"), INV_1.name)
    slews, loads = flow.sigma_grid(_setup(), INV_1)
    assert len(slews) == 8 and len(loads) == 9
    # inv_1's last slew interval runs from 0.650743 to 1.5 ns, its last load interval from 0.0678883 to 0.181284 pF
    assert [slew for slew in slews if slew not in twin_slews] == [pytest.approx(math.sqrt(0.650743 * 1.5), abs=1e-7)]
    middle = math.sqrt(0.0678883 * 0.181284)
    assert [load for load in loads if load not in twin_loads] == [pytest.approx(middle, abs=1e-7), pytest.approx(math.sqrt(middle * 0.181284), abs=2e-7)]


def test_sigma_grid_lies_on_the_table_grid_for_every_twin():
    for name in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nor2_1",
                 "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__mux2_1"):
        cell = SimpleNamespace(name=name)
        slews, loads = flow.sigma_grid(_setup(), cell)
        table_slews, table_loads = flow.table_grid(_setup(), cell)
        assert set(slews) < set(table_slews) and set(loads) < set(table_loads)
        assert len(flow.points(slews, loads)) == 72 and len(flow.points(table_slews, table_loads)) == 110


def test_sigma_grid_off_the_table_grid_fails(monkeypatch):
    monkeypatch.setattr(flow, "table_grid", lambda setup, cell: ([0.01, 1.5], [0.0005, 0.181284]))
    with pytest.raises(flow.FlowError, match="not part of the table grid"):
        flow.sigma_grid(_setup(), INV_1)
