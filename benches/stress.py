#!/usr/bin/env python3
"""Bench stress: terminal-pair voltages of every MOS device of the RF chain over the oscillation (design review R12).

The chain is built from the leaf cells as they stand in $SIGNOFF_NETLIST: the VCO with its coil, the CML buffer,
the ILFD with its coils driven by that buffer, and the two CML-to-CMOS converters on the ILFD's tank (the output
one into 100 fF a side, the divider's one into the toggle flop's clock load on ck and its matched dummy on ckb). The
bias cell feeds the ib pins of the VCO, the buffer and the ILFD (ib_vco, ib_buf, ib_ilfd) as the top wires it, at the
corner, its pump currents into 10 kohm each and its taps open (its own devices are not among those checked here);
vprop = vdd/2.

Four transient runs at the corner (from $SIGNOFF_HEADER): VCO bands 0 and 15 at vint 0.3 V and vdd - 0.3 V, the
ILFD's code (and injection bias, where its cell has that port) from the joint table model/table.csv, 50 steps a VCO
cycle. The runs read the oscillation, not its start-up: row device_stress is about the running chain.

Settled starts (design review R31). Each band's run at vint vdd - 0.3 V is that band's settle run: from the DC
operating point and the kicks (1 mA for 40 ps across the VCO tank, the ILFD tank from a 40 mV offset) for
SETTLE_STOP = 40 ns, read over its last WINDOW = 2 ns (~13 VCO cycles, ~6 ILFD cycles). It hands on (.ic) its slow
nodes' means over the whole ILFD periods of its last SETTLE_AVG = 4 ns (slow_nodes: the VCO's centre tap, the three
mirror gates, every internal node of the VCO, buffer, ILFD and both converters, with the banks' bottom plates, since
the receiving run has the same band and ILFD code) to the band's run at vint 0.3 V, which starts its tanks from 4 mA
kicks of 40 ps and is read over WINDOW after START = 3 ns. One settle run serves a band, not a corner: the banks'
off levels differ between bands. The hand-over does not carry the AC-coupled gates through the tanks' growth from
the kicks, which displaces them again, so the vint vdd - 0.3 V runs, which set the worst at every corner, are read
at their own settle run's end and not handed on (STRESS_SETTLE_EACH=1 reads every run at its own settle run's end,
for development). The window caps the figure: at 40 ns the chain still creeps by a few tenths of a mV a ns, so
worst_v may lie some 10 to 15 mV under the fully settled chain's.

Every MOS instance (sg13_lv_nmos and sg13_lv_pmos, varactors included) is found by walking the subcircuits of
the netlist from the instances of the deck; its drain, gate, source and bulk nets are taken as written on its
device line. Over the window, each run gives the largest |Vgs|, |Vgd|, |Vgb|, |Vds|, |Vdb|, |Vsb| of each device.
Printed:
    worst_v                  largest of them over every device and run (row device_stress, limit 1.6 V)
    worst_<cell>_v           the same for the devices of one cell (vco, vco_buf, ilfd, c2c)
    <run>_vco_amp_v          VCO tank swing (V, peak of v(tp) - v(tn), half of peak to peak)
    <run>_ilfd_amp_v         ILFD tank swing (V, half of peak to peak of v(op) - v(on))
    <run>_ilfd_ratio         VCO cycles per ILFD cycle over the window (2 when the ILFD divides)
and, as text lines with a colon, which device, pair and run gave each worst figure, and every device above
LIMIT. It exits non-zero when ngspice fails, when a run's output is missing or unreadable, or when a run did
not oscillate (VCO tank below 0.1 V, ILFD tank below 0.05 V, or a converter output that does not toggle).

Run by signoff (`signoff sim signoff/mystrobe.toml stress --corner tt`), which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD.
"""

