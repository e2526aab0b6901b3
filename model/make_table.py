#!/usr/bin/env python3
"""Writes the joint table (design review R20) from the ilfd bench's tt run and the vco bench's tt run.

    python3 model/make_table.py --ilfd RUN_DIR [--ilfd EARLIER_RUN_DIR ...] --vco RUN_DIR [--check]

--ilfd: the run folder of `signoff sim signoff/mystrobe.toml ilfd --corner tt` (its ilfd_free.csv, ilfd_bands.csv
        and ilfd_meta.txt); --vco: the run folder (or log) of `signoff sim signoff/mystrobe.toml vco --corner tt`
        (its printed f03_bandN, f06_bandN, f09_bandN and kvp_bandN). Both must be tt runs.
Writes model/table.csv and rtl/mystrobe_table.svh (both say they are generated, by this script, from which runs);
--check writes nothing and exits 1 when the files on disk differ from what it would write.

For each VCO band b (vco_code = b):
  ilfd_code  the ILFD code whose input lock range, 2 f_free(code, vint end) +- 2 f_L, best centres the band at
             tt: the code with the largest least margin over the band's two edges (the run's own code is kept
             unless another's is HYSTERESIS = 20 MHz larger, so the table settles). f_free comes from the ilfd
             run's free-running runs of every code at vint 0.3 V and vdd - 0.3 V; f_L and the band edges from its
             edge runs (f_L of a code at an edge: from the edge run, in any of the given runs, that used that code
             nearest in frequency; the first --ilfd run gives the band edges and the codes in use). When a chosen
             code differs from the one the run used, the script says so: run the ilfd bench again at tt with the
             new table and generate again, until the codes stand (the table says whether they do).
  inj_bias   0 for every band: the ilfd cell has no inj_bias port; its injector bias is set by the replica alone,
             and the ilfd bench's margins at every corner (doc/review.md, R15) show the trim is not needed.
  ip_adj     from the band's measured Kvp (vco run, vint = vdd/2, vprop = vcm +- 0.1 V) against the fitted law below,
             plus one code on a band that holds no target at tt (below).
TRIM[ref_code] (ref_code 0..4 = 195, 197.5, 200, 202.5, 205 MHz): the base ip code.
Trim law (architecture section 3, R3): Kp = Ip Rp Kvp / N = 2.27e7 1/s (Kvp in Hz/V) within +-15 %; at lock
Kvp ~ f^3 L dC/dV with f = 32 fref. dC/dV is the varactor's slope averaged over the tank's swing, and the swing
grows with frequency (the tank's parallel resistance Q w L), so over the bands Kvp grows more slowly than f^3:
Kvp_model(f) = K0 (f / 6.4 GHz)^alpha, K0 and alpha fitted to the 16 bands' (f_mid_b, Kvp_b) at tt by least
squares on the logarithms (alpha about 1.8; every band within 1 % of the law). Ip = 0.5 mA x (0.6 + 0.06 code);
Rp = 12 kohm; N = 32.
  TRIM[r]  = round(code(Kvp_model(32 fref_r)))
  ip_adj_b = round(code(Kvp_b) - code(Kvp_model(f_mid_b))) + FAST_ADJ if f_hi_b < 32 x 195 MHz, else without
             FAST_ADJ; within -8..7
  code(Kvp) = (Kp N / (Rp Kvp) / 0.5 mA - 0.6) / 0.06
FAST_ADJ: a band whose tt range (vint 0.3 V to vdd - 0.3 V) lies wholly below the lowest target, 6.24 GHz, holds a
target only where the VCO runs faster than at tt: ff transistors or cold. There Ip Rp runs low (the pump current's
beta-multiplier share falls at cold and Rp is least at bcs: at ff, -40 C, 1.14 V, 0.86 of tt's at one code) while
Kvp at a given frequency stays within a few per cent of tt's, so such a band takes one code more (doc/failures.md).
It prints the worst Kp error over every (ref_code, band) pair whose band holds 32 fref within its vint range,
and exits non-zero when it is over 15 %, when an input is missing or unreadable, or a run is not at tt.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KP = 2.27e7
N = 32
RP = 12e3
FREFS = [195e6, 197.5e6, 200e6, 202.5e6, 205e6]
HYSTERESIS = 20e6                   # a code replaces the run's only if its least margin is this much larger
FAST_ADJ = 1                        # ip codes more on a band that holds no target at tt (the docstring)
TABLE = ROOT / "model/table.csv"
SVH = ROOT / "rtl/mystrobe_table.svh"


class TableError(Exception):
    pass


def rel(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def read_ilfd(folder):
    folder = Path(folder)
    meta = {}
    if not (folder / "ilfd_meta.txt").exists():
        raise TableError(f"{folder}: no ilfd_meta.txt (not an ilfd bench run folder)")
    for line in (folder / "ilfd_meta.txt").read_text().splitlines():
        key, _, value = line.partition("=")
        meta[key.strip()] = value.strip()
    if meta.get("corner") != "tt":
        raise TableError(f"{folder}: the ilfd run is at corner {meta.get('corner')!r}, not tt")
    free = {}
    with open(folder / "ilfd_free.csv") as handle:
        for row in csv.DictReader(handle):
            free[(int(row["code"]), row["edge"])] = float(row["f_free_ghz"]) * 1e9
    bands = {}
    with open(folder / "ilfd_bands.csv") as handle:
        for row in csv.DictReader(handle):
            bands[(int(row["band"]), row["edge"])] = {
                "code": int(row["ilfd_code"]), "f_edge": float(row["f_edge_ghz"]) * 1e9,
                "fl": float(row["two_fl_mhz"]) * 1e6 / 2, "margin": float(row["margin_mhz"]) * 1e6}
    missing = [(b, e) for b in range(16) for e in ("lo", "hi") if (b, e) not in bands]
    if missing:
        raise TableError(f"{folder}/ilfd_bands.csv lacks band edges {missing}")
    return meta, free, bands


def read_vco(path):
    path = Path(path)
    logs = [path] if path.is_file() else sorted(path.rglob("*.log"))
    for log in logs:
        text = log.read_text(errors="replace")
        if "kvp_band0" not in text:
            continue
        got = {}
        for key in ("f03", "f06", "f09", "kvp"):
            for b in range(16):
                m = re.search(rf"(?m)^\s*{key}_band{b}\s*=\s*([-+0-9.eE]+)\s*$", text)
                if not m:
                    raise TableError(f"{log}: no {key}_band{b}")
                got[(key, b)] = float(m[1])
        if "/tt/" not in str(log.resolve()) and "tt" not in log.resolve().parts:
            raise TableError(f"{log}: not a tt run (its path names no tt folder)")
        return log, got
    raise TableError(f"{path}: no vco bench log with kvp_bandN")


def ip_code(kvp_hz):
    ip = KP * N / (RP * kvp_hz)
    return (ip / 0.5e-3 - 0.6) / 0.06


def trim_law(rows):
    """The trim law of the docstring on the bands' rows (band, f_mid and f_hi in GHz, kvp in MHz/V, as the vco run
    gives them): sets each row's ip_adj and returns (TRIM, K0 in Hz/V, alpha)."""
    xs = [math.log(r["f_mid"] / 6.4) for r in rows]
    ys = [math.log(r["kvp"] * 1e6) for r in rows]
    xm, ym = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - xm) ** 2 for x in xs)
    if spread <= 0:
        raise TableError("every band has the same mid frequency: the Kvp law cannot be fitted")
    alpha = sum((x - xm) * (y - ym) for x, y in zip(xs, ys)) / spread
    k0 = math.exp(ym - alpha * xm)
    kvp_model = lambda f: k0 * (f / 6.4e9) ** alpha
    trim = [min(15, max(0, round(ip_code(kvp_model(N * fr))))) for fr in FREFS]
    for r in rows:
        fast = r["f_hi"] * 1e9 < N * FREFS[0]
        adj = round(ip_code(r["kvp"] * 1e6) - ip_code(kvp_model(r["f_mid"] * 1e9))) + (FAST_ADJ if fast else 0)
        if not -8 <= adj <= 7:
            raise TableError(f"band {r['band']}: ip_adj {adj} outside -8..7 (Kvp {r['kvp']:.1f} MHz/V)")
        r["ip_adj"] = adj
    return trim, k0, alpha


