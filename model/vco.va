// vco.va: the VCO, the divide-by-2 ILFD and the divide-by-16 Johnson ring of mystrobe as phase equations
// (architecture section 4). Continuous time only (OpenVAF): phases are integrated with idt, edges are
// smooth functions of the phases. Every number is a parameter that model/fit.py measures at the corner.
//
//   VCO    dtheta/dt  = f_b(vint) + Kvp_b (vprop - vcm)                       [cycles/s]
//          f_b(vint): quadratic through the band's measured fl, fm, fh at vint = vlo_fit, vmid_fit, vhi_fit;
//          outside that range it goes on straight with the end slope times kout_lo, kout_hi.
//   ILFD   dthetai/dt = wf_c + kwf_c (vint - vmid_fit) + wl_c sin(2 pi (theta - 2 thetai - psi0))
//          (Adler's law for a divide-by-2, 2 pi-periodic in theta: a mistuned ILFD free-runs)
//   ring   the divider's clock rises at thetai = m + dck (m integer; dck: the converter's delay in ILFD
//          cycles); n = thetai - dck - ceil(thetai_rel - dck) + 1 - dff, so the n-th clock edge after the
//          release (thetai_rel: thetai at release) clocks the ring's n-th state after dff more cycles
//          (fb's delay after its clock edge); the pins move dj cycles after their clock edge instead of dff
//          (nj = n + dff - dj) and read npre states ahead (the divider's preset, design review R23),
//          s = max(nj, 1.5) + npre: j_k high for (s - k - 1) mod 16 in [0, 8). The
//          first edge after release is the release synchroniser's and moves nothing, so the reset state
//          reads as state npre + 1 and holds until n = 2. fb = not j7 nfb clock edges later (the
//          retiming flop): first fb rise at n = 16 - npre + nfb (tspc_div16: npre = 2, nfb = 2, n = 16),
//          from max(n, 1.5) + npre; so at fb's rise the pins read state 16 + dff - dj (mod 16), as the
//          divider's do (state 0 at tt, 1 at ff_cold: what the logic's phase sampler sees at lock).
//          div_rstb low with en_div high: the preset state npre + 1 (j_k high for k <= npre), fb high;
//          en_div low: j = 0, fb high. In both the release phase tracks thetai.
// The RF chain runs while en_bias and en_rf are both high.
// b3..b0 (VCO bank), c3..c0 (ILFD bank), en_bias, en_rf, en_div, div_rstb are CMOS levels of vdd.
// theta and thetai are outputs in cycles (1 V a cycle, th0 and thi0 at t = 0); fb and j0..j7 are CMOS-level waveforms.
`include "constants.vams"
`include "disciplines.vams"

module mystrobe_vco(b0, b1, b2, b3, c0, c1, c2, c3, en_bias, en_rf, en_div, div_rstb, vint, vprop,
                    theta, thetai, fb, j0, j1, j2, j3, j4, j5, j6, j7, vdd, vss);
inout b0, b1, b2, b3, c0, c1, c2, c3, en_bias, en_rf, en_div, div_rstb, vint, vprop;
inout theta, thetai, fb, j0, j1, j2, j3, j4, j5, j6, j7, vdd, vss;
electrical b0, b1, b2, b3, c0, c1, c2, c3, en_bias, en_rf, en_div, div_rstb, vint, vprop;
electrical theta, thetai, fb, j0, j1, j2, j3, j4, j5, j6, j7, vdd, vss;
electrical rel;

