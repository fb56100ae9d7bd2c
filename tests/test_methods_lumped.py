import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from odspreadbench import characterise, flow
from odspreadbench.characterise import Point
from odspreadbench.methods import lumped, surrogate
from odspreadbench.methods.parameters import read_threshold

from hand_deck import run_inverter

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
INVERTER = "sky130_fd_sc_hd__inv_1"
NAND3 = "sky130_fd_sc_hd__nand3_1"
VDD = 1.8

# a_vt of the case file over sqrt(w l): nfet 0.65/0.15, pfet 1/0.15
SIGMA_N = 10.98e-3 / math.sqrt(0.65 * 0.15)
SIGMA_P = 5.78e-3 / math.sqrt(1.0 * 0.15)

# grid points of inv_1: a middle one and the slowest ramp into the smallest load
MIDDLE = Point(0.0531329, 0.00952062)
CORNER = Point(1.5, 0.0005)

# the surrogate is quadratic in the log of the crossing time and the hand figure quadratic in the delay,
# which parts them by 0.1 to 0.5 % at the middle point; with the surrogate's quadratic term dropped,
# the rise early and the fall late sigma moved by +1.2 % and -2.2 %
TOLERANCE = 0.01

THRESHOLDS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0, "output_threshold_pct_rise": 50.0,
              "output_threshold_pct_fall": 50.0, "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0}


def _header(**changes):
    return SimpleNamespace(thresholds=THRESHOLDS | changes)


def _cell(name):
    return characterise.load_cells(ROOT, [name])[0]


# surrogate pieces

def test_fit_moves_with_unequal_moves_in_both_orders():
    linear, quadratic = surrogate.fit_moves({0.0: 0.5, 1.0: 0.53, -1.0: 0.49})
    assert (linear, quadratic) == pytest.approx((0.02, 0.01))

    linear, quadratic = surrogate.fit_moves({0.0: 0.5, 1.0: 0.49, -1.0: 0.53})
    assert (linear, quadratic) == pytest.approx((-0.02, 0.01))


def test_fit_moves_through_five_runs():
    # y = 0.02 z + 0.01 z^2 + 0.001 z^3: the cubic leaks 0.001 * 34 / 10 into the linear term only
    moves = {z: 0.7 + 0.02 * z + 0.01 * z**2 + 0.001 * z**3 for z in (0.0, 1.0, -1.0, 2.0, -2.0)}
    linear, quadratic = surrogate.fit_moves(moves)
    assert linear == pytest.approx(0.0234)
    assert quadratic == pytest.approx(0.01)


def test_wide_rule_at_exactly_the_limit():
    # 0.1 - 0 is exactly 0.1, and a move equal to the limit is not past it
    assert surrogate.needs_wide({0: 0.0, 1: 0.1, -1: -0.1}) is False
    assert surrogate.needs_wide({0: 0.0, 1: 0.1, -1: -0.1}, limit=0.0999) is True


def test_wide_rule_just_below_and_just_past_the_limit():
    assert not surrogate.needs_wide({0.0: 1.0, 1.0: 1.0999, -1.0: 0.91})
    assert surrogate.needs_wide({0.0: 1.0, 1.0: 1.1001, -1.0: 0.91})
    assert not surrogate.needs_wide({0.0: 1.0, 1.0: 1.09, -1.0: 0.9001})
    assert surrogate.needs_wide({0.0: 1.0, 1.0: 1.09, -1.0: 0.8999})


@pytest.mark.parametrize("linear, quadratic, wide", [
    (0.0057, 0.0016, True),     # turns at z = -1.78, inside the draws
    (-0.0057, 0.0016, True),    # the same turn mirrored to z = +1.78
    (0.0057, 0.00096, True),    # turns at z = -2.97
    (0.0057, 0.00094, False),   # turns at z = -3.03
    (0.0003, 0.0004, False),    # turns at z = -0.38, but moves less than the floor of 0.001
    (0.03, 0.0, False),         # a straight line never turns
])
def test_wide_rule_where_the_quadratic_turns(linear, quadratic, wide):
    moves = {0.0: 0.0, 1.0: linear + quadratic, -1.0: -linear + quadratic}
    assert surrogate.needs_wide(moves) is wide


