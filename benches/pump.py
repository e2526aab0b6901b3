#!/usr/bin/env python3
"""Bench pump: the transistor PFD, bias and both pumps with their filters, the VCO as its measured gain, the PFD
driven as in the chip.

Rows: ref_spur (pump.spur_dbc <= -40 dBc) and static_phase (pump.static_phase_ps <= 40 ps), worst of
vint at 0.3 V, vdd/2 and vdd - 0.3 V (design review R2, R13, R14, R46).

1. VCO gain. Short transient runs of the real VCO with its coil and buffer (the buffer loaded by 40 fF a
   side for the ILFD's injection gates; vint, vprop from ideal sources; the bias cell's ib_vco and ib_buf into
   their ib pins as the top wires them, its other current outputs into 10 kohm): a binary search at
   vint = vprop = vdd/2 for the band nearest 6.4 GHz (the nearer of the two bracketing bands), then on
   that band, at each vint point v_k, f at (v_k -+ 0.05 V, vdd/2) for Kvi and at (v_k, vdd/2 -+ 0.08 V)
   for Kvp and its curvature. The vco's port list is read from its .subckt line in $SIGNOFF_NETLIST, so
   a tank centre-tap port `ct` (a PMOS tail into the coil's centre tap) is wired to the coil's ct.
   Settled start (design review R31, R40): one settle run a corner (band SETTLE_BAND = 7, vint = vprop = vdd/2,
   SETTLE_STOP = 40 ns from the DC operating point and a 1 mA kick) hands its slow nodes (the centre tap, both
   mirror gates, the varactors' AC-coupled gates and their bias ladder, the buffer's AC-coupled gates and tail:
   spice.inner_nodes without the bank's bottom plates and their bias, which follow each run's band), each one's
   mean over the whole VCO periods of its last SETTLE_AVG = 4 ns, to every gain run (.ic). A gain run starts its
   tank from a 4 mA kick of 40 ps and reads f over the 16 cycles from its 8th rising crossing (about 1.3 to 3.8
   ns), VCO_STOP = 5 ns. One settle run serves every run of the bench (the bands' and vint points' slow nodes differ
   by a few mV, the bank's off level). The centre tap must be handed on. A gain run still reads a few MHz above the
   settle run's own end (the tank's growth from the kick displaces the AC-coupled gates again) and drifts down
   alike at every point, so Kvi and Kvp (differences) keep little of it; absolute frequencies (the band search) lie
   within about 5 to 10 MHz of the settled chain's. The 16 cycles cap no figure: over crossings 8 to 40 and 20 to 52
   Kvi and Kvp read within 0.5 % (development runs at tt).
2. The PFD's inputs, as in the chip (design review R46):
     ref  the reference's stated source, as the lock and loop decks drive it: an ideal source of zero impedance
          with 0-100 % linear edges of REF_RISE = 20 ps (design review R34's reference driver replaces it in all
          three benches);
     fb   the divider's converter (c2c) driven by a sine of ILFD_AMP a side at 16 fref (the ILFD's tank), its
          clk loaded as the divider loads it, and the divider's output stage, its retiming flop R
          (tspc_div16_rtf), on that clk; R's data is the ring's x3 from an ideal divide-by-16 of the same
          phase, falling in the clk high half before the edge R times; fb carries the divider's fb wire (its
          Cw_fb) and the PFD's input.
   A clock run (the converter alone, CLOCK_NS) places the converter's clk edge against the ILFD's phase, so R's
   data is placed a quarter period from either clk edge; a delay run (the PFD held in reset, DELAY_CYCLES
   reference cycles, no fb advance) gives fb's delay behind ref, which the open and closed loops take as their
   zero, and both edges' 10-90 % rise at the PFD's pins.
3. Loop. For each v_k: bias, PFD and both pumps (transistors, as in blocks/), the trim code that gives
   Kp = Ip Rp Kvp / N = 2.27e7 1/s at the measured Kvp (Ip Rp from the bias cell's ib_cpp and cp_prop's Rp,
   cpi_probe), and a behavioural VCO: the excess phase a(t) (seconds
   of fb advance) integrates (f - 32 fref)/(32 fref) with
   f - 32 fref = g(vprop) - g(vp_lock) + Kvi (vint - v_k),  g(v) = Kvp0 (v - vp0) + c2/2 (v - vp0)^2,
   vp0 = vdd/2, so the loop locks at vint = v_k; the ILFD's phase driving the converter and R's data are both
   advanced by a(t). First an open-loop run (a held at fb's delay: fb at zero offset, OPEN_CYCLES cycles) gives
   cp_int's charge a cycle q0 (Ci from an AC probe of cp_int, cpi_probe) and vprop's mean; the closed-loop
   run then starts near lock: fb q0 / Ii early (Ii from the same probe; held within +-100 ps), vprop at the open loop's mean plus the proportional pump's answer to that phase,
   vint = v_k, and the VCO law locked at that vprop; the PFD is held in reset through the first reference
   cycle (RESET_CYCLES; fb's first edge may come a clk period late from the converter's start); it runs CYCLES
   reference cycles. The curvature c2 is held at its value at +-0.2 V beyond vp0 +- 0.2 V (measured over
   +-0.08 V only).
   The three points' runs are independent and run side by side (three ngspice, one thread each).
4. Figures, over the last LAST cycles of each run:
     static_phase_ps         worst of the three points of the magnitude of the settled offset, no trim applied:
                             the signed mean of t_fb - t_ref at the rising crossings of vdd/2 at the PFD's pins,
                             each reference edge against its nearest fb edge (benches/offset.py, as the lock and
                             loop benches print their settled_offset_ps)
     static_phase_signed_ps  the worst point's settled offset, signed (+ = fb late); static_phase_ps_lo, _mid,
                             _hi each point's, signed
     spur_dbc                worst of the three points of the 200 MHz sideband at the VCO by narrowband FM
                             from the settled ripple: the 200 MHz Fourier component F1 of
                             df(t) = Kvi vint(t) + (Kvp0 + c2 (vprop - vp0)) vprop(t), both paths summed with
                             their phase; beta = |F1| / fref; spur = 20 log10(beta / 2). The 400 and 600 MHz
                             sidebands (harmonics) are printed too.
     kp_per_s                Ip Rp Kvp / N at the code used (Kvp at vdd/2 on the vdd/2 point); the code is
                             clamped to 0..15, so Kp falls short of 2.27e7 when Kvp is below ~81 MHz/V
     fb_delay_ps             fb's delay behind ref with no fb advance (the delay run)
     A loop that lost lock (a reference edge with no fb edge within half a period) fails the run.
     per point: vcm_shift_mv (mean vcm minus vdd/2), vprop_v (settled mean), vprop_vcm_mv, kvi_mhz_v,
                kvp_mhz_v (at the settled vprop), drift_ps (phase change over the last LAST cycles)
   and ip_code, band, wall_s. It exits non-zero when any simulation fails or a figure is missing.

Run by signoff (`signoff sim signoff/mystrobe.toml pump --corner tt`), which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD. PUMP_BAND and PUMP_POINTS (development only) skip the band search
and set the vint points.
"""

