import json
from pathlib import Path

import pytest

from soleak import SoleakError
from soleak.gates import GateError, budget, read_pending

REPO = Path(__file__).parents[1]
LIMITS = "[transients]\nanchor = 420\nscaled = 170\nchecks = 150\n[instance_us]\nanchor = 42\nscaled = 17\nchecks = 15\n"


@pytest.fixture
def in_repo(monkeypatch):
    # the budget reads the corners folder relative to the working folder, as make runs it
    monkeypatch.chdir(REPO)


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def counts(tmp_path, *rows):
    folder = tmp_path / "counts"
    folder.mkdir()
    for number, (step, corner, transients) in enumerate(rows):
        data = {"step": step, "corner": corner, "cell": "sg13g2_dfrbp_2", "transients": transients,
                "simulated": 0, "instance_us": transients / 10}
        (folder / f"{number}.json").write_text(json.dumps(data))
    return folder


def limits(tmp_path, text=LIMITS):
    path = tmp_path / "budget.toml"
    path.write_text(text)
    return path


# pending list

def test_pending_rows(tmp_path):
    path = pending(tmp_path, "unbuilt:constraints:sg13g2_dfrbp_2 setup and hold are not measured\n\n"
                             "scaled:liberty:sg13g2_dfrbp_2/sensor_standby/present  misses at 3 points\n")
    assert read_pending(path) == {
        "unbuilt:constraints:sg13g2_dfrbp_2": "setup and hold are not measured",
        "scaled:liberty:sg13g2_dfrbp_2/sensor_standby/present": "misses at 3 points",
    }


@pytest.mark.parametrize("text", [
    "unbuilt:constraints:sg13g2_dfrbp_2\n",
    "a row without a key\n",
    "unbuilt:constraints:sg13g2_dfrbp_2 not measured\nnot-a-key reason\n",
])
def test_garbled_pending_row_fails(tmp_path, text):
    with pytest.raises(GateError, match="a row is a key and a reason"):
        read_pending(pending(tmp_path, text))


def test_repeated_pending_key_fails(tmp_path):
    text = "unbuilt:constraints:sg13g2_dfrbp_2 first\nunbuilt:constraints:sg13g2_dfrbp_2 second\n"
    with pytest.raises(GateError, match="pending:2: unbuilt:constraints:sg13g2_dfrbp_2 stands twice"):
        read_pending(pending(tmp_path, text))


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(GateError, match="no pending list"):
        read_pending(tmp_path / "pending")


# budget

def test_budget_at_its_limit(tmp_path, in_repo):
    folder = counts(tmp_path, ("anchor", "typ_1p20V_25C", 400), ("anchor", "typ_1p20V_25C", 20),
                    ("sample", "typ_1p20V_25C", 150), ("scale", "sensor_standby", 170))
    used = budget(limits(tmp_path), folder)
    assert {key[1:]: value for key, value in used.items() if key[0] == "transients"} == {
        ("anchor", "typ_1p20V_25C"): (420, 420), ("checks", "typ_1p20V_25C"): (150, 150),
        ("scaled", "sensor_standby"): (170, 170)}
    assert used[("instance_us", "anchor", "typ_1p20V_25C")] == (pytest.approx(42), 42)


def test_budget_just_past_its_limit(tmp_path, in_repo):
    folder = counts(tmp_path, ("anchor", "typ_1p20V_25C", 421), ("sample", "sensor_standby", 171),
                    ("devices", "sensor_standby", 100), ("capacitance", "sensor_standby", 51))
    used = budget(limits(tmp_path), folder)
    assert {key[1:]: value for key, value in used.items() if key[0] == "transients"} == {
        ("anchor", "typ_1p20V_25C"): (421, 420), ("checks", "sensor_standby"): (151, 150),
        ("scaled", "sensor_standby"): (171, 170)}
    assert all(count > limit for count, limit in used.values())


@pytest.mark.parametrize("order", [1, -1])
def test_budget_holds_at_each_corner_alone(tmp_path, in_repo, order):
    # two corners within the limit pass, though their sum is past it; the third corner is past
    rows = [("devices", "typ_1p20V_25C", 150), ("devices", "sensor_standby", 150), ("devices", "typ_1p50V_25C", 151)]
    used = budget(limits(tmp_path), counts(tmp_path, *rows[::order]))
    assert {key[2]: value for key, value in used.items() if key[0] == "transients"} == {
        "typ_1p20V_25C": (150, 150), "sensor_standby": (150, 150), "typ_1p50V_25C": (151, 150)}


def test_missing_budget_file_fails(tmp_path, in_repo):
    folder = counts(tmp_path, ("anchor", "typ_1p20V_25C", 1))
    with pytest.raises(GateError, match="no budget file"):
        budget(tmp_path / "budget.toml", folder)


@pytest.mark.parametrize("text", ["[transients]\nanchor = \n", "[transient]\nanchor = 420\n", "anchor = 420\n"])
def test_garbled_budget_file_fails(tmp_path, in_repo, text):
    folder = counts(tmp_path, ("anchor", "typ_1p20V_25C", 1))
    with pytest.raises(GateError, match="budget.toml"):
        budget(limits(tmp_path, text), folder)


def test_count_without_a_budget_fails(tmp_path, in_repo):
    folder = counts(tmp_path, ("scale", "sensor_standby", 1))
    with pytest.raises(GateError, match="no transients budget for scaled"):
        budget(limits(tmp_path, "[transients]\nanchor = 420\n[instance_us]\nanchor = 42\n"), folder)


def test_unknown_step_fails(tmp_path, in_repo):
    folder = counts(tmp_path, ("leakage", "typ_1p20V_25C", 1))
    with pytest.raises(GateError, match="unknown step leakage"):
        budget(limits(tmp_path), folder)


def test_no_counts_fail(tmp_path, in_repo):
    (tmp_path / "counts").mkdir()
    with pytest.raises(GateError, match="no transient counts"):
        budget(limits(tmp_path), tmp_path / "counts")


def test_garbled_count_fails(tmp_path, in_repo):
    folder = counts(tmp_path, ("anchor", "typ_1p20V_25C", 1))
    (folder / "garbled.json").write_text('{"step": "anchor", ')
    with pytest.raises(SoleakError, match="garbled.json"):
        budget(limits(tmp_path), folder)
