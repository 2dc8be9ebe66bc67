import math
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from soleak import kit
from soleak.liberty import (
    Attribute, Edit, Group, Header, LibertyError, WriteError, add_power_pins, differences, merge, parse_file,
    read_factors, read_table, remove_attributes, remove_groups, rename_corner, round5, scale, set_attribute, subset,
    undeclared, write_library,
)
from soleak.liberty.operations import unreadable

CASES = Path(__file__).parent / "cases" / "liberty"
CELL = "sg13g2_dfrbp_2"
CONSTRAINTS = {"setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width"}
STANDBY = SimpleNamespace(name="sensor_standby", vdd=0.9, temp=25.0)


@pytest.fixture(scope="module")
def typ():
    return parse_file(kit.stdcell_liberty("typ_1p20V_25C"))


@pytest.fixture(scope="module")
def single(typ):
    return subset(typ, [CELL])


@pytest.fixture
def small():
    return parse_file(CASES / "small.lib")


def _arcs(cell):
    return [(pin.name, t.get("related_pin"), t.get("timing_type"), t.get("timing_sense"), t.get("when"))
            for pin in cell.pins() for t in pin.timings()]


def _constraint(group):
    return group.type == "internal_power" or (group.type == "timing" and group.get("timing_type") in CONSTRAINTS)


def _declared(source, result, edits):
    assert undeclared(source, result, edits) == []


# subset

def test_subset_keeps_the_cell_and_the_header(typ, single):
    library, edits = single
    assert [cell.name for cell in library.cells()] == [CELL]
    assert len(edits) == 83 and all(e.action == "remove" and e.path.startswith("cell(") for e in edits)
    assert differences(typ.cell(CELL), library.cell(CELL), f"cell({CELL})") == []
    cell = library.cell(CELL)
    assert cell.group("ff", "IQ,IQN").get("next_state") == "D"
    assert [pin.get("function") for pin in cell.pins()][:2] == ["IQ", "IQN"]
    assert _arcs(cell) == _arcs(typ.cell(CELL))
    header = [s for s in typ.statements if not (isinstance(s, Group) and s.type == "cell")]
    assert [s for s in library.statements if not (isinstance(s, Group) and s.type == "cell")] == header
    _declared(typ, library, edits)


def test_subset_is_a_copy(typ, single):
    library, _ = single
    assert library.cell(CELL) is not typ.cell(CELL)
    library.cell(CELL).set("area", "1")
    assert typ.cell(CELL).get("area") != "1"
    library.cell(CELL).set("area", typ.cell(CELL).get("area"))


def test_subset_of_an_unknown_cell_fails(typ):
    with pytest.raises(LibertyError, match="no cell sg13g2_nocell"):
        subset(typ, [CELL, "sg13g2_nocell"])


# merge

def test_merge_joins_split_libraries(typ, single):
    other, _ = subset(typ, ["sg13g2_dlhq_1"])
    merged, edits = merge([single[0], other])
    assert [cell.name for cell in merged.cells()] == [CELL, "sg13g2_dlhq_1"]
    assert [str(e) for e in edits] == ["add cell(sg13g2_dlhq_1): cell merged from input 2 (" + str(typ.source) + ")"]
    _declared(single[0], merged, edits)


def test_merge_refuses_a_cell_in_two_inputs(single):
    with pytest.raises(LibertyError, match=f"cell {CELL} is in input 1 .* and in input 2 "):
        merge([single[0], single[0]])


def test_merge_refuses_differing_headers(typ, single):
    other, _ = subset(typ, ["sg13g2_dlhq_1"])
    other.set("nom_voltage", "1.25")
    with pytest.raises(LibertyError, match="header of input 2 .* differs .* at nom_voltage"):
        merge([single[0], other])
    with pytest.raises(LibertyError, match="header of input 2 .* differs .* at nom_voltage"):
        merge([other, single[0]])


def test_merge_refuses_a_differing_library_name(single):
    renamed, _ = rename_corner(single[0], STANDBY, "sg13g2_stdcell_sensor_standby")
    stripped, _ = subset(renamed, [])
    with pytest.raises(LibertyError, match="differs .* at library"):
        merge([single[0], stripped])


def test_merge_of_nothing_fails():
    with pytest.raises(LibertyError, match="at least one library"):
        merge([])


# rename_corner

def test_rename_corner(single):
    library, _ = single
    renamed, edits = rename_corner(library, STANDBY, "sg13g2_stdcell_sensor_standby")
    header = Header.read(renamed)
    assert renamed.name == "sg13g2_stdcell_sensor_standby"
    assert header.default_operating_conditions == "sensor_standby"
    assert header.conditions.voltage == 0.9 and header.conditions.temperature == 25.0
    assert header.nom_voltage == 0.9 and header.nom_temperature == 25.0
    assert header.nom_process == Header.read(library).nom_process
    assert {e.path for e in edits} == {
        "library", "operating_conditions(sg13g2_stdcell_typ_1p20V_25C)", "operating_conditions(sensor_standby)",
        "default_operating_conditions", "nom_voltage", "nom_temperature"}
    _declared(library, renamed, edits)
    assert library.name == "sg13g2_stdcell_typ_1p20V_25C"


