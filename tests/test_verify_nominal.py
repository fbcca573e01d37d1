import dataclasses
from pathlib import Path

import numpy as np
import pytest

from dapwis.flow import Flow, midpoint, read_json, write_json
from dapwis.verify.nominal import DELAY_POINTS, delay_points, judge_points, table_line, table_points, verify_nominal
from dapwis.verify.pulse import worst_row

ROOT = Path(__file__).resolve().parents[1]
SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.05, 0.1, 0.2]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ARC = {"related_pin": "A", "pin": "Y", "sense": "negative_unate"}


# POINT SET

def test_point_set_of_a_small_table():
    points = table_points(SLEWS, LOADS)
    slew_middles = [midpoint(0.01, 0.1), midpoint(0.1, 1.0)]
    load_middles = [midpoint(a, b) for a, b in zip(LOADS, LOADS[1:])]
    last = [0.1 * 10 ** (k / 6) for k in (1, 2, 4, 5)]

    # 2 x 5 slew midpoints, 3 x 4 load midpoints, 2 x 4 centres, 4 x 4 in the last slew interval
    assert len(points) == 10 + 12 + 8 + 16
    assert len(set(points)) == len(points)
    assert not [p for p in points if p[0] in SLEWS and p[1] in LOADS]
    assert {(s, l) for s in slew_middles for l in LOADS} <= set(points)
    assert {(s, l) for s in SLEWS for l in load_middles} <= set(points)
    assert {(s, l) for s in slew_middles for l in load_middles} <= set(points)
    tail = points[-16:]
    assert [p[0] for p in tail] == pytest.approx([s for s in last for _ in range(4)])
    assert [p[1] for p in tail] == LOADS[:4] * 4
    assert all(0.1 < p[0] < 1.0 for p in tail)


def test_point_set_of_a_ci_run():
    points = table_points(SLEWS, LOADS, whole=False)
    centres = {(midpoint(a, b), midpoint(c, d)) for a, b in zip(SLEWS, SLEWS[1:]) for c, d in zip(LOADS, LOADS[1:])}
    assert len(points) == 8 + 16 and set(points[:8]) == centres
    assert set(points[8:]) == set(table_points(SLEWS, LOADS)[-16:])


def test_point_set_with_fewer_than_four_loads():
    points = table_points(SLEWS, [0.001, 0.01])
    assert len(points) == 2 * 2 + 3 * 1 + 2 * 1 + 4 * 2
    tail = points[-8:]
    assert [p[1] for p in tail] == [0.001, 0.01] * 4
    assert not [p for p in points if p[0] in SLEWS and p[1] in (0.001, 0.01)]


# JUDGING

def corner_table():
    # values[i, j] = 1 + 10 i + 100 j + 7 i j ps, so no two corners agree
    values = np.array([[1.0, 101.0, 201.0], [11.0, 118.0, 225.0], [21.0, 135.0, 249.0]]) / 1e3
    return np.array(SLEWS), np.array(LOADS[:3]), values


def constant(value):
    return np.array(SLEWS), np.array(LOADS), np.full((3, 5), value)


def test_judge_off_the_grid_in_the_last_interval():
    # u = (0.5 - 0.1) / 0.9 = 4/9, v = (0.03 - 0.01) / 0.04 = 1/2
    expected = (5 / 9) * (1 / 2) * 118 + (4 / 9) * (1 / 2) * 135 + (5 / 9) * (1 / 2) * 225 + (4 / 9) * (1 / 2) * 249
    assert expected == pytest.approx(3251 / 18)
    row, = judge_points(corner_table(), [(0.5, 0.03)], [0.190], 5, 2)
    assert row["table_ps"] == pytest.approx(expected)
    assert row["ngspice_ps"] == pytest.approx(190.0)
    assert row["of_bound"] == pytest.approx((190.0 - expected) / 9.5)
    assert row["pass"]


@pytest.mark.parametrize("table_ns, ngspice_ns, passes", [
    (0.2099, 0.2, True),
    (0.2101, 0.2, False),
    (0.1901, 0.2, True),
    (0.1899, 0.2, False),
    (0.0219, 0.02, True),
    (0.0221, 0.02, False),
    (0.0181, 0.02, True),
    (0.0179, 0.02, False),
])
def test_bound_by_percentage_and_by_floor(table_ns, ngspice_ns, passes):
    # 5% of 200 ps is 10 ps; 5% of 20 ps is 1 ps, under the 2 ps floor
    row, = judge_points(constant(table_ns), [(0.3, 0.02)], [ngspice_ns], 5, 2)
    assert row["pass"] is passes
    assert bool(row["of_bound"] <= 1) is passes


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_point_in_either_order(order):
    # 30 ps over 8.5 ps against 50 ps over 12.5 ps
    points = [(0.3, 0.02), (0.5, 0.07)]
    measured = [0.17, 0.25]
    rows = judge_points(constant(0.2), [points[k] for k in order], [measured[k] for k in order], 5, 2)
    top = worst_row(rows)
    assert top["slew_ns"] == 0.5
    assert top["of_bound"] == pytest.approx(4.0)
    line = table_line("inv_1", ARC, "cell_fall", rows)
    assert line == ("inv_1 A->Y negative_unate cell_fall: 2 points, 2 beyond the bound, worst 4.00 of the bound "
                    "at 0.5 ns, 0.07 pF (table 200.0 ps, ngspice 250.0 ps)")


