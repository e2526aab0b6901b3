#!/usr/bin/env python3
"""Bench startup: the whole transistor top started from reset, the enables raised in the sequencer's order (design
review R18; run by hand, no row: signoff sim signoff/mystrobe.toml startup --corner C).

The deck is blocks/mystrobe_top.sp itself, read and flattened (each instance line of its subcircuit copied into the
deck), with each block's vdd behind a 0 V ammeter from vdd and each of the bias cell's five block currents (ib_vco,
ib_buf, ib_ilfd, ib_cpi, ib_cpp) behind an ammeter between the cell and the block's ib pin; nothing else of the
wiring changes. The outputs carry the PHY's 100 fF a side, as in the lock bench. The reference runs from t = 0
(200 MHz, rail to rail, 20 ps edges), as the logic's clock does. The logic's outputs are ideal sources, each
changing RELEASE_AFTER after a reference edge with 20 ps edges; their reset values are those of rtl/mystrobe_logic.sv
with the table of rtl/mystrobe_table.svh: every enable low, hold 1, pfd_rst 1, div_rstb 0, tsel 00, the VCO's and
the ILFD's codes from the table's row 0 (ROW0_RESET: vco code 0, ILFD code 2), ip code TRIM[2] (the 200 MHz row).

The sequencer (rtl/mystrobe_logic.sv, from reset: en_bias on the first ST_BIAS cycle; BIAS_CYCLES = 60 reference
cycles later en_rf and en_div together, the divider still held; RF_CYCLES = 40 later the band search, the divider
released to run free; then the search, and en_cp on entering CLOSE, CLOSE_CYCLES = 8 before the close). Two runs:
  bias    every enable low from the operating point; en_bias rises at T_BIAS and the run lasts the logic's whole bias
          wait (60 reference cycles, 300 ns), not compressed: the bias cell and vint (tied to vmid through cp_int's
          tie, about 1.5 kohm into Ci = 30 pF) move over it. Nothing oscillates, so the step is 20 ps.
  rf      from the operating point with en_bias high and every other output at its reset value, vint held by .ic at
          the bias run's end for that operating point and let go (Ci's tie is still settling when the wait ends), so
          the run starts in the state that the bias run ends in (checked: each block current within HANDOVER of the
          bias run's last 10 ns, and vint within 2 mV); en_rf
          and en_div rise at T_RF, a current kick across the VCO's tank (the lock bench's search kick, 1 mA for 30 ps)
          and a small one across the ILFD's (0.2 mA for 20 ps, about 6 mV, as the ilfd bench's start-up runs) come
          KICK_AFTER later, standing for the noise a chip starts from (a tank whose core is not yet on lets its kick
          decay and grows later from what is left, as from noise); the divider is released RF_NS after T_RF (the
          logic's 200 ns compressed to RF_NS: the VCO's and the ILFD's swings have settled and the VCO's frequency
          drifts by a few MHz over the rest, printed as f_vco_drift_mhz, which the divider's counting does not see);
          the bands stay at the reset row (the band search, 350 reference cycles that move the codes, is not run);
          en_cp rises on the first logic edge CP_AFTER_REL_NS after the release (about five fb cycles after the
          first fb edge: printed as t_cp_after_fb1_ns), hold and pfd_rst still high (the search and the close
          compressed away), and the run ends CP_NS later. 50 steps a 6.4 GHz cycle, trap.
Printed (times in ns from the enable that starts them): i_off_ma (the supply current, every enable low, at the
operating point), t_bias90_ns (the slowest of the RF chain's three block currents, ib_vco, ib_buf and ib_ilfd, to
reach 90 % of its value over the bias run's last 10 ns after en_bias; each one's as t90_ib_NAME_ns), ib_vco_ua (its
value there), t_vint_ns (vint within 2 mV of its settled value
vint_dc_v, the operating point with en_bias high, from en_bias; printed only when it is by the wait's end) and
vint_gap_mv (vint over the bias run's last 10 ns less vint_dc_v), i_bias_ma (after en_bias, the bias run's last 10 ns), handover_pct (the largest difference between the rf
run's start and the bias run's end, per cent of each block current), t_vco_swing_ns (the VCO's differential swing,
cycle by cycle, first at 90 % of its value just before the release, from en_rf), vco_swing_v, f_vco_ghz and
f_vco_drift_mhz (over the 10 ns before the release), t_ilfd_div_ns (the ILFD's first output cycle from which on it
stays divided by two against the VCO, its phase moving by under SLIP output cycles over every WIN-cycle window, from
en_rf), i_rf_ma (after en_rf and en_div, the 5 ns before the release), t_fb1_ns (the first fb rising edge after the
divider's release, from the release), fb_mhz (fb's mean frequency from the first to the last rising edge before en_cp)
and fb_ratio (f_vco / fb, 32 when the divider counts), i_div_ma (the divider counting, over whole fb cycles before
en_cp), i_cp_ma (after en_cp, over whole fb cycles from CP_SETTLE_NS after it), t90_ib_cpi_ns and t90_ib_cpp_ns (the
pumps' bias currents, which en_cp lets flow, to 90 % of their value over the run's last 4 ns, from en_cp) with
ib_cpi_ua and ib_cpp_ua, and wall_s; each phase's current by
block goes to startup_blocks.csv in the run folder. Exits non-zero, printing no figure, when ngspice fails, a
waveform is missing, the handover is off, or a milestone is not reached (the bias, the VCO's swing, the ILFD's
division, CP_AFTER_FB + 1 fb edges before en_cp and 2 from CP_SETTLE_NS after it).
"""

