* vco_buf: CML buffer between the VCO tank and the ILFD's injection coupling capacitors.
* Ports: inp, inn (in, the VCO's tank tp, tn); outp, outn (out, to the ILFD's injp, injn); ib (in, 50 uA from
* the bias cell); en (in, low: off); vdd, vss.
* Timing budget: 5.8 to 7.0 GHz; its delay is part of the ILFD's locked phase, not of any timed edge.
* Inputs AC-coupled from the tank (which sits near 0.5 V, fed by the VCO's PMOS tail) and re-biased
* near 0.95 V, so the tail keeps its headroom and the outputs can swing down to ~0.35 V. Rppd loads;
* tail 64 x ib = 3.2 mA. Gate peaks ~1.4 V at ff_cold (vb + ~0.8 of the tank swing), drains >= 0.35 V:
* every terminal pair < 1.45 V (benches/stress.py).
* With 40 fF a side and the wire loads below: ~0.40 V peak a side at tt on the real tank (>= 0.34 at
* ss_hot), 3.5 mW. Outputs sit at ~0.77 V mean; the ILFD's own coupling capacitors take them.
.subckt vco_buf inp inn outp outn ib en vdd vss
* --- input coupling: C >> gate C so the tank swing reaches the gates; small load on the tank
XCC1 inp gp cap_cmim w=13u l=13u $ ~255 fF vs ~50 fF gate and wiring: ~80 % of the swing
XCC2 inn gn cap_cmim w=13u l=13u $ n side
XRG1 gp vb vss rppd w=0.5u l=40u b=0 $ ~20k: corner ~30 MHz, far below 6.4 GHz
XRG2 gn vb vss rppd w=0.5u l=40u b=0 $ n side
* gate bias vb = vdd x 0.79 ~ 0.95 V from matched rppd (tail node ~0.3 V at the crossing)
XRD1 vdd vb vss rppd w=0.5u l=10u b=0 $ ~5k top
XRD2 vb vss vss rppd w=0.5u l=38u b=0 $ ~19k bottom, 50 uA total
XCD vb vss cap_cmim w=10u l=10u $ ~150 fF: common AC ground for the two gate resistors
*
* --- pair and loads: I*R ~ 0.8 V; RC pole ~12 GHz with the 40 fF load
XM1 outn gp tl vss sg13_lv_nmos w=32u l=0.13u ng=16 m=1 $ Vgs ~0.68 V at 1.6 mA: switches with ~0.4 V diff
XM2 outp gn tl vss sg13_lv_nmos w=32u l=0.13u ng=16 m=1 $ mirror of XM1
XRL1 vdd outp vss rppd w=4u l=4.8u b=0 $ ~320 ohm load
XRL2 vdd outn vss rppd w=4u l=4.8u b=0 $ ~320 ohm load
*
* --- tail 64 x ib
XMT tl ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=64 $ 3.2 mA
XMD ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 $ diode for the 50 uA from the bias cell
XCG ib vss cap_cmim w=10u l=10u $ ~150 fF mirror filter
* --- enable
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ minimum inverter
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ minimum inverter
XMOFF ib enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ en low: tail off
* --- estimated wire loads (design review R19); a drawn buffer drops them
Cw_inp inp vss 6f $ wire: VCO tank tp to the coupling cap XCC1 (~60 um, top metal)
Cw_inn inn vss 6f $ wire: tn side, matched
Cw_outp outp vss 6f $ wire: output to the ILFD's injection coupling caps (~60 um, top metal)
Cw_outn outn vss 6f $ wire: n side, matched
Cw_tl tl vss 2f $ wire: pair sources to the tail (~20 um)
.ends vco_buf
