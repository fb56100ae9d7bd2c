import math
from types import SimpleNamespace

import pytest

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
