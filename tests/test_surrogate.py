from types import SimpleNamespace

import numpy as np
import pytest

from dapwis.design import training_design
from dapwis.refine import covariate_points, key
from dapwis.surrogate import Knee, candidates, covariates, fit_table, point_covariate

RAMPS = np.geomspace(0.01, 1.5, 8) / 0.6
ADDED = np.array([0.0, 0.005, 0.017, 0.041, 0.094, 0.21, 0.47, 1.05])
SHIFT_FRACTION = 1 - 2 * 0.435


def stub_grid():
    # Covariates of a stub table in ns: ramp, added lead delay, shift for a high pulse, lead
    # delay and leading transition at the fastest slew.
    ramp = np.repeat(RAMPS[:, None], 8, axis=1)
    added = np.repeat(ADDED[None, :], 8, axis=0)
    delay = 0.03 + 0.05 * ramp + added
    transition = np.repeat(0.012 + 2.0 * ADDED[None, :], 8, axis=0)
    return np.stack([ramp, added, SHIFT_FRACTION * ramp, delay, transition], axis=-1)


def stub_tmpw(grid):
    # A light level that grows with the ramp, beyond the shift at slow slews, so the slowest
    # row holds negative tmpw at light loads and the value rises with load.
    ramp, added, shift = grid[..., 0], grid[..., 1], grid[..., 2]
    light = 0.045 + 0.1 * ramp ** 0.8 + 0.05 * added
    heavy = added - 0.01
    width = 0.15 * light
    return light + width * np.logaddexp(0.0, (heavy - light) / width) - shift


def test_signed_table_keeps_negative_values():
    grid = stub_grid()
    truth = stub_tmpw(grid)
    assert truth[7, 0] < 0 and truth[7, 1] < 0 and truth[0, 0] > 0
    design = training_design(8, 8)
    table, model, scores = fit_table(grid, design, [truth[i, j] for i, j in design], 5.0, 2.0)
    assert table[7, 0] == truth[7, 0]
    assert table[7, 1] < 0
    assert table[7, 1] == pytest.approx(truth[7, 1], abs=0.002)
    assert len(scores) == len(candidates())


def test_prediction_has_no_clamp():
    model = Knee((4, 0, 2, 1), True)
    x = stub_grid().reshape(-1, 5)
    model.parameters = np.array([np.log(0.05), 0, 0, 0, 0, 0, np.log(0.1)])
    predicted = model.predict(x)
    assert predicted.min() < -0.1
    assert predicted == pytest.approx(model.tau(model.parameters, x) - x[:, 2])


def test_knee_reads_three_columns():
    model = Knee((4, 0, 2, 1), True)
    x = stub_grid().reshape(-1, 5)
    model.parameters = np.array([np.log(0.05), 0, 0, 0, 0, 0, np.log(0.1)])
    assert model.predict(x) == pytest.approx(model.predict(x[:, :3]))


# COVARIATES

class StubHeader:
    vdd = 1.8

    @staticmethod
    def ramp_time(slew):
        return slew / 0.6


class Known:
    # Nominal values only at the points that were asked for, so that reading any other fails.

    def __init__(self, points):
        self.values = {key(s, l): {"cell_fall": 0.02 + s + 3 * l, "fall_transition": 0.01 + s + 7 * l}
                       for s, l in points}

    def get(self, name, table, slew, load):
        return self.values[key(slew, load)][table]


def test_grid_covariates_take_the_fastest_slew_transition():
    flow = SimpleNamespace(header=StubHeader())
    slews, loads = [0.01, 0.1, 1.0], [0.001, 0.01]
    delay = [[0.02 + s + 3 * l for l in loads] for s in slews]
    transition = [[0.01 + s + 7 * l for l in loads] for s in slews]
    x = covariates(flow, "low", 0.8, slews, delay, transition)
    assert x.shape == (3, 2, 5)
    assert x[2, 1, 3] == pytest.approx(delay[2][1])
    assert x[2, 1, 4] == pytest.approx(transition[0][1])
    assert x[2, 1, 1] == pytest.approx(delay[2][1] - delay[2][0])
    assert x[2, 1, 2] == pytest.approx(-(1 - 1.6 / 1.8) * 1.0 / 0.6)


def test_off_grid_covariate_reads_only_asked_points():
    flow = SimpleNamespace(header=StubHeader())
    base = (0.01, 0.001)
    points = [(0.0316, 0.00316), (0.1, 0.0316)]
    covariate = point_covariate(flow, "A_Y_neg", "high", 0.8, "fall", base)
    nominal = Known(covariate_points(points, base))
    x = np.array([covariate(nominal, s, l) for s, l in points])
    assert x[1, 3] == pytest.approx(0.02 + 0.1 + 3 * 0.0316)
    assert x[1, 4] == pytest.approx(0.01 + 0.01 + 7 * 0.0316)
    assert x[1, 1] == pytest.approx(3 * (0.0316 - 0.001))
