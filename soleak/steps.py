"""The build steps that make calls: each reads and writes files under build/."""

import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from soleak import SoleakError, __date__, __version__, kit
from soleak.characterise import arcs as arcsmod
from soleak.characterise import capacitance
from soleak.characterise.bench import Bench
from soleak.characterise.states import Sequential
from soleak.corners import anchor_corner, load_corner
from soleak.devices import solver
from soleak.devices.sweep import iv_path, load_iv, sweep
from soleak.liberty.header import Header
from soleak.liberty.operations import subset
from soleak.liberty.parse import parse_file
from soleak.liberty.write import write_library
from soleak.reports import kit_findings
from soleak.scale import LIGHT_COLUMNS, RATIO_EDGE, middle_load, middle_position, single_ratio, table_ratio, two_part
from soleak.spice import netlist
from soleak.spice.runner import Runner

BUILD = Path("build")
KIT_NETLIST = "sg13g2_stdcell.spice"
# the settle time after each input change, in solver t50 of the slowest output at its
# largest load; the outputs must then lie within 2% of a rail or the run fails
SETTLE_T50 = 6
SETTLE_GRAIN = 0.5e-9


class StepError(SoleakError):
    pass


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise StepError(f"no file {path}; run its step first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StepError(f"{path}: {error}") from error


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    partial.replace(path)
    return path


def runner(step, corner, cell, jobs):
    return Runner(BUILD / "runs" / corner.name / cell / step, jobs=jobs, step=step,
                  label=f"{step} {cell} {corner.name}")


def record(step, corner, cell, used):
    """Transients a step needed (reused folders included), for the budget check."""
    write_json(
        BUILD / "counts" / f"{step}.{corner.name}.{cell}.json",
        {"step": step, "corner": corner.name, "cell": cell, "transients": used.transients,
         "simulated": used.simulated, "instance_us": used.work * 1e6},
    )


def netlist_path(cell):
    return BUILD / "netlists" / f"{cell}.sp"


def skeleton_path(cell):
    return BUILD / "skeleton" / f"{cell}.lib"


def make_netlist(cell):
    return netlist.write(cell, BUILD / "netlists")


def kit_findings_path():
    return BUILD / "reports" / "kit_findings.txt"


def make_skeleton(cell):
    """The kit's anchor-corner library cut down to CELL: the structure every step reads.
    The kit findings are written first, and an anchor library that follows no leakage
    convention stops the build."""
    anchor = anchor_corner()
    library = parse_file(kit.stdcell_liberty(anchor.name))
    kit_findings.write(kit_findings_path(), anchor.name, library)
    result, edits = subset(library, [cell])
    path = skeleton_path(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_library(result, path, source=library, edits=edits)


def load_skeleton(cell):
    library = parse_file(skeleton_path(cell))
    return library, library.cell(cell), Header.read(library)


def output_pins(cell_group):
    return [pin.name for pin in cell_group.pins() if pin.get("direction") == "output"]


def max_load(cell_group, pin):
    """The pin's max_capacitance, or the largest load of its tables."""
    value = cell_group.pin(pin).get("max_capacitance")
    if value is not None:
        return float(value)
    loads = [max(arc.index_2) for arc in arcsmod.arcs_of(cell_group) if arc.pin == pin]
    if not loads:
        raise StepError(f"{cell_group.name}: output {pin} has no max_capacitance and no table")
    return max(loads)


def device_tables(corner, cell):
    """The I-V tables of CELL's output devices at CORNER, by (pin, edge)."""
    _, cell_group, _ = load_skeleton(cell)
    return {
        (pin, edge): load_iv(iv_path(cell, pin, edge, corner, BUILD / "devices"))
        for pin in output_pins(cell_group)
        for edge in ("rise", "fall")
    }


def table_loads(cell_group, pin):
    """The loads in the capacitance unit at which a pin's tables are checked, each table's
    smallest, middle and largest, as (load, positions) in rising order of load."""
    found = {}
    for arc in arcsmod.arcs_of(cell_group):
        if arc.pin == pin:
            index_2 = list(arc.index_2)
            for position, load in (("smallest", min(index_2)), ("middle", middle_load(index_2)),
                                   ("largest", max(index_2))):
                found.setdefault(load, set()).add(position)
    if not found:
        raise StepError(f"{cell_group.name}: output {pin} has no table")
    return [(load, sorted(found[load])) for load in sorted(found)]


def check_record(key, figures, names=("t50", "transition")):
    """KEY with the solver's and ngspice's figures of NAMES, their error, its bound and the verdict."""
    for name in names:
        key[name] = solver.compared(figures[f"{name}_solver"], figures[f"{name}_ngspice"])
    return key


def make_devices(corner_name, cell, jobs=None):
    """I-V sweeps, drain capacitance and gate-step charge of every output device at CORNER,
    and the solver against ngspice at the smallest, middle and largest load of every table
    of the pin, for both edges. The scale step checks the solver again at the load of each
    ratio it writes."""
    corner = load_corner(corner_name)
    _, cell_group, header = load_skeleton(cell)
    used = runner("devices", corner, cell, jobs)
    found, cases, keys = {}, [], []
    for pin in output_pins(cell_group):
        loads = table_loads(cell_group, pin)
        for edge in ("rise", "fall"):
            iv = sweep(cell, pin, edge, corner, used, netlist_path(cell), BUILD / "devices")
            found[f"{pin}/{edge}"] = {"device": iv.device, "rswitch": solver.rswitch(iv),
                                      "gate_charge": iv.gate_charge}
            rise = edge == "rise"
            for load, positions in loads:
                farads = load * header.capacitance_unit
                cases.append((iv, corner, farads, header.output_threshold(rise), header.slew_thresholds(rise)))
                keys.append({"pin": pin, "edge": edge, "device": iv.device, "load": farads,
                             "positions": positions, "corner": corner.name, "rc_ln2": solver.rc_ln2(iv, farads)})
    checks = [check_record(key, figures) for key, figures in zip(keys, solver.check_tables(cases, used))]
    record("devices", corner, cell, used)
    return write_json(BUILD / "devices" / corner.name / f"{cell}.json",
                      {"cell": cell, "corner": corner.name, "devices": found, "checks": checks})


def settle_time(corner, cell, cell_group, header):
    """Time a planned step waits, from the solver t50 of the slowest output at its largest load."""
    slowest = 0.0
    for (pin, edge), iv in device_tables(corner, cell).items():
        load = max_load(cell_group, pin) * header.capacitance_unit
        slowest = max(slowest, solver.t50(iv, load, header.output_threshold(edge == "rise")))
    return math.ceil(SETTLE_T50 * slowest / SETTLE_GRAIN) * SETTLE_GRAIN


def bench_for(corner, cell, include_kit=False):
    library, cell_group, header = load_skeleton(cell)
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
        BUILD / "anchor" / f"{cell}.json",
        {"cell": cell, "corner": corner.name, "settle": bench.settle, "arcs": results, "capacitance": pins},
    )


def arc_of(arcs, data):
    for arc in arcs:
        if (arc.pin, arc.related, arc.timing_type, arc.when) == (
            data["pin"], data["related_pin"], data["timing_type"], data["when"]
        ):
            return arc
    raise StepError(f"no timing group {data['pin']} {data['related_pin']} {data['timing_type']} in the skeleton")


def make_rescale(corner_name, cell, jobs=None):
    """Light columns measured at the target, heavier loads from the anchor increment times the ratio."""
    corner = load_corner(corner_name)
    anchor = anchor_corner()
    if corner.name == anchor.name:
        raise StepError(f"{corner.name} is the anchor corner; it is characterised, not scaled")
    source = read_json(BUILD / "anchor" / f"{cell}.json")
    bench, arcs, _, header = bench_for(corner, cell)
    target_devices = device_tables(corner, cell)
    anchor_devices = device_tables(anchor, cell)
    used = runner("scale", corner, cell, jobs)
    entries = [(arc_of(arcs, data), data) for data in source["arcs"]]
    scaled = [arc for arc, _ in entries]
    grids = [(data["index_1"], data["index_2"][:LIGHT_COLUMNS]) for _, data in entries]
    groups = arcsmod.groups_of(scaled, grids)
    names, winners, screened = arcsmod.screen_groups(
        scaled, groups, [(data["index_1"], data["index_2"]) for _, data in entries], bench, used
    )
    columns = [
        arcsmod.Rows([entries[i][0] for i in group], winners, *grids[group[0]], bench, f"{name}.light", rows_in_one=True)
        for group, name in zip(groups, names)
    ]
    lights = {}
    for found in arcsmod.run_all(used, columns):
        lights |= found
    results = []
    for arc, data in entries:
        light = lights[arc.key]
        index_2 = data["index_2"]
        load = middle_load(index_2) * header.capacitance_unit
        tables, singles, ratios, devices = {}, {}, {}, {}
        for kind, table in data["tables"].items():
            edge = RATIO_EDGE[kind]
            target_iv, anchor_iv = target_devices[(arc.pin, edge)], anchor_devices[(arc.pin, edge)]
            ratio, devices[kind] = table_ratio(kind, target_iv, anchor_iv, load, header)
            devices[kind]["position"] = middle_position(index_2)
            ratios[kind] = ratio
            tables[kind] = two_part(table, light[kind], ratio).tolist()
            singles[kind] = single_ratio(table, ratio).tolist()
        results.append(
            arcsmod.summary(arc, winners, screened)
            | {
                "index_1": data["index_1"],
                "index_2": data["index_2"],
                "light": {kind: light[kind].tolist() for kind in light},
                "ratio": ratios,
                "devices": devices,
                "tables": tables,
                "single": singles,
            }
        )
    record("scale", corner, cell, used)
    checked = runner("solver", corner, cell, jobs)
    checks = solver_checks(results, {anchor.name: anchor_devices, corner.name: target_devices}, header, checked)
    record("solver", corner, cell, checked)
    measured = runner("capacitance", corner, cell, jobs)
    pins = capacitance.measure(bench, measured, bench.sequential.inputs, middle_slew(arcs), "capacitance")
    record("capacitance", corner, cell, measured)
    return write_json(
        BUILD / "scaled" / corner.name / f"{cell}.json",
        {"cell": cell, "corner": corner.name, "anchor": anchor.name, "settle": bench.settle,
         "arcs": results, "solver": checks, "capacitance": pins},
    )


def ratio_loads(arcs):
    """Every (pin, edge, load in F) at which a ratio of ARCS (scale step entries) is taken."""
    return sorted({(arc["pin"], RATIO_EDGE[kind], figures["load"])
                   for arc in arcs for kind, figures in arc["devices"].items()})


def solver_checks(arcs, tables, header, used):
    """The solver against ngspice at exactly the device, load and corner of every ratio of ARCS,
    at the anchor and at the target. TABLES holds the I-V tables by corner name and (pin, edge)."""
    cases, keys = [], []
    for pin, edge, load in ratio_loads(arcs):
        for corner_name, devices in sorted(tables.items()):
            iv = devices[(pin, edge)]
            rise = edge == "rise"
            cases.append((iv, load_corner(corner_name), load, header.output_threshold(rise), header.slew_thresholds(rise)))
            keys.append({"pin": pin, "edge": edge, "device": iv.device, "load": load, "corner": corner_name})
    return [check_record(key, figures) for key, figures in zip(keys, solver.check_tables(cases, used))]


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


def tables_path(corner, cell):
    if corner.name == anchor_corner().name:
        return BUILD / "anchor" / f"{cell}.json"
    return BUILD / "scaled" / corner.name / f"{cell}.json"


def make_sample(corner_name, cell, jobs=None):
    """The fixed sample of every written table against direct runs of the kit's SPICE file."""
    from soleak.reports import sample

    corner = load_corner(corner_name)
    data = read_json(tables_path(corner, cell))
    bench, arcs, cell_group, header = bench_for(corner, cell)
    used = runner("sample", corner, cell, jobs)
    result = sample.check(data, arcs, bench, used, header, KIT_NETLIST)
    record("sample", corner, cell, used)
    return write_json(sample_path(corner, cell), result | {"cell": cell, "corner": corner.name})


LIBRARY_NAME = "soleak_sg13g2_stdcell_{corner}"
KIT_LIBRARY = "sg13g2_stdcell"
SIZE_LIMIT = 50 * 1024
REMOVED_ATTRIBUTES = ("cell_leakage_power",)
HEADER_LEAKAGE = ("default_cell_leakage_power", "default_leakage_power_density")


def lib_path(corner, cell):
    return BUILD / "lib" / corner.name / f"{cell}.lib"


def omitted_path(corner, cell):
    return BUILD / "lib" / corner.name / f"{cell}.omitted"


def library_comment(corner, kit_date, kit_revision):
    anchor = anchor_corner()
    return (
        f'"Written by soleak {__version__}: {corner.note()}. Structure and header from the kit\'s '
        f'{KIT_LIBRARY} {anchor.name} Liberty, revision {kit_revision} of {kit_date}; tables and capacitance '
        f'from soleak\'s ngspice runs. No constraint, internal power or leakage is written yet, so STA checks '
        f'no setup or hold on these cells."'
    )


def written_header(skeleton, corner):
    """The skeleton renamed for CORNER, with soleak's comment, revision and date, and the edits."""
    from soleak.liberty import operations as ops

    kit_date, kit_revision = ops.read_revision(skeleton)
    library, edits = ops.rename_corner(skeleton, corner, LIBRARY_NAME.format(corner=corner.name))
    library, more = ops.set_attribute(library, "", "comment", library_comment(corner, kit_date, kit_revision),
                                      "the corner and the origin of its figures")
    edits += more
    library, more = ops.set_revision(library, f"soleak {__version__}", KIT_LIBRARY, __date__)
    edits += more
    # the kit's defaults would give every cell a leakage of 0
    library, more = ops.remove_attributes(library, None, HEADER_LEAKAGE, "leakage is not measured in this release")
    return library, edits + more


def liberty_edits(corner, cell, data):
    """The cell's skeleton with own tables and capacitance, with every edit it declares."""
    from soleak.liberty import operations as ops

    skeleton, cell_group, _ = load_skeleton(cell)
    measured = set(arcsmod.MEASURED_TYPES)
    library, edits = written_header(skeleton, corner)
    steps = [
        lambda lib: ops.remove_groups(
            lib, cell, lambda g: g.type == "timing" and (g.get("timing_type") or "combinational") not in measured,
            "constraints are not measured in this release",
        ),
        lambda lib: ops.remove_groups(lib, cell, lambda g: g.type == "internal_power", "internal power is not measured in this release"),
        lambda lib: ops.remove_groups(lib, cell, lambda g: g.type == "leakage_power", "leakage is not measured in this release"),
        lambda lib: ops.remove_attributes(lib, cell, REMOVED_ATTRIBUTES, "the kit's figures, not measured here"),
    ]
    for step in steps:
        library, more = step(library)
        edits += more
    origin = (f"scaled from {data['anchor']} with light columns measured at {corner.name}"
              if "anchor" in data else f"measured at {corner.name}")
    for entry in data["arcs"]:
        def matches(group, entry=entry):
            return (
                group.get("related_pin") == entry["related_pin"]
                and (group.get("timing_type") or "combinational") == entry["timing_type"]
                and group.get("when") == entry["when"]
            )

        for kind, values in entry["tables"].items():
            library, more = ops.set_table(
                library, cell, entry["pin"], matches, kind, entry["index_1"], entry["index_2"], values, origin
            )
            edits += more
    library, more = ops.size_templates(library)
    edits += more
    cell_path = library.path(library.cell(cell))
    reason = f"charge over swing at {corner.name}"
    for pin, figures in data["capacitance"].items():
        pin_path = f"{cell_path}/{library.cell(cell).path(library.cell(cell).pin(pin))}"
        for name in capacitance.CAPACITANCES:
            library, more = ops.set_attribute(library, pin_path, name, figures[name], reason)
            edits += more
        for name in capacitance.CAPACITANCE_RANGES:
            library, more = ops.set_complex(library, pin_path, name, figures[name], reason)
            edits += more
    supplies = netlist.read(netlist_path(cell)).supplies
    library, more = ops.add_power_pins(library, cell, supplies, corner.vdd)
    edits += more
    return skeleton, library, edits


def picosecond(cell):
    """One picosecond in the time unit of CELL's skeleton, the unit of every table."""
    return 1e-12 / load_skeleton(cell)[2].time_unit


def sample_path(corner, cell):
    return BUILD / "samples" / corner.name / f"{cell}.json"


def judged_sample(corner, cell):
    """The fixed sample of CELL at CORNER as written, its rows judged again from their written
    and direct figures with the bound's 2 ps in the time unit of the cell's skeleton, and the
    written fields that disagree with them."""
    from soleak.reports.sample import judged_rows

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
    path = BUILD / "anchor" / f"{cell}.json"
    data = read_json(path)
    _, cell_group, header = load_skeleton(cell)
    unit = 1e-12 / header.time_unit
    kit_arcs = arcsmod.arcs_of(cell_group)
    found, disagree = {}, []
    for entry in data["arcs"]:
        arc = arc_of(kit_arcs, entry)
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
    from soleak.characterise.interpolate import bilinear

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
                limit = max(arcsmod.REFINE_PCT / 100 * abs(value), arcsmod.REFINE_PS * unit)
                allowed = limit if slew in kit_slews and load in kit_loads else max(
                    arcsmod.BOUND_PCT / 100 * abs(value), arcsmod.BOUND_PS * unit)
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


def write_verdict(corner, cell):
    """What leaves CELL out at CORNER, judged again from the measured figures: the fixed sample's
    misses, the anchor's refinement misses by arc, the solver's misses at the ratios' loads and
    the capacitance verdict. A record that contradicts its figures fails."""
    from soleak.reports.sample import judged_capacitance

    sample, rows, disagree = judged_sample(corner, cell)
    if disagree:
        raise StepError(f"{sample_path(corner, cell)}: the fixed sample gives a {', '.join(disagree)} other than "
                        f"its rows' written and direct figures give")
    refinement, disagree = judged_refinement(cell)
    if disagree:
        raise StepError(f"{BUILD / 'anchor' / f'{cell}.json'}: the anchor gives a {', '.join(disagree)} other than "
                        f"its simulated points give")
    solver_missed = solver_misses(corner, cell)
    pin_capacitance, disagree = judged_capacitance(sample["capacitance"])
    if disagree:
        raise StepError(f"{sample_path(corner, cell)}: the capacitance record gives a {', '.join(disagree)} other "
                        f"than its written and direct figures give")
    return {"misses": rows["misses"], "refinement": refinement, "solver": solver_missed,
            "capacitance": pin_capacitance}


def omission_reasons(verdict):
    """Why a cell of the write VERDICT is left out, none where it is written."""
    return [reason for reason, missed in (
        ("the fixed sample misses", verdict["misses"]), ("refinement misses at the anchor", verdict["refinement"]),
        ("the solver misses at a ratio's load", verdict["solver"]),
        ("the capacitance misses", not verdict["capacitance"]["pass"])) if missed]


def make_write(corner_name, cell):
    """Write the cell's library at CORNER, or leave it out when its write verdict, recomputed
    from the measured figures of its records, finds a miss."""
    corner = load_corner(corner_name)
    data = read_json(tables_path(corner, cell))
    path, omitted = lib_path(corner, cell), omitted_path(corner, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    for stale in (path, omitted):
        stale.unlink(missing_ok=True)
    verdict = write_verdict(corner, cell)
    if omission_reasons(verdict):
        write_json(omitted, {"cell": cell, "corner": corner.name} | verdict)
        return omitted
    skeleton, library, edits = liberty_edits(corner, cell, data)
    write_library(library, path, source=skeleton, edits=edits)
    size = path.stat().st_size
    if size >= SIZE_LIMIT:
        path.unlink()
        raise StepError(f"{path}: {size} bytes, the limit is under {SIZE_LIMIT}")
    return path


def header_only(corner_name):
    """The corner's written header without a cell, from the first skeleton, as (skeleton, library,
    edits): the library of a corner whose every cell is left out."""
    from soleak.liberty import operations as ops

    corner = load_corner(corner_name)
    skeletons = sorted((BUILD / "skeleton").glob("*.lib"))
    if not skeletons:
        raise StepError(f"{BUILD / 'skeleton'}: no skeleton to take a header from")
    skeleton = parse_file(skeletons[0])
    library, edits = written_header(skeleton, corner)
    library, more = ops.subset(library, [])
    return skeleton, library, edits + more


def commit():
    """The source's commit, marked where the work tree differs from it."""
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


SAMPLES = Path("lib")


def make_samples(corners, cells, folder=SAMPLES):
    """Copy each written cell library to FOLDER as CELL.CORNER.lib and list them, with the
    command and commit that made them, in FOLDER/README.md. A cell left out is listed so."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    made = commit()
    rows = []
    for corner_name in corners:
        corner = load_corner(corner_name)
        for cell in cells:
            path, omitted = lib_path(corner, cell), omitted_path(corner, cell)
            name = f"{cell}.{corner.name}.lib"
            if path.is_file():
                shutil.copyfile(path, folder / name)
                rows.append(f"| {name} | {path} |")
            elif omitted.is_file():
                (folder / name).unlink(missing_ok=True)
                rows.append(f"| {name} | not written: the cell is left out at {corner.name} |")
            else:
                raise StepError(f"{corner.name} {cell}: neither {path} nor {omitted}; run the build first")
    text = "\n".join([
        "# Committed samples of the written libraries",
        "",
        f"This file and the libraries it lists were written by `make samples` (`soleak samples`) from the build "
        f"of commit {made}. Sign-off's rebuilt check compares each with the library that CI builds.",
        "",
        "| file | copied from |",
        "|---|---|",
        *rows,
        "",
    ])
    (folder / "README.md").write_text(text)
    return folder / "README.md"
