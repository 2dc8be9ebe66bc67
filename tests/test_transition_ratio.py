import math

import numpy as np
import pytest

from soleak.characterise import arcs as arcsmod
from soleak.characterise.arcs import Arc, Refiner, dense
from soleak.devices import solver
from soleak.scale import table_ratio

from test_rswitch import table


class Thresholds:
    """The thresholds of the kit's header: 50% delay, 20% and 80% slew."""

    def output_threshold(self, rise):
        return 0.5

    def slew_thresholds(self, rise):
        return 0.2, 0.8


def linear(resistance, edge, vdd=1.2):
    return table(lambda v: v / resistance, vdd, edge, 1e-15)


def constant(current, edge, vdd=1.2):
    return table(lambda v: np.full_like(v, current), vdd, edge, 1e-15)


# hand calculations

@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_linear_transition_is_rc_ln4(edge):
    resistance, cload = 2000.0, 30e-15
    expected = resistance * (cload + 1e-15) * math.log(4)
    assert solver.transition(linear(resistance, edge), cload, 0.2, 0.8) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_constant_current_transition(edge):
    current, cload, vdd = 1e-4, 40e-15, 1.2
    expected = (cload + 1e-15) * 0.6 * vdd / current
    assert solver.transition(constant(current, edge, vdd), cload, 0.2, 0.8) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_delay_and_transition_tables_take_their_own_ratio(edge):
    resistance, current, load, vdd = 3000.0, 1e-4, 50e-15, 1.2
    anchor, target = linear(resistance, edge, vdd), constant(current, edge, vdd)
    c = load + 1e-15
    delay = (c * vdd / 2 / current) / (resistance * c * math.log(2))
    slope = (c * 0.6 * vdd / current) / (resistance * c * math.log(4))
    assert abs(delay / slope - 1) > 0.1
    kinds = ("cell_rise", "rise_transition") if edge == "rise" else ("cell_fall", "fall_transition")
    ratio, figures = table_ratio(kinds[0], target, anchor, load, Thresholds())
    assert ratio == pytest.approx(delay, rel=1e-4)
    assert figures["t50_target"] / figures["t50_anchor"] == pytest.approx(delay, rel=1e-4)
    ratio, _ = table_ratio(kinds[1], target, anchor, load, Thresholds())
    assert ratio == pytest.approx(slope, rel=1e-4)
    # target over anchor, never the other way round
    back, _ = table_ratio(kinds[1], anchor, target, load, Thresholds())
    assert back == pytest.approx(1 / slope, rel=1e-4)


# refinement over growing simulated points

KIT_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS = (0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6)


def knee(slew, load, height):
    """A transition that is flat in slew and bends sharply at light loads."""
    return 0.02 + 1.5 * load + height * (1 - math.exp(-load / 0.004))


class FakeRows:
    """Stands in for the ngspice rows: the table is KNEE at every point asked for."""

    asked = []
    height = 0.005

    def __init__(self, arcs, winners, slews, loads, bench, prefix, rows_in_one=False, part="rows"):
        self.slews, self.loads, self.arcs = list(slews), list(loads), arcs
        self.decks = ["deck"]
        FakeRows.asked.append((tuple(slews), tuple(loads)))

    def read(self, results):
        table = np.array([[knee(s, c, FakeRows.height) for c in self.loads] for s in self.slews])
        return {arc.key: {"rise_transition": table} for arc in self.arcs}


# a knee of 5 ps stays over the refinement limit but inside the accuracy bound after two added
# points; one of 10 ps misses the bound at the middle of the new first interval
@pytest.mark.parametrize("height, missed", [(0.005, False), (0.01, True)])
def test_added_points_bring_their_halves(monkeypatch, height, missed):
    monkeypatch.setattr(arcsmod, "Rows", FakeRows)
    FakeRows.asked = []
    FakeRows.height = height
    arc = Arc("Q", "CLK", "rising_edge", None, None, ("rise_transition",), "T", KIT_SLEWS, KIT_LOADS)
    slews, loads = dense(arc.index_1), dense(arc.index_2)
    tables = {"rise_transition": np.array([[knee(s, c, height) for c in loads] for s in slews])}
    refiner = Refiner(arc, {}, slews, loads, tables, None, "Q", 1e-3)
    while (job := refiner.next_job()) is not None:
        job.refiner = refiner
        refiner.absorb(job.read(None)[arc.key])
    result = refiner.result()
    # the knee adds the first load midpoint and then the middle of the new first interval
    assert result["added"] == {"index_1": [], "index_2": [0.0239, 0.01245]}
    assert result["index_2"][:4] == [0.001, 0.01245, 0.0239, 0.0468]
    # each added point brought the midpoints of the two intervals it made, at every simulated slew
    asked_loads = [loads for _, loads in FakeRows.asked]
    assert asked_loads == [(0.01245, 0.03535), (0.006725, 0.018175)]
    assert all(len(slews) == 13 for slews, _ in FakeRows.asked)
    assert 0.006725 in result["dense"]["index_2"]
    # what is left beyond the refinement limit is a miss only past the accuracy bound
    missing = {key.split(",")[1] for key in result["misses"]}
    over = {key.split(",")[1] for key in result["over_refinement_limit"]}
    if missed:
        assert missing == {"0.006725"} and len(result["misses"]) == 13 and not over
    else:
        assert not missing and over == {"0.006725"}
