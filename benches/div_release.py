#!/usr/bin/env python3
"""Bench div_release: the divider's release swept through its synchroniser's aperture (design review R42).

The divider's converter (c2c) and the divider (tspc_div16), wired as in the top (c2c's outp on clk, outn on the
divider's dummy clkb; 5 fF on each j pin, 10 fF on fb), the converter driven by an ideal differential sine at
F_CLK = 3.2 GHz (the ILFD's output in lock) through 50 ohm a side, common mode CM = 0.6 V (the converter's input is
AC-coupled), at SWING[corner] a side: the least ILFD swing that the div bench measured at the corner from the drawn
core (ilfd_swing_min_v in CI's run of eaaff5a, build/signoff/mystrobe/spec/div/CORNER/command.log). A corner without
a measured swing stops the bench. Not seen here: the ILFD's tank as a source (its impedance, its own common mode
and harmonics, the PHY's converter on the same tank), other swings, mismatch.
    rstb is the logic's edge: the div_rstb flop's output stage (sg13g2_dfrbpq_1's Q inverter, the same devices as
the kit's sg13g2_buf_1, which the deck instantiates from the kit's standard-cell netlist) driven by a 20 ps ramp,
into LOAD_RSTB = 10 fF (the flow's load on every output, flow/mystrobe_logic.sdc) beside the divider's own rstb
wire and S's gates. Its 20-80 % rise is printed (rstb_rise_ps).

Times and edges. E is the clk rising edge that the sweep straddles: the first rising crossing of v(clk) (the
converter's output at the release synchroniser's ck input) through vdd/2 after T_E0 = 0.7 ns of the run. rstb's
release time is its mid-point (v(rstb) rising through vdd/2), and a step's offset is that mid-point less E's
(positive: rstb after E).
    The aperture's centre c: the offset at which the divider's choice between counting E and losing it flips, read
from the contract alone: when E is lost, everything after it comes one clk period later, the pins' first move
after E among it. A run with rstb BRACKET_PS before E (counted) and one BRACKET_PS after (lost) must see the pins
first move one period apart (within a quarter); the bisection to BISECT_PS (short runs to E + SHORT_PERIODS
periods) counts a run whose pins first move before the midway time as counted, and c is the mean of the measured
offsets of the last counted and the last lost run. Each run prints the release's output (xs, rst_s before its
buffers) half a period after E. The sweep: STEPS = 41 runs, offsets c + k x 0.5 ps for k = -20 .. 20 (c +- 10 ps),
each run to E + RUN_PERIODS = 17.5 periods.
    The edge count n of a step: the clk rising edges (crossings through vdd/2) from E itself up to the first fb rise
(fb through vdd/2) after rstb's mid-point. Every step releases within 10 ps of the aperture about E, so E is the
first edge that the release can make the synchroniser count (edge 1): it either counts E (E1 = E, fb follows
the 16th edge, n = 16) or loses it (E1 is the next edge, fb follows the 17th, n = 17); both are the divider's
contract (fb rises at the 16th clk edge from E1, the first clk edge that saw rstb high; blocks/tspc_div16.sp).
Counted from rstb's mid-point instead, a step with rstb after E whose E is still counted (S's stage-1 NMOS takes
rstb's rise also while ck is high) would read 15 for a legal release. Any other n, or no fb rise by the run's end,
fails the step.
    j words: at each clk rising crossing from E's to the run's last, j0..j7 read at vdd/2 must form a legal word of
the netlist's 16-state Johnson sequence (one run of ones, or of zeros, in the ring's order: johnson.johnson_state);
that covers every sampled clock after E2. A step fails if its n is wrong or any sampled word is illegal.

Settled start: one settle run a corner (SETTLE_NS = 10 ns from the operating point, rstb low, the sine from its
common mode); every node of the converter and the divider (their flops' inner nodes too) and the deck's nets are
read at T_HAND (10 ns and a quarter clk period: the sine at its peak, the converter's output flat) and handed to
each later run by .ic, whose sine starts at that phase. A reference run from the hand-over with rstb low gives E and
checks the hand-over: every clk period from 0.2 ns to the run's end (two periods after E) within PERIOD_TOL_PS of
312.5 ps.
    Time step: near the edge a grid of breakpoints (an unconnected PWL source) every FINE_PS = 0.25 ps from
c - FINE_HALF to c + FINE_HALF after E (15 ps: every step's rstb mid-point), and at most TMAX_PS = 6.25 ps
elsewhere (50 steps a clk period), shorter where the truncation error asks; trap. DIV_RELEASE_STEP_SCALE
(development only, never set in sign-off) scales both; the bench prints step_scale.

Printed: failures (the steps that fail; project row release_aperture, 0), aperture_ps (c), counted_steps (n = 16),
lost_steps (n = 17), edges_min and edges_max (n over the steps; 0 where a step has no fb), illegal_words (over all
steps), words_checked, offset_err_ps (the largest distance of a step's measured offset from its aim), rstb_rise_ps,
buffer_delay_ps (the ramp's start to rstb's mid-point), swing_v, step_scale, wall_s, and a line a step. It exits
non-zero when ngspice fails, a waveform is missing or short, the corner has no swing, the hand-over's clock is not
steady, the bisection's bracket does not straddle the aperture, or a step's offset misses its aim by OFFSET_TOL_PS
after two more tries.

Run by signoff (`signoff sim signoff/mystrobe.toml div_release --corner tt`), which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_CORNER.
"""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from johnson import crossings, johnson_state  # noqa: E402
from netlist import BenchError, port_nets, read_columns, read_subckts  # noqa: E402
from spice import SimFailed, ic_card, run_ngspice, signoff_env  # noqa: E402

