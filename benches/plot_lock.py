#!/usr/bin/env python3
"""Draws the lock bench's run: phase error and vint per reference cycle (doc/plots/lock_CORNER.png).

Reads lock_cycles.csv that benches/lock.py wrote in its run folder. Usage:
    python3 benches/plot_lock.py RUN_FOLDER OUT.png [TITLE]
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
    table = Path(sys.argv[1]) / "lock_cycles.csv"
    if not table.exists():
        sys.exit(f"plot_lock.py: {table} is missing: run the lock bench first")
    rows = list(csv.DictReader(table.open()))
    cycles = [int(row["cycle"]) for row in rows]
    errors = [float(row["phase_err_ps"]) if row["phase_err_ps"] else float("nan") for row in rows]
    vints = [float(row["vint_v"]) for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(cycles, errors, "o-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.axvspan(cycles[-8] - 0.5, cycles[-1] + 0.5, color="0.9")
    top.set_ylabel("fb - ref (ps)")
    top.set_title(sys.argv[3] if len(sys.argv) > 3 else "lock bench: whole transistor loop")
    bottom.plot(cycles, [v * 1e3 for v in vints], "o-", markersize=3, color="tab:red")
    bottom.set_ylabel("vint (mV)")
    bottom.set_xlabel("reference cycle after loop close (shaded: the 8 measured)")
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
