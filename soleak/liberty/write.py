"""Printing the model as Liberty text, and writing it only when it reads back unchanged."""

import os
import re
import stat
import tempfile
from pathlib import Path

from soleak.liberty.model import (
    ROOT, Attribute, ComplexAttribute, Group, LibertyError, differences, join, segments,
)
from soleak.liberty.model import NOTICE, excerpt, holds_notice
from soleak.liberty.parse import parse_file
from soleak.liberty.references import POWER_PINS, unknown_references

INDENT = "  "
PLACE = re.compile(r":(\d+):(\d+): ")


class WriteError(LibertyError):
    pass


def format_library(group):
    """Liberty text of GROUP in the kit's layout: its notice, then the group with a two-space
    indent and one table row a line."""
    return _format(group)[0]


def _format(group):
    """The text of GROUP and the path of the statement printed on each of its lines."""
    if not isinstance(group, Group):
        raise WriteError(f"cannot format {group!r}: a library is a group")
    lines = []
    if group.notice:
        lines = "\n".join(group.notice).split("\n") + [""]
    paths = [NOTICE] * len(lines)
    _group(group, 0, lines, paths, ROOT)
    lines.append("")
    return "\n".join(lines), paths


def _group(group, depth, lines, paths, path):
    pad = INDENT * depth
    lines.append(f"{pad}{group.type} ({', '.join(group.names)}) {{")
    paths.append(path)
    for segment, statement in zip(segments(group.statements), group.statements):
        inner = segment if path == ROOT else join(path, segment)
        if isinstance(statement, Group):
            _group(statement, depth + 1, lines, paths, inner)
            continue
        start = len(lines)
        if isinstance(statement, Attribute):
            lines.append(f"{pad}{INDENT}{statement.name} : {statement.text};")
        elif isinstance(statement, ComplexAttribute):
            _complex(statement, depth + 1, lines)
        else:
            raise WriteError(f"{group.label()}: cannot format {statement!r}")
        paths.extend([inner] * (len(lines) - start))
    lines.append(f"{pad}}}")
    paths.append(path)


def _complex(attribute, depth, lines):
    pad = INDENT * depth
    if attribute.name == "values" and attribute.texts:
        lines.append(f"{pad}{attribute.name} ( \\")
        last = len(attribute.texts) - 1
        for position, text in enumerate(attribute.texts):
            end = " \\" if position == last else ", \\"
            lines.append(f"{pad}{INDENT}{text}{end}")
        lines.append(f"{pad});")
        return
    lines.append(f"{pad}{attribute.name} ({', '.join(attribute.texts)});")


def undeclared(source, library, edits):
    """Differences between SOURCE and LIBRARY that no edit declares."""
    return [d for d in differences(source, library) if not any(e.covers(d.path) for e in edits)]


def write_library(group, path, source=None, edits=(), other_sources=(), warnings=None):
    """Write GROUP to PATH when its text reads back to the same tree.

    With SOURCE, the model GROUP was made from, every difference between the
    two must lie under the path of one of EDITS, and GROUP must hold the
    notice of SOURCE and of each of OTHER_SOURCES, the other libraries that
    GROUP takes statements from, as the later inputs of a merge, each notice
    as a row of its comments in their order. A name
    that is no pin or pg_pin of its cell is refused, unless one of these
    sources holds it at the same place. Such a name is written as read, and
    WARNINGS, a list, takes one line naming it; without WARNINGS it refuses
    the write, so that no caller drops the warning. On any refusal nothing is
    written and an existing file at PATH is left as it was.
    """
    path = Path(path)
    edits = list(edits)
    sources = [] if source is None else [source, *other_sources]
    for library in sources:
        if not holds_notice(group.notice, library.notice):
            lost = [comment for comment in library.notice if comment not in group.notice]
            where = f"its comment {excerpt(lost[0])} is missing" if lost else "its comments are not in a row"
            raise WriteError(f"{path}: not written, the notice of {_name(library)} is not kept, {where}")
    if source is not None:
        extra = undeclared(source, group, edits)
        if extra:
            raise WriteError(f"{path}: not written, {len(extra)} undeclared differences from the source, "
                             f"the first at {extra[0]}")
    held = _held_references(group, sources, path)
    if held and warnings is None:
        raise WriteError(f"{path}: not written, {held[0]}, and this write takes no warnings")
    text, lines = _format(group)
    folder = path.parent
    if not folder.is_dir():
        raise WriteError(f"{path}: not written, no folder {folder}")
    # os.replace would put the file in place of a device or pipe, and fails on a folder
    try:
        mode = os.stat(path).st_mode
    except FileNotFoundError:
        mode = None
    except OSError as error:
        raise WriteError(f"{path}: not written, {error.strerror or error}") from None
    if mode is not None and stat.S_ISDIR(mode):
        raise WriteError(f"{path}: not written, it is a folder")
    if mode is not None and not stat.S_ISREG(mode):
        raise WriteError(f"{path}: not written, it is no regular file")
    try:
        handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=folder)
    except OSError as error:
        raise WriteError(f"{path}: not written, {error.strerror or error}") from None
    try:
        # bytes that are not UTF-8 were read as surrogates and go back as the same bytes
        with os.fdopen(handle, "w", encoding="utf-8", errors="surrogateescape") as stream:
            stream.write(text)
        # mkstemp creates the file readable by its owner only
        os.chmod(temporary, 0o644)
        try:
            printed = parse_file(temporary)
        except LibertyError as error:
            raise WriteError(f"{path}: not written, the printed text does not parse{_statement(error, lines)}: "
                             f"{str(error).split(': ', 1)[-1]}") from None
        changed = differences(group, printed)
        if changed:
            raise WriteError(f"{path}: not written, printing changes {len(changed)} statements, "
                             f"the first at {changed[0]}")
        os.replace(temporary, path)
        if warnings is not None:
            warnings.extend(f"{message}, and {path} keeps it as read" for message in held)
    except OSError as error:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise WriteError(f"{path}: not written, {error.strerror or error}") from None
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
    return path


def _name(library):
    return library.source or f"library {library.name}"


def _held_references(group, sources, path):
    """A message for each name in GROUP that is no pin or pg_pin of its cell and that one of SOURCES
    holds at the same place; a name that no source holds refuses the write."""
    unknown = unknown_references(group)
    if not unknown:
        return []
    cells = {where.split("/")[0] for where, _, _ in unknown}
    holders = {}
    for library in sources:
        for reference in unknown_references(library, cells):
            holders.setdefault(reference, library)
    found = []
    for reference in unknown:
        where, attribute, name = reference
        kind = "pg_pin" if attribute in POWER_PINS else "pin, bus or state variable"
        cell = group.find(where.split("/")[0]).name
        library = holders.get(reference)
        if library is None:
            raise WriteError(f"{path}: not written, {where}: {attribute} names {name}, which is no {kind} of "
                             f"its cell")
        found.append(f"{_name(library)}: {where}: {attribute} names {name}, which is no {kind} of cell {cell}; "
                     f"the source holds it")
    return found


def _statement(error, lines):
    """Where the printed line of a parse ERROR comes from in the model."""
    place = PLACE.search(str(error))
    if not place:
        return ""
    line = int(place.group(1))
    if 1 <= line <= len(lines):
        return f" at line {line}, printed from {lines[line - 1]}"
    return f" at line {line}"
