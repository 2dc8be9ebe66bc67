"""The sample step: the written tables of a cell at a corner against direct runs of the kit's
SPICE file at the fixed sample, and its capacitance against the second method."""

from soleak.characterise import capacitance
from soleak.characterise.arcs import KINDS, arc_of, run_all
from soleak.characterise.interpolate import bilinear
from soleak.characterise.sample import DirectRuns, SampleError, points
from soleak.corners import load_corner
from soleak.records import read_json, sample_path, tables_path, write_json
from soleak.steps.anchor import bench_for
from soleak.steps.runs import record, runner
from soleak.verdicts import compare_capacitance, error_of, sample_verdict, worst

KIT_NETLIST = "sg13g2_stdcell.spice"


def make_sample(corner_name, cell, jobs=None):
    """The fixed sample of every written table against direct runs of the kit's SPICE file."""
    corner = load_corner(corner_name)
    data = read_json(tables_path(corner, cell))
    bench, arcs, cell_group, header = bench_for(corner, cell)
    used = runner("sample", corner, cell, jobs)
    result = check(data, arcs, bench, used, header, KIT_NETLIST)
    record("sample", corner, cell, used)
    return write_json(sample_path(corner, cell), result | {"cell": cell, "corner": corner.name})


def check(data, arcs, bench, runner, header, kit_netlist):
    """Errors of the written (and, where present, the single-ratio) tables at the sample."""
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
    result = sample_verdict(rows) | {"capacitance": second_capacitance(data["capacitance"], bench, runner, kit_netlist)}
    if any("single" in row for row in rows):
        result["worst_single"] = worst(rows, "single_share")
    return result


def second_capacitance(written, bench, runner, kit_netlist):
    """The written capacitances of one pin against the second method, a slow ramp in each held
    state with the kit's SPICE file included; every figure and whether each lies within the bound."""
    pin, direct = capacitance.second_method(bench, runner, kit_netlist)
    return compare_capacitance(written, pin, direct)
