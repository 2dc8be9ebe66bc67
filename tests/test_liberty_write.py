from pathlib import Path

import numpy as np
import pytest

from soleak.liberty import (
    Attribute, ComplexAttribute, Edit, Group, LibertyError, WriteError, format_library, number_text,
    parse_file, parse_text, read_table, round5, table_group, write_library,
)

CASES = Path(__file__).parent / "cases" / "liberty"


@pytest.fixture
def small():
    return parse_file(CASES / "small.lib")


def _table_group(small):
    return small.cell("dff_cell").pin("Q").timings()[0]


# layout

def test_layout_of_a_table(small):
    text = format_library(small)
    assert (
        "        cell_rise (delay_2x3) {\n"
        '          index_1 ("10, 100");\n'
        '          index_2 ("1, 5, 20");\n'
        "          values ( \\\n"
        '            "30.5, 41.25, 80", \\\n'
        '            "52, 63.125, 101.5" \\\n'
        "          );\n"
        "        }\n"
    ) in text


def test_layout_of_statements(small):
    text = format_library(small)
    assert text.startswith("/* a small library with made-up numbers for the parser and writer tests */\n\n"
                           "library (small) {\n  define (drive_class, cell, string);\n  delay_model : table_lookup;\n")
    assert "  capacitive_load_unit (1, ff);\n" in text
    assert "    ff (IQ, IQN) {\n" in text
    assert "      timing () {\n" in text
    assert text.endswith("}\n")


def test_small_round_trip(small):
    assert parse_text(format_library(small)) == small


# writing

def test_write_and_read_back(small, tmp_path):
    path = write_library(small, tmp_path / "small.lib")
    assert parse_file(path) == small
    assert [p.name for p in tmp_path.iterdir()] == ["small.lib"]


def test_refuses_a_number_whose_text_is_not_what_it_means(small, tmp_path):
    cell = small.cell("dff_cell")
    position = cell.statements.index(cell.attribute("area"))
    cell.statements[position] = Attribute("area", "12.5", number=12.25)
    target = tmp_path / "small.lib"
    with pytest.raises(WriteError, match=r"printing changes 1 statements, the first at cell\(dff_cell\)/area: "
                                         r"area : 12.5 means 12.25"):
        write_library(small, target)
    assert list(tmp_path.iterdir()) == []


def test_refuses_table_numbers_whose_text_is_not_what_they_mean(small, tmp_path):
    table = _table_group(small).group("cell_rise")
    values = table.attribute("values")
    values.given = [30.5, 41.25, 80.0, 52.0, 63.1, 101.5]
    with pytest.raises(WriteError, match=r"cell\(dff_cell\)/pin\(Q\)/timing\(CK,rising_edge\)/cell_rise/values"):
        write_library(small, tmp_path / "small.lib")
    assert list(tmp_path.iterdir()) == []


def test_refuses_text_that_does_not_parse(small, tmp_path):
    small.cell("dff_cell").set("drive_class", '"weak" strong')
    target = tmp_path / "small.lib"
    with pytest.raises(WriteError) as refused:
        write_library(small, target)
    assert list(tmp_path.iterdir()) == []
    line = format_library(small).splitlines().index('    drive_class : "weak" strong;') + 1
    assert str(refused.value).startswith(
        f"{target}: not written, the printed text does not parse at line {line}, printed from "
        f"cell(dff_cell)/drive_class: unexpected ';'")
    assert ".tmp" not in str(refused.value)


def test_refuses_text_that_changes_on_reading(small, tmp_path):
    small.cell("dff_cell").set("area", "12.5 ")
    with pytest.raises(WriteError, match=r"cell\(dff_cell\)/area"):
        write_library(small, tmp_path / "small.lib")


def test_refusal_leaves_an_existing_file(small, tmp_path):
    target = tmp_path / "small.lib"
    target.write_text("earlier\n")
    small.cell("dff_cell").statements[0] = Attribute("area", "12.5", number=13)
    with pytest.raises(WriteError):
        write_library(small, target)
    assert target.read_text() == "earlier\n"
    assert list(tmp_path.iterdir()) == [target]


def test_declared_edit_is_written(small, tmp_path):
    source = small.clone()
    small.cell("dff_cell").set("area", "13")
    edits = [Edit("set", "cell(dff_cell)/area", "new area")]
    write_library(small, tmp_path / "small.lib", source=source, edits=edits)
    assert parse_file(tmp_path / "small.lib").cell("dff_cell").get("area") == "13"


def test_refuses_an_undeclared_edit(small, tmp_path):
    source = small.clone()
    small.cell("dff_cell").set("area", "13")
    small.cell("gate_cell").set("area", "9")
    edits = [Edit("set", "cell(dff_cell)/area", "new area")]
    with pytest.raises(WriteError, match=r"1 undeclared differences from the source, the first at "
                                         r"cell\(gate_cell\)/area: area : 8 became area : 9"):
        write_library(small, tmp_path / "small.lib", source=source, edits=edits)
    assert list(tmp_path.iterdir()) == []


def test_first_undeclared_difference_is_named(small, tmp_path):
    source = small.clone()
    pin = small.cell("dff_cell").pin("CK")
    pin.remove(pin.timings()[1])
    small.cell("gate_cell").set("area", "9")
    with pytest.raises(WriteError, match=r"2 undeclared .* the first at cell\(dff_cell\)/pin\(CK\)/"
                                         r"timing\(CK,min_pulse_width,RN\)#2: timing \(\) removed"):
        write_library(small, tmp_path / "small.lib", source=source, edits=[])


