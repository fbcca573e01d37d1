import os
import subprocess

import pytest

from conftest import BUFFER_POINT
from dapwis import pulse
from dapwis.design import POLARITIES
from kit_cells import BUFFER_ARC as ARC, kit_cell

FULL = "sky130_fd_sc_hd__dlygate4sd3_1"

# ramp is slew / 0.6
RAMP_PS = BUFFER_POINT["slew"] / 0.6 * 1e3
LOAD = BUFFER_POINT["load"]

# widths relative to tmpw
FACTORS = [0.80 + 0.02 * step for step in range(21)]


# BISECTION

@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("ladder")


@pytest.fixture(scope="module")
def netlist(buffer_tmpw):
    flow, info, path, _, _ = buffer_tmpw
    return flow, path, info


@pytest.fixture(scope="module")
def bisection(buffer_tmpw):
    return buffer_tmpw[4]


# LADDER DECK

def ladder_loop(polarity, widths):
    rest, active = ("0", "1.8") if polarity == "high" else ("1.8", "0")
    extreme, crossed = ("max", "gt") if polarity == "high" else ("min", "lt")
    # The 50% width of PULSE(v1 v2 td r r pw per) is pw + r, so pw is the width less one ramp.
    return [
        f"foreach width {' '.join(f'{width:.3f}' for width in widths)}",
        f"  let pw = ($width - {RAMP_PS:.4f}) * 1e-12",
        f"  alter @vin[pulse] = [ {rest} {active} 100p {RAMP_PS:.4f}p {RAMP_PS:.4f}p $&pw 1u ]",
        "  tran 1p 2.5n",
        f"  meas tran extreme {extreme} v(X)",
        f"  let crossed = extreme {crossed} 0.9",
        f"  echo LADDER {polarity} $width $&crossed $&extreme",
        "end",
    ]


def ladder_deck(flow, netlist, widths):
    lines = [
        f"* tmpw ladder {FULL}",
        f'.lib "{flow.kit.models_path}" {flow.kit.section}',
        f'.include "{netlist}"',
        ".option scale=1e-6",
        ".temp 25",
        "vpwr VPWR 0 1.8",
        "vpb VPB 0 1.8",
        "vgnd VGND 0 0",
        "vnb VNB 0 0",
        f"vin A 0 pulse(0 1.8 100p {RAMP_PS:.4f}p {RAMP_PS:.4f}p 200p 1u)",
        f"xcell A VGND VNB VPB VPWR X {FULL}",
        f"cload X 0 {LOAD * 1e3:g}f",
        ".control",
    ]
    for polarity, values in widths.items():
        lines += ladder_loop(polarity, values)
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


@pytest.fixture(scope="module")
def ladder(netlist, bisection, build):
    widths = {polarity: [factor * tmpw for factor in FACTORS] for polarity, tmpw in bisection.items()}
    deck = build / "ladder.sp"
    deck.write_text(ladder_deck(netlist[0], netlist[1], widths))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=build, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    rows = {polarity: [] for polarity in widths}
    for line in run.stdout.splitlines():
        words = line.split()
        if words[:1] == ["LADDER"]:
            rows[words[1]].append((float(words[2]), words[3] == "1", float(words[4])))
    for polarity, values in widths.items():
        assert len(rows[polarity]) == len(values), run.stdout[-2000:]
    return rows


# COMPARISON

@pytest.mark.parametrize("polarity", POLARITIES)
def test_ladder_matches_bisection(bisection, ladder, polarity):
    rows = ladder[polarity]
    crossed = [passed for _, passed, _ in rows]
    assert True in crossed, rows
    first = crossed.index(True)
    print(f"\nladder {polarity} pulse: first passing width {rows[first][0]:.2f} ps")

    assert rows[first][0] == pytest.approx(bisection[polarity], rel=0.03), rows
    assert crossed == [False] * first + [True] * (len(rows) - first), rows


def test_polarities_differ(bisection):
    high, low = bisection["high"], bisection["low"]
    assert abs(high - low) > 0.1 * min(high, low)


# NEGATIVE TMPW AGAINST A LADDER OF TRIANGLES

