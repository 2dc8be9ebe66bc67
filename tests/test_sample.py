import math
from types import SimpleNamespace

import pytest

from soleak import verdicts
from soleak.characterise.arcs import BOUND_PCT, BOUND_PS
from soleak.characterise.sample import points
from soleak.steps import sample
from soleak.verdicts import SampleError, error_of, worst

SLEWS = [0.01, 0.03, 0.07, 0.15, 0.31, 0.63, 1.27]
LOADS = [0.001, 0.003, 0.009, 0.027, 0.081, 0.243, 0.5]
# tables in ns, so one picosecond is 0.001 of the time unit
PICOSECOND = 0.001


def test_points_of_a_seven_by_seven_grid():
    assert points(SLEWS, LOADS) == [
        ("fastest, lightest", 0.01, 0.001),
        ("fastest, heaviest", 0.01, 0.5),
        ("slowest, lightest", 1.27, 0.001),
        ("slowest, heaviest", 1.27, 0.5),
        ("centre", 0.15, 0.027),
        ("slowest, first midpoint", 1.27, 0.002),
        ("slowest, last midpoint", 1.27, 0.3715),
    ]


def test_points_of_a_one_entry_axis_fail():
    with pytest.raises(SampleError, match="two or more entries"):
        points([0.01], LOADS)
    with pytest.raises(SampleError, match="two or more entries"):
        points(SLEWS, [0.001])


def test_bounds_are_the_designs():
    assert (BOUND_PCT, BOUND_PS) == (5.0, 2.0)


# the percentage governs at 1 ns, the 2 ps floor at 10 ps
@pytest.mark.parametrize("direct, bound", [(1.0, 0.05), (0.01, 0.002)])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_the_bound_misses(direct, bound, sign):
    found = error_of(direct + sign * bound * (1 + 1e-6), direct, PICOSECOND)
    assert found["bound"] == pytest.approx(bound, rel=1e-12)
    assert found["share"] == pytest.approx(1 + 1e-6, rel=1e-9) and found["share"] > 1
    assert found["error"] == pytest.approx(sign * bound * (1 + 1e-6), rel=1e-9)
    assert found["error_pct"] == pytest.approx(100 * sign * bound * (1 + 1e-6) / direct, rel=1e-9)


@pytest.mark.parametrize("direct, bound", [(1.0, 0.05), (0.01, 0.002)])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_the_bound_passes(direct, bound, sign):
    found = error_of(direct + sign * bound * (1 - 1e-6), direct, PICOSECOND)
    assert found["share"] == pytest.approx(1 - 1e-6, rel=1e-9) and found["share"] < 1


def test_percentage_is_of_the_direct_run():
    # 5.1% of a direct 1 ns misses, though it is within 5% of the written value
    assert error_of(1.051, 1.0, PICOSECOND)["share"] > 1


def test_worst_in_both_orders():
    small, large = {"share": 0.3, "name": "small"}, {"share": 0.7, "name": "large"}
    assert worst([small, large])["name"] == "large"
    assert worst([large, small])["name"] == "large"


def test_worst_by_magnitude():
    low, high = {"error_pct": -8.0, "name": "low"}, {"error_pct": 5.0, "name": "high"}
    assert worst([low, high], "error_pct")["name"] == "low"
    assert worst([high, low], "error_pct")["name"] == "low"


def test_worst_of_equal_rows_is_the_first():
    first, second = {"share": 0.5, "name": "first"}, {"share": 0.5, "name": "second"}
    assert worst([first, second])["name"] == "first"
    assert worst([second, first])["name"] == "second"


def test_worst_of_nothing_fails():
    with pytest.raises(SampleError, match="no sample point"):
        worst([])


# check itself, with stand-ins for the direct runs and the second capacitance method

INDEX_1, INDEX_2 = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
ARC = SimpleNamespace(pin="Q", related="CLK", timing_type="rising_edge", when=None)


class Direct:
    """Stands in for DirectRuns: every point of the sample at DELAY and TRANSITION in ns, but
    the points of MOVED, by (edge, slew, load), at their own pair."""

    moved = {}
    delay = transition = 1.0

    def __init__(self, arc, sample, bench, kit_netlist, prefix):
        self.sample, self.decks = sample, []

    def read(self, results):
        found = {(edge, slew, load): (self.delay, self.transition)
                 for edge in ("rise", "fall") for _, slew, load in self.sample}
        return {point: self.moved.get(point, figures) for point, figures in found.items()}


