import numpy as np
import pytest

from dapwis.verify.interpolation import interpolate_3
from dapwis.verify.pulse import review_points
from dapwis.verify.readback import VerifyError, listed
from dapwis.verify.rows import find_row, on_axes, on_points, parse_row, row_disagreements, stale

KEY = "dlymetal6s4s_1/A/X/positive_unate/tmpw_low"
WIDTH_KEY = "dlymetal6s4s_1/A/X/positive_unate/pulse_width_out_high"
RUN = "(dapwis verify pulse --set library on the make library build of commit 3ded3d2)"
ROW = (f"pulse:{KEY}   left out; 2 of 70 points beyond 5% or 2 ps {RUN}; "
       "misses: 0.73303 ns, 0.141117 pF, 679.930 against 739.520 ps; 1.5 ns, 0.0005 pF, -2.100 against -5.200 ps")


def measured(table_ps, ngspice_ps, step_ps=0.04):
    return {"table_ps": table_ps, "ngspice_ps": ngspice_ps, "step_ps": step_ps}


def parsed(reason, key=KEY):
    return parse_row(key, reason, "pending", 5.0, 2.0)


# ROW PARSING

def test_row_read_whole():
    row = find_row(KEY, ["dapwis:liberty:x/tt/present   other", ROW], "pending", 5.0, 2.0)
    assert row.misses == [((0.73303, 0.141117), 679.93, 739.52), ((1.5, 0.0005), -2.1, -5.2)]
    assert (row.bad, row.total, row.beside, row.measured, row.base_only) == (2, 70, "", True, False)
    assert row.run == "dapwis verify pulse --set library on the make library build of commit 3ded3d2"


def test_row_on_the_base_axes():
    row = parsed(f"left out; 1 of 366 points beyond 5% or 2 ps {RUN[:-1]}, on the base axes and off the grid); "
                 "misses: 1.5 ns, 0.063022 pF, 0.170573 ns above tmpw, 673.383 against 714.900 ps", WIDTH_KEY)
    assert row.base_only and row.misses == [((1.5, 0.063022, 0.170573), 673.383, 714.9)]


def test_row_missing():
    with pytest.raises(VerifyError, match="0 rows"):
        find_row(KEY, [ROW.replace(KEY, "other/A/X/positive_unate/tmpw_low")], "pending", 5.0, 2.0)


def test_row_without_points():
    with pytest.raises(VerifyError, match="lists no missing point"):
        parsed(f"left out; 0 of 70 points beyond 5% or 2 ps {RUN}")


def test_row_without_count():
    with pytest.raises(VerifyError, match="gives no count"):
        parsed(f"left out; {RUN}; misses: 0.1 ns, 0.001 pF, 1.000 against 9.000 ps")
    with pytest.raises(VerifyError, match="does not begin"):
        parsed("worst 1.61 of the bound")


def test_row_with_garbled_count():
    with pytest.raises(VerifyError, match="gives no count"):
        parsed(ROW.split(None, 1)[1].replace("2 of 70", "2 of 7x0"))


def test_row_with_more_misses_than_points():
    with pytest.raises(VerifyError, match="gives 2 of 1 points"):
        parsed(ROW.split(None, 1)[1].replace("2 of 70", "2 of 1"))


def test_row_count_against_its_listed_points():
    # One more and one fewer than the two points listed.
    for count in (1, 3):
        with pytest.raises(VerifyError, match=f"gives {count} points beyond the bound and lists 2"):
            parsed(ROW.split(None, 1)[1].replace("2 of 70", f"{count} of 70"))


def test_row_with_another_bound():
    with pytest.raises(VerifyError, match="gives the bound as 10% or 2 ps"):
        parsed(ROW.split(None, 1)[1].replace("5% or", "10% or"))


def test_row_without_run():
    with pytest.raises(VerifyError, match="names no run"):
        parsed("left out; 1 of 70 points beyond 5% or 2 ps; misses: 0.1 ns, 0.001 pF, 1.000 against 9.000 ps")
    with pytest.raises(VerifyError, match="names no run"):
        parsed("left out; 1 of 70 points beyond 5% or 2 ps (dapwis verify pulse --set library on a build); "
               "misses: 0.1 ns, 0.001 pF, 1.000 against 9.000 ps")


