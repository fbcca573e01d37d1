import os
import subprocess

import numpy as np
import pytest

from conftest import BUFFER_POINT as POINT
from dapwis import decks, pulse
from dapwis.design import POLARITIES, width_axis, width_design
from kit_cells import BUFFER_ARC as ARC

FULL = "sky130_fd_sc_hd__dlygate4sd3_1"
RAMP_PS = POINT["slew"] / 0.6 * 1e3
LOAD = POINT["load"]
ABOVE_PS = [8.0, 120.0]


# TRAINING DESIGN

def test_width_design_quarter_with_every_index_twice():
    design = width_design(4, 8, 8)
    assert len(design) == 64 and len(set(design)) == 64
    for a in range(4):
        mine = [(j, k) for s, j, k in design if s == a]
        assert len(mine) == 16
        assert all(sum(1 for j, _ in mine if j == load) == 2 for load in range(8))
        assert all(sum(1 for _, k in mine if k == width) == 2 for width in range(8))
        assert all(sorted(k < 4 for j2, k in mine if j2 == load) == [False, True] for load in range(8))


def test_width_design_turns_from_slew_to_slew():
    design = width_design(4, 8, 8)
    pairs = [{(j, k) for s, j, k in design if s == a} for a in range(4)]
    assert all(pairs[a] != pairs[b] for a in range(4) for b in range(a + 1, 4))


def test_width_design_other_grid():
    with pytest.raises(ValueError, match="8 loads and 8 widths"):
        width_design(4, 8, 9)


def test_width_axis_from_largest_delay():
    nominal = {"timing": {"A_X": {"cell_rise": [[0.1, 0.4]], "cell_fall": [[0.2, 0.7]]},
                          "B_X": {"cell_rise": [[0.1, 1.1]], "cell_fall": [[0.2, 0.3]]}}}
    axis = width_axis(nominal)
    assert len(axis) == 8
    assert axis[0] == pytest.approx(0.005) and axis[-1] == pytest.approx(2.2)
    assert axis[1] / axis[0] == pytest.approx(axis[7] / axis[6])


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
    above = list(np.geomspace(0.005, 2.0, 8))
    design = width_design(4, 8, 8)
    points = verify_points(slews, loads, 0, design, above)
    grid = [p for p in points if p[0] == "grid"]
    assert len(grid) == 256 - 64
    check_heldout(points, design, "table")
    check_off_grid(points, [slews, loads, above], "table")
    off = [p for p in points if p[0] == "off"]
    assert len(off) == 6 and any(p[3] < 1 for p in off) and any(p[3] > 6 for p in off)
    assert len([p for p in verify_points(slews, loads, 16, design, above) if p[0] == "grid"]) == 16


def test_width_point_next_to_an_index_fails():
    from dapwis.verify.pulse import check_off_grid
    from dapwis.verify.readback import VerifyError
    above = [0.005, 0.0126, 0.05, 0.5]
    with pytest.raises(VerifyError, match="off-grid width"):
        check_off_grid([("off", 0.5, 0.5, 0.99)], [[0.01, 0.1], [0.001, 0.01], above], "table")


# COMPRESSION FIT

def stub_table():
    # A knee in the width above tmpw whose place moves with load and slew, on the covariates that
    # the fit stage passes: ramp, leading and trailing transitions, width above tmpw, tmpw, c.
    ramps = np.array([0.0167, 0.05, 0.5, 2.5])
    loads = np.geomspace(1, 100, 8)
    above = np.geomspace(0.005, 2.0, 8)
    x = np.zeros((4, 8, 8, 6))
    for a, ramp in enumerate(ramps):
        for j, load in enumerate(loads):
            lead, trail = 0.01 * load, 0.02 * load
            tmpw = 0.05 + 0.01 * load + 0.02 * np.log(ramp / 0.0167)
            x[a, j, :] = [ramp, lead, trail, 0, tmpw, 0.01 * load]
            x[a, j, :, 3] = above
    knee = 0.01 + 0.5 * x[..., 1]
    width_out = (x[..., 4] + x[..., 3] + x[..., 5]) * (1 - np.exp(-(x[..., 3] / knee) ** 0.8))
    return x, width_out


def test_compression_fit_with_a_knee():
    from dapwis import surrogate
    x, width_out = stub_table()
    design = width_design(4, 8, 8)
    table, name, scores = surrogate.width_job((x, design, [width_out[p] for p in design], 5.0, 2.0))
    held = np.ones(width_out.shape, bool)
    for point in design:
        held[point] = False
        assert table[point] == width_out[point]
    ratio = surrogate.bound_ratio(table[held], width_out[held], 5.0, 2.0)
    print(f"\n{name}: worst held-out {ratio.max():.2f} of the bound, {(ratio > 1).sum()} beyond")
    assert (ratio > 1).sum() <= 0.05 * held.sum()
    assert len(scores) == len(surrogate.WidthModel.KINDS)


