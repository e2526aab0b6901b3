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


def minus_3db(mag, f_lo, f_hi, points_per_decade, what):
    """(-3 dB bandwidth in Hz, peaking in dB) of a closed loop's magnitude mag(f): the highest frequency in
    f_lo .. f_hi where it falls through 1/sqrt(2), found on a log grid and refined by bisection; FitError when it
    never does (what names the loop in the message)."""
    decades = math.log10(f_hi / f_lo)
    count = int(decades * points_per_decade) + 1
    freqs = [f_lo * 10 ** (decades * k / (count - 1)) for k in range(count)]
    mags = [mag(f) for f in freqs]
    peak = max(mags)
    level = 1 / math.sqrt(2)
    crossing = None
    for k in range(count - 1, 0, -1):
        if mags[k - 1] >= level > mags[k]:
            crossing = (freqs[k - 1], freqs[k])
            break
    if crossing is None:
        raise FitError(f"{what} never falls through -3 dB between {f_lo:g} and {f_hi:g} Hz")
    a, b = crossing
    for _ in range(60):
        m = math.sqrt(a * b)
        if mag(m) >= level:
            a = m
        else:
            b = m
    return math.sqrt(a * b), 20 * math.log10(peak) if peak > 1 else 0.0


def bandwidth_peaking(kp, ki, wp, t_ref, f_lo=1e4, f_hi=2e9, points_per_decade=400):
    """(-3 dB bandwidth in Hz, peaking in dB) of H (closed_loop)."""
    return minus_3db(lambda f: closed_loop(f, kp, ki, wp, t_ref), f_lo, f_hi, points_per_decade,
                     f"the closed loop (Kp {kp:.3g}, Ki {ki:.3g})")


# --- the sampled loop: one charge a reference cycle -------------------------------------------------
#
# The PFD turns each reference cycle's timing error e_k = d_k - r_k (fb's delay less the reference's, s; + = fb
# late) into one charge a pump: Ii e_k onto Ci (a step of vint) and Ip e_k onto vprop's node, which Rp drains (a
# decaying pulse of vprop). The VCO's frequency moves by Kvi vint + Kvp vprop and fb's delay by -(T/N) = -1/f0
# times its integral, so one second of error's charge has advanced the VCO's edges, t after the reference edge, by
#     A(t) = k_int t + k_prop [1 - sum_j a_j exp(-t/tau_j)]
# with k_int = Kvi Ii/(Ci f0), k_prop = Kvp Ip Rp/f0 and one term a = 1, tau = Rp Cp for ideal blocks; the model
# bench measures A(t) on the transistors (the kick runs) and fits k_prop, a_j and tau_j. fb follows the VCO edge
# that makes it by the divider's delay t_d, so the fb edge m cycles later has moved by A(m T - t_d). The open loop
# from e to -d is L(z) = sum_{m>=1} A(m T - t_d) z^-m; in closed form, with u = 1/z and E_j = exp(-T/tau_j),
#     L = k_int (T u/(1-u)^2 - t_d u/(1-u)) + k_prop (u/(1-u) - sum_j a_j exp(t_d/tau_j) E_j u/(1 - E_j u))
# and H = L/(1 + L) carries a reference phase to fb's (and the output's) phase, at z = exp(j 2 pi f T).

