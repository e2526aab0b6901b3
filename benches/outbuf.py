#!/usr/bin/env python3
"""Bench outbuf: the output's duty cycle (row duty, stretch: 48 to 52 % at every corner under 30 mismatch samples).

The output path as blocks/mystrobe_top.sp wires it: the output converter (c2c, instance xc2co) on the ILFD's tank,
its outputs into the output driver with duty-cycle correction (outdrv, instance xoutdrv), whose outputs carry the
PHY's load of 100 fF a side (the architecture plan, section 1). One ngspice run a corner and sample, every device of
both cells under the sample's mismatch; nothing else of the loop is in the deck.
    The drive is the ILFD tank's own waveform, not a plain sine, but as stated constants (TANK), not a measurement
made in the bench: each side of the tank as its mean and first four harmonics, read (a Fourier series over the whole
ILFD cycles of the read window) from the div bench's band-15 swing run at the corner, the band with the least swing
(development runs of `signoff sim signoff/mystrobe.toml div --corner C --samples 0` on this tree: build/sim-obtank-tt,
-ss_hot, -ff_cold, file swing_b15.dat). What that keeps of a real tank: its least swing, its common mode, its own
duty cycle (the second harmonic, 6 to 8 % of the fundamental, is common to both sides and sits near -160 degrees:
each side of the tank alone is high about 0.4 % under half the period about its mean at tt), and its differential
imbalance (side n 0.5 % smaller and 0.5 degree off opposition). What the bench does not see: the tank's own
mismatch (the VCO, buffer and ILFD are not in the deck, so a sample moves the converter and the driver only; the
driver's loop takes out any skew that reaches its input within its range, vc about 0.57 to 0.71 V over the samples
run), and the tank's shape in the output's band: band 15 runs at 2.76 to 3.00 GHz at vint 0.3 V, below the
output's 3.12-3.28 GHz, where the swing is a few percent larger and the harmonics a little smaller (band 7 at tt:
3.13 GHz, 0.314 V, second harmonic 6.3 % of the fundamental against 7.4 % on band 15). The same waveform is played
at 3.12 GHz and at 3.28 GHz, the ends of the output's range. A corner not in TANK (a crossing run under another
corner's name is still under that name) stops the bench with an error.
    The run: the drive at F_LO from 0 to T_SW, then, phase-continuous, at F_HI to T_STOP, 100 steps a cycle at
F_HI. The converter's AC-coupled gates start from their operating point (they settle within about 6 ns); the
driver's loop controls start at VC_START and its sense nodes at vdd/2 (.ic), near where the loop settles (0.60 /
0.63 / 0.65 V at ss_hot / tt / ff_cold, nominal), and settle within 10 to 15 ns. Read windows: READ (14 to 24 ns at
F_LO, 30 to 40 ns at F_HI). Each side's duty is its time above vdd/2 over the whole cycles of a window (from the
first rising crossing to the last, every cycle holding exactly one falling crossing and a period within 10 % of the
drive's); the differential duty is the time that outp - outn spends above 0. Printed, in %:
duty_{p,n,diff}_{lo,hi}_pct, settle_drift_pct (the largest change of any of them between its window's halves: a
loop still settling shows here), and duty_pct, the one farthest from 50 % (row duty); vc_{p,n}_{lo,hi}_v (the
loop's controls, mean over each window), power_c2c_{lo,hi}_mw and power_outdrv_{lo,hi}_mw (each cell from its own
supply), wall_s. It exits non-zero when ngspice fails or prints an error, a waveform is missing or short, a measure
is missing, or a window holds fewer than 4 whole cycles or a cycle without exactly one falling crossing or of a
wrong period.

Run by signoff (`signoff sim signoff/mystrobe.toml outbuf --corner tt`), which sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_CORNER (and a sample's mismatch in the header). About 14 to 21 s a run on one
core beside one other run (build/sim-obmm3: `signoff sim ... outbuf --corner tt,ss_hot,ff_cold -j 2`, 93 runs in about 12 minutes).
"""

import math
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import SimFailed, run_ngspice, signoff_env  # noqa: E402
from netlist import BenchError, port_nets, read_subckts  # noqa: E402

F_LO, F_HI = 3.12e9, 3.28e9   # Hz: the output's range (the architecture plan, section 1)
T_SW = 24e-9                  # s: the drive steps from F_LO to F_HI here, phase-continuous ...
T_STOP = 40e-9                # s: ... and the run ends here
STEPS = 100                   # time steps a cycle at F_HI
READ = ((14e-9, 24e-9, F_LO), (30e-9, 40e-9, F_HI))   # read windows (s) and the drive's frequency in each
LOAD = "100f"                 # each output side: the PHY's load (the architecture plan, section 1)
VC_START = 0.62               # V: the driver's loop controls start here (.ic), near their operating point