F_CLK = 3.2e9
TCLK = 1 / F_CLK
CM = 0.6                    # V
R_SRC = 50                  # ohm a side
SWING = {"tt": 0.3060, "ss_hot": 0.3090, "ff_cold": 0.2894}   # V a side: the div bench's ilfd_swing_min_v (see above)
LOAD_RSTB = "10f"
RAMP = 20e-12               # the output stage's input ramp
SETTLE_NS = 10.0
T_HAND = SETTLE_NS * 1e-9 + TCLK / 4
T_E0 = 0.7e-9
PERIOD_TOL_PS = 1.0
BRACKET_PS = 30.0        # ps
BISECT_PS = 0.25
SHORT_PERIODS = 6.0       # the bisection's runs to E + 6 periods: the pins move up to ~2.1 periods after their edge
STEP_PS = 0.5
STEPS = 41
RUN_PERIODS = 17.5
FINE_PS, TMAX_PS = 0.25, 6.25
FINE_HALF = 15e-12        # the fine grid: c +- FINE_HALF about E
OFFSET_TOL_PS = 0.1
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MOS_PREFIX = ("sg13_", )


def wire(subckts, cell, nets):
    """The instance's nets in the order of the cell's ports (netlist.port_nets: an unknown port is an error)."""
    if cell not in subckts:
        raise BenchError(f"cell {cell} is not in $SIGNOFF_NETLIST")
    return " ".join(port_nets(cell, subckts[cell][0], nets, set()))


def all_nodes(subckts, inst, cell):
    """ngspice's names of every inner node of instance INST of CELL, through the project's nested subcircuits."""
    ports, devices = subckts[cell]
    out = set()
    for name, nodes, model in devices:
        for n in nodes:
            if n not in ports and n not in ("0", "gnd"):
                out.add(f"{inst}.{n}")
        if model in subckts:
            out |= set(all_nodes(subckts, f"{inst}.{name}", model))
    return sorted(out)


TOP_NETS = ["ip", "in", "ck", "ckb", "rstb"] + [f"j{i}" for i in range(8)] + ["fb"]


