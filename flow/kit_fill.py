#!/usr/bin/env python3
"""The kit's dummy fill on the routed block: the flow's last step before its final GDS.

ORFS fills the metals inside the core rows (density_fill with flow/fill.json); its technology has no Activ
layer, and it leaves the core margin empty. IHP's own fill scripts (libs.tech/klayout/tech/macros/
sg13g2_filler_{ActGatP,Metal,TopMetal}.lym, the ones its scripts/filler.py runs) then fill Activ and
GatPoly, and the metals wherever ORFS's fill left room. The kit's scripts fill the inside of the chip's
seal ring (EdgeSeal.holes); a block has none, so each runs, as the kit wrote it, on a copy of the block
framed by a temporary EdgeSeal ring whose inside is the block's outline. Only the fill it makes is merged
into the block's GDS; the frame is not.

    python3 flow/kit_fill.py IN.gds OUT.gds WORKDIR [--top mystrobe_logic] [--scripts ActGatP,Metal,TopMetal]

Needs klayout (the program, for the scripts' DRC language) and its Python module. Exits non-zero when a
script fails or the result has no fill.
"""

import argparse
import html
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

SCRIPTS = ("ActGatP", "Metal", "TopMetal")   # the kit's fill scripts
EDGESEAL = (39, 0)
FRAME_UM = 2.0


def fail(msg):
    print(f"kit_fill: {msg}", file=sys.stderr)
    sys.exit(2)


def script_text(lym):
    """The DRC-language body of a KLayout .lym macro."""
    m = re.search(r"<text>(.*)</text>", lym.read_text(), re.S)
    if not m:
        fail(f"no script text in {lym}")
    return html.unescape(m.group(1))


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("gds_in")
    ap.add_argument("gds_out")
    ap.add_argument("work")
    ap.add_argument("--top", default="mystrobe_logic")
    ap.add_argument("--scripts", default=",".join(SCRIPTS), help="comma-separated, of " + ", ".join(SCRIPTS))
    args = ap.parse_args()
    scripts = args.scripts.split(",")
    if not scripts or any(s not in SCRIPTS for s in scripts):
        fail(f"--scripts takes some of {', '.join(SCRIPTS)}")

    pdk = os.environ.get("PDK_ROOT")
    macros = Path(pdk or "", "ihp-sg13g2", "libs.tech", "klayout", "tech", "macros")
    if not pdk or not macros.is_dir():
        fail("the kit's fill macros are not under $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/macros")
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)

    # the block framed by a temporary seal ring whose inside is the block's outline
    ly = kdb.Layout()
    ly.read(args.gds_in)
    top = ly.cell(args.top)
    if top is None:
        fail(f"no cell {args.top} in {args.gds_in}")
    box = top.dbbox()
    if box.empty() or box.width() <= 0:
        fail(f"{args.top} is empty")
    outer = kdb.DBox(box.left - FRAME_UM, box.bottom - FRAME_UM, box.right + FRAME_UM, box.top + FRAME_UM)
    ring = kdb.DPolygon(outer)
    ring.insert_hole(box)
    top.shapes(ly.layer(*EDGESEAL)).insert(ring)
    framed = work / "framed.gds"
    ly.write(str(framed))

    fills = []
    for name in scripts:
        lym = macros / f"sg13g2_filler_{name}.lym"
        if not lym.is_file():
            fail(f"the kit's {lym.name} is missing")
        out = work / f"fill_{name}.gds"
        deck = work / f"fill_{name}.drc"
        deck.write_text(f"# the kit's {lym.name} (run as written) on the framed block; its fill goes to {out.name}\n"
                        f"source({str(framed)!r}, {args.top!r})\n"
                        f"target({str(out)!r}, {args.top!r})\n" + script_text(lym))
        log = work / f"fill_{name}.log"
        with open(log, "w") as f:
            r = subprocess.run(["klayout", "-b", "-r", str(deck)], stdout=f, stderr=subprocess.STDOUT,
                               env=dict(os.environ, KLAYOUT_PATH=str(macros.parent.parent)), timeout=1800)
        if r.returncode != 0 or not out.is_file():
            print(log.read_text()[-2000:], file=sys.stderr)
            fail(f"the kit's {name} fill failed ({log})")
        fills.append(out)

    # the block as it came, with the fill merged into its top cell (same-named top cells merge on reading)
    merged = kdb.Layout()
    merged.read(args.gds_in)
    before = merged.cell(args.top).bbox()
    for f in fills:
        merged.read(str(f))
    tops = [c.name for c in merged.top_cells()]
    if tops != [args.top]:
        fail(f"the merged layout has top cells {tops}")
    if merged.cell(args.top).bbox() != before:
        fail("the fill reaches outside the block's outline")
    counts = {}
    for li in merged.layer_indexes():
        info = merged.get_info(li)
        if info.datatype != 22:
            continue
        n, it = 0, merged.cell(args.top).begin_shapes_rec(li)
        while not it.at_end():
            n += 1
            it.next()
        counts[f"{info.layer}/{info.datatype}"] = n
    if not counts or not any(counts.values()):
        fail("the kit's scripts made no fill")
    merged.write(args.gds_out)
    print("fill shapes by layer: " + ", ".join(f"{k} {v}" for k, v in sorted(counts.items())))


if __name__ == "__main__":
    main()