def test_surrogate_value_at_z_2_by_hand():
    keys = pd.DataFrame([{"related": "A", "when": "", "edge": "fall", "slew": 0.1, "load": 0.005, "quantity": "delay", "nominal": 1.0}])
    quadratic = surrogate.Surrogate(keys, ("xn",), np.zeros(1), np.zeros((1, 1)), np.full((1, 1), 0.01), np.zeros(1))
    assert quadratic.values(np.array([[2.0]]))[0, 0] == pytest.approx(1.04081, abs=1e-5)

    # exp(0.03 * 2 + 0.01 * 4) less an offset of 0.2
    both = surrogate.Surrogate(keys, ("xn",), np.zeros(1), np.full((1, 1), 0.03), np.full((1, 1), 0.01), np.full(1, 0.2))
    assert both.values(np.array([[2.0], [-2.0]]))[0].tolist() == pytest.approx([math.exp(0.1) - 0.2, math.exp(-0.02) - 0.2], rel=1e-12)


def test_input_offset_by_hand():
    header = _header(slew_lower_threshold_pct_rise=10.0, slew_upper_threshold_pct_rise=90.0,
                     input_threshold_pct_rise=40.0, input_threshold_pct_fall=70.0)

    # slew 0.2 over 80 % of the swing is a 0.25 ramp; a rising input reaches 40 % after 0.1, a falling one 70 % after 0.075
    assert surrogate.input_offset(header, "rise", 0.2) == pytest.approx(0.1)
    assert surrogate.input_offset(header, "fall", 0.2) == pytest.approx(0.075)
    with pytest.raises(surrogate.SurrogateError, match="unknown input edge 'up'"):
        surrogate.input_offset(header, "up", 0.2)


def _key_rows(values: dict[tuple[str, float], float], edge="fall", input_edge="rise", slew=0.1, load=0.005):
    return [{"related": "A", "when": "", "edge": edge, "input_edge": input_edge, "slew": slew, "load": load,
             "device": device, "z": z, "delay": delay, "transition": 0.04 * (1 + 0.01 * z)} for (device, z), delay in values.items()]


def test_fit_counts_delay_from_the_ramp_start():
    # slew 0.1 over 60 % is a 1/6 ramp, so the input crosses half swing 1/12 after the ramp starts
    offset = 0.1 / 0.6 / 2
    crossing = {("", 0.0): 0.15, ("xn", 1.0): 0.15 * math.exp(0.05), ("xn", -1.0): 0.15 * math.exp(-0.03)}
    runs = pd.DataFrame(_key_rows({key: value - offset for key, value in crossing.items()}))
    fitted = surrogate.fit(runs, _header(), ("xn",))

    delay = fitted.keys.quantity == "delay"
    assert fitted.centre[delay][0] == pytest.approx(math.log(0.15))
    assert fitted.linear[delay][0, 0] == pytest.approx(0.04)
    assert fitted.quadratic[delay][0, 0] == pytest.approx(0.01)
    assert fitted.select(delay).values(np.zeros((1, 1)))[0, 0] == pytest.approx(0.15 - offset)


def test_fit_names_a_device_without_its_run():
    values = {("", 0.0): 0.05, ("xn", 1.0): 0.052, ("xn", -1.0): 0.048, ("xp", 1.0): 0.0501}
    with pytest.raises(surrogate.SurrogateError, match=r"xp .*no run at z = -1"):
        surrogate.fit(pd.DataFrame(_key_rows(values)), _header(), ("xn", "xp"))


