# mystrobe

mystrobe is a 6.4 GHz LC integer-N dual-path charge-pump PLL on IHP SG13G2 1.2 V that gives a DRAM PHY
its differential 3.2 GHz clock. A 200 MHz reference drives a tri-state PFD and two charge pumps: an
integral pump into a 30 pF capacitor (vint) and a proportional pump into Rp and Cp (vprop), each steering
its own varactor in an NMOS cross-coupled LC VCO with a 4-bit MIM bank. A CML buffer injects the VCO into
a direct-injection divide-by-2 ILFD with modified inductive peaking, whose 3.2 GHz tank feeds two
CML-to-CMOS converters: one for the PHY, one clocking the divide-by-16 that closes the loop (N = 32): a TSPC
toggle flop at 3.2 GHz, a self-correcting 4-flop Johnson ring at half rate and 4 shadow flops that give the
logic all 16 phases. A beta-multiplier bias sets the RF blocks' currents; each pump current is 0.6 a copy of it and
0.4 a V/R leg's (vdd/2 across an rppd like Rp), so that Ip·Rp rises with the VCO's tail current as the VCO's Kvp
falls with it. Every analog block is hand-written SPICE on the kit's sg13_lv devices, cap_cmim and rppd; the coils
are the project's coupled pi models. The logic (rtl/, SystemVerilog) sequences four enables (bias; RF chain;
converters; pumps), searches the joint band table (VCO bank and ILFD bank together, with the end-band reach
check through the vint tie), trims the proportional pump by reference code and band, detects lock, loss of
lock and three error conditions, and holds the register block. A behavioural model (Verilog-A through
OpenVAF, an XSPICE PFD, the logic through Verilator and d_cosim, the C bring-up of fw/ compiled into it) is
fitted to the transistor blocks at each corner. The ILFD core is drawn with the kit's PCells (layout/ilfd.py) and
signed off alone (signoff/ilfd.toml: DRC, LVS, extraction, its own lock range); every bench that uses the ILFD
simulates its extraction. The loop bench runs the whole transistor loop against the model fitted at each corner on a
50 ps reference step; the lock bench closes the whole transistor loop at its worst ILFD phase at release. The
PHY's converter drives an output driver (outdrv) whose duty-cycle loop holds each side at 50 % under mismatch at tt,
ss_hot and ff_cold (the outbuf bench, row duty); at ff and 105 °C it fails: with nominal devices each side stays
outside 48 to 52 %. The logic goes through OpenROAD (flow/, ORFS on the kit's platform and Liberty) to a block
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
 bias: beta multiplier (VCO, buffer, ILFD currents; 0.6 of the pump currents) + V/R leg (0.4) + taps
 logic (rtl/): sequencer, band search from the joint table, trim, lock/LOL/errors, registers; fw/: C bring-up
```

## Results

Rows of the specification's check and the project's own rows, as `signoff` judges them (`make test`). A figure
marked "the local run of de9eca8" comes from `bash .ci/run` on a clean clone of de9eca8 on this machine (an empty
HOME, CI=true, a copy of shared/ beside the clone), started 19:32 UTC on 24 December and ended by the session's end
with its benches 96 minutes in, before the last of them: every bench that the pump currents' change (0.6 of the beta multiplier, 0.4 of
the V/R leg) and the model's sampled loop move (lock, loop, model at tt and ff_cold and the model's fit at ss_hot,
pump, noise) had ended; its ilfd, vco, stress, outbuf and logic figures equal those of CI's run of 5b53336 to the last
digit printed. Every other figure comes from CI's run on a clean clone of 5b53336 (`bash .ci/run`, 82.5 minutes on
the machine of that time: SIGNOFF OPEN for signoff/mystrobe.toml, the two failing rows vco_drift_room and
release_aperture on signoff/pending, the four planted faults caught; SIGNOFF PASS for signoff/ilfd.toml; 333 tests
passed), for benches whose blocks and decks have not changed since (div, div_release, vco_drift, flow), or from the
development run named. A figure marked "the local run of 1d4c593" comes from the same on a clean clone of 1d4c593 (the same circuit and
figures, 207 minutes: CI's profile below). None of these runs is a CI that landed. The local run of ba4b056 (this
tree's benches, the same way, 25 December from 08:35 UTC: CI's profile below) printed every figure of the rows it judged
equal to those runs' to the last digit; its flow bench, routed on four threads, read the same slacks as on one, and
gave no row a value (its DRC run side by side was refused: below). Development runs (`signoff sim signoff/mystrobe.toml BENCH --corner C`, one bench at
one corner) are named by their folders, `build/sim-...` (not committed). Limits are the specification's; "project
row" marks a row of signoff/mystrobe.toml that is not the specification's.

| Row | Limit | Figure (tt / ss_hot / ff_cold) | Bench | Status |
|---|---|---|---|---|
| first_lock (lock.phase_err_ps) | ≤ 50 ps at tt | 11.65 (settled_offset_ps -11.65), band 7, vint 0.7382 V, closed at its worst ILFD phase 77.5 ps late; 729 devices (the local run of de9eca8) | lock | met |
| first_lock_period (lock.period_err_ppm) | ≤ 500 ppm at tt | 19.62 (the local run of de9eca8) | lock | met |
| power (lock.power_mw) | ≤ 36 mW at tt | 18.78 (the local run of de9eca8) | lock | met |
| lock_corners (loop.phase_err_ps) | ≤ 50 ps | 14.85 / 18.54 / 2.57 (settled_offset_ps -14.85 / -18.54 / -2.57; tt the local run of de9eca8, ss_hot and ff_cold development runs build/loop1-ss_hot, -ff_cold of this tree's table) | loop | met |
| lock_corners_period (loop.period_err_ppm) | ≤ 500 ppm | 4.81 / 3.66 / 4.43 (the same runs) | loop | met |
| model_match (loop.step_mismatch_pct) | ≤ 20 % | 4.76 / 2.57 / 6.55 (the same runs) | loop | met |
| loop_bandwidth (project row, the review case of the bandwidth at ff and 105 °C) | 3.75–6.25 MHz | 4.428 / 5.327 / 4.470, the whole transistor loop's 50 ps step on the 6.40 GHz band read by the model's sampled loop with its gain scaled to fit (0.980 / 0.992 / 0.959, rms 0.14 / 0.26 / 0.29 % of the step; the same runs) | loop | met |
| bandwidth_agree (project row, the same case) | ≤ 10 % | 2.53 / 0.95 / 4.89: the model's 4.540 / 5.378 / 4.688 MHz on that band against the loop's (the same runs) | loop | met |
| loop_bandwidth_ff_hot, bandwidth_agree_ff_hot (the same case; not run by CI, signoff/pending) | 3.75–6.25 MHz, ≤ 10 % | ff, 105 °C, 1.14 V, band 9, ip_code 4: the whole loop 4.703 MHz (gain scale 0.978, rms 0.19 % of the step), the model's 4.826 MHz on that band, 2.62 % apart (the local run of 1d4c593; 3.639 MHz before the pump currents' change) | loop | met in that run |
| ilfd_margin (ilfd.margin_mhz) | ≥ 40 MHz | 45.68 / 43.18 / 48.37 (band 0's high edge, direct, at every corner) | ilfd, on the drawn core's extraction | met |
| ilfd_start_mode (project row, R21) | 0 runs | 0 / 0 / 0 of 32 | ilfd_start (the ilfd bench's start-up runs) | met |
| ilfd_core_range (signoff/ilfd.toml) | ≥ 300 MHz | 828.6 / 473.9 / 1114 (DRC, LVS and extraction passed) | ilfd_core | met |
| vco_fmin (vco.fmin_ghz) | ≤ 6.24 GHz | 5.762 / 5.516 / 6.012 | vco | met |
| vco_fmax (vco.fmax_ghz) | ≥ 6.56 GHz | 7.019 / 6.788 / 7.250 | vco | met |
| vco_overlap (vco.overlap_pct) | ≥ 30 % | 53.8 / 43.4 / 61.5 | vco | met |
| vco_dead_points (project row, R29) | 0 points | 0 / 0 / 0 of 80 | vco | met |
| vco_drift_room (project row, second review case 2) | ≥ 0 MHz | -26.57 / -19.86 / -30.05 (the local run of 1d4c593; -26.57 / -19.07 / -30.00 in CI's run of 5b53336, before the pump currents' change moved the bias cell's shares) | vco_drift | **not met** (pending) |
| device_stress (stress.worst_v) | ≤ 1.6 V | 1.4225 / 1.3540 / 1.4854 | stress | met |
| bandwidth (model.bw_mhz) | 3.75–6.25 MHz | 4.540 / 5.604 / 4.615, the band with least room over every tied band (below; tt the local run of de9eca8, ss_hot and ff_cold development runs build/model1-ss_hot, -ff_cold of this tree's table) | model | met |
| bandwidth_ff_hot, peaking_ff_hot (the same case; not run by CI, signoff/pending) | 3.75–6.25 MHz, ≤ 1.5 dB | ff, 105 °C: 4.826 MHz (band 9) and 0.620 dB at 1.14 V, 5.270 MHz (band 12) and 0.582 dB at 1.26 V (development runs build/ml1-ff_cold-105-1.14, -1.26) | model_loop | met in those runs |
| bandwidth_ff_m40_114, peaking_ff_m40_114 (project rows, issue 35) | 3.75–6.25 MHz, ≤ 1.5 dB | ff, -40 °C, 1.14 V: 4.365 MHz (band 8 at 6.56 GHz; band 13 at 6.24 GHz 4.397, band 10 at 6.40 GHz 4.430) and 0.623 dB (the model's figures of development run build/l195-1, which the model_loop bench prints from the same fit) | model_loop | met in that run |
| loop_bandwidth_ff_m40_114, bandwidth_agree_ff_m40_114 (the same case; not run by CI, signoff/pending) | 3.75–6.25 MHz, ≤ 10 % | 195 MHz, band 13, ip code 6: the whole loop 4.302 MHz (gain scale 0.981, rms 0.14 % of the step), the model's 4.397 MHz on that band, 2.20 % apart (build/l195-1) | loop_195 | met in that run |
| peaking (model.peaking_db) | ≤ 1.5 dB | 0.535 / 0.381 / 0.562, the largest over the same bands (the same runs) | model | met |
| lock_time (model.lock_us) | ≤ 10 µs | 6.3196 / 6.3196 / 6.3196 (195, 200, 205 MHz × 8 closing phases, and each band of a tie forced through 8 more: 16 / 16 / 0 cases; tt the local run of de9eca8, ss_hot and ff_cold the same development runs) | model | met |
| oob_cases, oob_false_locks, oob_missed_flags | ≥ 5, 0, 0 | 5, 0, 0 at each corner (the same runs) | model | met |
| jitter (and the stretch row jitter_stretch) | ≤ 1.5 ps (1.2) at tt | 0.2910 (the local run of de9eca8), an estimate (the noise budget: a stated 200 MHz crystal-oscillator reference and a stated 20 nV/√Hz supply noise) | noise | met, and the stretch row met |
| ref_spur (pump.spur_dbc) | ≤ -40 dBc | -67.20 / -69.54 / -61.87 (the local run of de9eca8) | pump | met |
| static_phase (pump.static_phase_ps) | ≤ 40 ps | 19.93 / 24.56 / 19.90, the PFD driven by the divider's own output stage (below; the local run of de9eca8) | pump | met |
| div_margin (project row, R16) | ≥ 15 % | ≥ 40 / 21.36 / ≥ 40 (40: the chirp's top), at the least ILFD swing the bench measures | div | met |
| div_margin_mismatch (R16; not run by CI, signoff/pending) | ≥ 15 %, 30 samples at ss_hot | 19.28 to 23.38 (the local run of 1d4c593; 19.28 to 23.39 in CI's run of 5b53336) | div | met in those runs |
| release_aperture (project row, R42) | 0 steps | 0 / 1 / 0 of 41 | div_release | **not met** at ss_hot (pending, three repairs recorded) |
| duty (stretch) | 48–52 %, 30 samples | 48.80 to 50.84 over the 30 samples (signoff runs a row's samples at tt when the row names no corners) | outbuf | met (stretch) |
| logic_failures, logic_cases | 0, ≥ 20 | 0, 41 | logic | met |
| flow_setup, flow_hold, flow_drc, flow_lvs | ≥ 0 ns, ≥ 0 ns, 0, 0 | +0.326 ns (slow), +0.0528 ns (fast), 0, 0; 3,396 cells | flow | met |

The rows in brief:
- bandwidth and peaking are judged over every band within one count of the search (2 fref / W at the VCO, 6.25 MHz at
  200 MHz) of the band nearest each target, at its own lock vint (design review R41), through the model's sampled loop
  (one charge a reference cycle, model/lib/loopfit.py): the proportional path's gain is read from two kick runs of
  the real pumps on the RF chain (the VCO edge's advance after one reference edge 20 ps early or late: about 0.91 of
  Ip·Rp·Kvp·T, with vprop's own node of about 0.9 pF), so that the model's bandwidth is the whole transistor loop's
  (row bandwidth_agree). At tt (the local run of de9eca8) 4.729 / 4.540 / 5.007 MHz for 6.24 / 6.40 / 6.56 GHz
  (band 6, tied with 7 at 6.40 GHz, 4.711 MHz and 0.535 dB); at ss_hot 5.558 / 5.378 / 5.587 (band 5, tied with 6 at
  6.24 GHz, 5.604 MHz and 0.381 dB) and at ff_cold 4.626 / 4.688 / 4.615 (development runs build/model1-ss_hot,
  -ff_cold of this tree's table). The trim (model/make_table.py) fits Kvp = K0 (f / 6.4 GHz)^1.758 over the 16
  bands at tt, so TRIM carries the frequency law and each band's ip_adj its residual (0 on every band), and gives one
  code more to bands 10 to 15, whose tt range lies below 6.24 GHz: they hold a target only where the VCO runs faster
  than at tt (ff or cold), where the pump currents' beta-multiplier share and Rp run low (doc/failures.md, issue 35). Ci = 30 pF puts the integral path's zero at 90
  to 290 kHz, far below the 5 MHz crossover (blocks/cp_int.sp). At the crossings of supply and temperature (the model
  alone: `signoff sim signoff/mystrobe.toml model_loop --corner C --at temp=T --at vdd=V --samples 0`, passives of
  the corner named) the worst band reads:

| Transistors (passives) | -40 °C, 1.14 V | -40 °C, 1.26 V | 105 °C, 1.14 V | 105 °C, 1.26 V |
|---|---|---|---|---|
| tt (tt) | 4.410 MHz, 0.37 dB, band 7 | 4.512, 0.35, band 7 | 5.249, 0.50, band 4 | 5.551, 0.46, band 4 |
| ss (ss_hot's) | 4.772, 0.36, band 4 | 5.897, 0.28, band 6 | 5.604, 0.38, band 5 (the ss_hot corner) | 5.812, 0.41, band 1 |
| ff (ff_cold's) | 4.365, 0.62, band 8 | 4.615, 0.56, band 8 (the ff_cold corner) | 4.826, 0.62, band 9 | 5.270, 0.58, band 12 |

  Each cell is the band with least room to either limit and the largest peaking over the judged bands. Development
  runs: build/ml0-tt-* (tt's four, run with the table before, which applies at tt the codes this one applies, 5, 4
  and 4 at 195, 200 and 205 MHz on bands 4 to 9; they read the earlier runs' figures to the last digit), and with
  this tree's table build/ml1-* (ss at -40 °C, 1.14 and 1.26 V and at 105 °C, 1.26 V; ff at 105 °C, 1.14 and
  1.26 V), build/l195-1 (ff at -40 °C, 1.14 V: the loop_195 bench's fit) and build/model1-ss_hot, -ff_cold (the
  corners, the model bench). Every crossing is within 3.75 to
  6.25 MHz and 1.5 dB: every judged band reads 4.365 MHz (ff, -40 °C, 1.14 V, 16 % of room) to 5.897 MHz (ss, -40 °C,
  1.26 V, 5.7 %), peaking at most 0.62 dB; the whole transistor loop at ff, -40 °C, 1.14 V on the 195 MHz reference
  reads 4.302 MHz (build/l195-1). ss, -40 °C, 1.14 V is evaluated since the fit runs again, 50 ns long, the
  runs of a band whose ILFD pulls in too slowly for its short runs (there band 6 at codes 6 and 8: 20 to 40 ns).

- lock_time covers 8 closing phases at each reference, and 8 more on each band of a tie with the band forced in the
  co-simulation (16 forced cases at tt and at ss_hot, none at ff_cold); every case locks at the same time.
- static_phase is read with the PFD driven as in the chip: fb from the divider's converter and retiming flop at their
  loads, ref from the lock and loop decks' source (ideal, 20 ps edges). Its signed figure at the three vint points
  against the loop bench's settled offset (settled_offset_ps, benches/offset.py; + = fb late), the local run of de9eca8
  (the loop bench at ss_hot and ff_cold: build/loop1-ss_hot, -ff_cold of this tree's table):

| Corner | pump bench at vint 0.3 V / vdd/2 / vdd - 0.3 V | loop bench's settled offset | lock bench's (tt) |
|---|---|---|---|
| tt | -19.93 / -15.29 / -18.80 | -14.85 | -11.65 |
| ss_hot | -24.56 / -21.76 / -20.66 | -18.54 | |
| ff_cold | -19.90 / -8.04 / -15.21 | -2.57 | |

  The issue asks the two to agree within 5 ps at each corner: the row's figure (the worst of the three points) is 5.08 / 6.02 / 17.33 ps from the loop's settled offset, so that agreement holds nowhere by that measure; at the loop's own lock vint the pump bench reads within 1.0 / 0.3 / 4.2 ps of the loop in the development runs before Ci = 30 pF (build/sim-sp-pump6-*, build/sim-sp-loop-*). What is left is ref's 16 ps edge against fb's 39 to 53 ps, for the reference driver of the issue "The close made real" (R34).
- The lock bench at slow-cold (ss, 1.14 V, -40 C: `signoff sim signoff/mystrobe.toml lock --corner ss_hot --at
  temp=-40 --samples 0`, development run build/sim-sc-lock-5b53336 on 5b53336, before the pump currents' change): band 4, vint 0.5645 V,
  closed 99.7 ps late, settled_offset_ps -27.87 over cycles 33 to 40, 15.3 ppm, 12.40 mW. With Ci = 30 pF vint still
  moves over the 40 cycles (1.4 mV here), so the offset is still growing towards its settled value, as at tt (the lock
  bench -10.76 against the loop bench's -14.85 ps); the same bench with Ci = 10 pF, where vint had settled, read
  -32.62 ps (build/sim-sp-lock-sc, the tree before R41's repair). Both within the row's 40 ps, the second with 7 ps of
  room; the loop bench does not run at slow-cold yet (the corners' issue).
- release_aperture (project row, design review R42): the divider and its converter at the corner's least ILFD swing,
  rstb from a kit buffer as the logic's output stage, 41 releases 0.5 ps apart about the divider's own aperture.
  In CI's run 0 / 1 / 0 of the 41 steps fail at tt / ss_hot / ff_cold (aperture centre +1.52 / -7.85 / +3.87 ps from
  the clk edge, rstb's rise 100 ps at ss_hot); the failing release at ss_hot, 0.5 ps past the aperture's centre,
  puts the first fb after the 18th clk edge, two periods late, with every j word legal. Three repairs of the one-stage synchroniser are recorded in doc/failures.md; the row stays on
  signoff/pending.
- vco_drift_room's repair (a tail bias with a smaller temperature coefficient, with the varactors' C-V step centred,
  design review R22) is the RF chain's issue.

Plots (each drawn by its committed script from the run named in its title):
- doc/plots/lock_tt.png: the lock bench's phase error and vint per reference cycle (benches/plot_lock.py, the local
  run of de9eca8). With Ci = 30 pF vint moves about 3.3 mV over the 40 cycles, so the phase error at cycle 40
  (-11.6 ps) is still on its way to the loop bench's settled -14.9 ps.
- doc/plots/loop_step.png: the loop bench's 50 ps reference step, transistors against the model at each corner
  (benches/plot_loop.py, the local run of de9eca8).
- doc/plots/phase_noise_tt.png: phase noise at the 3.2 GHz output by source (benches/plot_noise.py, the noise bench in
  the local run of de9eca8).
- doc/plots/vco_tuning.png: the 16 tuning curves at the three corners (benches/plot_vco.py, development runs
  build/sim-vco-sheet-*; the VCO has not changed since).
- doc/plots/ilfd_layout.png: the drawn ILFD core, 589 × 145 µm (layout/plot.py in `make layout`).

![lock at tt](doc/plots/lock_tt.png)
![loop bench: step responses](doc/plots/loop_step.png)
![drawn ILFD core](doc/plots/ilfd_layout.png)

### CI's profile on this machine

CI runs on a machine of the developers' kind right after a session. On the present one a ngspice run of the kit's
PSP devices takes about twice what it took when CI last passed (82.5 minutes for 5b53336: the vco bench of that
commit, alone on an idle machine here, 11.2 minutes against 5.2 in that CI), and eight runs side by side each take
1.4 to 1.9 times what one takes alone, so CI is held by the machine's core-minutes. The last submission's CI
(39d4bf9) was stopped at 120 minutes inside its benches, and a local run of 1d4c593 took 207 minutes (below). Since
then:
- the model bench takes the loop bench's fit at its corner: the 93 to 99 decks of the fit that both benches write to
  the letter run once within a signoff run (model/lib/measure.py, tests/test_shared_runs.py), and the model bench at
  each corner is left with its bandwidth over the tied bands and the co-simulation (about 10 minutes, against 31 to
  41);
- the whole top's decks (the lock bench's and the loop bench's) take ngspice's KLU solver with the operating point by
  gmin stepping alone (benches/loopdeck.py), a third faster; every figure of the lock and loop benches printed again
  to the last digit (the local run of c05bd99 against that of de9eca8); the other decks keep the default solver, on
  which KLU gains 0 to 12 % (eleven decks of the run of 1d4c593, run by hand both ways);
- the ilfd bench's 32 start-up runs are a bench of their own, ilfd_start (row ilfd_start_mode), and the first of the
  project's rows to start;
- the flow bench routes on four threads after global routing on one (the same slacks as on one thread): it starts
  late in CI, beside the last runs, and on one thread did not end within its 40 minutes (the run of c05bd99: ORFS
  25.4 minutes, 20.0 of them in detailed routing); its time-out is 60 minutes;
- the project's tests and signoff/ilfd.toml run beside the main configuration (the tests about 5 minutes there);
- issue 35's rows at ff, -40 °C, 1.14 V: the model's bandwidth and peaking there run in CI (model_loop at that
  crossing, 18 to 25 minutes of one core here, the first of the project's rows to start); the whole loop's rows there
  (the loop_195 bench, 51 minutes in build/l195-1 beside other runs, the loop bench 45 minutes a corner in the run of
  a6fc88f) do not: the project's rows start once every locked row's run has started (the flow bench, the last of
  them, 58 to 73 minutes in: the local runs of a6fc88f and ba4b056), so a whole loop started there would take CI past
  the 100 of its 120 minutes that it keeps to, or past 120; signoff/pending lists them with their figures;
- the project's rows that cost most, and the two planted faults of transistor benches, leave CI:
  div_margin_mismatch (the div bench's 30 samples at ss_hot, about 200 core-minutes), the review case of the
  bandwidth at ff and 105 °C (a second loop bench and two model_loop runs, about 170), and pump_cpi_half_source and
  stress_tank_at_vdd (the pump and stress benches again at every corner, after every other run; `signoff run
  --release` runs them). signoff/pending lists each with its limit and last figures.

A run of `bash .ci/run` on a clean clone of a6fc88f here (issue 35's tree; 25 December from 16:32 UTC, nothing else
running; an empty HOME, CI=true, a copy of shared/ beside the clone) took 87.4 minutes: its benches 5192 s, the faults
34 s (the two logic faults, caught), 349 tests passed, signoff/ilfd.toml SIGNOFF PASS, signoff/mystrobe.toml SIGNOFF
OPEN with only the two rows of signoff/pending failing (vco_drift_room -26.57 / -19.86 / -30.05 MHz, release_aperture 1
step at ss_hot); the loop and model benches' figures at ss_hot and ff_cold and model_loop's at ff, -40 °C, 1.14 V,
which the rows above name from development runs of this tree's table, printed the same there to the last digit, and
doc/datasheet.md's generated table is that run's. Walls a corner (tt / ss_hot / ff_cold), minutes:
lock 55.9; loop 45.3 / 44.8 / 45.4; ilfd 48.1 / 48.5 / 50.4; ilfd_start 12.6 / 13.9 / 13.4; model 7.0 / 7.2 / 5.6;
model_loop at ff, -40 °C, 1.14 V 17.8; pump 13.6 / 12.6 / 15.4; stress 4.1 / 4.0 / 4.5; vco_drift 12.9 / 12.2 / 10.9;
div 5.6 / 5.3 / 5.4; div_release 8.7 / 8.0 / 8.9; the flow bench started 58 minutes in (17:30 UTC) and ended last, 29 minutes later. This
machine ran that run about a fifth faster than the run of ba4b056 below.

A run of `bash .ci/run` on a clean clone of ba4b056 here (25 December from 08:35 UTC, nothing else running; an empty
HOME, CI=true, a copy of shared/ beside the clone): the tests (340 passed) and signoff/ilfd.toml (SIGNOFF PASS) beside
the main run, whose benches took 6185 s (103 minutes), then the faults (540 s: the stress fault and the two logic faults, 3 of 3 caught): 112.5 minutes in all. Every row met but the two on signoff/pending
(vco_drift_room -26.57 / -19.86 / -30.05 MHz, release_aperture 1 step at ss_hot) and the four flow rows, which gave no
value: the flow bench refused the kit's DRC run side by side (doc/failures.md), though that DRC passed and the flow's
timing read the same slacks as on one thread (+0.326 ns setup, +0.053 ns hold). All 107 figures of its rows equal
those of the local run of c05bd99 (the run before, with the start-up runs still in the ilfd bench and the flow on one
thread). The tree after it takes the DRC back to one process (about 2.5 minutes more) and the stress fault out of CI
(about 6 less), and starts ilfd_start first of the project's rows; it has not been run whole: by the walls below CI
takes about 108 minutes of its 120 on this machine at that run's pace, about 98 at the pace of the run of c05bd99.

| Bench | What it runs | Wall a corner (tt / ss_hot / ff_cold), the run of ba4b056 | The run of c05bd99 | CI's run of 5b53336 |
|---|---|---|---|---|
| lock | a 150 ns settle run of the VCO deck, band search, settled vint refinement, the divider's recovery window and a probe, then the whole loop: 3 cycles of warm-up and 40 reference cycles (tt only) | 66.6 | 58.3 | 28.5 |
| loop | the model's fit (two 61 ns kick runs side by side), vint from a settled run, a start run, two decks of the whole loop side by side, the model's two step runs | 56.7 / 54.9 / 57.2 | 49.5 / 47.7 / 50.2 | 26.8 / 25.7 / 27.2 |
| ilfd | four 40 ns settle runs, 32 free-running and 32 edge runs, on the drawn core with the bias cell and both converters | 65.2 / 64.1 / 67.4 | 68.7 / 69.7 / 70.0 (with its start-up runs) | 29.3 / 29.3 / 29.9 (with them) |
| ilfd_start | the 32 start-up runs (R21) | 9.9 / 8.0 / 7.7 (the last runs of that CI) | in the ilfd bench | in the ilfd bench |
| model | the fit's runs taken from the loop bench's, every band of a tie refined and judged, the co-simulated cases from reset | 10.2 / 10.4 / 7.9 | 9.8 / 9.9 / 7.4 | 16.6 / 16.2 / 13.6 |
| pump | one 40 ns settle run, the VCO gain runs, cp_int's probe, the divider output stage's clock and fb-delay runs, three closed-loop runs side by side | 13.5 / 12.5 / 16.1 | 12.4 / 11.1 / 14.2 | 8.7 / 8.2 / 11.3 |
| vco | one settle run a corner, then 16 bands × 5 control points of 7 ns | 16.1 / 12.1 / 17.8 | 12.1 / 11.7 / 13.5 | 5.2 / 5.1 / 6.8 |
| stress | bands 0 and 15, a 40 ns settle run and a 5 ns run each, RF chain with both converters | 6.6 / 4.2 / 5.9 | 4.6 / 4.5 / 4.9 | 2.9 / 2.3 / 2.7 |
| noise | the pumps', bias cell's and PFD's runs, the VCO on the 6.40 GHz band, 40 charge kicks and .noise at 32 points of the cycle, the ILFD driven and free, the converter (tt only) | 10.6 | 9.7 | 3.3 |
| outbuf | the output converter and driver on the ILFD tank's waveform at 3.12 and 3.28 GHz; 30 mismatch samples at tt | 24.3 over its 30 runs | 23.3 | 17 s a sample |
| logic | Verilator build and 41 cases | 1.0 | 0.9 | under a minute |
| flow | ORFS to global routing on one thread, detailed routing on four, final timing, the kit's fill, DRC, LVS (no corners) | 24.4 to the DRC, whose decks ran side by side there and which the bench then refused (below); the DRC on one process about 14 more | past its 40-minute time-out (one thread) | 20.5 |
| vco_drift | two settle runs a temperature, 16 bands at -40 and 105 °C | 17.6 / 16.9 / 17.6 | 11.1 / 10.9 / 11.4 | 6.0 / 5.7 / 6.3 |
| div | the least ILFD swing, the VCO's top and an 80 ns chirp (nominal only) | 10.8 / 8.7 / 10.1 | 6.4 / 6.1 / 6.6 | 3.2 |
| div_release | 41 releases about the divider's aperture | 14.8 / 12.9 / 11.7 | 10.4 / 10.7 / 11.8 | about 5 |

A run of `bash .ci/run` on a clean clone of 1d4c593 here (25 December from 00:04 UTC; its first 45 minutes of
benches shared the machine with eight model_loop development runs) took 207 minutes and ended SIGNOFF FAIL: beside the
two rows on signoff/pending, the ilfd bench hit its 90-minute time-out at every corner and the flow bench its 40
minutes; the faults took 1146 s (4 of 4 caught); signoff/ilfd.toml SIGNOFF PASS. Every figure that both it and the
run of de9eca8 printed is equal (1766 figures), and it added the figures of the rows that CI no longer runs
(signoff/pending): the whole loop at ff, 105 °C, 1.14 V 4.703 MHz (bandwidth_agree 2.62 %), model_loop 4.520 / 4.478
MHz at 1.14 / 1.26 V, and 19.28 to 23.38 % over the div bench's 30 samples at ss_hot.

By-hand benches, not in CI: loop_195 (the loop bench on 195 MHz, for issue 35's whole-loop rows), model_loop at other crossings (the model's fit alone: about 15 to 25 minutes a crossing here),
power_split (about 2 minutes of one core a corner, before this machine), startup (the whole top from reset, 10 to
12), ilfd_eta (signoff/ilfd.toml, about 1.5), and the block decks bias_dc, pfd_tr, pump_dc, pump_tr, div_tr.

### Block figures (block benches, `signoff sim signoff/mystrobe.toml BENCH --corner C`, tt / ss_hot / ff_cold)

| Block | Bench | Figure |
|---|---|---|
| bias | bias_dc | ib_vco 50.0 / 54.9 / 47.7 µA; ib_cpp 49.87 / 49.83 / 51.97 µA (0.6 of the beta multiplier's copy, 0.4 of the V/R leg's), ib_cpi 20.13 / 20.08 / 21.03 µA; Ip·Rp at code 0 5.993 / 6.683 / 5.573 V, within 0.25 % of 2·vdd + 6·ib_vco·Rp; Rp 12.02 / 13.41 / 10.72 kΩ; taps vlo 0.337 / 0.320 / 0.353 V, vhi 0.868 / 0.825 / 0.911 V; vcm buffered, 107 / 154 / 77 Ω; 0.78 / 0.71 / 0.88 mW; off with en low 15 / 93 / 3 nW (build/sim-bias6-tt, -ss_hot, -ff_cold) |
| pfd | pfd_tr, loaded by the real pumps (development runs build/sim-pfd_tr-5b5-tt, -ss_hot, -ff_cold, on 5b53336) | matched two-inverter input buffers on ref and fb (design review R46); up and dn pulses at a 20 ps offset 160 / 141 ps at tt, 214 / 195 ps at ss_hot, 123 / 104 ps at ff_cold (the reset waits for both driven outputs, so that the PFD is linear near lock; above design review R2's 100 / 150 ps); net width at 20 ps 0.976 / 0.973 / 0.979 of the offset; up and dn 10-90 % rise 41 / 45, 55 / 60, 30 / 34 ps; cp_int's net charge at zero offset 2.7 / 2.1 / 0.6 ps of Ii; PFD with the pumps' bias 1.67 / 1.52 / 1.85 mW |
| cp_int, cp_prop | pump_dc, pump_tr (development runs build/sim-pump_dc-5b5-*, build/sim-pump_tr-5b5-*, on 5b53336) | Ci = 30 pF (design review R41), cp_int's steering switches 2 µm (R46); integral up/down mismatch over vint 0.3 V to vdd - 0.3 V 1.16 / 1.53 / 2.61 %; Ii up 87.5 / 84.5 / 91.1 µA at vdd/2; Ip (code 7) up 512 / 504 / 525 µA, down 516 / 507 / 531 µA (the sink servoed to the source); off (both pumps) 88 / 514 / 28 nA |
| vco, coil_vco, vco_buf | vco | 6.4 GHz band 7 / 4 / 10; Kvi 274 / 283 / 268 MHz/V and Kvp 137.5 / 137.4 / 139.7 MHz/V on it (Kvp at vprop = vdd/2 ± 0.1 V), from the settled start (251 / 259 / 252 and 130.5 / 135.0 / 134.0 unsettled); VCO 3.86 / 3.76 / 4.13 mW, buffer 3.47 / 3.06 / 3.71 mW; least buffer swing 0.391 / 0.359 / 0.386 V a side (CI's run of daa8770) |
| ilfd, coil_ilfd | ilfd, on the drawn core | injector gate 0.289-0.297 / 0.206-0.213 / 0.395-0.400 V; replica headroom 0.300 / 0.214 / 0.403 V (≥ 0.2 V, R15; schematic 0.312 / 0.222 / 0.418 V); tank common mode 0.766 / 0.687 / 0.849 V; 2.52 / 2.20 / 2.84 mW; free-running 80 to 110 MHz (output) lower than the schematic at codes 0 to 7, the tank's extracted wiring (build/sim-lay-ilfd-2, -3, -4) |
| c2c, tspc_div16 | div_tr at tt (build/sim-div_tr-r23c-tt, a development run of a9aeb5f's divider); div at every corner | converter at 3.2 GHz, 150 mV a side into 100 fF: duty 50.86 %, 258.8 ps, 2.37 mW, 0.25 mW with en low (four feedback resistors); divider (toggle flop, half-rate ring and shadows, its pins read two states ahead so that it leaves reset in state 3, a release synchroniser and a full-rate retiming flop for fb, design review R23): fb period 5.000 ns, duty 50.0 %, 73 ps after the 16th clk rise after release (341 ps after the 15th before the retiming flop, build/sim-div_tr5-tt; 479 ps after the 16th before the preset, build/sim-c2c-7), 0.98 mW (0.88 before); from the slowest illegal state legal within 7 clocks. Clock load 27.75 um of clocked gate, about 48 fF a side (14 um before). Margin above the highest clock it can see: see div_margin above |
| outdrv | outbuf at every corner (build/sim-obnom-tt, -ss_hot, -ff_cold; build/sim-obmm3 for the 30 samples a corner) | the output driver after the PHY's converter, a duty-cycle loop a side (a starved-fall inverter, a sharp sense copy averaged into a two-stage integrating OTA against 0.5025 vdd): nominal duty 49.92 / 49.80 / 50.31 %, about 140 ps from the converter to the pin at tt, 2.23 / 1.74 / 2.64 mW at 3.12 GHz into 100 fF a side (the output converter then 1.53 / 1.26 / 1.82 mW), 15 nA with en low; from the operating point its output holds high for about 30 ns at ss_hot and its duty settles by 45 ns (the bench deck of build/sim-ob-lead-ss_hot rerun by hand without its .ic for 150 ns) |
| the logic | flow (build/sim-flow-2) | ORFS on the kit's Liberty, slow and fast corners: 3,396 cells (fillers aside), 64,085 µm² of cells on a 457 × 457 µm die that holds a 65 µm margin for the kit's fill (61 % utilisation inside it), 12.3 mW at the slow corner with OpenSTA's default activity (no simulated activity); worst setup path band[0] to inj_bias[1], worst hold path a synchroniser's stage |
| the whole top, by block | power_split, by hand (build/sim-power-od-tt, -ss_hot, -ff_cold) | 18.31 / 15.10 / 20.92 mW in all over 4 reference cycles after 10 ns from the operating point, the loop near lock: doc/datasheet.md section 6 gives every block (the output driver's loop is not yet settled in that window) |

`doc/failures.md` keeps each design failure met with its cause and fix, and `doc/review.md` maps each finding of
the design reviews (R1 to R31 and R41 to R46; R32 to R40 are the later issues') and each case of the second review to its test or run.

## Commands

On a fresh machine with this image (ngspice, Verilator, OpenVAF, KLayout, `signoff` and the kit in $PDK_ROOT), two
commands do all the set-up, in this order:

    bash .ci/run   # installs what the project imports (apt: make, python3, gcc, g++, patch; pip: pytest,
                   # matplotlib, numpy) and runs `make test`, the tests and both sign-off runs (over 120 minutes on this machine)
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
`benches/` the plain decks and the command benches' scripts (lock, loop, stress, vco_drift, ilfd, ilfd_core, ilfd_eta,
pump, div, div_release, outbuf, flow, power_split, startup; `logic/` the logic's bench), the modules that benches share
(spice.py the ngspice runner and settled starts, netlist.py the netlist and data readers, loopdeck.py the joint table
and the RF chain's and loop's decks, johnson.py the divider's states, offset.py the settled offset; no bench imports
another, tests/test_imports.py), and the scripts of the plots and of the datasheet's generated tables (plot_*.py,
datasheet_rows.py); `flow/` the logic's ORFS set-up (config,
SDC, post-CTS and final timing scripts, the kit's fill); `layout/` the ILFD core's klayout.db script
(ilfd.py), the extraction's finger merge (pex.py) and the plot (plot.py); `rtl/` the logic, one module a file, its register map in rtl/README.md and the generated joint
table; `fw/` the C bring-up and its register header; `model/` the Verilog-A model, its fit (the model bench),
the co-simulation's command lines (`harness.py`, `cosim/build.py`, `cosim/` the logic's wrapper) over lib/cosimharness.py and lib/cosimbuild.py, the measurements and fit shared with the loop bench (lib/measure.py), the loop's equations (lib/loopfit.py), the noise budget (noise.py, its arithmetic in lib/noisecalc.py), the table's generator and the table, and the behavioural
stand-ins the loop was first closed on; `signoff/` the configuration, the drawn core's own configuration (ilfd.toml), the copy of the locked
limits, the pending list; `doc/` the datasheet, the review table, the design failures, plots; `tests/` the project's own tests, their
cases and the planted faults (`tests/faults/`).
