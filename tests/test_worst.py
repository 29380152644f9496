import numpy as np
import pytest

from umpire_sheets.char import slowest, worst

FIRST = np.array([[1.0, 5.0], [3.0, 2.0]])
SECOND = np.array([[4.0, 2.0], [3.5, 6.0]])
LARGEST = np.array([[4.0, 5.0], [3.5, 6.0]])


def test_worst_either_order():
    assert np.array_equal(worst([FIRST, SECOND]), LARGEST)
    assert np.array_equal(worst([SECOND, FIRST]), LARGEST)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_keeps_slew_of_state(order):
    delays = [FIRST, SECOND]
    slews = [FIRST + 10.0, SECOND + 20.0]
    delay, slew, which = slowest([delays[at] for at in order], [slews[at] for at in order])
    assert np.array_equal(delay, LARGEST)
    assert np.array_equal(slew, [[24.0, 15.0], [23.5, 26.0]])
    assert np.array_equal(np.array(order)[which], [[1, 0], [1, 1]])


def test_unequal_shapes():
    with pytest.raises(ValueError):
        worst([FIRST, SECOND[:1]])
    with pytest.raises(ValueError):
        slowest([FIRST, SECOND[:1]], [FIRST, SECOND[:1]])
    with pytest.raises(ValueError):
        slowest([FIRST, SECOND], [FIRST, SECOND[:, :1]])


@pytest.mark.parametrize("slews", [[FIRST], [FIRST, SECOND, SECOND]], ids=["fewer", "more"])
def test_slews_count_must_match(slews):
    with pytest.raises(ValueError):
        slowest([FIRST, SECOND], slews)


def test_empty():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        slowest([], [])
