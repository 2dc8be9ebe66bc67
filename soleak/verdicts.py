"""The verdicts of the build's records, each written once: the fixed sample and its
capacitance, the anchor's refinement, the solver at the ratios' loads, the write step's
verdict that leaves a cell out, and the comparison of the scaled tables with the kit's tables
and the direct runs. The sample step writes its record with them, and the write step, the
reports and soleak check judge each record again from its measured figures."""

import bisect
import functools
import math
from pathlib import Path

import numpy as np

from soleak import SoleakError, kit
from soleak.characterise import arcs as arcsmod
from soleak.characterise import capacitance
from soleak.characterise.arcs import accuracy_bound, refine_limit
from soleak.characterise.interpolate import bilinear
from soleak.characterise.sample import SampleError
from soleak.characterise.states import MEASURED_TYPES
from soleak.corners import anchor_corner
from soleak.devices import solver
from soleak.devices.solver import agrees
from soleak.liberty.header import Header
from soleak.liberty.model import LibertyError
from soleak.liberty.parse import parse_file
from soleak.liberty.tables import DELAY_KINDS, read_table
from soleak.records import (
    StepError, anchor_path, load_skeleton, picosecond, read_json, sample_path, scaled_path, tables_path,
)
from soleak.scale import LIGHT_COLUMNS, ratio_loads

CAPACITANCE_PCT = 5.0
# the compared figures of a pin: its three capacitances and both ends of both ranges
RANGE_ENDS = ("least", "largest")
COMPARED_FIGURES = capacitance.CAPACITANCES + tuple(
    f"{name} {end}" for name in capacitance.CAPACITANCE_RANGES for end in RANGE_ENDS)


def error_of(value, direct, picosecond):
    """Error of VALUE against DIRECT, its bound (5% or 2 ps, whichever is larger) and the
    error as a share of that bound."""
    for name, figure in (("written", value), ("direct", direct)):
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
            raise SampleError(f"the {name} figure {figure!r} is not a number")
    bound = accuracy_bound(direct, picosecond)
    error = value - direct
    return {"error": error, "error_pct": 100 * error / direct if direct else float("inf"),
            "bound": bound, "share": abs(error) / bound}


def worst(rows, key="share"):
    """The row with the largest KEY by magnitude; the first of equal rows."""
    if not rows:
        raise SampleError("no sample point to choose from")
    best = rows[0]
    for row in rows[1:]:
        if abs(row[key]) > abs(best[key]):
            best = row
    return best


def sample_verdict(rows):
    """The verdict of a fixed sample's compared ROWS: the rows past their bound, and the worst
    row by share of the bound."""
    return {"rows": rows, "misses": [row for row in rows if row["share"] > 1], "worst": worst(rows)}


def judged_rows(record, picosecond):
    """A written fixed sample judged again from the written and direct figure of each row, with
    the bound's 2 ps as PICOSECOND in the tables' time unit, as (the recomputed rows, misses and
    worst row, the written fields that disagree with them). A sample without rows, or a row
    figure that is not a number, fails."""
    rows = record.get("rows") if isinstance(record, dict) else None
    if not isinstance(rows, list) or not rows or not all(isinstance(row, dict) for row in rows):
        raise SampleError("the fixed sample holds no rows")
    again = [row | error_of(row.get("written"), row.get("direct"), picosecond) for row in rows]
    disagree = [f"{row.get('arc')} {row.get('table')} {row.get('point')} {name}" for row, other in zip(rows, again)
                for name in ("error", "error_pct", "bound", "share") if not agrees(row.get(name), other[name])]
    verdict = sample_verdict(again)
    missed = {id(row) for row in verdict["misses"]}
    numbers = [number for number, row in enumerate(again) if id(row) in missed]
    largest = next(number for number, row in enumerate(again) if row is verdict["worst"])
    if record.get("misses") != [rows[number] for number in numbers]:
        disagree.append("misses")
    if record.get("worst") != rows[largest]:
        disagree.append("worst")
    return verdict, disagree


