"""The cost account of a build: the processor time of the ngspice runs beside ngspice's own
analysis time, transients and instance-microseconds of each step by cell and corner, counted in
stimuli and side states, and a projection of the CI set at its four corners on two cores with
the tests and sign-off."""

import re
import time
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
MEASURES = ("decks", "transients", "instance_us", "core_seconds", "analysis_seconds")
# counts grow with a part's units, times also with the devices of the cell
TIMES = ("core_seconds", "analysis_seconds")
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", re.M | re.S | re.I)


class CostError(StepError):
    pass


def device_counts(text):
    """The transistors of each subcircuit of a SPICE TEXT, its instance lines by name."""
    found = {}
    for name, body in SUBCIRCUIT.findall(text):
        found[name] = sum(1 for line in body.splitlines() if line[:1].upper() in ("M", "X"))
    return found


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


def ci_units(library=None, spice=None):
    """The units of every cell of the CI set, read from the kit's anchor library, with the
    transistors of each from the kit's SPICE file."""
    if library is None:
        library = parse_file(kit.stdcell_liberty(anchor_corner().name))
    devices = device_counts(Path(spice or kit.stdcell_spice()).read_text(errors="replace"))
    found = {}
    for name in CI_SET:
        if not devices.get(name):
            raise CostError(f"{name}: no subcircuit with transistors in the kit's SPICE file")
        found[name] = cell_units(library.cell(name)) | {"devices": devices[name]}
    return found


def read_counts(folder=None):
    """Every count of the build, each with its processor and analysis time; a count without
    them, a run whose log gave no analysis time, and a run whose log shows more analyses than
    its deck asks for, fail."""
    folder = records.BUILD / "counts" if folder is None else Path(folder)
    files = sorted(Path(folder).glob("*.json"))
    if not files:
        raise CostError(f"no counts in {folder}; run the build first")
    found = []
    for path in files:
        data = read_json(path)
        missing = [key for key in ("step", "corner", "cell", "parts", "wall_seconds", "jobs", "untimed", "reused",
                                   "repeated")
                   + MEASURES if key not in data]
        if missing:
            raise CostError(f"{path}: no {', '.join(missing)}; the build predates the cost account")
        if data["untimed"]:
            raise CostError(f"{path}: {data['untimed']} runs have no analysis or processor time")
        if data["repeated"]:
            raise CostError(f"{path}: {data['repeated']} runs ran more analyses than their decks ask for")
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
    """The figures of each (corner, step, part) with the units of the built cells that made them,
    as they are (units) and times their transistors (weighted)."""
    found = {}
    for (corner, step, cell), row in rows.items():
        if step == FIXED_STEP:
            continue
        if cell not in units:
            raise CostError(f"{cell}: counted at {corner} but not a cell of the CI set")
        for part, figures in row["parts"].items():
            if part not in UNITS:
                raise CostError(f"{step} at {corner}: part {part!r} has no unit")
            entry = found.setdefault((corner, step, part),
                                     {m: 0.0 for m in MEASURES} | {"units": 0, "weighted": 0})
            for measure in MEASURES:
                entry[measure] += float(figures[measure])
            count = unit_count(units[cell], UNITS[part])
            entry["units"] += count
            entry["weighted"] += count * units[cell]["devices"]
    for key, entry in found.items():
        if entry["units"] <= 0:
            raise CostError(f"{' '.join(key)}: the built cells have no {UNITS[key[2]]}")
    return found


