#!/usr/bin/env python3
"""Bench lock: the whole transistor loop at one corner, 40 reference cycles from near lock.

1. Band search: short runs of the RF chain alone (benches/loopdeck.py's VCO deck: the bias cell, VCO, coil, buffer
   and the ILFD as the buffer's load, vint and vprop from ideal sources) find the band whose frequency at vmid is
   nearest 6.4 GHz (both bands that bracket it are run, design review R6), then a first guess of the vint that gives
   6.4 GHz on it by the secant on two points. Each band runs with its ILFD code from the joint table (model/table.csv,
   design review R20), the one table that the logic's reset values and the model read too.
2. The settled start (design review R31). The tanks' common modes move once they oscillate (the VCO's falls and the
   ILFD's rises by 100 to 200 mV from the operating point), the coupling capacitors carry that step onto the
   varactor and injection gates, and the gates' bias resistors and ladders take 20 to 30 ns to bring them back. So
   a settle run of the VCO deck on the chosen band at the guess runs SETTLE_NS = 150 ns from the cells' operating
   point, and each slow node's voltage is its mean over whole ILFD periods of its last 4 ns. The slow nodes
   (HANDOVER_CELLS, HANDOVER_NETS): the internal nodes of the VCO, its buffer and the ILFD (not the banks' bottom
   plates and their bias, which follow each run's code, nor an extraction's floating wiring nets), the three mirror
   gates, the VCO's centre tap (the coil holds tp and tn to it at DC) and the ILFD's op and on (ILFD_KICK either
   side of their mean). From the settled start the tank gets a strong kick (KICK_SETTLED) that leaves it near its
   full swing in its first cycle, so its common mode holds. The bias cell and the pumps (nothing in them swings)
   and the converters (self-biased, settled within a nanosecond) start from their operating point.
   The vint refinement (the secant, to 1 MHz) runs SETTLED_NS = 25 ns from that state, each read over 32 cycles
   ending 1 ns before its end; the last, at the vint the loop is preset to, writes its own state, and the loop's
   probe and run start from it (.ic). The refinement runs the VCO deck and not the whole loop with the PFD and the
   divider held: the deck is a third of the loop's devices and several times faster a simulated ns, and what the
   loop adds (PFD, pumps, the divider's logic, the converters) holds no slow node.
3. The whole loop (blocks/mystrobe_top.sp) runs from that state: vint preset to the refinement's value, vprop at
   vcm, the PFD and the divider held in reset for WARMUP_CYCLES = 3 reference cycles (15 ns, the start's transient
   and the probe's 3 ns window of the ILFD's swing before the closing edge); both are released on one reference
   edge (design review R8), then 40 reference cycles at trap, 50 steps a VCO cycle. The four enables (R18) are on
   from the start; the proportional pump's code is the table's, TRIM[200 MHz] + the band's ip_adj.
   The loop closes at its worst ILFD phase at release (design review R23): the one that gives the latest first fb
   edge. The divider's release synchroniser (tspc_div16's flop S, which samples rstb on the clock) counts a rising
   clock edge only when it comes more than o_miss after the release; an edge just inside that window is lost and
   the first counted edge comes almost a whole ILFD period later, so fb's first edge is the latest when a clock
   edge falls just inside the window. The bench finds it in three steps:
     a. o_miss at the corner: the converter and divider alone (c2c, tspc_div16), driven by a sine at the ILFD's
        swing and common mode as the probe (b) saw them, released at a bisected offset before a clock edge; o_miss
        is the largest offset at which the divider ignores that edge (to 2 ps), seen as its first fb edge coming one
        clock period later than after a release 200 ps before the edge (fb follows the 16th counted edge through
        S and the retiming flop R, so the edge lost is the only thing that moves fb by a whole period);
     b. a probe: the loop deck itself up to 0.7 ns after the closing edge, which gives the divider's clock edges
        there (the RF chain runs free while the PFD and the divider are held, so they do not depend on the
        reference's timing);
     c. the reference, and with it the release, shifted by phi (0 .. one ILFD period) so that a clock edge comes
        o_miss - 15 ps after the release: 15 ps inside the window, so the edge is lost in the run too (the probe
        and the run differ by the reference's breakpoints, well under a picosecond of phase); the first counted
        edge then follows about one ILFD period minus 15 ps after release.
   --shift-ps sets phi by hand instead (development runs only).
4. It prints, over the last 8 reference cycles:
     phase_err_ps    mean magnitude of the reference-to-feedback rising-edge offset
     settled_offset_ps  the signed mean of the same offsets, t_fb - t_ref at the PFD's pins (+ = fb late):
                     the loop's settled offset (benches/offset.py, the pump bench's static_phase_signed_ps)
     period_err_ppm  magnitude of (mean feedback period - 5 ns) / 5 ns
     power_mw        mean supply power of the loop (vdd times the mean supply current)
   and band, vint_v, ilfd_code, ip_code, devices, settled_nodes (the values handed over), vint_walk_mv (vint at
   cycle 40 less vint at cycle 1, lock_cycles.csv's), wall_s; and the closing: close_err_ps (the first fb edge
   against its reference edge, + = fb late), shift_ps (phi), miss_window_ps (o_miss), edge_after_release_ps
   (the lost clock edge's time after release, from the probe). It writes lock_cycles.csv (one row a reference
   cycle) in its run folder for the plot, and exits non-zero when any simulation fails.

Run by signoff (`signoff sim signoff/mystrobe.toml lock --corner tt`), which sets SIGNOFF_HEADER (models,
temperature, vdd and the corner's parameters), SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR and
SIGNOFF_VDD. For development, LOCK_BHV (or --bhv) names cells to replace by their behavioural stand-ins in
model/standins.sp, and LOCK_CYCLES (or --cycles) shortens the run; neither is set in sign-off.
"""

