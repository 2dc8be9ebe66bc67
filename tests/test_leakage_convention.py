import re
import shutil
from pathlib import Path

import pytest

from kit_corners import CORNERS, kit_library
from soleak import kit
from soleak.liberty import LeakageConvention, LibertyError, NoConvention, leakage_convention, parse_file
from soleak.liberty.leakage import TOLERANCE
from soleak.steps.skeleton import make_skeleton

REPO = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "liberty"
STATELESS = ("sg13g2_decap_4", "sg13g2_decap_8", "sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4",
             "sg13g2_fill_8", "sg13g2_tiehi", "sg13g2_tielo")


def case(name):
    return parse_file(CASES / f"leakage_{name}.lib")


# the convention of a library

def test_mean_library():
    found = leakage_convention(case("mean"))
    assert isinstance(found, LeakageConvention)
    assert found.fits == ("mean",)
    assert found.describe() == "mean"
    assert found.compared == 5
    assert found.largest["mean"] == ("printed_high", pytest.approx(9e-6, rel=1e-6))


def test_max_library():
    found = leakage_convention(case("max"))
    assert found.fits == ("max",)
    assert found.compared == 4
    assert found.largest["max"] == ("printed_high", pytest.approx(9e-6, rel=1e-6))


def test_equal_states_fit_both():
    found = leakage_convention(case("equal"))
    assert found.fits == ("mean", "max")
    assert found.describe() == "mean and max both fit, every compared cell's states agree"
    assert found.largest["mean"] == ("nearly_even", pytest.approx(0.0005 / 2 / 79.99975, rel=1e-6))
    assert found.largest["max"] == ("even", 0.0)


# the tolerance, 1e-5 relative to the mean or the max

@pytest.mark.parametrize("name, cell, total", [
    ("mean", "printed_high", "100.0009"),
    ("mean", "printed_low", "99.9991"),
    ("max", "printed_high", "100.0009"),
    ("max", "printed_low", "99.9991"),
])
def test_a_cell_just_inside_the_tolerance_fits(name, cell, total):
    library = case(name)
    assert library.cell(cell).get("cell_leakage_power") == total
    assert leakage_convention(library).fits == (name,)


@pytest.mark.parametrize("name, cell, total, mean, largest", [
    ("mean", "printed_high", "100.0011", "100", "110"),
    ("mean", "printed_low", "99.9989", "100", "110"),
    ("max", "printed_high", "100.0011", "70", "100"),
    ("max", "printed_low", "99.9989", "70", "100"),
])
def test_a_cell_just_past_the_tolerance_stops(name, cell, total, mean, largest):
    library = case(name)
    library.cell(cell).set("cell_leakage_power", total)
    message = (f"no leakage convention fits, cell {cell}: cell_leakage_power {total} against mean {mean} "
               f"\\(.*\\) and max {largest} \\(.*\\), tolerance 1e-05 relative")
    with pytest.raises(LibertyError, match=message):
        leakage_convention(library)


def test_the_tolerance_is_the_printed_precision():
    assert TOLERANCE == 1e-5


@pytest.mark.parametrize("name, first, second", [("mean", "rising", "falling"), ("max", "rising", "falling")])
def test_unequal_states_in_both_orders(name, first, second):
    library = case(name)
    values = [[group.attribute("value").number for group in library.cell(cell).groups("leakage_power")]
              for cell in (first, second)]
    assert values[0] == values[1][::-1] and values[0][0] != values[0][1]
    assert leakage_convention(library).fits == (name,)
    # either order past the tolerance on the same side stops alike
    for cell in (first, second):
        changed = case(name)
        total = changed.cell(cell).attribute("cell_leakage_power").number
        changed.cell(cell).set("cell_leakage_power", f"{total * (1 + 1.1e-5):.10g}")
        with pytest.raises(LibertyError, match=f"no leakage convention fits, cell {cell}:"):
            leakage_convention(changed)


# libraries that follow no convention

def test_a_cell_that_fits_neither_stops():
    with pytest.raises(NoConvention, match=(
        r"^library leakage_neither \(.*leakage_neither.lib\): no leakage convention fits, cell between: "
        r"cell_leakage_power 25 against mean 20 \(\+0.25 relative\) and max 30 \(-0.167 relative\), "
        r"tolerance 1e-05 relative$"
    )):
        leakage_convention(case("neither"))


