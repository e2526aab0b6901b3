#!/usr/bin/env python3
"""Bench ilfd_eta: the injection efficiency of the ILFD core, locked at the middle of its input range (design review
R5; run by hand, no row: signoff sim signoff/ilfd.toml ilfd_eta --corner C, C one of tt, ss_hot, ff_cold).

The deck is ilfd_core's (benches/ilfd_core.py): the cell ilfd from $SIGNOFF_NETLIST (the drawn core's extraction in
signoff's runs) with coil_ilfd at its pins, ideal 50 uA into ib, en high, vint at vdd/2, code 7, 15 fF a side on the
tank, an ideal differential sine on injp/injn about 0.77 V at the corner's least buffer swing, a current kick across
the tank. Here the input is held at one frequency for T_STOP in each run, and ammeters are put in a copy of the
netlist written to the run folder (the cell is not changed): one in series with the injector's terminal on ljp (its
current flows from ljp to ljn through the injector) and one at the tank terminal of each of the four cross-coupled
devices (the core's current into op and on).

From the last N_CYC output cycles (whole cycles of f_out = f_in / 2, the core being locked by two), each waveform's
Fourier component at f_out (complex amplitude, peak):
  V_t    = v(op) - v(on)             the tank's swing
  V_sw   = v(ljp) - v(ljn)           the injector's drain-source swing (the reference's V_o,SW)
  I_g    = i(injector, ljp -> ljn)   the injector's whole current at f_out
  I_osc  = (i_core(op) - i_core(on)) / 2, the core's differential current into the tank
I_g holds the mixing product that the reference paper on the modified inductive peaking with multi-coupled coils
calls I_mix (section II, its eq. (2): the gate's 2 f_out drive times the channel's f_out swing) and, beside it, the
injector's own admittance at f_out (its mean channel conductance and its capacitances) times V_sw. Within the lock
range the mixing product keeps its size and turns with the lock phase, while the admittance's part keeps its
direction, so I_g / V_sw traces a circle whose centre is that admittance and whose radius is |I_mix| / |V_sw|. The
bench runs the core locked at five input frequencies, the middle of the range that ilfd_core measured at the corner
and SIDE / 2 and SIDE of its width either side, and fits a circle to the five points by least squares. Printed:
  eta_ms        |I_mix| / |V_o,SW|, the reference's efficiency of the injector (the circle's radius), in mS
  eta_whole_ms  |I_g| / |V_sw| at the middle (the whole injector current, mixing and admittance), in mS
  g0_ms         the admittance's real part (the injector's mean conductance, a loss on the tank), in mS
  eta_adler     the design review's eta in Adler's relation: the mixing current referred to the tank (the current
                that exchanges its power at the tank's voltage, |I_mix| |V_sw| / |V_t|) against the core's |I_osc|,
                at the middle; with the tank's Q the input lock range of a divider by two is f_in eta_adler / Q
  adler_range_mhz  f_in eta_adler / coil_q (the corner's coil Q, as the review budgeted)
  q_for_range   the Q that makes Adler's relation give range_mhz (ilfd_core's measured range)
and, at the middle, f_in_ghz, v_tank_v, v_sw_v, gap_gain (|V_sw| / |V_t|), i_g_ua, i_mix_ua, i_inj_ua, i_osc_ua,
arc_deg (the points' turn about the centre over the five runs, which the fit rests on), fit_rms_pct (the rms of the
points' distances from the circle, per cent of its radius), phase_drift_cyc (largest of the five windows), wall_s. Exits non-zero when ngspice fails, a waveform is missing, the ammeters cannot be placed, a run is
not locked over its window (its output's phase against the input moving by SLIP output cycles or more), or the
points do not define a circle; no figure is then printed.
"""

import cmath
import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import SimFailed, run_ngspice, signoff_env  # noqa: E402  (the command benches' shared runner)
from netlist import BenchError, read_columns, subckt_ports  # noqa: E402

