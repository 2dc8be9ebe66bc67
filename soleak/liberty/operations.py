"""Operations on a library. Each works on a copy and returns it with the edits it declares."""

import datetime
import math
import re
from fractions import Fraction

from soleak.liberty.header import TEMPLATE_TYPES
from soleak.liberty.model import (
    Attribute, ComplexAttribute, Edit, Group, LibertyError, ROOT, differences, digits_text, join, number_text,
    parse_number, round5, rounded, segments, unquote,
)
from soleak.liberty.model import NOTICE, holds_notice
from soleak.liberty.tables import INDICES, Factors, read_table, table_templates

TOKEN = re.compile(r"[A-Za-z0-9_.+\-]+")
PG_TYPES = {"VDD": "primary_power", "VSS": "primary_ground"}
DATE = re.compile(r"\d{4}-\d{2}-\d{2}")
# the size part of a template name, as 7x7 in TIMING_DELAY_7x7ds1
SIZE = re.compile(r"\d+(?:x\d+)+")
VARIABLE = re.compile(r"variable_\d+")
# header groups of supply levels, which only a library of several supplies holds
SUPPLY_LEVELS = ("input_voltage", "output_voltage")


def _library(library):
    if not isinstance(library, Group) or library.type != ROOT:
        raise LibertyError(f"{library!r} is not a library group")
    return library


def _token(text):
    """TEXT as a Liberty value: bare where it is one word, quoted otherwise."""
    text = str(text)
    if '"' in text or "\n" in text or not text:
        raise LibertyError(f"{text!r} cannot be written as a Liberty value")
    return text if TOKEN.fullmatch(text) else f'"{text}"'


def _value(value):
    """The text and the number of VALUE; numbers are rounded to five significant digits."""
    if isinstance(value, bool):
        return ("true" if value else "false"), None
    if isinstance(value, (int, float)):
        return number_text(value), round5(value)
    return str(value), None


def _child_path(prefix, parent, child):
    for segment, statement in zip(segments(parent.statements), parent.statements):
        if statement is child:
            return join(prefix, segment)
    raise LibertyError(f"{parent.label()}: {child!r} is not a statement of this group")


def _cell(library, name):
    cell = library.cell(name)
    return cell, _child_path("", library, cell)


def _insert_before_groups(group, statement, after=None):
    """Insert STATEMENT after the last statement named AFTER, else before the first child group."""
    if after is not None:
        last = [i for i, s in enumerate(group.statements) if getattr(s, "name", None) == after
                and not isinstance(s, Group)]
        if last:
            group.statements.insert(last[-1] + 1, statement)
            return statement
    first = next((i for i, s in enumerate(group.statements) if isinstance(s, Group)), len(group.statements))
    group.statements.insert(first, statement)
    return statement


def subset(library, cells):
    """The library with only the cells named in CELLS; every other statement is kept."""
    _library(library)
    wanted = [cells] if isinstance(cells, str) else list(cells)
    present = {cell.name for cell in library.cells()}
    unknown = [name for name in wanted if name not in present]
    if unknown:
        raise LibertyError(f"library {library.name}: no cell {', '.join(unknown)}")
    keep = set(wanted)
    statements = []
    edits = []
    for segment, statement in zip(segments(library.statements), library.statements):
        if isinstance(statement, Group) and statement.type == "cell" and statement.name not in keep:
            edits.append(Edit("remove", segment, "cell not in the subset"))
            continue
        statements.append(statement.clone())
    result = Group(library.type, library.names, statements, library.line, library.column, library.source,
                   library.notice)
    return result, edits


def _header(library):
    """The header of LIBRARY without its cells and its table templates."""
    statements = [s for s in library.statements
                  if not (isinstance(s, Group) and (s.type == "cell" or s.type in TEMPLATE_TYPES))]
    return Group(library.type, library.names, statements)


def _input(libraries, position):
    source = libraries[position].source
    return f"input {position + 1}" + (f" ({source})" if source else "")


