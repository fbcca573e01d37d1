import itertools
import json
import re
from types import SimpleNamespace

import numpy as np
import pytest

from dapwis.flow import write_json
from dapwis.study import final_path, judge_table, today_path, width_final_judge

SLEWS, LOADS, WIDTHS = [0.01, 0.03, 0.1], [0.001, 0.004, 0.01], [0.005, 0.02, 0.08, 0.3]
AXES = [SLEWS, LOADS, WIDTHS]
DESIGN = [(0, 0, 0), (1, 1, 1), (2, 2, 0), (2, 0, 3)]
PERCENT, PICOSECONDS = 5.0, 2.0
SPEC = {"heldout_error_pct": PERCENT, "heldout_error_ps": PICOSECONDS}
CELL = "clkdlybuf4s25_2"


def surface(slews, loads, widths):
    # Output widths in ns, linear on every axis and at least 107 ps, so that 5% is beyond the 2 ps floor.
    s, l, u = np.meshgrid(slews, loads, widths, indexing="ij")
    return 0.1 + s + 2.0 * l + u


def tables(measured, axes=AXES, design=DESIGN):
    return {"axes": axes, "values": measured.copy(), "design": list(design)}, {"axes": axes, "values": measured.copy()}


def judged(table, today, measured):
    return judge_table("table", measured, table, today, PERCENT, PICOSECONDS)


# JUDGE

def test_table_equal_to_the_grid_has_no_miss():
    measured = surface(*AXES)
    result = judged(*tables(measured), measured)
    assert result["points"] == measured.size - len(DESIGN)
    for method in ("new", "today"):
        assert result[method]["misses"] == 0 and result[method]["ratio"] == 0.0


def test_entry_just_beyond_the_bound_is_the_one_miss_and_the_worst():
    # 5% of the measured value plus 0.01 ps misses; 5% less 0.01 ps at another point does not.
    measured = surface(*AXES)
    table, today = tables(measured)
    table["values"][1, 2, 3] = measured[1, 2, 3] * 1.05 + 1e-5
    table["values"][0, 1, 2] = measured[0, 1, 2] * 1.05 - 1e-5
    result = judged(table, today, measured)
    assert result["new"]["misses"] == 1 and result["new"]["ratio"] > 1
    assert result["new"]["place"] == (SLEWS[1], LOADS[2], WIDTHS[3])
    assert result["new"]["table"] == pytest.approx(measured[1, 2, 3] * 1.05 + 1e-5)
    assert result["today"]["misses"] == 0


@pytest.mark.parametrize("sizes", [(1.5, 3.0), (3.0, 1.5)])
def test_worst_of_two_misses_is_the_larger(sizes):
    measured = surface(*AXES)
    table, today = tables(measured)
    points = [(0, 2, 1), (2, 1, 2)]
    for point, size in zip(points, sizes):
        table["values"][point] = measured[point] * (1 + size * PERCENT / 100)
    result = judged(table, today, measured)
    larger = points[int(np.argmax(sizes))]
    assert result["new"]["misses"] == 2 and result["new"]["ratio"] == pytest.approx(3.0)
    assert result["new"]["place"] == tuple(axis[i] for axis, i in zip(AXES, larger))


def test_today_read_off_its_grid_in_the_last_interval():
    # The one point judged lies between today's slews and loads, in the last interval of each of
    # today's axes, on a table whose corners all differ.
    today_axes = [[0.01, 0.02, 0.1], [0.001, 0.002, 0.01], [0.005, 0.01, 0.3]]
    values = 0.1 + 0.01 * np.arange(27, dtype=float).reshape(3, 3, 3) ** 1.3
    axes = [[0.01, 0.04, 0.1], [0.001, 0.008, 0.01], [0.005, 0.02, 0.16, 0.3]]
    point = (1, 1, 2)
    design = [p for p in itertools.product(range(3), range(3), range(4)) if p != point]
    x, y, z = (0.04 - 0.02) / 0.08, (0.008 - 0.002) / 0.008, (0.16 - 0.01) / 0.29
    expected = sum((x if a else 1 - x) * (y if b else 1 - y) * (z if c else 1 - z) * values[1 + a, 1 + b, 1 + c]
                   for a, b, c in itertools.product((0, 1), repeat=3))
    measured = np.full((3, 3, 4), expected)
    table = {"axes": axes, "values": measured.copy(), "design": design}
    result = judged(table, {"axes": today_axes, "values": values}, measured)
    assert result["points"] == 1 and result["today"]["place"] == (0.04, 0.008, 0.16)
    assert result["today"]["table"] == pytest.approx(expected, rel=1e-12)
    assert result["today"]["misses"] == 0


