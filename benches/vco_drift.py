#!/usr/bin/env python3
"""Bench vco_drift: each VCO band's drift from -40 to 105 C at the corner's process, against its room (second review, case 2).

The band search keeps the band whose frequency at vmid (vint = vdd/2) lies nearest the target, so the target lies
within half a step of that band's mid frequency; the loop then holds it with vint between 0.3 V and vdd - 0.3 V.
A temperature change after the search moves the band by its drift, which vint must absorb. So each band b has
    room_b = half_b - step_b / 2 - drift_b
where, at the corner's own temperature, step_b is the larger of the mid-frequency steps to its neighbours and
half_b is half the band's width f(vdd - 0.3) - f(0.3); drift_b = |f(105 C) - f(-40 C)| at vmid, at the corner's
process, vdd and passives. Printed (MHz):
    drift_room_mhz       least room_b over the 16 bands with half_b = half the band's width (the review's reading;
                         project row vco_drift_room: min 0)
    drift_room_side_mhz  least room_b with half_b = the smaller side of the band about f(vmid) (stricter: the
                         C-V curve flattens towards vdd - 0.3 V, so a band's upper side is the shorter one)
    drift_max_mhz        largest drift_b; drift_bN_mhz, room_bN_mhz per band; worst_band
    ib_vco_ua, ib_buf_ua the bias cell's currents into the VCO's and the buffer's ib pins, mean over the points at
                         the corner's temperature; ib_vco_m40_ua, ib_buf_m40_ua, ib_vco_p105_ua, ib_buf_p105_ua
                         the same at -40 and 105 C (each mean over a point's window)
The circuit is the vco bench's (benches/vco_tune.sp): the bias cell (its ib_vco and ib_buf into the VCO and the
buffer, as the top wires it, its other current outputs into 10 kohm), the VCO, its coil and the CML buffer into
40 fF a side, vprop = vdd/2. Three decks: the corner's temperature (16 bands x vint 0.3 V, vdd/2, vdd - 0.3 V),
-40 C and 105 C (16 bands at vdd/2), the bias cell at the same temperature as the VCO. The temperature is set by
rewriting the .temp line of $SIGNOFF_HEADER; nothing else of the corner changes. It exits non-zero when ngspice
fails, a settle run does not oscillate, or any frequency or bias current is missing.

Settled start (design review R31): each deck starts every point from the settle runs of its own temperature
(settle: bands 0 and 15 at vmid; each its operating point, 4 ns from it, and one 7 ns run; about 22 ns of
simulation a deck); a band between them takes the straight line in band code between their hand-overs (hand_over).
It hands over, by .ic, every internal node of the VCO and its buffer but the banks' bottom plates and their bias
(the AC-coupled varactor and buffer gates, their ladders, the mirror and tail nodes, the enables) and the centre
tap and ib nets; not the tank, the coil or the bias cell. The AC-coupled gates start raised by the shortfall that
the grown swing's rectified charge gives their mean over a window (settle's docstring), so that a point reads the
state the chain settles in, where a run grown from the operating point reads the ladders about 50 mV low,
recovering over tens of ns. Two settle runs, not one: at -40 and 105 C one band's hand-over left the end bands
3 to 5 MHz off, of opposite sign at the two temperatures, and a drift is their difference; with the two, band 0's
drift at tt reads as a 100 ns run from the operating point reads it (development runs outside the tree).
Each point is a kicked 7 ns run: frequency over 24 cycles from the 12th to the 36th rising zero crossing of
v(tp) - v(tn), the bias currents over the same window. The window caps the lowest frequency a point can show: below
about 5.15 GHz there is no 36th crossing in 7 ns, and the bench stops with the point's frequency missing.

Run by signoff (`signoff sim signoff/mystrobe.toml vco_drift --corner tt`).
"""

import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import SimFailed, ic_card, inner_nodes, mean_over, run_ngspice, signoff_env, vco_chain  # noqa: E402
from netlist import BenchError, port_nets, read_subckts  # noqa: E402

TEMPS = (-40, 105)
BANDS = range(16)
STOP = "7n"            # a point's run: its window is the 12th to the 36th rising crossing (24 cycles)
RISE = (12, 36)
SETTLE_BANDS = (0, 15)  # the settle runs' bands (the ends), at vmid; a band between them takes the straight line
STAGE1 = (2.5e-9, 4e-9)  # settle stage 1 runs 4 ns from the operating point; the fast nodes' means over this span
# the AC-coupled gates and their ladders (VCO varactors A, P and B; the buffer's inputs): they settle at their
# operating point, and start at it raised by the shortfall of their mean over the settle run's window
GATES = ("xv.ga1", "xv.ga2", "xv.gb1", "xv.gb2", "xv.vga", "xv.vgb", "xb.gp", "xb.gn", "xb.vb")