import argparse
import csv
import math
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import SimFailed, measured, run_ngspice  # noqa: E402
from offset import NoLock, settled_offset  # noqa: E402  (the loop's settled offset, one definition)
from loopdeck import (FTARGET, LAST, RELEASE_AFTER, TABLE, TCLK, TREF, WARMUP_CYCLES, BadTable,  # noqa: E402
                      crossings, divider_deck, find_band_and_vint, ilfd_code, ip_code, loop_deck, read_cols,
                      read_table, read_wrdata, settle_and_refine)

CELLS = ["bias", "pfd", "cp_int", "cp_prop", "vco", "coil_vco", "vco_buf", "ilfd", "coil_ilfd", "c2c", "outdrv",
         "tspc_div16"]
INSIDE = 15e-12                      # the lost edge's place inside the release synchroniser's window


def miss_window(args, folder, bhv, amp, cm, log):
    """o_miss: the largest time from the release to a rising clock edge (ck - ckb through 0) at which the
    divider still ignores that edge, by bisection to 2 ps. The clock edges do not depend on the release, so the
    first fb edge moves by a whole clock period when the edge is lost: a release 200 ps before the edge (counted)
    is the yardstick, and a run whose first fb edge comes more than half a period after the yardstick's lost it.
    o_miss may be negative: tspc_div16's release synchroniser takes rstb's rise through its first stage's NMOS
    also while the clock is high, so an edge a few ps before the release's ramp starts can still count; the
    bisection starts 100 ps before."""
    t0 = 2e-9

    def run(t_rel, name):
        run_ngspice(divider_deck(args, folder, bhv, amp, cm, t_rel), name, folder)
        t, (ck, fb) = read_cols(folder / "window.dat", 2)
        fbs = [x for x in crossings(t, fb, args.vdd / 2) if x > t_rel]
        if not fbs:
            raise SimFailed(f"the divider gave no fb edge after a release at {t_rel * 1e12:.1f} ps ({name}); see {folder}")
        return crossings(t, ck, 0.0), fbs[0]

    edges, _ = run(t0, "window_0")                 # the clock edges
    edge = next((e for e in edges if e > t0 + 0.4e-9), None)
    if edge is None:
        raise SimFailed(f"the divider's converter gave no clock edges; see {folder}")
    _, fb_counted = run(edge - 200e-12, "window_1")

    def lost(offset, k):
        _, fb_first = run(edge - offset, f"window_{k}")
        return fb_first > fb_counted + TCLK / 2

    lo, hi = -100e-12, 200e-12
    if not lost(lo, 2):
        raise SimFailed(f"the divider does not lose a clock edge that comes 100 ps before its release; see {folder}")
    k = 3
    while hi - lo > 2e-12:
        mid = (lo + hi) / 2
        if lost(mid, k):
            lo = mid
        else:
            hi = mid
        k += 1
    log(f"  the divider loses a clock edge up to {lo * 1e12:.1f} ps after release (counts it at {hi * 1e12:.1f} ps)")
    return lo


