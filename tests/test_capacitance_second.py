import math
import re
from pathlib import Path

import numpy as np
import pytest

from soleak import kit
from soleak.characterise import capacitance
from soleak.characterise.capacitance import (
    LEAD, MAX_STEP, RAIL, SLOW_RAMP, TAIL, WAVES, CapacitanceError, held_states, slow_ramp, slow_ramp_deck,
    slow_ramp_figures, slow_ramp_read,
)
from soleak.corners import load_corner
from soleak.spice.runner import Result
from soleak.steps import sample
from soleak.steps.sample import second_capacitance
from soleak.verdicts import CAPACITANCE_PCT, SampleError, compare_capacitance

from test_capacitance import expected
from test_states import CELL, dfrbp

CORNER_DIR = Path(__file__).parents[1] / "corners"
UNIT = 1e-12
# capacitances in library units by held state of D; the largest fall is above the largest rise
RISING = [1.3e-3, 0.7e-3, 1.9e-3, 1.1e-3, 0.9e-3, 1.5e-3]
FALLING = [1.2e-3, 2.1e-3, 0.8e-3, 1.0e-3, 1.7e-3, 0.6e-3]
ORDERS = {
    "fall largest": (RISING, FALLING),
    "rise largest": (FALLING, RISING),
    "fall largest, states reversed": (RISING[::-1], FALLING[::-1]),
    "rise largest, states reversed": (FALLING[::-1], RISING[::-1]),
}
SOURCE = re.compile(r"^vin(\d+)_(\w+) n(\d+)_(\w+) 0 pwl\((.*)\)$")


def corner():
    return load_corner("typ_1p20V_25C", CORNER_DIR)


def kit_deck(pin="D", ramp=SLOW_RAMP):
    return slow_ramp_deck(dfrbp(), corner(), UNIT, kit.stdcell_spice(), pin, "second", ramp)


def sources(text):
    found = {}
    for line in text.splitlines():
        match = SOURCE.match(line)
        if match:
            number, pin, node_number, node_pin, points = match.groups()
            assert (number, pin) == (node_number, node_pin)
            values = [float(x) for x in points.split()]
            found[(int(number), pin)] = list(zip(values[0::2], values[1::2]))
    return found


def level_at(points, time):
    times, values = zip(*points)
    return float(np.interp(time, times, values))


# the deck

def test_deck_holds_one_instance_a_held_state_and_the_kits_spice_file():
    deck, plan = kit_deck()
    lines = deck.text.splitlines()
    states = held_states(dfrbp(), "D")
    assert plan.states == states and len(states) == 6
    assert [line.split()[0] for line in lines if line.startswith("xcell")] == [f"xcell{n}" for n in range(6)]
    # by name, as the other decks: the kit's .spiceinit puts its SPICE folder on the source path
    assert f".include {kit.stdcell_spice().name}" in lines
    assert not any(line.startswith(".include") and CELL + ".sp" in line for line in lines)
    assert deck.files == {} and deck.outputs == [WAVES] and deck.transient
    assert ".options chgtol=1e-18" in lines
    assert any(line.startswith(f"tran {MAX_STEP:g} ") and line.endswith(f" 0 {MAX_STEP:g}") for line in lines)
    assert "xcell0 n0_q n0_q_n n0_clk n0_d n0_reset_b vdd vss sg13g2_dfrbp_2" in lines


def test_windows_start_before_the_ramp_and_end_well_after_it():
    deck, plan = kit_deck()
    rise, fall = plan.windows
    assert (rise.rise, fall.rise) == (True, False)
    for window in plan.windows:
        assert window.ramp_to - window.ramp_from == pytest.approx(SLOW_RAMP, rel=1e-12)
        assert window.ramp_from - window.start == pytest.approx(LEAD, rel=1e-12)
        assert window.end - window.ramp_to == pytest.approx(TAIL, rel=1e-12)
    assert rise.end <= fall.start
    assert TAIL >= SLOW_RAMP and LEAD > 0


def test_the_ramp_is_slower_than_the_first_methods():
    # the first method's full swing at the kit's middle slew, 0.3294 ns between 20% and 80%
    assert SLOW_RAMP > 0.3294e-9 / 0.6 * 5


