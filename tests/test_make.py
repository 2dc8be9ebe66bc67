"""The Makefile's job count and its sign-off loop, from make -n and a stand-in signoff."""

import os
import queue
import re
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from soleak.liberty import parse_file

REPO = Path(__file__).resolve().parents[1]
FAKE_SIGNOFF = REPO / "tests/cases/signoff"
RUN_STEPS = re.compile(r"^\S*soleak (devices|anchor|rescale|sample) .*$", re.M)


def environment(**values):
    """The tests' environment without the variables of a make that runs them."""
    kept = {key: value for key, value in os.environ.items()
            if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "JOBS", "OMP_NUM_THREADS")}
    return kept | values


def planned(*arguments, **values):
    """The commands of make -n -B, which plans every step whatever is built."""
    done = subprocess.run(["make", "-n", "-B", "-C", str(REPO), *arguments], env=environment(**values),
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


# job count

def test_no_job_count_under_one_omp_thread():
    found = list(RUN_STEPS.finditer(planned("libraries", OMP_NUM_THREADS="1")))
    assert sorted({match.group(1) for match in found}) == ["anchor", "devices", "rescale", "sample"]
    assert not [match.group(0) for match in found if "-j" in match.group(0).split()]


def test_job_count_passed_when_set():
    lines = [match.group(0) for match in RUN_STEPS.finditer(planned("libraries", "JOBS=3"))]
    assert lines and all(line.endswith(" -j 3") for line in lines)


# sign-off loop

def signoff_run(folder, **values):
    """make signoff-run in FOLDER with the stand-in signoff first on PATH."""
    return subprocess.Popen(
        ["make", "--no-print-directory", "-C", str(folder), "-f", str(REPO / "Makefile"), "signoff-run"],
        env=environment(PATH=f"{FAKE_SIGNOFF}:{os.environ['PATH']}", **values),
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )


def test_first_line_arrives_before_signoff_ends(tmp_path):
    hold = tmp_path / "release"
    process = signoff_run(tmp_path, FAKE_HOLD=str(hold))
    lines = queue.Queue()
    reader = threading.Thread(target=lambda: [lines.put(line) for line in process.stdout], daemon=True)
    reader.start()
    try:
        seen = []
        while "signoff run signoff/anchor.toml: started\n" not in seen:
            seen.append(lines.get(timeout=30))
        # the stand-in is still waiting for the release file
        assert process.poll() is None and not hold.exists()
    finally:
        hold.write_text("")
    assert process.wait(timeout=60) == 0
    reader.join(timeout=10)
    assert (tmp_path / "build/signoff.anchor.out").read_text() == (
        "signoff run signoff/anchor.toml: started\nSIGNOFF PASS\n"
    )


@pytest.mark.parametrize("last", ["SIGNOFF PASS", "SIGNOFF OPEN"])
@pytest.mark.parametrize("configuration", ["anchor", "scaled"])
def test_pass_and_open_pass(tmp_path, configuration, last):
    process = signoff_run(tmp_path, FAKE_CONFIGURATION=configuration, FAKE_LAST=last)
    output = process.communicate(timeout=60)[0]
    assert process.returncode == 0, output
    assert (tmp_path / f"build/signoff.{configuration}.out").read_text().splitlines()[-1] == last


@pytest.mark.parametrize("last, status", [
    ("SIGNOFF FAIL", 1),
    ("SIGNOFF FAIL", 0),
    ("SIGNOFF ERROR", 2),
    ("ERROR: signoff/NAME.toml cannot be read", 0),
    ("SIGNOFF PARTIAL", 0),
    ("", 0),
    ("SIGNOFF PASS", 1),
    ("SIGNOFF OPEN", 2),
])
@pytest.mark.parametrize("configuration", ["anchor", "scaled"])
def test_failure_fails(tmp_path, configuration, last, status):
    process = signoff_run(tmp_path, FAKE_CONFIGURATION=configuration, FAKE_LAST=last, FAKE_STATUS=str(status))
    output = process.communicate(timeout=60)[0]
    assert process.returncode != 0, output
    assert f"make: signoff {configuration} " in output
    assert (tmp_path / f"build/signoff.{configuration}.out").read_text().splitlines()[-1] == last


# the merge of a corner's cell libraries

SMALL = REPO / "tests/cases/liberty/small.lib"
SOLEAK = Path(sys.executable).parent / "soleak"


def make_library(folder, corner, cells):
    """make build/lib/CORNER.lib in FOLDER with the write step of CELLS taken as done."""
    done = [f"build/lib/{corner}/{cell}.done" for cell in cells]
    for path in done:
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        (folder / path).touch()
    (folder / "corners").symlink_to(REPO / "corners")
    return subprocess.run(
        ["make", "--no-print-directory", "-C", str(folder), "-f", str(REPO / "Makefile"), f"SOLEAK={SOLEAK}",
         f"CELLS={' '.join(cells)}", *[f"--assume-old={path}" for path in done], f"build/lib/{corner}.lib"],
        env=environment(), capture_output=True, text=True,
    )


def test_the_cell_libraries_are_merged_in_byte_order_of_their_names(tmp_path):
    folder = tmp_path / "build/lib/sensor_standby"
    folder.mkdir(parents=True)
    # Z sorts before d in byte order and after it in most locales
    for cell, name in (("dff_cell", "dff_cell"), ("gate_cell", "Zgate")):
        done = subprocess.run([SOLEAK, "subset", SMALL, "-o", folder / f"{name}.lib", "--cells", cell])
        assert done.returncode == 0
    made = make_library(tmp_path, "sensor_standby", ["dff_cell", "gate_cell"])
    assert made.returncode == 0, made.stdout + made.stderr
    merged = tmp_path / "build/lib/sensor_standby.lib"
    assert made.stdout.splitlines()[-1] == (
        "wrote build/lib/sensor_standby.lib: 2 cells (gate_cell, dff_cell), 0 tables changed")
    assert [cell.name for cell in parse_file(merged).cells()] == ["gate_cell", "dff_cell"]


def test_a_corner_without_a_cell_library_gets_the_header_alone(tmp_path):
    skeleton = tmp_path / "build/skeleton/dff_cell.lib"
    skeleton.parent.mkdir(parents=True)
    text = SMALL.read_text().replace("  delay_model", '  date : "$Date: 2025-11-04 $";\n'
                                                    '  revision : "$Revision: 0.1.4 $";\n  delay_model', 1)
    skeleton.write_text(text)
    made = make_library(tmp_path, "sensor_standby", ["dff_cell"])
    assert made.returncode == 0, made.stdout + made.stderr
    assert "soleak merge -o build/lib/sensor_standby.lib --header sensor_standby" in made.stdout
    library = parse_file(tmp_path / "build/lib/sensor_standby.lib")
    assert library.cells() == [] and library.name == "soleak_sg13g2_stdcell_sensor_standby"
