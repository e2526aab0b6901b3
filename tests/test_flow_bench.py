"""The project's own tests of the flow bench's report readers (benches/flow.py), on small reports in
tests/cases/flow/: each must give its figure from a good report and refuse a missing, garbled or empty one,
so that the bench never prints a zero it did not read. The flow itself is not run here (bench `flow`)."""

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
