import itertools
import random

import pytest

from obwire.cells.arcs import ArcError, check_function
from obwire.cells.logic import LogicError, equivalent, parse_function, to_liberty, truth_table

NOR3 = "sky130_fd_sc_hd__nor3_1"


def same(first: str, second: str, pins: list[str]) -> bool:
    return equivalent(parse_function(first), parse_function(second), pins)


def table_of(rule, pins: list[str]) -> tuple[bool, ...]:
    return tuple(bool(rule(*levels)) for levels in itertools.product((False, True), repeat=len(pins)))


# EQUAL FORMS

@pytest.mark.parametrize("first, second, pins", [
    ("!(A|B|C)", "(!A&!B&!C)", ["A", "B", "C"]),
    ("A'B'", "!A&!B", ["A", "B"]),
    ("(A+B)'", "A' B'", ["A", "B"]),
    ("A*B+C", "(A&B)|C", ["A", "B", "C"]),
    ("A B | C", "C + A*B", ["A", "B", "C"]),
    ("A^B", "(A&!B) | (!A&B)", ["A", "B"]),
    ("!(A^B)", "(!A&!B) | (A&B)", ["A", "B"]),
    ("A^B^CIN", "(!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)", ["A", "B", "CIN"]),
    ("!!A''", "A", ["A"]),
    ("(A1&A2) | !B1_N", "A1 A2 + B1_N'", ["A1", "A2", "B1_N"]),
    ("A | 0", "A & 1", ["A"]),
])
def test_equal_forms(first, second, pins):
    assert same(first, second, pins)
    assert same(second, first, pins)


def test_unequal_pair():
    assert not same("!(A|B|C)", "(!A&!B)|!C", ["A", "B", "C"])
    assert not same("A*B+C", "A*(B+C)", ["A", "B", "C"])


def test_truth_table_order():
    # pins[0] is the top bit of the row number
    assert truth_table(parse_function("A&!B"), ["A", "B"]) == (False, False, True, False)


# OPERATOR PRECEDENCE

def test_or_binds_loosest():
    assert same("A^B|C", "(A^B)|C", ["A", "B", "C"])
    assert same("A&B|C", "(A&B)|C", ["A", "B", "C"])
    assert not same("A&B|C", "A&(B|C)", ["A", "B", "C"])


def test_xor_binds_tighter_than_and():
    assert same("A^B&C", "(A^B)&C", ["A", "B", "C"])


# GARBLED STRINGS

@pytest.mark.parametrize("text", ["A&&", "(A|B", "A$B", "", "   ", "A|", "!", "()", "A)", "A B)", "2&A"])
def test_garbled_function_raises(text):
    with pytest.raises(LogicError):
        parse_function(text)


def test_unknown_pin_raises():
    with pytest.raises(LogicError, match="D"):
        same("A&D", "A", ["A", "B"])


# SUM OF PRODUCTS

@pytest.mark.parametrize("width", [1, 2, 3])
def test_every_table_round_trips(width):
    pins = ["A", "B", "C"][:width]
    for table in itertools.product((False, True), repeat=2 ** width):
        text = to_liberty(table, pins)
        assert truth_table(parse_function(text), pins) == table, text


def test_four_input_tables_round_trip():
    pins = ["A1", "A2", "B1", "C1"]
    chooser = random.Random(1)
    for _ in range(200):
        table = tuple(chooser.random() < 0.5 for _ in range(16))
        text = to_liberty(table, pins)
        assert truth_table(parse_function(text), pins) == table, text


@pytest.mark.parametrize("rule, pins, terms", [
    (lambda a, b, c: not (a or b or c), ["A", "B", "C"], 1),
    (lambda a, b, c: (a and b) or (a and c) or (b and c), ["A", "B", "C"], 3),
    (lambda a, b, c: a ^ b ^ c, ["A", "B", "C"], 4),
    (lambda a, b: a or b, ["A", "B"], 2),
])
def test_cover_is_minimal(rule, pins, terms):
    text = to_liberty(table_of(rule, pins), pins)
    assert text.count("(") == terms


def test_constant_tables():
    assert to_liberty((False,) * 4, ["A", "B"]) == "0"
    assert to_liberty((True,) * 4, ["A", "B"]) == "1"


@pytest.mark.parametrize("rows", [7, 9])
def test_table_length_must_match_pins(rows):
    with pytest.raises(LogicError):
        to_liberty((False,) * rows, ["A", "B", "C"])


# SHIPPED FUNCTION CHECK

NOR3_TABLE = table_of(lambda a, b, c: not (a or b or c), ["A", "B", "C"])


@pytest.mark.parametrize("shipped", ["(!A&!B&!C)", "!(A|B|C)", "A'B'C'", "!(A+B+C)"])
def test_check_function_accepts_equal_string(shipped):
    ours = check_function(NOR3, "Y", ["A", "B", "C"], NOR3_TABLE, shipped)
    assert same(ours, shipped, ["A", "B", "C"])


@pytest.mark.parametrize("shipped", ["(!A&!B)", "!(A&B&C)", "(!A&!B&C)", "1"])
def test_check_function_rejects_other_string(shipped):
    with pytest.raises(ArcError, match="Y"):
        check_function(NOR3, "Y", ["A", "B", "C"], NOR3_TABLE, shipped)


def test_check_function_one_row_off():
    # The table differs from a nor3 in its last row only
    table = NOR3_TABLE[:-1] + (True,)
    with pytest.raises(ArcError):
        check_function(NOR3, "Y", ["A", "B", "C"], table, "(!A&!B&!C)")


def test_check_function_foreign_pin():
    with pytest.raises(ArcError, match="D"):
        check_function(NOR3, "Y", ["A", "B", "C"], NOR3_TABLE, "(!A&!B&!D)")
