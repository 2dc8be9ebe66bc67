import pytest

from soleak.characterise.capacitance import CapacitanceError, held_states, probes_for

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


def test_probes_rise_then_fall():
    sequential = dfrbp()
    probes = probes_for(sequential, "CLK", 0.1)
    assert len(probes) == 4
    for probe in probes:
        rise, fall = probe.segments
        assert (rise.edge.pin, rise.edge.rise, rise.edge.outputs) == ("CLK", True, ())
        assert (fall.edge.pin, fall.edge.rise, fall.edge.outputs) == ("CLK", False, ())
        assert dict(rise.target.inputs)["CLK"] is False and dict(fall.target.inputs)["CLK"] is True
        assert rise.target.stored == fall.target.stored
        assert probe.loads == {}
