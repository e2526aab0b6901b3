* vco_drift: one VCO band's frequency at fixed vint and vprop (second review, case 2: band drift over temperature)
* Run: signoff sim signoff/mystrobe.toml vco_drift --corner tt --at temp=-40,27,105
* Band 7 at vint 0.631 V gives 6.40 GHz at tt (benches/vco_tune.sp); the temperature comes from --at.
.param band=7 vintv=0.631
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vint vint 0 {vintv}
Vprop vprop 0 {vdd/2}
Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vb3 b3 0 {vdd*floor(band/8)}
Iibv vdd ib_vco 50u
Iibb vdd ib_buf 50u
xvco tp tn vint vprop b0 b1 b2 b3 ib_vco en vdd 0 vco
xlvco tp tn vdd coil_vco
xbuf tp tn injp injn ib_buf en vdd 0 vco_buf
* the ILFD's coupling capacitors and injection gates, about 40 fF a side
Cinjp injp 0 40f
Cinjn injn 0 40f
.ic v(tp)={vdd + 0.005} v(tn)={vdd - 0.005}
.options method=trap
.tran 3.125p 9n 0 3.125p
.meas tran ta when v(tp)=v(tn) rise=20
.meas tran tb when v(tp)=v(tn) rise=52
.meas tran f_ghz param='32/(tb - ta)/1e9'
.end
