from functools import lru_cache
from itertools import product
from pathlib import Path

import pytest

from soleak import kit
from soleak.characterise.arcs import arcs_of
from soleak.characterise.states import Sequential, StateError, slowest
from soleak.liberty.operations import subset
from soleak.liberty.parse import parse_file, parse_text

CASES = Path(__file__).parent / "cases"
CELL = "sg13g2_dfrbp_2"


@lru_cache(maxsize=None)
def skeleton():
    """The kit's typ_1p20V_25C library cut down to sg13g2_dfrbp_2, shared by the bench tests."""
    library, _ = subset(parse_file(kit.stdcell_liberty("typ_1p20V_25C")), [CELL])
    return library


@lru_cache(maxsize=None)
def made_cells():
    return parse_file(CASES / "sequential.lib")


def dfrbp():
    return Sequential(skeleton().cell(CELL))


def made(name):
    return Sequential(made_cells().cell(name))


def labels(states):
    return sorted(state.label() for state in states)


def every_state(sequential):
    """Every input assignment with every stored value that holds under it."""
    found = []
    for levels in product((False, True), repeat=len(sequential.inputs)):
        inputs = dict(zip(sequential.inputs, levels))
        for stored in sequential.stored_values():
            if sequential.holds(inputs, stored):
                found.append(sequential.state(inputs, stored))
    return found


def liberty_states(sequential):
    """States that Liberty allows: IQN is the complement of IQ unless clear and preset are
    both active, where both take the clear_preset_var values."""
    found = []
    for state in every_state(sequential):
        inputs, stored = dict(state.inputs), tuple(v for _, v in state.stored)
        both = (
            sequential.clear is not None and sequential.preset is not None
            and sequential.clear.evaluate(inputs) and sequential.preset.evaluate(inputs)
        )
        if stored[0] != stored[1] or both:
            found.append(state)
    return found


def replay(sequential, target, start, steps, beliefs=None):
    """Walk STEPS from START for every stored value START allows; each must end in TARGET."""
    if beliefs is None:
        beliefs = [s for s in sequential.stored_values() if sequential.holds(start, s)]
    assert beliefs
    goal_inputs = dict(target.inputs)
    goal_stored = tuple(v for _, v in target.stored)
    for stored in beliefs:
        levels, value = dict(start), tuple(stored)
        for step in steps:
            assert sum(levels[name] != step[name] for name in sequential.inputs) == 1
            value = sequential.next_stored(levels, step, value)
            levels = dict(step)
        assert levels == goal_inputs
        assert value == goal_stored


# sg13g2_dfrbp_2 from the kit's skeleton

def test_dfrbp_description():
    sequential = dfrbp()
    assert sequential.kind == "ff"
    assert sequential.inputs == ["CLK", "D", "RESET_B"]
    assert sequential.variables == ("IQ", "IQN")
    assert sequential.both is None
    assert sequential.stored_values() == [(True, False), (False, True)]


ARC_STATES = {
    ("Q/CLK/rising_edge", "rise"): ["!CLK&D&RESET_B&!IQ&IQN"],
    ("Q/CLK/rising_edge", "fall"): ["!CLK&!D&RESET_B&IQ&!IQN"],
    ("Q_N/CLK/rising_edge", "rise"): ["!CLK&!D&RESET_B&IQ&!IQN"],
    ("Q_N/CLK/rising_edge", "fall"): ["!CLK&D&RESET_B&!IQ&IQN"],
    ("Q/RESET_B/clear", "fall"): [
        "!CLK&!D&RESET_B&IQ&!IQN", "!CLK&D&RESET_B&IQ&!IQN", "CLK&!D&RESET_B&IQ&!IQN", "CLK&D&RESET_B&IQ&!IQN",
    ],
    ("Q_N/RESET_B/preset", "rise"): [
        "!CLK&!D&RESET_B&IQ&!IQN", "!CLK&D&RESET_B&IQ&!IQN", "CLK&!D&RESET_B&IQ&!IQN", "CLK&D&RESET_B&IQ&!IQN",
    ],
}


def test_dfrbp_arc_states():
    sequential = dfrbp()
    found = {}
    for arc in arcs_of(skeleton().cell(CELL)):
        for edge in arc.edges:
            found[(arc.key, edge)] = labels(arc.states(sequential, edge))
    assert found == {key: sorted(value) for key, value in ARC_STATES.items()}


