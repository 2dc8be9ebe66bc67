"""Device flavours at their minimum length, their gate capacitance and the playback of R and C.

The four flavours are sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and
sg13_hv_pmos. The lv flavours live in cornerMOSlv.lib and the hv flavours in
cornerMOShv.lib (design review R4). Each corner library opens with a comment
block that gives the valid range of the model,

    * Valid range for model:                L = (0.45 - 10)um   nmos
    *                                       L = (0.40 - 10)um   pmos
    *                                       W = (0.30 - 10)um

and this block is the only source of a flavour's minimum length and width
range. A line without nmos or pmos holds for both polarities.

A flavour device is one instance of the flavour at a width (1 um unless
given) and its minimum length, ng=1 and m=1, without as, ad, ps and pd, so
that the model computes them.

The gate capacitance is that of the device with drain, source and bulk at its
rail (0 V for nmos, vdd for pmos) while |Vgs| ramps from off to on and back,
as the drain capacitance ramps of the sweep do. The effective gate
capacitance is the gate charge over the swing of |Vgs| from 0 to vdd divided
by vdd.

The playback puts the unit resistance R (ohm um), the gate capacitance Cg and
the drain capacitance Cd (F/um) of the MOS Transistor Theory slides' RC model
against a transient. A driver of width W = 2 um drives a fanout of 16 gates of
its own flavour at the same width, and the model's t50 is

    t50 = (R / W) (16 Cg W + Cd W) ln 2.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from soleak import kit
from soleak.devices.rswitch import trapezoid
from soleak.devices.solver import step_values
from soleak.devices.sweep import (
    MODEL,
    RAMP_RATE,
    DeviceError,
    as_corner,
    deck_values,
    model_library,
    ramp_capacitance,
    ramp_values,
    read_columns,
    sweep_grid,
)
from soleak.spice import netlist
from soleak.spice.runner import Deck, render

FLAVOURS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
MICRON = 1e-6
WIDTH = 1e-6
PLAYBACK_WIDTH = 2e-6
FANOUT = 16
PLAYBACK_BOUND = 0.25
# loads of the solver checks of a flavour, for a device of 1 um
FLAVOUR_LOADS = (1e-15, 10e-15, 100e-15)
# the playback transient runs to PLAYBACK_WINDOW model t50 past the gate step,
# wide enough for a model that is three times too fast
PLAYBACK_WINDOW = 5
# widths at a limit of the valid range pass within this relative margin
WIDTH_TOLERANCE = 1e-9

BLOCK = re.compile(r"^\*\s*Valid range for model:(.*)$")
NUMBER = r"(\d+(?:\.\d*)?|\.\d+)"
ENTRY = re.compile(rf"^([LW])\s*=\s*\(\s*{NUMBER}\s*-\s*{NUMBER}\s*\)\s*um(?:\s+(nmos|pmos))?$")
DIMENSIONS = {"L": "length", "W": "width"}
POLARITIES = {"nmos": "n", "pmos": "p"}


class FlavourError(DeviceError):
    pass


@dataclass(frozen=True)
class ValidRange:
    """The valid range block of one corner library.

    LIMITS maps (dimension, polarity) to (low, high, line), with dimension L or
    W, polarity n, p or None for both, and low and high in metres.
    """

    path: Path
    line: int
    limits: dict

    def limit(self, dimension, polarity):
        """(low, high) in m of DIMENSION (L or W) for POLARITY (n or p)."""
        for key in ((dimension, polarity), (dimension, None)):
            if key in self.limits:
                low, high, _ = self.limits[key]
                return low, high
        raise FlavourError(
            f"{self.path}:{self.line}: the valid range gives no {dimension} for {polarity}mos"
        )


def read_valid_range(path):
    """The 'Valid range for model:' block of the corner library PATH.

    The block runs from its first line to the first comment line without an
    entry. A file without the block, a second block, an entry that does not
    read 'L = (a - b)um' or 'W = (a - b)um' with an optional nmos or pmos, or
    two entries for the same polarity is refused with its file and line.
    """
    path = Path(path)
    if not path.is_file():
        raise FlavourError(f"no corner library {path}")
    lines = path.read_text(errors="replace").splitlines()
    starts = [number for number, line in enumerate(lines, start=1) if BLOCK.match(line.strip())]
    if not starts:
        raise FlavourError(f"{path}: no 'Valid range for model:' block")
    if len(starts) > 1:
        raise FlavourError(f"{path}:{starts[1]}: a second 'Valid range for model:' block")
    start = starts[0]
    entries = []
    first = BLOCK.match(lines[start - 1].strip()).group(1).strip()
    if first:
        entries.append((start, first))
    for number in range(start + 1, len(lines) + 1):
        line = lines[number - 1].strip()
        text = line[1:].strip() if line.startswith("*") else ""
        if not text:
            break
        entries.append((number, text))
    limits = {}
    for number, text in entries:
        match = ENTRY.match(text)
        if not match:
            raise FlavourError(f"{path}:{number}: garbled valid range entry {text!r}")
        dimension, low, high, polarity = match.groups()
        low, high = float(low) / 1e6, float(high) / 1e6
        if not 0 < low < high:
            raise FlavourError(f"{path}:{number}: the range {text!r} is not from a smaller to a larger size")
        polarity = POLARITIES.get(polarity)
        clash = [key for key in limits if key[0] == dimension and None in (key[1], polarity)]
        clash += [key for key in limits if key == (dimension, polarity)]
        if clash:
            raise FlavourError(
                f"{path}:{number}: a second {DIMENSIONS[dimension]} range, after line {limits[clash[0]][2]}"
            )
        limits[(dimension, polarity)] = (low, high, number)
    if not limits:
        raise FlavourError(f"{path}:{start}: the valid range block is empty")
    return ValidRange(path, start, limits)


def polarity_of(model):
    model_library(model)
    return MODEL.match(model).group(2)


def library_path(model, folder=None):
    """The kit's corner library that holds MODEL, in FOLDER or the kit's model folder."""
    return Path(folder or kit.models_dir()) / model_library(model)


def minimum_length(model, folder=None):
    """The minimum gate length of MODEL in m, from its corner library's valid range."""
    return read_valid_range(library_path(model, folder)).limit("L", polarity_of(model))[0]


