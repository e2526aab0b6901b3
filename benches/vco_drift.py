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
                         the same at -40 and 105 C (each mean over 7 to 11.2 ns of a run)
The circuit is the vco bench's (benches/vco_tune.sp): the bias cell (its ib_vco and ib_buf into the VCO and the
buffer, as the top wires it, its other current outputs into 10 kohm), the VCO, its coil and the CML buffer into
40 fF a side, vprop = vdd/2. Three decks: the corner's temperature (16 bands x vint 0.3 V, vdd/2, vdd - 0.3 V),
-40 C and 105 C (16 bands at vdd/2), the bias cell at the same temperature as the VCO; each point is a kicked
11.2 ns run, frequency from the 20th to the 60th rising zero crossing of v(tp) - v(tn). The temperature is set by
rewriting the .temp line of $SIGNOFF_HEADER; nothing else of the corner changes. It exits non-zero when ngspice
fails or any frequency or bias current is missing.

Run by signoff (`signoff sim signoff/mystrobe.toml vco_drift --corner tt`).
"""

import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import SimFailed, run_ngspice, signoff_env, vco_chain  # noqa: E402
from stress import BenchError, port_nets, read_subckts  # noqa: E402  (the same netlist reader as the stress bench)

TEMPS = (-40, 105)
BANDS = range(16)


def deck_text(header, netlist, vdd, points, subckts):
    lines = [f"""* vco_drift: {len(points)} points
{vco_chain(header, netlist, subckts, port_nets, "{vdd}", "{vdd/2}")}* run settings, changed by alterparam and a reset before each run: every run solves its own operating
* point from scratch (alter alone let ngspice start from the last run's state and find a false one)
.param pb0=0 pb1=0 pb2=0 pb3=0 pvi=0.6
Vi vint 0 {{pvi}}
Vs0 b0 0 {{pb0}}
Vs1 b1 0 {{pb1}}
Vs2 b2 0 {{pb2}}
Vs3 b3 0 {{pb3}}
.options method=trap
.save v(dd) i(Vmiv) i(Vmib)
.control
set num_threads=1
"""]
    for name, band, vint in points:
        lines.append(f"alterparam pb0 = {vdd * (band & 1)}\nalterparam pb1 = {vdd * ((band >> 1) & 1)}\n"
                     f"alterparam pb2 = {vdd * ((band >> 2) & 1)}\nalterparam pb3 = {vdd * ((band >> 3) & 1)}\n"
                     f"alterparam pvi = {vint:.4f}\nreset\ntran 3p 11.2n 0 3p\nlet t1 = 0\nlet t2 = 0\n"
                     f"meas tran t1 when v(dd)=0 rise=20\nmeas tran t2 when v(dd)=0 rise=60\n"
                     f"if t2 > t1\n  let fq = 40/(t2 - t1)/1e6\nelse\n  let fq = 0\nend\n"
                     f"echo \"{name} = $&fq\"\n"
                     f"meas tran iv avg i(Vmiv) from=7n to=11.2n\nmeas tran ibu avg i(Vmib) from=7n to=11.2n\n"
                     f"let ivu = iv*1e6\nlet ibuu = ibu*1e6\n"
                     f"echo \"i{name[1:]}_vco = $&ivu\"\necho \"i{name[1:]}_buf = $&ibuu\"\ndestroy all\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def run(folder, tag, text):
    out = run_ngspice(text, tag, folder)
    return {k: float(v) for k, v in re.findall(r"(?m)^([fi]_\w+) = ([-+0-9.eE]+)\s*$", out)}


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
        f.update(run(folder, "corner_temp", deck_text(header, netlist, vdd, corner_pts, subckts)))
        for temp in TEMPS:
            hfile = folder / f"header_{temp}.spice"
            hfile.write_text(re.sub(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp}", head))
            tag = "m40" if temp < 0 else f"p{temp}"
            pts = [(f"f_{tag}_b{b}", b, vdd / 2) for b in BANDS]
            f.update(run(folder, f"temp_{tag}", deck_text(hfile, netlist, vdd, pts, subckts)))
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
