* pump_dc: DC currents of cp_int and cp_prop against the output voltage
* One cp_int, its output held by a source swept from 0.3 V to vdd - 0.3 V (x from 0 to 1; x = 0.5
* is vmid), run once with up held on and once with dn held on: ii_up_ua, ii_dn_ua at vmid, at the
* two ends (_lo, _hi), and mismatch_pct, the worst |Iup - Idn| over their mean along the sweep.
* The same instance idle (up and dn off): ii_idle_max_na, what leaks into vint. One cp_prop at
* code 7 with vprop at vcm +- 0.2 V: ip_up_ua, ip_dn_ua at vcm (Rp's own current, read with the
* pump idle, taken out) and ip_mismatch_pct over the range; then codes 0 and 15 at vcm. Hold (other
* instances, up held on): the tie's levels with vint left to it (tsel 00, 01, 10) and vprop - vcm.
* dmp_mv: cp_prop's dummy against vprop with both currents steered to it (code 7, along the sweep);
* dmp15_mv: the same at code 15 with up on (the sink's whole current drawn through amplifier D).
* Disabled (en = 0): ioff_na, the two pumps' whole draw (supply and ib pins), and off_tie_mv, vint - vmid.
* Up and dn of each pump come from one instance, so a mismatch sample compares like with like.
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vlo vlo 0 0.3
Vhi vhi 0 {vdd-0.3}
Vx x 0 0.5
Bvi vi 0 V = 0.3 + v(x)*({vdd}-0.6)
Bvp vp 0 V = {vdd/2} - 0.2 + 0.4*v(x)
Vhx hx 0 0
Vh1 h1 0 {vdd}

* cp_int: control levels set in .control; Vsi reads the current into the pump's output
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vsi vi vii 0
Iib1 vdd ib1 20u
XI up upb dn dnb hx 0 0 vmid vlo vhi ib1 vii vdd vdd 0 cp_int

* cp_int in hold, up on, vint left to the tie: tsel 00, 01, 10
Iib3 vdd ib3 20u
XIH0 vdd 0 0 vdd h1 0 0 vmid vlo vhi ib3 vh0 vdd vdd 0 cp_int
Iib4 vdd ib4 20u
XIH1 vdd 0 0 vdd h1 0 vdd vmid vlo vhi ib4 vh1 vdd vdd 0 cp_int
Iib5 vdd ib5 20u
XIH2 vdd 0 0 vdd h1 vdd 0 vmid vlo vhi ib5 vh2 vdd vdd 0 cp_int

* cp_prop: vprop forced by Bvp, read by Vsp; trim bits from sources (code 7 to start)
Vpup pup 0 0
Vpupb pupb 0 {vdd}
Vpdn pdn 0 0
Vpdnb pdnb 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
Vsp vp vpp 0
Ipb1 vdd pb1 50u
XP pup pupb pdn pdnb t0 t1 t2 t3 hx vmid vmid pb1 vpp vdd vdd 0 cp_prop
* cp_prop in hold with up on, vprop left to Rp
Ipb8 vdd pb8 50u
XPH vdd 0 0 vdd vdd vdd vdd 0 h1 vmid vmid pb8 vph vdd vdd 0 cp_prop

* both pumps disabled (en = 0, R18), up on, own supplies; the ib pins held at vdd by ammeters (the bias's
* mirror outputs rise to vdd when their load opens): ioff_na is all that the two draw
Vdo vddo 0 {vdd}
Vibi ibo1 0 {vdd}
Vibp ibo2 0 {vdd}
XIO vddo 0 0 vddo hx 0 0 vmid vlo vhi ibo1 vio 0 vddo 0 cp_int
XPO vddo 0 0 vddo vddo vddo vddo 0 hx vmid vmid ibo2 vpo 0 vddo 0 cp_prop
* vint of the disabled cp_int must sit at its tie (vmid, tsel 00)

.options method=trap
.control
set noaskquit
* --- runs: 1 idle, 2 up, 3 dn (both pumps at once; cp_prop at code 7)
dc Vx 0 1 0.02
let vddv = v(vdd)[0]
set vv = $&vddv
alter Vup dc = $vv
alter Vupb dc = 0
alter Vpup dc = $vv
alter Vpupb dc = 0
dc Vx 0 1 0.02
alter Vup dc = 0
alter Vupb dc = $vv
alter Vpup dc = 0
alter Vpupb dc = $vv
alter Vdn dc = $vv
alter Vdnb dc = 0
alter Vpdn dc = $vv
alter Vpdnb dc = 0
dc Vx 0 1 0.02
* dc1 idle, dc2 up, dc3 dn; i(V) flows from + to - through the source, i.e. into the pump
let iup = -dc2.i(vsi)*1e6
let idn = dc3.i(vsi)*1e6
let iidle = abs(dc1.i(vsi))*1e9
let mm = 200*abs(iup-idn)/(iup+idn)
let n2 = 25
let n0 = 0
let n1 = length(iup)-1
let a = iup[n2]
let b = idn[n2]
echo "ii_up_ua = $&a"
echo "ii_dn_ua = $&b"
let a = iup[n0]
let b = idn[n0]
echo "ii_up_lo_ua = $&a"
echo "ii_dn_lo_ua = $&b"
let a = iup[n1]
let b = idn[n1]
echo "ii_up_hi_ua = $&a"
echo "ii_dn_hi_ua = $&b"
let a = vecmax(mm)
echo "mismatch_pct = $&a"
let a = vecmax(iidle)
echo "ii_idle_max_na = $&a"
let a = dc1.v(vh0)[n2]
echo "tie_mid_v = $&a"
let a = dc1.v(vh1)[n2]
echo "tie_lo_v = $&a"
let a = dc1.v(vh2)[n2]
echo "tie_hi_v = $&a"
let a = (dc1.v(vph)[n2] - dc1.v(vmid)[n2])*1000
echo "prop_hold_mv = $&a"
* cp_prop's dummy dmp against vprop while both currents are steered to it (idle run, code 7): amplifier D
* takes their difference; dmp_mv is the worst |v(dmp) - v(vprop)| along the sweep
let dmpd = abs(dc1.v(xp.dmp) - dc1.v(vpp))*1000
let a = vecmax(dmpd)
echo "dmp_mv = $&a"
* cp_prop: Rp's own current is the idle run's
let ipu = (dc1.i(vsp) - dc2.i(vsp))*1e6
let ipd = (dc3.i(vsp) - dc1.i(vsp))*1e6
let pmm = 200*abs(ipu-ipd)/(ipu+ipd)
let a = ipu[n2]
let b = ipd[n2]
echo "ip_up_ua = $&a"
echo "ip_dn_ua = $&b"
let a = vecmax(pmm)
echo "ip_mismatch_pct = $&a"
* --- codes 0 and 15 at vcm (x = 0.5): dn run first (dn is on now), then up
alter Vx dc = 0.5
alter Vt0 dc = 0
alter Vt1 dc = 0
alter Vt2 dc = 0
op
let ipd0 = i(vsp)*1e6
set s_ipd0 = $&ipd0
alter Vpdn dc = 0
alter Vpdnb dc = $vv
alter Vpup dc = $vv
alter Vpupb dc = 0
op
let ipu0 = -i(vsp)*1e6
set s_ipu0 = $&ipu0
alter Vt0 dc = $vv
alter Vt1 dc = $vv
alter Vt2 dc = $vv
alter Vt3 dc = $vv
op
let ipu15 = -i(vsp)*1e6
set s_ipu15 = $&ipu15
* up on, dn off at code 15: the sink's whole current comes out of dmp through amplifier D
let dmp15 = abs(v(xp.dmp) - v(vpp))*1000
set s_dmp15 = $&dmp15
alter Vpup dc = 0
alter Vpupb dc = $vv
alter Vpdn dc = $vv
alter Vpdnb dc = 0
op
let ipd15 = i(vsp)*1e6
let ioff = (abs(i(Vdo)) + abs(i(Vibi)) + abs(i(Vibp)))*1e9
echo "ioff_na = $&ioff"
let a = (v(vio) - v(vmid))*1000
echo "off_tie_mv = $&a"
echo "ip0_up_ua = $s_ipu0"
echo "ip0_dn_ua = $s_ipd0"
echo "ip15_up_ua = $s_ipu15"
echo "ip15_dn_ua = $&ipd15"
echo "dmp15_mv = $s_dmp15"
.endc
.end
