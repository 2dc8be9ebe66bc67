import json
import math
import shutil
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

from soleak import SoleakError, kit
from soleak.characterise.arcs import Refiner, arcs_of, dense, midpoint_errors
from soleak.characterise.capacitance import CAPACITANCE_RANGES, CAPACITANCES
from soleak.devices.flavours import FLAVOUR_LOADS, FLAVOURS, playback_error
from soleak.devices.solver import compared
from soleak.gates import Written, check
from soleak.liberty.operations import subset
from soleak.liberty.parse import parse_file, parse_text
from soleak.liberty.write import format_library
from soleak.verdicts import compare_capacitance, error_of, worst

REPO = Path(__file__).parents[1]
CELL = "sg13g2_dfrbp_2"
ANCHOR, TARGET = "typ_1p20V_25C", "sensor_standby"
LOAD = 0.0648e-12
BOUND = 2e-12
# a solver error within the bound, so that the solver's and ngspice's t50 differ
SOLVER_ERROR = 1.5e-12
LIBRARY = f"library (written) {{\n  cell ({CELL}) {{\n    pin (D) {{ direction : input; }}\n  }}\n}}\n"
# the kit's tables are in ns, so one picosecond is 0.001 of the time unit
PICOSECOND = 1e-3


def write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)


def solver_check(corner, error):
    figure = compared(40e-12 + error, 40e-12)
    return {"pin": "Q", "edge": "rise", "device": "XP16", "load": LOAD, "corner": corner,
            "t50": figure, "transition": dict(figure)}


def device_check(corner, edge, error, load=1e-15, positions=("smallest", "middle", "largest"), rc_ln2=41e-12):
    check = solver_check(corner, error)
    return check | {"edge": edge, "device": "XP16" if edge == "rise" else "XN16", "load": load,
                    "positions": list(positions), "rc_ln2": rc_ln2}


def flavour_entry(model, error=SOLVER_ERROR, playback_pct=-10.0):
    checks = [{"device": model, "edge": "fall", "load": load, "rc_ln2": 41e-12,
               "t50": solver_check(ANCHOR, SOLVER_ERROR)["t50"]} for load in FLAVOUR_LOADS]
    checks[0]["t50"] = solver_check(ANCHOR, error)["t50"]
    return {"model": model, "checks": checks, "playback": playback_record(playback_pct)}


def playback_record(error_pct, ngspice=50e-12):
    model = ngspice * (1 + error_pct / 100)
    error = playback_error(model, ngspice)
    return {"model": model, "ngspice": ngspice, "error_pct": 100 * error, "bound_pct": 25.0, "pass": abs(error) <= 0.25}


# the second method's figures of D, and the written figures, one of them off by ERROR_PCT
DIRECT = {"capacitance": 1.7e-3, "rise_capacitance": 1.7e-3, "fall_capacitance": 1.6e-3,
          "rise_capacitance_range": [1.5e-3, 1.7e-3], "fall_capacitance_range": [1.4e-3, 1.6e-3],
          "ramp": 4e-9, "window": 1e-9, "states": 4}


def capacitance_record(error_pct=0.5, figure="rise_capacitance", end=0):
    written = {name: DIRECT[name] for name in CAPACITANCES} | {name: list(DIRECT[name]) for name in CAPACITANCE_RANGES}
    if figure in CAPACITANCES:
        written[figure] *= 1 + error_pct / 100
    else:
        written[figure][end] *= 1 + error_pct / 100
    return compare_capacitance({"D": written | {"slew": 0.3}}, "D", DIRECT)



@lru_cache(maxsize=None)
def skeleton_text():
    """The kit's anchor library cut down to the cell, whose header gives the time unit and whose
    timing groups give the kit's grid."""
    library, _ = subset(parse_file(kit.stdcell_liberty(ANCHOR)), [CELL])
    return format_library(library)


def sample_row(point, direct, written, picosecond=PICOSECOND):
    """A row of the fixed sample as the sample step writes it."""
    return {"arc": "Q.CLK.rising_edge.0", "table": "cell_rise", "point": point, "slew": 0.3294, "load": 0.0648,
            "direct": direct, "written": written} | error_of(written, direct, picosecond)


def sample_record(rows, capacitance=None, picosecond=PICOSECOND):
    """A fixed sample of ROWS with its misses and worst row as the sample step writes them."""
    rows = [sample_row(row["point"], row["direct"], row["written"], picosecond) for row in rows]
    return {"rows": rows, "misses": [row for row in rows if row["share"] > 1], "worst": worst(rows),
            "capacitance": capacitance or capacitance_record()}


def sample_errors(errors_pct):
    """Rows at a direct 1 ns, one 1% off and one for each error in percent."""
    return [sample_row(f"point {number}", 1.0, 1.0 + pct / 100) for number, pct in enumerate([1.0, *errors_pct])]


def plane(slew, load):
    return 0.01 + 0.2 * slew + 1.0 * load


