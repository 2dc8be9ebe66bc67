"""The own gates over a build: fixed samples, solver checks, the single-ratio tables against the
kit's, sizes, the budget and the pending list."""

import fnmatch
import re
import tomllib
from pathlib import Path

from soleak import SoleakError, kit, records
from soleak.characterise.capacitance import CAPACITANCES
from soleak.corners import CORNER_DIR, anchor_corner, load_corner
from soleak.devices import flavours
from soleak.devices.flavours import FLAVOUR_LOADS
from soleak.devices.solver import BOUND_RELATIVE, RC_LN2_SPREAD, agrees, judged, rc_ln2_verdict
from soleak.liberty.model import LibertyError
from soleak.liberty.parse import parse_file
from soleak.liberty.tables import DELAY_KINDS
from soleak.records import category, devices_path, flavours_path, lib_path, omitted_path, read_json
from soleak.steps.write import SIZE_LIMIT
from soleak.verdicts import (
    judged_capacitance, judged_refinement, judged_sample, kit_median, median_text, missed_errors, solver_verdicts,
)

CONFIGURATIONS = ("anchor", "scaled")
# sign-off's accuracy checks, which kind models can never hold pending
SIGNOFF_ACCURACY = ("arcs", "reference")
# the own accuracy gates, as a row's key names them
OWN_ACCURACY = ("sample", "unseen", "arcs", "reference", "median", "solver", "capacitance", "leakage", "pad_leakage",
                "paths")
TIMING = ("sample", "unseen", "arcs", "reference", "median")
# own rows: a part not built yet, or a weakness measured within its bounds
OWN_PREFIXES = ("unbuilt", "weakness")
UNBUILT_PARTS = ("cell", "corner", "constraints", "internal_power", "formats", "rswitch", "fault", "review",
                 "histograms") + OWN_ACCURACY
# the error histograms of each corner and reference, under the build folder once they are built
HISTOGRAMS = "reports/histograms.{corner}.{reference}.png"
REFERENCES = ("kit", "direct")
# the own gate that judges the single-ratio tables, which no written library carries
ALWAYS_ACCURACY = ("median",)
PAD_LIBRARY = "sg13g2_io"
LEAKAGE_DEFAULTS = ("default_cell_leakage_power", "default_leakage_power_density")
MEASURES = ("transients", "instance_us")
LOAD_POSITIONS = ("smallest", "middle", "largest")
KIT_CELL = re.compile(r"^\s*cell\s*\(\s*\"?([\w]+)\"?\s*\)", re.M)


class GateError(SoleakError):
    pass


def read_pending(path):
    """Rows of the pending list as {key: reason}; a row without a reason is an error."""
    path = Path(path)
    if not path.is_file():
        raise GateError(f"no pending list {path}")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split(None, 1)
        if len(fields) != 2 or ":" not in fields[0]:
            raise GateError(f"{path}:{number}: a row is a key and a reason: {line!r}")
        if fields[0] in rows:
            raise GateError(f"{path}:{number}: {fields[0]} stands twice")
        rows[fields[0]] = fields[1].strip()
    return rows


