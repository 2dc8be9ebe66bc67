import pytest

from soleak import kit
from soleak.kit import KitError


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit.check_kit("nokit")
    with pytest.raises(KitError, match="unknown kit"):
        kit.kit_root("nokit")
    with pytest.raises(KitError, match="unknown kit"):
        kit.stdcell_spice("nokit")


def test_known_kit_is_found():
    root = kit.kit_root()
    assert root.name == "ihp-sg13g2" and root.is_dir()
    assert kit.stdcell_spice().is_file()
    assert kit.stdcell_liberty("typ_1p20V_25C").is_file()
    assert kit.models_dir().is_dir()
    assert kit.spiceinit().is_file()


def test_unset_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_empty_root_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.stdcell_spice()


def test_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not found"):
        kit.kit_root()
    with pytest.raises(KitError, match="not found"):
        kit.stdcell_liberty("typ_1p20V_25C")


@pytest.mark.parametrize("reach", [
    kit.stdcell_spice,
    lambda: kit.stdcell_liberty("typ_1p20V_25C"),
    kit.models_dir,
    kit.spiceinit,
])
def test_missing_kit_file_fails(monkeypatch, tmp_path, reach):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="missing"):
        reach()


def test_run_environment(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    env = kit.environment()
    assert env["OMP_NUM_THREADS"] == "1"
    assert env["PDK"] == "ihp-sg13g2"
    assert (kit.kit_root().parent / env["PDK"]).is_dir()
    assert env["PDK_ROOT"] == str(kit.kit_root().parent)
