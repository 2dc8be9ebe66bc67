"""What OpenSTA requires of a library beyond the grammar, checked on the model.

OpenSTA 3.1.0 warns on each of these and reads the library on, sometimes into a
segmentation fault: a table whose values do not fit its axes or whose axes its model does
not take, an index that does not rise strictly, a table template, wire load, operating
condition, bus type or scaling factors named but not defined, a timing group without a
related pin, without tables, or with a delay table and without its transition table or the
reverse, a combinational timing group to an input pin or one from an output pin, a name in
an expression or a related pin that is no port of its cell, an axis variable, delay model,
direction, timing type, timing sense or unit that it does not know, a table without values
and a leakage_power group without value. The reader refuses a library with any of them at
the place of the first.

OpenSTA takes the last of a repeated simple attribute and the first of a repeated complex
attribute or group, and so does the check.
"""

import functools
from dataclasses import dataclass

import numpy as np

from soleak.liberty.model import (
    LIST_SEPARATORS, NUMBER, Attribute, ComplexAttribute, Group, LibertyError, ROOT, parse_number, segments, unquote,
)
from soleak.liberty.references import BIT, Scope, bus_type, names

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
# timing types whose arcs OpenSTA takes from a delay and a transition table together
GATES = frozenset((
    "combinational", "combinational_rise", "combinational_fall", "three_state_disable",
    "three_state_disable_rise", "three_state_disable_fall", "three_state_enable", "three_state_enable_rise",
    "three_state_enable_fall", "rising_edge", "falling_edge", "preset", "clear",
))
# the axes that OpenSTA takes for a delay or transition table, and for a constraint table
GATE_AXES = frozenset(("total_output_net_capacitance", "input_transition_time", "input_net_transition",
                       "related_out_total_output_net_capacitance"))
CHECK_AXES = frozenset(("constrained_pin_transition", "related_pin_transition",
                        "related_out_total_output_net_capacitance"))
SENSES = frozenset(("positive_unate", "negative_unate", "non_unate"))
DELAY_MODELS = ("table_lookup", "generic_cmos")
DIRECTIONS = ("input", "output", "inout", "internal")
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
STATES = ("ff", "ff_bank", "latch", "latch_bank")
CELLS = ("cell", "scaled_cell")
REFERENCES = {
    "default_wire_load": "wire_load",
    "default_wire_load_selection": "wire_load_selection",
    "default_operating_conditions": "operating_conditions",
}
DEFINING = frozenset(TEMPLATES) | {"wire_load", "wire_load_selection", "operating_conditions", "type",
                                   "scaling_factors"}
