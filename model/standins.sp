* Behavioural stand-ins for the leaf cells, with the same ports as blocks/<cell>.sp and the name bhv_<cell>.
* The loop was first closed on these; benches/lock.py --bhv CELL,... swaps any set of them back in for the
* transistors, one at a time. They are ngspice sources and XSPICE gates: equations, not circuits.
*   s(x)  = smooth logic level of a CMOS node, 0 .. 1 around vdd/2
*   VCO   : a quadrature oscillator, dx/dt = -w y + a (1 - r^2) x, dy/dt = w x + a (1 - r^2) y,
*           w = 2 pi (f0(b) + Kvi (vint - vmid) + Kvp (vprop - vcm))
*   ILFD  : the same oscillator at w_free/2 with an injection term k vin x in dy/dt, whose average is
*           (k/4) cos(2 theta_in - 2 theta): a divide-by-2 locking term with range k/4 (rad/s)
*   pumps : I = Ii (s(up) - s(dn)) into Ci; Ip (0.6 + 0.06 code) (s(up) - s(dn)) into Rp || Cp to vcm
* Numbers are the plan's first cut (architecture, sections 1 and 2) until the fit replaces them.

.param bhv_f0 = 6.98e9          $ band 0 at vmid (plan: 5.80 .. 7.05 GHz over 16 bands)
.param bhv_fstep = 74e6         $ band step
.param bhv_kvi = 225e6          $ Hz/V, integral varactor
.param bhv_kvp = 120e6          $ Hz/V, proportional varactor
.param bhv_ilfd_range = 150e6   $ Hz, ILFD output-referred half range (input-referred 2x)

.func sl(v, vd) {0.5*(1 + tanh((v - vd/2)/0.03))}

.subckt bhv_bias en vdd vss ib_vco ib_buf ib_ilfd ib_cpi ib_cpp vmid vcm vlo vhi vcas
Bvco vdd ib_vco I = 50u*sl(V(en,vss), V(vdd,vss))
Bbuf vdd ib_buf I = 50u*sl(V(en,vss), V(vdd,vss))
Bilfd vdd ib_ilfd I = 50u*sl(V(en,vss), V(vdd,vss))
Bcpi vdd ib_cpi I = 20u*sl(V(en,vss), V(vdd,vss))
Bcpp vdd ib_cpp I = 50u*sl(V(en,vss), V(vdd,vss))
Bmid vmid vss V = V(vdd,vss)/2
Bcm vcm vss V = V(vdd,vss)/2
Blo vlo vss V = 0.3
Bhi vhi vss V = V(vdd,vss) - 0.3
Bcas vcas vss V = V(vdd,vss)/2
.ends bhv_bias

* Tri-state PFD: two D flip-flops with D = 1, reset by (up and dn) after 80 ps, or by rst.
.subckt bhv_pfd ref fb rst up upb dn dnb vdd vss
Aadc [ref fb rst] [dref dfb drst] bhv_adc
Ahi hi bhv_buf_hi
Aup hi dref nos rsta dup dupb bhv_ff
Adn hi dfb nos rsta ddn ddnb bhv_ff
Aand [dup ddn] both bhv_and
Aor [both drst] rsta bhv_or
Alo nos bhv_zero
Adac [dup dupb ddn ddnb] [up upb dn dnb] bhv_dac
.model bhv_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1e-12 fall_delay=1e-12)
.model bhv_dac dac_bridge(out_low=0 out_high={vdd} out_undef=0.6 input_load=1e-15 t_rise=20e-12 t_fall=20e-12)
.model bhv_ff d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model bhv_and d_and(rise_delay=50e-12 fall_delay=50e-12 input_load=1e-15)
.model bhv_or d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model bhv_buf_hi d_pullup(load=1e-15)
.model bhv_zero d_pulldown(load=1e-15)
.ends bhv_pfd