def test_spreads_in_blocks_keep_each_key_its_own_values():
    # exp(c + a z) - offset is a shifted lognormal, whose one-sigma points are known exactly; a
    # and the offset alternate from key to key, so a block that slips by one key is caught
    count = surrogate.BLOCK + 3
    slopes = np.where(np.arange(count) % 2 == 0, 0.05, 0.12)
    centres = np.log(np.linspace(0.05, 0.5, count))
    offsets = np.where(np.arange(count) % 2 == 0, 0.02, 0.0)
    keys = pd.DataFrame([{"related": "A", "when": "", "edge": "fall", "slew": index, "load": 0.005, "quantity": "delay",
                          "nominal": 0.0} for index in range(count)])
    fitted = surrogate.Surrogate(keys, ("xn",), centres, slopes[:, None], np.zeros((count, 1)), offsets)
    table = surrogate.spreads(fitted, surrogate.normal_draws(np.ones(1)))

    early = np.exp(centres) - np.exp(centres - slopes)
    late = np.exp(centres + slopes) - np.exp(centres)
    assert table.slew.tolist() == list(range(count))
    assert table.early.to_numpy() == pytest.approx(early, rel=0.01)
    assert table.late.to_numpy() == pytest.approx(late, rel=0.01)
    assert table["median"].to_numpy() == pytest.approx(np.exp(centres) - offsets, rel=0.01)


# sigma_VT and inputs

def test_lumped_sigmas_by_hand():
    a_vt = read_threshold(CASES, Path("lumped_mismatch.toml"))
    assert lumped.lumped_sigmas(_cell(INVERTER), a_vt) == pytest.approx({"xn": SIGMA_N, "xp": SIGMA_P})

    # nand3 uses the inverter's two geometries
    nand3 = lumped.lumped_sigmas(_cell(NAND3), a_vt)
    assert nand3 == pytest.approx({"xpa": SIGMA_P, "xpb": SIGMA_P, "xpc": SIGMA_P, "xna": SIGMA_N, "xnb": SIGMA_N, "xnc": SIGMA_N})
    assert (SIGMA_N, SIGMA_P) == pytest.approx((35.16e-3, 14.92e-3), abs=0.01e-3)


def test_lumped_sigmas_without_a_device_type():
    with pytest.raises(lumped.LumpedError, match="no A_VT for pfet_01v8, the type of xp"):
        lumped.lumped_sigmas(_cell(INVERTER), {"nfet_01v8": 10.98e-3})


PACES = {MIDDLE: (1e-12, 1e-9), CORNER: (1e-12, 1e-9)}


@pytest.mark.parametrize("sigmas, paces, message", [
    ({"xn": SIGMA_N}, PACES, "no sigma_VT for xp"),
    ({"xn": SIGMA_N, "xp": SIGMA_P, "xq": SIGMA_P}, PACES, "given for xq, which the cell does not have"),
    ({"xn": SIGMA_N, "xp": 0.0}, PACES, "sigma_VT of xp is 0.0"),
    ({"xn": math.nan, "xp": SIGMA_P}, PACES, "sigma_VT of xn is nan"),
    ({"xn": SIGMA_N, "xp": SIGMA_P}, {MIDDLE: (1e-12, 1e-9)}, "no pacing for slew 1.5, load 0.0005"),
])
def test_inputs_are_checked_before_any_run(sigmas, paces, message):
    with pytest.raises(lumped.LumpedError, match=re.escape(message)):
        lumped.sensitivity_runs(None, _cell(INVERTER), [MIDDLE, CORNER], paces, sigmas, "sensitivity")


def _wide_rows(device="xn", z=1.0, crossing=0.15, transition=0.04, edge="fall", partner=-0.9):
    # every run crosses 0.15 after the ramp start with a 0.04 edge, but the one moved and, by partner times its
    # log move, its mirror run, so that the quadratic turns far outside the draws
    offset = 0.1 / 0.6 / 2
    rows = []
    for output, input_edge in (("fall", "rise"), ("rise", "fall")):
        for key in (("", 0.0), ("xn", 1.0), ("xn", -1.0), ("xp", 1.0), ("xp", -1.0)):
            share = 1.0 if key == (device, z) else partner if key == (device, -z) else 0.0
            share = share if output == edge else 0.0
            rows += _key_rows({key: 0.15 * (crossing / 0.15) ** share - offset}, edge=output, input_edge=input_edge)
            rows[-1]["transition"] = 0.04 * (transition / 0.04) ** share
    return pd.DataFrame(rows)


