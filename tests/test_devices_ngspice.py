from pathlib import Path

import numpy as np
import pytest

from soleak.corners import load_corner
from soleak.devices import solver, sweep
from soleak.devices.rswitch import rswitch
from soleak.spice import netlist
from soleak.spice.netlist import NetlistError, parse_device
from soleak.spice.runner import Deck, Runner

CORNER_DIR = Path(__file__).parents[1] / "corners"
CELL = "sg13g2_dfrbp_2"
CORNERS = ("typ_1p20V_25C", "sensor_standby")
DEVICES = [("Q", "fall", "XN16"), ("Q", "rise", "XP16"), ("Q_N", "fall", "XN14"), ("Q_N", "rise", "XP14")]
# middle of the kit's load index for Q and Q_N of sg13g2_dfrbp_2
MIDDLE_LOAD = 0.1296e-12


@pytest.fixture(scope="module")
def workspace(tmp_path_factory):
    root = tmp_path_factory.mktemp("devices")
    path = netlist.write(CELL, root / "netlists")
    runner = Runner(root / "runs", jobs=2, step="devices")
    return path, runner, root / "devices"


def small_signal_capacitance(runner, device, corner, vds):
    """Drain capacitance from an AC analysis at one bias point, for comparison with the ramps."""
    values = sweep.bias(device, corner.vdd)
    text = f"""* small-signal drain capacitance
.lib {sweep.model_library(device.model)} mos_{corner.process}
.temp {corner.temp:g}
Vrail rail 0 dc {values['rail']}
Vgate gate 0 dc {values['gate']}
Vsweep {values['positive']} {values['negative']} dc {vds:.6g} ac 1
{values['instance']}
.control
set num_threads=1
ac lin 1 1e6 1e6
let c = -imag(i(Vsweep)) / (2 * pi * 1e6)
print c
.endc
.end
"""
    name = f"ac.{corner.name}.{device.name}.{vds * 1e3:g}mV"
    (result,) = runner.run([Deck(name, text, measures=["c"])])
    return result["c"]


@pytest.mark.ngspice
@pytest.mark.parametrize("pin, edge, name", DEVICES[:2])
def test_sweep_one_device(workspace, pin, edge, name):
    path, runner, folder = workspace
    corner = load_corner("typ_1p20V_25C", CORNER_DIR)
    iv = sweep.sweep(CELL, pin, edge, corner, runner, path, folder)
    written = folder / "typ_1p20V_25C" / f"{CELL}.{pin}.{edge}.iv"
    assert written.is_file()
    again = sweep.load_iv(written)
    np.testing.assert_array_equal(again.ids, iv.ids)
    assert (iv.device, iv.polarity, iv.edge, iv.vdd) == (name, "n" if edge == "fall" else "p", edge, 1.2)
    assert len(iv.vds) == 241
    # with the gate on the current rises over the whole sweep
    assert np.all(np.diff(iv.ids) > 0)
    device = netlist.read(path).device(name)
    for vds in (0.0, 0.6, 1.2):
        expected = small_signal_capacitance(runner, device, corner, vds)
        k = int(round(vds / sweep.STEP))
        assert iv.cdrain[k] == pytest.approx(expected, rel=0.01, abs=0)


@pytest.mark.ngspice
@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("pin, edge, name", DEVICES)
def test_solver_check_middle_load(workspace, corner_name, pin, edge, name):
    path, runner, folder = workspace
    corner = load_corner(corner_name, CORNER_DIR)
    solver_t50, ngspice_t50 = solver.check(CELL, pin, edge, corner, MIDDLE_LOAD, runner, path,
                                           folder=folder)
    assert abs(solver_t50 - ngspice_t50) <= solver.bound(ngspice_t50)
    iv = sweep.load_iv(sweep.iv_path(CELL, pin, edge, corner, folder))
    assert iv.device == name
    assert rswitch(iv) > 0
    assert solver.rc_ln2_verdict(solver.rc_ln2(iv, MIDDLE_LOAD), ngspice_t50)


@pytest.mark.ngspice
def test_wrong_netlist_fails(workspace, tmp_path):
    path, runner, folder = workspace
    corner = load_corner("typ_1p20V_25C", CORNER_DIR)
    with pytest.raises(NetlistError):
        sweep.sweep(CELL, "Q", "fall", corner, runner, tmp_path / f"{CELL}.sp", folder)
    with pytest.raises(sweep.DeviceError, match="holds"):
        sweep.sweep("sg13g2_dfrbp_1", "Q", "fall", corner, runner, path, folder)
    with pytest.raises(NetlistError):
        sweep.sweep(CELL, "D", "fall", corner, runner, path, folder)


@pytest.mark.ngspice
def test_reused_folder_without_its_output_runs_again(workspace):
    path, runner, folder = workspace
    corner = load_corner("typ_1p20V_25C", CORNER_DIR)
    first = sweep.sweep(CELL, "Q", "fall", corner, runner, path, folder)
    (runner.root / f"iv.typ_1p20V_25C.{CELL}.Q.fall" / "iv.txt").unlink()
    again = sweep.sweep(CELL, "Q", "fall", corner, runner, path, folder)
    np.testing.assert_array_equal(again.ids, first.ids)