import math
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import SimFailed, run_ngspice, signoff_env  # noqa: E402  (the command benches' shared runner)
from netlist import read_columns  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "blocks" / "mystrobe_top.sp"
SVH = ROOT / "rtl" / "mystrobe_table.svh"
FREF = 200e6
TREF = 1 / FREF
RISE = 20e-12                      # the reference's and the logic outputs' edges, as the lock bench
RELEASE_AFTER = 30e-12             # a logic output changes this long after its reference edge, as the lock bench
STEP = 1 / (6.4e9 * 50)            # 50 steps a VCO cycle once the RF chain runs
STEP_BIAS = 20e-12                 # the bias run: nothing oscillates
BIAS_CYCLES, RF_CYCLES = 60, 40    # rtl/mystrobe_logic.sv's waits, reference cycles
T_BIAS = 1 * TREF + RELEASE_AFTER  # en_bias in the bias run
T_RF = 1 * TREF + RELEASE_AFTER    # en_rf and en_div in the rf run
KICK_AFTER = 1e-9                  # the tanks' kicks after en_rf: the tails and the ILFD's replica are on by then
RF_NS = 50                         # en_rf to the divider's release, compressed from the logic's 200 ns
CP_AFTER_REL_NS = 30               # en_cp after the release: the first fb edge (about 5 ns) and five fb cycles
CP_AFTER_FB = 3                    # fb edges needed before en_cp, besides the first
CP_NS = 16                         # the run's end after en_cp: two or three fb cycles after CP_SETTLE_NS
CP_SETTLE_NS = 4                   # en_cp's supply current read from this long after it
HANDOVER = 0.01                    # the rf run's start against the bias run's end: 1 % of each block current
VINT_TOL = 2e-3                    # vint settled within 2 mV, also the handover's vint tolerance
WIN, SLIP = 16, 0.05               # ILFD division: phase spread under SLIP output cycles over WIN output cycles
RF_FEEDS = ("ib_vco", "ib_buf", "ib_ilfd")   # flow from en_bias on (a block that is off sinks its own at its pin)
CP_FEEDS = ("ib_cpi", "ib_cpp")              # flow once en_cp opens the pumps' ib inputs
FEEDS = RF_FEEDS + CP_FEEDS
BLOCKS = {"xbias": "bias", "xpfd": "pfd", "xcpi": "cp_int", "xcpp": "cp_prop", "xvco": "vco", "xbuf": "vco_buf",
          "xilfd": "ilfd", "xc2co": "c2c_out", "xoutdrv": "outdrv", "xc2cd": "c2c_div", "xdiv": "div"}
