import itertools

import numpy as np
import pytest

from odspreadbench.arcs import Arc, SideState, arcs, parse, reference_state, slowest, timing_groups, variables

A21OI = "!((A1 & A2) | B1)"
MUX = "(A0 & !S) | (A1 & S)"


def truth_table(function, pins):
    evaluate = parse(function)
    return [evaluate(dict(zip(pins, bits))) for bits in itertools.product((0, 1), repeat=len(pins))]


def by_related(function, inputs):
    return {arc.related: arc for arc in arcs(function, "Y", inputs)}


# arc enumeration

def test_inverter():
    (arc,) = arcs("(!A)", "Y", ["A"])
    assert (arc.output, arc.related, arc.sense) == ("Y", "A", "negative_unate")
    assert len(arc.states) == 1
    assert arc.states[0].values == {}
    assert arc.states[0].when() == ""


def test_nand3():
    found = arcs("!(A & B & C)", "Y", ["A", "B", "C"])
    assert [arc.related for arc in found] == ["A", "B", "C"]
    for arc in found:
        assert arc.sense == "negative_unate"
        (state,) = arc.states
        assert state.values == {pin: 1 for pin in "ABC" if pin != arc.related}
        assert state.sense == "negative_unate"
    assert found[1].states[0].when() == "A&C"


def test_nor2():
    found = by_related("!(A | B)", ["A", "B"])
    assert found["A"].states[0].values == {"B": 0}
    assert found["B"].states[0].values == {"A": 0}
    assert found["A"].states[0].when() == "!B"
    assert all(arc.sense == "negative_unate" for arc in found.values())


def test_a21oi():
    found = by_related(A21OI, ["A1", "A2", "B1"])
    assert [s.values for s in found["B1"].states] == [
        {"A1": 0, "A2": 0},
        {"A1": 0, "A2": 1},
        {"A1": 1, "A2": 0},
    ]
    assert [s.when() for s in found["B1"].states] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    (state,) = found["A1"].states
    assert state.values == {"A2": 1, "B1": 0}
    assert list(state.values) == ["A2", "B1"]
    assert found["A1"].sense == "negative_unate"


def test_mux_select_is_non_unate():
    found = by_related(MUX, ["A0", "A1", "S"])
    select = found["S"]
    assert select.sense == "non_unate"
    assert [(s.values, s.sense) for s in select.states] == [
        ({"A0": 0, "A1": 1}, "positive_unate"),
        ({"A0": 1, "A1": 0}, "negative_unate"),
    ]
    assert found["A0"].sense == "positive_unate"
    assert found["A1"].sense == "positive_unate"
    assert [s.when() for s in found["A0"].states] == ["!A1&!S", "A1&!S"]


def test_mux_select_carries_a_timing_group_for_each_sense():
    found = by_related(MUX, ["A0", "A1", "S"])
    positive, negative = timing_groups(found["S"])
    assert (positive.sense, [s.when() for s in positive.states]) == ("positive_unate", ["!A0&A1"])
    assert (negative.sense, [s.when() for s in negative.states]) == ("negative_unate", ["A0&!A1"])
    # a unate arc is its own group
    assert timing_groups(found["A0"]) == [found["A0"]]


def test_non_unate_arc_without_one_sense_fails():
    state = SideState("S", {"A0": 0, "A1": 1}, "positive_unate")
    with pytest.raises(ValueError, match="no negative_unate side state"):
        timing_groups(Arc("X", "S", "non_unate", (state,)))


def test_arcs_follow_input_order():
    assert [arc.related for arc in arcs(MUX, "Z", ["S", "A1", "A0"])] == ["S", "A1", "A0"]


def test_unused_input_gives_no_arc():
    found = arcs("!(A & B)", "Y", ["A", "B", "C"])
    assert [arc.related for arc in found] == ["A", "B"]
    assert found[0].states[0].values == {"B": 1}


def test_pin_missing_from_inputs():
    with pytest.raises(ValueError):
        arcs("!(A & B)", "Y", ["A"])


def test_redundant_pin_gives_no_arc():
    assert [arc.related for arc in arcs("A | (A & B)", "Y", ["A", "B"])] == ["A"]


@pytest.mark.parametrize(
    "sense, input_edge, expected",
    [
        ("positive_unate", "rise", "rise"),
        ("positive_unate", "fall", "fall"),
        ("negative_unate", "rise", "fall"),
        ("negative_unate", "fall", "rise"),
    ],
)
def test_output_edge(sense, input_edge, expected):
    assert SideState("A", {}, sense).output_edge(input_edge) == expected


def test_output_edge_rejects_unknown_edge():
    with pytest.raises(ValueError):
        SideState("A", {}, "positive_unate").output_edge("high")


# parsing

