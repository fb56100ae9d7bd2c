import json
import math
from pathlib import Path
from string import Template

import numpy as np
import pandas as pd
import pytest
from matplotlib import image

from odspreadbench import spice
from odspreadbench.device import acm, extract, flow, nominal
from odspreadbench.series import channel, decks, report, rules, study

NFET, PFET = decks.PAIRINGS[0], decks.PAIRINGS[1]
LEVELS = (1e-3, 1.0, 100.0)
MODELS = "build/kit/models/tt_nominal.spice"
STATIC = "build/kit/models/tt_static.spice"
RUN = "python -m odspreadbench device --subset ci on commit 0000000"
CASE = Path(__file__).parent / "cases" / "series_report"

# device-stage figures of the two types, a_vt in V m, n_oi in m^-2, b_isq in m
FITTED = {
    "threshold": {"nfet_01v8": {"extracted": {"a_vt": 11.6e-9}}, "pfet_01v8": {"extracted": {"a_vt": 5.6e-9}}},
    "impurities": [{"geometry": "nfet_01v8 0.65x0.15", "n_oi": 2.72e17, "low": 2.22e17, "high": 3.26e17},
                   {"geometry": "pfet_01v8 1x0.15", "n_oi": 7.15e16, "low": 5.70e16, "high": 8.73e16}],
    "current_factor": {"types": {"nfet_01v8": {"b_isq": 2.5e-8}, "pfet_01v8": {"b_isq": 0.0}}},
}
PARAMETERS = {"vt0": 0.7383, "slope": 1.406, "phi_t": 0.0256926, "n_star": 1.948e15}
CHANNEL = {"vt0": 0.7383, "slope": 1.406, "phi_t": 0.0256926, "specific_current": 4.9e-7}


# limits and picks

def test_consistency_just_inside_and_just_past_a_thousandth():
    assert rules.consistent(1.00099) and rules.consistent(0.99901)
    assert not rules.consistent(1.00101)
    assert not rules.consistent(0.99899)
    for garbled in (None, math.nan, 0.0, -1.0):
        with pytest.raises(rules.SeriesError):
            rules.consistent(garbled)


def test_inside_holds_its_ends_and_refuses_a_backwards_interval():
    assert rules.inside(0.2, 0.2, 0.3) and rules.inside(0.3, 0.2, 0.3)
    assert not rules.inside(0.1999, 0.2, 0.3) and not rules.inside(0.3001, 0.2, 0.3)
    with pytest.raises(rules.SeriesError, match="backwards"):
        rules.inside(0.25, 0.3, 0.2)
    with pytest.raises(rules.SeriesError, match="not a finite"):
        rules.inside(math.nan, 0.2, 0.3)


def test_follows_needs_each_circuit_inside_its_own_interval():
    pair, long = (0.2, 0.3), (0.5, 0.6)
    assert rules.follows(0.25, 0.55, pair, long)

    # pair inside and long outside, and the reverse
    assert not rules.follows(0.25, 0.65, pair, long)
    assert not rules.follows(0.35, 0.55, pair, long)
    assert not rules.follows(0.15, 0.45, pair, long)

    # each value lies inside the other circuit's interval only
    assert not rules.follows(0.55, 0.25, pair, long)
    with pytest.raises(rules.SeriesError, match="backwards"):
        rules.follows(0.25, 0.55, pair, (0.6, 0.5))


def test_ratio_interval_around_a_hand_ratio():
    draws = np.random.default_rng(7).standard_normal((2, 1000))
    pair, long = np.exp(-20 + 0.2 * draws[0]), np.exp(-21 + 0.1 * draws[1])
    low, high = rules.ratio_interval(pair, long)
    ratio = np.std(np.log(pair), ddof=1) / np.std(np.log(long), ddof=1)
    assert low < ratio < high and ratio == pytest.approx(2.0, rel=0.1)

    # two independent sets of 1000 normal draws put +-1.96 / sqrt(999) = 6.2 % of the ratio at 95 %
    assert (high - low) / 2 / ratio == pytest.approx(1.96 / math.sqrt(999), rel=0.2)


def test_ratio_interval_resamples_each_set_on_its_own():
    # the pairs are the long devices' own logarithms doubled, so a shared resample would give exactly 2 every time
    logs = 0.1 * np.random.default_rng(11).standard_normal(1000)
    low, high = rules.ratio_interval(np.exp(2 * logs), np.exp(logs))
    assert low < 2.0 < high and (high - low) / 2 / 2.0 == pytest.approx(1.96 / math.sqrt(999), rel=0.2)


def test_ratio_interval_names_a_garbled_set():
    good = np.exp(np.linspace(-1, 1, 50))
    with pytest.raises(rules.SeriesError, match="current of the pairs is not a positive number"):
        rules.ratio_interval(np.append(good, -1e-9), good)
    with pytest.raises(rules.SeriesError, match="current of the long devices is not a positive number"):
        rules.ratio_interval(good, np.append(good, math.nan))
    with pytest.raises(rules.SeriesError, match="the long devices need at least two currents"):
        rules.ratio_interval(good, good[:1])


def test_central_slope_and_step_error_by_hand():
    # ln I = 30 v + 2000 v^3: the difference over +-h gives 30 + 2000 h^2, over +-2h 30 + 8000 h^2
    h = 1e-3
    def current(v):
        return np.exp(30 * v + 2000 * v ** 3)
    slope = rules.central_slope(current(h), current(-h), h)
    twice = rules.central_slope(current(2 * h), current(-2 * h), 2 * h)
    assert slope == pytest.approx(30.002, rel=1e-9) and twice == pytest.approx(30.008, rel=1e-9)
    assert rules.step_error(slope, twice) == pytest.approx(0.002 / 30.002, rel=1e-6)
    with pytest.raises(extract.ExtractionError, match="zero"):
        rules.step_error(0.0, 1.0)