def _where(library):
    return f"library {library.name}" + (f" ({library.source})" if library.source else "")


def _index(group, name):
    index = group.attribute(name)
    if index is not None and not isinstance(index, ComplexAttribute):
        raise LibertyError(f"{group.label()}: {name} is not a complex attribute")
    return index


def _sizes(group):
    """The number of points of each index of GROUP, None for an index it does not hold."""
    return [None if index is None else len(index.numbers) for index in (_index(group, name) for name in INDICES)]


def _tables(library):
    """(path, table) for every table of LIBRARY's cells that names a template."""
    for cell in library.cells():
        for _, statement, path in _descendants(cell, _child_path("", library, cell)):
            if (isinstance(statement, Group) and statement.names and statement.name != "scalar"
                    and any(isinstance(s, ComplexAttribute) and s.name == "values" for s in statement.statements)):
                yield path, statement


def _leans(table, template):
    """The indices that TABLE takes from TEMPLATE because it does not carry its own."""
    return [name for name in INDICES if _index(template, name) is not None and _index(table, name) is None]


def _kind(template):
    """TEMPLATE without its indices: its type, name and variables."""
    return Group(template.type, template.names,
                 [s for s in template.statements if getattr(s, "name", None) not in INDICES])


def _insert_after(library, statement, previous):
    """Insert STATEMENT after PREVIOUS, or after the last template, or before the first cell."""
    if previous is not None:
        index = next(i for i, s in enumerate(library.statements) if s is previous) + 1
    else:
        groups = [(i, s.type) for i, s in enumerate(library.statements) if isinstance(s, Group)]
        templates = [i for i, type in groups if type in TEMPLATE_TYPES]
        cells = [i for i, type in groups if type == "cell"]
        index = templates[-1] + 1 if templates else (cells[0] if cells else len(library.statements))
    library.statements.insert(index, statement)
    return statement


def merge(libraries):
    """One library holding the cells of all LIBRARIES, whose headers must be equal but for templates.

    A table template that the first input lacks is added beside the template
    before it in the input that holds it. Templates of one name must have the
    same type and variables. Where their index values differ, the first
    input's are kept, and only when every table of the inputs that uses the
    template carries its own indices.

    The notice of the first input comes first, and that of each later input
    follows, unless the notices before it already hold it.
    """
    libraries = [_library(library) for library in libraries]
    if not libraries:
        raise LibertyError("merge needs at least one library")
    header = _header(libraries[0])
    owner = {cell.name: 0 for cell in libraries[0].cells()}
    result = libraries[0].clone()
    last = max((i for i, s in enumerate(result.statements) if isinstance(s, Group) and s.type == "cell"),
               default=len(result.statements) - 1)
    added = []
    for position, library in enumerate(libraries[1:], start=1):
        changed = differences(header, _header(library))
        if changed:
            raise LibertyError(f"merge: the header of {_input(libraries, position)} differs from that of "
                               f"{_input(libraries, 0)} at {changed[0]}")
        for cell in library.cells():
            if cell.name in owner:
                raise LibertyError(f"merge: cell {cell.name} is in {_input(libraries, owner[cell.name])} "
                                   f"and in {_input(libraries, position)}")
            owner[cell.name] = position
            last += 1
            copy = cell.clone()
            result.statements.insert(last, copy)
            added.append((copy, _input(libraries, position)))
    edits = [Edit("add", _child_path("", result, copy), f"cell merged from {name}") for copy, name in added]
    return result, _merge_notices(libraries, result) + edits + _merge_templates(libraries, result)


def _merge_notices(libraries, result):
    """Add to RESULT the notice of each later input that it does not hold."""
    edits = []
    for position, library in enumerate(libraries[1:], start=1):
        if not holds_notice(result.notice, library.notice):
            result.notice += library.notice
            edits.append(Edit("add", NOTICE, f"notice of {_input(libraries, position)}"))
    return edits


