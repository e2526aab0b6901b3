"""The loop's settled offset (benches/offset.py), the figure that the pump, lock and loop benches print signed:
t_fb - t_ref against the nearest fb edge, + = fb late, the mean over the last reference edges."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import offset  # noqa: E402

CASES = json.loads((ROOT / "tests" / "cases" / "offset" / "cases.json").read_text())["cases"]


@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_settled_offset(case):
    ref = [t * 1e-9 for t in case["ref"]]
    fb = [t * 1e-9 for t in case["fb"]]
    if case["expected_ps"] is None:
        with pytest.raises(offset.NoLock):
            offset.settled_offset(ref, fb, 5e-9, case["last"])
    else:
        got = offset.settled_offset(ref, fb, 5e-9, case["last"]) * 1e12
        assert got == pytest.approx(case["expected_ps"], abs=1e-6)


def test_offsets_marks_a_missing_edge():
    assert offset.offsets([5e-9, 10e-9], [5.01e-9], 5e-9)[1] is None
