"""Host tests of the C bring-up (fw/mystrobe.c) against a fake register file (tests/cases/fw_fake_regs.c),
compiled with gcc: the refusal of an out-of-band reference, each return code, the REF code, the order of
the writes, and that only the two calls touch hardware."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FW = ROOT / "fw"
CASES = ROOT / "tests" / "cases"
CFLAGS = ["-std=c11", "-O2", "-Wall", "-Wextra", "-Werror", "-pedantic"]
RESET_READS = 3   # the fake's bus reads 0 for this many accesses (fw_fake_regs.c)


@pytest.fixture(scope="module")
def fake(tmp_path_factory):
    if shutil.which("gcc") is None:
        pytest.fail("gcc is not on the PATH")
    exe = tmp_path_factory.mktemp("fw") / "fw_fake"
    subprocess.run(["gcc", *CFLAGS, f"-I{FW}", str(FW / "mystrobe.c"), str(CASES / "fw_fake_regs.c"), "-o",
                    str(exe)], check=True)
    return exe


def run(exe, scenario, khz):
    out = subprocess.run([str(exe), scenario, str(khz)], check=True, capture_output=True, text=True).stdout
    fields = dict(kv.split("=") for kv in out.split())
    return {k: int(v, 16) if k == "flags" else int(v) for k, v in fields.items()}


def codes():
    """The return codes as fw/mystrobe.h numbers them."""
    text = (FW / "mystrobe.h").read_text()
    return {m.group(1): int(m.group(2)) for m in re.finditer(r"MYSTROBE_(\w+) = (\d+),?", text)}


def test_codes_match_the_harness():
    sys.path.insert(0, str(ROOT / "model" / "lib"))
    import cosimharness as harness
    c = codes()
    assert {v: k for k, v in c.items()} == harness.RC
    assert len(set(c.values())) == len(c) == 8


@pytest.mark.parametrize("khz", [0, 100000, 160000, 194999, 205001, 250000, 4294967295])
def test_refuses_reference_outside_195_to_205_mhz(fake, khz):
    r = run(fake, "ok:1", khz)
    assert r["rc"] == codes()["BAD_REF"]
    assert r["reads"] == 0 and r["writes"] == 0, "a refused call touched the bus"


@pytest.mark.parametrize("khz,ref", [(195000, 0), (196249, 0), (196250, 1), (197500, 1), (198749, 1),
                                     (198750, 2), (200000, 2), (201250, 3), (202500, 3), (203749, 3),
                                     (203750, 4), (205000, 4)])
def test_ref_code_is_the_nearest_step(fake, khz, ref):
    r = run(fake, "ok:5", khz)
    assert r["rc"] == codes()["OK"]
    assert r["ref"] == ref


@pytest.mark.parametrize("scenario,name", [("ok:10", "OK"), ("band:5", "BAND_ERR"), ("lockerr:7", "LOCK_ERR"),
                                           ("nofb:3", "NOFB_ERR"), ("reflost:4", "REF_LOST"),
                                           ("lol:2", "LOCK_ERR"), ("never", "TIMEOUT")])
def test_each_return_code(fake, scenario, name):
    r = run(fake, scenario, 200000)
    assert r["rc"] == codes()[name]
    n = int(scenario.split(":")[1]) if ":" in scenario else r["poll_max"]
    assert r["status_reads"] == n, "the bring-up did not return at the first read that showed the event"
    assert r["refused"] == 0, "the bring-up made a write that the logic refuses"


def test_timeout_is_a_count_of_reads(fake):
    r = run(fake, "never", 200000)
    assert r["status_reads"] == r["poll_max"] == 8192


def test_ref_lost_takes_precedence(fake):
    assert run(fake, "all:1", 200000)["rc"] == codes()["REF_LOST"]


def test_stale_flags_are_cleared_before_start(fake):
    r = run(fake, "stale:6", 200000)
    assert r["rc"] == codes()["OK"] and r["flags"] == 0


def test_waits_for_the_logic_out_of_reset(fake):
    r = run(fake, "ok:3", 200000)
    assert r["first_write_after"] == RESET_READS + 1, "wrote before ID read right"
    assert r["refused"] == 0


def test_no_answering_logic_is_a_timeout_with_no_write(fake):
    r = run(fake, "noid", 200000)
    assert r["rc"] == codes()["TIMEOUT"] and r["writes"] == 0


def test_status_and_clear(fake):
    r = run(fake, "status:3", 200000)
    assert r["rc"] == codes()["OK"]
    assert r["st1"] == codes()["OK"] and r["st2"] == codes()["REF_LOST"]
    assert r["flags"] == 0 and r["refused"] == 0


def test_only_the_two_calls_touch_hardware(tmp_path):
    obj = tmp_path / "mystrobe.o"
    subprocess.run(["gcc", *CFLAGS, f"-I{FW}", "-c", str(FW / "mystrobe.c"), "-o", str(obj)], check=True)
    nm = subprocess.run(["nm", "-u", str(obj)], check=True, capture_output=True, text=True).stdout.split()
    undefined = sorted(s for s in nm if s not in ("U",))
    assert undefined == ["mystrobe_rd", "mystrobe_wr"]


def test_planted_fault_is_caught(tmp_path):
    """tests/cases/fw_fault_band_err_ignored.patch (a deliberate test bug) applied to a copy of fw/: the
    BAND_ERR case of test_each_return_code then fails (the copy returns TIMEOUT)."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on the PATH")
    shutil.copytree(FW, tmp_path / "fw")
    subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(CASES / "fw_fault_band_err_ignored.patch")],
                   check=True, capture_output=True)
    exe = tmp_path / "fw_fake"
    subprocess.run(["gcc", *CFLAGS, f"-I{tmp_path / 'fw'}", str(tmp_path / "fw" / "mystrobe.c"),
                    str(CASES / "fw_fake_regs.c"), "-o", str(exe)], check=True)
    r = run(exe, "band:5", 200000)
    assert r["rc"] != codes()["BAND_ERR"], "the planted fault went unseen"
    assert r["rc"] == codes()["TIMEOUT"]
