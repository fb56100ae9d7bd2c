import json
import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from odspreadbench.device import acm, fits, sweeps

CASE = Path(__file__).resolve().parent / "cases" / "device_report"
CASE_CELLS = (("nfet_01v8", 0.42, 0.15), ("nfet_01v8", 0.65, 0.15), ("pfet_01v8", 1.0, 0.15))

GEOMETRIES = (("nfet_01v8", 5.0, 4.0), ("nfet_01v8", 2.0, 1.0), ("nfet_01v8", 0.42, 0.15), ("nfet_01v8", 0.65, 0.15),
              ("pfet_01v8", 5.0, 4.0), ("pfet_01v8", 2.0, 1.0), ("pfet_01v8", 0.42, 0.15), ("pfet_01v8", 1.0, 0.15))
LEVELS = (0.001, 0.01, 0.1, 1.0, 10.0, 100.0, 1000.0)
VDS = {"linear": 0.01, "saturation": 1.8}
INSTANCES = 200
PHI_T = float(acm.thermal_voltage(25.0))
COX = float(acm.oxide_capacitance(4.148e-9, 3.9))

# a_vt in V m, b_isq in m (1 %um is 1e-8 m)
TRUTH = {"nfet_01v8": {"a_vt": 5e-9, "b_isq": 1.0e-8, "slope": 1.3, "vt0": 0.45, "sheet": 1.6e-7},
         "pfet_01v8": {"a_vt": 6e-9, "b_isq": 0.8e-8, "slope": 1.25, "vt0": 0.5, "sheet": 4.0e-8}}
UNREACHABLE = (("nfet_01v8", 5.0, 4.0, "saturation", 1000.0),)

# relative standard error of a variance from 200 instances
VARIANCE_ERROR = math.sqrt(2.0 / (INSTANCES - 1))


def truth_for(device, w, l, truth=TRUTH):
    entry = truth[device]
    area = w * l * 1e-12
    star = float(acm.n_star(entry["slope"], COX, PHI_T))
    sigma_vt = entry.get("law", lambda w, l: entry["a_vt"] / math.sqrt(area))(w, l)
    n_oi = float(fits.impurities_from_threshold(sigma_vt, area, star, entry["slope"], PHI_T))
    return {"area": area, "n_star": star, "sigma_vt": sigma_vt, "n_oi": n_oi, "b_isq": entry["b_isq"], "slope": entry["slope"]}


def log_slope(level_forward, level_reverse, slope):
    # d ln I_D / d V_G of the ACM model, 2 / (n phi_t (sqrt(1 + i_f) + sqrt(1 + i_r)))
    return 2.0 / (slope * PHI_T * (math.sqrt(1.0 + level_forward) + math.sqrt(1.0 + level_reverse)))


def reverse_level(level, vds):
    return float(acm.level_from_potential(acm.potential_from_level(level) - vds / PHI_T))


def _interval_of_sigma(logarithm, rng):
    draws = rng.integers(0, logarithm.shape[0], (2000, logarithm.shape[0]))
    resampled = np.stack([logarithm[row].std(axis=0, ddof=1) for row in draws])
    return np.quantile(resampled, 0.025, axis=0), np.quantile(resampled, 0.975, axis=0)


