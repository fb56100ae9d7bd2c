import copy
import math

import numpy as np
import pandas as pd
import pytest
from matplotlib import image

from odspreadbench.device import fits, flow, report
from test_device_fits import CASE_CELLS, generated, load_case

GEOMETRIES = (("nfet_01v8", 5.0, 4.0), ("nfet_01v8", 0.42, 0.15), ("nfet_01v8", 0.65, 0.15), ("pfet_01v8", 0.42, 0.15), ("pfet_01v8", 1.0, 0.15))
RUN = "python -m odspreadbench device at commit 0000000"


@pytest.fixture(scope="module")
def inputs():
    points, shifts, parameters, _ = generated(seed=11, geometries=GEOMETRIES)
    return points, shifts, parameters, fits.fit_all(points, shifts, parameters)


@pytest.fixture(scope="module")
def written(inputs, tmp_path_factory):
    folder = tmp_path_factory.mktemp("root")
    out = folder / "reports" / "device.md"
    written = report.write(folder, *inputs, out, RUN)
    report.publish(written)
    return written.text, out


def test_report_names_its_run_and_design_first(written):
    text, out = written
    assert out.read_text() == text
    lines = text.splitlines()
    assert lines[0].startswith("# ")
    assert RUN in lines[2]
    assert lines[4].startswith("Single nfet_01v8 and pfet_01v8 devices")


def test_report_holds_every_table(written):
    text, _ = written
    for heading in ("## ACM parameters", "## Threshold mismatch (method b)", "## sigma_VT against the kit expression", "## N_oi (method c)",
                    "## B_ISQ (method c)", "### What B_ISQ measures in this kit", "## Eq. 6 against the kit Monte Carlo", "## Unreachable levels", "## Misses"):
        assert heading in text
    for header in ("| geometry (W x L, um) | used by the cells | V_T0 (V) | n | I_S (A) | I_SQ (A) | N* (m^-2) |",
                   "| device type | fitted at | A_VT from drawn delvto (mV um) | 95 % interval |",
                   "| geometry | in the fit | kit expression (mV) | sigma_VT of drawn delvto (mV) | A_VT / sqrt(W L), drawn (mV) | residual, drawn |",
                   "| geometry | instances | drawn delvto (mV) | extracted shift (mV) | 95 % interval (mV) | kit expression (mV) |",
                   "| geometry | weak-inversion points | their i_f | N_oi (cm^-2) | 95 % interval (cm^-2) |",
                   "| device type | fitted at | strong-inversion linear points | their i_f | B_ISQ (% um) | 95 % interval (% um) | unconstrained B_ISQ^2 ((% um)^2) |",
                   "| geometry | strong-inversion linear points | their i_f | B_ISQ (% um) |",
                   "| geometry | target level | i_f | sigma_VT / (n phi_t) | Monte Carlo (%) | first-order threshold (%) | Eq. 4a alone (%) |",
                   "| geometry | region | target level | i_f | i_r |"):
        assert header in text
    for geometry in GEOMETRIES:
        assert f"| {fits.geometry_key(*geometry)} |" in text


def test_report_states_the_kit_and_the_paper(written):
    text, _ = written
    assert "threshold shift only" in text
    assert "B_ISQ therefore has no physical counterpart here" in text
    assert "0.35-micron values" in text and "not compared" in text


def test_every_point_is_a_row_of_the_comparison(inputs, written):
    points = inputs[0]
    text, _ = written
    rows = [line for line in text.splitlines() if line.startswith("| ") and (" | linear | " in line or " | saturation | " in line)]
    assert len(rows) == len(points) + len(inputs[3]["worst"])


def test_unreachable_level_is_not_computed_never_zero(written):
    text, _ = written
    assert "| nfet_01v8 5x4 | saturation | 1000 | not computed (level not reachable) | not computed |" in text
    assert "- nfet_01v8 5x4, saturation, target level 1000: level not reachable" in text
    assert "The specification's six decades of inversion level are 0.0001 to 100, of which this run sweeps 0.001 to 100." in text
    assert "The level 1000 lies above them, a further decade" in text