def test_threshold_shares_by_hand():
    # ln I = ln 1e-6 - 20 dV for the upper device and -10 dV + 500 dV^2 for the lower one, h = 2 mV and sigma_VT = 40 mV
    steps, sigmas = {"upper": 0.002, "lower": 0.002}, {"upper": 0.04, "lower": 0.04}
    currents = {"nominal": np.array([1e-6])}
    for name, multiple in decks.STEPS + decks.TWICE:
        shift = multiple * 0.002
        currents[f"upper_{name}"] = np.array([1e-6 * math.exp(-20 * shift)])
        currents[f"lower_{name}"] = np.array([1e-6 * math.exp(-10 * shift + 500 * shift ** 2)])
    shares, total, errors = decks.threshold_shares(currents, ("upper", "lower"), steps, sigmas)
    assert shares["upper"][0] == pytest.approx(-0.8, rel=1e-9) and shares["lower"][0] == pytest.approx(-0.4, rel=1e-9)
    assert total[0] == pytest.approx(math.sqrt(0.8), rel=1e-9)
    assert errors["upper"][0] == pytest.approx(0.0, abs=1e-12) and errors["lower"][0] == pytest.approx(0.0, abs=1e-9)

    del currents["lower_minus_twice"]
    with pytest.raises(rules.SeriesError, match="no lower_minus_twice run"):
        decks.threshold_shares(currents, ("upper", "lower"), steps, sigmas)
    with pytest.raises(rules.SeriesError, match="the upper device has no positive sigma_VT"):
        decks.threshold_shares(currents, ("upper",), steps, {"upper": 0.0})


def test_step_error_just_below_and_just_past_its_limit():
    decks.check_step(0.00099, "nfet_01v8 0.65/0.15 saturation level 1")
    with pytest.raises(rules.SeriesError, match="nfet_01v8 0.65/0.15 saturation level 1: .* step error of 0.1010 %, not below 0.1 %"):
        decks.check_step(0.00101, "nfet_01v8 0.65/0.15 saturation level 1")
    with pytest.raises(rules.SeriesError, match="not a number"):
        decks.check_step(math.nan, "pfet_01v8 1/0.15 linear level 1")


def test_furthest_from_one_in_both_orders():
    rows = [{"ratio": 0.5, "name": "low"}, {"ratio": 1.9, "name": "high"}, {"ratio": 1.0, "name": "even"}]
    for order in (rows, rows[::-1]):
        assert rules.furthest_from_one(order, "ratio")["name"] == "low"

    # 2.1 lies further from one than 0.5 on a log scale
    rows[1]["ratio"] = 2.1
    for order in (rows, rows[::-1]):
        assert rules.furthest_from_one(order, "ratio")["name"] == "high"
    with pytest.raises(rules.SeriesError):
        rules.furthest_from_one([], "ratio")
    with pytest.raises(rules.SeriesError, match="not a positive number"):
        rules.furthest_from_one([{"ratio": None}], "ratio")


def test_ratio_range_in_both_orders():
    assert rules.ratio_range([0.8, 1.3, 1.01]) == (0.8, 1.3)
    assert rules.ratio_range([1.01, 1.3, 0.8]) == (0.8, 1.3)
    with pytest.raises(rules.SeriesError):
        rules.ratio_range([])
    with pytest.raises(rules.SeriesError, match="not finite"):
        rules.ratio_range([1.0, math.inf])


# propagation and hand figures

def test_propagation_by_hand():
    currents = {"upper_plus": np.array([math.exp(0.1)]), "upper_minus": np.array([math.exp(-0.1)]),
                "lower_plus": np.array([2.0 * math.exp(-0.3)]), "lower_minus": np.array([2.0 * math.exp(0.3)])}
    shares, total = decks.propagate(currents, ("upper", "lower"))
    assert shares["upper"][0] == pytest.approx(0.1, rel=1e-12)
    assert shares["lower"][0] == pytest.approx(-0.3, rel=1e-12)
    assert total[0] == pytest.approx(math.sqrt(0.1), rel=1e-12)


def test_propagation_refuses_a_missing_or_garbled_run():
    with pytest.raises(rules.SeriesError, match="no minus run of lower"):
        decks.propagate({"lower_plus": np.array([1.0])}, ("lower",))
    with pytest.raises(rules.SeriesError, match="not a positive number"):
        decks.propagate({"lower_plus": np.array([1.0]), "lower_minus": np.array([-1.0])}, ("lower",))
    with pytest.raises(rules.SeriesError, match="nothing"):
        decks.propagate({}, ())


def test_sensitivity_needs_a_sigma_above_the_floor():
    assert rules.sensitivity(0.5e-6, 1.01e-6) == pytest.approx(0.5e-6 / 1.01e-6, rel=1e-12)
    assert math.isnan(rules.sensitivity(0.5e-6, 0.99e-6))
    assert math.isnan(rules.sensitivity(0.0, 0.0))
    with pytest.raises(rules.SeriesError, match="negative"):
        rules.sensitivity(0.1, -0.2)
    with pytest.raises(rules.SeriesError, match="not a finite"):
        rules.sensitivity(math.nan, 0.2)


def test_weak_pair_by_hand_equals_the_long_device():
    # N_oi / N*^2 = 2.72e17 / 1.948e15^2 = 7.1678e-14 m^2, over 2 W L = 1.95e-13 m^2 is 0.36758
    assert report.weak_pair(0.65, 0.15, 2.72e17, 1.948e15, 0.0) == pytest.approx(math.sqrt(0.36758), rel=1e-4)

    # with B_ISQ = 2.5e-8 m the square adds 6.25e-16 / 1.95e-13 = 3.205e-3
    assert report.weak_pair(0.65, 0.15, 2.72e17, 1.948e15, 2.5e-8) == pytest.approx(math.sqrt(0.36758 + 3.205e-3), rel=1e-4)
    long = acm.relative_variance_total(1e-9, 1e-9, 0.65 * 0.30e-12, 2.72e17, 1.948e15, 2.5e-8)
    assert report.weak_pair(0.65, 0.15, 2.72e17, 1.948e15, 2.5e-8) == pytest.approx(math.sqrt(long), rel=1e-6)
    with pytest.raises(rules.SeriesError, match="N_oi"):
        report.weak_pair(0.65, 0.15, 0.0, 1.948e15, 0.0)
    with pytest.raises(rules.SeriesError, match="B_ISQ"):
        report.weak_pair(0.65, 0.15, 2.72e17, 1.948e15, -1e-9)


