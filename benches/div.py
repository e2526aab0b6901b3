#!/usr/bin/env python3
"""Bench div: the divider's speed margin with its converter (design review R16).

1. The highest frequency that the divider can see at a corner, f_see = f_vco_top / 2, half the top of that corner's
   VCO range. The top is measured here: the VCO with its coil and CML buffer (biased by the bias cell, design
   review R28) on band 0, the fastest, with vint on the rail (vdd, beyond the 0.3 ... vdd - 0.3 V that the loop
   uses and the vint tie of the end-band reach check) and vprop at vdd/2 + 0.1 V (the top of the vco bench's vprop
   range), from a settled start (design review R31; benches/spice.py's settled_start, as the model's RF runs): the
   deck from its operating point for TOP_SETTLE_NS = 10 ns (the settle run), then TOP_PROBES = 1 probe of TOP_NS =
   5.5 ns, then the point, its frequency from the 12th to the 36th rising zero crossing of v(tp) - v(tn) (about 1.7
   to 5.1 ns, 24 cycles, as the vco bench reads its points). The slow nodes (TOP_SLOW: the centre tap and both
   mirror gates, and the VCO's and the buffer's internal nodes but the bank's bottom plates and their bias:
   spice.inner_nodes) are read over the settle run's last 24 cycles: each one's mean there is its target, but the
   resistor-biased gates and ladders (spice.bias_gates) settle at their operating point; the probe starts from the
   targets and the point from the targets less each node's shortfall over the probe's window (2 op - mean for a
   gate). The figure needs about 0.1 % (at ss_hot f_ok moves with f_see within one fb period of the chirp); the
   settled point reads within about 1 MHz of a 100 ns run's last 6 ns at every corner (development runs). A top
   below about 6.6 GHz has no 36th crossing in 5.5 ns and the bench stops with an error (no figure, never a pass).
   Printed beside f_vco_top_ghz: top_settle_ghz (the settle run's own reading over crossings 12 to 36) and
   top_probe1_ghz.
2. The least ILFD swing (design review R28), measured before the VCO's top: the VCO (bias cell, coil, buffer, wired
   by spice.vco_chain) injects the drawn ILFD core (its extraction, as signoff substitutes it for cell ilfd) with
   coil_ilfd, loaded as in the top by both converters on its tank (the PHY's into 100 fF a side, the divider's into
   its clock load, benches/netlist.py's CELL_LOAD_CK, and its dummy's), vint at VINT_SWING = 0.3 V on VCO and ILFD
   alike (at band 7 the least swing of vint 0.3 / 0.6 / 0.9 V), vprop at vdd/2, the ILFD's bias from the bias
   cell's ib_ilfd. Each candidate band runs with its ILFD code from the joint table model/table.csv, 50 steps a
   6.4 GHz cycle, and is read over its last WIN_NS = 2 ns (4 to 6 whole ILFD cycles): the run must divide by 2 there
   (every ILFD cycle holds two VCO cycles, f_vco / f_ilfd within 0.1 % of 2), and the band's swing a side is the
   least over those cycles and both sides of half the peak to peak of v(op) and of v(on). The converter is then
   driven at the least of them over the candidates.
   Candidates: bands 0, 7 and 15 (the top, the middle and the bottom of the range), not all 16, to keep the bench
   short: the swing falls steadily from the top band to the bottom, with the band's frequency and ILFD code, so the
   bottom band sets it and the other two show the trend at each corner. Bands 1 to 6 and 8 to 14 are not run: a
   corner whose least swing lay on one of them would not be seen.
   Settled start (design review R31). The slow nodes (slow_nodes: the deck's ct, ibv, ibb, ibi and every internal
   node of the VCO, buffer, ILFD and both converters; not the tanks, the outputs or the banks' bottom plates and
   their bias, which follow each run's own band or code; an .ic on the tanks stops ngspice at its first step) start
   from voltages handed over by .ic, in three steps:
     settle  band SETTLE_BAND (15, the band that sets the least swing) and its code from the cells' operating
             point, SETTLE_NS = 60 ns; S = each slow node's mean over the whole ILFD cycles of its last 4 ns;
     probes  the same band, RUN_NS = 6 ns, first from S; M = each slow node's mean over the whole ILFD cycles of
             its read window (4 to 6 ns). M - S is the start's own offset: the tanks start from rest, and as they
             grow the common modes of the tanks and of the buffer's outputs move and carry the AC-coupled gates
             with them through their capacitors. The next start is the last one less that offset (ic + S - M);
             PROBES = 2 such runs;
     bands   each candidate band from the start that the last probe gave, RUN_NS = 6 ns, read over 4 to 6 ns.
   One settle run a corner serves the three bands: the band that sets the least swing has its own settle run. The
   ILFD's tank starts 40 mV apart about vdd/2 (started about its settled common mode it falls to its resting common
   mode first and reads lower). Printed: ilfd_swing_min_v, ilfd_swing_band, ilfd_swing_code, ilfd_swing_max_v (the
   largest of the candidates' least swings), ilfd_swing_drift_mv (the largest change of a band's least swing between
   the window's halves), settle_swing_v, probe1_swing_v and probe2_swing_v (the settle run's and the probe runs'
   least swings over their last 2 ns), ilfd_swing_handover_mv (band SETTLE_BAND's least swing from the settled start
   less the settle run's: what the hand-over moved it by), swing_wall_s, and a line a run.
3. The chirp. The divider's converter (c2c, the cell that the top instantiates as xc2cd) is driven by an ideal
   differential sine of that least swing a side, common mode 0.6 V (the converter's input is AC-coupled); it drives
   tspc_div16 on clk, its dummy on clkb; j0..j7 carry 5 fF pins and fb the PFD's input (10 fF). The sine starts at
   f_see with the divider in reset, rstb rises at 2.0 ns, and from 4 ns the frequency rises linearly to CHIRP_TOP x
   f_see at CHIRP_NS: 2 ns in reset, 2 ns at f_see (the supply currents), then 76 ns of chirp, about 19 fb periods of
   about 2 % of f_see each, 50 steps a cycle at its top. It needs no settled start: the sine starts at its common
   mode and the converter's AC-coupled gates settle within 1 mV of their means before the first fb rise (about
   6.5 ns) that starts the checks (their high-pass is about 0.3 GHz); the divider is a logic ring released from
   reset. The input's phase is known in closed form, so every check counts input cycles exactly:
     - every fb period (rising edge to rising edge) spans 16 input cycles (to within half a cycle);
     - at every rising zero crossing of the input, j0..j7 read at vdd/2 form a legal 8-bit Johnson word (one run
       of ones, or of zeros, in the ring's order) whose state moves 0, 1 or 2 steps from the previous crossing's (1
       when settled; 0 or 2 while the divider's delay, in cycles, grows with the chirp), never standing still at
       two crossings running;
     - fb keeps rising to the chirp's end (no more than 19 input cycles after its last rise).
   The divider holds up to f_ok, the input frequency at the start of the fb period in which the first check failed
   (the whole chirp when none failed: then f_ok is a lower bound). Printed:
     margin_pct       100 (f_ok / f_see - 1)     (project rows div_margin, div_margin_mismatch: min 15)
     f_ok_ghz, f_see_ghz, f_vco_top_ghz, chirp_top_ghz, first_fail (0 none, 1 an fb period, 2 an illegal j word,
     3 a j state moving back or by more than 2, 4 fb stopped, 5 the j state standing still twice running),
     first_fb_cycles (input cycles from the release to the first fb rise: fb rises R's clk-to-fb after the 16th
     clk edge that the divider counts, the divider leaving reset in state 3), fb_periods_checked, words_checked,
     clk_to_fb_ps (fb's second rising edge less the last rising edge of clk before it, at f_see), div_power_mw,
     c2c_power_mw (at f_see, before the chirp), wall_s (the whole bench)
It exits non-zero when ngspice fails, a waveform is missing or short, the joint table can't be read, the ILFD
does not divide by 2 in a swing run's window, the VCO does not oscillate, or the divider gives no fb edge at all.

Run by signoff (`signoff sim signoff/mystrobe.toml div --corner tt`), which sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD (and a sample's mismatch in the header for the mismatch row).
"""

