#!/usr/bin/env python3
"""Bench noise: the loop's phase noise by source at the 3.2 GHz output, 10 kHz to 100 MHz, at tt, and its jitter.

Run by signoff (`signoff sim signoff/mystrobe.toml noise --corner tt`), which sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD. Every figure comes from this run's own simulations (benches share no results); the
arithmetic is model/lib/noisecalc.py's. Every noise figure here is an estimate.

Stated inputs (not made by the IP; the datasheet names them):
    Reference: a 200 MHz crystal oscillator of -140 dBc/Hz at 10 kHz, -155 dBc/Hz at 100 kHz and a floor of
        -160 dBc/Hz from 1 MHz (straight on log frequency between the points), XO below.
    Supply: 20 nV/sqrt(Hz), white from 10 kHz to 100 MHz, on the whole macro's vdd: the supply the PHY must provide
        (SUPPLY_NV below). The bench prints supply_limit_nv and supply_stretch_nv, the densities at which the total
        would reach 1.5 ps and 1.2 ps with every other source unchanged.

What it runs (the bias cell's currents feed the RF runs as ideal sources at their measured values):
1. pumps: the bias cell and both pumps (DC, AC, .noise): Ii near the lock vint (the table's curve), Ip at the
   logic's code for the 6.40 GHz band (TRIM[2] + ip_adj), Ci, Rp and Cp by an AC probe; the pumps' output current
   noise into vint and vprop (held), idle and with up and dn both on, to 100 GHz; the bias cell's ib_vco current
   noise and vcm's voltage noise; vcm and ib_vco against vdd by an AC run (the supply's path through the bias cell).
2. vco: VCO, coil and buffer on the 6.40 GHz band of the joint table (the band nearest 6.40 GHz at vmid), from a
   settled start (design review R31: a 40 ns settle run and one probe hand the slow nodes over by .ic): the lock
   vint by a secant of two 6 ns points; at the lock vint, 6 ns points (read over 3 to 6 ns) for Kvi, Kvp (vcm +-
   0.1 V), the supply pushing (vdd +- 30 mV on the VCO and its buffer, ideal bias currents), the sensitivities to
   a DC current into the centre tap ct and into ib_vco, and to the varactor gates' bias (a DC current into the
   ladder taps vga and vgb, against the mean shift of the gates ga1/ga2 and gb1/gb2).
3. pfd: the PFD driving both pumps (the bias cell feeding them, vint at the lock vint), offsets 0, +-10, +-25 ps:
   the charge per cycle's slope near lock (the loop's gain near lock, as model/fit.py measures it) and the overlap
   of up and dn at zero offset (the window in which the pumps' on-state noise flows).
4. The VCO's impulse sensitivity function: two identical 200-steps-a-cycle transients, one with KICKS charge kicks
   of KICK_Q into tp, KICK_GAP cycles apart and spread over the cycle, the other with the same source at zero;
   each kick's phase step against the twin gives h(x) (rad/C), fitted by a Fourier series of ISF_HARM harmonics;
   tn's is tp's half a cycle later. The kicks act linearly: 2.5 fC kicks gave the same ISF within 0.05 % and the
   same white frequency noise within 0.04 % (a development run of this module's steps 1, 2 and 4).
   .noise at POINTS bias points of the cycle (tp and tn held at the twin's voltages, ct free through the coil;
   the AC-coupled varactor and bank nodes at their DC): the current densities into tp and tn and their cross
   density at f0 give the white frequency noise <sum h h' S>; the cross-coupled pair alone at the same points
   over 10 kHz to 100 MHz gives its flicker, <h sqrt(S_fl)>^2 for each of the two; the tail's current noise
   into ct (tp, tn, ct held at their means) and the averaged varactor gates' voltage noise, times the measured
   sensitivities, give the rest (the tail's low-frequency noise acts through the amplitude: its sensitivity is
   the DC one). The VCO's phase noise at 6.4 GHz is then divided by 2 and high-passed by 1 - H.
5. ilfd: VCO, coil, buffer, the drawn ILFD core's extraction with its coil and the two converters' inputs (30 fF a
   side), the ILFD on its own supply: driven at vdd and vdd + 50 mV (its locked phase psi moves: the ILFD's supply
   pushing as phase, below its tracking corner), free-running (VCO off) at both (its free frequency moves); the
   tracking corner f_L = dw_free/(pi dpsi) of Adler's law (model/lib/loopfit.py). The ILFD's own device noise is
   modelled as a free-running oscillator's of the VCO's whole measured level (no -6 dB for the halved frequency: a
   margin) kept above f_L only (|j f/(f_L + j f)|^2), since it tracks its input inside its lock range.
6. c2c: the converter driven at the ILFD's measured swing at 3.2 GHz (100 fF a side): the slope at its first
   stage's output; .noise at its operating point, at that output: below 1.6 GHz over the slope as the edges'
   timing noise at its own offset, above it folded onto the band as white edge jitter. The divider's own converter
   and its retiming flop, and the PFD's ref and fb paths, are each taken as that converter's whole edge jitter
   (2 x for the divider, 2 x for the PFD), white at the 200 MHz edges: an estimate on the high side, since the
   PFD's and the flop's inputs are sharp edges, not the ILFD's sine.
Loop: Kp = Ip Rp Kvp/N and Ki = Ii Kvi/(N Ci), each with the PFD's measured gain near lock, wp = 1/(Rp Cp),
T = 5 ns: H = G/(1 + G) (model/lib/loopfit.py's G). Input-side timing noise (reference, PFD, divider) through H;
each pump's current noise at its own gain through Gp/(1 + G) or Gi/(1 + G): its on-state density gated by the
overlap window (noisecalc.gated: d^2 for slow noise, d for white, the harmonics folded), its idle density the rest
of the cycle, Rp's 4kT/Rp all the time and a source of its own; the VCO-side sources (the VCO; the bias cell's
ib_vco and its vcm through Rp and Cp onto vprop; the supply's pushing) through 1 - H; the converter, the ILFD's
residual and its supply pushing at the output. The supply term adds in step (as amplitudes, with their phases)
the VCO's own pushing, vcm's and ib_vco's response to vdd, and the ILFD's phase pushing. Jitter over 10 kHz to
100 MHz at 3.2 GHz: sigma = sqrt(2 integral L df)/(2 pi 3.2e9).
Not modelled: the ILFD's and the buffer's bias currents' noise (the ILFD tracks its input; the buffer is driven
hard), the pumps' switching transients beyond the DC on-state noise, the loop's ripple (the pump bench's spur row).

Prints jitter_ps (rows jitter and jitter_stretch), jitter_SOURCE_ps and share_SOURCE_pct for every source, and
writes $SIGNOFF_DIR/phase_noise_tt.csv (benches/plot_noise.py draws doc/plots/phase_noise_tt.png from it).
Any failed simulation, missing measure or non-finite figure exits non-zero.
"""

import math
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import loopfit as lf  # noqa: E402
import noisecalc as nc  # noqa: E402
import spice  # noqa: E402  (the runner and the settled start)
import netlist  # noqa: E402  (the netlist reader)

