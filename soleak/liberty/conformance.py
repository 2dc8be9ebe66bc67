"""What OpenSTA requires of a library beyond the grammar, checked on the model.

OpenSTA 3.1.0 warns on each of these and reads the library on, sometimes into a
segmentation fault: a table whose values do not fit its axes, an index that does not
rise strictly, a table template, wire load or operating condition named but not
defined, a timing group without a related pin, an axis variable, timing type, timing
sense or unit that it does not know, a table without values and a leakage_power group
without value. The reader refuses a library with any of them at the place of the first.
"""

import functools
import re
from dataclasses import dataclass

import numpy as np

from soleak.liberty.model import (
    NUMBER, Attribute, ComplexAttribute, Group, LibertyError, ROOT, parse_number, segments, unquote,
)

# template types and the kind of table that takes each
TEMPLATES = {
    "lu_table_template": "delay",
    "power_lut_template": "power",
    "output_current_template": "output_current",
    "ocv_table_template": "ocv",
}
KIND_TEMPLATE = {kind: name for name, kind in TEMPLATES.items()}
VARIABLES = frozenset((
    "total_output_net_capacitance", "equal_or_opposite_output_net_capacitance", "input_net_transition",
    "input_transition_time", "related_pin_transition", "constrained_pin_transition", "output_pin_transition",
    "connect_delay", "related_out_total_output_net_capacitance", "time", "iv_output_voltage",
    "input_noise_width", "input_noise_height", "input_voltage", "output_voltage", "path_depth",
    "path_distance", "normalized_voltage",
))
# timing types that constrain the pin itself and need no related pin
UNRELATED = frozenset(("min_pulse_width", "minimum_period", "min_clock_tree_path", "max_clock_tree_path"))
TIMING_TYPES = UNRELATED | frozenset((
    "combinational", "combinational_rise", "combinational_fall", "three_state_disable",
    "three_state_disable_rise", "three_state_disable_fall", "three_state_enable", "three_state_enable_rise",
    "three_state_enable_fall", "rising_edge", "falling_edge", "preset", "clear", "hold_rising", "hold_falling",
    "setup_rising", "setup_falling", "recovery_rising", "recovery_falling", "skew_rising", "skew_falling",
    "removal_rising", "removal_falling", "non_seq_setup_rising", "non_seq_setup_falling", "non_seq_hold_rising",
    "non_seq_hold_falling", "nochange_high_high", "nochange_high_low", "nochange_low_high", "nochange_low_low",
    "retaining_time",
))
SENSES = frozenset(("positive_unate", "negative_unate", "non_unate"))
EDGES = ("rise", "fall")
SPREADS = ("sigma", "std_dev", "mean_shift", "skewness")
UNITS = {
    "time_unit": "s", "pulling_resistance_unit": "ohm", "voltage_unit": "V", "current_unit": "A",
    "leakage_power_unit": "W", "distance_unit": "m",
}
MULTIPLIERS = ("1", "10", "100")
SCALES = "kmunpf"
CAPACITANCE_UNITS = ("ff", "pf")
PORTS = ("pin", "bus", "bundle")
CELLS = ("cell", "scaled_cell")
REFERENCES = {
    "default_wire_load": "wire_load",
    "default_wire_load_selection": "wire_load_selection",
    "default_operating_conditions": "operating_conditions",
}
DEFINING = frozenset(TEMPLATES) | {"wire_load", "wire_load_selection", "operating_conditions"}
LIBRARY_TABLES = ("rise_transition_degradation", "fall_transition_degradation", "normalized_driver_waveform")
# the items of a quoted number list, as OpenSTA splits them
SEPARATORS = re.compile("[ ,]+")


@dataclass(frozen=True)
class Finding:
    """What OpenSTA warns on: the line and column of the statement, its path and the reason."""

    line: int | None
    column: int | None
    path: str
    reason: str

    def __str__(self):
        return f"{self.path}: {self.reason}"


@dataclass(frozen=True)
class Template:
    name: str
    # each axis is None or its variable and the numbers of its index
    axes: tuple


SCALAR = Template("scalar", (None, None, None))


def require(library):
    """Raise a LibertyError at the first finding of LIBRARY, placed in its source."""
    found = findings(library)
    if not found:
        return
    first = found[0]
    source = library.source or "<text>"
    if first.line is None:
        raise LibertyError(f"{source}: {first}")
    raise LibertyError(f"{source}:{first.line}:{first.column}: {first.reason}, at {first.path}")