def _merge_templates(libraries, result):
    """Add to RESULT the templates that only later inputs hold, and check those of one name."""
    templates = table_templates(result)
    owner = {name: 0 for name in templates}
    added = []
    kept = []
    for position, library in enumerate(libraries[1:], start=1):
        previous = None
        for name, template in table_templates(library).items():
            present = templates.get(name)
            if present is None:
                copy = _insert_after(result, template.clone(), previous)
                templates[name] = copy
                owner[name] = position
                added.append((copy, f"template of {_input(libraries, position)}, not in the inputs before it"))
            else:
                first = _input(libraries, owner[name])
                if differences(_kind(present), _kind(template)):
                    raise LibertyError(f"merge: template {name} of {_input(libraries, position)} differs from "
                                       f"that of {first} in its type or variables")
                if differences(present, template):
                    _refuse_leaning(libraries, name, present, first, _input(libraries, position))
                    kept.append((present, f"index values of {first} kept, {_input(libraries, position)} has "
                                          f"others and every table using {name} carries its own"))
            previous = templates[name]
    return [Edit(action, _child_path("", result, group), reason)
            for action, found in (("add", added), ("set", kept)) for group, reason in found]


def _refuse_leaning(libraries, name, template, first, other):
    for position, library in enumerate(libraries):
        for path, table in _tables(library):
            if table.name != name:
                continue
            leaning = _leans(table, template)
            if leaning:
                raise LibertyError(f"merge: template {name} has other index values in {other} than in {first}, "
                                   f"and {path} of {_input(libraries, position)} takes its "
                                   f"{' and '.join(leaning)} from the template")


def rename_corner(library, corner, name):
    """The library renamed to NAME with the conditions of CORNER (its name, vdd and temp).

    The default operating_conditions group takes the corner's name, voltage and
    temperature; default_operating_conditions, nom_voltage and nom_temperature
    follow. A voltage_map entry at the old supply moves to the new one.

    The operation is for core cell libraries of one supply. A library with
    input_voltage or output_voltage groups, as the kit's sg13g2_io, is refused,
    since the corner cannot tell which of its supplies each group follows.
    """
    _library(library)
    levels = [group for group in library.groups() if group.type in SUPPLY_LEVELS]
    if levels:
        raise LibertyError(f"{_where(library)}: {levels[0].label()} follows one of the library's supplies, and a "
                           f"corner of one supply cannot tell which; rename-corner is for core cell libraries")
    result = library.clone()
    edits = [Edit("set", ROOT, f"library named {name}")]
    result.names = [_token(name)]
    default = result.get("default_operating_conditions")
    if default is None:
        raise LibertyError(f"library {library.name}: no default_operating_conditions")
    conditions = result.group("operating_conditions", default)
    old_path = _child_path("", result, conditions)
    old_voltage = conditions.attribute("voltage")
    if old_voltage is None or old_voltage.number is None:
        raise LibertyError(f"library {library.name}: {old_path} has no voltage")
    old_voltage = old_voltage.number
    reason = f"corner {corner.name}: {corner.vdd:g} V, {corner.temp:g} C"
    conditions.names = [_token(corner.name)]
    for attribute, number in (("voltage", corner.vdd), ("temperature", corner.temp)):
        conditions.set(attribute, number_text(number), round5(number))
    edits.append(Edit("set", old_path, reason))
    new_path = _child_path("", result, conditions)
    if new_path != old_path:
        edits.append(Edit("set", new_path, reason))
    for attribute, text, number in (
        ("default_operating_conditions", _token(corner.name), None),
        ("nom_voltage", number_text(corner.vdd), round5(corner.vdd)),
        ("nom_temperature", number_text(corner.temp), round5(corner.temp)),
    ):
        result.set(attribute, text, number)
        edits.append(Edit("set", attribute, reason))
    for entry in result.attributes("voltage_map"):
        values = entry.values if isinstance(entry, ComplexAttribute) else []
        voltage = parse_number(values[1].strip()) if len(values) == 2 else None
        if voltage is not None and voltage != 0 and voltage == old_voltage:
            path = _child_path("", result, entry)
            entry.texts = [entry.texts[0], number_text(corner.vdd)]
            edits.append(Edit("set", path, reason))
    return result, edits


