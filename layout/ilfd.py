# layout/ilfd.py: the drawn ILFD core (blocks/ilfd.sp, every device of it) on IHP SG13G2, with the kit's PCells
# (library SG13_dev) placed and wired by hand-chosen paths. The coils (coil_ilfd) stay pi models outside, at the
# pins op, on, ljp, ljn, l2p, l2n.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ilfd.py      (make layout)
# writes build/layout/ilfd.gds (never committed).
#
# Floorplan: one routing channel of horizontal Metal4 tracks, one track a net, between two rows.
#   row A (below): every MOS device, active from y = 0 up, gate strap on top, its own substrate or well tie below;
#                  each terminal rises on a Metal3 stub to its net's track.
#   row B (above): every MIM capacitor and rppd resistor; each terminal comes down on a Metal5 stub to its track.
# Metal3 stubs (row A) and Metal5 stubs (row B) never meet, so a stub only has to keep clear of its own row.
# Differential symmetry: the core is mirrored about x = 0, the op side left, the on side right. The cross-coupled
# pairs are split in halves as A B | tail | B A, so each device's centroid sits on the axis (common centroid in
# one dimension) and the tail, in two equal halves, sits between them, shared alike by both sides. Injector and
# its dummy, the two varactors and their coupling capacitors and resistors sit at mirrored places. The bias cell
# is to the left, the L2 bank to the right: it hangs on L2, a separate winding, and each bit is symmetric about
# its switch.
import os
import sys

import klayout.db as db


def fail(message):
    """klayout -r exits 0 on SystemExit with a message: print it and exit 1 so that make stops."""
    print(f"ilfd.py: {message}", file=sys.stderr)
    sys.exit(1)


OUT = os.environ.get("ILFD_GDS", "build/layout/ilfd.gds")
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("ilfd")
L = {n: ly.layer(a, b) for n, (a, b) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0),
    "M5": (67, 0), "TM1": (126, 0), "NWell": (31, 0), "M4pin": (50, 2), "M4txt": (50, 25)}.items()}
VIA_LAYER = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5", "TM1": "TopMetal1",
             "GatPoly": "GatPoly"}
GAP = 3.0            # row A: between devices (well and tie margins, gate pad, next tie's stub)
STUB3, STUB5 = 0.29, 0.4
drawn = {}           # (layer, net) -> Region: the script's own check that no two nets touch on a routing layer


def box(layer, x1, y1, x2, y2, net=None):
    b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(L[layer]).insert(b)
    if net:
        drawn.setdefault((layer, net), db.Region()).insert(db.Box(b.to_itype(ly.dbu)))


_pcells = {}