def test_cells_of_two_conventions_stop():
    with pytest.raises(NoConvention, match=(
        r"no leakage convention fits every cell, the mean misses at cell max_cell: .*; "
        r"the max misses at cell mean_cell: "
    )):
        leakage_convention(case("mixed"))


def test_a_library_without_compared_cells_stops():
    with pytest.raises(NoConvention, match="no cell has cell_leakage_power and two or more leakage_power groups"):
        leakage_convention(case("stateless"))


# cells that take no part

def test_cells_without_states_are_findings():
    found = leakage_convention(case("mean"))
    assert found.without_states == ("tie", "one_state")


def test_a_cell_without_cell_leakage_power_is_a_finding():
    found = leakage_convention(case("mean"))
    assert found.without_total == ("no_total",)
    assert found.findings == ("tie", "one_state", "no_total")


def test_a_cell_with_one_state_and_no_total_is_a_finding():
    library = case("mean")
    cell = library.cell("no_total")
    cell.remove(cell.groups("leakage_power")[1])
    assert leakage_convention(library).without_total == ("no_total",)


# garbled input

def test_a_garbled_leakage_value_is_refused_by_the_reader():
    path = CASES / "leakage_garbled.lib"
    with pytest.raises(LibertyError, match=f"^{re.escape(str(path))}:21:7: value : 3O.5 is not a number$"):
        parse_file(path)


def test_a_garbled_leakage_value_fails_with_its_place():
    path = CASES / "leakage_mean.lib"
    library = parse_file(path)
    library.cell("falling").groups("leakage_power")[0].attribute("value").text = "3O.5"
    with pytest.raises(LibertyError, match=f"^{re.escape(str(path))}:19:7: cell falling: value : 3O.5 is not a number$"):
        leakage_convention(library)


def test_a_garbled_cell_leakage_power_fails_with_its_place():
    path = CASES / "leakage_mean.lib"
    library = parse_file(path)
    library.cell("rising").attribute("cell_leakage_power").text = "twenty"
    with pytest.raises(LibertyError, match=f"^{re.escape(str(path))}:5:5: cell rising: cell_leakage_power : twenty"):
        leakage_convention(library)


def test_a_leakage_group_without_a_value_fails_with_its_place():
    path = CASES / "leakage_mean.lib"
    library = parse_file(path)
    group = library.cell("falling").groups("leakage_power")[0]
    group.remove(group.attribute("value"))
    with pytest.raises(LibertyError, match=f"^{re.escape(str(path))}:18:5: cell falling: leakage_power group without a value"):
        leakage_convention(library)


def test_a_repeated_value_fails():
    library = case("mean")
    group = library.cell("rising").groups("leakage_power")[0]
    group.add(group.attribute("value").clone())
    with pytest.raises(LibertyError, match="cell rising: leakage_power holds value 2 times"):
        leakage_convention(library)


def test_a_cell_group_is_not_a_library():
    with pytest.raises(LibertyError, match="is not a library group"):
        leakage_convention(case("mean").cell("rising"))


# the kit's six shipped corners

@pytest.fixture(scope="module", params=CORNERS)
def shipped(request):
    return request.param, kit_library(request.param)


FARTHEST = {
    "typ_1p20V_25C": ("sg13g2_buf_1", -4.53e-6),
    "typ_1p50V_25C": ("sg13g2_slgcp_1", 4.17e-6),
    "fast_1p32V_m40C": ("sg13g2_dlhr_1", 4.36e-6),
    "fast_1p65V_m40C": ("sg13g2_nor2b_1", 4.05e-6),
    "slow_1p08V_125C": ("sg13g2_and4_2", -3.55e-6),
    "slow_1p35V_125C": ("sg13g2_einvn_2", -4.35e-6),
}


def test_shipped_corner_conventions(shipped):
    corner, library = shipped
    found = leakage_convention(library)
    assert found.fits == ("mean",), corner
    assert found.compared == 76
    assert found.without_states == STATELESS
    assert found.without_total == ()
    cell, relative = found.largest["mean"]
    assert (cell, round(relative, 8)) == FARTHEST[corner]


