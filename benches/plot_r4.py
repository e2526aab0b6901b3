#!/usr/bin/env python3
"""Draws design review R4's sweeps of the ILFD core (a PNG written on demand, not committed): the input lock range and the tank's
swing against the drive (dB from the corner's least buffer swing, the gate bias as the replica sets it) and against
the injector's gate-bias offset (V from the replica's, at the corner's drive), one line a corner.

Reads the ilfd_core runs made with its development knobs (signoff sim signoff/ilfd.toml ilfd_core --corner C --out
PREFIX-dbD-ofsO, with ILFD_CORE_DRIVE_DB=D and ILFD_CORE_BIAS_OFS=O): PREFIX-dbD-ofsO/spec/ilfd_core/C/command.log
for range_mhz, tank_swing_v and vsg_v. A missing run or figure stops the script with an error, never a partial plot.
Usage:
    python3 benches/plot_r4.py OUT.png CORNER=PREFIX [CORNER=PREFIX ...]
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DRIVES = (-3, 0, 3)
OFFSETS = (-0.1, 0, 0.1)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


def read(prefix, corner, db, ofs):
    log = Path(f"{prefix}-db{db:g}-ofs{ofs:g}") / "spec" / "ilfd_core" / corner / "command.log"
    if not log.exists():
        raise PlotError(f"{log} is missing")
    figs = {m[1]: m[2] for m in map(FIGURE.match, log.read_text().splitlines()) if m}
    try:
        return {k: float(figs[k]) for k in ("range_mhz", "tank_swing_v", "vsg_v")}
    except (KeyError, ValueError) as err:
        raise PlotError(f"{log}: no number for {err}") from None


def main(argv):
    if len(argv) < 3 or any("=" not in a for a in argv[2:]):
        raise PlotError("usage: plot_r4.py OUT.png CORNER=PREFIX [CORNER=PREFIX ...]")
    runs = dict(a.split("=", 1) for a in argv[2:])
    fig, axes = plt.subplots(2, 2, figsize=(8, 5.6), sharex="col")
    for corner, prefix in runs.items():
        drive = [read(prefix, corner, d, 0) for d in DRIVES]
        bias = [read(prefix, corner, 0, o) for o in OFFSETS]
        axes[0][0].plot(DRIVES, [r["range_mhz"] for r in drive], "o-", label=corner)
        axes[1][0].plot(DRIVES, [r["tank_swing_v"] for r in drive], "o-", label=corner)
        vsg = [r["vsg_v"] for r in bias]
        axes[0][1].plot(vsg, [r["range_mhz"] for r in bias], "o-", label=corner)
        axes[1][1].plot(vsg, [r["tank_swing_v"] for r in bias], "o-", label=corner)
    for ax in axes[0]:
        ax.axhline(300, color="grey", lw=0.8, ls="--")
    axes[0][0].set_ylabel("input lock range (MHz)")
    axes[1][0].set_ylabel("tank swing, differential peak (V)")
    axes[1][0].set_xlabel("drive, dB from the least buffer swing")
    axes[1][1].set_xlabel("injector mean Vsg, V (gate bias +-0.1 V)")
    axes[0][0].legend(fontsize=8)
    for row in axes:
        for ax in row:
            ax.grid(alpha=0.3)
    names = ", ".join(f"{Path(prefix).name}-dbD-ofsO" for prefix in runs.values())
    fig.suptitle(f"ILFD core (drawn, extracted), code 7: design review R4's drive and bias sweeps\n(runs {names})",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(argv[1], dpi=90)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except PlotError as err:
        print(f"plot_r4: {err}", file=sys.stderr)
        sys.exit(1)
