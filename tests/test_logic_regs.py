"""The logic's register map as C defines (fw/mystrobe_regs.h) against the RTL (rtl/mystrobe_logic.sv), and
the logic's planted fault against the RTL it patches."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
HDR = ROOT / "fw" / "mystrobe_regs.h"
RTL = ROOT / "rtl" / "mystrobe_logic.sv"
FAULTS = sorted((ROOT / "tests" / "faults").glob("logic_*.patch"))


def c_defines():
    out = {}
    for m in re.finditer(r"^#define\s+(MYSTROBE_\w+)\s+(0x[0-9A-Fa-f]+|\d+)u?\b", HDR.read_text(), re.M):
        out[m.group(1)] = int(m.group(2), 0)
    return out


def rtl_params():
    out = {}
    for m in re.finditer(r"\b(\w+)\s*=\s*(\d+)'h([0-9A-Fa-f]+)", RTL.read_text()):
        out[m.group(1)] = int(m.group(3), 16)
    return out


def test_header_compiles():
    if shutil.which("gcc") is None:
        pytest.fail("gcc is not on the PATH")
    r = subprocess.run(["gcc", "-fsyntax-only", "-Wall", "-Werror", "-x", "c", str(HDR)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


def test_addresses_match_rtl():
    c, v = c_defines(), rtl_params()
    pairs = {"MYSTROBE_ID": "A_ID", "MYSTROBE_CTRL": "A_CTRL", "MYSTROBE_STATUS": "A_STATUS", "MYSTROBE_REF": "A_REF",
             "MYSTROBE_BAND": "A_BAND", "MYSTROBE_TRIM": "A_TRIM", "MYSTROBE_SEARCH": "A_SEARCH",
             "MYSTROBE_LOCKCFG": "A_LOCKCFG", "MYSTROBE_MEAS": "A_MEAS", "MYSTROBE_PHASE": "A_PHASE"}
    for cname, vname in pairs.items():
        assert c[cname] == v[vname], (cname, vname)
    assert c["MYSTROBE_ID_VALUE"] == v["ID_VALUE"]
    assert c["MYSTROBE_MISSING_READ"] == v["MISSING_READ"]


def test_table_addresses_match_rtl():
    text = RTL.read_text()
    # TRIMTAB at 0x10..0x14 (pattern 01_0??? with addr[2:0] <= 4), TABLE at 0x20..0x2F (pattern 10_????)
    assert "6'b01_0???" in text and "6'b10_????" in text
    hdr = HDR.read_text()
    assert "#define MYSTROBE_TRIMTAB(r)  (0x10u + (r))" in hdr
    assert "#define MYSTROBE_TABLE(b)    (0x20u + (b))" in hdr


def test_logic_faults_exist():
    assert [f.name for f in FAULTS] == ["logic_single_edge_gray.patch", "logic_watchdog_on_ref.patch"]


@pytest.mark.parametrize("fault", FAULTS, ids=lambda f: f.stem)
def test_fault_applies_to_rtl(tmp_path, fault):
    """Each planted fault says what it is and applies to a copy of rtl/ (the logic bench must then fail:
    signoff's [[fault]] runs that)."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on the PATH")
    assert "deliberate test bug" in fault.read_text().splitlines()[0].lower()
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    r = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(fault)], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
