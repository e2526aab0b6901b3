* cp_int: integral charge pump of mystrobe, Ii = 80 uA into Ci = 30 pF (IHP SG13G2, 1.2 V)
* Ports: up, upb, dn, dnb (in, the PFD's pulses and complements); hold (in, high: the pump cut from vint and
* vint tied to a tap); tsel1, tsel0 (in, the tap: 00 vmid, 01 vlo, 10 and 11 vhi); vmid, vlo, vhi (in, the bias
* cell's taps); ib (in, 20 uA from the bias cell, 0.6 beta multiplier and 0.4 V/R leg); vint (out, Ci's node:
* the VCO's and the ILFD's varactors); en (in, low: off, vint tied as in hold); vdd, vss.
* Timing budget: one pulse pair a 5 ns reference cycle (the steering switches at minimum length for 80 ps
* pulses); the servo settles a 20 mV step of vint in 50 to 100 ns; a lone up or dn held for long drives the dummy
* to a rail, from which amplifier B takes some 30 ns (so the PFD is held in reset while hold is high).
*
* Current-steering pump (design review R2). The PMOS source and NMOS sink run all the time; up/dn
* (with upb/dnb, time-aligned) only steer them between the output po and a dummy node that
* amplifier B holds at vint, so the sources' drains never jump and no charge is shared at an edge.
* A replica branch (1/4 scale: the same unit devices, m=1 against m=4, switches held on) has its
* midpoint vrep held at vint by amplifier A, which servoes the PMOS source gate vgp: the PMOS then
* sources what the NMOS sinks at the drain voltages that vint sets, so |Iup - Idn|/I stays within
* a few per cent over vint 0.3 V to vdd - 0.3 V. Both amplifiers see inputs from 0.3 V to 0.96 V,
* so each is an NMOS-input and a PMOS-input five-transistor OTA with their outputs tied (the NMOS
* half works above about 0.4 V, the PMOS half below about 0.7 V).
* hold = 1 (design review R7): a transmission gate cuts po from vint while bias, replica and servo
* stay settled (no step at release); vint is tied through a second transmission gate to vmid
* (tsel1 tsel0 = 00), vlo (01) or vhi (10; 11 also gives vhi). hold = 0: the tie is open.
* The PFD should be held in reset (up = dn = 0) while hold is high: a lone up or dn held for long
* drives the dummy to a rail, which amplifier B then takes some 30 ns to recover.
* ib takes 20 uA from the bias cell: 0.4 of cp_prop's ib, made the same way (0.6 beta multiplier, 0.4 V/R leg).
* 55 MOS devices, Ci (three MIM units), three small MIM caps, one rppd and a wire capacitor; 0.19 mW at
* tt (ib included; pump_tr).
* The servo settles a 20 mV step of vint in 50 to 100 ns, well damped, at every corner.
* en = 0 (design review R18): the ib input is opened and the NMOS gate line grounded, so the bias's
* current, the mirrors, the replica and both amplifiers are off (the PMOS tails' gate line vbp is pulled
* to vdd); the sources' gate vgp is left to the idle amplifier, since with the sinks off the sources have
* no path (a pull-up on vgp drove 25 uA back through amplifier A's PMOS pair); po is cut from vint and vint is tied to its tap as in hold: no static current beyond leakage.
* Loads on the PFD: up and upb each drive PMOS w=4u l=0.13u; dn and dnb each NMOS w=8u l=0.13u.
* Wire loads (R19, estimates until drawn): vint's route to the VCO's and the ILFD's varactors.

.subckt cp_int up upb dn dnb hold tsel1 tsel0 vmid vlo vhi ib vint en vdd vss

*** bias: ib (20 uA) into a diode; the unit NMOS w=16u l=2u carries 20 uA in weak inversion, long
*** for a flat Ii over vint (drain-induced change under 6 % from 0.25 V to 0.9 V)
*** (the diode's gate line is ig; ib reaches it through the enable switch)
XMEI ib en ig vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 $ ib input switch: ~10 mV at 20 uA, outside the mirror
XMEG ig enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ gate line to vss when disabled
XMEB vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ PMOS tail gate line to vdd when disabled (else the tails leak ~25 uA)
XIE1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ en inverter
XIE2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $
XMN0 ig ig vss vss sg13_lv_nmos w=16u l=2u ng=1 m=1 $ ib diode, the unit for every NMOS mirror
XMNB vbp ig vss vss sg13_lv_nmos w=8u l=2u ng=1 m=1 $ 10 uA for the PMOS tail bias
XMPB vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 $ PMOS tail-bias diode, 10 uA (unit 2.5 uA/um)

*** main pump: 80 uA, four units; low Vdsat so 0.25 V of headroom holds each
XMN1 sn ig vss vss sg13_lv_nmos w=16u l=2u ng=1 m=4 $ main sink, 4 x 20 uA
XMP1 sp vgp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=1 m=4 $ main source, 4 x 20 uA at Vsg about 0.53 V
* steering switches: minimum length for 80 ps pulses; they cascode the source at the far end of vint
XMS1 sp upb po vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=4 $ up: source to the output
XMS2 sp up dum vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=4 $ up off: source to dummy
XMS3 po dn sn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4 $ dn: output to sink; 2u: the dn pulse's charge meets the up pulse's at the PFD's edges (R46)
XMS4 dum dnb sn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4 $ dn off: dummy to sink, as XMS3

*** replica: 20 uA, one unit of each main device, switches held on
XMP2 rp vgp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=1 m=1 $ replica source, 1/4 of main
XMS5 rp vss vrep vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ replica of the on up switch
XMS6 vrep vdd rn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ replica of the on dn switch (one unit of XMS3)
XMN2 rn ig vss vss sg13_lv_nmos w=16u l=2u ng=1 m=1 $ replica sink, 1/4 of main
* servo compensation: vrep is a high-impedance node (two current sources) and so a second low pole;
* a Miller cap across the replica PMOS (gate vgp, drain side vrep) splits the two poles, and Rz
* (about 1/gm of the replica source) moves its right-half-plane zero out
XCM vgp vz cap_cmim w=18.26u l=18.26u $ Cm = 0.5 pF
XRZ vz vrep vss rppd w=1u l=12.4u b=0 $ Rz = 3.3 kohm
XCA vgp vdd cap_cmim w=36.5u l=36.5u $ 2 pF from vgp to vdd: a quiet source gate

*** amplifier A: vrep (+) against vint (-), out vgp; vrep up -> vgp up -> less source current
XMA1 ad1 vrep at1 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 $ NMOS pair, works for inputs above 0.4 V
XMA2 vgp vint at1 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 $
XMA3 ad1 ad1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 $ mirror load of the NMOS pair
XMA4 vgp ad1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 $
XMA5 at1 ig vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1 $ 5 uA tail
XMA6 ad2 vrep at2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 $ PMOS pair, works for inputs below 0.7 V
XMA7 vgp vint at2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 $
XMA8 ad2 ad2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 $ mirror load of the PMOS pair
XMA9 vgp ad2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 $
XMA10 at2 vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 $ 5 uA tail

*** amplifier B: unity-gain buffer, vint (+) to dum; sinks or sources the main sources' difference
XMB1 bd1 vint bt1 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2 $ NMOS pair
XMB2 dum dum bt1 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2 $
XMB3 bd1 bd1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=2 $ mirror load
XMB4 dum bd1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=2 $
XMB5 bt1 ig vss vss sg13_lv_nmos w=8u l=2u ng=1 m=1 $ 10 uA tail
XMB6 bd2 vint bt2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2 $ PMOS pair
XMB7 dum dum bt2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2 $
XMB8 bd2 bd2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=2 $ mirror load
XMB9 dum bd2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=2 $
XMB10 bt2 vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 $ 10 uA tail
* the dummy moves 80 uA x 100 ps / 0.5 pF = 16 mV in a lone up or dn pulse
XCB dum vss cap_cmim w=18.26u l=18.26u $ 0.5 pF on the dummy

*** integrating capacitor: Ci = 30 pF, three 10 pF units (1.5 fF/um^2). The VCO's Kvi falls about 2.7 : 1 over
* the lock vints a band search can leave (150 to 415 MHz/V, 0.45 to 0.75 V), and the trim holds Kp only; with
* 30 pF the integral path's zero Ki/(2 pi Kp) lies at 90 to 290 kHz, 17 to 54 times below the 5 MHz crossover,
* so Kvi moves the bandwidth little: 4.68 to 5.87 MHz over every band the search can take at the three corners
* (design review R41; doc/failures.md). Ci, not Ii, so that the pump's current, matching and switches (the
* PFD's load) stay as they are; 40 pF would add 0.08 MHz of room for a third more area
XCI1 vint vss cap_cmim w=81.65u l=81.65u $ Ci unit 1, 10 pF
XCI2 vint vss cap_cmim w=81.65u l=81.65u $ Ci unit 2, 10 pF
XCI3 vint vss cap_cmim w=81.65u l=81.65u $ Ci unit 3, 10 pF
*** estimated wire loads (R19): plain capacitors until drawn
CWI vint vss 30f $ wire: vint from the pump to the VCO's and the ILFD's varactors, ~300 um

*** hold: the pump's output po is cut from vint; bias, replica and servo stay settled, so the pump
* resumes at once when hold falls (no vgp recovery, no vint step); about 300 ohm in series with a
* current source costs only 24 mV of headroom at the ends of vint
XMH1 po hb vint vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1 $ output gate, NMOS (strong at low vint)
XMH2 po h vint vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1 $ output gate, PMOS (strong at high vint)
* hb = nor(hold, enb): low in hold or when disabled; h = not hb drives the gates that hold drove
XIH1 hb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ nor: hold pulls hb low
XIH3 hb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ nor: disabled pulls hb low
XIH2 hn hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ nor pull-up, series pair
XIH4 hb enb hn vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $
XIH5 h hb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ h = not hb
XIH6 h hb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $
XIT1 t1b tsel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ tsel1 inverter
XIT2 t1b tsel1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $

*** tie: vint -> tg (hold) -> tn -> tap, under about 1.5 kohm in all: from ideal taps, Ci goes from 0.9 V
* to within 5 mV of vmid in 98 ns (180 ns at ss_hot), from the bias cell's taps (2.1 kohm more) in 420 ns
* (590 ns); the search's first measurement after a restart starts 100 ns in and only sorts bands 300 MHz or
* more apart, its last at 1.3 us; off, all leak under 1.2 nA into vint
XMT1 vint h tn vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1 $ hold transmission gate, NMOS
XMT2 vint hb tn vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1 $ hold transmission gate, PMOS
* vlo (0.3 V) passes through NMOS alone: on for tsel = 01 only
XMT3 tn tsel0 tl vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1 $ tsel0 = 1
XMT4 tl t1b vlo vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1 $ and tsel1 = 0
* vhi (vdd - 0.3 V) passes through PMOS alone: on for tsel = 10 (and 11)
XMT5 tn t1b vhi vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1 $ tsel1 = 1
* vmid through PMOS alone, on for tsel = 00; their own n-well sits at vmid, so no body effect and
* Vsg = vmid, only 0.1 to 0.2 V of overdrive: 40u each keeps the pair under 1 kohm at ss_hot
XMT6 tn tsel0 tq vmid sg13_lv_pmos w=40u l=0.13u ng=8 m=1 $ tsel0 = 0
XMT7 tq tsel1 vmid vmid sg13_lv_pmos w=40u l=0.13u ng=8 m=1 $ and tsel1 = 0

.ends cp_int