def test_geometry_without_shifts_is_not_computed(inputs, tmp_path):
    points, shifts, parameters, _ = inputs
    shifts = shifts[~((shifts.device == "nfet_01v8") & (shifts.w == 5.0))]
    fitted = fits.fit_all(points, shifts, parameters)
    text = report.write(tmp_path, points, shifts, parameters, fitted, tmp_path / "device.md", RUN).text
    assert "| nfet_01v8 5x4 | no | not computed (no threshold shifts at this geometry) |" in text


def test_misses_are_listed(inputs, tmp_path):
    points, shifts, parameters, _ = inputs
    points = points.copy()
    chosen = (points.device == "pfet_01v8") & (points.w == 1.0) & (points.region == "saturation") & (points.target_level == 1.0)
    points.loc[chosen, ["sigma_ln", "sigma_ln_low", "sigma_ln_high"]] *= 2.0
    fitted = fits.fit_all(points, shifts, parameters)
    text = report.write(tmp_path, points, shifts, parameters, fitted, tmp_path / "device.md", RUN).text
    assert "- pfet_01v8 1x0.15, saturation, target level 1: Eq. 6 gives" in text
    assert "| MISS |" in text


def test_plots_are_written_beside_the_report(written):
    _, out = written
    for device in ("nfet_01v8", "pfet_01v8"):
        path = out.parent / f"device_{device}.png"
        assert path.is_file()
        height, width = image.imread(path).shape[:2]
        assert 500 < width < 1200 and 300 < height < 1000
        assert f"]({path.name})" in out.read_text()


def test_missing_inputs_fail(inputs, tmp_path):
    points, shifts, parameters, fitted = inputs
    out = tmp_path / "device.md"
    with pytest.raises(ValueError, match="run"):
        report.write(tmp_path, points, shifts, parameters, fitted, out, "")
    with pytest.raises(ValueError, match="DataFrame"):
        report.write(tmp_path, None, shifts, parameters, fitted, out, RUN)
    with pytest.raises(ValueError, match="sigma_ln_high"):
        report.write(tmp_path, points.drop(columns=["sigma_ln_high"]), shifts, parameters, fitted, out, RUN)
    with pytest.raises(ValueError, match="parameters"):
        report.write(tmp_path, points, shifts, {}, fitted, out, RUN)
    broken = copy.deepcopy(fitted)
    del broken["impurities"]
    with pytest.raises(ValueError, match="impurities"):
        report.write(tmp_path, points, shifts, parameters, broken, out, RUN)
    with pytest.raises(ValueError, match="older than the points"):
        report.write(tmp_path, points, shifts, parameters, {**fitted, "geometries": {}}, out, RUN)
    with pytest.raises(ValueError, match="instances"):
        report.write(tmp_path, points, shifts.iloc[1:], parameters, fitted, out, RUN)
    assert not out.exists()


def eq_6(forward, reverse, area, n_oi, n_star, b_isq):
    """sigma_I / I of Eq. 6 with the area in m^2, N_oi and N* in m^-2 and B_ISQ in m."""
    if forward == reverse:
        term = 1 / (1 + forward)
    else:
        term = math.log((1 + forward) / (1 + reverse)) / (forward - reverse)
    return math.sqrt((n_oi / n_star**2 * term + b_isq**2) / area)


