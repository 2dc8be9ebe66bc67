"""The Liberty edit commands: each reads Liberty files, edits a copy and writes it only when every
difference from its source is declared."""

import os
import sys

from soleak.corners import corner_file, load_corner
from soleak.kit import SHIPPED_CORNERS
from soleak.liberty import operations as ops
from soleak.liberty.model import LibertyError, differences
from soleak.liberty.parse import parse_file
from soleak.liberty.tables import read_factors
from soleak.liberty.write import write_library

# cells named in full in the printed summary
SHOWN_CELLS = 6
TABLE_ATTRIBUTES = ("index_1", "index_2", "index_3", "values")


def changed_tables(source, library):
    """The paths of the tables of LIBRARY whose indices or values differ from those of SOURCE."""
    found = set()
    for difference in differences(source, library):
        parent, _, last = difference.path.rpartition("/")
        if difference.kind == "changed" and last.split("#")[0] in TABLE_ATTRIBUTES:
            found.add(parent)
    return sorted(found)


def summary(path, library, source):
    """One line naming the written file, its cells and the tables changed from SOURCE."""
    cells = [cell.name for cell in library.cells()]
    shown = ", ".join(cells[:SHOWN_CELLS])
    if len(cells) > SHOWN_CELLS:
        shown += f" and {len(cells) - SHOWN_CELLS} more"
    listed = f" ({shown})" if cells else ""
    changed = len(changed_tables(source, library))
    return printable(f"wrote {path}: {_count(len(cells), 'cell')}{listed}, {_count(changed, 'table')} changed")


def printable(text):
    """TEXT with each byte that is not UTF-8, which the reader keeps as a surrogate, shown as \\xNN,
    since standard output may refuse surrogates."""
    return text.encode("utf-8", errors="surrogateescape").decode("utf-8", errors="backslashreplace")


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def same_file(one, other):
    """Whether the paths ONE and OTHER lead to the same file: the same resolved path, or where both
    exist, the same device and inode, as a hard link gives."""
    if os.path.realpath(one) == os.path.realpath(other):
        return True
    try:
        return os.path.samefile(one, other)
    except OSError:
        return False


def separate(output, inputs):
    """Refuse an OUTPUT that is one of the files INPUTS, since writing it would destroy that input."""
    for path in inputs:
        if same_file(output, path):
            raise LibertyError(f"{output}: not written, it is the same file as the input {path}")


def write(library, output, source, edits, inputs, other_sources=()):
    """Write LIBRARY, made from the files INPUTS, to OUTPUT, and the line that says so; each name kept
    as the sources hold it is a warning on standard error."""
    separate(output, inputs)
    warnings = []
    write_library(library, output, source=source, edits=edits, other_sources=other_sources, warnings=warnings)
    for warning in warnings:
        print(f"warning: {warning}", file=sys.stderr)
    return summary(output, library, source)


def subset(input, output, cells):
    source = parse_file(input)
    library, edits = ops.subset(source, cells)
    return write(library, output, source, edits, [input])


def merge(inputs, output):
    """The cells of INPUTS, in the order given, in one library with the first input's header."""
    libraries = [parse_file(path) for path in inputs]
    library, edits = ops.merge(libraries)
    return write(library, output, libraries[0], edits, inputs, libraries[1:])


def library_name(library, corner):
    """LIBRARY's name with the corner that ends it replaced by CORNER's name, or followed by it.

    A name ends in a corner when it ends in a kit corner's name or in the name
    of the library's default operating conditions, after an underscore.
    """
    name = library.name
    known = set(SHIPPED_CORNERS)
    default = library.get("default_operating_conditions")
    if default:
        known.add(default)
    known = sorted(known, key=len, reverse=True)
    for old in known:
        if name.endswith(f"_{old}"):
            return name[:-len(old)] + corner.name
    if name in known:
        return corner.name
    return f"{name}_{corner.name}"


def rename_corner(input, output, corner, name=None):
    """INPUT at the conditions of the corner CORNER, a name or a path as load_corner takes it, named NAME
    or after the corner."""
    found = load_corner(corner)
    source = parse_file(input)
    library, edits = ops.rename_corner(source, found, name or library_name(source, found))
    return write(library, output, source, edits, [input, corner_file(corner)])


def scale(input, output, factor=None, factors=None, **choices):
    """The chosen tables of INPUT times FACTOR, or times the factor table in the file FACTORS."""
    if (factor is None) == (factors is None):
        raise LibertyError("scale: give a factor or a factor table, one of the two")
    by = read_factors(factors) if factors is not None else factor
    source = parse_file(input)
    library, edits = ops.scale(source, by, **choices)
    return write(library, output, source, edits, [input] + ([factors] if factors is not None else []))


def header(corner, output):
    """The corner's written header without a cell: the library of a corner whose cells are all left out."""
    from soleak.steps.write import header_only

    skeleton, library, edits = header_only(corner)
    return write(library, output, skeleton, edits, [skeleton.source, corner_file(corner)])
