#!/usr/bin/env python3
"""Bench lock: the whole transistor loop at one corner, 40 reference cycles from near lock.

1. Short VCO runs of its own (bias cell, VCO, coil, buffer and the ILFD as the buffer's load, vint and vprop
   from ideal sources) find the band code whose frequency at vmid is nearest 6.4 GHz, then a first guess of the
   vint that gives 6.4 GHz on it. Each band runs with its ILFD code from the joint table (model/table.csv, design
   review R20), the one table that the logic's reset values and the model read too.
2. The settled start (design review R31). A settle run: the VCO deck (the bias cell, VCO, buffer and ILFD) on that
   band at the guess, from the cells' operating point for SETTLE_NS = 150 ns; each slow node's voltage is its mean
   over whole ILFD periods of the last 4 ns. The slow nodes (HANDOVER_CELLS, HANDOVER_NETS: 29 on the drawn ILFD
   core's netlist): the internal nodes of the VCO, its buffer and the ILFD (the AC-coupled varactor and injection
   gates, their ladders, the bias and mirror nodes; not the banks' bottom plates and their bias, which follow each
   run's code, nor an extraction's floating wiring nets), the three mirror gates, and the two tanks' common modes:
   the VCO's centre tap (the coil holds tp and tn to it at DC; tp and tn themselves are never given) and the ILFD's
   op and on (ILFD_KICK either side of their mean, the ILFD's start as before). The tanks' common modes are what
   matters: the VCO's falls about 120 mV and the ILFD's rises about 170 mV from the operating point once they
   oscillate (tt), the coupling capacitors carry that step onto the varactor gates, and the gates' bias resistors and
   ladders take 20 to 30 ns to bring them back. From the settled start the tank gets a strong kick (KICK_SETTLED)
   that leaves it near its full swing in its first cycle, so its common mode holds. Left at their operating point:
   the bias cell and the pumps (nothing in them swings, so their DC is their settled state) and the converters
   (self-biased inverters behind 96 fF, settled within a nanosecond).
   The refinement's runs (the secant on vint, to 1 MHz) start from that state, each SETTLED_NS = 25 ns long and
   read over 32 cycles ending 1 ns before its end, past most of the start's own transient (at the settle run's vint
   they read +1.0 / -0.5 / +0.6 MHz from its 150 ns frequency at tt / ss_hot / ff_cold, about 2 to 5 mV of vint);
   the last of them, at the vint the loop is preset to, writes its own state, and the loop's probe and run start
   from it (.ic).
   Why a run of the VCO deck and not of the whole loop with the PFD and divider held: the deck is the refinement's
   own, 214 of the loop's 629 devices and about 0.9 s a simulated ns against about 3.7 for the loop, and
   what the loop adds (PFD, pumps, the divider's logic, the converters) holds no slow node. With the converters
   and the divider held in reset in it, the deck ran 2.6 s a simulated ns and read the same frequency (a
   development run at tt). Costs, in the runs named below against CI's run of d0b5107 at tt: the settle run 101 to
   129 s (new); the refinement's runs 50.5 to 25.5 ns each (33 to 37 s to 19 to 32 s); the loop's warm-up 50 to 15 ns,
   in the probe (153 s to 59 to 64 s) and in the run (about 930 s to 708 to 857 s).
   Measured at tt on band 7 at vint 0.7298 V (development runs on CI's netlist of d0b5107): from the operating point
   the chain reads 6.4085 GHz at 10 to 20 ns, 6.3998 at 40 to 50 ns (where the runs before the settled start read
   it) and 6.3974 from 110 ns on; from the settled start with the strong kick, 6.4014 at 1 to 2.4 ns, 6.3982 at 15
   ns and 6.3977 to 6.3974 from 20 ns on.
   What the settled start changed (development runs build/sim-sloop1-lock-tt, -ss_hot, -ff_cold, against the
   README's runs before it: CI's run of d0b5107 at tt, build/sim-lock5-ss_hot and -ff_cold):
     corner   vint preset       closing           cycle 40        first_lock      vint, 1 to 40    wall time
     tt       0.7375 (0.7298)   +119.4 (+120.2)   -48.5 (-41.1)   48.32 (40.63)   12.1 mV (13.9)   1422 s (1706)
     ss_hot   0.7195            +280.0 (+276.0)   -71.7 (-62.5)   70.96 (61.63)   21.1 mV          1267 s
     ff_cold  0.6199            +15.0 (+14.3)     -33.1 (-28.3)   33.20 (27.86)   3.7 mV           1338 s
   (ps but for vint; wall times on a machine loaded with other runs). vint no longer walks for the chain's settling:
   what is left is the closing error's integral (6.0 / 18.7 / 0.3 mV of pump charge from the late cycles) and the
   proportional path's answer to the loop's static phase (its mean vprop 12.0 / 17.3 / 8.7 mV below vcm at lock,
   which vint makes up). The tail at cycle 40 is that static phase: vint moves under 0.5 mV and the phase under
   6 ps over the last 10 cycles at every corner. Before, the chain's frequency was still falling during the run,
   which moved fb late and hid 5 to 9 ps of it (7 at tt); first_lock at tt rises to 48.32 ps against the row's 50.
3. The whole loop (blocks/mystrobe_top.sp) runs from that state: vint preset to the refinement's value (the chain's
   settled one), vprop at vcm, the PFD held in reset and the divider held in reset for WARMUP_CYCLES = 3 reference
   cycles (15 ns; 10 cycles from the operating point before the settled start) while the VCO takes its swing and the
   ILFD locks; both are released on one reference edge (design review R8), then 40 reference cycles at trap, 50 steps
   a VCO cycle. Three cycles hold the start's transient (the chain is within 1 MHz of its settled frequency by 15 ns,
   under 2 ps of phase over the next 10 ns) and the probe's 3 ns window of the ILFD's swing before the closing edge.
   The four enables (R18) are on from the start; the proportional pump's code is the table's, TRIM[200 MHz] + the
   band's ip_adj.
   The loop closes at its worst ILFD phase at release (design review R23): the one that gives the latest
   first fb edge. The divider's release synchroniser (tspc_div16's flop S, which samples rstb on the clock)
   counts a rising clock edge only when it comes more than o_miss after the release (S's aperture: rstb's
   rise must reach S's first stage about as the edge comes; within a few ps of zero, of either sign, where
   the toggle flop's own reset took 55 to 100 ps before S); an edge just inside that window is lost and the
   first counted edge comes almost a whole ILFD period later, so fb's first edge is the latest when a clock
   edge falls just inside the window. The bench finds it in three steps:
     a. o_miss at the corner: the converter and divider alone (c2c, tspc_div16), driven by a sine at the
        ILFD's swing and common mode as the probe (b) saw them, released at a bisected offset before a clock
        edge; o_miss is the largest offset at which the divider ignores that edge (to 2 ps), seen as its first
        fb edge coming one clock period later than after a release 200 ps before the edge (the same whatever
        the divider counts from that edge: fb follows the 16th counted edge since S and the retiming flop R,
        which takes the ring's move two clk periods later at every corner, so the edge lost is the only thing
        that moves fb by a whole period);
     b. a probe: the loop deck itself up to 0.7 ns after the closing edge, which gives the divider's clock
        edges there (the RF chain runs free while the PFD and the divider are held, so they do not depend on
        the reference's timing);
     c. the reference, and with it the release, shifted by phi (0 .. one ILFD period) so that a clock edge
        comes o_miss - 15 ps after the release (before it, as o_miss is under 15 ps): 15 ps inside the
        window, so the edge is lost in the run too (the probe and the run differ by the reference's
        breakpoints, well under a picosecond of phase); the first counted edge then follows about one ILFD
        period minus 15 ps after release.
   --shift-ps sets phi by hand instead (development runs only).
   With design review R23's third try at tspc_div16 (fb from the retiming flop's own output stage, its data the
   ring's node x3), the bench's close from its worst phase lands 15 ps inside the late end of the divider's
   window as the divider alone gives it (+98.9 / +126.6 / +82.4 ps at tt / ss_hot / ff_cold, a development
   study): close_err_ps +85.6 / +112.9 / +68.1, phase error at cycle 40 -28.8 / -34.7 / -28.1 ps, phase_err_ps
   28.34 / 34.23 / 28.60 (development runs build/sim-lock-r23c-tt, -ss_hot, -ff_cold). The loop bench on the same
   tree at ss_hot: phase_err_ps (lock_corners) 27.42 ps, 51.33 before; model_match 5.06 % (build/sim-loop-r23c-ss_hot).
4. It prints, over the last 8 reference cycles:
     phase_err_ps    mean magnitude of the reference-to-feedback rising-edge offset
     period_err_ppm  magnitude of (mean feedback period - 5 ns) / 5 ns
     power_mw        mean supply power of the loop (vdd times the mean supply current)
   and band, vint_v, ilfd_code, ip_code, devices, settled_nodes (the values handed over), vint_walk_mv (vint at
   cycle 40 less vint at cycle 1, lock_cycles.csv's), wall_s; and the closing: close_err_ps (the first fb edge
   against its reference edge, + = fb late), shift_ps (phi), miss_window_ps (o_miss), edge_after_release_ps
   (the lost clock edge's time after release, from the probe). It writes lock_cycles.csv (one row a reference
   cycle) in its run folder for the plot, and exits non-zero when any simulation fails.

Run by signoff (`signoff sim signoff/mystrobe.toml lock --corner tt`), which sets SIGNOFF_HEADER (models,
temperature, vdd and the corner's parameters), SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR and
SIGNOFF_VDD. For development, LOCK_BHV (or --bhv) names cells to replace by their behavioural stand-ins in
model/standins.sp, and LOCK_CYCLES (or --cycles) shortens the run; neither is set in sign-off.
"""

