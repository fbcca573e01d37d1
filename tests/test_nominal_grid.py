import numpy as np
import pytest

from dapwis import nominal
from dapwis.flow import delay_bound, midpoint
from dapwis.liberty import NLDM_TABLES
from dapwis.nominal import DelayGrid, refine_grids

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]


def plane(slew, load):
    return 0.02 + 0.3 * slew + 2.0 * load + 1.5 * slew * load


def grid_of(function, slews=SLEWS, loads=LOADS, cap=8):
    tables = {t: [[function(s, l) for l in loads] for s in slews] for t in NLDM_TABLES}
    return DelayGrid("cell A_Y_neg", slews, loads, tables, 5.0, 2.0, cap)


def measure_with(function):
    # Stands in for the nominal decks: every table takes the function's value.
    def measure(flow, info, requests, max_load, stage, tag):
        return [{t: [function(s, l) for s, l in points] for t in NLDM_TABLES} for _, points, _, _ in requests]
    return measure


def bent_last_slew(extra):
    # A bilinear plane plus a bump that vanishes on the grid and peaks at the last slew interval's
    # midpoint, at every load.
    def function(slew, load):
        a, b = SLEWS[-2], SLEWS[-1]
        bump = 0.0
        if a < slew < b:
            bump = extra * (slew - a) * (b - slew) / ((midpoint(a, b) - a) * (b - midpoint(a, b)))
        return plane(slew, load) + bump
    return function


# MIDPOINT TEST

def test_bilinear_table_needs_no_point():
    grid = grid_of(plane)
    for point in grid.candidates():
        grid.hold([point], {t: [plane(*point)] for t in NLDM_TABLES})
    assert grid.misses() == {}


@pytest.mark.parametrize("share, splits", [(1.001, True), (0.999, False)])
def test_half_bound_by_the_percentage(share, splits):
    # At the midpoint 0.3162 ns of the last interval and 10 fF, a value of 0.14 ns has a bound of
    # 7 ps, half of it 3.5 ps.
    a, b = SLEWS[-2], SLEWS[-1]
    mid = midpoint(a, b)
    grid = grid_of(plane)
    for point in grid.candidates():
        grid.hold([point], {t: [plane(*point)] for t in NLDM_TABLES})
    reading = plane(a, LOADS[1]) + (plane(b, LOADS[1]) - plane(a, LOADS[1])) * (mid - a) / (b - a)
    value = reading / (1 - share * 0.025)
    grid.hold([(mid, LOADS[1])], {t: [value] for t in NLDM_TABLES})
    found = grid.misses()
    assert (("slew", a, b) in found) is splits
    if splits:
        assert found[("slew", a, b)] == pytest.approx(share, rel=1e-6)


@pytest.mark.parametrize("share, splits", [(1.001, True), (0.999, False)])
def test_half_bound_by_the_picosecond_floor(share, splits):
    # Small values, where 5% is under 2 ps, split at 1 ps.
    small = lambda s, l: 0.001 + 0.002 * s + 0.01 * l
    grid = grid_of(small)
    for point in grid.candidates():
        grid.hold([point], {t: [small(*point)] for t in NLDM_TABLES})
    a, b = LOADS[0], LOADS[1]
    mid = midpoint(a, b)
    grid.hold([(SLEWS[0], mid)], {t: [small(SLEWS[0], mid) + share * 0.001] for t in NLDM_TABLES})
    assert (("load", a, b) in grid.misses()) is splits


def test_transition_table_alone_splits():
    grid = grid_of(plane)
    for point in grid.candidates():
        values = {t: [plane(*point)] for t in NLDM_TABLES}
        if point == (midpoint(0.01, 0.1), LOADS[2]):
            values["fall_transition"] = [plane(*point) * 1.2]
        grid.hold([point], values)
    assert list(grid.misses()) == [("slew", 0.01, 0.1)]


# CAP AND ORDER

@pytest.mark.parametrize("first, second", [(3.0, 2.0), (2.0, 3.0)])
def test_worst_interval_first_at_the_cap(first, second):
    grid = grid_of(plane, cap=1)
    grid.added["slew"] = 0
    grid.split({("slew", 0.01, 0.1): first, ("slew", 0.1, 1.0): second})
    taken = midpoint(0.01, 0.1) if first > second else midpoint(0.1, 1.0)
    left = (0.1, 1.0) if first > second else (0.01, 0.1)
    assert grid.slews == sorted(SLEWS + [taken])
    assert len(grid.capped) == 1 and f"{left[0]:.4g} to {left[1]:.4g} ns still needs a point" in grid.capped[0]
    assert f"({min(first, second) / 2:.2f} of the bound" in grid.capped[0]
    assert not grid.settled


def test_split_with_nothing_found_settles():
    grid = grid_of(plane)
    grid.split({})
    assert grid.settled and grid.slews == SLEWS and grid.loads == LOADS


# ROUNDS

def test_rounds_refine_the_bent_interval_only(monkeypatch):
    function = bent_last_slew(0.02)
    monkeypatch.setattr(nominal, "measure_points", measure_with(function))
    grid = grid_of(function)
    rounds, simulated = refine_grids(None, [(grid, {"name": "A_Y_neg"}, {}, 0.1)])
    assert grid.settled and grid.loads == LOADS
    assert grid.slews[:2] == SLEWS[:2] and len(grid.slews) > 3
    assert all(s > SLEWS[1] for s in grid.slews[2:-1])
    record = grid.tables()
    for i, s in enumerate(record["index_1"]):
        for j, l in enumerate(record["index_2"]):
            assert record["cell_fall"][i][j] == pytest.approx(function(s, l))
    assert record["added_slews"] == len(grid.slews) - 3 and record["capped"] == []
    assert simulated == len(grid.values) - 9 and rounds >= 2


def test_new_slew_and_load_cross_is_simulated(monkeypatch):
    # A slew and a load added in one round meet at a point that no midpoint test simulated.
    def function(slew, load):
        return plane(slew, load) + (0.05 if slew > 0.2 and load > 0.02 else 0.0) * np.sin(slew * load)
    seen = []
    measure = measure_with(function)

    def recording(flow, info, requests, max_load, stage, tag):
        seen.extend(point for _, points, _, _ in requests for point in points)
        return measure(flow, info, requests, max_load, stage, tag)
    monkeypatch.setattr(nominal, "measure_points", recording)
    grid = grid_of(function, cap=1)
    refine_grids(None, [(grid, {"name": "A_Y_neg"}, {}, 0.1)])
    assert all((s, l) in grid.values for s in grid.slews for l in grid.loads)
    assert len(seen) == len(set(seen))


# BOUND

def test_bound_read_from_the_sign_off_limits():
    assert delay_bound() == (5.0, 2.0)


@pytest.mark.parametrize("text", ["", "[limits]\narc_error_pct = 5\n", "[limits]\narc_error_pct = 5\narc_error_ps = 0\n",
                                  "[limits]\narc_error_pct = \"five\"\narc_error_ps = 2\n", "[limits\n"])
def test_garbled_bound_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        delay_bound(path)


def test_missing_bound_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        delay_bound(tmp_path / "limits.toml")
