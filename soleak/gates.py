"""The own gates over a build: fixed samples, solver checks, sizes, the budget and the pending list."""

import tomllib
from pathlib import Path

from soleak import SoleakError
from soleak.corners import anchor_corner, load_corner
from soleak.steps import BUILD, SIZE_LIMIT, lib_path, omitted_path, read_json, refinement_misses

SIGNOFF_ACCURACY = {"arcs", "reference"}
OWN_ACCURACY = {"sample", "solver", "capacitance", "leakage", "paths", "median"}
CATEGORIES = {"anchor": "anchor", "scale": "scaled", "devices": "checks", "capacitance": "checks"}
MEASURES = ("transients", "instance_us")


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


def accuracy_rows(rows):
    """Keys that name an accuracy check, which may never stand on the list."""
    found = []
    for key in rows:
        parts = key.split(":")
        if len(parts) >= 2 and (
            (parts[0] in ("anchor", "scaled") and parts[1] in SIGNOFF_ACCURACY)
            or (parts[0] == "soleak" and parts[1] in OWN_ACCURACY)
        ):
            found.append(key)
    return found


def config_name(corner):
    return "anchor" if corner.name == anchor_corner().name else "scaled"


def category(step, corner):
    if step == "sample":
        return "checks" if corner == anchor_corner().name else "scaled"
    if step not in CATEGORIES:
        raise GateError(f"transients of an unknown step {step}")
    return CATEGORIES[step]


def budget(path="budget.toml", counts=BUILD / "counts"):
    """Transients and instance-microseconds by category against the budget, as
    {(measure, category): (used, limit)}; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise GateError(f"no budget file {path}")
    try:
        limits = tomllib.loads(path.read_text())
        limits = {(measure, name): float(limits[measure][name])
                  for measure in MEASURES for name in limits[measure]}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise GateError(f"{path}: {error}") from error
    used = {key: 0.0 for key in limits}
    files = sorted(Path(counts).glob("*.json"))
    if not files:
        raise GateError(f"no transient counts in {counts}")
    for file in files:
        data = read_json(file)
        name = category(data["step"], data["corner"])
        for measure in MEASURES:
            if (measure, name) not in used:
                raise GateError(f"{path}: no {measure} budget for {name}")
            if measure not in data:
                raise GateError(f"{file}: no {measure}")
            used[(measure, name)] += float(data[measure])
    return {key: (used[key], limits[key]) for key in limits}


def check(corners, cells, pending):
    """Lines of the report and the failures among them."""
    rows = read_pending(pending)
    lines, failures = [], []

    def verdict(ok, text):
        lines.append(f"{'PASS' if ok else 'FAIL'}  {text}")
        if not ok:
            failures.append(text)

    for key in accuracy_rows(rows):
        verdict(False, f"pending row {key} names an accuracy check")
    for corner_name in corners:
        corner = load_corner(corner_name)
        for cell in cells:
            sample = read_json(BUILD / "samples" / corner.name / f"{cell}.json")
            misses = [row["error_pct"] for row in sample["misses"]]
            for points in refinement_misses(cell).values():
                misses += [100 * (p["interpolated"] - p["simulated"]) / p["simulated"] for p in points.values()]
            if not sample["capacitance"]["pass"]:
                misses.append(sample["capacitance"]["error_pct"])
            key = f"{config_name(corner)}:liberty:{cell}/{corner.name}/present"
            worst = sample["worst"]
            summary = f"{cell} at {corner.name}: worst sample error {worst['error_pct']:+.2f}% ({worst['table']}, {worst['point']})"
            if misses:
                measured = f"{max(misses, key=abs):+.1f}%"
                verdict(key in rows and measured in rows[key],
                        f"{summary}, {len(misses)} misses, left out and listed as {key} with its error {measured}")
                verdict(omitted_path(corner, cell).is_file() and not lib_path(corner, cell).is_file(),
                        f"{cell} at {corner.name} is left out of the written library")
            else:
                verdict(key not in rows, f"{summary}" + (f"; stale row {key}" if key in rows else ""))
                path = lib_path(corner, cell)
                size = path.stat().st_size if path.is_file() else None
                verdict(size is not None and size < SIZE_LIMIT,
                        f"{path} is {size} bytes (under {SIZE_LIMIT})" if size is not None else f"{path} is missing")
            devices = read_json(BUILD / "devices" / corner.name / f"{cell}.json")
            if not devices["checks"]:
                verdict(False, f"{cell} at {corner.name}: no solver check ran")
            for name, device in sorted(devices["checks"].items()):
                for figure in ("t50", "transition"):
                    check = device["checks"][figure]
                    error = check["error"]
                    verdict(check["pass"] and abs(error) <= check["bound"],
                            f"solver {figure} {cell} {name} at {corner.name}: {error * 1e12:+.2f} ps against ngspice "
                            f"(bound {check['bound'] * 1e12:.2f} ps)")
    for (measure, name), (used, limit) in budget().items():
        verdict(used <= limit, f"budget {name}: {used:.6g} {measure.replace('_', '-')} of {limit:g}")
    return lines, failures


def main(corners, cells, pending):
    lines, failures = check(corners, cells, pending)
    print("\n".join(lines))
    if failures:
        raise GateError(f"{len(failures)} gates failed")
    return "all own gates pass"
