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
