from pathlib import Path

import pytest

from soleak.gates import GateError, Written, accuracy_rows, read_pending, stale_rows
from soleak.liberty.parse import parse_text

REPO = Path(__file__).parents[1]
CELL = "sg13g2_dfrbp_2"
OTHER = "sg13g2_sdfbbp_1"
PAD = "sg13g2_IOPadIn"
ANCHOR, TARGET = "typ_1p20V_25C", "sensor_standby"

BARE = """library (written) {
  cell (sg13g2_dfrbp_2) {
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
  }
}
"""
TIMED = """library (written) {
  cell (sg13g2_dfrbp_2) {
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.1"); }
      }
    }
  }
}
"""
CAPACITANCE = BARE.replace("direction : input;", "direction : input; capacitance : 0.0017;")
LEAKAGE = BARE.replace("cell (sg13g2_dfrbp_2) {", "cell (sg13g2_dfrbp_2) {\n    cell_leakage_power : 600;")
LEAKAGE_DEFAULT = BARE.replace("library (written) {", "library (written) {\n  default_cell_leakage_power : 0;")
LEAKAGE_DENSITY = BARE.replace("library (written) {", "library (written) {\n  default_leakage_power_density : 0;")
LEAKAGE_GROUP = BARE.replace(
    "cell (sg13g2_dfrbp_2) {", 'cell (sg13g2_dfrbp_2) {\n    leakage_power () { value : 600; when : "D"; }')


PAD_BARE = """library (written) {
  cell (sg13g2_IOPadIn) {
    pin (p2c) { direction : output; }
  }
}
"""
PAD_LEAKAGE = PAD_BARE.replace("cell (sg13g2_IOPadIn) {", "cell (sg13g2_IOPadIn) {\n    cell_leakage_power : 600;")
PAD_LEAKAGE_GROUP = PAD_BARE.replace(
    "cell (sg13g2_IOPadIn) {", 'cell (sg13g2_IOPadIn) {\n    leakage_power () { value : 600; when : "p2c"; }')
PAD_LEAKAGE_DEFAULT = PAD_BARE.replace("library (written) {", "library (written) {\n  default_cell_leakage_power : 0;")


def written(text=BARE, corner=ANCHOR, designs=False, pad=None, histograms=None):
    libraries = {(corner, CELL): parse_text(text)}
    if pad is not None:
        libraries[(corner, PAD)] = parse_text(pad)
    return Written(libraries, designs, kit_cells=[CELL, OTHER], corners=[ANCHOR, TARGET],
                   pad_cells=[PAD, "sg13g2_IOPadOut4mA"], histograms=histograms)


# sign-off's arcs and reference can never be pending in kind models

@pytest.mark.parametrize("key", [
    "*:arcs:sg13g2_dfrbp_2/typ_1p20V_25C", "scaled-base:arcs", "anchor*:reference", "anchor:arcs:x",
    "scaled:reference:sensor_standby", "scaled:*:x", "an*:ar*",
])
def test_signoff_accuracy_rows_fail(key):
    assert accuracy_rows({key: "reason"}, written()) == [key]


@pytest.mark.parametrize("key", [
    "anchor:liberty:sg13g2_dfrbp_2/typ_1p20V_25C/present", "scaled-base:liberty:sensor_standby/present",
    "*:logic", "scaled:lock",
])
def test_other_signoff_rows_stand(key):
    assert accuracy_rows({key: "reason"}, written(TIMED)) == []


# own rows stand only for what no written library carries

def test_leakage_row_stands_while_no_leakage_is_written():
    assert accuracy_rows({f"unbuilt:leakage:{CELL}": "not built"}, written(TIMED)) == []


# a header default gives every cell a leakage figure, 0 pW in the kit's header
@pytest.mark.parametrize("text", [LEAKAGE, LEAKAGE_GROUP, LEAKAGE_DEFAULT, LEAKAGE_DENSITY])
def test_leakage_row_fails_while_leakage_is_written(text):
    assert accuracy_rows({f"unbuilt:leakage:{CELL}": "not built"}, written(text)) == [f"unbuilt:leakage:{CELL}"]


def test_leakage_row_of_an_unwritten_cell_stands():
    assert accuracy_rows({f"unbuilt:leakage:{OTHER}": "not built"}, written(LEAKAGE)) == []


def test_leakage_row_without_a_cell_fails_while_any_leakage_is_written():
    rows = {"unbuilt:leakage:settling": "not built"}
    assert accuracy_rows(rows, written(BARE)) == []
    assert accuracy_rows(rows, written(LEAKAGE)) == ["unbuilt:leakage:settling"]


@pytest.mark.parametrize("key", [f"unbuilt:capacitance:{CELL}/{ANCHOR}", f"unbuilt:capacitance:{CELL}",
                                 "weakness:capacitance", "unbuilt:capacitance:sg13g2_dfrbp2"])
