from types import SimpleNamespace

import numpy as np
import pytest

import dapwis.surrogate as surrogate
from dapwis.design import training_design
from dapwis.refine import covariate_points, key
from dapwis.surrogate import (CONCAVE_KNEES, ConcaveKnee, FitError, Knee, SingleStage, bound_ratio, candidates, choose,
                              fit_table, judged_folds, point_covariate)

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


# SINGLE-STAGE FORM

LOADS = np.geomspace(0.0005, 0.2, 8)
SWITCHING_SHARE = 0.44
# e, h_H, c, w0 and w1
KNOWN = np.array([0.01, 0.35, 0.3, 0.2, 0.1])


def stage_grid():
    # An inverter's high pulse in ns: the leading edge falls sooner as the ramp slows, since the
    # input crosses its switching level before its midpoint.
    ramp = np.repeat(RAMPS[:, None], 8, axis=1)
    load = np.repeat(LOADS[None, :], 8, axis=0)
    delay = 0.012 + 3.0 * load + 0.03 * ramp
    transition = np.repeat((0.01 + 7.0 * LOADS)[None, :], 8, axis=0)
    shift = (1 - 2 * SWITCHING_SHARE) * ramp
    return np.stack([ramp, delay - delay[:, :1], shift, delay, transition], axis=-1)


def stage_tmpw(grid):
    model = SingleStage()
    model.parameters = KNOWN
    return model.predict(grid.reshape(-1, 5)).reshape(grid.shape[:2])


def test_quasi_static_share_of_a_high_pulse():
    # With G = 0 the share of the ramp is h_L = f - 0.5 for a high pulse.
    x = stage_grid().reshape(-1, 5)
    model = SingleStage()
    far = x.copy()
    far[:, 4] = 1e-30
    model.parameters = KNOWN
    expected = far[:, 3] + KNOWN[0] + (SWITCHING_SHARE - 0.5) * far[:, 0]
    assert model.predict(far) == pytest.approx(expected, abs=1e-9)


def test_single_stage_on_its_own_table(monkeypatch):
    monkeypatch.setattr(surrogate, "candidates", lambda: [SingleStage()])
    grid = stage_grid()
    truth = stage_tmpw(grid)
    design = training_design(8, 8)
    assert truth[7, 0] < 0 and (7, 0) in design
    assert truth[7, 1] < 0 < truth[7, 2] and (7, 1) not in design
    table, model, _ = fit_table(grid, design, [truth[i, j] for i, j in design], 5.0, 2.0)
    assert table[7, 0] == truth[7, 0]
    assert model.predict(grid[7, :1])[0] == pytest.approx(truth[7, 0], abs=1e-4)
    assert np.array_equal(np.sign(table[7]), np.sign(truth[7]))
    held = np.ones((8, 8), bool)
    for i, j in design:
        held[i, j] = False
    assert np.all(bound_ratio(table[held], truth[held], 5.0, 2.0) <= 1)


def test_free_low_share_below_the_quasi_static_one(monkeypatch):
    # A stacked pFET's table: the low share lies 0.15 of the ramp below the quasi-static one.
    truth_model = SingleStage(free_low=True)
    truth_model.parameters = np.append(KNOWN, -0.15)
    grid = stage_grid()
    truth = truth_model.predict(grid.reshape(-1, 5)).reshape(8, 8)
    design = training_design(8, 8)
    held = np.ones((8, 8), bool)
    for i, j in design:
        held[i, j] = False
    monkeypatch.setattr(surrogate, "candidates", lambda: [SingleStage(free_low=True)])
    table, model, _ = fit_table(grid, design, [truth[i, j] for i, j in design], 5.0, 2.0)
    assert model.name == "single stage free low"
    assert model.parameters[5] == pytest.approx(-0.15, abs=0.02)
    assert np.all(bound_ratio(table[held], truth[held], 5.0, 2.0) <= 1)
    monkeypatch.setattr(surrogate, "candidates", lambda: [SingleStage()])
    table, _, _ = fit_table(grid, design, [truth[i, j] for i, j in design], 5.0, 2.0)
    assert np.max(bound_ratio(table[held], truth[held], 5.0, 2.0)) > 1


# LIGHT-LOAD OFFSET

def stack_grid(polarity):
    grid = stage_grid()
    if polarity == "low":
        grid[..., 2] = -grid[..., 2]
    return grid


def stack_truth(polarity, free_low=False, light=0.012):
    # A stack's table: with a light offset of 12 ps the light-load level lies above the heavy-load
    # line at the fastest ramp and below it at the slowest, which one shared offset cannot follow.
    model = SingleStage(free_low=free_low, light_offset=True)
    model.parameters = np.array([*KNOWN, *([-0.1] if free_low else []), light])
    grid = stack_grid(polarity)
    return grid, model.predict(grid.reshape(-1, 5)).reshape(8, 8)


