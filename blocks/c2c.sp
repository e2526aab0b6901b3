* c2c: CML-to-CMOS converter, 3.2 GHz, differential in (ILFD tank, CM ~0.6 V), rail-to-rail CMOS out.
* Ports: inp, inn (in, the ILFD's tank op, on: AC-coupled, 150 mV a side at least); outp, outn (out, CMOS, outp in
* phase with inp: the output driver's inputs, or the divider's clk and clkb); en (in, low: outp 0, outn 1); vdd, vss.
* Timing budget: 2.8 to 3.5 GHz in use, and at least 15 % beyond the highest clock the divider can see (row
* div_margin); about 260 ps from input to output at tt (div_tr), a fixed part of the divider's latency; duty
* within about 1 % of 50 % at 150 mV a side (div_tr).
* Per side: MIM coupling cap -> self-biased inverter (rppd feedback holds its input at its own trip
* point, so the duty cycle does not depend on the input common mode) -> a second inverter of the same
* P/N ratio, biased by the first -> a second MIM coupling cap -> a second self-biased inverter (stage 3)
* -> a fourth inverter, biased by the third. The chain is a linear amplifier until it saturates: 150 mV
* peak per side needs all four gain stages at ss_hot, where an inverter's gain at 3.2 GHz is only ~1.7.
* Stage 3 is re-biased at its own trip point because a stage biased by the one before sits off its own
* trip point by the two stages' mismatch offset times the gain between: with stages 2 to 4 each biased
* by the stage before, three offsets add up and skew the duty cycle under mismatch
* until the edges vanish near 3.7 GHz at ss_hot (doc/failures.md, R16). Cut after stage 2, each
* offset goes through one stage's gain at most before a self-biased input takes it out; cutting after
* stage 1 as well costs a second cap divider and load on stage 1's output for little offset gained.
* -> taper inverter -> driver. Six inversions: outp is in phase with inp.
* Weak cross-coupled latches between the sides at stage 4 and at the driver inputs hold the two
* sides 180 degrees apart and align each rising edge with its complementary falling edge (duty).
* No latch earlier in the chain: at small swing a latch there holds the state (seen at ss_hot).
* All inverters P/N = 1.8, which puts this kit's lv inverter trip point near vdd/2.
* en low: the p-side stage-1 and stage-3 gates are pulled to vss and the n-side ones to vdd, so
* outp = 0 and outn = 1 (complementary, so the latches agree and nothing fights: only the four feedback
* resistors draw current).
.subckt c2c inp inn outp outn en vdd vss
* --- enable inverter
XMe1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1   $ drives two small gates only (XMdp, XMd3p)
XMe2 enb en vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1   $ ratio 1.8
* --- input coupling: 96 fF against ~8 fF of stage-1 gate, so >90 % of the swing reaches the gate
XCp inp ap cap_cmim w=8u l=8u            $ 96 fF: 0.5 kohm at 3.2 GHz, small against the bias network
XCn inn an cap_cmim w=8u l=8u            $ matched to XCp
* disable clamps: ~2 kohm on, beat the feedback resistor's 57 uA; each adds <1 fF to its gate node
XMdp ap enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1   $ en low: ap to vss, so outp = 0
XMdn an en vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1    $ en low: an to vdd, so outn = 1; 1.8x for equal drive
* --- stage 1: self-biased amplifier
XM1pn bp ap vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1     $ gm ~2 mS at the trip point (tt)
XM1pp bp ap vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 m=1   $ ratio 1.8
XM1nn bn an vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1     $ matched to XM1pn
XM1np bn an vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 m=1   $ matched to XM1pp
* feedback resistor ~21 kohm: with the Miller gain the input high-pass is ~0.3 GHz
XRfp bp ap vss rppd w=0.5u l=40u b=0      $ 80 squares: sets DC only, far below 3.2 GHz
XRfn bn an vss rppd w=0.5u l=40u b=0      $ matched to XRfp
* --- stages 2 to 4: gain stages, same size and ratio as stage 1 (fanout 1: most gain per stage)
* stage 2: biased by stage 1's output
XM2pn cp bp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1     $ fanout 1
XM2pp cp bp vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 m=1   $ ratio 1.8
XM2nn cn bn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1     $ matched
XM2np cn bn vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 m=1   $ matched
* stage 3: AC-coupled from stage 2 and self-biased like stage 1 (see the header: the offsets of stages
* 1 and 2 stop here). The cap is stage 1's: 96 fF against ~8 fF of stage-3 gate (plus its Miller part at
* a gain of ~1.7) passes ~85 % of stage 2's swing and is ~0.5 kohm at 3.2 GHz, small against stage 2's
* output resistance; a smaller cap loses swing where the gain is scarce (ss_hot), a larger one adds
* bottom-plate load on stage 2's output. The feedback resistor is stage 1's 80 squares (~21 kohm): it
* only sets the DC; with the inverter's low-frequency gain (~5) it gives the node ~3.5 kohm, so with
* ~110 fF on it the high-pass corner is ~0.3-0.4 GHz, a decade below 3.2 GHz and far above any
* wander of the supply that the loop would see; the resistor loads stage 3's output by <1/20 of its
* own output conductance.
XC3p cp cp3 cap_cmim w=8u l=8u            $ 96 fF, as XCp: ~85 % of stage 2's swing reaches cp3
XC3n cn cn3 cap_cmim w=8u l=8u            $ matched to XC3p
XRf3p qp cp3 vss rppd w=0.5u l=40u b=0    $ 80 squares ~21 kohm: holds cp3 at stage 3's own trip point
XRf3n qn cn3 vss rppd w=0.5u l=40u b=0    $ matched to XRf3p
* disable clamps as at stage 1 (en low: cp = 0 and cn = 1 already; the clamps make cp3, cn3 agree)
XMd3p cp3 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ en low: cp3 to vss; ~2 kohm beats 57 uA
XMd3n cn3 en vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1   $ en low: cn3 to vdd; 1.8x for equal drive
XM3pn qp cp3 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1    $ fanout 1
XM3pp qp cp3 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 m=1  $ ratio 1.8
XM3nn qn cn3 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1    $ matched
XM3np qn cn3 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 m=1  $ matched
* stage 4: biased by stage 3's output
XM4pn ep qp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1     $ fanout ~1.5 (stage 5 + latch)
XM4pp ep qp vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 m=1   $ ratio 1.8
XM4nn en4 qn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1    $ matched
XM4np en4 qn vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 m=1  $ matched
* --- weak latch ep <-> en4: a quarter of stage 4's drive
XMLpn en4 ep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ weak: aligns the sides without slowing edges
XMLpp en4 ep vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1  $ ratio 1.8
XMLnn ep en4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ matched
XMLnp ep en4 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1  $ matched
* --- stage 5: taper, fanout ~2.5 from stage 4
XM5pn dp ep vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1     $ drives the driver gate (~35 fF)
XM5pp dp ep vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2 m=1   $ ratio 1.8
XM5nn dn en4 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1    $ matched
XM5np dn en4 vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2 m=1  $ matched
* --- weak latch dp <-> dn: aligns the driver inputs' crossings
XMKpn dn dp vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1  $ a quarter of stage 5
XMKpp dn dp vdd vdd sg13_lv_pmos w=1.35u l=0.13u ng=1 m=1  $ ratio 1.8
XMKnn dp dn vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1  $ matched
XMKnp dp dn vdd vdd sg13_lv_pmos w=1.35u l=0.13u ng=1 m=1  $ matched
* --- stage 6: drivers, 100 fF per side at 3.2 GHz with ~25 ps edges
XM6pn outp dp vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1   $ fanout ~3.5 into 100 fF
XM6pp outp dp vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=8 m=1 $ ratio 1.8
XM6nn outn dn vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1   $ matched
XM6np outn dn vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=8 m=1 $ matched
* --- estimated wire loads (design review R19); a drawn converter drops them
Cw_inp inp vss 5f $ wire: the ILFD tank (op) to this converter's coupling cap (~50 um, top metal)
Cw_inn inn vss 5f $ wire: on side, matched
Cw_ap ap vss 0.5f $ wire: coupling cap to stage 1 and the feedback resistor
Cw_an an vss 0.5f $ wire: n side, matched
Cw_cp3 cp3 vss 0.5f $ wire: stage-3 coupling cap to stage 3 and its feedback resistor
Cw_cn3 cn3 vss 0.5f $ wire: n side, matched
Cw_dp dp vss 2f $ wire: stage 5 to the driver's 8 fingers (~20 um)
Cw_dn dn vss 2f $ wire: n side, matched
Cw_outp outp vss 3f $ wire: driver to the cell's output pin (~30 um); the load beyond the pin is the user's
Cw_outn outn vss 3f $ wire: n side, matched
.ends c2c