import argparse
import csv
import math
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import SimFailed, ic_card, inner_nodes, mean_over, measured, run_ngspice  # noqa: E402  (the command
# benches' shared runner and the settled start's parts)
from stress import read_subckts  # noqa: E402  (the stress bench's netlist reader)

ROOT = Path(__file__).resolve().parent.parent
FREF = 200e6
TREF = 1 / FREF
N = 32
FTARGET = N * FREF
STEP = 1 / (FTARGET * 50)          # 50 steps a VCO cycle
CELLS = ["bias", "pfd", "cp_int", "cp_prop", "vco", "coil_vco", "vco_buf", "ilfd", "coil_ilfd", "c2c", "outdrv",
         "tspc_div16"]
TABLE = ROOT / "model/table.csv"    # the joint table (design review R20), written by model/make_table.py
REF_CODE = 2                       # the reference's code in the table's TRIM rows: 200 MHz
WARMUP_CYCLES = 3                  # reference cycles from the settled start to loop close (10 from the cells'
                                   # operating point before it): the start's transient and the probe's 3 ns of swing
# The RF chain started from its operating point settles slowly: the tanks' common modes move once they oscillate
# and the AC-coupled varactor and injection gates follow them back over tens of ns. So every run that the loop's
# figures rest on starts settled (design review R31): one settle run of the chain from its operating point,
# SETTLE_NS long, hands its slow nodes' voltages to the refinement's runs, and the refinement's last run (at the vint
# the loop is preset to) hands its own to the loop (.ic). The band search's short runs read the early frequency,
# which only ranks the bands.
SHORT_NS = 9                       # band search: 32 cycles from the 20th rising crossing
SETTLE_NS = 150                    # the settle run, from the operating point (tt band 7: no change from 110 ns on)
SETTLE_AVG_NS = 4                  # a settled run's node voltages: means over whole ILFD periods of its last 4 ns
SETTLED_NS = 25                    # vint refinement from the settled start: 32 cycles ending 1 ns before 25 ns, past
                                   # most of the start's own transient: +1.0 / -0.5 / +0.6 MHz from the settle run's
                                   # 150 ns frequency at its own vint at tt / ss_hot / ff_cold (build/sim-sloop1-lock-*)
