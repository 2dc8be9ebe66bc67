"""The fixed sample: written tables against direct runs that include the kit's SPICE file."""

import math

import numpy as np

from soleak import SoleakError, kit
from soleak.characterise import capacitance
from soleak.characterise.arcs import KINDS, edge_from, run_all
from soleak.characterise.bench import Probe, Segment
from soleak.characterise.interpolate import bilinear
from soleak.devices.solver import agrees
from soleak.liberty.model import round5

BOUND_PCT = 5.0
BOUND_PS = 2.0
CAPACITANCE_PCT = 5.0
# the compared figures of a pin: its three capacitances and both ends of both ranges
RANGE_ENDS = ("least", "largest")
COMPARED_FIGURES = capacitance.CAPACITANCES + tuple(
    f"{name} {end}" for name in capacitance.CAPACITANCE_RANGES for end in RANGE_ENDS)


class SampleError(SoleakError):
    pass


def points(index_1, index_2):
    """The four grid corners, the centre and the two slowest-slew midpoints (the middle of the
    first and of the last load interval at the slowest slew), as (name, slew, load)."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise SampleError("a table needs two or more entries on each axis")
    first, last = index_1[0], index_1[-1]
    centre = (index_1[len(index_1) // 2], index_2[len(index_2) // 2])
    return [
        ("fastest, lightest", first, index_2[0]),
        ("fastest, heaviest", first, index_2[-1]),
        ("slowest, lightest", last, index_2[0]),
        ("slowest, heaviest", last, index_2[-1]),
        ("centre", *centre),
        ("slowest, first midpoint", last, round5((index_2[0] + index_2[1]) / 2)),
        ("slowest, last midpoint", last, round5((index_2[-2] + index_2[-1]) / 2)),
    ]


def error_of(value, direct, picosecond):
    """Error of VALUE against DIRECT, its bound (5% or 2 ps, whichever is larger) and the
    error as a share of that bound."""
    for name, figure in (("written", value), ("direct", direct)):
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
            raise SampleError(f"the {name} figure {figure!r} is not a number")
    bound = max(BOUND_PCT / 100 * abs(direct), BOUND_PS * picosecond)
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


class DirectRuns:
    """Every side state of ARC at each sample point, from decks that include the kit's SPICE
    file; read() gives the slowest delay and transition by (edge, slew, load)."""

    def __init__(self, arc, sample, bench, kit_netlist, prefix):
        self.bench, self.pin = bench, arc.pin
        by_slew = {}
        for _, slew, load in sample:
            loads = by_slew.setdefault(slew, [])
            if load not in loads:
                loads.append(load)
        self.decks, self.contexts, self.keys = [], [], []
        for number, (slew, loads) in enumerate(sorted(by_slew.items())):
            probes = [
                Probe(f"{edge}/{state_number}/{column}",
                      [Segment(state, edge_from(bench.sequential, state, arc.related, slew))], bench.loads(load))
                for edge in arc.edges
                for state_number, state in enumerate(arc.states(bench.sequential, edge))
                for column, load in enumerate(loads)
            ]
            deck, context = bench.deck(f"{prefix}.slew{number}", probes, netlist_name=kit_netlist)
            self.decks.append(deck)
            self.contexts.append(context)
            self.keys.append((slew, loads))

    def read(self, results):
        found = {}
        for result, context, (slew, loads) in zip(results, self.contexts, self.keys):
            for (label, _, pin), (delay, transition) in self.bench.read(result, context).items():
                if pin != self.pin:
                    continue
                edge, _, column = label.split("/")
                point = (edge, slew, loads[int(column)])
                old = found.get(point, (-np.inf, -np.inf))
                found[point] = (max(old[0], delay), max(old[1], transition))
        return found


def check(data, arcs, bench, runner, header, kit_netlist):
    """Errors of the written (and, where present, the single-ratio) tables at the sample."""
    from soleak.steps import arc_of

    picosecond = 1e-12 / header.time_unit
    entries = [(arc_of(arcs, entry), entry) for entry in data["arcs"]]
    prefixes = [f"{arc.pin}.{arc.related}.{arc.timing_type}.{n}" for n, (arc, _) in enumerate(entries)]
    samples = [points(entry["index_1"], entry["index_2"]) for _, entry in entries]
    jobs = [DirectRuns(arc, sample, bench, kit_netlist, prefix) for (arc, _), sample, prefix in zip(entries, samples, prefixes)]
    rows = []
    for (arc, entry), sample, prefix, direct in zip(entries, samples, prefixes, run_all(runner, jobs)):
        for kind, table in entry["tables"].items():
            edge = "rise" if kind in KINDS["rise"] else "fall"
            slot = 0 if kind.startswith("cell_") else 1
            for name, slew, load in sample:
                if (edge, slew, load) not in direct:
                    raise SampleError(f"{prefix}: no direct run of the {edge} edge at slew {slew:g} and load {load:g}")
                reference = direct[(edge, slew, load)][slot]
                written = bilinear(entry["index_1"], entry["index_2"], table, slew, load)
                row = {"arc": prefix, "table": kind, "point": name, "slew": slew, "load": load,
                       "direct": reference, "written": written} | error_of(written, reference, picosecond)
                if "single" in entry:
                    single = bilinear(entry["index_1"], entry["index_2"], entry["single"][kind], slew, load)
                    other = error_of(single, reference, picosecond)
                    row |= {"single": single, "single_error_pct": other["error_pct"], "single_share": other["share"]}
                rows.append(row)
    misses = [row for row in rows if row["share"] > 1]
    result = {"rows": rows, "misses": misses, "worst": worst(rows), "capacitance": second_capacitance(
        data["capacitance"], bench, runner, kit_netlist)}
    if any("single" in row for row in rows):
        result["worst_single"] = worst(rows, "single_share")
    return result


def second_capacitance(written, bench, runner, kit_netlist):
    """The written capacitances of one pin against the second method, a slow ramp in each held
    state with the kit's SPICE file included; every figure and whether each lies within the bound."""
    pin = capacitance.compared_pin(bench.sequential)
    spice = kit.stdcell_spice().with_name(kit_netlist)
    direct = capacitance.slow_ramp(
        bench.sequential, bench.corner, bench.header.capacitance_unit, spice, runner, pin, f"capacitance.second.{pin}"
    )
    return compare_capacitance(written, pin, direct)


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
    missed = [number for number, row in enumerate(again) if row["share"] > 1]
    best = worst(again)
    largest = next(number for number, row in enumerate(again) if row is best)
    if record.get("misses") != [rows[number] for number in missed]:
        disagree.append("misses")
    if record.get("worst") != rows[largest]:
        disagree.append("worst")
    return {"rows": again, "misses": [again[number] for number in missed], "worst": again[largest]}, disagree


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
