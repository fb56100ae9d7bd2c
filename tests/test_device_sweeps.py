import json
import math
import re
import subprocess

import numpy as np
import pandas as pd
import pytest

from odspreadbench import kit, spice
from odspreadbench.device import extract, flow, sweeps

MODELS = "build/kit/models/tt_nominal.spice"
NFET = next(geometry for geometry in sweeps.GEOMETRIES if geometry.key == "nfet_01v8 0.65x0.15")
NARROW = next(geometry for geometry in sweeps.GEOMETRIES if geometry.key == "nfet_01v8 0.42x0.15")
PFET = next(geometry for geometry in sweeps.GEOMETRIES if geometry.key == "pfet_01v8 1x0.15")
LEVELS = (1e-2, 1.0, 100.0)


# decks

def test_sweep_deck_of_a_pfet_takes_negative_gate_and_drain():
    job = sweeps.sweep_job(PFET, MODELS)
    assert "xdut dk g 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15" in job.deck
    assert "alter vd dc = -0.02" in job.deck and "alter vd dc = -1.8" in job.deck
    assert job.deck.count("dc vg 0 -1.8 -0.005") == 2
    assert "let current = -1 * i(vsense)" in job.deck
    assert len(job.expect) == 2 + 2 * 361
    assert job.expect[-1] == "saturation_360"

    nfet = sweeps.sweep_job(NFET, MODELS)
    assert "alter vd dc = 0.02" in nfet.deck and nfet.deck.count("dc vg 0 1.8 0.005") == 2
    assert "let current = 1 * i(vsense)" in nfet.deck


def test_monte_carlo_deck_senses_every_instance_and_prints_each_draw_once():
    job = sweeps.mc_job(NFET, "saturation", [0.3, 0.6], "build/kit/models/tt_mismatch.spice", 3, 1004)
    assert ".option seed=1004" in job.deck
    assert "vsense3 d d3 0" in job.deck and "x3 d3 g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in job.deck
    assert "vd d 0 1.8" in job.deck
    assert job.deck.count("[delvto]") == 3
    assert job.deck.count("\nop\n") == 2
    assert "alter vg dc = 0.600000" in job.deck
    assert set(job.expect) == {f"delvto_{k}" for k in (1, 2, 3)} | {f"current_{i}_{k}" for i in (0, 1) for k in (1, 2, 3)}
    assert "device_mc.sp" in job.label and "seed 1004" in job.label

    nominal = sweeps.mc_job(PFET, "linear", [0.3], MODELS, 1, None, "nominal")
    assert ".option seed" not in nominal.deck
    assert "vd d 0 -0.02" in nominal.deck and "alter vg dc = -0.300000" in nominal.deck


def test_large_monte_carlo_is_split_into_decks_with_their_own_seeds():
    jobs = sweeps.mc_jobs(NFET, "saturation", [0.3], "build/kit/models/tt_mismatch.spice", 250, 1004)
    assert [job.deck.count("[delvto]") for job in jobs] == [100, 100, 50]
    assert [".option seed=1004001" in jobs[0].deck, ".option seed=1004002" in jobs[1].deck, ".option seed=1004003" in jobs[2].deck] == [True] * 3
    assert "part 3 of 3 seed 1004003" in jobs[2].label
    assert len(sweeps.mc_jobs(NFET, "saturation", [0.3], MODELS, 100, 1004)) == 1
    assert len(sweeps.mc_jobs(NFET, "saturation", [0.3], MODELS, 1, None, "nominal")) == 1


def _values(first: int, count: int, levels: int) -> dict[str, float]:
    values = {sweeps.delvto_name(k): float(first + k) for k in range(1, count + 1)}
    values |= {sweeps.current_name(i, k): float(1000 * i + first + k) for i in range(levels) for k in range(1, count + 1)}
    return values