def place(pcell, params, x, y):
    key = (pcell, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(pcell, "SG13_dev", params)
    cell = _pcells[key]
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


ORDER = ["GatPoly", "M1", "M2", "M3", "M4", "M5", "TM1"]


def via(x, y, bot, topl, net=None, pad=True):
    """One via stack (1 x 1 cuts) from layer bot to layer topl, centred at (x, y); each metal above Metal1 that
    the stack only passes through (or ends on, with pad) gets a 0.29 x 0.5 pad: Mn.d wants 0.144 um2."""
    ends = ORDER[ORDER.index(bot) + 1:ORDER.index(topl) + (1 if pad else 0)]
    for lay in ends:
        if lay in ("M2", "M3", "M4", "M5"):
            box(lay, x - 0.145, y - 0.25, x + 0.145, y + 0.25, net)
    cell = place("via_stack", {"b_layer": VIA_LAYER[bot], "t_layer": VIA_LAYER[topl], "vn_columns": 1,
                               "vn_rows": 1, "vt1_columns": 1, "vt1_rows": 1}, x, y)
    if net:
        for lay in ("M3", "M4", "M5"):
            r = db.Region(cell.begin_shapes_rec(L[lay])).moved(db.Vector(round(x / ly.dbu), round(y / ly.dbu)))
            if not r.is_empty():
                drawn.setdefault((lay, net), db.Region()).insert(r)


def shapes_of(cell, layer):
    out, it = [], cell.begin_shapes_rec(L[layer])
    while not it.at_end():
        out.append(it.shape().dbox.transformed(it.dtrans()))
        it.next()
    return out


stubs = []           # (net, x, y, layer): a stub from (x, y) to the net's track, drawn once tracks are placed

# ------------------------------------------------------------------ row A: MOS devices


def mos(kind, w, l, ng, x, d, g, s):
    """A MOS at x (active from y = 0), its gates strapped on top, sources and drains strapped on Metal2,
    its tie below; returns the right edge of its active."""
    h = w / ng
    cell = place("nmos" if kind == "n" else "pmos", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}, x, 0)
    xs = sorted({round(x + b.center().x, 3) for b in shapes_of(cell, "M1")})
    gates = sorted({(round(x + b.left, 3), round(x + b.right, 3)) for b in shapes_of(cell, "GatPoly")})
    xr = xs[-1] + 0.15
    # gate strap: poly bar 0.1 above the active (GatPoly to Activ >= 0.07), a contact on each finger, Metal1 over
    # it, 0.2 clear of the source/drain strips, run out to the right to the gate's via
    box("GatPoly", gates[0][0] - 0.1, h + 0.1, gates[-1][1] + 0.1, h + 0.5)
    for gl, gr in gates:
        gc = (gl + gr) / 2
        box("Cont", gc - 0.08, h + 0.22, gc + 0.08, h + 0.38)
    box("M1", (gates[0][0] + gates[0][1]) / 2 - 0.13, h + 0.2, xr + 0.75, h + 0.4)
    via(xr + 0.55, h + 0.3, "M1", "M3", g)
    stubs.append((g, xr + 0.55, h + 0.3, "M3"))
    # sources on even strips, drains on odd ones: a via on each, a Metal2 bar across each set
    if ng == 1:
        ys = yd = h / 2
    else:
        ys = 0.2 if h < 2 else 0.3
        yd = h - ys
    half = 0.1 if h < 2 else 0.25
    for i, xi in enumerate(xs):
        via(xi, ys if i % 2 == 0 else yd, "M1", "M2", pad=(ng == 1))
    if ng > 1:
        ev, od = xs[0::2], xs[1::2]
        box("M2", ev[0] - 0.145, ys - half, ev[-1] + 0.145, ys + half)
        box("M2", od[0] - 0.145, yd - half, od[-1] + 0.145, yd + half)
    via(xs[0], ys, "M2", "M3", s)
    stubs.append((s, xs[0], ys, "M3"))
    via(xs[1], yd, "M2", "M3", d)
    stubs.append((d, xs[1], yd, "M3"))
    # tie below the device: substrate (vss) under an NMOS; an n-well tap (vdd) under a PMOS, in one well with it
    if kind == "n":
        place("ptap1", {"w": f"{xr - x + 1.0:.2f}u", "l": "1u"}, x - 1.0, -1.6)
        via(x - 0.6, -1.1, "M1", "M3", "vss")
        stubs.append(("vss", x - 0.6, -1.1, "M3"))
    else:
        place("ntap1", {"w": f"{xr - x + 1.0:.2f}u", "l": "1u"}, x - 1.0, -1.9)
        box("NWell", x - 1.4, -2.3, xr + 0.4, h + 0.6)
        via(x - 0.6, -1.4, "M1", "M3", "vdd")
        stubs.append(("vdd", x - 0.6, -1.4, "M3"))
    return xr


def width(kind, w, l, ng):
    """Width of a device's active, read from its PCell."""
    return place_probe(kind, w, l, ng).width()