def chain_text(header, netlist, subckts, title):
    """The deck's lines before .control: the chain with its band bits and vint on parameters."""
    return f"""* vco_drift: {title}
{vco_chain(header, netlist, subckts, port_nets, "{vdd}", "{vdd/2}")}* run settings, changed by alterparam and a reset before each run: every run solves its own operating
* point from scratch (alter alone let ngspice start from the last run's state and find a false one)
.param pb0=0 pb1=0 pb2=0 pb3=0 pvi=0.6
Vi vint 0 {{pvi}}
Vs0 b0 0 {{pb0}}
Vs1 b1 0 {{pb1}}
Vs2 b2 0 {{pb2}}
Vs3 b3 0 {{pb3}}
.options method=trap
"""


def band_params(vdd, band, vint):
    return (f"alterparam pb0 = {vdd * (band & 1)}\nalterparam pb1 = {vdd * ((band >> 1) & 1)}\n"
            f"alterparam pb2 = {vdd * ((band >> 2) & 1)}\nalterparam pb3 = {vdd * ((band >> 3) & 1)}\n"
            f"alterparam pvi = {vint:.4f}\n")


def hand_over(ends, band):
    """{node: volts} for BAND from the settle runs' hand-overs ENDS ({settle band: {node: volts}}): the straight
    line in band code between the two settle bands."""
    (b0, h0), (b1, h1) = sorted(ends.items())
    return {n: h0[n] + (h1[n] - h0[n]) * (band - b0) / (b1 - b0) for n in h0}


