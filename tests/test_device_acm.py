import math

import mpmath
import numpy as np
import pytest
import sympy as sp

from odspreadbench.device import acm

I_F, I_R = sp.symbols("i_f i_r", nonnegative=True)
BRACKET = sp.log((1 + I_F) / (1 + I_R)) / (I_F - I_R)
EXACT = sp.lambdify((I_F, I_R), BRACKET, "mpmath")

# eq. 4b by hand at 25 C: C'ox = 8.8541878e-12 * 3.9 / 4.148e-9 = 8.32481e-3 F/m^2,
# phi_t = 1.380649e-23 * 298.15 / 1.602177e-19 = 25.6926 mV,
# N* = 1.3 * 8.32481e-3 * 25.6926e-3 / 1.602177e-19 = 1.73546e15 m^-2
N_STAR = 1.73546e15
N_OI = 1.8e16


def exact_bracket(forward, reverse):
    with mpmath.workdps(50):
        if forward == reverse:
            return 1.0 / (1.0 + forward)
        return float(EXACT(mpmath.mpf(forward), mpmath.mpf(reverse)))


def exact_level(potential):
    with mpmath.workdps(50):
        charge = mpmath.lambertw(mpmath.exp(mpmath.mpf(potential) + 1)).real
        return float(charge * (charge + 2))


# reductions of eq. 4a
def test_weak_inversion_limit_is_eq_5a():
    assert sp.limit(sp.limit(BRACKET, I_R, 0), I_F, 0) == 1
    t = sp.symbols("t", positive=True)
    assert sp.limit(BRACKET.subs({I_F: 3 * t, I_R: t}), t, 0) == 1


def test_linear_limit_is_eq_5b():
    assert sp.simplify(sp.limit(BRACKET, I_R, I_F) - 1 / (1 + I_F)) == 0


def test_saturation_limit_is_eq_5c():
    assert sp.simplify(sp.limit(BRACKET, I_R, 0) - sp.log(1 + I_F) / I_F) == 0


def test_series_used_near_equal_levels():
    d = sp.symbols("d")
    series = sp.series(sp.log(1 + d) / d, d, 0, 4).removeO()
    assert sp.expand(series - (1 - d / 2 + d ** 2 / 3 - d ** 3 / 4)) == 0
    assert sp.simplify(BRACKET.subs(I_F, I_R + d * (1 + I_R)) - sp.log(1 + d) / d / (1 + I_R)) == 0


@pytest.mark.parametrize("forward, reverse", [(10.0, 3.0), (3.0, 10.0), (1e-3, 0.0), (1e4, 2.5), (1000.0, 999.9999999), (5.0, 5.0 * (1 + 1e-7)), (0.0, 0.0)])
def test_eq_4a_matches_sympy(forward, reverse):
    assert acm.relative_variance(forward, reverse, 1.0, 1.0, 1.0) == pytest.approx(exact_bracket(forward, reverse), rel=1e-13, abs=0)


def test_eq_4a_at_an_interior_point_by_hand():
    # ln((1 + 8)/(1 + 3)) / (8 - 3) = ln(9/4) / 5 = 0.162186, and N_oi / (W L N*^2) = 2e16 / (1e-12 * 1e28) = 2
    assert acm.relative_variance(8.0, 3.0, 1.0, 1.0, 1.0) == pytest.approx(0.162186, abs=5e-7)
    assert acm.relative_variance(8.0, 3.0, 1e-12, 2e16, 1e14) == pytest.approx(2 * 0.162186, abs=1e-6)


@pytest.mark.parametrize("level", [0.0, 1e-3, 1.0, 1e4])
def test_eq_5_forms_match_sympy(level):
    assert acm.relative_variance_weak(1.0, 1.0, 1.0) == 1.0
    assert acm.relative_variance_linear(level, 1.0, 1.0, 1.0) == pytest.approx(1 / (1 + level), rel=1e-14, abs=0)
    saturation = 1.0 if level == 0 else float(sp.log(1 + sp.Float(level, 40)) / sp.Float(level, 40))
    assert acm.relative_variance_saturation(level, 1.0, 1.0, 1.0) == pytest.approx(saturation, rel=1e-14, abs=0)
    assert acm.relative_variance_linear(level, 1.0, 1.0, 1.0) == pytest.approx(acm.relative_variance(level, level, 1.0, 1.0, 1.0), rel=1e-14, abs=0)
    assert acm.relative_variance_saturation(level, 1.0, 1.0, 1.0) == pytest.approx(acm.relative_variance(level, 0.0, 1.0, 1.0, 1.0), rel=1e-14, abs=0)


