* mystrobe pfd: dynamic (TSPC-style) tri-state phase-frequency detector, IHP SG13G2 1.2 V. Sets up on ref's rising
* edge and dn on fb's, resets both when both are high, and drives the two pumps' switches directly.
* Ports:
*   ref, fb     in   the reference (200 MHz) and the divider's fb, rising edges only; each into a matched input
*                    buffer (about 4 fF)
*   rst         in   the logic's pfd_rst, active high: holds up and dn low; on release a side sets only on its next
*                    rising edge, since x can only recharge while its input is low
*   up, upb     out  the up pulse and its complement to cp_prop's and cp_int's switches (36u of PMOS switch gate)
*   dn, dnb     out  the dn pulse and its complement (24u of NMOS switch gate plus a 12u dummy)
*   vdd, vss         1.2 V supply
* Timing budget (reference period 5 ns): the overlap of up and dn at the pumps' gates at zero offset (pfd_tr's
* reset_ps) is 143 ps at tt, 198 ps at ss_hot, 106 ps at ff_cold, above design review R2's 100 / 150 ps (not met:
* the three-stage reset loops left the widths 9-39 % steeper near lock, doc/failures.md); the net width's slope
* over +-25 ps against 100..300 ps is 0.988 / 0.971 / 1.011 (up-dn), 1.016 / 1.007 / 1.025 (upb-dnb) with the real
* bias and pumps (tt / ss_hot / ff_cold).
*
* Per side (ref -> up shown; fb -> dn is its mirror image):
*   xu : precharged high through two series PMOS while ref and rst are low; pulled low by the reset
*        stacks (up and dn both high) or held low by rst.
*   yu : discharged when ref rises with xu high (up sets); pulled high when xu falls (reset);
*        floats (dynamic) otherwise.
*   qu : inv(yu), the up state, drives the up pre-driver only.
*   up  = inv(inv(qu))          (cu, then the driver)
*   upb = inv(inv(tg(yu)))      (always-on transmission gate, au, then the driver)
* Reset from the driven outputs: the stacks that pull x low are gated by up and dn themselves, so the
* reset loop is x -> y -> q -> c -> up -> x (five stages) and the later side's pulse cannot end before
* it has reached the rail at the pumps' gates: a pulse that ends early makes the charge per cycle steeper
* near lock than I*D (doc/failures.md). y is a dynamic node discharged through a two-device stack into q, the
* TG and au's gates, so the set stack is 10u: the later side's y is at 6 mV when x falls, and its pulse ends
* within 0.4 ps of the earlier side's at +-25 ps (tt). The wider y pull-up, the 8u reset stacks and the wider
* stack dummies take back part of the time that the heavier x and y cost.
* Inputs (design review R46): ref and fb each see one small inverter (n 1u, p 1.8u, about 4 fF) of a matched
* two-inverter buffer, so both are taken at the same trip point near vdd/2 behind the same load; the set device
* and precharge gate hang on the buffer, not on the divider's output stage. Ref or fb to its set stack ~65 ps at
* tt (two inverters), the same on both sides.
* Drivers (design review R13): each output drives the real pump gates, up/upb 36u of PMOS switch
* (cp_prop 32u + cp_int 4u), dn/dnb 24u of NMOS (cp_prop 16u + cp_int 8u) plus a 12u dummy NMOS gate, about 100 fF with the
* wire; up and dn also carry the reset stacks' gates (4 x 8u), matched on upb and dnb by a 24u dummy
* gate each (the stack tops' gates see less than a full gate: their sources ride on the stack nodes).
* 56 devices (four of them dummy loads) and four wire capacitors.
.subckt pfd ref fb rst up upb dn dnb vdd vss

* ---------------- input buffers: the two input paths matched ----------------
* Each input goes through two inverters before the set stack, so the PFD takes each edge at a small
* inverter's trip point (near vdd/2, P/N = 1.8) behind ~4 fF, whatever drives it: the 10u set device and
* the precharge gate are driven by the second inverter, not by the source (the divider's output stage).
XMRI1n rb ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1       $ light input: ~4 fF on ref
XMRI1p rb ref vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1     $ P/N 1.8: trip near vdd/2
XMRI2n ri rb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1        $ drives the set device and the precharge gate (~20 fF)
XMRI2p ri rb vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=1 m=1      $ P/N 1.8
XMFI1n fbb fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1       $ as XMRI1n
XMFI1p fbb fb vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1     $ as XMRI1p
XMFI2n fbi fbb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1      $ as XMRI2n
XMFI2p fbi fbb vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=1 m=1    $ as XMRI2p

* ---------------- up side (ref) ----------------
XMPU1 xu1 rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1     $ precharge, off while rst
XMPU2 xu ri xu1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1       $ precharge, gated by ref; weak against the stacks
XMNU1 xu rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1      $ rst hold of x, static
* reset stacks up.dn in both orders in parallel: x falls the same whichever of ref, fb came last
XMNU8 xu up nu8 vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1         $ stack A top (own output): reset waits for both driven outputs
XMNU9 nu8 dn vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1        $ stack A foot (other output); 8u: x falls ~22 ps after the later output (tt)
XMNU10 xu dn nu10 vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1       $ stack B top (other output), mirror of stack A
XMNU11 nu10 up vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1      $ stack B foot (own output)
XMPU3 yu xu vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 m=1        $ y pull-up ends the pulse: 20u against y's load and the 10u set stack's drain
XMNU2 yu ri nu2 vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1       $ set: ref device next to y; 10u: the later side's y at 6 mV when x falls (tt)
XMNU3 nu2 xu vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1       $ set stack foot, predischarged while ref is low; as XMNU2
XMPU4 qu yu vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1        $ q: drives cu only (no stack gates); 2:1 keeps rise = fall
XMNU4 qu yu vss vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1         $ q fall is in the reset loop
XMPUC cu qu vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2 m=1        $ up pre-driver: c rise is in the reset loop
XMNUC cu qu vss vss sg13_lv_nmos w=7u l=0.13u ng=2 m=1         $ up pre-driver
XMPU6 up cu vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 m=1        $ up driver: pump switch gates + stack gates + wire
XMNU6 up cu vss vss sg13_lv_nmos w=12u l=0.13u ng=3 m=1        $ up driver (wider drivers gave faster edges but a less linear upb)
XMNU5 yu vdd tu vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1         $ always-on TG, n half: stands in for the qu inverter's delay
XMPU5 yu vss tu vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1         $ always-on TG, p half
XMPUA au tu vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2 m=1        $ upb pre-driver, as cu's
XMNUA au tu vss vss sg13_lv_nmos w=7u l=0.13u ng=2 m=1         $ upb pre-driver
XMPU7 upb au vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 m=1       $ upb driver, as the up driver
XMNU7 upb au vss vss sg13_lv_nmos w=12u l=0.13u ng=3 m=1       $ upb driver, as the up driver

* ---------------- dn side (fb), mirror of the up side ----------------
XMPD1 xd1 rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1     $ as XMPU1
XMPD2 xd fbi xd1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1       $ as XMPU2
XMND1 xd rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1      $ as XMNU1
XMND8 xd dn nd8 vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1         $ as XMNU8
XMND9 nd8 up vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1        $ as XMNU9
XMND10 xd up nd10 vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1       $ as XMNU10
XMND11 nd10 dn vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1      $ as XMNU11
XMPD3 yd xd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 m=1        $ as XMPU3
XMND2 yd fbi nd2 vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1        $ as XMNU2
XMND3 nd2 xd vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1       $ as XMNU3
XMPD4 qd yd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1        $ as XMPU4
XMND4 qd yd vss vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1         $ as XMNU4
XMPDC cd qd vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2 m=1        $ as XMPUC
XMNDC cd qd vss vss sg13_lv_nmos w=7u l=0.13u ng=2 m=1         $ as XMNUC
XMPD6 dn cd vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 m=1        $ as XMPU6
XMND6 dn cd vss vss sg13_lv_nmos w=12u l=0.13u ng=3 m=1        $ as XMNU6
XMND5 yd vdd td vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1         $ as XMNU5
XMPD5 yd vss td vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1         $ as XMPU5
XMPDA ad td vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2 m=1        $ as XMPUA
XMNDA ad td vss vss sg13_lv_nmos w=7u l=0.13u ng=2 m=1         $ as XMNUA
XMPD7 dnb ad vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 m=1       $ as XMPU7
XMND7 dnb ad vss vss sg13_lv_nmos w=12u l=0.13u ng=3 m=1       $ as XMNU7

* ---------------- loads ----------------
* dn and dnb drive NMOS switches of 24u (cp_prop 16u + cp_int 8u), up and upb PMOS of 36u (32u + 4u):
* a dummy NMOS gate of 12u on each of dn, dnb makes the four loads alike (R13)
XMLD vss dn vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1        $ dummy gate load on dn (a MOS capacitor): 24u + 12u = 36u, as up's
XMLDB vss dnb vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1      $ dummy gate load on dnb
XMLU2 vss upb vss vss sg13_lv_nmos w=24u l=0.13u ng=4 m=1      $ dummy for the 4 x 8u reset stack gates on up: upb edges as up's
XMLD2 vss dnb vss vss sg13_lv_nmos w=24u l=0.13u ng=4 m=1      $ dummy for the 4 x 8u reset stack gates on dn: dnb edges as dn's
* estimated wire loads (R19): plain capacitors until drawn
CWU up vss 15f $ wire: up from the PFD to both pumps' switches, ~150 um
CWUB upb vss 15f $ wire: upb from the PFD to both pumps' switches, ~150 um
CWD dn vss 15f $ wire: dn from the PFD to both pumps' switches, ~150 um
CWDB dnb vss 15f $ wire: dnb from the PFD to both pumps' switches, ~150 um
.ends pfd
