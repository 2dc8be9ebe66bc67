"""The build folder: the path of every step's record, JSON reading and writing, the skeleton that
every step reads, and the commit of the source."""

import json
import subprocess
from pathlib import Path

from soleak import SoleakError
from soleak.corners import anchor_corner
from soleak.liberty.header import Header
from soleak.liberty.parse import parse_file

# paths are made from BUILD when they are asked for, so that a changed BUILD reaches every step
BUILD = Path("build")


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


def commit():
    """The source's commit, marked where the work tree differs from it."""
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def netlist_path(cell):
    return BUILD / "netlists" / f"{cell}.sp"


def skeleton_path(cell):
    return BUILD / "skeleton" / f"{cell}.lib"


def kit_findings_path():
    return BUILD / "reports" / "kit_findings.txt"


def devices_folder():
    return BUILD / "devices"


def devices_path(corner, cell):
    return BUILD / "devices" / corner.name / f"{cell}.json"


def flavours_path(corner):
    return BUILD / "devices" / corner.name / "flavours.json"


def anchor_path(cell):
    return BUILD / "anchor" / f"{cell}.json"


def scaled_path(corner, cell):
    return BUILD / "scaled" / corner.name / f"{cell}.json"


def tables_path(corner, cell):
    """The tables of CELL at CORNER: the anchor's or the scale step's."""
    if corner.name == anchor_corner().name:
        return anchor_path(cell)
    return scaled_path(corner, cell)


def sample_path(corner, cell):
    return BUILD / "samples" / corner.name / f"{cell}.json"


def lib_path(corner, cell):
    return BUILD / "lib" / corner.name / f"{cell}.lib"


def omitted_path(corner, cell):
    return BUILD / "lib" / corner.name / f"{cell}.omitted"


def reports_folder():
    return BUILD / "reports"


# the budget's category of each step's counts; the fixed sample is a check at the anchor and
# part of the scaled work at a target
CATEGORIES = {"anchor": "anchor", "scale": "scaled", "solver": "checks", "devices": "checks", "flavours": "checks",
              "capacitance": "checks"}


def category(step, corner):
    """The budget category of STEP's counts at the corner named CORNER."""
    if step == "sample":
        return "checks" if corner == anchor_corner().name else "scaled"
    if step not in CATEGORIES:
        raise StepError(f"counts of an unknown step {step}")
    return CATEGORIES[step]


def counts_path(step, corner, cell):
    return BUILD / "counts" / f"{step}.{corner.name}.{cell}.json"


def runs_folder(step, corner, cell):
    return BUILD / "runs" / corner.name / cell / step


def load_skeleton(cell):
    library = parse_file(skeleton_path(cell))
    return library, library.cell(cell), Header.read(library)


def picosecond(cell):
    """One picosecond in the time unit of CELL's skeleton, the unit of every table."""
    return 1e-12 / load_skeleton(cell)[2].time_unit