@pytest.mark.parametrize("key", ["Q/RESET_B/clear", "Q_N/RESET_B/preset"])
def test_asynchronous_side_states_leave_clock_and_data_free(key):
    sequential = dfrbp()
    (arc,) = [a for a in arcs_of(skeleton().cell(CELL)) if a.key == key]
    (edge,) = arc.edges
    states = arc.states(sequential, edge)
    assert len(states) == 4
    assert {(dict(s.inputs)["CLK"], dict(s.inputs)["D"]) for s in states} == set(product((False, True), repeat=2))
    assert all(dict(s.inputs)["RESET_B"] and dict(s.stored)["IQ"] and not dict(s.stored)["IQN"] for s in states)


def test_dfrbp_holds():
    sequential = dfrbp()
    clear = {"CLK": False, "D": True, "RESET_B": False}
    assert sequential.holds(clear, (False, True))
    assert not sequential.holds(clear, (True, False))
    free = clear | {"RESET_B": True}
    assert sequential.holds(free, (True, False)) and sequential.holds(free, (False, True))
    assert len(every_state(sequential)) == 12


def test_dfrbp_next_stored():
    sequential = dfrbp()
    low = {"CLK": False, "D": True, "RESET_B": True}
    high = low | {"CLK": True}
    assert sequential.next_stored(low, high, (False, True)) == (True, False)
    assert sequential.next_stored(high, low, (False, True)) == (False, True)
    assert sequential.next_stored(low, low | {"RESET_B": False}, (True, False)) == (False, True)
    cleared = low | {"RESET_B": False}
    assert sequential.next_stored(cleared, cleared | {"CLK": True}, (False, True)) == (False, True)
    assert sequential.outputs(low, (True, False)) == {"Q": True, "Q_N": False}


def test_dfrbp_plans_reach_every_state():
    sequential = dfrbp()
    for target in every_state(sequential):
        start, steps = sequential.plan(target)
        replay(sequential, target, start, steps)


def test_dfrbp_plans_from_a_known_state():
    sequential = dfrbp()
    states = every_state(sequential)
    for origin, target in product(states, repeat=2):
        start = dict(origin.inputs)
        stored = tuple(v for _, v in origin.stored)
        begin, steps = sequential.plan(target, start, [stored])
        assert begin == start
        replay(sequential, target, start, steps, [stored])


def test_unmeasured_timing_type_fails():
    with pytest.raises(StateError, match="setup_rising is not measured"):
        dfrbp().arc_states("D", "setup_rising", None, "Q", "rise")


def test_related_pin_that_is_no_input_fails():
    with pytest.raises(StateError, match="Q_N is not an input"):
        dfrbp().arc_states("Q_N", "combinational", None, "Q", "rise")


# made-up latch

def test_latch_follows_data_while_enabled():
    latch = made("made_latch")
    assert (latch.kind, latch.inputs) == ("latch", ["D", "G"])
    closed = {"D": False, "G": False}
    transparent = {"D": False, "G": True}
    assert latch.next_stored(closed, transparent, (True, False)) == (False, True)
    assert latch.next_stored(transparent, transparent | {"D": True}, (False, True)) == (True, False)
    assert latch.next_stored(closed, closed | {"D": True}, (False, True)) == (False, True)
    # closing the gate keeps the value it passed last
    assert latch.next_stored({"D": True, "G": True}, {"D": True, "G": False}, (True, False)) == (True, False)
    assert latch.holds(closed, (True, False)) and latch.holds(closed, (False, True))
    assert latch.holds(transparent, (False, True)) and not latch.holds(transparent, (True, False))


def test_latch_arc_states():
    latch = made("made_latch")
    assert labels(latch.arc_states("D", "combinational", None, "Q", "rise", "positive_unate")) == ["!D&G&!IQ&IQN"]
    assert labels(latch.arc_states("D", "combinational", None, "Q", "fall", "positive_unate")) == ["D&G&IQ&!IQN"]
    assert latch.arc_states("D", "combinational", None, "Q", "rise", "negative_unate") == []
    assert labels(latch.arc_states("G", "rising_edge", None, "Q", "rise")) == ["D&!G&!IQ&IQN"]
    assert labels(latch.arc_states("G", "rising_edge", None, "Q", "fall")) == ["!D&!G&IQ&!IQN"]
    assert latch.arc_states("G", "falling_edge", None, "Q", "rise") == []