def test_plotted_curve_passes_through_eq_6_at_the_points(inputs):
    points, _, parameters, fitted = inputs
    points = fits._check_points(points)
    geometry = "nfet_01v8 0.65x0.15"
    entry = parameters[geometry]
    area = entry["w"] * entry["l"] * 1e-12

    # N* of Eq. 4b with C'ox = epsilon_0 epsrox / toxe, as the report's geometry entry holds it
    n_star = entry["slope"] * 8.8541878128e-12 * entry["epsrox"] / entry["toxe"] * entry["phi_t"] / 1.602176634e-19
    assert n_star == pytest.approx(fitted["geometries"][geometry]["n_star"], rel=1e-6)

    n_oi = next(row["n_oi"] for row in fitted["impurities"] if row["geometry"] == geometry)
    b_isq = fitted["current_factor"]["types"]["nfet_01v8"]["b_isq"]
    for region in ("linear", "saturation"):
        group = points[(points.geometry == geometry) & (points.region == region) & points.reachable].sort_values("level_forward")
        level, model = report._curve(group, fitted["geometries"][geometry], n_oi, b_isq)
        hand = [eq_6(row.level_forward, row.level_reverse, area, n_oi, n_star, b_isq) for row in group.itertuples()]
        assert np.interp(np.log(group.level_forward), np.log(level), model) == pytest.approx(hand, rel=1e-3), region

    # the weak-inversion plateau of about 49 % that the comparison table shows
    assert eq_6(1e-3, 0.0, area, n_oi, n_star, 0.0) == pytest.approx(0.49, abs=0.01)


# figures of a report written from the small case, each against a hand value

def table_row(text: str, header: str, *key: str) -> dict[str, str]:
    """The cells, by the first column of each name, of the row that starts with key in the first table whose header starts with header."""
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(f"| {header}"))
    names = [cell.strip() for cell in lines[start].strip("|").split("|")]
    prefix = "| " + " | ".join(key) + " |"
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        if line.startswith(prefix):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            return {name: cell for name, cell in reversed(list(zip(names, cells)))}
    raise AssertionError(f"no row {key} under {header}")


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    points, shifts, parameters = load_case()
    fitted = fits.fit_all(points, shifts, parameters, cell_geometries=CASE_CELLS)
    folder = tmp_path_factory.mktemp("case")
    written = report.write(folder, points, shifts, parameters, fitted, folder / "device.md", RUN)
    report.publish(written)
    return (folder / "device.md").read_text()


def test_case_acm_parameters(case):
    # N* = n C_ox phi_t / q = 1.5 * 8e-3 * 0.025 / 1.602177e-19; I_SQ = I_S L / W = 6e-7 * 0.15 / 0.65
    row = table_row(case, "geometry (W x L, um)", "nfet_01v8 0.65x0.15")
    assert row["N* (m^-2)"] == "1.8725e+15"
    assert row["I_SQ (A)"] == "1.385e-07"


def test_case_threshold_mismatch(case):
    # A_VT^2 = (1/A1^2 + 1/A2^2) / (1/A1^4 + 1/A2^4) with A1 = 51.4701 mV * sqrt(0.063 um^2) and A2 = 33.3042 mV * sqrt(0.0975 um^2)
    assert table_row(case, "device type | fitted at | A_VT", "nfet_01v8")["A_VT from drawn delvto (mV um)"] == "11.20"

    # 11.2035 / sqrt(0.063) = 44.636 mV, over the sample's 51.470 mV and over the kit's 55.446 mV
    row = table_row(case, "geometry | in the fit", "nfet_01v8 0.42x0.15")
    assert row["A_VT / sqrt(W L), drawn (mV)"] == "44.64"
    assert row["residual, drawn"] == "-13.3 %"
    assert row["against the kit, drawn"] == "-19.5 %"
    assert "Against the kit expression it is -19.5 % at nfet_01v8 0.42x0.15 among the cell geometries" in case


def test_case_sigma_vt_against_the_kit(case):
    # 11 mV * sqrt(82.5/9) = 33.304 mV against 3.356 / sqrt(0.0975) * 1.41867 * 1.34192 * 1.57336 = 32.193 mV
    row = table_row(case, "geometry | instances", "nfet_01v8 0.65x0.15")
    assert (row["drawn delvto (mV)"], row["kit expression (mV)"], row["drawn over kit"]) == ("33.30", "32.19", "1.035")