def width_range(model, folder=None):
    """(least, greatest) gate width of MODEL in m, from its corner library's valid range."""
    return read_valid_range(library_path(model, folder)).limit("W", polarity_of(model))


def check_width(model, width, folder=None):
    width = float(width)
    low, high = width_range(model, folder)
    if not math.isfinite(width) or not low * (1 - WIDTH_TOLERANCE) <= width <= high * (1 + WIDTH_TOLERANCE):
        raise FlavourError(
            f"{model}: width {width / MICRON:g} um lies outside the valid range"
            f" {low / MICRON:g} to {high / MICRON:g} um of {library_path(model, folder)}"
        )
    return width


def flavour_device(model, width=WIDTH, folder=None, name="XDUT", multiplier=1):
    """One instance of MODEL at WIDTH in m and its minimum length, ng=1, m=MULTIPLIER.

    The line carries no as, ad, ps or pd, so the model computes them.
    """
    width = check_width(model, width, folder)
    length = minimum_length(model, folder)
    return netlist.parse_device(
        f"{name} d g s b {model} w={width / MICRON:.6g}u l={length / MICRON:.6g}u ng=1 m={multiplier}"
    )


def rail(device, vdd):
    return 0.0 if device.polarity == "n" else vdd


def gate_cap_deck(model, corner, width=WIDTH, folder=None):
    """The gate capacitance ramp of MODEL at WIDTH: drain, source and bulk at the rail and
    the source Vsweep setting |Vgs|, which it ramps up and down at RAMP_RATE."""
    corner = as_corner(corner)
    device = flavour_device(model, width, folder)
    if device.polarity == "n":
        positive, negative = "gate", "rail"
    else:
        positive, negative = "rail", "gate"
    text = render(
        "gate_cap",
        **deck_values(device, corner),
        **ramp_values(corner.vdd),
        rail=f"{rail(device, corner.vdd):.6g}",
        positive=positive,
        negative=negative,
        instance=device.instance(device.name, "rail", "gate", "rail", "rail"),
    )
    return Deck(f"gate.{corner.name}.{model}.{width / MICRON:g}um", text, outputs=["ramp.txt"], part="sweeps")


def ramp_gate_capacitance(path, grid):
    """Gate capacitance in F on GRID (|Vgs|) from the ramp file of gate_cap_deck. It must be
    positive at every point."""
    _, vgs, current = read_columns(path, ("time", "vgs", "ig"))
    try:
        capacitance = ramp_capacitance(vgs, current, grid, RAMP_RATE)
    except DeviceError as error:
        raise FlavourError(f"{path}: {error}") from error
    if np.any(capacitance <= 0):
        k = int(np.flatnonzero(capacitance <= 0)[0])
        raise FlavourError(f"{path}: gate capacitance {capacitance[k]:g} F at |Vgs| = {grid[k]:g} V")
    return capacitance