KICK_SEARCH = "PULSE(0 1m 5p 5p 5p 30p 1)"    # the band search's start: the tank grows from 1 mA for 30 ps
KICK_SETTLED = "PULSE(0 16m 5p 5p 5p 30p 1)"  # a settled start's: 16 mA for 30 ps leaves the tank near its full swing
                                   # (0.42 V a side against 0.40 V settled at tt) in its first cycle, so its common
                                   # mode, and with it the varactor gates, keep their settled values
# The hand-over: every internal node of the VCO, its buffer and the ILFD (the AC-coupled gates, bias and mirror
# nodes; not the banks' bottom plates and their bias, which follow each run's band or code, nor an extraction's
# floating wiring nets), and the nets between cells that are slow (the three mirror gates, the VCO's centre tap and
# the ILFD's tank), each with the cell that makes it slow. The bias cell, the pumps and the converters are left at
# their operating point: nothing in the first two swings, and the converters' self-biased inputs settle within a
# nanosecond. Named as the top names them (xtop.<name> in the loop).
HANDOVER_CELLS = {"xvco": "vco", "xbuf": "vco_buf", "xilfd": "ilfd"}
HANDOVER_NETS = {"ct": "vco", "ib_vco": "vco", "ib_buf": "vco_buf", "ib_ilfd": "ilfd", "op": "ilfd", "on": "ilfd"}
# The tanks' common modes matter most: the VCO's falls about 120 mV and the ILFD's rises about 170 mV from the
# operating point once they oscillate (tt), and the coupling capacitors carry that step onto the varactor gates,
# which then take 20 to 30 ns to return (the varactors' bias resistors and ladders). The VCO's is handed over on its
# centre tap (the coil holds tp and tn to it at DC; an .ic on tp and tn would fight the coil), the ILFD's on op and
# on, ILFD_KICK either side of their mean.
ILFD_KICK = 0.02                   # V either side: the ILFD tank's start, as before the settled start
LAST = 8                           # cycles measured at the end



class BadTable(Exception):
    pass


def read_table(path=TABLE):
    """The joint table: {band: (vco_code, ilfd_code, ip_adj)} and {ref_code: trim}, as the logic's reset values
    hold them. The lock bench applies the band's ILFD code and ip code = clamp(TRIM[200 MHz] + ip_adj, 0, 15)."""
    if not Path(path).exists():
        raise BadTable(f"no joint table at {path} (model/make_table.py writes it)")
    bands, trims = {}, {}
    for line in Path(path).read_text().splitlines()[1:]:
        if not line.strip() or line.startswith("#"):
            continue
        cells = line.split(",")
        try:
            if cells[0].startswith("trim"):
                trims[int(cells[0][4:])] = int(cells[9])
            else:
                bands[int(cells[0])] = (int(cells[1]), int(cells[2]), int(cells[4]))
        except (ValueError, IndexError) as error:
            raise BadTable(f"{path}: unreadable row {line!r} ({error})") from None
    if sorted(bands) != list(range(16)) or sorted(trims) != list(range(5)):
        raise BadTable(f"{path}: needs bands 0..15 and trim rows 0..4, has bands {sorted(bands)} and trims {sorted(trims)}")
    for band, (vco_code, ilfd_code, ip_adj) in bands.items():
        if vco_code != band or not 0 <= ilfd_code <= 15 or not -8 <= ip_adj <= 7:
            raise BadTable(f"{path}: band {band} has vco_code {vco_code}, ilfd_code {ilfd_code}, ip_adj {ip_adj}")
    if not all(0 <= trim <= 15 for trim in trims.values()):
        raise BadTable(f"{path}: a trim code lies outside 0..15: {trims}")
    return bands, trims


def ilfd_code(table, band):
    return table[0][band][1]


def ip_code(table, band):
    return min(max(table[1][REF_CODE] + table[0][band][2], 0), 15)


def bits(code, width=4):
    return [(code >> i) & 1 for i in range(width)]


def top_text(bhv):
    """blocks/mystrobe_top.sp, with the named cells replaced by their stand-ins."""
    text = (ROOT / "blocks/mystrobe_top.sp").read_text()
    for cell in bhv:
        text = re.sub(rf"(?m)^(x\S+\s.*\s){cell}\s*$", rf"\1bhv_{cell}", text)
    return text


def head(args, folder, bhv):
    lines = [f'.include "{args.header}"', f'.include "{args.netlist}"']
    if bhv:
        lines.append(f'.include "{ROOT / "model/standins.sp"}"')
    (folder / "top.sp").write_text(top_text(bhv))
    lines.append(f'.include "{folder / "top.sp"}"')
    return "\n".join(lines)


