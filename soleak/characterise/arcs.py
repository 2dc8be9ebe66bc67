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
# points simulated beyond the kit grid's midpoints are held to the accuracy bound
BOUND_PCT = 5.0
BOUND_PS = 2.0


class ArcError(SoleakError):
    pass


def refine_limit(value, picosecond):
    """The refinement limit at a simulated VALUE, REFINE_PCT of it or REFINE_PS, whichever is
    larger, with PICOSECOND one picosecond in the table's time unit."""
    return max(REFINE_PCT / 100 * abs(value), REFINE_PS * picosecond)


def accuracy_bound(value, picosecond):
    """The accuracy bound at a reference VALUE, BOUND_PCT of it or BOUND_PS, whichever is larger,
    with PICOSECOND one picosecond in the table's time unit."""
    return max(BOUND_PCT / 100 * abs(value), BOUND_PS * picosecond)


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


def arc_of(arcs, data):
    """The timing group of ARCS that a step's record DATA of an arc names."""
    for arc in arcs:
        if (arc.pin, arc.related, arc.timing_type, arc.when) == (
            data["pin"], data["related_pin"], data["timing_type"], data["when"]
        ):
            return arc
    raise ArcError(f"no timing group {data['pin']} {data['related_pin']} {data['timing_type']} in the skeleton")


def dense(index):
    """The grid with the midpoint of every interval, rounded as the model holds numbers."""
    points = []
    for a, b in zip(index[:-1], index[1:]):
        points += [a, round5((a + b) / 2)]
    return points + [index[-1]]


def corners_of(index_1, index_2):
    return [(index_1[0], index_2[0]), (index_1[0], index_2[-1]), (index_1[-1], index_2[0]), (index_1[-1], index_2[-1])]


def outputs_moved(sequential, state, related):
    """The outputs that one change of RELATED moves from STATE, with their direction."""
    before = dict(state.inputs)
    after = before | {related: not before[related]}
    stored = tuple(v for _, v in state.stored)
    old = sequential.outputs(before, stored)
    new = sequential.outputs(after, sequential.next_stored(before, after, stored))
    return tuple((pin, new[pin]) for pin in sorted(old) if old[pin] != new[pin])


def edge_from(sequential, state, related, slew):
    """The change of RELATED from STATE at SLEW, measuring every output it moves."""
    level = dict(state.inputs)[related]
    return Edge(related, not level, slew, outputs_moved(sequential, state, related))


def groups_of(arcs, grids):
    """Arcs that one stimulus serves, by position: the same related pin and the same grid.
    Every output is loaded alike, so one instance measures each output that an edge moves."""
    found = {}
    for number, (arc, (slews, loads)) in enumerate(zip(arcs, grids)):
        found.setdefault((arc.related, tuple(slews), tuple(loads)), []).append(number)
    return list(found.values())


class Screening:
    """One transient that holds every side state of the ARCS' edges at each of the four grid
    corners. The states slowest at one or more corners are characterised."""

    def __init__(self, arcs, bench, name, index_1, index_2):
        self.arcs, self.bench = arcs, bench
        self.winners, self.screened, self.states, probes = {}, {}, [], []
        for arc in arcs:
            for edge in arc.edges:
                states = arc.states(bench.sequential, edge)
                if len(states) == 1:
                    self.winners[(arc.key, edge)] = states
                    continue
                self.screened[(arc.key, edge)] = states
                self.states += [state for state in states if state not in self.states]
        for number, state in enumerate(self.states):
            for corner, (slew, load) in enumerate(corners_of(index_1, index_2)):
                edge = edge_from(bench.sequential, state, arcs[0].related, slew)
                probes.append(Probe(f"{number}/{corner}", [Segment(state, edge)], bench.loads(load)))
        self.decks, self.context = [], None
        if probes:
            deck, self.context = bench.deck(name, probes, part="screening")
            self.decks = [deck]

    def read(self, results):
        """The slowest states by (arc key, edge), and the screened delays by state label."""
        report = {}
        if not self.decks:
            return self.winners, report
        values = self.bench.read(results[0], self.context)
        by_arc = {arc.key: arc for arc in self.arcs}
        for (key, edge), states in self.screened.items():
            pin = by_arc[key].pin
            delays = {
                state: [values[(f"{self.states.index(state)}/{c}", 0, pin)][0] for c in range(4)]
                for state in states
            }
            self.winners[(key, edge)] = slowest_states(states, delays)
            report[f"{key} {edge}"] = {state.label(): delays[state] for state in states}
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