import argparse
import cmath
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import SimFailed, ic_card, inner_nodes, mean_over, measured, run_ngspice  # noqa: E402  (the shared runner)
from netlist import BenchError, read_columns, read_subckts  # noqa: E402
from offset import NoLock, offsets, settled_offset  # noqa: E402  (the loop's settled offset, one definition)
from loopdeck import RISE  # noqa: E402  (the reference's source, as the lock and loop decks drive it)

FREF = 200e6
TREF = 1 / FREF
N = 32
FTARGET = N * FREF
KP_TARGET = 2.27e7                 # 1/s: the plan's proportional gain Ip Rp Kvp / N (Kvp in Hz/V)
STEP_VCO = 1 / (FTARGET * 50)      # 50 steps a VCO cycle in the VCO runs
SETTLE_BAND = 7                    # the settle run's band (mid-range; the band search's first) at vint = vprop = vdd/2
SETTLE_STOP = 40e-9                # the settle run: 40 ns from the DC operating point (as the ilfd bench's)
SETTLE_AVG = 4e-9                  # its slow nodes' means over the whole VCO periods of its last 4 ns
SLOW_TOP = ("ct", "ib_vco", "ib_buf")   # the deck's nets among the slow nodes: centre tap, the two mirror gates
VCO_STOP = 5e-9                    # a gain run from the settled start
RISE_A, RISE_B = 8, 24             # f over 16 cycles from the 8th rising crossing, ~1.3 to ~3.8 ns
DV_INT = 0.05                      # V: half-step of vint for Kvi
DV_PROP = 0.08                     # V: step of vprop about vdd/2 for Kvp and its curvature
CYCLES = 24                        # reference cycles of each closed-loop run
OPEN_CYCLES = 7                    # reference cycles of each open-loop run
LAST = 8                           # cycles measured at the end
DELAY_CYCLES = 3                   # reference cycles of the fb delay run
RESET_CYCLES = 1.1                 # the PFD held in reset to here (reference periods): the first fb edge, from the
                                   # converter's and R's start, may come a clk period late (seen at ss_hot)
CLOCK_NS = 2e-9                    # the clock run: the converter's clk edges over 2 ns after its first
EDGE_S = 110.0                     # tanh gain on the sine: 10-90 % edges of about 15 ps at 200 MHz (R's data)
REF_RISE = RISE                    # the reference's stated source: ideal, zero impedance, 0-100 % linear edges of
                                   # 20 ps, the lock and loop decks' (loopdeck.RISE)
ILFD_AMP = 0.30                    # V a side: the divider's converter driven as by the ILFD's tank in lock (the lock
ILFD_CM = 0.75                     # bench's probe at tt: 0.307 V a side, common mode 0.766 V; the converter is
                                   # AC-coupled and saturates from 0.15 V a side, so neither is critical)
CK_LOAD = "35f"                    # the divider's clock load besides R's own gates: the toggle flop's and S's and
CKB_LOAD = "48f"                   # the wire, of the 48 fF a side that the converter sees (tspc_div16's header)
MAX_STEP = 5e-12                   # the loop runs' largest time step: 62 a clk period (10 ps moved the static phase
                                   # 0.1 ps at tt and saved no time)



def subckt_ports(netlist, cell):
    """The port list of CELL's .subckt line (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(rf"(?mi)^\s*\.subckt\s+{cell}\s+([^\n]*)", text)
    if not match:
        raise SimFailed(f"no .subckt {cell} in {netlist}")
    return [w for w in match[1].split() if "=" not in w]


def instance(name, cell, ports, nets):
    """An instance line: every port by name through NETS; an unknown port is an error, not a guess."""
    missing = [p for p in ports if p.lower() not in nets]
    if missing:
        raise SimFailed(f"pump.py does not know how to wire port(s) {', '.join(missing)} of {cell}; "
                        f"its ports are: {' '.join(ports)}")
    return f"{name} {' '.join(nets[p.lower()] for p in ports)} {cell}"


def fb_wire(args):
    """The divider's fb wire, tspc_div16's own estimate (its Cw_fb line), so that fb sees the load it has."""
    text = re.sub(r"\n\+", " ", Path(args.netlist).read_text())
    match = re.search(r"(?mi)^\s*cw_fb\s+fb\s+\S+\s+(\S+)", text)
    if not match:
        raise SimFailed(f"no Cw_fb line (fb's wire) in tspc_div16 in {args.netlist}")
    return match[1]


def header(args):
    return f'.include "{args.header}"\n.include "{args.netlist}"'


# ---------------------------------------------------------------- VCO gain

def vco_deck(args, band, vint, vprop, ic=None):
    """The VCO with its coil and buffer at (band, vint, vprop). ic None: a settle run, from the DC operating point
    and a 1 mA kick for SETTLE_STOP, writing the tank and the slow nodes over its last SETTLE_AVG; else a gain run,
    its slow nodes started at IC ({node: V}, design review R31) and its tank from a 4 mA kick, f read from
    crossings RISE_A to RISE_B."""
    vdd = args.vdd
    bits = [(band >> i) & 1 for i in range(4)]
    vports = subckt_ports(args.netlist, "vco")
    has_ct = "ct" in [p.lower() for p in vports]
    nets = {"tp": "tp", "tn": "tn", "vint": "vint", "vprop": "vprop", "b0": "b0", "b1": "b1", "b2": "b2",
            "b3": "b3", "ib": "ib_vco", "en": "en", "vdd": "vdd", "vss": "0", "ct": "ct"}
    coil = instance("xlvco", "coil_vco", subckt_ports(args.netlist, "coil_vco"),
                    {"p": "tp", "n": "tn", "ct": "ct" if has_ct else "vdd"})
    buf = instance("xbuf", "vco_buf", subckt_ports(args.netlist, "vco_buf"),
                   {"inp": "tp", "inn": "tn", "outp": "injp", "outn": "injn", "ib": "ib_buf", "en": "en",
                    "vdd": "vdd", "vss": "0"})
    bias = instance("xbias", "bias", subckt_ports(args.netlist, "bias"),
                    {"en": "en", "vdd": "vdd", "vss": "0", "ib_vco": "ib_vco", "ib_buf": "ib_buf",
                     "ib_ilfd": "ib_ilfd", "ib_cpi": "ib_cpi", "ib_cpp": "ib_cpp", "vmid": "vmid", "vcm": "vcm",
                     "vlo": "vlo", "vhi": "vhi", "vcas": "vcas"})
    if ic is None:
        nodes = " ".join(f"v({n})" for n in slow_nodes(args))
        run = f"""* a settle run: from the DC operating point and a 1 mA kick (the tank grows from its own DC)
