import math
from pathlib import Path

import numpy as np
import pytest

from odspreadbench import kit, spice
from odspreadbench.device import acm
from odspreadbench.methods import injection

SUPPLY = 1.8
TEMPERATURE = 25
START = 20e-12
SAMPLES = 241
BOUND = 0.02

# saturation parameters of reports/device.md (make device on 2c60dc7) and N_oi of cells/mismatch.toml in m^-2
DEVICES = {
    "N": ("nfet_01v8", 0.65, 0.15, {"phi_t": 0.02569257912108585, "specific_current": 7.959e-07, "n_star": 2.0029e15}, 2.55514e17),
    "P": ("pfet_01v8", 1.0, 0.15, {"phi_t": 0.02569257912108585, "specific_current": 1.227e-06, "n_star": 3.3529e15}, 7.23191e16),
}

# the fastest corner of the twin grid and its middle point (slew in ns, load in pF); the output fall moves
# the nfet and the output rise the pfet
POINTS = {"fast": (0.01, 0.0005), "middle": (0.122474, 0.00952062)}
EDGES = {"fall": "N", "rise": "P"}


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    folder = tmp_path_factory.mktemp("charge")
    kit.write_models(folder / "models", "tt")
    return folder


def models(root):
    return root / "models" / "tt_nominal.spice"


def static(root):
    return root / "models" / "tt_static.spice"


def ramp_of(slew):
    # the 20 to 80 % time is the slew, so the full swing takes slew/0.6
    return slew * 1e-9 / 0.6


def inverter_deck(root, point, edge, measures, save):
    slew, load = POINTS[point]
    ramp = ramp_of(slew)
    moved = EDGES[edge]
    lines = []
    for name, nodes in (("N", ("Y", "A", "VGND", "VNB")), ("P", ("Y", "A", "VPWR", "VPB"))):
        device, w, l, parameters, n_oi = DEVICES[name]
        z = 1.0 if name == moved else 0.0
        lines += injection.device_lines(name, device, w, l, nodes, parameters, n_oi, 0.0, z, 0.0, level="current")
    low, high = (0.0, SUPPLY) if edge == "fall" else (SUPPLY, 0.0)
    # 60 ns/pF of settling past the ramp, as the arc deck's first pass takes
    stop = START + 2 * ramp + 60e-9 * load + 50e-12
    step = ramp / 400
    return "\n".join([
        f"* method c injected charge, inv_1 output {edge}, slew {slew:g} ns, load {load:g} pF",
        f'.include "{models(root)}"',
        f'.include "{static(root)}"',
        f".temp {TEMPERATURE}",
        ".subckt inverter A VGND VNB VPB VPWR Y",
        *lines,
        ".ends",
        f"vpwr vpwr 0 {SUPPLY}",
        f"va a 0 pwl(0 {low} {START:.6g} {low} {START + ramp:.9g} {high})",
        "xdut a 0 0 vpwr vpwr y inverter",
        f"cload y 0 {load * 1e-12:.9g}",
        ".control",
        "set numdgt=12",
        f"save all {save}",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        *measures,
        ".endc",
        ".end",
    ])


def crossing_job(root, point, edge):
    measures = [f"meas tran cross when v(y)={SUPPLY / 2:g} {edge}=1"]
    moved = EDGES[edge]
    save = f"@b.xdut.b{moved.lower()}_mismatch[i]"
    return spice.Job(f"injected charge {point} {edge} crossing", inverter_deck(root, point, edge, measures, save), (), ("cross",))


def sample_job(root, point, edge, cross):
    moved = EDGES[edge].lower()
    names = injection.node_names(moved)
    measures = [
        f"let injected = @b.xdut.{names['injection']}[i]",
        f"let channel = i(v.xdut.{names['static_sense']}) - i(v.xdut.{names['channel_sense']})",
        f"meas tran cross when v(y)={SUPPLY / 2:g} {edge}=1",
        f"meas tran injected_charge integ injected from={START:.12g} to={cross:.12g}",
        f"meas tran channel_charge integ channel from={START:.12g} to={cross:.12g}",
    ]
    expect = ["cross", "injected_charge", "channel_charge"]
    for index, time in enumerate(np.linspace(START, cross, SAMPLES)):
        for label, vector in (("gate", "v(a)"), ("drain", "v(y)"), ("injected", "injected"), ("channel", "channel")):
            measures.append(f"meas tran {label}_{index} find {vector} at={time:.12g}")
            expect.append(f"{label}_{index}")
    save = f"@b.xdut.{names['injection']}[i]"
    return spice.Job(f"injected charge {point} {edge} samples", inverter_deck(root, point, edge, measures, save), (), tuple(expect))


