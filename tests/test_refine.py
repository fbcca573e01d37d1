import numpy as np
import pytest

from dapwis.flow import midpoint
from dapwis.refine import TableRefinement, refine
from dapwis.verify.interpolation import axis_value, interpolate
from dapwis.verify.pulse import check_off_grid, off_grid_points
from dapwis.verify.readback import VerifyError

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.004, 0.016]


class Truth:
    # Stands in for the surrogate: the covariate is the point itself.

    def __init__(self, function):
        self.function = function

    def predict(self, x):
        return np.array([self.function(s, l) for s, l in x])


class NoNominal:
    def fetch(self, wanted):
        return 0


def covariate(nominal, slew, load):
    return [slew, load]


def table(function, cap=8, slews=SLEWS, loads=LOADS):
    base = [[function(s, l) for l in loads] for s in slews]
    return TableRefinement("stub tmpw_high", Truth(function), covariate, slews, loads, base, 5.0, 2.0, cap)


def bump(at, height):
    # 100 ps everywhere, and a bump of the given height at one load.
    return lambda s, l: 0.1 + (height if abs(l / at - 1) < 1e-9 else 0.0)


# ONE ROUND

def test_interval_just_past_half_bound_gains_point():
    # The bound is 5% of the surrogate's 100 + h ps, so a bump h misses half of it when
    # h > 0.025 (100 + h), that is h > 2.5641 ps.
    middle = midpoint(LOADS[0], LOADS[1])
    refinement = table(bump(middle, 0.00257))
    found = refinement.misses(None)
    assert list(found) == [("load", LOADS[0], LOADS[1])]
    refinement.split(found)
    assert refinement.loads == pytest.approx([LOADS[0], middle, LOADS[1], LOADS[2]])
    assert refinement.slews == SLEWS


def test_interval_just_inside_half_bound_gains_none():
    refinement = table(bump(midpoint(LOADS[1], LOADS[2]), 0.00256))
    assert refinement.misses(None) == {}


def test_training_value_off_the_surrogate_gains_none():
    # The table holds 10 ps above the surrogate at one training point, four times the bound.
    refinement = table(lambda s, l: 0.1)
    refinement.hold([(SLEWS[1], LOADS[1])], [0.11])
    assert refinement.misses(None) == {}
    refine(NoNominal(), [("arc", refinement)], {"arc": (SLEWS[0], LOADS[0])})
    final = refinement.table()
    assert final["index_1"] == SLEWS and final["index_2"] == LOADS
    assert final["values"][1][1] == pytest.approx(0.11)


def test_slew_interval_gains_point():
    middle = midpoint(SLEWS[1], SLEWS[2])
    refinement = table(lambda s, l: 0.1 + (0.003 if abs(s / middle - 1) < 1e-9 else 0.0))
    assert list(refinement.misses(None)) == [("slew", SLEWS[1], SLEWS[2])]


# WHOLE REFINEMENT

def test_refinement_fills_added_points_from_the_surrogate():
    middle = midpoint(LOADS[0], LOADS[1])
    refinement = table(bump(middle, 0.004))
    refine(NoNominal(), [("arc", refinement)], {"arc": (SLEWS[0], LOADS[0])})
    final = refinement.table()
    assert final["index_2"] == pytest.approx([LOADS[0], middle, LOADS[1], LOADS[2]])
    assert np.asarray(final["values"])[:, 1] == pytest.approx([0.104] * 3)
    assert final["added_loads"] == 1 and final["added_slews"] == 0
    assert final["capped"] == []


def test_cap_stops_a_step_and_names_it():
    # A step between two load points can never be met by linear interpolation.
    step = 0.0055
    refinement = table(lambda s, l: 0.1 + (0.01 if l > step else 0.0), cap=3)
    refine(NoNominal(), [("arc", refinement)], {"arc": (SLEWS[0], LOADS[0])})
    final = refinement.table()
    assert final["added_loads"] == 3
    assert len(final["index_2"]) == 6
    assert len(final["capped"]) == 1
    assert "stub tmpw_high: load interval" in final["capped"][0]
    assert "cap of 3" in final["capped"][0]


def test_cap_keeps_the_worst_interval():
    first, second = midpoint(LOADS[0], LOADS[1]), midpoint(LOADS[1], LOADS[2])
    refinement = table(lambda s, l: 0.1 + (0.004 if abs(l / first - 1) < 1e-9 else 0.0)
                       + (0.006 if abs(l / second - 1) < 1e-9 else 0.0), cap=1)
    refinement.fill(None, refinement.split(refinement.misses(None)))
    assert refinement.loads == pytest.approx([LOADS[0], LOADS[1], second, LOADS[2]])
    assert "0.001 to 0.004 pF" in refinement.table()["capped"][0]


# OFF-GRID POINTS ON REFINED AXES

REFINED_SLEWS = [0.01, 0.0205, 0.0419, 0.0856, 0.1752, 0.3584, 0.7332, 1.0487, 1.2542, 1.5]
REFINED_LOADS = [0.0005, 0.00112, 0.00251, 0.00563, 0.0126, 0.0189, 0.0283, 0.0424, 0.0635, 0.0950, 0.1422]