Ikick tp tn PULSE(0 1m 5p 5p 5p 30p 1)
.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(tp) v(tn) {nodes}
tran {STEP_VCO:.4e} {SETTLE_STOP:.4e} {SETTLE_STOP - SETTLE_AVG - 0.2e-9:.4e} {STEP_VCO:.4e}
wrdata settle_b{band}.dat v(tp)-v(tn) {nodes}
.endc
"""
    else:
        run = f"""* a settled start (design review R31): the slow nodes at a settle run's means, the tank from a 4 mA kick
Ikick tp tn PULSE(0 4m 5p 5p 5p 30p 1)
{ic_card(ic)}.options method=trap
.tran {STEP_VCO:.4e} {VCO_STOP:.4e} 0 {STEP_VCO:.4e}
.meas tran ta when v(tp)=v(tn) rise={RISE_A}
.meas tran tb when v(tp)=v(tn) rise={RISE_B}
"""
    return f"""* pump bench: VCO {'settle run' if ic is None else 'gain'}, band {band}, vint {vint:.4f} V, vprop {vprop:.4f} V
{header(args)}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vint vint 0 {vint:.5f}
Vprop vprop 0 {vprop:.5f}
{chr(10).join(f"Vb{i} b{i} 0 {vdd if bits[i] else 0}" for i in range(4))}
* the bias cell feeds the VCO and the buffer, as in the top; 10 kohm on the current outputs not used here
{bias}
Rlil ib_ilfd 0 10k
Rlci ib_cpi 0 10k
Rlcp ib_cpp 0 10k
{instance("xvco", "vco", vports, nets)}
{coil}
{buf}
* the ILFD's injection gates and their wires, about 40 fF a side
Cinjp injp 0 40f
Cinjn injn 0 40f
{run}.end
"""


def slow_nodes(args):
    """The nodes a settle run hands on: SLOW_TOP (ct only where the vco has that port) and the VCO's and the
    buffer's internal nodes (ngspice's names: the AC-coupled varactor and buffer gates, the varactors' bias ladder,
    the mirror gates; spice.inner_nodes, without the bank's bottom plates and their bias, which follow each run's
    own band)."""
    has_ct = "ct" in [p.lower() for p in subckt_ports(args.netlist, "vco")]
    return ([n for n in SLOW_TOP if has_ct or n != "ct"]
            + inner_nodes(read_subckts(Path(args.netlist).read_text()), {"xvco": "vco", "xbuf": "vco_buf"}))


def settle_run(args, folder, band, log):
    """The settle run (design review R31) at band BAND, vint = vprop = vdd/2: {node: V}, each slow node's mean over
    the whole VCO periods of the run's last SETTLE_AVG. Every gain run of the bench starts from it."""
    vmid = args.vdd / 2
    nodes = slow_nodes(args)
    run_ngspice(vco_deck(args, band, vmid, vmid), f"settle_b{band}", folder)
    data = folder / f"settle_b{band}.dat"
    if not data.exists():
        raise SimFailed(f"settle_b{band}: no node voltages written")
    try:
        t, cols = read_columns(data, ["dd"] + [f"v({n})" for n in nodes])
    except BenchError as error:
        raise SimFailed(str(error)) from None
    edges = crossings(t, cols["dd"], 0.0)
    if len(edges) < 10:
        raise SimFailed(f"settle_b{band}: the VCO does not oscillate over the run's last {SETTLE_AVG * 1e9:g} ns")
    out = {n: mean_over(t, cols[f"v({n})"], edges[0], edges[-1]) for n in nodes}
    if not all(math.isfinite(v) for v in out.values()):
        raise SimFailed(f"settle_b{band}: a node has no finite mean")
    f = (len(edges) - 1) / (edges[-1] - edges[0])
    log(f"  settle run: band {band}, vint = vprop = {vmid:.3f} V, {SETTLE_STOP * 1e9:g} ns: f {f / 1e9:.5f} GHz over "
        f"its last {SETTLE_AVG * 1e9:g} ns; {len(nodes)} nodes handed on (ct {out.get('ct', float('nan')):.4f} V, vga "
        f"{out.get('xvco.vga', float('nan')):.4f} V, vgb {out.get('xvco.vgb', float('nan')):.4f} V)")
    return out