def test_decks_are_read_back_in_order():
    jobs = sweeps.mc_jobs(NFET, "linear", [0.3, 0.6], MODELS, 150, 1004)
    currents, delvto = sweeps.read_mc_parts([_values(0, 100, 2), _values(100, 50, 2)], jobs, 2, 150)
    assert list(delvto) == [float(k) for k in range(1, 151)]
    assert currents.shape == (2, 150) and currents[1, 120] == 1121.0

    with pytest.raises(sweeps.SweepError, match="2 results for 1 monte carlo decks"):
        sweeps.read_mc_parts([_values(0, 100, 2), _values(100, 50, 2)], jobs[:1], 2, 150)
    with pytest.raises(sweeps.SweepError, match="2 decks for 250 instances, expected 3"):
        sweeps.read_mc_parts([_values(0, 100, 2), _values(100, 50, 2)], jobs, 2, 250)
    with pytest.raises(sweeps.SweepError, match="part 2 of 2 seed 1004002: 1 values missing, first current_1_50"):
        broken = _values(100, 50, 2)
        del broken["current_1_50"]
        sweeps.read_mc_parts([_values(0, 100, 2), broken], jobs, 2, 150)


@pytest.mark.parametrize("region, gates, instances, message", [
    ("triode", [0.3], 3, "region"),
    ("linear", [], 3, "no gate voltage"),
    ("linear", [0.3], 0, "0 instances"),
])
def test_monte_carlo_deck_refuses_bad_requests(region, gates, instances, message):
    with pytest.raises(sweeps.SweepError, match=message):
        sweeps.mc_job(NFET, region, gates, MODELS, instances, 1)


# reading printed values

def sweep_values():
    lines = []
    for region in sweeps.REGIONS:
        lines.append(f"points_{region} = 3.610000000000e+02")
        lines += [f"{region}_{k} = {1e-12 * math.exp(k / 20):.12e}" for k in range(361)]
    return spice.parse_output("\n".join(lines))


def test_sweep_values_read_back():
    curves = sweeps.read_sweep(sweep_values(), NFET)
    gate, current = curves["saturation"]
    assert gate[-1] == pytest.approx(1.8) and gate.size == 361
    assert current[20] == pytest.approx(1e-12 * math.e, rel=1e-11)


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop("linear_200"), "missing at 1 points, first at index 200"),
    (lambda values: values.update(points_saturation=360.0), "360.0 points, expected 361"),
    (lambda values: values.pop("points_linear"), "None points"),
    (lambda values: values.update(saturation_7=math.nan), "not finite"),
])
def test_garbled_sweep_values_fail_with_the_deck_named(change, message):
    values = sweep_values()
    change(values)
    with pytest.raises(sweeps.SweepError, match=message) as caught:
        sweeps.read_sweep(values, NFET)
    assert "device_sweep.sp nfet_01v8 0.65/0.15" in str(caught.value)


def test_missing_monte_carlo_value_stops_with_the_deck_named():
    job = sweeps.mc_job(NFET, "linear", [0.3, 0.6], MODELS, 2, 1004)
    values = {name: 1e-9 for name in job.expect}
    currents, delvto = sweeps.read_mc(values, job, 2, 2)
    assert currents.shape == (2, 2) and delvto.shape == (2,)
    del values["current_1_2"]
    with pytest.raises(sweeps.SweepError, match=r"device_mc.sp nfet_01v8 0.65/0.15 linear .* first current_1_2"):
        sweeps.read_mc(values, job, 2, 2)
    values["current_1_2"] = math.inf
    with pytest.raises(sweeps.SweepError, match="not finite"):
        sweeps.read_mc(values, job, 2, 2)


# bias plan and picks

def test_level_above_the_supply_is_unreachable_with_its_gate_voltage():
    entry = {"phi_t": 0.0256926, "regions": {"saturation": {"vt0": 0.6764, "slope": 1.459}, "linear": {"vt0": 0.75, "slope": 1.40}}}
    plan = flow.bias_plan(entry, "saturation", (1e-3, 1000.0))
    assert plan[0]["reachable"] and plan[0]["vg"] == pytest.approx(0.354, abs=1e-3)
    assert not plan[1]["reachable"]

    # 1 + 1000 under the root: 31.6386 - 2 + ln(30.6386) = 33.0608
    assert plan[1]["vg"] == pytest.approx(0.6764 + 33.0608 * 1.459 * 0.0256926, abs=1e-4)

    # the linear region biases with its own parameters
    linear = flow.bias_plan(entry, "linear", (1000.0,))
    assert linear[0]["vg"] == pytest.approx(0.75 + 33.0608 * 1.40 * 0.0256926, abs=1e-4)