def test_wide_cases_just_below_and_just_past_the_limit():
    header = _header()
    assert lumped.wide_cases(header, _wide_rows("xp", -1.0, crossing=0.15 * math.exp(-0.1001))) == {(0.1, 0.005, "A", "", "xp")}
    assert lumped.wide_cases(header, _wide_rows("xp", -1.0, crossing=0.15 * math.exp(-0.0999))) == set()
    assert lumped.wide_cases(header, _wide_rows("xn", 1.0, transition=0.04 * math.exp(0.1001), edge="rise")) == {(0.1, 0.005, "A", "", "xn")}
    assert lumped.wide_cases(header, _wide_rows("xn", 1.0, transition=0.04 * math.exp(0.0999), edge="rise")) == set()


def test_wide_cases_count_the_crossing_from_the_ramp_start():
    header = _header()
    assert lumped.wide_cases(header, _wide_rows("xn", 1.0, crossing=0.15 * math.exp(0.1001))) == {(0.1, 0.005, "A", "", "xn")}

    # the delay itself moves from 0.0667 to 0.0824, a log move of 0.21, but the crossing only by 0.0999
    assert lumped.wide_cases(header, _wide_rows("xn", 1.0, crossing=0.15 * math.exp(0.0999))) == set()


def test_wide_cases_need_both_narrow_runs():
    rows = _wide_rows()
    rows = rows[~((rows.device == "xp") & (rows.z == -1.0))]
    with pytest.raises(lumped.LumpedError, match=r"xp has no run at z = -1"):
        lumped.wide_cases(_header(), rows)


@pytest.mark.parametrize("device, z, crossing", [("", 0.0, -0.01), ("xn", 1.0, -0.01), ("xp", -1.0, 0.0), ("xp", 1.0, math.nan)])
def test_a_crossing_before_the_ramp_start_fails(device, z, crossing):
    # the input reaches half swing 1/12 after the ramp starts, so a delay of -1/12 - 0.01 crosses before it
    offset = 0.1 / 0.6 / 2
    rows = _wide_rows()
    moved = (rows.device == device) & (rows.z == z) & (rows.edge == "fall")
    rows.loc[moved, "delay"] = crossing - offset
    for run in (lambda: lumped.wide_cases(_header(), rows), lambda: surrogate.fit(rows, _header(), ("xn", "xp"))):
        with pytest.raises(surrogate.SurrogateError, match="not a positive time"):
            run()


def test_method_a_runs_for_the_same_table():
    grid = [Point(slew, load) for slew in range(10) for load in range(11)]
    assert lumped.monte_carlo_runs(_cell(INVERTER), grid, range(1, 201)) == 200 * 110

    # nand3 has one side state for each input, with the other two high
    assert lumped.monte_carlo_runs(_cell(NAND3), grid, range(1, 201)) == 200 * 3 * 110
    line = lumped.count_line(_cell(INVERTER), grid, {"decks": 110, "runs": 550}, range(1, 201))
    assert "method b 550 transient runs in 110 decks" in line and "method a 22000" in line and "ratio 40.0" in line


# sensitivity runs on inv_1

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    root = tmp_path_factory.mktemp("lumped")
    shutil.copytree(ROOT / "cells", root / "cells")
    setup = flow.prepare(root)
    cell = characterise.load_cells(root, [INVERTER])[0]
    table, _ = flow.nominal(setup, cell, [MIDDLE, CORNER], charge=False)
    return setup, cell, flow.pacing(setup, table, margin=0.9)


def _hand_delays(setup, point: Point) -> dict[str, float]:
    runs = []
    for name, shift_n, shift_p in (("nominal", 0, 0), ("np", SIGMA_N, 0), ("nm", -SIGMA_N, 0), ("pp", 0, SIGMA_P), ("pm", 0, -SIGMA_P)):
        runs += [
            f"alter @m.xdut.xn.msky130_fd_pr__nfet_01v8[delvto] = {shift_n}",
            f"alter @m.xdut.xp.msky130_fd_pr__pfet_01v8[delvto] = {shift_p}",
            "tran 0.05p 4.5n 0 0.05p",
            f"meas tran fall_{name} trig v(in) val={VDD / 2} rise=1 targ v(out) val={VDD / 2} fall=1",
            f"meas tran rise_{name} trig v(in) val={VDD / 2} fall=1 targ v(out) val={VDD / 2} rise=1",
        ]
    output = run_inverter(setup.root / "hand", setup.root / setup.models["nominal"], VDD, point.slew, point.load, runs, "delays",
                          setup.root / "cells" / f"{INVERTER}.spice")
    values = {name: float(value) / 1e-9 for name, value in re.findall(r"^((?:rise|fall)_\w+)\s*=\s*(\S+)", output, re.MULTILINE)}
    assert len(values) == 10, output[-2000:]
    return values


