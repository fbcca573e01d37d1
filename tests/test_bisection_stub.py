import dataclasses
import math
import re
import shutil
from pathlib import Path

import pytest

from dapwis import pulse
from dapwis.flow import Flow
from dapwis.simulate import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "stub"

# A near-rectangular pulse of width w charges the RC node to 1.8 (1 - exp(-w / tau)).
# It reaches VT = 0.9 when exp(-w / tau) = 1/2, so tmpw = tau ln 2 = 69.31 ps for tau = 100 ps.
# The 1 ps ramps add about a quarter ramp, as the node peaks halfway down the falling edge.
TAU_PS = 100.0
TMPW_PS = TAU_PS * math.log(2.0)

# 1 ps and 1 ns ramps
SHARP_SLEW = 0.0006
SLOW_SLEW = 0.6

INFO = {"cell": "stub", "name": "stub", "ports": ["A", "X"], "pg_pins": []}


# STUB KIT

def stub_netlist(threshold=0.9, tau_ps=TAU_PS, inverting=False, glitch=False):
    sign = "-" if inverting else "+"
    # A broken cell that pulses by itself, with no input pulse at all.
    extra = " + 1.8 * (time > 150p) * (time < 400p)" if glitch else ""
    return "\n".join([
        ".subckt stub A X",
        "rlow A n 1k",
        f"clow n 0 {tau_ps:g}f",
        f"bout X 0 v = 0.9 {sign} 0.9 * tanh((v(n) - {threshold:g}) * 40){extra}",
        ".ends stub",
        "",
    ])


def arc(sense="positive_unate"):
    name = "A_X_pos" if sense == "positive_unate" else "A_X_neg"
    return {"related_pin": "A", "pin": "X", "sense": sense, "name": name, "states": [{}]}


def point(upper, slew=SHARP_SLEW, expected=None):
    settings = {"slew": slew, "load": 0.001, "upper": upper, "settle": 1000.0, "transition": 20.0}
    return settings if expected is None else {**settings, "expected": expected}


@pytest.fixture
def flow(tmp_path):
    flow = Flow.open(ROOT / "flow.toml", build=tmp_path / "build", jobs=1)
    root = tmp_path / "pdk"
    flow.kit = dataclasses.replace(flow.kit, pdk_root=root, pdk="stub")
    flow.kit.models_path.parent.mkdir(parents=True)
    shutil.copy(CASES / "sky130.lib.spice", flow.kit.models_path)
    return flow


def write_stub(flow, **settings):
    path = flow.netlist_path("stub")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(stub_netlist(**settings))


def run_point(flow, polarity, settings, name, sense="positive_unate"):
    job = pulse.bisection_job(flow, INFO, arc(sense), {}, polarity, [settings], name)
    output = pulse.bisection_run(job)
    return job, output, output["results"][0]


def upper_widths(output):
    return [trial["width"] for trial in output["trials"] if int(trial["phase"]) == 1]


def end_widths(output):
    return [trial["width"] for trial in output["trials"] if int(trial["phase"]) < 2]


# BISECTION

def test_stub_kit_paths(flow, tmp_path):
    assert flow.kit.models_path == tmp_path / "pdk" / "stub" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert flow.header.ramp_time(SHARP_SLEW) * 1e3 == pytest.approx(1.0)


def test_high_pulse(flow):
    write_stub(flow)
    tmpw = pulse.measure(flow, INFO, arc(), "high", [point(100.0)], "pulse", "stub")
    assert tmpw[0] == pytest.approx(TMPW_PS, abs=0.5)


def test_one_doubling(flow):
    # An upper end of 40 ps takes the bracket from -1 ps to 50.2 ps, below tmpw. It filters once,
    # and the doubled span of 102.4 ps from there brackets tmpw.
    write_stub(flow)
    settings = point(40.0)
    job, output, result = run_point(flow, "high", settings, "doubling")
    assert int(result["status"]) == 0
    assert int(result["doubled"]) == 1
    assert upper_widths(output) == pytest.approx([50.2, 152.6], abs=0.01)
    assert result["upper"] - result["lower"] == pytest.approx(pulse.FINAL_BRACKET_PS, abs=1e-9)
    assert pulse.interpret(result, output["trials"], settings, job["folder"]) == pytest.approx(TMPW_PS, abs=0.5)


