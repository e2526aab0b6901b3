#!/usr/bin/env python3
"""Bench power_split: the whole transistor top's supply power told apart by block, at one corner (run by hand,
no row: the datasheet's power by block).

The deck is blocks/mystrobe_top.sp itself, read and flattened: each instance line of its subcircuit is copied into
the deck with its vdd pin on a net of its own (vdd_INSTANCE) behind a 0 V ammeter from vdd, so the sum of the
ammeters is the top's whole supply current, and nothing else of the wiring changes. A bias current that the bias
cell delivers into a block's ib pin is the bias cell's supply current, not the block's. The outputs carry the
PHY's load (100 fF a side), as in the lock bench.

Operating point: the four enables on, the band of the joint table (model/table.csv) whose frequency at vmid is
nearest 6.4 GHz (the table is the tt runs'; POWER_SPLIT_BAND=N in the environment takes band N instead, the band
the search takes at another corner), its ILFD code, ip code TRIM[200 MHz] plus the band's ip_adj, a 200 MHz reference rail to rail
with 20 ps edges, vint started at VINT_FRAC * vdd (near the lock bench's lock vint at tt) and vprop at vcm. The RF
chain starts from its operating point with a small kick across the VCO tank; the PFD and the divider are held in
reset for WARM_NS while the VCO takes its swing and the ILFD divides, then released on one reference edge, and the
closed loop runs WINDOW_CYCLES reference cycles, over which every ammeter is averaged. The loop is near lock but
not settled (it closes on whatever phase the divider has): the pumps' and the PFD's pulses are those of a loop
pulling in, not of one held in lock; the RF chain starts from its operating point, not from the settled start of
design review R31 (the lock bench's, not repeated here).

It prints, in mW over the window: p_bias_mw, p_pfd_mw, p_cp_int_mw, p_cp_prop_mw, p_vco_mw, p_vco_buf_mw,
p_ilfd_mw, p_c2c_out_mw, p_outdrv_mw, p_c2c_div_mw, p_div_mw, p_sum_mw (their sum) and p_total_mw (vdd times the supply
source's own current, which must agree with the sum within 1 %), and fb_mhz (the divider's mean output frequency
over the window), band, ilfd_code, ip_code, wall_s. A run whose divider gives fewer than WINDOW_CYCLES - 1 fb
rising edges in the window, a sum that disagrees with the total, or any ngspice failure exits non-zero with no
block figure.

Run by signoff (`signoff sim signoff/mystrobe.toml power_split --corner tt --out FOLDER`), which sets
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD.
"""

import csv
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import SimFailed, run_ngspice, signoff_env  # noqa: E402  (the command benches' shared runner)

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "blocks" / "mystrobe_top.sp"
TABLE = ROOT / "model" / "table.csv"
FREF = 200e6
TREF = 1 / FREF
STEP = 1 / (6.4e9 * 50)            # 50 steps a VCO cycle, as the lock bench
RISE = 20e-12                      # the reference's and the releases' edges, as the lock bench
WARM_NS = 10                       # PFD and divider held while the chain starts (two reference cycles)
WINDOW_CYCLES = 4                  # closed-loop reference cycles averaged
VINT_FRAC = 0.62                   # vint's start, a share of vdd (0.744 V at tt; the lock bench locked at 0.7375)
KICK = "PULSE(0 1m 5p 5p 5p 30p 1)"  # the lock bench's band-search kick across the VCO tank
# the top's instances and the figure each one's supply current gives
BLOCKS = {"xbias": "bias", "xpfd": "pfd", "xcpi": "cp_int", "xcpp": "cp_prop", "xvco": "vco", "xbuf": "vco_buf",
          "xilfd": "ilfd", "xc2co": "c2c_out", "xoutdrv": "outdrv", "xc2cd": "c2c_div",
          "xdiv": "div"}
PASSIVE = {"xlvco", "xlilfd"}      # the coils: no supply pin


