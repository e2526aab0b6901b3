* tspc_div16: divide-by-16 from a TSPC toggle flop at the full clock rate and a self-correcting
* Johnson ring of 4 TSPC flip-flops at half rate, with 4 shadow flops on the other half-rate edge
* that give the logic all 16 phases (design review R16: the first cut's 8-flop ring clocked at
* 3.2 GHz divided by 17 at ss_hot with its wire loads).
* Toggle flop T (d = its own x: the flop inverts) halves the clock: xt toggles on every rising clk
* edge. ckr = xt through two inverters clocks the ring on xt's rise; ckh = not xt through five
* inverters clocks the shadows on xt's fall, one clk period (and three inverters) later. Only T runs at the full rate;
* every other link has a whole clk period (ring: two) to settle.
* Ring (even phases e0..e3 = j0, j2, j4, j6): e(i) <= e(i-1), e0 <= not e3, except stage 2, whose
* input is MAJ(e0, e1, e2): on the 8 legal states it equals e1; from any of the 8 illegal states the
* ring is back on the legal sequence within 3 half-rate clocks (exhaustive check of all 16).
* Shadows: s(m) <= the ring's e(m) one clk period after the ring moved, so the ring and its shadows step as
* one 8-bit Johnson ring at the clk rate, one bit each clk edge: e0, s0, e1, s1, e2, s2, e3, s3.
* Pins, read one step ahead (design review R23): j(2m+1) = e(m), j(2m+2) = s(m), j0 = not s3, fb = not e3.
* So the pins show the ring's next state (j(i) <= j(i-1), j0 <= not j7 as before), the reset state reads
* as state 1 (j0 = 1, fb high) and fb = not j7 rises at the 15th rising clk edge after release, straight
* from the ring's node x3 through one inverter: one ILFD period (312.5 ps) sooner than a reset state 0 and
* about 90 ps sooner again than fb through the shadows. The loop then closes within about one ILFD period
* of the reference edge instead of 170 to 510 ps late at tt.
* Each TSPC flop inverts (x = not d at the rising edge). Ring: x0 = e0, x1 = not e1, x2 = not e2,
* x3 = e3; the mirror majority gate (inverting) in front of flop 2 takes x1 directly (its critical
* input) and not e0, not e2 from the pin buffers (glitch-free side inputs), and is the ring's odd
* inversion. Shadow m samples the ring's x(m) directly (the pin buffers would eat its setup time).
* rstb low (asynchronous) sets xt low (ckr low, ckh high), the ring and shadows to 0, so the pins read
* j0 = 1, j1..j7 = 0 (state 1); after rstb rises, the first rising clk edge moves j1, and fb = not j7
* rises at the 15th rising clk edge plus the clk-to-fb delay, then every 16; fb is high while rstb is low.

* Positive-edge TSPC flip-flop (Yuan-Svensson); reset forces x high.
.subckt tspc_div16_ffh d ck rst rstb x vdd vss wc=2u wa=2u
* stage 1, p-latch: xa = not d while ck is low
XMa1 na d vdd vdd sg13_lv_pmos w={wa} l=0.13u ng=1 m=1      $ series pair: xa up within ~70 ps at ss_hot
XMa2 xa ck na vdd sg13_lv_pmos w={wa} l=0.13u ng=1 m=1      $ as XMa1
XMa3 xa d vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1    $ single device: small load on d
* stage 2, precharged n-stage: y = not xa while ck is high
XMb2 y ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1      $ precharge within the low half cycle at ss_hot
XMb3 y xa nc vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1     $ evaluate in ~35 ps: ahead of stage 3's race
XMb4 nc ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1   $ clocked foot, as XMb3
* stage 3, n-latch: x = not y while ck is high, held while ck is low; y-device on top so the
* internal node is not pre-discharged (smaller dip on a held-high x at the clock edge)
XMc1 x y vdd vdd sg13_lv_pmos w={wc} l=0.13u ng=1 m=1     $ x rise (~10 fF) in ~50 ps at ss_hot
XMc3 x y nd vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1      $ x fall in ~40 ps
XMc2 nd ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1   $ clocked foot, as XMc3
* reset: y pulled low (fights the precharge only while ck is low, when stage 3 is off anyway),
* x held high
XMr1 y rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1   $ reset only: small, light load on y
XMr2 x rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1  $ reset only: holds x high
.ends tspc_div16_ffh

