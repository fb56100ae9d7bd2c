import math
from pathlib import Path

import numpy as np
import pytest

from odspreadbench import kit, spice
from odspreadbench.device import acm
from odspreadbench.methods import injection

from hand_deck import operating_points

SUPPLY = 1.8
TEMPERATURE = 25

# saturation parameters of nfet 0.65/0.15 and pfet 1/0.15 in reports/device.md (make device on 2c60dc7), and
# N_oi of cells/mismatch.toml in m^-2
PARAMETERS = {
    "nfet_01v8": {"vt0": 0.6851, "slope": 1.500, "phi_t": 0.02569257912108585, "specific_current": 7.959e-07, "n_star": 2.0029e15},
    "pfet_01v8": {"vt0": 0.6571, "slope": 2.561, "phi_t": 0.02569257912108585, "specific_current": 1.227e-06, "n_star": 3.3529e15},
}
GEOMETRY = {"nfet_01v8": (0.65, 0.15, 2.55514e17), "pfet_01v8": (1.0, 0.15, 7.23191e16)}

# the cells' devices reach i_f of a few hundred at 1.8 V; V_DS runs from 1 mV to 1.9 V
CURRENTS = np.logspace(-10, 4.5, 30)
DRAINS = np.concatenate([np.geomspace(0.039, 1.0, 11), np.linspace(1.5, 75, 12)])


def charges(level):
    return math.sqrt(1 + level) - 1


def eq_6_bracket(forward, reverse):
    return math.log((1 + forward) / (1 + reverse)) / (forward - reverse) if forward != reverse else 1 / (1 + forward)


# python solution

@pytest.mark.parametrize("forward_charge, reverse_charge", [(10.0, 8.0), (0.1, 0.01), (30.0, 1e-12), (2.0, 1.999)])
def test_levels_of_hand_charges_come_back(forward_charge, reverse_charge):
    # i = q (q + 2) and F = q - 1 + ln q, so the pair (10, 8) carries c = 120 - 80 = 40 and u = 2 + ln 1.25
    forward, reverse = (q * (q + 2) for q in (forward_charge, reverse_charge))
    current = forward - reverse
    drain = forward_charge - reverse_charge + math.log(forward_charge / reverse_charge)
    if forward_charge == 10.0:
        assert (current, drain) == pytest.approx((40.0, 2.2231435513142097), rel=1e-15)
    assert acm.levels_from_current(current, drain) == pytest.approx((forward, reverse), rel=1e-9)

    # a reversed device swaps the ends
    assert acm.levels_from_current(-current, -drain) == pytest.approx((reverse, forward), rel=1e-9)


def test_saturation_and_weak_inversion_limits_by_hand():
    # at V_GS = V_DS = 1.8 V the nfet 0.65/0.15 carries 296.2 uA, 372.2 I_S; in saturation i_r is nil and i_f is the current
    forward, reverse = acm.levels_from_current(296.2e-6 / 7.959e-7, 1.8 / 0.02569257912108585)
    assert forward == pytest.approx(372.16, abs=0.01)
    assert reverse < 1e-20

    # in weak inversion q = i/2, q_f/q_r = e^u and q_f - q_r = c/2, so i_r = c/(e^u - 1) = 5.820e-7 at c = 1e-6, u = 1
    forward, reverse = acm.levels_from_current(1e-6, 1.0)
    assert reverse == pytest.approx(1e-6 / (math.e - 1), rel=1e-5)
    assert forward == pytest.approx(1e-6 * math.e / (math.e - 1), rel=1e-5)


def test_python_levels_hold_both_equations_over_the_range():
    current, drain = np.meshgrid(CURRENTS, DRAINS)
    forward, reverse = acm.levels_from_current(current, drain)
    assert np.all(forward > reverse)

    # measured worst 1.3e-9 and 2.7e-9, the rounding of levels of up to 3e4 in their difference
    difference = np.abs((forward - reverse) / current - 1)
    potentials = np.abs((acm.potential_from_level(forward) - acm.potential_from_level(reverse)) / drain - 1)
    assert difference.max() < 1e-8
    assert potentials.max() < 1e-8


@pytest.mark.parametrize("current, drain", [(1.0, 0.0), (0.0, 1.0), (1.0, -1.0), (-2.0, 3.0), (float("nan"), 1.0), ("much", 1.0), (1.0, float("inf"))])
def test_levels_of_a_current_against_its_drain_or_garbled_are_refused(current, drain):
    with pytest.raises(ValueError):
        acm.levels_from_current(current, drain)


# newton form

def test_four_newton_steps_against_the_python_solution():
    current, drain = np.meshgrid(CURRENTS, DRAINS)
    forward, reverse = acm.levels_from_current(current, drain)
    newton_forward, newton_reverse = acm.levels_current_newton(current, drain)
    bracket = acm.current_bracket(current, drain)

    # measured worst 2.8e-14 in i_f, 5.2e-12 in i_r and 4.7e-13 in s
    assert np.max(np.abs(newton_forward / forward - 1)) < 1e-12
    assert np.max(np.abs(newton_reverse / reverse - 1)) < 1e-10
    assert np.max(np.abs(np.sqrt(bracket / acm.relative_variance(forward, reverse, 1.0, 1.0, 1.0)) - 1)) < 1e-11

    # two steps are clearly short (4.8e-4), three leave 1.2e-7
    short_forward, _ = acm.levels_current_newton(current, drain, 2)
    assert np.max(np.abs(short_forward / forward - 1)) > 1e-5


