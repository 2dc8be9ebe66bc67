"""The delay of Q depends on the load of Q_N (design review R11 and H1)."""

from pathlib import Path

import pytest

from soleak.characterise.arcs import arcs_of, edge_from
from soleak.characterise.bench import Bench, Probe, Segment
from soleak.characterise.states import Sequential
from soleak.corners import load_corner
from soleak.liberty.header import Header
from soleak.liberty.operations import subset
from soleak.liberty.parse import parse_file
from soleak import kit
from soleak.spice import netlist
from soleak.spice.runner import Runner

CELL = "sg13g2_dfrbp_2"


@pytest.mark.ngspice
def test_q_n_load_moves_q(tmp_path):
    library, _ = subset(parse_file(kit.stdcell_liberty("typ_1p20V_25C")), [CELL])
    cell = library.cell(CELL)
    path = netlist.write(CELL, tmp_path)
    sequential = Sequential(cell)
    bench = Bench(sequential, netlist.read(path), Header.read(library), load_corner("typ_1p20V_25C"),
                  path, 5e-9, 0.0186)
    arc = next(a for a in arcs_of(cell) if a.pin == "Q" and a.timing_type == "rising_edge")
    state = arc.states(sequential, "rise")[0]
    edge = edge_from(sequential, state, "CLK", 0.0186)
    probes = [
        Probe(f"{name}{load}", [Segment(state, edge)], {"Q": load, "Q_N": other or load})
        for load in (0.0468, 0.6) for name, other in (("alike", None), ("light", 0.001))
    ]
    deck, context = bench.deck("loading", probes)
    values = bench.read(Runner(tmp_path / "runs", jobs=1).run([deck])[0], context)
    spread = {}
    for load in (0.0468, 0.6):
        alike = values[(f"alike{load}", 0, "Q")][0]
        light = values[(f"light{load}", 0, "Q")][0]
        spread[load] = light / alike - 1
        print(f"Q at {load * 1e3:g} fF rises after {alike * 1e3:.1f} ps with Q_N alike and "
              f"{light * 1e3:.1f} ps with Q_N at 1 fF, {100 * spread[load]:+.1f}%")
    # the table holds the first, as sign-off's benches load both outputs alike
    assert spread[0.0468] == pytest.approx(0.06, abs=0.02)
    # at the heaviest load Q's own load governs and the spread shrinks
    assert 0 < spread[0.6] < spread[0.0468] / 2