PASSIVE = {"xlvco", "xlilfd"}      # the coils: no supply pin
KICK_VCO = "PULSE(0 1m {t:.6e} 5p 5p 30p 1)"
KICK_ILFD = "PULSE(0 0.2m {t:.6e} 10p 10p 20p 1)"


def reset_codes(svh_text):
    """(vco code, ILFD code, ip code) that the logic holds in reset: the table's row 0 ([3:0], [7:4]) and TRIM[2]."""
    table = re.search(r"MYSTROBE_TABLE\s*\[16\]\s*=\s*'\{(.*?)\};", svh_text, re.S)
    trim = re.search(r"MYSTROBE_TRIM\s*\[5\]\s*=\s*'\{(.*?)\};", svh_text, re.S)
    if not table or not trim:
        raise SimFailed(f"{SVH.name}: no MYSTROBE_TABLE[16] or MYSTROBE_TRIM[5]")
    rows = [int(x, 16) for x in re.findall(r"16'h([0-9A-Fa-f]{4})", re.sub(r"//[^\n]*", "", table[1]))]
    trims = [int(x) for x in re.findall(r"4'd(\d+)", trim[1])]
    if len(rows) != 16 or len(trims) != 5:
        raise SimFailed(f"{SVH.name}: {len(rows)} table rows and {len(trims)} trims (16 and 5 expected)")
    return rows[0] & 0xF, (rows[0] >> 4) & 0xF, trims[2]


def top_body():
    """The top's instance lines (continuations joined), from blocks/mystrobe_top.sp."""
    m = re.search(r"^\.subckt\s+mystrobe_top\b(.*?)^\.ends", TOP.read_text(), re.S | re.M | re.I)
    if not m:
        raise SimFailed(f"{TOP}: no .subckt mystrobe_top ... .ends")
    lines = []
    for line in m.group(1).splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines[1:]


def metered(instances):
    """The instance lines with each block's vdd on its own net behind an ammeter Vm_NAME from vdd, and the bias
    cell's block currents each behind an ammeter Vf_FEED from the cell's output to the block; SimFailed on an
    instance this bench does not know."""
    out, meters = [], []
    for line in instances:
        words = line.split()
        name = words[0].lower()
        if name in PASSIVE:
            out.append(line)
            continue
        if name not in BLOCKS:
            raise SimFailed(f"{TOP}: instance {words[0]} is not in startup's BLOCKS")
        nodes = words[1:-1]
        if nodes.count("vdd") != 1:
            raise SimFailed(f"{TOP}: instance {words[0]} has {nodes.count('vdd')} vdd pins, not one")
        nodes = [f"vdd_{name}" if n == "vdd" else n for n in nodes]
        if name == "xbias":
            if any(nodes.count(f) != 1 for f in FEEDS):
                raise SimFailed(f"{TOP}: the bias cell's instance lacks one of {', '.join(FEEDS)}")
            nodes = [f"{n}_b" if n in FEEDS else n for n in nodes]
            meters += [f"Vf_{f} {f}_b {f} 0" for f in FEEDS]
        out.append(" ".join([words[0], *nodes, words[-1]]))
        meters.append(f"Vm_{name} vdd vdd_{name} 0")
    missing = set(BLOCKS) - {line.split()[0].lower() for line in instances}
    if missing:
        raise SimFailed(f"{TOP}: no instance {', '.join(sorted(missing))}")
    return out, meters


