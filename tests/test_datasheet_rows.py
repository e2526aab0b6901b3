"""Tests of benches/datasheet_rows.py, the datasheet's row table and reference range from a `signoff run` report:
on a small report written in tests/cases/datasheet/ (report.json and spec/values.csv in the form signoff 1.6c
leaves them, and the model bench's command.log with reach lines whose figures are made up for the test) and a
small configuration with a row of each kind; and on the project's own configuration, that the datasheet lists
each of its rows once. A missing or unparsed input must end in an error with the datasheet left as it was."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "benches"))
import datasheet_rows  # noqa: E402


@pytest.fixture
def work(tmp_path):
    """A copy of the case's report and datasheet that a test may damage."""
    shutil.copytree(CASE / "report", tmp_path / "report")
    shutil.copy(CASE / "sheet.md", tmp_path / "sheet.md")
    return tmp_path


def run(work, label="test run", extra=()):
    return datasheet_rows.main(["--label", label, "--datasheet", str(work / "sheet.md"),
                                "--report", f"mini={work / 'report'}",
                                "--config", "mini=tests/cases/datasheet/mini.toml", *extra])


def block(text, part):
    begin, end = f"<!-- {part}: begin -->", f"<!-- {part}: end -->"
    return text[text.index(begin) + len(begin):text.index(end)]


def test_rows_and_reach_written(work):
    assert run(work) == 0
    text = (work / "sheet.md").read_text()
    rows = block(text, "datasheet_rows")
    assert "test run" in rows and "verdict OPEN" in rows
    expected = [
        "| first_lock | lock.phase_err_ps | ≤ 50 ps | 28.34 | - | - | lock bench, test run | met |",
        "| vco_fmin | vco.fmin_ghz | ≤ 6.24 GHz | 5.762 | 5.5159 | 6.0118 | vco bench, test run | met on the schematic |",
        "| bandwidth | model.bw_mhz | 3.75 to 6.25 MHz | 6.447 | 4.881 | 5.957 | model bench, test run | "
        "**not met** (pending) |",
        "| jitter | noise.jitter_ps | ≤ 1.5 ps | no figure | - | - | noise bench, test run | pending (not measured) |",
        "| jitter_stretch | noise.jitter_ps | ≤ 1.2 ps | no figure | - | - | noise bench, test run | "
        "stretch, not measured: there is no [[bench]] named noise yet |",
        "| div_margin_mismatch | div.margin_pct | ≥ 15 %, 30 samples | - | 19.28 to 23.39 (3 samples) | - | "
        "div bench, test run | met |",
    ]
    lines = [line for line in rows.splitlines() if line.startswith("| ") and not line.startswith("| Row")]
    assert lines == expected
    assert "pending/" not in rows
    reach = block(text, "datasheet_reach")
    assert "| tt | 6.0500 to 6.7200 | 189.06 to 210.00 | model bench, test run |" in reach
    assert "| ss_hot | 5.8100 to 6.4900 | 181.56 to 202.81 | model bench, test run |" in reach
    assert "| ff_cold | 6.2700 to 6.9400 | 195.94 to 216.88 | model bench, test run |" in reach
    assert "old rows" not in text and "old reach" not in text
    assert text.startswith("# test datasheet\n\nRows:\n") and text.endswith("\n\nEnd.\n")


def refused(work, capsys, says, **kw):
    before = (work / "sheet.md").read_text()
    assert run(work, **kw) == 1
    assert says in capsys.readouterr().err
    assert (work / "sheet.md").read_text() == before


def test_missing_report_is_an_error(work, capsys):
    (work / "report" / "report.json").unlink()
    refused(work, capsys, "report.json is missing")


def test_missing_values_is_an_error(work, capsys):
    (work / "report" / "spec" / "values.csv").unlink()
    refused(work, capsys, "values.csv is missing")


def test_unread_report_is_an_error(work, capsys):
    (work / "report" / "report.json").write_text('{"verdict": "OPEN"}\n')
    refused(work, capsys, "not a signoff report")


def test_unparsed_figure_is_an_error(work, capsys):
    path = work / "report" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("5.51589", "5.5x589"))
    refused(work, capsys, "is not a number")


