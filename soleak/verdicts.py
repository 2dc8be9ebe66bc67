"""The verdicts of the build's records, each written once: the fixed sample and its
capacitance, the anchor's refinement, the solver at the ratios' loads, and the write step's
verdict that leaves a cell out. The sample step writes its record with them, and the write
step, the scale report and soleak check judge each record again from its measured figures."""

import math

import numpy as np

from soleak.characterise import arcs as arcsmod
from soleak.characterise import capacitance
from soleak.characterise.arcs import accuracy_bound, refine_limit
from soleak.characterise.interpolate import bilinear
from soleak.characterise.sample import SampleError
from soleak.corners import anchor_corner
from soleak.devices import solver
from soleak.devices.solver import agrees
from soleak.records import StepError, anchor_path, load_skeleton, picosecond, read_json, sample_path, tables_path
from soleak.scale import ratio_loads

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
