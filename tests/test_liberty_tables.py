from pathlib import Path

import pytest

from soleak import kit
from soleak.liberty import Group, LibertyError, parse_file, read_table
from soleak.liberty.tables import table_templates

CASES = Path(__file__).parent / "cases" / "liberty"
PAD_TIMING = "cell(pad_in)/pin(Y)/timing(PAD)"
PAD_POWER = "cell(pad_in)/pin(Y)/internal_power(PAD)"
ANALOG_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


@pytest.fixture
def pad():
    return parse_file(CASES / "pad.lib")


@pytest.fixture(scope="module", params=[path.name for path in kit.liberty_files("sg13g2_io")])
def io(request):
    return parse_file(next(p for p in kit.liberty_files("sg13g2_io") if p.name == request.param))


def _analog_tables(library):
    timings = library.cell("sg13g2_IOPadAnalog").pin("pad").timings()
    assert len(timings) == 1
    return [timings[0].group(kind) for kind in ANALOG_KINDS]


def _tables(library):
    return [(path, group) for path, group in library.walk()
            if isinstance(group, Group) and group.attributes("values")]


# templates

def test_a_table_takes_both_indices_from_its_template(pad):
    table = read_table(pad.find(f"{PAD_TIMING}/cell_rise"), pad)
    assert table.index_1.tolist() == [10, 100] and table.index_2.tolist() == [1, 5, 20]
    assert table.values.tolist() == [[30.5, 41.25, 80], [52, 63.125, 101.5]]


def test_a_table_takes_only_the_index_it_lacks(pad):
    table = read_table(pad.find(f"{PAD_TIMING}/cell_fall"), pad)
    assert table.index_1.tolist() == [10, 100] and table.index_2.tolist() == [2, 6, 30]


def test_a_power_table_takes_its_index_from_a_power_template(pad):
    table = read_table(pad.find(f"{PAD_POWER}/rise_power"), pad)
    assert table.index_1.tolist() == [10, 50, 100] and table.index_2 is None
    assert table.values.tolist() == [0.5, 0.75, 1.25]


def test_templates_may_be_given_by_name(pad):
    templates = table_templates(pad)
    assert list(templates) == ["delay_2x3", "power_3"]
    table = read_table(pad.find(f"{PAD_TIMING}/cell_rise"), templates)
    assert table.index_2.tolist() == [1, 5, 20]


def test_a_table_without_indices_and_no_library_fails(pad):
    with pytest.raises(LibertyError, match=r"cell_rise \(delay_2x3\): a table without indices must hold one value$"):
        read_table(pad.find(f"{PAD_TIMING}/cell_rise"))


def test_a_table_of_an_unknown_template_fails(pad):
    table = pad.find(f"{PAD_TIMING}/cell_rise")
    table.names = ["delay_9x9"]
    with pytest.raises(LibertyError, match=r"cell_rise \(delay_9x9\): a table without indices must hold one value, "
                                           r"and the library has no template delay_9x9"):
        read_table(table, pad)


def test_a_template_without_indices_gives_none(pad):
    template = pad.group("lu_table_template", "delay_2x3")
    for name in ("index_1", "index_2"):
        template.remove(template.attribute(name))
    with pytest.raises(LibertyError, match=r"a table without indices must hold one value, and template delay_2x3 "
                                           r"has none either"):
        read_table(pad.find(f"{PAD_TIMING}/cell_rise"), pad)


@pytest.mark.parametrize("rows, reason", [
    (['"30.5, 41.25, 80"'], r"1 rows of values for 2 index_1 entries \(index_1 of template delay_2x3\)"),
    (['"30.5, 41.25, 80"', '"52, 63.125, 101.5"', '"1, 2, 3"'], "3 rows of values for 2 index_1 entries"),
    (['"30.5, 41.25"', '"52, 63.125"'], r"row 1 holds 2 values for 3 index_2 entries \(index_2 of template"),
    (['"30.5, 41.25, 80, 90"', '"52, 63.125, 101.5, 110"'], "row 1 holds 4 values for 3 index_2 entries"),
])
def test_values_must_fit_the_template_indices(pad, rows, reason):
    table = pad.find(f"{PAD_TIMING}/cell_rise")
    table.attribute("values").texts = rows
    with pytest.raises(LibertyError, match=reason):
        read_table(table, pad)


def test_a_power_table_must_fit_its_template(pad):
    table = pad.find(f"{PAD_POWER}/rise_power")
    table.attribute("values").texts = ['"0.5, 0.75"']
    with pytest.raises(LibertyError, match=r"values must be one row of 3 numbers \(index_1 of template power_3\)"):
        read_table(table, pad)


def test_own_indices_need_no_template(pad):
    table = pad.find(f"{PAD_TIMING}/cell_fall")
    table.names = ["delay_9x9"]
    table.statements.insert(0, pad.group("lu_table_template", "delay_2x3").attribute("index_1").clone())
    assert read_table(table, pad).index_2.tolist() == [2, 6, 30]


def test_two_templates_of_one_name_fail(pad):
    pad.statements.insert(0, pad.group("power_lut_template", "power_3").clone())
    with pytest.raises(LibertyError, match=r"library pad \(.*pad.lib\): two templates called power_3"):
        read_table(pad.find(f"{PAD_POWER}/rise_power"), pad)


def test_a_template_with_a_third_index_is_refused(pad):
    template = pad.group("lu_table_template", "delay_2x3")
    template.add(template.attribute("index_1").clone())
    template.statements[-1].name = "index_3"
    with pytest.raises(LibertyError, match="three-dimensional tables are not read"):
        read_table(pad.find(f"{PAD_TIMING}/cell_rise"), pad)


# the kit's sg13g2_io libraries

def test_the_analog_pad_tables_read_with_their_template(io):
    for group in _analog_tables(io):
        with pytest.raises(LibertyError, match="a table without indices must hold one value"):
            read_table(group)
        table = read_table(group, io)
        assert table.index_1.tolist() == [10, 200] and table.index_2.tolist() == [500, 30000], group.label()
        assert table.values.shape == (2, 2)


def test_every_io_table_reads_with_its_library(io):
    tables = _tables(io)
    assert len(tables) > 100
    for path, group in tables:
        table = read_table(group, io)
        expected = tuple(len(index) for index in (table.index_1, table.index_2) if index is not None)
        assert table.values.shape == expected, path
