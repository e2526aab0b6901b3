#!/usr/bin/env python3
"""Bench div: the divider's speed margin with its converter (design review R16).

The highest frequency that the divider can see at a corner is half the top of that corner's VCO range. The top
is measured here at the corner: the VCO with its coil and CML buffer (biased by the bias cell, design review R28) on band 0,
the fastest, with vint on the rail (vdd, beyond the 0.3 ... vdd - 0.3 V that the loop uses and the vint tie of the
end-band reach check) and vprop at vdd/2 + 0.1 V (the top of the vco bench's vprop range); a kicked 11.2 ns run,
frequency from the 20th to the 60th rising zero crossing of v(tp) - v(tn):
    f_see = f_vco_top / 2
Then the divider's converter (c2c, the cell that the top instantiates as xc2cd) is driven by an ideal
differential sine of 0.20 V peak a side, common mode 0.6 V (the converter's input is AC-coupled): about 70 % of
the ILFD's smallest swing, 0.28 V a side at ff_cold (0.31 at tt, 0.34 at ss_hot: the model bench's ILFD runs,
mean over its bands, build/sim-fit-10, -6, -9). At 150 mV a side, the converter's design minimum, it has no room
left under mismatch at ss_hot (3 of 20 samples below 15 %, least 13.3 %, on the converter with stage 3 self-biased;
doc/failures.md). The converter drives tspc_div16 on
clk, its dummy on clkb; j0..j7 carry 5 fF pins and fb the PFD's input (10 fF). The sine starts at f_see with the divider in reset, rstb rises at 2.0 ns, and from
4 ns the frequency rises linearly to CHIRP_TOP x f_see at CHIRP_NS. The input's phase is known in closed form,
so every check counts input cycles exactly:
    - every fb period (rising edge to rising edge) spans 16 input cycles (to within half a cycle);
    - at every rising zero crossing of the input, j0..j7 read at vdd/2 form a legal 8-bit Johnson word
      (one run of ones, or of zeros, in the ring's order) whose state moves 0, 1 or 2 steps from the previous
      crossing's (1 when settled; 0 or 2 while the divider's delay, in cycles, grows with the chirp), never
      standing still at two crossings running;
    - fb keeps rising to the chirp's end (no more than 19 input cycles after its last rise);
The divider holds up to f_ok, the input frequency at the start of the fb period in which the first check
failed (the whole chirp when none failed: then f_ok is a lower bound). Printed:
    margin_pct       100 (f_ok / f_see - 1)     (project rows div_margin, div_margin_mismatch: min 15)
    f_ok_ghz, f_see_ghz, f_vco_top_ghz, chirp_top_ghz, first_fail (0 none, 1 an fb period, 2 an illegal j word,
    3 a j state moving back or by more than 2, 4 fb stopped, 5 the j state standing still twice running),
    first_fb_cycles (input cycles from the release to the first fb rise: 15 plus the delay, the divider's
    reset state reading as state 1), fb_periods_checked,
    words_checked, clk_to_fb_ps (clk's rising edge to fb's, at the chirp's start), div_power_mw, c2c_power_mw
    (at f_see, before the chirp)
It exits non-zero when ngspice fails, a waveform is missing, the VCO does not oscillate, or the divider gives
no fb edge at all.

Run by signoff (`signoff sim signoff/mystrobe.toml div --corner tt`), which sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD (and a sample's mismatch in the header for the mismatch row).
"""

import math
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import SimFailed, run_ngspice, signoff_env, vco_chain  # noqa: E402
from stress import BenchError, port_nets, read_subckts  # noqa: E402  (the same netlist reader as the stress bench)

AMP = 0.20                  # V peak a side into the converter: 70 % of the ILFD's smallest swing (see above)
CM = 0.6                    # V
T_REL = 2.0e-9              # rstb rises
T_CHIRP = 4.0e-9            # the chirp starts
CHIRP_NS = 80.0             # ... and ends (ns)
F_START = 1.0               # x f_see, before the chirp
CHIRP_TOP = 1.4             # x f_see, at the chirp's end
STEPS = 50                  # time steps a cycle at the chirp's top


