import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from soleak import kit
from soleak import records
from soleak.cli import main
from soleak.corners import load_corner
from soleak.liberty import (
    Edit, LibertyError, WriteError, add_power_pins, differences, format_library, merge, operations, parse_file,
    parse_text, remove_attributes, remove_groups, rename_corner, scale, set_attribute, set_revision,
    size_templates, subset, write_library,
)
from soleak.liberty.model import NOTICE, holds_notice
from soleak.steps.write import written_header
from test_liberty_written import written  # noqa: F401, the write step's library from made-up tables

REPO = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "liberty"
TYPICAL = "typ_1p20V_25C"
CELL = "sg13g2_dfrbp_2"
SMALL_NOTICE = "/* a small library with made-up numbers for the parser and writer tests */"
LICENCE = "Apache License"
STANDBY = SimpleNamespace(name="sensor_standby", vdd=0.9, temp=25.0)


@pytest.fixture(scope="module")
def typical():
    return parse_file(kit.stdcell_liberty(TYPICAL))


@pytest.fixture
def small():
    return parse_file(CASES / "small.lib")


def _leading_comments(text):
    """The comments before the first statement of TEXT, found without soleak's reader."""
    head = text[:text.index("library")]
    return re.findall(r"/\*.*?\*/", head, re.S)


# reading

def test_the_kit_notice_is_read_as_written(typical):
    text = kit.stdcell_liberty(TYPICAL).read_text()
    assert typical.notice == tuple(_leading_comments(text))
    assert len(typical.notice) == 1 and LICENCE in typical.notice[0]
    assert text.startswith(typical.notice[0])


def test_every_leading_comment_is_kept_in_order():
    text = "/* one */\n\n  /* two\n  lines */ \\\n/* one */\nlibrary (a) {\n  /* inside */\n}\n"
    assert parse_text(text).notice == ("/* one */", "/* two\n  lines */", "/* one */")
    assert parse_text("library (a) {\n}\n/* after */\n").notice == ()


def test_both_readers_read_the_notice(small):
    from soleak.liberty.parse import reference

    assert reference((CASES / "small.lib").read_text()).notice == small.notice == (SMALL_NOTICE,)


# printing and writing

def test_the_notice_heads_the_printed_text(typical):
    printed = format_library(typical)
    assert printed.startswith(typical.notice[0] + "\n\nlibrary (sg13g2_stdcell_typ_1p20V_25C) {\n")
    assert parse_text(printed).notice == typical.notice


def test_a_library_without_a_notice_prints_none():
    assert format_library(parse_text("library (a) {\n}\n")) == "library (a) {\n}\n"


def test_differences_name_a_removed_added_and_reordered_notice(small):
    other = small.clone()
    other.notice = ()
    assert [str(d) for d in differences(small, other)] == [
        f"{NOTICE}: comment /* a small library with made-up numbers for the parser and writ ... */ removed"]
    assert [d.kind for d in differences(other, small)] == ["added"]
    two = small.clone()
    two.notice = ("/* a */", "/* b */")
    swapped = small.clone()
    swapped.notice = ("/* b */", "/* a */")
    assert [d.kind for d in differences(two, swapped)] == ["changed"]
    assert [d.kind for d in differences(swapped, two)] == ["changed"]
    assert small == small.clone() and small != other


def test_a_notice_block_is_held_in_a_row():
    assert holds_notice(("/* a */", "/* b */", "/* c */"), ("/* b */", "/* c */"))
    assert holds_notice(("/* a */",), ())
    assert not holds_notice(("/* b */", "/* a */", "/* c */"), ("/* b */", "/* c */"))
    assert not holds_notice(("/* b */",), ("/* b */", "/* c */"))


def test_the_writer_refuses_an_output_that_lacks_the_source_notice(small, tmp_path):
    edited = small.clone()
    edited.notice = ()
    declared = [Edit("remove", NOTICE, "a test drops the notice")]
    with pytest.raises(WriteError, match=r"not written, the notice of .*small.lib is not kept, its comment "
                                         r"/\* a small library with made-up numbers"):
        write_library(edited, tmp_path / "out.lib", source=small, edits=declared)
    edited.notice = ("/* another */",)
    with pytest.raises(WriteError, match="the notice of .*small.lib is not kept"):
        write_library(edited, tmp_path / "out.lib", source=small, edits=declared)
    assert list(tmp_path.iterdir()) == []