def vco_deck(args, folder, bhv, band, vint, table, settled=False, settled_ns=SETTLED_NS, ic=None, nodes=(), name=""):
    """The bias cell and the RF chain (the ILFD as the buffer's load): frequency of the tank over 32 cycles after
    start-up. A settled run (the settle run, the refinement's runs) starts from IC ({node: volts}, the deck's names:
    the top's) and writes the differential ILFD output and NODES over its last SETTLE_AVG_NS to NAME_nodes.dat."""
    inst = lambda cell: ("bhv_" + cell) if cell in bhv else cell
    b = bits(band)
    c = bits(ilfd_code(table, band))
    vdd = args.vdd
    code = lambda v: f"{vdd if v else 0}"
    return f"""* lock bench: VCO {'settled run' if settled else 'band search'}, band {band}, vint {vint:.4f}
{head(args, folder, bhv)}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vint vint 0 {vint:.5f}
* vprop on vcm, where the proportional path rests in lock (design review R14)
Vprop vprop vcm 0
Vb0 b0 0 {code(b[0])}
Vb1 b1 0 {code(b[1])}
Vb2 b2 0 {code(b[2])}
Vb3 b3 0 {code(b[3])}
Vc0 c0 0 {code(c[0])}
Vc1 c1 0 {code(c[1])}
Vc2 c2 0 {code(c[2])}
Vc3 c3 0 {code(c[3])}
* the bias cell itself feeds the RF chain, as in the loop: the VCO's frequency moves with its tail current
xbias en vdd 0 ib_vco ib_buf ib_ilfd ib_cpi ib_cpp vmid vcm vlo vhi vcas {inst('bias')}
Rcpi ib_cpi 0 10k
Rcpp ib_cpp 0 10k
xvco tp tn ct vint vprop b0 b1 b2 b3 ib_vco en vdd 0 {inst('vco')}
xlvco tp tn ct {inst('coil_vco')}
xbuf tp tn injp injn ib_buf en vdd 0 {inst('vco_buf')}
xilfd op on injp injn ljp ljn l2p l2n c0 c1 c2 c3 vint ib_ilfd en vdd 0 {inst('ilfd')}
xlilfd op on l2p l2n ljp ljn {inst('coil_ilfd')}
* a kick across the tank: a small one (band search), which the core grows from the tank's operating point; a
* strong one from a settled start, which leaves the tank near its full swing about its settled centre tap
Ikick tp tn {KICK_SETTLED if ic else KICK_SEARCH}
{ic_card(start_ic(vdd, ic))}.options method=trap
{measure(settled, settled_ns, folder / f"{name}_nodes.dat", nodes)}
.end
"""


def measure(settled, settled_ns=SETTLED_NS, nodes_file=None, nodes=()):
    """The VCO deck's run length and its two crossings, 32 cycles apart (the settled ones ending near settled_ns,
    which also write the ILFD's differential output and NODES over the last SETTLE_AVG_NS to NODES_FILE)."""
    if not settled:
        return (f".tran {STEP:.4e} {SHORT_NS}n 0 {STEP:.4e}\n"
                ".meas tran ta when v(tp)=v(tn) rise=20\n.meas tran tb when v(tp)=v(tn) rise=52")
    start = settled_ns - 6.0
    end = settled_ns + 0.5
    return (f".tran {STEP:.4e} {end:.3f}n {start - 0.2:.3f}n {STEP:.4e}\n"
            f".meas tran ta when v(tp)=v(tn) rise=1 td={start:.3f}n\n"
            f".meas tran tb when v(tp)=v(tn) rise=33 td={start:.3f}n\n"
            ".control\nrun\n"
            f"wrdata {nodes_file} v(op)-v(on) {' '.join(f'v({n})' for n in nodes)}\n"
            "* quit: with a .meas line in the deck, ngspice -b runs the whole transient again after the control block\n"
            "quit\n.endc")


def start_ic(vdd, state, prefix=""):
    """The .ic values a run starts from: STATE ({node: volts}, the settled runs' names; None: the cells' operating
    point) with the ILFD's tank ILFD_KICK either side of its settled mean (of vdd/2 without a state), each node
    named PREFIX + node."""
    state = dict(state or {})
    cm = (state.pop("op", vdd / 2) + state.pop("on", vdd / 2)) / 2
    state.update(op=cm + ILFD_KICK, on=cm - ILFD_KICK)
    return {prefix + n: v for n, v in state.items()}


def handover_nodes(args, bhv):
    """The settled start's nodes (HANDOVER_CELLS' internal nodes and HANDOVER_NETS, as the settled runs name them),
    of the cells that are transistors in this run (a stand-in's nodes are its own)."""
    cells = {inst: cell for inst, cell in HANDOVER_CELLS.items() if cell not in bhv}
    nets = [net for net, cell in HANDOVER_NETS.items() if cell not in bhv]
    return nets + inner_nodes(read_subckts(Path(args.netlist).read_text().lower()), cells)


def read_state(path, nodes, settled_ns):
    """{node: mean voltage over whole ILFD periods of the last SETTLE_AVG_NS} from a settled run's NAME_nodes.dat."""
    if not path.exists():
        raise SimFailed(f"{path.name} was not written")
    t, cols = read_cols(path, len(nodes) + 1)
    edges = [x for x in crossings(t, cols[0], 0.0) if x >= (settled_ns - SETTLE_AVG_NS) * 1e-9]
    if len(edges) < 5:
        raise SimFailed(f"{path.name}: the ILFD does not oscillate over the run's last {SETTLE_AVG_NS} ns")
    state = {n: mean_over(t, cols[j + 1], edges[0], edges[-1]) for j, n in enumerate(nodes)}
    if not all(math.isfinite(v) for v in state.values()):
        raise SimFailed(f"{path.name}: a node has no finite mean")
    return state


def vco_frequency(args, folder, bhv, band, vint, table, settled=False, settled_ns=SETTLED_NS, ic=None, nodes=()):
    """The VCO deck's frequency; a settled run's node means too (as (f, state))."""
    name = f"vco_b{band}_v{vint:.4f}" + (f"_settled{settled_ns:.0f}" if settled else "")
    text = run_ngspice(vco_deck(args, folder, bhv, band, vint, table, settled, settled_ns, ic, nodes, name), name,
                       folder)
    ta, tb = measured(text, "ta"), measured(text, "tb")
    if ta is None or tb is None or tb <= ta:
        raise SimFailed(f"the VCO did not oscillate at band {band}, vint {vint:.3f} V; see {folder}")
    if not settled:
        return 32 / (tb - ta)
    return 32 / (tb - ta), read_state(folder / f"{name}_nodes.dat", nodes, settled_ns)


