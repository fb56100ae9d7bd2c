import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from odspreadbench import spice, stats
from odspreadbench.characterise import Cell, load_cells, read_sized_netlist
from odspreadbench.methods import control, parameters
from odspreadbench.methods import surrogate as surrogate_module
from odspreadbench.methods.surrogate import Surrogate

ROOT = Path(__file__).resolve().parent.parent
KEY = {"related": "A", "when": "", "edge": "fall", "slew": 0.1, "load": 0.01}
NARROW = "tests/cases/narrow_nfet.spice"


def a_vt():
    return parameters.read_threshold(ROOT, Path("tests/cases/mismatch/device_report.toml"))


def narrow_cell() -> Cell:
    ports, devices, sizes = read_sized_netlist(ROOT / NARROW, "narrow_nfet")
    return Cell("narrow_nfet", "Y", "(!A)", ports, devices, NARROW, sizes)


def inverter():
    return load_cells(ROOT, ["sky130_fd_sc_hd__inv_1"])[0]


def surrogate(devices, linear, quadratic, centre=math.log(0.05), quantity="delay") -> Surrogate:
    keys = pd.DataFrame([KEY | {"quantity": quantity, "nominal": math.exp(centre)}])
    return Surrogate(keys, tuple(devices), np.array([centre]), np.array([linear], dtype=float), np.array([quadratic], dtype=float), np.array([0.0]))


def inside(value, interval):
    return interval[0] <= value <= interval[1]


# corrected estimate

def test_surrogate_equal_to_the_sample_gives_the_exact_value():
    sample = np.exp(np.random.default_rng(1).normal(-3.0, 0.1, 200))
    result = control.correct(sample, sample, 0.004, 0.005)
    assert (result.early, result.late) == (0.004, 0.005)
    assert result.early_interval == (0.004, 0.004) and result.late_interval == (0.005, 0.005)
    assert result.plain_early_interval[1] > result.plain_early_interval[0]


def test_exact_value_error_widens_the_interval_by_its_own_size():
    # with the surrogate equal to the sample only the exact value's own error is left: 1.96 of it either side
    sample = np.exp(np.random.default_rng(1).normal(-3.0, 0.1, 200))
    result = control.correct(sample, sample, 0.004, 0.005, exact_errors=(1e-5, 2e-5))
    assert (result.early_interval[1] - result.early_interval[0]) / 2 == pytest.approx(1.96e-5, rel=0.1)
    assert (result.late_interval[1] - result.late_interval[0]) / 2 == pytest.approx(3.92e-5, rel=0.1)
    for garbled in ((1e-5,), (-1e-5, 0.0), (math.nan, 0.0)):
        with pytest.raises(control.ControlError, match="exact errors"):
            control.correct(sample, sample, 0.004, 0.005, exact_errors=garbled)


def test_batch_errors_match_the_spread_of_independent_draws():
    # 300 independent sets of 100,000 lognormal values against the mean batch estimate of 30 further sets;
    # the two carry about 4 % and 3 % sampling error, and late's error is 1.22 times early's, so 10 %
    # catches a factor of 2 either way and early and late swapped
    rng = np.random.default_rng(7)
    estimates = []
    for _ in range(300):
        spread = stats.fit_spread(np.exp(rng.normal(0.0, 0.3, 100_000)))
        estimates.append((spread.early, spread.late))
    spread = np.std(np.array(estimates), axis=0, ddof=1)
    batches = np.mean([surrogate_module.batch_errors(np.exp(rng.normal(0.0, 0.3, 100_000))) for _ in range(30)], axis=0)
    assert batches[0] == pytest.approx(spread[0], rel=0.1) and batches[1] == pytest.approx(spread[1], rel=0.1)
    assert spread[1] > 1.1 * spread[0] and batches[1] > 1.1 * batches[0]
    with pytest.raises(surrogate_module.SurrogateError, match="too few"):
        surrogate_module.batch_errors(np.ones(500))