// control range at which the bands were measured, and the proportional varactor's reference
parameter real vlo_fit = 0.3, vmid_fit = 0.6, vhi_fit = 0.9, vcm = 0.6;
// slope beyond the measured range, as a share of the end slope (from runs at vint = 0 and vdd)
parameter real kout_lo = 1.0, kout_hi = 1.0;
// per VCO band: frequency at vlo_fit, vmid_fit, vhi_fit (Hz) and Kvp (Hz/V)
parameter real fl_0 = 6.4e9, fm_0 = 6.4e9, fh_0 = 6.4e9, kvp_0 = 125e6;
parameter real fl_1 = 6.4e9, fm_1 = 6.4e9, fh_1 = 6.4e9, kvp_1 = 125e6;
parameter real fl_2 = 6.4e9, fm_2 = 6.4e9, fh_2 = 6.4e9, kvp_2 = 125e6;
parameter real fl_3 = 6.4e9, fm_3 = 6.4e9, fh_3 = 6.4e9, kvp_3 = 125e6;
parameter real fl_4 = 6.4e9, fm_4 = 6.4e9, fh_4 = 6.4e9, kvp_4 = 125e6;
parameter real fl_5 = 6.4e9, fm_5 = 6.4e9, fh_5 = 6.4e9, kvp_5 = 125e6;
parameter real fl_6 = 6.4e9, fm_6 = 6.4e9, fh_6 = 6.4e9, kvp_6 = 125e6;
parameter real fl_7 = 6.4e9, fm_7 = 6.4e9, fh_7 = 6.4e9, kvp_7 = 125e6;
parameter real fl_8 = 6.4e9, fm_8 = 6.4e9, fh_8 = 6.4e9, kvp_8 = 125e6;
parameter real fl_9 = 6.4e9, fm_9 = 6.4e9, fh_9 = 6.4e9, kvp_9 = 125e6;
parameter real fl_10 = 6.4e9, fm_10 = 6.4e9, fh_10 = 6.4e9, kvp_10 = 125e6;
parameter real fl_11 = 6.4e9, fm_11 = 6.4e9, fh_11 = 6.4e9, kvp_11 = 125e6;
parameter real fl_12 = 6.4e9, fm_12 = 6.4e9, fh_12 = 6.4e9, kvp_12 = 125e6;
parameter real fl_13 = 6.4e9, fm_13 = 6.4e9, fh_13 = 6.4e9, kvp_13 = 125e6;
parameter real fl_14 = 6.4e9, fm_14 = 6.4e9, fh_14 = 6.4e9, kvp_14 = 125e6;
parameter real fl_15 = 6.4e9, fm_15 = 6.4e9, fh_15 = 6.4e9, kvp_15 = 125e6;
// per ILFD code: free-running output frequency at vmid_fit (Hz), its slope on vint (Hz/V), Adler's w_L (Hz)
parameter real wf_0 = 3.2e9, kwf_0 = 0, wl_0 = 200e6;
parameter real wf_1 = 3.2e9, kwf_1 = 0, wl_1 = 200e6;
parameter real wf_2 = 3.2e9, kwf_2 = 0, wl_2 = 200e6;
parameter real wf_3 = 3.2e9, kwf_3 = 0, wl_3 = 200e6;
parameter real wf_4 = 3.2e9, kwf_4 = 0, wl_4 = 200e6;
parameter real wf_5 = 3.2e9, kwf_5 = 0, wl_5 = 200e6;
parameter real wf_6 = 3.2e9, kwf_6 = 0, wl_6 = 200e6;
parameter real wf_7 = 3.2e9, kwf_7 = 0, wl_7 = 200e6;
parameter real wf_8 = 3.2e9, kwf_8 = 0, wl_8 = 200e6;
parameter real wf_9 = 3.2e9, kwf_9 = 0, wl_9 = 200e6;
parameter real wf_10 = 3.2e9, kwf_10 = 0, wl_10 = 200e6;
parameter real wf_11 = 3.2e9, kwf_11 = 0, wl_11 = 200e6;
parameter real wf_12 = 3.2e9, kwf_12 = 0, wl_12 = 200e6;
parameter real wf_13 = 3.2e9, kwf_13 = 0, wl_13 = 200e6;
parameter real wf_14 = 3.2e9, kwf_14 = 0, wl_14 = 200e6;
parameter real wf_15 = 3.2e9, kwf_15 = 0, wl_15 = 200e6;
// ILFD locking phase offset (VCO cycles); converter delay and ring delay (ILFD cycles)
parameter real psi0 = 0, dck = 0.8, dff = 0.3;
// the pins' delay after the clock edge that moves them (ILFD cycles; tspc_div16's shadow pins, the later ones:
// 1.38 at tt in a development study of the divider alone; model/fit.py measures it at its corner)
parameter real dj = 1.4;
// the divider's preset (the pins run npre states ahead of the edge count; tspc_div16 reads as state 3 in
// reset) and fb's lag behind j7 in clock edges (tspc_div16's retiming flop: 2)
parameter integer npre = 2 from [0:6];
parameter integer nfb = 2 from [0:4];
// start phases (instance parameters): the VCO's and the ILFD's phase at t = 0 (cycles), so a run can start the
// oscillators at any phase, as silicon does. They are added outside idt: OpenVAF's idt takes its initial
// condition at the operating point only and integrates from 0 in the transient.
(* type="instance" *) parameter real th0 = 0;
(* type="instance" *) parameter real thi0 = 0;
// edge steepness of fb and j (tanh gain on the sine of the ring phase), release tracking rate (1/s)
parameter real afb = 150, aj = 60, grel = 1e12;

