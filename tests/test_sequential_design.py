import numpy as np
import pytest

from dapwis.design import candidate_points
from dapwis.surrogate import FitError, Knee, added_points, rounds_within, spread, training_records


class Constant:
    def __init__(self, value):
        self.value = value

    def predict(self, x):
        return np.full(len(x), self.value)


def test_spread_against_hand_jackknife():
    # Three folds predicting 1, 2 and 3: mean 2, sum of squares 2, (2/3) * 2 = 4/3.
    folds = [Constant(1.0), Constant(2.0), Constant(3.0)]
    assert spread(folds, np.zeros((2, 3))) == pytest.approx([np.sqrt(4 / 3)] * 2)


def test_one_point_a_row_highest_rows_first():
    # Candidates 0 to 3 lie on slew 0.01, 4 to 7 on 0.02 and 8 to 11 on 0.04.
    rows = [0.01] * 4 + [0.02] * 4 + [0.04] * 4
    score = np.zeros(12)
    score[1], score[2] = 0.9, 0.8
    score[7] = 0.6
    score[8] = 0.7
    assert added_points(score, rows, [], 2, 0.5) == [1, 8]


def test_unequal_scores_in_both_orders():
    rows = [0.01, 0.01]
    assert added_points([0.6, 0.7], rows, [], 1, 0.5) == [1]
    assert added_points([0.7, 0.6], rows, [], 1, 0.5) == [0]


def test_design_points_are_not_offered_again():
    assert added_points([0.9, 0.6], [0.01, 0.01], [0], 4, 0.5) == [1]


def test_threshold_edges():
    assert added_points([0.5], [0.01], [], 1, 0.5) == [0]
    assert added_points([0.4999], [0.01], [], 1, 0.5) == []


def test_undefined_spread_fails():
    with pytest.raises(FitError, match="undefined"):
        added_points([np.nan, 1.0], [0.01, 0.02], [], 1, 0.5)


def test_bent_level_against_hand_values():
    # ln a = base + slope * k * ln(1 + exp((u - corner) / k)); at u = corner it is
    # base + slope * k * ln 2, and far past the corner it approaches base + slope * (u - corner).
    model = Knee((4, 0, 2, 1), True, bent=True)
    q = np.array([np.log(0.2), 0.4, 1.0, np.log(0.5), 0.0, 0.0, np.log(0.1)])
    assert model.count() == len(q)
    u = np.array([1.0, 11.0])
    log_a = model.parts(q, u)[0]
    assert log_a[0] == pytest.approx(np.log(0.2) + 0.4 * 0.5 * np.log(2.0))
    assert log_a[1] == pytest.approx(np.log(0.2) + 0.4 * 10.0, abs=1e-6)


def test_bent_level_follows_a_power_of_the_ramp():
    # tau flat at 0.17 ns for fast ramps and 0.17 (r / 0.3)^0.4 above 0.3 ns, at light load only.
    ramps = np.geomspace(0.0167, 2.5, 8)
    tau = np.maximum(0.17, 0.17 * (ramps / 0.3) ** 0.4)
    x = np.stack([ramps, np.zeros(8), np.zeros(8)], axis=-1)
    bent = Knee((4, 0, 2, 1), True, bent=True).fit(x, tau)
    cubic = Knee((4, 0, 2, 1), True).fit(x, tau)
    assert np.max(np.abs(bent.predict(x) / tau - 1)) < 0.02
    assert np.max(np.abs(bent.predict(x) / tau - 1)) < np.max(np.abs(cubic.predict(x) / tau - 1))


def test_rounds_within_keeps_rounds_that_fit():
    # 16 points of round 0 on a base grid of 64, 4 of round 1 and 4 of round 2 on a refined table
    # of 81 points (20.25 allowed).
    rounds = [0] * 16 + [1] * 4 + [2] * 4
    assert rounds_within(rounds, 64, 81, 0.25, "arc") == 1
    assert rounds_within(rounds, 64, 96, 0.25, "arc") == 2
    assert rounds_within(rounds, 64, 95, 0.25, "arc") == 1


def test_rounds_within_fails_when_the_first_round_is_too_many():
    with pytest.raises(FitError, match="16 training points exceed 0.25 of the 63"):
        rounds_within([0] * 16, 63, 63, 0.25, "arc")


def test_candidates_are_the_grid_and_its_midpoints():
    points = candidate_points([0.01, 0.04, 0.16], [0.001, 0.004])
    assert len(points) == 6 + 2 * 2 + 3 * 1
    assert (pytest.approx(0.02), 0.004) in [(pytest.approx(s), l) for s, l in points]
    assert (0.16, pytest.approx(0.002)) in [(s, pytest.approx(l)) for s, l in points]
    assert len(set(points)) == len(points)


def test_start_that_overflows_is_dropped():
    # A start with a huge level makes the exponentials overflow; the fit goes on from the others.
    ramps = np.geomspace(0.0167, 2.5, 8)
    x = np.stack([ramps, np.zeros(8), np.zeros(8)], axis=-1)
    tau = np.full(8, 0.17)
    model = Knee((4, 0, 2, 1), True)
    bad = np.zeros(model.count())
    bad[0] = 800.0
    good = np.zeros(model.count())
    good[0] = np.log(0.17)
    starts = model.starts
    model.starts = lambda tau: [bad, good]
    model.fit(x, tau)
    model.starts = starts
    assert model.predict(x) == pytest.approx(tau, rel=1e-3)


def test_no_finite_start_fails():
    ramps = np.geomspace(0.0167, 2.5, 8)
    x = np.stack([ramps, np.zeros(8), np.zeros(8)], axis=-1)
    model = Knee((4, 0, 2, 1), True)
    bad = np.zeros(model.count())
    bad[0] = 800.0
    model.starts = lambda tau: [bad]
    with pytest.raises(FitError, match="no start gave a finite fit"):
        model.fit(x, np.full(8, 0.17))


def test_training_records_read_and_refused():
    good = {"slew": 0.01, "load": 0.0005, "tmpw": 0.24, "round": 0}
    train = {"tmpw": {"A_X_pos": {"high": [good]}}}
    assert training_records(train, "A_X_pos", "high", "arc") == [good]
    with pytest.raises(FitError, match="no training points"):
        training_records(train, "A_X_pos", "low", "arc")
    old_format = {"tmpw": {"A_X_pos": {"high": [{"i": 0, "j": 0, "tmpw": 0.24}]}}}
    with pytest.raises(FitError, match="does not hold exactly"):
        training_records(old_format, "A_X_pos", "high", "arc")
    for garbled in ("0.24", float("nan"), None):
        with pytest.raises(FitError, match="nand2_1 B_Y_neg high: .*not a finite number"):
            training_records({"tmpw": {"A_X_pos": {"high": [{**good, "tmpw": garbled}]}}}, "A_X_pos", "high",
                             "nand2_1 B_Y_neg high")
