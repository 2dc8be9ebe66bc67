import math
from pathlib import Path

import numpy as np
import pytest

from soleak.devices.rswitch import (
    RangeError,
    long_channel_rswitch,
    mean_resistance,
    rswitch,
    short_channel_rswitch,
    step_delay,
    switching_range,
    velocity_saturation_voltage,
    width_scaled_resistance,
)
from soleak.devices.sweep import IV, DeviceError, load_iv, write_iv

CASES = Path(__file__).parent / "cases" / "devices"
STEP = 0.005
# oxide capacitance in F/cm2 of the short-channel figure
COX = 3.9 * 8.854e-14 / 1.05e-7


def grid(vdd):
    return np.round(np.arange(round(vdd / STEP) + 1) * STEP, 12)


def table(current, vdd=1.2, edge="fall", cdrain=1e-15):
    vds = grid(vdd)
    polarity = "n" if edge == "fall" else "p"
    ids = np.asarray(current(vds), dtype=float)
    cd = np.asarray(cdrain(vds) if callable(cdrain) else np.full_like(vds, cdrain), dtype=float)
    model = f"sg13_lv_{polarity}mos"
    return IV("X1", model, "sample_cell", "Z", edge, polarity, "sample_corner", vdd, vds, ids, cd)


def long_channel(beta, vt, vdd):
    """Square-law current at Vgs = vdd (MOS Transistor Theory, nMOS Saturation I-V)."""
    overdrive = vdd - vt

    def current(vds):
        vds = np.asarray(vds, dtype=float)
        linear = beta * (overdrive - vds / 2) * vds
        return np.where(vds < overdrive, linear, beta / 2 * overdrive**2)

    return current


def short_channel(saturation, vdsat):
    """Velocity-saturated current, constant above vdsat and linear below."""

    def current(vds):
        return saturation * np.minimum(np.asarray(vds, dtype=float) / vdsat, 1.0)

    return current


# document figures (Switching Resistance lecture, slide times 07:56, 10:44 and 13:01)

def test_long_channel_figure():
    beta = 5.26e-3
    iv = table(long_channel(beta, 0.3, 1.0), vdd=1.0)
    assert rswitch(iv) * beta == pytest.approx(3.0868, rel=1e-4)
    # printed as 0.586 kOhm
    assert 586 <= rswitch(iv) < 587


@pytest.mark.parametrize("vdsat, resistance", [(0.41, 786.4), (1.04 * 0.7 / (1.04 + 0.7), 809.8)])
def test_short_channel_figure(vdsat, resistance):
    # W, Cox and vsat in cm, F/cm2 and cm/s, and the figure rounds Vdsat to 0.41 V
    cox = 3.9 * 8.854e-14 / 1.05e-7
    saturation = 1e-4 * cox * 1e7 * (0.7 - vdsat)
    iv = table(short_channel(saturation, vdsat), vdd=1.0)
    assert rswitch(iv) == pytest.approx(resistance, abs=0.05)


# closed forms (Switching Resistance lecture, slide times 07:56, 10:44, 12:08, 13:01 and 15:06)

def printed(value, digits):
    """VALUE cut, not rounded, to DIGITS decimals, as the lecture prints its long-channel figures."""
    return math.floor(value * 10**digits) / 10**digits


def test_long_channel_closed_form_figure():
    assert printed(long_channel_rswitch(1.0, 0.3, 1.0), 4) == 3.0868
    assert long_channel_rswitch(1.0, 0.3, 1.0) == pytest.approx(3.08689, abs=5e-6)
    resistance = long_channel_rswitch(5.26e-3, 0.3, 1.0)
    # printed as 0.586 kOhm, though 586.86 rounds to 587
    assert printed(resistance, 0) == 586
    assert resistance == pytest.approx(586.86, abs=0.005)


def test_long_channel_step_delay_figure():
    # the lecture's product 0.586 kOhm x 20 fF x 0.693
    assert round(586 * 20e-15 * 0.693 * 1e12, 2) == 8.12
    assert round(step_delay(586, 20e-15) * 1e12, 2) == 8.12
    # the unrounded resistance with ln 2
    unrounded = step_delay(long_channel_rswitch(5.26e-3, 0.3, 1.0), 20e-15)
    assert unrounded == pytest.approx(8.1356e-12, rel=1e-5)