def generated(truth=TRUTH, seed=7, geometries=GEOMETRIES, levels=LEVELS, unreachable=UNREACHABLE):
    """Inputs of fit_all drawn from Eq. 6 with two standard normal variables per instance, one for the threshold and one for I_SQ."""
    rng = np.random.default_rng(seed)
    parameters, point_rows, shift_rows, sample_rows = {}, [], [], []
    for device, w, l in geometries:
        entry, known = truth[device], truth_for(device, w, l, truth)
        specific = entry["sheet"] * w / l
        parameters[fits.geometry_key(device, w, l)] = {
            "w": w, "l": l, "vt0": entry["vt0"], "slope": entry["slope"], "specific_current": specific, "sheet_current": entry["sheet"],
            "phi_t": PHI_T, "toxe": 4.148e-9, "epsrox": 3.9, "cox": COX, "n_star": known["n_star"]}
        threshold = rng.standard_normal(INSTANCES)
        factor = rng.standard_normal(INSTANCES)

        columns, rows = [], []
        for region, vds in VDS.items():
            for level in levels:
                row = {"device": device, "w": w, "l": l, "region": region, "target_level": level}
                if (device, w, l, region, level) in unreachable:
                    point_rows.append(row | {column: np.nan for column in fits.MEASURED_COLUMNS} | {"reachable": False})
                    continue
                i_r = reverse_level(level, vds)
                vg = entry["vt0"] + entry["slope"] * PHI_T * float(acm.potential_from_level(level))
                nominal = specific * (level - i_r)
                spread = math.sqrt(float(acm.relative_variance(level, i_r, known["area"], known["n_oi"], known["n_star"])))
                if region == "linear" and level >= fits.STRONG_LEVEL:
                    spread *= math.sqrt(entry.get("strong_scale", 1.0))
                logarithm = math.log(nominal) - spread * threshold + known["b_isq"] / math.sqrt(known["area"]) * factor
                columns.append(logarithm)
                rows.append(row | {"vg": vg, "vds": vds, "level_forward": level, "level_reverse": i_r, "reachable": True, "count": INSTANCES,
                                   "nominal_current": nominal, "gm_over_id": log_slope(level, i_r, entry["slope"]),
                                   "threshold_slope": 1.1 * log_slope(level, i_r, entry["slope"]), "threshold_slope_error": 1e-5})
                for k in range(INSTANCES):
                    sample_rows.append({"device": device, "w": w, "l": l, "region": region, "target_level": level, "vg": vg, "vds": vds,
                                        "instance": k, "seed": k + 1, "current": math.exp(logarithm[k])})
        logarithm = np.column_stack(columns)
        low, high = _interval_of_sigma(logarithm, rng)
        for k, row in enumerate(rows):
            current = np.exp(logarithm[:, k])
            point_rows.append(row | {"sigma_ln": logarithm[:, k].std(ddof=1), "ratio_std_mean": current.std(ddof=1) / current.mean(),
                                     "sigma_ln_low": low[k], "sigma_ln_high": high[k]})

        # the extracted shift is read back from the weakest saturation current, as the device stage does
        weakest = next(k for k, row in enumerate(rows) if row["region"] == "saturation")
        extracted = -(logarithm[:, weakest] - math.log(rows[weakest]["nominal_current"])) * entry["slope"] * PHI_T
        for k in range(INSTANCES):
            shift_rows.append({"device": device, "w": w, "l": l, "instance": k, "seed": k + 1, "drawn_delvto": known["sigma_vt"] * threshold[k],
                               "extracted_shift": extracted[k]})
    return pd.DataFrame(point_rows), pd.DataFrame(shift_rows), parameters, pd.DataFrame(sample_rows)


def case_curves():
    # ln I_D = a V_G^2 in each region, so gm/I_D is 2 a V_G exactly, also after np.gradient and linear interpolation
    gate = np.round(np.arange(sweeps.sweep_points()) * sweeps.STEP, 9)
    curves = {}
    for key, entry in json.loads((CASE / "curves.json").read_text()).items():
        device, size = key.split()
        w, l = (float(value) for value in size.split("x"))
        curves[sweeps.Geometry(device, w, l, 1)] = {region: (gate, np.exp(a * gate**2)) for region, a in entry.items()}
    return curves


def load_case():
    points = sweeps.with_log_slope(pd.read_csv(CASE / "points.csv"), case_curves())
    return points, pd.read_csv(CASE / "shifts.csv"), json.loads((CASE / "parameters.json").read_text())


def with_current_factor(value):
    return {device: entry | {"b_isq": value} for device, entry in TRUTH.items()}


@pytest.fixture(scope="module")
def inputs():
    return generated()


@pytest.fixture(scope="module")
def fitted(inputs):
    points, shifts, parameters, samples = inputs
    return fits.fit_all(points, shifts, parameters, samples)


@pytest.fixture(scope="module")
def fitted_zero():
    points, shifts, parameters, samples = generated(truth=with_current_factor(0.0), seed=8)
    return fits.fit_all(points, shifts, parameters, samples)


def rows_of(fitted, section, geometry):
    return next(row for row in fitted[section] if row["geometry"] == geometry)


