import json
import math

import numpy as np
import pandas as pd
import pytest

from odspreadbench.characterise import Cell
from odspreadbench.methods import report

SCALE_PS = 1000.0


def _rows(pairs, quantity="delay", sigma_type="late", where="grid"):
    # a pair is method a and the method, with the exact value at method a; a triple names the exact value between them
    rows = []
    for index, pair in enumerate(pairs):
        a, exact, b = pair if len(pair) == 3 else (pair[0], pair[0], pair[1])
        rows.append({"cell": "c", "related": "A", "when": "", "edge": "fall", "slew": 0.1 * (index + 1), "load": 0.005,
                     "quantity": quantity, "sigma_type": sigma_type, "where": where, "method_a": a, "exact": exact, "method": b})
    return pd.DataFrame(rows)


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


def test_exactly_ten_percent_lies_inside():
    # 0.0625 ns off 0.625 ns is 10.0 % to the last bit; more than 10 % is outside
    table = report.errors(_rows([(0.625, 0.6875), (0.625, 0.6875 + 1e-9)]), SCALE_PS)
    assert table.error_pct.tolist()[0] == 10.0
    assert table.outside.tolist() == [False, True]
    assert report.summary(report.errors(_every_class([(0.625, 0.6875)]), SCALE_PS)).outside.tolist() == [0] * 4


def test_propagation_and_model_errors_by_hand():
    # exact value 5 % over method a, method 10 % over the exact value: 15.5 % in all
    table = report.errors(_rows([(0.020, 0.021, 0.0231)]), SCALE_PS).iloc[0]
    assert table.propagation_error_pct == pytest.approx(5.0)
    assert table.model_error_pct == pytest.approx(10.0)
    assert table.error_pct == pytest.approx(15.5)
    assert (table.propagation_outside, table.model_outside, table.outside) == (False, False, True)

    # the model's reference is the exact value, so its floor and percentage follow the exact value
    table = report.errors(_rows([(0.020, 0.030, 0.0329), (0.020, 0.030, 0.0331)]), SCALE_PS)
    assert table.model_outside.tolist() == [False, True]
    assert table.propagation_outside.tolist() == [True, True]


@pytest.mark.parametrize("propagation, model, larger", [(0.0201, 0.0230, "model"), (0.0230, 0.0232, "propagation")])
def test_cause_names_the_larger_part_in_either_order(propagation, model, larger):
    table = report.errors(_every_class([(0.020, propagation, model)]), SCALE_PS)
    sentence = report.cause(report.summary(table, "model_"), report.summary(table, "propagation_"), report.by_edge(table, "model_"),
                            pd.DataFrame([{"geometry": "nfet_01v8 0.65/0.15", "error_pct": 9.2}]))
    assert sentence.startswith(f"The {larger}'s error is the larger part of the median error in every class.")
    assert "On falling outputs the model's median error lies between" in sentence and "nfet's sigma_VT error of +9.2 %" in sentence


def test_model_error_of_a_one_device_delay_is_its_geometry_error():
    # by hand: a delay that only the nfet moves, linearly, scales its sigma with the nfet's sigma_VT, so method b drawing
    # with the lumped sigma over the exact value drawing with the kit's is 35.16 / 32.19 - 1 = +9.2 %
    from odspreadbench.methods import control, surrogate

    keys = pd.DataFrame([{"related": "A", "when": "", "edge": "fall", "slew": 0.1, "load": 0.01, "quantity": "delay", "nominal": 0.05}])
    model = surrogate.Surrogate(keys, ("xn", "xp"), np.array([math.log(0.05)]), np.array([[0.02, 0.0]]), np.zeros((1, 2)), np.array([0.0]))
    method_b = surrogate.spreads(model, surrogate.normal_draws(np.ones(2))).iloc[0]
    exact = control.exact_spreads(model, [32.19 / 35.16, 1.0]).iloc[0]
    for kind in ("early", "late"):
        assert 100 * (method_b[kind] / exact[kind] - 1) == pytest.approx(100 * (35.16 / 32.19 - 1), abs=0.5)


