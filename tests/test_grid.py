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