class Written:
    """What the written libraries carry: by (corner, cell), each written cell library; beside
    them whether the project has a design to time, the kit's cell and pad cell names, and the
    histogram files that the build has written, by (corner, reference)."""

    def __init__(self, libraries, designs=False, kit_cells=(), corners=(), pad_cells=(), histograms=None):
        self.libraries = dict(libraries)
        self.designs = designs
        self.pad_cells = set(pad_cells)
        self.kit_cells = set(kit_cells) | self.pad_cells | {cell for _, cell in self.libraries}
        self.corners = set(corners) | {corner for corner, _ in self.libraries}
        self.histograms = dict(histograms or {})

    @classmethod
    def read(cls, build=None, designs=Path("designs"), corner_dir=CORNER_DIR):
        """The cell libraries under BUILD/lib/CORNER/, whether the project has a design to time,
        the kit's cell names of sg13g2_stdcell and sg13g2_io, and the histograms under BUILD, by
        default the build folder.
        No library at all fails."""
        build = Path(records.BUILD if build is None else build)
        files = sorted((build / "lib").glob("*/*.lib"))
        if not files:
            raise GateError(f"no written cell library under {build / 'lib'}; the build has not written one")
        anchor = anchor_corner(corner_dir).name
        libraries = {}
        for path in files:
            corner, cell = path.parent.name, path.stem
            try:
                library = parse_file(path)
                # a cell library must hold the cell it is named for
                library.cell(cell)
            except LibertyError as error:
                raise GateError(f"{path}: {error}") from error
            libraries[(corner, cell)] = library
        text = kit.stdcell_liberty(anchor).read_text(errors="replace")
        pads = {name for path in kit.liberty_files(PAD_LIBRARY) for name in KIT_CELL.findall(
            path.read_text(errors="replace"))}
        corners = [path.stem for path in Path(corner_dir).glob("*.toml")]
        present = Path(designs).is_dir() and any(Path(designs).glob("*.v"))
        return cls(libraries, present, KIT_CELL.findall(text), corners, pads, histogram_files(build))

    def _chosen(self, tokens):
        cells = {t for t in tokens if t in self.kit_cells}
        corners = {t for t in tokens if t in self.corners}
        return [(corner, cell) for corner, cell in sorted(self.libraries)
                if (not cells or cell in cells) and (not corners or corner in corners)]

    def carries(self, gate, tokens):
        """Whether a written library carries what the own accuracy gate GATE judges, for the
        cells and corners that TOKENS name (all of them where none is named)."""
        chosen = self._chosen(tokens)
        # the solver is checked at every load of every table, at every corner
        if gate in TIMING or gate == "solver":
            return any(_tables(self.libraries[key].cell(key[1])) for key in chosen)
        if gate == "capacitance":
            return any(_capacitance(self.libraries[key].cell(key[1])) for key in chosen)
        if gate == "leakage":
            return any(_leakage(self.libraries[key], key[1]) for key in chosen)
        if gate == "pad_leakage":
            return any(_leakage(self.libraries[key], cell.name) for key in chosen
                       for cell in self.libraries[key].cells() if cell.name in self.pad_cells)
        if gate == "paths":
            return self.designs
        raise GateError(f"no rule for the accuracy gate {gate}")

    def histograms_of(self, tokens):
        """The histogram files written for the corners and references that TOKENS name (all
        where none is named)."""
        corners = {t for t in tokens if t in self.corners}
        references = {t for t in tokens if t in REFERENCES}
        return [path for (corner, reference), path in sorted(self.histograms.items())
                if (not corners or corner in corners) and (not references or reference in references)]


def histogram_files(build=None):
    """The histogram files under BUILD, by default the build folder, by (corner, reference)."""
    build = Path(records.BUILD if build is None else build)
    name = re.compile(re.escape(HISTOGRAMS).replace(re.escape("{corner}"), r"(?P<corner>[^./]+)").replace(
        re.escape("{reference}"), f"(?P<reference>{'|'.join(REFERENCES)})"))
    found = {}
    for path in sorted(build.glob(HISTOGRAMS.format(corner="*", reference="*"))):
        match = name.fullmatch(path.relative_to(build).as_posix())
        if match:
            found[(match["corner"], match["reference"])] = path
    return found


def _tables(cell):
    return any(group.type in DELAY_KINDS for pin in cell.pins() for timing in pin.timings()
               for group in timing.groups())


def _capacitance(cell):
    return any(pin.get(name) is not None for pin in cell.pins() for name in CAPACITANCES)


def _leakage(library, name):
    """Leakage of the cell, or a header default that gives every cell a leakage figure."""
    cell = library.cell(name)
    if cell.groups("leakage_power") or cell.get("cell_leakage_power") is not None:
        return True
    return any(library.get(default) is not None for default in LEAKAGE_DEFAULTS)


def signoff_name(field):
    """Whether FIELD, as a row key's NAME, names a sign-off configuration or its variant."""
    for name in CONFIGURATIONS:
        if fnmatch.fnmatchcase(name, field) or fnmatch.fnmatchcase(f"{name}-variant", field):
            return True
        if "*" not in field and field.startswith(f"{name}-"):
            return True
    return False


