from pathlib import Path

import pytest

from kit_corners import CORNERS, kit_library
from soleak import kit
from soleak.liberty import ComplexAttribute, Header, LibertyError, parse_file

CASES = Path(__file__).parent / "cases" / "liberty"


@pytest.fixture
def small():
    return parse_file(CASES / "small.lib")


# the kit's six shipped corners

@pytest.fixture(scope="module", params=CORNERS)
def shipped(request):
    return request.param, Header.read(kit_library(request.param))


def test_shipped_units(shipped):
    _, header = shipped
    assert (header.time_unit, header.capacitance_unit, header.leakage_power_unit) == (1e-9, 1e-12, 1e-12)
    assert (header.voltage_unit, header.current_unit) == (1.0, 1e-6)


def test_shipped_thresholds_and_slew_derate(shipped):
    _, header = shipped
    for edge in ("rise", "fall"):
        assert header.threshold("input", edge) == header.threshold("output", edge) == 0.5
        assert header.threshold("slew_lower", edge) == 0.2 and header.threshold("slew_upper", edge) == 0.8
    assert header.slew_derate == 1.0


def test_shipped_operating_conditions_are_the_corner(shipped):
    corner, header = shipped
    process, voltage, temperature = kit.SHIPPED_CORNERS[corner]
    assert header.default_operating_conditions == f"sg13g2_stdcell_{corner}"
    assert list(header.operating_conditions) == [header.default_operating_conditions]
    assert (header.conditions.voltage, header.conditions.temperature) == (voltage, temperature)
    assert (header.nom_voltage, header.nom_temperature) == (voltage, temperature)
    assert header.conditions.process == header.nom_process == 1.0


def test_shipped_corners_have_no_voltage_map(shipped):
    _, header = shipped
    assert header.voltage_map == {}


# units

def test_units_of_the_small_library(small):
    header = Header.read(small)
    assert header.voltage_unit == 1.0
    assert header.time_unit == 1e-12


@pytest.mark.parametrize("name, text, factor", [
    ("time_unit", '"100ps"', 1e-10),
    ("time_unit", '"1us"', 1e-6),
    ("voltage_unit", '"1mV"', 1e-3),
    ("current_unit", '"1uA"', 1e-6),
    ("leakage_power_unit", '"10nW"', 1e-8),
    ("leakage_power_unit", '"1fW"', 1e-15),
])
def test_unit_count_and_prefix(small, name, text, factor):
    small.set(name, text)
    assert getattr(Header.read(small), name) == pytest.approx(factor, rel=1e-12)


@pytest.mark.parametrize("name, text", [
    ("voltage_unit", '"1mA"'),
    ("current_unit", '"1V"'),
    ("current_unit", '"1xA"'),
    ("time_unit", '"ns"'),
    ("time_unit", '"-1ns"'),
])
def test_garbled_units_fail(small, name, text):
    small.set(name, text)
    with pytest.raises(LibertyError, match=f"library small .*: {name} .* is not a . unit"):
        Header.read(small)


@pytest.mark.parametrize("name", ["voltage_unit", "current_unit", "leakage_power_unit", "nom_voltage",
                                  "nom_temperature", "nom_process"])
def test_a_missing_unit_or_nominal_fails(small, name):
    small.remove(small.attribute(name))
    with pytest.raises(LibertyError, match=f": no {name}$"):
        Header.read(small)


def test_capacitive_load_unit_count(small):
    small.attribute("capacitive_load_unit").texts = ["10", "pf"]
    assert Header.read(small).capacitance_unit == pytest.approx(1e-11, rel=1e-12)


def test_a_missing_capacitive_load_unit_fails(small):
    small.remove(small.attribute("capacitive_load_unit"))
    with pytest.raises(LibertyError, match="no capacitive_load_unit"):
        Header.read(small)


def test_a_simple_capacitive_load_unit_fails(small):
    small.remove(small.attribute("capacitive_load_unit"))
    small.set("capacitive_load_unit", "1ff")
    with pytest.raises(LibertyError, match="capacitive_load_unit must be \\(number, unit\\)"):
        Header.read(small)


# thresholds

@pytest.mark.parametrize("name", ["output_threshold_pct_fall", "slew_upper_threshold_pct_rise"])
def test_a_missing_threshold_fails(small, name):
    small.remove(small.attribute(name))
    with pytest.raises(LibertyError, match=f": no {name}$"):
        Header.read(small)


def test_a_threshold_just_below_zero_fails(small):
    small.set("slew_lower_threshold_pct_fall", "-0.001")
    with pytest.raises(LibertyError, match="slew_lower_threshold_pct_fall -0.001 is outside 0 to 100"):
        Header.read(small)
    small.set("slew_lower_threshold_pct_fall", "0")
    assert Header.read(small).slew_thresholds(False) == (0.0, 0.9)


