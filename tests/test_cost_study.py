from types import SimpleNamespace

import pytest

from dapwis.study import build_seconds, run_records


def record(label, folder, seconds):
    return {"label": label, "folder": f"build/runs/{folder}", "seconds": seconds}


RECORDS = [
    record("pulse train0", "pulse/dlygate4sd3_1/train0_A_X_pos_high_0_0", 10.0),
    record("pulse train2", "pulse/dlygate4sd3_1/train2_A_X_pos_high_0_1", 4.0),
    record("pulse train0", "pulse/dlygate4sd3_1/train0_A_X_pos_low_0_0", 7.0),
    record("pulse train0", "pulse/dlymetal6s4s_1/train0_A_X_pos_high_0_0", 100.0),
    record("pulse width_tmpw", "pulse/dlygate4sd3_1/width_tmpw_A_X_pos_high_0_0", 50.0),
    record("refine nominal", "refine/dlygate4sd3_1/nominal_A_X_pos_0_0_1", 6.0),
    record("refine nominal", "refine/dlymetal6s4s_1/nominal_A_X_pos_0_0_1", 60.0),
]


def test_build_seconds_of_each_polarity():
    # Its own training decks in every round, and half of its arc's refinement decks.
    assert build_seconds(RECORDS, "dlygate4sd3_1", "A_X_pos", "high") == pytest.approx(17.0)
    assert build_seconds(RECORDS, "dlygate4sd3_1", "A_X_pos", "low") == pytest.approx(10.0)
    assert build_seconds(RECORDS, "dlymetal6s4s_1", "A_X_pos", "high") == pytest.approx(130.0)
    with pytest.raises(ValueError, match="no training deck of dlygate4sd3_1 B_X_pos high"):
        build_seconds(RECORDS, "dlygate4sd3_1", "B_X_pos", "high")


def test_missing_run_record_fails(tmp_path):
    flow = SimpleNamespace(build=tmp_path)
    with pytest.raises(ValueError, match="no run record"):
        run_records(flow)