def test_the_farthest_cell_at_the_anchor_is_printed_rounding():
    found = leakage_convention(kit_library("typ_1p20V_25C"))
    cell, relative = found.largest["mean"]
    assert cell == "sg13g2_buf_1"
    assert relative == pytest.approx((110.317 - 110.3175) / 110.3175)


# the skeleton step

def _kit(root, libraries):
    folder = root / kit.KIT / "libs.ref" / "sg13g2_stdcell" / "lib"
    folder.mkdir(parents=True)
    for corner, name in libraries.items():
        shutil.copy(CASES / f"leakage_{name}.lib", folder / f"sg13g2_stdcell_{corner}.lib")
    return folder


@pytest.fixture
def made_up_kit(monkeypatch, tmp_path):
    from soleak import records

    monkeypatch.chdir(REPO)
    monkeypatch.setattr(records, "BUILD", tmp_path / "build")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return records, tmp_path / "pdk"


def test_skeleton_step_writes_the_kit_findings(made_up_kit):
    records, root = made_up_kit
    _kit(root, dict(zip(CORNERS, ("mean", "max", "equal", "neither", "mixed", "mean"))))
    make_skeleton("rising")
    assert records.skeleton_path("rising").is_file()
    report = records.kit_findings_path().read_text()
    table = report.split("\n\n")[2].splitlines()
    assert table[0].split()[:3] == ["corner", "convention", "compared"]
    rows = {line.split()[0]: line.split()[1:] for line in table[1:] if line.split()[0] in CORNERS}
    assert rows["typ_1p20V_25C"][:5] == ["mean", "5", "2", "1", "printed_high"]
    assert rows["typ_1p50V_25C"][:4] == ["max", "4", "1", "0"]
    assert rows["fast_1p32V_m40C"] == ["mean/max", "2", "0", "0", "mean", "nearly_even", "+3.13e-06,", "max", "even",
                                       "+0.00e+00"]
    assert rows["fast_1p65V_m40C"] == ["none"]
    assert rows["slow_1p08V_125C"] == ["none"]
    assert "fast_1p65V_m40C: library leakage_neither" in report and "cell between" in report
    assert "The build follows the convention of the anchor corner, typ_1p20V_25C." in report
    assert "typ_1p20V_25C     tie one_state\n" in report
    assert "typ_1p20V_25C     no_total\n" in report


def test_skeleton_step_stops_when_the_anchor_fits_none(made_up_kit):
    records, root = made_up_kit
    _kit(root, dict(zip(CORNERS, ("neither", "mean", "mean", "mean", "mean", "mean"))))
    with pytest.raises(NoConvention, match="anchor corner's kit library follows no leakage convention.*cell between"):
        make_skeleton("mean_cell")
    assert not records.skeleton_path("mean_cell").exists()
    assert "typ_1p20V_25C     none\n" in records.kit_findings_path().read_text()


def test_skeleton_step_stops_without_a_shipped_corner(made_up_kit):
    records, root = made_up_kit
    _kit(root, dict(zip(CORNERS[:5], ("mean",) * 5)))
    with pytest.raises(kit.KitError, match="kit file missing: .*sg13g2_stdcell_slow_1p35V_125C.lib"):
        make_skeleton("rising")
    assert not records.skeleton_path("rising").exists()


def test_skeleton_step_stops_on_a_garbled_kit_corner(made_up_kit):
    records, root = made_up_kit
    folder = _kit(root, dict(zip(CORNERS, ("mean", "mean", "garbled", "mean", "mean", "mean"))))
    records.kit_findings_path().parent.mkdir(parents=True)
    records.kit_findings_path().write_text("an earlier report\n")
    path = folder / "sg13g2_stdcell_fast_1p32V_m40C.lib"
    with pytest.raises(LibertyError, match=f"^{re.escape(str(path))}:21:7: value : 3O.5 is not a number$"):
        make_skeleton("rising")
    assert not records.kit_findings_path().exists()
    assert not records.skeleton_path("rising").exists()
