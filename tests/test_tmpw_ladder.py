import os
import subprocess
from pathlib import Path

import pytest

from dapwis import kit, pulse
from dapwis.flow import Flow

ROOT = Path(__file__).resolve().parents[1]

CELL = "dlygate4sd3_1"
FULL = "sky130_fd_sc_hd__dlygate4sd3_1"
PG_PINS = [
    {"name": "VGND", "pg_type": "primary_ground"},
    {"name": "VNB", "pg_type": "pwell"},
    {"name": "VPB", "pg_type": "nwell"},
    {"name": "VPWR", "pg_type": "primary_power"},
]
ARC = {"related_pin": "A", "pin": "X", "sense": "positive_unate", "name": "A_X_pos", "states": [{}]}

# ramp is slew / 0.6
SLEW = 0.01
RAMP_PS = SLEW / 0.6 * 1e3
LOAD = 0.005
POINT = {"slew": SLEW, "load": LOAD, "upper": 2 * 400.0 + 17.0, "settle": 2000.0}

# widths relative to tmpw
FACTORS = [0.80 + 0.02 * step for step in range(21)]


# BISECTION

@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("ladder")


@pytest.fixture(scope="module")
def netlist(build):
    flow = Flow.open(ROOT / "flow.toml", build=build, jobs=1)
    path = flow.netlist_path(CELL)
    path.parent.mkdir(parents=True)
    path.write_text(kit.subcircuit_text(flow.kit.spice_path, FULL))
    return flow, path


@pytest.fixture(scope="module")
def bisection(netlist):
    flow, path = netlist
    info = {"cell": CELL, "name": FULL, "ports": kit.subcircuit_ports(path.read_text()), "pg_pins": PG_PINS}
    tmpw = {}
    for polarity in pulse.POLARITIES:
        tmpw[polarity] = pulse.measure(flow, info, ARC, polarity, [POINT], "pulse", "ladder")[0]
        print(f"\nbisection tmpw {polarity} pulse: {tmpw[polarity]:.2f} ps")
    return tmpw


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

@pytest.mark.parametrize("polarity", pulse.POLARITIES)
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