def _descendants(group, prefix):
    """(parent, statement, path) for every statement below GROUP, parents before children."""
    for segment, statement in zip(segments(group.statements), group.statements):
        path = join(prefix, segment)
        yield group, statement, path
        if isinstance(statement, Group):
            yield from _descendants(statement, path)


def remove_groups(library, cell, predicate, reason):
    """Remove every group below CELL for which PREDICATE(group) is true."""
    _library(library)
    result = library.clone()
    target, prefix = _cell(result, cell)
    found = []
    skip = set()
    for parent, statement, path in _descendants(target, prefix):
        if id(parent) in skip:
            skip.add(id(statement))
            continue
        if isinstance(statement, Group) and predicate(statement):
            found.append((parent, statement, path))
            skip.add(id(statement))
    for parent, statement, _ in found:
        parent.remove(statement)
    return result, [Edit("remove", path, reason) for _, _, path in found]


def remove_attributes(library, cell, names, reason):
    """Remove the attributes called NAMES at any depth below CELL; with CELL None, those of the
    library's header only."""
    _library(library)
    names = {names} if isinstance(names, str) else set(names)
    result = library.clone()
    if cell is None:
        found = [(result, statement, _child_path("", result, statement)) for statement in result.statements
                 if isinstance(statement, (Attribute, ComplexAttribute)) and statement.name in names]
    else:
        target, prefix = _cell(result, cell)
        found = [(parent, statement, path) for parent, statement, path in _descendants(target, prefix)
                 if isinstance(statement, (Attribute, ComplexAttribute)) and statement.name in names]
    for parent, statement, _ in found:
        parent.remove(statement)
    return result, [Edit("remove", path, reason) for _, _, path in found]


def set_attribute(library, group_path, name, value, reason=None):
    """Set the simple attribute NAME of the group at GROUP_PATH to VALUE.

    VALUE is a number, rounded to five significant digits, or a text as it is
    written, quotes included.
    """
    _library(library)
    result = library.clone()
    group = result.find(group_path)
    if not isinstance(group, Group):
        raise LibertyError(f"{group_path} is not a group")
    text, number = _value(value)
    attribute = group.set(name, text, number)
    prefix = "" if group_path in ("", ROOT) else group_path
    path = _child_path(prefix, group, attribute)
    return result, [Edit("set", path, reason or f"{name} set to {text}")]


def add_power_pins(library, cell, supplies, vdd):
    """Declare the supplies of CELL: voltage_map in the header, pg_pin groups, and the related pins.

    SUPPLIES names the supply ports of the cell's subcircuit, one power (VDD)
    and one ground (VSS). Internal pins take no related power pins.
    """
    _library(library)
    supplies = list(supplies)
    unknown = [name for name in supplies if name not in PG_TYPES]
    if unknown:
        raise LibertyError(f"cell {cell}: supply {', '.join(unknown)} is neither of {', '.join(PG_TYPES)}")
    power = [name for name in supplies if PG_TYPES[name] == "primary_power"]
    ground = [name for name in supplies if PG_TYPES[name] == "primary_ground"]
    if len(power) != 1 or len(ground) != 1:
        raise LibertyError(f"cell {cell}: supplies {supplies} must be one power and one ground")
    power, ground = power[0], ground[0]
    result = library.clone()
    target, prefix = _cell(result, cell)
    reason = f"supply pins of {cell}, kit Liberty has none"
    added = []
    existing = {}
    for entry in result.attributes("voltage_map"):
        values = entry.values if isinstance(entry, ComplexAttribute) else []
        if len(values) != 2:
            raise LibertyError(f"library {library.name}: voltage_map must be (name, voltage)")
        existing[values[0].strip()] = values[1].strip()
    for name, voltage in ((power, vdd), (ground, 0.0)):
        text = number_text(voltage)
        if name in existing:
            if parse_number(existing[name]) != round5(voltage):
                raise LibertyError(f"library {library.name}: voltage_map {name} is {existing[name]}, not {text}")
            continue
        added.append((result, "", _insert_before_groups(result, ComplexAttribute("voltage_map", [name, text]),
                                                         after="voltage_map")))
    if target.groups("pg_pin"):
        raise LibertyError(f"cell {cell}: already has pg_pin groups")
    first_pin = next((i for i, s in enumerate(target.statements) if isinstance(s, Group)), len(target.statements))
    for offset, name in enumerate((power, ground)):
        pin = Group("pg_pin", [name], [Attribute("pg_type", PG_TYPES[name]), Attribute("voltage_name", name)])
        target.statements.insert(first_pin + offset, pin)
        added.append((target, prefix, pin))
    for pin in target.pins():
        if pin.get("direction") == "internal":
            continue
        for attribute, name in (("related_power_pin", power), ("related_ground_pin", ground)):
            present = pin.get(attribute)
            if present == name:
                continue
            if present is not None:
                raise LibertyError(f"cell {cell}, pin {pin.name}: {attribute} is {present}, not {name}")
            added.append((pin, None, _insert_before_groups(pin, Attribute(attribute, name))))
    edits = []
    for parent, parent_path, statement in added:
        if parent_path is None:
            parent_path = _child_path(prefix, target, parent)
        edits.append(Edit("add", _child_path(parent_path, parent, statement), reason))
    return result, edits


