import pytest

from soleak import kit
from soleak.liberty import LibertyError, WriteError, parse_file, parse_text, write_library
from soleak.liberty import parse
from soleak.liberty.operations import remove_groups
from soleak.liberty.references import unknown_references
from test_liberty_kit import FILES

CELL = """library (a) {
  cell (inv) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
      }
    }
  }
}
"""


def _unchecked(text):
    """The library of TEXT read without the reader's check, which refuses most wrong names."""
    return parse._read(text, "case")[0]


@pytest.mark.parametrize("path", [FILES[0], FILES[6], FILES[13]], ids=lambda p: p.name)
def test_kit_libraries_name_only_their_own_pins(path):
    assert unknown_references(parse_file(path)) == []


def test_every_kit_corner_names_only_its_own_pins():
    for corner in sorted(kit.SHIPPED_CORNERS):
        assert unknown_references(parse_file(kit.stdcell_liberty(corner))) == [], corner


def test_a_removed_pin_that_is_still_named_refuses_the_write(tmp_path):
    library = parse_text(CELL, "case")
    edited, edits = remove_groups(library, "inv", lambda group: group.type == "pin" and group.name == "A",
                                  "a test removes the input")
    target = tmp_path / "inv.lib"
    with pytest.raises(WriteError, match="not written, cell\\(inv\\)/pin\\(Y\\): function names A, which is no pin"):
        write_library(edited, target, source=library, edits=edits)
    assert not target.exists()


@pytest.mark.parametrize("old, new, attribute, name", [
    ('function : "!A";', 'function : "!(A & B)";', "function", "B"),
    ('related_pin : "A";', 'related_pin : "A C";', "related_pin", "C"),
    ('direction : output;', 'direction : output;\n      related_power_pin : VDD;', "related_power_pin", "VDD"),
])
def test_each_kind_of_reference_is_checked(old, new, attribute, name):
    found = unknown_references(_unchecked(CELL.replace(old, new)))
    assert [(a, n) for _, a, n in found] == [(attribute, name)]


def _buses(function):
    """CELL with state variables, a power pin and a bus D of bits 3 to 0, whose output is FUNCTION."""
    return CELL.replace('function : "!A";', f'function : "{function}";').replace(
        '    pin (A) {', '    ff (IQ, IQN) {\n      next_state : "D[0]";\n      clocked_on : "A";\n    }\n'
        '    statetable ("A", "int_GATE") {\n      table : "L : - : L";\n    }\n'
        '    pg_pin (VDD) {\n      pg_type : primary_power;\n    }\n'
        '    bus (D) {\n      bus_type : bits4;\n      direction : input;\n    }\n'
        '    pin (A) {').replace('direction : output;', 'direction : output;\n      related_power_pin : VDD;').replace(
        '  cell (inv) {', '  type (bits4) {\n    bit_from : 3;\n    bit_to : 0;\n  }\n  cell (inv) {')


def test_state_variables_bus_bits_and_power_pins_are_known():
    text = _buses("IQ & D[3] & int_GATE").replace('related_pin : "A";', 'related_pin : "A D[3:0]";')
    assert unknown_references(parse_text(text, "case")) == []


@pytest.mark.parametrize("old, new, attribute, name", [
    ('function : "IQ";', 'function : "IQ & D[4]";', "function", "D[4]"),
    ('related_pin : "A";', 'related_pin : "A D[4:0]";', "related_pin", "D[4:0]"),
])
def test_a_bit_outside_its_bus_is_no_pin(old, new, attribute, name):
    found = unknown_references(_unchecked(_buses("IQ").replace(old, new)))
    assert [(a, n) for _, a, n in found] == [(attribute, name)]


def test_a_test_cell_names_its_own_pins():
    text = CELL.replace('  }\n}\n', '    test_cell () {\n      pin (T) {\n        function : "A";\n      }\n    }\n  }\n}\n')
    found = unknown_references(_unchecked(text))
    assert [(where, a, n) for where, a, n in found] == [("cell(inv)/test_cell/pin(T)", "function", "A")]


def test_a_garbled_expression_fails_with_its_path():
    with pytest.raises(LibertyError, match="cell\\(inv\\)/pin\\(Y\\)/function: .*expression ends"):
        unknown_references(_unchecked(CELL.replace('"!A"', '"!A &"')))