class Rows:
    """Tables of the ARCS over SLEWS by LOADS: one deck a slew (or one for all, with
    ROWS_IN_ONE) with one instance a load, whose segments visit every slowest state of every
    arc and edge in turn. Where an edge has several slowest states, each point takes the
    slowest of them."""

    def __init__(self, arcs, winners, slews, loads, bench, prefix, rows_in_one=False, part="rows"):
        self.arcs, self.winners, self.bench, self.prefix = arcs, winners, bench, prefix
        self.shape = (len(slews), len(loads))
        self.states = []
        for arc in arcs:
            for edge in arc.edges:
                self.states += [s for s in winners[(arc.key, edge)] if s not in self.states]
        related = arcs[0].related

        def probes_of(row, slew):
            segments = [Segment(state, edge_from(bench.sequential, state, related, slew)) for state in self.states]
            return [Probe(f"{row}/{column}", segments, bench.loads(load)) for column, load in enumerate(loads)]

        groups = [list(enumerate(slews))] if rows_in_one else [[(row, slew)] for row, slew in enumerate(slews)]
        self.decks, self.contexts = [], []
        for number, group in enumerate(groups):
            probes = [probe for row, slew in group for probe in probes_of(row, slew)]
            name = f"{prefix}.all" if rows_in_one else f"{prefix}.row{number}"
            deck, context = bench.deck(name, probes, part=part)
            self.decks.append(deck)
            self.contexts.append(context)

    def read(self, results):
        """Tables by arc key and kind."""
        values = {}
        for result, context in zip(results, self.contexts):
            values |= self.bench.read(result, context)
        found = {}
        for arc in self.arcs:
            tables = {}
            for edge in arc.edges:
                segments = [self.states.index(s) for s in self.winners[(arc.key, edge)]]
                for slot, kind in enumerate(KINDS[edge]):
                    if kind not in arc.kinds:
                        continue
                    table = np.full(self.shape, -np.inf)
                    for row in range(self.shape[0]):
                        for column in range(self.shape[1]):
                            for segment in segments:
                                value = values[(f"{row}/{column}", segment, arc.pin)][slot]
                                table[row, column] = max(table[row, column], value)
                    if not np.all(np.isfinite(table)):
                        raise ArcError(f"{self.prefix}: {kind} of {arc.key} has points no run measured")
                    tables[kind] = np.vectorize(round5)(table)
            found[arc.key] = tables
        return found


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
                limit = refine_limit(simulated, picosecond)
                ratio = abs(predicted - simulated) / limit
                if ratio > errors.get((r, c), (0, None))[0]:
                    errors[(r, c)] = (ratio, kind, predicted, simulated)
    return errors


