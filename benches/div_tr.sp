* div_tr: c2c and tspc_div16 at transistor level, one transient
* A: c2c, 3.2 GHz sine 150 mV peak per side (CM 0.6 V, 50 ohm), 100 fF per side
* B: c2c, as A at 400 mV peak per side
* C: c2c (150 mV in) -> tspc_div16 at 3.2 GHz, rstb released at 2.18 ns (~240 ps before a clk rise at tt)
* D: tspc_div16 from an illegal state: ring e0..e3 = 1101 (with 0010, the slowest to recover: 3 half-rate
*    clocks by exhaustive logic check, 6 clk cycles, and the shadows one clk later), odd phases 1010, ideal clock
* E: c2c (150 mV in) -> tspc_div16 at 4.0 GHz (margin)
* F: c2c with en low, 400 mV in: outp held low, outn held high, supply current
.options method=trap
Vdd vdd 0 {vdd}
* per-part supply ammeters
VmA vdd vdda 0
VmB vdd vddb 0
VmCc vdd vddcc 0
VmCd vdd vddcd 0
VmD vdd vddd 0
VmE vdd vdde 0
VmF vdd vddf 0
Ven en 0 {vdd}

* --- A and B: output c2c
VsAp sap 0 sin(0.6 0.15 3.2G 0 0 0)
VsAn san 0 sin(0.6 0.15 3.2G 0 0 180)
RsAp sap iap 50
RsAn san ian 50
XA iap ian oap oan en vdda 0 c2c
CAp oap 0 100f
CAn oan 0 100f
VsBp sbp 0 sin(0.6 0.4 3.2G 0 0 0)
VsBn sbn 0 sin(0.6 0.4 3.2G 0 0 180)
RsBp sbp ibp 50
RsBn sbn ibn 50
XB ibp ibn obp obn en vddb 0 c2c
CBp obp 0 100f
CBn obn 0 100f

* --- C: divider at 3.2 GHz, clocked by its own c2c; outn loaded like clk
VsCp scp 0 sin(0.6 0.15 3.2G 0 0 0)
VsCn scn 0 sin(0.6 0.15 3.2G 0 0 180)
RsCp scp icp 50
RsCn scn icn 50
XCc icp icn clkc clkcn en vddcc 0 c2c
CCn clkcn 0 60f
Vrst rstb 0 pwl(0 0 2.17n 0 2.19n {vdd})
XCd clkc clkcn rstb jc0 jc1 jc2 jc3 jc4 jc5 jc6 jc7 fbc vddcd 0 tspc_div16
CCj0 jc0 0 5f
CCj1 jc1 0 5f
CCj2 jc2 0 5f
CCj3 jc3 0 5f
CCj4 jc4 0 5f
CCj5 jc5 0 5f
CCj6 jc6 0 5f
CCj7 jc7 0 5f
CCfb fbc 0 10f

* --- D: illegal start, ideal 3.2 GHz clock (first rising edge at 0.2 ns), rstb high throughout
VckD ckd 0 pulse(0 {vdd} 0.2n 20p 20p 136.25p 312.5p)
* its complement on the dummy clock input
VckDb ckdb 0 pulse({vdd} 0 0.2n 20p 20p 136.25p 312.5p)
XDd ckd ckdb vddd jd0 jd1 jd2 jd3 jd4 jd5 jd6 jd7 fbd vddd 0 tspc_div16
CDj0 jd0 0 5f
CDj1 jd1 0 5f
CDj2 jd2 0 5f
CDj3 jd3 0 5f
CDj4 jd4 0 5f
CDj5 jd5 0 5f
CDj6 jd6 0 5f
CDj7 jd7 0 5f
CDfb fbd 0 10f
* ring x0 = e0, x1 = not e1, x2 = not e2, x3 = e3; shadows s0 = not e0, s1 = e1, s2 = e2, s3 = not e3
* (see blocks/tspc_div16.sp); xt low; the release synchroniser's x (rst_s before its buffers) low, so the
* flops start out of reset (else its undetermined start could reset the ring before it is ever illegal)
.ic v(xdd.x0)={vdd} v(xdd.x1)=0 v(xdd.x2)={vdd} v(xdd.x3)={vdd}
+ v(xdd.s0)=0 v(xdd.s1)=0 v(xdd.s2)={vdd} v(xdd.s3)={vdd} v(xdd.xt)=0 v(xdd.xs)=0

* --- E: divider at 4.0 GHz
VsEp sep 0 sin(0.6 0.15 4.0G 0 0 0)
VsEn sen 0 sin(0.6 0.15 4.0G 0 0 180)
RsEp sep iep 50
RsEn sen ien 50
XEc iep ien clke clken en vdde 0 c2c
CEn clken 0 60f
XEd clke clken rstb je0 je1 je2 je3 je4 je5 je6 je7 fbe vdde 0 tspc_div16
CEj0 je0 0 5f
CEj1 je1 0 5f
CEj2 je2 0 5f
CEj3 je3 0 5f
CEj4 je4 0 5f
CEj5 je5 0 5f
CEj6 je6 0 5f
CEj7 je7 0 5f
CEfb fbe 0 10f

* --- F: disabled c2c
Venlo enlo 0 0
VsFp sfp 0 sin(0.6 0.4 3.2G 0 0 0)
VsFn sfn 0 sin(0.6 0.4 3.2G 0 0 180)
RsFp sfp ifp 50
RsFn sfn ifn 50
XF ifp ifn ofp ofn enlo vddf 0 c2c
CFp ofp 0 100f
CFn ofn 0 100f

.tran 2p 24n