def test_rename_corner_moves_the_supply_of_voltage_map(single):
    powered, _ = add_power_pins(single[0], CELL, ("VDD", "VSS"), 1.2)
    renamed, edits = rename_corner(powered, STANDBY, "sg13g2_stdcell_sensor_standby")
    assert Header.read(renamed).voltage_map == {"VDD": 0.9, "VSS": 0.0}
    _declared(powered, renamed, edits)


@pytest.fixture
def pad():
    return parse_file(CASES / "pad.lib")


def test_rename_corner_refuses_a_library_of_several_supplies(pad):
    with pytest.raises(LibertyError, match=r"library pad \(.*pad.lib\): output_voltage \(core\) follows one of "
                                           r"the library's supplies"):
        rename_corner(pad, STANDBY, "pad_standby")
    pad.remove(pad.group("output_voltage", "core"))
    pad.statements.insert(1, Group("input_voltage", ["pad"], [Attribute("vih", "3"), Attribute("vil", "0")]))
    with pytest.raises(LibertyError, match=r"library pad .*: input_voltage \(pad\) follows one"):
        rename_corner(pad, STANDBY, "pad_standby")


def test_rename_corner_of_a_library_without_supply_groups(pad):
    pad.remove(pad.group("output_voltage", "core"))
    renamed, edits = rename_corner(pad, STANDBY, "pad_standby")
    assert Header.read(renamed).voltage_map == {"vdd": 0.9, "iovdd": 3.0, "vss": 0.0}
    _declared(pad, renamed, edits)


def test_rename_corner_without_default_conditions_fails(small):
    small.remove(small.attribute("default_operating_conditions"))
    with pytest.raises(LibertyError, match="no default_operating_conditions"):
        rename_corner(small, STANDBY, "small_standby")


# remove_groups and remove_attributes

def test_remove_constraint_groups(single):
    library, _ = single
    result, edits = remove_groups(library, CELL, _constraint, "not measured in this release")
    cell = result.cell(CELL)
    assert {t.get("timing_type") for p in cell.pins() for t in p.timings()} == {"rising_edge", "clear", "preset"}
    assert not [g for _, g in cell.walk() if isinstance(g, Group) and g.type == "internal_power"]
    assert "remove cell(sg13g2_dfrbp_2)/pin(D)/timing(CLK,setup_rising): not measured in this release" in map(str, edits)
    assert len(edits) == 26
    assert cell.group("ff", "IQ,IQN") is not None
    _declared(library, result, edits)
    assert len(library.cell(CELL).pin("D").timings()) == 2


def test_remove_one_of_two_like_siblings(small):
    result, edits = remove_groups(small, "dff_cell", lambda g: g.get("sdf_cond") is not None, "test")
    assert [e.path for e in edits] == ["cell(dff_cell)/pin(CK)/timing(CK,min_pulse_width,RN)#2"]
    _declared(small, result, edits)
    result, edits = remove_groups(small, "dff_cell", lambda g: g.type == "timing" and g.get("sdf_cond") is None, "test")
    assert [e.path for e in edits] == ["cell(dff_cell)/pin(CK)/timing(CK,min_pulse_width,RN)#1",
                                       "cell(dff_cell)/pin(Q)/timing(CK,rising_edge)"]
    _declared(small, result, edits)


def test_remove_groups_of_an_unknown_cell_fails(small):
    with pytest.raises(LibertyError, match="no groups cell \\(nocell\\)"):
        remove_groups(small, "nocell", lambda g: True, "test")


def test_remove_attributes_at_any_depth(single):
    library, _ = single
    result, edits = remove_attributes(library, CELL, ["sdf_edges", "nextstate_type"], "not written")
    assert not [s for _, s in result.cell(CELL).walk() if getattr(s, "name", None) in ("sdf_edges", "nextstate_type")]
    assert "remove cell(sg13g2_dfrbp_2)/pin(Q)/timing(CLK,rising_edge)/sdf_edges: not written" in map(str, edits)
    _declared(library, result, edits)



def test_remove_header_attributes_leaves_the_cells(single):
    library, _ = single
    assert library.get("default_cell_leakage_power") is not None
    result, edits = remove_attributes(library, None, ["default_cell_leakage_power", "area"], "not written")
    assert result.get("default_cell_leakage_power") is None
    assert result.cell(CELL).get("area") == library.cell(CELL).get("area")
    assert [str(edit) for edit in edits] == ["remove default_cell_leakage_power: not written"]
    _declared(library, result, edits)