def test_kit_sigma_by_hand():
    logs = np.log(1e-9) + np.array([-0.2, -0.1, 0.0, 0.1, 0.2] * 8)
    found = rules.kit_sigma(np.exp(logs))

    # sum of squares 8 (0.04 + 0.01 + 0 + 0.01 + 0.04) = 0.8 over 39
    assert found["sigma"] == pytest.approx(math.sqrt(0.8 / 39), rel=1e-12)
    assert found["low"] < found["sigma"] < found["high"] and found["count"] == 40
    with pytest.raises(rules.SeriesError, match="not a positive number"):
        rules.kit_sigma([1e-9, 0.0, 2e-9])
    with pytest.raises(rules.SeriesError, match="at least two"):
        rules.kit_sigma([1e-9])


# both models on one acm channel

@pytest.mark.parametrize("drain", [0.02, 1.8])
def test_acm_pair_equals_its_long_device(drain):
    for level in (1e-3, 1e-2, 1e-1, 1.0, 10.0, 100.0):
        found = channel.point(level, drain, CHANNEL, 0.65, 0.15, 11.6e-9, 2.72e17, 1.948e15, 2.5e-8)
        assert found["acm_ratio"] == pytest.approx(1.0, abs=1e-6)
        assert found["current_ratio"] == pytest.approx(1.0, abs=1e-9)
        assert found["sensitivity_lower"] == pytest.approx(0.5, abs=1e-6) and found["sensitivity_upper"] == pytest.approx(0.5, abs=1e-6)
        assert found["acm_consistent"]


# a = sqrt(1 + i_f), m = sqrt(1 + i_f / 2), r = 1, ratio^2 = (a + r)^2 / 2 (1/(a + m)^2 + 1/(m + r)^2); at i_f = 1000
# that is 532.6386 (3.426632e-4 + 1.828929e-3) = 1.156674, a ratio of 1.07549, which rounds to 1.075
@pytest.mark.parametrize("level, hand", [(10.0, 1.0311), (100.0, 1.0619), (1000.0, 1.0755)])
def test_lumped_model_in_saturation_by_hand(level, hand):
    found = channel.point(level, 1.8, CHANNEL, 0.65, 0.15, 11.6e-9, 2.72e17, 1.948e15, 2.5e-8)
    assert found["lumped_ratio"] == pytest.approx(hand, abs=1e-4)
    assert found["level_middle"] == pytest.approx(level / 2, rel=1e-6)
    assert not found["lumped_consistent"]


def test_eq_6_pair_and_long_device_by_hand():
    # (N_oi / N*^2) / (2 W L) = 2.72e17 / 1.948e15^2 / 1.95e-13 m^2 = 0.367584 and B_ISQ^2 / (2 W L) = 3.20513e-3;
    # saturation at i_f = 10: 0.367584 ln(11)/10 + 3.20513e-3 = 0.0913479, a sigma of 30.224 %;
    # 20 mV with i_r = 6.8059: 0.367584 ln(11/7.8059)/3.1941 + 3.20513e-3 = 0.0426801, a sigma of 20.659 %
    for drain, hand in ((1.8, 0.302238), (0.02, 0.206592)):
        found = channel.point(10.0, drain, CHANNEL, 0.65, 0.15, 11.6e-9, 2.72e17, 1.948e15, 2.5e-8)
        assert found["acm_long"] == pytest.approx(hand, rel=2e-5)
        assert found["acm_pair"] == pytest.approx(hand, rel=2e-5)


def test_lumped_model_departs_between_the_sweep_levels_at_20_mv():
    # i_r = 2.32423 and i_m = 3.11211 at i_f = 3.9 by the unified relation, and the closed form gives 1.001163, past the 1e-3 rule
    found = channel.point(3.9, 0.02, CHANNEL, 0.65, 0.15, 11.6e-9, 2.72e17, 1.948e15, 0.0)
    assert found["level_reverse"] == pytest.approx(2.32423, rel=1e-4)
    assert found["lumped_ratio"] == pytest.approx(1.001163, abs=2e-6)
    assert not found["lumped_consistent"]
    assert 3.9 == pytest.approx(min(study.SCAN_LEVELS, key=lambda level: abs(math.log(level / 3.9))), rel=0.08)


def test_lumped_model_holds_to_first_order_in_weak_inversion_and_the_linear_region():
    for level in (1e-4, 1e-3, 1e-2):
        for drain in (0.02, 1.8):
            assert channel.point(level, drain, CHANNEL, 0.65, 0.15, 11.6e-9, 2.72e17, 1.948e15, 0.0)["lumped_consistent"]

    # at i_f = 10 and 20 mV, i_r = 6.8059 and i_m = 8.4030 by hand, and the ratio is 1.000910
    found = channel.point(10.0, 0.02, CHANNEL, 0.65, 0.15, 11.6e-9, 2.72e17, 1.948e15, 0.0)
    assert found["level_reverse"] == pytest.approx(6.8059, rel=1e-4)
    assert found["lumped_ratio"] == pytest.approx(1.000910, abs=2e-6) and found["lumped_consistent"]


def test_long_device_threshold_slope_by_hand():
    # -2 / (n phi_t (sqrt(1 + i_f) + sqrt(1 + i_r))) = -2 / (1.406 * 0.0256926 * 4.31662) = -12.8261 per volt at i_f = 10 in saturation
    gate = 0.7383 + 1.406 * 0.0256926 * acm.potential_from_level(10.0)
    assert channel.threshold_slopes(gate, 1.8, CHANNEL)["long"] == pytest.approx(-12.8261, rel=1e-4)


def test_channel_refuses_a_missing_parameter_or_drain():
    with pytest.raises(rules.SeriesError, match="specific_current"):
        channel.pair(0.8, 0.02, {key: value for key, value in CHANNEL.items() if key != "specific_current"})
    with pytest.raises(rules.SeriesError, match="drain voltage"):
        channel.pair(0.8, 0.0, CHANNEL)
    with pytest.raises(rules.SeriesError, match="A_VT"):
        channel.point(1.0, 0.02, CHANNEL, 0.65, 0.15, 0.0, 2.72e17, 1.948e15, 0.0)