def anchor_arc(moved=None, added=(), picosecond=PICOSECOND):
    """The anchor's record of Q from CLK on the kit's grid with the ADDED loads, as the anchor
    step's refiner writes it, every simulated point on a plane but those of MOVED, by (slew,
    load, table), at their own value."""
    (arc,) = [arc for arc in arcs_of(parse_text(skeleton_text()).cell(CELL))
              if (arc.pin, arc.related, arc.timing_type) == ("Q", "CLK", "rising_edge")]
    grid = sorted([*arc.index_2, *added])
    slews, loads = dense(arc.index_1), dense(grid)
    tables = {kind: np.array([[(moved or {}).get((slew, load, kind), plane(slew, load)) for load in loads]
                              for slew in slews]) for kind in arc.kinds}
    refiner = Refiner(arc, {}, slews, loads, tables, None, "Q", picosecond)
    refiner.grid["index_2"], refiner.added["index_2"] = grid, list(added)
    refiner.errors = midpoint_errors(slews, loads, tables, *refiner._positions(), picosecond)
    return {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "when": None} | refiner.result()


class Build:
    """A made-up build of one cell at the anchor and one target, in a scratch folder."""

    def __init__(self, root):
        self.root = root
        shutil.copytree(REPO / "corners", root / "corners")
        (root / "budget.toml").write_text("[transients]\nanchor = 9\nscaled = 9\nchecks = 9\n"
                                          "[instance_us]\nanchor = 9\nscaled = 9\nchecks = 9\n")
        write(root / "build/counts/anchor.json", {"step": "anchor", "corner": ANCHOR, "cell": CELL,
                                                  "transients": 1, "instance_us": 1})
        write(root / "build/skeleton" / f"{CELL}.lib", skeleton_text())
        self.anchor(anchor_arc())
        for corner in (ANCHOR, TARGET):
            self.sample(corner, [])
            self.written(corner)
        self.solver([solver_check(ANCHOR, 0.0), solver_check(TARGET, 0.0)])
        for corner in (ANCHOR, TARGET):
            self.devices(corner, [device_check(corner, "rise", SOLVER_ERROR), device_check(corner, "fall", -SOLVER_ERROR)])
            self.flavours(corner, [flavour_entry(model) for model in FLAVOURS])
        (root / "pending").write_text("unbuilt:cell:x not built\n")

    def devices(self, corner, checks, edges=("rise", "fall")):
        devices = {f"Q/{edge}": {"device": "XP16" if edge == "rise" else "XN16"} for edge in edges}
        write(self.root / "build/devices" / corner / f"{CELL}.json",
              {"cell": CELL, "corner": corner, "devices": devices, "checks": checks})

    def sample(self, corner, errors_pct, capacitance=None):
        self.sample_file(corner, sample_record(sample_errors(errors_pct), capacitance))

    def sample_file(self, corner, record):
        write(self.root / "build/samples" / corner / f"{CELL}.json", record)

    def anchor(self, arc):
        write(self.root / "build/anchor" / f"{CELL}.json", {"cell": CELL, "corner": ANCHOR, "arcs": [arc]})

    def written(self, corner):
        write(self.root / "build/lib" / corner / f"{CELL}.lib", LIBRARY)
        (self.root / "build/lib" / corner / f"{CELL}.omitted").unlink(missing_ok=True)

    def omitted(self, corner):
        (self.root / "build/lib" / corner / f"{CELL}.lib").unlink(missing_ok=True)
        write(self.root / "build/lib" / corner / f"{CELL}.omitted", "{}")

    def solver(self, checks):
        arc = {"pin": "Q", "index_2": [0.001, 0.0648, 0.3],
               "devices": {"cell_rise": {"load": LOAD, "position": 1}}}
        write(self.root / "build/scaled" / TARGET / f"{CELL}.json", {"anchor": ANCHOR, "arcs": [arc], "solver": checks})

    def flavours(self, corner, entries):
        write(self.root / "build/devices" / corner / "flavours.json", {"corner": corner, "flavours": entries})

    def pending(self, text):
        (self.root / "pending").write_text(text)

    def check(self, corners=(ANCHOR, TARGET)):
        written = Written({(c, CELL): parse_text(LIBRARY) for c in corners}, False, [CELL], corners)
        return check(list(corners), [CELL], self.root / "pending", written)


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return Build(tmp_path)


def failed(result, text):
    return [line for line in result[1] if text in line]


def test_clean_build_passes(build):
    lines, failures = build.check()
    assert failures == []
    assert sum("solver" in line for line in lines) == 4 + 2 + 2 * 2 * 2 + 2 * 4 * len(FLAVOUR_LOADS)
    assert sum("playback" in line for line in lines) == 2 * 4


# a cell that misses must be left out and listed with its error

def test_miss_without_a_row_fails(build):
    build.sample(TARGET, [5.2])
    build.omitted(TARGET)
    assert failed(build.check(), f"listed as scaled:liberty:{CELL}/{TARGET}/present with its error +5.2%")


def test_miss_listed_with_its_error_passes(build):
    build.sample(TARGET, [5.2, -3.0])
    build.omitted(TARGET)
    build.pending(f"scaled:liberty:{CELL}/{TARGET}/present  misses, worst +5.2% at the centre\n")
    assert build.check()[1] == []


