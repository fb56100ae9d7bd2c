import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest
from liberty.parser import parse_liberty

from odspreadbench import verify
from odspreadbench.characterise import load_cells

ROOT = Path(__file__).resolve().parent.parent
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
    '[[point]]\ncell = "c"\nrelated = "S"\nedge = "rise"\nslew = 0.08\nload = 0.006\nwhy = "bad sense"\nsense = "non_unate"\n',
])
def test_garbled_points_fail(tmp_path, text):
    path = tmp_path / "points.toml"
    path.write_text(text)
    with pytest.raises(verify.CheckError):
        verify.read_points(path)


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(verify.CheckError, match="missing"):
        verify.read_points(tmp_path / "absent.toml")


def _table(half_widths, quantity="delay", sigma_type="late", plain=None):
    plain = half_widths if plain is None else plain
    return pd.DataFrame({"quantity": quantity, "sigma_type": sigma_type, "half_width_pct": half_widths, "plain_half_width_pct": plain})


@pytest.mark.parametrize("corrected, plain, bound", [(5.0, 15.0, 10.0), (15.0, 5.0, 20.0)])
def test_class_bound_follows_the_corrected_half_width(corrected, plain, bound):
    bounds = verify.class_bounds(_table([corrected], plain=[plain]))
    assert bounds.bound_pct.iloc[0] == bound
    assert bounds.median_plain_half_width_pct.iloc[0] == plain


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


def test_floor_governs_a_wide_class_below_five_picoseconds():
    bounds = verify.class_bounds(_table([15.0]))
    assert bounds.bound_pct.iloc[0] == 20.0

    # 20 % of 4 ps is 0.8 ps, under the 1 ps floor
    rows = _table([15.0] * 4).assign(reference=0.004, liberty=[0.00499, 0.00301, 0.00501, 0.00299])
    judged = verify.judge(rows, bounds, 1000.0)
    assert list(judged.passed) == [True, True, False, False]
    assert not judged.percent_governs.any()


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


def _select_library():
    from test_liberty import _mux_result

    from odspreadbench import kit, liberty

    return parse_liberty(liberty.library(kit.read_header(kit.liberty_path()), "tt_025C_1v80", [_mux_result()], "method a", "test library"))


def test_select_pin_table_needs_the_point_sense():
    library = _select_library()
    with pytest.raises(verify.CheckError, match="2 timing groups for related pin S; a point on a pin with a timing group for each sense names its sense"):
        verify.sigma_table(library, "nokit_mux2", "S", "delay", "rise", "late")
    # the positive group carries the faster state's sigma (0.002), the negative group the slower one's (0.002 / 1.5)
    _, _, positive = verify.sigma_table(library, "nokit_mux2", "S", "delay", "rise", "late", "positive_unate")
    _, _, negative = verify.sigma_table(library, "nokit_mux2", "S", "delay", "rise", "late", "negative_unate")
    assert np.allclose(positive, 0.002) and np.allclose(negative, 0.002 / 1.5)
    with pytest.raises(verify.CheckError, match="0 timing groups for related pin A0 with timing_sense negative_unate"):
        verify.sigma_table(library, "nokit_mux2", "A0", "delay", "rise", "late", "negative_unate")


def test_sigma_table_of_an_arc_with_states_is_the_group_without_when():
    from test_liberty import _result

    from odspreadbench import kit, liberty

    library = parse_liberty(liberty.library(kit.read_header(kit.liberty_path()), "tt_025C_1v80", [_result()], "method a", "test library"))
    # the reference state of B1, !A1&A2, whose delay summed over the table is the largest, with its late sigma of 0.0021
    _, _, values = verify.sigma_table(library, "nokit_a21oi", "B1", "delay", "rise", "late")
    assert np.allclose(values, 0.0021)


