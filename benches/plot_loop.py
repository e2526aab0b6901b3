#!/usr/bin/env python3
"""Draws the loop bench's runs: the fb edges' response to a 50 ps reference step, transistors against the model, one
panel a corner (doc/plots/loop_step.png).

Reads loop_step.csv that benches/loop.py wrote in each run folder. Usage:
    python3 benches/plot_loop.py OUT.png TITLE CORNER=RUN_FOLDER [CORNER=RUN_FOLDER ...]
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) < 4 or any("=" not in arg for arg in sys.argv[3:]):
        sys.exit(__doc__)
    runs = [arg.split("=", 1) for arg in sys.argv[3:]]
    figure, axes = plt.subplots(1, len(runs), sharey=True, figsize=(3.0 * len(runs), 3.2), dpi=100, squeeze=False)
    for ax, (corner, folder) in zip(axes[0], runs):
        table = Path(folder) / "loop_step.csv"
        if not table.exists():
            sys.exit(f"plot_loop.py: {table} is missing: run the loop bench at {corner} first")
        rows = list(csv.DictReader(table.open()))
        edges = [int(row["edge"]) for row in rows]
        tr = [float(row["transistor_ps"]) for row in rows]
        md = [float(row["model_ps"]) for row in rows]
        worst = max(abs(a - b) for a, b in zip(tr, md)) / 50 * 100
        ax.plot(edges, tr, "o-", markersize=3, label="transistors")
        ax.plot(edges, md, "s--", markersize=3, label="model")
        ax.axhline(50, color="grey", linewidth=0.5)
        ax.set_title(f"{corner}: {worst:.1f} % of the step", fontsize=9)
        ax.set_xlabel("fb edge after the step")
    axes[0][0].set_ylabel("fb shift (ps)")
    axes[0][0].legend(fontsize=8, loc="lower right")
    figure.suptitle(sys.argv[2], fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[1])


if __name__ == "__main__":
    main()
