"""The project's own tests of the vco bench's reader (benches/vco_tune.sp, design review R29): the deck run as
signoff runs a deck (its title replaced by a header with vdd), with behavioural stand-ins for the vco, coil_vco and
vco_buf cells (tests/cases/vco_standin_bands.sp, a deliberate test case) in place of the transistor cells. A run with
every point alive gives the stand-in's figures; a run with a dead point prints meas_failures >= 1, a 'dead point'
line, and none of the figures that rest on that point. Each run is 83 short transients and two operating points (about 10 s)."""

import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "vco_tune.sp"
STANDIN = ROOT / "tests" / "cases" / "vco_standin_bands.sp"

SUMMARY = ["fmin_ghz", "fmax_ghz", "overlap_pct", "band_6g4", "vint_6g4_v", "kvi_mhz_v", "kvp_mhz_v",
           "kvi_lo_mhz_v", "kvi_hi_mhz_v", "mim_share", "buf_swing_v", "buf_swing_min_v", "tank_swing_v",
           "tank_swing_min_v", "osc_swing_min_v", "vco_power_mw", "buf_power_mw", "power_mw"]
BAND = ["f03", "f06", "f09", "kvi", "kvp", "swing", "tank"]


def run_bench(tmp_path, dead_code=-1, dead_vint=0.0, dead_kind=0):
    """Runs the deck at vdd 1.2 V on the stand-ins; returns (ngspice's output, {name: [values]} of its
    'name = value' lines)."""
    body = DECK.read_text().split("\n", 1)[1]
    deck = tmp_path / "run.sp"
    deck.write_text(f"* vco bench on behavioural stand-ins (test)\n"
                    f".param vdd=1.2 dead_code={dead_code} dead_vint={dead_vint} dead_kind={dead_kind}\n"
                    f".include {STANDIN}\n" + body)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text[-3000:]
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", text):
        figures.setdefault(name, []).append(value)
    return text, figures


def value(figures, name):
    values = figures[name]
    assert len(values) == 1, f"{name} printed {len(values)} times"
    number = float(values[0])
    assert math.isfinite(number), f"{name} = {values[0]}"
    return number


def band_figures(figures, band):
    return {name for name in BAND if f"{name}_band{band}" in figures}


def test_every_point_alive_gives_the_standins_figures(tmp_path):
    text, figures = run_bench(tmp_path)
    assert "dead point" not in text
    assert value(figures, "meas_failures") == 0
    # the stand-in: 7.2 GHz at band 0 less 80 MHz a band, 250 MHz/V on vint, 130 MHz/V on vprop; vint 0.3 to 0.9 V
    assert abs(value(figures, "fmax_ghz") - 7.275) < 0.002
    assert abs(value(figures, "fmin_ghz") - 5.925) < 0.002
    assert abs(value(figures, "overlap_pct") - 100 * (0.15 - 0.08) / 0.15) < 0.5
    assert value(figures, "band_6g4") == 10
    assert abs(value(figures, "vint_6g4_v") - 0.6) < 0.002
    assert abs(value(figures, "kvi_mhz_v") - 250) < 1
    assert abs(value(figures, "kvp_mhz_v") - 130) < 1
    assert abs(value(figures, "osc_swing_min_v") - 0.6) < 0.01
    for name in SUMMARY:
        value(figures, name)
    for band in range(16):
        assert band_figures(figures, band) == set(BAND), band
        assert abs(value(figures, f"f06_band{band}") - (7.2 - 0.08 * band)) < 0.002


def test_one_latched_point_withholds_what_rests_on_it(tmp_path):
    """Band 0 at vint vdd - 0.3 V (the point fmax rests on) latches: no zero crossing at all."""
    text, figures = run_bench(tmp_path, dead_code=0, dead_vint=0.85, dead_kind=0)
    assert value(figures, "meas_failures") == 1
    assert re.search(r"dead point: band 0, control point 2 .*no 12th, 28th or 36th rising zero crossing", text)
    assert text.count("dead point:") == 1
    assert band_figures(figures, 0) == {"f03", "f06", "kvp", "swing", "tank"}
    for band in range(1, 16):
        assert band_figures(figures, band) == set(BAND), band
    for name in SUMMARY:
        assert name not in figures, name
    value(figures, "off_swing_v")


def test_a_band_that_dies_away_is_dead_though_it_crosses_zero(tmp_path):
    """Band 15 (the one fmin rests on) rings down from the kick: the tank still crosses zero 36 times, ever more
    faintly, so only the swing over its last 8 cycles tells it dead."""
    text, figures = run_bench(tmp_path, dead_code=15, dead_kind=1)
    assert value(figures, "meas_failures") == 5
    assert len(re.findall(r"dead point: band 15, control point \d .*tank swing .* under 0.1 V", text)) == 5
    assert band_figures(figures, 15) == set()
    for name in SUMMARY:
        assert name not in figures, name


def test_a_band_that_starts_too_faintly_is_dead(tmp_path):
    """Band 7 grows to only 0.05 V: its frequency reads right, but the swing is under the bench's 0.1 V."""
    text, figures = run_bench(tmp_path, dead_code=7, dead_kind=2)
    assert value(figures, "meas_failures") == 5
    assert len(re.findall(r"dead point: band 7, control point \d .*tank swing .* under 0.1 V", text)) == 5
    assert band_figures(figures, 7) == set()
    assert "fmin_ghz" not in figures and "fmax_ghz" not in figures and "overlap_pct" not in figures
