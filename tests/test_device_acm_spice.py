import numpy as np
import pytest

from odspreadbench import spice
from odspreadbench.device import acm

LEVELS = np.logspace(-3, 4, 20)
POTENTIALS = acm.potential_from_level(LEVELS)


def spice_levels(root, steps):
    text, names = acm.inverse_deck(POTENTIALS, steps)
    [values] = spice.run([spice.Job(f"acm inverse, {steps} steps", text, (), names)], root, workers=1, quiet=True)
    return np.array([values[name] for name in names])


def test_three_steps_in_ngspice_against_lambert_w(tmp_path):
    levels = spice_levels(tmp_path, 3)
    exact = acm.level_from_potential(POTENTIALS)

    # measured worst relative error 2.9e-9 near i = 2.6, the same as the python form
    assert np.max(np.abs(levels / exact - 1)) < 4e-9
    assert levels == pytest.approx(acm.level_newton(POTENTIALS, 3), rel=1e-12, abs=0)


def test_one_step_in_ngspice_is_clearly_worse(tmp_path):
    levels = spice_levels(tmp_path, 1)
    exact = acm.level_from_potential(POTENTIALS)
    assert np.max(np.abs(levels / exact - 1)) > 1e-3
    assert levels == pytest.approx(acm.level_newton(POTENTIALS, 1), rel=1e-12, abs=0)


def test_clamp_in_ngspice(tmp_path):
    text, names = acm.inverse_deck([-50.0, acm.CLAMP_LOW, 2e4], 3)
    [values] = spice.run([spice.Job("acm inverse clamp", text, (), names)], tmp_path, workers=1, quiet=True)
    assert values["level_0"] == values["level_1"]
    assert values["level_0"] == pytest.approx(acm.level_newton(acm.CLAMP_LOW), rel=1e-12, abs=0)
    assert values["level_2"] == pytest.approx(acm.level_newton(acm.CLAMP_HIGH), rel=1e-12, abs=0)
