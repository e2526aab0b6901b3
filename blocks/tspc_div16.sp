* tspc_div16: divide-by-16 self-correcting Johnson ring of 8 TSPC flip-flops, clocked at 3.2 GHz.
* Johnson ring: j(i) <= j(i-1) and j0 <= not j7, except stage 5, whose input is the majority
* MAJ(j0, j4, j5). On the 16 legal states MAJ(j0, j4, j5) = j4; from any of the 240 illegal
* states the ring is back on the legal sequence within 13 clocks (exhaustive check of all 256).
* Each TSPC flop inverts (x = not d, sampled at the rising clk edge) and hands x straight to the
* next flop with no gate between them; the mirror majority gate (inverting) in front of flop 5
* is the ring's one extra inversion. So x(i) = j(i) for i = 0, 2, 4, 5, 7 and x(i) = not j(i)
* for i = 1, 3, 6; pin buffers (two inverters, or one) restore the polarity, filter the TSPC
* output's clock-edge dips and keep the 5 fF pins off the ring. The majority gate takes x4
* directly (its critical input) and j0, j5 from the pins (glitch-free side inputs).
* rstb low (asynchronous) sets every j to 0 (x low in ffl flops, high in ffh flops).
* fb = not j7 = not x7, one inverter after x7: after rstb rises, fb rises at the 16th rising
* clk edge (j7 falls there) plus the clk-to-fb delay; fb is high while rstb is low.
* Speed: the link x4 -> majority -> flop 5 is the slowest (x4's rise, the gate's fall and flop 5's
* two-stack pull-up in a row), so flop 4 has a 2x stage-3 pull-up; ss_hot fmax ~3.6 GHz.

* Positive-edge TSPC flip-flop (Yuan-Svensson); reset forces x high.
.subckt tspc_div16_ffh d ck rst rstb x vdd vss wc=2u
* stage 1, p-latch: xa = not d while ck is low
XMa1 na d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1      $ series pair: xa up within ~70 ps at ss_hot
XMa2 xa ck na vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1      $ as XMa1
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
.subckt tspc_div16_ffl d ck rst rstb x vdd vss wc=2u
XMa1 na d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1      $ as in tspc_div16_ffh
XMa2 xa ck na vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1      $ as in tspc_div16_ffh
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

