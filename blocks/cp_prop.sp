* cp_prop: proportional charge pump of mystrobe with its Rp and Cp (IHP SG13G2, 1.2 V)
*
* Ip = 0.5 mA x (0.6 + 0.06 code), code = 8 t3 + 4 t2 + 2 t1 + t0 (code 7 = 0.51 mA, nominal).
* ib (50 uA, from the bias cell's V/R leg) sets a 2.5 uA unit; a trimmed NMOS mirror of 10 + code
* units (the code's segments switched by t0..t3 in series, so no inverters) feeds a PMOS diode; the
* main PMOS source is 12 of it, and a PMOS copy and an NMOS diode set the main NMOS sink to 12 of
* the same current. Ip then tracks ib ~ (vdd/2)/Rrppd, and Ip x Rp tracks only vdd (design review R3).
* Low-voltage cascodes with their gates at vcas (the bias cell's own tap, vdd/2, design review R14)
* give the ib diode and the trim segments the same drain voltage at every corner.
* Current steering: the sources run all the time and up/dn steer them between vprop and a dummy node
* dmp that a unity-gain amplifier holds at vprop (as cp_int's amplifier B), so the sources' drains
* barely move at an edge and the steered-off current (the source-sink difference, a few per cent of
* Ip) goes into the amplifier, not into vcm (design review R14): vcm carries only Rp's current.
* No servo: the proportional pump's mismatch only shifts vprop's mean, which the integral path absorbs.
* hold = 1 or en = 0: the PMOS gate pd is pulled to vdd, so neither source runs; Rp ties vprop to vcm.
* en = 0 also opens the ib input and grounds the NMOS gate line, so the bias's current, the mirrors
* and the amplifier are off: no static current beyond leakage (design review R18).
* Loads on the PFD: up and upb each drive PMOS w=32u l=0.13u; dn and dnb each NMOS w=16u l=0.13u.
* Wire loads (R19, estimates until drawn): vprop's route to the VCO's proportional varactor, vcm's
* from the bias.
* 42 MOS devices, Rp, Cp, the dummy's cap; 0.91 mW at tt, code 7, ib included (pump_tr).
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
XMPD pd pd vdd vdd sg13_lv_pmos w=20u l=0.8u ng=1 m=1 $ PMOS diode, the source unit
XMP1 sp pd vdd vdd sg13_lv_pmos w=20u l=0.8u ng=1 m=12 $ main source, 12 x (0.3 to 0.75 mA)
XMPC nd pd vdd vdd sg13_lv_pmos w=20u l=0.8u ng=1 m=1 $ copy for the sink side
* NMOS unit at Vgs about 0.5 V, near the sink's Vds with vprop at vcm, Vdsat well under 0.35 V
XMND nd nd vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1 $ NMOS diode, the sink unit
XMN1 sn nd vss vss sg13_lv_nmos w=4u l=1u ng=1 m=12 $ main sink, 12 x the copy
*** steering switches: minimum length; sized for 0.75 mA at code 15 with the drains near vcm
XMS1 sp upb vprop vdd sg13_lv_pmos w=32u l=0.13u ng=8 m=1 $ up: source to vprop
XMS2 sp up dmp vdd sg13_lv_pmos w=32u l=0.13u ng=8 m=1 $ up off: source to the dummy
XMS3 vprop dn sn vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1 $ dn: vprop to sink
XMS4 dmp dnb sn vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1 $ dn off: dummy to sink
*** amplifier D: unity-gain buffer, vprop (+) to dmp; takes the sources' difference (4 to 8 % of Ip
*** at code 7). As cp_int's amplifier B: an NMOS and a PMOS pair with their outputs tied cover vprop
*** 0.3 .. 0.9 V; 40 uA tails (16 units). The main source's and sink's output resistance loads dmp, so
*** the follower's loop gain is modest: dmp stays within 37 / 41 / 50 mV of vprop (tt / ss_hot /
*** ff_cold) over vprop = vcm +- 0.2 V with both currents on it (pump_dc dmp_mv; 20 uA tails gave
*** 60 / 64 / 94 mV). One pole at dmp (1 pF), so no compensation
XMD1 dd1 vprop dt1 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=8 $ NMOS pair
XMD2 dmp dmp dt1 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=8 $
XMD3 dd1 dd1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=8 $ mirror load
XMD4 dmp dd1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=8 $
XMD5 dt1 ig vss vss sg13_lv_nmos w=2u l=1u ng=1 m=16 $ 40 uA tail (16 units)
XMD6 dd2 vprop dt2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=8 $ PMOS pair
XMD7 dmp dmp dt2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=8 $
XMD8 dd2 dd2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=8 $ mirror load
XMD9 dmp dd2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=8 $
XMD10 dt2 dbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=4 $ 40 uA tail, 4 x the diode below
XMDB dbp ig vss vss sg13_lv_nmos w=2u l=1u ng=1 m=4 $ 10 uA into the PMOS tail diode
XMDP dbp dbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1 $ PMOS tail-bias diode
XCD dmp vss cap_cmim w=25.8u l=25.8u $ 1 pF on the dummy: a lone 0.5 mA, 30 ps pulse moves it 15 mV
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
