# mystrobe

mystrobe is a 6.4 GHz LC integer-N dual-path charge-pump PLL on IHP SG13G2 1.2 V that gives a DRAM PHY
its differential 3.2 GHz clock. A 200 MHz reference drives a tri-state PFD and two charge pumps: an
integral pump into a 10 pF capacitor (vint) and a proportional pump into Rp and Cp (vprop), each steering
its own varactor in an NMOS cross-coupled LC VCO with a 4-bit MIM bank. A CML buffer injects the VCO into
a direct-injection divide-by-2 ILFD with modified inductive peaking, whose 3.2 GHz tank feeds two
CML-to-CMOS converters: one for the PHY, one clocking a TSPC divide-by-16 Johnson ring that closes the
loop (N = 32). A beta-multiplier bias with a V/R leg sets the pump currents so that Ip·Rp tracks only
vdd. Every analog block is hand-written SPICE on the kit's sg13_lv devices, cap_cmim and rppd; the coils
are the project's coupled pi models. The logic, the calibrations, the behavioural model, the C bring-up
and the drawn ILFD core are not built yet (see the pending list).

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
 bias: beta multiplier (VCO, buffer, ILFD currents) + V/R leg (pump currents) + taps vmid = vcm = vdd/2, vlo, vhi
```

## Results

Rows of the specification's check, as `signoff` judges them (`make test`; the figures below are from the
runs named). Limits are the specification's.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| first_lock (lock.phase_err_ps) | ≤ 50 ps at tt | 9.83 ps | `signoff sim signoff/mystrobe.toml lock --corner tt` (run of 2026-12-20 on the committed blocks) | met |
| first_lock_period (lock.period_err_ppm) | ≤ 500 ppm at tt | 8.77 ppm | same run | met |
| power (lock.power_mw) | ≤ 36 mW at tt | 16.11 mW | same run | met |
| vco_fmin (vco.fmin_ghz) | ≤ 6.24 GHz | 5.774 / 5.528 / 6.021 (tt / ss_hot / ff_cold) | `signoff sim signoff/mystrobe.toml vco --corner C`, one corner a run | met on the schematic |
| vco_fmax (vco.fmax_ghz) | ≥ 6.56 GHz | 7.078 / 6.855 / 7.291 | same runs | met on the schematic |
| vco_overlap (vco.overlap_pct) | ≥ 30 % | 52.1 / 44.2 / 59.2 | same runs | met on the schematic |
| ilfd_margin | ≥ 40 MHz | not measured | the ilfd bench is not built | pending |
| bandwidth, peaking | 3.75–6.25 MHz, ≤ 1.5 dB | not measured | the model bench is not built | pending |
| jitter (stretch jitter_stretch) | ≤ 1.5 ps (1.2) at tt | not measured | the noise bench is not built | pending |
| ref_spur, static_phase | ≤ -40 dBc, ≤ 40 ps | not measured | the pump bench is not built | pending |
| lock_time, oob_cases, oob_false_locks, oob_missed_flags | ≤ 10 µs; ≥ 5, 0, 0 | not measured | the model bench, logic and bring-up are not built | pending |
| model_match | ≤ 20 % | not measured | the loop bench is not built | pending |
| duty (stretch) | 48–52 %, 30 samples | not measured | the outbuf bench is not built | stretch, not built |
| logic_failures, logic_cases | 0, ≥ 20 | not measured | the logic is not built | pending |
| flow_setup, flow_hold, flow_drc, flow_lvs | ≥ 0 ns, ≥ 0 ns, 0, 0 | not measured | the logic's flow is not built | pending |

The lock run found band 7 and vint 0.662 V by its own short VCO runs, closed the loop on one
reference edge, and ran 40 reference cycles at trap with 50 steps a VCO cycle: 504 device instances
(334 PSP transistors), 2085 s (35 minutes) of wall time on one core. doc/plots/lock_tt.png shows the phase error and
vint per reference cycle from that run (`make`). The loop started 145 ps late (the first fb edge after
release), crossed zero at cycle 16 and held a static offset of -9.8 ps (fb early) over the last 8 cycles,
with vprop settled about 30 mV below vdd/2 (see the review table's weaknesses).

![lock at tt](doc/plots/lock_tt.png)

### Block figures (block benches, `signoff sim signoff/mystrobe.toml BENCH --corner C`)

| Block | Bench | Figure (tt / ss_hot / ff_cold where run) |
|---|---|---|
| bias | bias_dc | ib_vco 50.0 / 54.9 / 47.7 µA; ib_cpp 50.0 / 42.5 / 58.8 µA; Ip·Rp 6.005 / 5.698 / 6.306 V (5·vdd within 0.1 %); 0.77 mW; settles in 94 ns at tt |
| pfd | pfd_tr | reset pulse 85.7 / 118.9 / 64.6 ps; up/dn skew 0 ps (nominal); 0.13 mW |
| cp_int, cp_prop | pump_dc, pump_tr | integral up/down mismatch over vint 0.3 V to vdd - 0.3 V: 1.04 / 1.31 / 2.47 %; Ii 83.4 µA, Ip (code 7) 513 / 521 µA at tt; both pumps 0.97 mW at tt |
| vco, coil_vco, vco_buf | vco | 16 bands, 76 MHz steps near 6.4 GHz; band 7 holds 6.4 GHz at tt; Kvi 286 MHz/V, Kvp 125 MHz/V on it; VCO 4.0 mW, buffer 3.5 mW at tt |
| vco (temperature) | vco_drift | the 6.4 GHz band at fixed vint drifts 27 / 26 / 23 MHz from -40 to 105 C at tt / ss / ff process (`--at temp=-40,105`) |
| ilfd, coil_ilfd | ilfd_lock | driven by the real buffer, code 7, vint 0.6 V: divides from 5.95 to 6.85 GHz input at tt, free-running 3.204 GHz; 2.48 mW |
| c2c, tspc_div16 | div_tr | c2c duty 50.6 % at 150 mV input, 253 ps delay, 2.3 mW into 100 fF a side; divider fb 5.000 ns, 107 ps from clk, 0.34 mW; divides at 4 GHz at tt and ff_cold, not at ss_hot (limit about 3.6 GHz) |

The block figures at ss_hot and ff_cold were printed by the same decks run one corner at a time while each
block was designed; `doc/failures.md` keeps each design failure met with its cause and fix, and
`doc/review.md` maps each finding of the plan's design review to its test or run.

## Commands

    make        # the lock bench at tt (whole transistor loop) and doc/plots/lock_tt.png
    make test   # what CI runs: the project's tests (pytest), then `signoff run signoff/mystrobe.toml`

`make test` fails on SIGNOFF FAIL or a failed test and prints `signoff/pending`, the one list of rows not
met and parts not built yet.

## Tools

The project needs `signoff`, the project's tested sign-off command, on the PATH (with ngspice 45 and the
IHP SG13G2 kit in $PDK_ROOT). Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list; SIGNOFF FAIL means that something not listed
failed. The project's own tests use pytest; the plots use matplotlib (`.ci/run` installs both).

## Layout of the repository

`blocks/` one leaf cell a file (`mystrobe_top.sp` wires them and is included by decks, never listed);
`benches/` the plain decks and the lock bench's script; `model/` the behavioural stand-ins the loop was
first closed on; `signoff/` the configuration, the copy of the locked limits, the pending list; `doc/` the
review table, the design failures, plots; `tests/` the project's own tests and their cases.