# COMMITTED DELAY POINTS

def test_committed_delay_points_parse():
    listed = delay_points(ROOT / DELAY_POINTS, set(Flow.open(ROOT / "flow.toml").config["cells"]["library"]))
    assert sorted(listed) == ["a21oi_2/B1/Y/negative_unate/cell_fall", "inv_1/A/Y/negative_unate/cell_fall",
                              "nand2_1/A/Y/negative_unate/cell_fall"]
    assert all(len(points) == 1 for points in listed.values())


# WHOLE CHECK ON A MADE-UP BUILD

def plane(name, slew, load):
    # Bilinear in slew and load, so the table reads it exactly between grid points.
    offset = TABLES.index(name) * 0.01
    return 0.02 + offset + 0.1 * slew + 3.0 * load + 2.0 * slew * load


def liberty_text(tables=TABLES):
    numbers = lambda axis: ", ".join(f"{x:g}" for x in axis)
    groups = ""
    for name in tables:
        rows = ", ".join(f'"{numbers([plane(name, s, l) for l in LOADS])}"' for s in SLEWS)
        groups += f"""
        {name} (t) {{
          index_1 ("{numbers(SLEWS)}");
          index_2 ("{numbers(LOADS)}");
          values ({rows});
        }}"""
    return f"""library (test) {{
  cell ("sky130_fd_sc_hd__inv_1") {{
    pin ("A") {{ direction : input; }}
    pin ("Y") {{
      direction : output;
      function : "(!A)";
      timing () {{
        related_pin : "A";
        timing_sense : negative_unate;{groups}
      }}
    }}
  }}
}}
"""


POINTS = """[[point]]
table = "inv_1/A/Y/negative_unate/cell_fall"
slew_ns = 0.316228
load_pf = 0.02
"""


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    flow = dataclasses.replace(Flow.open(ROOT / "flow.toml"), build=tmp_path / "build")
    write_json(flow.netlist_path("inv_1").with_suffix(".json"), {"cell": "inv_1", "name": "sky130_fd_sc_hd__inv_1"})
    arc = {"cell": "inv_1", "name": "A_Y_neg", "related_pin": "A", "pin": "Y", "sense": "negative_unate",
           "when": "", "states": [{}]}
    write_json(flow.corner_dir("inv_1") / "arcs.json", {"cell": "inv_1", "arcs": [arc]})
    write_json(flow.corner_dir("inv_1") / "nominal.json", {"cell": "inv_1", "max_capacitance": 0.2})
    flow.liberty_path().parent.mkdir(parents=True)
    flow.liberty_path().write_text(liberty_text())
    points = tmp_path / "delay_points.toml"
    points.write_text(POINTS)
    return flow, points


def fake(calls, miss=None):
    # ngspice replaced by the plane, off by a factor at one point
    def measure(flow, info, requests, max_load, stage, tag):
        calls.append((stage, tag, requests))
        results = []
        for arc, points, owner, limit in requests:
            results.append({name: [plane(name, s, l) * (miss[1] if miss and (s, l) == miss[0] else 1.0)
                                   for s, l in points] for name in TABLES})
        return results
    return measure


def test_tables_that_agree_pass(build):
    flow, points = build
    calls = []
    ok, lines = verify_nominal(flow, ["inv_1"], fake(calls), points)
    assert ok, lines
    assert lines[-1] == "verify nominal: PASS"
    (stage, tag, requests), = calls
    assert (stage, tag) == ("verify", "nominal")
    assert len(requests[0][1]) == len(table_points(SLEWS, LOADS)) + 1
    assert requests[0][3] == 0.2
    for name in TABLES:
        assert any(line.startswith(f"inv_1 A->Y negative_unate {name}: ") for line in lines)
    assert "inv_1 A->Y negative_unate cell_fall: 47 points, 0 beyond the bound" in "\n".join(lines)
    report = read_json(flow.verify_dir() / "nominal.json", "verify")
    assert len(report["points"]) == 4 * 46 + 1
    assert set(report["points"][0]) == {"cell", "arc", "table", "slew_ns", "load_pf", "table_ps", "ngspice_ps",
                                        "of_bound", "pass"}