def compare_capacitance(written, pin, direct):
    """Each written figure of PIN against the second method's, at CAPACITANCE_PCT each; a missing
    or garbled written figure fails."""
    figures = written.get(pin)
    if not isinstance(figures, dict):
        raise SampleError(f"no written capacitance of {pin}")
    rows = []
    for name in capacitance.CAPACITANCES:
        rows.append((name, figures.get(name), direct[name]))
    for name in capacitance.CAPACITANCE_RANGES:
        values = figures.get(name)
        if not isinstance(values, (list, tuple)) or len(values) != 2:
            raise SampleError(f"written {pin} {name} is {values!r}, not a least and a largest value")
        for end, label in enumerate(RANGE_ENDS):
            rows.append((f"{name} {label}", values[end], direct[name][end]))
    compared = [capacitance_row(pin, name, value, reference) for name, value, reference in rows]
    return capacitance_verdict(pin, compared) | {
        "method": "slow ramp", "slew": figures.get("slew"), "ramp": direct["ramp"],
        "window": direct["window"], "states": direct["states"]}


def capacitance_row(pin, name, value, reference):
    """One written capacitance figure against the second method's, its error in percent and the
    error as a share of CAPACITANCE_PCT."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SampleError(f"written {pin} {name} is {value!r}")
    if isinstance(reference, bool) or not isinstance(reference, (int, float)) or not (
            math.isfinite(reference) and reference > 0):
        raise SampleError(f"the second method gives {pin} {name} as {reference!r}")
    error_pct = 100 * (value - reference) / reference
    return {"pin": pin, "figure": name, "written": value, "direct": reference,
            "error_pct": error_pct, "share": abs(error_pct) / CAPACITANCE_PCT}


def capacitance_verdict(pin, compared):
    """The capacitance verdict of PIN from its compared rows: the worst row and whether every
    row lies within CAPACITANCE_PCT."""
    largest = worst(compared)
    return {"compared": compared, "worst": largest, "error_pct": largest["error_pct"],
            "pin": pin, "written": largest["written"], "direct": largest["direct"],
            "pass": all(row["share"] <= 1 for row in compared)}


def judged_capacitance(record):
    """A written capacitance record judged again from the written and direct value of each
    compared figure, as (the recomputed verdict, the written fields that disagree with it).
    A record without every compared figure fails."""
    rows = record.get("compared") if isinstance(record, dict) else None
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise SampleError(f"the capacitance record {record!r} compares no figure")
    names = [str(row.get("figure")) for row in rows]
    if sorted(names) != sorted(COMPARED_FIGURES):
        raise SampleError(f"the capacitance record compares {', '.join(names)}, not {', '.join(COMPARED_FIGURES)}")
    pin = record.get("pin")
    again = capacitance_verdict(pin, [capacitance_row(pin, row["figure"], row.get("written"), row.get("direct"))
                                      for row in rows])
    disagree = [f"{row['figure']} {name}" for row, other in zip(rows, again["compared"])
                for name in ("error_pct", "share") if not agrees(row.get(name), other[name])]
    disagree += [name for name in ("error_pct", "pass") if not agrees(record.get(name), again[name])]
    return again, disagree


def judged_sample(corner, cell):
    """The fixed sample of CELL at CORNER as written, its rows judged again from their written
    and direct figures with the bound's 2 ps in the time unit of the cell's skeleton, and the
    written fields that disagree with them."""
    sample = read_json(sample_path(corner, cell))
    again, disagree = judged_rows(sample, picosecond(cell))
    return sample, again, disagree


def judged_refinement(cell):
    """The points of the anchor's tables that refinement could not mend, by arc, judged again
    from the simulated value of every simulated point and bilinear interpolation of the written
    grid, and the written fields that disagree with them. A midpoint of the kit's grid misses
    past 2.5% or 1 ps, any other simulated point past 5% or 2 ps, in the time unit of the cell's
    skeleton. A cell with any miss is left out at every corner, since the scaled tables keep the
    anchor's grid."""
    path = anchor_path(cell)
    data = read_json(path)
    _, cell_group, header = load_skeleton(cell)
    unit = 1e-12 / header.time_unit
    kit_arcs = arcsmod.arcs_of(cell_group)
    found, disagree = {}, []
    for entry in data["arcs"]:
        arc = arcsmod.arc_of(kit_arcs, entry)
        try:
            misses, written = arc_misses(entry, arc, unit)
        except (AttributeError, KeyError, TypeError, ValueError) as error:
            raise StepError(f"{path}: the simulated points of {arc.key} cannot be read ({error!r})") from error
        disagree += [f"{arc.key} {name}" for name in written]
        if misses:
            found[arc.key] = misses
    return found, disagree