* The same flip-flop with reset forcing x low: xa pulled low (stage 2 cannot evaluate), y held
* high (stage 3 pull-up off), x pulled low. No reset device sits in series with the signal path.
.subckt tspc_div16_ffl d ck rst rstb x vdd vss wc=2u wa=2u
XMa1 na d vdd vdd sg13_lv_pmos w={wa} l=0.13u ng=1 m=1      $ as in tspc_div16_ffh
XMa2 xa ck na vdd sg13_lv_pmos w={wa} l=0.13u ng=1 m=1      $ as in tspc_div16_ffh
XMa3 xa d vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1    $ as in tspc_div16_ffh
XMb2 y ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1      $ as in tspc_div16_ffh
XMb3 y xa nc vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1     $ as in tspc_div16_ffh
XMb4 nc ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1   $ as in tspc_div16_ffh
XMc1 x y vdd vdd sg13_lv_pmos w={wc} l=0.13u ng=1 m=1     $ as in tspc_div16_ffh
XMc3 x y nd vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1      $ as in tspc_div16_ffh
XMc2 nd ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1   $ as in tspc_div16_ffh
XMr1 xa rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1    $ beats stage 1's two-stack pull-up (ratioed, reset only)
XMr2 y rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1  $ reset only: holds y high
XMr3 x rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1   $ reset only: pulls x low
.ends tspc_div16_ffl

* The toggle flop T: tspc_div16_ffl with d tied to its own x (the flop inverts, so x toggles on every
* rising ck edge), sized for the full clk rate. Its loop (ck rise -> y -> x -> xa while ck is low)
* sets the divider's top speed with the converter's; devices scaled by k from the ring's flop.
.subckt tspc_div16_tff ck rst rstb x vdd vss k=2
XMa1 na x vdd vdd sg13_lv_pmos w={2u*k} l=0.13u ng=1 m=1    $ series pair: xa up inside the low half cycle
XMa2 xa ck na vdd sg13_lv_pmos w={2u*k} l=0.13u ng=1 m=1    $ as XMa1
XMa3 xa x vss vss sg13_lv_nmos w={0.8u*k} l=0.13u ng=1 m=1  $ single device: small load on x
XMb2 y ck vdd vdd sg13_lv_pmos w={2u*k} l=0.13u ng=1 m=1    $ precharge within the low half cycle
XMb3 y xa nc vss sg13_lv_nmos w={1.5u*k} l=0.13u ng=1 m=1   $ evaluate: stage 2 of the loop
XMb4 nc ck vss vss sg13_lv_nmos w={1.5u*k} l=0.13u ng=1 m=1 $ clocked foot, as XMb3
XMc1 x y vdd vdd sg13_lv_pmos w={3u*k} l=0.13u ng=1 m=1     $ 1.5x the ring's ratio: x rises in two stages and falls in one; evens xt's duty
XMc3 x y nd vss sg13_lv_nmos w={1.5u*k} l=0.13u ng=1 m=1    $ x fall
XMc2 nd ck vss vss sg13_lv_nmos w={1.5u*k} l=0.13u ng=1 m=1 $ clocked foot, as XMc3
XMr1 xa rst vss vss sg13_lv_nmos w={1u*k} l=0.13u ng=1 m=1  $ beats stage 1's two-stack pull-up (reset only)
XMr2 y rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1    $ reset only: holds y high
XMr3 x rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1     $ reset only: pulls x low
.ends tspc_div16_tff