def test_batch_errors_of_a_mirrored_sample_trade_sides():
    # the mirror of a sample has its late where the sample has its early, draw for draw
    values = np.exp(np.random.default_rng(7).normal(0.0, 0.6, 100_000))
    early, late = surrogate_module.batch_errors(values)
    assert surrogate_module.batch_errors(-values) == pytest.approx((late, early), rel=1e-9)
    assert abs(late / early - 1) > 0.05
    assert (early, late) == pytest.approx((3.608e-3, 3.831e-3), rel=1e-3)


def test_unrelated_surrogate_does_not_narrow_the_interval():
    rng = np.random.default_rng(2)
    sample, unrelated = rng.normal(0.05, 0.002, 200), rng.normal(0.05, 0.002, 200)
    result = control.correct(sample, unrelated, 0.002, 0.002)
    assert result.early_half >= result.plain_early_half
    assert result.late_half >= result.plain_late_half


def test_resampled_pairs_share_one_index():
    sample = np.exp(np.random.default_rng(3).normal(-3.0, 0.2, 200))

    # a surrogate of 0.3 times the sample leaves 0.7 of each resample's plain value
    result = control.correct(sample, 0.3 * sample, 0.01, 0.02)
    plain = stats.fit_spread(sample)
    assert result.early == pytest.approx(0.7 * plain.early + 0.01, rel=1e-12)
    assert result.late == pytest.approx(0.7 * plain.late + 0.02, rel=1e-12)
    early, late = stats.bootstrap_early_late(sample)
    assert result.plain_early_interval == pytest.approx(early, rel=1e-12)
    assert result.early_interval == pytest.approx((0.7 * early[0] + 0.01, 0.7 * early[1] + 0.01), rel=1e-12)
    assert result.late_interval == pytest.approx((0.7 * late[0] + 0.02, 0.7 * late[1] + 0.02), rel=1e-12)


def test_difference_resamples_each_set_on_its_own():
    rng = np.random.default_rng(4)
    first, second = np.exp(rng.normal(-3.0, 0.2, 200)), np.exp(rng.normal(-3.0, 0.25, 200))
    result = control.difference(first, 0.3 * first, second, 0.3 * second, 0.01, 0.02)
    early, late = stats.bootstrap_difference(first, second)
    assert result.early == pytest.approx(0.7 * (stats.fit_spread(first).early - stats.fit_spread(second).early), rel=1e-12)
    assert result.early_interval == pytest.approx((0.7 * early[0], 0.7 * early[1]), rel=1e-10, abs=1e-15)
    assert result.late_interval == pytest.approx((0.7 * late[0], 0.7 * late[1]), rel=1e-10, abs=1e-15)


@pytest.mark.parametrize("cubic", [
    0.0,
    pytest.param(0.002, marks=pytest.mark.xfail(strict=True, reason=(
        "measured: with 0.002 z^3 in the log, which the quadratic lacks, the corrected late of 5.150 ps (interval 5.007 to 5.273) "
        "misses the true 5.440 ps and the early half-width is 7.3 % against 13.5 % plain"))),
])
def test_close_quadratic_narrows_the_interval_and_holds_the_true_value(cubic):
    scales = np.array([1.27, 1.0, 0.9])
    linear, quadratic = np.array([0.06, 0.03, -0.02]), np.array([0.003, 0.001, 0.0])

    def truth(z):
        return np.exp(math.log(0.05) + z @ linear + (z * z) @ quadratic + 0.004 * z[:, 0] * z[:, 1] + cubic * z[:, 0] ** 3)

    # the surrogate's slopes are 4 % off and it has no cross term
    model = surrogate(("xa", "xb", "xc"), 1.04 * linear, quadratic)
    z = np.random.default_rng(5).standard_normal((200, 3)) * scales
    exact = control.exact_spreads(model, scales).iloc[0]
    result = control.correct(truth(z), model.values(z)[0], exact.early, exact.late)

    true = stats.fit_spread(truth(np.random.default_rng(6).standard_normal((1_000_000, 3)) * scales))
    assert abs(exact.early / true.early - 1) > 0.02 and abs(exact.late / true.late - 1) > 0.02
    assert inside(true.early, result.early_interval) and inside(true.late, result.late_interval)
    assert result.early_half < 0.5 * result.plain_early_half and result.late_half < 0.5 * result.plain_late_half