def build(ilfd_dirs, vco_path):
    runs = [read_ilfd(d) for d in ilfd_dirs]
    meta, free, bands = runs[0]
    for _, f, _ in runs[1:]:
        for key, value in f.items():
            free.setdefault(key, value)
    # f_L of a code at an edge: measured in any of the runs on a band edge that used that code, the one nearest
    # in frequency to the edge in question (f_L depends on the code and on vint, little on the band)
    fl_seen = {}
    for _, _, bs in runs:
        for (b, e), r in bs.items():
            fl_seen.setdefault((r["code"], e), []).append((r["f_edge"], r["fl"]))
    vlog, vco = read_vco(vco_path)
    codes = sorted({c for c, _ in free})

    def fl_of(code, edge, f_edge):
        near = fl_seen.get((code, edge))
        if not near:
            return None
        return min(near, key=lambda x: abs(x[0] - f_edge))[1]

    rows, changed = [], []
    for b in range(16):
        lo, hi = bands[(b, "lo")], bands[(b, "hi")]

        def least(c):
            fl_lo, fl_hi = fl_of(c, "lo", lo["f_edge"]), fl_of(c, "hi", hi["f_edge"])
            if (c, "lo") not in free or (c, "hi") not in free or fl_lo is None or fl_hi is None:
                return -math.inf
            m_lo = lo["f_edge"] - 2 * (free[(c, "lo")] - fl_lo)
            m_hi = 2 * (free[(c, "hi")] + fl_hi) - hi["f_edge"]
            return min(m_lo, m_hi)

        used = lo["code"]
        best = max(codes, key=lambda c: (least(c), c == used))
        if least(best) - least(used) < HYSTERESIS:        # within the measurement's spread: keep the run's code
            best = used
        if best != used or hi["code"] != used:
            changed.append(b)
        rows.append({"band": b, "ilfd_code": best, "margin_est": least(best), "f_lo": vco[("f03", b)],
                     "f_mid": vco[("f06", b)], "f_hi": vco[("f09", b)], "kvp": vco[("kvp", b)]})
    trim, k0, alpha = trim_law(rows)
    worst, pairs = 0.0, 0
    for ri, fr in enumerate(FREFS):
        f = 32 * fr
        for r in rows:
            if r["f_lo"] * 1e9 <= f <= r["f_hi"] * 1e9:
                code = min(15, max(0, trim[ri] + r["ip_adj"]))
                ip = 0.5e-3 * (0.6 + 0.06 * code)
                kvp = r["kvp"] * 1e6 * (f / (r["f_mid"] * 1e9)) ** alpha
                err = ip * RP * kvp / N / KP - 1
                worst = max(worst, abs(err))
                pairs += 1
    if pairs == 0:
        raise TableError("no band holds any of the five reference frequencies x 32: the vco run is not usable")
    return {"meta": meta, "vlog": vlog, "rows": rows, "trim": trim, "k0": k0, "alpha": alpha, "worst": worst,
            "pairs": pairs,
            "changed": changed, "ilfd_dir": ilfd_dirs[0], "more": ilfd_dirs[1:]}