def test_short_channel_closed_form_figure():
    # the lecture rounds Vdsat to 0.41 V
    resistance = short_channel_rswitch(1.0, 0.3, 0.41, 1e-4, COX, 1e7)
    assert round(resistance, 1) == 786.4
    # the lecture's product 0.786 kOhm x 20 fF x 0.693, whose transcript reads the handwritten factor as 0.613
    assert round(786 * 20e-15 * 0.693 * 1e12, 2) == 10.89
    assert step_delay(resistance, 20e-15) == pytest.approx(10.902e-12, rel=1e-4)


def test_short_channel_exact_saturation_voltage():
    vdsat = velocity_saturation_voltage(0.7, 1.04)
    assert vdsat == pytest.approx(1.04 * 0.7 / 1.74, rel=1e-12)
    assert round(vdsat, 3) == 0.418
    resistance = short_channel_rswitch(1.0, 0.3, vdsat, 1e-4, COX, 1e7)
    assert round(resistance, 1) == 809.8
    assert step_delay(resistance, 20e-15) == pytest.approx(11.227e-12, rel=1e-4)


def test_width_scaling_figures():
    assert width_scaled_resistance(786.4, 1e-6, 100e-9) == pytest.approx(7864, rel=1e-12)
    # the lecture's 5.86 kOhm is its printed 0.586 kOhm times ten
    assert width_scaled_resistance(586, 1e-6, 100e-9) == pytest.approx(5860, rel=1e-12)
    unrounded = width_scaled_resistance(long_channel_rswitch(5.26e-3, 0.3, 1.0), 1e-6, 100e-9)
    assert unrounded == pytest.approx(5868.6, abs=0.05)


def test_width_scaling_matches_closed_forms():
    wide = short_channel_rswitch(1.0, 0.3, 0.41, 1e-4, COX, 1e7)
    narrow = short_channel_rswitch(1.0, 0.3, 0.41, 1e-5, COX, 1e7)
    assert width_scaled_resistance(wide, 1e-4, 1e-5) == pytest.approx(narrow, rel=1e-12)
    # beta is proportional to width
    wide = long_channel_rswitch(5.26e-3, 0.3, 1.0)
    narrow = long_channel_rswitch(5.26e-4, 0.3, 1.0)
    assert width_scaled_resistance(wide, 1.0, 0.1) == pytest.approx(narrow, rel=1e-12)


@pytest.mark.parametrize(
    "vt, vdd",
    [(0.3, 1.0), (0.4037, 1.2), (0.7, 1.2), (0.5, 1.0)],
    ids=["half vdd in linear region", "overdrive between grid points", "half vdd in saturation", "at the boundary"],
)
def test_long_channel_closed_form_matches_table(vt, vdd):
    beta = 5.26e-3
    iv = table(long_channel(beta, vt, vdd), vdd=vdd)
    assert long_channel_rswitch(beta, vt, vdd) == pytest.approx(rswitch(iv), rel=1e-4)


@pytest.mark.parametrize("vdsat", [0.41, 1.04 * 0.7 / 1.74])
def test_short_channel_closed_form_matches_table(vdsat):
    saturation = 1e-4 * COX * 1e7 * (0.7 - vdsat)
    iv = table(short_channel(saturation, vdsat), vdd=1.0)
    assert short_channel_rswitch(1.0, 0.3, vdsat, 1e-4, COX, 1e7) == pytest.approx(rswitch(iv), rel=1e-4)


@pytest.mark.parametrize(
    "beta, vt, vdd, message",
    [
        (1e-3, 1.0 + 1e-9, 1.0, "threshold voltage"),
        (1e-3, 1.0, 1.0, "threshold voltage"),
        (1e-3, -1e-9, 1.0, "threshold voltage"),
        (0.0, 0.3, 1.0, r"beta 0 A/V\^2 is not positive"),
        (-1e-3, 0.3, 1.0, "beta"),
        (1e-3, 0.0, 0.0, "vdd 0 V is not positive"),
        (math.nan, 0.3, 1.0, r"beta nan A/V\^2 is not a finite number"),
        (1e-3, math.nan, 1.0, "threshold voltage nan V"),
        (1e-3, 0.3, math.inf, "vdd inf V"),
        (1e-3, "0.3 V", 1.0, "threshold voltage '0.3 V' is not a number"),
    ],
)
def test_long_channel_bad_input_fails(beta, vt, vdd, message):
    with pytest.raises(RangeError, match=message):
        long_channel_rswitch(beta, vt, vdd)


