#!/usr/bin/env python3
"""Bench loop: the whole transistor loop against the model fitted at the corner, on a 50 ps reference phase step.

--fref MHz (195, 200 or 205; 200 when not given) sets the reference and with it the target 32 fref, the band the
logic picks for it and the TRIM row applied: "the 6.40 GHz band" and "200 MHz" below stand for that target's band and
that reference (the bench loop_195 runs 195 MHz, the band of 6.24 GHz, at the crossing where the bandwidth is least).

1. The model's fit at this corner (model/lib/measure.py, the model bench's steps 1 and 2: every block measured
   through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, every RF run from the RF chain's settled start, design review R31,
   the chosen bands' curves refined by two settled points and the PFD's gain near zero offset measured with the real
   pumps): the band that the logic picks for 6.40 GHz, its ILFD code and the ip code that the logic applies at
   200 MHz (TRIM[200 MHz] + the band's ip_adj, the joint table's).
2. On that band, vint for 6.40 GHz from settled runs (design review R31; benches/loopdeck.py's settle_and_refine, as
   the lock bench): a 150 ns settle run of the bias cell and RF chain from its operating point at the fit's vint,
   then the secant on runs of 25 ns from its slow nodes' voltages, each read past its start's transient; the last of
   them, at the vint the loop is preset to, hands its slow nodes (the internal nodes of the VCO, its buffer and the
   ILFD, the mirror gates, the VCO's centre tap and the ILFD's tank; the lock bench's docstring says which and why)
   to the loop decks (.ic), which kick the VCO tank to near its full swing.
3. The settled start: the whole loop (blocks/mystrobe_top.sp, the drawn ILFD core's extraction) starts from that
   state with the PFD and the divider held in reset; the divider is released WARMUP_NS = 5 ns later (the chain is
   within about 1 MHz of its settled frequency after the start's first 15 ns, so the closing edge, about 15 ns in,
   sees it near its settled state), the PFD half a reference period before the closing edge.
   A first run to a little past the divider's first fb edge gives that edge's time; the reference is then placed
   one reference period after it, so that the loop closes on a zero phase error with vint preset where the band
   gives 6.40 GHz in the chain's settled state.
4. Two decks of the whole loop, the same to the letter but for the reference's selector: from SETTLE_CYCLES
   reference cycles after the closing edge on, every reference edge of the second comes STEP_PS later. They run
   side by side (two ngspice, one thread each). The transistor response is each fb edge's shift between them.
5. The same in the model fitted at this corner (model/loop.sp on the same band and codes, its own settled lock),
   and the same shift of its fb edges.
6. Prints step_mismatch_pct: the largest difference of the two responses over the AFTER_CYCLES fb edges from the
   step on, as a share of the step; the responses' peaks and their edge of largest difference; the settled start's
   closing error and its phase error just before the step; and, from the run without the step, phase_err_ps
   (mean magnitude of the reference-to-fb offset over its last 8 cycles), settled_offset_ps (the signed mean of the
   same offsets, t_fb - t_ref at the PFD's pins, + = fb late: benches/offset.py, the pump bench's
   static_phase_signed_ps), period_err_ppm and power_mw (the loop's supply power there): the whole loop's lock at
   this corner from near lock, 28 cycles from the closing edge, where the phase error may still be moving to the
   loop's static phase (the lock bench runs 40). loop_step.csv in the run folder has both responses, one row an fb
   edge; loop_cycles.csv the phase error and vint of each cycle of both runs.
7. The loop's bandwidth from its step: the model's sampled loop of this band (model/lib/loopfit.py, its
   proportional path from the fit's kick runs) with both paths' gains scaled by the one factor that fits the
   transistor step best over the AFTER_CYCLES edges (least squares): loop_gain_scale and its fit's rms,
   loop_bw_mhz and loop_peaking_db of the scaled loop; the same fit of the model's own step (model_gain_scale);
   model_bw_mhz, the model bench's bandwidth of this band, and bw_agree_pct, its distance from loop_bw_mhz as a
   share of it.
   Then the model's figures of every judged band as the model bench prints them (model/lib/loopfit.py's
   loop_report: bw_mhz, the band with least room, and peaking_db, the largest), from this run's fit.
Any simulation failure, a missing edge or a figure that was not measured exits non-zero.

Run by signoff (`signoff sim signoff/mystrobe.toml loop --corner C`), which sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD.
"""