def logic_edge(t):
    """A logic output's edge after time t: RELEASE_AFTER past the next reference rising edge (at k TREF)."""
    return math.ceil(t / TREF - 1e-9) * TREF + RELEASE_AFTER


def step_source(name, node, t_rise, vdd):
    if t_rise is None:
        return f"{name} {node} 0 0"
    return f"{name} {node} 0 PWL(0 0 {t_rise:.6e} 0 {t_rise + RISE:.6e} {vdd})"


VECS_BIAS = ["i(vdd)", "v(vint)", "v(vmid)"] + [f"i(vf_{f})" for f in FEEDS]
VECS_RF = ["i(vdd)", "v(tp)", "v(tn)", "v(op)", "v(on)", "v(fb)", "v(vint)"] + [f"i(vf_{f})" for f in FEEDS]


def deck(name, header, netlist, vdd, codes, en, t_end, step, vecs, kick=None, rstb=None, vint_ic=None):
    """One run's deck: EN maps en_bias, en_rf, en_div, en_cp to their rise times (None: held at its DC level, 1 for
    en_bias in the rf run, else 0); RSTB the divider's release time (None: held); KICK the tanks' kick time; VINT_IC
    vint's value held for the operating point (None: its own)."""
    lines, meters = metered(top_body())
    vco, ilfd, ip = codes
    bit = lambda code, k: vdd if (code >> k) & 1 else 0
    src = []
    for pin, t in en.items():
        src.append(step_source(f"V{pin}", pin, t, vdd) if t != "on" else f"V{pin} {pin} 0 {vdd}")
    src.append(step_source("Vrstb", "rstb", rstb, vdd))
    src += [f"Vrst rst 0 {vdd}", f"Vhold hold 0 {vdd}", "Vts1 tsel1 0 0", "Vts0 tsel0 0 0"]
    src += [f"Vb{k} b{k} 0 {bit(vco, k)}" for k in range(4)] + [f"Vc{k} c{k} 0 {bit(ilfd, k)}" for k in range(4)]
    src += [f"Vt{k} t{k} 0 {bit(ip, k)}" for k in range(4)]
    blocks = [f"i(vm_{b})" for b in BLOCKS]
    kicks = [] if kick is None else [f"Ikv tp tn {KICK_VCO.format(t=kick)}", f"Iki on op {KICK_ILFD.format(t=kick)}"]
    return "\n".join([
        f"* startup bench: {name} run (vco code {vco}, ILFD code {ilfd}, ip code {ip})",
        f'.include "{header}"', f'.include "{netlist}"',
        f"Vdd vdd 0 {vdd}", "Vss vss 0 0", *meters,
        "* blocks/mystrobe_top.sp's instances, each block's vdd and bias current behind an ammeter", *lines,
        "* the logic's outputs (rtl/mystrobe_logic.sv's reset values, then the sequencer's edges)", *src,
        f"Vref ref 0 PULSE(0 {vdd} {TREF - RISE / 2:.6e} {RISE:.3e} {RISE:.3e} {TREF / 2 - RISE:.6e} {TREF:.6e})",
        "Cloadp outp 0 100f", "Cloadn outn 0 100f", *kicks,
        *([] if vint_ic is None else [f".ic v(vint)={vint_ic:.6f}"]),
        ".options method=trap", ".save " + " ".join(vecs + blocks),
        f".tran {step:.4e} {t_end:.6e} 0 {step:.4e}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.dat " + " ".join(vecs + blocks), "quit", ".endc", ".end"]) + "\n"


def simulate(folder, name, text, vecs):
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    run_ngspice(text, name, folder)
    if not data.exists():
        raise SimFailed(f"{name}: no waveform written")
    try:
        return read_columns(data, vecs + [f"i(vm_{b})" for b in BLOCKS])
    except Exception as err:      # the reader's BenchError: a short or ragged file voids the run
        raise SimFailed(f"{name}: {err}") from None


