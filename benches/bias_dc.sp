* bias_dc: bias cell currents, taps, power, settling from en, and Ip*Rp of the proportional pump
* Every ib pin is held by an ammeter at one pin source (vpin, 0.6 V): current read = current delivered.
* A sweep of the pin voltage over 0.35 ... 0.9 V gives each current's spread (ib_span_pct, of its value
* at 0.6 V). en rises at 20 ns: settle_ns is the last time any ib current is outside 1 % of its final.
* iprp_v = ib_cpp * 10 * Rp, with Rp the pump's resistor (rppd w=1u l=46.5u) read with 1 V across it;
* ib_cpp is 0.4 (vdd/2)/R_vr and 0.6 ib_vco, so iprp_v should be 2*vdd + 6*ib_vco*Rp at every
* corner (iprp_rel_pct is its departure: the shares' split and copies). kick_vgs: the start-up device's
* gate-source voltage once running (must be well below threshold). ib_span_pct: worst spread of a pin
* current over pin 0.35 ... 0.9 V, in % of its value at 0.6 V.
* vlo_margin_mv = vlo - 0.3 V and vhi_margin_mv = (vdd - 0.3 V) - vhi: both must be positive (R17).
* vcm_mv: vcm - vdd/2 with no load; zcm_ohm from 17 uA drawn out of vcm; vcm_step_mv, vcm_dip_mv and
* vcm_ring_pct: the same load stepped on at 300 ns in the transient (the buffer's damping).
* gear, not trap: no oscillator here, and trap rings on the capacitive currents read by the ammeters.
.options method=gear
Vdd vdd 0 {vdd}
Ven en 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd})
XB en vdd 0 ib_vco ib_buf ib_ilfd ib_cpi ib_cpp vmid vcm vlo vhi vcas bias
* a load on vcm (Rp's current, up to ~17 uA either way): zcm_ohm is vcm's DC output impedance
Icm 0 vcm dc 0 pwl(0 0 300n 0 300.2n -17u)
Vpin pin 0 0.6
Vvco ib_vco pin 0
Vbuf ib_buf pin 0
Vilf ib_ilfd pin 0
Vcpi ib_cpi pin 0
Vcpp ib_cpp pin 0
Vrp rp 0 1
XRP rp 0 0 rppd w=1u l=46.5u b=0
.control
* --- settling from en
tran 0.1n 400n
let ivco = i(Vvco)*1e6
let ibuf = i(Vbuf)*1e6
let iilf = i(Vilf)*1e6
let icpi = i(Vcpi)*1e6
let icpp = i(Vcpp)*1e6
let nl = length(time)
let fvco = ivco[nl-1]
let fbuf = ibuf[nl-1]
let filf = iilf[nl-1]
let fcpi = icpi[nl-1]
let fcpp = icpp[nl-1]
let bad = (abs(ivco/fvco-1) gt 0.01) + (abs(ibuf/fbuf-1) gt 0.01) + (abs(iilf/filf-1) gt 0.01) + (abs(icpi/fcpi-1) gt 0.01) + (abs(icpp/fcpp-1) gt 0.01)
let settle_ns = (vecmax(time*(bad gt 0)) - 20n)*1e9
* en low (before 19 ns): sum of the five pin currents, and the cell's power (the taps stay on)
let off = time lt 19n
let ioff_ua = vecmax((abs(ivco) + abs(ibuf) + abs(iilf) + abs(icpi) + abs(icpp))*off)
let power_off_mw = vecmax(-i(Vdd)*off)*v(vdd)[0]*1e3
print settle_ns ioff_ua power_off_mw
* vcm's buffer against a 17 uA load step at 300 ns (0.2 ns edge): the dip before the loop answers
* (vcm_dip_mv, CL 1 pF alone for the first few ns), the settled step (vcm_step_mv) and the rebound
* beyond the settled value as % of the dip (vcm_ring_pct: a well-damped loop rebounds little)
meas tran vcm_a find v(vcm) at=299n
meas tran vcm_b find v(vcm) at=399n
meas tran vcm_lo min v(vcm) from=300n to=400n
* (the dip bottoms at 305 to 309 ns at the three corners, so the rebound is sought from 312 ns)
meas tran vcm_hi max v(vcm) from=312n to=400n
let vcm_step_mv = (vcm_a - vcm_b)*1000
let vcm_dip_mv = (vcm_a - vcm_lo)*1000
let vcm_ring_pct = 100*(vcm_hi - vcm_b)/(vcm_b - vcm_lo)
print vcm_step_mv vcm_dip_mv vcm_ring_pct
* --- operating point, pins at 0.6 V
op
let ib_vco_ua = i(Vvco)*1e6
let ib_buf_ua = i(Vbuf)*1e6
let ib_ilfd_ua = i(Vilf)*1e6
let ib_cpi_ua = i(Vcpi)*1e6
let ib_cpp_ua = i(Vcpp)*1e6
let rp_kohm = -1/i(Vrp)/1e3
let iprp_v = i(Vcpp)*10*rp_kohm*1e3
* Ip*Rp should be 2.5*vdd + 5*ib_vco*Rp (10 x ((vdd/2)/(2 R) + ib_vco/2) x R): its departure, in %
let iprp_rel_pct = (iprp_v/(2*v(vdd) + 6*i(Vvco)*rp_kohm*1e3) - 1)*100
let power_mw = -i(Vdd)*v(vdd)*1e3
let vmid = v(vmid)
let vcm = v(vcm)
let vlo = v(vlo)
let vhi = v(vhi)
let vcas = v(vcas)
let vlo_margin_mv = (v(vlo) - 0.3)*1000
let vhi_margin_mv = (v(vdd) - 0.3 - v(vhi))*1000
let vcm_mv = (v(vcm) - v(vdd)/2)*1000
print vcas vlo_margin_mv vhi_margin_mv vcm_mv
* start-up device gate-source voltage once running: must sit well below threshold (off)
let kick_vgs = v(xb.st) - v(xb.nb)
print kick_vgs
print ib_vco_ua ib_buf_ua ib_ilfd_ua ib_cpi_ua ib_cpp_ua vmid vcm vlo vhi power_mw rp_kohm iprp_v iprp_rel_pct
let vcm0 = v(vcm)
set vcm0s = $&vcm0
alter Icm dc = -17u
op
let zcm_ohm = abs(v(vcm) - $vcm0s)/17e-6
print zcm_ohm
alter Icm dc = 0
* --- pin voltage 0.35 ... 0.9 V: spread of each current as % of its value at 0.6 V
dc Vpin 0.35 0.9 0.01
* point 25 of the sweep is 0.6 V
let a = i(Vvco)
let b = i(Vcpp)
let c = i(Vcpi)
let sp_vco = (vecmax(a) - vecmin(a))/a[25]*100
let sp_cpp = (vecmax(b) - vecmin(b))/b[25]*100
let sp_cpi = (vecmax(c) - vecmin(c))/c[25]*100
let ib_span_pct = sp_vco
if sp_cpp > ib_span_pct
  let ib_span_pct = sp_cpp
end
if sp_cpi > ib_span_pct
  let ib_span_pct = sp_cpi
end
print sp_vco sp_cpp sp_cpi ib_span_pct
.endc
.end