# the attributes whose names OpenSTA looks up among the ports of the cell, by the group that holds them
NAMED = {
    "pin": ("function", "three_state"),
    "bus": ("function", "three_state"),
    "bundle": ("function", "three_state"),
    "timing": ("related_pin", "related_bus_pins", "when"),
    "internal_power": ("related_pin", "related_pg_pin", "when"),
    "leakage_power": ("related_pg_pin", "when"),
    "mode_value": ("when",),
    "ff": ("clocked_on", "next_state", "clear", "preset"),
    "ff_bank": ("clocked_on", "next_state", "clear", "preset"),
    "latch": ("enable", "data_in", "clear", "preset"),
    "latch_bank": ("enable", "data_in", "clear", "preset"),
}
LIBRARY_TABLES = ("rise_transition_degradation", "fall_transition_degradation", "normalized_driver_waveform")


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
        read = _read_in_chunks(statements, chunks)
        delay_model = ""
        for statement, number in zip(statements, chunks):
            if isinstance(statement, Attribute):
                if id(statement) not in read:
                    continue
                if statement.name == "delay_model":
                    delay_model = unquote(statement.text).strip()
                self._library_attribute(statement, trail, known[number])
            elif isinstance(statement, ComplexAttribute) and statement.name == "capacitive_load_unit":
                if id(statement) not in read:
                    continue
                values = [value.strip() for value in statement.values]
                if len(values) != 2 or not NUMBER.fullmatch(values[0]) \
                        or values[1].lower() not in CAPACITANCE_UNITS:
                    self.add(statement, trail, f"capacitive_load_unit ({', '.join(statement.texts)}) is not "
                             f"a number and ff or pf")
            elif isinstance(statement, Group):
                # the delay model read last before the cell
                self.tables = delay_model == "table_lookup"
                self._library_group(statement, trail, known[number])

    # library

    def _definitions(self, statements, chunks, last):
        """For each chunk, the names defined up to its end: templates by kind, wire loads,
        the first selection group of each chunk, operating conditions, bus types with their
        bits and scaling factors."""
        defining = [[] for _ in range(last + 1)]
        for statement, chunk in zip(statements, chunks):
            if isinstance(statement, Group) and statement.names and statement.type in DEFINING:
                defining[chunk].append(statement)
        known = []
        current = {"templates": {kind: {} for kind in KIND_TEMPLATE}, "wire_load": set(),
                   "wire_load_selection": set(), "operating_conditions": set(), "selections": set(),
                   "types": {}, "scaling_factors": set()}
        for groups in defining:
            if groups or not known:
                current = {key: ({kind: dict(names) for kind, names in value.items()} if key == "templates"
                                 else type(value)(value)) for key, value in current.items()}
                selection = False
                for group in groups:
                    if group.type in TEMPLATES:
                        current["templates"][TEMPLATES[group.type]][group.name] = self._template(group)
                    elif group.type == "type":
                        span = self._bus_type(group, (self.library,))
                        if span is not None:
                            current["types"][group.name] = span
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
            variable = _last(group, f"variable_{position}")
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

    def _bus_type(self, group, trail):
        """The bits of the type GROUP; one without bit_from or bit_to is a finding."""
        span = bus_type(group)
        if span is None:
            ends = [_last(group, name) for name in ("bit_from", "bit_to")]
            missing = "bit_from" if ends[0] is None or parse_number(unquote(ends[0].text)) is None else "bit_to"
            self.add(group, trail, f"type group {group.name} without a number in {missing}, which OpenSTA does not "
                     f"read as a bus type")
        return span

    def _library_attribute(self, attribute, trail, known):
        if attribute.name in UNITS:
            reason = _unit(unquote(attribute.text).strip(), UNITS[attribute.name])
            if reason:
                self.add(attribute, trail, f"{attribute.name} : {attribute.text} has {reason}")
            return
        if attribute.name == "delay_model":
            name = unquote(attribute.text).strip()
            if name and name not in DELAY_MODELS:
                self.add(attribute, trail, f"delay_model : {attribute.text} is not table_lookup or generic_cmos, "
                         f"the delay models that OpenSTA supports")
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
        types = dict(known["types"])
        for child in cell.groups("type"):
            span = self._bus_type(child, trail)
            if span is not None and child.names:
                types[child.name] = span
        cell_known = dict(known, types=types)
        scope = Scope(cell, known["types"])
        factors = _last(cell, "scaling_factors")
        if factors is not None:
            name = unquote(factors.text).strip()
            if name and name not in known["scaling_factors"]:
                self.add(factors, trail, f"scaling_factors : {factors.text} names no scaling_factors group "
                         f"defined before its cell")
        ports = _Ports(cell)
        for child in cell.statements:
            if not isinstance(child, Group):
                continue
            if child.type in PORTS:
                self._port(child, trail + (child,), cell_known, scope, ports, None)
            elif child.type == "leakage_power":
                if _last(child, "value") is None:
                    self.add(child, trail, "leakage_power group without value")
                self._names(child, trail + (child,), scope)
            elif child.type in STATES:
                self._names(child, trail + (child,), scope)
            elif child.type == "statetable" and child.names:
                tests = [Scope(group) for group in cell.groups("test_cell")]
                for name in unquote(child.names[0]).split():
                    if not scope.port(name) and not any(test.port(name) for test in tests):
                        self.add(child, trail, f"statetable input {name} is no port of its cell")
                        break
            elif child.type == "mode_definition":
                for value in child.groups("mode_value"):
                    self._names(value, trail + (child, value), scope)
            elif child.type == "test_cell":
                self._cell(child, trail + (child,), known)
            elif child.type == "ocv_derate":
                self._derate(child, trail + (child,), known)

    def _names(self, group, trail, scope):
        """Each name in the attributes of GROUP that OpenSTA looks up among the ports of the cell."""
        for name in NAMED.get(group.type, ()):
            attribute = _last(group, name)
            if attribute is None or not unquote(attribute.text).strip():
                continue
            found, garbled = _referred(name, attribute.text)
            if garbled:
                self.add(attribute, trail, f"{name} : {attribute.text} does not read as an expression: {garbled}")
                continue
            for missing in (n for n in found if not scope.port(n)):
                self.add(attribute, trail, f"{name} : {attribute.text} names {missing}, which is no port of its "
                         f"cell")
                break

    def _derate(self, group, trail, known):
        for child in group.statements:
            if isinstance(child, Group) and child.type == "ocv_derate_factors":
                self._table(child, trail, "ocv", known)

    def _port(self, port, trail, known, scope, ports, inherited):
        direction = _last(port, "direction")
        facing = inherited
        if direction is not None:
            text = unquote(direction.text).strip()
            if text and text not in DIRECTIONS:
                self.add(direction, trail, f"direction : {direction.text} is not input, output, inout or internal")
            facing = text or inherited
        if port.type == "bus":
            kind = _last(port, "bus_type")
            if kind is None:
                self.add(port, trail[:-1], "bus group without bus_type, on which OpenSTA stops with a "
                         "segmentation fault")
            elif unquote(kind.text).strip() and unquote(kind.text).strip() not in known["types"]:
                self.add(kind, trail, f"bus_type : {kind.text} names no type group defined before its cell or in it")
        self._names(port, trail, scope)
        for child in port.statements:
            if not isinstance(child, Group):
                continue
            if child.type == "timing":
                self._timing(child, trail + (child,), known, scope, ports, port, facing)
            elif child.type == "internal_power":
                self._names(child, trail + (child,), scope)
                for table in child.statements:
                    if isinstance(table, Group) and table.type in ("rise_power", "fall_power", "power"):
                        self._table(table, trail + (child,), "power", known)
            elif child.type == "pin" and port.type in ("bus", "bundle"):
                self._port(child, trail + (child,), known, scope, ports, facing)

    def _timing(self, timing, trail, known, scope, ports, port, direction):
        parent = trail[:-1]
        kind = _last(timing, "timing_type")
        timing_type = "combinational"
        if kind is not None:
            timing_type = unquote(kind.text).strip()
            if timing_type not in TIMING_TYPES:
                self.add(kind, trail, f"timing_type : {kind.text} is no timing type that OpenSTA knows")
                timing_type = "combinational"
        sense = _last(timing, "timing_sense")
        if sense is not None and unquote(sense.text).strip() not in SENSES:
            self.add(sense, trail, f"timing_sense : {sense.text} is not positive_unate, negative_unate or "
                     f"non_unate")
        if timing_type == "combinational" and direction == "input":
            self.add(timing, parent, f"timing group of timing_type combinational to the input {port.type} "
                     f"{port.name}")
        related = {name: _last(timing, name) for name in ("related_pin", "related_bus_pins")}
        if timing_type not in UNRELATED and not any(a is not None and unquote(a.text).split()
                                                    for a in related.values()):
            self.add(timing, parent, f"timing group of timing_type {timing_type} without related_pin or "
                     f"related_bus_pins")
        self._names(timing, trail, scope)
        for name, attribute in related.items():
            for pin in unquote(attribute.text).split() if attribute is not None else ():
                if ports.output(pin, port, crossed=name == "related_bus_pins"):
                    self.add(attribute, trail, f"{name} : {attribute.text} names {pin}, an output, which OpenSTA "
                             f"does not take as the start of a timing arc")
                    break
        if not self.tables:
            return
        tables = {}
        for child in timing.statements:
            if isinstance(child, Group):
                tables.setdefault(child.type, []).append(child)
        # OpenSTA reads the first table of a name, and none from a group without a template name
        first = {kind: groups[0] for kind, groups in tables.items()}
        read = {kind for kind, group in first.items() if group.names}
        found = False
        for edge in EDGES:
            gate = (f"cell_{edge}", f"{edge}_transition")
            if read & set(gate):
                found = True
                if timing_type in GATES and not set(gate) <= read:
                    present, absent = gate if gate[0] in read else gate[::-1]
                    self.add(timing, parent, f"timing group of timing_type {timing_type} with {present} and "
                             f"without {absent}")
            found = found or f"{edge}_constraint" in read
        if not found:
            self.add(timing, parent, f"timing group of timing_type {timing_type} without cell_rise, cell_fall, "
                     f"rise_transition, fall_transition, rise_constraint or fall_constraint")
        for edge in EDGES:
            gate = (f"cell_{edge}", f"{edge}_transition")
            if gate[0] in tables or gate[1] in tables:
                for name in gate:
                    self._table(first.get(name), trail, "delay", known, GATE_AXES)
                for spread in SPREADS:
                    for name in (f"ocv_{spread}_cell_{edge}", f"ocv_{spread}_{edge}_transition"):
                        for table in _taken(tables, name):
                            self._table(table, trail, "delay", known, GATE_AXES)
                for number in ("", "1", "2"):
                    self._table(first.get(f"receiver_capacitance{number}_{edge}"), trail, "delay", known)
            if f"{edge}_constraint" in tables:
                self._table(first[f"{edge}_constraint"], trail, "delay", known, CHECK_AXES)
                for spread in SPREADS:
                    # sic, the names OpenSTA reads
                    for table in _taken(tables, f"ocv_{spread}_{edge}_constraiint"):
                        self._table(table, trail, "delay", known, CHECK_AXES)
        for edge in EDGES:
            current = first.get(f"output_current_{edge}")
            for vector in current.statements if current is not None else ():
                if isinstance(vector, Group) and vector.type == "vector" \
                        and _last(vector, "reference_time") is not None:
                    self._table(vector, trail + (current,), "output_current", known)

    # tables

    def _table(self, group, trail, kind, known, axes=None):
        if group is None or not group.names:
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
            return
        taken = [axis[0] for axis in template.axes if axis is not None]
        if axes is not None and any(variable not in axes for variable in taken):
            variable = next(variable for variable in taken if variable not in axes)
            model = "a constraint table" if axes is CHECK_AXES else "a delay or transition table"
            self.add(group, trail, f"{group.type} ({name}) is indexed by {variable}, which OpenSTA does not take "
                     f"for {model}")

    def _index(self, index, trail):
        """The numbers of the index attribute INDEX; one that does not rise strictly is a finding."""
        numbers, fault = _rising(tuple(index.texts))
        if not numbers:
            self.add(index, trail, f"{index.name} () holds no number")
        elif fault:
            self.add(index, trail, f"{index.name} does not rise strictly: {fault}")
        return numbers