# the worst miss is the largest by magnitude, in either order
@pytest.mark.parametrize("misses", [[-6.0, 5.2], [5.2, -6.0]])
def test_worst_miss_by_magnitude(build, misses):
    build.sample(TARGET, misses)
    build.omitted(TARGET)
    build.pending(f"scaled:liberty:{CELL}/{TARGET}/present  misses, worst -6.0% at the centre\n")
    assert build.check()[1] == []
    build.pending(f"scaled:liberty:{CELL}/{TARGET}/present  misses, worst +5.2% at the centre\n")
    assert failed(build.check(), "with its error -6.0%")


@pytest.mark.parametrize("reason", ["misses at the centre", "misses, worst +5.1%", "misses, worst +5.3%"])
def test_row_that_does_not_give_the_measured_error_fails(build, reason):
    build.sample(TARGET, [5.2])
    build.omitted(TARGET)
    build.pending(f"scaled:liberty:{CELL}/{TARGET}/present  {reason}\n")
    assert failed(build.check(), "with its error +5.2%")


def test_miss_written_anyway_fails(build):
    build.sample(ANCHOR, [-6.0])
    build.pending(f"anchor:liberty:{CELL}/{ANCHOR}/present  misses by -6.0%\n")
    assert failed(build.check(), "is left out of the written library")


def test_stale_row_fails(build):
    build.pending(f"anchor:liberty:{CELL}/{ANCHOR}/present  misses by -6.0%\n")
    assert failed(build.check(), f"stale row anchor:liberty:{CELL}/{ANCHOR}/present")


# refinement, judged again from every simulated point of the anchor and its written grid; the
# load 0.0239 added to the grid makes 0.01245 and 0.03535 simulated points beyond the kit grid's
# midpoints, held to 5% or 2 ps
ADDED = (0.0239,)
POINTS = {("kit midpoint", "percentage"): (1.8852, 0.48), ("kit midpoint", "floor"): (0.0576, 0.001),
          ("other", "percentage"): (2.5074, 0.03535), ("other", "floor"): (0.0186, 0.01245)}
LIMITS = {"kit midpoint": (2.5, 1.0), "other": (5.0, 2.0)}


def moved_point(place, governs, sign, share, kind="fall_transition"):
    """The simulated value at a point of PLACE that the plane's interpolation misses by SHARE of
    its limit, with the error (interpolated less simulated) in percent."""
    slew, load = POINTS[(place, governs)]
    interpolated = plane(slew, load)
    pct, floor = LIMITS[place]
    if governs == "percentage":
        simulated = interpolated / (1 + sign * share * pct / 100)
        assert pct / 100 * simulated > floor * PICOSECOND
    else:
        simulated = interpolated - sign * share * floor * PICOSECOND
        assert pct / 100 * simulated < floor * PICOSECOND
    return {(slew, load, kind): simulated}, 100 * (interpolated - simulated) / simulated


@pytest.mark.parametrize("place, governs", list(POINTS))
@pytest.mark.parametrize("sign", [1, -1])
def test_refinement_just_past_its_limit_leaves_the_cell_out(build, place, governs, sign):
    moved, error = moved_point(place, governs, sign, 1 + 1e-6)
    build.anchor(anchor_arc(moved, ADDED))
    rows = f"anchor:liberty:{CELL}/{ANCHOR}/present  {error:+.1f}%\nscaled:liberty:{CELL}/{TARGET}/present  {error:+.1f}%\n"
    assert failed(build.check(), f"listed as anchor:liberty:{CELL}/{ANCHOR}/present with its error {error:+.1f}%")
    build.omitted(ANCHOR)
    build.omitted(TARGET)
    build.pending(rows)
    assert build.check()[1] == []


@pytest.mark.parametrize("place, governs", list(POINTS))
@pytest.mark.parametrize("sign", [1, -1])
def test_refinement_just_inside_its_limit_passes(build, place, governs, sign):
    moved, _ = moved_point(place, governs, sign, 1 - 1e-6)
    build.anchor(anchor_arc(moved, ADDED))
    assert build.check()[1] == []


# the 1 ps floor is read in the time unit of the skeleton: a kit grid midpoint 0.9 units off
# passes under a skeleton in ps, while the same record judged in ns would miss
def test_refinement_floor_is_in_the_skeletons_time_unit(build):
    moved = {(0.0576, 0.001, "cell_rise"): plane(0.0576, 0.001) + 0.9}
    build.anchor(anchor_arc(moved, picosecond=1.0))
    for corner in (ANCHOR, TARGET):
        build.sample_file(corner, sample_record(sample_errors([]), picosecond=1.0))
    path = build.root / "build/skeleton" / f"{CELL}.lib"
    path.write_text(skeleton_text().replace('time_unit : "1ns";', 'time_unit : "1ps";'))
    assert build.check()[1] == []
    path.write_text(skeleton_text())
    assert failed(build.check(), f"refinement {CELL} at the anchor: the record's Q/CLK/rising_edge misses differs")


