"""The device report of a corner: the four flavours at 1 um, their R and C model and its
playback, and the solver against ngspice for the flavours and for every built cell's
output devices, from the records of the devices step."""

from soleak.corners import load_corner
from soleak.devices import flavours
from soleak.records import StepError, commit, devices_folder, devices_path, flavours_path, read_json, reports_folder

MICRON = flavours.MICRON


def report_path(corner):
    return reports_folder() / f"devices.{corner.name}.txt"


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
    folder = devices_folder() / corner.name
    return sorted(path.stem for path in folder.glob("*.json") if path != flavours_path(corner))


def cell_checks(corner):
    """The device records of every cell whose devices step has run at CORNER, by cell; a record
    without solver checks fails."""
    found = {}
    for cell in built_cells(corner):
        data = read_json(devices_path(corner, cell))
        if not data.get("checks"):
            raise StepError(f"{cell} at {corner.name}: the devices step wrote no solver check")
        found[cell] = data
    return found


def make(corner_name):
    """Write the device report of CORNER from the flavours' record and the checks of every cell
    whose devices step has run there."""
    corner = load_corner(corner_name)
    checks = cell_checks(corner)
    cells = list(checks)
    data = read_json(flavours_path(corner))
    entries = data.get("flavours") if isinstance(data, dict) else None
    if not isinstance(entries, list) or not entries:
        raise StepError(f"{flavours_path(corner)}: no figures of a flavour; run soleak devices {corner.name}")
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
    lines += solver_table(entries, checks)
    path = report_path(corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return f"wrote {path} and {flavours_path(corner)}"
