from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from liberty.parser import parse_liberty

from odspreadbench import verify

CASES = Path(__file__).parent / "cases"


def test_points_list_reads(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text('[[point]]\ncell = "c"\nrelated = "A"\nedge = "rise"\nslew = 0.08\nload = 0.006\nwhy = "off the grid"\n')
    points = verify.read_points(path)
    assert points == [verify.CheckPoint("c", "A", "rise", 0.08, 0.006, "off the grid")]


@pytest.mark.parametrize("text", [
    "",
    '[[point]]\ncell = "c"\nrelated = "A"\nedge = "rise"\nslew = 0.08\nwhy = "no load"\n',
    '[[point]]\ncell = "c"\nrelated = "A"\nedge = "up"\nslew = 0.08\nload = 0.006\nwhy = "bad edge"\n',
    '[[point]]\ncell = "c"\nrelated = "A"\nedge = "rise"\nslew = -1\nload = 0.006\nwhy = "negative"\n',
    '[[point]\ncell = ',
])
def test_garbled_points_fail(tmp_path, text):
    path = tmp_path / "points.toml"
    path.write_text(text)
    with pytest.raises(verify.CheckError):
        verify.read_points(path)


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(verify.CheckError, match="missing"):
        verify.read_points(tmp_path / "absent.toml")


def _table(half_widths, quantity="delay", sigma_type="late"):
    return pd.DataFrame({"quantity": quantity, "sigma_type": sigma_type, "half_width_pct": half_widths})


def test_class_bound_widens_only_past_ten_percent():
    assert verify.class_bounds(_table([9.0, 10.0, 30.0])).bound_pct.iloc[0] == 10.0
    assert verify.class_bounds(_table([9.0, 10.01, 30.0])).bound_pct.iloc[0] == 20.0
    both = pd.concat([_table([5.0], "delay", "early"), _table([15.0], "transition", "late")])
    bounds = verify.class_bounds(both).set_index(["quantity", "sigma_type"])
    assert bounds.loc[("delay", "early"), "bound_pct"] == 10.0
    assert bounds.loc[("transition", "late"), "bound_pct"] == 20.0


def test_judge_just_inside_and_just_past_the_bound():
    bounds = verify.class_bounds(_table([5.0]))

    # 10 % of 0.02 ns is 2 ps, above the 1 ps floor
    rows = _table([5.0] * 4).assign(reference=0.02, liberty=[0.0219, 0.0201 + 0.002, 0.0181, 0.0179])
    judged = verify.judge(rows, bounds, 1000.0)
    assert list(judged.passed) == [True, False, True, False]

    # below 10 ps the 1 ps floor governs
    rows = _table([5.0] * 2).assign(reference=0.005, liberty=[0.00599, 0.00601])
    assert list(verify.judge(rows, bounds, 1000.0).passed) == [True, False]


SMALL = """library (nokit) {
  cell ("c") {
    pin ("Y") {
      timing () {
        related_pin : "A";
        ocv_sigma_cell_rise ("lvf") {
          sigma_type : "early";
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("1, 2", "3, 5");
        }
      }
    }
  }
}
"""


def test_sigma_table_lookup_and_missing_tables():
    library = parse_liberty(SMALL)
    index_1, index_2, values = verify.sigma_table(library, "c", "A", "delay", "rise", "early")
    assert list(index_1) == [0.1, 0.2] and np.allclose(values, [[1, 2], [3, 5]])
    with pytest.raises(verify.CheckError, match="sigma_type late"):
        verify.sigma_table(library, "c", "A", "delay", "rise", "late")
    with pytest.raises(verify.CheckError, match="related pin B"):
        verify.sigma_table(library, "c", "B", "delay", "rise", "early")
    with pytest.raises(verify.CheckError, match="appears 0 times"):
        verify.sigma_table(library, "d", "A", "delay", "rise", "early")


def test_unreadable_liberty_fails(tmp_path):
    path = tmp_path / "bad.lib"
    path.write_text("library (x) { cell (")
    with pytest.raises(verify.CheckError, match="does not parse"):
        verify.read_library(path)
    with pytest.raises(verify.CheckError, match="missing"):
        verify.read_library(tmp_path / "absent.lib")


def test_a_cell_in_two_libraries_counts_once():
    row = {"cell": "c", "related": "A", "edge": "rise", "slew": 0.08, "load": 0.006, "quantity": "delay", "sigma_type": "late"}
    twice = pd.DataFrame([row | {"half_width_pct": 15.0}] * 2 + [row | {"cell": "d", "half_width_pct": 5.0}, row | {"cell": "e", "half_width_pct": 6.0}])
    assert verify.class_bounds(twice).bound_pct.iloc[0] == 10.0


def test_command_fails_on_a_missing_points_file(tmp_path, capsys):
    from types import SimpleNamespace
    root = Path(__file__).resolve().parent.parent
    arguments = SimpleNamespace(root=str(root), points=str(tmp_path / "absent.toml"), corner="tt_025C_1v80",
                                build="build", libraries=["lib/odspreadbench__tt_025C_1v80.lib"], report=str(tmp_path / "sigma"))
    assert verify.main(arguments) == 1
    assert "missing" in capsys.readouterr().err
