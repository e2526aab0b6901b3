#!/usr/bin/env python3
"""The co-simulation harness from the command line, for one corner (model/lib/cosimharness.py's run_corner):

    python3 model/harness.py --params P.inc --corner tt --vdd 1.2 --reach FLO FHI --osdi a.osdi b.osdi --workdir D

--tie FREF_MHZ:B,B (repeatable) gives a reference's tie (model/fit.py's: the nearer band and the one within one
count), whose bands then run forced through the eight start phases. Prints lock_us, the forced cases, the cases not
locked, the false locks, the out-of-band cases and missed flags; exits 2 on a HarnessError (any build or
simulation failure).
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model" / "lib"))
from cosimharness import HarnessError, run_corner  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--reach", type=float, nargs=2, required=True, metavar=("FLO_HZ", "FHI_HZ"))
    ap.add_argument("--osdi", nargs="+", required=True)
    ap.add_argument("--workdir", required=True)
    ap.add_argument("--loop-sp", default=str(ROOT / "model" / "loop.sp"))
    ap.add_argument("--only", help="regular expression on case names (development)")
    ap.add_argument("--keep-raw", action="store_true")
    ap.add_argument("--tie", action="append", default=[], metavar="FREF_MHZ:B,B",
                    help="a reference's tie (the nearer band and the one within one count), e.g. 200:6,7; repeatable")
    a = ap.parse_args(argv)
    try:
        ties = {}
        for item in a.tie:
            f, _, bands = item.partition(":")
            ties[float(f) * 1e6] = [int(b) for b in bands.split(",") if b.strip()]
    except ValueError:
        print(f"harness: --tie takes FREF_MHZ:B,B (got {a.tie})", file=sys.stderr)
        return 2
    try:
        out = run_corner(a.params, a.corner, a.vdd, tuple(a.reach), a.workdir, a.osdi, a.loop_sp, a.only,
                         a.keep_raw, ties=ties)
    except HarnessError as e:
        print(f"harness: {e}", file=sys.stderr)
        return 2
    for k in ("lock_us", "lock_cases_forced", "lock_cases_not_locked", "lock_false_locks", "oob_cases",
              "oob_false_locks", "oob_missed_flags", "wall_s"):
        if k in out:
            print(f"{k} = {out[k]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