# set_attribute

def test_set_attribute_rounds_numbers(single):
    library, _ = single
    result, edits = set_attribute(library, f"cell({CELL})/pin(CLK)", "capacitance", 0.00123456789)
    assert result.cell(CELL).pin("CLK").attribute("capacitance").text == "0.0012346"
    assert [str(e) for e in edits] == [f"set cell({CELL})/pin(CLK)/capacitance: capacitance set to 0.0012346"]
    _declared(library, result, edits)


def test_set_attribute_in_the_header(small):
    result, edits = set_attribute(small, "library", "comment", '"made up"', "note")
    assert result.get("comment") == "made up"
    assert [e.path for e in edits] == ["comment"]


def test_set_attribute_on_a_missing_path_fails(small):
    with pytest.raises(LibertyError, match="nothing called pin\\(X\\)"):
        set_attribute(small, "cell(dff_cell)/pin(X)", "capacitance", 1.0)


# add_power_pins

def test_add_power_pins(single):
    library, _ = single
    result, edits = add_power_pins(library, CELL, ("VDD", "VSS"), 0.9)
    assert Header.read(result).voltage_map == {"VDD": 0.9, "VSS": 0.0}
    cell = result.cell(CELL)
    vdd = cell.group("pg_pin", "VDD")
    assert (vdd.get("pg_type"), vdd.get("voltage_name")) == ("primary_power", "VDD")
    vss = cell.group("pg_pin", "VSS")
    assert (vss.get("pg_type"), vss.get("voltage_name")) == ("primary_ground", "VSS")
    for pin in cell.pins():
        assert (pin.get("related_power_pin"), pin.get("related_ground_pin")) == ("VDD", "VSS")
    assert len(edits) == 2 + 2 + 2 * len(cell.pins())
    _declared(library, result, edits)


def test_add_power_pins_twice_keeps_one_voltage_map(typ):
    library, _ = subset(typ, [CELL, "sg13g2_lgcp_1"])
    first, _ = add_power_pins(library, CELL, ("VDD", "VSS"), 0.9)
    second, edits = add_power_pins(first, "sg13g2_lgcp_1", ("VSS", "VDD"), 0.9)
    assert len(second.attributes("voltage_map")) == 2
    internal = second.cell("sg13g2_lgcp_1").pin("int_GATE")
    assert internal.get("related_power_pin") is None
    assert not [e for e in edits if e.path.startswith("voltage_map")]
    _declared(first, second, edits)


@pytest.mark.parametrize("supplies, vdd, reason", [
    (("VDD", "VSS", "VNW"), 0.9, "supply VNW is neither"),
    (("VDD",), 0.9, "one power and one ground"),
    (("VDD", "VDD", "VSS"), 0.9, "one power and one ground"),
])
def test_add_power_pins_refuses_bad_supplies(single, supplies, vdd, reason):
    with pytest.raises(LibertyError, match=reason):
        add_power_pins(single[0], CELL, supplies, vdd)


def test_add_power_pins_refuses_another_supply_voltage(single):
    first, _ = add_power_pins(single[0], CELL, ("VDD", "VSS"), 0.9)
    with pytest.raises(LibertyError, match="voltage_map VDD is 0.9, not 1.2"):
        add_power_pins(first, CELL, ("VDD", "VSS"), 1.2)


def test_add_power_pins_refuses_a_second_pass(single):
    first, _ = add_power_pins(single[0], CELL, ("VDD", "VSS"), 0.9)
    with pytest.raises(LibertyError, match="already has pg_pin"):
        add_power_pins(first, CELL, ("VDD", "VSS"), 0.9)


# scale

FACTORS = CASES / "factors_2x3.toml"
Q_TIMING = "cell(dff_cell)/pin(Q)/timing(CK,rising_edge)"


def _values(library, path):
    return read_table(library.find(path)).values


def test_scale_by_a_factor(small):
    result, edits = scale(small, 1.1, cell="dff_cell", table="cell_rise")
    assert [str(e) for e in edits] == [f"set {Q_TIMING}/cell_rise/values: values scaled by 1.1"]
    old, new = _values(small, f"{Q_TIMING}/cell_rise"), _values(result, f"{Q_TIMING}/cell_rise")
    assert new.tolist() == [[round5(x * 1.1) for x in row] for row in old]
    assert new[0, 1] == 45.375 and new[1, 1] == 69.438
    assert np.array_equal(_values(result, f"{Q_TIMING}/cell_fall"), _values(small, f"{Q_TIMING}/cell_fall"))
    _declared(small, result, edits)


