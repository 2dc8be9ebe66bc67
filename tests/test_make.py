"""The Makefile's job count and its sign-off loop, from make -n and a stand-in signoff."""

import os
import queue
import re
import subprocess
import threading
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
FAKE_SIGNOFF = REPO / "tests/cases/signoff"
RUN_STEPS = re.compile(r"^\S*soleak (devices|anchor|scale|sample) .*$", re.M)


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
    assert sorted({match.group(1) for match in found}) == ["anchor", "devices", "sample", "scale"]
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
