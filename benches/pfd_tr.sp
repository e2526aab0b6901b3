* mystrobe pfd_tr: PFD transient at 200 MHz - reset pulse, skew, up/upb alignment, linearity, rst, power
*
* ref is a 200 MHz CMOS square (25 ps edges); fb is the same with a per-cycle offset (ps):
*   cycle k :  0  1  2   3    4    5  6  7  8  9    10    11      (ref rises at 1 ns + 5 ns k)
*   offset  :  0  0 +20 -20 +200 -200 0  0  0 +200  none   0      (+ = fb late, up wider)
* rst is high 0-0.5 ns (power-up) and 33.5-42.5 ns (cycles 7, 8 held; released while ref and fb are
* high, so nothing may set until cycle 9). Cycle 10 has no fb edge: up must hold high (tri-state)
* across ref low until fb returns in cycle 11. The outputs drive the real pumps (cp_int, and cp_prop
* at code 7), their outputs held at vdd/2 by sources that read each pump's current (design review R13).
* Prints:
*   reset_ps        up/dn overlap at zero offset (cycle 1), at vdd/2
*   peak_pct        lower peak of up, dn at zero offset, % of vdd (full swing: no dead zone)
*   skew_ps         up rise minus dn rise at zero offset; skew_fall_ps the same for the falls
*   align_ps        worst |up crossing - upb crossing| (and dn/dnb), rise and fall, cycle 1
*   net_p20_ps ...  integral of (up - dn)/vdd over the cycle, at +20, -20, +200, -200 ps offset
*   net_0_ps        the same at zero offset
*   minw_p20_ps     narrower of up, dn pulse at +20 ps (both must fire: no dead zone); minw_m20_ps
*   rst_hold_mv     highest up or dn while rst is high or just released (must stay near 0)
*   rst_next_ps     net width at cycle 9, +200 ps, the first edge after rst release
*   tri_hold_mv     lowest up across ref low in cycle 10 with no fb edge (must stay near vdd)
*   power_mw        supply power averaged over cycles 1-6 (PFD with the pumps' bias and switching)
*   swing_pct       the least swing at the pumps' gates at zero offset: min of up's and dn's peaks and of
*                   vdd minus upb's and dnb's troughs, % of vdd (100: the pulses reach both rails)
*   rise_up_ps ...  10-90 % rise of up and dn at the pumps' gates (cycle 1)
*   int_net_ps      cp_int's net charge in cycle 1 (zero offset) over 80 uA: the static phase that the
*                   integral path would settle to from the PFD and the pump (+: net up)
*   prop_net_ps     the same for cp_prop over 0.51 mA
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref 0 pulse(0 {vdd} 1n 25p 25p 2.475n 5n)
Vfb fb 0 pwl(
+ 0.0000n 0 1.0000n 0 1.0250n {vdd} 3.5000n {vdd}
+ 3.5250n 0 6.0000n 0 6.0250n {vdd} 8.5000n {vdd}
+ 8.5250n 0 11.0200n 0 11.0450n {vdd} 13.5200n {vdd}
+ 13.5450n 0 15.9800n 0 16.0050n {vdd} 18.4800n {vdd}
+ 18.5050n 0 21.2000n 0 21.2250n {vdd} 23.7000n {vdd}
+ 23.7250n 0 25.8000n 0 25.8250n {vdd} 28.3000n {vdd}
+ 28.3250n 0 31.0000n 0 31.0250n {vdd} 33.5000n {vdd}
+ 33.5250n 0 36.0000n 0 36.0250n {vdd} 38.5000n {vdd}
+ 38.5250n 0 41.0000n 0 41.0250n {vdd} 43.5000n {vdd}
+ 43.5250n 0 46.2000n 0 46.2250n {vdd} 48.7000n {vdd}
+ 48.7250n 0 56.0000n 0 56.0250n {vdd} 58.5000n {vdd}
+ 58.5250n 0 )
Vrst rst 0 pwl(0 {vdd} 0.5n {vdd} 0.525n 0 33.5n 0 33.525n {vdd} 42.5n {vdd} 42.525n 0)
XDUT ref fb rst up upb dn dnb vdd vss pfd
* the real pumps as the load (R13): cp_int and cp_prop (code 7), biases ideal, outputs held at vdd/2 by
* sources that read each pump's output current (up/dn charge per cycle)
Vmid vmid 0 {vdd/2}
Vlo vlo 0 0.3
Vhi vhi 0 {vdd-0.3}
Vcm vcm 0 {vdd/2}
Iibi vdd ibi 20u
Iibp vdd ibp 50u
Vvi vint 0 {vdd/2}
Vvp vprop 0 {vdd/2}
XCPI up upb dn dnb 0 0 0 vmid vlo vhi ibi vint vdd vdd vss cp_int
XCPP up upb dn dnb vdd vdd vdd 0 0 vcm vcm ibp vprop vdd vdd vss cp_prop
.options method=trap
.control
tran 1p 58n 0 1p
let hv = v(vdd)[0]/2
let vv = v(vdd)[0]
* cycle 1 (zero offset): rise and fall crossings of every output
meas tran tur when v(up)=$&hv rise=1 from=5.5n to=8n
meas tran tuf when v(up)=$&hv fall=1 from=5.5n to=8n
meas tran tdr when v(dn)=$&hv rise=1 from=5.5n to=8n
meas tran tdf when v(dn)=$&hv fall=1 from=5.5n to=8n
meas tran tubf when v(upb)=$&hv fall=1 from=5.5n to=8n
meas tran tubr when v(upb)=$&hv rise=1 from=5.5n to=8n
meas tran tdbf when v(dnb)=$&hv fall=1 from=5.5n to=8n
meas tran tdbr when v(dnb)=$&hv rise=1 from=5.5n to=8n
* min(a,b) = (a+b-|a-b|)/2, max(a,b) = (a+b+|a-b|)/2 (ngspice max/min take one vector)
* peak of the narrower pulse at zero offset: up and dn must reach the rail (no dead zone)
meas tran upk max v(up) from=5.5n to=8n
meas tran dpk max v(dn) from=5.5n to=8n
let peak_pct = 100*(upk+dpk-abs(upk-dpk))/2/vv
let reset_ps = 1e12*((tuf+tdf-abs(tuf-tdf))/2 - (tur+tdr+abs(tur-tdr))/2)
let skew_ps = 1e12*(tur - tdr)
let skew_fall_ps = 1e12*(tuf - tdf)
let al = vector(4)
let al[0] = abs(tur - tubf)
let al[1] = abs(tuf - tubr)
let al[2] = abs(tdr - tdbf)
let al[3] = abs(tdf - tdbr)
let align_ps = 1e12*vecmax(al)
* net up-minus-dn width per cycle, as pump charge sees it
let nd = (v(up) - v(dn))/vv
meas tran n0 integ nd from=5.5n to=8n
meas tran np20 integ nd from=10.5n to=13n
meas tran nm20 integ nd from=15.5n to=18n
meas tran np200 integ nd from=20.5n to=23n
meas tran nm200 integ nd from=25.5n to=28n
meas tran n9 integ nd from=45.5n to=48n
let net_0_ps = 1e12*n0
let net_p20_ps = 1e12*np20
let net_m20_ps = 1e12*nm20
let net_p200_ps = 1e12*np200
let net_m200_ps = 1e12*nm200
let rst_next_ps = 1e12*n9
* both pulses fire at +-20 ps (no dead zone)
meas tran wu2 trig v(up) val=$&hv rise=1 targ v(up) val=$&hv fall=1 from=10.5n to=13n
meas tran wd2 trig v(dn) val=$&hv rise=1 targ v(dn) val=$&hv fall=1 from=10.5n to=13n
meas tran wu3 trig v(up) val=$&hv rise=1 targ v(up) val=$&hv fall=1 from=15.5n to=18n
meas tran wd3 trig v(dn) val=$&hv rise=1 targ v(dn) val=$&hv fall=1 from=15.5n to=18n
let minw_p20_ps = 1e12*(wu2+wd2-abs(wu2-wd2))/2
let minw_m20_ps = 1e12*(wu3+wd3-abs(wu3-wd3))/2
* rst holds both low, and nothing sets on its release while ref/fb are high
meas tran umx max v(up) from=34n to=45.9n
meas tran dmx max v(dn) from=34n to=45.9n
let rst_hold_mv = 1000*(umx+dmx+abs(umx-dmx))/2
* tri-state: up holds across ref low with no fb edge
meas tran umn min v(up) from=51.3n to=56n
let tri_hold_mv = 1000*umn
meas tran iavg avg i(vdd) from=6n to=36n
meas tran ubmn min v(upb) from=5.5n to=8n
meas tran dbmn min v(dnb) from=5.5n to=8n
let sw = vector(4)
let sw[0] = upk
let sw[1] = dpk
let sw[2] = vv - ubmn
let sw[3] = vv - dbmn
let swing_pct = 100*vecmin(sw)/vv
let v10 = 0.1*vv
let v90 = 0.9*vv
meas tran rup trig v(up) val=$&v10 rise=1 targ v(up) val=$&v90 rise=1 from=5.5n to=8n
meas tran rdn trig v(dn) val=$&v10 rise=1 targ v(dn) val=$&v90 rise=1 from=5.5n to=8n
let rise_up_ps = rup*1e12
let rise_dn_ps = rdn*1e12
let iin = i(Vvi)
let ipn = i(Vvp)
meas tran qi integ iin from=5.5n to=10.5n
meas tran qp integ ipn from=5.5n to=10.5n
let int_net_ps = qi/80e-6*1e12
let prop_net_ps = qp/0.51e-3*1e12
let power_mw = -1000*iavg*vv
echo "reset_ps = $&reset_ps"
echo "peak_pct = $&peak_pct"
echo "skew_ps = $&skew_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "align_ps = $&align_ps"
echo "net_0_ps = $&net_0_ps"
echo "net_p20_ps = $&net_p20_ps"
echo "net_m20_ps = $&net_m20_ps"
echo "net_p200_ps = $&net_p200_ps"
echo "net_m200_ps = $&net_m200_ps"
echo "minw_p20_ps = $&minw_p20_ps"
echo "minw_m20_ps = $&minw_m20_ps"
echo "rst_hold_mv = $&rst_hold_mv"
echo "rst_next_ps = $&rst_next_ps"
echo "tri_hold_mv = $&tri_hold_mv"
echo "power_mw = $&power_mw"
echo "swing_pct = $&swing_pct"
echo "rise_up_ps = $&rise_up_ps"
echo "rise_dn_ps = $&rise_dn_ps"
echo "int_net_ps = $&int_net_ps"
echo "prop_net_ps = $&prop_net_ps"
.endc
.end