def texts(res):
    src_i = rel(res["ilfd_dir"]) + "".join(f" (f_L of other codes also from {rel(m)})" for m in res["more"])
    src_v = rel(res["vlog"])
    stand = ("the ILFD codes stand: each equals the code the ilfd run used" if not res["changed"] else
             "the ILFD codes of bands " + " ".join(map(str, res["changed"])) + " differ from the ilfd run's: "
             "run the ilfd bench at tt again with this table and generate again")
    head = [f"generated by model/make_table.py (do not edit) from the ilfd bench's tt run {src_i} "
            f"(written {res['meta'].get('date', '?')}; its codes from {res['meta'].get('codes', '?')}) "
            f"and the vco bench's tt run {src_v}",
            stand,
            "inj_bias 0: the ilfd cell has no inj_bias port (its replica sets the injector bias; margins in "
            "doc/review.md, R15)",
            f"trim: K0 = {res['k0'] / 1e6:.2f} MHz/V at 6.4 GHz (Kvp ~ f^{res['alpha']:.3f}; fitted over the bands); "
            f"worst Kp error {100 * res['worst']:.1f} % over {res['pairs']} (ref_code band) pairs (limit 15 %); "
            f"ip_adj +{FAST_ADJ} on the bands wholly below {N * FREFS[0] / 1e9:.2f} GHz at tt"]
    cols = ["band", "vco_code", "ilfd_code", "inj_bias", "ip_adj", "f_lo_ghz", "f_mid_ghz", "f_hi_ghz", "kvp_mhz_v",
            "ip_code", "fref_mhz"]
    lines = [",".join(cols)] + ["# " + h.replace(",", ";") for h in head]
    for r in res["rows"]:
        lines.append(",".join([str(r["band"]), str(r["band"]), str(r["ilfd_code"]), "0", str(r["ip_adj"]),
                               f"{r['f_lo']:.5f}", f"{r['f_mid']:.5f}", f"{r['f_hi']:.5f}", f"{r['kvp']:.2f}", "", ""]))
    for i, (t, fr) in enumerate(zip(res["trim"], FREFS)):
        lines.append(",".join([f"trim{i}", "", "", "", "", "", "", "", "", str(t), f"{fr / 1e6:g}"]))
    csv_text = "\n".join(lines) + "\n"

    def word(r):
        adj = r["ip_adj"] & 0xF
        return (adj << 10) | (0 << 8) | (r["ilfd_code"] << 4) | r["band"]

    sv = ["// " + h for h in head]
    sv += ["// The joint table (design review R20): one 16-bit row a band b = 0..15 (element 0 = band 0):",
           "//   [3:0] vco_code, [7:4] ilfd_code, [9:8] inj_bias, [13:10] ip_adj (signed, -8..7), [15:14] zero.",
           "// MYSTROBE_TRIM[ref_code] (ref_code 0..4 = 195, 197.5, 200, 202.5, 205 MHz): base ip code;",
           "// ip_code = clamp(TRIM[ref_code] + ip_adj, 0, 15), Ip = 0.5 mA x (0.6 + 0.06 ip_code).",
           "localparam logic [15:0] MYSTROBE_TABLE [16] = '{"]
    for i, r in enumerate(res["rows"]):
        sep = "," if i < 15 else ""
        sv.append(f"  16'h{word(r):04X}{sep}  // band {r['band']}: ilfd_code {r['ilfd_code']}, inj_bias 0, "
                  f"ip_adj {r['ip_adj']:+d}")
    sv.append("};")
    sv.append("localparam logic [3:0] MYSTROBE_TRIM [5] = '{" + ", ".join(f"4'd{t}" for t in res["trim"]) + "};")
    return csv_text, "\n".join(sv) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--ilfd", required=True, action="append",
                        help="ilfd bench run folder (tt); repeat to add earlier tt runs' f_L of other codes")
    parser.add_argument("--vco", required=True, help="vco bench run folder or log (tt)")
    parser.add_argument("--check", action="store_true", help="compare with the files on disk, write nothing")
    args = parser.parse_args()
    try:
        res = build(args.ilfd, args.vco)
    except (TableError, OSError, KeyError, ValueError) as error:
        print(f"make_table.py: {error}", file=sys.stderr)
        return 1
    csv_text, sv_text = texts(res)
    for r in res["rows"]:
        print(f"band {r['band']:2d}: ilfd_code {r['ilfd_code']:2d} (least margin at tt about "
              f"{r['margin_est'] / 1e6:.0f} MHz), ip_adj {r['ip_adj']:+d}, Kvp {r['kvp']:.1f} MHz/V")
    print("TRIM = " + " ".join(map(str, res["trim"])) + f"; worst Kp error {100 * res['worst']:.1f} %")
    if res["changed"]:
        print("codes changed for bands " + " ".join(map(str, res["changed"])) + ": rerun the ilfd bench at tt")
    if res["worst"] > 0.15:
        print("make_table.py: the trim cannot hold Kp within 15 %", file=sys.stderr)
        return 1
    if args.check:
        same = TABLE.exists() and SVH.exists() and TABLE.read_text() == csv_text and SVH.read_text() == sv_text
        print("up to date" if same else "differs from the files on disk")
        return 0 if same else 1
    TABLE.write_text(csv_text)
    SVH.write_text(sv_text)
    print(f"wrote {rel(TABLE)} and {rel(SVH)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