def test_scale_keeps_the_digits_of_each_value(small, tmp_path):
    table = small.find(f"{Q_TIMING}/cell_rise")
    table.attribute("values").texts = ['"2.3456, 2.34561, 1.234567"', '"30.5, 0.530652, 12345.6"']
    result, edits = scale(small, 1.1, table="cell_rise")
    # five digits at least, six and seven where the value has them
    assert result.find(f"{Q_TIMING}/cell_rise/values").texts == [
        '"2.5802, 2.58017, 1.358024"', '"33.55, 0.583717, 13580.2"']
    assert _values(result, f"{Q_TIMING}/cell_rise").tolist() == [
        [2.5802, 2.58017, 1.358024], [33.55, 0.583717, 13580.2]]
    written = parse_file(write_library(result, tmp_path / "small.lib", source=small, edits=edits))
    assert written == result


def test_scale_spells_a_long_value_in_seventeen_digits(small, tmp_path):
    table = small.find(f"{Q_TIMING}/cell_rise")
    table.attribute("values").texts = ['"0.12345678901234567890, 1, 2"', '"3, 4, 5"']
    result, edits = scale(small, 3, table="cell_rise")
    first = result.find(f"{Q_TIMING}/cell_rise/values").values[0].split(",")[0]
    assert first == f"{0.12345678901234567890 * 3:.17g}" and len(first) == 19
    written = parse_file(write_library(result, tmp_path / "small.lib", source=small, edits=edits))
    assert written == result


def test_scale_by_one_keeps_texts_of_other_spellings(small):
    table = small.find(f"{Q_TIMING}/cell_rise")
    texts = ['"1.00000,2.50, .5"', '"3e1, +4, 5.0E-1"']
    table.attribute("values").texts = texts
    result, _ = scale(small, 1, table="cell_rise")
    assert result.find(f"{Q_TIMING}/cell_rise/values").texts == texts
    # a product that differs prints every value
    result, _ = scale(small, 2, table="cell_rise")
    assert result.find(f"{Q_TIMING}/cell_rise/values").texts == ['"2, 5, 1"', '"60, 8, 1"']


def test_scale_of_a_kit_value_keeps_its_six_digits(typ):
    path = "cell(sg13g2_nand2_1)/pin(Y)/timing(B,combinational)/cell_rise"
    nand, _ = subset(typ, ["sg13g2_nand2_1"])
    assert _values(nand, path)[6, 1] == 0.530652
    result, _ = scale(nand, 1.1, table="cell_rise", related_pin="B")
    assert _values(result, path)[6, 1] == 0.583717
    same, _ = scale(nand, 1, table="cell_rise", related_pin="B")
    assert _values(same, path)[6, 1] == 0.530652


def test_scale_by_one_leaves_every_table(typ):
    result, edits = scale(typ, 1)
    assert len(edits) > 1000
    assert differences(typ, result) == []


def test_scale_by_a_factor_table_of_ones_leaves_the_tables(small, tmp_path):
    path = tmp_path / "ones.toml"
    path.write_text("index_1 = [10, 100]\nindex_2 = [1, 5, 20]\nvalues = [[1, 1, 1], [1, 1, 1]]\n")
    result, _ = scale(small, read_factors(path), pin="Q")
    assert differences(small, result) == []


def test_scale_keeps_the_rows(small):
    result, _ = scale(small, 2, table="cell_fall")
    assert result.find(f"{Q_TIMING}/cell_fall/values").texts == ['"56, 75, 140.5"', '"99.5, 116, 184"']


@pytest.mark.parametrize("factor", [0, 0.0, -0.0, -1e-300, -1.5, float("inf"), -float("inf"), float("nan")])
def test_scale_refuses_a_factor_that_is_not_finite_and_positive(small, factor):
    with pytest.raises(LibertyError, match="is not finite and positive"):
        scale(small, factor)


@pytest.mark.parametrize("factor", [True, "2", None])
def test_scale_refuses_a_factor_that_is_not_a_number(small, factor):
    with pytest.raises(LibertyError, match="is not a number"):
        scale(small, factor)


def test_scale_takes_factors_whose_products_opensta_reads(small, tmp_path):
    tiny, edits = scale(small, 1e-40)
    assert _values(tiny, f"{Q_TIMING}/cell_rise")[0, 0] == 3.05e-39
    write_library(tiny, tmp_path / "tiny.lib", source=small, edits=edits)
    huge, edits = scale(small, 3e36)
    assert _values(huge, f"{Q_TIMING}/cell_rise")[1, 2] == 3.045e38
    write_library(huge, tmp_path / "huge.lib", source=small, edits=edits)


# the limits of what OpenSTA reads, the text of the exact halfway points past the largest single-precision
# float and below the smallest
OVERFLOW = "340282356779733661637539395458142568448"
UNDERFLOW = ("7.00649232162408535461864791644958065640130970938257885878534141944895541342930300743319094181060791015625"
             "e-46")
ONE = "1.0000000000000000"
HALF = "0.50000000000000000"
Q_RISE_VALUES = f"{Q_TIMING}/cell_rise/values"


