import math
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from odspreadbench import kit
from odspreadbench.device import acm, extract

CASES = Path(__file__).parent / "cases"
PHI_T = float(acm.thermal_voltage(25.0))
GATE = np.arange(361) * 0.005


def synthetic(vt0, slope, specific_current, gate=GATE):
    return acm.drain_current(gate, 0.0, 1.8, vt0, slope, specific_current, PHI_T)


# recovery on acm curves

@pytest.mark.parametrize("vt0, slope, specific_current", [
    (0.68, 1.46, 6.8e-7),
    (0.60, 1.39, 3.0e-7),
    (0.81, 2.82, 8.6e-7),
    (1.16, 2.24, 3.1e-7),
])
def test_acm_curve_gives_back_its_parameters(vt0, slope, specific_current):
    found = extract.extract(GATE, synthetic(vt0, slope, specific_current), PHI_T)

    # measured worst errors over these four: 13 uV, 1.9e-5 and 1.7e-4
    assert abs(found.vt0 - vt0) < 5e-5
    assert found.slope == pytest.approx(slope, rel=1e-4)
    assert found.specific_current == pytest.approx(specific_current, rel=5e-4)
    assert found.slope == found.maximum_slope


@pytest.mark.parametrize("vt0, slope, specific_current", [(0.72, 1.40, 6.8e-7), (1.20, 2.30, 3.1e-7)])
def test_linear_curve_gives_back_its_parameters(vt0, slope, specific_current):
    current = acm.drain_current(GATE, 0.0, 0.02, vt0, slope, specific_current, PHI_T)
    found = extract.extract(GATE, current, PHI_T, drain=0.02)

    # the saturation rule (2/3 of the plateau, I_S = I_D/3) would miss here by far more
    assert abs(found.vt0 - vt0) < 1e-4
    assert found.slope == pytest.approx(slope, rel=1e-4)
    assert found.specific_current == pytest.approx(specific_current, rel=1e-3)
    assert 1.6 < found.crossing_reverse < 1.9
    wrong = extract.extract(GATE, current, PHI_T)
    assert abs(wrong.vt0 - vt0) > 0.01 or abs(wrong.specific_current / specific_current - 1) > 0.2


def test_linear_curve_on_the_saturation_slope_factor():
    current = acm.drain_current(GATE, 0.0, 0.02, 1.20, 2.30, 3.1e-7, PHI_T)
    found = extract.extract(GATE, current, PHI_T, drain=0.02, slope=2.30)
    assert abs(found.vt0 - 1.20) < 1e-4
    assert found.slope == 2.30
    assert found.specific_current == pytest.approx(3.1e-7, rel=1e-3)

    # a slope factor 10 % off moves the crossing, and so V_T0 and I_S
    off = extract.extract(GATE, current, PHI_T, drain=0.02, slope=2.53)
    assert abs(off.vt0 - 1.20) > 5e-3
    for slope in (0.0, -1.4):
        with pytest.raises(extract.ExtractionError, match="slope factor"):
            extract.extract(GATE, current, PHI_T, drain=0.02, slope=slope)


def test_linear_crossing_share_by_hand():
    # v_r = -0.02 / 0.025693 = -0.7784, so q + ln q = 0.2216 gives q = 0.6509, i_r = q (q + 2) = 1.7255
    # and the share 2 / (2 + sqrt(2.7255)) = 0.5478
    share, reverse = extract.crossing(0.02, PHI_T)
    assert reverse == pytest.approx(1.7255, abs=1e-3)
    assert share == pytest.approx(0.5478, abs=2e-4)
    assert extract.crossing(None, PHI_T) == (2.0 / 3.0, 0.0)
    with pytest.raises(extract.ExtractionError):
        extract.crossing(-0.02, PHI_T)


def test_crossing_is_where_the_level_is_three():
    found = extract.extract(GATE, synthetic(0.68, 1.46, 6.8e-7), PHI_T)
    forward, reverse = acm.inversion_levels(found.vt0, 0.0, 1.8, 0.68, 1.46, PHI_T)
    assert forward == pytest.approx(3.0, rel=1e-3)
    assert reverse < 1e-20


# plateau choice with two humps, the higher one first and last

