# ------------------------------------------------------------------
# test_logic.py  function strings, senses and side states
# ------------------------------------------------------------------
import pytest

from prelay.logic import (Function, LogicError, drive, enable_states, side_states, state_name,
                          timing_sense)


def table(function, pins):
    return [function(dict(zip(pins, (a, b)))) for a in (0, 1) for b in (0, 1)]


def test_liberty_operators():
    assert table(Function("!(A&B)"), "AB") == [1, 1, 1, 0]
    assert table(Function("(A B)'"), "AB") == [1, 1, 1, 0]
    assert table(Function("A|B"), "AB") == [0, 1, 1, 1]
    assert table(Function("A+B"), "AB") == [0, 1, 1, 1]
    assert table(Function("A^B"), "AB") == [0, 1, 1, 0]
    assert table(Function("A*!B"), "AB") == [0, 0, 1, 0]


def test_garbled_function_fails():
    for text in ("!(A&B", "A&", "A$B", ""):
        with pytest.raises(LogicError):
            Function(text)


def test_senses():
    assert timing_sense(Function("!A"), "A", ["A"]) == "negative_unate"
    assert timing_sense(Function("A"), "A", ["A"]) == "positive_unate"
    assert timing_sense(Function("A^B"), "A", ["A", "B"]) == "non_unate"


def test_nand_side_state_is_the_other_input_high():
    assert side_states(Function("!(A&B)"), "A", ["A", "B"]) == [{"B": 1}]
    assert side_states(Function("!(A|B)"), "B", ["A", "B"]) == [{"A": 0}]


def test_input_that_never_matters_fails():
    with pytest.raises(LogicError):
        side_states(Function("A|!A"), "A", ["A"])


def test_state_name():
    assert state_name({"B": 1, "A": 0}) == "!A&B"
    assert state_name({}) == "-"


# ---- three-state outputs ------------------------------------------------

EBUFN = Function("A")
RELEASE = Function("TE_B")


def test_released_output_has_no_level():
    assert drive(EBUFN, RELEASE, {"A": 1, "TE_B": 1}) is None
    assert drive(EBUFN, RELEASE, {"A": 1, "TE_B": 0}) == 1
    assert drive(EBUFN, None, {"A": 0, "TE_B": 1}) == 0


def test_data_arc_side_state_keeps_the_driver_on():
    assert side_states(EBUFN, "A", ["A", "TE_B"], RELEASE) == [{"TE_B": 0}]
    assert timing_sense(EBUFN, "A", ["A", "TE_B"], RELEASE) == "positive_unate"


def test_enable_states_give_driven_level_and_enabling_level():
    assert enable_states(EBUFN, RELEASE, "TE_B", ["A", "TE_B"]) == [
        ({"A": 0}, 0, 0), ({"A": 1}, 1, 0)]
    active_high = Function("!TE")
    assert enable_states(Function("!A"), active_high, "TE", ["A", "TE"]) == [
        ({"A": 0}, 1, 1), ({"A": 1}, 0, 1)]