def test_sources_reach_each_held_state_before_the_window():
    deck, plan = kit_deck()
    found = sources(deck.text)
    rise, fall = plan.windows
    for number, state in enumerate(plan.states):
        for pin, level in state.inputs:
            points = found[(number, pin.lower())]
            assert level_at(points, rise.start) == (1.2 if level else 0.0)
            if pin != "D":
                assert all(value == (1.2 if level else 0.0) for time, value in points if time >= rise.start)
        d = found[(number, "d")]
        assert level_at(d, rise.ramp_from) == 0.0 and level_at(d, rise.ramp_to) == 1.2
        assert level_at(d, fall.ramp_from) == 1.2 and level_at(d, fall.ramp_to) == 0.0
        late = [time for time, _ in d if time > rise.start]
        assert late == pytest.approx([rise.ramp_from, rise.ramp_to, fall.ramp_from, fall.ramp_to], rel=1e-8)
        # one unmeasured cycle of the same ramp before the windows
        early = [(time, value) for time, value in d if time <= rise.start]
        changes = [(a, b) for a, b in zip(early, early[1:]) if a[1] != b[1]]
        assert [(a[1], b[1]) for a, b in changes][-2:] == [(0.0, 1.2), (1.2, 0.0)]
        assert [b[0] - a[0] for a, b in changes][-2:] == pytest.approx([SLOW_RAMP, SLOW_RAMP], rel=1e-8)
        assert changes[-1][1][0] <= rise.start - TAIL


def test_deck_of_another_pin_uses_its_own_held_states():
    deck, plan = kit_deck("CLK")
    assert plan.pin == "CLK" and plan.states == held_states(dfrbp(), "CLK")
    assert "let current0 = i(vin0_clk)" in deck.text.splitlines()


def test_ports_that_differ_from_the_liberty_pins_fail(tmp_path):
    spice = tmp_path / "other.spice"
    spice.write_text(".subckt sg13g2_dfrbp_2 Q CLK D RESET_B VDD VSS\n.ends\n")
    with pytest.raises(CapacitanceError, match="differ from the ports"):
        slow_ramp_deck(dfrbp(), corner(), UNIT, spice, "D", "second")


def test_a_spice_file_without_the_cell_fails(tmp_path):
    spice = tmp_path / "other.spice"
    spice.write_text(".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n")
    with pytest.raises(CapacitanceError, match="no subcircuit sg13g2_dfrbp_2"):
        slow_ramp_deck(dfrbp(), corner(), UNIT, spice, "D", "second")
    with pytest.raises(CapacitanceError, match="no SPICE file"):
        slow_ramp_deck(dfrbp(), corner(), UNIT, tmp_path / "missing.spice", "D", "second")


def test_ports_on_continuation_lines(tmp_path):
    spice = tmp_path / "other.spice"
    spice.write_text(".subckt sg13g2_dfrbp_2 Q Q_N CLK\n+ D RESET_B VDD VSS\n.ends\n")
    deck, _ = slow_ramp_deck(dfrbp(), corner(), UNIT, spice, "D", "second")
    assert "xcell0 n0_q n0_q_n n0_clk n0_d n0_reset_b vdd vss sg13g2_dfrbp_2" in deck.text.splitlines()


# reading made-up waveforms

def write_waves(folder, plan, rising, falling, change=None):
    """A waveform file as ngspice would write it for PLAN, where the source of each state delivers
    a triangle of current over each ramp whose charge is the capacitance times the swing."""
    vdd = plan.vdd
    stop = plan.windows[-1].end
    marks = [0.0, stop]
    for window in plan.windows:
        marks += [window.start, window.ramp_from, (window.ramp_from + window.ramp_to) / 2, window.ramp_to, window.end]
    time = np.unique(np.concatenate([np.arange(0.0, stop, 0.25e-9), marks]))
    rise, fall = plan.windows
    columns = {"time": time}
    for number, outputs in enumerate(plan.expected):
        columns[f"pin{number}"] = np.interp(
            time, [0, rise.ramp_from, rise.ramp_to, fall.ramp_from, fall.ramp_to, stop], [0, 0, vdd, vdd, 0, 0])
        current = np.zeros_like(time)
        for window, value in ((rise, rising[number]), (fall, falling[number])):
            peak = 2 * value * UNIT * vdd / (window.ramp_to - window.ramp_from) * (-1 if window.rise else 1)
            middle = (window.ramp_from + window.ramp_to) / 2
            current += np.interp(time, [window.ramp_from, middle, window.ramp_to], [0, peak, 0], left=0, right=0)
        columns[f"current{number}"] = current
        for output, high in outputs.items():
            columns[f"out{number}_{output.lower()}"] = np.full_like(time, vdd if high else 0.0)
    if change:
        change(columns)
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{columns[name][row]:.8e}" for name in names) for row in range(len(time))]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / WAVES).write_text("\n".join(lines) + "\n")
    return Result(folder, {})


