* vco_tune: VCO + coil + CML buffer (40 fF per side), tuning over all 16 bands
* For each band code (b3..b0, 1 = capacitor in) the oscillation frequency at
* (vint, vprop) = (0.3, vcm) (vmid, vcm) (vdd - 0.3, vcm) (vmid, vcm - 0.1) (vmid, vcm + 0.1), with
* vmid = vcm = vdd/2 of the corner: vint's usable range is 0.3 V to vdd - 0.3 V (design review R1, R3).
* Frequency = 24 cycles / time between the 12th and 36th rising zero crossings of v(tp)-v(tn) in a 7 ns run from
* a settled start, after a current kick across the tank; the supplies, currents and swings at (vmid, vcm) over
* the same window (about 1.9 to 5.6 ns at 6.4 GHz).
* Settled start (design review R31): a settle run, once for all 80 points, on band 7 (about mid-range at every
* corner) at (vmid, vcm): its operating point, 4 ns from it, then one 7 ns run as a point's. Every point then
* starts (.ic) with the slow nodes (the VCO's AC-coupled varactor gates ga1, ga2, gb1, gb2 and their ladder vga,
* vgb, its tail mirror's gate pg, the buffer's AC-coupled gates gp, gn and their bias vb, its tail node tl, the
* centre tap ct, the two ib pins) where the chain settles with the tank at full swing; the tank, the coil, the
* banks' bottom plates and their bias (which follow each point's own band) and the bias cell are not given.
* The gates and ladders settle at their operating point (their bias resistors carry no mean current), but the
* swing's rectified charge holds their mean below it until the ladders recover, over tens of ns: each starts at
* its operating point raised by the shortfall of its mean over the settle run's window (2 op - mean), so that its
* mean over a point's window sits at its settled value; the other slow nodes (they follow the swing within a ns)
* start at their means over the settle run's window. The settle run's figures are printed as 'settle' lines.
* One settle run serves every band and vint: from band 7's hand-over the end bands move under 0.5 MHz between a
* point's window and a window 11 ns later, and the points read within 3 MHz of 100 ns runs from the operating point
* at tt (development runs of this deck's circuit, outside the tree). A settle run at each point's own vint, or two
* on bands 0 and 15 with the straight line between them (the vco_drift bench's hand-over), gained under 2 MHz on the
* rows. ngspice 45 applies the .ic's parameters as alterparam last set them before the reset (checked: v(ct) at
* t = 0 is the value set).
* Windows: 7 ns a point, the frequency over 24 cycles from the 12th crossing, the swing from the 28th to the 36th,
* the supplies over the 12th to the 36th; the settle run adds 11 ns. The window caps the lowest frequency a point
* can show: a band below about 5.15 GHz has no 36th crossing in 7 ns and counts as a dead point (it fails
* vco_dead_points, it cannot pass a row).
* The bias cell feeds the VCO's and the buffer's ib pins as the top wires it, at the corner's process, supply and
* temperature, on its own supply ammeter and enable (en_bias of the top, held high); its other current outputs
* into 10 kohm (about a block's NMOS diode), its taps open. vco_power_mw and buf_power_mw are the VCO's and the
* buffer's own supply currents times vdd (the ib currents they take are the bias cell's, in bias_power_mw).
* Per band: f03_bandN, f06_bandN, f09_bandN (GHz at vint 0.3, vmid, vdd - 0.3), kvi_bandN, kvp_bandN
* (MHz/V), swing_bandN (buffer, V peak a side), tank_bandN (tank, V peak a side). On the 6.4 GHz band, at
* (vmid, vcm): ib_vco_ua and ib_buf_ua, the bias cell's currents into the two ib pins, and bias_power_mw.
* A dead point (design review R29): no 12th, 28th or 36th rising zero crossing of v(tp)-v(tn) in the window (the
* oscillation never started, or the run stopped), a tank swing of v(tp)-v(tn) below 0.1 V (half its peak to peak,
* the stress bench's bar) from the 28th to the 36th crossing (an oscillation that died: a decaying tank still
* crosses zero), or a frequency that is not a finite positive number. A dead point prints a 'dead point' line and
* counts in meas_failures; no figure that rests on it is printed: the band's figures that use that point, and all
* summary figures but off_swing_v, off_current_ua and meas_failures (the band search reads every band), so the rows
* on them fail as missing. osc_swing_min_v: the least of those end swings over the 80 points. The settled start
* gives only the slow nodes, never the tank: a tank that cannot start or hold its swing still dies from the same
* kick. A settle run that does not oscillate (the same swing test), or a handed-over node that the operating point
* does not give (it would leave that .ic ignored), withholds every summary figure.
* Checked at tt on the transistor cells (development runs of this deck outside the tree, bands 14 and 15 only, band
* 15 given 20, 9 or 6 mS of extra loss across its tank): from the settled start all five band-15 points read dead,
* with no 12th crossing at 20 and 9 mS and a ring-down to a few uV by the 28th crossing at 6 mS; band 14 measured
* as in the full run; the summary was withheld.
.options method=trap
* run settings, changed by alterparam and a reset before each run, so every run solves its own
* operating point from scratch (with alter alone, ngspice started a run from the last run's state and
* at ff_cold found a false operating point with the tank at -0.9 V in a few runs)
.param ps0=0 ps1=0 ps2=0 ps3=0 pfi=0.5 pdp=0 pen=1
* the settled start's hand-over (.ic below), set by alterparam from the settle run before each reset
.param ic_ga1=0 ic_ga2=0 ic_gb1=0 ic_gb2=0 ic_vga=0 ic_vgb=0 ic_pg=0 ic_gp=0 ic_gn=0 ic_vb=0 ic_tl=0
+ ic_ct=0 ic_ibv=0 ic_ibb=0
Vdd vdd 0 {vdd}
* the buffer's and the bias cell's supplies through ammeters, so the three powers are told apart
Vmb vdd vddb 0
Vmbi vdd vddi 0
* the bias cell, on its own enable (held high, as en_bias while en_rf is toggled); ammeters on the two ib lines
Venb enb 0 {vdd}
Xbias enb vddi 0 ib_vco ib_buf ib_ilfd ib_cpi ib_cpp vmid vcm vlo vhi vcas bias
Vmiv ib_vco ibv 0
Vmib ib_buf ibb 0
Rlil ib_ilfd 0 10k
Rlci ib_cpi 0 10k
Rlcp ib_cpp 0 10k
Ven en 0 {pen*vdd}
* vint = 0.3 + fi (vdd - 0.6): fi = 0, 0.5, 1 gives 0.3 V, vdd/2, vdd - 0.3 V; vprop = vdd/2 + dp
Vi fi 0 {pfi}
Bvi vint 0 V = 0.3 + v(fi)*(v(vdd) - 0.6)
Vp dp 0 {pdp}
Bvp vprop 0 V = v(vdd)/2 + v(dp)
* band bits at CMOS levels of this corner's vdd: s0..s3 select (0 or 1)
Vs0 s0 0 {ps0}
Vs1 s1 0 {ps1}
Vs2 s2 0 {ps2}
Vs3 s3 0 {ps3}
Bb0 b0 0 v=v(s0)*v(vdd)
Bb1 b1 0 v=v(s1)*v(vdd)
Bb2 b2 0 v=v(s2)*v(vdd)
Bb3 b3 0 v=v(s3)*v(vdd)
Xv tp tn ct vint vprop b0 b1 b2 b3 ibv en vdd 0 vco
Xl tp tn ct coil_vco
Xb tp tn op on ibb en vddb 0 vco_buf
* the ILFD's injection coupling capacitors, until the ILFD lands
Cl1 op 0 40f
Cl2 on 0 40f
Ed dd 0 tp tn 1
* a small kick: 1 mA for 40 ps across the tank (~70 mV), and the core grows it; the tank itself is given no .ic
* (an .ic there made some runs stop with 'timestep too small'): only the slow nodes below are
Ikick tp tn PULSE(0 1m 5p 5p 5p 30p 1)
* the slow nodes, each started at the settle run's hand-over: the VCO's AC-coupled varactor gates (ga1, ga2 for A
* and P, gb1, gb2 for B) and their ladder (vga, vgb), its tail mirror's gate pg, the buffer's AC-coupled gates
* (gp, gn) and their bias vb, its tail node tl, the centre tap ct and the two ib pins; not the banks' bottom
* plates and their bias (a0..a3, c0..c3, bb0..bb3), which follow each point's own band, nor the bias cell's
* nodes (its PMOS mirror gate pb held its operating point within 0.01 mV over a 60 ns run at tt, a development
* run: the oscillation does not reach it)
.ic v(xv.ga1)={ic_ga1} v(xv.ga2)={ic_ga2} v(xv.gb1)={ic_gb1} v(xv.gb2)={ic_gb2} v(xv.vga)={ic_vga}
+ v(xv.vgb)={ic_vgb} v(xv.pg)={ic_pg} v(xb.gp)={ic_gp} v(xb.gn)={ic_gn} v(xb.vb)={ic_vb} v(xb.tl)={ic_tl}
+ v(ct)={ic_ct} v(ibv)={ic_ibv} v(ibb)={ic_ibb}
.save v(dd) v(tp) v(op) v(on) v(vdd) i(Vdd) i(Vmb) i(Vmbi) i(Vmiv) i(Vmib) v(xv.ga1) v(xv.ga2) v(xv.gb1) v(xv.gb2)
+ v(xv.vga) v(xv.vgb) v(xv.pg) v(xb.gp) v(xb.gn) v(xb.vb) v(xb.tl) v(ct) v(ibv) v(ibb)
.control
setplot const
* --- the settle run's vectors: g_ the operating point, m_ the means over the settle run's window
foreach n ga1 ga2 gb1 gb2 vga vgb pg gp gn vb tl ct ibv ibb
  let g_$n = 0
  let m_$n = 0
end
let settled = 0
* --- settle run, once for every point: band 7 (about mid-range at every corner) at (vmid, vcm)
alterparam ps0 = 1
alterparam ps1 = 1
alterparam ps2 = 1
alterparam ps3 = 0
alterparam pfi = 0.5
alterparam pdp = 0
reset
op
foreach n ga1 ga2 gb1 gb2 vga vgb pg
  let g_$n = v(xv.$n)
end
foreach n gp gn vb tl
  let g_$n = v(xb.$n)
end
foreach n ct ibv ibb
  let g_$n = v($n)
end
* stage 1, 4 ns from the operating point (every .ic at its operating-point value): the fast slow nodes (the
* centre tap, the mirrors, the buffer's tail) over 2.5 to 4 ns, where the swing has grown
foreach n ga1 ga2 gb1 gb2 vga vgb pg gp gn vb tl ct ibv ibb
  let x = g_$n
  alterparam ic_$n = $&x
end
destroy all
reset
tran 3p 4n 0 3p
foreach n pg
  meas tran mm avg v(xv.$n) from=2.5n to=4n
  alterparam ic_$n = $&mm
end
foreach n tl
  meas tran mm avg v(xb.$n) from=2.5n to=4n
  alterparam ic_$n = $&mm
end
foreach n ct ibv ibb
  meas tran mm avg v($n) from=2.5n to=4n
  alterparam ic_$n = $&mm
end
destroy all
* stage 2, a point's own run (7 ns) from the gates' operating point and stage 1's fast nodes: every node's mean over
* the point's window (12th to 36th rising crossing). An AC-coupled gate and its ladder settle at their operating
* point (their bias resistors carry no mean current in steady state), but the swing's rectified charge holds
* their mean below it over the window until the ladder recovers (tens of ns): each gate starts at 2 g - m, its
* operating point raised by that shortfall, so that its mean over a point's window sits at its settled value;
* the other nodes start at their window mean
reset
tran 3p 7n 0 3p
let t1 = 0
let t50 = 0
let t2 = 0
meas tran t1 when v(dd)=0 rise=12
meas tran t50 when v(dd)=0 rise=28
meas tran t2 when v(dd)=0 rise=36
let sa = 0
if (t2 > t50) & (t50 > t1) & (t1 > 0)
  meas tran ddmax max v(dd) from=$&t50 to=$&t2
  meas tran ddmin min v(dd) from=$&t50 to=$&t2
  let sa = (ddmax - ddmin)/2
end
* every handed-over node must have been read at its operating point (a node the cells no longer have would leave
* its .ic ignored, with a warning only): each sits well above 0 V when the chain is on
let found = 1
foreach n ga1 ga2 gb1 gb2 vga vgb pg gp gn vb tl ct ibv ibb
  if g_$n < 0.05
    let found = 0
    echo "settle run: node $n not read at its operating point"
  end
end
if (sa >= 0.1) & (found > 0.5)
  let settled = 1
  let fs = 24/(t2-t1)/1e9
  foreach n ga1 ga2 gb1 gb2 vga vgb pg
    meas tran mm avg v(xv.$n) from=$&t1 to=$&t2
    let m_$n = mm
  end
  foreach n gp gn vb tl
    meas tran mm avg v(xb.$n) from=$&t1 to=$&t2
    let m_$n = mm
  end
  foreach n ct ibv ibb
    meas tran mm avg v($n) from=$&t1 to=$&t2
    let m_$n = mm
  end
  echo "settle run, band 7 at (vmid, vcm): $&fs GHz over its window; node: operating point, window mean, start (V)"
  foreach n ga1 ga2 gb1 gb2 vga vgb gp gn vb
    let a = g_$n
    let b = m_$n
    let x = 2*a - b
    alterparam ic_$n = $&x
    echo "  settle $n: $&a $&b $&x"
  end
  foreach n pg tl ct ibv ibb
    let a = g_$n
    let x = m_$n
    alterparam ic_$n = $&x
    echo "  settle $n: $&a $&x $&x"
  end
else
  echo "settle run: band 7 at (vmid, vcm) does not oscillate (tank swing $&sa V over its window) or a node was not read: no summary figure"
end
destroy all
let vis = vector(5)
let vps = vector(5)
let vis[0] = 0
let vis[1] = 0.5
let vis[2] = 1
let vis[3] = 0.5
let vis[4] = 0.5
let vps[0] = 0
let vps[1] = 0
let vps[2] = 0
let vps[3] = -0.1
let vps[4] = 0.1
* span of vint, vdd - 0.6, set from the supply measured in the first run at mid control
let span = 0.6
let fr = vector(80)
* 1 for a point that measured, 0 for a dead one; the tank swing of v(tp)-v(tn) over its last 10 cycles
let ok = vector(80)
let ok = 0*ok
let oamp = vector(80)
let oamp = 0*oamp
let swing = vector(16)
let amptank = vector(16)
let pv = vector(16)
let pb = vector(16)
let pbias = vector(16)
let ibvco = vector(16)
let ibbuf = vector(16)
let nfail = 0
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alterparam ps0 = $&bit0
  alterparam ps1 = $&bit1
  alterparam ps2 = $&bit2
  alterparam ps3 = $&bit3
  let k = 0
  while k < 5
    let vv = vis[k]
    alterparam pfi = $&vv
    let vv = vps[k]
    alterparam pdp = $&vv
    reset
    tran 3p 7n 0 3p
    let t1 = 0
    let t50 = 0
    let t2 = 0
    meas tran t1 when v(dd)=0 rise=12
    meas tran t50 when v(dd)=0 rise=28
    meas tran t2 when v(dd)=0 rise=36
    let idx = 5*code + k
    let fr[idx] = 0
    let live = 0
    let fi = vis[k]
    let dp = vps[k]
    if (t2 > t50) & (t50 > t1) & (t1 > 0)
      meas tran ddmax max v(dd) from=$&t50 to=$&t2
      meas tran ddmin min v(dd) from=$&t50 to=$&t2
      let oa = (ddmax - ddmin)/2
      let oamp[idx] = oa
      let fp = 24/(t2-t1)/1e9
      if oa >= 0.1
        if (fp > 0) & (fp < 1000)
          let live = 1
        else
          echo "dead point: band $&code, control point $&k (vint fraction $&fi, vprop vdd/2 + $&dp V): frequency $&fp GHz is not a finite positive number"
        end
      else
        echo "dead point: band $&code, control point $&k (vint fraction $&fi, vprop vdd/2 + $&dp V): tank swing $&oa V from the 28th to the 36th crossing, under 0.1 V"
      end
    else
      echo "dead point: band $&code, control point $&k (vint fraction $&fi, vprop vdd/2 + $&dp V): no 12th, 28th or 36th rising zero crossing of v(tp)-v(tn) in 7 ns"
    end
    if live > 0.5
      let fr[idx] = fp
      let ok[idx] = 1
    else
      let nfail = nfail + 1
    end
    if (k = 1) & (live > 0.5)
      meas tran tmax max v(tp) from=$&t1 to=$&t2
      meas tran tmin min v(tp) from=$&t1 to=$&t2
      meas tran opmax max v(op) from=$&t1 to=$&t2
      meas tran opmin min v(op) from=$&t1 to=$&t2
      meas tran ion avg i(Vdd) from=$&t1 to=$&t2
      meas tran ibf avg i(Vmb) from=$&t1 to=$&t2
      meas tran ibi avg i(Vmbi) from=$&t1 to=$&t2
      meas tran iibv avg i(Vmiv) from=$&t1 to=$&t2
      meas tran iibb avg i(Vmib) from=$&t1 to=$&t2
      meas tran vsup avg v(vdd) from=$&t1 to=$&t2
      let amptank[code] = (tmax - tmin)/2
      let swing[code] = (opmax - opmin)/2
      let pv[code] = (-ion - ibf - ibi)*vsup*1000
      let pb[code] = ibf*vsup*1000
      let pbias[code] = ibi*vsup*1000
      let ibvco[code] = iibv*1e6
      let ibbuf[code] = iibb*1e6
      let span = vsup - 0.6
    end
    destroy all
    let k = k + 1
  end
  let i0 = 5*code
  let fa = fr[i0]
  let fb = fr[i0 + 1]
  let fc = fr[i0 + 2]
  let kvi = (fr[i0 + 2] - fr[i0])/span*1000
  let kvp = (fr[i0 + 4] - fr[i0 + 3])/0.2*1000
  let sw = swing[code]
  let at = amptank[code]
  let o0 = ok[i0]
  let o1 = ok[i0 + 1]
  let o2 = ok[i0 + 2]
  let o3 = ok[i0 + 3]
  let o4 = ok[i0 + 4]
  if o0 > 0.5
    echo "f03_band$&code = $&fa"
  end
  if o1 > 0.5
    echo "f06_band$&code = $&fb"
  end
  if o2 > 0.5
    echo "f09_band$&code = $&fc"
  end
  if (o0 > 0.5) & (o2 > 0.5)
    echo "kvi_band$&code = $&kvi"
  end
  if (o3 > 0.5) & (o4 > 0.5)
    echo "kvp_band$&code = $&kvp"
  end
  if o1 > 0.5
    echo "swing_band$&code = $&sw"
    echo "tank_band$&code = $&at"
  end
  let code = code + 1
end
* --- summary: with any dead point none of it is formed or printed, so its rows fail as missing (meas_failures
* gives the count, the 'dead point' lines the points)
if (nfail = 0) & (settled > 0.5)
  let fmin = fr[75]
  let fmax = fr[2]
  let ovl = 100
  let c = 0
  while c < 15
    let lo_hi = fr[5*c + 2]
    let lo_lo = fr[5*c]
    let nx_hi = fr[5*c + 7]
    let nx_lo = fr[5*c + 5]
    let wa = lo_hi - lo_lo
    let wb = nx_hi - nx_lo
    let wmax = wa
    if wb > wa
      let wmax = wb
    end
    let o = 100*(nx_hi - lo_lo)/wmax
    if o < ovl
      let ovl = o
    end
    let c = c + 1
  end
  * band whose mid-control frequency is nearest 6.4 GHz
  let best = 0
  let dbest = 1e9
  let c = 0
  while c < 16
    let d = abs(fr[5*c + 1] - 6.4)
    if d < dbest
      let dbest = d
      let best = c
    end
    let c = c + 1
  end
  let j = 5*best
  let f03 = fr[j]
  let f06 = fr[j + 1]
  let f09 = fr[j + 2]
  let kvi = (f09 - f03)/span*1000
  let kvp = (fr[j + 4] - fr[j + 3])/0.2*1000
  * local integral gain below and above mid control (the C-V curve is not straight)
  let kvi_lo = (f06 - f03)/(span/2)*1000
  let kvi_hi = (f09 - f06)/(span/2)*1000
  * vint giving exactly 6.4 GHz: quadratic through the band's three points
  let a2 = (f09 - 2*f06 + f03)/(2*(span/2)^2)
  let a1 = (f09 - f03)/span
  let a0 = f06 - 6.4
  let x = 0
  if abs(a2) > 1e-6
    let x = (-a1 + sqrt(a1*a1 - 4*a2*a0))/(2*a2)
  else
    let x = -a0/a1
  end
  let vint64 = 0.3 + span/2 + x
  * switched share of the tank capacitance at full code, mid control
  let share = 1 - (fr[76]/fr[1])^2
  let sw = swing[best]
  let swmin = vecmin(swing)
  let atk = amptank[best]
  let atkmin = vecmin(amptank)
  let pwv = pv[best]
  let pwb = pb[best]
  let pw = pwv + pwb
  let pwi = pbias[best]
  let ibvb = ibvco[best]
  let ibbb = ibbuf[best]
  let oamin = vecmin(oamp)
  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_pct = $&ovl"
  echo "band_6g4 = $&best"
  echo "vint_6g4_v = $&vint64"
  echo "kvi_mhz_v = $&kvi"
  echo "kvp_mhz_v = $&kvp"
  echo "kvi_lo_mhz_v = $&kvi_lo"
  echo "kvi_hi_mhz_v = $&kvi_hi"
  echo "mim_share = $&share"
  echo "buf_swing_v = $&sw"
  echo "buf_swing_min_v = $&swmin"
  echo "tank_swing_v = $&atk"
  echo "tank_swing_min_v = $&atkmin"
  echo "osc_swing_min_v = $&oamin"
  echo "vco_power_mw = $&pwv"
  echo "buf_power_mw = $&pwb"
  echo "power_mw = $&pw"
  echo "bias_power_mw = $&pwi"
  echo "ib_vco_ua = $&ibvb"
  echo "ib_buf_ua = $&ibbb"
else
  echo "summary figures withheld: $&nfail dead point(s), settle run oscillating: $&settled"
end
* --- en low: the core must stop (band 15, mid control); the bias cell stays on, and its own current is not
* counted in off_current_ua (the VCO's and the buffer's supplies only)
* the settled hand-over is an oscillating core's: this run starts every .ic node at its own operating point with
* en low (op ignores .ic)
alterparam pen = 0
alterparam pfi = 0.5
alterparam pdp = 0
reset
op
foreach n ga1 ga2 gb1 gb2 vga vgb pg
  let x = v(xv.$n)
  alterparam ic_$n = $&x
end
foreach n gp gn vb tl
  let x = v(xb.$n)
  alterparam ic_$n = $&x
end
foreach n ct ibv ibb
  let x = v($n)
  alterparam ic_$n = $&x
end
destroy all
reset
tran 3p 4n 0 3p
meas tran offmax max v(dd) from=2n to=4n
meas tran offi avg i(Vdd) from=2n to=4n
meas tran offb avg i(Vmbi) from=2n to=4n
let off_ua = (-offi - offb)*1e6
echo "off_swing_v = $&offmax"
echo "off_current_ua = $&off_ua"
echo "meas_failures = $&nfail"
.endc
.end
