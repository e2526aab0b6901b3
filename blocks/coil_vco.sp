* coil_vco: centre-tapped VCO tank coil, coupled pi model (no inductor in the kit).
* Ports: p, n (the tank, the VCO's tp, tn); ct (the centre tap, the VCO's PMOS tail). Passive: no timing budget.
* Differential inductance 1 nH x coil_l; Q = coil_q at 6.4 GHz, set by the series R of each half.
* Each half is L_h = Ldiff/(2(1+k)) with mutual coupling k between the halves (symmetric octagon,
* centre tap on the axis); current p->ct->n sees Ldiff = 2 L_h (1+k). Ends load to ct, not to ground.
.subckt coil_vco p n ct
.param kc=0.5
.param ldiff={1e-9*coil_l}
.param lh={ldiff/(2*(1+kc))}
.param rh={2*3.14159265*6.4e9*ldiff/(2*coil_q)}
* half p: wound from p into the centre tap
L1 p a {lh}
R1 a ct {rh}
* half n: same sense, from the centre tap out to n, so differential current adds through K
R2 ct b {rh}
L2 b n {lh}
K12 L1 L2 {kc}
* winding and underpass capacitance of each end, to the (AC-ground) centre tap
C1 p ct 8f
C2 n ct 8f
* turn-to-turn capacitance between the two ends
C3 p n 3f
.ends coil_vco