def test_latch_when_condition():
    latch = made("made_latch")
    assert labels(latch.arc_states("G", "rising_edge", "D", "Q", "rise")) == ["D&!G&!IQ&IQN"]
    assert latch.arc_states("G", "rising_edge", "!D", "Q", "rise") == []


def test_latch_plans():
    latch = made("made_latch")
    states = every_state(latch)
    assert len(states) == 6
    for target in states:
        start, steps = latch.plan(target)
        replay(latch, target, start, steps)


# made-up flip-flop with clear, preset and clear_preset_var

CLEAR, PRESET = {"CLR_B": False, "PRE_B": True}, {"CLR_B": True, "PRE_B": False}
BOTH, NEITHER = {"CLR_B": False, "PRE_B": False}, {"CLR_B": True, "PRE_B": True}


def levels(ck=False, d=False, **rest):
    return {"CK": ck, "D": d} | rest


def test_clear_preset_description():
    ff = made("made_ff_clear_preset")
    assert ff.inputs == ["CK", "D", "CLR_B", "PRE_B"]
    assert ff.both == (False, False)
    assert ff.stored_values() == [(True, False), (False, True), (False, False)]


def test_clear_preset_next_stored():
    ff = made("made_ff_clear_preset")
    for stored in ff.stored_values():
        assert ff.next_stored(levels(**NEITHER), levels(**CLEAR), stored) == (False, True)
        assert ff.next_stored(levels(**NEITHER), levels(**PRESET), stored) == (True, False)
        assert ff.next_stored(levels(**CLEAR), levels(**BOTH), stored) == (False, False)
        assert ff.next_stored(levels(**PRESET), levels(**BOTH), stored) == (False, False)
    # releasing one of the two leaves the other in charge
    assert ff.next_stored(levels(**BOTH), levels(**PRESET), (False, False)) == (True, False)
    assert ff.next_stored(levels(**BOTH), levels(**CLEAR), (False, False)) == (False, True)
    # the clock captures D only with both released, and clear wins over the clock
    assert ff.next_stored(levels(d=True, **NEITHER), levels(ck=True, d=True, **NEITHER), (False, True)) == (True, False)
    assert ff.next_stored(levels(d=True, **CLEAR), levels(ck=True, d=True, **CLEAR), (False, True)) == (False, True)
    assert ff.next_stored(levels(**PRESET), levels(ck=True, **PRESET), (True, False)) == (True, False)


def test_clear_preset_outputs_and_holds():
    ff = made("made_ff_clear_preset")
    assert ff.outputs(levels(**BOTH), (False, False)) == {"Q": False, "Q_N": False}
    assert ff.holds(levels(**BOTH), (False, False))
    assert not ff.holds(levels(**BOTH), (True, False)) and not ff.holds(levels(**BOTH), (False, True))
    assert ff.holds(levels(**CLEAR), (False, True)) and not ff.holds(levels(**CLEAR), (True, False))
    assert ff.holds(levels(**PRESET), (True, False)) and not ff.holds(levels(**PRESET), (False, True))


def test_clear_preset_arcs():
    ff = made("made_ff_clear_preset")
    clear = ff.arc_states("CLR_B", "clear", None, "Q", "fall")
    preset = ff.arc_states("PRE_B", "preset", None, "Q", "rise")
    assert clear and preset
    assert all(dict(s.inputs)["CLR_B"] and dict(s.stored)["IQ"] for s in clear)
    assert all(dict(s.inputs)["PRE_B"] and not dict(s.stored)["IQ"] for s in preset)
    # a preset edge cannot make a clear arc
    assert ff.arc_states("PRE_B", "clear", None, "Q", "fall") == []
    # clear while preset holds IQ high gives the clear_preset_var value, so Q falls and Q_N stays low
    held = labels(ff.arc_states("CLR_B", "clear", "!PRE_B", "Q", "fall"))
    assert held == ["!CK&!D&CLR_B&!PRE_B&IQ&!IQN", "!CK&D&CLR_B&!PRE_B&IQ&!IQN",
                    "CK&!D&CLR_B&!PRE_B&IQ&!IQN", "CK&D&CLR_B&!PRE_B&IQ&!IQN"]
    assert ff.arc_states("CLR_B", "preset", "!PRE_B", "Q_N", "rise") == []


