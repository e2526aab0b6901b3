* loop.sp: mystrobe's behavioural loop (architecture section 4), the subcircuit that the model bench
* (model/fit.py) and the co-simulation harness (model/harness.py) both run.
*
*   ref -> PFD (XSPICE flops, fitted reset delay) -> up/dn -> filter.va (pumps, Ci, Rp || Cp, hold, tie)
*       -> vint, vprop -> vco.va (VCO phase, ILFD by Adler's law, Johnson ring) -> fb, j[7:0], theta, thetai
*
* Inputs are CMOS levels (0 / vdd); fb and j0..j7 are smooth CMOS-level waveforms; theta is the VCO phase
* and thetai the ILFD output phase, in cycles (1 V a cycle); the instance parameters th0 and thi0 (cycles) set
* both phases at t = 0, so a run can close the loop at any phase (the harness's 8 closing phases). k1 k0 (inj_bias) are accepted and not modelled:
* the ILFD's w_L is fitted at each band's table inj_bias. The numbers come from the parameter file that
* fit.py writes for the corner into its run folder (never committed): it defines the .param values used
* below and the .model cards mys_vco_m (mystrobe_vco) and mys_filter_m (mystrobe_filter). A deck includes
* that file, then this one, and loads vco.osdi and filter.osdi (compiled by fit.py with OpenVAF) through an
* `osdi` line in the run folder's .spiceinit.
*
* Time step: the phases are integrated, so nothing runs at 6.4 GHz; fb passes through a 100 ohm, 100 fF
* RC (10 ps, taken out of the fitted ring delay) whose charge makes the simulator refine its step at every
* fb edge, so the PFD's adc_bridge sees fb within a picosecond or two. j0..j7 have no such RC: they are
* sampled by the logic only, and a step of up to mys_jstep (the harness's maximum step) delays them.
*
* PFD: two d_dff with D = 1 clocked by ref and fb; up and dn reset both through an AND gate whose delay
* is fitted so that the reset pulse at zero phase offset equals the transistor PFD's (pfd with the real
* pumps as load, at the corner); pfd_rst (high) holds both flops reset. Every XSPICE delay is set.

.subckt mystrobe_model ref pfd_rst div_rstb hold tsel1 tsel0 b0 b1 b2 b3 c0 c1 c2 c3 k0 k1 t0 t1
+ t2 t3 en_bias en_rf en_div en_cp fb j0 j1 j2 j3 j4 j5 j6 j7 theta thetai vint vprop vdd vss th0=0 thi0=0

* --- PFD
Aadc [ref fb pfd_rst] [dref dfb drst] mys_adc
Ahi hi mys_one
Alo lo mys_zero
Aup hi dref lo rsta dup dupb mys_dff
Adn hi dfb lo rsta ddn ddnb mys_dff
Aand [dup ddn] both mys_and
Aor [both drst] rsta mys_or
Adac [dup ddn] [up dn] mys_dac
.model mys_adc adc_bridge(in_low={mys_vdd/2} in_high={mys_vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model mys_dac dac_bridge(out_low=0 out_high={mys_vdd} out_undef={mys_vdd/2} input_load=1e-15
+ t_rise={mys_tedge} t_fall={mys_tedge})
.model mys_dff d_dff(clk_delay={mys_tck} set_delay={mys_tck} reset_delay={mys_trst} ic=0
+ rise_delay=1e-12 fall_delay=1e-12 data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15)
.model mys_and d_and(rise_delay={mys_tand} fall_delay={mys_tand} input_load=1e-15)
.model mys_or d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model mys_one d_pullup(load=1e-15)
.model mys_zero d_pulldown(load=1e-15)

* --- pumps and filter
Nflt up dn hold tsel1 tsel0 t0 t1 t2 t3 en_cp en_bias vint vprop vdd vss mys_filter_m

* --- VCO, ILFD and ring
Nvco b0 b1 b2 b3 c0 c1 c2 c3 en_bias en_rf en_div div_rstb vint vprop theta thetai fbx
+ j0 j1 j2 j3 j4 j5 j6 j7 vdd vss mys_vco_m th0={th0} thi0={thi0}
* fb's RC (step control at its edges; its 10 ps are in the fitted ring delay); the PFD reads fb
Rfb fbx fb 100
Cfb fb vss 100f
.ends mystrobe_model
