#!/usr/bin/env python3
"""Bench ilfd_core: the ILFD core's input lock range on the block alone (row ilfd_core_range, signoff/ilfd.toml).

The cell ilfd from $SIGNOFF_NETLIST (the extracted drawn core in signoff's runs) with coil_ilfd at its pins (a pi
model, given to signoff in spice.include), ideal 50 uA into ib, en high, vint at vdd/2, and the middle code 7
(c3..c0 = 0111): the code at which coil_ilfd's peaking was derived (L_inj/L1,eff = 0.76, blocks/ilfd.sp), and
the code that the joint table, measured on the extracted core, gives the VCO's middle bands 7 and 8. The tank
carries the two converters' inputs, 15 fF a side, as in benches/ilfd.py.

Drive: an ideal differential sine on injp/injn about 0.77 V (the buffer's output mean), at the VCO buffer's
smallest swing of the corner, V peak a side. This bench can't measure the buffer's swing itself (it has the core
alone), so it takes the least of the 16 bands that the vco bench printed (buf_swing_min_v, the buffer on the real
VCO tank into 40 fF a side, signoff sim signoff/mystrobe.toml vco): 0.3979 V at tt (build/sim-rfvco-15),
0.3486 V at ss_hot (build/sim-rfvco-16), 0.3980 V at ff_cold (build/sim-rfvco-17), rounded down below.

Runs (50 steps a 6.4 GHz cycle, trap, each from a current kick across the tank, no .ic):
  up    the input held at F_LO for T_HOLD, then a linear chirp F_LO -> F_HI over T_CHIRP
  down  the same from F_HI to F_LO
Lock is read from the phase of the output against the input: at each rising zero crossing t_k of v(op) - v(on)
(the k-th output cycle) phi_k = theta_in(t_k)/2 - k, in output cycles, theta_in the input's exact phase. Locked by
two the phase holds: over every window of WIN output cycles around k, phi moves by less than SLIP cycles. Each run's
locked span is its longest run of locked cycles, read as input frequencies; the chirp moves 12 MHz/ns, against
an Adler pull-in estimated at a few ns. The range is the span locked in both runs, each edge the inner of the two
runs' edges, so that neither run's lag behind the chirp widens it.
Printed: range_mhz (row, >= 300 MHz), f_lo_ghz, f_hi_ghz (input edges of that span), up_lo_ghz, up_hi_ghz,
down_lo_ghz, down_hi_ghz, swing_v (the drive used), code, cut_by_sweep (1 when the span reaches within 1 % of the
sweep's width of either end, so that the range printed is only a lower bound), wall_s. Exits non-zero when
ngspice fails, a waveform is missing or the core does not divide anywhere in a run.

Development knobs (design review R4's sweeps, run by hand; signoff's runs set neither, and the bench is then as
above): ILFD_CORE_DRIVE_DB=D scales the drive by D dB; ILFD_CORE_BIAS_OFS=V moves the injector's gate bias by V
volts from the replica's, through a source in series with the injector's bias resistor (the rppd from gp to gpb)
in a copy of the netlist written to the run folder (the cell itself is not changed; the matched dummy's bias is
left as it is). With either set the bench also prints, from the up run over its locked span: gate_dc_v (the mean
of the injector's gate gp), gate_op_v (gp at the operating point, before the tank swings), gate_swing_v (half the
peak-to-peak of gp), tank_cm_v (the mean of the tank's common mode, op and on averaged), vsg_v (tank_cm_v -
gate_dc_v: the injector's mean source-gate voltage, its source and drain sitting at the tank's common mode),
tank_swing_v (the tank's differential swing, peak, as root-mean-square times sqrt(2) over the span: it falls as the
injector loads the tank), drive_db and bias_ofs_v.
"""

import math
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import SimFailed, run_ngspice, signoff_env  # noqa: E402  (the command benches' shared runner)
from netlist import BenchError, subckt_ports  # noqa: E402