def unit_count(units, unit):
    """The count of UNIT in a cell's UNITS; a cell is one unit of itself."""
    return 1 if unit == "cells" else units[unit]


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
        total = {measure: 0.0 for measure in MEASURES} | {"overhead": 0.0, "steps": {}, "parts": {}}
        for (where, step, part), entry in costs.items():
            if where != corner:
                continue
            unit = UNITS[part]
            count = sum(unit_count(u, unit) for u in units.values())
            weighted = sum(unit_count(u, unit) * u["devices"] for u in units.values())
            share = {m: entry[m] / entry["weighted"] * weighted if m in TIMES else entry[m] / entry["units"] * count
                     for m in MEASURES}
            steps = total["steps"].setdefault(step, {m: 0.0 for m in MEASURES})
            for measure in MEASURES:
                total[measure] += share[measure]
                steps[measure] += share[measure]
            total["parts"][(step, part)] = share["core_seconds"]
        for (where, step, cell), row in rows.items():
            if where == corner and step == FIXED_STEP:
                steps = total["steps"].setdefault(step, {m: 0.0 for m in MEASURES})
                for measure in MEASURES:
                    total[measure] += row[measure]
                    steps[measure] += row[measure]
                total["parts"][(step, "all")] = total["parts"].get((step, "all"), 0.0) + row["core_seconds"]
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
    """Sign-off's seconds for CELLS: the wall seconds of each configuration, which make writes
    to build/signoff.NAME.seconds, with its fault entries as measured in its report and the rest
    in proportion to the cells, from BUILT_CELLS. Its checks' own seconds may overlap, so their
    sum is not the configuration's time."""
    folder = records.BUILD if folder is None else Path(folder)
    found = {}
    for name in SIGNOFF:
        path = folder / "signoff" / name / "report.json"
        checks = read_json(path).get("checks")
        if not isinstance(checks, dict) or "faults" not in checks:
            raise CostError(f"{path}: no checks with their faults")
        try:
            faults = float(checks["faults"]["seconds"])
        except (KeyError, TypeError, ValueError) as error:
            raise CostError(f"{path}: the faults without their seconds ({error})") from error
        wall_path = folder / f"signoff.{name}.seconds"
        if not wall_path.is_file():
            raise CostError(f"no {wall_path}; make signoff-run writes it")
        try:
            wall = float(int(wall_path.read_text().strip()))
        except ValueError as error:
            raise CostError(f"{wall_path}: {error}") from error
        if faults > wall:
            raise CostError(f"{path}: faults of {faults:.0f} s in a run of {wall:.0f} s")
        others = wall - faults
        found[name] = {"wall": wall, "faults": faults, "checks": others,
                       "projected": faults + others * cells / built_cells}
    return found


def run_seconds(path=None, now=None):
    """Seconds since make test began, from the epoch second that it writes to build/test.start."""
    path = records.BUILD / "test.start" if path is None else Path(path)
    if not path.is_file():
        raise CostError(f"no {path}; make test writes it")
    try:
        start = int(path.read_text().strip())
    except ValueError as error:
        raise CostError(f"{path}: {error}") from error
    elapsed = (time.time() if now is None else now) - start
    if elapsed < 0:
        raise CostError(f"{path}: the run starts in the future")
    return elapsed


def other_seconds(elapsed, tests, rows, signoff):
    """The run's seconds outside the tests, the steps that ran ngspice and sign-off: the other
    steps of the build, the own gates and the peer parser. Parts that add up to more than the
    run took fail, since their figures come from another run."""
    parts = tests + sum(row["wall_seconds"] for row in rows.values()) + sum(
        entry["wall"] for entry in signoff.values())
    if parts > elapsed:
        raise CostError(f"the tests, steps and sign-off took {parts:.0f} s, more than the {elapsed:.0f} s of the run")
    return elapsed - parts


def _figure(value):
    return f"{value:.1f}" if value < 1000 else f"{value:.0f}"


