# mystrobe

mystrobe is a 6.4 GHz LC integer-N dual-path charge-pump PLL on IHP SG13G2 1.2 V that gives a DRAM PHY
its differential 3.2 GHz clock. A 200 MHz reference drives a tri-state PFD and two charge pumps: an
integral pump into a 10 pF capacitor (vint) and a proportional pump into Rp and Cp (vprop), each steering
its own varactor in an NMOS cross-coupled LC VCO with a 4-bit MIM bank. A CML buffer injects the VCO into
a direct-injection divide-by-2 ILFD with modified inductive peaking, whose 3.2 GHz tank feeds two
CML-to-CMOS converters: one for the PHY, one clocking the divide-by-16 that closes the loop (N = 32): a TSPC
toggle flop at 3.2 GHz, a self-correcting 4-flop Johnson ring at half rate and 4 shadow flops that give the
logic all 16 phases. A beta-multiplier bias with a V/R leg sets the pump currents so that Ip·Rp tracks only
vdd. Every analog block is hand-written SPICE on the kit's sg13_lv devices, cap_cmim and rppd; the coils
are the project's coupled pi models. The logic (rtl/, SystemVerilog) sequences four enables (bias; RF chain;
converters; pumps), searches the joint band table (VCO bank and ILFD bank together, with the end-band reach
check through the vint tie), trims the proportional pump by reference code and band, detects lock, loss of
lock and three error conditions, and holds the register block. A behavioural model (Verilog-A through
OpenVAF, an XSPICE PFD, the logic through Verilator and d_cosim, the C bring-up of fw/ compiled into it) is
fitted to the transistor blocks at each corner. The ILFD core is drawn with the kit's PCells (layout/ilfd.py) and
signed off alone (signoff/ilfd.toml: DRC, LVS, extraction, its own lock range); every bench that uses the ILFD
simulates its extraction. The loop bench (the model against the transistors on a phase step), the logic's flow, the
noise budget, the output's duty cycle and the datasheet are not built yet (see the pending list).

```
              +-----+ up/dn +---------+ vint ----------------------------------------+
 ref -------->| PFD |--+--->| cp_int  |------+                                      | (ILFD tracks)
 200 MHz  +-->+-----+  |    +---------+      v                                      v
          |            |    +---------+vprop+---------+ 6.4 GHz +-------+ AC  +----------+ 3.2 GHz +-----+
          |            +--->| cp_prop |---->|   vco   |-------->|vco_buf|---->|   ilfd   |---+---->| c2c |--> outp/outn
          |                 +---------+     | 4b MIM  |         +-------+ inj +----------+   |     +-----+    (PHY)
          |                                 +---------+ coil_vco              coil_ilfd      |     +-----+   +------------+
          | fb 200 MHz                                                                       +---->| c2c |-->| tspc_div16 |
          +--------------------------------------------------------------------------------------------------|  Johnson   |
                                                                                                               +------------+
 bias: beta multiplier (VCO, buffer, ILFD currents) + V/R leg (pump currents) + taps vmid, vcm (buffered), vlo, vhi, vcas
 logic (rtl/): sequencer, band search from the joint table, trim, lock/LOL/errors, registers; fw/: C bring-up
```

## Results

Rows of the specification's check and the project's own rows, as `signoff` judges them (`make test`). The figures
below name the runs that made them: CI's run, or `signoff sim signoff/mystrobe.toml BENCH --corner C` development
runs (one bench at one corner, on a machine loaded with other runs), their folders named `build/sim-...` (not
committed). CI's `signoff run` on a clean clone of bc2c462 (`bash .ci/run`, an empty HOME, CI=true) ended SIGNOFF
OPEN, exit 0: every failing row is on signoff/pending, the four planted faults were caught, and the project's 84
tests passed; the whole run took 108.5 minutes of wall time on this 8-core machine (02:59:40 to 04:48:09 UTC), close
to CI's 120: the lock bench (70 minutes, its loop started after about 27 minutes of band search beside the other
benches) and then the faults' reruns (15 minutes) set it. The vco, vco_drift, stress, ilfd and pump figures below
are the development runs of the last session; CI's run printed the same figures for each of those rows. Limits
are the specification's.

