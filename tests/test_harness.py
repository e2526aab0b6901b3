"""Tests of the co-simulation harness (model/lib/cosimharness.py): its raw-file reader and its phase-lock judgement
on made-up waveforms (fast), then one short co-simulation, built from the sources: the lock case at
200 MHz and the 250 MHz out-of-band case, on model/loop.sp with the plan's first-cut numbers
(tests/cases/fw_plan_params.inc, not a fit)."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model" / "lib"))
import cosimharness as harness  # noqa: E402

VDD = 1.2


def square(t, f, t0, duty=0.5):
    return VDD if ((t - t0) * f) % 1.0 < duty else 0.0


def waves(fref=200e6, t_end=3e-6, dt=10e-12, vco_ratio=1.0, fb_offset=0.0, lock_from=1.5e-6):
    """Made-up waveforms of a case: the reference as harness.deck() makes it (phase 0), fb rising
    fb_offset after each reference edge, theta at vco_ratio x 32 fref, lock high from lock_from."""
    case = harness.lock_case(fref, 0)
    td = harness.ref_delay(case) + harness.T_EDGE / 2
    n = int(t_end / dt) + 1
    t = [i * dt for i in range(n)]
    w = {"time": t}
    w["ref"] = [square(x, fref, td) for x in t]
    w["fb"] = [square(x, fref, td + fb_offset) for x in t]
    w["theta"] = [32 * fref * vco_ratio * (x - td) + 7.25 for x in t]
    w["thetai"] = [v / 2 for v in w["theta"]]
    w["lock"] = [VDD if x >= lock_from else 0.0 for x in t]
    w["fw_done"] = [VDD if x >= lock_from + 10e-9 else 0.0 for x in t]
    for name in ("err", "fw_rc0", "fw_rc1", "fw_rc2", "hold", "pfd_rst", "b0", "b1", "b2", "b3", "frc_on"):
        w[name] = [0.0] * n
    w["div_rstb"] = [VDD if x >= 0.5e-6 else 0.0 for x in t]
    w["vint"] = [0.6] * n
    w["vprop"] = [0.6] * n
    return case, w


def test_true_lock_has_no_false_edges():
    case, w = waves()
    r = harness.analyse(case, w, VDD)
    assert r["false_lock_edges"] == 0
    assert r["lock_max_phase_err_ps"] < 15
    assert r["fw_rc"] == "OK"
    assert abs(r["lock_rises_us"][0] - (1.5e-6 - harness.T_RST) * 1e6) < 1e-3


def test_vco_off_ratio_is_a_false_lock():
    """fb aligned at the anchor, the VCO 300 ppm fast: 100 ps of drift after 1.04 us of lock."""
    case, w = waves(vco_ratio=1.0003)
    r = harness.analyse(case, w, VDD)
    assert r["false_lock_edges"] > 0
    assert r["lock_max_phase_err_ps"] > 100


def test_fb_misaligned_is_a_false_lock():
    case, w = waves(fb_offset=150e-12)
    r = harness.analyse(case, w, VDD)
    assert r["false_lock_edges"] > 0
    assert 140 < r["lock_max_phase_err_ps"] < 160


def test_lock_time_needs_the_lock_to_hold():
    case, w = waves()
    r = harness.analyse(case, w, VDD)
    assert harness.lock_time_us(r) == pytest.approx(r["lock_rises_us"][0])
    case, w = waves(vco_ratio=1.0003)
    assert harness.lock_time_us(harness.analyse(case, w, VDD)) is None


def test_crossings_interpolate():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.0, 1.0, 0.0]
    assert harness.crossings(t, v, 0.5) == [(0.5, 1), (2.5, -1)]


def test_read_raw(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    (tmp_path / "rc.sp").write_text("* rc\nV1 a 0 PULSE(0 1 1n 1p 1p 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n.control\n"
                                    "set filetype=binary\ntran 10p 20n\nwrite rc.raw v(a) v(b)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    w = harness.read_raw(tmp_path / "rc.raw")
    assert set(w) == {"time", "a", "b"}
    assert len(w["time"]) == len(w["a"]) == len(w["b"]) > 100
    assert abs(harness.interp(w["time"], w["b"], 5.999e-9) - (1 - math.exp(-5.0))) < 0.01


@pytest.fixture(scope="module")
def cosim_run(tmp_path_factory):
    """Build the d_cosim library from the sources and run two cases on the plan's numbers."""
    for tool in ("ngspice", "openvaf", "verilator", "gcc", "g++"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the PATH")
    work = tmp_path_factory.mktemp("harness")
    osdi = []
    for va in ("vco", "filter"):
        subprocess.run(["openvaf", str(ROOT / "model" / f"{va}.va"), "-o", str(work / f"{va}.osdi")], check=True,
                       capture_output=True)
        osdi.append(work / f"{va}.osdi")
    params = ROOT / "tests" / "cases" / "fw_plan_params.inc"
    out = harness.run_corner(params, "tt", VDD, (5.706e9, 7.018e9), work, osdi,
                             only=r"^(lock_200MHz_ph0|oob_250MHz)$", log=lambda s: None)
    return {r["name"]: r for r in out["cases"]}, out


def test_cosim_locks_at_200mhz(cosim_run):
    cases, out = cosim_run
    r = cases["lock_200MHz_ph0"]
    assert r["fw_rc"] == "OK"
    assert r["locked"], "lock pin high while the loop was not phase-locked, or lock lost"
    assert r["lock_us"] < 10
    assert r["false_lock_edges"] == 0
    assert abs(r["fvco_end_ghz"] - 6.4) < 1e-3
    assert not r["err_rises_us"]


def test_cosim_flags_250mhz(cosim_run):
    cases, out = cosim_run
    r = cases["oob_250MHz"]
    assert r["fw_rc"] == "BAND_ERR"
    assert r["err_rises_us"], "the err pin never rose"
    assert not r["lock_rises_us"]
    assert out["oob_missed_flags"] == 0 and out["oob_false_locks"] == 0


def test_records_take_numpy_like_scalars():
    """A caller's numpy scalars (fit.py's reach) must not stop a case's record from being written."""
    import json

    class Scalar:
        def __init__(self, v):
            self.v = v

        def item(self):
            return self.v
    assert json.loads(json.dumps({"a": Scalar(True), "b": Scalar(1.5)}, default=harness._plain)) == {"a": True,
                                                                                                     "b": 1.5}


def _locks(phases, bands, fref_mhz=200.0):
    return [dict(fref_mhz=fref_mhz, phase=k, lock_us=6.2, band_end=b, close_phase_ilfd_cycles=p)
            for k, (p, b) in enumerate(zip(phases, bands))]


def test_closing_phases_split_between_two_bands_pass():
    """The cases of tt 200 MHz from the settled curves (a model run of the settled start, design review R31): start
    phases 2 and 3 ended on band 6, the rest on band 7; each band's closing phases step 1/8 with the start phase."""
    locks = _locks([0.641, 0.768, 0.117, 0.242, 0.132, 0.266, 0.391, 0.516], [7, 7, 6, 6, 7, 7, 7, 7])
    out = harness._closing_phases(locks, "tt", lambda line: None)
    assert out["200"][2] == 0.117


def test_closing_phases_that_do_not_step_fail():
    """Start phases that did not reach the model (every case closing at one phase) fail, on one band or on two."""
    for bands in ([7] * 8, [7, 7, 6, 6, 7, 7, 7, 7]):
        with pytest.raises(harness.HarnessError, match="did not reach the model"):
            harness._closing_phases(_locks([0.3] * 8, bands), "tt", lambda line: None)
