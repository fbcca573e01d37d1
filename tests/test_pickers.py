import numpy as np
import pytest

from dapwis.nominal import (NominalError, edges_to_tables, max_load_from, slowest, smallest_max_load,
                            switching_level)
from dapwis.pulse import PulseError, widest
from dapwis.simulate import SimulationError, place
from dapwis.surrogate import FitError, check_training_fraction
from dapwis.verify.pulse import worst_row
from dapwis.verify.readback import VerifyError


# WORST VERIFY POINT

def row(name, of_bound):
    return {"name": name, "of_bound": of_bound}


def test_worst_row_both_orders():
    assert worst_row([row("a", 0.5), row("b", 0.9)])["name"] == "b"
    assert worst_row([row("b", 0.9), row("a", 0.5)])["name"] == "b"


def test_worst_row_first_of_equals():
    assert worst_row([row("a", 0.7), row("b", 0.7)])["name"] == "a"


def test_worst_row_empty():
    with pytest.raises(VerifyError):
        worst_row([])


# SLOWEST SIDE STATE

def tables(value):
    return {"cell_rise": np.array([[value, 1.0], [2.0, 3.0]])}


def test_slowest_both_orders():
    assert slowest([tables(0.4), tables(0.5)])["cell_rise"][0, 0] == 0.5
    assert slowest([tables(0.5), tables(0.4)])["cell_rise"][0, 0] == 0.5


def test_slowest_point_by_point():
    first = {"cell_rise": np.array([[1.0, 5.0]])}
    second = {"cell_rise": np.array([[2.0, 4.0]])}
    assert slowest([first, second])["cell_rise"].tolist() == [[2.0, 5.0]]


def test_slowest_needs_a_state():
    with pytest.raises(ValueError):
        slowest([])


# SIDE STATE KEPT FOR TMPW

def test_widest_both_orders():
    assert widest([[240.0, 10.0], [250.0, 5.0]], "arc").tolist() == [250.0, 10.0]
    assert widest([[250.0, 5.0], [240.0, 10.0]], "arc").tolist() == [250.0, 10.0]


def test_widest_keeps_negative_values():
    assert widest([[-6.0], [-4.5]], "arc").tolist() == [-4.5]


def test_widest_refuses_missing_point():
    with pytest.raises(PulseError, match="no result"):
        widest([[240.0, np.nan], [250.0, 5.0]], "arc")
    with pytest.raises(PulseError, match="no side state"):
        widest(np.zeros((0, 2)), "arc")


# SWITCHING LEVEL AND MAXIMUM LOAD OVER STATES

def test_switching_level_both_orders():
    assert switching_level([0.79, 0.83], "high") == 0.83
    assert switching_level([0.83, 0.79], "high") == 0.83
    assert switching_level([0.79, 0.83], "low") == 0.79
    assert switching_level([0.83, 0.79], "low") == 0.79
    with pytest.raises(NominalError):
        switching_level([], "high")


def test_smallest_max_load_both_orders():
    assert smallest_max_load([0.14e-12, 0.13e-12]) == 0.13e-12
    assert smallest_max_load([0.13e-12, 0.14e-12]) == 0.13e-12
    with pytest.raises(NominalError):
        smallest_max_load([])


# TRAINING FRACTION

def test_training_fraction_at_quarter():
    check_training_fraction(16, 64, 0.25, "arc")


def test_training_fraction_just_past_quarter():
    with pytest.raises(FitError, match="17 training points exceed 0.25"):
        check_training_fraction(17, 64, 0.25, "arc")


# DECK RESULTS BY POINT NUMBER

def results(*numbers):
    return [{"p": float(k), "value": 10.0 * k} for k in numbers]


def test_place_by_point_number():
    assert [r["value"] for r in place(results(1, 0, 2), 3, "deck")] == [0.0, 10.0, 20.0]


def test_place_point_twice_and_one_never():
    # The deck reported point 0 twice and point 1 never.
    with pytest.raises(SimulationError, match="point 0 reported twice"):
        place(results(0, 0), 2, "deck")


def test_place_missing_point():
    with pytest.raises(SimulationError, match="deck: no result for point 1"):
        place(results(0, 2), 3, "deck")


def test_place_point_outside_deck():
    with pytest.raises(SimulationError, match="outside"):
        place(results(0, 1, 3), 3, "deck")


# MAXIMUM LOAD

TARGET = 1.5e-9


def bisection(rows):
    return [{"k": k, "load": load, "trans": trans} for k, (load, trans) in enumerate(rows)]