def set_table(library, cell, pin, timing, kind, index_1, index_2, values, reason):
    """Replace table KIND of the timing group of CELL's PIN for which TIMING(group) is true."""
    from soleak.liberty.tables import table_group

    _library(library)
    result = library.clone()
    target, prefix = _cell(result, cell)
    owner = target.pin(pin)
    found = [group for group in owner.timings() if timing(group)]
    if len(found) != 1:
        raise LibertyError(f"cell {cell} pin {pin}: {len(found)} timing groups match, expected one")
    group = found[0]
    old = [table for table in group.groups(kind)]
    if len(old) != 1:
        raise LibertyError(f"cell {cell} pin {pin}: {len(old)} {kind} tables, expected one")
    position = group.statements.index(old[0])
    new = table_group(kind, old[0].name, index_1, index_2, values)
    group.statements[position] = new
    path = join(join(join(prefix, _child_path("", target, owner)), _child_path("", owner, group)),
                _child_path("", group, new))
    return result, [Edit("set", path, reason)]


def set_complex(library, group_path, name, numbers, reason):
    """Set the complex attribute NAME of the group at GROUP_PATH to NUMBERS, rounded to five
    significant digits, in place or after the group's last attribute."""
    _library(library)
    result = library.clone()
    group = result.find(group_path)
    if not isinstance(group, Group):
        raise LibertyError(f"{group_path} is not a group")
    rounded = [round5(x) for x in numbers]
    attribute = ComplexAttribute(name, [number_text(x) for x in rounded], rounded)
    found = group.attributes(name)
    if len(found) > 1:
        raise LibertyError(f"{group.label()}: attribute {name} appears {len(found)} times")
    if found:
        group.statements[group.statements.index(found[0])] = attribute
    else:
        group.add(attribute)
    prefix = "" if group_path in ("", ROOT) else group_path
    return result, [Edit("set", _child_path(prefix, group, attribute), reason)]


def _quoted(text, where):
    text = str(text)
    if not text or any(c in text for c in '"\\\n'):
        raise LibertyError(f"{where}: {text!r} cannot be written as a quoted Liberty value")
    return f'"{text}"'


def read_revision(library):
    """The date and revision of LIBRARY without their $Date: and $Revision: wrappers."""
    _library(library)
    found = []
    for name, keyword in (("date", "Date"), ("revision", "Revision")):
        value = library.get(name)
        if value is None:
            raise LibertyError(f"{_where(library)}: no {name}, so the {name} of the library read cannot be named")
        text = value.strip()
        if "$" in text:
            match = re.fullmatch(rf"\${keyword}:(.*)\$", text, re.DOTALL)
            if match is None:
                raise LibertyError(f"{_where(library)}: {name} {value!r} is not of the form ${keyword}: ... $")
            text = match.group(1).strip()
        if not text:
            raise LibertyError(f"{_where(library)}: {name} {value!r} is empty")
        found.append(text)
    return tuple(found)


