# Design failures met, with cause and fix

Each note: what was seen, the cause, the fix, and the bench that showed it. Block notes come from the block
benches in benches/ run through `signoff sim` at tt unless a corner is named.

## bias (benches/bias_dc.sp)
- **Slow enable.** Seen: settle_ns 335 ns at tt in the first cut, the currents still 9 % low at 400 ns.
  Cause: core PMOS units of w=40u l=2u (about 5 pF on pb) and a weak, body-affected start-up device.
  Fix: core units w=20u l=1u and a stronger kick device with a weaker sense device; 74 to 114 ns now.
- **Settling figure spoiled by trap.** Seen: ammeter currents wandered about 1 % and settle_ns read 380 ns.
  Cause: trapezoidal integration rings on the capacitive currents the ammeters read. Fix: this bench, which
  holds no oscillator, integrates with gear and judges settling in a 1 % band.
- **V/R loop short of phase margin.** Seen: 30 to 37 degrees at a 17 to 32 MHz crossover, 9 % overshoot of
  ib_cpp at ss_hot. Cause: a large PMOS mirror load put a pole near 60 MHz beside the pass device's large
  gate. Fix: small load devices, half-width pass units, a 1 pF Miller capacitor with a 1.6 kohm nulling
  rppd: 55 to 62 degrees.
- **vmid slow after a hold tie.** Seen: with 6 kohm ladder segments a 10 pF tie from 0.3 V took 366 ns to
  return within 3 mV. Cause: 6 kohm times about 12 pF. Fix: 2 kohm segments; 131 to 152 ns.
- **V/R reference first taken from vcm** (found in design, before a run). vcm moves with any average pump
  current through its 3 kohm divider and would have moved ib_cpp. Fix: a separate quiet vref divider.

## pfd (benches/pfd_tr.sp)
- **Reset pulse of 200 ps in the first cut.** Seen: 200 ps up/dn overlap at tt, 17 ps up/upb misalignment.
  Cause: a five-stage reset loop (AOI, inverter, x, y, q) with the output drivers hanging on loop nodes.
  Fix: a three-stage loop y -> q -> x -> y, reset stacks acting on x directly, wide loop devices, outputs
  through separate pre-drivers: 85.7 ps at tt, 118.9 ps at ss_hot, 64.6 ps at ff_cold.
- **Output pulses collapsed.** Seen: peaks of 0.2 to 0.9 V with small tapered pre-drivers. Cause: an 85 to
  100 ps pulse does not survive a fan-out 3 to 7 chain here (a fan-out-of-4 inverter takes about 43 ps).
  Fix: pre-drivers about as strong as the drivers; the pulse width is set in the loop, never in buffers.
- **Gain step at zero phase.** Seen: net width of +-34 ps at +-20 ps offset with one reset stack a side.
  Cause: the stack's inner node, so the reset time, depended on which input came last. Fix: two stacks in
  both orders in parallel on each x: +-24.05 ps at +-20 ps. A small-signal gain of about 1.25 remains
  (listed as a weakness in the review table).
- **Missed first edge at ss_hot.** Seen: with a 0.5 um precharge device an fb edge 300 ps after a reset was
  missed. Cause: x needed 1.1 ns to recharge at ss. Fix: 1.5 um precharge PMOS: 0.3 ns (tt), 0.4 ns (ss).

## cp_int, cp_prop (benches/pump_dc.sp, benches/pump_tr.sp)
- **cp_prop current moved with corner.** Seen: 574 / 613 uA at code 7 at ff_cold (510 nominal). Cause: the
  reference diode's drain and the trim segments' drains sat at different voltages, and the short devices
  followed them. Fix: low-voltage cascodes gated at vcm on both, longer mirror devices.
- **cp_prop code 15 collapsed at ss_hot.** Seen: 633 / 568 uA instead of 750. Cause: 16u/8u steering
  switches acted as cascodes and ate the sources' headroom. Fix: 32u/16u switches.
- **cp_prop hold leaked onto vprop.** Seen: 28 mV at ss_hot. Cause: the source gate floated in hold and the
  x12 source multiplied the NMOS leakage at 105 C. Fix: the source gate is pulled to vdd in hold.
- **cp_int hold by cutting the bias.** Seen: the source gate stopped at 1.07 V, and at release vint stepped
  14 to 20 mV over 50 to 100 ns. Cause: a reverse path through amplifier A's PMOS input pair and 2 pF to
  re-slew. Fix: an output transmission gate; bias and servo stay live in hold.
- **That gate raised the DC mismatch.** Seen: 5.1 % at ss_hot, vint 0.84 V. Cause: its drop pushed the PMOS
  source out of saturation. Fix: wider gate (16u/8u) and PMOS source unit (12u): 1.31 % now.
- **Slow tie.** Seen: over 100 ns to reach vmid within 5 mV. Cause: narrow tie switches. Fix: 40u switches:
  33 ns at tt, 60 ns at ss_hot.
- **Servo rang.** Seen: the replica midpoint rang +-6 mV at about 90 MHz for 90 ns. Cause: two high-impedance
  nodes, two low poles. Fix: 0.5 pF with 3.3 kohm across the replica PMOS.
- **Bench slips.** pump_dc first took up and dn from two instances, so mismatch sampling read 7.3 %; now one
  instance. pump_tr first crashed on `alterparam` with an expression; values are now carried in `set`.

## vco, coil_vco, vco_buf (benches/vco_tune.sp)
- **Buffer tail crushed.** Seen: tail at 0.09 V, 2.2 mA of 3.2 mA, 0.26 to 0.33 V a side. Cause: with its
  gates on the tank's DC (vdd) the pair needs about 0.8 V Vgs, which left the tail no headroom. Fix: inputs
  AC-coupled and re-biased at 0.79 vdd, 32 um pair, 320 ohm loads.
- **VCO stopped at ss_hot.** Seen: with a 24 um pair the amplitude on band 15 at vint 0.3 V decayed from 0.35
  to 0.08 V in 20 ns. Cause: 3.8 mS of tank loss (coil Q 10 at 5.55 GHz) against too little gm. Fix: 64 um
  pair in moderate inversion; the swing is now current-limited.
- **Transient aborted at ff_cold.** Seen: timestep too small on band 0. Cause: the start-up kick (.ic of
  +-0.1 V across a coil that is a DC short to vdd) put about 90 mA into the coil. Fix: a +-5 mV kick, which
  the core grows in about 1 ns; the lock bench uses the same kick.
- **Kvi varied 4x across vint.** Seen: 90 MHz/V at 0.35 V against 380 MHz/V at 0.65 V. Cause: with its gate
  at vdd the varactor's C-V step sits near 0.68 V. Fix: the integral varactor split in two halves, one
  AC-coupled with its gate at 0.6 vdd: 218 to 342 MHz/V on band 7.
- **Top-band overlap short.** Seen: 44 % at the top with bands sized for Kvi 225 MHz/V. Cause: the top bands
  swing most, which smooths the C-V curve and narrows the band in C while the bank step is fixed. Fix: bands
  about two steps wide: >= 52 % at tt, at the cost of Kvi about 285 MHz/V (listed in the review table).
- **The coil inside the VCO cell.** Seen: the first vco.sp instantiated coil_vco itself while
  mystrobe_top also wires it; the project's test `test_leaf_cells_are_leaves` failed. Cause: a leaf cell
  holding another listed cell (and the tank coil twice in the loop). Fix: the coil is wired only by the top
  and by the benches.
- **vint points fixed at 0.3 and 0.9 V.** Seen: the first vco_tune swept vint to 0.9 V at every corner, past
  vdd - 0.3 V = 0.84 V at ss_hot (fmax read 6.872 GHz there). Fix: vint = 0.3 V, vdd/2, vdd - 0.3 V and
  vprop = vdd/2 +- 0.1 V of the corner: 6.855 GHz at ss_hot.

## ilfd, coil_ilfd (benches/ilfd_lock.sp)
- **Core current-starved.** Seen: 0.63 mA instead of 2 mA, tail at 38 mV, +-0.1 V at 4.1 GHz. Cause: PMOS Vsg,
  NMOS Vgs and the tail's Vds do not fit in 1.2 V at 0.45 to 0.5 V thresholds with a 32 um PMOS pair and a
  high-overdrive mirror diode. Fix: PMOS 160 um, NMOS 60 um, diode 8u/0.5u, tail 44 units (2.2 mA).
- **Injection saturation at the starting coil values.** Seen: with k12 = 0.6 and L_inj/L1 = 2.4 (gap gain
  1.94) the swing fell from +-0.52 V (injectors off) to +-0.20 V. Cause: the injectors' mean conductance
  loads the tank by B^2 g0 and they conduct on the gap voltage alone. Fix: re-derived gap gain B = 1.64
  (L_inj 2.6 nH, L_inj/L1,eff = 0.76, k12 = 0.6; derivation in the header of blocks/ilfd.sp) with more core
  current; the input lock range stays about 1 GHz at tt.
- **Frequency plan too high.** Seen: code 0 at 4.14 GHz, then 3.76 GHz, against 3.55 GHz. Cause: tank
  capacitance under-estimated. Fix: fixed MIM and bank resized: code 0 at 3.57 GHz, code 15 at 2.83 GHz.
- **Coupled-coil model not physical.** Seen: measures failed in an exploration run at k12 = 0.01. Cause: the
  implied L1-L2 coupling factor exceeded 1. Fix: the halves' coupling follows from a fixed L1 flux fraction.
- **Bench slips.** A 47-cycle window from 15 ns did not fit a 30 ns run at 5.85 GHz and a failed .meas left an
  old value (divides = 0, 2e6 ppm): 40 cycles from 13 ns, every time variable cleared before each measure.

## c2c, tspc_div16 (benches/div_tr.sp)
- **c2c duty 55.7 % at tt.** Cause: en gated through a NAND stage whose stacked NMOS made rise and fall
  unequal, an error that grew along the chain. Fix: plain inverters at one P/N ratio, en moved to clamps on
  the first stage's inputs, a latch at the driver inputs: 50.6 %.
