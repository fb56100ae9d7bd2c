import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from liberty.parser import parse_liberty

from odspreadbench import between, check_between, kit, liberty

FLOOR = 0.002  # 2 ps in ns


# points and bound

def test_middles_are_geometric_by_hand():
    assert between.middles([1.0, 4.0, 16.0]) == [2.0, 8.0]
    assert between.middles([0.01, 0.1]) == [0.0316228]


@pytest.mark.parametrize("axis", [[0.1], [0.1, 0.1], [0.2, 0.1], [0.0, 0.1], [-0.1, 0.1], [0.1, math.nan], ["a", 0.1]])
def test_middles_refuse_a_garbled_axis(axis):
    with pytest.raises((between.BetweenError, ValueError)):
        between.middles(axis)


@pytest.mark.parametrize("direct, bound", [(0.0399, 0.002), (0.0401, 0.002005), (-0.0401, 0.002005), (0.0, 0.002)])
def test_bound_is_five_percent_or_two_ps_whichever_is_larger(direct, bound):
    assert float(between.allowed(direct, FLOOR)) == pytest.approx(bound, rel=1e-12)


@pytest.mark.parametrize("value", [0.1, 0.2, 0.05, 0.25])
def test_interval_of_an_end_or_outside_fails(value):
    with pytest.raises(between.BetweenError, match="on or outside"):
        between.interval([0.1, 0.15, 0.2], value)


def test_interval_holds_its_point():
    assert between.interval([0.1, 0.15, 0.2], 0.12) == 0
    assert between.interval([0.1, 0.15, 0.2], 0.15) == 1
    assert between.interval([0.1, 0.15, 0.2], 0.19) == 1


SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]


def plane(slew, load):
    # every corner differs, and bilinear interpolation holds it exactly
    return 0.001 + slew + 10 * load + 100 * slew * load


def frame(points, delay, transition=lambda slew, load: 0.03 + 0 * slew, when="", related="A", edge="rise"):
    return pd.DataFrame([{"related": related, "when": when, "edge": edge, "slew": slew, "load": load,
                          "delay": delay(slew, load), "transition": transition(slew, load)} for slew, load in points])


def grid_points(slews=SLEWS, loads=LOADS):
    return [(slew, load) for slew in slews for load in loads]


def test_compare_off_the_grid_in_both_axes_and_in_the_last_interval():
    points = [(0.04, 0.004), (0.5, 0.05), (0.5, 0.004)]
    judged = between.compare(frame(grid_points(), plane), SLEWS, LOADS, frame(points, plane), FLOOR)
    assert np.allclose(judged[judged.quantity == "delay"].error, 0, atol=1e-12)
    # slew and load kept apart: a table of slew alone read at (0.5, 0.004) gives 0.5
    swapped = between.compare(frame(grid_points(), lambda slew, load: slew), SLEWS, LOADS, frame([(0.5, 0.004)], lambda slew, load: 0.5), FLOOR)
    assert swapped[swapped.quantity == "delay"].error.abs().max() < 1e-12


@pytest.mark.parametrize("error, missed", [(0.0499, False), (0.0501, True), (-0.0499, False), (-0.0501, True)])
def test_compare_just_inside_and_just_past_five_percent_on_both_sides(error, missed):
    # at (0.5, 0.05) the plane is 3.501 ns, so the 5 % part governs; the table lies the error above or below the run
    table = frame(grid_points(), plane)
    direct = frame([(0.5, 0.05)], lambda slew, load: plane(slew, load) / (1 + error))
    judged = between.compare(table, SLEWS, LOADS, direct, FLOOR)
    delay = judged[judged.quantity == "delay"].iloc[0]
    assert delay.error_pct == pytest.approx(100 * error, rel=1e-9)
    assert (delay.share_of_bound > 1) == missed


@pytest.mark.parametrize("offset, missed", [(0.00199, False), (0.00201, True), (-0.00201, True)])
def test_compare_just_inside_and_just_past_two_ps(offset, missed):
    flat = lambda slew, load: 0.005  # noqa: E731
    judged = between.compare(frame(grid_points(), flat), SLEWS, LOADS, frame([(0.04, 0.004)], lambda slew, load: 0.005 + offset), FLOOR)
    assert (judged[judged.quantity == "delay"].share_of_bound.iloc[0] > 1) == missed


