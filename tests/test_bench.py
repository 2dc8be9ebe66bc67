import dataclasses
import re
from pathlib import Path

import pytest

from soleak import kit
from soleak.characterise.arcs import arcs_of
from soleak.characterise.bench import SETTLED, Bench, BenchError, Edge, Probe, Segment
from soleak.characterise.states import Sequential
from soleak.corners import load_corner
from soleak.liberty.header import Header
from soleak.spice import netlist
from soleak.spice.runner import Deck, Result, RunError, Runner

from test_states import CELL, skeleton

CORNER_DIR = Path(__file__).parents[1] / "corners"
NETLISTS = Path(__file__).parent / "cases" / "netlists" / "made_cells.sp"
VDD = 1.2
# thresholds that differ by edge and kind, so a swapped one gives another level
SKEWED = {
    "input_threshold_pct_rise": 0.40, "input_threshold_pct_fall": 0.60,
    "output_threshold_pct_rise": 0.45, "output_threshold_pct_fall": 0.55,
    "slew_lower_threshold_pct_rise": 0.10, "slew_upper_threshold_pct_rise": 0.90,
    "slew_lower_threshold_pct_fall": 0.30, "slew_upper_threshold_pct_fall": 0.70,
}
SOURCE = re.compile(r"^v(\d+)_(\w+) (\S+) 0 pwl\((.*)\)$")
DELAY = re.compile(
    r"^\.meas tran p(\d+)s0d0 trig v\((\w+)\) val=(\S+) td=\S+ (rise|fall)=1 targ v\((\w+)\) val=(\S+) td=\S+ (rise|fall)=1$"
)
TRANSITION = re.compile(
    r"^\.meas tran p(\d+)s0t0 trig v\((\w+)\) val=(\S+) td=\S+ (rise|fall)=1 targ v\((\w+)\) val=(\S+) td=\S+ (rise|fall)=1$"
)


def kit_header():
    return Header.read(skeleton())


def skewed_header():
    return dataclasses.replace(kit_header(), thresholds=dict(SKEWED), slew_derate=0.5)


def make_bench(folder, header=None, settle=2e-9):
    cell = skeleton().cell(CELL)
    path = netlist.write(CELL, folder / "netlists")
    fast = min(min(arc.index_1) for arc in arcs_of(cell))
    corner = load_corner("typ_1p20V_25C", CORNER_DIR)
    return Bench(Sequential(cell), netlist.read(path), header or kit_header(), corner, path, settle, fast)


def arc_state(bench, key, edge):
    (arc,) = [a for a in arcs_of(skeleton().cell(CELL)) if a.key == key]
    return arc.states(bench.sequential, edge)[0]


def two_probes(bench):
    """Clock to Q rising at 0.05 ns and 2 fF, clear to Q falling at 0.4 ns and 10 fF."""
    clock = arc_state(bench, "Q/CLK/rising_edge", "rise")
    clear = arc_state(bench, "Q/RESET_B/clear", "fall")
    return [
        Probe("clock", [Segment(clock, Edge("CLK", True, 0.05, (("Q", True),)))], {"Q": 0.002}),
        Probe("clear", [Segment(clear, Edge("RESET_B", False, 0.4, (("Q", False),)))], {"Q": 0.01}),
    ]


def sources(text):
    found = {}
    for line in text.splitlines():
        match = SOURCE.match(line)
        if match:
            number, pin, node, points = match.groups()
            assert node == f"p{number}_{pin}"
            found.setdefault((int(number), pin), []).append([float(x) for x in points.split()])
    return found


def crossing(points, level, after):
    """The first time after AFTER at which the piecewise-linear wave POINTS crosses LEVEL."""
    pairs = list(zip(points[0::2], points[1::2]))
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if t1 <= after or v0 == v1:
            continue
        if min(v0, v1) <= level <= max(v0, v1):
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError(f"no crossing of {level} after {after}")


# deck structure