def test_upper_end_just_above(flow):
    write_stub(flow)
    settings = point(TMPW_PS + 1.0)
    job, output, result = run_point(flow, "high", settings, "above")
    assert int(result["doubled"]) == 0
    assert pulse.interpret(result, output["trials"], settings, job["folder"]) == pytest.approx(TMPW_PS, abs=0.5)


def test_upper_end_never_passes(flow):
    write_stub(flow)
    # The bracket from -1 ps reaches 2.2 ps, and each doubling adds twice the span before it.
    settings = point(2.0)
    job, output, result = run_point(flow, "high", settings, "never")
    assert int(result["status"]) == 2
    assert int(result["doubled"]) == 3
    assert upper_widths(output) == pytest.approx([2.2, 8.6, 21.4, 47.0])
    with pytest.raises(pulse.PulseError) as caught:
        pulse.interpret(result, output["trials"], settings, job["folder"])
    for width in ("w=8.6 ps", "w=21.4 ps", "w=47.0 ps"):
        assert width in str(caught.value)


def test_negative_tmpw(flow):
    # A fast stub that switches at 0.5 V passes a 1 ns triangle whose peak clears 0.5 V, so
    # tmpw = r (2 VT / VDD - 1) = 1000 (1 / 1.8 - 1) = -444.4 ps, a pulse peaking well below 50%.
    write_stub(flow, threshold=0.5, tau_ps=1.0)
    settings = point(100.0, slew=SLOW_SLEW)
    job, output, result = run_point(flow, "high", settings, "negative")
    assert int(result["status"]) == 0
    assert output["trials"][0]["width"] == pytest.approx(-1000.0)
    tmpw = pulse.interpret(result, output["trials"], settings, job["folder"])
    assert tmpw == pytest.approx(1000.0 * (1.0 / 1.8 - 1.0), abs=3.0)


def test_flat_input_passes(flow):
    write_stub(flow, glitch=True)
    settings = point(100.0)
    job, output, result = run_point(flow, "high", settings, "flat")
    assert int(result["status"]) == 1
    with pytest.raises(pulse.PulseError, match="flat input passes") as caught:
        pulse.interpret(result, output["trials"], settings, job["folder"])
    assert "w=-1.0 ps" in str(caught.value)
    assert "upper 100.0 ps" in str(caught.value)


def test_low_pulse_inverting(flow):
    write_stub(flow, inverting=True)
    tmpw = pulse.measure(flow, INFO, arc("negative_unate"), "low", [point(100.0)], "pulse", "stub")
    assert tmpw[0] == pytest.approx(TMPW_PS, abs=0.5)


# BRACKET AROUND AN EXPECTED VALUE

def test_halving_count_around_a_power_of_two():
    # 0.2 ps times 2^7 is 25.6 ps, which seven halvings bring to 0.2 ps exactly.
    assert pulse.halving_count(25.6) == 7
    assert pulse.halving_count(25.599) == 7
    assert pulse.halving_count(25.601) == 8
    assert pulse.halving_count(51.199) == 8
    assert pulse.halving_count(51.201) == 9
    assert pulse.halving_count(0.1) == 1


@pytest.mark.parametrize("width", [0.0, -3.0, float("nan")])
def test_halving_count_refuses_an_empty_bracket(width):
    with pytest.raises(pulse.PulseError):
        pulse.halving_count(width)


def test_narrow_bracket_settings():
    # m = max(0.1 |t|, 10 ps) each side, widened upward to 0.2 ps times a power of two. The lower
    # end may lie below the flat input, here -1 ps.
    (low, high, narrow, halvings), full = pulse.bracket(point(100.0, expected=250.0), 1.0, 3)
    assert (low, high, narrow) == pytest.approx((225.0, 276.2, 1))
    assert halvings == 8
    (low, high, _, _), _ = pulse.bracket(point(100.0, expected=-5.0), 1.0, 3)
    assert (low, high) == pytest.approx((-15.0, 10.6))
    (low, high, narrow, halvings), full = pulse.bracket(point(100.0), 1.0, 3)
    assert (low, high, narrow, halvings) == pytest.approx((-1.0, 101.4, 0, 9))
    # An expected value whose whole bracket lies below the flat input takes the full bracket.
    assert pulse.bracket(point(100.0, expected=-50.0), 1.0, 3)[0] == pytest.approx((-1.0, 101.4, 0, 9))
    assert full[:2] == pytest.approx((-1.0, 101.4))
    assert full[2] == [9, 10, 11, 12]


