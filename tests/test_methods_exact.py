import math

import numpy as np
import pandas as pd
import pytest

from odspreadbench import stats
from odspreadbench.methods import control, surrogate
from odspreadbench.methods.surrogate import Surrogate

KEY = {"related": "A", "when": "", "edge": "fall", "slew": 0.1, "load": 0.01, "quantity": "delay", "nominal": 0.05}


def model(linear, quadratic, centre=math.log(0.05), offset=0.0):
    linear = np.atleast_2d(np.asarray(linear, dtype=float))
    quadratic = np.atleast_2d(np.asarray(quadratic, dtype=float))
    keys = pd.DataFrame([KEY] * len(linear))
    devices = tuple(f"x{index}" for index in range(linear.shape[1]))
    return Surrogate(keys, devices, np.full(len(linear), centre), linear, quadratic, np.full(len(linear), offset))


# closed form against hand figures

def test_lognormal_surrogate_by_hand():
    # log-linear in one device: exactly lognormal, median 50 ps, early 50 (1 - exp(-0.1 s)) and late 50 (exp(0.1 s) - 1)
    exact = control.exact_spreads(model([0.1, 0.0], [0.0, 0.0]), [2.0, 1.0]).iloc[0]
    assert exact["median"] == pytest.approx(0.05, rel=1e-12)
    assert exact.early == pytest.approx(0.05 * (1 - math.exp(-0.2)), rel=1e-9)
    assert exact.late == pytest.approx(0.05 * (math.exp(0.2) - 1), rel=1e-9)
    assert exact["skew"] == pytest.approx((math.exp(0.04) + 2) * math.sqrt(math.expm1(0.04)), rel=1e-9)


def test_tiny_spread_keeps_its_skew():
    # a sigma of 1e-4 in the log: skew 3e-4 by hand, where a difference of raw moments would lose every digit
    exact = control.exact_spreads(model([1e-4], [0.0]), [1.0]).iloc[0]
    assert exact["std"] == pytest.approx(0.05 * math.sqrt(math.expm1(1e-8)) * math.exp(0.5e-8), rel=1e-9)
    assert exact["skew"] == pytest.approx((math.exp(1e-8) + 2) * math.sqrt(math.expm1(1e-8)), rel=1e-6)


def test_delay_offset_moves_the_mean_only():
    plain = control.exact_spreads(model([0.05, 0.02], [0.004, -0.001]), [1.2, 0.9]).iloc[0]
    shifted = control.exact_spreads(model([0.05, 0.02], [0.004, -0.001], offset=0.01), [1.2, 0.9]).iloc[0]
    assert shifted["mean"] == pytest.approx(plain["mean"] - 0.01, rel=1e-12)
    assert (shifted["std"], shifted["skew"], shifted.early, shifted.late) == pytest.approx((plain["std"], plain["skew"], plain.early, plain.late), rel=1e-12)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_curvature_sets_the_longer_side_in_either_sense(sign):
    exact = control.exact_spreads(model([0.05], [sign * 0.01]), [1.0]).iloc[0]
    assert (exact.late > exact.early) == (sign > 0)
    assert abs(exact.late / exact.early - 1) > 0.02


# closed form against a second calculation

def test_closed_form_against_two_million_draws():
    linear = [[0.06, 0.03, -0.02], [0.2, -0.1, 0.05], [-0.04, 0.01, 0.0]]
    quadratic = [[0.003, 0.001, 0.0], [0.02, -0.01, 0.005], [-0.002, 0.0, 0.001]]
    scales = np.array([1.27, 1.0, 0.9])
    fitted = model(linear, quadratic, offset=0.01)
    exact = control.exact_spreads(fitted, scales)
    values = fitted.values(surrogate.normal_draws(scales, count=2_000_000, seed=3))
    for row in range(3):
        drawn = stats.fit_spread(values[row])
        early_error, late_error = surrogate.batch_errors(values[row])

        # four batch standard errors, about 0.4 % here, against a factor of 2 or a swapped side
        assert abs(exact.early.iloc[row] - drawn.early) < 4 * early_error, (row, exact.early.iloc[row], drawn.early, early_error)
        assert abs(exact.late.iloc[row] - drawn.late) < 4 * late_error, (row, exact.late.iloc[row], drawn.late, late_error)
        assert exact["mean"].iloc[row] == pytest.approx(drawn.mean, rel=1e-3)


def test_closed_form_inside_the_draw_error_of_the_former_hundred_thousand():
    fitted = model([[0.05, 0.02], [0.002, 0.0]], [[0.002, 0.0], [0.0, 0.0]])
    scales = [1.1, 1.0]
    exact = control.exact_spreads(fitted, scales)
    drawn = surrogate.spreads(fitted, surrogate.normal_draws(scales))
    for kind in ("early", "late"):
        difference = (exact[kind] - drawn[kind]).abs()
        assert (difference < 3 * drawn[f"{kind}_error"]).all(), (kind, difference.tolist(), drawn[f"{kind}_error"].tolist())
        assert (exact[f"{kind}_error"] == 0.0).all()


# limit of the quadratic term

@pytest.mark.parametrize("quadratic, reaches", [(1 / 6 - 1e-9, False), (1 / 6 + 1e-9, True)])
def test_quadratic_term_just_inside_and_just_past_the_third_moment(quadratic, reaches):
    fitted = model([0.0, 0.0], [quadratic, 0.0])
    if reaches:
        with pytest.raises(control.ControlError, match="x0 .* without a third moment"):
            control.exact_spreads(fitted, [1.0, 1.0])
    else:
        assert control.exact_spreads(fitted, [1.0, 1.0]).iloc[0].late > 0


def test_skew_beyond_the_estimator_fails():
    # a linear term beside a quadratic near its limit drives the third moment past a float
    with pytest.raises(control.ControlError, match="beyond the estimator's reach"):
        control.exact_spreads(model([0.01, 0.0], [1 / 6 - 1e-9, 0.0]), [1.0, 1.0])


@pytest.mark.parametrize("scales, message", [([1.0], "1 scales for 2 devices"), ([1.0, 0.0], "positive finite"), ([1.0, math.nan], "positive finite")])
def test_bad_scales_fail(scales, message):
    with pytest.raises((control.ControlError, surrogate.SurrogateError), match=message):
        control.exact_spreads(model([0.01, 0.02], [0.0, 0.0]), scales)


def test_surrogate_without_spread_fails():
    with pytest.raises(control.ControlError, match="has no spread"):
        control.exact_spreads(model([0.0, 0.0], [0.0, 0.0]), [1.0, 1.0])


# half-width parts

def test_residual_part_leaves_the_exact_value_error_out():
    rng = np.random.default_rng(11)
    sample = np.exp(rng.normal(-3.0, 0.1, 200))
    near = sample * (1 + 0.002 * rng.standard_normal(200))
    exact = stats.fit_spread(sample)
    free = control.correct(sample, near, exact.early, exact.late)
    assert free.early_residual_interval == free.early_interval and free.late_residual_interval == free.late_interval

    # an exact value with 2 % draw error widens the interval but not its residual part
    noisy = control.correct(sample, near, exact.early, exact.late, exact_errors=(0.02 * exact.early, 0.02 * exact.late))
    assert noisy.early_residual_interval == free.early_residual_interval
    assert noisy.early_half > 5 * noisy.early_residual_half
    assert noisy.early_half == pytest.approx(1.96 * 0.02, rel=0.15)