def expected_b_squared_error(device, truth=TRUTH):
    """Error of B_ISQ^2 from fully correlated variance errors at the strong linear points and in N_oi, as a bound."""
    spread, noise = [], []
    for geometry in [cell for cell in fits.CELL_GEOMETRIES if cell[0] == device]:
        known = truth_for(*geometry, truth=truth)
        for level in LEVELS:
            if level < fits.STRONG_LEVEL:
                continue
            i_r = reverse_level(level, VDS["linear"])
            impurity = float(acm.relative_variance(level, i_r, known["area"], known["n_oi"], known["n_star"]))
            variance = impurity + known["b_isq"] ** 2 / known["area"]
            spread.append(1.0 / (known["area"] * variance))
            noise.append(impurity * known["area"])
    e, m = np.array(spread), np.array(noise)
    return VARIANCE_ERROR * (e.sum() + (e * e * m).sum()) / (e * e).sum()


# hand calculations
def test_kit_expression_gives_the_kit_figures():
    # 3.356 mV um / sqrt(0.65 * 0.15) = 10.748 mV, factors 1.41867 * 1.34192 * 1.57336
    assert fits.kit_sigma_vt("nfet_01v8", 0.65, 0.15) == pytest.approx(10.748e-3 * 1.41867 * 1.34192 * 1.57336, rel=1e-4)
    assert fits.kit_sigma_vt("nfet_01v8", 0.65, 0.15) == pytest.approx(32.2e-3, abs=0.05e-3)
    assert fits.kit_sigma_vt("nfet_01v8", 0.42, 0.15) == pytest.approx(55.4e-3, abs=0.05e-3)

    # pfet: no factors, 5.856 mV um / sqrt(1.0 * 0.15) = 15.120 mV
    assert fits.kit_sigma_vt("pfet_01v8", 1.0, 0.15) == pytest.approx(15.120e-3, rel=1e-4)
    with pytest.raises(ValueError):
        fits.kit_sigma_vt("nokit", 1.0, 1.0)
    with pytest.raises(ValueError):
        fits.kit_sigma_vt("nfet_01v8", 0.0, 0.15)


def test_impurities_from_threshold_by_hand():
    # (10 mV um * 1.73546e15 m^-2 / (1.3 * 25.6926 mV))^2 = (5.19594e8)^2 = 2.69978e17 m^-2
    area = 0.65 * 0.15 * 1e-12
    sigma_vt = 1e-8 / math.sqrt(area)
    assert fits.impurities_from_threshold(sigma_vt, area, 1.73546e15, 1.3, 25.6926e-3) == pytest.approx(2.69978e17, rel=1e-4)


def test_fitted_impurities_agree_with_the_threshold_relation(fitted):
    # at one cell geometry, N_oi from Eq. 5a against (A_VT N* / (n phi_t))^2 from the same instances' drawn delvto
    row = rows_of(fitted, "impurities", "nfet_01v8 0.65x0.15")
    assert row["over_sigma_vt"] == pytest.approx(1.0, abs=0.1)
    known = truth_for("nfet_01v8", 0.65, 0.15)
    assert row["from_sigma_vt"] == pytest.approx(known["n_oi"], rel=3 * VARIANCE_ERROR)


def test_kit_law_breaks_the_area_law_and_is_reported():
    truth = {device: entry | {"law": lambda w, l, device=device: float(fits.kit_sigma_vt(device, w, l))} for device, entry in TRUTH.items()}
    points, shifts, parameters, _ = generated(truth=truth, seed=9)
    result = fits.fit_all(points, shifts, parameters)

    for row in result["sigma_vt"]:
        assert row["drawn_over_kit"] == pytest.approx(1.0, abs=3 * VARIANCE_ERROR / 2)
    residuals = {row["geometry"]: row for row in result["threshold_residuals"]}
    assert set(residuals) == {fits.geometry_key(*geometry) for geometry in GEOMETRIES}

    # kit A_VT is 13.90 mV um at 0.42/0.15 and 10.05 at 0.65/0.15; the least-squares A_VT^2 of the relative
    # variance residual is (1/13.90^2 + 1/10.05^2) / (1/13.90^4 + 1/10.05^4), so A_VT = 10.99 mV um,
    # 21 % below the 0.42 um figure and 9 % above the 0.65 um one
    assert result["threshold"]["nfet_01v8"]["drawn"]["a_vt"] == pytest.approx(10.99e-9, rel=3 * VARIANCE_ERROR / 2)
    assert residuals["nfet_01v8 0.42x0.15"]["residual_drawn_pct"] < -10
    assert residuals["nfet_01v8 0.65x0.15"]["residual_drawn_pct"] > 0
    assert residuals["nfet_01v8 5x4"]["residual_drawn_pct"] > 100
    assert abs(residuals["pfet_01v8 1x0.15"]["residual_drawn_pct"]) < 3 * 100 * VARIANCE_ERROR / 2