import csv
import math
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import SimFailed, bias_gates, ic_card, inner_nodes, mean_over, run_ngspice  # noqa: E402
from spice import settled_start, signoff_env, vco_chain  # noqa: E402
from johnson import crossings, johnson_state  # noqa: E402,F401  (shared with the div_release bench)
from netlist import CELL_LOAD_CK, BenchError, port_nets, read_subckts  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STEP_RF = 1 / (6.4e9 * 50)  # the swing runs: 50 steps a 6.4 GHz cycle
VINT_SWING = 0.3            # V: the swing runs' vint (see above)
SWING_BANDS = (0, 7, 15)    # the candidate bands: the top, middle and bottom of the range (see above)
SETTLE_BAND = 15            # the settle and probe runs' band, with its table code: one of SWING_BANDS (see above)
SETTLE_NS = 60.0            # the settle run (ns) ...
SETTLE_AVG_NS = 4.0         # ... its slow nodes' means over the whole ILFD cycles of its last SETTLE_AVG_NS
SETTLE_CELLS = {"Xv": "vco", "Xb": "vco_buf", "Xi": "ilfd", "Xco": "c2c", "Xcd": "c2c"}
SETTLE_TOP = ("ct", "ibv", "ibb", "ibi")   # the VCO's centre tap and the three mirror gates, as vco_chain names them
PROBES = 2                  # probe runs, each correcting the hand-over once (see above)
RUN_NS = 6.0                # the probe runs and each band's run from the settled start (ns) ...
WIN_NS = 2.0                # ... read over its last WIN_NS (4 to 6 whole ILFD cycles)
CM = 0.6                    # V
T_REL = 2.0e-9              # rstb rises
T_CHIRP = 4.0e-9            # the chirp starts
CHIRP_NS = 80.0             # ... and ends (ns)
F_START = 1.0               # x f_see, before the chirp
CHIRP_TOP = 1.4             # x f_see, at the chirp's end
STEPS = 50                  # time steps a cycle at the chirp's top
TOP_NS = 5.5                # each run of the VCO's top (ns) ...
TOP_RISE = (12, 36)         # ... read from its 12th to its 36th rising crossing (about 1.7 to 5.1 ns at 7 GHz)
TOP_SETTLE_NS = 10.0        # the VCO's top: the settle run from the operating point (ns), then ...
TOP_PROBES = 1              # ... probe runs of TOP_NS before the point (see above)
TOP_CELLS = {"Xv": "vco", "Xb": "vco_buf"}
TOP_SLOW = ("ct", "ibv", "ibb")   # the VCO's centre tap and the two mirror gates, as vco_chain names them