def vco_frequency(args, folder, band, vint, vprop, log, seen):
    key = (band, round(vint, 5), round(vprop, 5))
    if key not in seen:
        text = run_ngspice(vco_deck(args, band, vint, vprop, seen["settled"]),
                           f"vco_b{band}_i{vint:.3f}_p{vprop:.3f}", folder)
        ta, tb = measured(text, "ta"), measured(text, "tb")
        if ta is None or tb is None or tb <= ta:
            raise SimFailed(f"the VCO did not oscillate at band {band}, vint {vint:.3f} V, vprop {vprop:.3f} V")
        seen[key] = (RISE_B - RISE_A) / (tb - ta)
        log(f"  vco band {band:2d}  vint {vint:.4f} V  vprop {vprop:.4f} V  f = {seen[key] / 1e9:.5f} GHz")
    return seen[key]


def find_band(args, folder, log, seen):
    vmid = args.vdd / 2
    low, high = 0, 15
    while high - low > 1:             # a higher code switches more capacitance in: f falls with code
        mid = (low + high) // 2
        if vco_frequency(args, folder, mid, vmid, vmid, log, seen) > FTARGET:
            low = mid
        else:
            high = mid
    return min((low, high), key=lambda b: abs(vco_frequency(args, folder, b, vmid, vmid, log, seen) - FTARGET))


def vco_gain(args, folder, band, vk, log, seen):
    """Kvi (Hz/V) at vint vk; Kvp (Hz/V) at vprop = vdd/2 and its curvature c2 (Hz/V^2)."""
    vp0 = args.vdd / 2
    f_lo = vco_frequency(args, folder, band, vk - DV_INT, vp0, log, seen)
    f_hi = vco_frequency(args, folder, band, vk + DV_INT, vp0, log, seen)
    p_lo = vco_frequency(args, folder, band, vk, vp0 - DV_PROP, log, seen)
    p_hi = vco_frequency(args, folder, band, vk, vp0 + DV_PROP, log, seen)
    kvi = (f_hi - f_lo) / (2 * DV_INT)
    # the centre (vk, vp0) from the vint pair: f is smooth in vint over +-0.05 V
    f_c = (f_lo + f_hi) / 2
    kvp = (p_hi - p_lo) / (2 * DV_PROP)
    c2 = (p_hi - 2 * f_c + p_lo) / DV_PROP ** 2
    return kvi, kvp, c2


# ---------------------------------------------------------------- loop

def loop_deck(args, vk, kvi, kvp, c2, code, out, cycles, ck_lag, vp_lock=None, a0=0.0, vprop0=None,
              hold_reset=False):
    """The loop at vint point vk. ck_lag: the converter's clk edge after the ILFD's rising zero crossing (s, 0 ..
    one clk period, clock_lag); vp_lock: the vprop at which the behavioural VCO sits at 32 fref with vint = vk
    (None: open loop, the fb advance held at a0); a0: initial fb advance (ps); vprop0: .ic; hold_reset: the PFD
    held in reset throughout (the fb delay run)."""
    vdd = args.vdd
    vp0 = vdd / 2
    t_end = cycles * TREF + 0.5 * TREF
    common = {"vdd": "vdd", "vss": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "en": "en",
              "hold": "hold", "tsel1": "0", "tsel0": "0", "vmid": "vmid", "vlo": "vlo", "vhi": "vhi",
              "vcm": "vcm", "vcas": "vcas", "vint": "vint", "vprop": "vprop",
              "t0": "t0", "t1": "t1", "t2": "t2", "t3": "t3"}
    bias = instance("xbias", "bias", subckt_ports(args.netlist, "bias"),
                    dict(common, ib_vco="pin", ib_buf="pin", ib_ilfd="pin", ib_cpi="ib_cpi", ib_cpp="ib_cpp"))
    pfd = instance("xpfd", "pfd", subckt_ports(args.netlist, "pfd"),
                   dict(common, ref="ref", fb="fb", rst="rst"))
    cpi = instance("xcpi", "cp_int", subckt_ports(args.netlist, "cp_int"), dict(common, ib="ib_cpi"))
    cpp = instance("xcpp", "cp_prop", subckt_ports(args.netlist, "cp_prop"), dict(common, ib="ib_cpp"))
    c2c = instance("xc2cd", "c2c", subckt_ports(args.netlist, "c2c"),
                   {"inp": "opx", "inn": "onx", "outp": "ck", "outn": "ckb", "en": "en", "vdd": "vdd", "vss": "0"})
    rtf = instance("xrt", "tspc_div16_rtf", subckt_ports(args.netlist, "tspc_div16_rtf"),
                   {"dat": "dat", "sd": "vdd", "sh": "0", "ck": "ck", "rst": "0", "rstb": "vdd", "x": "fb",
                    "vdd": "vdd", "vss": "0"})
    bits = [(code >> i) & 1 for i in range(4)]
    # fb advance a(t) in ps on node va: d(va)/dt = 1e12 (f - 32 fref) / (32 fref)
    # the curvature is measured over +-0.08 V: it is held at its value at +-0.2 V beyond that, so that
    # the slope Kvp + c2 (vprop - vp0) stays that of the measured curve near vp0 and never turns over
    dclamp = lambda v: f"min(max({v}-{vp0:.6f},-0.2),0.2)"
    g = lambda v: f"({kvp:.6e}*({v}-{vp0:.6f}) + {c2 / 2:.6e}*{dclamp(v)}*{dclamp(v)})"
    if vp_lock is None:
        df = "0"
    else:
        df = f"({kvi:.6e}*(v(vint)-{vk:.6f}) + {g('v(vprop)')} - {g(f'{vp_lock:.6f}')})"
    ic_prop = "" if vprop0 is None else f" v(vprop)={vprop0:.5f}"
    # the ILFD's phase (16 clk periods a reference period) and the divider's data phase, both advanced by a(t)
    clk_phase = f"2*pi*{FREF * N / 2:.6e}*(time + v(va)*1e-12)"
    # x3 falls in the middle of the clk high half before the clk edge that R times (ck_lag after the zero
    # crossing at (k + 1/4) Tref - a): R's p-latch opens in the low half after it, with the whole half to settle
    tclk = 2 * TREF / N
    dat_phase = f"2*pi*({FREF:.6e}*(time + v(va)*1e-12) - {0.25 + (ck_lag - 0.75 * tclk) / TREF:.6f})"
    t_ref0 = 0.25 * TREF
    t_rst = RESET_CYCLES * TREF
    rst = (f"Vrst rst 0 {{vdd}}" if hold_reset else
           f"* PFD held in reset through the first reference cycle (the converter's and R's first clk edges), released\n"
           f"* while ref and fb are low\nVrst rst 0 pwl(0 {{vdd}} {t_rst:.4e} {{vdd}} {t_rst + 20e-12:.4e} 0)")
    return f"""* pump bench: loop at vint {vk:.4f} V, behavioural VCO (Kvi {kvi / 1e6:.1f} MHz/V, Kvp {kvp / 1e6:.1f} MHz/V), code {code}
{header(args)}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vhold hold 0 0
{chr(10).join(f"Vt{i} t{i} 0 {vdd if bits[i] else 0}" for i in range(4))}
* the RF blocks' bias pins (NMOS diodes near 0.6 V in the loop)
Vpin pin 0 0.6
{rst}
{bias}
{pfd}
{cpi}
{cpp}
* ref: the reference's stated source, as the lock and loop decks drive it: an ideal source, zero impedance,
* 0-100 % linear edges of REF_RISE, rising through vdd/2 at t = (k + 1/4) Tref
Vref ref 0 PULSE(0 {{vdd}} {t_ref0 - REF_RISE / 2:.6e} {REF_RISE:.3e} {REF_RISE:.3e} {TREF / 2 - REF_RISE:.6e} {TREF:.6e})
* fb: the divider's converter (c2c) from the ILFD's tank, a sine of ILFD_AMP a side at 16 fref, and the
* divider's output stage (its retiming flop R, tspc_div16_rtf) on the converter's clock; R's data is the
* ring's x3 from an ideal divide-by-16 of that phase, falling in the clk high half before the clk edge that
* R times (the first after t = (k + 1/4) Tref - a(t)), so fb = not x3 rises that edge's clk-to-fb later;
* R's selects held so that every clk edge takes the data (the divider's edges between take the same value
* again). fb carries the divider's wire (Cw_fb) and the PFD's input; the clk lines the rest of the
* divider's clock load.
Bop opx 0 V = {ILFD_CM} + {ILFD_AMP}*sin({clk_phase})
Bon onx 0 V = {ILFD_CM} - {ILFD_AMP}*sin({clk_phase})
{c2c}
Cck ck 0 {CK_LOAD}
Cckb ckb 0 {CKB_LOAD}
Bdat dat 0 V = {vdd / 2:.5f}*(1 - tanh({EDGE_S}*sin({dat_phase})))
{rtf}
Cwfb fb 0 {fb_wire(args)}
Bva 0 va I = 1e12*{df}/{FTARGET:.6e}
Cva va 0 1
Rva va 0 1e15
.ic v(vint)={vk:.5f}{ic_prop} v(va)={a0:.4f}
.options method=trap reltol=1e-4
.save v(ref) v(fb) v(vint) v(vprop) v(vcm) v(va)
.control
tran 2p {t_end:.6e} 0 {MAX_STEP:.3e}
linearize v(ref) v(fb) v(vint) v(vprop) v(vcm) v(va)
wrdata {out} v(ref) v(fb) v(vint) v(vprop) v(vcm) v(va)
.endc
.end
"""


