import math

import numpy as np
import pandas as pd
import pytest

from odspreadbench.characterise import Cell
from odspreadbench.methods import report

SCALE_PS = 1000.0


def _rows(pairs, quantity="delay", sigma_type="late", where="grid"):
    return pd.DataFrame([{"cell": "c", "related": "A", "when": "", "edge": "fall", "slew": 0.1 * (index + 1), "load": 0.005,
                          "quantity": quantity, "sigma_type": sigma_type, "where": where, "method_a": a, "method": b}
                         for index, (a, b) in enumerate(pairs)])


def _every_class(pairs):
    return pd.concat([_rows(pairs, quantity, kind) for quantity, kind in report.CLASSES], ignore_index=True)


def test_error_just_inside_and_just_past_ten_percent():
    table = report.errors(_rows([(0.020, 0.0219), (0.020, 0.0221)]), SCALE_PS)
    assert table.error_pct.round(6).tolist() == [9.5, 10.5]
    assert table.outside.tolist() == [False, True]


def test_floor_of_one_picosecond_governs_small_sigma():
    # 0.9 ps off a 5 ps sigma is 18 % but inside 1 ps; 1.1 ps is outside
    table = report.errors(_rows([(0.005, 0.0059), (0.005, 0.0061)]), SCALE_PS)
    assert table.outside.tolist() == [False, True]


@pytest.mark.parametrize("pairs, worst", [([(0.020, 0.024), (0.020, 0.019)], 20.0), ([(0.020, 0.019), (0.020, 0.024)], 20.0),
                                          ([(0.020, 0.021), (0.020, 0.014)], -30.0), ([(0.020, 0.014), (0.020, 0.021)], -30.0)])
def test_worst_error_keeps_its_sign_in_either_order(pairs, worst):
    found = report.summary(report.errors(_every_class(pairs), SCALE_PS))
    assert found.worst_error_pct.round(6).tolist() == [worst] * 4
    assert found.outside.tolist() == [1] * 4


def test_summary_needs_every_class():
    with pytest.raises(report.MethodsReportError, match="transition late"):
        report.summary(report.errors(pd.concat([_rows([(0.02, 0.02)], q, k) for q, k in report.CLASSES[:3]]), SCALE_PS))


@pytest.mark.parametrize("change", ["drop", "nan", "zero", "class", "repeat"])
def test_garbled_method_table_fails(change):
    table = _every_class([(0.020, 0.021)])
    if change == "drop":
        table = table.drop(columns="method")
    elif change == "nan":
        table.loc[0, "method"] = math.nan
    elif change == "zero":
        table.loc[0, "method_a"] = 0.0
    elif change == "class":
        table.loc[0, "sigma_type"] = "middle"
    else:
        table = pd.concat([table, table.iloc[[0]]])
    with pytest.raises(report.MethodsReportError):
        report.errors(table, SCALE_PS)


def test_geometry_error_by_hand():
    cell = Cell("nokit_inv", "Y", "(!A)", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
                (("xn", "sky130_fd_pr__nfet_01v8"), ("xp", "sky130_fd_pr__pfet_01v8")), "cells/nokit_inv.spice", ((0.42, 0.15), (1.0, 0.15)))
    found = report.geometry_errors([cell], {"nfet_01v8": 10.98e-3, "pfet_01v8": 5.78e-3}).set_index("geometry")

    # nfet: 3.356 mV um / sqrt(0.063) times its three factors, against 10.98 / sqrt(0.063)
    kit = 3.356 / math.sqrt(0.063) * (0.064 / 0.15 + 0.992) * (0.245 / 0.42 + 0.965) * (0.056 / 0.063 + 0.999)
    assert found.loc["nfet_01v8 0.42/0.15", "kit_mv"] == pytest.approx(kit, rel=1e-3)
    assert found.loc["nfet_01v8 0.42/0.15", "error_pct"] == pytest.approx(100 * (10.98 / math.sqrt(0.063) / kit - 1), abs=0.05)
    assert found.loc["nfet_01v8 0.42/0.15", "error_pct"] == pytest.approx(-21.2, abs=0.3)
    assert found.loc["pfet_01v8 1/0.15", "error_pct"] == pytest.approx(100 * (5.78 / 5.856 - 1), abs=0.05)


def test_geometry_without_a_vt_fails():
    cell = Cell("nokit_inv", "Y", "(!A)", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
                (("xn", "sky130_fd_pr__nfet_01v8"),), "cells/nokit_inv.spice", ((0.65, 0.15),))
    with pytest.raises(report.MethodsReportError, match="nfet_01v8"):
        report.geometry_errors([cell], {"pfet_01v8": 5.78e-3})


def test_grid_rows_need_the_same_keys():
    keys = {"related": "A", "when": "", "edge": "fall", "slew": 0.1, "load": 0.005, "quantity": "delay"}
    corrected = pd.DataFrame([keys | {"early": 0.020, "late": 0.021}])
    lumped = pd.DataFrame([keys | {"early": 0.019, "late": 0.023}])
    rows = report.grid_rows("c", corrected, lumped).set_index("sigma_type")
    assert rows.loc["late", "method_a"] == 0.021 and rows.loc["late", "method"] == 0.023
    assert rows.loc["early", "method_a"] == 0.020 and rows.loc["early", "method"] == 0.019
    with pytest.raises(report.MethodsReportError):
        report.grid_rows("c", corrected, pd.concat([lumped, lumped.assign(slew=0.2)]))


def test_histogram_is_written(tmp_path):
    compared = report.errors(_every_class([(0.02, 0.021), (0.02, 0.018)]), SCALE_PS)
    path = report.histogram({"b": compared}, tmp_path / "methods.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_median_by_cell_and_edge():
    table = pd.concat([_every_class([(0.020, 0.022), (0.020, 0.024), (0.020, 0.023)]),
                       _every_class([(0.020, 0.0198)]).assign(edge="rise")], ignore_index=True)
    found = report.by_edge(report.errors(table, SCALE_PS))
    assert found.loc[("c", "fall"), "delay late"] == pytest.approx(15.0)
    assert found.loc[("c", "rise"), "transition early"] == pytest.approx(-1.0)
