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
simulates its extraction. The loop bench runs the whole transistor loop against the model fitted at each corner on a
50 ps reference step; the lock bench closes the whole transistor loop at its worst ILFD phase at release. The logic's
flow, the noise budget, the output's duty cycle and the datasheet are not built yet (see the pending list).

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
committed). CI's run on a clean clone of d0b5107 (`bash .ci/run`, an empty HOME, CI=true, on an otherwise idle
machine) ended SIGNOFF OPEN for signoff/mystrobe.toml, exit 0 (25 of 31 rows met; every failing row is on
signoff/pending; the four planted faults were caught), and SIGNOFF PASS for signoff/ilfd.toml (the drawn core alone);
the project's tests gave 151 passed and 1 listed miss (xfail). The whole run took 60.9 minutes of wall time on this
8-core machine (20:16:01 to 21:16:54 UTC): the set-up, `make layout` and the tests about 2.3 minutes (pytest 1.9), the
main run's benches 51.6 minutes (3098 s), the faults' reruns 7.2 minutes (430 s); signoff/ilfd.toml ran beside it.
Every figure below with no other run named comes from that run. Limits are the specification's.

| Row | Limit | Figure (tt / ss_hot / ff_cold) | Run | Status |
|---|---|---|---|---|
| first_lock (lock.phase_err_ps) | ≤ 50 ps at tt | 40.63, closed at the worst ILFD phase 120.2 ps late (40.49 in the development run build/sim-lock5-tt; 71.99 in CI's run of c6b6795, before the divider's preset, closed 448 ps late at its phase) | lock bench in CI's run of d0b5107, on the drawn ILFD core | met |
| first_lock_period (lock.period_err_ppm) | ≤ 500 ppm at tt | 29.33 | same run | met |
| power (lock.power_mw) | ≤ 36 mW at tt | 17.08 | same run (629 devices) | met |
| vco_fmin (vco.fmin_ghz) | ≤ 6.24 GHz | 5.785 / 5.545 / 6.030 | vco bench in CI's run of d0b5107, the bias cell in the deck | met on the schematic |
| vco_fmax (vco.fmax_ghz) | ≥ 6.56 GHz | 7.034 / 6.802 / 7.264 | same runs | met on the schematic |
| vco_overlap (vco.overlap_pct) | ≥ 30 % | 49.4 / 36.6 / 59.2 | same runs | met on the schematic |
| vco_dead_points (project row, design review R29) | 0 points | 0 / 0 / 0 (every one of the 80 points measured) | same runs | met |
| device_stress (stress.worst_v) | ≤ 1.6 V | 1.403 / 1.354 / 1.468 | stress bench in CI's run of d0b5107, the drawn ILFD core and both converters in it | met |
| ilfd_margin (ilfd.margin_mhz) | ≥ 40 MHz | 45.38 / 42.91 / 48.05: per band and edge the smaller of the law's margin and the step beyond the edge at which the run saw the ILFD divide (design review R24), set at every corner by band 0's high edge, direct (the law's least 425.0 / 250.7 / 634.7, band 15 high); the ILFD fed by the bias cell and loaded by both real converters (design review R28), its free and edge runs from settled starts (R31); 43.807 at tt before both (build/sim-ilfdR24-tt) | ilfd bench in CI's run of d0b5107, on the drawn core's extraction | met, with a few MHz of room by construction (the direct step is about 50 MHz nominal): 2.9 MHz at ss_hot |
| ilfd_start_mode (project row, design review R21) | 0 runs in the wrong mode | 0 / 0 / 0 of 32 | ilfd bench's start-up runs in CI's run of d0b5107, on the drawn core, the bias cell and both converters | met |
| ilfd_core_range (signoff/ilfd.toml, the drawn core alone) | ≥ 300 MHz | 828.6 / 473.9 / 1114 | `signoff run signoff/ilfd.toml` in CI's run of d0b5107: SIGNOFF PASS (DRC, LVS and extraction passed) | met |
| ref_spur (pump.spur_dbc) | ≤ -40 dBc | -67.6 / -76.5 / -59.8 | pump bench in CI's run of d0b5107 | met |
| static_phase (pump.static_phase_ps) | ≤ 40 ps | 11.08 / 9.34 / 13.75 (2.96 / 1.79 / 3.28 with the PFD before c6b6795: cp_int's net charge at zero offset with the new PFD's slower edges) | same runs | met |
| bandwidth (model.bw_mhz) | 3.75–6.25 MHz | 5.901 / 4.758 / 6.139 (worst of the 6.24, 6.40, 6.56 GHz bands), with the PFD's measured gain near lock (proportional 1.05 / 0.96 / 1.03); 10.669 / 10.034 / 12.132 in CI's run of ce7f7a0 with the PFD before (gain 1.7 to 2.0) | model bench in CI's run of d0b5107 | met (thin at ff_cold: see doc/review.md) |
| peaking (model.peaking_db) | ≤ 1.5 dB | 0.968 / 0.890 / 1.309 | same runs | met |
| lock_time (model.lock_us) | ≤ 10 µs | 6.3145 / 6.3145 / 6.3145 (worst of 195, 200, 205 MHz × 8 closing phases) | same runs | met |
| oob_cases, oob_false_locks, oob_missed_flags | ≥ 5, 0, 0 | 5, 0, 0 at each corner | same runs | met |
| div_margin (project row, design review R16) | ≥ 15 % | ≥ 40 / 35.02 / ≥ 40 (40: the chirp's top), the converter driven at the least ILFD swing the bench measures on the drawn core with both converters, 0.291 / 0.293 / 0.277 V a side (band 15, ILFD code 13, at every corner; design review R28) | div bench in CI's run of d0b5107 | met |
| div_margin_mismatch (project row, R16) | ≥ 15 %, 30 samples at ss_hot | 29.39 to 40, none below 15, each sample at its own least swing (0.283 to 0.308 V, development run build/sim-divmm-2) | div bench in CI's run of d0b5107 | met |
| logic_failures, logic_cases (logic.*) | 0, ≥ 20 | 0, 41 | logic bench in CI's run of d0b5107 | met |
| vco_drift_room (project row, second review case 2) | ≥ 0 MHz | -47.92 / -27.03 / -54.75 with the bias cell's own currents in the bench (design review R28: they rise about 1.7 times from -40 to 105 C); the shorter side -80.93 / -55.88 / -86.61; 7.5 / 2.4 / 16.0 with ideal 50 uA in CI's run of ce7f7a0 | vco_drift bench in CI's run of d0b5107 | **not met** (pending: the VCO's tail bias follows the beta multiplier's temperature coefficient; the RF chain's issue) |
| jitter (stretch jitter_stretch) | ≤ 1.5 ps (1.2) at tt | not measured | the noise bench is the last issue's | pending |
| model_match (loop.step_mismatch_pct) | ≤ 20 % | 8.157 / 2.859 / 9.931 (26.86 / 33.36 / 25.86 before the model held the PFD's gain near lock, build/sim-loop1-*) | loop bench in CI's run of d0b5107 | met |
| lock_corners (loop.phase_err_ps) | ≤ 50 ps, every corner | 24.95 / 39.44 / 14.68: the whole transistor loop from a settled start, without the step, mean magnitude over its last 8 cycles | same runs | met |
| lock_corners_period (loop.period_err_ppm) | ≤ 500 ppm, every corner | 42.6 / 27.3 / 80.9 | same runs | met |
| duty (stretch) | 48–52 %, 30 samples | not measured | the outbuf bench is the last issue's | stretch, not built |

| flow_setup, flow_hold, flow_drc, flow_lvs | ≥ 0 ns, ≥ 0 ns, 0, 0 | not measured | the logic's flow is the last issue's | pending |

The lock run named above is the lock bench in CI's run of d0b5107 (`make lock` runs the same bench alone):
the drawn ILFD core's extraction, the joint table measured on it. Its band search chose band 7 (ILFD code 7 and ip
code 5 from the joint table), its settled runs vint 0.7298 V; the loop closed after 10 reference cycles of warm-up on
one reference edge and ran 40 reference cycles at trap with 50 steps a VCO cycle: 629 device instances, 1706 s of wall
time (one core, beside the other benches). The divider leaves reset in Johnson state 1 (design review R23: its pins read the
ring one state ahead), so its first fb edge follows the 15th clock edge after release by 339 ps at tt (467 at ss_hot,
252 at ff_cold: the divider alone with its converter, its release swept over one ILFD period, a development study outside the tree), not the 16th by 480 ps. The bench closes at its
worst ILFD phase at release, the one that gives the latest first fb edge: the divider ignores a clock edge that comes
within its reset's recovery (71.9 ps after release at tt, 100.0 at ss_hot, 54.7 at ff_cold, found by bisection on
the converter and divider alone), so the bench shifts the reference until a clock edge falls 15 ps inside that window
(benches/lock.py says how; in this run the window was 73.4 ps and the reference shifted 208.5 ps). At tt the loop then
closed 120.2 ps late: first_lock 40.63 ps, first_lock_period 29.33 ppm, power 17.08 mW (the development run
build/sim-lock5-tt: 118.7 ps late, -40.9 ps at cycle 40, 40.49 ps). The same bench at ss_hot and ff_cold, each from its worst phase
(development runs build/sim-lock5-ss_hot and build/sim-lock5-ff_cold; first_lock is judged at tt only):