def cpi_probe(args, folder):
    """cp_int as the loop decks wire it (the bias cell's ib_cpi, pumps idle, out of hold): Ci from an AC probe of
    vint at 1 MHz (vint held at vdd/2) and Ii, the mean of its up and dn currents into vint there. The open loop's
    charge a cycle (q0 = Ci x vint's rise a cycle) and the static phase the closed loop starts from (q0 / Ii) are
    taken from them, so that both follow the cell. cp_prop, in hold, on the bias cell's ib_cpp: ib_cpp and Rp
    (vprop moved 0.1 V about vdd/2), so that Ip Rp = 0.6 ib_cpp Rp (10 + code) (cp_prop's mirror: Ip = 12 x 2.5 uA
    x (10 + code) per 50 uA of ib) follows the bias cell, whose ib_cpp is 0.4 a V/R copy and 0.6 a beta-multiplier
    copy. Returns (ci in F, ii in A, iprp_unit in V: Ip Rp per unit of 10 + code)."""
    vdd = args.vdd
    common = {"vdd": "vdd", "vss": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "en": "en",
              "hold": "0", "tsel1": "0", "tsel0": "0", "vmid": "vmid", "vlo": "vlo", "vhi": "vhi", "vcm": "vcm",
              "vcas": "vcas", "vint": "vint"}
    bias = instance("xbias", "bias", subckt_ports(args.netlist, "bias"),
                    dict(common, ib_vco="pin", ib_buf="pin", ib_ilfd="pin", ib_cpi="ib_cpi", ib_cpp="ib_cpp"))
    cpi = instance("xcpi", "cp_int", subckt_ports(args.netlist, "cp_int"), dict(common, ib="ib_cpi"))
    cpp = instance("xcpp", "cp_prop", subckt_ports(args.netlist, "cp_prop"),
                   dict(common, hold="vdd", ib="ibp", vprop="vpx", t0="0", t1="0", t2="0", t3="0"))
    text = run_ngspice(f"""* pump bench: cp_int's Ci and Ii, cp_prop's ib and Rp, as the loop decks wire them
{header(args)}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vpin pin 0 0.6
Vicp ib_cpp ibp 0
{bias}
{cpi}
{cpp}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vsi vint 0 dc {vdd / 2:.5f} ac 1
Vpx vpx 0 dc {vdd / 2 + 0.05:.5f}
* the operating point by fixed gmin steps: with the pumps' bias partly from the beta multiplier, dynamic gmin stepping met a singular
* matrix at cp_int's Miller node (vz) at ss_hot on its way to the same point
.options gminsteps=20
.control
op
let a = i(vsi)
echo "cpi_idle = $&a"
let a = i(vicp)
echo "cpp_ib = $&a"
let a = i(vpx)
echo "cpp_ihi = $&a"
alter Vpx dc = {vdd / 2 - 0.05:.5f}
op
let a = i(vpx)
echo "cpp_ilo = $&a"
alter Vup dc = {vdd}
alter Vupb dc = 0
op
let a = i(vsi)
echo "cpi_up = $&a"
alter Vup dc = 0
alter Vupb dc = {vdd}
alter Vdn dc = {vdd}
alter Vdnb dc = 0
op
let a = i(vsi)
echo "cpi_dn = $&a"
alter Vdn dc = 0
alter Vdnb dc = {vdd}
ac lin 1 1e6 1e6
let ci = -imag(i(vsi)) / (2 * pi * 1e6)
echo "cpi_ci = $&ci"
.endc
.end
""", "cpi_probe", folder)
    ci = measured(text, "cpi_ci")
    cur = [measured(text, f"cpi_{k}") for k in ("idle", "up", "dn")]
    # a source's current flows in at its + node: the up current into vint is up - idle, the dn current idle - dn
    ii = None if None in cur else ((cur[1] - cur[0]) - (cur[2] - cur[0])) / 2
    if ci is None or ii is None or not (1e-12 < ci < 1e-9 and 1e-6 < ii < 1e-3):
        raise SimFailed(f"cp_int's probe: Ci {ci} F, Ii {ii} A (not measured, or not a pump's)")
    ib, ihi, ilo = (measured(text, k) for k in ("cpp_ib", "cpp_ihi", "cpp_ilo"))
    # the source's current flows in at its + node: vprop 0.1 V higher drives 0.1 V / Rp more out of it
    if None in (ib, ihi, ilo) or not (5e-6 < ib < 500e-6) or not (ilo - ihi) > 0:
        raise SimFailed(f"cp_prop's probe: ib_cpp {ib} A, Rp's currents {ihi}, {ilo} A (not measured, or not a "
                        f"pump's)")
    rp = 0.1 / (ilo - ihi)
    if not 1e3 < rp < 1e5:
        raise SimFailed(f"cp_prop's probe: Rp {rp:.4g} ohm is not the pump's")
    return ci, ii, 0.6 * ib * rp