@pytest.mark.parametrize(
    "spelling, plain",
    [
        ("A'", "!A"),
        ("(A & B)'", "!(A & B)"),
        ("A * B", "A & B"),
        ("A B", "A & B"),
        ("A B C", "A & B & C"),
        ("(A)(B)", "A & B"),
        ("A + B", "A | B"),
        ("A ^ B", "(A & !B) | (!A & B)"),
        ("A1 A2 + B1", "(A1 & A2) | B1"),
        ("A0 S' + A1 S", MUX),
        ("!!A", "A"),
        ("A & 1", "A"),
        ("A | 0", "A"),
        ("A | 1 & B'", "A | !B"),
    ],
)
def test_spellings_agree(spelling, plain):
    pins = sorted(set(variables(spelling)) | set(variables(plain)))
    assert truth_table(spelling, pins) == truth_table(plain, pins)


def test_precedence():
    pins = ["A", "B", "C"]
    assert truth_table("A | B & C", pins) == truth_table("A | (B & C)", pins)
    assert truth_table("A & B ^ C", pins) == truth_table("A & (B ^ C)", pins)
    assert truth_table("!A & B", pins) == truth_table("(!A) & B", pins)


def test_variables_in_order_of_appearance():
    assert variables(MUX) == ["A0", "S", "A1"]
    assert variables("!((A1 & A2) | B1)") == ["A1", "A2", "B1"]
    assert variables("1") == []


@pytest.mark.parametrize(
    "garbled",
    ["(A & B", "A & B)", "", "   ", "A & & B", "A &", "| A", "!", "A $ B", "A - B", "A & 2", "'A", "()"],
)
def test_garbled_functions(garbled):
    with pytest.raises(ValueError):
        parse(garbled)


def test_unknown_pin_at_evaluation():
    evaluate = parse("A & B")
    with pytest.raises(ValueError):
        evaluate({"A": 1})
    with pytest.raises(ValueError):
        evaluate({"A": 1, "B": 2})


# slowest side state

def test_slowest_picks_per_entry():
    x = np.array([[1.0, 4.0], [2.0, 2.0]])
    y = np.array([[3.0, 1.0], [1.0, 5.0]])
    assert slowest({"X": x, "Y": y}).tolist() == [["Y", "X"], ["X", "Y"]]
    assert slowest({"X": y, "Y": x}).tolist() == [["X", "Y"], ["Y", "X"]]


def test_slowest_result_shape_and_type():
    result = slowest({"A": np.zeros((2, 3)), "B": np.ones((2, 3))})
    assert result.shape == (2, 3)
    assert result.dtype == object
    assert slowest({"": np.array(1.0)}).shape == ()


def test_slowest_tie_keeps_first_key():
    tie = np.array([2.0, 2.0])
    assert slowest({"B&C": tie, "!B&C": tie, "A": tie}).tolist() == ["!B&C", "!B&C"]


@pytest.mark.parametrize(
    "delays",
    [
        {},
        {"X": np.zeros(3), "Y": np.zeros(4)},
        {"X": np.zeros((2, 2)), "Y": np.zeros(4)},
        {"X": np.array([1.0, np.nan]), "Y": np.zeros(2)},
        {"X": np.array([1.0, np.inf]), "Y": np.zeros(2)},
    ],
)
def test_slowest_rejects(delays):
    with pytest.raises(ValueError):
        slowest(delays)


# reference state of a group without when

@pytest.mark.parametrize("first, second, chosen", [(0.0101, 0.0100, "!A1&!A2"), (0.0100, 0.0101, "A1&!A2")])
def test_reference_state_takes_the_largest_sum_in_both_orders(first, second, chosen):
    # the other state is the slower at three entries of four, but by less than the one entry where it is faster
    base = np.array([[0.010, 0.020], [0.030, 0.040]])
    x = base.copy()
    x[0, 0] += 0.001
    y = base + 0.0002
    assert reference_state({"!A1&!A2": x, "A1&!A2": y}) == "!A1&!A2"
    assert reference_state({"!A1&!A2": y, "A1&!A2": x}) == "A1&!A2"
    assert reference_state({"!A1&!A2": np.array([first]), "A1&!A2": np.array([second])}) == chosen


def test_reference_state_tie_keeps_the_key_that_sorts_first():
    tie = np.array([[0.01, 0.02]])
    assert reference_state({"B&C": tie, "!B&C": tie}) == "!B&C"


def test_reference_state_does_not_turn_on_a_tie_at_one_entry():
    # a sub-picosecond change at one entry, which moves the slowest state at that entry, leaves the choice
    x = np.array([[0.0100, 0.0500], [0.0800, 0.1200]])
    y = np.array([[0.0101, 0.0300], [0.0500, 0.0900]])
    assert slowest({"x": x, "y": y})[0, 0] == "y"
    assert reference_state({"x": x, "y": y}) == "x"
    assert reference_state({"x": x, "y": y - np.array([[0.0002, 0, 0, 0]]).reshape(2, 2)}) == "x"


@pytest.mark.parametrize("delays", [{}, {"a": np.zeros((2, 2)), "b": np.zeros((2, 3))}, {"a": np.array([np.nan])}, {"a": np.zeros((0,))}])
def test_reference_state_rejects(delays):
    with pytest.raises(ValueError):
        reference_state(delays)