def top_deck(header, netlist, vdd, subckts, t_stop, name, ic=None, nodes=()):
    """The VCO chain at the top of its range (band 0, vint at vdd, vprop at vdd/2 + 0.1 V; vco_chain's deck, its
    kick across the tank) for T_STOP from the operating point, or with IC ({node: volts}) from those voltages
    (.ic, the settled start); the crossings TOP_RISE of v(dd) measured, and with NODES v(dd) and those nodes
    written (NAME_nodes.dat)."""
    vecs = " ".join(f"v({n})" for n in nodes)
    keep = f"wrdata {name}_nodes.dat v(dd) {vecs}\n" if nodes else ""
    return f"""* div: the top of the VCO's range at this corner (band 0, vint at vdd, vprop at vdd/2 + 0.1 V)
{vco_chain(header, netlist, subckts, port_nets, vdd, f"{vdd / 2 + 0.1:.4f}")}Vi vint 0 {vdd}
Vs0 b0 0 0
Vs1 b1 0 0
Vs2 b2 0 0
Vs3 b3 0 0
{ic_card(ic or {})}.options method=trap
.save v(dd) {vecs}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 3p {t_stop:.4e} 0 3p
meas tran t1 when v(dd)=0 rise={TOP_RISE[0]}
meas tran t2 when v(dd)=0 rise={TOP_RISE[1]}
if t2 > t1
  let fq = {TOP_RISE[1] - TOP_RISE[0]}/(t2 - t1)
else
  let fq = 0
end
echo "f_vco_top = $&fq"
{keep}.endc
.end
"""


def top_frequency(out, name):
    m = re.search(r"(?m)^f_vco_top = ([-+0-9.eE]+)\s*$", out)
    if not m or float(m[1]) <= 1e9:
        raise BenchError(f"the VCO gave no frequency at the top of its range ({name}.log)")
    return float(m[1])