def two_humps(first_over_second):
    vt0, slope, specific_current = 1.0, 2.2, 3e-7
    fine = np.linspace(0.0, 1.8, 36001)
    base = np.gradient(np.log(synthetic(vt0, slope, specific_current, fine)), fine, edge_order=2)
    plateau = 1.0 / (slope * PHI_T)

    # an early plateau at first_over_second times the later one, then a dip, then the acm curve
    step = 0.5 * (1.0 - np.tanh((fine - 0.30) / 0.02))
    dip = 0.3 * plateau * np.exp(-(((fine - 0.42) / 0.04) ** 2))
    ratio = base + (first_over_second - 1.0) * plateau * step - dip

    # ln I_D from the acm curve at the top, integrated down through the changed part
    excess = integrate.cumulative_trapezoid((ratio - base)[::-1], fine[::-1], initial=0.0)[::-1]
    log_current = np.log(synthetic(vt0, slope, specific_current, fine)) + excess
    return fine[::100], np.exp(log_current[::100]), (vt0, slope, specific_current)


@pytest.mark.parametrize("first_over_second", [1.5, 0.8])
def test_later_plateau_sets_the_slope_whichever_hump_is_higher(first_over_second):
    gate, current, (vt0, slope, specific_current) = two_humps(first_over_second)
    found = extract.extract(gate, current, PHI_T)
    assert found.slope == pytest.approx(slope, rel=5e-3)
    assert abs(found.vt0 - vt0) < 5e-4
    assert found.specific_current == pytest.approx(specific_current, rel=2e-2)
    assert found.plateau_gate > 0.42

    # the highest gm/I_D is kept beside it
    assert found.maximum_slope == pytest.approx(slope / max(first_over_second, 1.0), rel=1e-2)


def test_plateau_index_takes_the_last_local_maximum_in_both_orders():
    assert extract.plateau_index([1.0, 3.0, 2.0, 2.5, 1.0, 0.5]) == 3
    assert extract.plateau_index([1.0, 2.5, 2.0, 3.0, 1.0, 0.5]) == 3
    assert extract.plateau_index([3.0, 2.0, 1.0]) == 0


# limits and bad sweeps

def test_plateau_a_decade_below_the_crossing_is_the_limit():
    current = synthetic(0.68, 1.46, 6.8e-7)
    passing = []
    for start in range(0, 150):
        try:
            found = extract.extract(GATE[start:], current[start:], PHI_T)
        except extract.ExtractionError as error:
            assert "no weak-inversion plateau" in str(error)
            break
        passing.append(found)

    # the last sweep that passes starts just over a decade below its crossing, the next one fails
    last = passing[-1]
    decades = math.log10(3.0 * last.specific_current / last.plateau_current)
    assert 1.0 <= decades < 1.06
    assert start == len(passing) and start < 150


def test_sweep_that_stops_before_the_crossing_fails():
    current = synthetic(0.68, 1.46, 6.8e-7)
    with pytest.raises(extract.ExtractionError, match="never falls to 0.667"):
        extract.extract(GATE[:130], current[:130], PHI_T)


@pytest.mark.parametrize("change, message", [
    (lambda gate, current: (gate[:19], current[:19]), "needs at least 20"),
    (lambda gate, current: (gate, current[:-1]), "equal 1-D arrays"),
    (lambda gate, current: (gate[::-1], current), "rise strictly"),
    (lambda gate, current: (gate, np.where(np.arange(gate.size) == 50, np.nan, current)), "not finite"),
    (lambda gate, current: (gate, np.where(np.arange(gate.size) == 50, -current, current)), "not positive"),
    (lambda gate, current: (gate, np.zeros_like(current)), "not positive"),
])
def test_garbled_sweeps_fail(change, message):
    gate, current = change(GATE.copy(), synthetic(0.68, 1.46, 6.8e-7))
    with pytest.raises(extract.ExtractionError, match=message):
        extract.extract(gate, current, PHI_T)


def test_falling_current_has_no_plateau():
    with pytest.raises(extract.ExtractionError, match="never rises above zero"):
        extract.extract(GATE, np.exp(-GATE), PHI_T)


# bias and levels by hand

