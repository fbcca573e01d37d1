from types import SimpleNamespace

import pytest

from dapwis.study import (build_seconds, check_width_refinement, run_records, width_build_seconds,
                          width_direct_seconds)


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

WIDTH_RECORDS = [
    record("pulse width_tmpw", "pulse/dlygate4sd3_1/width_tmpw_A_X_pos_high_0_0_0", 30.0),
    record("pulse width_tmpw", "pulse/dlygate4sd3_1/width_tmpw_A_X_pos_high_1_0_0", 5.0),
    record("pulse width", "pulse/dlygate4sd3_1/width_A_X_pos_high_0_0_0", 8.0),
    record("pulse width_tmpw", "pulse/dlygate4sd3_1/width_tmpw_A_X_pos_low_0_0_1", 20.0),
    record("pulse width", "pulse/dlygate4sd3_1/width_A_X_pos_low_1_0_1", 3.0),
    record("pulse width", "pulse/dlygate4sd3_1/width_B_X_pos_high_0_0_2", 400.0),
    record("pulse width", "pulse/dlymetal6s4s_1/width_A_X_pos_high_0_0_0", 500.0),
    record("refine width_nominal", "refine/dlygate4sd3_1/width_nominal_A_X_pos_0_0_0", 12.0),
    record("refine width_nominal", "refine/dlymetal6s4s_1/width_nominal_A_X_pos_0_0_0", 120.0),
    record("refine nominal", "refine/dlygate4sd3_1/nominal_A_X_pos_0_0_1", 6.0),
    record("pulse train0", "pulse/dlygate4sd3_1/train0_A_X_pos_high_0_0", 10.0),
]


def test_build_seconds_of_each_polarity():
    # Its own training decks in every round, and half of its arc's refinement decks, not those of
    # the output width refinement.
    assert build_seconds(RECORDS, "dlygate4sd3_1", "A_X_pos", "high") == pytest.approx(17.0)
    assert build_seconds(RECORDS, "dlygate4sd3_1", "A_X_pos", "low") == pytest.approx(10.0)
    assert build_seconds(RECORDS, "dlymetal6s4s_1", "A_X_pos", "high") == pytest.approx(130.0)
    assert build_seconds(RECORDS + WIDTH_RECORDS[7:9], "dlygate4sd3_1", "A_X_pos", "low") == pytest.approx(10.0)
    with pytest.raises(ValueError, match="no training deck of dlygate4sd3_1 B_X_pos high"):
        build_seconds(RECORDS, "dlygate4sd3_1", "B_X_pos", "high")


def test_width_build_seconds_of_each_polarity():
    # Its own width stage decks, and half of its arc's width refinement decks, apart. Another
    # arc's, another cell's and the tmpw refinement's decks do not count.
    assert width_build_seconds(WIDTH_RECORDS, "dlygate4sd3_1", "A_X_pos", "high") == pytest.approx((43.0, 6.0))
    assert width_build_seconds(WIDTH_RECORDS, "dlygate4sd3_1", "A_X_pos", "low") == pytest.approx((23.0, 6.0))
    assert width_build_seconds(WIDTH_RECORDS, "dlymetal6s4s_1", "A_X_pos", "high") == pytest.approx((500.0, 60.0))


def test_width_build_seconds_count_the_added_sites():
    # The fit stage's site decks of the table count with its width stage decks; those of the other
    # polarity do not.
    sites = [record("fit width_site_tmpw", "fit/dlygate4sd3_1/width_site_tmpw_A_X_pos_high_0_1_0", 30.0),
             record("fit width_site", "fit/dlygate4sd3_1/width_site_A_X_pos_high_0_0_0", 2.0),
             record("fit width_site", "fit/dlygate4sd3_1/width_site_A_X_pos_low_0_0_1", 7.0)]
    assert width_build_seconds(WIDTH_RECORDS + sites, "dlygate4sd3_1", "A_X_pos", "high") == pytest.approx((75.0, 6.0))
    assert width_build_seconds(WIDTH_RECORDS + sites, "dlygate4sd3_1", "A_X_pos", "low") == pytest.approx((30.0, 6.0))


def test_no_width_deck_fails_with_the_table_named():
    with pytest.raises(ValueError, match="no width stage deck of dlymetal6s4s_1 A_X_pos pulse_width_out_low"):
        width_build_seconds(WIDTH_RECORDS, "dlymetal6s4s_1", "A_X_pos", "low")


def test_records_without_the_width_refinement_label_fail():
    # The fit records of an older build name both refinements' decks refine nominal.
    check_width_refinement(WIDTH_RECORDS)
    older = [r for r in WIDTH_RECORDS if r["label"] != "refine width_nominal"]
    with pytest.raises(ValueError, match="no refine width_nominal deck"):
        check_width_refinement(older)


def test_direct_seconds_of_a_width_grid():
    # 2 slews by 3 loads take a 5 s bisection each, and the 24 points a 0.5 s trial each:
    # 30 s + 12 s.
    axes = ([0.01, 0.1], [0.001, 0.01, 0.1], [0.005, 0.01, 0.02, 0.04])
    assert width_direct_seconds(axes, [4.0, 6.0], [0.25, 0.75]) == pytest.approx(42.0)


def test_missing_run_record_fails(tmp_path):
    flow = SimpleNamespace(build=tmp_path)
    with pytest.raises(ValueError, match="no run record"):
        run_records(flow)


@pytest.mark.parametrize("text", ['{"stage": "width", "decks": [', '{"stage": "width"}',
                                  '{"stage": "width", "decks": [{"label": "pulse width", "folder": "x"}]}',
                                  '{"stage": "width", "decks": [{"label": "pulse width", "folder": "x", '
                                  '"seconds": "fast"}]}'])
def test_garbled_run_record_fails(tmp_path, text):
    path = tmp_path / "runs" / "records" / "width.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(ValueError, match="width.json is garbled"):
        run_records(SimpleNamespace(build=tmp_path), ("width",))