# pairings and decks

def test_pairings_and_subsets():
    assert [(pairing.key, pairing.long.key) for pairing in decks.PAIRINGS] == [
        ("nfet_01v8 0.65x0.15", "nfet_01v8 0.65x0.3"), ("pfet_01v8 1x0.15", "pfet_01v8 1x0.3"),
        ("nfet_01v8 5x1", "nfet_01v8 5x2"), ("pfet_01v8 5x1", "pfet_01v8 5x2")]
    seeds = [seed for pairing in decks.PAIRINGS for seed in (pairing.unit.seed, pairing.long.seed, pairing.single.seed)]
    assert len(set(seeds)) == len(seeds)
    assert not set(seeds) & {geometry.seed for geometry in flow.SUBSETS["full"][0]}
    assert decks.chunks(3001, 1000) == [(3001000 + index, 200) for index in range(5)]
    assert decks.chunks(3001, 450) == [(3001000, 200), (3001001, 200), (3001002, 50)]
    with pytest.raises(rules.SeriesError, match="instances"):
        decks.chunks(3001, 0)
    pairings, levels = study.SUBSETS["ci"]
    assert [pairing.key for pairing in pairings] == ["nfet_01v8 0.65x0.15", "pfet_01v8 1x0.15"] and levels == (1e-2, 1.0, 100.0)
    assert study.SUBSETS["full"][1] == flow.LEVELS
    assert decks.device_regions("pair", "saturation") == {"upper": "saturation", "lower": "linear"}
    assert decks.device_regions("long", "saturation") == {"long": "saturation"}


def test_monte_carlo_deck_of_a_pfet_pair():
    job = decks.mc_job(PFET, "pair", "saturation", [0.3, 0.6], "build/kit/models/tt_mismatch.spice", 3, 3011)
    assert ".option seed=3011" in job.deck and "vd d 0 -1.8" in job.deck
    assert "xupper3 d3 g m3 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15" in job.deck
    assert "xlower3 m3 g 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15" in job.deck
    assert "alter vg dc = -0.600000" in job.deck and "let current_1_3 = -1 * i(vsense3)" in job.deck
    assert job.deck.count("[delvto]") == 6 and job.deck.count("\nop\n") == 2
    assert "series_mc.sp pfet_01v8 1/0.15 pair against 1/0.3 pair saturation" in job.label

    long = decks.mc_job(NFET, "long", "linear", [0.3], "build/kit/models/tt_mismatch.spice", 2, 3002)
    assert "xlong2 d2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.3" in long.deck and "vd d 0 0.02" in long.deck
    assert set(long.expect) == {"delvto_long_1", "delvto_long_2", "current_0_1", "current_0_2"}


@pytest.mark.parametrize("group, region, gates, instances, message", [
    ("pair", "triode", [0.3], 2, "region"),
    ("triple", "linear", [0.3], 2, "group"),
    ("pair", "linear", [], 2, "no gate voltage"),
    ("pair", "linear", [0.3], 0, "0 instances"),
])
def test_monte_carlo_deck_refuses_bad_requests(group, region, gates, instances, message):
    with pytest.raises(rules.SeriesError, match=message):
        decks.mc_job(NFET, group, region, gates, MODELS, instances, 1)


def _nominal(group="pair", pairing=NFET, gates=(0.3, 0.6), twice=False):
    steps = {"upper": 0.0037, "lower": 0.0037, "long": 0.0026}
    parameters = {role: PARAMETERS for role in decks.ROLES[group]}
    return decks.nominal_job(pairing, group, "saturation", list(gates), MODELS, steps, parameters, 2.72e17, 2.5e-8, twice, STATIC), steps


def test_nominal_deck_holds_every_copy_once():
    job, _ = _nominal()
    names = [copy.name for copy in decks.copies("pair")]
    assert len(names) == 14 and len(set(names)) == 14
    assert "alter @m.xupper1.msky130_fd_pr__nfet_01v8[delvto] = 0.0037" in job.deck
    assert "alter @m.xlower4.msky130_fd_pr__nfet_01v8[delvto] = -0.0037" in job.deck
    assert job.deck.count("alter @m.") == 4

    # the copies at twice the step run in their own deck
    twice, _ = _nominal(twice=True)
    assert [copy.name for copy in decks.copies("pair", twice=True)] == ["nominal", "upper_plus_twice", "upper_minus_twice", "lower_plus_twice",
                                                                        "lower_minus_twice"]
    assert "alter @m.xlower4.msky130_fd_pr__nfet_01v8[delvto] = -0.0074" in twice.deck and "_mismatch" not in twice.deck
    assert twice.label.endswith("at twice the threshold step")

    # each injected copy moves one device and one term; the z = 0 copy injects nothing
    assert job.deck.count("_mismatch ") == 8
    assert "bupper5_mismatch" not in job.deck and "blower5_mismatch" not in job.deck
    assert "bupper6_mismatch d6 m6" in job.deck and "blower10_mismatch m10 0" in job.deck
    assert "let middle_1 = 1 * v(m0)" in job.deck and "current_1_lower_current_minus" in job.expect

    long, _ = _nominal("long")
    assert len(decks.copies("long")) == 8 and long.deck.count("_mismatch ") == 4
    assert "xlong0 d0 g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.3" in long.deck


def test_nominal_deck_refuses_a_missing_shift_or_parameter():
    parameters = {"upper": PARAMETERS, "lower": PARAMETERS}
    with pytest.raises(rules.SeriesError, match="threshold step for the lower"):
        decks.nominal_job(NFET, "pair", "linear", [0.3], MODELS, {"upper": 0.03}, parameters, 2.7e17, 0.0)
    with pytest.raises(rules.SeriesError, match="ACM parameters for the lower"):
        decks.nominal_job(NFET, "pair", "linear", [0.3], MODELS, {"upper": 0.03, "lower": 0.03}, {"upper": PARAMETERS}, 2.7e17, 0.0)
    with pytest.raises(rules.SeriesError, match="no static models for the injected copies"):
        decks.nominal_job(NFET, "pair", "linear", [0.3], MODELS, {"upper": 0.03, "lower": 0.03}, parameters, 2.7e17, 0.0)


