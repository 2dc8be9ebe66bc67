"""A listed miss is an expected failed assertion. It fails when its test cannot run."""

import ast
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
PLANTED = "tests/cases/listed/listed_miss.py"


def xfail_marks(tree):
    """Every use of xfail in TREE as (line, strict, raises), where a bare mark or a call of
    pytest.xfail has neither."""
    calls = {id(node.func): node for node in ast.walk(tree) if isinstance(node, ast.Call)}
    found = []
    for node in ast.walk(tree):
        if not (isinstance(node, ast.Attribute) and node.attr == "xfail"):
            continue
        call = calls.get(id(node))
        marked = isinstance(node.value, ast.Attribute) and node.value.attr == "mark"
        if call is None or not marked:
            found.append((node.lineno, None, None))
            continue
        keywords = {keyword.arg: keyword.value for keyword in call.keywords}
        strict = keywords.get("strict")
        raises = keywords.get("raises")
        found.append((node.lineno, isinstance(strict, ast.Constant) and strict.value is True,
                      isinstance(raises, ast.Name) and raises.id == "AssertionError"))
    return sorted(found)


def test_every_xfail_is_strict_and_raises_assertion_error():
    found = {}
    for path in sorted((REPO / "tests").rglob("*.py")):
        for line, strict, raises in xfail_marks(ast.parse(path.read_text())):
            found[f"{path.relative_to(REPO)}:{line}"] = (strict, raises)
    assert found
    assert {where: marks for where, marks in found.items() if marks != (True, True)} == {}


def test_xfail_marks_are_read():
    tree = ast.parse(
        "@pytest.mark.xfail(strict=True, raises=AssertionError)\ndef a(): pass\n"
        "@pytest.mark.xfail(strict=True)\ndef b(): pass\n"
        "@pytest.mark.xfail\ndef c(): pass\n"
        "def d():\n    pytest.xfail('later')\n"
        "cases = [pytest.param(1, marks=pytest.mark.xfail(raises=AssertionError))]\n"
    )
    assert xfail_marks(tree) == [(1, True, True), (3, True, False), (5, None, None), (8, None, None),
                                 (9, False, True)]


def test_planted_miss_passes_when_ngspice_runs(tmp_path):
    done = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--basetemp", str(tmp_path / "base"), PLANTED],
        cwd=REPO, capture_output=True, text=True,
    )
    assert done.returncode == 0 and "1 xfailed" in done.stdout, done.stdout + done.stderr


def test_listed_miss_fails_when_ngspice_cannot_run(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PYTEST_ADDOPTS"}
    report = tmp_path / "report.xml"
    done = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--basetemp", str(tmp_path / "base"),
         "--junitxml", str(report), PLANTED],
        cwd=REPO, env=environment | {"SOLEAK_RUNNER": "false"}, capture_output=True, text=True,
    )
    output = done.stdout + done.stderr
    assert done.returncode == 1, output
    cases = {case.get("name"): [(child.tag, child.get("message", "")) for child in case]
             for case in ElementTree.parse(report).iter("testcase")}
    assert sorted(cases) == ["test_planted_miss"]
    for name, found in cases.items():
        verdicts = [(tag, message) for tag, message in found if tag in ("failure", "error", "skipped")]
        assert len(verdicts) == 1 and verdicts[0][0] == "failure", (name, found)
        assert verdicts[0][1].startswith("soleak.spice.runner.RunError:"), (name, found)
    assert "xfailed" not in output and "1 failed" in output, output
