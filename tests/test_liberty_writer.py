import dataclasses
import json

import numpy as np
import pytest

from liberty.parser import parse_liberty

from dapwis.flow import Flow
from dapwis.kit import header_from_group, read_header
from dapwis.liberty import build_library, quoted as verify_text
from dapwis.cells import Arc
from dapwis.verify.cache import Cache
from dapwis.verify.pulse import (Batch, Judge, base_points, check_heldout, training_points, verify_points,
                                  verify_pulse)
from dapwis.verify.readback import VerifyError, check_coverage, library_arcs, read_library


# SMALL CELL

# Output widths with every entry different: 100 i + 10 j + k ps.
WIDTH_AXES = {"index_1": [0.01, 0.1, 1.5], "index_2": [0.0005, 0.05], "index_3": [0.005, 0.05, 0.5, 1.0]}
WIDTH_VALUES = np.fromfunction(lambda i, j, k: (100 * i + 10 * j + k) / 1e3, (3, 2, 4))


def write_cell(build, cell):
    netlists = build / "netlists"
    corner = build / "tt" / cell
    netlists.mkdir(parents=True, exist_ok=True)
    corner.mkdir(parents=True, exist_ok=True)
    (netlists / f"{cell}.json").write_text(json.dumps({
        "cell": cell, "name": f"sky130_fd_sc_hd__{cell}", "area": 3.75, "ports": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
        "pins": [{"name": "A", "direction": "input", "function": ""},
                 {"name": "X", "direction": "output", "function": "(A)"}],
        "pg_pins": [{"name": "VGND", "pg_type": "primary_ground", "voltage_name": "VGND"},
                    {"name": "VPWR", "pg_type": "primary_power", "voltage_name": "VPWR"}]}))
    (corner / "arcs.json").write_text(json.dumps({"cell": cell, "arcs": [
        {"cell": cell, "related_pin": "A", "pin": "X", "sense": "positive_unate", "states": [{}], "when": "",
         "name": "A_X_pos"}]}))
    table = [[0.1, 0.2], [0.3, 0.4]]
    (corner / "nominal.json").write_text(json.dumps({
        "cell": cell, "max_capacitance": 0.05, "index_1": [0.01, 1.5], "index_2": [0.0005, 0.05],
        "timing": {"A_X_pos": {name: table for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}},
        "tables": {"A_X_pos": {"index_1": [0.01, 0.12, 1.5], "index_2": [0.0005, 0.05], "added_slews": 1,
                               "added_loads": 0, "capped": [],
                               **{name: [[0.1, 0.2], [0.15, 0.28], [0.3, 0.4]]
                                  for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}},
        "pins": {"A": {"capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002}},
        "threshold": {"A_X_pos": {"high": 0.8, "low": 0.8}}}))
    (corner / "pulse_tables.json").write_text(json.dumps({
        "cell": cell, "tables": {"A_X_pos": {
            "tmpw_high": {"index_1": [0.01, 0.12, 1.5], "index_2": [0.0005, 0.05],
                          "values": [[0.2, 0.3], [0.15, 0.35], [-0.01, 0.4]]},
            "tmpw_low": {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.005, 0.05],
                         "values": [[0.25, 0.3, 0.35], [0.3, 0.4, 0.5]]},
            "pulse_width_out_high": {**WIDTH_AXES, "values": WIDTH_VALUES.tolist()},
            "pulse_width_out_low": {**WIDTH_AXES, "values": (WIDTH_VALUES + 0.01).tolist()}}},
        "design": {"A_X_pos": {"high": [[0, 0]], "low": [[0, 0]]}},
        "width_design": {"A_X_pos": {"high": [[0, 0, 0]], "low": [[0, 0, 1]]}}}))


@pytest.fixture
def flow(tmp_path):
    # Both stub cells get pulse tables here, buf_1 included.
    opened = Flow.open()
    for cell in ("buf_1", "dlygate4sd3_1"):
        write_cell(tmp_path, cell)
    config = {**opened.config, "cells": {**opened.config["cells"], "nldm_only": {"ci": [], "library": []}}}
    return dataclasses.replace(opened, build=tmp_path, config=config)


def groups(library, cell):
    found, _ = library_arcs(library, f"sky130_fd_sc_hd__{cell}", cell)
    return {arc.sense: sorted(tables) for arc, tables in found}


# LEFT-OUT PARTS

def test_all_parts_written(flow):
    library = build_library(flow, ["buf_1", "dlygate4sd3_1"])
    assert groups(library, "buf_1")["positive_unate"] == [
        "cell_fall", "cell_rise", "fall_transition", "pulse_width_out_high", "pulse_width_out_low", "rise_transition",
        "tmpw_high", "tmpw_low"]


def test_delay_tables_only_cell(flow):
    flow = dataclasses.replace(flow, config={**flow.config, "cells": {**flow.config["cells"], "nldm_only": {"ci": ["buf_1"]}}})
    library = build_library(flow, ["buf_1", "dlygate4sd3_1"])
    assert groups(library, "buf_1")["positive_unate"] == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert "tmpw_high" in groups(library, "dlygate4sd3_1")["positive_unate"]


def test_left_out_table_keeps_arc(flow):
    library = build_library(flow, ["buf_1"], {"pulse_tables": ["buf_1/A/X/positive_unate/tmpw_low",
                                                               "buf_1/A/X/positive_unate/pulse_width_out_low"]})
    assert "tmpw_low" not in groups(library, "buf_1")["positive_unate"]
    assert "tmpw_high" in groups(library, "buf_1")["positive_unate"]


def test_width_table_without_its_tmpw_table_refused(flow):
    with pytest.raises(ValueError, match="pulse_width_out_low would be written without tmpw_low"):
        build_library(flow, ["buf_1"], {"pulse_tables": ["buf_1/A/X/positive_unate/tmpw_low"]})


def test_left_out_arc_keeps_cell(flow):
    library = build_library(flow, ["buf_1", "dlygate4sd3_1"], {"arcs": ["buf_1/A/X/positive_unate"]})
    cells = [str(g.args[0]).strip('"') for g in library.get_groups("cell")]
    assert cells == ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__dlygate4sd3_1"]
    assert groups(library, "buf_1") == {}
    assert "tmpw_high" in groups(library, "dlygate4sd3_1")["positive_unate"]


def test_left_out_cell(flow):
    library = build_library(flow, ["buf_1", "dlygate4sd3_1"], {"cells": ["buf_1"]})
    cells = [str(g.args[0]).strip('"') for g in library.get_groups("cell")]
    assert cells == ["sky130_fd_sc_hd__dlygate4sd3_1"]


def test_values_in_nanoseconds(flow):
    library = build_library(flow, ["buf_1"])
    tables = library_arcs(library, "sky130_fd_sc_hd__buf_1", "buf_1")[0][0][1]
    index_1, index_2, values = tables["tmpw_high"]
    assert np.allclose(index_1, [0.01, 0.12, 1.5])
    assert np.allclose(values, [[0.2, 0.3], [0.15, 0.35], [-0.01, 0.4]])
    assert np.allclose(tables["tmpw_low"][1], [0.0005, 0.005, 0.05])
    assert np.allclose(tables["tmpw_low"][2], [[0.25, 0.3, 0.35], [0.3, 0.4, 0.5]])
    assert np.allclose(tables["cell_rise"][0], [0.01, 0.12, 1.5])
    assert np.allclose(tables["fall_transition"][2], [[0.1, 0.2], [0.15, 0.28], [0.3, 0.4]])


def test_delay_tables_on_refined_axes_beside_base_template(flow):
    text = " ".join(str(build_library(flow, ["buf_1"])).replace('"', "").replace("\\\n", " ").split())
    template = text.split("lu_table_template (dapwis_buf_1)", 1)[1].split("}", 1)[0]
    assert "index_1 ( 0.01, 1.5 );" in template
    delay = text.split("lu_table_template (dapwis_buf_1_A_X_pos)", 1)[1].split("}", 1)[0]
    assert "index_1 ( 0.01, 0.12, 1.5 );" in delay and "index_2 ( 0.0005, 0.05 );" in delay
    cell_rise = text.split("cell_rise (dapwis_buf_1_A_X_pos)", 1)[1].split("}", 1)[0]
    assert "index_1 ( 0.01, 0.12, 1.5 );" in cell_rise
    assert "values ( 0.1, 0.2, 0.15, 0.28, 0.3, 0.4 );" in cell_rise


def test_signed_tmpw_stated_in_header(flow):
    text = str(build_library(flow, ["buf_1"]))
    assert "define (tmpw_sign, library, string);" in text.replace('"', "")
    assert "max(0, tmpw)" in text
    assert "-0.01" in text


# HEADER AGAINST THE KIT

def test_header_equals_kit(flow):
    written = parse_liberty(str(build_library(flow, ["buf_1"])))
    ours = header_from_group(written)
    kit = read_header(flow.kit.liberty_path)
    assert ours.numbers == kit.numbers
    assert ours.units == kit.units
    assert ours.capacitive_load_unit == kit.capacitive_load_unit
    assert ours.operating_conditions == kit.operating_conditions
    assert ours.voltage_maps == kit.voltage_maps
    assert ours.driver_model == kit.driver_model == "ramp"


# READ-BACK ERRORS

def test_missing_liberty(tmp_path):
    with pytest.raises(VerifyError, match="not found"):
        read_library(tmp_path / "dapwis.lib")


def test_garbled_liberty(tmp_path):
    path = tmp_path / "dapwis.lib"
    path.write_text("library (dapwis) {\n  cell (x) {\n    area : ;\n")
    with pytest.raises(VerifyError, match="does not parse"):
        read_library(path)


def test_cell_missing_from_liberty(flow):
    library = build_library(flow, ["buf_1"])
    with pytest.raises(VerifyError, match="not in the Liberty"):
        library_arcs(library, "sky130_fd_sc_hd__dlygate4sd3_1", "dlygate4sd3_1")


def test_pulse_table_axes_do_not_match_values(flow):
    library = build_library(flow, ["buf_1"])
    timing = library.get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
    pulse = timing.get_groups("tmpw_low")[0]
    pulse.attributes[0].value = pulse.attributes[0].value[:1] if isinstance(pulse.attributes[0].value, list) else pulse.attributes[0].value
    pulse.attributes[1] = type(pulse.attributes[1])("index_2", [verify_text("0.0005, 0.05")])
    with pytest.raises(VerifyError, match="tmpw_low has shape \\(2, 3\\), axes 2 by 2"):
        library_arcs(library, "sky130_fd_sc_hd__buf_1", "buf_1")


def test_table_with_wrong_shape(flow):
    library = build_library(flow, ["buf_1"])
    timing = library.get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
    timing.get_groups("tmpw_high")[0].attributes[-1].value.pop()
    with pytest.raises(VerifyError, match="shape"):
        library_arcs(library, "sky130_fd_sc_hd__buf_1", "buf_1")


def test_width_tables_written_and_read_back(flow):
    library = build_library(flow, ["buf_1"])
    tables = library_arcs(library, "sky130_fd_sc_hd__buf_1", "buf_1")[0][0][1]
    index_1, index_2, index_3, values = tables["pulse_width_out_high"]
    assert np.allclose(index_1, WIDTH_AXES["index_1"]) and np.allclose(index_3, WIDTH_AXES["index_3"])
    assert values.shape == (3, 2, 4)
    assert values[2, 1, 3] == pytest.approx(0.213) and values[1, 0, 2] == pytest.approx(0.102)
    assert np.allclose(tables["pulse_width_out_low"][3], WIDTH_VALUES + 0.01)


def test_width_lookup_stated(flow):
    text = str(build_library(flow, ["buf_1"])).replace('"', "")
    assert "define_group (pulse_width_out_high, timing);" in text
    assert "define (width_axis, pulse_width_out_low, string);" in text
    assert "variable_3 : input_noise_width;" in text
    assert "w - tmpw" in text and "above tmpw" in text
    assert "3 to 25 ps per ps of input at 5 ps above tmpw" in text and "moves the output width there by 5 to 54 ps" in text


def test_width_table_with_wrong_row_count(flow):
    library = build_library(flow, ["buf_1"])
    timing = library.get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
    timing.get_groups("pulse_width_out_low")[0].attributes[-1].value.pop()
    with pytest.raises(VerifyError, match=r"pulse_width_out_low has shape \(5, 4\), axes 3 by 2 by 4"):
        library_arcs(library, "sky130_fd_sc_hd__buf_1", "buf_1")


def test_width_table_with_a_garbled_value(flow):
    library = build_library(flow, ["buf_1"])
    timing = library.get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
    rows = timing.get_groups("pulse_width_out_high")[0].attributes[-1].value
    rows[0] = verify_text("0.1, x, 0.2, 0.3")
    with pytest.raises(VerifyError, match="does not parse"):
        library_arcs(library, "sky130_fd_sc_hd__buf_1", "buf_1")


# LEFT-OUT TABLES IN VERIFY

LEFT_OUT = [f"buf_1/A/X/positive_unate/{group}" for group in ("tmpw_high", "tmpw_low", "pulse_width_out_high",
                                                               "pulse_width_out_low")]


RUN = "(dapwis verify pulse --set library on a build of buf_1 at commit 3ded3d2)"


def pending_row(key, left_out, count="1 of 1 points", misses=None):
    # A row with one listed miss, out with its tmpw table where that table is left out too.
    timing_key, group = key.rsplit("/", 1)
    tmpw = f"tmpw_{group.rsplit('_', 1)[-1]}"
    beside = group.startswith("pulse_width_out") and f"{timing_key}/{tmpw}" in left_out
    if misses is None:
        misses = "0.1 ns, 0.001 pF, " + ("0.005 ns above tmpw, " if "width" in key else "") + "250.000 against 300.000 ps"
    return (f"pulse:{key}   left out" + (f" with its {tmpw} table, which misses" if beside else "")
            + f"; {count} beyond 5% or 2 ps {RUN}" + (f"; misses: {misses}" if misses else ""))


def verify_setup(flow, tmp_path, monkeypatch, written_exclude, rows, left_out=LEFT_OUT):
    config = {**flow.config, "exclude": {"pulse_tables": left_out}}
    flow = dataclasses.replace(flow, config=config)
    path = flow.liberty_path()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(str(build_library(flow, ["buf_1"], {"pulse_tables": written_exclude})))
    flow.netlist_path("buf_1").write_text(".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n.ends\n")
    pending = tmp_path / "pending"
    pending.write_text("".join(pending_row(key, left_out) + "\n" for key in rows))
    monkeypatch.setattr("dapwis.verify.pulse.PENDING", str(pending))

    # The listed misses measure again exactly as listed, with no ngspice on the stub cell.
    def listed_rows(judge, arc, tables, polarity, table, where, points):
        return [{"kind": kind, "slew_ns": slew, "load_pf": load, "table_ps": 250.0, "ngspice_ps": 300.0,
                 "step_ps": 0.05, "error_ps": -50.0, "of_bound": 50.0 / 15.0, "pass": False,
                 **({"above_ns": rest[0]} if rest else {})} for kind, slew, load, *rest in points]
    monkeypatch.setattr(Judge, "rows", listed_rows)
    monkeypatch.setattr(Judge, "width_rows", listed_rows)
    return flow


def test_every_table_left_out_fails(flow, tmp_path, monkeypatch):
    # Every table left out with its row leaves no point to compare, which is no pass.
    flow = verify_setup(flow, tmp_path, monkeypatch, LEFT_OUT, LEFT_OUT)
    ok, lines = verify_pulse(flow, ["buf_1"], 0)
    assert not ok
    assert sum("left out; 1 listed misses measured again" in line for line in lines) == 2
    assert sum("not built in the ci set; make library measures its row's 1 listed misses" in line
               for line in lines) == 2
    assert "0 points in 0 tables, 4 tables left out" in lines[-2]
    assert lines[-1] == "verify pulse: FAIL"


def test_width_row_without_a_count_beside_its_left_out_tmpw_table_fails(flow, tmp_path, monkeypatch):
    # Such rows were once accepted, and their tables never measured.
    flow = verify_setup(flow, tmp_path, monkeypatch, LEFT_OUT, LEFT_OUT[:2])
    with open(tmp_path / "pending", "a") as pending:
        for key in LEFT_OUT[2:]:
            pending.write(f"pulse:{key}   left out with its tmpw table, which misses\n")
    with pytest.raises(VerifyError, match="pulse_width_out_high does not begin with"):
        verify_pulse(flow, ["buf_1"], 0)


def whole_width_run(flow, tmp_path, monkeypatch, missed, counts):
    # Both width tables out with their tmpw tables, judged whole on stub results in which the
    # points in missed are 50 ps off and the rest exact.
    flow = dataclasses.replace(verify_setup(flow, tmp_path, monkeypatch, LEFT_OUT, LEFT_OUT[:2]), cell_set="library")
    (flow.corner_dir("buf_1") / "width_train.json").write_text(json.dumps(
        {"output_width": {"A_X_pos": {"high": WIDTH_AXES, "low": WIDTH_AXES}}}))
    with open(tmp_path / "pending", "a") as pending:
        for key, (count, misses) in zip(LEFT_OUT[2:], counts):
            pending.write(pending_row(key, LEFT_OUT, count, misses) + "\n")

    def width_rows(judge, arc, tables, polarity, table, where, points):
        found = []
        for kind, slew, load, above in points:
            off = (polarity, slew, load, above) in missed
            found.append({"kind": kind, "slew_ns": slew, "load_pf": load, "above_ns": above, "table_ps": 250.0,
                          "ngspice_ps": 300.0 if off else 250.0, "step_ps": 0.05, "measured": True,
                          "error_ps": -50.0 if off else 0.0, "of_bound": 50.0 / 15.0 if off else 0.0, "pass": not off})
        return found
    monkeypatch.setattr(Judge, "width_rows", width_rows)
    return verify_pulse(flow, ["buf_1"], 0, whole=True)


# One miss of the high table. Every point of the 3 by 2 by 4 grid but the training point, and
# the six off-grid points, make 29 a table.
MISSED = {("high", 0.1, 0.0005, 0.05)}
MISSED_TEXT = "0.1 ns, 0.0005 pF, 0.05 ns above tmpw, 250.000 against 300.000 ps"


def test_width_table_out_with_its_tmpw_table_measured_whole(flow, tmp_path, monkeypatch):
    # The high table's row lists its miss; the low table has none and stays out with its tmpw table.
    ok, lines = whole_width_run(flow, tmp_path, monkeypatch, MISSED, [("1 of 29 points", MISSED_TEXT),
                                                                       ("0 of 29 points", "")])
    high, low = LEFT_OUT[2:]
    assert any(line.startswith(f"  whole held-out set: {high}: worst -50.00 ps") and "1 beyond the bound" in line
               for line in lines)
    assert f"  row: misses: {MISSED_TEXT}" in lines
    assert any(line.startswith(f"  whole held-out set: {low}: worst +0.00 ps") for line in lines)
    assert "  row: no miss; stays out with tmpw_low" in lines
    assert not any(line.startswith((high, low)) and "STALE ROW" in line for line in lines)


def test_width_table_out_with_its_tmpw_table_held_to_its_count(flow, tmp_path, monkeypatch):
    # The same run against rows that give no miss for the high table and one for the low table.
    ok, lines = whole_width_run(flow, tmp_path, monkeypatch, MISSED, [("0 of 29 points", ""),
                                                                       ("1 of 29 points", MISSED_TEXT)])
    high, low = LEFT_OUT[2:]
    assert not ok
    assert (f"{high}: the run misses at 0.1 ns, 0.0005 pF, 0.05 ns above tmpw, which the row does not list"
            "  STALE ROW") in lines
    assert f"{high}: the row gives 0 of 29 points beyond the bound, the run 1 of 29  STALE ROW" in lines
    assert f"{low}: the row gives 1 of 29 points beyond the bound, the run 0 of 29  STALE ROW" in lines


def test_width_row_out_with_its_tmpw_table_refused_beside_a_tmpw_table_in_the_library(flow, tmp_path, monkeypatch):
    left_out = [LEFT_OUT[0], LEFT_OUT[2], LEFT_OUT[3]]
    flow = verify_setup(flow, tmp_path, monkeypatch, left_out, left_out[:2], left_out=left_out)
    with open(tmp_path / "pending", "a") as pending:
        pending.write(pending_row(LEFT_OUT[3], LEFT_OUT, "0 of 29 points", "") + "\n")
    with pytest.raises(VerifyError, match="pulse_width_out_low says that it is out with its tmpw_low table, which "
                                          "stands in the library"):
        verify_pulse(flow, ["buf_1"], 0)


@pytest.mark.parametrize("count, misses, message", [
    ("14 of 1x9 points", None, "gives no count that parses"),
    ("1 of 1 points", "0.1 ns, 0.001 pF, 250.000 against 3OO.000 ps", "garbled point"),
    ("", None, "gives no count that parses")])
def test_garbled_row_fails_in_a_ci_run(flow, tmp_path, monkeypatch, count, misses, message):
    # The garbled row is that of tmpw_low; a CI run judges no whole set and still reads it whole.
    flow = verify_setup(flow, tmp_path, monkeypatch, LEFT_OUT, LEFT_OUT[:1] + LEFT_OUT[2:])
    row = pending_row(LEFT_OUT[1], LEFT_OUT, count, misses)
    with open(tmp_path / "pending", "a") as pending:
        pending.write(row + "\n")
    with pytest.raises(VerifyError, match=f"tmpw_low (has a )?{message}"):
        verify_pulse(flow, ["buf_1"], 0)


def test_garbled_row_of_a_cell_outside_the_run_fails(flow, tmp_path, monkeypatch):
    other = "nand2_1/A/Y/negative_unate/tmpw_high"
    flow = verify_setup(flow, tmp_path, monkeypatch, LEFT_OUT, LEFT_OUT, left_out=LEFT_OUT + [other])
    with open(tmp_path / "pending", "a") as pending:
        pending.write(pending_row(other, [], "14 of 1x9 points") + "\n")
    with pytest.raises(VerifyError, match=f"{other} gives no count that parses"):
        verify_pulse(flow, ["buf_1"], 0)


def test_left_out_width_table_measured_whole_only_after_its_base_axes_pass(flow, tmp_path, monkeypatch):
    # The high table passes on its base axes and is measured whole; the low table misses there and
    # its added slew is never measured.
    left_out = LEFT_OUT[2:]
    flow = verify_setup(flow, tmp_path, monkeypatch, left_out, left_out, left_out=left_out)
    base = {**WIDTH_AXES, "index_1": [0.01, 1.5]}
    (flow.corner_dir("buf_1") / "width_train.json").write_text(json.dumps(
        {"output_width": {"A_X_pos": {"high": base, "low": base}}}))
    judged = {"high": [], "low": []}

    def width_rows(judge, arc, tables, polarity, table, where, points):
        if len(points) > 1:
            judged[polarity].append(frozenset(slew for kind, slew, _, _ in points if kind == "grid"))
        return [{"kind": kind, "slew_ns": slew, "load_pf": load, "above_ns": above, "table_ps": 250.0,
                 "ngspice_ps": 250.0 if polarity == "high" else 300.0, "step_ps": 0.05, "measured": True,
                 "error_ps": 0.0, "of_bound": 0.0 if polarity == "high" else 50.0 / 15.0, "pass": polarity == "high"}
                for kind, slew, load, above in points]
    monkeypatch.setattr(Judge, "width_rows", width_rows)
    ok, lines = verify_pulse(flow, ["buf_1"], 0, whole=True)
    assert set(judged["high"]) == {frozenset({0.01, 1.5}), frozenset({0.01, 0.1, 1.5})}
    assert set(judged["low"]) == {frozenset({0.01, 1.5})}
    assert any(line.startswith("  whole held-out set: buf_1/A/X/positive_unate/pulse_width_out_high")
               for line in lines)
    assert any(line.startswith("  held-out set on the base axes and off the grid (8 added points not measured): "
                               "buf_1/A/X/positive_unate/pulse_width_out_low") for line in lines)


def test_left_out_table_without_row_fails(flow, tmp_path, monkeypatch):
    flow = verify_setup(flow, tmp_path, monkeypatch, LEFT_OUT, LEFT_OUT[:1])
    with pytest.raises(VerifyError, match="no row"):
        verify_pulse(flow, ["buf_1"], 0)


def test_left_out_table_still_written_fails(flow, tmp_path, monkeypatch):
    flow = verify_setup(flow, tmp_path, monkeypatch, [], LEFT_OUT)
    with pytest.raises(VerifyError, match="stands in the Liberty"):
        verify_pulse(flow, ["buf_1"], 0)


def test_row_for_a_table_in_the_liberty_fails(flow, tmp_path, monkeypatch):
    # tmpw_high is no longer left out and stands in the Liberty, but its row stayed.
    flow = verify_setup(flow, tmp_path, monkeypatch, LEFT_OUT[1:], LEFT_OUT, left_out=LEFT_OUT[1:])
    with pytest.raises(VerifyError, match="row pulse:buf_1/A/X/positive_unate/tmpw_high is for a table that stands"):
        verify_pulse(flow, ["buf_1"], 0)


def test_row_for_no_left_out_table_fails(flow, tmp_path, monkeypatch):
    flow = verify_setup(flow, tmp_path, monkeypatch, LEFT_OUT, LEFT_OUT + ["buf_1/A/X/positive_unate/tmpw_hihg"])
    with pytest.raises(VerifyError, match="row pulse:buf_1/A/X/positive_unate/tmpw_hihg names no table left out"):
        verify_pulse(flow, ["buf_1"], 0)


def test_whole_set_misses_held_to_the_row(flow, tmp_path, monkeypatch):
    # The run misses at one held-out grid point, which the row does not list, and no longer at
    # the listed point, which lies off the whole set.
    flow = verify_setup(flow, tmp_path, monkeypatch, LEFT_OUT, LEFT_OUT)
    (flow.corner_dir("buf_1") / "width_train.json").write_text(json.dumps(
        {"output_width": {"A_X_pos": {"high": WIDTH_AXES, "low": WIDTH_AXES}}}))

    def rows(judge, arc, tables, polarity, table, where, points):
        found = []
        for kind, slew, load, *rest in points:
            missed = kind == "listed" or (slew, load) == (0.01, 0.05)
            found.append({"kind": kind, "slew_ns": slew, "load_pf": load, "table_ps": 250.0,
                          "ngspice_ps": 300.0 if missed else 250.0, "step_ps": 0.05, "measured": True,
                          "error_ps": -50.0 if missed else 0.0, "of_bound": 50.0 / 15.0 if missed else 0.0,
                          "pass": not missed})
        return found
    monkeypatch.setattr(Judge, "rows", rows)
    ok, lines = verify_pulse(flow, ["buf_1"], 0, whole=True)
    assert not ok
    key = "buf_1/A/X/positive_unate/tmpw_high"
    assert f"{key}: the run misses at 0.01 ns, 0.05 pF, which the row does not list  STALE ROW" in lines
    assert f"{key}: the row lists a miss at 0.1 ns, 0.001 pF, which the run no longer finds  STALE ROW" in lines
    assert any(line.startswith(f"{key}: the row gives 1 of 1 points beyond the bound, the run 1 of ")
               and line.endswith("STALE ROW") for line in lines)


def test_run_that_needs_a_fifth_collecting_pass_fails(flow, tmp_path, monkeypatch):
    # Every pass finds a point that the last one did not, as if each result led to another.
    flow = verify_setup(flow, tmp_path, monkeypatch, LEFT_OUT[2:], LEFT_OUT[2:], left_out=LEFT_OUT[2:])
    runs = []

    def rows(judge, arc, tables, polarity, table, where, points):
        if judge.batch is not None:
            judge.batch.add(judge.info, arc.to_dict(), polarity, {}, f"{where} {len(runs)}", {})
        return [{"kind": kind, "slew_ns": slew, "load_pf": load, "table_ps": 250.0, "ngspice_ps": 250.0,
                 "step_ps": 0.05, "measured": True, "error_ps": 0.0, "of_bound": 0.0, "pass": True}
                for kind, slew, load in points]

    def run(batch):
        runs.append(batch.pending())
        batch.wanted, batch.widths = {}, {}
        return runs[-1]
    monkeypatch.setattr(Judge, "rows", rows)
    monkeypatch.setattr(Batch, "run", run)
    with pytest.raises(VerifyError, match="2 points are still unmeasured after 4 collecting passes"):
        verify_pulse(flow, ["buf_1"], 0)
    assert runs == [2, 2, 2, 2]


@pytest.mark.parametrize("key, message", [("buf_1/A/X/positive_unate/tmpw_hihg", "names no pulse table of buf_1"),
                                          ("nocell_1/A/X/positive_unate/tmpw_high", "names no configured cell")])
def test_review_point_with_an_unknown_key_fails(flow, tmp_path, monkeypatch, key, message):
    flow = verify_setup(flow, tmp_path, monkeypatch, LEFT_OUT, LEFT_OUT)
    review = tmp_path / "review.toml"
    review.write_text(f'[[point]]\ntable = "{key}"\nslew_ns = 0.1\nload_pf = 0.001\n')
    with pytest.raises(VerifyError, match=message):
        verify_pulse(flow, ["buf_1"], 0, review_path=review)


def test_review_point_of_a_cell_outside_the_set_passes_the_key_check(flow, tmp_path, monkeypatch):
    flow = verify_setup(flow, tmp_path, monkeypatch, LEFT_OUT, LEFT_OUT)
    review = tmp_path / "review.toml"
    review.write_text('[[point]]\ntable = "dlygate4sd3_1/A/X/positive_unate/tmpw_hihg"\nslew_ns = 0.1\nload_pf = 0.001\n')
    ok, lines = verify_pulse(flow, ["buf_1"], 0, review_path=review)
    assert lines[-1] == "verify pulse: FAIL" and "0 points in 0 tables, 4 tables left out" in lines[-2]


def judge_parts(flow, tmp_path):
    # The stub cell's arc and tables from a written library, its netlist information and a cache.
    library = build_library(flow, ["buf_1"])
    flow.netlist_path("buf_1").write_text(".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n.ends\n")
    (found_arc, tables), = library_arcs(library, "sky130_fd_sc_hd__buf_1", "buf_1")[0]
    info = json.loads(flow.netlist_path("buf_1").with_suffix(".json").read_text())
    return found_arc, tables, info, Cache(tmp_path / "cache")


def test_cached_tmpw_without_its_state_on_a_two_state_arc_measured_again(flow, tmp_path):
    _, tables, info, cache = judge_parts(flow, tmp_path)
    for states, measured_again in (([{}], False), ([{"B": 0}, {"B": 1}], True)):
        arc = Arc("buf_1", "A", "X", "positive_unate", states, "")
        batch = Batch(flow, cache)
        judge = Judge(flow, info, cache, "", 5.0, 2.0, batch)
        assert judge.tmpw_record(arc, tables, "high", 0.1, 0.01, "buf_1 tmpw_high", 200.0, width=True)[0] is None
        (key,) = list(batch.wanted.values())[0][3]
        cache.put(key, {"tmpw_ps": 201.0, "step_ps": 0.05})
        batch = judge.batch = Batch(flow, cache)
        record, _ = judge.tmpw_record(arc, tables, "high", 0.1, 0.01, "buf_1 tmpw_high", 200.0, width=True)
        assert (record is None) == measured_again and batch.pending() == int(measured_again)
        if not measured_again:
            assert record == {"tmpw_ps": 201.0, "step_ps": 0.05, "state": 0}


def test_tmpw_of_a_table_point_never_places_a_width_point(flow, tmp_path):
    # A tmpw bisected to 0.2 ps at this slew and load is cached; the output width point there
    # asks for its own 0.025 ps bisection.
    found_arc, tables, info, cache = judge_parts(flow, tmp_path)
    judge = Judge(flow, info, cache, "", 5.0, 2.0, Batch(flow, cache))
    assert judge.tmpw_record(found_arc, tables, "high", 0.1, 0.01, "table", 200.0)[0] is None
    (key, (point, _)), = list(judge.batch.wanted.values())[0][3].items()
    assert "final" not in point
    cache.put(key, {"tmpw_ps": 201.0, "step_ps": 0.2, "state": 0})
    assert judge.tmpw_record(found_arc, tables, "high", 0.1, 0.01, "table", 200.0)[0]["tmpw_ps"] == 201.0
    judge.batch = Batch(flow, cache)
    assert judge.tmpw_record(found_arc, tables, "high", 0.1, 0.01, "table", 200.0, width=True)[0] is None
    (width_key, (width_point, _)), = list(judge.batch.wanted.values())[0][3].items()
    assert width_key != key and width_point["final"] == 0.025


@pytest.mark.parametrize("text, message", [(None, "width_train.json missing"), ("{ x", "Expecting property name"),
                                           ('{"output_width": {"A_X_pos": {"high": {"index_1": "fast"}}}}',
                                            "hold no base axes")])
def test_base_points_without_width_results_fail(flow, text, message):
    path = flow.corner_dir("buf_1") / "width_train.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(VerifyError, match=f"buf_1 A_X_pos pulse_width_out_high: .*{message}"):
        base_points(flow, "buf_1", "A_X_pos", "high", [("grid", 0.01, 0.0005, 0.005)])


def test_training_point_judged_as_heldout_fails(flow, tmp_path, monkeypatch):
    # The fit trained on (0, 1), which the verify grid would otherwise hold out.
    flow = verify_setup(flow, tmp_path, monkeypatch, [], [], left_out=[])
    axes = ([0.01, 1.5], [0.0005, 0.05])
    assert verify_points(*axes, 0, [(0, 0)])[0][1:] == (0.0, 1.0)
    with pytest.raises(VerifyError, match=r"held-out point \(0, 1\) is a training point"):
        check_heldout(verify_points(*axes, 0, [(0, 0)]), [(0, 0), (0, 1)], "buf_1 tmpw_high")
    fit = flow.corner_dir("buf_1") / "pulse_tables.json"
    data = json.loads(fit.read_text())
    data["design"] = {"A_X_pos": {"high": [[0, 0], [0, 1]]}}
    fit.write_text(json.dumps(data))
    assert training_points(flow, "buf_1", "A_X_pos", "high") == [(0, 0), (0, 1)]
    with pytest.raises(VerifyError, match="no training design"):
        training_points(flow, "buf_1", "A_X_pos", "low")


# ARCS THAT THE FUNCTION IMPLIES

def nand2_liberty(arcs):
    timing = "".join(f"""
      timing () {{
        related_pin : "{pin}";
        timing_sense : negative_unate;
        timing_type : combinational;
      }}""" for pin in arcs)
    return f"""library (small) {{
  cell ("sky130_fd_sc_hd__nand2_1") {{
    pin ("A") {{ direction : input; }}
    pin ("B") {{ direction : input; }}
    pin ("Y") {{
      direction : output;
      function : "!(A&B)";{timing}
    }}
  }}
}}
"""


def test_every_implied_arc_present():
    found, implied = library_arcs(parse_liberty(nand2_liberty(["A", "B"])), "sky130_fd_sc_hd__nand2_1", "nand2_1")
    check_coverage("nand2_1", implied, found, [], [])


def test_missing_arc_fails():
    found, implied = library_arcs(parse_liberty(nand2_liberty(["A"])), "sky130_fd_sc_hd__nand2_1", "nand2_1")
    with pytest.raises(VerifyError, match="nand2_1/B/Y/negative_unate: the function implies this arc"):
        check_coverage("nand2_1", implied, found, [], [])


def test_missing_arc_left_out_needs_row():
    found, implied = library_arcs(parse_liberty(nand2_liberty(["A"])), "sky130_fd_sc_hd__nand2_1", "nand2_1")
    key = "nand2_1/B/Y/negative_unate"
    with pytest.raises(VerifyError, match="no row"):
        check_coverage("nand2_1", implied, found, [key], [])
    check_coverage("nand2_1", implied, found, [key], [f"dapwis:arcs:{key}   left out for a test"])


def test_cell_set_without_a_delay_table_list_fails(flow):
    flow = dataclasses.replace(flow, cell_set="library", config={**flow.config, "cells": {
        **flow.config["cells"], "nldm_only": {"ci": []}}})
    with pytest.raises(ValueError, match="no list for the library set"):
        flow.pulse_cells(["buf_1"])


def test_width_template_only_with_a_width_group(flow):
    text = str(build_library(flow, ["buf_1"]))
    assert "lu_table_template (dapwis_buf_1_width)" in text
    left_out = [f"buf_1/A/X/positive_unate/pulse_width_out_{p}" for p in ("high", "low")]
    text = str(build_library(flow, ["buf_1"], {"pulse_tables": left_out}))
    assert "dapwis_buf_1_width" not in text and "tmpw_high (dapwis_buf_1)" in text