def mean(t, v, t0, t1):
    """Time average of (t, v) over [t0, t1] (trapezoids); SimFailed on an empty window."""
    area = span = 0.0
    for i in range(1, len(t)):
        a, b = max(t[i - 1], t0), min(t[i], t1)
        if b > a:
            fa = v[i - 1] + (v[i] - v[i - 1]) * (a - t[i - 1]) / (t[i] - t[i - 1])
            fb = v[i - 1] + (v[i] - v[i - 1]) * (b - t[i - 1]) / (t[i] - t[i - 1])
            area += 0.5 * (fa + fb) * (b - a)
            span += b - a
    if span <= 0:
        raise SimFailed("empty averaging window")
    return area / span


def first_settled(t, v, final, frac=0.9, t0=0.0):
    """The first time from T0 at which V reaches FRAC of FINAL (V starting below it), interpolated; None if never."""
    level = frac * final
    for i in range(1, len(t)):
        if t[i] >= t0 and (v[i] - level) * (final - level) >= 0 > (v[i - 1] - level) * (final - level):
            return t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
    return None


def last_outside(t, v, final, tol, t0=0.0):
    """The time after which V stays within TOL of FINAL (from T0); None if it is outside at the end."""
    if abs(v[-1] - final) > tol:
        return None
    for i in range(len(t) - 1, 0, -1):
        if t[i - 1] >= t0 and abs(v[i - 1] - final) > tol:
            return t[i]
    return t0


def crossings(t, v, level=0.0):
    """Rising crossings of V through LEVEL, interpolated."""
    return [t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
            for i in range(1, len(t)) if v[i - 1] < level <= v[i]]


def swing_per_cycle(t, v, cross):
    """(cycle start, half the peak-to-peak of V over that cycle) for each cycle between rising crossings."""
    out, j = [], 0
    for a, b in zip(cross, cross[1:]):
        while j < len(t) and t[j] < a:
            j += 1
        k, lo, hi = j, math.inf, -math.inf
        while k < len(t) and t[k] <= b:
            lo, hi = min(lo, v[k]), max(hi, v[k])
            k += 1
        if hi > lo:
            out.append((a, 0.5 * (hi - lo)))
    return out


def division_start(vco_cross, out_cross):
    """The first output crossing from which on the output stays divided by two against the VCO: its phase
    phi_k = n_vco(t_k) / 2 - k (n_vco the VCO's cycle count, interpolated between its crossings) moves by under SLIP
    over every window of WIN output cycles up to the last one (output crossings after the VCO's last are left out).
    None if the last window is not locked."""
    out_cross = [tc for tc in out_cross if tc <= vco_cross[-1]] if vco_cross else []
    if len(vco_cross) < 2 or len(out_cross) < WIN + 1:
        return None
    phi, j = [], 0
    for k, tc in enumerate(out_cross):
        if tc < vco_cross[0]:
            phi.append(None)
            continue
        while j < len(vco_cross) - 2 and vco_cross[j + 1] < tc:
            j += 1
        n = j + (tc - vco_cross[j]) / (vco_cross[j + 1] - vco_cross[j])
        phi.append(n / 2 - k)
    start = None
    for k in range(len(phi) - WIN, -1, -1):
        seg = phi[k:k + WIN + 1]
        if None in seg or max(seg) - min(seg) >= SLIP:
            break
        start = k
    return None if start is None else out_cross[start]