import csv
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import SimFailed, ic_card, inner_nodes, mean_over, run_ngspice, signoff_env  # noqa: E402
from netlist import CELL_LOAD_CK, BenchError, port_nets, read_columns, read_subckts  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMIT = 1.6                         # the kit's lv model cards: VGS/VGD/VGB/VDS/VDB/VSB_MAX
FVCO = 6.4e9
STEP = 1 / (FVCO * 50)              # 50 steps a VCO cycle
START = 3e-9                        # from the settled start: VCO grown from its kick, ILFD pulled in
WINDOW = 2e-9                       # ~13 VCO cycles, ~6 ILFD cycles
SETTLE_STOP = 40e-9                 # the settle run: 40 ns from the DC operating point (as the ilfd and pump benches')
SETTLE_AVG = 4e-9                   # its slow nodes' means over the whole ILFD periods of its last 4 ns
SETTLE_END = "hi"                   # each band's settle run at vint vdd - 0.3 V serves both of that band's runs
SETTLE_CELLS = {"xvco": "vco", "xbuf": "vco_buf", "xilfd": "ilfd", "xc2co": "c2c", "xc2cd": "c2c"}
SETTLE_TOP = ("ct", "ib_vco", "ib_buf", "ib_ilfd")   # the deck's nets among the slow nodes: centre tap, mirror gates
BANDS = (0, 15)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PAIRS = (("gs", 1, 2), ("gd", 1, 0), ("gb", 1, 3), ("ds", 0, 2), ("db", 0, 3), ("sb", 2, 3))


def bits(code, width):
    return [(code >> i) & 1 for i in range(width)]


def mos_of(subckts, cell, inst, netmap, prefix):
    """Every MOS device under instance inst of cell: (path, [d, g, s, b] as ngspice vector names)."""
    if cell not in subckts:
        raise BenchError(f"cell {cell} is not in the netlist")
    ports, devices = subckts[cell]
    found = []

    def net(node):
        if node in netmap:
            return netmap[node]
        if node in ("0", "gnd"):
            return "0"
        return f"{prefix}.{node}"

    for name, nodes, model in devices:
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise BenchError(f"{prefix}.{name}: {len(nodes)} nodes on a MOS line, expected d g s b")
            found.append((f"{prefix}.{name}", [net(n) for n in nodes]))
        elif model in subckts:
            child_ports = subckts[model][0]
            if len(child_ports) != len(nodes):
                raise BenchError(f"{prefix}.{name}: {len(nodes)} nodes for {model}'s {len(child_ports)} ports")
            child_map = {p: net(n) for p, n in zip(child_ports, nodes)}
            found += mos_of(subckts, model, name, child_map, f"{prefix}.{name}")
        elif model.startswith("sg13_") and ("mos" in model):
            raise BenchError(f"{prefix}.{name}: MOS model {model} not handled by this bench")
    return found


def table_row(vco_code):
    """(ilfd_code, inj_bias, source) for the table row whose vco_code is vco_code."""
    table = ROOT / "model/table.csv"
    if table.exists():
        with table.open() as handle:
            for row in csv.DictReader(handle):
                try:
                    if row.get("band", "").strip().isdigit() and int(row["vco_code"]) == vco_code:
                        return int(row["ilfd_code"]), int(row.get("inj_bias") or 0), "model/table.csv"
                except (KeyError, ValueError) as err:
                    raise BenchError(f"model/table.csv: unreadable row {row}: {err}")
        raise BenchError(f"model/table.csv has no row with vco_code {vco_code}")
    match = re.search(r"ILFD_CODE\s*=\s*dict\(enumerate\(\[([0-9,\s]+)\]\)\)", (ROOT / "benches/lock.py").read_text())
    if not match:
        raise BenchError("no model/table.csv and no ILFD_CODE mapping in benches/lock.py")
    codes = [int(c) for c in match[1].split(",")]
    if len(codes) != 16:
        raise BenchError("benches/lock.py ILFD_CODE does not have 16 entries")
    return codes[vco_code], 0, "benches/lock.py ILFD_CODE (no model/table.csv)"


