import math
from pathlib import Path

import pytest

from soleak.corners import (
    TEMP_RANGE, Corner, CornerError, anchor_corner, corner_file, corner_files, is_path, load_corner, parse_corner,
    search_folders, shipped_folder,
)
from soleak.kit import SHIPPED_CORNERS

CORNER_DIR = Path(__file__).parents[1] / "corners"
CASES = Path(__file__).parent / "cases" / "corners"


def corner(temp=25.0, process="tt", vdd=0.9):
    return Corner("probe", process, vdd, temp)


# temperature range

@pytest.mark.parametrize("temp", [-40.0, 25.0, 125.0])
def test_range_ends_are_not_extrapolated(temp):
    assert not corner(temp).extrapolated
    assert "extrapolated" not in corner(temp).note()


@pytest.mark.parametrize("temp", [math.nextafter(-40.0, -math.inf), math.nextafter(125.0, math.inf), -40.001, 125.001])
def test_just_past_the_range_is_extrapolated(temp):
    assert corner(temp).extrapolated
    assert "temperature extrapolated outside -40 to 125 C" in corner(temp).note()


def test_range_is_the_kits():
    assert TEMP_RANGE == (-40.0, 125.0)


def test_hot_file_is_flagged():
    hot = load_corner(CASES / "hot.toml")
    assert (hot.name, hot.process, hot.vdd, hot.temp) == ("hot", "ss", 0.9, 150.0)
    assert hot.extrapolated


# corner files

def test_project_corners_load():
    typ = load_corner("typ_1p20V_25C", CORNER_DIR)
    assert (typ.process, typ.vdd, typ.temp, typ.role) == ("tt", 1.2, 25.0, "anchor")
    standby = load_corner("sensor_standby", CORNER_DIR)
    assert (standby.process, standby.vdd, standby.temp, standby.role) == ("tt", 0.9, 25.0, "target")
    assert anchor_corner(CORNER_DIR) == typ


@pytest.mark.parametrize("name, words", [
    ("garbled", "garbled.toml"),
    ("unknown_process", "process 'xx'"),
    ("missing_key", "missing key 'temp'"),
    ("unknown_key", "unknown keys ['voltage']"),
    ("misnamed", "differs from the file name"),
])
def test_bad_corner_files_fail(name, words):
    with pytest.raises(CornerError) as error:
        load_corner(CASES / f"{name}.toml")
    assert words in str(error.value)