def test_sigma_table_of_one_state_is_its_group_under_when():
    from test_liberty import _result

    from odspreadbench import kit, liberty

    library = parse_liberty(liberty.library(kit.read_header(kit.liberty_path()), "tt_025C_1v80", [_result()], "method a", "test library"))
    # the made-up states carry late sigma 0.002, 0.0021 and 0.0022 at every entry
    for condition, late in (("!A1&!A2", 0.002), ("!A1&A2", 0.0021), ("A1&!A2", 0.0022)):
        _, _, values = verify.sigma_table(library, "nokit_a21oi", "B1", "delay", "rise", "late", "", condition)
        assert np.allclose(values, late)
    with pytest.raises(verify.CheckError, match="0 timing groups for related pin B1 and when A1&A2"):
        verify.sigma_table(library, "nokit_a21oi", "B1", "delay", "rise", "late", "", "A1&A2")


def test_point_group_of_a_select_pin():
    from test_liberty import MUX

    point = verify.CheckPoint("nokit_mux2", "S", "rise", 0.08, 0.006, "off the grid")
    with pytest.raises(verify.CheckError, match="a timing group for each sense, and the point names none"):
        verify.point_group(MUX, point)
    for sense, when in (("positive_unate", "!A0&A1"), ("negative_unate", "A0&!A1")):
        group = verify.point_group(MUX, verify.CheckPoint("nokit_mux2", "S", "rise", 0.08, 0.006, "off the grid", sense))
        assert (group.sense, [state.when() for state in group.states]) == (sense, [when])
    assert verify.point_group(MUX, verify.CheckPoint("nokit_mux2", "A0", "rise", 0.08, 0.006, "off the grid")).sense == "positive_unate"
    with pytest.raises(verify.CheckError, match="no arc from B"):
        verify.point_group(MUX, verify.CheckPoint("nokit_mux2", "B", "rise", 0.08, 0.006, "off the grid"))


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
    row = {"cell": "c", "related": "A", "sense": "negative_unate", "condition": "", "edge": "rise", "slew": 0.08, "load": 0.006, "quantity": "delay", "sigma_type": "late"}
    row |= {"plain_half_width_pct": 12.0}
    twice = pd.DataFrame([row | {"half_width_pct": 15.0}] * 2 + [row | {"cell": "d", "half_width_pct": 5.0}, row | {"cell": "e", "half_width_pct": 6.0}])
    assert verify.class_bounds(twice).bound_pct.iloc[0] == 10.0


def test_the_two_timing_groups_of_a_select_pin_count_twice():
    row = {"cell": "c", "related": "S", "condition": "", "edge": "rise", "slew": 0.08, "load": 0.006, "quantity": "delay", "sigma_type": "late",
           "plain_half_width_pct": 12.0}
    groups = pd.DataFrame([row | {"sense": "positive_unate", "half_width_pct": 15.0}, row | {"sense": "negative_unate", "half_width_pct": 15.0},
                           row | {"cell": "d", "sense": "negative_unate", "half_width_pct": 5.0}])
    # the median of 15, 15 and 5 is wide; counted once, the median of 15 and 5 would be 10, and narrow
    assert verify.class_bounds(groups).bound_pct.iloc[0] == verify.WIDE_PCT


def test_command_fails_on_a_missing_points_file(tmp_path, capsys):
    from types import SimpleNamespace
    root = Path(__file__).resolve().parent.parent
    arguments = SimpleNamespace(root=str(root), points=str(tmp_path / "absent.toml"), corner="tt_025C_1v80",
                                build="build", libraries=["lib/odspreadbench__tt_025C_1v80.lib"], report=str(tmp_path / "sigma"))
    assert verify.main(arguments) == 1
    assert "missing" in capsys.readouterr().err


def _cell(name):
    tables = []
    for table in verify.TABLES.values():
        for sigma_type in ("early", "late"):
            tables.append(f'''        {table} ("lvf") {{
          sigma_type : "{sigma_type}";
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("1, 2", "3, 4");
        }}''')
    body = "\n".join(tables)
    return f'''  cell ("{name}") {{
    pin ("Y") {{
      timing () {{
        related_pin : "A";
{body}
      }}
    }}
  }}'''


def _point(cell, slew=0.15, load=0.015, edge="rise"):
    return verify.CheckPoint(cell, "A", edge, slew, load, "inside the table")