def settle_run(args, folder, bhv, band, vint, table, log):
    """The settle run: the RF chain (vco_deck, settled) on BAND at VINT from its operating point for SETTLE_NS.
    Returns its node means (the settled start of the refinement's runs). At tt on band 7 (a development run of 300 ns,
    frequency read every 10 ns) the chain's frequency stops moving from about 110 ns on."""
    nodes = handover_nodes(args, bhv)
    f, state = vco_frequency(args, folder, bhv, band, vint, table, True, SETTLE_NS, None, nodes)
    log(f"  settle run: band {band}  vint {vint:.4f} V  f = {f / 1e9:.5f} GHz at {SETTLE_NS} ns; {len(nodes)} nodes "
        f"handed over")
    return state


def find_band_and_vint(args, folder, bhv, log, table):
    """The band search, the settle run and the refinement: (band, vint, settled frequency there, settled state)."""
    vmid = args.vdd / 2
    f_at = frequency_reader(args, folder, bhv, log, table)
    # Binary search at vmid: a higher code switches more capacitance in, so the frequency falls with code.
    low, high = 0, 15
    while high - low > 1:
        mid = (low + high) // 2
        if f_at(mid) > FTARGET:
            low = mid
        else:
            high = mid
    # Both bands that bracket the target are measured; the nearer is kept (design review R6).
    band = min((low, high), key=lambda b: abs(f_at(b) - FTARGET))
    # vint on that band by the secant method: two short runs at vmid -+ 0.15 V give the slope and a first guess
    f0, f1 = f_at(band, vmid - 0.15), f_at(band, vmid + 0.15)
    guess = vmid if f1 == f0 else vmid + 0.15 + (FTARGET - f1) * 0.3 / (f1 - f0)
    return (band, *settle_and_refine(args, folder, bhv, log, table, band, guess))


def settle_and_refine(args, folder, bhv, log, table, band, guess, settled_ns=SETTLED_NS, refine=True):
    """The settle run at GUESS (clamped as refine_vint clamps it), then the refinement's settled runs from its state,
    each SETTLED_NS long (with refine=False, one settled run at GUESS): (vint, settled frequency there, the state
    that run hands over)."""
    v0 = min(max(guess, 0.25), args.vdd - 0.25) if refine else guess
    state = settle_run(args, folder, bhv, band, v0, table, log)
    f_at = frequency_reader(args, folder, bhv, log, table, settled_ns, state)
    vint, fv = refine_vint(args, f_at, band, guess) if refine else (guess, f_at(band, guess, True))
    return vint, fv, f_at.states[(band, round(vint, 5))]


def frequency_reader(args, folder, bhv, log, table, settled_ns=SETTLED_NS, ic=None):
    """f_at(band, vint=vmid, settled=False): the VCO deck's frequency, each point run once; the settled runs start
    from IC (the settle run's state) and leave their own state in f_at.states[(band, round(vint, 5))]."""
    seen, states = {}, {}
    nodes = handover_nodes(args, bhv) if ic is not None else ()

    def f_at(band, vint=args.vdd / 2, settled=False):
        key = (band, round(vint, 5), settled)
        if key not in seen:
            if settled:
                seen[key], states[key[:2]] = vco_frequency(args, folder, bhv, band, vint, table, True, settled_ns,
                                                           ic, nodes)
            else:
                seen[key] = vco_frequency(args, folder, bhv, band, vint, table)
            log(f"  band {band:2d}  vint {vint:.4f} V  f = {seen[key] / 1e9:.5f} GHz"
                + (f" (settled, at {settled_ns:.0f} ns from the settled start)" if settled else ""))
        return seen[key]

    f_at.states = states
    return f_at


def refine_vint(args, f_at, band, guess):
    """vint for FTARGET on `band` by the secant method on settled runs (as long as the loop's warm-up), from
    `guess` and 50 mV beside it, unless `guess` already gives it within 1 MHz: (vint, settled frequency there)."""
    vmid = args.vdd / 2
    v0 = min(max(guess, 0.25), args.vdd - 0.25)
    f0 = f_at(band, v0, True)
    if abs(f0 - FTARGET) < 1e6:
        return v0, f0
    v1 = v0 + (0.05 if v0 < vmid else -0.05)
    f1 = f_at(band, v1, True)
    vint = v0
    for _ in range(3):
        if f1 == f0:
            break
        vint = v1 + (FTARGET - f1) * (v1 - v0) / (f1 - f0)
        vint = min(max(vint, 0.2), args.vdd - 0.2)
        fv = f_at(band, vint, True)
        if abs(fv - FTARGET) < 1e6:
            break
        v0, f0, v1, f1 = v1, f1, vint, fv
    return vint, f_at(band, vint, True)


