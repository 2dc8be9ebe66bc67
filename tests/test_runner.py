import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from soleak.corners import load_corner
from soleak.spice.runner import BudgetError, Deck, RunError, Runner, analysis_time, default_jobs, parse_log, render
from soleak.steps import runs

DIVIDER = """* resistor divider
.include values.inc
vin in 0 pwl(0 0 1n 1)
r1 in out {rtop}
r2 out 0 1k
.tran 10p 2n
.meas tran half find v(out) at=1.5n
$extra
.control
set num_threads=1
run
wrdata out.txt v(out)
.endc
.end
"""
OPERATING_POINT = """* resistor divider at its operating point
vin in 0 1
r1 in out 1k
r2 out 0 1k
.control
op
print v(out)
.endc
.end
"""


def divider(name, folder, extra="", top="1k", measures=("half",), outputs=("out.txt",)):
    values = folder / f"{name}.inc"
    if not values.exists():
        values.write_text(f".param rtop={top}\n")
    return Deck(name, DIVIDER.replace("$extra", extra), list(measures), {"values.inc": values}, list(outputs))


@pytest.fixture
def inputs(tmp_path):
    folder = tmp_path / "inputs"
    folder.mkdir()
    return folder


# parse_log

LOG = """Circuit: * a deck

delay               =  1.234000e-10 targ=  3.1e-10 trig=  1.9e-10
swing               =  1.200000e+00
"""


def test_log_values():
    assert parse_log(LOG, ["delay", "swing"], "here") == {"delay": 1.234e-10, "swing": 1.2}


def test_failed_measure_fails():
    text = LOG + " .meas tran late trig v(a) val=0.6 rise=1 targ v(b) val=0.6 rise=1 failed!\n"
    with pytest.raises(RunError, match="here: measure late failed"):
        parse_log(text, ["delay", "swing"], "here")


def test_missing_measure_fails():
    with pytest.raises(RunError, match="here: measure late missing"):
        parse_log(LOG, ["delay", "late"], "here")


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "-inf"])
def test_non_finite_measure_fails(value):
    with pytest.raises(RunError, match="here: measure late is"):
        parse_log(LOG + f"late = {value}\n", ["delay", "late"], "here")


@pytest.mark.parametrize("line", ["Error: unknown subckt: x1 a b sg13g2_nothing", "error on line 4", "fatal error"])
def test_error_line_fails(line):
    with pytest.raises(RunError, match="here: ngspice says"):
        parse_log(LOG + line + "\n", ["delay"], "here")


# analysis time

def test_analysis_time_is_read():
    text = "No. of Data Rows : 579\n" + LOG + "Total analysis time (seconds) = 0.25\n\nTransient timepoints = 120\n"
    assert analysis_time(text) == (0.25, 120, 1)


def test_log_without_analysis_time_gives_none():
    assert analysis_time(LOG) == (None, None, 0)


def test_garbled_analysis_time_gives_none():
    assert analysis_time(LOG + "Total analysis time (seconds) = fast\n") == (None, None, 0)


@pytest.mark.parametrize("times", [("0.25", "0.5"), ("0.5", "0.25")])
def test_last_analysis_time_counts(times):
    """ngspice prints the sum since it started, so the last line holds every analysis."""
    text = LOG + "".join(f"Total analysis time (seconds) = {t}\n" for t in times)
    assert analysis_time(text)[0] == float(times[-1])


def test_analyses_are_counted_by_their_data_rows():
    text = "No. of Data Rows : 579\n" + LOG + "No. of Data Rows : 579\nTotal analysis time (seconds) = 0.5\n"
    assert analysis_time(text) == (0.5, None, 2)


def test_deck_counts_the_analyses_it_asks_for():
    assert Deck("d", DIVIDER).analyses == 1
    assert Deck("two", "* two\n.control\ntran 1p 1n\ndc v1 0 1 0.1\n.endc\n").analyses == 2
    assert Deck("meas", "* meas\n.meas tran x find v(a) at=1n\n.control\nmeas tran y find v(a) at=1n\n.endc\n").analyses == 0


# runs

def test_divider_runs(tmp_path, inputs):
    runner = Runner(tmp_path / "runs", jobs=1)
    (result,) = runner.run([divider("plain", inputs)])
    assert result["half"] == pytest.approx(0.5, rel=1e-6)
    assert result.folder == tmp_path / "runs" / "plain"
    assert result.file("out.txt").is_file()
    assert (result.folder / ".spiceinit").is_file()
    assert (runner.transients, runner.simulated) == (1, 1)


def test_run_records_its_times_and_reuse_keeps_them(tmp_path, inputs):
    runner = Runner(tmp_path / "runs", jobs=1, step="timed")
    (result,) = runner.run([divider("timed", inputs)])
    assert result.seconds > 0 and result.cpu_seconds > 0
    assert runner.core_seconds == pytest.approx(result.cpu_seconds) and runner.untimed == 0
    assert runner.analysis_seconds == pytest.approx(result.seconds)
    again = Runner(tmp_path / "runs", jobs=1, step="timed")
    (kept,) = again.run([divider("timed", inputs)])
    assert again.simulated == 0 and (kept.seconds, kept.cpu_seconds) == (result.seconds, result.cpu_seconds)
    assert again.parts["timed"]["core_seconds"] == result.cpu_seconds
    assert again.parts["timed"]["analysis_seconds"] == result.seconds


