"""Where two side states give unequal delays and transitions, the tables and the fixed sample's
direct runs take the slowest of them at each point, whatever the order of the states."""

from pathlib import Path

import numpy as np
import pytest

from soleak.characterise.arcs import Rows
from soleak.characterise.sample import DirectRuns
from soleak.characterise.states import Sequential
from soleak.liberty.parse import parse_file

CASES = Path(__file__).parent / "cases"
SLEWS = [0.1, 0.5]
LOADS = [0.01, 0.05]
# delay and transition of Q by state and (slew, load): the slowest state changes from point
# to point, and delay and transition have different slowest states at every point
Q_FALLS = {
    "low clock": {(0.1, 0.01): (0.2, 0.5), (0.1, 0.05): (0.4, 0.3), (0.5, 0.01): (0.3, 0.6), (0.5, 0.05): (0.7, 0.8)},
    "high clock": {(0.1, 0.01): (0.3, 0.4), (0.1, 0.05): (0.35, 0.45), (0.5, 0.01): (0.25, 0.65), (0.5, 0.05): (0.75, 0.7)},
}
SLOWEST = {(0.1, 0.01): (0.3, 0.5), (0.1, 0.05): (0.4, 0.45), (0.5, 0.01): (0.3, 0.65), (0.5, 0.05): (0.75, 0.8)}
# Q_N rises slower than any Q value, so that a read of the wrong pin shows
Q_N_RISES = (9.0, 9.0)


def flop():
    return Sequential(parse_file(CASES / "sequential.lib").cell("made_ff_clear_preset"))


def side_states(sequential):
    """The two states of the clear arc of Q that differ in the clock, by name."""
    free = {"D": False, "CLR_B": True, "PRE_B": True}
    return {
        "low clock": sequential.state(free | {"CK": False}, (True, False)),
        "high clock": sequential.state(free | {"CK": True}, (True, False)),
    }


class ClearOfQ:
    """The clear group of Q, with its side states in a chosen order."""

    pin, related, key, when = "Q", "CLR_B", "Q/CLR_B/clear", None
    kinds = ("cell_fall", "fall_transition")
    edges = ("fall",)

    def __init__(self, states):
        self.order = list(states)

    def states(self, sequential, edge):
        return self.order


class StandInBench:
    """Builds no deck. read() gives each segment the chosen delay and transition of its state
    at its probe's slew and load."""

    def __init__(self, sequential, names):
        self.sequential = sequential
        self.names = {state: name for name, state in names.items()}

    def loads(self, load):
        return {pin: load for pin in self.sequential.functions}

    def deck(self, name, probes, netlist_name=None, part=None):
        return name, probes

    def read(self, result, probes):
        values = {}
        for probe in probes:
            for index, segment in enumerate(probe.segments):
                point = (segment.edge.slew, probe.loads["Q"])
                assert segment.edge.outputs == (("Q", False), ("Q_N", True))
                values[(probe.label, index, "Q")] = Q_FALLS[self.names[segment.target]][point]
                values[(probe.label, index, "Q_N")] = Q_N_RISES
        return values


ORDERS = [("low clock", "high clock"), ("high clock", "low clock")]


@pytest.mark.parametrize("order", ORDERS, ids=["low first", "high first"])
def test_rows_take_the_slowest_state(order):
    sequential = flop()
    states = side_states(sequential)
    arc = ClearOfQ(states[name] for name in order)
    winners = {(arc.key, "fall"): arc.order}
    rows = Rows([arc], winners, SLEWS, LOADS, StandInBench(sequential, states), "Q.CLR_B.0")
    assert rows.states == arc.order and len(rows.decks) == len(SLEWS)
    tables = rows.read([None] * len(rows.decks))[arc.key]
    for slot, kind in enumerate(arc.kinds):
        expected = [[SLOWEST[(slew, load)][slot] for load in LOADS] for slew in SLEWS]
        np.testing.assert_array_equal(tables[kind], expected)


@pytest.mark.parametrize("order", ORDERS, ids=["low first", "high first"])
def test_direct_runs_take_the_slowest_state(order):
    sequential = flop()
    states = side_states(sequential)
    arc = ClearOfQ(states[name] for name in order)
    sample = [(f"{slew},{load}", slew, load) for slew in SLEWS for load in LOADS]
    direct = DirectRuns(arc, sample, StandInBench(sequential, states), "kit.sp", "Q.CLR_B.clear.0")
    assert len(direct.decks) == len(SLEWS)
    found = direct.read([None] * len(direct.decks))
    assert found == {("fall", slew, load): SLOWEST[(slew, load)] for slew in SLEWS for load in LOADS}