def deck(env, subckts, name, t_stop, t_ramp=None, ic=None, fine=None, scale=1.0, sample=None):
    """The converter and divider deck. t_ramp: the output stage's input ramp starts there (None: rstb held low).
    ic: the hand-over ({node: volts}); the sine then starts at a quarter period (its peak). fine: (t0, t1), the
    breakpoint grid (FINE_PS from t0 to t1). sample: nodes written at the run's last point."""
    header, netlist, vdd, amp = env["header"], env["netlist"], env["vdd"], env["amp"]
    ph = 90 if ic else 0
    c2c = wire(subckts, "c2c", {"vdd": "vdd", "vss": "0", "en": "en", "inp": "ip", "inn": "in", "outp": "ck",
                                "outn": "ckb"})
    div = wire(subckts, "tspc_div16", {"clk": "ck", "clkb": "ckb", "rstb": "rstb", "fb": "fb", "vdd": "vdd",
                                       "vss": "0", **{f"j{i}": f"j{i}" for i in range(8)}})
    ramp = (f"PWL(0 0 {t_ramp:.6e} 0 {t_ramp + RAMP:.6e} {vdd})" if t_ramp is not None else "0")
    grid = ""
    if fine:
        t0, t1 = fine
        pts, x = [], t0
        while x < t1 + 1e-16:
            pts.append(x)
            x += FINE_PS * scale * 1e-12
        vals = " ".join(f"{p:.7e} {(k % 2) * 1e-3:g}" for k, p in enumerate(pts))
        grid = f"* breakpoints only: the time step near the edge\nVgrid grid 0 PWL(0 0 {vals})\nRgrid grid 0 1meg\n"
    vecs = "v(ck) v(rstb) v(fb) v(xd.xs) " + " ".join(f"v(j{i})" for i in range(8))
    keep = ""
    if sample:
        keep = "wrdata " + name + "_end.dat " + " ".join(f"v({n})" for n in sample) + "\n"
    tmax = TMAX_PS * scale * 1e-12
    return f"""* div_release: converter and divider, {amp:.4f} V a side at {F_CLK / 1e9:.2f} GHz, {name}
.include "{header}"
.include "{netlist}"
.include "{env['stdcell']}"
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsp sp 0 SIN({CM} {amp:.5f} {F_CLK:.6e} 0 0 {ph})
Vsn sn 0 SIN({CM} {amp:.5f} {F_CLK:.6e} 0 0 {ph + 180})
Rsp sp ip {R_SRC}
Rsn sn in {R_SRC}
Xc {c2c} c2c
* rstb: the logic's flop output stage (sg13g2_buf_1's devices) from a {RAMP * 1e12:.0f} ps ramp, into the flow's output load
Vra ra 0 {ramp}
Xrb rstb ra vdd 0 sg13g2_buf_1
Crl rstb 0 {LOAD_RSTB}
Xd {div} tspc_div16
{chr(10).join(f"Cj{i} j{i} 0 5f" for i in range(8))}
Cfb fb 0 10f
{grid}{ic_card(ic or {})}.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save {vecs}{' ' + ' '.join(f'v({n})' for n in sample) if sample else ''}
tran {tmax:.4e} {t_stop:.6e} 0 {tmax:.4e}
wrdata {name}.dat {vecs}
{keep}.endc
.end
"""


