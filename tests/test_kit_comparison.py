"""The comparison of the scaled tables with the kit's tables and the direct runs, its median and
histogram, the single-ratio gate and the kit comparison report, on a made-up kit library and
made-up records, and one figure of a real build checked by hand."""

import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from soleak import SoleakError, kit
from soleak.corners import load_corner
from soleak.gates import Written, check, median_line
from soleak.liberty.parse import parse_text
from soleak.reports import kit_comparison
from soleak.verdicts import (
    ComparisonError, KIT_MEDIAN_PCT, arc_class, column_of, direct_errors, histogram, kit_errors, kit_median, median,
)

from test_gate_check import LIBRARY, Build, skeleton_text

REPO = Path(__file__).parents[1]
CASE = REPO / "tests/cases/kit_comparison.lib"
FIXTURE = REPO / "tests/fixtures/scaled.typ_1p50V_25C.sg13g2_dfrbp_2.json"
VALIDATION = "typ_1p50V_25C"
CELLS = ("made_ff", "made_latch", "made_gate")
# the written grid: the kit's 0.8 ns and 0.25 pF lie off it, in its last interval of each axis
SLEWS = [0.1, 0.5, 1.0]
LOADS = [0.001, 0.01, 0.1, 0.4]
WRITTEN = [[0.10, 0.12, 0.20, 0.45], [0.14, 0.16, 0.25, 0.52], [0.20, 0.23, 0.33, 0.61]]
SINGLE = [[0.09, 0.11, 0.19, 0.43], [0.13, 0.15, 0.24, 0.50], [0.18, 0.21, 0.31, 0.58]]
ARCS = {
    "made_ff": [("Q", "CK", "rising_edge", ("cell_rise", "rise_transition", "cell_fall", "fall_transition")),
                ("Q", "RN", "clear", ("cell_fall", "fall_transition"))],
    "made_latch": [("Q", "D", "combinational", ("cell_rise", "rise_transition")),
                   ("Q", "G", "rising_edge", ("cell_rise", "rise_transition"))],
    "made_gate": [("GCLK", "CLK", "combinational", ("cell_rise", "rise_transition", "cell_fall", "fall_transition"))],
}


def plane(slew, load):
    return 0.05 + 0.2 * slew + load


def arc_record(pin, related, timing_type, kinds):
    """An arc of the scale step's record on the written grid: the Q from CK rise delay of WRITTEN
    and SINGLE, every other table a plane and its single-ratio table 1.1 times it."""
    tables, single = {}, {}
    for kind in kinds:
        if (pin, related, kind) == ("Q", "CK", "cell_rise"):
            tables[kind], single[kind] = WRITTEN, SINGLE
        else:
            tables[kind] = [[plane(slew, load) for load in LOADS] for slew in SLEWS]
            single[kind] = [[1.1 * value for value in row] for row in tables[kind]]
    return {"pin": pin, "related_pin": related, "timing_type": timing_type, "when": None, "index_1": SLEWS,
            "index_2": LOADS, "tables": tables, "single": single}


def write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)


class Records:
    """Made-up records of the three cells at a corner, in a scratch folder, with the case library as
    their skeleton."""

    def __init__(self, root, corner=VALIDATION):
        self.root, self.corner = root, corner
        shutil.copytree(REPO / "corners", root / "corners")
        for cell in CELLS:
            write(root / "build/skeleton" / f"{cell}.lib", CASE.read_text())
            self.scaled(cell, [arc_record(*arc) for arc in ARCS[cell]])

    def scaled(self, cell, arcs):
        write(self.root / "build/scaled" / self.corner / f"{cell}.json", {"cell": cell, "arcs": arcs})

    def arcs(self, cell):
        return json.loads((self.root / "build/scaled" / self.corner / f"{cell}.json").read_text())["arcs"]

    def sample(self, cell, rows):
        write(self.root / "build/samples" / self.corner / f"{cell}.json", {"rows": rows})


