import math

import numpy as np
import pytest
from scipy.integrate import quad

from soleak.corners import Corner
from soleak.devices import solver
from soleak.devices.rswitch import RangeError, rswitch
from soleak.devices.solver import SolverError, bound, rc_ln2, ratio, t50
from soleak.devices.sweep import IV, DeviceError
from soleak.spice.netlist import parse_device

from test_rswitch import STEP, grid, long_channel, table


def linear(resistance, vdd=1.2, edge="fall", cdrain=1e-15):
    return table(lambda v: v / resistance, vdd, edge, cdrain)


# hand calculations

@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_linear_curve_gives_rc_ln2(edge):
    resistance, cload, cdrain = 1500.0, 20e-15, 2e-15
    iv = linear(resistance, 1.2, edge, cdrain)
    expected = resistance * (cload + cdrain) * math.log(2)
    assert t50(iv, cload) == pytest.approx(expected, rel=1e-4, abs=0)
    assert rc_ln2(iv, cload) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("edge, threshold, end", [
    ("fall", 0.3, 0.3), ("rise", 0.3, 0.7), ("fall", 0.7, 0.7), ("rise", 0.7, 0.3),
])
def test_threshold_by_edge(edge, threshold, end):
    resistance, cload = 1000.0, 10e-15
    iv = linear(resistance, 0.9, edge, 1e-15)
    expected = resistance * (cload + 1e-15) * math.log(1 / end)
    assert t50(iv, cload, threshold) == pytest.approx(expected, rel=1e-4, abs=0)


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_constant_current(edge):
    current, cload, cdrain, vdd = 2e-4, 50e-15, 3e-15, 0.9
    iv = table(lambda v: np.full_like(v, current), vdd, edge, cdrain)
    assert t50(iv, cload) == pytest.approx((cload + cdrain) * vdd / 2 / current, rel=1e-12, abs=0)


def test_capacitance_varying_with_voltage():
    current, cload, vdd = 1e-4, 5e-15, 1.2
    c0, slope = 2e-15, -1e-15
    iv = table(lambda v: np.full_like(v, current), vdd, "fall", lambda v: c0 + slope * v)
    low, high = vdd / 2, vdd
    expected = ((cload + c0) * (high - low) + slope * (high**2 - low**2) / 2) / current
    assert t50(iv, cload) == pytest.approx(expected, rel=1e-12, abs=0)


def test_slowly_varying_current():
    # interval ratios within 1e-4 of one take the series branch
    current, tilt, cload, vdd = 1e-4, 1e-3, 10e-15, 1.2
    iv = table(lambda v: current * (1 + tilt * v), vdd, "fall", 1e-15)
    low, high = vdd / 2, vdd
    expected = (cload + 1e-15) / (current * tilt) * math.log((1 + tilt * high) / (1 + tilt * low))
    assert t50(iv, cload) == pytest.approx(expected, rel=1e-9, abs=0)


def test_current_and_capacitance_both_varying():
    resistance, cload, vdd = 1000.0, 5e-15, 1.2
    c0, slope = 2e-15, 1.5e-15
    iv = table(lambda v: v / resistance, vdd, "fall", lambda v: c0 + slope * v)
    low, high = vdd / 2, vdd
    expected = resistance * ((cload + c0) * math.log(high / low) + slope * (high - low))
    assert t50(iv, cload) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("tilt", [1e-3, 0.019, 0.05])
def test_slowly_varying_current_and_capacitance(tilt):
    # interval ratios 1 + d with d about 5e-6 and 9e-5 (series) and 2.3e-4 (logarithm)
    current, cload, vdd = 1e-4, 0.0, 1.2
    c0, slope = 2e-15, 1.5e-15
    iv = table(lambda v: current * (1 + tilt * v), vdd, "fall", lambda v: c0 + slope * v)
    expected, _ = quad(lambda v: (c0 + slope * v) / (current * (1 + tilt * v)), vdd / 2, vdd,
                       epsabs=0, epsrel=1e-13)
    assert t50(iv, cload) == pytest.approx(expected, rel=1e-11, abs=0)


def test_long_channel_discharge():
    # square law at vdd 1 V, Vt 0.3 V, beta 5.26e-3 A/V2 and 20 fF, saturated
    # from 1 V to 0.7 V and linear from there down to 0.5 V
    beta, cload, cdrain = 5.26e-3, 20e-15, 1e-18
    iv = table(long_channel(beta, 0.3, 1.0), 1.0, "fall", cdrain)
    c = cload + cdrain
    saturated = c * 0.3 / (beta / 2 * 0.49)
    linear_part = c / (beta * 0.7) * (math.log(0.7 / 0.5) + math.log(0.45 / 0.35))
    assert t50(iv, cload) == pytest.approx(saturated + linear_part, rel=1e-4, abs=0)
    assert rc_ln2(iv, cload) == pytest.approx(rswitch(iv) * c * math.log(2), rel=1e-12, abs=0)