class SampledLoop:
    """The sampled loop of one band: k_int (1/s) and k_prop (dimensionless) the integral and proportional paths'
    advance per second of error (A(t) above), parts [(a_j, tau_j)] the proportional kick's shape, t_ref (s) and
    t_d (s, 0 <= t_d < t_ref) the delay from the VCO edge to fb."""

    def __init__(self, k_int, k_prop, parts, t_ref, t_d=0.0):
        if min(k_int, k_prop, t_ref) <= 0 or not parts or min(tau for _, tau in parts) <= 0:
            raise FitError(f"sampled loop: every gain and time constant must be positive (k_int {k_int:.3g}, "
                           f"k_prop {k_prop:.3g}, parts {parts}, T {t_ref:.3g})")
        if not 0 <= t_d < t_ref:
            raise FitError(f"sampled loop: the delay {t_d:.3g} s is outside 0 .. T ({t_ref:.3g} s)")
        self.k_int, self.k_prop, self.parts = k_int, k_prop, [(float(a), float(tau)) for a, tau in parts]
        self.t, self.t_d = t_ref, t_d

    @classmethod
    def from_blocks(cls, ip, rp, cp, kvp, ii, ci, kvi, t_ref, t_d=0.0, n=N):
        """The loop of ideal blocks: the pumps' charge per second of error ip, ii (A), Rp || Cp on vprop, Ci, the VCO's
        gains kvp, kvi (Hz/V) at f0 = n/t_ref."""
        if min(ip, rp, cp, kvp, ii, ci, kvi) <= 0:
            raise FitError(f"sampled loop: every block gain must be positive (Ip {ip:.3g} A, Rp {rp:.3g}, Cp {cp:.3g}, "
                           f"Kvp {kvp:.3g}, Ii {ii:.3g} A, Ci {ci:.3g}, Kvi {kvi:.3g})")
        f0 = n / t_ref
        return cls(kvi * ii / (ci * f0), kvp * ip * rp / f0, [(1.0, rp * cp)], t_ref, t_d)

    def scaled(self, k):
        """The same loop with both paths' gains times k (a loop-gain scale)."""
        return SampledLoop(self.k_int * k, self.k_prop * k, self.parts, self.t, self.t_d)

    def advance(self, t):
        """A(t): the VCO edges' advance (s) t seconds after the reference edge, per second of error."""
        if t <= 0:
            return 0.0
        return self.k_int * t + self.k_prop * (1 - sum(a * math.exp(-t / tau) for a, tau in self.parts))

    def open_loop(self, f):
        """L at z = exp(j 2 pi f T)."""
        t, d = self.t, self.t_d
        u = cmath.exp(-2j * math.pi * f * t)
        prop = u / (1 - u)
        for a, tau in self.parts:
            e = math.exp(-t / tau)
            prop -= a * math.exp(d / tau) * e * u / (1 - e * u)
        return self.k_int * (t * u / (1 - u) ** 2 - d * u / (1 - u)) + self.k_prop * prop

    def closed_loop(self, f):
        """|H| at f (0 < f < fref/2)."""
        g = self.open_loop(f)
        return abs(g / (1 + g))

    def bandwidth_peaking(self, f_lo=1e4, points_per_decade=400):
        """(-3 dB bandwidth in Hz, peaking in dB) of H below half the reference rate (minus_3db)."""
        return minus_3db(self.closed_loop, f_lo, 0.4999 / self.t, points_per_decade,
                         f"the sampled loop (k_int {self.k_int:.3g}, k_prop {self.k_prop:.3g})")

    def step(self, count):
        """fb's delay at the reference edges 0 .. count-1 from a unit reference step at edge 0 (the reference's
        edges from edge 0 on one unit later): d_0 = 0, d_n = sum_{k<n} A((n-k) T - t_d) (1 - d_k)."""
        a = [self.advance(m * self.t - self.t_d) for m in range(count + 1)]
        d = [0.0] * count
        for n in range(1, count):
            d[n] = sum(a[n - k] * (1 - d[k]) for k in range(n))
        return d


def fit_kick(t, advance, taus_slow=None, taus_fast=None):
    """The proportional kick A(t) = k_prop [1 - a1 exp(-t/tau1) - a2 exp(-t/tau2)] fitted (least squares on a grid of
    tau1 > 1.5 tau2) to the VCO edges' measured advance per second of error at times t (s) after the reference edge,
    the integral path held. Returns dict(k_prop, parts=[(a1, tau1), (a2, tau2)], rms) with rms a share of k_prop."""
    import numpy as np
    t = np.asarray(t, float)
    y = np.asarray(advance, float)
    if len(t) < 20:
        raise FitError(f"the kick fit needs 20 points or more (got {len(t)})")
    slow = taus_slow if taus_slow is not None else np.arange(4e-9, 30e-9, 0.25e-9)
    fast = taus_fast if taus_fast is not None else np.arange(0.25e-9, 10e-9, 0.25e-9)
    best = None
    for t1 in slow:
        for t2 in fast:
            if t1 < 1.5 * t2:
                continue
            x = np.column_stack([np.ones_like(t), -np.exp(-t / t1), -np.exp(-t / t2)])
            c, *_ = np.linalg.lstsq(x, y, rcond=None)
            r = float(np.sqrt(np.mean((x @ c - y) ** 2)))
            if best is None or r < best[0]:
                best = (r, t1, t2, c)
    r, t1, t2, c = best
    if c[0] <= 0:
        raise FitError(f"the kick fit gives no positive proportional advance (k_prop {c[0]:.3g})")
    return dict(k_prop=float(c[0]), parts=[(float(c[1] / c[0]), float(t1)), (float(c[2] / c[0]), float(t2))],
                rms=r / float(c[0]))