def arc_misses(entry, arc, unit):
    """The refinement misses of one arc of the anchor, by point, and the written fields that
    disagree with them: the tables where they differ from the simulated values at the grid,
    and the misses where they differ from the recomputed ones."""
    simulated = entry["dense"]
    slews, loads = [float(v) for v in simulated["index_1"]], [float(v) for v in simulated["index_2"]]
    index_1, index_2 = [float(v) for v in entry["index_1"]], [float(v) for v in entry["index_2"]]
    if any(b <= a for values in (slews, loads, index_1, index_2) for a, b in zip(values, values[1:])):
        raise ValueError("an index does not rise")
    if not set(arc.index_1) <= set(index_1) or not set(arc.index_2) <= set(index_2):
        raise ValueError("the written grid lacks a point of the kit's grid")
    if sorted(entry["tables"]) != sorted(simulated["tables"]):
        raise ValueError("the written and the simulated tables are of other kinds")
    rows, columns = [slews.index(v) for v in index_1], [loads.index(v) for v in index_2]
    kit_slews, kit_loads = set(arcsmod.dense(arc.index_1)), set(arcsmod.dense(arc.index_2))
    worst, written = {}, []
    for kind, values in simulated["tables"].items():
        table = np.array(values, dtype=float)
        if table.shape != (len(slews), len(loads)) or not np.isfinite(table).all():
            raise ValueError(f"the {kind} table is not a {len(slews)} by {len(loads)} table of numbers")
        grid = table[np.ix_(rows, columns)]
        if not np.array_equal(np.array(entry["tables"][kind], dtype=float), grid):
            written.append(f"{kind} tables")
        for r, slew in enumerate(slews):
            for c, load in enumerate(loads):
                if r in rows and c in columns:
                    continue
                value = float(table[r, c])
                interpolated = bilinear(index_1, index_2, grid, slew, load)
                error = abs(interpolated - value)
                limit = refine_limit(value, unit)
                allowed = limit if slew in kit_slews and load in kit_loads else accuracy_bound(value, unit)
                point = f"{slew:g},{load:g}"
                # the bound is twice the limit, so the worst table by ratio is the worst either way
                if error > allowed and error / limit > worst.get(point, {"ratio": 0.0})["ratio"]:
                    worst[point] = {"ratio": error / limit, "table": kind, "interpolated": interpolated,
                                    "simulated": value}
    misses = entry["misses"]
    same = isinstance(misses, dict) and sorted(misses) == sorted(worst) and all(
        isinstance(misses[point], dict) and misses[point].get("table") == worst[point]["table"]
        and all(solver.agrees(misses[point].get(name), worst[point][name])
                for name in ("ratio", "interpolated", "simulated")) for point in worst)
    if not same:
        written.append("misses")
    return worst, written


