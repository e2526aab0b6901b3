* coil_ilfd: the ILFD's three coupled coils as pi models (the kit has no inductor model).
* Ports: l1p, l1n (L1, the tank op, on); l2p, l2n (L2, the ILFD's bank); ljp, ljn (the injection gap). Passive: no
* timing budget.
*  L1   l1p-l1n  tank coil, 2.5 nH diff, no centre tap (the complementary core sets the common mode)
*  L2   l2p-l2n  1.25 nH, stacked over L1 (k13 = 0.7), loaded by the ILFD's switched-capacitor bank
*  Linj 2.6 nH in two halves, l1p-ljp and ljn-l1n, wound so that L1's current raises V(ljp)-V(ljn)
*       above V(l1p)-V(l1n); the injection pair closes the loop across ljp-ljn. k12 = 0.6 (whole
*       coil to L1), L_inj/L1,eff = 0.76 at the middle code: gap gain 1.64 (derivation in ilfd.sp).
* Inductances x coil_l; Q = coil_q at 3.2 GHz from the series R of each winding.
* Couplings from one shared-flux vector s (k_ab = s_a*s_b, s1 = 0.92 for L1), so the K matrix stays
* positive definite: the halves couple to each other by kjj = k12^2/(2 s1^2 - k12^2) and to L1 by
* s1 sqrt(kjj), which makes the whole L_inj's coupling to L1 equal k12.
.subckt coil_ilfd l1p l1n l2p l2n ljp ljn
.param l1d=2.5e-9
.param l2d=1.25e-9
.param ljd=2.6e-09
.param k13=0.7
.param k12=0.6
.param s1=0.92
.param w0={2*3.14159265*3.2e9}
.param kjj={k12*k12/(2*s1*s1-k12*k12)}
.param ljh={ljd/(2*(1+kjj))}
.param kh={s1*sqrt(kjj)}
.param s2={k13/s1}
.param k2h={s2*sqrt(kjj)}
* L1: 2.5 nH diff; with the bank on L2, L1,eff ~2.7..4.4 nH from code 0 to 15 (3.4 nH at code 7)
L1 l1p x1 {l1d*coil_l}
R1 x1 l1n {w0*l1d*coil_l/coil_q}
* L2: half of L1, so its bank (<= ~1.3 pF diff) keeps the second (upper) mode above 7 GHz
L2 l2p x2 {l2d*coil_l}
R2 x2 l2n {w0*l2d*coil_l/coil_q}
* Linj halves, dots at ljp and l1n (induced voltage adds to the tank's across the gap)
LJA ljp xa {ljh*coil_l}
RJA xa l1p {w0*ljh*coil_l/coil_q}
LJB l1n xb {ljh*coil_l}
RJB xb ljn {w0*ljh*coil_l/coil_q}
K13 L1 L2 {k13}
K1A L1 LJA {kh}
K1B L1 LJB {kh}
KAB LJA LJB {kjj}
K2A L2 LJA {k2h}
K2B L2 LJB {k2h}
* winding capacitance to substrate (AC ground) at each end, and turn-to-turn across each coil
C1P l1p 0 20f
C1N l1n 0 20f
C2P l2p 0 12f
C2N l2n 0 12f
CJP ljp 0 12f
CJN ljn 0 12f
C1D l1p l1n 5f
.ends coil_ilfd
