import json

import pytest

from soleak import kit
from soleak.liberty import parse_file
from soleak.reports import cost
from soleak.reports.cost import CostError

ANCHOR = "typ_1p20V_25C"
TARGET = "sensor_standby"


@pytest.fixture(scope="module")
def library():
    return parse_file(kit.stdcell_liberty(ANCHOR))


def count(step, corner, cell, parts, wall=10.0, jobs=2, untimed=0, repeated=0):
    totals = {measure: sum(part[measure] for part in parts.values()) for measure in cost.MEASURES}
    return {"step": step, "corner": corner, "cell": cell, "parts": parts, "wall_seconds": wall, "jobs": jobs,
            "untimed": untimed, "repeated": repeated, "simulated": 0, "reused": 0} | totals


def part(decks, seconds, transients=None, instance_us=1.0):
    return {"decks": decks, "transients": decks if transients is None else transients,
            "instance_us": instance_us, "core_seconds": seconds, "analysis_seconds": seconds * 0.9, "untimed": 0,
            "repeated": 0}


def write_counts(folder, counts):
    folder.mkdir(parents=True, exist_ok=True)
    for data in counts:
        (folder / f"{data['step']}.{data['corner']}.{data['cell']}.json").write_text(json.dumps(data))
    return folder


# units

def test_units_of_the_flip_flop(library):
    units = cost.cell_units(library.cell("sg13g2_dfrbp_2"))
    assert {k: units[k] for k in ("stimuli", "arc states", "arcs", "inputs", "outputs")} == {
        "stimuli": 2, "arc states": 12, "arcs": 4, "inputs": 3, "outputs": 2}
    assert units["bounded"] == []


def test_a_cell_the_planner_cannot_read_counts_at_the_bound(library):
    units = cost.cell_units(library.cell("sg13g2_lgcp_1"))
    assert units["stimuli"] == 1 and units["inputs"] == 2
    assert units["states"] == 4 and units["arc states"] == 8
    assert units["bounded"] == ["GCLK/CLK/combinational rise", "GCLK/CLK/combinational fall"]


def test_ci_set_has_six_cells(library):
    units = cost.ci_units(library)
    assert list(units) == list(cost.CI_SET)
    assert sum(u["stimuli"] for u in units.values()) == 13
    assert units["sg13g2_dfrbp_2"]["devices"] == 34 and units["sg13g2_sdfbbp_1"]["devices"] == 48


SPICE = """* two cells
.subckt small A Y VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.SUBCKT big A B Y VDD VSS
MN0 Y A n1 VSS nmos
MN1 n1 B VSS VSS nmos
+ m=1
mp0 Y A VDD VDD pmos
.ENDS
"""


def test_transistors_are_counted_a_subcircuit():
    assert cost.device_counts(SPICE) == {"small": 2, "big": 3}


def test_cell_without_a_subcircuit_fails(library, tmp_path):
    spice = tmp_path / "cells.spice"
    spice.write_text(SPICE)
    with pytest.raises(CostError, match="sg13g2_dfrbp_2: no subcircuit"):
        cost.ci_units(library, spice)


# account and projection

UNITS = {"a": {"stimuli": 2, "states": 4, "arc states": 6, "arcs": 2, "inputs": 3, "outputs": 2, "bounded": [],
               "devices": 30},
         "b": {"stimuli": 3, "states": 10, "arc states": 30, "arcs": 4, "inputs": 4, "outputs": 1, "bounded": [],
               "devices": 45}}


def built_a():
    return [
        count("anchor", ANCHOR, "a", {"rows": part(26, 400.0), "screening": part(1, 12.0)}, wall=230.0, jobs=2),
        count("sample", ANCHOR, "a", {"sample": part(12, 60.0)}, wall=40.0, jobs=2),
        count("flavours", ANCHOR, "flavour", {"sweeps": part(8, 16.0)}, wall=9.0, jobs=2),
    ]


