#!/usr/bin/env python3
"""Bench ilfd: the ILFD's margin beyond every VCO band, driven by the real VCO and buffer (row ilfd_margin).

The chain is built from the leaf cells in $SIGNOFF_NETLIST: vco + coil_vco -> vco_buf -> ilfd + coil_ilfd (each
cell's ports read from its .subckt line), fed by the bias cell at the corner as blocks/mystrobe_top.sp wires it
(spice.bias_cell, as the div and vco_drift benches: ib_vco, ib_buf, ib_ilfd into the three ib pins through ammeters,
the pump currents into 10 kohm; design review R28), and the ILFD's tank loaded by the two real converters (c2c) as
the top has them: the PHY's into its 100 fF a side, the divider's into its clock load and its matched
dummy (benches/netlist.py's CELL_LOAD_CK, 48 fF a side: tspc_div16's clock gates and wire) in place of the divider
itself. One vint node reaches the VCO and the ILFD (the ILFD's varactor tracks the VCO within a band, design review
R5). Each band b runs with its joint-table row from
model/table.csv (vco_code = b: ilfd_code, inj_bias); with --auto-codes (development only, to bootstrap the table)
the code is the one whose free-running centre is nearest the band's centre.

The ILFD law (second review, case 4): d(theta_i)/dt = w_free + w_L sin(theta - 2 theta_i). In lock
phi = theta - 2 theta_i = phi0 + asin((w_in/2 - w_free)/w_L), phi0 being the circuit's own offset (the buffer's
delay and the injector's), so the input-referred lock range is 2 f_free +- 2 f_L.

Runs, at the corner of $SIGNOFF_HEADER, 50 steps a 6.4 GHz cycle, one ngspice at a time, each tank from a current kick:
  settle (four: undriven and driven, at each vint end; design review R31): the chain from its DC operating point
        for SETTLE_STOP = 40 ns, undriven as a free run at band SETTLE_BAND's code, driven as an edge run on that
        band at vprop = vcm. Each internal node of the VCO, buffer, ILFD and converters and the mirror gates and
        centre tap (slow_nodes: the AC-coupled gates, the ILFD's injector and varactor bias, its common-mode sense;
        not the banks' bottom plates, which follow each run's own code) is read as its mean over whole ILFD periods of the last SETTLE_AVG; every free and
        edge run at that vint end starts from those voltages (.ic): settled, not grown over tens of ns.
  free  (one per ILFD code, all 16, and vint end; make_table.py reads every code): VCO disabled, buffer biased
        and quiet; from the undriven settle run's nodes; f_free from the ILFD tank's rising zero crossings over
        FREE_WIN after FREE_START.
  edge  (one per band and edge, vint 0.3 V or vdd - 0.3 V), from the driven settle run's nodes: the VCO runs on
        the band; step A: vprop = vcm +-
        DV_IN, toward the band's inside; E: vprop = vcm, the band edge; B: vprop = vcm and an ideal capacitor across
        the VCO's tank (bench only) sized from the band's tt edge in model/table.csv to put the VCO BEYOND = 50 MHz
        beyond the edge (vprop alone reaches only 28..47 MHz beyond on this VCO at tt: its Kvp flattens toward
        the rails); E2: the capacitor out, at the edge again, so that the fit can take up the slow drift of the
        ILFD's bias networks. Each step settles SETTLE and is read over WIN: the VCO's frequency, the
        ILFD's, whether it divides (two VCO cycles in every ILFD cycle, 2 f_ilfd = f_vco within 5e-4, phi within
        20 degrees over the window) and phi (circular mean of 2 pi (t_ilfd - t_vco)/T_vco over the rising crossings).
  From the locked steps of an edge run and f_free: phi0, f_L and a phase drift d (rad/s, from E against E2) by
  least squares of phi = phi0 + asin(D/f_L) + d (t - t_E) (exact with three steps, no drift term with two); with
  fewer than two locked steps, f_L = sqrt(D^2 - f_beat^2) from the innermost unlocked step.
  Margin (design review R24: it rests on what the run showed as well as on the law), input-referred, per band
  and edge, f_E the VCO's frequency at E or E2 (its own bias still settles by a few MHz), whichever lies further
  out (the lower at the low edge, the higher at the high edge: the smaller figure, law and direct alike):
    law     low edge f_E - 2 (f_free - f_L); high edge 2 (f_free + f_L) - f_E.
    direct  step B's measured step beyond the edge, f_E - f_B at the low edge, f_B - f_E at the high one (f_B the
            VCO's frequency at B; the capacitor is sized for BEYOND = 50 MHz nominal, the measured step is what
            counts), when the ILFD divided at E, B and E2 alike, so the run saw it locked from the edge out to B;
            otherwise 0: the run showed no lock beyond the edge, which fails the row whatever the law gives (a step
            it did not lock at is no evidence of a margin up to that step). A locked B that did not go beyond the
            edge counts as its own, negative step.
    the edge's figure: min(law, direct). The row's figure is the least of it over the 16 bands and both edges
  (least_margin, which holds no simulation: tests/test_ilfd_margin.py). A margin that is not a finite number
  (no frequency read at E, E2 or B) is no figure: the bench stops with an error.
  start (design review R21; one per ILFD code undriven, one per code driven), from the DC operating point (no
        settle run: the start-up from rest is what they test), each from a SMALL kick on the ILFD
        tank (0.2 mA for 20 ps, ~6 mV: both modes start small-signal; the kick of the runs above, ~0.24 V, sits
        near the final swing), vint at vdd - 0.3 V (the tank highest: rising vint lowers the varactor's
        capacitance). Undriven: the VCO disabled, as the free runs, SU_FREE_STOP long. Driven: the VCO from its own
        kick at the same instant, on the band whose table row uses the code (the highest such band; a code no band
        uses, the nearest band), vprop = vcm + DV_IN (the top of the band: the input nearest the second mode), or
        vcm - DV_IN for a code below every used one in frequency (codes 14, 15: band 15's bottom is their nearest
        input), SU_DRIVE_STOP long. The mode is read from the tank voltage op - on (read_mode: the energy in 2.4..4.2
        GHz, the intended mode, against 5.5..18 GHz, the L1-L2 mode: near 7.3..7.6 GHz at codes 10..12, 6.4..6.8 GHz
        at code 15, 17 GHz at code 0, with the main tone's harmonics 2..5 removed, by a DFT over a Hann window) in an early window (from where the envelope first
        reaches half its final value) and a late one (the last MODE_WIN). Intended mode: the second part at least
        20 dB below the main in the late window and, driven, the ILFD dividing (step_read, as the edge runs).
Printed (MHz unless named):
  margin_mhz               least over the 16 bands and both edges of min(law, direct) (row ilfd_margin, >= 40 MHz)
  margin_band / margin_edge  the band and edge (0 low, 1 high) that set it
  margin_source            which figure sets it there: 0 the law, 1 the direct one (0 when they are equal)
  law_margin_mhz, law_margin_band, law_margin_edge        the least law margin and where
  direct_margin_mhz, direct_margin_band, direct_margin_edge  the least direct figure and where
  margin_lo_bandN, margin_hi_bandN (the law's margin), direct_lo_bandN, direct_hi_bandN (the direct figure, 0
  when the run did not lock at E, B and E2), beyond_lo_bandN, beyond_hi_bandN (B's measured step beyond the
  edge, signed, locked or not), fl_lo_bandN / fl_hi_bandN (2 f_L, input-referred half range),
  f_lo_bandN / f_hi_bandN (GHz, band edges), code_bandN, fit_rms_deg_max (law residual)
  inj_gate_v (injector gate bias, mean over the run, least and largest over the edge runs: _min, _max),
  inj_vsg_v (tank common mode minus that bias, least), replica_headroom_v (the replica sink's drain, XMNS,
  least over the runs), feed_headroom_v (the replica feed XMPF's source-drain, least), cm_v (tank common mode),
  sense_offset_mv (the common-mode sense cmx less the tank's mean common mode, largest magnitude: the replica's
  net load on the sense),
  ilfd_power_mw (ILFD supply with its ib, mean over the locked edge runs), wall_s.
  mode_runs (start-up runs), mode_reruns (of them, run again 4 ns longer: still growing or not yet in the intended
  mode over the first late window), mode_wrong (runs not in the intended mode: row ilfd_start_mode, 0),
  mode_second_db_max (dB, the largest second part against the main over the runs, late window),
  mode_early_second_db_max (dB, the same over the early windows), mode_f_second_ghz (GHz, where that largest part
  peaks if above -40 dB, else 0), mode_h2_db_max and mode_h3_db_max (dB, the main tone's 2nd harmonic with the
  drive's feed-through at f_vco, and its 3rd), startup_ns_max (ns, the slowest undriven growth from the kick to 90 % of the final envelope, read on
  0.5 ns spans), mode_free_db_cN and mode_drive_db_cN (dB, each run's late second part), mode_wall_s (s, the
  start-up runs' share of wall_s).
It writes ilfd_free.csv and ilfd_bands.csv in $SIGNOFF_DIR (model/make_table.py reads them; in ilfd_bands.csv
margin_mhz is the law's margin, beyond_mhz and direct_mhz as printed, row_mhz the edge's min of the two and
row_source which one), and ilfd_mode.csv (one row a start-up run), and exits non-zero when ngspice fails, a run's output is missing, the ILFD does not
oscillate free, a margin can't be formed, or a start-up run does not start, still grows into its late window or
can't be read (the mode_* figures are then not printed).

Run lengths (design review R31): the four settle runs 40 ns each; a free run 7 ns, read over 4 to 7 ns; an edge run
20.1 ns, step A read from 4 ns, SETTLE = 2.5 ns after each step (the pull-in's time constant at these lock ranges is
about 1 ns) and WIN = 2 ns windows (~13 VCO cycles, ~6 ILFD cycles: the frequencies to ~0.1 MHz and the lock test's
>= 4 ILFD crossings at 2.8 GHz); the start-up runs SU_FREE_STOP and SU_DRIVE_STOP. No window caps a figure.
Run by signoff (`signoff sim signoff/mystrobe.toml ilfd --corner tt`), which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_CORNER and SIGNOFF_COIL_L. --jobs N runs N decks at once
(development; sign-off uses one); --bands and --codes take subsets (development; --codes also the start-up runs').
Sign-off runs the bench in two parts (signoff/mystrobe.toml): bench ilfd with --no-startup (the settle, free and edge
runs and the margin, row ilfd_margin) and bench ilfd_start with --startup-only (the start-up runs alone, from the
joint table's codes and bands as the whole bench takes them; no free or edge runs, no margin, no csv files but
ilfd_mode.csv; row ilfd_start_mode), so that two runs of about 55 and 12 minutes share the machine in place of one
of about 67. Development only: --startup-kinds free|drive one kind of the start-up runs, --startup-kick-ma the
kick's amplitude (0: no kick), --startup-ns their lengths.
"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import SimFailed, bias_cell, ic_card, inner_nodes, run_ngspice  # noqa: E402
from spice import mean_over as _mean_over  # noqa: E402
from netlist import CELL_LOAD_CK, BenchError, port_nets, read_subckts, subckt_ports  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STEP = 1 / (6.4e9 * 50)             # 50 steps a 6.4 GHz cycle
VEDGE = 0.3                         # band edges at vint 0.3 V and vdd - 0.3 V
DV_IN = 0.3                         # vprop step toward the band's inside (step A)
BEYOND = 50e6                       # step B: the VCO this far beyond the edge (>= 40 MHz at every corner, printed)
LDIFF = 1e-9                        # coil_vco's differential inductance before coil_l: sizes step B's capacitor
T_START = 4e-9                      # VCO grown from its kick and the ILFD pulled in
SETTLE = 2.5e-9                     # after each step
WIN = 2e-9                          # read window: ~13 VCO cycles, ~6 ILFD cycles
RAMP = 0.2e-9
FREE_START, FREE_WIN = 4e-9, 3e-9   # free-running, from the settled start: ~10 cycles
SETTLE_STOP = 40e-9                 # a settle run: 40 ns from the DC operating point, its slow nodes' voltages
SETTLE_AVG = 4e-9                   # taken as their mean over whole ILFD periods in its last 4 ns
SETTLE_CELLS = {"Xv": "vco", "Xb": "vco_buf", "Xd": "ilfd", "Xco": "c2c", "Xcd": "c2c"}
                                    # (a settle run's, at another code, started code 15 free 300 MHz off at tt)
SETTLE_BAND = 7                     # the settle runs' band (mid-range), its table code
SETTLE_TOP = ("ct", "ibv", "ibb", "ibi")   # the VCO's centre tap and the three mirror gates, as the deck names them
PHY_LOAD = "100f"                   # the output converter's load, a side (the PHY's, as the stress bench has it)
LOCK_TOL = 5e-4                     # 2 f_ilfd = f_vco within 1.6 MHz (the bias networks still settle: see step E2)
PHASE_SPAN = math.radians(20)       # and the phase within a window spans less than this
KICK_STRONG = "PULSE(0 4m 20p 10p 10p 60p 1)"   # free and edge runs: ~0.24 V on the ILFD tank, near its swing
# Start-up runs (design review R21): from a SMALL kick, which mode does the ILFD start in?
# The kick: 0.2 mA for 20 ps (10 ps edges), ~6 fC, ~6 mV on the ~1 pF differential tank: tens of times below the
# swing and the pairs' overdrive, so both modes start small-signal and the one with more loop gain wins (the 4 mA
# kick of the other runs, ~0.24 V, already sits near the final swing and would choose the mode itself). Its
# spectrum is flat within 10 % to 7.5 GHz (sinc of 30 ps), so it favours neither mode.
KICK_SMALL = "PULSE(0 0.2m 20p 10p 10p 20p 1)"
MODE_MAIN = (2.4e9, 4.2e9)          # the intended mode: 2.85..3.8 GHz over codes and corners
MODE_SECOND = (5.5e9, 18e9)         # the L1-L2 mode: near 7.3..7.6 GHz at codes 10..12 (R21), but it follows the
                                    # bank: 6.4 GHz (ss_hot) .. 6.8 GHz (ff_cold) at code 15 up to 16.5..17.3 GHz at
                                    # code 0 (AC at vint vdd - 0.3 V); 5.5 GHz: a Hann lobe (1 GHz) above 4.2 GHz
MODE_HARM = 5                       # the main tone's harmonics 2..5 (up to 19 GHz) are removed before reading it
MODE_MARGIN_DB = 20                 # intended: the second part at least this far below the main, late window
MODE_SEEN_DB = -40                  # the second mode's frequency is reported where its part is above this
MODE_WIN = 2e-9                     # read windows: ~6 cycles of the main tone, 500 MHz bins
MODE_MIN_WIN = 2e-9                 # shorter windows raise (a Hann main lobe, 2/W, must not span 4.2..5.5 GHz)
HARM_LIMIT_DB = {2: -40, 3: 0, 4: -40, 5: 0}   # a "harmonic" of the main tone stronger than this (dB against it)
                                    # is read as the second mode: the differential tank cancels even ones (the 2nd
                                    # measured at -74 dB and below); odd ones are large (the 3rd up to -18.6 dB driven)
                                    # and only one above the tone itself is no harmonic
MODE_MIN_RMS = 1e-3                 # a window quieter than this (V rms) holds no oscillation to read
MODE_DT = 2e-12                     # the read's uniform grid (the simulator's step is 3.125 ps at most)
SU_FREE_STOP = 7e-9                 # undriven run: 90 % by 4.5 ns at ss_hot (code 15), then the late window
SU_DRIVE_STOP = 10e-9               # driven: the VCO's growth and the ILFD's pull-in, 90 % by 7.5 ns at ss_hot (code 14)
SU_FREE_STEP = 2 * STEP             # undriven: 6.25 ps, 40+ steps a main-mode cycle, 9 of a 17 GHz one (trap neither
                                    # damps nor grows a mode; measured: same growth and levels as 3.125 ps, f -0.1 %)
SU_RETRY = 4e-9                     # a run still growing, or not in the intended mode, over its late window is rerun
                                    # once this much longer (the rerun's reading stands)


# ---------------------------------------------------------------- netlist and decks

def instance(name, cell, ports, nets):
    missing = [p for p in ports if p not in nets]
    if missing:
        raise BenchError(f"{cell}: no net for port(s) {', '.join(missing)} (ports: {' '.join(ports)})")
    return f"{name} {' '.join(nets[p] for p in ports)} {cell}"


def bits(code):
    return [(code >> i) & 1 for i in range(4)]


def deck(args, ports, name, band, code, inj, vint, vco_on, vprop_pwl, t_stop, cx_pwl="0 0 1 0",
         ilfd_kick=KICK_STRONG, step=STEP, ic=None, save=None, t_save=0.0):
    vdd = args.vdd
    lvl = lambda b: f"{vdd if b else 0}"
    b, c, k = bits(band), bits(code), [(inj >> i) & 1 for i in range(2)]
    vco_nets = {"tp": "tp", "tn": "tn", "ct": "ct", "vint": "vint", "vprop": "vprop", "ib": "ibv", "en": "env",
                "vdd": "vdd", "vss": "0", **{f"b{i}": f"b{i}" for i in range(4)}}
    ct = "ct" if "ct" in ports["vco"] else "vdd"
    ilfd_nets = {"op": "op", "on": "on", "injp": "injp", "injn": "injn", "ljp": "ljp", "ljn": "ljn", "l2p": "l2p",
                 "l2n": "l2n", "vint": "vint", "ib": "ibi", "en": "en", "vdd": "vddi", "vss": "0",
                 **{f"c{i}": f"c{i}" for i in range(4)}, "k0": "k0", "k1": "k1"}
    lines = [f"* ilfd bench: {name}",
             f'.include "{args.header}"', f'.include "{args.netlist}"',
             "Vdd vdd 0 {vdd}", "Vddi vddi 0 {vdd}", "Ven en 0 {vdd}", f"Venv env 0 {lvl(vco_on)}",
             # the bias cell at the corner, wired as the top wires it: ib_vco, ib_buf and ib_ilfd into the three
             # ib pins through the ammeters Vmiv, Vmib, Vmii (the ILFD's power counts i(Vmii) with its own supply)
             bias_cell({"bias": (ports["bias"], [])}, port_nets, {"ib_vco": "ibv", "ib_buf": "ibb", "ib_ilfd": "ibi"}
                       ).rstrip("\n"),
             f"Vint vint 0 {vint:.5f}", f"Vprop vprop 0 PWL({vprop_pwl})"]
    lines += [f"Vb{i} b{i} 0 {lvl(b[i])}" for i in range(4)]
    lines += [f"Vc{i} c{i} 0 {lvl(c[i])}" for i in range(4)]
    lines += [f"Vk{i} k{i} 0 {lvl(k[i])}" for i in range(2)]
    lines += [instance("Xv", "vco", ports["vco"], vco_nets),
              instance("Xlv", "coil_vco", ports["coil_vco"], {"p": "tp", "n": "tn", "ct": ct}),
              instance("Xb", "vco_buf", ports["vco_buf"], {"inp": "tp", "inn": "tn", "outp": "injp", "outn": "injn",
                                                           "ib": "ibb", "en": "en", "vdd": "vdd", "vss": "0"}),
              instance("Xd", "ilfd", ports["ilfd"], ilfd_nets),
              instance("Xl", "coil_ilfd", ports["coil_ilfd"], {"l1p": "op", "l1n": "on", "l2p": "l2p", "l2n": "l2n",
                                                               "ljp": "ljp", "ljn": "ljn"}),
              # the two converters on the tank, as the top has them: the PHY's into its 100 fF a side, the
              # divider's into the toggle flop's clock load on ck and its matched dummy on ckb (the stress bench's)
              instance("Xco", "c2c", ports["c2c"], {"inp": "op", "inn": "on", "outp": "outp", "outn": "outn",
                                                    "en": "en", "vdd": "vdd", "vss": "0"}),
              instance("Xcd", "c2c", ports["c2c"], {"inp": "op", "inn": "on", "outp": "ck", "outn": "ckb",
                                                    "en": "en", "vdd": "vdd", "vss": "0"}),
              f"Coutp outp 0 {PHY_LOAD}", f"Coutn outn 0 {PHY_LOAD}",
              f"Cck ck 0 {CELL_LOAD_CK}", f"Cckb ckb 0 {CELL_LOAD_CK}",
              # kicks: a short current pulse across each tank starts it (no .ic: the tank DC is the cell's own)
              "Ikv tn tp PULSE(0 2m 20p 10p 10p 40p 1)",
              *([f"Iki on op {ilfd_kick}"] if ilfd_kick else []),
              # step B: an ideal capacitor across the VCO tank (bench only), its value v(cx) in fF
              f"Vcx cx 0 PWL({cx_pwl})",
              "Bcx tp tn I = v(cx)*1e-15*ddt(v(tp)-v(tn))",
              ".options method=trap",
              # a settled start (design review R31): the slow nodes given the voltages a settle run ends at
              *([ic_card(ic).rstrip()] if ic else []),
              f".tran {step:.4e} {t_stop:.4e} {t_save:.4e} {step:.4e}",
              ".control", "run",
              "let dv = v(tp)-v(tn)", "let di = v(op)-v(on)", "let cm = (v(op)+v(on))/2",
              "let ii = i(vddi)-i(vmii)",           # the ILFD's supply current with its ib (negative: drawn)
              f"wrdata {name}.dat dv di cm v(xd.gp) v(xd.gpb) v(xd.cmx) ii",
              *([f"wrdata {name}_nodes.dat di " + " ".join(f"v({n})" for n in save)] if save else []),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(args, name, text):
    folder = Path(args.dir)
    try:
        run_ngspice(text, name, folder)
    except SimFailed as error:
        raise BenchError(str(error)) from None
    data = folder / f"{name}.dat"
    if not data.exists():
        raise BenchError(f"{name}: no waveform written")
    cols = [[] for _ in range(8)]
    for line in data.read_text().split("\n"):
        words = line.split()
        if len(words) >= 14:
            cols[0].append(float(words[0]))
            for j in range(7):
                cols[j + 1].append(float(words[2 * j + 1]))
    if len(cols[0]) < 100:
        raise BenchError(f"{name}: waveform too short ({len(cols[0])} points)")
    return cols


# ---------------------------------------------------------------- waveform measures

def rising(t, v):
    out = []
    for i in range(1, len(t)):
        if v[i - 1] < 0 <= v[i] and v[i] != v[i - 1]:
            out.append(t[i - 1] - v[i - 1] * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
    return out


def mean_over(t, v, t0, t1):
    try:
        return _mean_over(t, v, t0, t1)
    except SimFailed as error:
        raise BenchError(str(error)) from None


def freq(edges):
    return (len(edges) - 1) / (edges[-1] - edges[0]) if len(edges) > 2 else float("nan")


def step_read(cols, t0, t1):
    """VCO and ILFD frequency, lock and phase over [t0, t1]."""
    t, dv, di = cols[0], cols[1], cols[2]
    tv = [x for x in rising(t, dv) if t0 - 0.5e-9 <= x <= t1]
    ti = [x for x in rising(t, di) if t0 <= x <= t1]
    fv, fi = freq([x for x in tv if x >= t0]), freq(ti)
    res = {"fv": fv, "fi": fi, "locked": False, "phi": float("nan"), "beat": abs(fi - fv / 2)}
    if not (fv > 1e9 and fi > 5e8) or len(ti) < 4:
        return res
    counts = [sum(1 for x in tv if a <= x < b) for a, b in zip(ti, ti[1:])]
    res["locked"] = all(n == 2 for n in counts) and abs(2 * fi / fv - 1) < LOCK_TOL
    tvco = 1 / fv
    sx = sy = 0.0
    angs = []
    for x in ti:
        prev = [y for y in tv if y <= x]
        if not prev:
            continue
        ang = 2 * math.pi * ((x - prev[-1]) / tvco % 1.0)
        angs.append(ang)
        sx, sy = sx + math.cos(ang), sy + math.sin(ang)
    res["phi"] = math.atan2(sy, sx)
    span = max(abs(wrap(a - res["phi"])) for a in angs) * 2 if angs else math.inf
    res["locked"] = res["locked"] and span < PHASE_SPAN
    return res


def read_mode(t, v, t0, t1):
    """Which mode v (the ILFD tank, op - on) oscillates in over [t0, t1] (design review R21).

    v is resampled on a uniform MODE_DT grid, the mean removed and a Hann window applied; its DFT (zero-padded FFT,
    3.8 MHz bins) gives the main part, the energy in MODE_MAIN (2.4..4.2 GHz, the intended mode at every code and corner) and
    the main tone f_main (the peak there, refined). The tone and its harmonics 2..MODE_HARM (exactly at k f_main:
    the drive's own f_vco = 2 f_main when the ILFD divides) are removed by a Hann-weighted least-squares fit;
    the second part is the residual's energy in MODE_SECOND (5.5..18 GHz, where the L1-L2 mode lies at one code
    or another), at f_second (its peak). A "harmonic" above HARM_LIMIT_DB[k] of the tone is not removed (no tank
    oscillation has one: it is the second mode near a multiple of the main tone, whose fit it would enter, or at a
    multiple of a weak main peak). Returned: second_db = 10 log10(second / main),
    f_main, f_second, h2_db and h3_db (the harmonics' power against the tone's), amp (the tone's amplitude, V).
    Raises BenchError when the window is shorter than MODE_MIN_WIN (a 2.4 GHz tone would not resolve from the
    second band), lies outside the waveform, holds too few points or no signal."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t1 - t0 >= MODE_MIN_WIN * (1 - 1e-9)):
        raise BenchError(f"mode window {(t1 - t0) * 1e9:.3f} ns is shorter than {MODE_MIN_WIN * 1e9:.2f} ns")
    if len(t) < 2 or t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise BenchError(f"mode window {t0 * 1e9:.3f}..{t1 * 1e9:.3f} ns outside the waveform")
    inside = np.count_nonzero((t >= t0) & (t <= t1))
    if inside < (t1 - t0) / MODE_DT / 4:
        raise BenchError(f"mode window {t0 * 1e9:.3f}..{t1 * 1e9:.3f} ns holds only {inside} points")
    n = int(round((t1 - t0) / MODE_DT)) + 1
    x = np.linspace(t0, t1, n)
    y = np.interp(x, t, v)
    y = y - y.mean()
    w = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / (n - 1))
    tau = x - t0

    def dft(sig, freqs):
        return np.exp(-2j * np.pi * np.outer(freqs, tau)) @ (w * sig)

    nfft = 1 << max(17, int(n - 1).bit_length())                # zero-padded: 3.8 MHz bins at MODE_DT = 2 ps
    grid = np.fft.rfftfreq(nfft, MODE_DT)
    spec = np.abs(np.fft.rfft(w * y, nfft)) ** 2
    in_main = (grid >= MODE_MAIN[0]) & (grid <= MODE_MAIN[1])
    in_second = (grid >= MODE_SECOND[0]) & (grid <= MODE_SECOND[1])
    e_main = spec[in_main].sum()
    rms = float(np.sqrt(np.mean(y * y)))
    if not (rms >= MODE_MIN_RMS and e_main > 0):
        raise BenchError(f"mode window {t0 * 1e9:.3f}..{t1 * 1e9:.3f} ns holds no signal ({rms * 1e3:.3g} mV rms)")
    k = int(np.argmax(np.where(in_main, spec, -1.0)))
    lo, hi = grid[max(k - 1, 0)], grid[min(k + 1, len(grid) - 1)]
    for _ in range(40):                                         # golden-section refine of the peak
        m1, m2 = lo + 0.382 * (hi - lo), lo + 0.618 * (hi - lo)
        if abs(dft(y, [m1])[0]) > abs(dft(y, [m2])[0]):
            hi = m2
        else:
            lo = m1
    f_main = 0.5 * (lo + hi)
    cols = [np.ones(n)]
    for h in range(1, MODE_HARM + 1):
        cols += [np.cos(2 * np.pi * h * f_main * tau), np.sin(2 * np.pi * h * f_main * tau)]
    a = np.array(cols).T
    sw = np.sqrt(w)
    floor = lambda r: 10 * math.log10(max(r, 1e-30))

    def fit(keep):
        coef = np.linalg.lstsq(a[:, keep] * sw[:, None], y * sw, rcond=None)[0]
        return coef, y - a[:, keep] @ coef

    every = list(range(2 * MODE_HARM + 1))
    coef, resid = fit(every)
    p = [0.5 * (coef[2 * h - 1] ** 2 + coef[2 * h] ** 2) for h in range(1, MODE_HARM + 1)]
    h_db = [floor(x / p[0]) if p[0] > 0 else 300.0 for x in p[1:]]
    # a tone at k f_main above HARM_LIMIT_DB[k] is no harmonic of the tank's oscillation: the second mode near a
    # multiple of the main tone, or at a multiple of a weak main peak; it stays in the residual. (A second-mode
    # tone within ~0.5 GHz of 3 or 5 f_main and below the tone can't be told from the harmonic in a 2 ns window:
    # it is read as the harmonic, h3_db.)
    keep = [0, 1, 2] + [c for h in range(2, MODE_HARM + 1) if h_db[h - 2] < HARM_LIMIT_DB[h]
                        for c in (2 * h - 1, 2 * h)]
    if len(keep) < len(every):
        resid = fit(keep)[1]
    rspec = np.abs(np.fft.rfft(w * resid, nfft)) ** 2
    e_second = rspec[in_second].sum()
    return {"second_db": floor(e_second / e_main), "f_main": f_main,
            "f_second": float(grid[in_second][int(np.argmax(rspec[in_second]))]),
            "h2_db": h_db[0], "h3_db": h_db[1], "amp": math.sqrt(2 * p[0])}