def solver_verdicts(corner, cell):
    """The solver checks of every ratio of CELL's tables at a target CORNER, judged again from
    their solver and ngspice figures, as (the anchor's name, entries). For each ratio's pin, edge
    and load come the t50 and transition checks at the anchor and at the target, then the
    solver's ratio of each figure against the ratio of the two ngspice transients (design review
    D7). Each entry holds the pin, edge, load, corner, figure, device, whether it is a ratio,
    the recomputed verdict (None where the check is missing) and the written fields that
    disagree with it."""
    data = read_json(tables_path(corner, cell))
    anchor = data["anchor"]
    checks = {(c["pin"], c["edge"], c["load"], c["corner"]): c for c in data["solver"]}
    found = []
    for pin, edge, load in ratio_loads(data["arcs"]):
        pair = [checks.get((pin, edge, load, name)) for name in (anchor, corner.name)]
        for name, check in zip((anchor, corner.name), pair):
            place = {"pin": pin, "edge": edge, "load": load, "corner": name, "ratio": False}
            if check is None:
                found.append(place | {"figure": None, "device": None, "verdict": None, "disagree": []})
                continue
            for figure in ("t50", "transition"):
                again, disagree = solver.judged(check[figure])
                found.append(place | {"figure": figure, "device": check["device"], "verdict": again,
                                      "disagree": disagree})
        if None in pair:
            continue
        for figure in ("t50", "transition"):
            found.append({"pin": pin, "edge": edge, "load": load, "corner": corner.name, "ratio": True,
                          "figure": figure, "device": pair[0]["device"],
                          "verdict": ratio_verdict(pair[0][figure], pair[1][figure]), "disagree": []})
    return anchor, found


def ratio_verdict(anchor, target):
    """The solver's ratio of a figure, target over anchor, against the ratio of the two ngspice
    figures, from the anchor's and the target's check records once judged: both ratios, the
    error in percent and whether it lies within the solver's relative bound."""
    ours = target["solver"] / anchor["solver"]
    theirs = target["ngspice"] / anchor["ngspice"]
    error_pct = 100 * (ours / theirs - 1)
    return {"solver": ours, "ngspice": theirs, "error_pct": error_pct,
            "pass": abs(error_pct) <= 100 * solver.BOUND_RELATIVE}


def solver_misses(corner, cell):
    """The solver's misses at the ratios of CELL's tables at CORNER, each check and each ratio, as
    percentages recomputed from the solver and ngspice figures; the anchor's tables take no
    ratio. A missing check, or a record whose written error, bound or verdict disagrees with
    its figures, fails."""
    if corner.name == anchor_corner().name:
        return []
    path = tables_path(corner, cell)
    misses = []
    for entry in solver_verdicts(corner, cell)[1]:
        where = f"{entry['pin']}/{entry['edge']} at {entry['corner']}"
        if entry["verdict"] is None:
            raise StepError(f"{path}: no solver check of {where} at the ratio's load {entry['load']:g} F")
        if entry["disagree"]:
            raise StepError(f"{path}: the {entry['figure']} record of {where} gives a {', '.join(entry['disagree'])} "
                            f"other than its solver and ngspice figures give")
        if not entry["verdict"]["pass"]:
            misses.append(entry["verdict"]["error_pct"])
    return misses


def write_verdict(corner, cell):
    """What leaves CELL out at CORNER, judged again from the measured figures: the fixed sample's
    misses, the anchor's refinement misses by arc, the solver's misses at the ratios' loads and
    the capacitance verdict. A record that contradicts its figures fails."""
    sample, rows, disagree = judged_sample(corner, cell)
    if disagree:
        raise StepError(f"{sample_path(corner, cell)}: the fixed sample gives a {', '.join(disagree)} other than "
                        f"its rows' written and direct figures give")
    refinement, disagree = judged_refinement(cell)
    if disagree:
        raise StepError(f"{anchor_path(cell)}: the anchor gives a {', '.join(disagree)} other than "
                        f"its simulated points give")
    solver_missed = solver_misses(corner, cell)
    pin_capacitance, disagree = judged_capacitance(sample["capacitance"])
    if disagree:
        raise StepError(f"{sample_path(corner, cell)}: the capacitance record gives a {', '.join(disagree)} other "
                        f"than its written and direct figures give")
    return {"misses": rows["misses"], "refinement": refinement, "solver": solver_missed,
            "capacitance": pin_capacitance}