def test_exact_value_of_a_lognormal_surrogate_by_hand():
    # log-linear in one device: exactly lognormal, median 50 ps, early 50 (1 - exp(-0.1 s)) and late 50 (exp(0.1 s) - 1)
    model = surrogate(("xa", "xb"), [0.1, 0.0], [0.0, 0.0])
    exact = control.exact_spreads(model, [2.0, 1.0]).iloc[0]
    assert exact.early == pytest.approx(0.05 * (1 - math.exp(-0.2)), rel=0.01)
    assert exact.late == pytest.approx(0.05 * (math.exp(0.2) - 1), rel=0.01)


@pytest.mark.parametrize("sample, at_draws, exact, message", [
    (np.ones(200), np.ones(199), (0.01, 0.01), "200 samples but 199 surrogate values"),
    (np.r_[np.ones(199), np.nan], np.ones(200), (0.01, 0.01), "1 of 200 samples are not finite"),
    (None, None, (0.0, 0.01), "exact early is 0.0"),
    (None, None, (0.01, math.nan), "exact late is nan"),
])
def test_correct_refuses_bad_inputs(sample, at_draws, exact, message):
    rng = np.random.default_rng(7)
    sample = rng.normal(1, 0.1, 200) if sample is None else sample
    at_draws = rng.normal(1, 0.1, 200) if at_draws is None else at_draws
    with pytest.raises(control.ControlError, match=message):
        control.correct(sample, at_draws, *exact)


# sigma of each instance

def kit_by_hand(device, w, l):
    """Kit sigma of delvto in mV: sw_mm_vth0 over sqrt(W L), with the nfet's length, width and area factors."""
    if device == "pfet_01v8":
        return 5.856 / math.sqrt(w * l)
    return 3.356 / math.sqrt(w * l) * (0.064 / l + 0.992) * (0.245 / w + 0.965) * (0.056 / (w * l) + 0.999)


def test_instance_sigmas_at_both_nfet_widths():
    # sizes from the netlists, and A_VT of 10.98 and 5.78 mV um from the case file
    sizes = {("narrow_nfet", "xn1"): ("nfet_01v8", 0.42), ("narrow_nfet", "xn2"): ("nfet_01v8", 0.42), ("narrow_nfet", "xn3"): ("nfet_01v8", 0.42),
             ("narrow_nfet", "xn4"): ("nfet_01v8", 0.42), ("narrow_nfet", "xp"): ("pfet_01v8", 0.42),
             ("sky130_fd_sc_hd__inv_1", "xn"): ("nfet_01v8", 0.65), ("sky130_fd_sc_hd__inv_1", "xp"): ("pfet_01v8", 1.0)}
    area_constant = {"nfet_01v8": 10.98, "pfet_01v8": 5.78}
    parts = [control.instance_sigmas(cell, a_vt()).assign(cell=cell.name) for cell in (narrow_cell(), inverter())]
    table = pd.concat(parts, ignore_index=True)
    assert sorted(zip(table.cell, table.instance)) == sorted(sizes)
    for _, row in table.iterrows():
        device, w = sizes[(row.cell, row.instance)]
        assert (row.device, row.w, row.l) == (device, w, 0.15)
        assert 1e3 * row.kit == pytest.approx(kit_by_hand(device, w, 0.15), rel=1e-9), (row.cell, row.instance)
        assert 1e3 * row.lumped == pytest.approx(area_constant[device] / math.sqrt(w * 0.15), rel=1e-9), (row.cell, row.instance)

    # the kit expression gives 55.4 mV at 0.42/0.15 and 32.2 mV at 0.65/0.15
    table = table.set_index("instance")
    narrow, wide = table.loc["xn1"], table.loc["xn"]
    assert 1e3 * narrow.kit == pytest.approx(55.4, abs=0.05) and 1e3 * wide.kit == pytest.approx(32.2, abs=0.05)

    # kit expression and A_VT / sqrt(W L) in mV, as the device report gives them for make device on 4f2c3db
    assert (narrow.w, wide.w) == (0.42, 0.65)
    assert 1e3 * narrow.kit == pytest.approx(55.45, abs=0.005) and 1e3 * wide.kit == pytest.approx(32.19, abs=0.005)
    assert 1e3 * narrow.lumped == pytest.approx(10.98 / math.sqrt(0.42 * 0.15), rel=1e-12)
    assert narrow.lumped / narrow.kit - 1 == pytest.approx(-0.211, abs=0.0005)
    assert wide.lumped / wide.kit - 1 == pytest.approx(0.092, abs=0.0005)
    assert table[table.w == 1.0].kit.item() == pytest.approx(5.856e-3 / math.sqrt(0.15), rel=1e-12)