def intended(reading, divides=None):
    """The ILFD is in its intended mode: the second part at least MODE_MARGIN_DB below the main over the late
    window, and (driven runs) the ILFD dividing, 2 f_ilfd = f_vco (step_read, as the edge runs)."""
    return reading["second_db"] <= -MODE_MARGIN_DB and divides in (None, True)


def envelope(t, v, span=0.5e-9):
    """[(t_end, max |v| over the span before it)] on consecutive spans from the waveform's start (a span ending
    at the waveform's last point is left out)."""
    out, t_next = [], t[0] + span
    peak = 0.0
    for i in range(len(t)):
        if t[i] > t_next:
            out.append((t_next, peak))
            peak, t_next = 0.0, t_next + span
        peak = max(peak, abs(v[i]))
    return out


def wrap(a):
    return (a + math.pi) % (2 * math.pi) - math.pi


def fit_law(points):
    """points: [(D, phi, tau)] of the locked steps (D = f_in/2 - f_free in Hz, tau = the step's time less E's).
    Least squares of phi = phi0 + asin(D/fL) + d tau: d takes up the slow drift of the ILFD's bias networks
    (the VCO's and the ILFD's), which steps E and E2 (same vprop, ~13 ns apart) expose; with two
    points, d = 0 and the fit is exact."""
    dmax = max(abs(d) for d, _, _ in points)
    use_drift = len(points) >= 3

    def cost(fl):
        s = [p - math.asin(d / fl) for d, p, _ in points]
        s = [s[0] + wrap(x - s[0]) for x in s]
        taus = [tau for _, _, tau in points]
        n = len(s)
        if use_drift:
            mt, ms = sum(taus) / n, sum(s) / n
            stt = sum((x - mt) ** 2 for x in taus)
            drift = sum((x - mt) * (y - ms) for x, y in zip(taus, s)) / stt if stt > 0 else 0.0
            phi0 = ms - drift * mt
        else:
            drift, phi0 = 0.0, sum(s) / n
        return sum((y - phi0 - drift * x) ** 2 for x, y in zip(taus, s)), phi0, drift

    grid = [dmax * (1 + 1e-6) * (1.02 ** k) for k in range(400)]   # up to ~2700 x dmax
    best = min(grid, key=lambda fl: cost(fl)[0])
    lo, hi = best / 1.02, best * 1.02
    for _ in range(60):                                             # golden-section refine
        m1, m2 = lo + 0.382 * (hi - lo), lo + 0.618 * (hi - lo)
        if cost(max(m1, dmax * (1 + 1e-9)))[0] < cost(max(m2, dmax * (1 + 1e-9)))[0]:
            hi = m2
        else:
            lo = m1
    fl = max(0.5 * (lo + hi), dmax * (1 + 1e-9))
    c, phi0, drift = cost(fl)
    dof = max(1, len(points) - (3 if use_drift else 2))
    return fl, phi0, math.sqrt(c / dof), drift


