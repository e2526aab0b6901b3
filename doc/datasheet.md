# mystrobe datasheet

mystrobe is a 6.4 GHz LC integer-N dual-path charge-pump PLL on IHP SG13G2 1.2 V that gives a DRAM PHY its
differential 3.2 GHz clock from a 200 MHz reference. This sheet is what a PHY team integrates from: the macro's
pins and levels, the figures of the specification's check with the run behind each, the power by block, the
reference range, the start-up sequence, the logic's register map and the C bring-up.

**Status.** The design is not signed off: `signoff run signoff/mystrobe.toml` ends SIGNOFF OPEN (every failing
row is on the project's pending list, signoff/pending), not SIGNOFF PASS. Every row of the specification is met; two
of the project's own rows are not: vco_drift_room (at every corner) and release_aperture (one of 41 release steps at
ss_hot). The figures are those of CI's run of 5b53336 unless another run is named. Every figure below names its
run; a figure said to be an estimate is one.

Documents cited: the specification (its section "The specification, as written" and its check), the
architecture plan (sections 1 to 6), the design review (findings R1 to R46 and the second review's cases), the
project's review table (doc/review.md) and its design failures (doc/failures.md).

## 1. Features

- Output: differential 3.2 GHz, rail-to-rail CMOS (outp, outn), from a divide-by-2 injection-locked divider
  (ILFD) after a 6.4 GHz LC VCO, through a CML-to-CMOS converter and an output driver whose duty-cycle loop holds
  each side at 50 % at tt, ss_hot and ff_cold, the corners the outbuf bench judges; each side benched into 100 fF
  (the PHY's load). At ff and 105 °C the loop fails: with nominal devices each side stays outside 48 to 52 %.
- Reference: 200 MHz nominal; the logic's trim is set for 195 to 205 MHz in five steps (REF register); N = 32
  (ILFD ÷2, then a TSPC ÷16), integer-N, fixed.
- Loop: tri-state PFD, separate integral pump (about 80 µA into Ci = 30 pF) and proportional pump (0.5 mA × trim
  into Rp = 12 kΩ, Cp = 0.5 pF), each steering its own varactor in the VCO; 5 MHz bandwidth by design (specified
  3.75 to 6.25 MHz after trim; 4.5 to 5.6 MHz over the bands at tt, ss_hot and ff_cold, 4.4 to 5.9 MHz over the
  crossings of supply and temperature, section 10).
- VCO: NMOS cross-coupled LC with a 4-bit MIM bank (16 bands, at least 30 % overlap at every corner); the ILFD's
  L2 bank follows it from one joint table, so the ILFD divides in every band the search visits.
- Calibration in logic, no measured trim at start-up: a joint band search (VCO and ILFD banks together, the end
  bands accepted only within their reach) and a proportional-pump trim by reference code and band.
- Flags: lock, loss of lock (LOL), BAND_ERR, LOCK_ERR, NOFB_ERR, REF_LOST (an fb-clocked watchdog that acts with
  no reference edge), REG_ERR; two pins (lock, err) that need no bus.
- Register bus in the reference's clock domain: 6-bit address, 16-bit data; a C bring-up written against two
  calls (`mystrobe_rd`, `mystrobe_wr`).
- Four enables (bias; RF chain; converters; pumps), driven in order by the logic's sequencer.
- Supply 1.2 V ± 5 %, -40 to 105 °C; corners tt (27 °C, 1.20 V), ss_hot (105 °C, 1.14 V, worst-case passives,
  coil Q 10, L +2 %), ff_cold (-40 °C, 1.26 V, best-case passives, coil Q 12, L -2 %), as the specification's
  check defines them.
- Every analog block hand-written SPICE on the kit's sg13_lv devices, cap_cmim and rppd; the ILFD core is drawn
  (589 × 145 µm) and every bench that uses it simulates its extraction; the coils are the project's coupled pi
  models (no coil is drawn).

## 2. Block diagram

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
 logic (rtl/, mystrobe_logic): sequencer, band search from the joint table, trim, lock/LOL/errors, registers
 bring-up (fw/, C): mystrobe_bringup() over mystrobe_rd() / mystrobe_wr()
```

The IP is two parts that the integrator places side by side: the transistor macro `mystrobe_top`
(blocks/mystrobe_top.sp, the leaf cells of blocks/) and the synthesisable logic `mystrobe_logic` (rtl/). The
logic's outputs drive the macro's control ports; the macro's fb and j[7:0] clock and feed the logic.

## 3. Pins and levels

### The transistor macro, mystrobe_top (blocks/mystrobe_top.sp)

| Pin | Dir | Level | Connect to |
|---|---|---|---|
| vdd, vss | supply | 1.2 V ± 5 % (1.14 to 1.26 V) | the PHY's analog supply; one supply for every block |
| ref | in | CMOS, 0 to vdd; 195 to 205 MHz | the reference; benched from an ideal source with 20 ps edges (no reference driver is benched yet: design review R34 is open) |
| outp, outn | out | CMOS, 0 to vdd, differential 3.2 GHz | the PHY; through the output driver (outdrv, a duty-cycle loop a side), benched into 100 fF a side; duty cycle 48.58 to 51.10 % over 30 mismatch samples at each of tt, ss_hot and ff_cold, 3.12 and 3.28 GHz (outbuf bench, development run build/sim-obmm3); at ff and 105 °C the duty loop fails: with nominal devices each side stays outside 48 to 52 %; about 140 ps from the converter to the pin at tt; the duty loop settles within about 45 ns of en_div at ss_hot, before which the output may hold high |
| fb | out | CMOS, 200 MHz at lock | the logic's fb_clk (and the PFD inside the macro) |
| j0 .. j7 | out | CMOS, the divider's Johnson state | the logic's j[7:0] |
| rst | in | CMOS, 1 holds the PFD in reset | the logic's pfd_rst |
| rstb | in | CMOS, 0 holds the divider in reset | the logic's div_rstb |
| hold | in | CMOS, 1: pumps off, vint tied by tsel, vprop tied to vcm | the logic's hold |
| tsel1, tsel0 | in | CMOS; vint tie 00 vmid, 01 vlo, 10 vhi | the logic's tsel[1:0] |
| b3 .. b0 | in | CMOS; VCO bank code (higher code, lower frequency) | the logic's vco_code[3:0] |
| c3 .. c0 | in | CMOS; ILFD L2 bank code | the logic's ilfd_code[3:0] |
| t3 .. t0 | in | CMOS; proportional pump Ip = 0.5 mA × (0.6 + 0.06 code) | the logic's ip_code[3:0] |
| en_bias, en_rf, en_div, en_cp | in | CMOS, 1 on | the logic's enables of the same names |
| vint, vprop | analog | the two control voltages (0.3 V to vdd - 0.3 V is vint's usable range) | nothing: brought out for the benches; no load was benched on them |

The logic's output inj_bias[1:0] has no pin on the macro: the ILFD's injector bias comes from its own replica
(design review R15), and the joint table's field is 0.

### The logic, mystrobe_logic (rtl/)

| Pin | Dir | Clock domain | Meaning |
|---|---|---|---|
| ref_clk | in | - | the reference, taken at the PFD's own ref node |
| fb_clk | in | - | the macro's fb |
| rst_n | in | asynchronous | power-on reset, active low; the ref domain leaves reset on the second ref_clk edge after it rises |
| j[7:0] | in | fb (sampled by ref) | the macro's j7 .. j0 |
| addr[5:0], wdata[15:0], we, re | in | ref_clk | register bus (section 11) |
| rdata[15:0] | out | ref_clk | register bus read data |
| lock | out | ref_clk (cleared asynchronously by the watchdog) | lock flag |
| err | out | - | any sticky error flag, or the watchdog's own lost flag (so err rises with no reference) |
| pfd_rst, div_rstb, hold, tsel[1:0], vco_code[3:0], ilfd_code[3:0], inj_bias[1:0], ip_code[3:0], en_bias, en_rf, en_div, en_cp | out | ref_clk | to the macro (above) |

Nothing in the logic moves without the reference except the watchdog and the fb Gray counts: the register bus
needs ref; the pins lock and err do not need the bus.

## 4. The specification's check: every row, at every corner

The table below is written by `benches/datasheet_rows.py` from the reports that `signoff run` leaves
(build/signoff/mystrobe and build/signoff/ilfd, each with its report.json and spec/values.csv), and names the run
it came from; it is made again after each CI run (`make datasheet LABEL="CI's run of COMMIT"`, which also
writes the reference range of section 8). Limits are the specification's; "-" marks a corner
at which the specification's check does not judge the row. Status: met ("on the schematic" where signoff
simulated a block's schematic because the block is not drawn: only the ILFD core is); **not met** (pending: on
signoff/pending); stretch (a stretch row, printed, gates nothing); pending (no figure: its bench is not built
yet). The div bench's chirp stops 40 % above the highest clock the divider can see, so div_margin's 40 is a lower
bound.

The rows ending _ff_m40_114 (issue 35) are judged at ff transistors with ff_cold's passives, -40 °C, 1.14 V; the
table gives their figure under ff_cold. The whole loop's rows at that crossing and the other rows that CI does not
run are on signoff/pending with their figures (README).

<!-- datasheet_rows: begin -->
Generated by benches/datasheet_rows.py from the local run of .ci/run on a6fc88f (/work/ci35/main/build/signoff/mystrobe/report.json: mystrobe, verdict OPEN; /work/ci35/main/build/signoff/ilfd/report.json: ilfd, verdict PASS): do not edit by hand between these markers; run it again after a CI run.

| Row | Figure | Limit | tt | ss_hot | ff_cold | Bench and run | Status |
|---|---|---|---|---|---|---|---|
| first_lock | lock.phase_err_ps | ≤ 50 ps | 11.649 | - | - | lock bench, the local run of .ci/run on a6fc88f | met on the schematic |
| first_lock_period | lock.period_err_ppm | ≤ 500 ppm | 19.623 | - | - | lock bench, the local run of .ci/run on a6fc88f | met on the schematic |
| lock_corners | loop.phase_err_ps | ≤ 50 ps | 14.85 | 18.545 | 2.567 | loop bench, the local run of .ci/run on a6fc88f | met on the schematic |
| lock_corners_period | loop.period_err_ppm | ≤ 500 ppm | 4.814 | 3.66 | 4.434 | loop bench, the local run of .ci/run on a6fc88f | met on the schematic |
| power | lock.power_mw | ≤ 36 mW | 18.78 | - | - | lock bench, the local run of .ci/run on a6fc88f | met on the schematic |
| model_match | loop.step_mismatch_pct | ≤ 20 % | 4.764 | 2.573 | 6.554 | loop bench, the local run of .ci/run on a6fc88f | met on the schematic |
| ilfd_margin | ilfd.margin_mhz | ≥ 40 MHz | 45.675 | 43.182 | 48.367 | ilfd bench, the local run of .ci/run on a6fc88f | met on the schematic |
| vco_fmin | vco.fmin_ghz | ≤ 6.24 GHz | 5.7614 | 5.5159 | 6.0118 | vco bench, the local run of .ci/run on a6fc88f | met on the schematic |
| vco_fmax | vco.fmax_ghz | ≥ 6.56 GHz | 7.0188 | 6.7881 | 7.2499 | vco bench, the local run of .ci/run on a6fc88f | met on the schematic |
| vco_overlap | vco.overlap_pct | ≥ 30 % | 53.787 | 43.386 | 61.474 | vco bench, the local run of .ci/run on a6fc88f | met on the schematic |
| device_stress | stress.worst_v | ≤ 1.6 V | 1.4225 | 1.354 | 1.4854 | stress bench, the local run of .ci/run on a6fc88f | met on the schematic |
| bandwidth | model.bw_mhz | 3.75 to 6.25 MHz | 4.5404 | 5.6035 | 4.615 | model bench, the local run of .ci/run on a6fc88f | met on the schematic |
| peaking | model.peaking_db | ≤ 1.5 dB | 0.5349 | 0.3806 | 0.5618 | model bench, the local run of .ci/run on a6fc88f | met on the schematic |
| jitter | noise.jitter_ps | ≤ 1.5 ps | 0.29099 | - | - | noise bench, the local run of .ci/run on a6fc88f | met on the schematic |
| jitter_stretch | noise.jitter_ps | ≤ 1.2 ps | 0.29099 | - | - | noise bench, the local run of .ci/run on a6fc88f | stretch, met on the schematic: 0.290992 ps (at most 1.2) at tt |
| ref_spur | pump.spur_dbc | ≤ -40 dBc | -67.203 | -69.535 | -61.865 | pump bench, the local run of .ci/run on a6fc88f | met on the schematic |
| static_phase | pump.static_phase_ps | ≤ 40 ps | 19.927 | 24.564 | 19.901 | pump bench, the local run of .ci/run on a6fc88f | met on the schematic |
| lock_time | model.lock_us | ≤ 10 us | 6.3196 | 6.3196 | 6.3196 | model bench, the local run of .ci/run on a6fc88f | met on the schematic |
| oob_cases | model.oob_cases | ≥ 5 | 5 | 5 | 5 | model bench, the local run of .ci/run on a6fc88f | met on the schematic |
| oob_false_locks | model.oob_false_locks | ≤ 0 | 0 | 0 | 0 | model bench, the local run of .ci/run on a6fc88f | met on the schematic |
| oob_missed_flags | model.oob_missed_flags | ≤ 0 | 0 | 0 | 0 | model bench, the local run of .ci/run on a6fc88f | met on the schematic |
| duty | outbuf.duty_pct | 48 to 52 %, 30 samples | 48.795 to 50.838 (30 samples) | - | - | outbuf bench, the local run of .ci/run on a6fc88f | stretch, met on the schematic: 48.795 % (at least 48, at most 52) at tt sample 27; 30 values from 48.795 to 50.838 |
| logic_failures | logic.failures | ≤ 0 | 0 | - | - | logic bench, the local run of .ci/run on a6fc88f | met |
| logic_cases | logic.cases | ≥ 20 | 41 | - | - | logic bench, the local run of .ci/run on a6fc88f | met |
| flow_setup | flow.setup_slack_ns | ≥ 0 ns | 0.2229 | - | - | flow bench, the local run of .ci/run on a6fc88f | met |
| flow_hold | flow.hold_slack_ns | ≥ 0 ns | 0.0538 | - | - | flow bench, the local run of .ci/run on a6fc88f | met |
| flow_drc | flow.drc_errors | ≤ 0 | 0 | - | - | flow bench, the local run of .ci/run on a6fc88f | met |
| flow_lvs | flow.lvs_errors | ≤ 0 | 0 | - | - | flow bench, the local run of .ci/run on a6fc88f | met |
| loop_bandwidth | loop.loop_bw_mhz | 3.75 to 6.25 MHz | 4.4284 | 5.3274 | 4.4695 | loop bench, the local run of .ci/run on a6fc88f | met on the schematic |
| bandwidth_agree | loop.bw_agree_pct | ≤ 10 % | 2.53 | 0.945 | 4.889 | loop bench, the local run of .ci/run on a6fc88f | met on the schematic |
| bandwidth_ff_m40_114 | model_loop.bw_mhz | 3.75 to 6.25 MHz | - | - | 4.3648 | model_loop bench, the local run of .ci/run on a6fc88f | met on the schematic |
| peaking_ff_m40_114 | model_loop.peaking_db | ≤ 1.5 dB | - | - | 0.6225 | model_loop bench, the local run of .ci/run on a6fc88f | met on the schematic |
| ilfd_start_mode | ilfd_start.mode_wrong | ≤ 0 | 0 | 0 | 0 | ilfd_start bench, the local run of .ci/run on a6fc88f | met on the schematic |
| vco_dead_points | vco.meas_failures | ≤ 0 points | 0 | 0 | 0 | vco bench, the local run of .ci/run on a6fc88f | met on the schematic |
| vco_drift_room | vco_drift.drift_room_mhz | ≥ 0 MHz | -26.57 | -19.86 | -30.05 | vco_drift bench, the local run of .ci/run on a6fc88f | **not met** (pending) |
| div_margin | div.margin_pct | ≥ 15 % | 40 | 21.36 | 40 | div bench, the local run of .ci/run on a6fc88f | met on the schematic |
| release_aperture | div_release.failures | ≤ 0 steps | 0 | 1 | 0 | div_release bench, the local run of .ci/run on a6fc88f | **not met** (pending) |
| ilfd_core_range | ilfd_core.range_mhz | ≥ 300 MHz | 828.6 | 473.9 | 1114 | ilfd_core bench, the local run of .ci/run on a6fc88f (ilfd.toml) | met |
<!-- datasheet_rows: end -->

Rows not met, said plainly:

- **vco_drift_room** (the project's own row, the second review's case 2): negative at every corner (-26.57 /
  -19.07 / -30.00 MHz in CI's run of 5b53336): a band chosen at -40 °C does not hold the target with vint alone
  when the chip warms to 105 °C. The VCO's tail bias follows the bias cell's temperature coefficient (about 1.7
  times from -40 to 105 °C). Until the repair (design review R22), a PHY that sees a large temperature swing after
  lock must expect LOL and re-run the bring-up.
- **release_aperture** (the project's own row, design review R42): one of 41 release steps at ss_hot in CI's run
  of 5b53336 (0 at tt and ff_cold): a divider reset released 0.5 ps past its synchroniser's aperture centre puts the
  first fb two clk periods late, a closing error 625 ps larger than the divider's contract, on the calibrations
  whose release falls in that sub-picosecond window. No run here has followed a loop closed that way. Three repairs
  are recorded in doc/failures.md; none held at ss_hot.

Figures near their limit: ilfd_margin holds 43 to 48 MHz against 40 MHz, but the bench's direct step lies about
50 MHz beyond each band edge, so the row cannot show more than about 50 MHz whatever the real margin (design
review, smaller findings of R32-R40); first_lock is the lock bench closing at its worst ILFD phase (design review
R23).

Also known, from the design review and not yet a row (its findings, open): the whole loop's static phase at
slow-cold (ss, 1.14 V, -40 °C) reads -27.9 ps over the lock bench's last 8 cycles on this design, still moving with
Ci = 30 pF (-32.6 ps settled with Ci = 10 pF; the README names both runs), against the 40 ps that the specification
asks (R46); the pump bench's static phase (the row's worst of three vint points) is 4.9 / 8.4 / 14.7 ps from the loop
bench's settled offset at tt / ss_hot / ff_cold, where R46 asks 5 ps; at slow-cold the divider's converter does not
toggle at the ILFD's least swing (R43); the benches drive ref and the control lines from ideal sources (R34); the
pumps wake 8 reference cycles before the close, which no bench sees (R35); the close's release delay is assumed
(R36); the lock detector's first window fails by construction (R38, section 9).
The specification's corners (tt, ss_hot, ff_cold) are what the table judges; the crossings are the design
review's (R33).

## 5. The logic's implementation

The logic (mystrobe_logic) is laid out by the project's OpenROAD flow on the kit's standard cells; its rows
(flow_setup, flow_hold, flow_drc, flow_lvs) are in the table of section 4.

| Figure | Value | Source |
|---|---|---|
| Area | 64,085 µm² of cells (3,396 cells, fillers aside) on a 457 × 457 µm die (209,068 µm²) that holds a 65 µm margin for the kit's fill; 61 % utilisation inside it. In the chip the margin is area that the chip's own fill can take over: the block's own density (about 32 % Activ, 26 % Metal2) is below the kit's 35 % minimums without it | the flow bench, development run build/sim-flow-2 |
| Cells | 3,396 of the kit's sg13g2 standard cells | same run |
| Power | 12.3 mW at the slow corner with OpenSTA's default switching activity (no simulated activity loaded; sequential cells 48 %, clock 34 %, combinational 18 %): an upper estimate, not a measurement | same run |
| Worst setup slack (slow corner), worst hold slack (fast corner) | +0.326 ns (ref at 4.8 ns, fb at 4.5 ns; path band[0] to inj_bias[1]), +0.0528 ns (a synchroniser's stage) on the kit's own Liberty with the flow's extracted parasitics | rows flow_setup, flow_hold; same run |
| DRC errors, LVS mismatches | 0 (the kit's run_drc.py, deep, main deck with its extra and antenna rules, on the filled GDS), 0 (the kit's run_lvs.py, deep, 3,396 cells matched) | rows flow_drc, flow_lvs; same run |

## 6. Power by block

The whole transistor loop in lock at tt: **18.75 mW** with the output driver (row power, limit 36 mW; the lock
bench's development run build/sim-lockob-tt on this tree, 40 reference cycles from near lock, the PHY's 100 fF a
side on the outputs; 17.34 mW in CI's run of a9aeb5f, before the output driver; the final CI run's figure is in the
row table above). The split by block comes from the power_split bench (benches/power_split.py:
blocks/mystrobe_top.sp with each block's vdd behind its own ammeter, the loop released near lock on the band that
the lock bench's search takes at the corner, with its joint table row and trim, averaged over 4 reference cycles
after 10 ns of warm-up), run by hand at each corner (`signoff sim signoff/mystrobe.toml power_split --corner C`,
POWER_SPLIT_BAND=4 at ss_hot and 10 at ff_cold; run folders build/sim-power-od-tt, -ss_hot, -ff_cold, 130 to 142 s
of one core each; these runs predate the PFD's input buffers and cp_int's wider switches of design review R46
and Ci = 30 pF of R41, so the PFD's and the pumps' shares are of the earlier cells). Without the output driver (the same bench on the tree before it, build/sim-power-sheet-*) its
totals were within 0.9 % of the lock bench's whole-loop power at each corner.

| Block | Cell | tt (mW) | ss_hot (mW) | ff_cold (mW) | Note |
|---|---|---|---|---|---|
| Bias | bias | 0.784 | 0.696 | 0.897 | includes every reference current it delivers into the other blocks' ib pins (VCO, buffer, ILFD about 50 µA each; pumps) |
| PFD | pfd | 0.300 | 0.265 | 0.369 | switching at 200 MHz near lock |
| Integral pump | cp_int | 0.164 | 0.128 | 0.207 | |
| Proportional pump | cp_prop | 0.889 | 0.740 | 1.067 | ip code 4 / 5 / 3 |
| VCO | vco | 3.804 | 3.701 | 4.070 | its tail and the bank's bias |
| VCO buffer | vco_buf | 3.469 | 3.028 | 3.713 | CML into the ILFD's injection gates |
| ILFD | ilfd | 2.494 | 2.349 | 2.689 | the drawn core's extraction |
| Output converter | c2c (PHY) | 1.567 | 1.282 | 1.875 | 3.2 GHz rail to rail into the output driver's input |
| Output driver | outdrv | 1.928 | 0.477 | 2.603 | its duty-cycle loop had not settled in this run's window (it starts from the operating point; at ss_hot its output toggles only from about 30 ns after the start, a start-up run of the outbuf deck outside the tree); settled, the outbuf bench reads 2.230 / 1.742 / 2.640 mW at 3.12 GHz into 100 fF a side (development runs build/sim-obnom-tt, -ss_hot, -ff_cold) |
| Divider's converter | c2c (divider) | 1.949 | 1.604 | 2.314 | into tspc_div16's clock (about 48 fF a side) |
| Divider | tspc_div16 | 0.962 | 0.835 | 1.119 | |
| **Total** | | **18.308** | **15.104** | **20.922** | band 7 / 4 / 10, fb 200.48 / 200.02 / 201.44 MHz over the window; with the output driver settled about 18.6 / 16.4 / 21.0 mW |
| Logic | mystrobe_logic (synthesised) | 12.3 at the slow corner, default activity (build/sim-flow-2) | | | not in the transistor total; the architecture plan's budget is 2 mW (section 2) |

The loop is released near lock but not settled in these runs (the RF chain starts from its operating point, not
the lock bench's settled start): the pumps' and the PFD's share is that of a loop pulling in, not of one held
in lock. With every enable low the whole top draws 1.63 / 1.15 / 2.28 mA at tt / ss_hot / ff_cold (the by-hand
startup bench's operating point, build/sim-r18-startup-tt, -ss_hot, -ff_cold; design review R25 measured 1.45 / 1.04 /
2.03 mA on an earlier top); its repair is open, so power-down is not a feature of this release.

## 7. Jitter, phase noise and the output clock

| Figure | Value | Source |
|---|---|---|
| Integrated random jitter of the 3.2 GHz output, 10 kHz to 100 MHz, tt (an estimate from the model) | 0.291 ps rms: VCO 0.165, bias cell 0.139, cp_int 0.137, supply 0.090, cp_prop 0.084, Rp 0.034, reference 0.033, PFD 0.024, divider 0.024, ILFD 0.022, output converter 0.014 ps; the output driver's own noise (three inverters after the converter) is not in the budget | noise bench, development run build/sim-noise8-tt (row jitter, limit 1.5 ps; stretch 1.2 ps) |
| Reference (crystal oscillator) phase-noise profile assumed | a 200 MHz crystal oscillator: -140 dBc/Hz at 10 kHz, -155 dBc/Hz at 100 kHz, a -160 dBc/Hz floor from 1 MHz | noise bench (model/noise.py's docstring) |
| Supply-noise density assumed | 20 nV/√Hz, white from 10 kHz to 100 MHz, on vdd (0.090 ps of the total). The supply the PHY provides must hold it: at 328 nV/√Hz the total reaches 1.5 ps, at 260 nV/√Hz 1.2 ps. Pushing at tt: the VCO -271.6 MHz/V with ideal biases, 213 MHz/V at 10 kHz with vcm and ib_vco following vdd; the ILFD 0.50 rad/V of output phase | noise bench, build/sim-noise8-tt |
| Output duty cycle under 30 mismatch samples (stretch, 48 to 52 %) | 48.80 to 50.84 % at tt, 48.58 to 50.87 % at ss_hot, 49.38 to 51.10 % at ff_cold, each side's time above vdd/2 and the differential, at 3.12 and 3.28 GHz into 100 fF a side; nominal 49.92 / 49.80 / 50.31 %. The drive is the ILFD tank's waveform at its least swing (the bench's stated constants from the div bench's band-15 runs); the tank's own mismatch is not in the samples | outbuf bench, development run build/sim-obmm3 (nominal: build/sim-obnom-tt, -ss_hot, -ff_cold) |

The phase noise by source is plotted in section 13. The reference spur at the VCO is in the row table (ref_spur:
-63.74 / -67.26 / -60.95 dBc in CI's run of a9aeb5f, limit -40 dBc, from the PFD and pump bench with the VCO's
settled gains).

## 8. Reference range that locks, per corner

The band search accepts a reference when 32·fref lies within the VCO's reach: from band 15 with vint tied to vlo
to band 0 with vint tied to vhi (architecture plan, section 3; design review R7, R10). The model bench
(model/fit.py) prints that reach at each corner from the transistor blocks' fit, reach_lo_ghz and reach_hi_ghz;
the lockable reference range is that reach divided by 32. The table is written by benches/datasheet_rows.py
from the model bench's run folders of CI's run (section 4); no CI run of this tree has been read yet.

<!-- datasheet_reach: begin -->
Generated by benches/datasheet_rows.py from the model bench's reach_lo_ghz and reach_hi_ghz in the local run of .ci/run on a6fc88f (/work/ci35/main/build/signoff/mystrobe/spec/model/CORNER/command.log), divided by N = 32.

| Corner | VCO reach (GHz) | Reference that locks (MHz) | Run |
|---|---|---|---|
| tt | 5.7725 to 7.0119 | 180.39 to 219.12 | model bench, the local run of .ci/run on a6fc88f |
| ss_hot | 5.5251 to 6.7836 | 172.66 to 211.99 | model bench, the local run of .ci/run on a6fc88f |
| ff_cold | 6.0276 to 7.2382 | 188.36 to 226.19 | model bench, the local run of .ci/run on a6fc88f |
<!-- datasheet_reach: end -->

The specified range is 195 to 205 MHz: the proportional-pump trim (TRIMTAB) is made for five codes there, and
`mystrobe_bringup()` refuses any other reference (MYSTROBE_BAD_REF). A reference outside the reach ends in
BAND_ERR with the loop open, not in a false lock: the model bench runs 100, 160 and 250 MHz and 1.5 % beyond the
reach at each end at every corner (rows oob_cases, oob_false_locks, oob_missed_flags).

## 9. Start-up sequence and lock time

The sequencer (rtl/mystrobe_logic.sv; rtl/README.md, "Sequencer") starts by itself after reset, clocked by the
reference. Cycles below are reference cycles at 200 MHz (5 ns).

| # | State | What happens | Leaves after |
|---|---|---|---|
| 0 | IDLE | every enable 0, hold 1, PFD in reset, divider held | auto-start after reset, or CTRL.START |
| 1 | BIAS | en_bias 1 | 60 cycles |
| 2 | RF | en_rf 1 (VCO, buffer, ILFD), en_div 1 (converters), divider held | 40 cycles |
| 3 | SEARCH | divider free, loop open (hold 1, vint tied to vmid); binary search over the joint table, one measurement of 20 settle + 64 counted cycles a trial; both bracketing bands measured, the nearer kept; an end band measured at vlo or vhi for its reach | about 350 cycles (4 trials); one or two more measurements (87 cycles each) for an end band |
| 4 | CLOSE | the chosen row applied at vmid, ip_code = TRIMTAB[REF] + the band's ip_adj, en_cp 1, divider held | 8 cycles; then on one reference edge: PFD out of reset, divider released, hold 0 |
| 5 | LOCKDET | loop closed; 256-cycle windows: phase within ±1 count (1/16 fb cycle) and drift within ±1 count (1.56 MHz at the VCO) | two good windows in a row: LOCKED; none within LOCKCFG.maxwin windows (4): LOCK_ERR |
| 6 | LOCKED | lock 1 | a window failing: LOL (sticky), back to LOCKDET |
| 7 | ERROR | loop open, hold 1 | CTRL.START or CTRL.STOP |

Timing from rst_n high (rtl/README.md, "Time to lock"): the close comes at reference cycle 460 (2.30 µs; the
logic bench's sequence_r18_r8 case sees it there); the latest lock before LOCK_ERR is at 1484 cycles (7.42 µs), or
1658 cycles (8.29 µs) with both end-band measurements. The first window after the close cannot pass: the phase
sampler's three flop stages hand it samples of the held divider (design review R38, open), so the earliest lock is
at 1228 cycles (6.14 µs; the logic bench's lock_200mhz case locks there), not the 972 cycles (4.86 µs) of two
windows, and **LOCKCFG windows must stay at 3 or more** (reset 4): with 2, which the register accepts, every
start ends in LOCK_ERR with the loop open.

**Lock time of the whole PLL** (row lock_time, limit 10 µs, from reset with the band search, worst of 195, 200
and 205 MHz and 8 closing phases, and 8 more on each band of a tie with the band forced, the logic co-simulated and
the C bring-up driving its bus): 6.3196 µs at every corner in CI's run of 5b53336 (the model bench; an estimate on the behavioural loop fitted to the transistor
blocks at each corner). The whole transistor loop's first lock (row first_lock) is run from near lock, not from
reset: the lock bench closes the loop at its worst ILFD phase and runs 40 reference cycles (section 4).

With no reference the sequencer does not run; a reference that stops after lock is caught by the fb-clocked
watchdog within 21 fb cycles (the logic bench saw 19 fb cycles, 97 ns): lock falls, hold and the PFD reset are forced, err
rises, and when the reference returns REF_LOST is set and the band search restarts (design review R9; the model
bench's stopped-reference case at every corner).

## 10. Loop figures on the chosen bands

The trim holds the proportional path's gain Kp = Ip·Rp·Kvp/N within ±15 % over the bands (worst Kp error 3.6 % in
the joint table, model/table.csv, from the tt runs): over the bands Kvp follows K0·(f / 6.4 GHz)^1.758 within 1 %, so
TRIMTAB carries the frequency law and each band's ip_adj is its residual from it (0 on every band), plus one code on
the bands that hold a target only where the VCO runs faster than at tt (bands 10 to 15, whose tt range lies below
6.24 GHz: ff or cold, where the pump current's beta-multiplier share and Rp run low). TRIMTAB's reset values: 5, 5,
4, 4, 4 for 195, 197.5, 200, 202.5, 205 MHz; ip_adj 0 (bands 0 to 9), +1 (10 to 15). The VCO's gains on the
6.4 GHz band (vco bench, development runs build/sim-vco-sheet-tt, -ss_hot, -ff_cold): band 7 / 4 / 10 at tt /
ss_hot / ff_cold, reaching 6.4 GHz at vint 0.746 / 0.713 / 0.610 V; Kvi 274 / 283 / 268 MHz/V as the mean slope
from vint 0.3 V to vdd - 0.3 V, 350 / 373 / 325 MHz/V below vdd/2 and 199 / 194 / 211 MHz/V above it; Kvp 137.5 /
137.4 / 139.7 MHz/V at vprop = vcm ± 0.1 V. Each pump current is 0.6 a copy of the beta multiplier's and 0.4 a V/R
leg's, so that Ip·Rp rises with the VCO's tail current as Kvp falls with it (bias_dc: Ip·Rp at code 0 5.993 / 6.683 /
5.573 V at tt / ss_hot / ff_cold, build/sim-bias6-*).

The loop's bandwidth and peaking per chosen band (model bench, the model's sampled loop with the proportional gain
from the pumps' kick runs; tt the README's local run of de9eca8, ss_hot and ff_cold its development runs
build/model1-ss_hot, -ff_cold of the present table), MHz and dB:

| Target | tt | ss_hot | ff_cold |
|---|---|---|---|
| 6.24 GHz | 4.729, 0.35 (band 9) | 5.558, 0.16 (band 6); 5.604, 0.38 (band 5, tied) | 4.626, 0.44 (band 13) |
| 6.40 GHz | 4.540, 0.30 (band 7); 4.711, 0.53 (band 6, tied) | 5.378, 0.20 (band 4) | 4.688, 0.56 (band 10) |
| 6.56 GHz | 5.007, 0.51 (band 4) | 5.587, 0.26 (band 2) | 4.615, 0.50 (band 8) |

The whole transistor loop's 50 ps reference step on the 6.40 GHz band (loop bench; tt the same run, ss_hot and
ff_cold development runs build/loop1-ss_hot, -ff_cold) reads 4.428 / 5.327 / 4.470 MHz, the model's bandwidth
within 2.5 / 0.9 / 4.9 % of it. At the crossings of supply and temperature the
least bandwidth is 4.365 MHz (ff, -40 °C, 1.14 V) and the largest 5.897 MHz (ss, -40 °C, 1.26 V), peaking at most
0.62 dB, every crossing of tt, ss and ff with -40 and 105 °C and 1.14 and 1.26 V evaluated (README, the rows in
brief); the whole transistor loop at ff, -40 °C, 1.14 V on 195 MHz reads 4.302 MHz, the model 2.2 % from it
(development run build/l195-1).

## 11. Register map and bit fields

Bus (ref_clk domain): `addr`, `wdata`, `we` sampled on a ref_clk rising edge; with `we = 1` the register takes
the value at that edge. With `re = 1` sampled at an edge, `rdata` takes the register's value (as it was just
before that edge) at that edge and holds it until the next edge at which `re = 1` is sampled; `rdata` is 0 after
reset. `we` and `re` together: the read returns the value before the write. The bus takes accesses from the third
ref_clk edge after rst_n rises. fw/mystrobe_regs.h holds the same map as C defines.

| Addr | Name | Access | Fields (reset) |
|---|---|---|---|
| 0x00 | ID | RO | 0x6D01 ('m', revision 1) |
| 0x01 | CTRL | WO, reads 0 | [0] START: re-run the sequencer; [1] STOP: everything off, loop open, divider held, state IDLE |
| 0x02 | STATUS | RO / W1C | [0] LOCK (live, the pin); [1] LOL; [2] BAND_ERR; [3] LOCK_ERR; [4] NOFB_ERR; [5] REF_LOST; [6] REG_ERR (sticky: write 1 to clear); [7] BUSY (live); [11:8] STATE (live, section 9); [15:12] 0 |
| 0x03 | REF | RW | [2:0] ref_code 0..4 = 195, 197.5, 200, 202.5, 205 MHz (2) |
| 0x04 | BAND | RO | [3:0] the band whose row drives the macro; after the search, the chosen band |
| 0x05 | TRIM | RO | [3:0] the applied ip_code |
| 0x06 | SEARCH | RW | [7:0] settle cycles before each window, 4..255 (20); [9:8] wsel, W = 32 << wsel (1: W = 64) |
| 0x07 | LOCKCFG | RW | [3:0] centre: the sampled Johnson state expected at lock (0); [5:4] phase tolerance (1); [7:6] drift tolerance (1); [10:8] windows from loop close to LOCK_ERR, 2..7 (4); keep it at 3 or more (section 9) |
| 0x08 | MEAS | RO | the last measurement, signed: sum of the fb advance over W reference cycles minus 16 W, in 1/16 fb cycles (> 0: VCO fast); one count is 400 MHz / W at the VCO (6.25 MHz at W = 64) |
| 0x09 | PHASE | RO | [6:0] the sampled fb phase {n: fb cycles modulo 8 in [6:4], Johnson state in [3:0]} |
| 0x10..0x14 | TRIMTAB[r] | RW | [3:0] base ip code for ref_code r (5, 5, 4, 4, 3) |
| 0x20..0x2F | TABLE[b] | RW | joint row of band b: [3:0] vco_code, [7:4] ilfd_code, [9:8] inj_bias, [13:10] ip_adj (signed), [15:14] 0 (reset values: model/table.csv) |

Any other address reads 0xFFFF (0x15 to 0x17 included) with no other effect.

**Refused writes.** Each is ignored as a whole (nothing else changes) and sets the sticky REG_ERR: an address
that does not exist; a read-only register (ID, BAND, TRIM, MEAS, PHASE); a reserved bit set (CTRL [15:2], STATUS
[0] and [15:7], REF [15:3], SEARCH [15:10], LOCKCFG [15:11], TRIMTAB [15:4], TABLE [15:14]); a code out of range
(REF > 4, SEARCH settle < 4, LOCKCFG windows < 2); CTRL with START and STOP together; CTRL.START while busy; a
write to REF, SEARCH, LOCKCFG, TRIMTAB or TABLE while busy. In IDLE, LOCKED and ERROR those registers are written;
REF, SEARCH, TRIMTAB and TABLE take effect from the next START; LOCKCFG written in LOCKED applies from the next
window.

**Flags.** Sticky flags clear only by writing 1 to their bit of STATUS; a flag set in the same cycle as its clear
stays set; CTRL.START does not clear them. err = LOL | BAND_ERR | LOCK_ERR | NOFB_ERR | REF_LOST | REG_ERR | the
watchdog's lost flag. NOFB_ERR: no fb edge for 32 reference cycles while the divider runs (SEARCH, LOCKDET,
LOCKED). LOL is flagged up to 256 reference cycles after the phase leaves the tolerance (a window is judged at its
end).

## 12. C bring-up (fw/)

fw/mystrobe.c, fw/mystrobe.h and fw/mystrobe_regs.h, C11, written against two calls that the integrator
supplies (a bus bridge on chip):

```c
uint16_t mystrobe_rd(uint8_t a);              /* read register a (6-bit address) */
void     mystrobe_wr(uint8_t a, uint16_t d);  /* write d to register a */

int  mystrobe_bringup(uint32_t ref_khz);      /* bring the PLL up for a reference of ref_khz kHz */
int  mystrobe_status(void);                   /* one STATUS read, as a code */
void mystrobe_clear(void);                    /* clear the sticky flags */
```

`mystrobe_bringup(ref_khz)`: refuses a reference outside 195000 to 205000 kHz before any register access; waits
until ID reads 0x6D01 (the logic is out of reset); writes CTRL.STOP (the sequencer started by itself at reset and
takes no REF write while busy); loads REF with the nearest of its five steps (a tie goes up); clears the sticky
flags; writes CTRL.START; then polls STATUS up to MYSTROBE_POLL_MAX (8192) times, one reference cycle a read,
about four times the slowest path that ends in a flag. It does not load TRIMTAB or TABLE: the logic's reset
values (the joint table made from the tt benches) stand.

| Code | Name | Returned when |
|---|---|---|
| 0 | MYSTROBE_OK | locked, no error flag |
| 1 | MYSTROBE_BAND_ERR | the band search found no band that reaches 32·fref: the loop is left open |
| 2 | MYSTROBE_LOCK_ERR | no lock within the lock detector's windows after the close (or, from mystrobe_status(), lock lost: LOL) |
| 3 | MYSTROBE_NOFB_ERR | no edges from the divider |
| 4 | MYSTROBE_REF_LOST | the reference stopped (the fb-clocked watchdog) |
| 5 | MYSTROBE_TIMEOUT | neither lock nor an error flag within MYSTROBE_POLL_MAX status reads, or ID never read right |
| 6 | MYSTROBE_BAD_REF | ref_khz outside 195000..205000: refused, no register touched |
| 7 | MYSTROBE_BUSY | mystrobe_status() only: the sequencer is running, no lock and no error yet |

When several flags are set the first of REF_LOST, NOFB_ERR, BAND_ERR, LOCK_ERR is returned (a stopped reference
explains every other flag). Each code is shown by tests/test_fw.py against a fake register file (`make -C fw
test`), and the routine runs compiled into the model bench's co-simulation at every corner: every lock case
returns OK, every out-of-band case an error (rows oob_missed_flags, oob_false_locks).

## 13. Plots

Each PNG is drawn by a committed script from a named run.

**VCO tuning curves at the three corners** (doc/plots/vco_tuning.png; benches/plot_vco.py, `make plot-vco`,
from the vco bench's development runs build/sim-vco-sheet-tt, -ss_hot, -ff_cold of this tree, 5.1 / 4.6 / 4.6
minutes of one core, whose fmin, fmax and overlap equal CI's run of a9aeb5f): frequency against vint for the 16 bands at vint 0.3 V,
vdd/2 and vdd - 0.3 V, vprop at vcm, every point 7 ns from a settled start; shaded, the specification's 6.24 to
6.56 GHz. Each band's curve is steep below vdd/2 and flat above it (the lopsided curve of design review R22).

![VCO tuning curves](plots/vco_tuning.png)

**Lock transient at tt** (doc/plots/lock_tt.png; benches/plot_lock.py from the lock bench in the README's local run
of de9eca8): phase error and vint per reference cycle after the close, the whole transistor loop closed at its worst
ILFD phase (77.5 ps late), the last 8 cycles shaded (first_lock 11.65 ps; with Ci = 30 pF vint still moves about 3.3 mV
over the 40 cycles, so the loop bench's settled offset, -14.85 ps at tt in the same run, is the settled figure).

![lock at tt](plots/lock_tt.png)

**Phase noise by source at tt** (doc/plots/phase_noise_tt.png; benches/plot_noise.py, `make plot-noise`, from the noise bench in the README's local run of de9eca8): each source's phase noise at the 3.2 GHz output, shaped by the noise bench's own continuous loop fitted in the same run (bandwidth 4.995 MHz, peaking 0.27 dB on band 7 at tt, where the model bench's sampled loop reads 4.540 MHz and the whole transistor loop 4.428), and their total: 0.291 ps, of which the VCO 0.176, the bias cell 0.139, cp_int 0.124, the supply 0.089 (at the stated 20 nV/√Hz) and cp_prop 0.085 ps. Every noise figure is an estimate: the VCO through its impulse sensitivity function (40 charge kicks) and .noise at 32 bias points of its cycle, the pumps from their on-state .noise gated by the PFD's overlap, the ILFD's own noise taken above its 110 MHz tracking corner; what the bench does not model is listed in model/noise.py's docstring.

![phase noise by source at tt](plots/phase_noise_tt.png)

**The drawn ILFD core** (doc/plots/ilfd_layout.png; layout/plot.py from build/layout/ilfd.gds in `make
layout`): 589 × 145 µm, the bias left, the core mirrored about x = 0, the L2 bank right; the coils stay pi models
outside, at its pins.

![drawn ILFD core](plots/ilfd_layout.png)

**Model against transistors** (doc/plots/loop_step.png; benches/plot_loop.py from the loop bench in the README's
local run of de9eca8): the whole transistor loop's and the fitted model's answers to a 50 ps reference step at each
corner (row model_match: 4.8 / 2.6 / 5.3 % of the step).

![loop bench: step responses](plots/loop_step.png)