.subckt bhv_cp_int up upb dn dnb hold tsel1 tsel0 vmid vlo vhi ib vint en vdd vss
Rib ib vss 10k
Bcp vss vint I = 80u*(sl(V(up,vss),V(vdd,vss)) - sl(V(dn,vss),V(vdd,vss)))*(1 - sl(V(hold,vss),V(vdd,vss)))*sl(V(en,vss),V(vdd,vss))
+ * (1 - exp(-max(V(vint,vss),0)/0.1)) * (1 - exp(-max(V(vdd,vint),0)/0.1))
Btie vint vss I = sl(V(hold,vss),V(vdd,vss))*(V(vint,vss) - (sl(V(tsel1,vss),V(vdd,vss))*V(vhi,vss)
+ + (1-sl(V(tsel1,vss),V(vdd,vss)))*(sl(V(tsel0,vss),V(vdd,vss))*V(vlo,vss) + (1-sl(V(tsel0,vss),V(vdd,vss)))*V(vmid,vss))))/1k
Ci vint vss 10p
.ends bhv_cp_int

.subckt bhv_cp_prop up upb dn dnb t0 t1 t2 t3 hold vcm vcas ib vprop en vdd vss
Rib ib vss 10k
Bcp vss vprop I = 0.5m*(0.6 + 0.06*(8*sl(V(t3,vss),V(vdd,vss)) + 4*sl(V(t2,vss),V(vdd,vss)) + 2*sl(V(t1,vss),V(vdd,vss))
+ + sl(V(t0,vss),V(vdd,vss))))*(sl(V(up,vss),V(vdd,vss)) - sl(V(dn,vss),V(vdd,vss)))*(1 - sl(V(hold,vss),V(vdd,vss)))
+ * sl(V(en,vss),V(vdd,vss))
Rp vprop vcm 12k
Cp vprop vss 0.5p
Btie vprop vss I = sl(V(hold,vss),V(vdd,vss))*V(vprop,vcm)/1k
.ends bhv_cp_prop

* VCO: quadrature oscillator on two 1 pF state nodes, amplitude 1, a kick at t = 0 to start it.
.subckt bhv_vco tp tn ct vint vprop b0 b1 b2 b3 ib en vdd vss
Rib ib vss 10k
Bw w vss V = 2*pi*(bhv_f0 - bhv_fstep*(8*sl(V(b3,vss),V(vdd,vss)) + 4*sl(V(b2,vss),V(vdd,vss)) + 2*sl(V(b1,vss),V(vdd,vss))
+ + sl(V(b0,vss),V(vdd,vss))) + bhv_kvi*(V(vint,vss) - 0.6) + bhv_kvp*(V(vprop,vss) - 0.6))
Bx vss x I = 1p*(-V(w)*V(y) + 2e9*(1 - V(x)^2 - V(y)^2)*V(x))
By vss y I = 1p*( V(w)*V(x) + 2e9*(1 - V(x)^2 - V(y)^2)*V(y))
Cx x vss 1p
Cy y vss 1p
Ikick vss x PWL(0 0 1p 0.1 11p 0.1 12p 0)
* the tank's centre tap sits below vdd (PMOS tail into the coil's centre tap, design review R12)
Bct ct vss V = 0.5
Btp tp vss V = V(ct,vss) + 0.5*V(x)*sl(V(en,vss),V(vdd,vss))
Btn tn vss V = V(ct,vss) - 0.5*V(x)*sl(V(en,vss),V(vdd,vss))
.ends bhv_vco

.subckt bhv_coil_vco p n ct
R1 p ct 1meg
R2 n ct 1meg
.ends bhv_coil_vco

.subckt bhv_vco_buf inp inn outp outn ib en vdd vss
Rib ib vss 10k
Bp outp vss V = 0.85 + 0.4*tanh(4*V(inp,inn))*sl(V(en,vss),V(vdd,vss))
Bn outn vss V = 0.85 - 0.4*tanh(4*V(inp,inn))*sl(V(en,vss),V(vdd,vss))
.ends bhv_vco_buf