def test_mean_drain_capacitance_in_rc_ln2():
    resistance, cload, vdd = 800.0, 30e-15, 1.2
    iv = linear(resistance, vdd, "rise", lambda v: 1e-15 + 2e-15 * v)
    mean = 1e-15 + 2e-15 * 0.75 * vdd
    assert rc_ln2(iv, cload) == pytest.approx(resistance * (cload + mean) * math.log(2), rel=1e-12, abs=0)


def test_larger_load_takes_longer():
    iv = table(long_channel(1e-3, 0.4, 1.2), 1.2, "rise")
    times = [t50(iv, cload) for cload in (1e-15, 1e-14, 1e-13)]
    assert times == sorted(times) and len(set(times)) == 3


# range ends

@pytest.mark.parametrize("edge, threshold", [("fall", 0.5), ("rise", 0.5), ("rise", 0.3), ("fall", 0.3)])
def test_range_ends_at_threshold(edge, threshold):
    vdd = 1.2
    base = linear(1000.0, vdd, edge)
    end = threshold * vdd if edge == "fall" else (1 - threshold) * vdd
    index = round(end / STEP)

    def bumped(k):
        ids = base.ids.copy()
        ids[k] *= 3
        return IV(base.device, base.model, base.cell, base.pin, base.edge, base.polarity,
                  base.corner, vdd, base.vds, ids, base.cdrain)

    assert t50(bumped(index - 1), 1e-14, threshold) == t50(base, 1e-14, threshold)
    assert t50(bumped(index + 1), 1e-14, threshold) < t50(base, 1e-14, threshold)


def test_threshold_between_grid_points():
    resistance, cload = 1000.0, 10e-15
    iv = linear(resistance, 1.2, "fall", 1e-15)
    assert t50(iv, cload, 0.3021) == pytest.approx(resistance * 11e-15 * math.log(1 / 0.3021), rel=1e-9, abs=0)


# limits and errors

@pytest.mark.parametrize("threshold", [0.0, 1.0, 50])
def test_threshold_outside_range_fails(threshold):
    with pytest.raises(RangeError):
        t50(linear(1000.0), 1e-14, threshold)


@pytest.mark.parametrize("cload", [-1e-18, math.nan, math.inf])
def test_bad_load_fails(cload):
    with pytest.raises(SolverError):
        t50(linear(1000.0), cload)
    with pytest.raises(SolverError):
        rc_ln2(linear(1000.0), cload)


def test_zero_load_uses_drain_capacitance():
    iv = linear(1000.0, 1.2, "fall", 4e-15)
    assert t50(iv, 0.0) == pytest.approx(1000.0 * 4e-15 * math.log(2), rel=1e-9, abs=0)


def test_current_at_zero_vds_is_reached_fails():
    iv = table(lambda v: np.where(v > 0, 1e-4, -1e-4), 1.2, "fall")
    with pytest.raises(SolverError, match="would not move"):
        t50(iv, 1e-14, 0.001)


# ratio

def test_ratio_in_both_orders():
    slow = table(lambda v: v / 2000, 0.9, "fall")
    fast = table(lambda v: v / 1000, 0.9, "fall")
    assert ratio(slow, fast, 1e-13) == pytest.approx(2.0, rel=1e-4, abs=0)
    assert ratio(fast, slow, 1e-13) == pytest.approx(0.5, rel=1e-4, abs=0)


def test_ratio_of_different_devices_fails():
    falling = linear(1000.0, 1.2, "fall")
    rising = linear(1000.0, 1.2, "rise")
    with pytest.raises(SolverError, match="edge"):
        ratio(falling, rising, 1e-13)
    other = IV("X2", falling.model, falling.cell, falling.pin, "fall", "n", falling.corner,
               1.2, falling.vds, falling.ids, falling.cdrain)
    with pytest.raises(SolverError, match="device"):
        ratio(other, falling, 1e-13)


# check bound and deck

@pytest.mark.parametrize("reference, allowed", [
    (10e-12, 2e-12), (40e-12, 2e-12), (40.2e-12, 2.01e-12), (100e-12, 5e-12),
])
def test_bound(reference, allowed):
    assert bound(reference) == pytest.approx(allowed, rel=1e-12, abs=0)


PULL_DOWN = "XN1 Z A VSS VSS sg13_lv_nmos w=1.0u l=130.00n ng=1 ad=1e-13 as=1e-13 pd=1e-6 ps=1e-6 m=1"
PULL_UP = "XP1 Z A VDD VDD sg13_lv_pmos w=2.0u l=130.00n ng=1 ad=1e-13 as=1e-13 pd=1e-6 ps=1e-6 m=1"