def build_deck(subckts, header, netlist, band, vint, vdd, ilfd_code, inj_bias):
    for cell in ("bias", "vco", "coil_vco", "vco_buf", "ilfd", "coil_ilfd", "c2c"):
        if cell not in subckts:
            raise BenchError(f"cell {cell} is not in $SIGNOFF_NETLIST")
    common = {"vdd": "vdd", "vss": "0", "en": "en", "vint": "vint"}
    bias = port_nets("bias", subckts["bias"][0], {"en": "en", "vdd": "vdd", "vss": "0", "ib_vco": "ib_vco",
                                                  "ib_buf": "ib_buf", "ib_ilfd": "ib_ilfd", "ib_cpi": "ib_cpi",
                                                  "ib_cpp": "ib_cpp", "vmid": "vmid", "vcm": "vcm", "vlo": "vlo",
                                                  "vhi": "vhi", "vcas": "vcas"}, set())
    vco_ports = subckts["vco"][0]
    ct_net = "ct" if "ct" in vco_ports else "vdd"          # centre tap: the VCO's own tail, or vdd
    inj_bits = set()
    vco = port_nets("vco", vco_ports, {**common, "tp": "tp", "tn": "tn", "ct": "ct", "vprop": "vprop",
                                       "b0": "b0", "b1": "b1", "b2": "b2", "b3": "b3", "ib": "ib_vco"}, inj_bits)
    coil_v = port_nets("coil_vco", subckts["coil_vco"][0], {"p": "tp", "n": "tn", "ct": ct_net}, inj_bits)
    buf = port_nets("vco_buf", subckts["vco_buf"][0], {**common, "inp": "tp", "inn": "tn", "outp": "injp",
                                                      "outn": "injn", "ib": "ib_buf"}, inj_bits)
    ilfd = port_nets("ilfd", subckts["ilfd"][0], {**common, "op": "op", "on": "on", "injp": "injp", "injn": "injn",
                                                 "ljp": "ljp", "ljn": "ljn", "l2p": "l2p", "l2n": "l2n",
                                                 "c0": "c0", "c1": "c1", "c2": "c2", "c3": "c3", "ib": "ib_ilfd"},
                     inj_bits)
    coil_i = port_nets("coil_ilfd", subckts["coil_ilfd"][0], {"l1p": "op", "l1n": "on", "l2p": "l2p", "l2n": "l2n",
                                                             "ljp": "ljp", "ljn": "ljn"}, inj_bits)
    c2co = port_nets("c2c", subckts["c2c"][0], {**common, "inp": "op", "inn": "on", "outp": "outp", "outn": "outn"},
                     inj_bits)
    c2cd = port_nets("c2c", subckts["c2c"][0], {**common, "inp": "op", "inn": "on", "outp": "ck", "outn": "ckb"},
                     inj_bits)
    b, c = bits(band, 4), bits(ilfd_code, 4)
    level = lambda v: f"{vdd if v else 0}"
    inj_lines = "\n".join(f"Vinj{i} inj{i} 0 {level((inj_bias >> i) & 1)}" for i in sorted(inj_bits))
    insts = {"xvco": ("vco", vco), "xbuf": ("vco_buf", buf), "xilfd": ("ilfd", ilfd),
             "xc2co": ("c2c", c2co), "xc2cd": ("c2c", c2cd)}
    tstop = START + WINDOW
    deck = f"""* stress: VCO band {band}, vint {vint:.3f} V, ILFD code {ilfd_code}, inj_bias {inj_bias}
.include "{header}"
.include "{netlist}"
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vint vint 0 {vint:.4f}
Vprop vprop 0 {{vdd/2}}
Vb0 b0 0 {level(b[0])}
Vb1 b1 0 {level(b[1])}
Vb2 b2 0 {level(b[2])}
Vb3 b3 0 {level(b[3])}
Vc0 c0 0 {level(c[0])}
Vc1 c1 0 {level(c[1])}
Vc2 c2 0 {level(c[2])}
Vc3 c3 0 {level(c[3])}
{inj_lines}
* the bias cell feeds the VCO, the buffer and the ILFD, as in the top; the pumps' currents into 10 kohm
xbias {' '.join(bias)} bias
Rlci ib_cpi 0 10k
Rlcp ib_cpp 0 10k
xvco {' '.join(vco)} vco
xlvco {' '.join(coil_v)} coil_vco
xbuf {' '.join(buf)} vco_buf
xilfd {' '.join(ilfd)} ilfd
xlilfd {' '.join(coil_i)} coil_ilfd
* the output converter into the PHY's 100 fF a side; the divider's into the toggle flop's clock load and its dummy
xc2co {' '.join(c2co)} c2c
xc2cd {' '.join(c2cd)} c2c
Coutp outp 0 100f
Coutn outn 0 100f
Cck ck 0 {CELL_LOAD_CK}
Cckb ckb 0 {CELL_LOAD_CK}
.options method=trap
"""
    return deck, insts, tstop


def rising(times, values):
    found = []
    for i in range(1, len(times)):
        if values[i - 1] < 0 <= values[i]:
            found.append(times[i - 1] - values[i - 1] * (times[i] - times[i - 1]) / (values[i] - values[i - 1]))
    return found