def read_wrdata(path, columns):
    """wrdata writes a time column before each vector."""
    data = {name: [] for name in ["time"] + columns}
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if len(words) >= 2 * len(columns):
            data["time"].append(float(words[0]))
            for i, name in enumerate(columns):
                data[name].append(float(words[2 * i + 1]))
    if len(data["time"]) < 100:
        raise SimFailed(f"{path} holds too few points")
    return data


def crossings(times, values, level):
    found = []
    for i in range(1, len(times)):
        if values[i - 1] < level <= values[i]:
            found.append(times[i - 1] + (level - values[i - 1]) * (times[i] - times[i - 1]) / (values[i] - values[i - 1]))
    return found


def window_mean(times, values, t0, t1):
    """Mean over [t0, t1] of a uniformly sampled waveform (trapezoids)."""
    acc, span = 0.0, 0.0
    for i in range(1, len(times)):
        a, b = times[i - 1], times[i]
        if b <= t0 or a >= t1:
            continue
        acc += 0.5 * (values[i - 1] + values[i]) * (b - a)
        span += b - a
    return acc / span


def fourier(times, values, t0, t1, freq):
    """Complex amplitude of the component at FREQ over [t0, t1] (an integer number of its periods)."""
    acc, span = 0j, 0.0
    for i in range(1, len(times)):
        a, b = times[i - 1], times[i]
        if b <= t0 or a >= t1:
            continue
        tm = 0.5 * (a + b)
        acc += 0.5 * (values[i - 1] + values[i]) * cmath.exp(-2j * math.pi * freq * tm) * (b - a)
        span += b - a
    return 2 * acc / span


def open_loop(args, data, cycles, ci):
    """fb at zero offset: cp_int's charge per cycle (Ci from cpi_probe) and vprop's mean, cycles 3 to end."""
    t = data["time"]
    t1 = cycles * TREF + 0.25 * TREF
    t0 = 3 * TREF + 0.25 * TREF
    at = lambda name, when: min(zip(t, data[name]), key=lambda p: abs(p[0] - when))[1]
    q0 = ci * (at("vint", t1) - at("vint", t0)) / (cycles - 3)
    return q0, window_mean(t, data["vprop"], t0, t1)


def analyse(args, data, vk, kvi, kvp, c2):
    vdd = args.vdd
    vp0 = vdd / 2
    t = data["time"]
    t1 = CYCLES * TREF + 0.25 * TREF
    t0 = t1 - LAST * TREF
    refs = [x for x in crossings(t, data["ref"], vdd / 2) if t0 - 0.1 * TREF < x <= t1]
    fbs = crossings(t, data["fb"], vdd / 2)
    if len(refs) < LAST or not fbs:
        raise SimFailed("too few ref or fb edges in the last cycles")
    # the settled offset as the lock and loop benches take it (benches/offset.py): t_fb - t_ref against the
    # nearest fb edge, + = fb late, the signed mean over the last LAST reference edges
    try:
        phase = settled_offset(refs[-LAST:], fbs, TREF, LAST)
    except NoLock as error:
        raise SimFailed(f"the loop did not hold lock: {error}") from None
    found = offsets(refs[-LAST:], fbs, TREF)
    drift = found[-1] - found[0]
    vprop_m = window_mean(t, data["vprop"], t0, t1)
    vint_m = window_mean(t, data["vint"], t0, t1)
    vcm_m = window_mean(t, data["vcm"], t0, t1)
    kvp_here = kvp + c2 * (vprop_m - vp0)
    # narrowband FM: the VCO's frequency deviation from both paths, with their phases
    dfreq = [kvi * (vi - vint_m) + kvp_here * (vp - vprop_m) for vi, vp in zip(data["vint"], data["vprop"])]
    spurs = []
    for h in (1, 2, 3):
        f_h = fourier(t, dfreq, t0, t1, h * FREF)
        beta = abs(f_h) / (h * FREF)
        spurs.append(20 * math.log10(max(beta / 2, 1e-15)))
    a_i = abs(fourier(t, data["vint"], t0, t1, FREF))
    a_p = abs(fourier(t, data["vprop"], t0, t1, FREF))
    return dict(phase_ps=phase * 1e12, drift_ps=drift * 1e12, vprop_v=vprop_m, vint_v=vint_m,
                vcm_shift_mv=(vcm_m - vdd / 2) * 1e3, vprop_vcm_mv=(vprop_m - vcm_m) * 1e3,
                kvp_here=kvp_here, spur1=spurs[0], spur2=spurs[1], spur3=spurs[2],
                vint_a1_uv=a_i * 1e6, vprop_a1_uv=a_p * 1e6)


