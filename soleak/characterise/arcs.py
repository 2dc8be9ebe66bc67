"""Delay and transition tables of a cell's timing groups: screening, rows and midpoint refinement."""

from dataclasses import dataclass

import numpy as np

from soleak import SoleakError
from soleak.characterise.bench import Edge, Probe, Segment
from soleak.characterise.interpolate import bilinear
from soleak.characterise.states import MEASURED_TYPES, slowest
from soleak.liberty.model import round5
from soleak.liberty.tables import read_table

KINDS = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
REFINE_PCT = 2.5
REFINE_PS = 1.0
ADDED_LIMIT = 2


class ArcError(SoleakError):
    pass


@dataclass
class Arc:
    """A timing group that gets own delay and transition tables."""

    pin: str
    related: str
    timing_type: str
    sense: str
    when: str
    kinds: tuple
    template: str
    index_1: tuple
    index_2: tuple

    @property
    def key(self):
        key = f"{self.pin}/{self.related}/{self.timing_type}"
        return f"{key}/{self.when}" if self.when else key

    @property
    def edges(self):
        return tuple(edge for edge, kinds in KINDS.items() if any(k in self.kinds for k in kinds))

    def states(self, sequential, edge):
        found = sequential.arc_states(
            self.related, self.timing_type, self.when, self.pin, edge, self.sense
        )
        if not found:
            raise ArcError(f"{sequential.name} {self.key}: no state gives a {edge} edge")
        return found


def arcs_of(cell):
    """Every timing group of CELL whose timing_type is measured, with the kit's grid."""
    found = []
    for pin in cell.pins():
        for timing in pin.timings():
            timing_type = timing.get("timing_type") or "combinational"
            if timing_type not in MEASURED_TYPES:
                continue
            tables = [g for g in timing.groups() if g.type in KINDS["rise"] + KINDS["fall"]]
            if not tables:
                raise ArcError(f"{pin.name} timing on {timing.get('related_pin')} has no table")
            grids = {(tuple(t.index_1), tuple(t.index_2)) for t in map(read_table, tables)}
            if len(grids) != 1:
                raise ArcError(f"{pin.name}: tables of one timing group have different indices")
            index_1, index_2 = grids.pop()
            found.append(
                Arc(
                    pin.name,
                    timing.get("related_pin"),
                    timing_type,
                    timing.get("timing_sense"),
                    timing.get("when"),
                    tuple(t.type for t in tables),
                    tables[0].name or "scalar",
                    index_1,
                    index_2,
                )
            )
    return found


def dense(index):
    """The grid with the midpoint of every interval, rounded as the model holds numbers."""
    points = []
    for a, b in zip(index[:-1], index[1:]):
        points += [a, round5((a + b) / 2)]
    return points + [index[-1]]


def corners_of(index_1, index_2):
    return [(index_1[0], index_2[0]), (index_1[0], index_2[-1]), (index_1[-1], index_2[0]), (index_1[-1], index_2[-1])]


def screen(arc, bench, runner, name):
    """The slowest state of each edge of ARC at the four grid corners."""
    sequential = bench.sequential
    probes, chosen, screened = [], {}, {}
    for edge in arc.edges:
        states = arc.states(sequential, edge)
        if len(states) == 1:
            chosen[edge] = states[0]
            continue
        for number, state in enumerate(states):
            for corner, (slew, load) in enumerate(corners_of(arc.index_1, arc.index_2)):
                probes.append(
                    Probe(
                        f"{edge}/{number}/{corner}",
                        [Segment(state, _edge(arc, edge, state, slew))],
                        {arc.pin: load},
                    )
                )
        screened[edge] = states
    if not probes:
        return chosen, {}
    deck, context = bench.deck(name, probes)
    values = bench.read(runner.run([deck])[0], context)
    report = {}
    for edge, states in screened.items():
        delays = {
            state: [values[(f"{edge}/{n}/{c}", 0)][0] for c in range(4)]
            for n, state in enumerate(states)
        }
        chosen[edge] = slowest(states, delays)
        report[edge] = {state.label(): delays[state] for state in states}
    return chosen, report


def _edge(arc, edge, state, slew):
    level = dict(state.inputs)[arc.related]
    return Edge(arc.related, not level, slew, arc.pin, edge == "rise")


