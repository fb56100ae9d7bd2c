import itertools
import math

import numpy as np
import pandas as pd
import pytest

from odspreadbench.methods import propagation

DEVICES = ("xa", "xb", "xc")


def truth(z):
    # a cubic in the first device, a quadratic in the second, linear in the third, and one cross term
    return (math.log(0.05) + 0.05 * z[:, 0] + 0.004 * z[:, 0] ** 2 - 0.003 * z[:, 0] ** 3 + 0.02 * z[:, 1] - 0.002 * z[:, 1] ** 2
            - 0.01 * z[:, 2] + 0.006 * z[:, 0] * z[:, 1])


def rows_of(function, offset=0.0, quantity="delay"):
    rows = []
    for moved in [{}] + [{device: z} for device in DEVICES for z in propagation.SOLO] + [
            {first: a, second: b} for first, second in itertools.combinations(DEVICES, 2) for a, b in propagation.PAIRS]:
        z = np.array([[moved.get(device, 0.0) for device in DEVICES]])
        rows.append({"moved": moved, "edge": "fall", "input_edge": "rise", quantity: float(np.exp(function(z))[0]) - offset})
    return rows


def test_cubic_with_pairs_recovers_a_cubic_with_a_cross_term():
    found = propagation.models(rows_of(truth), DEVICES, "delay", 0.0)
    centre, solo, cross = found["cubic with pairs"]
    assert centre == pytest.approx(math.log(0.05), rel=1e-12)
    assert solo[0] == pytest.approx([0.05, 0.004, -0.003], abs=1e-9)
    assert solo[1] == pytest.approx([0.02, -0.002, 0.0], abs=1e-9)
    assert cross == pytest.approx({(0, 1): 0.006, (0, 2): 0.0, (1, 2): 0.0}, abs=1e-9)
    z = np.random.default_rng(1).standard_normal((50, 3))
    assert propagation.variant_values(centre, solo, cross, z) == pytest.approx(truth(z), abs=1e-9)


def test_quadratic_keeps_the_project_rule_and_no_pairs():
    centre, solo, cross = propagation.models(rows_of(truth), DEVICES, "delay", 0.0)["quadratic"]
    assert cross == {}

    # through z = +-1 only, the cubic's odd part lands in the linear term: 0.05 - 0.003
    assert solo[0] == pytest.approx([0.047, 0.004], abs=1e-9)


def test_offset_counts_the_delay_from_the_ramp_start():
    found = propagation.models(rows_of(truth, offset=0.01), DEVICES, "delay", 0.01)
    assert found["cubic with pairs"][0] == pytest.approx(math.log(0.05), rel=1e-12)


def test_pair_term_by_hand_in_either_sign():
    for term in (0.01, -0.01):
        first, second = {0.0: 0.0, 1.0: 0.1, -1.0: -0.1}, {0.0: 0.0, 1.0: 0.2, -1.0: -0.2}
        pairs = {(a, b): first[a] + second[b] + term * a * b for a, b in propagation.PAIRS}
        assert propagation.pair_term(0.0, first, second, pairs) == pytest.approx(term, abs=1e-15)


def test_pair_term_needs_all_four_runs():
    first = second = {0.0: 0.0, 1.0: 0.1, -1.0: -0.1}
    with pytest.raises(propagation.PropagationError, match="pair runs"):
        propagation.pair_term(0.0, first, second, {(1.0, 1.0): 0.2})


def test_missing_solo_run_fails():
    rows = [row for row in rows_of(truth) if row["moved"] != {"xa": 3.0}]
    with pytest.raises(propagation.PropagationError, match=r"no run at z = \+3"):
        propagation.models(rows, DEVICES, "delay", 0.0)


def test_crossing_before_the_ramp_start_fails():
    with pytest.raises(propagation.PropagationError, match="no positive time"):
        propagation.models(rows_of(truth, offset=0.06), DEVICES, "delay", 0.0)


def test_compare_is_exact_for_the_true_function_and_sees_a_missing_cubic():
    z = np.random.default_rng(2).standard_normal((200, 3))
    sample = np.exp(truth(z))
    table = propagation.compare(sample, z, propagation.models(rows_of(truth), DEVICES, "delay", 0.0), 0.0).set_index(["variant", "sigma_type"])
    assert table.loc[("cubic with pairs", "early"), "error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert table.loc[("cubic with pairs", "late"), "error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert abs(table.loc[("quadratic", "late"), "error_pct"]) > 1.0
    low, high = table.loc[("quadratic", "late"), ["low_pct", "high_pct"]]
    assert low <= table.loc[("quadratic", "late"), "error_pct"] <= high


@pytest.mark.parametrize("text, message", [("a,b,c,d", "CELL,RELATED"), ("c,A,up,0.1,0.01", "edge 'up'"), ("c,A,fall,x,0.01", "not a number"),
                                           ("c,A,fall,0.1,-0.01", "positive slew and load")])
def test_garbled_point_fails(text, message):
    with pytest.raises(propagation.PropagationError, match=message):
        propagation.Where.parse(text)


def test_point_reads():
    assert propagation.Where.parse("c, A, fall, 0.0531329, 0.00356533") == propagation.Where("c", "A", "fall", 0.0531329, 0.00356533)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_larger_magnitude_and_the_closest_variant_in_either_order(order):
    rows = []
    errors = {"quadratic": (3.0, -5.0), "cubic": (-2.0, 1.0), "quadratic with pairs": (2.0, 2.0), "cubic with pairs": (-4.0, 0.5)}
    for name, pair in errors.items():
        for kind, error in zip(("early", "late")[::order], pair[::order]):
            rows.append({"variant": name, "sigma_type": kind, "plain": 0.01, "surrogate": 0.01, "error_pct": error, "low_pct": 0.0, "high_pct": 0.0,
                         "cell": "c", "related": "A", "when": "", "edge": "fall", "slew": 0.1, "load": 0.01, "quantity": "delay"})
    found = propagation.worst(pd.DataFrame(rows)).iloc[0]
    assert (found.quadratic, found.cubic, found.quadratic_with_pairs, found.cubic_with_pairs) == (-5.0, -2.0, 2.0, -4.0)
    assert found.closest == "cubic"


def test_equal_magnitudes_name_the_simpler_variant():
    rows = [{"variant": name, "sigma_type": kind, "plain": 0.01, "surrogate": 0.01, "error_pct": 1.0, "low_pct": 0.0, "high_pct": 0.0,
             "cell": "c", "related": "A", "when": "", "edge": "fall", "slew": 0.1, "load": 0.01, "quantity": "delay"}
            for name in reversed(propagation.VARIANTS) for kind in ("early", "late")]
    assert propagation.worst(pd.DataFrame(rows)).iloc[0].closest == "quadratic"
