import math

import numpy as np
import pandas as pd
import pytest

from odspreadbench.methods import choice

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
SCALE_PS = 1000.0


def table(function, column="early"):
    # every corner differs: value = slew + 10 load + 100 slew load
    rows = [{"related": "A", "when": "", "edge": "fall", "quantity": "delay", "slew": slew, "load": load, column: function(slew, load)}
            for slew in SLEWS for load in LOADS]
    return pd.DataFrame(rows)


def plane(slew, load):
    return 0.001 + slew + 10 * load + 100 * slew * load


def timing(delay=lambda slew, load: 0.05, when=""):
    return pd.DataFrame([{"related": "A", "when": when, "edge": "fall", "slew": slew, "load": load, "delay": delay(slew, load)}
                         for slew in SLEWS for load in LOADS])


NOMINAL = timing()


def test_grid_value_off_the_grid_in_both_axes_by_hand():
    # bilinear between 0.01 and 0.1 ns, 0.001 and 0.01 pF is exact for this plane
    found = choice.grid_value(table(plane), NOMINAL, "A", "fall", "delay", "early", 0.04, 0.004)
    assert found == pytest.approx(plane(0.04, 0.004), rel=1e-12)


def test_grid_value_in_the_last_interval_and_beyond():
    assert choice.grid_value(table(plane), NOMINAL, "A", "fall", "delay", "early", 0.7, 0.05) == pytest.approx(plane(0.7, 0.05), rel=1e-12)

    # past the grid the last interval is extended, as OpenSTA does
    assert choice.grid_value(table(plane), NOMINAL, "A", "fall", "delay", "early", 1.5, 0.2) == pytest.approx(plane(1.5, 0.2), rel=1e-12)


def test_grid_value_keeps_slew_and_load_apart():
    swapped = choice.grid_value(table(lambda slew, load: slew), NOMINAL, "A", "fall", "delay", "early", 0.5, 0.005)
    assert swapped == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("other, expected", [(0.045, 0.010), (0.048, 0.020)])
def test_grid_value_takes_the_reference_state_as_the_liberty_does(other, expected):
    # state B takes 0.05 ns at 0.01 and 0.1 ns and 0.04 ns at 1 ns, 0.42 ns summed over the nine entries; !B takes 0.045 ns
    # (0.405 ns summed) or 0.048 ns (0.432 ns) everywhere; the sum's larger state gives its own sigma, 10 or 20 ps, at 0.3 ns,
    # though B is the slower at the two nearer slews
    first = table(lambda slew, load: 0.010).assign(when="B")
    second = table(lambda slew, load: 0.020).assign(when="!B")
    nominal = pd.concat([timing(lambda slew, load: 0.05 if slew < 0.5 else 0.04, "B"), timing(lambda slew, load: other, "!B")], ignore_index=True)
    found = choice.grid_value(pd.concat([first, second], ignore_index=True), nominal, "A", "fall", "delay", "early", 0.3, 0.01)
    assert found == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("change, message", [("edge", "no delay table"), ("hole", "not a full grid"), ("column", "no column")])
def test_grid_value_refuses_a_missing_or_partial_table(change, message):
    frame = table(plane)
    column = "early"
    if change == "edge":
        frame["edge"] = "rise"
    elif change == "hole":
        frame = frame.iloc[1:]
    else:
        column = "late"
    with pytest.raises(choice.ChoiceError, match=message):
        choice.grid_value(frame, NOMINAL, "A", "fall", "delay", column, 0.04, 0.004)


def reference(points, sigma_type="early"):
    return pd.DataFrame([{"cell": "c", "related": "A", "when": "", "edge": "fall", "slew": slew, "load": load, "quantity": "delay",
                          "sigma_type": sigma_type, "reference": value, "bound_pct": 10.0, "bound_ps": 1.0} for slew, load, value in points])