- **Divide by 17 at ss_hot with a 3.6 to 4 GHz clock** (first divider: an inverter between flops, the
  majority gate on raw flop outputs). Cause: the majority-gate link missed the clock-low window (slow rise,
  the gate's fall and a two-transistor pull-up in a row), and the dip of held-high flop outputs at the clock
  edge glitched the gate. Fix: no gate between flops, the ring's extra inversion inside the majority gate,
  side inputs from the buffered pins, a doubled pull-up on flop 4: ss_hot now divides up to 3.6 GHz, about
  10 % above the highest 3.28 GHz; it still fails at 4 GHz (listed in the review table).
- **c2c did not toggle at ss_hot with 150 mV input.** Cause: a latch on the second stage's outputs, where
  the signal is still small, held its state; each inverter's gain at 3.2 GHz at ss_hot is only about 1.7.
  Fix: two more gain stages before the first latch, and no latch on small-signal nodes.
- **A disabled c2c drew 1.07 mW.** Cause: both outputs forced low made the cross-coupled latches fight the
  stages driving them. Fix: the two sides clamp to opposite levels (outp 0, outn 1): 0.13 mW.
- **No single or double 2-input gate change makes an 8-flop Johnson ring self-correcting** (an exhaustive
  search of the ring's logic): one 3-input majority gate, d5 = MAJ(j0, j4, j5), does; every one of the 256
  states returns to the legal sequence within 13 clocks in that logic search. At transistor level one of the
  two worst start states was run at each corner.
- **Bench slips.** `let jb = jv > vh` redirected output to a file named vh (now `gt`); the c2c delay wrapped
  to 22 ps at ss_hot (the search now starts 100 ps after the input crossing); clk-to-fb was first taken from
  an edge inside the reset-recovery window (now measured in steady state).

## The loop (benches/lock.py)
- **Band-search measure on a differential node.** Seen: `.meas tran ... when v(tp,tn)=0` found "no such
  vector" and the search stopped. Cause: ngspice's .meas takes no differential node. Fix: `when v(tp)=v(tn)`.
- **Phase error printed in seconds.** Seen: phase_err_ps = 0.0000 on the first stand-in loop, where the
  per-cycle log showed 0.2 ps. Cause: the mean was printed without its scale. Fix: printed in ps, and the
  project's test of the stand-in loop bounds it.
- **Swaps from the stand-in loop.** Each cell was swapped into the behavioural loop (model/standins.sp) in
  the order PFD; bias, PFD and pumps; the RF chain (VCO, coil, buffer, ILFD, coils); all. None broke the
  loop. The swap with the first-cut PFD and pumps settled slowly, still -27 ps at cycle 40 (a static offset
  from the pumps' and PFD's first cuts, since reduced: see their notes above).

## Repairs after the review of the first loop (design review R12 to R20)

### vco, vco_buf, c2c, tspc_div16 (benches/vco_tune.sp, benches/stress.py, benches/vco_drift.py)
- **VCO tank over the kit's voltage limits (R12).** Seen: at ff_cold, band 0, vint 0.96 V the first cut's tank
  peaked at 1.77 V and the off bank plates at 1.67 V against a grounded gate. Cause: the coil's centre tap on vdd
  put the tank's DC at vdd; the off plates sat at vdd; the integral varactor's gate was on the tank. Fix: a PMOS
  tail feeds the centre tap and the NMOS pair's sources go to vss, so the tank sits at the pair's Vgs (~0.5 V)
  and its swing is held by the pair's triode at the trough; every varactor gate is AC-coupled from one ladder
  (A and P at 0.88 vdd, B at 0.6 vdd); off plates at 0.6 vdd. Stress bench: 1.41 / 1.36 / 1.48 V worst at
  tt / ss_hot / ff_cold.
- **vco bench: false operating point between runs.** Seen: ff_cold band 15 at vint 0.96 V read 5.978 GHz
  (6.172 GHz alone) and Kvp 1672 MHz/V, overlap -69.9 %. Cause: `alter` then `tran` started each run's operating
  point from the last run's state, which converged to a false one (centre tap above vdd). Fix: the settings are
  parameters changed by `alterparam` with a `reset` before every run.
- **vco bench: 'timestep too small' from an .ic kick.** Seen: 2 of 80 runs stopped at ~50 ps with the new tank.
  Fix: no .ic on the tank; a 1 mA, 40 ps current kick across it (vco_tune, vco_drift, stress, lock benches).
- **The divider divided by 17 at ss_hot with its wire loads (R16, R19).** Seen: c2c driving the first cut's
  tspc_div16 (8 TSPC flops at 3.2 GHz) at ss_hot gave a 5.3125 ns fb period (17 clocks) once the estimated wire
  loads (12 fF on clk and clkb, 0.5 to 1 fF a ring link) and the clkb dummy were in. Cause: the ring had about 5 %
  of speed margin at ss_hot unloaded. Fixed by the redesign below (section "The divider's redesign").

### bias, pfd, cp_int, cp_prop (benches/pump.py, pfd_tr, pump_dc, bias_dc)
- **The -9.8 ps static offset of the first lock run.** Seen: the first lock run at tt held -9.8 ps over its last 8
  cycles. Shown here: the first-cut PFD driving the real pumps at tt gave 58 / 44 ps edges on up / dn reaching
  only 86.7 % of the swing at the pumps' gates, and at zero phase offset a net down charge of 36.5 ps of Ii; the
  pump bench on the first-cut blocks settled at -14.1 ps (tt, vint 0.6 V, build/sim-pump-3). Cause: (1) runt
  pulses: the PFD's 4u/2u drivers, benched into 20 fF, drive about 85 fF (up, upb) and 45 fF (dn, dnb) in the
  loop, so the PMOS up switches and NMOS dn switches steered at different points of slow partial edges; (2) the
  lock run's 40 cycles do not settle a type-2 loop started 145 ps off (slow pole about 290 ns), a tail estimated
  by hand at about -16 ps (not a run). Fix for (1): 24u/12u drivers behind 10u/5u pre-drivers, an 18u dummy NMOS
  gate on each of dn and dnb so that the four loads are alike: swing 101.6 % at the gates, net charge +0.07 ps of
  Ii at tt; the pump bench's static phase is within 3.3 ps at every corner. For (2) the lock bench now settles
  the RF chain before it closes (below).
- **cp_int drew 25 uA with en low (R18).** Cause: a PMOS pull-up on the sources' gate drove current back through
  amplifier A's PMOS input pair. Fix: no pull-up there; the PMOS tails' gate line is pulled to vdd: 49 nA.
- **cp_prop's dummy buffer too weak (R14).** Seen: with 20 uA tails amplifier D held the dummy 60 / 64 / 94 mV
  from vprop. Cause: the 0.5 mA source's and sink's output resistance loads the dummy. Fix: 40 uA tails and twice
  the pair width: 37 / 41 / 50 mV.

### ilfd (benches/ilfd.py, model/make_table.py)
- **Injection replica in triode (R15).** Seen: the NMOS injector's gate bias at 1.143 / 1.085 / 1.212 V DC left
  57 / 55 / 48 mV across the replica's PMOS source, and the common-mode sense sat 24 to 34 mV below the tank's DC.
  Cause: an NMOS replica diode a threshold above the tank's common mode sits 0.40 V above it even at 0.5 uA (body
  effect), and with the tank at 0.62 to 0.80 V no current source above it keeps 0.2 V at vdd 1.14 V. Fix: the
  NMOS injector is removed; one PMOS injector (24 um) is biased a replica Vsg below the tank's common mode, a
  matched PMOS feed puts the replica's current into the sense node, and a matched dummy load sits on injp.
- **Injector and varactor gates near 1.6 V (R12).** Seen: the NMOS injector gate at ~1.67 V; the vint varactor's
  gate, held at vdd with the tank's swing on it, at 1.44 V at tt. Fix: the NMOS injector removed; the varactor's
  gate DC at 0.88 vdd from a ladder. Stress bench: ILFD worst 1.41 / 1.36 / 1.46 V.
- **vprop alone cannot put the VCO 40 MHz beyond every band edge.** Seen: vprop stepped to vcm -+ 0.5 V moved the
  VCO only 28 to 47 MHz beyond the edge (the proportional varactor flattens toward the rails). Fix: the bench's
  beyond-edge step holds vprop at vcm and adds an ideal capacitor across the VCO's tank, sized for 50 MHz; the
  bench prints the step reached, and the margin comes from the law.
- **Slow bias settling read as loss of lock.** Seen: the first ss_hot run flagged 15 steps as not dividing and
  read -20.0 MHz. Cause: the ILFD was locked throughout, its phase drifting 0.5 to 1 deg/ns while the VCO's and
  ILFD's bias networks settled after the kick, which entered the phase steps the law is fitted to. Fix: a fourth
  step back at the edge and a drift term in the fit; lock judged per cycle. The same band then read 306 MHz.
- **The table's codes did not settle.** Seen: codes flipped between tt runs (bands 0, 14, 15). Cause: f_L depends
  on the code and vint. Fix: a candidate code's f_L comes from an edge run that used that code, and a code
  replaces the run's only when its least margin is 20 MHz larger.
- **The first ILFD bench drove the buffer with ideal sines (R20).** Fix: retired (benches/ilfd_lock.sp); the ilfd
  bench runs the real VCO, buffer, ILFD and coils.

### The logic (rtl/, benches/logic/)
- **Flags one edge behind the state.** Seen: two cases read STATE = ERROR with no flag. Cause: the sequencer raised
  one-cycle events and a separate block set the sticky bits on the next edge. Fix: the flags rise on the same edge
  as the state change; the W1C clear comes first in that block.
- **The first bus accesses after reset were lost.** Cause: the ref domain's reset synchroniser holds the register
  block for two ref edges, and the auto-started sequencer refuses REF while busy. Fix: accesses count from the
  third edge; a bring-up writes STOP before REF, the tables and START (rtl/README.md).
- **Window sum too narrow (found by reading).** A 13-bit sum of the fb advance would read a loop at 3 x ref as no
  drift (an alias of R10's kind). Fix: 15 bits.
- **Watchdog re-arm (found by reading).** A second loss while the first's acknowledge was high would have cleared
  after one fb cycle. Fix: lost is set on every fb edge while the count stands at its limit.
- **Icarus 13 cannot read the table's array parameters.** Route: the RTL calls table_reset()/trim_reset();
  `benches/logic/run.py --sim icarus` writes them as case functions from the .svh.

### The model, the harness and the bring-up (model/, fw/)
- **Model start phases had no effect.** Seen: the 8 closing phases gave the same closing phase. Cause: the logic is
  clocked by ref, so delaying the reference moves nothing; and OpenVAF's `idt(f, th0)` applies its initial value
  at the operating point only. Fix: start phases th0, thi0 outside the integrator, `th0 + idt(f, 0)`; the harness
  stops if the second case's phase is not about 1/8 cycle from the first.
- **The bring-up returned OK with the err pin high.** Cause: its first writes reached the logic in its reset
  synchroniser and then busy, so REF was refused (REG_ERR). Fix: read ID until right, STOP, then REF, clear, START.
- **The harness crashed inside the model bench.** Cause: numpy scalars from fit.py made json refuse a case record.
  Fix: floats on entry, a test.
- **RF runs chained by `alter` in one deck landed on a latched ILFD.** Fix: one deck a run, each from its own
  operating point and kicks.
- **The step run's reference switched mid-fall**, a glitch the PFD took as an edge. Fix: the switch in the low half.
- **XSPICE refuses delays below 1 ps.** Fix: 1 ps bridge, flop and OR delays; the AND's fitted delay takes them out
  of the reset pulse.
- **vlnggen leaves user objects out of its link**, so a DPI import stays undefined and d_cosim refuses the library.
  Fix: model/cosim/build.py links again from vlnggen's objects and the C objects with `-Wl,-z,defs`.

### The lock bench on the repaired blocks (benches/lock.py)
- **Band search read the RF chain before it settled.** Seen: the first lock run on the repaired blocks (12 cycles,
  build/sim-lead-lock1) pulled in at only 3 to 5 ps a cycle with vprop 185 mV above vcm; the RF chain alone with
  the PFD held read 6.401 GHz at 10 ns, but a run of the bias and RF chain read 6.397 GHz at 3 ns, 6.384 GHz at
  23 ns and 6.378 GHz at 63 ns (the same with ideal bias currents: the varactor gates' DC, e.g. ga1 rising from
  1.00 to 1.05 V toward its 1.056 V ladder tap over 50 ns). Cause: the band search's runs read the frequency 3 to
  9 ns after start, about 15 MHz above where the loop closed. Fix: the loop closes after 10 reference cycles of
  warm-up, and vint is refined in runs as long as the warm-up, read where the loop closes; the band search's VCO
  runs use the bias cell itself and vprop on vcm.

## The divider's redesign (design review R16; benches/div.py, benches/div_tr.sp)

The new tspc_div16 is a TSPC toggle flop at the clock rate, a self-correcting 4-flop Johnson ring at half rate and
4 shadow flops on the other half-rate edge (16 phases as before). The div bench follows a chirp from the highest
clock the divider can see at the corner to 1.4 times it; each failure below was read from its waveforms at ss_hot.
- **The bench first passed a divider that had stopped.** Seen: a mismatch sample printed 40 % (the chirp's top;
  build/sim-div-mc, sample 1) although fb had stopped at 45 ns; its j words stood still, which the check allowed (a state may stand still
  once while the delay grows). Fix: fb must rise until the chirp's end, and the j state may not stand still at
  two input edges running (failure kinds 4 and 5).
- **Shadows fed from the pins missed their sample** (first step: 3.16 GHz, below the 3.42 GHz it must reach;
  build/sim-div-1, 150 mV a side, 0.9 to 1.6 times f_see).
  Seen: j1 fell two clocks after j0, word 01011111. Cause: the shadows took the buffered even pins, and two
  inverters ate their setup time. Fix: the shadows take the ring's x nodes.
- **ckr did not reach the rail** (1.07 of 1.14 V at 4.1 GHz; 13.6 % in build/sim-div-2-ss_hot) and the ring's x
  nodes glitched at its rising edge.
  Cause: a 0.5/1 um inverter drove ckr's 6 um driver, which loads four flops (about 60 fF). Fix: 1/2 um then 4/8 um.
- **The toggle flop's size did not matter at first** (3.69 GHz at k = 1.5, 2 and 2.5 alike; these and the
  figures below up to the fix are div bench runs at ss_hot, 150 mV a side, on copies of the tree under /tmp,
  not kept). Cause: the shadows'
  stage 1 could not pull xa up inside ckh's low phase, which is short because xt's high phase is (T's x rises in
  two stages and falls in one). A longer ckh delay (seven inverters) moved the odd pins past the next even pin
  (illegal words), and a skewed first buffer or a weaker T pull-down made it worse (15.5 %, 4.3 %). Fix: five
  inverters, the shadows' stage-1 PMOS doubled (wa = 4u) and T's pull-up 1.5 times the ring flop's ratio:
  25.7 % at ss_hot at 150 mV a side (build/sim-div-mc2, its nominal run), where fb stopped near 4.3 GHz.
- **The converter's n side stopped near 4.0 GHz at 150 mV a side** (ss_hot, mismatch sample 2 of a 30-sample div bench
  run stopped after its first samples, build/sim-div-mc2): ckb stuck high from 37 ns while ck still toggled, then the divider
  stopped (17.6 % against 25.7 % at the nominal). Cause: at 150 mV, half of the ILFD's smallest swing, the
  converter's four gain stages have little gain to spare at 4 GHz at ss_hot, and mismatch takes the rest. Not
  changed here (the converter also drives the output, whose duty cycle is the last issue's): the div bench drives
  it at 0.2 V a side, 70 % of the ILFD's smallest swing, and this note keeps the 150 mV limit on record. With stage 3
  self-biased (below) there is still no room at 150 mV: 3 of 20 samples at ss_hot below 15 %, least 13.3 %
  (div.py at 0.15 V a side, build/sim-c2c-8, a development run on a copy of the tree).
- **Under mismatch at ss_hot the divider with its converter fell short of 15 %.** Seen: at 0.2 V a
  side, 6 of 30 samples stopped between 3.64 and 3.87 GHz (least 6.55 %, sample 24; nominal 33.3 %; build/sim-div-mc3),
  fb first and the converter's output a few ns later. Cause, shown on sample 24 (its deck rerun by hand with an ideal
  clock into the divider and the converter beside it on a 25 fF load, build/sim-div-mc3/spec/div/ss_hot_sample_24/
  ideal.sp): the divider alone divides to 4.42 GHz (29.6 %), while the converter's duty cycle falls from 43.9 % at
  3.47 GHz to 36.9 % at 3.65 GHz, 10.6 % at 3.74 GHz, and then it stops. Its gain stages after the first are biased
  by the stage before, so their mismatch offsets add up and skew the duty cycle until the edges vanish. Fix: stage 3
  AC-coupled (96 fF MIM) and self-biased (80-square rppd) like stage 1, so each offset passes one stage's gain at
  most before a self-biased input takes it out: 30 samples at ss_hot 23.7 to 35.15 %, nominal 33.34 %
  (`signoff sim signoff/mystrobe.toml div --corner ss_hot --samples 30 -j 2`, build/sim-c2c-1, a development run on
  a copy of the tree); tt and ff_cold nominal still 40 %, the chirp's top (build/sim-c2c-2n, -3n). Re-biasing stages
  2 and 3 both was tried on 14 samples: 15.4 to 25.7 %, nominal 25.7 % (the second coupling cap's bottom-plate load
  on stage 1 costs more gain than the offset it removes).

