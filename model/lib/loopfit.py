"""Arithmetic of the model bench (model/fit.py): the loop's transfer, its step response, the VCO's
band curves, Adler's law for the ILFD, the joint table and the cells' port lists. No simulator here.

Loop (architecture section 1): G(s) = (Kp s + Ki)/s^2 / (1 + s/wp) e^(-sT/2), Kp = Ip Rp Kvp/N,
Ki = Ii Kvi/(N Ci), Kv in Hz/V; H = G/(1 + G) is the reference-to-output phase transfer.
"""

import cmath
import math
import re
from pathlib import Path

N = 32


class FitError(Exception):
    """A measurement, a fit or an input that the bench cannot use."""


# --- loop transfer -------------------------------------------------------------------------------

def loop_gains(ip, rp, kvp, ii, kvi, ci, n=N):
    """Kp (1/s) and Ki (1/s^2) of the dual-path loop; currents in A, Kv in Hz/V, R in ohm, C in F."""
    return ip * rp * kvp / n, ii * kvi / (n * ci)


def closed_loop(f, kp, ki, wp, t_ref):
    """|H(j 2 pi f)| of the closed loop."""
    s = 2j * math.pi * f
    g = (kp * s + ki) / s ** 2 / (1 + s / wp) * cmath.exp(-s * t_ref / 2)
    return abs(g / (1 + g))


def bandwidth_peaking(kp, ki, wp, t_ref, f_lo=1e4, f_hi=2e9, points_per_decade=400):
    """(-3 dB bandwidth in Hz, peaking in dB) of H: the highest frequency where |H| falls through
    1/sqrt(2), found on a log grid and refined by bisection."""
    decades = math.log10(f_hi / f_lo)
    count = int(decades * points_per_decade) + 1
    freqs = [f_lo * 10 ** (decades * k / (count - 1)) for k in range(count)]
    mags = [closed_loop(f, kp, ki, wp, t_ref) for f in freqs]
    peak = max(mags)
    level = 1 / math.sqrt(2)
    crossing = None
    for k in range(count - 1, 0, -1):
        if mags[k - 1] >= level > mags[k]:
            crossing = (freqs[k - 1], freqs[k])
            break
    if crossing is None:
        raise FitError(f"the closed loop never falls through -3 dB between {f_lo:g} and {f_hi:g} Hz "
                       f"(Kp {kp:.3g}, Ki {ki:.3g})")
    a, b = crossing
    for _ in range(60):
        m = math.sqrt(a * b)
        if closed_loop(m, kp, ki, wp, t_ref) >= level:
            a = m
        else:
            b = m
    return math.sqrt(a * b), 20 * math.log10(peak) if peak > 1 else 0.0


def step_response(kp, ki, wp, t_ref, times, dt=10e-12):
    """Output phase of the loop for a unit reference phase step at t = 0, at each of `times` (s):
    the time-domain loop with the half-period delay as an exact delay line, integrated at dt."""
    delay_steps = max(1, int(round(t_ref / 2 / dt)))
    line = [0.0] * delay_steps
    head = 0
    z = a = out = 0.0
    t_end = max(times)
    results = {}
    wanted = sorted(times)
    w = 0
    t = 0.0
    steps = int(t_end / dt) + 2
    for _ in range(steps):
        while w < len(wanted) and wanted[w] <= t:
            results[wanted[w]] = out
            w += 1
        if w >= len(wanted):
            break
        err = 1.0 - out
        delayed = line[head]
        line[head] = err
        head = (head + 1) % delay_steps
        # z: the ripple pole on the pumps' output; a: the integral path; out: the VCO's phase
        z += dt * wp * (delayed - z)
        a += dt * ki * z
        out += dt * (kp * z + a)
        t += dt
    while w < len(wanted):
        results[wanted[w]] = out
        w += 1
    return [results[t] for t in times]


# --- the band search's ties (design review R41) ----------------------------------------------------

SEARCH_W = 64        # the band search's window (reference cycles) at the logic's reset value (rtl/mystrobe_meas.sv)


def count_hz(fref, w=SEARCH_W):
    """One count of the band search at the VCO: the sum over W reference cycles of fb's phase steps in 1/16 of
    its cycle (rtl/mystrobe_meas.sv) moves by one for 1/16 fb cycle in W/fref, i.e. fref/(16 W) at fb, or
    32 fref/(16 W) = 2 fref/W at the VCO (6.25 MHz at 200 MHz, W = 64)."""
    return 2 * fref / w


