# ------------------------------------------------------------------
# test_logic.py  function strings, senses and side states
# ------------------------------------------------------------------
import pytest

from prelay.logic import Function, LogicError, side_states, state_name, timing_sense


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