def test_case_impurities_in_per_square_centimetre(case):
    # 0.8^2 * 0.0975e-12 m^2 * (1.872453e15 m^-2)^2 = 2.1878e17 m^-2 = 2.1878e13 cm^-2
    assert table_row(case, "geometry | weak-inversion points", "nfet_01v8 0.65x0.15")["N_oi (cm^-2)"] == "2.188e+13"


def test_case_current_factor(case):
    # one geometry: (0.32^2 - 0.8^2 ln(11/8)/3) * 0.0975 um^2 = 0.0033601 um^2, B_ISQ = 5.797 % um
    assert table_row(case, "geometry | strong-inversion linear points", "nfet_01v8 0.65x0.15")["B_ISQ (% um)"] == "5.797"
    assert table_row(case, "device type | fitted at | strong-inversion", "nfet_01v8")["B_ISQ (% um)"] == "6.443"


def test_case_comparison_columns(case):
    row = table_row(case, "geometry | region", "nfet_01v8 0.65x0.15", "linear", "10")
    assert row["Monte Carlo sigma of ln I_D (%)"] == "32.00"

    # sqrt(0.0679366 + 41.5126e-4 / 0.0975) = 33.24 %, and 32.1926 mV times the case's threshold slope of 9 /V = 28.97 %;
    # gm/I_D of the case's curve, 2 * 4 V^-2 * 0.9 V = 7.2 /V, stands beside it
    assert row["Eq. 6 (%)"] == "33.24"
    assert row["Eq. 6 over Monte Carlo"] == "1.039"
    assert row["gm/I_D (1/V)"] == "7.200"
    assert row["threshold slope (1/V)"] == "9.000"
    assert row["first-order threshold (%)"] == "28.97"
    assert row["first-order over Monte Carlo"] == "0.905"

    # saturation has its own slope, 10.625 /V
    assert table_row(case, "geometry | region", "nfet_01v8 0.65x0.15", "saturation", "10")["first-order threshold (%)"] == "34.20"


def test_case_first_order_split(case):
    # (0.32^2 - 0.289733^2) * 0.0975 um^2 and (0.289733^2 - 0.0679366) * 0.0975 um^2, in (% um)^2
    row = table_row(case, "geometry | target level | i_f | sigma_VT", "nfet_01v8 0.65x0.15", "10")
    assert row["(Monte Carlo^2 less first-order^2) W L ((% um)^2)"] == "18.0"
    assert row["(first-order^2 less Eq. 4a^2) W L ((% um)^2)"] == "15.6"
    assert row["sigma_VT / (n phi_t)"] == "0.86"
    assert "It lies furthest from the Monte Carlo at nfet_01v8 0.42x0.15, target level 10" in case


def test_case_names_the_seventh_decade(case):
    assert "- nfet_01v8 0.42x0.15, saturation, target level 1000: level not reachable, where Eq. 1 puts the gate at 2.1000 V" in case
    assert "The specification's six decades of inversion level are 0.0001 to 100, of which this run sweeps 0.01 to 10." in case
    assert "The level 1000 lies above them" in case
    assert "every series pairing" not in case


# a failed kit check leaves committed files as they were

@pytest.fixture
def staged_run(tmp_path, monkeypatch):
    points, shifts, parameters = load_case()
    reports = tmp_path / "reports"
    reports.mkdir()
    committed = {name: f"committed {name}\n".encode() for name in ("device.md", "device_nfet_01v8.png", "device_pfet_01v8.png")}
    for name, content in committed.items():
        (reports / name).write_bytes(content)

    def run(scale, publish=True):
        drawn = shifts.copy()
        chosen = drawn.w == 0.65
        drawn.loc[chosen, "drawn_delvto"] *= scale
        measured = flow.Measurement(parameters, points, drawn, pd.DataFrame(), pd.DataFrame())
        monkeypatch.setattr(flow, "measure", lambda *arguments: measured)
        monkeypatch.setattr(flow, "fit", lambda measured, subset: fits.fit_all(measured.points, measured.shifts, measured.parameters, cell_geometries=CASE_CELLS))
        return flow.run(tmp_path, "ci", workers=1, out="reports/device.md", run_name=RUN, publish=publish)

    return run, reports, committed