def _entries(small, rows):
    small.find(f"{Q_TIMING}/cell_rise").attribute("values").texts = ['"' + ", ".join(row) + '"' for row in rows]
    return small


def _refusal(library, factor, **choices):
    with pytest.raises(LibertyError) as error:
        scale(library, factor, **choices)
    return str(error.value)


@pytest.mark.parametrize("text, reason", [
    (OVERFLOW, "beyond"),
    ("-" + OVERFLOW, "beyond"),
    ("340282356779733661637539395458142568447.999", None),
    ("3.4028235677973366e38", None),
    ("3.4028235677973367e38", "beyond"),
    ("1e39", "beyond"),
    (UNDERFLOW, "below"),
    ("-" + UNDERFLOW, "below"),
    (UNDERFLOW.replace("625e-46", "626e-46"), None),
    ("7.006492321624086e-46", None),
    ("7.006492321624085e-46", "below"),
    ("1e-39", None),
    ("0", None),
    ("-0", None),
])
def test_the_limits_of_what_opensta_reads(text, reason):
    found = unreadable(text)
    assert (found.split()[0] if found else None) == reason


def test_scale_takes_a_product_just_inside_the_largest_float(small):
    library = _entries(small, [(HALF, HALF, HALF), (HALF, HALF, ONE)])
    result, _ = scale(library, float(2**128 - 2**103), table="cell_rise")
    assert result.find(Q_RISE_VALUES).texts[1].endswith('3.4028235677973366e+38"')


def test_scale_refuses_a_product_just_past_the_largest_float(small):
    library = _entries(small, [(HALF, HALF, HALF), (HALF, HALF, ONE)])
    factor = math.nextafter(float(2**128 - 2**103), math.inf)
    assert _refusal(library, factor, table="cell_rise") == (
        f"scale: {Q_RISE_VALUES} row 2, column 3: {ONE} times {factor!r} is 3.402823567797337e+38, beyond the "
        f"largest float that OpenSTA reads")


def test_scale_takes_a_product_just_inside_the_smallest_float(small):
    library = _entries(small, [(ONE, "0", "0"), ("0", "0", "0")])
    result, _ = scale(library, 2.0**-150, table="cell_rise")
    assert result.find(Q_RISE_VALUES).texts[0] == '"7.0064923216240854e-46, 0, 0"'


def test_scale_refuses_a_product_just_below_the_smallest_float(small):
    library = _entries(small, [("0", "0", "0"), ("0", ONE, "0")])
    factor = math.nextafter(2.0**-150, 0)
    assert _refusal(library, factor, table="cell_rise") == (
        f"scale: {Q_RISE_VALUES} row 2, column 2: {ONE} times {factor!r} is 7.0064923216240846e-46, below the "
        f"smallest float that OpenSTA reads, which it takes for zero")


def test_scale_refuses_a_product_that_underflows_to_zero(small):
    library = _entries(small, [("0", "1e-30", "0"), ("0", "0", "0")])
    assert _refusal(library, 1e-300, table="cell_rise") == (
        f"scale: {Q_RISE_VALUES} row 1, column 2: 1e-30 times 1e-300 is 0, zero where the value is not")


@pytest.mark.parametrize("value, factor", [("30.5", sys.float_info.max), ("2", 8.9884e307)])
def test_scale_refuses_a_product_that_is_not_finite(small, value, factor):
    # 2 times 8.9884e307 is finite, and its five digits are not
    library = _entries(small, [(value, "1", "1"), ("1", "1", "1")])
    assert _refusal(library, factor, table="cell_rise") == (
        f"scale: {Q_RISE_VALUES} row 1, column 1: {value} times {factor!r} is not finite")


@pytest.mark.parametrize("factors, reason", [
    ("[[1, 1e37, 1], [1e-47, 1, 1]]", "41.25 times 1e+37 is 4.125e+38, beyond"),
    ("[[1, 1e-47, 1], [1e37, 1, 1]]", "41.25 times 1e-47 is 4.125e-46, below"),
])
def test_scale_names_the_first_entry_that_opensta_would_not_read(small, tmp_path, factors, reason):
    path = _factor_file(tmp_path, f"index_1 = [10, 100]\nindex_2 = [1, 5, 20]\nvalues = {factors}\n")
    message = _refusal(small, read_factors(path), table="cell_rise")
    assert message.startswith(f"scale: {Q_RISE_VALUES} row 1, column 2: {reason}")


