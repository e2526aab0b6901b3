* ilfd_lock: the ILFD (with coil_ilfd) driven by the real VCO buffer, free-running and locked runs
* The VCO tank is two ideal sines about vdd (where the centre-tapped VCO tank sits), ain = 0.5 V peak a
* side, into vco_buf, whose outputs drive injp/injn as in the loop. Load: two AC-coupled c2c inputs
* (~15 fF a side each), 30 fF a side. Code 7 and vint 0.6 V put the free-running output at 3.2 GHz (tt).
* Every run is 30 ns from a kicked tank (.ic), measured over its last 15 ns (locked: 40 output cycles from 13 ns):
*   free (ain = 0): f_free_ghz, power_mw (ILFD supply and its ib), swing_free (V, peak a side)
*   locked, fin in MHz from the foreach list (band 6.24..6.56 GHz +- 40 MHz, and both lock edges as
*   found by 200 ns chirps at tt: 5.91 and 6.90 GHz): divides_<MHz> = 1 when the mean output period
*   over the 40 cycles after 13 ns, and over each half of them, is twice the input period within
*   0.1 %; period_err_ppm_<MHz>; swing_<MHz> (V, peak of op); gn_dc/gn_pk and gp_dc/gp_pk (V: the NMOS
*   and PMOS injectors' gate bias and peak swing).
.param code=7 vctl=0.6 fin=6400 ain=0.5
.param cb0={code-2*floor(code/2)} cb1={floor(code/2)-2*floor(code/4)}
.param cb2={floor(code/4)-2*floor(code/8)} cb3={floor(code/8)}
Vdd vdd 0 {vdd}
Vddi vddi 0 {vdd}
Iib vddi ib 50u
Iibb vdd ibb 50u
Ven en 0 {vdd}
Vc0 c0 0 {cb0*vdd}
Vc1 c1 0 {cb1*vdd}
Vc2 c2 0 {cb2*vdd}
Vc3 c3 0 {cb3*vdd}
Vint vint 0 {vctl}
* VCO tank stand-in: centre tap at vdd, ain peak a side
Vtp tp 0 sin({vdd} {ain} {fin*1e6} 0 0 0)
Vtn tn 0 sin({vdd} {ain} {fin*1e6} 0 0 180)
Xbuf tp tn injp injn ibb en vdd 0 vco_buf
Xd op on injp injn ljp ljn l2p l2n c0 c1 c2 c3 vint ib en vddi 0 ilfd
Xl op on l2p l2n ljp ljn coil_ilfd
Clp op 0 30f
Cln on 0 30f
.ic v(op)=0.8 v(on)=0.5
.options method=trap
.control
* ---- free-running
let ta = 0
let tb = 0
alterparam ain = 0
reset
tran 3.125p 30n
let vd = v(op)-v(on)
meas tran ta when vd=0 rise=1 td=15n
meas tran tb when vd=0 rise=41 td=15n
let f_free_ghz = 40/(tb-ta)/1e9
print f_free_ghz
meas tran ii avg i(vddi) from=15n to=30n
meas tran vv avg v(vddi) from=15n to=30n
let power_mw = -ii*vv*1e3
print power_mw
meas tran vpmax max v(op) from=15n to=30n
meas tran vpmin min v(op) from=15n to=30n
let swing_free = (vpmax-vpmin)/2
print swing_free
meas tran cm_free avg v(op) from=15n to=30n
* ---- locked runs
alterparam ain = 0.5
foreach fm 5850 5950 6200 6400 6600 6850 6950
  alterparam fin = $fm
  reset
  tran 3.125p 30n
  let vd = v(op)-v(on)
  let tin = 1e-6/$fm
  let ta = 0
  let tm = 0
  let tb = 0
  meas tran ta when vd=0 rise=1 td=13n
  meas tran tm when vd=0 rise=21 td=13n
  meas tran tb when vd=0 rise=41 td=13n
  let e0 = abs((tb-ta)/40/(2*tin)-1)
  let e1 = abs((tm-ta)/20/(2*tin)-1)
  let e2 = abs((tb-tm)/20/(2*tin)-1)
  let ev = vector(3)
  let ev[0] = e0
  let ev[1] = e1
  let ev[2] = e2
  let emax = vecmax(ev)
  let dv = 0
  if emax < 1e-3
    let dv = 1
  end
  let perr = e0*1e6
  meas tran vpmax max v(op) from=15n to=30n
  meas tran vpmin min v(op) from=15n to=30n
  let sw = (vpmax-vpmin)/2
  meas tran gnav avg v(xd.gn) from=15n to=30n
  meas tran gnmax max v(xd.gn) from=15n to=30n
  meas tran gnmin min v(xd.gn) from=15n to=30n
  meas tran gpd avg v(xd.gp) from=15n to=30n
  meas tran gpmax max v(xd.gp) from=15n to=30n
  meas tran gpmin min v(xd.gp) from=15n to=30n
  let gnp = (gnmax-gnmin)/2
  let gpp = (gpmax-gpmin)/2
  echo "divides_$fm = $&dv"
  echo "period_err_ppm_$fm = $&perr"
  echo "swing_$fm = $&sw"
  echo "gn_dc_$fm = $&gnav"
  echo "gn_pk_$fm = $&gnp"
  echo "gp_dc_$fm = $&gpd"
  echo "gp_pk_$fm = $&gpp"
end
.endc
.end
