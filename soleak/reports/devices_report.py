"""The device report of a corner: the four flavours at 1 um, their R and C model and its
playback, and the solver against ngspice for the flavours and for every built cell's
output devices."""

import sys

from soleak.corners import load_corner
from soleak.devices import flavours, solver
from soleak.devices.rswitch import rswitch
from soleak.devices.sweep import EDGE_POLARITY, sweep_device
from soleak.steps import BUILD, StepError, check_record, commit, read_json, record, runner, write_json

# loads of the flavour checks, for a device of 1 um
FLAVOUR_LOADS = (1e-15, 10e-15, 100e-15)
FLAVOUR_CELL = "flavour"
MICRON = 1e-6


def flavours_path(corner):
    return BUILD / "devices" / corner.name / "flavours.json"


def report_path(corner):
    return BUILD / "reports" / f"devices.{corner.name}.txt"


def edge_of(device):
    return next(edge for edge, polarity in EDGE_POLARITY.items() if polarity == device.polarity)


def measure_flavour(model, corner, used):
    """R_switch, the R and C model, its playback and the solver checks of one flavour at 1 um."""
    device = flavours.flavour_device(model)
    edge = edge_of(device)
    microns = flavours.WIDTH / MICRON
    iv = sweep_device(device, FLAVOUR_CELL, model, edge, corner, used, BUILD / "devices")
    resistance = rswitch(iv)
    gate = flavours.gate_capacitance(model, corner, used)
    cdrain = solver.mean_drain_capacitance(iv) / microns
    played = flavours.playback(model, corner, used, resistance * microns, gate.per_micron, cdrain)
    cases = [(iv, corner, load, 0.5, None) for load in FLAVOUR_LOADS]
    checks = []
    for load, figures in zip(FLAVOUR_LOADS, solver.check_tables(cases, used, [device] * len(cases))):
        key = {"device": model, "edge": edge, "load": load, "rc_ln2": solver.rc_ln2(iv, load)}
        checks.append(check_record(key, figures, ("t50",)))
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


def flavour_table(entries):
    lines = [f"{'flavour':14} {'L um':>5} {'edge':4} {'R_switch':>9} {'R':>8} {'Cg':>6} {'Cd':>6} {'Qg':>6}",
             f"{'':14} {'':>5} {'':4} {'ohm':>9} {'kohm um':>8} {'fF/um':>6} {'fF/um':>6} {'fC/um':>6}"]
    for entry in entries:
        lines.append(f"{entry['model']:14} {entry['length'] / MICRON:5.2f} {entry['edge']:4} {entry['rswitch']:9.1f} "
                     f"{entry['resistance_um'] / 1e3:8.3f} {entry['gate_um'] * 1e15:6.3f} {entry['drain_um'] * 1e15:6.3f} "
                     f"{entry['gate_charge_um'] * 1e15:6.3f}")
    return lines


def playback_table(entries):
    lines = [f"{'flavour':14} {'model ps':>9} {'ngspice ps':>10} {'error':>8} {'bound':>6}"]
    for entry in entries:
        played = entry["playback"]
        lines.append(f"{entry['model']:14} {played['model'] * 1e12:9.2f} {played['ngspice'] * 1e12:10.2f} "
                     f"{played['error_pct']:+7.2f}% {played['bound_pct']:5.0f}%")
    return lines


def check_row(name, edge, load, check, transition=True):
    t50 = check["t50"]
    text = (f"{name:34} {edge:4} {load:>17} {t50['solver'] * 1e12:8.2f} {t50['ngspice'] * 1e12:8.2f} "
            f"{t50['error'] * 1e12:+7.2f} {t50['error_pct']:+7.2f}% {check['rc_ln2'] * 1e12:8.2f}")
    if transition:
        text += f" {check['transition']['error'] * 1e12:+7.2f}"
    else:
        text += f" {'':>7}"
    ok = t50["pass"] and (not transition or check["transition"]["pass"])
    return text + f"  {'pass' if ok else 'FAIL'}"


def solver_table(entries, cells):
    lines = [f"{'device':34} {'edge':4} {'load fF':>17} {'t50':>8} {'ngspice':>8} {'error':>7} {'error':>8} "
             f"{'RCln2':>8} {'tr err':>7}"]
    for entry in entries:
        for check in entry["checks"]:
            lines.append(check_row(f"{entry['model']} 1 um", entry["edge"], f"{check['load'] * 1e15:g}", check, False))
    for cell, data in cells.items():
        for check in data["checks"]:
            name = f"{cell} {check['pin']} {check['device']}"
            load = f"{check['load'] * 1e15:.4g} {'/'.join(check['positions'])}"
            lines.append(check_row(name, check["edge"], load, check))
    return lines


def built_cells(corner):
    """The cells whose devices step has run at CORNER."""
    folder = BUILD / "devices" / corner.name
    return sorted(path.stem for path in folder.glob("*.json") if path != flavours_path(corner))


def make(corner_name, jobs=None):
    """Measure the flavours at CORNER and write the device report, with the checks of every cell
    whose devices step has run there."""
    corner = load_corner(corner_name)
    cells = built_cells(corner)
    cell_checks = {}
    for cell in cells:
        data = read_json(BUILD / "devices" / corner.name / f"{cell}.json")
        if not data.get("checks"):
            raise StepError(f"{cell} at {corner.name}: the devices step wrote no solver check")
        cell_checks[cell] = data
    used = runner("flavours", corner, FLAVOUR_CELL, jobs)
    entries = []
    for number, model in enumerate(flavours.FLAVOURS, start=1):
        print(f"devices {corner.name}: flavour {number} of {len(flavours.FLAVOURS)}, {model}", file=sys.stderr, flush=True)
        entries.append(measure_flavour(model, corner, used))
    record("flavours", corner, FLAVOUR_CELL, used)
    write_json(flavours_path(corner), {"corner": corner.name, "flavours": entries})
    lines = [
        f"Device report, {corner.note()}",
        f"Made by soleak devices {corner.name} at commit {commit()}"
        + (f", with the devices steps of {', '.join(cells)}." if cells else "."),
        "",
        "Flavours at W = 1 um and the minimum length of the model files, gate fully on. A pull-down drives",
        "a falling output and a pull-up a rising one. R is R_switch times the width, Cg the gate charge from",
        "|Vgs| = 0 to vdd over vdd, Cd the mean drain capacitance over the switching range, Qg the charge that",
        "the gate step couples into the drain, each per um of width.",
        "",
    ]
    lines += flavour_table(entries)
    lines += ["", f"The R and C model played back in ngspice: a driver of {flavours.PLAYBACK_WIDTH / MICRON:g} um "
                  f"into {flavours.FANOUT} gates of its own flavour", "at the same width, gate stepped on in 1 ps, "
                  "t50 to vdd/2 against (R / W) (16 Cg W + Cd W) ln 2.", ""]
    lines += playback_table(entries)
    lines += ["", "The solver against ngspice transients of the same instance line, gate stepped on in 1 ps; t50 to",
              "vdd/2 for the flavours and to the library's thresholds for the cells, times and errors in ps;",
              "tr err is the error of the transition between the slew thresholds. The bound is 5% or 2 ps.", ""]
    lines += solver_table(entries, cell_checks)
    path = report_path(corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return f"wrote {path} and {flavours_path(corner)}"