def held_ratios(table, truth, design):
    held = np.ones((8, 8), bool)
    for i, j in design:
        held[i, j] = False
    return bound_ratio(table[held], truth[held], 5.0, 2.0)


@pytest.mark.parametrize("polarity", ["high", "low"])
@pytest.mark.parametrize("free_low", [False, True])
def test_light_offset_follows_a_crossing_light_level(monkeypatch, polarity, free_low):
    grid, truth = stack_truth(polarity, free_low)
    light, heavy = truth[:, 0] - grid[:, 0, 3], truth[:, 7] - grid[:, 7, 3]
    assert light[0] > heavy[0] and light[7] < heavy[7]
    design = training_design(8, 8)
    measured = [truth[i, j] for i, j in design]
    monkeypatch.setattr(surrogate, "candidates", lambda: [SingleStage(free_low, light_offset=True)])
    table, model, _ = fit_table(grid, design, measured, 5.0, 2.0)
    assert model.parameters[-1] == pytest.approx(0.012, abs=5e-4)
    assert np.max(held_ratios(table, truth, design)) <= 1
    monkeypatch.setattr(surrogate, "candidates", lambda: [SingleStage(free_low)])
    table, _, _ = fit_table(grid, design, measured, 5.0, 2.0)
    assert np.max(held_ratios(table, truth, design)) > 1


def test_light_offset_point_just_past_the_bound():
    # The fitted table against measurements moved to 1.01 and 0.99 of the bound at two held-out
    # points: only the first misses.
    grid, truth = stack_truth("high")
    design = training_design(8, 8)
    model = SingleStage(light_offset=True).fit(np.array([grid[i, j] for i, j in design]),
                                               np.array([truth[i, j] for i, j in design]))
    table = model.predict(grid.reshape(-1, 5)).reshape(8, 8)
    measured = table.copy()
    for point, share in (((3, 4), 1.01), ((5, 0), 0.99)):
        # A table above the measurement by share times max(5% of it, 2 ps).
        measured[point] = min(table[point] / (1 + 0.05 * share), table[point] - 0.002 * share)
    ratios = held_ratios(table, measured, design)
    assert (ratios > 1).sum() == 1 and bound_ratio(table[3, 4], measured[3, 4], 5.0, 2.0) > 1


