"""The devices step: the I-V tables of a cell's output devices at a corner with the solver's
checks, and the four device flavours of a corner with their device report."""

import sys

from soleak.characterise import arcs as arcsmod
from soleak.corners import load_corner
from soleak.devices import flavours, solver
from soleak.devices.rswitch import rswitch
from soleak.devices.sweep import EDGE_POLARITY, iv_path, load_iv, sweep, sweep_device
from soleak.records import (
    StepError, devices_folder, devices_path, flavours_path, load_skeleton, netlist_path, write_json,
)
from soleak.reports import devices_report
from soleak.scale import middle_load
from soleak.steps.runs import record, runner
from soleak.steps.skeleton import output_pins

FLAVOUR_CELL = "flavour"
MICRON = flavours.MICRON


def device_tables(corner, cell):
    """The I-V tables of CELL's output devices at CORNER, by (pin, edge)."""
    _, cell_group, _ = load_skeleton(cell)
    return {
        (pin, edge): load_iv(iv_path(cell, pin, edge, corner, devices_folder()))
        for pin in output_pins(cell_group)
        for edge in ("rise", "fall")
    }


def table_loads(cell_group, pin):
    """The loads in the capacitance unit at which a pin's tables are checked, each table's
    smallest, middle and largest, as (load, positions) in rising order of load."""
    found = {}
    for arc in arcsmod.arcs_of(cell_group):
        if arc.pin == pin:
            index_2 = list(arc.index_2)
            for position, load in (("smallest", min(index_2)), ("middle", middle_load(index_2)),
                                   ("largest", max(index_2))):
                found.setdefault(load, set()).add(position)
    if not found:
        raise StepError(f"{cell_group.name}: output {pin} has no table")
    return [(load, sorted(found[load])) for load in sorted(found)]


def make_devices(corner_name, cell, jobs=None):
    """I-V sweeps, drain capacitance and gate-step charge of every output device at CORNER,
    and the solver against ngspice at the smallest, middle and largest load of every table
    of the pin, for both edges. The scale step checks the solver again at the load of each
    ratio it writes."""
    corner = load_corner(corner_name)
    _, cell_group, header = load_skeleton(cell)
    used = runner("devices", corner, cell, jobs)
    found, cases, keys = {}, [], []
    for pin in output_pins(cell_group):
        loads = table_loads(cell_group, pin)
        for edge in ("rise", "fall"):
            iv = sweep(cell, pin, edge, corner, used, netlist_path(cell), devices_folder())
            found[f"{pin}/{edge}"] = {"device": iv.device, "rswitch": solver.rswitch(iv),
                                      "gate_charge": iv.gate_charge}
            rise = edge == "rise"
            for load, positions in loads:
                farads = load * header.capacitance_unit
                cases.append((iv, corner, farads, header.output_threshold(rise), header.slew_thresholds(rise)))
                keys.append({"pin": pin, "edge": edge, "device": iv.device, "load": farads,
                             "positions": positions, "corner": corner.name, "rc_ln2": solver.rc_ln2(iv, farads)})
    checks = [solver.check_record(key, figures) for key, figures in zip(keys, solver.check_tables(cases, used))]
    record("devices", corner, cell, used)
    return write_json(devices_path(corner, cell), {"cell": cell, "corner": corner.name, "devices": found, "checks": checks})


def edge_of(device):
    return next(edge for edge, polarity in EDGE_POLARITY.items() if polarity == device.polarity)


def measure_flavour(model, corner, used):
    """R_switch, the R and C model, its playback and the solver checks of one flavour at 1 um."""
    device = flavours.flavour_device(model)
    edge = edge_of(device)
    microns = flavours.WIDTH / MICRON
    iv = sweep_device(device, FLAVOUR_CELL, model, edge, corner, used, devices_folder())
    resistance = rswitch(iv)
    gate = flavours.gate_capacitance(model, corner, used)
    cdrain = solver.mean_drain_capacitance(iv) / microns
    played = flavours.playback(model, corner, used, resistance * microns, gate.per_micron, cdrain)
    cases = [(iv, corner, load, 0.5, None) for load in flavours.FLAVOUR_LOADS]
    checks = []
    for load, figures in zip(flavours.FLAVOUR_LOADS, solver.check_tables(cases, used, [device] * len(cases))):
        key = {"device": model, "edge": edge, "load": load, "rc_ln2": solver.rc_ln2(iv, load)}
        checks.append(solver.check_record(key, figures, ("t50",)))
    return {
        "model": model,
        "edge": edge,
        "width": flavours.WIDTH,
        "length": flavours.minimum_length(model),
        "rswitch": resistance,
        "resistance_um": resistance * microns,
        "gate_um": gate.per_micron,
        "drain_um": cdrain,
        "gate_charge_um": iv.gate_charge / microns,
        "playback": {"width": flavours.PLAYBACK_WIDTH, "fanout": flavours.FANOUT, "model": played.t50_model,
                     "ngspice": played.t50_ngspice, "error_pct": 100 * played.error,
                     "bound_pct": 100 * flavours.PLAYBACK_BOUND, "pass": played.verdict == "pass"},
        "checks": checks,
    }


def make_flavours(corner_name, jobs=None):
    """Measure the flavours at CORNER, then write the device report with the checks of every
    cell whose devices step has run there. A cell record without checks stops the step before
    it measures."""
    corner = load_corner(corner_name)
    devices_report.cell_checks(corner)
    used = runner("flavours", corner, FLAVOUR_CELL, jobs)
    entries = []
    for number, model in enumerate(flavours.FLAVOURS, start=1):
        print(f"devices {corner.name}: flavour {number} of {len(flavours.FLAVOURS)}, {model}", file=sys.stderr, flush=True)
        entries.append(measure_flavour(model, corner, used))
    record("flavours", corner, FLAVOUR_CELL, used)
    write_json(flavours_path(corner), {"corner": corner.name, "flavours": entries})
    return devices_report.make(corner_name)