def test_row_with_text_after_its_run():
    with pytest.raises(VerifyError, match="after its run"):
        parsed(f"left out; 1 of 70 points beyond 5% or 2 ps {RUN}, misses: 0.1 ns, 0.001 pF, 1.000 against 9.000 ps")


def test_width_row_out_with_its_tmpw_table_without_a_miss():
    row = parsed(f"left out with its tmpw_high table, which misses; 0 of 2766 points beyond 5% or 2 ps {RUN}",
                 WIDTH_KEY)
    assert (row.beside, row.bad, row.total, row.misses) == ("tmpw_high", 0, 2766, [])


def test_width_row_out_with_the_tmpw_table_of_the_other_polarity():
    with pytest.raises(VerifyError, match="not the tmpw table of its polarity"):
        parsed(f"left out with its tmpw_low table, which misses; 0 of 2766 points beyond 5% or 2 ps {RUN}",
               WIDTH_KEY)
    with pytest.raises(VerifyError, match="not the tmpw table of its polarity"):
        parsed(f"left out with its tmpw_low table, which misses; 0 of 70 points beyond 5% or 2 ps {RUN}")


def test_row_whose_whole_set_was_not_measured():
    reason = (f"left out with its tmpw_high table, which misses; whole held-out set not measured; 1 point of its "
              f"earlier row beyond 5% or 2 ps {RUN}; misses: 0.188178 ns, 0.00644096 pF, 0.0064995 ns above tmpw, "
              "52.367 against 64.196 ps")
    row = parsed(reason, WIDTH_KEY)
    assert (row.measured, row.bad, row.total) == (False, 1, None)
    with pytest.raises(VerifyError, match="only a table out with its tmpw table may"):
        parsed(reason.replace(" with its tmpw_high table, which misses", ""), WIDTH_KEY)


def test_row_garbled_point():
    with pytest.raises(VerifyError, match="garbled point"):
        parsed(f"left out; 1 of 70 points beyond 5% or 2 ps {RUN}; misses: 0.733 ns, 0.141 pF, 679.9 against ps")
    with pytest.raises(VerifyError, match="garbled point"):
        parsed(f"left out; 1 of 70 points beyond 5% or 2 ps {RUN}; misses: 0.733 ns, 0.1x1 pF, 679.9 against 7 ps")


def test_row_of_another_cell_whose_key_ends_with_this_one():
    other = ROW.replace(f"pulse:{KEY}", f"pulse:clk{KEY}")
    assert not listed(KEY, [other])
    with pytest.raises(VerifyError, match="0 rows"):
        find_row(KEY, [other], "pending", 5.0, 2.0)
    assert listed(KEY, [other, ROW]) and len(find_row(KEY, [other, ROW], "pending", 5.0, 2.0).misses) == 2


def test_row_twice():
    with pytest.raises(VerifyError, match="2 rows"):
        find_row(KEY, [ROW, ROW], "pending", 5.0, 2.0)


def width_row(points):
    return f"left out; 1 of 70 points beyond 5% or 2 ps {RUN}; misses: {points}"


def test_width_row_misses():
    row = parsed(width_row("0.01 ns, 0.0005 pF, 0.005 ns above tmpw, 61.000 against 70.500 ps"), WIDTH_KEY)
    assert row.misses == [((0.01, 0.0005, 0.005), 61.0, 70.5)]


def test_width_row_without_width():
    with pytest.raises(VerifyError, match="without its width above tmpw"):
        parsed(width_row("0.01 ns, 0.0005 pF, 61.000 against 70.500 ps"), WIDTH_KEY)


def test_tmpw_row_with_width():
    with pytest.raises(VerifyError, match="with a width above tmpw"):
        parsed(width_row("0.01 ns, 0.0005 pF, 0.005 ns above tmpw, 1 against 2 ps"))


def test_width_row_garbled_width():
    with pytest.raises(VerifyError, match="garbled point"):
        parsed(width_row("0.01 ns, 0.0005 pF, x ns above tmpw, 1 against 2 ps"), WIDTH_KEY)


# STALE ROWS

LISTED = ((0.73303, 0.141117), 679.93, 739.52)


