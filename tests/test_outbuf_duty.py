"""The project's own tests of the outbuf bench's duty arithmetic (benches/outbuf.py: crossings, duty, read_wrdata),
on small waveforms whose duty cycle is known in closed form.

tests/cases/outbuf_trapezoid.dat is an ngspice wrdata file (time, v(outp), v(outn)) of ten 312.5 ps cycles of a
trapezoid between 0 and 1.2 V: a 40 ps linear rise from the cycle's start, flat to 170 ps, a 20 ps linear fall, low
to the cycle's end; v(outn) = 1.2 V - v(outp). At vdd/2 the rise crosses at 20 ps and the fall at 180 ps: 160 ps
high of 312.5, 51.2 %, on either side and on the difference (which crosses 0 at the same times).
"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import outbuf  # noqa: E402
from netlist import BenchError  # noqa: E402

CASE = ROOT / "tests/cases/outbuf_trapezoid.dat"
T = 312.5e-12
F = 1 / T


def trapezoid():
    t, (vp, vn) = outbuf.read_wrdata(CASE, 2, least=20)
    return t, vp, vn


def test_trapezoid_sides_and_difference():
    t, vp, vn = trapezoid()
    d, cycles = outbuf.duty(t, vp, 0.6, 0, t[-1], F)
    assert cycles == 9                      # first to last rising crossing: 9 whole cycles of the 10
    assert d == pytest.approx(51.2, abs=1e-6)
    dn, _ = outbuf.duty(t, vn, 0.6, 0, t[-1], F)   # outn high while outp is low: 48.8 %
    assert dn == pytest.approx(48.8, abs=1e-6)
    dd, _ = outbuf.duty(t, [a - b for a, b in zip(vp, vn)], 0.0, 0, t[-1], F)
    assert dd == pytest.approx(51.2, abs=1e-6)


def test_window_keeps_whole_cycles_only():
    t, vp, _ = trapezoid()
    # a window starting mid-cycle and ending mid-cycle still counts whole cycles from a rising crossing
    d, cycles = outbuf.duty(t, vp, 0.6, 1.5 * T, 8.5 * T, F)
    assert cycles == 6
    assert d == pytest.approx(51.2, abs=1e-6)


def test_level_moves_the_crossings():
    t, vp, _ = trapezoid()
    # at 0.3 V the rise crosses at 10 ps and the fall at 185 ps: 175 ps high, 56 %
    assert outbuf.duty(t, vp, 0.3, 0, t[-1], F)[0] == pytest.approx(56.0, abs=1e-6)


def test_glitch_fails():
    t, vp, _ = trapezoid()
    # a dip below vdd/2 inside one high time splits that cycle in two short ones
    i = next(k for k, x in enumerate(t) if x > 3 * T + 100e-12)
    t2 = t[:i] + [3 * T + 100e-12, 3 * T + 105e-12, 3 * T + 110e-12] + t[i:]
    v2 = vp[:i] + [1.2, 0.1, 1.2] + vp[i:]
    with pytest.raises(BenchError, match="a period of 87.3 ps"):
        outbuf.duty(t2, v2, 0.6, 0, t2[-1], F)


def test_missing_cycle_fails():
    t, vp, _ = trapezoid()
    # the fourth cycle's pulse removed: one period of two cycles
    v2 = [0.0 if 3 * T <= x < 4 * T else v for x, v in zip(t, vp)]
    with pytest.raises(BenchError, match="period"):
        outbuf.duty(t, v2, 0.6, 0, t[-1], F)


def test_too_few_cycles_fail():
    t, vp, _ = trapezoid()
    with pytest.raises(BenchError, match="rising crossings"):
        outbuf.duty(t, vp, 0.6, 0, 3.5 * T, F)


def test_unparsed_file_fails(tmp_path):
    bad = tmp_path / "bad.dat"
    bad.write_text("time v(outp) v(outn)\n0 0 1.2\n1e-12 0.5\n")
    with pytest.raises(BenchError, match="columns"):
        outbuf.read_wrdata(bad, 2, least=1)
    with pytest.raises(BenchError, match="not written"):
        outbuf.read_wrdata(tmp_path / "none.dat", 2)


def test_tank_covers_the_locked_corners():
    text = (ROOT / "signoff/mystrobe.limits.toml").read_text()
    corners = set(__import__("re").findall(r'(?m)^\[\[corner\]\]\s*\nname = "(\w+)"', text))
    assert corners and corners <= set(outbuf.TANK)
    for cm, side_p, side_n in outbuf.TANK.values():
        assert 0.3 < cm < 1.0
        assert [k for k, _, _ in side_p] == [1, 2, 3, 4] == [k for k, _, _ in side_n]


def test_unknown_corner_fails(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_CORNER", "nokit_corner")):
        monkeypatch.setenv(name, value)
    assert outbuf.main() == 1
    assert "no tank waveform" in capsys.readouterr().err
