from .stats import early_late


class TripleError(Exception):
    pass


def index_of(axis, value, where):
    for index, point in enumerate(axis):
        if abs(point - value) <= 1e-9 * max(abs(value), 1e-12):
            return index
    raise TripleError(f"{where}: {value:g} is not a point of the axis {axis}")


def triple(arc, quantity, slew, load):
    """min:typ:max of one delay table of a reduced arc, in ns, at a point of both its nominal and LVF axes.

    min is the early state's sample mean less three of its sigma, typ the default group's nominal
    (the largest over the states), max the late state's mean plus three of its sigma; early and late
    are the states of the smallest and largest sample mean, as the Liberty writer picks them.
    """
    where = f"{arc['related_pin']} to {arc['output']} {quantity}"
    states = arc["states"]
    if not states:
        raise TripleError(f"{where}: no states")
    i, j = index_of(arc["sigma_index_1"], slew, where), index_of(arc["sigma_index_2"], load, where)
    k, m = index_of(arc["index_1"], slew, where), index_of(arc["index_2"], load, where)
    early, late = early_late([state["mean"][quantity][i][j] for state in states])
    low = states[early]["mean"][quantity][i][j] - 3 * states[early]["sigma"][quantity][i][j]
    typical = max(state["nominal"][quantity][k][m] for state in states)
    high = states[late]["mean"][quantity][i][j] + 3 * states[late]["sigma"][quantity][i][j]
    return {"min": low, "typ": typical, "max": high,
            "early": states[early]["label"], "late": states[late]["label"]}
