"""The project's own tests of the behavioural model (model/vco.va, model/filter.va, model/loop.sp) and of
the model bench's arithmetic (model/lib/loopfit.py) and command line (model/fit.py)."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model" / "lib"))
import loopfit as lf  # noqa: E402

CASES = ROOT / "tests" / "cases"


# --- loop arithmetic ---------------------------------------------------------------------------------

def test_bandwidth_and_peaking_of_the_plan():
    # architecture section 1: Kp 2.27e7 /s, Ki 5.7e13 /s^2, ripple pole 1/(12 kohm x 0.5 pF), T = 5 ns:
    # the plan states 4.9 MHz and 0.7 dB
    bw, pk = lf.bandwidth_peaking(2.27e7, 5.7e13, 1 / (12e3 * 0.5e-12), 5e-9)
    assert 4.8e6 < bw < 5.1e6
    assert 0.6 < pk < 0.8


def test_bandwidth_follows_kp():
    wp, t = 1 / 6e-9, 5e-9
    bw1, _ = lf.bandwidth_peaking(2.27e7, 5.7e13, wp, t)
    bw2, _ = lf.bandwidth_peaking(2.27e7 * 1.15, 5.7e13, wp, t)
    assert bw2 > bw1 * 1.08


def test_loop_gains_units():
    kp, ki = lf.loop_gains(0.5e-3, 12e3, 120e6, 80e-6, 225e6, 10e-12)
    assert kp == pytest.approx(2.25e7)
    assert ki == pytest.approx(5.625e13)


def plan_loop(t_d=0.0):
    # the plan's blocks (architecture section 1) with Ci 30 pF: Ip 0.5 mA x code, Rp 12 kohm, Cp 0.5 pF, Kvp 137.5
    # MHz/V, Ii 87.5 uA, Kvi 274 MHz/V, T = 5 ns
    return lf.SampledLoop.from_blocks(0.433e-3, 12e3, 0.69e-12, 141.5e6, 88e-6, 30e-12, 198.5e6, 5e-9, t_d)


def test_sampled_loop_reads_below_the_half_period_delay_formula():
    # one charge a reference cycle: about 7 % less bandwidth than G e^(-sT/2) on the same blocks
    loop = plan_loop()
    bw, pk = loop.bandwidth_peaking()
    kp, ki = lf.loop_gains(0.433e-3, 12e3, 141.5e6, 88e-6, 198.5e6, 30e-12)
    bw_c, _ = lf.bandwidth_peaking(kp, ki, 1 / (12e3 * 0.69e-12), 5e-9)
    assert 0.90 < bw / bw_c < 0.96
    assert 4.4e6 < bw < 5.0e6 and 0 < pk < 1.0


def test_sampled_step_agrees_with_its_transfer():
    # the step's differences are the impulse response of H; its DFT at f is H(exp(j 2 pi f T))
    loop = plan_loop(0.4e-9)
    y = np.array(loop.step(4000))
    assert y[0] == 0 and abs(y[-1] - 1) < 1e-3
    assert y[1] == pytest.approx(loop.advance(5e-9 - 0.4e-9))
    h = np.diff(np.concatenate([y, [y[-1]]]))
    for f in (0.3e6, 3e6, 20e6):
        z = np.exp(-2j * np.pi * f * 5e-9 * np.arange(len(h)))
        assert abs(np.sum(h * z)) == pytest.approx(loop.closed_loop(f), rel=2e-3)


def test_loop_scale_fit_recovers_a_known_scale():
    loop = plan_loop(0.4e-9)
    shifts = [50e-12 * x for x in loop.scaled(0.87).step(20)]
    k, rms = lf.fit_loop_scale(loop, shifts, 50e-12)
    assert k == pytest.approx(0.87, rel=1e-3) and rms < 1e-4
    with pytest.raises(lf.FitError):
        lf.fit_loop_scale(loop, shifts[:3], 50e-12)


def test_kick_fit_recovers_a_two_part_kick():
    t = np.linspace(0.3e-9, 49e-9, 300)
    parts = [(1.6, 8.5e-9), (-0.6, 5.25e-9)]
    a = 0.107 * (1 - sum(c * np.exp(-t / tau) for c, tau in parts))
    fit = lf.fit_kick(t, a)
    assert fit["k_prop"] == pytest.approx(0.107, rel=1e-3) and fit["rms"] < 1e-3
    loop = lf.SampledLoop(9.2e4, fit["k_prop"], fit["parts"], 5e-9, 0.4e-9)
    assert loop.advance(20e-9) - 9.2e4 * 20e-9 == pytest.approx(float(np.interp(20e-9, t, a)), rel=2e-3)


def test_no_bandwidth_raises():
    with pytest.raises(lf.FitError):
        lf.bandwidth_peaking(1e3, 1e3, 1e9, 5e-9, f_lo=1e6, f_hi=1e7)


# --- VCO curves and Adler's law ----------------------------------------------------------------------

def test_band_curve_and_solve():
    pts = ((0.3, 6.33e9), (0.6, 6.40e9), (0.9, 6.46e9))
    assert lf.band_curve(pts, 1, 1, 0.6) == pytest.approx(6.40e9)
    v = lf.solve_vint(pts, 1, 1, 6.42e9, 0.3, 0.9)
    assert lf.band_curve(pts, 1, 1, v) == pytest.approx(6.42e9, abs=1e3)
    assert lf.solve_vint(pts, 1, 1, 6.60e9, 0.3, 0.9) is None
    # straight beyond the measured range, at kout x the end slope
    below = lf.band_curve(pts, 0.5, 0.5, 0.1)
    assert below == pytest.approx(6.33e9 - 0.5 * lf.lagrange_slope(pts, 0.3) * 0.2)


def test_adler_fit_recovers_known_law():
    wl, psi0 = 230e6, 0.17
    points = []
    for delta in (-120e6, -30e6, 40e6, 110e6):
        psi = (psi0 + math.asin(delta / wl) / (2 * math.pi)) % 1
        points.append((delta, psi))
    got_wl, got_psi0, res = lf.adler_fit(points)
    assert got_wl == pytest.approx(wl, rel=0.01)
    assert abs(got_psi0 - psi0) < 0.002
    assert res < 2e6


def test_adler_fit_needs_two_points():
    with pytest.raises(lf.FitError):
        lf.adler_fit([(0.0, 0.2)])


# --- table and ports ---------------------------------------------------------------------------------

def test_table_svh_is_read(tmp_path):
    (tmp_path / "rtl").mkdir()
    rows = ",\n".join(f"  16'h{(5 << 10) | (b << 4) | b:04X}" for b in range(15)) + ",\n  16'h3C0F"
    (tmp_path / "rtl" / "mystrobe_table.svh").write_text(
        "localparam logic [15:0] MYSTROBE_TABLE [16] = '{\n" + rows + "\n};\n"
        "localparam logic [3:0] MYSTROBE_TRIM [5] = '{4'd5, 4'd6, 4'd7, 4'd8, 4'd9};\n")
    table, trim, source = lf.read_table(tmp_path)
    assert table[3] == dict(vco_code=3, ilfd_code=3, inj_bias=0, ip_adj=5)
    assert table[15]["ip_adj"] == -1          # 0x3C0F: ip_adj bits 1111 = -1
    assert trim == {0: 5, 1: 6, 2: 7, 3: 8, 4: 9}
    assert lf.ip_code(trim, 4, 7) == 15        # clamped
    assert lf.ip_code(trim, 0, -8) == 0


def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(lf.FitError):
        lf.read_table(tmp_path)


def test_unknown_port_stops_the_bench():
    ports = lf.subckt_ports(".subckt vco tp tn ct vint vprop b0 b1 b2 b3 ib en vdd vss\n.ends\n")["vco"]
    with pytest.raises(lf.FitError, match="ct"):
        lf.instance("x1", "vco", ports, {p: p for p in ports if p != "ct"})
    line = lf.instance("x1", "vco", ports, {p: p for p in ports})
    assert line.split()[-1] == "vco" and "ct" in line


# --- the model in ngspice ----------------------------------------------------------------------------

def compile_model(folder, source=ROOT / "model"):
    out = []
    for name in ("vco", "filter"):
        target = folder / f"{name}.osdi"
        done = subprocess.run(["openvaf", str(Path(source) / f"{name}.va"), "-o", str(target)],
                              capture_output=True, text=True)
        assert done.returncode == 0 and target.exists(), done.stdout + done.stderr
        out.append(target)
    return out


def model_deck(folder, osdi, body, t_end, max_step="100p"):
    deck = folder / "t.sp"
    deck.write_text(f"""* model test