@pytest.mark.parametrize("line, edge, gate, start, target", [
    (PULL_DOWN, "fall", "pwl(0 0 1e-12 0.9)", "v(out)=0.9", "rise=1 targ v(out) val=0.45 fall=1"),
    (PULL_UP, "rise", "pwl(0 0.9 1e-12 0)", "v(out)=0", "fall=1 targ v(out) val=0.45 rise=1"),
])
def test_check_deck(line, edge, gate, start, target):
    device = parse_device(line)
    corner = Corner("sample_corner", "tt", 0.9, 25.0)
    iv = linear(1000.0, 0.9, edge)
    deck = solver.check_deck(iv, device, corner, 1e-13, 0.5, 70e-12)
    assert f"Vgate gate 0 {gate}" in deck.text
    assert f".ic {start}" in deck.text
    assert "trig v(gate) val=0.45 " + target in deck.text
    assert f"{device.name} out gate rail rail {device.model} w=" in deck.text
    assert deck.measures == ["t50"]


# gate-step charge (design review R12)

def charged(iv, charge):
    return IV(iv.device, iv.model, iv.cell, iv.pin, iv.edge, iv.polarity, iv.corner, iv.vdd,
              iv.vds, iv.ids, iv.cdrain, charge)


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_gate_charge_removed_at_the_rail_current(edge):
    # a linear device draws vdd / R at |Vds| = vdd, so 1 fC takes R / vdd fC/A
    resistance, cload, cdrain, vdd, charge = 1500.0, 20e-15, 2e-15, 1.2, 1e-15
    iv = charged(linear(resistance, vdd, edge, cdrain), charge)
    expected = charge * resistance / vdd + resistance * (cload + cdrain) * math.log(2)
    assert t50(iv, cload) == pytest.approx(expected, rel=1e-4, abs=0)
    assert solver.gate_step_time(iv) == pytest.approx(1.25e-12, rel=1e-12, abs=0)


def test_gate_charge_does_not_change_transition_or_rc():
    iv = linear(1000.0, 1.2, "rise", 1e-15)
    stepped = charged(iv, 3e-15)
    assert solver.transition(stepped, 1e-14, 0.2, 0.8) == pytest.approx(
        solver.transition(iv, 1e-14, 0.2, 0.8), rel=1e-12, abs=0)
    assert rc_ln2(stepped, 1e-14) == rc_ln2(iv, 1e-14)
    assert t50(stepped, 1e-14) > t50(iv, 1e-14)


def test_gate_charge_time_follows_the_rail_current_not_the_range():
    # a current that is larger only at |Vds| = vdd shortens the gate-step time alone
    vdd = 1.2
    base = table(lambda v: v / 1000, vdd, "fall")
    ids = base.ids.copy()
    ids[-1] *= 2
    stronger = IV(base.device, base.model, base.cell, base.pin, base.edge, base.polarity, base.corner,
                  vdd, base.vds, ids, base.cdrain, 1e-15)
    assert solver.gate_step_time(stronger) == pytest.approx(1e-15 / (2 * vdd / 1000), rel=1e-12, abs=0)


@pytest.mark.parametrize("charge", [-1e-18, math.nan, math.inf])
def test_bad_gate_charge_fails(charge):
    with pytest.raises(DeviceError, match="gate-step charge"):
        charged(linear(1000.0), charge)


def test_check_of_another_device_fails():
    corner = Corner("sample_corner", "tt", 1.2, 25.0)
    iv = linear(1000.0, 1.2, "fall")
    other = parse_device(PULL_DOWN.replace("XN1", "XN2"))
    with pytest.raises(SolverError, match="not XN2"):
        solver.check_tables([(iv, corner, 1e-14, 0.5, None)], runner=None, devices=[other])
    with pytest.raises(SolverError, match="1 cases and 2 devices"):
        solver.check_tables([(iv, corner, 1e-14, 0.5, None)], runner=None, devices=[other, other])


def test_figures_are_plain_numbers():
    # the build writes them to JSON
    iv = charged(linear(1000.0), 1e-15)
    assert type(t50(iv, 1e-14)) is float and type(solver.gate_step_time(iv)) is float


@pytest.mark.parametrize("estimate, reference, passes", [
    (110e-12 * (1 - 1e-6), 100e-12, True), (110e-12 * (1 + 1e-6), 100e-12, False),
    (90e-12 * (1 + 1e-6), 100e-12, True), (90e-12 * (1 - 1e-6), 100e-12, False),
    (55e-12, 100e-12, False), (200e-12, 100e-12, False),
])
def test_rc_ln2_verdict(estimate, reference, passes):
    assert solver.rc_ln2_verdict(estimate, reference) is passes


@pytest.mark.parametrize("estimate, reference", [(math.nan, 1e-12), (1e-12, 0.0), (1e-12, math.inf)])
def test_rc_ln2_verdict_without_figures_fails(estimate, reference):
    with pytest.raises(SolverError):
        solver.rc_ln2_verdict(estimate, reference)