def accuracy_rows(rows, written):
    """Keys of rows that stand for an accuracy gate of what a written library carries, which
    may never stand on the list. A sign-off row under arcs or reference always does, and so
    does an own row naming the median gate, which judges the single-ratio tables that no
    library carries; another own row naming an accuracy gate does where WRITTEN carries what
    that gate judges."""
    found = []
    for key in rows:
        fields = key.split(":")
        if len(fields) < 2:
            raise GateError(f"pending row {key}: a key is NAME:CHECK or NAME:CHECK:ITEM")
        if signoff_name(fields[0]):
            if any(fnmatch.fnmatchcase(check, fields[1]) for check in SIGNOFF_ACCURACY):
                found.append(key)
            continue
        if fields[0] not in OWN_PREFIXES:
            raise GateError(f"pending row {key}: {fields[0]} is neither a sign-off configuration nor one of "
                            f"{', '.join(OWN_PREFIXES)}")
        if fields[0] == "unbuilt" and fields[1] not in UNBUILT_PARTS:
            raise GateError(f"pending row {key}: {fields[1]} is not a part that can stand unbuilt "
                            f"({', '.join(UNBUILT_PARTS)})")
        gates = [field for field in fields[1:] if field in OWN_ACCURACY]
        tokens = [token for field in fields[1:] for token in field.split("/")]
        if any(gate in ALWAYS_ACCURACY or written.carries(gate, tokens) for gate in gates):
            found.append(key)
    return found


def stale_rows(rows, written):
    """Rows of a part not built yet that the build has written, as (key, files): a histograms
    row once a histogram of a corner and reference that it names, or of any where it names
    none, is written."""
    found = []
    for key in rows:
        fields = key.split(":")
        if fields[:2] == ["unbuilt", "histograms"]:
            paths = written.histograms_of([token for field in fields[2:] for token in field.split("/")])
            if paths:
                found.append((key, paths))
    return found


def config_name(corner):
    return "anchor" if corner.name == anchor_corner().name else "scaled"


