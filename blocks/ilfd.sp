* ilfd: direct-injection divide-by-2 ILFD with modified inductive peaking, 6.4 GHz in, 3.2 GHz out.
* Reference: "Modified Inductive Peaking Direct Injection ILFD With Multi-Coupled Coils" (Mahalingam,
* Ma, Yeo, Lim), section II; injection saturation: the reference paper on an ultra-low-power millimetre-
* wave ILFD with transformer feedback and transformer distribution (its stored text carries no title),
* section II, "Injection-saturation phenomenon".
* Ports: op, on (the tank: out to both converters); injp, injn (in, from vco_buf); ljp, ljn, l2p, l2n (to
* coil_ilfd's injection gap and L2); c0..c3 (in, the ILFD code); vint (in, the varactor's control, shared with the
* VCO); ib (in, 50 uA from the bias cell); en (in, low: off); vdd, vss.
* Timing budget: 6.4 GHz in, 3.2 GHz out (2.8 to 3.5 GHz over the bands); its input lock range must cover a VCO
* band with 40 MHz to spare at each edge (row ilfd_margin), and a start from rest must end in the intended mode.
*
* Core: complementary cross-coupled pairs on the tank op/on (coil_ilfd's L1, no centre tap), NMOS tail
* 44 x ib = 2.2 mA; the tank common mode is vdd - Vsg(PMOS), ~0.68 V at DC and ~0.77 V oscillating (tt).
* Injection: one PMOS (gate from injn) across the gap ljp-ljn of the peaking coil L_inj, which coil_ilfd
* puts in series with the tank (op - L_inj/2 - ljp, ljn - L_inj/2 - on). It conducts on the troughs of
* injn, so the gap conductance g(t) is modulated at 2 f_out and mixes with the gap voltage into a
* current at f_out (the reference's drain-pumped mixer, its eq. (2)). Its gate is AC-coupled (cap_cmim)
* and biased by a replica of the injector at the tank common mode, one Vsg at 0.5 uA/um below it
* (design review R4, R15). No NMOS injector: its gate would sit a threshold above the common mode plus the body
* effect, leaving its replica no headroom and peaking near the kit's limit with the drive (R12, R15,
* doc/failures.md). injp sees a matched dummy load. Measured (ideal 0.35 V drive into the real buffer, code 7, vint 0.6 V, 100 ns
* input chirps, varactor gate then at vdd; exploratory, not committed): input lock range 1027 / 764 / 1062 MHz at tt / ss_hot /
* ff_cold, the replica's sink 0.33 / 0.25 / 0.42 V above vss.
* Bank: 4-bit binary cap_cmim + NMOS switches on L2, stacked over L1 (k13 = 0.7): c3..c0 = 1 adds C
* on L2, so L1,eff = L1 (1 + k13^2 x/(1-x)), x = w^2 L2 C2 (the reference's eq. (4)), rises and the
* frequency falls, ~50 MHz a code at the output. Varactor: NMOS (rfmode=1), channel on vint, gate
* AC-coupled from the tank and held at 0.88 vdd as the VCO's integral varactor A: rising vint raises f.
* en low pulls the ib diode to vss: tail and replica off, the tank rests near vdd.
* Layout: the core is drawn (layout/ilfd.py, `make layout`) and signed off alone by signoff/ilfd.toml. Every
* bench simulates Magic's capacitance-only extraction of it (signoff/mystrobe.toml's [[cell]] ilfd), which takes
* the place of estimated wire loads (design review R19): this netlist carries none, since LVS refuses ideal
* elements.
*
* Peaking coil, re-derived for this tank (the reference starts from k12 = 0.6, L_inj/L1,eff = 2.2):
* 1. Gap gain. The reference's eq. (3) adds to the transformer ratio a resonance of L_inj with C_T;
*    here the gap sees only the injectors (~20 fF), so w^2 (L_inj+M)(L1,eff+M) C_T << L1,eff+L_inj+M
*    and the gain is the transformer's: B = V(ljp,ljn)/V(op,on) ~ 1 + k12 sqrt(L_inj/L1,eff), plus
*    the part of L2's current that links L_inj. Measured (coil_ilfd alone, 0.78 pF on L2 as at code 7,
*    3.2 GHz): B = 1.64 for L1 = 2.5 nH, L1,eff = 3.4 nH, L_inj = 2.6 nH, k12 = 0.6.
* 2. Range and loss. Referred to the tank the mixer current is B^2 g2 V/2 (g2: the 2f part of the
*    gap conductance), and the injectors' mean conductance g0 loads the tank as B^2 g0. Adler's range
*    (w/2Q)(I_inj/I_osc) with Q = w C_T/G_T then gives dw ~ B^2 g2/(4 C_T): range and loss both grow as
*    B^2, whatever Q is; the peaking only saves injector width, which at 3.2 GHz (tank ~1.6 pF a side)
*    costs little capacitance. So B trades lock range for swing (the injection saturation of the
*    second reference: the tank's Q falls as the injectors conduct more).
* 3. Measured on the first cut (NMOS + PMOS injectors) at tt, code 7, vint 0.6 V, ideal 0.42 V drive, in
*    200 ns input chirps (exploratory decks, not committed):
*      B 1.44 (L_inj 1.2 nH):  input lock range 522 MHz, single-ended swing 0.37 V
*      B 1.64 (L_inj 2.6 nH):  788 MHz, 0.33 V        B 1.85 (L_inj 4.5 nH): 990 MHz, 0.29 V
*    and at equal B = 1.64: k12 0.45 / 0.6 / 0.75 (L_inj 4.6 / 2.6 / 1.66 nH) give 737 / 788 / 774 MHz:
*    the coupling matters little once B is set (the reference's Fig. 3 trend, eta rising with k12 and
*    L_inj/L1,eff, is the rise of B). The reference's 2.2 with k12 = 0.6 is B ~ 1.9 here: the gap nodes
*    then swing +-0.6 V about 0.74 V, to within ~0.1 V of vss, and the swing drops 12 %.
* 4. Need: range >= band width + 2 x 40 MHz + 2 x tracking + one code step ~ 135 + 80 + 40 + 100 MHz.
*    Chosen: k12 = 0.6, L_inj = 2.6 nH, L_inj/L1,eff = 0.76 (0.95 ... 0.6 from code 0 to 15), B = 1.64:
*    ~1 GHz input range with the real buffer at tt, room for the corners, swing 0.33 V a side.
.subckt ilfd op on injp injn ljp ljn l2p l2n c0 c1 c2 c3 vint ib en vdd vss
*
* --- bias: diode for ib (50 uA) and enable
XMD ib ib vss vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1 $ diode for the 50 uA: W/L 16 keeps the tail's Vdsat ~0.1 V
XCG ib vss cap_cmim w=10u l=10u $ ~150 fF: filters the mirror gate
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ minimum inverter, static
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ minimum inverter, 2x for mobility
XMOFF ib enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ en low: sinks the 50 uA at ~50 mV, all off
*
* --- core
XMT cs ib vss vss sg13_lv_nmos w=8u l=0.5u ng=2 m=44 $ tail: 44 copies of the diode = 2.2 mA, 0.32 V swing a side
XMN1 op on cs vss sg13_lv_nmos w=60u l=0.13u ng=30 m=1 $ NMOS pair: wide, so Vgs ~0.55 V at 1.1 mA leaves the tail ~0.1 V
XMN2 on op cs vss sg13_lv_nmos w=60u l=0.13u ng=30 m=1 $ mirror of XMN1
XMP1 op on vdd vdd sg13_lv_pmos w=160u l=0.13u ng=80 m=1 $ PMOS pair: Vsg ~0.5 V at 1.1 mA puts the tank CM near 0.7 V
XMP2 on op vdd vdd sg13_lv_pmos w=160u l=0.13u ng=80 m=1 $ mirror of XMP1
*
* --- injector across the peaking gap (design review R4, R12, R15): one PMOS, gate from injn.
* An NMOS injector would need its gate a threshold above the tank common mode: ~1.15 V with the body
* effect, so no current source above it keeps 0.2 V at vdd 1.14 V, and its gate peaked at 1.67 V (R12).
* The PMOS injector's gate sits a threshold below the common mode, ~0.3 V, with its sink below it.
XMIP ljp gp ljn vdd sg13_lv_pmos w=24u l=0.13u ng=12 m=1 $ injector: conducts at the troughs of injn, 2f pumped
XCIP injn gp cap_cmim w=10u l=10u $ ~150 fF vs ~25 fF of gate: ~85 % of the drive reaches it
XRIP gp gpb vss rppd w=0.5u l=40u b=0 $ ~21k: corner ~50 MHz, far below 6.4 GHz
* matched load on injp: the buffer sees equal loads a side
XCIN injp gd cap_cmim w=10u l=10u $ as XCIP
XRID gd gpb vss rppd w=0.5u l=40u b=0 $ as XRIP
XMID cmx gd cmx vdd sg13_lv_pmos w=24u l=0.13u ng=12 m=1 $ dummy injector: same gate, S/D at the common mode
*
* --- injection bias: replica of the injector at the tank common mode (R15)
* cmx senses the tank CM; a PMOS replica diode from cmx sinks 4 uA into an NMOS mirror, so gpb sits one
* replica Vsg (~0.46 V at 0.5 uA/um) below the CM and the sink keeps >= 0.2 V. A matched PMOS source
* puts the same 4 uA into cmx, so the sense carries no net current.
XRCP op cmx vss rppd w=0.5u l=40u b=0 $ ~21k CM sense: 42k diff across the ~750 ohm tank
XRCN on cmx vss rppd w=0.5u l=40u b=0 $ ~21k CM sense
XCCM cmx vss cap_cmim w=10u l=10u $ ~150 fF: removes the 2f common-mode ripple from the sense
XMRP cmx gpb gpb vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1 $ replica of a third of XMIP: 0.5 uA/um
XMNS gpb ib vss vss sg13_lv_nmos w=0.64u l=0.5u ng=1 m=1 $ 1/12.5 of the ib diode: sinks 4 uA
XMRS pd ib vss vss sg13_lv_nmos w=0.64u l=0.5u ng=1 m=1 $ 4 uA for the PMOS feed
XMPD pd pd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 $ PMOS diode of that copy
XMPF cmx pd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 $ 1:1 feed into cmx: ~0.4 V across it
XCPB gpb vss cap_cmim w=6u l=6u $ ~54 fF: quiet bias node
XCPD pd vdd cap_cmim w=4u l=4u $ ~25 fF: quiet mirror gate
*
* --- vint varactor, AC-coupled, gate at vgv = 0.88 vdd as the VCO's integral varactor A (its ladder),
* so the two C-V steps sit alike in vint (R5) and the gate peaks at vgv + the tank swing, ~1.5 V at
* ff_cold, not vdd + swing (R12)
XCV1 op gv1 cap_cmim w=20u l=20u $ ~600 fF coupling: ~3x the varactor's Cmax
XCV2 on gv2 cap_cmim w=20u l=20u $ ~600 fF
XRV1 gv1 vgv vss rppd w=0.5u l=40u b=0 $ ~21k: DC bias only
XRV2 gv2 vgv vss rppd w=0.5u l=40u b=0 $ ~21k
XRG1 vdd vgv vss rppd w=0.5u l=12u b=0 $ ladder top ~6.4k
XRG2 vgv vss vss rppd w=0.5u l=88u b=0 $ ladder bottom ~47k: vgv = 0.88 vdd, 22 uA
XCGV vgv vss cap_cmim w=10u l=10u $ ~150 fF: common AC ground of the two gate resistors
XV1 vint gv1 vint vss sg13_lv_nmos w=56u l=0.25u ng=56 m=1 rfmode=1 $ ~2 % over vint 0.3..0.9 V, as the VCO's ~135 MHz a band
XV2 vint gv2 vint vss sg13_lv_nmos w=56u l=0.25u ng=56 m=1 rfmode=1 $ n side
*
* --- fixed primary capacitance
XCF op on cap_cmim w=15.6u l=15.6u $ ~365 fF diff: code 0 at ~3.57 GHz (VCO top 7.05 GHz / 2)
*
* --- L2 DC reference (L2 is DC-continuous, its plates are not)
XRL2P l2p vss vss rppd w=0.5u l=40u b=0 $ ~21k, no AC load worth noting
XRL2N l2n vss vss rppd w=0.5u l=40u b=0 $ ~21k
*
* --- 4-bit bank on L2: l2p - C - switch - C - l2n; plates at 0 V when on, vdd when off
* LSB: 10u x 13u (~195 fF a side, ~98 fF diff); switch 40u: Ron ~20 ohm; ~50 MHz a code at the output
XI0N bb0 c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ bit inverter, static
XI0P bb0 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ bit inverter
XS0 a0 c0 b0 vss sg13_lv_nmos w=40u l=0.13u ng=20 m=1 $ LSB switch
XCA0 l2p a0 cap_cmim w=10u l=13u $ LSB cap p side
XCB0 l2n b0 cap_cmim w=10u l=13u $ LSB cap n side
XRA0 a0 bb0 vss rppd w=0.5u l=20u b=0 $ ~10k plate bias
XRB0 b0 bb0 vss rppd w=0.5u l=20u b=0 $ ~10k plate bias
XI1N bb1 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ bit inverter
XI1P bb1 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ bit inverter
XS1 a1 c1 b1 vss sg13_lv_nmos w=40u l=0.13u ng=20 m=2 $ 2x LSB switch
XCA1 l2p a1 cap_cmim w=10u l=26u $ 2x LSB cap
XCB1 l2n b1 cap_cmim w=10u l=26u $ 2x LSB cap
XRA1 a1 bb1 vss rppd w=0.5u l=20u b=0 $ plate bias
XRB1 b1 bb1 vss rppd w=0.5u l=20u b=0 $ plate bias
XI2N bb2 c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ bit inverter
XI2P bb2 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ bit inverter
XS2 a2 c2 b2 vss sg13_lv_nmos w=40u l=0.13u ng=20 m=4 $ 4x LSB switch
XCA2 l2p a2 cap_cmim w=20u l=26u $ 4x LSB cap
XCB2 l2n b2 cap_cmim w=20u l=26u $ 4x LSB cap
XRA2 a2 bb2 vss rppd w=0.5u l=20u b=0 $ plate bias
XRB2 b2 bb2 vss rppd w=0.5u l=20u b=0 $ plate bias
XI3N bb3 c3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ bit inverter
XI3P bb3 c3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ bit inverter
XS3 a3 c3 b3 vss sg13_lv_nmos w=40u l=0.13u ng=20 m=8 $ 8x LSB switch
XCA3 l2p a3 cap_cmim w=20u l=52u $ 8x LSB cap
XCB3 l2n b3 cap_cmim w=20u l=52u $ 8x LSB cap
XRA3 a3 bb3 vss rppd w=0.5u l=20u b=0 $ plate bias
XRB3 b3 bb3 vss rppd w=0.5u l=20u b=0 $ plate bias
*
* --- wire loads: the core is drawn (layout/ilfd.py); its extracted netlist carries its wiring, so the
* estimated wire loads of design review R19 are gone from this schematic (LVS refuses ideal elements)
.ends ilfd