@pytest.fixture
def two_cells(tmp_path):
    path = tmp_path / "two.lib"
    path.write_text("library (nokit) {\n" + _cell("c") + "\n" + _cell("d") + "\n}\n")
    return path


def test_library_points_take_every_cell(two_cells):
    points = [_point("c"), _point("d", edge="fall")]
    _, chosen = verify.library_points(two_cells, points)
    assert chosen == {"c": [points[0]], "d": [points[1]]}

    # a point of a cell that the library lacks fails, unless the library is a sample
    with pytest.raises(verify.CheckError, match="two.lib has no cell e, which the check points name"):
        verify.library_points(two_cells, points + [_point("e")])
    _, chosen = verify.library_points(two_cells, points + [_point("e")], sample=True)
    assert chosen == {"c": [points[0]], "d": [points[1]]}


def test_a_cell_without_check_points_fails(two_cells):
    with pytest.raises(verify.CheckError, match="cell d has no check points"):
        verify.library_points(two_cells, [_point("c")])
    with pytest.raises(verify.CheckError, match="cell d has no check points"):
        verify.library_points(two_cells, [_point("c"), _point("e")], sample=True)


@pytest.mark.parametrize("slew, load, inside", [
    (0.1, 0.01, True), (0.2, 0.02, True),
    (0.0999, 0.015, False), (0.2001, 0.015, False), (0.15, 0.00999, False), (0.15, 0.02001, False),
])
def test_a_check_point_beyond_the_table_fails(two_cells, slew, load, inside):
    points = [_point("c", slew, load), _point("d")]
    if inside:
        verify.library_points(two_cells, points)
    else:
        with pytest.raises(verify.CheckError, match="lies outside"):
            verify.library_points(two_cells, points)


STATES = ["!A1&!A2", "!A1&A2", "A1&!A2"]


@pytest.mark.parametrize("swap, chosen", [(False, "!A1&A2"), (True, "!A1&!A2")])
def test_library_names_the_reference_state_in_both_orders(swap, chosen):
    from test_liberty import _result

    from odspreadbench import kit, liberty

    result = _result()
    if swap:
        nominal = result.nominal
        first, second = (nominal.related == "B1") & (nominal["when"] == "!A1&!A2"), (nominal.related == "B1") & (nominal["when"] == "!A1&A2")
        nominal.loc[first, "when"], nominal.loc[second, "when"] = "!A1&A2", "!A1&!A2"
    library = parse_liberty(liberty.library(kit.read_header(kit.liberty_path()), "tt_025C_1v80", [result], "method a", "test library"))
    assert verify.library_reference_state(library, "nokit_a21oi", "B1", "negative_unate", "fall", STATES) == chosen
    with pytest.raises(verify.CheckError, match="0 timing groups for related pin B1 with timing_sense negative_unate and when A1&A2"):
        verify.library_reference_state(library, "nokit_a21oi", "B1", "negative_unate", "fall", STATES + ["A1&A2"])


def test_group_without_when_takes_the_rows_of_the_reference_state():
    from test_liberty import _result

    from odspreadbench import kit, liberty

    library = parse_liberty(liberty.library(kit.read_header(kit.liberty_path()), "tt_025C_1v80", [_result()], "method a", "test library"))
    common = {"cell": "nokit_a21oi", "related": "B1", "sense": "negative_unate", "group": "", "states": ";".join(STATES), "edge": "rise",
              "slew": 0.05, "load": 0.005, "quantity": "delay", "sigma_type": "late"}
    rows = pd.DataFrame([common | {"condition": when, "when": when, "reference": 0.001 * (number + 1)} for number, when in enumerate(STATES)]
                        + [common | {"related": "A1", "states": "A2&!B1", "condition": "", "when": "A2&!B1", "reference": 0.009}])
    added = verify.with_reference_states(library, "nokit_a21oi", rows)
    assert len(added) == len(rows) + 1
    [row] = added[(added.related == "B1") & (added.condition == "")].itertuples()
    assert (row.when, row.reference) == ("!A1&A2", 0.002)
    assert len(added[(added.related == "A1")]) == 1