@pytest.mark.parametrize("order", ORDERS)
def test_reading_gives_each_states_capacitance_back(tmp_path, order):
    rising, falling = ORDERS[order]
    _, plan = kit_deck()
    result = write_waves(tmp_path, plan, rising, falling)
    found_rising, found_falling = slow_ramp_read(result, plan)
    assert found_rising == pytest.approx(rising, rel=1e-6)
    assert found_falling == pytest.approx(falling, rel=1e-6)


class WavesRunner:
    """Stands in for ngspice: writes the made-up waveforms of the plan it was given."""

    def __init__(self, folder, plan, rising, falling):
        self.folder, self.plan, self.rising, self.falling = folder, plan, rising, falling
        self.decks = []

    def run(self, decks):
        self.decks += decks
        return [write_waves(self.folder / deck.name, self.plan, self.rising, self.falling) for deck in decks]


@pytest.mark.parametrize("order", ORDERS)
def test_second_method_picks_least_and_largest_of_each_edge(tmp_path, order):
    rising, falling = ORDERS[order]
    _, plan = kit_deck()
    runner = WavesRunner(tmp_path, plan, rising, falling)
    found = slow_ramp(dfrbp(), corner(), UNIT, kit.stdcell_spice(), runner, "D", "second")
    for name, value in expected(rising, falling).items():
        assert found[name] == pytest.approx(value, rel=1e-6), name
    assert found["states"] == 6 and found["ramp"] == SLOW_RAMP
    assert found["window"] == pytest.approx([-LEAD, SLOW_RAMP + TAIL])


@pytest.mark.parametrize("order", ORDERS)
def test_second_method_selection(order):
    rising, falling = ORDERS[order]
    found = slow_ramp_figures(rising, falling)
    assert found == expected(rising, falling)


def test_second_method_selection_of_the_made_up_values():
    found = slow_ramp_figures(RISING, FALLING)
    assert found["capacitance"] == 2.1e-3
    assert (found["rise_capacitance"], found["fall_capacitance"]) == (1.9e-3, 2.1e-3)
    assert found["rise_capacitance_range"] == [0.7e-3, 1.9e-3]
    assert found["fall_capacitance_range"] == [0.6e-3, 2.1e-3]


@pytest.mark.parametrize("rising, falling", [([], []), ([1e-3], []), ([1e-3, 2e-3], [1e-3])])
def test_second_method_selection_of_missing_values_fails(rising, falling):
    with pytest.raises(CapacitanceError, match="rising and"):
        slow_ramp_figures(rising, falling)


def test_a_missing_waveform_file_fails(tmp_path):
    _, plan = kit_deck()
    with pytest.raises(CapacitanceError, match="no waveform file"):
        slow_ramp_read(Result(tmp_path, {}), plan)


def drop(name):
    def change(columns):
        del columns[name]
    return change


def garble(name, row, value):
    def change(columns):
        columns[name] = columns[name].astype(object)
        columns[name][row] = value
    return change


def replace(name, function):
    def change(columns):
        columns[name] = function(columns["time"], columns[name])
    return change


@pytest.mark.parametrize("change, message", [
    (drop("current3"), "header"),
    (drop("out5_q_n"), "header"),
    (garble("current2", 40, math.nan), "not finite"),
    (garble("pin1", 7, math.inf), "not finite"),
])
def test_a_missing_or_non_finite_column_fails(tmp_path, change, message):
    _, plan = kit_deck()
    result = write_waves(tmp_path, plan, RISING, FALLING, change)
    with pytest.raises(CapacitanceError, match=message):
        slow_ramp_read(result, plan)


def test_a_garbled_field_fails(tmp_path):
    _, plan = kit_deck()
    result = write_waves(tmp_path, plan, RISING, FALLING)
    path = result.file(WAVES)
    lines = path.read_text().splitlines()
    garbled = list(lines)
    garbled[30] = garbled[30].replace("e", "x", 1)
    path.write_text("\n".join(garbled) + "\n")
    with pytest.raises(CapacitanceError, match="could not convert"):
        slow_ramp_read(result, plan)
    lines[30] = " ".join(lines[30].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CapacitanceError, match=r"charge.txt:31: 24 fields, expected 25"):
        slow_ramp_read(result, plan)
    path.write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(CapacitanceError, match="1 data rows, two or more needed"):
        slow_ramp_read(result, plan)


