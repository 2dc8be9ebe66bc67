import pytest

from soleak.reports.sample import BOUND_PCT, BOUND_PS, SampleError, error_of, points, worst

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
