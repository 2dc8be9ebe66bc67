import os
import shutil
import subprocess
from pathlib import Path

import pytest

from soleak.cli import main
from soleak.liberty import Edit, WriteError, merge, parse_file, remove_groups, subset, write_library
from soleak.liberty.references import unknown_references

CASES = Path(__file__).parent / "cases" / "liberty"
HELD = CASES / "power_pins_held.lib"
WRAPPED = "cell(pad_wrapped)"
# a related_power_pin in another case than its pg_pin, and a related_ground_pin of no pg_pin
NAMES = [(f"{WRAPPED}/bus(DM)", "related_power_pin", "vccd"),
         (f"{WRAPPED}/pin(ANALOG_EN)", "related_ground_pin", "VSSC")]


# a file of another kit on this machine that names a power pin its cell lacks; the two
# sky130_dummy_io.lib files of the OpenROAD flow's platforms lie outside PDK_ROOT, which CI sets
# alone, and only the sweep probe reads them
OTHER_KITS = {
    "gpiov2": ("PDK_ROOT", "sky130A/libs.ref/sky130_fd_io/lib/sky130_ef_io__gpiov2_pad_tt_tt_025C_1v80_3v30.lib"),
}
GPIO = "cell(sky130_ef_io__gpiov2_pad_wrapped)/bus(DM)"


def _other_kit(name):
    variable, relative = OTHER_KITS[name]
    root = os.environ.get(variable)
    assert root, f"{variable} is not set, so {relative} cannot be found"
    return Path(root) / relative


def _warning(path, where, attribute, name, output):
    cell = where.split("/")[0][len("cell("):-1]
    return (f"{path}: {where}: {attribute} names {name}, which is no pg_pin of cell {cell}; the source holds it, "
            f"and {output} keeps it as read")


def test_the_case_holds_both_kinds_of_name():
    assert unknown_references(parse_file(HELD)) == NAMES


def test_a_name_the_source_holds_is_written_as_read_with_a_warning(tmp_path):
    source = parse_file(HELD)
    library, edits = subset(source, ["pad_wrapped", "pad_core"])
    output = tmp_path / "out.lib"
    warnings = []
    write_library(library, output, source=source, edits=edits, warnings=warnings)
    assert warnings == [_warning(HELD, *name, output) for name in NAMES]
    written = parse_file(output)
    assert written == library
    assert written.cell("pad_wrapped").group("bus", "DM").get("related_power_pin") == "vccd"


def test_the_command_prints_each_warning_to_standard_error(tmp_path, capsys):
    output = tmp_path / "out.lib"
    assert main(["subset", str(HELD), "-o", str(output), "--cells", "pad_wrapped"]) == 0
    printed = capsys.readouterr()
    assert printed.out == f"wrote {output}: 1 cell (pad_wrapped), 0 tables changed\n"
    assert printed.err.splitlines() == [f"warning: {_warning(HELD, *name, output)}" for name in NAMES]


def test_a_cell_without_such_a_name_writes_no_warning(tmp_path, capsys):
    assert main(["subset", str(HELD), "-o", str(tmp_path / "out.lib"), "--cells", "pad_core"]) == 0
    assert capsys.readouterr().err == ""


def test_a_write_that_takes_no_warnings_refuses_a_held_name(tmp_path):
    source = parse_file(HELD)
    library, edits = subset(source, ["pad_wrapped"])
    output = tmp_path / "out.lib"
    with pytest.raises(WriteError, match=r"out.lib: not written, .*power_pins_held.lib: cell\(pad_wrapped\)/bus\(DM\): "
                                         r"related_power_pin names vccd, which is no pg_pin of cell pad_wrapped; the "
                                         r"source holds it, and this write takes no warnings"):
        write_library(library, output, source=source, edits=edits)
    assert not output.exists()


def test_without_a_source_a_wrong_name_is_refused(tmp_path):
    with pytest.raises(WriteError, match=r"bus\(DM\): related_power_pin names vccd, which is no pg_pin of its cell$"):
        write_library(parse_file(HELD), tmp_path / "out.lib", warnings=[])
    assert list(tmp_path.iterdir()) == []


