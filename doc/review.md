# mystrobe: the project's review table

Each finding of the plan's design review (the design review of the architecture plan, findings R1 to R11)
with the test or run in this project that shows it, where it stands now, and, where it is not shown yet,
the part that will show it. "Shown" means a run of this project printed the figure named; nothing here is
marked shown on reading alone.

| # | Finding (short) | Test or run that shows it | Status now |
|---|---|---|---|
| R1 | VCO range had no margin at its ends: design 5.80 to 7.05 GHz at tt | vco bench at ss_hot and ff_cold (vco_fmin, vco_fmax); lock_time at 195 and 205 MHz | Shown for the range: the vco bench (benches/vco_tune.sp, vint 0.3 V, vdd/2, vdd - 0.3 V of each corner) gives fmin 5.774 / 5.528 / 6.021 GHz and fmax 7.078 / 6.855 / 7.291 GHz at tt / ss_hot / ff_cold: 219 MHz to spare at ff_cold's bottom, 295 MHz at ss_hot's top. lock_time waits for the model bench |
| R2 | Static phase error at ss_hot: matched pumps, short reset, skew | pump bench at three vint points at every corner; DC sweep of the integral pump's up and down currents against vint | Partly shown: pump_dc sweeps the integral pump's currents over vint 0.3 V to vdd - 0.3 V, 1.04 / 1.31 / 2.47 % at tt / ss_hot / ff_cold (limit 5 %); pfd_tr gives reset pulses of 85.7 / 118.9 / 64.6 ps (limits 100 / 150 / >= 40 ps) and 0 ps nominal skew. Under mismatch (16 samples at tt) the skew's sigma is 2 ps, so 3 sigma exceeds 5 ps: open. The pump bench (static_phase, ref_spur with the VCO's gain) is not built (pending `pump-bench`) |
| R3 | Bandwidth spread: pump currents from a V/R leg so Ip·Rp tracks vdd only; trim by reference code | bias bench printing Ip·Rp per corner; vco bench's Kvp; model bench's bw_mhz | Partly shown: bias_dc prints Ip·Rp = 6.005 / 5.698 / 6.306 V at tt / ss_hot / ff_cold, 5·vdd within 0.1 %; the vco bench prints Kvp per band at every corner (125 MHz/V on band 7 at tt). Open weaknesses: the PFD's small-signal gain is about 1.25, the integral varactor gives Kvi about 286 MHz/V against the plan's 225, and cp_prop returns its steered-off current into vcm, which moves vcm by about -23 mV at tt. The model bench (bw_mhz) is not built (pending `model-bench`) |
| R4 | ILFD injection devices could not conduct: complementary core at vdd/2, AC-coupled replica-biased injection | ilfd bench at ss_hot and ff_cold with the injection devices' bias and swing | Built with this topology (blocks/ilfd.sp). ilfd_lock, driven by the real buffer at code 7, prints the injectors' gate bias and swing: NMOS gate 1.173 / 1.105 / 1.242 V DC with 0.40 to 0.42 V peak, PMOS gate 0.205 / 0.128 / 0.302 V with 0.39 to 0.41 V peak, at tt / ss_hot / ff_cold, dividing at 5.95 to 6.85 GHz at tt. The tank common mode is 0.68 to 0.84 V, not vdd/2. The +-0.1 V bias and +-3 dB drive sweeps were run at tt only, in exploratory decks. margin_mhz waits for the ilfd bench (pending `ilfd-bench`) |
| R5 | ILFD lock range not budgeted: vint-driven ILFD varactor, matched MIM share, budget written | ilfd bench at ff_cold on the highest band and ss_hot on the lowest | Not shown: the ilfd bench is not built. The first cut carries the vint varactor and the L2 bank; its input lock range at tt, code 7, is about 1 GHz against a budget of about 355 MHz (exploratory chirp runs). The switched MIM share at code 7 is 0.25 against the VCO's 0.30 (within 0.1) |
| R6 | Acquisition and lock time: nearer bracketing band, pre-alignment at close, Kvp about 120 MHz/V | model bench lock_us, 8 closing phases, every corner | The lock bench's band search keeps the nearer of the two bracketing bands and closes on one reference edge; Kvp is 125 MHz/V on the 6.4 GHz band at tt. lock_us waits for the model bench |
| R7 | End bands rejected in-spec references: vint tie to vmid, vlo or vhi | logic bench case; model lock_time at ff_cold 195 MHz, ss_hot 205 MHz | The tie is built in cp_int (hold, tsel1, tsel0); the logic and model benches are not built |
| R8 | Closing phase: PFD reset and divider release on one reference edge | model and transistor lock runs from 8 closing phases | The lock bench closes this way (one closing phase so far). div_tr shows fb's first rise at the 16th clk edge after rstb, plus 107 ps at tt; at ss_hot an edge 32 ps after release fell in the flops' reset recovery and the first fb came one clk period (312 ps) later. 8 phases wait for the model bench |
| R9 | A stopped reference left lock high: fb-clocked watchdog | logic bench with ref gated; model case with ref stopped 2 us | Not built (pending `logic`) |
| R10 | Out-of-band references could alias or end unflagged | model bench oob rows; logic bench cases | Not built (pending `model`, `logic`) |
| R11 | Two benches could not run in budget | each bench's wall time in the CI log; no-step residual drift | The lock bench prints wall_s; the ilfd and loop benches are not built |

