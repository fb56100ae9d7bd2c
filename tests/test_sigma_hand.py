import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from odspreadbench import kit

from hand_deck import run_inverter

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "odspreadbench__tt_025C_1v80.lib"
SLEW = 0.0531329
LOADS = {"light": 0.00952062, "heavy": 0.0254232}
VDD = 1.8

# kit sigma of delvto, by hand from sw_mm_vth0 with the kit's width and length factors:
# nfet 3.356 mV um / sqrt(0.65 * 0.15) * 1.4187 * 1.3419 * 1.5734, pfet 5.856 mV um / sqrt(1.0 * 0.15)
SIGMA_N = 3.356e-3 / np.sqrt(0.65 * 0.15) * (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 0.65 + 0.965) * (0.001 * 56 / (0.65 * 0.15) + 0.999)
SIGMA_P = 5.856e-3 / np.sqrt(1.0 * 0.15)
SIGMA = {"n": SIGMA_N, "p": SIGMA_P}
STEP = 5e-3
SHIFTS = (("base", "n", 0), ("np", "n", STEP), ("nm", "n", -STEP), ("pp", "p", STEP), ("pm", "p", -STEP))

# the written values carry method b's control variate, which leaves a few tenths of a percent of
# sampling error; 2 % also covers the hand figure's own second-order skew term, and still catches
# the lumped sigma in place of the kit's (9 % at the nfet)
TOLERANCE = 0.02

TABLES = {("delay", "rise"): "ocv_sigma_cell_rise", ("delay", "fall"): "ocv_sigma_cell_fall",
          ("transition", "rise"): "ocv_sigma_rise_transition", ("transition", "fall"): "ocv_sigma_fall_transition"}
CASES = [(quantity, edge, point) for quantity, edge in TABLES for point in LOADS]

def _measures(name: str) -> list[str]:
    half, lower, upper = 0.5 * VDD, 0.2 * VDD, 0.8 * VDD
    return [
        f"meas tran delay_fall_{name} trig v(in) val={half:g} rise=1 targ v(out) val={half:g} fall=1",
        f"meas tran delay_rise_{name} trig v(in) val={half:g} fall=1 targ v(out) val={half:g} rise=1",
        f"meas tran transition_fall_{name} trig v(out) val={upper:g} fall=1 targ v(out) val={lower:g} fall=1",
        f"meas tran transition_rise_{name} trig v(out) val={lower:g} rise=1 targ v(out) val={upper:g} rise=1",
    ]


@pytest.fixture(scope="module")
def measured(tmp_path_factory) -> dict[str, float]:
    folder = tmp_path_factory.mktemp("sigma_hand")
    models = kit.write_models(folder / "models")["nominal"]
    runs = []
    for point, load in LOADS.items():
        runs.append(f"alter cload = {load * 1e-12:.6g}")
        for name, device, shift in SHIFTS:
            model = "nfet" if device == "n" else "pfet"
            runs += [
                "alter @m.xdut.xn.msky130_fd_pr__nfet_01v8[delvto] = 0",
                "alter @m.xdut.xp.msky130_fd_pr__pfet_01v8[delvto] = 0",
                f"alter @m.xdut.x{device}.msky130_fd_pr__{model}_01v8[delvto] = {shift}",
                "tran 0.02p 4.5n 0 0.1p",
            ] + _measures(f"{name}_{point}")
    output = run_inverter(folder, models, VDD, SLEW, 0.001, runs, "delay and transition")
    values = {name: float(value) for name, value in re.findall(r"^((?:delay|transition)_\w+)\s*=\s*(\S+)", output, re.MULTILINE)}
    assert len(values) == 4 * len(SHIFTS) * len(LOADS), output[-2000:]
    return values


def _hand(measured: dict[str, float], quantity: str, edge: str, point: str) -> dict[str, float]:
    slope, curve = {}, {}
    for device in "np":
        plus, minus = measured[f"{quantity}_{edge}_{device}p_{point}"], measured[f"{quantity}_{edge}_{device}m_{point}"]
        base = measured[f"{quantity}_{edge}_base_{point}"]
        slope[device] = (plus - minus) / (2 * STEP)
        curve[device] = (plus - 2 * base + minus) / STEP**2
    spread = np.hypot(slope["n"] * SIGMA_N, slope["p"] * SIGMA_P)

    # a value t + sum a x + c x^2 / 2 has third moment 3 sum a^2 c sigma^4, and a lognormal of that
    # skew puts its one-sigma points s -+ sum a^2 c sigma^4 / (2 s^2) from its median
    skew = sum(slope[device] ** 2 * curve[device] * SIGMA[device] ** 4 for device in "np") / spread**2
    return {"spread": spread / 1e-9, "skew": skew / 1e-9, "early": (spread - skew / 2) / 1e-9, "late": (spread + skew / 2) / 1e-9}


@pytest.fixture(scope="module")
def library():
    return parse_liberty(LIBRARY.read_text())


def _written(library, quantity: str, edge: str, point: str, sigma_type: str) -> float:
    cell = library.get_group("cell", "sky130_fd_sc_hd__inv_1")
    timing = cell.get_group("pin", "Y").get_groups("timing")[0]
    group = [group for group in timing.get_groups(TABLES[(quantity, edge)]) if str(group["sigma_type"]).strip('"') == sigma_type][0]
    index_1 = list(group.get_array("index_1")[0])
    index_2 = list(group.get_array("index_2")[0])
    return float(group.get_array("values")[index_1.index(SLEW), index_2.index(LOADS[point])])


@pytest.mark.parametrize("quantity, edge, point", CASES)
def test_inv_1_early_and_late_against_second_order_sensitivities(measured, library, quantity, edge, point):
    """Each written sigma at a grid point against the kit's sigma carried through sensitivities from a second simulation."""
    hand = _hand(measured, quantity, edge, point)
    for sigma_type in ("early", "late"):
        written = _written(library, quantity, edge, point, sigma_type)
        assert written == pytest.approx(hand[sigma_type], rel=TOLERANCE), (sigma_type, written, hand[sigma_type])


@pytest.mark.parametrize("quantity, edge, point", CASES)
def test_inv_1_late_side_follows_the_curvature(measured, library, quantity, edge, point):
    hand = _hand(measured, quantity, edge, point)
    written = _written(library, quantity, edge, point, "late") - _written(library, quantity, edge, point, "early")

    # a convex response stretches the slow side, so late exceeds early
    assert abs(hand["skew"]) > 0.02 * hand["spread"]
    assert np.sign(written) == np.sign(hand["skew"]), (written, hand["skew"])


def test_hand_values_tell_the_edges_apart(measured):
    spread = {(quantity, edge, point): _hand(measured, quantity, edge, point)["spread"] for quantity, edge, point in CASES}

    # the fall edge leans on the small nfet; at the light load the two transitions lie within a few
    # percent of each other, so only the heavy load can show a swapped transition table
    for point in LOADS:
        assert spread[("delay", "fall", point)] > 1.5 * spread[("delay", "rise", point)]
    assert spread[("transition", "fall", "heavy")] > 1.2 * spread[("transition", "rise", "heavy")]
    assert SIGMA_N == pytest.approx(32.2e-3, rel=0.01)
