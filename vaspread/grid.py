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


# UNSEEN POINTS

SAMPLE_INTERVALS = [(3, 3), (1, 1), (3, 1), (1, 3), (2, 2), (0, 0), (2, 0), (0, 2), (3, 0), (0, 3)]


def unseen_intervals(slew_intervals, load_intervals):
    """Intervals whose thirds get a direct nominal run: the diagonal, both last intervals and the far corners."""
    last_slew, last_load = slew_intervals - 1, load_intervals - 1
    chosen = {(round(k * last_slew / max(last_load, 1)), k) for k in range(load_intervals)}
    chosen |= {(i, round(i * last_load / max(last_slew, 1))) for i in range(slew_intervals)}
    chosen |= {(last_slew, 0), (0, last_load), (last_slew, last_load)}
    chosen |= {(last_slew, j) for j in range(load_intervals)} | {(i, last_load) for i in range(slew_intervals)}
    return sorted(chosen)


def sample_unseen_point(index, slews, loads):
    """The off-grid point of the Monte Carlo run of one state: a third into a fixed interval of the LVF axes."""
    i, j = SAMPLE_INTERVALS[index % len(SAMPLE_INTERVALS)]
    return thirds(slews)[i], thirds(loads)[j]