def render(rows, units, built, tests, signoff, elapsed, corners_expected=CI_CORNERS):
    """The account as text, the projection by corner, and the projected minutes of the whole run."""
    lines = [f"soleak cost on commit {commit()}", ""]
    lines.append("Measured by corner, step and cell. Core-seconds are the processor time of the ngspice processes,")
    lines.append("analysis-seconds ngspice's own analysis time, both of reused runs as first run. Wall seconds run")
    lines.append("from the making of a step's runner to its record, with the jobs given.")
    lines.append(f"{'corner':<18}{'step':<13}{'cell':<18}{'decks':>7}{'transients':>12}{'instance-us':>13}"
                 f"{'core-s':>9}{'analysis-s':>12}{'wall-s':>9}{'jobs':>6}")
    totals = {measure: 0.0 for measure in MEASURES}
    for (corner, step, cell), row in sorted(rows.items()):
        lines.append(f"{corner:<18}{step:<13}{cell:<18}{row['decks']:>7.0f}{row['transients']:>12.0f}"
                     f"{row['instance_us']:>13.3f}{_figure(row['core_seconds']):>9}"
                     f"{_figure(row['analysis_seconds']):>12}{_figure(row['wall_seconds']):>9}{row['jobs']:>6}")
        for measure in MEASURES:
            totals[measure] += row[measure]
    lines.append(f"{'all':<49}{totals['decks']:>7.0f}{totals['transients']:>12.0f}{totals['instance_us']:>13.3f}"
                 f"{_figure(totals['core_seconds']):>9}{_figure(totals['analysis_seconds']):>12}")
    lines += ["", "Measured by part of each step, with its core-seconds a unit and a unit times a transistor"]
    lines.append(f"{'corner':<18}{'step':<13}{'part':<20}{'decks':>7}{'instance-us':>13}{'core-s':>9}"
                 f"{'a unit':>9}{'a unit-tr':>11}  unit")
    costs = unit_costs(rows, units)
    for (corner, step, part), entry in sorted(costs.items()):
        lines.append(f"{corner:<18}{step:<13}{part:<20}{entry['decks']:>7.0f}{entry['instance_us']:>13.3f}"
                     f"{_figure(entry['core_seconds']):>9}{entry['core_seconds'] / entry['units']:>9.2f}"
                     f"{entry['core_seconds'] / entry['weighted']:>11.4f}  {UNITS[part]} ({entry['units']:g})")
    lines += ["", "Units of the CI set, from the kit's anchor library and SPICE file"]
    names = UNIT_NAMES + ("devices",)
    lines.append(f"{'cell':<18}" + "".join(f"{name:>12}" for name in names) + "  built")
    for name, unit in units.items():
        lines.append(f"{name:<18}" + "".join(f"{unit[u]:>12}" for u in names)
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
    lines += ["", f"Projected core-seconds of the CI set by part, over the {len(projected)} corners"]
    lines.append(f"{'step':<13}{'part':<20}{'core-s':>9}{'min on ' + str(CI_CORES) + ' cores':>16}")
    parts = {}
    for total in projected.values():
        for key, seconds in total["parts"].items():
            parts[key] = parts.get(key, 0.0) + seconds
    for (step, part), seconds in sorted(parts.items(), key=lambda item: (-item[1], item[0])):
        lines.append(f"{step:<13}{part:<20}{_figure(seconds):>9}{seconds / CI_CORES / 60:>16.1f}")
    lines += ["", "Projected counts of the CI set by category of budget.toml"]
    lines.append(f"{'corner':<18}{'category':<10}{'transients':>12}{'instance-us':>13}")
    for corner, total in projected.items():
        for name, entry in sorted(total["categories"].items()):
            lines.append(f"{corner:<18}{name:<10}{entry['transients']:>12.0f}{entry['instance_us']:>13.2f}")
    other = other_seconds(elapsed, tests, rows, signoff)
    grown = len(units) / len(built)
    signoff_total = sum(entry["projected"] for entry in signoff.values())
    whole = build_seconds + signoff_total + tests + other * grown
    lines.append("")
    lines.append(f"This run took {elapsed / 60:.1f} min from the start of make test to the account, with "
                 f"{len(built)} built cells.")
    for name, entry in signoff.items():
        lines.append(f"Sign-off {name}: {entry['wall']:.0f} s, of which faults {entry['faults']:.0f} s as measured "
                     f"and the rest {entry['checks']:.0f} s, {entry['projected']:.0f} s projected.")
    lines.append(f"Tests: {tests:.0f} s as measured. Other work of the run: {other:.0f} s, "
                 f"{other * grown:.0f} s projected.")
    lines.append(f"Projected for the CI set: build {build_seconds / 60:.1f} min, sign-off {signoff_total / 60:.1f} min, "
                 f"tests {tests / 60:.1f} min, other {other * grown / 60:.1f} min, in all {whole / 60:.1f} min "
                 f"after the install.")
    lines += ["", "The projection takes each part's core-seconds a unit times a transistor from the built cells",
              "at the same corner, and its counts a unit. It divides the core-seconds between the cores with no",
              "idle core and adds each step's overhead a cell. Sign-off's checks other than its faults and the",
              "other work of the run grow with the cells."]
    return "\n".join(lines) + "\n", projected, whole


def make(output=None):
    """The cost account of the build, printed, and written to OUTPUT where one is given."""
    rows = account(read_counts())
    units = ci_units()
    built = sorted({cell for _, step, cell in rows if step != FIXED_STEP})
    signoff = signoff_seconds(len(built), len(units))
    text, _, _ = render(rows, units, built, tests_seconds(), signoff, run_seconds())
    if output is not None:
        Path(output).parent.mkdir(parents=True, exist_ok=True)
        Path(output).write_text(text)
    return text.rstrip("\n")
