import itertools

import pytest

from dapwis.cells import FunctionError, Parser, derive_arcs, evaluate


def truth_table(function, pins):
    tree = Parser(function).parse()
    return [evaluate(tree, dict(zip(pins, levels))) for levels in itertools.product((0, 1), repeat=len(pins))]


def expected_table(rule, pins):
    return [bool(rule(*levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


# PARSER

@pytest.mark.parametrize("function, pins, rule", [
    ("A", ["A"], lambda a: a),
    ("!((A1&A2) | B1)", ["A1", "A2", "B1"], lambda a1, a2, b1: not ((a1 and a2) or b1)),
    ("(A0&!S) | (A1&S)", ["A0", "A1", "S"], lambda a0, a1, s: a1 if s else a0),
    ("(A&!B) | (!A&B)", ["A", "B"], lambda a, b: a != b),
    ("A^B", ["A", "B"], lambda a, b: a != b),
    ("A B", ["A", "B"], lambda a, b: a and b),
    ("A'", ["A"], lambda a: not a),
    ("A+B", ["A", "B"], lambda a, b: a or b),
])
def test_function_truth_table(function, pins, rule):
    assert truth_table(function, pins) == expected_table(rule, pins)


@pytest.mark.parametrize("function", ["A &", "(A", "A $ B"])
def test_garbled_function(function):
    with pytest.raises(FunctionError):
        Parser(function).parse()


# TIMING ARCS

def test_buffer_arc():
    arcs = derive_arcs("buf", ["A"], "X", "A")
    assert len(arcs) == 1
    assert arcs[0].sense == "positive_unate"
    assert arcs[0].when == ""


def test_inverter_arc():
    arcs = derive_arcs("inv", ["A"], "Y", "!A")
    assert [arc.sense for arc in arcs] == ["negative_unate"]
    assert arcs[0].when == ""


def test_a21oi_b1_arc():
    arcs = derive_arcs("a21oi", ["A1", "A2", "B1"], "Y", "!((A1&A2) | B1)")
    b1 = [arc for arc in arcs if arc.related_pin == "B1"]
    assert len(b1) == 1
    assert b1[0].sense == "negative_unate"
    assert len(b1[0].states) == 3
    assert {"A1": 1, "A2": 1} not in b1[0].states


def test_xor2_arcs_on_a():
    arcs = derive_arcs("xor2", ["A", "B"], "X", "(A&!B) | (!A&B)")
    by_sense = {arc.sense: arc.when for arc in arcs if arc.related_pin == "A"}
    assert by_sense == {"positive_unate": "!B", "negative_unate": "B"}


def test_mux2i_arcs_on_select():
    arcs = derive_arcs("mux2i", ["A0", "A1", "S"], "Y", "!((A0&!S)|(A1&S))")
    by_sense = {arc.sense: arc.when for arc in arcs if arc.related_pin == "S"}
    assert by_sense == {"positive_unate": "A0&!A1", "negative_unate": "!A0&A1"}


def test_unused_input():
    with pytest.raises(FunctionError, match="B"):
        derive_arcs("buf", ["A", "B"], "X", "A")
