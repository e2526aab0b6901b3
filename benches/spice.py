"""The command benches' shared ngspice runner and $SIGNOFF_* reader.

run_ngspice writes a deck into a run folder, runs `ngspice -b` there (signoff's .spiceinit sets one thread and
loads the kit's OSDI models), keeps the log beside the deck, and raises SimFailed when ngspice exits non-zero or
prints any line that voids a run: an error (other than a failed measure, which a bench checks itself), an
aborted simulation, a time step too small, a file it cannot open, an unknown command, a wrong parameter count, a
singular matrix or failed source stepping.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

VOIDS = re.compile(r"error:|simulation\(s\) aborted|Timestep too small|Unable to open|no such command|"
                   r"Too (few|many) parameters|singular matrix|[Ss]ource stepping failed")
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal)\b")


class SimFailed(Exception):
    pass


def run_ngspice(deck_text, name, folder):
    """Run NAME.sp in FOLDER; return ngspice's output, or raise SimFailed (NAME.log keeps the output)."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    log.write_text(done.stdout)
    bad = [line for line in done.stdout.splitlines()
           if VOIDS.search(line) or (ERROR_LINE.match(line) and not re.search(r"(?i)measure", line))]
    if done.returncode != 0 or bad:
        raise SimFailed(f"ngspice failed on {deck.name} (exit {done.returncode}): {'; '.join(bad[:3])}; see {log}")
    return done.stdout