def test_compare_refuses_a_table_with_a_hole():
    points = grid_points()[1:]
    with pytest.raises(between.BetweenError, match="lacks a grid point"):
        between.compare(frame(points, plane), SLEWS, LOADS, frame([(0.04, 0.004)], plane), FLOOR)
    with pytest.raises(between.BetweenError, match="no direct run"):
        between.compare(frame(grid_points(), plane), SLEWS, LOADS, frame([], plane), FLOOR)


def test_side_middles_of_every_table_cell_by_hand():
    assert between.side_middles([0.01, 0.1], [0.001, 0.01]) == [(0.0316228, 0.001), (0.0316228, 0.01), (0.01, 0.0031623), (0.1, 0.0031623)]
    assert between.side_middles([0.01, 0.1, 1.0], [0.001, 0.01]) == [(0.0316228, 0.001), (0.0316228, 0.01), (0.3162278, 0.001), (0.3162278, 0.01),
                                                                      (0.01, 0.0031623), (0.1, 0.0031623), (1.0, 0.0031623)]
    assert between.side_middles([0.01, 0.1], [0.001, 0.01], arithmetic=True) == [(0.055, 0.001), (0.055, 0.01), (0.01, 0.0055), (0.1, 0.0055)]


@pytest.mark.parametrize("share, split", [(0.99, (set(), set())), (1.01, ({1}, set()))])
def test_a_side_just_past_the_share_splits_the_interval_it_lies_across(share, split):
    # no table cell's middle misses; a slew middle at a grid load splits its slew interval, a load middle its load interval
    slews, loads = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
    judged = pd.DataFrame([{"slew": 0.0316228, "load": 0.0316228, "share_of_bound": 0.5}])
    edges = pd.DataFrame([{"slew": slew, "load": load, "share_of_bound": share if (slew, load) == (0.3162278, 0.001) else 0.1}
                          for slew, load in between.side_middles(slews, loads)])
    assert between.splits(judged, edges, slews, loads) == split
    edges = pd.DataFrame([{"slew": slew, "load": load, "share_of_bound": share if (slew, load) == (1.0, 0.0316228) else 0.1}
                          for slew, load in between.side_middles(slews, loads)])
    assert between.splits(judged, edges, slews, loads) == split[::-1]


@pytest.mark.parametrize("along_slew, along_load, expected", [
    (0.6, 0.1, ({0}, set())), (0.1, 0.6, (set(), {1})), (0.1, 0.1, ({0}, {1})), (0.6, 0.6, ({0}, {1})), (0.49, 0.51, (set(), {1})),
])
def test_splits_follow_the_side_that_bends(along_slew, along_load, expected):
    slews, loads = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
    judged = pd.DataFrame([{"slew": 0.0316228, "load": 0.0316228, "share_of_bound": 1.2}, {"slew": 0.316228, "load": 0.0031623, "share_of_bound": 0.9}])
    edges = pd.DataFrame([{"slew": slew, "load": load, "share_of_bound": along_slew if load in loads else along_load}
                          for slew, load in between.side_middles(slews, loads)])
    assert between.splits(judged, edges, slews, loads) == expected


def test_splits_need_the_sides_of_a_missed_cell():
    judged = pd.DataFrame([{"slew": 0.0316228, "load": 0.0316228, "share_of_bound": 1.2}])
    with pytest.raises(between.BetweenError, match="no direct run on the sides"):
        between.splits(judged, pd.DataFrame(columns=["slew", "load", "share_of_bound"]), SLEWS, LOADS)


def test_split_adds_the_middles():
    assert between.split([1.0, 4.0, 16.0], {1}) == [1.0, 4.0, 8.0, 16.0]
    assert between.split([1.0, 4.0, 16.0], set()) == [1.0, 4.0, 16.0]


# the check of the written library