def replay_job(root, point, edge, gates, drains):
    device, w, l, _, _ = DEVICES[EDGES[edge]]
    source = "0" if device == "nfet_01v8" else "vpwr"
    runs, expect = [], []
    for index, (gate, drain) in enumerate(zip(gates, drains)):
        runs += [f"alter vg dc = {gate:.12g}", f"alter vd dc = {drain:.12g}", "op", f"let current_{index} = i(vsense)", f"print current_{index}"]
        expect.append(f"current_{index}")
    text = "\n".join([
        f"* method c injected charge, dc replay of inv_1 output {edge} on a lone {device}, {point} point",
        f'.include "{models(root)}"',
        f".temp {TEMPERATURE}",
        f"vpwr vpwr 0 {SUPPLY}",
        "vg g 0 0",
        "vd d 0 0",
        "vsense d d_inner 0",
        f"xlone d_inner g {source} {source} sky130_fd_pr__{device} w={w:g} l={l:g}",
        ".control",
        "set numdgt=12",
        *runs,
        ".endc",
        ".end",
    ])
    return spice.Job(f"injected charge {point} {edge} replay", text, (), tuple(expect))


def trapezoid(values, times):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def charges(root, point, edge):
    [first] = spice.run([crossing_job(root, point, edge)], root, workers=1, quiet=True)
    cross = first["cross"]
    [sampled] = spice.run([sample_job(root, point, edge, cross)], root, workers=1, quiet=True)
    times = np.linspace(START, cross, SAMPLES)
    gates = np.array([sampled[f"gate_{index}"] for index in range(SAMPLES)])
    drains = np.array([sampled[f"drain_{index}"] for index in range(SAMPLES)])
    [replay] = spice.run([replay_job(root, point, edge, gates, drains)], root, workers=1, quiet=True)

    # dc channel current along the run's own voltages, and the injection that eq. 6 at its levels gives it
    device, w, l, parameters, n_oi = DEVICES[EDGES[edge]]
    polarity = 1 if device == "nfet_01v8" else -1
    current = polarity * np.array([replay[f"current_{index}"] for index in range(SAMPLES)])
    drain_source = drains if polarity > 0 else SUPPLY - drains
    forward, reverse = acm.levels_from_current(current / parameters["specific_current"], drain_source / parameters["phi_t"])
    sigma, _ = injection.relative_sigma(forward, reverse, w, l, n_oi, parameters["n_star"], 0.0)
    injected = np.array([sampled[f"injected_{index}"] for index in range(SAMPLES)])
    channel = polarity * np.array([sampled[f"channel_{index}"] for index in range(SAMPLES)])
    return {
        "cross": cross,
        "injected": polarity * sampled["injected_charge"],
        "channel": polarity * sampled["channel_charge"],
        "injected_sampled": polarity * trapezoid(injected, times),
        "channel_sampled": trapezoid(channel, times),
        "dc": trapezoid(current, times),
        "dc_injected": trapezoid(current * np.expm1(sigma), times),
    }


@pytest.fixture(scope="module")
def measured(root):
    return {(point, edge): charges(root, point, edge) for point in POINTS for edge in EDGES}


def test_samples_hold_the_charge_that_ngspice_integrates(measured):
    # the replay is integrated over the same samples, so they must carry ngspice's own integral; measured worst
    # 5.7e-5, most of it the six digits that meas prints
    for key, values in measured.items():
        assert values["injected_sampled"] == pytest.approx(values["injected"], rel=1e-3), key
        assert values["channel_sampled"] == pytest.approx(values["channel"], rel=1e-3), key


def test_static_channel_charge_is_the_dc_replay(measured):
    # the injection's channel current comes from the static copies, which carry no charge, so up to the crossing it
    # holds the DC current at the run's own voltages; measured worst 1.6e-5 (middle point, rise), most of it the
    # trapezoid over 241 samples. the former channel-less copy of the real device fell 2.0 to 26.9 % short here,
    # by the moved device's intrinsic drain charge
    for key, values in measured.items():
        assert values["channel_sampled"] == pytest.approx(values["dc"], rel=2e-4), key


# measured -0.0012 % (fast, fall), -0.0009 % (fast, rise), -0.0004 % (middle, fall) and +0.0007 % (middle, rise);
# with the channel-less copy of the real device these four were listed misses at -24.8, -61.4, -3.0 and -6.6 %
@pytest.mark.parametrize("key", [pytest.param(key, id=f"{key[0]}-{key[1]}") for key in [(point, edge) for point in POINTS for edge in EDGES]])
def test_injected_charge_to_the_crossing_against_the_dc_replay(measured, key):
    values = measured[key]
    assert values["dc_injected"] > 0
    assert abs(values["injected"] / values["dc_injected"] - 1) <= BOUND
