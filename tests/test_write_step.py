"""The write step leaves a cell out on a miss of the fixed sample, the refinement, the solver or
the capacitance that it recomputes from the measured figures of the records, and refuses a
record that contradicts itself."""

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from soleak import SoleakError, verdicts
from soleak.devices.solver import compared
from soleak.records import StepError
from soleak.steps import write as write_step
from soleak.steps.write import make_write

from test_gate_check import (
    ADDED, ANCHOR, CELL, LOAD, POINTS, TARGET, anchor_arc, bound_row, capacitance_record, moved_point, ratio_checks,
    sample_errors, sample_record, skeleton_text,
)

REPO = Path(__file__).parents[1]


def write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def solver_check(corner, error):
    figure = compared(40e-12 + error, 40e-12)
    return {"pin": "Q", "edge": "rise", "device": "XP16", "load": LOAD, "corner": corner,
            "t50": figure, "transition": dict(figure)}


class Build:
    """The records that the write step reads, for one cell at the anchor and one target."""

    def __init__(self, root):
        self.root = root
        shutil.copytree(REPO / "corners", root / "corners")
        (root / "build/skeleton").mkdir(parents=True)
        (root / "build/skeleton" / f"{CELL}.lib").write_text(skeleton_text())
        self.anchor(anchor_arc())
        self.solver([solver_check(ANCHOR, 0.0), solver_check(TARGET, 0.0)])
        for corner in (ANCHOR, TARGET):
            self.sample(corner, capacitance_record())

    def sample(self, corner, capacitance):
        self.sample_file(corner, sample_record(sample_errors([]), capacitance))

    def sample_file(self, corner, record):
        write(self.root / "build/samples" / corner / f"{CELL}.json", record)

    def anchor(self, arc):
        write(self.root / "build/anchor" / f"{CELL}.json", {"cell": CELL, "corner": ANCHOR, "arcs": [arc]})

    def solver(self, checks):
        arc = {"pin": "Q", "devices": {"cell_rise": {"load": LOAD, "position": 1}}}
        write(self.root / "build/scaled" / TARGET / f"{CELL}.json", {"anchor": ANCHOR, "arcs": [arc], "solver": checks})

    def files(self, corner):
        return sorted(path.name for path in (self.root / "build/lib" / corner).iterdir())


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)

    # a cell that passes is written from its skeleton, which these records do not need
    def written(library, path, source, edits):
        Path(path).write_text(library)

    monkeypatch.setattr(write_step, "liberty_edits", lambda corner, cell, data: (None, "library (written) {}\n", []))
    monkeypatch.setattr(write_step, "write_library", written)
    return Build(tmp_path)


@pytest.mark.parametrize("corner", [ANCHOR, TARGET])
def test_cell_that_passes_is_written(build, corner):
    assert make_write(corner, CELL).name == f"{CELL}.lib"
    assert build.files(corner) == [f"{CELL}.lib"]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, left_out", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_capacitance_at_its_bound(build, sign, share, left_out):
    build.sample(ANCHOR, capacitance_record(sign * 5.0 * share, "fall_capacitance_range", 1))
    path = make_write(ANCHOR, CELL)
    assert (path.name == f"{CELL}.omitted") is left_out
    assert build.files(ANCHOR) == [path.name]
    if left_out:
        omitted = json.loads(path.read_text())
        assert omitted["capacitance"]["pass"] is False
        assert omitted["capacitance"]["error_pct"] == pytest.approx(sign * 5.0 * share, rel=1e-9, abs=0)


@pytest.mark.parametrize("corner", [ANCHOR, TARGET])
@pytest.mark.parametrize("error_pct, field, value", [(5.5, "pass", True), (0.5, "pass", False),
                                                     (5.5, "error_pct", 0.5)])
def test_capacitance_record_that_disagrees_with_its_figures_is_refused(build, corner, error_pct, field, value):
    record = capacitance_record(error_pct)
    record[field] = value
    build.sample(corner, record)
    with pytest.raises(StepError, match=f"the capacitance record gives a {field} other than"):
        make_write(corner, CELL)
    assert build.files(corner) == []


