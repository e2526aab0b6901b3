#!/usr/bin/env python3
"""Bench logic: mystrobe_logic (rtl/) in its behavioural environment (benches/logic/tb_logic.sv, cases in
benches/logic/cases.svh), built and run with Verilator.

Prints each case's line (CASE name PASS|FAIL detail), the failed cases by name, then
    failures = N      cases that failed
    cases = N         cases run
Exits non-zero when the bench cannot be built or run, or when its output cannot be read (a simulator
crash, a missing end line, a count that does not match): a failed case is counted, not a crash.

Run by signoff as a command bench with no corner (`signoff sim CONFIG logic --corner tt`): it works in
$SIGNOFF_DIR when set, else in build/logic/. By hand: `python3 benches/logic/run.py`.
  --sim icarus  build and run the same bench with Icarus (iverilog -g2012, vvp) instead of Verilator.
                Icarus 13 refuses array parameters, so the runner first writes the two tables of
                rtl/mystrobe_table.svh as functions into its work folder (-DMYSTROBE_TABLE_FUNCS).
  --jobs N      Verilator build jobs (default 2).
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "benches" / "logic"


def fail(msg):
    print(f"logic bench error: {msg}", file=sys.stderr)
    sys.exit(2)


def table_funcs(svh_text):
    """The two tables of rtl/mystrobe_table.svh as functions table_reset and trim_reset (for Icarus)."""
    text = re.sub(r"//[^\n]*", "", svh_text)

    def grab(name):
        m = re.search(name + r"\s*\[(\d+)\]\s*=\s*'\{(.*?)\}\s*;", text, re.S)
        if not m:
            fail(f"{name} not found in rtl/mystrobe_table.svh")
        vals = [v.strip() for v in m.group(2).split(",")]
        if len(vals) != int(m.group(1)):
            fail(f"{name}: {len(vals)} values for [{m.group(1)}]")
        return vals

    table, trim = grab("MYSTROBE_TABLE"), grab("MYSTROBE_TRIM")
    out = ["// written by benches/logic/run.py from rtl/mystrobe_table.svh (Icarus route)",
           "function automatic logic [15:0] table_reset(input logic [3:0] b);", "  case (b)"]
    out += [f"    4'd{i}: return {v};" for i, v in enumerate(table)]
    out += ["    default: return 16'h0000;", "  endcase", "endfunction",
            "function automatic logic [3:0] trim_reset(input logic [2:0] r);", "  case (r)"]
    out += [f"    3'd{i}: return {v};" for i, v in enumerate(trim)]
    out += ["    default: return 4'd0;", "  endcase", "endfunction"]
    return "\n".join(out) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--sim", choices=["verilator", "icarus"], default="verilator")
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    work.mkdir(parents=True, exist_ok=True)
    rtl = sorted(str(p) for p in RTL.glob("*.sv"))
    started = time.time()

    if args.sim == "icarus":
        inc = work / "icarus"
        inc.mkdir(exist_ok=True)
        (inc / "mystrobe_table_funcs.svh").write_text(table_funcs((RTL / "mystrobe_table.svh").read_text()))
        build = ["iverilog", "-g2012", "-DMYSTROBE_TABLE_FUNCS", f"-I{inc}", f"-I{RTL}", f"-I{BENCH}",
                 "-s", "tb_logic", "-o", str(inc / "tb_logic.vvp")] + rtl + [str(BENCH / "tb_logic.sv")]
        sim = ["vvp", "-n", str(inc / "tb_logic.vvp")]
    else:
        obj = work / "obj"
        build = ["verilator", "--binary", "--timing", "-j", str(args.jobs), "--timescale", "1ps/1fs",
                 "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY", f"-I{RTL}", f"-I{BENCH}",
                 "--top-module", "tb_logic", "-Mdir", str(obj), "-o", "tb_logic"] + rtl + [str(BENCH / "tb_logic.sv")]
        sim = [str(obj / "tb_logic")]
    r = subprocess.run(build, capture_output=True, text=True)
    (work / "build.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        print((r.stdout + r.stderr)[-4000:], file=sys.stderr)
        fail(f"{args.sim} could not build the bench (build.log)")
    built = time.time()

    try:
        r = subprocess.run(sim, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        fail("the simulation did not end within 1800 s")
    (work / "sim.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or re.search(r"^(ERROR|%Error|FATAL)", r.stdout + r.stderr, re.M):
        print((r.stdout + r.stderr)[-4000:], file=sys.stderr)
        fail(f"the simulation failed (exit {r.returncode}; sim.log)")

    cases = []
    done = None
    for line in r.stdout.splitlines():
        if line.startswith("CASE "):
            m = re.match(r"CASE (\S+) (PASS|FAIL)\b ?(.*)$", line)
            if not m:
                fail(f"unreadable case line: {line!r}")
            cases.append((m.group(1), m.group(2) == "PASS", m.group(3)))
            print(line)
        elif line.startswith("  phase mismatch"):
            print(line)
        elif line.startswith("BENCH DONE"):
            m = re.match(r"BENCH DONE (\d+) cases, (\d+) failures", line)
            if not m:
                fail(f"unreadable end line: {line!r}")
            done = (int(m.group(1)), int(m.group(2)))
    if done is None:
        fail("the simulation ended without its end line (sim.log)")
    failed = [name for name, ok, _ in cases if not ok]
    if done != (len(cases), len(failed)):
        fail(f"end line says {done}, the case lines give {(len(cases), len(failed))}")
    if len({name for name, _, _ in cases}) != len(cases):
        fail("two cases share a name")
    if not cases:
        fail("no case ran")

    for name in failed:
        print(f"failed: {name}")
    print(f"build_s = {built - started:.1f}")
    print(f"sim_s = {time.time() - built:.1f}")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(cases)}")


if __name__ == "__main__":
    main()
