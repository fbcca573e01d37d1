import math
import os
import subprocess

import pytest

from dapwis import nominal
from dapwis.simulate import SimulationError, records
from kit_cells import BUFFER_ARC as ARC, kit_cell

FULL = "sky130_fd_sc_hd__dlygate4sd3_1"
FREQUENCY = 1e6


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    build = tmp_path_factory.mktemp("capacitance")
    flow, info, path = kit_cell(build, "dlygate4sd3_1")
    return flow, info, path, build


# SECOND METHOD: SMALL-SIGNAL INPUT CURRENT

BIASES = [0.1 * k for k in range(19)]


def ac_deck(flow, netlist, pin):
    # A 1 V AC source on one pin, at DC biases across the swing; C = Im(I) / (2 pi f V). Averaged
    # over the biases it is the charge over the swing of a quasi-static ramp. The other pin
    # floats behind 1 GOhm so that only the driven pin is measured.
    other = "X" if pin == "A" else "A"
    return "\n".join([
        f"* small-signal capacitance {FULL} {pin}",
        f'.lib "{flow.kit.models_path}" {flow.kit.section}',
        f'.include "{netlist}"',
        ".option scale=1e-6",
        ".temp 25",
        "vpwr VPWR 0 1.8", "vpb VPB 0 1.8", "vgnd VGND 0 0", "vnb VNB 0 0",
        f"vdrive {pin} 0 dc 0 ac 1",
        f"rother {other} 0 1g",
        f"xcell A VGND VNB VPB VPWR X {FULL}",
        ".control",
        f"foreach bias {' '.join(f'{bias:.2f}' for bias in BIASES)}",
        "  alter vdrive dc = $bias",
        f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"  let cap = -imag(i(vdrive)) / (2 * pi * {FREQUENCY:g})",
        "  echo DAPWIS ac $bias $&cap",
        "end",
        "quit", ".endc", ".end", "",
    ])


def small_signal(flow, netlist, build, pin):
    deck = build / f"ac_{pin}.sp"
    deck.write_text(ac_deck(flow, netlist, pin))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=build, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    rows = records(run.stdout, "ac", ["bias", "cap"], str(deck))
    assert [round(r["bias"], 2) for r in rows] == [round(b, 2) for b in BIASES]
    caps = [r["cap"] for r in rows]
    # trapezoid average over the swing
    return sum((a + b) / 2 for a, b in zip(caps, caps[1:])) / (len(caps) - 1)


@pytest.fixture(scope="module")
def charge(cell):
    flow, info, _, _ = cell
    job = nominal.capacitance_job(flow, info, ARC, {}, flow.slew_axis()[nominal.CAPACITANCE_SLEW_INDEX])
    rows = nominal.deck_job(job)
    return (rows[0]["rise"] + rows[0]["fall"]) / 2


def test_charge_matches_small_signal(cell, charge):
    flow, _, netlist, build = cell
    average = small_signal(flow, netlist, build, "A")
    print(f"\npin A: charge over swing {charge * 1e15:.3f} fF, small signal over the swing {average * 1e15:.3f} fF")
    assert average == pytest.approx(charge, rel=0.15)


def test_wrong_pin_differs(cell, charge):
    # The output pin's capacitance is far from the input's, so a capacitance taken on the
    # wrong pin would fail the comparison above.
    flow, _, netlist, build = cell
    output = small_signal(flow, netlist, build, "X")
    print(f"\npin X: small signal over the swing {output * 1e15:.3f} fF")
    assert abs(output / charge - 1) > 0.3


def test_garbled_ac_result_fails():
    with pytest.raises(SimulationError, match="garbled"):
        records("DAPWIS ac 0.1 1.2e-15fF\n", "ac", ["bias", "cap"], "deck")
    with pytest.raises(SimulationError, match="garbled"):
        records("DAPWIS ac 0.1\n", "ac", ["bias", "cap"], "deck")
    assert math.isclose(records("DAPWIS ac 0.1 1.25e-15\n", "ac", ["bias", "cap"], "deck")[0]["cap"], 1.25e-15)