@pytest.mark.parametrize("corner", [ANCHOR, TARGET])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, left_out", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_solver_at_its_bound(build, corner, sign, share, left_out):
    # the other check lies 4% off the same way, so that the ratio stays within its bound
    checks = [solver_check(ANCHOR, sign * 1.6e-12), solver_check(TARGET, sign * 1.6e-12)]
    checks[corner == TARGET] = solver_check(corner, sign * 2e-12 * share)
    build.solver(checks)
    path = make_write(TARGET, CELL)
    assert (path.name == f"{CELL}.omitted") is left_out
    if left_out:
        assert json.loads(path.read_text())["solver"] == pytest.approx([sign * 5.0 * share] * 2, rel=1e-6, abs=0)


# the ratio of the two checks against the ngspice ratio, each check within its bound (design review D7)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("share, left_out", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_ratio_at_its_bound(build, sign, order, share, left_out):
    build.solver(ratio_checks(sign, share, order))
    path = make_write(TARGET, CELL)
    assert (path.name == f"{CELL}.omitted") is left_out
    assert build.files(TARGET) == [path.name]
    if left_out:
        assert json.loads(path.read_text())["solver"] == pytest.approx([sign * 5.0 * share] * 2, rel=1e-6, abs=0)


@pytest.mark.parametrize("corner", [ANCHOR, TARGET])
def test_ratio_without_its_check_is_refused(build, corner):
    build.solver([solver_check(c, 0.0) for c in (ANCHOR, TARGET) if c != corner])
    with pytest.raises(StepError, match=f"no solver check of Q/rise at {corner} at the ratio's load"):
        make_write(TARGET, CELL)
    assert build.files(TARGET) == []


@pytest.mark.parametrize("error, field, value", [(6e-12, "pass", True), (6e-12, "error", 0.0),
                                                 (6e-12, "bound", 20e-12), (0.5e-12, "pass", False)])
def test_solver_record_that_disagrees_with_its_figures_is_refused(build, error, field, value):
    checks = [solver_check(ANCHOR, 0.0), solver_check(TARGET, error)]
    checks[1]["t50"][field] = value
    build.solver(checks)
    with pytest.raises(StepError, match=f"the t50 record of Q/rise at {TARGET} gives a {field} other than"):
        make_write(TARGET, CELL)
    assert build.files(TARGET) == []


def test_anchor_takes_no_solver_record(build):
    build.solver([solver_check(ANCHOR, 6e-12)])
    assert make_write(ANCHOR, CELL).name == f"{CELL}.lib"


# the fixed sample, judged again from its rows; the percentage governs at 1 ns, the 2 ps floor at 10 ps