* ILFD: oscillator near f_in/2; injection k (vinjp - vinjn)/0.8 x into dy/dt locks theta to theta_in/2.
.subckt bhv_ilfd op on injp injn ljp ljn l2p l2n c0 c1 c2 c3 vint ib en vdd vss
Rib ib vss 10k
Rlj1 ljp vss 1meg
Rlj2 ljn vss 1meg
Rl21 l2p vss 1meg
Rl22 l2n vss 1meg
Bw w vss V = pi*(bhv_f0 - bhv_fstep*(8*sl(V(c3,vss),V(vdd,vss)) + 4*sl(V(c2,vss),V(vdd,vss)) + 2*sl(V(c1,vss),V(vdd,vss))
+ + sl(V(c0,vss),V(vdd,vss))) + bhv_kvi*(V(vint,vss) - 0.6))
Bx vss x I = 1p*(-V(w)*V(y) + 2e9*(1 - V(x)^2 - V(y)^2)*V(x))
By vss y I = 1p*( V(w)*V(x) + 2e9*(1 - V(x)^2 - V(y)^2)*V(y) + 4*2*pi*bhv_ilfd_range*V(injp,injn)/0.8*V(x))
Cx x vss 1p
Cy y vss 1p
Ikick vss x PWL(0 0 1p 0.1 11p 0.1 12p 0)
Bp op vss V = 0.6 + 0.4*V(x)*sl(V(en,vss),V(vdd,vss))
Bn on vss V = 0.6 - 0.4*V(x)*sl(V(en,vss),V(vdd,vss))
.ends bhv_ilfd

.subckt bhv_coil_ilfd l1p l1n l2p l2n ljp ljn
R1 l1p l1n 1meg
R2 l2p l2n 1meg
R3 ljp ljn 1meg
.ends bhv_coil_ilfd

.subckt bhv_c2c inp inn outp outn en vdd vss
Bp outp vss V = V(vdd,vss)*0.5*(1 + tanh(30*V(inp,inn)))*sl(V(en,vss),V(vdd,vss))
Bn outn vss V = V(vdd,vss)*0.5*(1 - tanh(30*V(inp,inn)))*sl(V(en,vss),V(vdd,vss))
.ends bhv_c2c

* output driver: its corrected outputs, a clean restatement of its inputs (50 % duty by its own loop)
.subckt bhv_outdrv inp inn outp outn en vdd vss
Bp outp vss V = V(vdd,vss)*0.5*(1 + tanh(30*V(inp,inn)))*sl(V(en,vss),V(vdd,vss))
Bn outn vss V = V(vdd,vss)*0.5*(1 - tanh(30*V(inp,inn)))*sl(V(en,vss),V(vdd,vss))
.ends bhv_outdrv

* Johnson ring of 8 flip-flops, D0 = not Q7, held in state 3 (Q0..Q2 set) as tspc_div16 reads in reset, with its
* release synchroniser (the first clk edge after rstb rises moves nothing) and its retiming flop (fb = not Q7
* two clk edges later): after rstb rises, fb rises at the 16th clk edge (design review R23).
.subckt bhv_tspc_div16 clk clkb rstb j0 j1 j2 j3 j4 j5 j6 j7 fb vdd vss
Rclkb clkb vss 1meg
Aadc [clk rstb] [dclk drstb] bhv_dadc
Ainv drstb drst bhv_inv
Alo nos bhv_dzero
Ahi one bhv_done
Ago one dclk nos drst go gob bhv_dff
Af0 q7b dclk gob nos q0 q0b bhv_dff
Af1 q0 dclk gob nos q1 q1b bhv_dff
Af2 q1 dclk gob nos q2 q2b bhv_dff
Af3 q2 dclk nos gob q3 q3b bhv_dff
Af4 q3 dclk nos gob q4 q4b bhv_dff
Af5 q4 dclk nos gob q5 q5b bhv_dff
Af6 q5 dclk nos gob q6 q6b bhv_dff
Af7 q6 dclk nos gob q7 q7b bhv_dff
Ar1 q7b dclk gob nos r1 r1b bhv_dff
Ar2 r1 dclk gob nos r2 r2b bhv_dff
Adac [q0 q1 q2 q3 q4 q5 q6 q7 r2] [j0 j1 j2 j3 j4 j5 j6 j7 fb] bhv_ddac
.model bhv_dadc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1e-12 fall_delay=1e-12)
.model bhv_ddac dac_bridge(out_low=0 out_high={vdd} out_undef=0.6 input_load=1e-15 t_rise=20e-12 t_fall=20e-12)
.model bhv_dff d_dff(clk_delay=40e-12 set_delay=40e-12 reset_delay=40e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model bhv_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model bhv_dzero d_pulldown(load=1e-15)
.model bhv_done d_pullup(load=1e-15)
.ends bhv_tspc_div16