def test_failed_kit_check_leaves_the_committed_report_and_plots(staged_run):
    run, reports, committed = staged_run

    # drawn sigma_VT at 0.65/0.15 lifted to 1.2 of 1.0345 times the kit's, well past the 7.3 % bound
    outcome = run(1.2)
    assert len(outcome["failures"]) == 1 and outcome["failures"][0].startswith("nfet_01v8 0.65x0.15")
    for name, content in committed.items():
        assert (reports / name).read_bytes() == content
        assert (reports / f".{name}.tmp").is_file()
    assert outcome["report"] == (reports / ".device.md.tmp").read_text()


def test_passed_kit_check_renames_the_report_and_plots(staged_run):
    run, reports, committed = staged_run
    outcome = run(1.0)
    assert outcome["failures"] == []
    assert (reports / "device.md").read_text() == outcome["report"]
    for name in committed:
        assert (reports / name).read_bytes() != committed[name]
        assert not (reports / f".{name}.tmp").exists()
    assert image.imread(reports / "device_nfet_01v8.png").shape[2] in (3, 4)


def _share(geometry, beyond, model, ratio=0.9):
    return {"geometry": geometry, "target_level": 10.0, "level_forward": 10.5, "spread_over_slope": 0.5, "monte_carlo": 0.3, "first_order": 0.27,
            "impurity_only": 0.25, "first_order_ratio": ratio, "impurity_over_first_order": 0.93, "log_first_order_ratio": float(np.log(ratio)),
            "beyond_first_order": beyond, "first_order_over_eq_4a": model, "b_isq": 1e-8}


@pytest.mark.parametrize("order", [1, -1])
def test_first_order_split_names_the_smaller_group_in_either_order(order):
    rows = [_share("nfet_01v8 0.42x0.15", 2e-16, 1e-16, 0.8), _share("nfet_01v8 0.65x0.15", 1e-16, -3e-16, 1.05), _share("nfet_01v8 2x1", 0.5e-16, 1e-16)]
    text = "\n".join(report._first_order({"first_order": rows[::order], "settings": {"strong_level": 10.0}}))
    assert "the Monte Carlo's departure from first order is the larger part in magnitude at nfet_01v8 0.42x0.15 (i_f = 10.5), " \
           "and the departure of Eq. 4a from the first-order figure at the other 2 points" in text
    assert "furthest from the Monte Carlo at nfet_01v8 0.42x0.15" in text

    flipped = [row | {"beyond_first_order": row["first_order_over_eq_4a"], "first_order_over_eq_4a": row["beyond_first_order"]} for row in rows]
    text = "\n".join(report._first_order({"first_order": flipped[::order], "settings": {"strong_level": 10.0}}))
    assert "the departure of Eq. 4a from the first-order figure is the larger part in magnitude at nfet_01v8 0.42x0.15 (i_f = 10.5), " \
           "and the Monte Carlo's departure from first order at the other 2 points" in text


def test_first_order_split_refuses_an_empty_table():
    with pytest.raises(ValueError, match="first-order split"):
        report._first_order({"first_order": [], "settings": {"strong_level": 10.0}})


def test_unreached_level_inside_the_six_decades_is_named():
    fitted = {"comparison": [{"target_level": level} for level in (1e-4, 10.0, 100.0, 1000.0)],
              "unreachable": [{"geometry": "pfet_01v8 5x4", "region": region, "target_level": level, "reason": "level not reachable", "vg": 1.9}
                              for region, level in (("linear", 100.0), ("saturation", 10.0), ("linear", 1000.0))]}
    text = "\n".join(report._unreachable(fitted))
    assert "which the sweep covers" in text
    assert "Of these, the levels 10 and 100 lie inside the six decades and were not reached at the geometries listed." in text
    assert "The level 1000 lies above them, a further decade" in text



