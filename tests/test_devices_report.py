import json

import pytest

from soleak import SoleakError
from soleak.corners import load_corner
from soleak.reports import devices_report

CORNER = "typ_1p20V_25C"


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "corners").mkdir()
    (tmp_path / "corners" / f"{CORNER}.toml").write_text(
        f'name = "{CORNER}"\nrole = "anchor"\nprocess = "tt"\nvdd = 1.20\ntemp = 25\n')
    devices = tmp_path / "build/devices" / CORNER
    devices.mkdir(parents=True)
    return devices


def test_built_cells_leave_out_the_flavours(folder):
    for name in ("sg13g2_dfrbp_2", "sg13g2_dlhq_1", "flavours"):
        (folder / f"{name}.json").write_text("{}")
    corner = load_corner(CORNER, "corners")
    assert devices_report.built_cells(corner) == ["sg13g2_dfrbp_2", "sg13g2_dlhq_1"]


def test_cell_without_checks_stops_the_report(folder, monkeypatch):
    (folder / "sg13g2_dfrbp_2.json").write_text(json.dumps({"cell": "sg13g2_dfrbp_2", "devices": {}}))
    monkeypatch.setattr(devices_report, "load_corner", lambda name: load_corner(name, "corners"))
    with pytest.raises(SoleakError, match="wrote no solver check"):
        devices_report.make(CORNER)


def test_garbled_cell_file_stops_the_report(folder, monkeypatch):
    (folder / "sg13g2_dfrbp_2.json").write_text('{"cell": ')
    monkeypatch.setattr(devices_report, "load_corner", lambda name: load_corner(name, "corners"))
    with pytest.raises(SoleakError, match="sg13g2_dfrbp_2.json"):
        devices_report.make(CORNER)


@pytest.mark.parametrize("model, edge", [("sg13_lv_nmos", "fall"), ("sg13_hv_pmos", "rise")])
def test_edge_of_a_flavour(model, edge):
    from soleak.devices.flavours import flavour_device
    from soleak.steps.devices import edge_of

    assert edge_of(flavour_device(model)) == edge
