from pathlib import Path

import numpy as np
import pytest

from soleak.devices import sweep
from soleak.devices.sweep import DeviceError, ramp_gate_charge
from soleak.spice.netlist import parse_device

VDD = 1.2
# the charges are about 1e-15 C, which pytest's default absolute tolerance of 1e-12 would accept
# at any value
CHARGE = 1e-21


def ramp_file(path, coupling, current=lambda v: 1e-4 * v**2, low=-0.1, high=VDD + 0.1, names="time drive ids"):
    """A gate ramp up and down at sweep.RAMP_RATE whose coupled current is COUPLING(drive) times the rate."""
    rate = sweep.RAMP_RATE
    up = np.linspace(low, high, 301)
    down = up[::-1][1:]
    drive = np.concatenate((up, down))
    sign = np.concatenate((np.ones_like(up), -np.ones_like(down)))
    ids = current(drive) - sign * coupling(drive) * rate
    time = np.concatenate(([0.0], np.cumsum(np.abs(np.diff(drive))) / rate))
    lines = [names] + [f"{t:.12e} {v:.12e} {i:.12e}" for t, v, i in zip(time, drive, ids)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_constant_coupling(tmp_path):
    path = ramp_file(tmp_path / "gate.txt", lambda v: np.full_like(v, 0.5e-15))
    assert ramp_gate_charge(path, VDD) == pytest.approx(0.5e-15 * VDD, rel=1e-6, abs=CHARGE)


def test_coupling_that_grows_with_the_drive(tmp_path):
    # C = c0 + c1 v integrates to c0 vdd + c1 vdd^2 / 2
    c0, c1 = 0.2e-15, 0.5e-15
    path = ramp_file(tmp_path / "gate.txt", lambda v: c0 + c1 * v)
    assert ramp_gate_charge(path, VDD) == pytest.approx(c0 * VDD + c1 * VDD**2 / 2, rel=1e-4, abs=CHARGE)


def test_coupling_with_the_conducting_current_is_negative(tmp_path):
    path = ramp_file(tmp_path / "gate.txt", lambda v: np.full_like(v, -0.5e-15))
    assert ramp_gate_charge(path, VDD) == pytest.approx(-0.6e-15, rel=1e-6, abs=CHARGE)


@pytest.mark.parametrize("change, message", [
    ("missing", "no ngspice output"),
    ("header", "expected 'time drive ids'"),
    ("short", "not the range"),
    ("garbled", "could not convert"),
])
def test_bad_ramp_fails(tmp_path, change, message):
    path = tmp_path / "gate.txt"
    if change == "header":
        ramp_file(path, lambda v: np.full_like(v, 1e-16), names="time vds ids")
    elif change == "short":
        ramp_file(path, lambda v: np.full_like(v, 1e-16), high=VDD - 0.05)
    elif change == "garbled":
        ramp_file(path, lambda v: np.full_like(v, 1e-16))
        lines = path.read_text().splitlines()
        lines[7] = lines[7].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DeviceError, match=message):
        ramp_gate_charge(path, VDD)


@pytest.mark.parametrize("line, low, high, sense", [
    ("XN1 Z A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1", "-0.1", "1.3", "1"),
    ("XP1 Z A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1", "1.3", "-0.1", "-1"),
])
def test_gate_ramp_by_polarity(line, low, high, sense):
    values = sweep.gate_ramp(parse_device(line), VDD)
    assert (values["low"], values["high"], values["sense"]) == (low, high, sense)


CASES = Path(__file__).parent / "cases" / "devices"


def test_table_keeps_its_gate_charge(tmp_path):
    iv = sweep.load_iv(CASES / "linear.iv")
    assert iv.gate_charge == 2e-16
    again = sweep.load_iv(sweep.write_iv(iv, tmp_path / "again.iv"))
    assert again.gate_charge == iv.gate_charge


@pytest.mark.parametrize("name, message", [
    ("no_gate_charge.iv", "header lacks gate_charge"),
    ("negative_gate_charge.iv", "gate-step charge -1e-16 C"),
])
def test_bad_gate_charge_in_table_fails(name, message):
    with pytest.raises(DeviceError, match=message):
        sweep.load_iv(CASES / name)