def vco_top(folder, header, netlist, vdd, subckts):
    """The top of the VCO's range from a settled start (design review R31; the module's text): the settle run
    from the operating point, TOP_PROBES probes, then the point, each TOP_NS long and read between the crossings
    TOP_RISE. Returns the point's frequency and the settle run's and probes' frequencies."""
    nodes = list(TOP_SLOW) + inner_nodes(subckts, TOP_CELLS)
    gates = set(bias_gates(subckts, TOP_CELLS))
    seen = []

    def run(k, start):
        name = "top_settle" if k == 0 else f"top_probe{k}"
        if (folder / f"{name}_nodes.dat").exists():
            (folder / f"{name}_nodes.dat").unlink()
        t_stop = TOP_SETTLE_NS if k == 0 else TOP_NS
        out = run_ngspice(top_deck(header, netlist, vdd, subckts, t_stop * 1e-9, name, start, nodes), name, folder)
        seen.append(top_frequency(out, name))
        path = folder / f"{name}_nodes.dat"
        if not path.exists():
            raise BenchError(f"{path.name} was not written")
        t, cols = read_wrdata(path, len(nodes) + 1, least=50)
        edges = crossings(t, cols[0], 0.0)
        if len(edges) < TOP_RISE[1]:
            raise BenchError(f"{name}: {len(edges)} VCO cycles, {TOP_RISE[1]} needed")
        # the read window's cycles: a probe's TOP_RISE, the settle run's last as many
        last = len(edges) if k == 0 else TOP_RISE[1]
        a, b = edges[last - 1 - (TOP_RISE[1] - TOP_RISE[0])], edges[last - 1]
        return ({n: v[0] for n, v in zip(nodes, cols[1:])},     # t = 0: the operating point
                {n: mean_over(t, v, a, b) for n, v in zip(nodes, cols[1:])})

    try:
        start, _ = settled_start(run, gates, TOP_PROBES, settle=True)
    except SimFailed as err:
        raise BenchError(str(err)) from None
    out = run_ngspice(top_deck(header, netlist, vdd, subckts, TOP_NS * 1e-9, "vco_top", start), "vco_top", folder)
    return top_frequency(out, "vco_top"), seen


def read_table():
    """{band: ilfd_code} from the joint table model/table.csv (the logic's reset values)."""
    codes = {}
    path = ROOT / "model/table.csv"
    if not path.exists():
        raise BenchError("no joint table model/table.csv (model/make_table.py writes it)")
    for row in csv.DictReader(line for line in path.read_text().splitlines() if not line.startswith("#")):
        if row["band"].strip().isdigit():
            try:
                codes[int(row["band"])] = int(row["ilfd_code"])
            except ValueError:
                raise BenchError(f"model/table.csv: unreadable row {row}") from None
    if sorted(codes) != list(range(16)) or not all(0 <= c <= 15 for c in codes.values()):
        raise BenchError(f"model/table.csv: needs bands 0..15 with ILFD codes 0..15, has {codes}")
    return codes


def swing_deck(header, netlist, vdd, subckts, band, code, t_stop, t_read, name, ic=None, nodes=()):
    """The VCO (bias cell, coil, buffer, as vco_chain wires them) injecting the drawn ILFD core with its coil,
    both converters on the ILFD's tank as in the top, vint at VINT_SWING, vprop at vdd/2. v(op), v(on) and
    v(dd) are written from t_read (NAME.dat), and with NODES those nodes with v(op) - v(on) first (NAME_nodes.dat).
    The run starts from the cells' own operating point, or with IC ({node: volts}) from those voltages (.ic, the
    settled start); the VCO from vco_chain's kick, the ILFD's tank 40 mV apart about vdd/2 (as the lock bench)."""
    ilfd = port_nets("ilfd", subckts["ilfd"][0], {"op": "op", "on": "on", "injp": "injp", "injn": "injn",
                                                  "ljp": "ljp", "ljn": "ljn", "l2p": "l2p", "l2n": "l2n",
                                                  **{f"c{i}": f"c{i}" for i in range(4)}, "vint": "vint",
                                                  "ib": "ibi", "en": "en", "vdd": "vdd", "vss": "0"}, set())
    coil = port_nets("coil_ilfd", subckts["coil_ilfd"][0], {"l1p": "op", "l1n": "on", "l2p": "l2p", "l2n": "l2n",
                                                            "ljp": "ljp", "ljn": "ljn"}, set())
    conv = {"vdd": "vdd", "vss": "0", "en": "en", "inp": "op", "inn": "on"}
    c2co = port_nets("c2c", subckts["c2c"][0], {**conv, "outp": "outp", "outn": "outn"}, set())
    c2cd = port_nets("c2c", subckts["c2c"][0], {**conv, "outp": "ck", "outn": "ckb"}, set())
    lvl = lambda x: f"{vdd if x else 0}"
    bb = "\n".join(f"Vs{i} b{i} 0 {lvl((band >> i) & 1)}" for i in range(4))
    cc = "\n".join(f"Vc{i} c{i} 0 {lvl((code >> i) & 1)}" for i in range(4))
    start = ic_card({**(ic or {}), "op": vdd / 2 + 0.02, "on": vdd / 2 - 0.02}).rstrip()
    vecs = " ".join(f"v({n})" for n in nodes)
    save = f"save v(op) v(on) v(dd) {vecs}\ntran {STEP_RF:.4e} {t_stop:.4e} {t_read:.4e} {STEP_RF:.4e}"
    if nodes:
        save += f"\nlet di = v(op) - v(on)\nwrdata {name}_nodes.dat di {vecs}"
    return f"""* div: ILFD swing, VCO band {band}, ILFD code {code}, vint {VINT_SWING} V
{vco_chain(header, netlist, subckts, port_nets, vdd, f"{vdd / 2:.4f}", ilfd=True)}Vi vint 0 {VINT_SWING}
{bb}
{cc}
Xi {' '.join(ilfd)} ilfd
Xli {' '.join(coil)} coil_ilfd
* both converters on the ILFD's tank, as in the top: the PHY's into 100 fF a side, the divider's into the
* toggle flop's clock load and its dummy (the stress bench's loads)
Xco {' '.join(c2co)} c2c
Xcd {' '.join(c2cd)} c2c
Cop outp 0 100f
Con outn 0 100f
Cck ck 0 {CELL_LOAD_CK}
Cckb ckb 0 {CELL_LOAD_CK}
{start}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
{save}
wrdata {name}.dat v(op) v(on) v(dd)
.endc
.end
"""


