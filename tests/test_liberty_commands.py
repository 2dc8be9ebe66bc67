import errno
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from soleak import corners, kit
from soleak.cli import main
from soleak.liberty import Group, Header, differences, operations, parse_file, read_table, round5

REPO = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "liberty"
CORNERS = ("typ_1p20V_25C", "typ_1p50V_25C", "fast_1p32V_m40C", "fast_1p65V_m40C", "slow_1p08V_125C",
           "slow_1p35V_125C")
CELLS = ("sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dllrq_1", "sg13g2_dlhq_1", "sg13g2_lgcp_1", "sg13g2_sdfrbpq_1")
SCALED = "sg13g2_dfrbp_2"
DELAYS = ("cell_rise", "cell_fall")
FACTOR = 0.8
Q_RISE = f"cell({SCALED})/pin(Q)/timing(CLK,rising_edge)/cell_rise"


def soleak(*arguments):
    """Exit status of the soleak command with ARGUMENTS, run in this process."""
    return main([str(argument) for argument in arguments])


@pytest.fixture(scope="module", params=CORNERS)
def corner(request):
    """A shipped corner's name, file and library, parsed once for this module."""
    path = kit.stdcell_liberty(request.param)
    return request.param, path, parse_file(path)


@pytest.fixture(scope="module")
def made(corner, tmp_path_factory):
    """Each operation run through the command line on the corner: subset, the subset split in two and
    merged, rename-corner and scale, with the files read back."""
    name, path, _ = corner
    folder = tmp_path_factory.mktemp(name)
    patch = pytest.MonkeyPatch()
    patch.chdir(REPO)
    try:
        assert soleak("subset", path, "-o", folder / "subset.lib", "--cells", *CELLS) == 0
        halves = (CELLS[3:], CELLS[:3])
        for number, cells in enumerate(halves, start=1):
            assert soleak("subset", folder / "subset.lib", "-o", folder / f"half{number}.lib", "--cells", *cells) == 0
        assert soleak("merge", "-o", folder / "merged.lib", folder / "half1.lib", folder / "half2.lib") == 0
        assert soleak("rename-corner", folder / "subset.lib", "-o", folder / "renamed.lib",
                      "--corner", "sensor_standby") == 0
        assert soleak("scale", folder / "subset.lib", "-o", folder / "scaled.lib", "--cell", SCALED,
                      "--table", *DELAYS, "--factor", FACTOR) == 0
    finally:
        patch.undo()
    return {stem: parse_file(folder / f"{stem}.lib") for stem in ("subset", "merged", "renamed", "scaled")}


def structure(cell):
    """The sequential groups, functions and arcs of CELL: ff, latch and statetable groups with their
    statements, each pin's direction and functions, and each timing group's related_pin, timing_type,
    timing_sense and when."""
    found = {}
    for path, group in cell.walk():
        if not isinstance(group, Group):
            continue
        if group.type in ("ff", "latch", "statetable"):
            found[path] = (group.type, tuple(group.names), tuple(s.key() for s in group.statements))
        elif group.type == "pin":
            found[path] = tuple(group.get(name) for name in ("direction", "function", "state_function"))
        elif group.type == "timing":
            found[path] = tuple(group.get(name) for name in ("related_pin", "timing_type", "timing_sense", "when"))
    return found


def _same_structure(source, library):
    for name in CELLS:
        before, after = structure(source.cell(name)), structure(library.cell(name))
        assert after == before, name
        kinds = {value[0] for value in before.values() if value[0] in ("ff", "latch", "statetable")}
        assert kinds, f"{name} has no ff, latch or statetable group"


def test_subset_keeps_the_cells(corner, made):
    _, _, source = corner
    library = made["subset"]
    assert sorted(cell.name for cell in library.cells()) == sorted(CELLS)
    _unchanged(source, library)


def _unchanged(source, library):
    _same_structure(source, library)
    for name in CELLS:
        assert differences(source.cell(name), library.cell(name)) == []


def test_merge_of_the_split_subset_keeps_the_cells(corner, made):
    _, _, source = corner
    library = made["merged"]
    assert [cell.name for cell in library.cells()] == [
        cell.name for half in (CELLS[3:], CELLS[:3]) for cell in source.cells() if cell.name in half]
    _unchanged(source, library)


