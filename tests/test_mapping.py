import itertools
from pathlib import Path
from types import SimpleNamespace

from odspreadbench import mapping, paths
from odspreadbench.characterise import load_cells

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LIBRARY = "lib/odspreadbench__tt_025C_1v80.lib"


def test_netlist_cells_counts_multi_line_instances():
    assert mapping.netlist_cells(CASES / "mapped.v") == {"sky130_fd_sc_hd__inv_1": 1, "\\$_AND_": 1}


def test_small_design_maps_onto_the_committed_library(tmp_path):
    counts = mapping.map_design(ROOT, ROOT / LIBRARY, "designs/small.v", "small", mapping.LIBERTY, tmp_path / "small.v")
    assert set(counts) <= mapping.library_cells(ROOT / LIBRARY)

    # the mapped netlist computes the design's two outputs at every input vector
    cells = {cell.name: cell for cell in load_cells(ROOT)}
    netlist = paths.read_netlist(tmp_path / "small.v")
    for a, b, c, d in itertools.product((0, 1), repeat=4):
        values = paths.evaluate(netlist, cells, {"a": a, "b": b, "c": c, "d": d})
        assert values["y"] == 1 - (a & b & c & d), (a, b, c, d)
        assert values["z"] == (1 - (b & c & d)) & (1 - a), (a, b, c, d)


def test_aoi_design_maps_through_the_aoi21(tmp_path):
    counts = mapping.map_design(ROOT, ROOT / LIBRARY, "designs/aoi.v", "aoi", mapping.LIBERTY, tmp_path / "aoi.v")
    assert counts.get("sky130_fd_sc_hd__a21oi_1", 0) >= 2
    cells = {cell.name: cell for cell in load_cells(ROOT)}
    netlist = paths.read_netlist(tmp_path / "aoi.v")
    for a, b, c, d in itertools.product((0, 1), repeat=4):
        values = paths.evaluate(netlist, cells, {"a": a, "b": b, "c": c, "d": d})
        first = 1 - ((a & b) | c)
        assert values["y"] == 1 - ((first & d) | b), (a, b, c, d)
        assert values["z"] == 1 - ((c & d) | first), (a, b, c, d)


def test_inverter_chain_takes_the_generic_route(tmp_path):
    counts = mapping.map_design(ROOT, ROOT / LIBRARY, "designs/chain.v", "chain", "NAND", tmp_path / "chain.v")
    assert counts == {"sky130_fd_sc_hd__inv_1": 1}


def test_missing_library_and_foreign_cells_fail(tmp_path, capsys):
    arguments = SimpleNamespace(root=str(ROOT), libraries=[str(tmp_path / "absent.lib")], out=str(tmp_path))
    assert mapping.main(arguments) == 1
    foreign = tmp_path / "foreign.lib"
    foreign.write_text('library (nokit) {\n  cell ("nokit_nand2") {\n    area : 1;\n  }\n}\n')
    arguments = SimpleNamespace(root=str(ROOT), libraries=[str(foreign)], out=str(tmp_path))
    assert mapping.main(arguments) == 1
    assert "no design maps" in capsys.readouterr().err