def loop_body(args, band, vint, table):
    """The whole loop's instance (blocks/mystrobe_top.sp) with the levels that the logic would hold: the four
    enables of design review R18 on, no hold, the band's VCO and ILFD codes and ip code from the joint table, the
    PHY's load, the tank's start-up kick and the preset vint and vprop. A deck adds vdd, ref, rst and rstb."""
    vdd = args.vdd
    b, c, t = bits(band), bits(ilfd_code(table, band)), bits(ip_code(table, band))
    code = lambda v: f"{vdd if v else 0}"
    levels = "\n".join([f"Vb{k} b{k} 0 {code(b[k])}" for k in range(4)] + [f"Vc{k} c{k} 0 {code(c[k])}" for k in range(4)]
                       + [f"Vt{k} t{k} 0 {code(t[k])}" for k in range(4)])
    return f"""* the four enables of design review R18, all on: the bench starts the loop from near lock
Venb en_bias 0 {{vdd}}
Venr en_rf 0 {{vdd}}
Vend en_div 0 {{vdd}}
Venc en_cp 0 {{vdd}}
Vhold hold 0 0
Vts1 tsel1 0 0
Vts0 tsel0 0 0
{levels}
xtop ref rst rstb en_bias en_rf en_div en_cp hold tsel1 tsel0 b0 b1 b2 b3 c0 c1 c2 c3 t0 t1 t2 t3
+ outp outn fb j0 j1 j2 j3 j4 j5 j6 j7 vint vprop vdd 0 mystrobe_top
* the PHY's load on the output converter
Cloadp outp 0 100f
Cloadn outn 0 100f
* the VCO tank starts from its settled centre tap with a strong kick across it (from its operating point, a small one)
Ikick xtop.tp xtop.tn {KICK_SETTLED if getattr(args, "settled", None) else KICK_SEARCH}
* the settled start (design review R31): vint and vprop preset, the RF chain's slow nodes as the settled runs left them
{ic_card({"vint": vint, "vprop": vdd / 2, **start_ic(vdd, getattr(args, "settled", None), "xtop.")})}"""


RELEASE_AFTER = 30e-12               # the PFD's and the divider's release after the closing reference edge
RISE = 20e-12                        # the reference's and the releases' edges
TCLK = 2 / FTARGET                   # the divider's clock period in lock (the ILFD's), 312.5 ps
PROBE_AFTER = 0.7e-9                 # the probe runs this far past the closing edge
INSIDE = 15e-12                      # the lost edge's place inside the release synchroniser's window


def loop_deck(args, folder, bhv, band, vint, cycles, table, shift=0.0, probe=False):
    """The whole loop with the reference and both releases shifted by `shift`; a probe deck stops
    PROBE_AFTER past the closing edge and keeps the divider's clock and the ILFD's outputs."""
    rise = RISE
    # Reference: 50 % crossings at shift + k * TREF (k = 0, 1, ...): the pulse starts rise/2 early.
    t_close = WARMUP_CYCLES * TREF + shift
    t_release = t_close + RELEASE_AFTER   # just after the closing edge: the PFD's first edge is the next one
    t_end = t_close + PROBE_AFTER if probe else t_close + (cycles + 0.3) * TREF
    if probe:
        tail = f""".options method=trap
.save v(xtop.ck) v(xtop.ckb) v(xtop.op) v(xtop.on)
.control
tran {STEP:.4e} {t_end:.6e} 0 {STEP:.4e}
wrdata {folder / 'probe.dat'} v(xtop.ck)-v(xtop.ckb) v(xtop.op) v(xtop.on)
quit
.endc
.end
"""
    else:
        tail = f""".options method=trap
.save v(ref) v(fb) v(vint) v(vprop) i(vdd)
.tran {STEP:.4e} {t_end:.6e} 0 {STEP:.4e}
.meas tran ivdd avg i(vdd) from={t_close + (cycles - LAST) * TREF:.6e} to={t_close + cycles * TREF:.6e}
.control
run
wrdata {folder / 'loop.dat'} v(fb) v(vint) v(vprop)
* quit: with a .meas line in the deck, ngspice -b runs the whole transient again after the control block
quit
.endc
.end
"""
    return f"""* lock bench: whole loop, band {band}, vint {vint:.4f} V, {cycles} reference cycles, shift {shift * 1e12:.2f} ps{' (probe)' if probe else ''}
{head(args, folder, bhv)}
Vdd vdd 0 {{vdd}}
Vref ref 0 PULSE(0 {{vdd}} {TREF + shift - rise / 2:.6e} {rise:.3e} {rise:.3e} {TREF / 2 - rise:.6e} {TREF:.6e})
* PFD held in reset and divider held in reset until just after the closing reference edge
Vrst rst 0 PWL(0 {{vdd}} {t_release:.6e} {{vdd}} {t_release + rise:.6e} 0)
Vrstb rstb 0 PWL(0 0 {t_release:.6e} 0 {t_release + rise:.6e} {{vdd}})
{loop_body(args, band, vint, table)}{tail}"""


def read_cols(path, n):
    """wrdata's columns: a time column before each of n vectors; returns t and the n vectors."""
    t, cols = [], [[] for _ in range(n)]
    for line in path.read_text().split("\n"):
        words = line.split()
        if len(words) >= 2 * n:
            t.append(float(words[0]))
            for i in range(n):
                cols[i].append(float(words[2 * i + 1]))
    return t, cols


def divider_deck(args, folder, bhv, amp, cm, t_rel):
    """The divider's converter and the divider alone (the top's xc2cd and xdiv, or their stand-ins), a sine at the
    ILFD's swing, run to its first fb edge."""
    inst = lambda cell: ("bhv_" + cell) if cell in bhv else cell
    extra = f'.include "{ROOT / "model/standins.sp"}"\n' if bhv else ""
    return f"""* lock bench: the divider's recovery window, release at {t_rel * 1e12:.2f} ps
.include "{args.header}"
.include "{args.netlist}"
{extra}Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vop op 0 SIN({cm:.4f} {amp:.4f} {FTARGET / 2:.6e} 0 0 0)
Von on 0 SIN({cm:.4f} {amp:.4f} {FTARGET / 2:.6e} 0 0 180)
Vrstb rstb 0 PWL(0 0 {t_rel:.6e} 0 {t_rel + RISE:.6e} {{vdd}})
xc2cd op on ck ckb en vdd 0 {inst('c2c')}
xdiv ck ckb rstb j0 j1 j2 j3 j4 j5 j6 j7 fb vdd 0 {inst('tspc_div16')}
Cfb fb 0 10f
.options method=trap
.save v(ck) v(ckb) v(fb)
.control
tran 1e-12 {t_rel + 16 * TCLK + 1.0e-9:.6e} 0 1e-12
wrdata {folder / 'window.dat'} v(ck)-v(ckb) v(fb)
quit
.endc
.end
"""