.include "{CASES / 'model_params.inc'}"
.include "{ROOT / 'model' / 'loop.sp'}"
{body}
.options method=trap
.control
{''.join(f'pre_osdi {p}' + chr(10) for p in osdi)}tran 10p {t_end} 0 {max_step}
wrdata {folder / 'out.dat'} v(fb) v(ref) v(vint) v(j0) v(j7) v(theta) v(thetai)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    assert done.returncode == 0 and "rror" not in text, text[-2000:]
    data = np.loadtxt(folder / "out.dat")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(7)]


def rising(t, v, level):
    i = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


# band 7 (6.48 GHz at vmid in the test parameters), ILFD code 7, trim code 7; logic replaced by fixed levels
LOOP = """Vdd vdd 0 1.2
Vref ref 0 PULSE(0 1.2 4.99n 20p 20p 2.48n 5n)
Vhi hi 0 1.2
Vlo lo 0 0
Vrst pfd_rst 0 PWL(0 1.2 20n 1.2 20.02n 0)
Vrstb div_rstb 0 PWL(0 0 20n 0 20.02n 1.2)
X1 ref pfd_rst div_rstb lo lo lo hi hi hi lo hi hi hi lo lo lo hi hi hi lo hi hi hi hi
+ fb j0 j1 j2 j3 j4 j5 j6 j7 theta thetai vint vprop vdd 0 mystrobe_model
.ic v(vint)=0.5 v(vprop)=0.6
"""


