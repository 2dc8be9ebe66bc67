"""Output transition time from an output device's table, and its check against ngspice.

The output node holds the load and the device's drain capacitance, and only
the output device drives it, with its gate fully on from t = 0:

    C(V) dV/dt = -I(V),   C(V) = cload + cdrain(V)

on the |Vds| axis of the table. The equation separates, so the time to reach
the threshold is the integral of C/I over |Vds| from Vdd to the end of the
range. The solver takes I and C as linear between the table's points and
integrates C/I on each interval in closed form. This is the exact solution
for the interpolated curves, so a current that is linear in |Vds| with a
constant C gives R C ln(Vdd/V) with no discretisation error.

The gate step couples a charge into the output through the gate-drain
capacitance, which pushes the output past its starting rail before the device
has drawn it back. The device must remove this charge too. The table holds it
as gate_charge, and the solver removes it at the current of |Vds| = Vdd, since
the output then lies at or beyond the starting rail where the device is in
saturation. The time this takes does not depend on the load, so it matters at
the lightest loads and cancels from a transition time (design review R12).
"""

import math

import numpy as np

from soleak import SoleakError
from soleak.devices.sweep import DEVICE_DIR, as_corner, model_library, sweep
from soleak.devices.rswitch import (
    SWITCHING_THRESHOLD,
    check_threshold,
    rswitch,
    section,
    switching_range,
    trapezoid,
)
from soleak.spice import netlist
from soleak.spice.runner import Deck, render

GATE_RAMP = 1e-12
# the transient runs to WINDOW solver t50 past the gate step plus MARGIN, with
# at least STEPS time steps a solver t50
WINDOW = 3
STEPS = 1000
MARGIN = 10e-12
BOUND_RELATIVE = 0.05
BOUND_ABSOLUTE = 2e-12
# R_switch C ln 2 against the ngspice t50 at a table's middle load: a rising range read as
# |Vds| from 0 to vdd/2 gives about 0.55 times the resistance (design review R8)
RC_LN2_SPREAD = 0.10


class SolverError(SoleakError):
    pass


def check_load(cload):
    cload = float(cload)
    if not math.isfinite(cload) or cload < 0:
        raise SolverError(f"load {cload:g} F is not a capacitance")
    return cload


def segment_integrals(vds, ids, capacitance):
    """Integral of C/I over each interval, with I and C linear in |Vds| on it."""
    width = np.diff(vds)
    i0, i1 = ids[:-1], ids[1:]
    c0, c1 = capacitance[:-1], capacitance[1:]
    d = i1 / i0 - 1
    small = np.abs(d) < 1e-4
    safe = np.where(small, 1.0, d)
    # L = ln(1 + d) / d and G = (1 - L) / d, by series where d is small
    logarithm = np.where(small, 1 - d / 2 + d**2 / 3 - d**3 / 4, np.log1p(safe) / safe)
    gradient = np.where(small, 0.5 - d / 3 + d**2 / 4 - d**3 / 5, (1 - logarithm) / safe)
    return width / i0 * (c0 * logarithm + (c1 - c0) * gradient)


def t50(iv, cload, threshold=0.5):
    """Seconds from the gate step until the output crosses THRESHOLD times vdd.

    The output starts at its rail (vdd for a falling edge, 0 for a rising one)
    and the load CLOAD in F is added to the tabulated drain capacitance.
    """
    cload = check_load(cload)
    low, high = switching_range(iv, threshold)
    vds, ids, cdrain = section(iv, low, high)
    if np.any(ids <= 0):
        k = int(np.flatnonzero(ids <= 0)[0])
        raise SolverError(
            f"{iv.device}: |Ids| is {ids[k]:g} A at |Vds| = {vds[k]:g} V, the output would not move"
        )
    return gate_step_time(iv) + float(np.sum(segment_integrals(vds, ids, cload + cdrain)))


def gate_step_time(iv):
    """Seconds the device takes to remove the charge that the gate step couples into the output."""
    return float(iv.gate_charge / iv.ids[-1])


def transition(iv, cload, lower, upper):
    """Seconds between the output crossing LOWER and UPPER times vdd, in either direction."""
    return abs(t50(iv, cload, upper) - t50(iv, cload, lower))


def mean_drain_capacitance(iv):
    """Voltage-weighted mean of the drain capacitance over the R_switch range."""
    low, high = switching_range(iv, SWITCHING_THRESHOLD)
    vds, _, cdrain = section(iv, low, high)
    return trapezoid(cdrain, vds) / (high - low)


def rc_ln2(iv, cload):
    """R_switch times (CLOAD plus the mean drain capacitance over the range) times ln 2, in s."""
    cload = check_load(cload)
    return rswitch(iv) * (cload + mean_drain_capacitance(iv)) * math.log(2)