def test_rename_corner_keeps_the_cells(corner, made):
    name, _, source = corner
    library = made["renamed"]
    assert library.name == "sg13g2_stdcell_sensor_standby"
    header = Header.read(library)
    assert (header.conditions.name, header.conditions.voltage, header.conditions.temperature) == (
        "sensor_standby", 0.9, 25.0)
    _same_structure(source, library)
    for cell in CELLS:
        assert differences(source.cell(cell), library.cell(cell)) == []


def _product(x, factor):
    """X times FACTOR with the significant digits of X's shortest text, and at least five; the kit prints
    its values without trailing zeros, so the shortest text has the digits of the kit's."""
    digits = len(repr(float(x)).split("e")[0].replace("-", "").replace(".", "").strip("0"))
    return float(f"{x * factor:.{max(5, digits)}g}")


def test_scale_changes_only_the_chosen_values(corner, made):
    _, _, source = corner
    library = made["scaled"]
    _same_structure(source, library)
    for name in CELLS:
        if name != SCALED:
            assert differences(source.cell(name), library.cell(name)) == []
    changed = differences(source.cell(SCALED), library.cell(SCALED), f"cell({SCALED})")
    assert changed and all(d.path.rsplit("/", 2)[-2] in DELAYS and d.path.endswith("/values") for d in changed)
    tables = [(path, group) for path, group in source.cell(SCALED).walk()
              if isinstance(group, Group) and group.type in DELAYS]
    assert len(changed) == len(tables)
    for path, group in tables:
        old, new = read_table(group), read_table(library.cell(SCALED).find(path))
        assert new.values.tolist() == [[_product(x, FACTOR) for x in row] for row in old.values], path
        assert new.index_1.tolist() == old.index_1.tolist() and new.index_2.tolist() == old.index_2.tolist()


# what the commands print

def test_each_command_prints_what_it_wrote(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPO)
    small = CASES / "small.lib"
    assert soleak("subset", small, "-o", tmp_path / "dff.lib", "--cells", "dff_cell") == 0
    assert capsys.readouterr().out == f"wrote {tmp_path / 'dff.lib'}: 1 cell (dff_cell), 0 tables changed\n"
    assert soleak("subset", small, "-o", tmp_path / "gate.lib", "--cells", "gate_cell") == 0
    assert soleak("merge", "-o", tmp_path / "both.lib", tmp_path / "gate.lib", tmp_path / "dff.lib") == 0
    assert capsys.readouterr().out.endswith(
        f"wrote {tmp_path / 'both.lib'}: 2 cells (gate_cell, dff_cell), 0 tables changed\n")
    assert soleak("scale", small, "-o", tmp_path / "scaled.lib", "--pin", "Q", "--factors",
                  CASES / "factors_2x3.toml") == 0
    assert capsys.readouterr().out == (
        f"wrote {tmp_path / 'scaled.lib'}: 2 cells (dff_cell, gate_cell), 4 tables changed\n")
    assert soleak("rename-corner", small, "-o", tmp_path / "renamed.lib", "--corner", "sensor_standby",
                  "--library", "small_standby") == 0
    assert parse_file(tmp_path / "renamed.lib").name == "small_standby"


def test_scale_by_one_writes_the_tables_unchanged(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPO)
    path = kit.stdcell_liberty("typ_1p20V_25C")
    assert soleak("subset", path, "-o", tmp_path / "nand.lib", "--cells", "sg13g2_nand2_1") == 0
    assert soleak("scale", tmp_path / "nand.lib", "-o", tmp_path / "scaled.lib", "--factor", 1) == 0
    assert capsys.readouterr().out.endswith(
        f"wrote {tmp_path / 'scaled.lib'}: 1 cell (sg13g2_nand2_1), 0 tables changed\n")
    assert differences(parse_file(tmp_path / "nand.lib"), parse_file(tmp_path / "scaled.lib")) == []


