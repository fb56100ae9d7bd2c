from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from liberty.parser import parse_liberty

from odspreadbench import kit, liberty
from odspreadbench.characterise import Cell
from odspreadbench.flow import CellResult

SLEWS = [0.01, 0.1]
LOADS = [0.001, 0.01]
CELL = Cell("nokit_a21oi", "Y", "(!((A1&A2)|B1))", ("A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"),
            (("xn", "nfet"),), "cells/nokit_a21oi.spice")

# b1 side states: !A1&!A2 the slowest at the first entry, !A1&A2 at the other three and summed over the table, A1&!A2 never
DELAY = {
    "!A1&!A2": [[0.030, 0.050], [0.040, 0.060]],
    "!A1&A2": [[0.020, 0.055], [0.045, 0.080]],
    "A1&!A2": [[0.010, 0.020], [0.030, 0.040]],
}


def _result() -> CellResult:
    nominal, sigma = [], []
    for related in ("A1", "A2", "B1"):
        states = DELAY if related == "B1" else {("A2&!B1" if related == "A1" else "A1&!B1"): DELAY["!A1&!A2"]}
        for number, (when, table) in enumerate(states.items()):
            for i, slew in enumerate(SLEWS):
                for j, load in enumerate(LOADS):
                    for edge in ("rise", "fall"):
                        delay = table[i][j]
                        nominal.append({"related": related, "when": when, "edge": edge, "slew": slew, "load": load,
                                        "delay": delay, "transition": 2 * delay})
                        for quantity, scale in (("delay", 1), ("transition", 2)):
                            sigma.append({"related": related, "when": when, "edge": edge, "slew": slew, "load": load,
                                          "quantity": quantity, "early": scale * (0.001 + number * 1e-4),
                                          "late": scale * (0.002 + number * 1e-4)})
    capacitance = pd.DataFrame([{"pin": pin, "rise": 0.002, "fall": 0.0022} for pin in ("A1", "A2", "B1")])
    return CellResult(CELL, (SLEWS, LOADS), (SLEWS, LOADS), pd.DataFrame(nominal), capacitance, pd.DataFrame(sigma), 4.5)


@pytest.mark.parametrize("swap", [False, True])
def test_group_without_when_carries_the_reference_state_in_both_orders(swap):
    # summed over the table !A1&A2 takes 0.200 ns and !A1&!A2 0.180 ns, though !A1&!A2 is the slower at the first entry;
    # with the two states' tables swapped the other state carries the group
    result = _result()
    if swap:
        first, second = (result.nominal.related == "B1") & (result.nominal["when"] == "!A1&!A2"), (result.nominal.related == "B1") & (result.nominal["when"] == "!A1&A2")
        result.nominal.loc[first, "when"], result.nominal.loc[second, "when"] = "!A1&A2", "!A1&!A2"
    arc = [arc for arc in CELL.arcs() if arc.related == "B1"][0]
    tables = liberty.group_tables(result, arc, "rise")
    chosen = "!A1&!A2" if swap else "!A1&A2"
    assert liberty.group_state(result, arc, "rise") == chosen
    delay = DELAY["!A1&A2"]
    assert np.allclose(tables["delay"], delay)
    assert np.allclose(tables["transition"], 2 * np.array(delay))

    # every table of the group comes from that one state: sigma of the first state 0.001, of the second 0.0011
    early = 0.001 if swap else 0.0011
    assert np.allclose(tables[("delay", "early")], early)
    assert np.allclose(tables[("delay", "late")], early + 0.001)
    assert np.allclose(tables[("transition", "late")], 2 * (early + 0.001))


def test_group_of_one_state_carries_it():
    result = _result()
    arc = [arc for arc in CELL.arcs() if arc.related == "A1"][0]
    assert liberty.group_state(result, arc, "fall") == "A2&!B1"
    assert np.allclose(liberty.group_tables(result, arc, "fall")["delay"], DELAY["!A1&!A2"])


def test_missing_nominal_run_fails():
    result = _result()
    result.nominal = result.nominal[~((result.nominal.related == "B1") & (result.nominal["when"] == "A1&!A2") & (result.nominal.slew == 0.1))]
    arc = [arc for arc in CELL.arcs() if arc.related == "B1"][0]
    with pytest.raises(ValueError, match="no nominal run at 2 grid points"):
        liberty.group_tables(result, arc, "rise")


