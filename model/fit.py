#!/usr/bin/env python3
"""Bench model: measure every block at the corner, fit the behavioural loop, run it, print the model rows.

Run by signoff (`signoff sim signoff/mystrobe.toml model --corner C`), which sets SIGNOFF_HEADER (models,
temperature, vdd and the corner's parameters), SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR, SIGNOFF_CORNER
and SIGNOFF_VDD. Every figure comes from this run's own simulations (benches share no results).

1. Measure (transistor decks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, each cell wired by the port names
   of its .subckt line in $SIGNOFF_NETLIST):
   dc     bias taps vmid, vcm, vlo, vhi; cp_int up and dn currents over vint 0.05 .. vdd - 0.05 (mismatch,
          compliance), the hold tie's levels and resistance; cp_prop's Ip at every code (up, dn), its
          compliance, Rp; Ci and Cp by an AC probe. The pumps take their ib from the bias cell.
   pfd    the PFD loaded by the real pumps: reset pulse and clock-to-up delay at zero offset; and the charge
          per cycle of both pumps against the ref-to-fb offset (0, +-10 .. +-300 ps; vint at the 6.40 GHz band's
          lock vint, vprop at vcm): Q = I D + X tanh(D/x0), X of either sign, a gain of 1 + X/(I x0) near lock.
   vco    VCO + coil + buffer + ILFD + coil (rf_deck: the bias cell's currents as the dc deck measures them,
          the two converters' AC-coupled inputs as 30 fF a side), every run from the settled start of design
          review R31 (settle_start, below): every table band at vint 0.3 V, vdd/2, vdd - 0.3 V (vprop = vcm); the
          two end bands at vint 0.1 V and vdd - 0.1 V; on the bands judged for 6.24, 6.40 and 6.56 GHz (each
          target's nearer band at vdd/2 and any band within one count of the search of it, design review R41:
          choose_bands), two points that refine the band's curve and the vint where each locks (refine_bands),
          and there vprop = vcm +- 0.1 V (Kvp); on the nearer bands the ILFD at its code +- 2 (locked phases), and
          the ILFD free-running (VCO off) at the code and code +- 2: Adler's w_L and psi0 (design review R11),
          w_free and its slope on vint.
          Windows: a locked run RF_STOP = 6 ns read from RF_FROM = 3 ns (the band points, the rail points, the
          refining points, Kvp and the ILFD at its own code); the ILFD at its code +- 2 LOCK_STOP = 8 ns read
          from 5 ns; a free run FREE_STOP = 6 ns read from 3 ns.
   kick   the bias cell, PFD and both pumps on the RF chain of the 6.40 GHz band (vint held at its lock vint,
          cp_prop's Rp and Cp on vprop with the VCO's varactor), ideal reference and fb aligned but for one
          reference edge 20 ps early in one run and 20 ps late in the other, 50 ns after it (measure_kick): the
          VCO edges' advance per second of error, A(t), fitted as k_prop [1 - a1 e^(-t/tau1) - a2 e^(-t/tau2)],
          and vprop's node capacitance from its first step.
   div    c2c + tspc_div16 from a sine at the ILFD's measured swing, 27 ns: converter delay, ring delay to
          the first fb edge after release, and the ring's steady division (clock edges between the last two
          fb rises); a ring that does not divide by 16 ends the bench with an error (the model divides by 16).
2. Fit: writes $SIGNOFF_DIR/model_CORNER.inc (.param values and the .model cards of vco.va, filter.va) and
   compiles model/vco.va and model/filter.va with OpenVAF into the run folder.
3. Loop figures: per target (6.24, 6.40, 6.56 GHz at 195, 200, 205 MHz) every band the search can end on: the
   nearer band at vdd/2 and each band whose distance from the target there is within one count of the nearer's
   (one count 2 fref/W at the VCO, W = 64: 6.25 MHz at 200 MHz; the counts' quantisation and the start phase
   decide between them, design review R41). Each band at its own lock vint, as the sampled loop of
   model/lib/loopfit.py (one charge a reference cycle, H = L/(1 + L) at z = e^(j 2 pi f T)): the proportional
   path the kick's, k_prop times Kvp Ip/f of the band over the kick's (Ip at the code the logic applies,
   TRIM[ref_code] + ip_adj[band]); the integral path Kvi Ii/(Ci f); fb the divider's delay after the VCO's edge.
   Bandwidth and peaking of each (loop_report: the nearer band under the target's names, every judged band under
   names with its band, bw_6g40_b6_mhz); prints the worst over all judged bands: bw_mhz (least room to either
   limit of 3.75 .. 6.25 MHz) and peaking_db (largest). kp and ki are the continuous gains of the same paths.
4. The behavioural loop (model/loop.sp, logic replaced by fixed levels, closed near lock on the 6.40 GHz band; its
   proportional pump moves the kick's charge onto the kick's vprop node) run twice from identical states, with and
   without a 50 ps reference step (10 ps maximum step); the difference of the fb edges against the sampled loop's
   step response, edge by edge: step_agree_pct (largest difference, % of the step) and step_rms_pct.
5. The co-simulation (model/lib/cosimharness.py's run_corner): lock_us, oob_cases, oob_false_locks,
   oob_missed_flags and the stopped-reference case; each target's judged bands passed as its reference's tie, so
   that every band of a tie runs the 8 closing phases forced (lock_cases_forced counts them) and lock_us is the
   worst of all lock cases.
Any simulation failure, a missing figure or a failed fit exits non-zero. With --loop-only (the bench model_loop,
which the rows at crossings of supply and temperature use) steps 1 to 4 alone.

The settled start (design review R31): one settle run (SETTLE_S = 40 ns) and SETTLE_PROBES = 3 probes a state, the
VCO on and the VCO off, hand the slow nodes over (.ic) to every RF run of that state (model/lib/measure.py's
settle_start). A settled point reads within about 1 MHz of a 150 ns run from the operating point at every corner
(development runs of this module's decks at each corner's header and netlist). The chosen bands' curves are refined
by two points of the settled start (refine_bands), which keep the secant's correction of the quadratic curve between
its points. Windows: the VCO over 3 to 6 ns; the ILFD at its code + 2 still pulls in at 3 ns at ss_hot, so the runs
off the band's code read 5 to 8 ns; a free run reads 3 to 6 ns, within 0.15 MHz of 3 to 8 ns.
"""

