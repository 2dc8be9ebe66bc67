from pathlib import Path

import numpy as np
import pytest

from soleak import kit
from soleak.liberty import (
    Group, Header, LibertyError, merge, parse_file, size_templates, sized_name, subset, undeclared,
    write_library,
)
from soleak.liberty.operations import set_table

CASES = Path(__file__).parent / "cases" / "liberty"
CELL = "sg13g2_dfrbp_2"
VARIABLES = ("input_net_transition", "total_output_net_capacitance")
SLEWS = [10, 40, 100]
LOADS = [1, 3, 5, 20]


@pytest.fixture
def small():
    return parse_file(CASES / "small.lib")


@pytest.fixture(scope="module")
def typ():
    return parse_file(kit.stdcell_liberty("typ_1p20V_25C"))


def _rising(group):
    return group.get("timing_type") == "rising_edge"


def _grid(library, cell, kind, index_1, index_2, pin="Q"):
    """LIBRARY with the KIND table of CELL's PIN replaced by made-up values on the grid."""
    values = np.add.outer(np.asarray(index_1, float), np.asarray(index_2, float))
    result, _ = set_table(library, cell, pin, _rising, kind, index_1, index_2, values, "made up")
    return result


def _table(library, kind, cell="dff_cell", pin="Q"):
    return library.cell(cell).pin(pin).timings()[0].group(kind)


def _template_names(library):
    return [g.name for g in library.groups() if g.type in ("lu_table_template", "power_lut_template")]


def _index(group, name):
    return group.attribute(name).numbers


def _sized(source):
    result, more = size_templates(source)
    assert undeclared(source, result, more) == []
    return result, more


# size_templates

@pytest.mark.parametrize("index_1, index_2, name", [
    ([10, 100], LOADS, "delay_2x4"),
    (SLEWS, [1, 5, 20], "delay_3x3"),
    (SLEWS, LOADS, "delay_3x4"),
    ([10], [1, 5, 20], "delay_1x3"),
    ([10, 100], [1, 5], "delay_2x2"),
])
def test_a_table_of_another_size_gets_a_template_of_its_size(small, index_1, index_2, name):
    library = _grid(small, "dff_cell", "cell_rise", index_1, index_2)
    result, edits = _sized(library)
    template = result.group("lu_table_template", name)
    assert (template.get("variable_1"), template.get("variable_2")) == VARIABLES
    assert (_index(template, "index_1"), _index(template, "index_2")) == (index_1, index_2)
    assert Header.read(result).template(name).variables == VARIABLES
    assert _table(result, "cell_rise").name == name
    assert _table(result, "cell_fall").name == "delay_2x3"
    assert _template_names(result) == ["delay_2x3", name]
    assert sorted(str(e) for e in edits) == [
        f"add lu_table_template({name}): a template of each table size that the header lacks",
        f"set cell(dff_cell)/pin(Q)/timing(CK,rising_edge)/cell_rise: a table of "
        f"{len(index_1)} by {len(index_2)} points takes template {name}",
    ]


def test_a_table_of_its_template_size_keeps_it(small):
    library = _grid(small, "dff_cell", "cell_rise", [20, 200], [2, 6, 30])
    result, edits = _sized(library)
    assert edits == []
    assert _table(result, "cell_rise").name == "delay_2x3"
    assert _index(_table(result, "cell_rise"), "index_2") == [2, 6, 30]
    assert _template_names(result) == ["delay_2x3"]


def test_a_table_without_own_indices_keeps_its_template(small):
    table = _table(small, "cell_rise")
    table.remove(table.attribute("index_1"))
    table.remove(table.attribute("index_2"))
    result, edits = _sized(small)
    assert edits == [] and _template_names(result) == ["delay_2x3"]


@pytest.mark.parametrize("first, second", [(LOADS, [1, 2, 5, 20]), ([1, 2, 5, 20], LOADS)])
def test_the_template_takes_the_first_grid_of_its_size(small, first, second):
    library = _grid(small, "dff_cell", "cell_rise", [10, 100], first)
    library = _grid(library, "dff_cell", "cell_fall", [10, 100], second)
    result, _ = _sized(library)
    assert _index(result.group("lu_table_template", "delay_2x4"), "index_2") == first
    assert _index(_table(result, "cell_rise"), "index_2") == first
    assert _index(_table(result, "cell_fall"), "index_2") == second
    assert _table(result, "cell_fall").name == "delay_2x4"
    assert _template_names(result) == ["delay_2x3", "delay_2x4"]


