import bisect

import numpy as np


def _interval(index, value):
    """Lower point of the interval that holds value; the end intervals extend outward."""
    if len(index) < 2:
        raise ValueError("an index needs at least two points")
    position = bisect.bisect_right(index, value) - 1
    return min(max(position, 0), len(index) - 2)


def lookup(index_1, index_2, values, x, y):
    """Bilinear inside the grid and linear outside it, as OpenSTA looks up NLDM tables."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise ValueError(f"table shape {values.shape} does not fit its index")
    i = _interval(index_1, x)
    j = _interval(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def lookup_1d(index, values, x):
    if len(values) != len(index):
        raise ValueError("table length does not fit its index")
    i = _interval(index, x)
    u = (x - index[i]) / (index[i + 1] - index[i])
    return float((1 - u) * values[i] + u * values[i + 1])


def geometric(first, last, points):
    if not 0 < first < last:
        raise ValueError(f"geometric index needs 0 < first < last, got {first} and {last}")
    return [float(value) for value in np.geomspace(first, last, points)]


def midpoint(low, high):
    return float(np.sqrt(low * high))
