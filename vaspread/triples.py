from .stats import early_late

THREE_STATE = ("three_state_enable", "three_state_disable")
EDGE_OF = {"cell_rise": "rise", "cell_fall": "fall", "rise_transition": "rise", "fall_transition": "fall"}


class TripleError(Exception):
    pass


def index_of(axis, value, where):
    for index, point in enumerate(axis):
        if abs(point - value) <= 1e-9 * max(abs(value), 1e-12):
            return index
    raise TripleError(f"{where}: {value:g} is not a point of the axis {axis}")


def is_three_state(arc):
    return arc.get("timing_type", "combinational") in THREE_STATE


def edge_states(arc, quantity):
    """The states behind one table: all of them for a combinational arc, the one state of the table's edge
    for a three-state arc, whose states each hold a single edge."""
    where = f"{arc['related_pin']} to {arc['output']} {arc.get('timing_type', 'combinational')} {quantity}"
    states = arc["states"]
    if not states:
        raise TripleError(f"{where}: no states")
    if not is_three_state(arc):
        return states
    edge = EDGE_OF[quantity]
    found = [state for state in states if edge in state.get("edges", ())]
    if len(found) != 1:
        held = {state.get("label", state.get("when")): state.get("edges") for state in states}
        raise TripleError(f"{where}: {len(found)} states of edge {edge}, one is needed (states and edges {held})")
    # Liberty's three-state rise is z to 1 and 0 to z, its fall z to 0 and 1 to z
    level = int((edge == "rise") == (arc["timing_type"] == "three_state_enable"))
    if found[0].get("level") != level:
        raise TripleError(f"{where}: the state of edge {edge} drives level {found[0].get('level')}, not {level}")
    return found


def triple(arc, quantity, slew, load):
    """min:typ:max of one delay table of a reduced arc, in ns, at a point of both its nominal and LVF axes.

    min is the early state's sample mean less three of its sigma, typ the default group's nominal
    (the largest over the states), max the late state's mean plus three of its sigma; early and late
    are the states of the smallest and largest sample mean, as the Liberty writer picks them. A
    three-state arc has one state per edge, which is both early and late.
    """
    where = f"{arc['related_pin']} to {arc['output']} {quantity}"
    states = edge_states(arc, quantity)
    i, j = index_of(arc["sigma_index_1"], slew, where), index_of(arc["sigma_index_2"], load, where)
    k, m = index_of(arc["index_1"], slew, where), index_of(arc["index_2"], load, where)
    early, late = early_late([state["mean"][quantity][i][j] for state in states])
    low = states[early]["mean"][quantity][i][j] - 3 * states[early]["sigma"][quantity][i][j]
    typical = max(state["nominal"][quantity][k][m] for state in states)
    high = states[late]["mean"][quantity][i][j] + 3 * states[late]["sigma"][quantity][i][j]
    return {"min": low, "typ": typical, "max": high,
            "early": states[early]["label"], "late": states[late]["label"]}