def test_a_wrong_name_that_the_edit_makes_is_refused(tmp_path):
    source = parse_file(HELD)
    library, edits = remove_groups(source, "pad_wrapped", lambda g: g.type == "pg_pin" and g.name == "VDDIO",
                                   "a test removes a pg_pin that pins name")
    warnings = []
    with pytest.raises(WriteError, match=r"not written, cell\(pad_wrapped\)/pin\(ANALOG_EN\): related_power_pin names "
                                         r"VDDIO, which is no pg_pin of its cell$"):
        write_library(library, tmp_path / "out.lib", source=source, edits=edits, warnings=warnings)
    assert warnings == [] and list(tmp_path.iterdir()) == []


def test_a_removed_pin_still_named_is_refused_beside_held_names(tmp_path):
    source = parse_file(HELD)
    library, edits = remove_groups(source, "pad_core", lambda g: g.type == "pg_pin" and g.name == "VSSD",
                                   "a test removes a pg_pin that a pin names")
    with pytest.raises(WriteError, match=r"cell\(pad_core\)/pin\(A\): related_ground_pin names VSSD"):
        write_library(library, tmp_path / "out.lib", source=source, edits=edits, warnings=[])


def test_a_held_name_of_the_same_text_at_another_place_is_not_held(tmp_path):
    source = parse_file(HELD)
    library = source.clone()
    pin = library.cell("pad_wrapped").pin("PAD")
    pin.set("related_power_pin", "vccd")
    edits = [Edit("set", f"{WRAPPED}/pin(PAD)/related_power_pin", "a test names vccd at another pin")]
    with pytest.raises(WriteError, match=r"pin\(PAD\): related_power_pin names vccd, which is no pg_pin of its cell$"):
        write_library(library, tmp_path / "out.lib", source=source, edits=edits, warnings=[])


def test_a_merge_names_the_input_that_holds_the_name(tmp_path, capsys):
    first = tmp_path / "core.lib"
    second = tmp_path / "wrapped.lib"
    assert main(["subset", str(HELD), "-o", str(first), "--cells", "pad_core"]) == 0
    assert main(["subset", str(HELD), "-o", str(second), "--cells", "pad_wrapped"]) == 0
    capsys.readouterr()
    output = tmp_path / "merged.lib"
    assert main(["merge", "-o", str(output), str(first), str(second)]) == 0
    assert capsys.readouterr().err.splitlines() == [f"warning: {_warning(second, *name, output)}" for name in NAMES]
    libraries = [parse_file(first), parse_file(second)]
    library, edits = merge(libraries)
    with pytest.raises(WriteError, match=r"related_power_pin names vccd, which is no pg_pin of its cell$"):
        write_library(library, tmp_path / "other.lib", source=libraries[0], edits=edits, warnings=[])


@pytest.mark.parametrize("name", list(OTHER_KITS))
def test_each_file_of_another_kit_is_written_with_warnings(tmp_path, name):
    path = _other_kit(name)
    assert path.is_file(), f"{path} is missing"
    source = parse_file(path)
    held = set(unknown_references(source))
    assert held == {(GPIO, "related_power_pin", "vccd"), (GPIO, "related_ground_pin", "vssd")}
    library, edits = subset(source, [cell.name for cell in source.cells()])
    output = tmp_path / f"{name}.lib"
    warnings = []
    write_library(library, output, source=source, edits=edits, warnings=warnings)
    assert len(warnings) == len(held)
    assert all(warning.startswith(f"{path}: cell(") and "the source holds it" in warning for warning in warnings)
    again = parse_file(output)
    assert again == library
    assert set(unknown_references(again)) == held


@pytest.mark.sta
def test_opensta_reads_the_case_and_its_written_copy_without_a_warning(tmp_path):
    output = tmp_path / "out.lib"
    assert main(["subset", str(HELD), "-o", str(output), "--cells", "pad_wrapped", "pad_core"]) == 0
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    for path in (HELD, output):
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {path}\nputs read\n")
        done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                              timeout=60)
        assert (done.stdout + done.stderr).strip() == "read", done.stdout + done.stderr