def test_lowest_weak_level_in_both_orders():
    assert flow.lowest_weak_level([1e-2, 1e-3, 1.0]) == 1e-3
    assert flow.lowest_weak_level([1e-3, 1e-2, 1.0]) == 1e-3
    assert flow.lowest_weak_level([100.0, 0.5]) == 0.5
    with pytest.raises(flow.DeviceError, match="no reachable weak-inversion level"):
        flow.lowest_weak_level([1.0, 10.0])


# kit model bins

def test_every_geometry_sits_in_a_model_bin(tmp_path):
    models = kit.write_models(tmp_path / "models")["nominal"]
    lines = [f"* bins\n.include \"{models}\"", "vd d 0 0", "vg g 0 0"]
    for index, geometry in enumerate(sweeps.GEOMETRIES):
        lines.append(f"x{index} d g 0 0 {geometry.model} w={geometry.w:g} l={geometry.l:g}")
    lines += [".control", "op"]
    lines += [f"showmod m.x{index}.m{geometry.model} : lmin lmax wmin wmax toxe" for index, geometry in enumerate(sweeps.GEOMETRIES)]
    lines += [".endc", ".end"]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "bins.sp").write_text("\n".join(lines) + "\n")
    output = subprocess.run(["ngspice", "-b", "bins.sp"], cwd=tmp_path, capture_output=True, text=True, check=True).stdout

    shown = re.findall(r"model\s+x(\d+):(\S+)\s+lmin\s+(\S+)\s+lmax\s+(\S+)\s+wmin\s+(\S+)\s+wmax\s+(\S+)\s+toxe\s+(\S+)", output)
    assert len(shown) == len(sweeps.GEOMETRIES), output[-2000:]
    for index, name, lmin, lmax, wmin, wmax, toxe in shown:
        geometry = sweeps.GEOMETRIES[int(index)]
        width, length = geometry.w * 1e-6, geometry.l * 1e-6
        assert float(lmin) * 0.999999 <= length <= float(lmax) * 1.000001, name
        assert float(wmin) * 0.999999 <= width <= float(wmax) * 1.000001, name
        assert float(toxe) == extract.oxide(models, geometry.model, geometry.w, geometry.l)[0]


# gm/I_D of the nominal sweep at the planned gates

def _curves(a_linear, a_saturation, geometry=NFET):
    gate = np.round(np.arange(sweeps.sweep_points()) * sweeps.STEP, 9)
    return {geometry: {"linear": (gate, np.exp(a_linear * gate**2)), "saturation": (gate, np.exp(a_saturation * gate**2))}}


def _points(*rows):
    return pd.DataFrame([{"device": "nfet_01v8", "w": 0.65, "l": 0.15, "region": region, "vg": gate, "reachable": reachable}
                         for region, gate, reachable in rows])


def test_log_slope_by_hand_between_sweep_points():
    # ln I_D = a V_G^2 gives gm/I_D = 2 a V_G: 2 * 4 * 0.9025 and 2 * 5 * 0.3
    result = sweeps.with_log_slope(_points(("linear", 0.9025, True), ("saturation", 0.3, True), ("saturation", 2.1, False)), _curves(4.0, 5.0))
    assert result.gm_over_id.iloc[0] == pytest.approx(7.22, rel=1e-9)
    assert result.gm_over_id.iloc[1] == pytest.approx(3.0, rel=1e-9)
    assert math.isnan(result.gm_over_id.iloc[2])


# threshold slope from delvto steps

def test_threshold_slope_deck_steps_each_copy_before_the_first_op():
    job = sweeps.slope_job(NARROW, "linear", [0.6, 1.1337], MODELS)
    assert ".option seed" not in job.deck and job.deck.count("\nvsense") == 5
    steps = re.findall(r"alter @m\.x(\d)\.msky130_fd_pr__nfet_01v8\[delvto\] = (\S+)", job.deck)
    assert steps == [("2", "0.001"), ("3", "-0.001"), ("4", "0.002"), ("5", "-0.002")]
    assert job.deck.index("[delvto] = -0.002") < job.deck.index("\nop\n")
    with pytest.raises(sweeps.SweepError, match="threshold step"):
        sweeps.slope_job(NARROW, "linear", [0.6], MODELS, 0.0)


