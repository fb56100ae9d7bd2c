import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pandas as pd
import pytest
from scipy.optimize import brentq

from odspreadbench import characterise, flow, spice
from odspreadbench.characterise import Cell, Point
from odspreadbench.methods import current, injection, lumped, surrogate

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
INVERTER = "sky130_fd_sc_hd__inv_1"
NAND3 = "sky130_fd_sc_hd__nand3_1"
VDD = 1.8
WORKERS = 2

# a middle point of inv_1's grid, where the nfet's fall delay needs the wide runs
MIDDLE = Point(0.0531329, 0.00952062)

# n_oi of cells/mismatch.toml in m^-2
N_OI = {"nfet_01v8 0.65x0.15": 2.55514e17, "pfet_01v8 1x0.15": 7.23191e16}


def _cell(name):
    return characterise.load_cells(ROOT, [name])[0]


def _project(tmp_path, old=None, new=None):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    if old is not None:
        path = tmp_path / "cells" / "mismatch.toml"
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return tmp_path


# inputs

def test_devices_carry_the_n_oi_of_their_geometry():
    devices = current.read_devices(ROOT, _cell(INVERTER))
    assert [(device.instance, device.key, device.n_oi) for device in devices] == [
        ("xn", "nfet_01v8 0.65x0.15", N_OI["nfet_01v8 0.65x0.15"]), ("xp", "pfet_01v8 1x0.15", N_OI["pfet_01v8 1x0.15"])]

    # the pfets are listed first in nand3, and every device keeps its own instance
    devices = current.read_devices(ROOT, _cell(NAND3))
    assert [device.instance for device in devices] == ["xpa", "xpb", "xpc", "xna", "xnb", "xnc"]
    assert [device.n_oi for device in devices] == [N_OI["pfet_01v8 1x0.15"]] * 3 + [N_OI["nfet_01v8 0.65x0.15"]] * 3


def test_cell_geometry_without_n_oi_fails(tmp_path):
    # the case cell uses the 0.42 um devices of the mux, and the file loses the nfet's entry
    root = _project(tmp_path, "w = 0.42\nl = 0.15\nn_oi = 5.17914e+13", "w = 0.43\nl = 0.15\nn_oi = 5.17914e+13")
    ports, devices, sizes = characterise.read_sized_netlist(CASES / "narrow_nfet.spice", "narrow_nfet")
    cell = Cell("narrow_nfet", "Y", "(!A)", ports, devices, "tests/cases/narrow_nfet.spice", sizes)
    with pytest.raises(current.CurrentError, match=r"has no N_oi for nfet_01v8 0.42x0.15, the geometry of xn1"):
        current.read_devices(root, cell)


def test_inverter_geometry_without_n_oi_fails(tmp_path):
    root = _project(tmp_path, "w = 1\nl = 0.15", "w = 2\nl = 0.15")
    with pytest.raises(current.CurrentError, match=r"inv_1: .*mismatch.toml has no entry for pfet_01v8 1x0.15"):
        current.read_devices(root, _cell(INVERTER))


def test_missing_mismatch_file_fails(tmp_path):
    with pytest.raises(current.CurrentError, match="mismatch parameters .* are missing"):
        current.read_devices(tmp_path, _cell(INVERTER))


@pytest.mark.parametrize("factors", [{"nfet_01v8": 1.17292e-8, "pfet_01v8": 0.0}, {"nfet_01v8": 0.0, "pfet_01v8": 1e-12}])
def test_nonzero_b_isq_is_refused(factors):
    kind = next(kind for kind, value in factors.items() if value)
    with pytest.raises(current.CurrentError, match=rf"B_ISQ of {kind} is {factors[kind]:g} m, but method c runs only the N_oi term"):
        current.read_devices(ROOT, _cell(INVERTER), factors)