def slow_nodes(subckts):
    """The nodes a settle run hands on (design review R31): SETTLE_TOP and every internal node of the VCO, the
    buffer, the ILFD and the two converters (spice.inner_nodes, without an extraction's floating wiring nets). The
    banks' bottom plates and their bias are handed on too: a band's settle run serves only that band's runs, on the
    same VCO band and ILFD code (handed across codes they held the wrong bank bits, doc/failures.md)."""
    try:
        return list(SETTLE_TOP) + inner_nodes(subckts, SETTLE_CELLS, skip=None)
    except SimFailed as err:
        raise BenchError(str(err)) from None


def run_one(folder, tag, subckts, header, netlist, band, vint, vdd, ic=None):
    """One run at BAND and VINT. IC None: a settle run, from the DC operating point and the kicks, SETTLE_STOP long,
    read over its last WINDOW, which also returns its slow nodes' means over the whole ILFD periods of its last
    SETTLE_AVG; else a run from the settled start IC ({node: V}), read over WINDOW after START."""
    ilfd_code, inj_bias, source = table_row(band)
    deck, insts, _ = build_deck(subckts, header, netlist, band, vint, vdd, ilfd_code, inj_bias)
    devices = []
    for inst, (cell, nets) in insts.items():
        netmap = dict(zip(subckts[cell][0], nets))
        devices += [(cell, path, nodes) for path, nodes in mos_of(subckts, cell, inst, netmap, inst)]
    nodes = sorted({n for _, _, ns in devices for n in ns if n != "0"} | {"tp", "tn", "op", "on", "outp", "ck"})
    slow = slow_nodes(subckts) if ic is None else []
    nodes += [n for n in slow if n not in nodes]
    data = folder / f"{tag}.dat"
    vecs = " ".join(f"v({n})" for n in nodes)
    if ic is None:
        t_read, tstop, t_save = SETTLE_STOP - WINDOW, SETTLE_STOP, SETTLE_STOP - SETTLE_AVG - 0.2e-9
        deck += f"""* a settle run: from the DC operating point; kicks: 1 mA for 40 ps across the VCO tank, the ILFD tank
* from a 40 mV offset
Ikick tp tn PULSE(0 1m 5p 5p 5p 30p 1)
.ic v(op)={vdd / 2 + 0.02:.3f} v(on)={vdd / 2 - 0.02:.3f}
"""
    else:
        t_read, tstop, t_save = START, START + WINDOW, START
        deck += f"""* a settled start (design review R31): the slow nodes at the band's settle run's means; kicks: 4 mA for
* 40 ps across each tank (the tanks grow from their own DC)
Ikick tp tn PULSE(0 4m 5p 5p 5p 30p 1)
Ikicki on op PULSE(0 4m 5p 5p 5p 30p 1)
{ic_card(ic)}"""
    deck += f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=6