def test_measured_points_of_the_design_are_left_out():
    # The measured grid lies far off both tables at the design's points, which are not judged.
    measured = surface(*AXES)
    table, today = tables(measured)
    for point in DESIGN:
        measured[point] *= 3
    result = judged(table, today, measured)
    assert result["points"] == measured.size - len(DESIGN)
    assert result["new"]["misses"] == 0 and result["today"]["misses"] == 0


def test_point_outside_todays_axes_fails():
    measured = surface(*AXES)
    table, _ = tables(measured)
    today = {"axes": [[0.02, 0.03, 0.1], LOADS, WIDTHS], "values": surface([0.02, 0.03, 0.1], LOADS, WIDTHS)}
    with pytest.raises(ValueError, match="table: a point of the final grid lies outside today's axes"):
        judged(table, today, measured)


# STUDY FILES

def write_tree(build):
    # One delay cell with one arc, judged from its fit results, its measured grid and today's tables.
    flow = SimpleNamespace(build=build, cell_set="library", config={"pulse": {"twenty_point": {"families": ["nor2"]}}},
                           corner_dir=lambda cell: build / "tt" / cell, pulse_cells=lambda cells: list(cells))
    measured = surface(*AXES)
    table = {"index_1": SLEWS, "index_2": LOADS, "index_3": WIDTHS, "values": measured.tolist(), "added": [1, 0, 0],
             "added_sites": 3, "placed": [[s, l, 0.2 + s] for s in SLEWS for l in LOADS], "capped": []}
    today_slews = [SLEWS[0], SLEWS[2]]
    today = {**table, "index_1": today_slews, "values": surface(today_slews, LOADS, WIDTHS).tolist()}
    design = [list(point) for point in DESIGN]
    write_json(build / "tt" / CELL / "arcs.json", {"cell": CELL, "arcs": [{"name": "A_X_pos"}]})
    write_json(build / "tt" / CELL / "pulse_tables.json", {
        "tables": {"A_X_pos": {f"pulse_width_out_{p}": table for p in ("high", "low")}},
        "width_design": {"A_X_pos": {"high": design, "low": design}}})
    today_design = [[0, 0, 0], [1, 1, 1]]
    write_json(today_path(flow, CELL), {"cell": CELL, "tables": {"A_X_pos": {
        f"pulse_width_out_{p}": today for p in ("high", "low")}}, "width_design": {"A_X_pos": {
            "high": today_design, "low": today_design}}})
    grid = {"index_1": SLEWS, "index_2": LOADS, "index_3": WIDTHS,
            "tmpw": [[0.2 + s for _ in LOADS] for s in SLEWS], "width_out": measured.tolist()}
    write_json(final_path(flow, CELL), {"cell": CELL, "tables": {"A_X_pos": {"high": grid, "low": grid}}})
    return flow


def damage(path, change):
    data = json.loads(path.read_text())
    change(data)
    write_json(path, data)


