"""Switching resistance of an output device from its I-V table.

R_switch is the voltage-weighted mean of the DC resistance |Vds|/|Ids| over
the switching range of the output voltage (Switching Resistance lecture, slide
time 00:15). A falling output runs from Vdd to Vdd/2, where the pull-down's
|Vds| equals the output. A rising output runs from 0 to Vdd/2, where the
pull-up's |Vds| is Vdd minus the output and so runs from Vdd down to Vdd/2.
Both ranges therefore cover |Vds| from Vdd/2 to Vdd. Integrating the pull-up
over |Vds| from 0 to Vdd/2 would weigh its linear region only and give about
half the resistance.

The closed forms below are the lecture's hand calculations for a square-law
and a velocity-saturated device at Vgs = Vdd, with R C ln 2 and the scaling
with width. They recompute the lecture's figures and check the tabulated path.
"""

import math

import numpy as np

from soleak import SoleakError

SWITCHING_THRESHOLD = 0.5


class RangeError(SoleakError):
    pass


def check_threshold(threshold):
    threshold = float(threshold)
    if not math.isfinite(threshold) or not 0 < threshold < 1:
        raise RangeError(f"threshold {threshold:g} is not a fraction of vdd between 0 and 1")
    return threshold


def switching_range(iv, threshold=SWITCHING_THRESHOLD):
    """The |Vds| interval (low, high) that the device crosses while its output
    moves from the starting rail to THRESHOLD times vdd."""
    threshold = check_threshold(threshold)
    if iv.edge == "fall":
        return threshold * iv.vdd, iv.vdd
    return (1 - threshold) * iv.vdd, iv.vdd


def section(iv, low, high):
    """|Vds|, |Ids| and drain capacitance from LOW to HIGH: the table's points
    inside and both ends, interpolated linearly where they fall between points."""
    if not 0 <= low < high <= iv.vdd:
        raise RangeError(
            f"{iv.device}: range {low:g} to {high:g} V is not inside the table's 0 to {iv.vdd:g} V"
        )
    inside = (iv.vds > low) & (iv.vds < high)
    vds = np.concatenate(([low], iv.vds[inside], [high]))
    ids = np.interp(vds, iv.vds, iv.ids)
    cdrain = np.interp(vds, iv.vds, iv.cdrain)
    return vds, ids, cdrain


def trapezoid(values, vds):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(vds)) / 2)


def mean_resistance(iv, low, high):
    """Voltage-weighted mean of |Vds|/|Ids| from LOW to HIGH, trapezoidal rule on the sweep.

    At |Vds| = 0 the ratio is taken as its limit, the slope resistance of the
    first interval.
    """
    vds, ids, _ = section(iv, low, high)
    resistance = np.empty_like(vds)
    zero = vds == 0
    if zero[0]:
        slope = (ids[1] - ids[0]) / (vds[1] - vds[0])
        if slope <= 0:
            raise RangeError(f"{iv.device}: |Ids| does not rise from |Vds| = 0")
        resistance[0] = 1 / slope
    conducting = ~zero
    if np.any(ids[conducting] <= 0):
        k = int(np.flatnonzero(conducting & (ids <= 0))[0])
        raise RangeError(f"{iv.device}: |Ids| is {ids[k]:g} A at |Vds| = {vds[k]:g} V")
    resistance[conducting] = vds[conducting] / ids[conducting]
    return trapezoid(resistance, vds) / (high - low)


def rswitch(iv):
    """R_switch in ohms over the output range of IV's edge: Vdd to Vdd/2 falling, 0 to Vdd/2 rising."""
    return mean_resistance(iv, *switching_range(iv, SWITCHING_THRESHOLD))


def finite(name, value, unit=""):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise RangeError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise RangeError(f"{name} {value:g}{unit} is not a finite number")
    return value


def positive(name, value, unit=""):
    value = finite(name, value, unit)
    if value <= 0:
        raise RangeError(f"{name} {value:g}{unit} is not positive")
    return value


def overdrive_voltage(vt, vdd):
    """Vdd - vt in volts, for a threshold from 0 up to but not including vdd."""
    vdd = positive("vdd", vdd, " V")
    vt = finite("threshold voltage", vt, " V")
    if not 0 <= vt < vdd:
        raise RangeError(
            f"threshold voltage {vt:g} V is not at least 0 V and below vdd {vdd:g} V"
        )
    return vdd - vt


