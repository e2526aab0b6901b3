"""The co-simulation harness of mystrobe's behavioural loop (architecture sections 3 and 4; design review
R6, R8, R9, R10).

The loop is model/loop.sp (the fitted VCO, ILFD, ring, PFD and pumps), the logic is rtl/ through d_cosim and
Verilator (model/cosim/mystrobe_cosim.sv), and the register bus is driven by the C bring-up, fw/mystrobe.c,
compiled with gcc into the same d_cosim library (model/lib/cosimbuild.py) and run as a coroutine by
model/cosim/bus_master.c. One ngspice run a case, CASE_WORKERS of them side by side, all in the caller's run folder:

  lock      rst_n rises at T_RST; the bring-up is told the true reference; 195, 200, 205 MHz, each from 8
            closing phases k = 0..7: the VCO and the ILFD start k/4 and k/8 of a cycle on (the model's th0,
            thi0). The logic is clocked by ref, so only this moves the ILFD's phase at the loop-close edge;
            the phase measured there is printed, and a second case not about 1/8 cycle from the first stops
            the run. lock time = the lock pin's last rise - T_RST, band search included; the loop must be
            phase-locked from then to the end of the run.
  forced    (design review R41) for each reference whose target has a tie (`ties`: the bands within one count of
            the search of the nearer band at vdd/2, the nearer included, from model/fit.py), each band of the tie
            through the same 8 closing phases with the band forced: the cosim wrapper (model/cosim/mystrobe_cosim.sv)
            hands the model that band's row of the logic's own table and trim from the search's decision on, so
            the search runs unchanged (as in the unforced case of the same start phase, whose band must lie in the
            tie) and only the band it ends on is set. lock time counts every forced case too.
  oob       the model's reference is 100, 160, 250 MHz, and 1.5 % beyond the corner's fitted reach at each end;
            the bring-up is told 200 MHz. A false lock: the lock pin high at a reference edge where |phase
            error| > 100 ps. A missed flag: the bring-up returned OK or no error code, or never returned, or
            the err pin never rose.
  reflost   200 MHz, phase 0, the bring-up in monitor mode: the reference stops (low) REFLOST_AFTER after
            lock for REFLOST_FOR, then runs again; the run ends REFLOST_POST after the lock pin rises again.

Phase error (seconds, + = VCO late) at a reference edge t_k while the lock pin is high:
  e(t_k) = e_pfd(t_a) + [32 fref (t_k - t_a) - (theta(t_k) - theta(t_a))] / (32 fref),
where t_a is the first reference edge of that lock-high interval and e_pfd(t_a) is the fb edge's time minus
that reference edge's (what the PFD sees there). So the anchor is the loop's real phase at the PFD and the
rest is the VCO's own phase (theta, 1 V a cycle) against 32 fref: an ILFD that slips or a VCO at another
ratio shows as a growing e even when fb looks aligned.

run_corner() is what model/fit.py calls; model/harness.py runs it from the command line for one corner:
    python3 model/harness.py --params P.inc --corner tt --vdd 1.2 --reach FLO FHI --osdi a.osdi b.osdi --workdir D
Any build or simulation failure raises HarnessError (non-zero exit).
"""

import argparse
import array
import bisect
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model" / "lib"))
import cosimbuild as cosim_build  # noqa: E402

# ---- bench constants (times in s, frequencies in Hz)
T_RST = 20e-9              # rst_n rises here (the logic and the bring-up start from reset)
TMAX = 100e-12            # maximum time step (fit helper: enough; j edges then move by at most a step)
TSTEP = 10e-12             # print step given to tran (no effect on the solution: points are the solver's)
T_DIG = 100e-12            # the logic's output delay (d_cosim delay: clock to output of its flops)
T_EDGE = 20e-12            # reference and dac_bridge edges
POST = 0.4e-6              # run on after the bring-up returns (phase lock checked over it)
CAP_CYCLES = 4000          # give up on a case after this many cycles of its own reference
PHASE_TOL = 100e-12        # |phase error| above this while lock is high: a false lock (specification)
REFLOST_AFTER = 0.5e-6     # the reference stops this long after lock ...
REFLOST_FOR = 2e-6         # ... for this long (architecture section 4, R9)
REFLOST_POST = 0.4e-6      # run on after the re-lock
LOCK_REFS = (195e6, 200e6, 205e6)
N_PHASES = 8
CASE_WORKERS = 3           # cases run side by side (run_corner)
OOB_FIXED = (100e6, 160e6, 250e6)
OOB_MARGIN = 0.015
TOLD_KHZ = 200000          # what the bring-up is told in the out-of-band cases

# return codes of mystrobe_bringup() / mystrobe_status() (fw/mystrobe.h)
RC = {0: "OK", 1: "BAND_ERR", 2: "LOCK_ERR", 3: "NOFB_ERR", 4: "REF_LOST", 5: "TIMEOUT", 6: "BAD_REF",
      7: "BUSY"}
