import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "benchmarks/parse_speed.py"
CASES = REPO / "tests/cases/liberty"


@pytest.fixture
def speed():
    spec = importlib.util.spec_from_file_location("parse_speed", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_times_each_parser_and_gives_the_ratio(speed, capsys):
    assert speed.main(["--repeat", "3", str(CASES / "small.lib")]) == 0
    output = capsys.readouterr().out
    assert re.findall(r"^ +(\d) +\d+\.\d{3} +\d+\.\d{3}$", output, re.M) == ["1", "2", "3"]
    assert re.search(r"^median soleak \d+\.\d{3} s, liberty-parser \d+\.\d{3} s$", output, re.M)
    assert re.search(r"^ratio soleak/liberty-parser \d+\.\d\d, goal at most 0\.5$", output, re.M)
    assert "liberty-parser 0." in output and f"file {CASES / 'small.lib'} (" in output


@pytest.mark.parametrize("own, peer, ratio", [([3.0, 1.0, 2.0], [4.0, 8.0, 6.0], 1 / 3),
                                              ([4.0, 8.0, 6.0], [3.0, 1.0, 2.0], 3.0)])
def test_ratio_of_the_medians(speed, own, peer, ratio):
    medians, found = speed.summary({"soleak": own, "liberty-parser": peer})
    assert medians == {"soleak": sorted(own)[1], "liberty-parser": sorted(peer)[1]}
    assert found == pytest.approx(ratio)


def test_a_file_soleak_cannot_read_fails(speed, capsys):
    assert speed.main(["--repeat", "1", str(CASES / "garbled_attribute.lib")]) == 1
    error = capsys.readouterr().err
    assert "soleak cannot read" in error and "garbled_attribute.lib:4:10: unexpected '1.5'" in error


def test_a_file_liberty_parser_cannot_read_fails(speed, capsys, monkeypatch):
    def refuse(text):
        raise ValueError("made-up refusal")

    monkeypatch.setattr(speed, "parse_liberty", refuse)
    assert speed.main(["--repeat", "1", str(CASES / "small.lib")]) == 1
    assert "liberty-parser cannot read" in capsys.readouterr().err


def test_a_missing_file_fails(speed, capsys, tmp_path):
    assert speed.main([str(tmp_path / "nothing.lib")]) == 1
    assert "cannot read the file" in capsys.readouterr().err


def test_a_missing_kit_fails(speed, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert speed.main([]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


@pytest.mark.parametrize("repeat", ["0", "-1", "two"])
def test_repeat_below_one_is_refused(speed, repeat):
    with pytest.raises(SystemExit) as stop:
        speed.main(["--repeat", repeat, str(CASES / "small.lib")])
    assert stop.value.code == 2


def test_runs_from_the_command_line():
    done = subprocess.run([sys.executable, str(SCRIPT), "--repeat", "1", str(CASES / "small.lib")],
                          cwd=REPO, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "ratio soleak/liberty-parser" in done.stdout


def test_make_target_runs_the_benchmark():
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    done = subprocess.run(["make", "-n", "-B", "--no-print-directory", "-C", str(REPO), "benchmark"], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == ".venv/bin/python benchmarks/parse_speed.py"
