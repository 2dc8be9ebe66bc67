from pathlib import Path

import pytest

from soleak.spice import netlist
from soleak.spice.netlist import NetlistError, cut, parse_device

CASES = Path(__file__).parent / "cases" / "netlists" / "made_cells.sp"
CELL = "sg13g2_dfrbp_2"


@pytest.fixture(scope="module")
def dfrbp():
    return cut(CELL)


def test_cut_from_the_kit(dfrbp):
    assert dfrbp.ports == ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
    assert dfrbp.supplies == ("VDD", "VSS")
    assert len(dfrbp.devices) == 34
    assert dfrbp.text.startswith(f".subckt {CELL} ") and dfrbp.text.rstrip().endswith(".ends")


@pytest.mark.parametrize("pin, edge, name, polarity, rail", [
    ("Q", "fall", "XN16", "n", "VSS"),
    ("Q", "rise", "XP16", "p", "VDD"),
    ("Q_N", "fall", "XN14", "n", "VSS"),
    ("Q_N", "rise", "XP14", "p", "VDD"),
])
def test_output_devices(dfrbp, pin, edge, name, polarity, rail):
    device = dfrbp.output_device(pin, edge)
    assert device.name == name
    assert (device.drain, device.source, device.polarity) == (pin, rail, polarity)
    assert device.param("ng") == "2"
    assert device.instance("XM", "d", "g", "s", "b").split()[:6] == ["XM", "d", "g", "s", "b", device.model]


def test_written_copy_reads_back(dfrbp, tmp_path):
    path = netlist.write(CELL, tmp_path)
    assert path == tmp_path / f"{CELL}.sp"
    again = netlist.read(path)
    assert again.devices == dfrbp.devices and again.ports == dfrbp.ports


def test_unknown_cell_fails():
    with pytest.raises(NetlistError, match="no subcircuit sg13g2_nocell"):
        cut("sg13g2_nocell")


def test_cell_name_is_not_a_prefix_match():
    with pytest.raises(NetlistError, match="no subcircuit sg13g2_dfrbp"):
        cut("sg13g2_dfrbp")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        netlist.read(tmp_path / f"{CELL}.sp")


def test_parameter_without_a_value_fails():
    with pytest.raises(NetlistError, match="parameter without a value"):
        parse_device("XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng")
    with pytest.raises(NetlistError, match="parameter without a value"):
        cut("made_bare_parameter", CASES)


def test_short_line_fails():
    with pytest.raises(NetlistError, match="not a transistor line"):
        parse_device("XN0 Y A VSS sg13_lv_nmos")


def test_made_buffer():
    buffer = cut("made_buffer", CASES)
    assert buffer.output_device("Y", "fall").name == "XN1"
    assert buffer.output_device("Y", "rise").name == "XP1"


# the ratio comes from a gate step, which an input ramp does not give (design review D1)
@pytest.mark.parametrize("edge, name", [("fall", "XN0"), ("rise", "XP0")])
def test_output_device_driven_by_an_input_fails(edge, name):
    with pytest.raises(NetlistError, match=f"the gate of {name} is the input A"):
        cut("made_inverter", CASES).output_device("Y", edge)


# a path through a stack beside the single device (design review D2)
def test_parallel_stack_fails():
    cell = cut("made_parallel_stack", CASES)
    with pytest.raises(NetlistError, match=r"2 pull-down devices touch Y \(XN1, XN2\)"):
        cell.output_device("Y", "fall")
    assert cell.output_device("Y", "rise").name == "XP1"


@pytest.mark.parametrize("cell", ["sg13g2_a21oi_1", "sg13g2_inv_1"])
def test_kit_cells_outside_the_model_fail(cell):
    with pytest.raises(NetlistError):
        cut(cell).output_device("Y", "fall")


def test_two_devices_on_one_rail_fail():
    cell = cut("made_two_pulldowns", CASES)
    with pytest.raises(NetlistError, match="2 pull-down devices join Y to VSS"):
        cell.output_device("Y", "fall")
    # the pull-up side is a stack, with one device on the pin and one on the rail
    with pytest.raises(NetlistError, match="0 pull-up devices join Y to VDD"):
        cell.output_device("Y", "rise")


def test_unknown_edge_fails(dfrbp):
    with pytest.raises(NetlistError, match="neither rise nor fall"):
        dfrbp.output_device("Q", "up")