def _printed(job, shifts, group="pair", twice=False):
    values = {name: 1e-6 for name in job.expect}
    for copy in decks.copies(group, twice):
        if copy.method != "injection":
            for role in decks.ROLES[group]:
                values[f"delvto_{copy.name}_{role}"] = copy.sign * shifts[role] if copy.role == role else 0.0
    return values


def test_nominal_values_read_back_and_garbled_ones_fail():
    job, shifts = _nominal()
    found = decks.read_nominal(_printed(job, shifts), job, "pair", 2, shifts)
    assert found.currents["lower_current_plus"].shape == (2,) and found.middle.shape == (2,)

    values = _printed(job, shifts)
    del values["current_1_upper_minus"]
    with pytest.raises(rules.SeriesError, match="values missing, first current_1_upper_minus"):
        decks.read_nominal(values, job, "pair", 2, shifts)
    values = _printed(job, shifts)
    values["delvto_upper_plus_upper"] = 0.0
    with pytest.raises(rules.SeriesError, match="reads delvto 0 V, expected 0.0037 V"):
        decks.read_nominal(values, job, "pair", 2, shifts)
    values = _printed(job, shifts)
    values["current_0_injected"] = 1.001e-6
    with pytest.raises(rules.SeriesError, match="z = 0 injection moves"):
        decks.read_nominal(values, job, "pair", 2, shifts)
    values = _printed(job, shifts)
    values["current_0_lower_plus"] = math.nan
    with pytest.raises(rules.SeriesError, match="not finite"):
        decks.read_nominal(values, job, "pair", 2, shifts)

    twice, _ = _nominal(twice=True)
    values = _printed(twice, shifts, twice=True)
    assert set(decks.read_nominal(values, twice, "pair", 2, shifts, twice=True).currents) == {"nominal", "upper_plus_twice", "upper_minus_twice",
                                                                                            "lower_plus_twice", "lower_minus_twice"}
    values["delvto_lower_minus_twice_lower"] = -0.0037
    with pytest.raises(rules.SeriesError, match="reads delvto -0.0037 V, expected -0.0074 V"):
        decks.read_nominal(values, twice, "pair", 2, shifts, twice=True)


@pytest.mark.parametrize("plain, moved, passes", [
    (1e-6, 1e-6 * (1 + 0.9e-9), True),
    (1e-6, 1e-6 * (1 + 1.2e-9), False),
    (2.7e-10, 2.7e-10 + 0.9e-16, True),
    (2.7e-10, 2.7e-10 + 1.2e-16, False),
    (2.7e-10, 2.7e-10 - 1.2e-16, False),
])
def test_zero_injection_limit_is_relative_above_the_solver_abstol(plain, moved, passes):
    job, shifts = _nominal()
    values = _printed(job, shifts)
    values["current_0_nominal"], values["current_0_injected"] = plain, moved
    if passes:
        decks.read_nominal(values, job, "pair", 2, shifts)
    else:
        with pytest.raises(rules.SeriesError, match="z = 0 injection moves"):
            decks.read_nominal(values, job, "pair", 2, shifts)


def test_solver_abstol_is_the_decks_own():
    for deck in (decks.NOMINAL_DECK, decks.MC_DECK):
        assert f"abstol={decks.SOLVER_ABSTOL:g}" in deck.read_text()


def test_monte_carlo_values_read_back_and_garbled_ones_fail():
    job = decks.mc_job(NFET, "pair", "linear", [0.3, 0.6], MODELS, 2, 3001)
    values = {name: 1e-9 for name in job.expect}
    currents, drawn = decks.read_mc(values, job, "pair", 2, 2)
    assert currents.shape == (2, 2) and set(drawn) == {"upper", "lower"}
    del values["delvto_lower_2"]
    with pytest.raises(rules.SeriesError, match="first delvto_lower_2"):
        decks.read_mc(values, job, "pair", 2, 2)
    values["delvto_lower_2"] = 0.0
    values["current_1_1"] = -1e-9
    with pytest.raises(rules.SeriesError, match="not positive"):
        decks.read_mc(values, job, "pair", 2, 2)


def test_draws_of_both_regions_must_agree():
    drawn = {"upper": np.array([0.01, -0.01, 0.03]), "lower": np.array([0.0, 0.01, -0.01])}
    seeds = np.array([3001000, 3001000, 3001001])
    read = {(NFET, "linear", "pair", "mc"): (None, drawn, seeds), (NFET, "saturation", "pair", "mc"): (None, {key: value.copy() for key, value in drawn.items()}, seeds)}
    rows = study.draw_rows(NFET, read)
    assert [row["role"] for row in rows] == ["upper", "lower"]
    assert rows[0]["drawn"] == pytest.approx(0.02, rel=1e-12) and rows[0]["seed"] == "3001000 to 3001001"
    read[(NFET, "saturation", "pair", "mc")][1]["lower"][2] = 0.02
    with pytest.raises(rules.SeriesError, match="other delvto values"):
        study.draw_rows(NFET, read)


def test_a_region_with_no_reachable_level_is_recorded_not_run():
    plan = [{"target_level": 1000.0, "vg": 1.9213, "reachable": False}]
    points, devices, samples = study.region_points(NFET, "linear", plan, {NFET.long.key: {}}, {}, {}, {})
    assert devices == [] and samples == []
    assert points == [{"device": "nfet_01v8", "w": 0.65, "l": 0.15, "long_l": 0.3, "region": "linear", "vds": 0.02, "target_level": 1000.0,
                       "vg": 1.9213, "reachable": False, "reason": "gate voltage 1.9213 V lies above the 1.8 V supply"}]