# recovery on generated data
def test_threshold_recovered(fitted):
    for device, entry in TRUTH.items():
        for name in ("drawn", "extracted"):
            figure = fitted["threshold"][device][name]
            assert figure["a_vt"] == pytest.approx(entry["a_vt"], rel=3 * VARIANCE_ERROR / 2)
            assert figure["low"] < entry["a_vt"] < figure["high"]
            assert figure["low"] < figure["a_vt"] < figure["high"]


def test_impurities_recovered(fitted):
    # each interval holds the known N_oi with a chance of 95 %, so at least six of the eight must
    inside = sum(row["low"] < truth_for(*geometry)["n_oi"] < row["high"]
                 for geometry, row in ((geometry, rows_of(fitted, "impurities", fits.geometry_key(*geometry))) for geometry in GEOMETRIES))
    assert inside >= 6
    for geometry in GEOMETRIES:
        row = rows_of(fitted, "impurities", fits.geometry_key(*geometry))
        known = truth_for(*geometry)
        assert row["n_oi"] == pytest.approx(known["n_oi"], rel=3 * VARIANCE_ERROR)
        assert row["low"] < row["n_oi"] < row["high"]
        assert row["n_oi_cm2"] == pytest.approx(1e-4 * row["n_oi"])
        assert row["interval"] == "instances"
        assert row["points"] == 6


def test_current_factor_recovered(fitted):
    for device, entry in TRUTH.items():
        figure = fitted["current_factor"]["types"][device]
        error = expected_b_squared_error(device)
        assert figure["b_squared"] == pytest.approx(entry["b_isq"] ** 2, abs=3 * error)
        assert figure["b_isq"] ** 2 == pytest.approx(figure["b_squared"], rel=1e-3)
        assert figure["low"] < entry["b_isq"] < figure["high"]
        assert figure["b_squared_low"] < entry["b_isq"] ** 2 < figure["b_squared_high"]
        assert figure["points"] == 6


def test_current_factor_zero_lands_at_zero(fitted_zero):
    for device in TRUTH:
        figure = fitted_zero["current_factor"]["types"][device]
        error = expected_b_squared_error(device, with_current_factor(0.0))
        assert abs(figure["b_squared"]) < 3 * error
        assert 0.0 <= figure["b_isq"] < math.sqrt(3 * error)
        assert figure["low"] <= figure["b_isq"] <= figure["high"]
        assert figure["b_squared_low"] <= figure["b_squared"] <= figure["b_squared_high"]


def test_strong_variance_below_the_impurity_term_stops_at_zero():
    # linear strong-inversion variance at 60 % of the N_oi term, as a threshold-only kit can give
    truth = {device: entry | {"b_isq": 0.0, "strong_scale": 0.6} for device, entry in TRUTH.items()}
    points, shifts, parameters, samples = generated(truth=truth, seed=10)
    result = fits.fit_all(points, shifts, parameters, samples)
    for device in TRUTH:
        figure = result["current_factor"]["types"][device]
        assert figure["b_squared"] < 0.0
        assert figure["b_squared_high"] < 0.0
        assert figure["b_isq"] < 1e-3 * math.sqrt(-figure["b_squared"])
        assert figure["low"] == 0.0
        assert figure["high"] == 0.0