@pytest.fixture
def records(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return Records(tmp_path)


def by_point(rows, arc, kind):
    return {(row["slew"], row["load"]): row for row in rows if (row["arc"], row["kind"]) == (arc, kind)}


# median and histogram, by hand

@pytest.mark.parametrize("values, expected", [
    ([3.0], 3.0), ([4.0, -1.0, 2.5], 2.5), ([-1.0, 2.5, 4.0], 2.5), ([7.0, 1.0, 3.0, 5.0], 4.0),
    ([1.0, 3.0, 5.0, 7.0], 4.0), ([2.0, 2.0, 9.0, 2.0], 2.0),
])
def test_median_by_hand(values, expected):
    assert median(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [1.0, None], [True]])
def test_median_of_no_value_or_a_garbled_one_fails(values):
    with pytest.raises(ComparisonError):
        median(values)


def test_histogram_by_hand():
    edges = [-2.0, -1.0, 0.0, 1.0, 2.0]
    values = [-3.5, -2.0, -1.5, -1.0, -0.25, 0.0, 0.0, 0.99, 1.0, 1.5, 2.0, 7.0, -2.0000001]
    found = histogram(values, edges)
    # a value on an edge counts in the bin above it, the last edge's in the count above
    assert found["counts"] == [2, 2, 3, 2]
    assert (found["below"], found["above"]) == (2, 2)
    assert histogram(values[::-1], edges) == found


def test_histogram_of_the_reports_bins():
    found = histogram([-10.0, -10.5, 9.999, 10.0, 0.5, -0.5], kit_comparison.EDGES)
    assert len(found["counts"]) == 20
    assert (found["below"], found["above"]) == (1, 1)
    assert found["counts"][0] == 1 and found["counts"][9] == 1 and found["counts"][10] == 1 and found["counts"][19] == 1


@pytest.mark.parametrize("edges", [[0.0, 2.0, 1.0], [1.0, 1.0, 2.0], [2.0, 1.0], [1.0], [], [0.0, float("nan")]])
def test_histogram_edges_that_do_not_rise_fail(edges):
    with pytest.raises(ComparisonError):
        histogram([0.5], edges)


def test_histogram_of_a_garbled_value_fails():
    with pytest.raises(ComparisonError):
        histogram([0.5, "1"], [0.0, 1.0])


def test_worst_of_unequal_errors_in_both_orders():
    rows = [{"arc": "Q/CK/rising_edge", "kind": "cell_rise", "slew": 0.1, "load": load, "e": error}
            for load, error in ((0.001, -6.0), (0.01, 5.0), (0.1, 1.0))]
    for ordered in (rows, rows[::-1]):
        found = kit_comparison.summary(ordered, "e")
        assert found["worst_pct"] == -6.0 and found["median_pct"] == 5.0
        assert found["worst_at"] == "Q/CK/rising_edge cell_rise, slew 0.1, load 0.001"


# classes and columns

def test_classes_of_each_arc():
    library = parse_text(CASE.read_text())
    assert arc_class(library.cell("made_ff"), "rising_edge") == "edge"
    assert arc_class(library.cell("made_ff"), "falling_edge") == "edge"
    assert arc_class(library.cell("made_ff"), "clear") == "clear_preset"
    assert arc_class(library.cell("made_ff"), "preset") == "clear_preset"
    assert arc_class(library.cell("made_latch"), "combinational") == "latch"
    assert arc_class(library.cell("made_gate"), "combinational") == "gate"
    with pytest.raises(ComparisonError, match="setup_rising is of no class"):
        arc_class(library.cell("made_ff"), "setup_rising")


def test_columns_are_the_two_lightest_loads_of_the_written_grid():
    # a load between the two lightest is interpolated from measured columns alone
    loads = (0.001, 0.0239, 0.1, 0.4, 0.01, 0.0239 * (1 + 1e-6), 0.0239 * (1 + 1e-12))
    assert [column_of(load, [0.1, 0.001, 0.4, 0.0239]) for load in loads] == [
        "measured", "measured", "scaled", "scaled", "measured", "scaled", "measured"]


# the written and single-ratio tables against the kit's, on the made-up kit library

