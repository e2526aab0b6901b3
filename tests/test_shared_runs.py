"""The project's own tests of the model bench's shared runs (model/lib/measure.py, run_ngspice): a deck that a
second bench of one signoff run writes on the same inputs is not run again, and anything that differs runs."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model" / "lib"))
import measure  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def rc_deck(folder, r="1k"):
    return f"""* rc step
.include "{folder}/header.spice"
V1 a 0 PWL(0 0 1n 1)
R1 a b {r}
C1 b 0 cload
.options method=trap klu
.control
tran 10p 5n 0 10p
wrdata {folder}/rc.dat v(b)
meas tran vb_end find v(b) at=2n
.endc
.end
"""


def bench_folder(root, bench, header_title, cap="1p"):
    folder = root / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {header_title}\n.param cload={cap}\n")
    return folder


def test_the_second_bench_takes_the_first_ones_run(tmp_path):
    first = bench_folder(tmp_path, "loop", "the header of bench loop")
    second = bench_folder(tmp_path, "model", "the header of bench model")
    out1, _ = measure.run_ngspice(rc_deck(first), "rc", first)
    out2, _ = measure.run_ngspice(rc_deck(second), "rc", second)
    assert "not run again" in (second / "rc.log").read_text()
    assert "not run again" not in (first / "rc.log").read_text()
    assert measure.echoes(out1)["vb_end"] == measure.echoes(out2)["vb_end"]
    assert np.array_equal(np.loadtxt(first / "rc.dat"), np.loadtxt(second / "rc.dat"))
    assert str(first) not in out2


def test_a_changed_input_runs_again(tmp_path):
    first = bench_folder(tmp_path, "loop", "header", cap="1p")
    second = bench_folder(tmp_path, "model", "header", cap="2p")
    out1, _ = measure.run_ngspice(rc_deck(first), "rc", first)
    out2, _ = measure.run_ngspice(rc_deck(second), "rc", second)
    assert "not run again" not in (second / "rc.log").read_text()
    assert measure.echoes(out1)["vb_end"] != measure.echoes(out2)["vb_end"]
    third = bench_folder(tmp_path, "model_loop", "header", cap="1p")
    measure.run_ngspice(rc_deck(third, r="2k"), "rc", third)
    assert "not run again" not in (third / "rc.log").read_text()


def test_a_failed_run_is_not_kept(tmp_path):
    first = bench_folder(tmp_path, "loop", "header")
    second = bench_folder(tmp_path, "model", "header")
    bad = rc_deck(first).replace("R1 a b", "R1 a b nosuchmodel")
    with pytest.raises(measure.SimFailed):
        measure.run_ngspice(bad, "rc", first)
    with pytest.raises(measure.SimFailed):
        measure.run_ngspice(bad.replace(str(first), str(second)), "rc", second)
    assert "not run again" not in (second / "rc.log").read_text()


def test_outside_a_signoff_run_every_deck_runs(tmp_path):
    folder = tmp_path / "scratch"
    folder.mkdir()
    (folder / "header.spice").write_text(".param cload=1p\n")
    measure.run_ngspice(rc_deck(folder), "rc", folder)
    measure.run_ngspice(rc_deck(folder), "rc", folder)
    assert "not run again" not in (folder / "rc.log").read_text()
    assert not (tmp_path / measure.SHARED_DIR).exists()