def test_projection_against_a_hand_sum():
    rows = cost.account(built_a())
    (projected,) = cost.projection(rows, UNITS).values()
    # rows 400 s for 2 stimuli of 30 transistors, screening 12 s for 4 states, sample 60 s for
    # 6 arc states; b has 3 stimuli, 10 states and 30 arc states of 45 transistors; flavours stay
    hand = (400 / 60 * (60 + 135) + 12 / 120 * (120 + 450) + 60 / 180 * (180 + 1350)) + 16
    assert projected["core_seconds"] == pytest.approx(hand)
    # counts grow with the units alone: 26 rows decks for 2 stimuli, 1 screening for 4 states,
    # 12 sample decks for 6 arc states, 8 flavour decks
    assert projected["decks"] == pytest.approx(26 / 2 * 5 + 1 / 4 * 14 + 12 / 6 * 36 + 8)
    # overhead: anchor 230 - 412 / 2 = 24 s a cell, sample 40 - 30 = 10 s a cell, flavours 1 s once
    assert projected["overhead"] == pytest.approx(24 * 2 + 10 * 2 + 1)
    assert projected["wall_seconds"] == pytest.approx(hand / 2 + 69)
    assert projected["parts"] == pytest.approx({
        ("anchor", "rows"): 400 / 60 * 195, ("anchor", "screening"): 12 / 120 * 570,
        ("sample", "sample"): 60 / 180 * 1530, ("flavours", "all"): 16})


def test_unit_costs_per_corner_apart():
    counts = built_a() + [count("anchor", TARGET, "a", {"rows": part(26, 100.0)})]
    projected = cost.projection(cost.account(counts), UNITS)
    assert projected[TARGET]["core_seconds"] == pytest.approx(100 / 60 * 195)


def test_step_that_reused_runs_fails():
    counts = built_a()
    counts[1]["reused"] = 1
    with pytest.raises(CostError, match="sample of a at typ_1p20V_25C reused 1 runs"):
        cost.projection(cost.account(counts), UNITS)


def test_overhead_is_never_below_zero():
    counts = [count("anchor", ANCHOR, "a", {"rows": part(26, 400.0)}, wall=150.0, jobs=2)]
    (projected,) = cost.projection(cost.account(counts), {"a": UNITS["a"]}).values()
    assert projected["overhead"] == 0 and projected["wall_seconds"] == pytest.approx(200.0)


def test_part_without_a_unit_fails():
    counts = [count("anchor", ANCHOR, "a", {"shortcut": part(1, 1.0)})]
    with pytest.raises(CostError, match="part 'shortcut' has no unit"):
        cost.projection(cost.account(counts), UNITS)


def test_cell_outside_the_set_fails():
    counts = [count("anchor", ANCHOR, "c", {"rows": part(1, 1.0)})]
    with pytest.raises(CostError, match="c: counted at"):
        cost.projection(cost.account(counts), UNITS)


def test_two_counts_of_one_step_fail():
    data = count("anchor", ANCHOR, "a", {"rows": part(1, 1.0)})
    with pytest.raises(CostError, match="two counts"):
        cost.account([data, dict(data)])


# inputs

def test_counts_are_read(tmp_path):
    folder = write_counts(tmp_path / "counts", built_a())
    assert len(cost.read_counts(folder)) == 3


def test_no_counts_fail(tmp_path):
    (tmp_path / "counts").mkdir()
    with pytest.raises(CostError, match="no counts"):
        cost.read_counts(tmp_path / "counts")


def test_count_without_time_fails(tmp_path):
    data = built_a()[0]
    del data["core_seconds"]
    with pytest.raises(CostError, match="no core_seconds"):
        cost.read_counts(write_counts(tmp_path / "counts", [data]))


