import dataclasses
import re
import subprocess
from pathlib import Path

import pytest

from dapwis.flow import load_config
from dapwis.kit import (Kit, KitError, lef_area, read_header, subcircuit_text, trimmed_models_text,
                        write_trimmed_models)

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
              "libs.tech/combined/sky130.lib.spice", "tt", "libs.tech/combined/continuous/models_fet.spice")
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


# MODELS FOR THE DECKS

FET_TEXT = """* fet models
.subckt fet_used d g s b
.model fet_used_model nmos level=54
xinner d g s b fet_inner
.ends fet_used
.subckt fet_inner d g s b
.model fet_inner_model nmos level=54
.ends fet_inner
.SUBCKT fet_unused d g s b
.model fet_unused_model pmos level=54
.ENDS fet_unused
"""


def stub_kit(tmp_path, fet_text=FET_TEXT, section="tt", extra=""):
    kit = dataclasses.replace(KIT, pdk_root=tmp_path, pdk="stub")
    kit.models_path.parent.mkdir(parents=True)
    kit.models_path.write_text(f".lib {section}\n.param corner_factor=1\n.include continuous/models_fet.spice\n"
                               f".include parameters.spice\n{extra}.endl {section}\n")
    kit.fet_models_path.parent.mkdir(parents=True)
    kit.fet_models_path.write_text(fet_text)
    (kit.models_path.parent / "parameters.spice").write_text(".param p=1\n")
    kit.spice_path.parent.mkdir(parents=True)
    kit.spice_path.write_text(".subckt cell A Y\nx1 Y A 0 0 fet_used w=1 l=0.15\n.ends cell\n")
    return kit


def test_trimmed_models_keep_called_subcircuits(tmp_path):
    text_ = trimmed_models_text(stub_kit(tmp_path))
    assert "fet_used_model" in text_ and "fet_inner_model" in text_
    assert "fet_unused" not in text_
    assert f'.include "{tmp_path / "stub" / "libs.tech" / "combined" / "parameters.spice"}"' in text_
    assert ".param corner_factor=1" in text_
    assert "2 of 3 subcircuits" in text_
    assert text_.splitlines()[2] == ".lib tt" and text_.splitlines()[-1] == ".endl tt"


def test_trimmed_models_written_once(tmp_path):
    kit = stub_kit(tmp_path)
    path = write_trimmed_models(kit, tmp_path / "build" / "tt.lib.spice")
    written = path.stat().st_mtime_ns
    assert write_trimmed_models(kit, path).stat().st_mtime_ns == written
    assert path.read_text() == trimmed_models_text(kit)


def test_trimmed_models_same_inverter_delay(tmp_path):
    # The inverter's delay through the kit's whole section and through the trimmed one.
    trimmed = write_trimmed_models(KIT, tmp_path / "tt.lib.spice")
    delays = []
    for models in (KIT.models_path, trimmed):
        deck = tmp_path / "inverter.sp"
        deck.write_text("\n".join([
            "* inverter delay", f'.lib "{models}" tt', f'.include "{SPICE}"', ".option scale=1e-6",
            "x1 a 0 0 vp vp y sky130_fd_sc_hd__inv_1", "vp vp 0 1.8",
            "va a 0 pulse(0 1.8 10p 50p 50p 500p 1n)", ".control", "tran 1p 2n",
            "meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1", "quit", ".endc", ".end", ""]))
        out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, check=True).stdout
        delays.append(float(re.search(r"^delay\s*=\s*(\S+)", out, re.MULTILINE).group(1)))
    assert delays[0] == delays[1]
    assert 5e-12 < delays[0] < 30e-12


def test_trimmed_mismatch_models_same_draws(tmp_path):
    # Five inverters under mismatch with one seed, through the kit's tt_mm section and through
    # the trimmed copy of it. The copies must differ from each other and agree between the two.
    trimmed = write_trimmed_models(dataclasses.replace(KIT, section="tt_mm"), tmp_path / "tt_mm.lib.spice")
    copies = range(1, 6)
    delays = []
    for models in (KIT.models_path, trimmed):
        deck = tmp_path / "mismatch.sp"
        deck.write_text("\n".join([
            "* inverter delays under mismatch", ".option seed=42", f'.lib "{models}" tt_mm', f'.include "{SPICE}"',
            ".option scale=1e-6", "vp vp 0 1.8", "va a 0 pulse(0 1.8 10p 50p 50p 500p 1n)",
            *[f"x{k} a 0 0 vp vp y{k} sky130_fd_sc_hd__inv_1" for k in copies], ".control", "tran 1p 1n",
            *[f"meas tran delay{k} trig v(a) val=0.9 rise=1 targ v(y{k}) val=0.9 fall=1" for k in copies],
            "quit", ".endc", ".end", ""]))
        out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, check=True).stdout
        printed = dict(re.findall(r"^delay(\d)\s*=\s*(\S+)", out, re.MULTILINE))
        assert sorted(printed) == [str(k) for k in copies]
        delays.append([printed[str(k)] for k in copies])
    assert delays[0] == delays[1]
    assert len(set(delays[0])) == len(copies)


def test_trimmed_models_no_section(tmp_path):
    with pytest.raises(KitError, match="no single section tt"):
        trimmed_models_text(stub_kit(tmp_path, section="ff"))


def test_trimmed_models_unclosed_subcircuit(tmp_path):
    with pytest.raises(KitError, match="fet_unused has no .ends"):
        trimmed_models_text(stub_kit(tmp_path, FET_TEXT.replace(".ENDS fet_unused\n", "")))


def test_trimmed_models_nested_subcircuit(tmp_path):
    with pytest.raises(KitError, match="opens inside fet_used"):
        trimmed_models_text(stub_kit(tmp_path, FET_TEXT.replace(".ends fet_used\n", "", 1)))


def test_trimmed_models_stray_end(tmp_path):
    with pytest.raises(KitError, match=".ends outside a subcircuit"):
        trimmed_models_text(stub_kit(tmp_path, ".ends\n" + FET_TEXT))


def test_trimmed_models_no_called_subcircuit(tmp_path):
    with pytest.raises(KitError, match="none of its subcircuits"):
        trimmed_models_text(stub_kit(tmp_path, FET_TEXT.replace("fet_used", "fet_other")))


def test_trimmed_models_missing_include(tmp_path):
    kit = stub_kit(tmp_path)
    (kit.models_path.parent / "parameters.spice").unlink()
    with pytest.raises(KitError, match="parameters.spice not found"):
        trimmed_models_text(kit)


def test_trimmed_models_nested_library(tmp_path):
    with pytest.raises(KitError, match="not read: .lib other.spice ff"):
        trimmed_models_text(stub_kit(tmp_path, extra=".lib other.spice ff\n"))


def test_trimmed_models_unread_include(tmp_path):
    with pytest.raises(KitError, match="not read: .include 'parameters.spice'"):
        trimmed_models_text(stub_kit(tmp_path, extra=".include 'parameters.spice'\n"))