def _slope_values(job, polarity, slope, cubic, step=1e-3, levels=1):
    # ln I = ln 1e-6 + polarity * (-slope d + cubic d^3), so the h and 2h differences carry cubic h^2 and 4 cubic h^2
    values = {}
    for instance, multiple in enumerate(sweeps.THRESHOLD_STEPS, start=1):
        shift = multiple * step
        values[f"delvto_{instance}"] = shift
        for level in range(levels):
            values[f"current_{level}_{instance}"] = 1e-6 * math.exp(polarity * (-slope * shift + cubic * shift ** 3))
    return values


@pytest.mark.parametrize("geometry", [NARROW, PFET])
def test_threshold_slope_by_hand_in_both_senses(geometry):
    job = sweeps.slope_job(geometry, "linear", [0.6], MODELS)
    slope, error = sweeps.read_slope(_slope_values(job, geometry.polarity, 20.0, 1e4), job, 1, geometry.polarity)

    # the h difference is 20 - 1e4 * 1e-6 = 19.99 /V and the 2h one 19.96 /V in magnitude, so the blend (4 near - far)/3 is 20 /V
    # exactly and the step error of the h difference is 0.03 / 3 / 19.99 = 5.0025e-4
    assert slope[0] == pytest.approx(20.0, rel=1e-6)
    assert error[0] == pytest.approx(5.0025e-4, rel=1e-4)


def test_threshold_slope_refuses_a_wrong_sign_or_garbled_runs():
    job = sweeps.slope_job(NARROW, "linear", [0.6], MODELS)
    with pytest.raises(sweeps.SweepError, match="wrong sign for polarity"):
        sweeps.read_slope(_slope_values(job, -1, 20.0, 0.0), job, 1, 1)
    values = _slope_values(job, 1, 20.0, 0.0)
    values["delvto_3"] = 0.0
    with pytest.raises(sweeps.SweepError, match="delvto reads back"):
        sweeps.read_slope(values, job, 1, 1)
    values = _slope_values(job, 1, 20.0, 0.0)
    del values["current_0_4"]
    with pytest.raises(sweeps.SweepError, match="values missing"):
        sweeps.read_slope(values, job, 1, 1)
    values = _slope_values(job, 1, 20.0, 0.0)
    values["current_0_5"] = 0.0
    with pytest.raises(sweeps.SweepError, match="not positive"):
        sweeps.read_slope(values, job, 1, 1)


def test_threshold_slope_of_ngspice_against_a_second_deck(tmp_path):
    root = tmp_path
    kit.write_models(root / "build" / "kit" / "models", "tt")
    gate = 1.1337
    job = sweeps.slope_job(NARROW, "linear", [gate], MODELS)
    sweep = sweeps.sweep_job(NARROW, MODELS)

    # a second deck of the test's own: two copies at delvto of +-0.25 mV, a plain central difference
    second = "\n".join([
        "* threshold slope, second deck", f'.include "$ROOT/{MODELS}"', ".temp 25", ".option gmin=1e-15 reltol=1e-6 abstol=1e-16 vntol=1e-10",
        "vd d 0 0.02", f"vg g 0 {gate}", "vsense1 d d1 0", "x1 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "vsense2 d d2 0", "x2 d2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        ".control", "set numdgt=12", "alter @m.x1.msky130_fd_pr__nfet_01v8[delvto] = 0.00025",
        "alter @m.x2.msky130_fd_pr__nfet_01v8[delvto] = -0.00025", "op", "let up = i(vsense1)", "print up", "let down = i(vsense2)", "print down",
        ".endc", ".end"])
    results = spice.run([job, sweep, spice.Job("threshold slope second deck", second, (MODELS,), ("up", "down"))], root, workers=2, quiet=True)
    slope, error = sweeps.read_slope(results[0], job, 1, 1)
    central = -(math.log(results[2]["up"]) - math.log(results[2]["down"])) / 5e-4
    assert slope[0] == pytest.approx(central, rel=2e-3)
    assert error[0] < 1e-3

    # BSIM's strong-inversion slope is not gm/I_D of the sweep here: measured 2.82 against 2.30 /V
    gates, current = sweeps.read_sweep(results[1], NARROW)["linear"]
    ratio = float(np.interp(gate, gates, extract.transconductance_ratio(gates, current)))
    assert slope[0] / ratio > 1.15