def test_unknown_device_type_fails():
    with pytest.raises(control.ControlError, match="no A_VT for pfet_01v8"):
        control.instance_sigmas(narrow_cell(), {"nfet_01v8": 0.011})


# draws of each sample

def draws_of(seeds, values):
    return pd.DataFrame([{"seed": seed, "instance": instance, "delvto": value}
                         for seed, row in zip(seeds, values) for instance, value in zip(("xn", "xp"), row)])


def test_draw_matrix_in_units_of_the_lumped_sigma():
    draws = draws_of([2, 1], [[0.02, -0.01], [0.04, 0.03]])
    z = control.draw_matrix(draws, [1, 2], inverter(), {"xn": 0.02, "xp": 0.01})
    assert z.tolist() == [[2.0, 3.0], [1.0, -1.0]]


@pytest.mark.parametrize("change, message", [
    (lambda table: table[table.seed != 2], "no draws at seed 2"),
    (lambda table: table[~((table.seed == 3) & (table.instance == "xp"))], "no draw of xp at seed 3"),
    (lambda table: table.assign(delvto=table.delvto.where(table.index != 3, "0.0127abc")), "draw of xp at seed 2 is '0.0127abc'"),
    (lambda table: table.assign(delvto=table.delvto.where(table.index != 0, math.inf)), "draw of xn at seed 1 is inf"),
    (lambda table: pd.concat([table, table.iloc[[4]]]), "seed 3 has more than one draw of xn"),
    (lambda table: pd.concat([table, pd.DataFrame([{"seed": 1, "instance": "xq", "delvto": 0.0}])]), "instances xq, which the cell"),
])
def test_draw_matrix_refuses_bad_draws(change, message):
    draws = change(draws_of([1, 2, 3], [[0.01, 0.02], [0.03, 0.04], [0.05, 0.06]]))
    with pytest.raises(control.ControlError, match=message):
        control.draw_matrix(draws, [1, 2, 3], inverter(), {"xn": 0.02, "xp": 0.01})


def test_garbled_draw_line_fails_when_read():
    for line in ("dv_xn = 0.0127abc", "dv_xn = 1.5e", "dv_xn = 1.2.3", "dv_xn = nan"):
        assert "dv_xn" not in spice.parse_output(line), line
    assert spice.parse_output("dv_xn = -5.93546e-02\n") == {"dv_xn": -0.0593546}


def test_garbled_draw_line_fails_the_run(tmp_path):
    deck = "* garbled\nr1 a 0 1k\nv1 a 0 1\n.control\necho dv_xn = 1.27e-02x\nquit\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="measurement dv_xn failed or missing"):
        spice.run([spice.Job("garbled", deck, (), ("dv_xn",))], tmp_path, workers=1, quiet=True)


# table of corrected estimates

def table_case(seeds=range(1, 201)):
    rng = np.random.default_rng(8)
    seeds = list(seeds)
    z = rng.standard_normal((len(seeds), 2)) * [1.1, 1.0]
    model = Surrogate(pd.DataFrame([KEY | {"quantity": "delay", "nominal": 0.05}, KEY | {"quantity": "transition", "nominal": 0.04}]),
                      ("xn", "xp"), np.log([0.05, 0.04]), np.array([[0.05, 0.01], [0.04, 0.02]]), np.array([[0.002, 0.0], [0.001, 0.001]]), np.zeros(2))
    sigmas = pd.DataFrame([{"instance": "xn", "kit": 0.033, "lumped": 0.03}, {"instance": "xp", "kit": 0.015, "lumped": 0.015}])
    values = model.values(z) * (1 + 0.01 * rng.standard_normal((2, len(seeds))))
    samples = pd.DataFrame([KEY | {"seed": seed, "delay": values[0, row], "transition": values[1, row]} for row, seed in enumerate(seeds)])
    draws = draws_of(seeds, z * [0.03, 0.015])
    return samples, draws, model, sigmas, z, values


