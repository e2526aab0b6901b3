* vco_tune: VCO + coil + CML buffer (40 fF per side), tuning over all 16 bands
* For each band code (b3..b0, 1 = capacitor in) the oscillation frequency at
* (vint, vprop) = (0.3, vcm) (vmid, vcm) (vdd - 0.3, vcm) (vmid, vcm - 0.1) (vmid, vcm + 0.1), with
* vmid = vcm = vdd/2 of the corner: vint's usable range is 0.3 V to vdd - 0.3 V (design review R1, R3).
* Frequency = 40 cycles / time between the 20th and 60th rising zero crossings of
* v(tp)-v(tn), after a current kick across the tank; the supplies and swings at (vmid, vcm).
* The bias cell feeds the VCO's and the buffer's ib pins as the top wires it, at the corner's process, supply and
* temperature, on its own supply ammeter and enable (en_bias of the top, held high); its other current outputs
* into 10 kohm (about a block's NMOS diode), its taps open. vco_power_mw and buf_power_mw are the VCO's and the
* buffer's own supply currents times vdd (the ib currents they take are the bias cell's, in bias_power_mw).
* Per band: f03_bandN, f06_bandN, f09_bandN (GHz at vint 0.3, vmid, vdd - 0.3), kvi_bandN, kvp_bandN
* (MHz/V), swing_bandN (buffer, V peak a side), tank_bandN (tank, V peak a side). On the 6.4 GHz band, at
* (vmid, vcm): ib_vco_ua and ib_buf_ua, the bias cell's currents into the two ib pins, and bias_power_mw.
* A dead point (design review R29): no 20th, 50th or 60th rising zero crossing of v(tp)-v(tn) in the window (the
* oscillation never started, or the run stopped), a tank swing of v(tp)-v(tn) below 0.1 V (half its peak to peak,
* the stress bench's bar) from the 50th to the 60th crossing (an oscillation that died: a decaying tank still
* crosses zero), or a frequency that is not a finite positive number. A dead point prints a 'dead point' line and
* counts in meas_failures; no figure that rests on it is printed: the band's figures that use that point, and all
* summary figures but off_swing_v, off_current_ua and meas_failures (the band search reads every band), so the rows
* on them fail as missing. osc_swing_min_v: the least of those end swings over the 80 points.
.options method=trap
* run settings, changed by alterparam and a reset before each run, so every run solves its own
* operating point from scratch (with alter alone, ngspice started a run from the last run's state and
* at ff_cold found a false operating point with the tank at -0.9 V in a few runs)
.param ps0=0 ps1=0 ps2=0 ps3=0 pfi=0.5 pdp=0 pen=1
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
* a small kick: 1 mA for 40 ps across the tank (~70 mV), and the core grows it; the tank starts from
* its own operating point (an .ic there made some runs stop with 'timestep too small')
Ikick tp tn PULSE(0 1m 5p 5p 5p 30p 1)
.save v(dd) v(tp) v(op) v(on) v(vdd) i(Vdd) i(Vmb) i(Vmbi) i(Vmiv) i(Vmib)
.control
setplot const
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
    tran 3p 11.2n 0 3p
    let t1 = 0
    let t50 = 0
    let t2 = 0
    meas tran t1 when v(dd)=0 rise=20
    meas tran t50 when v(dd)=0 rise=50
    meas tran t2 when v(dd)=0 rise=60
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
      let fp = 40/(t2-t1)/1e9
      if oa >= 0.1
        if (fp > 0) & (fp < 1000)
          let live = 1
        else
          echo "dead point: band $&code, control point $&k (vint fraction $&fi, vprop vdd/2 + $&dp V): frequency $&fp GHz is not a finite positive number"
        end
      else
        echo "dead point: band $&code, control point $&k (vint fraction $&fi, vprop vdd/2 + $&dp V): tank swing $&oa V from the 50th to the 60th crossing, under 0.1 V"
      end
    else
      echo "dead point: band $&code, control point $&k (vint fraction $&fi, vprop vdd/2 + $&dp V): no 20th, 50th or 60th rising zero crossing of v(tp)-v(tn) in 11.2 ns"
    end
    if live > 0.5
      let fr[idx] = fp
      let ok[idx] = 1
    else
      let nfail = nfail + 1
    end
    if (k = 1) & (live > 0.5)
      meas tran tmax max v(tp) from=7n to=10.5n
      meas tran tmin min v(tp) from=7n to=10.5n
      meas tran opmax max v(op) from=7n to=10.5n
      meas tran opmin min v(op) from=7n to=10.5n
      meas tran ion avg i(Vdd) from=7n to=10.5n
      meas tran ibf avg i(Vmb) from=7n to=10.5n
      meas tran ibi avg i(Vmbi) from=7n to=10.5n
      meas tran iibv avg i(Vmiv) from=7n to=10.5n
      meas tran iibb avg i(Vmib) from=7n to=10.5n
      meas tran vsup avg v(vdd) from=7n to=10.5n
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
if nfail = 0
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
  echo "summary figures withheld: $&nfail dead point(s)"
end
* --- en low: the core must stop (band 15, mid control); the bias cell stays on, and its own current is not
* counted in off_current_ua (the VCO's and the buffer's supplies only)
alterparam pen = 0
alterparam pfi = 0.5
alterparam pdp = 0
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