def locks_at_32_fref(tmp_path, source=ROOT / "model"):
    osdi = compile_model(tmp_path, source)
    t, (fb, ref, vint, j0, j7, theta, thetai) = model_deck(tmp_path, osdi, LOOP, "3u")
    sel = t > 2.5e-6
    fv = np.polyfit(t[sel], theta[sel], 1)[0]
    edges = rising(t, fb, 0.6)
    late = edges[edges > 2.5e-6]
    err = late - np.round(late / 5e-9) * 5e-9
    return len(late) >= 90 and np.abs(err).max() < 20e-12 and abs(fv / 6.4e9 - 1) < 1e-4


def test_planted_fault_adler_without_factor_2_is_caught(tmp_path):
    # tests/cases/model_fault_adler_no_div2.patch (a deliberate test bug) applied to a copy of model/
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "model", copy / "model", ignore=shutil.ignore_patterns("__pycache__", "cosim"))
    patch = CASES / "model_fault_adler_no_div2.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "2*V(thetai" not in (copy / "model" / "vco.va").read_text()
    run = tmp_path / "run"
    run.mkdir()
    assert not locks_at_32_fref(run, copy / "model")


def test_model_locks_at_32_times_the_reference(tmp_path):
    (tmp_path / "a").mkdir()
    assert locks_at_32_fref(tmp_path / "a")
    osdi = compile_model(tmp_path)
    t, (fb, ref, vint, j0, j7, theta, thetai) = model_deck(tmp_path, osdi, LOOP, "3u")
    edges = rising(t, fb, 0.6)
    late = edges[edges > 2.5e-6]
    assert len(late) >= 90
    # phase-locked: every late fb edge within 20 ps of a reference edge (ref crosses vdd/2 at k x 5 ns)
    err = late - np.round(late / 5e-9) * 5e-9
    assert np.abs(err).max() < 20e-12
    # the VCO runs at 32 fref and the ILFD at half of it
    sel = t > 2.5e-6
    fv = np.polyfit(t[sel], theta[sel], 1)[0]
    fi = np.polyfit(t[sel], thetai[sel], 1)[0]
    assert fv == pytest.approx(6.4e9, rel=1e-4)
    assert fi == pytest.approx(3.2e9, rel=1e-4)
    # vint where band 7's curve gives 6.4 GHz: below vmid (6.408 GHz at 0.3 V .. 6.543 at 0.9 V)
    assert 0.2 < vint[-1] < 0.35


def test_ring_is_held_in_its_preset_state_and_gives_fb_on_the_16th_clock(tmp_path):
    osdi = compile_model(tmp_path)
    t, (fb, ref, vint, j0, j7, theta, thetai) = model_deck(tmp_path, osdi, LOOP, "60n", max_step="10p")
    held = t < 19.9e-9
    # in reset the pins read the divider's preset state 3 (design review R23): j0 high, j7 low, fb high
    assert fb[held].min() > 1.19 and j0[held].min() > 1.19 and j7[held].max() < 0.01
    # the first fb rise: the 16th divider clock edge after release (clock at thetai = m + dck), plus dff: the
    # first edge is the release synchroniser's, and fb follows j7 two edges later (the retiming flop)
    dck, dff, dj = 0.8, 0.3, 1.4          # dj: vco.va's default (the test parameters leave it)
    th_rel = np.interp(20.01e-9, t, thetai)
    m_first = math.ceil(th_rel - dck)
    th_fb = m_first + dck + 15 + dff
    t_expect = np.interp(th_fb, thetai, t) + 100 * 100e-15 * 0.7   # the 10 ps RC to its half point
    first = rising(t, fb, 0.6)
    first = first[first > 20e-9][0]
    assert abs(first - t_expect) < 5e-12
    # j0 stays high through the release and falls at state 9, the 7th clock edge after release (the pins run
    # two states ahead of the edges counted), plus the pins' own delay dj
    j0f = rising(t, -j0, -0.6)
    assert abs(j0f[j0f > 20e-9][0] - np.interp(m_first + dck + 6 + dj, thetai, t)) < 10e-12
    assert j0[(t > 20.05e-9) & (t < np.interp(m_first + dck + 5.5 + dj, thetai, t))].min() > 1.1


def test_mistuned_ilfd_free_runs(tmp_path):
    # the ILFD's free-running output 500 MHz off the VCO's half, beyond w_L = 250 MHz: it must not divide
    osdi = compile_model(tmp_path)
    params = (CASES / "model_params.inc").read_text().replace("wf_7=3.301e+09", "wf_7=3.701e+09")
    assert "wf_7=3.701e+09" in params
    (tmp_path / "p.inc").write_text(params)
    body = LOOP.replace("PWL(0 1.2 20n 1.2 20.02n 0)", "1.2")   # PFD held: the VCO runs open loop
    deck = tmp_path / "t.sp"
    deck.write_text(f"""* mistuned
.include "{tmp_path / 'p.inc'}"
.include "{ROOT / 'model' / 'loop.sp'}"
{body}
.options method=trap
.control
{''.join(f'pre_osdi {p}' + chr(10) for p in osdi)}tran 10p 100n 0 100p
wrdata {tmp_path / 'out.dat'} v(theta) v(thetai)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    data = np.loadtxt(tmp_path / "out.dat")
    t, theta, thetai = data[:, 0], data[:, 1], data[:, 3]
    sel = t > 50e-9
    fv = np.polyfit(t[sel], theta[sel], 1)[0]
    fi = np.polyfit(t[sel], thetai[sel], 1)[0]
    assert abs(2 * fi / fv - 1) > 0.01


# --- the bench's command line ------------------------------------------------------------------------

def test_fit_needs_its_environment():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "fit.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stdout + done.stderr
