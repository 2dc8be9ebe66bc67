"""Lookup tables: reading index_1, index_2 and values, building table groups, and factor tables."""

import math
import tomllib
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from soleak.liberty.header import TEMPLATE_TYPES
from soleak.liberty.model import ComplexAttribute, Group, LibertyError, ROOT, number_text, round5

DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
INDICES = ("index_1", "index_2", "index_3")


@dataclass
class Table:
    """A table in library units; values has one row per index_1 entry and one column per index_2 entry."""

    template: str
    index_1: np.ndarray
    index_2: np.ndarray | None
    values: np.ndarray


def _numbers(group, name):
    attribute = group.attribute(name)
    if attribute is None:
        return None
    if not isinstance(attribute, ComplexAttribute):
        raise LibertyError(f"{group.label()}: {name} is not a complex attribute")
    return attribute


def table_templates(library):
    """The table templates of LIBRARY's header by name, in document order."""
    if not isinstance(library, Group) or library.type != ROOT:
        raise LibertyError(f"{library!r} is not a library group")
    found = {}
    for group in library.groups():
        if group.type not in TEMPLATE_TYPES:
            continue
        if group.name in found:
            where = f"library {library.name}" + (f" ({library.source})" if library.source else "")
            raise LibertyError(f"{where}: two templates called {group.name}")
        found[group.name] = group
    return found


def _indices(group, library):
    """The indices of GROUP by name, each its own or its template's, the names of those taken from the
    template, and where the indices it lacks could not be found."""
    own = {name: _numbers(group, name) for name in INDICES}
    if library is None:
        return own, [], None
    templates = library if isinstance(library, Mapping) else table_templates(library)
    template = templates.get(group.name)
    if template is None:
        return own, [], f"the library has no template {group.name}"
    indices = {}
    taken = []
    for name in INDICES:
        indices[name] = own[name]
        if own[name] is None and _numbers(template, name) is not None:
            indices[name] = _numbers(template, name)
            taken.append(name)
    return indices, taken, f"template {group.name} has none either"


def read_table(group, library=None):
    """The Table of a table group such as cell_rise; a scalar table has no indices.

    Given LIBRARY, the library that holds the group or its templates by name as
    table_templates gives them, an index that the group lacks is taken from
    its template, the lu_table_template or power_lut_template of the group's
    name, as Liberty reads it.
    """
    if not isinstance(group, Group):
        raise LibertyError(f"{group!r} is not a table group")
    where = group.label()
    indices, taken, missing = _indices(group, library)
    if indices["index_3"] is not None:
        raise LibertyError(f"{where}: three-dimensional tables are not read")
    index_1, index_2 = indices["index_1"], indices["index_2"]
    values = _numbers(group, "values")
    if values is None:
        raise LibertyError(f"{where}: no values")
    if index_2 is not None and index_1 is None:
        raise LibertyError(f"{where}: index_2 without index_1")

    def of_template(*names):
        names = [name for name in names if name in taken]
        return "".join(f" ({name} of template {group.name})" for name in names)

    first = None if index_1 is None else np.array(index_1.numbers)
    second = None if index_2 is None else np.array(index_2.numbers)
    rows = _rows(values)
    if first is None:
        if len(rows) != 1 or len(rows[0]) != 1:
            reason = f", and {missing}" if missing else ""
            raise LibertyError(f"{where}: a table without indices must hold one value{reason}")
        return Table(group.name, None, None, np.array(rows[0][0]))
    if second is None:
        if len(rows) != 1 or len(rows[0]) != len(first):
            raise LibertyError(f"{where}: values must be one row of {len(first)} numbers{of_template('index_1')}")
        return Table(group.name, first, None, np.array(rows[0]))
    if len(rows) != len(first):
        raise LibertyError(f"{where}: {len(rows)} rows of values for {len(first)} index_1 entries"
                           f"{of_template('index_1')}")
    for position, row in enumerate(rows):
        if len(row) != len(second):
            raise LibertyError(f"{where}: row {position + 1} holds {len(row)} values for "
                               f"{len(second)} index_2 entries{of_template('index_2')}")
    return Table(group.name, first, second, np.array(rows))


def _rows(values):
    """The numbers of values, one list a quoted row."""
    flat = values.numbers
    rows = []
    start = 0
    for value in values.values:
        count = len(value.split(","))
        rows.append(flat[start:start + count])
        start += count
    return rows