@pytest.mark.parametrize("factors, message", [
    ({"nfet_01v8": 0.0}, "no B_ISQ for pfet_01v8, the type of xp"),
    ({"nfet_01v8": -1e-9, "pfet_01v8": 0.0}, "B_ISQ of nfet_01v8 is -1e-09"),
    ({"nfet_01v8": math.nan, "pfet_01v8": 0.0}, "B_ISQ of nfet_01v8 is nan"),
    ({"nfet_01v8": 0.0, "pfet_01v8": True}, "B_ISQ of pfet_01v8 is True"),
    ({"nfet_01v8": "0", "pfet_01v8": 0.0}, "B_ISQ of nfet_01v8 is '0'"),
])
def test_garbled_b_isq_is_refused(factors, message):
    with pytest.raises(current.CurrentError, match=re.escape(message)):
        current.read_devices(ROOT, _cell(INVERTER), factors)


def test_chosen_b_isq_is_zero_for_both_types():
    assert current.CURRENT_FACTORS == {"nfet_01v8": 0.0, "pfet_01v8": 0.0}


@pytest.mark.parametrize("points, paces, drop, message", [
    ([], {}, None, "no table points"),
    ([MIDDLE, Point(1.5, 0.0005)], {MIDDLE: (1e-12, 1e-9)}, None, "no pacing for slew 1.5, load 0.0005"),
    ([MIDDLE], {MIDDLE: (1e-12, 1e-9)}, "xp", "is given devices xn, and the cell has xn, xp"),
])
def test_inputs_are_checked_before_any_run(points, paces, drop, message):
    cell = _cell(INVERTER)
    devices = [device for device in current.read_devices(ROOT, cell) if device.instance != drop]
    with pytest.raises(current.CurrentError, match=re.escape(message)):
        current.sensitivity_runs(None, cell, points, paces, devices, "grid")


def _rows(drop=None):
    # crossing 0.15 after the ramp start with a 0.04 edge, moved a little by each device
    offset = 0.1 / 0.6 / 2
    rows = []
    for edge, input_edge in (("fall", "rise"), ("rise", "fall")):
        for device, z in (("", 0.0), ("xn", 1.0), ("xn", -1.0), ("xp", 1.0), ("xp", -1.0)):
            if (device, z) == drop:
                continue
            move = {"xn": 0.03, "xp": 0.01}.get(device, 0.0) * z
            rows.append({"related": "A", "when": "", "edge": edge, "input_edge": input_edge, "slew": 0.1, "load": 0.005, "device": device,
                         "z": z, "delay": 0.15 * math.exp(move) - offset, "transition": 0.04 * math.exp(move)})
    return pd.DataFrame(rows)


THRESHOLDS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0, "output_threshold_pct_rise": 50.0,
              "output_threshold_pct_fall": 50.0, "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0}


def test_fit_takes_unit_normal_z():
    # exp(0.03 z) over unit normal z: early and late are 0.15 (1 - exp(-0.03)) and 0.15 (exp(0.03) - 1) with xp adding 0.01 in quadrature
    _, sigma = current.fit(_rows(), SimpleNamespace(thresholds=THRESHOLDS), ("xn", "xp"))
    delay = sigma[(sigma.edge == "fall") & (sigma.quantity == "delay")].iloc[0]
    spread = math.hypot(0.03, 0.01)
    assert delay.early == pytest.approx(0.15 * (1 - math.exp(-spread)), rel=0.01)
    assert delay.late == pytest.approx(0.15 * (math.exp(spread) - 1), rel=0.01)


@pytest.mark.parametrize("drop", [("xp", -1.0), ("xn", 1.0), ("", 0.0)])
def test_missing_z_run_fails(drop):
    rows = _rows(drop)
    header = SimpleNamespace(thresholds=THRESHOLDS)
    with pytest.raises((surrogate.SurrogateError, lumped.LumpedError), match="no run at z|nominal runs"):
        current.fit(rows, header, ("xn", "xp"))
    if drop[0]:
        with pytest.raises(lumped.LumpedError, match=re.escape(f"{drop[0]} has no run at z = {drop[1]:+g}")):
            lumped.wide_cases(header, rows)


def _devices():
    return [current.Device("xn", "nfet_01v8", 0.65, 0.15, 1.0), current.Device("xp", "pfet_01v8", 1.0, 0.15, 1.0)]