def findings(library):
    """Every finding of LIBRARY, a library group read by parse.py, in the order of the text."""
    if not isinstance(library, Group) or library.type != ROOT:
        raise LibertyError(f"{library!r} is not a library group")
    check = _Check(library)
    check.run()
    found = [Finding(statement.line, statement.column, _path(trail, statement), reason)
             for statement, trail, reason in check.found]
    placed = sorted((f for f in found if f.line is not None), key=lambda f: (f.line, f.column))
    return placed + [f for f in found if f.line is None]


def _path(trail, statement):
    parts = []
    for parent, child in zip(trail, trail[1:] + (statement,)):
        position = next(i for i, s in enumerate(parent.statements) if s is child)
        parts.append(segments(parent.statements)[position])
    return "/".join(parts) or ROOT


class _Check:
    def __init__(self, library):
        self.library = library
        self.found = []
        self.tables = False

    def add(self, statement, trail, reason):
        self.found.append((statement, trail, reason))

    def run(self):
        library = self.library
        trail = (library,)
        statements = library.statements
        # OpenSTA reads the library's groups and attributes before each cell, so a name is
        # known to the cells that follow its definition and to the attributes beside it
        chunks = []
        chunk = 0
        for statement in statements:
            chunks.append(chunk)
            if isinstance(statement, Group) and statement.type == "cell":
                chunk += 1
        known = self._definitions(statements, chunks, chunk)
        delay_model = _first(library, "delay_model", Attribute)
        self.tables = delay_model is not None and unquote(delay_model.text).strip() == "table_lookup"
        for statement, number in zip(statements, chunks):
            if isinstance(statement, Attribute):
                self._library_attribute(statement, trail, known[number])
            elif isinstance(statement, ComplexAttribute) and statement.name == "capacitive_load_unit":
                values = [value.strip() for value in statement.values]
                if len(values) != 2 or not NUMBER.fullmatch(values[0]) \
                        or values[1].lower() not in CAPACITANCE_UNITS:
                    self.add(statement, trail, f"capacitive_load_unit ({', '.join(statement.texts)}) is not "
                             f"a number and ff or pf")
            elif isinstance(statement, Group):
                self._library_group(statement, trail, known[number])

    # library

    def _definitions(self, statements, chunks, last):
        """For each chunk, the names defined up to its end: templates by kind, wire loads,
        the first selection group of each chunk, and operating conditions."""
        defining = [[] for _ in range(last + 1)]
        for statement, chunk in zip(statements, chunks):
            if isinstance(statement, Group) and statement.names and statement.type in DEFINING:
                defining[chunk].append(statement)
        known = []
        current = {"templates": {kind: {} for kind in KIND_TEMPLATE}, "wire_load": set(),
                   "wire_load_selection": set(), "operating_conditions": set(), "selections": set()}
        for groups in defining:
            if groups or not known:
                current = {key: ({kind: dict(names) for kind, names in value.items()} if key == "templates"
                                 else set(value)) for key, value in current.items()}
                selection = False
                for group in groups:
                    if group.type in TEMPLATES:
                        current["templates"][TEMPLATES[group.type]][group.name] = self._template(group)
                    elif group.type != "wire_load_selection":
                        current[group.type].add(group.name)
                    elif not selection:
                        # OpenSTA reads the first selection group of a chunk
                        selection = True
                        current["wire_load_selection"].add(group.name)
                        current["selections"].add(id(group))
            known.append(current)
        return known

    def _template(self, group):
        trail = (self.library, group)
        axes = []
        for position in (1, 2, 3):
            variable = _first(group, f"variable_{position}", Attribute)
            if variable is None:
                axes.append(None)
                continue
            name = unquote(variable.text).strip()
            if name not in VARIABLES:
                self.add(variable, trail, f"variable_{position} : {name} is no table variable that OpenSTA "
                         f"supports")
                axes.append(None)
                continue
            index = _first(group, f"index_{position}", ComplexAttribute)
            numbers = ()
            if index is not None:
                numbers = self._index(index, trail)
            axes.append((name, numbers))
        return Template(group.name, tuple(axes))

    def _library_attribute(self, attribute, trail, known):
        if attribute.name in UNITS:
            reason = _unit(unquote(attribute.text).strip(), UNITS[attribute.name])
            if reason:
                self.add(attribute, trail, f"{attribute.name} : {attribute.text} has {reason}")
            return
        target = REFERENCES.get(attribute.name)
        if target is None:
            return
        name = unquote(attribute.text).strip()
        if name and name not in known[target]:
            self.add(attribute, trail, f"{attribute.name} : {attribute.text} names no {target} group defined "
                     f"before the next cell")

    def _library_group(self, group, trail, known):
        inner = trail + (group,)
        if group.type in CELLS:
            self._cell(group, inner, known)
        elif group.type == "wire_load_selection" and id(group) in known["selections"]:
            for child in group.statements:
                if isinstance(child, ComplexAttribute) and child.name == "wire_load_from_area" \
                        and len(child.texts) == 3:
                    name = unquote(child.texts[2]).strip()
                    if name not in known["wire_load"]:
                        self.add(child, inner, f"wire_load_from_area names {name}, which no wire_load group "
                                 f"defined before the next cell names")
        elif group.type in LIBRARY_TABLES:
            self._table(group, trail, "delay", known)
        elif group.type == "ocv_derate":
            self._derate(group, inner, known)

    # cells

    def _cell(self, cell, trail, known):
        for child in cell.statements:
            if not isinstance(child, Group):
                continue
            if child.type in PORTS:
                self._port(child, trail + (child,), known)
            elif child.type == "leakage_power" and _first(child, "value", Attribute) is None:
                self.add(child, trail, "leakage_power group without value")
            elif child.type == "test_cell":
                self._cell(child, trail + (child,), known)
            elif child.type == "ocv_derate":
                self._derate(child, trail + (child,), known)

    def _derate(self, group, trail, known):
        for child in group.statements:
            if isinstance(child, Group) and child.type == "ocv_derate_factors":
                self._table(child, trail, "ocv", known)

    def _port(self, port, trail, known):
        for child in port.statements:
            if not isinstance(child, Group):
                continue
            if child.type == "timing":
                self._timing(child, trail + (child,), known)
            elif child.type == "internal_power":
                for table in child.statements:
                    if isinstance(table, Group) and table.type in ("rise_power", "fall_power", "power"):
                        self._table(table, trail + (child,), "power", known)
            elif child.type == "pin" and port.type in ("bus", "bundle"):
                self._port(child, trail + (child,), known)

    def _timing(self, timing, trail, known):
        parent = trail[:-1]
        kind = _first(timing, "timing_type", Attribute)
        timing_type = "combinational"
        if kind is not None:
            timing_type = unquote(kind.text).strip()
            if timing_type not in TIMING_TYPES:
                self.add(kind, trail, f"timing_type : {kind.text} is no timing type that OpenSTA knows")
                timing_type = "combinational"
        sense = _first(timing, "timing_sense", Attribute)
        if sense is not None and unquote(sense.text).strip() not in SENSES:
            self.add(sense, trail, f"timing_sense : {sense.text} is not positive_unate, negative_unate or "
                     f"non_unate")
        related = (_first(timing, name, Attribute) for name in ("related_pin", "related_bus_pins"))
        if timing_type not in UNRELATED and not any(a is not None and unquote(a.text).split() for a in related):
            self.add(timing, parent, f"timing group of timing_type {timing_type} without related_pin or "
                     f"related_bus_pins")
        if not self.tables:
            return
        tables = {}
        for child in timing.statements:
            if isinstance(child, Group):
                tables.setdefault(child.type, []).append(child)
        names = []
        for edge in EDGES:
            gate = (f"cell_{edge}", f"{edge}_transition")
            if gate[0] in tables or gate[1] in tables:
                names += gate
                names += [f"ocv_{spread}_cell_{edge}" for spread in SPREADS]
                names += [f"ocv_{spread}_{edge}_transition" for spread in SPREADS]
                names += [f"receiver_capacitance{number}_{edge}" for number in ("", "1", "2")]
            if f"{edge}_constraint" in tables:
                # sic, the names OpenSTA reads
                names += [f"{edge}_constraint"] + [f"ocv_{spread}_{edge}_constraiint" for spread in SPREADS]
        for name in names:
            for table in tables.get(name, ()):
                self._table(table, trail, "delay", known)
        for edge in EDGES:
            for current in tables.get(f"output_current_{edge}", ()):
                for vector in current.statements:
                    if isinstance(vector, Group) and vector.type == "vector" \
                            and _first(vector, "reference_time", Attribute) is not None:
                        self._table(vector, trail + (current,), "output_current", known)

    # tables

    def _table(self, group, trail, kind, known):
        if not group.names:
            # OpenSTA reads no table from a group without a template name, and says nothing
            return
        inner = trail + (group,)
        name = group.name
        template = known["templates"][kind].get(name)
        if template is None and name == "scalar":
            template = SCALAR
        if template is None:
            self.add(group, trail, f"{group.type} names table template {name}, which no "
                     f"{KIND_TEMPLATE[kind]} defined before its cell names")
            return
        values = _first(group, "values", ComplexAttribute)
        if values is None:
            self.add(group, trail, f"{group.type} has no values")
            return
        sizes = []
        for position, axis in zip((1, 2, 3), template.axes):
            own = _first(group, f"index_{position}", ComplexAttribute)
            if own is not None and axis is None:
                self.add(own, inner, f"index_{position} in a table whose template {name} has no "
                         f"variable_{position}")
                return
            if own is not None:
                size = len(self._index(own, inner))
                sizes.append((size, f"index_{position} has {_entries(size)}"))
            elif axis is not None:
                size = len(axis[1])
                sizes.append((size, f"index_{position} of template {name} has {_entries(size)}"))
            else:
                sizes.append(None)
        first, second, third = sizes
        if first and second and third:
            rows, columns = (first[0] * second[0], f"{first[1]} and {second[1]}"), third
        elif first and second:
            rows, columns = first, second
        elif first:
            rows, columns = (1, "a table of one index has one row"), first
        elif not (second or third):
            rows = (1, "a table without indices has one row")
            columns = (1, "a table without indices holds one value")
        else:
            # OpenSTA reads nothing and says nothing
            return
        for row, text in enumerate(values.texts, start=1):
            count = len(_items(text))
            if count != columns[0]:
                self.add(values, inner, f"row {row} of {group.type} holds {_count(count, 'value')}, "
                         f"and {columns[1]}")
                return
        if len(values.texts) != rows[0]:
            self.add(values, inner, f"{group.type} has {_count(len(values.texts), 'row')} of values, "
                     f"and {rows[1]}")

    def _index(self, index, trail):
        """The numbers of the index attribute INDEX; one that does not rise strictly is a finding."""
        numbers, fault = _rising(tuple(index.texts))
        if not numbers:
            self.add(index, trail, f"{index.name} () holds no number")
        elif fault:
            self.add(index, trail, f"{index.name} does not rise strictly: {fault}")
        return numbers


