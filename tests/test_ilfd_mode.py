"""The project's own tests of the ilfd bench's mode reading (benches/ilfd.py, read_mode() and intended()), on
waveforms made here (design review R21: the ILFD must start in its ~3.2 GHz mode, not the L1-L2 mode near
7.3..7.6 GHz).

Each waveform is sampled on a non-uniform grid like the simulator's (steps of 3.125 ps and 1.1 ps in turn) and
read over a 2 ns window, as the bench reads its late window. The L1-L2 mode follows the bank: 6.8 GHz at code 15
(6.4 GHz at ss_hot) up to 17 GHz at code 0 (small-signal AC of the ILFD), so the second band spans 5.5..18 GHz.
"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ilfd  # noqa: E402

T0, T1 = 6e-9, 8e-9


def grid(stop=9e-9):
    steps = np.resize([3.125e-12, 1.1e-12], int(stop / 2.1e-12) + 2)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def tone(t, f, amp=1.0, phase=0.3, tau=None):
    env = amp if tau is None else amp * np.exp((t - T1) / tau)
    return env * np.sin(2 * math.pi * f * t + phase)


def test_pure_main_tone():
    t = grid()
    r = ilfd.read_mode(t, tone(t, 3.2e9, 0.45), T0, T1)
    assert r["f_main"] == pytest.approx(3.2e9, abs=2e6)
    assert r["amp"] == pytest.approx(0.45, rel=0.02)
    assert r["second_db"] < -60
    assert ilfd.intended(r)
    assert ilfd.intended(r, divides=True)
    assert not ilfd.intended(r, divides=False)        # driven and not dividing: never the intended mode


@pytest.mark.parametrize("f", [2.69e9, 3.8e9])        # the main tone's ends over codes and corners
def test_main_tone_ends(f):
    t = grid()
    r = ilfd.read_mode(t, tone(t, f, 0.45), T0, T1)
    assert r["f_main"] == pytest.approx(f, abs=2e6)
    assert ilfd.intended(r)


def test_pure_second_mode():
    t = grid()
    r = ilfd.read_mode(t, tone(t, 7.4e9, 0.45), T0, T1)
    assert r["second_db"] > 20
    assert r["f_second"] == pytest.approx(7.4e9, abs=30e6)
    assert not ilfd.intended(r)


@pytest.mark.parametrize("level_db, ok", [(-30, True), (-10, False), (0, False)])
def test_mix(level_db, ok):
    t = grid()
    v = tone(t, 3.2e9, 0.45) + tone(t, 7.4e9, 0.45 * 10 ** (level_db / 20), phase=1.1)
    r = ilfd.read_mode(t, v, T0, T1)
    assert r["second_db"] == pytest.approx(level_db, abs=1.5)
    assert r["f_second"] == pytest.approx(7.4e9, abs=30e6)
    assert ilfd.intended(r) is ok


def test_growing_main_tone():
    t = grid()
    r = ilfd.read_mode(t, tone(t, 3.2e9, 0.45, tau=0.5e-9), T0, T1)     # x55 over the window
    assert r["f_main"] == pytest.approx(3.2e9, abs=20e6)
    assert r["second_db"] < -40
    assert ilfd.intended(r)


def test_growing_second_mode_under_main():
    t = grid()
    v = tone(t, 3.2e9, 0.45) + tone(t, 7.4e9, 0.45, tau=0.5e-9)         # grows to the main's level at the end
    r = ilfd.read_mode(t, v, T0, T1)
    assert r["second_db"] > -20
    assert not ilfd.intended(r)


def test_harmonics_are_not_the_second_mode():
    # the intended mode's own 2nd harmonic (and the drive's feed-through at f_vco = 2 f_out; measured -74 dB and
    # below) and its 3rd (measured near -28 dB) are removed
    t = grid()
    v = tone(t, 3.2e9, 0.45) + tone(t, 6.4e9, 0.45 * 10 ** (-50 / 20))
    r = ilfd.read_mode(t, v, T0, T1)
    assert r["h2_db"] == pytest.approx(-50, abs=0.5)
    assert r["second_db"] < -60
    assert ilfd.intended(r)
    v = tone(t, 2.7e9, 0.45) + tone(t, 8.1e9, 0.45 * 10 ** (-30 / 20))
    r = ilfd.read_mode(t, v, T0, T1)
    assert r["h3_db"] == pytest.approx(-30, abs=0.5)
    assert r["second_db"] < -60
    assert ilfd.intended(r)


def test_even_harmonic_above_its_limit_counts():
    # a tone at 2 f_main 25 dB down: no differential tank makes one (the second mode near 2 f_main): it counts
    t = grid()
    v = tone(t, 3.2e9, 0.45) + tone(t, 6.4e9, 0.45 * 10 ** (-25 / 20))
    r = ilfd.read_mode(t, v, T0, T1)
    assert r["second_db"] == pytest.approx(-25, abs=1.5)
    assert ilfd.intended(r)                          # still 20 dB down
    v = tone(t, 3.2e9, 0.45) + tone(t, 6.4e9, 0.45 * 10 ** (-12 / 20))
    assert not ilfd.intended(ilfd.read_mode(t, v, T0, T1))


@pytest.mark.parametrize("f1, f2", [(2.7e9, 6.39e9), (3.0e9, 6.84e9), (3.5e9, 12.4e9), (3.6e9, 17.3e9)])
def test_second_mode_over_the_codes(f1, f2):
    # the L1-L2 mode at code 15 (ss_hot, ff_cold), 2 and 0 (AC at vint vdd - 0.3 V)
    t = grid()
    v = tone(t, f1, 0.45) + tone(t, f2, 0.45 * 10 ** (-15 / 20), phase=0.7)
    r = ilfd.read_mode(t, v, T0, T1)
    assert r["second_db"] == pytest.approx(-15, abs=1.5)
    assert r["f_second"] == pytest.approx(f2, abs=100e6)
    assert not ilfd.intended(r)


def test_odd_harmonics_up_to_the_fifth_are_removed():
    t = grid()
    v = tone(t, 3.8e9, 0.45) + tone(t, 11.4e9, 0.45 * 10 ** (-28 / 20)) + tone(t, 19e9, 0.45 * 10 ** (-45 / 20))
    r = ilfd.read_mode(t, v, T0, T1)
    assert r["h3_db"] == pytest.approx(-28, abs=0.5)
    assert r["second_db"] < -60
    assert ilfd.intended(r)


def test_second_mode_at_twice_a_weak_main_peak():
    # a weak 3.7 GHz tone and a strong one at exactly 7.4 GHz: not a harmonic, the second mode
    t = grid()
    v = tone(t, 3.7e9, 0.45 * 10 ** (-30 / 20)) + tone(t, 7.4e9, 0.45)
    r = ilfd.read_mode(t, v, T0, T1)
    assert r["second_db"] > 0
    assert not ilfd.intended(r)


def test_second_mode_at_three_times_a_weak_main_peak():
    t = grid()
    v = tone(t, 3.5e9, 0.45 * 10 ** (-30 / 20)) + tone(t, 10.5e9, 0.45)
    r = ilfd.read_mode(t, v, T0, T1)
    assert r["second_db"] > 0
    assert not ilfd.intended(r)


def test_strong_third_harmonic_of_a_driven_tank_is_removed():
    t = grid()
    v = tone(t, 2.9e9, 0.6) + tone(t, 8.7e9, 0.6 * 10 ** (-15 / 20)) + tone(t, 14.5e9, 0.6 * 10 ** (-30 / 20))
    r = ilfd.read_mode(t, v, T0, T1)
    assert r["h3_db"] == pytest.approx(-15, abs=0.5)
    assert r["second_db"] < -60
    assert ilfd.intended(r)


@pytest.mark.parametrize("t0, t1", [(7e-9, 8e-9), (7.6e-9, 8e-9), (8e-9, 8e-9), (8e-9, 7e-9)])
def test_too_short_window_raises(t0, t1):
    t = grid()
    with pytest.raises(ilfd.BenchError, match="shorter"):
        ilfd.read_mode(t, tone(t, 3.2e9), t0, t1)


def test_window_outside_waveform_raises():
    t = grid(stop=7e-9)
    with pytest.raises(ilfd.BenchError, match="outside"):
        ilfd.read_mode(t, tone(t, 3.2e9), T0, T1)


def test_sparse_waveform_raises():
    t = np.linspace(0, 9e-9, 200)                      # 45 ps steps: far coarser than any run writes
    with pytest.raises(ilfd.BenchError, match="points"):
        ilfd.read_mode(t, tone(t, 3.2e9), T0, T1)


def test_silent_window_raises():
    t = grid()
    with pytest.raises(ilfd.BenchError, match="no signal"):
        ilfd.read_mode(t, 0 * t + 0.7, T0, T1)