def test_expected_value_below(flow):
    # Expected 25 ps below tmpw: both ends of the bracket from 34.2 to 59.8 ps filter, and the upper
    # end moves up by the bracket's width.
    write_stub(flow)
    settings = point(100.0, expected=TMPW_PS - 25.0)
    job, output, result = run_point(flow, "high", settings, "below")
    assert (int(result["status"]), int(result["moved"]), int(result["fell"])) == (0, 1, 0)
    assert end_widths(output) == pytest.approx([34.2, 59.8, 85.4], abs=0.01)
    assert result["upper"] - result["lower"] == pytest.approx(pulse.FINAL_BRACKET_PS, abs=1e-9)
    assert pulse.interpret(result, output["trials"], settings, job["folder"]) == pytest.approx(TMPW_PS, abs=0.5)


def test_expected_value_above(flow):
    # Expected 25 ps above tmpw: the lower end passes and moves down, and the end it left is the
    # upper end, which is not simulated again.
    write_stub(flow)
    settings = point(100.0, expected=TMPW_PS + 25.0)
    job, output, result = run_point(flow, "high", settings, "above_expected")
    assert (int(result["status"]), int(result["moved"]), int(result["fell"])) == (0, 1, 0)
    assert end_widths(output) == pytest.approx([84.2, 58.6], abs=0.01)
    assert pulse.interpret(result, output["trials"], settings, job["folder"]) == pytest.approx(TMPW_PS, abs=0.5)


def test_far_expected_value_falls_back_to_the_full_bracket(flow):
    # Three moves of the 51.2 ps bracket from 229.4 ps leave its lower end at 75.8 ps, above tmpw,
    # so the point is bisected again from the full bracket, as a listed miss far from its table
    # value would be.
    write_stub(flow)
    far, full = point(100.0, expected=255.0), point(100.0)
    narrow_tmpw, full_tmpw = pulse.measure(flow, INFO, arc(), "high", [far, full], "pulse", "far")
    job, output, result = run_point(flow, "high", far, "far_detail")
    assert (int(result["moved"]), int(result["fell"])) == (3, 1)
    assert end_widths(output)[:4] == pytest.approx([229.4, 178.2, 127.0, 75.8], abs=0.01)
    assert narrow_tmpw == pytest.approx(full_tmpw, abs=1e-9)
    assert full_tmpw == pytest.approx(TMPW_PS, abs=0.5)


def test_narrow_and_full_bracket_agree(flow):
    write_stub(flow)
    narrow_tmpw, full_tmpw = pulse.measure(flow, INFO, arc(), "high", [point(100.0, expected=TMPW_PS + 4.0),
                                                                       point(100.0)], "pulse", "agree")
    assert narrow_tmpw == pytest.approx(full_tmpw, abs=1e-9)


# A 1.1 ps ramp puts the full bracket's lower end at -1.2 ps. Expected -5 ps with a 1 ps ramp puts
# the lower end at -15 ps. Expected 80 ps moves the passing lower end from 70 ps down by 25.6 ps
# three times, to -6.8 ps.
FLAT_CASES = {
    "full": (point(100.0, slew=0.00066), -1.2, 0),
    "narrow": (point(100.0, expected=-5.0), -15.0, 0),
    "moved": (point(100.0, expected=80.0), -6.8, 3),
}


@pytest.mark.parametrize("case", FLAT_CASES)
def test_lower_end_below_the_flat_input_is_the_flat_input(flow, case):
    # The stub pulses by itself, so the lower end passes wherever it lies, and one at or below
    # the flat input ends the point.
    settings, lowest, moves = FLAT_CASES[case]
    write_stub(flow, glitch=True)
    job, output, result = run_point(flow, "high", settings, f"flat_{case}")
    ramp = flow.header.ramp_time(settings["slew"]) * 1e3
    widths = end_widths(output)
    assert widths[-1] == pytest.approx(lowest, abs=1e-6)
    assert widths[-1] <= -ramp
    for width in widths:
        assert width / pulse.FINAL_BRACKET_PS == pytest.approx(round(width / pulse.FINAL_BRACKET_PS), abs=1e-6)
    assert (int(result["status"]), int(result["moved"]), int(result["fell"])) == (1, moves, 0)
    with pytest.raises(pulse.PulseError, match="flat input passes") as caught:
        pulse.interpret(result, output["trials"], settings, job["folder"])
    assert f"w={lowest:.1f} ps" in str(caught.value)