def deck_text(header, netlist, vdd, points, subckts, ends):
    """The points' deck: each point a reset and a 7 ns run from its band's settled hand-over (hand_over of ENDS),
    given by an .ic whose values are parameters, set by alterparam before each reset."""
    r1, r2 = RISE
    nodes = sorted(next(iter(ends.values())))
    card = ic_card({n: 0.0 for n in nodes})
    for j, n in enumerate(nodes):
        card = card.replace(f"v({n})=0.00000", f"v({n})={{ic{j}}}", 1)
    lines = [chain_text(header, netlist, subckts, f"{len(points)} points, settled start")
             + ".param " + " ".join(f"ic{j}=0" for j in range(len(nodes))) + "\n" + card
             + """.save v(dd) i(Vmiv) i(Vmib)
.control
set num_threads=1
"""]
    for name, band, vint in points:
        ic = hand_over(ends, band)
        lines.append(band_params(vdd, band, vint)
                     + "".join(f"alterparam ic{j} = {ic[n]:.5f}\n" for j, n in enumerate(nodes))
                     + f"reset\ntran 3p {STOP} 0 3p\nlet t1 = 0\nlet t2 = 0\nlet ivu = 0\nlet ibuu = 0\n"
                     f"meas tran t1 when v(dd)=0 rise={r1}\nmeas tran t2 when v(dd)=0 rise={r2}\n"
                     f"if (t2 > t1) & (t1 > 0)\n  let fq = {r2 - r1}/(t2 - t1)/1e6\n"
                     f"  meas tran iv avg i(Vmiv) from=$&t1 to=$&t2\n  meas tran ibu avg i(Vmib) from=$&t1 to=$&t2\n"
                     f"  let ivu = iv*1e6\n  let ibuu = ibu*1e6\nelse\n  let fq = 0\nend\n"
                     f"echo \"{name} = $&fq\"\n"
                     f"echo \"i{name[1:]}_vco = $&ivu\"\necho \"i{name[1:]}_buf = $&ibuu\"\ndestroy all\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def run(folder, tag, text):
    out = run_ngspice(text, tag, folder)
    return {k: float(v) for k, v in re.findall(r"(?m)^([fi]_\w+) = ([-+0-9.eE]+)\s*$", out)}


def slow_nodes(subckts):
    """The nodes a settle run hands on: every internal node of the VCO and its buffer (the AC-coupled gates, their
    ladders, the mirror and tail nodes, the enables) and the chain's centre tap and ib nets; not the banks' bottom
    plates and their bias (spice.BANK_NODE), which follow each point's own band, nor the bias cell's nodes (its PMOS mirror
    gate held its operating point within 0.01 mV over a 60 ns run at tt), nor the coil's or the tank's."""
    return inner_nodes(subckts, {"xv": "vco", "xb": "vco_buf"}) + ["ct", "ibv", "ibb"]


def node_rows(folder, name, count):
    """wrdata's columns (t, v(dd), then each node) of NAME_nodes.dat, as lists; BenchError when unreadable."""
    data = Path(folder) / f"{name}_nodes.dat"
    rows = [[float(w) for w in line.split()] for line in data.read_text().split("\n") if line.strip()] \
        if data.exists() else []
    if len(rows) < 100 or any(len(r) != 2 * (count + 1) for r in rows):
        raise BenchError(f"{name}: node voltages unreadable ({len(rows)} rows)")
    return [r[0] for r in rows], [[r[2 * j + 3] for r in rows] for j in range(count)]


def settle(folder, tag, header, netlist, vdd, subckts, band):
    """The settled start of one deck (design review R31): {node: volts} for .ic, from a settle run on band
    BAND at vint = vdd/2. Stage 1: the operating point, then 4 ns from it; the nodes outside GATES (centre tap,
    mirrors, tails; they follow the swing within a ns) take their means over STAGE1. Stage 2: a point's own 7 ns run
    from the gates' operating point and stage 1's other nodes; every node's mean over the point's window (12th to
    36th rising crossing). The gates settle at their operating point (their bias resistors carry no mean current),
    but the rectified charge of the grown swing holds their mean below it over the window until the ladders
    recover (tens of ns): each starts at 2 op - mean, so that its mean over a point's window sits at its settled
    value. The other nodes start at their stage-2 means."""
    nodes = slow_nodes(subckts)
    saves = " ".join(f"v({n})" for n in nodes)
    tag = f"{tag}_b{band}"
    name = f"settle1_{tag}"
    ops = "".join(f"let x = v({n})\necho \"op {n} = $&x\"\n" for n in nodes)
    text = (chain_text(header, netlist, subckts, f"settle stage 1, band {band} at vmid")
            + f".save v(dd) {saves}\n.control\nset num_threads=1\n" + band_params(vdd, band, vdd / 2)
            + f"reset\nop\n{ops}destroy all\nreset\ntran 3p 4n 0 3p\nwrdata {name}_nodes.dat v(dd) {saves}\n"
            + ".endc\n.end\n")
    out = run_ngspice(text, name, folder)
    op = {n: float(v) for n, v in re.findall(r"(?m)^op (\S+) = ([-+0-9.eE]+)\s*$", out)}
    if set(op) != set(nodes):
        raise BenchError(f"{name}: no operating point for {', '.join(sorted(set(nodes) - set(op)))}")
    t, cols = node_rows(folder, name, len(nodes))
    ic = {n: op[n] if n in GATES else mean_over(t, cols[j], *STAGE1) for j, n in enumerate(nodes)}
    name = f"settle2_{tag}"
    r1, r2 = RISE
    text = (chain_text(header, netlist, subckts, f"settle stage 2, band {band} at vmid") + ic_card(ic)
            + f".save v(dd) {saves}\n.control\nset num_threads=1\n" + band_params(vdd, band, vdd / 2)
            + f"reset\ntran 3p {STOP} 0 3p\nlet t1 = 0\nlet t2 = 0\nlet t3 = 0\nlet sw = 0\n"
            f"meas tran t1 when v(dd)=0 rise={r1}\nmeas tran t3 when v(dd)=0 rise={r2 - 8}\n"
            f"meas tran t2 when v(dd)=0 rise={r2}\nif (t2 > t3) & (t3 > t1) & (t1 > 0)\n"
            f"  meas tran dmax max v(dd) from=$&t3 to=$&t2\n  meas tran dmin min v(dd) from=$&t3 to=$&t2\n"
            f"  let sw = (dmax - dmin)/2\nend\necho \"window $&t1 $&t2 $&sw\"\n"
            f"wrdata {name}_nodes.dat v(dd) {saves}\n.endc\n.end\n")
    out = run_ngspice(text, name, folder)
    win = re.search(r"(?m)^window (\S+) (\S+) (\S+)\s*$", out)
    t1, t2, swing = (float(x) for x in win.groups()) if win else (0.0, 0.0, 0.0)
    if not (t2 > t1 > 0 and swing >= 0.1):
        raise BenchError(f"{name}: band {band} does not oscillate over the settle run's window "
                         f"(crossings at {t1:.4g} and {t2:.4g} s, swing {swing:.3g} V)")
    t, cols = node_rows(folder, name, len(nodes))
    hand = {}
    for j, n in enumerate(nodes):
        m = mean_over(t, cols[j], t1, t2)
        hand[n] = 2 * op[n] - m if n in GATES else m
    print(f"settle {tag}: band {band} at vmid {(r2 - r1) / (t2 - t1) / 1e6:.2f} MHz over its window; "
          + ", ".join(f"{n} {op[n]:.4f}/{hand[n]:.4f}" for n in ("xv.vga", "xv.ga1", "xv.vgb", "xb.vb", "ct"))
          + " V (operating point / start)", flush=True)
    return hand


def main():
    header, netlist, folder, vdd = signoff_env("vco_drift.py")
    start = time.time()
    try:
        head = Path(header).read_text()
        if len(re.findall(r"(?m)^\.temp\s+\S+\s*$", head)) != 1:
            raise BenchError("$SIGNOFF_HEADER has no single .temp line to rewrite")
        subckts = read_subckts(Path(netlist).read_text())
        for cell in ("bias", "vco", "coil_vco", "vco_buf"):
            if cell not in subckts:
                raise BenchError(f"cell {cell} is not in $SIGNOFF_NETLIST")
        f = {}
        corner_pts = [(f"f_c_b{b}_v{i}", b, v) for b in BANDS for i, v in enumerate((0.3, vdd / 2, vdd - 0.3))]
        ends = {b: settle(folder, "c", header, netlist, vdd, subckts, b) for b in SETTLE_BANDS}
        f.update(run(folder, "corner_temp", deck_text(header, netlist, vdd, corner_pts, subckts, ends)))
        for temp in TEMPS:
            hfile = folder / f"header_{temp}.spice"
            hfile.write_text(re.sub(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp}", head))
            tag = "m40" if temp < 0 else f"p{temp}"
            pts = [(f"f_{tag}_b{b}", b, vdd / 2) for b in BANDS]
            ends = {b: settle(folder, tag, hfile, netlist, vdd, subckts, b) for b in SETTLE_BANDS}
            f.update(run(folder, f"temp_{tag}", deck_text(hfile, netlist, vdd, pts, subckts, ends)))
        need = [p[0] for p in corner_pts] + [f"f_{t}_b{b}" for t in ("m40", "p105") for b in BANDS]
        need += [f"i{n[1:]}_{c}" for n in need for c in ("vco", "buf")]
        missing = [n for n in need if f.get(n, 0) <= 0]
        if missing:
            more = " ..." if len(missing) > 6 else ""
            raise BenchError(f"no frequency or bias current for {', '.join(missing[:6])}{more}")
    except (BenchError, SimFailed) as err:
        print(f"vco_drift.py: {err}", file=sys.stderr)
        return 1
    mid = [f[f"f_c_b{b}_v1"] for b in BANDS]
    rooms, rooms_side, drifts = [], [], []
    for b in BANDS:
        lo, hi = f[f"f_c_b{b}_v0"], f[f"f_c_b{b}_v2"]
        steps = [abs(mid[b] - mid[n]) for n in (b - 1, b + 1) if 0 <= n < 16]
        step = max(steps)
        drift = abs(f[f"f_p105_b{b}"] - f[f"f_m40_b{b}"])
        side = min(hi - mid[b], mid[b] - lo)        # the drift may go either way: search cold, run hot, or the reverse
        rooms.append((hi - lo) / 2 - step / 2 - drift)
        rooms_side.append(side - step / 2 - drift)
        drifts.append(drift)
        print(f"drift_b{b}_mhz = {drift:.2f}")
        print(f"room_b{b}_mhz = {rooms[-1]:.2f}")
        print(f"band {b}: f(0.3) {lo:.1f}, f(vmid) {mid[b]:.1f}, f(vdd-0.3) {hi:.1f} MHz, step {step:.1f}, "
              f"f(vmid) at -40 C {f[f'f_m40_b{b}']:.1f}, at 105 C {f[f'f_p105_b{b}']:.1f} MHz")
    worst = min(BANDS, key=lambda b: rooms[b])
    print(f"drift_max_mhz = {max(drifts):.2f}")
    print(f"drift_room_side_mhz = {min(rooms_side):.2f}")
    print(f"worst_band = {worst}")
    print(f"drift_room_mhz = {rooms[worst]:.2f}")
    for tag, suffix, words in (("c", "", "the corner's temperature"), ("m40", "_m40", "-40 C"),
                               ("p105", "_p105", "105 C")):
        for c in ("vco", "buf"):
            vals = [v for k, v in f.items() if k.startswith(f"i_{tag}_b") and k.endswith(f"_{c}")]
            print(f"ib_{c}{suffix}_ua = {sum(vals) / len(vals):.3f}")
            print(f"bias cell's ib_{c} at {words}: {min(vals):.3f} to {max(vals):.3f} uA over {len(vals)} runs")
    print(f"wall_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
