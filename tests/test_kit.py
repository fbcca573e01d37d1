from pathlib import Path

import pytest

from dapwis.flow import load_config
from dapwis.kit import Kit, KitError, lef_area, read_header, subcircuit_text

KIT = Kit.from_config(load_config(Path(__file__).resolve().parents[1] / "flow.toml"))
LIBERTY = KIT.liberty_path
LEF = KIT.lef_path
SPICE = KIT.spice_path
DELAY_CELL = "sky130_fd_sc_hd__dlygate4sd3_1"

SMALL_LIBERTY = """library ("small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : DERATE;
    default_max_transition : 1.5;
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    nom_process : 1.0;
    driver_model : "ramp";
    default_operating_conditions : "tt";
    operating_conditions ("tt") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }
    cell ("buf") {
        area : 1.0;
    }
}
"""


# LIBERTY HEADER

def test_kit_header():
    header = read_header(LIBERTY)
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall"):
        assert header.numbers[name] == 50.0
    for edge in ("rise", "fall"):
        assert header.numbers[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header.numbers[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert header.numbers["slew_derate_from_library"] == 1.0
    assert header.numbers["default_max_transition"] == 1.5
    assert header.vdd == 1.8
    assert header.temperature == 25.0


def test_ramp_time():
    # 20/80 thresholds, derate 1: the full ramp is the slew over 0.6.
    assert read_header(LIBERTY).ramp_time(0.06) == pytest.approx(0.1)


def test_small_header_reads(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL_LIBERTY.replace("DERATE", "1.0"))
    assert read_header(path).numbers["slew_derate_from_library"] == 1.0


def test_missing_liberty(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(KitError) as caught:
        read_header(path)
    assert str(path) in str(caught.value)
    assert "not found" in str(caught.value)


def test_not_liberty(tmp_path):
    path = tmp_path / "notes.lib"
    path.write_text("These are notes, not a library.\n")
    with pytest.raises(KitError, match="not a Liberty"):
        read_header(path)


def test_garbled_header_number(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL_LIBERTY.replace("DERATE", "abc"))
    with pytest.raises(KitError) as caught:
        read_header(path)
    assert str(path) in str(caught.value)
    assert "slew_derate_from_library" in str(caught.value)


# KIT PATHS

def test_missing_kit(tmp_path):
    kit = Kit(Path(tmp_path), "nokit", "sky130_fd_sc_hd", "tt_025C_1v80",
              "libs.tech/combined/sky130.lib.spice", "tt")
    with pytest.raises(KitError, match="nokit"):
        kit.check()


# LEF AND SPICE

def test_lef_area():
    assert lef_area(LEF, DELAY_CELL) == pytest.approx(10.0096)


def test_subcircuit_text():
    lines = subcircuit_text(SPICE, DELAY_CELL).strip().splitlines()
    assert lines[0].split()[:2] == [".subckt", DELAY_CELL]
    assert lines[-1].lower().startswith(".ends")


def test_unknown_cell():
    with pytest.raises(KitError):
        lef_area(LEF, "sky130_fd_sc_hd__nosuchcell_1")
    with pytest.raises(KitError):
        subcircuit_text(SPICE, "sky130_fd_sc_hd__nosuchcell_1")