def test_flat_input_passing_after_the_moves_fails(flow):
    # The lower end passes at 90, 64.4, 38.8 and 13.2 ps, and the full bracket's flat input passes
    # too.
    write_stub(flow, glitch=True)
    settings = point(100.0, expected=100.0)
    job, output, result = run_point(flow, "high", settings, "flat_after_moves")
    assert (int(result["status"]), int(result["moved"]), int(result["fell"])) == (1, 3, 1)
    assert end_widths(output)[-1] == pytest.approx(-1.0)
    with pytest.raises(pulse.PulseError, match="flat input passes"):
        pulse.interpret(result, output["trials"], settings, job["folder"])


# LATTICE

def on_lattice(value, final):
    return value / final == pytest.approx(round(value / final), abs=1e-9)


def check_lattice(lower, upper, halvings, low, high, final):
    assert on_lattice(lower, final) and on_lattice(upper, final)
    assert lower <= low < lower + final
    assert upper - lower == pytest.approx(final * 2 ** halvings, rel=1e-12)
    assert upper >= high
    assert halvings == 1 or lower + final * 2 ** (halvings - 1) < high


@pytest.mark.parametrize("final", [pulse.FINAL_BRACKET_PS, pulse.WIDTH_BRACKET_PS])
@pytest.mark.parametrize("expected", [None, -5.0, TMPW_PS, 250.0])
def test_bracket_on_the_lattice(final, expected):
    settings = {**point(100.0, expected=expected), "final": final}
    (lower, upper, narrow, halvings), full = pulse.bracket(settings, 1.0, 3)
    check_lattice(*full[:2], full[2][0], -1.0, 100.0, final)
    assert full[2] == [full[2][0] + d for d in range(4)]
    if expected is None:
        assert (lower, upper, narrow, halvings) == (*full[:2], 0, full[2][0])
    else:
        margin = max(pulse.NARROW_SHARE * abs(expected), pulse.NARROW_LEAST_PS)
        assert narrow == 1
        check_lattice(lower, upper, halvings, expected - margin, expected + margin, final)


def test_bracket_just_past_a_power_of_two():
    # Expected 128 ps spans 115.2 to 140.8 ps, 0.2 ps times 2^7 or 0.025 ps times 2^10. At 128.1 ps
    # the bracket must reach 140.91 ps, just past, and takes one more halving.
    assert pulse.bracket(point(100.0, expected=128.0), 1.0, 3)[0] == pytest.approx((115.2, 140.8, 1, 7))
    assert pulse.bracket(point(100.0, expected=128.1), 1.0, 3)[0] == pytest.approx((115.2, 166.4, 1, 8))
    fine = {**point(100.0, expected=128.0), "final": pulse.WIDTH_BRACKET_PS}
    assert pulse.bracket(fine, 1.0, 3)[0] == pytest.approx((115.2, 140.8, 1, 10))
    assert pulse.bracket({**fine, "expected": 128.1}, 1.0, 3)[0] == pytest.approx((115.275, 166.475, 1, 11))

    # The full bracket from -1 ps to an upper end of 24.6 ps is 0.2 ps times 2^7.
    lower, upper, halvings = pulse.bracket(point(24.6), 1.0, 3)[1]
    assert (lower, upper, halvings) == (pytest.approx(-1.0), pytest.approx(24.6), [7, 8, 9, 10])
    lower, upper, halvings = pulse.bracket(point(24.61), 1.0, 3)[1]
    assert (lower, upper, halvings) == (pytest.approx(-1.0), pytest.approx(50.2), [8, 9, 10, 11])