def test_current_factor_per_geometry(fitted):
    rows = {row["geometry"]: row for row in fitted["current_factor"]["geometries"]}
    assert set(rows) == {fits.geometry_key(*geometry) for geometry in GEOMETRIES}
    for geometry in GEOMETRIES:
        row = rows[fits.geometry_key(*geometry)]
        assert row["low"] <= row["b_isq"] <= row["high"]
        assert row["b_squared_low"] <= row["b_squared"] <= row["b_squared_high"]


def test_exact_data_fits_exactly():
    area = np.array([0.42 * 0.15, 0.65 * 0.15, 1.0 * 0.15]) * 1e-12
    assert fits.fit_threshold(area, 7e-9 / np.sqrt(area)) == pytest.approx(7e-9, rel=1e-8)

    star = 1.7e15
    assert fits.fit_impurities(area, star, np.sqrt(3e17 / (area * star**2))) == pytest.approx(3e17, rel=1e-8)

    i_f = np.array([10.0, 100.0, 1000.0])
    i_r = np.array([reverse_level(level, 0.01) for level in i_f])
    for b in (1.2e-8, 0.0):
        sigma = np.sqrt(acm.relative_variance_total(i_f, i_r, area, 3e17, star, b))
        b_isq, b_squared = fits.fit_current_factor(i_f, i_r, area, 3e17, star, sigma)
        assert b_isq == pytest.approx(b, abs=1e-4 * 1e-8)
        assert b_squared == pytest.approx(b * b, abs=1e-6 * 1e-16)


def test_fit_that_misses_the_least_squares_solution_fails(monkeypatch):
    area = np.array([0.42 * 0.15, 0.65 * 0.15]) * 1e-12
    sigma = 7e-9 / np.sqrt(area) * np.array([1.05, 0.97])
    value = fits.fit_threshold(area, sigma)
    assert value == pytest.approx(float(fits._threshold_closed(area, sigma**2)), rel=1e-6)

    # an lmfit result off by 0.1 % stands for a fit that stopped early
    minimize = fits._minimize
    monkeypatch.setattr(fits, "_minimize", lambda *arguments: 1.001 * minimize(*arguments))
    with pytest.raises(ValueError, match="did not converge"):
        fits.fit_threshold(area, sigma)


def test_negative_current_factor_is_held_at_zero_and_reported_signed():
    # measured sigma below the N_oi term alone: the unconstrained B_ISQ^2 is negative and the bounded fit stops at zero
    area, star, n_oi = 0.65 * 0.15 * 1e-12, 1.7e15, 3e17
    i_f = np.array([10.0, 100.0, 1000.0])
    i_r = np.array([reverse_level(level, 0.01) for level in i_f])
    impurity = acm.relative_variance(i_f, i_r, area, n_oi, star)
    target = -0.5 * float(impurity[-1]) * area
    sigma = np.sqrt(impurity + target / area)
    b_isq, b_squared = fits.fit_current_factor(i_f, i_r, area, n_oi, star, sigma)
    assert b_squared == pytest.approx(target, rel=1e-6)
    assert b_isq < 1e-3 * math.sqrt(abs(target))


def test_without_samples_intervals_come_from_the_points(inputs, fitted):
    points, shifts, parameters, _ = inputs
    result = fits.fit_all(points, shifts, parameters)
    assert result["settings"]["interval"] == "point intervals"
    for row, reference in zip(result["impurities"], fitted["impurities"]):
        assert row["n_oi"] == pytest.approx(reference["n_oi"], rel=1e-9)
        assert row["interval"] == "point intervals"
        assert row["low"] < row["n_oi"] < row["high"]
    for device in TRUTH:
        figure = result["current_factor"]["types"][device]
        assert figure["b_isq"] == pytest.approx(fitted["current_factor"]["types"][device]["b_isq"], rel=1e-6)
        assert figure["low"] <= figure["b_isq"] <= figure["high"]


# the comparison table
def test_comparison_covers_every_point(inputs, fitted):
    points = inputs[0]
    assert len(fitted["comparison"]) == len(points)
    compared = [row for row in fitted["comparison"] if row["reachable"]]
    assert {row["region"] for row in compared} == {"linear", "saturation"}
    assert json.loads(json.dumps(fitted, allow_nan=False)) == fitted


