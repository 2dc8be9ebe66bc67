import numpy as np
import pytest

from soleak.characterise.arcs import ADDED_LIMIT, REFINE_PCT, REFINE_PS, dense, midpoint_errors, refine, slowest_states

# tables in ns, so one picosecond is 0.001 of the time unit
PICOSECOND = 0.001
SLEWS = dense([1.0, 2.0, 4.0])
LOADS = dense([10.0, 20.0, 50.0])


def bilinear_table(slews, loads):
    slew, load = np.meshgrid(slews, loads, indexing="ij")
    return 0.1 + 0.02 * slew + 0.003 * load + 0.001 * slew * load


def test_limits_are_the_designs():
    assert (REFINE_PCT, REFINE_PS, ADDED_LIMIT) == (2.5, 1.0, 2)


# dense

def test_dense_adds_every_midpoint():
    assert dense([1.0, 2.0, 4.0]) == [1.0, 1.5, 2.0, 3.0, 4.0]
    assert dense([0.001, 0.0023, 0.0101]) == pytest.approx([0.001, 0.00165, 0.0023, 0.0062, 0.0101], rel=1e-12)


def test_dense_midpoints_have_five_digits():
    assert dense([1.0, 1.234567]) == [1.0, 1.1173, 1.234567]


# refine

def test_linear_table_adds_nothing():
    tables = {"cell_rise": bilinear_table(SLEWS, LOADS), "rise_transition": 2 * bilinear_table(SLEWS, LOADS)}
    rows, columns, added, misses = refine(SLEWS, LOADS, tables, PICOSECOND)
    assert (rows, columns) == ([0, 2, 4], [0, 2, 4])
    assert added == {"index_1": [], "index_2": []}
    assert misses == {}
    errors = midpoint_errors(SLEWS, LOADS, tables, [0, 2, 4], [0, 2, 4], PICOSECOND)
    assert all(ratio < 1e-9 for ratio, *_ in errors.values())


def test_load_curvature_adds_a_load():
    table = bilinear_table(SLEWS, LOADS)
    table[:, 3] += 0.1
    rows, columns, added, misses = refine(SLEWS, LOADS, {"cell_fall": table}, PICOSECOND)
    assert added == {"index_1": [], "index_2": [3]}
    assert (rows, columns) == ([0, 2, 4], [0, 2, 3, 4])
    assert misses == {}


def test_slew_curvature_adds_a_slew():
    table = bilinear_table(SLEWS, LOADS)
    table[1, :] += 0.1
    rows, columns, added, misses = refine(SLEWS, LOADS, {"cell_fall": table}, PICOSECOND)
    assert added == {"index_1": [1], "index_2": []}
    assert (rows, columns) == ([0, 1, 2, 4], [0, 2, 4])
    assert misses == {}


def test_load_curvature_on_a_flat_table_adds_only_a_load():
    table = np.full((len(SLEWS), len(LOADS)), 0.5)
    table[:, 3] += 0.1
    rows, columns, added, misses = refine(SLEWS, LOADS, {"cell_fall": table}, PICOSECOND)
    assert added == {"index_1": [], "index_2": [3]}


def edge_miss(simulated, predicted):
    """A 3 by 3 dense table, flat at PREDICTED except the slew midpoint of its lightest load."""
    table = np.full((3, 3), predicted)
    table[1, 0] = simulated
    return [1.0, 1.5, 2.0], [10.0, 15.0, 20.0], {"cell_rise": table}


# the percentage governs at 1 ns, the picosecond floor at 20 ps
@pytest.mark.parametrize("simulated, limit", [(1.0, 0.025), (0.02, 0.001)])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_the_limit_is_a_miss(simulated, limit, sign):
    slews, loads, tables = edge_miss(simulated, simulated + sign * limit * (1 + 1e-6))
    errors = midpoint_errors(slews, loads, tables, [0, 2], [0, 2], PICOSECOND)
    ratio, kind, predicted, value = errors[(1, 0)]
    assert ratio == pytest.approx(1 + 1e-6, rel=1e-9) and ratio > 1
    assert (kind, value) == ("cell_rise", simulated)
    assert all(other < 1 for key, (other, *_) in errors.items() if key != (1, 0))
    rows, columns, added, misses = refine(slews, loads, tables, PICOSECOND)
    assert (rows, columns, added, misses) == ([0, 1, 2], [0, 2], {"index_1": [1], "index_2": []}, {})