class _Ports:
    """The direction and three_state of each port group of a cell, in the order that OpenSTA reads
    them, to tell a related pin that is an output as OpenSTA sees it while it reads a timing group."""

    def __init__(self, cell):
        self.order = {}
        self.ports = {}
        self._collect(cell, None)

    def _collect(self, group, inherited):
        for child in group.statements:
            if not isinstance(child, Group) or child.type not in PORTS:
                continue
            direction = _last(child, "direction")
            facing = unquote(direction.text).strip() if direction is not None else ""
            facing = facing or inherited
            self.order[id(child)] = len(self.order)
            for name in child.names:
                self.ports[unquote(name).strip()] = (child, facing)
            if child.type in ("bus", "bundle"):
                self._collect(child, facing)

    def output(self, name, port, crossed):
        """Whether the related pin NAME of a timing group in PORT is an output when OpenSTA reads
        the group. A three_state turns an output into a three-state pin once its port group is
        read, and a related bus to a bus or bundle (CROSSED, related_bus_pins) is taken bit by bit
        without the check."""
        found = self.ports.get(name)
        bit = None
        if found is None:
            bit = BIT.fullmatch(name)
            found = self.ports.get(bit.group(1)) if bit else None
        if found is None:
            return False
        group, direction = found
        if direction != "output":
            return False
        if crossed and bit is None and group.type in ("bus", "bundle") and port.type in ("bus", "bundle"):
            return False
        three_state = _last(group, "three_state")
        if three_state is not None and unquote(three_state.text).strip() \
                and self.order[id(group)] <= self.order[id(port)]:
            return False
        return True


