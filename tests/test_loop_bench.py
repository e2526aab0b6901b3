"""The project's own tests of the loop bench's script (benches/loop.py): its decks, its edge pairing, its reading of
the two responses and its errors on bad input. No transistor simulation here."""

import math
import os
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model" / "lib"))
import loop  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402

TREF = loop.TREF


def args():
    return types.SimpleNamespace(vdd=1.2, header="header.spice", netlist="cells.spice")


def test_step_decks_differ_only_in_the_selector_level(tmp_path):
    table = loopdeck.read_table()
    tl = loop.timeline(36.0e-9)
    off = loop.step_deck(args(), tmp_path, 7, 0.72, table, tl, 0, tl["t_end"], "loop_off").splitlines()
    on = loop.step_deck(args(), tmp_path, 7, 0.72, table, tl, 1, tl["t_end"], "loop_on").splitlines()
    assert len(off) == len(on)
    differ = [(a, b) for a, b in zip(off, on) if a != b]
    # the title, the selector's last level and the waveform file's name
    assert len(differ) == 3, differ
    sel = [(a, b) for a, b in differ if a.startswith("Vsel")]
    assert sel and sel[0][0].rstrip(")").endswith(" 0") and sel[0][1].rstrip(")").endswith(" 1")
    assert any("loop_off.dat" in a and "loop_on.dat" in b for a, b in differ)


def test_reference_edges_land_on_the_closing_edge(tmp_path):
    table = loopdeck.read_table()
    tl = loop.timeline(35.4452e-9)
    deck = loop.step_deck(args(), tmp_path, 7, 0.72, table, tl, 0, tl["t_end"], "loop_off")
    words = next(line for line in deck.splitlines() if line.startswith("Vr0")).split()
    delay, rise, period = float(words[5]), float(words[6]), float(words[9].rstrip(")"))
    crossing = delay + rise / 2
    assert period == pytest.approx(TREF)
    k = round((tl["t_close"] - crossing) / TREF)
    assert crossing + k * TREF == pytest.approx(tl["t_close"], abs=1e-15)
    assert tl["t_rst"] < tl["t_close"] < tl["t_step"] < tl["t_end"]
    assert tl["t_step"] - tl["t_close"] == pytest.approx(loop.SETTLE_CYCLES * TREF)
    assert tl["t_close"] - tl["e1"] == pytest.approx(TREF)


def test_paired_shift_reads_each_edges_move():
    a = np.arange(20) * TREF + 1e-9
    b = a + np.linspace(0, 50e-12, 20)
    edges, shift = measure.paired_shift(a, b, 0, 1)
    assert len(edges) == 20
    assert shift[-1] == pytest.approx(50e-12)


def test_paired_shift_fails_on_an_edge_without_partner():
    a = np.arange(20) * TREF + 1e-9
    b = np.delete(a.copy(), 10)
    with pytest.raises(measure.SimFailed):
        measure.paired_shift(a, b, 0, 1)


def test_phase_errors_mark_missing_edges():
    edges = np.array([1e-9 + 3e-12, 1e-9 + TREF - 2e-12, 1e-9 + 3 * TREF])
    errs = loop.phase_errors(edges, 1e-9, 4)
    assert errs[0] == pytest.approx(3e-12)
    assert errs[1] == pytest.approx(-2e-12)
    assert errs[2] is None
    assert errs[3] == pytest.approx(0, abs=1e-18)


def test_the_bench_refuses_to_run_without_its_environment(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/loop.py")], cwd=tmp_path, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode != 0
    assert "needs SIGNOFF_HEADER" in done.stdout


def test_a_missing_waveform_fails():
    with pytest.raises(loop.SimFailed):
        loop.read_dat(Path("/nonexistent/loop_off.dat"))


def test_signoff_names_the_loop_bench_for_model_match():
    import tomllib
    config = tomllib.loads((ROOT / "signoff/mystrobe.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff/mystrobe.limits.toml").read_text())
    bench = [b for b in config["bench"] if b["name"] == "loop"]
    assert bench and bench[0]["command"] == "python3 benches/loop.py"
    row = [s for s in limits["spec"] if s["name"] == "model_match"]
    assert row and row[0]["figure"] == "loop.step_mismatch_pct"
    assert not math.isnan(loop.STEP_PS) and loop.STEP_PS == 50.0


def test_vint_refinement_stops_on_a_close_guess_and_follows_the_secant_otherwise():
    calls = []

    def f_at(band, vint, settled=False):
        calls.append(vint)
        return 6.4e9 + 250e6 * (vint - 0.70)

    a = types.SimpleNamespace(vdd=1.2)
    vint, f = loopdeck.refine_vint(a, f_at, 7, 0.7002)
    assert calls == [0.7002] and abs(f - 6.4e9) < 1e6
    calls.clear()
    vint, f = loopdeck.refine_vint(a, f_at, 7, 0.60)
    assert vint == pytest.approx(0.70, abs=1e-6) and len(set(calls)) == 3