def missed_errors(verdict):
    """The error in percent of every miss of a write VERDICT, in the order of the fixed sample's
    rows, the refinement's points, the capacitance and the solver's checks and ratios."""
    found = [row["error_pct"] for row in verdict["misses"]]
    for points in verdict["refinement"].values():
        found += [100 * (point["interpolated"] - point["simulated"]) / point["simulated"] for point in points.values()]
    if not verdict["capacitance"]["pass"]:
        found.append(verdict["capacitance"]["error_pct"])
    return found + list(verdict["solver"])


def omission_reasons(verdict):
    """Why a cell of the write VERDICT is left out, none where it is written."""
    return [reason for reason, missed in (
        ("the fixed sample misses", verdict["misses"]), ("refinement misses at the anchor", verdict["refinement"]),
        ("the solver misses at a ratio's load", verdict["solver"]),
        ("the capacitance misses", not verdict["capacitance"]["pass"])) if missed]


# the comparison with the kit's tables and the direct runs

KIT_MEDIAN_PCT = 25.0
ARC_CLASSES = {"rising_edge": "edge", "falling_edge": "edge", "clear": "clear_preset", "preset": "clear_preset",
               "combinational": "latch"}
# every timing group of a clock gate is of the class gate, whatever its timing type
CLOCK_GATE = "clock_gating_integrated_cell"
COMPARED_UNITS = ("time_unit", "capacitance_unit")


class ComparisonError(SoleakError):
    pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ComparisonError(f"{what} {value!r} is not a number")
    return float(value)


def median(values):
    """The middle of VALUES, the mean of the two middle ones for an even count. No value, or a
    value that is not a number, fails."""
    ordered = sorted(_number(value, "the value") for value in values)
    if not ordered:
        raise ComparisonError("no value to take the median of")
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return ordered[middle]
    return (ordered[middle - 1] + ordered[middle]) / 2


def histogram(values, edges):
    """The counts of VALUES in the bins between rising EDGES, the count below the first edge and
    the count at or above the last. A value on an edge counts in the bin above it. Fewer than two
    edges, edges that do not rise, or a value that is not a number fail."""
    edges = [_number(edge, "the edge") for edge in edges]
    if len(edges) < 2 or any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise ComparisonError(f"the edges {edges} are not two or more rising values")
    counts, below, above = [0] * (len(edges) - 1), 0, 0
    for value in values:
        position = bisect.bisect_right(edges, _number(value, "the value"))
        if position == 0:
            below += 1
        elif position == len(edges):
            above += 1
        else:
            counts[position - 1] += 1
    return {"edges": edges, "counts": counts, "below": below, "above": above}


def arc_key(pin, related, timing_type, when):
    """The name of an arc, as Arc.key gives it."""
    key = f"{pin}/{related}/{timing_type}"
    return f"{key}/{when}" if when else key


def arc_class(cell_group, timing_type):
    """The class of a timing group of CELL_GROUP: gate in a clock gate, else edge, clear_preset
    or latch by its timing type."""
    if cell_group.get(CLOCK_GATE) is not None:
        return "gate"
    if timing_type not in ARC_CLASSES:
        raise ComparisonError(f"{cell_group.name}: the timing type {timing_type} is of no class")
    return ARC_CLASSES[timing_type]


def kind_class(kind):
    """delay for cell_rise and cell_fall, transition for rise_transition and fall_transition."""
    if kind not in DELAY_KINDS:
        raise ComparisonError(f"{kind} is no delay or transition table")
    return "delay" if kind.startswith("cell_") else "transition"


def _position(index, value):
    return next((number for number, entry in enumerate(index) if math.isclose(entry, value, rel_tol=1e-9)), None)


