import math
from pathlib import Path

import numpy as np
import pytest

from soleak.corners import load_corner
from soleak.devices import flavours, solver, sweep
from soleak.devices.rswitch import rswitch, trapezoid
from soleak.spice.runner import Deck, Runner

CORNER_DIR = Path(__file__).parents[1] / "corners"
CORNERS = ("typ_1p20V_25C", "sensor_standby")
# gate biases of the small-signal second method, 50 mV apart from 0 to vdd
AC_POINTS = 25
AC_FREQUENCY = 1e6
SECOND_METHOD_SPREAD = 0.02


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return Runner(tmp_path_factory.mktemp("flavours") / "runs", jobs=2, step="flavours")


def small_signal_gate_capacitance(runner, model, corner, biases):
    """Gate capacitance of the flavour device from an AC analysis at each |Vgs| of BIASES, drain,
    source and bulk at the rail."""
    device = flavours.flavour_device(model)
    rail = flavours.rail(device, corner.vdd)
    positive, negative = ("gate", "rail") if device.polarity == "n" else ("rail", "gate")
    decks = []
    for vgs in biases:
        text = f"""* small-signal gate capacitance
.lib {sweep.model_library(model)} mos_{corner.process}
.temp {corner.temp:g}
Vrail rail 0 dc {rail:.6g}
Vsweep {positive} {negative} dc {vgs:.6g} ac 1
{device.instance(device.name, "rail", "gate", "rail", "rail")}
.control
set num_threads=1
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let c = -imag(i(Vsweep)) / (2 * pi * {AC_FREQUENCY:g})
print c
.endc
.end
"""
        decks.append(Deck(f"ac.{corner.name}.{model}.{vgs * 1e3:g}mV", text, measures=["c"]))
    return np.array([result["c"] for result in runner.run(decks)])


def unit_figures(runner, model, corner):
    """Unit resistance in ohm um and mean drain capacitance in F/um over the switching range of
    the flavour device at 1 um, from the sweep's I-V and drain capacitance decks."""
    device = flavours.flavour_device(model)
    edge = "fall" if device.polarity == "n" else "rise"
    iv = sweep.sweep_device(device, "flavour", model, edge, corner, runner, runner.root.parent / "devices")
    microns = flavours.WIDTH / flavours.MICRON
    return rswitch(iv) * microns, solver.mean_drain_capacitance(iv) / microns


@pytest.mark.ngspice
@pytest.mark.parametrize("model", flavours.FLAVOURS)
def test_gate_capacitance_second_method(runner, model):
    corner = load_corner("typ_1p20V_25C", CORNER_DIR)
    found = flavours.gate_capacitance(model, corner, runner)
    biases = np.linspace(0, corner.vdd, AC_POINTS)
    capacitance = small_signal_gate_capacitance(runner, model, corner, biases)
    second = trapezoid(capacitance, biases) / corner.vdd
    print(f"{model} at {corner.name}: ramp {found.effective * 1e15:.4f} fF,"
          f" small-signal {second * 1e15:.4f} fF")
    assert found.effective == pytest.approx(second, rel=SECOND_METHOD_SPREAD, abs=0)
    # the ramp's C(|Vgs|) follows the small-signal points too
    ramp = np.interp(biases, found.vgs, found.capacitance)
    np.testing.assert_allclose(ramp, capacitance, rtol=SECOND_METHOD_SPREAD, atol=0)


@pytest.mark.ngspice
@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("model", flavours.FLAVOURS)
def test_every_flavour_gate_capacitance(runner, model, corner_name):
    corner = load_corner(corner_name, CORNER_DIR)
    found = flavours.gate_capacitance(model, corner, runner)
    print(f"{model} at {corner_name}: {found.per_micron * 1e15:.3f} fF/um")
    assert len(found.vgs) == len(sweep.sweep_grid(corner.vdd))
    assert found.capacitance.min() < found.effective < found.capacitance.max()


@pytest.mark.ngspice
def test_playback(runner):
    corner = load_corner("typ_1p20V_25C", CORNER_DIR)
    model, other = "sg13_lv_nmos", "sg13_lv_pmos"
    resistance, cdrain = unit_figures(runner, model, corner)
    cgate = flavours.gate_capacitance(model, corner, runner).per_micron
    found = flavours.playback(model, corner, runner, resistance, cgate, cdrain)
    print(f"{model} at {corner.name}: R {resistance / 1e3:.3f} kohm um, Cg {cgate * 1e15:.3f} fF/um,"
          f" Cd {cdrain * 1e15:.3f} fF/um, model t50 {found.t50_model * 1e12:.2f} ps,"
          f" ngspice t50 {found.t50_ngspice * 1e12:.2f} ps, error {found.error * 100:+.1f}%")
    assert found.verdict == "pass"
    # a factor of 2 in R or in C, or the other polarity's R, misses the bound
    other_resistance, _ = unit_figures(runner, other, corner)
    wrong = [
        flavours.model_t50(2 * resistance, cgate, cdrain),
        flavours.model_t50(resistance / 2, cgate, cdrain),
        flavours.model_t50(resistance, 2 * cgate, 2 * cdrain),
        flavours.model_t50(resistance, cgate / 2, cdrain / 2),
        flavours.model_t50(other_resistance, cgate, cdrain),
    ]
    errors = [(t50 - found.t50_ngspice) / found.t50_ngspice for t50 in wrong]
    assert [flavours.playback_verdict(error) for error in errors] == ["fail"] * len(wrong)
    assert math.isclose(found.t50_model, flavours.model_t50(resistance, cgate, cdrain), rel_tol=1e-12)