def measure_rows(arc, chosen, slews, loads, bench, runner, prefix):
    """Tables over SLEWS by LOADS, one deck a slew with one instance a load."""
    decks, contexts = [], []
    for row, slew in enumerate(slews):
        probes = [
            Probe(
                f"{column}",
                [Segment(chosen[edge], _edge(arc, edge, chosen[edge], slew)) for edge in arc.edges],
                {arc.pin: load},
            )
            for column, load in enumerate(loads)
        ]
        deck, context = bench.deck(f"{prefix}.row{row}", probes)
        decks.append(deck)
        contexts.append(context)
    results = runner.run(decks)
    tables = {kind: np.zeros((len(slews), len(loads))) for kind in arc.kinds}
    for row, (result, context) in enumerate(zip(results, contexts)):
        values = bench.read(result, context)
        for segment, edge in enumerate(arc.edges):
            delay_kind, transition_kind = KINDS[edge]
            for column in range(len(loads)):
                delay, transition = values[(f"{column}", segment)]
                if delay_kind in tables:
                    tables[delay_kind][row, column] = delay
                if transition_kind in tables:
                    tables[transition_kind][row, column] = transition
    return {kind: np.vectorize(round5)(table) for kind, table in tables.items()}


def midpoint_errors(slews, loads, tables, rows, columns, picosecond):
    """Bilinear misses at every simulated point off the grid ROWS by COLUMNS, as a multiple
    of the refinement limit, by (row, column) of the dense data."""
    errors = {}
    index_1 = [slews[r] for r in rows]
    index_2 = [loads[c] for c in columns]
    for kind, table in tables.items():
        grid = table[np.ix_(rows, columns)]
        for r in range(len(slews)):
            for c in range(len(loads)):
                if r in rows and c in columns:
                    continue
                simulated = table[r, c]
                predicted = bilinear(index_1, index_2, grid, slews[r], loads[c])
                limit = max(REFINE_PCT / 100 * abs(simulated), REFINE_PS * picosecond)
                ratio = abs(predicted - simulated) / limit
                if ratio > errors.get((r, c), (0, None))[0]:
                    errors[(r, c)] = (ratio, kind, predicted, simulated)
    return errors


def refine(slews, loads, tables, picosecond):
    """Grid rows and columns of the dense data after adding at most two midpoints an axis."""
    rows = list(range(0, len(slews), 2))
    columns = list(range(0, len(loads), 2))
    added = {"index_1": [], "index_2": []}
    while True:
        errors = midpoint_errors(slews, loads, tables, rows, columns, picosecond)
        candidates = []
        for (r, c), (ratio, *_rest) in errors.items():
            if ratio <= 1:
                continue
            if r not in rows and len(added["index_1"]) < ADDED_LIMIT:
                candidates.append((ratio, "index_1", r))
            if c not in columns and len(added["index_2"]) < ADDED_LIMIT:
                candidates.append((ratio, "index_2", c))
        if not candidates:
            break
        ratio, axis, point = max(candidates, key=lambda item: (item[0], item[1] == "index_1", -item[2]))
        added[axis].append(point)
        (rows if axis == "index_1" else columns).append(point)
        rows.sort()
        columns.sort()
    misses = {
        f"{slews[r]:g},{loads[c]:g}": {"ratio": ratio, "table": kind, "interpolated": predicted, "simulated": simulated}
        for (r, c), (ratio, kind, predicted, simulated) in sorted(errors.items())
        if ratio > 1
    }
    return rows, columns, added, misses


def characterise(arc, bench, runner, prefix, picosecond):
    """Screening, rows over the dense grid and refinement of one arc; a dict for JSON."""
    chosen, screening = screen(arc, bench, runner, f"{prefix}.screen")
    slews, loads = dense(arc.index_1), dense(arc.index_2)
    tables = measure_rows(arc, chosen, slews, loads, bench, runner, prefix)
    rows, columns, added, misses = refine(slews, loads, tables, picosecond)
    return {
        "pin": arc.pin,
        "related_pin": arc.related,
        "timing_type": arc.timing_type,
        "when": arc.when,
        "template": arc.template,
        "states": {edge: state.label() for edge, state in chosen.items()},
        "screening": screening,
        "index_1": [slews[r] for r in rows],
        "index_2": [loads[c] for c in columns],
        "tables": {kind: table[np.ix_(rows, columns)].tolist() for kind, table in tables.items()},
        "dense": {"index_1": slews, "index_2": loads, "tables": {k: t.tolist() for k, t in tables.items()}},
        "added": {axis: [(slews if axis == "index_1" else loads)[p] for p in points] for axis, points in added.items()},
        "misses": misses,
    }