def test_newton_takes_the_magnitude_of_a_current_against_its_drain():
    # no levels carry such a current, so its magnitude stands in, in both senses of the drain potential
    assert acm.levels_current_newton(-1e-3, 2.0) == pytest.approx(acm.levels_current_newton(1e-3, 2.0), rel=1e-12)
    assert acm.levels_current_newton(1e-3, -2.0) == pytest.approx(acm.levels_current_newton(-1e-3, -2.0), rel=1e-12)
    with pytest.raises(ValueError, match="of one sign"):
        acm.levels_from_current(-1e-3, 2.0)


def test_levels_rise_through_a_drain_potential_of_zero_from_either_side():
    # the failed inverter deck: about 0.3 I_S of intrinsic charge current while the drain crosses zero;
    # s must not jump from its weak-inversion plateau to zero there
    for drain in (1e-4, -1e-4):
        for current in (0.3, -0.3):
            forward, reverse = acm.levels_current_newton(current, drain)
            assert min(forward, reverse) > 1e3, (current, drain, forward, reverse)


def test_newton_floors_no_current():
    forward, reverse = acm.levels_current_newton(1.0, 0.0)
    assert forward == pytest.approx(acm.levels_current_newton(1.0, acm.DRAIN_FLOOR)[0], rel=1e-12)
    assert np.isfinite(acm.levels_current_newton(1e15, 700.0)).all()


@pytest.mark.parametrize("arguments, message", [
    (("1n", "c", "d"), "name is not a node name"),
    (("n", "v(c)", "d"), "current node"),
    (("n", "c", ""), "drain node"),
    (("n", "c", "d", 0), "steps"),
])
def test_node_lines_refuse_bad_names(arguments, message):
    with pytest.raises(ValueError, match=message):
        acm.current_level_node_lines(*arguments)


# ngspice form

@pytest.fixture(scope="module")
def root(tmp_path_factory):
    folder = tmp_path_factory.mktemp("levels")
    kit.write_models(folder / "models", "tt")
    return folder


def test_ngspice_levels_against_the_python_solution(root):
    current, drain = (array.ravel() for array in np.meshgrid(CURRENTS[::3], DRAINS[::2]))
    current = np.concatenate([current, [-40.0, -1e-3, 1e-3]])
    drain = np.concatenate([drain, [-2.2231435513142097, 2.0, 0.0]])
    text, names = acm.current_deck(current, drain)
    [values] = spice.run([spice.Job("acm levels from current", text, (), names)], root, workers=1, quiet=True)
    forward = np.array([values[f"forward_{index}"] for index in range(current.size)])
    reverse = np.array([values[f"reverse_{index}"] for index in range(current.size)])

    # the newton form in ngspice is the python newton form to the operating point's own convergence, which stops
    # once every node moves by less than reltol (1e-3) of itself; measured worst 3.4e-7 at c = 0.1, u = 0.143
    newton_forward, newton_reverse = acm.levels_current_newton(current, drain)
    assert np.max(np.abs(forward / newton_forward - 1)) < 1e-6
    shown = newton_reverse > 1e-12
    assert np.max(np.abs(reverse[shown] / newton_reverse[shown] - 1)) < 1e-6

    # and the solvable points are the python solution; the reversed hand pair (10, 8) comes back as (80, 120)
    solvable = current * drain > 0
    exact_forward, _ = acm.levels_from_current(current[solvable], drain[solvable])
    assert np.max(np.abs(forward[solvable] / exact_forward - 1)) < 1e-6
    assert (forward[-3], reverse[-3]) == pytest.approx((80.0, 120.0), rel=1e-9)


# devices

