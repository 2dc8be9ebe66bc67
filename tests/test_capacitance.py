import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from soleak.characterise import capacitance
from soleak.characterise.capacitance import CapacitanceError, compared_pin, held_states, measure, probes_for
from soleak.spice.runner import Deck, Result

from test_states import dfrbp, every_state, labels, made

HELD = {
    "CLK": [
        "!CLK&!D&RESET_B&!IQ&IQN", "!CLK&D&RESET_B&IQ&!IQN",
        "!CLK&!D&!RESET_B&!IQ&IQN", "!CLK&D&!RESET_B&!IQ&IQN",
    ],
    "D": [
        "!CLK&!D&RESET_B&IQ&!IQN", "!CLK&!D&RESET_B&!IQ&IQN", "!CLK&!D&!RESET_B&!IQ&IQN",
        "CLK&!D&RESET_B&IQ&!IQN", "CLK&!D&RESET_B&!IQ&IQN", "CLK&!D&!RESET_B&!IQ&IQN",
    ],
    "RESET_B": [
        "!CLK&!D&!RESET_B&!IQ&IQN", "!CLK&D&!RESET_B&!IQ&IQN",
        "CLK&!D&!RESET_B&!IQ&IQN", "CLK&D&!RESET_B&!IQ&IQN",
    ],
}


def quiet(sequential, state, pin):
    """Whether a rise and fall of PIN from STATE changes no stored value and no output."""
    low = dict(state.inputs)
    high = low | {pin: True}
    stored = tuple(v for _, v in state.stored)
    raised = sequential.next_stored(low, high, stored)
    lowered = sequential.next_stored(high, low, raised)
    outputs = [sequential.outputs(low, stored), sequential.outputs(high, raised), sequential.outputs(low, lowered)]
    return raised == stored and lowered == stored and outputs[0] == outputs[1] == outputs[2]


@pytest.mark.parametrize("pin", ["CLK", "D", "RESET_B"])
def test_held_states_of_dfrbp(pin):
    sequential = dfrbp()
    found = held_states(sequential, pin)
    assert labels(found) == sorted(HELD[pin])
    candidates = [s for s in every_state(sequential) if not dict(s.inputs)[pin]]
    assert labels(found) == labels([s for s in candidates if quiet(sequential, s, pin)])


@pytest.mark.parametrize("pin, expected", [
    ("D", ["!D&!G&!IQ&IQN", "!D&!G&IQ&!IQN"]),
    ("G", ["!D&!G&!IQ&IQN", "D&!G&IQ&!IQN"]),
])
def test_held_states_of_a_latch(pin, expected):
    assert labels(held_states(made("made_latch"), pin)) == sorted(expected)


def test_pin_that_always_changes_the_state_fails():
    with pytest.raises(CapacitanceError, match="no held state lets CK switch"):
        held_states(made("made_toggle"), "CK")


def test_probes_cycle_once_then_rise_and_fall():
    sequential = dfrbp()
    probes = probes_for(sequential, "CLK", 0.1)
    assert len(probes) == 4
    for probe in probes:
        assert [segment.measure for segment in probe.segments] == [False, False, True, True]
        assert [(s.target, s.edge) for s in probe.segments[:2]] == [(s.target, s.edge) for s in probe.segments[2:]]
        rise, fall = probe.segments[2:]
        assert (rise.edge.pin, rise.edge.rise, rise.edge.outputs) == ("CLK", True, ())
        assert (fall.edge.pin, fall.edge.rise, fall.edge.outputs) == ("CLK", False, ())
        assert dict(rise.target.inputs)["CLK"] is False and dict(fall.target.inputs)["CLK"] is True
        assert rise.target.stored == fall.target.stored
        assert probe.loads == {}


def test_compared_pin_of_dfrbp_is_d():
    assert compared_pin(dfrbp()) == "D"


def test_compared_pin_tie_goes_to_the_first_in_liberty_order():
    latch = made("made_latch")
    assert latch.inputs == ["D", "G"]
    assert len(held_states(latch, "D")) == len(held_states(latch, "G"))
    assert compared_pin(latch) == "D"


@pytest.mark.parametrize("counts, expected", [((2, 5, 3), "B"), ((5, 2, 3), "A"), ((3, 2, 5), "C"), ((4, 4, 1), "A")])
def test_compared_pin_takes_the_most_held_states(monkeypatch, counts, expected):
    stand_in = SimpleNamespace(name="stand_in", inputs=["A", "B", "C"])
    monkeypatch.setattr(capacitance, "held_states", lambda sequential, pin: [None] * dict(zip("ABC", counts))[pin])
    assert compared_pin(stand_in) == expected


