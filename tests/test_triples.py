import pytest

from vaspread.triples import TripleError, triple

AXIS = {"index_1": [0.1, 0.2, 0.4], "index_2": [0.001, 0.01, 0.1],
        "sigma_index_1": [0.1, 0.2, 0.4], "sigma_index_2": [0.001, 0.01, 0.1]}


def state(label, mean, sigma, nominal):
    def table(value):
        return [[value] * 3 for _ in range(3)]
    return {"label": label, "mean": {"cell_rise": table(mean)}, "sigma": {"cell_rise": table(sigma)},
            "nominal": {"cell_rise": table(nominal)}}


def arc(*states):
    return {"related_pin": "A", "output": "Y", **AXIS, "states": list(states)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_triple_by_hand_with_the_states_in_either_order(order):
    # Fast state: mean 100 ps, sigma 2 ps; slow state: mean 130 ps, sigma 5 ps; nominals 99 and 128 ps.
    states = [state("fast", 0.100, 0.002, 0.099), state("slow", 0.130, 0.005, 0.128)]
    result = triple(arc(*[states[k] for k in order]), "cell_rise", 0.2, 0.01)
    assert result["min"] == pytest.approx(0.100 - 0.006, abs=1e-12)
    assert result["typ"] == pytest.approx(0.128, abs=1e-12)
    assert result["max"] == pytest.approx(0.130 + 0.015, abs=1e-12)
    assert (result["early"], result["late"]) == ("fast", "slow")


def test_a_single_state_uses_its_own_mean_sigma_and_nominal():
    result = triple(arc(state("1", 0.050, 0.001, 0.049)), "cell_rise", 0.4, 0.1)
    assert (result["min"], result["typ"], result["max"]) == pytest.approx((0.047, 0.049, 0.053), abs=1e-12)


def test_a_point_off_the_axes_fails():
    with pytest.raises(TripleError, match="0.3 is not a point of the axis"):
        triple(arc(state("1", 0.050, 0.001, 0.049)), "cell_rise", 0.3, 0.01)


# THREE-STATE ARCS

def edge_state(label, edge, level, mean, sigma, nominal):
    quantity = f"cell_{edge}"
    found = state(label, mean, sigma, nominal)
    return {**found, "edges": [edge], "level": level, **{key: {quantity: found[key]["cell_rise"]}
                                                          for key in ("mean", "sigma", "nominal")}}


def three_state(kind, *states):
    return {**arc(*states), "timing_type": kind}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_three_state_edge_takes_its_own_state_in_either_order(order):
    # Disable: 0 to z (rise) mean 150 ps, sigma 4 ps, nominal 148 ps; 1 to z (fall) mean 120, sigma 2, nominal 121.
    # The rise state is the slower one, so an early and late pick over both states would mix them.
    states = [edge_state("0", "rise", 0, 0.150, 0.004, 0.148), edge_state("1", "fall", 1, 0.120, 0.002, 0.121)]
    disable = three_state("three_state_disable", *[states[k] for k in order])
    rise, fall = triple(disable, "cell_rise", 0.2, 0.01), triple(disable, "cell_fall", 0.2, 0.01)
    assert (rise["min"], rise["typ"], rise["max"]) == pytest.approx((0.138, 0.148, 0.162), abs=1e-12)
    assert (fall["min"], fall["typ"], fall["max"]) == pytest.approx((0.114, 0.121, 0.126), abs=1e-12)
    assert (rise["early"], rise["late"], fall["early"], fall["late"]) == ("0", "0", "1", "1")


def test_a_three_state_arc_without_a_state_of_an_edge_fails():
    enable = three_state("three_state_enable", edge_state("1", "rise", 1, 0.1, 0.002, 0.1))
    assert triple(enable, "cell_rise", 0.2, 0.01)["typ"] == pytest.approx(0.1)
    with pytest.raises(TripleError, match="A to Y three_state_enable cell_fall: 0 states of edge fall"):
        triple(enable, "cell_fall", 0.2, 0.01)


def test_a_three_state_state_at_the_wrong_level_fails():
    # An enable state of edge rise drives 1; level 0 with edge rise is garbled
    enable = three_state("three_state_enable", edge_state("0", "rise", 0, 0.1, 0.002, 0.1),
                         edge_state("1", "fall", 1, 0.1, 0.002, 0.1))
    with pytest.raises(TripleError, match="the state of edge rise drives level 0, not 1"):
        triple(enable, "cell_rise", 0.2, 0.01)


def test_a_combinational_arc_ignores_edges():
    # Without timing_type the early and late pick over all states stands
    result = triple(arc(state("fast", 0.100, 0.002, 0.099), {**state("slow", 0.130, 0.005, 0.128), "edges": ["fall"]}),
                    "cell_rise", 0.2, 0.01)
    assert (result["early"], result["late"]) == ("fast", "slow")
