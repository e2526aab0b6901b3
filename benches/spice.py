"""The command benches' shared ngspice runner and $SIGNOFF_* reader.

run_ngspice writes a deck into a run folder, runs `ngspice -b` there (signoff's .spiceinit sets one thread and
loads the kit's OSDI models), keeps the log beside the deck, and raises SimFailed when ngspice exits non-zero or
prints any line that voids a run: an error (other than a failed measure, which a bench checks itself), an
aborted simulation, a time step too small, a file it cannot open, an unknown command, a wrong parameter count, a
singular matrix or failed source stepping.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

VOIDS = re.compile(r"error:|simulation\(s\) aborted|Timestep too small|Unable to open|no such command|"
                   r"Too (few|many) parameters|singular matrix|[Ss]ource stepping failed")
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal)\b")


class SimFailed(Exception):
    pass


def run_ngspice(deck_text, name, folder):
    """Run NAME.sp in FOLDER; return ngspice's output, or raise SimFailed (NAME.log keeps the output)."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    log.write_text(done.stdout)
    bad = [line for line in done.stdout.splitlines()
           if VOIDS.search(line) or (ERROR_LINE.match(line) and not re.search(r"(?i)measure", line))]
    if done.returncode != 0 or bad:
        raise SimFailed(f"ngspice failed on {deck.name} (exit {done.returncode}): {'; '.join(bad[:3])}; see {log}")
    return done.stdout


def signoff_env(bench):
    """($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR as a Path, $SIGNOFF_VDD as a float); exits 2 without them."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", ""))
    except ValueError:
        vdd = None
    if not (header and netlist and folder) or vdd is None:
        print(f"{bench}: needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD", file=sys.stderr)
        sys.exit(2)
    return header, netlist, Path(folder), vdd