def test_a_run_that_stops_short_fails(tmp_path):
    _, plan = kit_deck()
    result = write_waves(tmp_path, plan, RISING, FALLING)
    path = result.file(WAVES)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(CapacitanceError, match="outside the run"):
        slow_ramp_read(result, plan)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_charge_of_the_wrong_sign_fails(tmp_path, edge):
    _, plan = kit_deck()
    window = plan.windows[0 if edge == "rise" else 1]
    flip = replace("current4", lambda t, i: np.where((t >= window.start) & (t <= window.end), -i, i))
    result = write_waves(tmp_path, plan, RISING, FALLING, flip)
    with pytest.raises(CapacitanceError, match=f"on the {edge} of D"):
        slow_ramp_read(result, plan)


def test_no_charge_fails(tmp_path):
    _, plan = kit_deck()
    result = write_waves(tmp_path, plan, RISING, FALLING, replace("current0", lambda t, i: 0 * i))
    with pytest.raises(CapacitanceError, match="gives -?0 on the rise of D"):
        slow_ramp_read(result, plan)


def test_a_pin_that_does_not_swing_fails(tmp_path):
    _, plan = kit_deck()
    rise = plan.windows[0]
    short = replace("pin2", lambda t, v: np.minimum(v, 0.9 * 1.2))
    result = write_waves(tmp_path, plan, RISING, FALLING, short)
    with pytest.raises(CapacitanceError, match="swings"):
        slow_ramp_read(result, plan)
    assert rise.ramp_to > rise.ramp_from


def off_rail(plan, number, output, moment, factor):
    """Moves OUTPUT of state NUMBER off its rail by FACTOR times the limit at MOMENT alone."""
    rail = 1.2 if plan.expected[number][output] else 0.0
    offset = (-1 if rail else 1) * RAIL * 1.2 * factor

    def change(columns):
        near = np.abs(columns["time"] - moment) < 1e-13
        assert near.sum() == 1
        columns[f"out{number}_{output.lower()}"] = np.where(near, rail + offset, rail)
    return change


@pytest.mark.parametrize("number, output", [(0, "Q"), (1, "Q_N"), (1, "Q"), (5, "Q_N")])
@pytest.mark.parametrize("moment", ["before the rise", "between the edges", "after the fall"])
def test_an_output_off_its_rail_fails(tmp_path, number, output, moment):
    _, plan = kit_deck()
    rise, fall = plan.windows
    assert rise.end == pytest.approx(fall.start, abs=1e-18)
    at = {"before the rise": rise.start, "between the edges": rise.end, "after the fall": fall.end}[moment]
    past = write_waves(tmp_path / "past", plan, RISING, FALLING, off_rail(plan, number, output, at, 1.001))
    with pytest.raises(CapacitanceError, match=f"{re.escape(plan.states[number].label())}, {output} is .* V at {at:.4g} s"):
        slow_ramp_read(past, plan)
    inside = write_waves(tmp_path / "inside", plan, RISING, FALLING, off_rail(plan, number, output, at, 0.999))
    slow_ramp_read(inside, plan)


def test_time_that_runs_backwards_fails(tmp_path):
    _, plan = kit_deck()
    result = write_waves(tmp_path, plan, RISING, FALLING, replace("time", lambda t, _: np.concatenate([t[:9], t[10:11], t[9:10], t[11:]])))
    with pytest.raises(CapacitanceError, match="time runs backwards"):
        slow_ramp_read(result, plan)


# the comparison of the written figures

def written(values=None):
    figures = {
        "capacitance": 2.1e-3, "rise_capacitance": 1.9e-3, "fall_capacitance": 2.1e-3,
        "rise_capacitance_range": [0.7e-3, 1.9e-3], "fall_capacitance_range": [0.6e-3, 2.1e-3],
        "states": 6, "slew": 0.3294,
    }
    return {"D": figures | (values or {}), "CLK": {"capacitance": 3.7e-3}}


def direct():
    return slow_ramp_figures(RISING, FALLING) | {"states": 6, "ramp": SLOW_RAMP, "window": [-LEAD, SLOW_RAMP + TAIL]}


FIGURES = [
    ("capacitance", None), ("rise_capacitance", None), ("fall_capacitance", None),
    ("rise_capacitance_range", 0), ("rise_capacitance_range", 1),
    ("fall_capacitance_range", 0), ("fall_capacitance_range", 1),
]


def scaled(name, end, factor):
    figures = written()["D"]
    if end is None:
        return {name: figures[name] * factor}
    values = list(figures[name])
    values[end] *= factor
    return {name: values}


def test_bound_is_the_designs():
    assert CAPACITANCE_PCT == 5.0


