* mystrobe bias cell: beta-multiplier (constant-gm) reference with start-up, V/R leg for 0.4 of the
* pump currents, rppd ladders for the taps.
* Ports: en (in, low: every current off); vdd, vss; ib_vco, ib_buf, ib_ilfd, ib_cpp, ib_cpi (out, currents into
* the blocks' NMOS diodes); vmid, vlo, vhi (out, the hold tie's taps), vcm (out, buffered: cp_prop's Rp
* reference and the VCO's vprop rest), vcas (out, cp_prop's cascode gates).
* Timing budget: a DC cell, no clocked path; vcm's buffer holds it low-impedance up to the loop's crossover and a
* 1 pF capacitor beyond it.
*
* ib_vco, ib_buf, ib_ilfd: 50 uA each from the beta multiplier (core 25 uA a branch, PMOS mirror x2).
* ib_cpp 50 uA, ib_cpi 20 uA: each 0.6 from the beta multiplier (pb) and 0.4 from a V/R leg (pg), where
*   an amplifier forces vdd/2 across R_vr, an rppd of w=1u like the proportional pump's Rp (12 kohm,
*   l=46.5u): ib_cpp = 0.4 (vdd/2)/R_vr + 0.6 ib_vco, ib_cpi = 0.4 ib_cpp. So Ip*Rp rises with ib_vco, against
*   the VCO's Kvp, which falls as ib_vco rises (a harder swing averages the varactor's C-V flatter), and the
*   loop's Kp = Ip*Rp*Kvp/N spreads less over process, supply and temperature: 0.6 centres the model's bandwidth
*   over the crossings of tt, ss and ff with -40 and 105 C and 1.14 and 1.26 V (doc/failures.md).
* vmid = vdd/2, vlo = 5/18 vdd, vhi = 13/18 vdd: a ladder of 18 equal rppd units (5, 4, 4, 5), so the
*   taps sit inside 0.3 V ... vdd - 0.3 V at every corner (design review R17): 0.320 / 0.825 V at
*   ss_hot, 0.353 / 0.911 V at ff_cold in bias_dc.
* vcm = vdd/2 from a buffer (design review R14): a copy of the V/R amplifier and pass device forcing
*   vref onto an rppd load like R_vr, so vcm is low-impedance (77 to 154 ohm at DC over the corners
*   in bias_dc, 1 pF beyond the loop's crossover) and takes only Rp's current (the proportional pump's
*   steered-off current goes to its own buffered dummy).
* vcas = vdd/2 for cp_prop's cascode gates: its own divider, quiet (R14: not vcm).
* vref = vdd/2 for the two amplifiers: a divider of its own, quiet.
* Every ib pin sources current into the block's NMOS diode (pin 0.35 ... 0.9 V).
* en low: every current off (pmos gate lines to vdd, nmos gate line to vss) and every divider's foot
* open, so the cell draws only leakage (design review R18).
.subckt bias en vdd vss ib_vco ib_buf ib_ilfd ib_cpi ib_cpp vmid vcm vlo vhi vcas

* --- enable inverter
XMI1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1     $ logic inverter, drives three small gates
XMI2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1   $ logic inverter pull-down

* --- beta-multiplier core, 25 uA a branch at tt
* M1 diode and M2 (4x M1) with Rs: I = 2/(un*Cox*(W/L)1*Rs^2)*(1-1/sqrt(4))^2; L=1u keeps the square law
XM1 nb nb vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1          $ reference diode, ~0.1 V overdrive at 25 uA
XM2 pb nb ns vss sg13_lv_nmos w=4u l=1u ng=2 m=4           $ K=4 copies of M1: sets dVgs = I*Rs
XRS ns vss vss rppd w=1u l=16.6u b=0                        $ Rs 4.3 kohm: 25 uA a branch at tt (tuned in bias_dc)
* PMOS mirror unit: w=20u l=1u carries 25 uA at ~0.1 V overdrive: saturated down to vds 0.2 V (pin at 0.9 V,
* vdd 1.14 V); L=1u holds the copies within 5 % over pin 0.35..0.9 V (about 1 % over 0.4..0.55 V). L=2u gives 3 %
* but 4x the capacitance on pb, and the core then settles in 300 ns at ss_hot instead of 100 ns.
XM3 pb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 m=1          $ diode of the core mirror (unit)
XM4 nb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 m=1          $ feeds M1, same unit as M3

* --- start-up: st is high while nb sits at 0 (no current); Ms3 then pulls pb down into nb and starts the loop.
XMS1 st enb vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 m=1     $ weak pull-up, ~0.3 uA, only when en is high
XMS2 st nb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 m=1       $ 1/8 of M1: outsinks the pull-up only once nb nears its running 0.44 V
XMS3 pb st nb vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1        $ kick from pb into nb; off (vgs<0) once running
XMS4 st enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1   $ holds st low when disabled

* --- disable: gate lines to their off rails
XME1 pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1      $ pb to vdd: core, ib_vco/buf/ilfd and the pb shares of ib_cpp, ib_cpi off
XME2 nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1     $ nb to vss: M1, M2 and the amplifier tail off
XME3 pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1      $ pg to vdd: V/R leg and the V/R shares of ib_cpp, ib_cpi off

* --- outputs of the beta multiplier: 2 units = 50 uA each
XMO1 ib_vco pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 m=2     $ 2 x 25 uA unit = 50 uA
XMO2 ib_buf pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 m=2     $ 2 x 25 uA unit = 50 uA
XMO3 ib_ilfd pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 m=2    $ 2 x 25 uA unit = 50 uA
* the pumps' beta-multiplier shares: the same unit and current density, so saturated as ib_vco
XMO6 ib_cpp pb vdd vdd sg13_lv_pmos w=24u l=1u ng=2 m=1     $ 1.2 units (two 12u fingers) = 30 uA: 0.6 of ib_cpp
XMO7 ib_cpi pb vdd vdd sg13_lv_pmos w=9.6u l=1u ng=1 m=1    $ 0.48 unit (one 9.6u finger, near the unit's 10u fingers) = 12 uA: 0.6 of ib_cpi

* --- V/R leg: amplifier forces x = vref (= vdd/2) across R_vr; pass PMOS MP in 5 units of 10 uA
* Loop: amplifier (gm 0.4 mS) into pg, MP into x; Miller CC with RZ (~1/gm of MP, kills the RHP zero):
* crossover 14-29 MHz, phase margin 58-64 deg over the corners; loop gain 38-42 dB.
XMA oa x ta vss sg13_lv_nmos w=4u l=1u ng=2 m=1            $ + input (x), diode side; 25 uA, L=1u for gain and match
XMB pg vref ta vss sg13_lv_nmos w=4u l=1u ng=2 m=1         $ - input (vref), output side; matched to MA
XMT ta nb vss vss sg13_lv_nmos w=4u l=1u ng=2 m=2          $ tail: 2 copies of M1, 50 uA: slews pg (~2.1 pF) 0.5 V in 21 ns
XMC oa oa vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=2          $ load diode; small so its pole (oa) sits far above crossover
XMD pg oa vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=2          $ load mirror, output pg; equal to XMC
XCC pg xc cap_cmim w=26u l=26u                              $ Miller 1 pF: sets the crossover gm/CC
XRZ xc x vss rppd w=1u l=6u b=0                             $ 1.6 kohm ~ 1/gm of MP: zero nulling for CC
* V/R unit: w=8u l=2u at 10 uA, ~0.15 V overdrive (saturated at pin 0.9 V with vdd 1.14 V); long L holds ib_cpp
* within ~3 % over pin 0.35..0.9 V; half the width of a 0.1 V design keeps pg's capacitance (and the loop) lean
XMP x pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=5            $ pass device, 5 units = 50 uA at tt
XRVR x vss vss rppd w=1u l=46.5u b=0                        $ R_vr: same rppd, width and length as the pump's Rp (12 kohm)
XMO4 ib_cpp pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=2      $ 2 units = 20 uA: 0.4 of ib_cpp
XMO5 ib_cpi pg vdd vdd sg13_lv_pmos w=6.4u l=2u ng=2 m=1    $ 0.8 unit (two 3.2u fingers) = 8 uA: 0.4 of ib_cpi

* --- vcm buffer: the V/R loop again (same amplifier, Miller CC and RZ, pass device and rppd load), so
* the same crossover (14-29 MHz) and margin; CL 1 pF on vcm lowers the margin by ~10 deg by hand (its
* pole gm_MQ/CL ~ 100 MHz); bias_dc: a 17 uA load step rebounds 11 to 22 % of its dip, settled in 50 ns. 50 uA through RCM at vdd/2 leaves +-40 uA for Rp's current (<= 17 uA).
XMA2 oa2 vcm ta2 vss sg13_lv_nmos w=4u l=1u ng=2 m=1         $ + input (vcm), diode side; as XMA
XMB2 pq vref ta2 vss sg13_lv_nmos w=4u l=1u ng=2 m=1         $ - input (vref), output side; as XMB
XMT2 ta2 nb vss vss sg13_lv_nmos w=4u l=1u ng=2 m=2          $ tail 50 uA, as XMT
XMC2 oa2 oa2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=2         $ load diode, as XMC
XMD2 pq oa2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=2          $ load mirror, output pq; as XMD
XCC2 pq xq cap_cmim w=26u l=26u                              $ Miller 1 pF, as XCC
XRZ2 xq vcm vss rppd w=1u l=6u b=0                           $ 1.6 kohm zero nulling, as XRZ
XMQ vcm pq vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=5           $ pass device, as XMP: 50 uA into RCM
XRCM vcm fcm vss rppd w=1u l=46.5u b=0                       $ load, as R_vr: 12 kohm
XMFC fcm en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1       $ foot: RCM open when disabled
XME4 pq en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1        $ pq to vdd: pass device off when disabled
XCCM vcm vss cap_cmim w=25.8u l=25.8u                         $ CL 1 pF: holds vcm beyond the crossover

* --- taps: ladder of 18 rppd units of ~475 ohm (w=1u l=1.5u), 140 uA; vmid sees 2.1 kohm, so the 30 pF
* hold tie (Ci, ~1.5 kohm) settles from 0.9 V to within 5 mV in about 0.42 us at tt (cp_int's header)
XRA1 vdd ra1 vss rppd w=1u l=1.5u b=0                       $ vdd - vhi: 5 units
XRA2 ra1 ra2 vss rppd w=1u l=1.5u b=0
XRA3 ra2 ra3 vss rppd w=1u l=1.5u b=0
XRA4 ra3 ra4 vss rppd w=1u l=1.5u b=0
XRA5 ra4 vhi vss rppd w=1u l=1.5u b=0
XRA6 vhi ra6 vss rppd w=1u l=1.5u b=0                       $ vhi - vmid: 4 units
XRA7 ra6 ra7 vss rppd w=1u l=1.5u b=0
XRA8 ra7 ra8 vss rppd w=1u l=1.5u b=0
XRA9 ra8 vmid vss rppd w=1u l=1.5u b=0
XRA10 vmid ra10 vss rppd w=1u l=1.5u b=0                    $ vmid - vlo: 4 units
XRA11 ra10 ra11 vss rppd w=1u l=1.5u b=0
XRA12 ra11 ra12 vss rppd w=1u l=1.5u b=0
XRA13 ra12 vlo vss rppd w=1u l=1.5u b=0
XRA14 vlo ra14 vss rppd w=1u l=1.5u b=0                     $ vlo - foot: 5 units
XRA15 ra14 ra15 vss rppd w=1u l=1.5u b=0
XRA16 ra15 ra16 vss rppd w=1u l=1.5u b=0
XRA17 ra16 ra17 vss rppd w=1u l=1.5u b=0
XRA18 ra17 fla vss rppd w=1u l=1.5u b=0
XMFA fla en vss vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1     $ foot ~15 ohm (0.6 % of the bottom 5 units): vlo -2 mV
XCHI vhi vss cap_cmim w=36u l=36u                           $ 1.9 pF: shares charge with the 30 pF hold tie
XCMD vmid vss cap_cmim w=36u l=36u                          $ 1.9 pF: same
XCLO vlo vss cap_cmim w=36u l=36u                           $ 1.9 pF: same
* V/R reference: its own divider, so neither Rp's current on vcm nor a hold tie on vmid reach ib_cpp
XRC1 vdd vref vss rppd w=1u l=93u b=0                       $ 2 x 24 kohm = 25 uA: vdd/2 for both amplifiers
XRC2 vref flr vss rppd w=1u l=93u b=0                       $ reference divider
XMFR flr en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1      $ foot, ~80 ohm: 0.2 % of 24 kohm
XCF vref vss cap_cmim w=26u l=26u                           $ 1 pF: 12 ns filter on vref against supply spikes
* vcas: cp_prop's cascode gates, its own divider (R14)
XRD1 vdd vcas vss rppd w=1u l=93u b=0                       $ 2 x 24 kohm = 25 uA
XRD2 vcas flc vss rppd w=1u l=93u b=0
XMFD flc en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1      $ foot, as XMFR
XCD vcas vss cap_cmim w=26u l=26u                           $ 1 pF: a quiet gate line
* estimated wire loads (R19): plain capacitors until drawn
CWV vmid vss 20f $ wire: vmid to cp_int's tie, ~200 um
CWL vlo vss 20f $ wire: vlo to cp_int's tie, ~200 um
CWH vhi vss 20f $ wire: vhi to cp_int's tie, ~200 um
CWM vcm vss 20f $ wire: vcm to cp_prop's Rp, ~200 um
CWK vcas vss 20f $ wire: vcas to cp_prop's cascodes, ~200 um
CWIV ib_vco vss 30f $ wire: ib_vco to the VCO's tail mirror, ~300 um
CWIB ib_buf vss 30f $ wire: ib_buf to the buffer's tail mirror, ~300 um
CWII ib_ilfd vss 30f $ wire: ib_ilfd to the ILFD, ~300 um
CWIP ib_cpp vss 20f $ wire: ib_cpp to cp_prop, ~200 um
CWIN ib_cpi vss 20f $ wire: ib_cpi to cp_int, ~200 um
.ends bias