## The lock bench ran its loop twice (benches/lock.py)

- **Seen:** the loop deck's log in CI's run of bc2c462 holds two "Initial Transient Solution" lines; the loop took
  3717 s of ngspice's analysis time, half of it spent on a second pass that nothing read. **Cause:** ngspice -b with a .control block
  that runs the analysis runs the deck's .tran once more after the block when the deck also holds a .meas line
  (a 1 us RC deck run by hand: two transient runs with a .meas line, one without it, one with `quit` at the
  block's end).
  **Fix:** the loop deck ends its control block with `quit`; the figures come from the first pass as before (its
  wrdata and its .meas). Found while building the loop bench, whose decks end the same way.

## The drawn ILFD core and its start-up (issue 7; layout/, signoff/ilfd.toml, benches/ilfd.py)

Layout failures met while drawing the core (layout/ilfd.py; development runs of `signoff run` on a configuration
of the core alone and `klayout -zz -r layout/ilfd.py`, previous session):
- **Every stub at x = 0.** Seen: the script's own spacing check (no two nets' Metal3/4/5 shapes within 0.21 um)
  stopped the first drawing with vint touching 20 other nets. Cause: mos() read the PCell's finger strips and gates
  in the PCell's own coordinates and forgot the device's x. Fix: add x.
- **A failing layout script passed make.** Seen: klayout -r printed nothing and exited 0 on
  `raise SystemExit("message")`. Cause: klayout's handling of SystemExit with a message. Fix: fail() prints to
  stderr and calls sys.exit(1); shown by four one-line scripts run through `klayout -zz -r`.
- **DRC, first run:** M2.d 242, M3.d 36, M4.d 36 (the 1 x 1 via stacks' pads, 0.29 x 0.2 um, below 0.144 um2 where a
  stack only passes a metal), MIM.e 13 and TM1.b 13 (the top plate's TopMetal1 tab stopped at the MIM's edge, while
  the PCell's own plate starts 0.2 um inside it for every size but 10 x 10), Pin.f_M4 4 (a pin box longer than its
  track). Fix: a 0.29 x 0.5 um pad on each metal a stack passes or ends on; the tab at the plate's own width,
  overlapping it by 0.3 um; the pin box inside the track. Second run: DRC clean.
- **LVS, first run:** 52 nets against 39, 13 capacitors' top plates alone on their own nets. Cause: as above, the
  TopMetal1 tab never reached the PCell's plate except on the 10 x 10 capacitors. Fix: as above; the circuits then
  match uniquely.
- **The extracted core too slow to simulate.** Seen: Magic extracts one PSP instance a gate finger, 765 for the
  core's 30 devices; a 2 ns piece of the range bench took 32 s, so each 160 ns sweep would take about 40 minutes.
  Fix: layout/pex.py merges the fingers that share drain/source, gate, bulk, model, length and flags back into one
  instance (w and ng summed, areas and perimeters summed), every capacitor kept; signoff's pex check passes on it
  and its LVS matches. The range bench then runs about 4 minutes a corner.
- **`signoff extract` gave back the project's own netlist.** Seen: pex.py reported 30 fingers merged into 30
  devices once the configuration named its own extraction. Cause: with `extracted` set, `signoff extract` writes
  that netlist, not Magic's. Fix: `extracted = "$pex"` with [vars] pex, and `make layout` calls `signoff extract
  signoff/ilfd.toml -D pex= ...` to get Magic's own.
- **Tank wiring far above the schematic's estimate.** Seen: with the tail drawn as 44 separate units in a 220 um
  row between the pair halves, op and on carried 151 / 154 fF of extracted wiring (estimate 12 fF) and the core's
  range at tt was 775.5 MHz about 6.26 GHz (schematic 839.2 MHz about 6.43 GHz). Cause: the tail's 44 units, each
  with its own tie, gate strap and gap, set the distance between the pair halves, and op and on ran on adjacent
  tracks. Fix: the tail drawn as two halves of 22 units, op and on two tracks apart: 124.5 / 128.1 fF, range
  828.6 MHz about 6.34 GHz at tt. Still about ten times the estimate (metal over the 160 um PMOS halves and their
  n-well, and the tracks across the core): the ILFD's centre at code 7 sits about 90 MHz (input) lower than on the
  schematic, so the joint table's ILFD codes were measured again on the drawn core (one code lower for bands 1 and 5
  to 11, 13 and 14, two lower for bands 2 to 4, the same for bands 0, 12 and 15; model/table.csv names the runs).
- **The range bench's sweep cut the range at ff_cold.** Seen: on the schematic the locked span ran to 7.276 GHz
  with the sweep ending at 7.3 GHz, so the 1161 MHz printed was only a lower bound. Fix: sweep 5.3 to 7.5 GHz at
  the same 12 MHz/ns, and the bench prints cut_by_sweep (1 when the span reaches within 1 % of an end).

The start-up check (design review R21; `signoff sim ... ilfd --corner C` with the development option
--startup-only, on copies of the tree):
- **A slow pull-in read as a wrong-mode start.** Seen: at ss_hot codes 12 (band 13) and 14 (band 15) driven did not
  divide over 8 to 10 ns (2 f_ilfd / f_vco - 1 = 5.2e-4 and 5.7e-4, the phase still moving): mode_wrong 2. Cause:
  the ILFD starts near its own frequency from its small kick while the VCO grows, and pulls in over about 9 ns at
  ss_hot; in 16 ns runs both divided from about 10 ns on. Fix: a run not in the intended mode over its late window,
  or still growing into it, is rerun once 4 ns longer and the rerun's reading stands; it is printed and counted
  (mode_reruns).
- **The second-mode band must follow the bank.** Seen: a small-signal AC run of the ILFD at its operating point puts
  the L1-L2 mode at 16.9 GHz (code 0) down to 6.6 GHz (code 15) at tt, 6.4 to 17.3 GHz over the corners; the first
  reader's 6.5 to 8.5 GHz band covered it only at codes 8 to 14. Fix: 5.5 to 18 GHz, with the main tone's harmonics 2
  to 5 removed by a least-squares fit (a 3rd harmonic up to -18.6 dB lies in that band).

## The loop bench: the model against the transistors (benches/loop.py, model/fit.py, model/filter.va)

The loop bench runs the whole transistor loop (the drawn ILFD core's extraction) twice from identical states, with
and without a 50 ps reference step, and the model fitted at the corner the same way; model_match is the largest
difference of the two fb responses over the 20 fb edges from the step on, as a share of the step.
- **The model answered the step far slower than the transistors.** Seen: the first runs of the bench
  (`signoff sim signoff/mystrobe.toml loop --corner C`, build/sim-loop1-tt, -ss_hot, -ff_cold) gave 26.86 / 33.36 /
  25.86 % at tt / ss_hot / ff_cold: the transistors reached 47 ps 8 edges after the step at tt, the model 34 ps.
  Cause: the PFD's gain near zero offset. With the real PFD, the bias cell and both pumps (vint held at the loop's
  vint, vprop held at vcm, 200 MHz, development decks by hand at tt), the charge per cycle against the ref-to-fb
  offset D is I D + X tanh(D/x0) with x0 about 40 ps and X/I about 35 ps for both pumps: a slope of about 1.9 I at
  zero offset, I beyond about 100 ps. With ideal complementary up/upb/dn/dnb pulses of a fixed 90 ps overlap the
  pumps are linear (slope I within 3 %), so the pumps are not the cause: at D = 50 ps the later side's pulse ends
  about 13 ps early (dn 76 ps against 90 ps at D = 0, up 140.6 ps), and its complement (dnb) 14 ps early, as the
  cell's own header warns. The model's XSPICE PFD is exact, so its loop gain was about half the transistors' near
  lock. Fix in the model (a fitted gain at its cause): fit.py measures the charge per cycle of both pumps against
  the offset with the real PFD in one run (D = 0, ±10, ±25, ±50, ±100, ±300 ps, 2.5 ns cycles), fits I, X, x0,
  and filter.va adds I x sech²(a/x0)/x0 to each pump while exactly one of up and dn is high (a: the time since it
  turned on), so that a pulse-width difference D moves I (D + x tanh(D/x0)), x chosen to give the measured slope at
  zero offset. With it: 8.24 / 8.54 / 4.69 % (development runs build/sim-loop2-tt, -ss_hot, -ff_cold) and 10.87 /
  8.49 / 4.70 % in CI's run of ce7f7a0; the fit gave gains near lock of 1.85 / 1.91 / 1.98 (integral) and 1.74 / 1.78
  / 1.83 (proportional) at tt / ss_hot / ff_cold.
- **The design consequence: the loop's bandwidth.** The bandwidth row's figure came from the linear gain; with the
  PFD's measured gain near lock (1.7 to 2.0 times on each path) the loop's small-signal bandwidth was 10.67 / 10.03 /
  12.13 MHz at tt / ss_hot / ff_cold (CI's run of ce7f7a0), outside 3.75 to 6.25 MHz, and the transistors' step
  response agreed (it rose about 1.8 times faster than the linear model's). Fixed in the PFD and cp_prop, below.
- **The PFD's later pulse was a runt.** A study of the PFD with the real bias cell and both pumps (development decks
  outside the tree: charge per cycle at offsets D = 0, ±10, ±25, ±50, ±100, ±300 ps, the slope over ±25 ps against
  the slope from 100 to 300 ps, and the same pumps driven by ideal pulses): the later side's y had fallen only to
  0.11 V, its q peaked at 1.10 V and its complement's pre-driver at 0.95 V when the three-gate reset arrived, so its
  pulses ended 14 to 22 ps early (charge slope ratios 1.80 / 1.81 / 1.86 for cp_int, 1.78 / 1.75 / 1.82 for cp_prop
  at tt / ss_hot / ff_cold). No three-stage loop fixed it: weaker stacks, a wider set stack, reset from a buffer of q
  or an inverter of c gave 100 to 177 ps and stayed 9 to 39 % steeper near lock. Fix (blocks/pfd.sp): the reset
  stacks' gates are the driven up and dn (a five-stage loop x, y, q, c, up), so the later pulse reaches the rail at
  the pumps' gates before the reset starts; q drives only its pre-driver; a 10u set stack (was 5u) so that the later
  side's y is at 6 mV, not 70 mV, when x falls (a slow tail on y had left the widths 5 % steeper); 20u y pull-up, 8u
  stacks, 24u dummy gates on upb and dnb for the stacks' load on up and dn. Net width slope ratio 0.988 / 0.971 /
  1.011 (up - dn), charge ratios 1.043 / 1.021 / 1.086 (cp_int) and 1.032 / 0.999 / 1.079 (old cp_prop). The cost:
  the overlap is 143 / 198 / 106 ps (pfd_tr, build/sim-pfd_tr-3-*), above design review R2's 100 / 150 ps; the
  slower edges (41 / 46 ps at tt) leave cp_int a net +10.2 / +9.7 / +8.6 ps of charge at zero offset, and the static
  phase rises from 2.96 / 1.79 / 3.28 to 11.09 / 9.32 / 13.74 ps (pump bench, build/sim-pump3-*; limit 40).
- **cp_prop was 4 to 9 % steeper near zero offset, even with ideal pulses.** Seen: driven by ideal complementary
  pulses of 90 to 150 ps overlap, cp_prop's slope ratio was 1.056 to 1.069 at tt and 1.080 to 1.087 at ff_cold
  (cp_int 1.00 to 1.03). Causes, by ideal substitutes in development decks: (1) the sink ran up to 8.5 % above the
  source (the copy that feeds the sink's diode sits at another Vsd), and Q(D) rises at the source's current for
  D > 0 and the sink's for D < 0, so the small-signal slope is their mean and the large one the source's; (2) while
  only one side is on, the other's whole current is drawn from the dummy node dmp, which amplifier D cannot hold:
  dmp moves 0.33 mV/ps, and when the later switch turns on, its drain node jumps by that and takes the charge from
  vprop, a loss that grows with D. Fix (blocks/cp_prop.sp): a replica twelfth of the pump whose middle node an OTA
  holds at vcas by trimming the sink's diode current (up/down difference at vcm, code 7: +0.8 / +0.7 / +1.1 %, from
  +1.5 / -1.3 / +4.8 %, pump_dc, build/sim-pump_dc-3-*); dmp carries two MOS capacitors beside its 1 pF and 80 uA
  tails; two-finger sources and sinks and the switches' smaller diffusion on sp and sn. Ratio with ideal pulses
  1.010 to 1.017 at 90 to 150 ps (1.025 at ss_hot and 80 ps, the switches' crossover settling); cp_prop 1.07 mW at
  tt (pump_tr, was 0.91), the pumps' off current 87 / 511 / 27 nA (was 57 / 375 / 9). The servo's stability was
  seen only in transients (release from hold, the pump and loop benches); no AC run of its loop yet.
- **With both repairs, the fit refused a gain below one.** Seen: the loop bench at ss_hot stopped in fit.py
  (build/sim-loop3-ss_hot: "the slope at zero offset (81.4, 399.5 uA) is below the pumps' own currents"); the PFD is
  now linear and the proportional path's gain near lock is 0.96 there. Fix: fit.py and filter.va take the near-lock
  term of either sign, and stop only on a gain under one half (a dead zone). With it the model bench gives bandwidth
  5.901 / 4.758 / 6.139 MHz and peaking 0.968 / 0.890 / 1.309 dB (build/sim-model3-tt, -ss_hot, -ff_cold), and the
  loop bench model_match 7.59 / 3.24 / 11.27 % (build/sim-loop3-tt, build/sim-loop4-ss_hot, build/sim-loop3-ff_cold).
- **first_lock no longer met with the linear PFD.** Seen: the lock bench at tt (development run build/sim-lock3-tt)
  closes about 440 ps late, as before (design review R23), crosses zero after cycle 21 and stands at -73.5 ps at cycle
  40: first_lock 71.99 ps against 50 (40.89 ps in CI's run of ce7f7a0). Cause: the loop's gain near lock is now its
  design value (1.05, not 1.8), so the integral path's overshoot from a 440 ps start decays with the loop's zero
  (about 70 reference cycles), not faster. The fix is R23's (the divider's latency allowed for at release, so that
  the loop closes within about 160 ps), the next issue's first part; the row stands on signoff/pending until then.
- **The model's VCO curves sat about 20 MHz above the settled RF chain.** Seen: the model locked band 7 at vint
  0.6355 V at tt while the transistor loop needs 0.7224 V (the settled runs of the loop bench, about 40 ns after
  start). Cause: fit.py reads every band from 6 ns runs; the varactors' bias ladder (vga, vgb) is pulled about
  50 mV low by the charge that the growing oscillation moves through the AC-coupled gates and recovers over tens of
  ns (a 60 ns run at tt: vga 1.004 V at 3 to 7 ns, 1.049 V at 56 ns; band 7 from 6.391 to 6.365 GHz). Fix: two
  settled runs (41 ns) on each chosen band move its curve by the straight line through both differences
  (settle_bands): vint 0.7266 V at tt, Kvi 208 MHz/V there (the short curve said 226 MHz/V at 0.6355 V). Every RF
  run starting from a settled state is design review R31's, not done here.
- **A dying VCO tank read as a good band (design review R29).** Seen: with a stand-in band whose oscillation rings
  down from the kick, the vco bench printed fmin 5.925 GHz and meas_failures 0 (tests/test_vco_bench.py on the
  deck as it was). Cause: a decaying tank still crosses zero 60 times, more and more faintly, so "no 60th crossing"
  missed it. Fix (benches/vco_tune.sp): a point also needs a tank swing of at least 0.1 V from its 50th to its 60th
  crossing; a dead point withholds every figure that rests on it, and the project row vco_dead_points (max 0) holds
  the count.
- **The logic bench's divider gave fb one clk edge early when fb's delay exceeded a clk period.** Seen: the new case
  preset_r23 with fb 339 ps after the clk edge (more than the 312.5 ps period) saw fb after 14 edges in Verilator.
  Cause: Verilator took an intra-assignment delay's value (`fb_true <= #(fb_dly_ps) ~jq[7]`) at the end of the delay,
  by when the ring had moved on. Fix (benches/logic/tb_logic.sv): under Verilator each change of the ring's state is
  carried to the pins by a forked transport delay from an automatic task; Icarus keeps the intra-assignment form,
  which it carries as the standard says. Both give 15 edges; the other 40 cases pass as before.