def budget(path="budget.toml", counts=None):
    """Transients and instance-microseconds of each category at each corner against the
    category's budget, which holds at every corner alone, as {(measure, category, corner):
    (used, limit)}, from the counts under COUNTS, by default those of the build folder; a
    missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise GateError(f"no budget file {path}")
    try:
        limits = tomllib.loads(path.read_text())
        limits = {(measure, name): float(limits[measure][name])
                  for measure in MEASURES for name in limits[measure]}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise GateError(f"{path}: {error}") from error
    counts = records.BUILD / "counts" if counts is None else counts
    files = sorted(Path(counts).glob("*.json"))
    if not files:
        raise GateError(f"no transient counts in {counts}")
    used = {}
    for file in files:
        data = read_json(file)
        try:
            name = category(data["step"], data["corner"])
        except records.StepError as error:
            raise GateError(f"{file}: {error}") from error
        for measure in MEASURES:
            if (measure, name) not in limits:
                raise GateError(f"{path}: no {measure} budget for {name}")
            if measure not in data:
                raise GateError(f"{file}: no {measure}")
            key = (measure, name, data["corner"])
            used[key] = used.get(key, 0.0) + float(data[measure])
    return {key: (used[key], limits[key[:2]]) for key in sorted(used)}


def contradiction(fields, figures):
    """The line of a record whose written FIELDS differ from what its FIGURES give."""
    return f"the record's {', '.join(fields)} {'differs' if len(fields) == 1 else 'differ'} from what its {figures} give"


def solver_line(figure, where, result):
    """One solver check of FIGURE at WHERE as (pass, text), judged from the record's solver and
    ngspice figures. A record whose written error, bound or verdict disagrees with them fails."""
    return solver_text(figure, where, *judged(result))


def solver_text(figure, where, again, disagree):
    """A judged solver check of FIGURE at WHERE as (pass, text)."""
    text = (f"solver {figure} {where}: {again['error'] * 1e12:+.2f} ps ({again['error_pct']:+.2f}%) "
            f"against ngspice (bound {again['bound'] * 1e12:.2f} ps)")
    if disagree:
        text += f"; {contradiction(disagree, 'solver and ngspice figures')}"
    return again["pass"] and not disagree, text


def rc_ln2_line(where, estimate, reference):
    """R_switch C ln 2 at WHERE against the ngspice t50 as (pass, text)."""
    return rc_ln2_verdict(estimate, reference), (
        f"R_switch C ln 2 {where}: {estimate * 1e12:.2f} ps against the ngspice t50 {reference * 1e12:.2f} ps "
        f"({100 * (estimate / reference - 1):+.2f}%, spread {100 * RC_LN2_SPREAD:g}%)")


def solver_lines(corner, cell):
    """Each solver check of the ratios of CELL's tables at a target CORNER as (pass, text,
    whether leaving the cell out excuses a miss), and the misses among them in percent, from the
    verdicts that the write step takes. Every ratio needs a check at the anchor and the target.
    A record that contradicts itself is excused by nothing."""
    anchor, entries = solver_verdicts(corner, cell)
    lines, misses = [], []
    for entry in entries:
        again, load = entry["verdict"], entry["load"]
        where = f"{cell} {entry['device']} {entry['pin']}/{entry['edge']} at {entry['corner']}"
        if again is None:
            lines.append((False, f"solver {cell} {entry['pin']}/{entry['edge']} at {entry['corner']}: no check at the "
                                 f"ratio's load {load:g} F", True))
            continue
        if not again["pass"]:
            misses.append(again["error_pct"])
        if entry["ratio"]:
            # two opposite misses within the bound could still move the ratio (design review D7)
            lines.append((again["pass"], f"solver {entry['figure']} ratio {where} over {anchor}, {load * 1e15:.4g} fF: "
                                         f"{again['solver']:.4f} against ngspice {again['ngspice']:.4f} "
                                         f"({again['error_pct']:+.2f}%, bound {100 * BOUND_RELATIVE:g}%)", True))
        else:
            ok, text = solver_text(entry["figure"], f"{where}, {load * 1e15:.4g} fF", again, entry["disagree"])
            lines.append((ok, text, not entry["disagree"]))
    return lines, misses


def device_lines(corner, cell):
    """Each solver check of the devices step, at the smallest, middle and largest load of every
    table of CELL at CORNER and both edges, as (pass, text). A file without checks fails."""
    path = devices_path(corner, cell)
    data = read_json(path)
    checks = data.get("checks")
    if not checks:
        return [(False, f"solver {cell} at {corner.name}: {path} holds no check")]
    lines = []
    covered = {}
    for check in checks:
        covered.setdefault((check["pin"], check["edge"]), set()).update(check["positions"])
    for key in data["devices"]:
        pin, edge = key.split("/")
        missing = [end for end in LOAD_POSITIONS if end not in covered.get((pin, edge), set())]
        if missing:
            lines.append((False, f"solver {cell} {pin}/{edge} at {corner.name}: no check at the "
                                 f"{', '.join(missing)} load of its tables"))
    for check in checks:
        where = (f"{cell} {check['device']} {check['pin']}/{check['edge']} at {corner.name}, "
                 f"{check['load'] * 1e15:.4g} fF ({', '.join(check['positions'])})")
        lines += [solver_line(figure, where, check[figure]) for figure in ("t50", "transition")]
        if "middle" in check["positions"]:
            lines.append(rc_ln2_line(where, check["rc_ln2"], check["t50"]["ngspice"]))
    return lines


def flavour_lines(corner):
    """The flavours' solver checks, R_switch C ln 2 and playbacks at CORNER as (pass, text)."""
    data = read_json(flavours_path(corner))
    found = {entry["model"] for entry in data.get("flavours", [])}
    lines = [(False, f"devices at {corner.name}: no figures of {model}")
             for model in flavours.FLAVOURS if model not in found]
    for entry in data.get("flavours", []):
        if not entry["checks"]:
            lines.append((False, f"solver {entry['model']} at {corner.name}: no check ran"))
        checked = {check["load"] for check in entry["checks"]}
        for load in FLAVOUR_LOADS:
            if entry["checks"] and load not in checked:
                lines.append((False, f"solver {entry['model']} at {corner.name}: no check at {load * 1e15:g} fF"))
        for check in entry["checks"]:
            where = f"{entry['model']} at {corner.name}, {check['load'] * 1e15:.4g} fF"
            lines.append(solver_line("t50", where, check["t50"]))
            # the R of the report, at the load where the gate-step charge matters least
            if check["load"] == max(FLAVOUR_LOADS):
                lines.append(rc_ln2_line(where, check["rc_ln2"], check["t50"]["ngspice"]))
        lines.append(playback_line(entry["model"], corner, entry["playback"]))
    return lines


def playback_line(model, corner, played):
    """The playback of MODEL's R and C at CORNER as (pass, text), judged from the model's and
    ngspice's t50. A record whose written error, bound or verdict disagrees with them fails."""
    error = flavours.playback_error(played.get("model"), played.get("ngspice"))
    ok = flavours.playback_verdict(error) == "pass"
    written = {"error_pct": 100 * error, "bound_pct": 100 * flavours.PLAYBACK_BOUND, "pass": ok}
    disagree = [name for name, value in written.items() if not agrees(played.get(name), value)]
    text = (f"R and C playback {model} at {corner.name}: {100 * error:+.2f}% against ngspice "
            f"(bound {100 * flavours.PLAYBACK_BOUND:g}%)")
    if disagree:
        text += f"; {contradiction(disagree, 'model and ngspice t50')}"
    return ok and not disagree, text