def test_boolean_supply_fails():
    with pytest.raises(CornerError):
        load_corner(CASES / "boolean_supply.toml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(CornerError, match="no corner file"):
        load_corner("typ_1p20V_25C", tmp_path)


@pytest.mark.parametrize("data, words", [
    ({"name": "a", "process": "tt", "vdd": "high", "temp": 25}, "must be a number"),
    ({"name": "a", "process": "tt", "vdd": 0.9, "temp": 25, "role": "reference"}, "role"),
    ({"process": "tt", "vdd": 0.9, "temp": 25}, "missing key 'name'"),
    ({"name": "a", "vdd": 0.9, "temp": 25}, "missing key 'process'"),
    ({"name": "a", "process": "tt", "temp": 25}, "missing key 'vdd'"),
])
def test_bad_corner_data_fails(data, words):
    with pytest.raises(CornerError) as error:
        parse_corner(data, "probe")
    assert words in str(error.value)


@pytest.mark.parametrize("vdd", [0.1, 2.0])
def test_supply_range_ends_pass(vdd):
    assert parse_corner({"name": "a", "process": "tt", "vdd": vdd, "temp": 25}, "probe").vdd == vdd


@pytest.mark.parametrize("vdd", [math.nextafter(0.1, 0.0), math.nextafter(2.0, 3.0)])
def test_supply_just_past_its_range_fails(vdd):
    with pytest.raises(CornerError, match="outside 0.1 to 2.0 V"):
        parse_corner({"name": "a", "process": "tt", "vdd": vdd, "temp": 25}, "probe")


@pytest.mark.parametrize("anchors", [0, 2])
def test_anchor_count_other_than_one_fails(tmp_path, anchors):
    for number in range(3):
        role = "anchor" if number < anchors else "target"
        (tmp_path / f"c{number}.toml").write_text(
            f'name = "c{number}"\nrole = "{role}"\nprocess = "tt"\nvdd = 0.9\ntemp = 25\n'
        )
    with pytest.raises(CornerError, match=f"found {anchors}"):
        anchor_corner(tmp_path)


# shipped corners

@pytest.mark.parametrize("name, conditions", [
    ("typ_1p20V_25C", ("tt", 1.2, 25.0)),
    ("typ_1p50V_25C", ("tt", 1.5, 25.0)),
    ("slow_1p08V_125C", ("ss", 1.08, 125.0)),
    ("slow_1p35V_125C", ("ss", 1.35, 125.0)),
    ("fast_1p32V_m40C", ("ff", 1.32, -40.0)),
    ("fast_1p65V_m40C", ("ff", 1.65, -40.0)),
])
def test_kit_corners_are_recognised(name, conditions):
    process, vdd, temp = conditions
    assert Corner("own_name", process, vdd, temp).shipped == name


def test_every_kit_corner_is_listed():
    assert len(SHIPPED_CORNERS) == 6
    assert len(set(SHIPPED_CORNERS.values())) == 6


@pytest.mark.parametrize("process, vdd, temp", [
    ("tt", 0.9, 25.0), ("ss", 1.2, 25.0), ("tt", 1.2, 26.0), ("tt", 1.21, 25.0), ("ff", 1.32, 125.0),
])
def test_other_conditions_are_not_kit_corners(process, vdd, temp):
    assert Corner("own_name", process, vdd, temp).shipped is None


def test_project_corners_by_conditions():
    assert load_corner("typ_1p20V_25C", CORNER_DIR).shipped == "typ_1p20V_25C"
    assert load_corner("sensor_standby", CORNER_DIR).shipped is None


# looking a corner up

REPO = Path(__file__).parents[1]
COLD = 'name = "{name}"\nrole = "{role}"\nprocess = "ss"\nvdd = 1.1\ntemp = -20\n'


def _corner_file(folder, name, role="target"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.toml"
    path.write_text(COLD.format(name=name, role=role))
    return path


def test_the_shipped_corners_are_the_repository_corners():
    shipped = shipped_folder()
    assert shipped is not None
    assert sorted(p.name for p in shipped.glob("*.toml")) == sorted(p.name for p in CORNER_DIR.glob("*.toml"))
    for path in CORNER_DIR.glob("*.toml"):
        assert (shipped / path.name).read_bytes() == path.read_bytes()


def test_a_name_outside_the_checkout_is_a_shipped_corner(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert search_folders() == [tmp_path / "corners", shipped_folder()]
    assert corner_file("sensor_standby") == shipped_folder() / "sensor_standby.toml"
    assert load_corner("sensor_standby") == load_corner("sensor_standby", CORNER_DIR)
    assert anchor_corner() == load_corner("typ_1p20V_25C", CORNER_DIR)


def test_corners_of_the_current_folder_come_first(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _corner_file(tmp_path / "corners", "sensor_standby")
    _corner_file(tmp_path / "corners", "cold")
    assert load_corner("sensor_standby").vdd == 1.1
    assert load_corner("cold").vdd == 1.1
    assert load_corner("typ_1p20V_25C").vdd == 1.2
    # the anchor is the shipped one where the current folder has none
    assert anchor_corner().name == "typ_1p20V_25C"
    assert sorted(corner_files()) == ["cold", "sensor_standby", "slow_1p08V_125C", "typ_1p20V_25C", "typ_1p50V_25C"]
    assert corner_files()["sensor_standby"] == tmp_path / "corners" / "sensor_standby.toml"


def test_a_second_anchor_in_the_current_folder_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _corner_file(tmp_path / "corners", "cold", role="anchor")
    with pytest.raises(CornerError) as error:
        anchor_corner()
    assert str(error.value) == (f"expected one anchor corner in {tmp_path / 'corners'} and {shipped_folder()} "
                                f"(shipped with soleak), found 2")


@pytest.mark.parametrize("given", ["own/cold.toml", "own/cold", "cold.toml"])
def test_a_path_is_taken_as_given(tmp_path, monkeypatch, given):
    monkeypatch.chdir(tmp_path)
    _corner_file(tmp_path / "own", "cold")
    _corner_file(tmp_path / "corners", "cold")
    (tmp_path / "own" / "cold").write_text(COLD.format(name="cold", role="target"))
    assert is_path(given)
    if given == "cold.toml":
        # not corners/cold.toml, though it exists
        with pytest.raises(CornerError, match="^no corner file cold.toml$"):
            load_corner(given)
    else:
        assert corner_file(given) == Path(given)
        assert load_corner(given).vdd == 1.1


@pytest.mark.parametrize("name", ["sensor_standby", "cold", "a.b"])
def test_a_name_is_no_path(name):
    assert not is_path(name)


def test_an_unknown_name_names_every_folder_searched(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(CornerError) as error:
        load_corner("nocorner")
    assert str(error.value) == (f"no corner file nocorner.toml in {tmp_path / 'corners'} or in {shipped_folder()} "
                                f"(shipped with soleak)")


def test_in_the_checkout_the_shipped_folder_is_searched_once(monkeypatch):
    monkeypatch.chdir(REPO)
    assert search_folders() == [REPO / "corners"]
    with pytest.raises(CornerError, match=f"^no corner file nocorner.toml in {REPO / 'corners'} "
                                          r"\(shipped with soleak\)$"):
        load_corner("nocorner")


def test_without_shipped_corners_the_message_says_so(tmp_path, monkeypatch):
    from soleak import corners

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(corners, "SHIPPED", "soleak.nocorners")
    with pytest.raises(CornerError) as error:
        load_corner("sensor_standby")
    assert str(error.value) == (f"no corner file sensor_standby.toml in {tmp_path / 'corners'} or in the shipped "
                                f"corners, which are not installed (soleak.nocorners)")


def test_a_garbled_corner_of_the_current_folder_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "corners").mkdir()
    (tmp_path / "corners" / "sensor_standby.toml").write_text("name = \n")
    with pytest.raises(CornerError, match="sensor_standby.toml: "):
        load_corner("sensor_standby")