def _scored(samples, at_draws, reference=0.01):
    row = {"cell": "c", "related": "A", "when": "", "edge": "rise", "slew": 0.08, "load": 0.006, "quantity": "delay", "exact": reference, "reference": reference}
    return pd.DataFrame([row | {"sigma_type": kind, "samples": samples, "at_draws": at_draws} for kind in ("early", "late")])


def test_score_difference_takes_the_corrected_estimates_of_both_sets():
    rng = np.random.default_rng(5)
    first, second = np.exp(rng.normal(-4.6, 0.1, 200)), np.exp(rng.normal(-4.6, 0.1, 200))

    # a surrogate that follows each sample to a 0.5 % residual, a twentieth of its spread, leaves a tenth or less of the plain width
    close = [verify.difference_half_widths(_scored(second, second * (1 + 0.005 * rng.standard_normal(200))),
                                           _scored(first, first * (1 + 0.005 * rng.standard_normal(200))))]
    plain = [verify.difference_half_widths(_scored(second, np.full(200, 0.01) + 1e-4 * rng.standard_normal(200)),
                                           _scored(first, np.full(200, 0.01) + 1e-4 * rng.standard_normal(200)))]
    assert max(close[0]) < 0.1 * min(plain[0])

    with pytest.raises(verify.CheckError, match="no seeds 1 to 200 reference"):
        verify.difference_half_widths(_scored(second, second).assign(slew=0.1), _scored(first, first))


# reference and score

KEY = {"related": "A", "when": "", "edge": "fall", "slew": 0.08, "load": 0.006}


def _estimates(early, late, plain_early, plain_late):
    row = {}
    for sigma_type, value, plain_value in (("early", early, plain_early), ("late", late, plain_late)):
        row |= {sigma_type: value, f"{sigma_type}_low": 0.9 * value, f"{sigma_type}_high": 1.1 * value,
                f"plain_{sigma_type}": plain_value, f"plain_{sigma_type}_low": 0.8 * plain_value, f"plain_{sigma_type}_high": 1.2 * plain_value,
                f"surrogate_{sigma_type}": 0.95 * value, f"exact_{sigma_type}": 1.05 * value}
    return row


def test_reference_is_the_corrected_estimate(monkeypatch):
    [cell] = load_cells(ROOT, ["sky130_fd_sc_hd__inv_1"])
    nominal = pd.DataFrame([KEY | {"delay": 0.05, "transition": 0.04}])
    samples = pd.DataFrame(columns=list(KEY) + ["seed", "delay", "transition"])
    corrected = pd.DataFrame([KEY | {"quantity": "delay"} | _estimates(0.010, 0.011, 0.012, 0.014),
                              KEY | {"quantity": "transition"} | _estimates(0.020, 0.022, 0.024, 0.027)])
    lumped = pd.DataFrame([KEY | {"quantity": "delay", "early": 0.0105, "late": 0.0115}, KEY | {"quantity": "transition", "early": 0.021, "late": 0.023}])
    monkeypatch.setattr(verify.flow, "nominal", lambda *arguments, **keywords: (nominal, None))
    monkeypatch.setattr(verify.flow, "pacing", lambda *arguments, **keywords: {})
    monkeypatch.setattr(verify.flow, "monte_carlo", lambda *arguments, **keywords: (samples, pd.DataFrame()))
    monkeypatch.setattr(verify.tables, "with_method_b", lambda *arguments, **keywords: (None, SimpleNamespace(sigma=lumped), corrected))

    table = verify.reference(SimpleNamespace(), cell, [verify.CheckPoint(cell.name, "A", "fall", 0.08, 0.006, "stubbed runs")])
    table = table.set_index(["quantity", "sigma_type"])
    expected = {("delay", "early"): (0.010, 0.012, 0.0105), ("delay", "late"): (0.011, 0.014, 0.0115),
                ("transition", "early"): (0.020, 0.024, 0.021), ("transition", "late"): (0.022, 0.027, 0.023)}
    for key, (reference, plain, method_b) in expected.items():
        row = table.loc[key]
        assert (row.reference, row.plain, row.method_b) == pytest.approx((reference, plain, method_b), rel=1e-12), key
        assert (row.low, row.high) == pytest.approx((0.9 * reference, 1.1 * reference), rel=1e-12), key
        assert row.half_width_pct == pytest.approx(10.0, rel=1e-9) and row.plain_half_width_pct == pytest.approx(20.0, rel=1e-9)
    assert table.nominal.tolist() == [0.05, 0.05, 0.04, 0.04]