@pytest.mark.parametrize("rise, fall", [((SLEWS, [1, 5, 20]), ([10, 100], LOADS)),
                                        (([10, 100], LOADS), (SLEWS, [1, 5, 20]))])
def test_templates_follow_the_kit_one_smallest_first(small, tmp_path, rise, fall):
    library = _grid(small, "dff_cell", "cell_rise", *rise)
    library = _grid(library, "dff_cell", "cell_fall", *fall)
    result, edits = _sized(library)
    assert _template_names(result) == ["delay_2x3", "delay_2x4", "delay_3x3"]
    assert len([e for e in edits if e.action == "add"]) == 2
    written = parse_file(write_library(result, tmp_path / "small.lib", source=library, edits=edits))
    assert written == result


def test_an_existing_template_of_the_size_is_used(small):
    library = _grid(small, "dff_cell", "cell_rise", [10, 100], LOADS)
    first, _ = size_templates(library)
    again = _grid(first, "dff_cell", "cell_fall", [10, 100], [1, 2, 5, 20])
    result, edits = _sized(again)
    assert [e.action for e in edits] == ["set"]
    assert _table(result, "cell_fall").name == "delay_2x4"
    assert _template_names(result) == ["delay_2x3", "delay_2x4"]


def test_an_existing_template_with_other_variables_is_refused(small):
    library = _grid(small, "dff_cell", "cell_rise", [10, 100], LOADS)
    library, _ = size_templates(library)
    library.group("lu_table_template", "delay_2x4").set("variable_2", "input_net_transition")
    library = _grid(library, "dff_cell", "cell_fall", [10, 100], LOADS)
    with pytest.raises(LibertyError, match="template delay_2x4 differs from delay_2x3 in its type or variables"):
        size_templates(library)


def test_an_existing_template_of_another_size_is_refused(small):
    template = small.group("lu_table_template", "delay_2x3")
    wrong = Group("lu_table_template", ["delay_3x3"], [s.clone() for s in template.statements])
    small.add(wrong, small.statements.index(template) + 1)
    library = _grid(small, "dff_cell", "cell_rise", SLEWS, [1, 5, 20])
    with pytest.raises(LibertyError, match="template delay_3x3 is not of 3 by 3 points"):
        size_templates(library)


def test_a_table_naming_a_missing_template_is_refused(small):
    _table(small, "cell_rise").names = ["delay_9x9"]
    with pytest.raises(LibertyError, match=r"cell_rise names template delay_9x9, which the header lacks"):
        size_templates(small)


def test_a_table_of_more_indices_than_its_template_is_refused(small):
    template = small.group("lu_table_template", "delay_2x3")
    template.remove(template.attribute("index_2"))
    template.remove(template.attribute("variable_2"))
    with pytest.raises(LibertyError, match="has 2 indices, template delay_2x3 1"):
        size_templates(small)


def test_a_garbled_index_is_refused(small):
    _table(small, "cell_rise").attribute("index_2").texts = ['"1, x, 20"']
    with pytest.raises(LibertyError, match="not a list of numbers"):
        size_templates(small)


@pytest.mark.parametrize("name, sizes, sized", [
    ("TIMING_DELAY_7x7ds1", [7, 9, None], "TIMING_DELAY_7x9"),
    ("TIMING_DELAY_7x7ds1", [9, 7, None], "TIMING_DELAY_9x7"),
    ("delay_2x3", [3, 4, None], "delay_3x4"),
    ("passive_POWER_7x1ds1", [9, None, None], "passive_POWER_9x1"),
    ("delay2_2x3", [3, 3, None], "delay2_3x3"),
    ("delay", [3, 4, None], "delay_3x4"),
])
def test_sized_name(name, sizes, sized):
    assert sized_name(name, sizes) == sized


