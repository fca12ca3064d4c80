import math


def geometric(first, last, count):
    if not (0 < first < last) or count < 2:
        raise ValueError(f"geometric axis needs 0 < {first} < {last} and at least two points")
    ratio = (last / first) ** (1.0 / (count - 1))
    values = [first * ratio ** index for index in range(count)]
    values[-1] = last
    return [float(f"{value:.6g}") for value in values]


def midpoints(axis):
    """Midpoints of the intervals of a geometric axis, so that an added point keeps the axis geometric."""
    return [float(f"{math.sqrt(low * high):.6g}") for low, high in zip(axis, axis[1:])]


def thirds(axis):
    """A third of the way into every interval, the last one included."""
    return [float(f"{low + (high - low) / 3:.6g}") for low, high in zip(axis, axis[1:])]


def insert(axis, value):
    if value in axis:
        return list(axis)
    return sorted(list(axis) + [value])


def design_index(count):
    return 2 if count >= 3 else count // 2
