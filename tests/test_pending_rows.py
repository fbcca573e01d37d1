import numpy as np
import pytest

from dapwis.verify.interpolation import interpolate_3
from dapwis.verify.pulse import on_axes, on_points, review_points, row_disagreements, row_misses, stale
from dapwis.verify.readback import VerifyError, listed

KEY = "dlymetal6s4s_1/A/X/positive_unate/tmpw_low"
ROW = (f"pulse:{KEY}   left out; 2 of 70 held-out points beyond 5% or 2 ps; "
       "misses: 0.73303 ns, 0.141117 pF, 679.930 against 739.520 ps; 1.5 ns, 0.0005 pF, -2.100 against -5.200 ps")


def measured(table_ps, ngspice_ps, step_ps=0.04):
    return {"table_ps": table_ps, "ngspice_ps": ngspice_ps, "step_ps": step_ps}


# ROW PARSING

def test_row_misses():
    misses = row_misses(KEY, ["dapwis:liberty:x/tt/present   other", ROW], "pending")
    assert misses == [((0.73303, 0.141117), 679.93, 739.52), ((1.5, 0.0005), -2.1, -5.2)]


def test_row_missing():
    with pytest.raises(VerifyError, match="0 rows"):
        row_misses(KEY, ["pulse:other/A/X/positive_unate/tmpw_low   misses: 1 ns, 1 pF, 1 against 2 ps"], "pending")


def test_row_without_points():
    with pytest.raises(VerifyError, match="lists no missing point"):
        row_misses(KEY, [f"pulse:{KEY}   left out; worst 1.61 of the bound"], "pending")


def test_width_row_without_points_only_beside_its_left_out_tmpw_table():
    row = f"pulse:{WIDTH_KEY}   left out with tmpw_high, which misses; no miss of its own"
    assert row_misses(WIDTH_KEY, [row], "pending", own=False) == []
    with pytest.raises(VerifyError, match="lists no missing point"):
        row_misses(WIDTH_KEY, [row], "pending")


def test_row_garbled_point():
    with pytest.raises(VerifyError, match="garbled point"):
        row_misses(KEY, [f"pulse:{KEY}   misses: 0.733 ns, 0.141 pF, 679.9 against ps"], "pending")


def test_row_of_another_cell_whose_key_ends_with_this_one():
    other = f"pulse:clk{KEY}   left out; misses: 0.1 ns, 0.001 pF, 1.000 against 9.000 ps"
    assert not listed(KEY, [other])
    with pytest.raises(VerifyError, match="0 rows"):
        row_misses(KEY, [other], "pending")
    assert listed(KEY, [other, ROW]) and len(row_misses(KEY, [other, ROW], "pending")) == 2


def test_row_twice():
    with pytest.raises(VerifyError, match="2 rows"):
        row_misses(KEY, [ROW, ROW], "pending")


WIDTH_KEY = "dlymetal6s4s_1/A/X/positive_unate/pulse_width_out_high"


def test_width_row_misses():
    row = f"pulse:{WIDTH_KEY}   misses: 0.01 ns, 0.0005 pF, 0.005 ns above tmpw, 61.000 against 70.500 ps"
    assert row_misses(WIDTH_KEY, [row], "pending") == [((0.01, 0.0005, 0.005), 61.0, 70.5)]


def test_width_row_without_width():
    with pytest.raises(VerifyError, match="without its width above tmpw"):
        row_misses(WIDTH_KEY, [f"pulse:{WIDTH_KEY}   misses: 0.01 ns, 0.0005 pF, 61.000 against 70.500 ps"], "pending")


def test_tmpw_row_with_width():
    with pytest.raises(VerifyError, match="with a width above tmpw"):
        row_misses(KEY, [f"pulse:{KEY}   misses: 0.01 ns, 0.0005 pF, 0.005 ns above tmpw, 1 against 2 ps"], "pending")


def test_width_row_garbled_width():
    with pytest.raises(VerifyError, match="garbled point"):
        row_misses(WIDTH_KEY, [f"pulse:{WIDTH_KEY}   misses: 0.01 ns, 0.0005 pF, x ns above tmpw, 1 against 2 ps"],
                   "pending")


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


WHOLE_ROW = f"pulse:{KEY}   left out; 2 of 70 points beyond 5% or 2 ps; misses: 0.73303 ns, 0.141117 pF, " \
            "679.930 against 739.520 ps; 1.5 ns, 0.0005 pF, -2.100 against -5.200 ps"


def whole_run(bad, total=70):
    return [*bad, *[{"pass": True}] * (total - len(bad))], bad


def test_whole_set_run_agrees_with_the_row():
    rows, bad = whole_run([bad_row(0.73303, 0.141117), bad_row(1.5, 0.0005)])
    assert row_disagreements(WHOLE_ROW, row_misses(KEY, [WHOLE_ROW], "pending"), rows, bad, False) == []


def test_whole_set_run_finds_a_miss_off_the_row_and_loses_one():
    rows, bad = whole_run([bad_row(0.73303, 0.141117), bad_row(1.25422, 0.0005)])
    problems = row_disagreements(WHOLE_ROW, row_misses(KEY, [WHOLE_ROW], "pending"), rows, bad, False)
    assert problems == ["the run misses at 1.25422 ns, 0.0005 pF, which the row does not list",
                        "the row lists a miss at 1.5 ns, 0.0005 pF, which the run no longer finds"]


def test_whole_set_run_with_other_counts():
    # One more miss than the row lists, then one point fewer in the set.
    rows, bad = whole_run([bad_row(0.73303, 0.141117), bad_row(1.5, 0.0005), bad_row(0.01, 0.0005)])
    problems = row_disagreements(WHOLE_ROW, row_misses(KEY, [WHOLE_ROW], "pending"), rows, bad, False)
    assert "the row gives 2 of 70 points beyond the bound, the run 3 of 70" in problems
    rows, bad = whole_run([bad_row(0.73303, 0.141117), bad_row(1.5, 0.0005)], total=69)
    assert row_disagreements(WHOLE_ROW, row_misses(KEY, [WHOLE_ROW], "pending"), rows, bad, False) == [
        "the row gives 2 of 70 points beyond the bound, the run 2 of 69"]


def test_whole_set_run_without_a_miss_puts_the_table_back():
    rows, bad = whole_run([])
    assert row_disagreements(WHOLE_ROW, row_misses(KEY, [WHOLE_ROW], "pending"), rows, bad, False) == [
        "no miss in the whole-set run, so the table goes back into the library"]


def test_whole_set_run_on_another_scope():
    rows, bad = whole_run([bad_row(0.73303, 0.141117), bad_row(1.5, 0.0005)])
    problems = row_disagreements(WHOLE_ROW, row_misses(KEY, [WHOLE_ROW], "pending"), rows, bad, True)
    assert problems == ["the row's scope is the whole set, the run's the base axes"]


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