# the kit's tables

def test_kit_tables_of_nine_and_eight_loads(typ):
    library, _ = subset(typ, [CELL])
    slews = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    loads = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    nine = sorted(loads + [0.012, 0.24])
    eight = sorted(loads + [0.012])
    library = _grid(library, CELL, "cell_rise", slews, nine)
    library = _grid(library, CELL, "rise_transition", slews, eight)
    library = _grid(library, CELL, "cell_fall", slews, [x * 1.1 for x in loads])
    result, edits = _sized(library)
    timing = result.cell(CELL).pin("Q").timings()
    timing = [t for t in timing if _rising(t)][0]
    assert timing.group("cell_rise").name == "TIMING_DELAY_7x9"
    assert timing.group("rise_transition").name == "TIMING_DELAY_7x8"
    assert timing.group("cell_fall").name == "TIMING_DELAY_7x7ds1"
    assert timing.group("fall_transition").name == "TIMING_DELAY_7x7ds1"
    header = Header.read(result)
    kit_template = header.template("TIMING_DELAY_7x7ds1")
    for name, grid in (("TIMING_DELAY_7x8", eight), ("TIMING_DELAY_7x9", nine)):
        template = header.template(name)
        assert (template.kind, template.variables) == (kit_template.kind, kit_template.variables)
        assert list(template.index_1) == slews and list(template.index_2) == grid
    names = _template_names(result)
    position = names.index("TIMING_DELAY_7x7ds1")
    assert names[position:position + 3] == ["TIMING_DELAY_7x7ds1", "TIMING_DELAY_7x8", "TIMING_DELAY_7x9"]
    assert len([e for e in edits if e.action == "add"]) == 2


# merge

def _cell_library(small, name, index_1, index_2):
    """A cell library of small's dff_cell called NAME, its cell_rise on the grid, templates sized."""
    library, _ = subset(small, ["dff_cell"])
    library.cell("dff_cell").names = [name]
    library = _grid(library, name, "cell_rise", index_1, index_2)
    library, _ = size_templates(library)
    library.source = f"{name}.lib"
    return library


def _merged(libraries, tmp_path):
    result, edits = merge(libraries)
    assert undeclared(libraries[0], result, edits) == []
    written = parse_file(write_library(result, tmp_path / "merged.lib", source=libraries[0], edits=edits))
    assert written == result
    return result, edits


def test_merge_joins_libraries_with_different_added_templates(small, tmp_path):
    first = _cell_library(small, "one", [10, 100], LOADS)
    second = _cell_library(small, "two", SLEWS, [1, 5, 20])
    result, edits = _merged([first, second], tmp_path)
    assert [cell.name for cell in result.cells()] == ["one", "two"]
    assert _template_names(result) == ["delay_2x3", "delay_3x3", "delay_2x4"]
    assert [str(e) for e in edits] == [
        "add cell(two): cell merged from input 2 (two.lib)",
        "add lu_table_template(delay_3x3): template of input 2 (two.lib), not in the inputs before it",
    ]
    template = result.group("lu_table_template", "delay_3x3")
    assert (template.get("variable_1"), template.get("variable_2")) == VARIABLES
    assert _index(template, "index_1") == SLEWS
    Header.read(result)


def test_merge_joins_them_in_the_other_order(small, tmp_path):
    first = _cell_library(small, "one", [10, 100], LOADS)
    second = _cell_library(small, "two", SLEWS, [1, 5, 20])
    result, edits = _merged([second, first], tmp_path)
    assert _template_names(result) == ["delay_2x3", "delay_2x4", "delay_3x3"]
    assert [e.path for e in edits] == ["cell(one)", "lu_table_template(delay_2x4)"]


