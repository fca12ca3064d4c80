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