def test_kit_errors_at_grid_points_and_off_the_written_grid(records):
    rows = kit_errors(load_corner(VALIDATION), "made_ff", CASE)
    points = by_point(rows, "Q/CK/rising_edge", "cell_rise")
    assert len(points) == 12
    # on the written grid
    row = points[(0.5, 0.01)]
    assert (row["kit"], row["written"], row["single"], row["written_from"]) == (0.17, 0.16, 0.15, "grid")
    assert row["written_error_pct"] == pytest.approx(100 * (0.16 - 0.17) / 0.17, rel=1e-12)
    assert row["single_error_pct"] == pytest.approx(100 * (0.15 - 0.17) / 0.17, rel=1e-12)
    assert (row["column"], row["arc_class"], row["kind_class"]) == ("measured", "edge", "delay")
    # off the written grid in both axes, in the last interval of each: u = 0.3/0.5, v = 0.15/0.3
    row = points[(0.8, 0.25)]
    written = 0.4 * 0.5 * 0.25 + 0.6 * 0.5 * 0.33 + 0.4 * 0.5 * 0.52 + 0.6 * 0.5 * 0.61
    single = 0.4 * 0.5 * 0.24 + 0.6 * 0.5 * 0.31 + 0.4 * 0.5 * 0.50 + 0.6 * 0.5 * 0.58
    assert (row["kit"], row["written_from"], row["column"]) == (0.4, "bilinear", "scaled")
    assert row["written"] == pytest.approx(0.436, rel=1e-12) and written == pytest.approx(0.436, rel=1e-12)
    assert row["single"] == pytest.approx(single, rel=1e-12)
    assert row["written_error_pct"] == pytest.approx(9.0, rel=1e-9)
    assert row["single_error_pct"] == pytest.approx(100 * (single - 0.4) / 0.4, rel=1e-9)
    # off in slew alone, at the lightest load, and in load alone
    row = points[(0.8, 0.001)]
    assert (row["written"], row["written_from"], row["column"]) == (pytest.approx(0.176), "bilinear", "measured")
    assert row["written_error_pct"] == pytest.approx(100 * (0.176 - 0.19) / 0.19)
    row = points[(0.1, 0.25)]
    assert (row["written"], row["written_from"], row["column"]) == (pytest.approx(0.325), "bilinear", "scaled")
    assert row["written_error_pct"] == pytest.approx(100 * (0.325 - 0.3) / 0.3)


def test_kit_errors_cover_every_arc_kind_and_point(records):
    corner = load_corner(VALIDATION)
    rows = kit_errors(corner, "made_ff", CASE)
    assert len(rows) == 6 * 12
    assert {(row["arc"], row["arc_class"]) for row in rows} == {("Q/CK/rising_edge", "edge"),
                                                              ("Q/RN/clear", "clear_preset")}
    assert {row["kind_class"] for row in rows if row["kind"].startswith("cell_")} == {"delay"}
    assert {row["kind_class"] for row in rows if row["kind"].endswith("_transition")} == {"transition"}
    assert {row["arc_class"] for row in kit_errors(corner, "made_latch", CASE)} == {"latch", "edge"}
    assert {row["arc_class"] for row in kit_errors(corner, "made_gate", CASE)} == {"gate"}


def test_kit_errors_of_the_record_arc_the_kit_lacks_fail(records):
    arcs = records.arcs("made_ff") + [arc_record("Q", "D", "rising_edge", ("cell_rise",))]
    records.scaled("made_ff", arcs)
    with pytest.raises(ComparisonError, match="the kit has no arc Q/D/rising_edge of made_ff"):
        kit_errors(load_corner(VALIDATION), "made_ff", CASE)


def test_kit_errors_of_a_missing_arc_fail(records):
    records.scaled("made_ff", records.arcs("made_ff")[:1])
    with pytest.raises(ComparisonError, match="no arc Q/RN/clear, which the kit's kit_comparison.lib holds"):
        kit_errors(load_corner(VALIDATION), "made_ff", CASE)