@functools.lru_cache(maxsize=4096)
def _rising(texts):
    """The numbers of an index of TEXTS and where they do not rise strictly, as OpenSTA
    compares them in single precision, or an empty string."""
    items = [item for text in texts for item in _items(text)]
    numbers = tuple(parse_number(item) for item in items)
    if None in numbers:
        raise LibertyError(f"index ({', '.join(texts)}): not a list of numbers")
    for position in range(1, len(numbers)):
        before, after = numbers[position - 1], numbers[position]
        larger = max(abs(before), abs(after))
        # numbers this close, or this small, may be one number in single precision
        if after <= before or ((after - before <= 1e-6 * larger or larger < 1e-37)
                               and not np.float32(after) > np.float32(before)):
            return numbers, f"{items[position]} follows {items[position - 1]}"
    return numbers, ""


def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def _entries(number):
    return f"{number} entry" if number == 1 else f"{number} entries"


def _first(group, name, kind):
    """The first attribute NAME of GROUP of KIND, simple or complex, as OpenSTA finds it, or None."""
    for statement in group.statements:
        if type(statement) is kind and statement.name == name:
            return statement
    return None


def _items(text):
    """The items of one value of a number list: a quoted list, or one bare number."""
    if text.startswith('"'):
        return [item for item in SEPARATORS.split(unquote(text)) if item]
    return [text]


def _unit(text, base):
    """What is wrong with the unit TEXT of BASE, such as 1ns for s, as OpenSTA reads it, or None."""
    if not text:
        return None
    digits = len(text) - len(text.lstrip("0123456789"))
    suffix = text[digits:] or text
    if digits < len(text) and text[:digits] not in MULTIPLIERS:
        return f"the multiplier {text[:digits] or 'left out'}, not 1, 10 or 100"
    if suffix.lower() == base.lower():
        return None
    if len(suffix) == len(base) + 1 and suffix[1:].lower() == base.lower():
        if suffix[0].lower() in SCALES:
            return None
        return f"the scale {suffix[0]}, not one of k, m, u, n, p or f"
    return f"the unit {suffix}, not {base} alone or after one of k, m, u, n, p or f"
