* pump_tr: cp_int and cp_prop driven by ideal PFD pulses at 200 MHz
* up and dn 80 ps wide at zero offset (the PFD's reset overlap, 20 ps edges); +20 ps: up leads by
* 20 ps (100 ps wide), -20 ps: dn leads. Three cp_int instances (offsets -20, 0, +20 ps) run with
* vint preset by .ic at 0.3 V, vdd/2 and vdd - 0.3 V (_lo, _mid, _hi); vint's drift over 10 cycles
* gives the charge per cycle dq0_fc (Ci taken as its nominal 10 pF: scale by the cap corner, +-10 %)
* and, from the +-20 ps slope, the pump's effective current ii_eff_ua (same scaling) and the
* up-lead tpo_ps that would null the zero-offset charge, i.e. the pump's share of the static phase
* error (independent of Ci); tpo_ps_worst is the largest in magnitude. cp_prop (code 7, zero
* offset) gives vprop's mean shift, ripple and 200 MHz component (the reference spur is
* Kvp*a1/(2*fref)). power_mw = cp_int + cp_prop at vmid from their own supplies, ib included.
.param vic=0.6
Vdd vdd 0 {vdd}
Vdi vddi 0 {vdd}
Vdp vddp 0 {vdd}
Vmid vmid 0 {vdd/2}
Vlo vlo 0 0.3
Vhi vhi 0 {vdd-0.3}
* pulses: 20 ps edges, period 5 ns, first at 1 ns
Vu80 u80 0 pulse(0 {vdd} 1n 20p 20p 80p 5n)
Vub80 ub80 0 pulse({vdd} 0 1n 20p 20p 80p 5n)
Vd80 d80 0 pulse(0 {vdd} 1n 20p 20p 80p 5n)
Vdb80 db80 0 pulse({vdd} 0 1n 20p 20p 80p 5n)
Vu100 u100 0 pulse(0 {vdd} 0.98n 20p 20p 100p 5n)
Vub100 ub100 0 pulse({vdd} 0 0.98n 20p 20p 100p 5n)
Vd100 d100 0 pulse(0 {vdd} 0.98n 20p 20p 100p 5n)
Vdb100 db100 0 pulse({vdd} 0 0.98n 20p 20p 100p 5n)

* cp_int: zero offset (own supply, for power), +20 ps, -20 ps
Iib0 vddi ib0 20u
XI0 u80 ub80 d80 db80 0 0 0 vmid vlo vhi ib0 vi0 vddi vddi 0 cp_int
Iib1 vdd ib1 20u
XIP u100 ub100 d80 db80 0 0 0 vmid vlo vhi ib1 vip vdd vdd 0 cp_int
Iib2 vdd ib2 20u
XIM u80 ub80 d100 db100 0 0 0 vmid vlo vhi ib2 vim vdd vdd 0 cp_int
.ic v(vi0)={vic} v(vip)={vic} v(vim)={vic}

* cp_prop, code 7, zero offset, own supply
Ipb0 vddp pb0 50u
XP0 u80 ub80 d80 db80 vdd vdd vdd 0 0 vmid vmid pb0 vp0 vddp vddp 0 cp_prop

.options method=trap
.control
set noaskquit
* values kept across runs live in shell variables (let vectors belong to each run's plot)
set vhv = 0.9
set vmv = 0.6
foreach vv 0.3 0.6 0.9
  if $vv = 0.9
    alterparam vic = $vhv
    set tag = hi
  end
  if $vv = 0.6
    alterparam vic = $vmv
    set tag = mid
  end
  if $vv = 0.3
    alterparam vic = 0.3
    set tag = lo
  end
  reset
  tran 5p 65n
  * this corner's vdd, from the first run, for the other two presets
  let vddv = v(vdd)[0]
  let vhv1 = vddv - 0.3
  let vmv1 = vddv/2
  set vhv = $&vhv1
  set vmv = $&vmv1
  meas tran a0 find v(vi0) at=13.5n
  meas tran b0 find v(vi0) at=63.5n
  meas tran ap find v(vip) at=13.5n
  meas tran bp find v(vip) at=63.5n
  meas tran am find v(vim) at=13.5n
  meas tran bm find v(vim) at=63.5n
  * charge per cycle over 10 cycles, Ci taken as 10 pF
  let dq0 = 10e-12*(b0-a0)/10
  let dqp = 10e-12*(bp-ap)/10
  let dqm = 10e-12*(bm-am)/10
  * charge per ps of offset, and the offset that would null the zero-offset charge
  let slope = (dqp-dqm)/40
  let tpo = -dq0/slope
  let dq0f = dq0*1e15
  let ii_kick = slope*1e12*1e6
  echo "vint_start_$tag = $&a0"
  echo "dq0_fc_$tag = $&dq0f"
  echo "tpo_ps_$tag = $&tpo"
  echo "ii_eff_ua_$tag = $&ii_kick"
  if $vv = 0.3
    set tpo_lo = $&tpo
  end
  if $vv = 0.6
    set tpo_mid = $&tpo
    meas tran ip_avg avg i(Vdi) from=13.5n to=63.5n
    meas tran pp_avg avg i(Vdp) from=13.5n to=63.5n
    let pint = -ip_avg*vddv*1e3
    let pprop = -pp_avg*vddv*1e3
    let pw = pint + pprop
    echo "pint_mw = $&pint"
    echo "pprop_mw = $&pprop"
    echo "power_mw = $&pw"
    meas tran vpm avg v(vp0) from=13.5n to=63.5n
    meas tran vpmax max v(vp0) from=13.5n to=63.5n
    meas tran vpmin min v(vp0) from=13.5n to=63.5n
    let vpoff = (vpm - vmv1)*1e3
    let vprip = (vpmax-vpmin)*1e3
    echo "vprop_offset_mv = $&vpoff"
    echo "vprop_ripple_mv = $&vprip"
    * vprop's 200 MHz component over 10 cycles: the reference spur is Kvp*a1/(2*fref)
    linearize v(vp0)
    let tt = time
    let win = (tt ge 13.5n) & (tt lt 63.5n)
    let cs = v(vp0)*cos(2*pi*200e6*tt)*win
    let sn = v(vp0)*sin(2*pi*200e6*tt)*win
    let a1 = 2*sqrt(mean(cs)^2 + mean(sn)^2)/mean(win)*1e3
    echo "vprop_a1_mv = $&a1"
  end
  if $vv = 0.9
    set tpo_hi = $&tpo
  end
end
let tl = $tpo_lo
let tm = $tpo_mid
let th = $tpo_hi
let tw = tl
if abs(tm) > abs(tw)
  let tw = tm
end
if abs(th) > abs(tw)
  let tw = th
end
echo "tpo_ps_worst = $&tw"
.endc
.end
