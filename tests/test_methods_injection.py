import math
from dataclasses import dataclass
from pathlib import Path

import pytest

from odspreadbench import kit, spice
from odspreadbench.device import acm, extract
from odspreadbench.methods import injection

from hand_deck import operating_points

CELL = Path(__file__).resolve().parent.parent / "cells" / "sky130_fd_sc_hd__inv_1.spice"
SUPPLY = 1.8
TEMPERATURE = 25


@dataclass(frozen=True)
class Case:
    device: str
    w: float
    l: float
    parameters: dict
    n_oi: float
    source: str

    @property
    def area(self):
        return self.w * self.l * 1e-12


# saturation parameters of build/device/parameters.json and N_oi of reports/device.md, both from
# make device on dc2b14d; B_ISQ is the nfet type's 2.518 % um, given to both devices so that each
# has a B_ISQ term to inject
NFET = Case("nfet_01v8", 0.65, 0.15, {
    "vt0": 0.6764258929042786, "slope": 1.459295894572627, "phi_t": 0.02569257912108585,
    "specific_current": 6.836963703141934e-07, "n_star": 1948117999738792.0,
}, 2.721e17, "0")
PFET = Case("pfet_01v8", 1.0, 0.15, {
    "vt0": 0.6572980078240052, "slope": 2.5612419765301264, "phi_t": 0.02569257912108585,
    "specific_current": 1.2287316888146633e-06, "n_star": 3352902229792579.0,
}, 7.152e16, "vdd")
B_ISQ = 2.518e-8

INSTANCES = {
    "nominal": (0.0, 0.0),
    "impurity_up": (1.0, 0.0),
    "impurity_down": (-1.0, 0.0),
    "current_up": (0.0, 1.0),
    "current_down": (0.0, -1.0),
}
LEVELS = {"weak": 1e-2, "moderate": 1.0, "strong": 100.0}
POINTS = [(region, level, drain) for region, level in LEVELS.items() for drain in (0.02, SUPPLY)] + [("reverse", 1.0, -0.02)]


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    folder = tmp_path_factory.mktemp("injection")
    kit.write_models(folder / "models", "tt")
    return folder


def models(root):
    return root / "models" / "tt_nominal.spice"


def static(root):
    return root / "models" / "tt_static.spice"


def gate_of(case, level):
    values = case.parameters
    return round(float(extract.gate_voltage(level, values["vt0"], values["slope"], values["phi_t"])), 6)


def levels_of(case, gate, drain):
    values = case.parameters
    return acm.inversion_levels(gate, 0.0, drain, values["vt0"], values["slope"], values["phi_t"])


def node_voltage(case, magnitude):
    # a pfet's source and bulk sit at the supply, and its gate and drain below it
    return magnitude if case.device == "nfet_01v8" else SUPPLY - magnitude


def operating_deck(root, case, points):
    bulk = case.source
    lines = ["vm_plain d d_plain 0", f"xplain d_plain g {case.source} {bulk} sky130_fd_pr__{case.device} w={case.w:g} l={case.l:g}"]
    for label, (z_impurity, z_current) in INSTANCES.items():
        lines.append(f"vm_{label} d d_{label} 0")
        lines += injection.device_lines(label, case.device, case.w, case.l, (f"d_{label}", "g", case.source, bulk),
                                        case.parameters, case.n_oi, B_ISQ, z_impurity, z_current)

    runs, expect = [], []
    for index, (gate, drain) in enumerate(points):
        runs += [f"alter vg dc = {node_voltage(case, gate):.9g}", f"alter vd dc = {node_voltage(case, drain):.9g}", "op"]
        printed = {f"current_{index}_{label}": f"i(vm_{label})" for label in ("plain", *INSTANCES)}
        printed.update({f"copy_{index}_{label}": f"i({injection.node_names(label)['channel_sense']})" for label in INSTANCES if label != "nominal"})
        printed[f"impurity_{index}"] = f"v({injection.node_names('impurity_up')['impurity']})"
        printed[f"forward_{index}"] = f"v({injection.node_names('impurity_up')['forward']})"
        printed[f"current_sigma_{index}"] = f"v({injection.node_names('current_up')['current']})"
        for name, vector in printed.items():
            runs += [f"let {name} = {vector}", f"print {name}"]
            expect.append(name)

    text = operating_points(f"method c injection, {case.device} {case.w:g}/{case.l:g} operating points", models(root), SUPPLY, TEMPERATURE, lines, runs,
                            static(root))
    [values] = spice.run([spice.Job(f"injection {case.device} operating points", text, (), tuple(expect))], root, workers=1, quiet=True)
    return values