| Corner | Band | Closing error (worst phase) | Phase error at cycle 40 | Mean over the last 8 | Period error | Power |
|---|---|---|---|---|---|---|
| tt | 7 | +118.7 ps | -40.9 ps | 40.49 ps | 29.3 ppm | 17.08 mW |
| ss_hot | 4 | +276.0 ps | -62.5 ps | 61.63 ps | 70.7 ppm | 15.27 mW |
| ff_cold | 10 | +14.3 ps | -28.3 ps | 27.86 ps | 25.3 ppm | 19.01 mW |

Over every phase at release the closing error spans -179 to +125 ps at tt, -23 to +282 ps at ss_hot and -241 to
+9 ps at ff_cold (the divider alone, its release swept over one ILFD period in 7.8 ps steps, plus the bench's 30 ps
release after the reference edge): within about ±160 ps at tt, but the divider's delay moves by 215 ps over the
corners, so ss_hot closes up to 282 ps late and ff_cold up to 241 ps early. ss_hot from its worst phase ends at -62.5
ps at cycle 40, outside the 50 ps that design review R23 asks of that run (doc/review.md). The tail is not the closing
alone: ff_cold closes 14 ps late and still ends at -28.3 ps, because vint has to walk 9 to 23 mV from the settled
runs' value during the run (the RF chain's bias networks still settle after the 50 ns warm-up, design review R31).
doc/plots/lock_tt.png shows the phase error and vint per reference cycle of CI's run of d0b5107, drawn by benches/plot_lock.py from
its run folder (`make plot` draws it from a `make lock` run).