def _library():
    from test_liberty import _result
    return parse_liberty(liberty.library(kit.read_header(kit.liberty_path()), "tt_025C_1v80", [_result()], "method a", "test library"))


def _cell():
    from test_liberty import CELL
    return CELL


def test_comparisons_take_every_middle_of_every_table_and_the_rows():
    library = _library()
    rows = [check_between.Row("nokit_a21oi", "B1", "cell_fall", 0.05, 0.005, "a row", "!A1&A2")]
    chosen = check_between.comparisons(library, "nokit_a21oi", rows)
    # A1, A2 and B1 without when, B1 under three whens: six groups of four tables of 2 by 2, each of one table cell whose
    # geometric and arithmetic middles and four sides' middles of each kind are judged, and the row
    assert len(chosen) == 6 * 4 * (2 + 2 * 4) + 1
    assert (chosen[0].slew, chosen[0].load, chosen[0].source) == (0.0316228, 0.0031623, "middle")
    assert (chosen[1].slew, chosen[1].load, chosen[1].source) == (0.055, 0.0055, "arithmetic middle")
    assert [(item.slew, item.load) for item in chosen[2:6]] == [(0.0316228, 0.001), (0.0316228, 0.01), (0.01, 0.0031623), (0.1, 0.0031623)]
    assert {item.source for item in chosen[2:6]} == {"side"}
    assert [(item.slew, item.load) for item in chosen[6:10]] == [(0.055, 0.001), (0.055, 0.01), (0.01, 0.0055), (0.1, 0.0055)]
    assert {item.source for item in chosen[6:10]} == {"arithmetic side"}
    assert chosen[-1].source == "row" and chosen[-1].sense == "negative_unate"


@pytest.mark.parametrize("slew, load", [(0.0099, 0.005), (0.05, 0.0101), (1.1, 0.005)])
def test_a_row_just_outside_its_table_fails(slew, load):
    with pytest.raises(check_between.BetweenCheckError, match="lies outside the table"):
        check_between.comparisons(_library(), "nokit_a21oi", [check_between.Row("nokit_a21oi", "B1", "cell_fall", slew, load, "out")])


def test_a_row_on_a_group_that_does_not_exist_fails():
    with pytest.raises(check_between.BetweenCheckError, match="finds 0 timing groups"):
        check_between.comparisons(_library(), "nokit_a21oi", [check_between.Row("nokit_a21oi", "B1", "cell_fall", 0.05, 0.005, "x", "A1&A2")])


HAND = 0.03441527777777778


def _direct(offset=0.0):
    # !A1&A2 runs at the hand value of its table's middle, moved by the offset; the other states anywhere else
    rows = []
    for number, when in enumerate(("!A1&!A2", "!A1&A2", "A1&!A2")):
        value = HAND + offset if when == "!A1&A2" else 0.02 + 0.01 * number
        for edge in ("rise", "fall"):
            rows.append({"related": "B1", "when": when, "edge": edge, "slew": 0.0316228, "load": 0.0031623, "delay": value, "transition": 2 * value})
    return pd.DataFrame(rows)


def test_group_without_when_is_held_to_the_reference_state_by_hand():
    # at the middle (0.0316228 ns, 0.0031623 pF) of !A1&A2's table [[20, 55], [45, 80]] ps, bilinear with t = 0.2402533 and
    # u = 0.2402556: 20 (1 - t)(1 - u) + 45 t (1 - u) + 80 t u + 55 (1 - t) u = 34.415 ps
    library = _library()
    chosen = [item for item in check_between.comparisons(library, "nokit_a21oi", []) if item.related == "B1" and item.condition == ""
              and item.table == "cell_fall" and item.source == "middle"]
    judged = check_between.judge(library, _cell(), chosen, _direct(), FLOOR)
    [row] = judged.itertuples()
    assert row.state == "!A1&A2"
    assert row.liberty == pytest.approx(HAND, rel=1e-6)
    assert row.passed and abs(row.error) < 1e-8