STEP = 1 / (6.4e9 * 50)
F_LO, F_HI = 5.3e9, 7.5e9         # input sweep: beyond both edges of the ~0.5-1.2 GHz range about 6.4 GHz at
                                  # every corner (at 7.3 GHz the schematic's ff_cold range still reached the end)
T_HOLD = 10e-9                    # the tank grows from its kick at the sweep's start frequency
T_CHIRP = 183e-9                  # 2.2 GHz in 183 ns: 12 MHz/ns
CODE = 7
CLOAD = "15f"
VCM_IN = 0.77
SWING = {"tt": 0.397, "ss_hot": 0.348, "ff_cold": 0.398}   # V peak a side, from buf_swing_min_v (see above)
WIN = 16                          # output cycles a lock window
SLIP = 0.05                       # largest phase movement over a window, output cycles (18 degrees)
# development knobs (R4's sweeps, see above); unset in signoff's runs
KNOB_DB = "ILFD_CORE_DRIVE_DB"
KNOB_OFS = "ILFD_CORE_BIAS_OFS"
PROBES = ("xd.gp", "op", "on")      # the injector's gate and the tank, read in the sweeps


def phase_in(t, f_a, f_b):
    """Input phase in cycles: held at f_a until T_HOLD, then chirped linearly to f_b over T_CHIRP."""
    if t <= T_HOLD:
        return f_a * t
    u = t - T_HOLD
    return f_a * t + 0.5 * (f_b - f_a) / T_CHIRP * u * u