def test_model_is_eq_6_at_one_point(fitted):
    row = next(row for row in fitted["comparison"] if row["geometry"] == "pfet_01v8 0.42x0.15" and row["region"] == "linear" and row["target_level"] == 100.0)
    n_oi = rows_of(fitted, "impurities", "pfet_01v8 0.42x0.15")["n_oi"]
    b_isq = fitted["current_factor"]["types"]["pfet_01v8"]["b_isq"]
    area = 0.42 * 0.15e-12
    star = truth_for("pfet_01v8", 0.42, 0.15)["n_star"]

    # by hand: ln((1 + i_f)/(1 + i_r))/(i_f - i_r) N_oi / N*^2 + B^2, over W L
    bracket = math.log((1 + row["level_forward"]) / (1 + row["level_reverse"])) / (row["level_forward"] - row["level_reverse"])
    assert row["model"] == pytest.approx(math.sqrt((n_oi / star**2 * bracket + b_isq**2) / area), rel=1e-9)


@pytest.fixture(scope="module")
def case():
    points, shifts, parameters = load_case()
    return fits.fit_all(points, shifts, parameters, cell_geometries=CASE_CELLS)


def test_comparison_by_hand_on_the_small_case(case):
    row = next(row for row in case["comparison"] if row["geometry"] == "nfet_01v8 0.65x0.15" and row["region"] == "linear" and row["target_level"] == 10.0)

    # N_oi term 0.8^2 ln(11/8)/3 = 0.0679366; B_ISQ^2 of the nfet type from both cell geometries, sum(e t)/sum(e^2) with
    # e = 1/(W L sigma^2) and t = 1 - term/sigma^2, is 41.5126 (% um)^2; sqrt(0.0679366 + 41.5126e-4/0.0975) = 0.332436
    assert row["model"] == pytest.approx(0.332436, rel=1e-5)
    assert row["ratio"] == pytest.approx(0.332436 / 0.32, rel=1e-5)

    # kit sigma_VT 32.1926 mV at 0.65/0.15 times the case's threshold slope of 9 /V, not its gm/I_D of 2 * 4 * 0.9 = 7.2 /V
    assert row["kit_sigma_vt"] == pytest.approx(32.1926e-3, rel=1e-5)
    assert row["gm_over_id"] == pytest.approx(7.2, rel=1e-9)
    assert row["first_order"] == pytest.approx(0.289733, rel=1e-5)
    assert row["first_order_ratio"] == pytest.approx(0.289733 / 0.32, rel=1e-5)

    share = next(share for share in case["first_order"] if share["geometry"] == "nfet_01v8 0.65x0.15")
    assert share["beyond_first_order"] == pytest.approx((0.32**2 - 0.289733**2) * 0.0975e-12, rel=1e-5)
    assert share["first_order_over_eq_4a"] == pytest.approx((0.289733**2 - 0.0679366) * 0.0975e-12, rel=1e-4)


def test_kit_residual_of_method_b_by_hand(case):
    row = next(row for row in case["threshold_residuals"] if row["geometry"] == "nfet_01v8 0.42x0.15")

    # drawn sigma_VT 17 mV and 11 mV times sqrt(82.5/9) at 0.42/0.15 and 0.65/0.15, so A_VT 12.9190 and 10.3993 mV um,
    # and the least-squares A_VT is 11.2035 mV um; over sqrt(0.063) that is 44.6358 mV against the kit's 55.4463 mV
    assert row["fitted_drawn"] == pytest.approx(44.6358e-3, rel=1e-5)
    assert row["kit"] == pytest.approx(55.4463e-3, rel=1e-5)
    assert row["kit_residual_drawn_pct"] == pytest.approx(100 * (44.6358 / 55.4463 - 1), abs=1e-3)
    assert row["residual_drawn_pct"] == pytest.approx(100 * (44.6358 / 51.4701 - 1), abs=1e-3)
    pick = case["threshold"]["nfet_01v8"]["worst_kit_residual"]
    assert pick["cells"]["drawn"]["geometry"] == "nfet_01v8 0.42x0.15"


