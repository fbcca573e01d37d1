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


def point(upper, slew=SHARP_SLEW):
    return {"slew": slew, "load": 0.001, "upper": upper, "settle": 1000.0, "transition": 20.0}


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


# BISECTION

def test_stub_kit_paths(flow, tmp_path):
    assert flow.kit.models_path == tmp_path / "pdk" / "stub" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert flow.header.ramp_time(SHARP_SLEW) * 1e3 == pytest.approx(1.0)


def test_high_pulse(flow):
    write_stub(flow)
    tmpw = pulse.measure(flow, INFO, arc(), "high", [point(100.0)], "pulse", "stub")
    assert tmpw[0] == pytest.approx(TMPW_PS, abs=0.5)


def test_one_doubling(flow):
    # An upper end just below tmpw filters once, and the doubled end brackets it.
    write_stub(flow)
    settings = point(TMPW_PS - 0.5)
    job, output, result = run_point(flow, "high", settings, "doubling")
    assert int(result["status"]) == 0
    assert int(result["doubled"]) == 1
    assert upper_widths(output) == pytest.approx([TMPW_PS - 0.5, 2 * TMPW_PS - 1.0], abs=0.01)
    assert pulse.interpret(result, output["trials"], settings, job["folder"]) == pytest.approx(TMPW_PS, abs=0.5)


def test_upper_end_just_above(flow):
    write_stub(flow)
    settings = point(TMPW_PS + 1.0)
    job, output, result = run_point(flow, "high", settings, "above")
    assert int(result["doubled"]) == 0
    assert pulse.interpret(result, output["trials"], settings, job["folder"]) == pytest.approx(TMPW_PS, abs=0.5)


def test_upper_end_never_passes(flow):
    write_stub(flow)
    settings = point(5.0)
    job, output, result = run_point(flow, "high", settings, "never")
    assert int(result["status"]) == 2
    assert int(result["doubled"]) == 3
    assert upper_widths(output) == pytest.approx([5.0, 10.0, 20.0, 40.0])
    with pytest.raises(pulse.PulseError) as caught:
        pulse.interpret(result, output["trials"], settings, job["folder"])
    for width in ("w=10.0 ps", "w=20.0 ps", "w=40.0 ps"):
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


# BROKEN DECK

def test_garbled_deck(flow):
    write_stub(flow)
    job = pulse.bisection_job(flow, INFO, arc(), {}, "high", [point(100.0)], "garbled")
    job["text"], count = re.subn(r"^(\s*)tran ", r"\1trann ", job["text"], flags=re.MULTILINE)
    assert count > 0
    with pytest.raises(SimulationError, match=re.escape(job["folder"])):
        pulse.bisection_run(job)
