"""The project's own tests of the start-up bench's arithmetic (benches/startup.py, design review R18): the logic's
reset codes read from the table's header, the 90 % time, the settling time, the swing cycle by cycle, the ILFD's
division start against the VCO's cycles, the logic's edge times, and the flattened top's ammeters.
"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import startup  # noqa: E402
from spice import SimFailed  # noqa: E402


def test_reset_codes_from_the_committed_table():
    vco, ilfd, ip = startup.reset_codes((ROOT / "rtl" / "mystrobe_table.svh").read_text())
    rows = [line for line in (ROOT / "model" / "table.csv").read_text().splitlines() if line.startswith("0,")]
    trim = [line for line in (ROOT / "model" / "table.csv").read_text().splitlines() if line.startswith("trim2,")]
    assert (vco, ilfd) == (int(rows[0].split(",")[1]), int(rows[0].split(",")[2]))
    assert ip == int(trim[0].split(",")[9])


def test_reset_codes_refuse_a_short_table():
    with pytest.raises(SimFailed):
        startup.reset_codes("localparam logic [15:0] MYSTROBE_TABLE [16] = '{16'h0420};\n"
                            "localparam logic [3:0] MYSTROBE_TRIM [5] = '{4'd5, 4'd5, 4'd4, 4'd4, 4'd3};")


def rc(tau, t0=1e-9, final=50e-6, n=2000, dt=0.1e-9):
    t = [k * dt for k in range(n)]
    return t, [0.0 if x < t0 else final * (1 - math.exp(-(x - t0) / tau)) for x in t]


def test_ninety_per_cent_of_an_rc_rise():
    t, v = rc(10e-9)
    t90 = startup.first_settled(t, v, 50e-6, 0.9, 1e-9)
    assert t90 - 1e-9 == pytest.approx(10e-9 * math.log(10), rel=1e-3)


def test_settled_within_a_tolerance():
    t, v = rc(10e-9, final=0.6)
    # the last sample more than 2 mV from 0.6 V: 0.6 exp(-x / tau) = 2 mV at x = tau ln(300)
    got = startup.last_outside(t, v, 0.6, 2e-3, 1e-9)
    assert got - 1e-9 == pytest.approx(10e-9 * math.log(300), abs=0.11e-9)
    assert startup.last_outside(t[:100], v[:100], 0.6, 2e-3) is None


def test_swing_cycle_by_cycle():
    f = 6.4e9
    t = [k / (f * 50) for k in range(50 * 40)]
    v = [0.3 * (1 - math.exp(-x / 2e-9)) * math.sin(2 * math.pi * f * x) for x in t]
    sw = startup.swing_per_cycle(t, v, startup.crossings(t, v))
    assert sw[-1][1] == pytest.approx(0.3 * (1 - math.exp(-sw[-1][0] / 2e-9)), rel=0.03)
    assert all(b[1] >= a[1] for a, b in zip(sw, sw[1:]))


def test_division_start_after_a_slip():
    fv = 6.4e9
    vco = [k / fv for k in range(400)]
    # the output runs 2 % fast (not divided) up to cycle 60, then locks to every second VCO cycle
    out, x = [], 0.0
    for k in range(150):
        out.append(x)
        x += 2 / fv * (0.98 if k < 60 else 1.0)
    got = startup.division_start(vco, out)
    assert out[58] <= got <= out[61]


def test_division_never_when_the_end_slips():
    fv = 6.4e9
    vco = [k / fv for k in range(400)]
    out = [k * 2 / fv * 0.98 for k in range(150)]
    assert startup.division_start(vco, out) is None


def test_logic_edges_follow_the_reference():
    assert startup.logic_edge(0.0) == pytest.approx(startup.RELEASE_AFTER)
    assert startup.logic_edge(5.1e-9) == pytest.approx(10e-9 + startup.RELEASE_AFTER)


def test_the_flattened_top_meters_every_block_and_feed():
    lines, meters = startup.metered(startup.top_body())
    assert len([m for m in meters if m.startswith("Vm_")]) == len(startup.BLOCKS)
    assert len([m for m in meters if m.startswith("Vf_")]) == len(startup.FEEDS)
    bias = next(line for line in lines if line.lower().startswith("xbias"))
    assert all(f"{f}_b" in bias.split() for f in startup.FEEDS)