def test_judge_of_the_study_files_by_table_family_and_method(tmp_path):
    lines = width_final_judge(write_tree(tmp_path), [CELL], SPEC)
    points = 3 * 3 * 4 - len(DESIGN)
    assert lines[0] == f"{CELL} A_X_pos pulse_width_out_high: final axes 3x3x4, 3 added sites, {points} points judged"
    assert lines[2].startswith(f"{CELL} A_X_pos pulse_width_out_high: today's method on its 2x3x4 axes: 0 misses")
    assert any(line.startswith(f"study width final: new method on the delay cells: 0 of {2 * points} points miss")
               for line in lines)
    assert lines[-2:] == [
        f"study width final: new method: 0 of {2 * points} points miss over 2 tables, worst 0.00 of the bound",
        f"study width final: today's method: 0 of {2 * points} points miss over 2 tables, worst 0.00 of the bound"]


GRID = lambda flow: final_path(flow, CELL)
TODAY = lambda flow: today_path(flow, CELL)
FIT = lambda flow: flow.corner_dir(CELL) / "pulse_tables.json"


@pytest.mark.parametrize("file, change, message", [
    (GRID, lambda path: path.unlink(), "not found"),
    (TODAY, lambda path: path.unlink(), "not found"),
    (GRID, lambda path: path.write_text('{"cell": "clkdlybuf4s25_2", "tables": {'), "does not parse"),
    (TODAY, lambda path: path.write_text("[]\n]"), "does not parse"),
    (GRID, lambda path: damage(path, lambda d: d["tables"]["A_X_pos"].pop("low")), "no measured grid that parses"),
    (GRID, lambda path: damage(path, lambda d: d["tables"]["A_X_pos"]["high"]["width_out"].pop()),
     "does not match its axes"),
    (GRID, lambda path: damage(path, lambda d: d["tables"]["A_X_pos"]["high"]["width_out"][1][2].__setitem__(3, 0.0)),
     "holds a value that is no width"),
    (GRID, lambda path: damage(path, lambda d: d["tables"]["A_X_pos"]["high"]["tmpw"][0].__setitem__(1, 0.3)),
     "other axes or placements"),
    (TODAY, lambda path: damage(path, lambda d: d["tables"]["A_X_pos"].pop("pulse_width_out_high")),
     "no output width table that parses"),
    (TODAY, lambda path: damage(path, lambda d: d["tables"]["A_X_pos"]["pulse_width_out_low"]["values"].pop()),
     "do not match the axes"),
    (FIT, lambda path: damage(path, lambda d: d["width_design"]["A_X_pos"]["low"].append([3, 0, 0])),
     "lies off the axes"),
])
def test_missing_or_garbled_study_file_fails_with_the_file_named(tmp_path, file, change, message):
    flow = write_tree(tmp_path)
    path = file(flow)
    change(path)
    with pytest.raises(ValueError, match=f"{re.escape(str(path))}.*{message}"):
        width_final_judge(flow, [CELL], SPEC)


# MEASURED FINAL GRID

def write_cell(build):
    # A single-state arc and an arc with two side states, each with its final axes and placements.
    flow = SimpleNamespace(build=build, cell_set="library", config={}, corner_dir=lambda cell: build / "tt" / cell,
                           netlist_path=lambda cell: build / "netlists" / f"{cell}.spice",
                           pulse_cells=lambda cells: list(cells))
    write_json(build / "netlists" / f"{CELL}.json", {"cell": CELL})
    write_json(build / "tt" / CELL / "nominal.json", {})
    arcs = [{"name": "A_X_pos", "states": [{}]}, {"name": "B_X_pos", "states": [{}, {}]}]
    write_json(build / "tt" / CELL / "arcs.json", {"cell": CELL, "arcs": arcs})
    table = {"index_1": SLEWS, "index_2": LOADS, "index_3": WIDTHS, "values": surface(*AXES).tolist(),
             "added_sites": 3, "placed": [[s, l, 0.2 + s + l] for s in SLEWS for l in LOADS]}
    design = {p: [list(point) for point in DESIGN] for p in ("high", "low")}
    write_json(build / "tt" / CELL / "pulse_tables.json", {
        "tables": {arc["name"]: {f"pulse_width_out_{p}": table for p in ("high", "low")} for arc in arcs},
        "width_design": {arc["name"]: design for arc in arcs}})
    return flow


