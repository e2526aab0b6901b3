#!/usr/bin/env python3
"""Bench flow: the logic (rtl/) from RTL to GDS with ORFS on the kit's platform ihp-sg13g2
(flow/config.mk, flow/mystrobe_logic.sdc), then the kit's DRC and LVS on the final GDS.

Steps, each in its own folder under the run's work folder ($SIGNOFF_DIR, else build/flow/):
  orfs/   `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=orfs NUM_CORES=1 grt`, then the same with
          NUM_CORES=--route-threads and `finish` (detailed routing, about 20 of ORFS's 25 minutes here, and
          what follows it; every step before it on one thread, where OpenROAD's placement can give other results
          on more): synthesis of
          the same rtl/*.sv files the logic bench builds (Yosys with its slang front end), floorplan,
          placement, clock tree, timing repair at the slow and fast corners, routing, filler cells, metal
          fill (flow/fill.json), RCX extraction (6_final.spef), 6_final.gds.
  sta.log `openroad flow/final_sta.tcl` on 6_final.odb with 6_final.spef and the committed SDC read again
          with the tree built: worst setup slack at the slow corner (1.08 V, 125 C), worst hold slack at
          the fast corner (1.32 V, -40 C), cell count, cell and die area, power at slow; it writes the
          block's CDL. (The dummy fill is floating and not in the extraction.)
  fill/   flow/kit_fill.py: the kit's own fill scripts (Activ and GatPoly, Metal1..5, TopMetal1..2) on
          6_final.gds; the result, mystrobe_logic.gds, is the flow's final GDS, the one DRC and LVS read.
  drc/    the kit's run_drc.py (libs.tech/klayout/tech/drc) in deep mode (--mp=--drc-jobs) with its main deck as shipped
          (FEOL, BEOL, density, off-grid, angle, recommended rules), its extra rules (sg13g2_maximal) and
          its antenna rules: the whole deck that bears on a routed digital block; its other switches
          (--precheck_drc, --no_*) only leave rules out. Errors are the items of its merged report
          (*_full.lyrdb); its exit code (1 for violations) must agree.
  lvs/    the kit's run_lvs.py (libs.tech/klayout/tech/lvs) in deep mode: the final GDS against the CDL of
          the flow's own netlist (OpenROAD's write_cdl with the kit's standard-cell CDL). ORFS's own `make
          lvs` fails as installed. Errors are the unmatched nets, devices, pins and subcircuits of the
          .lvsdb cross-reference, read with the klayout module; they must agree with the log's verdict.

Prints `name = number`:
    setup_slack_ns   worst setup slack at slow (ns)          drc_errors   the kit's DRC items
    hold_slack_ns    worst hold slack at fast (ns)           lvs_errors   the kit's LVS mismatches
    cells, cell_area_um2, die_area_um2, power_mw, drv_violations, lvs_matched_cells, each step's wall time (*_s)
Exits non-zero when a step fails or a report is missing, empty or can't be read: never a zero by default.

  --threads N   ORFS's and OpenROAD's threads before detailed routing, and final timing's (default 1)
  --route-threads N  detailed routing's and the steps after it (default 4: the flow is the last of CI's long
                runs, on a machine whose other cores are then free)
  --drc-jobs N  the kit's DRC decks run side by side (default 1: with more the kit's script splits its main deck
                into tables and its log has no main checks, which drc_result requires)
  --keep        reuse a finished ORFS run in the work folder (development only)
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "mystrobe_logic"
PLATFORM = "ihp-sg13g2"
ORFS_TIMEOUT_S = 3600
CHECK_TIMEOUT_S = 1800


class BenchError(Exception):
    """A step or a report that the bench cannot trust."""


def fail(msg):
    print(f"flow bench error: {msg}", file=sys.stderr)
    sys.exit(2)


def run(cmd, log, cwd=None, env=None, timeout=CHECK_TIMEOUT_S):
    """Run cmd with its output in log; raise BenchError on a non-zero exit or a time-out."""
    with open(log, "w") as out:
        try:
            r = subprocess.run(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{cmd[0]} did not end within {timeout} s ({log})")
        except FileNotFoundError:
            raise BenchError(f"{cmd[0]} is not installed")
    if r.returncode != 0:
        tail = Path(log).read_text(errors="replace")[-3000:]
        print(tail, file=sys.stderr)
        raise BenchError(f"{' '.join(str(c) for c in cmd[:3])} ... exited {r.returncode} ({log})")


# ------------------------------------------------------------------ report parsers
STA_FIGURES = ("setup_slack_ns", "hold_slack_ns", "cells", "cell_area_um2", "die_area_um2", "power_mw", "drv_violations")


def parse_sta(text):
    """Figures from flow/final_sta.tcl's log: one `FIGURE name value` line each, then `FIGURES DONE`."""
    if "FIGURES DONE" not in text:
        raise BenchError("the STA log has no end line (FIGURES DONE)")
    figs = {}
    for line in text.splitlines():
        if not line.startswith("FIGURE "):
            continue
        m = re.fullmatch(r"FIGURE (\w+) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", line.strip())
        if not m:
            raise BenchError(f"unreadable STA figure line: {line!r}")
        if m.group(1) in figs:
            raise BenchError(f"STA figure {m.group(1)} given twice")
        figs[m.group(1)] = float(m.group(2))
    missing = [k for k in STA_FIGURES if k not in figs]
    if missing:
        raise BenchError(f"STA figures missing: {', '.join(missing)}")
    # OpenSTA gives an unconstrained design an 'infinite' slack (1e30): that is no figure
    for k in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figs[k]) > 1e3:
            raise BenchError(f"{k} = {figs[k]}: nothing was timed")
    if figs["cells"] < 1:
        raise BenchError("the final block has no cells")
    return figs


