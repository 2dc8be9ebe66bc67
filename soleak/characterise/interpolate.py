"""Bilinear interpolation on a Liberty table, as OpenSTA reads one inside its grid."""

import numpy as np

from soleak import SoleakError


class InterpolationError(SoleakError):
    pass


def _interval(index, x):
    index = np.asarray(index, dtype=float)
    if index.ndim != 1 or len(index) < 2 or np.any(np.diff(index) <= 0):
        raise InterpolationError("an index must hold two or more increasing values")
    if not index[0] <= x <= index[-1]:
        raise InterpolationError(f"{x:g} lies outside the index {index[0]:g} to {index[-1]:g}")
    k = min(int(np.searchsorted(index, x, side="right")) - 1, len(index) - 2)
    return k, (x - index[k]) / (index[k + 1] - index[k])


def bilinear(index_1, index_2, values, x, y):
    """VALUES[i][j] at index_1[i], index_2[j], interpolated at (X, Y) inside the grid."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise InterpolationError(f"values of shape {values.shape} do not fit the indices")
    i, u = _interval(index_1, x)
    j, v = _interval(index_2, y)
    return float(
        (1 - u) * (1 - v) * values[i, j]
        + u * (1 - v) * values[i + 1, j]
        + (1 - u) * v * values[i, j + 1]
        + u * v * values[i + 1, j + 1]
    )
