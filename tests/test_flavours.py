import math
from pathlib import Path

import numpy as np
import pytest

from soleak.corners import Corner
from soleak.devices import flavours
from soleak.devices.flavours import FlavourError, Playback, playback_verdict
from soleak.devices.sweep import RAMP_OVERRUN, RAMP_RATE, DeviceError, sweep_grid

CASES = Path(__file__).parent / "cases" / "devices"
MODELS = CASES / "models"
RANGES = CASES / "valid_range"
CORNER = Corner("sample_corner", "tt", 1.2, 25.0)


# minimum lengths and width ranges

def test_lv_like_block_gives_one_length_for_both_polarities():
    assert flavours.minimum_length("sg13_lv_nmos", MODELS) == pytest.approx(0.15e-6, rel=1e-12, abs=0)
    assert flavours.minimum_length("sg13_lv_pmos", MODELS) == pytest.approx(0.15e-6, rel=1e-12, abs=0)
    assert flavours.width_range("sg13_lv_pmos", MODELS) == pytest.approx((0.2e-6, 8e-6), rel=1e-12, abs=0)


def test_hv_like_block_gives_a_length_a_polarity():
    assert flavours.minimum_length("sg13_hv_nmos", MODELS) == pytest.approx(0.5e-6, rel=1e-12, abs=0)
    assert flavours.minimum_length("sg13_hv_pmos", MODELS) == pytest.approx(0.6e-6, rel=1e-12, abs=0)
    assert flavours.width_range("sg13_hv_nmos", MODELS) == pytest.approx((0.25e-6, 8e-6), rel=1e-12, abs=0)


def test_kit_minimum_lengths():
    lengths = [flavours.minimum_length(model) for model in flavours.FLAVOURS]
    assert lengths == pytest.approx([0.13e-6, 0.13e-6, 0.45e-6, 0.40e-6], rel=1e-12, abs=0)


def test_missing_block_fails():
    with pytest.raises(FlavourError, match=r"missing\.lib: no 'Valid range for model:' block"):
        flavours.read_valid_range(RANGES / "missing.lib")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FlavourError, match="no corner library"):
        flavours.minimum_length("sg13_lv_nmos", tmp_path)


def test_garbled_line_fails_with_its_line():
    with pytest.raises(FlavourError, match=r"garbled\.lib:4: garbled valid range entry 'L = 0\.6um to 8um   pmos'"):
        flavours.read_valid_range(RANGES / "garbled.lib")


def test_polarity_without_length_fails():
    valid = flavours.read_valid_range(RANGES / "no_pmos.lib")
    assert valid.limit("L", "n") == pytest.approx((0.5e-6, 8e-6), rel=1e-12, abs=0)
    with pytest.raises(FlavourError, match=r"no_pmos\.lib:3: the valid range gives no L for pmos"):
        valid.limit("L", "p")


def test_block_without_width_fails():
    valid = flavours.read_valid_range(RANGES / "no_width.lib")
    with pytest.raises(FlavourError, match=r"no_width\.lib:3: the valid range gives no W for nmos"):
        valid.limit("W", "n")


@pytest.mark.parametrize("name, message", [
    ("twice.lib", r"twice\.lib:4: a second length range, after line 3"),
    ("inverted.lib", r"inverted\.lib:4: the range 'W = \(8 - 0\.25\)um' is not from a smaller to a larger size"),
    ("two_blocks.lib", r"two_blocks\.lib:6: a second 'Valid range for model:' block"),
    ("twice_nmos.lib", r"twice_nmos\.lib:5: a second length range, after line 3"),
    ("equal.lib", r"equal\.lib:3: the range 'L = \(0\.5 - 0\.5\)um   nmos' is not from a smaller to a larger size"),
])
def test_conflicting_block_fails(name, message):
    with pytest.raises(FlavourError, match=message):
        flavours.read_valid_range(RANGES / name)