# ---------------------------------------------------------------- runs

def slow_nodes(netlist_text):
    """The nodes a settle run hands on: every internal node of the VCO, its buffer, the ILFD and the two
    converters (the AC-coupled gates, the bias and mirror nodes; ngspice's names, e.g. xd.gp), and the deck's
    nets SETTLE_TOP. Left out: an extraction's floating wiring nets (net_*) and the banks' bottom plates and their
    bias (BANK_NODE: a0..a3, b0..b3, c0..c3, bb0..bb3 of the VCO and the ILFD), whose DC follows each run's own
    band or code, not the settle run's."""
    try:
        return list(SETTLE_TOP) + inner_nodes(read_subckts(netlist_text), SETTLE_CELLS)
    except SimFailed as error:
        raise BenchError(str(error)) from None


def settle_run(args, ports, nodes, driven, band, code, inj, vint, tag):
    """One settle run (design review R31): the chain from its DC operating point for SETTLE_STOP, undriven (the
    VCO off, as the free runs) or driven (the VCO on band BAND at vprop = vcm, as an edge run at its edge), ILFD
    code CODE, vint VINT. Returned: {node: voltage}, each node's mean over the whole ILFD periods of the last
    SETTLE_AVG, what the slow networks settle to with the tanks at full swing; the free and edge runs at that
    vint start from them (.ic). Raises BenchError when the ILFD does not oscillate there or a node is missing."""
    name = f"settle_{'drive' if driven else 'free'}_{tag}"
    vcm = args.vdd / 2
    text = deck(args, ports, name, band, code, inj, vint, driven, f"0 {vcm:.4f} 1 {vcm:.4f}", SETTLE_STOP,
                save=nodes, t_save=SETTLE_STOP - SETTLE_AVG - 0.2e-9)
    run_deck(args, name, text)
    data = Path(args.dir) / f"{name}_nodes.dat"
    if not data.exists():
        raise BenchError(f"{name}: no node voltages written")
    rows = [[float(w) for w in line.split()] for line in data.read_text().split("\n") if line.strip()]
    if len(rows) < 100 or any(len(r) != 2 * (len(nodes) + 1) for r in rows):
        raise BenchError(f"{name}: node voltages unreadable ({len(rows)} rows)")
    t = [r[0] for r in rows]
    edges = [x for x in rising(t, [r[1] for r in rows]) if x >= SETTLE_STOP - SETTLE_AVG]
    if len(edges) < 5:
        raise BenchError(f"{name}: the ILFD does not oscillate over the settle run's last {SETTLE_AVG * 1e9:g} ns")
    out = {}
    for j, n in enumerate(nodes):
        v = mean_over(t, [r[2 * j + 3] for r in rows], edges[0], edges[-1])
        if not math.isfinite(v):
            raise BenchError(f"{name}: node {n} has no finite mean")
        out[n] = v
    print(f"  settle {'driven band ' + str(band) if driven else 'undriven'} code {code} vint {vint:.3f} V: "
          f"{len(nodes)} nodes over {(edges[-1] - edges[0]) * 1e9:.2f} ns, ILFD {freq(edges) / 1e9:.5f} GHz, "
          f"injector gate {out.get('xd.gp', float('nan')):.4f} V", flush=True)
    return out