def measured(text, name):
    """The value ngspice printed as `name = number`, or None where it is missing or the measure failed."""
    match = re.search(rf"(?mi)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
    if not match or re.search(rf"(?mi)^\s*{name}\s*=\s*failed|measure {name}.*failed", text):
        return None
    return float(match[1])


# the bias cell's block currents, each with the ammeter that feeds it into a block's ib pin, or the 10 kohm load
# (about the 0.5 V of a block's NMOS diode) that takes it where the deck has no such block
BIAS_FEEDS = (("ib_vco", "Vmiv", "Rliv"), ("ib_buf", "Vmib", "Rlib"), ("ib_ilfd", "Vmii", "Rlil"),
              ("ib_cpi", "Vmci", "Rlci"), ("ib_cpp", "Vmcp", "Rlcp"))


def bias_cell(subckts, port_nets, feeds, en="en"):
    """The bias cell's deck lines, wired as blocks/mystrobe_top.sp wires it (on vdd, 0 and the enable EN, its taps
    vmid, vcm, vlo, vhi, vcas on nets of those names and otherwise open): FEEDS maps each block current the deck
    uses (ib_vco, ib_buf, ib_ilfd, ib_cpi, ib_cpp) to the net of the block's ib pin, reached through an ammeter
    (Vmiv, Vmib, Vmii, Vmci, Vmcp: i(Vm..) is the current the cell delivers); every other block current loads 10
    kohm. The vco_chain decks (div, vco_drift) and the ilfd bench take it from here."""
    if "bias" not in subckts:
        raise SimFailed("cell bias is not in $SIGNOFF_NETLIST")
    bias = port_nets("bias", subckts["bias"][0], {"en": en, "vdd": "vdd", "vss": "0", "ib_vco": "ib_vco",
                                                  "ib_buf": "ib_buf", "ib_ilfd": "ib_ilfd", "ib_cpi": "ib_cpi",
                                                  "ib_cpp": "ib_cpp", "vmid": "vmid", "vcm": "vcm", "vlo": "vlo",
                                                  "vhi": "vhi", "vcas": "vcas"}, set())
    unknown = set(feeds) - {out for out, _, _ in BIAS_FEEDS}
    if unknown:
        raise SimFailed(f"the bias cell has no block current {', '.join(sorted(unknown))}")
    lines = [f"Xbias {' '.join(bias)} bias"]
    lines += [f"{meter} {out} {feeds[out]} 0" for out, meter, _ in BIAS_FEEDS if out in feeds]
    lines += [f"{load} {out} 0 10k" for out, _, load in BIAS_FEEDS if out not in feeds]
    return "\n".join(lines) + "\n"


def vco_chain(header, netlist, subckts, port_nets, vdd, vprop, ilfd=False):
    """The deck's first lines for the VCO with its coil and buffer, as the div and vco_drift benches run them:
    the bias cell, enable, vprop, the three cells (their band bits on b0..b3, vint on net vint, for the caller to
    drive), 40 fF on each buffer output (the ILFD's injector and wiring) and dd = v(tp) - v(tn) with a 1 mA kick.
    With ilfd=True the buffer drives nets injp and injn with no capacitors (the caller puts the ILFD there) and
    the bias cell's ib_ilfd feeds net ibi through the ammeter Vmii (the caller puts the ILFD's ib pin there).
    The bias cell is wired as the top wires it (its ib_vco and ib_buf into the VCO's and the buffer's ib pins,
    through the ammeters Vmiv and Vmib, whose currents i(Vmiv) and i(Vmib) the caller may read), on the same
    supply, enable and temperature; its outputs that the chain does not use load 10 kohm each on ib_ilfd,
    ib_cpi and ib_cpp (about the 0.5 V of a block's NMOS diode) and nothing on the taps.
    subckts and port_nets are the stress bench's netlist reader and port mapper; SimFailed when a cell is missing."""
    for cell in ("bias", "vco", "coil_vco", "vco_buf"):
        if cell not in subckts:
            raise SimFailed(f"cell {cell} is not in $SIGNOFF_NETLIST")
    vco = port_nets("vco", subckts["vco"][0], {"vdd": "vdd", "vss": "0", "en": "en", "vint": "vint", "tp": "tp",
                                               "tn": "tn", "ct": "ct", "vprop": "vprop", "b0": "b0", "b1": "b1",
                                               "b2": "b2", "b3": "b3", "ib": "ibv"}, set())
    ct_net = "ct" if "ct" in subckts["vco"][0] else "vdd"
    coil = port_nets("coil_vco", subckts["coil_vco"][0], {"p": "tp", "n": "tn", "ct": ct_net}, set())
    outp, outn = ("injp", "injn") if ilfd else ("op", "on")
    feeds = {"ib_vco": "ibv", "ib_buf": "ibb", **({"ib_ilfd": "ibi"} if ilfd else {})}
    buf = port_nets("vco_buf", subckts["vco_buf"][0], {"vdd": "vdd", "vss": "0", "en": "en", "inp": "tp",
                                                       "inn": "tn", "outp": outp, "outn": outn, "ib": "ibb"}, set())
    loads = ("* the buffer drives the ILFD's injector, which the caller instantiates\n" if ilfd
             else "Cl1 op 0 40f\nCl2 on 0 40f\n")
    return f""".include "{header}"
.include "{netlist}"
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vprop vprop 0 {vprop}
* the bias cell feeds the VCO and the buffer, as in the top; 10 kohm on the outputs this chain does not use
{bias_cell(subckts, port_nets, feeds)}Xv {' '.join(vco)} vco
Xl {' '.join(coil)} coil_vco
Xb {' '.join(buf)} vco_buf
{loads}Ed dd 0 tp tn 1
Ikick tp tn PULSE(0 1m 5p 5p 5p 30p 1)
"""


# ---------------------------------------------------------------- settled starts (design review R31)
# An RF run starts settled when the slow nodes (the AC-coupled gates, bias and mirror nodes, centre taps) are given
# the voltages that a settle run of the same chain ends at (.ic), instead of growing them from the operating point
# over tens of ns. The banks' bottom plates and their bias follow each run's own band or code, so they are left out.
BANK_NODE = re.compile(r"(a|b|c|bb)\d")


def inner_nodes(subckts, cells, skip=BANK_NODE):
    """ngspice's names (inst.node, lower case) of every internal node of the instances CELLS ({instance: cell}),
    from the netlist reader's SUBCKTS ({cell: (ports, devices)}, devices as (name, nodes, rest)); an extraction's
    floating wiring nets (net_*) and the nodes that SKIP matches in full are left out. SimFailed on a missing cell."""
    out = []
    for inst, cell in cells.items():
        if cell not in subckts:
            raise SimFailed(f"cell {cell} is not in the netlist")
        ports, devices = subckts[cell]
        inner = sorted({n for _, nodes, _ in devices for n in nodes} - set(ports) - {"0", "gnd"})
        out += [f"{inst.lower()}.{n}" for n in inner if not n.startswith("net_") and not (skip and skip.fullmatch(n))]
    return out


def mean_over(t, v, t0, t1):
    """The time average of the piecewise-linear waveform (t, v) over [t0, t1]; SimFailed on an empty window."""
    area = span = 0.0
    for i in range(1, len(t)):
        a, b = max(t[i - 1], t0), min(t[i], t1)
        if b > a:
            area += 0.5 * (v[i - 1] + v[i]) * (b - a)
            span += b - a
    if span <= 0:
        raise SimFailed("empty averaging window")
    return area / span


def ic_card(values):
    """The .ic line that starts a run from VALUES ({node: volts}); empty when there are none."""
    return (".ic " + " ".join(f"v({n})={v:.5f}" for n, v in sorted(values.items())) + "\n") if values else ""


def signoff_env(bench):
    """($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR as a Path, $SIGNOFF_VDD as a float); exits 2 without them."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", ""))
    except ValueError:
        vdd = None
    if not (header and netlist and folder) or vdd is None:
        print(f"{bench}: needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD", file=sys.stderr)
        sys.exit(2)
    return header, netlist, Path(folder), vdd


# ---------------------------------------------------------------- R31's model runs (model/fit.py's RF chain;
# the div bench's vco_top uses them too)
# The vco bench's settled start, shared: an AC-coupled gate and the resistor ladder that biases it carry no mean
# current once settled, so they settle at their operating point; the swing's rectified charge holds their mean
# below it for tens of ns, so a run starts each of them raised by that shortfall (2 op - mean after a run from the
# operating point); every other slow node follows the swing within a ns and starts at its mean.
MOS_PREFIX = ("sg13_lv_", "sg13_hv_")
RES_MODELS = ("rppd", "rsil", "rhigh")
CAP_MODELS = ("cap_cmim",)


def bias_gates(subckts, cells, supplies=("vdd", "vss", "0", "gnd")):
    """ngspice's names (inst.node) of the resistor-biased gate nodes of the instances CELLS ({instance: cell}):
    internal nodes that touch only capacitors, resistors, MOS gates and a static gate's supply (a MOS whose
    source and bulk are both on the node), with at least one resistor, and whose resistors lead only to the
    supplies or to other such nodes (the AC-coupled varactor and buffer gates and their ladders). A node with a
    MOS drain on it, or a resistor to one, carries or follows a DC current and is left out. SimFailed on a
    missing cell."""
    out = []
    for inst, cell in cells.items():
        if cell not in subckts:
            raise SimFailed(f"cell {cell} is not in the netlist")
        ports, devices = subckts[cell]
        fixed = set(ports) & set(supplies) | {"0", "gnd"}
        ok, links, resistive = {}, {}, set()
        for _, nodes, model in devices:
            if model.startswith(MOS_PREFIX) and len(nodes) == 4:
                d, g, s, b = nodes
                allowed = {g} | ({s} if s == b else set())
                for n in (d, s, b):
                    if n not in allowed:
                        ok[n] = False
                ok.setdefault(g, True)
            elif model in RES_MODELS and len(nodes) >= 2:
                a, b = nodes[:2]
                links.setdefault(a, set()).add(b)
                links.setdefault(b, set()).add(a)
                resistive |= {a, b}
                for n in nodes[:2]:
                    ok.setdefault(n, True)
            elif model in CAP_MODELS:
                for n in nodes:
                    ok.setdefault(n, True)
            else:
                for n in nodes:
                    ok[n] = False
        keep = {n for n, good in ok.items() if good and n in resistive and n not in ports and n not in fixed}
        while True:
            drop = {n for n in keep if any(m not in keep and m not in fixed for m in links[n])}
            if not drop:
                break
            keep -= drop
        out += [f"{inst.lower()}.{n}" for n in sorted(keep) if not n.startswith("net_")]
    return out


def handover(start, op, means, gates, target=None):
    """The next start ({node: volts}) from a run that started at START (a node missing: its operating point) and
    whose read window gave MEANS: each of GATES moved by its mean's shortfall from its operating point OP (start +
    op - mean: 2 op - mean after a run from the operating point); every other node at its mean, or, with TARGET
    ({node: volts}, a settle run's means), moved by its mean's shortfall from its target as a gate is."""
    return {n: start.get(n, op[n]) + (op[n] if n in gates else target[n]) - m if n in gates or target else m
            for n, m in means.items()}


def settled_start(run, gates, probes, settle=False):
    """The hand-over of a settled start, run by RUN(k, start) -> (the slow nodes at t = 0, their means over the
    read window) for k = 0 .. PROBES: run 0 from the operating point (start {}), each later one from the last
    hand-over. With SETTLE, run 0 is a long settle run: every slow node but GATES starts at its mean there (its
    target) and the gates at their operating point (theirs), and each probe moves every node by its window mean's
    shortfall from its target (a slow bias node that is not a gate, such as the ILFD's injector bias, is pulled
    off its settled value over a short run's start-up as the gates are); without, run 0 is a run of a point's own
    length and every run hands over as spice.handover does without a target (a gate by its shortfall, 2 op - mean,
    another node at its mean). Returns the last start and, per run, the largest distance of a node's window mean
    from its target (V; with SETTLE, run 0's over the gates only)."""
    op, means = run(0, {})
    if settle:
        target = {n: op[n] if n in gates else m for n, m in means.items()}
        start = dict(target)
        offs = [max((abs(means[n] - op[n]) for n in gates), default=0.0)]
    else:
        target = None
        start = handover({}, op, means, gates)
        offs = [max(abs(m - op[n]) for n, m in means.items())]
    for k in range(1, probes + 1):
        _, means = run(k, start)
        offs.append(max(abs(m - (target[n] if target else op[n] if n in gates else start[n]))
                        for n, m in means.items()))
        start = handover(start, op, means, gates, target)
    return start, offs