def test_off_grid_points_clear_of_index_values():
    points = off_grid_points(REFINED_SLEWS, REFINED_LOADS)
    check_off_grid(points, [REFINED_SLEWS, REFINED_LOADS], "table")
    for _, i, j in points:
        slew, load = axis_value(REFINED_SLEWS, i), axis_value(REFINED_LOADS, j)
        assert min(abs(slew / x - 1) for x in REFINED_SLEWS) >= 0.01
        assert min(abs(load / x - 1) for x in REFINED_LOADS) >= 0.01


def test_off_grid_points_cover_middle_and_last_intervals():
    points = off_grid_points(REFINED_SLEWS, REFINED_LOADS)
    slew_intervals = {int(i) for _, i, _ in points}
    load_intervals = {int(j) for _, _, j in points}
    assert len(REFINED_SLEWS) - 2 in slew_intervals
    assert len(REFINED_LOADS) - 2 in load_intervals
    assert 3 in slew_intervals
    assert 3 in load_intervals


def test_off_grid_point_too_close_fails():
    # Five halvings of one interval leave intervals too narrow for a point 1% clear of both ends.
    crowded = [0.01, 0.1] + [0.1 * 1.5 ** (k / 32) for k in range(1, 32)] + [0.15, 1.0]
    points = [("off", 1.3, 0.0)]
    with pytest.raises(VerifyError, match="within"):
        check_off_grid(points, [crowded, LOADS], "table")


# INTERPOLATION ON A TABLE WITH ITS OWN AXES

OWN_SLEWS = [0.01, 0.05, 0.0707, 1.0]
OWN_LOADS = [0.001, 0.002, 0.01]


def own_table():
    # values[i, j] = 3 + 5 i + 11 j + 2 i j, so no two corners agree
    return np.array([[3.0 + 5 * i + 11 * j + 2 * i * j for j in range(3)] for i in range(4)])


def test_own_axes_inside():
    # u = (0.06 - 0.05) / 0.0207 on interval 1, v = (0.0015 - 0.001) / 0.001 = 1/2 on interval 0
    u = 0.01 / 0.0207
    expected = (1 - u) * 0.5 * 8 + u * 0.5 * 13 + (1 - u) * 0.5 * 21 + u * 0.5 * 28
    assert interpolate(OWN_SLEWS, OWN_LOADS, own_table(), 0.06, 0.0015) == pytest.approx(expected)


def test_own_axes_last_interval():
    # u = (0.5 - 0.0707) / 0.9293 on interval 2, v = (0.006 - 0.002) / 0.008 = 1/2 on interval 1
    u = (0.5 - 0.0707) / 0.9293
    values = own_table()
    expected = ((1 - u) * 0.5 * values[2, 1] + u * 0.5 * values[3, 1]
                + (1 - u) * 0.5 * values[2, 2] + u * 0.5 * values[3, 2])
    assert interpolate(OWN_SLEWS, OWN_LOADS, values, 0.5, 0.006) == pytest.approx(expected)


# STORED NOMINAL POINTS

def test_stored_points_dropped_when_netlist_changes(tmp_path):
    import dataclasses
    import json
    from pathlib import Path

    from dapwis.flow import Flow
    from dapwis.refine import NominalPoints, source_key

    flow = dataclasses.replace(Flow.open(Path(__file__).resolve().parents[1] / "flow.toml"), build=tmp_path)
    flow.netlist_path("buf_1").parent.mkdir(parents=True)
    flow.netlist_path("buf_1").write_text(".subckt buf A X\n.ends\n")
    arcs = [{"name": "A_X_pos", "states": [{}]}]
    nominal = {"max_capacitance": 0.1, "index_1": [0.01], "index_2": [0.0005],
               "timing": {"A_X_pos": {"cell_rise": [[0.1]]}}}
    stored = {"source": source_key(flow, "buf_1"), "values": {"A_X_pos": {"0.02|0.001": {"cell_rise": 0.2}}}}
    flow.corner_dir("buf_1").mkdir(parents=True)
    (flow.corner_dir("buf_1") / "refine_nominal.json").write_text(json.dumps(stored))
    info = {"cell": "buf_1"}
    assert NominalPoints(flow, info, arcs, nominal).get("A_X_pos", "cell_rise", 0.02, 0.001) == 0.2

    flow.netlist_path("buf_1").write_text(".subckt buf A X\n* one length doubled\n.ends\n")
    fresh = NominalPoints(flow, info, arcs, nominal)
    assert "0.02|0.001" not in fresh.values["A_X_pos"]
    assert fresh.get("A_X_pos", "cell_rise", 0.01, 0.0005) == 0.1


def test_extended_axes_hold_the_training_points():
    base = np.array([[1.0, 2.0], [3.0, 4.0]])
    table = TableRefinement("t", None, None, [0.1, 0.4], [0.001, 0.004], base, 5.0, 2.0, 8)
    missing = table.extend([0.2, 0.1], [0.002])
    assert table.slews == [0.1, 0.2, 0.4] and table.loads == [0.001, 0.002, 0.004]
    assert table.added == {"slew": 1, "load": 1}
    assert sorted(missing) == [(0.1, 0.002), (0.2, 0.001), (0.2, 0.002), (0.2, 0.004), (0.4, 0.002)]
    table.hold([(0.2, 0.002)], [7.5])
    assert table.values[(0.2, 0.002)] == 7.5
    assert table.values[(0.1, 0.001)] == 1.0