def test_unreachable_points_are_listed(fitted):
    assert [(row["geometry"], row["region"], row["target_level"]) for row in fitted["unreachable"]] == [("nfet_01v8 5x4", "saturation", 1000.0)]
    assert fitted["unreachable"][0]["reason"] == "level not reachable"
    assert "model" not in fitted["unreachable"][0]


def test_point_outside_the_interval_is_a_listed_miss(inputs):
    points, shifts, parameters, _ = inputs
    points = points.copy()
    chosen = (points.device == "nfet_01v8") & (points.w == 0.65) & (points.region == "saturation") & (points.target_level == 1.0)
    points.loc[chosen, ["sigma_ln", "sigma_ln_low", "sigma_ln_high"]] *= 2.0
    result = fits.fit_all(points, shifts, parameters)
    misses = [(row["geometry"], row["region"], row["target_level"]) for row in result["misses"]]
    assert ("nfet_01v8 0.65x0.15", "saturation", 1.0) in misses
    for row in result["misses"]:
        assert not row["low"] <= row["model"] <= row["high"]
    worst = next(row for row in result["worst"] if row["device"] == "nfet_01v8" and row["region"] == "saturation")
    assert (worst["geometry"], worst["target_level"]) == ("nfet_01v8 0.65x0.15", 1.0)
    assert worst["ratio"] == pytest.approx(0.5, rel=0.1)


# limits and picks
def test_selection_limits():
    rows = [{"reachable": True, "region": region, "target_level": level} for region in ("linear", "saturation") for level in (0.1, 0.1001, 9.999, 10.0)]
    weak, strong = fits._selections(pd.DataFrame(rows))
    assert sorted(weak.target_level) == [0.1, 0.1]
    assert list(strong.target_level) == [10.0]
    assert list(strong.region) == ["linear"]


@pytest.mark.parametrize("values", [(0.1, -0.3), (-0.3, 0.1)])
def test_worst_picks_the_largest_magnitude_in_either_order(values):
    rows = [{"name": k, "value": value} for k, value in enumerate(values)]
    assert fits.worst(rows, "value")["value"] == -0.3


@pytest.mark.parametrize("values", [(0.2, 0.5), (0.5, 0.2)])
def test_worst_picks_the_larger_of_two_positive_values(values):
    rows = [{"value": value} for value in values]
    assert fits.worst(rows, "value")["value"] == 0.5


def test_worst_refuses_missing_values():
    with pytest.raises(ValueError):
        fits.worst([], "value")
    with pytest.raises(ValueError):
        fits.worst([{"value": 0.1}, {"value": None}], "value")


def test_worst_threshold_residual_is_the_largest(fitted):
    for device in TRUTH:
        rows = [row for row in fitted["threshold_residuals"] if row["device"] == device]
        pick = fitted["threshold"][device]["worst_residual"]["drawn"]
        assert abs(pick["residual_drawn_pct"]) == max(abs(row["residual_drawn_pct"]) for row in rows)


# garbled inputs
def test_missing_point_column_fails(inputs):
    points, shifts, parameters, _ = inputs
    with pytest.raises(ValueError, match="sigma_ln"):
        fits.fit_all(points.drop(columns=["sigma_ln"]), shifts, parameters)


def test_nan_in_a_reachable_point_fails(inputs):
    points, shifts, parameters, _ = inputs
    points = points.copy()
    points.loc[points.index[points.reachable][3], "sigma_ln"] = np.nan
    with pytest.raises(ValueError, match="sigma_ln"):
        fits.fit_all(points, shifts, parameters)


def test_no_weak_inversion_point_fails(inputs):
    points, shifts, parameters, _ = inputs
    dropped = points[~((points.device == "pfet_01v8") & (points.w == 2.0) & (points.target_level <= 0.1))]
    with pytest.raises(ValueError, match="weak-inversion"):
        fits.fit_all(dropped, shifts, parameters)


def test_no_strong_linear_point_fails(inputs):
    points, shifts, parameters, _ = inputs
    dropped = points[~((points.device == "pfet_01v8") & (points.l == 0.15) & (points.region == "linear") & (points.target_level >= 10))]
    with pytest.raises(ValueError, match="linear point"):
        fits.fit_all(dropped, shifts, parameters)