def deck(name, header, netlist, ports, vdd, swing, f_a, f_b):
    nets = {"op": "op", "on": "on", "injp": "injp", "injn": "injn", "ljp": "ljp", "ljn": "ljn", "l2p": "l2p",
            "l2n": "l2n", "vint": "vint", "ib": "ib", "en": "vdd", "vdd": "vdd", "vss": "0",
            **{f"c{i}": f"c{i}" for i in range(4)}}
    missing = [p for p in ports if p not in nets]
    if missing:
        raise BenchError(f"ilfd: no net for port(s) {' '.join(missing)}")
    k = (f_b - f_a) / T_CHIRP
    # phase of the drive as a B source: held, then chirped (u = time - T_HOLD, clipped at 0)
    ph = f"({f_a:.6e}*time + 0.5*{k:.6e}*pow(max(time-{T_HOLD:.4e},0),2))"
    t_stop = T_HOLD + T_CHIRP
    lines = [f"* ilfd_core bench: {name}",
             f'.include "{header}"', f'.include "{netlist}"',
             "Vdd vdd 0 {vdd}", "Iib vdd ib 50u", f"Vint vint 0 {vdd / 2:.5f}"]
    lines += [f"Vc{i} c{i} 0 {vdd if (CODE >> i) & 1 else 0}" for i in range(4)]
    lines += [f"Binp injp 0 V = {VCM_IN} + {swing}*sin(2*pi*{ph})",
              f"Binn injn 0 V = {VCM_IN} - {swing}*sin(2*pi*{ph})",
              f"Xd {' '.join(nets[p] for p in ports)} ilfd",
              "Xl op on l2p l2n ljp ljn coil_ilfd",
              f"Clp op 0 {CLOAD}", f"Cln on 0 {CLOAD}",
              "Iki on op PULSE(0 4m 20p 10p 10p 60p 1)",
              ".options method=trap", ".save v(op) v(on)",
              f".tran {STEP:.4e} {t_stop:.4e} 0 {STEP:.4e}",
              ".control", "run", "let di = v(op)-v(on)", f"wrdata {name}.dat di", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    """Run deck NAME through the shared runner (NAME.sp and NAME.log in FOLDER); return its v(op) - v(on)."""
    (folder / f"{name}.dat").unlink(missing_ok=True)      # a waveform left by an earlier run is never read
    try:
        run_ngspice(text, name, folder)
    except SimFailed as err:
        raise BenchError(str(err)) from None
    data = folder / f"{name}.dat"
    if not data.exists():
        raise BenchError(f"{name}: no waveform written")
    t, v = [], []
    for line in data.read_text().split("\n"):
        w = line.split()
        if len(w) >= 2:
            t.append(float(w[0]))
            v.append(float(w[1]))
    if len(t) < 1000:
        raise BenchError(f"{name}: waveform too short ({len(t)} points)")
    return t, v


def locked_span(t, v, f_a, f_b):
    """Input frequencies (Hz) at the start and end of the longest run of cycles locked by two."""
    cross = [t[i - 1] - v[i - 1] * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
             for i in range(1, len(t)) if v[i - 1] < 0 <= v[i] and v[i] != v[i - 1] and t[i] > T_HOLD]
    if len(cross) < 4 * WIN:
        raise BenchError(f"the core did not oscillate ({len(cross)} output cycles)")
    phi = [phase_in(tc, f_a, f_b) / 2 - k for k, tc in enumerate(cross)]
    # unwrapped phase: a cycle slip shows as a step of about one output cycle over the window
    ok = []
    half = WIN // 2
    for k in range(len(cross)):
        a, b = max(0, k - half), min(len(cross) - 1, k + half)
        seg = phi[a:b + 1]
        ok.append(b - a >= WIN - 1 and max(seg) - min(seg) < SLIP)
    best, start = (0, None, None), None
    for k, good in enumerate(ok + [False]):
        if good and start is None:
            start = k
        if not good and start is not None:
            if k - start > best[0]:
                best = (k - start, start, k - 1)
            start = None
    if best[1] is None:
        raise BenchError("the core never divided by two over the sweep")
    fin = lambda tc: f_a + (f_b - f_a) * min(max(tc - T_HOLD, 0) / T_CHIRP, 1)
    return fin(cross[best[1]]), fin(cross[best[2]])


def knobs():
    """(drive in dB, gate-bias offset in V) from the environment, or None when neither knob is set."""
    raw = {k: os.environ.get(k) for k in (KNOB_DB, KNOB_OFS)}
    if all(v is None for v in raw.values()):
        return None
    try:
        return tuple(float(raw[k]) if raw[k] is not None else 0.0 for k in (KNOB_DB, KNOB_OFS))
    except ValueError:
        raise BenchError(f"{KNOB_DB}={raw[KNOB_DB]!r}, {KNOB_OFS}={raw[KNOB_OFS]!r}: not numbers") from None


def offset_netlist(text, ofs):
    """The netlist with a source of OFS volts in series with the injector's bias resistor (the one rppd between
    gp and gpb in .subckt ilfd), so that gp's DC sits OFS above gpb; BenchError unless exactly one is found."""
    lines = text.split("\n")
    inside, hits = False, []
    for i, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        low = [w.lower() for w in words]
        if low[0] == ".subckt":
            inside = len(low) > 1 and low[1] == "ilfd"
        elif low[0] == ".ends":
            inside = False
        elif inside and low[0].startswith("x") and len(low) >= 5 and low[4] == "rppd" and \
                sorted(low[1:3]) == ["gp", "gpb"]:
            hits.append(i)
    if len(hits) != 1:
        raise BenchError(f"{len(hits)} rppd between gp and gpb in .subckt ilfd (one expected)")
    i = hits[0]
    words = lines[i].split()
    k = 1 if words[1].lower() == "gpb" else 2
    words[k] = "gpb_ofs"
    lines[i] = " ".join(words) + f"\nVofs_r4 gpb_ofs gpb DC {ofs:.4f}"
    return "\n".join(lines)


def probe_figures(folder, name, t_span):
    """The injector's gate and the tank's common mode over T_SPAN (the up run's locked span), from NAME_r4.dat."""
    data = folder / f"{name}_r4.dat"
    if not data.exists():
        raise BenchError(f"{name}: no probe waveform written")
    rows = [[float(w) for w in line.split()] for line in data.read_text().split("\n")[1:] if line.strip()]
    if len(rows) < 1000 or any(len(r) != 1 + len(PROBES) for r in rows):
        raise BenchError(f"{name}_r4.dat: short or ragged")
    t = [r[0] for r in rows]
    gp = [r[1] for r in rows]
    cm = [0.5 * (r[2] + r[3]) for r in rows]
    a, b = t_span
    seg = [i for i, tt in enumerate(t) if a <= tt <= b]
    if len(seg) < 100:
        raise BenchError(f"{name}: too few samples in the locked span")
    mean = lambda v: sum(v[i] for i in seg) / len(seg)
    diff = [r[2] - r[3] for r in rows]
    return {"gate_dc_v": mean(gp), "gate_op_v": gp[0], "gate_swing_v": 0.5 * (max(gp[i] for i in seg) -
            min(gp[i] for i in seg)), "tank_cm_v": mean(cm),
            "tank_swing_v": math.sqrt(2 * sum(diff[i] ** 2 for i in seg) / len(seg))}


def locked_times(t, v, f_a, f_b):
    """The times of the locked span's first and last output crossings (as locked_span, in seconds)."""
    lo, hi = locked_span(t, v, f_a, f_b)
    at = lambda f: T_HOLD + (f - f_a) / (f_b - f_a) * T_CHIRP
    return sorted((at(lo), at(hi)))


def main():
    t0 = time.time()
    header, netlist, folder, vdd = signoff_env("ilfd_core.py")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in SWING:
        raise BenchError(f"no buffer swing known for corner '{corner}' (known: {', '.join(SWING)})")
    folder.mkdir(parents=True, exist_ok=True)
    ports = subckt_ports(Path(netlist).read_text(), "ilfd")
    swing = SWING[corner]
    knob = knobs()
    if knob is not None:
        # R4's sweeps: the drive scaled, the gate bias offset in a copy of the netlist, the gate and tank probed
        swing = round(swing * 10 ** (knob[0] / 20), 4)
        copy = folder / "ilfd_r4.spice"
        copy.write_text(offset_netlist(Path(netlist).read_text(), knob[1]))
        netlist = str(copy)
        probe = lambda text: text.replace(".save v(op) v(on)", ".save v(op) v(on) v(xd.gp)").replace(
            "wrdata up.dat di", "wrdata up.dat di\nset wr_singlescale\nset wr_vecnames\nwrdata up_r4.dat " +
            " ".join(f"v({p})" for p in PROBES))
    text = deck("up", header, netlist, ports, vdd, swing, F_LO, F_HI)
    t, v = run(folder, "up", text if knob is None else probe(text))
    up = locked_span(t, v, F_LO, F_HI)
    if knob is not None:
        extra = probe_figures(folder, "up", locked_times(t, v, F_LO, F_HI))
    t, v = run(folder, "down", deck("down", header, netlist, ports, vdd, swing, F_HI, F_LO))
    dn = sorted(locked_span(t, v, F_HI, F_LO))
    lo, hi = max(up[0], dn[0]), min(up[1], dn[1])
    # a span that reaches the sweep's end was cut by it: the range is then only a lower bound, and said so
    cut = int(min(lo - F_LO, F_HI - hi) < 0.01 * (F_HI - F_LO))
    for name, f in (("up_lo_ghz", up[0]), ("up_hi_ghz", up[1]), ("down_lo_ghz", dn[0]), ("down_hi_ghz", dn[1]),
                    ("f_lo_ghz", lo), ("f_hi_ghz", hi)):
        print(f"{name} = {f / 1e9:.4f}")
    print(f"swing_v = {swing}")
    print(f"cut_by_sweep = {cut}")
    print(f"code = {CODE}")
    print(f"range_mhz = {max(hi - lo, 0) / 1e6:.1f}")
    if knob is not None:
        for name, val in extra.items():
            print(f"{name} = {val:.4f}")
        print(f"vsg_v = {extra['tank_cm_v'] - extra['gate_dc_v']:.4f}")
        print(f"drive_db = {knob[0]:g}")
        print(f"bias_ofs_v = {knob[1]:g}")
    print(f"wall_s = {time.time() - t0:.0f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as err:
        print(f"ilfd_core: {err}", file=sys.stderr)
        sys.exit(1)
