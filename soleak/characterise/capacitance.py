"""Input pin capacitance, the charge drawn from the input source over the voltage swing, by the
characterisation bench (measure) and by a second method of its own (slow_ramp)."""

import re
from dataclasses import dataclass, replace
from itertools import product
from pathlib import Path

import numpy as np

from soleak import SoleakError, kit
from soleak.characterise.bench import Edge, Probe, Segment
from soleak.spice.runner import Deck, render

# second method: a full-swing ramp, the time a planner step is given and its edge, the
# window's start before the ramp and its end after it, and ngspice's largest time step.
# the ramp may differ from the first method's, since a held pin's charge over swing barely
# depends on it (tests/cases/probes/capacitance_ramps.py)
SLOW_RAMP = 4e-9
STEP_TIME = 2e-9
STEP_RAMP = 50e-12
LEAD = 1e-9
TAIL = 4e-9
MAX_STEP = 10e-12
RAIL = 0.02
WAVES = "charge.txt"
# the figures that both methods give and the write step sets on each input pin
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
CAPACITANCE_RANGES = ("rise_capacitance_range", "fall_capacitance_range")
# both methods: ngspice's default chgtol of 1e-14 C exceeds a pin's whole charge
CHARGE_OPTIONS = ("chgtol=1e-18",)
# first method: the segments whose charge is read, after one unmeasured cycle
MEASURED = (2, 3)
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


class CapacitanceError(SoleakError):
    pass


def held_states(sequential, pin):
    """States from which PIN can rise and fall again with no stored value or output changing."""
    others = [name for name in sequential.inputs if name != pin]
    found = []
    for levels in product((False, True), repeat=len(others)):
        low = dict(zip(others, levels)) | {pin: False}
        high = low | {pin: True}
        for stored in sequential.stored_values():
            if not sequential.holds(low, stored):
                continue
            raised = sequential.next_stored(low, high, stored)
            lowered = sequential.next_stored(high, low, raised)
            if raised != tuple(stored) or lowered != tuple(stored):
                continue
            if sequential.outputs(low, stored) != sequential.outputs(high, stored):
                continue
            found.append(sequential.state(low, stored))
    if not found:
        raise CapacitanceError(f"{sequential.name}: no held state lets {pin} switch")
    return found


def compared_pin(sequential):
    """The input with the most held states, the first in the Liberty order on a tie."""
    counts = [(len(held_states(sequential, pin)), -number, pin) for number, pin in enumerate(sequential.inputs)]
    if not counts:
        raise CapacitanceError(f"{sequential.name}: no input pin")
    return max(counts)[2]


def probes_for(sequential, pin, slew):
    """A probe a held state of PIN: one unmeasured rise and fall, then the measured pair. The
    first cycle moves a floating node that the pin couples to away from its power-up level,
    which would otherwise lower the first rise's charge."""
    probes = []
    for number, state in enumerate(held_states(sequential, pin)):
        raised = sequential.state(dict(state.inputs) | {pin: True}, [v for _, v in state.stored])
        cycle = [Segment(state, Edge(pin, True, slew)), Segment(raised, Edge(pin, False, slew))]
        probes.append(Probe(f"{pin}/{number}", [replace(s, measure=False) for s in cycle] + cycle))
    return probes


def measure(bench, runner, pins, slew, prefix, netlist_name=None):
    """Capacitance of each pin in library units from the charge over the swing in every held
    state: rise_capacitance and fall_capacitance are the largest over the states, their ranges
    run from the least to the largest, and capacitance is the larger of the two."""
    vdd = bench.corner.vdd
    unit = bench.header.capacitance_unit
    decks, contexts, groups = [], [], []
    for pin in pins:
        probes = probes_for(bench.sequential, pin, slew)
        deck, context = bench.deck(
            f"{prefix}.{pin}", probes, netlist_name=netlist_name, options=CHARGE_OPTIONS, part="capacitance"
        )
        decks.append(deck)
        contexts.append(context)
        groups.append((pin, probes))
    results = runner.run(decks)
    found = {}
    for (pin, probes), result, context in zip(groups, results, contexts):
        values = bench.read(result, context)
        rising, falling = [], []
        for probe in probes:
            missing = [segment for segment in MEASURED if (probe.label, segment) not in values]
            if missing:
                raise CapacitanceError(f"{result.folder}: no charge of {probe.label}, segment {missing[0] + 1}")
            up = -values[(probe.label, MEASURED[0])] / vdd
            down = values[(probe.label, MEASURED[1])] / vdd
            if not all(np.isfinite(x) and x > 0 for x in (up, down)):
                raise CapacitanceError(
                    f"{result.folder}: {probe.label} draws a charge of the wrong sign or none "
                    f"({up:.4g} F rising, {down:.4g} F falling)"
                )
            rising.append(up / unit)
            falling.append(down / unit)
        found[pin] = {
            "capacitance": max(rising + falling),
            "rise_capacitance": max(rising),
            "fall_capacitance": max(falling),
            "rise_capacitance_range": [min(rising), max(rising)],
            "fall_capacitance_range": [min(falling), max(falling)],
            "states": len(probes),
            "slew": slew,
        }
    return found


