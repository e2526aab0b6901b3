"""The project's own tests of the ILFD injection-efficiency arithmetic (benches/ilfd_eta.py, design review R5) and of
ilfd_core's gate-bias offset copy (benches/ilfd_core.py's development knob, R4): the Fourier component over whole
cycles, the circle through three admittances, the split of the injector's current into its admittance and its
mixing product, the ammeters and the offset source placed in a copy of the netlist.
"""

import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ilfd_core  # noqa: E402
import ilfd_eta  # noqa: E402
from netlist import BenchError  # noqa: E402

F = 3.2e9


def sine(amp, phase, f=F, cycles=40, per=100, offset=0.3):
    """A sampled offset cosine with a second harmonic, on an uneven grid about as dense as the benches' 100 steps an
    output cycle (the simulator's steps are not uniform)."""
    t, v, x = [], [], 0.0
    while x < cycles / f:
        t.append(x)
        v.append(offset + amp * math.cos(2 * math.pi * f * x + phase) + 0.1 * math.cos(4 * math.pi * f * x))
        x += (0.6 + 0.8 * ((len(t) * 7919) % 13) / 13) / (f * per)
    return t, v


def test_fourier_gives_amplitude_and_phase_over_whole_cycles():
    t, v = sine(0.25, 0.7)
    x = ilfd_eta.fourier(t, v, F, 10 / F, 20)
    assert abs(x) == pytest.approx(0.25, rel=1e-3)
    assert cmath.phase(x) == pytest.approx(0.7, abs=3e-3)


def test_circle_through_three_points():
    centre, radius = 1e-3 + 0.4e-3j, 2.5e-3
    pts = [centre + radius * cmath.exp(1j * a) for a in (-0.6, 0.1, 0.8)]
    c, r, rms = ilfd_eta.fit_circle(pts)
    assert c == pytest.approx(centre, abs=1e-12)
    assert r == pytest.approx(radius, rel=1e-9)
    assert rms == pytest.approx(0, abs=1e-9)


def test_least_squares_circle_on_a_short_arc():
    # five points over 40 degrees of arc, each 0.5 % of the radius off it, alternately in and out: on so short an
    # arc the radius moves by about 7 %, so the bench prints the fit's rms beside it
    centre, radius = 3.5e-3 - 0.2e-3j, 2.4e-3
    pts = [centre + radius * (1 + 0.005 * (-1) ** k) * cmath.exp(1j * (0.3 + 0.175 * k)) for k in range(5)]
    c, r, rms = ilfd_eta.fit_circle(pts)
    assert abs(c - centre) < 0.1 * radius
    assert r == pytest.approx(radius, rel=0.1)
    assert 0 < rms < 0.01


def test_points_on_a_line_are_refused():
    with pytest.raises(BenchError):
        ilfd_eta.fit_circle([0j, 1 + 1j, 2 + 2j])


def test_efficiency_splits_admittance_from_mixing():
    # the injector's current = y0 V_sw + mixing of size eta |V_sw| turning with the lock phase; gap gain 1.6
    y0, eta, vt, iosc = 0.8e-3 + 0.3e-3j, 4e-3, 0.5, 1.2e-3
    points = []
    for turn in (-0.7, 0.0, 0.7):
        vsw = 1.6 * vt * cmath.exp(0.05j)
        ig = y0 * vsw + eta * abs(vsw) * cmath.exp(1j * (turn + 0.2))
        points.append({"vt": complex(vt), "vsw": vsw, "ig": ig, "iosc": complex(iosc)})
    fig = ilfd_eta.efficiency(points)
    assert fig["eta_s"] == pytest.approx(eta, rel=1e-9)
    assert fig["g0_s"] == pytest.approx(y0.real, rel=1e-9)
    assert fig["gain"] == pytest.approx(1.6)
    assert fig["i_mix"] == pytest.approx(eta * 0.8)
    assert fig["eta_adler"] == pytest.approx(eta * 0.8 * 1.6 / iosc)
    assert fig["arc_deg"] == pytest.approx(math.degrees(1.4))


NETLIST = """* a cut-down ilfd
.subckt ilfd op on injp injn ljp ljn vdd vss
X1 on op vdd vdd sg13_lv_pmos w=1u l=0.13u
X13 vdd on op vdd sg13_lv_pmos w=1u l=0.13u
X7 cs on op vss sg13_lv_nmos w=1u l=0.13u
X33 on op cs vss sg13_lv_nmos w=1u l=0.13u
X38 ljp gp ljn vdd sg13_lv_pmos w=1u l=0.13u
X719 gp gpb vss rppd l=40u w=0.5u b=0
X381 gd gpb vss rppd l=40u w=0.5u b=0
.ends ilfd
"""


def test_ammeters_on_the_injector_and_the_core():
    text, meters = ilfd_eta.metered_netlist(NETLIST)
    assert "X38 ljp_m gp ljn vdd" in text and "Vm_inj ljp ljp_m 0" in text
    assert sorted(node for _, node in meters) == ["on", "on", "op", "op"]
    for name, node in meters:
        assert f"{name} {node} {node}_m" in text


def test_ammeters_refuse_a_missing_injector():
    with pytest.raises(BenchError):
        ilfd_eta.metered_netlist(NETLIST.replace("X38 ljp gp ljn", "X38 ljp gx ljn"))


def test_gate_offset_in_series_with_the_injector_bias_only():
    text = ilfd_core.offset_netlist(NETLIST, -0.1)
    assert "X719 gp gpb_ofs vss rppd" in text and "Vofs_r4 gpb_ofs gpb DC -0.1000" in text
    assert "X381 gd gpb vss rppd" in text


def test_gate_offset_refuses_an_unknown_netlist():
    with pytest.raises(BenchError):
        ilfd_core.offset_netlist(NETLIST.replace("X719 gp gpb", "X719 gp gpx"), 0.1)