def parse_lyrdb(path):
    """The kit's DRC report (KLayout marker database): {category: count} of its items.
    Raises BenchError for a missing, empty or unreadable file, or one with no categories."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"DRC report {path} is missing or empty")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise BenchError(f"DRC report {path} can't be read: {e}")
    if root.tag != "report-database":
        raise BenchError(f"DRC report {path} is not a marker database (root {root.tag!r})")
    cats = root.find("categories")
    items = root.find("items")
    if cats is None or items is None:
        raise BenchError(f"DRC report {path} has no categories or items section")
    if len(cats.findall(".//category")) == 0:
        raise BenchError(f"DRC report {path} lists no rule: the deck did not run")
    counts = {}
    for item in items.findall("item"):
        cat = item.findtext("category")
        if cat is None:
            raise BenchError(f"DRC report {path}: an item with no category")
        cat = cat.strip().strip("'")
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def lvs_verdict(log_text):
    """The kit's LVS log verdict: True (match), False (no match); BenchError when it says neither."""
    match = "Congratulations! Netlists match." in log_text
    nomatch = "ERROR : Netlists don't match" in log_text
    if match == nomatch:
        raise BenchError("the LVS log gives no verdict (or both)")
    return match


def parse_lvsdb(path):
    """Mismatches in the cross-reference of the kit's LVS database, and the matched subcircuits of the
    top circuit. Returns (errors, matched_cells, details)."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"LVS database {path} is missing or empty")
    try:
        import klayout.db as kdb
    except ImportError:
        raise BenchError("the klayout Python module is not installed")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except Exception as e:  # klayout raises RuntimeError for a garbled file
        raise BenchError(f"LVS database {path} can't be read: {e}")
    xref = lvs.xref()
    if xref is None:
        raise BenchError(f"LVS database {path} has no cross-reference")
    ok = {kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning}
    errors, matched, details, circuits = 0, 0, [], 0
    for cpair in xref.each_circuit_pair():
        circuits += 1
        name = (cpair.first() or cpair.second()).name
        if cpair.status() not in ok:
            errors += 1
            details.append(f"circuit {name}: {cpair.status()}")
        for kind, each in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                           ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
            for pair in each(cpair):
                if pair.status() not in ok:
                    errors += 1
                    if len(details) < 20:
                        a, b = pair.first(), pair.second()
                        details.append(f"{name}: {kind} {a.expanded_name() if a else '-'} / "
                                       f"{b.expanded_name() if b else '-'}: {pair.status()}")
                elif kind == "subcircuit" and name.upper() == DESIGN.upper():
                    matched += 1
    if circuits == 0:
        raise BenchError(f"LVS database {path} compares no circuit")
    return errors, matched, details


# ------------------------------------------------------------------ steps
def orfs(work, threads, route_threads, keep):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise BenchError("FLOW_HOME is not set to ORFS's flow folder")
    home = work / "orfs"
    results = home / "results" / PLATFORM / DESIGN / "base"
    if not (keep and (results / "6_final.gds").is_file()):
        if home.exists():
            shutil.rmtree(home)
        home.mkdir(parents=True)
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={home}",
             f"NUM_CORES={threads}", "grt"], work / "orfs.log", timeout=ORFS_TIMEOUT_S)
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={home}",
             f"NUM_CORES={route_threads}", "finish"], work / "orfs_route.log", timeout=ORFS_TIMEOUT_S)
    for f in ("6_final.odb", "6_final.gds", "6_final.spef", "6_final.v"):
        p = results / f
        if not p.is_file() or p.stat().st_size == 0:
            raise BenchError(f"the flow left no {f} ({results})")
    return results


def sta(work, results, threads):
    kit_cells()
    env = dict(os.environ, RESULTS=str(results), MYSTROBE_SDC=str(FLOW / "mystrobe_logic.sdc"),
               CDL_OUT=str(work / f"{DESIGN}.cdl"))
    log = work / "sta.log"
    run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(threads), str(FLOW / "final_sta.tcl")],
        log, env=env)
    figs = parse_sta(log.read_text(errors="replace"))
    block = work / f"{DESIGN}.cdl"
    text = block.read_text(errors="replace") if block.is_file() else ""
    if not re.search(rf"^\.SUBCKT\s+{DESIGN}\b", text, re.I | re.M):
        raise BenchError(f"no CDL netlist of {DESIGN} ({block})")
    # the block's netlist with the kit's standard cells (the GDS's cells are the kit's)
    cdl = work / f"{DESIGN}_lvs.cdl"
    cdl.write_text(text + "\n" + (kit_cells() / "cdl" / "sg13g2_stdcell.cdl").read_text())
    return figs, cdl


def kit_cells():
    cells = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
    if not os.environ.get("PDK_ROOT") or not (cells / "cdl" / "sg13g2_stdcell.cdl").is_file():
        raise BenchError("the kit's standard cells are not under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell")
    return cells


def kit_tech():
    pdk = os.environ.get("PDK_ROOT")
    tech = Path(pdk or "", "ihp-sg13g2", "libs.tech", "klayout", "tech")
    if not pdk or not (tech / "drc" / "run_drc.py").is_file() or not (tech / "lvs" / "run_lvs.py").is_file():
        raise BenchError("the kit's run_drc.py / run_lvs.py are not under $PDK_ROOT/ihp-sg13g2")
    return tech


DRC_TABLES = ("Antenna", "Density", "Sg13g2_maximal")


def drc_result(rundir, log_text, exit_code):
    """The kit's DRC outcome: {rule: items} from its merged report (*_full.lyrdb). The run must have ended
    (its 'Total DRC Run time' line), run the main deck and each table of DRC_TABLES, and its exit code (0
    clean, 1 violations) must agree with the count."""
    if "Total DRC Run time" not in log_text:
        raise BenchError("the kit's DRC did not end (no 'Total DRC Run time' line)")
    if "main checks" not in log_text:
        raise BenchError("the kit's DRC did not run its main deck")
    for t in DRC_TABLES:
        if f"Completed running {t} checks" not in log_text:
            raise BenchError(f"the kit's DRC did not complete its {t} checks")
    dbs = sorted(Path(rundir).glob("*_full.lyrdb"))
    if len(dbs) != 1:
        raise BenchError(f"the kit's DRC left {len(dbs)} merged reports (*_full.lyrdb) in {rundir}")
    counts = parse_lyrdb(dbs[0])
    if exit_code not in (0, 1) or (exit_code == 1) != (sum(counts.values()) > 0):
        raise BenchError(f"the kit's DRC exited {exit_code} with {sum(counts.values())} items in its report")
    return counts, dbs[0].name


def drc(work, gds, threads, jobs):
    tech = kit_tech()
    rundir = work / "drc"
    if rundir.exists():
        shutil.rmtree(rundir)
    log = work / "drc.log"
    # exit 1 means violations: the report and the log decide
    with open(log, "w") as out:
        try:
            r = subprocess.run([sys.executable, str(tech / "drc" / "run_drc.py"), f"--path={gds}",
                                f"--topcell={DESIGN}", f"--run_dir={rundir}", "--run_mode=deep", f"--mp={jobs}",
                                f"--density_thr={threads}", "--antenna"],
                               stdout=out, stderr=subprocess.STDOUT, timeout=CHECK_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"the kit's DRC did not end within {CHECK_TIMEOUT_S} s")
    return drc_result(rundir, log.read_text(errors="replace"), r.returncode)


def fill(work, results):
    """The flow's final GDS: ORFS's (its metal fill in the core) with the kit's fill merged."""
    gds = work / f"{DESIGN}.gds"
    run([sys.executable, str(FLOW / "kit_fill.py"), str(results / "6_final.gds"), str(gds), str(work / "fill")],
        work / "fill.log")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise BenchError(f"the fill step left no {gds}")
    return gds


