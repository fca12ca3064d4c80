import math

import pytest

from vaspread import grid


def test_geometric_axis_end_points_and_ratio():
    axis = grid.geometric(0.0186, 2.5074, 5)
    assert len(axis) == 5
    assert axis[0] == 0.0186 and axis[-1] == 2.5074
    ratio = (2.5074 / 0.0186) ** 0.25
    for low, high in zip(axis, axis[1:]):
        assert high / low == pytest.approx(ratio, rel=1e-5)


@pytest.mark.parametrize("first, last, count", [(0, 1, 3), (2, 1, 3), (1, 1, 3), (0.1, 1, 1)])
def test_geometric_axis_rejects_bad_input(first, last, count):
    with pytest.raises(ValueError):
        grid.geometric(first, last, count)


def test_geometric_midpoints():
    assert grid.midpoints([1.0, 4.0, 16.0]) == [2.0, 8.0]
    axis = grid.geometric(0.001, 0.3, 5)
    for low, middle, high in zip(axis, grid.midpoints(axis), axis[1:]):
        assert middle == pytest.approx(math.sqrt(low * high), rel=1e-5)
        assert low < middle < high


def test_thirds_include_the_last_interval():
    assert grid.thirds([0.3, 0.6, 1.5]) == pytest.approx([0.4, 0.9])
    assert len(grid.thirds(grid.geometric(0.0186, 2.5074, 5))) == 4


def test_insert_keeps_the_axis_sorted():
    assert grid.insert([1.0, 3.0], 2.0) == [1.0, 2.0, 3.0]
    assert grid.insert([1.0, 3.0], 3.0) == [1.0, 3.0]


@pytest.mark.parametrize("count, index", [(2, 1), (3, 2), (5, 2), (9, 2)])
def test_design_index(count, index):
    assert grid.design_index(count) == index


# UNSEEN INTERVALS

@pytest.mark.parametrize("slew_intervals, load_intervals", [(4, 4), (4, 6), (6, 4), (8, 8)])
def test_unseen_intervals_hold_both_last_intervals_and_the_diagonal(slew_intervals, load_intervals):
    chosen = set(grid.unseen_intervals(slew_intervals, load_intervals))
    last_slew, last_load = slew_intervals - 1, load_intervals - 1
    assert {(last_slew, j) for j in range(load_intervals)} <= chosen
    assert {(i, last_load) for i in range(slew_intervals)} <= chosen
    assert {(0, last_load), (last_slew, 0), (0, 0)} <= chosen
    if slew_intervals >= load_intervals:
        diagonal = {(i, round(i * last_load / last_slew)) for i in range(slew_intervals)}
    else:
        diagonal = {(round(j * last_slew / last_load), j) for j in range(load_intervals)}
    assert diagonal <= chosen
    assert len(chosen) < slew_intervals * load_intervals
    slews = {i for i, _ in chosen}
    loads = {j for _, j in chosen}
    assert slews == set(range(slew_intervals)) and loads == set(range(load_intervals))
    assert all(0 <= i < slew_intervals and 0 <= j < load_intervals for i, j in chosen)