# The tank at each corner (see the module's text): the common mode (V) and, for side p and side n, the harmonics
# (k, amplitude in V, phase in degrees) of CM + sum a_k sin(k theta + p_k), theta the drive's phase.
TANK = {
    # build/sim-obtank-tt, swing_b15.dat: 2.8817 GHz, least swing 0.3060 V a side
    "tt": (0.7647, ((1, 0.30291, 0.0), (2, 0.02254, -158.2), (3, 0.01770, 97.0), (4, 0.00310, 164.7)),
           ((1, 0.30130, 179.5), (2, 0.02305, -159.6), (3, 0.01757, -82.6), (4, 0.00298, 165.0))),
    # build/sim-obtank-ss_hot, swing_b15.dat: 2.7638 GHz, least swing 0.3090 V a side
    "ss_hot": (0.6789, ((1, 0.30487, 0.0), (2, 0.01792, -160.7), (3, 0.01324, 110.5), (4, 0.00158, 166.1)),
               ((1, 0.30336, 179.5), (2, 0.01858, -162.3), (3, 0.01313, -69.3), (4, 0.00150, 166.0))),
    # build/sim-obtank-ff_cold, swing_b15.dat: 3.0048 GHz, least swing 0.2894 V a side
    "ff_cold": (0.8513, ((1, 0.28707, 0.0), (2, 0.02332, -153.8), (3, 0.02161, 85.5), (4, 0.00309, 174.7)),
                ((1, 0.28568, 179.5), (2, 0.02364, -155.2), (3, 0.02140, -94.3), (4, 0.00296, 175.3))),
}


def crossings(t, v, level, rising=True):
    """Times at which the piecewise-linear waveform (t, v) crosses LEVEL going up (or down), interpolated."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0 <= b) if rising else (a >= 0 > b):
            out.append(t[i - 1] - a * (t[i] - t[i - 1]) / (b - a))
    return out


def duty(t, v, level, t0, t1, f=None):
    """The duty cycle (%) of (t, v) at LEVEL over the whole cycles inside [t0, t1]: from the first rising crossing
    after t0 to the last before t1, the time spent above LEVEL over that span, and the number of cycles. Every
    cycle must hold exactly one falling crossing; with F (Hz) the cycle count must match F over the span to within
    a tenth of a cycle and every period lie within 10 % of 1/F. BenchError otherwise, or with fewer than 4 cycles."""
    rise = [x for x in crossings(t, v, level) if t0 <= x <= t1]
    fall = [x for x in crossings(t, v, level, rising=False) if t0 <= x <= t1]
    if len(rise) < 5:
        raise BenchError(f"{len(rise)} rising crossings of {level:g} between {t0 * 1e9:g} and {t1 * 1e9:g} ns")
    high = 0.0
    j = 0
    for a, b in zip(rise, rise[1:]):
        inside = []
        while j < len(fall) and fall[j] < b:
            if fall[j] > a:
                inside.append(fall[j])
            j += 1
        if len(inside) != 1:
            raise BenchError(f"{len(inside)} falling crossings in the cycle from {a * 1e9:.4f} ns")
        if f is not None and abs((b - a) * f - 1) > 0.1:
            raise BenchError(f"a period of {(b - a) * 1e12:.1f} ps from {a * 1e9:.4f} ns at {f / 1e9:g} GHz")
        high += inside[0] - a
    span = rise[-1] - rise[0]
    cycles = len(rise) - 1
    if f is not None and abs(span * f - cycles) > 0.1:
        raise BenchError(f"{cycles} cycles in {span * 1e9:.4f} ns at {f / 1e9:g} GHz")
    return 100 * high / span, cycles


def source(name, node, cm, side, ph):
    """A B-source line: CM plus the harmonics SIDE of the phase expression PH (cycles)."""
    terms = " + ".join(f"{a:.5f}*sin({k}*2*pi*{ph} + {math.radians(p):.6f})" for k, a, p in side)
    return f"B{name} {node} 0 V = {cm:.4f} + {terms}"


def deck(header, netlist, vdd, subckts, tank):
    """The output converter and the output driver as the top wires them (xc2co on the tank's op, on; its outputs
    ob_p, ob_n into xoutdrv; outp, outn into the PHY's load), driven by TANK's waveform at F_LO and then F_HI, each
    cell's supply through its own ammeter (Vmc, Vmo); the driver's loop starts from VC_START and vdd/2 (.ic)."""
    c2c = port_nets("c2c", subckts["c2c"][0], {"vdd": "vddc", "vss": "0", "en": "en", "inp": "op", "inn": "on",
                                               "outp": "ob_p", "outn": "ob_n"}, set())
    drv = port_nets("outdrv", subckts["outdrv"][0], {"vdd": "vddo", "vss": "0", "en": "en", "inp": "ob_p",
                                                     "inn": "ob_n", "outp": "outp", "outn": "outn"}, set())
    cm, side_p, side_n = tank
    ph = f"({F_LO:.6e}*time + {F_HI - F_LO:.6e}*max(time - {T_SW:.4e}, 0))"
    step = 1 / (F_HI * STEPS)
    means = "\n".join(f"meas tran ic{i} avg i(vmc) from={a:.4e} to={b:.4e}\n"
                      f"meas tran io{i} avg i(vmo) from={a:.4e} to={b:.4e}\n"
                      f"meas tran vcp{i} avg v(xo.vcp) from={a:.4e} to={b:.4e}\n"
                      f"meas tran vcn{i} avg v(xo.vcn) from={a:.4e} to={b:.4e}" for i, (a, b, _) in enumerate(READ))
    start = " ".join(f"v(xo.{n})={v:.4f}" for n, v in (("vcp", VC_START), ("vcn", VC_START), ("mp", vdd / 2),
                                                          ("mn", vdd / 2)))
    return f"""* outbuf: the output converter and driver on the ILFD tank's waveform, {F_LO / 1e9:g} then {F_HI / 1e9:g} GHz
.include "{header}"
.include "{netlist}"
Vdd vdd 0 {vdd}
Vmc vdd vddc 0
Vmo vdd vddo 0
Ven en 0 {vdd}
{source("p", "op", cm, side_p, ph)}
{source("n", "on", cm, side_n, ph)}
Xc {' '.join(c2c)} c2c
Xo {' '.join(drv)} outdrv
Clp outp 0 {LOAD}
Cln outn 0 {LOAD}
.ic {start}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) i(vmc) i(vmo) v(xo.vcp) v(xo.vcn)
tran {step:.4e} {T_STOP:.4e} 0 {step:.4e}
{means}
wrdata outbuf.dat v(outp) v(outn)
.endc
.end
"""


def read_wrdata(path, n, least=1000):
    """(t, [n columns]) from an ngspice wrdata file with a header line; BenchError when short or ragged."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    t, cols = [], [[] for _ in range(n)]
    for line in path.read_text().split("\n")[1:]:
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


