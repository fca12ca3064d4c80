import numpy as np
import pytest

from vaspread import stats
from vaspread.stats import StatisticsError


# ORDERING

def test_ordering_fails_when_the_late_state_is_far_slower():
    figure = stats.ordering(177.0, 2.3, 279.0, 3.0)
    assert figure["Df"] == pytest.approx(170.1)
    assert figure["Ds"] == pytest.approx(288.0)
    assert figure["DD"] == pytest.approx(102.0)
    assert figure["limit"] == pytest.approx(15.9)
    assert not figure["holds"]


def test_ordering_holds_when_the_states_are_close():
    figure = stats.ordering(177.0, 2.3, 192.0, 3.0)
    assert figure["DD"] == pytest.approx(15.0)
    assert figure["Df"] + figure["DD"] == pytest.approx(185.1)
    assert figure["Ds"] - figure["DD"] == pytest.approx(186.0)
    assert figure["holds"]


def test_ordering_exactly_at_the_limit_holds_and_just_past_fails():
    at = stats.ordering(100.0, 2.0, 115.0, 3.0)
    assert at["DD"] == at["limit"] == 15.0
    assert at["holds"]
    assert not stats.ordering(100.0, 2.0, 115.001, 3.0)["holds"]


# EARLY AND LATE STATE

@pytest.mark.parametrize("means, expected", [
    ([1.0, 2.0], (0, 1)),
    ([2.0, 1.0], (1, 0)),
    ([3.0, 1.0, 2.0], (1, 0)),
    ([2.0, 3.0, 1.0], (2, 1)),
])
def test_early_late_with_unequal_means(means, expected):
    assert stats.early_late(means) == expected


def test_early_late_tie_goes_to_the_lower_index():
    assert stats.early_late([1.0, 1.0]) == (0, 0)
    assert stats.early_late([3.0, 1.0, 1.0, 3.0]) == (1, 0)


def test_early_late_without_states_fails():
    with pytest.raises(StatisticsError, match="no states"):
        stats.early_late([])


def test_arc_ordering_picks_states_per_point():
    means = {"0": {"cell_rise": [[10.0, 20.0]], "cell_fall": [[5.0, 5.0]]},
             "1": {"cell_rise": [[12.0, 15.0]], "cell_fall": [[5.0, 30.0]]}}
    sigmas = {"0": {"cell_rise": [[1.0, 1.0]], "cell_fall": [[1.0, 1.0]]},
              "1": {"cell_rise": [[2.0, 2.0]], "cell_fall": [[1.0, 1.0]]}}
    table = stats.arc_ordering(["0", "1"], means, sigmas)
    assert (table["rise"][0][0]["early"], table["rise"][0][0]["late"]) == ("0", "1")
    assert (table["rise"][0][1]["early"], table["rise"][0][1]["late"]) == ("1", "0")
    assert (table["fall"][0][0]["early"], table["fall"][0][0]["late"]) == ("0", "0")
    assert table["fall"][0][1]["DD"] == 25.0 and not table["fall"][0][1]["holds"]
    assert stats.classify(table) == "state-dominated"


# MOMENTS

def test_moments_of_one_sample_fail():
    with pytest.raises(StatisticsError, match="1 samples, at least two"):
        stats.moments([1.0], "case point")


def test_moments_with_a_non_finite_sample_fail():
    with pytest.raises(StatisticsError, match="not finite"):
        stats.moments([1.0, float("nan"), 2.0], "case point")


def test_moments_use_the_sample_sigma():
    mean, sigma = stats.moments([1.0, 2.0, 3.0], "case point")
    assert (mean, sigma) == (2.0, 1.0)


# CHANCE OF A MISS

@pytest.mark.parametrize("samples_a, samples_b, share", [(100, 200, 0.10), (100, 100, 0.15)])
def test_chance_miss_probability_against_a_simulation(samples_a, samples_b, share):
    rng = np.random.default_rng(20240611)
    trials = 20000
    sigma_a = rng.standard_normal((trials, samples_a)).std(axis=1, ddof=1)
    sigma_b = rng.standard_normal((trials, samples_b)).std(axis=1, ddof=1)
    simulated = float(np.mean(np.abs(sigma_a - sigma_b) > share * sigma_b))
    assert stats.chance_miss_probability(samples_a, samples_b, share) == pytest.approx(simulated, rel=0.1)


def test_an_arc_holding_the_ordering_everywhere_is_tracking():
    means = {"0": {"cell_rise": [[0.177]], "cell_fall": [[0.100]]},
             "1": {"cell_rise": [[0.192]], "cell_fall": [[0.101]]}}
    sigmas = {"0": {"cell_rise": [[0.0023]], "cell_fall": [[0.002]]},
              "1": {"cell_rise": [[0.0030]], "cell_fall": [[0.002]]}}
    assert stats.classify(stats.arc_ordering(["0", "1"], means, sigmas)) == "tracking"
    means["1"]["cell_rise"] = [[0.279]]
    assert stats.classify(stats.arc_ordering(["0", "1"], means, sigmas)) == "state-dominated"


def test_chance_miss_at_the_gate_share_agrees_with_a_simulation():
    rng = np.random.default_rng(25)
    first = rng.standard_normal((20000, 100)).std(axis=1, ddof=1)
    second = rng.standard_normal((20000, 200)).std(axis=1, ddof=1)
    simulated = np.mean(np.abs(first - second) > 0.25 * second)
    assert stats.chance_miss_probability(100, 200, 0.25) == pytest.approx(simulated, rel=0.25)
