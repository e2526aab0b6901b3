"""Arithmetic of the noise bench (model/noise.py): the impulse sensitivity function from charge kicks, the
oscillator's phase noise from it and the cycle's noise densities, the loop's noise transfers, the reference
profile and the integrated jitter. No simulator here.

Units: phase in rad, h (the ISF) in rad per coulomb of charge put into a node, current densities in A^2/Hz,
voltage densities in V^2/Hz, timing densities in s^2/Hz, all one-sided; L(f) = S_phi(f)/2 in 1/Hz.

Oscillator (Hajimiri and Lee's linear time-varying phase model): a current i(t) into a node with ISF h(x), x the
phase of the cycle in [0, 1), moves the phase at the rate h(x) i(t). A white current of density S(x) at the cycle's
bias point x gives a white frequency noise of density <h(x)^2 S(x)> (the mean over the cycle) in (rad/s)^2/Hz; a slow
(flicker) current whose amplitude follows the bias, sqrt(S_fl(x, f)), gives <h(x) sqrt(S_fl(x, f))>^2. Either,
divided by (2 pi f)^2, is S_phi(f).

Loop (the architecture plan, section 1; model/lib/loopfit.py): G(s) = (Kp s + Ki)/s^2 / (1 + s/wp) e^(-sT/2), the
proportional part Gp = Kp/s / (1 + s/wp) e^(-sT/2) and the integral part Gi = Ki/s^2 / (1 + s/wp) e^(-sT/2),
H = G/(1 + G). Input-side timing noise x (the reference's, the PFD's, the divider's) reaches the output's timing as H;
a current noise in one pump, as a timing noise at that pump's gain, as Gp/(1 + G) or Gi/(1 + G); the VCO's phase
noise as 1 - H = 1/(1 + G).
"""

import math

import numpy as np

BOLTZ = 1.380649e-23


# --- impulse sensitivity function ---------------------------------------------------------------