def test_row_the_report_does_not_judge_is_an_error(work, capsys):
    path = work / "report" / "report.json"
    path.write_text(path.read_text().replace('"name": "bandwidth"', '"name": "bandwidth_old"'))
    refused(work, capsys, "does not judge row bandwidth")


def test_row_passed_with_no_figure_is_an_error(work, capsys):
    path = work / "report" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.open() if not line.startswith("vco_fmin,")))
    refused(work, capsys, "row vco_fmin: passed with no figure")


def test_unknown_corner_is_an_error(work, capsys):
    path = work / "report" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("vco_fmin,ss_hot,", "vco_fmin,slow_cold,"))
    refused(work, capsys, "'slow_cold' is not a corner")


def test_missing_reach_is_an_error(work, capsys):
    (work / "report" / "spec" / "model" / "ss_hot" / "command.log").unlink()
    refused(work, capsys, "the model bench did not run at ss_hot")


def test_reach_printed_twice_is_an_error(work, capsys):
    path = work / "report" / "spec" / "model" / "tt" / "command.log"
    path.write_text(path.read_text() + "reach_lo_ghz = 6.1\n")
    refused(work, capsys, "reach_lo_ghz printed 2 times")


def test_missing_markers_is_an_error(work, capsys):
    path = work / "sheet.md"
    path.write_text(path.read_text().replace("<!-- datasheet_reach: end -->", ""))
    refused(work, capsys, "datasheet_reach")


def test_empty_label_is_an_error(work, capsys):
    refused(work, capsys, "--label is empty", label=" ")


def test_datasheet_lists_every_row_of_the_configurations():
    """doc/datasheet.md's row table names each row of signoff/mystrobe.toml and signoff/ilfd.toml once, and has
    both pairs of markers once (what the generator rewrites)."""
    text = (ROOT / "doc" / "datasheet.md").read_text()
    for part in ("datasheet_rows", "datasheet_reach"):
        assert text.count(f"<!-- {part}: begin -->") == 1 and text.count(f"<!-- {part}: end -->") == 1
    rows = block(text, "datasheet_rows")
    names = [line.split("|")[1].strip() for line in rows.splitlines()
             if line.startswith("| ") and not line.startswith("| Row")]
    want = []
    for config in ("signoff/mystrobe.toml", "signoff/ilfd.toml"):
        want += list(datasheet_rows.config_rows(config)[0])
    assert sorted(names) == sorted(want)


def test_second_configuration_named(work):
    """A second configuration's rows follow the first's, each naming its configuration file (signoff/ilfd.toml
    beside signoff/mystrobe.toml); the reach comes from the first configuration's model bench."""
    shutil.copytree(CASE / "core_report", work / "core_report")
    assert run(work, extra=("--report", f"mini_core={work / 'core_report'}",
                            "--config", "mini_core=tests/cases/datasheet/mini_core.toml")) == 0
    rows = block((work / "sheet.md").read_text(), "datasheet_rows")
    lines = [line for line in rows.splitlines() if line.startswith("| ") and not line.startswith("| Row")]
    assert lines[-1] == ("| ilfd_core_range | ilfd_core.range_mhz | ≥ 300 MHz | 828.6 | 473.9 | 1114 | "
                         "ilfd_core bench, test run (mini_core.toml) | met |")
    assert lines[0].startswith("| first_lock |") and "verdict PASS" in rows and "verdict OPEN" in rows


def test_failed_row_not_on_the_pending_list_said_plainly(work):
    """A row that fails and is not on signoff/pending (a SIGNOFF FAIL) reads **not met**, with no 'pending'."""
    path = work / "report" / "report.json"
    path.write_text(path.read_text().replace('"pending": "a test case\'s pending reason"', '"extra": "none"'))
    assert run(work) == 0
    rows = block((work / "sheet.md").read_text(), "datasheet_rows")
    assert ("| bandwidth | model.bw_mhz | 3.75 to 6.25 MHz | 6.447 | 4.881 | 5.957 | model bench, test run | "
            "**not met** |") in rows