@pytest.fixture(scope="module", params=[NFET, PFET], ids=["nfet", "pfet"])
def operating(request, root):
    case = request.param
    points = [(gate_of(case, level), drain) for _, level, drain in POINTS]
    return case, points, operating_deck(root, case, points)


# current ratios at operating points

def channel_log_ratio(values, index, label):
    # the injection scales the channel current, the drain current less the copy's, so ln(1 + injected / channel) is z s
    nominal = values[f"current_{index}_nominal"]
    channel = nominal - values[f"copy_{index}_{label}"]
    return math.log1p((values[f"current_{index}_{label}"] - nominal) / channel)


def test_impurity_term_scales_the_channel_current_by_exp_z_s(operating):
    case, points, values = operating
    worst = 0.0
    for index, (gate, drain) in enumerate(points):
        forward, reverse = levels_of(case, gate, drain)
        expected, _ = injection.relative_sigma(forward, reverse, case.w, case.l, case.n_oi, case.parameters["n_star"], B_ISQ)
        up = channel_log_ratio(values, index, "impurity_up")
        down = channel_log_ratio(values, index, "impurity_down")
        assert values[f"forward_{index}"] == pytest.approx(forward, rel=1e-8)
        worst = max(worst, abs(up / expected - 1), abs(down / expected + 1), abs(values[f"impurity_{index}"] / expected - 1))

    # measured worst 4.5e-10 (nfet) and 1.9e-8 (pfet); a doubled s or a swapped z is off by 1 or 2
    assert worst < 1e-6


def test_current_term_scales_the_channel_current_by_exp_z_b_isq_over_root_area(operating):
    case, points, values = operating
    _, expected = injection.relative_sigma(1.0, 0.0, case.w, case.l, case.n_oi, case.parameters["n_star"], B_ISQ)

    # by hand for the nfet 2.518e-8 m / sqrt(0.65e-6 m * 0.15e-6 m) = 0.08064
    if case is NFET:
        assert expected == pytest.approx(0.08064, rel=1e-4)
    worst = 0.0
    for index in range(len(points)):
        up = channel_log_ratio(values, index, "current_up")
        down = channel_log_ratio(values, index, "current_down")
        worst = max(worst, abs(up / expected - 1), abs(down / expected + 1), abs(values[f"current_sigma_{index}"] / expected - 1))

    # measured worst 2.1e-9 (nfet) and 5.9e-8 (pfet)
    assert worst < 1e-6


ZERO_Z_MISS = ("measured 3.8e-9: at the off point the z = 0 pfet carries 2.2596180482e-10 A and the plain pfet 2.2596180396e-10 A, "
               "8.7e-19 A apart in one deck, since the moved instances' static copies joined it (nobypass, reltol 1e-8 and abstol 1e-16 "
               "left it unchanged); the nfet agrees exactly and the lines at z = 0 are the plain device's")


def test_zero_z_leaves_the_drain_current_of_the_plain_device(operating, request):
    case, points, values = operating
    if case is PFET:
        request.node.add_marker(pytest.mark.xfail(strict=True, reason=ZERO_Z_MISS))
    for index in range(len(points)):
        plain = values[f"current_{index}_plain"]
        assert plain != 0
        assert values[f"current_{index}_nominal"] == pytest.approx(plain, rel=1e-9, abs=0)
    lines = injection.device_lines("n", case.device, case.w, case.l, ("d", "g", "s", "b"), case.parameters, case.n_oi, B_ISQ, 0.0, 0.0)
    assert lines == ["vn_sense d n_drain 0", f"xn n_drain g s b sky130_fd_pr__{case.device} w={case.w:g} l={case.l:g}"]