def test_a_miss_fails_and_is_the_worst(build):
    flow, points = build
    point = (midpoint(0.1, 1.0), midpoint(0.01, 0.05))
    ok, lines = verify_nominal(flow, ["inv_1"], fake([], (point, 1.2)), points)
    assert not ok
    assert lines[-1] == "verify nominal: FAIL"
    fall = [line for line in lines if " cell_fall: " in line][0]
    assert "1 beyond the bound" in fall
    assert f"at {point[0]:.4g} ns, {point[1]:.4g} pF" in fall


def test_missing_liberty_fails(build):
    flow, points = build
    flow.liberty_path().unlink()
    calls = []
    ok, lines = verify_nominal(flow, ["inv_1"], fake(calls), points)
    assert not ok
    assert lines[-1] == "verify nominal: FAIL"
    assert any("not found" in line for line in lines)
    assert not calls


def test_missing_build_file_fails(build):
    flow, points = build
    (flow.corner_dir("inv_1") / "nominal.json").unlink()
    ok, lines = verify_nominal(flow, ["inv_1"], fake([]), points)
    assert not ok
    assert any("nominal.json" in line and "missing" in line for line in lines)


def test_table_missing_from_a_timing_group_fails(build):
    flow, points = build
    flow.liberty_path().write_text(liberty_text(("cell_rise", "rise_transition", "fall_transition")))
    ok, lines = verify_nominal(flow, ["inv_1"], fake([]), points)
    assert not ok
    assert lines[-1] == "verify nominal: FAIL"
    assert "inv_1/A/Y/negative_unate/cell_fall: missing from the Liberty  FAIL" in lines


def test_table_that_does_not_parse_fails(build):
    flow, points = build
    text = liberty_text()
    flow.liberty_path().write_text(text.replace('index_2 ("0.001, 0.01, 0.05, 0.1, 0.2")',
                                                'index_2 ("0.001, 0.01, 0.05, 0.1")', 1))
    ok, lines = verify_nominal(flow, ["inv_1"], fake([]), points)
    assert not ok
    assert any(line.startswith("inv_1: table cell_rise has shape (3, 5)") for line in lines)


@pytest.mark.parametrize("entry", [
    'table = "inv_1/A/Y/negative_unate/cell_fall"\nslew_ns = "fast"\nload_pf = 0.02\n',
    'table = "inv_1/A/Y/negative_unate/cell_fall"\nslew_ns = 0.3\n',
    'table = "inv_1/cell_fall"\nslew_ns = 0.3\nload_pf = 0.02\n',
    'table = "inv_1/A/Y/negative_unate/tmpw_high"\nslew_ns = 0.3\nload_pf = 0.02\n',
    'table = "nokit_1/A/Y/negative_unate/cell_fall"\nslew_ns = 0.3\nload_pf = 0.02\n',
])
def test_garbled_delay_point_fails(build, entry):
    flow, points = build
    points.write_text(POINTS + "\n[[point]]\n" + entry)
    calls = []
    ok, lines = verify_nominal(flow, ["inv_1"], fake(calls), points)
    assert not ok
    assert lines[-1] == "verify nominal: FAIL"
    assert any("delay point" in line for line in lines)
    assert not calls


@pytest.mark.parametrize("slew, load", [(1.2, 0.02), (0.3, 0.0005), (0.005, 0.02), (0.3, 0.25)])
def test_delay_point_outside_its_table_fails(build, slew, load):
    flow, points = build
    points.write_text(POINTS.replace("0.316228", f"{slew}").replace("0.02\n", f"{load}\n"))
    ok, lines = verify_nominal(flow, ["inv_1"], fake([]), points)
    assert not ok
    assert any("lies outside the table" in line for line in lines)


def test_delay_point_on_no_table_of_the_cell_fails(build):
    flow, points = build
    points.write_text(POINTS.replace("negative_unate", "positive_unate"))
    ok, lines = verify_nominal(flow, ["inv_1"], fake([]), points)
    assert not ok
    assert "delay point inv_1/A/Y/positive_unate/cell_fall names no table of inv_1  FAIL" in lines


def test_nothing_compared_fails(build):
    flow, points = build
    ok, lines = verify_nominal(flow, [], fake([]), points)
    assert not ok
    assert "verify nominal: no point was compared, so nothing is verified" in lines
    assert lines[-1] == "verify nominal: FAIL"
