import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases" / "probes"))
import compare_runs  # noqa: E402


def build(root, runs):
    for folder, values in runs.items():
        path = root / "runs" / folder
        path.mkdir(parents=True)
        (path / "result.json").write_text(json.dumps({"key": "k", "values": values}))
    return root


OLD = {"a/row0": {"p0s0d0": 100e-12, "p0s0t0": 20e-12, "p0s0b0": 1.2}, "a/row1": {"p0s0d0": 300e-12}}


def test_same_builds(tmp_path):
    counts, moved = compare_runs.compare(build(tmp_path / "old", OLD), build(tmp_path / "new", OLD))
    assert counts == {"folders": 2, "same": 2, "figures": 3} and moved == []


@pytest.mark.parametrize("change, over", [(0.26e-12, True), (0.24e-12, False)])
def test_just_past_and_within_the_absolute_limit(tmp_path, change, over):
    """At 20 ps, 0.5% is 0.1 ps, so 0.25 ps is the larger limit."""
    new = {**OLD, "a/row0": {**OLD["a/row0"], "p0s0t0": 20e-12 + change}}
    _, moved = compare_runs.compare(build(tmp_path / "old", OLD), build(tmp_path / "new", new))
    assert bool(moved) == over


@pytest.mark.parametrize("change, over", [(1.6e-12, True), (1.4e-12, False)])
def test_just_past_and_within_the_relative_limit(tmp_path, change, over):
    """At 300 ps, 0.5% is 1.5 ps, the larger limit."""
    new = {**OLD, "a/row1": {"p0s0d0": 300e-12 - change}}
    _, moved = compare_runs.compare(build(tmp_path / "old", OLD), build(tmp_path / "new", new))
    assert bool(moved) == over


def test_moved_figures_come_largest_first_in_either_order(tmp_path):
    new = {"a/row0": {**OLD["a/row0"], "p0s0t0": 22e-12}, "a/row1": {"p0s0d0": 305e-12}}
    _, moved = compare_runs.compare(build(tmp_path / "old", OLD), build(tmp_path / "new", new))
    assert [m[2] for m in moved] == ["p0s0t0", "p0s0d0"]
    swapped = {"a/row0": {**OLD["a/row0"], "p0s0t0": 20.5e-12}, "a/row1": {"p0s0d0": 320e-12}}
    _, moved = compare_runs.compare(build(tmp_path / "old2", OLD), build(tmp_path / "new2", swapped))
    assert [m[2] for m in moved] == ["p0s0d0", "p0s0t0"]


def test_rail_checks_are_not_timing_figures(tmp_path):
    new = {**OLD, "a/row0": {**OLD["a/row0"], "p0s0b0": 0.9}}
    counts, moved = compare_runs.compare(build(tmp_path / "old", OLD), build(tmp_path / "new", new))
    assert counts["same"] == 1 and moved == []


def test_folder_in_one_build_alone_fails(tmp_path):
    new = {"a/row0": OLD["a/row0"]}
    with pytest.raises(ValueError, match="1 folders stand in one build alone"):
        compare_runs.compare(build(tmp_path / "old", OLD), build(tmp_path / "new", new))


def test_measures_differing_by_name_fail(tmp_path):
    new = {**OLD, "a/row1": {"p0s0d1": 300e-12}}
    with pytest.raises(ValueError, match="a/row1: the measures differ by name"):
        compare_runs.compare(build(tmp_path / "old", OLD), build(tmp_path / "new", new))


def test_empty_or_garbled_build_fails(tmp_path):
    (tmp_path / "old").mkdir()
    with pytest.raises(ValueError, match="no runs"):
        compare_runs.compare(tmp_path / "old", build(tmp_path / "new", OLD))
    garbled = build(tmp_path / "garbled", OLD)
    (garbled / "runs" / "a" / "row1" / "result.json").write_text("{")
    assert compare_runs.main([str(garbled), str(build(tmp_path / "new2", OLD))]) == 1