def test_declared_parent_covers_its_contents(small, tmp_path):
    source = small.clone()
    timing = _table_group(small)
    timing.remove(timing.group("cell_fall"))
    timing.remove(timing.group("fall_transition"))
    timing.set("timing_sense", "positive_unate")
    edits = [Edit("set", "cell(dff_cell)/pin(Q)/timing(CK,rising_edge)", "arc rebuilt")]
    write_library(small, tmp_path / "small.lib", source=source, edits=edits)


def test_edit_prefix_is_a_whole_segment(small, tmp_path):
    source = small.clone()
    small.cell("dff_cell").pin("Q").set("max_capacitance", "0.5")
    edits = [Edit("set", "cell(dff_cell)/pin(Q)/max", "not a segment")]
    with pytest.raises(WriteError, match=r"pin\(Q\)/max_capacitance"):
        write_library(small, tmp_path / "small.lib", source=source, edits=edits)


def test_edit_needs_action_path_and_reason():
    with pytest.raises(LibertyError, match="edit action"):
        Edit("change", "cell(a)", "why")
    with pytest.raises(LibertyError, match="needs a path"):
        Edit("set", "", "why")
    with pytest.raises(LibertyError, match="gives no reason"):
        Edit("set", "cell(a)", "")


def test_missing_folder_is_refused(small, tmp_path):
    with pytest.raises(WriteError, match="no folder"):
        write_library(small, tmp_path / "nofolder" / "small.lib")


# numbers and tables

@pytest.mark.parametrize("x, text", [
    (0.123456789, "0.12346"),
    (123456.7, "1.2346e+05"),
    (1.23456e-5, "1.2346e-05"),
    (-0.0, "0"),
    (2.5, "2.5"),
    (99999.5, "1e+05"),
])
def test_round5(x, text):
    assert number_text(x) == text
    assert float(text) == round5(x)
    assert round5(float(number_text(round5(x)))) == round5(x)


def test_round5_is_stable_over_many_numbers():
    generator = np.random.default_rng(5)
    for x in generator.lognormal(mean=-3, sigma=4, size=2000):
        rounded = round5(x)
        assert float(number_text(rounded)) == rounded
        assert round5(rounded) == rounded


def test_attribute_of_a_number():
    attribute = Attribute.of_number("value", 686.1149)
    assert (attribute.text, attribute.number, attribute.mismatch()) == ("686.11", 686.11, None)


def test_written_file_is_readable_by_others(small, tmp_path):
    path = write_library(small, tmp_path / "small.lib")
    assert path.stat().st_mode & 0o044 == 0o044


@pytest.mark.parametrize("x", [float("nan"), float("inf"), -float("inf")])
def test_round5_refuses_non_finite(x):
    with pytest.raises(LibertyError, match="non-finite"):
        round5(x)


def test_table_group_round_trip(small, tmp_path):
    values = np.array([[0.0123456789, 0.02, 0.03], [0.0412345, 0.05, 0.0612345678]])
    group = table_group("cell_rise", "delay_2x3", [10.000001, 100], [1, 5, 20.0000004], values)
    table = read_table(group)
    assert table.template == "delay_2x3"
    assert list(table.index_1) == [10.0, 100.0]
    assert list(table.index_2) == [1.0, 5.0, 20.0]
    assert table.values[0, 0] == 0.012346 and table.values[1, 2] == 0.061235
    timing = _table_group(small)
    position = timing.statements.index(timing.group("cell_rise"))
    timing.statements[position] = group
    path = write_library(small, tmp_path / "small.lib")
    again = read_table(parse_file(path).cell("dff_cell").pin("Q").timings()[0].group("cell_rise"))
    assert np.array_equal(again.values, table.values)
    assert np.array_equal(again.index_2, table.index_2)


def test_table_group_one_index():
    group = table_group("rise_constraint", "one_index", [0.1, 0.2], None, [1.5, 2.5])
    assert [s.name for s in group.statements] == ["index_1", "values"]
    assert read_table(group).values.shape == (2,)


@pytest.mark.parametrize("index_1, index_2, values, reason", [
    ([1, 2], [1, 2, 3], np.ones((2, 2)), "values of shape"),
    ([1, 2], [1, 2], np.ones((3, 2)), "values of shape"),
    ([1, 1.000001], [1, 2], np.ones((2, 2)), "must rise strictly after rounding"),
    ([2, 1], [1, 2], np.ones((2, 2)), "must rise strictly"),
    ([1, 2], [1, 2], [[1, float("nan")], [1, 1]], "non-finite"),
    ([], [1, 2], np.ones((0, 2)), "non-empty"),
])
def test_table_group_refuses_bad_input(index_1, index_2, values, reason):
    with pytest.raises(LibertyError, match=reason):
        table_group("cell_rise", "t", index_1, index_2, values)


@pytest.mark.parametrize("rows, reason", [
    (['"1, 2, 3"'], "1 rows of values for 2 index_1 entries"),
    (['"1, 2, 3"', '"1, 2"'], "row 2 holds 2 values for 3 index_2 entries"),
    (['"1, 2, 3"', '"1, x, 3"'], "not a list of numbers"),
])
def test_read_table_refuses_garbled_tables(small, rows, reason):
    table = _table_group(small).group("cell_rise")
    table.attribute("values").texts = rows
    with pytest.raises(LibertyError, match=reason):
        read_table(table)


def test_read_table_without_values_fails():
    group = Group("cell_rise", ["t"], [ComplexAttribute("index_1", ['"1, 2"'])])
    with pytest.raises(LibertyError, match="no values"):
        read_table(group)


def test_scalar_table():
    group = Group("rise_power", ["scalar"], [ComplexAttribute("values", ['"0.5"'])])
    table = read_table(group)
    assert table.index_1 is None and table.values.shape == () and float(table.values) == 0.5