def test_table_row_by_hand():
    # one device with a log linear in z: exp(c + l z) with z ~ N(0, s^2) is exactly lognormal, so the exact value is
    # early = e^c (1 - e^(-l s)) and late = e^c (e^(l s) - 1); s = 33 / 30 is the kit sigma over the lumped one
    seeds = list(range(1, 201))
    centres, spreads = {"delay": 0.05, "transition": 0.04}, {"delay": 0.3, "transition": 0.2}
    scale = 0.033 / 0.030
    keys = pd.DataFrame([KEY | {"quantity": quantity, "nominal": centres[quantity]} for quantity in centres])
    slopes = np.array([[spreads[quantity] / scale] for quantity in centres])
    model = Surrogate(keys, ("xn",), np.log(list(centres.values())), slopes, np.zeros((2, 1)), np.zeros(2))
    sigmas = pd.DataFrame([{"instance": "xn", "kit": 0.033, "lumped": 0.030}])
    delvto = 0.033 * np.random.default_rng(8).standard_normal(len(seeds))
    draws = pd.DataFrame({"seed": seeds, "instance": "xn", "delvto": delvto})

    # the delay samples are the surrogate at their own drawn delvto, the transition samples 1.5 times it
    delay = centres["delay"] * np.exp(spreads["delay"] / scale * delvto / 0.030)
    transition = 1.5 * centres["transition"] * np.exp(spreads["transition"] / scale * delvto / 0.030)
    samples = pd.DataFrame([KEY | {"seed": seed, "delay": delay[row], "transition": transition[row]} for row, seed in enumerate(seeds)])
    table = control.correct_table(samples, draws, model, sigmas, seeds).set_index("quantity")

    for quantity in centres:
        early = centres[quantity] * (1 - math.exp(-spreads[quantity]))
        late = centres[quantity] * (math.exp(spreads[quantity]) - 1)
        row = table.loc[quantity]
        assert row.exact_early == pytest.approx(early, rel=0.01) and row.exact_late == pytest.approx(late, rel=0.01)
        assert late / early - 1 > 0.2
        assert row.early_half < row.plain_early_half and row.late_half < row.plain_late_half

    # a sample equal to the surrogate leaves the exact value, and 1.5 times it adds half the surrogate's own estimate
    delay_row, transition_row = table.loc["delay"], table.loc["transition"]
    assert delay_row.early == pytest.approx(0.05 * (1 - math.exp(-0.3)), rel=0.01)
    assert delay_row.late == pytest.approx(0.05 * (math.exp(0.3) - 1), rel=0.01)
    assert delay_row.plain_early == pytest.approx(delay_row.surrogate_early, rel=1e-9)
    assert transition_row.plain_early == pytest.approx(1.5 * transition_row.surrogate_early, rel=1e-9)
    assert transition_row.plain_late == pytest.approx(1.5 * transition_row.surrogate_late, rel=1e-9)
    assert transition_row.early == pytest.approx(transition_row.exact_early + 0.5 * transition_row.surrogate_early, rel=1e-9)
    assert transition_row.late == pytest.approx(transition_row.exact_late + 0.5 * transition_row.surrogate_late, rel=1e-9)


def test_table_refuses_a_sample_without_draws():
    samples, draws, model, sigmas, *_ = table_case()
    with pytest.raises(control.ControlError, match="no draws at seed 7"):
        control.correct_table(samples, draws[draws.seed != 7], model, sigmas, range(1, 201))


def test_table_refuses_keys_on_one_side_only():
    samples, draws, model, sigmas, *_ = table_case()
    with pytest.raises(control.ControlError, match="have no surrogate key"):
        control.correct_table(pd.concat([samples, samples.assign(load=0.02)]), draws, model, sigmas, range(1, 201))
    keys = pd.concat([model.keys, model.keys.assign(load=0.02)], ignore_index=True)
    wider = Surrogate(keys, model.devices, *(np.concatenate([part, part]) for part in (model.centre, model.linear, model.quadratic, model.offset)))
    with pytest.raises(control.ControlError, match="'load': 0.02} has no samples"):
        control.correct_table(samples, draws, wider, sigmas, range(1, 201))