@pytest.mark.parametrize("outside", [False, True])
def test_pending_row_for_a_class_that_the_propagation_error_puts_outside(outside):
    exact = 0.0221 if outside else 0.0219
    table = report.errors(_every_class([(0.020, exact, exact)]), SCALE_PS)
    rows = report.pending_rows(report.summary(table, "propagation_"))
    assert sorted(rows) == (sorted(f"spec:propagation:{quantity}-{kind}" for quantity, kind in report.CLASSES) if outside else [])
    if outside:
        assert "+10.5 %" in rows["spec:propagation:delay-late"] and "1 of 1 points" in rows["spec:propagation:delay-late"]


def test_pending_list_must_match_the_propagation_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# rows\nspec:propagation:delay-late  old figure\nspec:other:row  kept\n")
    listed = report.listed_rows(pending)
    assert listed == {"spec:propagation:delay-late": "old figure"}
    report.check_pending({"spec:propagation:delay-late": "new figure"}, listed, pending)
    with pytest.raises(report.MethodsReportError, match="spec:propagation:delay-early"):
        report.check_pending({"spec:propagation:delay-late": "x", "spec:propagation:delay-early": "y"}, listed, pending)
    with pytest.raises(report.MethodsReportError, match="delay-late stands in the list but no figure calls for it"):
        report.check_pending({}, listed, pending)
    with pytest.raises(report.MethodsReportError, match="is missing"):
        report.listed_rows(tmp_path / "absent")


@pytest.mark.parametrize("change", ["drop", "nan", "zero", "class", "repeat", "exact"])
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
    elif change == "exact":
        table.loc[0, "exact"] = -0.001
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
    corrected = pd.DataFrame([keys | {"early": 0.020, "late": 0.021, "exact_early": 0.0205, "exact_late": 0.0215}])
    lumped = pd.DataFrame([keys | {"early": 0.019, "late": 0.023}])
    rows = report.grid_rows("c", corrected, lumped).set_index("sigma_type")
    assert rows.loc["late", "method_a"] == 0.021 and rows.loc["late", "method"] == 0.023
    assert rows.loc["early", "method_a"] == 0.020 and rows.loc["early", "method"] == 0.019
    assert rows.loc["early", "exact"] == 0.0205 and rows.loc["late", "exact"] == 0.0215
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


# the command's inputs

CORNER = "tt_025C_1v80"


def _inverter():
    return Cell("nokit_inv", "Y", "(!A)", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
                (("xn", "sky130_fd_pr__nfet_01v8"), ("xp", "sky130_fd_pr__pfet_01v8")), "cells/nokit_inv.spice", ((0.65, 0.15), (1.0, 0.15)))