def test_the_writer_refuses_a_notice_whose_comments_are_split(small, tmp_path):
    source = small.clone()
    source.notice = ("/* a */", "/* b */")
    edited = small.clone()
    edited.notice = ("/* a */", "/* c */", "/* b */")
    with pytest.raises(WriteError, match="its comments are not in a row"):
        write_library(edited, tmp_path / "out.lib", source=source, edits=[Edit("add", NOTICE, "a test")])


def test_an_added_notice_comment_must_be_declared(small, tmp_path):
    edited = small.clone()
    edited.notice += ("/* added */",)
    with pytest.raises(WriteError, match=r"1 undeclared differences from the source, the first at \(notice\): "
                                         r"comment /\* added \*/ added"):
        write_library(edited, tmp_path / "out.lib", source=small, edits=[])
    write_library(edited, tmp_path / "out.lib", source=small, edits=[Edit("add", NOTICE, "a test")])
    assert parse_file(tmp_path / "out.lib").notice == (SMALL_NOTICE, "/* added */")


@pytest.mark.parametrize("notice, reason", [
    (("/* one */ two */",), "does not parse at line 1, printed from \\(notice\\)"),
    (("/* open",), "does not parse at line 1, printed from \\(notice\\): unterminated comment"),
    (("Copyright",), "does not parse at line 3, printed from library: unexpected 'library'"),
    (("/* a */ /* b */",), "printing changes 3 statements, the first at \\(notice\\): comment /\\* a \\*/ /\\* b \\*/ "
                           "removed"),
])
def test_a_notice_that_does_not_survive_printing_refuses_the_write(small, tmp_path, notice, reason):
    small.notice = notice
    with pytest.raises(WriteError, match=reason):
        write_library(small, tmp_path / "out.lib")
    assert list(tmp_path.iterdir()) == []


# operations

def _operations(small):
    cell = "dff_cell"
    return {
        "subset": lambda: subset(small, [cell]),
        "rename_corner": lambda: rename_corner(small, STANDBY, "small_sensor_standby"),
        "scale": lambda: scale(small, 1.5, cell=cell),
        "remove_groups": lambda: remove_groups(small, cell, lambda g: g.type == "timing", "a test"),
        "remove_attributes": lambda: remove_attributes(small, None, ["nom_process"], "a test"),
        "set_attribute": lambda: set_attribute(small, "", "nom_voltage", 1.0, "a test"),
        "set_complex": lambda: operations.set_complex(small, f"cell({cell})/pin(D)", "rise_capacitance_range",
                                                      [1, 2], "a test"),
        "set_table": lambda: operations.set_table(small, cell, "Q", lambda g: True, "cell_rise", [10, 100],
                                                  [1, 5, 20], [[1, 2, 3], [4, 5, 6]], "a test"),
        "add_power_pins": lambda: add_power_pins(small, cell, ("VDD", "VSS"), 1.1),
        "size_templates": lambda: size_templates(small),
        "set_revision": lambda: set_revision(small, "soleak 0.1.0", "small", "2026-12-20"),
    }


@pytest.mark.parametrize("name", list(_operations(None)))
def test_every_operation_keeps_the_notice(small, tmp_path, name):
    if name == "set_revision":
        small.set("date", '"$Date: 2025-01-01 $"')
        small.set("revision", '"$Revision: 1.0 $"')
    result, edits = _operations(small)[name]()
    assert result.notice == small.notice == (SMALL_NOTICE,)
    path = write_library(result, tmp_path / "out.lib", source=small, edits=edits, warnings=[])
    assert path.read_text().startswith(SMALL_NOTICE + "\n\nlibrary (")


def _with_notice(small, cells, notice, path):
    library, _ = subset(small, cells)
    library.notice = notice
    write_library(library, path)
    return path


def test_merge_keeps_each_distinct_notice_once_in_input_order(small, tmp_path):
    first = ("/* notice one */",)
    second = ("/* notice two */", "/* its second comment */")
    inputs = [
        _with_notice(small, ["dff_cell"], first, tmp_path / "a.lib"),
        _with_notice(small, ["gate_cell"], second, tmp_path / "b.lib"),
        _with_notice(small, [], first, tmp_path / "c.lib"),
        _with_notice(small, [], second, tmp_path / "d.lib"),
    ]
    assert main(["merge", "-o", str(tmp_path / "merged.lib"), *map(str, inputs)]) == 0
    merged = parse_file(tmp_path / "merged.lib")
    assert merged.notice == first + second
    assert (tmp_path / "merged.lib").read_text().startswith("/* notice one */\n/* notice two */\n")
    reverse = [parse_file(path) for path in reversed(inputs)]
    library, edits = merge(reverse)
    assert library.notice == second + first
    assert [e for e in edits if e.path == NOTICE] == [Edit("add", NOTICE, f"notice of input 2 ({inputs[2]})")]