- **A preset in whole clock periods cannot centre the closing at every corner (design review R23).** Seen: with
  tspc_div16's pins read one state ahead (fb after the 15th clock edge) the closing error over every ILFD phase at
  release spans -179 to +125 ps at tt, but -23 to +282 ps at ss_hot and -241 to +9 ps at ff_cold (the divider alone
  with its converter, its release swept over one ILFD period; a development study outside the tree), and the lock
  bench at ss_hot from its worst phase ends at -62.5 ps at cycle 40 (build/sim-lock5-ss_hot). Cause: the delay from
  the clock edge to fb (toggle flop, ckr's two inverters, the ring's flop, fb's inverter) is 252 / 339 / 467 ps at
  ff_cold / tt / ss_hot, and the toggle flop's reset lets go of an edge only 54.7 / 71.9 / 100.0 ps after release; both
  scale with the corner, against one fixed 312.5 ps step. The preset (one state, and fb straight from the ring's
  node, 90 ps sooner than through the shadows) meets first_lock at tt (40.49 ps, build/sim-lock5-tt); the spread is
  open: a full-rate retiming flop for fb and a faster reset release in the toggle flop are the next step.
- **vco_drift_room lost with the bias cell in the bench (design review R28).** Seen: with the bias cell's own
  currents in place of ideal 50 uA, band 0 at tt drifts 95.5 MHz from -40 to 105 C (31.2 MHz with ideal currents), and
  drift_room is -47.9 / -27.0 / -54.8 MHz at tt / ss_hot / ff_cold (build/sim-R28-vco_drift-tt, -ss_hot, -ff_cold).
  Cause: the beta multiplier's current rises about 1.7 times over that span (39.0 to 66.2 uA at tt, 48.0 to 80.4 uA on
  ff), and the VCO's frequency falls about 2.3 MHz per uA of tail bias. Not fixed here: the row stands on
  signoff/pending; the repair (a VCO tail bias with a smaller temperature coefficient, or a VCO less sensitive to its
  tail current, with R22's re-centring) is the RF chain's issue.
- **A settled hand-over that carried one code's bank into every code (ilfd bench, design review R31).** Seen: with
  the free runs started from the node voltages of a settle run at code 7, code 15 ran free at 3.107 GHz against
  2.805 GHz (a development run, stopped: build/sim-ilfd-2-*). Cause: the hand-over included the L2 bank's
  bottom-plate nodes, which held bank bit 3 off at codes 8 to 15. Fix: those nodes are left out of the hand-over
  and follow each run's own code (build/sim-ilfd-3-tt: every free frequency within 1 MHz of the unsettled runs').
- **An .ic of every node's settled mean stops ngspice (div bench's swing runs, design review R31).** Seen: the swing
  runs started with every node at its mean from a long run stopped at the first time step ("Timestep too small").
  Cause: the tank nodes cannot be set across the coils. Fix (benches/div.py): only the slow nodes are handed over,
  from a 60 ns settle run on band 15, with two 6 ns probe runs that take out the start's own offset; each band then
  runs 6 ns from that start (was 30 ns from the operating point): least swing 0.2894 V at tt (build/sim-sdiv3),
  div_margin and div_margin_mismatch unchanged (35.02 % and 29.39 % at ss_hot, build/sim-sdivmm).

## Settled starts in the other RF benches (design review R31) and the second try at R23

- **Handing the slow nodes over does not carry the AC-coupled gates through a tank's regrowth (stress bench).** Seen:
  runs started from a settle run's node voltages read 5 to 9 mV low, the ILFD's injector gate at 0.24 to 0.26 V
  against 0.316 V at the settle run's end. Cause: the tanks cannot be set by .ic across the coils and regrow from a
  kick, which moves the AC-coupled gates again for more than 10 ns. Fix (benches/stress.py): the runs that set the
  worst figure (vint vdd - 0.3 V) are each band's 40 ns settle run, read at its end; one settle run a band (band
  0's hand-over read band 15 5 to 7 mV low: the bank's off-level bias differs by 20 mV). worst_v 1.4225 / 1.3540 /
  1.4854 V (build/sim-ssp-stress5-*; was 1.4025 / 1.3540 / 1.4684); still creeping about 0.35 mV/ns at 40 ns.
- **The pump bench's Kvp read half its settled value (design review R40).** Seen: 59 to 70 MHz/V against 129 to 147,
  which drove the bench's ip_code to its top, 15. Cause: 9 ns runs from a tank started at vdd, read while the
  varactors' bias was still recovering. Fix (benches/pump.py): one 40 ns settle run a corner hands 16 slow nodes
  (the centre tap and bias lines included: left out, the centre tap's fall from 0.60 to 0.49 V pulled the varactor
  gates down and put the VCO 30 MHz high) to every gain run (5 ns, a 4 mA kick; an .ic on the tank as well stopped
  ngspice). ip_code 5 / 5 / 3, static phase 10.80 / 9.18 / 13.08 ps, spur -63.74 / -67.26 / -60.95 dBc
  (build/sim-ssp-pump2-*; spur 4 to 9 dB worse with the true Kvp, within -40).
