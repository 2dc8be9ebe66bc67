import math

import numpy as np
import pytest

from soleak.characterise.interpolate import InterpolationError, bilinear

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 50.0, 80.0]
# every entry differs, so a swapped axis or corner gives another number
VALUES = [
    [1.0, 2.0, 4.0, 8.0],
    [3.0, 7.0, 11.0, 17.0],
    [5.0, 13.0, 23.0, 31.0],
]


# hand calculations: u and v are the fractions along each axis
@pytest.mark.parametrize("slew, load, expected", [
    # u 0.5, v 0.2 in the first cell: 0.4 + 1.2 + 0.2 + 0.7
    (1.5, 12.0, 2.5),
    # u 0.25, v 0.2: 0.6 * 7 + 0.2 * 13 + 0.15 * 11 + 0.05 * 23
    (2.5, 26.0, 9.6),
    # last slew interval, first load interval: (3 + 5 + 7 + 13) / 4
    (3.0, 15.0, 7.0),
    # last interval of both axes: (11 + 23 + 17 + 31) / 4
    (3.0, 65.0, 20.5),
    # on the last slew, v 0.2: 0.8 * 13 + 0.2 * 23
    (4.0, 26.0, 15.0),
    # on the first load, u 0.75 into the last slew interval: 0.25 * 3 + 0.75 * 5
    (3.5, 10.0, 4.5),
])
def test_off_the_grid(slew, load, expected):
    assert bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(expected, rel=1e-12, abs=0)


def test_on_the_grid():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, VALUES, slew, load) == VALUES[i][j]


@pytest.mark.parametrize("slew, load", [
    (math.nextafter(1.0, 0.0), 20.0),
    (math.nextafter(4.0, 5.0), 20.0),
    (2.0, math.nextafter(10.0, 0.0)),
    (2.0, math.nextafter(80.0, 90.0)),
])
def test_just_outside_the_grid_fails(slew, load):
    with pytest.raises(InterpolationError, match="outside the index"):
        bilinear(SLEWS, LOADS, VALUES, slew, load)


@pytest.mark.parametrize("values", [
    np.array(VALUES).T,
    np.array(VALUES)[:, :3],
    np.array(VALUES).ravel(),
])
def test_values_of_the_wrong_shape_fail(values):
    with pytest.raises(InterpolationError, match="do not fit the indices"):
        bilinear(SLEWS, LOADS, values, 2.0, 20.0)


@pytest.mark.parametrize("index", [[1.0], [1.0, 1.0, 4.0], [4.0, 2.0, 1.0]])
def test_bad_index_fails(index):
    values = np.ones((len(index), len(LOADS)))
    with pytest.raises(InterpolationError, match="two or more increasing values"):
        bilinear(index, LOADS, values, 1.0, 20.0)
