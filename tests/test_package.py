import shutil
import subprocess
import sys
import zipfile
from pathlib import Path

import pytest

REPO = Path(__file__).parents[1]
SMALL = REPO / "tests" / "cases" / "liberty" / "small.lib"


@pytest.fixture(scope="module")
def wheel(tmp_path_factory):
    """A wheel built from a copy of the checkout's package sources, so that the build leaves no file in it."""
    folder = tmp_path_factory.mktemp("wheel")
    source = folder / "source"
    source.mkdir()
    shutil.copy(REPO / "pyproject.toml", source)
    for name in ("soleak", "corners"):
        shutil.copytree(REPO / name, source / name, ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run([sys.executable, "-m", "pip", "wheel", "--disable-pip-version-check", "--no-deps",
                           "--no-build-isolation", "-w", folder / "dist", source],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    found = list((folder / "dist").glob("soleak-*.whl"))
    assert len(found) == 1, found
    return found[0]


def test_the_wheel_holds_the_corner_files(wheel):
    with zipfile.ZipFile(wheel) as archive:
        names = set(archive.namelist())
        corners = sorted((REPO / "corners").glob("*.toml"))
        assert len(corners) >= 2
        for path in corners:
            assert archive.read(f"soleak/corner_files/{path.name}") == path.read_bytes(), path.name
        assert sorted(name for name in names if name.startswith("soleak/corner_files/") and name.endswith(".toml")) \
            == [f"soleak/corner_files/{path.name}" for path in corners]


def test_the_wheel_holds_every_source_file(wheel):
    with zipfile.ZipFile(wheel) as archive:
        names = set(archive.namelist())
    wanted = {str(path.relative_to(REPO)) for pattern in ("*.py", "*.lark", "*.sp")
              for path in (REPO / "soleak").rglob(pattern) if "__pycache__" not in path.parts}
    assert wanted - names == set()


def test_the_installed_wheel_finds_its_corners_outside_the_checkout(wheel, tmp_path):
    site = tmp_path / "site"
    with zipfile.ZipFile(wheel) as archive:
        archive.extractall(site)
    work = tmp_path / "work"
    work.mkdir()
    script = ("import soleak, soleak.corners as corners; print(soleak.__file__); print(corners.shipped_folder()); "
              "from soleak.cli import main; raise SystemExit(main())")
    done = subprocess.run([sys.executable, "-c", script, "rename-corner", str(SMALL), "-o", "renamed.lib",
                           "--corner", "sensor_standby"], capture_output=True, text=True, cwd=work,
                          env={"PYTHONPATH": str(site), "PATH": "/usr/bin:/bin"}, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    module, shipped, wrote = done.stdout.splitlines()
    assert Path(module).is_relative_to(site) and Path(shipped) == site / "soleak" / "corner_files"
    assert wrote == "wrote renamed.lib: 2 cells (dff_cell, gate_cell), 0 tables changed"
    assert "library (small_sensor_standby)" in (work / "renamed.lib").read_text()
