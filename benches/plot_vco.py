#!/usr/bin/env python3
"""Draws the VCO's tuning curves at the corners (doc/plots/vco_tuning.png): frequency against vint for the
16 bands, one panel a corner, the specification's 6.24-6.56 GHz range shaded.

Reads the vco bench's run folders (benches/vco_tune.sp run by `signoff sim signoff/mystrobe.toml vco --corner C
--out FOLDER`): FOLDER/spec/vco/C/run.log for its f03_bandN, f06_bandN and f09_bandN (GHz at vint 0.3 V, vdd/2
and vdd - 0.3 V, vprop at vcm) and FOLDER/spec/vco/C/run.sp for the corner's vdd. A run with a dead point, a
missing band or no vdd stops the script with an error, never a partial plot. Usage:
    python3 benches/plot_vco.py OUT.png "TITLE" CORNER=FOLDER [CORNER=FOLDER ...]
"""

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BANDS = 16
TARGET_GHZ = (6.24, 6.56)        # the specification's VCO range
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


def read_run(folder, corner):
    """The corner's vdd and, per band, the frequencies (GHz) at vint 0.3 V, vdd/2 and vdd - 0.3 V."""
    run = Path(folder) / "spec" / "vco" / corner
    log, deck = run / "run.log", run / "run.sp"
    for path in (log, deck):
        if not path.exists():
            raise PlotError(f"{path} is missing: run `signoff sim signoff/mystrobe.toml vco --corner {corner} "
                            f"--out {folder}` first")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("dead point"):
            raise PlotError(f"{log}: {line}")
        m = FIGURE.match(line)
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    vdd = re.search(r"^\.param vdd=([0-9.eE+-]+)", deck.read_text(), re.M)
    if not vdd:
        raise PlotError(f"{deck}: no '.param vdd=' line")
    vdd = float(vdd.group(1))
    if figures.get("meas_failures", 1) != 0:
        raise PlotError(f"{log}: meas_failures is {figures.get('meas_failures', 'not printed')}, not 0")
    curves = []
    for band in range(BANDS):
        names = [f"f03_band{band}", f"f06_band{band}", f"f09_band{band}"]
        missing = [n for n in names if n not in figures]
        if missing:
            raise PlotError(f"{log}: {', '.join(missing)} not printed")
        freqs = [figures[n] for n in names]
        if not all(math.isfinite(f) and f > 0 for f in freqs):
            raise PlotError(f"{log}: band {band} has a frequency that is not a finite positive number: {freqs}")
        curves.append(freqs)
    return vdd, curves, figures


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    out, title = sys.argv[1], sys.argv[2]
    runs = []
    for arg in sys.argv[3:]:
        corner, sep, folder = arg.partition("=")
        if not sep:
            sys.exit(f"plot_vco.py: '{arg}' is not CORNER=FOLDER")
        try:
            runs.append((corner, folder, *read_run(folder, corner)))
        except PlotError as error:
            sys.exit(f"plot_vco.py: {error}")
    figure, panels = plt.subplots(1, len(runs), sharey=True, figsize=(3.2 * len(runs), 4.2), dpi=80,
                                  squeeze=False)
    colours = plt.get_cmap("viridis")
    for panel, (corner, folder, vdd, curves, figures) in zip(panels[0], runs):
        vints = [0.3, vdd / 2, vdd - 0.3]
        panel.axhspan(*TARGET_GHZ, color="0.88", zorder=0)
        for band, freqs in enumerate(curves):
            panel.plot(vints, freqs, "o-", markersize=2.5, linewidth=1, color=colours(band / (BANDS - 1)))
            if band in (0, 15):
                panel.annotate(f"band {band}", (vints[-1], freqs[-1]), fontsize=7, xytext=(2, 0),
                               textcoords="offset points", va="center")
        panel.set_title(f"{corner}: {vdd:.2f} V\noverlap {figures.get('overlap_pct', float('nan')):.1f} %, "
                        f"6.4 GHz band {int(figures.get('band_6g4', -1))}", fontsize=8)
        panel.set_xlabel("vint (V)")
        panel.set_xlim(0.25, vdd - 0.12)
        panel.grid(linewidth=0.3)
    panels[0][0].set_ylabel("VCO frequency (GHz); shaded: 6.24-6.56 GHz")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
