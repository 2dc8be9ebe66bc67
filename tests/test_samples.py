import shutil
from pathlib import Path

import pytest

from soleak.records import StepError
from soleak.steps.samples import make_samples

REPO = Path(__file__).parents[1]
CELL = "sg13g2_dfrbp_2"


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    shutil.copytree(REPO / "corners", tmp_path / "corners")
    return tmp_path


def test_written_and_left_out_cells_are_listed(build):
    (build / "build/lib/typ_1p20V_25C").mkdir(parents=True)
    (build / "build/lib/sensor_standby").mkdir(parents=True)
    (build / "build/lib/typ_1p20V_25C" / f"{CELL}.lib").write_text("library (x) {\n}\n")
    (build / "build/lib/sensor_standby" / f"{CELL}.omitted").write_text("{}")
    (build / "lib").mkdir()
    (build / "lib" / f"{CELL}.sensor_standby.lib").write_text("stale")
    readme = make_samples(["typ_1p20V_25C", "sensor_standby"], [CELL], build / "lib")
    text = readme.read_text()
    assert (build / "lib" / f"{CELL}.typ_1p20V_25C.lib").read_text() == "library (x) {\n}\n"
    assert not (build / "lib" / f"{CELL}.sensor_standby.lib").exists()
    assert f"| {CELL}.typ_1p20V_25C.lib | build/lib/typ_1p20V_25C/{CELL}.lib |" in text
    assert f"| {CELL}.sensor_standby.lib | not written: the cell is left out at sensor_standby |" in text
    assert "written by `make samples`" in text and "of commit " in text


def test_cell_that_was_not_built_fails(build):
    with pytest.raises(StepError, match="run the build first"):
        make_samples(["typ_1p20V_25C"], [CELL], build / "lib")