.subckt tspc_div16 clk clkb rstb j0 j1 j2 j3 j4 j5 j6 j7 fb vdd vss
* clkb: the divider's converter drives ck into the ring and ckb here. The ring does not use ckb; the
* dummy below loads it as the ring loads clk, so the converter's two sides see one load (design review).
* Ring clock load, per flop: 2 PMOS (stage-1 series device, stage-2 precharge) of 2u and 2 NMOS
* (stage-2 and stage-3 feet) of 1.5u; 8 flops: 32u PMOS + 24u NMOS of gate at l=0.13u.
XDCP vdd clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=16 $ dummy: the ring's 16 clocked PMOS, S/D at vdd
XDCN vss clkb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=16 $ dummy: the ring's 16 clocked NMOS, S/D at vss
* --- estimated wire loads (design review R19); a drawn divider drops them
Cw_clk clk vss 12f $ wire: clk from the converter's pin along the 8 flops (~120 um, M2/M3)
Cw_clkb clkb vss 12f $ wire: clkb, routed beside clk to the dummy at the ring's far end (matched to Cw_clk)
Cw_fb fb vss 8f $ wire: fb to the PFD's fb input (~80 um)
Cw_x0 x0 vss 0.5f $ wire: ring link flop 0 -> flop 1 (abutted flops, ~5 um)
Cw_x1 x1 vss 0.5f $ wire: ring link flop 1 -> flop 2
Cw_x2 x2 vss 0.5f $ wire: ring link flop 2 -> flop 3
Cw_x3 x3 vss 0.5f $ wire: ring link flop 3 -> flop 4
Cw_x4 x4 vss 1f $ wire: ring link flop 4 -> majority gate (~10 um)
Cw_d5 d5 vss 0.5f $ wire: majority gate -> flop 5
Cw_x5 x5 vss 0.5f $ wire: ring link flop 5 -> flop 6
Cw_x6 x6 vss 0.5f $ wire: ring link flop 6 -> flop 7
Cw_x7 x7 vss 1f $ wire: flop 7 -> flop 0 (ring closure, ~10 um) and the fb inverter
Cw_rst rst vss 3f $ wire: rst to the 8 flops (~40 um)
Cw_rstb rstb vss 3f $ wire: rstb from the logic's pin to the flops
* reset inverter: rst drives 3 x 0.5u + 5 x 1.5u of gate, ~15 fF
XMr1 rst rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1   $ reset edges are not timed: ~30 ps is plenty
XMr2 rst rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1   $ ratio 2
* the ring: x straight from flop to flop; flop 5 takes the majority gate's output d5
XF0 x7 clk rst rstb x0 vdd vss tspc_div16_ffl   $ x0 = j0
XF1 x0 clk rst rstb x1 vdd vss tspc_div16_ffh   $ x1 = not j1
XF2 x1 clk rst rstb x2 vdd vss tspc_div16_ffl   $ x2 = j2
XF3 x2 clk rst rstb x3 vdd vss tspc_div16_ffh   $ x3 = not j3
XF4 x3 clk rst rstb x4 vdd vss tspc_div16_ffl wc=4u   $ x4 = j4; 2x pull-up: x4 also drives the majority gate
XF5 d5 clk rst rstb x5 vdd vss tspc_div16_ffl   $ x5 = j5; d5 = not MAJ(j0, j4, j5): self-correction
XF6 x5 clk rst rstb x6 vdd vss tspc_div16_ffh   $ x6 = not j6
XF7 x6 clk rst rstb x7 vdd vss tspc_div16_ffl   $ x7 = j7
* mirror majority gate d5 = not MAJ(x4, j0, j5); x4 next to the output in the series branches
XMm1 d5 x4 m1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1    $ x4.j0 branch: 2-stack into flop 5's d (~5 fF)
XMm2 m1 j0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1   $ as XMm1
XMm3 d5 j5 m2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1    $ j5.(x4 + j0) branch, as XMm1
XMm4 m2 x4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1   $ as XMm1
XMm5 m2 j0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1   $ as XMm1
XMm6 d5 x4 k1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1    $ dual network, ratio 2
XMm7 k1 j0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1   $ as XMm6
XMm8 d5 j5 k2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1    $ as XMm6
XMm9 k2 x4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1   $ as XMm6
XMm10 k2 j0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1  $ as XMm6
* pin buffers, 5 fF per pin: j = x through two inverters (stages 0, 2, 4, 5), j = not x (1, 3, 6)
XMk0n x0b x0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 $ first inverter light: ~2 fF on the ring node
XMk0p x0b x0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 $ ratio 2
XMj0n j0 x0b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ 5 fF pin + majority gate in ~30 ps
XMj0p j0 x0b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ ratio 2
XMk2n x2b x2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 $ as x0b
XMk2p x2b x2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 $ as x0b
XMj2n j2 x2b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ as j0
XMj2p j2 x2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ as j0
XMk4n x4b x4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 $ as x0b
XMk4p x4b x4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 $ as x0b
XMj4n j4 x4b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ as j0
XMj4p j4 x4b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ as j0
XMk5n x5b x5 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 $ as x0b
XMk5p x5b x5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 $ as x0b
XMj5n j5 x5b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ as j0
XMj5p j5 x5b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ as j0
XMj1n j1 x1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ 5 fF pin in ~25 ps
XMj1p j1 x1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ ratio 2
XMj3n j3 x3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ as j1
XMj3p j3 x3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ as j1
XMj6n j6 x6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ as j1
XMj6p j6 x6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ as j1
* fb = not x7 drives the PFD's fb input (~10 fF) and the j7 inverter; j7 = not fb
XMf1 fb x7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1     $ 10 fF + j7 gate in ~25 ps
XMf2 fb x7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1     $ ratio 2
XMj7n j7 fb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ as j1
XMj7p j7 fb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ as j1
.ends tspc_div16
