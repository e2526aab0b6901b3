"""The project's own tests of the noise bench's arithmetic (model/lib/noisecalc.py) on small inputs: the ISF from
charge kicks, the ISF to phase noise, the loop's shaping and the integrated jitter; and of the bench's command line
(model/noise.py) without its environment."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model" / "lib"))
import loopfit as lf  # noqa: E402
import noisecalc as nc  # noqa: E402


# --- ISF from kicks ----------------------------------------------------------------------------------

def synthetic_twins(h_of_x, charge, f0=1e9, kicks=16, gap=4):
    """Rising crossings of an ideal oscillator and of its twin whose phase steps by h(x) q at each kick."""
    period = 1 / f0
    times = [3 * period + k * gap * period + ((k * 7) % kicks + 0.5) / kicks * period for k in range(kicks)]
    n = int((times[-1] + (gap + 1) * period) / period)
    ref = np.arange(1, n) * period
    kicked = ref.copy()
    for tk in times:
        x = (tk / period) % 1.0
        dphi = h_of_x(x) * charge
        kicked[ref > tk] -= dphi / (2 * math.pi) * period      # a phase advance: later crossings come earlier
    return ref, kicked, times


def test_kick_isf_recovers_a_sinusoidal_isf():
    h = lambda x: 2e12 * math.cos(2 * math.pi * x) + 1e11
    ref, kicked, times = synthetic_twins(h, 5e-15)
    xs, hs = nc.kick_isf(ref, kicked, times, 5e-15)
    assert len(xs) == len(times)
    for x, y in zip(xs, hs):
        assert y == pytest.approx(h(x), rel=1e-6, abs=1e6)


def test_kick_isf_needs_a_cycle_between_kicks():
    ref = np.arange(1, 20) * 1e-9
    with pytest.raises(ValueError):
        nc.kick_isf(ref, ref, [5.1e-9, 5.5e-9], 1e-15)


def test_fourier_fit_returns_its_coefficients():
    x = np.arange(24) / 24
    y = 3 + 2 * np.cos(2 * np.pi * x) - 0.5 * np.sin(4 * np.pi * x)
    fit, (a0, harm) = nc.fourier_fit(x, y, 3)
    assert a0 == pytest.approx(3)
    assert harm[0][0] == pytest.approx(2)
    assert harm[1][1] == pytest.approx(-0.5)
    assert fit(np.array([0.1]))[0] == pytest.approx(3 + 2 * math.cos(0.2 * math.pi) - 0.5 * math.sin(0.4 * math.pi))


# --- ISF to phase noise ------------------------------------------------------------------------------

def test_white_noise_through_a_sinusoidal_isf():
    # h = A cos(2 pi x), a stationary white current S into the node: S_w = A^2 S / 2, L(f) = S_w/(2 pi f)^2/2
    a, s = 1e12, 1e-22
    x = np.arange(64) / 64
    h = a * np.cos(2 * np.pi * x)
    s_w = nc.white_fm([h], {(0, 0): np.full(64, s)})
    assert s_w == pytest.approx(a * a * s / 2)
    l_1mhz = nc.phase_from_fm([1e6], [s_w])[0] / 2
    assert 10 * math.log10(l_1mhz) == pytest.approx(10 * math.log10(a * a * s / 2 / (2 * math.pi * 1e6) ** 2 / 2))


def test_white_noise_of_two_anticorrelated_nodes():
    # one current i into tp and -i into tn (a differential source): h_tp - h_tn acts, (2 h)^2 S for h_tn = -h_tp
    h = np.full(8, 1e12)
    s = np.full(8, 1e-22)
    s_w = nc.white_fm([h, -h], {(0, 0): s, (1, 1): s, (0, 1): -s})
    assert s_w == pytest.approx(4 * 1e24 * 1e-22)


def test_flicker_through_the_isf_dc_part():
    # a slow current of constant amplitude: only the ISF's mean acts, <h>^2 S
    x = np.arange(32) / 32
    h = 5e11 + 2e12 * np.cos(2 * np.pi * x)
    s = np.tile(np.array([[1e-20, 1e-21]]), (32, 1))
    out = nc.coherent_fm(h, s)
    assert out[0] == pytest.approx(5e11 ** 2 * 1e-20)
    assert out[1] == pytest.approx(5e11 ** 2 * 1e-21)


# --- the loop's shaping --------------------------------------------------------------------------------

def test_transfers_split_and_limits():
    kp, ki, wp, t = 2.27e7, 5.7e13, 1 / (12e3 * 0.5e-12), 5e-9
    f = np.array([1e3, 1e5, 5e6, 1e8])
    gp, gi = nc.loop_parts(f, kp, ki, wp, t)
    g = gp + gi
    assert np.allclose(gp / (1 + g) + gi / (1 + g), g / (1 + g))
    tr = nc.transfers(f, kp, ki, wp, t)
    assert tr["h"][0] == pytest.approx(1, abs=1e-3)        # the reference passes well inside the loop
    assert tr["hp"][0] < 1e-4                              # the VCO is suppressed there
    assert tr["h"][-1] < 1e-2 and tr["hp"][-1] == pytest.approx(1, abs=0.05)
    # |H| at 5 MHz is close to -3 dB for the plan's loop (bandwidth 4.9 MHz)
    assert 0.4 < tr["h"][2] < 0.6
    # the closed loop agrees with loopfit's
    assert math.sqrt(tr["h"][1]) == pytest.approx(lf.closed_loop(1e5, kp, ki, wp, t), rel=1e-9)


def test_gated_noise_white_and_slow():
    # a pump on for 3 % of a 200 MHz cycle: white on-state noise averages to d S, slow noise to d^2 S
    d, fref = 0.03, 200e6
    fs = nc.grid(1e3, 1e12, 20)
    white = nc.gated([1e5, 1e7], fs, np.full(len(fs), 1e-22), d, fref)
    assert white == pytest.approx([d * 1e-22] * 2, rel=0.03)
    slow = np.where(fs < 1e8, 1e-22, 1e-40)
    assert nc.gated([1e5], fs, slow, d, fref)[0] == pytest.approx(d * d * 1e-22, rel=1e-3)
    with pytest.raises(ValueError):
        nc.gated([1e5], nc.grid(1e3, 1e9, 20), np.full(121, 1e-22), d, fref)


def test_injection_residual():
    assert nc.injection_residual([1e6], 1e8)[0] == pytest.approx(1e-4, rel=1e-3)
    assert nc.injection_residual([1e8], 1e8)[0] == pytest.approx(0.5)


# --- sources and integration ------------------------------------------------------------------------------

def test_reference_profile_and_timing_round_trip():
    xo = ((1e4, -140.0), (1e5, -155.0), (1e6, -160.0), (1e8, -160.0))
    assert nc.log_interp([1e4, 1e5, 3e6], xo).tolist() == pytest.approx([-140, -155, -160])
    assert nc.log_interp([math.sqrt(1e4 * 1e5)], xo)[0] == pytest.approx(-147.5)
    s_x = nc.timing_from_l([-150.0], 200e6)
    assert 10 * math.log10(nc.l_from_timing(s_x, 200e6)[0]) == pytest.approx(-150)
    # the same timing at 32 times the carrier: +30.1 dB
    assert 10 * math.log10(nc.l_from_timing(s_x, 6.4e9)[0]) == pytest.approx(-150 + 20 * math.log10(32))


def test_edge_timing_integrates_back_to_its_variance():
    sigma, rate = 100e-15, 200e6
    f = nc.grid(1, rate / 2, 20)
    assert nc.integrate(f, np.full(len(f), nc.edge_timing(sigma, rate))) == pytest.approx(sigma ** 2, rel=1e-6)


def test_integrate_power_laws():
    f = nc.grid(1e4, 1e8, 10)
    assert nc.integrate(f, 1 / f ** 2) == pytest.approx(1e-4 - 1e-8, rel=1e-9)
    assert nc.integrate(f, 1 / f) == pytest.approx(math.log(1e4), rel=1e-9)
    assert nc.integrate(f, np.full(len(f), 3.0)) == pytest.approx(3 * (1e8 - 1e4), rel=1e-9)


def test_jitter_of_a_flat_profile():
    f = nc.grid(1e4, 1e8, 10)
    sigma = nc.jitter(f, np.full(len(f), 1e-13), 3.2e9)
    assert sigma == pytest.approx(math.sqrt(2 * 1e-13 * (1e8 - 1e4)) / (2 * math.pi * 3.2e9), rel=1e-9)
    # -130 dBc/Hz flat over 10 kHz .. 100 MHz at 3.2 GHz is about 223 fs
    assert 220e-15 < sigma < 226e-15


def test_divide_by_two_is_minus_six_db():
    # the VCO's phase at 6.4 GHz halved at the 3.2 GHz output: the same timing jitter
    f = nc.grid(1e4, 1e8, 10)
    l_vco = 1e-10 * (1e6 / f) ** 2
    assert nc.jitter(f, l_vco / 4, 3.2e9) == pytest.approx(nc.jitter(f, l_vco, 6.4e9), rel=1e-12)


# --- the bench's command line ------------------------------------------------------------------------------

def test_bench_needs_signoff_environment():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "noise.py")], env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stdout
    assert "jitter_ps" not in done.stdout


def test_bench_fails_on_a_netlist_without_its_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias en vdd vss ib_vco ib_buf ib_ilfd ib_cpi ib_cpp vmid vcm vlo vhi vcas\n.ends bias\n")
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_VDD="1.2")
    done = subprocess.run([sys.executable, str(ROOT / "model" / "noise.py")], env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    assert done.returncode != 0
    assert "jitter_ps" not in done.stdout
