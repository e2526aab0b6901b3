"""The project's own tests of the drawn ILFD core's tools: layout/pex.py (Magic's fingers merged back into one
device each) on a netlist written here (tests/cases/layout_magic_fingers.spice), and the ilfd_core bench's lock
reading (benches/ilfd_core.py, locked_span) on a divider's output made here from the chirp's closed-form phase."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "benches"))
import ilfd_core  # noqa: E402
import pex  # noqa: E402

CASE = ROOT / "tests/cases/layout_magic_fingers.spice"


def merged(tmp_path):
    out = tmp_path / "merged.spice"
    pex.main(str(CASE), str(out))
    devices = {}
    others = []
    for line in out.read_text().splitlines():
        words = line.split()
        if len(words) >= 6 and words[5] in pex.MOS:
            devices[words[0]] = (words[1:5], words[5], dict(w.split("=", 1) for w in words[6:]))
        else:
            others.append(line)
    return devices, others


def test_fingers_merge_into_one_device_each(tmp_path):
    devices, others = merged(tmp_path)
    assert sorted(devices) == ["X0", "X3", "X5"]
    nets, model, p = devices["X0"]
    assert model == "sg13_lv_nmos" and nets[1] == "on" and sorted((nets[0], nets[2])) == ["cs", "op"]
    assert float(p["w"]) == pytest.approx(6e-6) and p["ng"] == "3" and p["l"] == "0.13u"
    # diffusion: each finger's ad/as summed as written, whichever side Magic named drain
    assert float(p["ad"]) + float(p["as"]) == pytest.approx(3 * 0.58e-12)
    assert float(devices["X3"][2]["w"]) == pytest.approx(8e-6) and devices["X3"][2]["ng"] == "2"
    # a device with m: w, ng and the diffusion multiplied out, m dropped
    p5 = devices["X5"][2]
    assert float(p5["w"]) == pytest.approx(16e-6) and p5["ng"] == "4" and "m" not in p5
    assert float(p5["ad"]) == pytest.approx(3.04e-12)


def test_every_other_line_is_kept(tmp_path):
    _, others = merged(tmp_path)
    text = "\n".join(others)
    for line in ("X6 op on cap_cmim w=10u l=10u", "C0 op vss 1.25f", "C1 on vss 1.5f", "C2 op on 0.4f",
                 ".subckt cut op on cs ib vdd vss", ".ends cut"):
        assert line in text


def test_no_mos_is_an_error(tmp_path):
    src = tmp_path / "none.spice"
    src.write_text(".subckt none a b\nC0 a b 1f\n.ends none\n")
    with pytest.raises(SystemExit):
        pex.main(str(src), str(tmp_path / "out.spice"))


def test_unreadable_value_is_an_error():
    with pytest.raises(ValueError):
        pex.value("2meg")


def divider_output(f_a, f_b, lock_lo, lock_hi, f_free=3.2e9, step=2e-12):
    """t, v of a divider's differential output under the bench's chirp from f_a to f_b: locked by two (phase
    fixed to half the input's) while the input is within lock_lo..lock_hi, free at f_free elsewhere."""
    t_end = ilfd_core.T_HOLD + ilfd_core.T_CHIRP
    n = int(t_end / step)
    t, v = [], []
    theta, offset, locked_before = 0.0, 0.0, None
    for i in range(n):
        x = i * step
        f_in = f_a + (f_b - f_a) * min(max(x - ilfd_core.T_HOLD, 0) / ilfd_core.T_CHIRP, 1)
        half = ilfd_core.phase_in(x, f_a, f_b) / 2
        locked = lock_lo <= f_in <= lock_hi
        if locked and not locked_before:
            offset = theta - half                 # the phase is continuous where lock starts
        theta = half + offset if locked else theta + f_free * step
        locked_before = locked
        t.append(x)
        v.append(math.sin(2 * math.pi * theta))
    return t, v


@pytest.mark.parametrize("f_a,f_b", [(ilfd_core.F_LO, ilfd_core.F_HI), (ilfd_core.F_HI, ilfd_core.F_LO)])
def test_locked_span_reads_the_edges(f_a, f_b):
    t, v = divider_output(f_a, f_b, 6.0e9, 6.8e9)
    lo, hi = sorted(ilfd_core.locked_span(t, v, f_a, f_b))
    # the window (16 output cycles, ~5 ns, ~60 MHz of chirp) shrinks the span by at most half of it at each end
    assert 6.0e9 <= lo < 6.0e9 + 40e6 and 6.8e9 - 40e6 < hi <= 6.8e9


def test_never_locked_is_an_error():
    # free below half the sweep's lowest input: the output's phase against the input's never holds
    t, v = divider_output(ilfd_core.F_LO, ilfd_core.F_HI, 9e9, 9.1e9, f_free=2.5e9)
    with pytest.raises(ilfd_core.BenchError):
        ilfd_core.locked_span(t, v, ilfd_core.F_LO, ilfd_core.F_HI)


def test_free_core_crossed_by_the_chirp_reads_far_below_the_row():
    # a free core at 3.2 GHz is passed by the chirp's half at 6.4 GHz input, where its phase against the input's
    # is stationary for a few windows: that reads as a short span, far below the row's 300 MHz, never as a range
    t, v = divider_output(ilfd_core.F_LO, ilfd_core.F_HI, 9e9, 9.1e9, f_free=3.2e9)
    lo, hi = ilfd_core.locked_span(t, v, ilfd_core.F_LO, ilfd_core.F_HI)
    assert lo <= 6.4e9 <= hi and hi - lo < 100e6