def crossings(t, v, level=0.0):
    """Times where v rises through level (linear interpolation)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    i = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def kick_isf(t_ref, t_kick, kicks, charge):
    """The ISF from one kicked run against its unkicked twin.
    t_ref, t_kick: rising crossings of the two runs (the same crossings, in order); kicks: the kick times (their
    charge's centre); charge: each kick's charge (C). A kick's phase step is read from the crossing just before
    the next kick (the last crossing for the last kick) against the crossing just before the kick itself:
    dphi = -2 pi (shift after - shift before)/T, T the reference's local period. Returns (x, h): the kicks'
    phases in the cycle (0 .. 1, from the reference's last rising crossing before each kick) and h in rad/C."""
    t_ref = np.asarray(t_ref, float)
    t_kick = np.asarray(t_kick, float)
    n = min(len(t_ref), len(t_kick))
    t_ref, t_kick = t_ref[:n], t_kick[:n]
    shift = t_kick - t_ref
    xs, hs = [], []
    kicks = sorted(kicks)
    for k, tk in enumerate(kicks):
        before = np.where(t_ref < tk)[0]
        if len(before) < 2:
            raise ValueError(f"kick {k} at {tk:.4e} s has fewer than two crossings before it")
        i0 = before[-1]
        t_next = kicks[k + 1] if k + 1 < len(kicks) else math.inf
        after = np.where(t_ref < t_next)[0]
        i1 = after[-1]
        if i1 <= i0 + 1:
            raise ValueError(f"kick {k}: no whole cycle between it and the next kick")
        period = t_ref[i0] - t_ref[i0 - 1]
        xs.append(((tk - t_ref[i0]) / period) % 1.0)
        hs.append(-2 * math.pi * (shift[i1] - shift[i0]) / period / charge)
    return np.array(xs), np.array(hs)


def fourier_fit(x, y, harmonics):
    """Least-squares Fourier series of y(x), x in cycles: returns a callable and the coefficients
    (a0, [(a_n, b_n)]) of a0 + sum a_n cos(2 pi n x) + b_n sin(2 pi n x)."""
    x = np.asarray(x, float)
    cols = [np.ones_like(x)]
    for n in range(1, harmonics + 1):
        cols += [np.cos(2 * math.pi * n * x), np.sin(2 * math.pi * n * x)]
    a = np.column_stack(cols)
    if len(x) < a.shape[1]:
        raise ValueError(f"{len(x)} points cannot fit {harmonics} harmonics")
    c = np.linalg.lstsq(a, np.asarray(y, float), rcond=None)[0]

    def f(xx):
        xx = np.asarray(xx, float)
        out = np.full_like(xx, c[0])
        for n in range(1, harmonics + 1):
            out = out + c[2 * n - 1] * np.cos(2 * math.pi * n * xx) + c[2 * n] * np.sin(2 * math.pi * n * xx)
        return out

    return f, (c[0], [(c[2 * n - 1], c[2 * n]) for n in range(1, harmonics + 1)])


def white_fm(h_nodes, s_nodes):
    """White frequency noise (rad/s)^2/Hz from the cycle's bias points: h_nodes[j][k] the ISF of node j at point
    k, s_nodes the nodes' current cross-densities at point k: a dict {(j, j'): S} (A^2/Hz, S[j, j] the density
    of node j's current, S[j, j'] the real part of the cross-density). The mean over the points of
    sum_jj' h_j h_j' S_jj'."""
    h = np.asarray(h_nodes, float)
    total = np.zeros(h.shape[1])
    for (j, jj), s in s_nodes.items():
        total = total + h[j] * h[jj] * np.asarray(s, float) * (1 if j == jj else 2)
    return float(np.mean(total))


def coherent_fm(h, s_slow):
    """A slow current's frequency noise (rad/s)^2/Hz at each offset: <h(x) sqrt(S(x, f))>^2. h: the ISF at the
    points (k), s_slow: densities (k, f) in A^2/Hz."""
    h = np.asarray(h, float)
    amp = np.sqrt(np.maximum(np.asarray(s_slow, float), 0.0))
    return np.mean(h[:, None] * amp, axis=0) ** 2


def phase_from_fm(f, s_fm):
    """S_phi(f) = S_w(f)/(2 pi f)^2 for a frequency noise S_w in (rad/s)^2/Hz."""
    f = np.asarray(f, float)
    return np.asarray(s_fm, float) / (2 * math.pi * f) ** 2


def phase_from_hz(f, s_hz):
    """S_phi(f) = S_f(f)/f^2 for a frequency noise S_f in Hz^2/Hz."""
    f = np.asarray(f, float)
    return np.asarray(s_hz, float) / f ** 2


# --- the loop's transfers -------------------------------------------------------------------------

def loop_parts(f, kp, ki, wp, t_ref):
    """(Gp, Gi) at the frequencies f (complex arrays)."""
    s = 2j * math.pi * np.asarray(f, float)
    common = np.exp(-s * t_ref / 2) / (1 + s / wp)
    return kp / s * common, ki / s ** 2 * common


def transfers(f, kp, ki, wp, t_ref):
    """|H|^2, |1 - H|^2, |Gp/(1+G)|^2, |Gi/(1+G)|^2 at f."""
    gp, gi = loop_parts(f, kp, ki, wp, t_ref)
    g = gp + gi
    return dict(h=np.abs(g / (1 + g)) ** 2, hp=np.abs(1 / (1 + g)) ** 2, prop=np.abs(gp / (1 + g)) ** 2,
                int=np.abs(gi / (1 + g)) ** 2)


# --- sources ---------------------------------------------------------------------------------------

def gated(f, f_spec, s_spec, duty, f_ref):
    """Average density (A^2/Hz) at the offsets f of a current noise that flows only in a window of `duty` of each
    reference cycle (a pump in the PFD's overlap): the window's Fourier coefficients d sinc(k d) fold the on-state
    density S_on (given on the grid f_spec, which must reach well above f_ref/duty) from about each harmonic k f_ref
    onto f: d^2 [S(f) + sum_k sinc^2(k d) (S(k f_ref - f) + S(k f_ref + f))]. A white S_on gives d S_on; a slow
    one (below f_ref) d^2 S_on."""
    f = np.asarray(f, float)
    fx = np.log(np.asarray(f_spec, float))
    ly = np.log(np.maximum(np.asarray(s_spec, float), 1e-300))
    dens = lambda x: np.exp(np.interp(np.log(x), fx, ly))
    total = dens(f)
    k = 1
    while k * f_ref - f.max() <= f_spec[-1] and k * duty <= 40:
        w = np.sinc(k * duty) ** 2
        total = total + w * (dens(k * f_ref - f) + dens(k * f_ref + f))
        k += 1
    if k * duty < 3:
        raise ValueError(f"the density's grid ends at {f_spec[-1]:.3g} Hz, before the window's third null")
    return duty ** 2 * total


def log_interp(f, points):
    """dBc/Hz at f from (frequency, dBc/Hz) points, straight on log frequency, held beyond the ends."""
    fx = np.log10([p[0] for p in points])
    ly = [p[1] for p in points]
    return np.interp(np.log10(np.asarray(f, float)), fx, ly)


def timing_from_l(l_dbc, f_carrier):
    """Timing density (s^2/Hz) of a carrier's phase noise L (dBc/Hz): S_x = 2 L/(2 pi f_c)^2."""
    return 2 * 10 ** (np.asarray(l_dbc, float) / 10) / (2 * math.pi * f_carrier) ** 2


def edge_timing(sigma, rate):
    """White timing density (s^2/Hz) of edges at `rate` each with an independent rms error sigma (s)."""
    return 2 * sigma ** 2 / rate


def l_from_timing(s_x, f_carrier):
    """L (1/Hz) of a carrier whose edges carry the timing density s_x (s^2/Hz)."""
    return (2 * math.pi * f_carrier) ** 2 * np.asarray(s_x, float) / 2


def injection_residual(f, f_lock):
    """|j f/(f_L + j f)|^2: what an injection-locked divider keeps of its own free-running phase noise (its
    phase tracks the input's with the first-order corner f_L)."""
    f = np.asarray(f, float)
    return f ** 2 / (f_lock ** 2 + f ** 2)


# --- jitter ----------------------------------------------------------------------------------------

def integrate(f, y):
    """Integral of y df over the grid f (trapezoid on the log grid, y taken as a power law between points)."""
    f = np.asarray(f, float)
    y = np.asarray(y, float)
    total = 0.0
    for k in range(len(f) - 1):
        a, b = y[k], y[k + 1]
        if a > 0 and b > 0 and a != b:
            slope = math.log(b / a) / math.log(f[k + 1] / f[k])
            if abs(slope + 1) < 1e-9:
                total += a * f[k] * math.log(f[k + 1] / f[k])
            else:
                total += a * f[k] / (slope + 1) * ((f[k + 1] / f[k]) ** (slope + 1) - 1)
        else:
            total += 0.5 * (a + b) * (f[k + 1] - f[k])
    return total


def jitter(f, l_out, f_carrier):
    """Integrated rms jitter (s): sqrt(2 * integral L(f) df)/(2 pi f_carrier)."""
    return math.sqrt(2 * integrate(f, l_out)) / (2 * math.pi * f_carrier)


def grid(f_lo=1e4, f_hi=1e8, per_decade=40):
    decades = math.log10(f_hi / f_lo)
    count = int(round(decades * per_decade)) + 1
    return f_lo * 10 ** (np.arange(count) * decades / (count - 1))