.control
set noaskquit
run
meas tran vddv avg v(vdd) from=1n to=2n
let vh = vddv/2
* ---- c2c duty, delay and power over 10 cycles from 3.125 ns (10 periods settled)
foreach part a b
  let ths = 0
  let thsn = 0
  let k = 1
  while k <= 10
    meas tran tr when v(o{$part}p)=$&vh rise=$&k td=3.125n
    meas tran tf when v(o{$part}p)=$&vh fall=1 td=$&tr
    meas tran trn when v(o{$part}n)=$&vh rise=$&k td=3.125n
    meas tran tfn when v(o{$part}n)=$&vh fall=1 td=$&trn
    let ths = ths + tf - tr
    let thsn = thsn + tfn - trn
    let k = k + 1
  end
  let duty = 100*ths/10/312.5e-12
  let dutyn = 100*thsn/10/312.5e-12
  * delay: source differential rising crossing to the next outp rising crossing
  meas tran tin when v(s{$part}p)=v(s{$part}n) rise=1 td=3.125n
  * delays are taken modulo one period, in 100 ... 412 ps (150 mV at ss_hot is ~335 ps)
  let tin1 = tin + 100e-12
  meas tran tout when v(o{$part}p)=$&vh rise=1 td=$&tin1
  meas tran toutn when v(o{$part}n)=$&vh fall=1 td=$&tin1
  let delay = (tout - tin)*1e12
  let skew = (toutn - tout)*1e12
  meas tran iav avg i(vm{$part}) from=3.125n to=6.25n
  let pw = iav*vddv*1e3
  echo "c2c_{$part}_duty_pct = $&duty"
  echo "c2c_{$part}_duty_n_pct = $&dutyn"
  echo "c2c_{$part}_delay_ps = $&delay"
  echo "c2c_{$part}_skew_ps = $&skew"
  echo "c2c_{$part}_power_mw = $&pw"
end
* ---- divider at 3.2 GHz: first fb rise after rstb, the 16th clk rise after rstb (release synchroniser, preset
* state 3 and fb's retiming flop, design review R23), period
meas tran trel when v(rstb)=$&vh rise=1
meas tran tfb1 when v(fbc)=$&vh rise=1 td=$&trel
meas tran tck1 when v(clkc)=$&vh rise=1 td=$&trel
meas tran tfb2 when v(fbc)=$&vh rise=2 td=$&trel
meas tran tfb4 when v(fbc)=$&vh rise=4 td=$&trel
meas tran tfbf when v(fbc)=$&vh fall=3 td=$&trel
let fbper = (tfb4 - tfb2)/2*1e9
let fbduty = 100*(tfbf - tfb2)/(tfb4 - tfb2)*2
let tfirst = (tfb1 - trel)*1e9
* clk to fb under the contract (fb rises D after the 16th clk rise after release, and every 16 after):
* the second fb rise follows the 32nd; D is the retiming flop's output stage and fb's inverter
let ck2fb = (tfb2 - tck1 - 31*312.5e-12)*1e12
let rel2ck = (tck1 - trel)*1e12
meas tran iavd avg i(vmcd) from=$&tfb2 to=$&tfb4
meas tran iavc avg i(vmcc) from=$&tfb2 to=$&tfb4
let pwd = iavd*vddv*1e3
let pwc = iavc*vddv*1e3
echo "div_fb_period_ns = $&fbper"
echo "div_fb_duty_pct = $&fbduty"
echo "div_fb_first_rise_ns = $&tfirst"
echo "div_clk_to_fb_ps = $&ck2fb"
echo "div_rstb_to_first_clk_ps = $&rel2ck"
echo "div_power_mw = $&pwd"
echo "div_c2c_power_mw = $&pwc"
* ---- illegal start: sample j at mid-low of each clock (clock falls at 0.2n+156.25p+k*312.5p)
let nill = 0
let lastill = -1
let k = 0
while k < 40
  let ts = 0.2e-9 + 0.25e-9 + k*312.5e-12
  let ntr = 0
  let jprev = -1
  let word = 0
  foreach b 0 1 2 3 4 5 6 7
    meas tran jv find v(jd{$b}) at=$&ts
    let jb = jv gt vh
    if jprev >= 0
      if jb ne jprev
        let ntr = ntr + 1
      end
    end
    let jprev = jb
    let word = word*2 + jb
  end
  if ntr > 1
    let nill = nill + 1
    let lastill = k
  end
  echo "illegal start: clock $&k, j0..j7 as binary word $&word, transitions $&ntr"
  let k = k + 1
end
let recov = lastill + 2
echo "div_ill_illegal_samples = $&nill"
echo "div_ill_recover_clocks = $&recov"
meas tran tdf2 when v(fbd)=$&vh rise=1 td=6n
meas tran tdf4 when v(fbd)=$&vh rise=3 td=6n
let fbdper = (tdf4 - tdf2)/2*1e9
echo "div_ill_fb_period_ns = $&fbdper"
* ---- 4 GHz margin
meas tran tfe1 when v(fbe)=$&vh rise=1 td=$&trel
meas tran tfe2 when v(fbe)=$&vh rise=2 td=$&trel
meas tran tfe4 when v(fbe)=$&vh rise=4 td=$&trel
let feper = (tfe4 - tfe2)/2*1e9
let fefirst = (tfe1 - trel)*1e9
echo "div4g_fb_period_ns = $&feper"
echo "div4g_fb_first_rise_ns = $&fefirst"
* ---- disabled c2c
meas tran ofpmax max v(ofp) from=2n to=6n
meas tran ofnmin min v(ofn) from=2n to=6n
meas tran iavf avg i(vmf) from=3.125n to=6.25n
let pwf = iavf*vddv*1e3
echo "c2c_off_outp_max_v = $&ofpmax"
echo "c2c_off_outn_min_v = $&ofnmin"
echo "c2c_off_power_mw = $&pwf"
.endc
.end
