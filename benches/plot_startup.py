#!/usr/bin/env python3
"""Draws the whole top's start-up from reset (a PNG written on demand, not committed; design review R18): the bias run (en_bias
and the logic's 300 ns bias wait: the RF chain's bias currents, vint and the supply current) and the rf run (en_rf
and en_div, the divider's release and en_cp: the VCO's and the ILFD's differential swings, fb and the supply
current), one column a run.

Reads the startup bench's run folder (signoff sim signoff/mystrobe.toml startup --corner C --out FOLDER):
FOLDER/spec/startup/C/bias.dat and rf.dat (wrdata, one header line) and command.log for the times the bench printed.
A missing file or figure stops the script with an error, never a partial plot. Usage:
    python3 benches/plot_startup.py OUT.png CORNER FOLDER
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


def columns(path):
    if not path.exists():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().split("\n")
    head = lines[0].split()
    cols = {h: [] for h in head}
    for line in lines[1:]:
        w = line.split()
        if len(w) == len(head):
            for h, x in zip(head, w):
                cols[h].append(float(x))
    if not cols[head[0]]:
        raise PlotError(f"{path}: no samples")
    return cols


def smooth(t, v, width):
    """A running mean of V over WIDTH seconds (the supply current's ripple at the clocks removed)."""
    out, j, acc = [], 0, 0.0
    for i in range(len(t)):
        acc += v[i]
        while t[i] - t[j] > width:
            acc -= v[j]
            j += 1
        out.append(acc / (i - j + 1))
    return out


def main(argv):
    if len(argv) != 4:
        raise PlotError("usage: plot_startup.py OUT.png CORNER FOLDER")
    out, corner, folder = argv[1], argv[2], Path(argv[3]) / "spec" / "startup" / argv[2]
    log = folder / "command.log"
    if not log.exists():
        raise PlotError(f"{log} is missing")
    figs = {m[1]: float(m[2]) for m in map(FIGURE.match, log.read_text().splitlines()) if m}
    need = ("t_bias90_ns", "t_vco_swing_ns", "t_ilfd_div_ns", "t_fb1_ns")
    if any(k not in figs for k in need):
        raise PlotError(f"{log}: the run printed no {', '.join(k for k in need if k not in figs)}")
    b, r = columns(folder / "bias.dat"), columns(folder / "rf.dat")
    ns = lambda t: [x * 1e9 for x in t]
    fig, ax = plt.subplots(3, 2, figsize=(9, 6.4), sharex="col")
    tb = ns(b["time"])
    ax[0][0].plot(tb, [x * 1e6 for x in b["i(vf_ib_vco)"]], label="ib_vco")
    ax[0][0].plot(tb, [x * 1e6 for x in b["i(vf_ib_ilfd)"]], label="ib_ilfd", ls="--")
    ax[0][0].set_ylabel("bias current (uA)")
    ax[0][0].legend(fontsize=7)
    ax[1][0].plot(tb, b["v(vint)"], label="vint")
    ax[1][0].plot(tb, b["v(vmid)"], label="vmid", ls="--")
    ax[1][0].set_ylabel("V")
    ax[1][0].legend(fontsize=7)
    ax[2][0].plot(tb, [-x * 1e3 for x in smooth(b["time"], b["i(vdd)"], 5e-9)])
    ax[2][0].set_ylabel("supply (mA, 5 ns mean)")
    ax[2][0].set_xlabel("bias run: ns (en_bias at 5 ns)")
    tr = ns(r["time"])
    ax[0][1].plot(tr, [p - n for p, n in zip(r["v(tp)"], r["v(tn)"])], lw=0.3, label="VCO tp - tn")
    ax[0][1].set_ylabel("VCO (V)")
    ax[1][1].plot(tr, [p - n for p, n in zip(r["v(op)"], r["v(on)"])], lw=0.3, color="C1", label="ILFD op - on")
    ax[1][1].plot(tr, r["v(fb)"], lw=0.6, color="C2", label="fb")
    ax[1][1].set_ylabel("ILFD, fb (V)")
    ax[1][1].legend(fontsize=7, loc="upper left")
    ax[2][1].plot(tr, [-x * 1e3 for x in smooth(r["time"], r["i(vdd)"], 1e-9)])
    ax[2][1].set_ylabel("supply (mA, 1 ns mean)")
    ax[2][1].set_xlabel("rf run: ns (en_rf and en_div at 5 ns)")
    for row in ax:
        for a in row:
            a.grid(alpha=0.3)
    fig.suptitle(f"Start-up from reset at {corner} (build/{Path(argv[3]).name}): bias 90 % at "
                 f"{figs['t_bias90_ns']:.1f} ns, VCO swing 90 % at {figs['t_vco_swing_ns']:.1f} ns, ILFD divides "
                 f"from {figs['t_ilfd_div_ns']:.1f} ns, first fb {figs['t_fb1_ns']:.2f} ns after release", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except PlotError as err:
        print(f"plot_startup: {err}", file=sys.stderr)
        sys.exit(1)