- **A settled start from the gates' mean voltages still read 4 to 5 MHz high (vco bench).** Seen: band 7 at tt read
  6.3695 to 6.3707 GHz at 1 to 5 ns against 6.3652 GHz settled (100 ns). Cause: the gates hold charge, not voltage:
  the varactors' rectification moves their mean down as the swing grows, and the ladders recover over about 15 ns.
  Fix (benches/vco_tune.sp): each gate and ladder node starts at 2 op - (its mean over a short settle run's window),
  a parameterised .ic set by alterparam before each reset; band 7 then reads 6.3656 GHz at 2 to 5 ns.
- **One settle band misread the drift's end bands (vco_drift bench).** Seen: from band 7's hand-over, band 0's drift
  read 89.0 MHz against 82.7 from 100 ns runs. Cause: the rectified-charge shortfall varies with band, most at the
  temperature extremes, and a drift is the difference of two such errors. Fix (benches/vco_drift.py): settle runs
  on bands 0 and 15 and the straight line in band code between their hand-overs (82.7 MHz).
- **The slow nodes alone did not start the whole loop settled (lock and loop benches).** Seen: from a settle run's
  node means the chain read 1.5 MHz high at 15 ns (tt, band 7). Cause: the tank's common mode falls 120 mV once it
  oscillates, and with a 1 mA kick the tank stayed near its resting DC for about 2 ns, which the coupling capacitors
  carried onto the gates. Fix (benches/lock.py): a 150 ns settle run of the lock bench's VCO deck hands 29 nodes,
  the VCO's centre tap and the ILFD's outputs included, to the refinement and the loop; a 16 mA kick; warm-up 3
  reference cycles (was 10), the loop bench's 5 ns (was 30).
- **From the settled start the lock bench's tail no longer comes from vint's walk (not fixed).** Seen: vint stays
  within 0.5 mV over the last 10 cycles, yet the phase error at cycle 40 is -49.7 / -72.5 / -33.9 ps at tt / ss_hot /
  ff_cold (build/sim-lock6-*, the merged tree: first_lock 49.31 ps at tt, 0.7 ps inside its limit) and the loop bench
  ends 51.33 ps off at ss_hot (build/sim-loop6-ss_hot, lock_corners missed), against the pump bench's static phase
  of about 10 ps. The unsettled chain's falling frequency had hidden 5 to 9 ps of it. Cause open: a static offset of
  the whole loop (the divider's real fb edge against the reference's 20 ps edge, or cp_int's mismatch at the lock
  vint) or the slow tail of the closing (the loop's zero, about 70 reference cycles, decays little over 10 cycles);
  with the retiming flop below, which closes about 25 ps sooner at tt and 136 ps sooner at ss_hot, the tails were
  -22 to -31 ps, which points at the closing. Design review R32's explanation of the loop bench's offset is the
  corners' issue. lock_corners is listed on signoff/pending.
- **Second try at R23: a full-rate retiming flop costs the divider its speed at ss_hot (not merged).** Tried on a
  branch (h-r23, eb29723): a release synchroniser (a TSPC flop on clk samples rstb, so the toggle flop's recovery
  window is about 0 ps) and fb from a full-rate TSPC flop that takes the ring's e3 two clk periods after the ring
  moves (clk-to-fb 58 / 78 / 127 ps at ff_cold / tt / ss_hot, was 252 / 339 / 467). The closing window over every
  ILFD phase became -222..+89, -205..+106 and -156..+155 ps (was -241..+9, -179..+125, -23..+282), and the lock bench
  from its worst phase ended at -24.3 / -22.4 / -31.4 ps at cycle 40 (build/sim-lock-r23-* on that branch). But
  div_margin at ss_hot fell to 1.38 % (f_ok 3.46 GHz): the ring's x3 (about 400 ps after its clk edge), its
  inverter, the mux and the retiming flop's first stage take about 550 ps, and the flop has only two clk periods.
  The divider's clock load also rose from 14 to 27.75 um of clocked gate (about 46 fF a side against the benches'
  25 fF). Not merged, since a row met before would fail; the fix path is a faster ring-to-retime path (about 100 ps
  at ss_hot) or a capture enable with a longer fixed distance from the ring's own state. On the way, on that branch:
  a static AOI22 mux fed from the ring's slow x3 node held the flop's input too long (fb after edge 17 at ss_hot;
  fixed by x3's inverter and a transmission-gate mux); a release through a NOR with a stacked pull-up let go 250 ps
  after the first edge at ss_hot (fixed: the synchroniser's output is the reset, through two inverters); an output
  stage too heavy for the flop's second stage glitched fb (a 2.27 ns period; fixed by smaller stages); an RC ahead
  of the synchroniser to centre the window widened the corner spread from about 70 to 90 ps (removed).

## The model bench's settled start (design review R31) and the third try at R23

- **Slow nodes handed over at their last mean walk away (model bench, model/fit.py).** Seen: handing each non-gate
  slow node its mean from the previous short run walked the ILFD's injector bias gpb from 0.329 to 0.263 V in three
  probes at tt (0.338 V settled), and the ILFD's locked phase read 0.314 against 0.335. Cause: the ILFD tank's
  growth from its kick pulls that bias 30 to 40 mV low in every short run, and the mean hand-over adds it up. Fix
  (benches/spice.py settled_start): every node has a target (a resistor-biased gate its operating point, any other
  node the 40 ns settle run's mean), and each probe moves it by its shortfall. A secant step a node diverged (gpb to
  1.0 V: the nodes are coupled) and was dropped for the plain shortfall step.
- **The settled curves split a reference's cases between two bands, and the harness stopped (model bench).** Seen:
  with every band's curve from the settled start (bands read 20 to 30 MHz lower than from the operating point) the
  co-simulation stopped at tt and ss_hot with "the closing phases at 200 MHz do not cover the ILFD cycle (largest gap
  0.349 cycle)" (build/sim-r31m1-tt, -ss_hot), so every model row there went unmeasured. Cause: at tt bands 6 and 7 lie
  37.1 and 33.4 MHz from 6.40 GHz at vdd/2 (ss_hot: bands 5 and 6, 41.0 and 36.9 MHz from 6.24 GHz), closer to a tie
  than one count of the logic's frequency measurement (6.25 MHz at W = 64), so start phases 2 and 3 ended on band 6 at
  vint 0.484 V and the rest on band 7 at 0.738 V; each band's search closes at its own ILFD phase, and the check took
  the split for start phases that had not reached the model. Every case locked. Fix (model/harness.py): the closing
  phases are judged band by band, each band's stepping 1/8 cycle with the start phase (a case where they do not still
  fails: tests/test_harness.py); build/sim-r31m2-tt and -ss_hot ran through. The near-tie itself (which band the
  search takes depends on the phase) is the band search's, design review R33's repair in the corners' issue.
- **bandwidth missed at tt from the settled curves (not fixed).** Seen: model.bw_mhz 6.447 MHz at tt against 6.25
  (build/sim-r31m2-tt; 5.503 in CI's run of daa8770), ss_hot 4.881, ff_cold 5.957 (build/sim-r31m1-ff_cold).
  Cause: with the settled curves band 4 is the nearer band to 6.56 GHz at vdd/2 (33.7 MHz, against band 5's 45.7),
  and band 4 locks at vint 0.514 V where its Kvi is 414 MHz/V; band 5 locked at 0.757 V with 198 MHz/V. Ki about
  doubles. The unsettled curves of the bands not chosen had hidden it. The repair (the varactors' C-V step centred,
  design review R22, and a band choice that weighs the lock vint, R33) is the RF chain's and the corners' issues';
  bandwidth is listed on signoff/pending.
- **Third try at R23: the retiming flop's data through a pass gate, and other steps on the way (blocks/tspc_div16.sp,
  merged).** The second try's miss (div_margin 1.38 % at ss_hot) came from both of R's data paths being slow: x3's
  slow rise, then x3b (84 ps), then the pass gate put R's input 509 ps after the ring's clk edge at 3.41 GHz (found
  with a copy of the div bench's chirp deck), and the mux's data PMOS opened one inverter after xt. Met on the way:
  - R's data from a ring node through a pass gate: in a trial with x2 through the pass-gate mux, x2 stalled at 0.28 V
    and rose back to 0.40 V, and fb's periods were 6.2 and 9.8 clk cycles at 3.9 GHz at ss_hot. Cause: a TSPC
    output floats while its clock is low and shares charge through the pass gate. Fix: the data reaches gates only;
    the mux is built into R's first stage (pull-up ck.x3.xt, pull-down x3.xts), cut off both ways while xt is high.
  - A hold branch fed from fb's complement, fb from R's output stage: fb stuck at 0.5 to 0.7 V and periods of 1.7
    cycles near 4 GHz at ss_hot; the hold loop ran through fb's slow fall. Fix: no hold input (the cut-off first
    stage keeps the value taken at the ring's edge).
  - fb through two inverters after R: clean, but clk-to-fb 99 / 135 / 191 ps at ff_cold / tt / ss_hot (a 92 ps
    spread: four stages from clk). Fix: fb is R's own output stage, 52 / 71 / 98 ps.
  - x3's fall stalled with R's gates on it (0.23 to 0.33 V when ckr fell at ss_hot, margin 3.8 %): F3's 1.5 um
    pull-down pair against the added load. Fix: a 3 um pull-down pair and a 2 um stage 2 in F3 (15.1 %, then
    21.3 % without the hold branch).
  - A weak keeper on fb held its fall near mid-rail (margin 15.0 % and 1.3 % in two sizings): removed.
  Result (branch h-r23, fd37d8d, merged): div_margin 40 / 21.33 / 40 % (build/sim-div-r23c2-*), 19.26 % least of 30
  mismatch samples at ss_hot (build/sim-divmm-r23c); from the worst phase the lock bench ends at -28.8 / -34.7 /
  -28.1 ps at cycle 40 at tt / ss_hot / ff_cold (build/sim-lock-r23c-*), and the loop bench at ss_hot at 27.42 ps
  (build/sim-loop-r23c-ss_hot; lock_corners met again). Left as weaknesses: the closing window over every ILFD phase
  is -214..+99 / -186..+127 / -230..+82 ps, beyond +-160 ps at the early end at every corner (the clock period
  sets its width, and the corner spread of clk-to-fb, 46 ps, its position; the preset moves it only by whole clk
  periods); a held-high fb dips 0.12 V at each clk edge and its untimed fall takes two clk half-periods; the
  divider's clock load is 48 fF a side (27.75 um of clocked gate), which stress.CELL_LOAD_CK now carries (was 25 fF).

## The noise budget (issue 8, part 2; model/noise.py, model/lib/noisecalc.py)
No row failed: jitter at tt met both rows in every run. The failures were of the bench's method.
- **The converter's noise referred through its AC coupling.** Seen: jitter_c2c_ps 14.54 of a 14.55 ps total
  (build/sim-noise1-tt). Cause: the converter's input-referred density (ngspice's inoise) is its first stage's
  output noise over a gain that vanishes below the coupling capacitor's corner: 2.7 mV/sqrt(Hz) at 10 kHz. The
  self-biased stage holds a slow noise as its input's mean, so it moves no edge. Fix: the first stage's own output
  noise over its slope at the crossing, folded above 1.6 GHz: 0.014 ps (build/sim-noise2-tt).
- **The pumps' slow noise scaled by the duty.** Seen: jitter_cp_int_ps 0.232 and jitter_cp_prop_ps 0.269, total
  0.434 ps (build/sim-noise2-tt). Cause: the on-state density taken times the overlap's duty d (143 ps of 5 ns) at
  every offset; that holds for white noise only: a slow (flicker) current gated by the window averages to d times
  itself, so its density to d^2. Fix: noisecalc.gated folds the on-state density (.noise to 100 GHz) from every
  reference harmonic through the window's coefficients d sinc(k d): 0.127 and 0.084 ps, total 0.292 ps
  (build/sim-noise3-tt).
- **vcm onto vprop unfiltered** (found in reading cp_prop before a run with it): Rp ties vprop to vcm and Cp goes to
  vss, so vcm's noise, and the supply's path through vcm (0.5 V/V), reach vprop low-passed at the ripple pole
  (19 MHz), not whole. Fix: both taken through 1/(1 + s Rp Cp).
- **ngspice's plot names.** Seen: `Error: no such vector noise1.onoise_spectrum` after six .noise runs in one deck.
  Cause: ngspice numbers its plots with one counter across op, ac and noise (op1..op4, ac4..ac6, noise6...). Fix:
  `setplot previous` after each noise command (the current plot is then the integrated one's spectrum).

## The output's duty cycle (issue 8, part 3; benches/outbuf.py, blocks/outdrv.sp)

- **The output converter alone misses 48-52 % under mismatch.** Seen: with the output c2c into 100 fF a side, driven
  by the ILFD tank's waveform (benches/outbuf.py as first committed, d49cb2f), 30 samples a corner gave duty_pct
  50.59..52.14 / 49.61..53.21 / 50.07..51.35 % at tt / ss_hot / ff_cold, 7 of 90 outside (build/sim-obmm); the
  nominal sides are high 50.6 to 50.9 % at every corner (both sides at once: the driver's rise reaches vdd/2 sooner
  than its fall), and a side's sigma is 0.45-0.51 / 0.74-0.90 / 0.34-0.39 % (the differential duty's 0.35-0.38 / 0.63-0.72 / 0.28-0.29 %). Cause: a
  systematic skew plus mismatch spread over the whole chain, not one stage: development runs with the kit's MOS
  mismatch switched off by device (mm_ok = 0, 12 seeds at tt) left a side's sigma 0.22 to 0.34 % with the driver
  alone mismatched and 0.45 % with all but the driver. Fix: a corrector after the converter (outdrv, below), with the
  converter left as it is, so the divider's path is untouched.
- **Corrector, first cut: the output's mean is not its duty cycle.** A starved-fall inverter chain with an OTA
  integrating the low-passed output against vdd/2 settled at 52 % (a development run at tt, vc forced: 50.5 % duty
  read as a mean of 0.5565 V, not 0.606). Cause: the driver's rise approaches vdd slowly (an RC tail), so the
  waveform's mean sits up to 4 % of duty below its vdd/2 crossings. Fix: the loop senses a sharp rail-to-rail copy of
  the output (two small inverters slicing it near vdd/2) through a resistor large against their on-resistance.
- **The sense copy collapsed at ss_hot.** A 0.5 um slicer into a fanout of 4 gave a copy of 0.43..1.17 V and then
  0..0.39 V; with the 20 kohm first drawn (counted at 131 ohm a square, the kit's rppd is ~262: 40 kohm) the mean
  was also still settling. Fix: slicer 3 um, copy 2 um, 50 kohm (190 squares).
- **A one-stage OTA left a 10 to 12 mV offset (about 1 % of duty).** Its gain is ~22 with these short devices and
  the control vc (~0.8 V) sat far from the mirror's diode (~0.5 V): offset = (vc - diode) / gain. Longer devices
  (pair 2 um, load 4 um) did not raise the gain and moved the diode further. Fix: a two-stage Miller integrator whose
  second stage is sized so that its input sits at the diode's voltage (DC runs: within -3.2 .. +4.6 mV over the
  corners at vc = 0.62 V).
- **Loop limit cycles.** A PI loop with a 4.5 ns sense pole rang at ss_hot (settle_drift_pct 3.47, duty 53 %,
  build/sim-ob6-ss_hot); a second topology (an RC triangle AC-coupled onto a slicer whose DC is the control) gave
  the slicer too little swing at 3.12 GHz (0.52 V peak to peak: the outputs stuck) and its loop limit-cycled with
  200 mV on the sense node; the Miller integrator at 1.5 pF slewed (4 to 7 mV/ns) and at 0.8 pF with a 2 um second
  stage overshot. Fix: a 2 ns sense pole (50 kohm into the OTA's gate), a 0.38 pF Miller cap with a 10 kohm
  nulling resistor, an 8 um second stage: settled within 10 to 15 ns at every corner from vc = 0.62 V.
- **Result, first drawing of outdrv (af6fd5e):** 30 samples a corner, 48.38..50.85 % over 90 (tt 48.56..50.60,
  ss_hot 48.38..50.67, ff_cold 49.14..50.85), every sample inside 48-52 % but the means low (49.72 / 49.63 / 50.09
  %): the sense copy's own skew (its second inverter stretches the high time ~0.3 %) and the OTA's residual offset
  (build/sim-obmm2). A side's sigma 0.4 / 0.46 / 0.35 %: the OTA's pair and the sense inverters' mismatch, about
  0.25 % each (development runs with the rest of outdrv's mismatch switched off, 8 seeds at tt). Fix: the vdd/2
  divider drawn 1 % off (vref 0.5025 vdd), shifting every corner +0.25 %; a larger OTA pair (6 um x 1.5 um) halved
  the pair's share but slowed the sense pole and let ss_hot wander (not taken). With the divider so (this tree):
  48.58..51.10 % over the 90 samples, every one inside (tt 48.80..50.84, ss_hot 48.58..50.87, ff_cold 49.38..51.10;
  means 49.88 / 49.73 / 50.50 % for the worst figure, the differential duty 49.43..50.61 %), settle_drift_pct at
  most 0.20 (build/sim-obmm3). Left: 0.58 % of room at ss_hot's worst sample (27); the sigma is the sense inverters'
  and the OTA pair's, which a larger pair (with a faster sense resistor) or longer sense devices would cut.

## The logic's OpenROAD flow (issue 8; flow/, benches/flow.py)
Development runs of ORFS by hand in build/flowdev/ (w3 to w5: ORFS's own work folders), then `signoff sim` of
the bench.
- **The phase decode and its uses in one ref cycle.** Seen: about 5.5 ns from the synchroniser's output to the
  measurement's sum at the slow corner after synthesis, against a 4.8 ns ref period (the first cut missed by
  1.92 ns after routing). Cause: popcount of the Johnson word, the count selection, Gray to binary and the step
  dp fed the window sums and the lock detector's compares combinationally. Fix: mystrobe_phase registers p and dp
  (stage 3); the sampled state is 4 ref cycles old, which the settle cycles cover (the logic bench's lock times
  are unchanged).
- **The register bus's decode in the sequencer's cycle.** Seen: -0.18 ns at slow from wdata to the joint table's
  flops (w4, on the kit's Liberty). Cause: the whole casez of refusals (reserved bits, ranges, busy) made wr_ok,
  which enabled the 224 table flops and, through CTRL's start and stop, every sequencer flop, after a 1.0 ns input
  budget. Fix: each register's strobe decoded from its own checks; CTRL's commands registered, the sequencer acting
  one edge after the write, with BUSY and the refusals following the accepted command (rtl/README.md).
- **The nearer-band choice negated and compared in one step.** Seen: 0.12 ns left at the clock tree from lo_off to
  band (w5). Fix: the search keeps minus the refused offset, so the choice is one compare.
- **STATUS.LOCK read the watchdog's lost unsynchronised** (found by the flow's crossing report: an fb-domain flop
  into rdata's flop under the crossing bound). Fix: the STATUS bit is the lock flop cleared by the synchronised
  lost; the pin still clears at once.
- **Timing repair stalled on the fb counters' reset.** Seen: thousands of repair iterations at -0.51 ns on the Gray
  counters' RESET_B (a first flow run, stopped). Cause: rst_n AND div_rstb's flop, a ref-to-fb crossing, held to the
  2.0 ns crossing bound. Its edges come while fb is static (the divider held). Fix: a 4.0 ns bound for the fb
  domain's asynchronous resets.
- **The platform's Liberty is not the kit's.** ORFS's copy is revision 0.1.3, the kit's libs.ref is 0.1.4 and
  slower: a block closed on the platform's at +0.22 ns read +0.10 ns on the kit's (w3), and at util 60 -0.18 ns
  (w4). Fix: the flow on the kit's Liberty (flow/config.mk).
- **Density errors: no fill where the kit judges.** Seen: the kit's DRC clean but for six global density rules
  (Activ 26.6 %, Metal1..5 17 to 34 %, w3). Causes: ORFS's density_fill fills only the core, with the platform's
  1.0 to 1.2 um spacings, and its technology has no Activ layer; the kit's fill scripts fill only inside a seal
  ring (EdgeSeal.holes), so on a block they fill nothing; a block this small has too little of its own Activ and
  Metal2 (about 32 % and 26 % in the rows). Fix: flow/fill.json (1 to 5 um squares at 0.45 um on Metal1..3), the
  kit's scripts run on a copy framed by a temporary seal ring (flow/kit_fill.py), a 65 um margin that their fill
  covers, 55 % utilisation. With a 45 um margin Metal2 read 34.9 % (w5).
- **The LVS reference.** write_cdl writes only the block's subcircuit, and the platform's cell CDL differs from the
  kit's, whose cells the GDS holds. Fix: the block's CDL with the kit's pin order and the kit's cell CDL appended.
- **The kit's checks do not fail as they should.** run_drc.py exits 1 on violations and run_lvs.py exits 0 on a
  mismatch. The bench reads the merged DRC report and the LVS database, checks each against the exit code or the
  log's verdict, and fails on any disagreement (tests/test_flow_bench.py).
- **Two fills on the top metals.** Seen: 88 TM1Fil.b items (3 um between TopMetal1 fill shapes) with ORFS's and
  the kit's fill both on TopMetal1 and TopMetal2 (build/sim-flow-1). Fix: flow/fill.json leaves the top metals to
  the kit's script: 0 DRC items (build/sim-flow-2).

## Histories moved from comments (design review R44)

Tries and old figures that stood in block headers, bench docstrings and comments, moved here when those were trimmed
to what each part does (issue 25, part 4). Where the failure itself is recorded above, the entry says where.

- **tspc_div16 (blocks/tspc_div16.sp), the release's latency before S and R.** The header kept the first cut (an
  8-flop ring clocked at 3.2 GHz, which divided by 17 at ss_hot with its wire loads: "c2c, tspc_div16" above) and
  the divider before the release synchroniser and the retiming flop: from the counted clk edge to fb through the
  toggle flop, ckr's inverters, the ring's flop and fb's inverter 252 / 339 / 467 ps at ff_cold / tt / ss_hot, and
  o_miss (the toggle flop's own reset) 55 / 72 / 100 ps, so the closing window over the ILFD's phase moved by 260 ps
  over the corners (-241 .. +9 / -179 .. +125 / -23 .. +282 ps). The second try (R behind a transmission-gate mux on
  x3's inverter, fb through an inverter) gave -222 .. +89 / -205 .. +106 / -156 .. +155 ps but 1.38 % of speed
  margin at ss_hot. Cause and fix: "A preset in whole clock periods cannot centre the closing", "Second try at R23"
  and "Third try at R23" above; the third try's window is the header's.
- **tspc_div16: a delay ahead of S.** An RC of about 50 ps ahead of the release synchroniser, meant to move the
  closing window about 30 ps later to centre it at the corners' middle, moved it 41 / 49 / 64 ps at ff_cold / tt /
  ss_hot and widened the corner spread of the release's latency from about 70 to about 90 ps. Cause: S's threshold
  on a slow ramp follows the MOS corner. Fix: no delay ahead of S.
- **tspc_div16: R's data path before the third try.** x3 through an inverter and a transmission-gate mux whose
  selects came an inverter later (x3b fell about 80 ps after x3 at ss_hot, and xa then rose in ck's low half
  through a PMOS pair): 1.38 % of margin at ss_hot. Feeding R from x3 straight through the pass gate let x3's
  floating low share charge with R's input (x2 rose back from 0.28 to 0.40 V in a trial); a hold branch from fb's
  complement made a loop through fb's slow fall. Fix: x3 to gates of R's first stage only, the mux merged into that
  stage ("Third try at R23" above).
- **tspc_div16: the toggle flop's size and the clock load.** k = 2 gave 21.6 % of margin at ss_hot against 19.0 %
  at k = 1.5 (div bench runs of an earlier step of the design). The clocked gate on clk was 14 um with the toggle flop
  alone, 27.75 um with S and R; the benches' CELL_LOAD_CK was 25 fF before it became 48 fF (now in benches/netlist.py).
- **Stale statements of the divider's timing.** Seen: the README said the divider leaves reset in Johnson state 1
  with its pins one state ahead, rtl/mystrobe_phase.sv that fb = not j7 rises at 15 -> 0, and the div bench's
  docstring that the first fb rise comes 15 input cycles plus the delay after release, from state 1; the netlist,
  rtl/mystrobe_fbcount.sv, the model and the fit all have state 3, the pins two states ahead, and fb not j7 two
  clk edges late (rising at 1 -> 2), since design review R23's preset and retiming flop. Cause: the comments were not
  read again when the divider changed. Fix: each says what the netlist does; the phase sampler's count selection
  is restated with the margins that timing leaves (two states after a count's own edge, six before its next).
- **Bench docstrings and configuration comments as run logs.** The lock, loop, stress, div, ilfd, pump, vco_drift,
  model and noise benches, benches/vco_tune.sp and signoff/mystrobe.toml carried the settled start's before-and-after
  tables (design review R31), older windows and run lengths ("was 8 ns", "was 11.2 ns") and wall times of runs whose
  folders are not in the tree. The failures among them are recorded above ("Settled starts in the other RF benches",
  "The model bench's settled start"); the rest were changes that worked, whose standing figures are the README's
  and doc/review.md's (R31's row). Each docstring now says what its bench measures and how.

## Bandwidth that does not hang on a tie (issue 25, part 1; design review R41; blocks/cp_int.sp, model/, benches/pump.py)

- **bandwidth missed at tt, and the band a tie's search can also take never judged (model bench).** Seen: bw_mhz
  6.447 MHz at tt against 6.25 (CI's clean-clone run of eaaff5a), from band 4, the nearer band to 6.56 GHz, locking
  at vint 0.514 V where its Kvi is 414 MHz/V; at tt and 200 MHz bands 6 and 7 lie within one count of the search
  (2 fref/W = 6.25 MHz at the VCO) of a tie at vdd/2, start phases 2 and 3 locked on band 6 at 0.484 V and the rest
  on band 7 at 0.74 V, and at ss_hot and 195 MHz phase 3 on band 5 at 0.441 V; the bench judged the nearer band
  alone (band 7: 5.698 MHz), and the lock cases split between the bands by start phase, so neither band's lock
  time covered the ILFD cycle. Cause: the VCO's Kvi falls about 2.7 : 1 from vint 0.45 to 0.75 V, the trim holds
  Kp only, and with Ci = 10 pF the integral path's zero Ki/(2 pi Kp) sat at 0.28 to 0.88 MHz, near enough to the
  5 MHz crossover that Ki moved the bandwidth over 4.88 to 6.45 MHz across the bands and corners, more than the
  row's room. Fix: Ci = 30 pF (three 10 pF units in cp_int): the zero at 90 to 290 kHz, and the worst over every
  band within one count of the nearer 5.869 / 4.682 / 5.453 MHz at tt / ss_hot / ff_cold, peaking 0.535 / 0.451 /
  0.535 dB, lock_us 6.3196 at each with 16 forced cases at tt and ss_hot (build/sim-bwc30g-model-tt, -ss_hot,
  build/sim-bwc30f-model-ff_cold); the model bench judges each tied band at its own lock
  vint, Kvi, Kvp and trim (model/lib/measure.py choose_bands, model/fit.py loop_report), and the harness runs each
  band of a tie through the eight start phases with the band forced (model/lib/cosimharness.py forced_cases, the
  force in model/cosim/mystrobe_cosim.sv). The choice, from the fit records of CI's run before any run (the
  loop's equations of model/lib/loopfit.py on each band's lock vint and gains): Ki scaled by 1/2, 1/3 or 1/4
  leaves 0.23, 0.38 or 0.46 MHz of room at the top of the row (tt, band 4) and 0.85 to 0.93 MHz at the bottom
  (ss_hot, band 6), the rest of the spread being Kp's (2.11 to 2.55e7 1/s after trim); by Ci rather than Ii, so
  that the pump's current, its up/down matching and its steering switches (the PFD's load) stay as they are, and
  the static phase (a charge balance) with them. 40 pF (build/sim-bwc40-model-tt, -ss_hot, a scratch copy of the
  tree: 5.790 / 4.645 MHz, lock_us 6.3196 at both) gave 0.08 MHz more room for a third more MIM and a slower
  relock after a stopped reference (26.4 against 5.4 ps of phase error at the relock, tt). What the larger Ci
  costs: 13,300 um^2 more MIM; the hold tie settles three times slower (from 0.9 V to within 5 mV of vmid in 98 /
  180 ns at tt / ss_hot from ideal taps, 420 / 590 ns from the bias cell's taps, build/ana/tie development decks
  outside the tree), so an end band's reach check at vlo or vhi (100 ns settle, then a 320 ns window) reads about
  one count fast at ss_hot, toward BAND_ERR, 500 MHz and more outside the specified range.
- **The pump bench took Ci as 10 pF and Ii as 80 uA (benches/pump.py).** Seen: with Ci = 30 pF its static phase read
  4.015 ps at tt (build/sim-bwc30-pump-tt) where CI's run of eaaff5a read 10.796 with 10 pF, and the open loop's
  charge a cycle a third of CI's. Cause: the open loop's charge was Ci x vint's rise with Ci written as 10 pF, so
  the closed loop started from a third of the static phase, and its 24 cycles, three times slower with 30 pF, did
  not reach the balance. Fix: cpi_probe measures Ci (an AC probe) and Ii (up and dn currents) of cp_int as the loop
  decks wire it: 30.163 pF, 84.18 uA; static_phase 10.384 ps, spur -64.10 dBc at tt (build/sim-bwc30-pump2-tt).
- **The band force at the search's decision edge came one cycle early (harness).** Seen: a forced case whose search
  ended on the forced band closed at another ILFD phase than the unforced case of its start phase on that band
  (0.424 against 0.249 cycle at tt, 200 MHz, start phase 3, on CI's fit of eaaff5a). Cause: the wrapper gave the
  model the forced row on the edge at which the logic enters CLOSE, one reference cycle before the logic itself
  applies the chosen row (a 5 ns band change of 70 MHz is 0.175 ILFD cycle). Fix: the force is registered, from
  the next reference edge; the two cases then close at 0.249 alike. Seen on the way: whether start phase 2 ends
  on band 6 or 7 at tt changes between runs of the same fit (a tie 0.24 MHz from even at vdd/2), which is why each
  band of a tie is run forced rather than judged from the split.
- **The forced cases' early phase check crashed (harness).** Seen: "the co-simulation failed: TypeError: 'NoneType'
  object is not iterable" after lock_200MHz_b6_ph1 at tt and the like at ss_hot (build/sim-bwc30f-model-tt,
  -ss_hot). Cause: the check of start phases 0 and 1 named its partner case with a force and no tie, and the case
  list copied the tie whenever a force was given. Fix: the tie is copied when given (model/lib/cosimharness.py
  lock_case); tests/test_model_ties.py runs that check on a forced pair.

## The release's aperture (issue 25, part 2; design review R42; benches/div_release.py, blocks/tspc_div16.sp)

- **A release in the synchroniser's aperture puts fb two clk periods late at ss_hot (open).** Seen: the sweep of 41
  releases 0.5 ps apart about the divider's own aperture, rstb from the logic's output stage (a 101 to 109 ps
  20-80 % rise at ss_hot, 74 ps at tt), has one failing step at ss_hot: rstb 7.7 ps before E, first fb after the
  18th clk edge from E (build/sim-rel4-ss_hot); tt passed all 41 (build/sim-rel3-tt). Cause: S, a dynamic TSPC flop,
  does not regenerate. With rstb's slow edge its stage-1 node is still falling as E evaluates, so its output x is
  left part-way (at ss_hot it fell only to 0.16 V by E + T/2 and drifted back to 0.35 V in ck's low half, for
  releases from 20 ps before E on; at tt x at E + T/2 ran from 0.28 to 0.92 V over 15 ps of offsets). rst_s then
  holds the toggle flop part-way at E2, and its output rose late and slowly (0.37 to 0.97 V at E + 1.5 T over 1.2 ps
  of offsets): R42's half-released toggle flop. The bench as it stands: one failing step at ss_hot, -7.35 ps
  (build/sim-relA-ss_hot). Not repaired: the three tries below did not hold at ss_hot, and the netlist is left as
  it was.
- **Try 1, a keeper on S's output.** A latch inverter and a keeper on S's x (its pull-down enabled by rstb, its
  pull-up by ck low). At ss_hot x still fell only slowly (0.77 / 0.52 / 0.40 V at 55 / 105 / 155 ps after E: a
  0.6 um keeper against x's ~10 fF with rstb_s's inverter on it), and the latch took x back up for releases up to
  14 ps before E; an x that resolves late in ck's low half leaves the toggle flop's recovery before E2 (about 175 of
  the 312.5 ps at ss_hot) no room, whichever way it resolves (development scans outside the tree).
- **Try 2, a second stage with the preset moved one state.** S1 (S with that latch, its x carrying only the latch)
  and S2 (S as it was) sampling S1's latch one clk edge later; the pins read state 4 in reset (the toggle flop reset
  high, so that its first toggle, at E3, moves the shadows; ring flop F1 reset low; a PMOS on the retiming flop's
  stage 1 to hold it high in reset, as xt high puts it in hold), so fb still followed the 16th clk edge from E1.
  ff_cold passed all 41 (build/sim-rel9-ff_cold), ss_hot failed one step at the aperture's centre, first fb after the
  18th edge (build/sim-rel8-ss_hot). Cause: at 1.14 V, 105 C and the ss corner a CMOS latch near mid-rail has
  almost no gain (both devices a few tens of mV above threshold): S1's latch output stood at 0.40 to 0.99 V at E + T
  over 4 ps of offsets, so S2 sampled it part-way and the toggle flop was released part-way at E3 instead. A latch
  2.5 to 7 times wider regenerated, but S1's stage 3 could then no longer pull x below its trip: no release up to
  70 ps before E was counted.
- **Try 3, a sense-amplifier flip-flop as S1 (not finished).** A StrongARM front end comparing rstb with its
  complement on ck's rise (both outputs precharged, so the cross-coupled pair starts at full gate drive) and an SR
  latch, ahead of S2 and the preset of try 2. Alone at ss_hot (an ideal 3.2 GHz clock, rstb a 120 ps ramp, a 3 fF
  load; outside the tree) its front end took 120 to 150 ps to decide with a 4 um tail and 3 um inputs, nearly all of
  ck's 156 ps high half, and the NAND latch behind it did not hold the set before the precharge came back (q 0.4 to
  0.8 V 285 ps after the edge for releases 20 to 5 ps before it). With q set and cleared directly by the front end's
  outputs through a 2 um PMOS and a 1 um NMOS and held by a weak keeper, q was clean 285 ps after the edge for
  releases far from the aperture but graded over 4 ps of offsets about it (0.81 to 0.30 V for releases 8 to 12 ps
  after the edge): near its aperture the front end still leaves sb part-way when the precharge returns. Left for
  the next part: a front end that decides within about 60 ps at ss_hot, or one that evaluates for a whole clk
  period (a pulsed precharge), then the sweep at every corner.
- **The aperture's centre read from S's output sat 6 ps off the divider's choice.** Centred where S's x stood at
  vdd/2 half a period after E (+8.1 ps at tt), the sweep's flip came at +1.9 ps (build/sim-rel3-tt): S's x is
  graded and the toggle flop chooses at its own threshold. Read next from the toggle flop's xt (bound to one
  circuit), then from the Johnson state at a fixed edge (ambiguous at ss_hot, whose pins move up to ~2.1 clk
  periods after their edge). Fix: the pins' first move after E, one clk period later when E is lost, which the
  divider's contract alone fixes.
- **The output stage's delay moves with the release's offset.** A ramp placed from one measured delay missed its aim
  by up to 1.7 ps 30 ps away (clk's kick-back through S's gates into rstb). Fix: each run places its ramp from the
  delay of the run whose offset came nearest and runs again while it misses by more than 0.1 ps.
- **Breakpoints are dear.** A 0.25 ps grid over 80 ps and a 2 ps grid over two periods made three quarters of a
  run's time points (ngspice takes several short steps after each breakpoint; a step run took 17 to 20 s). Fix: the
  0.25 ps grid over the aperture's 30 ps only (5 to 6 s a step). Halving both steps at ss_hot found the same
  aperture (E counted up to -7.97 ps, lost from -7.73 ps) and the same failing step at -7.35 ps, and one more at
  -7.85 ps, the centre itself, which the full step counted (build/sim-relA-ss_hot, build/sim-relA-half-ss_hot): the
  failing band is under 1 ps wide and the time step moves its edge by less than one 0.5 ps step.

## The loop's static phase (issue 25, part 3; design review R46; benches/pump.py, blocks/pfd.sp, blocks/cp_int.sp)
- **The pump bench's static phase was three times too small.** Seen: 10.8 / 9.2 / 13.1 ps (CI's run of eaaff5a)
  where the whole loop held fb 28.8 / 34.7 / 28.1 ps early at cycle 40, and 46.7 ps at slow-cold. Cause: the bench
  drove ref and fb with identical 15 ps tanh edges, while in the loop fb comes from the retiming flop's n-latch
  output stage (one 4 um PMOS) into the PFD's 10 um set device and precharge gate and 8 fF of wire: a 56 ps 10-90
  % rise at tt against ref's 16 ps; the set stack takes the slow edge well after its vdd/2 crossing, so the loop
  holds fb early. Fix: the bench drives fb through the divider's converter and R at their real loads and ref from
  the lock and loop decks' source: -34.8 ps at tt at the lock vint (build/sim-sp-pump1-tt).
- **fb's slow edge at the PFD's set device.** Seen: that -34.8 ps. Fix: a matched two-inverter buffer on each
  input (about 4 fF on the pin, the set device and precharge gate on the buffer): fb's rise 39 ps, -24.7 ps at tt,
  -16.2 ps at ss_hot, -14.3 ps at slow-cold (build/sim-sp-pump2-*, one point at each lock vint). The rest of the
  input path's share: ref's 16 ps edge against fb's 39 ps reaches the set stacks 11 ps apart (the buffered nodes
  of a development rerun of build/sim-sp-pump2-tt's loop deck).
- **cp_int's net up charge at the PFD's own edges.** Seen: with ideal 20 ps inputs at zero offset cp_int took
  +11.5 ps of Ii a cycle at vint 0.74 V (its currents matched to 0.1 % in DC), +1.6 ps with ideal 25 ps
  complementary switch drive, 4.4 and 7.7 ps with 50 and 70 ps edges. Cause, as far as it was measured: a
  dynamic charge of the steering switches that grows with the PFD's edge times (about 40 ps 10-90 %) and falls as
  the NMOS pair widens (the PFD's recorded edges into cp_int alone: +11.5 / -0.4 / -10.3 ps at 0.5 / 1 / 2 um, with
  the PMOS pair doubled +16.8 ps); the likely mechanism, not isolated, is the NMOS pair's source node near vint, so
  that 0.5 um conducts fully only near the top of dn's swing. Fix: the NMOS steering switches (and the replica's) 2 um, the PFD's
  dn dummies 12 um so dn and dnb still carry 36 um; the zero offset of the PFD and pumps from ideal inputs at vint
  0.6 V: -6.4 / -4.5 / -2.9 ps at 1 / 1.5 / 2 um, -5.9 ps at 0.9 V with 2 um (development decks, ideal biases).