def test_constants_need_every_fitted_figure():
    table = study.constants(FITTED, [NFET], {})
    assert table[NFET.key]["n_oi"] == 2.72e17 and table[NFET.key]["n_oi_source"] == "device stage"
    own = {"nfet_01v8 5x1": {"n_oi": 3.0e16, "low": 2.5e16, "high": 3.5e16, "source": "own weak-inversion Monte Carlo"}}
    assert study.constants(FITTED, [decks.PAIRINGS[2]], own)["nfet_01v8 5x1"]["n_oi"] == 3.0e16
    with pytest.raises(rules.SeriesError, match="no N_oi for nfet_01v8 5x1"):
        study.constants(FITTED, [decks.PAIRINGS[2]], {})
    with pytest.raises(rules.SeriesError, match="no impurities"):
        study.constants({key: value for key, value in FITTED.items() if key != "impurities"}, [NFET], {})
    with pytest.raises(rules.SeriesError, match="no A_VT for pfet_01v8"):
        study.constants(FITTED | {"threshold": {"nfet_01v8": FITTED["threshold"]["nfet_01v8"]}}, [PFET], {})


def test_run_refuses_an_unknown_subset(tmp_path):
    with pytest.raises(rules.SeriesError, match="subset 'nokit'"):
        study.run(tmp_path, "nokit", fitted=FITTED)


# one pair of each type in ngspice

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    root = tmp_path_factory.mktemp("series")
    return root, study.measure(root, (NFET, PFET), LEVELS, FITTED, workers=2, instances=200)


def _point(measured, pairing, region, level):
    points = measured[1].points
    return points[(points.device == pairing.device) & (points.w == pairing.w) & (points.l == pairing.l) & (points.region == region)
                  & (points.target_level == level)].iloc[0]


@pytest.mark.parametrize("pairing", [NFET, PFET])
def test_method_c_pair_by_hand_in_weak_inversion(measured, pairing):
    _, result = measured
    row = _point(measured, pairing, "linear", 1e-3)
    values = result.parameters["constants"][pairing.key]
    entry = result.parameters["geometries"][pairing.unit.key]
    hand = report.weak_pair(pairing.w, pairing.l, values["n_oi"], entry["n_star"], values["b_isq"])

    # one sensitivity of one half, not one or one quarter, puts the pair within 5 % of the hand figure
    assert row.c_pair == pytest.approx(hand, rel=0.05)
    devices = result.devices
    own = devices[(devices.device == pairing.device) & (devices.region == "linear") & (devices.target_level == 1e-3) & (devices.group == "pair")]
    assert (own.level_forward < 0.05).all()
    assert own.c_sensitivity_impurity.to_numpy() == pytest.approx([0.5, 0.5], abs=0.02)


@pytest.mark.parametrize("pairing", [NFET, PFET])
def test_method_c_long_device_through_the_injection_against_eq_6(measured, pairing):
    _, result = measured
    values = result.parameters["constants"][pairing.key]
    entry = result.parameters["geometries"][pairing.long.key]
    star = result.parameters["geometries"][pairing.unit.key]["n_star"]
    for region in ("linear", "saturation"):
        row = _point(measured, pairing, region, 1.0)
        own = entry["regions"][region]

        # eq. 6 by hand at the long device's own levels from V_G and V_DS
        forward, reverse = acm.inversion_levels(row.vg, 0.0, row.vds, own["vt0"], own["slope"], entry["phi_t"])
        area = pairing.w * pairing.long.l * 1e-12
        bracket = math.log((1 + forward) / (1 + reverse)) / (forward - reverse)
        hand = math.sqrt(values["n_oi"] / (area * star ** 2) * bracket + values["b_isq"] ** 2 / area)
        assert row.c_long_equation == pytest.approx(hand, rel=1e-9)
        assert row.c_long == pytest.approx(hand, rel=1e-4)


@pytest.mark.parametrize("pairing", [
    NFET,
    PFET,
])
def test_method_b_long_device_against_the_nominal_sweep(measured, pairing):
    root, result = measured
    row = _point(measured, pairing, "linear", 1e-3)
    models = nominal.write_models(root)
    _, curves = nominal.parameters(root, [pairing.long], models, 1)
    gate, current = curves[pairing.long]["linear"]
    shift = result.parameters["constants"][pairing.key]["a_vt"] / math.sqrt(pairing.w * pairing.long.l * 1e-12)

    # delvto shifts the threshold, which the sweep shows as a gate offset of the opposite sense
    slope = np.interp(row.vg, gate, np.gradient(np.log(current), gate))
    assert row.b_long == pytest.approx(slope * shift, rel=0.01)


@pytest.mark.parametrize("pairing", [
    NFET,
    PFET,
])
def test_kit_long_device_sigma_from_its_drawn_threshold(measured, pairing):
    root, result = measured
    row = _point(measured, pairing, "linear", 1e-3)
    models = nominal.write_models(root)
    _, curves = nominal.parameters(root, [pairing.long], models, 1)
    gate, current = curves[pairing.long]["linear"]
    ratio = np.interp(row.vg, gate, np.gradient(np.log(current), gate))
    samples = result.samples
    drawn = samples[(samples.device == pairing.device) & (samples.group == "long") & (samples.region == "linear") & (samples.target_level == 1e-3)]
    assert len(drawn) == 200

    # in weak inversion ln I_D moves by gm/I_D times the threshold shift
    assert row.kit_long == pytest.approx(np.std(drawn.delvto_long, ddof=1) * ratio, rel=0.03)


def test_kit_pair_currents_match_nominal_pairs_at_their_drawn_thresholds(measured):
    root, result = measured
    samples = result.samples
    drawn = samples[(samples.device == "pfet_01v8") & (samples.group == "pair") & (samples.region == "saturation") & (samples.instance <= 3)]
    gates = sorted(drawn.vg.unique())

    # the same three pairs rebuilt from nominal models with their draws altered in
    circuits, runs, expect = [], [], []
    for k in range(1, 4):
        circuits += [f"vsense{k} d d{k} 0", f"xupper{k} d{k} g m{k} 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15", f"xlower{k} m{k} g 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15"]
        first = drawn[(drawn.instance == k)].iloc[0]
        runs += [f"alter {decks.delvto_path(PFET, role, k)} = {first[f'delvto_{role}']:.12g}" for role in ("upper", "lower")]
    for index, gate in enumerate(gates):
        runs += [f"alter vg dc = {-gate:.6f}", "op"]
        for k in range(1, 4):
            runs += [f"let current_{index}_{k} = -1 * i(vsense{k})", f"print current_{index}_{k}"]
            expect.append(f"current_{index}_{k}")
    text = Template(decks.MC_DECK.read_text()).substitute(title="pairs rebuilt", models=f"$ROOT/{MODELS}", options="", temp="25", drain="-1.8",
                                                          circuits="\n".join(circuits), runs="\n".join(runs))
    [values] = spice.run([spice.Job("series pairs rebuilt", text, (MODELS,), tuple(expect))], root, workers=1, quiet=True)
    for index, gate in enumerate(gates):
        for k in range(1, 4):
            kit = drawn[(drawn.vg == gate) & (drawn.instance == k)].current.iloc[0]
            assert values[f"current_{index}_{k}"] == pytest.approx(kit, rel=1e-6)


