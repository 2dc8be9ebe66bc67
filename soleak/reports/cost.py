"""The cost account of a build: ngspice's own analysis time, transients and instance-microseconds
of each step by cell and corner, counted in stimuli and side states, and a projection of the CI
set at its four corners on two cores with the tests and sign-off."""

import xml.etree.ElementTree as ElementTree
from pathlib import Path

from soleak import kit, records
from soleak.characterise.arcs import ArcError, arcs_of, groups_of
from soleak.characterise.states import Sequential, StateError
from soleak.corners import anchor_corner
from soleak.liberty.parse import parse_file
from soleak.records import StepError, category, commit, read_json

CI_SET = ("sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_lgcp_1", "sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1")
CI_CORES = 2
CI_CORNERS = 4
SIGNOFF = ("anchor", "scaled")
# the unit that each part of a step grows with; the flavours of a corner serve every cell
UNITS = {
    "sweeps": "outputs",
    "solver checks": "outputs",
    "screening": "states",
    "rows": "stimuli",
    "refinement": "arcs",
    "light columns": "stimuli",
    "capacitance": "inputs",
    "sample": "arc states",
    "second capacitance": "cells",
}
UNIT_NAMES = ("stimuli", "states", "arc states", "arcs", "inputs", "outputs")
FIXED_STEP = "flavours"
MEASURES = ("decks", "transients", "instance_us", "core_seconds")


class CostError(StepError):
    pass


def cell_units(cell):
    """The units of the Liberty group CELL: stimuli (timing groups that share a related pin and a
    grid), side states (the distinct states of a stimulus), arc states (the states of every arc
    and edge, which the fixed sample runs), arcs, inputs and outputs. Where the planner cannot
    read the cell or a group, that group counts 2 to the power of the number of inputs, every
    level of the other inputs with either stored value, and the group is listed as bounded."""
    pins = list(cell.pins())
    inputs = [pin.name for pin in pins if pin.get("direction") == "input"]
    outputs = [pin.name for pin in pins if pin.get("direction") == "output"]
    arcs = arcs_of(cell)
    groups = groups_of(arcs, [(arc.index_1, arc.index_2) for arc in arcs])
    try:
        sequential = Sequential(cell)
    except StateError:
        sequential = None
    bound = 2 ** len(inputs)
    states = arc_states = 0
    bounded = []
    for group in groups:
        distinct, open_group = set(), False
        for number in group:
            arc = arcs[number]
            for edge in arc.edges:
                try:
                    if sequential is None:
                        raise StateError("no ff or latch group that the planner reads")
                    found = arc.states(sequential, edge)
                except (ArcError, StateError):
                    bounded.append(f"{arc.key} {edge}")
                    arc_states += bound
                    open_group = True
                    continue
                arc_states += len(found)
                distinct |= set(found)
        states += max(len(distinct), bound) if open_group else len(distinct)
    return {"stimuli": len(groups), "states": states, "arc states": arc_states, "arcs": len(arcs),
            "inputs": len(inputs), "outputs": len(outputs), "bounded": bounded}


def ci_units(library=None):
    """The units of every cell of the CI set, read from the kit's anchor library."""
    if library is None:
        library = parse_file(kit.stdcell_liberty(anchor_corner().name))
    return {name: cell_units(library.cell(name)) for name in CI_SET}


def read_counts(folder=None):
    """Every count of the build, each with its analysis time; a count without one, or a run
    whose log gave none, fails."""
    folder = records.BUILD / "counts" if folder is None else Path(folder)
    files = sorted(Path(folder).glob("*.json"))
    if not files:
        raise CostError(f"no counts in {folder}; run the build first")
    found = []
    for path in files:
        data = read_json(path)
        missing = [key for key in ("step", "corner", "cell", "parts", "wall_seconds", "jobs", "untimed", "reused")
                   + MEASURES if key not in data]
        if missing:
            raise CostError(f"{path}: no {', '.join(missing)}; the build predates the cost account")
        if data["untimed"]:
            raise CostError(f"{path}: {data['untimed']} runs have no analysis time in their logs")
        found.append(data)
    return found


def account(counts):
    """Sums of MEASURES and wall seconds by (corner, step, cell), with the parts of each step."""
    rows = {}
    for data in counts:
        key = (data["corner"], data["step"], data["cell"])
        if key in rows:
            raise CostError(f"two counts of {' '.join(key)}")
        rows[key] = {measure: float(data[measure]) for measure in MEASURES} | {
            "wall_seconds": float(data["wall_seconds"]), "jobs": int(data["jobs"]), "parts": data["parts"],
            "reused": int(data["reused"]),
        }
    return rows