N = 32
F_REF = 200e6
REF_CODE = 2                       # 200 MHz in the logic's REF codes (195 .. 205 MHz in 5 steps)
F_VCO = N * F_REF
F_OUT = F_VCO / 2
F_LO, F_HI = 1e4, 1e8
XO = ((1e4, -140.0), (1e5, -155.0), (1e6, -160.0), (1e8, -160.0))   # dBc/Hz at 200 MHz
SUPPLY_NV = 20.0                   # nV/sqrt(Hz), 10 kHz .. 100 MHz, the PHY's supply
KT = nc.BOLTZ * 300.15             # 27 C
VCO_STEP = 1 / (F_VCO * 50)        # 50 steps a VCO cycle for frequencies ...
ISF_STEPS = 200                    # ... and 200 for the ISF (known here: 200 for jitter)
SETTLE_S = 40e-9                   # the settle run (design review R31)
PT_STOP, PT_FROM = 6e-9, 3e-9      # a point: 6 ns from the settled start, read from 3 ns
KICKS = 40                         # charge kicks in the ISF run
KICK_Q = 5e-15                     # each: about 1 % of the tank's charge swing (~0.5 pC a side)
KICK_W = 2e-12                     # triangle, 2 ps wide
KICK_GAP = 5                       # cycles between kicks: the tank's amplitude settles within about 3
KICK_FROM = 3e-9
ISF_HARM = 5
POINTS = 32                        # bias points of the cycle for .noise
DVINT, DVPROP, DVDD, DVDD_ILFD = 0.05, 0.1, 0.03, 0.05
I_CT = 50e-6                       # DC into ct (1.6 % of the tail)
I_LADDER = 5e-6                    # DC into vga, vgb (tens of mV on the taps)
IB_STEP = 0.05                     # ib_vco +5 %
PUMP_F_TOP = 1e11                  # the pumps' .noise reaches past the overlap window's nulls (gated noise)


class BenchError(Exception):
    pass


def log(text=""):
    print(text, flush=True)


def finite(name, x):
    if x is None or not np.all(np.isfinite(np.asarray(x, float))):
        raise BenchError(f"{name} is not a finite number ({x})")
    return x


def read_cols(path):
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 1:
        raise BenchError(f"{path.name} is empty")
    return data


def echoes(text):
    return {m[1]: float(m[2]) for m in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}


def need(values, *names):
    missing = [n for n in names if n not in values or not math.isfinite(values[n])]
    if missing:
        raise BenchError(f"not measured: {', '.join(missing)}")
    return [values[n] for n in names]


