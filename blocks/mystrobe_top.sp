* mystrobe_top: the whole loop, wired from the leaf cells in blocks/. Included by decks, never listed as a
* cell (signoff/mystrobe.toml lists the leaf cells). The logic (rtl/) is not in this transistor netlist: its
* outputs (rst = pfd_rst, rstb = div_rstb, hold, tsel, band codes b and c, trim t, the four enables) are ports
* that a bench drives.
* Ports: ref (in, 200 MHz); rst, rstb, hold, tsel1, tsel0, b0..b3, c0..c3, t0..t3, en_bias, en_rf, en_div, en_cp
* (in, the logic's outputs); outp, outn (out, 3.2 GHz to the PHY, 100 fF a side); fb, j0..j7 (out, to the logic);
* vint, vprop (the loop filter's nodes, given for .ic and probes); vdd, vss.
* Timing budget: the reference period 5 ns; the VCO at 32 times the reference, 6.4 GHz, the ILFD and the divider's
* clock at 3.2 GHz (312.5 ps); fb rises after the 16th divider clock edge after rstb's release.
*
*  ref -> pfd -> cp_int  -> vint  -> vco (+ coil_vco) -> vco_buf -> ilfd (+ coil_ilfd) -> c2c -> outdrv -> outp/outn
*             -> cp_prop -> vprop -^                                                   -> c2c -> tspc_div16 -> fb
*
* Separate enables (design review R18): en_bias the bias cell; en_rf the VCO, its buffer and the ILFD;
* en_div both converters and the output driver (the divider itself is held by rstb); en_cp both pumps.
.subckt mystrobe_top ref rst rstb en_bias en_rf en_div en_cp hold tsel1 tsel0 b0 b1 b2 b3 c0 c1 c2 c3 t0 t1 t2 t3
+ outp outn fb j0 j1 j2 j3 j4 j5 j6 j7 vint vprop vdd vss
* bias: beta multiplier for the RF blocks and 0.6 of the pump currents, V/R leg for their other 0.4, taps
* vmid, vcm (buffered), vlo, vhi, and vcas for cp_prop's cascodes (design review R14)
xbias en_bias vdd vss ib_vco ib_buf ib_ilfd ib_cpi ib_cpp vmid vcm vlo vhi vcas bias
* phase-frequency detector
xpfd ref fb rst up upb dn dnb vdd vss pfd
* integral path: 80 uA into Ci = 30 pF; proportional path: 0.5 mA x trim into Rp = 12 kohm, Cp = 0.5 pF
xcpi up upb dn dnb hold tsel1 tsel0 vmid vlo vhi ib_cpi vint en_cp vdd vss cp_int
xcpp up upb dn dnb t0 t1 t2 t3 hold vcm vcas ib_cpp vprop en_cp vdd vss cp_prop
* 6.4 GHz LC VCO: a PMOS tail feeds the tank coil's centre tap ct (tank below vdd, design review R12)
xvco tp tn ct vint vprop b0 b1 b2 b3 ib_vco en_rf vdd vss vco
xlvco tp tn ct coil_vco
* CML buffer into the ILFD's AC-coupled injection gates
xbuf tp tn injp injn ib_buf en_rf vdd vss vco_buf
* divide-by-2 ILFD with modified inductive peaking; L1 (tank), L2 (bank), L_inj (peaking) in coil_ilfd
xilfd op on injp injn ljp ljn l2p l2n c0 c1 c2 c3 vint ib_ilfd en_rf vdd vss ilfd
xlilfd op on l2p l2n ljp ljn coil_ilfd
* two converters off the 3.2 GHz tank: the output (PHY) and the divider's clock; the output converter drives
* the output driver, whose loop holds each side's duty cycle (the PHY's 100 fF a side is on outp, outn)
xc2co op on ob_p ob_n en_div vdd vss c2c
xoutdrv ob_p ob_n outp outn en_div vdd vss outdrv
xc2cd op on ck ckb en_div vdd vss c2c
* divide-by-16 Johnson ring: fb = 200 MHz; ckb drives the ring's matched dummy clock load
xdiv ck ckb rstb j0 j1 j2 j3 j4 j5 j6 j7 fb vdd vss tspc_div16
.ends mystrobe_top
