import dataclasses
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from dapwis.flow import Flow
from dapwis.verify.map import check_mapping, mapped_cells, verify_map
from dapwis.verify.readback import VerifyError

ROOT = Path(__file__).resolve().parents[1]
STAT = (ROOT / "tests" / "cases" / "map_stat.txt").read_text()
SAMPLE = ROOT / "liberty" / "dapwis__tt_025C_1v80.lib"


# REPORT READING

def test_mapped_cells():
    assert mapped_cells(STAT) == {"sky130_fd_sc_hd__dlygate4sd3_1": 1, "sky130_fd_sc_hd__dlymetal6s4s_1": 1,
                                  "sky130_fd_sc_hd__inv_1": 6, "sky130_fd_sc_hd__nand2_1": 14}


def test_report_total_disagrees():
    with pytest.raises(VerifyError, match="against a total of 23"):
        mapped_cells(STAT.replace("22 cells", "23 cells"))


def test_report_without_total():
    with pytest.raises(VerifyError, match="no cell total"):
        mapped_cells(STAT.replace("22 cells", "22 things"))


def test_unmapped_cell_fails():
    with pytest.raises(VerifyError, match=r"unmapped to the library: \$_XOR_"):
        check_mapping({"sky130_fd_sc_hd__inv_1": 2, "$_XOR_": 1}, "sky130_fd_sc_hd__")
    with pytest.raises(VerifyError, match="no cell"):
        check_mapping({}, "sky130_fd_sc_hd__")


# YOSYS RUNS

@pytest.fixture
def flow(tmp_path):
    return dataclasses.replace(Flow.open(ROOT / "flow.toml"), build=tmp_path / "build")


def test_sample_library_maps(flow, monkeypatch):
    monkeypatch.chdir(ROOT)
    ok, lines = verify_map(flow, SAMPLE)
    assert ok, lines
    assert lines[-1] == "verify map: PASS"


def test_library_without_support_cells_fails(flow, tmp_path, monkeypatch):
    # With the delay cells alone, which are buffers, ABC has no cell to map the logic onto.
    monkeypatch.chdir(ROOT)
    library = parse_liberty(SAMPLE.read_text())
    library.groups = [g for g in library.groups if g.group_name != "cell" or "dly" in str(g.args[0])]
    path = tmp_path / "delay_only.lib"
    path.write_text(str(library))
    ok, lines = verify_map(flow, path)
    assert not ok
    assert lines[-1] == "verify map: FAIL"


def test_missing_library_fails(flow, tmp_path):
    with pytest.raises(VerifyError, match="not found"):
        verify_map(flow, tmp_path / "none.lib")