def test_untimed_runs_fail(tmp_path):
    data = built_a()[0] | {"untimed": 1}
    with pytest.raises(CostError, match="1 runs have no analysis or processor time"):
        cost.read_counts(write_counts(tmp_path / "counts", [data]))


def test_repeated_runs_fail(tmp_path):
    data = built_a()[0] | {"repeated": 1}
    with pytest.raises(CostError, match="1 runs ran more analyses than their decks ask for"):
        cost.read_counts(write_counts(tmp_path / "counts", [data]))


def test_garbled_count_fails(tmp_path):
    folder = tmp_path / "counts"
    folder.mkdir()
    (folder / "anchor.x.a.json").write_text("{not json")
    with pytest.raises(Exception, match="anchor.x.a.json"):
        cost.read_counts(folder)


JUNIT = """<?xml version="1.0" encoding="utf-8"?><testsuites><testsuite name="pytest" errors="0" failures="0"
 skipped="0" tests="3" time="512.5"></testsuite></testsuites>"""


def test_tests_seconds(tmp_path):
    (tmp_path / "tests.xml").write_text(JUNIT)
    assert cost.tests_seconds(tmp_path / "tests.xml") == pytest.approx(512.5)


@pytest.mark.parametrize("text", [None, "<testsuites></testsuites>", "<testsuite name='x'/>", "<testsuites"])
def test_missing_or_garbled_tests_file_fails(tmp_path, text):
    path = tmp_path / "tests.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CostError):
        cost.tests_seconds(path)


def signoff_report(folder, name, checks, wall=None):
    path = folder / "signoff" / name / "report.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"checks": checks}))
    if wall is not None:
        (folder / f"signoff.{name}.seconds").write_text(f"{wall}\n")


def test_signoff_faults_stay_and_the_rest_grows_with_cells(tmp_path):
    """The checks' own seconds overlap, 20 + 6 + 300 against a run of 320 s."""
    signoff_report(tmp_path, "anchor", {"arcs": {"seconds": 20.0}, "logic": {"seconds": 6.0},
                                        "faults": {"seconds": 300.0}}, wall=320)
    signoff_report(tmp_path, "scaled", {"arcs": {"seconds": 40.0}, "faults": {"seconds": 25.0}}, wall=70)
    found = cost.signoff_seconds(1, 6, tmp_path)
    assert found["anchor"]["projected"] == pytest.approx(300 + 20 * 6)
    assert found["scaled"]["projected"] == pytest.approx(25 + 45 * 6)


def test_signoff_report_without_faults_fails(tmp_path):
    signoff_report(tmp_path, "anchor", {"arcs": {"seconds": 20.0}}, wall=30)
    signoff_report(tmp_path, "scaled", {"arcs": {"seconds": 40.0}, "faults": {"seconds": 25.0}}, wall=70)
    with pytest.raises(CostError, match="no checks with their faults"):
        cost.signoff_seconds(1, 6, tmp_path)


def test_signoff_faults_without_seconds_fail(tmp_path):
    signoff_report(tmp_path, "anchor", {"arcs": {}, "faults": {}}, wall=30)
    signoff_report(tmp_path, "scaled", {"arcs": {"seconds": 40.0}, "faults": {"seconds": 25.0}}, wall=70)
    with pytest.raises(CostError, match="the faults without their seconds"):
        cost.signoff_seconds(1, 6, tmp_path)


@pytest.mark.parametrize("wall", [None, "soon"])
def test_missing_or_garbled_signoff_seconds_fail(tmp_path, wall):
    signoff_report(tmp_path, "anchor", {"faults": {"seconds": 3.0}}, wall=wall)
    with pytest.raises(CostError, match="signoff.anchor.seconds"):
        cost.signoff_seconds(1, 6, tmp_path)