@pytest.mark.parametrize("still", ["xn", "xp"])
def test_device_whose_injection_moved_nothing_fails(still):
    # one device's runs at z = +1 copy the plain cell's, as a twin that kept its channel would leave them
    rows = _rows()
    plain = rows[rows.device == ""].set_index("edge")
    moved = (rows.device == still) & (rows.z == 1.0)
    for index in rows.index[moved]:
        rows.loc[index, ["delay", "transition"]] = plain.loc[rows.loc[index, "edge"], ["delay", "transition"]].to_numpy()
    with pytest.raises(current.CurrentError, match=rf"{still} at z = \+1 leaves every delay and transition of 2 runs exactly as the plain"):
        current._check_moved(_cell(INVERTER), rows, _devices(), "grid")


def test_device_that_moves_one_value_passes():
    rows = _rows()
    plain = rows[rows.device == ""].set_index("edge")
    moved = (rows.device == "xp") & (rows.z == 1.0)
    for index in rows.index[moved]:
        rows.loc[index, "delay"] = plain.loc[rows.loc[index, "edge"], "delay"]
    current._check_moved(_cell(INVERTER), rows, _devices(), "grid")
    rows.loc[rows.index[moved][0], "transition"] = plain.loc[rows.loc[rows.index[moved][0], "edge"], "transition"]
    current._check_moved(_cell(INVERTER), rows, _devices(), "grid")


# netlists and decks

def _setup(tmp_path):
    root = _project(tmp_path)
    return SimpleNamespace(root=root, build=root / "build", corner=SimpleNamespace(name="tt_025C_1v80", temp=25.0))


ENTRY = {"specific_current": 7.959e-07, "phi_t": 0.02569257912108585, "n_star": 2.0029e15}


def test_moved_netlist_replaces_the_device_line_alone(tmp_path):
    setup = _setup(tmp_path)
    cell = _cell(NAND3)
    device = next(device for device in current.read_devices(ROOT, cell) if device.instance == "xnb")
    path = current.moved_netlist(setup, cell, device, -1.0, ENTRY)
    assert path == f"build/cells/tt_025C_1v80/{NAND3}/current/xnb_z-1.spice"

    moved = (tmp_path / path).read_text().splitlines()
    plain = (ROOT / cell.netlist).read_text().splitlines()
    [index] = [index for index, line in enumerate(plain) if line.startswith("XNB ")]
    injected = injection.device_lines("NB", "nfet_01v8", 0.65, 0.15, ("stack1", "B", "stack2", "VNB"), ENTRY, N_OI["nfet_01v8 0.65x0.15"],
                                      0.0, -1.0, 0.0, level="current")
    assert moved == [moved[0]] + plain[:index] + injected + plain[index + 1:]

    # the stack's middle nodes reach the injection, whose exponent is -1 times its own s
    assert "vNB_sense stack1 NB_drain 0" in moved
    assert "xNB NB_drain B stack2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in moved
    assert any(line.startswith("bNB_mismatch stack1 stack2 i = ") and "exp(-1 * v(NB_sigma_impurity))" in line for line in moved)
    assert not any("sigma_current" in line for line in moved)


def test_deck_names_the_moved_netlist_and_its_key_follows_it(tmp_path):
    setup = flow.prepare(_project(tmp_path))
    cell = _cell(INVERTER)
    device = current.read_devices(ROOT, cell)[0]
    state = cell.arcs()[0].states[0]
    netlist = current.moved_netlist(setup, cell, device, 1.0, ENTRY)
    plan = current._plan(setup, cell, netlist, "xn z +1", [(lumped.Case(state, "xn", 1.0), MIDDLE)], {MIDDLE: (1e-12, 1e-9)}, "grid")
    assert plan.job.files == (setup.models["nominal"], setup.models["static"], netlist)
    assert f'.include "$ROOT/{netlist}"' in plan.job.deck
    assert f'.include "$ROOT/{setup.models["static"]}"' in plan.job.deck
    assert plan.job.label == f"{INVERTER} method c grid xn z +1 slew 0.0531329"

    before = spice.job_key(plan.job, setup.root)
    assert current.moved_netlist(setup, cell, device, 1.0, ENTRY | {"n_star": 2.1e15}) == netlist
    assert spice.job_key(plan.job, setup.root) != before