def test_operating_points_cover_the_regions(operating):
    case, points, _ = operating
    forward = [levels_of(case, gate, drain)[0] for gate, drain in points]
    reverse = [levels_of(case, gate, drain)[1] for gate, drain in points]
    assert min(forward) < 0.03 and max(forward) > 50
    assert any(level < 1e-6 for level in reverse) and any(level > forward_level for level, forward_level in zip(reverse, forward))


# i_f = i_r and the series branch

def test_equal_levels_give_the_closed_form_limit(root):
    for case in (NFET, PFET):
        drains = (0.0, 2e-6, 4e-6, 1e-3)
        points = [(gate_of(case, LEVELS["weak"]), drain) for drain in drains] + [(gate_of(case, level), 0.0) for level in (1.0, 100.0)]
        values = operating_deck(root, case, points)
        weak = case.n_oi / (case.area * case.parameters["n_star"] ** 2)
        for index, (gate, drain) in enumerate(points):
            forward, reverse = levels_of(case, gate, drain)
            measured = values[f"impurity_{index}"]
            assert math.isfinite(measured)
            # measured worst 1.3e-10
            if drain == 0:
                assert measured == pytest.approx(math.sqrt(weak / (1 + forward)), rel=1e-8)
            else:
                expected, _ = injection.relative_sigma(forward, reverse, case.w, case.l, case.n_oi, case.parameters["n_star"], 0.0)
                assert measured == pytest.approx(expected, rel=1e-8)

        # 2 uV takes the series and 4 uV the logarithm in weak inversion
        differences = [float((forward - reverse) / (1 + reverse)) for forward, reverse in (levels_of(case, gate, drain) for gate, drain in points[1:3])]
        assert differences[0] < injection.SERIES_BELOW < differences[1]


def test_python_sigma_at_equal_levels_and_against_hand_figures():
    forward = 0.5
    s_impurity, s_current = injection.relative_sigma(forward, forward, 0.65, 0.15, 2.721e17, 1.948118e15, 2.518e-8)

    # 2.721e17 / (9.75e-14 * 1.948118e15^2) = 0.735349, over 1.5, square root 0.700166
    assert s_impurity == pytest.approx(0.700166, rel=1e-5)
    assert s_current == pytest.approx(0.0806405, rel=1e-5)
    assert injection.relative_sigma(forward, 0.0, 0.65, 0.15, 0.0, 1.948118e15, 0.0) == (0.0, 0.0)


# garbled input

GOOD = {"name": "n", "device": "nfet_01v8", "w": 0.65, "l": 0.15, "nodes": ("d", "g", "0", "0"),
        "parameters": NFET.parameters, "n_oi": NFET.n_oi, "b_isq": B_ISQ, "z_impurity": 1.0, "z_current": 1.0}


def without(field):
    return {key: value for key, value in NFET.parameters.items() if key != field}


