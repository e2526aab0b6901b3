"""The band search's ties and the bandwidth's worst-of (design review R41), on small inputs
(tests/cases/model_ties.json): model/lib/loopfit.py's count_hz, tied_bands and worst_bandwidth, which model/fit.py uses to pick the bands whose loop
figures it judges, and the co-simulation's list of forced lock cases (model/lib/cosimharness.py)."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model" / "lib"))
import loopfit as lf  # noqa: E402
import cosimharness as harness  # noqa: E402

CASES = json.loads((ROOT / "tests" / "cases" / "model_ties.json").read_text())


def test_one_count_is_two_fref_over_w():
    assert lf.count_hz(200e6) == pytest.approx(6.25e6)
    assert lf.count_hz(195e6) == pytest.approx(6.09375e6)
    assert lf.count_hz(200e6, w=128) == pytest.approx(3.125e6)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_ties_of_the_three_targets(corner):
    fmid = {int(b): f * 1e6 for b, f in CASES["fmid_mhz"][corner].items()}
    for target, fref_mhz in CASES["targets"].items():
        near, bands = lf.tied_bands(fmid, float(target) * 1e9, lf.count_hz(fref_mhz * 1e6))
        assert [near, bands] == CASES["expect"][corner][target], (corner, target)


def test_a_tie_needs_less_than_one_count():
    """Two bands 3.7 MHz apart in distance tie at 6.25 MHz a count; 6.3 MHz apart they do not."""
    fmid = {b: 6.8e9 - 75e6 * b for b in range(16)}        # band 5 at 6.425, band 6 at 6.350 GHz
    assert lf.tied_bands(fmid, 6.3856e9, 6.25e6) == (6, [6, 5])       # 35.6 and 39.4 MHz away
    assert lf.tied_bands(fmid, 6.3843e9, 6.25e6) == (6, [6])           # 40.7 and 34.3 MHz away
    assert lf.tied_bands(fmid, 6.3843e9, 12.5e6) == (6, [6, 5])


def test_the_nearer_band_is_the_bracketing_one():
    fmid = {b: 6.8e9 - 75e6 * b for b in range(16)}
    assert lf.tied_bands(fmid, 6.8e9 + 1e6, 6.25e6) == (0, [0])      # above band 0: the end band
    assert lf.tied_bands(fmid, 5.675e9 - 1e6, 6.25e6) == (15, [15])  # below band 15


def test_worst_bandwidth_is_least_room_to_either_limit():
    for item in CASES["worst"]:
        got = lf.worst_bandwidth([x * 1e6 for x in item["bw_mhz"]], 3.75e6, 6.25e6)
        assert got == pytest.approx(item["expect"] * 1e6), item
    with pytest.raises(lf.FitError):
        lf.worst_bandwidth([], 3.75e6, 6.25e6)


def test_forced_cases_of_a_tie():
    """Each band of a tie through the eight start phases, forced; a reference without a tie has none."""
    cases = harness.forced_cases({200e6: [7, 6], 195e6: [9]})
    assert [c["name"] for c in cases] == ([f"lock_200MHz_b6_ph{k}" for k in range(8)] +
                                          [f"lock_200MHz_b7_ph{k}" for k in range(8)])
    assert {c["force"] for c in cases} == {6, 7} and all(c["tie"] == [6, 7] for c in cases)
    assert all(c["kind"] == "lock" and c["fref"] == 200e6 and c["told_khz"] == 200000 for c in cases)
    assert [c["phase"] for c in cases[:8]] == list(range(8))
    assert harness.forced_cases(None) == [] and harness.forced_cases({205e6: [4]}) == []


def test_forced_cases_refuse_a_reference_or_band_not_run():
    with pytest.raises(harness.HarnessError, match="not a lock reference"):
        harness.forced_cases({210e6: [3, 4]})
    with pytest.raises(harness.HarnessError, match="outside 0..15"):
        harness.forced_cases({200e6: [15, 16]})
    with pytest.raises(harness.HarnessError, match="more than two"):
        harness.forced_cases({200e6: [5, 6, 7]})


def test_unforced_case_names_are_kept():
    assert harness.lock_case(200e6, 3)["name"] == "lock_200MHz_ph3"
    assert harness.lock_case(200e6, 3)["force"] is None


def _forced_locks(phases, band, fref_mhz=200.0):
    return [dict(fref_mhz=fref_mhz, phase=k, lock_us=6.2, band_end=band, close_phase_ilfd_cycles=p, force=band)
            for k, p in enumerate(phases)]


def test_forced_groups_are_judged_on_their_own():
    """Forced groups of two bands beside the split unforced cases: each covers the cycle, so all pass; a forced
    group that does not step fails."""
    split = [dict(fref_mhz=200.0, phase=k, lock_us=6.2, band_end=b, close_phase_ilfd_cycles=p, force=None)
             for k, (p, b) in enumerate(zip([0.641, 0.768, 0.117, 0.242, 0.132, 0.266, 0.391, 0.516],
                                            [7, 7, 6, 6, 7, 7, 7, 7]))]
    b6 = _forced_locks([(0.867 + k / 8) % 1 for k in range(8)], 6)
    b7 = _forced_locks([(0.641 + k / 8) % 1 for k in range(8)], 7)
    out = harness._closing_phases(split + b6 + b7, "tt", lambda line: None)
    assert set(out) == {"200", "200_b6", "200_b7"}
    with pytest.raises(harness.HarnessError, match="band 6 do not step"):
        harness._closing_phases(split + _forced_locks([0.3] * 8, 6), "tt", lambda line: None)


def test_force_check_refuses_a_search_outside_the_tie():
    twin = dict(name="lock_200MHz_ph2", band_end=8)
    case = harness.lock_case(200e6, 2, force=6, tie=[6, 7])
    res = dict(name=case["name"], band_end=6, force_from_us=2.2)
    with pytest.raises(harness.HarnessError, match="outside the tie"):
        harness._check_force(case, res, [twin, res], {200e6: [6, 7]})
    twin["band_end"] = 7
    harness._check_force(case, res, [twin, res], {200e6: [6, 7]})
    with pytest.raises(harness.HarnessError, match="never applied"):
        harness._check_force(case, dict(res, force_from_us=None), [twin], {200e6: [6, 7]})


def test_loop_report_names_every_judged_band_and_the_worst():
    sys.path.insert(0, str(ROOT / "model"))
    import fit
    case = CASES["report"]
    got = {}
    for line in fit.loop_report(case["rows"]):
        name, _, value = line.partition(" = ")
        got[name] = float(value)
    for name, value in case["expect"].items():
        assert got[name] == pytest.approx(value, abs=1e-4), name
    # the nearer band also under its own band's names; a tied band's under its own
    assert got["bw_6g40_b7_mhz"] == pytest.approx(5.38) and "bw_6g24_b9_mhz" in got
    assert "bw_6g40_b6_mhz" in got and "band_6g40_b6" not in got


def test_loop_report_needs_one_nearer_band_a_target():
    sys.path.insert(0, str(ROOT / "model"))
    import fit
    rows = [dict(r, near=False) for r in CASES["report"]["rows"]]
    with pytest.raises(lf.FitError, match="nearer"):
        fit.loop_report(rows)
    with pytest.raises(lf.FitError):
        fit.loop_report([])


def test_phase_step_check_of_a_forced_group():
    """The early check of start phases 0 and 1 finds a forced case's partner by its own name."""
    c0, c1 = (harness.lock_case(200e6, k, force=6, tie=[6, 7]) for k in (0, 1))
    r0 = dict(name=c0["name"], band_end=6, close_phase_ilfd_cycles=0.130)
    r1 = dict(name=c1["name"], band_end=6, close_phase_ilfd_cycles=0.255)
    harness._check_phase_step(c1, r1, [r0, r1])
    with pytest.raises(harness.HarnessError, match="did not reach the model"):
        harness._check_phase_step(c1, dict(r1, close_phase_ilfd_cycles=0.131), [r0, r1])
