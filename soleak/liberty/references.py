"""Names that a cell's attributes refer to: each must be a pin or a state variable of the cell,
and a power pin a pg_pin of it.

OpenSTA warns on a function that names no port of its cell and may then stop. The reader
refuses such a name where OpenSTA looks it up (conformance.py), and the writer checks every
attribute here before it writes: a name that the source already holds is written as read, with
a warning, and one that an edit leaves, such as by removing a pin that other statements still
name, is refused.
"""

import re

from soleak.liberty.expressions import ExpressionError, parse_expression
from soleak.liberty.model import Attribute, Group, LibertyError, join, parse_number, segments, unquote

EXPRESSIONS = (
    "function", "three_state", "x_function", "state_function", "when", "next_state", "clocked_on",
    "clocked_on_also", "clear", "preset", "enable", "enable_also", "data_in",
)
PIN_LISTS = ("related_pin", "related_bus_pins")
POWER_PINS = ("related_power_pin", "related_ground_pin", "related_pg_pin")
PIN_GROUPS = ("pin", "bus", "bundle")
STATE_GROUPS = ("ff", "latch", "ff_bank", "latch_bank")
BIT = re.compile(r"(.+)\[(\d+)(?::(\d+))?\]")


class Scope:
    """The pins, power pins and state variables of a cell or test_cell, without those of a
    test_cell inside it, and the bits of each bus whose bus_type names a type group.

    TYPES gives the bit_from and bit_to of the library's type groups by name; a type group of
    the cell itself takes precedence, as OpenSTA looks there first.
    """

    def __init__(self, group, types=None):
        self.names = set()
        self.power = set()
        self.bits = {}
        self.types = dict(types or {})
        self.types.update(bus_types(group))
        self._collect(group)

    def _collect(self, group):
        for statement in group.statements:
            if not isinstance(statement, Group) or statement.type == "test_cell":
                continue
            if statement.type in PIN_GROUPS or statement.type in STATE_GROUPS:
                self.names.update(_plain(name) for name in statement.names)
            elif statement.type == "pg_pin":
                self.power.update(_plain(name) for name in statement.names)
            elif statement.type == "statetable" and len(statement.names) == 2:
                self.names.update(_plain(statement.names[1]).split())
            if statement.type == "bus":
                span = self.types.get(_plain(last(statement, "bus_type") or ""))
                if span is not None:
                    self.bits.update((_plain(name), span) for name in statement.names)
            elif statement.type == "bundle":
                for members in statement.attributes("members"):
                    self.names.update(_plain(text) for text in members.texts)
            self._collect(statement)

    def knows(self, name):
        """Whether NAME is a pin, bus, bundle or state variable, or a bit or range of bits of a
        bus; a bit outside the bus's type is not."""
        if name in self.names:
            return True
        bit = BIT.fullmatch(name)
        if not bit or bit.group(1) not in self.names:
            return False
        span = self.bits.get(bit.group(1))
        if span is None:
            return True
        low, high = sorted(span)
        return all(low <= int(index) <= high for index in bit.group(2, 3) if index is not None)

    def port(self, name):
        """Whether OpenSTA finds a port NAME in the cell: any of these or a pg_pin."""
        return self.knows(name) or name in self.power


def bus_types(group):
    """The bit_from and bit_to of each type group of GROUP that has both, by name."""
    found = {}
    for statement in group.groups("type"):
        span = bus_type(statement)
        if statement.names and span is not None:
            found[statement.name] = span
    return found


def bus_type(group):
    """The bit_from and bit_to of the type GROUP, or None where one is missing or not a number."""
    ends = []
    for name in ("bit_from", "bit_to"):
        number = parse_number(_plain(last(group, name) or ""))
        if number is None:
            return None
        ends.append(int(number))
    return tuple(ends)


def last(group, name):
    """The text of the last simple attribute NAME of GROUP, the one that OpenSTA reads, or None."""
    found = None
    for statement in group.statements:
        if type(statement) is Attribute and statement.name == name:
            found = statement.text
    return found


def _plain(text):
    return unquote(text.strip()).strip()


def unknown_references(library, cells=None):
    """(path, attribute, name) of every reference in LIBRARY to no pin or state of its cell, where
    path is that of the group that holds the attribute; with CELLS, only in the cells of those paths."""
    found = []
    types = bus_types(library)
    for segment, statement in zip(segments(library.statements), library.statements):
        if isinstance(statement, Group) and statement.type == "cell" and (cells is None or segment in cells):
            _scope(statement, segment, found, types)
    return found


def _scope(group, path, found, types):
    scope = Scope(group, types)
    _check(group, path, scope, found, types)


def _check(group, path, scope, found, types):
    for segment, statement in zip(segments(group.statements), group.statements):
        where = join(path, segment)
        if isinstance(statement, Group):
            if statement.type == "test_cell":
                _scope(statement, where, found, types)
            else:
                _check(statement, where, scope, found, types)
            continue
        if not isinstance(statement, Attribute):
            continue
        for name in names(statement, where):
            if statement.name in POWER_PINS:
                if name not in scope.power:
                    found.append((path, statement.name, name))
            elif not scope.knows(name):
                found.append((path, statement.name, name))


def names(attribute, where):
    """The names that ATTRIBUTE refers to; a garbled expression fails with WHERE, its path."""
    if attribute.name in EXPRESSIONS:
        try:
            return sorted(parse_expression(attribute.value).names())
        except ExpressionError as error:
            raise LibertyError(f"{where}: {error}") from None
    if attribute.name in PIN_LISTS:
        return attribute.value.split()
    if attribute.name in POWER_PINS:
        return [attribute.value.strip()]
    return []
