#!/usr/bin/env python3
"""The drawn ILFD core's extracted netlist for simulation: Magic's, with each device's fingers merged back.

    python3 layout/pex.py build/layout/magic/ilfd.spice build/layout/ilfd.pex.spice     (make layout)

Magic (`signoff extract signoff/ilfd.toml ilfd`) writes one MOS instance a gate finger: 765 PSP instances for the
core's 30-odd devices, which ran about 16 s of wall time per simulated ns against 1 s for the schematic: too slow
for the lock-range bench's two 160 ns sweeps. Fingers that share drain/source (either order), gate and bulk nets,
model, length and flags are one device here, as in blocks/ilfd.sp: w and ng are the sums of the fingers' (the kit's
w is the total width), and ad, as, pd, ps the sums of what Magic gave each finger. Every other line, every
capacitor of the extraction with it, is copied as it is. signoff/ilfd.toml names the result as its `extracted`
netlist, which signoff compares with the schematic.
"""
import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUM = ("w", "ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        raise ValueError(f"pex.py: can't read the value '{text}'")
    return float(m[1]) * SCALE[m[2]]


def main(src, dst):
    lines = open(src).read().replace("\n+", " ").split("\n")
    out, groups, n_in = [], OrderedDict(), 0
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] in MOS:
            n_in += 1
            d, g, s, b = words[1:5]
            params = dict(w.split("=", 1) for w in words[6:])
            flags = tuple(sorted((k, v) for k, v in params.items() if k not in SUM + ("ng", "m")))
            key = (words[5], tuple(sorted((d, s))), g, b, flags)
            if key not in groups:
                groups[key] = {"name": words[0], "nets": (d, g, s, b), "ng": 0, **{k: 0.0 for k in SUM}}
                out.append(key)
            grp = groups[key]
            m = int(params.get("m", "1"))
            grp["ng"] += int(params.get("ng", "1")) * m
            for k in SUM:
                grp[k] += value(params.get(k, "0")) * m
        else:
            out.append(line)
    if n_in == 0:
        raise SystemExit(f"pex.py: no MOS instance in {src}")
    text = []
    for item in out:
        if isinstance(item, tuple):
            grp = groups[item]
            flags = " ".join(f"{k}={v}" for k, v in item[4])
            text.append(f"{grp['name']} {' '.join(grp['nets'])} {item[0]} w={grp['w']:.6g} ng={grp['ng']} "
                        f"ad={grp['ad']:.6g} as={grp['as']:.6g} pd={grp['pd']:.6g} ps={grp['ps']:.6g} {flags}")
        else:
            text.append(item)
    open(dst, "w").write("\n".join(text).rstrip("\n") + "\n")
    print(f"pex.py: {n_in} MOS fingers of {src} merged into {len(groups)} devices in {dst}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