def _level(gate, source, vt0, slope, phi_t):
    # eq. 1 inverted by bisection on q + ln q = v + 1, with i = q (q + 2)
    v = ((gate - vt0) / slope - source) / phi_t
    low, high = 1e-30, 1e6
    for _ in range(200):
        q = math.sqrt(low * high)
        low, high = (q, high) if q + math.log(q) < v + 1 else (low, q)
    return q * (q + 2)


def test_every_point_is_reached_and_flagged(measured):
    _, result = measured
    points = report.check_points(result.points)
    assert len(points) == 2 * 2 * len(LEVELS) and points.reachable.all()
    assert (points.kit_pair_count == 200).all() and (points.kit_long_count == 200).all()
    assert ((points.b_step_error > 0) & (points.b_step_error < 1e-3)).all()

    # the kit ratio from the raw currents, and its interval near +-1.96 / sqrt(199) of it
    samples = result.samples
    row = _point(measured, NFET, "saturation", 1.0)
    chosen = samples[(samples.device == "nfet_01v8") & (samples.region == "saturation") & (samples.target_level == 1.0)]
    spread = {group: np.std(np.log(chosen[chosen.group == group].current), ddof=1) for group in ("pair", "long")}
    assert row.kit_ratio == pytest.approx(spread["pair"] / spread["long"], rel=1e-9)
    assert (row.kit_ratio_high - row.kit_ratio_low) / 2 / row.kit_ratio == pytest.approx(1.96 / math.sqrt(199), rel=0.3)

    # each method is judged against the kit ratio's interval, not the pair's or the long device's
    for method in ("b", "c"):
        assert points[f"{method}_ratio_inside"].tolist() == [bool(low <= value <= high) for value, low, high
                                                             in zip(points[f"{method}_ratio"], points.kit_ratio_low, points.kit_ratio_high)]

    # the lower device's i_f and the long device's by hand, both with the source at ground, on their own parameters
    entries = result.parameters["geometries"]
    lower, long = entries[NFET.unit.key], entries[NFET.long.key]
    hand_lower = _level(row.vg, 0.0, lower["regions"]["linear"]["vt0"], lower["regions"]["linear"]["slope"], lower["phi_t"])
    hand_long = _level(row.vg, 0.0, long["regions"]["saturation"]["vt0"], long["regions"]["saturation"]["slope"], long["phi_t"])
    assert hand_long == pytest.approx(1.0, rel=1e-4)
    assert row.level_ratio == pytest.approx(hand_lower / hand_long, rel=1e-6)

    # the pfet has no B_ISQ term here, so its plus and minus copies differ only by the solver's last digits
    devices = result.devices
    pfet = devices[devices.device == "pfet_01v8"]
    assert (pfet.s_current == 0).all() and pfet.c_sensitivity_current.isna().all() and (pfet.c_share_current.abs() < 1e-9).all()


def test_own_world_rows_of_each_pairing_and_region(measured):
    _, result = measured
    world = report.check_world(result.world)
    assert len(world) == 2 * 2 * (len(LEVELS) + len(study.SCAN_LEVELS)) and world.acm_consistent.all()
    assert (~world.scan).sum() == 2 * 2 * len(LEVELS)
    saturation = world[(world.region == "saturation") & (world.target_level == 100.0) & ~world.scan]
    assert saturation.lumped_ratio.to_numpy() == pytest.approx([1.062, 1.062], abs=5e-4)


# report

def test_report_names_its_run_and_holds_every_table(measured, tmp_path):
    _, result = measured
    out = tmp_path / "reports" / "series.md"
    text = report.write_report(tmp_path, result, out, RUN)
    assert out.read_text() == text
    lines = text.splitlines()
    assert lines[0].startswith("# ") and RUN in lines[2] and "reports/series.md" in lines[2]
    assert lines[4].startswith("Two equal devices in series") and not list(tmp_path.glob("reports/.*.tmp"))
    for heading in report.HEADINGS:
        assert f"\n{heading}\n" in text
    for pairing in (NFET, PFET):
        for region in ("linear", "saturation"):
            assert f"| {pairing.device} | {pairing.label} | {region} | {len(LEVELS)} |" in text
    picture = image.imread(out.with_suffix(".png"))
    assert 300 < picture.shape[0] < 1000 and picture.shape[1] < 1200


def test_report_lists_an_unreached_point_and_refuses_garbled_points(measured, tmp_path):
    _, result = measured
    extra = {"device": "nfet_01v8", "w": 0.65, "l": 0.15, "long_l": 0.3, "region": "linear", "vds": 0.02, "target_level": 1000.0, "vg": 1.9213,
             "reachable": False, "reason": "gate voltage 1.9213 V lies above the 1.8 V supply"}
    changed = study.Measurement(result.parameters, pd.concat([result.points, pd.DataFrame([extra])], ignore_index=True), result.devices, result.samples,
                                 result.draws, result.world)
    text = report.write_report(tmp_path, changed, tmp_path / "series.md", RUN)
    assert "- nfet_01v8 0.65/0.15 pair against 0.65/0.3, linear, target level 1000: gate voltage 1.9213 V lies above the 1.8 V supply" in text
    assert "| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 1000 | 1.9213 | not run (gate voltage" in text

    silent = changed.points.copy()
    silent.loc[silent.index[-1], "reason"] = None
    with pytest.raises(rules.SeriesError, match="carries no reason"):
        report.check_points(silent)
    with pytest.raises(rules.SeriesError, match="lack b_ratio"):
        report.check_points(result.points.drop(columns=["b_ratio"]))
    with pytest.raises(rules.SeriesError, match="appears twice"):
        report.check_points(pd.concat([result.points, result.points.iloc[:1]], ignore_index=True))
    garbled = result.points.copy()
    garbled.loc[garbled.index[0], "c_pair"] = math.nan
    with pytest.raises(rules.SeriesError, match="c_pair is not a finite number"):
        report.check_points(garbled)
    with pytest.raises(rules.SeriesError, match="name of the run"):
        report.write_report(tmp_path, result, tmp_path / "series.md", " ")