# lv and hv flavours live in different corner libraries (design review R4)
FLAVOURS = [
    ("sg13_lv_nmos", "0.13u"), ("sg13_lv_pmos", "0.13u"),
    ("sg13_hv_nmos", "0.45u"), ("sg13_hv_pmos", "0.40u"),
]


@pytest.mark.ngspice
@pytest.mark.parametrize("model, length", FLAVOURS)
def test_every_flavour_sweeps(workspace, model, length):
    _, runner, _ = workspace
    corner = load_corner("typ_1p20V_25C", CORNER_DIR)
    device = parse_device(f"X1 Z A VSS VSS {model} w=1u l={length} ng=1 m=1")
    edge = "fall" if device.polarity == "n" else "rise"
    iv_deck = sweep.decks("flavour", model, edge, device, corner)[0]
    (result,) = runner.run([iv_deck])
    ids = sweep.sweep_currents(result.file("iv.txt"), sweep.sweep_grid(corner.vdd))
    assert np.all(ids[1:] > 0)


@pytest.mark.parametrize("model, library", [
    ("sg13_lv_nmos", "cornerMOSlv.lib"), ("sg13_lv_pmos", "cornerMOSlv.lib"),
    ("sg13_hv_nmos", "cornerMOShv.lib"), ("sg13_hv_pmos", "cornerMOShv.lib"),
])
def test_model_library(model, library):
    assert sweep.model_library(model) == library


@pytest.mark.parametrize("model", ["sg13_lv_nmosx", "nokit_lv_nmos", "sg13_lv_nfet"])
def test_unknown_model_fails(model):
    with pytest.raises(sweep.DeviceError):
        sweep.model_library(model)


@pytest.mark.parametrize("vdd", [1.2, 0.9, 1.08, 0.01])
def test_sweep_grid(vdd):
    grid = sweep.sweep_grid(vdd)
    assert grid[0] == 0 and grid[-1] == pytest.approx(vdd, abs=1e-12)
    assert np.allclose(np.diff(grid), sweep.STEP, rtol=0, atol=1e-12)


@pytest.mark.parametrize("vdd", [1.234, 0.0051, 0.005])
def test_sweep_grid_off_step_fails(vdd):
    with pytest.raises(sweep.DeviceError):
        sweep.sweep_grid(vdd)


# the gate step's charge at the lightest and the heaviest load (design review R12)
@pytest.mark.ngspice
@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("cload", [1e-15, 0.6e-12])
@pytest.mark.parametrize("pin, edge", [("Q", "fall"), ("Q", "rise")])
def test_solver_check_load_ends(workspace, corner_name, cload, pin, edge):
    path, runner, folder = workspace
    corner = load_corner(corner_name, CORNER_DIR)
    solver_t50, ngspice_t50 = solver.check(CELL, pin, edge, corner, cload, runner, path, folder=folder)
    print(f"{pin} {edge} at {cload * 1e15:g} fF: solver {solver_t50 * 1e12:.2f} ps, ngspice {ngspice_t50 * 1e12:.2f} ps")
    assert abs(solver_t50 - ngspice_t50) <= solver.bound(ngspice_t50)


def small_signal_gate_charge(runner, device, corner, points=25):
    """The gate-step charge as the small-signal gate-drain capacitance integrated over the
    drive from 0 to vdd, with |Vds| held at vdd: a second method beside the ramps."""
    values = sweep.bias(device, corner.vdd)
    drives = np.linspace(0, corner.vdd, points)
    gates = drives if device.polarity == "n" else corner.vdd - drives
    steps = "\n".join(
        f"alter Vgate dc = {gate:.6g}\nac lin 1 1e6 1e6\nlet c{k} = imag(i(Vsweep)) / (2 * pi * 1e6)\nprint c{k}"
        for k, gate in enumerate(gates))
    text = f"""* small-signal gate-drain coupling
.lib {sweep.model_library(device.model)} mos_{corner.process}
.temp {corner.temp:g}
Vrail rail 0 dc {values['rail']}
Vgate gate 0 dc {values['gate']} ac 1
Vsweep {values['positive']} {values['negative']} dc {corner.vdd:.6g}
{values['instance']}
.control
set num_threads=1
{steps}
.endc
.end
"""
    name = f"acgate.{corner.name}.{device.name}"
    (result,) = runner.run([Deck(name, text, measures=[f"c{k}" for k in range(points)])])
    # a gate rising by dv drives the drain terminal's current against Vsweep's sense for an nmos
    coupling = np.array([abs(result[f"c{k}"]) for k in range(points)])
    return float(np.sum((coupling[1:] + coupling[:-1]) * np.diff(drives)) / 2)


@pytest.mark.ngspice
@pytest.mark.parametrize("pin, edge", [("Q", "fall"), ("Q", "rise")])
def test_gate_charge_against_small_signal(workspace, pin, edge):
    path, runner, folder = workspace
    corner = load_corner("typ_1p20V_25C", CORNER_DIR)
    iv = sweep.sweep(CELL, pin, edge, corner, runner, path, folder)
    device = netlist.read(path).device(iv.device)
    expected = small_signal_gate_charge(runner, device, corner)
    print(f"{iv.device}: ramps {iv.gate_charge * 1e15:.4f} fC, small signal {expected * 1e15:.4f} fC")
    assert iv.gate_charge == pytest.approx(expected, rel=0.02, abs=0)