- **Tried: R's output stage made stronger.** Stage 2's pair and precharge 3 um, the fb PMOS 6 um: fb's rise 39 ->
  31.6 ps at tt, the offset -24.7 -> -21.0 ps (build/sim-sp-pump3-tt). Not kept: the wider stage-2 gate loads R's
  xa, whose setup room at ss_hot near 4 GHz is 43 ps, and adds clk load; it was not run through the div bench.
- **The pump bench's first fb edge a clk period late.** Seen at ss_hot: the first reference cycle's fb 332 ps late
  (the converter's and R's start), the kick left the 24-cycle run still moving 4.4 ps over its last 8 cycles
  (build/sim-sp-pump4-ss_hot). Fix: the PFD held in reset through the first reference cycle; drift 0.5 ps
  (build/sim-sp-pump5-ss_hot).
- **Recorded edges overstated the switch fix.** Seen: cp_int alone, driven by the PFD's recorded up/upb/dn/dnb
  waveforms, read -0.4 ps at vint 0.74 V with 1 um NMOS switches; in place (PFD and pumps together) the zero
  offset moved only about 4 ps (the pump bench's open-loop charge +1.87 -> +1.52 fC a cycle). Cause: the wider
  switches load dn and dnb differently from the dummy gates they replace (their drains and sources move), so the
  edges they are driven by change with them. Fix: the sizes chosen from decks of the PFD and pumps together (2 um).
- **What is left at slow-cold.** The lock bench at ss, 1.14 V, -40 C holds fb 32.6 ps early over its last 8
  cycles, still closing at 0.2 ps a cycle (build/sim-sp-lock-sc; 46.7 ps before): within the row's 40 ps but not
  well within. fb's rise there is 46 ps against ref's 16 ps; at tt that difference (40 against 16 ps) accounts for
  about 8 of the loop's 17 ps (decks of the PFD and pumps with ideal inputs of both edges); a stronger R output
  stage (above) or a reference driver whose edges match fb's (design review R34) would take that share.

## The model's bandwidth against the whole loop's (model/lib/loopfit.py, model/lib/measure.py, benches/loop.py)
- **The model read 20 to 30 % above the whole transistor loop.** Seen: at tt on band 7 the model bench printed
  5.43 MHz where the whole loop's 50 ps step fits 4.12 to 4.43 MHz (the model's own blocks as a sampled loop, one
  loop-gain scale fitted, build/sim-l-tt and build/sim-m-tt under a worktree of 3685c76); model_match, the largest
  step difference, read 6.33 %. Causes, measured: (1) G(s) e^(-sT/2) reads about 7 % above a loop that takes one
  charge a reference cycle; (2) the near-lock PFD gain 1 + X/(I x0), fitted with x0 at its 10 ps bound on a sweep
  whose two zero-offset cycles differ by 7 ps of charge, added 5 to 16 % (1.05 at tt, 1.13 and 1.16 at ff, 105 C);
  (3) a kick deck (the PFD, both pumps and the RF chain, one reference edge 20 ps early against a twin 20 ps late)
  showed the proportional path moving 0.914 (tt) and 0.904 (ff, 105 C, 1.14 V) of Kvp Ip Rp/f, onto a vprop node of
  0.90 pF where the AC probe of cp_prop alone reads 0.69 pF (the varactor's channel and the wiring), and the
  AC-coupled varactor gates delaying the VCO's answer by a few ns (a second, negative exponential in the fit). Fix:
  the bandwidth from the sampled loop (closed-form L(z)) with the proportional path as the kick measured it, scaled
  to each band by Kvp Ip/f; the behavioural filter's Ip and Cp from the kick; the loop bench fits one loop-gain scale
  to the transistor step and prints the loop's bandwidth (rows loop_bandwidth, bandwidth_agree). With it the
  transistor step at tt fits the model's loop at a scale of 0.979 (rms 0.14 % of the step), 4.42 against the model's
  4.54 MHz (development runs of 68b3ab2, build/sim-s2l-tt, build/sim-s2m-tt).
- **The co-simulation's closing phases at ff, 105 C, 1.14 V.** Seen: the model bench stops there with "the start
  phases did not reach the model", on 3685c76 as on 68b3ab2: at 195 MHz start phase 0 closes at 0.180 ILFD cycle,
  where the steps of phases 1 to 7 (0.953, 0.077, 0.199, 0.320, 0.444, 0.572, 0.694) put it near 0.827; every case
  locks on band 12 with 2.3 to 3.0 ps of phase error (harness runs of build/sim-s2m-ffh114's fit, one phase each).
  Cause not found: one start phase's search ends on another ILFD phase. Not fixed: the rows at crossings judge the
  loop's bandwidth and peaking, which the fit gives before the co-simulation, so they take the bench model_loop (the
  fit's steps 1 to 4); lock_time and the out-of-band rows stay the model bench's at the three corners.

## Pump currents that follow the beta multiplier (design review R3; blocks/bias.sp, benches/bias_dc.sp)
- **Bandwidth spread with Ip·Rp tracking only vdd.** Seen: at ff, 105 C the loop's bandwidth fell to 3.49 MHz at
  1.14 V and 3.62 MHz at 1.26 V (the model bench with the kick, build/sim-s2m-ffh114, -ffh126), and the same
  model over the crossings of tt, ss and ff with -40 and 105 C and 1.14 and 1.26 V spread about 2.0 : 1 against
  the row's 1.67 : 1 (7.27 MHz at ss, -40 C, 1.26 V, from the parent tree's fits with the kick's share taken from
  tt). Kvp 185 to 194 MHz/V at ss, -40 C, 1.26 V against 99 to 121 MHz/V at ff, 105 C, while ib_vco ran 34 uA there
  against 77 to 80 uA. Cause: Kvp falls as the VCO's tail current rises (about ib_vco^-0.6: a harder swing averages
  the varactor's C-V flatter), nothing in Kp = Ip·Rp·Kvp/N answered it, and the table's ip_adj, made from the tt
  runs, adds a code on the low bands that ss and cold pick and takes one off the high bands that ff and hot pick.
  Fix: ib_cpp and ib_cpi each part a beta-multiplier copy and part a V/R copy (50.0 / 20.1 uA at tt as before).
  First half and half: the bandwidth over 12 crossings 3.93 to 6.40 MHz, over the row at ss, -40 C, 1.26 V
  (model_loop, build/sim-x-*). Then 0.6 and 0.4, chosen by scaling those runs' pump currents (0.55 still over,
  0.65 and 0.7 with less room); ip_adj left as the table's generator makes it (the trim by band, which the
  requirements name). Where 0.6 is run: see the README's crossing table.
