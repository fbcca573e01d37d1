import os
import subprocess

import numpy as np
import pytest

from conftest import BUFFER_POINT as POINT
from dapwis import decks, pulse, surrogate, width
from dapwis.design import POLARITIES, width_axis, width_design
from kit_cells import BUFFER_ARC as ARC

FULL = "sky130_fd_sc_hd__dlygate4sd3_1"
RAMP_PS = POINT["slew"] / 0.6 * 1e3
LOAD = POINT["load"]
ABOVE_PS = [8.0, 120.0]


# TRAINING DESIGN

FAMILY_WIDTHS = {
    "delay": lambda a, j: ((2, 5) if j < 4 else (3, 7)) if a < 2 else ((2, 4, 7) if j < 4 else (2, 5, 8, 11)),
    "narrow": lambda a, j: (2, 4) if j < 2 else (2, 4, 7) if j < 4 else (2, 5, 8),
    "wide": lambda a, j: (2, 5) if j < 4 else (2, 6, 10) if j < 6 else (2, 5, 8, 11)}


@pytest.mark.parametrize("kind", ["delay", "narrow", "wide"])
def test_width_design_of_each_family(kind):
    design = width_design(kind)
    assert len(design) == 120 == 480 // 4 and len(set(design)) == 120
    for a in range(4):
        for j in range(8):
            mine = sorted(k for s, load, k in design if (s, load) == (a, j))
            assert mine == [0] + [k + (a + j) % 2 for k in FAMILY_WIDTHS[kind](a, j)]
    assert all(k < 14 for _, _, k in design)


def test_width_design_turns_up_where_slew_and_load_indices_sum_odd():
    design = set(width_design("delay"))
    assert {(0, 0, 2), (0, 0, 5), (0, 1, 3), (0, 1, 6), (1, 0, 3), (3, 7, 2), (3, 7, 11), (3, 6, 12)} <= design
    assert (0, 1, 2) not in design and (3, 7, 12) not in design


def test_width_design_other_grid_or_kind():
    with pytest.raises(ValueError, match="8 loads and 15 widths"):
        width_design("delay", 4, 8, 8)
    with pytest.raises(ValueError, match="no output width design 'single'"):
        width_design("single")


def test_width_design_kind_by_family():
    from dapwis.design import width_design_kind
    settings = {"twenty_point": {"families": ["nand2"]}, "width_design": "wide"}
    assert width_design_kind(settings, "dlygate4sd3_1") == "delay"
    assert width_design_kind(settings, "nand2_1") == "wide"
    with pytest.raises(ValueError, match="width_design 'delay' is not one of narrow, wide"):
        width_design_kind({**settings, "width_design": "delay"}, "nand2_1")


def test_width_axis_from_largest_delay():
    nominal = {"timing": {"A_X": {"cell_rise": [[0.1, 0.4]], "cell_fall": [[0.2, 0.7]]},
                          "B_X": {"cell_rise": [[0.1, 1.1]], "cell_fall": [[0.2, 0.3]]}}}
    axis = width_axis(nominal)
    assert len(axis) == 15
    assert axis[0] == pytest.approx(0.005) and axis[-1] == pytest.approx(2.2)
    # The 8 points of the first axis and their geometric midpoints.
    first = np.geomspace(0.005, 2.2, 8)
    assert axis[::2] == pytest.approx(first) and axis[1::2] == pytest.approx(np.sqrt(first[1:] * first[:-1]))


# NEGATIVE NUMBERS IN A DECK

