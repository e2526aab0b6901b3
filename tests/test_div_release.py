"""The project's own tests of the div_release bench's checks (benches/div_release.py: judge_step, mid_rise), on the
small waveforms of tests/cases/div_release (written by its make_cases.py from an ideal divider): the first fb's
edge count from the edge E in the aperture, and the j words' legality at every clk edge from E."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import div_release  # noqa: E402

CASES = ROOT / "tests/cases/div_release"
VDD = 1.2
E = 1.0e-9


def judge(name):
    t, cols = div_release.read_dat(CASES / f"{name}.dat", 11)
    t_rel, _ = div_release.mid_rise(t, cols[1], VDD)
    return div_release.judge_step(t, cols[0], cols[2], cols[3:11], E, t_rel, VDD)


@pytest.mark.parametrize("name,n", [("counted", 16), ("lost", 17)])
def test_legal_releases_pass(name, n):
    r = judge(name)
    assert r["n"] == n and r["illegal"] == 0 and r["ok"]
    assert r["words"] == 21                      # every clk edge from E to the run's end


@pytest.mark.parametrize("name,n", [("early", 15), ("late", 18)])
def test_first_fb_off_its_edges_fails(name, n):
    r = judge(name)
    assert r["n"] == n and not r["ok"]


def test_illegal_word_fails():
    r = judge("illegal")
    assert r["n"] == 16 and r["illegal"] == 1 and not r["ok"]
    assert r["first_illegal"][1] == "11011000"
    assert abs(r["first_illegal"][0] - (E + 7 * div_release.TCLK)) < 1e-12


def test_no_fb_fails():
    r = judge("nofb")
    assert r["n"] is None and not r["ok"]


def test_no_edge_at_e_is_an_error():
    t, cols = div_release.read_dat(CASES / "counted.dat", 11)
    with pytest.raises(div_release.BenchError):
        div_release.judge_step(t, cols[0], cols[2], cols[3:11], E + div_release.TCLK / 2, E, VDD)


def test_short_file_is_an_error(tmp_path):
    p = tmp_path / "short.dat"
    p.write_text("time v(ck)\n0 0\n1e-12 1.2 0.5\n")
    with pytest.raises(div_release.BenchError):
        div_release.read_dat(p, 1)


def test_johnson_states_are_the_netlists():
    from johnson import johnson_state
    assert johnson_state([1, 1, 1, 0, 0, 0, 0, 0]) == 3          # the preset
    assert johnson_state([0, 0, 0, 0, 0, 0, 0, 1]) == 15
    assert johnson_state([1, 1, 0, 1, 1, 0, 0, 0]) is None
    assert sorted(johnson_state([1] * s + [0] * (8 - s) if s <= 8 else [0] * (s - 8) + [1] * (16 - s))
                  for s in range(16)) == list(range(16))


def test_bench_imports_no_bench():
    text = (ROOT / "benches/div_release.py").read_text()
    for bench in ("div", "stress", "lock", "loop", "pump", "ilfd", "vco_drift", "outbuf", "flow"):
        assert f"from {bench} import" not in text and f"import {bench}\n" not in text


def test_plot_reads_the_benchs_step_lines(tmp_path):
    import plot_release
    log = tmp_path / "command.log"
    log.write_text(
        "step  0: rstb  -17.738 ps from E ( -17.641 from this run's E; aim -10.0 about c), first fb 4788.9 ps after "
        "E, after edge 16, 18 j words, 0 illegal (161 s)\n"
        "step 20: rstb   -7.732 ps from E (  -7.598 from this run's E; aim  +0.0 about c), first fb 5413.9 ps after "
        "E, after edge 18, 18 j words, 0 illegal  FAIL (474 s)\n"
        "step 21: rstb   -7.232 ps from E (  -7.098 from this run's E; aim  +0.5 about c), first fb none, after edge "
        "None, 18 j words, 2 illegal, first illegal word 11011000 at 3.1875 ns  FAIL (490 s)\n")
    assert plot_release.read_steps(log) == [(-17.738, 16, False), (-7.732, 18, True), (-7.232, 0, True)]