def median_line(corner, cells):
    """The single-ratio gate of a validation CORNER as (pass, text): the median of the absolute
    errors of the single-ratio tables of CELLS against the kit's tables, against KIT_MEDIAN_PCT.
    The median of the written tables stands beside it without a verdict, since sign-off's
    reference check judges the written library. A comparison that cannot be made fails."""
    try:
        found = kit_median(corner, cells)
    except SoleakError as error:
        return False, f"single-ratio tables against the kit's at {corner.name}: cannot be compared, {error}"
    return found["pass"], median_text(found)


def check(corners, cells, pending, written=None):
    """Lines of the report and the failures among them."""
    rows = read_pending(pending)
    written = written or Written.read()
    lines, failures = [], []

    def verdict(ok, text):
        lines.append(f"{'PASS' if ok else 'FAIL'}  {text}")
        if not ok:
            failures.append(text)

    for key in accuracy_rows(rows, written):
        verdict(False, f"pending row {key} stands for an accuracy gate of what a written library carries")
    for key, paths in stale_rows(rows, written):
        verdict(False, f"pending row {key} is stale: the build has written {', '.join(map(str, paths))}")
    for corner_name in corners:
        corner = load_corner(corner_name)
        for cell in cells:
            sample, sampled, disagree = judged_sample(corner, cell)
            if disagree:
                verdict(False, f"sample {cell} at {corner.name}: {contradiction(disagree, 'written and direct figures')}")
            refinement, disagree = judged_refinement(cell)
            if disagree:
                verdict(False, f"refinement {cell} at the anchor: {contradiction(disagree, 'simulated points')}")
            capacitance, disagree = judged_capacitance(sample["capacitance"])
            if disagree:
                verdict(False, f"capacitance {cell} at {corner.name}: "
                               f"{contradiction(disagree, 'written and direct figures')}")
            solver, missed = [], []
            if config_name(corner) == "scaled":
                solver, missed = solver_lines(corner, cell)
                if not solver:
                    solver = [(False, f"solver {cell} at {corner.name}: no check ran", True)]
            misses = missed_errors({"misses": sampled["misses"], "refinement": refinement, "solver": missed,
                                    "capacitance": capacitance})
            key = f"{config_name(corner)}:liberty:{cell}/{corner.name}/present"
            worst = sampled["worst"]
            summary = f"{cell} at {corner.name}: worst sample error {worst['error_pct']:+.2f}% ({worst['table']}, {worst['point']})"
            left_out = omitted_path(corner, cell).is_file() and not lib_path(corner, cell).is_file()
            if misses:
                measured = f"{max(misses, key=abs):+.1f}%"
                verdict(key in rows and measured in rows[key],
                        f"{summary}, {len(misses)} misses, left out and listed as {key} with its error {measured}")
                verdict(left_out, f"{cell} at {corner.name} is left out of the written library")
            else:
                verdict(key not in rows, f"{summary}" + (f"; stale row {key}" if key in rows else ""))
                path = lib_path(corner, cell)
                size = path.stat().st_size if path.is_file() else None
                verdict(size is not None and size < SIZE_LIMIT,
                        f"{path} is {size} bytes (under {SIZE_LIMIT})" if size is not None else f"{path} is missing")
            for ok, text, excused in solver:
                # a miss leaves the cell out, which the lines above judge
                verdict(ok or (excused and left_out and bool(misses)), text)
            # the solver at the tables' loads is an accuracy gate of its own
            for ok, text in device_lines(corner, cell):
                verdict(ok, text)
        for ok, text in flavour_lines(corner):
            verdict(ok, text)
        if corner.role == "validation":
            verdict(*median_line(corner, cells))
    for (measure, name, corner), (used, limit) in budget().items():
        verdict(used <= limit, f"budget {name} at {corner}: {used:.6g} {measure.replace('_', '-')} of {limit:g}")
    return lines, failures


def main(corners, cells, pending):
    lines, failures = check(corners, cells, pending)
    print("\n".join(lines))
    if failures:
        raise GateError(f"{len(failures)} gates failed")
    return "all own gates pass"
