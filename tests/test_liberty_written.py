import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import soleak
from soleak import records
from soleak.characterise import arcs as arcsmod
from soleak.corners import load_corner
from soleak.liberty import Header, LibertyError, parse_file, read_revision, read_table
from soleak.liberty.tables import DELAY_KINDS
from soleak.records import StepError, lib_path, load_skeleton, skeleton_path, write_json
from soleak.steps import write
from soleak.steps.netlist import make_netlist
from soleak.steps.skeleton import make_skeleton
from soleak.steps.write import make_write
from soleak.verdicts import compare_capacitance

REPO = Path(__file__).parents[1]
CELL = "sg13g2_dfrbp_2"
ANCHOR = "typ_1p20V_25C"


def _made_up_tables(cell_group):
    """Anchor results of made-up numbers on a plane, simulated at the midpoints of every interval
    too: the first arc on 9 loads, the second on 8, the rest on the kit's 7."""
    def plane(index_1, index_2):
        return 0.02 + np.add.outer(0.3 * np.array(index_1), 5.0 * np.array(index_2))

    arcs = []
    for number, arc in enumerate(arcsmod.arcs_of(cell_group)):
        loads = list(arc.index_2)
        added = {0: [0.012, 0.24], 1: [0.012]}.get(number, [])
        loads = sorted(loads + added)
        slews, points = arcsmod.dense(arc.index_1), arcsmod.dense(loads)
        arcs.append({
            "pin": arc.pin, "related_pin": arc.related, "timing_type": arc.timing_type, "when": arc.when,
            "index_1": list(arc.index_1), "index_2": loads, "misses": {},
            "tables": {kind: plane(arc.index_1, loads).tolist() for kind in arc.kinds},
            "dense": {"index_1": slews, "index_2": points,
                      "tables": {kind: plane(slews, points).tolist() for kind in arc.kinds}},
        })
    return arcs


def _prepare(build):
    """Netlist, skeleton, made-up anchor tables and a passing sample of the cell under BUILD."""
    make_netlist(CELL)
    make_skeleton(CELL)
    _, cell_group, _ = load_skeleton(CELL)
    inputs = [p.name for p in cell_group.pins() if p.get("direction") == "input"]
    figures = {"capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.0019,
               "rise_capacitance_range": [0.0018, 0.002], "fall_capacitance_range": [0.0017, 0.0019]}
    write_json(build / "anchor" / f"{CELL}.json",
               {"cell": CELL, "corner": ANCHOR, "arcs": _made_up_tables(cell_group),
                "capacitance": {pin: figures for pin in inputs}})
    # the second method agrees with the written figures of D
    second = compare_capacitance({"D": figures}, "D", figures | {"ramp": 4e-9, "window": 1e-9, "states": 4})
    row = {"arc": "Q.CLK.rising_edge.0", "table": "cell_rise", "point": "centre", "direct": 0.1, "written": 0.1,
           "error": 0.0, "error_pct": 0.0, "bound": 0.005, "share": 0.0}
    write_json(build / "samples" / ANCHOR / f"{CELL}.json",
               {"rows": [row], "misses": [], "worst": row, "capacitance": second})


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """A cell library written by the write step at the anchor from made-up tables, and its merge."""
    from soleak.cli import main

    build = tmp_path_factory.mktemp("written") / "build"
    patch = pytest.MonkeyPatch()
    patch.chdir(REPO)
    patch.setattr(records, "BUILD", build)
    try:
        _prepare(build)
        path = make_write(ANCHOR, CELL)
        merged = build / "lib" / f"{ANCHOR}.lib"
        assert main(["merge", "-o", str(merged), str(path)]) == 0
        yield path, merged
    finally:
        patch.undo()


def test_the_write_step_refuses_a_skeleton_without_a_date(monkeypatch, tmp_path):
    build = tmp_path / "build"
    monkeypatch.chdir(REPO)
    monkeypatch.setattr(records, "BUILD", build)
    _prepare(build)
    skeleton = skeleton_path(CELL)
    skeleton.write_text(re.sub(r"\n  date : [^\n]*", "", skeleton.read_text()))
    with pytest.raises(LibertyError, match="no date, so the date of the library read cannot be named"):
        make_write(ANCHOR, CELL)
    assert not lib_path(load_corner(ANCHOR), CELL).exists()


def test_the_write_step_refuses_a_library_of_the_size_limit(written, monkeypatch, tmp_path):
    size = written[0].stat().st_size
    build = tmp_path / "build"
    monkeypatch.chdir(REPO)
    monkeypatch.setattr(records, "BUILD", build)
    _prepare(build)
    path = lib_path(load_corner(ANCHOR), CELL)
    monkeypatch.setattr(write, "SIZE_LIMIT", size)
    with pytest.raises(StepError, match=f"{size} bytes, the limit is under {size}"):
        make_write(ANCHOR, CELL)
    assert sorted(p.name for p in path.parent.iterdir()) == []
    monkeypatch.setattr(write, "SIZE_LIMIT", size + 1)
    assert make_write(ANCHOR, CELL) == path and path.stat().st_size == size


def _tables(library):
    return [(path, group) for path, group in library.walk()
            if getattr(group, "type", None) in DELAY_KINDS]


def test_the_written_header_has_soleak_date_and_revision(written):
    path, _ = written
    library = parse_file(path)
    assert read_revision(library) == (soleak.__date__, f"soleak {soleak.__version__} from sg13g2_stdcell 0.1.4")
    comment = library.get("comment")
    assert "sg13g2_stdcell typ_1p20V_25C Liberty, revision 0.1.4 of Tue Nov  4 21:19:14 2025;" in comment
    assert "No constraint, internal power or leakage is written yet" in comment
    # no header default gives the cells a leakage figure
    assert library.get("default_cell_leakage_power") is None and library.get("default_leakage_power_density") is None


def test_each_written_table_names_a_template_of_its_size(written):
    path, _ = written
    library = parse_file(path)
    header = Header.read(library)
    sizes = set()
    for where, group in _tables(library):
        table = read_table(group)
        template = header.template(table.template)
        assert (len(template.index_1), len(template.index_2)) == (len(table.index_1), len(table.index_2)), where
        assert template.variables == header.template("TIMING_DELAY_7x7ds1").variables
        sizes.add((table.template, len(table.index_2)))
    assert sizes == {("TIMING_DELAY_7x9", 9), ("TIMING_DELAY_7x8", 8), ("TIMING_DELAY_7x7ds1", 7)}


def test_the_merged_library_keeps_the_written_header(written):
    path, merged = written
    cell_library = parse_file(path)
    library = parse_file(merged)
    assert [c.name for c in library.cells()] == [CELL]
    assert read_revision(library) == read_revision(cell_library)
    assert set(Header.read(library).templates) == set(Header.read(cell_library).templates)


def _sta(tmp_path, library):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\n")
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.sta
def test_opensta_reads_the_written_library_without_a_warning(written, tmp_path):
    path, _ = written
    assert "TIMING_DELAY_7x9" in path.read_text()
    status, output = _sta(tmp_path, path)
    assert status == 0 and "Warning" not in output and "Error" not in output, output


@pytest.mark.sta
def test_opensta_warns_of_a_table_whose_template_is_missing(written, tmp_path):
    path, _ = written
    text = path.read_text().replace("lu_table_template (TIMING_DELAY_7x9)", "lu_table_template (TIMING_DELAY_7x9x)")
    broken = tmp_path / "broken.lib"
    broken.write_text(text)
    status, output = _sta(tmp_path, broken)
    assert "table template TIMING_DELAY_7x9 not found" in output