def main():
    started = time.time()
    header, netlist, folder, vdd = signoff_env("startup")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        codes = reset_codes(SVH.read_text())
        fig, table = {}, {}

        # --- the bias run: the logic's whole bias wait
        t_end = T_BIAS + BIAS_CYCLES * TREF
        text = deck("bias", header, netlist, vdd, codes, {"en_bias": T_BIAS, "en_rf": None, "en_div": None,
                                                          "en_cp": None}, t_end, STEP_BIAS, VECS_BIAS)
        t, w = simulate(folder, "bias", text, VECS_BIAS)
        fig["i_off_ma"] = -w["i(vdd)"][0] * 1e3
        table["off"] = {b: w[f"i(vm_{b})"][0] for b in BLOCKS}
        final = {f: mean(t, w[f"i(vf_{f})"], t_end - 10e-9, t_end) for f in FEEDS}
        for f in RF_FEEDS:
            t90 = first_settled(t, w[f"i(vf_{f})"], final[f], 0.9, T_BIAS)
            if t90 is None or final[f] <= 0:
                raise SimFailed(f"bias run: {f} never reached 90 % of its final {final[f] * 1e6:.2f} uA")
            fig[f"t90_{f}_ns"] = (t90 - T_BIAS) * 1e9
        fig["t_bias90_ns"] = max(fig[f"t90_{f}_ns"] for f in RF_FEEDS)
        fig["ib_vco_ua"] = final["ib_vco"] * 1e6
        vint_end = mean(t, w["v(vint)"], t_end - 10e-9, t_end)
        # vint's settled value: the operating point with en_bias high and the rest at reset (two steps of a run)
        text = deck("bias_dc", header, netlist, vdd, codes, {"en_bias": "on", "en_rf": None, "en_div": None,
                                                             "en_cp": None}, 2 * STEP_BIAS, STEP_BIAS, VECS_BIAS)
        _, w_dc = simulate(folder, "bias_dc", text, VECS_BIAS)
        vint_dc = w_dc["v(vint)"][0]
        fig["vint_dc_v"] = vint_dc
        fig["vint_gap_mv"] = (vint_end - vint_dc) * 1e3
        t_vint = last_outside(t, w["v(vint)"], vint_dc, VINT_TOL, T_BIAS)
        if t_vint is None:
            print(f"bias run: vint is {fig['vint_gap_mv']:.1f} mV from its settled {vint_dc:.4f} V at the wait's end "
                  "(Ci's tie still settling)")
        else:
            fig["t_vint_ns"] = (t_vint - T_BIAS) * 1e9
        fig["vint_v"] = vint_end
        fig["i_bias_ma"] = -mean(t, w["i(vdd)"], t_end - 10e-9, t_end) * 1e3
        table["bias"] = {b: mean(t, w[f"i(vm_{b})"], t_end - 10e-9, t_end) for b in BLOCKS}

        # --- the rf run: from the state the bias run ends in
        t_rel = logic_edge(T_RF - RELEASE_AFTER + RF_NS * 1e-9)
        t_cp = logic_edge(t_rel - RELEASE_AFTER + CP_AFTER_REL_NS * 1e-9)
        t_end = t_cp + CP_NS * 1e-9
        en = {"en_bias": "on", "en_rf": T_RF, "en_div": T_RF, "en_cp": t_cp}
        text = deck("rf", header, netlist, vdd, codes, en, t_end, STEP, VECS_RF, kick=T_RF + KICK_AFTER, rstb=t_rel,
                    vint_ic=vint_end)
        t, w = simulate(folder, "rf", text, VECS_RF)
        off = max(abs(w[f"i(vf_{f})"][0] / final[f] - 1) for f in RF_FEEDS)
        fig["handover_pct"] = off * 100
        if off > HANDOVER or abs(w["v(vint)"][0] - vint_end) > VINT_TOL:
            raise SimFailed(f"rf run: its start is not the bias run's end ({off * 100:.2f} % on a block current, "
                            f"vint {w['v(vint)'][0]:.4f} against {vint_end:.4f} V)")
        vd = [a - b for a, b in zip(w["v(tp)"], w["v(tn)"])]
        vc = crossings(t, vd)
        sw = swing_per_cycle(t, vd, vc)
        pre = [s for a, s in sw if t_rel - 5e-9 <= a < t_rel]
        if len(pre) < 10:
            raise SimFailed("rf run: the VCO does not oscillate before the release")
        fig["vco_swing_v"] = sum(pre) / len(pre)
        t_sw = next((a for a, s in sw if s >= 0.9 * fig["vco_swing_v"]), None)
        fig["t_vco_swing_ns"] = (t_sw - T_RF) * 1e9
        per = lambda a, b: (sum(1 for c in vc if a <= c < b) - 1) / (max(c for c in vc if c < b) - min(c for c in vc if c >= a))
        f_end = per(t_rel - 5e-9, t_rel)
        fig["f_vco_ghz"] = f_end / 1e9
        fig["f_vco_drift_mhz"] = (f_end - per(t_rel - 10e-9, t_rel - 5e-9)) / 1e6
        oc = crossings(t, [a - b for a, b in zip(w["v(op)"], w["v(on)"])])
        t_div = division_start(vc, oc)
        if t_div is None:
            raise SimFailed("rf run: the ILFD is not divided by two at the end of the run")
        fig["t_ilfd_div_ns"] = (t_div - T_RF) * 1e9
        fig["i_rf_ma"] = -mean(t, w["i(vdd)"], t_rel - 5e-9, t_rel) * 1e3
        table["rf_div"] = {b: mean(t, w[f"i(vm_{b})"], t_rel - 5e-9, t_rel) for b in BLOCKS}
        fb = crossings(t, w["v(fb)"], vdd / 2)
        fb_run = [c for c in fb if c > t_rel]
        before = [c for c in fb_run if c < t_cp]
        after = [c for c in fb_run if c >= t_cp + CP_SETTLE_NS * 1e-9]
        if len(before) < CP_AFTER_FB + 1 or len(after) < 2:
            raise SimFailed(f"rf run: {len(before)} fb edges before en_cp and {len(after)} after it")
        fig["t_fb1_ns"] = (before[0] - t_rel) * 1e9
        fig["fb_mhz"] = (len(before) - 1) / (before[-1] - before[0]) / 1e6
        fig["fb_ratio"] = per(before[0], before[-1]) / (fig["fb_mhz"] * 1e6)
        fig["i_div_ma"] = -mean(t, w["i(vdd)"], before[0], before[-1]) * 1e3
        table["div"] = {b: mean(t, w[f"i(vm_{b})"], before[0], before[-1]) for b in BLOCKS}
        fig["i_cp_ma"] = -mean(t, w["i(vdd)"], after[0], after[-1]) * 1e3
        table["cp"] = {b: mean(t, w[f"i(vm_{b})"], after[0], after[-1]) for b in BLOCKS}
        fig["t_cp_after_fb1_ns"] = (t_cp - before[0]) * 1e9
        # the pumps' bias currents flow once en_cp opens their ib inputs
        for f in CP_FEEDS:
            end = mean(t, w[f"i(vf_{f})"], t_end - 4e-9, t_end)
            t90 = first_settled(t, w[f"i(vf_{f})"], end, 0.9, t_cp)
            if t90 is None or end <= 0:
                raise SimFailed(f"rf run: {f} never reached 90 % of {end * 1e6:.2f} uA after en_cp")
            fig[f"t90_{f}_ns"] = (t90 - t_cp) * 1e9
            fig[f"{f}_ua"] = end * 1e6
    except SimFailed as error:
        print(f"Error: {error}")
        print(f"wall_s = {time.time() - started:.1f}")
        return 1
    with open(folder / "startup_blocks.csv", "w") as out:
        out.write("block," + ",".join(f"{p}_ma" for p in table) + "\n")
        for b, name in BLOCKS.items():
            out.write(name + "," + ",".join(f"{table[p][b] * 1e3:.4f}" for p in table) + "\n")
    for name, val in fig.items():
        print(f"{name} = {val:.4f}")
    print(f"vco_code = {codes[0]}")
    print(f"ilfd_code = {codes[1]}")
    print(f"ip_code = {codes[2]}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