@pytest.mark.parametrize("model", ["sg13_lv_nfet", "nokit_lv_nmos"])
def test_unknown_flavour_fails(model):
    with pytest.raises(DeviceError):
        flavours.minimum_length(model, MODELS)


# the flavour device

def test_flavour_device_line():
    device = flavours.flavour_device("sg13_hv_pmos", folder=MODELS)
    assert device.model == "sg13_hv_pmos" and device.polarity == "p"
    assert dict(device.params) == {"w": "1u", "l": "0.6u", "ng": "1", "m": "1"}
    assert device.instance("XA", "out", "in", "rail", "well") == "XA out in rail well sg13_hv_pmos w=1u l=0.6u ng=1 m=1"


@pytest.mark.parametrize("width", [0.2e-6, 8e-6, 3.7e-6])
def test_width_inside_the_range_passes(width):
    device = flavours.flavour_device("sg13_lv_nmos", width, MODELS)
    assert float(device.param("w")[:-1]) * 1e-6 == pytest.approx(width, rel=1e-6, abs=0)


@pytest.mark.parametrize("width", [0.199e-6, 8.01e-6, 0.0, -1e-6, math.nan])
def test_width_outside_the_range_fails(width):
    with pytest.raises(FlavourError, match="outside the valid range"):
        flavours.flavour_device("sg13_lv_nmos", width, MODELS)


# gate capacitance

def ramp_file(path, capacitance, vdd=1.2, resolution=1e-3, leakage=lambda v: 1e-9 * (1 + v), rows=None):
    """A ramp file as gate_cap.sp writes it, for a gate of CAPACITANCE(|Vgs|) in F and a DC
    LEAKAGE(|Vgs|) in A, |Vgs| moving at RAMP_RATE from -RAMP_OVERRUN to vdd + RAMP_OVERRUN and
    back."""
    low, high = -RAMP_OVERRUN, vdd + RAMP_OVERRUN
    up = np.linspace(low, high, round((high - low) / resolution) + 1)
    vgs = np.concatenate((up, up[::-1][1:]))
    time = np.concatenate((up - low, (high - low) + (high - up[::-1][1:]))) / RAMP_RATE
    sign = np.concatenate((np.ones(len(up)), -np.ones(len(up) - 1)))
    current = leakage(vgs) + sign * capacitance(vgs) * RAMP_RATE
    lines = ["time vgs ig"] + [f"{t:.12e} {v:.12e} {i:.12e}" for t, v, i in zip(time, vgs, current)]
    if rows is not None:
        lines = lines[: rows + 1]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_constant_gate_capacitance(tmp_path):
    grid = sweep_grid(1.2)
    path = ramp_file(tmp_path / "ramp.txt", lambda v: np.full_like(v, 2e-15))
    capacitance = flavours.ramp_gate_capacitance(path, grid)
    assert capacitance == pytest.approx(np.full(len(grid), 2e-15), rel=1e-9, abs=0)
    assert flavours.effective_capacitance(grid, capacitance) == pytest.approx(2e-15, rel=1e-9, abs=0)


def test_voltage_dependent_gate_capacitance(tmp_path):
    # a step from depletion to inversion, C = a + b tanh((v - v0) / s), whose integral is
    # a v + b s ln cosh((v - v0) / s)
    a, b, v0, s, vdd = 1.5e-15, 0.4e-15, 0.35, 0.08, 1.2

    def capacitance(v):
        return a + b * np.tanh((v - v0) / s)

    def charge(v):
        return a * v + b * s * np.log(np.cosh((v - v0) / s))

    grid = sweep_grid(vdd)
    path = ramp_file(tmp_path / "ramp.txt", capacitance, vdd)
    found = flavours.ramp_gate_capacitance(path, grid)
    assert found == pytest.approx(capacitance(grid), rel=1e-6, abs=0)
    expected = (charge(vdd) - charge(0.0)) / vdd
    assert flavours.effective_capacitance(grid, found) == pytest.approx(expected, rel=1e-4, abs=0)
    assert flavours.effective_capacitance(grid, found) != pytest.approx(a, rel=1e-2, abs=0)


