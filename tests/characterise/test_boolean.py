import itertools

import pytest

import boolean
from boolean import FunctionError


def truth(text, names):
    tree = boolean.parse(text)
    return [boolean.evaluate(tree, dict(zip(names, bits))) for bits in itertools.product((0, 1), repeat=len(names))]


# parse and evaluate

@pytest.mark.parametrize("text, names, expected", [
    ("!A", ["A"], [True, False]),
    ("A'", ["A"], [True, False]),
    ("!(A&B)", ["A", "B"], [True, True, True, False]),
    ("(!A) | (!B)", ["A", "B"], [True, True, True, False]),
    ("A^B", ["A", "B"], [False, True, True, False]),
])
def test_truth_tables(text, names, expected):
    assert truth(text, names) == expected


def test_pins():
    assert boolean.pins(boolean.parse("(!A) | (!B)")) == {"A", "B"}
    assert boolean.pins(boolean.parse("A'")) == {"A"}


def test_xor_binds_tighter_than_and():
    names = ["A", "B", "C"]
    expected = [bool((a ^ b) & c) for a, b, c in itertools.product((0, 1), repeat=3)]
    assert truth("A^B&C", names) == expected


# sensitising side states

def test_nand2_sensitising():
    tree = boolean.parse("!(A&B)")
    assert boolean.sensitising(tree, "A", ["A", "B"]) == [({"B": 1}, "negative")]
    assert boolean.sensitising(tree, "B", ["A", "B"]) == [({"A": 1}, "negative")]
    assert boolean.timing_sense(["negative"]) == "negative_unate"


def test_xor_is_non_unate():
    found = boolean.sensitising(boolean.parse("A^B"), "A", ["A", "B"])
    assert found == [({"B": 0}, "positive"), ({"B": 1}, "negative")]
    assert boolean.timing_sense([sense for _, sense in found]) == "non_unate"


def test_buffer_is_positive_unate():
    found = boolean.sensitising(boolean.parse("!!A"), "A", ["A"])
    assert found == [({}, "positive")]
    assert boolean.timing_sense([sense for _, sense in found]) == "positive_unate"


# garbled functions

@pytest.mark.parametrize("text", ["A &", "A $ B", "(A", "A)", "", "&A"])
def test_garbled_function(text):
    with pytest.raises(FunctionError):
        boolean.parse(text)


def test_evaluate_needs_every_pin():
    with pytest.raises(FunctionError):
        boolean.evaluate(boolean.parse("!(A&B)"), {"A": 1})


# text for Verilog and Liberty conditions

def test_verilog_of_nand2():
    assert boolean.verilog(boolean.parse("!(A&B)")) == "~(A & B)"


def test_when():
    assert boolean.when({"A": 1, "B": 0}) == "A&!B"
    assert boolean.when({}) == ""
