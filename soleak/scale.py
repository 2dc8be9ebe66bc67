"""Anchor tables rescaled to a target corner: measured light columns plus the scaled load increment."""

import numpy as np

from soleak import SoleakError
from soleak.liberty.model import round5

LIGHT_COLUMNS = 2
RATIO_EDGE = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}


class ScaleError(SoleakError):
    pass


def middle_position(index_2):
    """The position of the table's middle load, where the solver ratio is taken."""
    return len(index_2) // 2


def middle_load(index_2):
    return index_2[middle_position(index_2)]


def two_part(anchor, light, ratio):
    """ANCHOR is the anchor table (slews by loads); LIGHT holds the target's measured two
    lightest columns. Each heavier load takes the target's second column plus RATIO times the
    anchor's increment over its own second column."""
    anchor = np.asarray(anchor, dtype=float)
    light = np.asarray(light, dtype=float)
    if anchor.ndim != 2 or anchor.shape[1] <= LIGHT_COLUMNS:
        raise ScaleError(f"a table of shape {anchor.shape} has no column beyond the light ones")
    if light.shape != (anchor.shape[0], LIGHT_COLUMNS):
        raise ScaleError(f"light columns of shape {light.shape} do not fit a table of shape {anchor.shape}")
    if not np.isfinite(ratio) or ratio <= 0:
        raise ScaleError(f"ratio {ratio} is not a positive number")
    last = LIGHT_COLUMNS - 1
    scaled = np.empty_like(anchor)
    scaled[:, :LIGHT_COLUMNS] = light
    scaled[:, LIGHT_COLUMNS:] = light[:, last:last + 1] + ratio * (anchor[:, LIGHT_COLUMNS:] - anchor[:, last:last + 1])
    return np.vectorize(round5)(scaled)


def single_ratio(anchor, ratio):
    """The whole anchor table times one ratio, reported beside the written table."""
    if not np.isfinite(ratio) or ratio <= 0:
        raise ScaleError(f"ratio {ratio} is not a positive number")
    return np.vectorize(round5)(np.asarray(anchor, dtype=float) * ratio)


def solver_ratio(t50_target, t50_anchor):
    """The delay ratio of a table's output device, target over anchor."""
    if not (t50_target > 0 and t50_anchor > 0):
        raise ScaleError(f"t50 values {t50_target}, {t50_anchor} must be positive")
    return t50_target / t50_anchor


def table_ratio(kind, target, anchor, load, header):
    """The ratio of table KIND from the I-V tables of its output device at TARGET and ANCHOR
    at LOAD (F): t50 for delay tables, and the time between the slew thresholds for
    transition tables, whose output device scales differently (design review H7). Returns the
    ratio and the solver's figures."""
    from soleak.devices import solver

    rise = RATIO_EDGE[kind] == "rise"
    threshold = header.output_threshold(rise)
    lower, upper = header.slew_thresholds(rise)
    figures = {"device": target.device, "load": load}
    for name, iv in (("anchor", anchor), ("target", target)):
        figures[f"t50_{name}"] = solver.t50(iv, load, threshold)
        figures[f"transition_{name}"] = solver.transition(iv, load, lower, upper)
        figures[f"rc_ln2_{name}"] = solver.rc_ln2(iv, load)
    if kind.startswith("cell_"):
        ratio = solver_ratio(figures["t50_target"], figures["t50_anchor"])
    else:
        ratio = solver_ratio(figures["transition_target"], figures["transition_anchor"])
    return ratio, figures


def ratio_loads(arcs):
    """Every (pin, edge, load in F) at which a ratio of ARCS (scale step entries) is taken."""
    return sorted({(arc["pin"], RATIO_EDGE[kind], figures["load"])
                   for arc in arcs for kind, figures in arc["devices"].items()})