def test_score_just_inside_and_just_past_the_bound():
    # 20 ps reference: 10 % is 2 ps; the plain column of method a is read for method a
    frame = table(lambda slew, load: 0.0219, "plain_early").assign(early=0.0221)
    scored = choice.score(reference([(0.04, 0.004, 0.020)]), {"a": {"c": frame}, "b": {"c": frame}}, {"c": NOMINAL}, SCALE_PS).set_index("method")
    assert scored.loc["a", "sigma"] == pytest.approx(0.0219) and bool(scored.loc["a", "passed"])
    assert scored.loc["b", "sigma"] == pytest.approx(0.0221) and not bool(scored.loc["b", "passed"])
    assert scored.loc["b", "error_pct"] == pytest.approx(10.5)


def test_score_floor_governs_below_ten_picoseconds():
    frame = table(lambda slew, load: 0.0059)
    scored = choice.score(reference([(0.04, 0.004, 0.005)]), {"b": {"c": frame}}, {"c": NOMINAL}, SCALE_PS)
    assert bool(scored.passed.iloc[0])


@pytest.mark.parametrize("change", ["nan", "zero", "column", "cell"])
def test_score_refuses_a_garbled_reference(change):
    frame = reference([(0.04, 0.004, 0.020)])
    tables = {"b": {"c": table(plane)}}
    if change == "nan":
        frame.loc[0, "reference"] = math.nan
    elif change == "zero":
        frame.loc[0, "reference"] = 0.0
    elif change == "column":
        frame = frame.drop(columns="bound_pct")
    else:
        tables = {"b": {"other": table(plane)}}
    with pytest.raises(choice.ChoiceError):
        choice.score(frame, tables, {"c": NOMINAL}, SCALE_PS)


def scored(method, errors, arcs):
    return pd.DataFrame([{"cell": "c", "related": arc, "when": "", "edge": "fall", "slew": 0.1, "load": 0.01, "quantity": "delay",
                          "sigma_type": "early", "method": method, "sigma": 0.0, "reference": 0.02, "error_pct": error, "error_ps": 0.0,
                          "passed": abs(error) <= 10} for error, arc in zip(errors, arcs)])


def test_an_arc_meets_the_bound_only_at_every_point():
    found = choice.summary(scored("b", [5.0, 12.0, 3.0], ["A", "A", "B"])).iloc[0]
    assert (found.arcs, found.met, found.outside) == (2, 1, 1)
    assert found.worst_error_pct == 12.0


@pytest.mark.parametrize("first, second", [("b", "c"), ("c", "b")])
def test_winner_takes_more_arcs_in_either_order(first, second):
    frames = {"b": scored("b", [5.0, 12.0], ["A", "B"]), "c": scored("c", [9.0, 9.5], ["A", "B"])}
    table = choice.summary(pd.concat([frames[first], frames[second]], ignore_index=True))
    assert choice.winner(table) == "c"


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_tie_goes_to_the_smaller_median_error_in_either_order(first, second):
    frames = {"a": scored("a", [2.0, -3.0], ["A", "B"]), "b": scored("b", [1.0, 1.5], ["A", "B"])}
    table = choice.summary(pd.concat([frames[first], frames[second]], ignore_index=True))
    assert choice.winner(table) == "b"


def test_worst_keeps_its_sign_in_either_order():
    for errors in ([3.0, -8.0], [-8.0, 3.0]):
        assert choice.summary(scored("b", errors, ["A", "B"])).iloc[0].worst_error_pct == -8.0


def test_pending_row_names_method_c_where_it_loses():
    table = choice.summary(pd.concat([scored("a", [2.0, 3.0], ["A", "B"]), scored("c", [25.0, 3.0], ["A", "B"])], ignore_index=True))
    chosen = choice.winner(table)
    rows = choice.pending_rows(table, chosen, "tt_025C_1v80")
    assert chosen == "a"
    assert list(rows) == ["spec:method-c:choice:tt_025C_1v80"]
    assert "1 of 2 arcs" in rows["spec:method-c:choice:tt_025C_1v80"] and "+25.0 %" in rows["spec:method-c:choice:tt_025C_1v80"]
    assert choice.pending_rows(table.assign(method=table.method.replace({"a": "x"})), "c", "tt_025C_1v80") == {}


def test_no_method_fails():
    with pytest.raises(choice.ChoiceError, match="no method"):
        choice.winner(pd.DataFrame(columns=["method", "met", "median_magnitude_pct"]))
