"""I-V sweeps, drain capacitance and gate-step charge of output devices.

For an output device and a corner, ngspice sweeps Ids over Vds from 0 to Vdd
in 5 mV steps with the gate fully on, on the device's own instance line. A
pmos is swept with its source and bulk at VDD and its gate at 0, and its table
holds magnitudes. Both polarities thus share one form, with |Vds| in V, |Ids|
in A and the drain capacitance in F on the same |Vds| grid. Beside the table
stands the charge that the gate, stepped from off to on, couples into the
drain while the drain is held at |Vds| = Vdd.

The table is written to build/devices/CORNER/CELL.PIN.EDGE.iv, a text file of
'#' header lines (one key and value a line) and three columns.
"""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from soleak import SoleakError
from soleak.corners import Corner, load_corner
from soleak.devices.rswitch import trapezoid
from soleak.spice import netlist
from soleak.spice.runner import Deck, render

DEVICE_DIR = Path("build/devices")
STEP = 0.005
LIBRARIES = {"lv": "cornerMOSlv.lib", "hv": "cornerMOShv.lib"}
MODEL = re.compile(r"^sg13_(lv|hv)_([np])mos$")
EDGE_POLARITY = {"fall": "n", "rise": "p"}

# the drain capacitance ramps move |Vds| at RAMP_RATE in V/s, turn RAMP_OVERRUN
# in V beyond each end of the range, and step at most RAMP_RESOLUTION in V
RAMP_RATE = 1e10
RAMP_OVERRUN = 0.1
RAMP_RESOLUTION = 1e-3

HEADER_KEYS = ("device", "model", "cell", "pin", "edge", "polarity", "corner", "vdd", "gate_charge", "points")
COLUMNS = "abs_vds_V abs_ids_A cdrain_F"
GRID_TOLERANCE = 1e-9


class DeviceError(SoleakError):
    pass


@dataclass(eq=False)
class IV:
    """An output device's |Vds|, |Ids| and drain capacitance at one corner, on one grid.

    The grid runs from 0 to vdd in equal steps. A falling edge belongs to the
    pull-down (polarity n) and a rising edge to the pull-up (polarity p). Ids is
    the current in the conducting direction. It must be positive wherever
    |Vds| > 0. At |Vds| = 0 it is a leakage-level value of either sign.
    gate_charge is the charge in C that the gate, stepped on, couples into the
    drain held at |Vds| = vdd, counted against the conducting current.
    """

    device: str
    model: str
    cell: str
    pin: str
    edge: str
    polarity: str
    corner: str
    vdd: float
    vds: np.ndarray
    ids: np.ndarray
    cdrain: np.ndarray
    gate_charge: float = 0.0

    def __post_init__(self):
        if self.edge not in EDGE_POLARITY:
            raise DeviceError(f"{self.device}: edge {self.edge!r} is neither rise nor fall")
        if self.polarity != EDGE_POLARITY[self.edge]:
            raise DeviceError(
                f"{self.device}: a {self.edge} edge needs polarity {EDGE_POLARITY[self.edge]},"
                f" the table has {self.polarity!r}"
            )
        self.vdd = float(self.vdd)
        if not math.isfinite(self.vdd) or self.vdd <= 0:
            raise DeviceError(f"{self.device}: vdd {self.vdd} is not a positive number")
        columns = []
        for name in ("vds", "ids", "cdrain"):
            values = np.array(getattr(self, name), dtype=float)
            if values.ndim != 1:
                raise DeviceError(f"{self.device}: {name} is not a column")
            if not np.all(np.isfinite(values)):
                raise DeviceError(f"{self.device}: {name} holds a value that is not finite")
            values.setflags(write=False)
            setattr(self, name, values)
            columns.append(values)
        if len({len(values) for values in columns}) != 1:
            raise DeviceError(f"{self.device}: vds, ids and cdrain differ in length")
        if len(self.vds) < 3:
            raise DeviceError(f"{self.device}: {len(self.vds)} points, at least 3 needed")
        if abs(self.vds[0]) > GRID_TOLERANCE or abs(self.vds[-1] - self.vdd) > GRID_TOLERANCE:
            raise DeviceError(
                f"{self.device}: the grid runs from {self.vds[0]:g} to {self.vds[-1]:g} V,"
                f" not from 0 to vdd {self.vdd:g} V"
            )
        step = self.vdd / (len(self.vds) - 1)
        if np.max(np.abs(np.diff(self.vds) - step)) > GRID_TOLERANCE:
            raise DeviceError(f"{self.device}: the |Vds| grid is not evenly spaced")
        low = np.flatnonzero(self.ids[1:] <= 0)
        if low.size:
            k = low[0] + 1
            raise DeviceError(
                f"{self.device}: |Ids| is {self.ids[k]:g} A at |Vds| = {self.vds[k]:g} V, not positive"
            )
        self.gate_charge = float(self.gate_charge)
        if not math.isfinite(self.gate_charge) or self.gate_charge < 0:
            raise DeviceError(f"{self.device}: gate-step charge {self.gate_charge:g} C is not a charge of the turn-on")
        if np.any(self.cdrain <= 0):
            k = int(np.flatnonzero(self.cdrain <= 0)[0])
            raise DeviceError(
                f"{self.device}: drain capacitance {self.cdrain[k]:g} F at |Vds| = {self.vds[k]:g} V"
            )


