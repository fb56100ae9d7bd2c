from pathlib import Path
from types import SimpleNamespace

from odspreadbench import mapping

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LIBRARY = "lib/odspreadbench__tt_025C_1v80.lib"


def test_netlist_cells_counts_multi_line_instances():
    assert mapping.netlist_cells(CASES / "mapped.v") == {"sky130_fd_sc_hd__inv_1": 1, "\\$_AND_": 1}


def test_small_design_maps_onto_the_committed_library(tmp_path):
    counts = mapping.map_design(ROOT, ROOT / LIBRARY, "designs/small.v", "small", "NAND", tmp_path / "small.v")
    assert set(counts) == {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1"}


def test_missing_library_and_foreign_cells_fail(tmp_path, capsys):
    arguments = SimpleNamespace(root=str(ROOT), libraries=[str(tmp_path / "absent.lib")], out=str(tmp_path))
    assert mapping.main(arguments) == 1
    foreign = tmp_path / "foreign.lib"
    foreign.write_text('library (nokit) {\n  cell ("nokit_nand2") {\n    area : 1;\n  }\n}\n')
    arguments = SimpleNamespace(root=str(ROOT), libraries=[str(foreign)], out=str(tmp_path))
    assert mapping.main(arguments) == 1
    assert "no design maps" in capsys.readouterr().err