def measures(out, names):
    """{name: value} of ngspice's `name = value` lines; BenchError on a missing or failed one."""
    got = {}
    for name in names:
        m = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", out)
        if not m or re.search(rf"(?mi)^\s*{name}\s*=\s*failed", out):
            raise BenchError(f"measure {name} is missing or failed (outbuf.log)")
        got[name] = float(m[1])
    return got


def window(t, v, level, a, b, f):
    """duty() over [a, b], and the larger change of it between the window's halves (%)."""
    d, _ = duty(t, v, level, a, b, f)
    mid = 0.5 * (a + b)
    return d, abs(duty(t, v, level, mid, b, f)[0] - duty(t, v, level, a, mid, f)[0])


def main():
    header, netlist, folder, vdd = signoff_env("outbuf.py")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    start = time.time()
    try:
        if corner not in TANK:
            raise BenchError(f"no tank waveform for corner {corner!r} (TANK has {', '.join(TANK)})")
        subckts = read_subckts(Path(netlist).read_text())
        for cell in ("c2c", "outdrv"):
            if cell not in subckts:
                raise BenchError(f"cell {cell} is not in $SIGNOFF_NETLIST")
        data = folder / "outbuf.dat"
        if data.exists():
            data.unlink()
        out = run_ngspice(deck(header, netlist, vdd, subckts, TANK[corner]), "outbuf", folder)
        meas = measures(out, [f"{x}{i}" for i in range(len(READ)) for x in ("ic", "io", "vcp", "vcn")])
        t, (vp, vn) = read_wrdata(data, 2)
        diff = [x - y for x, y in zip(vp, vn)]
        figs, drift = {}, 0.0
        for (a, b, f), tag in zip(READ, ("lo", "hi")):
            for side, v, level in (("p", vp, vdd / 2), ("n", vn, vdd / 2), ("diff", diff, 0.0)):
                figs[f"{side}_{tag}"], moved = window(t, v, level, a, b, f)
                drift = max(drift, moved)
    except (BenchError, SimFailed, OSError) as err:
        print(f"outbuf.py: {err}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"duty_{name}_pct = {value:.3f}")
    print(f"settle_drift_pct = {drift:.3f}")
    for i, tag in enumerate(("lo", "hi")):
        print(f"vc_p_{tag}_v = {meas[f'vcp{i}']:.4f}")
        print(f"vc_n_{tag}_v = {meas[f'vcn{i}']:.4f}")
        print(f"power_c2c_{tag}_mw = {meas[f'ic{i}'] * vdd * 1e3:.4f}")
        print(f"power_outdrv_{tag}_mw = {meas[f'io{i}'] * vdd * 1e3:.4f}")
    print(f"wall_s = {time.time() - start:.1f}")
    print(f"duty_pct = {max(figs.values(), key=lambda x: abs(x - 50)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
