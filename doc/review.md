# mystrobe: the project's review table

Each finding of the plan's design review (findings R1 to R11), of the review of the first transistor loop
(R12 to R21), of the review of the drawn core and the corners (R22 to R31), of the review of the retimed divider and the
settled starts (R41 to R46) and each case of the second review of the plan, with the test or run in this project that shows
it, where it stands now, and, where it is not shown yet, the part that will show it. "Shown" means a run of this
project printed the figure named; nothing here is marked shown on reading alone. Runs named `build/sim-...` are
`signoff sim` runs made while the blocks were designed (one bench at one corner); the rows' sign-off figures are
those of CI's `signoff run` (the README's table names them).

## The design review of the architecture plan (R1 to R11)

| # | Finding (short) | Test or run that shows it | Status now |
|---|---|---|---|
| R1 | VCO range had no margin at its ends: design 5.80 to 7.05 GHz at tt | vco bench at every corner (vco_fmin, vco_fmax); lock_time at 195 and 205 MHz | Shown on the redesigned VCO (R12), every point from a settled start (R31): fmin 5.762 / 5.516 / 6.012 GHz, fmax 7.019 / 6.788 / 7.250 GHz at tt / ss_hot / ff_cold (vco bench in CI's run of a9aeb5f; the development runs build/sim-vco-sheet-tt, -ss_hot, -ff_cold give the same, doc/plots/vco_tuning.png): 228 MHz to spare at ff_cold's bottom, 228 MHz at ss_hot's top. lock_time at 195 and 205 MHz at every corner: the model bench, 6.3145 µs worst of 195, 200 and 205 MHz × 8 closing phases at each corner (CI's run of a9aeb5f) |
| R2 | Static phase error at ss_hot: matched pumps, short reset, skew | pump bench at three vint points at every corner; pump_dc sweep of the integral pump's currents against vint | Shown for the row, not for the reset target: static_phase 10.80 / 9.18 / 13.08 ps (limit 40), worst of vint 0.3 V, vdd/2, vdd - 0.3 V, no trim (pump bench in CI's run of a9aeb5f; design review R46 finds the whole loop holding 46.7 ps at slow-cold, outside CI, where this bench drives ideal edges: open); integral up/down mismatch 1.04 / 1.31 / 2.47 % (limit 5, pump_dc, build/sim-pump_dc-3-*); up/dn skew at most 0.68 ps rise, 2.38 ps fall (pfd_tr, build/sim-pfd_tr-3-*). The reset pulse is 143 / 198 / 106 ps, above this finding's 100 ps at tt and 150 ps at ss_hot: the PFD whose reset waits for both driven outputs is the shortest one found that is linear near lock (the three-gate loop of 88 / 121 / 65 ps gave the loop 1.8 times its gain there; doc/failures.md). The static phase rose from 2.96 / 1.79 / 3.28 ps with it, mostly from cp_int's net charge at zero offset (+10.2 / +9.7 / +8.6 ps of Ii with the slower edges). Skew under mismatch was not rerun on this PFD |
| R3 | Bandwidth spread: pump currents from a V/R leg so Ip·Rp tracks vdd only; trim by reference code | bias_dc (ib_cpp, Ip·Rp); the model bench's bandwidth of every judged band; the loop bench's whole-loop step (loop_bandwidth, bandwidth_agree); model_loop at the crossings of supply and temperature | Shown. Each pump current is 0.6 a copy of the beta multiplier and 0.4 a V/R leg's (blocks/bias.sp), so that Ip·Rp rises with the VCO's tail current as Kvp falls with it; the trim is by reference code and band (model/table.csv: TRIM on Kvp's fitted frequency law, a code more on bands 10 to 15). bias_dc: ib_cpp 49.87 / 49.83 / 51.97 µA, Ip·Rp at code 0 5.993 / 6.683 / 5.573 V at tt / ss_hot / ff_cold, within 0.25 % of 2·vdd + 6·ib_vco·Rp (build/sim-bias6-*). bw_mhz 4.540 / 5.604 / 4.615, peaking_db 0.535 / 0.381 / 0.562 (model bench; tt the README's local run of de9eca8, ss_hot and ff_cold development runs build/model1-*); the whole loop's step on the 6.40 GHz band 4.428 / 5.327 / 4.470 MHz, the model within 2.5 / 0.9 / 4.9 % of it (loop bench; build/loop1-* at ss_hot and ff_cold); the crossings, every one evaluated, 4.365 to 5.897 MHz: the README's table |
| R4 | ILFD injection devices could not conduct: complementary core at vdd/2, AC-coupled replica-biased injection | ilfd bench at every corner with the injector's bias | Shown with the injection rebuilt under R15 (one PMOS injector biased a replica Vsg below the tank's common mode): injector gate 0.30 to 0.31 V at tt, 0.41 V at ff_cold, tank common mode 0.77 / 0.85 V (ilfd bench, build/sim-ilfd-11, -12); on the drawn core injector gate 0.289-0.297 / 0.206-0.213 / 0.395-0.400 V (the README's block figures). The ±3 dB drive and ±0.1 V bias sweeps, as development runs of the drawn core alone at code 7 (ilfd_core with its knobs ILFD_CORE_DRIVE_DB and ILFD_CORE_BIAS_OFS: the drive scaled from the corner's least buffer swing, the gate's bias moved by a source in series with the injector's bias resistor in a copy of the extraction; runs build/sim-r4-C-dbD-ofsO (benches/plot_r4.py draws them); the 0 dB, 0 V runs print the rows' 828.6 / 473.9 / 1114 MHz). Input lock range at drive -3 / 0 / +3 dB: 483.2 / 828.6 / 1117.0 MHz at tt, 379.9 / 473.9 / 732.8 at ss_hot, 807.1 / 1114 / 1572.1 at ff_cold, the injector's mean gate 0.321-0.326 / 0.235-0.239 / 0.416-0.425 V, its gate swing 0.24 / 0.34 / 0.47 V at tt. At gate bias -0.1 / 0 / +0.1 V (mean gate 0.204 / 0.325 / 0.434 V at tt, 0.119 / 0.238 / 0.347 at ss_hot, 0.300 / 0.420 / 0.529 at ff_cold; mean Vsg 0.543 / 0.442 / 0.338, 0.551 / 0.450 / 0.348, 0.529 / 0.428 / 0.325 V): 1098.3 / 828.6 / 540.8 MHz at tt, 688.2 / 473.9 / 261.7 at ss_hot, 1573.2 / 1114 / 862.2 at ff_cold; at tt also -0.2 V (Vsg 0.643 V): 1487.4 MHz, and +3 dB with -0.1 V: 1445.7, -3 dB with +0.1 V: 357.5. Against the finding's claim: more bias widens the range at every corner over the whole sweep (by 29 to 81 % for each 0.1 V more Vsg), and injection saturation shows as the tank's loss: the tank's swing (differential peak) falls with bias, 0.712 / 0.602 / 0.486 / 0.363 V at tt for +0.1 / 0 / -0.1 / -0.2 V (0.714 / 0.608 / 0.481 at ss_hot, 0.683 / 0.572 / 0.457 at ff_cold), while more drive raises it slightly (0.582 / 0.602 / 0.619 V at tt). The range had not yet turned down at 0.2 V more Vsg, so the turning point lies beyond it; what limits the bias first is the swing handed to the converters (0.18 V a side at tt at -0.2 V against their 0.15 V design minimum), not the range. The direction of less bias is the thin one: 0.1 V less Vsg takes ss_hot's range to 261.7 MHz, below the row's 300 MHz. Not shown: the sweeps in the ilfd bench (real buffer, every band, margin_mhz) and the stress of the +3 dB drive on the injector's gate |
| R5 | ILFD lock range not budgeted: vint-driven ILFD varactor, matched MIM share | ilfd bench at every corner, every band, both edges | Shown by the ilfd bench's margins at both edges of all 16 bands, with the ILFD's table codes and the real VCO and buffer, on the drawn core: ilfd_margin 45.68 / 43.18 / 48.37 MHz at tt / ss_hot / ff_cold (CI's run of a9aeb5f), every edge set against the budget directly; the ILFD's varactor and the VCO's share the one vint node; the drawn core alone locks over 828.6 / 473.9 / 1114 MHz at its middle code (ilfd_core_range, signoff/ilfd.toml in the same run). η measured at tt (benches/ilfd_eta.py, by hand, development run build/sim-r5-eta2-tt): the drawn core's extraction locked at 6.3441 GHz in (the middle of ilfd_core's 5.9298-6.7584 GHz at tt) and at ±0.225 and ±0.45 of that width, the injector's current at the output frequency, from the Fourier components over the last 64 whole output cycles, split into the injector's own admittance and the mixing product by a circle fitted to the five runs (rms 0.43 % of its radius, 59° of arc): the reference paper's η = |I_mix| / |V_o,SW| = 1.928 mS (|V_o,SW| 1.049 V, |I_mix| 2.02 mA), beside a mean channel conductance of 3.07 mS that loads the tank (the whole injector current at the middle is 1.151 mS times V_o,SW). In the review's sense, the mixing current referred to the tank's voltage (gap gain 1.642: 3.32 mA) against the core's current at the output frequency (3.07 mA): η = 1.080, which with coil Q 11 gives f_in η / Q = 623 MHz in Adler's relation against the 828.6 MHz measured (the Q that would give the measured range: 8.3). The review budgeted η 0.3-0.4 (185-245 MHz at the top of the range, coil Q 12); the drawn core's η is 2.7 to 3.6 times that. The split assumes the admittance and the mixing product constant over the runs: three runs over a narrower arc (±1/3 of the width, 34°; build/sim-r5-eta-tt, a first cut of the same bench) give 2.41 mS and η 1.35 (779 MHz), so the figures hold to about 20 %; an η above 1 also lies outside the small-injection form of Adler's relation that the budget used. At the other corners (build/sim-r5-eta2-ss_hot, -ff_cold; the middles of ilfd_core's 473.9 and 1114 MHz): η = 1.529 / 2.612 mS, mean conductance 2.45 / 4.02 mS, η in the review's sense 0.917 / 1.318, Adler's range at coil Q 10 / 12 558 / 725 MHz against the 473.9 / 1114 measured (the Q that fits: 11.8 / 7.8), so one Q does not carry Adler's relation over the corners: the tank's loaded Q moves with the injector's and the core's conductance. Not shown: η at other codes; the ilfd bench still fits the law's locking strength w_L per band (its ilfd_wl lines) rather than η |
| R6 | Acquisition and lock time: nearer bracketing band, pre-alignment at close, Kvp about 120 MHz/V | logic bench cases r6_nearer_band_upper, r6_nearer_band_lower; model bench lock_us, 8 closing phases, every corner | Shown: both logic cases pass (logic bench, 41 cases, 0 failures in CI's run of a9aeb5f); lock_us 6.314 µs worst of 195/200/205 MHz × 8 closing phases at tt (model bench, build/sim-fit-6), 6.3145 µs at every corner in CI's run of a9aeb5f; Kvp 130.5 MHz/V on the 6.4 GHz band at tt (vco bench) |
| R7 | End bands rejected in-spec references: vint tie to vmid, vlo or vhi | logic bench cases r7_end_band15_at_vlo, r7_end_band0_at_vhi, r7_beyond_reach_band_err | Shown in the logic bench (all three pass). On the fitted models the 195 MHz and 205 MHz cases land on inner bands (13 and 2 at ff_cold and ss_hot), so the end-band path is shown by the logic bench only |
| R8 | Closing phase: PFD reset and divider release on one reference edge | logic bench sequence_r18_r8; model lock runs from 8 closing phases; the lock bench's close | Shown: pfd_rst falls, div_rstb and hold fall/rise on one ref edge (logic bench); the model's 8 closing phases step by 1/8 ILFD cycle and all lock (model bench); the lock bench closes the transistor loop this way |
| R9 | A stopped reference left lock high: fb-clocked watchdog | logic bench r9_ref_stopped_after_lock, r9_ref_stopped_in_search; model case with ref stopped 2 µs | Shown: lock falls 19 fb cycles after the last ref edge with no ref edge needed (logic bench); in the model bench at tt lock falls 88.7 ns after the stop, the bring-up reads REF_LOST 18.9 ns after ref returns, the loop re-locks 5.64 µs later (build/sim-fit-6). A planted fault (tests/faults/logic_watchdog_on_ref.patch) makes both R9 cases fail |
| R10 | Out-of-band references could alias or end unflagged | model bench oob rows at every corner; logic bench r10_* cases | Shown: at tt 5 cases, 0 false locks, 0 missed flags, every case ending in BAND_ERR with the err pin (100 MHz included) (model bench, build/sim-fit-6); logic bench r10_ref_100mhz_alias, r10_ref_160mhz, r10_ref_250mhz, r10_lock_err_no_lock pass; oob_cases 5, oob_false_locks 0, oob_missed_flags 0 at every corner (model bench in CI's run of a9aeb5f). The lockable range per corner that the fix asks the datasheet to state: doc/datasheet.md, section 6, from the model bench's reach_lo_ghz and reach_hi_ghz of CI's final run |
| R11 | Two benches could not run in budget | each bench's wall time; margin from Adler's phase | The ilfd bench takes margin from the phase of locked runs through the law (no bisection), with the direct step beyond each edge (R24), and its free and edge runs from settled starts (R31), but still takes more than the plan's 10 minutes a corner (below). The loop bench (benches/loop.py) runs the model's fit, a settled start (the reference placed on the divider's fb edge) and two decks of the whole loop side by side from identical states; the two decks agree to 0.0000 ps before the step (pre_step_shift_ps), so the tolerance problem the finding names is gone. In CI's run of a9aeb5f: model_match 4.373 / 4.080 / 8.586 %, the loop bench 20.6 to 21.6 minutes a corner (the two decks 11.1 to 11.4 side by side), the ilfd bench 25.2 to 25.9 minutes a corner (the README's profile, from the run folders' wall_s) |

## The review of the first transistor loop (R12 to R21)

| # | Finding (short) | Test or run that shows it | Status now |
|---|---|---|---|
| R12 | Devices over the kit's 1.6 V limits (VCO tank at vdd, off plates, ILFD injector gate) | stress bench (row device_stress), every corner | Shown: the VCO's tank now sits at ~0.5 V (a PMOS tail into the coil's centre tap), every varactor gate is AC-coupled from a ladder, off plates at 0.6·vdd; the ILFD's NMOS injector is gone and its varactor gate sits at 0.88·vdd. worst_v 1.4225 / 1.3540 / 1.4854 V at tt / ss_hot / ff_cold (limit 1.6; stress bench in CI's run of a9aeb5f, the drawn ILFD core and both converters in it). The planted fault tests/faults/stress_tank_at_vdd.patch gives 1.91 / 1.73 / 2.17 V |
| R13 | PFD benched into 20 fF, drives 45-85 fF | pfd_tr loaded by the real pumps (swing at their gates), pump bench | Shown: 24u/12u drivers, matched dummy gates on dn/dnb (18u) and on upb/dnb for the reset stacks (24u); swing at the pumps' gates 103.1 / 103.3 / 103.0 % of vdd, rise 41 / 55 / 30 ps (up), cp_int's net charge at zero offset +10.2 / +9.7 / +8.6 ps of Ii (the first cut at tt: 86.7 % and -36.5 ps; the PFD before the reset from the driven outputs: +0.07 / -0.42 / -2.28 ps) (pfd_tr, development runs build/sim-pfd_tr-3-tt, -ss_hot, -ff_cold) |
| R14 | vcm does three jobs | pump bench (vcm shift, vprop settled); model bench's Kp at that vprop | Shown: cp_prop steers its off current into a node buffered to vprop, vcm comes from a buffer (107 / 154 / 77 Ω), the cascodes from their own tap vcas; in lock vcm moves +1.5 / +1.9 / +0.7 mV (first cut -23 / +20 / -75 mV) and vprop settles within 24 mV of vcm (pump bench); the model's settled vprop 0.6002 V against vcm 0.6015 V at tt (model bench) |
| R15 | ILFD injection replica in triode; inj_bias trim had no port | ilfd bench: injector bias, replica and feed headroom, sense offset, at every corner | Shown: replica headroom 0.312 V at tt, 0.418 V at ff_cold (>= 0.2 V) (ilfd bench, build/sim-ilfd-11, -12); ss_hot in the README. inj_bias trim not built, for the measured reason in blocks/ilfd.sp's header: every corner's margin is far above 40 MHz with the replica's bias alone, and a step up would take ss_hot's replica headroom below 0.2 V; the table's field is 0 |
| R16 | Divider speed margin | div bench (benches/div.py) at every corner with wire loads: project rows div_margin (every corner) and div_margin_mismatch (30 samples at ss_hot), min 15 %; div_margin_mismatch is not run by CI on this machine, for CI's time (signoff/pending; its last 30 samples in the local run of 1d4c593: 19.28 to 23.38 %) | Shown. tspc_div16 is redesigned: a TSPC toggle flop at the clock rate, a self-correcting 4-flop Johnson ring at half rate and 4 shadow flops on the other half-rate edge, the same 16 phases and fb contract. With its converter driven at 0.2 V a side it divides, with every fb period and j word checked, up to 40 % (the chirp's top, a lower bound) / 33.3 % / 40 % above half the top of the corner's VCO range (3.531 / 3.416 / 3.645 GHz) at tt / ss_hot / ff_cold. Under mismatch at ss_hot the first converter fell short (6 of 30 samples below 15 %, least 6.55 %): its duty cycle collapsed as the offsets of gain stages biased one by the other added up, while the divider alone reached 4.42 GHz on the worst sample (doc/failures.md). With the converter's stage 3 AC-coupled and self-biased like stage 1, 30 samples at ss_hot give 23.7 to 35.15 % (nominal 33.34 %) and tt and ff_cold still 40 % (`signoff sim signoff/mystrobe.toml div --corner ss_hot --samples 30 -j 2`, build/sim-c2c-1; build/sim-c2c-2n, -3n; development runs on a copy of the tree); with R23's retiming flop, CI's run of a9aeb5f gives div_margin >= 40 / 21.36 / >= 40 % and div_margin_mismatch 19.28 to 23.39 % over the 30 samples at ss_hot, the converter driven at the least ILFD swing the bench measures on the drawn core. At 150 mV a side, the converter's design minimum, there is no room under mismatch (3 of 20 samples below 15 %, build/sim-c2c-8) |
| R17 | vint taps vlo, vhi outside 0.3 ... vdd - 0.3 V | bias_dc at every corner | Shown: vlo = 5/18·vdd, vhi = 13/18·vdd: 0.337 / 0.320 / 0.353 V and 0.868 / 0.825 / 0.911 V, margins >= 15 mV at ss_hot (bias_dc, build/sim-pump-33-*) |
| R18 | One enable for everything | logic bench (sequence_r18_r8); bias_dc and pump_dc with en low | Shown: en_bias, en_rf, en_div and en_cp are separate top-level ports, driven in order by the sequencer (edges 3, 63, 63, 453, close at 460: logic bench); bias off 15 / 92 / 3 nW, pumps off 57 / 375 / 9 nA (bias_dc, pump_dc). The transistor start-up from reset (benches/startup.py, by hand; development runs build/sim-r18-startup-tt, -ss_hot, -ff_cold, 11.6 / 10.1 / 10.0 minutes of one core; benches/plot_startup.py draws them): the whole top flattened from blocks/mystrobe_top.sp (the drawn ILFD core's extraction), every enable low and the logic's reset values (hold and the PFD's reset high, the divider held, tsel 00, the table's row 0: VCO code 0, ILFD code 2, ip code 4), the logic's outputs as ideal sources 30 ps after its reference edges. Figures at tt / ss_hot / ff_cold. Every enable low: 1.627 / 1.152 / 2.283 mA (at tt the divider 1.112, each converter 0.209, the ladders 0.096 mA: R25's). en_bias: the RF chain's three bias currents at 90 % after 47.2 / 63.0 / 33.2 ns (51.5 / 56.4 / 49.2 uA); vint, which sits at vdd while the bias cell is off (vmid's ladder open), falls to 0.602 / 0.574 / 0.632 V and stays within 2 mV from 200 / 241 / 161 ns, inside the logic's 300 ns wait, which is run in full (these runs had Ci = 10 pF, before design review R41's 30 pF; with 30 pF, build/sim-r18-startup-c30c-tt at tt: vint is still 20.6 mV above its settled 0.6023 V when the wait ends, and the rf run starts from there with vint held by .ic for its operating point; the rest of the tt figures unchanged: bias at 90 % after 47.2 ns, ILFD divides from 24.4 ns, VCO swing at 90 % at 33.3 ns, first fb 4.58 ns after release; the band search's first measurement only sorts bands 300 MHz or more apart, blocks/cp_int.sp); 2.215 / 1.706 / 2.911 mA. en_rf and en_div from that state (checked within 0.01 %), the logic's 200 ns before the search compressed to 50 ns since both swings had settled by 36 ns: the ILFD divides by two from 24.5 / 27.0 / 20.1 ns, the VCO's swing is at 90 % at 33.3 / 35.5 / 30.0 ns (0.824 / 0.775 / 0.870 V; 6.909 / 6.689 / 7.128 GHz, drifting about 5 MHz in 5 ns at the release; its kick decayed before its tail was on and it grew from the residue); 14.68 / 13.17 / 16.16 mA. The divider released: first fb edge 4.64 / 4.67 / 4.29 ns later, fb = f_vco / 32.003 / 32.003 / 32.002; 14.74 / 13.52 / 15.90 mA. en_cp, hold still high: the pumps' bias currents flow within 12 ps; 15.10 / 13.82 / 16.32 mA. Not shown: the band search and the close on transistors (the codes stay at row 0, en_cp comes 25 ns after the first fb edge instead of after the search; R35's wake at the close), the logic's own cells (ideal sources), the slow-cold crossing |
| R19 | No wire loads | the blocks; the drawn ILFD core's extraction | Done as estimates in every block but the ILFD, each capacitor commented with the wire it stands for. The ILFD core is drawn (layout/ilfd.py) and every bench that uses it simulates its capacitance-only extraction (1457.9 fF of wiring, about 125 fF a side on the tank against the 12 fF estimate; signoff run signoff/ilfd.toml, pex); its estimates left blocks/ilfd.sp. The wires between the core and its neighbours that those estimates also stood for (injp/injn from the buffer, vint, ib) are estimated nowhere now: listed below |
| R20 | Band table and ILFD drive not from the built blocks | ilfd bench; model/make_table.py | Shown: model/make_table.py writes model/table.csv and rtl/mystrobe_table.svh from the ilfd bench's tt run and the vco bench's tt run (both named in the files' headers); the logic's reset values, the model (fit.py), the stress bench and the lock bench read it; every ILFD run is driven by the real VCO and buffer (benches/ilfd_lock.sp, which drove ideal sines, is retired) |
| R21 | ILFD second mode at start-up | ilfd_start bench (benches/ilfd.py --startup-only, the ilfd bench's start-up runs as a bench of their own): 32 start-up runs a corner, every code undriven and driven, each from a 6 mV kick; project row ilfd_start_mode (runs not ending in the ~3.2 GHz mode, max 0) | Shown; the mode did not need moving. Every start lands in the intended mode: mode_wrong 0 at tt / ss_hot / ff_cold on the schematic (largest second-mode part -66.8 / -71.4 / -64.8 dB; build/sim-r21-10, -12, -11) and on the drawn core (-64.8 / -70.7 / -64.5 dB; build/sim-r21-3, -2, -1; --startup-only development runs on copies of the bench). The risky case the review names, ff_cold, band 0 at vint vdd - 0.3 V (7.29 GHz in) with codes 0 to 2, divides. A small-signal AC run puts the L1-L2 mode at 17.3 GHz (code 0) down to 6.4 GHz (code 15), following the bank, so the reader looks at 5.5 to 18 GHz. On the drawn core at ff_cold that mode is no longer damped at rest at code 15 (Re Z = -3340 ohm at 6.82 GHz, against -107 ohm for the main mode) and barely at code 14; the table uses neither (band 15 takes code 13), and every start there still ends in the main mode. Listed below as a weakness |

Smaller findings of that review: the divider's converter now drives a dummy clock load on tspc_div16's clkb equal
to the toggle flop's clock load; supply pushing goes to the noise budget (next issue); the -9.8 ps static offset of the first lock run
is explained in doc/failures.md (runt pulses at the pumps' gates, plus the loop's slow tail) and the first part is
removed (pump bench: static phase within 3.3 ps at every corner); the lock bench's figures can be rightly tiny, so
its bench lists them in `as_printed`.

## The review of the drawn core and the corners (R22 to R31)

| # | Finding (short) | Test or run that shows it | Status now |
|---|---|---|---|
| R22 | The loop cannot hold lock over temperature after its band search (the lopsided tuning curve) | vco_drift bench: project row vco_drift_room on the shorter side; pump_dc's compliance | Open: the next issue's (the RF chain's repairs) |
| R23 | The loop closes late, so first_lock rested on a favourable closing phase | lock bench closing at its worst ILFD phase (benches/lock.py: the divider's recovery window by bisection on the converter and divider alone, a probe of the loop for the clock's phase, the reference shifted so that an edge falls 15 ps inside the window) at tt in CI and at ss_hot and ff_cold as development runs; the div bench (div_margin, div_margin_mismatch) for the retiming flop's speed; logic bench case preset_r23; the model's ring with the preset (model/vco.va npre, fit.py's dff; tests/test_model_fit.py) | Shown, with one weakness. tspc_div16 now has a release synchroniser S (a TSPC flop on clk samples rstb, so the toggle flop's recovery window is about 0 ps) and a full-rate retiming flop R that takes the ring's x3 at the clk edge two periods after the ring moves, the mux built into its first stage and fb its own output stage (third try; doc/failures.md has the first two): clk-to-fb 52 / 71 / 98 ps at ff_cold / tt / ss_hot (was 252 / 339 / 467). From the worst phase the lock bench ends at -28.8 / -34.7 / -28.1 ps at cycle 40 at tt / ss_hot / ff_cold, first_lock 28.34 ps at tt (build/sim-lock-r23c-*; CI's run of tt in the README), and the loop bench at ss_hot at 27.42 ps (build/sim-loop-r23c-ss_hot; lock_corners met again); div_margin 40 / 21.33 / 40 % (build/sim-div-r23c2-*), 19.26 % least of 30 samples at ss_hot (build/sim-divmm-r23c); logic 41 cases, 0 failures (build/sim-logic-r23c); model dff -0.806 cycle, lock_us 6.3145 us at tt (build/sim-model-r23c-tt). Weakness: the closing window over every ILFD phase is -214..+99 / -186..+127 / -230..+82 ps at tt / ss_hot / ff_cold (a development study of the converter and divider alone), so its early end lies beyond the +-160 ps asked at every corner: its width is one clk period and the corner spread of clk-to-fb (46 ps) sets where it lies, and the preset moves it only by whole clk periods; the tails at cycle 40 are within the 50 ps asked. The divider's clock load is 48 fF a side (stress.CELL_LOAD_CK, was 25 fF) |
| R24 | ilfd_margin could pass when the direct test failed | ilfd bench: per band and edge the smaller of the law's margin and the step beyond the edge at which the run saw the ILFD divide (0 when it did not lock at the edge and beyond); tests/test_ilfd_margin.py (16 cases) | Shown at tt: margin_mhz 43.807 MHz, set by the direct step at band 0's low edge (law's least 423.2 MHz, band 15 high); every step beyond locked, 43.8 to 49.3 MHz past its edge (build/sim-ilfdR24-tt). The row now rests on a step of about 50 MHz nominal, so its room is a few MHz by construction |
| R25 | Power-down still draws 1-2 mA | a project row off_current on the whole top with every enable low | Open: the next issue's |
| R26 | Supply pushing through the varactor biases | vco bench pushing, project row | Open: the next issue's |
| R27 | The undrawn blocks' wire estimates rest on nothing | vco bench with recomputed estimates | Open: the next issue's |
| R28 | Benches feed the chain ideal currents and idealised loads | vco, vco_drift, stress, pump, ilfd and div benches with the bias cell in the deck; ilfd loaded by both converters; div at the least swing; the joint table made again | Shown: the bias cell feeds the RF chain in every RF bench (its ib 50.1 / 54.8 / 48.0 uA at tt / ss_hot / ff_cold, 39.0 to 66.2 uA from -40 to 105 C at tt); fmin, fmax, overlap, worst_v, ref_spur, static_phase move by under 1 % and stay met (build/sim-R28-vco-*, -stress-*, -pump-*), but vco_drift_room fails at every corner, -47.9 / -27.0 / -54.8 MHz (build/sim-R28-vco_drift-*): the bias current's rise with temperature moves the VCO about 2.3 MHz/uA, and the row stands on signoff/pending (the RF chain's issue). The ilfd bench takes the bias cell's currents and loads the ILFD with both converters (the PHY's with its load, the divider's with the stress bench's 25 fF a side for the divider's clock input): ilfd_margin 45.373 / 42.900 / 48.044 MHz, each set by band 0's high edge, direct (the law's least 425.0 / 250.7 / 634.7), ilfd_start_mode 0 / 0 / 0 (development runs build/sim-ilfd-3-tt, -ss_hot, -ff_cold; 43.801 at tt before its settled starts, build/sim-ilfd-1-tt). The div bench measures the least ILFD swing on the drawn core with both converters (bands 0, 7 and 15 with their table codes, vint 0.3 V; band 15 the least at every corner): 0.2906 / 0.2933 / 0.2769 V a side, and drives the converter there: div_margin >= 40 / 35.02 / >= 40 %, div_margin_mismatch 29.39 to 40 % over 30 samples at ss_hot, none below 15 (build/sim-div-2-tt, build/sim-divmm-2, build/sim-div-2-ff_cold; bands 1 to 6 and 8 to 14 are not run, the docstring says so). The joint table made again from the ilfd run build/sim-ilfd-3-tt and the vco run build/sim-vcotab-tt: every ILFD code, ip_adj and TRIM code stands, the band edges move by under 0.5 MHz, so the logic's reset values are unchanged |
| R29 | A dead vco run passed vco_fmin | vco bench: a point with no 20th, 50th or 60th crossing, a tank swing under 0.1 V at the end, or a frequency that is not a number is dead, withholds every figure that rests on it, and counts in the project row vco_dead_points (max 0); tests/test_vco_bench.py (stand-in bands alive, latched, dying, too faint) | Shown: the four test cases pass; the bench at tt, every point alive, gives the figures it gave before (fmin 5.785, fmax 7.034 GHz, overlap 49.4 %, 0 dead points, least end-of-run tank swing 0.673 V; build/sim-vcoR29-tt) |
| R30 | The drawn core's neighbours and its spare mode | stress and lock benches with the top's wires; ilfd start-up runs | Open: the next issue's |
| R31 | CI has no room for the benches still to come | the README's profile from CI's run; every RF bench's settled start (benches/spice.py inner_nodes, mean_over, ic_card) | Shown. Settled starts: the ilfd bench (four 40 ns settle runs, 2 ns windows, build/sim-ilfd-3-tt); the div bench's swing runs (a 60 ns settle run and two probe runs, 6 ns runs, build/sim-sdiv3, margins unchanged); the vco bench (one settle run a corner, each gate started at 2 op - its settled mean, 7 ns points: band 7 within 0.2 MHz of a 100 ns run, fmin 5.762 / 5.516 / 6.012 and fmax 7.019 / 6.788 / 7.250 GHz, 20 to 30 MHz below the unsettled reading, build/sim-svco2-*); vco_drift (two settle runs a temperature, vco_drift_room -26.57 / -19.07 / -30.00 MHz, build/sim-svd2-*); the stress bench (the worst runs are each band's 40 ns settle run, worst_v 1.4225 / 1.3540 / 1.4854 V, build/sim-ssp-stress5-*); the pump bench (one settle run a corner, Kvp 129 to 147 MHz/V where the unsettled runs read 59 to 70, build/sim-ssp-pump2-*); the lock and loop decks (a 150 ns settle run of the VCO deck hands 29 nodes to the refinement and the loop, warm-up 3 reference cycles and 5 ns, vint flat within 0.5 mV over the last 10 cycles, build/sim-sloop1-*). The joint table made again from the settled vco run (build/sim-vcotab2-tt: ILFD codes and ip_adj stand, TRIM one code lower). The model bench's RF runs and the div bench's vco_top run (benches/spice.py settled_start: one 40 ns settle run a state, VCO on and off, and three probes that move each slow node by its shortfall; the chosen bands' two 41 ns runs replaced by two settled 6 ns points; 718 to 614 ns of RF simulation a corner): a settled point within -0.03 / +0.78 / +0.76 MHz of a 150 ns run at tt / ss_hot / ff_cold, where the 6 ns point was 21 to 28 MHz high; the VCO's top within 1.1 MHz of a 100 ns run (build/sim-r31m1-*, build/sim-r31d1-*). The settled curves of the bands not chosen showed two near-ties in the band search (the harness now judges the closing phases band by band) and a bandwidth of 6.447 MHz at tt against 6.25 (band 4 at vint 0.514 V for 6.56 GHz; build/sim-r31m2-tt): bandwidth is on signoff/pending. The settled start showed the whole loop's static phase, which the unsettled chain's drift had hidden: lock_corners is unmet at ss_hot (signoff/pending). CI's time is in the README's profile |

## The review of the retimed divider and the settled starts (R41 to R46)

| # | Finding (short) | Test or run that shows it | Status now |
|---|---|---|---|
| R41 | The band search's near-ties decide the lock vint, and no row sees the other band | model bench: each target's nearer band and every band within one count of the search (2 fref / W at the VCO, 6.25 MHz at 200 MHz) judged at its own lock vint, Kvi, Kvp and trim, bw_mhz and peaking_db the worst over them (model/lib/loopfit.py tied_bands, worst_bandwidth; tests/test_model_ties.py); the co-simulation runs each band of a tie through the eight start phases with the band forced in the harness's wrapper (model/cosim/mystrobe_cosim.sv), lock_us the worst over all cases | Repaired: Ci 10 to 30 pF (blocks/cp_int.sp, three MIM units): the integral path's zero at 90 to 290 kHz, far enough below the 5 MHz crossover that Kvi's 2.7 : 1 spread over the lock vints moves the bandwidth less than the row's room. Development runs build/sim-bwc30g-model-tt, -ss_hot, build/sim-bwc30f-model-ff_cold: bw_mhz 5.869 / 4.682 / 5.453, peaking_db 0.535 / 0.451 / 0.535, lock_us 6.3196 at each corner, 16 forced cases at tt (200 MHz, bands 6 and 7) and at ss_hot (195 MHz, bands 5 and 6), none at ff_cold. With the model's sampled loop and the pump currents of R3 (the README's local run of de9eca8): bw_mhz 4.540 / 6.000 / 4.037, the worst over every band of a tie, peaking_db 0.535 / 0.344 / 0.704; lock_us 6.3196 at every corner with 16 / 16 / 0 forced cases (ss_hot from the README's local run of 1d4c593): met |
| R42 | The release synchroniser is one stage, and its aperture is never swept | div_release bench (benches/div_release.py): the converter and divider at the corner's least ILFD swing, rstb from a kit buffer as the logic's output stage, 41 releases 0.5 ps apart over ±10 ps about the divider's own aperture; the first fb must follow the 16th or 17th clk edge counted from the edge in the aperture, and every j word must be a legal Johnson state; project row release_aperture (max 0 steps); tests/test_div_release.py | Found, not repaired: 0 / 1 / 0 failing steps at tt / ss_hot / ff_cold (development runs build/sim-relA-tt, -ss_hot, -ff_cold; 2 at ss_hot with the time step halved, build/sim-relA-half-ss_hot): the failing release puts the first fb after the 18th edge, R23's closing error by two clk periods. Three repairs tried (a keeper on S's output; a latched second stage with the preset moved one state; a sense-amplifier first stage), none held at ss_hot (doc/failures.md); the row is listed on signoff/pending. CI's run of 5b53336: 0 / 1 / 0 failing steps, the same step at ss_hot |
| R43 | At slow-cold the converter does not toggle at the ILFD's least swing, and the div bench stops | recorded for the issue "The corners crossed" (its slow-cold repair, R33); nothing run here | Open: that issue's |
| R44 | Comments and documents carry histories, and they rot | the files read again: blocks/*.sp headers (what the block does, ports, timing budget; comment lines only changed), the bench and model docstrings, signoff/mystrobe.toml's comments; the README's divider statements and rtl/mystrobe_phase.sv against blocks/tspc_div16.sp and rtl/mystrobe_fbcount.sv; the histories moved to doc/failures.md ("Histories moved from comments (design review R44)") | Done on reading, nothing simulated for it: the divider leaves reset in Johnson state 3, its pins two states ahead, fb is not j7 two states late (rising at 1 -> 2). The README's and the datasheet's figures come from one CI run (the README names it) |
| R45 | Benches are each other's libraries | tests/test_imports.py (the import graph, importlib included: no bench or model file imports a bench); the stress bench at tt before and after the move (build/sim-house-stress-before-tt, -after-tt); the lock and loop benches at tt after it (build/sim-house-lock-tt, build/sim-house-loop-tt) against CI's run of eaaff5a | Shown: shared code in benches/spice.py, benches/netlist.py, benches/loopdeck.py, benches/johnson.py, benches/offset.py, model/lib/measure.py, model/lib/cosimharness.py and model/lib/cosimbuild.py; the stress decks and figures identical, the lock bench's 28.34 ps / 30.187 ppm / 18.751 mW and the loop bench's figures at tt equal to CI's run of eaaff5a with identical decks |
| R46 | The whole loop holds a static phase above the row's 40 ps at slow-cold, where the pump bench reads 13 ps | pump bench (benches/pump.py): its PFD driven as in the chip, fb from the divider's converter and retiming flop R (tspc_div16_rtf) at their real loads, ref from the lock and loop decks' stated source (ideal, zero impedance, 20 ps linear edges); static_phase_signed_ps beside the row's magnitude; the lock and loop benches print settled_offset_ps, one definition in benches/offset.py (signed mean of t_fb - t_ref at the PFD's pins over the last 8 cycles, + = fb late; tests/test_settled_offset.py); the lock bench at slow-cold (ss_hot with --at temp=-40) | Repaired in part. Causes measured: fb's slow edge into the PFD (56 ps 10-90 % against ref's 16 ps; the pump bench driven so read -34.8 ps at tt, build/sim-sp-pump1-tt) and cp_int's net up charge at the PFD's own edges; repairs: matched two-inverter input buffers on ref and fb in the PFD, cp_int's NMOS steering switches and replica 0.5u to 2u. Development runs before Ci = 30 pF (R41): loop settled offset -16.89 / -19.13 / -6.55 ps at tt / ss_hot / ff_cold (build/sim-sp-loop-*; was 28 / 35 / 28), the pump bench at the loop's lock vint -17.9 / -18.8 / -10.7 ps (within 1.0 / 0.3 / 4.2 ps), static_phase 21.14 / 22.31 / 23.42 ps (build/sim-sp-pump6-*); slow-cold lock bench -32.62 ps, band 4, vint 0.5645 V (build/sim-sp-lock-sc; 46.7 before), within the 40 ps but not with wide room. Not met as asked: the row's figure is the worst of vint 0.3 V, vdd/2 and vdd - 0.3 V, and at ff_cold that worst point (0.3 V) is 16.9 ps from the loop's offset, where the issue asks 5 ps; what remains is ref's 16 ps edge against fb's 39 to 53 ps, left to the reference driver of the issue "The close made real" (R34) or a stronger R output stage. CI's run of 5b53336 (Ci = 30 pF): static_phase 19.80 / 25.85 / 17.41 ps, the loop's settled offset -14.85 / -17.43 / -2.68 ps, 4.95 / 8.42 / 14.73 ps apart (the 5 ps asked holds at tt only); the lock bench at slow-cold on the same commit -27.87 ps over its last 8 cycles, vint still moving (build/sim-sc-lock-5b53336) |

## Ports changed from the plan

| Cell | Change | Why |
|---|---|---|
| bias | ib_c2c dropped; vcas added | the c2c cells are self-biased; vcas is the cascode tap of its own (R14) |
| vco | ct added | the PMOS tail feeds the coil's centre tap (R12) |
| cp_int, cp_prop | en added; cp_prop takes vcas | separate pump enable (R18); R14 |
| tspc_div16 | clkb added | the dummy clock load that matches the ring's (review of the first loop, smaller finding) |
| mystrobe_top | en replaced by en_bias, en_rf, en_div, en_cp | R18 |
| ilfd | unchanged; no inj_bias port | R15: not needed at the measured margins |

## Choices that differ from the plan's starting numbers

| What | Plan | Built | Why, and where shown |
|---|---|---|---|
| ILFD peaking coil | k12 = 0.6, L_inj/L1,eff = 2.2 to start | k12 = 0.6, L_inj/L1,eff = 0.76 (L_inj 2.6 nH) | re-derived for this tank in the header of blocks/ilfd.sp: range and tank loss both grow as the square of the gap gain |
| ILFD injection | NMOS and PMOS injectors, replica-biased | one PMOS injector, replica-biased a Vsg below the tank's common mode | R15: an NMOS replica above the tank's common mode cannot keep 0.2 V of headroom at vdd 1.14 V (blocks/ilfd.sp; doc/failures.md) |
| VCO tank | centre tap on vdd | PMOS tail into the centre tap, tank at ~0.5 V | R12 (doc/failures.md) |
| VCO integral gain | Kvi about 225 MHz/V | 251 / 259 / 252 MHz/V on the 6.4 GHz band at tt / ss_hot / ff_cold, compressing towards vdd - 0.3 V (346 MHz/V below vmid, 156 above, band 7 at tt) | the AC-coupled varactors' C-V curve; the trim and the model take the measured gains |
| Integral capacitor | Ci = 10 pF cap_cmim (the plan's section 1) | Ci = 30 pF, three 10 pF units | design review R41: the integral zero moved far below the crossover so that a tie's band choice does not move the bandwidth out of its row (blocks/cp_int.sp; the model bench's tied bands) |
| Device count | about 250 PSP devices in the loop | the lock bench prints it (devices) | the pumps' servo amplifiers and cp_prop's dummy buffer, the vcm buffer, the self-correcting ring, and the dummy loads |

## Second review of the plan (cases read from the plan, nothing simulated by that review)

| Case | What it says | What was done here | Status |
|---|---|---|---|
| 1 | The Gray fb count and the sampled Johnson state change at different times, so one sample can read a whole fb cycle wrong | The Gray count is kept on both fb edges and the sampled Johnson state selects the count that is not changing (rtl/mystrobe_phase.sv). Logic bench cases rev2_case1_fb250ps_fast, _fb600ps_fast, _fb120ps_slow, _fb1100ps_fast: the sampled phase equals the ideal one at every one of 2030 to 2116 ref cycles with j 80 to 150 ps and fb 120 to 1100 ps after the clock edge and about 300 samples a case resolving either way | Shown; the planted fault tests/faults/logic_single_edge_gray.patch makes all four fail |
| 2 | One band chosen at -40 C may run out of vint when the chip warms to 105 C | The vco_drift bench (benches/vco_drift.py) runs all 16 bands at -40 and 105 C at each corner's process and prints drift_room_mhz: half the band's width less half the step, less the drift; the project's row vco_drift_room (min 0) | Not met: vco_drift_room -26.57 / -19.07 / -30.00 MHz at tt / ss_hot / ff_cold (vco_drift bench in CI's run of a9aeb5f, two settle runs a temperature, the bias cell's own currents in the bench since design review R28: they rise about 1.7 times from -40 to 105 C). The row is on signoff/pending; its repair is design review R22's (the RF chain's issue) |
| 3 | The lock detector's ±1 count window ignores the ref clock tree's delay | j[] is sampled in the first flops of the logic, which stand beside the divider on the PFD's own ref node; LOCKCFG's centre takes any remaining delay; the model fits the divider's clock and ring delays at each corner | Shown: logic bench rev2_case3_pfd_node_lock (locks), rev2_case3_tree_0p8ns_centre0 (behind a 0.8 ns tree: no lock, LOCK_ERR, as the case predicts), rev2_case3_tree_0p8ns_centre3 (locks) |
| 4 | The plan's ILFD law sin(theta/2 - theta_i) is not a divide-by-2 law | vco.va integrates d(theta_i)/dt = w_free + w_L sin(theta - 2 theta_i - psi0); fit.py and the ilfd bench fit the same law | Shown: tests/test_model_fit.py (a mistuned ILFD free-runs; a planted case dropping the factor 2 is caught); the ilfd bench's fit residual 0.33 / 0.52 deg rms at tt / ff_cold |

## Weaknesses open after this issue

| Block | Weakness | Seen in |
|---|---|---|
| c2c | at 150 mV a side (the converter's design minimum) no room under mismatch at ss_hot (3 of 20 samples below 15 %); the output's duty cycle under mismatch at ss_hot 48.8 to 53.1 % over 5 samples (2 outside 48 to 52 %; the first converter 46.6 to 54.4 %); 0.25 mW with en low (four feedback resistors) | div bench at 0.15 V a side (build/sim-c2c-8); a duty deck on the div bench's set-up (development, not committed); div_tr |
| ilfd (drawn) | at ff_cold the L1-L2 mode is not damped at rest at code 15 (Re Z = -3340 ohm at 6.82 GHz) and barely at 14; the table uses neither and every start ends in the main mode, but a later table that did would rest on the main mode's larger negative resistance alone. Damping it (bank switch resistance, a few kohm across L2, less k13) is open | R21's AC run and start-up runs on the drawn core |
| ilfd (drawn) | the wires between the drawn core and its neighbours (injp/injn from the buffer, about 80 um; vint from cp_int, about 150 um; ib from the bias cell, about 100 um), which the schematic's Cw_ lines also stood for, are estimated nowhere since those lines left blocks/ilfd.sp (about 8 to 15 fF each) | blocks/ilfd.sp's history |
| vco | the RF chain started from its operating point settles slowly: its frequency falls about 15 MHz in the first 20 ns and 3 MHz more by 60 ns (the varactors' bias ladder vga, vgb is pulled about 50 mV low by the start-up's charge through the AC-coupled gates and recovers over tens of ns); benches that read the frequency in the first 10 ns read it high. The model's fit now moves the chosen bands to their settled state (two 41 ns runs each); the other bands and the vco bench still read it high | the lock bench's band search (settled runs read 15-20 MHz below the short ones); a 60 ns run of band 7 at tt (doc/failures.md) |
| pfd | the reset pulse is 143 / 198 / 106 ps at tt / ss_hot / ff_cold, above design review R2's 100 / 150 ps: the reset waits for both driven outputs so that the PFD is linear near lock (the three-gate loop's later pulse ended early, a gain of 1.7 to 2.0); the static phase is 11.1 / 9.3 / 13.7 ps (limit 40), mostly cp_int's net charge at zero offset with the slower edges (+8.6 to +10.2 ps of Ii) | pfd_tr, pump bench (build/sim-pfd_tr-3-*, build/sim-pump3-*) |
| loop | issue 35: band codes worked against ff and cold; repaired (fitted Kvp law, a code more on bands 10-15): 4.365-5.897 MHz over every crossing; the whole loop at ff, -40 °C, 1.14 V runs outside CI | README; loop_195 |
| outdrv | at ff, 105 °C, 1.26 V, nominal devices, least ILFD swing: each side stays outside 48 to 52 % over 120 ns; the duty claims name tt, ss_hot, ff_cold only | a reported crossing run, not rerun here |
| cp_prop | the sink servo (a replica twelfth of the pump and an OTA) was seen settle only in transients (release from hold, the pump and loop benches); no AC run of its loop | pump bench, loop bench |
| vco | the tuning curve is steep below vmid and flat above (band 7 at tt: 346 against 156 MHz/V), so the drift room on the upper side is short | vco and vco_drift benches |
| loop | the closing error over every ILFD phase at release spans -179 to +125 ps at tt, -23 to +282 ps at ss_hot and -241 to +9 ps at ff_cold: the divider's delay from its 15th clock edge to fb moves 215 ps over the corners (252 / 339 / 467 ps) and its reset's recovery window 45 ps (54.7 / 71.9 / 100.0 ps), so no preset in whole clock periods holds ±160 ps at every corner; ss_hot from its worst phase ends at -62.5 ps at cycle 40. A retimed fb (a full-rate flop on the divider's clock) and a faster reset release in the toggle flop would narrow the spread | the divider alone with its converter, its release swept over one ILFD period in 7.8 ps steps at each corner (a development study outside the tree); lock bench build/sim-lock5-ss_hot, -ff_cold |
| loop | the whole transistor loop still walks vint 9 to 23 mV after the 50 ns warm-up (the RF chain's bias networks settle over tens of ns), so its phase error drifts toward -28 to -62 ps at cycle 40 even from a 14 ps close (ff_cold) | lock bench build/sim-lock5-*; loop bench's phase error from a settled close 20.9 / 34.3 / 10.5 ps |
| pfd | up/dn skew under mismatch was not rerun on the new drivers (the first cut's sigma was 2 ps) | pfd_tr |
| ilfd bench | 32 free-running and 32 edge runs: 64 to 70 minutes a corner on this machine beside the other benches (the local runs of c05bd99 and ba4b056), 29 to 30 with its start-up runs in CI's run of 5b53336 (the plan's 10); its 32 start-up runs are bench ilfd_start's, about 10 minutes a corner | the README's profile |
| model bench | about 8 to 10 minutes a corner on this machine once it takes the loop bench's fit runs (the local runs of c05bd99 and ba4b056; 31 to 41 before), 14 to 17 in CI's run of 5b53336, against the plan's 15; the fit itself, in the loop bench, about 18 to 21 minutes | the README's profile |
| CI | On this machine a ngspice run of the kit's devices takes about twice what it took when CI last passed (82.5 minutes for 5b53336): CI fits in its 120 minutes only with the fit's runs shared between the loop and model benches, KLU on the whole top's decks, and the project's costliest rows (div_margin_mismatch, the review case at ff and 105 °C, the whole loop at ff, -40 °C, 1.14 V) and the two transistor-bench faults out of CI, on signoff/pending; the local run of a6fc88f took 87.4 minutes, that of ba4b056 112.5 (the machine's pace varies) | the README's profile (local runs of .ci/run on de9eca8, 1d4c593, c05bd99, ba4b056 and a6fc88f) |