def place_probe(kind, w, l, ng):
    key = ("probe", kind, w, l, ng)
    if key not in _pcells:
        _pcells[key] = ly.create_cell("nmos" if kind == "n" else "pmos", "SG13_dev",
                                      {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
    c = _pcells[key]
    xs = [b.center().x for b in shapes_of(c, "M1")]
    return db.DBox(0, 0, max(xs) + 0.15, 1)


# (name, kind, w, l, ng, d, g, s): one entry a drawn device; m copies are drawn as m devices
PAIR = [("XMP1a", "p", 80, 0.13, 40, "op", "on", "vdd"),   # PMOS pair XMP1/XMP2 (160u, 80 fingers each), halves
        ("XMP2a", "p", 80, 0.13, 40, "on", "op", "vdd"),
        ("XMN1a", "n", 30, 0.13, 15, "op", "on", "cs"),    # NMOS pair XMN1/XMN2 (60u, 30 fingers each), halves
        ("XMN2a", "n", 30, 0.13, 15, "on", "op", "cs")]
BIAS = [("XMEN", "n", 0.5, 0.13, 1, "enb", "en", "vss"),     # enable inverter
        ("XMEP", "p", 1, 0.13, 1, "enb", "en", "vdd"),
        ("XMOFF", "n", 2, 0.13, 1, "ib", "enb", "vss"),      # en low: ib to vss
        ("XMD", "n", 8, 0.5, 2, "ib", "ib", "vss"),          # ib diode, next to the mirrors it sets
        ("XMNS", "n", 0.64, 0.5, 1, "gpb", "ib", "vss"),     # replica sink
        ("XMRS", "n", 0.64, 0.5, 1, "pd", "ib", "vss"),      # feed's copy
        ("XMPD", "p", 1, 0.5, 1, "pd", "pd", "vdd"),         # feed's PMOS diode
        ("XMPF", "p", 1, 0.5, 1, "cmx", "pd", "vdd"),        # feed into cmx
        ("XMRP", "p", 8, 0.13, 4, "cmx", "gpb", "gpb")]      # injector replica diode
CORE_L = [("XV1", "n", 56, 0.25, 56, "vint", "gv1", "vint"),  # varactor, op side (D = S = vint)
          ("XMIP", "p", 24, 0.13, 12, "ljp", "gp", "ljn")]  # injector across the gap
CORE_R = [("XMID", "p", 24, 0.13, 12, "cmx", "gd", "cmx"),  # its dummy, mirrored
          ("XV2", "n", 56, 0.25, 56, "vint", "gv2", "vint")]
# tail XMT (44 units of the ib diode, 8u/0.5u in 2 fingers each): two halves of 22 units, 44 fingers of the same
# 4u each, between the NMOS halves, one for each side's half-pairs: the tank wires stay short
TAIL = [("XMTa", "n", 176, 0.5, 44, "cs", "ib", "vss"), ("XMTb", "n", 176, 0.5, 44, "cs", "ib", "vss")]
BANK = []
for i, m in enumerate((1, 2, 4, 8)):
    BANK += [(f"XI{i}N", "n", 0.5, 0.13, 1, f"bb{i}", f"c{i}", "vss"),
             (f"XI{i}P", "p", 1, 0.13, 1, f"bb{i}", f"c{i}", "vdd")]
    BANK += [(f"XS{i}", "n", 40, 0.13, 20, f"a{i}", f"c{i}", f"b{i}")] * m

# the pairs' other halves on the right, mirrored: XMP1a XMP2a XMN1a XMN2a | tail | XMN2b XMN1b XMP2b XMP1b
ROW_A_CORE = (CORE_L + PAIR + TAIL + [("XMN2b",) + PAIR[3][1:], ("XMN1b",) + PAIR[2][1:],
                                      ("XMP2b",) + PAIR[1][1:], ("XMP1b",) + PAIR[0][1:]] + CORE_R)


def row_width(devs):
    return sum(width(*e[1:5]) for e in devs) + GAP * (len(devs) - 1)


x = -row_width(ROW_A_CORE) / 2
core_x0 = x
for e in ROW_A_CORE:
    x = mos(e[1], e[2], e[3], e[4], x, *e[5:]) + GAP
core_x1 = x - GAP
x = core_x0 - GAP - row_width(BIAS)
for e in BIAS:
    x = mos(e[1], e[2], e[3], e[4], x, *e[5:]) + GAP
x = core_x1 + GAP
bit_x = {}           # each bit's span in row A: its capacitors and resistors go above it in row B
for e in BANK:
    x0 = x
    x = mos(e[1], e[2], e[3], e[4], x, *e[5:]) + GAP
    i = int(e[0][2])
    lo, hi = bit_x.get(i, (x0, x))
    bit_x[i] = (min(lo, x0), max(hi, x - GAP))

# ------------------------------------------------------------------ the channel's tracks
# bottom to top; power tracks wide. A net with stubs from both rows crosses the channel on its track.
# op and on are kept apart by two static bit lines (less cross-coupling in the tank)
TRACKS = ["vss", "ib", "enb", "en", "cs", "gpb", "pd", "cmx", "vint", "gv1", "gv2", "gp", "gd", "ljp", "ljn",
          "op", "c0", "c1", "on", "injp", "injn", "vgv", "c2", "c3", "bb0", "bb1", "bb2", "bb3",
          "a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3", "l2p", "l2n", "vdd"]
WIDE = {"vss": 1.6, "vdd": 1.6, "cs": 1.0, "op": 0.8, "on": 0.8}
ROW_A_TOP = 4.0 + 0.5 + 1.5                     # tallest device (4u fingers) with its gate strap, and a margin
track_y, y = {}, ROW_A_TOP
for n in TRACKS:
    wdt = WIDE.get(n, 0.4)
    track_y[n] = (y + wdt / 2, wdt)
    y += wdt + 0.6
Y_B = y + 5.0                                   # row B's base: room for the capacitors' top-plate vias

# ------------------------------------------------------------------ row B: capacitors and resistors


def cap(w, l, x, top_net, bot_net):
    """cap_cmim at x (MIM from y = Y_B): bottom plate (Metal5) down on a stub at its left; top plate (TopMetal1)
    carried straight down at its own width (no TopMetal1 edge faces the MIM's edge, MIM.e) to a TopVia1 onto a
    Metal5 island 3.5 below, and down on a stub at its right."""
    cell = place("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, x, Y_B)
    plate = shapes_of(cell, "TM1")[0]
    stubs.append((bot_net, x + 1.0, Y_B, "M5"))
    box("TM1", x + plate.left, Y_B - 4.3, x + plate.right, Y_B + plate.bottom + 0.3)
    via(x + w - 0.78, Y_B - 3.5, "M5", "TM1", top_net)
    stubs.append((top_net, x + w - 0.78, Y_B - 3.5, "M5"))
    return x + w


def res(l, x, top_net, bot_net):
    """rppd 0.5u wide at x, vertical from Y_B: its lower end down on a stub, its upper end jogged 0.8 to the right
    and down beside it."""
    y0 = Y_B + 0.7
    place("rppd", {"w": "0.5u", "l": f"{l:g}u", "b": 0}, x, y0)
    via(x + 0.25, y0 - 0.28, "M1", "M5", bot_net)
    stubs.append((bot_net, x + 0.25, y0 - 0.28, "M5"))
    yt = y0 + l + 0.28
    via(x + 0.25, yt, "M1", "M5", top_net)
    box("M5", x + 0.1, yt - 0.2, x + 1.25, yt + 0.2, top_net)
    stubs.append((top_net, x + 1.05, yt, "M5"))
    return x + 1.3


# (kind, name, size, first terminal, second terminal): a capacitor's first terminal is its top plate
B_CORE = [("r", "XRV1", 40, "gv1", "vgv"), ("c", "XCV1", (20, 20), "op", "gv1"), ("r", "XRCP", 40, "op", "cmx"),
          ("c", "XCIP", (10, 10), "injn", "gp"), ("r", "XRIP", 40, "gp", "gpb"),
          ("c", "XCF", (15.6, 15.6), "op", "on"),
          ("r", "XRID", 40, "gd", "gpb"), ("c", "XCIN", (10, 10), "injp", "gd"), ("r", "XRCN", 40, "on", "cmx"),
          ("c", "XCV2", (20, 20), "on", "gv2"), ("r", "XRV2", 40, "gv2", "vgv")]
B_BIAS = [("c", "XCG", (10, 10), "ib", "vss"), ("c", "XCCM", (10, 10), "cmx", "vss"),
          ("c", "XCPB", (6, 6), "gpb", "vss"), ("c", "XCPD", (4, 4), "pd", "vdd"),
          ("c", "XCGV", (10, 10), "vgv", "vss"), ("r", "XRG1", 12, "vdd", "vgv"), ("r", "XRG2", 88, "vgv", "vss")]
# the bank: one group a bit, XCA (l2p side) and XCB (l2n side) mirrored about the bit's plate resistors
B_BITS = [[("c", f"XCA{i}", (cw, cl), "l2p", f"a{i}"), ("r", f"XRA{i}", 20, f"a{i}", f"bb{i}"),
           ("r", f"XRB{i}", 20, f"b{i}", f"bb{i}"), ("c", f"XCB{i}", (cw, cl), "l2n", f"b{i}")]
          for i, (cw, cl) in enumerate(((10, 13), (10, 26), (20, 26), (20, 52)))]
BGAP = 3.0


def b_width(items):
    return sum((e[2][0] if e[0] == "c" else 1.3) for e in items) + BGAP * (len(items) - 1)


def b_row(items, x):
    for e in items:
        x = (cap(*e[2], x, e[3], e[4]) if e[0] == "c" else res(e[2], x, e[3], e[4])) + BGAP
    return x


b_row(B_CORE, -b_width(B_CORE) / 2)
b_row(B_BIAS, -b_width(B_CORE) / 2 - BGAP - b_width(B_BIAS))
# L2's DC references first, then each bit centred over its switches where its neighbour leaves room
x = b_row([("r", "XRL2P", 40, "l2p", "vss"), ("r", "XRL2N", 40, "l2n", "vss")], b_width(B_CORE) / 2 + BGAP)
for i, items in enumerate(B_BITS):
    x = b_row(items, max(x, sum(bit_x[i]) / 2 - b_width(items) / 2))

# ------------------------------------------------------------------ stubs and tracks
span = {}
for net, sx, sy, lay in stubs:
    if net not in track_y:
        fail(f"net {net} has no track")
    ty, tw = track_y[net]
    wd = STUB3 if lay == "M3" else STUB5
    box(lay, sx - wd / 2, sy, sx + wd / 2, ty, net)
    via(sx, ty, "M3", "M4", net) if lay == "M3" else via(sx, ty, "M4", "M5", net)
    lo, hi = span.get(net, (sx, sx))
    span[net] = (min(lo, sx), max(hi, sx))
PORTS = "op on injp injn ljp ljn l2p l2n c0 c1 c2 c3 vint ib en vdd vss".split()
for net, (lo, hi) in span.items():
    ty, tw = track_y[net]
    box("M4", lo - 0.4, ty - tw / 2, hi + 0.4, ty + tw / 2, net)
missing = [p for p in PORTS if p not in span]
for p in missing:   # a port no device of the core reaches would be a drawing error
    fail(f"port {p} reaches no device")
# every port labelled on Metal4 in the top cell, at the left end of its track
for net in PORTS:
    ty, tw = track_y[net]
    lo = span[net][0]
    box("M4pin", lo - 0.4, ty - tw / 2, lo + 0.4, ty + tw / 2)
    top.shapes(L["M4txt"]).insert(db.DText(net, db.DTrans(lo + 0.1, ty)))

# the script's own check: no two nets' routing shapes touch on a layer
bad = []
for lay in ("M3", "M4", "M5"):
    nets = [(n, r.merged()) for (l_, n), r in drawn.items() if l_ == lay]
    for i in range(len(nets)):
        for j in range(i + 1, len(nets)):
            if not (nets[i][1] & nets[j][1].sized(209)).is_empty():
                bad.append(f"{lay}: {nets[i][0]} / {nets[j][0]}")
if bad:
    fail("routing too close or shorted: " + "; ".join(bad[:20]))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"ilfd.py: wrote {OUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
