import numpy as np
import pytest

from dapwis.design import training_design
from dapwis.surrogate import CANDIDATES, Knee, fit_table

RAMPS = np.geomspace(0.01, 1.5, 8) / 0.6
ADDED = np.array([0.0, 0.005, 0.017, 0.041, 0.094, 0.21, 0.47, 1.05])
SHIFT_FRACTION = 1 - 2 * 0.435


def stub_grid():
    # Covariates of a stub table in ns: ramp, added lead delay, shift for a high pulse.
    ramp = np.repeat(RAMPS[:, None], 8, axis=1)
    added = np.repeat(ADDED[None, :], 8, axis=0)
    return np.stack([ramp, added, SHIFT_FRACTION * ramp], axis=-1)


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
    assert len(scores) == len(CANDIDATES)


def test_prediction_has_no_clamp():
    model = Knee((4, 0, 2, 1), True)
    x = stub_grid().reshape(-1, 3)
    model.parameters = np.array([np.log(0.05), 0, 0, 0, 0, 0, np.log(0.1)])
    predicted = model.predict(x)
    assert predicted.min() < -0.1
    assert predicted == pytest.approx(model.tau(model.parameters, x) - x[:, 2])