@pytest.mark.parametrize("corner", [ANCHOR, TARGET])
@pytest.mark.parametrize("direct, bound", [(1.0, 0.05), (0.01, 0.002)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, left_out", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_sample_at_its_bound(build, corner, direct, bound, sign, share, left_out):
    build.sample_file(corner, sample_record(sample_errors([]) + [bound_row(direct, bound, sign, share)]))
    path = make_write(corner, CELL)
    assert (path.name == f"{CELL}.omitted") is left_out
    assert build.files(corner) == [path.name]
    if left_out:
        (miss,) = json.loads(path.read_text())["misses"]
        assert miss["share"] == pytest.approx(share, rel=1e-6, abs=0) and miss["point"] == "centre"


@pytest.mark.parametrize("direct, bound", [(1.0, 0.05), (0.01, 0.002)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share", [1 + 1e-6, 1 - 1e-6])
def test_sample_misses_that_disagree_with_the_rows_are_refused(build, direct, bound, sign, share):
    record = sample_record(sample_errors([]) + [bound_row(direct, bound, sign, share)])
    record["misses"] = [] if share > 1 else [record["rows"][-1]]
    build.sample_file(TARGET, record)
    with pytest.raises(StepError, match="the fixed sample gives a misses other than its rows' written and direct"):
        make_write(TARGET, CELL)
    assert build.files(TARGET) == []


@pytest.mark.parametrize("change", ["written", "direct"])
def test_garbled_sample_row_is_refused(build, change):
    record = sample_record(sample_errors([6.0]))
    del record["rows"][-1][change]
    build.sample_file(ANCHOR, record)
    with pytest.raises(SoleakError, match=f"the {change} figure None is not a number"):
        make_write(ANCHOR, CELL)
    assert build.files(ANCHOR) == []


# refinement, judged again from the anchor's simulated points; a miss leaves the cell out at every corner

@pytest.mark.parametrize("corner", [ANCHOR, TARGET])
@pytest.mark.parametrize("place, governs", list(POINTS))
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, left_out", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_refinement_at_its_limit(build, corner, place, governs, sign, share, left_out):
    moved, error = moved_point(place, governs, sign, share)
    build.anchor(anchor_arc(moved, ADDED))
    path = make_write(corner, CELL)
    assert (path.name == f"{CELL}.omitted") is left_out
    if left_out:
        (point,) = json.loads(path.read_text())["refinement"]["Q/CLK/rising_edge"].values()
        assert 100 * (point["interpolated"] - point["simulated"]) / point["simulated"] == pytest.approx(error, rel=1e-9)


@pytest.mark.parametrize("share", [1 + 1e-6, 1 - 1e-6])
def test_refinement_misses_that_disagree_with_the_simulated_points_are_refused(build, share):
    moved, _ = moved_point("other", "floor", 1, share)
    record = anchor_arc(moved, ADDED)
    record["misses"] = {} if share > 1 else anchor_arc(moved_point("other", "floor", 1, 1 + 1e-6)[0], ADDED)["misses"]
    build.anchor(record)
    with pytest.raises(StepError, match="the anchor gives a Q/CLK/rising_edge misses other than its simulated points"):
        make_write(TARGET, CELL)
    assert build.files(TARGET) == []


# the refiner's own record, whose added loads bring simulated points beyond the kit grid's
# midpoints, is judged alike: a knee of 10 ps misses the bound there, one of 5 ps does not
@pytest.mark.parametrize("height, left_out", [(0.005, False), (0.01, True)])
def test_refiner_record_is_judged_alike(build, monkeypatch, height, left_out):
    from soleak.characterise import arcs as arcsmod
    from soleak.characterise.arcs import Refiner, arcs_of, dense
    from soleak.liberty.parse import parse_text
    from test_transition_ratio import FakeRows, knee

    monkeypatch.setattr(arcsmod, "Rows", FakeRows)
    monkeypatch.setattr(FakeRows, "height", height)
    (arc,) = [arc for arc in arcs_of(parse_text(skeleton_text()).cell(CELL)) if arc.key == "Q/CLK/rising_edge"]
    slews, loads = dense(arc.index_1), dense(arc.index_2)
    tables = {"rise_transition": np.array([[knee(s, c, height) for c in loads] for s in slews])}
    refiner = Refiner(arc, {}, slews, loads, tables, None, "Q", 1e-3)
    while (job := refiner.next_job()) is not None:
        refiner.absorb(job.read(None)[arc.key])
    record = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "when": None} | refiner.result()
    assert record["added"]["index_2"] and bool(record["misses"]) is left_out
    build.anchor(json.loads(json.dumps(record)))
    assert verdicts.judged_refinement(CELL) == ({"Q/CLK/rising_edge": record["misses"]} if left_out else {}, [])
    assert (make_write(ANCHOR, CELL).name == f"{CELL}.omitted") is left_out


# the misses that leave a cell out, as the write step and soleak check list them

CLEAN = {"misses": [], "refinement": {}, "solver": [], "capacitance": {"pass": True, "error_pct": 1.0}}
POINT = {"ratio": 1.2, "table": "cell_rise", "interpolated": 1.03, "simulated": 1.0}


@pytest.mark.parametrize("part, value, errors, reason", [
    ("misses", [{"error_pct": 5.5}], [5.5], "the fixed sample misses"),
    ("refinement", {"Q/CLK/rising_edge": {"0.1,0.01": POINT}}, [3.0], "refinement misses at the anchor"),
    ("solver", [-6.0], [-6.0], "the solver misses at a ratio's load"),
    ("capacitance", {"pass": False, "error_pct": -5.2}, [-5.2], "the capacitance misses"),
])
def test_each_miss_gives_its_error_and_its_reason(part, value, errors, reason):
    verdict = CLEAN | {part: value}
    assert verdicts.missed_errors(verdict) == pytest.approx(errors, rel=1e-12)
    assert verdicts.omission_reasons(verdict) == [reason]


def test_a_cell_without_a_miss_has_no_error_and_no_reason():
    assert verdicts.missed_errors(CLEAN) == [] and verdicts.omission_reasons(CLEAN) == []


def test_misses_are_listed_in_the_order_of_the_records():
    verdict = {"misses": [{"error_pct": 5.5}], "refinement": {"Q/CLK/rising_edge": {"0.1,0.01": POINT}},
               "solver": [-6.0], "capacitance": {"pass": False, "error_pct": -5.2}}
    assert verdicts.missed_errors(verdict) == pytest.approx([5.5, 3.0, -5.2, -6.0], rel=1e-12)
