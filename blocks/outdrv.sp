* outdrv: output driver with duty-cycle correction, 3.12-3.28 GHz, between the output converter (c2c) and the PHY.
* Ports: inp, inn (the output c2c's outp, outn: rail-to-rail CMOS), outp, outn (to the PHY, 100 fF a side; outp
* in phase with inp), en (high: on), vdd, vss.
* Each side is its own loop (outp's side starts from inn, outn's from inp: three inversions):
*   A, an inverter whose fall runs through a starving NMOS on vc -> B -> C, the driver into 100 fF.
*   Sense: two small inverters slice the output at its trip point (near vdd/2) and give a sharp rail-to-rail copy
*   of its duty cycle, averaged by 50 kohm into the OTA's gate (~2 ns, some 40 mV of ripple at the clock's rate,
*   which a symmetric pair does not rectify).
*   A two-stage OTA compares that mean with 0.5025 vdd (an rppd divider) and integrates the difference on vc
*   (Miller cap, nulling resistor): a side high over half the period raises vc, speeds A's fall and ends the
*   high time sooner. Everything from the ILFD tank to the output pin is inside the loop: the converter's
*   systematic skew and both cells' mismatch; left outside are the sense inverters, the OTA's offset and the
*   divider's ratio.
* Timing budget: about 140 ps from inp/inn to the outputs at tt (no loop of the PLL sees it); the correction settles
* in about 10 to 15 ns from a start near its operating point; vc's ripple is at the clock's own rate (a fixed
* edge shift each cycle, not jitter). Power: 2.2 mW at tt and 3.12 GHz with 100 fF a side, of which about
* 0.25 mW is the OTAs', the divider's and the bias leg's; 15 nA with en low.
* en low: the bias leg and the vdd/2 divider are cut from the rails (no resistor across them, design review
* R25), so the OTAs carry no current; the outputs follow the stopped converter (outp low, outn high).
.subckt outdrv inp inn outp outn en vdd vss
* --- enable
XMe1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1    $ drives three small gates only
XMe2 enb en vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1    $ ratio 1.8
* --- bias: ~20 uA from a resistor into a diode, mirrored 2:1 into each OTA's tail
XMsb vdb enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1     $ header of the bias leg
XRb vdb vbt vss rppd w=0.5u l=60u b=0     $ ~31 kohm: ~20 uA at tt; its spread moves the loop's speed only
XMb vbt vbt vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1         $ diode; long L for the mirrors' accuracy
* --- vdd/2 reference: a matched rppd divider between two switches of equal drop (~1 mV each), filtered
XMsr vdr enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1     $ top switch, ~12 uA
XRr1 vdr vref vss rppd w=1u l=199u b=0    $ ~52 kohm; wide and long so that the ratio matches well
XRr2 vref vbr vss rppd w=1u l=201u b=0    $ 1 % longer than XRr1: vref = 0.5025 vdd, against the sense copy's -0.25 %
XMsn vbr en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1      $ bottom switch, the top one's drop
XCr vref vss cap_cmim w=10u l=10u         $ 150 fF: with 26 kohm, a 40 MHz corner against supply noise
* ================= side p: inn -> A -> ap -> B -> bp -> C -> outp
XApp ap inn vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1   $ A's rise, fixed
XApn ap inn fp vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1    $ A's fall, through the starving pair below
XAps fp vcp vss vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1    $ starves A's fall: vc ~0.6 V balances it at every corner
XApf fp vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1    $ floor: A's fall never stops, whatever vc
XBpn bp ap vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1     $ fanout ~4 into C
XBpp bp ap vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 m=1   $ ratio 1.8
XCpn outp bp vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1 $ driver: 100 fF at 3.28 GHz, as c2c's
XCpp outp bp vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=8 m=1 $ ratio 1.8
* sense
XSp1n qp outp vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 $ slices the output at its trip point; ~8 fF on the pin
XSp1p qp outp vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=1 m=1 $ ratio 1.8: trip point near vdd/2
XSp2n rp qp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1     $ sharp rail-to-rail copy; ~1 kohm against 50
XSp2p rp qp vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1   $ ratio 1.8
XRsp rp mp vss rppd w=0.5u l=95u b=0    $ ~50 kohm: the mean, ~2 ns with the OTA's gate
* OTA, first stage: mp up pulls op down
XOp1 dp vref tp vss sg13_lv_nmos w=4u l=1u ng=2 m=1      $ input pair, WL = 4 um2: ~2 mV offset sigma (~0.2 % duty)
XOp2 op mp tp vss sg13_lv_nmos w=4u l=1u ng=2 m=1      $ matched to the other half of the pair
XOp3 dp dp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1       $ mirror load
XOp4 op dp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1       $ matched to the mirror's diode
XOpt tp vbt vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1        $ tail, 2:1 of the bias diode (~40 uA)
* OTA, second stage: op down raises vcp; sized so that op sits at dp (no systematic offset: within
* about +-5 mV over the corners at vc ~0.62 V, DC development runs)
XOp5 vcp op vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1      $ its VGS at ~40 uA matches the load's diode
XOp6 vcp dp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1      $ 2:1 of the diode, ~40 uA
XRzp vcp kp vss rppd w=0.5u l=19u b=0   $ ~10 kohm: moves the Miller zero into the left half plane
XCcp op kp cap_cmim w=16u l=16u         $ ~0.38 pF: gm / C with the loop's ~0.6 V/V, ~20 MHz crossover
* ================= side n: inp -> A -> an -> B -> bn -> C -> outn
XAnp an inp vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1   $ matched
XAnn an inp fn vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1    $ matched
XAns fn vcn vss vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1    $ matched
XAnf fn vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1    $ matched
XBnn bn an vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1     $ matched
XBnp bn an vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 m=1   $ matched
XCnn outn bn vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1 $ matched
XCnp outn bn vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=8 m=1 $ matched
* sense
XSn1n qn outn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 $ matched
XSn1p qn outn vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=1 m=1 $ matched
XSn2n rn qn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1     $ matched
XSn2p rn qn vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1   $ matched
XRsn rn mn vss rppd w=0.5u l=95u b=0    $ matched
* OTA, first stage: mn up pulls on down
XOn1 dn vref tn vss sg13_lv_nmos w=4u l=1u ng=2 m=1      $ matched
XOn2 on mn tn vss sg13_lv_nmos w=4u l=1u ng=2 m=1      $ matched
XOn3 dn dn vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1       $ matched
XOn4 on dn vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1       $ matched
XOnt tn vbt vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1        $ matched
* OTA, second stage: on down raises vcn; sized so that on sits at dn (no systematic offset: within
* about +-5 mV over the corners at vc ~0.62 V, DC development runs)
XOn5 vcn on vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1      $ matched
XOn6 vcn dn vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1      $ matched
XRzn vcn kn vss rppd w=0.5u l=19u b=0   $ matched
XCcn on kn cap_cmim w=16u l=16u         $ matched
.ends outdrv