@pytest.mark.parametrize("offsets", [(-4.0, 6.0), (6.0, -4.0)])
def test_brackets_around_one_tmpw_end_in_one_cell(flow, offsets):
    # Narrow brackets from 55.2 and 65.2 ps, and the full bracket from -1 ps, in one deck.
    write_stub(flow)
    points = [point(100.0, expected=TMPW_PS + offset) for offset in offsets] + [point(100.0)]
    job = pulse.bisection_job(flow, INFO, arc(), {}, "high", points, f"one_cell_{offsets[0]:g}")
    results = pulse.bisection_run(job)["results"]
    assert [(int(r["p"]), int(r["status"]), int(r["moved"])) for r in results] == [(0, 0, 0), (1, 0, 0), (2, 0, 0)]
    first = results[0]
    for result in results[1:]:
        assert (result["lower"], result["upper"]) == pytest.approx((first["lower"], first["upper"]), abs=1e-9)
    assert first["upper"] - first["lower"] == pytest.approx(pulse.FINAL_BRACKET_PS, abs=1e-9)
    assert on_lattice(first["lower"], pulse.FINAL_BRACKET_PS)
    assert first["upper"] == pytest.approx(TMPW_PS, abs=0.5)


def test_finer_final_bracket(flow):
    write_stub(flow)
    coarse = point(100.0, expected=TMPW_PS)
    fine = {**coarse, "final": pulse.WIDTH_BRACKET_PS}
    coarse_job, _, coarse_result = run_point(flow, "high", coarse, "coarse")
    fine_job, output, fine_result = run_point(flow, "high", fine, "fine")
    assert int(fine_result["status"]) == 0
    assert fine_result["upper"] - fine_result["lower"] == pytest.approx(pulse.WIDTH_BRACKET_PS, abs=1e-9)
    assert on_lattice(fine_result["lower"], pulse.WIDTH_BRACKET_PS)
    assert on_lattice(fine_result["upper"], pulse.WIDTH_BRACKET_PS)

    # Eight fine cells make one coarse cell, so the fine cell lies inside the coarse one.
    assert coarse_result["lower"] - 1e-9 <= fine_result["lower"] < fine_result["upper"] <= coarse_result["upper"] + 1e-9
    assert pulse.interpret(fine_result, output["trials"], fine, fine_job["folder"]) == pytest.approx(TMPW_PS, abs=0.5)

    assert fine_job["text"] != coarse_job["text"]
    assert "compose finals values 0.025 0" in fine_job["text"]


# BROKEN DECK

def test_garbled_deck(flow):
    write_stub(flow)
    job = pulse.bisection_job(flow, INFO, arc(), {}, "high", [point(100.0)], "garbled")
    job["text"], count = re.subn(r"^(\s*)tran ", r"\1trann ", job["text"], flags=re.MULTILINE)
    assert count > 0
    with pytest.raises(SimulationError, match=re.escape(job["folder"])):
        pulse.bisection_run(job)


def test_final_bracket_off_the_lattice(flow):
    # One halving short of the bracket's count leaves two cells.
    write_stub(flow)
    settings = point(100.0, expected=TMPW_PS)
    job = pulse.bisection_job(flow, INFO, arc(), {}, "high", [settings], "off_lattice")
    job["text"], count = re.subn(r"^compose halvings values 7 0$", "compose halvings values 6 0", job["text"],
                                 flags=re.MULTILINE)
    assert count == 1
    output = pulse.bisection_run(job)
    result = output["results"][0]
    assert int(result["status"]) == 5
    assert result["upper"] - result["lower"] == pytest.approx(2 * pulse.FINAL_BRACKET_PS, abs=1e-6)
    with pytest.raises(pulse.PulseError, match="final bracket off the lattice"):
        pulse.interpret(result, output["trials"], settings, job["folder"])


def test_transients_are_counted(flow):
    # Three end trials and seven halvings of the 20 ps bracket.
    write_stub(flow)
    tmpw, transients, seconds = pulse.measure_many(flow, INFO, [(arc(), "high", [point(100.0, expected=TMPW_PS - 25.0)])],
                                                   "pulse", "counted", counts=True)
    assert transients == [[10]]
    assert seconds[0][0] > 0


def test_requests_of_one_arc_run_apart(flow):
    # Two requests of the same arc and polarity, as the cost study makes, get decks of their own.
    write_stub(flow)
    full, narrow = pulse.measure_many(flow, INFO, [(arc(), "high", [point(100.0)]),
                                                   (arc(), "high", [point(100.0, expected=TMPW_PS)])],
                                      "pulse", "twice")
    assert narrow[0] == pytest.approx(full[0], abs=1e-9)