def test_deck_with_a_meas_line_and_a_run_command_simulates_twice(tmp_path, inputs):
    """The divider holds a .tran line, .meas lines and a run command: ngspice -b runs the
    command and then the .tran line once more for the measures. The runner counts it repeated."""
    runner = Runner(tmp_path / "runs", jobs=1)
    (result,) = runner.run([divider("twice", inputs)])
    assert (result.analyses, runner.repeated) == (2, 1)
    once = Deck("once", DIVIDER.replace("$extra", "").replace("run\nwrdata out.txt v(out)\n", ""), ["half"],
                {"values.inc": inputs / "twice.inc"})
    (single,) = runner.run([once])
    assert single.analyses == 1 and runner.repeated == 1


def test_run_without_analysis_time_counts_untimed(tmp_path):
    runner = Runner(tmp_path / "runs", jobs=1)
    deck = Deck("op", OPERATING_POINT, part="operating point")
    (result,) = runner.run([deck])
    assert result.seconds is None
    assert (runner.untimed, runner.parts["operating point"]["untimed"]) == (1, 1)
    assert runner.reused == 0 and runner.run([deck]) and runner.reused == 1


@pytest.mark.ngspice
def test_cell_deck_simulates_once_and_gives_its_time(tmp_path):
    """ngspice -b runs a deck's .tran line itself; a run command in its control block as well
    would simulate it twice and print two analysis times."""
    netlist = tmp_path / "empty.sp"
    netlist.write_text("* no subcircuit\n")
    text = render("cell_transient", title="rc", process="tt", netlist="empty.sp", options="", temp="25",
                  vdd="1.2", body="r1 vdd out 1k\nc1 out 0 1p", step="1e-10", stop="5e-09",
                  measures=".meas tran late find v(out) at=4e-09")
    runner = Runner(tmp_path / "runs", jobs=1)
    (result,) = runner.run([Deck("rc", text, ["late"], {"empty.sp": netlist})])
    assert result.analyses == 1 == runner.decks and runner.repeated == 0
    assert result.seconds is not None and result["late"] == pytest.approx(1.2, rel=1e-3)


def test_measure_that_cannot_trigger_fails_naming_its_folder(tmp_path, inputs):
    runner = Runner(tmp_path / "runs", jobs=1)
    deck = divider("never", inputs, ".meas tran never when v(out)=5 rise=1", measures=("half", "never"))
    with pytest.raises(RunError) as error:
        runner.run([deck])
    assert str(tmp_path / "runs" / "never") in str(error.value)
    assert not (tmp_path / "runs" / "never" / "result.json").exists()


def test_missing_output_file_fails(tmp_path, inputs):
    runner = Runner(tmp_path / "runs", jobs=1)
    with pytest.raises(RunError, match="wrote no absent.txt"):
        runner.run([divider("absent", inputs, outputs=("out.txt", "absent.txt"))])


def test_decks_sharing_a_folder_fail(tmp_path, inputs):
    runner = Runner(tmp_path / "runs", jobs=1)
    with pytest.raises(RunError, match="share a folder"):
        runner.run([divider("twice", inputs), divider("twice", inputs)])


# budget

def test_budget_just_past_its_count_fails(tmp_path, inputs):
    runner = Runner(tmp_path / "runs", jobs=2, limit=2)
    with pytest.raises(BudgetError, match="3 transients exceed the budget of 2"):
        runner.run([divider(f"d{n}", inputs) for n in range(3)])
    assert not (tmp_path / "runs").exists()


def test_budget_at_its_count_passes(tmp_path, inputs):
    runner = Runner(tmp_path / "runs", jobs=2, limit=2)
    results = runner.run([divider(f"d{n}", inputs) for n in range(2)])
    assert len(results) == 2 and runner.transients == 2
    with pytest.raises(BudgetError, match="3 transients exceed the budget of 2"):
        runner.run([divider("d2", inputs)])


def test_budget_counts_transients_only(tmp_path):
    runner = Runner(tmp_path / "runs", jobs=1, limit=0)
    deck = Deck("op", OPERATING_POINT)
    assert not deck.transient and divider("d", tmp_path).transient
    runner.run([deck])
    assert runner.transients == 0


# reuse

def rerun(runner, deck):
    before = runner.simulated
    runner.run([deck])
    return runner.simulated - before


def test_unchanged_folder_is_reused(tmp_path, inputs):
    runner = Runner(tmp_path / "runs", jobs=1)
    deck = divider("kept", inputs)
    assert rerun(runner, deck) == 1
    marker = tmp_path / "runs" / "kept" / "marker"
    marker.write_text("")
    assert rerun(runner, divider("kept", inputs)) == 0
    assert marker.exists()
    assert runner.transients == 2


