"""Build the co-simulation library: the logic (rtl/*.sv) inside mystrobe_cosim.sv, with the C bring-up
(fw/mystrobe.c) and the bus master (bus_master.c), as one d_cosim shared library.

    python3 model/cosim/build.py OUTDIR        # the command line: prints the library's path

Steps, all in OUTDIR (the run folder; nothing built is committed):
 1. gcc compiles fw/mystrobe.c and bus_master.c (C11, position-independent).
 2. `ngspice vlnggen` runs Verilator on the wrapper and the logic and builds its shim, naming the two
    objects so that Verilator's own test link checks every DPI symbol.
 3. vlnggen's shared library leaves Verilator's user objects (and verilated_dpi.o) out of its link, so
    d_cosim (dlopen with RTLD_NOW) would refuse it for the undefined DPI import: the library is linked
    again here from vlnggen's objects plus the two C objects, with -z defs so that nothing stays undefined.
Raises BuildError with the log's tail on any failure.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
COSIM = ROOT / "model" / "cosim"
LIBNAME = "mystrobe_cosim.so"
CFLAGS = ["-std=c11", "-O2", "-fPIC", "-Wall", "-Wextra", "-Werror"]


class BuildError(RuntimeError):
    pass


def _run(cmd, cwd, log):
    with open(log, "a") as f:
        f.write("$ " + " ".join(str(c) for c in cmd) + "\n")
        f.flush()
        proc = subprocess.run([str(c) for c in cmd], cwd=cwd, stdout=f, stderr=subprocess.STDOUT)
    if proc.returncode != 0:
        raise BuildError(f"{cmd[0]} failed (exit {proc.returncode}); log {log}:\n" + _tail(log))


def _tail(log, n=40):
    lines = Path(log).read_text(errors="replace").splitlines()
    return "\n".join(lines[-n:])


def rtl_sources(rtl_dir):
    files = sorted(Path(rtl_dir).glob("*.sv"))
    if not any(f.name == "mystrobe_logic.sv" for f in files):
        raise BuildError(f"{rtl_dir}/mystrobe_logic.sv is missing")
    return files


def build(outdir, rtl_dir=ROOT / "rtl", fw_dir=ROOT / "fw"):
    """Build OUTDIR/mystrobe_cosim.so from the sources; returns its absolute path."""
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    for tool in ("gcc", "g++", "ngspice", "verilator"):
        if shutil.which(tool) is None:
            raise BuildError(f"{tool} is not on the PATH")
    log = outdir / "build.log"
    log.write_text("")
    objdir = outdir / "_obj_dir"
    for stale in (objdir, outdir / ".so", outdir / LIBNAME):
        if stale.is_dir():
            shutil.rmtree(stale)
        elif stale.exists():
            stale.unlink()

    fw_obj = outdir / "mystrobe.o"
    bm_obj = outdir / "bus_master.o"
    _run(["gcc", *CFLAGS, f"-I{fw_dir}", "-c", Path(fw_dir) / "mystrobe.c", "-o", fw_obj], outdir, log)
    # ucontext (getcontext, makecontext, swapcontext) is POSIX/XSI, not C11: _DEFAULT_SOURCE declares it
    _run(["gcc", *CFLAGS, "-D_DEFAULT_SOURCE", f"-I{fw_dir}", "-c", COSIM / "bus_master.c", "-o", bm_obj],
         outdir, log)

    # `--` ends ngspice's own options, so the Verilator options after the script's name reach it whole
    _run(["ngspice", "--", "vlnggen", "-Wno-fatal", "--top-module", "mystrobe_cosim", f"+incdir+{rtl_dir}",
          COSIM / "mystrobe_cosim.sv", *rtl_sources(rtl_dir), fw_obj, bm_obj], outdir, log)
    needed = [objdir / n for n in ("verilator_shim.o", "verilated.o", "verilated_threads.o",
                                   "verilated_dpi.o", "Vlng__ALL.a")]
    missing = [p.name for p in needed if not p.exists()]
    if missing:
        raise BuildError(f"vlnggen did not build {', '.join(missing)}; log {log}:\n" + _tail(log))

    lib = outdir / LIBNAME
    _run(["g++", "--shared", "-Wl,-z,defs", *needed, fw_obj, bm_obj, "-pthread", "-lpthread", "-latomic",
          "-o", lib], outdir, log)
    return lib