def test_merge_of_equal_templates_declares_nothing_more(small, tmp_path):
    first = _cell_library(small, "one", [10, 100], LOADS)
    second = _cell_library(small, "two", [10, 100], LOADS)
    _, edits = _merged([first, second], tmp_path)
    assert [e.path for e in edits] == ["cell(two)"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_merge_refuses_one_name_with_other_variables(small, order):
    libraries = [_cell_library(small, "one", [10, 100], LOADS), _cell_library(small, "two", [10, 100], LOADS)]
    libraries[1].group("lu_table_template", "delay_2x4").set("variable_1", "constrained_pin_transition")
    libraries = [libraries[i] for i in order]
    later = f"{['one', 'two'][order[1]]}.lib"
    earlier = f"{['one', 'two'][order[0]]}.lib"
    with pytest.raises(LibertyError, match=rf"merge: template delay_2x4 of input 2 \({later}\) differs from that "
                                           rf"of input 1 \({earlier}\) in its type or variables"):
        merge(libraries)


def test_merge_refuses_one_name_of_another_type(small):
    first = _cell_library(small, "one", [10, 100], LOADS)
    second = _cell_library(small, "two", [10, 100], LOADS)
    second.group("lu_table_template", "delay_2x4").type = "power_lut_template"
    with pytest.raises(LibertyError, match="template delay_2x4 of input 2 .* differs .* in its type or variables"):
        merge([first, second])


def test_merge_refuses_one_name_with_another_variable_count(small):
    first = _cell_library(small, "one", [10, 100], LOADS)
    second = _cell_library(small, "two", [10, 100], LOADS)
    template = second.group("lu_table_template", "delay_2x4")
    template.remove(template.attribute("variable_2"))
    with pytest.raises(LibertyError, match="template delay_2x4 of input 2 .* in its type or variables"):
        merge([first, second])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_merge_keeps_the_first_index_values_when_every_table_has_its_own(small, tmp_path, order):
    grids = [LOADS, [1, 2, 5, 20]]
    libraries = [_cell_library(small, "one", [10, 100], grids[0]), _cell_library(small, "two", [10, 100], grids[1])]
    libraries = [libraries[i] for i in order]
    result, edits = _merged(libraries, tmp_path)
    assert _index(result.group("lu_table_template", "delay_2x4"), "index_2") == grids[order[0]]
    assert _template_names(result) == ["delay_2x3", "delay_2x4"]
    kept = [e for e in edits if e.path == "lu_table_template(delay_2x4)"]
    assert [e.action for e in kept] == ["set"]
    assert kept[0].reason.startswith(f"index values of input 1 ({['one', 'two'][order[0]]}.lib) kept")
    for cell, grid in zip(("one", "two"), grids):
        assert _index(_table(result, "cell_rise", cell), "index_2") == grid


@pytest.mark.parametrize("leaning", ["one", "two"])
def test_merge_refuses_other_index_values_when_a_table_leans_on_the_template(small, leaning):
    libraries = {"one": _cell_library(small, "one", [10, 100], LOADS),
                 "two": _cell_library(small, "two", [10, 100], [1, 2, 5, 20])}
    table = _table(libraries[leaning], "cell_rise", leaning)
    table.remove(table.attribute("index_2"))
    position = 1 if leaning == "one" else 2
    with pytest.raises(LibertyError, match=rf"merge: template delay_2x4 has other index values in input 2 "
                                           rf"\(two.lib\) than in input 1 \(one.lib\), and "
                                           rf"cell\({leaning}\)/pin\(Q\)/timing\(CK,rising_edge\)/cell_rise of "
                                           rf"input {position} \({leaning}.lib\) takes its index_2 from the template"):
        merge([libraries["one"], libraries["two"]])


def test_merge_still_refuses_another_header_difference(small):
    first = _cell_library(small, "one", [10, 100], LOADS)
    second = _cell_library(small, "two", SLEWS, [1, 5, 20])
    second.set("nom_voltage", "1.2")
    with pytest.raises(LibertyError, match="header of input 2 .* differs .* at nom_voltage"):
        merge([first, second])
    with pytest.raises(LibertyError, match="header of input 2 .* differs .* at nom_voltage"):
        merge([second, first])


def test_merge_refuses_two_templates_of_one_name_in_one_input(small):
    first = _cell_library(small, "one", [10, 100], LOADS)
    second = _cell_library(small, "two", [10, 100], LOADS)
    second.add(second.group("lu_table_template", "delay_2x4").clone(), 0)
    with pytest.raises(LibertyError, match="two templates called delay_2x4"):
        merge([first, second])
