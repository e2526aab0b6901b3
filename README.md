# mystrobe

mystrobe is a 6.4 GHz LC integer-N dual-path charge-pump PLL on IHP SG13G2 1.2 V that gives a DRAM PHY
its differential 3.2 GHz clock. A 200 MHz reference drives a tri-state PFD and two charge pumps: an
integral pump into a 30 pF capacitor (vint) and a proportional pump into Rp and Cp (vprop), each steering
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
50 ps reference step; the lock bench closes the whole transistor loop at its worst ILFD phase at release. The
PHY's converter drives an output driver (outdrv) whose duty-cycle loop holds each side at 50 % under mismatch (the
outbuf bench, row duty). The logic goes through OpenROAD (flow/, ORFS on the kit's platform and Liberty) to a block
that the kit's DRC and LVS judge clean (the flow bench). The noise budget (model/noise.py, the noise bench) estimates
the jitter from each source's phase noise: the VCO through its impulse sensitivity function and .noise over its
cycle, the pumps, bias, PFD, divider, ILFD, converter, a stated reference and a stated supply noise, each shaped by
the loop measured in the same run. doc/datasheet.md is what a PHY team integrates from.

```
              +-----+ up/dn +---------+ vint ----------------------------------------+
 ref -------->| PFD |--+--->| cp_int  |------+                                      | (ILFD tracks)
 200 MHz  +-->+-----+  |    +---------+      v                                      v
          |            |    +---------+vprop+---------+ 6.4 GHz +-------+ AC  +----------+ 3.2 GHz +-----+
          |            +--->| cp_prop |---->|   vco   |-------->|vco_buf|---->|   ilfd   |---+---->| c2c |--> outdrv --> outp/outn
          |                 +---------+     | 4b MIM  |         +-------+ inj +----------+   |     +-----+  (duty loop)  (PHY)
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
committed). CI's run on a clean clone of eaaff5a (`bash .ci/run`, an empty HOME, CI=true, on an otherwise idle
machine; the clone had no copy of shared/ beside it, so signoff's lock check there read N/A, and `signoff lock` in this
tree reads LOCK PASS) ended SIGNOFF OPEN for signoff/mystrobe.toml, exit 0 (29 of 31 rows met; the two failing rows,
bandwidth and vco_drift_room, are on signoff/pending; the four planted faults were caught), and SIGNOFF PASS for
signoff/ilfd.toml (the drawn core alone); the project's tests gave 239 passed. The whole run took 67.4 minutes of wall
time on this 8-core machine (18:29:06 to 19:36:29 UTC): the set-up, `make layout` and the tests about 2.5 minutes,
the main run's benches 57.2 minutes (3430 s), the faults' reruns 8.0 minutes (479 s); signoff/ilfd.toml ran beside
it. The development runs named below of the session of eaaff5a (build/sim-noise8-tt, build/sim-obmm3,
build/sim-obnom-*, build/sim-obtank-*, build/sim-lockob-tt, build/sim-flow-2, build/sim-logic-f3, build/sim-model-f2,
build/sim-vco-sheet-*, build/sim-power-sheet-*, build/sim-power-od-*) were made in helpers' worktrees or in this tree
and copied into this tree's build/; the older ones are named as their sessions printed them.
Every figure below with no other run named comes from that run. Limits are the specification's.

| Row | Limit | Figure (tt / ss_hot / ff_cold) | Run | Status |
|---|---|---|---|---|
| first_lock (lock.phase_err_ps) | ≤ 50 ps at tt | 28.34, closed at the worst ILFD phase 85.6 ps late, the whole loop started from the RF chain's settled state (R31), the divider with its release synchroniser and retiming flop (design review R23, third try; 49.31 in CI's run of daa8770, closed 119.4 ps late) | lock bench in CI's run of eaaff5a, on the drawn ILFD core (28.34 in CI's run of a9aeb5f) | met |
| first_lock_period (lock.period_err_ppm) | ≤ 500 ppm at tt | 30.19 (30.22 in CI's run of a9aeb5f) | same run | met |
| power (lock.power_mw) | ≤ 36 mW at tt | 18.75 with the output driver (outdrv) in the top (17.34 without it, CI's run of a9aeb5f) | same run | met |
| vco_fmin (vco.fmin_ghz) | ≤ 6.24 GHz | 5.762 / 5.516 / 6.012, every point from a settled start (R31; 5.785 / 5.545 / 6.030 unsettled, in CI's run of d0b5107) | vco bench in CI's run of eaaff5a, the bias cell in the deck | met on the schematic |
| vco_fmax (vco.fmax_ghz) | ≥ 6.56 GHz | 7.019 / 6.788 / 7.250 (7.034 / 6.802 / 7.264 unsettled) | same runs | met on the schematic |
| vco_overlap (vco.overlap_pct) | ≥ 30 % | 53.8 / 43.4 / 61.5 (49.4 / 36.6 / 59.2 unsettled) | same runs | met on the schematic |
| vco_dead_points (project row, design review R29) | 0 points | 0 / 0 / 0 (every one of the 80 points measured) | same runs | met |
| device_stress (stress.worst_v) | ≤ 1.6 V | 1.4225 / 1.3540 / 1.4854, the worst runs read at the end of each band's 40 ns settle run (R31; 1.403 / 1.354 / 1.468 from 14 ns runs before) | stress bench in CI's run of eaaff5a, the drawn ILFD core, both converters and the divider's clock load of 48 fF a side in it (25 fF before R23's third try; the figures did not move) | met |
| ilfd_margin (ilfd.margin_mhz) | ≥ 40 MHz | 45.68 / 43.18 / 48.37: per band and edge the smaller of the law's margin and the step beyond the edge at which the run saw the ILFD divide (design review R24), set at every corner by band 0's high edge, direct (the law's least 425.0 / 250.6 / 634.6, band 15 high); the ILFD fed by the bias cell and loaded by both real converters (design review R28), its free and edge runs from settled starts (R31); 43.807 at tt before both (build/sim-ilfdR24-tt) | ilfd bench in CI's run of eaaff5a, on the drawn core's extraction (the converters loaded with the divider's 48 fF a side; the figures did not move) | met, with a few MHz of room by construction (the direct step is about 50 MHz nominal): 3.2 MHz at ss_hot |
| ilfd_start_mode (project row, design review R21) | 0 runs in the wrong mode | 0 / 0 / 0 of 32 | ilfd bench's start-up runs in CI's run of eaaff5a, on the drawn core, the bias cell and both converters | met |
| ilfd_core_range (signoff/ilfd.toml, the drawn core alone) | ≥ 300 MHz | 828.6 / 473.9 / 1114 | `signoff run signoff/ilfd.toml` in CI's run of eaaff5a: SIGNOFF PASS (DRC, LVS and extraction passed) | met |
| ref_spur (pump.spur_dbc) | ≤ -40 dBc | -63.74 / -67.26 / -60.95, with the VCO's gains from a settled start (Kvp 129 to 147 MHz/V; the unsettled runs read 59 to 70 and gave -67.6 / -76.5 / -59.8) | pump bench in CI's run of eaaff5a (the same figures as CI's run of a9aeb5f) | met |
| static_phase (pump.static_phase_ps) | ≤ 40 ps | 10.80 / 9.18 / 13.08 | same runs | met |
| bandwidth (model.bw_mhz) | 3.75–6.25 MHz | 6.447 / 4.881 / 5.957 (worst of the 6.24, 6.40, 6.56 GHz bands), every band's curve from a settled start (R31): at tt the 6.56 GHz target now takes band 4 at vint 0.514 V, where Kvi is 414 MHz/V (band 5 at 0.757 V before, 198 MHz/V); 5.503 / 4.419 / 5.738 in CI's run of daa8770 from the unsettled curves | model bench in CI's run of eaaff5a (the same figures as CI's run of a9aeb5f) | **not met** at tt (pending: the varactors' C-V step, design review R22, and a band choice that weighs the lock vint, R33) |
| peaking (model.peaking_db) | ≤ 1.5 dB | 1.390 / 0.912 / 1.416 (1.064 / 1.005 / 1.457 in CI's run of daa8770) | same runs | met |
| lock_time (model.lock_us) | ≤ 10 µs | 6.3196 / 6.3196 / 6.3196, the logic with the flow's register stages (6.3145 in CI's run of a9aeb5f; worst of 195, 200, 205 MHz × 8 closing phases; at tt the 200 MHz cases end on band 6 or 7 with the start phase, at ss_hot the 195 MHz cases on band 5 or 6: near-ties of the band search, the harness judging the closing phases band by band) | same runs | met |
| oob_cases, oob_false_locks, oob_missed_flags | ≥ 5, 0, 0 | 5, 0, 0 at each corner | same runs | met |
| div_margin (project row, design review R16) | ≥ 15 % | ≥ 40 / 21.36 / ≥ 40 (40: the chirp's top), with the release synchroniser and the retiming flop of R23's third try (35.02 at ss_hot before it), the converter driven at the least ILFD swing the bench measures on the drawn core with both converters from a settled start (R31), 0.306 / 0.309 / 0.289 V a side (band 15, ILFD code 13) | div bench in CI's run of eaaff5a (the same figures as CI's run of a9aeb5f) | met |
| div_margin_mismatch (project row, R16) | ≥ 15 %, 30 samples at ss_hot | 19.28 to 23.39, none below 15, each sample at its own least swing (29.39 to 40 before R23's third try) | div bench in CI's run of eaaff5a (the same figures as CI's run of a9aeb5f) | met |
| logic_failures, logic_cases (logic.*) | 0, ≥ 20 | 0, 41 | logic bench in CI's run of eaaff5a (the same figures as CI's run of a9aeb5f) | met |
| vco_drift_room (project row, second review case 2) | ≥ 0 MHz | -26.57 / -19.07 / -30.00 from settled starts (two settle runs a temperature, R31; -47.92 / -27.03 / -54.75 unsettled in CI's run of d0b5107) with the bias cell's own currents in the bench (design review R28: they rise about 1.7 times from -40 to 105 C); the shorter side -52.57 / -44.22 / -52.10 (development runs build/sim-svd2-*) | vco_drift bench in CI's run of eaaff5a (the same figures as CI's run of a9aeb5f) | **not met** (pending: the VCO's tail bias follows the beta multiplier's temperature coefficient; the RF chain's issue) |
| jitter (stretch jitter_stretch) | ≤ 1.5 ps (1.2) at tt | 0.2907, an estimate: VCO 0.165, bias cell 0.139, cp_int 0.137, supply 0.090 (at a stated 20 nV/√Hz), cp_prop 0.084, Rp 0.034, reference 0.033 (a stated crystal-oscillator profile), PFD 0.024, divider 0.024, ILFD 0.022, output converter 0.014 ps (the sources' shares from the development run build/sim-noise8-tt, whose total is the same) | noise bench in CI's run of eaaff5a | met, and the stretch row met |
| model_match (loop.step_mismatch_pct) | ≤ 20 % | 4.371 / 4.077 / 8.585 (4.373 / 4.080 / 8.586 in CI's run of a9aeb5f; 4.414 / 2.220 / 9.476 in CI's run of daa8770; 26.86 / 33.36 / 25.86 before the model held the PFD's gain near lock, build/sim-loop1-*) | loop bench in CI's run of eaaff5a | met |
| lock_corners (loop.phase_err_ps) | ≤ 50 ps, every corner | 25.47 / 29.42 / 15.72: the whole transistor loop from the RF chain's settled state, without the step, mean magnitude over its last 8 cycles, with R23's retiming flop (38.44 / 51.33 / 32.21 in CI's run of daa8770) | same runs | met |
| lock_corners_period (loop.period_err_ppm) | ≤ 500 ppm, every corner | 32.6 / 37.5 / 26.4 | same runs | met |
| duty (stretch) | 48–52 %, 30 samples | 48.80 to 50.84 over the 30 samples at tt, the output converter into the output driver (outdrv) with its duty-cycle loop, at 3.12 and 3.28 GHz into 100 fF a side, driven by the ILFD tank's waveform at its least swing; signoff runs a row's samples at the typical corner when the row names no corners; 30 samples at each corner in the development run build/sim-obmm3: 48.80..50.84 / 48.58..50.87 / 49.38..51.10 (the output converter alone, build/sim-obmm: 50.59..52.14 / 49.61..53.21 / 50.07..51.35, 7 of 90 outside) | outbuf bench in CI's run of eaaff5a | met (stretch) |
| flow_setup, flow_hold, flow_drc, flow_lvs | ≥ 0 ns, ≥ 0 ns, 0, 0 | +0.326 ns at the slow corner (ref at 4.8 ns, fb at 4.5 ns), +0.0528 ns at the fast corner, 0 DRC items (the kit's run_drc.py, deep, on the filled GDS), 0 LVS mismatches (the kit's run_lvs.py, 3,396 cells) | flow bench in CI's run of eaaff5a | met |

The lock run named above is the lock bench in CI's run of eaaff5a (`make lock` runs the same bench alone; it chose the same band and vint, shifted the reference by the same 13.7 ps and printed the same phase error as CI's run of a9aeb5f, whose wall time and device count are below; the output driver now adds its devices):
the drawn ILFD core's extraction, the joint table measured on it. A 150 ns settle run of the bench's VCO deck (the
bias cell, VCO, buffer and ILFD) hands 29 slow nodes (the AC-coupled gates, bias and mirror nodes, the VCO's centre
tap and the ILFD's outputs) to the settled vint refinement (25 ns runs) and to the whole loop (design review R31).
The band search chose band 7 (ILFD code 7 from the joint table, ip code 4), vint 0.7375 V; the loop closed after 3
reference cycles of warm-up on one reference edge and ran 40 reference cycles at trap with 50 steps a VCO cycle:
663 device instances, 1358 s of wall time (one core, beside the other benches). The divider (design review R23, third
try) leaves reset in Johnson state 3 behind a release synchroniser S, a TSPC flop on clk that samples rstb, so a
clock edge is counted from about 0 ps after release (73 ps through the toggle flop's own reset before); fb comes from a
full-rate retiming flop R that takes the ring's last node at the clk edge two periods after the ring moves, its
first stage the mux and its output stage fb itself: fb follows the 16th clock edge after release by 71 ps at tt
(98 at ss_hot, 52 at ff_cold: the divider alone with its converter, a development study outside the tree), where it
followed the 15th by 339 / 467 / 252 ps. The bench closes at its worst ILFD phase at release, the one that gives the
latest first fb edge: it shifts the reference until a clock edge falls 15 ps inside the divider's recovery window
(benches/lock.py says how; here the reference shifted 13.7 ps). At tt the loop closed 85.6 ps late: first_lock
28.34 ps, first_lock_period 30.22 ppm, power 17.34 mW. The same bench at ss_hot and ff_cold, each from its worst phase
(development runs build/sim-lock-r23c-ss_hot and build/sim-lock-r23c-ff_cold of the merged divider; first_lock is
judged at tt only):

| Corner | Band, ip code | Closing error (worst phase) | Phase error at cycle 40 | Mean over the last 8 | Period error | Power |
|---|---|---|---|---|---|---|
| tt | 7, 4 | +85.6 ps | -28.8 ps | 28.34 ps | 30.2 ppm | 17.34 mW |
| ss_hot | 4, 5 | +112.9 ps | -34.7 ps | 34.23 ps | 30.3 ppm | 15.49 mW |
| ff_cold | 10, 3 | +68.1 ps | -28.1 ps | 28.60 ps | 23.5 ppm | 19.32 mW |

Every corner ends within the 50 ps that design review R23 asks of these runs (from the settled start before the third
try: -49.7 / -72.5 / -33.9 ps at cycle 40, build/sim-lock6-*). Over every phase at release the closing error spans
-214 to +99 ps at tt, -186 to +127 ps at ss_hot and -230 to +82 ps at ff_cold (the divider alone, its release swept
over one ILFD period, plus the bench's 30 ps release after the reference edge; -179..+125, -23..+282 and -241..+9
before): the window is one clk period wide, and the corner spread of clk-to-fb (46 ps, was 215) sets where it lies,
so its early end stays beyond the ±160 ps of R23 at every corner (the preset moves it only by whole clk periods). The
retiming flop costs the divider's speed (div_margin 21.36 % at ss_hot, was 35.02) and clock load (48 fF a side, was
25); doc/failures.md has the three tries.
doc/plots/lock_tt.png shows the phase error and vint per reference cycle of CI's run of eaaff5a, drawn by benches/plot_lock.py from
its run folder (`make plot` draws it from a `make lock` run).

![lock at tt](doc/plots/lock_tt.png)

The loop bench (benches/loop.py, row model_match) fits the model at its corner (model/fit.py's measurements), finds
vint on the 6.40 GHz band from settled runs, releases the divider first and places the reference on its fb edge, so
that the whole transistor loop closes on a near-zero phase error; then it runs the loop twice side by side, the same
decks but for a 50 ps reference step 8 cycles after the close, and the model the same way, and compares each fb edge's
shift over the 20 edges from the step on. Both decks start from the RF chain's settled state (the lock bench's settle
run and hand-over, design review R31) after 5 ns of warm-up (was 30). CI's run of a9aeb5f (the three corners side by
side, beside the lock bench and the three ilfd benches; CI's run of eaaff5a, with the output driver in the top, gave
lock_corners 25.47 / 29.42 / 15.72 ps, model_match 4.371 / 4.077 / 8.585 % and took 28.3 / 26.5 / 28.4 minutes a
corner, the pool fuller with the new benches):

| Corner | Band, ILFD code, ip code | vint (loop / model) | Phase error, last 8 cycles without the step (lock_corners) | Period error | Power | PFD gain near lock (integral / proportional) | model_match | Wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 7, 7, 4 | 0.7425 / 0.7425 V | 25.46 ps | 32.6 ppm | 17.34 mW | 1.30 / 1.05 | 4.37 % | 20.9 min (the two decks 11.1 min side by side) |
| ss_hot | 4, 4, 5 | 0.7226 / 0.7226 V | 29.42 ps | 37.5 ppm | 15.49 mW | 1.21 / 0.95 | 4.08 % | 20.6 min (11.1) |
| ff_cold | 10, 9, 3 | 0.6193 / 0.6193 V | 15.69 ps | 26.3 ppm | 19.32 mW | 1.05 / 1.03 | 8.59 % | 21.6 min (11.4) |

The model's vint is now the loop's: fit.py's chosen bands come from settled points (R31), and the loop bench's own
settled run confirms it within 0.6 MHz.
(CI's run of ce7f7a0, on the PFD before this one, gave 10.87 / 8.49 / 4.70 % with gains near lock of 1.85 / 1.74,
1.91 / 1.78 and 1.98 / 1.83.)

The whole transistor loop locks from near lock at every corner: from the settled start and with R23's retiming flop
its phase error over the last cycles is 16 to 29 ps (32 to 51 ps in CI's run of daa8770, before the flop, when
lock_corners missed at ss_hot), against the pump bench's static phase of 10.80 / 9.18 / 13.08 ps; design review R32
asks for the rest of this offset's explanation in the corners' issue. The two decks of a corner agree to 0.0000 ps at every fb edge before the step (pre_step_shift_ps).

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

doc/plots/loop_step.png is drawn by benches/plot_loop.py from the loop_step.csv of CI's run of eaaff5a (`make plot-loop` draws it from a `make test` run in the tree).

The drawn ILFD core (doc/plots/ilfd_layout.png, drawn from build/layout/ilfd.gds by layout/plot.py in `make layout`):
589 × 145 µm, the bias left, the core mirrored about x = 0 with the tail shared alike by both sides, the L2 bank
right; MOS devices below the Metal4 channel, MIM capacitors and rppd resistors above; the coils stay pi models
outside, at its pins.

![drawn ILFD core](doc/plots/ilfd_layout.png)

### CI's profile (CI's run of eaaff5a on a clean clone, all benches side by side on 8 cores)

Wall time a run from the run folders' own figures (wall_s, or the files' times for the deck benches); core-minutes
add a bench's runs (the loop bench also runs its two decks side by side, whose second deck's time is not read here:
its figure is the walls plus the a9aeb5f share of 11 minutes a corner). Every RF bench starts settled (R31).

| Bench | What it runs | Wall time a corner | Core-minutes, all corners |
|---|---|---|---|
| lock | a 150 ns settle run of the VCO deck, band search, settled vint refinement (25 ns runs), the divider's recovery window and a probe, then the whole transistor loop from the settled state: 3 cycles of warm-up and 40 reference cycles (tt only) | 31.2 minutes (22.6 in CI's run of a9aeb5f) | 31 |
| loop | the model's fit, vint checked by a settled run, a start run, then two decks of the whole loop side by side and the model's two step runs | 28.3 / 26.5 / 28.4 minutes | about 116 |
| ilfd | four 40 ns settle runs, 32 free-running and 32 edge runs from their settled state, 32 start-up runs (R21), on the drawn core with the bias cell and both converters | 31.5 / 31.6 / 32.5 minutes | 96 |
| model | measure and fit from settled starts, then 30 co-simulated cases from reset | 13.0 / 12.6 / 12.7 minutes | 38 |
| vco | one settle run a corner, then 16 bands × 5 control points of 7 ns | about 6.1 / 5.2 / 8.1 minutes (the files' times) | 19 |
| vco_drift | two settle runs a temperature, 16 bands at -40 and 105 °C | 6.0 / 5.8 / 6.3 minutes | 18 |
| pump | one 40 ns settle run, the VCO gain runs, three closed-loop runs | 3.3 / 3.2 / 3.3 minutes | 10 |
| stress | bands 0 and 15, a 40 ns settle run and a 5 ns run each, RF chain with both converters | 2.5 / 2.3 / 2.6 minutes | 7 |
| div | the least ILFD swing, the VCO's top, then the converter and divider over an 80 ns chirp; 30 mismatch samples at ss_hot besides | 3.7 / 3.1 / 3.4 minutes a corner run; 3.1 a sample | about 103 |
| noise | the pumps', bias cell's and PFD's runs, the VCO on the 6.40 GHz band (Kvi, Kvp, pushing), 40 charge kicks and .noise at 32 points of the cycle, the ILFD driven and free at two supplies, the converter (tt only) | about 3.5 minutes | 4 |
| outbuf | the output converter and driver on the ILFD tank's waveform at 3.12 and 3.28 GHz; 30 mismatch samples at tt (the row's samples) | 16 s a sample | 8 |
| flow | ORFS (synthesis to a routed GDS, one thread), final timing, the kit's fill, DRC and LVS (no corners) | 21.9 minutes (ORFS 738 s, DRC 451 s, LVS 90 s, fill 28 s) | 22 |
| logic | Verilator build and 41 cases | under a minute | 0.3 |
| ilfd_core (signoff/ilfd.toml) | the drawn core alone, an input chirp up and one down; DRC, LVS and extraction | beside the main run | about 4 |
| set-up, make layout and the tests | the GDS, Magic's extraction through signoff, the fingers merged, the plot; 239 tests | about 2.5 minutes (pytest 2.0) | |
| faults | stress and pump faults at every corner, two logic faults | 8.0 minutes in all, after the benches | |

The main run's benches took 57.2 minutes (3430 s; 42.2 in CI's run of a9aeb5f) for about 475 core-minutes. The
flow bench sets the end: its rows stand last in the locked file, so signoff starts it only when a core frees, about
35 minutes in (19:06:38), and it ran 21.9 minutes to 19:28:29. With the faults and the set-up, 67.4 of CI's 120
minutes, within the 100 the project keeps to.

### Block figures (block benches, `signoff sim signoff/mystrobe.toml BENCH --corner C`, tt / ss_hot / ff_cold)

| Block | Bench | Figure |
|---|---|---|
| bias | bias_dc | ib_vco 50.0 / 54.9 / 47.7 µA; ib_cpp 50.05 / 42.6 / 58.9 µA; Ip·Rp 6.015 / 5.710 / 6.316 V (5·vdd within 0.25 %); taps vlo 0.337 / 0.320 / 0.353 V, vhi 0.868 / 0.825 / 0.911 V; vcm buffered, 107 / 154 / 77 Ω; 0.78 / 0.69 / 0.89 mW; off with en low 15 / 92 / 3 nW (build/sim-pump-33-*) |
| pfd | pfd_tr, loaded by the real pumps | reset pulse 143.3 / 198.0 / 106.1 ps (above design review R2's 100 / 150 ps: the reset waits for both driven outputs, so that the PFD is linear near lock); net width at ±20 ps against ±200 ps 0.984 / 0.973 / 0.998 of its slope; rise skew -0.48 / -0.68 / -0.29 ps, fall skew -1.88 / -2.38 / -1.58 ps; swing at the pumps' gates 103.1 / 103.3 / 103.0 % of vdd; cp_int's net charge at zero offset +10.2 / +9.7 / +8.6 ps of Ii; PFD with the pumps' bias 1.64 / 1.50 / 1.81 mW (development runs build/sim-pfd_tr-3-tt, -ss_hot, -ff_cold) |
| cp_int, cp_prop | pump_dc, pump_tr | integral up/down mismatch over vint 0.3 V to vdd - 0.3 V 1.04 / 1.31 / 2.47 %; Ii 83.4 / 80.3 / 87.3 µA; Ip (code 7) up 512 / 504 / 525 µA, down 516 / 507 / 531 µA (the sink servoed to the source); off (both pumps) 87 / 511 / 27 nA; cp_int 0.19 / 0.17 / 0.21 mW, cp_prop 1.07 / 0.99 / 1.17 mW (development runs build/sim-pump_dc-3-*, build/sim-pump_tr-3-*) |
| vco, coil_vco, vco_buf | vco | 6.4 GHz band 7 / 4 / 10; Kvi 274 / 283 / 268 MHz/V and Kvp 137.5 / 137.4 / 139.7 MHz/V on it (Kvp at vprop = vdd/2 ± 0.1 V), from the settled start (251 / 259 / 252 and 130.5 / 135.0 / 134.0 unsettled); VCO 3.86 / 3.76 / 4.13 mW, buffer 3.47 / 3.06 / 3.71 mW; least buffer swing 0.391 / 0.359 / 0.386 V a side (CI's run of daa8770) |
| ilfd, coil_ilfd | ilfd, on the drawn core | injector gate 0.289-0.297 / 0.206-0.213 / 0.395-0.400 V; replica headroom 0.300 / 0.214 / 0.403 V (≥ 0.2 V, R15; schematic 0.312 / 0.222 / 0.418 V); tank common mode 0.766 / 0.687 / 0.849 V; 2.52 / 2.20 / 2.84 mW; free-running 80 to 110 MHz (output) lower than the schematic at codes 0 to 7, the tank's extracted wiring (build/sim-lay-ilfd-2, -3, -4) |
| c2c, tspc_div16 | div_tr at tt (build/sim-div_tr-r23c-tt, a development run of a9aeb5f's divider); div at every corner | converter at 3.2 GHz, 150 mV a side into 100 fF: duty 50.86 %, 258.8 ps, 2.37 mW, 0.25 mW with en low (four feedback resistors); divider (toggle flop, half-rate ring and shadows, its pins read two states ahead so that it leaves reset in state 3, a release synchroniser and a full-rate retiming flop for fb, design review R23): fb period 5.000 ns, duty 50.0 %, 73 ps after the 16th clk rise after release (341 ps after the 15th before the retiming flop, build/sim-div_tr5-tt; 479 ps after the 16th before the preset, build/sim-c2c-7), 0.98 mW (0.88 before); from the slowest illegal state legal within 7 clocks. Clock load 27.75 um of clocked gate, about 48 fF a side (14 um before). Margin above the highest clock it can see: see div_margin above |
| outdrv | outbuf at every corner (build/sim-obnom-tt, -ss_hot, -ff_cold; build/sim-obmm3 for the 30 samples a corner) | the output driver after the PHY's converter, a duty-cycle loop a side (a starved-fall inverter, a sharp sense copy averaged into a two-stage integrating OTA against 0.5025 vdd): nominal duty 49.92 / 49.80 / 50.31 %, about 140 ps from the converter to the pin at tt, 2.23 / 1.74 / 2.64 mW at 3.12 GHz into 100 fF a side (the output converter then 1.53 / 1.26 / 1.82 mW), 15 nA with en low; from the operating point its output holds high for about 30 ns at ss_hot and its duty settles by 45 ns (the bench deck of build/sim-ob-lead-ss_hot rerun by hand without its .ic for 150 ns) |
| the logic | flow (build/sim-flow-2) | ORFS on the kit's Liberty, slow and fast corners: 3,396 cells (fillers aside), 64,085 µm² of cells on a 457 × 457 µm die that holds a 65 µm margin for the kit's fill (61 % utilisation inside it), 12.3 mW at the slow corner with OpenSTA's default activity (no simulated activity); worst setup path band[0] to inj_bias[1], worst hold path a synchroniser's stage |
| the whole top, by block | power_split, by hand (build/sim-power-od-tt, -ss_hot, -ff_cold) | 18.31 / 15.10 / 20.92 mW in all over 4 reference cycles after 10 ns from the operating point, the loop near lock: doc/datasheet.md section 6 gives every block (the output driver's loop is not yet settled in that window) |

`doc/failures.md` keeps each design failure met with its cause and fix, and `doc/review.md` maps each finding of
the design reviews (R1 to R31) and each case of the second review to its test or run.

## Commands

On a fresh machine with this image (ngspice, Verilator, OpenVAF, KLayout, `signoff` and the kit in $PDK_ROOT), two
commands do all the set-up, in this order:

    bash .ci/run   # installs what the project imports (apt: make, python3, gcc, g++, patch; pip: pytest,
                   # matplotlib, numpy) and runs `make test`, the tests and both sign-off runs (about 70 minutes)
    make           # the main job: the drawn core when missing, the lock bench at tt and doc/plots/lock_tt.png

The other commands:

    make lock   # the lock bench at tt alone (whole transistor loop, closed at its worst ILFD phase)
    make plot-loop  # doc/plots/loop_step.png from the loop bench's three runs of a `make test` in this tree
    make layout # the drawn ILFD core: build/layout/ilfd.gds, its extraction, doc/plots/ilfd_layout.png
    make test   # what CI runs: make layout, the project's tests (pytest), then `signoff run` of
                # signoff/mystrobe.toml and, beside it, of signoff/ilfd.toml (the drawn core alone)
    python3 model/make_table.py --ilfd RUN --vco RUN   # the joint table from an ilfd and a vco run at tt
    make -C fw test                                    # the C bring-up against a fake register file
    make plot-noise # doc/plots/phase_noise_tt.png from a noise bench run (NOISERUN=its folder)
    make plot-vco   # three vco bench runs, then doc/plots/vco_tuning.png (about 15 minutes of one core)
    make datasheet LABEL="CI's run of COMMIT"   # doc/datasheet.md's row and reach tables from a `make test`'s reports
    signoff sim signoff/mystrobe.toml power_split --corner tt   # the top's power by block (about 2 minutes)
    signoff sim signoff/mystrobe.toml flow --out build/sim-flow # the logic's flow, DRC and LVS (about 22 minutes)

`make test` fails on SIGNOFF FAIL (or no verdict) in either configuration or a failed test and prints
`signoff/pending`, the one list of rows not met and parts not built yet, and both verdicts.

## Tools

The project needs `signoff`, the project's tested sign-off command, on the PATH (with ngspice 45 and the
IHP SG13G2 kit in $PDK_ROOT). Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list; SIGNOFF FAIL means that something not listed
failed. The project's own tests use pytest; the plots use matplotlib; the model's fit and the ilfd bench use
numpy (`.ci/run` installs them, and gcc, g++ and patch). The logic bench and the co-simulation use Verilator
(and ngspice's vlnggen), the model OpenVAF, `make layout` KLayout with the kit's PCells (its Python module draws
the plot), the logic's flow OpenROAD and Yosys through ORFS in $FLOW_HOME with the kit's KLayout DRC and LVS
(run_drc.py, run_lvs.py): they come with this machine's image, and CI stops if one is missing.

## Layout of the repository

`blocks/` one leaf cell a file (`mystrobe_top.sp` wires them and is included by decks, never listed);
`benches/` the plain decks and the command benches' scripts (lock, loop, stress, vco_drift, ilfd, ilfd_core, pump, div,
outbuf, flow, power_split, the shared ngspice runner spice.py; `logic/` the logic's bench), and the scripts of the
plots and of the datasheet's generated tables (plot_*.py, datasheet_rows.py); `flow/` the logic's ORFS set-up (config,
SDC, post-CTS and final timing scripts, the kit's fill); `layout/` the ILFD core's klayout.db script
(ilfd.py), the extraction's finger merge (pex.py) and the plot (plot.py); `rtl/` the logic, one module a file, its register map in rtl/README.md and the generated joint
table; `fw/` the C bring-up and its register header; `model/` the Verilog-A model, its fit (the model bench),
the co-simulation harness (`cosim/`, `harness.py`), the noise budget (noise.py, its arithmetic in lib/noisecalc.py), the table's generator and the table, and the behavioural
stand-ins the loop was first closed on; `signoff/` the configuration, the drawn core's own configuration (ilfd.toml), the copy of the locked
limits, the pending list; `doc/` the datasheet, the review table, the design failures, plots; `tests/` the project's own tests, their
cases and the planted faults (`tests/faults/`).