@pytest.mark.parametrize("name", ["tables", "single"])
def test_kit_errors_of_a_missing_kind_fail(records, name):
    arcs = records.arcs("made_ff")
    del arcs[0][name]["cell_fall"]
    records.scaled("made_ff", arcs)
    with pytest.raises(ComparisonError, match=f"the {name} tables of Q/CK/rising_edge hold no cell_fall"):
        kit_errors(load_corner(VALIDATION), "made_ff", CASE)


def test_kit_errors_of_a_kind_the_kit_lacks_fail(records):
    arcs = records.arcs("made_ff")
    arcs[1]["tables"]["cell_rise"] = arcs[1]["tables"]["cell_fall"]
    records.scaled("made_ff", arcs)
    with pytest.raises(ComparisonError, match="the kit has no cell_rise of Q/RN/clear"):
        kit_errors(load_corner(VALIDATION), "made_ff", CASE)


def test_kit_errors_of_a_zero_kit_value_fail(records, tmp_path):
    text = CASE.read_text().replace('"0.015, 0.03, 0.12, 0.29"', '"0.015, 0.03, 0, 0.29"')
    assert text != CASE.read_text()
    (tmp_path / "zero.lib").write_text(text)
    with pytest.raises(ComparisonError, match=r"the kit's Q/CK/rising_edge fall_transition at slew 0.1, load 0.1 is 0"):
        kit_errors(load_corner(VALIDATION), "made_ff", tmp_path / "zero.lib")


@pytest.mark.parametrize("change", ["a value that is not a number", "a missing row", "no arcs", "a grid that falls"])
def test_kit_errors_of_a_garbled_record_fail(records, change):
    arcs = records.arcs("made_ff")
    if change == "a value that is not a number":
        arcs[0]["single"]["cell_rise"][1][1] = None
    elif change == "a missing row":
        del arcs[0]["tables"]["cell_rise"][-1]
    elif change == "a grid that falls":
        arcs[0]["index_2"] = LOADS[::-1]
    else:
        arcs = []
    records.scaled("made_ff", arcs)
    with pytest.raises(ComparisonError, match="made_ff.json"):
        kit_errors(load_corner(VALIDATION), "made_ff", CASE)