def long_channel_rswitch(beta, vt, vdd):
    """R_switch in ohms of a square-law device at Vgs = VDD, in closed form.

    The mean of Vds/Ids over Vds from VDD/2 to VDD (Switching Resistance
    lecture, slide times 05:41 and 07:44), with Ids = BETA (Vdd - VT - Vds/2) Vds
    below Vds = Vdd - VT and BETA/2 (Vdd - VT)^2 above it. The saturation part
    runs from the larger of VDD/2 and Vdd - VT to VDD, and the linear part, when
    VDD/2 lies below Vdd - VT, from VDD/2 to Vdd - VT. BETA is in A/V^2. At VDD
    1 V and VT 0.3 V the result is 3.08689/BETA, printed as 3.0868/beta in the
    lecture (slide time 07:56).
    """
    beta = positive("beta", beta, " A/V^2")
    overdrive = overdrive_voltage(vt, vdd)
    half = vdd / 2
    integral = 0.0
    if half < overdrive:
        # integral of 1/(beta (overdrive - v/2)) from vdd/2 to overdrive
        integral += 2 / beta * math.log((overdrive - half / 2) / (overdrive / 2))
        start = overdrive
    else:
        start = half
    integral += (vdd**2 - start**2) / (beta * overdrive**2)
    return integral / half


def velocity_saturation_voltage(overdrive, critical_voltage):
    """Vdsat = Vc (Vgs - Vt) / (Vc + Vgs - Vt) in volts, OVERDRIVE being Vgs - Vt
    and CRITICAL_VOLTAGE Vc (Switching Resistance lecture, slide time 10:44)."""
    overdrive = positive("overdrive", overdrive, " V")
    critical_voltage = positive("critical voltage", critical_voltage, " V")
    return critical_voltage * overdrive / (critical_voltage + overdrive)


def short_channel_rswitch(vdd, vt, saturation_voltage, width, cox, saturation_velocity):
    """R_switch in ohms of a velocity-saturated device at Vgs = VDD, in closed form.

    Above Vdsat, SATURATION_VOLTAGE, the current is W Cox vsat (Vdd - VT - Vdsat),
    constant in Vds (Switching Resistance lecture, slide time 12:08), so the
    mean of Vds/Ids from VDD/2 to VDD is (3/4) VDD / Ids. WIDTH, COX and
    SATURATION_VELOCITY must give amperes per volt, as cm, F/cm^2 and cm/s do.

    The lecture gives no short-channel current below Vdsat, so a Vdsat above
    VDD/2 is refused rather than filled in with the current of another model.
    """
    overdrive = overdrive_voltage(vt, vdd)
    saturation_voltage = positive("saturation voltage", saturation_voltage, " V")
    width = positive("width", width)
    cox = positive("cox", cox)
    saturation_velocity = positive("saturation velocity", saturation_velocity)
    if saturation_voltage >= overdrive:
        raise RangeError(f"saturation voltage {saturation_voltage:g} V is not below the overdrive {overdrive:g} V")
    if saturation_voltage > vdd / 2:
        raise RangeError(
            f"saturation voltage {saturation_voltage:g} V lies above vdd/2 {vdd / 2:g} V, "
            "and the short-channel model gives no current below it"
        )
    current = width * cox * saturation_velocity * (overdrive - saturation_voltage)
    return 0.75 * vdd / current


def step_delay(resistance, capacitance):
    """R C ln 2, the time in seconds for an RC driven by a step to reach half
    its swing (Switching Resistance lecture, slide times 07:56 and 13:01)."""
    resistance = positive("resistance", resistance, " ohm")
    capacitance = positive("capacitance", capacitance, " F")
    return resistance * capacitance * math.log(2)


def width_scaled_resistance(resistance, reference_width, width):
    """R_switch at WIDTH from RESISTANCE at REFERENCE_WIDTH, the current and so
    the conductance being proportional to width (Switching Resistance lecture,
    slide time 15:06). Both widths in the same unit."""
    resistance = positive("resistance", resistance, " ohm")
    reference_width = positive("reference width", reference_width)
    width = positive("width", width)
    return resistance * reference_width / width