def lvs_result(rundir, stem):
    """The kit's LVS outcome in rundir for layout STEM: (errors, matched cells, details). The database's
    count must agree with the verdict of the layout's log (STEM.log); either missing or unread fails."""
    rundir = Path(rundir)
    log = rundir / f"{stem}.log"
    if not log.is_file():
        raise BenchError(f"the kit's LVS wrote no log {log}")
    match = lvs_verdict(log.read_text(errors="replace"))
    errors, matched, details = parse_lvsdb(rundir / f"{stem}.lvsdb")
    if match != (errors == 0):
        raise BenchError(f"the LVS log says {'match' if match else 'no match'} and the database counts "
                         f"{errors} mismatches")
    return errors, matched, details


def lvs(work, gds, cdl):
    tech = kit_tech()
    rundir = work / "lvs"
    if rundir.exists():
        shutil.rmtree(rundir)
    # the kit's script exits 0 on a mismatch too: its database and its log decide
    run([sys.executable, str(tech / "lvs" / "run_lvs.py"), f"--layout={gds}", f"--netlist={cdl}",
         f"--topcell={DESIGN}", f"--run_dir={rundir}", "--run_mode=deep"], work / "lvs.log")
    return lvs_result(rundir, Path(gds).name.split(".")[0])


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--threads", type=int, default=1)
    ap.add_argument("--route-threads", type=int, default=4)
    ap.add_argument("--drc-jobs", type=int, default=1)
    ap.add_argument("--keep", action="store_true")
    args = ap.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work.mkdir(parents=True, exist_ok=True)
    try:
        t0 = time.time()
        results = orfs(work, args.threads, args.route_threads, args.keep)
        t1 = time.time()
        figs, cdl = sta(work, results, args.threads)
        t2 = time.time()
        gds = fill(work, results)
        t2f = time.time()
        drc_counts, drc_db = drc(work, gds, args.threads, args.drc_jobs)
        t3 = time.time()
        lvs_errors, lvs_matched, lvs_details = lvs(work, gds, cdl)
        t4 = time.time()
    except BenchError as e:
        fail(str(e))

    print(f"DRC report: {drc_db}")
    for cat, n in sorted(drc_counts.items()):
        print(f"  DRC {cat}: {n}")
    for d in lvs_details:
        print(f"  LVS {d}")
    print(f"orfs_s = {t1 - t0:.0f}")
    print(f"sta_s = {t2 - t1:.0f}")
    print(f"fill_s = {t2f - t2:.0f}")
    print(f"drc_s = {t3 - t2f:.0f}")
    print(f"lvs_s = {t4 - t3:.0f}")
    print(f"cells = {figs['cells']:.0f}")
    print(f"cell_area_um2 = {figs['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {figs['die_area_um2']:.1f}")
    print(f"power_mw = {figs['power_mw']:.3f}")
    print(f"drv_violations = {figs['drv_violations']:.0f}")
    print(f"lvs_matched_cells = {lvs_matched}")
    print(f"setup_slack_ns = {figs['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figs['hold_slack_ns']:.4f}")
    print(f"drc_errors = {sum(drc_counts.values())}")
    print(f"lvs_errors = {lvs_errors}")


if __name__ == "__main__":
    main()