def set_revision(library, writer, source, date):
    """The library dated DATE, its revision naming WRITER and the revision of SOURCE that it read.

    WRITER is the writing program with its version and SOURCE the name of the
    library read. The date and revision read are LIBRARY's own, so LIBRARY is
    that library or a cut of it, as read_revision gives them.
    """
    read_date, read = read_revision(library)
    where = _where(library)
    if not isinstance(date, str) or not DATE.fullmatch(date):
        raise LibertyError(f"{where}: date {date!r} is not of the form YYYY-MM-DD")
    try:
        datetime.date.fromisoformat(date)
    except ValueError as error:
        raise LibertyError(f"{where}: date {date}: {error}") from None
    result = library.clone()
    reason = f"written by {writer} from {source} revision {read} of {read_date}"
    edits = []
    for name, text in (("revision", f"{writer} from {source} {read}"), ("date", date)):
        attribute = result.set(name, _quoted(text, where))
        edits.append(Edit("set", _child_path("", result, attribute), reason))
    return result, edits


def _variables(template):
    return [(s.name, s.value) for s in template.statements
            if isinstance(s, Attribute) and VARIABLE.fullmatch(s.name)]


def _points(sizes):
    return " by ".join(str(size) for size in sizes if size is not None)


def sized_name(name, sizes):
    """The name of a template of SIZES points, from the name of the template NAME.

    The size part of NAME is replaced, and what follows it dropped, so that
    TIMING_DELAY_7x7ds1 gives TIMING_DELAY_7x9 for 7 by 9 points. A name
    without a size takes the size after an underscore. A table of one index
    is R by 1, as the kit names passive_POWER_7x1ds1.
    """
    counts = [size for size in sizes if size is not None]
    if len(counts) == 1:
        counts.append(1)
    size = "x".join(str(count) for count in counts)
    match = SIZE.search(name)
    return (name[:match.start()] if match else f"{name}_") + size


def size_templates(library):
    """The library with a template for each table size that is not its template's.

    A table whose index sizes differ from those of its template takes the
    template sized_name gives, with the old template's type and variables and,
    as its index values, those of the first table of that size in document
    order. The new templates follow the old one, smallest first. A table of its
    template's size keeps it, and every table keeps its own indices.
    """
    _library(library)
    result = library.clone()
    templates = table_templates(result)
    made = {}
    edits = []
    for path, table in _tables(result):
        template = templates.get(table.name)
        if template is None:
            raise LibertyError(f"{_where(library)}: {path} names template {table.name}, which the header lacks")
        expected = _sizes(template)
        own = _sizes(table)
        sizes = [e if o is None else o for o, e in zip(own, expected)]
        if sizes == expected:
            continue
        if [s is None for s in sizes] != [e is None for e in expected]:
            raise LibertyError(f"{_where(library)}: {path} has {sum(s is not None for s in sizes)} indices, "
                               f"template {table.name} {sum(e is not None for e in expected)}")
        name = sized_name(template.name, sizes)
        found = templates.get(name)
        if found is None:
            variables = [s.clone() for s in template.statements
                         if isinstance(s, Attribute) and VARIABLE.fullmatch(s.name)]
            indices = [_index(table, index).clone() for index in INDICES if _index(table, index) is not None]
            found = Group(template.type, [_token(name)], variables + indices)
            templates[name] = found
            made.setdefault(id(template), (template, []))[1].append((sizes, found))
        elif (found.type, _variables(found)) != (template.type, _variables(template)):
            raise LibertyError(f"{_where(library)}: template {name} differs from {template.name} in its type "
                               f"or variables")
        elif _sizes(found) != sizes:
            raise LibertyError(f"{_where(library)}: template {name} is not of {_points(sizes)} points")
        table.names = [_token(name)] + table.names[1:]
        edits.append(Edit("set", path, f"a table of {_points(sizes)} points takes template {name}"))
    added = []
    for template, groups in made.values():
        previous = template
        for _, group in sorted(groups, key=lambda entry: [size or 0 for size in entry[0]]):
            previous = _insert_after(result, group, previous)
            added.append(group)
    reason = "a template of each table size that the header lacks"
    return result, [Edit("add", _child_path("", result, group), reason) for group in added] + edits


