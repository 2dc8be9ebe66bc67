"""The anchor step: own delay and transition tables and pin capacitance of a cell at the anchor
corner, and the bench that every later step of the cell simulates on."""

import math

from soleak.characterise import arcs as arcsmod
from soleak.characterise import capacitance
from soleak.characterise.bench import Bench
from soleak.characterise.states import Sequential
from soleak.corners import anchor_corner
from soleak.devices import solver
from soleak.records import anchor_path, load_skeleton, netlist_path, write_json
from soleak.spice import netlist
from soleak.steps.devices import device_tables
from soleak.steps.runs import record, runner
from soleak.steps.skeleton import max_load

# the settle time after each input change, in solver t50 of the slowest output at its
# largest load; the outputs must then lie within 2% of a rail or the run fails
SETTLE_T50 = 6
SETTLE_GRAIN = 0.5e-9


def settle_time(corner, cell, cell_group, header):
    """Time a planned step waits, from the solver t50 of the slowest output at its largest load."""
    slowest = 0.0
    for (pin, edge), iv in device_tables(corner, cell).items():
        load = max_load(cell_group, pin) * header.capacitance_unit
        slowest = max(slowest, solver.t50(iv, load, header.output_threshold(edge == "rise")))
    return math.ceil(SETTLE_T50 * slowest / SETTLE_GRAIN) * SETTLE_GRAIN


def bench_for(corner, cell):
    """The bench of CELL at CORNER, with the timing groups of its skeleton, the cell group and
    the header, as (bench, arcs, cell group, header)."""
    _, cell_group, header = load_skeleton(cell)
    sequential = Sequential(cell_group)
    subcircuit = netlist.read(netlist_path(cell))
    arcs = arcsmod.arcs_of(cell_group)
    fast = min(min(arc.index_1) for arc in arcs)
    settle = settle_time(corner, cell, cell_group, header)
    bench = Bench(sequential, subcircuit, header, corner, netlist_path(cell), settle, fast)
    return bench, arcs, cell_group, header


def middle_slew(arcs):
    index = arcs[0].index_1
    return index[len(index) // 2]


def make_anchor(cell, jobs=None):
    corner = anchor_corner()
    bench, arcs, cell_group, header = bench_for(corner, cell)
    picosecond = 1e-12 / header.time_unit
    used = runner("anchor", corner, cell, jobs)
    prefixes = [f"{arc.pin}.{arc.related}.{arc.timing_type}.{number}" for number, arc in enumerate(arcs)]
    results = arcsmod.characterise(arcs, bench, used, prefixes, picosecond)
    record("anchor", corner, cell, used)
    measured = runner("capacitance", corner, cell, jobs)
    pins = capacitance.measure(bench, measured, bench.sequential.inputs, middle_slew(arcs), "capacitance")
    record("capacitance", corner, cell, measured)
    return write_json(
        anchor_path(cell),
        {"cell": cell, "corner": corner.name, "settle": bench.settle, "arcs": results, "capacitance": pins},
    )
