import json

import pytest

from dapwis.report import ReportError, heldout_worst, kit_errors, medians

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def write_kit(tmp_path, rows):
    path = tmp_path / "reference.tt.csv"
    path.write_text(HEADER + "".join(rows))
    return path


def test_kit_median_against_hand_values(tmp_path):
    # Errors 10%, 50% and 20% give a median of 20%; the negative kit delay gives 25%.
    path = write_kit(tmp_path, [
        "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_fall,0 0,110,100\n",
        "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_fall,0 1,150,100\n",
        "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_fall,0 2,40,50\n",
        "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,0 0,-50,-40\n",
    ])
    found = medians(kit_errors(path))
    assert found[("inv_1", "cell_fall")] == pytest.approx(20.0)
    assert found[("inv_1", "cell_rise")] == pytest.approx(25.0)


def test_kit_reference_missing(tmp_path):
    with pytest.raises(ReportError, match="not found"):
        kit_errors(tmp_path / "reference.tt.csv")


@pytest.mark.parametrize("row, message", [
    ("sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_fall,0 0,abc,100\n", "unreadable"),
    ("sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_fall,0 0,110,0\n", "no relative error"),
    ("sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_fall,0 0,110\n", "unreadable"),
])
def test_kit_reference_garbled(tmp_path, row, message):
    with pytest.raises(ReportError, match=message):
        kit_errors(write_kit(tmp_path, [row]))


def test_kit_reference_wrong_columns(tmp_path):
    path = tmp_path / "reference.tt.csv"
    path.write_text("cell,table,own_ps\ninv_1,cell_fall,1\n")
    with pytest.raises(ReportError, match="columns"):
        kit_errors(path)


def write_points(tmp_path, ratios):
    points = [{"cell": "inv_1", "table": "tmpw_high", "of_bound": ratio, "slew_ns": 0.01 * (k + 1),
               "load_pf": 0.001, "table_ps": 240.0, "ngspice_ps": 238.0} for k, ratio in enumerate(ratios)]
    path = tmp_path / "pulse.json"
    path.write_text(json.dumps({"points": points}))
    return path


def test_heldout_worst_in_both_orders(tmp_path):
    assert heldout_worst(write_points(tmp_path, [0.3, 0.8]))[("inv_1", "tmpw_high")]["slew_ns"] == 0.02
    assert heldout_worst(write_points(tmp_path, [0.8, 0.3]))[("inv_1", "tmpw_high")]["slew_ns"] == 0.01


def test_heldout_results_missing_or_garbled(tmp_path):
    with pytest.raises(ReportError, match="not found"):
        heldout_worst(tmp_path / "pulse.json")
    path = tmp_path / "pulse.json"
    path.write_text('{"points": [')
    with pytest.raises(ReportError, match="unreadable"):
        heldout_worst(path)


def test_heldout_point_without_its_ratio_fails(tmp_path):
    path = tmp_path / "pulse.json"
    path.write_text(json.dumps({"points": [{"cell": "inv_1", "table": "tmpw_high"}]}))
    with pytest.raises(ReportError, match="unreadable"):
        heldout_worst(path)