def test_one_source_a_pin_and_probe(tmp_path):
    bench = make_bench(tmp_path)
    deck, _ = bench.deck("structure", two_probes(bench))
    found = sources(deck.text)
    assert sorted(found) == [(n, pin) for n in (0, 1) for pin in ("clk", "d", "reset_b")]
    assert all(len(waves) == 1 for waves in found.values())
    lines = deck.text.splitlines()
    assert [line for line in lines if line.startswith("v") and "pwl" not in line] == ["vdd vdd 0 1.2", "vss vss 0 0"]
    assert "x0 p0_q p0_q_n p0_clk p0_d p0_reset_b vdd vss sg13g2_dfrbp_2" in lines
    assert "x1 p1_q p1_q_n p1_clk p1_d p1_reset_b vdd vss sg13g2_dfrbp_2" in lines
    assert "c0_q p0_q 0 2e-15" in lines and "c1_q p1_q 0 1e-14" in lines
    assert f".include {CELL}.sp" in lines and ".lib cornerMOSlv.lib mos_tt" in lines and ".temp 25" in lines
    assert deck.files == {f"{CELL}.sp": tmp_path / "netlists" / f"{CELL}.sp"}
    assert deck.transient


@pytest.mark.parametrize("header, derate", [(kit_header, 1.0), (skewed_header, 0.5)])
def test_ramps_span_the_slew_between_thresholds(tmp_path, header, derate):
    bench = make_bench(tmp_path, header())
    deck, (probes, plans, timeline) = bench.deck("ramps", two_probes(bench))
    found = sources(deck.text)
    start = timeline.edges[0] - 1e-15
    thresholds = bench.header.thresholds
    # rising clock, 0.05 ns
    lower = crossing(found[(0, "clk")][0], thresholds["slew_lower_threshold_pct_rise"] * VDD, start)
    upper = crossing(found[(0, "clk")][0], thresholds["slew_upper_threshold_pct_rise"] * VDD, start)
    assert upper - lower == pytest.approx(0.05e-9 * derate, rel=1e-6)
    # falling reset, 0.4 ns, from the upper threshold down to the lower one
    upper = crossing(found[(1, "reset_b")][0], thresholds["slew_upper_threshold_pct_fall"] * VDD, start)
    lower = crossing(found[(1, "reset_b")][0], thresholds["slew_lower_threshold_pct_fall"] * VDD, start)
    assert lower - upper == pytest.approx(0.4e-9 * derate, rel=1e-6)
    # both edges start together
    assert crossing(found[(0, "clk")][0], 1e-9, start) == pytest.approx(timeline.edges[0], abs=1e-14)
    assert crossing(found[(1, "reset_b")][0], VDD - 1e-9, start) == pytest.approx(timeline.edges[0], abs=1e-14)


def changes(found):
    """Every input change of every probe as (start, end) of its ramp, in time order."""
    spans = []
    for (number, pin), waves in found.items():
        points = waves[0]
        pairs = list(zip(points[0::2], points[1::2]))
        spans += [(t0, t1) for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]) if v0 != v1]
    return sorted(set(spans))


def test_each_settle_time_runs_from_the_end_of_its_ramp(tmp_path):
    settle = 2e-9
    bench = make_bench(tmp_path, settle=settle)
    # the slow clear's sequence has several planned steps before its edge
    clear = arc_state(bench, "Q/RESET_B/clear", "fall")
    probes = [Probe("clear", [Segment(clear, Edge("RESET_B", False, 2.5, (("Q", False),)))], {"Q": 0.01})]
    deck, (_, plans, timeline) = bench.deck("settle", probes)
    spans = changes(sources(deck.text))
    assert len(spans) >= 3
    for (_, end), (start, _) in zip(spans, spans[1:]):
        assert start - end >= settle * (1 - 1e-9)
    assert timeline.stop - spans[-1][1] >= settle


@pytest.mark.parametrize("header", [kit_header, skewed_header])
def test_measures_at_the_library_thresholds(tmp_path, header):
    bench = make_bench(tmp_path, header())
    deck, _ = bench.deck("measures", two_probes(bench))
    level = {name: fraction * VDD for name, fraction in bench.header.thresholds.items()}
    delays = [DELAY.match(line).groups() for line in deck.text.splitlines() if DELAY.match(line)]
    transitions = [TRANSITION.match(line).groups() for line in deck.text.splitlines() if TRANSITION.match(line)]
    assert len(delays) == 2 and len(transitions) == 2
    clock, clear = delays
    assert clock[:2] + clock[3:5] + clock[6:] == ("0", "p0_clk", "rise", "p0_q", "rise")
    assert float(clock[2]) == pytest.approx(level["input_threshold_pct_rise"], rel=1e-6)
    assert float(clock[5]) == pytest.approx(level["output_threshold_pct_rise"], rel=1e-6)
    assert clear[:2] + clear[3:5] + clear[6:] == ("1", "p1_reset_b", "fall", "p1_q", "fall")
    assert float(clear[2]) == pytest.approx(level["input_threshold_pct_fall"], rel=1e-6)
    assert float(clear[5]) == pytest.approx(level["output_threshold_pct_fall"], rel=1e-6)
    rising, falling = transitions
    assert rising[1] == rising[4] == "p0_q" and rising[3] == rising[6] == "rise"
    assert float(rising[2]) == pytest.approx(level["slew_lower_threshold_pct_rise"], rel=1e-6)
    assert float(rising[5]) == pytest.approx(level["slew_upper_threshold_pct_rise"], rel=1e-6)
    assert falling[1] == falling[4] == "p1_q" and falling[3] == falling[6] == "fall"
    assert float(falling[2]) == pytest.approx(level["slew_upper_threshold_pct_fall"], rel=1e-6)
    assert float(falling[5]) == pytest.approx(level["slew_lower_threshold_pct_fall"], rel=1e-6)
    for number in (0, 1):
        names = [f"p{number}s0{tag}" for tag in ("b0", "a0", "b1", "a1", "d0", "t0")]
        assert set(names) <= set(deck.measures)
    assert len(deck.measures) == 12