def test_score_class_takes_the_plain_error_against_the_plain_reference():
    rows = pd.DataFrame([KEY | {"cell": "c", "quantity": "delay", "sigma_type": "early", "half_width_pct": 5.0, "plain_half_width_pct": 9.0,
                                "liberty": 0.011, "reference": 0.010, "plain": 0.013}])
    bounds = verify.class_bounds(rows)
    judged = verify.judge(rows, bounds, 1000.0).assign(difference_half_width_pct=4.0)
    classes = verify.score_classes(judged, bounds).iloc[0]

    # 2 ps off the plain 13 ps, and 1 ps off the corrected 10 ps
    assert classes.median_plain_error_pct == pytest.approx(15.38, abs=0.01)
    assert classes.median_error_pct == pytest.approx(10.0, rel=1e-9)


def _score_table(library, errors):
    rows = []
    for index, error in enumerate(errors):
        rows.append({"cell": "sky130_fd_sc_hd__inv_1", "related": "A", "sense": "negative_unate", "condition": "", "when": "", "edge": "fall", "slew": 0.08 + index, "load": 0.006,
                     "why": "stubbed", "quantity": "delay", "sigma_type": "late", "nominal": 0.05, "reference": 0.004, "low": 0.0038,
                     "high": 0.0042, "half_width_pct": 5.0, "plain": 0.0041, "plain_low": 0.0037, "plain_high": 0.0045,
                     "plain_half_width_pct": 9.8, "surrogate": 0.0042, "exact": 0.0041, "method_b": 0.0044, "liberty": 0.004 * (1 + error),
                     "library": str(library), "samples": None, "at_draws": None})
    return pd.DataFrame(rows)


MISSED = "spec:sigma-seeds:sky130_fd_sc_hd__inv_1/A/fall/delay/late/1.08ns/0.006pF"
INSIDE = "spec:sigma-seeds:sky130_fd_sc_hd__inv_1/A/fall/delay/late/0.08ns/0.006pF"


@pytest.mark.parametrize("listed, code, reason", [
    ((MISSED,), 0, "1 comparisons outside their class bound, each listed in signoff/pending"),
    ((MISSED, INSIDE), 1, "0 comparisons outside their class bound are not in signoff/pending and 1 rows of it stand for comparisons inside"),
])
def test_score_verdict_fails_on_a_stale_pending_row(tmp_path, monkeypatch, listed, code, reason):
    # a 30 % error on 4 ps is 1.2 ps, past both 10 % and 1 ps, and 5 % is inside
    library = ROOT / "lib" / "odspreadbench__tt_025C_1v80.lib"
    table = _score_table(library, (0.05, -0.3))
    monkeypatch.setattr(verify, "reference", lambda *arguments, **keywords: table)
    monkeypatch.setattr(verify, "check_library", lambda *arguments, **keywords: table)
    monkeypatch.setattr(verify, "difference_half_widths", lambda table, gated: [4.0] * len(table))
    monkeypatch.setattr(verify, "pending_rows", lambda path, prefix: {key: "stubbed" for key in listed})
    arguments = SimpleNamespace(root=str(ROOT), points=str(ROOT / "verify" / "points.toml"), corner="tt_025C_1v80", build="build",
                                libraries=[str(library)], sample=[], report=str(tmp_path / "sigma"), score=True, seeds="201-400")
    assert verify.main(arguments) == code
    recorded = json.loads((tmp_path / "sigma.json").read_text())
    assert recorded["verdict"] == {"passed": code == 0, "reason": reason}
    assert [row["key"] for row in recorded["outside"]] == [MISSED]