def test_row_still_true():
    # Error -59.59 ps listed, -59.60 ps now: within one step of 0.04 ps.
    assert stale(LISTED, measured(679.93, 739.53), 5, 2) == ""


def test_row_point_now_passes():
    assert stale(LISTED, measured(735.0, 739.52), 5, 2) == "now meets the bound"


def test_row_error_moved_two_steps():
    # Two steps of 0.04 ps away from the listed error.
    assert "moved by 0.080 ps" in stale(LISTED, measured(679.93, 739.60), 5, 2)


def test_row_error_moved_just_one_step():
    assert stale(LISTED, measured(679.93, 739.559), 5, 2) == ""


def test_row_error_moved_just_past_one_step():
    assert "moved by 0.041 ps" in stale(LISTED, measured(679.93, 739.561), 5, 2)


def test_row_with_both_values_shifted_equally():
    # The error is unchanged, but the row no longer holds either value.
    assert "table value moved by 5.0000 ps" in stale(LISTED, measured(684.93, 744.52), 5, 2)


def test_row_table_value_within_and_past_its_rounding():
    assert stale(LISTED, measured(679.9304, 739.5204), 5, 2) == ""
    assert "table value moved by 0.0006 ps" in stale(LISTED, measured(679.9306, 739.5206), 5, 2)


def test_row_ngspice_value_moved_past_one_step():
    # Both values moved up, the table within its rounding, so the error moved less than a step.
    assert stale(LISTED, measured(679.9304, 739.5599), 5, 2) == ""
    assert "ngspice value moved by 0.040 ps" in stale(LISTED, measured(679.9304, 739.5603), 5, 2)


# WHOLE-SET RUN AGAINST THE ROW

def bad_row(slew, load, table_ps=250.0, ngspice_ps=300.0):
    return {"slew_ns": slew, "load_pf": load, "table_ps": table_ps, "ngspice_ps": ngspice_ps, "pass": False}


WHOLE_ROW = parsed(ROW.split(None, 1)[1])


def whole_run(bad, total=70):
    return [*bad, *[{"pass": True}] * (total - len(bad))], bad


def test_whole_set_run_agrees_with_the_row():
    rows, bad = whole_run([bad_row(0.73303, 0.141117), bad_row(1.5, 0.0005)])
    assert row_disagreements(WHOLE_ROW, rows, bad, False) == []


def test_whole_set_run_finds_a_miss_off_the_row_and_loses_one():
    rows, bad = whole_run([bad_row(0.73303, 0.141117), bad_row(1.25422, 0.0005)])
    problems = row_disagreements(WHOLE_ROW, rows, bad, False)
    assert problems == ["the run misses at 1.25422 ns, 0.0005 pF, which the row does not list",
                        "the row lists a miss at 1.5 ns, 0.0005 pF, which the run no longer finds"]


def test_whole_set_run_with_other_counts():
    # One more miss than the row lists, then one point fewer in the set.
    rows, bad = whole_run([bad_row(0.73303, 0.141117), bad_row(1.5, 0.0005), bad_row(0.01, 0.0005)])
    problems = row_disagreements(WHOLE_ROW, rows, bad, False)
    assert "the row gives 2 of 70 points beyond the bound, the run 3 of 70" in problems
    rows, bad = whole_run([bad_row(0.73303, 0.141117), bad_row(1.5, 0.0005)], total=69)
    assert row_disagreements(WHOLE_ROW, rows, bad, False) == [
        "the row gives 2 of 70 points beyond the bound, the run 2 of 69"]


def test_whole_set_run_without_a_miss_puts_the_table_back():
    rows, bad = whole_run([])
    assert row_disagreements(WHOLE_ROW, rows, bad, False) == [
        "no miss in the whole-set run, so the table goes back into the library"]


def test_whole_set_run_on_another_scope():
    rows, bad = whole_run([bad_row(0.73303, 0.141117), bad_row(1.5, 0.0005)])
    problems = row_disagreements(WHOLE_ROW, rows, bad, True)
    assert problems == ["the row's scope is the whole set, the run's the base axes"]