def test_clear_preset_value_stands_only_under_both():
    ff = made("made_ff_clear_preset")
    assert not ff.holds(levels(**NEITHER), (False, False))


def test_clear_preset_arc_states_are_reachable():
    ff = made("made_ff_clear_preset")
    for related, timing_type, pin, edge in [
        ("CK", "rising_edge", "Q", "rise"), ("CK", "rising_edge", "Q", "fall"),
        ("CLR_B", "clear", "Q", "fall"), ("PRE_B", "preset", "Q", "rise"),
        ("CLR_B", "preset", "Q_N", "rise"), ("PRE_B", "clear", "Q_N", "fall"),
    ]:
        for target in ff.arc_states(related, timing_type, None, pin, edge):
            start, steps = ff.plan(target)
            replay(ff, target, start, steps)


def test_clear_preset_plans():
    ff = made("made_ff_clear_preset")
    states = liberty_states(ff)
    # four clock and data levels, by two stored values released and one under clear, preset or both
    assert len(states) == 4 * (2 + 1 + 1 + 1)
    for target in states:
        start, steps = ff.plan(target)
        replay(ff, target, start, steps)


def test_clear_and_preset_without_clear_preset_var_fail():
    text = (CASES / "sequential.lib").read_text()
    text = text.replace("      clear_preset_var1 : L;\n      clear_preset_var2 : L;\n", "")
    ff = Sequential(parse_text(text).cell("made_ff_clear_preset"))
    assert ff.both is None
    with pytest.raises(StateError, match="no clear_preset_var"):
        ff.next_stored(levels(**CLEAR), levels(**BOTH), (False, True))


def test_unknown_clear_preset_var_fails():
    text = (CASES / "sequential.lib").read_text().replace("clear_preset_var2 : L;", "clear_preset_var2 : X;")
    with pytest.raises(StateError, match="neither L nor H"):
        Sequential(parse_text(text).cell("made_ff_clear_preset"))


def test_output_without_function_fails():
    text = (CASES / "sequential.lib").read_text().replace('      function : "IQN";\n', "")
    with pytest.raises(StateError, match="Q_N has no function"):
        Sequential(parse_text(text).cell("made_ff_clear_preset"))


# made-up toggle flip-flop

def test_toggle_cannot_be_planned():
    toggle = made("made_toggle")
    assert toggle.next_stored({"CK": False}, {"CK": True}, (True, False)) == (False, True)
    with pytest.raises(StateError, match="no input sequence reaches"):
        toggle.plan(toggle.state({"CK": False}, (True, False)))


# slowest

def test_slowest_takes_the_most_wins_in_both_orders():
    delays = {"a": [4.0, 4.0, 1.0, 4.0], "b": [1.0, 1.0, 5.0, 1.0]}
    assert slowest(["a", "b"], delays) == "a"
    assert slowest(["b", "a"], delays) == "a"


def test_slowest_wins_over_a_larger_sum():
    delays = {"a": [2.0, 2.0, 1.0], "b": [1.0, 1.0, 9.0]}
    assert slowest(["a", "b"], delays) == "a"
    assert slowest(["b", "a"], delays) == "a"


def test_slowest_tie_goes_to_the_larger_sum():
    delays = {"a": [1.0, 5.0], "b": [2.0, 3.0]}
    assert slowest(["a", "b"], delays) == "a"
    assert slowest(["b", "a"], delays) == "a"


def test_slowest_full_tie_goes_to_the_first():
    delays = {"a": [1.0, 2.0], "b": [2.0, 1.0]}
    assert slowest(["a", "b"], delays) == "a"
    assert slowest(["b", "a"], delays) == "b"


def test_slowest_of_nothing_fails():
    with pytest.raises(StateError, match="no state"):
        slowest([], {})


def test_slowest_of_unequal_screenings_fails():
    with pytest.raises(StateError, match="different numbers of points"):
        slowest(["a", "b"], {"a": [1.0, 2.0], "b": [1.0]})
