"""Every fault patch is a deliberate test bug that applies to the tree and has a [[fault]] entry.
A fault of the build has a command that builds only the cells the patch touches; a fault of the
source's layout has a command that reads the source and builds nothing."""

import os
import re
import shlex
import subprocess
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
PATCHES = sorted((REPO / "tests/faults").glob("*.patch"))
# a second cell in the Makefile's CELLS shows a command that builds every cell
OTHER_CELL = "sg13g2_dfrbp_1"


def entries():
    found = {}
    for config in (REPO / "signoff").glob("*.toml"):
        if config.name.endswith(".limits.toml"):
            continue
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            found[fault.get("patch")] = config.name
    return found


def test_there_are_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_patch_says_it_is_a_test_bug(patch):
    assert "deliberate test bug" in "".join(patch.read_text().splitlines(keepends=True)[:3])


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_patch_applies_to_the_tree(patch):
    done = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=REPO,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_patch_has_a_fault_entry(patch):
    assert f"tests/faults/{patch.name}" in entries()


# cells a fault's command builds

def faults():
    """(configuration name, its cells, the fault entry) of every [[fault]]."""
    found = []
    for config in sorted((REPO / "signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        data = tomllib.loads(config.read_text())
        for fault in data.get("fault", []):
            found.append((config.name, data["library"]["cells"], fault))
    return found


def make(*arguments):
    """make in the project without the variables of a make that runs these tests."""
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "CELLS", "JOBS")}
    done = subprocess.run(["make", "--no-print-directory", "-C", str(REPO), *arguments], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def makefile_cells():
    return make("-s", "--eval", "cells-of-the-makefile: ; @echo $(CELLS)", "cells-of-the-makefile").split()


def named_cells(patch, cells):
    """The cells of CELLS that the patch names, in the order of CELLS."""
    text = (REPO / patch).read_text()
    return [cell for cell in cells if re.search(rf"(?<!\w){re.escape(cell)}(?!\w)", text)]


def command_words(fault):
    words = shlex.split(fault["command"])
    assert words[0] == "make", f"{fault['name']}: the command is a make target"
    return words[1:]


def command_cells(fault, default):
    given = [word.split("=", 1)[1].split() for word in command_words(fault) if word.startswith("CELLS=")]
    return given[-1] if given else default


# make targets that read the source and build nothing
SOURCE_CHECKS = ("check-imports",)
FAULTS = faults()
BUILD_FAULTS = [entry for entry in FAULTS if not set(command_words(entry[2])) & set(SOURCE_CHECKS)]
SOURCE_FAULTS = [entry for entry in FAULTS if set(command_words(entry[2])) & set(SOURCE_CHECKS)]


def test_there_are_fault_entries():
    assert FAULTS


@pytest.mark.parametrize("config, cells, fault", BUILD_FAULTS, ids=[fault["name"] for _, _, fault in BUILD_FAULTS])
def test_command_builds_the_cells_its_patch_names(config, cells, fault):
    universe = cells + [cell for cell in makefile_cells() if cell not in cells]
    expected = named_cells(fault["patch"], universe) or cells
    assert command_cells(fault, makefile_cells()) == expected


@pytest.mark.parametrize("config, cells, fault", BUILD_FAULTS, ids=[fault["name"] for _, _, fault in BUILD_FAULTS])
def test_make_plans_only_those_cells(config, cells, fault, tmp_path):
    two = cells + [OTHER_CELL] if OTHER_CELL not in cells else cells
    makefile = (REPO / "Makefile").read_text()
    copy, count = re.subn(r"^CELLS :?= .*$", f"CELLS := {' '.join(two)}", makefile, flags=re.M)
    assert count == 1 and len(two) > 1
    (tmp_path / "Makefile").write_text(copy)
    expected = named_cells(fault["patch"], two) or two
    plan = make("-n", "-B", "-f", str(tmp_path / "Makefile"), *command_words(fault))
    steps = [line for line in plan.splitlines()
             if re.match(r"^\S*soleak (netlist|devices|anchor|scale|sample|write) ", line)]
    assert steps
    planned = {cell for line in steps for cell in two if cell in line.split()}
    assert planned == set(expected)
    (check,) = [line for line in plan.splitlines() if re.match(r"^\S*soleak check ", line)]
    assert check.split("--cells")[1].split() == expected


def test_there_are_faults_of_the_build():
    assert BUILD_FAULTS


@pytest.mark.parametrize("config, cells, fault", SOURCE_FAULTS, ids=[fault["name"] for _, _, fault in SOURCE_FAULTS])
def test_a_fault_of_the_layout_plans_no_step(config, cells, fault):
    plan = make("-n", "-B", *command_words(fault))
    assert plan.strip()
    assert not [line for line in plan.splitlines() if re.match(r"^\S*soleak ", line)]


def test_named_cells_read_whole_names(tmp_path):
    patch = tmp_path / "names.patch"
    patch.write_text("This is a deliberate test bug.\nXN16 of sg13g2_dfrbp_2 and sg13g2_dfrbp_21\n")
    cells = ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbp"]
    assert named_cells(patch, cells) == ["sg13g2_dfrbp_2"]
    patch.write_text("This is a deliberate test bug.\nthe ratio of every table\n")
    assert named_cells(patch, cells) == []