def _second_order(measured: dict[str, float], edge: str) -> tuple[float, float]:
    """Early and late of the hand delays as a quadratic in two independent standard normals."""
    nominal = measured[f"{edge}_nominal"]
    linear = np.array([(measured[f"{edge}_{kind}p"] - measured[f"{edge}_{kind}m"]) / 2 for kind in "np"])
    curvature = np.array([(measured[f"{edge}_{kind}p"] + measured[f"{edge}_{kind}m"] - 2 * nominal) / 2 for kind in "np"])

    # moments of a z + b z^2, then the one-sigma points about the median of the Cornish-Fisher
    # expansion to first order in the skew: sigma (1 - skew / 6) below and sigma (1 + skew / 6) above
    variance = np.sum(linear**2 + 2 * curvature**2)
    skew = np.sum(6 * linear**2 * curvature + 8 * curvature**3) / variance**1.5
    sigma = math.sqrt(variance)
    return sigma * (1 - skew / 6), sigma * (1 + skew / 6)


@pytest.fixture(scope="module")
def middle(bench):
    setup, cell, paces = bench
    sigmas = lumped.lumped_sigmas(cell, read_threshold(CASES, Path("lumped_mismatch.toml")))
    return lumped.run(setup, cell, [MIDDLE], paces, sigmas, "hand check"), _hand_delays(setup, MIDDLE)


def test_raised_nfet_threshold_slows_the_fall(middle):
    result, measured = middle
    runs = result.runs[result.runs.edge == "fall"].set_index(["device", "z"]).delay
    assert measured["fall_np"] > measured["fall_nominal"] > measured["fall_nm"]

    # xn at z = +1 is the hand deck's delvto = +sigma_VT run, which is 9 % slower than its -sigma_VT run
    assert runs[("xn", 1.0)] == pytest.approx(measured["fall_np"], rel=1e-3)
    assert runs[("xn", -1.0)] == pytest.approx(measured["fall_nm"], rel=1e-3)
    assert runs[("xn", 1.0)] > runs[("", 0.0)]

    fitted = result.surrogate
    row = ((fitted.keys.edge == "fall") & (fitted.keys.quantity == "delay")).to_numpy()
    assert fitted.linear[row][0, fitted.devices.index("xn")] > 0


def test_hand_check_of_the_delay_sigma(middle):
    """Early and late delay sigma of the surrogate against a second-order hand figure from a second simulation."""
    result, measured = middle
    table = result.sigma.set_index(["edge", "quantity"])
    hand = {edge: _second_order(measured, edge) for edge in ("rise", "fall")}
    for edge in ("rise", "fall"):
        early, late = table.loc[(edge, "delay"), "early"], table.loc[(edge, "delay"), "late"]
        hand_early, hand_late = hand[edge]
        assert early == pytest.approx(hand_early, rel=TOLERANCE), (edge, early, hand_early)
        assert late == pytest.approx(hand_late, rel=TOLERANCE), (edge, late, hand_late)

        # the hand curvature decides which side is longer: late by 6 % of sigma for the fall delay and 4 % for the rise
        assert (late - early) * (hand_late - hand_early) > 0, (edge, early, late, hand[edge])
        assert late - early == pytest.approx(hand_late - hand_early, rel=0.2), (edge, early, late, hand[edge])

    # the fall edge leans on the nfet, with about twice the rise edge's sigma
    assert hand["fall"][0] > 1.5 * hand["rise"][1]
    assert result.counts == {"decks": 1, "runs": 5, "wide": 0, "wide_points": 0}