def test_library_reads_back_with_its_tables():
    header = kit.read_header(kit.liberty_path())
    text = liberty.library(header, "tt_025C_1v80", [_result()], "method a", "test library")
    library = parse_liberty(text)
    cell = library.get_group("cell", "nokit_a21oi")
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    assert set(pins) == {"A1", "A2", "B1", "Y"}
    assert float(pins["A1"]["rise_capacitance"]) == pytest.approx(0.002)
    timing = [group for group in pins["Y"].get_groups("timing") if str(group["related_pin"]).strip('"') == "B1"][0]
    assert str(timing["timing_sense"]).strip('"') == "negative_unate"
    late = [group for group in timing.get_groups("ocv_sigma_cell_fall") if str(group["sigma_type"]).strip('"') == "late"][0]
    assert np.allclose(late.get_array("values"), 0.0021)
    assert np.allclose(timing.get_group("cell_fall").get_array("values"), DELAY["!A1&A2"])
    assert float(library.get_group("operating_conditions", "tt_025C_1v80")["voltage"]) == pytest.approx(1.8)


MUX = Cell("nokit_mux2", "X", "((A0&!S)|(A1&S))", ("A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"), (("xn", "nfet"),), "cells/nokit_mux2.spice")


def _mux_result() -> CellResult:
    # the select pin's negative unate state is slower at every entry, so one group with the slowest state would carry it alone
    nominal, sigma = [], []
    for related, states in (("A0", {"!A1&!S": 1.0, "A1&!S": 1.01}), ("A1", {"!A0&S": 1.0, "A0&S": 1.01}), ("S", {"!A0&A1": 1.0, "A0&!A1": 1.5})):
        for when, factor in states.items():
            for i, slew in enumerate(SLEWS):
                for j, load in enumerate(LOADS):
                    for edge in ("rise", "fall"):
                        delay = factor * DELAY["!A1&!A2"][i][j]
                        nominal.append({"related": related, "when": when, "edge": edge, "slew": slew, "load": load, "delay": delay,
                                        "transition": 3 * delay / factor ** 2})
                        for quantity in ("delay", "transition"):
                            sigma.append({"related": related, "when": when, "edge": edge, "slew": slew, "load": load, "quantity": quantity,
                                          "early": 0.001 / factor, "late": 0.002 / factor})
    capacitance = pd.DataFrame([{"pin": pin, "rise": 0.002, "fall": 0.0022} for pin in ("A0", "A1", "S")])
    return CellResult(MUX, (SLEWS, LOADS), (SLEWS, LOADS), pd.DataFrame(nominal), capacitance, pd.DataFrame(sigma), 11.26)


def test_select_pin_writes_each_sense_with_its_own_state():
    header = kit.read_header(kit.liberty_path())
    library = parse_liberty(liberty.library(header, "tt_025C_1v80", [_mux_result()], "method a", "test library"))
    [output] = [pin for pin in library.get_group("cell", "nokit_mux2").get_groups("pin") if str(pin.args[0]).strip('"') == "X"]
    select = {str(group["timing_sense"]).strip('"'): group for group in output.get_groups("timing") if str(group["related_pin"]).strip('"') == "S"}
    assert sorted(select) == ["negative_unate", "positive_unate"]
    fast, slow = np.array(DELAY["!A1&!A2"]), 1.5 * np.array(DELAY["!A1&!A2"])
    assert np.allclose(select["positive_unate"].get_group("cell_rise").get_array("values"), fast)
    assert np.allclose(select["negative_unate"].get_group("cell_rise").get_array("values"), slow)
    # the faster state has the larger slew and sigma here, and keeps them
    assert np.allclose(select["positive_unate"].get_group("rise_transition").get_array("values"), 3 * fast)
    assert np.allclose(select["negative_unate"].get_group("rise_transition").get_array("values"), 3 * slow / 2.25)
    late = [group for group in select["positive_unate"].get_groups("ocv_sigma_cell_fall") if str(group["sigma_type"]).strip('"') == "late"][0]
    assert np.allclose(late.get_array("values"), 0.002)
    # A0's two states each have a group under their when beside the group without
    assert len([group for group in output.get_groups("timing") if str(group["related_pin"]).strip('"') == "A0"]) == 3


def test_arc_of_several_states_carries_each_under_its_when():
    header = kit.read_header(kit.liberty_path())
    library = parse_liberty(liberty.library(header, "tt_025C_1v80", [_result()], "method a", "test library"))
    [output] = [pin for pin in library.get_group("cell", "nokit_a21oi").get_groups("pin") if str(pin.args[0]).strip('"') == "Y"]
    groups = {}
    for group in output.get_groups("timing"):
        if str(group["related_pin"]).strip('"') == "B1":
            groups[str(group["when"]).strip('"') if group["when"] is not None else ""] = group
    assert sorted(groups) == ["", "!A1 & !A2", "!A1 & A2", "A1 & !A2"]
    assert str(groups["!A1 & A2"]["sdf_cond"]).strip('"') == "A1 == 1'b0 && A2 == 1'b1"
    for when, state in (("!A1 & !A2", "!A1&!A2"), ("!A1 & A2", "!A1&A2"), ("A1 & !A2", "A1&!A2")):
        assert np.allclose(groups[when].get_group("cell_rise").get_array("values"), DELAY[state])
    # the group without when carries the reference state, and a pin of one state has no other group
    assert np.allclose(groups[""].get_group("cell_rise").get_array("values"), DELAY["!A1&A2"])
    assert np.allclose(groups[""].get_group("rise_transition").get_array("values"), 2 * np.array(DELAY["!A1&A2"]))
    late = [table for table in groups["A1 & !A2"].get_groups("ocv_sigma_cell_rise") if str(table["sigma_type"]).strip('"') == "late"][0]
    assert np.allclose(late.get_array("values"), 0.0022)
    assert len([group for group in output.get_groups("timing") if str(group["related_pin"]).strip('"') == "A1"]) == 1


