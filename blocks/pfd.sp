* mystrobe pfd: dynamic (TSPC-style) tri-state phase-frequency detector, IHP SG13G2 1.2 V
*
* Per side (ref -> up shown; fb -> dn is its mirror image):
*   xu : precharged high through two series PMOS while ref and rst are low; pulled low by the reset
*        stacks (qu and qd both high) or held low by rst.
*   yu : discharged when ref rises with xu high (up sets); pulled high when xu falls (reset);
*        floats (dynamic) otherwise.
*   qu : inv(yu), the up state; gates the reset stacks and the up pre-driver.
*   up  = inv(inv(qu))          (cu, then the driver)
*   upb = inv(inv(tg(yu)))      (always-on transmission gate, au, then the driver)
*        The TG stands in for the qu inverter's delay, so up and upb switch together (within 8 ps
*        at the pumps' gates at tt, 13 ps at ss_hot, 4 ps at ff_cold: pfd_tr's align_ps).
* Drivers (design review R13): each output drives the real pump gates, up/upb 36u of PMOS switch
* (cp_prop 32u + cp_int 4u), dn/dnb 18u of NMOS plus an 18u dummy NMOS gate (so the four loads are
* alike), about 100 fF with the wire: 24u/12u drivers behind 10u/5u pre-drivers give ~30-35 ps edges
* and full-swing pulses at every corner. The first cut's 4u/2u drivers (benched into 20 fF) gave
* 58/44 ps edges and 87 % swing into the real gates: runts whose charge at the pumps differed
* (cp_int -36 ps, cp_prop -48 ps of net down charge at zero offset, tt), the static offset of the
* first lock run (doc/failures.md).
* Reset loop yu -> qu -> xu -> yu is three gate delays and no delay line: it sets the up/dn overlap
* at zero phase (~88 ps at tt at the pumps' gates). Each x is pulled down by two stacks, qu over qd
* and qd over qu, so both x fall together whichever input came last.
* Linearity: the later side has had less time to settle when the reset arrives, so its pulse ends
* a little early (the net up-minus-dn width at +-20 ps and +-200 ps offset is printed by pfd_tr).
* The set stack and the y pull-up are wide because a sharp, complete y edge is what keeps this
* small; the overlap limit (<= 100 ps tt) is what keeps it from being smaller.
* rst (active high) holds x low, hence up and dn low, while high; on release a side sets only on its
* next rising edge, since x can only recharge while its input is low. x needs ~0.3 ns (tt), ~0.4 ns
* (ss_hot) to recharge after rst or after a reset taken while its input was low: an input edge sooner
* than that after a reset is taken late (a blind zone near +-2 pi only, as in any tri-state PFD).
* 46 devices (two of them dummy loads) and four wire capacitors.
.subckt pfd ref fb rst up upb dn dnb vdd vss

* ---------------- up side (ref) ----------------
XMPU1 xu1 rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1     $ precharge, off while rst: x back up in 0.3 ns (0.4 ss) after reset/rst
XMPU2 xu ref xu1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1      $ precharge, gated by ref; 1/4 of the stacks' strength
XMNU1 xu rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1      $ rst hold of x, static
* reset stacks qu.qd in both orders in parallel: x falls the same whichever of ref, fb came last
XMNU8 xu qu nu8 vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1         $ stack A top (own q): x fall is in the reset loop
XMNU9 nu8 qd vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1        $ stack A foot (other q)
XMNU10 xu qd nu10 vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1       $ stack B top (other q), mirror of stack A
XMNU11 nu10 qu vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1      $ stack B foot (own q)
XMPU3 yu xu vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2 m=1        $ y pull-up ends the pulse: wide to offset the set stack's drain load
XMNU2 yu ref nu2 vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1        $ set: ref device next to y; wide for a sharp, complete y fall
XMNU3 nu2 xu vss vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1        $ set stack foot, predischarged while ref is low
XMPU4 qu yu vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1         $ q rise starts reset: drives 4 x 3u stack gates + cu
XMNU4 qu yu vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1         $ q fall ends the up pulse: sets the overlap ~86 ps tt
XMPUC cu qu vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1         $ up pre-driver: fan-out 4 into the driver
XMNUC cu qu vss vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1         $ up pre-driver
XMPU6 up cu vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 m=1        $ up driver: ~20 ps edges into ~100 fF (R13): 36u of PMOS switch gates + wire
XMNU6 up cu vss vss sg13_lv_nmos w=12u l=0.13u ng=3 m=1         $ up driver
XMNU5 yu vdd tu vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1         $ always-on TG, n half: delay of the qu inverter
XMPU5 yu vss tu vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1         $ always-on TG, p half
XMPUA au tu vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1         $ upb pre-driver, as cu's: fan-out 4 into the driver
XMNUA au tu vss vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1         $ upb pre-driver
XMPU7 upb au vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 m=1       $ upb driver, as the up driver
XMNU7 upb au vss vss sg13_lv_nmos w=12u l=0.13u ng=3 m=1        $ upb driver, as the up driver

* ---------------- dn side (fb), mirror of the up side ----------------
XMPD1 xd1 rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1     $ as XMPU1
XMPD2 xd fb xd1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1       $ as XMPU2
XMND1 xd rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1      $ as XMNU1
XMND8 xd qd nd8 vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1         $ as XMNU8
XMND9 nd8 qu vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1        $ as XMNU9
XMND10 xd qu nd10 vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1       $ as XMNU10
XMND11 nd10 qd vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1      $ as XMNU11
XMPD3 yd xd vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2 m=1        $ as XMPU3
XMND2 yd fb nd2 vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1         $ as XMNU2
XMND3 nd2 xd vss vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1        $ as XMNU3
XMPD4 qd yd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1         $ as XMPU4
XMND4 qd yd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1         $ as XMNU4
XMPDC cd qd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1         $ as XMPUC
XMNDC cd qd vss vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1         $ as XMNUC
XMPD6 dn cd vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 m=1        $ as XMPU6
XMND6 dn cd vss vss sg13_lv_nmos w=12u l=0.13u ng=3 m=1         $ as XMNU6
XMND5 yd vdd td vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1         $ as XMNU5
XMPD5 yd vss td vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1         $ as XMPU5
XMPDA ad td vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1         $ as XMPUA
XMNDA ad td vss vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1       $ as XMNUA
XMPD7 dnb ad vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 m=1        $ as XMPU7
XMND7 dnb ad vss vss sg13_lv_nmos w=12u l=0.13u ng=3 m=1        $ as XMNU7

* ---------------- loads ----------------
* dn and dnb drive NMOS switches of 18u (cp_prop 16u + cp_int 2u), up and upb PMOS of 36u (32u + 4u):
* a dummy NMOS gate of 18u on each of dn, dnb makes the four loads alike, so the four drivers (equal)
* give equal edges and the up and dn pulses the same width at the pumps' gates (R13)
XMLD vss dn vss vss sg13_lv_nmos w=18u l=0.13u ng=4 m=1         $ dummy gate load on dn (a MOS capacitor)
XMLDB vss dnb vss vss sg13_lv_nmos w=18u l=0.13u ng=4 m=1        $ dummy gate load on dnb
* estimated wire loads (R19): plain capacitors until drawn
CWU up vss 15f $ wire: up from the PFD to both pumps' switches, ~150 um
CWUB upb vss 15f $ wire: upb from the PFD to both pumps' switches, ~150 um
CWD dn vss 15f $ wire: dn from the PFD to both pumps' switches, ~150 um
CWDB dnb vss 15f $ wire: dnb from the PFD to both pumps' switches, ~150 um
.ends pfd
