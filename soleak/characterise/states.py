"""The cell's sequential description, its reachable states and the input sequences that reach them."""

from collections import deque
from dataclasses import dataclass
from itertools import product

from soleak import SoleakError
from soleak.liberty.expressions import parse_expression

MEASURED_TYPES = ("combinational", "rising_edge", "falling_edge", "clear", "preset")
SEARCH_LIMIT = 100000


class StateError(SoleakError):
    pass


def _level(text):
    text = text.strip().strip('"').upper()
    if text in ("L", "0"):
        return False
    if text in ("H", "1"):
        return True
    raise StateError(f"clear_preset_var {text!r} is neither L nor H")


@dataclass(frozen=True)
class State:
    """Input levels and stored values, each a tuple of (name, bool) in the cell's order."""

    inputs: tuple
    stored: tuple

    def assignment(self):
        return dict(self.inputs) | dict(self.stored)

    def label(self):
        return "&".join(("" if v else "!") + k for k, v in self.inputs + self.stored)


class Sequential:
    """An ff or latch group with the cell's input and output pins."""

    def __init__(self, cell):
        self.name = cell.name
        self.inputs = []
        self.functions = {}
        for pin in cell.pins():
            direction = pin.get("direction")
            if direction == "input":
                self.inputs.append(pin.name)
            elif direction == "output":
                text = pin.get("function")
                if text is None:
                    raise StateError(f"{self.name}: output {pin.name} has no function")
                self.functions[pin.name] = parse_expression(text)
        flops = cell.groups("ff")
        latches = cell.groups("latch")
        if len(flops) + len(latches) != 1:
            raise StateError(f"{self.name}: expected one ff or latch group")
        group = (flops or latches)[0]
        self.kind = group.type
        if len(group.names) != 2:
            raise StateError(f"{self.name}: {group.type} group needs two variable names")
        self.variables = tuple(group.names)

        def expression(name, required=False):
            text = group.get(name)
            if text is None:
                if required:
                    raise StateError(f"{self.name}: {group.type} group has no {name}")
                return None
            return parse_expression(text)

        if self.kind == "ff":
            self.clock = expression("clocked_on", True)
            self.data = expression("next_state", True)
        else:
            self.clock = expression("enable", True)
            self.data = expression("data_in", True)
        self.clear = expression("clear")
        self.preset = expression("preset")
        both = (group.get("clear_preset_var1"), group.get("clear_preset_var2"))
        self.both = None if None in both else (_level(both[0]), _level(both[1]))

    def stored_values(self):
        """Every value of the stored variables that the description allows."""
        values = [(True, False), (False, True)]
        if self.both is not None and self.both not in values:
            values.append(self.both)
        return values

    def next_stored(self, before, after, stored):
        """Stored values after the inputs change from BEFORE to AFTER (dicts)."""
        names = self.variables
        state = dict(zip(names, stored))
        clear = self.clear is not None and self.clear.evaluate(after | state)
        preset = self.preset is not None and self.preset.evaluate(after | state)
        if clear and preset:
            if self.both is None:
                raise StateError(f"{self.name}: clear and preset together, with no clear_preset_var")
            return self.both
        if clear:
            return (False, True)
        if preset:
            return (True, False)
        if self.kind == "ff":
            if not self.clock.evaluate(before | state) and self.clock.evaluate(after | state):
                value = self.data.evaluate(before | state)
                return (value, not value)
            return tuple(stored)
        if self.clock.evaluate(after | state):
            value = self.data.evaluate(after | state)
            return (value, not value)
        return tuple(stored)

    def holds(self, inputs, stored):
        """Whether STORED can stand with INPUTS held, given clear and preset. The variables
        differ except where clear and preset together give clear_preset_var values."""
        stored = tuple(stored)
        if stored[0] == stored[1]:
            state = dict(zip(self.variables, stored))
            both = all(e is not None and e.evaluate(inputs | state) for e in (self.clear, self.preset))
            if not both:
                return False
        return self.next_stored(inputs, inputs, stored) == stored

    def outputs(self, inputs, stored):
        values = dict(inputs) | dict(zip(self.variables, stored))
        return {pin: function.evaluate(values) for pin, function in self.functions.items()}

    def state(self, inputs, stored):
        return State(
            tuple((name, bool(inputs[name])) for name in self.inputs),
            tuple(zip(self.variables, (bool(v) for v in stored))),
        )

    def plan(self, target, start=None, beliefs=None):
        """Input assignments, one input changed a step, that take the cell to the state TARGET.
        From START (a dict of inputs) with any stored value in BELIEFS; with no START, from
        whichever input levels at power-up give the shortest sequence that works for every
        stored value those levels allow. Returns the start levels and the assignment after
        each step."""
        goal = (tuple(v for _, v in target.inputs), frozenset([tuple(v for _, v in target.stored)]))
        if start is None:
            firsts = []
            for levels in product((False, True), repeat=len(self.inputs)):
                held = dict(zip(self.inputs, levels))
                allowed = [s for s in self.stored_values() if self.holds(held, s)]
                firsts.append((levels, frozenset(allowed)))
        else:
            firsts = [(tuple(bool(start[name]) for name in self.inputs), frozenset(map(tuple, beliefs)))]
        queue = deque(firsts)
        previous = {first: None for first in firsts}
        while queue:
            node = queue.popleft()
            if node == goal:
                steps = []
                while previous[node] is not None:
                    steps.append(dict(zip(self.inputs, node[0])))
                    node = previous[node]
                return dict(zip(self.inputs, node[0])), steps[::-1]
            if len(previous) > SEARCH_LIMIT:
                break
            levels, held = node
            before = dict(zip(self.inputs, levels))
            for index in range(len(self.inputs)):
                changed = list(levels)
                changed[index] = not changed[index]
                after = dict(zip(self.inputs, changed))
                reached = frozenset(self.next_stored(before, after, s) for s in held)
                following = (tuple(changed), reached)
                if following not in previous:
                    previous[following] = node
                    queue.append(following)
        raise StateError(f"{self.name}: no input sequence reaches {target.label()}")

    def arc_states(self, related, timing_type, when, pin, edge, sense=None):
        """Every state from which one change of RELATED moves PIN in direction EDGE
        ('rise' or 'fall') as TIMING_TYPE describes, and in which WHEN holds."""
        if timing_type not in MEASURED_TYPES:
            raise StateError(f"{self.name}: timing_type {timing_type} is not measured")
        if related not in self.inputs:
            raise StateError(f"{self.name}: related_pin {related} is not an input")
        condition = parse_expression(when) if when else None
        others = [name for name in self.inputs if name != related]
        found = []
        for levels in product((False, True), repeat=len(others)):
            for start_level in (False, True):
                before = dict(zip(others, levels)) | {related: start_level}
                after = before | {related: not start_level}
                if not self._edge_fits(timing_type, related, start_level, sense, edge, before, after):
                    continue
                for stored in self.stored_values():
                    if not self.holds(before, stored):
                        continue
                    old = self.outputs(before, stored)
                    new = self.outputs(after, self.next_stored(before, after, stored))
                    if old[pin] == new[pin] or new[pin] != (edge == "rise"):
                        continue
                    if condition is not None:
                        values = before | dict(zip(self.variables, stored)) | old
                        if not condition.evaluate(values):
                            continue
                    found.append(self.state(before, stored))
        return found

    def _edge_fits(self, timing_type, related, start_level, sense, edge, before, after):
        rising = not start_level
        if timing_type == "rising_edge":
            return rising
        if timing_type == "falling_edge":
            return not rising
        if timing_type in ("clear", "preset"):
            # the timing type names the output's change: Q_N takes a preset arc from the ff's clear
            if (timing_type == "clear") != (edge == "fall"):
                return False
            state = dict(zip(self.variables, (False, True)))
            for expression in (self.clear, self.preset):
                if expression is not None and related in expression.names():
                    if not expression.evaluate(before | state) and expression.evaluate(after | state):
                        return True
            return False
        if sense == "positive_unate":
            return rising == (edge == "rise")
        if sense == "negative_unate":
            return rising != (edge == "rise")
        return True


def slowest(states, delays):
    """The state slowest at the most points; DELAYS[state] is a list of delays at common points.
    A tie goes to the larger sum of delays, then to the first state."""
    if not states:
        raise StateError("no state to choose from")
    points = {len(delays[s]) for s in states}
    if len(points) != 1:
        raise StateError("states were screened at different numbers of points")
    wins = {s: 0 for s in states}
    for index in range(points.pop()):
        worst = max(states, key=lambda s: delays[s][index])
        wins[worst] += 1
    return max(states, key=lambda s: (wins[s], sum(delays[s])))
