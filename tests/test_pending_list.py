import pytest

from dapwis.pending import PendingError, check_rows, read_rows


@pytest.mark.parametrize("key", [
    "dapwis:liberty:sky130_fd_sc_hd__xor2_1/tt/present",
    "pulse:dlymetal6s4s_1/A/X/positive_unate/tmpw_high",
    "brief:lvf:sigma_tables",
])
def test_allowed_rows(key):
    assert check_rows([(key, "reason")])


@pytest.mark.parametrize("key", [
    "dapwis:arcs",
    "dapwis:arcs:sky130_fd_sc_hd__dlygate4sd3_1/tt/delay/A-X/fall",
    "dapwis:reference",
    "dapwis:logic:sky130_fd_sc_hd__xor2_1",
    "dapwis:liberty",
    "dapwis:liberty:sky130_fd_sc_hd__xor2_1/tt/warnings",
    "verify:pulse",
])
def test_gate_rows_refused(key):
    with pytest.raises(PendingError, match="gate"):
        check_rows([(key, "reason")])


def test_read_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("brief:lvf:sigma_tables   not built\n\nbrief:chain:check   not built\n")
    assert read_rows(path) == [("brief:lvf:sigma_tables", "not built"), ("brief:chain:check", "not built")]


def test_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("brief:lvf:sigma_tables\n")
    with pytest.raises(PendingError, match="no reason"):
        read_rows(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="not found"):
        read_rows(tmp_path / "pending")


def test_project_list_passes():
    check_rows(read_rows("signoff/pending"))
