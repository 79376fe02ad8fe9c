"""Hull margin of a point among the source states."""

import itertools
import math

import pytest

from extractor import hull

SQUARE = [0j, 2 + 0j, 2 + 2j, 2j]


def test_centre_of_square():
    assert hull.margin(SQUARE, 1 + 1j) == pytest.approx(1.0)


def test_nearest_edge_in_every_order():
    # 0.2 from the left edge, 0.7 from the bottom: the nearest edge wins whatever the order of the points
    for order in itertools.permutations(SQUARE + [1 + 1j]):
        assert hull.margin(list(order), 0.2 + 0.7j) == pytest.approx(0.2)
    for order in itertools.permutations(SQUARE):
        assert hull.margin(list(order), 1.7 + 0.4j) == pytest.approx(0.3)


def test_outside_is_negative():
    assert hull.margin(SQUARE, 3 + 1j) == pytest.approx(-1.0)
    assert hull.margin(SQUARE, 1 - 0.5j) == pytest.approx(-0.5)


def test_scales_with_the_states():
    triangle = [0j, 4 + 0j, 2 + 3j]
    small = hull.margin(triangle, 2 + 1j)
    assert hull.margin([2 * p for p in triangle], 4 + 2j) == pytest.approx(2 * small)
    # 1 from the base, 4/sqrt(13) from the sides
    assert small == pytest.approx(1.0)
    assert hull.margin(triangle, 2 + 2j) == pytest.approx(2 / math.sqrt(13))


@pytest.mark.parametrize("points", [[0j, 1 + 0j], [0j, 1 + 1j, 2 + 2j], [0j, 0j, 0j]])
def test_no_area_refused(points):
    with pytest.raises(ValueError, match="no area"):
        hull.margin(points, 0.5 + 0.5j)


def test_not_finite_refused():
    with pytest.raises(ValueError, match="finite"):
        hull.margin(SQUARE + [complex(math.nan, 0)], 1 + 1j)
    with pytest.raises(ValueError, match="finite"):
        hull.margin(SQUARE, complex(1, math.inf))