def miss_window(args, folder, bhv, amp, cm, log):
    """o_miss: the largest time from the release to a rising clock edge (ck - ckb through 0) at which the
    divider still ignores that edge, by bisection to 2 ps. The clock edges do not depend on the release, so the
    first fb edge moves by a whole clock period when the edge is lost: a release 200 ps before the edge (counted)
    is the yardstick, and a run whose first fb edge comes more than half a period after the yardstick's lost it.
    o_miss may be negative: tspc_div16's release synchroniser takes rstb's rise through its first stage's NMOS
    also while the clock is high, so an edge a few ps before the release's ramp starts can still count (the
    divider alone gave -1.9 / -1.2 / 0.0 ps at tt / ss_hot / ff_cold with design review R23's third try, -0.6 / -0.6 /
    +1.3 with the second); the bisection starts 100 ps before."""
    t0 = 2e-9

    def run(t_rel, name):
        run_ngspice(divider_deck(args, folder, bhv, amp, cm, t_rel), name, folder)
        t, (ck, fb) = read_cols(folder / "window.dat", 2)
        fbs = [x for x in crossings(t, fb, args.vdd / 2) if x > t_rel]
        if not fbs:
            raise SimFailed(f"the divider gave no fb edge after a release at {t_rel * 1e12:.1f} ps ({name}); see {folder}")
        return crossings(t, ck, 0.0), fbs[0]

    edges, _ = run(t0, "window_0")                 # the clock edges
    edge = next((e for e in edges if e > t0 + 0.4e-9), None)
    if edge is None:
        raise SimFailed(f"the divider's converter gave no clock edges; see {folder}")
    _, fb_counted = run(edge - 200e-12, "window_1")

    def lost(offset, k):
        _, fb_first = run(edge - offset, f"window_{k}")
        return fb_first > fb_counted + TCLK / 2

    lo, hi = -100e-12, 200e-12
    if not lost(lo, 2):
        raise SimFailed(f"the divider does not lose a clock edge that comes 100 ps before its release; see {folder}")
    k = 3
    while hi - lo > 2e-12:
        mid = (lo + hi) / 2
        if lost(mid, k):
            lo = mid
        else:
            hi = mid
        k += 1
    log(f"  the divider loses a clock edge up to {lo * 1e12:.1f} ps after release (counts it at {hi * 1e12:.1f} ps)")
    return lo


def worst_shift(args, folder, bhv, band, vint, cycles, table, log):
    """phi: the shift of the reference (and of the release) that puts a divider clock edge INSIDE ps inside the
    release synchroniser's window; returns (phi, o_miss, the edge's time after release)."""
    run_ngspice(loop_deck(args, folder, bhv, band, vint, cycles, table, probe=True), "probe", folder)
    t, (ck, op, on) = read_cols(folder / "probe.dat", 3)
    t_close = WARMUP_CYCLES * TREF
    late = [i for i, x in enumerate(t) if x > t_close - 3e-9]
    if len(late) < 10:
        raise SimFailed(f"the probe ended early; see {folder}")
    diff = [op[i] - on[i] for i in late]
    amp = (max(diff) - min(diff)) / 4                 # a side's peak: a quarter of the differential peak-peak
    cm = sum((op[i] + on[i]) / 2 for i in late) / len(late)
    log(f"  probe: the ILFD's swing {amp:.3f} V a side, common mode {cm:.3f} V over the 3 ns before the closing edge")
    o_miss = miss_window(args, folder, bhv, amp, cm, log)
    shift = choose_shift(crossings(t, ck, 0.0), t_close, o_miss)
    if shift is None:
        raise SimFailed(f"the probe shows no divider clock edge after the closing edge; see {folder}")
    return shift, o_miss, o_miss - INSIDE


def choose_shift(edges, t_close, o_miss):
    """The reference's shift (0 .. one clock period) that makes the release (RELEASE_AFTER after the shifted
    closing edge) come o_miss - INSIDE before a clock edge: the first edge at or after the unshifted target."""
    target = t_close + RELEASE_AFTER + o_miss - INSIDE
    edge = next((e for e in edges if e >= target), None)
    return None if edge is None else edge - target


def crossings(times, values, level):
    """Times where values rise through level, by linear interpolation."""
    found = []
    for i in range(1, len(times)):
        if values[i - 1] < level <= values[i]:
            found.append(times[i - 1] + (level - values[i - 1]) * (times[i] - times[i - 1]) / (values[i] - values[i - 1]))
    return found


def read_wrdata(path):
    """wrdata writes a time column before each vector: t fb t vint t vprop."""
    times, fb, vint, vprop = [], [], [], []
    for line in path.read_text().split("\n"):
        words = line.split()
        if len(words) >= 6:
            times.append(float(words[0]))
            fb.append(float(words[1]))
            vint.append(float(words[3]))
            vprop.append(float(words[5]))
    return times, fb, vint, vprop


def value_at(times, values, when):
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= when:
            lo = mid
        else:
            hi = mid
    return values[lo]