def unit_costs(rows, units):
    """Cost a unit of each (corner, step, part): decks, transients, instance-microseconds and
    core-seconds per unit of the built cells, and the step's wall time beyond its core-seconds
    shared among its runs (its overhead) per cell."""
    found = {}
    for (corner, step, cell), row in rows.items():
        if step == FIXED_STEP:
            continue
        if cell not in units:
            raise CostError(f"{cell}: counted at {corner} but not a cell of the CI set")
        for part, figures in row["parts"].items():
            if part not in UNITS:
                raise CostError(f"{step} at {corner}: part {part!r} has no unit")
            entry = found.setdefault((corner, step, part), {m: 0.0 for m in MEASURES} | {"units": 0, "cells": []})
            for measure in MEASURES:
                entry[measure] += float(figures[measure])
            entry["units"] += 1 if UNITS[part] == "cells" else units[cell][UNITS[part]]
            entry["cells"].append(cell)
    for key, entry in found.items():
        if entry["units"] <= 0:
            raise CostError(f"{' '.join(key)}: the built cells have no {UNITS[key[2]]}")
    return found


def overheads(rows):
    """The wall seconds of each (corner, step) beyond its core-seconds over its parallel runs,
    per cell: Python's own time and the runs that a stage could not keep busy. A step that
    reused a run took less than its work's wall time, so it fails."""
    found = {}
    for (corner, step, cell), row in rows.items():
        if row["reused"]:
            raise CostError(f"{step} of {cell} at {corner} reused {row['reused']} runs; the overhead needs a "
                            f"build that reused none")
        extra = max(0.0, row["wall_seconds"] - row["core_seconds"] / max(row["jobs"], 1))
        entry = found.setdefault((corner, step), [0.0, 0])
        entry[0] += extra
        entry[1] += 1
    return {key: total / cells for key, (total, cells) in found.items()}


def projection(rows, units, cores=CI_CORES):
    """The CI set's measures at each corner of the build, and its wall seconds on CORES."""
    costs = unit_costs(rows, units)
    extra = overheads(rows)
    corners = sorted({corner for corner, _, _ in rows})
    found = {}
    for corner in corners:
        total = {measure: 0.0 for measure in MEASURES} | {"overhead": 0.0, "steps": {}}
        for (where, step, part), entry in costs.items():
            if where != corner:
                continue
            unit = UNITS[part]
            count = len(units) if unit == "cells" else sum(u[unit] for u in units.values())
            share = {m: entry[m] / entry["units"] * count for m in MEASURES}
            steps = total["steps"].setdefault(step, {m: 0.0 for m in MEASURES})
            for measure in MEASURES:
                total[measure] += share[measure]
                steps[measure] += share[measure]
        for (where, step, cell), row in rows.items():
            if where == corner and step == FIXED_STEP:
                steps = total["steps"].setdefault(step, {m: 0.0 for m in MEASURES})
                for measure in MEASURES:
                    total[measure] += row[measure]
                    steps[measure] += row[measure]
        for (where, step), seconds in extra.items():
            if where == corner:
                total["overhead"] += seconds * (1 if step == FIXED_STEP else len(units))
        total["wall_seconds"] = total["core_seconds"] / cores + total["overhead"]
        total["categories"] = {}
        for step, figures in total["steps"].items():
            entry = total["categories"].setdefault(category(step, corner), {"transients": 0.0, "instance_us": 0.0})
            entry["transients"] += figures["transients"]
            entry["instance_us"] += figures["instance_us"]
        found[corner] = total
    return found


def tests_seconds(path=None):
    """The tests' wall seconds from the JUnit file that make test has pytest write."""
    path = records.BUILD / "tests.xml" if path is None else Path(path)
    if not path.is_file():
        raise CostError(f"no {path}; make test writes it")
    try:
        root = ElementTree.parse(path).getroot()
        suites = [root] if root.tag == "testsuite" else root.findall("testsuite")
        if not suites:
            raise ValueError("no testsuite")
        return sum(float(suite.attrib["time"]) for suite in suites)
    except (ElementTree.ParseError, KeyError, ValueError) as error:
        raise CostError(f"{path}: {error}") from error


def signoff_seconds(built_cells, cells, folder=None):
    """Sign-off's seconds for CELLS: each check of each configuration from its report, the
    faults as measured and every other check in proportion to the cells, from BUILT_CELLS."""
    folder = records.BUILD / "signoff" if folder is None else Path(folder)
    found = {}
    for name in SIGNOFF:
        path = folder / name / "report.json"
        checks = read_json(path).get("checks")
        if not isinstance(checks, dict) or "faults" not in checks:
            raise CostError(f"{path}: no checks with their faults")
        try:
            faults = float(checks["faults"]["seconds"])
            others = sum(float(check["seconds"]) for key, check in checks.items() if key != "faults")
        except (KeyError, TypeError, ValueError) as error:
            raise CostError(f"{path}: a check without its seconds ({error})") from error
        found[name] = {"faults": faults, "checks": others, "projected": faults + others * cells / built_cells}
    return found


def _figure(value):
    return f"{value:.1f}" if value < 1000 else f"{value:.0f}"