def column_of(load, index_2):
    """measured where LOAD lies within the LIGHT_COLUMNS lightest loads of the written grid
    INDEX_2, whose columns are measured at the target, so that its value comes from measured
    columns alone, else scaled."""
    heaviest = sorted(index_2)[LIGHT_COLUMNS - 1]
    return "measured" if load <= heaviest or math.isclose(load, heaviest, rel_tol=1e-9) else "scaled"


def error_pct(value, reference):
    """VALUE less REFERENCE in percent of REFERENCE, which must not be 0."""
    return 100 * (value - reference) / abs(reference)


@functools.lru_cache(maxsize=None)
def _parsed(path, stamp):
    return parse_file(path)


def kit_library(path):
    """The Liberty file PATH, parsed once per process while the file is unchanged, since the
    kit's files are large."""
    path = Path(path).resolve()
    if not path.is_file():
        raise ComparisonError(f"no kit Liberty {path}")
    status = path.stat()
    return _parsed(path, (status.st_mtime_ns, status.st_size))


def kit_liberty(corner):
    """The kit's sg13g2_stdcell Liberty at the conditions of CORNER; a corner that the kit does
    not ship fails."""
    if corner.shipped is None:
        raise ComparisonError(f"the kit ships no Liberty at {corner.note()}, so there are no kit tables to compare")
    return kit.stdcell_liberty(corner.shipped)


def kit_tables(source, cell):
    """The kit's delay and transition tables of every measured timing group of CELL in the
    Liberty file SOURCE, as {arc key: {kind: Table}} in the file's order. The file must give
    times and loads in the units of the cell's skeleton, in which the records hold them."""
    library = kit_library(source)
    header, own = Header.read(library), load_skeleton(cell)[2]
    for name in COMPARED_UNITS:
        if not math.isclose(getattr(header, name), getattr(own, name), rel_tol=1e-9):
            raise ComparisonError(f"{source}: its {name} {getattr(header, name):g} differs from the skeleton's "
                                  f"{getattr(own, name):g}")
    try:
        group = library.cell(cell)
    except LibertyError as error:
        raise ComparisonError(f"{source}: {error}") from error
    found = {}
    for pin in group.pins():
        for timing in pin.timings():
            timing_type = timing.get("timing_type") or "combinational"
            if timing_type not in MEASURED_TYPES:
                continue
            key = arc_key(pin.name, timing.get("related_pin"), timing_type, timing.get("when"))
            if key in found:
                raise ComparisonError(f"{source}: {cell} holds the arc {key} twice")
            tables = {table.type: read_table(table, library) for table in timing.groups() if table.type in DELAY_KINDS}
            for kind, table in tables.items():
                if table.index_2 is None:
                    raise ComparisonError(f"{source}: the kit's {kind} of {cell} {key} is no table of slews by loads")
            found[key] = tables
    return found


def _entries(record, path):
    """The arcs of a scale step's RECORD by key."""
    arcs = record.get("arcs") if isinstance(record, dict) else None
    if not isinstance(arcs, list) or not arcs or not all(isinstance(entry, dict) for entry in arcs):
        raise ComparisonError(f"{path}: holds no arcs")
    found = {}
    for entry in arcs:
        try:
            key = arc_key(entry["pin"], entry["related_pin"], entry["timing_type"], entry.get("when"))
        except KeyError as error:
            raise ComparisonError(f"{path}: an arc without {error}") from error
        if key in found:
            raise ComparisonError(f"{path}: holds the arc {key} twice")
        found[key] = entry
    return found


def _grid(entry, key, path):
    """The written grid of an arc of a scale step's record."""
    try:
        grid = [[_number(value, "an index entry") for value in entry[name]] for name in ("index_1", "index_2")]
    except (ComparisonError, KeyError, TypeError) as error:
        raise ComparisonError(f"{path}: the grid of {key} cannot be read ({error})") from error
    if any(len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])) for index in grid):
        raise ComparisonError(f"{path}: the grid of {key} is not two rising indices of two or more entries")
    return grid


