import re
from pathlib import Path

import pytest

from odspreadbench import characterise, kit
from odspreadbench.characterise import Corner, Point

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def header():
    return kit.read_header(kit.liberty_path())


@pytest.fixture(scope="module")
def nand3():
    return characterise.load_cells(ROOT, ["sky130_fd_sc_hd__nand3_1"])[0]


def test_cell_list_and_netlists():
    cells = characterise.load_cells(ROOT)
    names = [cell.name for cell in cells]
    assert "sky130_fd_sc_hd__inv_1" in names and "sky130_fd_sc_hd__nand3_1" in names
    inverter = cells[names.index("sky130_fd_sc_hd__inv_1")]
    assert inverter.inputs == ["A"]
    assert inverter.devices == (("xn", "sky130_fd_pr__nfet_01v8"), ("xp", "sky130_fd_pr__pfet_01v8"))


def test_unknown_cell_and_garbled_netlists(tmp_path):
    with pytest.raises(characterise.CellError, match="nokit_cell"):
        characterise.load_cells(ROOT, ["nokit_cell"])
    with pytest.raises(characterise.CellError, match="too few fields"):
        characterise.read_netlist(CASES / "garbled_netlist.spice", "nokit_inv")
    with pytest.raises(characterise.CellError, match="missing"):
        characterise.read_netlist(tmp_path / "absent.spice", "nokit_inv")
    with pytest.raises(characterise.CellError, match="no subcircuit"):
        characterise.read_netlist(CASES / "garbled_netlist.spice", "nokit_other")


def test_ramp_is_the_slew_over_sixty_percent(header):
    times = characterise._edge_times(Point(0.06, 0.01), header)
    assert times["ramp"] == pytest.approx(0.1e-9)
    assert times["load"] == pytest.approx(10e-15)
    assert times["second"] == pytest.approx(times["start"] + times["ramp"] + times["width"])
    assert times["stop"] > times["second"] + times["ramp"]


def test_deck_drives_the_related_pin_and_holds_the_side_pins(header, nand3):
    arc = [arc for arc in nand3.arcs() if arc.related == "B"][0]
    runs = characterise.state_runs(arc.states[0], [Point(0.06, 0.01)])
    corner = Corner("tt_025C_1v80", "tt", 1.8, 25)
    text, expect = characterise.deck(nand3, runs, header, corner, "models.spice", "test")
    assert "alter @vb[pulse] = [ 0 1.8 1e-11 1e-10 1e-10" in text
    assert "alter @va[pulse] = [ 1.8 1.8 " in text and "alter @vc[pulse] = [ 1.8 1.8 " in text
    assert "alter cload = 1e-14" in text
    assert re.search(r"meas tran dp0f trig v\(in_b\) val=0.9 rise=1 targ v\(out\) val=0.9 fall=1", text)
    assert re.search(r"meas tran tp0f trig v\(out\) val=1.44 fall=1 targ v\(out\) val=0.36 fall=1", text)
    assert re.search(r"meas tran tp0r trig v\(out\) val=0.36 rise=1 targ v\(out\) val=1.44 rise=1", text)
    assert sorted(expect) == ["dp0f", "dp0r", "tp0f", "tp0r"]
    assert ".option seed" not in text and "delvto" not in text

    text, expect = characterise.deck(nand3, runs, header, corner, "models.spice", "test", seed=5)
    assert ".option seed=5" in text
    assert "let dv_xnc = @m.xdut.xnc.msky130_fd_pr__nfet_01v8[delvto]" in text
    assert "dv_xpa" in expect and len([name for name in expect if name.startswith("dv_")]) == 6


def test_charge_run_added_once(header, nand3):
    arc = nand3.arcs()[0]
    runs = characterise.state_runs(arc.states[0], [Point(0.01, 0.001), Point(0.1, 0.01), Point(1.0, 0.1)], charge=True)
    charged = [run for run in runs if run.charge]
    assert len(charged) == 1 and charged[0].point == Point(0.1, 0.001)


def test_pacing_reaches_the_runs():
    state = characterise.load_cells(ROOT, ["sky130_fd_sc_hd__inv_1"])[0].arcs()[0].states[0]
    points = [Point(0.01, 0.001), Point(0.1, 0.01)]
    runs = characterise.state_runs(state, points, charge=True, pacing={Point(0.1, 0.001): (1e-12, 2e-10), Point(0.01, 0.001): (3e-13, 1e-10)})
    assert [(run.charge, run.step, run.settle) for run in runs] == [(False, 3e-13, 1e-10), (False, None, None), (True, 1e-12, 2e-10)]


def _shifted_runs(cell, first, second):
    state = cell.arcs()[0].states[0]
    point = Point(0.1, 0.005)
    return [characterise.Run("p0", state, point, shifts=first), characterise.Run("p1", state, point, shifts=second)]


def test_deck_with_shifted_runs_sets_every_device_in_every_run(header):
    cell = characterise.load_cells(ROOT, ["sky130_fd_sc_hd__inv_1"])[0]
    corner = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
    moved = (("xn", "sky130_fd_pr__nfet_01v8", 0.035), ("xp", "sky130_fd_pr__pfet_01v8", 0.0))
    zero = (("xn", "sky130_fd_pr__nfet_01v8", 0.0), ("xp", "sky130_fd_pr__pfet_01v8", 0.0))

    # a nominal run after a shifted one would keep the shift without its own zeros
    text, _ = characterise.deck(cell, _shifted_runs(cell, moved, zero), header, corner, "models.spice", "shifts")
    lines = [line for line in text.splitlines() if "[delvto]" in line]
    assert lines[2:] == ["alter @m.xdut.xn.msky130_fd_pr__nfet_01v8[delvto] = 0", "alter @m.xdut.xp.msky130_fd_pr__pfet_01v8[delvto] = 0"]
    for first, second in ((moved, ()), ((), moved), (moved, moved[:1])):
        with pytest.raises(characterise.CellError, match="every device"):
            characterise.deck(cell, _shifted_runs(cell, first, second), header, corner, "models.spice", "shifts")