def free_run(args, ports, code, inj, vint, tag, ic=None):
    name = f"free_c{code}_{tag}"
    t_stop = FREE_START + FREE_WIN
    cols = run_deck(args, name, deck(args, ports, name, 0, code, inj, vint, False,
                                     f"0 {args.vdd / 2:.4f} 1 {args.vdd / 2:.4f}", t_stop, ic=ic))
    ti = [x for x in rising(cols[0], cols[2]) if x >= FREE_START]
    half = FREE_START + FREE_WIN / 2
    fa, fb = freq([x for x in ti if x < half]), freq([x for x in ti if x >= half])
    f = freq(ti)
    if not f > 1e9:
        raise BenchError(f"{name}: the ILFD did not oscillate free (code {code}, vint {vint:.3f} V)")
    return {"code": code, "vint": vint, "f_free": f, "drift": fb - fa}


def edge_run(args, ports, band, code, inj, edge, f_est, ic=None):
    vdd = args.vdd
    vint = VEDGE if edge == "lo" else vdd - VEDGE
    vcm = vdd / 2
    inside = +1 if edge == "lo" else -1                 # vprop up raises f: the band's inside is up from its low edge
                                                        # (and a capacitor added lowers f: beyond the low edge)
    t1 = T_START + WIN
    t2 = t1 + RAMP + SETTLE + WIN
    t3 = t2 + RAMP + SETTLE + WIN
    t4 = t3 + RAMP + SETTLE + WIN
    va = vcm + inside * DV_IN
    pwl = f"0 {va:.4f} {t1:.4e} {va:.4f} {t1 + RAMP:.4e} {vcm:.4f} 1 {vcm:.4f}"
    # step B: df/f = -dC/(2C), C = 1/((2 pi f)^2 L): dC = 2 df / ((2 pi)^2 f^3 L), from the band's tt edge;
    # step E2: the capacitor out again, back at the edge
    cx = inside * 2 * BEYOND / ((2 * math.pi) ** 2 * f_est ** 3 * LDIFF * args.coil_l) * 1e15
    cx_pwl = f"0 0 {t2:.4e} 0 {t2 + RAMP:.4e} {cx:.4f} {t3:.4e} {cx:.4f} {t3 + RAMP:.4e} 0 1 0"
    name = f"edge_b{band}_{edge}"
    cols = run_deck(args, name, deck(args, ports, name, band, code, inj, vint, True, pwl, t4, cx_pwl, ic=ic))
    steps = [step_read(cols, t - WIN, t) for t in (t1, t2, t3, t4)]
    for s, t in zip(steps, (t1, t2, t3, t4)):
        s["tau"] = t - t2
    t, cm, gp, gpb, cmx, ii = cols[0], cols[3], cols[4], cols[5], cols[6], cols[7]
    w0, w1 = T_START, t4
    bias = {"cm": mean_over(t, cm, w0, w1), "gp": mean_over(t, gp, w0, w1), "gpb": mean_over(t, gpb, w0, w1),
            "cmx": mean_over(t, cmx, w0, w1), "p_mw": -mean_over(t, ii, w0, w1) * vdd * 1e3}
    return {"band": band, "code": code, "inj": inj, "edge": edge, "vint": vint, "steps": steps, "bias": bias}