def test_gate_capacitance_per_micron(tmp_path):
    grid = sweep_grid(1.2)
    found = flavours.GateCapacitance("sg13_lv_nmos", "sample_corner", 2e-6, grid, np.full(len(grid), 3e-15))
    assert found.effective == pytest.approx(3e-15, rel=1e-12, abs=0)
    assert found.per_micron == pytest.approx(1.5e-15, rel=1e-12, abs=0)


def test_missing_ramp_file_fails(tmp_path):
    with pytest.raises(DeviceError, match="no ngspice output"):
        flavours.ramp_gate_capacitance(tmp_path / "ramp.txt", sweep_grid(1.2))


def test_garbled_ramp_file_fails(tmp_path):
    path = ramp_file(tmp_path / "ramp.txt", lambda v: np.full_like(v, 2e-15))
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DeviceError, match=r"ramp\.txt:11:"):
        flavours.ramp_gate_capacitance(path, sweep_grid(1.2))


def test_wrong_columns_fail(tmp_path):
    path = ramp_file(tmp_path / "ramp.txt", lambda v: np.full_like(v, 2e-15))
    path.write_text(path.read_text().replace("time vgs ig", "time vds ids", 1))
    with pytest.raises(DeviceError, match="header"):
        flavours.ramp_gate_capacitance(path, sweep_grid(1.2))


def test_ramp_truncated_before_the_turn_fails(tmp_path):
    path = ramp_file(tmp_path / "ramp.txt", lambda v: np.full_like(v, 2e-15), rows=1000)
    with pytest.raises(FlavourError, match=r"the rising ramp covers -0\.1 to 0\.899 V"):
        flavours.ramp_gate_capacitance(path, sweep_grid(1.2))


def test_ramp_truncated_on_the_way_down_fails(tmp_path):
    path = ramp_file(tmp_path / "ramp.txt", lambda v: np.full_like(v, 2e-15), rows=2000)
    with pytest.raises(FlavourError, match=r"the falling ramp covers 0\.701 to 1\.3 V"):
        flavours.ramp_gate_capacitance(path, sweep_grid(1.2))


def test_ramp_cut_inside_a_row_fails(tmp_path):
    path = ramp_file(tmp_path / "ramp.txt", lambda v: np.full_like(v, 2e-15))
    text = path.read_text()
    path.write_text(text[: text.rindex(" ")])
    with pytest.raises(DeviceError, match="2 fields, expected 3"):
        flavours.ramp_gate_capacitance(path, sweep_grid(1.2))


def test_negative_gate_capacitance_fails(tmp_path):
    path = ramp_file(tmp_path / "ramp.txt", lambda v: np.where(v > 0.6025, -1e-15, 2e-15))
    with pytest.raises(FlavourError, match=r"gate capacitance -1e-15 F at \|Vgs\| = 0\.605 V"):
        flavours.ramp_gate_capacitance(path, sweep_grid(1.2))


def test_zero_gate_capacitance_fails(tmp_path):
    path = ramp_file(tmp_path / "ramp.txt", lambda v: np.where(v > 0.6025, 0.0, 2e-15))
    with pytest.raises(FlavourError, match=r"gate capacitance 0 F at \|Vgs\| = 0\.605 V"):
        flavours.ramp_gate_capacitance(path, sweep_grid(1.2))


@pytest.mark.parametrize("grid, values", [([0.0], [1e-15]), ([0.0, 1.2], [1e-15]), ([1.2, 0.0], [1e-15, 1e-15])])
def test_effective_capacitance_needs_a_grid(grid, values):
    with pytest.raises(FlavourError):
        flavours.effective_capacitance(grid, values)