@pytest.mark.parametrize("change, message", [
    ({"device": "nfet_01v8_lvt"}, "not one of"),
    ({"device": "nokit"}, "not one of"),
    ({"w": 0.0}, "w must be above 0"),
    ({"w": -0.65}, "w must be above 0"),
    ({"l": 0.0}, "l must be above 0"),
    ({"l": "short"}, "l is not a number"),
    ({"n_oi": -1.0}, "N_oi must be at least 0"),
    ({"b_isq": -1e-9}, "B_ISQ must be at least 0"),
    ({"parameters": without("n_star")}, "no n_star"),
    ({"parameters": without("vt0")}, "no vt0"),
    ({"parameters": {**NFET.parameters, "slope": 0.0}}, "slope must be above 0"),
    ({"parameters": {**NFET.parameters, "phi_t": float("nan")}}, "phi_t is not finite"),
    ({"parameters": None}, "not a mapping"),
    ({"nodes": ("d", "g", "0")}, "drain, gate, source and bulk"),
    ({"nodes": "dgsb"}, "drain, gate, source and bulk"),
    ({"nodes": ("d", "v(g)", "0", "0")}, "not a node name"),
    ({"name": "1n"}, "not a node name"),
    ({"z_impurity": float("inf")}, "not finite"),
])
def test_garbled_input_is_refused(change, message):
    with pytest.raises(ValueError, match=message):
        injection.device_lines(**{**GOOD, **change})


@pytest.mark.parametrize("arguments, message", [
    ((0.5, 0.1, 0.0, 0.15, 1e17, 2e15, 0.0), "w must be above 0"),
    ((0.5, 0.1, 0.65, -0.15, 1e17, 2e15, 0.0), "l must be above 0"),
    ((0.5, 0.1, 0.65, 0.15, -1e17, 2e15, 0.0), "N_oi must be at least 0"),
    ((0.5, 0.1, 0.65, 0.15, 1e17, 2e15, -1e-9), "B_ISQ must be at least 0"),
    ((0.5, 0.1, 0.65, 0.15, 1e17, 0.0, 0.0), "N\\* must be above 0"),
    ((-0.5, 0.1, 0.65, 0.15, 1e17, 2e15, 0.0), "forward level"),
])
def test_garbled_sigma_input_is_refused(arguments, message):
    with pytest.raises(ValueError, match=message):
        injection.relative_sigma(*arguments)


# inverter transient

def hand_sigma(case, gate, drain):
    # sqrt(N_oi / (W L N*^2) ln((1 + i_f)/(1 + i_r)) / (i_f - i_r)), transcribed here apart from acm and injection
    forward, reverse = (float(level) for level in levels_of(case, gate, drain))
    weak = case.n_oi / (case.area * case.parameters["n_star"] ** 2)
    return math.sqrt(weak * math.log((1 + forward) / (1 + reverse)) / (forward - reverse))


def inverter_job(root, z_nfet, z_pfet, plain=False, scale=None, level="voltage"):
    if plain:
        netlist = [f'.include "{CELL}"']
        cell = "sky130_fd_sc_hd__inv_1"
    else:
        lines = injection.device_lines("N", NFET.device, NFET.w, NFET.l, ("Y", "A", "VGND", "VNB"), NFET.parameters, NFET.n_oi, 0.0, z_nfet, 0.0, level)
        lines += injection.device_lines("P", PFET.device, PFET.w, PFET.l, ("Y", "A", "VPWR", "VPB"), PFET.parameters, PFET.n_oi, 0.0, z_pfet, 0.0, level)

        # a constant factor on the nfet's current, by a current-controlled source beside it
        if scale is not None:
            lines.append(f"fn_scale Y VGND vN_sense {scale - 1:.12g}")
        netlist = [".subckt inverter A VGND VNB VPB VPWR Y", *lines, ".ends"]
        cell = "inverter"

    # output falls after the input rise at 0.2 ns and rises after its fall at 1.2 ns
    measures = [
        "meas tran fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1",
        "meas tran rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1",
        "meas tran rise_time when v(y)=0.9 rise=1",
    ]
    expect = ["fall", "rise", "rise_time"]
    if not plain and z_nfet != 0:
        # the nfet is off through the output rise, so all it senses there is capacitive
        measures += [
            "let off_injected = @b.xdut.bn_mismatch[i]",
            "let on_current = -i(v.xdut.vp_sense)",
            "meas tran off_injected find off_injected at=rise_time",
            "meas tran on_current find on_current at=rise_time",
            "meas tran off_gate find v(a) at=rise_time",
        ]
        expect += ["off_injected", "on_current", "off_gate"]
    text = "\n".join([
        f"* method c injection, inverter, z {z_nfet:g} nfet {z_pfet:g} pfet{', plain cell' if plain else ''}",
        f'.include "{models(root)}"',
        f'.include "{static(root)}"',
        f".temp {TEMPERATURE}",
        *netlist,
        f"vpwr vpwr 0 {SUPPLY}",
        "vgnd vgnd 0 0",
        f"va a 0 pwl(0 0 200p 0 300p {SUPPLY} 1200p {SUPPLY} 1300p 0)",
        f"xdut a vgnd vgnd vpwr vpwr y {cell}",
        "cload y 0 10f",
        ".control",
        "set numdgt=12",
        *(["save all @b.xdut.bn_mismatch[i]"] if not plain and z_nfet != 0 else []),
        "tran 1p 2n 0 1p",
        *measures,
        ".endc",
        ".end",
    ])
    label = f"injection inverter {z_nfet:g} {z_pfet:g} {level}{' plain' if plain else ''}{f' scale {scale:.6g}' if scale is not None else ''}"
    return spice.Job(label, text, (str(CELL),), tuple(expect))