def margin_of(run, f_free):
    a, e, b, e2 = run["steps"]
    # the band edge: the VCO at E and at E2 (its own bias still settles by a few MHz): the one nearer the band's
    # inside, the smaller margin
    f_edge = min(e["fv"], e2["fv"]) if run["edge"] == "lo" else max(e["fv"], e2["fv"])
    locked = [(s["fv"] / 2 - f_free, s["phi"], s["tau"]) for s in (a, e, b, e2) if s["locked"]]
    method, rms, drift = "phase", 0.0, 0.0
    if len(locked) >= 2:
        fl, phi0, rms, drift = fit_law(locked)
    else:
        first = next((s for s in (a, e, b) if not s["locked"]), None)
        d = first["fv"] / 2 - f_free
        if not (abs(d) > first["beat"]):
            raise BenchError(f"band {run['band']} {run['edge']}: fewer than two locked steps and no beat to read")
        fl, phi0, method = math.sqrt(d * d - first["beat"] ** 2), float("nan"), "beat"
    if run["edge"] == "lo":
        margin = f_edge - 2 * (f_free - fl)
    else:
        margin = 2 * (f_free + fl) - f_edge
    # step B's measured step beyond the edge, signed: positive when the VCO went beyond it (down from the low
    # edge, up from the high one), whether or not the ILFD locked there
    beyond = f_edge - b["fv"] if run["edge"] == "lo" else b["fv"] - f_edge
    return {"f_edge": f_edge, "fl": fl, "phi0": phi0, "rms": rms, "drift": drift, "method": method,
            "margin": margin, "beyond": beyond, "locked": [s["locked"] for s in (a, e, b, e2)]}


def direct_figure(beyond, locked):
    """What an edge run showed directly (Hz): BEYOND, step B's measured step beyond the edge, when the ILFD
    locked at E, B and E2 (LOCKED: steps A, E, B, E2), so the run saw it divide from the edge out to B; else 0,
    the run showed no lock beyond the edge, which fails the row whatever the law says. A locked B that did not
    go beyond the edge counts as its (negative) step."""
    _, e, b, e2 = locked
    return beyond if (e and b and e2) else 0.0