def model_library(model):
    """The kit's corner library that holds MODEL (lv and hv flavours live in different files)."""
    match = MODEL.match(model)
    if not match:
        raise DeviceError(f"model {model!r} is not an sg13 lv or hv mos flavour")
    return LIBRARIES[match.group(1)]


def sweep_grid(vdd, step=STEP):
    """|Vds| from 0 to vdd in STEP. Vdd must be a whole number of steps."""
    count = round(vdd / step)
    if count < 2 or abs(count * step - vdd) > GRID_TOLERANCE:
        raise DeviceError(f"vdd {vdd:g} V is not a whole number of {step * 1e3:g} mV sweep steps")
    return np.round(np.arange(count + 1) * step, 12)


def bias(device, vdd):
    """Template values that put DEVICE fully on with |Vds| set by the source Vsweep.

    The source's value is |Vds|, and the current it drives out of its positive
    node is |Ids| (plus the capacitive current while |Vds| moves).
    """
    if device.polarity == "n":
        rail, gate, positive, negative = 0.0, vdd, "drain", "rail"
    else:
        rail, gate, positive, negative = vdd, 0.0, "rail", "drain"
    return {
        "rail": f"{rail:.6g}",
        "gate": f"{gate:.6g}",
        "positive": positive,
        "negative": negative,
        "instance": device.instance(device.name, "drain", "gate", "rail", "rail"),
    }


def deck_values(device, corner):
    return {
        "device": device.name,
        "model": device.model,
        "library": model_library(device.model),
        "corner": corner.name,
        "process": corner.process,
        "temp": f"{corner.temp:g}",
        "vdd": f"{corner.vdd:.6g}",
    }


def ramp_values(vdd):
    """Template values of a ramp from RAMP_OVERRUN below 0 to as far above vdd and back."""
    low, high = -RAMP_OVERRUN, vdd + RAMP_OVERRUN
    turn = (high - low) / RAMP_RATE
    return {
        "rate": f"{RAMP_RATE:g}",
        "low": f"{low:.6g}",
        "high": f"{high:.6g}",
        "turn": f"{turn:.9g}",
        "stop": f"{2 * turn:.9g}",
        "step": f"{RAMP_RESOLUTION / RAMP_RATE:.6g}",
    }


def gate_ramp(device, vdd):
    """The gate's end voltages of a ramp of the drive from off to on, and the sense that turns
    the gate voltage into the drive: for a pmos the gate falls from vdd while the drive rises."""
    values = ramp_values(vdd)
    if device.polarity == "n":
        return values | {"sense": "1"}
    return values | {"low": f"{vdd + RAMP_OVERRUN:.6g}", "high": f"{-RAMP_OVERRUN:.6g}", "sense": "-1"}


