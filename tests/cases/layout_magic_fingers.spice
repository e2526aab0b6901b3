* A cut-down netlist in the form Magic writes for a drawn cell (one MOS instance a gate finger), written for
* tests/test_layout.py: three fingers of one NMOS (the middle one with drain and source swapped, as Magic gives
* every other finger), two fingers of a PMOS, one NMOS alone with other flags, a MIM, and wiring capacitors.
.subckt cut op on cs ib vdd vss
X0 op on cs vss sg13_lv_nmos w=2u l=0.13u ad=0.38p as=0.2p pd=4.38u ps=2.2u
X1 cs on op vss sg13_lv_nmos w=2u l=0.13u ad=0.2p as=0.38p pd=2.2u ps=4.38u
X2 op on cs vss sg13_lv_nmos
+ w=2u l=0.13u ad=0.38p as=0.2p pd=4.38u ps=2.2u
X3 on op vdd vdd sg13_lv_pmos w=4u l=0.13u ad=0.76p as=0.76p pd=8.38u ps=8.38u
X4 on op vdd vdd sg13_lv_pmos w=4u l=0.13u ad=0.76p as=0.76p pd=8.38u ps=8.38u
X5 cs ib vss vss sg13_lv_nmos w=8u l=0.5u ng=2 m=2 ad=1.52p as=1.52p pd=16.76u ps=16.76u
X6 op on cap_cmim w=10u l=10u
C0 op vss 1.25f
C1 on vss 1.5f
C2 op on 0.4f
.ends cut