def _table(entry, name, kind, grid, key, path):
    """The table KIND of the arc's NAME (tables or single) as an array on the written GRID."""
    tables = entry.get(name)
    if not isinstance(tables, dict) or kind not in tables:
        raise ComparisonError(f"{path}: the {name} tables of {key} hold no {kind}")
    try:
        values = np.array(tables[kind], dtype=float)
    except (TypeError, ValueError) as error:
        raise ComparisonError(f"{path}: the {name} {kind} of {key} cannot be read ({error})") from error
    if values.shape != (len(grid[0]), len(grid[1])) or not np.isfinite(values).all():
        raise ComparisonError(f"{path}: the {name} {kind} of {key} is not a {len(grid[0])} by {len(grid[1])} "
                              f"table of numbers")
    return values


def _at(grid, values, slew, load, where):
    """The value of a table on GRID at SLEW and LOAD, and whether it is a grid point; a point
    off the grid is interpolated bilinearly."""
    row, column = _position(grid[0], slew), _position(grid[1], load)
    if row is not None and column is not None:
        return float(values[row, column]), True
    try:
        return bilinear(grid[0], grid[1], values, slew, load), False
    except SoleakError as error:
        raise ComparisonError(f"{where}: {error}") from error


def kit_errors(corner, cell, library=None):
    """The written and the single-ratio tables of CELL at CORNER against the kit's tables at
    every point of the kit's grid of every arc and kind, one row a point. LIBRARY is the kit's
    Liberty file, by default the kit's file at CORNER's conditions. A kit arc or kind that the
    scale step's record lacks, a record arc or kind that the kit lacks, or a kit value of 0
    fails."""
    source = Path(library) if library is not None else kit_liberty(corner)
    kit_arcs = kit_tables(source, cell)
    cell_group = load_skeleton(cell)[1]
    path = scaled_path(corner, cell)
    entries = _entries(read_json(path), path)
    for key in entries:
        if key not in kit_arcs:
            raise ComparisonError(f"{source}: the kit has no arc {key} of {cell}, which {path} holds")
    rows = []
    for key, tables in kit_arcs.items():
        if key not in entries:
            raise ComparisonError(f"{path}: no arc {key}, which the kit's {source.name} holds")
        entry = entries[key]
        grid = _grid(entry, key, path)
        for name in ("tables", "single"):
            extra = sorted(set(entry.get(name) or ()) - set(tables))
            if extra:
                raise ComparisonError(f"{source}: the kit has no {', '.join(extra)} of {key}, which {path} holds")
        classes = {"arc_class": arc_class(cell_group, entry["timing_type"])}
        for kind, table in tables.items():
            written = _table(entry, "tables", kind, grid, key, path)
            single = _table(entry, "single", kind, grid, key, path)
            for i, slew in enumerate(table.index_1):
                for j, load in enumerate(table.index_2):
                    slew, load, value = float(slew), float(load), float(table.values[i, j])
                    where = f"{key} {kind} at slew {slew:g}, load {load:g}"
                    if not math.isfinite(value) or value == 0:
                        raise ComparisonError(f"{source}: the kit's {where} is {value:g}, no value to take an error "
                                              f"in percent of")
                    ours, on_grid = _at(grid, written, slew, load, f"{path}: {where}")
                    other, _ = _at(grid, single, slew, load, f"{path}: {where}")
                    rows.append({"cell": cell, "arc": key, "kind": kind, **classes, "kind_class": kind_class(kind),
                                 "slew": slew, "load": load, "column": column_of(load, grid[1]), "kit": value,
                                 "written": ours, "single": other, "written_from": "grid" if on_grid else "bilinear",
                                 "written_error_pct": error_pct(ours, value),
                                 "single_error_pct": error_pct(other, value)})
    return rows