def least_margin(edges):
    """The row's figure from the per-edge results, no simulation: EDGES is [{"band", "edge" ("lo" or "hi"),
    "margin" (the law's margin, Hz), "beyond" (step B's measured step beyond the edge, Hz), "locked" (A, E, B,
    E2)}] in the bench's order. Each edge takes min(law, direct) (direct_figure; a tie counts as the law's);
    the least over all edges is the row's figure, the first such edge in EDGES on a tie. Returned: "edges" (one
    {"band", "edge", "law", "direct", "margin", "source"} an input edge, source 0 law, 1 direct), "law",
    "direct" and "margin" (each the edge at the least of that figure, the first on a tie). Raises ValueError
    when EDGES is empty or a law margin or step is not a finite number (a margin that can't be formed is never a
    pass)."""
    out = []
    for x in edges:
        law, beyond = float(x["margin"]), float(x["beyond"])
        if not (math.isfinite(law) and math.isfinite(beyond)):
            raise ValueError(f"band {x['band']} {x['edge']}: law margin {law} or step beyond {beyond} not finite")
        direct = direct_figure(beyond, x["locked"])
        out.append({"band": x["band"], "edge": x["edge"], "law": law, "direct": direct,
                    "margin": min(law, direct), "source": 0 if law <= direct else 1})
    if not out:
        raise ValueError("no edge runs to take a margin from")
    least = lambda key: min(out, key=lambda r: r[key])          # min keeps the first of equal ones
    return {"edges": out, "law": least("law"), "direct": least("direct"), "margin": least("margin")}


def startup_run(args, ports, code, band, inj, driven, kick, t_stop, side=1, retry=True):
    """One start-up run (design review R21): the ILFD kicked small at code CODE, vint at vdd - VEDGE (the tank at
    its highest: rising vint lowers the varactor's capacitance, so both modes sit highest, the main one nearest
    the second). Undriven: the VCO disabled, as the free runs. Driven: the VCO on band BAND from its own kick,
    vprop = vcm + DV_IN (the VCO at the top of its band, as far up as step A of the edge runs goes), so the input
    is the highest the band gives; the ILFD kicked small at the same instant. Mode read over an early window
    (from where the ILFD's envelope first reaches half its final value) and a late one (the run's last MODE_WIN);
    driven runs must also divide over the late window (step_read, as the edge runs). A run still growing into
    its late window (a slower corner or a drawn core) is rerun once SU_RETRY longer, then fails; a run not in the
    intended mode is rerun once SU_RETRY longer (a slow pull-in), and its rerun's reading stands."""
    vdd = args.vdd
    vint = vdd - VEDGE
    vprop = vdd / 2 + (DV_IN * side if driven else 0.0)
    name = f"start_{'drive' if driven else 'free'}_c{code}" + (f"_b{band}" if driven else "")
    cols = run_deck(args, name, deck(args, ports, name, band, code, inj, vint, driven,
                                     f"0 {vprop:.4f} 1 {vprop:.4f}", t_stop, ilfd_kick=kick,
                                     step=STEP if driven else SU_FREE_STEP))
    t, di = cols[0], cols[2]
    if t[-1] < t_stop * (1 - 1e-6):
        raise BenchError(f"{name}: waveform ends at {t[-1] * 1e9:.3f} ns, not {t_stop * 1e9:.3f} ns")
    env = envelope(t, di)
    final = env[-1][1]
    if not final > 0.05:
        raise BenchError(f"{name}: the ILFD did not start (late peak {final * 1e3:.1f} mV a differential)")
    t_half = next(te for te, pk in env if pk >= 0.5 * final)
    t_grow = next(te for te, pk in env if pk >= 0.9 * final)   # the span's end: a bound on the growth time
    t_late = t_stop - MODE_WIN
    if t_grow > t_late:
        if not retry:
            raise BenchError(f"{name}: still growing into the late window ({t_grow * 1e9:.2f} ns > "
                             f"{t_late * 1e9:.2f} ns) after a rerun {SU_RETRY * 1e9:g} ns longer")
        print(f"  {name}: still growing into the late window ({t_grow * 1e9:.2f} ns > {t_late * 1e9:.2f} ns): "
              f"rerun {SU_RETRY * 1e9:g} ns longer", flush=True)
        return startup_run(args, ports, code, band, inj, driven, kick, t_stop + SU_RETRY, side, retry=False)
    early = read_mode(t, di, max(t_half - 0.5e-9, 0.0), min(max(t_half - 0.5e-9, 0.0) + MODE_WIN, t_stop))
    late = read_mode(t, di, t_late, t_stop)
    res = {"name": name, "code": code, "band": band, "driven": driven, "vint": vint, "vprop": vprop,
           "early": early, "late": late, "t_grow": t_grow, "t_half": t_half, "amp": late["amp"],
           "divides": None, "fv": float("nan")}
    if driven:
        step = step_read(cols, t_late, t_stop)
        res["divides"], res["fv"] = step["locked"], step["fv"]
    res["ok"] = intended(late, res["divides"])
    res["rerun"] = not retry
    if not res["ok"] and retry:
        # a slow pull-in (ss_hot, codes 12 and 14 driven: the ILFD starts near its own frequency and locks after
        # ~9 ns) is not a wrong mode: the judgement is where the run lands, so read it again later
        print(f"  {name}: not in the intended mode over {t_late * 1e9:.1f}..{t_stop * 1e9:.1f} ns (second "
              f"{late['second_db']:.1f} dB, {'divides' if res['divides'] else 'does not divide'}): rerun "
              f"{SU_RETRY * 1e9:g} ns longer", flush=True)
        return startup_run(args, ports, code, band, inj, driven, kick, t_stop + SU_RETRY, side, retry=False)
    return res


def startup_jobs(table, codes):
    """(code, band) of the driven runs. A code the table uses: the highest band using it (the input nearest the
    second mode). A code no band uses (0, 1, 14, 15 in today's table): the nearest band, the band of the nearest
    used code at the end facing the code (codes below the used ones sit higher in frequency: band 0's side)."""
    bands_of = {}
    for b in sorted(table):
        bands_of.setdefault(table[b][0], []).append(b)
    jobs = []
    for c in codes:
        u = min(bands_of, key=lambda x: (abs(x - c), x))
        jobs.append((c, max(bands_of[u]) if c > u else min(bands_of[u]), -1 if c > u else 1))
    return jobs


def table_codes(auto, free_by_code, band_mid):
    table = ROOT / "model/table.csv"
    if not auto:
        if not table.exists():
            raise BenchError("model/table.csv does not exist (model/make_table.py writes it; --auto-codes bootstraps)")
        rows = {}
        with table.open() as handle:
            for row in csv.DictReader(r for r in handle if not r.startswith("#")):
                if row.get("band", "").strip().isdigit():
                    rows[int(row["band"])] = (int(row["ilfd_code"]), int(row["inj_bias"]),
                                              float(row["f_lo_ghz"]) * 1e9, float(row["f_hi_ghz"]) * 1e9)
        if sorted(rows) != list(range(16)):
            raise BenchError("model/table.csv does not hold bands 0..15")
        return rows, "model/table.csv"
    return None, "auto"