real vd, vth, fl, fm, fh, kp, wf, kwf, wl, x, fq, sa, sb, fv, fi, en, r, n, nc, ncj, u, ed, ps;
integer bc, cc;

analog begin
    vd = V(vdd, vss);
    vth = 0.5*vd;
    bc = (V(b0, vss) > vth) + 2*(V(b1, vss) > vth) + 4*(V(b2, vss) > vth) + 8*(V(b3, vss) > vth);
    cc = (V(c0, vss) > vth) + 2*(V(c1, vss) > vth) + 4*(V(c2, vss) > vth) + 8*(V(c3, vss) > vth);
    case (bc)
        0: begin fl = fl_0; fm = fm_0; fh = fh_0; kp = kvp_0; end
        1: begin fl = fl_1; fm = fm_1; fh = fh_1; kp = kvp_1; end
        2: begin fl = fl_2; fm = fm_2; fh = fh_2; kp = kvp_2; end
        3: begin fl = fl_3; fm = fm_3; fh = fh_3; kp = kvp_3; end
        4: begin fl = fl_4; fm = fm_4; fh = fh_4; kp = kvp_4; end
        5: begin fl = fl_5; fm = fm_5; fh = fh_5; kp = kvp_5; end
        6: begin fl = fl_6; fm = fm_6; fh = fh_6; kp = kvp_6; end
        7: begin fl = fl_7; fm = fm_7; fh = fh_7; kp = kvp_7; end
        8: begin fl = fl_8; fm = fm_8; fh = fh_8; kp = kvp_8; end
        9: begin fl = fl_9; fm = fm_9; fh = fh_9; kp = kvp_9; end
        10: begin fl = fl_10; fm = fm_10; fh = fh_10; kp = kvp_10; end
        11: begin fl = fl_11; fm = fm_11; fh = fh_11; kp = kvp_11; end
        12: begin fl = fl_12; fm = fm_12; fh = fh_12; kp = kvp_12; end
        13: begin fl = fl_13; fm = fm_13; fh = fh_13; kp = kvp_13; end
        14: begin fl = fl_14; fm = fm_14; fh = fh_14; kp = kvp_14; end
        15: begin fl = fl_15; fm = fm_15; fh = fh_15; kp = kvp_15; end
        default: begin fl = fl_0; fm = fm_0; fh = fh_0; kp = kvp_0; end
    endcase
    case (cc)
        0: begin wf = wf_0; kwf = kwf_0; wl = wl_0; end
        1: begin wf = wf_1; kwf = kwf_1; wl = wl_1; end
        2: begin wf = wf_2; kwf = kwf_2; wl = wl_2; end
        3: begin wf = wf_3; kwf = kwf_3; wl = wl_3; end
        4: begin wf = wf_4; kwf = kwf_4; wl = wl_4; end
        5: begin wf = wf_5; kwf = kwf_5; wl = wl_5; end
        6: begin wf = wf_6; kwf = kwf_6; wl = wl_6; end
        7: begin wf = wf_7; kwf = kwf_7; wl = wl_7; end
        8: begin wf = wf_8; kwf = kwf_8; wl = wl_8; end
        9: begin wf = wf_9; kwf = kwf_9; wl = wl_9; end
        10: begin wf = wf_10; kwf = kwf_10; wl = wl_10; end
        11: begin wf = wf_11; kwf = kwf_11; wl = wl_11; end
        12: begin wf = wf_12; kwf = kwf_12; wl = wl_12; end
        13: begin wf = wf_13; kwf = kwf_13; wl = wl_13; end
        14: begin wf = wf_14; kwf = kwf_14; wl = wl_14; end
        15: begin wf = wf_15; kwf = kwf_15; wl = wl_15; end
        default: begin wf = wf_0; kwf = kwf_0; wl = wl_0; end
    endcase

    // VCO: the band's quadratic in vint (Lagrange form through the three measured points)
    x = V(vint, vss);
    if (x < vlo_fit) begin
        sa = fl*(2*vlo_fit - vmid_fit - vhi_fit)/((vlo_fit - vmid_fit)*(vlo_fit - vhi_fit))
           + fm*(vlo_fit - vhi_fit)/((vmid_fit - vlo_fit)*(vmid_fit - vhi_fit))
           + fh*(vlo_fit - vmid_fit)/((vhi_fit - vlo_fit)*(vhi_fit - vmid_fit));
        fq = fl + kout_lo*sa*(x - vlo_fit);
    end else if (x > vhi_fit) begin
        sb = fl*(vhi_fit - vmid_fit)/((vlo_fit - vmid_fit)*(vlo_fit - vhi_fit))
           + fm*(vhi_fit - vlo_fit)/((vmid_fit - vlo_fit)*(vmid_fit - vhi_fit))
           + fh*(2*vhi_fit - vlo_fit - vmid_fit)/((vhi_fit - vlo_fit)*(vhi_fit - vmid_fit));
        fq = fh + kout_hi*sb*(x - vhi_fit);
    end else
        fq = fl*(x - vmid_fit)*(x - vhi_fit)/((vlo_fit - vmid_fit)*(vlo_fit - vhi_fit))
           + fm*(x - vlo_fit)*(x - vhi_fit)/((vmid_fit - vlo_fit)*(vmid_fit - vhi_fit))
           + fh*(x - vlo_fit)*(x - vmid_fit)/((vhi_fit - vlo_fit)*(vhi_fit - vmid_fit));
    en = 0.25*(1 + tanh((V(en_rf, vss) - vth)/0.03))*(1 + tanh((V(en_bias, vss) - vth)/0.03));
    fv = en*(fq + kp*(V(vprop, vss) - vcm));
    V(theta, vss) <+ th0 + idt(fv, 0);

    // ILFD: Adler's law, injection only while the RF chain runs
    fi = en*(wf + kwf*(x - vmid_fit) + wl*sin(`M_TWO_PI*(V(theta, vss) - 2*V(thetai, vss) - psi0)));
    V(thetai, vss) <+ thi0 + idt(fi, 0);

    // Johnson ring: held while div_rstb or en_div is low; rel holds thetai at the release
    ed = 0.5*(1 + tanh((V(en_div, vss) - vth)/0.03));
    r = 1 - 0.5*(1 + tanh((V(div_rstb, vss) - vth)/0.03))*ed;
    ps = ed - (1 - r);                 // held in reset with the divider on: the preset state shows
    V(rel, vss) <+ thi0 + idt(grel*r*(V(thetai, vss) - V(rel, vss)), 0);
    n = V(thetai, vss) - dck + floor(dck - V(rel, vss)) + 1 - dff;
    nc = max(n, 1.5) + npre;
    ncj = max(n + dff - dj, 1.5) + npre;
    V(fb, vss) <+ vd*(1 - (1 - r)*0.5*(1 + tanh(afb*sin(`M_TWO_PI*(nc - nfb - 8)/16))));
    V(j0, vss) <+ vd*((1 - r)*0.5*(1 + tanh(aj*sin(`M_TWO_PI*(ncj - 1)/16))) + ps*(npre >= 0));
    V(j1, vss) <+ vd*((1 - r)*0.5*(1 + tanh(aj*sin(`M_TWO_PI*(ncj - 2)/16))) + ps*(npre >= 1));
    V(j2, vss) <+ vd*((1 - r)*0.5*(1 + tanh(aj*sin(`M_TWO_PI*(ncj - 3)/16))) + ps*(npre >= 2));
    V(j3, vss) <+ vd*((1 - r)*0.5*(1 + tanh(aj*sin(`M_TWO_PI*(ncj - 4)/16))) + ps*(npre >= 3));
    V(j4, vss) <+ vd*((1 - r)*0.5*(1 + tanh(aj*sin(`M_TWO_PI*(ncj - 5)/16))) + ps*(npre >= 4));
    V(j5, vss) <+ vd*((1 - r)*0.5*(1 + tanh(aj*sin(`M_TWO_PI*(ncj - 6)/16))) + ps*(npre >= 5));
    V(j6, vss) <+ vd*((1 - r)*0.5*(1 + tanh(aj*sin(`M_TWO_PI*(ncj - 7)/16))) + ps*(npre >= 6));
    V(j7, vss) <+ vd*((1 - r)*0.5*(1 + tanh(aj*sin(`M_TWO_PI*(ncj - 8)/16))) + ps*(npre >= 7));
end
endmodule