def test_sigma_table_has_method_a_columns(middle):
    result, measured = middle
    samples = result.runs[result.runs.device == ""].drop(columns=["input_edge", "device", "z"])
    spread = [1 + 0.01 * np.sin(seed) for seed in range(1, 201)]
    sampled = pd.concat([samples.assign(delay=samples.delay * move, transition=samples.transition * move) for move in spread])

    # method a's columns, then the standard errors of early and late from the surrogate's own draws
    assert result.sigma.columns.tolist() == flow.spreads(sampled, samples).columns.tolist() + ["early_error", "late_error"]

    # the nominal column is the hand deck's run with no delvto, and early and late sit near its second-order figure
    table = result.sigma.set_index(["edge", "quantity"])
    for edge in ("rise", "fall"):
        assert table.loc[(edge, "delay"), "nominal"] == pytest.approx(measured[f"{edge}_nominal"], rel=1e-3)
        hand_early, hand_late = _second_order(measured, edge)
        assert table.loc[(edge, "delay"), "early"] == pytest.approx(hand_early, rel=0.02)
        assert table.loc[(edge, "delay"), "late"] == pytest.approx(hand_late, rel=0.02)


# large sigmas reach the z = 2 rule at both points
WIDE_SIGMAS = {"xn": 0.2, "xp": 0.015}


def _hand_wide(runs: pd.DataFrame) -> set[tuple[float, float, str]]:
    chosen = set()
    for (slew, load, edge), group in runs[runs.z.abs() <= 1].groupby(["slew", "load", "edge"]):
        ramp_start = slew / 0.6 / 2
        nominal = group[group.device == ""].iloc[0]
        for _, row in group[group.device != ""].iterrows():
            moved = [math.log((row.delay + ramp_start) / (nominal.delay + ramp_start)), math.log(row.transition / nominal.transition)]
            if max(abs(value) for value in moved) > 0.1:
                chosen.add((slew, load, row.device))
    return chosen


def test_sensitivity_runs_on_two_points(bench):
    setup, cell, paces = bench
    runs, counts = lumped.sensitivity_runs(setup, cell, [MIDDLE, CORNER], paces, WIDE_SIGMAS, "sensitivity")

    # each run gives both output edges: nominal and two runs a device, plus two for each wide device
    wide = _hand_wide(runs)
    assert wide == {(MIDDLE.slew, MIDDLE.load, "xn"), (CORNER.slew, CORNER.load, "xn")}
    assert len(runs) == 2 * (2 * (1 + 2 * 2) + 2 * len(wide))
    assert counts == {"decks": 4, "runs": 14, "wide": 2, "wide_points": 2}
    assert {(row.slew, row.load, row.device) for row in runs[runs.z.abs() == 2].itertuples()} == wide
    assert sorted(runs[runs.device == "xn"].z.unique()) == [-2.0, -1.0, 1.0, 2.0]

    # a plain nominal pass at the same pacing, with no delvto named
    plain, _ = flow.nominal_pass(setup, cell, [MIDDLE, CORNER], "plain", paces, charge=False)
    nominal = runs[runs.device == ""].merge(plain, on=["related", "when", "edge", "slew", "load"], suffixes=("", "_plain"))
    assert len(nominal) == 4
    assert nominal.delay.to_numpy() == pytest.approx(nominal.delay_plain.to_numpy(), rel=1e-9)
    assert nominal.transition.to_numpy() == pytest.approx(nominal.transition_plain.to_numpy(), rel=1e-9)

    # the falling output follows its input's rise
    assert set(zip(runs.edge, runs.input_edge)) == {("fall", "rise"), ("rise", "fall")}


def test_failed_measurement_names_the_device_and_z(bench):
    # an nfet 2 V above its threshold never pulls the output down
    setup, cell, paces = bench
    with pytest.raises(lumped.LumpedError, match=r"inv_1 sensitivity, slew 0.0531329, load 0.00952062: xn at z = \+1, A when ''"):
        lumped.sensitivity_runs(setup, cell, [MIDDLE], paces, {"xn": 2.0, "xp": SIGMA_P}, "sensitivity")