def worst_shift(args, folder, bhv, band, vint, cycles, table, log):
    """phi: the shift of the reference (and of the release) that puts a divider clock edge INSIDE ps inside the
    release synchroniser's window; returns (phi, o_miss, the edge's time after release)."""
    run_ngspice(loop_deck(args, folder, bhv, band, vint, cycles, table, probe=True), "probe", folder)
    t, (ck, op, on) = read_cols(folder / "probe.dat", 3)
    t_close = WARMUP_CYCLES * TREF
    late = [i for i, x in enumerate(t) if x > t_close - 3e-9]
    if len(late) < 10:
        raise SimFailed(f"the probe ended early; see {folder}")
    diff = [op[i] - on[i] for i in late]
    amp = (max(diff) - min(diff)) / 4                 # a side's peak: a quarter of the differential peak-peak
    cm = sum((op[i] + on[i]) / 2 for i in late) / len(late)
    log(f"  probe: the ILFD's swing {amp:.3f} V a side, common mode {cm:.3f} V over the 3 ns before the closing edge")
    o_miss = miss_window(args, folder, bhv, amp, cm, log)
    shift = choose_shift(crossings(t, ck, 0.0), t_close, o_miss)
    if shift is None:
        raise SimFailed(f"the probe shows no divider clock edge after the closing edge; see {folder}")
    return shift, o_miss, o_miss - INSIDE


def choose_shift(edges, t_close, o_miss):
    """The reference's shift (0 .. one clock period) that makes the release (RELEASE_AFTER after the shifted
    closing edge) come o_miss - INSIDE before a clock edge: the first edge at or after the unshifted target."""
    target = t_close + RELEASE_AFTER + o_miss - INSIDE
    edge = next((e for e in edges if e >= target), None)
    return None if edge is None else edge - target


def value_at(times, values, when):
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= when:
            lo = mid
        else:
            hi = mid
    return values[lo]