def test_arithmetic_middle_by_hand():
    # at (0.055 ns, 0.0055 pF) both weights are a half, so the table reads the mean of its corners, (20 + 55 + 45 + 80) / 4 = 50 ps
    library = _library()
    [item] = [item for item in check_between.comparisons(library, "nokit_a21oi", []) if item.related == "B1" and item.condition == "!A1&A2"
              and item.table == "cell_fall" and item.source == "arithmetic middle"]
    direct = _direct().assign(slew=0.055, load=0.0055, delay=0.0515)
    [row] = check_between.judge(library, _cell(), [item], direct, FLOOR).itertuples()
    assert row.liberty == pytest.approx(0.050, rel=1e-9)
    assert row.error == pytest.approx(-0.0015, rel=1e-6) and row.passed


@pytest.mark.parametrize("offset, passed", [(0.00199, True), (0.00201, False), (-0.00199, True), (-0.00201, False)])
def test_judge_just_inside_and_just_past_the_bound(offset, passed):
    # at 34.4 ps 5 % is 1.72 ps, so the 2 ps floor governs
    library = _library()
    chosen = [item for item in check_between.comparisons(library, "nokit_a21oi", []) if item.related == "B1" and item.condition == "!A1&A2"
              and item.table == "cell_fall" and item.source == "middle"]
    judged = check_between.judge(library, _cell(), chosen, _direct(offset), FLOOR)
    assert bool(judged.passed.iloc[0]) == passed


def test_missing_direct_run_fails():
    library = _library()
    chosen = check_between.comparisons(library, "nokit_a21oi", [])
    with pytest.raises(check_between.BetweenCheckError, match="no direct run"):
        check_between.judge(library, _cell(), chosen, _direct(), FLOOR)


@pytest.mark.parametrize("text, message", [
    (None, "is missing"), ("[[row]\n", "rows.toml"), ("", "lists no row"),
    ('[[row]]\ncell = "c"\nrelated = "A"\ntable = "cell_fall"\nslew = 0.1\n', "incomplete"),
    ('[[row]]\ncell = "c"\nrelated = "A"\ntable = "cell_flal"\nslew = 0.1\nload = 0.01\nwhy = "x"\n', "names table"),
    ('[[row]]\ncell = "c"\nrelated = "A"\ntable = "cell_fall"\nslew = -0.1\nload = 0.01\nwhy = "x"\n', "not positive"),
    ('[[row]]\ncell = "c"\nrelated = "A"\ntable = "cell_fall"\nslew = 0.1\nload = 0.01\nwhy = "x"\nsense = "non_unate"\n', "sense"),
])
def test_rows_missing_or_garbled_fail(tmp_path, text, message):
    path = tmp_path / "rows.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(check_between.BetweenCheckError, match=message):
        check_between.read_rows(path)


def test_committed_rows_read_and_name_listed_cells():
    root = Path(__file__).resolve().parent.parent
    rows = check_between.read_rows(root / check_between.ROWS)
    from odspreadbench.characterise import read_cell_list
    assert {row.cell for row in rows} <= set(read_cell_list(root / "cells" / "cells.toml"))
    assert len(rows) >= 7


def _arguments(tmp_path, library, rows):
    from types import SimpleNamespace
    return SimpleNamespace(root=str(tmp_path), library=library, rows=rows, corner="tt_025C_1v80", report="build/verify/between", build="build")


def test_check_of_a_missing_library_fails_on_record(tmp_path):
    import json
    root = Path(__file__).resolve().parent.parent
    (tmp_path / "verify").mkdir()
    (tmp_path / "verify" / "between.toml").write_text((root / check_between.ROWS).read_text())
    assert check_between.main(_arguments(tmp_path, "lib/none.lib", "verify/between.toml")) == 1
    recorded = json.loads((tmp_path / "build" / "verify" / "between.json").read_text())
    assert recorded["verdict"]["passed"] is False and "missing" in recorded["verdict"]["reason"]