![lock at tt](doc/plots/lock_tt.png)

The loop bench (benches/loop.py, row model_match) fits the model at its corner (model/fit.py's measurements), finds
vint on the 6.40 GHz band from settled runs, releases the divider first and places the reference on its fb edge, so
that the whole transistor loop closes on a near-zero phase error; then it runs the loop twice side by side, the same
decks but for a 50 ps reference step 8 cycles after the close, and the model the same way, and compares each fb edge's
shift over the 20 edges from the step on. CI's run of d0b5107 (the three corners side by side, beside the lock bench
and the three ilfd benches):

| Corner | Band, ILFD code, ip code | vint (loop / model) | Phase error, last 8 cycles without the step (lock_corners) | Period error | Power | PFD gain near lock (integral / proportional) | model_match | Wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 7, 7, 5 | 0.7266 / 0.7266 V | 24.95 ps | 42.6 ppm | 17.07 mW | 1.28 / 1.05 | 8.16 % | 25.5 min (the two decks 13.6 min side by side) |
| ss_hot | 4, 4, 6 | 0.7083 / 0.7083 V | 39.44 ps | 27.3 ppm | 15.26 mW | 1.16 / 0.96 | 2.86 % | 25.2 min (13.4) |
| ff_cold | 10, 9, 4 | 0.6107 / 0.6107 V | 14.68 ps | 80.9 ppm | 19.01 mW | 1.05 / 1.03 | 9.93 % | 27.0 min (14.4) |