STEP = 1 / (6.4e9 * 50)
CODE = 7
CLOAD = "15f"
VCM_IN = 0.77
# as ilfd_core: V peak a side, the least buffer swing of the corner (benches/ilfd_core.py says where from)
SWING = {"tt": 0.397, "ss_hot": 0.348, "ff_cold": 0.398}
# the range ilfd_core measured (f_lo, f_hi in GHz, its width in MHz), by corner, from build/sim-r4-C-db0-ofs0
# (ilfd_core with its development knobs at 0 dB and 0 V: the ranges of CI's run of eaaff5a)
RANGE = {"tt": (5.9298, 6.7584, 828.6), "ss_hot": (5.8439, 6.3179, 473.9), "ff_cold": (6.0443, 7.1582, 1114.0)}
COIL_Q = {"tt": 11, "ss_hot": 10, "ff_cold": 12}   # signoff/ilfd.limits.toml's coil_q by corner
T_STOP = 60e-9                    # the tank grows and the AC-coupled gates settle, then the window
N_CYC = 64                        # output cycles in the window (20 ns at 3.2 GHz), ending at T_STOP
SLIP = 0.05                       # as ilfd_core: largest phase movement over the window, output cycles
PER_CYCLE = 200                   # uniform samples an output cycle for the Fourier sums
SIDE = 0.45                       # the outer runs' offset from the middle, a share of the range's width: the
                                  # widest arc for the fit that still locks well inside the window (Adler's lock
                                  # phase turns by about asin(0.9) = 64 degrees either side)


def is_mos(model):
    return model.startswith("sg13_lv_")


def metered_netlist(text):
    """The netlist with ammeters inside .subckt ilfd: Vm_inj in series with the injector (the MOS with its gate on
    gp and its channel across ljp-ljn) at ljp, and Vm_c<k>_<op|on> at the tank terminal of each cross-coupled
    device (a MOS with its gate on one tank node and its channel on the other). Returns (text, core meters as
    (name, tank node)); BenchError unless one injector and two core devices a side are found."""
    lines = text.split("\n")
    inside, inj, core = False, [], []
    for i, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        low = [w.lower() for w in words]
        if low[0] == ".subckt":
            inside = len(low) > 1 and low[1] == "ilfd"
        elif low[0] == ".ends":
            inside = False
        elif inside and low[0].startswith("x") and len(low) >= 6 and is_mos(low[5]):
            d, g, s = low[1], low[2], low[3]
            if g == "gp" and sorted((d, s)) == ["ljn", "ljp"]:
                inj.append(i)
            elif g in ("op", "on"):
                other = "on" if g == "op" else "op"
                if other in (d, s):
                    core.append((i, 1 if d == other else 3, other))
    sides = sorted(node for _, _, node in core)
    if len(inj) != 1 or sides != ["on", "on", "op", "op"]:
        raise BenchError(f"{len(inj)} injector(s) and core devices on {sides or 'no node'} found in .subckt ilfd "
                         "(one injector, two core devices a side expected)")
    words = lines[inj[0]].split()
    k = 1 if words[1].lower() == "ljp" else 3
    words[k] = "ljp_m"
    lines[inj[0]] = " ".join(words) + "\nVm_inj ljp ljp_m 0"
    meters = []
    for n, (i, k, node) in enumerate(core):
        words = lines[i].split()
        name = f"vm_c{n}_{node}"
        words[k] = f"{node}_m{n}"
        lines[i] = " ".join(words) + f"\n{name} {node} {node}_m{n} 0"
        meters.append((name, node))
    return "\n".join(lines), meters