def read_dat(path, n, least=20):
    """A wrdata file (netlist.read_columns) as time and its n columns in order; BenchError when it is missing,
    has another number of columns, or has fewer than LEAST samples."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    t, cols = read_columns(path, [str(i) for i in range(n)])
    if len(t) < least:
        raise BenchError(f"{path.name}: {len(t)} samples")
    return t, [cols[str(i)] for i in range(n)]


def value_at(t, v, when):
    """v at time when, linear between samples; BenchError outside the run."""
    if not t or when < t[0] or when > t[-1]:
        raise BenchError(f"no sample at {when * 1e9:.4f} ns")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def judge_step(t, ck, fb, js, t_e, t_rel, vdd):
    """One step's checks (the module's text). t_e: E's mid-point; t_rel: rstb's mid-point. Returns a dict: n (the
    clk rising edges from E to the first fb rise after t_rel, None without one), e (E in this run: the clk rising
    crossing within a quarter period of t_e), words (the j words sampled at
    each clk rising edge from E's), illegal (how many were not legal Johnson words), first_illegal (its time or
    None) and ok (n in 16, 17 and no illegal word)."""
    half = vdd / 2
    edges = [x for x in crossings(t, ck, half) if x >= t_e - 0.25 * TCLK]
    if not edges or abs(edges[0] - t_e) > 0.25 * TCLK:
        raise BenchError(f"no clk rising edge at E ({t_e * 1e9:.4f} ns)")
    fbs = [x for x in crossings(t, fb, half) if x > t_rel]
    n = sum(1 for x in edges if x < fbs[0]) if fbs else None
    words = illegal = 0
    first_illegal = None
    for x in edges:
        bits = [1 if value_at(t, j, x) > half else 0 for j in js]
        words += 1
        if johnson_state(bits) is None:
            illegal += 1
            if first_illegal is None:
                first_illegal = (x, "".join(map(str, bits)))
    return dict(n=n, words=words, illegal=illegal, first_illegal=first_illegal, fb1=fbs[0] if fbs else None,
                e=edges[0], ok=n in (16, 17) and illegal == 0)


def mid_rise(t, v, vdd, after=0.0):
    """rstb's mid-point: its first rise through vdd/2 after AFTER, and its 20-80 % rise time."""
    up = [x for x in crossings(t, v, vdd / 2) if x > after]
    lo = [x for x in crossings(t, v, 0.2 * vdd) if x > after]
    hi = [x for x in crossings(t, v, 0.8 * vdd) if x > after]
    if not (up and lo and hi):
        raise BenchError("rstb does not rise")
    return up[0], hi[0] - lo[0]