| Row | Limit | Figure (tt / ss_hot / ff_cold) | Run | Status |
|---|---|---|---|---|
| first_lock (lock.phase_err_ps) | ≤ 50 ps at tt | 39.74 | lock bench in CI's `signoff run` of bc2c462 (clean clone, see below) | met |
| first_lock_period (lock.period_err_ppm) | ≤ 500 ppm at tt | 63.2 | same run | met |
| power (lock.power_mw) | ≤ 36 mW at tt | 16.63 | same run | met |
| vco_fmin (vco.fmin_ghz) | ≤ 6.24 GHz | 5.785 / 5.543 / 6.028 | vco bench, build/sim-rfvco-15, -16, -17 | met on the schematic |
| vco_fmax (vco.fmax_ghz) | ≥ 6.56 GHz | 7.034 / 6.809 / 7.257 | same runs | met on the schematic |
| vco_overlap (vco.overlap_pct) | ≥ 30 % | 49.4 / 37.4 / 59.1 | same runs | met on the schematic |
| device_stress (stress.worst_v) | ≤ 1.6 V | 1.412 / 1.357 / 1.478 | stress bench, build/sim-rfvco-19, -20, -18 | met on the schematic |
| ilfd_margin (ilfd.margin_mhz) | ≥ 40 MHz | 423.2 / 247.9 / 625.0 (band 15, high edge, each), on the drawn core's extraction with the table measured on it (schematic: 431.3 / 269.5 / 593.2, band 14) | ilfd bench, build/sim-lay-ilfd-2, -3, -4 (development runs with `--jobs`; -5, -6, -7 with the start-up runs gave the same margins) | met on the drawn core |
| ilfd_start_mode (project row, design review R21) | 0 runs in the wrong mode | 0 / 0 / 0 of 32 (largest second-mode part -64.8 / -70.7 / -64.5 dB) | ilfd bench's start-up runs on the drawn core, build/sim-r21-3, -2, -1 (--startup-only development runs) and build/sim-lay-ilfd-5, -6, -7 | met |
| ilfd_core_range (signoff/ilfd.toml, the drawn core alone) | ≥ 300 MHz | 828.6 / 473.9 / 1114 | `signoff run signoff/ilfd.toml` in the tree (SIGNOFF PASS: DRC clean, LVS 66 devices and 17 ports matched, 1457.9 fF of wiring, 85668 µm²) | met |
| ref_spur (pump.spur_dbc) | ≤ -40 dBc | -66.9 / -71.8 / -58.8 | pump bench, build/sim-pump-40, -41, -42 | met |
| static_phase (pump.static_phase_ps) | ≤ 40 ps | 2.96 / 1.79 / 3.28 | same runs | met |
| bandwidth (model.bw_mhz) | 3.75–6.25 MHz | 5.353 / 4.722 / 5.798 | model bench in CI's run of bc2c462 (build/sim-fit-6, -11, -10 gave the same) | met |
| peaking (model.peaking_db) | ≤ 1.5 dB | 0.842 / 0.797 / 1.148 | same runs | met |
| lock_time (model.lock_us) | ≤ 10 µs | 6.314 / 6.314 / 6.314 (worst of 195, 200, 205 MHz × 8 closing phases) | same runs | met |
| oob_cases, oob_false_locks, oob_missed_flags | ≥ 5, 0, 0 | 5, 0, 0 at each corner | same runs | met |
| div_margin (project row, design review R16) | ≥ 15 % | ≥ 40 / 33.3 / ≥ 40 (40: the chirp's top) | div bench in CI's run of bc2c462 (build/sim-div-5-tt, build/sim-div-mc3, build/sim-div-5-ff_cold gave the same) | met |
| div_margin_mismatch (project row, R16) | ≥ 15 %, 30 samples at ss_hot | 23.7 to 35.15 (nominal 33.34), with the converter's stage 3 self-biased (the first converter: 6.55 to 40, 6 samples below 15) | div bench, build/sim-c2c-1 (a development run on a copy of the tree) | met |
| logic_failures, logic_cases (logic.*) | 0, ≥ 20 | 0, 40 | logic bench in CI's run of bc2c462 (build/sim-lead-logic2) | met |
| vco_drift_room (project row, second review case 2) | ≥ 0 MHz | 7.5 / 2.4 / 16.0 | vco_drift bench, build/sim-rfvco-21, -22, -23 | met |
| jitter (stretch jitter_stretch) | ≤ 1.5 ps (1.2) at tt | not measured | the noise bench is the last issue's | pending |
| model_match | ≤ 20 % | not measured in sign-off (a first development run of the loop bench at tt on the schematic ILFD gave 27.98 %: the model answers the step slower than the transistors; cause traced to vprop's filter as fitted out of place, not yet mended) | the loop bench is not in the tree yet | pending |
| duty (stretch) | 48–52 %, 30 samples | not measured | the outbuf bench is the last issue's | stretch, not built |

| flow_setup, flow_hold, flow_drc, flow_lvs | ≥ 0 ns, ≥ 0 ns, 0, 0 | not measured | the logic's flow is the last issue's | pending |

The lock run named above is the lock bench inside CI's `signoff run` on a clean clone of bc2c462 (`bash .ci/run`,
the committed blocks with the redesigned divider): its band search chose band 7 (ILFD code 8 and ip code 5 from the
joint table), its settled runs vint 0.739 V; the loop closed after 10 reference cycles of warm-up on one reference
edge and ran 40 reference cycles at trap with 50 steps a VCO cycle: 603 device instances, 4173 s of wall time (one
core, the machine shared with the other benches for its first half). It started 434 ps late: the new divider's fb
comes about 480 ps after the 16th clock edge after its release (the first cut's came 116 ps after it), crossed zero
at cycle 20, swung to -41.6 ps and held -38.7 ps (fb early) at cycle 40, vint falling about 0.2 mV a cycle (the
overdamped loop's slow tail). The larger closing error leaves more of that tail inside the 40 cycles: 39.7 ps
against 26.6 ps with the first divider (CI's run of 61f0196), within the 50 ps limit but with less room; the
weakness is listed in doc/review.md. A development run on an earlier step of the new divider (build/sim-lead-lock4)
gave 44.6 ps, 69.2 ppm, 16.61 mW. doc/plots/lock_tt.png shows the phase error and vint per reference cycle of CI's
run of bc2c462, drawn by benches/plot_lock.py from its run folder (`make plot` draws it from a `make lock` run).

![lock at tt](doc/plots/lock_tt.png)

The drawn ILFD core (doc/plots/ilfd_layout.png, drawn from build/layout/ilfd.gds by layout/plot.py in `make layout`):
589 × 145 µm, the bias left, the core mirrored about x = 0 with the tail shared alike by both sides, the L2 bank
right; MOS devices below the Metal4 channel, MIM capacitors and rppd resistors above; the coils stay pi models
outside, at its pins.

![drawn ILFD core](doc/plots/ilfd_layout.png)

### Bench wall times (one core a run; CI's run of bc2c462 on a clean clone, all benches side by side)

| Bench | What it runs | Wall time a corner |
|---|---|---|
| lock | bias and RF chain band search, settled vint refinement, then the whole transistor loop: 10 cycles of warm-up and 40 reference cycles (tt only) | 70 minutes in CI's run (61 with the first divider's 578 instances) |
| vco | 16 bands × 5 control points | 10 to 12 minutes (development runs) |
| vco_drift | 16 bands at -40 and 105 °C | 11.6 to 12.6 minutes |
| stress | bands 0 and 15 at vint 0.3 V and vdd - 0.3 V, RF chain with both converters | 2.4 to 2.6 minutes |
| ilfd | 32 free-running runs, 32 four-step edge runs and 32 start-up runs (R21), on the drawn core | 35 to 37 minutes of one core a corner (development runs' CPU time; the start-up runs about 5 of them) |
| pump | VCO gain runs, then three closed-loop runs | 6.7 to 7.9 minutes |
| model | measure and fit (about 76 ngspice runs), then 30 co-simulated cases from reset | 24.4 to 24.7 minutes |
| logic | Verilator build and 40 cases | about 1 minute |
| div | the VCO's top (one 11 ns run), then the converter and divider over an 80 ns chirp; 30 mismatch samples at ss_hot besides | 2.4 to 3.4 minutes a run |
| ilfd_core (signoff/ilfd.toml) | the drawn core alone, an input chirp up and one down | about 4 minutes a corner; the whole `signoff run signoff/ilfd.toml` (DRC, LVS, extraction, three corners) 4.5 minutes, beside the main run |
| make layout | the GDS, Magic's extraction through signoff, the fingers merged, the plot | 15 seconds |
| faults | stress and pump faults at every corner, two logic faults | 15 minutes in all, after the benches |

### Block figures (block benches, `signoff sim signoff/mystrobe.toml BENCH --corner C`, tt / ss_hot / ff_cold)

| Block | Bench | Figure |
|---|---|---|
| bias | bias_dc | ib_vco 50.0 / 54.9 / 47.7 µA; ib_cpp 50.05 / 42.6 / 58.9 µA; Ip·Rp 6.015 / 5.710 / 6.316 V (5·vdd within 0.25 %); taps vlo 0.337 / 0.320 / 0.353 V, vhi 0.868 / 0.825 / 0.911 V; vcm buffered, 107 / 154 / 77 Ω; 0.78 / 0.69 / 0.89 mW; off with en low 15 / 92 / 3 nW (build/sim-pump-33-*) |
| pfd | pfd_tr, loaded by the real pumps | reset pulse 87.5 / 120.8 / 64.6 ps; rise skew -0.56 / -0.69 / -0.42 ps, fall skew -2.25 / -2.84 / -1.87 ps; swing at the pumps' gates 101.6 / 101.9 / 101.2 % of vdd (build/sim-pump-43, -44, -45) |
| cp_int, cp_prop | pump_dc, pump_tr | integral up/down mismatch over vint 0.3 V to vdd - 0.3 V 1.04 / 1.31 / 2.47 %; Ii 83.4 / 80.3 / 87.3 µA; Ip (code 7) up 513 / 507 / 524 µA; cp_int 0.19 / 0.17 / 0.21 mW, cp_prop 0.91 / 0.84 / 0.99 mW (build/sim-pump-38-*, -46, -47, -49) |
| vco, coil_vco, vco_buf | vco | 6.4 GHz band 7 / 4 / 10; Kvi 251 / 259 / 252 MHz/V and Kvp 130.5 / 135.0 / 134.0 MHz/V on it (Kvp at vprop = vdd/2 ± 0.1 V); VCO 3.90 / 3.52 / 4.34 mW, buffer 3.50 / 2.88 / 3.91 mW; least buffer swing 0.398 / 0.349 / 0.398 V a side (build/sim-rfvco-15, -16, -17) |
| ilfd, coil_ilfd | ilfd | injector gate 0.30-0.31 / 0.21-0.22 / 0.41 V; replica headroom 0.312 / 0.222 / 0.418 V (≥ 0.2 V, R15); 2.53 mW at tt (build/sim-ilfd-11, -13, -12) |
| c2c, tspc_div16 | div_tr at tt (build/sim-lead-divtr2); div at every corner | converter at 3.2 GHz, 150 mV a side into 100 fF: duty 50.6 %, 256 ps, 2.31 mW; divider (toggle flop, half-rate ring and shadows): fb period 5.000 ns, duty 49.5 %, fb 479 ps after the 16th clk rise, 0.88 mW with its converter's 1.90 mW; from the slowest illegal state legal within 7 clocks; at 4 GHz fb period 4.000 ns. Margin above the highest clock it can see: see div_margin above |

`doc/failures.md` keeps each design failure met with its cause and fix, and `doc/review.md` maps each finding of
the design reviews (R1 to R21) and each case of the second review to its test or run.

## Commands

    make        # the lock bench at tt (whole transistor loop) and doc/plots/lock_tt.png
    make layout # the drawn ILFD core: build/layout/ilfd.gds, its extraction, doc/plots/ilfd_layout.png
    make test   # what CI runs: make layout, the project's tests (pytest), then `signoff run` of
                # signoff/mystrobe.toml and, beside it, of signoff/ilfd.toml (the drawn core alone)
    python3 model/make_table.py --ilfd RUN --vco RUN   # the joint table from an ilfd and a vco run at tt
    make -C fw test                                    # the C bring-up against a fake register file

`make test` fails on SIGNOFF FAIL (or no verdict) in either configuration or a failed test and prints
`signoff/pending`, the one list of rows not met and parts not built yet, and both verdicts.

## Tools

The project needs `signoff`, the project's tested sign-off command, on the PATH (with ngspice 45 and the
IHP SG13G2 kit in $PDK_ROOT). Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list; SIGNOFF FAIL means that something not listed
failed. The project's own tests use pytest; the plots use matplotlib; the model's fit and the ilfd bench use
numpy (`.ci/run` installs them, and gcc, g++ and patch). The logic bench and the co-simulation use Verilator
(and ngspice's vlnggen), the model OpenVAF, `make layout` KLayout with the kit's PCells (its Python module draws
the plot): they come with this machine's image, and CI stops if one is missing.

## Layout of the repository

`blocks/` one leaf cell a file (`mystrobe_top.sp` wires them and is included by decks, never listed);
`benches/` the plain decks and the command benches' scripts (lock, stress, vco_drift, ilfd, ilfd_core, pump, div,
the shared ngspice runner spice.py; `logic/` the logic's bench); `layout/` the ILFD core's klayout.db script
(ilfd.py), the extraction's finger merge (pex.py) and the plot (plot.py); `rtl/` the logic, one module a file, its register map in rtl/README.md and the generated joint
table; `fw/` the C bring-up and its register header; `model/` the Verilog-A model, its fit (the model bench),
the co-simulation harness (`cosim/`, `harness.py`), the table's generator and the table, and the behavioural
stand-ins the loop was first closed on; `signoff/` the configuration, the drawn core's own configuration (ilfd.toml), the copy of the locked
limits, the pending list; `doc/` the review table, the design failures, plots; `tests/` the project's own tests, their
cases and the planted faults (`tests/faults/`).
