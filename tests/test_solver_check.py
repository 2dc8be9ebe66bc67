"""The solver checks against a stand-in for ngspice whose output is known and differs from the
solver's, and the records that the checks write."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from soleak.corners import Corner
from soleak.devices import solver
from soleak.devices.solver import SolverError, check_record
from soleak.devices.sweep import IV
from soleak.spice.netlist import parse_device
from soleak.spice.runner import Result, RunError

from test_rswitch import grid

VDD = 1.2
CORNER = Corner("sample_corner", "tt", VDD, 25.0)
RESISTANCE, CDRAIN, LOAD = 1000.0, 1e-15, 20e-15
# the stand-in's output: an exponential of 1.3 times the solver's R C, 3 ps after the gate step
TAU = 1.3 * RESISTANCE * (LOAD + CDRAIN)
DELAY = 3e-12
GATE_RAMP = 1e-12
# unequal slew thresholds, so that the two edges give different transitions
SLEW = (0.1, 0.7)
DEVICES = {"fall": ("XN16", "sg13_lv_nmos"), "rise": ("XP16", "sg13_lv_pmos")}
MEASURE = re.compile(r"^meas tran (\w+) trig v\((\w+)\) val=(\S+) (rise|fall)=1 targ v\((\w+)\) val=(\S+) (rise|fall)=1$",
                     re.M)


class Transient:
    """Stands in for ngspice on the solver's check decks. The gate follows the deck's pwl, and
    the output leaves its .ic at DELAY and settles to the rail with the time constant TAU. Each
    meas line of the deck is measured on these curves as ngspice measures it, targ minus trig."""

    def __init__(self, tau=TAU, delay=DELAY):
        self.tau, self.delay = tau, delay
        self.decks = []

    def run(self, decks):
        self.decks += decks
        return [Result(Path(deck.name), self.measure(deck)) for deck in decks]

    def measure(self, deck):
        rail = float(re.search(r"^Vrail rail 0 dc (\S+)$", deck.text, re.M).group(1))
        gate = [float(x) for x in re.search(r"^Vgate gate 0 pwl\(([^)]*)\)$", deck.text, re.M).group(1).split()]
        start = float(re.search(r"^\.ic v\(out\)=(\S+)$", deck.text, re.M).group(1))
        curves = {"gate": lambda value, edge: self.gate(gate, value, edge),
                  "out": lambda value, edge: self.output(start, rail, value, edge)}
        found = {}
        for name, trig, trig_value, trig_edge, targ, targ_value, targ_edge in MEASURE.findall(deck.text):
            found[name] = curves[targ](float(targ_value), targ_edge) - curves[trig](float(trig_value), trig_edge)
        missing = [name for name in deck.measures if name not in found]
        if missing:
            raise RunError(f"{deck.name}: measure {missing[0]} missing from the log")
        return found

    @staticmethod
    def gate(points, value, edge):
        t0, v0, t1, v1 = points
        if (v1 > v0) != (edge == "rise") or not min(v0, v1) < value < max(v0, v1):
            raise RunError(f"the gate never crosses {value} with {edge}=1")
        return t0 + (t1 - t0) * (value - v0) / (v1 - v0)

    def output(self, start, rail, value, edge):
        if (rail > start) != (edge == "rise") or not min(start, rail) < value < max(start, rail):
            raise RunError(f"the output never crosses {value} with {edge}=1")
        return self.delay + self.tau * math.log((start - rail) / (value - rail))


def expected_t50(edge, threshold=0.5):
    """The stand-in's t50, from the gate's midpoint to the output at THRESHOLD times vdd."""
    remaining = threshold if edge == "fall" else 1 - threshold
    return DELAY + TAU * math.log(1 / remaining) - GATE_RAMP / 2


def expected_transition(edge, lower, upper):
    if edge == "fall":
        return TAU * math.log(upper / lower)
    return TAU * math.log((1 - lower) / (1 - upper))


def linear(edge, cell="sample_cell", pin="Z"):
    device, model = DEVICES[edge]
    vds = grid(VDD)
    return IV(device, model, cell, pin, edge, "n" if edge == "fall" else "p", CORNER.name, VDD, vds,
              vds / RESISTANCE, np.full_like(vds, CDRAIN))


def instance(edge):
    device, model = DEVICES[edge]
    return parse_device(f"{device} Z A VSS VSS {model} w=1.0u l=130.00n ng=1 m=1")


# the figures of check_tables are the stand-in's measures, not the solver's

@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_check_tables_takes_the_transient_measures(edge):
    iv = linear(edge)
    (figures,) = solver.check_tables([(iv, CORNER, LOAD, 0.5, SLEW)], Transient(), [instance(edge)])
    assert figures["t50_ngspice"] == pytest.approx(expected_t50(edge), rel=1e-5, abs=0)
    assert figures["t50_solver"] == pytest.approx(solver.t50(iv, LOAD), rel=1e-12, abs=0)
    assert figures["transition_ngspice"] == pytest.approx(expected_transition(edge, *SLEW), rel=1e-5, abs=0)
    assert figures["transition_solver"] == pytest.approx(solver.transition(iv, LOAD, *SLEW), rel=1e-12, abs=0)
    # the two differ by far more than the tolerances above
    assert figures["t50_ngspice"] > 1.2 * figures["t50_solver"]
    assert figures["transition_ngspice"] > 1.2 * figures["transition_solver"]


def test_check_tables_keeps_the_order_of_its_cases():
    cases = [(linear(edge), CORNER, load, threshold, SLEW) for edge, load, threshold in
             (("rise", LOAD, 0.3), ("fall", LOAD, 0.7), ("fall", LOAD, 0.5))]
    found = solver.check_tables(cases, Transient(), [instance(case[0].edge) for case in cases])
    assert [figures["t50_ngspice"] for figures in found] == pytest.approx(
        [expected_t50("rise", 0.3), expected_t50("fall", 0.7), expected_t50("fall", 0.5)], rel=1e-5, abs=0)


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_check_without_a_slew_measures_t50_alone(edge):
    runner = Transient()
    (figures,) = solver.check_tables([(linear(edge), CORNER, LOAD, 0.5, None)], runner, [instance(edge)])
    assert sorted(figures) == ["t50_ngspice", "t50_solver"]
    assert runner.decks[0].measures == ["t50"]


# check_figures on the kit's instance line of sg13g2_dfrbp_2, read from the kit's SPICE file
@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_check_figures_with_a_slew(edge):
    iv = linear(edge, "sg13g2_dfrbp_2", "Q")
    figures = solver.check_figures("sg13g2_dfrbp_2", "Q", edge, CORNER, LOAD, Transient(), None, 0.5, SLEW, iv=iv)
    assert figures["t50_ngspice"] == pytest.approx(expected_t50(edge), rel=1e-5, abs=0)
    assert figures["transition_ngspice"] == pytest.approx(expected_transition(edge, *SLEW), rel=1e-5, abs=0)
    assert figures["transition_solver"] == pytest.approx(solver.transition(iv, LOAD, *SLEW), rel=1e-12, abs=0)


class Fixed:
    """Stands in for ngspice with the same measures for every deck."""

    def __init__(self, values, count=None):
        self.values, self.count = values, count

    def run(self, decks):
        return [Result(Path(deck.name), dict(self.values)) for deck in decks][: self.count]


@pytest.mark.parametrize("values", [
    {"t50": 40e-12, "transition": -30e-12}, {"t50": 0.0, "transition": 30e-12}, {"t50": 40e-12},
    {"t50": math.nan, "transition": 30e-12}, {"t50": "40p", "transition": 30e-12},
])
def test_measure_that_is_not_a_time_fails(values):
    with pytest.raises(SolverError, match="not a time"):
        solver.check_tables([(linear("fall"), CORNER, LOAD, 0.5, SLEW)], Fixed(values), [instance("fall")])


def test_fewer_results_than_decks_fail():
    cases = [(linear("fall"), CORNER, load, 0.5, None) for load in (1e-15, 1e-14)]
    with pytest.raises(SolverError, match="2 check decks gave 1 results"):
        solver.check_tables(cases, Fixed({"t50": 4e-11}, count=1), [instance("fall")] * 2)


# the record of a check

@pytest.mark.parametrize("ngspice, solver_figure, error, allowed", [
    (40e-12, 41.5e-12, 1.5e-12, 2e-12), (40e-12, 38.5e-12, -1.5e-12, 2e-12),
    (100e-12, 104e-12, 4e-12, 5e-12), (100e-12, 96e-12, -4e-12, 5e-12),
])
def test_check_record(ngspice, solver_figure, error, allowed):
    figures = {"t50_solver": solver_figure, "t50_ngspice": ngspice, "transition_solver": ngspice,
               "transition_ngspice": solver_figure}
    record = check_record({"pin": "Q"}, figures)
    assert record["pin"] == "Q"
    t50, transition = record["t50"], record["transition"]
    assert (t50["solver"], t50["ngspice"]) == (solver_figure, ngspice)
    assert t50["error"] == pytest.approx(error, rel=1e-9, abs=0)
    assert t50["error_pct"] == pytest.approx(100 * error / ngspice, rel=1e-9, abs=0)
    assert t50["bound"] == pytest.approx(allowed, rel=1e-12, abs=0)
    assert transition["error"] == pytest.approx(-error, rel=1e-9, abs=0)
    assert transition["bound"] == pytest.approx(solver.bound(solver_figure), rel=1e-12, abs=0)
    assert t50["pass"] is True and transition["pass"] is True


# the bound is 5% at 100 ps and the 2 ps floor at 20 ps
@pytest.mark.parametrize("ngspice, allowed", [(100e-12, 5e-12), (20e-12, 2e-12)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, passes", [(1 + 1e-6, False), (1 - 1e-6, True)])
def test_check_record_at_its_bound(ngspice, allowed, sign, share, passes):
    figures = {"t50_solver": ngspice + sign * allowed * share, "t50_ngspice": ngspice}
    record = check_record({}, figures, ("t50",))
    assert sorted(record) == ["t50"]
    assert record["t50"]["pass"] is passes


@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan, math.inf, None, True, "40e-12"])
def test_record_of_a_figure_that_is_not_a_time_fails(value):
    with pytest.raises(SolverError, match="not a time"):
        check_record({}, {"t50_solver": 40e-12, "t50_ngspice": value}, ("t50",))
    with pytest.raises(SolverError, match="not a time"):
        check_record({}, {"t50_solver": value, "t50_ngspice": 40e-12}, ("t50",))


# a written record judged again from its figures

def test_record_that_agrees_with_its_figures():
    again, disagree = solver.judged(solver.compared(42.5e-12, 40e-12))
    assert disagree == [] and again["pass"] is False
    assert again["error"] == pytest.approx(2.5e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("field, value, fields", [
    ("error", 0.0, ["error"]), ("bound", 20e-12, ["bound"]), ("pass", True, ["pass"]),
    ("error_pct", 0.0, ["error_pct"]), ("pass", 1, ["pass"]), ("bound", None, ["bound"]),
])
def test_record_that_disagrees_with_its_figures(field, value, fields):
    record = solver.compared(42.5e-12, 40e-12) | {field: value}
    again, disagree = solver.judged(record)
    assert disagree == fields
    assert again["pass"] is False and again["bound"] == pytest.approx(2e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("record", [None, {}, {"solver": 40e-12}, {"solver": 40e-12, "ngspice": math.nan}])
def test_garbled_record_fails(record):
    with pytest.raises(SolverError):
        solver.judged(record)