import csv
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model" / "lib"))
import loopdeck  # noqa: E402  (the joint table, the VCO decks, the settled start, the loop's body)
import measure  # noqa: E402  (the model's measurements, its fit, the behavioural step decks)
import loopfit as lf  # noqa: E402
from spice import SimFailed, measured, run_ngspice  # noqa: E402
from offset import NoLock, settled_offset  # noqa: E402  (the loop's settled offset, one definition)

N = loopdeck.N
TREF = loopdeck.TREF              # the reference's period and the time step (50 a VCO cycle): use_reference
STEP = loopdeck.STEP
STEP_PS = 50.0                    # the reference phase step
WARMUP_NS = 5.0                   # from the settled start to the divider's release, the PFD held
SETTLE_CYCLES = 8                 # reference cycles from the closing edge to the step
AFTER_CYCLES = 20                 # fb edges compared from the step on
LAST = 8                          # cycles of the run without the step for its phase error, period and power
RISE = 20e-12
MODEL_T_STEP = 1.5e-6             # the model settles for 300 reference cycles before its step


def log(text=""):
    print(text, flush=True)


def rising(t, v, level):
    return measure.rising(np.asarray(t), np.asarray(v), level)


def read_dat(path):
    """wrdata of (fb, vint, vprop): time and the three vectors."""
    if not path.exists():
        raise SimFailed(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 6:
        raise SimFailed(f"{path.name} holds {data.shape} (expected 3 vectors)")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def timeline(first_fb=None):
    """The transistor decks' times (s): divider release, closing fb edge (the second after release; placed 5.5 ns
    after the release when first_fb is None, a bound: the divider's first fb edge comes 15 ILFD cycles and about
    0.3 ns after it, design review R23), PFD release, step and end."""
    t_rd = WARMUP_NS * 1e-9
    e1 = t_rd + 5.5e-9 if first_fb is None else first_fb
    t_close = e1 + TREF
    return dict(t_rd=t_rd, e1=e1, t_close=t_close, t_rst=t_close - TREF / 2,
                t_step=t_close + SETTLE_CYCLES * TREF,
                t_end=t_close + (SETTLE_CYCLES + AFTER_CYCLES + 0.3) * TREF)


def use_reference(fref):
    """The reference for this bench's decks and timeline (loopdeck.use_reference, and this module's copies)."""
    global TREF, STEP
    loopdeck.use_reference(fref)
    TREF, STEP = loopdeck.TREF, loopdeck.STEP


def step_deck(args, folder, band, vint, table, tl, switch, t_stop, name):
    """The whole loop with two reference trains (edges at t_close + k TREF, the second STEP_PS later) and a
    selector that takes the second from t_step on when switch is 1. Every deck carries the same sources and
    breakpoints; only the selector's level after t_step differs."""
    vdd = args.vdd
    phase = tl["t_close"] % TREF
    d0 = phase - RISE / 2
    if d0 < 0:
        d0 += TREF
    return f"""* loop bench: whole loop, band {band}, vint {vint:.4f} V, {'with' if switch else 'without'} a {STEP_PS:.0f} ps reference step
{loopdeck.head(args, folder, [])}
Vdd vdd 0 {{vdd}}
Vr0 r0 0 PULSE(0 {{vdd}} {d0:.6e} {RISE:.3e} {RISE:.3e} {TREF / 2 - RISE:.6e} {TREF:.6e})
Vr1 r1 0 PULSE(0 {{vdd}} {d0 + STEP_PS * 1e-12:.6e} {RISE:.3e} {RISE:.3e} {TREF / 2 - RISE:.6e} {TREF:.6e})
Vsel sel 0 PWL(0 0 {tl['t_step'] - TREF / 4:.6e} 0 {tl['t_step'] - TREF / 4 + 1e-12:.6e} {switch})
Bref ref 0 V = v(sel) > 0.5 ? v(r1) : v(r0)
* the divider released first, the PFD half a reference period before the closing edge
Vrstb rstb 0 PWL(0 0 {tl['t_rd']:.6e} 0 {tl['t_rd'] + RISE:.6e} {{vdd}})
Vrst rst 0 PWL(0 {{vdd}} {tl['t_rst']:.6e} {{vdd}} {tl['t_rst'] + RISE:.6e} 0)
{loopdeck.loop_body(args, band, vint, table)}.options {loopdeck.WHOLE_TOP_OPTIONS}
.save v(ref) v(fb) v(vint) v(vprop) i(vdd)
.control
tran {STEP:.4e} {t_stop:.6e} 0 {STEP:.4e}
meas tran ivdd avg i(vdd) from={tl['t_end'] - (LAST + 0.3) * TREF:.6e} to={tl['t_end'] - 0.3 * TREF:.6e}
wrdata {folder / (name + '.dat')} v(fb) v(vint) v(vprop)
quit
.endc
.end
"""


def transistor_step(args, folder, band, vint, table):
    """Steps 3 and 4: the settled start and the two step decks. Returns the timeline, both runs' fb edges, their
    waveforms and the supply current of the run without the step."""
    tl = timeline()
    pre_stop = tl["t_rd"] + TREF + 2e-9
    run_ngspice(step_deck(args, folder, band, vint, table, tl, 0, pre_stop, "loop_pre"), "loop_pre", folder)
    t, fb, _, _ = read_dat(folder / "loop_pre.dat")
    edges = rising(t, fb, args.vdd / 2)
    edges = edges[edges > tl["t_rd"]]
    if len(edges) < 1:
        raise SimFailed(f"the divider gave no fb edge in the {(pre_stop - tl['t_rd']) * 1e9:.1f} ns after its "
                        f"release (loop_pre)")
    tl = timeline(edges[0])
    log(f"  divider: first fb edge {(edges[0] - tl['t_rd']) * 1e9:.4f} ns after its release; closing edge at "
        f"{tl['t_close'] * 1e9:.4f} ns, step at {tl['t_step'] * 1e9:.4f} ns")
    decks = {name: step_deck(args, folder, band, vint, table, tl, switch, tl["t_end"], name)
             for name, switch in (("loop_off", 0), ("loop_on", 1))}
    started = time.time()
    # LOOP_SERIAL=1 (development only): one deck after the other, for a machine whose cores are counted
    with ThreadPoolExecutor(max_workers=1 if os.environ.get("LOOP_SERIAL") else 2) as pool:
        jobs = {name: pool.submit(run_ngspice, text, name, folder) for name, text in decks.items()}
        texts = {name: job.result() for name, job in jobs.items()}
    log(f"  the two step decks side by side: {time.time() - started:.0f} s")
    runs = {}
    for name in decks:
        t, fb, vi, vp = read_dat(folder / f"{name}.dat")
        runs[name] = dict(t=t, fb=fb, vint=vi, vprop=vp, edges=rising(t, fb, args.vdd / 2))
    ivdd = measured(texts["loop_off"], "ivdd")
    if ivdd is None:
        raise SimFailed("the supply current of loop_off was not measured")
    return tl, runs, ivdd


def model_step(bench, band, vint_model, code):
    """Step 5: the model's two runs; the shift of its fb edges from its step on (s), AFTER_CYCLES of them."""
    t_end = MODEL_T_STEP + (AFTER_CYCLES + 0.3) * TREF
    edges = {}
    for name, text in bench.step_decks(band, vint_model, code, 20e-9, MODEL_T_STEP, t_end, STEP_PS,
                                       tag="model_step", tref=TREF).items():
        bench.sim(text, name)
        tt, (fbm, _, _) = measure.read_columns(bench.dir / f"{name}.dat", 3)
        edges[name] = rising(tt, fbm, bench.vdd / 2)
    a, shift = measure.paired_shift(edges["model_step_off"], edges["model_step_on"], MODEL_T_STEP - TREF / 4, t_end)
    if len(a) < AFTER_CYCLES:
        raise SimFailed(f"the model gave {len(a)} fb edges after its step, not {AFTER_CYCLES}")
    before, _ = measure.paired_shift(edges["model_step_off"], edges["model_step_on"], MODEL_T_STEP - 20 * TREF,
                                 MODEL_T_STEP - TREF / 4)
    return a[:AFTER_CYCLES] - MODEL_T_STEP, shift[:AFTER_CYCLES], len(before)


def phase_errors(edges, t_first, count):
    """fb against each reference edge t_first + k TREF (k < count): the nearest fb edge's offset (s), or None."""
    out = []
    for k in range(count):
        tr = t_first + k * TREF
        if len(edges) == 0:
            out.append(None)
            continue
        near = edges[np.argmin(np.abs(edges - tr))]
        out.append(near - tr if abs(near - tr) < TREF / 2 else None)
    return out


def main():
    parser = measure.signoff_parser(__doc__)
    parser.add_argument("--fref", type=float, default=200.0, help="the reference, MHz: 195, 200 or 205")
    args = measure.signoff_args(parser, "loop.py")
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        use_reference(args.fref * 1e6)
        target = N * loopdeck.FREF
        table = loopdeck.read_table()
        # 1. the model's fit at this corner
        bench = measure.Bench(args)
        measure.fit_corner(bench)
        if target not in bench.m["chosen"]:
            raise SimFailed(f"the model judges no band for {target / 1e9:.2f} GHz (it judges "
                            f"{', '.join(f'{f / 1e9:.2f}' for f in sorted(bench.m['chosen']))} GHz)")
        band, vint_model, ref_code = bench.m["chosen"][target]
        row = bench.rows[band]
        code = lf.ip_code(bench.trim, ref_code, row["ip_adj"])
        if (row["ilfd_code"], code) != (loopdeck.ilfd_code(table, band), loopdeck.ip_code(table, band)):
            raise SimFailed(f"band {band}: the model's codes (ILFD {row['ilfd_code']}, ip {code}) are not the lock "
                            f"bench's (ILFD {loopdeck.ilfd_code(table, band)}, ip {loopdeck.ip_code(table, band)})")
        log(f"fitted in {time.time() - started:.0f} s: band {band}, ILFD code {row['ilfd_code']}, ip code {code}, "
            f"the model's vint {vint_model:.4f} V")
        # 2. vint on that band from settled runs: the lock bench's settle run at the fit's vint, then its secant
        vint, fv, args.settled = loopdeck.settle_and_refine(args, folder, [], log, table, band, vint_model)
        log(f"vint {vint:.4f} V: the RF chain alone at {fv / 1e9:.5f} GHz, {loopdeck.SETTLED_NS} ns from the settled "
            f"start; the loop starts from that run's state ({len(args.settled)} nodes)")
        # 3, 4. the transistor loop
        tl, runs, ivdd = transistor_step(args, folder, band, vint, table)
        # 5. the model
        t_model, shift_model, model_before = model_step(bench, band, vint_model, code)
    except (SimFailed, measure.SimFailed, measure.FitError, loopdeck.BadTable) as error:
        print(f"Error: {error}")
        print(f"wall_s = {time.time() - started:.1f}")
        return 1

    off, on = runs["loop_off"], runs["loop_on"]
    try:
        before_a, before_shift = measure.paired_shift(off["edges"], on["edges"], tl["t_close"] - TREF / 4,
                                                  tl["t_step"] - TREF / 4)
        a, shift = measure.paired_shift(off["edges"], on["edges"], tl["t_step"] - TREF / 4, tl["t_end"])
    except measure.SimFailed as error:
        print(f"Error: {error}")
        return 1
    if len(a) < AFTER_CYCLES:
        print(f"Error: the transistor loop gave {len(a)} fb edges after the step, not {AFTER_CYCLES}")
        return 1
    a, shift = a[:AFTER_CYCLES], shift[:AFTER_CYCLES]
    tr_ps, md_ps = shift * 1e12, shift_model * 1e12
    diff = np.abs(tr_ps - md_ps)
    worst = int(np.argmax(diff))
    with open(Path(args.dir) / "loop_step.csv", "w", newline="") as stream:
        sheet = csv.writer(stream)
        sheet.writerow(["edge", "t_tr_ns", "t_model_ns", "transistor_ps", "model_ps"])
        for k in range(AFTER_CYCLES):
            sheet.writerow([k, f"{(a[k] - tl['t_step']) * 1e9:.4f}", f"{t_model[k] * 1e9:.4f}", f"{tr_ps[k]:.4f}",
                            f"{md_ps[k]:.4f}"])
    # the run without the step: phase error of every cycle from the closing edge, and of the last LAST
    cycles = SETTLE_CYCLES + AFTER_CYCLES
    errs = {name: phase_errors(r["edges"], tl["t_close"], cycles + 1) for name, r in runs.items()}
    with open(Path(args.dir) / "loop_cycles.csv", "w", newline="") as stream:
        sheet = csv.writer(stream)
        sheet.writerow(["cycle", "t_ref_ns", "err_off_ps", "err_on_ps", "vint_off_v", "vprop_off_v"])
        for k in range(cycles + 1):
            tr = tl["t_close"] + k * TREF
            i = min(np.searchsorted(off["t"], tr), len(off["t"]) - 1)
            sheet.writerow([k, f"{tr * 1e9:.4f}"] + ["" if errs[n][k] is None else f"{errs[n][k] * 1e12:.3f}"
                                                    for n in ("loop_off", "loop_on")]
                           + [f"{off['vint'][i]:.5f}", f"{off['vprop'][i]:.5f}"])
    last = errs["loop_off"][-LAST:]
    closing = errs["loop_off"][0]
    pre = errs["loop_off"][SETTLE_CYCLES - 3:SETTLE_CYCLES + 1]
    if any(e is None for e in last + pre) or closing is None:
        print("Error: the run without the step has no fb edge near every reference edge: the loop did not lock")
        return 1
    try:
        offset_s = settled_offset([tl["t_close"] + k * TREF for k in range(cycles + 1)], off["edges"], TREF, LAST)
    except NoLock as error:
        print(f"Error: the run without the step: {error}")
        return 1
    fb_last = [tl["t_close"] + (cycles - LAST + 1 + k) * TREF + e for k, e in enumerate(last)]
    period = (fb_last[-1] - fb_last[0]) / (LAST - 1)
    for k in range(AFTER_CYCLES):
        log(f"  edge {k:2d}: transistors {tr_ps[k]:7.2f} ps  model {md_ps[k]:7.2f} ps  difference "
            f"{tr_ps[k] - md_ps[k]:7.2f} ps")
    print(f"fref_mhz = {loopdeck.FREF / 1e6:g}")
    print(f"band = {band}")
    print(f"ilfd_code = {row['ilfd_code']}")
    print(f"ip_code = {code}")
    print(f"vint_v = {vint:.5f}")
    print(f"vint_model_v = {vint_model:.5f}")
    print(f"settled_nodes = {len(args.settled)}")
    g = bench.m["pfd_gain"]
    print(f"pfd_gain_int = {1 + g['xi'] / g['x0']:.4f}")
    print(f"pfd_gain_prop = {1 + g['xp'] / g['x0']:.4f}")
    print(f"closing_err_ps = {closing * 1e12:.3f}")
    print(f"pre_step_err_ps = {np.mean([e * 1e12 for e in pre]):.3f}")
    print(f"pre_step_shift_ps = {np.abs(before_shift).max() * 1e12 if len(before_shift) else 0.0:.4f}")
    print(f"model_edges_before_step = {model_before}")
    print(f"peak_transistor_ps = {tr_ps.max():.3f}")
    print(f"peak_model_ps = {md_ps.max():.3f}")
    print(f"worst_edge = {worst}")
    print(f"step_mismatch_pct = {diff.max() / STEP_PS * 100:.3f}")
    print(f"step_rms_pct = {math.sqrt(float(np.mean(diff ** 2))) / STEP_PS * 100:.3f}")
    # the loop's bandwidth from its step (the review case of the bandwidth at ff and 105 C): the model's sampled loop of this band, its two paths'
    # gains scaled by the one factor that fits the transistor step best, against the model's own bandwidth
    near = [r for r in bench.m["loop"] if r["ft"] == target and r["near"]][0]
    try:
        k_tr, rms_tr = lf.fit_loop_scale(near["sampled"], shift, STEP_PS * 1e-12)
        k_md, rms_md = lf.fit_loop_scale(near["sampled"], shift_model, STEP_PS * 1e-12)
        bw_tr, pk_tr = near["sampled"].scaled(k_tr).bandwidth_peaking()
    except measure.FitError as error:
        print(f"Error: the loop-gain fit: {error}")
        return 1
    print(f"loop_gain_scale = {k_tr:.4f}")
    print(f"loop_fit_rms_pct = {rms_tr * 100:.3f}")
    print(f"model_gain_scale = {k_md:.4f}")
    print(f"model_fit_rms_pct = {rms_md * 100:.3f}")
    print(f"loop_bw_mhz = {bw_tr / 1e6:.4f}")
    print(f"loop_peaking_db = {pk_tr:.4f}")
    print(f"model_bw_mhz = {near['bw'] / 1e6:.4f}")
    # the model's own figures at this corner, as the model bench prints them (every judged band, and the worst:
    # bw_mhz, peaking_db), so that a corner that the model bench does not run is judged from this run's fit
    try:
        for line in lf.loop_report(bench.m["loop"]):
            print(line)
    except measure.FitError as error:
        print(f"Error: the model's loop figures: {error}")
        return 1
    print(f"bw_agree_pct = {abs(near['bw'] / bw_tr - 1) * 100:.3f}")
    print(f"phase_err_ps = {np.mean([abs(e) for e in last]) * 1e12:.4f}")
    print(f"settled_offset_ps = {offset_s * 1e12:.4f}")
    print(f"period_err_ppm = {abs(period - TREF) / TREF * 1e6:.3f}")
    print(f"power_mw = {-ivdd * args.vdd * 1e3:.4f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