def count_devices(netlist_path, top):
    """Device instances of the kit (transistors, varactors, MIM capacitors, resistors) in the flattened loop."""
    text = Path(netlist_path).read_text() + "\n" + top
    subckts, current = {}, None
    text = re.sub(r"\n\+", " ", "\n".join(re.sub(r"\s\$.*|;.*", "", line) for line in text.split("\n")))
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            subckts[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xXmM":
            plain = [w for w in words[1:] if "=" not in w]
            subckts[current].append(plain[-1].lower() if plain else "")

    def count(name):
        total = 0
        for model in subckts.get(name, []):
            if model.startswith(("sg13_", "cap_", "rppd", "rsil", "rhigh")):
                total += 1
            elif model in subckts:
                total += count(model)
        return total

    return count("mystrobe_top")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--bhv", default=os.environ.get("LOCK_BHV", ""), help="cells to replace by stand-ins, with commas")
    parser.add_argument("--cycles", type=int, default=int(os.environ.get("LOCK_CYCLES", "40")))
    parser.add_argument("--table", default=str(TABLE), help="the joint table (default model/table.csv)")
    parser.add_argument("--band", type=int, help="skip the search: this band")
    parser.add_argument("--vint", type=float, help="skip the search: this vint")
    parser.add_argument("--shift-ps", type=float, help="development: shift the reference by this (ps) instead of "
                        "closing at the worst ILFD phase")
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir) or math.isnan(args.vdd):
        sys.exit("lock.py: needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD (or --header, --netlist, --dir, --vdd)")
    bhv = [cell.strip() for cell in args.bhv.split(",") if cell.strip()]
    if unknown := [cell for cell in bhv if cell not in CELLS]:
        sys.exit(f"lock.py: no stand-in for {', '.join(unknown)}; the cells are {', '.join(CELLS)}")
    if args.cycles < LAST + 1:
        sys.exit(f"lock.py: --cycles must be more than {LAST}")
    try:
        table = read_table(args.table)
    except BadTable as error:
        sys.exit(f"lock.py: {error}")
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    def log(text):
        print(text, flush=True)

    try:
        log(f"stand-ins: {', '.join(bhv) or 'none (whole transistor loop)'}")
        if args.band is not None and args.vint is not None:
            band = args.band
            vint, fvco, state = settle_and_refine(args, folder, bhv, log, table, band, args.vint, refine=False)
        else:
            band, vint, fvco, state = find_band_and_vint(args, folder, bhv, log, table)
        log(f"chosen: band {band}, vint {vint:.4f} V, VCO alone at {fvco / 1e9:.5f} GHz; the loop starts from the "
            f"state of that run ({len(state)} nodes)")
        args.settled = state           # loop_body's settled start (the probe's and the run's)
        if args.shift_ps is not None:
            shift, o_miss, edge_after = args.shift_ps * 1e-12, float("nan"), float("nan")
        else:
            shift, o_miss, edge_after = worst_shift(args, folder, bhv, band, vint, args.cycles, table, log)
        log(f"closing: reference shifted by {shift * 1e12:.1f} ps")
        text = run_ngspice(loop_deck(args, folder, bhv, band, vint, args.cycles, table, shift), "loop", folder)
    except SimFailed as error:
        print(f"Error: {error}")
        return 1

    times, fb, vints, vprops = read_wrdata(folder / "loop.dat")
    t_close = WARMUP_CYCLES * TREF + shift
    edges = [t for t in crossings(times, fb, args.vdd / 2) if t > t_close + 0.5 * TREF]
    refs = [t_close + k * TREF for k in range(1, args.cycles + 1)]
    rows = []
    for k, t_ref in enumerate(refs, start=1):
        near = min(edges, key=lambda t: abs(t - t_ref)) if edges else None
        if near is None or abs(near - t_ref) > TREF / 2:
            near = None
        rows.append((k, t_ref, near, None if near is None else near - t_ref, value_at(times, vints, t_ref),
                     value_at(times, vprops, t_ref)))
    with open(folder / "lock_cycles.csv", "w", newline="") as stream:
        sheet = csv.writer(stream)
        sheet.writerow(["cycle", "t_ref_ns", "t_fb_ns", "phase_err_ps", "vint_v", "vprop_v"])
        for k, t_ref, near, err, vi, vp in rows:
            sheet.writerow([k, f"{t_ref * 1e9:.4f}", "" if near is None else f"{near * 1e9:.4f}",
                            "" if err is None else f"{err * 1e12:.3f}", f"{vi:.5f}", f"{vp:.5f}"])
    last = rows[-LAST:]
    ivdd = measured(text, "ivdd")
    if any(row[3] is None for row in last) or ivdd is None:
        print("Error: the feedback had no rising edge near every one of the last reference edges, "
              "or the supply current was not measured: the loop did not lock")
        for k, t_ref, near, err, vi, vp in rows:
            log(f"  cycle {k:2d}: fb {'none' if near is None else f'{err * 1e12:8.1f} ps'}  vint {vi:.4f}")
        return 1
    phase_err = sum(abs(row[3]) for row in last) / LAST
    fb_last = [row[2] for row in last]
    period = (fb_last[-1] - fb_last[0]) / (LAST - 1)
    for k, t_ref, near, err, vi, vp in rows:
        log(f"  cycle {k:2d}: phase error {err * 1e12:8.1f} ps  vint {vi:.4f} V  vprop {vp:.4f} V" if err is not None
            else f"  cycle {k:2d}: no fb edge  vint {vi:.4f} V")
    print(f"band = {band}")
    print(f"vint_v = {vint:.5f}")
    print(f"ilfd_code = {ilfd_code(table, band)}")
    print(f"ip_code = {ip_code(table, band)}")
    print(f"devices = {count_devices(args.netlist, (folder / 'top.sp').read_text())}")
    print(f"settled_nodes = {len(state)}")
    print(f"vint_walk_mv = {(rows[-1][4] - rows[0][4]) * 1e3:.3f}")
    print(f"phase_err_ps = {phase_err * 1e12:.4f}")
    print(f"period_err_ppm = {abs(period - TREF) / TREF * 1e6:.3f}")
    print(f"power_mw = {-ivdd * args.vdd * 1e3:.4f}")
    first = rows[0][3]
    print(f"close_err_ps = {'nan' if first is None else f'{first * 1e12:.2f}'}")
    print(f"shift_ps = {shift * 1e12:.2f}")
    print(f"miss_window_ps = {o_miss * 1e12:.2f}")
    print(f"edge_after_release_ps = {edge_after * 1e12:.2f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