# the choices of scale, in the order a selection is named
CHOICES = ("cell", "pin", "related_pin", "timing_type", "table")


def _choices(choices):
    chosen = {}
    for name, values in choices.items():
        if name not in CHOICES:
            raise LibertyError(f"scale: no choice {name}; tables are chosen by {', '.join(CHOICES)}")
        if values is None:
            continue
        values = [values] if isinstance(values, str) else list(values)
        if values:
            chosen[name] = values
    return chosen


def _selection(chosen):
    if not chosen:
        return "every table"
    return ", ".join(f"{name} {' '.join(chosen[name])}" for name in CHOICES if name in chosen)


def _candidates(library):
    """(names by choice, table, path) for every table of a timing group of a pin of a cell."""
    for cell_segment, cell in zip(segments(library.statements), library.statements):
        if not (isinstance(cell, Group) and cell.type == "cell"):
            continue
        for pin_segment, pin in zip(segments(cell.statements), cell.statements):
            if not (isinstance(pin, Group) and pin.type == "pin"):
                continue
            pin_path = join(cell_segment, pin_segment)
            for timing_segment, timing in zip(segments(pin.statements), pin.statements):
                if not (isinstance(timing, Group) and timing.type == "timing"):
                    continue
                related = (timing.get("related_pin") or "").split()
                timing_type = timing.get("timing_type") or "combinational"
                for table_segment, table in zip(segments(timing.statements), timing.statements):
                    if isinstance(table, Group) and table.attributes("values"):
                        names = {"cell": [cell.name], "pin": [unquote(n) for n in pin.names],
                                 "related_pin": related, "timing_type": [timing_type], "table": [table.type]}
                        yield names, table, join(join(pin_path, timing_segment), table_segment)


def _digits(text):
    """The significant digits of the number TEXT spells, trailing zeros included."""
    mantissa = re.split("[eE]", text.strip().lstrip("+-"))[0]
    return len(mantissa.replace(".", "").lstrip("0"))


# OpenSTA reads a table value as the nearest single-precision float and refuses one that rounds to
# infinity or, not being zero, to zero: the halfway points past the largest float and below the smallest
FLOAT_OVERFLOW = Fraction(2**128 - 2**103)
FLOAT_UNDERFLOW = Fraction(1, 2**150)


def unreadable(text):
    """Why OpenSTA would not read the number TEXT as a float, or None where it would."""
    size = abs(Fraction(text))
    if size >= FLOAT_OVERFLOW:
        return "beyond the largest float that OpenSTA reads"
    if 0 < size <= FLOAT_UNDERFLOW:
        return "below the smallest float that OpenSTA reads, which it takes for zero"
    return None


def _product(x, factor, text, where):
    """X times FACTOR and its text, with the significant digits of TEXT, the value's own, and at least five.

    A product that is not finite, that OpenSTA would not read, or that is zero where X is not is refused
    with WHERE, the table entry.
    """
    # seventeen digits spell any float exactly
    digits = min(17, max(5, _digits(text)))
    product = x * factor
    # rounding can carry the largest doubles past the range
    if not math.isfinite(float(f"{product:.{digits}g}")):
        raise LibertyError(f"scale: {where}: {text.strip()} times {factor!r} is not finite")
    number = rounded(product, digits)
    printed = digits_text(number, digits)
    reason = unreadable(printed)
    if reason is None and number == 0 and x != 0:
        reason = "zero where the value is not"
    if reason is not None:
        raise LibertyError(f"scale: {where}: {text.strip()} times {factor!r} is {printed}, {reason}")
    return printed, number