# measure() on a stand-in bench

VDD = 1.2
UNIT = 1e-12
# capacitances in library units by held state of D; the largest fall is above the largest rise
RISING = [1.3e-3, 0.7e-3, 1.9e-3, 1.1e-3, 0.9e-3, 1.5e-3]
FALLING = [1.2e-3, 2.1e-3, 0.8e-3, 1.0e-3, 1.7e-3, 0.6e-3]


class StandInBench:
    """Gives each held state's charges from made-up capacitances: a rise draws a negative charge
    from the source, a fall returns a positive one."""

    def __init__(self, rising, falling, changes=None):
        self.sequential = dfrbp()
        self.corner = SimpleNamespace(vdd=VDD)
        self.header = SimpleNamespace(capacitance_unit=UNIT)
        self.rising, self.falling = rising, falling
        self.changes = changes or {}

    def deck(self, name, probes, netlist_name=None, options=(), part=None):
        self.options = options
        return Deck(name, ""), probes

    def read(self, result, probes):
        values = {}
        for number, probe in enumerate(probes):
            # the first cycle gives other charges, as a floating node's first rise would
            values[(probe.label, 0)] = -0.5 * self.rising[number] * UNIT * VDD
            values[(probe.label, 1)] = 0.5 * self.falling[number] * UNIT * VDD
            values[(probe.label, 2)] = -self.rising[number] * UNIT * VDD
            values[(probe.label, 3)] = self.falling[number] * UNIT * VDD
        for key, value in self.changes.items():
            if value is None:
                del values[key]
            else:
                values[key] = value
        return values


class StandInRunner:
    def run(self, decks):
        return [Result(Path(deck.name), {}) for deck in decks]


def expected(rising, falling):
    return {
        "capacitance": max(rising + falling),
        "rise_capacitance": max(rising),
        "fall_capacitance": max(falling),
        "rise_capacitance_range": [min(rising), max(rising)],
        "fall_capacitance_range": [min(falling), max(falling)],
    }


ORDERS = {
    "fall largest": (RISING, FALLING),
    "rise largest": (FALLING, RISING),
    "fall largest, states reversed": (RISING[::-1], FALLING[::-1]),
    "rise largest, states reversed": (FALLING[::-1], RISING[::-1]),
}


@pytest.mark.parametrize("order", ORDERS)
def test_measure_picks_least_and_largest_of_each_edge(order):
    rising, falling = ORDERS[order]
    found = measure(StandInBench(rising, falling), StandInRunner(), ["D"], 0.3294, "stand_in")["D"]
    assert len(held_states(dfrbp(), "D")) == len(rising)
    for name, value in expected(rising, falling).items():
        assert found[name] == pytest.approx(value, rel=1e-12), name
    assert (found["states"], found["slew"]) == (6, 0.3294)


def test_measure_holds_the_step_control_to_a_pins_charge():
    bench = StandInBench(RISING, FALLING)
    measure(bench, StandInRunner(), ["D"], 0.3294, "stand_in")
    assert bench.options == ("chgtol=1e-18",)


def test_measure_of_the_stand_in_figures():
    found = measure(StandInBench(RISING, FALLING), StandInRunner(), ["D"], 0.3294, "stand_in")["D"]
    assert found["capacitance"] == pytest.approx(2.1e-3)
    assert found["rise_capacitance"] == pytest.approx(1.9e-3)
    assert found["fall_capacitance"] == pytest.approx(2.1e-3)
    assert found["rise_capacitance_range"] == pytest.approx([0.7e-3, 1.9e-3])
    assert found["fall_capacitance_range"] == pytest.approx([0.6e-3, 2.1e-3])


@pytest.mark.parametrize("change, message", [
    ({("D/2", 3): None}, "no charge of D/2, segment 4"),
    ({("D/0", 2): None}, "no charge of D/0, segment 3"),
    ({("D/3", 2): math.nan}, "wrong sign or none"),
    ({("D/3", 3): math.inf}, "wrong sign or none"),
    ({("D/4", 2): 1e-15}, "wrong sign or none"),
    ({("D/4", 3): -1e-15}, "wrong sign or none"),
    ({("D/5", 3): 0.0}, "wrong sign or none"),
])
def test_measure_of_a_missing_non_finite_or_wrong_charge_fails(change, message):
    with pytest.raises(CapacitanceError, match=message):
        measure(StandInBench(RISING, FALLING, change), StandInRunner(), ["D"], 0.3294, "stand_in")
