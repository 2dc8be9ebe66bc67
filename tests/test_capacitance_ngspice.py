from pathlib import Path

import pytest

from soleak.characterise.arcs import arcs_of
from soleak.characterise.bench import Bench
from soleak.characterise.capacitance import measure, slow_ramp_deck, slow_ramp_figures, slow_ramp_read
from soleak.characterise.states import Sequential
from soleak.corners import load_corner
from soleak.liberty.header import Header
from soleak.spice import netlist
from soleak.spice.runner import Runner

from test_states import CELL, skeleton

CORNER_DIR = Path(__file__).parents[1] / "corners"
# a linear capacitor of the order of the pin's own, added between CLK and VSS
ADDED = 2e-15
PIN = "CLK"
NAMES = ("capacitance", "rise_capacitance", "fall_capacitance")
RANGES = ("rise_capacitance_range", "fall_capacitance_range")


def netlists(folder):
    """The kit's cell as it is and with the capacitor added inside it, a file each."""
    cell = netlist.cut(CELL)
    plain, added = folder / "plain" / f"{CELL}.sp", folder / "added" / f"{CELL}.sp"
    for path, text in ((plain, cell.text), (added, cell.text.replace(".ends", f"cadded {PIN} VSS {ADDED:g}\n.ends"))):
        path.parent.mkdir(parents=True)
        path.write_text(text)
    assert f"cadded {PIN} VSS 2e-15" in added.read_text()
    return cell, plain, added


def increases(plain, added):
    """The increase of every figure, in F with the kit's 1 pF unit."""
    found = {name: (added[name] - plain[name]) * 1e-12 for name in NAMES}
    for name in RANGES:
        for end, label in enumerate(("least", "largest")):
            found[f"{name} {label}"] = (added[name][end] - plain[name][end]) * 1e-12
    return found


@pytest.mark.ngspice
def test_first_method_on_a_known_linear_capacitor(tmp_path):
    cell, plain, added = netlists(tmp_path)
    cell_group = skeleton().cell(CELL)
    sequential = Sequential(cell_group)
    header = Header.read(skeleton())
    assert header.capacitance_unit == 1e-12
    corner = load_corner("typ_1p20V_25C", CORNER_DIR)
    fast = min(min(arc.index_1) for arc in arcs_of(cell_group))
    runner = Runner(tmp_path / "runs", jobs=2)
    found = {}
    for name, path in (("plain", plain), ("added", added)):
        bench = Bench(sequential, cell, header, corner, path, 2e-9, fast)
        found[name] = measure(bench, runner, [PIN], 0.3294, name)[PIN]
    for figure, increase in increases(found["plain"], found["added"]).items():
        assert increase == pytest.approx(ADDED, rel=0.01), figure


@pytest.mark.ngspice
def test_second_method_on_a_known_linear_capacitor(tmp_path):
    _, plain, added = netlists(tmp_path)
    sequential = Sequential(skeleton().cell(CELL))
    corner = load_corner("typ_1p20V_25C", CORNER_DIR)
    decks = [slow_ramp_deck(sequential, corner, 1e-12, path, PIN, name) for name, path in (("plain", plain), ("added", added))]
    results = Runner(tmp_path / "runs", jobs=2).run([deck for deck, _ in decks])
    plain_figures, added_figures = (slow_ramp_figures(*slow_ramp_read(result, plan)) for result, (_, plan) in zip(results, decks))
    for figure, increase in increases(plain_figures, added_figures).items():
        assert increase == pytest.approx(ADDED, rel=0.01), figure
