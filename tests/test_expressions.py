import itertools

import pytest

from soleak import kit
from soleak.liberty import ExpressionError, LibertyError, clear_preset_value, parse_expression, parse_file
from soleak.liberty.expressions import Binary, Const, Name, Not

EXPRESSION_ATTRIBUTES = ("function", "when", "next_state", "clear", "preset", "enable", "data_in",
                         "state_function", "clocked_on", "three_state")


def _all(names):
    for values in itertools.product((False, True), repeat=len(names)):
        yield dict(zip(names, values))


@pytest.mark.parametrize("text, reference", [
    ("!CLK&!D&RESET_B&!Q*Q_N", lambda v: not v["CLK"] and not v["D"] and v["RESET_B"] and not v["Q"] and v["Q_N"]),
    ("(D * !RESET_B)", lambda v: v["D"] and not v["RESET_B"]),
    ("CLK&!D&RESET_B&Q*!Q_N", lambda v: v["CLK"] and not v["D"] and v["RESET_B"] and v["Q"] and not v["Q_N"]),
    ("!(A+!B_N)", lambda v: not (v["A"] or not v["B_N"])),
    ("(SCE*SCD)+(!SCE*D)", lambda v: (v["SCE"] and v["SCD"]) or (not v["SCE"] and v["D"])),
    ("!(A^B)", lambda v: v["A"] == v["B"]),
    ("CLK * int_GATE", lambda v: v["CLK"] and v["int_GATE"]),
    ("A'", lambda v: not v["A"]),
    ("(A|B)'&C", lambda v: not (v["A"] or v["B"]) and v["C"]),
    ("A|B&C", lambda v: v["A"] or (v["B"] and v["C"])),
    ("A&B^C", lambda v: v["A"] and (v["B"] != v["C"])),
    ("A^B|C", lambda v: (v["A"] != v["B"]) or v["C"]),
    ('"A+B"', lambda v: v["A"] or v["B"]),
    ("!(A B)", lambda v: not (v["A"] and v["B"])),
    ("A B|C", lambda v: (v["A"] and v["B"]) or v["C"]),
    ("A|B C", lambda v: v["A"] or (v["B"] and v["C"])),
    ("A B^C", lambda v: v["A"] and (v["B"] != v["C"])),
    ("A' !B (C+D)", lambda v: not v["A"] and not v["B"] and (v["C"] or v["D"])),
])
def test_evaluation_on_every_assignment(text, reference):
    expr = parse_expression(text)
    names = sorted(expr.names())
    for assignment in _all(names):
        assert expr.evaluate(assignment) == reference(assignment), assignment


def test_tree_of_a_mixed_form():
    expr = parse_expression("!CLK&D*Q")
    assert expr == Binary("and", Binary("and", Not(Name("CLK")), Name("D")), Name("Q"))
    assert parse_expression("A & B") == parse_expression("A*B")
    assert parse_expression("A | B") == parse_expression("A+B")


def test_operands_side_by_side_read_as_and():
    assert parse_expression("A B") == parse_expression("A&B")
    assert parse_expression("A B C") == Binary("and", Binary("and", Name("A"), Name("B")), Name("C"))
    assert parse_expression("A 1") == Binary("and", Name("A"), Const(True))
    expr = parse_expression("!(A B)")
    assert expr == Not(Binary("and", Name("A"), Name("B")))
    assert str(expr) == "!(A&B)"
    assert str(parse_expression("(A+B) C")) == "(A|B)&C"


def test_constants():
    assert parse_expression("0") == Const(False)
    assert parse_expression("1").evaluate({}) is True
    assert parse_expression("A&1").evaluate({"A": True}) is True


def test_names():
    assert parse_expression("(A0*(!S0*!S1))+(A1*(S0*!S1))").names() == {"A0", "A1", "S0", "S1"}


@pytest.mark.parametrize("text", [
    "A&(B&C)", "A|(B|C)", "(A|B)&C", "!(A&B)", "!!A", "A^(B^C)", "(A^B)^C", "!(A)", "A''", "(A&B)'",
    "(A0*(!S0*!S1))+(A1*(S0*!S1))+(A2*(!S0*S1))+(A3*(S0*S1))", "1|0&A", "!(A B)", "A B+C D",
])
def test_printing_parses_back(text):
    expr = parse_expression(text)
    assert parse_expression(str(expr)) == expr


def test_kit_expressions_print_and_parse_back():
    library = parse_file(kit.stdcell_liberty("typ_1p20V_25C"))
    count = 0
    for _, statement in library.walk():
        if getattr(statement, "name", None) in EXPRESSION_ATTRIBUTES and hasattr(statement, "text"):
            expr = parse_expression(statement.value)
            assert parse_expression(str(expr)) == expr, statement.value
            count += 1
    assert count > 900


def test_missing_name_is_an_error():
    with pytest.raises(ExpressionError, match="no value for Q_N"):
        parse_expression("!Q*Q_N").evaluate({"Q": False})


@pytest.mark.parametrize("text, reason", [
    ("", "empty expression"),
    ("A&", "expression ends where an operand is expected"),
    ("(A&B", "missing '\\)'"),
    ("A&B)", "unexpected '\\)'"),
    ("A B &", "expression ends where an operand is expected"),
    ("(A B", "missing '\\)'"),
    ("A B)", "unexpected '\\)'"),
    ("A&&B", "unexpected '&' where an operand is expected"),
    ("A#B", "unexpected character '#'"),
    ("A == 1'b0", "unexpected character '='"),
    ("!", "expression ends"),
])
def test_garbled_expression_fails(text, reason):
    with pytest.raises(ExpressionError, match=reason):
        parse_expression(text)


def test_expression_error_is_a_liberty_error():
    assert issubclass(ExpressionError, LibertyError)


def test_clear_preset_values():
    assert clear_preset_value("L") is False
    assert clear_preset_value('"H"') is True
    for text in ("N", "T", "X", "1"):
        with pytest.raises(ExpressionError, match="is not L or H"):
            clear_preset_value(text)