## Ports changed from the plan

| Cell | Change | Why |
|---|---|---|
| bias | ib_c2c dropped | the c2c cells are self-biased inverters with no bias pin, so the output had no load |

## Choices that differ from the plan's starting numbers

| What | Plan | Built | Why, and where shown |
|---|---|---|---|
| ILFD peaking coil | k12 = 0.6, L_inj/L1,eff = 2.2 to start | k12 = 0.6, L_inj/L1,eff = 0.76 (L_inj 2.6 nH) | re-derived for this tank in the header of blocks/ilfd.sp: range and tank loss both grow as the square of the gap gain, and at 2.2 injection saturation cut the swing from 0.52 to 0.20 V a side; at 0.76 the input range is still about 1 GHz at tt |
| VCO integral gain | Kvi about 225 MHz/V | about 286 MHz/V (218 to 342 across vint) | bands two steps wide keep >= 44 % overlap at every corner (vco bench); the pump current will be set against the measured gain by the model's fit |
| Device count | about 250 PSP devices in the loop | 334 PSP devices | the pumps' rail-to-rail servo amplifiers and the divider's self-correcting ring; the lock bench's wall time in the README follows from it |

## Second review of the plan (cases read from the plan, nothing simulated by that review)

| Case | What it says | What was done here | Status |
|---|---|---|---|
| 1 | The Gray fb count and the sampled Johnson state change at different times, so one sample can read a whole fb cycle wrong (100 MHz at W = 64, more than a band step) | The logic is not built. Rule for it: the Gray count is kept on both fb edges and the sampled Johnson state selects the count that is not changing; the co-simulation carries realistic fb clock and flop delays | Not built yet; on the pending list as `review2-1` |
| 2 | One band chosen at -40 C may run out of vint when the chip warms to 105 C | Shortest run: the band that holds 6.4 GHz, at fixed vint, from -40 to 105 C at each process (`signoff sim signoff/mystrobe.toml vco_drift --corner C --at temp=-40,105`, band and vint by `--at`): 27 / 26 / 23 MHz at tt / ss / ff process. The vco bench at tt gives that band 172 MHz over vint 0.3 to 0.9 V and 76 MHz steps, so half a band minus half a step is 48 MHz: the case does not break this first cut at tt; the coil's own temperature drift is not modelled | Still open and listed (`review2-2`): the rule goes into the vco bench for every band and corner |
| 3 | The lock detector's +-1 count window ignores the ref clock tree's delay (0.8 ns is 2.5 counts) | The logic is not built. Rule for it: j[] is sampled in flops beside the divider, clocked by the PFD's own ref node, and the remaining delay is put in the model at each corner | Not built yet; `review2-3` |
| 4 | The plan's ILFD equation, sin(theta/2 - theta_i), is not a divide-by-2 law and overstates the range inferred from phase by up to 1.8 | The case holds: the plan's form changes sign when theta grows by 2 pi. Rule for vco.va, fit.py and the ilfd bench: d(theta_i)/dt = w_free + w_L sin(theta - 2 theta_i). The behavioural stand-in already obeys this form: its mixing term averages to (k/4) cos(theta_in - 2 theta) | Not built yet (model, ilfd bench); `review2-4` |

## Weaknesses of the first cut found by the block benches (open, for the corner work)

| Block | Weakness | Seen in |
|---|---|---|
| bias | vlo and vhi are vdd/4 and 3 vdd/4: 0.285 and 0.855 V at ss_hot, 15 mV outside 0.3 V to vdd - 0.3 V | bias_dc at ss_hot |
| bias, cp_prop | cp_prop returns its steered-off current into vcm (3 kohm DC), which moves vcm by -23 / +20 / -75 mV at tt / ss_hot / ff_cold; in the lock run vprop settles about 29 mV below vdd/2 | pump_dc, the lock run's per-cycle table |
| pfd | small-signal gain about 1.25 near zero phase, and up/dn skew sigma 2 ps under mismatch (3 sigma above the 5 ps of R2) | pfd_tr and exploratory sweeps at tt |
| vco | Kvi about 286 MHz/V (plan 225); the tank peaks at 1.73 V at ff_cold, so the off bank switches see about 1.7 V drain to gate (oxide stress not judged by any row) | vco at every corner |
| ilfd | tank common mode 0.68 to 0.84 V, not vdd/2; injector gates swing from -0.2 V to 1.67 V; a second L1-L2 mode near 7.3 to 7.6 GHz, not seen to oscillate | ilfd_lock and exploratory AC runs |
| tspc_div16 | divides up to about 3.6 GHz at ss_hot (fails at 4 GHz), about 10 % above the highest output frequency; self-correction timing at ss_hot shown from one start state only | div_tr at ss_hot |
| loop | 334 PSP devices (504 device instances with the passives); the lock bench takes about 35 minutes of one core at tt, and settles with a -9.8 ps static offset | the lock run |
