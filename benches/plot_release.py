#!/usr/bin/env python3
"""Draws the div_release bench's sweeps: the clk edge (counted from E) that the first fb follows against rstb's
offset from E, one panel a run (a PNG at OUT, not committed). Steps that fail are drawn red.

Reads the step lines that benches/div_release.py printed in each run's command.log. Usage:
    python3 benches/plot_release.py OUT.png TITLE LABEL=RUN_FOLDER [LABEL=RUN_FOLDER ...]
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STEP = re.compile(r"^step\s+\d+: rstb\s+([-+0-9.]+) ps from E .*?after edge (\d+|None), \d+ j words, (\d+) illegal(.*)$")


def read_steps(log):
    """[(offset_ps, edge or 0, failed)] from a command.log's step lines; SystemExit when there are none."""
    out = []
    for line in log.read_text().splitlines():
        m = STEP.match(line)
        if m:
            out.append((float(m[1]), 0 if m[2] == "None" else int(m[2]), "FAIL" in m[4] or int(m[3]) > 0))
    if not out:
        sys.exit(f"plot_release.py: no step lines in {log}")
    return out


def main():
    if len(sys.argv) < 4 or any("=" not in arg for arg in sys.argv[3:]):
        sys.exit(__doc__)
    runs = [arg.split("=", 1) for arg in sys.argv[3:]]
    figure, axes = plt.subplots(1, len(runs), sharey=True, figsize=(2.6 * len(runs), 2.8), dpi=100, squeeze=False)
    for ax, (label, folder) in zip(axes[0], runs):
        log = next(Path(folder).glob("spec/div_release/*/command.log"), None) or Path(folder) / "command.log"
        if not log.exists():
            sys.exit(f"plot_release.py: no command.log under {folder}")
        steps = read_steps(log)
        good = [(x, n) for x, n, bad in steps if not bad]
        bad = [(x, n) for x, n, b in steps if b]
        ax.plot([x for x, _ in good], [n for _, n in good], "o", markersize=3, color="tab:blue")
        if bad:
            ax.plot([x for x, _ in bad], [n for _, n in bad], "o", markersize=5, color="tab:red")
        ax.set_title(f"{label}: {len(bad)} of {len(steps)} fail", fontsize=9)
        ax.set_xlabel("rstb after E (ps)")
        ax.set_yticks([15, 16, 17, 18])
        ax.set_ylim(14.5, 18.5)
        ax.grid(linewidth=0.3)
    axes[0][0].set_ylabel("first fb after edge")
    figure.suptitle(sys.argv[2], fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[1])


if __name__ == "__main__":
    main()
