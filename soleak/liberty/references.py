"""Names that a cell's attributes refer to: each must be a pin or a state variable of the cell,
and a power pin a pg_pin of it.

OpenSTA warns on a function that names no port of its cell and may then stop, so a library
whose edit removed a pin that other statements still name is refused before it is written.
A name that the source already holds is written as read, with a warning.
"""

import re

from soleak.liberty.expressions import ExpressionError, parse_expression
from soleak.liberty.model import Attribute, Group, LibertyError, join, segments, unquote

EXPRESSIONS = (
    "function", "three_state", "x_function", "state_function", "when", "next_state", "clocked_on",
    "clocked_on_also", "clear", "preset", "enable", "enable_also", "data_in",
)
PIN_LISTS = ("related_pin", "related_bus_pins")
POWER_PINS = ("related_power_pin", "related_ground_pin", "related_pg_pin")
PIN_GROUPS = ("pin", "bus", "bundle")
STATE_GROUPS = ("ff", "latch", "ff_bank", "latch_bank")
BIT = re.compile(r"(.+)\[\d+(?::\d+)?\]")


class Scope:
    """The pins, power pins and state variables of a cell or test_cell, without those of a
    test_cell inside it."""

    def __init__(self, group):
        self.names = set()
        self.power = set()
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
            self._collect(statement)

    def knows(self, name):
        if name in self.names:
            return True
        bit = BIT.fullmatch(name)
        return bool(bit) and bit.group(1) in self.names


def _plain(text):
    return unquote(text.strip()).strip()


def unknown_references(library, cells=None):
    """(path, attribute, name) of every reference in LIBRARY to no pin or state of its cell, where
    path is that of the group that holds the attribute; with CELLS, only in the cells of those paths."""
    found = []
    for segment, statement in zip(segments(library.statements), library.statements):
        if isinstance(statement, Group) and statement.type == "cell" and (cells is None or segment in cells):
            _scope(statement, segment, found)
    return found


def _scope(group, path, found):
    scope = Scope(group)
    _check(group, path, scope, found)


def _check(group, path, scope, found):
    for segment, statement in zip(segments(group.statements), group.statements):
        where = join(path, segment)
        if isinstance(statement, Group):
            if statement.type == "test_cell":
                _scope(statement, where, found)
            else:
                _check(statement, where, scope, found)
            continue
        if not isinstance(statement, Attribute):
            continue
        for name in _names(statement, where):
            if statement.name in POWER_PINS:
                if name not in scope.power:
                    found.append((path, statement.name, name))
            elif not scope.knows(name):
                found.append((path, statement.name, name))


def _names(attribute, where):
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