def _scaled(values, factors, where):
    """The values attribute VALUES times FACTORS (rows of numbers), in the same rows; WHERE is the table's path.

    Where every product equals its value, the attribute keeps its text.
    """
    texts, numbers = [], []
    flat = values.numbers
    start = 0
    for row, value in enumerate(values.values):
        items = value.split(",")
        products = [_product(x, f, item, f"{where}/values row {row + 1}, column {column + 1}")
                    for column, (x, f, item) in enumerate(zip(flat[start:start + len(items)], factors[row], items))]
        start += len(items)
        texts.append('"' + ", ".join(text for text, _ in products) + '"')
        numbers.extend(number for _, number in products)
    if numbers == flat:
        return values.clone()
    return ComplexAttribute(values.name, texts, numbers)


def scale(library, factor, **choices):
    """The library with the values of the chosen tables multiplied by FACTOR.

    FACTOR is a number, or a Factors table that applies element by element to
    each chosen table whose index_1 and index_2 equal its own; a chosen table
    of other indices is refused, since nothing is interpolated. The choices
    are cell, pin, related_pin, timing_type and table (cell_rise and the
    like), each a name or a list of names; a timing group without timing_type
    is combinational. A table is chosen when it matches every choice given,
    and every name given must choose a table. Each product keeps as many
    significant digits as the value it multiplies, and at least five. Only the
    values attribute of each table is declared.
    """
    _library(library)
    chosen = _choices(choices)
    if isinstance(factor, Factors):
        reason = f"values scaled by the factor table {factor.source}"
    else:
        if isinstance(factor, bool) or not isinstance(factor, (int, float)):
            raise LibertyError(f"scale: factor {factor!r} is not a number")
        if not (math.isfinite(factor) and factor > 0):
            raise LibertyError(f"scale: factor {factor!r} is not finite and positive")
        reason = f"values scaled by {float(factor)!r}"
    result = library.clone()
    found = []
    used = set()
    for names, table, path in _candidates(result):
        hits = {name: set(values) & set(names[name]) for name, values in chosen.items()}
        if all(hits.values()):
            found.append((table, path))
            used |= {(name, value) for name, values in hits.items() for value in values}
    if not found:
        raise LibertyError(f"scale: {_selection(chosen)} chooses no table of {_where(library)}")
    idle = [f"{name} {value}" for name, values in chosen.items() for value in values if (name, value) not in used]
    if idle:
        raise LibertyError(f"scale: {', '.join(idle)} chooses no table with the rest of the selection "
                           f"({_selection(chosen)}) in {_where(library)}")
    templates = table_templates(result)
    edits = []
    refused = []
    for table, path in found:
        values = table.attributes("values")
        if len(values) != 1 or not isinstance(values[0], ComplexAttribute):
            raise LibertyError(f"scale: {path} has {len(values)} values attributes, expected one")
        rows = [len(value.split(",")) for value in values[0].values]
        if isinstance(factor, Factors):
            try:
                read = read_table(table, templates)
            except LibertyError as error:
                raise LibertyError(f"scale: {path}: {error}") from None
            if (read.index_1 is None or read.index_2 is None or read.index_1.tolist() != list(factor.index_1)
                    or read.index_2.tolist() != list(factor.index_2)):
                refused.append(path)
                continue
            factors = factor.values.tolist()
        else:
            factors = [[factor] * count for count in rows]
        scaled = _scaled(values[0], factors, path)
        position = next(i for i, s in enumerate(table.statements) if s is values[0])
        table.statements[position] = scaled
        edits.append(Edit("set", _child_path(path, table, scaled), reason))
    if refused:
        raise LibertyError(f"scale: {len(refused)} chosen tables have other indices than the factor table "
                           f"{factor.source}, the first {refused[0]}; tables are not interpolated")
    return result, edits