def _project(tmp_path, mismatch="[[threshold]]\ndevice = \"nfet_01v8\"\na_vt = 10.98\n", method_c=0.0212):
    from odspreadbench import verdict
    from odspreadbench.methods import parameters

    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "mismatch.toml").write_text(mismatch)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("# rows\nspec:method-c:choice:tt_025C_1v80  method a is chosen\n")
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / f"odspreadbench__{CORNER}.lib").write_text(
        "/* ocv_sigma tables: early and late one-sigma distances, by method a with method b's control variate (kit Monte Carlo) */\nlibrary (x) {\n}\n")
    digest = parameters.mismatch_sha256(tmp_path)
    folder = tmp_path / "build" / "cells" / CORNER / "nokit_inv"
    folder.mkdir(parents=True)
    corrected, lumped, current, checked, scored = [], [], [], [], []
    for quantity in ("delay", "transition"):
        for edge in ("rise", "fall"):
            for slew in (0.1, 0.3):
                for load in (0.005, 0.009):
                    key = {"related": "A", "when": "", "edge": edge, "slew": slew, "load": load, "quantity": quantity}
                    corrected.append(key | {"early": 0.020, "late": 0.022, "exact_early": 0.0201, "exact_late": 0.0221, "plain_early": 0.021,
                                            "plain_late": 0.023, "early_half": 0.006, "late_half": 0.007, "plain_early_half": 0.11, "plain_late_half": 0.12,
                                            "early_residual_half": 0.006, "late_residual_half": 0.007, "early_exact_half": 0.0, "late_exact_half": 0.0})
                    lumped.append(key | {"early": 0.0215, "late": 0.0235})
                    current.append(key | {"early": method_c, "late": method_c + 0.002})
            for kind in ("early", "late"):
                row = {"cell": "nokit_inv", "related": "A", "sense": "negative_unate", "when": "", "edge": edge, "slew": 0.2, "load": 0.007, "quantity": quantity, "sigma_type": kind}
                checked.append(row | {"reference": 0.020, "exact": 0.0201, "method_b": 0.0215, "method_c": method_c})
                scored.append(row | {"reference": 0.0205 if kind == "early" else 0.0225, "bound_pct": 10.0, "bound_ps": 1.0,
                                     "library": str(tmp_path / "lib" / f"odspreadbench__{CORNER}.lib")})
    pd.DataFrame(corrected).to_csv(folder / "sigma_a_corrected.csv", index=False)
    pd.DataFrame([{key: row[key] for key in ("related", "when", "edge", "slew", "load")} | {"delay": 0.05, "transition": 0.03}
                  for row in corrected if row["quantity"] == "delay"]).to_csv(folder / "nominal.csv", index=False)
    pd.DataFrame(lumped).to_csv(folder / "sigma_b.csv", index=False)
    pd.DataFrame(current).to_csv(folder / "sigma_c.csv", index=False)
    counts = {"cell": "nokit_inv", "run": "a test run", "points": 4, "method_a_runs": 800, "method_a_decks": 200,
              "method_b_runs": 20, "method_b_decks": 4, "wide": 0, "mismatch_sha256": digest}
    (folder / "runs.json").write_text(json.dumps(counts))
    (folder / "runs_c.json").write_text(json.dumps({"cell": "nokit_inv", "method_c_runs": 20, "method_c_decks": 12, "mismatch_sha256": digest}))
    verify = tmp_path / "build" / "verify"
    verify.mkdir(parents=True)
    pd.DataFrame(checked).to_csv(verify / "sigma.csv", index=False)
    pd.DataFrame(scored).to_csv(verify / "sigma_seeds.csv", index=False)
    record = {"seeds": [1, 200], "score": False, "run": "a test check", "mismatch_sha256": digest, "verdict": verdict.verdict(True, "passed")}
    verdict.write_json(verify / "sigma.json", record)
    verdict.write_json(verify / "sigma_seeds.json", record | {"seeds": [201, 400], "score": True, "run": "a test score"})
    return tmp_path


def _write(root):
    return report.write(root, CORNER, [_inverter()], {"nfet_01v8": 10.98e-3, "pfet_01v8": 5.78e-3}, SCALE_PS, root / "reports" / "methods.md")


def test_report_from_passed_runs_is_written(tmp_path):
    root = _project(tmp_path)
    (root / "reports").mkdir()
    body = _write(root)
    assert (root / "reports" / "methods.md").read_text() == body
    assert "## Propagation error" in body and "## Model error of method b" in body and "## Cause" in body

    # method b's exact value does not split method c's error, which comes from a surrogate of its own
    assert "## Model error of method c" not in body and "## Method c against method a" in body
    assert "Method c: Its median error" in body and "Method c: The model's error" not in body
    assert "| delay early | 10 (8, 2) |" in body and "| delay early | 8 (8, 0) |" in body
    assert "The choice is method a (plain, seeds 1 to 200), and the library at this corner carries method a with method b's control variate." in body


