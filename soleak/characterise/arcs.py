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


class Screening:
    """One transient that holds every side state of ARC's edges at each of the four grid corners.
    The states slowest at one or more corners are characterised."""

    def __init__(self, arc, bench, name, index_1=None, index_2=None):
        index_1 = arc.index_1 if index_1 is None else index_1
        index_2 = arc.index_2 if index_2 is None else index_2
        self.arc, self.bench = arc, bench
        self.winners, self.screened, probes = {}, {}, []
        for edge in arc.edges:
            states = arc.states(bench.sequential, edge)
            if len(states) == 1:
                self.winners[edge] = states
                continue
            for number, state in enumerate(states):
                for corner, (slew, load) in enumerate(corners_of(index_1, index_2)):
                    probes.append(
                        Probe(f"{edge}/{number}/{corner}", [Segment(state, _edge(arc, edge, state, slew))], bench.loads(load))
                    )
            self.screened[edge] = states
        self.decks, self.context = [], None
        if probes:
            deck, self.context = bench.deck(name, probes)
            self.decks = [deck]

    def read(self, results):
        """The slowest states by edge, and the screened delays by state label."""
        report = {}
        if not self.decks:
            return self.winners, report
        values = self.bench.read(results[0], self.context)
        for edge, states in self.screened.items():
            delays = {
                state: [values[(f"{edge}/{n}/{c}", 0)][0] for c in range(4)]
                for n, state in enumerate(states)
            }
            self.winners[edge] = slowest_states(states, delays)
            report[edge] = {state.label(): delays[state] for state in states}
        return self.winners, report


def slowest_states(states, delays):
    """Every state that is slowest at one or more points, the one slowest at the most first."""
    first = slowest(states, delays)
    found = [first]
    for index in range(len(delays[first])):
        worst = max(states, key=lambda s: delays[s][index])
        if worst not in found:
            found.append(worst)
    return found


def _edge(arc, edge, state, slew):
    level = dict(state.inputs)[arc.related]
    return Edge(arc.related, not level, slew, arc.pin, edge == "rise")


class Rows:
    """Tables over SLEWS by LOADS: one deck a slew with one instance a load and state set, or
    one deck for all with ROWS_IN_ONE. Where an edge has several slowest states, each point
    takes the slowest of them."""

    def __init__(self, arc, winners, slews, loads, bench, prefix, rows_in_one=False):
        self.arc, self.bench, self.prefix = arc, bench, prefix
        self.shape = (len(slews), len(loads))
        sets = max(len(states) for states in winners.values())

        def probes_of(row, slew):
            return [
                Probe(
                    f"{row}/{column}/{choice}",
                    [
                        Segment(state, _edge(arc, edge, state, slew))
                        for edge in arc.edges
                        for state in [winners[edge][min(choice, len(winners[edge]) - 1)]]
                    ],
                    bench.loads(load),
                )
                for column, load in enumerate(loads)
                for choice in range(sets)
            ]

        groups = [list(enumerate(slews))] if rows_in_one else [[(row, slew)] for row, slew in enumerate(slews)]
        self.decks, self.contexts = [], []
        for number, group in enumerate(groups):
            probes = [probe for row, slew in group for probe in probes_of(row, slew)]
            name = f"{prefix}.all" if rows_in_one else f"{prefix}.row{number}"
            deck, context = bench.deck(name, probes)
            self.decks.append(deck)
            self.contexts.append(context)

    def read(self, results):
        tables = {kind: np.full(self.shape, -np.inf) for kind in self.arc.kinds}
        for result, context in zip(results, self.contexts):
            for (label, segment), (delay, transition) in self.bench.read(result, context).items():
                row, column, _ = (int(part) for part in label.split("/"))
                delay_kind, transition_kind = KINDS[self.arc.edges[segment]]
                for kind, value in ((delay_kind, delay), (transition_kind, transition)):
                    if kind in tables:
                        tables[kind][row, column] = max(tables[kind][row, column], value)
        for kind, table in tables.items():
            if not np.all(np.isfinite(table)):
                raise ArcError(f"{self.prefix}: {kind} has points no run measured")
        return {kind: np.vectorize(round5)(table) for kind, table in tables.items()}


def run_all(runner, jobs):
    """Run the decks of every job in one pool and hand each job its results."""
    decks = [deck for job in jobs for deck in job.decks]
    results = runner.run(decks) if decks else []
    found, start = [], 0
    for job in jobs:
        found.append(job.read(results[start:start + len(job.decks)]))
        start += len(job.decks)
    return found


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


def choose(slews, loads, tables, rows, columns, added, picosecond):
    """The next line to add to the grid as (axis, dense position), or None, and the errors.
    A line is ranked first by its misses on the other axis's grid lines, which only it can
    mend, then by all its misses; a centre miss alone does not pick the axis."""
    errors = midpoint_errors(slews, loads, tables, rows, columns, picosecond)
    lines = {}
    for (r, c), (ratio, *_rest) in errors.items():
        if ratio <= 1:
            continue
        if r not in rows and len(added["index_1"]) < ADDED_LIMIT:
            own, every = lines.get(("index_1", r), (0.0, 0.0))
            lines[("index_1", r)] = (max(own, ratio if c in columns else 0.0), max(every, ratio))
        if c not in columns and len(added["index_2"]) < ADDED_LIMIT:
            own, every = lines.get(("index_2", c), (0.0, 0.0))
            lines[("index_2", c)] = (max(own, ratio if r in rows else 0.0), max(every, ratio))
    if not lines:
        return None, errors
    (own, every), (axis, point) = max(
        ((value, key) for key, value in lines.items()),
        key=lambda item: (item[0][0], item[0][1], item[1][0] == "index_1", -item[1][1]),
    )
    return (axis, point), errors