def test_capacitance_row_fails_while_capacitance_is_written(key):
    assert accuracy_rows({key: "reason"}, written(CAPACITANCE)) == [key]
    assert accuracy_rows({key: "reason"}, written(BARE)) == []


def test_row_of_another_corner_stands():
    key = f"unbuilt:capacitance:{CELL}/{TARGET}"
    assert accuracy_rows({key: "reason"}, written(CAPACITANCE, corner=ANCHOR)) == []
    assert accuracy_rows({key: "reason"}, written(CAPACITANCE, corner=TARGET)) == [key]


@pytest.mark.parametrize("gate", ["sample", "unseen", "reference", "arcs"])
def test_timing_rows_fail_while_tables_are_written(gate):
    key = f"weakness:{gate}:{CELL}"
    assert accuracy_rows({key: "reason"}, written(TIMED)) == [key]
    assert accuracy_rows({key: "reason"}, written(BARE)) == []


# the median gate judges the single-ratio tables, which no written library carries
@pytest.mark.parametrize("key", [f"weakness:median:{CELL}", "unbuilt:median:typ_1p50V_25C", "weakness:median",
                                 f"unbuilt:median:{OTHER}/{TARGET}"])
@pytest.mark.parametrize("text", [TIMED, BARE])
def test_median_rows_always_fail(key, text):
    assert accuracy_rows({key: "reason"}, written(text)) == [key]


# the solver is checked at every load of every table, at every corner
@pytest.mark.parametrize("key", ["unbuilt:solver:smallest_load", "unbuilt:solver:largest_load",
                                 f"unbuilt:solver:{CELL}", "weakness:solver"])
@pytest.mark.parametrize("corner", [ANCHOR, TARGET])
def test_solver_row_fails_while_tables_are_written(key, corner):
    assert accuracy_rows({key: "reason"}, written(TIMED, corner)) == [key]
    assert accuracy_rows({key: "reason"}, written(BARE, corner)) == []


def test_solver_row_of_an_unwritten_cell_stands():
    assert accuracy_rows({f"unbuilt:solver:{OTHER}": "reason"}, written(TIMED)) == []


def test_paths_row_fails_once_a_design_is_timed():
    assert accuracy_rows({"unbuilt:paths": "not built"}, written(TIMED)) == []
    assert accuracy_rows({"unbuilt:paths": "not built"}, written(TIMED, designs=True)) == ["unbuilt:paths"]


@pytest.mark.parametrize("key", ["unbuilt:cell:sg13g2_sdfbbp_1", "unbuilt:corner:typ_1p50V_25C", "unbuilt:fault:leakage_unit",
                                 "unbuilt:constraints:sg13g2_dfrbp_2", "weakness:other_output_load"])
def test_rows_of_no_accuracy_gate_stand(key):
    assert accuracy_rows({key: "reason"}, written(TIMED)) == []


def test_rows_in_both_orders():
    rows = [("unbuilt:leakage:x", "a"), ("anchor:arcs:y", "b"), ("unbuilt:cell:z", "c")]
    assert accuracy_rows(dict(rows), written(LEAKAGE)) == ["unbuilt:leakage:x", "anchor:arcs:y"]
    assert accuracy_rows(dict(rows[::-1]), written(LEAKAGE)) == ["anchor:arcs:y", "unbuilt:leakage:x"]


def test_key_without_a_check_fails():
    with pytest.raises(GateError, match="NAME:CHECK"):
        accuracy_rows({"nothing": "reason"}, written())


def test_no_written_library_fails(tmp_path):
    with pytest.raises(GateError, match="no written cell library"):
        Written.read(tmp_path / "build")


@pytest.mark.parametrize("key, message", [
    ("soleak:sample:x", "neither a sign-off configuration"),
    ("uart:arcs", "neither a sign-off configuration"),
    ("unbuilt:pin_charge:D", "pin_charge is not a part"),
    ("unbuilt:t50:Q", "t50 is not a part"),
])
def test_row_of_unknown_words_fails(key, message):
    with pytest.raises(GateError, match=message):
        accuracy_rows({key: "reason"}, written(TIMED))


def test_load_end_on_a_row_of_another_gate_does_not_exempt_it():
    key = f"unbuilt:sample:{CELL}:largest_load"
    assert accuracy_rows({key: "reason"}, written(TIMED)) == [key]


# parts not built yet: the pad cells' leakage and the error histograms

PAD_ROW = "unbuilt:pad_leakage:sg13g2_io"


@pytest.mark.parametrize("text, pad", [(BARE, None), (TIMED, None), (LEAKAGE, None), (LEAKAGE_DEFAULT, None),
                                       (TIMED, PAD_BARE)])
