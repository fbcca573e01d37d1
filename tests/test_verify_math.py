import numpy as np
import pytest

from dapwis.design import training_design
from dapwis.verify.interpolation import axis_value, interpolate
from dapwis.verify.pulse import histogram, verify_points, within
from dapwis.verify.readback import VerifyError

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.05]


def table():
    # values[i, j] = 1 + 10 i + 100 j + 7 i j, so no two corners agree
    return np.array([[1.0, 101.0, 201.0],
                     [11.0, 118.0, 225.0],
                     [21.0, 135.0, 249.0]])


# INTERPOLATION

def test_first_interval():
    # u = (0.04 - 0.01) / 0.09 = 1/3, v = (0.00325 - 0.001) / 0.009 = 1/4
    expected = (2 / 3) * (3 / 4) * 1 + (1 / 3) * (3 / 4) * 11 + (2 / 3) * (1 / 4) * 101 + (1 / 3) * (1 / 4) * 118
    assert expected == pytest.approx(29.916667, rel=1e-6)
    assert interpolate(SLEWS, LOADS, table(), 0.04, 0.00325) == pytest.approx(expected)


def test_last_interval():
    # u = (0.7 - 0.1) / 0.9 = 2/3, v = (0.04 - 0.01) / 0.04 = 3/4
    expected = (1 / 3) * (1 / 4) * 118 + (2 / 3) * (1 / 4) * 135 + (1 / 3) * (3 / 4) * 225 + (2 / 3) * (3 / 4) * 249
    assert expected == pytest.approx(213.083333, rel=1e-6)
    assert interpolate(SLEWS, LOADS, table(), 0.7, 0.04) == pytest.approx(expected)


@pytest.mark.parametrize("i, j", [(0, 0), (1, 1), (2, 0), (0, 2), (2, 2), (1, 2)])
def test_grid_point(i, j):
    assert interpolate(SLEWS, LOADS, table(), SLEWS[i], LOADS[j]) == pytest.approx(table()[i, j])


@pytest.mark.parametrize("x, y", [(0.005, 0.01), (1.5, 0.01), (0.1, 0.0005), (0.1, 0.06)])
def test_outside_table(x, y):
    with pytest.raises(VerifyError):
        interpolate(SLEWS, LOADS, table(), x, y)


# AXIS POSITIONS

def test_axis_value():
    assert axis_value(SLEWS, 1) == 0.1
    assert axis_value(SLEWS, 2.0) == 1.0
    assert axis_value(SLEWS, 0.5) == pytest.approx(0.01 * 10 ** 0.5)
    assert axis_value(LOADS, 1.5) == pytest.approx(0.01 * 5 ** 0.5)


# ERROR BOUND

@pytest.mark.parametrize("table_ps, measured_ps, passes", [
    (210.0, 200.0, True),
    (210.1, 200.0, False),
    (190.0, 200.0, True),
    (189.9, 200.0, False),
    (22.0, 20.0, True),
    (22.01, 20.0, False),
    (18.0, 20.0, True),
    (17.99, 20.0, False),
])
def test_within(table_ps, measured_ps, passes):
    assert within(table_ps, measured_ps, 5, 2) is passes


def test_histogram():
    # (error, measured, missed): percent bins from 40 ps up, ps bins below
    lines = histogram([(0.4, 200.0, False), (9.8, 200.0, False), (4.0, 200.0, False),
                       (1.9, 20.0, False), (0.1, 0.0, False), (3.0, 0.0, True)], 5, 2)
    counts = [int(line.split("#")[0].split()[-1]) for line in lines]
    assert counts == [1, 0, 1, 0, 1, 1, 0, 0, 0, 1, 1]
    assert "0-0.4 ps" in lines[5]
    assert "1.6-2 ps" in lines[9]
    assert "beyond the bound" in lines[-1]


def test_histogram_zero_measured_goes_by_time():
    # A point measured at 0 ps has no relative error; 1.7 ps off lands in the 1.6-2 ps bin.
    lines = histogram([(1.7, 0.0, False)], 5, 2)
    assert int(lines[9].split("#")[0].split()[-1]) == 1
    assert all(int(line.split("#")[0].split()[-1]) == 0 for line in lines[:5])


# CHECK POINTS

AXIS = list(np.geomspace(0.01, 1.5, 8))

def test_all_points():
    points = verify_points(AXIS, AXIS, 0, training_design(8, 8))
    grid = [(i, j) for kind, i, j in points if kind == "grid"]
    assert len(grid) == 48
    assert len(set(grid)) == 48
    assert not set(grid) & set(training_design(8, 8))
    assert len([point for point in points if point[0] == "off"]) == 7


def test_limited_points():
    points = verify_points(AXIS, AXIS, 16, training_design(8, 8))
    grid = [(i, j) for kind, i, j in points if kind == "grid"]
    assert len(grid) == 16
    assert len(set(grid)) == 16
    assert set(grid) <= {(i, j) for kind, i, j in verify_points(AXIS, AXIS, 0, training_design(8, 8)) if kind == "grid"}
    assert len([point for point in points if point[0] == "off"]) == 7