# switch to the series at a relative difference of 1e-6
@pytest.mark.parametrize("reverse", [0.0, 7.0, 2e3])
def test_eq_4a_continuous_across_series_switch(reverse):
    values = []
    for factor in (1 - 1e-9, 1 + 1e-9):
        forward = reverse + acm.SERIES_BELOW * factor * (1 + reverse)
        value = acm.relative_variance(forward, reverse, 1.0, 1.0, 1.0)
        assert value == pytest.approx(exact_bracket(forward, reverse), rel=1e-13, abs=0)
        assert acm.relative_variance(reverse, forward, 1.0, 1.0, 1.0) == pytest.approx(value, rel=1e-13, abs=0)
        values.append(value)
    assert values[0] == pytest.approx(values[1], rel=1e-9, abs=0)


@pytest.mark.parametrize("forward, reverse", [(10.0, 3.0), (0.2, 1e-4), (1e4, 1e3)])
def test_eq_4a_same_in_both_orders(forward, reverse):
    assert acm.relative_variance(forward, reverse, 1e-12, N_OI, N_STAR) == pytest.approx(acm.relative_variance(reverse, forward, 1e-12, N_OI, N_STAR), rel=1e-14, abs=0)


def test_eq_4a_vectorised():
    forward = np.array([1.0, 10.0, 100.0])
    values = acm.relative_variance(forward, 0.0, 1.0, 1.0, 1.0)
    assert values.shape == (3,)
    assert values == pytest.approx(np.log1p(forward) / forward, rel=1e-14, abs=0)


# unified current-charge relation
def test_level_and_potential_are_inverses():
    levels = np.logspace(-6, 6, 61)
    potentials = acm.potential_from_level(levels)
    assert np.max(np.abs(acm.level_from_potential(potentials) / levels - 1)) < 1e-10
    assert np.max(np.abs(acm.potential_from_level(acm.level_from_potential(potentials)) - potentials) / np.maximum(1, np.abs(potentials))) < 1e-10


def test_pinch_off_at_level_three():
    # sqrt(1 + 3) - 2 + ln(sqrt(1 + 3) - 1) = 2 - 2 + ln 1 = 0
    assert acm.potential_from_level(3.0) == 0.0
    assert acm.level_from_potential(0.0) == pytest.approx(3.0, rel=1e-15, abs=0)


def test_weak_inversion_limit():
    # q + ln q = v + 1 with q << 1 gives q = exp(v + 1), and i = q (q + 2) = 2 q,
    # so i = 2 exp(v + 1) with a relative error near exp(v + 1)/2
    potential = -20.0
    assert acm.level_from_potential(potential) == pytest.approx(2 * math.exp(potential + 1), rel=1e-8, abs=0)


def test_strong_inversion_point():
    # q = 1001 - ln q from q = 1001: 994.0912, 994.0982, 994.09816;
    # i = 994.09816 * 996.09816 = 990219, near v^2 = 1e6
    assert acm.level_from_potential(1000.0) == pytest.approx(990219.4, rel=1e-6, abs=0)
    assert acm.level_from_potential(1000.0) / 1000.0 ** 2 == pytest.approx(1.0, rel=0.01, abs=0)


def test_inverse_past_exponent_overflow():
    for potential in (acm.OMEGA_ABOVE - 1 - 1e-9, acm.OMEGA_ABOVE - 1 + 1e-9, 5e3):
        assert acm.level_from_potential(potential) == pytest.approx(exact_level(potential), rel=1e-13, abs=0)


# newton node form
def test_three_newton_steps_against_lambert_w():
    # measured worst relative error of the level over 1e-3..1e4: 3.0e-9 near i = 2.8
    levels = np.logspace(-3, 4, 200)
    potentials = acm.potential_from_level(levels)
    exact = acm.level_from_potential(potentials)
    error = np.abs(acm.level_newton(potentials, 3) / exact - 1)
    assert np.max(error) < 4e-9
    assert np.max(np.abs(acm.level_newton(potentials, 2) / exact - 1)) > 1e-5
    assert np.max(np.abs(acm.level_newton(potentials, 1) / exact - 1)) > 1e-3


def test_newton_at_twenty_points():
    levels = np.logspace(-3, 4, 20)
    potentials = acm.potential_from_level(levels)
    assert np.max(np.abs(acm.level_newton(potentials) / levels - 1)) < 4e-9


