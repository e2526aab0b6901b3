* mystrobe bias cell: beta-multiplier (constant-gm) reference with start-up, V/R leg for the pump
* currents, rppd ladders for the taps.
*
* ib_vco, ib_buf, ib_ilfd: 50 uA each from the beta multiplier (core 25 uA a branch, PMOS mirror x2).
* ib_cpp 50 uA, ib_cpi 20 uA: an amplifier forces vdd/2 across R_vr, an rppd of w=1u like the
*   proportional pump's Rp (12 kohm, l=46.5u), so I = (vdd/2)/R_vr and Ip*Rp tracks only vdd.
* vmid = vdd/2, vlo = vdd/4 (0.3 V at 1.2 V), vhi = 3*vdd/4 (vdd - 0.3 V at 1.2 V): 4 x 2 kohm ladder.
* vcm = vdd/2: its own 2 x 6 kohm divider (3 kohm DC) with a 9.6 pF bypass for the pump's pulses.
* vref = vdd/2 for the V/R amplifier: a third divider, quiet.
* Every ib pin sources current into the block's NMOS diode (pin 0.35 ... 0.9 V).
* en low: every current off (pmos gate lines to vdd, nmos gate line to vss); the taps stay.
.subckt bias en vdd vss ib_vco ib_buf ib_ilfd ib_cpi ib_cpp vmid vcm vlo vhi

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
XME1 pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1      $ pb to vdd: core and ib_vco/buf/ilfd off
XME2 nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1     $ nb to vss: M1, M2 and the amplifier tail off
XME3 pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1      $ pg to vdd: V/R leg, ib_cpp, ib_cpi off

* --- outputs of the beta multiplier: 2 units = 50 uA each
XMO1 ib_vco pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 m=2     $ 2 x 25 uA unit = 50 uA
XMO2 ib_buf pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 m=2     $ 2 x 25 uA unit = 50 uA
XMO3 ib_ilfd pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 m=2    $ 2 x 25 uA unit = 50 uA

* --- V/R leg: amplifier forces x = vref (= vdd/2) across R_vr; pass PMOS MP in 5 units of 10 uA
* Loop: amplifier (gm 0.4 mS) into pg, MP into x; Miller CC with RZ (~1/gm of MP, kills the RHP zero):
* crossover 13-27 MHz, phase margin 55-62 deg over the corners; loop gain 38-42 dB.
XMA oa x ta vss sg13_lv_nmos w=4u l=1u ng=2 m=1            $ + input (x), diode side; 25 uA, L=1u for gain and match
XMB pg vref ta vss sg13_lv_nmos w=4u l=1u ng=2 m=1         $ - input (vref), output side; matched to MA
XMT ta nb vss vss sg13_lv_nmos w=4u l=1u ng=2 m=2          $ tail: 2 copies of M1, 50 uA: slews pg (~2.5 pF) 0.5 V in 25 ns
XMC oa oa vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=2          $ load diode; small so its pole (oa) sits far above crossover
XMD pg oa vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=2          $ load mirror, output pg; equal to XMC
XCC pg xc cap_cmim w=26u l=26u                              $ Miller 1 pF: sets the crossover gm/CC
XRZ xc x vss rppd w=1u l=6u b=0                             $ 1.6 kohm ~ 1/gm of MP: zero nulling for CC
* V/R unit: w=8u l=2u at 10 uA, ~0.15 V overdrive (saturated at pin 0.9 V with vdd 1.14 V); long L holds ib_cpp
* within ~3 % over pin 0.35..0.9 V; half the width of a 0.1 V design keeps pg's capacitance (and the loop) lean
XMP x pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=5            $ pass device, 5 units = 50 uA at tt
XRVR x vss vss rppd w=1u l=46.5u b=0                        $ R_vr: same rppd, width and length as the pump's Rp (12 kohm)
XMO4 ib_cpp pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=5      $ 5 units = (vdd/2)/R_vr = 50 uA
XMO5 ib_cpi pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=2      $ 2 units = 0.4 x ib_cpp = 20 uA

* --- taps (stay on with en low)
* ladder 4 x 2 kohm = 150 uA: vmid sees 2 kohm, so a 10 pF hold tie from 0.3 V settles to 3 mV in ~0.1 us
XRA1 vdd vhi vss rppd w=1u l=7.5u b=0                       $ ladder segment, 2 kohm
XRA2 vhi vmid vss rppd w=1u l=7.5u b=0                      $ ladder segment, 2 kohm
XRA3 vmid vlo vss rppd w=1u l=7.5u b=0                      $ ladder segment, 2 kohm
XRA4 vlo vss vss rppd w=1u l=7.5u b=0                       $ ladder segment, 2 kohm
XCHI vhi vss cap_cmim w=36u l=36u                           $ 1.9 pF: shares charge with a 10 pF hold tie
XCMD vmid vss cap_cmim w=36u l=36u                          $ 1.9 pF: same
XCLO vlo vss cap_cmim w=36u l=36u                           $ 1.9 pF: same
XRB1 vdd vcm vss rppd w=1u l=23u b=0                        $ vcm divider, 2 x 6 kohm: 3 kohm DC at vcm
XRB2 vcm vss vss rppd w=1u l=23u b=0                        $ vcm divider
XCCM vcm vss cap_cmim w=80u l=80u                           $ 9.6 pF: a 50 fC pump pulse moves vcm ~5 mV
* V/R reference: its own divider, so neither the pump's pulses on vcm nor a hold tie on vmid reach ib_cpp
XRC1 vdd vref vss rppd w=1u l=93u b=0                       $ 2 x 24 kohm = 25 uA: vdd/2 for the V/R amplifier
XRC2 vref vss vss rppd w=1u l=93u b=0                       $ reference divider
XCF vref vss cap_cmim w=26u l=26u                           $ 1 pF: 12 ns filter on vref against supply spikes
.ends bias