@pytest.mark.parametrize("model, rail, positive, negative", [
    ("sg13_lv_nmos", "0", "gate", "rail"),
    ("sg13_hv_pmos", "1.2", "rail", "gate"),
])
def test_gate_cap_deck(model, rail, positive, negative):
    deck = flavours.gate_cap_deck(model, CORNER, folder=MODELS)
    length = flavours.minimum_length(model, MODELS) * 1e6
    assert f"Vrail rail 0 dc {rail}\n" in deck.text
    assert f"Vsweep {positive} {negative} pwl(0 -0.1 1.4e-10 1.3 2.8e-10 -0.1)\n" in deck.text
    assert f"XDUT rail gate rail rail {model} w=1u l={length:g}u ng=1 m=1\n" in deck.text
    assert f".lib {flavours.model_library(model)} mos_tt\n" in deck.text
    assert "set num_threads=1" in deck.text and deck.outputs == ["ramp.txt"]


# playback

def test_model_t50():
    t50 = flavours.model_t50(2000.0, 2e-15, 1e-15)
    assert t50 == pytest.approx(2000.0 / 2 * (16 * 2e-15 * 2 + 1e-15 * 2) * math.log(2), rel=1e-12, abs=0)
    assert flavours.model_t50(2000.0, 2e-15, 1e-15, width=5e-6) == pytest.approx(t50, rel=1e-12, abs=0)


@pytest.mark.parametrize("values", [(0.0, 2e-15, 1e-15), (2000.0, -2e-15, 1e-15), (2000.0, 2e-15, math.nan)])
def test_model_t50_refuses_a_value_that_is_not_positive(values):
    with pytest.raises(FlavourError, match="is not a positive number"):
        flavours.model_t50(*values)


@pytest.mark.parametrize("error, verdict", [
    (0.2499, "pass"), (0.2501, "fail"), (-0.2499, "pass"), (-0.2501, "fail"), (0.25, "pass"), (0.0, "pass"),
])
def test_playback_bound(error, verdict):
    assert playback_verdict(error) == verdict


@pytest.mark.parametrize("error", [math.nan, math.inf])
def test_playback_without_a_number_has_no_verdict(error):
    with pytest.raises(FlavourError, match="no verdict"):
        playback_verdict(error)


@pytest.mark.parametrize("model, ngspice, error, verdict", [
    (12.4e-12, 10e-12, 0.24, "pass"), (7.6e-12, 10e-12, -0.24, "pass"),
    (12.6e-12, 10e-12, 0.26, "fail"), (7.4e-12, 10e-12, -0.26, "fail"),
    (20e-12, 10e-12, 1.0, "fail"), (5e-12, 10e-12, -0.5, "fail"),
])
def test_playback_error_in_both_orders(model, ngspice, error, verdict):
    found = Playback("sg13_lv_nmos", "sample_corner", 2000.0, 2e-15, 1e-15, model, ngspice)
    assert found.error == pytest.approx(error, rel=1e-9, abs=0)
    assert found.verdict == verdict


@pytest.mark.parametrize("model, rail, gate, start, edges", [
    ("sg13_lv_nmos", "0", "pwl(0 0 1e-12 1.2)", "1.2", "rise=1 targ v(out) val=0.6 fall=1"),
    ("sg13_hv_pmos", "1.2", "pwl(0 1.2 1e-12 0)", "0", "fall=1 targ v(out) val=0.6 rise=1"),
])
def test_playback_deck(model, rail, gate, start, edges):
    deck = flavours.playback_deck(model, CORNER, 20e-12, MODELS)
    length = f"{flavours.minimum_length(model, MODELS) * 1e6:g}u"
    assert f"Vrail rail 0 dc {rail}\n" in deck.text
    assert f"Vgate gate 0 {gate}\n" in deck.text
    assert f"XDRIVER out gate rail rail {model} w=2u l={length} ng=1 m=1\n" in deck.text
    assert f"XLOAD rail out rail rail {model} w=2u l={length} ng=1 m=16\n" in deck.text
    assert f".ic v(out)={start}\n" in deck.text
    assert f"meas tran t50 trig v(gate) val=0.6 {edges}\n" in deck.text
    assert deck.measures == ["t50"]
