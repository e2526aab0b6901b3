* fw_plan_params.inc: a parameter file for model/loop.sp in the form model/fit.py writes, with the plan's
* first-cut numbers (architecture sections 1 and 2, and the first VCO bench: 16 bands 76 MHz apart, band 7 at
* 6.4 GHz at vmid, Kvi 286 MHz/V, Kvp 125 MHz/V; each ILFD code's free-running frequency at half the mean of
* the bands the provisional table maps to it, w_L 150 MHz), NOT a fit: the harness's own test input
* (tests/test_harness.py). Its reach: 5.706 GHz (band 15 at 0.3 V) to 7.018 GHz (band 0 at 0.9 V).
.param mys_vdd=1.2 mys_tedge=20p mys_tck=30p mys_trst=30p mys_tand=60p mys_jstep=50p
.model mys_vco_m mystrobe_vco
+ vlo_fit=0.3 vmid_fit=0.6 vhi_fit=0.9 vcm=0.6 kout_lo=1 kout_hi=1 psi0=0 dck=0.8 dff=0.3
+ fl_0=6.8462e+09 fm_0=6.932e+09 fh_0=7.0178e+09 kvp_0=125e6
+ fl_1=6.7702e+09 fm_1=6.856e+09 fh_1=6.9418e+09 kvp_1=125e6
+ fl_2=6.6942e+09 fm_2=6.78e+09 fh_2=6.8658e+09 kvp_2=125e6
+ fl_3=6.6182e+09 fm_3=6.704e+09 fh_3=6.7898e+09 kvp_3=125e6
+ fl_4=6.5422e+09 fm_4=6.628e+09 fh_4=6.7138e+09 kvp_4=125e6
+ fl_5=6.4662e+09 fm_5=6.552e+09 fh_5=6.6378e+09 kvp_5=125e6
+ fl_6=6.3902e+09 fm_6=6.476e+09 fh_6=6.5618e+09 kvp_6=125e6
+ fl_7=6.3142e+09 fm_7=6.4e+09 fh_7=6.4858e+09 kvp_7=125e6
+ fl_8=6.2382e+09 fm_8=6.324e+09 fh_8=6.4098e+09 kvp_8=125e6
+ fl_9=6.1622e+09 fm_9=6.248e+09 fh_9=6.3338e+09 kvp_9=125e6
+ fl_10=6.0862e+09 fm_10=6.172e+09 fh_10=6.2578e+09 kvp_10=125e6
+ fl_11=6.0102e+09 fm_11=6.096e+09 fh_11=6.1818e+09 kvp_11=125e6
+ fl_12=5.9342e+09 fm_12=6.02e+09 fh_12=6.1058e+09 kvp_12=125e6
+ fl_13=5.8582e+09 fm_13=5.944e+09 fh_13=6.0298e+09 kvp_13=125e6
+ fl_14=5.7822e+09 fm_14=5.868e+09 fh_14=5.9538e+09 kvp_14=125e6
+ fl_15=5.7062e+09 fm_15=5.792e+09 fh_15=5.8778e+09 kvp_15=125e6
+ wf_0=3.542e+09 kwf_0=143e6 wl_0=150e6
+ wf_1=3.504e+09 kwf_1=143e6 wl_1=150e6
+ wf_2=3.466e+09 kwf_2=143e6 wl_2=150e6
+ wf_3=3.409e+09 kwf_3=143e6 wl_3=150e6
+ wf_4=3.352e+09 kwf_4=143e6 wl_4=150e6
+ wf_5=3.295e+09 kwf_5=143e6 wl_5=150e6
+ wf_6=3.238e+09 kwf_6=143e6 wl_6=150e6
+ wf_7=3.181e+09 kwf_7=143e6 wl_7=150e6
+ wf_8=3.124e+09 kwf_8=143e6 wl_8=150e6
+ wf_9=3.086e+09 kwf_9=143e6 wl_9=150e6
+ wf_10=3.029e+09 kwf_10=143e6 wl_10=150e6
+ wf_11=2.972e+09 kwf_11=143e6 wl_11=150e6
+ wf_12=2.934e+09 kwf_12=143e6 wl_12=150e6
+ wf_13=2.896e+09 kwf_13=143e6 wl_13=150e6
+ wf_14=2.858e+09 kwf_14=143e6 wl_14=150e6
+ wf_15=2.82e+09 kwf_15=143e6 wl_15=150e6
.model mys_filter_m mystrobe_filter ii_up=80u ii_dn=80u ci=10p rp=12k cp=0.5p vmid=0.6 vlo=0.3 vhi=0.9 vcm=0.6
