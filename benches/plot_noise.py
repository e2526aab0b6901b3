#!/usr/bin/env python3
"""Draws the noise bench's run: phase noise at the 3.2 GHz output by source (doc/plots/phase_noise_tt.png).

Reads phase_noise_tt.csv that model/noise.py wrote in its run folder (dBc/Hz per source and the total, 10 kHz to
100 MHz). Every curve is an estimate. Usage:
    python3 benches/plot_noise.py RUN_FOLDER OUT.png [TITLE]
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    table = Path(sys.argv[1]) / "phase_noise_tt.csv"
    if not table.exists():
        sys.exit(f"plot_noise.py: {table} is missing: run the noise bench first")
    rows = list(csv.DictReader(line for line in table.open() if not line.startswith("#")))
    if not rows:
        sys.exit(f"plot_noise.py: {table} holds no rows")
    freqs = [float(row["f_hz"]) for row in rows]
    names = [k for k in rows[0] if k not in ("f_hz", "total")]
    figure, axes = plt.subplots(figsize=(7, 4.4), dpi=90)
    colours = plt.get_cmap("tab20").colors
    for k, name in enumerate(names):
        axes.semilogx(freqs, [float(row[name]) for row in rows], linewidth=1.2, color=colours[(2 * k) % 20 + k // 10],
                      linestyle="-" if k % 2 == 0 else "--", label=name)
    axes.semilogx(freqs, [float(row["total"]) for row in rows], "k", linewidth=2, label="total")
    axes.set_xlim(freqs[0], freqs[-1])
    top = max(float(row["total"]) for row in rows)
    axes.set_ylim(top - 80, top + 10)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at 3.2 GHz (dBc/Hz)")
    axes.set_title(sys.argv[3] if len(sys.argv) > 3 else "noise bench: phase noise by source (estimate)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower left")
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