@pytest.mark.parametrize("curves, rows, message", [
    (_curves(4.0, 5.0, PFET), [("linear", 0.9, True)], "no nominal linear sweep of nfet_01v8 0.65x0.15"),
    (_curves(4.0, -5.0), [("saturation", 0.9, True)], "gm/I_D of the nominal sweep is"),
    ({NFET: {"linear": (np.linspace(0, 1.8, 361), np.linspace(-1, 1, 361))}}, [("linear", 0.9, True)], "nominal linear sweep of nfet_01v8 0.65x0.15: drain current"),
])
def test_log_slope_refuses_a_missing_or_garbled_sweep(curves, rows, message):
    with pytest.raises(sweeps.SweepError, match=message):
        sweeps.with_log_slope(_points(*rows), curves)


def test_log_slope_outside_the_sweep_is_not_a_number():
    # the weakest pfet 1/0.15 level of a full run sits at -0.06 V, below the sweep's 0 V
    found = sweeps.with_log_slope(_points(("linear", 1.85, True), ("linear", -0.06, True), ("linear", 0.9, True)), _curves(4.0, 5.0))
    assert math.isnan(found.gm_over_id.iloc[0]) and math.isnan(found.gm_over_id.iloc[1]) and found.gm_over_id.iloc[2] > 0


def test_threshold_slope_is_placed_at_its_own_gate_or_refused():
    points = _points(("linear", 0.9, True), ("linear", 0.3, False))
    slopes = {(NFET.key, "linear"): ([0.5, 0.9], np.array([20.0, 7.0]), np.array([1e-5, 2e-5]))}
    found = sweeps.with_threshold_slope(points, slopes)
    assert found.threshold_slope.iloc[0] == 7.0 and found.threshold_slope_error.iloc[0] == 2e-5 and math.isnan(found.threshold_slope.iloc[1])
    with pytest.raises(sweeps.SweepError, match="no threshold-slope run of nfet_01v8 0.65x0.15 linear"):
        sweeps.with_threshold_slope(points, {(NFET.key, "saturation"): slopes[(NFET.key, "linear")]})
    with pytest.raises(sweeps.SweepError, match="no threshold-slope run at 0.9 V"):
        sweeps.with_threshold_slope(points, {(NFET.key, "linear"): ([0.5, 0.91], np.array([20.0, 7.0]), np.array([1e-5, 2e-5]))})


# the kit's own monte carlo at three geometries

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    root = tmp_path_factory.mktemp("device")
    return root, flow.measure(root, (NFET, NARROW, PFET), LEVELS, workers=spice.default_workers())


def summary_row(measured, geometry):
    _, result = measured
    return result.summary[(result.summary.device == geometry.device) & (result.summary.w == geometry.w) & (result.summary.l == geometry.l)].iloc[0]


def kit_sigma(geometry):
    w, l = geometry.w, geometry.l
    if geometry.device == "nfet_01v8":
        return 3.356e-3 / math.sqrt(w * l) * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return 5.856e-3 / math.sqrt(w * l)


@pytest.mark.parametrize("geometry, hand", [(NFET, 32.2e-3), (NARROW, 55.4e-3), (PFET, 15.12e-3)])
def test_drawn_delvto_follows_the_kit_expression(measured, geometry, hand):
    assert kit_sigma(geometry) == pytest.approx(hand, rel=2e-3)

    # 1,500 samples give sigma within 1.96 / sqrt(2 * 1499) = 3.6 % at 95 %
    row = summary_row(measured, geometry)
    assert row.instances == 1500
    assert abs(row.sigma_drawn / hand - 1) < 0.036


