"""The layout of soleak's imports: no loop, reports that only read, a Liberty package of its own,
measurement apart from the build, one maker of runners; and the rules on small made-up packages
and on a copy of soleak with a planted loop."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from import_graph import LayoutError, breaches, imports, loops, main, modules

REPO = Path(__file__).resolve().parents[1]
PATCH = REPO / "tests/faults/import_loop.patch"


def package(root, files):
    """A made-up package pkg under ROOT with FILES, by path inside it, and an __init__.py in each folder."""
    top = root / "pkg"
    for name, text in files.items():
        path = top / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    for folder in [top, *[path for path in top.rglob("*") if path.is_dir()]]:
        (folder / "__init__.py").touch()
    return top


def test_soleak_keeps_its_layout():
    assert breaches(REPO / "soleak") == []


def test_the_check_of_the_make_target_passes():
    done = subprocess.run(["make", "--no-print-directory", "-s", "-C", str(REPO), "check-imports"],
                          capture_output=True, text=True)
    assert (done.returncode, done.stdout) == (0, "layout of soleak: no breach\n"), done.stderr


def test_every_module_of_soleak_imports_alone():
    failed = []
    for name in modules(REPO / "soleak"):
        done = subprocess.run([sys.executable, "-c", f"import {name}"], capture_output=True, text=True, cwd=REPO)
        if done.returncode:
            failed.append(f"{name}: {done.stderr.strip().splitlines()[-1]}")
    assert failed == []


# loops

def test_a_loop_at_module_level():
    graph = {"pkg.a": {"pkg.b": 1}, "pkg.b": {"pkg.a": 1}, "pkg.c": {"pkg.a": 1}}
    assert loops(graph) == [["pkg.a", "pkg.b", "pkg.a"]]


@pytest.mark.parametrize("order", [1, -1])
def test_a_loop_of_three_in_both_orders_of_the_names(tmp_path, order):
    names = ["one", "two", "three"][::order]
    files = {f"{name}.py": f"import pkg.{after}\n" for name, after in zip(names, names[1:] + names[:1])}
    (found,) = loops(imports(package(tmp_path, files)))
    assert sorted(found[:-1]) == ["pkg.one", "pkg.three", "pkg.two"] and found[0] == found[-1] == "pkg.one"


def test_a_loop_through_an_import_inside_a_function(tmp_path):
    top = package(tmp_path, {"a.py": "import pkg.b\n", "b.py": "def f():\n    from pkg.a import name\n"})
    assert breaches(top) == ["a loop of imports: pkg.a -> pkg.b -> pkg.a"]


def test_from_a_package_import_a_module_is_an_import_of_the_module(tmp_path):
    top = package(tmp_path, {"a.py": "from pkg import b\n", "b.py": "from pkg import a\n"})
    assert breaches(top) == ["a loop of imports: pkg.a -> pkg.b -> pkg.a"]


def test_relative_imports_are_resolved(tmp_path):
    top = package(tmp_path, {"sub/a.py": "from . import b\n", "sub/b.py": "from ..sub.a import name\n"})
    assert breaches(top) == ["a loop of imports: pkg.sub.a -> pkg.sub.b -> pkg.sub.a"]


def test_a_module_that_imports_from_its_own_package_init_forms_no_loop(tmp_path):
    # as soleak/liberty/parse.py reads the conformance module through its package
    top = package(tmp_path, {"liberty/__init__.py": "from pkg.liberty.parse import parse\n",
                             "liberty/parse.py": "from pkg.liberty import conformance\n",
                             "liberty/conformance.py": ""})
    assert breaches(top) == []


def test_an_import_runs_the_package_above_the_module(tmp_path):
    # a package __init__ that imports its modules closes a loop through any module under it
    top = package(tmp_path, {"steps/__init__.py": "from pkg.steps.write import make_write\n",
                             "steps/write.py": "from pkg.verdicts import verdict\n",
                             "steps/skeleton.py": "",
                             "verdicts.py": "from pkg.steps.skeleton import load\n"})
    assert breaches(top) == ["a loop of imports: pkg.steps -> pkg.steps.write -> pkg.verdicts -> pkg.steps"]


# rules of the layout

@pytest.mark.parametrize("text", ["from pkg.spice.runner import Runner\n", "import pkg.spice\n",
                                  "def f():\n    from pkg.spice import runner\n"])
def test_a_report_that_imports_spice_fails(tmp_path, text):
    top = package(tmp_path, {"reports/device.py": text, "spice/runner.py": ""})
    assert [line for line in breaches(top) if "a report runs no ngspice" in line] == [
        f"pkg.reports.device imports pkg.spice{'.runner' if 'runner' in text else ''}: a report runs no ngspice"]


def test_a_report_that_reaches_a_step_through_another_module_fails(tmp_path):
    top = package(tmp_path, {"reports/scale.py": "from pkg import verdicts\n",
                             "verdicts.py": "from pkg.steps.skeleton import load\n", "steps/skeleton.py": ""})
    assert breaches(top) == [
        "pkg.reports.scale reaches pkg.steps: a report only reads and formats built results",
        "pkg.reports.scale reaches pkg.steps.skeleton: a report only reads and formats built results"]


def test_a_report_that_reads_records_passes(tmp_path):
    top = package(tmp_path, {"reports/scale.py": "from pkg.records import read_json\nfrom pkg import verdicts\n",
                             "verdicts.py": "from pkg.records import read_json\n", "records.py": ""})
    assert breaches(top) == []


@pytest.mark.parametrize("text, target", [("from pkg import kit\n", "pkg.kit"), ("from pkg import steps\n", "pkg.steps"),
                                          ("def f():\n    import pkg.steps.write\n", "pkg.steps.write")])
def test_a_liberty_module_that_imports_outside_liberty_fails(tmp_path, text, target):
    top = package(tmp_path, {"liberty/model.py": "from pkg import PkgError\n", "liberty/parse.py": text,
                             "kit.py": "", "steps/write.py": ""})
    assert [line for line in breaches(top) if "Liberty" in line] == [
        f"pkg.liberty.parse imports {target}: the Liberty package imports nothing of pkg outside it"]


@pytest.mark.parametrize("part", ["characterise", "devices", "spice"])
@pytest.mark.parametrize("target", ["steps.write", "reports.scale", "verdicts", "gates", "cli", "edit", "records"])
def test_measurement_that_imports_the_build_fails(tmp_path, part, target):
    top = package(tmp_path, {f"{part}/bench.py": f"import pkg.{target}\n", f"{target.replace('.', '/')}.py": ""})
    assert f"pkg.{part}.bench imports pkg.{target}: measurement imports nothing of the build" in breaches(top)


def test_measurement_may_import_the_liberty_package_and_the_kit(tmp_path):
    top = package(tmp_path, {"characterise/bench.py": "from pkg.liberty import model\nfrom pkg import kit\n",
                             "liberty/model.py": "", "kit.py": ""})
    assert breaches(top) == []


def test_the_init_of_the_package_imports_nothing_of_it(tmp_path):
    top = package(tmp_path, {"__init__.py": "from pkg.cli import main\n", "cli.py": ""})
    assert breaches(top) == ["pkg imports pkg.cli: the package's __init__ imports nothing of it"]


def test_a_subpackage_init_imports_only_its_own_modules(tmp_path):
    top = package(tmp_path, {"liberty/__init__.py": "from pkg.liberty.parse import parse\nfrom pkg.kit import path\n",
                             "liberty/parse.py": "", "kit.py": ""})
    assert [line for line in breaches(top) if "__init__" in line] == [
        "pkg.liberty imports pkg.kit: a package's __init__ imports nothing outside its package"]


def test_a_runner_made_outside_the_runs_module_fails(tmp_path):
    top = package(tmp_path, {"steps/runs.py": "from pkg.spice.runner import Runner\nRunner('build')\n",
                             "steps/anchor.py": "from pkg.spice import runner\nrunner.Runner('build')\n",
                             "spice/runner.py": ""})
    assert breaches(top) == ["pkg.steps.anchor:2 makes a Runner: only pkg.steps.runs does"]


def test_the_build_folder_imported_by_name_fails(tmp_path):
    top = package(tmp_path, {"records.py": "BUILD = 'build'\n", "gates.py": "from pkg.records import BUILD\n",
                             "steps/write.py": "from pkg import records\nprint(records.BUILD)\n"})
    assert breaches(top) == ["pkg.gates:1 imports BUILD by name: a changed build folder would not reach it"]


# inputs that cannot be read

def test_a_module_that_does_not_parse_fails(tmp_path):
    top = package(tmp_path, {"a.py": "def f(:\n"})
    with pytest.raises(LayoutError, match=r"a\.py: cannot be read"):
        breaches(top)


def test_a_missing_package_folder_fails(tmp_path):
    with pytest.raises(LayoutError, match="no package folder"):
        breaches(tmp_path / "pkg")


def test_a_folder_without_its_init_fails(tmp_path):
    (tmp_path / "pkg").mkdir()
    (tmp_path / "pkg" / "a.py").write_text("")
    with pytest.raises(LayoutError, match="no package folder"):
        breaches(tmp_path / "pkg")


def test_an_import_of_no_module_of_the_package_fails(tmp_path):
    top = package(tmp_path, {"a.py": "import pkg.missing\n"})
    with pytest.raises(LayoutError, match="pkg.a:1: imports pkg.missing, which is no module of pkg"):
        breaches(top)


def test_a_relative_import_above_the_package_fails(tmp_path):
    top = package(tmp_path, {"a.py": "from ... import b\n"})
    with pytest.raises(LayoutError, match="reaches above the package"):
        breaches(top)


def test_the_command_fails_on_a_breach_and_on_a_missing_folder(tmp_path, capsys):
    top = package(tmp_path, {"a.py": "import pkg.b\n", "b.py": "import pkg.a\n"})
    assert main([str(top)]) == 1
    assert capsys.readouterr().out == "a loop of imports: pkg.a -> pkg.b -> pkg.a\nlayout of " + str(top) + ": 1 breaches\n"
    assert main([str(tmp_path / "none")]) == 1
    assert "no package folder" in capsys.readouterr().err
    assert main([]) == 2


# the planted loop, in a copy of soleak

def test_the_planted_loop_fails_in_a_copy(tmp_path):
    shutil.copytree(REPO / "soleak", tmp_path / "soleak", ignore=shutil.ignore_patterns("__pycache__"))
    assert breaches(tmp_path / "soleak") == []
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = breaches(tmp_path / "soleak")
    assert "a loop of imports: soleak.characterise.sample -> soleak.steps.sample -> soleak.characterise.sample" in found
    assert "soleak.characterise.sample imports soleak.steps.sample: measurement imports nothing of the build" in found
    assert (REPO / "soleak/characterise/sample.py").read_text() != (tmp_path / "soleak/characterise/sample.py").read_text()