import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
from measure import N, Bench, FitError, SimFailed, fit_corner, log, signoff_args, signoff_parser  # noqa: E402
import loopfit as lf  # noqa: E402


def main():
    parser = signoff_parser(__doc__)
    parser.add_argument("--no-harness", action="store_true",
                        help="development only: stop before the co-simulation (the bench then exits non-zero)")
    parser.add_argument("--loop-only", action="store_true",
                        help="the bench model_loop: steps 1 to 4 alone, whose figures are whole without the "
                             "co-simulation (the rows at crossings judge the loop's bandwidth and peaking)")
    args = signoff_args(parser, "fit.py")
    started = time.time()
    Path(args.dir).mkdir(parents=True, exist_ok=True)
    missing, faults = [], []
    try:
        bench = Bench(args)
        log(f"corner {args.corner}, vdd {args.vdd} V; joint table from {bench.table_source}; "
            f"TRIM {[bench.trim[k] for k in range(5)]}")
        rows = fit_corner(bench)
        t_meas = time.time() - started
        m = bench.m
        log(f"measured and fitted in {t_meas:.0f} s; parameters in {bench.params}")
        print(f"vmid_v = {m['vmid']:.5f}")
        print(f"vcm_v = {m['vcm']:.5f}")
        print(f"vlo_v = {m['vlo']:.5f}")
        print(f"vhi_v = {m['vhi']:.5f}")
        print(f"tie_lo_v = {m['tie_lo']:.5f}")
        print(f"tie_hi_v = {m['tie_hi']:.5f}")
        print(f"rtie_ohm = {bench.flt_params['rtie']:.1f}")
        print(f"ii_ua = {bench.ii_at(args.vdd / 2) * 1e6:.3f}")
        print(f"ii_mismatch_pct = {m['ii_mismatch_pct']:.3f}")
        print(f"ip_scale = {m['ip_scale']:.5f}")
        print(f"ip_law_err_pct = {m['ip_law_err_pct']:.3f}")
        print(f"ip_mismatch_pct = {m['ip_mm'] * 100:.3f}")
        print(f"rp_kohm = {m['rp'] / 1e3:.4f}")
        print(f"rp_dc_kohm = {m['rp_dc'] / 1e3:.4f}")
        print(f"cp_pf = {m['cp'] * 1e12:.4f}")
        print(f"ci_pf = {m['ci'] * 1e12:.4f}")
        print(f"pfd_reset_ps = {m['pfd_reset'] * 1e12:.2f}")
        print(f"pfd_tck_ps = {m['pfd_tck'] * 1e12:.2f}")
        g = m["pfd_gain"]
        print(f"pfd_x0_ps = {g['x0'] * 1e12:.1f}")
        print(f"pfd_xi_ps = {g['xi'] * 1e12:.2f}")
        print(f"pfd_xp_ps = {g['xp'] * 1e12:.2f}")
        print(f"pfd_gain_int = {1 + g['xi'] / g['x0']:.4f}")
        print(f"pfd_gain_prop = {1 + g['xp'] / g['x0']:.4f}")
        print(f"pfd_gain_fit_rms_ps = {g['rms_ps']:.3f}")
        k = m["kick"]
        print(f"kick_band = {k['band']}")
        print(f"kick_k_prop = {k['k_prop']:.5f}")
        print(f"kick_eta = {k['eta']:.4f}")
        for j, (a, tau) in enumerate(k["parts"], 1):
            print(f"kick_a{j} = {a:.4f}")
            print(f"kick_tau{j}_ns = {tau * 1e9:.3f}")
        print(f"kick_fit_rms_pct = {k['rms_pct']:.3f}")
        print(f"vprop_node_pf = {k['c_node'] * 1e12:.4f}")
        print(f"loop_delay_ps = {bench.loop_delay() * 1e12:.1f}")
        for c, pts in sorted(m["vco_points"].items()):
            for tag, (_, fx) in zip(("lo", "mid", "hi"), pts):
                print(f"f_code{c}_{tag}_ghz = {fx / 1e9:.5f}")
        print(f"kout_lo = {m['kout_lo']:.4f}")
        print(f"kout_hi = {m['kout_hi']:.4f}")
        bad_div = [k for k, ok in m["ilfd_divides_bands"].items() if not ok]
        print(f"ilfd_band_runs_not_dividing = {len(bad_div)}")
        if bad_div:
            log(f"  the ILFD did not divide in: {', '.join(bad_div)}")
        for band, r in sorted(m["adler"].items()):
            print(f"ilfd_wl_mhz_band{band} = {r['wl'] / 1e6:.2f}")
            print(f"ilfd_psi0_band{band} = {r['psi0']:.4f}")
            print(f"ilfd_fit_rms_mhz_band{band} = {r['res'] / 1e6:.3f}")
            print(f"ilfd_free_ghz_band{band} = {r['free'] / 1e9:.5f}")
        print(f"ilfd_kwf_mhz_v = {m['kwf'] / 1e6:.2f}")
        print(f"ilfd_swing_v = {m['ilfd_swing']:.4f}")
        print(f"dck_cycles = {m['dck']:.4f}")
        print(f"dff_cycles = {m['dff']:.4f}")
        print(f"dj_cycles = {m['dj']:.4f}")
        print(f"div_first_edge = {m['div_k']}")
        print(f"div_period_ns = {m['div_period'] * 1e9:.4f}")
        print(f"div_first_period_ns = {m['div_first_period'] * 1e9:.4f}")
        print(f"div_ratio = {m['div_ratio']}")
        faults = []
        if m["div_ratio"] != 16:
            faults.append(f"the transistor divider (c2c + tspc_div16 from a 3.2 GHz sine at the ILFD's swing) divides "
                          f"by {m['div_ratio']} at this corner, not 16: the model's ring (16) does not stand for it")
            log(f"Error: {faults[-1]}")
        f_lo = bench.curve(bench.rows[15]["vco_code"], m["tie_lo"])
        f_hi = bench.curve(bench.rows[0]["vco_code"], m["tie_hi"])
        print(f"reach_lo_ghz = {f_lo / 1e9:.5f}")
        print(f"reach_hi_ghz = {f_hi / 1e9:.5f}")
        for line in loop_report(rows):
            print(line)
        bench.step_run()
        s = m["step"]
        print(f"step_agree_pct = {s['agree_pct']:.3f}")
        print(f"step_rms_pct = {s['rms_pct']:.3f}")
        print(f"step_peak_model_ps = {s['peak_model']:.3f}")
        print(f"step_peak_formula_ps = {s['peak_formula']:.3f}")
        print(f"step_pre_drift_ps = {s['pre_drift_ps']:.3f}")
        print(f"step_pre_mean_ps = {s['pre_mean_ps']:.3f}")
        print(f"model_vprop_settled_v = {m['vprop_settled']:.5f}")
        print(f"model_vint_settled_v = {m['vint_settled']:.5f}")
        # --- the co-simulation (harness helper's model/harness.py)
        if args.loop_only:
            log("model_loop: the co-simulation is the model bench's (steps 1 to 4 only)")
        elif args.no_harness:
            missing = ["lock_us", "oob_cases", "oob_false_locks", "oob_missed_flags"]
            log("harness not run (--no-harness)")
        else:
            missing = run_harness(bench, f_lo, f_hi)
    except (SimFailed, FitError) as error:
        print(f"Error: {error}")
        print(f"wall_s = {time.time() - started:.1f}")
        return 1
    print(f"wall_s = {time.time() - started:.1f}")
    if missing:
        print(f"Error: not produced by this run: {', '.join(missing)}")
    for fault in faults:
        print(f"Error: {fault}")
    return 1 if missing or faults else 0