def effective_capacitance(grid, capacitance):
    """The charge over the swing of GRID divided by the swing, trapezoidal rule."""
    grid = np.asarray(grid, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if len(grid) < 2 or len(grid) != len(capacitance) or np.any(np.diff(grid) <= 0):
        raise FlavourError("the capacitance needs a rising grid of two or more points and one value a point")
    return trapezoid(capacitance, grid) / (grid[-1] - grid[0])


@dataclass(frozen=True)
class GateCapacitance:
    """C(|Vgs|) of a flavour device on the sweep grid from 0 to vdd, and its effective value."""

    model: str
    corner: str
    width: float
    vgs: np.ndarray
    capacitance: np.ndarray

    @property
    def effective(self):
        """Gate charge from |Vgs| = 0 to vdd over vdd, in F."""
        return effective_capacitance(self.vgs, self.capacitance)

    @property
    def per_micron(self):
        """The effective gate capacitance per um of width, in F/um."""
        return self.effective / (self.width / MICRON)


def gate_capacitance(model, corner, runner, width=WIDTH, folder=None):
    """Gate capacitance of MODEL at WIDTH and its minimum length at CORNER, from one ramp run."""
    corner = as_corner(corner)
    grid = sweep_grid(corner.vdd)
    (result,) = runner.run([gate_cap_deck(model, corner, width, folder)])
    capacitance = ramp_gate_capacitance(result.file("ramp.txt"), grid)
    return GateCapacitance(model, corner.name, width, grid, capacitance)


def check_positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise FlavourError(f"{name} {value:g} is not a positive number")
    return value


def model_t50(resistance, cgate, cdrain, width=PLAYBACK_WIDTH, fanout=FANOUT):
    """t50 in s of the RC model: (R / W) (FANOUT Cg W + Cd W) ln 2, with R in ohm um, Cg and Cd
    in F/um and W in m."""
    resistance = check_positive("unit resistance (ohm um)", resistance)
    cgate = check_positive("gate capacitance (F/um)", cgate)
    cdrain = check_positive("drain capacitance (F/um)", cdrain)
    microns = check_positive("width (m)", width) / MICRON
    return resistance / microns * (fanout * cgate * microns + cdrain * microns) * math.log(2)


def playback_deck(model, corner, estimate, folder=None):
    """A driver of MODEL at PLAYBACK_WIDTH, gate stepped on in GATE_RAMP, driving FANOUT gates of
    MODEL at PLAYBACK_WIDTH (one instance, m=FANOUT). The output starts at the far rail. The time
    step and the stop time follow ESTIMATE, the model's t50."""
    corner = as_corner(corner)
    vdd = corner.vdd
    driver = flavour_device(model, PLAYBACK_WIDTH, folder, name="XDRIVER")
    load = flavour_device(model, PLAYBACK_WIDTH, folder, name="XLOAD", multiplier=FANOUT)
    estimate = check_positive("model t50 (s)", estimate)
    text = render(
        "playback",
        **step_values(driver, corner, estimate, PLAYBACK_WINDOW),
        device=driver.name,
        width=f"{PLAYBACK_WIDTH / MICRON:g}",
        fanout=str(FANOUT),
        driver=driver.instance(driver.name, "out", "gate", "rail", "rail"),
        load=load.instance(load.name, "rail", "out", "rail", "rail"),
        target=f"{vdd / 2:.6g}",
    )
    return Deck(f"playback.{corner.name}.{model}", text, measures=["t50"], part="playback")


@dataclass(frozen=True)
class Playback:
    """The RC model's t50 and an ngspice transient's t50, in s, for one flavour and corner."""

    model: str
    corner: str
    resistance: float
    cgate: float
    cdrain: float
    t50_model: float
    t50_ngspice: float

    @property
    def error(self):
        """(model - ngspice) / ngspice."""
        return playback_error(self.t50_model, self.t50_ngspice)

    @property
    def verdict(self):
        return playback_verdict(self.error)


def playback_error(model, ngspice):
    """(MODEL - NGSPICE) / NGSPICE of the model's and the transient's t50 in s."""
    model = check_positive("model t50 (s)", model)
    ngspice = check_positive("ngspice t50 (s)", ngspice)
    return (model - ngspice) / ngspice


def playback_verdict(error, bound=PLAYBACK_BOUND):
    """'pass' where the relative error of the model's t50 lies within BOUND either way, else 'fail'."""
    error = float(error)
    if not math.isfinite(error):
        raise FlavourError(f"playback error {error} is not a number, no verdict")
    return "pass" if abs(error) <= bound else "fail"


def playback(model, corner, runner, resistance, cgate, cdrain, folder=None):
    """Play back the RC model of MODEL at CORNER: RESISTANCE in ohm um, CGATE and CDRAIN in F/um."""
    corner = as_corner(corner)
    estimate = model_t50(resistance, cgate, cdrain)
    (result,) = runner.run([playback_deck(model, corner, estimate, folder)])
    return Playback(model, corner.name, resistance, cgate, cdrain, estimate, result["t50"])
