import pytest

from ulv_netdelay.table import lookup

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 50.0]


def bilinear(x, y):
    return 1.0 + 2.0 * x + 0.5 * y + 0.1 * x * y


def grid():
    return [[bilinear(x, y) for y in LOADS] for x in SLEWS]


def test_corners_all_differ():
    corners = [grid()[0][0], grid()[0][-1], grid()[-1][0], grid()[-1][-1]]
    assert len(set(corners)) == 4


def test_lookup_inside_last_interval():
    # f(3, 35) = 1 + 6 + 17.5 + 10.5
    assert lookup(SLEWS, LOADS, grid(), 3.0, 35.0) == pytest.approx(35.0, rel=1e-12)


@pytest.mark.parametrize("x, y, expected", [(5.0, 60.0, 71.0), (0.5, 5.0, 4.75)])
def test_lookup_outside_extrapolates_linearly(x, y, expected):
    # f(5, 60) = 1 + 10 + 30 + 30 and f(0.5, 5) = 1 + 1 + 2.5 + 0.25
    assert lookup(SLEWS, LOADS, grid(), x, y) == pytest.approx(expected, rel=1e-12)


def test_lookup_shape_mismatch_raises():
    with pytest.raises(ValueError):
        lookup(SLEWS, LOADS[:2], grid(), 3.0, 35.0)
