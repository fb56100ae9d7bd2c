from pathlib import Path

import pandas as pd
import pytest

from odspreadbench import paths
from odspreadbench.characterise import load_cells

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def cells():
    return {cell.name: cell for cell in load_cells(ROOT)}


@pytest.fixture(scope="module")
def mux_cells(cells):
    # the mux is not listed yet, so it is read from its netlist with its function
    from odspreadbench.characterise import Cell, read_sized_netlist

    name = "sky130_fd_sc_hd__mux2_1"
    ports, devices, sizes = read_sized_netlist(ROOT / "cells" / f"{name}.spice", name)
    return cells | {name: Cell(name, "X", "((A0&!S)|(A1&S))", ports, devices, f"cells/{name}.spice", sizes)}


def test_report_reads_every_stage():
    stages = paths.parse_report((CASES / "sta_path_report.txt").read_text(), "small")["z"]
    assert [stage.pin for stage in stages] == ["b", "_11_/Y", "_12_/Y", "_13_/Y", "_07_/Y", "_08_/Y", "z"]
    assert [stage.edge for stage in stages][:3] == ["rise", "fall", "rise"]
    assert stages[-1].arrival == pytest.approx(0.245502)
    assert stages[2].cell == "sky130_fd_sc_hd__inv_1"


def test_garbled_or_empty_report_fails():
    with pytest.raises(paths.PathError, match="no path"):
        paths.parse_report("No paths found.\n", "small")
    with pytest.raises(paths.PathError, match="could not be read"):
        paths.parse_report("Startpoint: b (input port)\n   0.1 0.1 ^ b (in)\n", "small")


def test_netlist_logic_and_sensitising_vector(cells):
    netlist = paths.read_netlist(CASES / "small_mapped.v")
    assert netlist.inputs == ["a", "b", "c", "d"] and netlist.outputs == ["y", "z"]

    # y = !(a & b & c & d) and z = !a & !(b & c & d), as designs/small.v says
    for a in (0, 1):
        for b in (0, 1):
            values = paths.evaluate(netlist, cells, {"a": a, "b": b, "c": 1, "d": 1})
            assert values["y"] == int(not (a and b))
            assert values["z"] == int((not a) and not b)

    stages = paths.parse_report((CASES / "sta_path_report.txt").read_text(), "small")["z"]
    side = paths.sensitise(netlist, cells, stages)
    assert side == {"a": 0, "c": 1, "d": 1}


def _select_path(edge, out_edge, out_pin_edge=None):
    return [paths.Stage("s", edge, 0.0, None), paths.Stage("_1_/X", out_edge, 0.1, "sky130_fd_sc_hd__mux2_1"),
            paths.Stage("x", out_pin_edge or out_edge, 0.1, None)]


def test_group_requests_name_each_sense_and_input_edge(mux_cells):
    netlist = paths.read_netlist(CASES / "select_one_mux.v")
    assert paths.group_requests(netlist, mux_cells) == [
        ("_1_/S", "rise", "_1_/X", "rise", "positive_unate"), ("_1_/S", "fall", "_1_/X", "fall", "positive_unate"),
        ("_1_/S", "rise", "_1_/X", "fall", "negative_unate"), ("_1_/S", "fall", "_1_/X", "rise", "negative_unate")]


def test_group_paths_skip_a_false_path_and_name_it(mux_cells):
    netlist = paths.read_netlist(CASES / "select_one_mux.v")

    # the first candidate puts a rising mux output on a falling port, which no vector gives
    def find(request):
        _, edge, _, out_edge, _ = request
        return [_select_path(edge, out_edge, "fall" if out_edge == "rise" else "rise"), _select_path(edge, out_edge)]

    planned = []
    false_rows = paths.group_paths(netlist, mux_cells, planned, find)
    assert [through for through, _, _ in planned] == ["_1_/S rise positive_unate", "_1_/S fall positive_unate",
                                                     "_1_/S rise negative_unate", "_1_/S fall negative_unate"]
    assert [side for _, _, side in planned] == [{"a0": 0, "a1": 1}, {"a0": 0, "a1": 1}, {"a0": 1, "a1": 0}, {"a0": 1, "a1": 0}]
    assert len(false_rows) == 4 and false_rows[0]["path"] == "s rise _1_/X rise x fall"


def test_group_path_already_planned_is_timed_once(mux_cells):
    netlist = paths.read_netlist(CASES / "select_one_mux.v")
    planned = [("worst", _select_path("rise", "rise"), {"a0": 0, "a1": 1})]
    paths.group_paths(netlist, mux_cells, planned, lambda request: [_select_path(request[1], request[3])])
    assert len(planned) == 4 and planned[0][0] == "worst"