def device_deck(root, device, points):
    w, l, n_oi = GEOMETRY[device]
    polarity = 1 if device == "nfet_01v8" else -1
    source = "0" if polarity > 0 else "vdd"
    names = injection.node_names("m")
    lines = ["vm_plain d d_plain 0", f"xplain d_plain g {source} {source} sky130_fd_pr__{device} w={w:g} l={l:g}", "vm_moved d d_moved 0"]
    lines += injection.device_lines("m", device, w, l, ("d_moved", "g", source, source), PARAMETERS[device], n_oi, 0.0, 1.0, 0.0, level="current")
    runs, expect = [], []
    for index, (gate, drain) in enumerate(points):
        runs += [f"alter vg dc = {gate if polarity > 0 else SUPPLY - gate:.9g}", f"alter vd dc = {drain if polarity > 0 else SUPPLY - drain:.9g}", "op"]
        printed = {"plain": "i(vm_plain)", "moved": "i(vm_moved)", "sense": f"i({names['sense']})", "static": f"i({names['static_sense']})",
                   "copy": f"i({names['channel_sense']})",
                   "channel": f"v({names['channel']})", "potential": "v(m_drain_potential)", "forward": f"v({names['forward']})",
                   "reverse": f"v({names['reverse']})", "sigma": f"v({names['impurity']})"}
        for label, vector in printed.items():
            runs += [f"let {label}_{index} = {vector}", f"print {label}_{index}"]
            expect.append(f"{label}_{index}")

    # the copy keeps its shift through an alter of the moved device's delvto and a second run
    copy = f"@m.{names['copy']}.xkit.msky130_fd_pr__{device}[delvto]"
    runs += [f"let delvto_first = {copy}", "print delvto_first", f"alter @m.xm.msky130_fd_pr__{device}[delvto] = 0.01", "op",
             f"let delvto_second = {copy}", "print delvto_second", "let moved_shift = @m.xm.msky130_fd_pr__" + device + "[delvto]", "print moved_shift"]
    expect += ["delvto_first", "delvto_second", "moved_shift"]
    text = operating_points(f"method c levels from the channel current, {device} {w:g}/{l:g}", root / "models" / "tt_nominal.spice", SUPPLY,
                            TEMPERATURE, lines, runs, root / "models" / "tt_static.spice")
    [values] = spice.run([spice.Job(f"levels from current {device}", text, (), tuple(expect))], root, workers=1, quiet=True)
    return values


POINTS = [(gate, drain) for gate in (0.3, 0.6, 1.0, 1.8) for drain in (0.02, 0.3, 0.9, 1.8)]


@pytest.fixture(scope="module", params=["nfet_01v8", "pfet_01v8"])
def device(request, root):
    return request.param, device_deck(root, request.param, POINTS)


def test_device_levels_are_the_python_solution_of_the_channel_current(device):
    name, values = device
    parameters = PARAMETERS[name]
    worst = 0.0
    for index, (gate, drain) in enumerate(POINTS):
        assert values[f"potential_{index}"] == pytest.approx(drain / parameters["phi_t"], rel=1e-9)
        polarity = 1 if name == "nfet_01v8" else -1
        channel = polarity * (values[f"static_{index}"] - values[f"copy_{index}"]) / parameters["specific_current"]
        assert values[f"channel_{index}"] == pytest.approx(channel, rel=1e-9)

        # at rest the static copy carries the moved device's own drain current; measured worst 1.6e-8 (nfet) and 9.3e-10 (pfet)
        assert values[f"static_{index}"] == pytest.approx(values[f"sense_{index}"], rel=1e-7)
        forward, reverse = acm.levels_from_current(values[f"channel_{index}"], values[f"potential_{index}"])
        worst = max(worst, abs(values[f"forward_{index}"] / forward - 1))

        # eq. 6 at those levels is the node's s, and the channel current moves by exp(s)
        w, l, n_oi = GEOMETRY[name]
        expected = math.sqrt(n_oi / (w * l * 1e-12 * parameters["n_star"] ** 2) * eq_6_bracket(forward, reverse))
        assert values[f"sigma_{index}"] == pytest.approx(expected, rel=1e-8)
        injected = values[f"moved_{index}"] - values[f"plain_{index}"]
        assert math.log1p(injected / (values[f"static_{index}"] - values[f"copy_{index}"])) == pytest.approx(expected, rel=1e-7)

    # measured worst 1.0e-14 (nfet) and 3.9e-8 (pfet); s within 1.0e-11 and the injection within 8.8e-9 of it
    assert worst < 1e-7


def test_device_levels_follow_the_plain_device_current(device):
    name, values = device
    parameters = PARAMETERS[name]
    polarity = 1 if name == "nfet_01v8" else -1
    worst = 0.0
    for index, (gate, drain) in enumerate(POINTS):
        plain = polarity * values[f"plain_{index}"] / parameters["specific_current"]
        forward, _ = acm.levels_from_current(plain, drain / parameters["phi_t"])
        worst = max(worst, abs(values[f"forward_{index}"] / forward - 1))

    # the copy takes the drain junction's leakage out of the plain device's current (1.8 pA at 1.8 V); measured
    # worst 7.1e-3 (nfet) at a 0.3 V gate and 0.9 V drain, where the channel carries 0.13 nA, and 1.7e-4 (pfet)
    assert worst < 1e-2


def test_copy_holds_its_shift_in_every_run(device):
    name, values = device
    polarity = 1 if name == "nfet_01v8" else -1

    # the kit's width and length factors take the 5 V shift of its threshold parameter to 14.98 V (nfet) and -15.27 V (pfet)
    assert polarity * values["delvto_first"] > injection.CHANNEL_OFF
    assert values["delvto_second"] == values["delvto_first"]
    assert values["moved_shift"] == pytest.approx(0.01)

    # no channel, so its drain current is the junction's leakage alone
    for index, (gate, drain) in enumerate(POINTS):
        assert abs(values[f"copy_{index}"]) < 1e-11