def _text(numbers):
    return '"' + ", ".join(number_text(x) for x in numbers) + '"'


def _rounded(name, numbers, where):
    array = np.asarray(numbers, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise LibertyError(f"{where}: {name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise LibertyError(f"{where}: {name} holds a non-finite number")
    return [round5(x) for x in array]


def index_attribute(name, numbers, where=""):
    rounded = _rounded(name, numbers, where or name)
    if any(b <= a for a, b in zip(rounded, rounded[1:])):
        raise LibertyError(f"{where or name}: {name} must rise strictly after rounding")
    return ComplexAttribute(name, [_text(rounded)], rounded)


def table_group(kind, template, index_1, index_2, values):
    """A table group (cell_rise and the like) with numbers rounded to five significant digits."""
    where = f"{kind} ({template})"
    statements = [index_attribute("index_1", index_1, where)]
    array = np.asarray(values, dtype=float)
    if index_2 is None:
        if array.shape != (len(index_1),):
            raise LibertyError(f"{where}: values of shape {array.shape} for {len(index_1)} index_1 entries")
        rows = [array]
    else:
        statements.append(index_attribute("index_2", index_2, where))
        if array.shape != (len(index_1), len(index_2)):
            raise LibertyError(f"{where}: values of shape {array.shape} for "
                               f"{len(index_1)} by {len(index_2)} indices")
        rows = list(array)
    texts = []
    numbers = []
    for row in rows:
        rounded = _rounded("values", row, where)
        texts.append(_text(rounded))
        numbers.extend(rounded)
    statements.append(ComplexAttribute("values", texts, numbers))
    return Group(kind, [template], statements)


@dataclass(frozen=True)
class Factors:
    """A factor table: one factor a point of index_1 (rows) by index_2 (columns), each finite and positive."""

    source: str
    index_1: tuple
    index_2: tuple
    values: np.ndarray


FACTOR_KEYS = ("index_1", "index_2", "values")


def _factor_number(x, where):
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise LibertyError(f"{where}: {x!r} is not a number")
    return float(x)


def _factor_index(data, name, where):
    found = data[name]
    if not isinstance(found, list) or not found:
        raise LibertyError(f"{where}: {name} must be a non-empty list of numbers")
    numbers = [_factor_number(x, f"{where}: {name} entry {i + 1}") for i, x in enumerate(found)]
    if not all(math.isfinite(x) for x in numbers):
        raise LibertyError(f"{where}: {name} holds a non-finite number")
    if any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise LibertyError(f"{where}: {name} must rise strictly")
    return tuple(numbers)


def factors_of(data, source):
    """The Factors of DATA, a table read from SOURCE with index_1, index_2 and values."""
    if not isinstance(data, dict):
        raise LibertyError(f"{source}: a factor table is a table of index_1, index_2 and values")
    unknown = sorted(set(data) - set(FACTOR_KEYS))
    if unknown:
        raise LibertyError(f"{source}: unknown keys {', '.join(unknown)}; a factor table holds "
                           f"{', '.join(FACTOR_KEYS)}")
    missing = [key for key in FACTOR_KEYS if key not in data]
    if missing:
        raise LibertyError(f"{source}: no {', '.join(missing)}")
    index_1 = _factor_index(data, "index_1", source)
    index_2 = _factor_index(data, "index_2", source)
    rows = data["values"]
    if not isinstance(rows, list) or len(rows) != len(index_1):
        count = len(rows) if isinstance(rows, list) else "no"
        raise LibertyError(f"{source}: values holds {count} rows for {len(index_1)} index_1 entries")
    values = []
    for i, row in enumerate(rows, start=1):
        if not isinstance(row, list) or len(row) != len(index_2):
            count = len(row) if isinstance(row, list) else "no list of"
            raise LibertyError(f"{source}: values row {i} holds {count} numbers for {len(index_2)} index_2 entries")
        for j, x in enumerate(row, start=1):
            number = _factor_number(x, f"{source}: values row {i}, column {j}")
            if not (math.isfinite(number) and number > 0):
                raise LibertyError(f"{source}: values row {i}, column {j}: factor {x!r} is not finite and positive")
            values.append(number)
    return Factors(str(source), index_1, index_2, np.array(values).reshape(len(index_1), len(index_2)))


def read_factors(path):
    """The factor table of the TOML file at PATH."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such factor table")
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise LibertyError(f"{path}: {error}") from None
    return factors_of(data, path)