def startup_section(args, ports, table, inj_of, pool, started):
    """The start-up runs (design review R21): every code undriven and driven, each from a small kick; prints one
    line a run and the mode_* figures, writes ilfd_mode.csv. Returns 0, or 1 when a run failed or could not be
    read (the figures are then not printed: never a zero in their place)."""
    t0 = time.time()
    codes = parse_list(args.codes)
    if args.startup_kick_ma is None:
        kick = KICK_SMALL
    elif args.startup_kick_ma == 0:
        kick = None
    else:
        kick = f"PULSE(0 {args.startup_kick_ma:g}m 20p 10p 10p 20p 1)"
    stop_free, stop_drive = SU_FREE_STOP, SU_DRIVE_STOP
    if args.startup_ns:
        stop_free, stop_drive = (float(x) * 1e-9 for x in args.startup_ns.split(","))
    kinds = set(args.startup_kinds.split(","))
    if not kinds or kinds - {"free", "drive"}:
        print(f"Error: --startup-kinds takes free, drive or both, not {args.startup_kinds}")
        return 1
    jobs = [(c, 0, False, stop_free, 0) for c in codes] if "free" in kinds else []
    jobs += [(c, b, True, stop_drive, side) for c, b, side in startup_jobs(table, codes)] if "drive" in kinds else []
    try:
        runs = list(pool.map(lambda j: startup_run(args, ports, j[0], j[1], inj_of[j[1]], j[2], kick, j[3], j[4]),
                             jobs))
    except BenchError as error:
        print(f"Error: start-up run (R21): {error}")
        return 1
    for r in runs:
        e, l = r["early"], r["late"]
        drive = (f"driven, band {r['band']:2d} vprop {r['vprop']:.3f} V, f_vco {r['fv'] / 1e9:.4f} GHz, "
                 f"{'divides' if r['divides'] else 'DOES NOT DIVIDE'}" if r["driven"] else "undriven")
        print(f"  start code {r['code']:2d} {drive}{' (rerun)' if r['rerun'] else ''}: 90 % by "
              f"{r['t_grow'] * 1e9:.1f} ns, amp {r['amp']:.3f} V; "
              f"early (from {max(r['t_half'] - 0.5e-9, 0) * 1e9:.1f} ns) f {e['f_main'] / 1e9:.4f} GHz second "
              f"{e['second_db']:.1f} dB at {e['f_second'] / 1e9:.2f}; late f {l['f_main'] / 1e9:.4f} GHz second "
              f"{l['second_db']:.1f} dB at {l['f_second'] / 1e9:.2f}, h2 {l['h2_db']:.1f} dB: "
              f"{'intended mode' if r['ok'] else 'WRONG MODE'}", flush=True)
    with open(Path(args.dir) / "ilfd_mode.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["code", "driven", "band", "vint_v", "vprop_v", "f_vco_ghz", "divides", "grow_ns", "amp_v",
                      "early_f_ghz", "early_second_db", "early_f_second_ghz", "late_f_ghz", "late_second_db",
                      "late_f_second_ghz", "late_h2_db", "late_h3_db", "intended"])
        for r in runs:
            e, l = r["early"], r["late"]
            out.writerow([r["code"], int(r["driven"]), r["band"] if r["driven"] else "", f"{r['vint']:.4f}",
                          f"{r['vprop']:.4f}", f"{r['fv'] / 1e9:.6f}" if r["driven"] else "",
                          "" if r["divides"] is None else int(r["divides"]), f"{r['t_grow'] * 1e9:.2f}",
                          f"{r['amp']:.4f}", f"{e['f_main'] / 1e9:.6f}", f"{e['second_db']:.2f}",
                          f"{e['f_second'] / 1e9:.3f}", f"{l['f_main'] / 1e9:.6f}", f"{l['second_db']:.2f}",
                          f"{l['f_second'] / 1e9:.3f}", f"{l['h2_db']:.2f}", f"{l['h3_db']:.2f}", int(r["ok"])])
    worst = max(runs, key=lambda r: r["late"]["second_db"])
    seen = worst["late"]["second_db"] > MODE_SEEN_DB
    for r in runs:
        print(f"mode_{'drive' if r['driven'] else 'free'}_db_c{r['code']} = {r['late']['second_db']:.2f}")
    print(f"mode_second_db_max set by code {worst['code']} {'driven' if worst['driven'] else 'undriven'}")
    print(f"mode_runs = {len(runs)}")
    print(f"mode_reruns = {sum(1 for r in runs if r['rerun'])}")
    print(f"mode_wrong = {sum(1 for r in runs if not r['ok'])}")
    print(f"mode_second_db_max = {worst['late']['second_db']:.2f}")
    print(f"mode_early_second_db_max = {max(r['early']['second_db'] for r in runs):.2f}")
    print(f"mode_f_second_ghz = {worst['late']['f_second'] / 1e9 if seen else 0:.4f}")
    print(f"mode_h2_db_max = {max(r['late']['h2_db'] for r in runs):.2f}")
    print(f"mode_h3_db_max = {max(r['late']['h3_db'] for r in runs):.2f}")
    free_runs = [r for r in runs if not r["driven"]]
    if free_runs:
        print(f"startup_ns_max = {max(r['t_grow'] for r in free_runs) * 1e9:.2f}")
    print(f"mode_wall_s = {time.time() - t0:.1f}")
    if started is not None:
        print(f"wall_s = {time.time() - started:.1f}")
    return 0