def tied_bands(fmid, f_target, count):
    """The bands the search can end on for f_target. fmid: {band: frequency at vmid}, falling as the band rises.
    The search (rtl/mystrobe_logic.sv, R6) brackets the target at vmid and keeps the nearer of the two bracketing
    bands by their measured offsets, each a whole number of counts that the start phase can move by one; so a band
    whose distance from the target at vmid is less than one count more than the nearer's can be kept instead.
    Returns (nearer, bands): the nearer band (the bracketing one nearer the target, as the logic's exact choice)
    and every band within one count of it, the nearer first, the rest by distance."""
    bands = sorted(fmid)
    lo, hi = bands[0], bands[-1]
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if fmid[mid] > f_target:
            lo = mid
        else:
            hi = mid
    near = min((lo, hi), key=lambda b: abs(fmid[b] - f_target))
    d0 = abs(fmid[near] - f_target)
    others = sorted((b for b in bands if b != near and abs(fmid[b] - f_target) - d0 < count),
                    key=lambda b: abs(fmid[b] - f_target))
    return near, [near] + others


def worst_bandwidth(values, lo, hi):
    """The bandwidth of `values` with the least room to either limit of the row [lo, hi] (min(bw - lo, hi - bw)
    smallest; a value outside has negative room)."""
    if not values:
        raise FitError("no bandwidth to judge")
    return min(values, key=lambda bw: min(bw - lo, hi - bw))


# --- VCO band curves -----------------------------------------------------------------------------

def lagrange(points, x):
    """Value at x of the quadratic through three (x, y) points."""
    (x0, y0), (x1, y1), (x2, y2) = points
    return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))