def test_check_of_rows_on_a_cell_that_the_library_lacks_fails(tmp_path):
    import json
    from test_liberty import _result
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "x.lib").write_text(liberty.library(kit.read_header(kit.liberty_path()), "tt_025C_1v80", [_result()], "method a", "test library"))
    (tmp_path / "rows.toml").write_text('[[row]]\ncell = "nokit_inv"\nrelated = "A"\ntable = "cell_fall"\nslew = 0.05\nload = 0.005\nwhy = "x"\n')
    assert check_between.main(_arguments(tmp_path, "lib/x.lib", "rows.toml")) == 1
    recorded = json.loads((tmp_path / "build" / "verify" / "between.json").read_text())
    assert "names cell nokit_inv, which lib/x.lib does not hold" in recorded["verdict"]["reason"]


@pytest.mark.parametrize("along_slew, expected", [(0.44, ({0}, {1})), (0.46, ({0}, set()))])
def test_splits_at_a_share_of_the_bound(along_slew, expected):
    # at nine tenths of the bound a side bends from 0.45 up, and a middle counts from past 0.9
    slews, loads = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
    judged = pd.DataFrame([{"slew": 0.0316228, "load": 0.0316228, "share_of_bound": 0.91}, {"slew": 0.316228, "load": 0.0031623, "share_of_bound": 0.89}])
    edges = pd.DataFrame([{"slew": slew, "load": load, "share_of_bound": along_slew if load in loads else 0.1}
                          for slew, load in between.side_middles(slews, loads)])
    assert between.splits(judged, edges, slews, loads, 0.9) == expected


@pytest.mark.parametrize("moved", [(0.0316228, 0.0031623), (0.0316228, 0.001), (0.055, 0.001)])
@pytest.mark.parametrize("offset, code", [(0.00199, 0), (0.00201, 1)])
def test_check_verdict_just_inside_and_just_past_the_bound(tmp_path, monkeypatch, offset, code, moved):
    # direct runs that follow the tables exactly, but for B1 !A1&A2's fall delay at one place, moved by the offset: the
    # geometric middle of the table cell, the geometric and the arithmetic middle of its side at the lightest load
    import json
    from types import SimpleNamespace

    from test_liberty import CELL, DELAY, LOADS, SLEWS, _result

    from odspreadbench import interp
    tables = {"B1": DELAY, "A1": {"A2&!B1": DELAY["!A1&!A2"]}, "A2": {"A1&!B1": DELAY["!A1&!A2"]}}

    def nominal(setup, cell, points, label, charge=True):
        rows = []
        for related, states in tables.items():
            for when, table in states.items():
                for point in points:
                    for edge in ("rise", "fall"):
                        delay = interp.lookup(SLEWS, LOADS, table, point.slew, point.load)
                        if (related, when, edge, point.slew, point.load) == ("B1", "!A1&A2", "fall", *moved):
                            delay += offset
                        rows.append({"related": related, "when": when, "edge": edge, "slew": point.slew, "load": point.load,
                                     "delay": delay, "transition": 2 * interp.lookup(SLEWS, LOADS, table, point.slew, point.load)})
        return pd.DataFrame(rows), None

    monkeypatch.setattr(check_between, "load_cells", lambda root, names: [CELL])
    monkeypatch.setattr(check_between.flow, "prepare", lambda root, corner, build: SimpleNamespace(header=kit.read_header(kit.liberty_path())))
    monkeypatch.setattr(check_between.flow, "nominal", nominal)
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "x.lib").write_text(liberty.library(kit.read_header(kit.liberty_path()), "tt_025C_1v80", [_result()], "method a", "test library"))
    (tmp_path / "rows.toml").write_text('[[row]]\ncell = "nokit_a21oi"\nrelated = "B1"\ntable = "cell_rise"\nslew = 0.05\nload = 0.005\nwhy = "x"\n')
    assert check_between.main(_arguments(tmp_path, "lib/x.lib", "rows.toml")) == code
    recorded = json.loads((tmp_path / "build" / "verify" / "between.json").read_text())
    assert recorded["verdict"]["passed"] is (code == 0)
    # the group without when carries !A1&A2 as well, so the moved run misses in two groups
    assert recorded["misses"] == 2 * code and recorded["comparisons"] == 6 * 4 * (2 + 2 * 4) + 1