def test_pad_leakage_row_stands_while_no_pad_cell_carries_leakage(text, pad):
    assert accuracy_rows({PAD_ROW: "not built"}, written(text, pad=pad)) == []


@pytest.mark.parametrize("pad", [PAD_LEAKAGE, PAD_LEAKAGE_GROUP, PAD_LEAKAGE_DEFAULT])
@pytest.mark.parametrize("corner", [ANCHOR, TARGET])
def test_pad_leakage_row_fails_once_a_pad_cell_carries_leakage(pad, corner):
    assert accuracy_rows({PAD_ROW: "not built"}, written(BARE, corner, pad=pad)) == [PAD_ROW]


def test_pad_leakage_row_of_another_pad_cell_stands():
    key = "unbuilt:pad_leakage:sg13g2_IOPadOut4mA"
    assert accuracy_rows({key: "not built"}, written(pad=PAD_LEAKAGE)) == []
    assert accuracy_rows({f"unbuilt:pad_leakage:{PAD}": "not built"}, written(pad=PAD_LEAKAGE)) == \
        [f"unbuilt:pad_leakage:{PAD}"]


def test_histograms_row_is_of_no_accuracy_gate():
    found = written(TIMED, histograms={(ANCHOR, "direct"): Path("h.png")})
    assert accuracy_rows({"unbuilt:histograms": "not built"}, found) == []


def test_histograms_row_stands_while_no_histogram_is_written():
    rows = {"unbuilt:histograms": "not built", f"unbuilt:histograms:{TARGET}": "not built"}
    assert stale_rows(rows, written(TIMED)) == []


@pytest.mark.parametrize("key, corner, reference, stale", [
    ("unbuilt:histograms", ANCHOR, "direct", True), ("unbuilt:histograms", TARGET, "kit", True),
    (f"unbuilt:histograms:{TARGET}", TARGET, "direct", True), (f"unbuilt:histograms:{TARGET}", ANCHOR, "direct", False),
    (f"unbuilt:histograms:{ANCHOR}/kit", ANCHOR, "kit", True), (f"unbuilt:histograms:{ANCHOR}/kit", ANCHOR, "direct", False),
    ("unbuilt:histograms:direct", TARGET, "direct", True), ("unbuilt:histograms:direct", TARGET, "kit", False),
])
def test_histograms_row_is_stale_once_a_histogram_is_written(key, corner, reference, stale):
    path = Path(f"build/reports/histograms.{corner}.{reference}.png")
    found = stale_rows({key: "not built", "unbuilt:paths": "not built"},
                       written(TIMED, histograms={(corner, reference): path}))
    assert found == ([(key, [path])] if stale else [])


def test_read_finds_the_kits_pad_cells_and_the_written_histograms(tmp_path):
    build = tmp_path / "build"
    (build / "lib" / ANCHOR).mkdir(parents=True)
    (build / "lib" / ANCHOR / f"{CELL}.lib").write_text(BARE.replace("written", "one"))
    found = Written.read(build, tmp_path / "designs", REPO / "corners")
    assert {PAD, "sg13g2_IOPadAnalog", "sg13g2_Filler200"} <= found.pad_cells
    assert CELL not in found.pad_cells and found.histograms == {}
    (build / "reports").mkdir()
    for name in (f"histograms.{TARGET}.kit.png", f"histograms.{TARGET}.direct.png", f"histograms.{ANCHOR}.png",
                 "histograms.png", f"histogram.{ANCHOR}.direct.png", f"histograms.{ANCHOR}.other.png",
                 f"histograms.{ANCHOR}.direct.png.partial", f"histograms.{ANCHOR}.x.direct.png"):
        (build / "reports" / name).write_bytes(b"")
    found = Written.read(build, tmp_path / "designs", REPO / "corners")
    assert found.histograms == {(TARGET, reference): build / "reports" / f"histograms.{TARGET}.{reference}.png"
                                for reference in ("kit", "direct")}


def test_project_pending_list_stands_beside_a_written_timing_library():
    rows = read_pending(REPO / "signoff/pending")
    assert PAD_ROW in rows and not [key for key in rows if key.startswith("unbuilt:histograms")]
    assert accuracy_rows(rows, written(TIMED)) == []
    assert stale_rows(rows, written(TIMED)) == []
    # soleak report writes the histograms of every corner, the anchor's against its direct runs
    found = {(corner, reference): Path(f"build/reports/histograms.{corner}.{reference}.png")
             for corner in (TARGET, "typ_1p50V_25C", "slow_1p08V_125C") for reference in ("kit", "direct")}
    found[(ANCHOR, "direct")] = Path(f"build/reports/histograms.{ANCHOR}.direct.png")
    assert stale_rows(rows, written(TIMED, histograms=found)) == []
