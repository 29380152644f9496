import math

import numpy as np
import pytest

from umpire_sheets.liberty.interpolate import lookup
from umpire_sheets.liberty.tables import Table

SLEWS = (5.0, 10.0, 20.0, 40.0)
LOADS = (0.5, 1.0, 2.0)


def surface(slew, load):
    # not bilinear, so a wrong cell or a swapped axis changes the answer
    return 0.01 * slew**2 + 3.0 * load + 0.2 * slew * load**2


def bilinear(x, y, x0, x1, y0, y1):
    f00, f10 = surface(x0, y0), surface(x1, y0)
    f01, f11 = surface(x0, y1), surface(x1, y1)
    return (f00 * (x1 - x) * (y1 - y) + f10 * (x - x0) * (y1 - y)
            + f01 * (x1 - x) * (y - y0) + f11 * (x - x0) * (y - y0)) / ((x1 - x0) * (y1 - y0))


@pytest.fixture
def table():
    values = np.array([[surface(slew, load) for load in LOADS] for slew in SLEWS])
    return Table("delay_template_4x3", (SLEWS, LOADS), values)


def test_corners_differ(table):
    corners = [table.values[0, 0], table.values[0, -1], table.values[-1, 0], table.values[-1, -1]]
    assert len(set(corners)) == 4


def test_inside_first_cell(table):
    assert lookup(table, 7.0, 0.7) == pytest.approx(bilinear(7.0, 0.7, 5.0, 10.0, 0.5, 1.0))


def test_inside_middle_cell(table):
    assert lookup(table, 13.0, 0.6) == pytest.approx(bilinear(13.0, 0.6, 10.0, 20.0, 0.5, 1.0))


def test_last_interval(table):
    assert lookup(table, 30.0, 1.5) == pytest.approx(bilinear(30.0, 1.5, 20.0, 40.0, 1.0, 2.0))


def test_below_grid(table):
    assert lookup(table, 2.0, 0.2) == pytest.approx(bilinear(2.0, 0.2, 5.0, 10.0, 0.5, 1.0))


def test_above_grid(table):
    assert lookup(table, 60.0, 3.0) == pytest.approx(bilinear(60.0, 3.0, 20.0, 40.0, 1.0, 2.0))


def test_below_one_axis_above_other(table):
    assert lookup(table, 2.0, 3.0) == pytest.approx(bilinear(2.0, 3.0, 5.0, 10.0, 1.0, 2.0))


def test_just_past_last_point(table):
    assert lookup(table, 40.001, 2.001) == pytest.approx(bilinear(40.001, 2.001, 20.0, 40.0, 1.0, 2.0))


def test_grid_points(table):
    for slew in SLEWS:
        for load in LOADS:
            assert lookup(table, slew, load) == pytest.approx(surface(slew, load))


def test_swapped_query_is_wrong(table):
    right = bilinear(13.0, 1.5, 10.0, 20.0, 1.0, 2.0)
    assert lookup(table, 13.0, 1.5) == pytest.approx(right)
    assert lookup(table, 1.5, 13.0) != pytest.approx(right)


def test_transposed_table_agrees(table):
    transposed = Table("transposed", (LOADS, SLEWS), table.values.T)
    assert lookup(transposed, 0.7, 13.0) == pytest.approx(lookup(table, 13.0, 0.7))


def test_one_dimension():
    values = np.array([math.sqrt(slew) + 0.1 * slew for slew in SLEWS])
    pulse = Table("mpw_template_4", (SLEWS,), values)

    def line(x, low, high):
        start, end = values[SLEWS.index(low)], values[SLEWS.index(high)]
        return start + (end - start) * (x - low) / (high - low)

    assert lookup(pulse, 7.0) == pytest.approx(line(7.0, 5.0, 10.0))
    assert lookup(pulse, 25.0) == pytest.approx(line(25.0, 20.0, 40.0))
    assert lookup(pulse, 1.0) == pytest.approx(line(1.0, 5.0, 10.0))
    assert lookup(pulse, 80.0) == pytest.approx(line(80.0, 20.0, 40.0))
    for slew, value in zip(SLEWS, values):
        assert lookup(pulse, slew) == pytest.approx(value)


def test_single_point_axis():
    flat = Table("scalar_row", ((5.0,), LOADS), [[1.0, 2.0, 4.0]])
    assert lookup(flat, 80.0, 1.5) == pytest.approx(3.0)


@pytest.mark.parametrize("x1, x2", [(math.nan, 1.0), (10.0, math.nan), (math.inf, 1.0)])
def test_bad_query(table, x1, x2):
    with pytest.raises(ValueError):
        lookup(table, x1, x2)


def test_nan_in_table(table):
    table.values[2, 1] = math.nan
    with pytest.raises(ValueError):
        lookup(table, 7.0, 0.7)


def test_wrong_number_of_coordinates(table):
    with pytest.raises(ValueError):
        lookup(table, 7.0)
    with pytest.raises(ValueError):
        lookup(Table("mpw_template_4", (SLEWS,), [1.0, 2.0, 3.0, 4.0]), 7.0, 0.7)


def test_axis_not_increasing():
    with pytest.raises(ValueError):
        lookup(Table("bad_axis", ((5.0, 20.0, 10.0),), [1.0, 2.0, 3.0]), 7.0)


def test_shape_must_fit_index():
    with pytest.raises(ValueError):
        Table("delay_template_4x3", (SLEWS, LOADS), np.zeros((3, 4)))