def test_equal_figures_pass_and_keep_the_result_fields():
    result = compare_capacitance(written(), "D", direct())
    assert result["pass"] is True
    assert [row["figure"] for row in result["compared"]] == [
        "capacitance", "rise_capacitance", "fall_capacitance",
        "rise_capacitance_range least", "rise_capacitance_range largest",
        "fall_capacitance_range least", "fall_capacitance_range largest",
    ]
    assert all(row["pin"] == "D" and row["error_pct"] == 0 for row in result["compared"])
    assert result["pin"] == "D" and result["error_pct"] == 0
    assert result["worst"]["figure"] == "capacitance"
    assert (result["method"], result["slew"], result["ramp"], result["states"]) == ("slow ramp", 0.3294, SLOW_RAMP, 6)
    assert result["window"] == [-LEAD, SLOW_RAMP + TAIL]


@pytest.mark.parametrize("name", ["rise_capacitance_range", "fall_capacitance_range"])
def test_swapped_least_and_largest_fail(name):
    swapped = written()["D"][name][::-1]
    result = compare_capacitance(written({name: swapped}), "D", direct())
    assert result["pass"] is False
    assert result["worst"]["figure"].startswith(name)


@pytest.mark.parametrize("name, end", FIGURES)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_figure_off_by_a_factor_of_two_fails(name, end, factor):
    result = compare_capacitance(written(scaled(name, end, factor)), "D", direct())
    assert result["pass"] is False
    assert result["error_pct"] == pytest.approx(100 * (factor - 1))


@pytest.mark.parametrize("name, end", FIGURES)
@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_five_percent_passes_and_just_past_fails(name, end, sign):
    inside = compare_capacitance(written(scaled(name, end, 1 + sign * 0.05 * (1 - 1e-6))), "D", direct())
    assert inside["pass"] is True
    assert inside["error_pct"] == pytest.approx(sign * 5 * (1 - 1e-6))
    past = compare_capacitance(written(scaled(name, end, 1 + sign * 0.05 * (1 + 1e-6))), "D", direct())
    assert past["pass"] is False
    assert past["worst"]["share"] > 1


def test_the_percentage_is_of_the_second_method():
    # 5.1% above the second method misses, though it is within 5% of the written value
    result = compare_capacitance(written(scaled("capacitance", None, 1.051)), "D", direct())
    assert result["pass"] is False


def test_the_worst_is_the_largest_difference_in_both_orders():
    first = compare_capacitance(written(scaled("capacitance", None, 1.03) | scaled("fall_capacitance", None, 0.96)), "D", direct())
    assert first["worst"]["figure"] == "fall_capacitance" and first["pass"] is True
    second = compare_capacitance(written(scaled("capacitance", None, 0.96) | scaled("fall_capacitance", None, 1.03)), "D", direct())
    assert second["worst"]["figure"] == "capacitance"


@pytest.mark.parametrize("values, message", [
    ({"capacitance": None}, "capacitance is None"),
    ({"rise_capacitance": math.nan}, "rise_capacitance is nan"),
    ({"fall_capacitance": math.inf}, "fall_capacitance is inf"),
    ({"fall_capacitance": "0.002"}, "fall_capacitance is '0.002'"),
    ({"rise_capacitance_range": [0.7e-3]}, "not a least and a largest"),
    ({"fall_capacitance_range": None}, "not a least and a largest"),
    ({"fall_capacitance_range": [0.6e-3, math.nan]}, "largest is nan"),
])
def test_a_missing_or_garbled_written_figure_fails(values, message):
    figures = written(values)
    with pytest.raises(SampleError, match=re.escape(message)):
        compare_capacitance(figures, "D", direct())


def test_a_missing_written_pin_fails():
    with pytest.raises(SampleError, match="no written capacitance of D"):
        compare_capacitance({"CLK": written()["D"]}, "D", direct())


def test_the_gate_runs_the_second_method_at_the_compared_pin(monkeypatch):
    calls = []

    def second(sequential, corner, unit, spice, runner, pin, name, ramp=SLOW_RAMP):
        calls.append((pin, Path(spice), name))
        return direct()

    def first(*arguments, **keywords):
        raise AssertionError("the gate ran the first method")

    monkeypatch.setattr(capacitance, "slow_ramp", second)
    monkeypatch.setattr(capacitance, "measure", first)
    bench = type("StandIn", (), {"sequential": dfrbp(), "corner": corner(),
                                 "header": type("Header", (), {"capacitance_unit": UNIT})})()
    result = second_capacitance(written(), bench, object(), "sg13g2_stdcell.spice")
    assert calls == [("D", kit.stdcell_spice(), "capacitance.second.D")]
    assert result["pass"] is True and result["pin"] == "D"
    assert sample.capacitance is capacitance