def misses_of(slews, loads, errors):
    return {
        f"{slews[r]:g},{loads[c]:g}": {"ratio": ratio, "table": kind, "interpolated": predicted, "simulated": simulated}
        for (r, c), (ratio, kind, predicted, simulated) in sorted(errors.items())
        if ratio > 1
    }


def refine(slews, loads, tables, picosecond):
    """Grid rows and columns of fixed dense data after adding at most two midpoints an axis."""
    rows = list(range(0, len(slews), 2))
    columns = list(range(0, len(loads), 2))
    added = {"index_1": [], "index_2": []}
    while True:
        choice, errors = choose(slews, loads, tables, rows, columns, added, picosecond)
        if choice is None:
            break
        axis, point = choice
        added[axis].append(point)
        (rows if axis == "index_1" else columns).append(point)
        rows.sort()
        columns.sort()
    return rows, columns, added, misses_of(slews, loads, errors)


def halves(index, value):
    """Midpoints of the two grid intervals on either side of VALUE."""
    position = index.index(value)
    found = []
    if position > 0:
        found.append(round5((index[position - 1] + value) / 2))
    if position < len(index) - 1:
        found.append(round5((value + index[position + 1]) / 2))
    return found


class Refiner:
    """Refinement of one arc over simulated points that grow: every midpoint of an interval
    that an added point makes is simulated too, so that every interval's midpoint is checked."""

    def __init__(self, arc, winners, slews, loads, tables, bench, prefix, picosecond):
        self.arc, self.winners, self.bench, self.prefix = arc, winners, bench, prefix
        self.picosecond = picosecond
        self.slews, self.loads, self.tables = list(slews), list(loads), dict(tables)
        self.grid = {"index_1": list(arc.index_1), "index_2": list(arc.index_2)}
        self.added = {"index_1": [], "index_2": []}
        self.errors = {}
        self.pending = None

    def _positions(self):
        rows = [self.slews.index(v) for v in self.grid["index_1"]]
        columns = [self.loads.index(v) for v in self.grid["index_2"]]
        return rows, columns

    def next_job(self):
        """Rows still to simulate, or None when the grid is final."""
        while True:
            rows, columns = self._positions()
            added = {axis: list(values) for axis, values in self.added.items()}
            choice, self.errors = choose(self.slews, self.loads, self.tables, rows, columns, added, self.picosecond)
            if choice is None:
                return None
            axis, point = choice
            value = (self.slews if axis == "index_1" else self.loads)[point]
            self.added[axis].append(value)
            self.grid[axis] = sorted(self.grid[axis] + [value])
            known = self.slews if axis == "index_1" else self.loads
            needed = [m for m in halves(self.grid[axis], value) if m not in known]
            if needed:
                number = len(self.added["index_1"]) + len(self.added["index_2"])
                name = f"{self.prefix}.more{number}"
                if axis == "index_1":
                    job = Rows(self.arc, self.winners, needed, self.loads, self.bench, name)
                else:
                    job = Rows(self.arc, self.winners, self.slews, needed, self.bench, name)
                self.pending = (axis, needed)
                return job

    def absorb(self, tables):
        axis, needed = self.pending
        self.pending = None
        if axis == "index_1":
            slews = self.slews + needed
            order = np.argsort(slews)
            self.slews = [slews[i] for i in order]
            self.tables = {k: np.vstack([self.tables[k], tables[k]])[order] for k in self.tables}
        else:
            loads = self.loads + needed
            order = np.argsort(loads)
            self.loads = [loads[i] for i in order]
            self.tables = {k: np.hstack([self.tables[k], tables[k]])[:, order] for k in self.tables}

    def result(self):
        rows, columns = self._positions()
        return {
            "index_1": self.grid["index_1"],
            "index_2": self.grid["index_2"],
            "tables": {kind: table[np.ix_(rows, columns)].tolist() for kind, table in self.tables.items()},
            "dense": {"index_1": self.slews, "index_2": self.loads,
                      "tables": {k: t.tolist() for k, t in self.tables.items()}},
            "added": self.added,
            "misses": misses_of(self.slews, self.loads, self.errors),
        }


class _Job:
    """A Rows job whose results go to a refiner."""

    def __init__(self, refiner, rows):
        self.refiner, self.rows, self.decks = refiner, rows, rows.decks

    def read(self, results):
        self.refiner.absorb(self.rows.read(results))


def characterise(arcs, bench, runner, prefixes, picosecond):
    """Screening, rows over the dense grid and refinement of every arc; a dict each for JSON."""
    screenings = [Screening(arc, bench, f"{prefix}.screen") for arc, prefix in zip(arcs, prefixes)]
    chosen = run_all(runner, screenings)
    grids = [(dense(arc.index_1), dense(arc.index_2)) for arc in arcs]
    rows = [
        Rows(arc, winners, slews, loads, bench, prefix)
        for arc, (winners, _), (slews, loads), prefix in zip(arcs, chosen, grids, prefixes)
    ]
    measured = run_all(runner, rows)
    refiners = [
        Refiner(arc, winners, slews, loads, tables, bench, prefix, picosecond)
        for arc, (winners, _), (slews, loads), tables, prefix in zip(arcs, chosen, grids, measured, prefixes)
    ]
    while True:
        jobs = [_Job(r, job) for r in refiners for job in [r.next_job()] if job is not None]
        if not jobs:
            break
        run_all(runner, jobs)
    return [
        {
            "pin": arc.pin,
            "related_pin": arc.related,
            "timing_type": arc.timing_type,
            "when": arc.when,
            "template": arc.template,
            "states": {edge: [state.label() for state in states] for edge, states in winners.items()},
            "screening": screening,
        } | refiner.result()
        for arc, (winners, screening), refiner in zip(arcs, chosen, refiners)
    ]