ERROR_FLAG_RCS = {1, 2, 3, 4}

# the model's subcircuit ports (model/loop.sp) and the d_cosim wrapper's vectors (MSB first)
MODEL_PORTS = ("ref pfd_rst div_rstb hold tsel1 tsel0 b0 b1 b2 b3 c0 c1 c2 c3 k0 k1 t0 t1 t2 t3 en_bias en_rf "
               "en_div en_cp fb j0 j1 j2 j3 j4 j5 j6 j7 theta thetai vint vprop vdd vss").split()
VIN = "frc_en frc_b3 frc_b2 frc_b1 frc_b0 frc_a3 frc_a2 frc_a1 frc_a0 ref fb rstn j7 j6 j5 j4 j3 j2 j1 j0".split()
VOUT = ("frc_on fw_done fw_rc2 fw_rc1 fw_rc0 err lock en_cp en_div en_rf en_bias t3 t2 t1 t0 k1 k0 c3 c2 c1 c0 "
        "b3 b2 b1 b0 tsel1 tsel0 hold div_rstb pfd_rst").split()
SAVED = ("theta thetai fb ref lock err fw_done fw_rc2 fw_rc1 fw_rc0 div_rstb hold pfd_rst vint vprop "
         "b3 b2 b1 b0 frc_on").split()


class HarnessError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------ cases
def lock_case(fref, k, force=None, tie=None):
    """A lock case at fref from start phase k; `force` a band to force once the search has decided on a band of
    `tie` (the two bands of a tie), or None."""
    band = "" if force is None else f"_b{force}"
    return {"name": f"lock_{fref / 1e6:g}MHz{band}_ph{k}", "kind": "lock", "fref": fref,
            "told_khz": round(fref / 1e3), "phase": k, "mode": "bringup", "force": force,
            "tie": None if tie is None else list(tie)}


def forced_cases(ties):
    """The forced lock cases (design review R41): for each reference of LOCK_REFS whose tie holds two bands, each
    band of the tie through the N_PHASES start phases. ties: {fref (Hz): [bands]}; a reference not given, or with
    one band, has none. A reference that is not one of LOCK_REFS, a band outside 0..15 or a tie of more than two
    bands (the search compares the two bands that bracket the target) is an error."""
    cases = []
    for fref, bands in sorted((ties or {}).items()):
        if not any(abs(fref - f) < 1.0 for f in LOCK_REFS):
            raise HarnessError(f"a tie at {fref / 1e6:g} MHz, which is not a lock reference {LOCK_REFS}")
        bands = sorted(set(int(b) for b in bands))
        if any(not 0 <= b <= 15 for b in bands):
            raise HarnessError(f"a tie at {fref / 1e6:g} MHz holds a band outside 0..15: {bands}")
        if len(bands) > 2:
            raise HarnessError(f"a tie at {fref / 1e6:g} MHz of more than two bands: {bands}")
        if len(bands) < 2:
            continue
        f = next(f for f in LOCK_REFS if abs(fref - f) < 1.0)
        cases += [lock_case(f, k, force=b, tie=bands) for b in bands for k in range(N_PHASES)]
    return cases


def oob_cases(reach_hz):
    f_lo, f_hi = reach_hz
    refs = [("100MHz", OOB_FIXED[0]), ("160MHz", OOB_FIXED[1]), ("250MHz", OOB_FIXED[2]),
            ("below_reach", f_lo / 32 * (1 - OOB_MARGIN)), ("above_reach", f_hi / 32 * (1 + OOB_MARGIN))]
    return [{"name": f"oob_{n}", "kind": "oob", "fref": f, "told_khz": TOLD_KHZ, "phase": 0, "mode": "bringup"}
            for n, f in refs]


def reflost_case(t_stop):
    return {"name": "reflost_200MHz", "kind": "reflost", "fref": 200e6, "told_khz": 200000, "phase": 0,
            "mode": "monitor", "t_stop": t_stop, "t_back": t_stop + REFLOST_FOR}


def ref_delay(case):
    """Start of the first reference edge."""
    return 1e-9


