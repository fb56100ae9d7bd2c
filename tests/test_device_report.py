import copy

import numpy as np
import pytest
from matplotlib import image

from odspreadbench.device import fits, report
from test_device_fits import generated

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
    text = report.write(folder, *inputs, out, RUN)
    return text, out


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
                    "## B_ISQ (method c)", "## Eq. 6 against the kit Monte Carlo", "## Unreachable levels", "## Misses"):
        assert heading in text
    for header in ("| geometry (W x L, um) | used by the cells | V_T0 (V) | n | I_S (A) | I_SQ (A) | N* (m^-2) |",
                   "| device type | fitted at | A_VT from drawn delvto (mV um) | 95 % interval |",
                   "| geometry | in the fit | sigma_VT of drawn delvto (mV) |",
                   "| geometry | instances | drawn delvto (mV) | extracted shift (mV) | 95 % interval (mV) | kit expression (mV) |",
                   "| geometry | weak-inversion points | their i_f | N_oi (cm^-2) | 95 % interval (cm^-2) |",
                   "| device type | fitted at | strong-inversion linear points | their i_f | B_ISQ (% um) | 95 % interval (% um) | unconstrained B_ISQ^2 ((% um)^2) |",
                   "| geometry | strong-inversion linear points | their i_f | B_ISQ (% um) |",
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


def test_geometry_without_shifts_is_not_computed(inputs, tmp_path):
    points, shifts, parameters, _ = inputs
    shifts = shifts[~((shifts.device == "nfet_01v8") & (shifts.w == 5.0))]
    fitted = fits.fit_all(points, shifts, parameters)
    text = report.write(tmp_path, points, shifts, parameters, fitted, tmp_path / "device.md", RUN)
    assert "| nfet_01v8 5x4 | no | not computed (no threshold shifts at this geometry) |" in text


def test_misses_are_listed(inputs, tmp_path):
    points, shifts, parameters, _ = inputs
    points = points.copy()
    chosen = (points.device == "pfet_01v8") & (points.w == 1.0) & (points.region == "saturation") & (points.target_level == 1.0)
    points.loc[chosen, ["sigma_ln", "sigma_ln_low", "sigma_ln_high"]] *= 2.0
    fitted = fits.fit_all(points, shifts, parameters)
    text = report.write(tmp_path, points, shifts, parameters, fitted, tmp_path / "device.md", RUN)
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


def test_plotted_curve_passes_through_eq_6_at_the_points(inputs):
    points, _, _, fitted = inputs
    points = fits._check_points(points)
    geometry = "nfet_01v8 0.65x0.15"
    n_oi = next(row["n_oi"] for row in fitted["impurities"] if row["geometry"] == geometry)
    b_isq = fitted["current_factor"]["types"]["nfet_01v8"]["b_isq"]
    for region in ("linear", "saturation"):
        group = points[(points.geometry == geometry) & (points.region == region) & points.reachable]
        level, model = report._curve(group, fitted["geometries"][geometry], n_oi, b_isq)
        expected = [row["model"] for row in fitted["comparison"] if row["geometry"] == geometry and row["region"] == region]
        assert np.interp(np.log(sorted(group.level_forward)), np.log(level), model) == pytest.approx(expected, rel=1e-3)