def direct_errors(corner, cell, library=None):
    """The written and the single-ratio errors of CELL at CORNER against the direct runs of its
    fixed sample, one row a sample point, with the classes and column of kit_errors. The anchor's
    tables take no ratio and every column of them is measured, so its rows hold the written errors
    alone, each of a measured column.
    Where the kit ships the corner, or LIBRARY gives the kit's Liberty file, each row also holds
    the kit's table, interpolated bilinearly on its own grid, against the direct run, a finding
    of the kit. A row without a figure, or a direct value of 0, fails."""
    path = sample_path(corner, cell)
    rows = read_json(path).get("rows")
    if not isinstance(rows, list) or not rows or not all(isinstance(row, dict) for row in rows):
        raise ComparisonError(f"{path}: the fixed sample holds no rows")
    tables_file = tables_path(corner, cell)
    entries = list(_entries(read_json(tables_file), tables_file).items())
    anchor = corner.name == anchor_corner().name
    names = ("slew", "load", "direct", "written") + (() if anchor else ("single",))
    cell_group = load_skeleton(cell)[1]
    source = Path(library) if library is not None else kit_liberty(corner) if corner.shipped else None
    kit_arcs = kit_tables(source, cell) if source is not None else None
    found = []
    for row in rows:
        prefix, kind = str(row.get("arc")), row.get("table")
        number = prefix.rsplit(".", 1)[-1]
        if not number.isdigit() or int(number) >= len(entries):
            raise ComparisonError(f"{path}: the row's arc {prefix} names no arc of {tables_file}")
        key, entry = entries[int(number)]
        if prefix != f"{entry['pin']}.{entry['related_pin']}.{entry['timing_type']}.{number}":
            raise ComparisonError(f"{path}: the row's arc {prefix} is not {key}, arc {number} of {tables_file}")
        where = f"{path}: {key} {kind} at {row.get('point')}"
        try:
            figures = {name: _number(row.get(name), name) for name in names}
        except ComparisonError as error:
            raise ComparisonError(f"{where}: {error}") from error
        if figures["direct"] == 0:
            raise ComparisonError(f"{where}: the direct value is 0, no value to take an error in percent of")
        grid = _grid(entry, key, tables_file)
        line = {"cell": cell, "arc": key, "kind": kind, "arc_class": arc_class(cell_group, entry["timing_type"]),
                "kind_class": kind_class(kind), "point": row.get("point"), **figures,
                "column": "measured" if anchor else column_of(figures["load"], grid[1]),
                "written_error_pct": error_pct(figures["written"], figures["direct"])}
        if "single" in figures:
            line["single_error_pct"] = error_pct(figures["single"], figures["direct"])
        if kit_arcs is not None:
            table = kit_arcs.get(key, {}).get(kind)
            if table is None:
                raise ComparisonError(f"{source}: the kit has no {kind} of {key}, which {path} holds")
            value, _ = _at((table.index_1, table.index_2), table.values, figures["slew"], figures["load"],
                           f"{source}: {key} {kind}")
            line |= {"kit": value, "kit_error_pct": error_pct(value, figures["direct"])}
        found.append(line)
    return found


def kit_median(corner, cells, library=None):
    """The median of the absolute single-ratio errors against the kit's tables over every row of
    every cell of CELLS at CORNER, against KIT_MEDIAN_PCT, with the median of the written tables
    beside it, which sign-off's reference check judges."""
    rows = [row for cell in cells for row in kit_errors(corner, cell, library)]
    single = median(abs(row["single_error_pct"]) for row in rows)
    return {"corner": corner.name, "cells": list(cells), "count": len(rows), "single_pct": single,
            "written_pct": median(abs(row["written_error_pct"]) for row in rows), "limit_pct": KIT_MEDIAN_PCT,
            "pass": single <= KIT_MEDIAN_PCT}


def median_text(found):
    """The line of the single-ratio gate from a kit_median result FOUND, without its verdict."""
    return (f"single-ratio tables against the kit's at {found['corner']}: median {found['single_pct']:.2f}% "
            f"(limit {found['limit_pct']:g}%) over {found['count']} points; the written tables' median "
            f"{found['written_pct']:.2f}%, which sign-off's reference check judges")