def test_merge_of_equal_notices_adds_none(small):
    library, edits = merge([subset(small, ["dff_cell"])[0], subset(small, ["gate_cell"])[0]])
    assert library.notice == (SMALL_NOTICE,)
    assert all(e.path != NOTICE for e in edits)


def test_the_writer_refuses_a_merge_that_drops_a_later_notice(small, tmp_path):
    one = subset(small, ["dff_cell"])[0]
    two = subset(small, ["gate_cell"])[0]
    two.notice = ("/* notice two */",)
    library, edits = merge([one, two])
    library.notice = one.notice
    with pytest.raises(WriteError, match=r"the notice of .*small.lib is not kept, its comment "
                                         r"/\* notice two \*/ is missing"):
        write_library(library, tmp_path / "merged.lib", source=one, edits=edits, other_sources=[two])


# the kit's notice in what soleak writes

def test_a_subset_of_the_kit_holds_its_notice(tmp_path):
    output = tmp_path / "typ.lib"
    assert main(["subset", str(kit.stdcell_liberty(TYPICAL)), "-o", str(output), "--cells", CELL]) == 0
    text = output.read_text()
    assert LICENCE in text
    assert text.startswith(_leading_comments(kit.stdcell_liberty(TYPICAL).read_text())[0])


@pytest.mark.parametrize("command", [
    ["rename-corner", "--corner", "sensor_standby"],
    ["scale", "--cell", CELL, "--table", "cell_rise", "--factor", "1.1"],
])
def test_a_rename_and_a_scale_of_the_kit_hold_its_notice(typical, tmp_path, monkeypatch, command):
    monkeypatch.chdir(REPO)
    cut = tmp_path / "cut.lib"
    assert main(["subset", str(kit.stdcell_liberty(TYPICAL)), "-o", str(cut), "--cells", CELL]) == 0
    output = tmp_path / "out.lib"
    assert main([command[0], str(cut), "-o", str(output), *command[1:]]) == 0
    assert parse_file(output).notice == typical.notice
    assert LICENCE in output.read_text()


def test_the_written_header_holds_the_kit_notice(typical, tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    skeleton, _ = subset(typical, [CELL])
    library, edits = written_header(skeleton, load_corner("sensor_standby"))
    assert library.notice == typical.notice
    path = write_library(library, tmp_path / "header.lib", source=skeleton, edits=edits, warnings=[])
    assert LICENCE in path.read_text()


def test_the_written_cell_library_and_its_merge_hold_the_kit_notice(written, typical):  # noqa: F811
    path, merged = written
    for library in (path, merged):
        assert parse_file(library).notice == typical.notice
        assert LICENCE in library.read_text()


def test_the_skeleton_holds_the_kit_notice(written, typical):  # noqa: F811
    skeleton = written[0].parents[2] / "skeleton" / f"{CELL}.lib"
    assert parse_file(skeleton).notice == typical.notice


def test_the_header_of_a_corner_without_cells_holds_the_kit_notice(written, typical, tmp_path,  # noqa: F811
                                                                    monkeypatch):
    monkeypatch.chdir(REPO)
    monkeypatch.setattr(records, "BUILD", written[0].parents[2])
    output = tmp_path / "header.lib"
    assert main(["merge", "-o", str(output), "--header", "sensor_standby"]) == 0
    library = parse_file(output)
    assert library.cells() == [] and library.notice == typical.notice


def test_every_committed_sample_holds_the_kit_notice():
    samples = sorted((REPO / "lib").glob("*.lib"))
    assert samples, "no committed sample in lib/"
    missing = [path.name for path in samples if LICENCE not in path.read_text()]
    assert missing == []


def test_a_garbled_kit_notice_is_not_a_notice(tmp_path):
    text = kit.stdcell_liberty(TYPICAL).read_text()
    cut = text.replace("*/", "", 1)
    (tmp_path / "garbled.lib").write_text(cut)
    with pytest.raises(LibertyError, match=r"garbled.lib:1:1: unterminated comment"):
        parse_file(tmp_path / "garbled.lib")
