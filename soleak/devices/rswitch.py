"""Switching resistance of an output device from its I-V table.

R_switch is the voltage-weighted mean of the DC resistance |Vds|/|Ids| over
the switching range of the output voltage (Switching Resistance lecture, slide
time 00:15). A falling output runs from Vdd to Vdd/2, where the pull-down's
|Vds| equals the output. A rising output runs from 0 to Vdd/2, where the
pull-up's |Vds| is Vdd minus the output and so runs from Vdd down to Vdd/2.
Both ranges therefore cover |Vds| from Vdd/2 to Vdd. Integrating the pull-up
over |Vds| from 0 to Vdd/2 would weigh its linear region only and give about
half the resistance.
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