def test_failed_run_names_the_device_z_and_point():
    cell = _cell(INVERTER)
    state = cell.arcs()[0].states[0]
    far = Point(1.5, 0.0005)
    runs = [(lumped.Case(state, "xn", -1.0), MIDDLE), (lumped.Case(state, "xn", -1.0), far)]
    plan = current.Plan(spice.Job("inv_1 method c grid xn z -1 slew 1.5", "", (), ()), [],
                        {"dp0r": runs[0], "tp0r": runs[0], "dp1r": runs[1], "tp1r": runs[1]})
    failed = spice.SpiceError("inv_1 method c grid xn z -1 slew 1.5: measurement dp1r, tp1r failed or missing; first error: none\nlog: deck.log")
    message = str(current._blame(failed, cell, "grid", [plan]))
    assert "method c grid: xn at z = -1, A when '', slew 1.5, load 0.0005: " in message and "slew 0.0531329" not in message

    cached = spice.SpiceError("inv_1 method c grid xn z -1 slew 1.5: cache entry build/cache/ab/x.json lacks dp1r; delete it to run the job again")
    assert str(current._blame(cached, cell, "grid", [plan])) == str(cached)


def test_count_line_gives_all_three_methods():
    grid = [Point(slew, load) for slew in range(10) for load in range(11)]
    line = current.count_line(_cell(INVERTER), grid, {"runs": 590, "decks": 129}, {"runs": 728, "decks": 68}, range(1, 201))
    assert line == (f"{INVERTER}: transient runs, method a 22000 in 200 decks, method b 590 in 129 decks, method c 728 in 68 decks; "
                    "a over b 37.3, a over c 30.2, c over b 1.23")


# runs at one inv_1 point

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    root = tmp_path_factory.mktemp("current")
    shutil.copytree(ROOT / "cells", root / "cells")
    setup = flow.prepare(root)
    cell = characterise.load_cells(root, [INVERTER])[0]
    table, _ = flow.nominal(setup, cell, [MIDDLE], charge=False)
    return setup, cell, flow.pacing(setup, table, margin=0.9)


@pytest.fixture(scope="module")
def middle(bench):
    setup, cell, paces = bench
    devices = current.read_devices(setup.root, cell)
    return current.run(setup, cell, [MIDDLE], paces, devices, "hand check", workers=WORKERS)


def test_wide_rule_adds_runs_where_it_asks(middle):
    runs = middle.runs
    ramp_start = MIDDLE.slew / 0.6 / 2
    chosen = set()
    for edge, group in runs[runs.z.abs() <= 1].groupby("edge"):
        nominal = group[group.device == ""].iloc[0]
        for device, mine in group[group.device != ""].groupby("device"):
            moves = {0.0: 0.0} | {row.z: math.log((row.delay + ramp_start) / (nominal.delay + ramp_start)) for row in mine.itertuples()}
            slews = {0.0: 0.0} | {row.z: math.log(row.transition / nominal.transition) for row in mine.itertuples()}
            if surrogate.needs_wide(moves) or surrogate.needs_wide(slews):
                chosen.add(device)

    # every device that the hand rule picks, and no other, has runs at z = +-2; one deck a device and z at one point
    for device in ("xn", "xp"):
        expected = [-2.0, -1.0, 1.0, 2.0] if device in chosen else [-1.0, 1.0]
        assert sorted(runs[runs.device == device].z.unique()) == expected
    decks = 1 + 2 * 2 + 2 * len(chosen)
    assert middle.counts == {"decks": decks, "runs": decks, "wide": len(chosen), "wide_points": 1 if chosen else 0}
    assert len(runs) == 2 * decks


def test_nominal_run_is_the_plain_cell(bench, middle):
    setup, cell, paces = bench
    plain, _ = flow.nominal_pass(setup, cell, [MIDDLE], "plain", paces, charge=False)
    nominal = middle.runs[middle.runs.device == ""].merge(plain, on=["related", "when", "edge", "slew", "load"], suffixes=("", "_plain"))
    assert len(nominal) == 2
    assert nominal.delay.to_numpy() == pytest.approx(nominal.delay_plain.to_numpy(), rel=1e-9)
    assert nominal.transition.to_numpy() == pytest.approx(nominal.transition_plain.to_numpy(), rel=1e-9)