# the output falls from 1.7 V to 0.9 V while the nfet's gate rises from 1.30 V (measured 1.296 V) to 1.8 V
BOUNDS = {"lower": (1.8, 0.9), "upper": (1.3, 1.7)}


@pytest.fixture(scope="module")
def inverter(root):
    jobs = {"plain": inverter_job(root, 0.0, 0.0, plain=True), "zero": inverter_job(root, 0.0, 0.0), "up": inverter_job(root, 1.0, 1.0),
            "nfet_up": inverter_job(root, 1.0, 0.0), "up_current": inverter_job(root, 1.0, 1.0, level="current")}
    for name, (gate, drain) in BOUNDS.items():
        jobs[name] = inverter_job(root, 0.0, 0.0, scale=math.exp(hand_sigma(NFET, gate, drain)))
    return dict(zip(jobs, spice.run(list(jobs.values()), root, workers=2, quiet=True)))


def test_inverter_at_zero_has_the_plain_delays(inverter):
    for edge in ("fall", "rise"):
        assert 10e-12 < inverter["plain"][edge] < 500e-12
        assert inverter["zero"][edge] == pytest.approx(inverter["plain"][edge], abs=0.1e-12)


def test_inverter_with_injection_finishes_and_speeds_the_on_device(inverter):
    # the nfet at z = +1 pulls the output down sooner; measured 60.52 to 57.55 ps
    assert inverter["up"]["fall"] < inverter["plain"]["fall"] - 1e-12


def test_inverter_speed_up_lies_between_constant_factors_at_the_ends_of_the_fall(inverter):
    # s by hand is 0.0774 with the gate at 1.8 V and the drain at 0.9 V, and 0.126 at 1.3 V and 1.7 V
    assert hand_sigma(NFET, *BOUNDS["lower"]) == pytest.approx(0.0774, abs=5e-4)
    assert hand_sigma(NFET, *BOUNDS["upper"]) == pytest.approx(0.126, abs=1e-3)

    # measured 2.60, 3.24 and 4.16 ps; s doubled gives 6.11 ps and s halved 1.66 ps
    speed_up = {name: inverter["zero"]["fall"] - inverter[name]["fall"] for name in ("lower", "nfet_up", "upper")}
    assert speed_up["lower"] < speed_up["nfet_up"] < speed_up["upper"]


@pytest.mark.parametrize("run", ["up", "up_current"])
def test_off_device_injects_practically_nothing(inverter, run):
    values = inverter[run]
    assert values["off_gate"] < 0.01

    # measured 0.060 pA with the levels from the voltages and from the channel current alike, against the pfet's
    # 139.9 uA; the channel-less copy of the real device left -1.99 and -1.57 nA, and scaling the sensed drain
    # current gave 4.6 uA, 3.3 %
    assert abs(values["off_injected"]) < 0.01 * abs(values["on_current"])