def parse_list(text):
    out = []
    for part in text.split(","):
        lo, _, hi = part.partition("-")
        out += list(range(int(lo), int(hi or lo) + 1))
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", ""))
    parser.add_argument("--coil-l", type=float, default=float(os.environ.get("SIGNOFF_COIL_L", "nan")))
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("ILFD_JOBS", "1")))
    parser.add_argument("--auto-codes", action="store_true", default=os.environ.get("ILFD_AUTO_CODES") == "1",
                        help="development: codes from the free-running centres, not model/table.csv")
    parser.add_argument("--bands", default="0-15", help="development: a subset, e.g. 0,7,15")
    parser.add_argument("--codes", default="0-15", help="development: free-running and start-up runs of these "
                        "codes only")
    parser.add_argument("--startup-only", action="store_true",
                        help="the start-up runs alone (no free or edge runs, no margin; of the csv files only "
                        "ilfd_mode.csv): bench ilfd_start")
    parser.add_argument("--no-startup", action="store_true",
                        help="no start-up runs (the settle, free and edge runs and the margin): bench ilfd")
    parser.add_argument("--startup-kick-ma", type=float, default=None,
                        help="development: the ILFD's start-up kick in mA (0: none, the ILFD starts from its DC "
                        "operating point; the VCO's own kick stays, as in the free runs); default 0.2 mA for 20 ps")
    parser.add_argument("--startup-kinds", default="free,drive",
                        help="development: which start-up runs (free: undriven, drive: driven), default both")
    parser.add_argument("--startup-ns", default=None,
                        help="development: start-up run lengths FREE,DRIVE in ns (default "
                        f"{SU_FREE_STOP * 1e9:g},{SU_DRIVE_STOP * 1e9:g})")
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir) or math.isnan(args.vdd) or math.isnan(args.coil_l):
        sys.exit("ilfd.py: needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_COIL_L")
    if args.startup_only and args.no_startup:
        sys.exit("ilfd.py: --startup-only and --no-startup exclude each other")
    bands = parse_list(args.bands)
    started = time.time()
    Path(args.dir).mkdir(parents=True, exist_ok=True)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs))
    try:
        text = Path(args.netlist).read_text()
        ports = {c: subckt_ports(text, c) for c in ("bias", "vco", "coil_vco", "vco_buf", "ilfd", "coil_ilfd",
                                                    "c2c")}
        has_inj = "k0" in ports["ilfd"]
        table, source = table_codes(args.auto_codes, None, None)
        table_all = dict(table) if table else None            # every band: the start-up runs' bands (R21)
        inj_all = {b: (table_all[b][1] if has_inj else 0) for b in table_all} if table_all else None
        print(f"ilfd ports: {' '.join(ports['ilfd'])}; vco ports: {' '.join(ports['vco'])}; codes from {source}")
        if args.startup_only:
            if table is None:
                raise BenchError("--startup-only needs model/table.csv (the driven runs' bands)")
            inj_of = {b: (table[b][1] if has_inj else 0) for b in table}
            return startup_section(args, ports, table, inj_of, pool, started)
        vhi = args.vdd - VEDGE
        codes = parse_list(args.codes)      # every code's free-running range, for the table's choice and the model
        if table:
            inj_of = {b: (table[b][1] if has_inj else 0) for b in bands}
            if not has_inj and any(table[b][1] for b in bands):
                raise BenchError("model/table.csv sets inj_bias but the ilfd cell has no k0 k1 ports")
        else:
            inj_of = {b: 0 for b in bands}
        inj_code = max(inj_of.values()) if inj_of else 0
        # settle runs (design review R31): at each vint end, undriven (code SETTLE_BAND's, as the free runs) and
        # driven (band SETTLE_BAND, as the edge runs); every free and edge run at that end starts from its nodes
        nodes = slow_nodes(text)
        sb = SETTLE_BAND if table is None or SETTLE_BAND in table else min(table)
        s_code = table[sb][0] if table else 7
        s_inj = (table[sb][1] if has_inj else 0) if table else 0
        jobs = [(d, v, tag) for d in (False, True) for v, tag in ((VEDGE, "lo"), (vhi, "hi"))]
        settled = {(d, tag): r for (d, v, tag), r in
                   zip(jobs, pool.map(lambda j: settle_run(args, ports, nodes, j[0], sb, s_code,
                                                           s_inj if j[0] else inj_code, j[1], j[2]), jobs))}
        # free-running runs: every code at both vint ends
        jobs = [(c, v, tag) for c in codes for v, tag in ((VEDGE, "lo"), (vhi, "hi"))]
        free = {}
        for (c, v, tag), res in zip(jobs, pool.map(lambda j: free_run(args, ports, j[0], inj_code, j[1], j[2],
                                                                      settled[(False, j[2])]), jobs)):
            free[(c, tag)] = res
            print(f"  free code {c:2d} vint {v:.3f} V: f_free {res['f_free'] / 1e9:.5f} GHz "
                  f"(drift {res['drift'] / 1e6:+.2f} MHz between halves)", flush=True)
        if table is None:
            # bootstrap: the VCO's band centres are not known before the edge runs; take the plan's 5.80..7.05 GHz
            centre = {b: (7.05e9 - (7.05e9 - 5.80e9) * (b + 0.5) / 16) for b in bands}
            table = {b: (min(codes, key=lambda c: abs(free[(c, "lo")]["f_free"] + free[(c, "hi")]["f_free"]
                                                     - centre[b])), 0, centre[b] - 70e6, centre[b] + 70e6)
                     for b in bands}
        f_est = {(b, e): table[b][2 if e == "lo" else 3] for b in bands for e in ("lo", "hi")}
        jobs = [(b, e) for b in bands for e in ("lo", "hi")]
        runs = list(pool.map(lambda j: edge_run(args, ports, j[0], table[j[0]][0], inj_of[j[0]], j[1],
                                                f_est[(j[0], j[1])], settled[(True, j[1])]), jobs))
    except BenchError as error:
        print(f"Error: {error}")
        return 1
    finally:
        pool.shutdown()

    try:
        for run in runs:
            key = (run["code"], run["edge"])
            if key not in free:
                raise BenchError(f"no free-running run for code {run['code']}")
            m = margin_of(run, free[key]["f_free"])
            run.update(m)
            s = run["steps"]
            print(f"  band {run['band']:2d} {run['edge']} code {run['code']:2d}: edge {m['f_edge'] / 1e9:.4f} GHz, "
                  f"f_free {free[key]['f_free'] / 1e9:.4f}, 2fL {2 * m['fl'] / 1e6:.0f} MHz ({m['method']}, "
                  f"rms {math.degrees(m['rms']):.2f} deg, drift {math.degrees(m['drift']) * 1e-9:+.2f} deg/ns), "
                  f"law margin {m['margin'] / 1e6:.1f} MHz, B {m['beyond'] / 1e6:.1f} MHz beyond, direct "
                  f"{direct_figure(m['beyond'], m['locked']) / 1e6:.1f} MHz; steps "
                  + ", ".join(f"{x['fv'] / 1e9:.4f}{'L' if x['locked'] else 'u'}" for x in s), flush=True)
        try:
            least = least_margin(runs)
        except ValueError as error:
            raise BenchError(str(error)) from None
        for run, e in zip(runs, least["edges"]):
            run["direct"], run["row"], run["source"] = e["direct"], e["margin"], e["source"]
    except BenchError as error:
        print(f"Error: {error}")
        return 1

    folder = Path(args.dir)
    (folder / "ilfd_meta.txt").write_text(
        f"corner = {args.corner}\nvdd = {args.vdd}\ncodes = {source}\nbands = {args.bands}\n"
        f"date = {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}\n"
        f"netlist_note = cells from {args.netlist}\n")
    with open(folder / "ilfd_free.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["code", "edge", "vint_v", "f_free_ghz", "drift_mhz"])
        for (c, tag), r in sorted(free.items()):
            out.writerow([c, tag, f"{r['vint']:.4f}", f"{r['f_free'] / 1e9:.6f}", f"{r['drift'] / 1e6:.3f}"])
    with open(folder / "ilfd_bands.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["band", "edge", "ilfd_code", "inj_bias", "vint_v", "f_edge_ghz", "f_free_ghz", "two_fl_mhz",
                      "margin_mhz", "beyond_mhz", "direct_mhz", "row_mhz", "row_source", "method", "fit_rms_deg",
                      "phi0_deg", "drift_deg_ns", "locked_a_e_b_e2"])
        for r in runs:
            out.writerow([r["band"], r["edge"], r["code"], r["inj"], f"{r['vint']:.4f}", f"{r['f_edge'] / 1e9:.6f}",
                          f"{free[(r['code'], r['edge'])]['f_free'] / 1e9:.6f}", f"{2 * r['fl'] / 1e6:.2f}",
                          f"{r['margin'] / 1e6:.2f}", f"{r['beyond'] / 1e6:.2f}", f"{r['direct'] / 1e6:.2f}",
                          f"{r['row'] / 1e6:.2f}", r["source"], r["method"],
                          f"{math.degrees(r['rms']):.3f}", f"{math.degrees(r['phi0']):.2f}",
                          f"{math.degrees(r['drift']) * 1e-9:.3f}",
                          "".join("L" if x else "u" for x in r["locked"])])

    startup_failed = False
    if args.no_startup:
        print("start-up runs (R21): not run here (--no-startup; bench ilfd_start runs them)")
    elif table_all is not None:
        pool = concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs))
        try:
            startup_failed = startup_section(args, ports, table_all, inj_all, pool, None) != 0
        finally:
            pool.shutdown()
    else:
        print("Error: start-up runs (R21) not run: --auto-codes has no table to take the driven runs' bands from")
        startup_failed = True

    for r in runs:
        n, e = r["band"], r["edge"]
        print(f"margin_{e}_band{n} = {r['margin'] / 1e6:.3f}")
        print(f"fl_{e}_band{n} = {2 * r['fl'] / 1e6:.3f}")
        print(f"beyond_{e}_band{n} = {r['beyond'] / 1e6:.3f}")
        print(f"direct_{e}_band{n} = {r['direct'] / 1e6:.3f}")
        print(f"f_{e}_band{n} = {r['f_edge'] / 1e9:.6f}")
    for b in bands:
        print(f"code_band{b} = {table[b][0]}")
    gps = [r["bias"]["gp"] for r in runs]
    for kind, key in (("law", "law"), ("direct", "direct"), ("row", "margin")):
        w = least[key]
        source = f" (the {('law', 'direct')[w['source']]} figure)" if kind == "row" else ""
        print(f"{kind} margin set by band {w['band']}, {'low' if w['edge'] == 'lo' else 'high'} edge: "
              f"{w[key] / 1e6:.2f} MHz{source}")
    for prefix, key in (("law_margin", "law"), ("direct_margin", "direct")):
        w = least[key]
        print(f"{prefix}_mhz = {w[key] / 1e6:.3f}")
        print(f"{prefix}_band = {w['band']}")
        print(f"{prefix}_edge = {0 if w['edge'] == 'lo' else 1}")
    worst = least["margin"]
    print(f"margin_band = {worst['band']}")
    print(f"margin_edge = {0 if worst['edge'] == 'lo' else 1}")
    print(f"margin_source = {worst['source']}")
    print(f"fit_rms_deg_max = {max(math.degrees(r['rms']) for r in runs):.3f}")
    print(f"inj_gate_v_min = {min(gps):.4f}")
    print(f"inj_gate_v_max = {max(gps):.4f}")
    print(f"inj_vsg_v = {min(r['bias']['cm'] - r['bias']['gp'] for r in runs):.4f}")
    print(f"replica_headroom_v = {min(r['bias']['gpb'] for r in runs):.4f}")
    print(f"feed_headroom_v = {min(args.vdd - r['bias']['cmx'] for r in runs):.4f}")
    print(f"cm_v = {sum(r['bias']['cm'] for r in runs) / len(runs):.4f}")
    print(f"sense_offset_mv = {max((r['bias']['cmx'] - r['bias']['cm'] for r in runs), key=abs) * 1e3:.3f}")
    print(f"ilfd_power_mw = {sum(r['bias']['p_mw'] for r in runs) / len(runs):.4f}")
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"margin_mhz = {worst['margin'] / 1e6:.3f}")
    return 1 if startup_failed else 0


if __name__ == "__main__":
    sys.exit(main())