def decks(cell, pin, edge, device, corner):
    """The sweep deck, the drain capacitance deck and the gate-step charge deck of one device."""
    stem = f"{corner.name}.{cell}.{pin}.{edge}"
    values = deck_values(device, corner) | bias(device, corner.vdd)
    iv_text = render("iv_sweep", **values, step=f"{STEP:g}")
    cap_text = render("drain_cap", **values, **ramp_values(corner.vdd))
    charge_text = render("gate_charge", **(values | gate_ramp(device, corner.vdd)))
    return (
        Deck(f"iv.{stem}", iv_text, outputs=["iv.txt"], part="sweeps"),
        Deck(f"cap.{stem}", cap_text, outputs=["ramp.txt"], part="sweeps"),
        Deck(f"charge.{stem}", charge_text, outputs=["gate.txt"], part="sweeps"),
    )


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"no ngspice output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != [name.lower() for name in names]:
        found = " ".join(lines[0]) if lines else "nothing"
        raise DeviceError(f"{path}: header {found!r}, expected {' '.join(names)!r}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DeviceError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise DeviceError(f"{path}:{number}: {error}") from error
    if not rows:
        raise DeviceError(f"{path}: no data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DeviceError(f"{path}: a value is not finite")
    return table.T


def sweep_currents(path, grid):
    """|Ids| on GRID from the DC sweep's output. The sweep must hit every grid point."""
    _, vds, ids = read_columns(path, ("v-sweep", "vds", "ids"))
    if len(vds) != len(grid) or np.max(np.abs(vds - grid)) > GRID_TOLERANCE:
        raise DeviceError(
            f"{path}: the sweep has {len(vds)} points from {vds[0]:g} to {vds[-1]:g} V,"
            f" expected {len(grid)} from 0 to {grid[-1]:g} V"
        )
    return ids


def ramp_capacitance(vds, ids, grid, rate):
    """Drain capacitance on GRID from one ramp of |Vds| up and one down at RATE (V/s).

    While |Vds| moves at rate s the measured current is I(V) + C(V) s on the way
    up and I(V) - C(V) s on the way down, so C(V) = (i_up - i_down) / (2 s). The
    DC current cancels and C is dQd/dVd with gate, source and bulk held, the
    capacitance that the output node sees once the gate is on. Both ramps
    start RAMP_OVERRUN past the range, so the turning points, where the
    integration restarts, lie outside the grid.
    """
    vds = np.asarray(vds, dtype=float)
    ids = np.asarray(ids, dtype=float)
    turn = int(np.argmax(vds))
    up_vds, up_ids = vds[: turn + 1], ids[: turn + 1]
    down_vds, down_ids = vds[turn:][::-1], ids[turn:][::-1]
    for name, ramp in (("rising", up_vds), ("falling", down_vds)):
        if len(ramp) < 2 or np.any(np.diff(ramp) <= 0):
            raise DeviceError(f"the {name} ramp of |Vds| is not monotonic")
        if ramp[0] >= grid[0] or ramp[-1] <= grid[-1]:
            raise DeviceError(
                f"the {name} ramp covers {ramp[0]:g} to {ramp[-1]:g} V,"
                f" not the range {grid[0]:g} to {grid[-1]:g} V"
            )
    up = np.interp(grid, up_vds, up_ids)
    down = np.interp(grid, down_vds, down_ids)
    return (up - down) / (2 * rate)


def ramp_drain_capacitance(path, grid):
    _, vds, ids = read_columns(path, ("time", "vds", "ids"))
    try:
        return ramp_capacitance(vds, ids, grid, RAMP_RATE)
    except DeviceError as error:
        raise DeviceError(f"{path}: {error}") from error


def ramp_gate_charge(path, vdd):
    """The charge that the gate's turn-on couples into the drain, from one ramp of the drive
    |Vgs| up and one down at RAMP_RATE with |Vds| held at vdd.

    The measured current is |Ids| minus the coupled current on the way up and plus it
    on the way down, so ramp_capacitance gives minus dQ/d|Vgs|, and its integral over
    the drive from 0 to vdd is minus the charge.
    """
    _, drive, ids = read_columns(path, ("time", "drive", "ids"))
    grid = sweep_grid(vdd)
    try:
        coupling = ramp_capacitance(drive, ids, grid, RAMP_RATE)
    except DeviceError as error:
        raise DeviceError(f"{path}: {error}") from error
    return -trapezoid(coupling, grid)


def as_corner(corner):
    return corner if isinstance(corner, Corner) else load_corner(corner)


def output_device(cell, pin, edge, netlist_path):
    subcircuit = netlist.read(netlist_path)
    if subcircuit.name != cell:
        raise DeviceError(f"{netlist_path} holds {subcircuit.name}, not {cell}")
    return subcircuit.output_device(pin, edge)


def iv_path(cell, pin, edge, corner, folder=DEVICE_DIR):
    return Path(folder) / as_corner(corner).name / f"{cell}.{pin}.{edge}.iv"


def sweep(cell, pin, edge, corner, runner, netlist_path, folder=DEVICE_DIR):
    """Sweep the output device of CELL's PIN for EDGE at CORNER, then write and return its table.

    The netlist is the project's copy of the cell (build/netlists/CELL.sp).
    """
    device = output_device(cell, pin, edge, netlist_path)
    return sweep_device(device, cell, pin, edge, corner, runner, folder)


def sweep_device(device, cell, pin, edge, corner, runner, folder=DEVICE_DIR):
    """Sweep DEVICE at CORNER for EDGE and write its table under the names CELL and PIN.

    The I-V sweep, the drain capacitance ramp and the gate ramp are three ngspice
    runs. The table is written to FOLDER/CORNER/CELL.PIN.EDGE.iv and read back, so
    the returned IV holds exactly what the file holds.
    """
    corner = as_corner(corner)
    if device.polarity != EDGE_POLARITY.get(edge):
        raise DeviceError(f"{device.name} ({device.model}) does not drive a {edge} edge")
    grid = sweep_grid(corner.vdd)
    results = runner.run(list(decks(cell, pin, edge, device, corner)))
    iv_result, cap_result, charge_result = results
    folders = ", ".join(str(result.folder) for result in results)
    ids = sweep_currents(iv_result.file("iv.txt"), grid)
    cdrain = ramp_drain_capacitance(cap_result.file("ramp.txt"), grid)
    charge = ramp_gate_charge(charge_result.file("gate.txt"), corner.vdd)
    try:
        iv = IV(device.name, device.model, cell, pin, edge, device.polarity, corner.name,
                corner.vdd, grid, ids, cdrain, charge)
    except DeviceError as error:
        raise DeviceError(f"{folders}: {error}") from error
    path = iv_path(cell, pin, edge, corner, folder)
    write_iv(iv, path)
    return load_iv(path)


def write_iv(iv, path):
    """Write IV as a table. The file appears only when complete."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    header = {
        "device": iv.device,
        "model": iv.model,
        "cell": iv.cell,
        "pin": iv.pin,
        "edge": iv.edge,
        "polarity": iv.polarity,
        "corner": iv.corner,
        "vdd": f"{iv.vdd:.9g}",
        "gate_charge": f"{iv.gate_charge:.9e}",
        "points": str(len(iv.vds)),
    }
    lines = [f"# {key} {value}" for key, value in header.items()]
    lines.append(f"# columns {COLUMNS}")
    for v, i, c in zip(iv.vds, iv.ids, iv.cdrain):
        lines.append(f"{v:.9g} {i:.9e} {c:.9e}")
    partial = path.with_name(path.name + f".{os.getpid()}.partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)
    return path


def load_iv(path):
    """Read a table written by write_iv. A missing, truncated or garbled file is an error."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"no I-V table {path}")
    header = {}
    columns = None
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number}"
        if not line.strip():
            raise DeviceError(f"{where}: blank line")
        if line.startswith("#"):
            if rows:
                raise DeviceError(f"{where}: header line after the data")
            fields = line[1:].split(maxsplit=1)
            if len(fields) != 2:
                raise DeviceError(f"{where}: header line without a value: {line!r}")
            key, value = fields[0], fields[1].strip()
            if key == "columns":
                columns = value
                continue
            if key not in HEADER_KEYS:
                raise DeviceError(f"{where}: unknown header key {key!r}")
            if key in header:
                raise DeviceError(f"{where}: header key {key!r} given twice")
            header[key] = value
            continue
        fields = line.split()
        if len(fields) != 3:
            raise DeviceError(f"{where}: {len(fields)} fields, expected 3")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise DeviceError(f"{where}: {error}") from error
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise DeviceError(f"{path}: header lacks {', '.join(missing)}")
    if columns != COLUMNS:
        raise DeviceError(f"{path}: columns {columns!r}, expected {COLUMNS!r}")
    try:
        vdd = float(header["vdd"])
        charge = float(header["gate_charge"])
        points = int(header["points"])
    except ValueError as error:
        raise DeviceError(f"{path}: {error}") from error
    if not rows:
        raise DeviceError(f"{path}: no data rows")
    if len(rows) != points:
        raise DeviceError(f"{path}: {len(rows)} data rows, the header says {points}")
    table = np.array(rows).T
    try:
        return IV(header["device"], header["model"], header["cell"], header["pin"], header["edge"],
                  header["polarity"], header["corner"], vdd, table[0], table[1], table[2], charge)
    except DeviceError as error:
        raise DeviceError(f"{path}: {error}") from error