- **A passing singular matrix voided the pump bench at ss_hot.** Seen: with the new bias cell, cpi_probe.sp's
  first operating point warned "singular matrix: check node xcpi.vz" during its gmin stepping and then converged
  (build/sim-hb-pump-ss_hot); benches/spice.py voids any run that prints it. The point it reached is the right one
  (Ii 83.9 uA up, between the 83.3 and 84.4 uA of decks with XMO7 0.1 um narrower or wider, neither of which
  warns), and the bench with that one warning let pass (a scratch copy) gives 22.07 ps and -69.34 dBc. Cause: the
  Newton path of that deck's operating point, not the circuit. Fix: cpi_probe's operating point by 20 fixed gmin steps (.options gminsteps=20), which
  reach the same point without the warning (build/sim-s3p-ss_hot: 24.76 ps, -69.28 dBc).

## The bandwidth at ff, -40 C, 1.14 V (issue 35; model/make_table.py, model/lib/measure.py, benches/loop.py)
- **The trim took a code off the bands that fast, cold corners pick.** Seen: at ff transistors with ff_cold's
  passives, -40 C, 1.14 V, on the 195 MHz reference (band 13, ip code 4), the whole transistor loop's 50 ps step read
  3.758 MHz by the loop bench's method (the model's sampled loop of the band fitted to the step at gain scale 0.979:
  0.2 % of room; build/l195-0, the loop bench with `--fref 195`), and 3.52 MHz by the issue's own sampled model of
  gains measured on the blocks, fitted to its paired step at 0.96; the model there read 3.848 MHz (2.4 % above the
  loop bench's figure). Over the crossings of tt, ss and ff with -40 and 105 C and 1.14 and 1.26 V the model read 3.848
  to 6.127 MHz, centred below the row's middle. Cause, two parts. (1) The pumps' beta-multiplier share runs low at
  cold and Rp is least at bcs: at that crossing Ip Rp at one code is 0.86 of tt's, while Kvp at a given frequency
  stays within a few per cent of tt's on whichever band holds it (6.4 GHz: 137.5 / 137.4 / 139.7 MHz/V on bands 7 / 4
  / 10 at tt / ss_hot / ff_cold). (2) model/make_table.py read each band's Kvp at its own mid-frequency at tt against
  an f^3 law. Over the bands Kvp grows only as f^1.76 (the tank's swing grows with frequency and flattens the
  varactor's averaged C-V), so the residuals, ip_adj from +1 on bands 0 to 5 down to -2 on bands 14 and 15, carried
  the frequency dependence that f^3 misses. At tt they cancel against TRIM on the band that holds each reference; a
  corner that moves a reference onto another band moved Ip against the loop: a code off on the bands that ff and
  cold pick (ip code 4 at 195 MHz and 3 at 200 MHz at that crossing, where tt applies 5 and 4), a code on at ss.
  Fix: the generator fits Kvp = K0 (f / 6.4 GHz)^alpha to the 16 bands at tt (alpha 1.758, every band within 1 %),
  so that TRIM carries the frequency law (5, 5, 4, 4, 4) and each ip_adj is its band's residual (0 on every band);
  and a band whose tt range lies wholly below 6.24 GHz (bands 10 to 15, which hold a target only where the VCO runs
  faster than at tt: ff or cold, where part (1) bites) takes one code more (FAST_ADJ). tt applies the same codes as
  before (5, 4, 4 at 195, 200, 205 MHz), so its figures stand. Weighed first, on the crossing runs' fits with the
  codes changed (offline, the sampled loop of each judged band): the fitted law alone gives 4.109 MHz at ff, -40 C,
  1.14 V (band 13, code 5), about 3.77 by the issue's method; that and TRIM a code higher at 195 MHz gives 6.339 MHz
  at ss, -40 C, 1.26 V (band 6, code 6). The bias cell's shares were not changed (nor tried here): the share of 0.6 was
  chosen for ff at 105 C (above), which a smaller share would take back towards its old 3.6 MHz. The trim touches neither
  listed miss (vco_drift_room and release_aperture: their benches run no pump). Runs after the fix: the README's
  crossing table.
- **The fit could not evaluate ss, -40 C, 1.14 V.** Seen: "band 6: fewer than two locked ILFD runs; Adler's law cannot
  be fitted": at vint 0.580 V the ILFD at its table code 6 (both Kvp runs, 6 ns) and at code 8 (8 ns) did not divide,
  3.115 and 3.137 GHz against the VCO's half at 3.109 and 3.126 GHz (build/ml0-ss_hot--40-1.14). Cause: at slow-cold
  the ILFD pulls in over 20 to 40 ns, longer than those runs. Fix: measure_ilfd runs again, 50 ns long and read from
  44 ns, the runs of a band of which fewer than two divide; every other crossing and corner divides in the short runs
  and runs nothing more. That crossing now reads 4.772 MHz (band 4 at 6.40 GHz, build/ml1-ss_hot--40-1.14).

## CI's time on this machine (the last submission, 39d4bf9, did not land)

- **CI did not finish within its 120 minutes.** Seen: the submission's CI was stopped at 7200 s inside the benches; a
  local run of `bash .ci/run` on a clean clone of 1d4c593 took 207 minutes (README, CI's profile). Cause: on
  this machine a ngspice run of the kit's PSP devices takes about twice what it took when CI last passed (82.5 minutes
  for 5b53336), eight runs side by side each take 1.4 to 1.9 times what one takes alone, and the benches had grown by
  a second loop bench (the crossing at ff, 105 C) and two model_loop runs: about 1,270 core-minutes of this machine
  in all, 160 minutes on 8 cores. Fix, in three parts. (1) Work that was done twice is done once: the loop bench
  fits the model at its corner with 93 to 99 decks that the model bench writes again to the letter (the README's
  local runs), and model/lib/measure.py now runs such a deck once within a signoff run and hands its output to the
  other bench (tests/test_shared_runs.py). (2) The whole top's decks take ngspice's KLU solver, a third faster on
  that matrix; the smaller decks gain 0 to 12 % with KLU (runs by hand of eleven decks of the run of 1d4c593) and keep
  the default solver, since KLU's operating points there report singular matrices that void a run. (3) The project's
  own rows that cost most and the planted pump fault leave CI, listed on signoff/pending with their figures: the
  div bench's 30 mismatch samples (about 200 core-minutes), the review case of the bandwidth at ff and 105 C (a
  second loop bench and two model_loop runs, about 170) and the pump fault (the pump bench again at every corner, run
  after every other run). The project's tests and signoff/ilfd.toml run beside the main configuration.
- **KLU voided the whole top's runs.** Seen: with `.options klu` on every transient deck, the lock bench's probe and
  the loop bench's start run printed "singular matrix: check node xtop.ck" before dynamic gmin stepping found the
  operating point, and benches/spice.py voids such a run (the first local run of the fix above, stopped at 32
  minutes). Cause: KLU's first Newton pass at the operating point of the whole top. Fix: the whole top's decks skip
  that pass (`.options noopiter`, benches/loopdeck.py WHOLE_TOP_OPTIONS) and go straight to gmin stepping, which gives
  the point without the warning (a 0.2 ns run of that deck by hand).
- **The kit's DRC side by side lost the flow's figures.** Seen: with run_drc.py's --mp=4 the DRC passed ("No DRC
  violations detected", 690 s, its extra rules' deck alone 684 s), but the flow bench stopped with "the kit's DRC did
  not run its main deck" and the four flow rows gave no value (the local run of ba4b056). Cause: with more than one
  process the kit's script splits its main deck into tables, and its log then has no "main checks" line, which
  benches/flow.py's drc_result requires. Fix: the DRC back on one process (--drc-jobs 1); the side-by-side run saves
  little, since the extra rules' deck alone takes most of it.