def test_newton_deep_weak_inversion_and_clamp():
    levels = np.logspace(-16, -3, 14)
    potentials = acm.potential_from_level(levels)
    assert np.max(np.abs(acm.level_newton(potentials) / levels - 1)) < 1e-13
    assert acm.level_newton(-50.0) == acm.level_newton(acm.CLAMP_LOW)
    assert acm.level_newton(-50.0) == pytest.approx(2 * math.exp(acm.CLAMP_LOW + 1), rel=1e-15, abs=0)
    assert acm.level_newton(2e4) == acm.level_newton(acm.CLAMP_HIGH)


def test_node_lines_one_node_per_step():
    lines = acm.newton_node_lines("xm1", "pot", steps=3)
    sources = [line.split()[0] for line in lines if line.startswith("b")]
    assert sources == ["bxm1_v", "bxm1_q0", "bxm1_q1", "bxm1_q2", "bxm1_q3", "bxm1_level"]
    assert sum(line.startswith("r") and line.endswith(" 0 1") for line in lines) == 6
    assert "v(pot)" in lines[0]
    assert acm.level_node("xm1") == "xm1_level"
    assert not any(".func" in line for line in lines)
    assert len(acm.newton_node_lines("xm1", "pot", steps=1)) == 8


@pytest.mark.parametrize("name, node, steps", [("xm 1", "pot", 3), ("xm1", "v(pot)", 3), ("xm1", "pot", 0), ("xm1", "pot", 2.0), ("xm1", "pot", True)])
def test_node_lines_refuse_garbled_input(name, node, steps):
    with pytest.raises(ValueError):
        acm.newton_node_lines(name, node, steps)


# eq. 1
def test_drain_current_by_hand():
    # i_f = 8 gives q = 2 and v = 2 - 1 + ln 2 = 1.693147, i_r = 3 gives v = 0; with phi_t = 25 mV,
    # V_S = 0, V_P = 1.693147 * 25 mV = 42.32868 mV = V_D, V_G = 0.4 + 1.3 * 42.32868 mV = 455.0273 mV,
    # I_D = 100 nA * (8 - 3) = 500 nA
    pinch_off = (1 + math.log(2)) * 0.025
    vg = 0.4 + 1.3 * pinch_off
    assert vg == pytest.approx(0.4550273, abs=1e-7)
    forward, reverse = acm.inversion_levels(vg, 0.0, pinch_off, 0.4, 1.3, 0.025)
    assert forward == pytest.approx(8.0, rel=1e-13, abs=0)
    assert reverse == pytest.approx(3.0, rel=1e-13, abs=0)
    assert acm.drain_current(vg, 0.0, pinch_off, 0.4, 1.3, 1e-7, 0.025) == pytest.approx(5e-7, rel=1e-13, abs=0)


def test_saturation_reverse_level_negligible():
    phi_t = acm.thermal_voltage(25.0)
    forward, reverse = acm.inversion_levels(1.8, 0.0, 1.8, 0.45, 1.3, phi_t)
    assert reverse / forward < 1e-12
    assert acm.drain_current(1.8, 0.0, 1.8, 0.45, 1.3, 1e-7, phi_t) == pytest.approx(1e-7 * forward, rel=1e-12, abs=0)


def test_no_current_at_equal_source_and_drain():
    assert acm.drain_current(1.2, 0.3, 0.3, 0.45, 1.3, 1e-7, 0.025) == 0.0


def test_source_and_drain_swap_changes_sign():
    forward = acm.drain_current(1.2, 0.1, 0.6, 0.45, 1.3, 1e-7, 0.025)
    assert forward > 0
    assert acm.drain_current(1.2, 0.6, 0.1, 0.45, 1.3, 1e-7, 0.025) == pytest.approx(-forward, rel=1e-14, abs=0)


# eq. 4b and 4c
def test_thermal_voltage_at_25_c():
    # 1.380649e-23 * 298.15 / 1.602176634e-19
    assert acm.thermal_voltage(25.0) == pytest.approx(0.0256926, rel=1e-6, abs=0)


def test_n_star_by_hand():
    cox = acm.oxide_capacitance(4.148e-9, 3.9)
    assert cox == pytest.approx(8.32481e-3, rel=1e-5, abs=0)
    assert acm.n_star(1.3, cox, acm.thermal_voltage(25.0)) == pytest.approx(N_STAR, rel=1e-5, abs=0)