def test_whole_set_run_of_a_width_table_out_with_its_tmpw_table():
    # Without a miss it stays out, and its row must give the run's count.
    row = parsed(f"left out with its tmpw_high table, which misses; 0 of 70 points beyond 5% or 2 ps {RUN}",
                 WIDTH_KEY)
    rows, bad = whole_run([])
    assert row_disagreements(row, rows, bad, False) == []
    rows, bad = whole_run([{**bad_row(0.01, 0.0005), "above_ns": 0.005}])
    assert row_disagreements(row, rows, bad, False) == [
        "the run misses at 0.01 ns, 0.0005 pF, 0.005 ns above tmpw, which the row does not list",
        "the row gives 0 of 70 points beyond the bound, the run 1 of 70"]


def test_whole_set_run_against_a_row_that_was_not_measured():
    row = parsed(f"left out with its tmpw_high table, which misses; whole held-out set not measured; 1 point of "
                 f"its earlier row beyond 5% or 2 ps {RUN}; misses: 0.01 ns, 0.0005 pF, 0.005 ns above tmpw, "
                 "250.000 against 300.000 ps", WIDTH_KEY)
    rows, bad = whole_run([{**bad_row(0.01, 0.0005), "above_ns": 0.005}])
    assert row_disagreements(row, rows, bad, False) == [
        "the row says that its whole held-out set has not been measured, and the run measured it"]


# REVIEW POINTS

def test_review_points_case_file():
    points = review_points()
    assert points["dlygate4sd3_1/A/X/positive_unate/tmpw_high"] == [(0.8059, 0.03009)]
    assert points["dlygate4sd3_1/A/X/positive_unate/tmpw_low"] == [(0.0202, 0.04126)]


def test_review_points_garbled(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text('[[point]]\ntable = "x"\nslew_ns = "fast"\nload_pf = 0.01\n')
    with pytest.raises(VerifyError, match="does not parse"):
        review_points(path)


def test_review_points_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        review_points(tmp_path / "none.toml")
    (tmp_path / "empty.toml").write_text("")
    with pytest.raises(VerifyError, match="no review point"):
        review_points(tmp_path / "empty.toml")


# LISTED POINTS ON THE TABLE'S AXES

def test_listed_point_at_the_axis_end_is_the_axis_end():
    # The width axis ends at 3.4975799999999997, which a row writes as 3.49758.
    axes = ([0.01, 1.5], [0.0005, 0.14079], [0.005, 3.4975799999999997])
    values = np.arange(8.0).reshape(2, 2, 2)
    point = on_axes((1.5, 0.14079, 3.49758), axes)
    assert point == (1.5, 0.14079, 3.4975799999999997)
    assert interpolate_3(*axes, values, *point) == pytest.approx(7.0)


def test_listed_point_past_six_digits_stays_outside():
    axes = ([0.01, 1.5], [0.0005, 0.14079], [0.005, 3.4975799999999997])
    point = on_axes((1.5, 0.14079, 3.4976), axes)
    assert point[2] == 3.4976
    with pytest.raises(VerifyError, match="outside the table"):
        interpolate_3(*axes, np.arange(8.0).reshape(2, 2, 2), *point)


def test_listed_point_between_index_values_is_kept():
    assert on_axes((0.12247, 0.00839), ([0.01, 0.1, 1.5], [0.0005, 0.14079])) == (0.12247, 0.00839)


def test_listed_off_grid_point_is_the_exact_off_grid_point():
    # The row writes the off-grid slew 1.3654938... as 1.36549; the run measures it at the former.
    axes = ([0.01, 1.0, 1.5], [0.0005, 0.04, 0.06])
    known = [(1.3654938271604938, 0.045643209876543), (0.35, 0.05)]
    assert on_points((1.36549, 0.0456432), known, axes) == known[0]
    assert on_points((0.35, 0.05), known, axes) == known[1]


def test_listed_point_past_six_digits_of_an_off_grid_point_is_kept():
    axes = ([0.01, 1.0, 1.5], [0.0005, 0.04, 0.06])
    known = [(1.3654938271604938, 0.045643209876543)]
    assert on_points((1.36548, 0.0456432), known, axes) == (1.36548, 0.0456432)
    assert on_points((1.5, 0.06), known, axes) == (1.5, 0.06)