# hand check: the nfet's current scaled by a constant exp(+-s), s from eq. 6 by hand at the two ends of the output fall

HAND_NETLIST = """* inv_1 with the nfet's drain current scaled by a constant factor
.subckt inverter A VGND VNB VPB VPWR Y
vN_sense Y N_drain 0
XN N_drain A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
fN_scale Y VGND vN_sense {gain:.12g}
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""

# the ends of the output fall as output voltages, the second the delay threshold
ENDS = {"early": 1.7, "crossing": 0.9}


def hand_transient(setup, folder, step, settle, gain, label):
    ramp = MIDDLE.slew / 0.6 * 1e-9
    start = 10e-12
    second = start + 2 * ramp + settle
    stop = second + 2 * ramp + settle
    netlist = folder / f"hand_{label}.spice"
    netlist.write_text(HAND_NETLIST.format(gain=gain))
    text = "\n".join([
        f"* inv_1 by hand, nfet current times {gain + 1:.6g}",
        f'.include "$ROOT/{setup.models["nominal"]}"',
        f'.include "{netlist}"',
        ".temp 25",
        f"vpwr vpwr 0 {VDD}",
        "vgnd vgnd 0 0",
        f"va a 0 pulse(0 {VDD} {start:.6g} {ramp:.6g} {ramp:.6g} {ramp + settle:.6g} {4 * stop:.6g})",
        "xdut a vgnd vgnd vpwr vpwr y inverter",
        f"cload y 0 {MIDDLE.load * 1e-12:.6g}",
        ".control",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        f"meas tran fall trig v(a) val={VDD / 2} rise=1 targ v(y) val={VDD / 2} fall=1",
        f"meas tran rise trig v(a) val={VDD / 2} fall=1 targ v(y) val={VDD / 2} rise=1",
        *[line for name, level in ENDS.items() for line in (f"meas tran at_{name} when v(y)={level} fall=1", f"meas tran gate_{name} find v(a) at=at_{name}")],
        ".endc",
        ".end",
    ])
    return spice.Job(f"inv_1 hand {label}", text, (), ("fall", "rise", "gate_early", "gate_crossing"))


def hand_currents(setup, biases):
    lines = [f"vd d 0 0", "vg g 0 0", "vm d dn 0", "xn dn g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"]
    runs, expect = [], []
    for name, (gate, drain) in biases.items():
        runs += [f"alter vg dc = {gate:.9g}", f"alter vd dc = {drain:.9g}", "op", f"let current_{name} = i(vm)", f"print current_{name}"]
        expect.append(f"current_{name}")
    text = "\n".join(["* lone nfet at the biases of the output fall", f'.include "$ROOT/{setup.models["nominal"]}"', ".temp 25", *lines,
                      ".control", "set numdgt=12", *runs, ".endc", ".end"])
    [values] = spice.run([spice.Job("inv_1 hand currents", text, (), tuple(expect))], setup.root, workers=1, quiet=True)
    return {name: values[f"current_{name}"] for name in biases}


def hand_sigma(current_amps, drain, entry):
    # eq. 1 read backwards: i_f - i_r = I / I_S and F(i_f) - F(i_r) = V_DS / phi_t, F(i) = sqrt(1 + i) - 2 + ln(sqrt(1 + i) - 1)
    def potential(level):
        charge = level / (1 + math.sqrt(1 + level))
        return charge - 1 + math.log(charge)

    difference = current_amps / entry["specific_current"]
    target = drain / entry["phi_t"]
    # the reverse level of a saturated device is far below 1e-20, so the root is sought in its logarithm
    log_reverse = brentq(lambda x: potential(math.exp(x) + difference) - potential(math.exp(x)) - target, -690.0, 14.0, xtol=1e-12)
    reverse = math.exp(log_reverse)
    forward = reverse + difference

    # eq. 4a with b_isq at zero
    area = 0.65e-6 * 0.15e-6
    return math.sqrt(N_OI["nfet_01v8 0.65x0.15"] / (area * entry["n_star"] ** 2) * math.log((1 + forward) / (1 + reverse)) / difference)


@pytest.fixture(scope="module")
def hand(bench, tmp_path_factory):
    setup, cell, paces = bench
    folder = tmp_path_factory.mktemp("hand")
    step, settle = paces[MIDDLE]
    [plain] = spice.run([hand_transient(setup, folder, step, settle, 0.0, "plain")], setup.root, workers=1, quiet=True)
    biases = {name: (plain[f"gate_{name}"], level) for name, level in ENDS.items()}
    amps = hand_currents(setup, biases)
    entry = current.acm_parameters(setup, current.read_devices(setup.root, cell), WORKERS)["nfet_01v8 0.65x0.15"]
    sigmas = {name: hand_sigma(amps[name], biases[name][1], entry) for name in ENDS}
    jobs = {(name, sign): hand_transient(setup, folder, step, settle, math.exp(sign * sigmas[name]) - 1, f"{name}_{sign:+d}")
            for name in ENDS for sign in (1, -1)}
    scaled = dict(zip(jobs, spice.run(list(jobs.values()), setup.root, workers=WORKERS, quiet=True)))
    return {"plain": plain, "biases": biases, "sigmas": sigmas, "scaled": scaled}


def test_hand_sigma_at_the_ends_of_the_fall(hand):
    # measured: gate at 1.54 V with the drain at 1.7 V, and at 1.8 V with the drain at 0.9 V
    early, crossing = hand["biases"]["early"], hand["biases"]["crossing"]
    assert 1.2 < early[0] < crossing[0] <= VDD + 1e-3
    assert hand["sigmas"]["early"] > hand["sigmas"]["crossing"] > 0.05


def test_injection_moves_the_fall_between_constant_factors_at_the_ends(middle, hand):
    runs = middle.runs.set_index(["edge", "device", "z"])
    for sign in (1, -1):
        injected = runs.loc[("fall", "xn", float(sign)), "delay"] - runs.loc[("fall", "", 0.0), "delay"]
        bounds = sorted(hand["scaled"][(name, sign)]["fall"] - hand["plain"]["fall"] for name in ENDS)
        bounds = [1e9 * value for value in bounds]

        # z = +1 speeds the fall and z = -1 slows it, by an amount inside the constant factors' bracket
        assert sign * injected < 0
        assert bounds[0] <= injected <= bounds[1], (sign, injected, bounds)

        # the bracket is narrower than a factor of two, so a doubled or halved s falls outside it
        assert bounds[1] / bounds[0] < 2.0, (sign, bounds)


def test_nfet_injection_leaves_the_rise_nearly_alone(middle):
    runs = middle.runs.set_index(["edge", "device", "z"])
    fall = abs(runs.loc[("fall", "xn", 1.0), "delay"] - runs.loc[("fall", "", 0.0), "delay"])
    rise = abs(runs.loc[("rise", "xn", 1.0), "delay"] - runs.loc[("rise", "", 0.0), "delay"])
    # measured 0.11 ps against 4.26 ps, because the nfet still fights the pfet early in the rise
    assert rise < 0.2 * fall


# decks that stopped with 'timestep too small' in earlier forms of the injection: the first two while the levels
# floored a current against its drain potential, the last two while the level solve read a channel current that
# still held the moved device's own intrinsic charge current at a drain potential near zero

FAR = Point(1.5, 0.0005)
NAND3_POINT = Point(0.1859456, 0.0354085)


def _run_at(tmp_path, name, point):
    root = _project(tmp_path)
    setup = flow.prepare(root)
    cell = characterise.load_cells(root, [name])[0]
    table, _ = flow.nominal(setup, cell, [point], charge=False)
    return current.run(setup, cell, [point], flow.pacing(setup, table, margin=0.9), current.read_devices(root, cell), "grid", workers=WORKERS)


def test_method_c_at_the_slowest_ramp_into_the_smallest_load(tmp_path):
    result = _run_at(tmp_path, INVERTER, FAR)
    assert (result.sigma[["early", "late"]].to_numpy() > 0).all()


def test_method_c_at_one_nand3_point(tmp_path):
    result = _run_at(tmp_path, NAND3, NAND3_POINT)
    assert (result.sigma[["early", "late"]].to_numpy() > 0).all()


def test_method_c_at_the_fastest_ramp_into_the_smallest_load(tmp_path):
    result = _run_at(tmp_path, INVERTER, Point(0.01, 0.0005))
    assert (result.sigma[["early", "late"]].to_numpy() > 0).all()


NOR2 = "sky130_fd_sc_hd__nor2_1"


@pytest.mark.xfail(strict=True, raises=current.CurrentError, reason=(
    "measured: NOR2's wide deck of xpb (the series pfet next to the output) at z = -2 at 1.5 ns, 0.5 fF stops with a time step too small "
    "at 9.59 ns, after the input ramp, with ngspice naming the level solve's log-charge node, while the output settles at the supply and the "
    "pfet's drain potential and DC channel current both vanish (make method-c on commit 53cb033)"))
def test_method_c_where_the_series_pfet_settles(tmp_path):
    _run_at(tmp_path, NOR2, Point(1.5, 0.0005))


def test_method_c_where_the_wide_run_stopped(tmp_path):
    result = _run_at(tmp_path, INVERTER, Point(0.122474, 0.00133517))
    assert (result.sigma[["early", "late"]].to_numpy() > 0).all()


# the stage of its own

def test_stage_writes_the_grid_sigma_and_its_counts(tmp_path, monkeypatch):
    import json

    root = _project(tmp_path)
    setup = SimpleNamespace(root=root, build=root / "build", corner=SimpleNamespace(name="tt_025C_1v80"))
    cell = characterise.load_cells(root, [INVERTER])[0]
    grid = ([0.01, 0.1], [0.001, 0.01])
    sigma = pd.DataFrame([{"related": "A", "when": "", "edge": "fall", "slew": 0.01, "load": 0.001, "quantity": "delay", "early": 0.002, "late": 0.0021}])
    asked = {}

    def fake_run(setup, cell, points, paces, devices, label, workers=None):
        asked["points"], asked["devices"] = points, [device.instance for device in devices]
        return lumped.Result(None, pd.DataFrame(), sigma, {"runs": 9, "decks": 5, "wide": 2, "wide_points": 1})

    nominal_points = []
    monkeypatch.setattr(current.flow, "table_grid", lambda setup, cell: grid)
    # the sigma grid is part of the table grid: the nominal runs take the whole table grid, method c the sigma grid
    monkeypatch.setattr(current.flow, "sigma_grid", lambda setup, cell: ([0.01], [0.001, 0.01]))
    monkeypatch.setattr(current.flow, "nominal", lambda setup, cell, points: nominal_points.append(points) or (pd.DataFrame(), pd.DataFrame()))
    monkeypatch.setattr(current.flow, "pacing", lambda setup, table, margin: {})
    monkeypatch.setattr(current, "run", fake_run)
    path = current.stage(setup, cell, "a test run")
    assert path == root / "build" / "cells" / "tt_025C_1v80" / INVERTER / "sigma_c.csv"
    assert pd.read_csv(path).early.tolist() == [0.002]
    counts = json.loads(path.with_name("runs_c.json").read_text())
    assert (counts["method_c_runs"], counts["method_c_decks"], counts["points"], counts["run"]) == (9, 5, 2, "a test run")
    assert [(point.slew, point.load) for point in asked["points"]] == [(0.01, 0.001), (0.01, 0.01)]
    assert len(nominal_points[0]) == 4
    assert len(counts["mismatch_sha256"]) == 64
    assert len(asked["points"]) == 2 and sorted(asked["devices"]) == ["xn", "xp"]


def test_command_reads_every_cell_before_any_run(tmp_path, monkeypatch, capsys):
    from odspreadbench.__main__ import main

    root = _project(tmp_path, "w = 0.65\nl = 0.15\nn_oi = 2.55514e+13", "w = 0.66\nl = 0.15\nn_oi = 2.55514e+13")
    monkeypatch.setattr(current, "stage", lambda *arguments, **keywords: pytest.fail("a stage ran"))
    assert main(["--root", str(root), "method-c"]) == 1
    assert "0.65" in capsys.readouterr().err