def sample_check(monkeypatch, tables, moved=None, direct=1.0):
    monkeypatch.setattr(Direct, "moved", moved or {})
    monkeypatch.setattr(Direct, "delay", direct)
    monkeypatch.setattr(Direct, "transition", direct)
    monkeypatch.setattr(sample, "DirectRuns", Direct)
    monkeypatch.setattr(sample, "second_capacitance", lambda written, bench, runner, kit_netlist: {"pass": True})
    data = {"arcs": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "when": None,
                      "index_1": INDEX_1, "index_2": INDEX_2, "tables": tables}], "capacitance": {}}
    return sample.check(data, [ARC], None, None, SimpleNamespace(time_unit=1e-9), "sg13g2_stdcell.spice")


def flat(value):
    return [[value] * len(INDEX_2) for _ in INDEX_1]


# a written value off by a share of its bound at the slowest, heaviest point; the percentage
# governs at 1 ns and the 2 ps floor at 10 ps
@pytest.mark.parametrize("direct, bound", [(1.0, 0.05), (0.01, 0.002)])
@pytest.mark.parametrize("kind", ["cell_rise", "fall_transition"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, misses", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_check_at_the_bound(monkeypatch, direct, bound, kind, sign, share, misses):
    table = flat(direct)
    table[-1][-1] = direct + sign * bound * share
    result = sample_check(monkeypatch, {kind: table, "cell_fall": flat(direct)}, direct=direct)
    assert len(result["rows"]) == 14
    assert [(row["table"], row["point"]) for row in result["misses"]] == \
        ([(kind, "slowest, heaviest")] if misses else [])
    assert result["worst"]["table"] == kind and result["worst"]["point"] == "slowest, heaviest"
    assert result["worst"]["share"] == pytest.approx(share, rel=1e-6)


def test_check_of_a_direct_run_off_the_written_table(monkeypatch):
    # the direct run moves, not the table: 5.2% past at the centre of the rise, inside on the fall
    moved = {("rise", 0.1, 0.01): (1 / 1.052, 1.0), ("fall", 0.1, 0.01): (1 / 1.049, 1.0)}
    result = sample_check(monkeypatch, {"cell_rise": flat(1.0), "cell_fall": flat(1.0)}, moved)
    assert [(row["table"], row["point"]) for row in result["misses"]] == [("cell_rise", "centre")]
    assert result["misses"][0]["error_pct"] == pytest.approx(5.2, rel=1e-9)


def test_check_without_a_direct_point_fails(monkeypatch):
    class Partial(Direct):
        def read(self, results):
            found = super().read(results)
            del found[("fall", 1.0, 0.1)]
            return found

    monkeypatch.setattr(sample, "DirectRuns", Partial)
    monkeypatch.setattr(sample, "second_capacitance", lambda *args: {"pass": True})
    data = {"arcs": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "when": None,
                      "index_1": INDEX_1, "index_2": INDEX_2, "tables": {"cell_fall": flat(1.0)}}], "capacitance": {}}
    with pytest.raises(SampleError, match="no direct run of the fall edge at slew 1 and load 0.1"):
        sample.check(data, [ARC], None, None, SimpleNamespace(time_unit=1e-9), "sg13g2_stdcell.spice")


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_check_of_a_direct_figure_that_is_not_a_number_fails(monkeypatch, value):
    with pytest.raises(SampleError, match="direct figure"):
        sample_check(monkeypatch, {"cell_rise": flat(1.0)}, {("rise", 0.1, 0.01): (value, 1.0)})


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_error_of_a_written_figure_that_is_not_a_number_fails(value):
    with pytest.raises(SampleError, match="written figure"):
        error_of(value, 1.0, PICOSECOND)


# the capacitance verdict, recomputed from the compared rows

FIGURES = {"capacitance": 1.7e-3, "rise_capacitance": 1.7e-3, "fall_capacitance": 1.6e-3,
           "rise_capacitance_range": [1.5e-3, 1.7e-3], "fall_capacitance_range": [1.4e-3, 1.6e-3]}


def test_capacitance_worst_by_magnitude_in_both_orders():
    written = FIGURES | {"rise_capacitance": 1.7e-3 * 1.04, "fall_capacitance": 1.6e-3 * 0.955}
    record = verdicts.compare_capacitance({"D": written}, "D", FIGURES | {"ramp": 4e-9, "window": 1e-9, "states": 4})
    assert record["error_pct"] == pytest.approx(-4.5, rel=1e-9) and record["pass"] is True
    for rows in (record["compared"], record["compared"][::-1]):
        again, disagree = verdicts.judged_capacitance(record | {"compared": rows})
        assert disagree == []
        assert again["worst"]["figure"] == "fall_capacitance"
        assert again["error_pct"] == pytest.approx(-4.5, rel=1e-9)