def test_report_refuses_a_failed_sigma_check(tmp_path):
    from odspreadbench import verdict

    root = _project(tmp_path)
    path = root / "build" / "verify" / "sigma.json"
    record = json.loads(path.read_text()) | {"verdict": verdict.verdict(False, "2 of 40 comparisons miss their bound")}
    path.write_text(json.dumps(record))
    with pytest.raises(report.MethodsReportError, match=r"sigma\.json records a failed check"):
        _write(root)
    assert not (root / "reports").exists()


@pytest.mark.parametrize("where", ["runs", "method c", "check"])
def test_report_refuses_runs_of_another_mismatch_file(tmp_path, where):
    root = _project(tmp_path)
    folder = root / "build" / "cells" / CORNER / "nokit_inv"
    path = {"runs": folder / "runs.json", "method c": folder / "runs_c.json", "check": root / "build" / "verify" / "sigma.json"}[where]
    record = json.loads(path.read_text())
    record["mismatch_sha256"] = "0" * 64
    path.write_text(json.dumps(record))
    with pytest.raises(report.MethodsReportError, match=r"another cells/mismatch.toml"):
        _write(root)


def test_report_refuses_an_edited_mismatch_file(tmp_path):
    root = _project(tmp_path)
    (root / "cells" / "mismatch.toml").write_text("[[threshold]]\ndevice = \"nfet_01v8\"\na_vt = 13.0\n")
    with pytest.raises(report.MethodsReportError, match=r"runs.json was run with another cells/mismatch.toml"):
        _write(root)


def test_report_refuses_a_pending_list_without_the_propagation_rows(tmp_path):
    root = _project(tmp_path)
    folder = root / "build" / "cells" / CORNER / "nokit_inv"
    table = pd.read_csv(folder / "sigma_a_corrected.csv")
    table["exact_late"] = 0.030
    table.to_csv(folder / "sigma_a_corrected.csv", index=False)
    with pytest.raises(report.MethodsReportError, match=r"spec:propagation:delay-late .* \+36\.4 %"):
        _write(root)


def test_report_refuses_a_library_that_carries_another_method_than_the_choice(tmp_path):
    # method c exact at every point wins, and the library still carries method a
    root = _project(tmp_path)
    verify = root / "build" / "verify"
    scored = pd.read_csv(verify / "sigma_seeds.csv")
    scored["reference"] = np.where(scored.sigma_type == "early", 0.0212, 0.0232)
    scored.to_csv(verify / "sigma_seeds.csv", index=False)
    with pytest.raises(report.MethodsReportError, match=r"the choice is method c, but .* carries method a with method b's control variate"):
        _write(root)


def test_report_refuses_a_score_of_other_seeds(tmp_path):
    root = _project(tmp_path)
    path = root / "build" / "verify" / "sigma_seeds.json"
    path.write_text(json.dumps(json.loads(path.read_text()) | {"seeds": [1, 200]}))
    with pytest.raises(report.MethodsReportError, match=r"sigma_seeds.json is not the score of seeds 201 to 400"):
        _write(root)


def test_report_refuses_a_library_that_names_no_source(tmp_path):
    root = _project(tmp_path)
    (root / "lib" / f"odspreadbench__{CORNER}.lib").write_text("library (x) {\n}\n")
    with pytest.raises(report.MethodsReportError, match="names none of the sigma sources"):
        _write(root)


def _scored(cells_errors):
    rows = []
    for cell, errors in cells_errors:
        for index, error in enumerate(errors):
            rows.append({"cell": cell, "related": "A", "when": "", "edge": "fall", "slew": 0.1 * (index + 1), "load": 0.01, "quantity": "delay",
                         "sigma_type": "late", "method": "c", "sigma": 0.0, "reference": 0.02, "error_pct": error, "error_ps": 0.2 * error,
                         "passed": abs(error) <= 10})
    return pd.DataFrame(rows)