def test_changed_deck_runs_again(tmp_path, inputs):
    runner = Runner(tmp_path / "runs", jobs=1)
    runner.run([divider("deck", inputs)])
    changed = divider("deck", inputs, "* a changed line")
    assert rerun(runner, changed) == 1


def test_changed_file_runs_again(tmp_path, inputs):
    runner = Runner(tmp_path / "runs", jobs=1)
    (result,) = runner.run([divider("file", inputs)])
    (inputs / "file.inc").write_text(".param rtop=3k\n")
    assert rerun(runner, divider("file", inputs)) == 1
    (again,) = runner.run([divider("file", inputs)])
    assert result["half"] == pytest.approx(0.5, rel=1e-6)
    assert again["half"] == pytest.approx(0.25, rel=1e-6)


def test_missing_output_runs_again(tmp_path, inputs):
    runner = Runner(tmp_path / "runs", jobs=1)
    (result,) = runner.run([divider("output", inputs)])
    result.file("out.txt").unlink()
    assert rerun(runner, divider("output", inputs)) == 1
    assert result.file("out.txt").is_file()


def test_changed_measures_run_again(tmp_path, inputs):
    runner = Runner(tmp_path / "runs", jobs=1)
    extra = ".meas tran full find v(in) at=1.5n"
    runner.run([divider("measures", inputs, extra)])
    assert rerun(runner, divider("measures", inputs, extra, measures=("half", "full"))) == 1


def test_copied_build_folder_is_reused(tmp_path):
    """Sign-off copies the project with build/ to another path and fresh file times."""
    project = tmp_path / "project"
    (project / "inputs").mkdir(parents=True)
    runner = Runner(project / "build" / "runs", jobs=1)
    assert rerun(runner, divider("copied", project / "inputs")) == 1
    copy = tmp_path / "copy"
    shutil.copytree(project, copy, copy_function=shutil.copy)
    marker = copy / "build" / "runs" / "copied" / "marker"
    marker.write_text("")
    again = Runner(copy / "build" / "runs", jobs=1)
    assert rerun(again, divider("copied", copy / "inputs")) == 0
    assert marker.exists()
    (copy / "inputs" / "copied.inc").write_text(".param rtop=3k\n")
    assert rerun(again, divider("copied", copy / "inputs")) == 1


# job count

def jobs_in(command=(), **environment):
    script = "from soleak.spice.runner import Runner; print(Runner('runs').jobs)"
    done = subprocess.run([*command, sys.executable, "-c", script], env=os.environ | environment,
                          capture_output=True, text=True, check=True)
    return int(done.stdout)


def test_default_jobs_are_the_affinity():
    assert default_jobs() == len(os.sched_getaffinity(0))
    assert Runner("runs").jobs == default_jobs()
    assert Runner("runs", jobs=3).jobs == 3


def test_default_jobs_ignore_omp_num_threads():
    assert jobs_in(OMP_NUM_THREADS="1") == len(os.sched_getaffinity(0))


def test_default_jobs_follow_taskset():
    core = min(os.sched_getaffinity(0))
    assert jobs_in(("taskset", "-c", str(core)), OMP_NUM_THREADS="4") == 1


# progress

def test_progress_line_a_deck(tmp_path, inputs, capsys):
    runner = Runner(tmp_path / "runs", jobs=2, step="anchor", label="anchor sg13g2_dfrbp_2 typ_1p20V_25C")
    runner.run([divider(f"p{n}", inputs) for n in range(3)])
    assert capsys.readouterr().err.splitlines() == [
        f"anchor sg13g2_dfrbp_2 typ_1p20V_25C: {n} of 3 decks done, ran" for n in (1, 2, 3)
    ]
    again = Runner(tmp_path / "runs", jobs=1, step="anchor", label="anchor sg13g2_dfrbp_2 typ_1p20V_25C")
    again.run([divider("p1", inputs), divider("p3", inputs)])
    assert capsys.readouterr().err.splitlines() == [
        "anchor sg13g2_dfrbp_2 typ_1p20V_25C: 1 of 2 decks done, reused",
        "anchor sg13g2_dfrbp_2 typ_1p20V_25C: 2 of 2 decks done, ran",
    ]


def test_step_runner_labels_step_cell_and_corner():
    corner = load_corner("sensor_standby", Path(__file__).parents[1] / "corners")
    used = runs.runner("scale", corner, "sg13g2_dfrbp_2", 2)
    assert used.label == "scale sg13g2_dfrbp_2 sensor_standby"
    assert used.root == Path("build/runs/sensor_standby/sg13g2_dfrbp_2/scale") and used.jobs == 2


def test_progress_label_defaults_to_the_step(tmp_path, inputs, capsys):
    Runner(tmp_path / "runs", jobs=1, step="devices").run([divider("alone", inputs)])
    assert capsys.readouterr().err == "devices: 1 of 1 decks done, ran\n"


def test_failed_deck_prints_no_progress(tmp_path, inputs, capsys):
    runner = Runner(tmp_path / "runs", jobs=1, step="devices")
    with pytest.raises(RunError):
        runner.run([divider("absent", inputs, outputs=("absent.txt",))])
    assert capsys.readouterr().err == ""