def choose(slews, loads, tables, rows, columns, added, picosecond):
    """The next line to add to the grid as (axis, dense position), or None, and the errors.
    A line is ranked first by its misses on the other axis's grid lines, which only it can
    mend, then by all its misses; a line with centre misses alone is not added."""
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
    # a line that mends no miss on the other axis's grid lines cannot help
    lines = {key: value for key, value in lines.items() if value[0] > 0}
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
                    job = Rows([self.arc], self.winners, needed, self.loads, self.bench, name, part="refinement")
                else:
                    job = Rows([self.arc], self.winners, self.slews, needed, self.bench, name, part="refinement")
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

    def misses(self):
        """Kit-grid midpoints that miss the refinement limit, and other simulated points that
        miss the accuracy bound, after the last added point."""
        first_slews, first_loads = set(dense(self.arc.index_1)), set(dense(self.arc.index_2))
        found, over = {}, {}
        for (r, c), (ratio, kind, predicted, simulated) in sorted(self.errors.items()):
            slew, load = self.slews[r], self.loads[c]
            entry = {"ratio": ratio, "table": kind, "interpolated": predicted, "simulated": simulated}
            if slew in first_slews and load in first_loads:
                if ratio > 1:
                    found[f"{slew:g},{load:g}"] = entry
                continue
            bound = accuracy_bound(simulated, self.picosecond)
            if abs(predicted - simulated) > bound:
                found[f"{slew:g},{load:g}"] = entry
            elif ratio > 1:
                over[f"{slew:g},{load:g}"] = entry
        return found, over

    def result(self):
        rows, columns = self._positions()
        misses, over = self.misses()
        return {
            "index_1": self.grid["index_1"],
            "index_2": self.grid["index_2"],
            "tables": {kind: table[np.ix_(rows, columns)].tolist() for kind, table in self.tables.items()},
            "dense": {"index_1": self.slews, "index_2": self.loads,
                      "tables": {k: t.tolist() for k, t in self.tables.items()}},
            "added": self.added,
            "misses": misses,
            "over_refinement_limit": over,
        }


class _Job:
    """A Rows job whose results go to a refiner."""

    def __init__(self, refiner, rows):
        self.refiner, self.rows, self.decks = refiner, rows, rows.decks

    def read(self, results):
        self.refiner.absorb(self.rows.read(results)[self.refiner.arc.key])


def screen_groups(arcs, groups, grids, bench, runner):
    """Screen each group of ARCS (positions) at the four corners of its first arc's grid in GRIDS;
    the groups' names, the slowest states by (arc key, edge) and the screened delays."""
    names = [f"{arcs[group[0]].related}.{number}" for number, group in enumerate(groups)]
    screenings = [
        Screening([arcs[i] for i in group], bench, f"{name}.screen", *grids[group[0]])
        for group, name in zip(groups, names)
    ]
    winners, screened = {}, {}
    for found, report in run_all(runner, screenings):
        winners |= found
        screened |= report
    return names, winners, screened


def summary(arc, winners, screened):
    """The arc's identity, its slowest states and its screening, for JSON."""
    return {
        "pin": arc.pin,
        "related_pin": arc.related,
        "timing_type": arc.timing_type,
        "when": arc.when,
        "template": arc.template,
        "states": {edge: [state.label() for state in winners[(arc.key, edge)]] for edge in arc.edges},
        "screening": {key: value for key, value in screened.items() if key.startswith(arc.key + " ")},
    }


def characterise(arcs, bench, runner, prefixes, picosecond):
    """Screening, rows over the dense grid and refinement of every arc; a dict each for JSON."""
    grids = [(arc.index_1, arc.index_2) for arc in arcs]
    groups = groups_of(arcs, grids)
    names, winners, screened = screen_groups(arcs, groups, grids, bench, runner)
    rows = [
        Rows([arcs[i] for i in group], winners, dense(grids[group[0]][0]), dense(grids[group[0]][1]), bench, name)
        for group, name in zip(groups, names)
    ]
    tables = {}
    for found in run_all(runner, rows):
        tables |= found
    refiners = [
        Refiner(arc, winners, dense(arc.index_1), dense(arc.index_2), tables[arc.key], bench, prefix, picosecond)
        for arc, prefix in zip(arcs, prefixes)
    ]
    while True:
        jobs = [_Job(r, job) for r in refiners for job in [r.next_job()] if job is not None]
        if not jobs:
            break
        run_all(runner, jobs)
    return [summary(arc, winners, screened) | refiner.result() for arc, refiner in zip(arcs, refiners)]