def test_garbled_shifts_fail(inputs):
    points, shifts, parameters, _ = inputs
    with pytest.raises(ValueError, match="drawn_delvto"):
        fits.fit_all(points, shifts.drop(columns=["drawn_delvto"]), parameters)
    broken = shifts.copy()
    broken.loc[5, "extracted_shift"] = np.nan
    with pytest.raises(ValueError, match="extracted_shift"):
        fits.fit_all(points, broken, parameters)
    with pytest.raises(ValueError, match="cell geometry"):
        fits.fit_all(points, shifts[shifts.w != 0.42], parameters)
    with pytest.raises(ValueError, match="twice"):
        fits.fit_all(points, pd.concat([shifts, shifts.iloc[:1]]), parameters)


def test_garbled_parameters_fail(inputs):
    points, shifts, parameters, _ = inputs
    with pytest.raises(ValueError, match="no entry"):
        fits.fit_all(points, shifts, {key: value for key, value in parameters.items() if key != "nfet_01v8 2x1"})
    broken = {key: dict(value) for key, value in parameters.items()}
    del broken["pfet_01v8 1x0.15"]["n_star"]
    with pytest.raises(ValueError, match="n_star"):
        fits.fit_all(points, shifts, broken)
    broken["pfet_01v8 1x0.15"]["n_star"] = 2 * parameters["pfet_01v8 1x0.15"]["n_star"]
    with pytest.raises(ValueError, match="Eq. 4b"):
        fits.fit_all(points, shifts, broken)


def test_gm_over_id_outside_the_sweep_is_shown_and_never_used(inputs):
    points, shifts, parameters, _ = inputs
    outside = points.copy()
    outside.loc[outside.index[outside.reachable][0], "gm_over_id"] = math.nan
    found = [row for row in fits.fit_all(outside, shifts, parameters)["comparison"] if "first_order" in row]
    plain = [row for row in fits.fit_all(points, shifts, parameters)["comparison"] if "first_order" in row]
    assert [row["first_order"] for row in found] == [row["first_order"] for row in plain]
    assert sum(row["gm_over_id"] is None for row in found) == 1


def test_garbled_points_fail(inputs):
    points, shifts, parameters, _ = inputs
    with pytest.raises(ValueError, match="gm_over_id"):
        fits.fit_all(points.drop(columns=["gm_over_id"]), shifts, parameters)
    negative = points.copy()
    negative.loc[negative.index[negative.reachable][2], "gm_over_id"] *= -1
    with pytest.raises(ValueError, match="gm_over_id"):
        fits.fit_all(negative, shifts, parameters)
    with pytest.raises(ValueError, match="threshold_slope"):
        fits.fit_all(points.drop(columns=["threshold_slope"]), shifts, parameters)
    for garbled in (math.nan, -1.0):
        broken = points.copy()
        broken.loc[broken.index[broken.reachable][2], "threshold_slope"] = garbled
        with pytest.raises(ValueError, match="threshold_slope"):
            fits.fit_all(broken, shifts, parameters)
    with pytest.raises(ValueError, match="twice"):
        fits.fit_all(pd.concat([points, points.iloc[:1]]), shifts, parameters)
    renamed = points.copy()
    renamed.loc[0, "region"] = "triode"
    with pytest.raises(ValueError, match="regions"):
        fits.fit_all(renamed, shifts, parameters)
    with pytest.raises(ValueError, match="cell geometries"):
        fits.fit_all(points[points.w != 1.0], shifts, parameters)


def test_garbled_samples_fail(inputs):
    points, shifts, parameters, samples = inputs
    with pytest.raises(ValueError, match="current"):
        fits.fit_all(points, shifts, parameters, samples.drop(columns=["current"]))
    with pytest.raises(ValueError, match="one current"):
        fits.fit_all(points, shifts, parameters, samples.iloc[1:])
    scaled = samples.copy()
    chosen = (scaled.device == "nfet_01v8") & (scaled.w == 2.0) & (scaled.target_level == 10.0) & (scaled.region == "linear")
    scaled.loc[chosen, "current"] = scaled.loc[chosen, "current"] ** 1.1
    with pytest.raises(ValueError, match="sigma of ln I_D"):
        fits.fit_all(points, shifts, parameters, scaled)
