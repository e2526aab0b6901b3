"""The project's own tests of the flow bench's report readers (benches/flow.py), on small reports in
tests/cases/flow/: each must give its figure from a good report and refuse a missing, garbled or empty one,
so that the bench never prints a zero it did not read. The flow itself is not run here (bench `flow`)."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402


def test_sta_good():
    figs = flow.parse_sta((CASES / "sta_good.log").read_text())
    assert figs["setup_slack_ns"] == pytest.approx(0.1234)
    assert figs["hold_slack_ns"] == pytest.approx(0.0456)
    assert figs["cells"] == 3952


@pytest.mark.parametrize("name", ["sta_missing_hold.log", "sta_no_end.log", "sta_garbled.log",
                                  "sta_untimed.log"])
def test_sta_refused(name):
    with pytest.raises(flow.BenchError):
        flow.parse_sta((CASES / name).read_text())


def test_sta_empty():
    with pytest.raises(flow.BenchError):
        flow.parse_sta("")


def test_drc_counts_items_by_rule():
    assert flow.parse_lyrdb(CASES / "drc_two_items.lyrdb") == {"M1.j": 1, "M2.b": 2}


def test_drc_clean_is_zero():
    assert flow.parse_lyrdb(CASES / "drc_clean.lyrdb") == {}


@pytest.mark.parametrize("name", ["drc_truncated.lyrdb", "drc_no_rules.lyrdb", "drc_missing.lyrdb"])
def test_drc_refused(name):
    with pytest.raises(flow.BenchError):
        flow.parse_lyrdb(CASES / name)


def test_drc_empty_file(tmp_path):
    (tmp_path / "empty.lyrdb").write_text("")
    with pytest.raises(flow.BenchError):
        flow.parse_lyrdb(tmp_path / "empty.lyrdb")


def test_lvs_verdicts():
    assert flow.lvs_verdict("...\nCongratulations! Netlists match.\n") is True
    assert flow.lvs_verdict("...\nERROR : Netlists don't match\n") is False
    with pytest.raises(flow.BenchError):
        flow.lvs_verdict("LVS ended\n")


def test_lvsdb_refused(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.parse_lvsdb(tmp_path / "missing.lvsdb")
    (tmp_path / "garbled.lvsdb").write_text("#%lvsdb-klayout\nJ(\n not a database\n")
    with pytest.raises(flow.BenchError):
        flow.parse_lvsdb(tmp_path / "garbled.lvsdb")


# The two LVS cases are the kit's run_lvs.py on its own sg13g2_inv_1 (layout from the platform's GDS): against
# that cell's CDL (a match), and against a CDL with its two transistors rewired (a mismatch). Each folder keeps
# the database and the verdict line of the run's log.
def test_lvs_match_case():
    errors, matched, details = flow.lvs_result(CASES / "lvs_match", "inv")
    assert errors == 0 and details == []


def test_lvs_mismatch_case():
    errors, _, details = flow.lvs_result(CASES / "lvs_mismatch", "inv")
    assert errors > 0
    assert any("Mismatch" in d or "NoMatch" in d for d in details)


def test_lvs_log_and_database_must_agree(tmp_path):
    shutil.copy(CASES / "lvs_mismatch" / "inv.lvsdb", tmp_path / "inv.lvsdb")
    shutil.copy(CASES / "lvs_match" / "inv.log", tmp_path / "inv.log")
    with pytest.raises(flow.BenchError):
        flow.lvs_result(tmp_path, "inv")


def test_lvs_without_log(tmp_path):
    shutil.copy(CASES / "lvs_match" / "inv.lvsdb", tmp_path / "inv.lvsdb")
    with pytest.raises(flow.BenchError):
        flow.lvs_result(tmp_path, "inv")


# The kit's DRC run: drc_violations.log holds the lines of a real run_drc.py log that the reader needs (a run
# with six density violations), drc_clean.log the same without its error lines.
def drc_folder(tmp_path, lyrdb):
    shutil.copy(CASES / lyrdb, tmp_path / "6_final_mystrobe_logic_full.lyrdb")
    return tmp_path


def test_drc_result_clean(tmp_path):
    counts, name = flow.drc_result(drc_folder(tmp_path, "drc_clean.lyrdb"),
                                   (CASES / "drc_clean.log").read_text(), 0)
    assert counts == {} and name.endswith("_full.lyrdb")


def test_drc_result_violations(tmp_path):
    counts, _ = flow.drc_result(drc_folder(tmp_path, "drc_two_items.lyrdb"),
                                (CASES / "drc_violations.log").read_text(), 1)
    assert sum(counts.values()) == 3


@pytest.mark.parametrize("lyrdb,code", [("drc_two_items.lyrdb", 0), ("drc_clean.lyrdb", 1),
                                        ("drc_clean.lyrdb", 2)])
def test_drc_exit_code_must_agree(tmp_path, lyrdb, code):
    with pytest.raises(flow.BenchError):
        flow.drc_result(drc_folder(tmp_path, lyrdb), (CASES / "drc_clean.log").read_text(), code)


@pytest.mark.parametrize("drop", ["Total DRC Run time", "main checks", "Completed running Antenna",
                                  "Completed running Density", "Completed running Sg13g2_maximal"])
def test_drc_incomplete_run(tmp_path, drop):
    log = "\n".join(l for l in (CASES / "drc_clean.log").read_text().splitlines() if drop not in l)
    with pytest.raises(flow.BenchError):
        flow.drc_result(drc_folder(tmp_path, "drc_clean.lyrdb"), log, 0)


def test_drc_without_report(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.drc_result(tmp_path, (CASES / "drc_clean.log").read_text(), 0)


# flow/kit_fill.py refuses what it can't fill, rather than handing over an unfilled block.
def kit_fill(tmp_path, *args):
    import subprocess
    return subprocess.run([sys.executable, str(ROOT / "flow" / "kit_fill.py"), *args], capture_output=True,
                          text=True, cwd=tmp_path)


def tiny_gds(path, cell):
    import klayout.db as kdb
    ly = kdb.Layout()
    top = ly.create_cell(cell)
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 10000, 10000))
    ly.write(str(path))


def test_kit_fill_unknown_script(tmp_path):
    tiny_gds(tmp_path / "in.gds", "mystrobe_logic")
    r = kit_fill(tmp_path, "in.gds", "out.gds", "work", "--scripts", "nokit")
    assert r.returncode != 0 and not (tmp_path / "out.gds").exists()


def test_kit_fill_wrong_top(tmp_path):
    tiny_gds(tmp_path / "in.gds", "other")
    r = kit_fill(tmp_path, "in.gds", "out.gds", "work")
    assert r.returncode != 0 and not (tmp_path / "out.gds").exists()