def test_missing_sigma_row_fails():
    result = _result()
    sigma = result.sigma
    result.sigma = sigma[~((sigma.related == "B1") & (sigma["when"] == "!A1&A2") & (sigma.slew == 0.1) & (sigma.load == 0.01)
                           & (sigma.edge == "rise") & (sigma.quantity == "delay"))]
    arc = [arc for arc in CELL.arcs() if arc.related == "B1"][0]
    with pytest.raises(ValueError, match="sigma rows"):
        liberty.group_tables(result, arc, "rise")


def test_sign_off_report_reads_the_method_from_the_opening_comments(tmp_path):
    from odspreadbench import report, tables
    header = kit.read_header(kit.liberty_path())
    path = tmp_path / "written.lib"
    path.write_text(liberty.library(header, "tt_025C_1v80", [_result()], tables.SOURCES["corrected"], "test library"))
    assert report.sigma_method(path) == tables.SOURCES["corrected"]
    assert "control variate" in report.sigma_method(path)

    path.write_text("/* test library */\nlibrary (x) { }\n")
    with pytest.raises(report.ReportError, match="does not name the method"):
        report.sigma_method(path)


def test_liberty_sigma_columns_take_the_chosen_estimate():
    from odspreadbench import tables
    corrected = pd.DataFrame([{"early": 0.010, "late": 0.012, "plain_early": 0.011, "plain_late": 0.009}])
    assert tables.sigma_columns(corrected, "corrected")[["early", "late"]].iloc[0].tolist() == [0.010, 0.012]
    assert tables.sigma_columns(corrected, "plain")[["early", "late"]].iloc[0].tolist() == [0.011, 0.009]
    assert corrected.early.iloc[0] == 0.010
    with pytest.raises(tables.TableError, match="nokit"):
        tables.sigma_columns(corrected, "nokit")


def test_liberty_sigma_columns_take_method_b_or_c_where_named():
    from odspreadbench import tables
    corrected = pd.DataFrame([{"early": 0.010, "late": 0.012, "plain_early": 0.011, "plain_late": 0.009}])
    methods = {"b": pd.DataFrame([{"early": 0.013, "late": 0.014}]), "c": pd.DataFrame([{"early": 0.020, "late": 0.022}])}
    assert tables.sigma_columns(corrected, "b", methods)[["early", "late"]].iloc[0].tolist() == [0.013, 0.014]
    assert tables.sigma_columns(corrected, "c", methods)[["early", "late"]].iloc[0].tolist() == [0.020, 0.022]
    with pytest.raises(tables.TableError, match="no sigma of method c"):
        tables.sigma_columns(corrected, "c", {"b": methods["b"]})


def test_named_library_carries_its_own_name(tmp_path):
    from odspreadbench import tables
    header = kit.read_header(kit.liberty_path("tt_025C_1v80"))
    path = liberty.write_named(tmp_path, "odspreadbench__tt_025C_1v80__method_c", header, "tt_025C_1v80", [_result()], tables.METHOD_C, "a test")
    text = path.read_text()
    assert path.name == "odspreadbench__tt_025C_1v80__method_c.lib"
    assert 'library ("odspreadbench__tt_025C_1v80__method_c")' in text and "method c (ACM current mismatch)" in text
    assert not (tmp_path / "cells").exists()
    with pytest.raises(ValueError, match="no cell"):
        liberty.write_named(tmp_path, "empty", header, "tt_025C_1v80", [], tables.METHOD_C, "a test")


def test_stored_result_needs_every_file(tmp_path):
    from odspreadbench import flow, tables
    from odspreadbench.characterise import load_cells

    setup = flow.Setup(tmp_path, flow.Corner("tt_025C_1v80", "tt", 1.8, 25.0), None, {}, tmp_path / "build")
    cell = load_cells(Path(__file__).resolve().parent.parent, ["sky130_fd_sc_hd__inv_1"])[0]
    with pytest.raises(tables.TableError, match="nominal.csv is missing"):
        tables.stored_result(setup, cell, "sigma_c.csv")
