* vco: 6.4 GHz NMOS cross-coupled LC VCO, 4-bit binary MIM bank, integral and proportional varactors.
* Ports: tp, tn (the tank, to coil_vco and vco_buf); ct (out, the PMOS tail into coil_vco's centre tap); vint,
* vprop (in, the integral and proportional controls: 0.3 V to vdd - 0.3 V in use); b0..b3 (in, the band code);
* ib (in, 50 uA from the bias cell); en (in, low: no oscillation); vdd, vss.
* Timing budget: 5.8 to 7.0 GHz over the 16 bands at tt; the slow nodes (the AC-coupled varactor gates and their
* ladders) settle over tens of ns after the swing grows, which the benches' settled starts take (design review R31).
* Tank: coil_vco (1 nH diff, Q 11), its centre tap ct fed by a PMOS tail (3.2 mA), the NMOS pair's
* sources on vss: the tank's DC is the pair's Vgs, ~0.5 V, not vdd, so it swings ~0.05..0.95 V and no
* MOS terminal pair sees more than 1.48 V at ff_cold (benches/stress.py; design review R12, doc/failures.md). The
* swing is held by the pair going into triode at the trough (voltage
* limit near 0.45 V a side), so it cannot grow much at ff_cold; ~0.4 V a side at tt, ~0.25 V on band
* 15 at ss_hot. ~620 fF diff at 6.4 GHz.
* Band code b3..b0 = 1 switches its capacitors in: higher code, lower frequency (b0 the LSB).
* Frequency rises with vint and vprop (varactor gate AC-coupled from the tank, channel on the control:
* a higher control leaves less inversion, less C). en low pulls the tail's PMOS gate to vdd and the
* mirror's NMOS gate to vss: no oscillation.
* tt (benches/vco_tune.sp): 16 bands ~5.8..7.0 GHz, the 6.4 GHz band at code 7; figures in the README.
.subckt vco tp tn ct vint vprop b0 b1 b2 b3 ib en vdd vss
* The tank coil is its own cell: mystrobe_top wires coil_vco p=tp n=tn ct=ct (a leaf cell holds no cell).
*
* --- core: the tank's worst loss is ~3.8 mS (ss_hot, band 15, coil Q 10 at 5.55 GHz); 64u gives gm
* ~3x the loss at 1.6 mA a side in moderate inversion. Sources on vss: no tail headroom to spend.
XM1 tp tn vss vss sg13_lv_nmos w=64u l=0.13u ng=32 m=1 $ min L for least C per gm; 2 um fingers
XM2 tn tp vss vss sg13_lv_nmos w=64u l=0.13u ng=32 m=1 $ mirror of XM1
*
* --- PMOS tail into the centre tap: 62 x the 50 uA copy = 3.1 mA; long L for output resistance and
* low flicker upconversion. Its drain sits at ~0.5 V, so |Vds| ~0.7 V and every pair stays < 0.8 V.
XMT ct pg vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=62 $ 62 unit copies of XMPD: 3.1 mA (~3.2 mA with its larger Vsd), 3.9 mW
XMPD pg pg vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=1 $ PMOS diode for the 50 uA copy
XMC pg ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 $ 1:1 copy of the bias cell's 50 uA into the PMOS diode
XMD ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 $ diode for the 50 uA from the bias cell
XCG ib vss cap_cmim w=10u l=10u $ ~150 fF: filters the NMOS mirror gate
XCP pg vdd cap_cmim w=15u l=15u $ ~340 fF: the PMOS mirror's noise is filtered above ~100 MHz
XCT ct vss cap_cmim w=25u l=25u $ ~0.95 pF: holds the centre tap against the 2f common-mode current
*
* --- enable: en low shorts the NMOS mirror gate to vss and the PMOS tail gate to vdd
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ minimum inverter, static CMOS
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ minimum inverter, 2x for mobility
XMOFF ib enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ sinks 50 uA with ~50 mV on ib: copy off
XMPU pg en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ en low: tail gate at vdd, tail off
*
* --- varactors: NMOS in inversion mode, S/D on the control, bulk vss (rfmode=1), every gate
* AC-coupled from the tank and biased from a ladder, so no gate sits at the tank's DC.
* L=0.25u: Cmax/Cmin ~3 at Q ~10 (L=0.13u gives 1.7 at Q 25). A (vint) and P (vprop) share a gate
* node ga at vga = 0.88 vdd: their C-V step centres near vint ~0.6 V; ga peaks at vga + ~0.85 of the
* tank swing, 1.48 V at ff_cold (limit 1.6 V). B (vint) sits at vgb = 0.6 vdd, which moves its step
* ~0.3 V lower; together ~250 MHz/V over vint 0.3..vdd-0.3 on the 6.4 GHz band. The coupling caps
* (~4x the varactors' Cmax) keep ~70 % of their C swing: A and P are 1.35x the first cut's direct ones.
XVIA1 vint ga1 vint vss sg13_lv_nmos w=27u l=0.25u ng=27 m=1 rfmode=1 $ integral A, 1 um fingers
XVIA2 vint ga2 vint vss sg13_lv_nmos w=27u l=0.25u ng=27 m=1 rfmode=1 $ integral A, n side
XVP1 vprop ga1 vprop vss sg13_lv_nmos w=16u l=0.25u ng=16 m=1 rfmode=1 $ proportional, Kvp ~130 MHz/V at vcm
XVP2 vprop ga2 vprop vss sg13_lv_nmos w=16u l=0.25u ng=16 m=1 rfmode=1 $ proportional, n side
XCVA1 tp ga1 cap_cmim w=17u l=17u $ ~440 fF, ~4x A+P's largest C
XCVA2 tn ga2 cap_cmim w=17u l=17u $ n side
XRVA1 ga1 vga vss rppd w=0.5u l=16u b=0 $ ~8.5k: loss < 3 % of the tank's; corner ~40 MHz
XRVA2 ga2 vga vss rppd w=0.5u l=16u b=0 $ n side
XVIB1 vint gb1 vint vss sg13_lv_nmos w=24u l=0.25u ng=24 m=1 rfmode=1 $ integral B, 1 um fingers
XVIB2 vint gb2 vint vss sg13_lv_nmos w=24u l=0.25u ng=24 m=1 rfmode=1 $ integral B, n side
XCVB1 tp gb1 cap_cmim w=15u l=15u $ ~340 fF, ~4x B's largest C: B keeps ~2/3 of its C swing
XCVB2 tn gb2 cap_cmim w=15u l=15u $ n side
XRVB1 gb1 vgb vss rppd w=0.5u l=16u b=0 $ ~8.5k: loss < 3 % of the tank's; noise -113 dBc/Hz at 1 MHz
XRVB2 gb2 vgb vss rppd w=0.5u l=16u b=0 $ n side
* ladder vdd - 12 - vga - 28 - vgb - 60 - vss (um of 0.5u rppd, ~52k, 23 uA): vga 0.88, vgb 0.6 vdd
XRD1 vdd vga vss rppd w=0.5u l=12u b=0 $ top
XRD2 vga vgb vss rppd w=0.5u l=28u b=0 $ middle
XRD3 vgb vss vss rppd w=0.5u l=60u b=0 $ bottom
XCVA vga vss cap_cmim w=10u l=10u $ ~150 fF: common AC ground for the A/P bias resistors
XCVD vgb vss cap_cmim w=10u l=10u $ ~150 fF: common AC ground for the B bias resistors and the bank's off level
*
* --- fixed tank capacitance that lands the top band at ~7.0 GHz (split in layout for symmetry)
XCF tp tn cap_cmim w=13.55u l=13.55u $ ~277 fF differential
*
* --- 4-bit binary bank: tank - C - switch - C - tank; bottom plates biased by rppd to bbN, which is
* 0 V when the bit is on (switch Vgs = vdd) and vgb = 0.6 vdd when off: an off plate swings about
* 0.6 vdd (0.3..1.2 V at ff_cold), so its junctions stay reverse biased, the switch's Vgs stays <= 0
* and its Vdg < 1.3 V (the first cut biased off plates at vdd: 1.67 V against the gate, R12).
* The bit inverters' PMOS run from vgb: a static level with no current but leakage.
* LSB: C 4.88u x 4.88u (~36 fF a side, ~18 fF diff on, ~4 fF off): a ~14.3 fF step, ~75 MHz at
* 6.4 GHz; switch 16u: Ron ~40 ohm (vgs = vdd), branch Q ~40 at 6.4 GHz
XI0N bb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ bit inverter (bbN), static only
XI0P bb0 b0 vgb vgb sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ bit inverter, high level vgb
XS0 a0 b0 c0 vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1 $ LSB switch
XCA0 tp a0 cap_cmim w=4.88u l=4.88u $ LSB capacitor, p side
XCB0 tn c0 cap_cmim w=4.88u l=4.88u $ LSB capacitor, n side
XRA0 a0 bb0 vss rppd w=0.5u l=20u b=0 $ ~10k bias: loss < 1 % of the tank's
XRB0 c0 bb0 vss rppd w=0.5u l=20u b=0 $ ~10k bias
XI1N bb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ bit inverter
XI1P bb1 b1 vgb vgb sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ bit inverter
XS1 a1 b1 c1 vss sg13_lv_nmos w=16u l=0.13u ng=8 m=2 $ 2x LSB switch
XCA1 tp a1 cap_cmim w=4.88u l=9.76u $ 2x LSB capacitor
XCB1 tn c1 cap_cmim w=4.88u l=9.76u $ 2x LSB capacitor
XRA1 a1 bb1 vss rppd w=0.5u l=20u b=0 $ bias
XRB1 c1 bb1 vss rppd w=0.5u l=20u b=0 $ bias
XI2N bb2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ bit inverter
XI2P bb2 b2 vgb vgb sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ bit inverter
XS2 a2 b2 c2 vss sg13_lv_nmos w=16u l=0.13u ng=8 m=4 $ 4x LSB switch
XCA2 tp a2 cap_cmim w=9.76u l=9.76u $ 4x LSB capacitor
XCB2 tn c2 cap_cmim w=9.76u l=9.76u $ 4x LSB capacitor
XRA2 a2 bb2 vss rppd w=0.5u l=20u b=0 $ bias
XRB2 c2 bb2 vss rppd w=0.5u l=20u b=0 $ bias
XI3N bb3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ bit inverter
XI3P bb3 b3 vgb vgb sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ bit inverter
XS3 a3 b3 c3 vss sg13_lv_nmos w=16u l=0.13u ng=8 m=8 $ 8x LSB switch
XCA3 tp a3 cap_cmim w=9.76u l=19.52u $ 8x LSB capacitor
XCB3 tn c3 cap_cmim w=9.76u l=19.52u $ 8x LSB capacitor
XRA3 a3 bb3 vss rppd w=0.5u l=20u b=0 $ bias
XRB3 c3 bb3 vss rppd w=0.5u l=20u b=0 $ bias
*
* --- estimated wire loads (design review R19); a drawn VCO drops them
Cw_tp tp vss 10f $ wire: tank tp from the pair through the bank and varactors to the coil's p end (~100 um, top metal)
Cw_tn tn vss 10f $ wire: tank tn, matched
Cw_ct ct vss 5f $ wire: PMOS tail drain to the coil's centre tap (~50 um)
Cw_vint vint vss 20f $ wire: vint from cp_int's Ci (~200 um)
Cw_vprop vprop vss 20f $ wire: vprop from cp_prop's Rp/Cp (~200 um)
Cw_ib ib vss 10f $ wire: ib from the bias cell (~100 um)
Cw_ga1 ga1 vss 1f $ wire: coupling cap to the A and P varactors (~10 um)
Cw_ga2 ga2 vss 1f $ wire: n side, matched
Cw_gb1 gb1 vss 1f $ wire: coupling cap to the B varactor
Cw_gb2 gb2 vss 1f $ wire: n side, matched
Cw_b0 b0 vss 5f $ wire: band bit 0 from the logic (~50 um)
Cw_b1 b1 vss 5f $ wire: band bit 1
Cw_b2 b2 vss 5f $ wire: band bit 2
Cw_b3 b3 vss 5f $ wire: band bit 3
.ends vco