@pytest.mark.parametrize("order", [1, -1])
def test_method_c_liberty_keeps_only_cells_inside_the_bound_in_either_order(order):
    passing, rows = report.liberty_rows(_scored([("c1", [3.0, -9.0]), ("c2", [4.0, -40.0, 12.0])][::order]), "tt_025C_1v80")
    assert passing == ["c1"]
    assert list(rows) == ["spec:method-c:liberty:c2/tt_025C_1v80"]
    assert "2 of 3 comparisons" in rows["spec:method-c:liberty:c2/tt_025C_1v80"] and "-40.0 %" in rows["spec:method-c:liberty:c2/tt_025C_1v80"]


def test_method_c_liberty_with_no_cell_inside_is_listed():
    passing, rows = report.liberty_rows(_scored([("c1", [10.5]), ("c2", [-11.0])]), "tt_025C_1v80")
    assert passing == []
    assert sorted(rows) == ["spec:method-c:liberty:c1/tt_025C_1v80", "spec:method-c:liberty:c2/tt_025C_1v80", "spec:method-c:liberty:tt_025C_1v80"]
    with pytest.raises(report.MethodsReportError, match="not scored"):
        report.liberty_rows(_scored([("c1", [1.0])]).assign(method="b"), "tt_025C_1v80")


def test_methods_command_removes_a_method_c_library_that_no_cell_keeps(tmp_path, monkeypatch):
    import shutil
    from pathlib import Path as FilePath

    from odspreadbench.__main__ import main

    shutil.copytree(FilePath(__file__).resolve().parent.parent / "cells", tmp_path / "cells")
    stale = tmp_path / "lib" / "odspreadbench__tt_025C_1v80__method_c.lib"
    stale.parent.mkdir()
    stale.write_text("library (stale) {\n}\n")
    monkeypatch.setattr(report, "write", lambda *arguments, **keywords: "a report")
    assert main(["--root", str(tmp_path), "methods"]) == 0
    assert not stale.exists()


def test_method_c_cause_names_its_medians_and_worst():
    classes = pd.DataFrame([
        {"quantity": "delay", "sigma_type": "early", "median_error_pct": 79.8, "worst_error_pct": 136.1},
        {"quantity": "delay", "sigma_type": "late", "median_error_pct": 84.3, "worst_error_pct": 142.5},
        {"quantity": "transition", "sigma_type": "early", "median_error_pct": 140.6, "worst_error_pct": -3146.9},
        {"quantity": "transition", "sigma_type": "late", "median_error_pct": 141.3, "worst_error_pct": 1946.8},
    ])
    text = report.current_cause(classes)
    assert "+79.8 to +84.3 % on delays and +140.6 to +141.3 % on transitions" in text
    assert "reaches -3146.9 % on a transition" in text
    assert "above the kit's Monte Carlo" in text and "transitions carry the larger error" in text

    # transitions no worse than delays, and delays below the kit: neither reason is given
    lower = classes.assign(median_error_pct=[-5.0, -4.0, -4.5, -3.0])
    text = report.current_cause(lower)
    assert "above the kit" not in text and "larger error" not in text

    # the larger worst in the other order
    classes.loc[2, "worst_error_pct"], classes.loc[3, "worst_error_pct"] = 146.9, -1946.8
    assert "reaches -1946.8 % on a transition" in report.current_cause(classes)


def test_method_c_cause_without_a_transition_class_fails():
    classes = pd.DataFrame([{"quantity": "delay", "sigma_type": "early", "median_error_pct": 79.8, "worst_error_pct": 136.1}])
    with pytest.raises(report.MethodsReportError, match="lacks a delay or transition class"):
        report.current_cause(classes)


def test_histogram_refuses_a_sigma_at_zero(tmp_path):
    compared = report.errors(_every_class([(0.02, 0.021), (0.02, 0.0)]), SCALE_PS)
    with pytest.raises(report.MethodsReportError, match="at or below zero"):
        report.histogram({"b": compared}, tmp_path / "methods.png")
    assert not (tmp_path / "methods.png").exists()