def model_has_start_phase(loop_sp):
    """Whether .subckt mystrobe_model takes th0 and thi0 (the VCO's and the ILFD's phase at t = 0)."""
    text = re.sub(r"\n\+", " ", Path(loop_sp).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "mystrobe_model":
            keys = {w.split("=")[0].lower() for w in words if "=" in w}
            return {"th0", "thi0"} <= keys
    raise HarnessError(f"{loop_sp} has no .subckt mystrobe_model")


# ------------------------------------------------------------------------------------------ deck
def _num(x):
    return f"{x:.12g}"


def deck(case, params, loop_sp, lib, vdd, raw):
    fref = case["fref"]
    per = 1 / fref
    td = ref_delay(case)
    t_cap = T_RST + CAP_CYCLES * per
    lines = [f"* mystrobe harness case {case['name']} (model/harness.py)",
             f".include {params}", f".include {loop_sp}",
             f"Vdd vdd 0 {_num(vdd)}",
             f"Vrst rstn 0 PWL(0 0 {_num(T_RST)} 0 {_num(T_RST + T_EDGE)} {_num(vdd)})"]
    pulse = f"PULSE(0 {_num(vdd)} {_num(td)} {_num(T_EDGE)} {_num(T_EDGE)} {_num(per / 2 - T_EDGE)} {_num(per)})"
    if case["kind"] == "reflost":
        # the reference gated low from t_stop to t_back; both gate edges fall in the low half of a cycle
        t_off = _low_instant(case["t_stop"], td, per)
        t_on = _low_instant(case["t_back"], td, per)
        case["t_stop"], case["t_back"] = t_off, t_on
        lines += [f"Vrefp refp 0 {pulse}",
                  f"Vgate gate 0 PWL(0 1 {_num(t_off)} 1 {_num(t_off + 1e-12)} 0 {_num(t_on)} 0 "
                  f"{_num(t_on + 1e-12)} 1)",
                  "Bref ref 0 V = V(refp)*V(gate)"]
    else:
        lines.append(f"Vref ref 0 {pulse}")
    # the band force's inputs to the logic's wrapper: levels held for the whole run (0 when not forced)
    force = case.get("force")
    alt = force if force is None else next((b for b in case["tie"] if b != force), force)
    levels = ([force is not None] + [force is not None and (force >> b) & 1 for b in (3, 2, 1, 0)] +
              [alt is not None and (alt >> b) & 1 for b in (3, 2, 1, 0)])
    lines += [f"V{n} {n} 0 {_num(vdd if on else 0)}" for n, on in zip(VIN[:9], levels)]
    ports = ["vdd" if p == "vdd" else "0" if p == "vss" else p for p in MODEL_PORTS]
    # the VCO and the ILFD start k/4 and k/8 of a cycle on (theta = 2 thetai, as Adler's lock keeps it)
    lines.append("Xloop " + " ".join(ports) + " mystrobe_model" +
                 f" th0={_num(case['phase'] / 4)} thi0={_num(case['phase'] / 8)}")
    lines += [
        "Ain [" + " ".join(VIN) + "] [" + " ".join("d_" + n for n in VIN) + "] h_adc",
        "Alogic [" + " ".join("d_" + n for n in VIN) + "] [" + " ".join("d_" + n for n in VOUT) + "] h_logic",
        "Aout [" + " ".join("d_" + n for n in VOUT) + "] [" + " ".join(VOUT) + "] h_dac",
        f".model h_adc adc_bridge(in_low={_num(vdd / 2)} in_high={_num(vdd / 2)} rise_delay=1e-12 fall_delay=1e-12)",
        f".model h_logic d_cosim(simulation=\"{lib}\" delay={_num(T_DIG)})",
        f".model h_dac dac_bridge(out_low=0 out_high={_num(vdd)} out_undef={_num(vdd / 2)} input_load=1e-15 "
        f"t_rise={_num(T_EDGE)} t_fall={_num(T_EDGE)})",
    ]
    # the run in stages: each stage ends on a condition (stop when), then the next is set (ngspice resume)
    half = _num(vdd / 2)
    if case["kind"] == "reflost":
        stages = [f"v(fw_done) > {half}", ("time", case["t_back"]), f"v(lock) > {half}", ("after", REFLOST_POST)]
    else:
        stages = [f"v(fw_done) > {half}", ("after", POST)]
    ctl = [".control", "set num_threads=1", "set filetype=binary",
           "save time " + " ".join(f"v({n})" for n in SAVED)]
    for i, st in enumerate(stages):
        if i > 0:
            ctl.append("delete all")
        if isinstance(st, str):
            ctl.append(f"stop when {st}")
        elif st[0] == "time":
            ctl.append(f"let hstop = {_num(st[1])}")
            ctl.append("stop when time > $&hstop")
        else:
            ctl.append(f"let hstop = time[length(time)-1] + {_num(st[1])}")
            ctl.append("stop when time > $&hstop")
        if i == 0:
            ctl.append(f"tran {_num(TSTEP)} {_num(t_cap)} 0 {_num(TMAX)}")
        else:
            ctl.append("resume")
        ctl.append(f"let hnow = time[length(time)-1]")
        ctl.append(f"echo HARNESS_STAGE {i} $&hnow")
    ctl += [f"write {raw} " + " ".join(f"v({n})" for n in SAVED), "echo HARNESS_END", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", t_cap


def _low_instant(t, td, per):
    """The instant at 3/4 of the reference cycle that holds t (the middle of the low half)."""
    k = math.floor((t - td) / per)
    return td + (k + 0.75) * per


# ------------------------------------------------------------------------------------------ raw file
def read_raw(path):
    """ngspice binary raw file (real): {name: array('d')}."""
    data = Path(path).read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise HarnessError(f"{path}: not a binary raw file")
    head = data[:mark].decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    in_vars = False
    for line in head:
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise HarnessError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if nvar is None or npts is None or len(names) != nvar:
        raise HarnessError(f"{path}: unreadable header")
    vals = array.array("d")
    vals.frombytes(data[mark + 8: mark + 8 + 8 * nvar * npts])
    if sys.byteorder != "little":
        vals.byteswap()
    if len(vals) != nvar * npts:
        raise HarnessError(f"{path}: {len(vals)} values for {nvar} x {npts}")
    out = {}
    for i, n in enumerate(names):
        m = re.fullmatch(r"v\((.*)\)", n)
        out[m.group(1) if m else n] = vals[i::nvar]
    return out


# ------------------------------------------------------------------------------------------ analysis
def crossings(t, v, level):
    """[(time, +1 rise / -1 fall)] of v through level, linearly interpolated."""
    out = []
    above = v[0] > level
    for i in range(1, len(v)):
        a = v[i] > level
        if a != above:
            v0, v1 = v[i - 1], v[i]
            x = t[i - 1] + (t[i] - t[i - 1]) * (level - v0) / (v1 - v0)
            out.append((x, 1 if a else -1))
            above = a
    return out


def interp(t, v, x):
    i = bisect.bisect_left(t, x)
    if i <= 0:
        return v[0]
    if i >= len(t):
        return v[-1]
    t0, t1 = t[i - 1], t[i]
    return v[i - 1] + (v[i] - v[i - 1]) * (x - t0) / (t1 - t0)


def level_at(t, v, x, half):
    return interp(t, v, x) > half


def analyse(case, w, vdd):
    t = w["time"]
    half = vdd / 2
    fref = case["fref"]
    per = 1 / fref
    td = ref_delay(case)
    t_end = t[-1]
    res = {"name": case["name"], "kind": case["kind"], "fref_mhz": fref / 1e6, "told_khz": case["told_khz"],
           "phase": case["phase"], "t_end_us": t_end * 1e6}

    # the reference's rising edges (mid-swing), from the source's definition; cut while the gate is low
    def running(x):
        return case["kind"] != "reflost" or not (case["t_stop"] <= x < case["t_back"])
    edges = []
    k = 0
    while True:
        x = td + T_EDGE / 2 + k * per
        if x > t_end:
            break
        if running(x):
            edges.append(x)
        k += 1

    lock_x = crossings(t, w["lock"], half)
    err_x = crossings(t, w["err"], half)
    done_x = crossings(t, w["fw_done"], half)
    fb_rises = [x for x, s in crossings(t, w["fb"], half) if s > 0]
    close_x = [x for x, s in crossings(t, w["hold"], half) if s < 0]

    # bring-up's return: time and code
    if done_x:
        t_done = done_x[0][0]
        x = t_done + 2 * T_EDGE
        rc = sum((1 << b) for b in range(3) if level_at(t, w[f"fw_rc{b}"], x, half))
        res["fw_return_us"] = (t_done - T_RST) * 1e6
        res["fw_rc"] = RC[rc]
    else:
        res["fw_return_us"] = None
        res["fw_rc"] = None
    # what the bring-up showed on fw_rc from its return on (the monitor's codes, in the reflost case)
    res["fw_codes"] = []
    if done_x:
        marks = sorted({x for b in range(3) for x, _ in crossings(t, w[f"fw_rc{b}"], half) if x > t_done})
        last = res["fw_rc"]
        for x in marks:
            y = x + 2 * T_EDGE
            c = RC[sum((1 << b) for b in range(3) if level_at(t, w[f"fw_rc{b}"], y, half))]
            if c != last:
                res["fw_codes"].append(((x - T_RST) * 1e6, c))
                last = c

    # lock-high intervals
    intervals = []
    start = None
    if w["lock"][0] > half:
        start = t[0]
    for x, s in lock_x:
        if s > 0:
            start = x
        elif start is not None:
            intervals.append((start, x))
            start = None
    if start is not None:
        intervals.append((start, t_end))
    res["lock_rises_us"] = [(a - T_RST) * 1e6 for a, _ in intervals]
    res["lock_falls_us"] = [(b - T_RST) * 1e6 for _, b in intervals if b < t_end]
    res["err_rises_us"] = [(x - T_RST) * 1e6 for x, s in err_x if s > 0]

    # phase error at every running reference edge while lock is high
    worst = 0.0
    false_edges = 0
    theta, tht = w["theta"], t
    per_interval = []
    for a, b in intervals:
        ks = [x for x in edges if a <= x <= b]
        if not ks:
            continue
        ta = ks[0]
        e_pfd = _pfd_error(fb_rises, ta, per)
        th_a = interp(tht, theta, ta)
        iw = 0.0
        for x in ks:
            if e_pfd is None:
                e = float("inf")
            else:
                e = e_pfd + (32 * fref * (x - ta) - (interp(tht, theta, x) - th_a)) / (32 * fref)
            if abs(e) > PHASE_TOL:
                false_edges += 1
            iw = max(iw, abs(e))
        per_interval.append({"from_us": (a - T_RST) * 1e6, "to_us": (b - T_RST) * 1e6,
                             "e_pfd_ps": None if e_pfd is None else e_pfd * 1e12, "max_abs_ps": iw * 1e12})
        worst = max(worst, iw)
    res["lock_intervals"] = per_interval
    res["lock_max_phase_err_ps"] = worst * 1e12
    res["false_lock_edges"] = false_edges

    # the loop-close edge (hold falls, with the divider's release and the PFD's): the last before the
    # first lock (or the end); the ILFD's phase there is the closing phase
    first_lock = intervals[0][0] if intervals else t_end
    rel_before = [x for x in close_x if x < first_lock]
    if rel_before:
        tr = rel_before[-1]
        thi = interp(t, w["thetai"], tr)
        res["close_us"] = (tr - T_RST) * 1e6
        res["close_phase_ilfd_cycles"] = thi - math.floor(thi)
    # the band and vint where it ended; with a forced band, whether and from when the force was applied
    res["band_end"] = sum((1 << b) for b in range(4) if w[f"b{b}"][-1] > half)
    res["force"] = case.get("force")
    on = [x for x, s in crossings(t, w["frc_on"], half) if s > 0]
    res["force_from_us"] = (on[0] - T_RST) * 1e6 if on else None
    res["vint_end"] = w["vint"][-1]
    res["vprop_end"] = w["vprop"][-1]
    # the VCO's frequency over the last 200 ns, against 32 fref
    t0 = max(t[0], t_end - 200e-9)
    dth = w["theta"][-1] - interp(t, w["theta"], t0)
    if t_end > t0:
        res["fvco_end_ghz"] = dth / (t_end - t0) / 1e9
    res["n32fref_ghz"] = 32 * fref / 1e9
    return res


def _pfd_error(fb_rises, ta, per):
    """fb rising edge nearest to the reference edge ta, minus ta (within half a cycle), or None."""
    i = bisect.bisect_left(fb_rises, ta)
    best = None
    for j in (i - 1, i):
        if 0 <= j < len(fb_rises):
            d = fb_rises[j] - ta
            if abs(d) <= per / 2 and (best is None or abs(d) < abs(best)):
                best = d
    return best


# ------------------------------------------------------------------------------------------ running
def run_case(case, params, loop_sp, lib, vdd, workdir, keep_raw=False):
    name = case["name"]
    raw = workdir / f"{name}.raw"
    text, t_cap = deck(case, params, loop_sp, lib, vdd, raw.name)
    sp = workdir / f"{name}.sp"
    sp.write_text(text)
    log = workdir / f"{name}.log"
    env = dict(os.environ, MYSTROBE_FW_REF_KHZ=str(case["told_khz"]), MYSTROBE_FW_MODE=case["mode"])
    t0 = time.time()
    with open(log, "w") as f:
        proc = subprocess.run(["ngspice", "-b", sp.name], cwd=workdir, stdout=f, stderr=subprocess.STDOUT,
                              env=env)
    wall = time.time() - t0
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise HarnessError(f"{name}: ngspice exit {proc.returncode}; log {log}:\n" + "\n".join(text.splitlines()[-30:]))
    bad = [ln for ln in text.splitlines()
           if re.search(r"(?i)\berror\b|timestep too small|singular|aborted|cannot open|unrecognized parameter|model issue", ln)
           and "bus_master:" not in ln]
    if bad or "HARNESS_END" not in text:
        raise HarnessError(f"{name}: the simulation failed; log {log}:\n" + "\n".join((bad or text.splitlines())[-30:]))
    if not raw.exists():
        raise HarnessError(f"{name}: no raw file; log {log}")
    w = read_raw(raw)
    missing = [n for n in SAVED if n not in w]
    if missing or "time" not in w:
        raise HarnessError(f"{name}: raw file lacks {missing}")
    res = analyse(case, w, vdd)
    res["wall_s"] = round(wall, 1)
    res["points"] = len(w["time"])
    res["capped"] = w["time"][-1] >= t_cap * (1 - 1e-9)
    res["fw_log"] = [ln.strip() for ln in text.splitlines() if "bus_master:" in ln]
    if not keep_raw:
        raw.unlink()
    (workdir / f"{name}.json").write_text(json.dumps(res, indent=1, default=_plain))
    return res


def _plain(x):
    """json's fallback: a numpy scalar (or any object with item()) as its Python value."""
    if hasattr(x, "item"):
        return x.item()
    raise TypeError(f"{type(x).__name__} is not JSON serializable")


def _spiceinit(workdir, osdi):
    lines = ["set num_threads=1"] + [f"osdi {Path(p).resolve()}" for p in osdi]
    (workdir / ".spiceinit").write_text("\n".join(lines) + "\n")


def lock_time_us(res):
    """Time from reset to the lock pin's last rise, if the loop is phase-locked from there to the end of
    the run (and the bring-up returned OK); None otherwise."""
    if res["fw_rc"] != "OK" or not res["lock_intervals"]:
        return None
    last = res["lock_intervals"][-1]
    if last["to_us"] < res["t_end_us"] - T_RST * 1e6 - 1e-3 or last["max_abs_ps"] > PHASE_TOL * 1e12:
        return None
    return last["from_us"]


def run_corner(params, corner, vdd, reach_hz, workdir, osdi, loop_sp=ROOT / "model" / "loop.sp",
               only=None, keep_raw=False, log=None, ties=None):
    """Build the d_cosim library and run every case at one corner; returns the figures (see module doc).
    ties: {fref (Hz): [bands]}, the bands within one count of the nearer at each lock reference's target (the
    nearer included); each reference with two or more runs them forced (forced_cases)."""
    if log is None:
        def log(line):
            print(line, flush=True)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    params = Path(params).resolve()
    loop_sp = Path(loop_sp).resolve()
    for p in [params, loop_sp, *map(Path, osdi)]:
        if not Path(p).exists():
            raise HarnessError(f"{p} does not exist")
    # plain floats: a caller's numpy scalars would make numpy booleans downstream, which json refuses
    try:
        vdd = float(vdd)
        reach_hz = (float(reach_hz[0]), float(reach_hz[1]))
    except (TypeError, ValueError, IndexError) as e:
        raise HarnessError(f"bad vdd {vdd!r} or reach_hz {reach_hz!r}") from e
    if len(reach_hz) != 2 or not 0 < reach_hz[0] < reach_hz[1] or not 0 < vdd < 2:
        raise HarnessError(f"bad vdd {vdd} or reach_hz {reach_hz}")
    t_start = time.time()
    try:
        lib = cosim_build.build(workdir / "cosim")
    except cosim_build.BuildError as e:
        raise HarnessError(f"building the d_cosim library: {e}") from e
    log(f"harness[{corner}]: d_cosim library built in {time.time() - t_start:.0f} s: {lib}")
    _spiceinit(workdir, osdi)

    cases = [lock_case(f, k) for f in LOCK_REFS for k in range(N_PHASES)] + forced_cases(ties) + oob_cases(reach_hz)
    if not model_has_start_phase(loop_sp):
        raise HarnessError(f"{loop_sp}: mystrobe_model takes no th0, thi0: the closing phases cannot be set")
    if only:
        cases = [c for c in cases if re.search(only, c["name"])]
    # the cases are independent: up to CASE_WORKERS run side by side (one ngspice and one thread each), and each is
    # logged and checked in order as it ends; a failed check stops the cases not yet started
    results = []
    pool = ThreadPoolExecutor(max_workers=CASE_WORKERS)
    try:
        jobs = [pool.submit(run_case, c, params, loop_sp, lib, vdd, workdir, keep_raw) for c in cases]
        for c, job in zip(cases, jobs):
            r = job.result()
            results.append(r)
            log(_line(corner, r))
            _check_phase_step(c, r, results)
            _check_force(c, r, results, ties)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    out = {"corner": corner, "cases": results}
    locks = [r for r in results if r["kind"] == "lock"]
    if locks:
        times = []
        for r in locks:
            lt = lock_time_us(r)
            r["locked"] = lt is not None
            # a case that did not lock has no lock time: the figure is then infinite (not produced), never
            # the length of its run, which may be short of the limit (a LOCK_ERR ends the run early)
            r["lock_us"] = lt if lt is not None else math.inf
            times.append(r["lock_us"])
        out["lock_us"] = max(times)
        out["lock_cases_forced"] = sum(r.get("force") is not None for r in locks)
        out["closing_phases"] = _closing_phases(locks, corner, log)
        if math.isinf(out["lock_us"]):
            log(f"harness[{corner}]: no lock time: not locked in " +
                ", ".join(r["name"] for r in locks if not r["locked"]))
        out["lock_cases"] = len(locks)
        out["lock_cases_not_locked"] = sum(not r["locked"] for r in locks)
        out["lock_false_locks"] = sum(r["false_lock_edges"] > 0 for r in locks)
    oobs = [r for r in results if r["kind"] == "oob"]
    if oobs:
        for r in oobs:
            r["false_lock"] = r["false_lock_edges"] > 0
            r["missed_flag"] = (r["fw_rc"] is None or r["fw_rc"] == "OK" or
                                RC_NUM[r["fw_rc"]] not in ERROR_FLAG_RCS or not r["err_rises_us"])
        out["oob_cases"] = len(oobs)
        out["oob_false_locks"] = sum(r["false_lock"] for r in oobs)
        out["oob_missed_flags"] = sum(r["missed_flag"] for r in oobs)

    # the stopped reference, after the 200 MHz phase-0 case's lock
    base = next((r for r in results if r["name"] == "lock_200MHz_ph0"), None)
    if base is not None and (only is None or re.search(only, "reflost_200MHz")):
        if base.get("locked"):
            t_stop = T_RST + base["lock_us"] * 1e-6 + REFLOST_AFTER
            c = reflost_case(t_stop)
            r = run_case(c, params, loop_sp, lib, vdd, workdir, keep_raw)
            r["reflost"] = _reflost_summary(c, r)
            results.append(r)
            out["reflost"] = r["reflost"]
            log(_line(corner, r))
            for k, v in r["reflost"].items():
                log(f"harness[{corner}]: reflost {k}: {v}")
        else:
            out["reflost"] = {"ran": 0, "reason": "the 200 MHz phase-0 lock case did not lock"}
    out["wall_s"] = round(time.time() - t_start, 1)
    (workdir / "harness.json").write_text(json.dumps(out, indent=1, default=_plain))
    return out


RC_NUM = {v: k for k, v in RC.items()}


def _check_force(case, res, results, ties):
    """A forced case must have had its band applied (the wrapper's frc_on rises only once its own search has decided
    on a band of the tie) and must end on that band, and the unforced case of its start phase must have ended on a
    band of the tie: else the tie that model/fit.py gave is not what the search does, and HarnessError."""
    band = case.get("force")
    if case["kind"] != "lock" or band is None:
        return
    if res.get("force_from_us") is None:
        raise HarnessError(f"{case['name']}: the band force was never applied (frc_on stayed low): the search did "
                           f"not end on a band of the tie {case.get('tie')}")
    if res.get("band_end") != band:
        raise HarnessError(f"{case['name']}: band {band} forced, the model ended on band {res.get('band_end')}")
    twin = next((r for r in results if r["name"] == lock_case(case["fref"], case["phase"])["name"]), None)
    tie = next((sorted(b) for f, b in (ties or {}).items() if abs(f - case["fref"]) < 1.0), [])
    if twin is not None and twin.get("band_end") not in tie:
        raise HarnessError(f"{case['name']}: the search of start phase {case['phase']} at {case['fref'] / 1e6:g} MHz "
                           f"ended on band {twin.get('band_end')}, outside the tie {tie} that model/fit.py gave")


def _check_phase_step(case, res, results):
    """Early check: the second closing phase of a reference must sit about 1/N_PHASES of a cycle from the
    first, or the start phases did not reach the model (HarnessError at once, not after every case). Judged
    only where both cases ended on one band: the band search's frequency counts can fall either side of a
    near-tie with the start phase, and another band closes at another ILFD phase (see _closing_phases)."""
    if case["kind"] != "lock" or case["phase"] != 1:
        return
    first = next((r for r in results if r["name"] == lock_case(case["fref"], 0, case.get("force"))["name"]), None)
    if first is None or "close_phase_ilfd_cycles" not in first or "close_phase_ilfd_cycles" not in res:
        return
    if first.get("band_end") != res.get("band_end"):
        return
    step = (res["close_phase_ilfd_cycles"] - first["close_phase_ilfd_cycles"]) % 1.0
    if not 0.5 / N_PHASES < step < 1.5 / N_PHASES:
        raise HarnessError(f"closing phase {first['close_phase_ilfd_cycles']:.3f} then "
                           f"{res['close_phase_ilfd_cycles']:.3f} cycle at {case['fref'] / 1e6:g} MHz for start "
                           f"phases 0 and 1/{N_PHASES}: the start phases did not reach the model")


def _closing_phases(locks, corner, log):
    """The ILFD's phase at the loop-close edge in each reference's cases. The start phases step the ILFD's phase
    by 1/N_PHASES of a cycle, so among the cases that ended on one band each start phase's closing phase must lie
    (k_j - k_i)/N_PHASES of a cycle from the others' (within half a step), or the start phases did not reach the
    model: HarnessError. With all N_PHASES cases on one band that is the cases' even cover of the cycle. Where the
    band search's frequency counts fall either side of a near-tie with the start phase (two bands about equally
    far from the target at vdd/2, apart by less than one count), the cases split between two bands, each band's
    search path ends at its own ILFD phase, and the cover is judged band by band. The forced cases of a band
    (forced_cases) are a group of their own, all on that band: their closing phases must cover the cycle evenly."""
    out = {}
    groups = sorted({(r["fref_mhz"], r.get("force")) for r in locks},
                    key=lambda g: (g[0], -1 if g[1] is None else g[1]))
    for f, force in groups:
        cases = [r for r in locks if r["fref_mhz"] == f and r.get("force") == force]
        ph = [r.get("close_phase_ilfd_cycles") for r in cases]
        key, what = (f"{f:g}", "") if force is None else (f"{f:g}_b{force}", f", band {force} forced")
        out[key] = [None if p is None else round(p, 3) for p in ph]
        log(f"harness[{corner}]: closing phases at {f:g} MHz{what} (ILFD cycles): " +
            " ".join("-" if p is None else f"{p:.3f}" for p in ph) + "; bands: " +
            " ".join(str(r.get("band_end", "-")) for r in cases) + "; lock times (us): " +
            " ".join(f"{r['lock_us']:.3f}" for r in cases))
        if len(cases) != N_PHASES or any(p is None for p in ph):
            continue
        for band in sorted({r.get("band_end") for r in cases}, key=str):
            group = sorted((r["phase"], r["close_phase_ilfd_cycles"]) for r in cases if r.get("band_end") == band)
            k0, p0 = group[0]
            for k, p in group[1:]:
                off = (p - p0 - (k - k0) / N_PHASES + 0.5) % 1.0 - 0.5
                if abs(off) > 0.5 / N_PHASES:
                    raise HarnessError(f"the closing phases at {f:g} MHz on band {band} do not step with the start "
                                       f"phase (start phase {k}: {p:.3f} cycle, {off:+.3f} from {k - k0}/{N_PHASES} "
                                       f"after start phase {k0}'s {p0:.3f}): the start phases did not reach the model")
    return out


def _reflost_summary(c, r):
    """What the stopped reference did: times from the stop (ns) and from the return (us)."""
    ts = (c["t_stop"] - T_RST) * 1e6
    tb = (c["t_back"] - T_RST) * 1e6
    s = {"ran": 1, "stop_us": round(ts, 4), "back_us": round(tb, 4)}
    falls = [x for x in r["lock_falls_us"] if x >= ts]
    s["lock_fall_after_stop_ns"] = round((falls[0] - ts) * 1e3, 1) if falls else None
    errs = [x for x in r["err_rises_us"] if x >= ts]
    s["err_rise_after_stop_ns"] = round((errs[0] - ts) * 1e3, 1) if errs else None
    rises = [x for x in r["lock_rises_us"] if x >= tb]
    s["relock_after_back_us"] = round(rises[0] - tb, 4) if rises else None
    seen = [x for x, code in r["fw_codes"] if code == "REF_LOST" and x >= tb]
    s["fw_ref_lost_after_back_ns"] = round((seen[0] - tb) * 1e3, 1) if seen else None
    ok = [x for x, code in r["fw_codes"] if code == "OK" and x >= tb]
    s["fw_ok_again_after_back_us"] = round(ok[0] - tb, 4) if ok else None
    s["lock_high_at_stop"] = 1 if any(a <= ts <= b for a, b in
                                      zip(r["lock_rises_us"], r["lock_falls_us"] + [1e9])) else 0
    last = r["lock_intervals"][-1] if r["lock_intervals"] else None
    s["relock_max_phase_err_ps"] = round(last["max_abs_ps"], 1) if last and rises else None
    return s


def _line(corner, r):
    parts = [f"harness[{corner}]: {r['name']}: fref {r['fref_mhz']:.4f} MHz, told {r['told_khz']} kHz",
             f"bring-up {r['fw_rc']} at {_us(r['fw_return_us'])}",
             f"lock rises {', '.join(_us(x) for x in r['lock_rises_us']) or 'none'}",
             f"err rises {', '.join(_us(x) for x in r['err_rises_us']) or 'none'}",
             f"max |phase err| while locked {r['lock_max_phase_err_ps']:.1f} ps",
             f"band {r['band_end']}, vint {r['vint_end']:.3f} V"]
    if r.get("force") is not None:
        parts.append(f"band {r['force']} forced from {_us(r.get('force_from_us'))}")
    if "close_phase_ilfd_cycles" in r:
        parts.append(f"closed at {r['close_us']:.3f} us, ILFD phase {r['close_phase_ilfd_cycles']:.3f} cycle")
    if "fvco_end_ghz" in r:
        parts.append(f"VCO {r['fvco_end_ghz']:.4f} GHz (32 fref {r['n32fref_ghz']:.4f})")
    parts.append(f"{r['points']} points, {r['wall_s']} s")
    return "; ".join(parts)


def _us(x):
    return "never" if x is None else f"{x:.3f} us"

