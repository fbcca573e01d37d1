from collections import Counter

import pytest

from dapwis.design import training_design
from dapwis.pulse import PulseError, interpret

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


@pytest.mark.parametrize("rows, columns", [(7, 7), (8, 6)])
def test_training_design_bad_grid(rows, columns):
    with pytest.raises(ValueError):
        training_design(rows, columns)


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