def rc_ln2_verdict(estimate, reference, spread=RC_LN2_SPREAD):
    """Whether R_switch C ln 2 lies within SPREAD of the ngspice t50, relatively, either way."""
    estimate, reference = float(estimate), float(reference)
    if not (math.isfinite(estimate) and math.isfinite(reference) and reference > 0):
        raise SolverError(f"R_switch C ln 2 of {estimate:g} s against a t50 of {reference:g} s has no verdict")
    return abs(estimate / reference - 1) <= spread


def ratio(iv_target, iv_anchor, cload, threshold=0.5):
    """t50 at the target corner over t50 at the anchor corner, for one device and edge."""
    for key in ("cell", "pin", "edge", "device", "polarity"):
        if getattr(iv_target, key) != getattr(iv_anchor, key):
            raise SolverError(
                f"ratio of different devices: target {key} {getattr(iv_target, key)},"
                f" anchor {key} {getattr(iv_anchor, key)}"
            )
    return t50(iv_target, cload, threshold) / t50(iv_anchor, cload, threshold)


def bound(reference):
    """The allowed difference from an ngspice t50: 5% or 2 ps, whichever is larger."""
    return max(BOUND_RELATIVE * abs(reference), BOUND_ABSOLUTE)


def compared(solver_figure, ngspice_figure):
    """One figure of the solver against ngspice as a check record holds it: both figures in s,
    the error and its percentage of the ngspice figure, the bound and whether the error lies
    within it."""
    for name, value in (("solver", solver_figure), ("ngspice", ngspice_figure)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SolverError(f"the {name} figure {value!r} is not a time")
    error = solver_figure - ngspice_figure
    allowed = bound(ngspice_figure)
    return {"solver": solver_figure, "ngspice": ngspice_figure, "error": error,
            "error_pct": 100 * error / ngspice_figure, "bound": allowed, "pass": abs(error) <= allowed}


def judged(record):
    """A figure of a written check record judged again from its solver and ngspice figures, as
    (the recomputed record, the written fields that disagree with it)."""
    if not isinstance(record, dict):
        raise SolverError(f"a check record is {record!r}")
    again = compared(record.get("solver"), record.get("ngspice"))
    return again, [name for name in ("error", "error_pct", "bound", "pass") if not agrees(record.get(name), again[name])]


def check_record(key, figures, names=("t50", "transition")):
    """KEY with the solver's and ngspice's figures of NAMES, their error, its bound and the verdict."""
    for name in names:
        key[name] = compared(figures[f"{name}_solver"], figures[f"{name}_ngspice"])
    return key


def agrees(written, recomputed):
    """Whether a written field equals its recomputed value, a float to 1e-12 relatively."""
    if isinstance(recomputed, bool) or isinstance(written, bool):
        return written is recomputed
    if not isinstance(written, (int, float)):
        return False
    return math.isclose(written, recomputed, rel_tol=1e-12, abs_tol=0)


def step_values(device, corner, estimate, window=WINDOW):
    """Template values of a transient in which DEVICE's gate steps on at t = 0 and its drain
    starts at the far rail: the rails, the gate's ramp, the edges, and a time step and a stop
    time that follow ESTIMATE, a t50, for WINDOW of them."""
    vdd = corner.vdd
    if device.polarity == "n":
        rail, gate_off, gate_on, gate_edge, start, output_edge = 0.0, 0.0, vdd, "rise", vdd, "fall"
    else:
        rail, gate_off, gate_on, gate_edge, start, output_edge = vdd, vdd, 0.0, "fall", 0.0, "rise"
    return {
        "model": device.model,
        "library": model_library(device.model),
        "corner": corner.name,
        "process": corner.process,
        "temp": f"{corner.temp:g}",
        "rail": f"{rail:.6g}",
        "gate_off": f"{gate_off:.6g}",
        "gate_on": f"{gate_on:.6g}",
        "ramp": f"{GATE_RAMP:.6g}",
        "start": f"{start:.6g}",
        "step": f"{estimate / STEPS:.4g}",
        "stop": f"{GATE_RAMP + window * estimate + MARGIN:.4g}",
        "gate_middle": f"{vdd / 2:.6g}",
        "gate_edge": gate_edge,
        "output_edge": output_edge,
    }


def check_deck(iv, device, corner, cload, threshold, estimate, slew=None):
    """A transient of the device's instance line driving CLOAD, gate stepped on at t = 0; with
    SLEW, the (lower, upper) thresholds, it also measures the output's transition between them."""
    values = step_values(device, corner, estimate)
    vdd, output_edge = corner.vdd, values["output_edge"]
    transition, measures = "", ["t50"]
    if slew is not None:
        lower, upper = (x * vdd for x in slew)
        first, second = (lower, upper) if output_edge == "rise" else (upper, lower)
        transition = (f"meas tran transition trig v(out) val={first:.6g} {output_edge}=1 "
                      f"targ v(out) val={second:.6g} {output_edge}=1")
        measures.append("transition")
    text = render(
        "solver_check",
        **values,
        device=device.name,
        instance=device.instance(device.name, "out", "gate", "rail", "rail"),
        cload=f"{cload:.6g}",
        target=f"{threshold * vdd:.6g}",
        transition=transition,
    )
    name = f"check.{corner.name}.{iv.cell}.{iv.pin}.{iv.edge}.{cload * 1e15:.6g}fF.{threshold * 100:g}pct"
    if slew is not None:
        name += f".{slew[0] * 100:g}to{slew[1] * 100:g}"
    return Deck(name, text, measures=measures, part="solver checks")


def check(cell, pin, edge, corner, cload, runner, netlist_path, threshold=0.5, folder=DEVICE_DIR):
    """(t50 of the solver, t50 of ngspice) in s for one output device, load and corner.

    The device is swept from the project's copy NETLIST_PATH first. The
    reference transient takes the same instance line from the kit's SPICE file,
    so that a fault in the netlist step shows as a miss (design review R9). The
    output starts at its rail (.ic), the gate ramps fully on from t = 0 to 1 ps,
    and t50 runs from the gate's midpoint to the output crossing THRESHOLD
    times vdd. The comparison bound is bound().
    """
    figures = check_figures(cell, pin, edge, corner, cload, runner, netlist_path, threshold, None, folder)
    return figures["t50_solver"], figures["t50_ngspice"]


def check_figures(cell, pin, edge, corner, cload, runner, netlist_path, threshold=0.5, slew=None,
                  folder=DEVICE_DIR, iv=None):
    """t50 and, with SLEW (lower, upper), the transition between the slew thresholds, of the
    solver and of an ngspice transient of the kit's instance line, as a dict in s. IV is the
    device's table where it is already swept."""
    corner = as_corner(corner)
    if iv is None:
        iv = sweep(cell, pin, edge, corner, runner, netlist_path, folder)
    elif (iv.cell, iv.pin, iv.edge, iv.corner) != (cell, pin, edge, corner.name):
        raise SolverError(f"the table of {iv.cell} {iv.pin} {iv.edge} at {iv.corner} is not the one checked")
    (figures,) = check_tables([(iv, corner, cload, threshold, slew)], runner)
    return figures


def kit_device(iv):
    """The instance line of IV's device in the kit's SPICE file."""
    return netlist.cut(iv.cell).output_device(iv.pin, iv.edge)


def check_tables(cases, runner, devices=None):
    """The solver against ngspice transients of the devices' instance lines, one run a case, all
    in one batch. A case is (iv, corner, load in F, threshold, slew thresholds or None); each
    gives a dict of figures in s as check_figures does. DEVICES gives each case's instance
    line; by default it is the kit's, from its SPICE file."""
    if devices is None:
        devices = [kit_device(case[0]) for case in cases]
    if len(devices) != len(cases):
        raise SolverError(f"{len(cases)} cases and {len(devices)} devices")
    decks, prepared = [], []
    for (iv, corner, cload, threshold, slew), device in zip(cases, devices):
        threshold = check_threshold(threshold)
        cload = check_load(cload)
        corner = as_corner(corner)
        if iv.corner != corner.name:
            raise SolverError(f"the table of {iv.cell} {iv.pin} {iv.edge} is from {iv.corner}, not {corner.name}")
        if (device.name, device.model) != (iv.device, iv.model):
            raise SolverError(f"the table of {iv.cell} {iv.pin} {iv.edge} is of {iv.device} ({iv.model}),"
                              f" not {device.name} ({device.model})")
        solver_t50 = t50(iv, cload, threshold)
        decks.append(check_deck(iv, device, corner, cload, threshold, solver_t50, slew))
        prepared.append((iv, cload, slew, solver_t50))
    results = runner.run(decks) if decks else []
    if len(results) != len(decks):
        raise SolverError(f"{len(decks)} check decks gave {len(results)} results")
    found = []
    for (iv, cload, slew, solver_t50), deck, result in zip(prepared, decks, results):
        figures = {"t50_solver": solver_t50, "t50_ngspice": measured(result, "t50", deck)}
        if slew is not None:
            figures["transition_solver"] = transition(iv, cload, *slew)
            figures["transition_ngspice"] = measured(result, "transition", deck)
        found.append(figures)
    return found


def measured(result, name, deck):
    """The measure NAME of a check transient, a positive time; a transition taken between its
    thresholds in the wrong order comes out negative."""
    value = result.values.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SolverError(f"{deck.name}: the measure {name} is {value!r}, not a time")
    return float(value)
