"""Kit findings: the leakage convention of each shipped corner and the cells that take no part."""

import functools
from pathlib import Path

from soleak import kit
from soleak.liberty.leakage import TOLERANCE, NoConvention, leakage_convention
from soleak.liberty.parse import parse_file


def _convention(library):
    """The convention of LIBRARY, or the error that says why none fits; a garbled library stops."""
    try:
        return leakage_convention(library), None
    except NoConvention as error:
        return None, str(error)


@functools.cache
def _read(path):
    return _convention(parse_file(path))


def conventions(anchor_name, anchor_library):
    """The convention or the error of every shipped corner, by name; the anchor's library is given parsed."""
    found = {}
    names = list(kit.SHIPPED_CORNERS)
    if anchor_name not in names:
        names.insert(0, anchor_name)
    for name in names:
        if name == anchor_name:
            found[name] = _convention(anchor_library)
        else:
            found[name] = _read(str(kit.stdcell_liberty(name)))
    return found


def _cell_lines(found, field):
    """One line a corner of the cells in FIELD, or one line for every corner where all agree."""
    lists = {name: getattr(convention, field) for name, (convention, _) in found.items() if convention}
    if len(lists) == len(found) and len(set(lists.values())) == 1:
        lists = {"every corner": next(iter(lists.values()))}
    return [f"{name:<18}{' '.join(cells) if cells else 'none'}" for name, cells in lists.items()]


def text(anchor_name, found, folder):
    lines = [
        f"Kit findings of the sg13g2_stdcell Liberty in {folder}",
        "",
        "Leakage convention",
        f"cell_leakage_power is compared with the mean and with the maximum of the cell's leakage_power values, "
        f"within {TOLERANCE:g} relative. Only cells with two or more leakage_power groups take part. "
        f"The build follows the convention of the anchor corner, {anchor_name}.",
        "",
        f"{'corner':<18}{'convention':<12}{'compared':<10}{'without states':<16}"
        f"{'without cell_leakage_power':<28}farthest from it",
    ]
    errors = []
    for name, (convention, error) in found.items():
        if convention is None:
            errors.append(f"{name}: {error}")
            lines.append(f"{name:<18}none")
            continue
        # where both fit, each figure names its convention
        named = len(convention.largest) > 1
        farthest = ", ".join(f"{kind} {cell} {relative:+.2e}" if named else f"{cell} {relative:+.2e}"
                             for kind, (cell, relative) in convention.largest.items())
        lines.append(f"{name:<18}{'/'.join(convention.fits):<12}{convention.compared:<10}"
                     f"{len(convention.without_states):<16}{len(convention.without_total):<28}{farthest}")
    lines += errors
    lines += ["", "Cells with cell_leakage_power and fewer than two leakage_power groups"]
    lines += _cell_lines(found, "without_states")
    lines += ["", "Cells with leakage_power groups and no cell_leakage_power"]
    lines += _cell_lines(found, "without_total")
    return "\n".join(lines) + "\n"


def write(path, anchor_name, anchor_library):
    """Write the kit findings to PATH and return the anchor's convention; an anchor that follows none stops.
    A kit library that cannot be read stops before anything is written, and no earlier report stays."""
    path = Path(path)
    path.unlink(missing_ok=True)
    found = conventions(anchor_name, anchor_library)
    folder = Path(kit.stdcell_liberty(anchor_name)).parent
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text(anchor_name, found, folder))
    partial.replace(path)
    convention, error = found[anchor_name]
    if convention is None:
        raise NoConvention(f"the anchor corner's kit library follows no leakage convention, see {path}: {error}")
    return convention