def main():
    header, netlist, folder, vdd = signoff_env("div_release.py")
    start = time.time()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    scale = float(os.environ.get("DIV_RELEASE_STEP_SCALE", "1"))
    try:
        if corner not in SWING:
            raise BenchError(f"no measured ILFD swing for corner '{corner}' (SWING has {', '.join(SWING)})")
        pdk = os.environ.get("PDK_ROOT")
        if not pdk or not (Path(pdk) / STDCELL).exists():
            raise BenchError(f"the kit's standard-cell netlist $PDK_ROOT/{STDCELL} is not there")
        subckts = read_subckts(Path(netlist).read_text())
        for cell in ("c2c", "tspc_div16"):
            if cell not in subckts:
                raise BenchError(f"cell {cell} is not in $SIGNOFF_NETLIST")
        env = dict(header=header, netlist=netlist, vdd=vdd, amp=SWING[corner], stdcell=str(Path(pdk) / STDCELL))
        nodes = TOP_NETS + all_nodes(subckts, "xc", "c2c") + all_nodes(subckts, "xd", "tspc_div16")
        nvec = 12

        # settle run and hand-over
        run_ngspice(deck(env, subckts, "settle", T_HAND, scale=scale, sample=nodes), "settle", folder)
        end = folder / "settle_end.dat"
        t_s, cols_s = read_dat(end, len(nodes), least=1)
        ic = {n: cols_s[i][-1] for i, n in enumerate(nodes)}
        if abs(t_s[-1] - T_HAND) > 1e-13:
            raise BenchError(f"settle_end.dat ends at {t_s[-1]:.6e} s, not at the hand-over {T_HAND:.6e}")

        # reference run: rstb low; E and the hand-over's clock
        run_ngspice(deck(env, subckts, "reference", T_E0 + 2 * TCLK, ic=ic, scale=scale), "reference", folder)
        t, cols = read_dat(folder / "reference.dat", nvec)
        ups = crossings(t, cols[0], vdd / 2)
        t_e = next((x for x in ups if x > T_E0), None)
        if t_e is None:
            raise BenchError("the reference run has no clk edge after T_E0")
        pers = [(b - a) * 1e12 for a, b in zip(ups, ups[1:]) if a > 0.2e-9]
        if len(pers) < 2 or max(abs(p - TCLK * 1e12) for p in pers) > PERIOD_TOL_PS:
            raise BenchError(f"the hand-over's clock is not steady: periods {['%.2f' % p for p in pers]} ps")
        print(f"reference: E at {t_e * 1e9:.5f} ns; {len(pers)} clk periods {min(pers):.2f} .. {max(pers):.2f} ps from 0.2 ns")

        seen = []                 # (measured offset, the output stage's delay to rstb's mid-point) of each run

        def release(name, offset, t_stop, c_fine):
            """A run whose rstb mid-point aims at E + offset (the ramp placed by the delay of the run whose measured
            offset came nearest, and run again from its own delay, up to twice, while it misses by OFFSET_TOL_PS);
            returns the waveforms, rstb's mid-point, the measured offset, its rise, the ramp."""
            d = min(seen, key=lambda p: abs(p[0] - offset))[1] if seen else 90e-12
            t_ramp = t_e + offset - d
            fine = (t_e + c_fine - FINE_HALF, t_e + c_fine + FINE_HALF)
            for f in (f"{name}.dat",):
                if (folder / f).exists():
                    (folder / f).unlink()
            for _ in range(3):            # again from this run's own delay while the offset misses its aim
                run_ngspice(deck(env, subckts, name, t_stop, t_ramp=t_ramp, ic=ic, fine=fine, scale=scale), name,
                            folder)
                t, cols = read_dat(folder / f"{name}.dat", nvec)
                t_rel, rise = mid_rise(t, cols[1], vdd, after=t_ramp - 10e-12)
                seen.append((t_rel - t_e, t_rel - t_ramp))
                if abs(t_rel - t_e - offset) <= OFFSET_TOL_PS * 1e-12:
                    break
                t_ramp = t_e + offset - (t_rel - t_ramp)
            return t, cols, t_rel, t_rel - t_e, rise, t_ramp

        # the output stage's delay, then the aperture by bisection on short runs
        short = t_e + SHORT_PERIODS * TCLK

        def first_move(offset, k, c_fine):
            """The time of the pins' first move after E (any j pin through vdd/2; None: none), S's output half a
            period after E, and the run's measured offset, rise and output-stage delay."""
            t, cols, t_rel, got, rise, t_ramp = release(f"aperture_{k}", offset, short, c_fine)
            moves = [x for j in cols[4:12] for up in (True, False) for x in crossings(t, j, vdd / 2, up) if x > t_e]
            return (min(moves) if moves else None), value_at(t, cols[3], t_e + 0.5 * TCLK), got, rise, t_rel - t_ramp

        m_c, _, got_lo, rise, d = first_move(-BRACKET_PS * 1e-12, 0, -BRACKET_PS * 1e-12)
        m_l, _, got_hi, _, _ = first_move(BRACKET_PS * 1e-12, 1, BRACKET_PS * 1e-12)
        print(f"output stage: rstb's mid-point {d * 1e12:.2f} ps after its ramp starts, 20-80 % rise {rise * 1e12:.2f} ps")
        if m_c is None or m_l is None or abs(m_l - m_c - TCLK) > 0.25 * TCLK:
            raise BenchError("the bracket does not straddle the aperture: the pins first move "
                             f"{'never' if m_c is None else '%.1f ps after E' % ((m_c - t_e) * 1e12)} with rstb "
                             f"{got_lo * 1e12:+.2f} ps from E and "
                             f"{'never' if m_l is None else '%.1f ps after E' % ((m_l - t_e) * 1e12)} with rstb "
                             f"{got_hi * 1e12:+.2f} ps, not one clk period apart")
        split = 0.5 * (m_c + m_l)
        lo, hi = -BRACKET_PS * 1e-12, BRACKET_PS * 1e-12
        k = 2
        while hi - lo > BISECT_PS * 1e-12:
            mid = 0.5 * (lo + hi)
            mv, xs, got, _, _ = first_move(mid, k, mid)
            ok = mv is not None and mv < split
            print(f"  aperture run {k}: rstb {got * 1e12:+.3f} ps from E: the pins first move "
                  f"{'never' if mv is None else '%.1f ps after E' % ((mv - t_e) * 1e12)} "
                  f"({'E counted' if ok else 'E lost'}), S's output {xs:.3f} V at E + T/2")
            lo, hi, got_lo, got_hi = (mid, hi, got, got_hi) if ok else (lo, mid, got_lo, got)
            k += 1
        c = 0.5 * (got_lo + got_hi)          # the measured offsets of the last runs either side
        print(f"aperture: E counted with rstb up to {got_lo * 1e12:+.2f} ps from E, lost from {got_hi * 1e12:+.2f} ps; "
              f"centre {c * 1e12:+.2f} ps ({time.time() - start:.0f} s)")

        # the sweep
        fails, counted_n, lost_n, ns, words, illegal, off_err = 0, 0, 0, [], 0, 0, 0.0
        for k in range(STEPS):
            aim = c + (k - STEPS // 2) * STEP_PS * 1e-12
            t, cols, t_rel, got, rise_k, _ = release(f"step_{k:02d}", aim, t_e + RUN_PERIODS * TCLK, c)
            err = abs(got - aim) * 1e12
            off_err = max(off_err, err)
            if err > OFFSET_TOL_PS:
                raise BenchError(f"step {k}: rstb {got * 1e12:+.3f} ps from E, aimed at {aim * 1e12:+.3f}")
            r = judge_step(t, cols[0], cols[2], cols[4:12], t_e, t_rel, vdd)
            ns.append(r["n"] or 0)
            words += r["words"]
            illegal += r["illegal"]
            counted_n += r["n"] == 16
            lost_n += r["n"] == 17
            fails += not r["ok"]
            note = "" if r["first_illegal"] is None else \
                f", first illegal word {r['first_illegal'][1]} at {r['first_illegal'][0] * 1e9:.4f} ns"
            fb = "none" if r["fb1"] is None else f"{(r['fb1'] - t_e) * 1e12:.1f} ps after E"
            print(f"step {k:2d}: rstb {got * 1e12:+8.3f} ps from E ({(t_rel - r['e']) * 1e12:+8.3f} from this run's E; "
                  f"aim {(aim - c) * 1e12:+5.1f} about c), first fb "
                  f"{fb}, after edge {r['n']}, {r['words']} j words, {r['illegal']} illegal{note}"
                  f"{'' if r['ok'] else '  FAIL'} ({time.time() - start:.0f} s)")
    except (BenchError, SimFailed, OSError, ValueError) as err:
        print(f"div_release.py: {err}", file=sys.stderr)
        return 1
    print(f"aperture_ps = {c * 1e12:.2f}")
    print(f"buffer_delay_ps = {d * 1e12:.2f}")
    print(f"rstb_rise_ps = {rise * 1e12:.2f}")
    print(f"swing_v = {SWING[corner]:.4f}")
    print(f"step_scale = {scale:g}")
    print(f"counted_steps = {counted_n}")
    print(f"lost_steps = {lost_n}")
    print(f"edges_min = {min(ns)}")
    print(f"edges_max = {max(ns)}")
    print(f"words_checked = {words}")
    print(f"illegal_words = {illegal}")
    print(f"offset_err_ps = {off_err:.3f}")
    print(f"wall_s = {time.time() - start:.1f}")
    print(f"failures = {fails}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