def _opensta(tmp_path, text):
    """What OpenSTA prints on reading TEXT as a Liberty file."""
    path = tmp_path / "read.lib"
    path.write_text(text)
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    done = subprocess.run([sta, "-no_init", "-no_splash"], input=f"read_liberty {path}\n", capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


@pytest.mark.sta
@pytest.mark.parametrize("text", [
    OVERFLOW, "340282356779733661637539395458142568447.999", "3.4028235677973366e+38", "3.402823567797337e+38",
    UNDERFLOW, UNDERFLOW.replace("625e-46", "626e-46"), "7.0064923216240854e-46", "7.0064923216240846e-46",
    "-" + OVERFLOW, "-3.4028235677973366e+38", "1e-39", "0",
])
def test_opensta_reads_what_the_limits_let_through(tmp_path, text):
    source = (CASES / "small.lib").read_text()
    assert '"30.5, 41.25, 80"' in source
    printed = _opensta(tmp_path, source.replace('"30.5, 41.25, 80"', f'"{text}, 41.25, 80"'))
    assert ("is not a float" in printed) == (unreadable(text) is not None), printed


@pytest.mark.sta
def test_opensta_reads_the_products_just_inside_the_limits(small, tmp_path):
    library = _entries(small, [(ONE, HALF, HALF), (HALF, HALF, ONE)])
    result, edits = scale(library, float(2**128 - 2**103), table="cell_rise")
    path = write_library(result, tmp_path / "large.lib", source=library, edits=edits)
    assert "3.4028235677973366e+38" in path.read_text()
    assert "is not a float" not in _opensta(tmp_path, path.read_text())
    library = _entries(parse_file(CASES / "small.lib"), [(ONE, "0", "0"), ("0", "0", ONE)])
    result, edits = scale(library, 2.0**-150, table="cell_rise")
    path = write_library(result, tmp_path / "small.lib", source=library, edits=edits)
    assert "7.0064923216240854e-46" in path.read_text()
    assert "is not a float" not in _opensta(tmp_path, path.read_text())


def test_scale_by_a_factor_table(small, tmp_path):
    factors = read_factors(FACTORS)
    result, edits = scale(small, factors, pin="Q", table=["cell_rise", "cell_fall"])
    assert [e.path for e in edits] == [f"{Q_TIMING}/cell_rise/values", f"{Q_TIMING}/cell_fall/values"]
    assert edits[0].reason == f"values scaled by the factor table {FACTORS}"
    # every corner of the factor table differs
    corners = [factors.values[i, j] for i in (0, -1) for j in (0, -1)]
    assert len(set(corners)) == 4
    for kind in ("cell_rise", "cell_fall"):
        old, new = _values(small, f"{Q_TIMING}/{kind}"), _values(result, f"{Q_TIMING}/{kind}")
        for i in range(2):
            for j in range(3):
                assert new[i, j] == round5(old[i, j] * factors.values[i, j]), (kind, i, j)
    assert _values(result, f"{Q_TIMING}/cell_rise").tolist() == [[15.25, 41.25, 160], [156, 78.906, 406]]
    written = parse_file(write_library(result, tmp_path / "small.lib", source=small, edits=edits))
    assert written == result


def test_scale_by_a_factor_table_on_the_template_indices(small):
    table = small.find(f"{Q_TIMING}/cell_rise")
    for name in ("index_1", "index_2"):
        table.remove(table.attribute(name))
    result, _ = scale(small, read_factors(FACTORS), table="cell_rise")
    assert result.find(f"{Q_TIMING}/cell_rise/values").texts == ['"15.25, 41.25, 160"', '"156, 78.906, 406"']


def test_scale_by_a_factor_table_refuses_values_that_do_not_fit_the_template(small):
    table = small.find(f"{Q_TIMING}/cell_rise")
    for name in ("index_1", "index_2"):
        table.remove(table.attribute(name))
    table.attribute("values").texts = ['"30.5, 41.25"', '"52, 63.125"']
    with pytest.raises(LibertyError, match=rf"scale: {Q_TIMING.replace('(', '.').replace(')', '.')}/cell_rise: "
                                           r"cell_rise \(delay_2x3\): row 1 holds 2 values for 3 index_2 entries "
                                           r"\(index_2 of template delay_2x3\)"):
        scale(small, read_factors(FACTORS), table="cell_rise")


def test_scale_by_a_factor_table_on_a_kit_table_of_template_indices(tmp_path):
    library = parse_file(next(p for p in kit.liberty_files("sg13g2_io") if p.name == "sg13g2_io_dummy.lib"))
    analog, _ = subset(library, ["sg13g2_IOPadAnalog"])
    path = tmp_path / "factors.toml"
    path.write_text("index_1 = [10, 200]\nindex_2 = [500, 30000]\nvalues = [[0.5, 1.0], [2.0, 4.0]]\n")
    result, edits = scale(analog, read_factors(path), table="cell_rise")
    assert [e.path for e in edits] == ["cell(sg13g2_IOPadAnalog)/pin(pad)/timing(pad,combinational)/cell_rise/values"]
    assert result.find(edits[0].path).texts == ['"500, 1000"', '"2000, 4000"']
    _declared(analog, result, edits)


@pytest.mark.parametrize("index_1, index_2", [
    ([10, 100], [1, 5, 25]),
    ([10, 200], [1, 5, 20]),
    ([10, 100], [1, 5]),
    ([10, 50, 100], [1, 5, 20]),
])
def test_scale_refuses_a_factor_table_of_other_indices(small, tmp_path, index_1, index_2):
    values = [[1.0] * len(index_2) for _ in index_1]
    path = tmp_path / "factors.toml"
    path.write_text(f"index_1 = {index_1}\nindex_2 = {index_2}\nvalues = {values}\n")
    with pytest.raises(LibertyError, match=f"2 chosen tables have other indices than the factor table {path}, "
                                           f"the first {Q_TIMING.replace('(', '.').replace(')', '.')}/cell_rise; "
                                           "tables are not interpolated"):
        scale(small, read_factors(path), table=["cell_rise", "cell_fall"])


def test_scale_refuses_a_factor_table_on_one_table_of_other_indices(small):
    table = small.find(f"{Q_TIMING}/cell_fall")
    table.find("index_1").texts = ['"10, 101"']
    with pytest.raises(LibertyError, match=r"1 chosen tables .* the first .*/cell_fall;"):
        scale(small, read_factors(FACTORS), pin="Q")


@pytest.mark.parametrize("choices, named", [
    ({"cell": "nocell"}, "cell nocell chooses no table"),
    ({"cell": "gate_cell"}, "cell gate_cell chooses no table"),
    ({"cell": "dff_cell", "pin": "D"}, "cell dff_cell, pin D chooses no table"),
    ({"timing_type": "combinational"}, "timing_type combinational chooses no table"),
    ({"related_pin": "RN", "table": "cell_rise"}, "related_pin RN, table cell_rise chooses no table"),
    ({"table": "fall_constraint"}, "table fall_constraint chooses no table"),
])
def test_scale_refuses_a_selection_of_no_table(small, choices, named):
    with pytest.raises(LibertyError, match=f"scale: {named} of library small"):
        scale(small, 2, **choices)


def test_scale_refuses_a_name_that_chooses_nothing_with_the_rest(small):
    with pytest.raises(LibertyError, match=r"scale: pin QN, table cell_rise_x chooses no table with the rest "
                                           r"of the selection \(pin Q QN, table cell_rise cell_rise_x\)"):
        scale(small, 2, pin=["Q", "QN"], table=["cell_rise", "cell_rise_x"])


def test_scale_refuses_an_unknown_choice(small):
    with pytest.raises(LibertyError, match="no choice when"):
        scale(small, 2, when="RN")


def test_scale_reads_an_absent_timing_type_as_combinational(small):
    timing = small.find(Q_TIMING)
    timing.remove(timing.attribute("timing_type"))
    result, edits = scale(small, 2, timing_type="combinational")
    assert [e.path for e in edits] == [f"cell(dff_cell)/pin(Q)/timing(CK)/{kind}/values" for kind in
                                       ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
    with pytest.raises(LibertyError, match="timing_type rising_edge chooses no table"):
        scale(small, 2, timing_type="rising_edge")


def test_scale_of_the_kit_chooses_by_every_choice(single):
    library, _ = single
    result, edits = scale(library, 0.5, cell=CELL, pin=["Q", "Q_N"], related_pin="CLK",
                          timing_type="rising_edge", table=["cell_rise", "rise_transition"])
    assert sorted(e.path for e in edits) == sorted(
        f"cell({CELL})/pin({pin})/timing(CLK,rising_edge)/{kind}/values"
        for pin in ("Q", "Q_N") for kind in ("cell_rise", "rise_transition"))
    _declared(library, result, edits)


def test_a_changed_index_after_scale_is_refused(single, tmp_path):
    library, _ = single
    result, edits = scale(library, 1.2, cell=CELL, table=["cell_rise", "cell_fall"])
    # a lossy edit would move an index with the values
    index = result.find(f"cell({CELL})/pin(Q)/timing(CLK,rising_edge)/cell_rise/index_1")
    index.texts = ['"' + ", ".join(str(round5(x * 1.2)) for x in index.numbers) + '"']
    with pytest.raises(WriteError, match=rf"1 undeclared differences from the source, the first at cell\({CELL}\)/"
                                         rf"pin\(Q\)/timing\(CLK,rising_edge\)/cell_rise/index_1: index_1"):
        write_library(result, tmp_path / "scaled.lib", source=library, edits=edits)
    assert list(tmp_path.iterdir()) == []


# factor tables

def _factor_file(tmp_path, text):
    path = tmp_path / "factors.toml"
    path.write_text(text)
    return path


def test_read_factors(tmp_path):
    factors = read_factors(FACTORS)
    assert factors.index_1 == (10.0, 100.0) and factors.index_2 == (1.0, 5.0, 20.0)
    assert factors.values.tolist() == [[0.5, 1.0, 2.0], [3.0, 1.25, 4.0]]
    assert factors.source == str(FACTORS)


@pytest.mark.parametrize("text, reason", [
    ("index_1 = [1, 2]\nindex_2 [1]\n", r"factors.toml: .*\(at line 2, column 9\)"),
    ("index_1 = [1, 2]\nindex_2 = [1]\nvalues = [[1], [1]\n", r"factors.toml: Unclosed array"),
    ("index_1 = [1, 2]\nindex_2 = [1]\n", "factors.toml: no values"),
    ("index_1 = [1, 2]\nindex_2 = [1]\nvalues = [[1], [1]]\nindex_3 = [1]\n", "unknown keys index_3"),
    ("index_1 = [1, 2]\nindex_2 = [1]\nvalues = [[1]]\n", "values holds 1 rows for 2 index_1 entries"),
    ("index_1 = [1, 2]\nindex_2 = [1]\nvalues = [[1], [1, 2]]\n", "values row 2 holds 2 numbers for 1 index_2"),
    ("index_1 = [1, 2]\nindex_2 = [1]\nvalues = [[1], 1]\n", "values row 2 holds no list of numbers"),
    ("index_1 = [1, 2]\nindex_2 = [1]\nvalues = [[1], [0]]\n", "values row 2, column 1: factor 0 is not finite"),
    ("index_1 = [1, 2]\nindex_2 = [1]\nvalues = [[1], [-2.5]]\n", "factor -2.5 is not finite and positive"),
    ("index_1 = [1, 2]\nindex_2 = [1]\nvalues = [[inf], [1]]\n", "row 1, column 1: factor inf is not finite"),
    ("index_1 = [1, 2]\nindex_2 = [1]\nvalues = [[nan], [1]]\n", "row 1, column 1: factor nan is not finite"),
    ("index_1 = [1, 2]\nindex_2 = [1]\nvalues = [[1], ['x']]\n", "values row 2, column 1: 'x' is not a number"),
    ("index_1 = [1, 2]\nindex_2 = [1]\nvalues = [[1], [true]]\n", "values row 2, column 1: True is not a number"),
    ("index_1 = [2, 1]\nindex_2 = [1]\nvalues = [[1], [1]]\n", "index_1 must rise strictly"),
    ("index_1 = [1, 1]\nindex_2 = [1]\nvalues = [[1], [1]]\n", "index_1 must rise strictly"),
    ("index_1 = []\nindex_2 = [1]\nvalues = []\n", "index_1 must be a non-empty list"),
    ("index_1 = [1, inf]\nindex_2 = [1]\nvalues = [[1], [1]]\n", "index_1 holds a non-finite number"),
])
def test_read_factors_refuses_a_garbled_table(tmp_path, text, reason):
    with pytest.raises(LibertyError, match=reason):
        read_factors(_factor_file(tmp_path, text))


def test_read_factors_of_a_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="nofactors.toml: no such factor table"):
        read_factors(tmp_path / "nofactors.toml")


def test_read_factors_takes_a_factor_just_above_zero(tmp_path):
    factors = read_factors(_factor_file(tmp_path, "index_1 = [1]\nindex_2 = [1]\nvalues = [[5e-324]]\n"))
    assert factors.values[0, 0] == 5e-324


# the whole chain, written

def test_chain_is_written_with_every_edit_declared(typ, single, tmp_path):
    library, edits = single
    steps = [
        lambda m: remove_groups(m, CELL, _constraint, "not measured in this release"),
        lambda m: rename_corner(m, STANDBY, "sg13g2_stdcell_sensor_standby"),
        lambda m: add_power_pins(m, CELL, ("VDD", "VSS"), STANDBY.vdd),
        lambda m: set_attribute(m, f"cell({CELL})", "cell_leakage_power", 123.456789, "measured"),
    ]
    edits = list(edits)
    for step in steps:
        library, more = step(library)
        edits += more
    path = write_library(library, tmp_path / "sensor_standby.lib", source=typ, edits=edits)
    written = parse_file(path)
    assert written == library
    assert written.cell(CELL).get("cell_leakage_power") == "123.46"
    missing = [e for e in edits if "pg_pin(VSS)" not in e.path]
    with pytest.raises(WriteError, match=r"the first at cell\(sg13g2_dfrbp_2\)/pg_pin\(VSS\): pg_pin \(VSS\) added"):
        write_library(library, tmp_path / "other.lib", source=typ, edits=missing)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["sensor_standby.lib"]


def test_edits_are_plain_records():
    edit = Edit("remove", "cell(a)/pin(B)", "why")
    assert edit.covers("cell(a)/pin(B)/timing(C)") and edit.covers("cell(a)/pin(B)")
    assert not edit.covers("cell(a)/pin(BB)")