@dataclass
class Window:
    """One edge of the second method: the ramp and the integration window around it, in s."""

    rise: bool
    start: float
    ramp_from: float
    ramp_to: float
    end: float


@dataclass
class SlowRampPlan:
    """What the second method's reading needs: the held states, the output levels each must
    keep, the windows, the supply and the library's capacitance unit."""

    pin: str
    states: list
    expected: list
    windows: list
    vdd: float
    unit: float


def subcircuit_ports(cell, spice):
    """Ports of CELL as the .subckt line of the SPICE file SPICE gives them."""
    path = Path(spice)
    if not path.is_file():
        raise CapacitanceError(f"no SPICE file {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not found:
        raise CapacitanceError(f"{path}: no subcircuit {cell}")
    return [port for port in found.group(1).split() if "=" not in port]


def slow_ramp_deck(sequential, corner, unit, spice, pin, name, ramp=SLOW_RAMP):
    """The second method's deck: one instance a held state of PIN, reached by the planner's
    sequence, then one slow rise and one slow fall of PIN with a window around each."""
    states = held_states(sequential, pin)
    ports = subcircuit_ports(sequential.name, spice)
    pins = set(sequential.inputs) | set(sequential.functions)
    if {p.upper() for p in pins} != {p.upper() for p in ports if p.upper() not in SUPPLIES}:
        raise CapacitanceError(f"{sequential.name}: Liberty pins {sorted(pins)} differ from the ports {ports} of {spice}")
    vdd = corner.vdd
    plans = [sequential.plan(state) for state in states]
    first = STEP_TIME * (1 + max(len(steps) for _, steps in plans))
    cycle = ramp + TAIL + LEAD
    # one unmeasured cycle of the pin first, as in the first method
    start = first + 2 * cycle - LEAD
    rise = Window(True, start, start + LEAD, start + LEAD + ramp, start + cycle)
    fall = Window(False, rise.end, rise.end + LEAD, rise.end + LEAD + ramp, rise.end + cycle)
    windows = [rise, fall]
    stop = windows[-1].end
    outputs = list(sequential.functions)
    expected = [sequential.outputs(dict(state.inputs), [v for _, v in state.stored]) for state in states]
    body, vectors, names = [], [], []
    for number, (state, (start, steps)) in enumerate(zip(states, plans)):
        if dict(state.inputs)[pin]:
            raise CapacitanceError(f"{state.label()}: {pin} is high in its held state")
        # planner steps
        waves = {input_pin: [(0.0, start[input_pin])] for input_pin in sequential.inputs}
        levels = dict(start)
        for index, step in enumerate(steps, start=1):
            for input_pin, level in step.items():
                if level != levels[input_pin]:
                    time = index * STEP_TIME
                    waves[input_pin] += [(time, levels[input_pin]), (time + STEP_RAMP, level)]
                    levels[input_pin] = level
        if levels != dict(state.inputs):
            raise CapacitanceError(f"{state.label()}: the planner's sequence ends at {levels}")
        # slow rise and fall, unmeasured and then measured
        waves[pin] += [(first, False), (first + ramp, True), (first + cycle, True), (first + cycle + ramp, False)]
        for window in windows:
            waves[pin] += [(window.ramp_from, not window.rise), (window.ramp_to, window.rise)]
        for input_pin in sequential.inputs:
            points = " ".join(f"{time:.9g} {vdd if level else 0:g}" for time, level in waves[input_pin])
            body.append(f"vin{number}_{input_pin.lower()} n{number}_{input_pin.lower()} 0 pwl({points})")
        nodes = [SUPPLIES.get(port.upper(), f"n{number}_{port.lower()}") for port in ports]
        body.append(f"xcell{number} {' '.join(nodes)} {sequential.name}")
        vectors.append(f"let pin{number} = v(n{number}_{pin.lower()})")
        vectors.append(f"let current{number} = i(vin{number}_{pin.lower()})")
        names += [f"pin{number}", f"current{number}"]
        for output in outputs:
            vectors.append(f"let out{number}_{output.lower()} = v(n{number}_{output.lower()})")
            names.append(f"out{number}_{output.lower()}")
    text = render(
        "pin_charge",
        title=f"{sequential.name} {name}, second method",
        process=corner.process,
        spice=Path(spice).name,
        temp=f"{corner.temp:g}",
        vdd=f"{vdd:g}",
        body="\n".join(body),
        step=f"{MAX_STEP:g}",
        stop=f"{stop:.9g}",
        vectors="\n".join(vectors),
        waves=WAVES,
        names=" ".join(names),
    )
    # the kit's own file is found on the source path of its .spiceinit; any other is copied beside the deck
    files = {} if Path(spice).resolve() == kit.stdcell_spice().resolve() else {Path(spice).name: Path(spice)}
    deck = Deck(name, text, files=files, outputs=[WAVES], work=len(states) * stop, part="second capacitance")
    return deck, SlowRampPlan(pin, states, expected, windows, vdd, unit)


def read_waves(path, names):
    """Columns of the second method's waveform file by name; a missing, short or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["time"] + names:
        found = " ".join(lines[0]) if lines else "nothing"
        raise CapacitanceError(f"{path}: header {found!r}, expected {' '.join(['time'] + names)!r}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names) + 1:
            raise CapacitanceError(f"{path}:{number}: {len(fields)} fields, expected {len(names) + 1}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise CapacitanceError(f"{path}:{number}: {error}") from error
    if len(rows) < 2:
        raise CapacitanceError(f"{path}: {len(rows)} data rows, two or more needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise CapacitanceError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise CapacitanceError(f"{path}: time runs backwards")
    return dict(zip(["time"] + names, table.T))


def window_charge(time, current, start, end):
    """Integral of CURRENT over START to END by the trapezoid rule, the ends interpolated."""
    # the file prints eight digits, so the last point may fall a hair short of the stop time
    slack = 1e-7 * time[-1]
    if start < time[0] or end > time[-1] + slack:
        raise CapacitanceError(f"the window {start:g} to {end:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(end, time, current)]))
    return float(np.sum((t[1:] - t[:-1]) * (i[1:] + i[:-1]) / 2))


def slow_ramp_read(result, plan):
    """Capacitance of each held state on the rise and on the fall, in library units, from the
    charge the source delivers over each window divided by the swing of the pin across it,
    after the outputs have been checked against their rails at both ends of every window."""
    names = []
    for number, expected in enumerate(plan.expected):
        names += [f"pin{number}", f"current{number}"] + [f"out{number}_{output.lower()}" for output in expected]
    path = result.file(WAVES)
    waves = read_waves(path, names)
    time = waves["time"]
    rising, falling = [], []
    for number, (state, expected) in enumerate(zip(plan.states, plan.expected)):
        for window in plan.windows:
            for moment in (window.start, window.end):
                for output, high in expected.items():
                    level = float(np.interp(moment, time, waves[f"out{number}_{output.lower()}"]))
                    rail = plan.vdd if high else 0.0
                    if abs(level - rail) > RAIL * plan.vdd:
                        raise CapacitanceError(
                            f"{path}: {state.label()}, {output} is {level:.4g} V at {moment:.4g} s, expected {rail:g} V"
                        )
            pin = waves[f"pin{number}"]
            swing = float(np.interp(window.end, time, pin) - np.interp(window.start, time, pin))
            if not window.rise:
                swing = -swing
            if abs(swing - plan.vdd) > RAIL * plan.vdd:
                raise CapacitanceError(f"{path}: {state.label()}, {plan.pin} swings {swing:.4g} V, expected {plan.vdd:g} V")
            # the source's current is positive into its positive node, so a rise draws a negative charge
            charge = window_charge(time, waves[f"current{number}"], window.start, window.end)
            value = (-charge if window.rise else charge) / swing / plan.unit
            if not value > 0:
                raise CapacitanceError(
                    f"{path}: {state.label()} gives {value:.4g} on the {'rise' if window.rise else 'fall'} of {plan.pin}"
                )
            (rising if window.rise else falling).append(value)
    return rising, falling


def slow_ramp_figures(rising, falling):
    """The figures of one pin from the second method's capacitances of each held state."""
    if not rising or len(rising) != len(falling):
        raise CapacitanceError(f"{len(rising)} rising and {len(falling)} falling values")
    up, down = sorted(rising), sorted(falling)
    return {
        "capacitance": sorted([up[-1], down[-1]])[-1],
        "rise_capacitance": up[-1],
        "fall_capacitance": down[-1],
        "rise_capacitance_range": [up[0], up[-1]],
        "fall_capacitance_range": [down[0], down[-1]],
    }


def slow_ramp(sequential, corner, unit, spice, runner, pin, name, ramp=SLOW_RAMP):
    """The second method at PIN, with the SPICE file SPICE included directly."""
    deck, plan = slow_ramp_deck(sequential, corner, unit, spice, pin, name, ramp)
    (result,) = runner.run([deck])
    rising, falling = slow_ramp_read(result, plan)
    return slow_ramp_figures(rising, falling) | {
        "states": len(plan.states), "ramp": ramp, "window": [-LEAD, ramp + TAIL],
        "rising": rising, "falling": falling,
    }


def second_method(bench, runner, kit_netlist):
    """The second method at the compared pin of the bench's cell, a slow ramp in each held state
    with the kit's SPICE file included under the name KIT_NETLIST, as (pin, figures)."""
    pin = compared_pin(bench.sequential)
    spice = kit.stdcell_spice().with_name(kit_netlist)
    return pin, slow_ramp(
        bench.sequential, bench.corner, bench.header.capacitance_unit, spice, runner, pin, f"capacitance.second.{pin}"
    )
