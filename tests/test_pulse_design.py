from collections import Counter

import numpy as np
import pytest

from dapwis.design import base_grid, training_design, twenty_point_design
from dapwis.pulse import PulseError, interpret
from dapwis.surrogate import FitError, check_training_fraction, rounds_within

POINT = {"slew": 0.0613, "load": 0.00452, "upper": 180.0, "settle": 900.0, "transition": 40.0}
TRIALS = [
    {"p": 0.0, "phase": 0.0, "width": 37.5, "margin": -0.4, "width_out": 0.0, "vend": 0.0},
    {"p": 0.0, "phase": 1.0, "width": 180.0, "margin": -0.2, "width_out": 0.0, "vend": 0.0},
    {"p": 1.0, "phase": 0.0, "width": 999.0, "margin": 0.5, "width_out": 0.0, "vend": 0.0},
]


def result(status, halved=6.0):
    return {"p": 0.0, "status": float(status), "upper": 52.25, "lower": 51.0, "doubled": 0.0, "halved": halved}


# TRAINING DESIGN

def test_training_design():
    design = training_design(8, 8)
    assert len(design) == 16
    assert len(design) <= 64 // 4
    assert len(set(design)) == 16
    assert Counter(i for i, _ in design) == {i: 2 for i in range(8)}
    assert Counter(j for _, j in design) == {j: 2 for j in range(8)}
    assert {(0, 0), (0, 7), (7, 0), (7, 7)} <= set(design)


@pytest.mark.parametrize("design, rows, columns", [(training_design, 7, 7), (training_design, 8, 6),
                                                   (twenty_point_design, 8, 8), (twenty_point_design, 9, 10)])
def test_design_bad_grid(design, rows, columns):
    with pytest.raises(ValueError):
        design(rows, columns)


def test_twenty_point_design():
    design = twenty_point_design(9, 9)
    assert len(design) == len(set(design)) == 20
    assert min(Counter(i for i, _ in design).values()) == 2
    assert min(Counter(j for _, j in design).values()) == 2
    assert set(Counter(i for i, _ in design)) == set(range(9))
    assert {(0, 0), (0, 8), (8, 0), (8, 8)} <= set(design)
    assert Counter(i for i, _ in design)[8] == Counter(i for i, _ in design)[6] == 3


# BASE GRID

def test_twenty_points_refused_on_79_taken_on_80():
    count = len(twenty_point_design(9, 9))
    with pytest.raises(FitError, match="79"):
        check_training_fraction(count, 79, 0.25, "nokit_1")
    check_training_fraction(count, 80, 0.25, "nokit_1")


def test_refinement_does_not_lend_the_first_round_points():
    # 20 first-round points and 10 later ones on a base grid of 79 or 80 points, refined to 200.
    rounds = [0] * 20 + [1] * 10
    with pytest.raises(FitError, match="79"):
        rounds_within(rounds, 79, 200, 0.25, "arc")
    assert rounds_within(rounds, 80, 200, 0.25, "arc") == 1
    assert rounds_within(rounds, 80, 119, 0.25, "arc") == 0


SETTINGS = {"twenty_point": {"families": ["nand2"], "slews": 9, "loads": 9}}
SLEWS = list(np.geomspace(0.01, 1.5, 8))
LOADS = list(np.geomspace(0.0005, 0.14, 8))


def test_base_grid_of_a_twenty_point_family():
    slews, loads, design = base_grid(SETTINGS, "nand2_4", SLEWS, LOADS)
    assert (len(slews), len(loads)) == (9, 9)
    assert (slews[0], slews[-1], loads[0], loads[-1]) == (SLEWS[0], SLEWS[-1], LOADS[0], LOADS[-1])
    assert np.allclose(np.diff(np.log(slews)), np.log(slews[1] / slews[0]))
    assert design == twenty_point_design(9, 9)


def test_base_grid_of_another_family():
    slews, loads, design = base_grid(SETTINGS, "nokit_1", SLEWS, LOADS)
    assert (slews, loads) == (SLEWS, LOADS)
    assert design == training_design(8, 8)


def test_base_grid_too_small_for_twenty_points():
    settings = {"twenty_point": {"families": ["nand2"], "slews": 9, "loads": 8}}
    with pytest.raises(ValueError):
        base_grid(settings, "nand2_1", SLEWS, LOADS)


# DECK RESULTS

def test_flat_input_passes():
    with pytest.raises(PulseError, match="flat input passes"):
        interpret(result(1, halved=0.0), TRIALS, POINT, "run")


def test_negative_tmpw_kept():
    assert interpret({**result(0), "upper": -5.75}, TRIALS, POINT, "run") == -5.75


def test_measured():
    assert interpret(result(0), TRIALS, POINT, "run") == 52.25


@pytest.mark.parametrize("status", [1, 2, 3, 4])
def test_failed_status(status):
    with pytest.raises(PulseError) as caught:
        interpret(result(status), TRIALS, POINT, "run")
    message = str(caught.value)
    assert "0.0613" in message
    assert "0.00452" in message
    assert "w=37.5" in message
    assert "w=180.0" in message
    assert "w=999.0" not in message


def test_no_halving():
    with pytest.raises(PulseError):
        interpret(result(0, halved=0.0), TRIALS, POINT, "run")