def lagrange_slope(points, x):
    (x0, y0), (x1, y1), (x2, y2) = points
    return (y0 * (2 * x - x1 - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (2 * x - x0 - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (2 * x - x0 - x1) / ((x2 - x0) * (x2 - x1)))


def band_curve(points, kout_lo, kout_hi, x):
    """The model's f_b(vint) (vco.va): the quadratic inside the measured range, straight beyond it."""
    lo, hi = points[0][0], points[2][0]
    if x < lo:
        return points[0][1] + kout_lo * lagrange_slope(points, lo) * (x - lo)
    if x > hi:
        return points[2][1] + kout_hi * lagrange_slope(points, hi) * (x - hi)
    return lagrange(points, x)


def solve_vint(points, kout_lo, kout_hi, f_target, v_min, v_max):
    """vint in [v_min, v_max] where the band's curve gives f_target (bisection; the curve rises with
    vint), or None when the target is outside the band's reach there."""
    f = lambda v: band_curve(points, kout_lo, kout_hi, v) - f_target
    a, b = v_min, v_max
    fa, fb = f(a), f(b)
    if fa > 0 or fb < 0:
        return None
    for _ in range(80):
        m = (a + b) / 2
        if f(m) < 0:
            a = m
        else:
            b = m
    return (a + b) / 2


# --- Adler's law (ILFD) --------------------------------------------------------------------------

def adler_fit(points):
    """Fit w_L and psi0 of d(thetai)/dt = wf + wL sin(2 pi (theta - 2 thetai - psi0)) to locked runs.
    points: (delta, psi) with delta = f_in/2 - w_free (Hz) and psi = (theta - 2 thetai) mod 1 at the
    ILFD's rising crossings (cycles of the input). In lock sin(2 pi (psi - psi0)) = delta/wL with
    cos(...) > 0 (the stable branch). Returns (wL, psi0, rms residual in Hz)."""
    if len(points) < 2:
        raise FitError("Adler's fit needs at least two locked runs")
    best = None
    for k in range(2000):
        psi0 = k / 2000
        s = [math.sin(2 * math.pi * (p - psi0)) for _, p in points]
        c = [math.cos(2 * math.pi * (p - psi0)) for _, p in points]
        if min(c) <= 0:
            continue
        ss = sum(x * x for x in s)
        if ss <= 0:
            continue
        wl = sum(d * x for (d, _), x in zip(points, s)) / ss
        if wl <= 0:
            continue
        res = math.sqrt(sum((d - wl * x) ** 2 for (d, _), x in zip(points, s)) / len(points))
        if best is None or res < best[2]:
            best = (wl, psi0, res)
    if best is None:
        raise FitError(f"no stable Adler fit to the locked runs {points}")
    return best


# --- joint table ---------------------------------------------------------------------------------

def signed4(v):
    return v - 16 if v >= 8 else v


def read_table(root):
    """The joint table (design review R20): model/table.csv when it exists, else rtl/mystrobe_table.svh.
    Returns (rows, trim, source): rows[b] = dict(vco_code, ilfd_code, inj_bias, ip_adj), trim[ref_code]."""
    root = Path(root)
    csv_path = root / "model" / "table.csv"
    svh_path = root / "rtl" / "mystrobe_table.svh"
    if csv_path.exists():
        import csv
        rows, trim = {}, {}
        with open(csv_path) as stream:
            for rec in csv.DictReader(line for line in stream if not line.startswith("#")):
                band = (rec.get("band") or "").strip()
                if band.isdigit():
                    rows[int(band)] = dict(vco_code=int(rec["vco_code"]), ilfd_code=int(rec["ilfd_code"]),
                                           inj_bias=int(rec["inj_bias"]), ip_adj=int(rec["ip_adj"]))
                elif band.lower().startswith("trim"):
                    key = re.findall(r"\d+", band)
                    value = rec.get("vco_code") or rec.get("ip_code") or ""
                    if key and value.strip():
                        trim[int(key[0])] = int(value)
        if sorted(rows) != list(range(16)):
            raise FitError(f"{csv_path} does not hold the 16 bands (found {sorted(rows)})")
        if sorted(trim) != list(range(5)):
            trim = read_svh(svh_path)[1] if svh_path.exists() else trim
        if sorted(trim) != list(range(5)):
            raise FitError(f"{csv_path} has no TRIM rows for ref_code 0..4 and {svh_path} does not give them")
        return rows, trim, str(csv_path.relative_to(root))
    if svh_path.exists():
        rows, trim = read_svh(svh_path)
        return rows, trim, str(svh_path.relative_to(root))
    raise FitError("no joint table: neither model/table.csv nor rtl/mystrobe_table.svh exists")


def read_svh(path):
    text = re.sub(r"//.*", "", Path(path).read_text())
    table = re.search(r"MYSTROBE_TABLE\s*\[\s*16\s*\]\s*=\s*'\{(.*?)\}", text, re.S)
    trim = re.search(r"MYSTROBE_TRIM\s*\[\s*5\s*\]\s*=\s*'\{(.*?)\}", text, re.S)
    if not table or not trim:
        raise FitError(f"{path}: MYSTROBE_TABLE[16] or MYSTROBE_TRIM[5] not found")

    def literal(word):
        word = word.strip().replace("_", "")
        m = re.fullmatch(r"(?:\d+)?'([hdb])([0-9a-fA-F]+)", word)
        if m:
            return int(m[2], {"h": 16, "d": 10, "b": 2}[m[1]])
        if word.isdigit():
            return int(word)
        raise FitError(f"{path}: cannot read the literal {word!r}")

    words = [w for w in table[1].split(",") if w.strip()]
    trims = [w for w in trim[1].split(",") if w.strip()]
    if len(words) != 16 or len(trims) != 5:
        raise FitError(f"{path}: {len(words)} table rows and {len(trims)} trim entries (need 16 and 5)")
    rows = {}
    for band, word in enumerate(words):
        v = literal(word)
        rows[band] = dict(vco_code=v & 15, ilfd_code=(v >> 4) & 15, inj_bias=(v >> 8) & 3,
                          ip_adj=signed4((v >> 10) & 15))
    return rows, {k: literal(w) for k, w in enumerate(trims)}


def ip_code(trim, ref_code, ip_adj):
    """The logic's proportional-pump code: clamp(TRIM[ref_code] + ip_adj, 0, 15)."""
    return min(15, max(0, trim[ref_code] + ip_adj))


# --- cells' port lists ---------------------------------------------------------------------------

def subckt_ports(text):
    """{name: [ports]} of every .subckt in a SPICE text (comments dropped, continuations joined)."""
    lines = [re.sub(r"\s\$.*|;.*", "", line) for line in text.split("\n") if not line.lstrip().startswith("*")]
    text = re.sub(r"\n\+", " ", "\n".join(lines))
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            found[words[1].lower()] = [w.lower() for w in words[2:] if "=" not in w]
    return found


def instance(name, cell, ports, nodes):
    """An instance line of `cell` whose ports are wired by name from `nodes`; a port that the bench
    does not know stops it with its name, so a redesigned cell is never wired by guess."""
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise FitError(f"cell {cell} has port(s) {', '.join(missing)} that model/fit.py does not know how to "
                       f"wire (ports: {' '.join(ports)})")
    return f"{name} {' '.join(nodes[p] for p in ports)} {cell}"
