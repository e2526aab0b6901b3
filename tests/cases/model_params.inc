* Hand-written parameters of the behavioural model for the project's tests (tests/test_model_fit.py):
* plan numbers (architecture section 1: bands 74 MHz apart about 6.46 GHz at band 7, Kvi about 225 MHz/V,
* Kvp 125 MHz/V, Ip 0.5 mA x (0.6 + 0.06 code), Ii 80 uA, Ci 10 pF, Rp 12 kohm, Cp 0.5 pF), not a fit. The
* ILFD free-runs 60 MHz above half the VCO's band centre: Adler's law pulls it in (w_L = 250 MHz).
.param mys_vdd=1.2 mys_tedge=20e-12 mys_tck=30e-12 mys_trst=10e-12 mys_tand=75e-12
.model mys_vco_m mystrobe_vco
+ vlo_fit=0.3 vmid_fit=0.6 vhi_fit=0.9 vcm=0.6 kout_lo=0.8 kout_hi=0.8 psi0=0.1 dck=0.8 dff=0.3
+ fl_0=6.93e+09 fm_0=7e+09 fh_0=7.065e+09 kvp_0=125e6
+ fl_1=6.856e+09 fm_1=6.926e+09 fh_1=6.991e+09 kvp_1=125e6
+ fl_2=6.782e+09 fm_2=6.852e+09 fh_2=6.917e+09 kvp_2=125e6
+ fl_3=6.708e+09 fm_3=6.778e+09 fh_3=6.843e+09 kvp_3=125e6
+ fl_4=6.634e+09 fm_4=6.704e+09 fh_4=6.769e+09 kvp_4=125e6
+ fl_5=6.56e+09 fm_5=6.63e+09 fh_5=6.695e+09 kvp_5=125e6
+ fl_6=6.486e+09 fm_6=6.556e+09 fh_6=6.621e+09 kvp_6=125e6
+ fl_7=6.412e+09 fm_7=6.482e+09 fh_7=6.547e+09 kvp_7=125e6
+ fl_8=6.338e+09 fm_8=6.408e+09 fh_8=6.473e+09 kvp_8=125e6
+ fl_9=6.264e+09 fm_9=6.334e+09 fh_9=6.399e+09 kvp_9=125e6
+ fl_10=6.19e+09 fm_10=6.26e+09 fh_10=6.325e+09 kvp_10=125e6
+ fl_11=6.116e+09 fm_11=6.186e+09 fh_11=6.251e+09 kvp_11=125e6
+ fl_12=6.042e+09 fm_12=6.112e+09 fh_12=6.177e+09 kvp_12=125e6
+ fl_13=5.968e+09 fm_13=6.038e+09 fh_13=6.103e+09 kvp_13=125e6
+ fl_14=5.894e+09 fm_14=5.964e+09 fh_14=6.029e+09 kvp_14=125e6
+ fl_15=5.82e+09 fm_15=5.89e+09 fh_15=5.955e+09 kvp_15=125e6
+ wf_0=3.56e+09 kwf_0=100e6 wl_0=250e6
+ wf_1=3.523e+09 kwf_1=100e6 wl_1=250e6
+ wf_2=3.486e+09 kwf_2=100e6 wl_2=250e6
+ wf_3=3.449e+09 kwf_3=100e6 wl_3=250e6
+ wf_4=3.412e+09 kwf_4=100e6 wl_4=250e6
+ wf_5=3.375e+09 kwf_5=100e6 wl_5=250e6
+ wf_6=3.338e+09 kwf_6=100e6 wl_6=250e6
+ wf_7=3.301e+09 kwf_7=100e6 wl_7=250e6
+ wf_8=3.264e+09 kwf_8=100e6 wl_8=250e6
+ wf_9=3.227e+09 kwf_9=100e6 wl_9=250e6
+ wf_10=3.19e+09 kwf_10=100e6 wl_10=250e6
+ wf_11=3.153e+09 kwf_11=100e6 wl_11=250e6
+ wf_12=3.116e+09 kwf_12=100e6 wl_12=250e6
+ wf_13=3.079e+09 kwf_13=100e6 wl_13=250e6
+ wf_14=3.042e+09 kwf_14=100e6 wl_14=250e6
+ wf_15=3.005e+09 kwf_15=100e6 wl_15=250e6
.model mys_filter_m mystrobe_filter
+ ii_up=80e-6 ii_dn=80e-6 ii_sup=0 ii_sdn=0 vk_up=0.05 vk_dn=0.05 ip_scale=1 ip_mm=0 vkp_up=0.1 vkp_dn=0.1
+ ci=10e-12 rp=12e3 cp=0.5e-12 vmid=0.6 vlo=0.35 vhi=0.85 vcm=0.6 rtie=2e3