def test_group_whose_every_path_is_false_is_named_and_not_timed(mux_cells):
    netlist = paths.read_netlist(CASES / "select_tied_mux.v")
    planned = []
    false_rows = paths.group_paths(netlist, mux_cells, planned, lambda request: [_select_path(request[1], request[3])])
    assert planned == [] and [row["through"] for row in false_rows] == ["_1_/S rise positive_unate", "_1_/S fall positive_unate",
                                                                      "_1_/S rise negative_unate", "_1_/S fall negative_unate"]


def test_group_with_only_false_paths_among_as_many_as_asked_stops_the_check(mux_cells):
    netlist = paths.read_netlist(CASES / "select_tied_mux.v")
    with pytest.raises(paths.PathError, match="no path through _1_/S rise positive_unate that a vector sensitises among OpenSTA's worst 8"):
        paths.group_paths(netlist, mux_cells, [], lambda request: [_select_path(request[1], request[3])] * paths.GROUP_PATHS)


def test_report_keeps_every_path_to_one_endpoint():
    report = (CASES / "sta_path_report.txt").read_text()
    assert len(paths.read_paths(report + report, "small")) == 2 * len(paths.read_paths(report, "small"))


def test_every_sensitising_vector_in_binary_order(mux_cells):
    netlist = paths.read_netlist(CASES / "select_one_mux.v")
    # s rising with x rising needs a0 low and a1 high; x falling needs the other way round
    assert paths.sensitising_vectors(netlist, mux_cells, _select_path("rise", "rise")) == [{"a0": 0, "a1": 1}]
    assert paths.sensitising_vectors(netlist, mux_cells, _select_path("rise", "fall")) == [{"a0": 1, "a1": 0}]
    assert paths.sensitising_vectors(netlist, mux_cells, _select_path("rise", "rise", "fall")) == []
    one_input = [paths.Stage("a0", "rise", 0.0, None), paths.Stage("_1_/X", "rise", 0.1, "sky130_fd_sc_hd__mux2_1"), paths.Stage("x", "rise", 0.1, None)]
    assert paths.sensitising_vectors(netlist, mux_cells, one_input) == [{"a1": 0, "s": 0}, {"a1": 1, "s": 0}]


@pytest.mark.parametrize("delays, chosen", [((0.10, 0.13), 1), ((0.13, 0.10), 0), ((0.12, 0.12), 0)])
def test_slowest_vector_in_both_orders(delays, chosen):
    vectors = [{"a": 0}, {"a": 1}]
    assert paths.slowest_vector(vectors, list(delays)) == (vectors[chosen], delays[chosen])


def test_slowest_vector_needs_a_delay_for_each_vector():
    with pytest.raises(paths.PathError, match="2 vectors and 1 path delays"):
        paths.slowest_vector([{"a": 0}, {"a": 1}], [0.1])
    with pytest.raises(paths.PathError):
        paths.slowest_vector([], [])


@pytest.mark.parametrize("case, delay", [(None, 0.030), ({"a1": 0, "a2": 0}, 0.030), ({"a1": 0, "a2": 1}, 0.020), ({"a1": 1, "a2": 0}, 0.010)])
def test_held_side_inputs_select_the_state_of_the_arc(tmp_path, case, delay):
    from test_liberty import _result

    from odspreadbench import kit, liberty

    # B1's states of the made-up AOI21 take 30, 20 and 10 ps at the first slew and load; the arc without when carries the slowest
    library = tmp_path / "nokit.lib"
    library.write_text(liberty.library(kit.read_header(kit.liberty_path()), "tt_025C_1v80", [_result()], "method a", "test library"))
    stages = [paths.Stage("b1", "rise", 0.0, None), paths.Stage("_1_/Y", "fall", 0.0, "nokit_a21oi"), paths.Stage("y", "fall", 0.0, None)]
    found = paths.sta_same_path(ROOT, library, CASES / "one_aoi.v", "one_aoi", 0.01, 0.001, stages, "max", "scalar", case)
    assert found[-1].arrival == pytest.approx(delay, abs=1e-6)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(paths.PathError, match="missing"):
        paths.read_netlist(tmp_path / "absent.v")


@pytest.mark.parametrize("unheld, passed", [(0.0899, False), (0.0901, True), (0.13, True)])
def test_unheld_arrival_may_lie_above_the_run_but_not_below_it(unheld, passed):
    rows = pd.DataFrame([{"sta_ns": 0.1, "sta_unheld_ns": unheld, "spice_ns": 0.1}])
    assert bool(paths.judge_paths(rows).passed.iloc[0]) is passed


def test_path_bound_just_inside_and_just_past():
    rows = pd.DataFrame({"sta_ns": [0.1099, 0.1101, 0.0901, 0.0899], "spice_ns": [0.1] * 4})
    assert list(paths.judge_paths(rows).passed) == [True, False, True, False]