@pytest.mark.parametrize("wall, fails", [(299, True), (300, False)])
def test_faults_longer_than_their_run_fail(tmp_path, wall, fails):
    signoff_report(tmp_path, "anchor", {"faults": {"seconds": 300.0}}, wall=wall)
    signoff_report(tmp_path, "scaled", {"faults": {"seconds": 25.0}}, wall=70)
    if fails:
        with pytest.raises(CostError, match="faults of 300 s in a run of 299 s"):
            cost.signoff_seconds(1, 6, tmp_path)
    else:
        assert cost.signoff_seconds(1, 6, tmp_path)["anchor"]["checks"] == 0


def test_missing_signoff_report_fails(tmp_path):
    with pytest.raises(Exception, match="report.json"):
        cost.signoff_seconds(1, 6, tmp_path)


def test_render_needs_four_corners():
    rows = cost.account(built_a())
    with pytest.raises(CostError, match="1 corners, the CI set 4"):
        cost.render(rows, UNITS, ["a"], 500.0, {"anchor": {"wall": 2, "faults": 1, "checks": 1, "projected": 2}},
                    2000.0)


def test_render_of_four_corners_against_a_hand_sum():
    counts = [data | {"corner": corner} for corner in ("c1", "c2", "c3", "c4") for data in built_a()]
    rows = cost.account(counts)
    signoff = {"anchor": {"wall": 120.0, "faults": 100.0, "checks": 20.0, "projected": 100 + 20 * 2}}
    elapsed = 500 + 4 * (230 + 40 + 9) + 120 + 30
    text, projected, whole = cost.render(rows, UNITS, ["a"], 500.0, signoff, elapsed)
    build = 4 * projected["c1"]["wall_seconds"]
    assert whole == pytest.approx(build + 140 + 500 + 30 * 2)
    assert "Other work of the run: 30 s, 60 s projected." in text
    # the parts summed over the four corners, the largest first
    sample = 4 * 60 / 180 * 1530
    assert f"sample       sample              {sample:>9.0f}{sample / 2 / 60:>16.1f}" in text
    table = text[text.index("Projected core-seconds"):]
    assert table.index("anchor       rows") < table.index("sample       sample")


def test_run_seconds(tmp_path):
    path = tmp_path / "test.start"
    path.write_text("1000\n")
    assert cost.run_seconds(path, now=1600.0) == 600.0


@pytest.mark.parametrize("text", [None, "", "soon", "2000"])
def test_missing_garbled_or_future_start_fails(tmp_path, text):
    path = tmp_path / "test.start"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CostError):
        cost.run_seconds(path, now=1600.0)


def test_parts_longer_than_the_run_fail():
    rows = cost.account(built_a())
    signoff = {"anchor": {"wall": 120.0, "faults": 100.0, "checks": 20.0, "projected": 140.0}}
    with pytest.raises(CostError, match="more than the 700 s of the run"):
        cost.other_seconds(700.0, 500.0, rows, signoff)


def test_parts_just_within_the_run_leave_nothing_else():
    rows = cost.account(built_a())
    signoff = {"anchor": {"wall": 120.0, "faults": 100.0, "checks": 20.0, "projected": 140.0}}
    assert cost.other_seconds(500 + 279 + 120, 500.0, rows, signoff) == 0


@pytest.mark.parametrize("sample_seconds, first", [(60.0, "anchor       rows"), (6000.0, "sample       sample")])
def test_parts_come_largest_first_in_either_order(sample_seconds, first):
    counts = [data | {"corner": corner} for corner in ("c1", "c2", "c3", "c4") for data in built_a()]
    for data in counts:
        if data["step"] == "sample":
            data["parts"]["sample"]["core_seconds"] = sample_seconds
            data["core_seconds"] = sample_seconds
    signoff = {"anchor": {"wall": 120.0, "faults": 100.0, "checks": 20.0, "projected": 140.0}}
    text, _, _ = cost.render(cost.account(counts), UNITS, ["a"], 500.0, signoff, 1e5)
    table = text[text.index("Projected core-seconds"):]
    assert table.splitlines()[2].startswith(first)