def test_quasi_static_share_of_a_low_pulse_is_positive():
    # With G = 0 and no light offset a low pulse's share of the ramp is 0.5 - f, above zero.
    x = stack_grid("low").reshape(-1, 5)
    x[:, 4] = 1e-30
    for model in (SingleStage(light_offset=True), SingleStage(free_low=True, light_offset=True)):
        model.parameters = np.array([*KNOWN, *([0.0] if model.free_low else []), 0.0])
        expected = x[:, 3] + KNOWN[0] + (0.5 - SWITCHING_SHARE) * x[:, 0]
        assert model.predict(x) == pytest.approx(expected, abs=1e-9)
        assert np.all(model.predict(x) - x[:, 3] - KNOWN[0] > 0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_light_offset_chosen_over_the_shared_offset_in_both_orders(monkeypatch, order):
    grid, truth = stack_truth("high")
    forms = [SingleStage(), SingleStage(light_offset=True)]
    monkeypatch.setattr(surrogate, "candidates", lambda: [forms[k] for k in order])
    design = training_design(8, 8)
    x = np.array([grid[i, j] for i, j in design])
    model, scores = choose(x, np.array([truth[i, j] for i, j in design]), 5.0, 2.0)
    assert model.name == "single stage light offset"
    assert scores[0]["model"] == "single stage light offset"


def test_light_offset_keeps_a_negative_tmpw():
    grid, truth = stack_truth("high", light=-0.01)
    assert truth[7, 0] < 0 and truth[7, 1] < 0
    design = training_design(8, 8)
    assert (7, 1) not in design
    model = SingleStage(light_offset=True).fit(np.array([grid[i, j] for i, j in design]),
                                               np.array([truth[i, j] for i, j in design]))
    assert model.predict(grid[7, :2])[1] < 0


def test_non_finite_data_fails():
    x = stage_grid().reshape(-1, 5)[:16]
    tmpw = np.full(16, 0.1)
    tmpw[3] = np.nan
    with pytest.raises(FitError, match="no start gave a finite fit"):
        SingleStage().fit(x, tmpw)
    with pytest.raises(FitError, match="no start gave a finite fit"):
        SingleStage(free_low=True).fit(x, tmpw)
    for free_low in (False, True):
        with pytest.raises(FitError, match="single stage.* light offset: no start gave a finite fit"):
            SingleStage(free_low, light_offset=True).fit(x, tmpw)
    with pytest.raises(FitError, match="no start gave a finite fit"):
        Knee((4, 0, 2, 1), True).fit(x, tmpw)


# BOUND AND CHOICE

def test_bound_edges():
    # 5% of 100 ps is 5 ps; 2 ps governs below 40 ps, and the bound holds for negative values.
    measured = np.array([0.1, 0.1, 0.01, 0.01, -0.1, -0.1])
    predicted = np.array([0.10501, 0.10499, 0.01201, 0.01199, -0.10501, -0.10499])
    ratio = bound_ratio(predicted, measured, 5.0, 2.0)
    assert list(ratio > 1) == [True, False, True, False, True, False]
    assert ratio[0] == pytest.approx(1.002)


class Offset:
    # Predicts the first covariate plus a fixed error, whatever it is fitted to.

    def __init__(self, error):
        self.error, self.name = error, f"offset {error * 1e3:g} ps"

    def fit(self, x, y, start=None):
        self.parameters = np.array([self.error])
        return self

    def predict(self, x):
        return x[:, 0] + self.error


@pytest.mark.parametrize("errors", [(0.001, 0.003), (0.003, 0.001)])
def test_choice_takes_the_smaller_leave_one_out_error(monkeypatch, errors):
    monkeypatch.setattr(surrogate, "candidates", lambda: [Offset(error) for error in errors])
    x = np.stack([np.linspace(0.1, 0.4, 16)] * 5, axis=1)
    model, scores = choose(x, x[:, 0], 5.0, 2.0)
    assert model.name == "offset 1 ps"
    assert [s["model"] for s in scores] == ["offset 1 ps", "offset 3 ps"]


class CornerMiss:
    # Exact everywhere but at the point whose first covariate is 0.4, where it is off by 50 ps.

    def __init__(self, name, error):
        self.name, self.error = name, error

    def fit(self, x, y, start=None):
        self.parameters = np.array([self.error])
        return self

    def predict(self, x):
        return x[:, 0] + np.where(np.isclose(x[:, 0], 0.4), 0.05, self.error)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choice_leaves_out_the_corner_fold(monkeypatch, order):
    # One candidate misses only at the corner by 50 ps, the other everywhere by 1.5 ps. Scored on
    # all folds the steady one wins; with the corner fold left out the other one does.
    pair = [CornerMiss("corner miss", 0.0), Offset(0.0015)]
    monkeypatch.setattr(surrogate, "candidates", lambda: [pair[k] for k in order])
    x = np.stack([np.linspace(0.1, 0.4, 16)] * 5, axis=1)
    assert choose(x, x[:, 0], 5.0, 2.0)[0].name == "offset 1.5 ps"
    judged = np.arange(16) != 15
    model, scores = choose(x, x[:, 0], 5.0, 2.0, judged=judged)
    assert model.name == "corner miss"
    assert scores[0]["loo_worst_bound"] == 0.0


def test_judged_folds_are_all_but_the_corners():
    points = [(0.01, 0.001), (0.01, 0.1), (1.5, 0.001), (1.5, 0.1), (0.1, 0.001), (0.01, 0.01), (0.1, 0.01)]
    judged = judged_folds(points, [0.01, 0.1, 1.5], [0.001, 0.01, 0.1])
    assert judged.tolist() == [False, False, False, False, True, True, True]


@pytest.mark.parametrize("judged", [np.zeros(16, bool), np.ones(15, bool)])
def test_choice_without_a_judged_fold_fails(judged):
    x = np.stack([np.linspace(0.1, 0.4, 16)] * 5, axis=1)
    with pytest.raises(FitError, match="judged"):
        choose(x, x[:, 0], 5.0, 2.0, judged=judged)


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
    covariate = point_covariate(flow, "A_Y_neg", "low", 0.8, "fall", (slews[0], loads[0]))
    nominal = Known([(s, l) for s in slews for l in loads])
    x = np.array([[covariate(nominal, s, l) for l in loads] for s in slews])
    assert x.shape == (3, 2, 5)
    assert x[2, 1, 3] == pytest.approx(0.02 + 1.0 + 3 * 0.01)
    assert x[2, 1, 4] == pytest.approx(0.01 + 0.01 + 7 * 0.01)
    assert x[2, 1, 1] == pytest.approx(3 * (0.01 - 0.001))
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


# CONCAVE KNEES

def s_shaped_rows():
    # Four slow-slew rows whose tau against the load-added delay bends over and then climbs onto
    # the heavy line, as a two-stage arc's high pulse does when its internal node stops short of
    # its rail. The shift column is zero, so tau equals tmpw.
    ramps, added = np.array([0.1, 0.5, 1.2, 2.5]), np.linspace(0.0, 0.3, 12)
    x = np.array([[r, d, 0.0, 0.1, 0.05] for r in ramps for d in added])
    ramp, delay = x[:, 0], x[:, 1]
    level = 0.05 * (ramp / 0.1) ** 0.3
    scale = 0.3 * ramp
    light = level + 0.6 * scale * np.log1p(delay / scale)
    width = 0.1 * level
    return x, light + width * np.logaddexp(0.0, (delay + 0.02 - light) / width)


@pytest.mark.parametrize("sizes", CONCAVE_KNEES)
def test_concave_knee_follows_an_s_shaped_row(sizes):
    x, tau = s_shaped_rows()
    model = ConcaveKnee(sizes).fit(x, tau)
    assert np.max(np.abs(model.predict(x) - tau) / tau) < 0.01


def test_convex_knee_cannot_follow_the_s_shaped_row():
    x, tau = s_shaped_rows()
    model = Knee((4, 0, 2, 1), True).fit(x, tau)
    assert np.max(np.abs(model.predict(x) - tau) / tau) > 0.05


@pytest.mark.parametrize("sizes", CONCAVE_KNEES)
def test_concave_knee_keeps_a_straight_row_straight(sizes):
    x, _ = s_shaped_rows()
    line = 0.05 + 0.8 * x[:, 1]
    predicted = ConcaveKnee(sizes).fit(x, line).predict(x)
    assert np.max(np.abs(predicted - line) / line) < 0.01
    bends = np.diff(predicted.reshape(4, 12), 2, axis=1)
    assert np.max(np.abs(bends)) < 0.05 * 0.8 * (x[1, 1] - x[0, 1])


def test_concave_knee_fraction_at_its_limits():
    # At the least fraction the branch levels off at once, at the most it is nearly the line.
    model = ConcaveKnee((1, 1, 1, 1, 1))
    assert model.fraction(-60.0) == pytest.approx(ConcaveKnee.FRACTION_LEAST)
    assert model.fraction(60.0) == pytest.approx(ConcaveKnee.FRACTION_MOST)
    x = np.array([[1.0, 0.05, 0.0, 0.1, 0.05]])
    for logit, fraction in ((-60.0, ConcaveKnee.FRACTION_LEAST), (60.0, ConcaveKnee.FRACTION_MOST)):
        q = np.array([np.log(0.1), np.log(0.5), logit, -1.0, np.log(0.01)])
        scale = fraction * 1.0
        light = 0.1 + 0.5 * scale * np.log1p(0.05 / scale)
        assert model.tau(q, x)[0] == pytest.approx(light, rel=1e-9)
    q = np.array([np.log(0.1), np.log(0.5), 60.0, -1.0, np.log(0.01)])
    assert model.tau(q, x)[0] == pytest.approx(0.1 + 0.5 * 0.05, rel=0.01)


def test_concave_knee_on_non_finite_data_fails():
    x, tau = s_shaped_rows()
    tau[5] = np.nan
    with pytest.raises(FitError, match="concave knee 4/2/2/3/1: no start gave a finite fit"):
        ConcaveKnee((4, 2, 2, 3, 1)).fit(x, tau)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_concave_knee_chosen_over_a_convex_one_in_both_orders(order):
    x, tau = s_shaped_rows()
    picked = [0, 3, 6, 9, 11, 12, 15, 18, 21, 23, 24, 27, 30, 33, 35, 36, 39, 42, 45, 47]
    forms = lambda: [[Knee((4, 2, 3, 1), False), ConcaveKnee((4, 2, 2, 3, 1))][k] for k in order]
    model, scores = choose(x[picked], tau[picked], 5.0, 2.0, forms=forms)
    assert model.name == "concave knee 4/2/2/3/1"
    assert [score["model"] for score in scores] == ["concave knee 4/2/2/3/1", "knee 4/2/3/1"]



def test_concave_knees_offered_to_the_single_and_two_stage_families_only():
    settings = {"twenty_point": {"families": ["buf", "xor2"]}}
    for cell, concave in (("buf_1", True), ("xor2_1", True), ("dlygate4sd3_1", False), ("dlymetal6s4s_1", False)):
        forms = surrogate.family_candidates(settings, cell)()
        assert any(isinstance(model, ConcaveKnee) for model in forms) == concave
        assert len(forms) == len(candidates()) - (0 if concave else len(CONCAVE_KNEES))