# pooled draws

def made_up_pool(ratio, count=1300):
    values = np.random.default_rng(9).standard_normal(count)
    values = (values - values.mean()) / values.std(ddof=1) * 0.03 * (1 + ratio)
    draws = pd.DataFrame({"cell": "c", "seed": np.arange(count) // 4 + 1, "instance": [f"x{index % 4}" for index in range(count)], "delvto": values})
    sigmas = pd.DataFrame([{"cell": "c", "instance": f"x{index}", "device": "nfet_01v8", "w": 0.65, "l": 0.15, "kit": 0.03, "lumped": 0.033}
                           for index in range(4)])
    return draws, sigmas


@pytest.mark.parametrize("sign", [1, -1])
def test_pool_just_inside_and_just_past_its_bound(sign):
    bound = 3 / math.sqrt(2 * 1299)
    inside_row = control.pool_draws(*made_up_pool(sign * 0.999 * bound)).iloc[0]
    past_row = control.pool_draws(*made_up_pool(sign * 1.001 * bound)).iloc[0]
    assert inside_row.status == "pass" and past_row.status == "fail"
    assert inside_row.ratio == pytest.approx(sign * 0.999 * bound, rel=1e-9)


def test_pool_needs_distinct_draws_for_a_two_percent_error():
    # 1 / sqrt(2 (N - 1)) is exactly 2 % at N = 1251
    assert control.pool_draws(*made_up_pool(0.0, 1251)).iloc[0].status == "pass"
    assert control.pool_draws(*made_up_pool(0.0, 1250)).iloc[0].status == "too few"

    # repeats count once
    draws, sigmas = made_up_pool(0.0, 1251)
    repeated = control.pool_draws(pd.concat([draws.iloc[:-1], draws.iloc[[0]].assign(seed=999)]), sigmas).iloc[0]
    assert (repeated.draws, repeated.distinct, repeated.status) == (1251, 1250, "too few")


def test_pool_refuses_a_garbled_draw_and_an_unknown_instance():
    draws, sigmas = made_up_pool(0.0)
    with pytest.raises(control.ControlError, match="draw of c x1 at seed 1 is 'x'"):
        control.pool_draws(draws.assign(delvto=draws.delvto.astype(object).where(draws.index != 1, "x")), sigmas)
    with pytest.raises(control.ControlError, match="no sigma for c x3"):
        control.pool_draws(draws, sigmas[sigmas.instance != "x3"])


# recorded draws from ngspice

@pytest.fixture(scope="module")
def recorded():
    cells = load_cells(ROOT, ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1"]) + [narrow_cell()]
    return cells, control.recorded_draws(ROOT, cells)


@pytest.mark.xfail(strict=True, reason="measured: pfet_01v8 1x0.15 has 1200 distinct draws of 1600 (inv_1's xp repeats nand3_1's xpb), a 2.04 % error")
def test_draw_check_on_inv_1_and_nand3(recorded):
    cells, _ = recorded
    assert control.draw_check(ROOT, cells[:2], a_vt=a_vt()).passed


@pytest.mark.parametrize("statuses, passed", [
    (("pass", "pass"), True),
    (("pass", "fail"), False), (("fail", "pass"), False),
    (("pass", "too few"), False), (("too few", "pass"), False),
])
def test_draw_check_passes_only_when_every_geometry_passes(statuses, passed):
    table = pd.DataFrame({"device": ["nfet_01v8", "pfet_01v8"], "w": [0.65, 1.0], "l": [0.15, 0.15], "status": list(statuses)})
    assert control.DrawCheck(table).passed is passed


def test_draw_check_holds_the_nfet_geometry(recorded):
    cells, _ = recorded
    table = control.draw_check(ROOT, cells[:2], a_vt=a_vt()).table.set_index("device")
    assert (table.loc["nfet_01v8", "distinct"], table.loc["nfet_01v8", "status"]) == (1600, "pass")
    assert (table.loc["pfet_01v8", "distinct"], table.loc["pfet_01v8", "status"]) == (1200, "too few")


def direct(cell, draws, model, level=0.9973):
    sigmas = control.instance_sigmas(cell, a_vt())
    z = control.draw_matrix(draws[draws.cell == cell.name], control.DRAW_SEEDS, cell, sigmas.set_index("instance").lumped)
    values = model.values(z)[0]
    return stats.fit_spread(values), stats.bootstrap_early_late(values, level=level), control.exact_spreads(model, control.exact_scales(sigmas, model.devices)).iloc[0]


@pytest.mark.parametrize("index, linear", [(0, [0.05, -0.02]), (2, [0.03, 0.03, 0.03, 0.03, -0.01])])
def test_exact_value_held_to_the_surrogate_on_recorded_draws(recorded, index, linear):
    cells, draws = recorded
    cell = cells[index]
    model = surrogate([instance for instance, _ in cell.devices], linear, [0.002] * len(linear))
    _, (early, late), exact = direct(cell, draws, model)
    assert inside(exact.early, early) and inside(exact.late, late)


def test_lumped_sigma_in_the_exact_value_is_caught_at_the_narrow_nfet(recorded, monkeypatch):
    cells, draws = recorded
    narrow = cells[2]
    model = surrogate([instance for instance, _ in narrow.devices], [0.03, 0.03, 0.03, 0.03, 0.0], [0.0] * 5)
    right = direct(narrow, draws, model)[2]

    # deliberate test bug: the exact value draws with the lumped sigma in place of the kit's
    monkeypatch.setattr(control, "exact_sigma", lambda sigmas: sigmas.set_index("instance")["lumped"])
    _, (early, late), wrong = direct(narrow, draws, model)
    assert wrong.early / right.early - 1 == pytest.approx(-0.211, abs=0.01)
    assert not inside(wrong.early, early) and not inside(wrong.late, late)
    table = control.draw_check(ROOT, [narrow], a_vt=a_vt()).table.set_index("device")
    assert (table.loc["nfet_01v8", "distinct"], table.loc["nfet_01v8", "status"]) == (1600, "fail")


@pytest.mark.parametrize("instance, ratio", [("xnarrow", 1.2675), ("xwide", 0.9155), ("xp", 1.0127)])
def test_exact_value_of_one_device_is_its_kit_sigma_over_the_lumped_one(instance, ratio):
    # by hand: nfet 3.356 mV um / sqrt(W L) times (0.064/L + 0.992) (0.245/W + 0.965) (0.056/(W L) + 0.999),
    # pfet 5.856 mV um / sqrt(W L), against A_VT / sqrt(W L) with 10.98 and 5.78 mV um
    sizes = {"xnarrow": (0.42, 0.15), "xwide": (0.65, 0.15), "xp": (1.0, 0.15)}
    w, l = sizes[instance]
    if instance == "xp":
        kit, lumped = 5.856 / math.sqrt(w * l), 5.78 / math.sqrt(w * l)
    else:
        kit = 3.356 / math.sqrt(w * l) * (0.064 / l + 0.992) * (0.245 / w + 0.965) * (0.056 / (w * l) + 0.999)
        lumped = 10.98 / math.sqrt(w * l)
    assert kit / lumped == pytest.approx(ratio, abs=5e-4)

    cell = Cell("nokit_three", "Y", "(!A)", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
                (("xnarrow", "sky130_fd_pr__nfet_01v8"), ("xwide", "sky130_fd_pr__nfet_01v8"), ("xp", "sky130_fd_pr__pfet_01v8")),
                "cells/nokit_three.spice", tuple(sizes.values()))
    sigmas = control.instance_sigmas(cell, {"nfet_01v8": 10.98e-3, "pfet_01v8": 5.78e-3})
    devices = [name for name, _ in cell.devices]

    # a slope of 1e-3 in the log keeps the value linear in z to 0.1 %, so early and late are slope times value times scale
    model = surrogate(devices, [1e-3 if name == instance else 0.0 for name in devices], [0.0] * 3, centre=0.0)
    exact = control.exact_spreads(model, control.exact_scales(sigmas, model.devices)).iloc[0]
    assert exact.early / 1e-3 == pytest.approx(kit / lumped, rel=5e-3)
    assert exact.late / 1e-3 == pytest.approx(kit / lumped, rel=5e-3)
