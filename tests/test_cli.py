import argparse
import subprocess
import sys
from pathlib import Path

import pytest

import soleak
from soleak.cli import build_parser, main
from soleak.liberty import parse_file, read_table

CASES = Path(__file__).parent / "cases" / "liberty"
SMALL = CASES / "small.lib"
Q_RISE = "cell(dff_cell)/pin(Q)/timing(CK,rising_edge)/cell_rise"


def soleak_command(*arguments):
    return main([str(argument) for argument in arguments])


def _commands():
    parser = build_parser()
    found = [action for action in parser._actions if isinstance(action, argparse._SubParsersAction)]
    assert len(found) == 1
    return parser, found[0].choices


# help and version

def test_every_argument_and_option_has_help():
    parser, commands = _commands()
    assert len(commands) == 15
    missing = [f"soleak {action.dest}" for action in parser._actions if not action.help]
    for name, command in commands.items():
        missing += [f"soleak {name} {action.dest}" for action in command._actions if not action.help]
    assert missing == []


@pytest.mark.parametrize("name, words", [
    ("subset", "the cells to keep; blank-separated or comma lists; a list ends at the next option or at the name of "
               "an existing file"),
    ("scale", "the tables chosen, such as cell_rise or rise_transition (default: all); blank-separated or comma "
              "lists"),
    ("merge", "the Liberty files to join, in this order"),
    ("rename-corner", "the Liberty file to write; it must not be an input"),
])
def test_the_help_of_an_edit_command_prints(name, words, capsys):
    with pytest.raises(SystemExit) as done:
        soleak_command(name, "--help")
    assert done.value.code == 0
    assert words in " ".join(capsys.readouterr().out.split())


def test_the_corner_help_says_where_it_is_looked_up(capsys):
    with pytest.raises(SystemExit):
        soleak_command("rename-corner", "--help")
    text = " ".join(capsys.readouterr().out.split())
    assert "corners/NAME.toml of the current folder, else the corner NAME shipped with soleak" in text
    assert "or a path to a corner file" in text


def test_version(capsys):
    with pytest.raises(SystemExit) as done:
        soleak_command("--version")
    assert done.value.code == 0
    assert capsys.readouterr().out == f"soleak {soleak.__version__}\n"


def test_the_installed_command_prints_its_version():
    done = subprocess.run([Path(sys.executable).parent / "soleak", "--version"], capture_output=True, text=True)
    assert (done.returncode, done.stdout, done.stderr) == (0, f"soleak {soleak.__version__}\n", "")


# lists of names

def _parsed(*arguments):
    return build_parser().parse_args([str(argument) for argument in arguments])


@pytest.mark.parametrize("names", [("dff_cell", "gate_cell"), ("dff_cell,gate_cell",), ("dff_cell, gate_cell",)])
def test_a_list_takes_blanks_and_commas(names):
    assert _parsed("subset", SMALL, "-o", "out.lib", "--cells", *names).cells == ["dff_cell", "gate_cell"]


def test_a_list_takes_both_at_once():
    arguments = _parsed("check", "--corners", "typ_1p20V_25C,sensor_standby", "--cells", "a", "b,c")
    assert (arguments.corners, arguments.cells) == (["typ_1p20V_25C", "sensor_standby"], ["a", "b", "c"])


def test_a_list_in_an_equals_form_ends_there():
    arguments = _parsed("subset", "--cells=dff_cell,gate_cell", SMALL, "-o", "out.lib")
    assert (arguments.cells, arguments.input) == (["dff_cell", "gate_cell"], str(SMALL))


def test_a_list_stops_at_an_existing_file():
    arguments = _parsed("subset", "--cells", "dff_cell", "gate_cell", SMALL, "-o", "out.lib")
    assert (arguments.cells, arguments.input, arguments.output) == (["dff_cell", "gate_cell"], str(SMALL), "out.lib")


def test_a_list_given_by_a_prefix_stops_at_an_existing_file():
    arguments = _parsed("subset", "--cell", "dff_cell", SMALL, "-o", "out.lib")
    assert (arguments.cells, arguments.input) == (["dff_cell"], str(SMALL))


def test_a_list_stops_at_an_option():
    arguments = _parsed("scale", SMALL, "--cell", "dff_cell", "--table", "cell_rise", "cell_fall", "-o", "out.lib",
                        "--factor", "2")
    assert (arguments.cell, arguments.table, arguments.input) == (["dff_cell"], ["cell_rise", "cell_fall"], str(SMALL))


def test_a_name_that_is_no_file_stays_in_the_list(tmp_path, capsys):
    with pytest.raises(SystemExit):
        _parsed("subset", "--cells", "dff_cell", tmp_path / "nofile.lib", "-o", "out.lib")
    assert "the following arguments are required: input" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, message", [
    (("--cells", SMALL, "-o", "out.lib"), "argument --cells: expected one or more names"),
    (("-o", "out.lib", SMALL, "--cells"), "argument --cells: expected one or more names"),
    (("--cells", "dff_cell,,gate_cell", SMALL, "-o", "out.lib"), "argument --cells: an empty name in"),
    (("--cells=", SMALL, "-o", "out.lib"), "argument --cells: expected one or more names"),
])
def test_an_empty_list_or_name_fails(capsys, arguments, message):
    with pytest.raises(SystemExit) as done:
        _parsed("subset", *arguments)
    assert done.value.code == 2
    assert message in capsys.readouterr().err


def test_subset_with_the_cells_before_the_input(tmp_path, capsys):
    output = tmp_path / "out.lib"
    assert soleak_command("subset", "--cells", "dff_cell", SMALL, "-o", output) == 0
    assert capsys.readouterr().out == f"wrote {output}: 1 cell (dff_cell), 0 tables changed\n"
    assert [cell.name for cell in parse_file(output).cells()] == ["dff_cell"]


def test_scale_with_the_choices_before_the_input(tmp_path, capsys):
    output = tmp_path / "out.lib"
    assert soleak_command("scale", "--cell", "dff_cell", "--table", "cell_rise", SMALL, "-o", output,
                          "--factor", 2) == 0
    assert capsys.readouterr().out == f"wrote {output}: 2 cells (dff_cell, gate_cell), 1 table changed\n"
    before = read_table(parse_file(SMALL).find(Q_RISE)).values
    assert read_table(parse_file(output).find(Q_RISE)).values.tolist() == (before * 2).tolist()


def test_a_list_repeated_adds_its_names(tmp_path):
    output = tmp_path / "out.lib"
    assert soleak_command("subset", SMALL, "-o", output, "--cells", "gate_cell", "--cells", "dff_cell") == 0
    assert [cell.name for cell in parse_file(output).cells()] == ["dff_cell", "gate_cell"]
