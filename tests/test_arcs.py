import itertools

import pytest

from ulv_netdelay.arcs import Arc, FunctionError, parse_function, sensitising_states, slowest

NAND3 = "(!A) | (!B) | (!C)"


@pytest.mark.parametrize("pairs", [[("low", 1.0), ("high", 2.0)], [("high", 2.0), ("low", 1.0)]])
def test_slowest_takes_larger_value(pairs):
    assert slowest(pairs) == ("high", 2.0)


def test_slowest_empty_raises():
    with pytest.raises(ValueError):
        slowest([])


def test_nand3_truth_table():
    function = parse_function(NAND3, ("A", "B", "C"))
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert function({"A": a, "B": b, "C": c}) == (not (a and b and c))


@pytest.mark.parametrize("text", ["(!A) | (!D)", "(!A) | (!B) % (!C)", "(!A) | (!B"])
def test_parse_function_rejects(text):
    with pytest.raises(FunctionError):
        parse_function(text, ("A", "B", "C"))


def sense(text, inputs, pin):
    return Arc(pin, sensitising_states(parse_function(text, inputs), inputs, pin)).sense


@pytest.mark.parametrize("text, inputs, pin, expected", [
    ("!A", ("A",), "A", "negative_unate"),
    ("(A)", ("A",), "A", "positive_unate"),
    ("(!A0&!S) | (!A1&S)", ("A0", "A1", "S"), "S", "non_unate"),
])
def test_sense(text, inputs, pin, expected):
    assert sense(text, inputs, pin) == expected


def test_nand3_pin_a_has_one_sensitising_state():
    inputs = ("A", "B", "C")
    states = sensitising_states(parse_function(NAND3, inputs), inputs, "A")
    assert [state.levels for state in states] == [(("B", 1), ("C", 1))]
    assert not states[0].positive


def test_slowest_takes_none_as_a_state():
    assert slowest([(None, 2.0), ("b", 1.0)]) == (None, 2.0)


def test_non_unate_select_gives_one_arc_of_each_sense():
    from ulv_netdelay.arcs import cell_arcs
    from ulv_netdelay.kit import CellView

    view = CellView("mux", ("A0", "A1", "S"), "Y", "(!A0&!S) | (!A1&S)", None, (), 1.0)
    select = [(arc.sense, arc.states[0].when()) for arc in cell_arcs(view) if arc.pin == "S"]
    assert select == [("positive_unate", "A0&!A1"), ("negative_unate", "!A0&A1")]


def test_three_state_buffer_arcs():
    from ulv_netdelay.arcs import cell_arcs, input_edge
    from ulv_netdelay.kit import CellView

    view = CellView("ebufn", ("A", "TE_B"), "Z", "(A)", "(TE_B)", (), 1.0)
    arcs = {(arc.pin, arc.kind): arc for arc in cell_arcs(view)}
    assert set(arcs) == {("A", "combinational"), ("TE_B", "three_state_enable"), ("TE_B", "three_state_disable")}

    data = arcs[("A", "combinational")]
    assert data.sense == "positive_unate" and [state.when() for state in data.states] == ["!TE_B"]

    enable = arcs[("TE_B", "three_state_enable")]
    assert enable.sense == "negative_unate"
    assert {state.when(): state.edges for state in enable.states} == {"!A": (("fall", "fall"),),
                                                                      "A": (("fall", "rise"),)}

    disable = arcs[("TE_B", "three_state_disable")]
    assert disable.sense == "positive_unate"
    # rise is the output leaving 0 for z
    assert {state.when(): input_edge(state, "rise") for state in disable.states} == {"!A": "rise", "A": None}


def test_enable_states_drive_the_opposite_level_first():
    from ulv_netdelay.arcs import cell_arcs
    from ulv_netdelay.kit import CellView

    view = CellView("ebufn", ("A", "TE_B"), "Z", "(A)", "(TE_B)", (), 1.0)
    enable = next(arc for arc in cell_arcs(view) if arc.kind == "three_state_enable")
    assert {state.when(): state.driving for state in enable.states} == {"!A": (("A", 1),), "A": (("A", 0),)}


@pytest.mark.parametrize("function", ["A | B", "B | A"])
def test_driving_state_changes_the_fewest_inputs(function):
    from ulv_netdelay.arcs import opposite_state, parse_function

    pins = ("A", "B", "EN")
    levels = {"A": 1, "B": 1}
    driving = opposite_state(parse_function(function, pins), parse_function("EN", pins), ["A", "B"], "EN", 0,
                             levels, True)
    assert driving == (("A", 0), ("B", 0))


def test_no_driving_state_raises():
    from ulv_netdelay.arcs import FunctionError, opposite_state, parse_function

    pins = ("A", "EN")
    with pytest.raises(FunctionError, match="no input state"):
        opposite_state(parse_function("A | !A", pins), parse_function("EN", pins), ["A"], "EN", 0, {"A": 1}, True)
