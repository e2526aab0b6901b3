"""The project's own tests of the div bench's checks (benches/div.py, check() and swing_read()), on waveforms
made here.

An ideal divider is written from the chirp's closed-form phase: ck rises at every whole input cycle, the 16-state
Johnson word j0..j7 steps one bit at each rising edge after a fixed delay, and fb = not j7. Each case then breaks
it in one way, and the checks must say where and how. The swing reader gets an ILFD tank written as two sines,
at half the VCO's frequency or not, and must give the least swing a side or refuse.
"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import div  # noqa: E402

VDD = 1.2
F_SEE = 3.4e9
STEP = 2e-12


def waves(stop_at=None, skip_at=None, late_odd_from=None):
    """t and the 11 columns (ip, ck, fb, j0..j7) of a divider that starts on the first edge after release.
    stop_at: the divider stops moving at that time; skip_at: it misses one edge there; late_odd_from: from that
    time j1, j3 and j5 lag two more edges (j7 and fb keep time)."""
    f0 = div.F_START * F_SEE
    f1 = div.CHIRP_TOP * F_SEE
    kr = (f1 - f0) / (div.CHIRP_NS * 1e-9 - div.T_CHIRP)

    def phase(x):
        return f0 * x + 0.5 * kr * max(x - div.T_CHIRP, 0.0) ** 2

    n = int(div.CHIRP_NS * 1e-9 / STEP)
    t = [i * STEP for i in range(n)]
    delay = 0.6                                   # input cycles from an edge to the pins
    k_rel = math.ceil(phase(div.T_REL))           # the first edge after release
    cols = [[] for _ in range(11)]
    for x in t:
        p = phase(x)
        cols[0].append(0.6 + 0.15 * math.sin(2 * math.pi * p))
        cols[1].append(VDD if (p % 1.0) < 0.5 else 0.0)
        if stop_at is not None and x > stop_at:
            p = phase(stop_at)
        steps = max(0, math.floor(p - delay) - k_rel + 1) if x > div.T_REL else 0
        if skip_at is not None and x > skip_at:
            steps -= 1
        s = steps % 16
        bits = [1 if (s > i if s <= 8 else s - 8 <= i) else 0 for i in range(8)]
        if late_odd_from is not None and x > late_odd_from:
            s2 = (steps - 2) % 16
            late = [1 if (s2 > i if s2 <= 8 else s2 - 8 <= i) else 0 for i in range(8)]
            bits = [late[i] if i in (1, 3, 5) else bits[i] for i in range(8)]
        for i in range(8):
            cols[3 + i].append(VDD * bits[i])
        cols[2].append(VDD * (1 - bits[7]))
    return t, cols, f0, kr


def test_johnson_states():
    assert div.johnson_state([0] * 8) == 0
    assert div.johnson_state([1, 1, 1, 0, 0, 0, 0, 0]) == 3
    assert div.johnson_state([1] * 8) == 8
    assert div.johnson_state([0, 0, 0, 1, 1, 1, 1, 1]) == 11
    assert div.johnson_state([0, 1, 0, 1, 1, 1, 1, 1]) is None


def test_ideal_divider_passes_the_whole_chirp():
    t, cols, f0, kr = waves()
    r = div.check(t, cols, f0, kr, VDD)
    assert r["kind"] == 0
    assert r["f_ok"] == pytest.approx(r["f_end"])
    assert r["periods"] >= 15


@pytest.mark.parametrize("stop_ns", [30.0, 60.0])
def test_a_divider_that_stops_fails_where_it_stopped(stop_ns):
    t, cols, f0, kr = waves(stop_at=stop_ns * 1e-9)
    r = div.check(t, cols, f0, kr, VDD)
    assert r["kind"] in (4, 5)
    f_stop = f0 + kr * (stop_ns * 1e-9 - div.T_CHIRP)
    assert r["f_ok"] <= f_stop
    assert r["f_ok"] > f_stop - 0.1 * F_SEE


def test_a_missed_edge_fails_its_fb_period():
    t, cols, f0, kr = waves(skip_at=40e-9)
    r = div.check(t, cols, f0, kr, VDD)
    assert r["kind"] in (1, 3)
    assert r["f_ok"] <= f0 + kr * (40e-9 - div.T_CHIRP)


def test_late_odd_pins_give_an_illegal_word():
    t, cols, f0, kr = waves(late_odd_from=50e-9)
    r = div.check(t, cols, f0, kr, VDD)
    assert r["kind"] == 2
    assert r["f_ok"] <= f0 + kr * (50e-9 - div.T_CHIRP)


def swing_file(path, amps=(0.30, 0.28), f_vco=6.4e9, ratio=2.0, stop=4e-9, step=3e-12):
    """swing_bN.dat as the bench writes it: time, v(op), v(on), v(dd); op and on swing amps[0] and amps[1] a side
    about 0.76 V at f_vco / ratio, dd a sine at f_vco."""
    f_i = f_vco / ratio
    lines = ["time v(op) v(on) v(dd)"]
    n = int(stop / step)
    for i in range(n + 1):
        x = i * step
        s = math.sin(2 * math.pi * f_i * x)
        lines.append(f"{x:.6e} {0.76 + amps[0] * s:.6e} {0.76 - amps[1] * s:.6e} "
                     f"{0.5 * math.sin(2 * math.pi * f_vco * x + 0.3):.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_swing_read_gives_the_least_side(tmp_path):
    r = div.swing_read(swing_file(tmp_path / "swing_b15.dat"), 2e-9, 15)
    assert r["swing"] == pytest.approx(0.28, abs=2e-3)
    assert r["f_ilfd"] == pytest.approx(3.2e9, rel=1e-3)
    assert r["f_vco"] == pytest.approx(6.4e9, rel=1e-3)
    assert r["cycles"] >= 5


def test_swing_read_refuses_an_ilfd_that_does_not_divide(tmp_path):
    with pytest.raises(div.BenchError, match="does not divide"):
        div.swing_read(swing_file(tmp_path / "swing_b0.dat", ratio=2.1), 2e-9, 0)


def test_swing_read_refuses_a_missing_or_short_waveform(tmp_path):
    with pytest.raises(div.BenchError):
        div.swing_read(tmp_path / "swing_b7.dat", 2e-9, 7)
    with pytest.raises(div.BenchError):
        div.swing_read(swing_file(tmp_path / "swing_b7.dat", stop=2.3e-9), 2e-9, 7)


def test_the_joint_table_gives_every_band_a_code():
    codes = div.read_table()
    assert sorted(codes) == list(range(16))
    assert all(0 <= c <= 15 for c in codes.values())
    assert all(b in codes for b in div.SWING_BANDS)


def nodes_file(path, f_i=3.2e9, osc=0.3, stop=4e-9, step=3e-12):
    """NAME_nodes.dat as the settled start writes it: time, v(op) - v(on), then two nodes: xi.gv1, a mean of
    1.05 V with a ripple at f_i and 2 f_i (the tank's, through its coupling), and ct, 0.62 V."""
    lines = ["time di v(xi.gv1) v(ct)"]
    for i in range(int(stop / step) + 1):
        x = i * step
        w = 2 * math.pi * f_i * x
        lines.append(f"{x:.6e} {osc * math.sin(w):.6e} {1.05 + 0.2 * math.sin(w) + 0.05 * math.cos(2 * w):.6e} "
                     f"{0.62:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_node_means_average_whole_ilfd_cycles(tmp_path):
    m = div.node_means(nodes_file(tmp_path / "settle_nodes.dat"), ["xi.gv1", "ct"], 2e-9)
    assert m["xi.gv1"] == pytest.approx(1.05, abs=1e-3)
    assert m["ct"] == pytest.approx(0.62, abs=1e-6)


def test_node_means_refuse_a_quiet_tank_or_a_missing_file(tmp_path):
    with pytest.raises(div.BenchError, match="does not oscillate"):
        div.node_means(nodes_file(tmp_path / "probe_nodes.dat", osc=0.0), ["xi.gv1", "ct"], 2e-9)
    with pytest.raises(div.BenchError):
        div.node_means(tmp_path / "settle_nodes.dat", ["xi.gv1", "ct"], 2e-9)


def test_the_settle_band_is_a_candidate():
    assert div.SETTLE_BAND in div.SWING_BANDS
    assert div.RUN_NS > div.WIN_NS