def test_slew_thresholds_just_apart_pass_and_equal_fail(small):
    small.set("slew_lower_threshold_pct_fall", "89.999")
    assert Header.read(small).slew_thresholds(False) == pytest.approx((0.89999, 0.9))
    small.set("slew_lower_threshold_pct_fall", "90")
    with pytest.raises(LibertyError, match="slew_lower_threshold_pct_fall is not below slew_upper_threshold_pct_fall"):
        Header.read(small)


def test_an_unknown_threshold_kind_fails(small):
    with pytest.raises(LibertyError, match="no threshold delay_threshold_pct_rise"):
        Header.read(small).threshold("delay", "rise")


def test_a_complex_threshold_fails(small):
    small.remove(small.attribute("input_threshold_pct_fall"))
    small.add(ComplexAttribute("input_threshold_pct_fall", ["50"]))
    with pytest.raises(LibertyError, match="input_threshold_pct_fall is a complex attribute"):
        Header.read(small)


# slew derate

def test_slew_derate_just_above_zero_passes(small):
    small.set("slew_derate_from_library", "0.0001")
    assert Header.read(small).slew_derate == 0.0001


@pytest.mark.parametrize("text, reason", [
    ("1.0001", "outside \\(0, 1\\]"),
    ("half", "slew_derate_from_library : half is not a number"),
])
def test_garbled_slew_derate_fails(small, text, reason):
    small.set("slew_derate_from_library", text)
    with pytest.raises(LibertyError, match=reason):
        Header.read(small)


def test_a_missing_slew_derate_fails(small):
    small.remove(small.attribute("slew_derate_from_library"))
    with pytest.raises(LibertyError, match=": no slew_derate_from_library$"):
        Header.read(small)


# operating conditions

def test_operating_conditions_of_the_small_library(small):
    header = Header.read(small)
    assert header.default_operating_conditions == "small_nominal"
    conditions = header.conditions
    assert (conditions.name, conditions.process, conditions.temperature, conditions.voltage) == (
        "small_nominal", 1.0, 40.0, 1.1)
    assert (header.nom_process, header.nom_temperature, header.nom_voltage) == (1.0, 40.0, 1.1)


def _second_conditions(small):
    group = small.group("operating_conditions", "small_nominal").clone()
    group.names = ["small_cold"]
    group.set("temperature", "-40")
    group.set("voltage", "1.2")
    small.add(group, small.statements.index(small.attribute("default_operating_conditions")))
    return group


def test_the_default_names_one_of_several_conditions(small):
    _second_conditions(small)
    assert Header.read(small).conditions.name == "small_nominal"
    small.set("default_operating_conditions", "small_cold")
    header = Header.read(small)
    assert list(header.operating_conditions) == ["small_nominal", "small_cold"]
    assert (header.conditions.temperature, header.conditions.voltage) == (-40.0, 1.2)


def test_no_operating_conditions_fails(small):
    small.remove(small.group("operating_conditions"))
    with pytest.raises(LibertyError, match="no operating_conditions group"):
        Header.read(small)


def test_a_missing_default_fails(small):
    small.remove(small.attribute("default_operating_conditions"))
    with pytest.raises(LibertyError, match=": no default_operating_conditions$"):
        Header.read(small)


@pytest.mark.parametrize("name", ["process", "temperature", "voltage"])
def test_a_garbled_condition_fails_with_its_group(small, name):
    small.group("operating_conditions", "small_nominal").set(name, "warm")
    with pytest.raises(LibertyError, match=f"operating_conditions \\(small_nominal\\): {name} : warm is not a number"):
        Header.read(small)


def test_a_missing_condition_fails(small):
    group = small.group("operating_conditions", "small_nominal")
    group.remove(group.attribute("voltage"))
    with pytest.raises(LibertyError, match="operating_conditions \\(small_nominal\\): no voltage"):
        Header.read(small)


# voltage map

def test_voltage_map_in_both_orders(small):
    small.add(ComplexAttribute("voltage_map", ["VSS", "0"]), 2)
    small.add(ComplexAttribute("voltage_map", ["VDD", "1.1"]), 3)
    assert Header.read(small).voltage_map == {"VSS": 0.0, "VDD": 1.1}


def test_a_voltage_map_named_twice_fails(small):
    small.add(ComplexAttribute("voltage_map", ["VDD", "1.1"]), 2)
    small.add(ComplexAttribute("voltage_map", ["VDD", "1.2"]), 3)
    with pytest.raises(LibertyError, match="voltage_map VDD appears twice"):
        Header.read(small)


@pytest.mark.parametrize("texts", [["VDD"], ["VDD", "1.1", "core"]])
def test_a_voltage_map_without_two_values_fails(small, texts):
    small.add(ComplexAttribute("voltage_map", texts), 2)
    with pytest.raises(LibertyError, match="voltage_map must be \\(name, voltage\\)"):
        Header.read(small)


def test_a_header_of_a_cell_group_fails(small):
    with pytest.raises(LibertyError, match="is not a library group"):
        Header.read(small.cell("dff_cell"))
