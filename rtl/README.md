# rtl/: mystrobe's calibration and control logic

Synthesisable SystemVerilog, one module a file, asynchronous-reset flops, no latches.

| File | Module | Clock |
|---|---|---|
| mystrobe_logic.sv | top: register block, sequencer, band search, trim, lock detector, flags | ref_clk |
| mystrobe_phase.sv | first flops on j[7:0] and the Gray counts, synchronisers, fb phase in 1/16 steps | ref_clk |
| mystrobe_meas.sv | one frequency measurement (settle, then a W-cycle window) | ref_clk |
| mystrobe_fbcount.sv | 3-bit Gray counts of fb rising and of fb falling edges | fb_clk (both edges) |
| mystrobe_refwd.sv | the fb-clocked reference watchdog (R9) | fb_clk |
| mystrobe_sync.sv | two-flop synchroniser | either |
| mystrobe_table.svh | joint table and trim table reset values (R20), written by model/make_table.py | - |

Checks run on these files: `verilator --lint-only -Wall -Irtl rtl/*.sv` (no warnings, no waivers);
`yosys -p "read_slang rtl/*.sv; hierarchy -top mystrobe_logic; synth -top mystrobe_logic"` (0 errors,
no latches). Icarus 13 (`iverilog -g2012`) refuses array parameters, packed or unpacked, so it cannot read
mystrobe_table.svh as the generator writes it: `benches/logic/run.py --sim icarus` writes the same two
tables as functions into its work folder and compiles with `-DMYSTROBE_TABLE_FUNCS`; Icarus then prints
only its "sorry" notes on always_comb sensitivity. The bench runs on Verilator (the simulator of the
model's d_cosim harness) by default and on Icarus with `--sim icarus`.

The same files go through the logic's OpenROAD flow (flow/config.mk on ORFS's ihp-sg13g2 platform with the
kit's Liberty, flow/mystrobe_logic.sdc; bench `flow`, benches/flow.py): ref at 4.8 ns and fb at 4.5 ns as
asynchronous clocks, each crossing bounded on its data path, the bus's inputs 1.0 ns and the outputs 1.0 ns
from the mean clock arrival. Setup is judged at the slow corner (1.08 V, 125 C) and hold at the fast corner
(1.32 V, -40 C), then the kit's DRC and LVS on the filled GDS.

## Register bus (ref_clk domain)

- **Write**: `addr`, `wdata` and `we` are sampled on a ref_clk rising edge; with `we = 1` the register
  takes the value at that edge (a read sampled at the next rising edge or later returns it).
- **Read**: `addr` and `re` are sampled on a ref_clk rising edge; with `re = 1`, `rdata` takes the
  register's value (as it was just before that edge) at that edge, so it is valid one clock-to-q after
  the first rising edge at which `re = 1` is sampled, and it holds until the next edge at which `re = 1` is
  sampled. `rdata` is 0 after reset. `we` and `re` together: the read returns the value before the write.
- **CTRL**: START and STOP are accepted (or refused) at the edge that samples the write, like any write,
  and the sequencer acts on them at the next ref_clk edge (a registered command, so the bus's decode and
  the sequencer's next state never share one ref cycle). From the accepting edge on, STATUS.BUSY reads 1
  after START and 0 after STOP, and the refusals of writes while busy follow that BUSY; STATUS.STATE
  shows the new state from the edge after.
- After reset: the ref domain leaves reset on the second ref_clk rising edge after `rst_n` rises (a
  reset synchroniser), so the bus takes accesses sampled from the third edge on.
- Nothing moves without ref: the pins `lock` and `err` need no bus.
- The sequencer starts by itself after reset with the reset values of REF (200 MHz) and the tables. A
  bring-up that loads its own REF, TRIMTAB or TABLE writes CTRL.STOP first (always accepted), then the
  registers, then CTRL.START, and polls STATUS (BUSY low, then LOCK or the error flags).

## Register map (fw/mystrobe_regs.h holds the same as C defines)

| Addr | Name | Access | Fields (reset) |
|---|---|---|---|
| 0x00 | ID | RO | 0x6D01 ('m', revision 1) |
| 0x01 | CTRL | WO, reads 0 | [0] START: re-run the sequencer; [1] STOP: everything off, loop open, divider held, state IDLE |
| 0x02 | STATUS | RO / W1C | [0] LOCK (live: the pin as the ref domain sees it, the watchdog's lost through its synchroniser), [1] LOL, [2] BAND_ERR, [3] LOCK_ERR, [4] NOFB_ERR, [5] REF_LOST, [6] REG_ERR (sticky, write 1 to clear), [7] BUSY (live), [11:8] STATE (live), [15:12] 0 |
| 0x03 | REF | RW | [2:0] ref_code 0..4 = 195, 197.5, 200, 202.5, 205 MHz (2) |
| 0x04 | BAND | RO | [3:0] the band whose row drives the outputs; after the search, the chosen band |
| 0x05 | TRIM | RO | [3:0] the applied ip_code |
| 0x06 | SEARCH | RW | [7:0] settle cycles before each window, 4..255 (20); [9:8] wsel, W = 32 << wsel (1: W = 64) |
| 0x07 | LOCKCFG | RW | [3:0] centre: the sampled Johnson state expected at lock (0); [5:4] phase tolerance (1); [7:6] drift tolerance (1); [10:8] windows from loop close to LOCK_ERR, 2..7 (4) |
| 0x08 | MEAS | RO | the last measurement, signed: sum of the fb advance over W ref cycles minus 16 W, in 1/16 fb cycles (> 0: VCO fast) |
| 0x09 | PHASE | RO | [6:0] the sampled fb phase {n (fb cycles modulo 8), Johnson state} |
| 0x10..0x14 | TRIMTAB[r] | RW | [3:0] base ip code for ref_code r (MYSTROBE_TRIM[r]) |
| 0x20..0x2F | TABLE[b] | RW | joint row of band b: [3:0] vco_code, [7:4] ilfd_code, [9:8] inj_bias, [13:10] ip_adj signed, [15:14] 0 (MYSTROBE_TABLE[b]) |

Any other address reads 0xFFFF (0x15..0x17 included) with no other effect.

**Bad writes**: each is ignored as a whole (no register, flag or state changes) and sets the sticky
REG_ERR: an address that does not exist; a read-only register (ID, BAND, TRIM, MEAS, PHASE); a
reserved bit set (CTRL [15:2], STATUS [0] and [15:7], REF [15:3], SEARCH [15:10], LOCKCFG [15:11],
TRIMTAB [15:4], TABLE [15:14]); a code out of range (REF > 4, SEARCH settle < 4, LOCKCFG windows < 2);
CTRL with START and STOP together; CTRL.START while busy; a write to REF, SEARCH, LOCKCFG, TRIMTAB or
TABLE while busy. In IDLE, LOCKED and ERROR those registers are written; REF, SEARCH, TRIMTAB and TABLE
take effect from the next START (the outputs hold the row and trim latched by the last run, so a TABLE
write after lock does not move the VCO); LOCKCFG written in LOCKED applies from the next window.

**Flags**: sticky flags are cleared only by writing 1 to their bit of STATUS (W1C); a flag set in the
same cycle as its clear stays set. CTRL.START does not clear them. `err` = LOL | BAND_ERR | LOCK_ERR |
NOFB_ERR | REF_LOST | REG_ERR | the watchdog's own lost flag (so err rises with no ref).

## Sequencer (STATUS.STATE)

| # | State | Outputs | Leaves |
|---|---|---|---|
| 0 | IDLE | all enables 0, hold 1, pfd_rst 1, div_rstb 0 | auto-start after reset; START |
| 1 | BIAS | en_bias 1 | after 60 ref cycles |
| 2 | RF | en_rf 1, en_div 1, divider held (div_rstb 0) | after 40 ref cycles |
| 3 | SEARCH | div_rstb 1 (divider free), hold 1, pfd_rst 1, tsel per step | band chosen (CLOSE) or BAND_ERR (ERROR) |
| 4 | CLOSE | the chosen row at vmid, ip_code applied, en_cp 1 and the divider held for 7 cycles (8 in the state) | on one ref edge: pfd_rst 0, div_rstb 1, hold 0 (R8) |
| 5 | LOCKDET | loop closed, 256-cycle windows | two good windows in a row: LOCKED; none within 4 windows: LOCK_ERR (ERROR) |
| 6 | LOCKED | lock 1 | a window failing: LOL, back to LOCKDET |
| 7 | ERROR | hold 1, pfd_rst 1, tsel 00, en_cp 0, the other enables kept | START or STOP |

BUSY = BIAS, RF, SEARCH, CLOSE or LOCKDET. START (accepted in IDLE, LOCKED, ERROR) goes to BIAS; en_bias,
en_rf and en_div already on stay on, en_cp falls and comes back at the close. en_cp is 1 only from the
close on (CLOSE, LOCKDET, LOCKED); it falls with LOCK_ERR, NOFB_ERR and a restart. STOP is accepted in
any state. A window is judged at its end, so LOL is flagged up to 256 ref cycles after the phase leaves
the tolerance. NOFB_ERR: in SEARCH, LOCKDET or LOCKED, no change of either Gray fb count for 32 ref
cycles: ERROR. The enables follow the separate-enable order of R18.

**Reference lost (R9)**: mystrobe_refwd, clocked by fb, counts fb rising edges since ref_div[1] (a ref
flop changing every second ref cycle) last changed; at the 16th with no change, `lost` rises and at once,
with no ref edge, clears the `lock` pin, forces `hold` and `pfd_rst` and sets `err`. From the last ref
edge that takes at most 21 fb cycles: 16, plus 2 for the synchroniser, 1 for the edge detector and 2
because ref_div[1] moves on every second ref edge; the logic bench saw 19 fb cycles, 97 ns
(r9_ref_stopped_after_lock). ref_div[1] rather than a toggle on every ref edge: at lock the fb edges
that clock the watchdog coincide with the ref edges, and a toggle on every edge would be sampled at its
own transition each cycle; with a change every second edge, every other fb sample is clean. `lost` is
held until the ref domain answers: when ref returns, the ref domain sees lost through a synchroniser,
sets REF_LOST, restarts the band search (from SEARCH, CLOSE, LOCKDET or LOCKED; en_bias, en_rf, en_div
stay on, en_cp falls) and raises ack on the same edge; ack clears lost in the fb domain, so the lock
flop is already low when lost falls. In IDLE, BIAS, RF and ERROR only REF_LOST is set.

## Frequency measurement (R10; second review, cases 1 and 3)

j[7:0] and the two Gray counts are taken by the first flops of mystrobe_phase on ref_clk (beside the
divider, on the PFD's ref node in the chip), then by two-flop synchronisers; the phase decoded from the
synchronisers' outputs and its step from one ref cycle to the next are registered once more (stage 3), so the
state, the phase and the step that the measurement and the lock detector read are 4 ref cycles old. The
Johnson state s (0..15,
fb = not j7, fb rises at 15 -> 0 and falls at 7 -> 8) selects the Gray count that is not moving: the
rising-edge count for s = 4..11, the falling-edge count for s = 0..3 (equal there) and for s = 12..15
(minus one there). The phase p = {n, s} (7 bits) is differenced from one ref cycle to the next, modulo
128, so the fb advance of one ref cycle is read without alias for fb below 8 fref; a window sums these.

**Resolution**: at fb = fref the sum over W cycles is 16 W. One count is 1/16 of an fb cycle over W ref
cycles: Δf_fb = fref / (16 W), or at the VCO (N = 32) Δf_vco = 32 fref / (16 W) = 2 fref / W = 400 MHz / W
at 200 MHz: 6.25 MHz at W = 64 (the search), 1.56 MHz at W = 256 (the lock detector's drift tolerance of
one count). The selection tolerates up to 4 states (1.25 ns at 200 MHz) between a state change and the
Gray count's change (divider, counter and sampling delays together).

## Band search (R6, R7)

Successive approximation at vmid (hold 1, tsel 00) on the joint table's rows, W = 64 after 20 settle
cycles each: trial = code | bit for bits 3..0, kept when the measured offset is >= 0 (the band is fast
enough; higher code = lower frequency). The last kept trial is band c and the last refused one is c + 1,
so both bands that bracket the target are measured; the nearer is kept. End bands: if no band was fast
enough, band 0 is measured; if it is slow, the target lies above it and band 0 is kept only if it is
fast enough at vhi (tsel 10), else BAND_ERR. If band 15 is still fast, it is kept only if it is slow
enough at vlo (tsel 01), else BAND_ERR. With BAND_ERR the loop stays open (ERROR, hold 1).

**Trim (R3)**: at loop close ip_code = clamp(TRIMTAB[ref_code] + ip_adj of the chosen band, 0, 15).

## Lock detector

Each ref cycle the sampled Johnson state is compared with LOCKCFG.centre (modulo 16); a 256-cycle window
is good when every sample lies within ± ptol (1 count) and the window's summed fb advance is within
± dtol (1 count) of 16 × 256 (|Δf| ≤ 1.56 MHz at the VCO). Two good windows in a row: lock.

## Time to lock (ref cycles from rst_n high, 200 MHz)

2 (reset synchroniser) + 1 (IDLE) + 60 (BIAS) + 40 (RF) + 4 × 87 (four trials: 1 apply, 1 start,
20 settle, 64 window, 1 result) + 1 (decide) + 8 (CLOSE) = 460 cycles to the close edge, then 2 × 256
(two good windows): 972 cycles = 4.86 µs when the analog loop is inside the detector's limits over its
first window. An end band adds one or two measurements (87 each); each window the loop needs beyond
that adds 256 cycles (1.28 µs). The latest lock the detector allows (good windows 3 and 4) is at 1484
cycles, 7.42 µs, or 1658 cycles (8.29 µs) with both extra end-band measurements; then LOCK_ERR.
The first window cannot pass (design review R38, open): at the close the sampler's three flop stages still hold
samples of the held divider, so the earliest lock is at 1228 cycles (6.14 µs), not 972, and LOCKCFG windows = 2,
which the register accepts, ends every start in LOCK_ERR: keep windows at 3 or more.

Figures from the logic bench (`python3 benches/logic/run.py`, its behavioural loop: 280 MHz/V, a
proportional path worth 15 MHz per 100 ps): the close at ref edge 460 (sequence_r18_r8); lock at 1228
ref cycles, 6.14 µs at 200 MHz (lock_200mhz: the first window fails while the loop pulls in, the second
and third pass), 6.32 µs at 195 MHz and 6.01 µs at 205 MHz. The lock time of the whole PLL is the model
bench's (lock_time), with the fitted loop.

## The logic bench

`python3 benches/logic/run.py` (bench `logic`, a command bench with no corner) builds
benches/logic/tb_logic.sv with these files in Verilator and runs its cases (benches/logic/cases.svh):
reset values, the start-up order (R18) and the close on one edge (R8), lock at 195, 200 and 205 MHz
with their REF codes, the nearer bracketing band (R6), end bands through their reach and beyond it (R7),
references at 100, 160 and 250 MHz and a loop that cannot lock (R10), the sampled phase against the
ideal one with fb 120 to 1100 ps after its clk edge and changes within 40 ps of a sample resolving
either way (second review, case 1), sampling at the PFD's node
and behind a 0.8 ns tree (case 3), the reference stopped after lock and during the search (R9), START
re-run and START while busy, LOL after lock, NOFB_ERR, the bad writes, W1C, STOP, the trim and the
joint table's rows, the divider's preset at the close (preset_r23, design review R23), and the lock held
with a jittery 3.2 GHz clock. It prints `failures = N` and
`cases = N` (41 cases, 0 failures in `signoff sim` of the bench on the files as they stand, with the flow's register
stages, build/sim-logic-f3). Two planted faults must make it
fail: tests/faults/logic_single_edge_gray.patch (the fb cycle count from the rising-edge Gray count
only: the case-1 cases fail) and tests/faults/logic_watchdog_on_ref.patch (the watchdog clocked by ref:
the R9 cases fail).