# the written misses contradict the simulated points: a miss left off the list, a point just
# inside the limit listed, and a written table that differs from the simulated values
@pytest.mark.parametrize("place, governs", list(POINTS))
def test_refinement_misses_that_disagree_with_the_simulated_points_fail(build, place, governs):
    past, _ = moved_point(place, governs, 1, 1 + 1e-6)
    inside, _ = moved_point(place, governs, -1, 1 - 1e-6)
    record = anchor_arc(past, ADDED)
    listed = anchor_arc(inside, ADDED) | {"misses": record["misses"]}
    assert record["misses"] and not anchor_arc(inside, ADDED)["misses"]
    for arc in (record | {"misses": {}}, listed):
        build.anchor(arc)
        build.omitted(ANCHOR)
        build.omitted(TARGET)
        build.pending(f"anchor:liberty:{CELL}/{ANCHOR}/present  misses\nscaled:liberty:{CELL}/{TARGET}/present  misses\n")
        assert failed(build.check(), f"refinement {CELL} at the anchor: the record's Q/CLK/rising_edge misses "
                                     f"differs from what its simulated points give")


def test_written_table_that_differs_from_the_simulated_points_fails(build):
    arc = anchor_arc()
    arc["tables"]["cell_rise"][3][2] *= 1.1
    build.anchor(arc)
    assert failed(build.check(), "the record's Q/CLK/rising_edge cell_rise tables differs")


@pytest.mark.parametrize("change", ["no simulated points", "a value that is not a number", "a missing row",
                                    "a kit grid load left out"])
def test_garbled_anchor_record_fails(build, change):
    arc = anchor_arc()
    if change == "no simulated points":
        del arc["dense"]
    elif change == "a value that is not a number":
        arc["dense"]["tables"]["cell_fall"][1][1] = None
    elif change == "a missing row":
        del arc["dense"]["tables"]["cell_fall"][-1]
    else:
        arc["index_2"] = arc["index_2"][:-1]
        arc["tables"] = {kind: [row[:-1] for row in table] for kind, table in arc["tables"].items()}
    build.anchor(arc)
    with pytest.raises(SoleakError, match="the simulated points of Q/CLK/rising_edge cannot be read"):
        build.check()


# capacitance, recomputed from the written and direct figure of each compared row

@pytest.mark.parametrize("figure, end", [("rise_capacitance", 0), ("fall_capacitance_range", 0),
                                         ("rise_capacitance_range", 1)])
@pytest.mark.parametrize("sign", [1, -1])
def test_capacitance_just_past_its_bound_leaves_the_cell_out(build, figure, end, sign):
    build.sample(ANCHOR, [], capacitance_record(sign * 5.0 * (1 + 1e-6), figure, end))
    listed = f"anchor:liberty:{CELL}/{ANCHOR}/present"
    assert failed(build.check(), f"listed as {listed} with its error {sign * 5.0:+.1f}%")
    build.omitted(ANCHOR)
    build.pending(f"{listed}  the capacitance of D misses by {sign * 5.0:+.1f}%\n")
    assert build.check()[1] == []


@pytest.mark.parametrize("sign", [1, -1])
def test_capacitance_just_inside_its_bound_passes(build, sign):
    build.sample(TARGET, [], capacitance_record(sign * 5.0 * (1 - 1e-6), "fall_capacitance"))
    assert build.check()[1] == []


@pytest.mark.parametrize("error_pct, field, value", [
    (5.5, "pass", True), (5.5, "error_pct", 0.5), (0.5, "pass", False), (0.5, "error_pct", 5.5),
])
def test_capacitance_record_that_disagrees_with_its_figures_fails(build, error_pct, field, value):
    record = capacitance_record(error_pct)
    record[field] = value
    build.sample(ANCHOR, [], record)
    assert failed(build.check(), f"capacitance {CELL} at {ANCHOR}: the record's {field} differs from what its "
                                 f"written and direct figures give")


def test_capacitance_row_that_disagrees_with_its_figures_fails(build):
    record = capacitance_record(5.5)
    record["compared"][1]["share"] = 0.5
    build.sample(ANCHOR, [], record)
    assert failed(build.check(), "the record's rise_capacitance share differs")


@pytest.mark.parametrize("change", ["no rows", "a row left out", "a written figure that is not a number"])
def test_garbled_capacitance_record_fails(build, change):
    record = capacitance_record()
    if change == "no rows":
        del record["compared"]
    elif change == "a row left out":
        del record["compared"][-1]
    else:
        record["compared"][0]["written"] = None
    build.sample(TARGET, [], record)
    with pytest.raises(SoleakError, match="capacitance"):
        build.check()


# the fixed sample's misses, judged again from each row's written and direct figures; the
# percentage governs at 1 ns and the 2 ps floor at 10 ps
def test_sample_miss_written_in_the_rows_alone_fails(build):
    path = build.root / "build/samples" / TARGET / f"{CELL}.json"
    data = json.loads(path.read_text())
    data["rows"] = [{"table": "cell_rise", "point": "centre", "direct": 1.0, "written": 1.06, "error": 0.06,
                     "error_pct": 6.0, "bound": 0.05, "share": 1.2}]
    path.write_text(json.dumps(data))
    assert failed(build.check(), f"{CELL} at {TARGET}")


def bound_row(direct, bound, sign, share):
    return sample_row("centre", direct, direct + sign * bound * share)


@pytest.mark.parametrize("direct, bound", [(1.0, 0.05), (0.01, 0.002)])
@pytest.mark.parametrize("sign", [1, -1])
def test_sample_row_just_past_its_bound_leaves_the_cell_out(build, direct, bound, sign):
    build.sample_file(TARGET, sample_record(sample_errors([]) + [bound_row(direct, bound, sign, 1 + 1e-6)]))
    error = f"{100 * sign * bound * (1 + 1e-6) / direct:+.1f}%"
    key = f"scaled:liberty:{CELL}/{TARGET}/present"
    assert failed(build.check(), f"1 misses, left out and listed as {key} with its error {error}")
    build.omitted(TARGET)
    build.pending(f"{key}  misses by {error}\n")
    assert build.check()[1] == []