# the shifts are extracted with the threshold slope of delvto steps; with gm/I_D of the sweep the pfet
# 1/0.15 gave a fit slope and sigma ratio of 0.90
@pytest.mark.parametrize("geometry", [NFET, NARROW, PFET])
def test_extracted_shifts_agree_with_the_drawn_ones(measured, geometry):
    row = summary_row(measured, geometry)
    assert row.correlation > 0.999
    assert abs(row.fit_slope - 1) < 0.03
    assert abs(row.sigma_extracted / row.sigma_drawn - 1) < 0.03


def test_weak_inversion_sigma_by_hand(measured):
    _, result = measured
    point = result.points[(result.points.device == "nfet_01v8") & (result.points.w == 0.65) & (result.points.region == "saturation")
                          & (result.points.target_level == 1e-2)].iloc[0]
    row = summary_row(measured, NFET)

    # a threshold shift of sigma_VT moves ln I_D by sigma_VT / (n phi_t) in weak inversion
    assert point.sigma_ln == pytest.approx(row.sigma_drawn / (row.local_slope * 0.0256926), rel=0.03)
    assert point.sigma_ln_low < point.sigma_ln < point.sigma_ln_high
    assert point.ratio_std_mean > point.sigma_ln


def test_nominal_current_matches_the_sweep(measured, tmp_path):
    root, result = measured
    values = spice.run([sweeps.sweep_job(NFET, MODELS)], root, workers=1, quiet=True)[0]
    gate, current = sweeps.read_sweep(values, NFET)["saturation"]
    rows = result.points[(result.points.device == "nfet_01v8") & (result.points.w == 0.65) & (result.points.region == "saturation")]
    for row in rows.itertuples():
        assert row.nominal_current == pytest.approx(math.exp(np.interp(row.vg, gate, np.log(current))), rel=1e-3)


def test_saturation_levels_near_their_targets(measured):
    _, result = measured
    entry = result.parameters[NFET.key]
    rows = result.points[(result.points.device == "nfet_01v8") & (result.points.w == 0.65) & (result.points.region == "saturation")]
    for row in rows.itertuples():
        assert row.nominal_current == pytest.approx(entry["specific_current"] * (row.level_forward - row.level_reverse), rel=1e-9)
        if row.target_level >= 1:
            assert row.level_forward == pytest.approx(row.target_level, rel=0.1)


def test_written_files_hold_every_field(measured, tmp_path):
    _, result = measured
    paths = flow.write(tmp_path, result)
    parameters = json.loads(paths["parameters.json"].read_text())
    assert set(parameters) == {NFET.key, NARROW.key, PFET.key}
    for field in ("w", "l", "vt0", "slope", "specific_current", "sheet_current", "phi_t", "toxe", "epsrox", "cox", "n_star", "step", "deck"):
        assert field in parameters[NFET.key]
    assert parameters[NFET.key]["deck"] == "decks/device_sweep.sp" and parameters[NFET.key]["step"] == 0.005
    assert parameters[PFET.key]["toxe"] == 4.23e-9

    points = pd.read_csv(paths["points.csv"])
    assert len(points) == 3 * 2 * len(LEVELS) and points.reachable.all()
    shifts = pd.read_csv(paths["shifts.csv"])
    assert list(shifts.columns[:7]) == ["device", "w", "l", "instance", "seed", "drawn_delvto", "extracted_shift"]
    assert len(shifts) == 3 * 1500
    mc = pd.read_csv(paths["mc.csv"])
    assert list(mc.columns) == ["device", "w", "l", "region", "target_level", "vg", "vds", "instance", "seed", "current"]
    assert len(mc) == 3 * 2 * len(LEVELS) * 1500 and (mc.current > 0).all()


def test_run_writes_files_report_and_kit_check(measured, tmp_path, monkeypatch):
    _, result = measured
    monkeypatch.setattr(flow, "measure", lambda *arguments, **options: result)
    outcome = flow.run(tmp_path, "ci", workers=1)
    assert outcome["report"] and outcome["failures"] == []
    assert (tmp_path / "build" / "ci" / "device" / "points.csv").is_file()
    assert (tmp_path / "build" / "ci" / "device" / "device.md").is_file()
    with pytest.raises(flow.DeviceError, match="subset 'nokit'"):
        flow.run(tmp_path, "nokit")