def fit_loop_scale(loop, shifts, step, lo=0.3, hi=3.0):
    """The loop-gain scale k for which the sampled loop's step response, k times both paths' gains, fits a measured
    response best (least squares): shifts are fb's measured moves (s) at the reference edges 0, 1, ... from a
    reference step of `step` (s). Returns (k, rms residual as a share of the step)."""
    shifts = list(shifts)
    if len(shifts) < 4 or step == 0:
        raise FitError(f"the loop-gain fit needs a step and four edges or more (got {len(shifts)} edges)")

    def cost(k):
        model = loop.scaled(k).step(len(shifts))
        return sum((s / step - y) ** 2 for s, y in zip(shifts, model)) / len(shifts)

    # golden-section search on log k (the cost is smooth and has one minimum over a sensible span)
    g = (math.sqrt(5) - 1) / 2
    a, b = math.log(lo), math.log(hi)
    c, d = b - g * (b - a), a + g * (b - a)
    fc, fd = cost(math.exp(c)), cost(math.exp(d))
    for _ in range(60):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - g * (b - a)
            fc = cost(math.exp(c))
        else:
            a, c, fc = c, d, fd
            d = a + g * (b - a)
            fd = cost(math.exp(d))
    k = math.exp((a + b) / 2)
    if k <= lo * 1.01 or k >= hi * 0.99:
        raise FitError(f"the loop-gain fit ran to the edge of its span ({lo} .. {hi}): k = {k:.3f}")
    return k, math.sqrt(cost(k))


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


# --- the loop figures' report (the model bench and the loop bench) -----------------------------------

BW_LIMITS = (3.75e6, 6.25e6)    # the bandwidth row: 5 MHz +- 25 % (the specification's check)


def loop_report(rows):
    """The loop figures' lines (`name = number`) from loop_figures' rows. Per target (tag 6g24, 6g40, 6g56) the nearer
    band under the target's own names (band_6g40, bw_6g40_mhz, ...), and every judged band, the nearer and each tied
    one (model/lib/measure.py, choose_bands), under names with its band (bw_6g40_b6_mhz, peaking_6g40_b6_db, ...),
    each at its own lock vint, Kvi, Kvp and proportional code; tie_6g40 counts the target's judged bands. Then
    bw_mhz, the judged band whose bandwidth has least room to either limit of BW_LIMITS (a band outside has negative
    room), with bw_worst_band and bw_worst_ghz naming it, and peaking_db, the largest over the same bands."""
    lines = []
    if not rows:
        raise FitError("no loop figures to report")
    for ft in sorted({r["ft"] for r in rows}):
        tag = f"{ft / 1e9:.2f}".replace(".", "g")
        group = [r for r in rows if r["ft"] == ft]
        near = [r for r in group if r["near"]]
        if len(near) != 1:
            raise FitError(f"{ft / 1e9:.2f} GHz: {len(near)} nearer bands in the loop figures (need one)")
        r = near[0]
        lines += [f"band_{tag} = {r['band']}", f"vint_{tag}_v = {r['vint']:.4f}", f"ip_code_{tag} = {r['code']}",
                  f"kvi_{tag}_mhz_v = {r['kvi'] / 1e6:.2f}", f"kvp_{tag}_mhz_v = {r['kvp'] / 1e6:.2f}",
                  f"kp_{tag} = {r['kp']:.5g}", f"ki_{tag} = {r['ki']:.5g}", f"bw_{tag}_mhz = {r['bw'] / 1e6:.4f}",
                  f"peaking_{tag}_db = {r['pk']:.4f}", f"tie_{tag} = {len(group)}"]
        for r in near + [r for r in group if not r["near"]]:
            bt = f"{tag}_b{r['band']}"
            lines += [f"vint_{bt}_v = {r['vint']:.4f}", f"ip_code_{bt} = {r['code']}",
                      f"kvi_{bt}_mhz_v = {r['kvi'] / 1e6:.2f}", f"kvp_{bt}_mhz_v = {r['kvp'] / 1e6:.2f}",
                      f"kp_{bt} = {r['kp']:.5g}", f"ki_{bt} = {r['ki']:.5g}", f"bw_{bt}_mhz = {r['bw'] / 1e6:.4f}",
                      f"peaking_{bt}_db = {r['pk']:.4f}"]
    worst = worst_bandwidth([r["bw"] for r in rows], *BW_LIMITS)
    wr = next(r for r in rows if r["bw"] == worst)
    lines += [f"bw_mhz = {worst / 1e6:.4f}", f"bw_worst_band = {wr['band']}", f"bw_worst_ghz = {wr['ft'] / 1e9:.2f}",
              f"peaking_db = {max(r['pk'] for r in rows):.4f}"]
    return lines
