import dataclasses
import json

import numpy as np
import pytest
from test_liberty_writer import write_cell

from dapwis.flow import Flow
from dapwis.liberty import build_library, generator_line
from dapwis.liberty_delays import replace_delay_tables
from dapwis.verify.readback import library_arcs
from liberty.parser import parse_liberty

NOTE = "Rewritten by the test."


@pytest.fixture
def flow(tmp_path):
    opened = Flow.open()
    write_cell(tmp_path, "buf_1")
    config = {**opened.config, "cells": {**opened.config["cells"], "nldm_only": {"ci": [], "library": []}}}
    return dataclasses.replace(opened, build=tmp_path, config=config)


def nominal_path(flow):
    return flow.corner_dir("buf_1") / "nominal.json"


def edit_nominal(flow, change):
    data = json.loads(nominal_path(flow).read_text())
    change(data)
    nominal_path(flow).write_text(json.dumps(data))


def base_target(flow):
    # The target as a build before refinement wrote it: its delay tables on the base axes.
    def base_only(data):
        for name, tables in data["tables"].items():
            data["tables"][name] = {**tables, "index_1": data["index_1"], "index_2": data["index_2"],
                                    **data["timing"][name]}
    saved = nominal_path(flow).read_text()
    edit_nominal(flow, base_only)
    text = generator_line(flow) + "\n" + str(build_library(flow, ["buf_1"])) + "\n"
    nominal_path(flow).write_text(saved)
    return text


def tables_of(text):
    library = parse_liberty(text.split("\n", 1)[1])
    return library_arcs(library, "sky130_fd_sc_hd__buf_1", "buf_1")[0][0][1]


# REWRITE

def test_refined_tables_replace_the_base_ones(flow):
    target = base_target(flow)
    assert np.allclose(tables_of(target)["cell_fall"][0], [0.01, 1.5])
    result = replace_delay_tables(flow, target, ["buf_1"], NOTE)
    tables = tables_of(result)
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert np.allclose(tables[name][0], [0.01, 0.12, 1.5])
        assert np.allclose(tables[name][2], [[0.1, 0.2], [0.15, 0.28], [0.3, 0.4]])
    before = tables_of(target)
    for name in ("tmpw_high", "tmpw_low", "pulse_width_out_high"):
        assert all(np.array_equal(a, b) for a, b in zip(tables[name], before[name]))
    assert result.split("\n", 1)[0].endswith(f" {NOTE} Do not edit. */")


def test_second_rewrite_leaves_the_text(flow):
    once = replace_delay_tables(flow, base_target(flow), ["buf_1"], NOTE)
    assert replace_delay_tables(flow, once, ["buf_1"], NOTE) == once


# REFUSALS

def test_other_base_value_refused(flow):
    target = base_target(flow)
    edit_nominal(flow, lambda data: data["timing"]["A_X_pos"]["cell_fall"][1].__setitem__(0, 0.3000001))
    with pytest.raises(ValueError, match=r"cell_fall: 0.3 ns written at \(1.5 ns, 0.0005 pF\) against 0.3000001"):
        replace_delay_tables(flow, target, ["buf_1"], NOTE)


def test_base_point_off_the_written_axes_refused(flow):
    target = base_target(flow)
    edit_nominal(flow, lambda data: data.__setitem__("index_2", [0.0005, 0.051]))
    with pytest.raises(ValueError, match="not on the written axes"):
        replace_delay_tables(flow, target, ["buf_1"], NOTE)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.__setitem__("max_capacitance", 0.0500001), "max_capacitance 0.05 written against 0.0500001"),
    (lambda data: data["pins"]["A"].__setitem__("rise_capacitance", 0.0021), "rise_capacitance 0.002 written"),
])
def test_other_limits_refused(flow, change, message):
    target = base_target(flow)
    edit_nominal(flow, change)
    with pytest.raises(ValueError, match=message):
        replace_delay_tables(flow, target, ["buf_1"], NOTE)


def test_timing_group_without_its_arc_refused(flow):
    target = base_target(flow).replace("timing_sense : positive_unate;", "timing_sense : negative_unate;")
    with pytest.raises(ValueError, match="matches no arc of this build"):
        replace_delay_tables(flow, target, ["buf_1"], NOTE)


def test_missing_cell_refused(flow):
    with pytest.raises(ValueError, match="dlygate4sd3_1 is not a cell of the target library"):
        write_cell(flow.build, "dlygate4sd3_1")
        replace_delay_tables(flow, base_target(flow), ["dlygate4sd3_1"], NOTE)


def test_missing_build_refused(flow):
    target = base_target(flow)
    nominal_path(flow).unlink()
    with pytest.raises(FileNotFoundError, match="run the nominal stage first"):
        replace_delay_tables(flow, target, ["buf_1"], NOTE)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(" Do not edit. */", " */", 1), "not a generator line"),
    (lambda text: text.replace("\n  ", "\n   ", 1), "does not read back to its own text"),
])
def test_garbled_target_refused(flow, change, message):
    with pytest.raises(ValueError, match=message):
        replace_delay_tables(flow, change(base_target(flow)), ["buf_1"], NOTE)


def test_table_missing_from_target_refused(flow):
    target = base_target(flow)
    library = parse_liberty(target.split("\n", 1)[1])
    timing = library.get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
    timing.groups = [g for g in timing.groups if g.group_name != "rise_transition"]
    target = target.split("\n", 1)[0] + "\n" + str(library) + "\n"
    with pytest.raises(ValueError, match="rise_transition: 0 tables of that name"):
        replace_delay_tables(flow, target, ["buf_1"], NOTE)


def test_rewrite_reads_as_a_fresh_build(flow):
    result = replace_delay_tables(flow, base_target(flow), ["buf_1"], NOTE)
    assert result.split("\n", 1)[1] == str(build_library(flow, ["buf_1"])) + "\n"


def test_template_of_the_cell_missing_refused(flow):
    target = base_target(flow).replace("lu_table_template (dapwis_buf_1) {", "lu_table_template (dapwis_other) {")
    with pytest.raises(ValueError, match="0 templates named dapwis_buf_1"):
        replace_delay_tables(flow, target, ["buf_1"], NOTE)
