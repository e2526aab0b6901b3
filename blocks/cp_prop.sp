* cp_prop: proportional charge pump of mystrobe with its Rp and Cp (IHP SG13G2, 1.2 V)
*
* Ip = 0.5 mA x (0.6 + 0.06 code), code = 8 t3 + 4 t2 + 2 t1 + t0 (code 7 = 0.51 mA, nominal).
* ib (50 uA, from the bias cell's V/R leg) sets a 2.5 uA unit; a trimmed NMOS mirror of 10 + code
* units (the code's segments switched by t0..t3 in series, so no inverters) feeds a PMOS diode; the
* main PMOS source is 12 of it, and a PMOS copy and an NMOS diode set the main NMOS sink to 12 of
* the same current. Ip then tracks ib ~ vcm/Rrppd, and Ip x Rp tracks only vdd (design review R3).
* Low-voltage cascodes with their gates at vcm give the ib diode and the trim segments the same
* drain voltage at every corner (without them Ip/ib moved +12 % at ff_cold).
* Current steering: the sources run all the time and up/dn steer them between vprop and vcm; vprop
* stays within vcm +- 0.2 V in lock, so the sources' drains barely move at an edge. No servo: the
* proportional pump's mismatch only shifts vprop's mean, which the integral path absorbs. The
* steered-off current returns to vcm: the bias's vcm tap takes the pump's up/dn difference (a few
* per cent of Ip, 10 to 25 uA) as well as Rp's current.
* hold = 1: the PMOS gate is pulled to vdd, so neither source runs; Rp ties vprop to vcm. The
* reference keeps running, so only the source gate (about 2 pF) resettles after hold falls.
* 24 MOS devices, Rp, Cp; 0.78 mW at tt, code 7 (ib included).
* Loads on the PFD: up and upb each drive PMOS w=32u l=0.13u; dn and dnb each NMOS w=16u l=0.13u.

.subckt cp_prop up upb dn dnb t0 t1 t2 t3 hold vcm ib vprop vdd vss

*** reference: ib (50 uA) into 20 unit NMOS (w=2u l=1u, 2.5 uA each; long for a steady ratio)
* low-voltage cascodes (gates at vcm) hold the diode's and the segments' drains alike, near 0.2 V,
* whatever the PMOS diode's Vsg does with corner
XMC0 ib vcm r0 vss sg13_lv_nmos w=16u l=0.5u ng=1 m=1 $ cascode of the ib diode
XMN0 r0 ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=20 $ ib diode, 20 units of 2.5 uA
* trimmed mirror: 10 units always, 1/2/4/8 more by t0..t3
XMR0 pc ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=10 $ base 0.6 x: 10 units
XMR1 r1 ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1 $ t0: 1 unit (0.06 x)
XMR2 r2 ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=2 $ t1: 2 units
XMR3 r3 ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=4 $ t2: 4 units
XMR4 r4 ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=8 $ t3: 8 units
XMW1 pc t0 r1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ segment switches: drop < 5 mV
XMW2 pc t1 r2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 $
XMW3 pc t2 r3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 $
XMW4 pc t3 r4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 $
XMC1 pd vcm pc vss sg13_lv_nmos w=16u l=0.5u ng=1 m=1 $ cascode of the segments (17/20 of ib at code 7)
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
XMS2 sp up vcm vdd sg13_lv_pmos w=32u l=0.13u ng=8 m=1 $ up off: source to vcm
XMS3 vprop dn sn vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1 $ dn: vprop to sink
XMS4 vcm dnb sn vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1 $ dn off: vcm to sink
*** hold: a PMOS pulls the source gate pd to vdd (within 20 mV while it takes the trimmed current),
* so the x12 source is off, and the copy with it, so the sink is off too
XMH pd holdb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 $ about 400 ohm: Vsg of the sources < 30 mV
XIH1 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ hold inverter
XIH2 holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $
*** loop filter of the proportional path
XRP vprop vcm vss rppd w=1u l=46.4u b=0 $ Rp = 12 kohm, the bias's V/R rppd type and width
XCP vprop vss cap_cmim w=18.26u l=18.26u $ Cp = 0.5 pF: ripple pole 26 MHz with Rp

.ends cp_prop