def clock_lag(args, folder, log):
    """The converter's delay modulo a clk period: its clk output (loaded as in the loop decks, R on it) rising
    through vdd/2, after the ILFD's rising zero crossings, over CLOCK_NS after its first nanosecond."""
    c2c = instance("xc2cd", "c2c", subckt_ports(args.netlist, "c2c"),
                   {"inp": "opx", "inn": "onx", "outp": "ck", "outn": "ckb", "en": "en", "vdd": "vdd", "vss": "0"})
    rtf = instance("xrt", "tspc_div16_rtf", subckt_ports(args.netlist, "tspc_div16_rtf"),
                   {"dat": "0", "sd": "vdd", "sh": "0", "ck": "ck", "rst": "0", "rstb": "vdd", "x": "fb",
                    "vdd": "vdd", "vss": "0"})
    deck = f"""* pump bench: the divider's converter and its clock's place against the ILFD's phase
{header(args)}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vop opx 0 SIN({ILFD_CM} {ILFD_AMP} {FREF * N / 2:.6e} 0 0 0)
Von onx 0 SIN({ILFD_CM} {-ILFD_AMP} {FREF * N / 2:.6e} 0 0 0)
{c2c}
Cck ck 0 {CK_LOAD}
Cckb ckb 0 {CKB_LOAD}
{rtf}
Cwfb fb 0 {fb_wire(args)}
.options method=trap
.control
tran 1p {1e-9 + CLOCK_NS:.4e} 0 2p
linearize v(ck)
wrdata {folder / 'clock.dat'} v(ck)
.endc
.end
"""
    run_ngspice(deck, "clock", folder)
    data = read_wrdata(folder / "clock.dat", ["ck"])
    tclk = 2 * TREF / N
    lags = [x % tclk for x in crossings(data["time"], data["ck"], args.vdd / 2) if x > 1e-9]
    if len(lags) < 4:
        raise SimFailed("the divider's converter gave no clk edges")
    # the mean on the circle (a lag near 0 or near tclk must not average to tclk / 2)
    z = sum(cmath.exp(2j * math.pi * x / tclk) for x in lags) / len(lags)
    lag = (cmath.phase(z) / (2 * math.pi) % 1.0) * tclk
    log(f"clk lag {lag * 1e12:.1f} ps after the ILFD's rising zero crossing (mod {tclk * 1e12:.1f} ps; "
        f"{len(lags)} edges)")
    return lag


def rise_10_90(times, values, vdd, near):
    """10-90 % rise time of the rising edge whose vdd/2 crossing is NEAR (the last crossings of 0.1 and 0.9 vdd
    before and first after it)."""
    lo = [x for x in crossings(times, values, 0.1 * vdd) if x <= near]
    hi = [x for x in crossings(times, values, 0.9 * vdd) if x >= near]
    if not lo or not hi:
        raise SimFailed(f"no whole rising edge at {near * 1e9:.3f} ns")
    return hi[0] - lo[-1]


def fb_delay(args, folder, vk, kvi, kvp, c2, code, ck_lag, log):
    """The fb path's delay: the PFD held in reset, a held at 0, DELAY_CYCLES reference cycles; the mean of t_fb -
    t_ref over the cycles after the first (the converter's bias settles in the first). Logs both edges' 10-90 %
    rise at the PFD's pins."""
    tag = "fb_delay"
    out = folder / f"{tag}.dat"
    run_ngspice(loop_deck(args, vk, kvi, kvp, c2, code, out, DELAY_CYCLES, ck_lag, hold_reset=True), tag, folder)
    data = read_wrdata(out, ["ref", "fb", "vint", "vprop", "vcm", "va"])
    t = data["time"]
    refs = [x for x in crossings(t, data["ref"], args.vdd / 2) if x > 0.9 * TREF]
    fbs = crossings(t, data["fb"], args.vdd / 2)
    found = offsets(refs, fbs, TREF)
    if len(refs) < DELAY_CYCLES - 1 or any(x is None for x in found):
        raise SimFailed(f"fb_delay: no fb edge near every reference edge after the first ({len(fbs)} fb edges)")
    delay = sum(found) / len(found)
    fb_edge = min(fbs, key=lambda x: abs(x - refs[-1]))
    log(f"fb delay {delay * 1e12:.2f} ps with a = 0 (spread {(max(found) - min(found)) * 1e12:.2f} ps); 10-90 % rise "
        f"at the PFD's pins: ref {rise_10_90(t, data['ref'], args.vdd, refs[-1]) * 1e12:.1f} ps, fb "
        f"{rise_10_90(t, data['fb'], args.vdd, fb_edge) * 1e12:.1f} ps")
    return delay