def deck(header, netlist, ports, vdd, swing, f_in, meters, name):
    nets = {"op": "op", "on": "on", "injp": "injp", "injn": "injn", "ljp": "ljp", "ljn": "ljn", "l2p": "l2p",
            "l2n": "l2n", "vint": "vint", "ib": "ib", "en": "vdd", "vdd": "vdd", "vss": "0",
            **{f"c{i}": f"c{i}" for i in range(4)}}
    missing = [p for p in ports if p not in nets]
    if missing:
        raise BenchError(f"ilfd: no net for port(s) {' '.join(missing)}")
    vecs = ["v(op)", "v(on)", "v(ljp)", "v(ljn)", "i(v.xd.vm_inj)"] + [f"i(v.xd.{m})" for m, _ in meters]
    lines = ["* ilfd_eta bench: the core locked at one input frequency, ammeters on the injector and the core",
             f'.include "{header}"', f'.include "{netlist}"',
             "Vdd vdd 0 {vdd}".format(vdd=vdd), "Iib vdd ib 50u", f"Vint vint 0 {vdd / 2:.5f}"]
    lines += [f"Vc{i} c{i} 0 {vdd if (CODE >> i) & 1 else 0}" for i in range(4)]
    lines += [f"Binp injp 0 V = {VCM_IN} + {swing}*sin(2*pi*{f_in:.6e}*time)",
              f"Binn injn 0 V = {VCM_IN} - {swing}*sin(2*pi*{f_in:.6e}*time)",
              f"Xd {' '.join(nets[p] for p in ports)} ilfd",
              "Xl op on l2p l2n ljp ljn coil_ilfd",
              f"Clp op 0 {CLOAD}", f"Cln on 0 {CLOAD}",
              "Iki on op PULSE(0 4m 20p 10p 10p 60p 1)",
              ".options method=trap", ".save " + " ".join(vecs),
              f".tran {STEP:.4e} {T_STOP:.4e} 0 {STEP:.4e}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.dat " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(lines) + "\n", vecs


def resample(t, v, t0, t1, n):
    """N uniform samples of the piecewise-linear waveform (t, v) over [t0, t1), at t0 + k (t1 - t0) / n."""
    out, j = [], 0
    for k in range(n):
        x = t0 + k * (t1 - t0) / n
        while j < len(t) - 2 and t[j + 1] < x:
            j += 1
        a, b = t[j], t[j + 1]
        out.append(v[j] + (v[j + 1] - v[j]) * (x - a) / (b - a) if b > a else v[j])
    return out


def fourier(t, v, f, t0, cycles, per_cycle=PER_CYCLE):
    """The complex peak amplitude of (t, v)'s component at F over CYCLES whole periods from T0 (a cosine
    reference: v = Re(X exp(j 2 pi f t)))."""
    n = cycles * per_cycle
    t1 = t0 + cycles / f
    x = resample(t, v, t0, t1, n)
    acc = sum(xk * cmath.exp(-2j * math.pi * f * (t0 + k * (t1 - t0) / n)) for k, xk in enumerate(x))
    return 2 * acc / n


def phase_drift(t, v, f_out, t0, t1):
    """Largest minus least of the output's phase against the input's (output cycles) at the rising zero crossings
    of V over [t0, t1]: under SLIP when the core is locked by two."""
    cross = [t[i - 1] - v[i - 1] * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
             for i in range(1, len(t)) if v[i - 1] < 0 <= v[i] and v[i] != v[i - 1] and t0 <= t[i] <= t1]
    if len(cross) < 8:
        raise BenchError(f"only {len(cross)} output cycles in the window: the core does not oscillate")
    phi = [f_out * tc - k for k, tc in enumerate(cross)]
    return max(phi) - min(phi)


def run_point(folder, header, copy, ports, vdd, swing, f_in, meters, name):
    """One locked run at F_IN: its components at f_out ({vt, vsw, ig, iosc}) and its window's phase drift."""
    f_out = f_in / 2
    body, vecs = deck(header, str(copy), ports, vdd, swing, f_in, meters, name)
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    try:
        run_ngspice(body, name, folder)
    except SimFailed as err:
        raise BenchError(str(err)) from None
    if not data.exists():
        raise BenchError(f"{name}: no waveform written")
    t, w = read_columns(data, vecs)
    w0 = T_STOP - N_CYC / f_out
    vt = [a - b for a, b in zip(w["v(op)"], w["v(on)"])]
    drift = phase_drift(t, vt, f_out, w0, T_STOP)
    if drift >= SLIP:
        raise BenchError(f"{name}: not locked over the window (the output's phase moved {drift:.3f} cycles)")
    vsw = [a - b for a, b in zip(w["v(ljp)"], w["v(ljn)"])]
    # an ammeter's current flows from its first node (the tank) into the device: into the tank it is minus that
    i_op = [0.0] * len(t)
    i_on = [0.0] * len(t)
    for meter, node in meters:
        acc = i_op if node == "op" else i_on
        for k, x in enumerate(w[f"i(v.xd.{meter})"]):
            acc[k] -= x
    iosc = [0.5 * (a - b) for a, b in zip(i_op, i_on)]
    comp = {key: fourier(t, v, f_out, w0, N_CYC) for key, v in
            (("vt", vt), ("vsw", vsw), ("ig", w["i(v.xd.vm_inj)"]), ("iosc", iosc))}
    if min(abs(x) for x in comp.values()) == 0:
        raise BenchError(f"{name}: a zero component at f_out")
    return comp, drift


def fit_circle(zs):
    """The least-squares circle (Kasa's: x^2 + y^2 + D x + E y + F = 0 in the least-squares sense) through complex
    points ZS: (centre, radius, rms of the points' distances from the circle over the radius); three points give
    the circle through them. BenchError when the points are (nearly) on a line."""
    if len(zs) < 3:
        raise BenchError("fewer than three points: no circle")
    scale = max(abs(z) for z in zs) or 1.0
    pts = [z / scale for z in zs]
    rows = [(p.real, p.imag, 1.0, -(abs(p) ** 2)) for p in pts]
    a = [[sum(r[i] * r[j] for r in rows) for j in range(3)] + [sum(r[i] * r[3] for r in rows)] for i in range(3)]
    for c in range(3):                      # Gauss-Jordan with partial pivoting on the 3x3 normal equations
        piv = max(range(c, 3), key=lambda r: abs(a[r][c]))
        if abs(a[piv][c]) < 1e-12:
            raise BenchError("the admittances lie on a line: no circle")
        a[c], a[piv] = a[piv], a[c]
        for r in range(3):
            if r != c:
                k = a[r][c] / a[c][c]
                a[r] = [x - k * y for x, y in zip(a[r], a[c])]
    d, e, f = (a[i][3] / a[i][i] for i in range(3))
    centre = complex(-d / 2, -e / 2)
    r2 = abs(centre) ** 2 - f
    if r2 <= 0:
        raise BenchError("the admittances give no real circle")
    radius = math.sqrt(r2)
    rms = math.sqrt(sum((abs(p - centre) - radius) ** 2 for p in pts) / len(pts)) / radius
    return centre * scale, radius * scale, rms


def efficiency(points):
    """From the runs' components (frequencies in order, the middle one in the middle): the circle's centre (the
    injector's admittance) and radius (|I_mix| / |V_sw|), the fit's rms, and the middle run's figures."""
    y = [p["ig"] / p["vsw"] for p in points]
    centre, radius, rms = fit_circle(y)
    mid = points[len(points) // 2]
    gain = abs(mid["vsw"]) / abs(mid["vt"])
    i_mix = radius * abs(mid["vsw"])
    i_inj = i_mix * gain                     # the mixing current referred to the tank's voltage (equal power)
    turn = [cmath.phase((v - centre) / (y[len(y) // 2] - centre)) for v in y]
    return {"eta_s": radius, "g0_s": centre.real, "eta_whole_s": abs(y[len(y) // 2]), "gain": gain,
            "i_mix": i_mix, "i_inj": i_inj, "eta_adler": i_inj / abs(mid["iosc"]),
            "arc_deg": math.degrees(max(turn) - min(turn)), "fit_rms": rms}


def main():
    t0 = time.time()
    header, netlist, folder, vdd = signoff_env("ilfd_eta.py")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in SWING or corner not in RANGE:
        raise BenchError(f"no buffer swing or ilfd_core range known for corner '{corner}' (known: {', '.join(RANGE)})")
    folder.mkdir(parents=True, exist_ok=True)
    f_lo, f_hi, range_mhz = RANGE[corner]
    mid = 0.5 * (f_lo + f_hi) * 1e9
    freqs = [mid + k / 2 * SIDE * range_mhz * 1e6 for k in (-2, -1, 0, 1, 2)]
    text, meters = metered_netlist(Path(netlist).read_text())
    copy = folder / "ilfd_eta.spice"
    copy.write_text(text)
    ports = subckt_ports(text, "ilfd")
    points, drifts = [], []
    for name, f_in in zip(("eta_lo2", "eta_lo1", "eta_mid", "eta_hi1", "eta_hi2"), freqs):
        comp, drift = run_point(folder, header, copy, ports, vdd, SWING[corner], f_in, meters, name)
        points.append(comp)
        drifts.append(drift)
    fig = efficiency(points)
    m = points[len(points) // 2]
    q = COIL_Q[corner]
    out = {"f_in_ghz": f"{mid / 1e9:.4f}", "v_tank_v": f"{abs(m['vt']):.4f}", "v_sw_v": f"{abs(m['vsw']):.4f}",
           "gap_gain": f"{fig['gain']:.4f}", "i_g_ua": f"{abs(m['ig']) * 1e6:.2f}",
           "i_mix_ua": f"{fig['i_mix'] * 1e6:.2f}", "i_inj_ua": f"{fig['i_inj'] * 1e6:.2f}",
           "i_osc_ua": f"{abs(m['iosc']) * 1e6:.2f}", "eta_whole_ms": f"{fig['eta_whole_s'] * 1e3:.3f}",
           "g0_ms": f"{fig['g0_s'] * 1e3:.3f}", "eta_ms": f"{fig['eta_s'] * 1e3:.3f}",
           "eta_adler": f"{fig['eta_adler']:.4f}", "coil_q": f"{q}",
           "adler_range_mhz": f"{mid * fig['eta_adler'] / q / 1e6:.1f}", "range_mhz": f"{range_mhz}",
           "q_for_range": f"{mid * fig['eta_adler'] / (range_mhz * 1e6):.2f}", "arc_deg": f"{fig['arc_deg']:.1f}",
           "fit_rms_pct": f"{fig['fit_rms'] * 100:.2f}",
           "phase_drift_cyc": f"{max(drifts):.4f}"}
    for key, val in out.items():
        print(f"{key} = {val}")
    print(f"wall_s = {time.time() - t0:.0f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as err:
        print(f"ilfd_eta: {err}", file=sys.stderr)
        sys.exit(1)