.subckt tspc_div16 clk clkb rstb j0 j1 j2 j3 j4 j5 j6 j7 fb vdd vss ktff=2
* clkb: the divider's converter drives clk into the toggle flop and clkb here. The divider does not
* use clkb; the dummy loads it as T loads clk (2 PMOS of 2u k, 2 NMOS of 1.5u k), so the converter's
* two sides see one load (design review).
XDCP vdd clkb vdd vdd sg13_lv_pmos w={2u*ktff} l=0.13u ng=1 m=2 $ dummy: T's 2 clocked PMOS, S/D at vdd
XDCN vss clkb vss vss sg13_lv_nmos w={1.5u*ktff} l=0.13u ng=1 m=2 $ dummy: T's 2 clocked NMOS, S/D at vss
* --- estimated wire loads (design review R19); a drawn divider drops them
Cw_clk clk vss 4f $ wire: clk from the converter's pin to the toggle flop beside it (~40 um, M2)
Cw_clkb clkb vss 4f $ wire: clkb to the dummy beside the toggle flop (matched to Cw_clk)
Cw_xt xt vss 1f $ wire: T's output to its own input and the clock buffer (~10 um)
Cw_ckr ckr vss 8f $ wire: ckr along the 4 ring flops (~80 um, M2/M3)
Cw_ckh ckh vss 8f $ wire: ckh along the 4 shadow flops (~80 um, beside ckr)
Cw_fb fb vss 8f $ wire: fb from the ring's end to the PFD's fb input (~80 um)
Cw_x0 x0 vss 0.5f $ wire: ring link flop 0 -> flop 1 (abutted flops, ~5 um)
Cw_x1 x1 vss 1f $ wire: ring link flop 1 -> majority gate (~10 um)
Cw_d2 d2 vss 0.5f $ wire: majority gate -> flop 2
Cw_x2 x2 vss 0.5f $ wire: ring link flop 2 -> flop 3
Cw_x3 x3 vss 1f $ wire: flop 3 -> flop 0 (ring closure, ~10 um)
Cw_x0s x0 vss 1f $ wire: ring node x0 also to shadow 0 across the row (~10 um); likewise x2, x3 (x1's is Cw_x1)
Cw_x2s x2 vss 1f $ wire: as Cw_x0s
Cw_x3s x3 vss 1f $ wire: as Cw_x0s
Cw_rst rst vss 4f $ wire: rst to the 9 flops (~50 um)
Cw_rstb rstb vss 3f $ wire: rstb from the logic's pin to the flops
* reset inverter: rst drives the 9 flops' reset NMOS (~12 fF)
XMr1 rst rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1   $ reset edges are not timed: ~30 ps is plenty
XMr2 rst rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1   $ ratio 2
* --- toggle flop at the clk rate: the one full-rate stage, its devices twice the ring flop's (k = 2:
* 21.6 % of margin at ss_hot against 19.0 % at k = 1.5, div bench runs of an earlier step of this design)
XT clk rst rstb xt vdd vss tspc_div16_tff k={ktff}   $ xt low in reset: the first clk rise after release raises ckr
* --- half-rate clocks: ckr = xt (two inverters), ckh = not xt (five inverters, three stages later than
* ckr). xt's high phase is the shorter (T's x rises in two stages, y then x, and falls in one), so ckh's
* low phase, in which a shadow's stage 1 must settle, is short: its delay stages are kept few, since each
* also delays the odd pins, which must move before the next even pin (a clk period after them).
XMb1n xtb xt vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1    $ ~3 fF on xt, against T's own ~5 fF; drives ckr's driver
XMb1p xtb xt vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1    $ ratio 2
XMb2n ckr xtb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1   $ 4 ring flops' clocks (~60 fF with wire): TSPC needs sharp edges
XMb2p ckr xtb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1   $ ratio 2
XMb3n xtc xtb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ delay stage, light
XMb3p xtc xtb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1   $ ratio 2
XMb4n xtd xtc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ delay stage, fanout 3 (the shadows' setup)
XMb4p xtd xtc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1   $ ratio 2
XMb5n xte xtd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1   $ taper to ckh
XMb5p xte xtd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1   $ ratio 2
XMb6n ckh xte vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1   $ 4 shadow flops' clocks, as XMb2n
XMb6p ckh xte vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1   $ ratio 2
* --- ring at half rate: x straight from flop to flop; flop 2 takes the majority gate's output d2
XF0 x3 ckr rst rstb x0 vdd vss tspc_div16_ffl   $ x0 = e0 = j0
XF1 x0 ckr rst rstb x1 vdd vss tspc_div16_ffh   $ x1 = not e1
XF2 d2 ckr rst rstb x2 vdd vss tspc_div16_ffh   $ x2 = not e2; d2 = not MAJ(not e0, x1, not e2): self-correction
XF3 x2 ckr rst rstb x3 vdd vss tspc_div16_ffl   $ x3 = e3
* mirror majority gate d2 = not MAJ(x0b, x1, e2b) (= e1 on the legal states, so x2 = not e1)
XMm1 d2 x1 m1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1    $ x1.x0b branch: 2-stack into flop 2's d (~5 fF)
XMm2 m1 x0b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1  $ as XMm1
XMm3 d2 e2b m2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1   $ e2b.(x1 + x0b) branch, as XMm1
XMm4 m2 x1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1   $ as XMm1
XMm5 m2 x0b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1  $ as XMm1
XMm6 d2 x1 k1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1    $ dual network, ratio 2
XMm7 k1 x0b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1  $ as XMm6
XMm8 d2 e2b k2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1   $ as XMm6
XMm9 k2 x1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1   $ as XMm6
XMm10 k2 x0b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1 $ as XMm6
* ring pins, 5 fF each: j1 = e0 (x0 through two inverters), j3 = e1 and j5 = e2 (one inverter),
* j7 = e3 (x3 through fb's inverter and one more); fb = not e3 comes from x3 through one inverter;
* e2b = not j5 for the majority gate
XMk0n x0b x0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 $ first inverter light: ~2 fF on the ring node
XMk0p x0b x0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 $ ratio 2
XMj1n j1 x0b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ 5 fF pin in ~30 ps
XMj1p j1 x0b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ ratio 2
XMj3n j3 x1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ as j1
XMj3p j3 x1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ as j1
XMj5n j5 x2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1  $ 5 fF pin and e2b's gate
XMj5p j5 x2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1  $ as j1
XMe2n e2b j5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ the majority's side input (~4 fF)
XMe2p e2b j5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ ratio 2
XMf1 fb x3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1   $ fb = not e3: 10 fF + wire + j7's gate in ~40 ps, ~3.6 fF on x3
XMf2 fb x3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1   $ ratio 2
XMj7n j7 fb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ as j1
XMj7p j7 fb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ as j1
* --- shadows on ckh take the ring's x nodes (no pin buffer in the setup path): s0 = not e0, s1 = e1,
* s2 = e2, s3 = not e3 of the previous half-rate cycle; in reset j2, j4, j6 are 0 and j0 is 1. Stage 1's series PMOS
* doubled (wa = 4u): a falling d must pull xa up within ckh's short low phase (the ss_hot limit).
XS0 x0 ckh rst rstb s0 vdd vss tspc_div16_ffh wa=4u   $ s0 = not j2: high in reset
XS1 x1 ckh rst rstb s1 vdd vss tspc_div16_ffl wa=4u   $ s1 = j4: low in reset
XS2 x2 ckh rst rstb s2 vdd vss tspc_div16_ffl wa=4u   $ s2 = j6: low in reset
XS3 x3 ckh rst rstb s3 vdd vss tspc_div16_ffh wa=4u   $ s3 = j0: high in reset (the preset)
Cw_s0 s0 vss 0.5f $ wire: shadow 0 -> its pin buffer (abutted)
Cw_s3 s3 vss 0.5f $ wire: shadow 3 -> the j0 inverters
* shadow pins: j2 = not s0 (one inverter), j4 = s1, j6 = s2 and j0 = s3 (two inverters)
XMj2n j2 s0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ 5 fF pin in ~25 ps
XMj2p j2 s0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ ratio 2
XMk1n s1b s1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 $ first inverter light: ~2 fF on the flop's x
XMk1p s1b s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 $ ratio 2
XMj4n j4 s1b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ as j2
XMj4p j4 s1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ as j2
XMk2n s2b s2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 $ as s1b
XMk2p s2b s2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 $ as s1b
XMj6n j6 s2b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ as j2
XMj6p j6 s2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ as j2
XMk4n s3b s3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 $ as s1b
XMk4p s3b s3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 $ as s1b
XMj0n j0 s3b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ as j2
XMj0p j0 s3b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ as j2
.ends tspc_div16