(CI's run of ce7f7a0, on the PFD before this one, gave 10.87 / 8.49 / 4.70 % with gains near lock of 1.85 / 1.74,
1.91 / 1.78 and 1.98 / 1.83.)

The whole transistor loop locks from near lock at every corner; the phase error over the last cycles is the tail of
the settled start (vint still moving towards its own lock point) plus the static phase (the pump bench's: 11.08 /
9.34 / 13.75 ps), not a loss of lock. The two decks of a corner agree to 0.0000 ps at every fb edge before the step
(pre_step_shift_ps).

The first runs (build/sim-loop1-*) missed the row at 26.86 / 33.36 / 25.86 %: the transistors answered the step about
1.8 times faster than the model. Cause: the PFD's gain near zero offset. Driving both pumps, the first PFD (a
three-gate reset loop) moved I (D + X tanh(D/x0)) of charge per cycle for an offset D, a gain of 1.7 to 2.0 near
lock: when the two edges were close, the later side's pulse ended early. fit.py measures that charge with the real PFD
and pumps and filter.va holds it (either sign); fit.py also moves the chosen bands' curves to the RF chain's settled
state (the short runs read them about 20 MHz high). The same gain put the loop's bandwidth at 10.0 to 12.1 MHz. The PFD
now takes its reset from the driven outputs (a five-stage loop: the later pulse reaches the rail at the pumps' gates
before the reset starts), and cp_prop has a sink servoed to its source and a stiffer dummy node: the gain near lock
is 0.96 to 1.05 on the proportional path, the bandwidth back inside its row, at the cost of a longer reset pulse
(143 / 198 / 106 ps, above design review R2's 100 / 150 ps) and a larger static phase. doc/failures.md has each step.

![loop bench: step responses](doc/plots/loop_step.png)

doc/plots/loop_step.png is drawn by benches/plot_loop.py from the loop_step.csv of CI's run of d0b5107 (`make plot-loop` draws it from a `make test` run in the tree).

The drawn ILFD core (doc/plots/ilfd_layout.png, drawn from build/layout/ilfd.gds by layout/plot.py in `make layout`):
589 × 145 µm, the bias left, the core mirrored about x = 0 with the tail shared alike by both sides, the L2 bank
right; MOS devices below the Metal4 channel, MIM capacitors and rppd resistors above; the coils stay pi models
outside, at its pins.

![drawn ILFD core](doc/plots/ilfd_layout.png)

### CI's profile (CI's run of d0b5107 on a clean clone, all benches side by side on 8 cores)

Wall time a run from the run folders' own figures (wall_s, or the files' times for the deck benches and for the loop
bench's decks); core-minutes count a bench's own parallel ngspice runs (the loop bench runs two at once for its decks).
Every bench ran faster here than in CI's run of c6b6795, whose figures stood in this table before (the lock bench 28.4
minutes against 41.7 on the same deck, the loop bench's decks 13.4 to 14.4 against 30.0 to 33.1): the machines differ,
and of design review R31's cuts only the ilfd bench's are made.

| Bench | What it runs | Wall time a corner | Core-minutes, all corners |
|---|---|---|---|
| lock | bias and RF chain band search, settled vint refinement, the divider's recovery window and a probe, then the whole transistor loop: 10 cycles of warm-up and 40 reference cycles (tt only) | 28.4 minutes | 28 |
| loop | the model's fit (every block, the settled bands, the PFD's gain), vint from settled runs, a start run (about 12 minutes in all), then two decks of the whole loop side by side and the model's two step runs | 25.2 to 27.0 minutes (the two decks 13.4 to 14.4 of them) | about 118 |
| ilfd | four 40 ns settle runs, 32 free-running runs and 32 four-step edge runs from their settled state, and 32 start-up runs (R21) from rest, on the drawn core with the bias cell and both converters | 29.4 to 30.6 minutes (the start-up runs 4.3 to 5.0 of them) | 90 |
| model | measure and fit, then 30 co-simulated cases from reset | 13.0 to 13.8 minutes | 40 |
| vco | 16 bands × 5 control points, the bias cell in the deck | 8.0 / 10.0 / 9.6 minutes at tt / ss_hot / ff_cold (the files' times) | 28 |
| vco_drift | 16 bands at -40 and 105 °C | 7.2 to 8.0 minutes | 23 |
| pump | VCO gain runs, then three closed-loop runs | 3.5 to 3.6 minutes | 11 |
| stress | bands 0 and 15 at vint 0.3 V and vdd - 0.3 V, RF chain with both converters | 1.1 to 1.2 minutes | 3.5 |
| div | the least ILFD swing (bands 0, 7 and 15 with the drawn core and both converters, 30 ns each), the VCO's top (one 11 ns run), then the converter and divider over an 80 ns chirp; 30 mismatch samples at ss_hot besides | 2.5 to 2.9 minutes a corner run; 2.3 to 3.0 a sample (build/sim-divmm-2, a development run) | about 90 |
| logic | Verilator build and 41 cases | under a minute | 1 |
| ilfd_core (signoff/ilfd.toml) | the drawn core alone, an input chirp up and one down; DRC, LVS and extraction | its spec rows 85 s, beside the main run | about 4 |
| set-up, make layout and the tests | the GDS, Magic's extraction through signoff, the fingers merged, the plot; 151 tests and 1 listed miss | about 2.3 minutes (pytest 1.9) | |
| faults | stress and pump faults at every corner, two logic faults | 7.2 minutes in all, after the benches | |

The main run's benches took 51.6 minutes for about 435 core-minutes: the longest (the lock bench, the three loop
benches and the three ilfd benches) start first and set the first 35 minutes, the model, div and vco_drift benches and
the div bench's 30 samples the rest. With the faults and the set-up, 60.9 of CI's 120 minutes, within the 100 the
project keeps to. CI's run of c6b6795 (before the ilfd bench's real loads and settled starts) took 85.7 minutes on the
machine of that day, so the room rests partly on the machine; the noise, outbuf and flow benches still to come need the rest of design review R31's
cuts (settled starts in the div swing runs, the other RF benches and the lock and loop decks).