def count_devices(netlist_path, top):
    """Device instances of the kit (transistors, varactors, MIM capacitors, resistors) in the flattened loop."""
    text = Path(netlist_path).read_text() + "\n" + top
    subckts, current = {}, None
    text = re.sub(r"\n\+", " ", "\n".join(re.sub(r"\s\$.*|;.*", "", line) for line in text.split("\n")))
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            subckts[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xXmM":
            plain = [w for w in words[1:] if "=" not in w]
            subckts[current].append(plain[-1].lower() if plain else "")

    def count(name):
        total = 0
        for model in subckts.get(name, []):
            if model.startswith(("sg13_", "cap_", "rppd", "rsil", "rhigh")):
                total += 1
            elif model in subckts:
                total += count(model)
        return total

    return count("mystrobe_top")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--bhv", default=os.environ.get("LOCK_BHV", ""), help="cells to replace by stand-ins, with commas")
    parser.add_argument("--cycles", type=int, default=int(os.environ.get("LOCK_CYCLES", "40")))
    parser.add_argument("--table", default=str(TABLE), help="the joint table (default model/table.csv)")
    parser.add_argument("--band", type=int, help="skip the search: this band")
    parser.add_argument("--vint", type=float, help="skip the search: this vint")
    parser.add_argument("--shift-ps", type=float, help="development: shift the reference by this (ps) instead of "
                        "closing at the worst ILFD phase")
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir) or math.isnan(args.vdd):
        sys.exit("lock.py: needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD (or --header, --netlist, --dir, --vdd)")
    bhv = [cell.strip() for cell in args.bhv.split(",") if cell.strip()]
    if unknown := [cell for cell in bhv if cell not in CELLS]:
        sys.exit(f"lock.py: no stand-in for {', '.join(unknown)}; the cells are {', '.join(CELLS)}")
    if args.cycles < LAST + 1:
        sys.exit(f"lock.py: --cycles must be more than {LAST}")
    try:
        table = read_table(args.table)
    except BadTable as error:
        sys.exit(f"lock.py: {error}")
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    def log(text):
        print(text, flush=True)

    try:
        log(f"stand-ins: {', '.join(bhv) or 'none (whole transistor loop)'}")
        if args.band is not None and args.vint is not None:
            band = args.band
            vint, fvco, state = settle_and_refine(args, folder, bhv, log, table, band, args.vint, refine=False)
        else:
            band, vint, fvco, state = find_band_and_vint(args, folder, bhv, log, table)
        log(f"chosen: band {band}, vint {vint:.4f} V, VCO alone at {fvco / 1e9:.5f} GHz; the loop starts from the "
            f"state of that run ({len(state)} nodes)")
        args.settled = state           # loop_body's settled start (the probe's and the run's)
        if args.shift_ps is not None:
            shift, o_miss, edge_after = args.shift_ps * 1e-12, float("nan"), float("nan")
        else:
            shift, o_miss, edge_after = worst_shift(args, folder, bhv, band, vint, args.cycles, table, log)
        log(f"closing: reference shifted by {shift * 1e12:.1f} ps")
        text = run_ngspice(loop_deck(args, folder, bhv, band, vint, args.cycles, table, shift), "loop", folder)
    except SimFailed as error:
        print(f"Error: {error}")
        return 1

    times, fb, vints, vprops = read_wrdata(folder / "loop.dat")
    t_close = WARMUP_CYCLES * TREF + shift
    edges = [t for t in crossings(times, fb, args.vdd / 2) if t > t_close + 0.5 * TREF]
    refs = [t_close + k * TREF for k in range(1, args.cycles + 1)]
    rows = []
    for k, t_ref in enumerate(refs, start=1):
        near = min(edges, key=lambda t: abs(t - t_ref)) if edges else None
        if near is None or abs(near - t_ref) > TREF / 2:
            near = None
        rows.append((k, t_ref, near, None if near is None else near - t_ref, value_at(times, vints, t_ref),
                     value_at(times, vprops, t_ref)))
    with open(folder / "lock_cycles.csv", "w", newline="") as stream:
        sheet = csv.writer(stream)
        sheet.writerow(["cycle", "t_ref_ns", "t_fb_ns", "phase_err_ps", "vint_v", "vprop_v"])
        for k, t_ref, near, err, vi, vp in rows:
            sheet.writerow([k, f"{t_ref * 1e9:.4f}", "" if near is None else f"{near * 1e9:.4f}",
                            "" if err is None else f"{err * 1e12:.3f}", f"{vi:.5f}", f"{vp:.5f}"])
    last = rows[-LAST:]
    ivdd = measured(text, "ivdd")
    if any(row[3] is None for row in last) or ivdd is None:
        print("Error: the feedback had no rising edge near every one of the last reference edges, "
              "or the supply current was not measured: the loop did not lock")
        for k, t_ref, near, err, vi, vp in rows:
            log(f"  cycle {k:2d}: fb {'none' if near is None else f'{err * 1e12:8.1f} ps'}  vint {vi:.4f}")
        return 1
    phase_err = sum(abs(row[3]) for row in last) / LAST
    try:
        offset_s = settled_offset(refs, edges, TREF, LAST)
    except NoLock as error:
        print(f"Error: {error}")
        return 1
    fb_last = [row[2] for row in last]
    period = (fb_last[-1] - fb_last[0]) / (LAST - 1)
    for k, t_ref, near, err, vi, vp in rows:
        log(f"  cycle {k:2d}: phase error {err * 1e12:8.1f} ps  vint {vi:.4f} V  vprop {vp:.4f} V" if err is not None
            else f"  cycle {k:2d}: no fb edge  vint {vi:.4f} V")
    print(f"band = {band}")
    print(f"vint_v = {vint:.5f}")
    print(f"ilfd_code = {ilfd_code(table, band)}")
    print(f"ip_code = {ip_code(table, band)}")
    print(f"devices = {count_devices(args.netlist, (folder / 'top.sp').read_text())}")
    print(f"settled_nodes = {len(state)}")
    print(f"vint_walk_mv = {(rows[-1][4] - rows[0][4]) * 1e3:.3f}")
    print(f"phase_err_ps = {phase_err * 1e12:.4f}")
    print(f"settled_offset_ps = {offset_s * 1e12:.4f}")
    print(f"period_err_ppm = {abs(period - TREF) / TREF * 1e6:.3f}")
    print(f"power_mw = {-ivdd * args.vdd * 1e3:.4f}")
    first = rows[0][3]
    print(f"close_err_ps = {'nan' if first is None else f'{first * 1e12:.2f}'}")
    print(f"shift_ps = {shift * 1e12:.2f}")
    print(f"miss_window_ps = {o_miss * 1e12:.2f}")
    print(f"edge_after_release_ps = {edge_after * 1e12:.2f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