def test_max_load_is_largest_load_below_target():
    rows = bisection([(1e-15, 0.02e-9), (2e-12, 20e-9), (1.4e-13, 1.49e-9), (1.45e-13, 1.51e-9), (1.42e-13, 1.4999e-9)])
    assert max_load_from(rows, TARGET) == 1.42e-13


def test_max_load_just_past_target_is_refused():
    rows = bisection([(1e-15, 0.02e-9), (2e-12, 20e-9), (1.5e-13, 1.5001e-9)])
    with pytest.raises(NominalError):
        max_load_from(rows, TARGET)


def test_max_load_bracket_must_hold():
    with pytest.raises(NominalError, match="smallest load"):
        max_load_from(bisection([(1e-15, 1.6e-9), (2e-12, 20e-9)]), TARGET)
    with pytest.raises(NominalError, match="largest load"):
        max_load_from(bisection([(1e-15, 0.02e-9), (2e-12, 1.4e-9)]), TARGET)


# EDGE READING

def edge_row(vstart, vsettled, vfinal):
    return {"delay1": 1e-10, "trans1": 5e-11, "delay2": 2e-10, "trans2": 6e-11,
            "vstart": vstart, "vsettled": vsettled, "vfinal": vfinal}


class Header:
    vdd = 1.8
    numbers = {"slew_derate_from_library": 1.0}


class Flow:
    header = Header()


ARC = {"name": "A_X_pos", "sense": "positive_unate"}


def test_edges_settled_just_inside():
    tables = edges_to_tables(Flow(), ARC, [edge_row(0.0, 1.8 - 0.035, 0.035)], (1, 1))
    assert tables["cell_rise"][0, 0] == pytest.approx(0.1)
    assert tables["cell_fall"][0, 0] == pytest.approx(0.2)


def test_edges_not_settled_just_past():
    with pytest.raises(NominalError, match="did not settle"):
        edges_to_tables(Flow(), ARC, [edge_row(0.0, 1.8 - 0.037, 0.0)], (1, 1))
    with pytest.raises(NominalError, match="did not settle"):
        edges_to_tables(Flow(), ARC, [edge_row(0.0, 1.8, 0.037)], (1, 1))


def test_edges_against_sense():
    with pytest.raises(NominalError, match="against its sense"):
        edges_to_tables(Flow(), ARC, [edge_row(1.8, 0.0, 1.8)], (1, 1))


# DECKS PER GROUP

@pytest.mark.parametrize("workers", [1, 2, 8])
def test_deck_split_runs_every_point_once(workers):
    from dapwis.simulate import deck_split
    sizes = [37, 1, 0, 64, 5]
    split = deck_split(sizes, workers)
    for size, parts in zip(sizes, split):
        assert sorted(k for part in parts for k in part) == list(range(size))
        assert all(parts)
    decks = sum(len(parts) for parts in split)
    assert len(split[0]) >= 1 and decks >= len([size for size in sizes if size])
    assert decks <= 3 * workers + len(sizes)


def test_deck_split_follows_the_workers():
    from dapwis.simulate import deck_split
    assert [len(parts) for parts in deck_split([64, 64], 8)] == [12, 12]
    assert [len(parts) for parts in deck_split([64, 64], 2)] == [3, 3]
    assert [len(parts) for parts in deck_split([64, 64], 1)] == [2, 2]
    assert [len(parts) for parts in deck_split([7, 7], 8, per_worker=1)] == [4, 4]


def test_deck_split_keeps_the_least_points():
    from dapwis.simulate import deck_split
    assert [len(parts) for parts in deck_split([100, 20], 8, least=16)] == [6, 1]
    assert [len(parts) for parts in deck_split([5, 3], 8, least=16)] == [1, 1]
    assert [len(parts) for parts in deck_split([32, 32], 8, least=16)] == [2, 2]
    assert [len(parts) for parts in deck_split([32, 31], 8, least=16)] == [2, 1]


def test_deck_split_keeps_the_most_points():
    from dapwis.simulate import deck_split
    split = deck_split([1470, 10], 1, per_worker=1, most=997)
    assert [len(parts) for parts in split] == [2, 1]
    assert max(len(part) for part in split[0]) <= 997
    assert [len(parts) for parts in deck_split([997, 10], 1, per_worker=1, most=997)] == [1, 1]
    assert [len(parts) for parts in deck_split([998, 10], 1, per_worker=1, most=997)] == [2, 1]
    assert [len(parts) for parts in deck_split([64, 64], 8)] == [len(parts) for parts in
                                                                 deck_split([64, 64], 8, most=997)]


def test_deck_split_refuses_a_negative_size():
    from dapwis.simulate import deck_split
    with pytest.raises(SimulationError):
        deck_split([4, -1], 2)