class StubNominalSet:
    def __init__(self, members):
        pass

    def fetch(self, wanted, tag):
        return 0


@pytest.fixture
def stub_decks(monkeypatch):
    from dapwis import study
    calls = {"bisected": [], "trials": [], "shift": 0.0}

    def measure_many(flow, info, requests, stage, tag, kept=False):
        calls["bisected"] += requests
        tmpw = [[point["expected"] + (calls["shift"] if k == 4 else 0.0) for k, point in enumerate(points)]
                for _, _, points, _ in requests]
        return tmpw, [[1] * len(points) for _, _, points, _ in requests]

    def measure_widths(flow, requests, stage, tag):
        calls["trials"] += requests
        return [[[w + 100.0 for w in point["widths"]] for point in points] for _, _, points, _, _ in requests]

    monkeypatch.setattr(study, "NominalPoints", lambda *args: None)
    monkeypatch.setattr(study, "NominalSet", StubNominalSet)
    monkeypatch.setattr(study, "settings_at", lambda flow, nominal_points, name, s, l: {"slew": s, "load": l})
    monkeypatch.setattr(study, "measure_many", measure_many)
    monkeypatch.setattr(study, "measure_widths", measure_widths)
    return calls


def test_final_grid_measured_at_the_placed_tmpw_in_the_kept_side_state(tmp_path, stub_decks):
    from dapwis.study import final_grid
    flow = write_cell(tmp_path)
    assert final_grid(flow, [CELL]) == [final_path(flow, CELL)]

    # Only the two-state arc is bisected again, at the width bracket around the placed tmpw.
    assert [(arc["name"], polarity) for arc, polarity, _, _ in stub_decks["bisected"]] == [
        ("B_X_pos", "high"), ("B_X_pos", "low")]
    point = stub_decks["bisected"][0][2][4]
    assert point["final"] == 0.025 and point["expected"] == pytest.approx(1e3 * (0.2 + SLEWS[1] + LOADS[1]))
    states = {(arc["name"], polarity): kept for arc, polarity, _, _, kept in stub_decks["trials"]}
    assert states[("A_X_pos", "high")] == [0] * 9 and states[("B_X_pos", "low")] == [1] * 9

    data = json.loads(final_path(flow, CELL).read_text())
    grid = data["tables"]["B_X_pos"]["high"]
    assert grid["index_1"] == SLEWS and grid["tmpw"][2][1] == 0.2 + SLEWS[2] + LOADS[1]
    expected = (1e3 * (0.2 + SLEWS[2] + LOADS[1]) + 1e3 * WIDTHS[3] + 100.0) / 1e3
    assert grid["width_out"][2][1][3] == pytest.approx(expected, rel=1e-12)


def test_final_grid_takes_a_tmpw_bisected_again_one_cell_away(tmp_path, stub_decks):
    from dapwis.study import final_grid
    stub_decks["shift"] = 0.025
    flow = write_cell(tmp_path)
    final_grid(flow, [CELL])
    grid = json.loads(final_path(flow, CELL).read_text())["tables"]["B_X_pos"]["high"]
    assert grid["trial_tmpw"] != grid["tmpw"]
    moved = [(i, j) for i, row in enumerate(grid["tmpw"]) for j, value in enumerate(row)
             if abs(grid["trial_tmpw"][i][j] - value) > 1e-12]
    assert len(moved) == 1 and grid["trial_tmpw"][moved[0][0]][moved[0][1]] == pytest.approx(
        grid["tmpw"][moved[0][0]][moved[0][1]] + 0.025e-3)


def test_final_grid_fails_where_tmpw_bisected_again_moved_two_cells(tmp_path, stub_decks):
    from dapwis.study import final_grid
    stub_decks["shift"] = 0.05
    with pytest.raises(ValueError, match=f"{CELL} B_X_pos pulse_width_out_high: tmpw bisected again at slew 0.03 ns, "
                                         f"load 0.004 pF .* more than one cell"):
        final_grid(write_cell(tmp_path), [CELL])