def test_statements_name_where_a_method_holds(measured):
    _, result = measured
    points = result.points.copy()
    points["b_ratio_inside"] = False
    points.loc[points.index[0], "b_ratio_inside"] = True
    lines = report.statements(points, "b")
    first = report.check_points(points).iloc[0]
    assert lines[0] == (f"Method b lies inside the kit ratio's interval at 1 of {len(points)} points: {first['name']}, {first['region']}, "
                        f"at level {first['target_level']:g}.")
    points["c_follows"] = False
    assert report.statements(points, "c")[1] == "Method c follows the kit Monte Carlo at no point."


# report from a small fixture

def _case() -> study.Measurement:
    frames = {name: pd.read_csv(CASE / f"{name}.csv") for name in ("points", "devices", "draws", "world")}
    parameters = json.loads((CASE / "parameters.json").read_text())
    return study.Measurement(parameters, frames["points"], frames["devices"], pd.DataFrame(), frames["draws"], frames["world"])


def test_report_figures_of_a_fixture_by_hand(tmp_path):
    text = report.write_report(tmp_path, _case(), tmp_path / "series.md", RUN)
    assert RUN in text.splitlines()[2]

    # one figure of each kind
    assert ("Eq. 6 in the saturation region is consistent at all 2 levels of the sweep, with ratios from 1.000000 to 1.000000. "
            "The scan holds the limit at all 2 levels, and departs furthest at i_f = 0.01 (1.000000).") in text
    assert ("The lumped threshold model in the saturation region is consistent at 1 of 2 levels of the sweep, with ratios from 1.0000 to 1.0311. "
            "It misses the limit at level 10. The scan misses the limit at 1 of its 2 levels, from i_f = 1e+03 to 1e+03, "
            "and departs furthest at i_f = 1e+03 (1.0755).") in text

    # the scan's departure between the sweep's levels 1 and 10 of the linear region
    assert ("The lumped threshold model in the linear region is consistent at all 2 levels of the sweep, with ratios from 1.0000 to 1.0009. "
            "The scan misses the limit at 1 of its 2 levels, from i_f = 3.9 to 3.9, and departs furthest at i_f = 3.9 (1.0012).") in text
    assert "| linear | 3.9 |" not in text
    assert "| linear | 10 | 6.81 | 0.8403 | 0.500000 | 1.000000 | 1.0009 | 1.000000 |" in text
    assert "| linear | 1 | 1.250 to 1.250 | 0.800 to 0.800 | 1.400 to 1.400 | 1 of 1 | 1 of 1 | 1.000 to 1.000 | 1.000 to 1.000 | 0 of 1 | 0 of 1 |" in text
    assert "The largest step error reached is 0.0250 %" in text

    # 11.6 mV um over sqrt(0.0975 um^2) is 37.15 mV and over sqrt(0.195 um^2) 26.27 mV; 2.72e17 m^-2 is 2.72e13 cm^-2; 2.5e-8 m is 2.5 % um
    assert "| nfet_01v8 0.65x0.15 | 11.60 | 37.15 | 26.27 | 2.720e+13 | 2.220e+13 to 3.260e+13 | device stage | 2.500 | 1.000 |" in text

    # sqrt(0.36758 + 3.205e-3) = 60.89 %, and 60 % over it is 0.985
    assert "| 0.001 | 0.00098 | 60.89 | 60.00 | 0.985 |" in text
    assert "| 10.00 (9.00 to 11.00) | 10.05 | 8.00 (7.20 to 8.80) | 8.01 | 1.250 (1.100 to 1.420) | 2.0000e-09 | 2.5000e-09 | 0.800 |" in text
    assert "| 10.50 | 7.50 | 1.400 | 0.0250 | yes | yes, yes | 60.00 | 60.00 | 60.00 | 1.000 | 1.000 | no | no, no | 0.5 |" in text

    # 0.5 over 20 mV is 25 per volt, 0.025 per mV
    assert "| linear | 0.001 | lower | linear | 0.00098 | 0.00045 | 80.00 | 8.00 | 0.500 | 0.500 | 0.025 |" in text
    assert "- nfet_01v8 0.65/0.15 pair against 0.65/0.3, linear, target level 1000: gate voltage 1.9213 V lies above the 1.8 V supply" in text


def test_a_failed_report_leaves_the_last_one_as_it_was(tmp_path, monkeypatch):
    out = tmp_path / "series.md"
    out.write_text("last report\n")
    out.with_suffix(".png").write_bytes(b"last plot")

    def broken(points, path):
        raise RuntimeError("plot failed")
    monkeypatch.setattr(report, "plot", broken)
    with pytest.raises(RuntimeError, match="plot failed"):
        report.write_report(tmp_path, _case(), out, RUN)
    assert out.read_text() == "last report\n" and out.with_suffix(".png").read_bytes() == b"last plot"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["series.md", "series.png"]


def test_a_report_with_a_figure_that_is_not_a_number_is_not_written(tmp_path):
    case = _case()
    case.devices.loc[0, "s_impurity"] = math.nan
    out = tmp_path / "series.md"
    with pytest.raises(rules.SeriesError, match="not a number"):
        report.write_report(tmp_path, case, out, RUN)
    assert not out.exists() and not out.with_suffix(".png").exists() and not list(tmp_path.iterdir())


def test_a_report_without_its_world_rows_fails(tmp_path):
    case = _case()
    case.world = case.world.drop(columns=["lumped_ratio"])
    with pytest.raises(rules.SeriesError, match="lack lumped_ratio"):
        report.write_report(tmp_path, case, tmp_path / "series.md", RUN)