# the bandwidth row's limits and the loop figures' lines live in model/lib/loopfit.py, which the loop bench shares
BW_LIMITS = lf.BW_LIMITS
loop_report = lf.loop_report


def run_harness(bench, f_lo, f_hi):
    """Calls model/lib/cosimharness.py's run_corner (the interface in its docstring). Returns the row
    figures it could not produce."""
    rows = ["lock_us", "lock_cases_forced", "oob_cases", "oob_false_locks", "oob_missed_flags"]
    if not (ROOT / "model" / "lib" / "cosimharness.py").exists():
        log("Error: model/lib/cosimharness.py does not exist yet: lock_us, oob_cases, oob_false_locks, "
            "oob_missed_flags and the stopped-reference case are not produced")
        return rows
    import importlib
    harness = importlib.import_module("cosimharness")
    if not hasattr(harness, "run_corner"):
        log("Error: model/lib/cosimharness.py has no run_corner(): the co-simulation rows are not produced")
        return rows
    work = bench.dir / "harness"
    work.mkdir(exist_ok=True)
    started = time.time()
    # each reference's tie (design review R41): its target's nearer band and the bands within one count of it
    ties = {ft / N: [band] + [b for b, _, _ in bench.m["tied"].get(ft, [])]
            for ft, (band, _, _) in bench.m["chosen"].items()}
    try:
        res = harness.run_corner(params=str(bench.params), corner=bench.corner, vdd=bench.vdd,
                                 reach_hz=(f_lo, f_hi), workdir=str(work), osdi=[str(p) for p in bench.osdi],
                                 loop_sp=str(ROOT / "model" / "loop.sp"), ties=ties)
    except Exception as error:            # the harness's own failures end the bench
        raise SimFailed(f"the co-simulation failed: {type(error).__name__}: {error}")
    log(f"co-simulation: {time.time() - started:.0f} s")
    missing = []
    for name in rows:
        value = res.get(name) if isinstance(res, dict) else None
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            missing.append(name)
        else:
            print(f"{name} = {value:.4f}" if name == "lock_us" else f"{name} = {int(value)}")
    reflost = res.get("reflost") if isinstance(res, dict) else None
    if isinstance(reflost, dict) and reflost:
        for key, value in reflost.items():
            if isinstance(value, (int, float)) and math.isfinite(value):
                print(f"reflost_{key} = {value:.4f}")
            else:
                log(f"  reflost {key}: {value}")
    else:
        log("Error: the co-simulation gave no stopped-reference result")
        missing.append("reflost")
    return missing


if __name__ == "__main__":
    sys.exit(main())