@pytest.mark.parametrize("vt", [0.0, 1.0 - 1e-9])
def test_long_channel_threshold_just_inside(vt):
    assert 0 < long_channel_rswitch(1e-3, vt, 1.0) < math.inf


@pytest.mark.parametrize(
    "vt, vdsat, width, cox, velocity, message",
    [
        (0.3, 0.5 + 1e-9, 1e-4, COX, 1e7, "no current below it"),
        (0.6, 0.4, 1e-4, COX, 1e7, "not below the overdrive"),
        (0.3, 0.0, 1e-4, COX, 1e7, "saturation voltage 0 V"),
        (0.3, 0.41, 0.0, COX, 1e7, "width 0 is not positive"),
        (0.3, 0.41, 1e-4, math.nan, 1e7, "cox nan"),
        (0.3, 0.41, 1e-4, COX, -1e7, "saturation velocity"),
        (1.0 + 1e-9, 0.41, 1e-4, COX, 1e7, "threshold voltage"),
    ],
)
def test_short_channel_bad_input_fails(vt, vdsat, width, cox, velocity, message):
    with pytest.raises(RangeError, match=message):
        short_channel_rswitch(1.0, vt, vdsat, width, cox, velocity)


def test_short_channel_saturation_at_half_vdd_is_allowed():
    assert short_channel_rswitch(1.0, 0.3, 0.5, 1e-4, COX, 1e7) > 0


@pytest.mark.parametrize("overdrive, critical", [(0.0, 1.04), (0.7, 0.0), (0.7, math.nan), (-0.7, 1.04)])
def test_saturation_voltage_bad_input_fails(overdrive, critical):
    with pytest.raises(RangeError):
        velocity_saturation_voltage(overdrive, critical)


@pytest.mark.parametrize("resistance, capacitance", [(0.0, 20e-15), (586, 0.0), (math.nan, 20e-15), (586, math.inf)])
def test_step_delay_bad_input_fails(resistance, capacitance):
    with pytest.raises(RangeError):
        step_delay(resistance, capacitance)


@pytest.mark.parametrize("resistance, reference, width", [(0.0, 1, 0.1), (586, 0.0, 0.1), (586, 1, -0.1), (586, 1, math.nan)])
def test_width_scaling_bad_input_fails(resistance, reference, width):
    with pytest.raises(RangeError):
        width_scaled_resistance(resistance, reference, width)


# rising and falling ranges (design review R8)

def test_mirrored_curve_gives_equal_resistance():
    beta, vt, vdd = 1e-3, 0.4, 1.2
    pull_down = long_channel(beta, vt, vdd)
    # the pull-up as a function of the output voltage, mirrored about vdd/2
    vout = grid(vdd)
    pull_up_current = pull_down(vdd - vout)
    abs_vds = vdd - vout
    order = np.argsort(abs_vds)
    rising = table(lambda v: np.interp(v, abs_vds[order], pull_up_current[order]), vdd, "rise")
    falling = table(pull_down, vdd, "fall")
    assert rswitch(rising) == pytest.approx(rswitch(falling), rel=1e-12)
    assert rswitch(falling) * beta == pytest.approx(2.8271, rel=1e-4)


def test_pull_up_over_wrong_range_differs():
    beta, vt, vdd = 1e-3, 0.4, 1.2
    rising = table(long_channel(beta, vt, vdd), vdd, "rise")
    wrong = mean_resistance(rising, 0.0, vdd / 2)
    assert wrong * beta == pytest.approx(1.5667, rel=1e-3)
    assert wrong / rswitch(rising) == pytest.approx(0.554, abs=0.002)


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_range_ends_at_half_vdd(edge):
    vdd = 1.2
    base = table(lambda v: v / 2000 + 1e-5, vdd, edge)
    half = round(vdd / 2 / STEP)

    def bumped(index):
        ids = base.ids.copy()
        ids[index] *= 3
        return IV(base.device, base.model, base.cell, base.pin, base.edge, base.polarity,
                  base.corner, vdd, base.vds, ids, base.cdrain)

    assert rswitch(bumped(half - 1)) == rswitch(base)
    assert rswitch(bumped(half + 1)) < rswitch(base)
    assert rswitch(bumped(len(base.vds) - 1)) < rswitch(base)


def test_switching_range_by_edge():
    falling = table(lambda v: v / 1000 + 1e-6, 1.2, "fall")
    rising = table(lambda v: v / 1000 + 1e-6, 1.2, "rise")
    assert switching_range(falling) == pytest.approx((0.6, 1.2))
    assert switching_range(rising) == pytest.approx((0.6, 1.2))
    assert switching_range(falling, 0.3) == pytest.approx((0.36, 1.2))
    assert switching_range(rising, 0.3) == pytest.approx((0.84, 1.2))


