"""The whole loop's decks, shared by the lock bench (benches/lock.py) and the loop bench (benches/loop.py).

The joint table (model/table.csv, design review R20) and the codes the logic applies from it; the RF chain's VCO
deck (the bias cell, VCO, coil, buffer and the ILFD as the buffer's load) with its band search, its settle run and
the vint refinement on settled runs (design review R31); the whole loop's body (blocks/mystrobe_top.sp with the
logic's levels and the settled start) and its decks; the divider's deck (the converter and tspc_div16 alone, from a
sine at the ILFD's swing); and the readers of the wrdata files these decks write. Every simulation failure raises
spice.SimFailed; an unreadable table raises BadTable.
"""

import math
import re
from pathlib import Path

from spice import SimFailed, ic_card, inner_nodes, mean_over, measured, run_ngspice
from netlist import read_subckts

ROOT = Path(__file__).resolve().parent.parent
FREF = 200e6
TREF = 1 / FREF
N = 32
FTARGET = N * FREF
STEP = 1 / (FTARGET * 50)          # 50 steps a VCO cycle
TABLE = ROOT / "model/table.csv"    # the joint table (design review R20), written by model/make_table.py
REF_CODE = 2                       # the reference's code in the table's TRIM rows: 200 MHz
WARMUP_CYCLES = 3                  # reference cycles from the settled start to loop close: the start's transient
                                   # and the probe's 3 ns of swing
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
                                   # most of the start's own transient (within about 1 MHz of the settle run's 150 ns
                                   # frequency at its own vint, at every corner)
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
ILFD_KICK = 0.02                   # V either side: the ILFD tank's start
LAST = 8                           # cycles measured at the end


class BadTable(Exception):
    pass


REF_CODES = {195e6: 0, 197.5e6: 1, 200e6: 2, 202.5e6: 3, 205e6: 4}   # the table's TRIM rows by reference


def use_reference(fref):
    """Takes the loop's reference to FREF (one of REF_CODES, Hz) for every deck and code of this module: the
    reference period, the VCO's target 32 fref, the time step (50 a VCO cycle), the divider's clock period and the
    TRIM row that ip_code applies. The lock bench keeps 200 MHz; the loop bench takes --fref."""
    global FREF, TREF, FTARGET, STEP, REF_CODE, TCLK
    if fref not in REF_CODES:
        raise BadTable(f"reference {fref / 1e6:g} MHz: the table's TRIM rows hold "
                       f"{', '.join(f'{f / 1e6:g}' for f in REF_CODES)} MHz only")
    FREF, REF_CODE = fref, REF_CODES[fref]
    TREF = 1 / FREF
    FTARGET = N * FREF
    STEP = 1 / (FTARGET * 50)
    TCLK = 2 / FTARGET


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


# The whole top's decks (this module's loop_deck, the loop bench's step decks): ngspice's KLU solver, about a third
# faster than its default one on this matrix of some 700 devices with the same time points and waveforms (a 12 ns deck
# of the loop bench at tt, run by hand with each solver: 125 s and 83 s, within 1e-11 V, KLU's operating point found by
# gmin stepping), and the operating point by gmin stepping alone (noopiter): KLU's first Newton pass there reports node
# xtop.ck singular before gmin stepping finds the point, and a run that prints a singular matrix is void
# (benches/spice.py).
WHOLE_TOP_OPTIONS = "method=trap klu noopiter"

RELEASE_AFTER = 30e-12               # the PFD's and the divider's release after the closing reference edge
RISE = 20e-12                        # the reference's and the releases' edges: ref's stated source, ideal, zero
                                     # impedance, 0-100 % linear (the pump bench drives its PFD the same way)
TCLK = 2 / FTARGET                   # the divider's clock period in lock (the ILFD's), 312.5 ps
PROBE_AFTER = 0.7e-9                 # the probe runs this far past the closing edge


def loop_deck(args, folder, bhv, band, vint, cycles, table, shift=0.0, probe=False):
    """The whole loop with the reference and both releases shifted by `shift`; a probe deck stops
    PROBE_AFTER past the closing edge and keeps the divider's clock and the ILFD's outputs."""
    rise = RISE
    # Reference: 50 % crossings at shift + k * TREF (k = 0, 1, ...): the pulse starts rise/2 early.
    t_close = WARMUP_CYCLES * TREF + shift
    t_release = t_close + RELEASE_AFTER   # just after the closing edge: the PFD's first edge is the next one
    t_end = t_close + PROBE_AFTER if probe else t_close + (cycles + 0.3) * TREF
    # The whole top on ngspice's KLU solver (WHOLE_TOP_OPTIONS), as the loop bench's decks
    if probe:
        tail = f""".options {WHOLE_TOP_OPTIONS}
.save v(xtop.ck) v(xtop.ckb) v(xtop.op) v(xtop.on)
.control
tran {STEP:.4e} {t_end:.6e} 0 {STEP:.4e}
wrdata {folder / 'probe.dat'} v(xtop.ck)-v(xtop.ckb) v(xtop.op) v(xtop.on)
quit
.endc
.end
"""
    else:
        tail = f""".options {WHOLE_TOP_OPTIONS}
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
