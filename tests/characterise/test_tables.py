import numpy as np
import pytest

import tables


def candidate(delay, slew, energy):
    shape = (7, 7)
    return {"delay": np.full(shape, delay), "slew": np.full(shape, slew), "energy": np.full(shape, energy)}


# slowest side state

@pytest.mark.parametrize("slow_first", [True, False])
def test_slowest_takes_greater_delay(slow_first):
    fast = candidate(0.10, 0.05, 0.002)
    slow = candidate(0.12, 0.07, 0.003)
    picked, which = tables.slowest([slow, fast] if slow_first else [fast, slow])
    assert np.all(picked["delay"] == 0.12)
    assert np.all(picked["slew"] == 0.07)
    assert np.all(picked["energy"] == 0.003)
    assert np.all(which == (0 if slow_first else 1))


def test_slowest_chosen_per_point():
    first = candidate(0.10, 0.05, 0.002)
    second = candidate(0.09, 0.06, 0.004)
    for i, j in [(0, 0), (6, 3), (2, 5)]:
        second["delay"][i, j] = 0.20
    picked, which = tables.slowest([first, second])

    expected = np.zeros((7, 7), dtype=int)
    expected[0, 0] = expected[6, 3] = expected[2, 5] = 1
    assert which.tolist() == expected.tolist()
    assert picked["delay"].tolist() == np.where(expected == 1, 0.20, 0.10).tolist()
    assert picked["slew"].tolist() == np.where(expected == 1, 0.06, 0.05).tolist()
    assert picked["energy"].tolist() == np.where(expected == 1, 0.004, 0.002).tolist()


def test_slowest_of_nothing():
    with pytest.raises(ValueError):
        tables.slowest([])


# greatest

@pytest.mark.parametrize("values, index", [([0.0021, 0.0034], 1), ([0.0034, 0.0021], 0), ([-1.0, -3.0, -2.0], 0)])
def test_greatest(values, index):
    assert tables.greatest(values) == (max(values), index)


def test_greatest_of_nothing():
    with pytest.raises(ValueError):
        tables.greatest([])


# bilinear lookup

SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.001, 0.004, 0.02, 0.05]


def plane(slew, load):
    return 0.03 + 0.4 * slew + 2.5 * load


TABLE = [[plane(slew, load) for load in LOADS] for slew in SLEWS]


def test_bilinear_at_grid_points():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert tables.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(TABLE[i][j], rel=1e-12)


@pytest.mark.parametrize("slew, load", [(0.03, 0.002), (0.08, 0.01), (0.2, 0.03), (0.011, 0.049)])
def test_bilinear_between_points(slew, load):
    assert tables.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(plane(slew, load), rel=1e-12)


def test_bilinear_keeps_axes_apart():
    # a square table whose rows follow the slew, so that swapped indices give another value
    square = [[10.0 * i for _ in range(3)] for i in range(3)]
    assert tables.bilinear([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], square, 1.5, 0.25) == pytest.approx(15.0)


@pytest.mark.parametrize("slew, load", [(0.005, 0.01), (0.21, 0.01), (0.05, 0.0005), (0.05, 0.06)])
def test_bilinear_outside_grid(slew, load):
    with pytest.raises(ValueError):
        tables.bilinear(SLEWS, LOADS, TABLE, slew, load)
