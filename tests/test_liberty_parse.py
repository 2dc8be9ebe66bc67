import os
import re
from pathlib import Path

import numpy as np
import pytest

from soleak import SoleakError, kit
from soleak.liberty.parse import reference
from soleak.liberty import (
    Attribute, ComplexAttribute, Define, Group, Header, LibertyError, differences, format_library,
    parse_file, parse_text, read_table,
)

CASES = Path(__file__).parent / "cases" / "liberty"
CELL = "sg13g2_dfrbp_2"


@pytest.fixture(scope="module")
def typ():
    return parse_file(kit.stdcell_liberty("typ_1p20V_25C"))


@pytest.fixture
def small():
    return parse_file(CASES / "small.lib")


def _bare(text):
    """Liberty text without comments and whitespace, one entry a non-empty line."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return [re.sub(r"\s+", "", line) for line in text.splitlines() if line.strip()]


# the kit's typical corner

def test_kit_corner_parses_whole(typ):
    assert typ.type == "library"
    assert typ.name == "sg13g2_stdcell_typ_1p20V_25C"
    assert len(typ.cells()) == 84


def test_kit_cell_structure(typ):
    cell = typ.cell(CELL)
    assert [pin.name for pin in cell.pins()] == ["Q", "Q_N", "CLK", "D", "RESET_B"]
    ff = cell.group("ff", "IQ,IQN")
    assert ff.names == ["IQ", "IQN"]
    assert ff.get("clocked_on") == "CLK"
    assert ff.get("next_state") == "D"
    assert ff.get("clear") == "!RESET_B"
    assert cell.pin("Q").get("function") == "IQ"
    arcs = [(t.get("related_pin"), t.get("timing_type"), t.get("timing_sense")) for t in cell.pin("Q").timings()]
    assert arcs == [("CLK", "rising_edge", "non_unate"), ("RESET_B", "clear", "positive_unate")]
    constraints = {t.get("timing_type") for t in cell.pin("D").timings()}
    assert constraints == {"setup_rising", "hold_rising"}


def test_kit_table_shape(typ):
    timing = typ.cell(CELL).pin("Q").timings()[0]
    table = read_table(timing.group("cell_rise"))
    assert table.template == "TIMING_DELAY_7x7ds1"
    assert table.values.shape == (7, 7)
    assert np.all(np.diff(table.index_1) > 0) and np.all(np.diff(table.index_2) > 0)


def test_kit_paths(typ):
    cell = typ.cell(CELL)
    timing = cell.pin("Q").timings()[0]
    table = timing.group("cell_rise")
    assert typ.path(table) == f"cell({CELL})/pin(Q)/timing(CLK,rising_edge)/cell_rise"
    assert typ.find(f"cell({CELL})/pin(Q)/timing(CLK,rising_edge)/cell_rise") is table
    paths = [path for path, _ in typ.walk()]
    assert len(paths) == len(set(paths))


def test_kit_round_trip(typ):
    text = format_library(typ)
    again = parse_text(text, "printed")
    assert differences(typ, again) == []
    assert again == typ


def test_kit_text_equals_input_apart_from_layout(typ):
    printed = format_library(typ)
    original = Path(kit.stdcell_liberty("typ_1p20V_25C")).read_text()
    assert _bare(printed) == _bare(original)


def test_kit_layout_of_values(typ):
    lines = format_library(typ).splitlines()
    start = lines.index("          values ( \\")
    assert lines[start + 1].startswith('            "') and lines[start + 1].endswith('", \\')
    assert lines[start + 7].endswith('" \\')
    assert lines[start + 8] == "          );"


# the model

def test_small_library_statements(small):
    assert isinstance(small.statements[0], Define)
    assert small.statements[0].texts == ["drive_class", "cell", "string"]
    unit = small.attribute("capacitive_load_unit")
    assert isinstance(unit, ComplexAttribute) and unit.values == ["1", "ff"]
    area = small.cell("dff_cell").attribute("area")
    assert isinstance(area, Attribute) and area.number == 12.5 and area.text == "12.5"
    assert small.cell("dff_cell").attribute("drive_class").value == "weak"
    assert small.cell("dff_cell").attribute("drive_class").number is None
    assert small.cell("dff_cell").attribute("missing") is None


def test_continuation_inside_a_string(small):
    table = small.cell("gate_cell").group("statetable").attribute("table")
    assert "\\\n" in table.text
    assert "\\" not in table.value
    assert table.value.split(",")[0].strip() == "L L : - : L"


def test_numbers_of_a_complex_attribute(small):
    timing = small.cell("dff_cell").pin("Q").timings()[0]
    assert timing.group("cell_rise").attribute("index_2").numbers == [1.0, 5.0, 20.0]
    with pytest.raises(LibertyError, match="not a list of numbers"):
        small.attribute("capacitive_load_unit").numbers


def test_group_lookup_errors(small):
    with pytest.raises(LibertyError, match="no groups cell \\(nocell\\)"):
        small.cell("nocell")
    with pytest.raises(LibertyError, match="2 groups timing"):
        small.cell("dff_cell").pin("CK").group("timing")


def test_set_get_remove(small):
    cell = small.cell("dff_cell")
    cell.set("area", "13")
    assert cell.get("area") == "13"
    added = cell.set("cell_footprint", '"dff"')
    assert cell.statements.index(added) == 2
    cell.remove(added)
    assert cell.attribute("cell_footprint") is None
    with pytest.raises(LibertyError, match="not a statement"):
        cell.remove(added)


def test_repeated_siblings_take_positions(small):
    paths = [path for path, statement in small.walk() if isinstance(statement, Group) and statement.type == "timing"]
    assert paths[:2] == ["cell(dff_cell)/pin(CK)/timing(CK,min_pulse_width,RN)#1",
                         "cell(dff_cell)/pin(CK)/timing(CK,min_pulse_width,RN)#2"]


# garbled input

@pytest.mark.parametrize("name, line, column, reason", [
    ("missing_brace.lib", 9, 1, "unexpected end of input.*library group opened at line 1 is not closed; the first "
     "group closed at another indentation is the pin group opened at line 5"),
    ("unterminated_string.lib", 4, 22, "unterminated string"),
    ("empty.lib", 1, 1, "empty input"),
    ("garbled_attribute.lib", 4, 10, "unexpected '1.5', expected '\\(' or ':'"),
    ("bad_number.lib", 6, 7, "capacitance : 0.0O2 is not a number"),
    ("top_level_cell.lib", 1, 1, "the input must hold one library group, found cell first"),
])
def test_garbled_files_fail_with_place(name, line, column, reason):
    path = CASES / name
    with pytest.raises(LibertyError, match=f"^{re.escape(str(path))}:{line}:{column}: {reason}"):
        parse_file(path)


def test_missing_semicolon_is_read():
    # OpenSTA reads a simple attribute without its semicolon, and so does the kit's sg13g2_io_dummy
    library = parse_text("library (a) {\n  area : 1\n  x : 2;\n}\n", "case")
    assert [(s.name, s.text) for s in library.statements] == [("area", "1"), ("x", "2")]
    assert format_library(library) == "library (a) {\n  area : 1;\n  x : 2;\n}\n"


def test_statements_without_semicolons_are_read():
    text = "library (a) {\n  capacitive_load_unit (1, ff)\n  cell (x) {\n    area : 2\n  };\n}\n"
    library = parse_text(text, "case")
    assert format_library(library) == ("library (a) {\n  capacitive_load_unit (1, ff);\n  cell (x) {\n"
                                       "    area : 2;\n  }\n}\n")
    assert differences(reference(text, "case"), library) == []


def test_bus_range_names_a_group():
    library = parse_text("library (a) {\n  pin (A_ADDR[7:0]) {\n    direction : input;\n  }\n}\n", "case")
    assert library.statements[0].names == ["A_ADDR[7:0]"]


def test_missing_file_fails():
    with pytest.raises(LibertyError, match="nothere.lib: no such Liberty file"):
        parse_file(CASES / "nothere.lib")


def test_a_folder_fails_as_a_folder(tmp_path):
    folder = tmp_path / "typ.lib"
    folder.mkdir()
    with pytest.raises(LibertyError, match=f"^{folder}: is a folder, not a Liberty file$"):
        parse_file(folder)


def test_a_pipe_fails_as_no_regular_file(tmp_path):
    pipe = tmp_path / "pipe.lib"
    os.mkfifo(pipe)
    with pytest.raises(LibertyError, match=f"^{pipe}: is no regular file, not a Liberty file$"):
        parse_file(pipe)


def test_liberty_error_is_a_soleak_error():
    assert issubclass(LibertyError, SoleakError)


@pytest.mark.parametrize("text, line, column, reason", [
    ("library (a) {\n  area : 1 2;\n}\n", 2, 12, "unexpected '2'"),
    ("library (a) {\n  cell (x) {\n    area : 1.2.3;\n  }\n}\n", 3, 5, "area : 1.2.3 is not a number"),
    ("library (a) {\n  t (x) {\n    values (\"1, 2\", \\\n      \"3, 4y\");\n  }\n}\n", 4, 11,
     "values: '4y' is not a number"),
    ("library (a) {\n  t (x) {\n    index_1 (\"1, +2\");\n  }\n}\n", 3, 18, "index_1: '\\+2' is not a number"),
    ("library (a) {\n  t (x) {\n    index_1 (\"1,\t2\");\n  }\n}\n", 3, 17, "index_1: '\\\\t2' is not a number"),
    ("library (a) {\n  t (x) {\n    index_1 (\" , \");\n  }\n}\n", 3, 5, 'index_1: " , " holds no number'),
    ("library (a) {\n}\n}\n", 3, 1, "unexpected '}'"),
    ("library (a) {\n  pin (A[7:0]) {\n    x : \"1\";\n  }\n  pin (B[7:]) {\n  }\n}\n", 5, 11, "unexpected ':'"),
    ("library (a) {\n  /* open\n}\n", 2, 3, "unterminated comment"),
    ("library (a) {\n}\nlibrary (b) {\n}\n", 3, 1, "a statement follows the library group"),
    ("cell (a) {\n}\n", 1, 1, "the input must hold one library group"),
    ("/* only a comment */\n", 2, 1, "empty input"),
    ("library (a) {\n  pin (A) (B) {\n  }\n}\n", 2, 11, "unexpected '\\('"),
    ("library (a) {\n  cell (inv#1) {\n  }\n}\n", 2, 12, "unexpected character '#'"),
    ("library (a) {\n  cell (a) {\n    pin (A) {\n  }\n  cell (b) {\n  }\n}\n", 8, 1,
     "unexpected end of input.*a cell group opens at line 5 inside the cell group opened at line 2"),
])
def test_garbled_text_fails_with_place(text, line, column, reason):
    with pytest.raises(LibertyError, match=f"^case:{line}:{column}: {reason}"):
        parse_text(text, "case")


# header facts

def test_kit_header(typ):
    header = Header.read(typ)
    assert header.time_unit == 1e-9
    assert header.capacitance_unit == 1e-12
    assert header.leakage_power_unit == 1e-12
    assert header.voltage_unit == 1.0
    assert header.current_unit == 1e-6
    assert header.threshold("input", "rise") == 0.5
    assert header.threshold("output", "fall") == 0.5
    assert header.threshold("slew_lower", "rise") == 0.2
    assert header.threshold("slew_upper", "fall") == 0.8
    assert header.slew_derate == 1.0
    assert header.conditions.voltage == 1.2 and header.conditions.temperature == 25
    assert header.nom_voltage == 1.2 and header.nom_temperature == 25
    assert header.template("TIMING_DELAY_7x7ds1").variables == ("input_net_transition", "total_output_net_capacitance")
    assert header.template("TIMING_DELAY_7x7ds1").index_1.shape == (7,)
    assert header.voltage_map == {}


def test_small_header(small):
    header = Header.read(small)
    assert header.time_unit == 1e-12
    assert header.capacitance_unit == 1e-15
    assert header.leakage_power_unit == 1e-9
    assert header.current_unit == 1e-3
    assert header.slew_derate == 0.5
    assert header.slew_thresholds(True) == (header.threshold("slew_lower", "rise"), header.threshold("slew_upper", "rise"))
    assert header.input_threshold(False) == header.threshold("input", "fall") == 0.5
    assert header.threshold("slew_lower", "fall") == pytest.approx(0.1)
    assert header.threshold("slew_upper", "rise") == pytest.approx(0.9)


def test_rise_and_fall_thresholds_are_kept_apart(small):
    small.set("slew_lower_threshold_pct_fall", "30")
    small.set("output_threshold_pct_rise", "45")
    header = Header.read(small)
    assert header.slew_thresholds(False) == (0.3, 0.9)
    assert header.slew_thresholds(True) == (0.1, 0.9)
    assert (header.output_threshold(True), header.output_threshold(False)) == (0.45, 0.5)


def test_header_without_time_unit_fails(typ):
    library = typ.clone()
    library.remove(library.attribute("time_unit"))
    with pytest.raises(LibertyError, match="no time_unit"):
        Header.read(library)


@pytest.mark.parametrize("name, text, reason", [
    ("time_unit", '"1 furlong"', "time_unit '1 furlong' is not a s unit"),
    ("leakage_power_unit", '"1pA"', "leakage_power_unit '1pA' is not a W unit"),
    ("input_threshold_pct_rise", "100.5", "outside 0 to 100"),
    ("input_threshold_pct_rise", "fifty", "is not a number"),
    ("slew_lower_threshold_pct_rise", "90", "slew_lower_threshold_pct_rise is not below"),
    ("slew_derate_from_library", "1.01", "outside \\(0, 1\\]"),
    ("slew_derate_from_library", "0", "outside \\(0, 1\\]"),
    ("default_operating_conditions", "nocorner", "names no operating_conditions"),
])
def test_garbled_header_facts_fail(small, name, text, reason):
    small.set(name, text)
    with pytest.raises(LibertyError, match=reason):
        Header.read(small)


def test_header_limits_pass_at_the_edge(small):
    small.set("input_threshold_pct_rise", "100")
    small.set("slew_derate_from_library", "1")
    header = Header.read(small)
    assert header.threshold("input", "rise") == 1.0 and header.slew_derate == 1.0


def test_garbled_capacitive_load_unit_fails(small):
    small.attribute("capacitive_load_unit").texts = ["1", "pico"]
    with pytest.raises(LibertyError, match="capacitive_load_unit"):
        Header.read(small)


def test_voltage_map_read(small):
    small.add(ComplexAttribute("voltage_map", ["VDD", "1.1"]), 2)
    small.add(ComplexAttribute("voltage_map", ["VSS", "0"]), 3)
    assert Header.read(small).voltage_map == {"VDD": 1.1, "VSS": 0.0}
    small.add(ComplexAttribute("voltage_map", ["VDD", "high"]), 4)
    with pytest.raises(LibertyError, match="has no voltage"):
        Header.read(small)
