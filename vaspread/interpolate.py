import math

import numpy as np


class InterpolationError(Exception):
    pass


def single(value):
    return float(np.float32(value))


def axis_index(axis, value):
    """Lower index of the interval used for value; the end intervals serve values outside the axis."""
    size = len(axis)
    if size <= 1 or value <= axis[0]:
        return 0
    if value >= axis[size - 1]:
        return size - 2
    lower, upper = -1, size
    while upper - lower > 1:
        middle = (upper + lower) >> 1
        if value >= axis[middle]:
            lower = middle
        else:
            upper = middle
    return lower


def check(index_1, index_2, values):
    if not index_1 or not index_2:
        raise InterpolationError("table has an empty axis")
    for name, axis in (("index_1", index_1), ("index_2", index_2)):
        if any(not math.isfinite(value) for value in axis):
            raise InterpolationError(f"{name} holds a non-finite value")
        if any(not high > low for low, high in zip(axis, axis[1:])):
            raise InterpolationError(f"{name} is not increasing")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise InterpolationError(f"table is not {len(index_1)} x {len(index_2)}")


def lookup(index_1, index_2, values, x1, x2):
    # OpenSTA keeps axes, table values and the query in float and interpolates in double, so we
    # round to float too. It holds them in seconds, not ns, so the last float bit may still differ.
    check(index_1, index_2, values)
    axis_1 = [single(value) for value in index_1]
    axis_2 = [single(value) for value in index_2]
    table = [[single(value) for value in row] for row in values]
    x1, x2 = single(x1), single(x2)

    if len(axis_1) == 1 and len(axis_2) == 1:
        return table[0][0]
    if len(axis_1) == 1:
        j = axis_index(axis_2, x2)
        dx2 = (x2 - axis_2[j]) / (axis_2[j + 1] - axis_2[j])
        return single((1 - dx2) * table[0][j] + dx2 * table[0][j + 1])
    if len(axis_2) == 1:
        i = axis_index(axis_1, x1)
        dx1 = (x1 - axis_1[i]) / (axis_1[i + 1] - axis_1[i])
        return single((1 - dx1) * table[i][0] + dx1 * table[i + 1][0])

    i = axis_index(axis_1, x1)
    j = axis_index(axis_2, x2)
    dx1 = (x1 - axis_1[i]) / (axis_1[i + 1] - axis_1[i])
    dx2 = (x2 - axis_2[j]) / (axis_2[j + 1] - axis_2[j])
    return single((1 - dx1) * (1 - dx2) * table[i][j]
                  + dx1 * (1 - dx2) * table[i + 1][j]
                  + dx1 * dx2 * table[i + 1][j + 1]
                  + (1 - dx1) * dx2 * table[i][j + 1])