def render(rows, units, built, tests, signoff, corners_expected=CI_CORNERS):
    """The account as text."""
    lines = [f"soleak cost on commit {commit()}", ""]
    lines.append("Measured by step, cell and corner (core-seconds are ngspice's own analysis time, reused runs "
                 "as first run; wall seconds at the jobs given)")
    lines.append(f"{'corner':<18}{'step':<13}{'cell':<18}{'decks':>7}{'transients':>12}{'instance-us':>13}"
                 f"{'core-s':>9}{'wall-s':>9}{'jobs':>6}")
    totals = {measure: 0.0 for measure in MEASURES}
    for (corner, step, cell), row in sorted(rows.items()):
        lines.append(f"{corner:<18}{step:<13}{cell:<18}{row['decks']:>7.0f}{row['transients']:>12.0f}"
                     f"{row['instance_us']:>13.3f}{_figure(row['core_seconds']):>9}"
                     f"{_figure(row['wall_seconds']):>9}{row['jobs']:>6}")
        for measure in MEASURES:
            totals[measure] += row[measure]
    lines.append(f"{'all':<49}{totals['decks']:>7.0f}{totals['transients']:>12.0f}{totals['instance_us']:>13.3f}"
                 f"{_figure(totals['core_seconds']):>9}")
    lines += ["", "Measured by part of each step"]
    lines.append(f"{'corner':<18}{'step':<13}{'part':<20}{'decks':>7}{'instance-us':>13}{'core-s':>9}"
                 f"{'per unit':>10}  unit")
    costs = unit_costs(rows, units)
    for (corner, step, part), entry in sorted(costs.items()):
        per = entry["core_seconds"] / entry["units"]
        lines.append(f"{corner:<18}{step:<13}{part:<20}{entry['decks']:>7.0f}{entry['instance_us']:>13.3f}"
                     f"{_figure(entry['core_seconds']):>9}{per:>10.2f}  {UNITS[part]} ({entry['units']:g})")
    lines += ["", "Units of the CI set (from the kit's anchor library)"]
    lines.append(f"{'cell':<18}" + "".join(f"{name:>12}" for name in UNIT_NAMES) + "  built")
    for name, unit in units.items():
        lines.append(f"{name:<18}" + "".join(f"{unit[u]:>12}" for u in UNIT_NAMES)
                     + f"  {'yes' if name in built else 'no'}")
    for name, unit in units.items():
        for group in unit["bounded"]:
            lines.append(f"  {name} {group}: the planner cannot read it; counted at the bound of "
                         f"2 to the power of the inputs")
    projected = projection(rows, units)
    if len(projected) != corners_expected:
        raise CostError(f"the build has {len(projected)} corners, the CI set {corners_expected}")
    lines += ["", f"Projection of the CI set, {len(units)} cells at {len(projected)} corners, on {CI_CORES} cores"]
    lines.append(f"{'corner':<18}{'transients':>12}{'instance-us':>13}{'core-s':>9}{'overhead-s':>12}{'wall-min':>10}")
    build_seconds = 0.0
    for corner, total in projected.items():
        build_seconds += total["wall_seconds"]
        lines.append(f"{corner:<18}{total['transients']:>12.0f}{total['instance_us']:>13.2f}"
                     f"{_figure(total['core_seconds']):>9}{_figure(total['overhead']):>12}"
                     f"{total['wall_seconds'] / 60:>10.1f}")
    lines += ["", "Projected counts of the CI set by category of budget.toml"]
    lines.append(f"{'corner':<18}{'category':<10}{'transients':>12}{'instance-us':>13}")
    for corner, total in projected.items():
        for name, entry in sorted(total["categories"].items()):
            lines.append(f"{corner:<18}{name:<10}{entry['transients']:>12.0f}{entry['instance_us']:>13.2f}")
    lines.append("")
    signoff_total = sum(entry["projected"] for entry in signoff.values())
    for name, entry in signoff.items():
        lines.append(f"sign-off {name}: faults {entry['faults']:.0f} s as measured, other checks "
                     f"{entry['checks']:.0f} s for {len(built)} built cells, {entry['projected']:.0f} s projected")
    lines.append(f"tests: {tests:.0f} s as measured")
    whole = build_seconds + signoff_total + tests
    lines.append(f"build {build_seconds / 60:.1f} min, sign-off {signoff_total / 60:.1f} min, tests "
                 f"{tests / 60:.1f} min: {whole / 60:.1f} min after the install")
    lines += ["", "The projection takes each part's core-seconds a unit from the built cells at the same corner,",
              "divides them among the cores with no idle core, and adds each step's measured overhead a cell."]
    return "\n".join(lines) + "\n", projected, whole


def make(output=None):
    """The cost account of the build, printed, and written to OUTPUT where one is given."""
    rows = account(read_counts())
    units = ci_units()
    built = sorted({cell for _, step, cell in rows if step != FIXED_STEP})
    text, _, _ = render(rows, units, built, tests_seconds(), signoff_seconds(len(built), len(units)))
    if output is not None:
        Path(output).parent.mkdir(parents=True, exist_ok=True)
        Path(output).write_text(text)
    return text.rstrip("\n")