@pytest.mark.parametrize("threshold", [0.0, 1.0, -0.1, 50, math.nan])
def test_threshold_outside_range_fails(threshold):
    iv = table(lambda v: v / 1000 + 1e-6)
    with pytest.raises(RangeError):
        switching_range(iv, threshold)


@pytest.mark.parametrize("threshold", [0.001, 0.999])
def test_threshold_just_inside_range(threshold):
    iv = table(lambda v: v / 1000 + 1e-6)
    low, high = switching_range(iv, threshold)
    assert 0 < low < high == 1.2


@pytest.mark.parametrize("low, high", [(-0.005, 0.6), (0.6, 1.205), (0.6, 0.6), (0.7, 0.6)])
def test_range_outside_table_fails(low, high):
    iv = table(lambda v: v / 1000 + 1e-6)
    with pytest.raises(RangeError):
        mean_resistance(iv, low, high)


def test_linear_resistance_is_exact():
    iv = table(lambda v: v / 1234.0, 0.9, "fall")
    assert rswitch(iv) == pytest.approx(1234.0, rel=1e-12)


# table checks

def test_swapped_edge_and_polarity_fail():
    vds = grid(1.2)
    with pytest.raises(DeviceError, match="polarity"):
        IV("X1", "m", "c", "Z", "rise", "n", "k", 1.2, vds, vds + 1e-6, vds + 1e-15)
    with pytest.raises(DeviceError, match="polarity"):
        IV("X1", "m", "c", "Z", "fall", "p", "k", 1.2, vds, vds + 1e-6, vds + 1e-15)


@pytest.mark.parametrize("change", ["zero current", "negative capacitance", "short grid", "uneven grid", "nan"])
def test_bad_table_fails(change):
    vds = grid(1.2)
    ids = vds / 1000
    cd = np.full_like(vds, 1e-15)
    if change == "zero current":
        ids[100] = 0.0
    elif change == "negative capacitance":
        cd[5] = -1e-16
    elif change == "short grid":
        vds, ids, cd = vds[:-1], ids[:-1], cd[:-1]
    elif change == "uneven grid":
        vds = vds.copy()
        vds[50] += 0.001
    else:
        ids[10] = math.nan
    with pytest.raises(DeviceError):
        IV("X1", "sg13_lv_nmos", "c", "Z", "fall", "n", "k", 1.2, vds, ids, cd)


def test_zero_current_at_zero_vds_is_allowed():
    iv = table(lambda v: v / 1000, 1.2)
    assert iv.ids[0] == 0.0


# table files

def test_load_case():
    iv = load_iv(CASES / "linear.iv")
    assert (iv.device, iv.polarity, iv.edge, iv.vdd) == ("XN1", "n", "fall", 0.1)
    assert len(iv.vds) == 21
    assert rswitch(iv) == pytest.approx(1000.0, rel=1e-12)


def test_write_and_load_agree(tmp_path):
    iv = table(long_channel(1e-3, 0.4, 1.2), 1.2, "rise", cdrain=lambda v: 2e-15 - 5e-16 * v)
    path = write_iv(iv, tmp_path / "a" / "cell.Z.rise.iv")
    again = load_iv(path)
    for key in ("device", "model", "cell", "pin", "edge", "polarity", "corner", "vdd"):
        assert getattr(again, key) == getattr(iv, key)
    np.testing.assert_allclose(again.ids, iv.ids, rtol=1e-9)
    np.testing.assert_allclose(again.cdrain, iv.cdrain, rtol=1e-9)
    assert list(tmp_path.glob("a/*")) == [path]


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.iv", "no I-V table"),
        ("truncated.iv", "2 fields"),
        ("truncated_rows.iv", "15 data rows, the header says 21"),
        ("garbled.iv", "could not convert"),
        ("no_points.iv", "header lacks points"),
    ],
)
def test_bad_file_fails(name, message):
    with pytest.raises(DeviceError, match=message):
        load_iv(CASES / name)


def test_extra_rows_fail(tmp_path):
    text = (CASES / "linear.iv").read_text() + "0.105 1.05e-04 1.1e-15\n"
    path = tmp_path / "extra.iv"
    path.write_text(text)
    with pytest.raises(DeviceError, match="22 data rows"):
        load_iv(path)
