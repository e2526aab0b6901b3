"""The model bench's measurements and fit: every block measured through $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
the behavioural loop fitted and run. Used by the model bench (model/fit.py, whose docstring says what each step
measures and how) and by the loop bench (benches/loop.py), which fits the model at its corner and runs its step decks.

Bench(args) holds one corner's run: measure_dc, measure_pfd, measure_pfd_gain, measure_vco (every RF run from the
settled start, settle_start), refine_bands, measure_ilfd, measure_div, write_params, compile_va, loop_figures,
step_decks and step_run; fit_corner runs them in order. SimFailed on any simulation failure or unmeasured figure,
loopfit.FitError on a failed fit.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import loopfit as lf  # noqa: E402
from loopfit import FitError  # noqa: E402
import spice  # noqa: E402  (the settled start: inner_nodes, mean_over, ic_card, bias_gates, settled_start)
from netlist import read_subckts  # noqa: E402

N = 32
TARGETS = [(6.24e9, 0), (6.40e9, 2), (6.56e9, 4)]   # (VCO target, ref_code): 195, 200, 205 MHz
VCO_STEP = 1 / (6.4e9 * 50)                           # 50 steps a VCO cycle
ILFD_STEP = 1 / (3.2e9 * 50)
RC_FB = 100 * 100e-15                                 # loop.sp's fb RC (s)
DIV_PRESET = 2       # tspc_div16's pins run 2 states ahead of the clock edges counted after release (design review R23)
DIV_FB_LAG = 2       # and fb follows j7 two clock edges later (its retiming flop): fb after the 16th edge
RAIL = 0.1                                            # vint of the end bands' runs beyond 0.3 .. vdd - 0.3
STEP_PS = 50.0                                        # reference step of the model's step run
SETTLE_BAND = 7       # the settle runs' table band (its VCO and ILFD codes), about mid-range at every corner
SETTLE_S = 40e-9      # the settle run a state, from the operating point (R31) ...
SETTLE_PROBES = 3     # ... and the probe runs of a point's length that move the gates to their settled mean
SLOW_TOP = ("ct", "ib_vco", "ib_buf", "ib_ilfd")      # the VCO's centre tap and the three mirror gates of rf_deck
SLOW_CELLS = {"xvco": "vco", "xbuf": "vco_buf", "xilfd": "ilfd"}
RF_WORKERS = 3        # a list of independent RF runs (run_rf) runs this many side by side
RF_STOP = 6e-9        # a locked RF run from the settled start ...
RF_FROM = 3e-9        # ... read from here to its end
FREE_STOP = 6e-9      # a free-running ILFD run (VCO off), read from RF_FROM
LOCK_STOP = 8e-9      # the ILFD locked at its code +- 2 (Adler's points off the band's code) ...
LOCK_FROM = 5e-9      # ... read from here: at ss_hot code + 2 still pulls in at 3 ns
PULL_STOP = 50e-9     # a band with fewer than two of those runs dividing runs them again this long ...
PULL_FROM = 44e-9     # ... read from here: at ss, -40 C, 1.14 V the ILFD pulls in over 20 to 40 ns
KICK_EPS = 20e-12     # the kick runs' reference offset, one run each sign (measure_kick)
KICK_AT = 11e-9       # the offset reference edge: the third after the PFD's release at 0.5 ns
KICK_STOP = 61e-9     # 50 ns after it: vprop's pulse (about 11 ns on its node) has run out within 1 %
KICK_FROM = 0.3e-9    # the fit's first VCO edge after the offset edge


class SimFailed(Exception):
    pass


def log(text=""):
    print(text, flush=True)


# --- ngspice ---------------------------------------------------------------------------------------

# The loop bench (benches/loop.py) fits the model at its corner with the same runs as the model bench (model/fit.py)
# and model_loop: where two benches of one signoff run write the same deck on the same inputs, ngspice runs it once.
# A run's key is its deck (its own folder's path taken out) and the content of every file that it reads (its
# .include, .lib and pre_osdi files, comment lines taken out, and theirs in turn; the kit's by path, size and time),
# the .spiceinit that signoff hands ngspice, and the ngspice binary. Kept in SHARED_DIR beside the benches' folders
# of that run (spec/BENCH/CORNER), which signoff empties at every run: no result passes from one signoff run to
# another. The first bench to reach a deck runs it and keeps its output and every file that its wrdata lines write;
# another that reaches it meanwhile waits for that run (or runs it itself if that bench has stopped). Outside a
# signoff run's spec/ folder (tests, scratch folders) every deck runs.
SHARED_DIR = ".shared_runs"
READS = re.compile(r'^[ \t]*(?:\.include|\.lib|\.inc|pre_osdi|osdi)[ \t]+"?([^"\s]+)"?', re.I | re.M)
WRITES = re.compile(r'^[ \t]*wrdata[ \t]+"?([^"\s]+)"?', re.I | re.M)
_digests = {}


def _file_digest(path):
    import hashlib
    path = Path(path).resolve()
    stat = path.stat()
    memo = (str(path), stat.st_size, stat.st_mtime_ns)
    if memo in _digests:
        return _digests[memo]
    pdk = os.environ.get("PDK_ROOT")
    if pdk and str(path).startswith(str(Path(pdk).resolve()) + os.sep):
        digest = f"{path}:{stat.st_size}:{stat.st_mtime_ns}"
    else:
        raw = path.read_bytes()
        try:
            text = raw.decode()
        except UnicodeDecodeError:
            digest = hashlib.sha256(raw).hexdigest()
        else:
            body = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))
            parts = [body] + [_file_digest(path.parent / ref) for ref in READS.findall(text)
                              if (path.parent / ref).is_file()]
            digest = hashlib.sha256("\0".join(parts).encode()).hexdigest()
    _digests[memo] = digest
    return digest


def _run_key(deck_text, folder):
    import hashlib
    here = str(folder.resolve())
    parts = [deck_text.replace(here, "<RUN>")]
    for ref in READS.findall(deck_text):
        target = folder / ref
        if not target.is_file():
            return None                      # a file the deck reads is missing: run it and let ngspice say so
        parts.append(_file_digest(target))
    init = Path(folder).resolve().parents[2] / "spice" / ".spiceinit"
    parts.append(init.read_text() if init.is_file() else "")
    binary = shutil.which("ngspice")
    if binary:
        stat = Path(binary).stat()
        parts.append(f"{Path(binary).resolve()}:{stat.st_size}:{stat.st_mtime_ns}")
    return hashlib.sha256("\0".join(parts).encode()).hexdigest()


def _shared_dir(folder):
    folder = Path(folder).resolve()
    if folder.parent.parent.name != "spec":
        return None
    return folder.parent.parent / SHARED_DIR


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _ngspice(deck_text, name, folder):
    deck = folder / f"{name}.sp"
    out = folder / f"{name}.log"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True, errors="replace")
    out.write_text(done.stdout + "\n--- stderr\n" + done.stderr)
    bad = [line for line in (done.stdout + "\n" + done.stderr).splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                        r"Unable to open|no such command|Too (few|many) parameters|singular matrix|"
                        r"failed|doAnalyses: ", line, re.I)
           and not re.search(r"(?i)^\s*warning", line)]
    if done.returncode != 0 or bad:
        raise SimFailed(f"ngspice failed on {deck.name} (exit {done.returncode}): {'; '.join(bad[:3])}; see {out}")
    return done.stdout, done.stderr


def _outputs(deck_text, folder):
    return [Path(folder) / ref for ref in WRITES.findall(deck_text)]


def run_ngspice(deck_text, name, folder):
    """Run NAME.sp in FOLDER; returns (ngspice's output, seconds). A deck that another bench of the same signoff run
    has run on the same inputs is not run again: its output and its wrdata files are taken from that run."""
    import json
    folder = Path(folder)
    started = time.time()
    shared = _shared_dir(folder)
    key = _run_key(deck_text, folder) if shared else None
    if key is None:
        stdout, _ = _ngspice(deck_text, name, folder)
        return stdout, time.time() - started
    here = str(folder.resolve())
    entry, claim = shared / key, shared / f"{key}.claim"
    shared.mkdir(exist_ok=True)
    while True:
        if (entry / "run.json").is_file():
            meta = json.loads((entry / "run.json").read_text())
            for index, target in enumerate(_outputs(deck_text, folder)):
                shutil.copyfile(entry / f"out{index}", target)
            stdout = meta["stdout"].replace("<RUN>", here)
            (folder / f"{name}.sp").write_text(deck_text)
            (folder / f"{name}.log").write_text(
                f"* not run again: the same deck on the same inputs as {meta['deck']}, run by that bench\n"
                + stdout + "\n--- stderr\n" + meta["stderr"].replace("<RUN>", here))
            log(f"  {name}: the same deck as {meta['deck']} (run there, {meta['seconds']:.1f} s), not run again")
            return stdout, time.time() - started
        try:
            fd = os.open(claim, os.O_CREAT | os.O_EXCL | os.O_WRONLY)
        except FileExistsError:
            try:
                owner = int(claim.read_text() or "0")
            except (OSError, ValueError):
                owner = 0
            if owner and not _alive(owner):
                claim.unlink(missing_ok=True)
            time.sleep(2)
            continue
        with os.fdopen(fd, "w") as stream:
            stream.write(str(os.getpid()))
        try:
            stdout, stderr = _ngspice(deck_text, name, folder)
            seconds = time.time() - started
            staging = shared / f"{key}.{os.getpid()}.part"
            shutil.rmtree(staging, ignore_errors=True)
            staging.mkdir()
            for index, target in enumerate(_outputs(deck_text, folder)):
                shutil.copyfile(target, staging / f"out{index}")
            (staging / "run.json").write_text(json.dumps({
                "deck": str(folder.resolve() / f"{name}.sp"), "seconds": seconds,
                "stdout": stdout.replace(here, "<RUN>"), "stderr": stderr.replace(here, "<RUN>")}))
            if entry.exists():
                shutil.rmtree(staging, ignore_errors=True)
            else:
                os.replace(staging, entry)
            return stdout, seconds
        finally:
            claim.unlink(missing_ok=True)


def read_columns(path, count):
    """wrdata: a scale column before every vector; returns the scale and `count` vectors."""
    if not path.exists():
        raise SimFailed(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2 * count:
        raise SimFailed(f"{path.name} holds {data.shape} (expected {count} vectors)")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def echoes(text):
    return {m[1]: float(m[2]) for m in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}


def need(values, *names):
    missing = [n for n in names if n not in values or not math.isfinite(values[n])]
    if missing:
        raise SimFailed(f"not measured: {', '.join(missing)}")
    return [values[n] for n in names]


def rising(t, v, level=0.0):
    """Times where v rises through level (linear interpolation)."""
    i = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


# --- the bench -------------------------------------------------------------------------------------

class Bench:
    def __init__(self, args):
        self.args = args
        self.dir = Path(args.dir)
        self.vdd = args.vdd
        self.corner = args.corner
        self.ports = lf.subckt_ports(Path(args.netlist).read_text())
        for cell in ["bias", "pfd", "cp_int", "cp_prop", "vco", "coil_vco", "vco_buf", "ilfd", "coil_ilfd",
                     "c2c", "tspc_div16"]:
            if cell not in self.ports:
                raise FitError(f"{args.netlist} has no .subckt {cell}")
        self.rows, self.trim, self.table_source = lf.read_table(ROOT)
        self.m = {}          # measured figures
        self.runs = []       # (name, seconds)

    def head(self, title):
        return f"* {title}\n.include \"{self.args.header}\"\n.include \"{self.args.netlist}\"\n"

    def inst(self, name, cell, nodes):
        base = {"vdd": "vdd", "vss": "0"}
        base.update(nodes)
        return lf.instance(name, cell, self.ports[cell], base)

    def sim(self, text, name):
        out, secs = run_ngspice(text, name, self.dir)
        self.runs.append((name, secs))
        log(f"  ran {name}: {secs:.1f} s")
        return out

    # --- bias and pumps (DC and AC) ------------------------------------------------------------------
    def measure_dc(self):
        v = self.vdd
        d = self.dir
        bias = self.inst("XB", "bias", dict(en="en", ib_vco="pv", ib_buf="pb", ib_ilfd="pi", ib_cpi="ib_cpi",
                                            ib_cpp="ib_cpp", vmid="vmid", vcm="vcm", vlo="vlo", vhi="vhi",
                                            vcas="vcas"))
        cpi = self.inst("XI", "cp_int", dict(up="up", upb="upb", dn="dn", dnb="dnb", hold="hold", tsel1="ts1",
                                             tsel0="ts0", vmid="vmid", vlo="vlo", vhi="vhi", ib="ib_cpi",
                                             vint="vii", en="en"))
        cpp = self.inst("XP", "cp_prop", dict(up="pup", upb="pupb", dn="pdn", dnb="pdnb", t0="t0", t1="t1",
                                              t2="t2", t3="t3", hold="phold", vcm="vcmi", vcas="vcas", ib="ib_cpp",
                                              vprop="vpp", en="en"))
        n_sweep = 46
        step = (v - 0.1) / (n_sweep - 1)
        codes = []
        for code in range(16):
            bits = [(code >> k) & 1 for k in range(4)]
            alters = " ".join(f"\nalter Vt{k} dc = {v if b else 0}" for k, b in enumerate(bits))
            codes.append(f"""{alters}
alter Vpup dc = {v}
alter Vpupb dc = 0
op
let a = i(vsp)
echo "ipu_{code} = $&a"
alter Vpup dc = 0
alter Vpupb dc = {v}
alter Vpdn dc = {v}
alter Vpdnb dc = 0
op
let a = i(vsp)
echo "ipd_{code} = $&a"
alter Vpdn dc = 0
alter Vpdnb dc = {v}
op
let a = i(vsp)
echo "ipi_{code} = $&a"
""")
        deck = self.head(f"fit dc: bias taps, pumps (corner {self.corner})") + f"""
Vdd vdd 0 {v}
Ven en 0 {v}
Vpv pv 0 0.6
Vpb pb 0 0.6
Vpi pi 0 0.6
{bias}
Vup up 0 0
Vupb upb 0 {v}
Vdn dn 0 0
Vdnb dnb 0 {v}
Vhold hold 0 0
Vts1 ts1 0 0
Vts0 ts0 0 0
Vsi vii 0 dc {v / 2} ac 0
{cpi}
Vpup pup 0 0
Vpupb pupb 0 {v}
Vpdn pdn 0 0
Vpdnb pdnb 0 {v}
Vphold phold 0 0
Vt0 t0 0 {v}
Vt1 t1 0 {v}
Vt2 t2 0 {v}
Vt3 t3 0 0
Vsp vpp 0 dc {v / 2} ac 0
* cp_prop's vcm pin: an ideal source set to the bias's vcm tap (the pump's steered-off current in a DC run
* would load the tap with a whole Ip, which in the loop it sees only for the PFD's pulses)
Vcmi vcmi 0 {v / 2}
{cpp}
.options method=gear
.control
set noaskquit
op
let a = v(vmid)
echo "vmid = $&a"
let a = v(vcm)
echo "vcm = $&a"
let a = v(vlo)
echo "vlo = $&a"
let a = v(vhi)
echo "vhi = $&a"
let a = i(vpv)
echo "ib_vco = $&a"
let a = i(vpb)
echo "ib_buf = $&a"
let a = i(vpi)
echo "ib_ilfd = $&a"
let a = v(vcm)
alter Vsp dc = $&a
alter Vcmi dc = $&a
* the integral pump's output over 0.05 .. vdd - 0.05: idle, up, dn
dc Vsi 0.05 {v - 0.05 + step / 4} {step}
wrdata {d}/dc_ii_idle.dat i(vsi)
alter Vup dc = {v}
alter Vupb dc = 0
dc Vsi 0.05 {v - 0.05 + step / 4} {step}
wrdata {d}/dc_ii_up.dat i(vsi)
alter Vup dc = 0
alter Vupb dc = {v}
alter Vdn dc = {v}
alter Vdnb dc = 0
dc Vsi 0.05 {v - 0.05 + step / 4} {step}
wrdata {d}/dc_ii_dn.dat i(vsi)
alter Vdn dc = 0
alter Vdnb dc = {v}
* the proportional pump (code 7) over vprop 0.05 .. vdd - 0.05: idle, up, dn
dc Vsp 0.05 {v - 0.05 + step / 4} {step}
wrdata {d}/dc_ip_idle.dat i(vsp)
alter Vpup dc = {v}
alter Vpupb dc = 0
dc Vsp 0.05 {v - 0.05 + step / 4} {step}
wrdata {d}/dc_ip_up.dat i(vsp)
alter Vpup dc = 0
alter Vpupb dc = {v}
alter Vpdn dc = {v}
alter Vpdnb dc = 0
dc Vsp 0.05 {v - 0.05 + step / 4} {step}
wrdata {d}/dc_ip_dn.dat i(vsp)
alter Vpdn dc = 0
alter Vpdnb dc = {v}
* Ip at every code with vprop at vcm: up, dn, idle
let a = v(vcm)
{''.join(codes)}
* Ci and Rp || Cp by an AC probe, both pumps idle, vint at vdd/2 and vprop at vcm
alter Vsi dc = {v / 2}
alter Vsi ac = 1
alter Vsp ac = 1
ac lin 1 1e6 1e6
let yi = -i(vsi)
let a = imag(yi)
echo "yi_im = $&a"
ac lin 1 20e6 20e6
let yp = -i(vsp)
let a = imag(yp)
echo "yp_im = $&a"
ac lin 1 5e6 5e6
let yp = -i(vsp)
let a = real(yp)
echo "yp_re = $&a"
alter Vsi ac = 0
alter Vsp ac = 0
* the hold tie: vint forced 0.1 V about each tap, tsel 00 (vmid), 01 (vlo), 10 (vhi)
alter Vhold dc = {v}
alter Vphold dc = {v}
dc Vsi 0.05 {v - 0.05 + step / 4} {step}
wrdata {d}/dc_tie_mid.dat i(vsi)
alter Vts0 dc = {v}
dc Vsi 0.05 {v - 0.05 + step / 4} {step}
wrdata {d}/dc_tie_lo.dat i(vsi)
alter Vts0 dc = 0
alter Vts1 dc = {v}
dc Vsi 0.05 {v - 0.05 + step / 4} {step}
wrdata {d}/dc_tie_hi.dat i(vsi)
* vprop in hold: its rest level with the pump off
dc Vsp 0.05 {v - 0.05 + step / 4} {step}
wrdata {d}/dc_prop_hold.dat i(vsp)
.endc
.end
"""
        out = self.sim(deck, "fit_dc")
        e = echoes(out)
        m = self.m
        m["vmid"], m["vcm"], m["vlo"], m["vhi"], yi_im, yp_im, yp_re = need(
            e, "vmid", "vcm", "vlo", "vhi", "yi_im", "yp_im", "yp_re")
        m["ib_vco"], m["ib_buf"], m["ib_ilfd"] = need(e, "ib_vco", "ib_buf", "ib_ilfd")
        for name in ("ib_vco", "ib_buf", "ib_ilfd"):
            if not 1e-6 < m[name] < 1e-3:
                raise FitError(f"bias: {name} = {m[name]:.3g} A at a 0.6 V pin (sign or value wrong)")
        m["ci"], m["cp"], m["rp_ac"] = yi_im / (2 * math.pi * 1e6), yp_im / (2 * math.pi * 20e6), 1 / yp_re
        x, (idle,) = read_columns(d / "dc_ii_idle.dat", 1)
        _, (up,) = read_columns(d / "dc_ii_up.dat", 1)
        _, (dn,) = read_columns(d / "dc_ii_dn.dat", 1)
        # a voltage source's current flows in at its + node: what the pump delivers into vint
        iup, idn = up - idle, -(dn - idle)
        m["ii_x"], m["ii_up_v"], m["ii_dn_v"] = x, iup, idn
        inside = (x >= 0.3 - 1e-6) & (x <= v - 0.3 + 1e-6)
        if iup[inside].min() <= 0 or idn[inside].min() <= 0:
            raise FitError("cp_int: up or dn current not positive over vint 0.3 .. vdd - 0.3")
        m["ii_mismatch_pct"] = float(np.max(200 * np.abs(iup - idn) / (iup + idn) * inside))
        xp, (pidle,) = read_columns(d / "dc_ip_idle.dat", 1)
        _, (pup,) = read_columns(d / "dc_ip_up.dat", 1)
        _, (pdn,) = read_columns(d / "dc_ip_dn.dat", 1)
        m["ip_x"], m["ip_up_v"], m["ip_dn_v"] = xp, pup - pidle, -(pdn - pidle)
        # Rp from the idle pump: the slope of its current on vprop about vcm
        near = np.abs(xp - m["vcm"]) <= 0.15
        slope = np.polyfit(xp[near], -pidle[near], 1)[0]
        m["rp_dc"] = 1 / slope
        m["rp"] = m["rp_ac"]
        ipu = [e.get(f"ipu_{c}") for c in range(16)]
        ipd = [e.get(f"ipd_{c}") for c in range(16)]
        ipi = [e.get(f"ipi_{c}") for c in range(16)]
        if None in ipu + ipd + ipi:
            raise SimFailed("cp_prop: a code's current was not printed")
        m["ip_up"] = [a - b for a, b in zip(ipu, ipi)]
        m["ip_dn"] = [-(a - b) for a, b in zip(ipd, ipi)]
        for c in range(16):
            if m["ip_up"][c] <= 0 or m["ip_dn"][c] <= 0:
                raise FitError(f"cp_prop: code {c} gives up {m['ip_up'][c]:.3g} A, dn {m['ip_dn'][c]:.3g} A")
        # hold ties: the level where the forced source takes no current, and the resistance about it
        for tap in ("mid", "lo", "hi"):
            xt, (it,) = read_columns(d / f"dc_tie_{tap}.dat", 1)
            cross = np.where(np.diff(np.sign(it)) != 0)[0]
            if len(cross) == 0:
                raise FitError(f"cp_int hold tie {tap}: no rest level within 0.05 .. vdd - 0.05")
            k = cross[0]
            level = xt[k] - it[k] * (xt[k + 1] - xt[k]) / (it[k + 1] - it[k])
            around = np.abs(xt - level) <= 0.06
            r = 1 / np.polyfit(xt[around], -it[around], 1)[0]
            m[f"tie_{tap}"], m[f"rtie_{tap}"] = level, r
        return m

    def fit_pumps(self):
        m, v = self.m, self.vdd
        x, iu, idn = m["ii_x"], m["ii_up_v"], m["ii_dn_v"]
        res = {}
        for name, cur, rail in (("up", iu, lambda xx: v - xx), ("dn", idn, lambda xx: xx)):
            inside = (x >= 0.3 - 1e-6) & (x <= v - 0.3 + 1e-6)
            a1, a0 = np.polyfit(x[inside] - m["vmid"], cur[inside], 1)
            # compliance: I = I0 (1 + s (v - vmid)) tanh(headroom / vk), vk from the points within 0.3 V of the rail
            edge = (~inside) & (rail(x) > 0)
            vks = []
            for xx, ii in zip(x[edge], cur[edge]):
                ratio = ii / (a0 + a1 * (xx - m["vmid"]))
                if 0 < ratio < 0.999:
                    vks.append(rail(xx) / math.atanh(ratio))
            vk = float(np.median(vks)) if vks else 0.02
            res[name] = (a0, a1 / a0, min(max(vk, 0.005), 0.3))
        m["ii_fit"] = res
        # Ip: the law 0.5 mA (0.6 + 0.06 code) times one scale (least squares over the 16 codes, mean of up
        # and dn); mismatch as (up - dn)/mean at the codes in use
        law = np.array([0.5e-3 * (0.6 + 0.06 * c) for c in range(16)])
        mean = (np.array(m["ip_up"]) + np.array(m["ip_dn"])) / 2
        m["ip_scale"] = float(np.sum(mean * law) / np.sum(law * law))
        m["ip_law_err_pct"] = float(np.max(np.abs(mean / (law * m["ip_scale"]) - 1)) * 100)
        m["ip_mm"] = float(np.median((np.array(m["ip_up"]) - np.array(m["ip_dn"])) / mean))
        xp, pu, pd = m["ip_x"], m["ip_up_v"], m["ip_dn_v"]
        i7 = mean[7]
        vks = {}
        for name, cur, rail in (("up", pu, lambda xx: v - xx), ("dn", pd, lambda xx: xx)):
            vals = []
            for xx, ii in zip(xp, cur):
                ratio = ii / i7
                if rail(xx) < 0.4 and 0 < ratio < 0.97:
                    vals.append(rail(xx) / math.atanh(ratio))
            vks[name] = min(max(float(np.median(vals)), 0.005), 0.5) if vals else 0.05
        m["ip_vk"] = vks

    def ii_at(self, vint):
        m = self.m
        up = float(np.interp(vint, m["ii_x"], m["ii_up_v"]))
        dn = float(np.interp(vint, m["ii_x"], m["ii_dn_v"]))
        return (up + dn) / 2

    # --- PFD with the real pumps as its load ---------------------------------------------------------
    def pfd_pumps(self, trim):
        """The supply, enable and the bias cell (its RF outputs on 0.6 V sources), the PFD (ref, fb, rst) and both
        pumps on vint and vprop, enabled and out of hold, cp_prop's trim bits on the nets given: four deck texts."""
        bias = self.inst("XB", "bias", dict(en="en", ib_vco="pv", ib_buf="pb", ib_ilfd="pi", ib_cpi="ib_cpi",
                                            ib_cpp="ib_cpp", vmid="vmid", vcm="vcm", vlo="vlo", vhi="vhi",
                                            vcas="vcas"))
        pfd = self.inst("XPFD", "pfd", dict(ref="ref", fb="fb", rst="rst", up="up", upb="upb", dn="dn",
                                            dnb="dnb"))
        cpi = self.inst("XI", "cp_int", dict(up="up", upb="upb", dn="dn", dnb="dnb", hold="0", tsel1="0",
                                             tsel0="0", vmid="vmid", vlo="vlo", vhi="vhi", ib="ib_cpi",
                                             vint="vint", en="en"))
        cpp = self.inst("XP", "cp_prop", dict(up="up", upb="upb", dn="dn", dnb="dnb", hold="0", vcm="vcm",
                                              vcas="vcas", ib="ib_cpp", vprop="vprop", en="en", **trim))
        v = self.vdd
        supply = f"Vdd vdd 0 {v}\nVen en 0 {v}\nVpv pv 0 0.6\nVpb pb 0 0.6\nVpi pi 0 0.6\n{bias}"
        return supply, pfd, cpi, cpp

    def measure_pfd(self):
        v = self.vdd
        d = self.dir
        supply, pfd, cpi, cpp = self.pfd_pumps(dict(t0="en", t1="en", t2="en", t3="0"))
        # ref and fb together every 2 ns from 1 ns; rst released at 0.5 ns
        deck = self.head(f"fit pfd: reset pulse with the pumps as load (corner {self.corner})") + f"""
{supply}
Vref ref 0 PULSE(0 {v} 1n 25p 25p 0.975n 2n)
Vfb fb 0 PULSE(0 {v} 1n 25p 25p 0.975n 2n)
Vrst rst 0 PWL(0 {v} 0.5n {v} 0.525n 0)
{pfd}
{cpi}
{cpp}
Vvi vint 0 {v / 2}
.options method=trap
.control
tran 1p 7.2n 0 1p
wrdata {d}/pfd.dat v(ref) v(up) v(dn)
.endc
.end
"""
        self.sim(deck, "fit_pfd")
        t, (ref, up, dn) = read_columns(d / "pfd.dat", 3)
        half = v / 2
        widths, delays = [], []
        for k in (1, 2):                     # the edges at 3 ns and 5 ns (the first is after reset)
            t0, t1 = 1e-9 + 2e-9 * k - 0.2e-9, 1e-9 + 2e-9 * k + 1.0e-9
            sel = (t >= t0) & (t <= t1)
            tt, uu, dd, rr = t[sel], up[sel], dn[sel], ref[sel]
            ur, dr, rr_ = rising(tt, uu, half), rising(tt, dd, half), rising(tt, rr, half)
            uf, df = rising(tt, -uu, -half), rising(tt, -dd, -half)
            if not (len(ur) and len(dr) and len(uf) and len(df) and len(rr_)):
                raise SimFailed(f"pfd: up/dn pulse {k} not found (the pulse must cross vdd/2)")
            widths.append(min(uf[0], df[0]) - max(ur[0], dr[0]))
            delays.append((ur[0] + dr[0]) / 2 - rr_[0])
        self.m["pfd_reset"] = float(np.mean(widths))
        self.m["pfd_tck"] = float(np.mean(delays))

    def measure_pfd_gain(self):
        """Charge per reference cycle against the ref-to-fb offset D, the real PFD driving both pumps (the bias cell
        feeding them, vint held at the 6.40 GHz band's lock vint, vprop held at vcm, the band's ip code): one run
        of 2.5 ns cycles with D = 0, +-10, +-25, +-50, +-100, +-300 ps. Near lock the charge need not rise at the pumps'
        currents (the first PFD's later pulse ended early when the edges were close: a gain of about 1.8; doc/failures.md),
        so Q(D) = I D + X tanh(D/x0) + q0; X/I (xi, xp, of either sign) and x0 go into filter.va. A common x0 for both
        pumps, the least squares over 10 to 80 ps."""
        m, v = self.m, self.vdd
        band, vint, ref_code = m["chosen"][6.40e9]
        code = lf.ip_code(self.trim, ref_code, self.rows[band]["ip_adj"])
        t = [v if (code >> k) & 1 else 0 for k in range(4)]
        period, t0, warm = 2.5e-9, 1.0e-9, 2
        offsets = [0.0] * warm + [0, 10, 25, 50, 100, 300, -10, -25, -50, -100, -300, 0]
        fb = ["0 0"]
        for k, d in enumerate(offsets):
            rise = t0 + k * period + d * 1e-12
            fb.append(f"{rise - 10e-12:.5e} 0 {rise + 10e-12:.5e} {v} {rise + period / 2 - 10e-12:.5e} {v} "
                      f"{rise + period / 2 + 10e-12:.5e} 0")
        t_end = t0 + len(offsets) * period
        supply, pfd, cpi, cpp = self.pfd_pumps(dict(t0="t0", t1="t1", t2="t2", t3="t3"))
        deck = self.head(f"fit pfd gain: charge per cycle against the offset (corner {self.corner})") + f"""
{supply}
Vref ref 0 PULSE(0 {v} {t0 - 10e-12:.5e} 20p 20p {period / 2 - 20e-12:.5e} {period:.5e})
Vfb fb 0 PWL({' '.join(fb)})
Vrst rst 0 PWL(0 {v} {t0 - period / 2:.5e} {v} {t0 - period / 2 + 20e-12:.5e} 0)
{''.join(f"Vt{k} t{k} 0 {t[k]}" + chr(10) for k in range(4))}{pfd}
{cpi}
{cpp}
Vvi vint 0 {vint:.5f}
* vprop held at vcm's DC level (the dc deck's): the pump's charge goes into the source, Rp's small steady current
* goes into the fit's constant
Vvp vprop 0 {m['vcm']:.5f}
.options method=trap
.control
tran 1p {t_end:.5e} 0 1p
wrdata {self.dir}/pfd_gain.dat i(Vvi) i(Vvp)
.endc
.end
"""
        self.sim(deck, "fit_pfd_gain")
        tt, (ii, ip) = read_columns(self.dir / "pfd_gain.dat", 2)
        ds, qi, qp = [], [], []
        for k, d in enumerate(offsets):
            if k < warm:
                continue
            sel = (tt >= t0 + k * period - 0.35 * period) & (tt < t0 + k * period + 0.65 * period)
            if sel.sum() < 10:
                raise SimFailed(f"pfd gain: cycle {k} has no points")
            ds.append(d * 1e-12)
            qi.append(float(np.trapezoid(ii[sel], tt[sel])))
            qp.append(float(np.trapezoid(ip[sel], tt[sel])))
        ds, qi, qp = np.array(ds), np.array(qi), np.array(qp)
        best = None
        for x0 in np.arange(10, 81, 1) * 1e-12:
            a = np.column_stack([ds, np.tanh(ds / x0), np.ones_like(ds)])
            fits = [np.linalg.lstsq(a, q, rcond=None)[0] for q in (qi, qp)]
            if min(f[0] for f in fits) <= 0:
                continue
            cost = sum(float(np.mean((a @ f - q) ** 2)) / f[0] ** 2 for f, q in zip(fits, (qi, qp)))
            if best is None or cost < best[0]:
                best = (cost, x0, fits)
        if best is None:
            raise FitError("pfd gain: the charge does not rise with the offset for both pumps")
        _, x0, (fi, fp) = best
        # the model keeps each pump's own current (the dc deck's, at this vint and code) for long pulses, and takes
        # the excess that gives it the measured slope at zero offset: x = (slope0 / I - 1) x0
        cur = (self.ii_at(vint), (m["ip_up"][code] + m["ip_dn"][code]) / 2)
        slope0 = [f[0] + f[1] / x0 for f in (fi, fp)]
        xs = [(s / i - 1) * x0 for s, i in zip(slope0, cur)]
        # x < 0 is a small deficit near lock (the later pulse slightly short of its share); the model holds either
        # sign while the gain near lock stays above half the pumps' currents
        if min(xs) <= -0.5 * x0:
            raise FitError(f"pfd gain: the slope at zero offset ({slope0[0] * 1e6:.1f}, {slope0[1] * 1e6:.1f} uA) is "
                           f"under half the pumps' own currents ({cur[0] * 1e6:.1f}, {cur[1] * 1e6:.1f} uA): a dead "
                           f"zone, not the near-lock gain that the model holds")
        rms = math.sqrt(best[0] / 2)
        m["pfd_gain"] = dict(x0=float(x0), xi=float(xs[0]), xp=float(xs[1]), i_int=cur[0], i_prop=cur[1],
                             slope0_int=float(slope0[0]), slope0_prop=float(slope0[1]), i_fit_int=float(fi[0]),
                             i_fit_prop=float(fp[0]), q0_int=float(fi[2]), q0_prop=float(fp[2]), rms_ps=rms * 1e12,
                             code=code,
                             d=ds.tolist(), q_int=qi.tolist(), q_prop=qp.tolist())

    def measure_kick(self):
        """The proportional path's kick on the transistors (the review case of the bandwidth at ff and 105 C): the bias cell, the PFD and both pumps
        (vint held at the 6.40 GHz band's lock vint, cp_prop on vprop with its Rp and Cp and the VCO's proportional
        varactor) drive the RF chain of rf_deck on that band from its settled start; the reference and fb are ideal,
        every edge aligned, but for one reference edge at KICK_AT that comes KICK_EPS early in one run and KICK_EPS
        late in the other. The VCO edges' advance between the two runs over 2 KICK_EPS is A(t) per second of error
        (loopfit.SampledLoop), fitted by loopfit.fit_kick: k_prop, the kick's shape, and, from vprop's first step, the
        capacitance on vprop's node. What the kick holds that Kvp Ip Rp/f does not: the charge that the PFD and
        cp_prop really move for a small offset, the varactor's load on vprop, and the AC-coupled varactor gates' lag."""
        m, v = self.m, self.vdd
        band, vint, ref_code = m["chosen"][6.40e9]
        row = self.rows[band]
        code = lf.ip_code(self.trim, ref_code, row["ip_adj"])
        supply, pfd, cpi, cpp = self.pfd_pumps({f"t{k}": "vdd" if (code >> k) & 1 else "0" for k in range(4)})
        supply = "\n".join(line for line in supply.split("\n") if not line.startswith(("Vdd ", "Ven ")))
        period, first = 5e-9, 1e-9

        def train(kick):
            pts = ["0 0"]
            for k in range(int((KICK_STOP - first) / period) + 1):
                t = first + k * period
                t -= kick if abs(t - KICK_AT) < 1e-12 else 0.0
                pts.append(f"{t - 10e-12:.6e} 0 {t + 10e-12:.6e} {v} {t + period / 2 - 10e-12:.6e} {v} "
                           f"{t + period / 2 + 10e-12:.6e} 0")
            return " ".join(pts)

        texts = {}
        for name, kick in (("kick_p", KICK_EPS), ("kick_m", -KICK_EPS)):
            extra = f"""{supply}
Vref ref 0 PWL({train(kick)})
Vfb fb 0 PWL({train(0.0)})
Vrst rst 0 PWL(0 {v} 0.5n {v} 0.52n 0)
{pfd}
{cpi}
{cpp}"""
            values = self.code_values(row["vco_code"], row["ilfd_code"], vint, m["vcm"], _tstop=KICK_STOP,
                                      _driven=("Vprop",), _extra=extra, _third="vprop")
            texts[name] = self.rf_deck(f"fit kick: the reference edge at {KICK_AT * 1e9:g} ns {kick * 1e12:+.0f} ps, "
                                       f"band {band} (corner {self.corner})", values, name)
        # the two runs side by side, one ngspice thread each
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {name: pool.submit(run_ngspice, text, name, self.dir) for name, text in texts.items()}
            for name, job in jobs.items():
                _, secs = job.result()
                self.runs.append((name, secs))
                log(f"  ran {name}: {secs:.1f} s")
        waves = {name: read_columns(self.dir / f"{name}.dat", 3) for name in texts}
        edges = {name: rising(t, cols[0]) for name, (t, cols) in waves.items()}
        zp, zm = edges["kick_p"], edges["kick_m"]
        before = [z[z < KICK_AT] for z in (zp, zm)]
        if len(before[0]) != len(before[1]) or np.abs(before[0] - before[1]).max() > 1e-15:
            raise SimFailed("kick runs: the two runs differ before the offset edge (they must run alike until it)")
        n = min(len(zp), len(zm))
        zp, zm = zp[:n], zm[:n]
        if np.abs(zm - zp).max() > 50e-12:
            raise SimFailed("kick runs: a VCO edge of one run has no partner within 50 ps in the other")
        t = (zp + zm) / 2 - KICK_AT
        adv = (zm - zp) / (2 * KICK_EPS)
        sel = (t >= KICK_FROM) & (t <= KICK_STOP - KICK_AT - 0.5e-9)
        fit = lf.fit_kick(t[sel], adv[sel])
        fv = (len(zp) - 1) / (zp[-1] - zp[0])
        ip = (m["ip_up"][code] + m["ip_dn"][code]) / 2
        kvp = m["kvp"][row["vco_code"]]
        # vprop's node: its step 0.3 ns after the offset edge over the charge 2 Ip KICK_EPS
        (tp_, cp_), (tm_, cm_) = waves["kick_p"], waves["kick_m"]
        at = KICK_AT + 0.3e-9
        step = float(np.interp(at, tp_, cp_[2]) - np.interp(at, tm_, cm_[2]))
        if step <= 0:
            raise SimFailed(f"kick runs: vprop does not step up with the earlier reference edge ({step * 1e3:.3f} mV)")
        formula = kvp * ip * m["rp"] / fv
        m["kick"] = dict(band=band, code=code, f=fv, kvp=kvp, ip=ip, k_prop=fit["k_prop"], parts=fit["parts"],
                         rms_pct=fit["rms"] * 100, eta=fit["k_prop"] / formula, c_node=2 * ip * KICK_EPS / step,
                         t=t[sel].tolist(), adv=adv[sel].tolist())
        log(f"  kick: band {band}, code {code}: k_prop {fit['k_prop']:.5f} ({fit['k_prop'] / formula:.4f} of Kvp Ip Rp/f),"
            f" shape {', '.join(f'{a:+.3f} exp(-t/{tau * 1e9:.2f} ns)' for a, tau in fit['parts'])}, fit rms "
            f"{fit['rms'] * 100:.3f} %; vprop's node {m['kick']['c_node'] * 1e12:.3f} pF")

    def loop_delay(self):
        """t_d of the sampled loop: from the VCO edge that makes fb to fb, the ILFD's edge through the converter
        (dck ILFD cycles) and the divider's last stage (measure_div)."""
        m = self.m
        return m["dck"] / 3.2e9 + m["div_delay_ps"] * 1e-12

    # --- the RF chain ------------------------------------------------------------------------------------
    def rf_deck(self, title, values, name):
        """VCO + coil + buffer + ILFD + coil, fed with the bias cell's currents as measured by the dc deck (the
        bias cell itself is measured there); the two converters' AC-coupled inputs as 30 fF a side (their
        36-device netlists would double the run's cost and load the tank only through those caps)."""
        v = self.vdd
        vco_ports = self.ports["vco"]
        ct = "ct" if "ct" in vco_ports else "vdd"
        vco = self.inst("xvco", "vco", dict(tp="tp", tn="tn", ct="ct", vint="vint", vprop="vprop", b0="b0",
                                            b1="b1", b2="b2", b3="b3", ib="ib_vco", en="env"))
        coil = self.inst("xlvco", "coil_vco", dict(p="tp", n="tn", ct=ct))
        buf = self.inst("xbuf", "vco_buf", dict(inp="tp", inn="tn", outp="injp", outn="injn", ib="ib_buf",
                                                en="en"))
        ilfd = self.inst("xilfd", "ilfd", dict(op="op", on="on", injp="injp", injn="injn", ljp="ljp", ljn="ljn",
                                               l2p="l2p", l2n="l2n", c0="c0", c1="c1", c2="c2", c3="c3",
                                               vint="vint", ib="ib_ilfd", en="en"))
        coil2 = self.inst("xlilfd", "coil_ilfd", dict(l1p="op", l1n="on", l2p="l2p", l2n="l2n", ljp="ljp",
                                                      ljn="ljn"))
        nodes = dict(Vb0="b0", Vb1="b1", Vb2="b2", Vb3="b3", Vc0="c0", Vc1="c1", Vc2="c2", Vc3="c3", Vint="vint",
                     Vprop="vprop", Venv="env")
        # _driven: sources left out, their nodes driven by _extra's circuit (the kick runs' pumps on vprop)
        src = "\n".join(f"{k} {node} 0 {values[k]:.6g}" for k, node in nodes.items()
                        if k not in values.get("_driven", ()))
        src += "\n" + values["_extra"] if values.get("_extra") else ""
        tstop = values.get("_tstop", RF_STOP)
        step = values.get("_step", VCO_STEP)
        nodes = " ".join(f"v({n})" for n in values.get("_nodes", ()))
        keep = f"wrdata {self.dir}/{name}_nodes.dat v(tp)-v(tn) v(op)-v(on) {nodes}\n" if nodes else ""
        m = self.m
        return self.head(title) + f"""
Vdd vdd 0 {v}
Ven en 0 {v}
{src}
* the bias cell's currents at this corner (dc deck)
Iibv vdd ib_vco {m['ib_vco']:.6g}
Iibb vdd ib_buf {m['ib_buf']:.6g}
Iibi vdd ib_ilfd {m['ib_ilfd']:.6g}
{vco}
{coil}
{buf}
{ilfd}
{coil2}
* two converters' AC-coupled inputs on the ILFD tank
Clp op 0 30f
Cln on 0 30f
* kicks that start the VCO tank and the ILFD tank
Ikv tp tn PWL(0 0 10p 2m 30p 2m 40p 0)
Iki op on PWL(0 0 10p 1m 30p 1m 40p 0)
{spice.ic_card(values.get("_ic") or {})}.options method=trap
.control
tran {step:.4e} {tstop:.4e} 0 {step:.4e}
wrdata {self.dir}/{name}.dat v(tp)-v(tn) v(op)-v(on) v({values.get("_third", "op")})
{keep}.endc
.end
"""

    def run_rf(self, title, runs):
        """The runs of a list are independent: up to RF_WORKERS side by side (one ngspice and one thread each)."""
        def one(item):
            name, values = item
            try:
                self.sim(self.rf_deck(f"{title}: {name}", values, name), name)
            except SimFailed as error:
                # one retry with the start-up kicks halved: a time step lost at the first picoseconds of a run
                # (seen once at ss_hot) depends on the kick, not on the circuit; a second failure ends the bench
                log(f"  {name} failed ({error}); run again with half the start-up kicks")
                text = self.rf_deck(f"{title}: {name} (kicks halved)", values, name)
                text = text.replace("Iki op on PWL(0 0 10p 1m 30p 1m", "Iki op on PWL(0 0 10p 0.5m 30p 0.5m")
                text = text.replace("Ikv tp tn PWL(0 0 10p 2m 30p 2m", "Ikv tp tn PWL(0 0 10p 1m 30p 1m")
                self.sim(text, name)

        with ThreadPoolExecutor(max_workers=min(RF_WORKERS, max(1, len(runs)))) as pool:
            for _ in pool.map(one, runs):
                pass

    def code_values(self, vco_code, ilfd_code, vint, vprop, vco_on=True, **extra):
        v = self.vdd
        vals = {f"Vb{k}": v * ((vco_code >> k) & 1) for k in range(4)}
        vals.update({f"Vc{k}": v * ((ilfd_code >> k) & 1) for k in range(4)})
        vals.update(Vint=vint, Vprop=vprop, Venv=v if vco_on else 0)
        # the settled start of the VCO's state (on: the driven chain; off: the ILFD alone), once settle_start ran
        vals["_ic"] = getattr(self, "start", {}).get("on" if vco_on else "off", {})
        if not vco_on:
            vals.update(_tstop=FREE_STOP, _step=ILFD_STEP)
        vals.update(extra)
        return vals

    def analyse_rf(self, name, locked=True, t_from=RF_FROM):
        """Frequencies of the VCO and the ILFD, the ILFD's locked phase psi = (theta - 2 thetai) mod 1 at its
        rising crossings, and its swing, from a run's waveforms."""
        t, (dv, di, op) = read_columns(self.dir / f"{name}.dat", 3)
        ti = rising(t, di)
        ti = ti[ti >= t_from]
        if len(ti) < 6:
            raise FitError(f"{name}: the ILFD gave {len(ti)} rising crossings after {t_from * 1e9:.0f} ns")
        fi = (len(ti) - 1) / (ti[-1] - ti[0])
        sel = t >= t_from
        res = dict(fi=fi, swing=float((op[sel].max() - op[sel].min()) / 2), cm=float(op[sel].mean()))
        if locked:
            tv = rising(t, dv)
            tv = tv[tv >= t_from]
            if len(tv) < 12:
                raise FitError(f"{name}: the VCO gave {len(tv)} rising crossings after {t_from * 1e9:.0f} ns")
            fv = (len(tv) - 1) / (tv[-1] - tv[0])
            res["fv"] = fv
            res["divides"] = abs(2 * fi / fv - 1) < 1e-3
            psis = []
            for x in ti:
                k = np.searchsorted(tv, x) - 1
                if 0 <= k < len(tv) - 1:
                    psis.append(((x - tv[k]) / (tv[k + 1] - tv[k])) % 1.0)
            # circular mean
            ang = np.angle(np.mean(np.exp(2j * np.pi * np.array(psis))))
            res["psi"] = float((ang / (2 * np.pi)) % 1.0)
            res["psi_spread"] = float(np.abs(np.exp(2j * np.pi * np.array(psis)) - np.exp(1j * ang)).max()
                                      / (2 * np.pi))
        return res

    def settle_start(self):
        """The settled start of every RF run (design review R31, the vco bench's hand-over; the shared parts in
        benches/spice.py). Per state of the chain, the VCO on (band SETTLE_BAND with its ILFD code, vint vdd/2,
        vprop vcm: the start of every locked run) and the VCO off (the ILFD free-running at that code and vint: the
        start of every free run):
          settle  one run of SETTLE_S from the operating point; the slow nodes (SLOW_TOP and the internal nodes of
                  the VCO, buffer and ILFD but the banks' bottom plates and their bias, which follow each run's own
                  band or code: spice.inner_nodes) read over the whole cycles of its last RF_STOP - RF_FROM. A
                  node's target is that mean, but for the resistor-biased gates and ladders (spice.bias_gates: the
                  VCO's varactor gates ga1, ga2, gb1, gb2 and vga, vgb, the buffer's gp, gn and vb, the ILFD's
                  varactor gates gv1, gv2 and vgv), which settle at their operating point (no mean current in their
                  resistors): their target is the operating point. The first start is the targets.
          probes  SETTLE_PROBES runs of a point's own length (RF_STOP, FREE_STOP with the VCO off) from the last
                  start, each moving every node by its window mean's shortfall from its target (spice.handover):
                  the tank's growth from its kick pulls the gates' mean below their operating point (2 op - mean
                  after a run from it, as the vco bench starts them) and the ILFD's injector bias (gp, gd, gpb,
                  cmx) 30 to 40 mV below its settled value over a point's window.
        Every RF run of the state then starts from the last start (.ic); the tanks are never given, only kicked.
        m["settle_start"] records, per run, the frequency read and the largest distance of a slow node's window
        mean from its target (the settle run's over the gates only)."""
        m, v = self.m, self.vdd
        row = self.rows[SETTLE_BAND]
        try:
            subckts = read_subckts(Path(self.args.netlist).read_text())
            nodes = [n for n in SLOW_TOP if n != "ct" or "ct" in self.ports["vco"]] + spice.inner_nodes(subckts,
                                                                                                       SLOW_CELLS)
            gates = set(spice.bias_gates(subckts, SLOW_CELLS))
        except spice.SimFailed as error:
            raise SimFailed(str(error)) from None
        self.start, m["settle_start"] = {}, {}

        def chain(key, on):
            stop = RF_STOP if on else FREE_STOP
            record = []

            def run(k, start):
                name = f"settle_{key}" if k == 0 else f"probe_{key}{k}"
                t_end = SETTLE_S if k == 0 else stop
                values = self.code_values(row["vco_code"], row["ilfd_code"], v / 2, m["vcm"], vco_on=on, _ic=start,
                                          _nodes=nodes, _tstop=t_end)
                self.run_rf(f"fit {name}: the VCO {key}, band {SETTLE_BAND} (corner {self.corner})", [(name, values)])
                t0 = t_end - (stop - RF_FROM)
                f = self.analyse_rf(name, locked=on, t_from=t0)["fv" if on else "fi"]
                t, cols = read_columns(self.dir / f"{name}_nodes.dat", len(nodes) + 2)
                edges = rising(t, cols[0 if on else 1])
                edges = edges[edges >= t0]
                if len(edges) < 6:
                    raise FitError(f"{name}: {len(edges)} cycles in the read window; no settled start")
                means = {n: spice.mean_over(t, cols[j + 2], edges[0], edges[-1]) for j, n in enumerate(nodes)}
                if not all(math.isfinite(x) for x in means.values()):
                    raise FitError(f"{name}: a slow node has no finite mean")
                record.append(dict(run=name, f=f))
                log(f"  {name}: {f / 1e9:.5f} GHz over its last {(stop - RF_FROM) * 1e9:g} ns")
                return {n: float(cols[j + 2][0]) for j, n in enumerate(nodes)}, means   # t = 0: the operating point

            self.start[key], offs = spice.settled_start(run, gates, SETTLE_PROBES, settle=True)
            for r, off in zip(record, offs):
                r["off_mv"] = off * 1e3
            log(f"  the VCO {key}: the slow nodes' window means within {', '.join(f'{x * 1e3:.2f}' for x in offs)} mV "
                f"of their targets, run by run")
            m["settle_start"][key] = dict(runs=record, start=dict(self.start[key]), gates=sorted(gates))

        # the two states' chains are independent: they run side by side (two ngspice, one thread each)
        with ThreadPoolExecutor(max_workers=2) as pool:
            for _ in pool.map(lambda state: chain(*state), (("on", True), ("off", False))):
                pass

    def measure_vco(self):
        m, v = self.m, self.vdd
        vcm = m["vcm"]
        vlo, vmid, vhi = 0.3, v / 2, v - 0.3
        codes = sorted({row["vco_code"] for row in self.rows.values()})
        # the ILFD code each VCO code is measured with: its table row's (the first row using it)
        ilfd_of = {}
        for b in range(16):
            ilfd_of.setdefault(self.rows[b]["vco_code"], self.rows[b]["ilfd_code"])
        runs = []
        for c in codes:
            for tag, x in (("lo", vlo), ("mid", vmid), ("hi", vhi)):
                runs.append((f"vco_c{c}_{tag}", self.code_values(c, ilfd_of[c], x, vcm)))
        end_lo = self.rows[15]["vco_code"]       # the lowest band (most capacitance)
        end_hi = self.rows[0]["vco_code"]
        for c in sorted({end_lo, end_hi}):
            runs.append((f"vco_c{c}_rail0", self.code_values(c, ilfd_of[c], RAIL, vcm)))
            runs.append((f"vco_c{c}_rail1", self.code_values(c, ilfd_of[c], v - RAIL, vcm)))
        self.run_rf(f"fit vco: bands (corner {self.corner})", runs)
        f = {}
        ilfd_ok = {}
        for name, _ in runs:
            r = self.analyse_rf(name)
            f[name] = r["fv"]
            ilfd_ok[name] = r["divides"]
        m["vco_points"] = {c: ((vlo, f[f"vco_c{c}_lo"]), (vmid, f[f"vco_c{c}_mid"]), (vhi, f[f"vco_c{c}_hi"]))
                           for c in codes}
        m["ilfd_divides_bands"] = ilfd_ok
        # beyond the measured range: the slope to the rail as a share of the quadratic's end slope
        klo, khi = [], []
        for c in sorted({end_lo, end_hi}):
            pts = m["vco_points"][c]
            klo.append((pts[0][1] - f[f"vco_c{c}_rail0"]) / ((0.3 - RAIL) * lf.lagrange_slope(pts, vlo)))
            khi.append((f[f"vco_c{c}_rail1"] - pts[2][1]) / ((0.3 - RAIL) * lf.lagrange_slope(pts, vhi)))
        m["kout_lo"], m["kout_hi"] = float(np.mean(klo)), float(np.mean(khi))
        m["rail_f"] = {name: f[name] for name, _ in runs if "rail" in name}

    def curve(self, code, x):
        return lf.band_curve(self.m["vco_points"][code], self.m["kout_lo"], self.m["kout_hi"], x)

    def choose_bands(self):
        """The bands the logic can end on for each target (design review R6, R7, R41): binary search on the bands'
        frequencies at vmid, both bracketing bands compared and the nearer kept (lf.tied_bands); an end band only if
        the target lies in its reach at the vlo or vhi tie. Each measurement of the search is a whole number of
        counts (one count lf.count_hz(fref) = 2 fref/W at the VCO), so a band whose distance from the target at vmid
        is within one count of the nearer's can be kept instead: it is tied, and its loop is judged too.
        m["chosen"]: {target: (nearer band, vint_lock, ref_code)}; m["tied"]: {target: [(band, vint_lock,
        ref_code)]} for the other bands within one count (mostly none)."""
        m = self.m
        fmid = {b: self.curve(self.rows[b]["vco_code"], self.vdd / 2) for b in range(16)}
        chosen, tied = {}, {}
        for ft, ref_code in TARGETS:
            near, bands = lf.tied_bands(fmid, ft, lf.count_hz(ft / N))
            found = []
            for band in bands:
                code = self.rows[band]["vco_code"]
                vint = lf.solve_vint(m["vco_points"][code], m["kout_lo"], m["kout_hi"], ft, 0.3, self.vdd - 0.3)
                if vint is None:
                    # the end bands are accepted within their reach at the ties
                    vint = lf.solve_vint(m["vco_points"][code], m["kout_lo"], m["kout_hi"], ft,
                                         min(m["tie_lo"], 0.3), max(m["tie_hi"], self.vdd - 0.3))
                if vint is None:
                    what = "" if band == near else ", tied"
                    raise FitError(f"target {ft / 1e9:.2f} GHz: band {band} (vco code {code}{what}) cannot reach it "
                                   f"within its ties {m['tie_lo']:.3f} .. {m['tie_hi']:.3f} V: the VCO misses the "
                                   "range here")
                found.append((band, vint, ref_code))
            chosen[ft] = found[0]
            tied[ft] = found[1:]
            log(f"  {ft / 1e9:.2f} GHz: band {near} nearer at vmid ({(fmid[near] - ft) / 1e6:+.2f} MHz)" +
                "".join(f", band {b} tied ({(fmid[b] - ft) / 1e6:+.2f} MHz)" for b, _, _ in found[1:]) +
                f"; one count {lf.count_hz(ft / N) / 1e6:.3f} MHz")
        m["chosen"], m["tied"] = chosen, tied

    def bands_judged(self):
        """Every (target, band, vint, ref_code, nearer) whose loop is judged: the nearer band and its tied ones."""
        m = self.m
        out = []
        for ft in sorted(m["chosen"]):
            band, vint, ref_code = m["chosen"][ft]
            out.append((ft, band, vint, ref_code, True))
            out += [(ft, b, x, r, False) for b, x, r in m.get("tied", {}).get(ft, [])]
        return out

    def refine_bands(self):
        """The judged bands' lock vint (bands_judged: the nearer and the tied) refined by two settled points each
        (design review R31). The band's curve is a
        quadratic through three points (vint 0.3 V, vdd/2, vdd - 0.3 V); per chosen band one run at the vint that
        the curve gives for the target and one a secant step towards the target from it (30 to 150 mV), both points
        of RF_STOP from the settled start read from RF_FROM, as measure_vco's. The band's three points then move by
        the straight line through both differences (the curve's error between its points), and vint is solved
        again. Until the settled start these were two runs of 41 ns from the operating point, read over their last
        5.5 ns, which moved the curve by about 20 MHz (the short runs read high while the varactors' bias ladder
        recovered); from the settled start a 41 ns run reads within 0.8 MHz of the 6 ns point at the same vint
        (development runs at the three corners, the docstring of the module), so the points are short. They still
        move the curve: in the model runs of the module's docstring the quadratic was off by -6.5 to +5.2 MHz at the
        refining points (band 4 at tt, band 8 at ff_cold; 1.1 to 1.4 MHz at ss_hot)."""
        m, v = self.m, self.vdd
        vcm = m["vcm"]
        m["refine"] = {}
        for ft, band, vint, ref_code, nearer in self.bands_judged():
            row = self.rows[band]
            c, ic = row["vco_code"], row["ilfd_code"]
            pts = m["vco_points"][c]
            if band in m["refine"]:
                raise FitError(f"band {band} is judged for two targets; its curve is refined about one lock vint only")

            def point(x, tag):
                name = f"refine_b{band}_{tag}"
                self.run_rf(f"fit refine: band {band} at vint {x:.4f} V (corner {self.corner})",
                            [(name, self.code_values(c, ic, x, vcm))])
                return self.analyse_rf(name)["fv"]

            f1 = point(vint, "a")
            step = (ft - f1) / lf.lagrange_slope(pts, vint)
            step = math.copysign(min(max(abs(step), 0.03), 0.15), step)
            v2 = min(max(vint + step, 0.15), v - 0.15)
            f2 = point(v2, "b")
            a = f1 - self.curve(c, vint)
            b = ((f2 - self.curve(c, v2)) - a) / (v2 - vint)
            m["vco_points"][c] = tuple((x, fx + a + b * (x - vint)) for x, fx in pts)
            new = lf.solve_vint(m["vco_points"][c], m["kout_lo"], m["kout_hi"], ft, min(m["tie_lo"], 0.3),
                                max(m["tie_hi"], v - 0.3))
            if new is None:
                raise FitError(f"target {ft / 1e9:.2f} GHz: band {band}'s refined curve cannot reach it within its "
                               "ties")
            m["refine"][band] = dict(v1=vint, f1=f1, v2=v2, f2=f2, shift=a, shift2=a + b * (v2 - vint), tilt=b,
                                     vint=new)
            log(f"  band {band}: {f1 / 1e9:.5f} GHz at {vint:.4f} V, {f2 / 1e9:.5f} GHz at {v2:.4f} V (the curve "
                f"{a / 1e6:+.2f} and {(a + b * (v2 - vint)) / 1e6:+.2f} MHz off there); vint {vint:.4f} -> {new:.4f} V")
            if nearer:
                m["chosen"][ft] = (band, new, ref_code)
            else:
                m["tied"][ft] = [(b, new if b == band else x, r) for b, x, r in m["tied"][ft]]

    def measure_ilfd(self):
        """On each chosen band at its lock vint: Kvp (vprop = vcm +- 0.1 V) and the ILFD locked at its code
        and code +- 2 (vprop = vcm), and free-running (VCO off) at those codes: Adler's w_L and psi0. On each tied
        band (choose_bands) at its own lock vint: Kvp alone."""
        m, v = self.m, self.vdd
        vcm = m["vcm"]
        runs, plan = [], []
        for ft, (band, vint, _) in m["chosen"].items():
            row = self.rows[band]
            c, ic = row["vco_code"], row["ilfd_code"]
            icodes = sorted({min(15, max(0, ic + dk)) for dk in (-2, 0, 2)})
            if len(icodes) < 3:
                icodes = sorted({ic, min(15, ic + 2), min(15, ic + 4)} if ic < 2 else
                                {ic, max(0, ic - 2), max(0, ic - 4)})
            tag = f"b{band}"
            runs.append((f"kvp_{tag}_m", self.code_values(c, ic, vint, vcm - 0.1)))
            runs.append((f"kvp_{tag}_p", self.code_values(c, ic, vint, vcm + 0.1)))
            for k in icodes:
                if k != ic:
                    runs.append((f"lk_{tag}_i{k}", self.code_values(c, k, vint, vcm, _tstop=LOCK_STOP)))
                runs.append((f"free_{tag}_i{k}", self.code_values(c, k, vint, vcm, vco_on=False)))
            plan.append((ft, band, vint, c, ic, icodes))
        ties = [(band, vint) for ft, band, vint, _, nearer in self.bands_judged() if not nearer]
        for band, vint in ties:
            row = self.rows[band]
            runs.append((f"kvp_b{band}_m", self.code_values(row["vco_code"], row["ilfd_code"], vint, vcm - 0.1)))
            runs.append((f"kvp_b{band}_p", self.code_values(row["vco_code"], row["ilfd_code"], vint, vcm + 0.1)))
        # the ILFD's free-running slope on vint, at the middle band's code
        _, band_m, vint_m, c_m, ic_m, _ = plan[1]
        for tag, x in (("lo", 0.3), ("hi", v - 0.3)):
            runs.append((f"free_slope_{tag}", self.code_values(c_m, ic_m, x, vcm, vco_on=False)))
        self.run_rf(f"fit ilfd: Kvp and Adler's law on the chosen bands (corner {self.corner})", runs)
        got = {name: self.analyse_rf(name, locked=not name.startswith("free_"),
                                     t_from=LOCK_FROM if name.startswith("lk_") else RF_FROM) for name, _ in runs}
        # a band whose ILFD pulls in too slowly for these runs (fewer than two of its locked runs divide) runs those
        # that did not divide again, PULL_STOP long and read from PULL_FROM, and takes their figures instead
        values = dict(runs)
        again = []
        for ft, band, vint, c, ic, icodes in plan:
            tag = f"b{band}"
            names = [f"kvp_{tag}_m", f"kvp_{tag}_p"] + [f"lk_{tag}_i{k}" for k in icodes if k != ic]
            if sum(got[n]["divides"] for n in names) < 2:
                again += [(n, n + "_long") for n in names if not got[n]["divides"]]
        if again:
            log(f"  the ILFD did not divide in {len(again)} runs of bands that need it: run again "
                f"{PULL_STOP * 1e9:.0f} ns long, read from {PULL_FROM * 1e9:.0f} ns")
            self.run_rf(f"fit ilfd: slow pull-in, the runs again {PULL_STOP * 1e9:.0f} ns long (corner {self.corner})",
                        [(long, {**values[n], "_tstop": PULL_STOP}) for n, long in again])
            for n, long in again:
                got[n] = self.analyse_rf(long, t_from=PULL_FROM)
        free_at = {}
        per_band = {}
        kvp = {}
        swings = []
        for ft, band, vint, c, ic, icodes in plan:
            tag = f"b{band}"
            rm, rp_ = got[f"kvp_{tag}_m"], got[f"kvp_{tag}_p"]
            kvp[c] = (rp_["fv"] - rm["fv"]) / 0.2
            points = []
            for k in icodes:
                fr = got[f"free_{tag}_i{k}"]["fi"]
                free_at[(k, round(vint, 4))] = fr
                locked = [rm, rp_] if k == ic else [got[f"lk_{tag}_i{k}"]]
                for r in locked:
                    swings.append((r["swing"], r["cm"]))
                    if r["divides"]:
                        points.append((r["fv"] / 2 - fr, r["psi"]))
                    else:
                        log(f"  ILFD code {k} on band {band} does not divide at vint {vint:.3f} V "
                            f"(VCO {r['fv'] / 1e9:.4f} GHz, ILFD {r['fi'] / 1e9:.4f} GHz): left out of the fit")
            if len(points) < 2:
                raise FitError(f"band {band}: fewer than two locked ILFD runs; Adler's law cannot be fitted")
            wl, psi0, res = lf.adler_fit(points)
            per_band[band] = dict(ft=ft, vint=vint, vco_code=c, ilfd_code=ic, wl=wl, psi0=psi0, res=res,
                                  points=points, free=free_at[(ic, round(vint, 4))])
        for band, vint in ties:
            rm, rp_ = self.analyse_rf(f"kvp_b{band}_m"), self.analyse_rf(f"kvp_b{band}_p")
            kvp[self.rows[band]["vco_code"]] = (rp_["fv"] - rm["fv"]) / 0.2
        flo = self.analyse_rf("free_slope_lo", locked=False)["fi"]
        fhi = self.analyse_rf("free_slope_hi", locked=False)["fi"]
        m["kwf"] = (fhi - flo) / (v - 0.6)
        m["kvp"] = kvp
        m["adler"] = per_band
        m["ilfd_free_at"] = free_at
        m["ilfd_swing"] = float(np.mean([s for s, _ in swings]))
        m["ilfd_cm"] = float(np.mean([cm for _, cm in swings]))

    # --- divider: converter and ring delays ---------------------------------------------------------------
    def measure_div(self):
        v = self.vdd
        d = self.dir
        amp, cm = self.m["ilfd_swing"], self.m["ilfd_cm"]
        f = 3.2e9
        c2cd = self.inst("xc2cd", "c2c", dict(inp="op", inn="on", outp="ck", outn="ckb", en="en"))
        div = self.inst("xdiv", "tspc_div16", dict(clk="ck", clkb="ckb", rstb="rstb", j0="j0", j1="j1", j2="j2",
                                                   j3="j3", j4="j4", j5="j5", j6="j6", j7="j7", fb="fb"))
        t_rel = 2e-9 + 0.3 / f
        deck = self.head(f"fit div: converter and ring delays (corner {self.corner})") + f"""
Vdd vdd 0 {v}
Ven en 0 {v}
Vop op 0 SIN({cm:.4f} {amp:.4f} {f:.6e} 0 0 0)
Von on 0 SIN({cm:.4f} {amp:.4f} {f:.6e} 0 0 180)
Vrstb rstb 0 PWL(0 0 {t_rel:.6e} 0 {t_rel + 20e-12:.6e} {v})
{c2cd}
{div}
Cfb fb 0 10f
.options method=trap
.control
tran {ILFD_STEP:.4e} 27n 0 {ILFD_STEP:.4e}
wrdata {d}/div.dat v(op)-v(on) v(ck)-v(ckb) v(fb) v(j0)
.endc
.end
"""
        self.sim(deck, "fit_div")
        t, (vi, vc, fb, j0) = read_columns(d / "div.dat", 4)
        ti = rising(t, vi)
        tc = rising(t, vc)
        tf = rising(t, fb, v / 2)
        tc_after = tc[tc > t_rel + 10e-12]
        tf = tf[tf > t_rel]
        if len(tc_after) < 20 or len(tf) < 4:
            raise SimFailed("div: the divider gave no fb edge after its release (does the converter switch?)")
        # converter delay: from each ILFD rising crossing to the next clock rising crossing
        dck = []
        for x in tc[(tc > 1e-9)]:
            k = np.searchsorted(ti, x) - 1
            if k >= 0:
                dck.append((x - ti[k]) * f)
        dck = float(np.median(dck))
        # ring: the first fb rise after release follows the k-th clock edge after release; the divider's
        # preset and fb's retiming make that the (16 - DIV_PRESET + DIV_FB_LAG)-th when no edge is lost to the
        # release synchroniser's aperture, and dff (the model's delay from that edge to fb, in ILFD cycles)
        # carries the rest: the latency that the model's 8 closing phases carry
        k = int(np.searchsorted(tc_after, tf[0]))
        last_ck = tc_after[k - 1]
        dff = (k - (16 - DIV_PRESET + DIV_FB_LAG)) + (tf[0] - last_ck) * f - RC_FB * f
        # the pins' delay dj: j0 (a shadow pin, the later kind) first falls at state 9, which the preset makes
        # the (9 - DIV_PRESET)-th clock edge after release; at lock the logic samples the pins at fb's rise
        j0f = rising(t, -j0, -v / 2)
        j0f = j0f[j0f > t_rel]
        if len(j0f) < 1:
            raise SimFailed("div: j0 never fell after the divider's release")
        dj = (j0f[0] - tc_after[9 - DIV_PRESET - 1]) * f
        # the ring's division: clock edges between its last two fb rises (16 when it divides as designed)
        ratio = int(np.sum((tc_after > tf[-2]) & (tc_after <= tf[-1])))
        self.m.update(dck=dck, dff=float(dff), dj=float(dj), div_k=k, div_period=tf[-1] - tf[-2], div_ratio=ratio,
                      div_first_period=tf[1] - tf[0], div_delay_ps=(tf[0] - last_ck) * 1e12)

    # --- fit and write the model --------------------------------------------------------------------------
    def write_params(self):
        m, v = self.m, self.vdd
        vco = dict(vlo_fit=0.3, vmid_fit=v / 2, vhi_fit=v - 0.3, vcm=m["vcm"], kout_lo=m["kout_lo"],
                   kout_hi=m["kout_hi"])
        # Kvp on the bands not measured: from the nearest measured band, scaled as f^3 (architecture 3)
        measured = m["kvp"]
        for c in range(16):
            if c in m["vco_points"]:
                pts = m["vco_points"][c]
            else:
                near = min(m["vco_points"], key=lambda k: abs(k - c))
                pts = m["vco_points"][near]
            vco[f"fl_{c}"], vco[f"fm_{c}"], vco[f"fh_{c}"] = pts[0][1], pts[1][1], pts[2][1]
            ref = min(measured, key=lambda k: abs(k - c))
            vco[f"kvp_{c}"] = measured[ref] * (pts[1][1] / m["vco_points"][ref][1][1]) ** 3
        # ILFD: w_free per code at vmid (free runs at the lock vints, taken to vmid by the measured slope; a
        # straight line in code through them for the codes not run), w_L per code (straight between the three
        # measured codes, held beyond them), psi0 the circular mean of the three bands'
        kwf = m["kwf"]
        xs, ys = [], []
        for (k, vint), fr in m["ilfd_free_at"].items():
            xs.append(k)
            ys.append(fr - kwf * (vint - v / 2))
        line = np.polyfit(xs, ys, 1 if len(set(xs)) < 4 else 2)
        wfree = {k: float(np.polyval(line, k)) for k in range(16)}
        for k in set(xs):
            wfree[k] = float(np.mean([y for x, y in zip(xs, ys) if x == k]))
        ad = sorted(m["adler"].values(), key=lambda r: r["ilfd_code"])
        wl_codes = [r["ilfd_code"] for r in ad]
        wl_vals = [r["wl"] for r in ad]
        for k in range(16):
            vco[f"wf_{k}"] = wfree[k]
            vco[f"kwf_{k}"] = kwf
            vco[f"wl_{k}"] = float(np.interp(k, wl_codes, wl_vals))
        ang = np.angle(np.mean([np.exp(2j * np.pi * r["psi0"]) for r in ad]))
        vco["psi0"] = float((ang / (2 * np.pi)) % 1.0)
        vco["dck"], vco["dff"], vco["dj"], vco["npre"], vco["nfb"] = m["dck"], m["dff"], m["dj"], DIV_PRESET, DIV_FB_LAG
        m["wfree"] = wfree
        iu, idn = m["ii_fit"]["up"], m["ii_fit"]["dn"]
        # the proportional path as the kick measured it (measure_kick): the charge it moves, Kvp Ip Rp/f times eta,
        # onto vprop's whole node (Cp, the varactor and the wiring)
        flt = dict(ii_up=iu[0], ii_sup=iu[1], vk_up=iu[2], ii_dn=idn[0], ii_sdn=idn[1], vk_dn=idn[2],
                   ip_scale=m["ip_scale"] * m["kick"]["eta"], ip_mm=m["ip_mm"], vkp_up=m["ip_vk"]["up"],
                   vkp_dn=m["ip_vk"]["dn"], ci=m["ci"], rp=m["rp"], cp=m["kick"]["c_node"], vmid=m["tie_mid"], vlo=m["tie_lo"], vhi=m["tie_hi"],
                   vcm=m["vcm"], rtie=float(np.mean([m["rtie_mid"], m["rtie_lo"], m["rtie_hi"]])),
                   xi=m["pfd_gain"]["xi"], xp=m["pfd_gain"]["xp"], x0=m["pfd_gain"]["x0"])
        # PFD: the AND gate's delay makes the reset pulse (10 ps in the flops' reset, 1 ps in the OR and 1 ps in
        # the flops' output: XSPICE's least delay)
        trst = 10e-12
        tand = m["pfd_reset"] - trst - 2e-12
        # clock to up: the measured delay less the adc_bridge's 1 ps, the flop's 1 ps output delay and half the
        # dac_bridge's 20 ps edge
        tck = m["pfd_tck"] - 12e-12
        if tand <= 1e-12 or tck <= 1e-12:
            raise FitError(f"pfd reset pulse {m['pfd_reset'] * 1e12:.1f} ps is too short for the model's flops")

        def card(pairs):
            return "\n".join(f"+ {k}={val:.9g}" for k, val in pairs.items())

        path = self.dir / f"model_{self.corner}.inc"
        path.write_text(f"""* mystrobe behavioural model parameters, corner {self.corner}: written by model/fit.py from this run's
* transistor measurements (run folder {self.dir}). Include before model/loop.sp. Not a committed file.
.param mys_vdd={v:.6g} mys_tedge=20e-12 mys_tck={tck:.6g} mys_trst={trst:.6g} mys_tand={tand:.6g}
.model mys_vco_m mystrobe_vco
{card(vco)}
.model mys_filter_m mystrobe_filter
{card(flt)}
""")
        self.params = path
        self.vco_params, self.flt_params = vco, flt
        return path

    def save_record(self):
        """fit.json in the run folder: every measured figure of this run (a record for the reader, not read back)."""
        import json

        def plain(x):
            if isinstance(x, dict):
                return {str(k): plain(v) for k, v in x.items()}
            if isinstance(x, (list, tuple)):
                return [plain(v) for v in x]
            if isinstance(x, np.ndarray):
                return x.tolist()
            if isinstance(x, (np.floating, np.integer, np.bool_)):
                return x.item()
            return x

        (self.dir / "fit.json").write_text(json.dumps(plain(dict(measured=self.m, vco=self.vco_params,
                                                                   filter=self.flt_params)), indent=1))

    def compile_va(self):
        out = []
        for name in ("vco", "filter"):
            target = self.dir / f"{name}.osdi"
            done = subprocess.run(["openvaf", str(ROOT / "model" / f"{name}.va"), "-o", str(target)],
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
            if done.returncode != 0 or not target.exists():
                raise SimFailed(f"openvaf failed on model/{name}.va: {done.stdout[-400:]}")
            out.append(target)
        self.osdi = out

    # --- loop figures ---------------------------------------------------------------------------------
    def loop_figures(self):
        """Bandwidth and peaking of each judged band (bands_judged: the nearer band of each target and its tied ones),
        each at its own lock vint, Kvi, Kvp and proportional code, from the sampled loop (loopfit.SampledLoop: one
        charge a reference cycle): the proportional path the kick measured on the transistors (measure_kick) on the
        6.40 GHz band, taken to each band in proportion to Kvp Ip/f; the integral path Kvi Ii/(Ci f) of the measured
        blocks; t_d the divider's delay (loop_delay). Rows in m["loop"], `near` true for the nearer band; kp and ki
        are the continuous loop's gains of the same paths (k_prop/T, k_int/T)."""
        m = self.m
        kick = m["kick"]
        rows = []
        t_d = self.loop_delay()
        for ft, band, vint, ref_code, nearer in self.bands_judged():
            row = self.rows[band]
            c = row["vco_code"]
            code = lf.ip_code(self.trim, ref_code, row["ip_adj"])
            ip = (m["ip_up"][code] + m["ip_dn"][code]) / 2
            kvi = lf.lagrange_slope(m["vco_points"][c], vint)
            kvp = m["kvp"][c]
            ii = self.ii_at(vint)
            k_prop = kick["k_prop"] * (kvp * ip / ft) / (kick["kvp"] * kick["ip"] / kick["f"])
            k_int = kvi * ii / (m["ci"] * ft)
            t_ref = N / ft
            loop = lf.SampledLoop(k_int, k_prop, kick["parts"], t_ref, t_d)
            bw, pk = loop.bandwidth_peaking()
            rows.append(dict(ft=ft, band=band, vint=vint, code=code, ip=ip, kvi=kvi, kvp=kvp, ii=ii,
                             kp=k_prop / t_ref, ki=k_int / t_ref, bw=bw, pk=pk, near=nearer, sampled=loop))
        m["loop"] = rows
        return rows

    def step_decks(self, band, vint, code, t_rel, t_step, t_end, step_ps=STEP_PS, tag="step", tref=5e-9):
        """The behavioural loop closed on `band` (the table's ILFD code, proportional code `code`), fixed levels
        for the logic's outputs, vint preset: two decks that are the same to the letter but for the reference's
        selector, TAG_off and TAG_on, the second with every reference edge from t_step on `step_ps` later. The
        reference's 50 % crossings lie at k tref (5 ns, 200 MHz, unless given); the divider and the PFD are released
        at t_rel. Returns {name: deck text}; each deck writes NAME.dat (fb, vint, vprop) into the run folder."""
        m, v = self.m, self.vdd
        row = self.rows[band]
        lvl = lambda x: "hi" if x else "lo"
        b = [(row["vco_code"] >> k) & 1 for k in range(4)]
        c = [(row["ilfd_code"] >> k) & 1 for k in range(4)]
        kk = [(row["inj_bias"] >> k) & 1 for k in range(2)]
        t = [(code >> k) & 1 for k in range(4)]
        delay = tref - 10e-12
        decks = {}
        for name, switch in ((f"{tag}_off", 0), (f"{tag}_on", 1)):
            # both decks carry both reference trains and the same selector breakpoints: only the level differs
            src = (f"Vref0 r0 0 PULSE(0 {v} {delay:.6e} 20p 20p {tref / 2 - 20e-12:.6e} {tref:.6e})\n"
                   f"Vref1 r1 0 PULSE(0 {v} {delay + step_ps * 1e-12:.6e} 20p 20p {tref / 2 - 20e-12:.6e} "
                   f"{tref:.6e})\n"
                   f"Vsel sel 0 PWL(0 0 {t_step - tref / 4:.6e} 0 {t_step - tref / 4 + 1e-12:.6e} {switch})\n"
                   f"Bref ref 0 V = v(sel) > 0.5 ? v(r1) : v(r0)\n")
            decks[name] = f"""* the behavioural loop closed near lock, band {band}, {'with' if switch else 'without'} a {step_ps:.0f} ps reference step
.include "{self.params}"
.include "{ROOT / 'model' / 'loop.sp'}"
Vdd vdd 0 {v}
{src}Vrst pfd_rst 0 PWL(0 {v} {t_rel:.6e} {v} {t_rel + 20e-12:.6e} 0)
Vrstb div_rstb 0 PWL(0 0 {t_rel:.6e} 0 {t_rel + 20e-12:.6e} {v})
Vlo lo 0 0
Vhi hi 0 {v}
X1 ref pfd_rst div_rstb lo lo lo {' '.join(lvl(x) for x in b)} {' '.join(lvl(x) for x in c)}
+ {' '.join(lvl(x) for x in kk)} {' '.join(lvl(x) for x in t)} hi hi hi hi
+ fb j0 j1 j2 j3 j4 j5 j6 j7 theta thetai vint vprop vdd 0 mystrobe_model
.ic v(vint)={vint:.6f} v(vprop)={m['vcm']:.6f}
.options method=trap
.control
{''.join(f"pre_osdi {p}" + chr(10) for p in self.osdi)}tran 5p {t_end:.6e} 0 10p
wrdata {self.dir}/{name}.dat v(fb) v(vint) v(vprop)
.endc
.end
"""
        return decks

    def step_run(self):
        """The behavioural loop closed near lock on the 6.40 GHz band, run from identical states with and without
        a reference step of STEP_PS, against the sampled loop of its band (loop_figures)."""
        m, v = self.m, self.vdd
        band, vint, ref_code = m["chosen"][6.40e9]
        code = lf.ip_code(self.trim, ref_code, self.rows[band]["ip_adj"])
        tref = 5e-9
        t_step = 1.5e-6
        t_end = 3.0e-6
        fbs = {}
        for name, text in self.step_decks(band, vint, code, 20e-9, t_step, t_end).items():
            self.sim(text, name)
            tt, (fb, vi, vp) = read_columns(self.dir / f"{name}.dat", 3)
            fbs[name] = rising(tt, fb, v / 2)
            if name == "step_off":
                before = (tt > t_step - 200e-9) & (tt < t_step)
                m["vprop_settled"] = float(np.mean(vp[before]))
                m["vint_settled"] = float(np.mean(vi[before]))
        a, diff = paired_shift(fbs["step_off"], fbs["step_on"], t_step - 200e-9, t_end - 2 * tref)
        if len(a) < 100:
            raise SimFailed(f"step runs: only {len(a)} fb edges about the step")
        # settledness before the step: fb against the reference grid over the last 40 cycles before it
        pre = a[(a > t_step - 200e-9) & (a < t_step - 5e-9)]
        err_pre = (pre - np.round(pre / tref) * tref) * 1e12
        diff = diff * 1e12                          # ps: the fb edges' move caused by the step
        times = a - t_step
        # the fb edge that answers the first stepped reference edge is edge 0 of the response (its own offset from
        # the reference may put it a little before t_step)
        after = times > -tref / 4
        m_loop = [r for r in m["loop"] if r["ft"] == 6.40e9 and r["near"]][0]
        # the sampled loop's fb edges: the n-th after the step moves by step x its unit step response at edge n
        form = STEP_PS * np.array(m_loop["sampled"].step(int(after.sum())))
        mism = np.abs(diff[after] - form)
        m["step"] = dict(agree_pct=float(mism.max() / STEP_PS * 100), rms_pct=float(np.sqrt(np.mean(mism ** 2))
                                                                                    / STEP_PS * 100),
                         peak_model=float(diff[after].max()), peak_formula=float(form.max()),
                         pre_drift_ps=float(err_pre.max() - err_pre.min()), pre_mean_ps=float(err_pre.mean()),
                         before_ps=float(np.abs(diff[~after]).max()) if (~after).any() else 0.0)
        np.savetxt(self.dir / "step.csv", np.column_stack([times[after] * 1e9, diff[after], form]),
                   delimiter=",", header="t_ns,model_ps,formula_ps", comments="")


def paired_shift(a, b, t_from, t_to):
    """The same fb edges of two runs that differ by a reference step: every rising edge of run a between t_from and
    t_to, and how much later its partner in run b (the nearest edge) comes (s). Raises SimFailed where an edge has no
    partner within 1 ns (the runs did not run alike)."""
    a = np.asarray(a)
    b = np.asarray(b)
    a = a[(a > t_from) & (a < t_to)]
    if len(a) == 0 or len(b) < 2:
        raise SimFailed(f"no fb edges between {t_from * 1e9:.1f} and {t_to * 1e9:.1f} ns to pair")
    k = np.clip(np.searchsorted(b, a), 1, len(b) - 1)
    near = np.where(np.abs(b[k] - a) < np.abs(b[k - 1] - a), b[k], b[k - 1])
    if np.abs(near - a).max() > 1e-9:
        raise SimFailed(f"of {len(a)} fb edges from {t_from * 1e9:.1f} ns, not all have a partner within 1 ns in the "
                        f"other run (the two runs did not run alike)")
    return a, near - a


def signoff_parser(doc):
    """The command line of a bench that fits the model: signoff's $SIGNOFF_* or their options."""
    parser = argparse.ArgumentParser(description=doc.split("\n")[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    return parser


def signoff_args(parser, bench):
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir and args.corner) or math.isnan(args.vdd):
        sys.exit(f"{bench}: needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD "
                 "(or --header, --netlist, --dir, --corner, --vdd)")
    return args


def fit_corner(bench):
    """Measure every block at the corner and fit the model: the model bench's steps 1 and 2 and its loop figures
    (step 3). Returns the loop figures' rows."""
    bench.measure_dc()
    bench.fit_pumps()
    bench.measure_pfd()
    bench.settle_start()
    bench.measure_vco()
    bench.choose_bands()
    bench.refine_bands()
    bench.measure_pfd_gain()
    bench.measure_ilfd()
    bench.measure_div()
    bench.measure_kick()
    bench.write_params()
    bench.save_record()
    bench.compile_va()
    return bench.loop_figures()