def test_impurity_integral_uniform_and_linear():
    depth = 0.1e-6
    assert acm.impurity_integral(lambda y: 5e23, depth) == pytest.approx(5e23 * depth / 3, rel=1e-12, abs=0)

    # N0 y_d times the integral of u (1 - u)^2 from 0 to 1, which is 1/2 - 2/3 + 1/4 = 1/12
    assert acm.impurity_integral(lambda y: 5e23 * y / depth, depth) == pytest.approx(5e23 * depth / 12, rel=1e-12, abs=0)


# eq. 6
def test_eq_6_without_b_isq_is_eq_4a():
    for forward, reverse in ((10.0, 3.0), (1000.0, 1000.0), (0.01, 0.0)):
        assert acm.relative_variance_total(forward, reverse, 0.3e-12, N_OI, N_STAR, 0.0) == acm.relative_variance(forward, reverse, 0.3e-12, N_OI, N_STAR)


def test_eq_6_by_hand():
    # 1 um x 1 um at i_f = i_r = 1000, N_oi = 1.8e12 cm^-2 = 1.8e16 m^-2, B_ISQ = 0.89 %·um = 8.9e-9 m:
    # N_oi term 1.8e16 / (1e-12 * 1.73546e15^2) / 1001 = 5.97645e-3 / 1001 = 5.97048e-6,
    # B_ISQ term (8.9e-9)^2 / 1e-12 = 7.921e-5, sum 8.51805e-5 (sigma 0.9229 %)
    total = acm.relative_variance_total(1000.0, 1000.0, 1e-12, N_OI, N_STAR, 0.0089e-6)
    assert total == pytest.approx(8.51805e-5, rel=1e-5, abs=0)
    assert math.sqrt(total) == pytest.approx(0.009229, rel=1e-3, abs=0)


# garbled input
@pytest.mark.parametrize("arguments", [
    (10.0, 3.0, -1e-12, N_OI, N_STAR),
    (10.0, 3.0, 0.0, N_OI, N_STAR),
    (-2.0, 3.0, 1e-12, N_OI, N_STAR),
    (10.0, -1e-9, 1e-12, N_OI, N_STAR),
    (np.nan, 3.0, 1e-12, N_OI, N_STAR),
    (10.0, np.inf, 1e-12, N_OI, N_STAR),
    (10.0, 3.0, 1e-12, -N_OI, N_STAR),
    (10.0, 3.0, 1e-12, N_OI, 0.0),
    ("ten", 3.0, 1e-12, N_OI, N_STAR),
    (None, 3.0, 1e-12, N_OI, N_STAR),
])
def test_relative_variance_refuses_garbled_input(arguments):
    with pytest.raises(ValueError):
        acm.relative_variance(*arguments)


def test_other_functions_refuse_garbled_input():
    with pytest.raises(ValueError):
        acm.relative_variance_total(10.0, 3.0, 1e-12, N_OI, N_STAR, -1e-9)
    with pytest.raises(ValueError):
        acm.relative_variance_linear(-1.5, 1e-12, N_OI, N_STAR)
    with pytest.raises(ValueError):
        acm.relative_variance_weak(-1e-12, N_OI, N_STAR)
    with pytest.raises(ValueError):
        acm.potential_from_level(0.0)
    with pytest.raises(ValueError):
        acm.potential_from_level([1.0, -2.0])
    with pytest.raises(ValueError):
        acm.level_from_potential(np.nan)
    with pytest.raises(ValueError):
        acm.level_newton(np.inf)
    with pytest.raises(ValueError):
        acm.drain_current(1.2, 0.0, 0.1, 0.45, 0.0, 1e-7, 0.025)
    with pytest.raises(ValueError):
        acm.drain_current(1.2, 0.0, 0.1, 0.45, 1.3, -1e-7, 0.025)
    with pytest.raises(ValueError):
        acm.oxide_capacitance(-4.148e-9)
    with pytest.raises(ValueError):
        acm.thermal_voltage(-300.0)
    with pytest.raises(ValueError):
        acm.impurity_integral(lambda y: 5e23, 0.0)
    with pytest.raises(ValueError):
        acm.impurity_integral(lambda y: -5e23, 1e-7)
    with pytest.raises(ValueError):
        acm.impurity_integral(lambda y: np.nan, 1e-7)
    with pytest.raises(ValueError):
        acm.impurity_integral(5e23, 1e-7)