def test_rename_corner_names_the_library_after_the_corner(tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    small = CASES / "small.lib"
    assert soleak("rename-corner", small, "-o", tmp_path / "renamed.lib", "--corner", "sensor_standby") == 0
    assert parse_file(tmp_path / "renamed.lib").name == "small_sensor_standby"
    assert soleak("rename-corner", tmp_path / "renamed.lib", "-o", tmp_path / "again.lib",
                  "--corner", "typ_1p20V_25C") == 0
    assert parse_file(tmp_path / "again.lib").name == "small_typ_1p20V_25C"


def test_the_installed_command_runs(tmp_path):
    done = subprocess.run([Path(sys.executable).parent / "soleak", "subset", CASES / "small.lib", "-o",
                           tmp_path / "dff.lib", "--cells", "dff_cell"], capture_output=True, text=True)
    assert (done.returncode, done.stderr) == (0, "")
    assert done.stdout == f"wrote {tmp_path / 'dff.lib'}: 1 cell (dff_cell), 0 tables changed\n"


# refusals: nothing is written and the message names the cause

def _refused(capsys, folder, *arguments):
    assert soleak(*arguments) == 1
    message = capsys.readouterr().err
    assert not (folder / "out.lib").exists()
    return message


@pytest.fixture(scope="module")
def two_corners(tmp_path_factory):
    """One cell of the typical and one of the fast kit corner, each written by soleak subset."""
    folder = tmp_path_factory.mktemp("two_corners")
    for name, cell in (("typ_1p20V_25C", "sg13g2_dfrbp_2"), ("fast_1p32V_m40C", "sg13g2_dlhq_1")):
        assert soleak("subset", kit.stdcell_liberty(name), "-o", folder / f"{name}.lib", "--cells", cell) == 0
    return folder / "typ_1p20V_25C.lib", folder / "fast_1p32V_m40C.lib"


def test_rename_corner_refuses_a_kit_io_library(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPO)
    path = next(p for p in kit.liberty_files("sg13g2_io") if p.name == "sg13g2_io_typ_1p2V_3p3V_25C.lib")
    message = _refused(capsys, tmp_path, "rename-corner", path, "-o", tmp_path / "out.lib",
                       "--corner", "sensor_standby")
    assert message.startswith(f"soleak rename-corner: library sg13g2_io_typ_1p2V_3p3V_25C ({path}): "
                              f"input_voltage (pad) follows one of the library's supplies")


def test_merge_refuses_two_corners(two_corners, tmp_path, capsys):
    typ, fast = two_corners
    message = _refused(capsys, tmp_path, "merge", "-o", tmp_path / "out.lib", typ, fast)
    assert message.startswith(f"soleak merge: the header of input 2 ({fast}) differs from that of input 1 ({typ}) "
                              f"at library: library (sg13g2_stdcell_typ_1p20V_25C) became library "
                              f"(sg13g2_stdcell_fast_1p32V_m40C)")


def test_merge_refuses_a_cell_twice_and_leaves_the_output(two_corners, tmp_path, capsys):
    typ, _ = two_corners
    output = tmp_path / "out.lib"
    output.write_text("earlier\n")
    assert soleak("merge", "-o", output, typ, typ) == 1
    assert capsys.readouterr().err == (f"soleak merge: cell sg13g2_dfrbp_2 is in input 1 ({typ}) and in "
                                       f"input 2 ({typ})\n")
    assert output.read_text() == "earlier\n"


def test_merge_needs_inputs_or_a_header(tmp_path, capsys):
    message = _refused(capsys, tmp_path, "merge", "-o", tmp_path / "out.lib")
    assert message == "soleak merge: give input libraries or --header CORNER, one of the two\n"
    message = _refused(capsys, tmp_path, "merge", "-o", tmp_path / "out.lib", "--header", "sensor_standby",
                       CASES / "small.lib")
    assert message == "soleak merge: give input libraries or --header CORNER, one of the two\n"


def test_scale_refuses_a_changed_index(two_corners, tmp_path, monkeypatch, capsys):
    typ, _ = two_corners
    scale = operations.scale

    def lossy(library, factor, **choices):
        result, edits = scale(library, factor, **choices)
        index = result.find(f"{Q_RISE}/index_2")
        index.texts = ['"' + ", ".join(str(round5(x * 2)) for x in index.numbers) + '"']
        return result, edits

    monkeypatch.setattr(operations, "scale", lossy)
    message = _refused(capsys, tmp_path, "scale", typ, "-o", tmp_path / "out.lib", "--table", "cell_rise",
                       "--factor", 2)
    assert message.startswith(f"soleak scale: {tmp_path / 'out.lib'}: not written, 1 undeclared differences "
                              f"from the source, the first at {Q_RISE}/index_2: index_2")


def test_scale_refuses_a_number_that_would_not_survive_printing(two_corners, tmp_path, monkeypatch, capsys):
    typ, _ = two_corners
    # a printer of three digits loses what the model holds
    monkeypatch.setattr(operations, "digits_text", lambda x, digits: f"{x:.3g}")
    message = _refused(capsys, tmp_path, "scale", typ, "-o", tmp_path / "out.lib", "--pin", "Q",
                       "--table", "cell_rise", "--factor", 1.1)
    assert message.startswith(f"soleak scale: {tmp_path / 'out.lib'}: not written, printing changes")
    assert f"the first at cell({SCALED})/pin(Q)/timing(CLK,rising_edge)/cell_rise/values: values (" in message
    assert message.endswith("means different numbers in the two\n")


@pytest.mark.parametrize("arguments, message", [
    (("--cell", "nocell"), "soleak scale: cell nocell chooses no table of library small"),
    (("--cell", "dff_cell", "--pin", "Q", "QN"), "soleak scale: pin QN chooses no table with the rest"),
    (("--related-pin", "RN"), "soleak scale: related_pin RN chooses no table"),
    (("--timing-type", "combinational"), "soleak scale: timing_type combinational chooses no table"),
    (("--table", "fall_constraint"), "soleak scale: table fall_constraint chooses no table"),
])
def test_scale_refuses_a_selection_of_no_table(tmp_path, capsys, arguments, message):
    found = _refused(capsys, tmp_path, "scale", CASES / "small.lib", "-o", tmp_path / "out.lib", *arguments,
                     "--factor", 2)
    assert found.startswith(message)


@pytest.mark.parametrize("factor", ["0", "-0", "-1e-300", "inf", "nan"])
def test_scale_refuses_a_factor_that_is_not_finite_and_positive(tmp_path, capsys, factor):
    message = _refused(capsys, tmp_path, "scale", CASES / "small.lib", "-o", tmp_path / "out.lib",
                       f"--factor={factor}")
    assert message.startswith("soleak scale: factor ") and "is not finite and positive" in message


def test_scale_refuses_a_factor_table_of_other_indices(tmp_path, capsys):
    factors = tmp_path / "factors.toml"
    factors.write_text("index_1 = [10, 100]\nindex_2 = [1, 5, 21]\nvalues = [[1, 1, 1], [1, 1, 1]]\n")
    message = _refused(capsys, tmp_path, "scale", CASES / "small.lib", "-o", tmp_path / "out.lib",
                       "--table", "cell_rise", "cell_fall", "--factors", factors)
    assert message.startswith(f"soleak scale: 2 chosen tables have other indices than the factor table {factors}, "
                              "the first cell(dff_cell)/pin(Q)/timing(CK,rising_edge)/cell_rise")


def test_scale_needs_one_factor(tmp_path, capsys):
    with pytest.raises(SystemExit):
        soleak("scale", CASES / "small.lib", "-o", tmp_path / "out.lib", "--factor", "2", "--factors", "f.toml")
    assert "not allowed with argument" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        soleak("scale", CASES / "small.lib", "-o", tmp_path / "out.lib")
    assert "one of the arguments --factor --factors is required" in capsys.readouterr().err


# missing and garbled inputs fail with the file's name and place

@pytest.mark.parametrize("command", [
    ("subset", "{input}", "-o", "{output}", "--cells", "dff_cell"),
    ("merge", "-o", "{output}", CASES / "small.lib", "{input}"),
    ("rename-corner", "{input}", "-o", "{output}", "--corner", "sensor_standby"),
    ("scale", "{input}", "-o", "{output}", "--factor", "2"),
])
@pytest.mark.parametrize("name, place", [
    ("garbled_attribute.lib", ":4:"),
    ("missing_brace.lib", ":9:"),
    ("nofile.lib", ": no such Liberty file"),
    ("folder.lib", ": is a folder, not a Liberty file"),
])
def test_a_missing_or_garbled_input_fails_with_its_name_and_place(tmp_path, monkeypatch, capsys, command, name,
                                                                   place):
    monkeypatch.chdir(REPO)
    given = CASES / name
    if name == "folder.lib":
        given = tmp_path / name
        given.mkdir()
    arguments = [str(a).format(input=given, output=tmp_path / "out.lib") for a in command]
    message = _refused(capsys, tmp_path, *arguments)
    assert message.startswith(f"soleak {command[0]}: {given}{place}")


@pytest.mark.parametrize("text, place", [
    ("index_1 = [10, 100]\nindex_2 [1, 5, 20]\n", r"\(at line 2, column 9\)"),
    ("index_1 = [10, 100]\nindex_2 = [1, 5, 20]\nvalues = [[1, 1, 1], [1, 0, 1]]\n", "values row 2, column 2"),
])
def test_a_garbled_factor_table_fails_with_its_name_and_place(tmp_path, capsys, text, place):
    factors = tmp_path / "factors.toml"
    factors.write_text(text)
    message = _refused(capsys, tmp_path, "scale", CASES / "small.lib", "-o", tmp_path / "out.lib",
                       "--factors", factors)
    assert message.startswith(f"soleak scale: {factors}: ")
    assert re.search(place, message), message


def test_a_missing_factor_table_fails_with_its_name(tmp_path, capsys):
    message = _refused(capsys, tmp_path, "scale", CASES / "small.lib", "-o", tmp_path / "out.lib",
                       "--factors", tmp_path / "nofactors.toml")
    assert message == f"soleak scale: {tmp_path / 'nofactors.toml'}: no such factor table\n"


def test_an_unknown_corner_fails_and_names_the_folders_searched(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    message = _refused(capsys, tmp_path, "rename-corner", CASES / "small.lib", "-o", tmp_path / "out.lib",
                       "--corner", "nocorner")
    assert message == (f"soleak rename-corner: no corner file nocorner.toml in {tmp_path / 'corners'} or in "
                       f"{corners.shipped_folder()} (shipped with soleak)\n")


def test_an_unknown_cell_fails(tmp_path, capsys):
    message = _refused(capsys, tmp_path, "subset", CASES / "small.lib", "-o", tmp_path / "out.lib",
                       "--cells", "dff_cell", "nocell")
    assert message.startswith("soleak subset: library small") and message.endswith("no cell nocell\n")


# an output that is one of the inputs

@pytest.fixture
def halves(tmp_path):
    """small.lib as a.lib, its two cells as dff.lib and gate.lib, and a copy of the corner sensor_standby and
    of the factor table, each with its text."""
    small = CASES / "small.lib"
    files = {"a.lib": small.read_text()}
    for name, cell in (("dff.lib", "dff_cell"), ("gate.lib", "gate_cell")):
        assert soleak("subset", small, "-o", tmp_path / name, "--cells", cell) == 0
        files[name] = (tmp_path / name).read_text()
    for name, source in (("standby.toml", REPO / "corners" / "sensor_standby.toml"),
                         ("factors.toml", CASES / "factors_2x3.toml")):
        files[name] = source.read_text()
    (tmp_path / "standby").mkdir()
    (tmp_path / "standby" / "sensor_standby.toml").write_text(files.pop("standby.toml"))
    (tmp_path / "factors.toml").write_text(files["factors.toml"])
    (tmp_path / "a.lib").write_text(files["a.lib"])
    return files


def _listing(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


@pytest.mark.parametrize("arguments, output, input", [
    (("subset", "a.lib", "-o", "a.lib", "--cells", "dff_cell"), "a.lib", "a.lib"),
    (("subset", "./a.lib", "-o", "a.lib", "--cells", "dff_cell"), "a.lib", "./a.lib"),
    (("subset", "a.lib", "-o", "./a.lib", "--cells", "dff_cell"), "./a.lib", "a.lib"),
    (("subset", "link.lib", "-o", "a.lib", "--cells", "dff_cell"), "a.lib", "link.lib"),
    (("subset", "a.lib", "-o", "link.lib", "--cells", "dff_cell"), "link.lib", "a.lib"),
    (("subset", "a.lib", "-o", "hard.lib", "--cells", "dff_cell"), "hard.lib", "a.lib"),
    (("subset", "a.lib", "-o", "{folder}/a.lib", "--cells", "dff_cell"), "{folder}/a.lib", "a.lib"),
    (("merge", "-o", "gate.lib", "dff.lib", "gate.lib"), "gate.lib", "gate.lib"),
    (("merge", "-o", "dff.lib", "dff.lib", "gate.lib"), "dff.lib", "dff.lib"),
    (("rename-corner", "a.lib", "-o", "a.lib", "--corner", "sensor_standby"), "a.lib", "a.lib"),
    (("rename-corner", "a.lib", "-o", "standby/sensor_standby.toml", "--corner", "standby/sensor_standby.toml"),
     "standby/sensor_standby.toml", "standby/sensor_standby.toml"),
    (("scale", "a.lib", "-o", "a.lib", "--factor", "2"), "a.lib", "a.lib"),
    (("scale", "a.lib", "-o", "factors.toml", "--pin", "Q", "--factors", "factors.toml"), "factors.toml",
     "factors.toml"),
])
def test_an_output_that_is_an_input_is_refused(halves, tmp_path, monkeypatch, capsys, arguments, output, input):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "link.lib").symlink_to("a.lib")
    (tmp_path / "hard.lib").hardlink_to("a.lib")
    before = _listing(tmp_path)
    arguments = [argument.format(folder=tmp_path) for argument in arguments]
    assert soleak(*arguments) == 1
    output, input = output.format(folder=tmp_path), input.format(folder=tmp_path)
    assert capsys.readouterr().err == (f"soleak {arguments[0]}: {output}: not written, it is the same file as the "
                                       f"input {input}\n")
    assert _listing(tmp_path) == before
    for name, text in halves.items():
        assert (tmp_path / name).read_text() == text, name
    assert (tmp_path / "link.lib").is_symlink()


def test_a_header_onto_its_skeleton_is_refused(tmp_path, monkeypatch, capsys):
    from soleak.records import skeleton_path
    from soleak.steps.skeleton import make_skeleton

    monkeypatch.chdir(tmp_path)
    make_skeleton("sg13g2_dfrbp_2")
    skeleton = skeleton_path("sg13g2_dfrbp_2")
    text = skeleton.read_text()
    before = _listing(tmp_path)
    assert soleak("merge", "-o", skeleton, "--header", "sensor_standby") == 1
    assert capsys.readouterr().err == (f"soleak merge: {skeleton}: not written, it is the same file as the input "
                                       f"{skeleton}\n")
    assert skeleton.read_text() == text and _listing(tmp_path) == before


def test_an_output_beside_its_input_is_written(halves, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "copy.lib").write_text(halves["a.lib"])
    assert soleak("subset", "a.lib", "-o", "copy.lib", "--cells", "dff_cell") == 0
    assert [cell.name for cell in parse_file(tmp_path / "copy.lib").cells()] == ["dff_cell"]
    assert (tmp_path / "a.lib").read_text() == halves["a.lib"]


# corners by name outside the checkout

def test_rename_corner_finds_a_shipped_corner_outside_the_checkout(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert soleak("rename-corner", CASES / "small.lib", "-o", "renamed.lib", "--corner", "sensor_standby") == 0
    header = Header.read(parse_file(tmp_path / "renamed.lib"))
    assert (header.conditions.name, header.conditions.voltage) == ("sensor_standby", 0.9)


def test_rename_corner_takes_a_corner_file_by_its_path(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "own").mkdir()
    (tmp_path / "own" / "cold.toml").write_text('name = "cold"\nprocess = "ss"\nvdd = 1.1\ntemp = -20\n')
    for corner in ("own/cold.toml", "./own/cold.toml", tmp_path / "own" / "cold.toml"):
        assert soleak("rename-corner", CASES / "small.lib", "-o", "renamed.lib", "--corner", corner) == 0
        header = Header.read(parse_file(tmp_path / "renamed.lib"))
        assert (header.conditions.name, header.conditions.voltage, header.conditions.temperature) == (
            "cold", 1.1, -20.0)
    capsys.readouterr()
    # a path is taken as given
    message = _refused(capsys, tmp_path, "rename-corner", CASES / "small.lib", "-o", "out.lib", "--corner",
                       "own/cold")
    assert message == "soleak rename-corner: no corner file own/cold\n"


def test_the_installed_command_renames_outside_the_checkout(tmp_path):
    done = subprocess.run([Path(sys.executable).parent / "soleak", "rename-corner", CASES / "small.lib", "-o",
                           "renamed.lib", "--corner", "sensor_standby"], capture_output=True, text=True, cwd=tmp_path)
    assert (done.returncode, done.stderr) == (0, "")
    assert parse_file(tmp_path / "renamed.lib").name == "small_sensor_standby"


def test_the_header_alone_outside_the_checkout(tmp_path, monkeypatch):
    from soleak.steps.skeleton import make_skeleton

    monkeypatch.chdir(tmp_path)
    make_skeleton("sg13g2_dfrbp_2")
    assert soleak("merge", "-o", "standby.lib", "--header", "sensor_standby") == 0
    assert parse_file(tmp_path / "standby.lib").name == "soleak_sg13g2_stdcell_sensor_standby"


# file-system errors end in one line, and leave no file behind

@pytest.mark.parametrize("make, output, reason", [
    (lambda folder: (folder / "out.lib").mkdir(), "out.lib", "it is a folder"),
    (lambda folder: (folder / "afile").write_text("a file\n"), "afile/out.lib", "no folder afile"),
    (lambda folder: os.mkfifo(folder / "out.lib"), "out.lib", "it is no regular file"),
    (lambda folder: None, "x" * 300 + ".lib", "File name too long"),
])
def test_an_output_that_cannot_be_written_fails_in_one_line(tmp_path, monkeypatch, capsys, make, output, reason):
    monkeypatch.chdir(tmp_path)
    make(tmp_path)
    before = _listing(tmp_path)
    assert soleak("subset", CASES / "small.lib", "-o", output, "--cells", "dff_cell") == 1
    assert capsys.readouterr().err == f"soleak subset: {output}: not written, {reason}\n"
    assert _listing(tmp_path) == before


def test_a_failed_replace_leaves_no_file(tmp_path, monkeypatch, capsys):
    from soleak.liberty import write

    def full(source, target):
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC), source, None, target)

    monkeypatch.setattr(write.os, "replace", full)
    output = tmp_path / "out.lib"
    assert soleak("subset", CASES / "small.lib", "-o", output, "--cells", "dff_cell") == 1
    assert capsys.readouterr().err == f"soleak subset: {output}: not written, No space left on device\n"
    assert _listing(tmp_path) == []


@pytest.mark.parametrize("error, line", [
    (OSError(errno.EIO, "Input/output error", "in.lib"), "in.lib: Input/output error"),
    (OSError(errno.EXDEV, "Invalid cross-device link", "a.lib", None, "b.lib"),
     "a.lib to b.lib: Invalid cross-device link"),
    (OSError("no path"), "no path"),
])
def test_a_file_system_error_is_one_line(monkeypatch, capsys, error, line):
    from soleak import edit

    def failing(*arguments):
        raise error

    monkeypatch.setattr(edit, "parse_file", failing)
    assert soleak("subset", "in.lib", "-o", "out.lib", "--cells", "dff_cell") == 1
    assert capsys.readouterr().err == f"soleak subset: {line}\n"


# products that OpenSTA would not read

def test_scale_refuses_a_factor_whose_products_opensta_cannot_read(tmp_path, capsys):
    message = _refused(capsys, tmp_path, "scale", CASES / "small.lib", "-o", tmp_path / "out.lib",
                       "--pin", "Q", "--factor", "1e308")
    assert message == ("soleak scale: cell(dff_cell)/pin(Q)/timing(CK,rising_edge)/cell_rise/values row 1, "
                       "column 1: 30.5 times 1e+308 is not finite\n")
    message = _refused(capsys, tmp_path, "scale", CASES / "small.lib", "-o", tmp_path / "out.lib",
                       "--pin", "Q", "--factor", "1e37")
    assert message == ("soleak scale: cell(dff_cell)/pin(Q)/timing(CK,rising_edge)/cell_rise/values row 1, "
                       "column 2: 41.25 times 1e+37 is 4.125e+38, beyond the largest float that OpenSTA reads\n")


def test_scale_of_a_kit_library_by_1e308_is_refused(two_corners, tmp_path, capsys):
    typ, _ = two_corners
    message = _refused(capsys, tmp_path, "scale", typ, "-o", tmp_path / "out.lib", "--factor", "1e308")
    assert message.startswith("soleak scale: cell(sg13g2_dfrbp_2)/pin(Q)/timing(CLK,rising_edge)/cell_rise/values "
                              "row 1, column 1: ")