def test_path_sigma_bound_in_both_senses_and_at_the_floor():
    rows = pd.DataFrame({
        "sta_ns": [0.1] * 4, "spice_ns": [0.1] * 4,
        "sta_late_ns": [0.0219, 0.0221, 0.0181, 0.0179], "mc_late_ns": [0.02] * 4,
        "sta_early_ns": [0.0059, 0.0061, 0.0041, 0.0039], "mc_early_ns": [0.005] * 4,
        "late_half_width_pct": [9.0, 10.0, 30.0, 8.0], "early_half_width_pct": [9.0] * 4,
    })
    judged = paths.judge_paths(rows)
    assert list(judged.passed) == [True, False, True, False]
    assert judged.late_error_pct.iloc[3] == pytest.approx(-10.5)

    # a median half-width just past 10 % takes 20 %
    wide = paths.judge_paths(rows.assign(late_half_width_pct=[9.0, 10.01, 30.0, 10.02], sta_early_ns=[0.005] * 4))
    assert list(wide.late_bound_pct) == [20.0] * 4
    assert list(wide.passed) == [True, True, True, True]


def _sigma_rows(count, half_width=5.0, reference=0.02):
    return pd.DataFrame({
        "sta_ns": [0.1] * count, "spice_ns": [0.1] * count,
        "sta_late_ns": [reference] * count, "mc_late_ns": [reference] * count,
        "sta_early_ns": [reference] * count, "mc_early_ns": [reference] * count,
        "late_half_width_pct": [half_width] * count, "early_half_width_pct": [half_width] * count,
    })


@pytest.mark.parametrize("sigma_type", ["early", "late"])
def test_a_miss_in_one_sigma_alone_fails_the_path(sigma_type):
    rows = _sigma_rows(4)
    rows[f"sta_{sigma_type}_ns"] = [0.02, 0.023, 0.017, 0.0219]
    assert list(paths.judge_paths(rows).passed) == [True, False, False, True]


@pytest.mark.parametrize("sigma_type", ["early", "late"])
def test_sigma_floor_below_ten_picoseconds(sigma_type):
    # 10 % of 5 ps is 0.5 ps, so only the 1 ps floor decides
    rows = _sigma_rows(6, reference=0.005)
    rows[f"sta_{sigma_type}_ns"] = [0.00599, 0.00401, 0.00601, 0.00399, 0.0061, 0.0039]
    judged = paths.judge_paths(rows)
    assert list(judged.passed) == [True, True, False, False, False, False]
    assert judged[f"{sigma_type}_bound_pct"].iloc[0] == 10.0


@pytest.mark.parametrize("sigma_type", ["early", "late"])
def test_class_just_under_the_half_width_limit_keeps_ten_percent(sigma_type):
    rows = _sigma_rows(2)
    rows[f"{sigma_type}_half_width_pct"] = [9.0, 10.0]
    rows[f"sta_{sigma_type}_ns"] = [0.023, 0.02]
    judged = paths.judge_paths(rows)
    assert judged[f"{sigma_type}_bound_pct"].iloc[0] == 10.0
    assert list(judged.passed) == [False, True]


@pytest.mark.parametrize("half_widths, bound, passed", [
    ([5.0, 6.0, 40.0], 10.0, False),
    ([0.5, 11.0, 12.0], 20.0, True),
])
def test_class_bound_follows_the_median_half_width_not_the_mean(half_widths, bound, passed):
    rows = _sigma_rows(3)
    rows["late_half_width_pct"] = half_widths
    rows["sta_late_ns"] = [0.023, 0.02, 0.02]
    judged = paths.judge_paths(rows)
    assert judged.late_bound_pct.iloc[0] == bound
    assert bool(judged.passed.iloc[0]) is passed


@pytest.mark.parametrize("shared, others, bound, passed", [
    (15.0, [5.0, 8.0], 10.0, False),
    (5.0, [15.0, 12.0], 20.0, True),
])
def test_a_path_in_two_libraries_counts_once_in_the_class(shared, others, bound, passed):
    path = {"design": "small", "start": "b", "start_edge": "rise", "end": "z", "end_edge": "fall"}
    keys = [path | {"liberty": "lib/first.lib"}, path | {"liberty": "lib/second.lib"},
            path | {"liberty": "lib/first.lib", "end": "y"}, path | {"liberty": "lib/first.lib", "start": "a"}]
    rows = pd.concat([pd.DataFrame(keys), _sigma_rows(4)], axis=1)
    rows["late_half_width_pct"] = [shared, shared] + others
    rows["sta_late_ns"] = [0.02, 0.02, 0.023, 0.02]
    judged = paths.judge_paths(rows)
    assert judged.late_bound_pct.iloc[0] == bound
    assert list(judged.passed) == [True, True, passed, True]