def test_kit_errors_of_a_kit_in_other_units_fail(records, tmp_path):
    (tmp_path / "ps.lib").write_text(CASE.read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";'))
    with pytest.raises(ComparisonError, match="time_unit 1e-12 differs from the skeleton's 1e-09"):
        kit_errors(load_corner(VALIDATION), "made_ff", tmp_path / "ps.lib")


def test_kit_errors_of_a_missing_kit_file_fail(records, tmp_path):
    with pytest.raises(ComparisonError, match="no kit Liberty"):
        kit_errors(load_corner(VALIDATION), "made_ff", tmp_path / "missing.lib")


def test_kit_errors_at_a_corner_the_kit_does_not_ship_fail(records):
    with pytest.raises(ComparisonError, match="the kit ships no Liberty at corner sensor_standby"):
        kit_errors(load_corner("sensor_standby"), "made_ff")


# the fixed sample against the direct runs, and the kit's tables against them

def sample_rows():
    return [
        {"arc": "Q.CK.rising_edge.0", "table": "cell_rise", "point": "centre", "slew": 0.3, "load": 0.0055,
         "direct": 0.125, "written": 0.13, "single": 0.12},
        {"arc": "Q.RN.clear.1", "table": "fall_transition", "point": "slowest, heaviest", "slew": 0.8, "load": 0.25,
         "direct": 0.25, "written": 0.24, "single": 0.27},
    ]


def test_direct_errors_by_hand(records):
    records.sample("made_ff", sample_rows())
    first, second = direct_errors(load_corner(VALIDATION), "made_ff", CASE)
    assert (first["arc"], first["kind"], first["point"], first["column"]) == (
        "Q/CK/rising_edge", "cell_rise", "centre", "measured")
    assert first["written_error_pct"] == pytest.approx(4.0, rel=1e-12)
    assert first["single_error_pct"] == pytest.approx(-4.0, rel=1e-12)
    # the kit's table on its own grid, the mean of its four corners 0.11, 0.13, 0.15 and 0.17
    assert first["kit"] == pytest.approx(0.14, rel=1e-12)
    assert first["kit_error_pct"] == pytest.approx(12.0, rel=1e-9)
    assert (second["arc_class"], second["kind_class"], second["column"]) == ("clear_preset", "transition", "scaled")
    assert second["kit"] == 0.3 and second["kit_error_pct"] == pytest.approx(20.0, rel=1e-12)
    assert second["single_error_pct"] == pytest.approx(8.0, rel=1e-12)


def test_direct_errors_where_the_kit_ships_no_corner_have_no_kit_finding(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    target = Records(tmp_path, "sensor_standby")
    rows = sample_rows()
    rows[0]["load"] = 0.001
    target.sample("made_ff", rows)
    found = direct_errors(load_corner("sensor_standby"), "made_ff")
    assert [row["column"] for row in found] == ["measured", "scaled"]
    assert all("kit" not in row for row in found)


@pytest.mark.parametrize("field, value, message", [
    ("direct", 0.0, "the direct value is 0"), ("single", None, "single None is not a number"),
    ("written", "0.1", "written '0.1' is not a number"), ("arc", "Q.CK.rising_edge.1", "is not Q/RN/clear"),
    ("arc", "Q.CK.rising_edge.7", "names no arc"), ("table", "rise_constraint", "rise_constraint is no delay"),
])
def test_direct_errors_of_a_garbled_row_fail(records, field, value, message):
    rows = sample_rows()
    rows[0][field] = value
    records.sample("made_ff", rows)
    with pytest.raises(ComparisonError, match=message):
        direct_errors(load_corner(VALIDATION), "made_ff", CASE)


def test_direct_errors_of_a_sample_without_rows_fail(records):
    records.sample("made_ff", [])
    with pytest.raises(ComparisonError, match="holds no rows"):
        direct_errors(load_corner(VALIDATION), "made_ff", CASE)


def test_direct_errors_of_a_row_the_kit_lacks_fail(records):
    rows = sample_rows()
    rows[1]["table"] = "cell_rise"
    records.sample("made_ff", rows)
    with pytest.raises(ComparisonError, match="the kit has no cell_rise of Q/RN/clear"):
        direct_errors(load_corner(VALIDATION), "made_ff", CASE)


# the single-ratio gate, on the kit's own tables at typ_1p50V_25C

KIT_CELL = "sg13g2_dfrbp_2"


def kit_arcs(single_pct, written_pct=0.0):
    """The kit's own arcs of the cell at typ_1p50V_25C as a scale step's record, every written
    value WRITTEN_PCT and every single-ratio value SINGLE_PCT off the kit's."""
    from soleak.verdicts import kit_tables

    arcs = []
    for key, tables in kit_tables(kit.stdcell_liberty(VALIDATION), KIT_CELL).items():
        pin, related, timing_type = key.split("/")
        grid = next(iter(tables.values()))
        arcs.append({"pin": pin, "related_pin": related, "timing_type": timing_type, "when": None,
                     "index_1": grid.index_1.tolist(), "index_2": grid.index_2.tolist(),
                     "tables": {kind: (table.values * (1 + written_pct / 100)).tolist() for kind, table in tables.items()},
                     "single": {kind: (table.values * (1 + single_pct / 100)).tolist() for kind, table in tables.items()}})
    return arcs


@pytest.fixture
def kit_build(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    shutil.copytree(REPO / "corners", tmp_path / "corners")
    write(tmp_path / "build/skeleton" / f"{KIT_CELL}.lib", skeleton_text())
    return tmp_path


def scaled(root, arcs, corner=VALIDATION):
    write(root / "build/scaled" / corner / f"{KIT_CELL}.json", {"cell": KIT_CELL, "arcs": arcs})


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, passes", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_gate_just_inside_and_just_past_its_limit(kit_build, sign, share, passes):
    scaled(kit_build, kit_arcs(sign * KIT_MEDIAN_PCT * share, written_pct=-3.0))
    corner = load_corner(VALIDATION)
    found = kit_median(corner, [KIT_CELL])
    assert found["single_pct"] == pytest.approx(KIT_MEDIAN_PCT * share, rel=1e-9)
    assert found["written_pct"] == pytest.approx(3.0, rel=1e-9)
    assert found["count"] == 12 * 49
    assert found["pass"] is passes
    ok, text = median_line(corner, [KIT_CELL])
    assert ok is passes
    assert text.startswith(f"single-ratio tables against the kit's at {VALIDATION}: median "
                           f"{KIT_MEDIAN_PCT * share:.2f}% (limit 25%)")


def test_gate_takes_the_median_of_every_point(kit_build):
    # half of the points far off and half close gives the mean of the two middle errors
    arcs = kit_arcs(1.0)
    far = kit_arcs(60.0)
    for arc, other in zip(arcs, far):
        for kind in arc["single"]:
            arc["single"][kind] = [row if number % 2 else other["single"][kind][number]
                                   for number, row in enumerate(arc["single"][kind])]
    scaled(kit_build, arcs)
    found = kit_median(load_corner(VALIDATION), [KIT_CELL])
    rows = kit_errors(load_corner(VALIDATION), KIT_CELL)
    errors = sorted(abs(row["single_error_pct"]) for row in rows)
    assert found["single_pct"] == pytest.approx((errors[len(errors) // 2 - 1] + errors[len(errors) // 2]) / 2)
    assert found["single_pct"] == pytest.approx(60.0) and not found["pass"]


def test_gate_of_a_validation_corner_without_kit_tables_fails(kit_build):
    write(kit_build / "corners/validation_1p40V.toml",
          'name = "validation_1p40V"\nrole = "validation"\nprocess = "tt"\nvdd = 1.40\ntemp = 25\n')
    scaled(kit_build, kit_arcs(1.0), "validation_1p40V")
    ok, text = median_line(load_corner("validation_1p40V"), [KIT_CELL])
    assert not ok
    assert "cannot be compared, the kit ships no Liberty at corner validation_1p40V" in text


def test_gate_of_a_validation_corner_without_records_fails(kit_build):
    ok, text = median_line(load_corner(VALIDATION), [KIT_CELL])
    assert not ok and "cannot be compared, no file build/scaled/typ_1p50V_25C" in text


def check_lines(build, corners):
    written = Written({(c, "sg13g2_dfrbp_2"): parse_text(LIBRARY) for c in corners}, False, ["sg13g2_dfrbp_2"],
                      corners)
    return check(list(corners), ["sg13g2_dfrbp_2"], build.root / "pending", written)


def test_check_gives_the_gate_of_a_validation_corner_only(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    build = Build(tmp_path)
    lines, failures = check_lines(build, ("typ_1p20V_25C", "sensor_standby"))
    assert failures == [] and not any("single-ratio tables against the kit's" in line for line in lines)
    # the same build with sensor_standby of role validation, whose conditions the kit does not ship
    path = tmp_path / "corners/sensor_standby.toml"
    path.write_text(path.read_text().replace('role = "target"', 'role = "validation"'))
    lines, failures = check_lines(build, ("typ_1p20V_25C", "sensor_standby"))
    assert [line for line in failures if line.startswith("single-ratio")] == [
        "single-ratio tables against the kit's at sensor_standby: cannot be compared, the kit ships no Liberty at "
        "corner sensor_standby: process tt, 0.9 V, 25 C, so there are no kit tables to compare"]


# one figure of a real build by hand: the fixture is the scale step's record of sg13g2_dfrbp_2 at
# typ_1p50V_25C that make built on commit dc1f664, and the kit's value is read as text from its file

def kit_value(path, cell, pin, related, kind, row, column):
    """The kit's value of KIND of PIN from RELATED at ROW and COLUMN, read from the text of its file."""
    text = path.read_text()
    body = text[text.index(f"cell (\"{cell}\")") if f"cell (\"{cell}\")" in text else text.index(f"cell ({cell})"):]
    body = body[body.index(f"pin (\"{pin}\")") if f"pin (\"{pin}\")" in body else body.index(f"pin ({pin})"):]
    timing = body[body.index(f'related_pin : "{related}"'):]
    table = timing[timing.index(f"{kind} ("):]
    values = table[table.index("values"):]
    values = values[:values.index(");")]
    rows = re.findall(r'"([^"]+)"', values)
    return float(rows[row].split(",")[column])


def test_one_real_figure_by_hand(kit_build):
    record = json.loads(FIXTURE.read_text())
    scaled(kit_build, record["arcs"])
    (arc,) = [arc for arc in record["arcs"] if (arc["pin"], arc["related_pin"], arc["timing_type"]) ==
              ("Q", "CLK", "rising_edge")]
    # the kit's slew 0.3294 ns is row 3 and its load 0.1296 pF column 3 of the kit's grid
    written = arc["tables"]["cell_fall"][arc["index_1"].index(0.3294)][arc["index_2"].index(0.1296)]
    single = arc["single"]["cell_fall"][arc["index_1"].index(0.3294)][arc["index_2"].index(0.1296)]
    value = kit_value(kit.stdcell_liberty(VALIDATION), KIT_CELL, "Q", "CLK", "cell_fall", 3, 3)
    assert 0.05 < value < 0.5 and 0.05 < written < 0.5
    rows = kit_errors(load_corner(VALIDATION), KIT_CELL)
    row = by_point(rows, "Q/CLK/rising_edge", "cell_fall")[(0.3294, 0.1296)]
    assert (row["kit"], row["written"], row["single"]) == (value, written, single)
    assert row["written_error_pct"] == pytest.approx(100 * (written - value) / value, rel=1e-12)
    assert row["single_error_pct"] == pytest.approx(100 * (single - value) / value, rel=1e-12)
    assert row["column"] == "scaled" and row["written_from"] == "grid"


# the report

def test_report_writes_its_text_json_and_histograms(records, capsys):
    for cell in CELLS:
        records.sample(cell, [sample_rows()[0] | {"arc": f"{ARCS[cell][0][0]}.{ARCS[cell][0][1]}."
                                                         f"{ARCS[cell][0][2]}.0"}])
    path = kit_comparison.make(VALIDATION, list(CELLS), CASE)
    capsys.readouterr()
    text = path.read_text()
    assert path == Path("build/reports") / f"kit_comparison.{VALIDATION}.txt"
    assert f"Made by soleak report {VALIDATION} made_ff made_latch made_gate at commit" in text
    assert f"single-ratio tables against the kit's at {VALIDATION}: median" in text
    summary = json.loads(Path(f"build/reports/kit_comparison.{VALIDATION}.json").read_text())
    groups = {(group["class"], group["columns"]): group for group in summary["cells"]["made_ff"]["kit"]}
    assert groups[("edge delay", "all")]["count"] == 24
    assert groups[("edge delay", "measured")]["count"] + groups[("edge delay", "scaled")]["count"] == 24
    assert groups[("all", "all")]["count"] == 72
    rows = [row for row in kit_errors(load_corner(VALIDATION), "made_ff", CASE)
            if (row["arc_class"], row["kind_class"], row["column"]) == ("edge", "delay", "scaled")]
    errors = [row["single_error_pct"] for row in rows]
    figures = groups[("edge delay", "scaled")]["single-ratio"]
    assert figures["median_pct"] == pytest.approx(float(np.median(np.abs(errors))), rel=1e-12)
    assert figures["worst_pct"] == max(errors, key=abs)
    assert set(summary["cells"]["made_ff"]) == {"kit", "direct", "kit_finding"}
    for reference in ("kit", "direct"):
        png = Path(f"build/reports/histograms.{VALIDATION}.{reference}.png")
        data = png.read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert len(data) < 40_000
        assert b"Software" not in data and b"Matplotlib" not in data


def test_histogram_file_is_readable_and_the_same_when_written_again(tmp_path):
    import matplotlib.image

    rows = [{"written_error_pct": value, "single_error_pct": -2 * value} for value in np.linspace(-12, 12, 41)]
    first = kit_comparison.write_histograms(tmp_path / "a.png", rows, "made-up errors")
    second = kit_comparison.write_histograms(tmp_path / "b.png", rows, "made-up errors")
    image = matplotlib.image.imread(first)
    assert image.shape[:2] == (kit_comparison.FIGURE_SIZE[1] * kit_comparison.DPI,
                               kit_comparison.FIGURE_SIZE[0] * kit_comparison.DPI)
    assert first.read_bytes() == second.read_bytes()


def test_report_of_a_target_corner_has_no_kit_comparison(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    target = Records(tmp_path, "sensor_standby")
    target.sample("made_ff", sample_rows())
    kit_comparison.make("sensor_standby", ["made_ff"])
    capsys.readouterr()
    assert sorted(path.name for path in (tmp_path / "build/reports").iterdir()) == [
        "histograms.sensor_standby.direct.png", "kit_comparison.sensor_standby.json",
        "kit_comparison.sensor_standby.txt"]
    summary = json.loads((tmp_path / "build/reports/kit_comparison.sensor_standby.json").read_text())
    assert set(summary["cells"]["made_ff"]) == {"direct"} and "median" not in summary


def test_report_of_a_validation_corner_that_cannot_be_compared_fails(records, capsys):
    for cell in CELLS:
        records.sample(cell, sample_rows())
    (records.root / "build/scaled" / VALIDATION / "made_ff.json").unlink()
    with pytest.raises(SoleakError, match="no file"):
        kit_comparison.make(VALIDATION, list(CELLS), CASE)
    assert not (records.root / "build/reports" / f"kit_comparison.{VALIDATION}.txt").exists()


# the anchor, whose tables take no ratio

ANCHOR = "typ_1p20V_25C"


def anchor_records(root):
    """Records of made_ff at the anchor: its tables without single-ratio tables, and a sample
    whose rows hold no single-ratio value."""
    records = Records(root, ANCHOR)
    arcs = [{name: value for name, value in arc_record(*arc).items() if name != "single"} for arc in ARCS["made_ff"]]
    write(root / "build/anchor" / "made_ff.json", {"cell": "made_ff", "arcs": arcs})
    records.sample("made_ff", [{name: value for name, value in row.items() if name != "single"}
                               for row in sample_rows()])
    return records


def test_direct_errors_at_the_anchor_hold_the_written_tables_alone(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    anchor_records(tmp_path)
    first, second = direct_errors(load_corner(ANCHOR), "made_ff", CASE)
    assert first["written_error_pct"] == pytest.approx(4.0, rel=1e-12)
    assert second["written_error_pct"] == pytest.approx(100 * (0.24 - 0.25) / 0.25, rel=1e-12)
    assert "single_error_pct" not in first and "single_error_pct" not in second
    # every column of the anchor is measured, the heavy load of the second row too
    assert [row["column"] for row in (first, second)] == ["measured", "measured"]
    assert second["kit_error_pct"] == pytest.approx(20.0, rel=1e-12)


def test_a_target_row_without_its_single_ratio_value_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    target = Records(tmp_path, "sensor_standby")
    rows = sample_rows()
    del rows[1]["single"]
    target.sample("made_ff", rows)
    with pytest.raises(ComparisonError, match="single None is not a number"):
        direct_errors(load_corner("sensor_standby"), "made_ff")


def test_report_of_the_anchor_compares_the_written_tables_with_the_direct_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    anchor_records(tmp_path)
    kit_comparison.make(ANCHOR, ["made_ff"], CASE)
    text = capsys.readouterr().out
    assert sorted(path.name for path in (tmp_path / "build/reports").iterdir()) == [
        f"histograms.{ANCHOR}.direct.png", f"kit_comparison.{ANCHOR}.json", f"kit_comparison.{ANCHOR}.txt"]
    assert "single-ratio" not in text and "written tables alone are compared" in text
    summary = json.loads((tmp_path / "build/reports" / f"kit_comparison.{ANCHOR}.json").read_text())
    assert set(summary["cells"]["made_ff"]) == {"direct", "kit_finding"}
    groups = summary["cells"]["made_ff"]["direct"]
    # the measured column holds every row, so only all columns are given
    assert {group["columns"] for group in groups} == {"all"}
    assert [group["written"]["worst_pct"] for group in groups if group["class"] == "all"] == [pytest.approx(4.0)]