save {vecs}
tran {STEP:.4e} {tstop:.4e} {t_save:.4e} {STEP:.4e}
wrdata {data} {vecs}
.endc
.end
"""
    if data.exists():
        data.unlink()
    try:
        run_ngspice(deck, tag, folder)
    except SimFailed as err:
        raise BenchError(str(err)) from None
    if not data.exists():
        raise BenchError(f"{tag}: no waveform written; see {folder / (tag + '.log')}")
    times, cols = read_columns(data, nodes)
    handed = {}
    if ic is None:
        edges = rising(times, [x - y for x, y in zip(cols["op"], cols["on"])])
        if len(edges) < 5:
            raise BenchError(f"{tag}: the ILFD does not oscillate over the run's last {SETTLE_AVG * 1e9:g} ns")
        try:
            handed = {n: mean_over(times, cols[n], edges[0], edges[-1]) for n in slow}
        except SimFailed as err:
            raise BenchError(f"{tag}: {err}") from None
    keep = [i for i, x in enumerate(times) if x >= t_read - 1e-15]
    times = [times[i] for i in keep]
    cols = {n: [c[i] for i in keep] for n, c in cols.items()}
    v = lambda n: cols[n] if n != "0" else None
    # oscillation checks
    diff = [a - b for a, b in zip(cols["tp"], cols["tn"])]
    idiff = [a - b for a, b in zip(cols["op"], cols["on"])]
    vco_amp = (max(diff) - min(diff)) / 2
    ilfd_amp = (max(idiff) - min(idiff)) / 2
    f_v, f_i = rising(times, diff), rising(times, idiff)
    ratio = ((len(f_v) - 1) / (f_v[-1] - f_v[0])) / ((len(f_i) - 1) / (f_i[-1] - f_i[0])) \
        if len(f_v) > 2 and len(f_i) > 2 else 0.0
    problems = []
    if vco_amp < 0.1:
        problems.append(f"VCO tank swing {vco_amp:.3f} V")
    if ilfd_amp < 0.05:
        problems.append(f"ILFD tank swing {ilfd_amp:.3f} V")
    for out in ("outp", "ck"):
        if max(cols[out]) - min(cols[out]) < vdd / 2:
            problems.append(f"converter output {out} swings {max(cols[out]) - min(cols[out]):.3f} V")
    results = []
    for cell, name, nn in devices:
        waves = [v(n) for n in nn]
        for pair, i, j in PAIRS:
            a, b = waves[i], waves[j]
            if a is None and b is None:
                peak = 0.0
            elif a is None:
                peak = max(abs(x) for x in b)
            elif b is None:
                peak = max(abs(x) for x in a)
            else:
                peak = max(abs(x - y) for x, y in zip(a, b))
            results.append((peak, cell, name, "v" + pair, tag))
    return results, vco_amp, ilfd_amp, ratio, ilfd_code, inj_bias, source, problems, len(devices), handed


def main():
    header, netlist, folder, vdd = signoff_env("stress.py")
    # development only (STRESS_SETTLE_EACH=1): every run a settle run read at its end, the reference for the hand-over
    settle_each = os.environ.get("STRESS_SETTLE_EACH") == "1"
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    failed = []
    try:
        subckts = read_subckts(Path(netlist).read_text())
        ends = {"lo": 0.3, "hi": vdd - 0.3}
        everything = []
        for band in BANDS:
            settled = None                  # the band's settle run comes first (SETTLE_END first in the order)
            for end in sorted(ends, key=lambda e: e != SETTLE_END):
                vint = ends[end]
                tag = f"b{band}_vint{vint:.2f}".replace(".", "p")
                res, amp, iamp, ratio, code, inj, source, problems, ndev, handed = run_one(
                    folder, tag, subckts, header, netlist, band, vint, vdd, None if settle_each else settled)
                if settled is None:
                    settled = handed
                    print(f"{tag}: the settle run ({SETTLE_STOP * 1e9:g} ns from the DC operating point, read over its "
                          f"last {WINDOW * 1e9:g} ns); {len(handed)} slow nodes handed on to band {band}'s other run")
                everything += res
                print(f"{tag}_vco_amp_v = {amp:.4f}")
                print(f"{tag}_ilfd_amp_v = {iamp:.4f}")
                print(f"{tag}_ilfd_ratio = {ratio:.4f}")
                print(f"{tag}: ILFD code {code}, inj_bias {inj} from {source}; {ndev} MOS devices")
                worst = max(res)
                print(f"{tag}_worst_v = {worst[0]:.4f}")
                print(f"{tag}: worst {worst[2]} ({worst[1]}) {worst[3]} {worst[0]:.4f} V")
                if problems:
                    failed.append(f"{tag} did not oscillate as it must: {'; '.join(problems)}")
    except BenchError as err:
        print(f"stress.py: {err}", file=sys.stderr)
        return 1
    worst = max(everything)
    print(f"worst_v = {worst[0]:.4f}")
    print(f"worst: {worst[2]} ({worst[1]}) {worst[3]} = {worst[0]:.4f} V in run {worst[4]}")
    for cell in ("vco", "vco_buf", "ilfd", "c2c"):
        mine = [r for r in everything if r[1] == cell]
        if not mine:
            failed.append(f"no MOS device found in cell {cell}")
            continue
        w = max(mine)
        print(f"worst_{cell}_v = {w[0]:.4f}")
        print(f"worst {cell}: {w[2]} {w[3]} = {w[0]:.4f} V in run {w[4]}")
    over = {}                       # (device, pair) -> (largest peak above LIMIT, run)
    for peak, cell, name, pair, tag in everything:
        if peak > LIMIT and peak > over.get((name, pair), (0.0, ""))[0]:
            over[(name, pair)] = (peak, tag)
    for (name, pair), (peak, tag) in sorted(over.items(), key=lambda kv: -kv[1][0]):
        print(f"over {LIMIT} V: {name} {pair} = {peak:.4f} V in run {tag}")
    print(f"wall_s = {time.time() - start:.1f}")
    if failed:
        for line in failed:
            print(f"stress.py: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