@pytest.mark.parametrize("simulated, limit", [(1.0, 0.025), (0.02, 0.001)])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_the_limit_is_no_miss(simulated, limit, sign):
    slews, loads, tables = edge_miss(simulated, simulated + sign * limit * (1 - 1e-6))
    ratio = midpoint_errors(slews, loads, tables, [0, 2], [0, 2], PICOSECOND)[(1, 0)][0]
    assert ratio == pytest.approx(1 - 1e-6, rel=1e-9) and ratio < 1
    rows, columns, added, misses = refine(slews, loads, tables, PICOSECOND)
    assert (rows, columns, added, misses) == ([0, 2], [0, 2], {"index_1": [], "index_2": []}, {})


def test_percentage_is_of_the_simulated_value():
    # 2.55% of the simulated 1 ns misses, though it is within 2.5% of the interpolated value
    slews, loads, tables = edge_miss(1.0, 1.0255)
    assert midpoint_errors(slews, loads, tables, [0, 2], [0, 2], PICOSECOND)[(1, 0)][0] > 1


def test_worst_table_names_the_miss():
    slews, loads, bumped = edge_miss(1.0, 1.1)
    tables = {"cell_rise": np.full((3, 3), 1.0), "rise_transition": bumped["cell_rise"]}
    ratio, kind, predicted, simulated = midpoint_errors(slews, loads, tables, [0, 2], [0, 2], PICOSECOND)[(1, 0)]
    assert (kind, predicted, simulated) == ("rise_transition", pytest.approx(1.1), 1.0)


def test_at_most_two_points_an_axis_and_the_rest_reported():
    slews = dense([1.0, 2.0, 3.0, 4.0, 5.0])
    loads = dense([10.0, 20.0, 30.0])
    table = np.full((len(slews), len(loads)), 1.0)
    for row, bump in ((1, 0.1), (3, 0.2), (5, 0.3), (7, 0.4)):
        table[row, :] += bump
    rows, columns, added, misses = refine(slews, loads, {"cell_rise": table}, PICOSECOND)
    assert added["index_1"] == [7, 5]
    assert len(added["index_2"]) <= ADDED_LIMIT
    assert rows == [0, 2, 4, 5, 6, 7, 8]
    left = {f"{slews[r]:g},{load:g}" for r in (1, 3) for load in loads}
    assert left <= set(misses)
    assert all(key.split(",")[0] in ("1.5", "2.5") for key in misses)
    miss = misses["1.5,10"]
    assert miss["table"] == "cell_rise"
    assert (miss["interpolated"], miss["simulated"]) == (pytest.approx(1.0), pytest.approx(1.1))
    assert miss["ratio"] == pytest.approx(0.1 / (0.025 * 1.1), rel=1e-9)


# slowest_states

def test_slowest_states_in_both_orders():
    delays = {"a": [4.0, 4.0, 1.0, 4.0], "b": [1.0, 1.0, 5.0, 1.0], "c": [0.0, 0.0, 0.0, 0.0]}
    assert slowest_states(["a", "b", "c"], delays) == ["a", "b"]
    assert slowest_states(["c", "b", "a"], delays) == ["a", "b"]


def test_slowest_states_follow_the_points():
    delays = {"a": [5.0, 1.0, 1.0, 5.0], "b": [1.0, 5.0, 1.0, 1.0], "c": [1.0, 1.0, 5.0, 1.0]}
    assert slowest_states(["a", "b", "c"], delays) == ["a", "b", "c"]
    assert slowest_states(["c", "b", "a"], delays) == ["a", "b", "c"]


def test_one_state_slowest_everywhere():
    delays = {"a": [2.0, 2.0], "b": [1.0, 1.0]}
    assert slowest_states(["b", "a"], delays) == ["a"]
