* vco: 6.4 GHz NMOS cross-coupled LC VCO, 4-bit binary MIM bank, integral and proportional varactors.
* Tank: coil_vco (1 nH diff, Q 11) centre-tapped to vdd, so tp/tn sit at vdd and swing 0.3..0.42 V
* peak a side at 3.2 mA (current-limited; 0.24 V on band 15 at ss_hot). ~620 fF diff at 6.4 GHz.
* Band code b3..b0 = 1 switches its capacitors in: higher code, lower frequency (b0 the LSB).
* Frequency rises with vint and vprop (varactor gate on the tank, channel on the control: a higher
* control leaves less inversion, less C). en low pulls the tail mirror's gate to vss: no oscillation.
* tt (benches/vco_tune.sp): 5.77..7.08 GHz over 16 bands, >= 52 % overlap, 4.0 mW with its ib.
.subckt vco tp tn vint vprop b0 b1 b2 b3 ib en vdd vss
* The tank coil is its own cell: mystrobe_top wires coil_vco p=tp n=tn ct=vdd (a leaf cell holds no cell).
*
* --- core: the tank's worst loss is ~3.8 mS (ss_hot, band 15, coil Q 10 at 5.55 GHz); 24u stalled
* there, so 64u: moderate inversion at 1.6 mA, gm ~3x the loss, and current-limited swing
XM1 tp tn cs vss sg13_lv_nmos w=64u l=0.13u ng=32 m=1 $ min L for least C per gm; 2 um fingers
XM2 tn tp cs vss sg13_lv_nmos w=64u l=0.13u ng=32 m=1 $ mirror of XM1
*
* --- tail: 64 x ib = 3.2 mA, long L for output resistance and low flicker upconversion
XMT cs ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=64 $ 64 unit copies of the diode: 3.2 mA, 3.9 mW
XMD ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 $ diode for the 50 uA from the bias cell
XCG ib vss cap_cmim w=15u l=15u $ ~340 fF: the mirror's noise is filtered above ~200 MHz
*
* --- enable: en low shorts the mirror gate to vss (the bias current is sunk there)
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ minimum inverter, static CMOS
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ minimum inverter, 2x for mobility
XMOFF ib enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ sinks 50 uA with ~50 mV on ib: tail off
*
* --- varactors: NMOS in inversion mode, gate on the tank, S/D on the control, bulk vss (rfmode=1).
* L=0.25u: Cmax/Cmin ~3 at Q ~10 (L=0.13u gives 1.7 at Q 25). With the gate at vdd, one device's
* C-V step centres near vint 0.68 V: alone it gives 90 MHz/V at 0.35 V and 380 at 0.65 V. So the
* integral varactor is split: A with its gate on the tank, B AC-coupled with its gate at vgb ~0.72 V,
* which moves B's step ~0.45 V lower; together 220..340 MHz/V over vint 0.3..0.9 V. Sized for ~50 %
* band overlap: a band is ~2 LSB steps wide (~170 MHz at 6.4 GHz).
XVIA1 vint tp vint vss sg13_lv_nmos w=20u l=0.25u ng=20 m=1 rfmode=1 $ integral A, 1 um fingers
XVIA2 vint tn vint vss sg13_lv_nmos w=20u l=0.25u ng=20 m=1 rfmode=1 $ integral A, n side
XVIB1 vint gb1 vint vss sg13_lv_nmos w=24u l=0.25u ng=24 m=1 rfmode=1 $ integral B, 1 um fingers
XVIB2 vint gb2 vint vss sg13_lv_nmos w=24u l=0.25u ng=24 m=1 rfmode=1 $ integral B, n side
XCVB1 tp gb1 cap_cmim w=15u l=15u $ ~340 fF, ~4x B's largest C: B keeps ~2/3 of its C swing
XCVB2 tn gb2 cap_cmim w=15u l=15u $ n side
XRVB1 gb1 vgb vss rppd w=0.5u l=16u b=0 $ ~8.5k: loss < 3 % of the tank's; noise -113 dBc/Hz at 1 MHz
XRVB2 gb2 vgb vss rppd w=0.5u l=16u b=0 $ n side
XRVD1 vdd vgb vss rppd w=0.5u l=40u b=0 $ divider top ~21k: vgb = 0.6 vdd, 23 uA
XRVD2 vgb vss vss rppd w=0.5u l=60u b=0 $ divider bottom ~31k
XCVD vgb vss cap_cmim w=10u l=10u $ ~150 fF: common AC ground for the two bias resistors
* proportional varactor at vprop = vcm = 0.6 V sits on A's steep part: ~0.45x the integral gain
XVP1 vprop tp vprop vss sg13_lv_nmos w=11u l=0.25u ng=11 m=1 rfmode=1 $ proportional, Kvp ~130 MHz/V
XVP2 vprop tn vprop vss sg13_lv_nmos w=11u l=0.25u ng=11 m=1 rfmode=1 $ proportional, n side
*
* --- fixed tank capacitance that lands the top band at ~7.07 GHz (split in layout for symmetry)
XCF tp tn cap_cmim w=13.8u l=13.8u $ ~288 fF differential
*
* --- 4-bit binary bank: tank - C - switch - C - tank; bottom plates biased by rppd to bkb
* (0 V when on: switch Vgs = vdd; vdd when off: junctions reverse biased, switch Vgs <= 0)
* LSB: C 4.88u x 4.88u (~36 fF a side, ~18 fF diff on, ~4 fF off): a ~14.3 fF step, ~75 MHz at
* 6.4 GHz; switch 16u: Ron ~40 ohm (vgs = vdd), branch Q ~40 at 6.4 GHz
XI0N bb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ bit inverter (bkb), static only
XI0P bb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ bit inverter
XS0 a0 b0 c0 vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1 $ LSB switch
XCA0 tp a0 cap_cmim w=4.88u l=4.88u $ LSB capacitor, p side
XCB0 tn c0 cap_cmim w=4.88u l=4.88u $ LSB capacitor, n side
XRA0 a0 bb0 vss rppd w=0.5u l=20u b=0 $ ~10k bias: loss < 1 % of the tank's
XRB0 c0 bb0 vss rppd w=0.5u l=20u b=0 $ ~10k bias
XI1N bb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ bit inverter
XI1P bb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ bit inverter
XS1 a1 b1 c1 vss sg13_lv_nmos w=16u l=0.13u ng=8 m=2 $ 2x LSB switch
XCA1 tp a1 cap_cmim w=4.88u l=9.76u $ 2x LSB capacitor
XCB1 tn c1 cap_cmim w=4.88u l=9.76u $ 2x LSB capacitor
XRA1 a1 bb1 vss rppd w=0.5u l=20u b=0 $ bias
XRB1 c1 bb1 vss rppd w=0.5u l=20u b=0 $ bias
XI2N bb2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ bit inverter
XI2P bb2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ bit inverter
XS2 a2 b2 c2 vss sg13_lv_nmos w=16u l=0.13u ng=8 m=4 $ 4x LSB switch
XCA2 tp a2 cap_cmim w=9.76u l=9.76u $ 4x LSB capacitor
XCB2 tn c2 cap_cmim w=9.76u l=9.76u $ 4x LSB capacitor
XRA2 a2 bb2 vss rppd w=0.5u l=20u b=0 $ bias
XRB2 c2 bb2 vss rppd w=0.5u l=20u b=0 $ bias
XI3N bb3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ bit inverter
XI3P bb3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ bit inverter
XS3 a3 b3 c3 vss sg13_lv_nmos w=16u l=0.13u ng=8 m=8 $ 8x LSB switch
XCA3 tp a3 cap_cmim w=9.76u l=19.52u $ 8x LSB capacitor
XCB3 tn c3 cap_cmim w=9.76u l=19.52u $ 8x LSB capacitor
XRA3 a3 bb3 vss rppd w=0.5u l=20u b=0 $ bias
XRB3 c3 bb3 vss rppd w=0.5u l=20u b=0 $ bias
.ends vco