def test_gate_voltage_by_hand():
    assert extract.gate_voltage(3.0, 0.68, 1.46, PHI_T) == pytest.approx(0.68, abs=1e-12)

    # i_f = 0.01: sqrt(1.01) - 2 + ln(sqrt(1.01) - 1) = -0.995012 - 5.300804
    assert extract.gate_voltage(0.01, 0.68, 1.46, PHI_T) == pytest.approx(0.68 - 6.295816 * 1.46 * PHI_T, abs=1e-6)


def test_measured_levels_by_hand():
    specific_current = 6.8e-7

    # at V_P = V_S the forward level is 3; 20 mV on the drain leaves q + ln q = 1 - 0.02/phi_t
    forward, reverse = extract.measured_levels(3.0 * specific_current, 1.8, 0.68, 1.46, specific_current, PHI_T)
    assert forward == pytest.approx(3.0, rel=1e-9) and reverse < 1e-20
    q = 0.5
    for _ in range(50):
        q = q - (q + math.log(q) - 1.0 + 0.02 / PHI_T) / (1.0 + 1.0 / q)
    linear = specific_current * (3.0 - q * (q + 2.0))
    forward, reverse = extract.measured_levels(linear, 0.02, 0.68, 1.46, specific_current, PHI_T)
    assert forward == pytest.approx(3.0, rel=1e-9)
    assert reverse == pytest.approx(q * (q + 2.0), rel=1e-9)


@pytest.mark.parametrize("current, drain", [(0.0, 1.8), (-1e-9, 1.8), (1e-9, 0.0)])
def test_measured_levels_refuse_bad_input(current, drain):
    with pytest.raises(extract.ExtractionError):
        extract.measured_levels(current, drain, 0.68, 1.46, 6.8e-7, PHI_T)


def test_threshold_shift_by_hand():
    # a current e^-1 times the nominal is a shift of n phi_t, with the sign of delvto
    assert extract.threshold_shift([math.exp(-1.0)], 1.0, 1.5, PHI_T, 1)[0] == pytest.approx(1.5 * PHI_T, rel=1e-12)
    assert extract.threshold_shift([math.exp(-1.0)], 1.0, 1.5, PHI_T, -1)[0] == pytest.approx(-1.5 * PHI_T, rel=1e-12)
    with pytest.raises(extract.ExtractionError):
        extract.threshold_shift([0.0], 1.0, 1.5, PHI_T)


# oxide from the pruned models

@pytest.fixture(scope="module")
def nominal_models(tmp_path_factory):
    return kit.write_models(tmp_path_factory.mktemp("models"))["nominal"]


def test_oxide_read_from_the_models(nominal_models):
    assert extract.oxide(nominal_models, "sky130_fd_pr__nfet_01v8", 0.65, 0.15) == (4.148e-9, 3.9)
    assert extract.oxide(nominal_models, "sky130_fd_pr__pfet_01v8", 1.0, 0.15) == (4.23e-9, 3.9)

    # eq. 4b by hand: 3.9 * 8.8542e-12 / 4.148e-9 = 8.3247e-3 F/m^2, then n C'ox phi_t / q
    cox = float(acm.oxide_capacitance(4.148e-9, 3.9))
    assert cox == pytest.approx(8.3247e-3, rel=1e-4)
    assert float(acm.n_star(1.459, cox, PHI_T)) == pytest.approx(1.459 * 8.3247e-3 * 0.0256926 / 1.602177e-19, rel=1e-4)


def test_geometry_outside_every_bin_fails(nominal_models):
    with pytest.raises(extract.ExtractionError, match="no model bin"):
        extract.oxide(nominal_models, "sky130_fd_pr__nfet_01v8", 0.30, 0.15)
    with pytest.raises(extract.ExtractionError, match="defined 0 times"):
        extract.oxide(nominal_models, "nokit_nfet", 0.65, 0.15)


def test_garbled_model_file_fails():
    garbled = CASES / "device_models_garbled.spice"
    with pytest.raises(extract.ExtractionError, match="disagree on toxe"):
        extract.oxide(garbled, "nokit_nfet", 1.0, 1.0)
    with pytest.raises(extract.ExtractionError, match="not a number"):
        extract.oxide(garbled, "nokit_nfet", 5.0, 1.0)
    with pytest.raises(extract.ExtractionError, match="has no toxe"):
        extract.oxide(garbled, "nokit_nfet", 5.0, 5.0)