def test_point_just_past_the_bound_fails():
    from dapwis.verify.pulse import within
    # 5% of 200 ps is 10 ps; below 40 ps the 2 ps floor holds.
    assert within(210.0, 200.0, 5.0, 2.0) and not within(210.01, 200.0, 5.0, 2.0)
    assert within(32.0, 30.0, 5.0, 2.0) and not within(32.01, 30.0, 5.0, 2.0)
    assert not within(189.99, 200.0, 5.0, 2.0)


def test_closed_form_leave_one_out_equals_refits():
    from sklearn.gaussian_process import GaussianProcessRegressor
    from dapwis import surrogate
    x, width_out = stub_table()
    design = width_design(4, 8, 8)[::2]
    picked = np.array([x[p] for p in design])
    measured = np.array([width_out[p] for p in design])
    model = surrogate.WidthModel("leading transition").fit(picked, measured)
    fast = model.leave_one_out()
    for k in (0, 7, 31):
        keep = np.arange(len(design)) != k
        process = GaussianProcessRegressor(model.process.kernel_, optimizer=None).fit(
            model.features(picked[keep]), model.target[keep])
        slow = np.exp(process.predict(model.features(picked[k: k + 1]))[0] * model.scale + model.mean)
        assert fast[k] == pytest.approx(slow * model.base(picked[k: k + 1])[0], rel=1e-6)


def test_long_pulse_width_not_positive_fails():
    from dapwis import surrogate
    x, width_out = stub_table()
    x[0, 0, 0, 5] = -1.0
    with pytest.raises(surrogate.FitError, match="not positive"):
        surrogate.WidthModel("both transitions").fit(x.reshape(-1, 6), width_out.reshape(-1))


# TRAINING RECORDS

def record():
    design = width_design(4, 8, 8)
    return {"output_width": {"A_X_pos": {"high": {
        "index_1": [0.01, 0.03, 0.3, 1.5], "index_2": list(range(8)), "index_3": list(range(8)),
        "tmpw": [[0.1] * 8] * 4,
        "points": [{"slew_index": a, "load_index": j, "width_index": k, "width_out": 0.2} for a, j, k in design]}}}}


def test_width_records_read():
    from dapwis import surrogate
    data, shape = surrogate.width_records(record(), "A_X_pos", "high", "table")
    assert shape == (4, 8, 8) and len(data["points"]) == 64


@pytest.mark.parametrize("damage, message", [
    (lambda r: r["output_width"]["A_X_pos"].pop("high"), "no output width training points"),
    (lambda r: r["output_width"]["A_X_pos"]["high"]["points"].pop(), "not the design's"),
    (lambda r: r["output_width"]["A_X_pos"]["high"]["points"][0].pop("width_out"), "does not hold exactly"),
    (lambda r: r["output_width"]["A_X_pos"]["high"].update(tmpw=[[0.1] * 8] * 3), "does not match its axes"),
])
def test_width_records_refuse_damage(damage, message):
    from dapwis import surrogate
    data = record()
    damage(data)
    with pytest.raises(surrogate.FitError, match=message):
        surrogate.width_records(data, "A_X_pos", "high", "table")


# PICKS

def test_kept_state_is_the_widest_in_both_orders():
    assert pulse.kept_states([[100.0, 250.0], [120.0, 240.0]], "arc") == [1, 0]
    assert pulse.kept_states([[120.0, 240.0], [100.0, 250.0]], "arc") == [0, 1]
    with pytest.raises(pulse.PulseError, match="no result"):
        pulse.kept_states([[100.0, float("nan")]], "arc")


@pytest.mark.parametrize("kinds", [("both transitions", "leading transition"), ("leading transition", "both transitions")])
def test_width_model_with_least_error_chosen_in_both_orders(monkeypatch, kinds):
    from dapwis import surrogate
    x, width_out = stub_table()
    design = width_design(4, 8, 8)
    picked = np.array([x[p] for p in design])
    measured = np.array([width_out[p] for p in design])
    errors = {"both transitions": 0.03, "leading transition": 0.01}
    monkeypatch.setattr(surrogate.WidthModel, "KINDS", {kind: surrogate.WidthModel.KINDS[kind] for kind in kinds})
    monkeypatch.setattr(surrogate.WidthModel, "leave_one_out", lambda self: measured * (1 + errors[self.kind]))
    model, scores = surrogate.choose_width_model(picked, measured, 5.0, 2.0)
    assert model.kind == "leading transition"
    assert [s["model"] for s in scores] == ["width process, leading transition", "width process, both transitions"]