def swing_read(path, t0, band):
    """Over the window from t0 to the run's end: the ILFD's least swing a side (half the peak to peak of v(op)
    and of v(on) over each of its cycles, the least), the same in the window's first and second halves, the
    VCO's and the ILFD's frequency; BenchError when a waveform is missing or the ILFD does not divide by 2."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    t, cols = read_wrdata(path, 3, least=50)
    op, on, dd = cols
    di = [a - b for a, b in zip(op, on)]
    ri = [x for x in crossings(t, di, 0.0) if x >= t0]
    rv = [x for x in crossings(t, dd, 0.0) if x >= t0]
    if len(ri) < 4 or len(rv) < 8:
        raise BenchError(f"band {band}: {len(ri)} ILFD and {len(rv)} VCO cycles in the read window ({path.name})")
    fi = (len(ri) - 1) / (ri[-1] - ri[0])
    fv = (len(rv) - 1) / (rv[-1] - rv[0])
    counts = [sum(1 for x in rv if a <= x < b) for a, b in zip(ri, ri[1:])]
    if any(c != 2 for c in counts) or abs(fv / fi - 2) > 2e-3:
        raise BenchError(f"band {band}: the ILFD does not divide by 2 in the read window (f_vco {fv / 1e9:.4f}, "
                         f"f_ilfd {fi / 1e9:.4f} GHz; {path.name})")
    amps = []
    j = 0
    for a, b in zip(ri, ri[1:]):
        while j < len(t) and t[j] < a:
            j += 1
        k = j
        while k < len(t) and t[k] < b:
            k += 1
        if k - j < 10:
            raise BenchError(f"band {band}: too few points in an ILFD cycle ({path.name})")
        amps.append((a, min((max(v[j:k]) - min(v[j:k])) / 2 for v in (op, on))))
    mid = 0.5 * (ri[0] + ri[-1])
    if not any(a < mid for a, _ in amps) or not any(a >= mid for a, _ in amps):
        raise BenchError(f"band {band}: too few ILFD cycles to read the window's halves ({path.name})")
    return dict(swing=min(x for _, x in amps), first=min(x for a, x in amps if a < mid),
                second=min(x for a, x in amps if a >= mid), f_vco=fv, f_ilfd=fi, cycles=len(amps))


def slow_nodes(subckts):
    """The nodes the settle run hands on (ngspice's names): SETTLE_TOP and every internal node of the VCO, the
    buffer, the ILFD and the two converters but the banks' bottom plates and their bias and an extraction's
    floating wiring nets (spice.inner_nodes, as the ilfd bench's slow_nodes)."""
    try:
        return list(SETTLE_TOP) + inner_nodes(subckts, SETTLE_CELLS)
    except SimFailed as err:
        raise BenchError(str(err)) from None


def node_means(path, nodes, t0):
    """{node: its mean over the whole ILFD cycles from t0 to the run's end} from a run's NAME_nodes.dat (time,
    v(op) - v(on), then the nodes); BenchError when the file is missing or short, a node's mean is not finite, or
    the ILFD does not oscillate there."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    t, cols = read_wrdata(path, len(nodes) + 1, least=50)
    edges = [x for x in crossings(t, cols[0], 0.0) if x >= t0]
    if len(edges) < 4:
        raise BenchError(f"the ILFD does not oscillate from {t0 * 1e9:g} ns ({path.name})")
    out = {}
    for n, v in zip(nodes, cols[1:]):
        out[n] = mean_over(t, v, edges[0], edges[-1])
        if not math.isfinite(out[n]):
            raise BenchError(f"node {n} has no finite mean ({path.name})")
    return out


def swing_run(folder, header, netlist, vdd, subckts, band, code, name, stop_ns, ic=None, nodes=()):
    """One swing run of STOP_NS (from the operating point, or from IC by .ic), read over its last WIN_NS: the
    swing_read reading, and with NODES those nodes' means over the whole ILFD cycles of its last AVG."""
    for f in (f"{name}.dat", f"{name}_nodes.dat"):
        if (folder / f).exists():
            (folder / f).unlink()
    avg = SETTLE_AVG_NS if ic is None else WIN_NS
    t_read = stop_ns - max(avg, WIN_NS) - 0.2
    run_ngspice(swing_deck(header, netlist, vdd, subckts, band, code, stop_ns * 1e-9, t_read * 1e-9, name, ic=ic,
                           nodes=nodes), name, folder)
    reading = swing_read(folder / f"{name}.dat", (stop_ns - WIN_NS) * 1e-9, band)
    if nodes:
        reading["nodes"] = node_means(folder / f"{name}_nodes.dat", nodes, (stop_ns - avg) * 1e-9)
    return reading


def find_least_swing(folder, header, netlist, vdd, subckts, log):
    """The settled start (see the module's text): the settle run, the probe runs, then one run a candidate band
    (SWING_BANDS, each with its joint-table ILFD code) from the handed-over voltages. Returns {band: reading},
    the codes, and the settle and probe runs' readings."""
    codes = read_table()
    nodes = slow_nodes(subckts)
    sb, sc = SETTLE_BAND, codes[SETTLE_BAND]
    settle = swing_run(folder, header, netlist, vdd, subckts, sb, sc, "settle", SETTLE_NS, nodes=nodes)
    log("settle", sb, sc, settle)
    target = settle["nodes"]
    ic, probes = dict(target), []
    for k in range(1, PROBES + 1):
        probe = swing_run(folder, header, netlist, vdd, subckts, sb, sc, f"probe{k}", RUN_NS, ic=ic, nodes=nodes)
        log(f"probe{k}", sb, sc, probe)
        probes.append(probe)
        ic = {n: ic[n] + target[n] - probe["nodes"][n] for n in nodes}
    res = {}
    for band in SWING_BANDS:
        res[band] = swing_run(folder, header, netlist, vdd, subckts, band, codes[band], f"swing_b{band}", RUN_NS,
                              ic=ic)
        log("swing", band, codes[band], res[band])
    return res, codes, settle, probes


def chirp_deck(folder, header, netlist, vdd, subckts, f_see, amp):
    f0 = F_START * f_see
    f1 = CHIRP_TOP * f_see
    kr = (f1 - f0) / (CHIRP_NS * 1e-9 - T_CHIRP)
    c2c = port_nets("c2c", subckts["c2c"][0], {"vdd": "vddc", "vss": "0", "en": "en", "inp": "ip", "inn": "in",
                                               "outp": "ck", "outn": "ckb"}, set())
    div = port_nets("tspc_div16", subckts["tspc_div16"][0],
                    {"clk": "ck", "clkb": "ckb", "rstb": "rstb", "fb": "fb", "vdd": "vddd", "vss": "0",
                     **{f"j{i}": f"j{i}" for i in range(8)}}, set())
    step = 1 / (f1 * STEPS)
    ph = f"({f0:.6e}*time + {0.5 * kr:.6e}*pwr(max(time-{T_CHIRP:.4e},0),2))"
    vecs = "v(ip) v(ck) v(fb) " + " ".join(f"v(j{i})" for i in range(8))
    text = f"""* div: converter and divider, {amp:.4f} V a side, {f0 / 1e9:.4f} GHz, then a chirp to {f1 / 1e9:.4f} GHz at {CHIRP_NS} ns
.include "{header}"
.include "{netlist}"
Vdd vdd 0 {vdd}
Vmc vdd vddc 0
Vmd vdd vddd 0
Ven en 0 {vdd}
Vrstb rstb 0 PWL(0 0 {T_REL:.4e} 0 {T_REL + 20e-12:.4e} {vdd})
Bip ip 0 V = {CM} + {amp:.5f} * sin(2*pi*{ph})
Bin in 0 V = {CM} - {amp:.5f} * sin(2*pi*{ph})
Xc {' '.join(c2c)} c2c
Xd {' '.join(div)} tspc_div16
{chr(10).join(f"Cj{i} j{i} 0 5f" for i in range(8))}
Cfb fb 0 10f
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save {vecs} i(vmc) i(vmd)
tran {step:.4e} {CHIRP_NS * 1e-9:.4e} 0 {step:.4e}
meas tran ic avg i(vmc) from={T_REL + 0.5e-9:.4e} to={T_CHIRP:.4e}
meas tran id avg i(vmd) from={T_REL + 0.5e-9:.4e} to={T_CHIRP:.4e}
wrdata chirp.dat {vecs}
.endc
.end
"""
    return text, f0, kr


def read_wrdata(path, n, least=1000):
    t, cols = [], [[] for _ in range(n)]
    lines = path.read_text().split("\n")
    for line in lines[1:]:
        w = line.split()
        if not w:
            continue
        if len(w) != n + 1:
            raise BenchError(f"{path.name}: a line of {len(w)} columns, {n + 1} expected")
        t.append(float(w[0]))
        for i in range(n):
            cols[i].append(float(w[i + 1]))
    if len(t) < least:
        raise BenchError(f"{path.name}: {len(t)} samples")
    return t, cols


def at(t, v, when, lo=[0]):
    """v at time when (linear), searching on from the last index (calls come in time order)."""
    i = lo[0]
    while i + 1 < len(t) and t[i + 1] < when:
        i += 1
    lo[0] = i
    if i + 1 >= len(t):
        return v[-1]
    return v[i] + (v[i + 1] - v[i]) * (when - t[i]) / (t[i + 1] - t[i])


def check(t, cols, f0, kr, vdd):
    """The divider's checks over a chirp run (see the module's text). Returns f_ok, the failure's kind (0 none,
    1 an fb period not of 16 cycles, 2 an illegal j word, 3 a j state moving back or by more than 2, 4 fb
    stopped before the chirp's end, 5 the j state standing still for two crossings running) and the counts."""
    ck, fb, js = cols[1], cols[2], cols[3:]
    half = vdd / 2
    notes = []

    def phase(x):                       # input cycles since t = 0
        return f0 * x + 0.5 * kr * max(x - T_CHIRP, 0.0) ** 2

    def freq(x):
        return f0 + kr * max(x - T_CHIRP, 0.0)

    def time_of(k):                     # the time at which the phase is k: f0 x + kr/2 (x - Tc)^2 = k
        if k <= f0 * T_CHIRP:
            return k / f0
        return T_CHIRP + (-f0 + math.sqrt(f0 * f0 - 2 * kr * (f0 * T_CHIRP - k))) / kr

    t_end = t[-1]
    fbr = [x for x in crossings(t, fb, half) if x > T_REL]
    if len(fbr) < 3:
        raise BenchError(f"the divider gave {len(fbr)} fb rises after its release (chirp.log)")
    ck_r = crossings(t, ck, half)
    first_cycles = phase(fbr[0]) - phase(T_REL)
    clk_to_fb = (fbr[1] - max(x for x in ck_r if x < fbr[1])) * 1e12
    fail_t, kind = None, 0

    def fail(x, k, note):
        nonlocal fail_t, kind
        if fail_t is None or x < fail_t:
            starts = [a for a in fbr if a <= x]          # the fb period in which it went wrong
            fail_t, kind = (starts[-1] if starts else fbr[0]), k
            notes.append(note)

    # fb: every period 16 input cycles, and fb rising until the end (16 cycles and 3 of delay at most)
    periods = 0
    for a, b in zip(fbr, fbr[1:]):
        periods += 1
        if abs(phase(b) - phase(a) - 16) > 0.5:
            fail(a, 1, f"fb period from {a * 1e9:.3f} ns: {phase(b) - phase(a):.2f} input cycles")
            break
    if phase(t_end) - phase(fbr[-1]) > 19:
        fail(fbr[-1], 4, f"fb stopped after {fbr[-1] * 1e9:.3f} ns ({freq(fbr[-1]) / 1e9:.4f} GHz)")
    # j words at every rising input crossing after the first fb rise
    words, prev, still = 0, None, 0
    k = math.ceil(phase(fbr[0]))
    lo = [0]
    while True:
        x = time_of(k)
        if x > t_end - 0.1e-9 or (fail_t is not None and x > fail_t + 20 / freq(x)):
            break
        bits = [1 if at(t, j, x, lo=lo) > half else 0 for j in js]
        s = johnson_state(bits)
        words += 1
        bad = 0
        if s is None:
            bad = 2
        elif prev is not None:
            step = (s - prev) % 16
            still = still + 1 if step == 0 else 0
            if step not in (0, 1, 2):
                bad = 3
            elif still >= 2:
                bad = 5
        if bad:
            fail(x, bad, f"j word at {x * 1e9:.3f} ns ({freq(x) / 1e9:.4f} GHz): {''.join(map(str, bits))} "
                         f"(state {s}, previous {prev}{', standing still' if bad == 5 else ''})")
            break
        prev = s
        k += 1
    if fail_t is None:
        notes.append("no check failed over the whole chirp: f_ok is the chirp's top, a lower bound")
    return dict(f_ok=freq(fail_t) if fail_t is not None else freq(t_end), f_end=freq(t_end), kind=kind,
                periods=periods, words=words, first_cycles=first_cycles, clk_to_fb=clk_to_fb, notes=notes)


def main():
    header, netlist, folder, vdd = signoff_env("div.py")
    start = time.time()
    try:
        subckts = read_subckts(Path(netlist).read_text())
        for cell in ("bias", "vco", "coil_vco", "vco_buf", "ilfd", "coil_ilfd", "c2c", "tspc_div16"):
            if cell not in subckts:
                raise BenchError(f"cell {cell} is not in $SIGNOFF_NETLIST")

        def log(kind, band, code, r):
            print(f"{kind}: band {band:2d}, ILFD code {code:2d}: least {r['swing']:.4f} V a side "
                  f"(first half {r['first']:.4f}, second {r['second']:.4f}), f_vco {r['f_vco'] / 1e9:.4f} GHz, "
                  f"f_ilfd {r['f_ilfd'] / 1e9:.4f} GHz, {r['cycles']} cycles, at {time.time() - start:.0f} s")

        swings, codes, settle, probes = find_least_swing(folder, header, netlist, vdd, subckts, log)
        band = min(swings, key=lambda b: swings[b]["swing"])
        amp = swings[band]["swing"]
        if not 0.05 < amp < vdd:
            raise BenchError(f"the least ILFD swing {amp:.4f} V a side is no swing to drive the converter with")
        t_swing = time.time() - start
        f_top, f_settle = vco_top(folder, header, netlist, vdd, subckts)
        f_see = f_top / 2
        text, f0, kr = chirp_deck(folder, header, netlist, vdd, subckts, f_see, amp)
        data = folder / "chirp.dat"
        if data.exists():
            data.unlink()
        out = run_ngspice(text, "chirp", folder)
        if not data.exists():
            raise BenchError("chirp.dat was not written")
        meas = dict(re.findall(r"(?m)^(ic|id)\s*=\s*([-+0-9.eE]+)", out))
        if set(meas) != {"ic", "id"}:
            raise BenchError("the supply currents were not measured (chirp.log)")
        t, cols = read_wrdata(data, 11)
    except (BenchError, SimFailed, OSError) as err:
        print(f"div.py: {err}", file=sys.stderr)
        return 1
    try:
        res = check(t, cols, f0, kr, vdd)
    except BenchError as err:
        print(f"div.py: {err}", file=sys.stderr)
        return 1
    for line in res["notes"]:
        print(line)
    f_ok = res["f_ok"]
    margin = 100 * (f_ok / f_see - 1)
    print(f"ilfd_swing_min_v = {amp:.4f}")
    print(f"ilfd_swing_band = {band}")
    print(f"ilfd_swing_code = {codes[band]}")
    print(f"ilfd_swing_max_v = {max(r['swing'] for r in swings.values()):.4f}")
    print(f"ilfd_swing_drift_mv = {1e3 * max(abs(r['second'] - r['first']) for r in swings.values()):.2f}")
    print(f"settle_swing_v = {settle['swing']:.4f}")
    for k, probe in enumerate(probes, 1):
        print(f"probe{k}_swing_v = {probe['swing']:.4f}")
    print(f"ilfd_swing_handover_mv = {1e3 * (swings[SETTLE_BAND]['swing'] - settle['swing']):.2f}")
    print(f"swing_wall_s = {t_swing:.1f}")
    print(f"f_vco_top_ghz = {f_top / 1e9:.4f}")
    print(f"top_settle_ghz = {f_settle[0] / 1e9:.4f}")
    for k, f in enumerate(f_settle[1:], 1):
        print(f"top_probe{k}_ghz = {f / 1e9:.4f}")
    print(f"f_see_ghz = {f_see / 1e9:.4f}")
    print(f"chirp_top_ghz = {res['f_end'] / 1e9:.4f}")
    print(f"f_ok_ghz = {f_ok / 1e9:.4f}")
    print(f"first_fail = {res['kind']}")
    print(f"first_fb_cycles = {res['first_cycles']:.3f}")
    print(f"fb_periods_checked = {res['periods']}")
    print(f"words_checked = {res['words']}")
    print(f"clk_to_fb_ps = {res['clk_to_fb']:.1f}")
    print(f"div_power_mw = {float(meas['id']) * vdd * 1e3:.4f}")
    print(f"c2c_power_mw = {float(meas['ic']) * vdd * 1e3:.4f}")
    print(f"wall_s = {time.time() - start:.1f}")
    print(f"margin_pct = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