def top_body():
    """The top's ports and its instance lines (continuations joined), from blocks/mystrobe_top.sp."""
    text = TOP.read_text()
    m = re.search(r"^\.subckt\s+mystrobe_top\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not m:
        raise SimFailed(f"{TOP}: no .subckt mystrobe_top ... .ends")
    lines = []
    for line in m.group(1).splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    ports = lines[0].split()
    return ports, lines[1:]


def split_supplies(instances):
    """The instance lines with each block's vdd on its own net, and the ammeters; SimFailed when an instance of the
    top is not one this bench knows (a new block must be told apart too)."""
    out, meters = [], []
    for line in instances:
        words = line.split()
        name = words[0].lower()
        if name in PASSIVE:
            out.append(line)
            continue
        if name not in BLOCKS:
            raise SimFailed(f"{TOP}: instance {words[0]} is not in power_split's BLOCKS: tell its supply apart")
        nodes = words[1:-1]
        if nodes.count("vdd") != 1:
            raise SimFailed(f"{TOP}: instance {words[0]} has {nodes.count('vdd')} vdd pins, not one")
        nodes = [f"vdd_{name}" if n == "vdd" else n for n in nodes]
        out.append(" ".join([words[0], *nodes, words[-1]]))
        meters.append(f"Vm_{name} vdd vdd_{name} 0")
    missing = set(BLOCKS) - {line.split()[0].lower() for line in instances}
    if missing:
        raise SimFailed(f"{TOP}: no instance {', '.join(sorted(missing))}")
    return out, meters


def table_choice(band=None):
    """The band nearest 6.4 GHz at vmid in the joint table (or BAND), its ILFD code and ip code (TRIM[200 MHz] +
    ip_adj), all from the joint table's rows."""
    rows = [r for r in csv.DictReader(line for line in TABLE.open() if not line.startswith("#"))]
    bands = [r for r in rows if r["band"].isdigit()]
    trim = {r["fref_mhz"]: int(r["ip_code"]) for r in rows if r["band"].startswith("trim")}
    if len(bands) != 16 or "200" not in trim:
        raise SimFailed(f"{TABLE}: 16 band rows and the 200 MHz trim row expected")
    if band is None:
        best = min(bands, key=lambda r: abs(float(r["f_mid_ghz"]) - 6.4))
    else:
        best = next((r for r in bands if int(r["band"]) == band), None)
        if best is None:
            raise SimFailed(f"{TABLE}: no band {band}")
    ip = min(15, max(0, trim["200"] + int(best["ip_adj"])))
    return int(best["band"]), int(best["vco_code"]), int(best["ilfd_code"]), ip


def deck(header, netlist, vdd, folder, band=None):
    ports, instances = top_body()
    lines, meters = split_supplies(instances)
    band, vco_code, ilfd_code, ip = table_choice(band)
    bit = lambda code, k: f"{vdd if (code >> k) & 1 else 0}"
    t_close = WARM_NS * 1e-9
    t_end = t_close + WINDOW_CYCLES * TREF
    names = [f"Vm_{n}" for n in BLOCKS]
    body = "\n".join(lines)
    return band, ilfd_code, ip, f"""* power_split: the top's supply by block, band {band}, ILFD code {ilfd_code}, ip code {ip}
.include "{header}"
.include "{netlist}"
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{chr(10).join(meters)}
* blocks/mystrobe_top.sp's instances, each block's vdd behind its own ammeter
{body}
* the four enables on, the loop's controls as the logic sets them in lock
Venb en_bias 0 {{vdd}}
Venr en_rf 0 {{vdd}}
Vend en_div 0 {{vdd}}
Venc en_cp 0 {{vdd}}
Vhold hold 0 0
Vts1 tsel1 0 0
Vts0 tsel0 0 0
{chr(10).join(f"Vb{k} b{k} 0 {bit(vco_code, k)}" for k in range(4))}
{chr(10).join(f"Vc{k} c{k} 0 {bit(ilfd_code, k)}" for k in range(4))}
{chr(10).join(f"Vt{k} t{k} 0 {bit(ip, k)}" for k in range(4))}
* the reference, rail to rail; the PFD and the divider released just after its edge at t_close
Vref ref 0 PULSE(0 {{vdd}} {TREF - RISE / 2:.6e} {RISE:.3e} {RISE:.3e} {TREF / 2 - RISE:.6e} {TREF:.6e})
Vrst rst 0 PWL(0 {{vdd}} {t_close + 30e-12:.6e} {{vdd}} {t_close + 30e-12 + RISE:.6e} 0)
Vrstb rstb 0 PWL(0 0 {t_close + 30e-12:.6e} 0 {t_close + 30e-12 + RISE:.6e} {{vdd}})
* the PHY's load
Cloadp outp 0 100f
Cloadn outn 0 100f
Ikick tp tn {KICK}
.ic v(vint)={VINT_FRAC * vdd:.4f} v(vprop)={vdd / 2:.4f}
.options method=trap
.save v(fb) {' '.join(f'i({n})' for n in names)} i(vdd)
.tran {STEP:.4e} {t_end:.6e} 0 {STEP:.4e}
{chr(10).join(f".meas tran a_{n[3:]} avg i({n}) from={t_close:.6e} to={t_end:.6e}" for n in names)}
.meas tran a_total avg i(vdd) from={t_close:.6e} to={t_end:.6e}
.meas tran t_fb1 when v(fb)={vdd / 2:.4f} rise=1 from={t_close:.6e}
.meas tran t_fbn when v(fb)={vdd / 2:.4f} rise={WINDOW_CYCLES - 1} from={t_close:.6e}
.control
run
quit
.endc
.end
"""


def value(text, name):
    m = re.search(rf"(?mi)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
    if not m or re.search(rf"(?mi)^\s*{name}\s*=\s*failed|measure '?{name}'?.*failed", text):
        return None
    return float(m.group(1))


def main():
    started = time.time()
    header, netlist, folder, vdd = signoff_env("power_split")
    try:
        want = os.environ.get("POWER_SPLIT_BAND")
        if want is not None and not want.isdigit():
            raise SimFailed(f"POWER_SPLIT_BAND={want!r} is not a band number")
        band, ilfd_code, ip, text = deck(header, netlist, vdd, folder, int(want) if want is not None else None)
        out = run_ngspice(text, "power_split", folder)
        amps = {b: value(out, f"a_{n}") for n, b in BLOCKS.items()}
        total = value(out, "a_total")
        t1, tn = value(out, "t_fb1"), value(out, "t_fbn")
        missing = [b for b, a in amps.items() if a is None] + (["total"] if total is None else [])
        if missing:
            raise SimFailed(f"no supply current measured for {', '.join(missing)}")
        if t1 is None or tn is None or tn <= t1:
            raise SimFailed(f"the divider gave fewer than {WINDOW_CYCLES - 1} fb rising edges in the window")
    except SimFailed as error:
        print(f"Error: {error}")
        print(f"wall_s = {time.time() - started:.1f}")
        return 1
    split = sum(amps.values()) * vdd * 1e3
    whole = -total * vdd * 1e3
    if abs(split - whole) > 0.01 * abs(whole):
        print(f"Error: the blocks' ammeters sum to {split:.4f} mW against the supply's {whole:.4f} mW")
        print(f"wall_s = {time.time() - started:.1f}")
        return 1
    # an ammeter from vdd into a block reads the block's supply current as positive; Vdd's own current is negative
    for b, a in amps.items():
        print(f"p_{b}_mw = {a * vdd * 1e3:.4f}")
    print(f"p_total_mw = {whole:.4f}")
    print(f"p_sum_mw = {split:.4f}")
    print(f"fb_mhz = {(WINDOW_CYCLES - 2) / (tn - t1) / 1e6:.3f}")
    print(f"band = {band}")
    print(f"ilfd_code = {ilfd_code}")
    print(f"ip_code = {ip}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
