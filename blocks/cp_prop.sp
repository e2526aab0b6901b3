* cp_prop: proportional charge pump of mystrobe with its Rp and Cp (IHP SG13G2, 1.2 V): steers Ip into vprop
* for the PFD's pulses; Rp ties vprop to vcm and Cp filters it.
* Ports: up, upb, dn, dnb (in, the PFD's pulses and complements); t0..t3 (in, the trim code from the logic);
* hold (in, high: the sources off, vprop on vcm through Rp); vcm (in, the bias cell's tap: Rp's reference); vcas
* (in, the bias cell's vdd/2 tap: the cascodes' gates); ib (in, 50 uA from the bias cell, 0.6 beta multiplier and
* 0.4 V/R leg); vprop (out, the VCO's proportional varactor); en (in, low: off, leakage only); vdd, vss.
* Timing budget: one pulse pair a 5 ns reference cycle, the PFD's overlap 106 to 198 ps over the corners; the
* charge per cycle keeps its large-signal slope near zero offset for overlaps of 80 to 200 ps (below); the
* switches' crossover glitch settles in ~30 ps.
*
* Ip = 0.5 mA x (0.6 + 0.06 code), code = 8 t3 + 4 t2 + 2 t1 + t0 (code 7 = 0.51 mA, nominal).
* ib (50 uA from the bias cell) sets a 2.5 uA unit; a trimmed NMOS mirror of 10 + code
* units (the code's segments switched by t0..t3 in series, so no inverters) feeds a PMOS diode; the
* main PMOS source is 12 of it, and a PMOS copy and an NMOS diode set the main NMOS sink to 12 of
* the same current. Ip then tracks ib = 0.4 (vdd/2)/Rrppd + 0.6 ib_vco, so Ip x Rp is 0.4 a share of vdd and
* 0.6 the beta multiplier's ib_vco x Rp, which rises as the VCO's Kvp falls (design review R3).
* Low-voltage cascodes with their gates at vcas (the bias cell's own tap, vdd/2, design review R14)
* give the ib diode and the trim segments the same drain voltage at every corner.
* Current steering: the sources run all the time and up/dn steer them between vprop and a dummy node
* dmp that a unity-gain amplifier holds at vprop (as cp_int's amplifier B), so the sources' drains
* barely move at an edge and the steered-off current goes into the amplifier, not into vcm (design
* review R14): vcm carries only Rp's current.
* Linearity: the charge per cycle Q(D) for a small ref-fb offset D must have the slope it has for a
* large one (ratio 1.00 .. 1.02 with ideal up/dn pulses, overlap 80..200 ps). Causes found with ideal
* pulses (development decks outside the tree; figures in doc/failures.md):
*  1. source/sink mismatch. Q(D) has slope Iup for D > 0 and Idn for D < 0, so the small-signal slope
*     is their mean and the large-signal one Iup alone. The plain mirrors left Idn up to 8.5 % above
*     Iup (code 0, ff_cold; the copy XMPC at Vsd ~0.7 V, the source at ~0.47 V). Now a replica twelfth of the pump (source,
*     both switches on, sink) has its middle node x held at vcas (= vdd/2) by a small OTA that trims
*     the sink diode's current, so the sink matches the source at vprop = vdd/2 (pump_dc, code 7:
*     Idn - Iup 0.7 .. 1.1 %).
*  2. the dummy's excursion. While only one side is on, the other's whole current is drawn from dmp
*     (amplifier D slews far slower); when the later switch turns on, its drain node (sn or sp) jumps
*     by that excursion with charge taken from vprop: a loss that grows with D. Cut by a larger dummy
*     capacitance (1 pF MIM plus two MOS capacitors), 80 uA tails in amplifier D and smaller drain nodes (ng=2 sources and sinks, shorter source units, the switches'
*     smaller diffusion on sp/sn).
*  Left: the switches' crossover glitch on sp/sn (both switches of a pair nearly off as up/upb cross
*  at vdd/2) settles in ~30 ps, so pulses near the overlap width carry a little more than I x width;
*  with the PFD's edges and the switch sizes fixed this is ~1.4 % at ff_cold, R = 90 ps.
*  Measured ratio (ideal pulses, code 3, overlap 80..200 ps, tt/ss_hot/ff_cold): 1.008 .. 1.025; over
*  1.02 at ss_hot for 80 and 90 ps and at tt for 80 ps.
* No servo on vprop: the residual mismatch only shifts vprop's mean, which the integral path absorbs.
* hold = 1 or en = 0: the PMOS gate pd is pulled to vdd, so neither source runs (nor the replica, whose
* servo then pulls the sink diode down); Rp ties vprop to vcm.
* en = 0 also opens the ib input and grounds the NMOS gate line, so the bias's current, the mirrors,
* the servo and the amplifier are off: no static current beyond leakage (design review R18; pump_dc ioff_na 87 nA
* at tt, most of it likely the MOS capacitors).
* Loads on the PFD (unchanged): up and upb each drive PMOS w=32u l=0.13u; dn and dnb each NMOS w=16u
* l=0.13u (the switches' drain and source are swapped in the netlist: same devices, same gate loads).
* Wire loads (R19, estimates until drawn): vprop's route to the VCO's proportional varactor, vcm's
* from the bias.
* 53 MOS devices (two of them capacitors), Rp, Cp, the dummy's and the servo's MIM caps; 1.02 mW at tt,
* code 7, without ib (Q(D) bench at D = 0).
.subckt cp_prop up upb dn dnb t0 t1 t2 t3 hold vcm vcas ib vprop en vdd vss

*** enable: en = 0 opens the ib input (the bias's mirror output then rises to vdd with no current)
* and grounds the gate line ig, so every NMOS mirror and the amplifier's tails are off
XMEI ib en ig vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1 $ ib input switch: ~10 mV at 50 uA, outside the mirror
XMEG ig enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ gate line to vss when disabled
XMEB dbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ PMOS tail gate line to vdd when disabled
XIE1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ en inverter
XIE2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $
*** reference: ib (50 uA) into 20 unit NMOS (w=2u l=1u, 2.5 uA each; long for a steady ratio)
* low-voltage cascodes (gates at vcas) hold the diode's and the segments' drains alike, near 0.2 V,
* whatever the PMOS diode's Vsg does with corner; the diode's gate line ig sits on the cascode's drain
XMC0 ig vcas r0 vss sg13_lv_nmos w=16u l=0.5u ng=1 m=1 $ cascode of the ib diode
XMN0 r0 ig vss vss sg13_lv_nmos w=2u l=1u ng=1 m=20 $ ib diode, 20 units of 2.5 uA
* trimmed mirror: 10 units always, 1/2/4/8 more by t0..t3
XMR0 pc ig vss vss sg13_lv_nmos w=2u l=1u ng=1 m=10 $ base 0.6 x: 10 units
XMR1 r1 ig vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1 $ t0: 1 unit (0.06 x)
XMR2 r2 ig vss vss sg13_lv_nmos w=2u l=1u ng=1 m=2 $ t1: 2 units
XMR3 r3 ig vss vss sg13_lv_nmos w=2u l=1u ng=1 m=4 $ t2: 4 units
XMR4 r4 ig vss vss sg13_lv_nmos w=2u l=1u ng=1 m=8 $ t3: 8 units
XMW1 pc t0 r1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ segment switches: drop < 5 mV
XMW2 pc t1 r2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 $
XMW3 pc t2 r3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 $
XMW4 pc t3 r4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 $
XMC1 pd vcas pc vss sg13_lv_nmos w=16u l=0.5u ng=1 m=1 $ cascode of the segments (17/20 of ib at code 7)
*** PMOS diode (25 to 62.5 uA) and its x12 main source; Vsg about 0.6 V, near the source's Vsd
*** with vprop at vcm
XMPD pd pd vdd vdd sg13_lv_pmos w=12.5u l=0.5u ng=2 m=1 $ PMOS diode, the source unit (was 20u/0.8u ng=1: same W/L, less drain cap)
XMP1 sp pd vdd vdd sg13_lv_pmos w=12.5u l=0.5u ng=2 m=12 $ main source, 12 x (0.3 to 0.75 mA); ng=2 shares the drain: less cap on sp
XMPC nd pd vdd vdd sg13_lv_pmos w=12.5u l=0.5u ng=2 m=1 $ copy for the sink side (the servo trims what it sets)
* NMOS unit at Vgs about 0.5 V, near the sink's Vds with vprop at vcm, Vdsat well under 0.35 V
XMND nd nd vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1 $ NMOS diode, the sink unit; its 1/gm (~2 kohm) keeps nd a fast node
XMN1 sn nd vss vss sg13_lv_nmos w=4u l=1u ng=2 m=12 $ main sink, 12 x the copy; ng=2 shares the drain: less cap on sn
*** sink servo: a replica twelfth of the pump with both switches on; its middle node x is held at
*** vcas (vdd/2, vprop at lock) by an OTA whose output current adds to the sink diode's, so the sink
*** matches the source where the pump works. Loop gain ~ gm_ota/gm_nd x gm_sink x r_x (~40, estimate);
*** x (0.5 pF) is its dominant pole
XMPR ru pd vdd vdd sg13_lv_pmos w=12.5u l=0.5u ng=2 m=1 $ replica source, one unit of XMP1
XMRU x vss ru vdd sg13_lv_pmos w=2.67u l=0.13u ng=1 m=1 $ replica up switch, 32u/12, on: ru sits as sp does
XMRD x vdd rn vss sg13_lv_nmos w=1.33u l=0.13u ng=1 m=1 $ replica dn switch, 16u/12, on: rn sits as sn does
XMNR rn nd vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1 $ replica sink, one unit of XMN1
XCX x vss cap_cmim w=18.26u l=18.26u $ 0.5 pF on x (r_x ~300 kohm): the servo's dominant pole (stability not yet checked by an AC run)
XMV1 v1 x vt vss sg13_lv_nmos w=4u l=0.5u ng=1 m=2 $ servo OTA pair, near weak inversion at 5 uA: low Vgs keeps the tail saturated at vdd/2
XMV2 nd vcas vt vss sg13_lv_nmos w=4u l=0.5u ng=1 m=2 $ x above vcas (source ahead) pushes current into nd: more sink
XMV3 v1 v1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=2 $ mirror load
XMV4 nd v1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=2 $
XMV5 vt ig vss vss sg13_lv_nmos w=2u l=1u ng=1 m=4 $ 10 uA tail (4 units): up to +-10 uA into nd, ~+-25 % of the sink
*** steering switches: minimum length; sized for 0.75 mA at code 15 with the drains near vcm
XMS1 vprop upb sp vdd sg13_lv_pmos w=32u l=0.13u ng=8 m=1 $ up: source to vprop; sp on the smaller (drain) diffusion
XMS2 dmp up sp vdd sg13_lv_pmos w=32u l=0.13u ng=8 m=1 $ up off: source to the dummy; the same
XMS3 sn dn vprop vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1 $ dn: vprop to sink; sn on the smaller (drain) diffusion
XMS4 sn dnb dmp vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1 $ dn off: dummy to sink; the same
*** amplifier D: unity-gain buffer, vprop (+) to dmp; takes the sources' difference (small now that
*** the servo matches them) and the lone side's current while up and dn differ. As cp_int's amplifier B: an NMOS and a PMOS pair with their outputs tied cover vprop
*** 0.3 .. 0.9 V; 80 uA tails (32 units; 40 uA gave a Q(D) ratio 0.15 % worse at ff_cold, R = 90 ps).
*** dmp stays within 30 / 36 / 26 mV of vprop (tt / ss_hot / ff_cold) over vprop = vcm +- 0.2 V with
*** both currents on it (pump_dc dmp_mv). One pole at dmp, so no compensation
XMD1 dd1 vprop dt1 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=8 $ NMOS pair
XMD2 dmp dmp dt1 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=8 $
XMD3 dd1 dd1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=8 $ mirror load
XMD4 dmp dd1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=8 $
XMD5 dt1 ig vss vss sg13_lv_nmos w=2u l=1u ng=1 m=32 $ 80 uA tail (32 units, was 40 uA): dmp recovers faster
XMD6 dd2 vprop dt2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=8 $ PMOS pair
XMD7 dmp dmp dt2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=8 $
XMD8 dd2 dd2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=8 $ mirror load
XMD9 dmp dd2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=8 $
XMD10 dt2 dbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=4 $ 80 uA tail, 4 x the diode below
XMDB dbp ig vss vss sg13_lv_nmos w=2u l=1u ng=1 m=8 $ 20 uA into the PMOS tail diode (was 10 uA)
XMDP dbp dbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1 $ PMOS tail-bias diode
* dummy's capacitance: a lone 0.5 mA for 100 ps moves dmp 50 mV on 1 pF; sn/sp carry that into vprop
XCD dmp vss cap_cmim w=25.8u l=25.8u $ 1 pF MIM, as before
XCDN vss dmp vss vss sg13_lv_nmos w=10u l=2u ng=1 m=40 $ MOS cap, 800 um2 of gate, inverted when dmp is high; l=2u keeps the channel RC short (estimate, tens of ps)
XCDP vdd dmp vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=40 $ MOS cap to vdd, inverted when dmp is low
*** hold: a PMOS pulls the source gate pd to vdd (within 20 mV while it takes the trimmed current),
* so the x12 source is off, and the copy with it, so the sink is off too
XMH pd holdb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 $ about 400 ohm: Vsg of the sources < 30 mV
XMHE pd en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 $ the same when disabled (the trimmed current is off then)
XIH1 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ hold inverter
XIH2 holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $
*** loop filter of the proportional path
XRP vprop vcm vss rppd w=1u l=46.4u b=0 $ Rp = 12 kohm, the bias's V/R rppd type and width
XCP vprop vss cap_cmim w=18.26u l=18.26u $ Cp = 0.5 pF: ripple pole 26 MHz with Rp
*** estimated wire loads (R19): plain capacitors until drawn
CWP vprop vss 15f $ wire: vprop from the pump to the VCO's proportional varactor, ~150 um
CWC vcm vss 10f $ wire: vcm from the bias to Rp, ~100 um

.ends cp_prop