# refusals

def test_edge_that_does_not_move_the_output_is_refused(tmp_path):
    bench = make_bench(tmp_path)
    held = bench.sequential.state({"CLK": False, "D": False, "RESET_B": True}, (False, True))
    with pytest.raises(BenchError, match="does not move Q as asked"):
        bench.deck("still", [Probe("still", [Segment(held, Edge("CLK", True, 0.05, (("Q", True),)))])])


def test_edge_that_moves_the_output_the_other_way_is_refused(tmp_path):
    bench = make_bench(tmp_path)
    state = arc_state(bench, "Q/CLK/rising_edge", "rise")
    with pytest.raises(BenchError, match="does not move Q as asked"):
        bench.deck("wrong", [Probe("wrong", [Segment(state, Edge("CLK", True, 0.05, (("Q", False),)))])])


def test_edge_from_the_level_it_goes_to_is_refused(tmp_path):
    bench = make_bench(tmp_path)
    high = bench.sequential.state({"CLK": True, "D": True, "RESET_B": True}, (False, True))
    with pytest.raises(BenchError, match="already at the level"):
        bench.deck("level", [Probe("level", [Segment(high, Edge("CLK", True, 0.05, (("Q", True),)))])])


def test_quiet_edge_that_changes_the_state_is_refused(tmp_path):
    bench = make_bench(tmp_path)
    state = arc_state(bench, "Q/CLK/rising_edge", "rise")
    with pytest.raises(BenchError, match="changes the cell's state"):
        bench.deck("loud", [Probe("loud", [Segment(state, Edge("CLK", True, 0.05))])])


def test_probes_with_different_segment_counts_are_refused(tmp_path):
    bench = make_bench(tmp_path)
    one, other = two_probes(bench)
    other.segments = other.segments * 2
    with pytest.raises(BenchError, match="different numbers of segments"):
        bench.deck("uneven", [one, other])
    with pytest.raises(BenchError, match="no probes"):
        bench.deck("empty", [])


def test_pins_that_differ_from_the_ports_are_refused(tmp_path):
    bench = make_bench(tmp_path)
    other = netlist.cut("made_inverter", NETLISTS)
    with pytest.raises(BenchError, match="differ from subcircuit ports"):
        Bench(bench.sequential, other, bench.header, bench.corner, bench.netlist, 2e-9, 0.05)


# reading results

def levels(changes=None):
    """Measured values as a clean run of TWO_PROBES would give them, with CHANGES applied."""
    values = {}
    # Q and Q_N before and after: clock takes Q up, clear takes it down
    for number, (before, after) in enumerate([((0, VDD), (VDD, 0)), ((VDD, 0), (0, VDD))]):
        for slot in (0, 1):
            values[f"p{number}s0b{slot}"] = before[slot]
            values[f"p{number}s0a{slot}"] = after[slot]
        values[f"p{number}s0d0"] = 1e-10 * (number + 1)
        values[f"p{number}s0t0"] = 2e-10 * (number + 1)
    return values | (changes or {})


@pytest.mark.parametrize("header, derate", [(kit_header, 1.0), (skewed_header, 0.5)])
def test_read_converts_to_library_units(tmp_path, header, derate):
    bench = make_bench(tmp_path, header())
    probes = two_probes(bench)
    deck, context = bench.deck("read", probes)
    values = levels()
    assert set(values) == set(deck.measures)
    found = bench.read(Result(tmp_path, values), context)
    assert found[("clock", 0, "Q")] == (pytest.approx(0.1, rel=1e-12), pytest.approx(0.2 / derate, rel=1e-12))
    assert found[("clear", 0, "Q")] == (pytest.approx(0.2, rel=1e-12), pytest.approx(0.4 / derate, rel=1e-12))


