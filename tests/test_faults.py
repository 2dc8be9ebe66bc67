"""Every fault patch is a deliberate test bug that applies to the tree and has a [[fault]] entry."""

import subprocess
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
PATCHES = sorted((REPO / "tests/faults").glob("*.patch"))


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
