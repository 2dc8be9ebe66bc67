import pytest

from soleak.spice.runner import BudgetError, Deck, RunError, Runner, parse_log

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


# runs

def test_divider_runs(tmp_path, inputs):
    runner = Runner(tmp_path / "runs", jobs=1)
    (result,) = runner.run([divider("plain", inputs)])
    assert result["half"] == pytest.approx(0.5, rel=1e-6)
    assert result.folder == tmp_path / "runs" / "plain"
    assert result.file("out.txt").is_file()
    assert (result.folder / ".spiceinit").is_file()
    assert (runner.transients, runner.simulated) == (1, 1)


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