@pytest.mark.parametrize("name, rail, sign", [("p0s0b0", 0.0, 1), ("p0s0a0", VDD, -1), ("p1s0a1", VDD, -1)])
def test_read_off_the_rail_fails(tmp_path, name, rail, sign):
    assert SETTLED == 0.02
    bench = make_bench(tmp_path)
    probes = two_probes(bench)
    _, context = bench.deck("read", probes)
    off = rail + sign * SETTLED * VDD * (1 + 1e-6)
    with pytest.raises(RunError) as error:
        bench.read(Result(tmp_path, levels({name: off})), context)
    assert str(tmp_path) in str(error.value)
    inside = rail + sign * SETTLED * VDD * (1 - 1e-6)
    bench.read(Result(tmp_path, levels({name: inside})), context)


def test_read_of_a_level_at_the_other_rail_fails(tmp_path):
    bench = make_bench(tmp_path)
    probes = two_probes(bench)
    _, context = bench.deck("read", probes)
    with pytest.raises(RunError, match="probe clock, Q is 0 V after edge 1, expected 1.2 V"):
        bench.read(Result(tmp_path, levels({"p0s0a0": 0.0})), context)


# against a second ngspice run

HAND_DECK = """* sg13g2_dfrbp_2 clock to Q rising, written out by hand
.lib cornerMOSlv.lib mos_tt
.include {spice}
.temp 25
vdd vdd 0 1.2
vss vss 0 0
* clear until 1 ns, D high, then one clock edge at 3 ns
vreset reset_b 0 pwl(0 0 1n 0 1.02n 1.2)
vd d 0 1.2
vclk clk 0 pwl(0 0 3n 0 {top:.9g} 1.2)
x1 q q_n clk d reset_b vdd vss sg13g2_dfrbp_2
cq q 0 1f
.tran 1p 6n
.meas tran delay trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
.meas tran transition trig v(q) val=0.24 rise=1 targ v(q) val=0.96 rise=1
.meas tran low find v(q) at=2.9n
.meas tran high find v(q) at=6n
.control
set num_threads=1
run
.endc
.end
"""


@pytest.mark.ngspice
def test_clock_to_q_against_a_deck_written_by_hand(tmp_path):
    bench = make_bench(tmp_path)
    header = bench.header
    # the hand deck assumes the kit's header: 1 ns, 1 pF, 50% delay and 20 to 80% slew thresholds, no derate
    assert (header.time_unit, header.capacitance_unit, header.slew_derate) == (1e-9, 1e-12, 1.0)
    assert header.slew_thresholds(True) == (0.2, 0.8)
    assert header.input_threshold(True) == header.output_threshold(True) == 0.5
    slew = bench.fast_slew
    state = arc_state(bench, "Q/CLK/rising_edge", "rise")
    probe = Probe("clock", [Segment(state, Edge("CLK", True, slew, (("Q", True),)))], {"Q": 0.001})
    deck, context = bench.deck("bench", [probe])
    top = 3e-9 + slew * 1e-9 / 0.6
    hand = Deck("hand", HAND_DECK.format(spice=kit.stdcell_spice(), top=top), ["delay", "transition", "low", "high"])
    runner = Runner(tmp_path / "runs", jobs=2)
    measured, direct = runner.run([deck, hand])
    assert direct["low"] < 0.02 * VDD and direct["high"] > 0.98 * VDD
    delay, transition = bench.read(measured, context)[("clock", 0, "Q")]
    assert delay == pytest.approx(direct["delay"] / 1e-9, rel=0.05)
    assert transition == pytest.approx(direct["transition"] / 1e-9, rel=0.05)


def test_more_options_join_the_options_line(tmp_path):
    bench = make_bench(tmp_path)
    plain, _ = bench.deck("plain", two_probes(bench))
    more, _ = bench.deck("more", two_probes(bench), options=("chgtol=1e-18",))
    assert ".options trtol=0.1" in plain.text.splitlines()
    assert ".options trtol=0.1 chgtol=1e-18" in more.text.splitlines()
    assert plain.text.replace("plain", "more") == more.text.replace(" chgtol=1e-18", "")
