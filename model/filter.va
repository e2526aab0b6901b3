// filter.va: the two charge pumps of mystrobe with their loop filter, hold and tie (architecture section 4).
// Every number is a parameter that model/fit.py measures at the corner from cp_int, cp_prop and bias.
//
//   integral path      Ci dvint/dt  = s(up) Iiu(vint) - s(dn) Iid(vint)      (into Ci = ci, to vss)
//                      Iiu(v) = ii_up (1 + ii_sup (v - vmid)) tanh((vdd - v)/vk_up)
//                      Iid(v) = ii_dn (1 + ii_sdn (v - vmid)) tanh(v/vk_dn)
//   proportional path  Cp dvprop/dt = s(up) Ipu(vprop) - s(dn) Ipd(vprop) - (vprop - vcm)/Rp
//                      Ip = 0.5 mA (0.6 + 0.06 code) ip_scale, code = t3..t0; up and dn differ by ip_mm
//                      (Ipu = Ip (1 + ip_mm/2), Ipd = Ip (1 - ip_mm/2)), with compliance near the rails
//   PFD gain near lock the real PFD and pumps need not move I D of charge per cycle for a phase offset D when
//                      the two edges are close (the first PFD's later pulse ended early: 1 + x/x0 was about 1.8),
//                      so a phase offset D moves I (D + x tanh(D/x0)): near zero offset the gain is 1 + x/x0,
//                      x of either sign (fit.py measures it). Each pump adds I x sech^2(a/x0)/x0 (s(up) - s(dn)), where a is the
//                      time since one pump alone turned on (a ramps while exactly one of up, dn is high and
//                      falls back to 0 in trs otherwise, 200 ps against the 5 ns between the PFD's pulses);
//                      x = xi for the integral pump, xp for the proportional
//   hold               both pumps off; vint tied through rtie to vmid, vlo or vhi (tsel1 tsel0 = 00, 01,
//                      10; 11 gives vhi as the cell does); vprop rests on Rp at vcm
//   en_cp, en_bias     both high, or the pumps are off (Rp stays); en_cp low also ties vint as hold does (R18)
// s(x) is a smooth logic level, 0 .. 1 about vdd/2. gleak (a femtoamp-scale leak to vmid) keeps vint defined
// at DC when nothing else ties it.
`include "constants.vams"
`include "disciplines.vams"

module mystrobe_filter(up, dn, hold, tsel1, tsel0, t0, t1, t2, t3, en_cp, en_bias, vint, vprop, vdd, vss);
inout up, dn, hold, tsel1, tsel0, t0, t1, t2, t3, en_cp, en_bias, vint, vprop, vdd, vss;
electrical up, dn, hold, tsel1, tsel0, t0, t1, t2, t3, en_cp, en_bias, vint, vprop, vdd, vss;

parameter real ii_up = 80e-6, ii_dn = 80e-6, ii_sup = 0, ii_sdn = 0, vk_up = 0.1, vk_dn = 0.1;
parameter real ip_scale = 1.0, ip_mm = 0, vkp_up = 0.1, vkp_dn = 0.1;
parameter real ci = 10e-12, rp = 12e3, cp = 0.5e-12;
parameter real vmid = 0.6, vlo = 0.3, vhi = 0.9, vcm = 0.6, rtie = 1e3, gleak = 1e-12;
parameter real vsw = 0.03;
parameter real xi = 0, xp = 0, x0 = 40e-12, trs = 200e-12;

real vd, vth, su, sd, sh, s1, s0, st, en, code, ip, vi, vp, vtie, one, ex, ch;
electrical age;

analog begin
    vd = V(vdd, vss);
    vth = 0.5*vd;
    su = 0.5*(1 + tanh((V(up, vss) - vth)/vsw));
    sd = 0.5*(1 + tanh((V(dn, vss) - vth)/vsw));
    sh = 0.5*(1 + tanh((V(hold, vss) - vth)/vsw));
    s1 = 0.5*(1 + tanh((V(tsel1, vss) - vth)/vsw));
    s0 = 0.5*(1 + tanh((V(tsel0, vss) - vth)/vsw));
    en = 0.25*(1 + tanh((V(en_cp, vss) - vth)/vsw))*(1 + tanh((V(en_bias, vss) - vth)/vsw))*(1 - sh);
    code = (V(t0, vss) > vth) + 2*(V(t1, vss) > vth) + 4*(V(t2, vss) > vth) + 8*(V(t3, vss) > vth);
    ip = 0.5e-3*(0.6 + 0.06*code)*ip_scale;
    vi = V(vint, vss);
    vp = V(vprop, vss);

    // time since one pump alone turned on, in ns (1 V a ns, on an internal node; 1 pF scale); it falls back to 0
    // in trs, long before the next cycle's edges (the model's up and dn fall together at the end of a pulse)
    one = (su - sd)*(su - sd);
    I(age) <+ ddt(1e-12*V(age));
    I(age) <+ -1e-12*(1e9*one - (1 - one)*V(age)/trs);
    ch = cosh(min(1e-9*V(age)/x0, 30));
    ex = (su - sd)/(ch*ch*x0);

    // integral pump into Ci
    I(vss, vint) <+ en*(su*ii_up*(1 + ii_sup*(vi - vmid))*tanh(max(vd - vi, 0)/vk_up)
                      - sd*ii_dn*(1 + ii_sdn*(vi - vmid))*tanh(max(vi, 0)/vk_dn)
                      + 0.5*(ii_up + ii_dn)*xi*ex);
    I(vint, vss) <+ ddt(ci*vi);
    // hold: tie vint to vmid (00), vlo (01) or vhi (1x) through the tie's resistance
    vtie = s1*vhi + (1 - s1)*(s0*vlo + (1 - s0)*vmid);
    // the tie holds while hold is high or en_cp is low (cp_int ties vint as in hold when disabled, R18)
    st = 1 - (1 - sh)*0.5*(1 + tanh((V(en_cp, vss) - vth)/vsw));
    I(vint, vss) <+ st*(vi - vtie)/rtie + gleak*(vi - vmid);

    // proportional pump into Rp || Cp
    I(vss, vprop) <+ en*ip*(su*(1 + 0.5*ip_mm)*tanh(max(vd - vp, 0)/vkp_up)
                          - sd*(1 - 0.5*ip_mm)*tanh(max(vp, 0)/vkp_dn) + xp*ex);
    I(vprop, vss) <+ (vp - vcm)/rp + ddt(cp*vp);
end
endmodule