### Block figures (block benches, `signoff sim signoff/mystrobe.toml BENCH --corner C`, tt / ss_hot / ff_cold)

| Block | Bench | Figure |
|---|---|---|
| bias | bias_dc | ib_vco 50.0 / 54.9 / 47.7 µA; ib_cpp 50.05 / 42.6 / 58.9 µA; Ip·Rp 6.015 / 5.710 / 6.316 V (5·vdd within 0.25 %); taps vlo 0.337 / 0.320 / 0.353 V, vhi 0.868 / 0.825 / 0.911 V; vcm buffered, 107 / 154 / 77 Ω; 0.78 / 0.69 / 0.89 mW; off with en low 15 / 92 / 3 nW (build/sim-pump-33-*) |
| pfd | pfd_tr, loaded by the real pumps | reset pulse 143.3 / 198.0 / 106.1 ps (above design review R2's 100 / 150 ps: the reset waits for both driven outputs, so that the PFD is linear near lock); net width at ±20 ps against ±200 ps 0.984 / 0.973 / 0.998 of its slope; rise skew -0.48 / -0.68 / -0.29 ps, fall skew -1.88 / -2.38 / -1.58 ps; swing at the pumps' gates 103.1 / 103.3 / 103.0 % of vdd; cp_int's net charge at zero offset +10.2 / +9.7 / +8.6 ps of Ii; PFD with the pumps' bias 1.64 / 1.50 / 1.81 mW (development runs build/sim-pfd_tr-3-tt, -ss_hot, -ff_cold) |
| cp_int, cp_prop | pump_dc, pump_tr | integral up/down mismatch over vint 0.3 V to vdd - 0.3 V 1.04 / 1.31 / 2.47 %; Ii 83.4 / 80.3 / 87.3 µA; Ip (code 7) up 512 / 504 / 525 µA, down 516 / 507 / 531 µA (the sink servoed to the source); off (both pumps) 87 / 511 / 27 nA; cp_int 0.19 / 0.17 / 0.21 mW, cp_prop 1.07 / 0.99 / 1.17 mW (development runs build/sim-pump_dc-3-*, build/sim-pump_tr-3-*) |
| vco, coil_vco, vco_buf | vco | 6.4 GHz band 7 / 4 / 10; Kvi 251 / 259 / 252 MHz/V and Kvp 130.5 / 135.0 / 134.0 MHz/V on it (Kvp at vprop = vdd/2 ± 0.1 V); VCO 3.90 / 3.52 / 4.34 mW, buffer 3.50 / 2.88 / 3.91 mW; least buffer swing 0.398 / 0.349 / 0.398 V a side (build/sim-rfvco-15, -16, -17) |
| ilfd, coil_ilfd | ilfd, on the drawn core | injector gate 0.289-0.297 / 0.206-0.213 / 0.395-0.400 V; replica headroom 0.300 / 0.214 / 0.403 V (≥ 0.2 V, R15; schematic 0.312 / 0.222 / 0.418 V); tank common mode 0.766 / 0.687 / 0.849 V; 2.52 / 2.20 / 2.84 mW; free-running 80 to 110 MHz (output) lower than the schematic at codes 0 to 7, the tank's extracted wiring (build/sim-lay-ilfd-2, -3, -4) |
| c2c, tspc_div16 | div_tr at tt (build/sim-div_tr5-tt, a development run); div at every corner | converter at 3.2 GHz, 150 mV a side into 100 fF: duty 50.86 %, 258.8 ps, 2.37 mW, 0.25 mW with en low (four feedback resistors); divider (toggle flop, half-rate ring and shadows, its pins read one state ahead so that it leaves reset in state 1, design review R23): fb period 5.000 ns, duty 50.3 %, fb 341 ps after the 15th clk rise after release (479 ps after the 16th before the preset, build/sim-c2c-7), 0.88 mW; from the slowest illegal state legal within 7 clocks; at 4 GHz fb period 4.000 ns. Margin above the highest clock it can see: see div_margin above |

`doc/failures.md` keeps each design failure met with its cause and fix, and `doc/review.md` maps each finding of
the design reviews (R1 to R21) and each case of the second review to its test or run.

## Commands

On a fresh machine with this image (ngspice, Verilator, OpenVAF, KLayout, `signoff` and the kit in $PDK_ROOT), two
commands do all the set-up, in this order:

    bash .ci/run   # installs what the project imports (apt: make, python3, gcc, g++, patch; pip: pytest,
                   # matplotlib, numpy) and runs `make test`, the tests and both sign-off runs (about 90 minutes)
    make           # the main job: the drawn core when missing, the lock bench at tt and doc/plots/lock_tt.png

The other commands:

    make lock   # the lock bench at tt alone (whole transistor loop, closed at its worst ILFD phase)
    make plot-loop  # doc/plots/loop_step.png from the loop bench's three runs of a `make test` in this tree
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
`benches/` the plain decks and the command benches' scripts (lock, loop, stress, vco_drift, ilfd, ilfd_core, pump, div,
the shared ngspice runner spice.py; `logic/` the logic's bench); `layout/` the ILFD core's klayout.db script
(ilfd.py), the extraction's finger merge (pex.py) and the plot (plot.py); `rtl/` the logic, one module a file, its register map in rtl/README.md and the generated joint
table; `fw/` the C bring-up and its register header; `model/` the Verilog-A model, its fit (the model bench),
the co-simulation harness (`cosim/`, `harness.py`), the table's generator and the table, and the behavioural
stand-ins the loop was first closed on; `signoff/` the configuration, the drawn core's own configuration (ilfd.toml), the copy of the locked
limits, the pending list; `doc/` the review table, the design failures, plots; `tests/` the project's own tests, their
cases and the planted faults (`tests/faults/`).