def vco_top(folder, header, netlist, vdd, subckts):
    text = f"""* div: the top of the VCO's range at this corner (band 0, vint at vdd, vprop at vdd/2 + 0.1 V)
{vco_chain(header, netlist, subckts, port_nets, vdd, f"{vdd / 2 + 0.1:.4f}")}Vi vint 0 {vdd}
Vs0 b0 0 0
Vs1 b1 0 0
Vs2 b2 0 0
Vs3 b3 0 0
.options method=trap
.save v(dd)
.control
set num_threads=1
tran 3p 11.2n 0 3p
meas tran t1 when v(dd)=0 rise=20
meas tran t2 when v(dd)=0 rise=60
if t2 > t1
  let fq = 40/(t2 - t1)
else
  let fq = 0
end
echo "f_vco_top = $&fq"
.endc
.end
"""
    out = run_ngspice(text, "vco_top", folder)
    m = re.search(r"(?m)^f_vco_top = ([-+0-9.eE]+)\s*$", out)
    if not m or float(m[1]) <= 1e9:
        raise BenchError("the VCO gave no frequency at the top of its range (vco_top.log)")
    return float(m[1])


def chirp_deck(folder, header, netlist, vdd, subckts, f_see):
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
    text = f"""* div: converter and divider, {f0 / 1e9:.4f} GHz, then a chirp to {f1 / 1e9:.4f} GHz at {CHIRP_NS} ns
.include "{header}"
.include "{netlist}"
Vdd vdd 0 {vdd}
Vmc vdd vddc 0
Vmd vdd vddd 0
Ven en 0 {vdd}
Vrstb rstb 0 PWL(0 0 {T_REL:.4e} 0 {T_REL + 20e-12:.4e} {vdd})
Bip ip 0 V = {CM} + {AMP} * sin(2*pi*{ph})
Bin in 0 V = {CM} - {AMP} * sin(2*pi*{ph})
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


def read_wrdata(path, n):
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
    if len(t) < 1000:
        raise BenchError(f"{path.name}: {len(t)} samples")
    return t, cols


def crossings(t, v, level, rising=True):
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0 <= b) if rising else (a >= 0 > b):
            out.append(t[i - 1] - a * (t[i] - t[i - 1]) / (b - a))
    return out


def at(t, v, when, lo=[0]):
    """v at time when (linear), searching on from the last index (calls come in time order)."""
    i = lo[0]
    while i + 1 < len(t) and t[i + 1] < when:
        i += 1
    lo[0] = i
    if i + 1 >= len(t):
        return v[-1]
    return v[i] + (v[i + 1] - v[i]) * (when - t[i]) / (t[i + 1] - t[i])


def johnson_state(bits):
    """State 0..15 of a legal Johnson word j0..j7 (s = popcount for j7 = 0, 16 - popcount for j7 = 1), or None."""
    n = sum(bits)
    if bits[7] == 0:
        want = [1] * n + [0] * (8 - n)
        return n if bits == want else None
    want = [0] * (8 - n) + [1] * n
    return (16 - n) % 16 if bits == want else None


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
        for cell in ("vco", "coil_vco", "vco_buf", "c2c", "tspc_div16"):
            if cell not in subckts:
                raise BenchError(f"cell {cell} is not in $SIGNOFF_NETLIST")
        f_top = vco_top(folder, header, netlist, vdd, subckts)
        f_see = f_top / 2
        text, f0, kr = chirp_deck(folder, header, netlist, vdd, subckts, f_see)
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
    except (BenchError, SimFailed) as err:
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
    print(f"f_vco_top_ghz = {f_top / 1e9:.4f}")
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