SLOW_CELL = "dlymetal6s4s_1"
SLOW_FULL = "sky130_fd_sc_hd__dlymetal6s4s_1"
SLOW_SLEW = 1.5
SLOW_RAMP_PS = SLOW_SLEW / 0.6 * 1e3
SLOW_POINT = {"slew": SLOW_SLEW, "load": 0.0005, "upper": 2 * 200.0 + SLOW_RAMP_PS, "settle": 1500.0,
              "transition": 30.0}

# Triangle peaks from 0.890 to 0.906 V in 0.5 mV steps; a peak v has the signed width
# r (2 v / 1.8 - 1), 1.39 ps a step at this ramp.
PEAKS = [0.890 + 0.0005 * step for step in range(33)]


def signed_width(peak):
    return SLOW_RAMP_PS * (2 * peak / 1.8 - 1)


@pytest.fixture(scope="module")
def slow_bisection(build):
    flow, info, path = kit_cell(build / "slow", SLOW_CELL)
    tmpw = pulse.measure(flow, info, ARC, "high", [SLOW_POINT], "pulse", "slow")[0]
    print(f"\nbisection tmpw high pulse at 1.5 ns: {tmpw:.2f} ps")
    return flow, path, tmpw


def triangle_deck(flow, netlist):
    # A PULSE source with no flat top is a triangle with the ramp's slopes up to its peak.
    lines = [
        f"* tmpw triangle ladder {SLOW_FULL}",
        f'.lib "{flow.kit.models_path}" {flow.kit.section}',
        f'.include "{netlist}"',
        ".option scale=1e-6",
        ".temp 25",
        "vpwr VPWR 0 1.8", "vpb VPB 0 1.8", "vgnd VGND 0 0", "vnb VNB 0 0",
        "vin A 0 pulse(0 0.9 100p 1n 1n 1f 1u)",
        f"xcell A VGND VNB VPB VPWR X {SLOW_FULL}",
        "cload X 0 0.5f",
        ".control",
        f"foreach peak {' '.join(f'{peak:.4f}' for peak in PEAKS)}",
        f"  let rise = $peak / 1.8 * {SLOW_RAMP_PS:.3f}e-12",
        "  alter @vin[pulse] = [ 0 $peak 100p $&rise $&rise 1f 1u ]",
        "  tran 2p 6n",
        "  meas tran top max v(X)",
        "  let crossed = top gt 0.9",
        "  echo TRIANGLE $peak $&crossed $&top",
        "end",
        "quit", ".endc", ".end", "",
    ]
    return "\n".join(lines)


def test_negative_tmpw_matches_triangle_ladder(slow_bisection, build):
    flow, netlist, tmpw = slow_bisection
    assert tmpw < 0
    deck = build / "triangles.sp"
    deck.write_text(triangle_deck(flow, netlist))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=build, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    rows = [(float(w[1]), w[2] == "1") for w in (line.split() for line in run.stdout.splitlines()) if w[:1] == ["TRIANGLE"]]
    assert len(rows) == len(PEAKS), run.stdout[-2000:]
    crossed = [passed for _, passed in rows]
    assert True in crossed and False in crossed, rows
    first = crossed.index(True)
    assert crossed == [False] * first + [True] * (len(rows) - first), rows
    print(f"\nladder: first passing peak {rows[first][0]:.4f} V, signed width {signed_width(rows[first][0]):.2f} ps")
    assert signed_width(rows[first - 1][0]) - 0.5 <= tmpw <= signed_width(rows[first][0]) + 0.5


# NARROW BRACKET

def test_narrow_bracket_agrees_on_the_kit_cell(buffer_tmpw):
    # Centred 7 ps above the full bracket's tmpw, so both ends of the narrow bracket are tried.
    flow, info, _, _, tmpw = buffer_tmpw
    settings = {**BUFFER_POINT, "expected": tmpw["high"] + 7.0}
    narrow = pulse.measure(flow, info, ARC, "high", [settings], "pulse", "narrow")[0]
    assert narrow == pytest.approx(tmpw["high"], abs=pulse.FINAL_BRACKET_PS)