@pytest.mark.parametrize("direct, bound", [(1.0, 0.05), (0.01, 0.002)])
@pytest.mark.parametrize("sign", [1, -1])
def test_sample_row_just_inside_its_bound_passes(build, direct, bound, sign):
    build.sample_file(TARGET, sample_record(sample_errors([]) + [bound_row(direct, bound, sign, 1 - 1e-6)]))
    assert build.check()[1] == []


# a row just past its bound that the written list leaves out, and one just inside that it lists,
# fail whether or not the cell is left out
@pytest.mark.parametrize("direct, bound", [(1.0, 0.05), (0.01, 0.002)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share", [1 + 1e-6, 1 - 1e-6])
@pytest.mark.parametrize("left_out", [False, True])
def test_sample_misses_that_disagree_with_the_rows_fail(build, direct, bound, sign, share, left_out):
    row = bound_row(direct, bound, sign, share)
    record = sample_record(sample_errors([]) + [row])
    record["misses"] = [] if share > 1 else [record["rows"][-1]]
    build.sample_file(TARGET, record)
    if left_out:
        build.omitted(TARGET)
        build.pending(f"scaled:liberty:{CELL}/{TARGET}/present  misses by {100 * sign * bound * share / direct:+.1f}%\n")
    assert failed(build.check(), f"sample {CELL} at {TARGET}: the record's misses differs from what its written and "
                                 f"direct figures give")


@pytest.mark.parametrize("field, value", [("share", 0.5), ("error", 0.0), ("error_pct", 0.0), ("bound", 0.5)])
def test_sample_row_that_disagrees_with_its_figures_fails(build, field, value):
    record = sample_record(sample_errors([6.0]))
    record["rows"][-1][field] = value
    record["misses"][-1][field] = value
    build.sample_file(ANCHOR, record)
    assert failed(build.check(), f"sample {CELL} at {ANCHOR}: the record's Q.CLK.rising_edge.0 cell_rise point 1 "
                                 f"{field} differs")


def test_sample_worst_that_disagrees_with_the_rows_fails(build):
    record = sample_record(sample_errors([4.0]))
    record["worst"] = record["rows"][0]
    build.sample_file(ANCHOR, record)
    assert failed(build.check(), f"sample {CELL} at {ANCHOR}: the record's worst differs")


# the 2 ps floor is read in the time unit of the skeleton: 1.9 units off a direct 10 pass under
# a skeleton in ps, while the same rows judged in ns would miss
def test_sample_floor_is_in_the_skeletons_time_unit(build):
    record = sample_record([sample_row("centre", 10.0, 11.9, 1.0)], picosecond=1.0)
    assert record["misses"] == []
    for corner in (ANCHOR, TARGET):
        build.sample_file(corner, record)
    path = build.root / "build/skeleton" / f"{CELL}.lib"
    assert 'time_unit : "1ns";' in skeleton_text()
    path.write_text(skeleton_text().replace('time_unit : "1ns";', 'time_unit : "1ps";'))
    assert build.check()[1] == []
    path.write_text(skeleton_text())
    assert failed(build.check(), f"sample {CELL} at {TARGET}: the record's Q.CLK.rising_edge.0 cell_rise centre bound")


@pytest.mark.parametrize("change", ["written", "direct"])
@pytest.mark.parametrize("value", [None, "1.06", math.nan, True])
def test_garbled_sample_row_fails(build, change, value):
    record = sample_record(sample_errors([6.0]))
    record["rows"][-1][change] = value
    build.sample_file(TARGET, record)
    with pytest.raises(SoleakError, match=f"the {change} figure"):
        build.check()


@pytest.mark.parametrize("rows", [None, [], ["a row"]])
def test_sample_without_rows_fails(build, rows):
    record = sample_record(sample_errors([]))
    record["rows"] = rows
    if rows is None:
        del record["rows"]
    build.sample_file(TARGET, record)
    with pytest.raises(SoleakError, match="the fixed sample holds no rows"):
        build.check()


# the solver at the load of each ratio

@pytest.mark.parametrize("corner", [ANCHOR, TARGET])
def test_solver_just_past_its_bound_leaves_the_cell_out(build, corner):
    error = BOUND * (1 + 1e-6)
    build.solver([solver_check(c, error if c == corner else 0.0) for c in (ANCHOR, TARGET)])
    result = build.check()
    assert failed(result, "solver t50")
    assert failed(result, f"listed as scaled:liberty:{CELL}/{TARGET}/present with its error +5.0%")
    build.omitted(TARGET)
    build.pending(f"scaled:liberty:{CELL}/{TARGET}/present  the solver misses by +5.0%\n")
    assert build.check()[1] == []


@pytest.mark.parametrize("sign", [1, -1])
def test_solver_just_inside_its_bound_passes(build, sign):
    build.solver([solver_check(c, sign * BOUND * (1 - 1e-6)) for c in (ANCHOR, TARGET)])
    assert build.check()[1] == []


def test_solver_pass_flag_is_not_trusted(build):
    checks = [solver_check(ANCHOR, 0.0), solver_check(TARGET, 3 * BOUND)]
    checks[1]["t50"]["pass"] = True
    build.solver(checks)
    assert failed(build.check(), "solver t50")


# misses in opposite senses within the bound still move the ratio (design review D7)
@pytest.mark.parametrize("error, passes", [(0.049, True), (0.0506, False), (-0.0506, False)])
def test_ratio_against_the_ngspice_ratio(build, error, passes):
    anchor, target = solver_check(ANCHOR, 0.0), solver_check(TARGET, 0.0)
    target["t50"] = compared(80e-12 * (1 + error), 80e-12)
    build.solver([anchor, target])
    result = build.check()
    assert bool(failed(result, "solver t50 ratio")) is not passes
    if not passes:
        assert failed(result, f"listed as scaled:liberty:{CELL}/{TARGET}/present with its error {100 * error:+.1f}%")


def ratio_checks(sign, share, order):
    """Checks at the anchor and the target, each within its bound, whose solver ratio lies SHARE
    of 5% above (SIGN 1) or below the ngspice ratio, in ORDER."""
    factor = math.sqrt(1 + sign * 0.05 * share)
    anchor, target = solver_check(ANCHOR, 0.0), solver_check(TARGET, 0.0)
    for check, figure in ((anchor, compared(40e-12 / factor, 40e-12)), (target, compared(80e-12 * factor, 80e-12))):
        assert figure["pass"]
        check["t50"], check["transition"] = figure, dict(figure)
    return [anchor, target][::order]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", [1, -1])
def test_ratio_just_past_its_bound_leaves_the_cell_out(build, sign, order):
    build.solver(ratio_checks(sign, 1 + 1e-6, order))
    key = f"scaled:liberty:{CELL}/{TARGET}/present"
    result = build.check()
    assert failed(result, "solver t50 ratio") and failed(result, "solver transition ratio")
    assert failed(result, f"2 misses, left out and listed as {key} with its error {sign * 5.0:+.1f}%")
    build.omitted(TARGET)
    build.pending(f"{key}  the solver's ratio misses by {sign * 5.0:+.1f}%\n")
    assert build.check()[1] == []


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", [1, -1])
def test_ratio_just_inside_its_bound_passes(build, sign, order):
    build.solver(ratio_checks(sign, 1 - 1e-6, order))
    assert build.check()[1] == []


# the gate recomputes the error, bound and verdict from the solver and ngspice figures, and a
# record that contradicts itself fails whichever way its figures point
@pytest.mark.parametrize("error, field, value", [
    (3 * BOUND, "error", 0.0), (3 * BOUND, "bound", 10 * BOUND), (3 * BOUND, "error_pct", 0.0),
    (3 * BOUND, "pass", True), (0.5e-12, "error", 0.0), (0.5e-12, "pass", False),
])
def test_solver_record_that_disagrees_with_its_figures_fails(build, error, field, value):
    checks = [solver_check(ANCHOR, 0.0), solver_check(TARGET, error)]
    checks[1]["transition"][field] = value
    build.solver(checks)
    build.omitted(TARGET)
    build.pending(f"scaled:liberty:{CELL}/{TARGET}/present  the solver misses by +15.0%\n")
    assert failed(build.check(), f"solver transition {CELL} XP16 Q/rise at {TARGET}, 64.8 fF: "
                                 f"{error * 1e12:+.2f} ps ({100 * error / 40e-12:+.2f}%) against ngspice "
                                 f"(bound 2.00 ps); the record's {field} differs from what its solver and ngspice "
                                 f"figures give")


@pytest.mark.parametrize("field, value", [("error", 0.0), ("bound", 10 * BOUND), ("pass", True)])
def test_device_record_that_disagrees_with_its_figures_fails(build, field, value):
    checks = [device_check(ANCHOR, "rise", SOLVER_ERROR), device_check(ANCHOR, "fall", 3 * BOUND)]
    checks[1]["t50"][field] = value
    build.devices(ANCHOR, checks)
    assert failed(build.check(), f"solver t50 {CELL} XN16 Q/fall at {ANCHOR}, 1 fF (smallest, middle, largest): "
                                 f"+6.00 ps (+15.00%) against ngspice (bound 2.00 ps); the record's {field} differs")


def test_ratio_without_a_check_at_the_anchor_fails(build):
    build.solver([solver_check(TARGET, 0.0)])
    assert failed(build.check(), f"at {ANCHOR}: no check at the ratio's load")


def test_check_at_another_load_fails(build):
    moved = [dict(solver_check(c, 0.0), load=0.108e-12) for c in (ANCHOR, TARGET)]
    build.solver(moved)
    assert failed(build.check(), "no check at the ratio's load")


def test_no_solver_check_fails(build):
    write(build.root / "build/scaled" / TARGET / f"{CELL}.json", {"anchor": ANCHOR, "arcs": [], "solver": []})
    assert failed(build.check(), "no check ran")


def test_anchor_alone_needs_no_solver(build):
    (build.root / "build/scaled" / TARGET / f"{CELL}.json").unlink()
    assert build.check((ANCHOR,))[1] == []


# the solver at the smallest, middle and largest load of every table, an accuracy gate

@pytest.mark.parametrize("corner", [ANCHOR, TARGET])
@pytest.mark.parametrize("sign", [1, -1])
def test_device_check_just_past_its_bound_fails(build, corner, sign):
    error = sign * BOUND * (1 + 1e-6)
    build.devices(corner, [device_check(corner, "rise", 0.0), device_check(corner, "fall", error)])
    assert failed(build.check(), f"solver t50 {CELL} XN16 Q/fall at {corner}, 1 fF (smallest, middle, largest)")
    # leaving the cell out does not excuse it
    build.omitted(corner)
    config = "anchor" if corner == ANCHOR else "scaled"
    build.pending(f"{config}:liberty:{CELL}/{corner}/present  misses\n")
    assert failed(build.check(), f"solver t50 {CELL} XN16 Q/fall at {corner}")


@pytest.mark.parametrize("sign", [1, -1])
def test_device_check_just_inside_its_bound_passes(build, sign):
    error = sign * BOUND * (1 - 1e-6)
    build.devices(TARGET, [device_check(TARGET, "rise", error), device_check(TARGET, "fall", error)])
    assert build.check()[1] == []


def test_device_check_pass_flag_is_not_trusted(build):
    checks = [device_check(ANCHOR, "rise", 0.0), device_check(ANCHOR, "fall", 3 * BOUND)]
    checks[1]["transition"]["pass"] = True
    build.devices(ANCHOR, checks)
    assert failed(build.check(), "solver transition")


# R_switch C ln 2 against the ngspice t50 of 40 ps at the middle load, spread 10%
@pytest.mark.parametrize("rc_ln2, passes", [(44e-12 * (1 - 1e-6), True), (44e-12 * (1 + 1e-6), False),
                                            (36e-12 * (1 + 1e-6), True), (36e-12 * (1 - 1e-6), False),
                                            (22e-12, False)])
def test_rc_ln2_at_the_middle_load(build, rc_ln2, passes):
    # the solver's t50 lies 1.5 ps above ngspice's, which the check must not take
    checks = [device_check(ANCHOR, "rise", SOLVER_ERROR, positions=("middle",), rc_ln2=rc_ln2),
              device_check(ANCHOR, "fall", SOLVER_ERROR)]
    build.devices(ANCHOR, checks)
    assert bool(failed(build.check(), "R_switch C ln 2")) is not passes


def test_rc_ln2_away_from_the_middle_load_is_not_judged(build):
    checks = [device_check(ANCHOR, "rise", SOLVER_ERROR, positions=("smallest", "largest"), rc_ln2=20e-12),
              device_check(ANCHOR, "rise", SOLVER_ERROR, positions=("middle",)),
              device_check(ANCHOR, "fall", SOLVER_ERROR)]
    build.devices(ANCHOR, checks)
    assert build.check()[1] == []


@pytest.mark.parametrize("positions, missing", [(("smallest", "middle"), "largest"), (("largest",), "smallest, middle")])
def test_table_load_without_a_check_fails(build, positions, missing):
    build.devices(TARGET, [device_check(TARGET, "rise", 0.0, positions=positions), device_check(TARGET, "fall", 0.0)])
    assert failed(build.check(), f"solver {CELL} Q/rise at {TARGET}: no check at the {missing} load of its tables")


def test_edge_without_a_device_check_fails(build):
    build.devices(ANCHOR, [device_check(ANCHOR, "rise", 0.0)])
    assert failed(build.check(), f"solver {CELL} Q/fall at {ANCHOR}: no check at the smallest, middle, largest load")


def test_devices_without_checks_fail(build):
    build.devices(TARGET, [])
    assert failed(build.check(), "holds no check")


def test_missing_devices_file_fails(build):
    (build.root / "build/devices" / ANCHOR / f"{CELL}.json").unlink()
    with pytest.raises(SoleakError, match="no file"):
        build.check()


# the flavours of the device report

@pytest.mark.parametrize("sign", [1, -1])
def test_flavour_solver_just_past_its_bound_fails(build, sign):
    entries = [flavour_entry(model, sign * BOUND * (1 + 1e-6) if model == FLAVOURS[2] else 0.0) for model in FLAVOURS]
    build.flavours(TARGET, entries)
    assert failed(build.check(), f"solver t50 {FLAVOURS[2]} at {TARGET}")
    entries[2] = flavour_entry(FLAVOURS[2], sign * BOUND * (1 - 1e-6))
    build.flavours(TARGET, entries)
    assert build.check()[1] == []


@pytest.mark.parametrize("error, passes", [(25.01, False), (-25.01, False), (24.99, True), (-24.99, True)])
def test_flavour_playback_bound(build, error, passes):
    entries = [flavour_entry(model, playback_pct=error if model == FLAVOURS[3] else -5.0) for model in FLAVOURS]
    build.flavours(ANCHOR, entries)
    assert bool(failed(build.check(), f"R and C playback {FLAVOURS[3]}")) is not passes


@pytest.mark.parametrize("field, value", [("error_pct", -5.0), ("pass", True), ("bound_pct", 50.0)])
def test_flavour_playback_record_that_disagrees_with_its_figures_fails(build, field, value):
    entries = [flavour_entry(model, playback_pct=-30.0 if model == FLAVOURS[3] else -5.0) for model in FLAVOURS]
    entries[3]["playback"][field] = value
    build.flavours(ANCHOR, entries)
    assert failed(build.check(), f"R and C playback {FLAVOURS[3]} at {ANCHOR}: -30.00% against ngspice (bound 25%); "
                                 f"the record's {field} differs from what its model and ngspice t50 give")


@pytest.mark.parametrize("rc_ln2, passes", [(44e-12 * (1 - 1e-6), True), (44e-12 * (1 + 1e-6), False),
                                            (36e-12 * (1 - 1e-6), False)])
def test_flavour_rc_ln2_at_the_largest_load(build, rc_ln2, passes):
    entries = [flavour_entry(model) for model in FLAVOURS]
    entries[0]["checks"][-1]["rc_ln2"] = rc_ln2
    build.flavours(TARGET, entries)
    assert bool(failed(build.check(), f"R_switch C ln 2 {FLAVOURS[0]} at {TARGET}, 100 fF")) is not passes


def test_flavour_rc_ln2_at_a_lighter_load_is_not_judged(build):
    entries = [flavour_entry(model) for model in FLAVOURS]
    entries[0]["checks"][0]["rc_ln2"] = 20e-12
    build.flavours(TARGET, entries)
    assert build.check()[1] == []


def test_missing_flavour_fails(build):
    build.flavours(ANCHOR, [flavour_entry(model) for model in FLAVOURS[:3]])
    assert failed(build.check(), f"no figures of {FLAVOURS[3]}")


def test_flavour_without_checks_fails(build):
    entries = [flavour_entry(model) for model in FLAVOURS]
    entries[0]["checks"] = []
    build.flavours(ANCHOR, entries)
    assert failed(build.check(), f"solver {FLAVOURS[0]} at {ANCHOR}: no check ran")


def test_flavour_load_without_a_check_fails(build):
    entries = [flavour_entry(model) for model in FLAVOURS]
    del entries[1]["checks"][-1]
    build.flavours(ANCHOR, entries)
    assert failed(build.check(), f"solver {FLAVOURS[1]} at {ANCHOR}: no check at 100 fF")


def test_missing_flavours_file_fails(build):
    (build.root / "build/devices" / TARGET / "flavours.json").unlink()
    with pytest.raises(SoleakError, match="no file"):
        build.check()


# the budget, just past and at each limit of 9

def count(build, step, corner, transients, instance_us):
    """The build's only count, of STEP at CORNER."""
    (build.root / "build/counts/anchor.json").unlink()
    write(build.root / "build/counts" / f"{step}.{corner}.json",
          {"step": step, "corner": corner, "cell": CELL, "transients": transients, "instance_us": instance_us})


@pytest.mark.parametrize("step, corner, name", [("anchor", ANCHOR, "anchor"), ("scale", TARGET, "scaled"),
                                                ("devices", TARGET, "checks")])
@pytest.mark.parametrize("measure", ["transients", "instance_us"])
def test_budget_just_past_its_limit_fails(build, step, corner, name, measure):
    past = {"transients": 10, "instance_us": 9 * (1 + 1e-6)}
    count(build, step, corner, **{other: past[other] if other == measure else 1 for other in past})
    lines, failures = build.check()
    assert [line for line in failures if line.startswith("budget")] == [
        f"budget {name} at {corner}: {past[measure]:.6g} {measure.replace('_', '-')} of 9"]


@pytest.mark.parametrize("step, corner", [("anchor", ANCHOR), ("scale", TARGET), ("solver", TARGET)])
def test_budget_at_its_limit_passes(build, step, corner):
    count(build, step, corner, 9, 9.0)
    assert build.check()[1] == []


# the pending list

def test_histograms_row_stands_while_no_histogram_is_written(build):
    build.pending("unbuilt:histograms  not built yet\n")
    assert build.check()[1] == []


@pytest.mark.parametrize("key", ["unbuilt:histograms", f"unbuilt:histograms:{TARGET}"])
def test_histograms_row_fails_once_a_histogram_is_written(build, key):
    build.pending(f"{key}  not built yet\n")
    path = build.root / "build/reports" / f"histograms.{TARGET}.direct.png"
    result = check([ANCHOR, TARGET], [CELL], build.root / "pending",
                   Written({(c, CELL): parse_text(LIBRARY) for c in (ANCHOR, TARGET)}, False, [CELL], (ANCHOR, TARGET),
                           histograms={(TARGET, "direct"): path}))
    assert failed(result, f"pending row {key} is stale: the build has written {path}")


# inputs that cannot be read fail

def test_missing_sample_fails(build):
    (build.root / "build/samples" / TARGET / f"{CELL}.json").unlink()
    with pytest.raises(SoleakError, match="no file"):
        build.check()


def test_garbled_scaled_tables_fail(build):
    (build.root / "build/scaled" / TARGET / f"{CELL}.json").write_text('{"anchor": ')
    with pytest.raises(SoleakError, match=f"{CELL}.json"):
        build.check()


def test_accuracy_row_fails(build):
    build.pending("anchor:arcs:x  misses\n")
    assert failed(build.check(), "pending row anchor:arcs:x")
