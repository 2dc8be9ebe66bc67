"""The rescale step: the anchor's tables scaled to a target corner in two parts, with the
solver checked at every ratio's load and the pin capacitance measured at the target."""

from soleak.characterise import arcs as arcsmod
from soleak.characterise import capacitance
from soleak.corners import anchor_corner, load_corner
from soleak.devices import solver
from soleak.records import StepError, anchor_path, read_json, scaled_path, write_json
from soleak.scale import (
    LIGHT_COLUMNS, RATIO_EDGE, middle_load, middle_position, ratio_loads, single_ratio, table_ratio, two_part,
)
from soleak.steps.anchor import bench_for, middle_slew
from soleak.steps.devices import device_tables
from soleak.steps.runs import record, runner


def make_rescale(corner_name, cell, jobs=None):
    """Light columns measured at the target, heavier loads from the anchor increment times the ratio."""
    corner = load_corner(corner_name)
    anchor = anchor_corner()
    if corner.name == anchor.name:
        raise StepError(f"{corner.name} is the anchor corner; it is characterised, not scaled")
    source = read_json(anchor_path(cell))
    bench, arcs, _, header = bench_for(corner, cell)
    target_devices = device_tables(corner, cell)
    anchor_devices = device_tables(anchor, cell)
    used = runner("scale", corner, cell, jobs)
    entries = [(arcsmod.arc_of(arcs, data), data) for data in source["arcs"]]
    scaled = [arc for arc, _ in entries]
    grids = [(data["index_1"], data["index_2"][:LIGHT_COLUMNS]) for _, data in entries]
    groups = arcsmod.groups_of(scaled, grids)
    names, winners, screened = arcsmod.screen_groups(
        scaled, groups, [(data["index_1"], data["index_2"]) for _, data in entries], bench, used
    )
    columns = [
        arcsmod.Rows([entries[i][0] for i in group], winners, *grids[group[0]], bench, f"{name}.light", rows_in_one=True,
                      part="light columns")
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
        scaled_path(corner, cell),
        {"cell": cell, "corner": corner.name, "anchor": anchor.name, "settle": bench.settle,
         "arcs": results, "solver": checks, "capacitance": pins},
    )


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
    return [solver.check_record(key, figures) for key, figures in zip(keys, solver.check_tables(cases, used))]
