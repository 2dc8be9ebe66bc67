import math

import numpy as np
import pytest

from soleak.scale import LIGHT_COLUMNS, RATIO_EDGE, ScaleError, middle_load, single_ratio, solver_ratio, two_part
from soleak.spice.netlist import cut

# two slews by four loads, every entry different
ANCHOR = [
    [10.0, 13.0, 19.0, 31.0],
    [20.0, 24.0, 32.0, 47.0],
]
LIGHT = [
    [5.0, 7.0],
    [11.0, 14.0],
]
RATIO = 1.5


def test_two_part_by_hand():
    # heavier loads: the target's second column plus 1.5 times the anchor's increment over its second column
    # row 0: 7 + 1.5 * (19 - 13) = 16, 7 + 1.5 * (31 - 13) = 34
    # row 1: 14 + 1.5 * (32 - 24) = 26, 14 + 1.5 * (47 - 24) = 48.5
    expected = [
        [5.0, 7.0, 16.0, 34.0],
        [11.0, 14.0, 26.0, 48.5],
    ]
    assert two_part(ANCHOR, LIGHT, RATIO).tolist() == expected


def test_two_part_keeps_the_light_columns():
    scaled = two_part(ANCHOR, LIGHT, RATIO)
    assert LIGHT_COLUMNS == 2
    assert scaled[:, :2].tolist() == LIGHT


def test_two_part_rounds_to_five_digits():
    scaled = two_part(ANCHOR, LIGHT, 1 / 3)
    # 7 + (19 - 13) / 3 = 9 and 7 + 18 / 3 = 13, 14 + 8 / 3 = 16.667, 14 + 23 / 3 = 21.667
    assert scaled.tolist() == [[5.0, 7.0, 9.0, 13.0], [11.0, 14.0, 16.667, 21.667]]


def test_single_ratio_by_hand():
    expected = [
        [15.0, 19.5, 28.5, 46.5],
        [30.0, 36.0, 48.0, 70.5],
    ]
    assert single_ratio(ANCHOR, RATIO).tolist() == expected


def test_solver_ratio_is_target_over_anchor():
    assert solver_ratio(300e-12, 200e-12) == pytest.approx(1.5, rel=1e-15)
    assert solver_ratio(200e-12, 300e-12) == pytest.approx(2 / 3, rel=1e-15)


@pytest.mark.parametrize("target, anchor", [(0.0, 1e-10), (1e-10, 0.0), (-1e-10, 1e-10), (math.nan, 1e-10)])
def test_solver_ratio_of_non_positive_t50_fails(target, anchor):
    with pytest.raises(ScaleError, match="must be positive"):
        solver_ratio(target, anchor)


@pytest.mark.parametrize("ratio", [0.0, -1.5, math.nan, math.inf])
def test_non_positive_ratio_fails(ratio):
    with pytest.raises(ScaleError, match="not a positive number"):
        two_part(ANCHOR, LIGHT, ratio)
    with pytest.raises(ScaleError, match="not a positive number"):
        single_ratio(ANCHOR, ratio)


@pytest.mark.parametrize("light", [
    np.array(LIGHT).T[:, :1],
    [[5.0, 7.0, 9.0], [11.0, 14.0, 16.0]],
    [[5.0, 7.0]],
    [5.0, 7.0],
])
def test_light_columns_of_the_wrong_shape_fail(light):
    with pytest.raises(ScaleError, match="do not fit"):
        two_part(ANCHOR, light, RATIO)


def test_table_without_heavy_columns_fails():
    with pytest.raises(ScaleError, match="no column beyond"):
        two_part(np.array(ANCHOR)[:, :2], LIGHT, RATIO)


def test_middle_load():
    assert middle_load([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]) == 4.0


def test_ratio_edges():
    assert RATIO_EDGE == {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}


@pytest.mark.parametrize("pin", ["Q", "Q_N"])
def test_rising_tables_take_the_pull_up(pin):
    cell = cut("sg13g2_dfrbp_2")
    for kind, edge in RATIO_EDGE.items():
        device = cell.output_device(pin, edge)
        if kind in ("cell_rise", "rise_transition"):
            assert (device.polarity, device.source) == ("p", "VDD")
        else:
            assert (device.polarity, device.source) == ("n", "VSS")