def point_runs(args, folder, vk, kvi, kvp, c2, code, ck_lag, delay, ci, ii, iprp):
    """One vint point's open and closed loop runs: returns the analysis and the lines to print."""
    lines = [f"point vint {vk:.3f} V: Kvi {kvi / 1e6:.1f} MHz/V, Kvp {kvp / 1e6:.1f} MHz/V at vdd/2, "
             f"c2 {c2 / 1e6:.1f} MHz/V^2"]
    t_run = time.time()
    # open loop (fb at zero offset): cp_int's net charge gives the static phase to start from,
    # theta_s = q0 / Ii (cpi_probe's), and vprop's mean plus the proportional pump's answer
    # to theta_s gives the vprop where the loop settles (Ip Rp = iprp (10 + code))
    tag = f"open_v{vk:.3f}"
    out = folder / f"{tag}.dat"
    run_ngspice(loop_deck(args, vk, kvi, kvp, c2, code, out, OPEN_CYCLES, ck_lag, a0=delay * 1e12), tag, folder)
    q0, vprop_open = open_loop(args, read_wrdata(out, ["ref", "fb", "vint", "vprop", "vcm", "va"]), OPEN_CYCLES, ci)
    # (a start only: held within +-100 ps and +-0.2 V, the closed loop settles the rest)
    theta0 = min(max(q0 / ii, -100e-12), 100e-12)
    vp_lock = vprop_open - iprp * (10 + code) * theta0 / TREF
    lines.append(f"  open loop: {q0 * 1e15:+.3f} fC a cycle into Ci, vprop {vprop_open:.4f} V: start with fb "
                 f"{theta0 * 1e12:.2f} ps early, vprop {vp_lock:.4f} V")
    tag = f"loop_v{vk:.3f}"
    out = folder / f"{tag}.dat"
    run_ngspice(loop_deck(args, vk, kvi, kvp, c2, code, out, CYCLES, ck_lag, vp_lock,
                          (delay + theta0) * 1e12, vp_lock), tag, folder)
    data = read_wrdata(out, ["ref", "fb", "vint", "vprop", "vcm", "va"])
    r = analyse(args, data, vk, kvi, kvp, c2)
    r.update(vk=vk, kvi=kvi, kvp=kvp, wall=time.time() - t_run)
    lines.append(f"  settled offset {r['phase_ps']:+.3f} ps (fb late +), drift {r['drift_ps']:+.3f} ps over the last "
                 f"{LAST} cycles; spur {r['spur1']:.2f} dBc (400 MHz {r['spur2']:.2f}, 600 MHz {r['spur3']:.2f}); "
                 f"vint {r['vint_v']:.4f} V, vprop {r['vprop_v']:.4f} V ({r['vprop_vcm_mv']:+.2f} mV from vcm), "
                 f"vcm shift {r['vcm_shift_mv']:+.2f} mV, Kvp there {r['kvp_here'] / 1e6:.1f} MHz/V; "
                 f"vint a1 {r['vint_a1_uv']:.2f} uV, vprop a1 {r['vprop_a1_uv']:.2f} uV; {r['wall']:.0f} s")
    return r, lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--band", type=int, default=int(os.environ["PUMP_BAND"]) if os.environ.get("PUMP_BAND") else None,
                        help="development only (or PUMP_BAND): skip the band search")
    parser.add_argument("--points", default=os.environ.get("PUMP_POINTS", ""),
                        help="development only (or PUMP_POINTS): vint points, with commas")
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir) or math.isnan(args.vdd):
        sys.exit("pump.py: needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD "
                 "(or --header, --netlist, --dir, --vdd)")
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    def log(text):
        print(text, flush=True)

    points = [0.3, args.vdd / 2, args.vdd - 0.3]
    if args.points:
        points = [float(x) for x in args.points.split(",")]
    seen = {}
    results = []
    try:
        seen["settled"] = settle_run(args, folder, SETTLE_BAND, log)
        band = args.band if args.band is not None else find_band(args, folder, log, seen)
        log(f"band {band}")
        gains = [vco_gain(args, folder, band, vk, log, seen) for vk in points]
        # trim: the code whose Ip gives Kp = 2.27e7 1/s at the measured Kvp at vdd/2, with
        # Ip Rp = iprp (10 + code), iprp from the bias cell's ib_cpp and cp_prop's Rp (cpi_probe)
        ci, ii, iprp = cpi_probe(args, folder)
        log(f"cp_int: Ci {ci * 1e12:.3f} pF, Ii {ii * 1e6:.2f} uA at vint vdd/2; cp_prop: Ip Rp = {iprp:.4f} V "
            f"x (10 + code)")
        kvp_mid = gains[len(gains) // 2][1]
        code = round(KP_TARGET * N / (kvp_mid * iprp) - 10)
        code = min(max(code, 0), 15)
        kp = iprp * (10 + code) * kvp_mid / N
        log(f"ip_code {code}: Kp = {kp:.4g} 1/s at Kvp {kvp_mid / 1e6:.1f} MHz/V")
        # the fb path's delay: with a = 0 fb rises delta after its reference edge (the converter, R and the
        # clk edge's place); the open loop holds a = delta (fb at zero offset), the closed loop starts from it
        ck_lag = clock_lag(args, folder, log)
        delay = fb_delay(args, folder, points[len(points) // 2], *gains[len(gains) // 2], code, ck_lag, log)
        # the three points' open and closed runs are independent: they run side by side (three ngspice, one
        # thread each), and each point's lines are printed in order once all are done
        with ThreadPoolExecutor(max_workers=len(points)) as pool:
            done = list(pool.map(lambda point: point_runs(args, folder, point[0], *point[1], code, ck_lag, delay, ci,
                                                          ii, iprp), zip(points, gains)))
        for r, lines in done:
            for line in lines:
                log(line)
            results.append(r)
    except SimFailed as error:
        print(f"Error: {error}")
        return 1
    names = ["lo", "mid", "hi"] if len(results) == 3 else [f"p{i}" for i in range(len(results))]
    for name, r in zip(names, results):
        print(f"static_phase_ps_{name} = {r['phase_ps']:.4f}")
        print(f"spur_dbc_{name} = {r['spur1']:.3f}")
        print(f"spur2_dbc_{name} = {r['spur2']:.3f}")
        print(f"drift_ps_{name} = {r['drift_ps']:.4f}")
        print(f"vcm_shift_mv_{name} = {r['vcm_shift_mv']:.3f}")
        print(f"vprop_v_{name} = {r['vprop_v']:.5f}")
        print(f"vprop_vcm_mv_{name} = {r['vprop_vcm_mv']:.3f}")
        print(f"kvi_mhz_v_{name} = {r['kvi'] / 1e6:.3f}")
        print(f"kvp_mhz_v_{name} = {r['kvp_here'] / 1e6:.3f}")
    print(f"band = {band}")
    print(f"ip_code = {code}")
    print(f"kp_per_s = {kp:.4e}")
    worst = max(results, key=lambda r: abs(r["phase_ps"]))
    print(f"static_phase_ps = {abs(worst['phase_ps']):.4f}")
    print(f"static_phase_signed_ps = {worst['phase_ps']:.4f}")
    print(f"fb_delay_ps = {delay * 1e12:.3f}")
    print(f"spur_dbc = {max(r['spur1'] for r in results):.3f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