@pytest.fixture
def command_run(staged_run, tmp_path, monkeypatch):
    from odspreadbench import __main__ as command
    from odspreadbench.series import report as series_report

    run, reports, committed = staged_run
    committed = committed | {"series.md": b"committed series.md\n", "series.png": b"committed series.png\n"}
    for name in ("series.md", "series.png"):
        (reports / name).write_bytes(committed[name])

    def series_run(root, subset, workers, fitted=None, run_name=None, publish=True):
        assert publish is False
        for draft, text in zip(series_report.drafts(reports / "series.md"), (b"new series.png\n", b"new series.md\n")):
            draft.write_bytes(text)
        return {"paths": {}, "out": reports / "series.md"}

    # one staged run puts the case's measurement and fits in place of the ngspice stages
    for staged in run(1.0, publish=False)["written"].moves:
        staged.unlink()
    monkeypatch.setattr(command.series_study, "run", series_run)
    return command, reports, committed


def test_command_leaves_every_report_when_the_supply_step_fails(command_run, monkeypatch):
    command, reports, committed = command_run
    monkeypatch.setattr(command.supply, "main", lambda *arguments: 1)
    assert command.main(["--root", str(reports.parent), "device", "--out", "reports/device.md"]) == 1
    for name, content in committed.items():
        assert (reports / name).read_bytes() == content
    assert not (reports.parent / "cells" / "mismatch.toml").exists()


def _staged_supply(seen):
    def main(root, workers, name, draft, replace, staged):
        seen.append(draft)
        corners = root / "cells" / "corners.toml"
        corners.parent.mkdir(exist_ok=True)
        corners.with_name("corners.toml.tmp").write_text("new corners\n")
        draft.with_name(f"{draft.name}.tmp").write_text(draft.read_text() + "\n## Low supply\n")
        staged |= {corners.with_name("corners.toml.tmp"): corners, draft.with_name(f"{draft.name}.tmp"): draft}
        return 0
    return main


def test_command_renames_every_report_once_all_steps_passed(command_run, monkeypatch):
    command, reports, committed = command_run
    seen = []
    corners = reports.parent / "cells" / "corners.toml"
    monkeypatch.setattr(command.supply, "main", _staged_supply(seen))
    assert command.main(["--root", str(reports.parent), "device", "--out", "reports/device.md"]) == 0
    assert seen == [reports / ".device.md.tmp"]
    assert (reports / "series.md").read_bytes() == b"new series.md\n"
    assert (reports / "device.md").read_text().endswith("\n## Low supply\n") and corners.read_text() == "new corners\n"
    for name in committed:
        assert (reports / name).read_bytes() != committed[name]
        assert not (reports / f".{name}.tmp").exists()
    mismatch = reports.parent / "cells" / "mismatch.toml"
    assert "[[threshold]]" in mismatch.read_text() and not mismatch.with_name("mismatch.toml.tmp").exists()


def test_command_keeps_the_corner_file_when_a_report_cannot_be_renamed(command_run, monkeypatch):
    command, reports, committed = command_run
    corners = reports.parent / "cells" / "corners.toml"
    corners.parent.mkdir()
    corners.write_text("committed corners\n")
    (reports / "series.png").unlink()
    (reports / "series.png").mkdir()
    (reports / "series.png" / "blocker").write_text("")
    monkeypatch.setattr(command.supply, "main", _staged_supply([]))
    with pytest.raises(OSError):
        command.main(["--root", str(reports.parent), "device", "--out", "reports/device.md"])
    assert corners.read_text() == "committed corners\n"