class Bench:
    def __init__(self):
        self.header, self.netlist, self.dir, self.vdd = spice.signoff_env("noise")
        text = Path(self.netlist).read_text()
        self.ports = lf.subckt_ports(text)
        self.subckts = netlist.read_subckts(text)
        self.lines = netlist.clean_lines(text)
        for cell in ("bias", "pfd", "cp_int", "cp_prop", "vco", "coil_vco", "vco_buf", "ilfd", "coil_ilfd", "c2c"):
            if cell not in self.ports:
                raise BenchError(f"$SIGNOFF_NETLIST has no .subckt {cell}")
        self.rows, self.trim, self.table_source = lf.read_table(ROOT)
        self.m = {}
        self.seconds = {}

    def head(self, title):
        return f"* {title}\n.include \"{self.header}\"\n.include \"{self.netlist}\"\n"

    def inst(self, name, cell, nodes):
        base = {"vdd": "vdd", "vss": "0"}
        base.update(nodes)
        return lf.instance(name, cell, self.ports[cell], base)

    def sim(self, text, name):
        started = time.time()
        out = spice.run_ngspice(text, name, self.dir)
        self.seconds[name] = time.time() - started
        log(f"  ran {name}: {self.seconds[name]:.1f} s")
        return out

    # --- band and lock vint from the joint table ----------------------------------------------------
    def choose_band(self):
        v = self.vdd
        best = None
        for b, row in self.rows.items():
            fm = self.table_f(b)[1][1]
            if best is None or abs(fm - F_VCO) < abs(self.table_f(best)[1][1] - F_VCO):
                best = b
        row = self.rows[best]
        pts = self.table_f(best)
        guess = lf.solve_vint(pts, 1.0, 1.0, F_VCO, 0.3, v - 0.3)
        if guess is None:
            guess = v / 2
        self.m.update(band=best, vco_code=row["vco_code"], ilfd_code=row["ilfd_code"],
                      ip_code=lf.ip_code(self.trim, REF_CODE, row["ip_adj"]), vint_guess=guess)
        log(f"band {best} (vco code {row['vco_code']}, ILFD code {row['ilfd_code']}, ip code {self.m['ip_code']}), "
            f"vint from the table's curve {guess:.4f} V ({self.table_source})")

    def table_f(self, band):
        import csv
        v = self.vdd
        with open(ROOT / "model" / "table.csv") as stream:
            for rec in csv.DictReader(line for line in stream if not line.startswith("#")):
                if rec["band"].strip() == str(band):
                    return ((0.3, float(rec["f_lo_ghz"]) * 1e9), (v / 2, float(rec["f_mid_ghz"]) * 1e9),
                            (v - 0.3, float(rec["f_hi_ghz"]) * 1e9))
        raise BenchError(f"model/table.csv has no band {band} with its frequencies")

    # --- 1. bias and pumps ------------------------------------------------------------------------------
    def pumps(self):
        v, d, m = self.vdd, self.dir, self.m
        code = m["ip_code"]
        tbits = {f"t{k}": ("vdd" if (code >> k) & 1 else "0") for k in range(4)}
        bias = self.inst("XB", "bias", dict(en="vdd", ib_vco="pv", ib_buf="pb", ib_ilfd="pi", ib_cpi="ib_cpi",
                                            ib_cpp="ib_cpp", vmid="vmid", vcm="vcm", vlo="vlo", vhi="vhi",
                                            vcas="vcas"))
        cpi = self.inst("XI", "cp_int", dict(up="up", upb="upb", dn="dn", dnb="dnb", hold="0", tsel1="0",
                                             tsel0="0", vmid="vmid", vlo="vlo", vhi="vhi", ib="ib_cpi",
                                             vint="vii", en="vdd"))
        cpp = self.inst("XP", "cp_prop", dict(up="up", upb="upb", dn="dn", dnb="dnb", hold="0", vcm="vcmi",
                                              vcas="vcas", ib="ib_cpp", vprop="vpp", en="vdd", **tbits))
        outs = [("int_idle", "oi"), ("prop_idle", "opp"), ("ibvco", "ov"), ("vcm", "vcm"),
                ("int_on", "oi"), ("prop_on", "opp")]
        lines = []
        for k, (tag, node) in enumerate(outs):
            if tag == "int_on":
                lines += [f"alter Vup dc = {v}", "alter Vupb dc = 0", f"alter Vdn dc = {v}", "alter Vdnb dc = 0"]
            lines.append(f"noise v({node}) Vdum dec 10 {F_LO:g} {PUMP_F_TOP:g}")
            lines += ["setplot previous", f"wrdata {d}/pn_{tag}.dat onoise_spectrum"]
        deck = self.head("noise: bias cell and pumps, DC, AC and .noise") + f"""
Vdd vdd 0 dc {v} ac 0
Vpv pv 0 0.6
Vpb pb 0 0.6
Vpi pi 0 0.6
{bias}
Vup up 0 0
Vupb upb 0 {v}
Vdn dn 0 0
Vdnb dnb 0 {v}
Vsi vii 0 dc {m['vint_guess']:.5f} ac 0
{cpi}
Vsp vpp 0 dc {v / 2} ac 0
Vcmi vcmi 0 {v / 2}
{cpp}
* the noise outputs: each held node's current as a voltage (1 V per A)
Hoi oi 0 Vsi 1
Hop opp 0 Vsp 1
Hov ov 0 Vpv 1
Vdum dum 0 dc 0 ac 1
Rdum dum 0 1k
.options method=gear
.control
set noaskquit
op
let a = v(vmid)
echo "vmid = $&a"
let a = v(vcm)
echo "vcm = $&a"
let a = i(vpv)
echo "ib_vco = $&a"
let a = i(vpb)
echo "ib_buf = $&a"
let a = i(vpi)
echo "ib_ilfd = $&a"
let a = v(vcm)
alter Vsp dc = $&a
alter Vcmi dc = $&a
op
let a = i(vsi)
echo "ii_idle = $&a"
let a = i(vsp)
echo "ip_idle = $&a"
alter Vup dc = {v}
alter Vupb dc = 0
op
let a = i(vsi)
echo "ii_up = $&a"
let a = i(vsp)
echo "ip_up = $&a"
alter Vup dc = 0
alter Vupb dc = {v}
alter Vdn dc = {v}
alter Vdnb dc = 0
op
let a = i(vsi)
echo "ii_dn = $&a"
let a = i(vsp)
echo "ip_dn = $&a"
alter Vdn dc = 0
alter Vdnb dc = {v}
alter Vsi ac = 1
alter Vsp ac = 1
ac lin 1 1e6 1e6
let yi = -i(vsi)
let a = imag(yi)
echo "yi_im = $&a"
ac lin 1 20e6 20e6
let yp = -i(vsp)
let a = imag(yp)
echo "yp_im = $&a"
ac lin 1 5e6 5e6
let yp = -i(vsp)
let a = real(yp)
echo "yp_re = $&a"
alter Vsi ac = 0
alter Vsp ac = 0
* the supply's path through the bias cell: vcm (Rp's reference, so vprop's) and ib_vco against vdd
alter Vdd ac = 1
ac dec 10 {F_LO:g} {F_HI:g}
let sr = real(v(vcm))
let si = imag(v(vcm))
let br = real(i(vpv))
let bi = imag(i(vpv))
wrdata {d}/psup.dat sr si br bi
alter Vdd ac = 0
{chr(10).join(lines)}
.endc
.end
"""
        e = echoes(self.sim(deck, "noise_pumps"))
        (m["vmid"], m["vcm"], m["ib_vco"], m["ib_buf"], m["ib_ilfd"], ii_idle, ip_idle, ii_up, ip_up, ii_dn, ip_dn,
         yi_im, yp_im, yp_re) = need(e, "vmid", "vcm", "ib_vco", "ib_buf", "ib_ilfd", "ii_idle", "ip_idle", "ii_up",
                                     "ip_up", "ii_dn", "ip_dn", "yi_im", "yp_im", "yp_re")
        for name in ("ib_vco", "ib_buf", "ib_ilfd"):
            if not 1e-6 < m[name] < 1e-3:
                raise BenchError(f"bias: {name} = {m[name]:.3g} A at a 0.6 V pin (sign or value wrong)")
        # a voltage source's current flows in at its + node: what the pump delivers into the node
        m["ii"] = ((ii_up - ii_idle) - (ii_dn - ii_idle)) / 2
        m["ip"] = ((ip_up - ip_idle) - (ip_dn - ip_idle)) / 2
        m["ci"], m["cp"], m["rp"] = yi_im / (2 * math.pi * 1e6), yp_im / (2 * math.pi * 20e6), 1 / yp_re
        for name in ("ii", "ip", "ci", "cp", "rp"):
            if not m[name] > 0:
                raise BenchError(f"pumps: {name} = {m[name]:.4g} (not positive)")
        spectra = {}
        for tag, _ in outs:
            data = read_cols(d / f"pn_{tag}.dat")
            spectra[tag] = (data[:, 0], data[:, 1] ** 2)
        m["pn"] = spectra
        data = read_cols(d / "psup.dat")
        m["sup_f"] = data[:, 0]
        m["sup_vcm"] = data[:, 1] + 1j * data[:, 3]
        m["sup_ib"] = data[:, 5] + 1j * data[:, 7]
        log(f"  from vdd at {F_LO:g} Hz: vcm {abs(m['sup_vcm'][0]):.3f} V/V, "
            f"ib_vco {abs(m['sup_ib'][0]) * 1e6:.2f} uA/V")
        log(f"  Ii {m['ii'] * 1e6:.2f} uA, Ip {m['ip'] * 1e6:.1f} uA (code {code}), Ci {m['ci'] * 1e12:.3f} pF, "
            f"Rp {m['rp'] / 1e3:.3f} kohm, Cp {m['cp'] * 1e12:.3f} pF; ib_vco {m['ib_vco'] * 1e6:.2f} uA")

    # --- 2. PFD gain and overlap ----------------------------------------------------------------------------
    def pfd(self):
        v, d, m = self.vdd, self.dir, self.m
        code = m["ip_code"]
        bias = self.inst("XB", "bias", dict(en="vdd", ib_vco="pv", ib_buf="pb", ib_ilfd="pi", ib_cpi="ib_cpi",
                                            ib_cpp="ib_cpp", vmid="vmid", vcm="vcm", vlo="vlo", vhi="vhi",
                                            vcas="vcas"))
        pfd = self.inst("XPFD", "pfd", dict(ref="ref", fb="fb", rst="rst", up="up", upb="upb", dn="dn",
                                            dnb="dnb"))
        cpi = self.inst("XI", "cp_int", dict(up="up", upb="upb", dn="dn", dnb="dnb", hold="0", tsel1="0",
                                             tsel0="0", vmid="vmid", vlo="vlo", vhi="vhi", ib="ib_cpi",
                                             vint="vint", en="vdd"))
        tbits = {f"t{k}": ("vdd" if (code >> k) & 1 else "0") for k in range(4)}
        cpp = self.inst("XP", "cp_prop", dict(up="up", upb="upb", dn="dn", dnb="dnb", hold="0", vcm="vcm",
                                              vcas="vcas", ib="ib_cpp", vprop="vprop", en="vdd", **tbits))
        period, t0, warm = 2.5e-9, 1.0e-9, 2
        offsets = [0.0] * warm + [0, 10, 25, -10, -25, 0]
        fb = ["0 0"]
        for k, dd in enumerate(offsets):
            rise = t0 + k * period + dd * 1e-12
            fb.append(f"{rise - 10e-12:.5e} 0 {rise + 10e-12:.5e} {v} {rise + period / 2 - 10e-12:.5e} {v} "
                      f"{rise + period / 2 + 10e-12:.5e} 0")
        t_end = t0 + len(offsets) * period
        deck = self.head("noise: PFD gain near lock with both pumps") + f"""
Vdd vdd 0 {v}
Vpv pv 0 0.6
Vpb pb 0 0.6
Vpi pi 0 0.6
{bias}
Vref ref 0 PULSE(0 {v} {t0 - 10e-12:.5e} 20p 20p {period / 2 - 20e-12:.5e} {period:.5e})
Vfb fb 0 PWL({' '.join(fb)})
Vrst rst 0 PWL(0 {v} {t0 - period / 2:.5e} {v} {t0 - period / 2 + 20e-12:.5e} 0)
{pfd}
{cpi}
{cpp}
Vvi vint 0 {m['vint']:.5f}
Vvp vprop 0 {m['vcm']:.5f}
.options method=trap
.control
tran 1p {t_end:.5e} 0 1p
wrdata {d}/pfd_gain.dat i(Vvi) i(Vvp) v(up) v(dn)
.endc
.end
"""
        self.sim(deck, "noise_pfd")
        data = read_cols(d / "pfd_gain.dat")
        tt, ii, ip, up, dn = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
        ds, qi, qp, widths = [], [], [], []
        for k, dd in enumerate(offsets):
            if k < warm:
                continue
            sel = (tt >= t0 + k * period - 0.35 * period) & (tt < t0 + k * period + 0.65 * period)
            if sel.sum() < 10:
                raise BenchError(f"pfd: cycle {k} has no points")
            ds.append(dd * 1e-12)
            qi.append(float(np.trapezoid(ii[sel], tt[sel])))
            qp.append(float(np.trapezoid(ip[sel], tt[sel])))
            if dd == 0:
                ur, dr = nc.crossings(tt[sel], up[sel], v / 2), nc.crossings(tt[sel], dn[sel], v / 2)
                uf, df = nc.crossings(tt[sel], -up[sel], -v / 2), nc.crossings(tt[sel], -dn[sel], -v / 2)
                if not (len(ur) and len(dr) and len(uf) and len(df)):
                    raise BenchError("pfd: up or dn pulse not found at zero offset")
                widths.append(min(uf[0], df[0]) - max(ur[0], dr[0]))
        ds, qi, qp = np.array(ds), np.array(qi), np.array(qp)
        # a held source's current flows in at its + node: the charge the pump delivers, rising with the offset
        si = np.polyfit(ds, qi, 1)[0]
        sp = np.polyfit(ds, qp, 1)[0]
        if not (si > 0 and sp > 0):
            raise BenchError(f"pfd: the charge does not rise with the offset ({si:.3g}, {sp:.3g} A)")
        m["ii_eff"], m["ip_eff"] = float(si), float(sp)
        m["t_on"] = float(np.mean(widths))
        if not 0 < m["t_on"] < 1e-9:
            raise BenchError(f"pfd: overlap {m['t_on']:.3g} s")
        log(f"  gain near lock: integral {si * 1e6:.2f} uA ({si / m['ii']:.3f} x Ii), proportional {sp * 1e6:.1f} uA "
            f"({sp / m['ip']:.3f} x Ip); up/dn overlap {m['t_on'] * 1e12:.1f} ps")

    # --- 3. the RF chain -------------------------------------------------------------------------------
    def rf_deck(self, title, name, p, tstop, step, ilfd=False, ic=None, kicks=None, slow=()):
        v, m = self.vdd, self.m
        ct = "ct" if "ct" in self.ports["vco"] else "vddv"
        vco = self.inst("xvco", "vco", dict(vdd="vddv", tp="tp", tn="tn", ct="ct", vint="vint", vprop="vprop",
                                            b0="b0", b1="b1", b2="b2", b3="b3", ib="ib_vco", en="env"))
        coil = self.inst("xlvco", "coil_vco", dict(p="tp", n="tn", ct=ct))
        buf = self.inst("xbuf", "vco_buf", dict(vdd="vddv", inp="tp", inn="tn", outp="injp", outn="injn",
                                                ib="ib_buf", en="en"))
        bits = "\n".join(f"Vb{k} b{k} 0 {v if (p['vco_code'] >> k) & 1 else 0}" for k in range(4))
        extra = ""
        if ilfd:
            ild = self.inst("xilfd", "ilfd", dict(vdd="vddi", op="op", on="on", injp="injp", injn="injn",
                                                  ljp="ljp", ljn="ljn", l2p="l2p", l2n="l2n", c0="c0", c1="c1",
                                                  c2="c2", c3="c3", vint="vint", ib="ib_ilfd", en="en"))
            coil2 = self.inst("xlilfd", "coil_ilfd", dict(l1p="op", l1n="on", l2p="l2p", l2n="l2n", ljp="ljp",
                                                          ljn="ljn"))
            cbits = "\n".join(f"Vc{k} c{k} 0 {v if (m['ilfd_code'] >> k) & 1 else 0}" for k in range(4))
            extra = f"""{cbits}
Iibi vddi ib_ilfd {m['ib_ilfd']:.6g}
{ild}
{coil2}
* the two converters' AC-coupled inputs on the ILFD's tank
Clp op 0 30f
Cln on 0 30f
Iki op on PWL(0 0 10p 1m 30p 1m 40p 0)
"""
        else:
            extra = "* the ILFD's injector and wiring as 40 fF a side\nCl1 injp 0 40f\nCl2 injn 0 40f\n"
        kick = ""
        if kicks is not None:
            times, amp = kicks
            pts = ["0 0"]
            for tk in times:
                pts.append(f"{tk - KICK_W / 2:.6e} 0 {tk:.6e} {amp:.6g} {tk + KICK_W / 2:.6e} 0")
            kick = f"Ikick 0 tp PWL({' '.join(pts)})\n"
        nodes = " ".join(f"v({n})" for n in slow)
        keep = f"wrdata {self.dir}/{name}_slow.dat {nodes}\n" if slow else ""
        rec = "v(tp)-v(tn) v(tp) v(tn) v(ct) v(xvco.ga1) v(xvco.ga2) v(xvco.gb1) v(xvco.gb2)"
        if ilfd:
            rec += " v(op)-v(on) v(op)"
        return self.head(title) + f"""
Vddv vddv 0 {p.get('vddv', v):.6g}
Vddi vddi 0 {p.get('vddi', v):.6g}
Ven en 0 {v}
Venv env 0 {p.get('venv', v):.6g}
Vint vint 0 {p['vint']:.6g}
Vprop vprop 0 {p['vprop']:.6g}
{bits}
* the bias cell's currents at this corner (the pumps deck)
Iibv vddv ib_vco {m['ib_vco'] * p.get('ib_scale', 1.0):.6g}
Iibb vddv ib_buf {m['ib_buf']:.6g}
{vco}
{coil}
{buf}
{extra}* sensitivities: DC into the centre tap and into the varactors' ladder taps
Ict 0 ct {p.get('i_ct', 0.0):.6g}
Iga 0 xvco.vga {p.get('i_vga', 0.0):.6g}
Igb 0 xvco.vgb {p.get('i_vgb', 0.0):.6g}
Ikv tp tn PWL(0 0 10p 2m 30p 2m 40p 0)
{kick}{spice.ic_card(ic or {})}.options method=trap
.control
tran {step:.4e} {tstop:.4e} 0 {step:.4e}
wrdata {self.dir}/{name}.dat {rec}
{keep}.endc
.end
"""

    def rf(self, name, p, tstop=PT_STOP, step=VCO_STEP, ilfd=False, ic=None, kicks=None, slow=()):
        text = self.rf_deck(f"noise {name}", name, p, tstop, step, ilfd, ic, kicks, slow)
        self.sim(text, name)
        data = read_cols(self.dir / f"{name}.dat")
        cols = [data[:, 2 * k + 1] for k in range(data.shape[1] // 2)]
        return data[:, 0], cols

    def point(self, name, p, ilfd=False, ic=None):
        """A 6 ns point from the settled start: the VCO's frequency over 3 to 6 ns, the gates' means, and with
        the ILFD its frequency, locked phase psi and swing."""
        t, c = self.rf(name, p, ilfd=ilfd, ic=ic if ic is not None else self.start_vco)
        tv = nc.crossings(t, c[0])
        tv = tv[tv >= PT_FROM]
        res = {}
        if p.get("venv", self.vdd) > 0:
            if len(tv) < 12:
                raise BenchError(f"{name}: the VCO gave {len(tv)} rising crossings after 3 ns")
            res["f"] = (len(tv) - 1) / (tv[-1] - tv[0])
            res["ga"] = (spice.mean_over(t, c[4], tv[0], tv[-1]) + spice.mean_over(t, c[5], tv[0], tv[-1])) / 2
            res["gb"] = (spice.mean_over(t, c[6], tv[0], tv[-1]) + spice.mean_over(t, c[7], tv[0], tv[-1])) / 2
        if ilfd:
            ti = nc.crossings(t, c[8])
            ti = ti[ti >= PT_FROM]
            if len(ti) < 6:
                raise BenchError(f"{name}: the ILFD gave {len(ti)} rising crossings after 3 ns")
            res["fi"] = (len(ti) - 1) / (ti[-1] - ti[0])
            sel = t >= PT_FROM
            res["swing"] = float((c[9][sel].max() - c[9][sel].min()) / 2)
            if "f" in res:
                psis = []
                for x in ti:
                    k = np.searchsorted(tv, x) - 1
                    if 0 <= k < len(tv) - 1:
                        psis.append(((x - tv[k]) / (tv[k + 1] - tv[k])) % 1.0)
                ang = np.angle(np.mean(np.exp(2j * np.pi * np.array(psis))))
                res["psi"] = float((ang / (2 * np.pi)) % 1.0)
                res["divides"] = abs(2 * res["fi"] / res["f"] - 1) < 1e-3
        for k, x in res.items():
            finite(f"{name}.{k}", x)
        return res

    def settle(self, key, p, ilfd):
        cells = {"xvco": "vco", "xbuf": "vco_buf"}
        top = ["ct", "ib_vco", "ib_buf"]
        if ilfd:
            cells["xilfd"] = "ilfd"
            top.append("ib_ilfd")
        nodes = top + spice.inner_nodes(self.subckts, cells)
        gates = set(spice.bias_gates(self.subckts, cells))

        def run(k, start):
            name = f"settle_{key}" if k == 0 else f"probe_{key}{k}"
            t_end = SETTLE_S if k == 0 else PT_STOP
            t, c = self.rf(name, p, tstop=t_end, ilfd=ilfd, ic=start, slow=nodes)
            slow = read_cols(self.dir / f"{name}_slow.dat")
            edges = nc.crossings(t, c[0])
            edges = edges[edges >= t_end - (PT_STOP - PT_FROM)]
            if len(edges) < 6:
                raise BenchError(f"{name}: {len(edges)} cycles in the read window; no settled start")
            ts = slow[:, 0]
            means = {n: spice.mean_over(ts, slow[:, 2 * j + 1], edges[0], edges[-1]) for j, n in enumerate(nodes)}
            op = {n: float(slow[0, 2 * j + 1]) for j, n in enumerate(nodes)}
            for n, x in means.items():
                finite(f"{name} mean of {n}", x)
            return op, means

        start, offs = spice.settled_start(run, gates, 1, settle=True)
        log(f"  settled start ({key}): the slow nodes within {', '.join(f'{x * 1e3:.2f}' for x in offs)} mV")
        return start

    def vco(self):
        m, v = self.m, self.vdd
        base = dict(vco_code=m["vco_code"], vint=m["vint_guess"], vprop=m["vcm"])
        self.start_vco = self.settle("vco", base, ilfd=False)
        a = self.point("vco_v0", base)
        b = self.point("vco_v1", dict(base, vint=base["vint"] + DVINT))
        kvi = (b["f"] - a["f"]) / DVINT
        if not kvi > 0:
            raise BenchError(f"Kvi {kvi:.4g} Hz/V is not positive")
        vlock = min(max(base["vint"] + (F_VCO - a["f"]) / kvi, 0.3), v - 0.3)
        at = dict(base, vint=vlock)
        m["rf_at"] = at
        r0 = self.point("vco_lock", at)
        # Kvi at the lock vint itself (the band's curve bends: the secant above is only for finding it)
        klo = self.point("vco_kvi_lo", dict(at, vint=vlock - DVINT / 2))
        khi = self.point("vco_kvi_hi", dict(at, vint=vlock + DVINT / 2))
        m["vint"], m["kvi"], m["kvi_secant"] = vlock, (khi["f"] - klo["f"]) / DVINT, kvi
        kvi = m["kvi"]
        if not kvi > 0:
            raise BenchError(f"Kvi {kvi:.4g} Hz/V at the lock vint is not positive")
        pts = dict(
            vp_hi=self.point("vco_vprop_hi", dict(at, vprop=at["vprop"] + DVPROP)),
            vp_lo=self.point("vco_vprop_lo", dict(at, vprop=at["vprop"] - DVPROP)),
            vdd_hi=self.point("vco_vdd_hi", dict(at, vddv=v + DVDD)),
            vdd_lo=self.point("vco_vdd_lo", dict(at, vddv=v - DVDD)),
            ct=self.point("vco_ct", dict(at, i_ct=I_CT)),
            vga=self.point("vco_vga", dict(at, i_vga=I_LADDER)),
            vgb=self.point("vco_vgb", dict(at, i_vgb=I_LADDER)),
            ib=self.point("vco_ib", dict(at, ib_scale=1 + IB_STEP)))
        m["f_lock"] = r0["f"]
        m["kvp"] = (pts["vp_hi"]["f"] - pts["vp_lo"]["f"]) / (2 * DVPROP)
        m["push_vco"] = (pts["vdd_hi"]["f"] - pts["vdd_lo"]["f"]) / (2 * DVDD)
        m["k_ct"] = (pts["ct"]["f"] - r0["f"]) / I_CT
        m["k_ib"] = (pts["ib"]["f"] - r0["f"]) / (IB_STEP * m["ib_vco"])
        dga = pts["vga"]["ga"] - r0["ga"]
        dgb = pts["vgb"]["gb"] - r0["gb"]
        if abs(dga) < 1e-3 or abs(dgb) < 1e-3:
            raise BenchError(f"the ladder taps moved the gates by {dga * 1e3:.3f} and {dgb * 1e3:.3f} mV only")
        m["k_ga"] = (pts["vga"]["f"] - r0["f"]) / dga
        m["k_gb"] = (pts["vgb"]["f"] - r0["f"]) / dgb
        m["ga_mean"], m["gb_mean"] = r0["ga"], r0["gb"]
        log(f"  lock vint {vlock:.4f} V ({r0['f'] / 1e9:.5f} GHz there), Kvi {kvi / 1e6:.1f} MHz/V, Kvp "
            f"{m['kvp'] / 1e6:.1f} MHz/V, pushing {m['push_vco'] / 1e6:.1f} MHz/V, ct {m['k_ct'] * 1e-6 * 1e-3:.3f} "
            f"MHz/mA, ib_vco {m['k_ib'] * 1e-6 * 1e-6:.3f} MHz/uA, ga {m['k_ga'] / 1e6:.1f} MHz/V, gb "
            f"{m['k_gb'] / 1e6:.1f} MHz/V")

    def isf(self):
        m = self.m
        period = 1 / m["f_lock"]
        step = period / ISF_STEPS
        order = [(k * 17) % KICKS for k in range(KICKS)]      # phases spread over the cycle, not in order
        times = [KICK_FROM + k * KICK_GAP * period + (order[k] + 0.5) / KICKS * period for k in range(KICKS)]
        tstop = times[-1] + (KICK_GAP + 1) * period
        amp = 2 * KICK_Q / KICK_W                           # a triangle's peak for its charge
        t0, c0 = self.rf("isf_twin", m["rf_at"], tstop=tstop, step=step, ic=self.start_vco, kicks=(times, 0.0))
        t1, c1 = self.rf("isf_kicked", m["rf_at"], tstop=tstop, step=step, ic=self.start_vco, kicks=(times, amp))
        x0 = nc.crossings(t0, c0[0])
        x1 = nc.crossings(t1, c1[0])
        x0, x1 = x0[x0 >= 1e-9], x1[x1 >= 1e-9]
        if abs(len(x0) - len(x1)) > 1 or len(x0) < KICKS * KICK_GAP:
            raise BenchError(f"ISF: {len(x0)} and {len(x1)} crossings in the twin runs")
        xs, hs = nc.kick_isf(x0, x1, times, KICK_Q)
        finite("ISF", hs)
        fit, coef = nc.fourier_fit(xs, hs, ISF_HARM)
        resid = float(np.sqrt(np.mean((fit(xs) - hs) ** 2)))
        m["isf"] = dict(x=xs.tolist(), h=hs.tolist(), h0=float(coef[0]), rms=float(np.sqrt(np.mean(fit(
            np.arange(400) / 400) ** 2))), resid=resid)
        self.h_tp = fit
        # the bias points: the twin's last whole cycle
        k = len(x0) - 3
        tc, per = x0[k], x0[k + 1] - x0[k]
        xs_pts = np.arange(POINTS) / POINTS
        tq = tc + xs_pts * per
        self.bias_pts = dict(x=xs_pts, tp=np.interp(tq, t0, c0[1]), tn=np.interp(tq, t0, c0[2]))
        sel = (t0 >= x0[k - 20]) & (t0 <= x0[k + 1])
        m["mean_tp"], m["mean_tn"], m["mean_ct"] = (float(np.mean(c0[1][sel])), float(np.mean(c0[2][sel])),
                                                     float(np.mean(c0[3][sel])))
        m["swing_vco"] = float((c0[0][sel].max() - c0[0][sel].min()) / 4)
        log(f"  ISF from {KICKS} kicks of {KICK_Q * 1e15:g} fC: rms {m['isf']['rms']:.4g} rad/C, h0 "
            f"{m['isf']['h0']:.4g} rad/C, fit residual {resid:.3g} rad/C; tank swing {m['swing_vco']:.3f} V a side")

    def vco_noise(self):
        """.noise at the cycle's bias points (tank nodes), the pair alone (flicker), the tail and the gates."""
        m, v, d = self.m, self.vdd, self.dir
        at = m["rf_at"]
        vco = self.inst("xvco", "vco", dict(tp="tp", tn="tn", ct="ct", vint="vint", vprop="vprop", b0="b0", b1="b1",
                                            b2="b2", b3="b3", ib="ib_vco", en="vdd"))
        ct = "ct" if "ct" in self.ports["vco"] else "vdd"
        coil = self.inst("xlvco", "coil_vco", dict(p="tp", n="tn", ct=ct))
        buf = self.inst("xbuf", "vco_buf", dict(inp="tp", inn="tn", outp="injp", outn="injn", ib="ib_buf",
                                                en="vdd"))
        bits = "\n".join(f"Vb{k} b{k} 0 {v if (at['vco_code'] >> k) & 1 else 0}" for k in range(4))
        common = f"""Vdd vdd 0 {v}
Vint vint 0 {at['vint']:.6g}
Vprop vprop 0 {at['vprop']:.6g}
{bits}
Iibv vdd ib_vco {m['ib_vco']:.6g}
Iibb vdd ib_buf {m['ib_buf']:.6g}
Vdum dum 0 dc 0 ac 1
Rdum dum 0 1k
"""
        f0 = m["f_lock"]
        lines = []
        for k in range(POINTS):
            lines += [f"alter Vtp dc = {self.bias_pts['tp'][k]:.6f}", f"alter Vtn dc = {self.bias_pts['tn'][k]:.6f}"]
            for o in ("o1", "o2", "o3"):
                lines.append(f"noise v({o}) Vdum lin 2 {f0:.6e} {2 * f0:.6e}")
                lines += ["setplot previous", f"wrdata {d}/tank_{k}_{o}.dat onoise_spectrum"]
        deck = self.head("noise: the VCO's tank nodes at the cycle's bias points") + f"""{common}
{vco}
{coil}
{buf}
Cl1 injp 0 40f
Cl2 injn 0 40f
Vtp tp 0 {m['mean_tp']:.6f}
Vtn tn 0 {m['mean_tn']:.6f}
Ho1 o1 0 Vtp 1
Ho2 o2 0 Vtn 1
Ho3a o3 o3m Vtp 1
Ho3b o3m 0 Vtn 1
.options method=gear
.control
{chr(10).join(lines)}
.endc
.end
"""
        self.sim(deck, "noise_tank")
        s11, s22, s12 = [], [], []
        for k in range(POINTS):
            a, b, c = (read_cols(d / f"tank_{k}_{o}.dat")[0, 1] ** 2 for o in ("o1", "o2", "o3"))
            s11.append(a)
            s22.append(b)
            s12.append((c - a - b) / 2)
        x = self.bias_pts["x"]
        h1 = self.h_tp(x)
        h2 = self.h_tp((x + 0.5) % 1.0)
        m["s_tank"] = dict(s11=s11, s22=s22, s12=s12)
        m["fm_white"] = nc.white_fm([h1, h2], {(0, 0): s11, (1, 1): s22, (0, 1): s12})
        finite("the VCO's white frequency noise", m["fm_white"])
        # the cross-coupled pair alone: MOS devices of the vco cell with drain on tp and source on vss
        pair = []
        in_vco = False
        for line in self.lines:
            w = line.split()
            if w[0] == ".subckt":
                in_vco = w[1] == "vco"
                continue
            if w[0] == ".ends":
                in_vco = False
                continue
            if in_vco and w[0].startswith("x") and len(w) > 5 and w[1] == "tp" and w[3] in ("vss", "0") \
                    and "mos" in w[5]:
                pair.append(line)
        if not pair:
            raise BenchError("the vco cell has no MOS with drain on tp and source on vss (the pair)")
        devs = []
        for j, line in enumerate(pair):
            w = line.split()
            gate = {"tn": "g", "tp": "d"}.get(w[2], None)
            if gate is None:
                raise BenchError(f"the pair device {w[0]} has its gate on {w[2]}, not tn")
            devs.append(f"Xp{j} d g 0 0 {' '.join(w[5:])}")
        lines = []
        for k in range(POINTS):
            lines += [f"alter Vd dc = {self.bias_pts['tp'][k]:.6f}", f"alter Vg dc = {self.bias_pts['tn'][k]:.6f}"]
            lines.append(f"noise v(o) Vdum dec 10 {F_LO:g} {F_HI:g}")
            lines += ["setplot previous", f"wrdata {d}/pair_{k}.dat onoise_spectrum"]
            lines.append(f"noise v(o) Vdum lin 2 {f0:.6e} {2 * f0:.6e}")
            lines += ["setplot previous", f"wrdata {d}/pairw_{k}.dat onoise_spectrum"]
        deck = self.head("noise: the VCO's cross-coupled pair (one side) at the cycle's bias points") + f"""
Vd d 0 0.5
Vg g 0 0.5
Ho o 0 Vd 1
{chr(10).join(devs)}
Vdum dum 0 dc 0 ac 1
Rdum dum 0 1k
.options method=gear
.control
{chr(10).join(lines)}
.endc
.end
"""
        self.sim(deck, "noise_pair")
        fl = []
        for k in range(POINTS):
            a = read_cols(d / f"pair_{k}.dat")
            w = read_cols(d / f"pairw_{k}.dat")[0, 1] ** 2
            fl.append(np.maximum(a[:, 1] ** 2 - w, 0.0))
        fgrid = a[:, 0]
        fl = np.array(fl)
        # the pair's two sides are independent and tn's ISF is tp's half a cycle on
        m["pair_f"] = fgrid
        m["fm_pair_fl"] = 2 * nc.coherent_fm(h1, fl)
        # the tail's current into ct and the varactor gates' voltage noise, tp, tn and ct held at their means
        deck = self.head("noise: the VCO's tail current and varactor gates at the cycle's means") + f"""{common}
{vco}
Vtp tp 0 {m['mean_tp']:.6f}
Vtn tn 0 {m['mean_tn']:.6f}
Vct ct 0 {m['mean_ct']:.6f}
Hct oct 0 Vct 1
Bga gav 0 V=(v(xvco.ga1)+v(xvco.ga2))/2
Bgb gbv 0 V=(v(xvco.gb1)+v(xvco.gb2))/2
.options method=gear
.control
noise v(oct) Vdum dec 10 {F_LO:g} {F_HI:g}
setplot previous
wrdata {d}/tail.dat onoise_spectrum
noise v(gav) Vdum dec 10 {F_LO:g} {F_HI:g}
setplot previous
wrdata {d}/gates_a.dat onoise_spectrum
noise v(gbv) Vdum dec 10 {F_LO:g} {F_HI:g}
setplot previous
wrdata {d}/gates_b.dat onoise_spectrum
.endc
.end
"""
        self.sim(deck, "noise_tail")
        tail = read_cols(d / "tail.dat")
        ga = read_cols(d / "gates_a.dat")
        gb = read_cols(d / "gates_b.dat")
        m["tail"] = (tail[:, 0], tail[:, 1] ** 2)
        m["gates"] = (ga[:, 0], ga[:, 1] ** 2, gb[:, 1] ** 2)

    # --- 4. the ILFD ----------------------------------------------------------------------------------------
    def ilfd(self):
        m, v = self.m, self.vdd
        at = m["rf_at"]
        start = self.settle("ilfd", at, ilfd=True)
        lo = self.point("ilfd_lock", at, ilfd=True, ic=start)
        hi = self.point("ilfd_lock_vdd", dict(at, vddi=v + DVDD_ILFD), ilfd=True, ic=start)
        if not (lo["divides"] and hi["divides"]):
            raise BenchError(f"the ILFD does not divide by 2 at the lock vint ({lo['fi']:.6g}, {hi['fi']:.6g} Hz)")
        flo = self.point("ilfd_free", dict(at, venv=0.0), ilfd=True, ic=start)
        fhi = self.point("ilfd_free_vdd", dict(at, venv=0.0, vddi=v + DVDD_ILFD), ilfd=True, ic=start)
        dpsi = ((hi["psi"] - lo["psi"] + 0.5) % 1.0) - 0.5
        dwf = fhi["fi"] - flo["fi"]
        if abs(dpsi) < 1e-5:
            raise BenchError(f"the ILFD's locked phase moved {dpsi:.3g} cycles for {DVDD_ILFD * 1e3:g} mV of supply")
        m["ilfd_swing"] = lo["swing"]
        m["ilfd_push_rad"] = math.pi * abs(dpsi) / DVDD_ILFD          # rad at 3.2 GHz per V
        m["ilfd_push_hz"] = dwf / DVDD_ILFD
        m["f_lock_ilfd"] = abs(dwf) / (math.pi * abs(dpsi))
        m["ilfd_free"] = flo["fi"]
        log(f"  ILFD: psi {lo['psi']:.4f} -> {hi['psi']:.4f} cycles, free {flo['fi'] / 1e9:.5f} -> "
            f"{fhi['fi'] / 1e9:.5f} GHz for +{DVDD_ILFD * 1e3:g} mV; tracking corner {m['f_lock_ilfd'] / 1e6:.1f} MHz; "
            f"swing {lo['swing']:.3f} V a side")

    # --- 5. the converter --------------------------------------------------------------------------------------
    def c2c(self):
        m, v, d = self.m, self.vdd, self.dir
        amp = m["ilfd_swing"]
        c2c = self.inst("xc", "c2c", dict(inp="inp", inn="inn", outp="outp", outn="outn", en="vdd"))
        per = 1 / F_OUT
        deck = self.head("noise: the output converter driven at the ILFD's swing") + f"""
Vdd vdd 0 {v}
Vip inp 0 SIN({v / 2} {amp:.5f} {F_OUT:.6e})
Vin inn 0 SIN({v / 2} {-amp:.5f} {F_OUT:.6e})
{c2c}
Clp outp 0 100f
Cln outn 0 100f
.options method=trap
.control
tran {per / 200:.4e} {12 * per:.4e} 0 {per / 200:.4e}
wrdata {d}/c2c_tr.dat v(xc.bp)-v(xc.bn) v(outp)-v(outn)
.endc
.end
"""
        self.sim(deck, "noise_c2c_tr")
        data = read_cols(d / "c2c_tr.dat")
        t, bp, out = data[:, 0], data[:, 1], data[:, 3]
        sel = t >= 6 * per
        slopes = []
        for k in np.where((bp[:-1] < 0) & (bp[1:] >= 0) & sel[:-1])[0]:
            slopes.append((bp[k + 1] - bp[k]) / (t[k + 1] - t[k]))
        oc = nc.crossings(t[sel], out[sel])
        if len(slopes) < 3 or len(oc) < 3:
            raise BenchError("c2c: its first stage or its output does not toggle at the ILFD's swing")
        m["c2c_slope"] = float(np.mean(slopes))
        deck = self.head("noise: the output converter at its operating point") + f"""
Vdd vdd 0 {v}
Vd dd 0 dc 0 ac 1
Vcm cm 0 {v / 2}
Ep inp cm dd 0 0.5
En inn cm dd 0 -0.5
{c2c}
Clp outp 0 100f
Cln outn 0 100f
.options method=gear
.control
noise v(xc.bp, xc.bn) Vd dec 10 1e4 1e11
let a = onoise_total
echo "c2c_vn = $&a"
setplot previous
wrdata {d}/c2c_out.dat onoise_spectrum inoise_spectrum
.endc
.end
"""
        e = echoes(self.sim(deck, "noise_c2c"))
        (vn,) = need(e, "c2c_vn")
        data = read_cols(d / "c2c_out.dat")
        fx, s_bp = data[:, 0], data[:, 1] ** 2
        slope = m["c2c_slope"]
        above = fx >= F_OUT / 2
        # the first stage's noise at its output over its slope: below half the edge rate as the edges' own timing
        # noise at its offset, above it folded onto 0 .. F_OUT/2 (white); every edge's whole variance for the
        # 200 MHz edges of the PFD and the divider
        m["c2c_sigma"] = vn / slope
        m["c2c_sigma_alias"] = math.sqrt(nc.integrate(fx[above], s_bp[above])) / slope
        m["c2c_slow"] = (fx, s_bp / slope ** 2)
        log(f"  c2c: first stage {vn * 1e3:.3f} mV rms over a {slope * 1e-9:.2f} V/ns slope: "
            f"{m['c2c_sigma'] * 1e15:.1f} fs an edge ({m['c2c_sigma_alias'] * 1e15:.1f} fs from above "
            f"{F_OUT / 2e9:g} GHz)")

    # --- the budget -------------------------------------------------------------------------------------------
    def budget(self):
        m = self.m
        f = nc.grid(F_LO, F_HI, 40)
        kp, ki = lf.loop_gains(m["ip_eff"], m["rp"], m["kvp"], m["ii_eff"], m["kvi"], m["ci"])
        wp = 1 / (m["rp"] * m["cp"])
        bw, pk = lf.bandwidth_peaking(kp, ki, wp, 1 / F_REF)
        m["loop"] = dict(kp=kp, ki=ki, wp=wp, bw=bw, peaking=pk)
        tr = nc.transfers(f, kp, ki, wp, 1 / F_REF)
        interp = lambda fx, y: np.exp(np.interp(np.log(f), np.log(fx), np.log(np.maximum(y, 1e-300))))
        out_of_vco = lambda s_phi: s_phi / 2 / 4 * tr["hp"]            # L at 3.2 GHz of a VCO-side S_phi
        out_of_x = lambda s_x, t: nc.l_from_timing(s_x * t, F_OUT)      # L at 3.2 GHz of input-side timing
        src = {}
        # the VCO: white (ISF and the tank nodes' densities), the pair's flicker, the tail and the varactor gates
        fm_pair = interp(m["pair_f"], m["fm_pair_fl"])
        tail_f, tail_s = m["tail"]
        gf, sga, sgb = m["gates"]
        parts = dict(white=nc.phase_from_fm(f, m["fm_white"] * np.ones_like(f)),
                     pair_flicker=nc.phase_from_fm(f, fm_pair),
                     tail=nc.phase_from_hz(f, m["k_ct"] ** 2 * interp(tail_f, tail_s)),
                     gates=nc.phase_from_hz(f, m["k_ga"] ** 2 * interp(gf, sga) + m["k_gb"] ** 2 * interp(gf, sgb)))
        s_vco = sum(parts.values())
        m["vco_parts_1mhz"] = {k: float(10 * np.log10(np.interp(1e6, f, x) / 2)) for k, x in parts.items()}
        m["vco_parts_ps"] = {k: nc.jitter(f, out_of_vco(x), F_OUT) * 1e12 for k, x in parts.items()}
        m["vco_free_l"] = s_vco / 2
        src["vco"] = out_of_vco(s_vco)
        # the bias cell: ib_vco's current noise and vcm through Rp onto vprop
        pn = m["pn"]
        # (vcm reaches vprop through Rp against Cp to vss: low-passed at the ripple pole)
        to_vprop = 1 / (1 + 2j * math.pi * f / wp)
        bias_parts = dict(ib_vco=nc.phase_from_hz(f, m["k_ib"] ** 2 * interp(*pn["ibvco"])),
                          vcm=nc.phase_from_hz(f, m["kvp"] ** 2 * interp(*pn["vcm"]) * np.abs(to_vprop) ** 2))
        m["bias_parts_ps"] = {k: nc.jitter(f, out_of_vco(x), F_OUT) * 1e12 for k, x in bias_parts.items()}
        src["bias"] = out_of_vco(sum(bias_parts.values()))
        # the pumps: the on-state noise gated by the PFD's overlap (folded from the reference's harmonics), the
        # idle noise the rest of the cycle; Rp's 4kT/Rp flows all the time and is its own source
        duty = m["t_on"] * F_REF
        s_rp_all = 4 * KT / m["rp"]
        gate = lambda tag, minus=0.0: nc.gated(f, pn[tag][0], np.maximum(pn[tag][1] - minus, 0.0), duty, F_REF)
        idle = lambda tag, minus=0.0: (1 - duty) * np.maximum(interp(*pn[tag]) - minus, 0.0)
        s_int = gate("int_on") + idle("int_idle")
        s_prop = gate("prop_on", s_rp_all) + idle("prop_idle", s_rp_all)
        s_rp = s_rp_all * np.ones_like(f)
        src["cp_int"] = out_of_x(s_int / (m["ii_eff"] * F_REF) ** 2, tr["int"])
        src["cp_prop"] = out_of_x(s_prop / (m["ip_eff"] * F_REF) ** 2, tr["prop"])
        src["rp"] = out_of_x(s_rp / (m["ip_eff"] * F_REF) ** 2, tr["prop"])
        # the reference, the PFD and the divider (input side)
        src["ref"] = out_of_x(nc.timing_from_l(nc.log_interp(f, XO), F_REF), tr["h"])
        src["pfd"] = out_of_x(nc.edge_timing(math.sqrt(2) * m["c2c_sigma"], F_REF) * np.ones_like(f), tr["h"])
        src["div"] = out_of_x(nc.edge_timing(math.sqrt(2) * m["c2c_sigma"], F_REF) * np.ones_like(f), tr["h"])
        # the output converter: white edge jitter at 3.2 GHz and its slow input-referred noise
        s_c2c = nc.edge_timing(m["c2c_sigma_alias"], F_OUT) + interp(*m["c2c_slow"])
        src["c2c"] = nc.l_from_timing(s_c2c, F_OUT)
        # the ILFD's own noise, kept above its tracking corner
        src["ilfd"] = m["vco_free_l"] * nc.injection_residual(f, m["f_lock_ilfd"])
        # the supply: the VCO's pushing (through 1 - H) and the ILFD's (as phase, below its corner), in step
        sv = (SUPPLY_NV * 1e-9) ** 2
        # the VCO's own pushing (ideal bias currents), vcm through vprop and ib_vco, in step (complex)
        cplx = lambda y: np.interp(f, m["sup_f"], y.real) + 1j * np.interp(f, m["sup_f"], y.imag)
        k_sup = m["push_vco"] + m["kvp"] * cplx(m["sup_vcm"]) * to_vprop + m["k_ib"] * cplx(m["sup_ib"])
        m["push_total_10k"] = float(abs(k_sup[0]))
        l_push_vco = out_of_vco(nc.phase_from_hz(f, np.abs(k_sup) ** 2 * sv))
        l_push_ilfd = m["ilfd_push_rad"] ** 2 * sv / 2 / (1 + (f / m["f_lock_ilfd"]) ** 2)
        src["supply"] = (np.sqrt(l_push_vco) + np.sqrt(l_push_ilfd)) ** 2
        total = sum(src.values())
        for name, l_out in src.items():
            finite(f"L of {name}", l_out)
        sig = {name: nc.jitter(f, l_out, F_OUT) for name, l_out in src.items()}
        sig_tot = nc.jitter(f, total, F_OUT)
        # the supply density at which the total meets each row, the rest unchanged (the supply term scales with it)
        rest = sig_tot ** 2 - sig["supply"] ** 2
        for key, row in (("supply_limit_nv", 1.5e-12), ("supply_stretch_nv", 1.2e-12)):
            m[key] = SUPPLY_NV * math.sqrt(max(row ** 2 - rest, 0.0)) / sig["supply"]
        self.f, self.src, self.total, self.sig, self.sig_tot = f, src, total, sig, sig_tot

    def save_record(self):
        """noise.json in the run folder: the run's measured figures (a record for the reader, not read back)."""
        import json

        def plain(x):
            if isinstance(x, dict):
                return {str(k): plain(v) for k, v in x.items()}
            if isinstance(x, (list, tuple)):
                return [plain(v) for v in x]
            if isinstance(x, np.ndarray) and np.iscomplexobj(x):
                return dict(re=x.real.tolist(), im=x.imag.tolist())
            if isinstance(x, np.ndarray):
                return x.tolist()
            if isinstance(x, (complex, np.complexfloating)):
                return dict(re=float(x.real), im=float(x.imag))
            if isinstance(x, (np.floating, np.integer, np.bool_)):
                return x.item()
            return x

        (self.dir / "noise.json").write_text(json.dumps(plain(dict(measured=self.m, seconds=self.seconds)), indent=1))

    def write_csv(self):
        names = list(self.src)
        path = self.dir / "phase_noise_tt.csv"
        with open(path, "w") as out:
            out.write("# phase noise at the 3.2 GHz output by source, dBc/Hz (model/noise.py, an estimate)\n")
            out.write("f_hz," + ",".join(names) + ",total\n")
            for k, fx in enumerate(self.f):
                vals = [self.src[n][k] for n in names] + [self.total[k]]
                out.write(f"{fx:.6e}," + ",".join(f"{10 * math.log10(max(x, 1e-30)):.3f}" for x in vals) + "\n")
        return path


def main():
    started = time.time()
    try:
        bench = Bench()
        log("noise: the loop's phase noise by source at the 3.2 GHz output (an estimate)")
        bench.choose_band()
        log("1. bias cell and pumps")
        bench.pumps()
        log("2. VCO")
        bench.vco()
        log("3. PFD with both pumps at the lock vint")
        bench.pfd()
        log("4. the VCO's ISF and noise")
        bench.isf()
        bench.vco_noise()
        log("5. ILFD")
        bench.ilfd()
        log("6. converter")
        bench.c2c()
        bench.budget()
    except (BenchError, spice.SimFailed, lf.FitError, ValueError) as error:
        print(f"noise: FAILED: {error}", file=sys.stderr)
        print(f"noise: FAILED: {error}")
        sys.exit(1)
    m = bench.m
    csv = bench.write_csv()
    bench.save_record()
    log("the VCO's parts (L at 1 MHz at 6.4 GHz free-running, dBc/Hz; jitter at the output, ps): " + ", ".join(
        f"{k} {m['vco_parts_1mhz'][k]:.1f} / {m['vco_parts_ps'][k]:.4f}" for k in m["vco_parts_ps"]))
    log("the bias cell's parts (jitter at the output, ps): " + ", ".join(
        f"{k} {x:.4f}" for k, x in m["bias_parts_ps"].items()))
    lp = m["loop"]
    log(f"loop: Kp {lp['kp']:.4g} 1/s, Ki {lp['ki']:.4g} 1/s^2, ripple pole {lp['wp'] / 2 / math.pi / 1e6:.2f} MHz: "
        f"bandwidth {lp['bw'] / 1e6:.3f} MHz, peaking {lp['peaking']:.3f} dB")
    log(f"wrote {csv}")
    figures = {"jitter_ps": bench.sig_tot * 1e12}
    for name, s in bench.sig.items():
        figures[f"jitter_{name}_ps"] = s * 1e12
    for name, s in bench.sig.items():
        figures[f"share_{name}_pct"] = 100 * s ** 2 / bench.sig_tot ** 2
    figures.update(
        kvi_mhz_v=m["kvi"] / 1e6, kvp_mhz_v=m["kvp"] / 1e6, pushing_vco_mhz_v=m["push_vco"] / 1e6,
        pushing_all_mhz_v=m["push_total_10k"] / 1e6,
        pushing_ilfd_mrad_v=m["ilfd_push_rad"] * 1e3, ilfd_track_mhz=m["f_lock_ilfd"] / 1e6,
        loop_bw_mhz=lp["bw"] / 1e6, supply_nv=SUPPLY_NV, supply_limit_nv=m["supply_limit_nv"],
        supply_stretch_nv=m["supply_stretch_nv"], pump_duty_pct=100 * m["t_on"] * F_REF,
        vco_l_1mhz_dbc=float(10 * np.log10(np.interp(1e6, bench.f, m["vco_free_l"]))),
        bench_minutes=(time.time() - started) / 60)
    for name, x in figures.items():
        if not math.isfinite(x):
            print(f"noise: FAILED: {name} is not finite", file=sys.stderr)
            sys.exit(1)
        print(f"{name} = {x:.6g}")


if __name__ == "__main__":
    main()