def test_negative_numbers_in_parentheses(tmp_path):
    text = decks.numbers([5.0, -2.0, 3.0, -4.5])
    assert text == "5 (-2) 3 (-4.5)"
    deck = tmp_path / "compose.sp"
    deck.write_text(f"* compose\nv1 1 0 1\nr1 1 0 1\n.control\ncompose a values {text}\n"
                    "let n = length(a)\nlet last = a[3]\necho COUNT $&n\necho LAST $&last\nquit\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    assert "COUNT 4" in run.stdout and "LAST -4.5" in run.stdout, run.stdout


# TRIAL RESULTS

ROWS = [{"p": 0, "k": 0, "width": 250.0, "margin": 0.3, "width_out": 103.0, "vend": 0.0, "reached": 3000.0,
         "stop": 3000.0},
        {"p": 0, "k": 1, "width": 300.0, "margin": 0.8, "width_out": 240.0, "vend": 0.01, "reached": 3050.0,
         "stop": 3050.0}]
POINTS = [{"slew": 0.03, "load": 0.005, "widths": [250.0, 300.0]}]


def test_output_widths_read():
    assert pulse.output_widths(ROWS, POINTS, 0.0, 0.18, "deck") == [[103.0, 240.0]]


@pytest.mark.parametrize("change, message", [
    ({"margin": -0.1}, "filtered"),
    ({"vend": 0.5}, "never returned"),
    ({"reached": 2000.0}, "stopped early"),
])
def test_output_widths_refuses_a_bad_trial(change, message):
    rows = [ROWS[0], {**ROWS[1], **change}]
    with pytest.raises(pulse.PulseError, match=message):
        pulse.output_widths(rows, POINTS, 0.0, 0.18, "deck")


def test_output_widths_missing_or_twice():
    with pytest.raises(pulse.PulseError, match="no result"):
        pulse.output_widths(ROWS[:1], POINTS, 0.0, 0.18, "deck")
    with pytest.raises(pulse.PulseError, match="reported twice"):
        pulse.output_widths(ROWS + ROWS[:1], POINTS, 0.0, 0.18, "deck")


# SECOND SIMULATION

@pytest.fixture(scope="module")
def measured(buffer_tmpw):
    flow, info, path, build, tmpw = buffer_tmpw
    widths = {}
    for polarity in POLARITIES:
        trial = dict(POINT, widths=[tmpw[polarity] + above for above in ABOVE_PS])
        widths[polarity] = pulse.measure_widths(flow, [(ARC, polarity, [trial], info, [0])], "pulse", "width")[0][0]
        print(f"\n{polarity} pulse: tmpw {tmpw[polarity]:.2f} ps, output widths {widths[polarity]}")
    return flow, path, build, tmpw, widths


@pytest.mark.parametrize("state", [1, -1, None])
def test_kept_state_outside_the_arc_fails(state):
    info = {"cell": "dlygate4sd3_1"}
    with pytest.raises(pulse.PulseError, match=f"dlygate4sd3_1 A_X_pos high: kept side state {state!r} is not one "
                                               "of the arc's 1 states"):
        pulse.measure_widths(None, [(ARC, "high", [dict(POINT, widths=[300.0])], info, [state])], "pulse", "width")


def waveform_deck(flow, netlist, polarity, width, data):
    # A PULSE source and a saved output waveform; the 50% width of PULSE(v1 v2 td r r pw) is pw + r.
    rest, active = ("0", "1.8") if polarity == "high" else ("1.8", "0")
    return "\n".join([
        f"* output width on a saved waveform {FULL}",
        f'.lib "{flow.kit.models_path}" {flow.kit.section}',
        f'.include "{netlist}"',
        ".option scale=1e-6",
        ".temp 25",
        "vpwr VPWR 0 1.8", "vpb VPB 0 1.8", "vgnd VGND 0 0", "vnb VNB 0 0",
        f"vin A 0 pulse({rest} {active} 300p {RAMP_PS:.4f}p {RAMP_PS:.4f}p {width - RAMP_PS:.4f}p 1u)",
        f"xcell A VGND VNB VPB VPWR X {FULL}",
        f"cload X 0 {LOAD * 1e3:g}f",
        ".control",
        "tran 1p 2n",
        f"wrdata {data} v(X)",
        "quit", ".endc", ".end", ""])


def crossings(data):
    # Times where v(X) crosses 0.9 V, by linear interpolation between saved samples.
    table = np.loadtxt(data)
    time, voltage = table[:, 0], table[:, 1] - 0.9
    found = np.nonzero(np.sign(voltage[:-1]) != np.sign(voltage[1:]))[0]
    return [time[k] - voltage[k] * (time[k + 1] - time[k]) / (voltage[k + 1] - voltage[k]) for k in found]


@pytest.mark.parametrize("polarity", POLARITIES)
@pytest.mark.parametrize("index", [0, 1])
def test_output_width_on_a_saved_waveform(measured, polarity, index):
    flow, netlist, build, tmpw, widths = measured
    width = tmpw[polarity] + ABOVE_PS[index]
    data = build / f"wave_{polarity}_{index}.txt"
    deck = build / f"wave_{polarity}_{index}.sp"
    deck.write_text(waveform_deck(flow, netlist, polarity, width, data))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=build, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = crossings(data)
    assert len(found) == 2, found
    by_hand = (found[1] - found[0]) * 1e12
    print(f"\n{polarity} pulse {width:.1f} ps: deck {widths[polarity][index]:.2f} ps, waveform {by_hand:.2f} ps")
    assert widths[polarity][index] == pytest.approx(by_hand, abs=1.5)


def test_long_pulse_output_width_is_u_plus_t(buffer_tmpw):
    # Far above tmpw the output width lies on u + T, T being tmpw plus the trailing edge's delay
    # less the leading edge's, here from a nominal deck at the same point. The two edges' delays
    # differ by more than the tolerance, so a swapped edge would show.
    from dapwis import nominal
    flow, info, _, _, tmpw = buffer_tmpw
    delays = nominal.measure_points(flow, info, [(ARC, [(POINT["slew"], POINT["load"])])], 0.15, "pulse",
                                    "anchor")[0]
    above = 1500.0
    for polarity, lead, trail in (("high", "rise", "fall"), ("low", "fall", "rise")):
        shift = (delays[f"cell_{trail}"][0] - delays[f"cell_{lead}"][0]) * 1e3
        trial = dict(POINT, widths=[tmpw[polarity] + above])
        found = pulse.measure_widths(flow, [(ARC, polarity, [trial], info, [0])], "pulse", f"anchor_{polarity}")
        print(f"\n{polarity} pulse: shift {shift:.2f} ps, output width {found[0][0][0]:.2f} ps, "
              f"u + T {above + tmpw[polarity] + shift:.2f} ps")
        assert abs(shift) > 1.0
        assert found[0][0][0] == pytest.approx(above + tmpw[polarity] + shift, abs=0.5)


def test_polarities_and_widths_differ(measured):
    _, _, _, _, widths = measured
    assert abs(widths["high"][1] - widths["low"][1]) > 5.0
    assert widths["high"][1] > 2 * widths["high"][0] or widths["high"][1] - widths["high"][0] > 50.0


# TRILINEAR LOOKUP

AXIS_1, AXIS_2, AXIS_3 = [0.01, 0.1, 1.5], [0.001, 0.01, 0.1], [0.005, 0.05, 0.5, 2.0]
# Every entry differs: 1000 i + 100 j + 10 k + k^2 in ps.
VALUES = np.fromfunction(lambda i, j, k: 1000 * i + 100 * j + 10 * k + k ** 2, (3, 3, 4))


def by_hand(x, y, z):
    # Straight from the definition: weights of the eight corners around the point.
    def bracket(axis, value):
        k = max(i for i in range(len(axis) - 1) if axis[i] <= value)
        return k, (value - axis[k]) / (axis[k + 1] - axis[k])
    (i, u), (j, v), (k, w) = bracket(AXIS_1, x), bracket(AXIS_2, y), bracket(AXIS_3, z)
    total = 0.0
    for di, wi in ((0, 1 - u), (1, u)):
        for dj, wj in ((0, 1 - v), (1, v)):
            for dk, wk in ((0, 1 - w), (1, w)):
                total += wi * wj * wk * VALUES[i + di, j + dj, k + dk]
    return total


@pytest.mark.parametrize("point", [(0.03, 0.004, 0.02), (0.9, 0.05, 1.2), (0.05, 0.07, 0.3)])
def test_trilinear_off_grid(point):
    from dapwis.verify.interpolation import interpolate_3
    assert interpolate_3(AXIS_1, AXIS_2, AXIS_3, VALUES, *point) == pytest.approx(by_hand(*point))


def test_trilinear_on_grid_and_outside():
    from dapwis.verify.interpolation import interpolate_3
    from dapwis.verify.readback import VerifyError
    assert interpolate_3(AXIS_1, AXIS_2, AXIS_3, VALUES, 0.1, 0.1, 2.0) == pytest.approx(VALUES[1, 2, 3])
    with pytest.raises(VerifyError, match="outside"):
        interpolate_3(AXIS_1, AXIS_2, AXIS_3, VALUES, 0.1, 0.01, 2.5)


# HELD-OUT AND OFF-GRID POINTS

def test_width_points_hold_out_the_design():
    from dapwis.verify.pulse import check_heldout, check_off_grid, verify_points
    slews, loads = [0.01, 0.03, 0.3, 1.5], list(np.geomspace(0.0005, 0.1, 8))
    above = list(np.geomspace(0.005, 2.0, 15))
    design = width_design("delay")
    points = verify_points(slews, loads, 0, design, above)
    grid = [p for p in points if p[0] == "grid"]
    assert len(grid) == 480 - 120
    check_heldout(points, design, "table")
    check_off_grid(points, [slews, loads, above], "table")
    off = [p for p in points if p[0] == "off"]
    assert len(off) == 6 + 10
    for axis, count in zip((1, 2, 3), (4, 8, 15)):
        for low, high in ((0, 1), (count // 2 - 1, count // 2 + 1), (count - 2, count - 1)):
            assert sum(low < p[axis] < high for p in off[:6]) >= 2
    assert len([p for p in verify_points(slews, loads, 16, design, above) if p[0] == "grid"]) == 16


def test_width_point_next_to_an_index_fails():
    from dapwis.verify.pulse import check_off_grid
    from dapwis.verify.readback import VerifyError
    above = [0.005, 0.0126, 0.05, 0.5]
    with pytest.raises(VerifyError, match="off-grid width"):
        check_off_grid([("off", 0.5, 0.5, 0.99)], [[0.01, 0.1], [0.001, 0.01], above], "table")


WIDTH_SLEWS, WIDTH_LOADS = [0.01, 0.03, 0.3, 1.5], list(np.geomspace(0.0005, 0.1, 8))


def test_width_points_in_each_long_width_interval():
    from dapwis.verify.interpolation import axis_value, interval
    from dapwis.verify.pulse import OFF_GRID_WIDTH, check_off_grid, off_grid_points, off_grid_points_3
    above = list(np.geomspace(0.005, 2.0, 15))
    off = off_grid_points_3(WIDTH_SLEWS, WIDTH_LOADS, above)
    check_off_grid(off, [WIDTH_SLEWS, WIDTH_LOADS, above], "table")
    assert off[:6] == [("off", interval(WIDTH_SLEWS, a) + u, interval(WIDTH_LOADS, b) + v, interval(above, c) + w)
                       for a, u, b, v, c, w in OFF_GRID_WIDTH]

    # One point a width interval
    added = off[6:]
    assert [p[3] for p in added] == pytest.approx([k + (0.3 if k % 2 == 0 else 0.7) for k in range(4, 14)])
    positions = off_grid_points(WIDTH_SLEWS, WIDTH_LOADS)
    assert [p[1:3] for p in added] == [positions[n % 7][1:] for n in range(10)]

    # Geometric fraction, by hand
    assert axis_value(above, added[0][3]) == pytest.approx(0.005 * 400 ** (4.3 / 14))
    assert axis_value(above, added[0][3]) == pytest.approx(0.0314901, rel=1e-6)
    assert axis_value(above, added[1][3]) == pytest.approx(above[5] * (above[6] / above[5]) ** 0.7)


@pytest.mark.parametrize("count, added", [(4, 0), (5, 0), (6, 1)])
def test_short_width_axis_gets_no_long_width_point(count, added):
    from dapwis.verify.pulse import check_off_grid, off_grid_points_3
    above = list(np.geomspace(0.005, 2.0, count))
    off = off_grid_points_3(WIDTH_SLEWS, WIDTH_LOADS, above)
    assert len(off) == 6 + added
    check_off_grid(off, [WIDTH_SLEWS, WIDTH_LOADS, above], "table")


def test_long_width_points_follow_the_refined_axis():
    from dapwis.verify.pulse import check_off_grid, off_grid_points_3
    base = list(np.geomspace(0.005, 2.0, 15))
    above = sorted(base + [np.sqrt(base[k] * base[k + 1]) for k in (2, 9, 12)])
    off = off_grid_points_3(WIDTH_SLEWS, WIDTH_LOADS, above)
    assert len(above) == 18 and len(off) == 6 + 13
    assert [p[3] for p in off[6:]] == pytest.approx([k + (0.3 if k % 2 == 0 else 0.7) for k in range(4, 17)])
    check_off_grid(off, [WIDTH_SLEWS, WIDTH_LOADS, above], "table")


def test_long_width_point_in_a_short_interval_fails():
    # Interval 10 is 2% long, so its point at 0.3 lies 0.6% above index 10.
    from dapwis.verify.pulse import check_off_grid, off_grid_points_3
    from dapwis.verify.readback import VerifyError
    base = list(np.geomspace(0.005, 2.0, 15))
    above = sorted(base + [1.02 * base[10]])
    off = off_grid_points_3(WIDTH_SLEWS, WIDTH_LOADS, above)
    check_off_grid(off[:6], [WIDTH_SLEWS, WIDTH_LOADS, above], "table")
    with pytest.raises(VerifyError, match="off-grid width .* within 0.60%"):
        check_off_grid(off, [WIDTH_SLEWS, WIDTH_LOADS, above], "table")


# COMPRESSION FIT

SLEWS, LOADS, WIDTHS = [0.01, 0.03, 0.3, 1.5], list(np.geomspace(0.001, 0.1, 8)), list(np.geomspace(0.005, 2.0, 15))


def site_columns(slew, load):
    # Ramp, leading and trailing transitions, tmpw and the shift in ns, smooth in slew and load.
    ramp = slew / 0.6
    lead = 0.01 + 5.0 * load
    return [ramp, lead, 2.0 * lead, 0.05 + load + 0.02 * np.log(ramp / 0.0167), 2.0 * load]


def true_width(columns, above):
    # A square-root start that meets the long-pulse line u + T, over a width that grows with the
    # leading transition, so that at heavy loads the knee spreads up the axis as measured.
    columns = np.asarray(columns)
    scale = 0.001 + 0.4 * columns[..., 1]
    return (above + columns[..., 3] + columns[..., 4]) * (1.0 - np.exp(-np.sqrt(above / scale)))


def stub_table():
    sites = np.array([[site_columns(s, l) for l in LOADS] for s in SLEWS])
    width_out = true_width(sites[:, :, None, :], np.array(WIDTHS))
    return sites, width_out


def stub_fit(candidates=None):
    sites, width_out = stub_table()
    design = width_design("delay")
    return width.WidthFit(sites, WIDTHS, design, [width_out[p] for p in design], 5.0, 2.0, candidates), width_out


def test_compression_fit_with_a_knee():
    fit, width_out = stub_fit()
    held = np.ones(width_out.shape, bool)
    for point in width_design("delay"):
        held[point] = False
    rows = np.repeat(fit.sites, 15, axis=0)
    predicted = fit.predict(rows, np.tile(WIDTHS, 32)).reshape(width_out.shape)
    ratio = surrogate.bound_ratio(predicted[held], width_out[held], 5.0, 2.0)
    print(f"\n{fit.candidate.name}: worst held-out {ratio.max():.2f} of the bound, {(ratio > 1).sum()} beyond")
    assert (ratio > 1).sum() <= 0.05 * held.sum()
    assert len(fit.scores) == len(width.CANDIDATES)


def test_long_pulse_anchor_beyond_the_axis():
    fit, width_out = stub_fit()
    rows = fit.sites
    assert fit.anchor == pytest.approx(1.5 * WIDTHS[-1]) and fit.anchor not in WIDTHS
    assert np.all(fit.above[len(fit.measured):] == fit.anchor)
    assert not set(fit.above[len(fit.measured):]) & set(WIDTHS)
    assert fit.predict(rows, np.full(len(rows), fit.anchor)) == pytest.approx(
        fit.anchor + rows[:, 3] + rows[:, 4], rel=2e-3)


def test_knee_process_at_a_measured_site_left_out_of_its_fit():
    # The knee off the base sites comes from the knee process; at a base site that it was not
    # fitted to it must give the output width at the smallest width within the bound.
    from dapwis.verify.pulse import within
    fit, width_out = stub_fit(width.CANDIDATES[:1])
    features = width.site_features(fit.sites, fit.first)
    for site in (9, 18, 27):
        keep = np.arange(len(fit.sites)) != site
        process = width.Scaled(features[keep], fit.base_knee[keep])
        knee = process.predict(features[site: site + 1])[0]
        long = WIDTHS[0] + fit.sites[site, 3] + fit.sites[site, 4]
        a, j = divmod(site, 8)
        assert within(1e3 * long * np.exp(-np.exp(knee)), 1e3 * width_out[a, j, 0], 5.0, 2.0)


def test_point_just_past_the_bound_fails():
    from dapwis.verify.pulse import within
    # 5% of 200 ps is 10 ps; below 40 ps the 2 ps floor holds.
    assert within(210.0, 200.0, 5.0, 2.0) and not within(210.01, 200.0, 5.0, 2.0)
    assert within(32.0, 30.0, 5.0, 2.0) and not within(32.01, 30.0, 5.0, 2.0)
    assert not within(189.99, 200.0, 5.0, 2.0)


def test_closed_form_leave_one_out_equals_refits():
    from sklearn.gaussian_process import GaussianProcessRegressor
    fit, _ = stub_fit(width.CANDIDATES[:1])
    candidate, model = fit.candidate, fit.model
    fast = fit.leave_one_out(candidate, model)
    knee_rows = set(fit.first_rows)
    for n in (1, 7, 31):
        assert n not in knee_rows
        keep = np.arange(len(fit.rows)) != n
        features = candidate.features(fit.sites[fit.rows], fit.above, fit.first)
        process = GaussianProcessRegressor(model.process.kernel_, optimizer=None).fit(features[keep],
                                                                                       model.target[keep])
        slow = np.exp(process.predict(features[n: n + 1])[0] * model.scale + model.mean)
        assert fast[n] == pytest.approx(slow * (fit.above[n] + fit.sites[fit.rows[n], 3] + fit.sites[fit.rows[n], 4]),
                                        rel=1e-6)


def test_knee_fold_takes_the_knee_without_its_point():
    # Leaving out a point at the smallest width must also leave its knee out; were it kept, the
    # fold would be handed the left-out value and score about zero.
    from sklearn.gaussian_process import GaussianProcessRegressor
    fit, _ = stub_fit(width.CANDIDATES[:1])
    candidate, model = fit.candidate, fit.model
    n = fit.first_rows[5]
    site = fit.rows[n]
    features = width.site_features(fit.sites, fit.first)
    keep = np.arange(len(fit.sites)) != site
    knee_process = GaussianProcessRegressor(fit.knee_model.process.kernel_, optimizer=None).fit(
        features[keep], fit.knee_model.target[keep])
    knee = knee_process.predict(features[site: site + 1])[0] * fit.knee_model.scale + fit.knee_model.mean
    sites = fit.sites[fit.rows].copy()
    sites[fit.rows == site, width.KNEE] = knee
    rows = candidate.features(sites, fit.above, fit.first)
    keep = np.arange(len(fit.rows)) != n
    process = GaussianProcessRegressor(model.process.kernel_, optimizer=None).fit(rows[keep], model.target[keep])
    slow = np.exp(process.predict(rows[n: n + 1])[0] * model.scale + model.mean)
    slow *= fit.above[n] + fit.sites[site, 3] + fit.sites[site, 4]
    assert fit.leave_one_out(candidate, model)[n] == pytest.approx(slow, rel=1e-6)
    assert knee != pytest.approx(fit.sites[site, width.KNEE], abs=1e-6)


def test_refit_with_an_added_site_holds_its_measured_knee():
    sites, measured = stub_table()
    design = width_design("delay")
    base = width.WidthFit(sites, WIDTHS, design, [measured[p] for p in design], 5.0, 2.0, width.CANDIDATES[:1])
    columns = site_columns(0.1, 0.02)
    added = [(columns, {0: float(true_width(columns, WIDTHS[0])), 2: float(true_width(columns, WIDTHS[2]))})]
    fit = width.WidthFit(sites, WIDTHS, design, [measured[p] for p in design], 5.0, 2.0, [base.candidate],
                         added=added, score=False)
    assert len(fit.sites) == len(SLEWS) * len(LOADS) + 1 and fit.scores == [] and fit.candidate is base.candidate
    assert len(fit.measured) == len(design) + 2
    knee = width.knee_value(np.array([added[0][1][0]]), np.array([columns]), WIDTHS[0])[0]
    assert fit.sites[-1, width.KNEE] == pytest.approx(knee)
    predicted = fit.predict(fit.sites[-1:], np.array([WIDTHS[0]]))[0]
    assert predicted == pytest.approx(added[0][1][0], rel=0.01)
    with pytest.raises(surrogate.FitError, match="no point at the smallest width"):
        width.WidthFit(sites, WIDTHS, design, [measured[p] for p in design], 5.0, 2.0, [base.candidate],
                       added=[(columns, {2: 0.1})], score=False)


def test_long_pulse_width_not_positive_fails():
    sites, width_out = stub_table()
    sites[0, 0, 4] = -1.0
    design = width_design("delay")
    with pytest.raises(surrogate.FitError, match="not positive"):
        width.WidthFit(sites, WIDTHS, design, [width_out[p] for p in design], 5.0, 2.0)


# TRAINING RECORDS

def record():
    design = width_design("delay")
    return {"output_width": {"A_X_pos": {"high": {
        "index_1": SLEWS, "index_2": LOADS, "index_3": WIDTHS, "tmpw": [[0.1] * 8] * 4, "design": "delay",
        "points": [{"slew_index": a, "load_index": j, "width_index": k, "width_out": 0.2} for a, j, k in design]}}}}


def test_width_records_read():
    data, design = width.width_records(record(), "A_X_pos", "high", 0.25, "table")
    assert len(design) == 120 and design[0] == (0, 0, 0)


def test_width_records_take_another_design_within_the_quarter():
    data = record()
    points = data["output_width"]["A_X_pos"]["high"]["points"]
    for point in points:
        if point["width_index"]:
            point["width_index"] = 14 - point["width_index"]
    assert len(width.width_records(data, "A_X_pos", "high", 0.25, "table")[1]) == 120


def test_width_records_one_point_over_the_quarter_refused():
    data = record()
    points = data["output_width"]["A_X_pos"]["high"]["points"]
    taken = {(p["slew_index"], p["load_index"], p["width_index"]) for p in points}
    extra = next((0, 0, k) for k in range(15) if (0, 0, k) not in taken)
    points.append({"slew_index": extra[0], "load_index": extra[1], "width_index": extra[2], "width_out": 0.3})
    with pytest.raises(surrogate.FitError, match="table: 121 training points exceed 0.25 of the 480"):
        width.width_records(data, "A_X_pos", "high", 0.25, "table")


@pytest.mark.parametrize("damage, message", [
    (lambda r: r["output_width"]["A_X_pos"].pop("high"), "table: the width results hold no output width"),
    (lambda r: r["output_width"]["A_X_pos"]["high"]["points"].pop(0), "table: base site .* smallest width"),
    (lambda r: r["output_width"]["A_X_pos"]["high"]["points"][0].pop("width_out"), "table: .* does not hold exactly"),
    (lambda r: r["output_width"]["A_X_pos"]["high"]["points"][3].update(width_out="wide"), "table: .* holds no width"),
    (lambda r: r["output_width"]["A_X_pos"]["high"]["points"][3].update(width_index=15), "table: .* off the axes"),
    (lambda r: r["output_width"]["A_X_pos"]["high"]["points"].append(
        dict(r["output_width"]["A_X_pos"]["high"]["points"][0])), "table: .* listed twice"),
    (lambda r: r["output_width"]["A_X_pos"]["high"].update(tmpw=[[0.1] * 8] * 3), "table: .* does not match its axes"),
])
def test_width_records_refuse_damage(damage, message):
    data = record()
    damage(data)
    with pytest.raises(surrogate.FitError, match=message):
        width.width_records(data, "A_X_pos", "high", 0.25, "table")


# PICKS

def test_kept_state_is_the_widest_in_both_orders():
    assert pulse.kept_states([[100.0, 250.0], [120.0, 240.0]], "arc") == [1, 0]
    assert pulse.kept_states([[120.0, 240.0], [100.0, 250.0]], "arc") == [0, 1]
    with pytest.raises(pulse.PulseError, match="no result"):
        pulse.kept_states([[100.0, float("nan")]], "arc")


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_width_model_with_least_error_chosen_in_any_order(monkeypatch, order):
    errors = {width.CANDIDATES[0].name: 0.03, width.CANDIDATES[1].name: 0.01, width.CANDIDATES[2].name: 0.02}
    monkeypatch.setattr(width.WidthFit, "leave_one_out",
                        lambda self, candidate, model: self.measured * (1 + errors[candidate.name]))
    fit, _ = stub_fit([width.CANDIDATES[k] for k in order])
    assert fit.candidate is width.CANDIDATES[1]
    assert [s["model"] for s in fit.scores] == [width.CANDIDATES[k].name for k in (1, 2, 0)]


def test_width_variants_read_their_own_features():
    sites = np.array([[0.1, 0.02, 0.03, 0.2, 0.05, -1.0]])
    features = [candidate.features(sites, np.array([0.01]), 0.005)[0] for candidate in width.CANDIDATES]
    ratio = np.log(0.01 / (0.02 + 0.2 + 0.05))
    assert features[0][0] == pytest.approx(np.log(0.01)) and len(features[0]) == 6
    assert features[1][:2] == pytest.approx([np.log(0.01), ratio]) and len(features[1]) == 7
    assert features[2][0] == pytest.approx(ratio) and len(features[2]) == 6
    assert all(f[-1] == -1.0 for f in features)


def test_base_columns_from_the_nominal_tables_and_a_foreign_grid_refused():
    from dapwis.flow import Flow
    flow = Flow.open()
    slews, loads = list(np.geomspace(0.01, 1.5, 8)), list(np.geomspace(0.0005, 0.1, 8))
    grid = lambda offset: (np.add.outer(np.arange(8), np.arange(8)) * 0.01 + offset).tolist()
    nominal = {"index_1": slews, "index_2": loads, "timing": {"A_X_pos": {
        "cell_rise": grid(0.1), "cell_fall": grid(0.13), "rise_transition": grid(0.02), "fall_transition": grid(0.05)}}}
    arc = {"name": "A_X_pos", "sense": "positive_unate"}
    record = {"index_1": [slews[i] for i in (0, 2, 5, 7)], "index_2": loads, "tmpw": [[0.2] * 8] * 4}
    columns = width.base_columns(flow, arc, "high", nominal, record, "table")
    # A high pulse on a positive unate arc leads with the rising edge; its shift is fall less rise.
    assert columns.shape == (4, 8, 5)
    assert columns[1, 3].tolist() == pytest.approx([flow.header.ramp_time(slews[2]), 0.07, 0.10, 0.2, 0.03])
    assert width.base_columns(flow, arc, "low", nominal, record, "table")[1, 3, 4] == pytest.approx(-0.03)
    with pytest.raises(surrogate.FitError, match="table: .* not those of the nominal grid"):
        width.base_columns(flow, arc, "high", nominal, {**record, "index_1": slews[:4]}, "table")


@pytest.mark.parametrize("order", [("narrow", "wide"), ("wide", "narrow")])
def test_single_stage_design_by_fewest_misses_then_worst_point(order):
    from dapwis.study import choose_design
    totals = {"narrow": {"misses": 15, "worst": 1.2}, "wide": {"misses": 14, "worst": 1.9}}
    assert choose_design({kind: totals[kind] for kind in order}) == "wide"
    totals["wide"]["misses"] = 15
    assert choose_design({kind: totals[kind] for kind in order}) == "narrow"
    totals["wide"]["worst"] = 1.2
    with pytest.raises(ValueError, match="tie on misses and worst point"):
        choose_design({kind: totals[kind] for kind in order})


@pytest.mark.parametrize("damage, message", [
    (lambda d: d["tables"]["A_X_pos"].pop("high"), "holds no table"),
    (lambda d: d["tables"]["A_X_pos"]["high"]["width_out"].pop(), "does not match its axes"),
    (lambda d: d["tables"]["A_X_pos"]["high"]["width_out"][0][0].pop(), "holds no table"),
    (lambda d: d["tables"]["A_X_pos"]["high"]["width_out"][1][2].__setitem__(3, -0.1), "holds a value that is no width"),
])
def test_study_width_grid_missing_or_garbled_fails(damage, message):
    from dapwis.study import width_table
    data = {"index_1": SLEWS, "index_2": LOADS, "index_3": WIDTHS, "tables": {"A_X_pos": {"high": {
        "tmpw": [[0.1] * 8] * 4, "width_out": np.full((4, 8, 15), 0.2).tolist()}}}}
    damage(data)
    with pytest.raises(surrogate.FitError, match=f"cell A_X_pos pulse_width_out_high: .*{message}"):
        width_table(None, "cell", data, {"name": "A_X_pos"}, "high", None)