def _taken(tables, name):
    """The tables of NAME that OpenSTA reads: every sigma table, each early or late, else the first."""
    found = tables.get(name, [])
    return found if name.startswith("ocv_sigma_") else found[:1]


def _read_in_chunks(statements, chunks):
    """The ids of the library's attributes that OpenSTA reads: in each chunk, the last simple
    attribute of each name and the first complex attribute."""
    read = {}
    for statement, chunk in zip(statements, chunks):
        if isinstance(statement, Attribute):
            read[(chunk, "simple", statement.name)] = id(statement)
        elif isinstance(statement, ComplexAttribute):
            read.setdefault((chunk, "complex", statement.name), id(statement))
    return set(read.values())


@functools.lru_cache(maxsize=4096)
def _referred(name, text):
    """The names that the attribute NAME of TEXT refers to, and why its expression does not read,
    or an empty text; a library repeats most of its conditions."""
    try:
        return tuple(names(Attribute(name, text), "")), ""
    except LibertyError as error:
        return (), str(error).split(": ", 1)[-1]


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
    """The first attribute NAME of GROUP of KIND, or None; OpenSTA reads the first complex attribute."""
    for statement in group.statements:
        if type(statement) is kind and statement.name == name:
            return statement
    return None


def _last(group, name):
    """The last simple attribute NAME of GROUP, the one that OpenSTA reads, or None."""
    found = None
    for statement in group.statements:
        if type(statement) is Attribute and statement.name == name:
            found = statement
    return found


def _items(text):
    """The items of one value of a number list: a quoted list, or one bare number."""
    if text.startswith('"'):
        return [item for item in LIST_SEPARATORS.split(unquote(text)) if item]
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
