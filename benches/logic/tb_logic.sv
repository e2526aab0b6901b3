// tb_logic: the logic bench (not synthesised). mystrobe_logic in a behavioural environment:
//  - the reference at the PFD's node (ref_pfd), which can be stopped and restarted; the logic's ref_clk is
//    ref_pfd plus ref_skew (the sampling flops beside the divider: 20 ps; a clock tree: 800 ps);
//  - a VCO whose frequency follows vco_code (bands STEP apart, higher code lower), vint (KVI) and a
//    proportional offset; vint tied by hold/tsel (15 ns time constant) or driven by a tri-state-PFD
//    model with an integral and a proportional path when the loop is closed; with the loop closed and no
//    reference, the pumps pull vint down at Ii/Ci (the failure of design review R9);
//  - the ILFD's 3.2 GHz clock (f_vco / 2) driving a Johnson divide-by-16 (j(i) <= j(i-1), j0 <= ~j7,
//    fb = ~j7), held by div_rstb in its preset state 3 (j0..j2 = 1, as tspc_div16 reads in reset; the first
//    clk edge after release is its release synchroniser's and moves nothing, design review R23), with j
//    j_dly (430 ps unless a case sets it: tspc_div16's later pins at tt, the shadows through two inverters)
//    and fb fb_dly (696 ps unless a case sets it) after the clk edge that moves the ring's j7: tspc_div16's
//    retiming flop takes j7's node two clk periods later and fb (its output stage) follows that edge by 71 ps at
//    tt (the divider with its converter, a development study of design review R23's third try), so fb rises at the
//    16th clk edge after release (the bench carries the two periods as a delay: 625 ps at 3.2 GHz); at lock
//    the pins then read state 0 at fb's rise, as the divider alone does at tt (1 at ff_cold); where a case
//    sets jit_ps, a seeded jitter on every half
//    period, and where it sets meta_ps, a j or fb change that lands that close before a ref_clk edge
//    reaches the sampling flops before or after the edge at random (the outcome of metastability);
//  - the register bus driven as the C bring-up does (tasks wr, rd).
// The cases read the reset tables from rtl/mystrobe_table.svh (whatever model/make_table.py wrote) and
// assume that its rows keep vco_code = band, as the joint table is defined (row b sets VCO bank b).
// Every case starts from a power-on reset and prints one line "CASE <name> PASS|FAIL <detail>"; the
// runner (run.py) counts them. The bench ends with "BENCH DONE <n> cases, <m> failures".
`timescale 1ps/1fs
module tb_logic;
  // the reset values of the tables, as the logic reads them
`ifdef MYSTROBE_TABLE_FUNCS
`include "mystrobe_table_funcs.svh"
`else
`include "mystrobe_table.svh"
  function automatic logic [15:0] table_reset(input logic [3:0] b);
    return MYSTROBE_TABLE[b];
  endfunction
  function automatic logic [3:0] trim_reset(input logic [2:0] r);
    return MYSTROBE_TRIM[r];
  endfunction
`endif

  // ------------------------------------------------------------------ model parameters (set per case)
  real   tref_ps;          // reference period
  real   ref_skew_ps;      // PFD ref node -> the logic's ref_clk (sampling flops)
  real   f_top;            // band 0 at vmid, Hz
  real   f_step;           // band step, Hz
  real   kvi;              // Hz/V
  real   fb_dly_ps;        // fb after the clk edge that moves j7 (tspc_div16: two clk periods and its retiming flop)
  real   j_dly_ps;         // j after the clk edge
  real   f_override;       // > 0: the VCO runs at this frequency whatever the codes
  bit    vco_alive;        // 0: the VCO does not oscillate
  bit    loop_ok;          // 0: the pumps are dead (a broken loop: vint and vprop do not move)
  bit    ref_run;          // 0: the reference stops (low)
  real   jit_ps;           // peak jitter added to each half period of the 3.2 GHz clock (seeded)
  real   meta_ps;          // window before a ref_clk edge where a sampled change resolves either way
  localparam real VMID = 0.6, VLO = 0.3, VHI = 0.9;
  localparam real KI_V   = 8.3e6;     // Ii / Ci: 83 uA into 10 pF, V/s
  localparam real KP_HZ  = 1.5e17;    // Kvp Ip Rp / Tref: proportional offset per second of phase error
  localparam real KP_MAX = 60e6;      // vprop's swing limits the proportional offset
  localparam real TAU_TIE_PS = 15000.0;

  // ------------------------------------------------------------------ DUT
  logic        ref_pfd = 1'b0, ref_clk = 1'b0, fb = 1'b0, rst_n = 1'b0;
  logic [7:0]  j = 8'h00;
  logic [5:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0, re = 1'b0;
  logic [15:0] rdata;
  logic        pfd_rst, div_rstb, hold, en_bias, en_rf, en_div, en_cp, lock, err;
  logic [1:0]  tsel, inj_bias;
  logic [3:0]  vco_code, ilfd_code, ip_code;

  mystrobe_logic dut (
    .ref_clk(ref_clk), .fb_clk(fb), .rst_n(rst_n), .j(j), .addr(addr), .wdata(wdata), .we(we), .re(re),
    .rdata(rdata), .pfd_rst(pfd_rst), .div_rstb(div_rstb), .hold(hold), .tsel(tsel), .vco_code(vco_code),
    .ilfd_code(ilfd_code), .inj_bias(inj_bias), .ip_code(ip_code), .en_bias(en_bias), .en_rf(en_rf),
    .en_div(en_div), .en_cp(en_cp), .lock(lock), .err(err)
  );

  // ------------------------------------------------------------------ reference
  real t_ref_last = 0.0;
  initial begin
    forever begin
      if (ref_run) begin
        ref_pfd = 1'b1;
        t_ref_last = $realtime;
        #(tref_ps / 2.0);
        ref_pfd = 1'b0;
        #(tref_ps / 2.0);
      end else begin
        #(tref_ps / 2.0);
      end
    end
  end
  always @(posedge ref_pfd) ref_clk <= #(ref_skew_ps) 1'b1;
  always @(negedge ref_pfd) ref_clk <= #(ref_skew_ps) 1'b0;

  // ------------------------------------------------------------------ VCO and loop filter
  real vint = VMID, f_prop = 0.0, f_vco;
  function automatic real band_f(input logic [3:0] c);
    return f_top - f_step * real'(c);
  endfunction
  always @* begin
    if (f_override > 0.0) f_vco = f_override;
    else f_vco = band_f(vco_code) + kvi * (vint - VMID) + f_prop;
  end
  wire closed = !hold && !pfd_rst;

  // vint tie and the pumps with no reference: 1 ns steps
  initial begin
    forever begin
      #1000.0;
      if (!closed) begin
        vint = vint + ((tsel == 2'b01 ? VLO : tsel == 2'b10 ? VHI : VMID) - vint) *
               (1.0 - $exp(-1000.0 / TAU_TIE_PS));
        f_prop = 0.0;
      end else if (loop_ok && $realtime - t_ref_last > 1.5 * tref_ps) begin
        vint = vint - KI_V * 1e-9;           // dn pulses only: vint slews down
        f_prop = -KP_MAX;
      end
      if (vint < 0.0) vint = 0.0;
      if (vint > 1.2) vint = 1.2;
    end
  end

  // tri-state PFD model: the first edge waits for the other; e = t_fb - t_ref (> 0: fb late, pump up)
  bit  ref_pend = 0, fb_pend = 0;
  real t_ref_pend, t_fb_pend, pfd_err_ps = 0.0;
  task automatic pump(input real e_ps);
    pfd_err_ps = e_ps;
    if (!loop_ok) return;
    vint = vint + KI_V * e_ps * 1e-12;
    f_prop = KP_HZ * e_ps * 1e-12;
    if (f_prop > KP_MAX) f_prop = KP_MAX;
    if (f_prop < -KP_MAX) f_prop = -KP_MAX;
    if (vint < 0.0) vint = 0.0;
    if (vint > 1.2) vint = 1.2;
  endtask
  always @(posedge ref_pfd) begin
    if (!closed) begin ref_pend = 0; fb_pend = 0; end
    else if (fb_pend) begin fb_pend = 0; pump(t_fb_pend - $realtime); end
    else begin ref_pend = 1; t_ref_pend = $realtime; end
  end
  always @(posedge fb) begin
    if (!closed) begin ref_pend = 0; fb_pend = 0; end
    else if (ref_pend) begin ref_pend = 0; pump($realtime - t_ref_pend); end
    else begin fb_pend = 1; t_fb_pend = $realtime; end
  end

  // ------------------------------------------------------------------ ILFD clock and Johnson divider
  logic dclk = 1'b0;
  logic [7:0] jq = 8'h00;                    // the ring's state at the clk edge
  initial begin
    forever begin
      if (vco_alive && en_rf && f_vco > 1e9) begin
        dclk = ~dclk;
        // half of the 3.2 GHz period, plus a uniform jitter of +-jit_ps from a seeded generator
        #(1e12 / f_vco + jit_ps * (real'($urandom_range(2000, 0)) / 1000.0 - 1.0));
      end else begin
        dclk = 1'b0;
        #100.0;
      end
    end
  end
  wire div_on = en_div && div_rstb;
  logic div_go = 1'b0;                           // the release synchroniser has seen rstb high
  always @(posedge dclk or negedge div_on) begin
    if (!div_on) begin
      jq <= en_div ? 8'h07 : 8'h00;              // held: the preset state 3; powered off: 0
      div_go <= 1'b0;
    end else begin
      div_go <= 1'b1;
      if (div_go) jq <= {jq[6:0], ~jq[7]};       // the first edge after release moves nothing
    end
  end
  // the divider's release (case preset_r23): the clk edges after div_rstb rises and the first fb rise
  real t_clk_rel [$];
  real t_fb_first = -1.0, t_div_rel = -1.0, t_ref_at_rel = -1.0;   // t_ref_last: the reference's last rise
  always @(posedge div_rstb) begin
    t_clk_rel.delete();
    t_fb_first = -1.0;
    t_div_rel = $realtime;
    t_ref_at_rel = t_ref_last;
  end
  always @(posedge dclk) if (div_rstb && t_fb_first < 0.0) t_clk_rel.push_back($realtime);
  always @(posedge fb) if (div_rstb && t_fb_first < 0.0) t_fb_first = $realtime;
  // pins: j after j_dly, fb after fb_dly; the divider powered off gives j = 0, fb = 0
  logic [7:0] j_true = 8'h00;
  logic       fb_true = 1'b0;
  // transport delays: each change of the ring's state reaches the pins after its own delay, also when that
  // is longer than a clk period. Verilator took an intra-assignment delay's value at the end of the delay
  // (fb one clk edge early for fb_dly over a period), and Icarus does not keep a forked automatic copy: each
  // simulator gets the form that it carries as the standard says (case preset_r23 checks it in both).
`ifdef VERILATOR
  task automatic carry(input logic [7:0] v);
    fork
      begin #(j_dly_ps); j_true = v; end
      begin #(fb_dly_ps); fb_true = ~v[7]; end
    join_none
  endtask
  always @(jq or en_div) begin
    if (!en_div) begin j_true <= 8'h00; fb_true <= 1'b0; end
    else carry(jq);
  end
`else
  always @(jq or en_div) begin
    if (!en_div) begin j_true <= 8'h00; fb_true <= 1'b0; end
    else begin
      j_true  <= #(j_dly_ps) jq;
      fb_true <= #(fb_dly_ps) ~jq[7];
    end
  end
`endif
  // Resolution of the flops that sample j (and the Gray counts fed by fb) when a change lands within
  // meta_ps before a ref_clk edge: old or new, drawn from the seeded generator. The pin then moves
  // just after the edge (old) or at once (new). meta_ps = 0: no such window.
  real t_refclk = 0.0;
  int  meta_hits = 0;                        // changes that fell in the window
  always @(posedge ref_clk) t_refclk = $realtime;
  function automatic real to_next_ref();
    return t_refclk + tref_ps - $realtime;
  endfunction
  always @(j_true) begin
    real d;
    d = to_next_ref();
    if (meta_ps > 0.0 && d >= 0.0 && d < meta_ps) begin
      meta_hits++;
      if ($urandom_range(1, 0) == 1) #(d + 1.0);
    end
    j = j_true;
  end
  always @(fb_true) begin
    real d;
    d = to_next_ref();
    if (meta_ps > 0.0 && d >= 0.0 && d < meta_ps) begin
      meta_hits++;
      if ($urandom_range(1, 0) == 1) #(d + 1.0);
    end
    fb = fb_true;
  end

  // ------------------------------------------------------------------ reference phase for case 1:
  // the ideal {count of j's steps into state 0 (mod 8), state} seen at each ref_clk edge, 3 edges deep
  logic [7:0] j_prev = 8'h00;
  int         jcnt = 0;
  always @(j) begin
    if (j == 8'h00 && j_prev == 8'h80) jcnt = jcnt + 1;
    if (!div_rstb) jcnt = 0;
    j_prev = j;
  end
  always @(negedge div_rstb) jcnt = 0;
  function automatic logic [3:0] jstate(input logic [7:0] v);
    int ones = 0;
    for (int i = 0; i < 8; i++) ones += int'(v[i]);
    return v[7] ? 4'(16 - ones) : 4'(ones);
  endfunction
  logic [6:0] ptrue [3];
  int         since_release = 0;
  always @(posedge ref_clk) begin
    ptrue[2] <= ptrue[1];
    ptrue[1] <= ptrue[0];
    ptrue[0] <= {3'(jcnt % 8), jstate(j)};
    since_release <= div_rstb ? since_release + 1 : 0;
  end
  int ph_checks = 0, ph_miss = 0;
  bit ph_check_on = 0;
  always @(negedge ref_clk) begin
    if (ph_check_on && since_release > 4 && en_div) begin
      ph_checks++;
      if (dut.u_phase.p != ptrue[2]) begin
        ph_miss++;
        if (ph_miss <= 3)
          $display("  phase mismatch at %0.1f ns: logic %0d, ideal %0d", $realtime / 1000.0,
                   dut.u_phase.p, ptrue[2]);
      end
    end
  end

  // ------------------------------------------------------------------ monitors (ref_clk edge numbers)
  int refcnt = 0;
  int c_en_bias, c_en_rf, c_en_div, c_en_cp, c_divrel, c_div_first, c_pfdrel, c_holdrel, c_lock_fall;
  bit seen_vlo, seen_vhi;
  int lock_drops;
  real t_lock_fall;
  always @(posedge ref_clk) refcnt++;
  always @(posedge en_bias)  c_en_bias = refcnt;
  always @(posedge en_rf)    c_en_rf = refcnt;
  always @(posedge en_div)   c_en_div = refcnt;
  always @(posedge en_cp)    c_en_cp = refcnt;
  always @(posedge div_rstb) begin c_divrel = refcnt; if (c_div_first < 0) c_div_first = refcnt; end
  always @(negedge pfd_rst)  c_pfdrel = refcnt;
  always @(negedge hold)     c_holdrel = refcnt;
  always @(negedge lock) begin c_lock_fall = refcnt; t_lock_fall = $realtime; lock_drops++; end
  always @(tsel) begin
    if (tsel == 2'b01 && hold) seen_vlo = 1;
    if (tsel == 2'b10 && hold) seen_vhi = 1;
  end
  int fbcnt = 0;
  always @(posedge fb) fbcnt++;
  task automatic clear_monitors();
    c_en_bias = -1; c_en_rf = -1; c_en_div = -1; c_en_cp = -1; c_divrel = -1; c_div_first = -1; c_pfdrel = -1;
    c_holdrel = -1; c_lock_fall = -1; seen_vlo = 0; seen_vhi = 0; lock_drops = 0;
  endtask

  // ------------------------------------------------------------------ bus (as the C bring-up drives it)
  task automatic wr(input logic [5:0] a, input logic [15:0] d);
    @(negedge ref_clk);
    addr = a; wdata = d; we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
  endtask
  task automatic rd(input logic [5:0] a, output logic [15:0] d);
    @(negedge ref_clk);
    addr = a; re = 1'b1;
    @(negedge ref_clk);
    re = 1'b0;
    d = rdata;
  endtask
  function automatic logic [3:0] st_state(input logic [15:0] s);
    return s[11:8];
  endfunction

  // ------------------------------------------------------------------ case bookkeeping
  int n_cases = 0, n_fail = 0;
  int seed;
  task automatic result(input string name, input bit pass, input string detail);
    n_cases++;
    if (!pass) n_fail++;
    $display("CASE %s %s %s", name, pass ? "PASS" : "FAIL", detail);
  endtask

  // defaults: the tt-like VCO (band 7 holds 6.4 GHz at vmid, 76 MHz steps, 280 MHz/V)
  task automatic defaults();
    tref_ps = 5000.0; ref_skew_ps = 20.0; f_step = 76e6; f_top = 6.4e9 + 7.0 * 76e6; kvi = 280e6;
    fb_dly_ps = 696.0; j_dly_ps = 430.0; f_override = 0.0; vco_alive = 1; loop_ok = 1; ref_run = 1;
    ph_check_on = 0; jit_ps = 0.0; meta_ps = 0.0;
  endtask

  real t_rel;                // time of the reset release
  int  c_rel;                // ref_clk edge count at the reset release
  task automatic por();
    rst_n = 1'b0; we = 1'b0; re = 1'b0;
    vint = VMID; f_prop = 0.0;
    #(50000.0);
    @(negedge ref_pfd);
    clear_monitors();
    rst_n = 1'b1;
    t_rel = $realtime;
    c_rel = refcnt;
    repeat (3) @(posedge ref_clk);            // the logic's reset synchroniser: the bus works from here
  endtask

  // wait for lock (true) within max_ns; returns the time in ns from the reset release
  task automatic wait_lock(input real max_ns, output bit ok, output real t_ns);
    real t0;
    t0 = $realtime;
    ok = 0;
    while ($realtime - t0 < max_ns * 1000.0) begin
      if (lock) begin ok = 1; break; end
      #1000.0;
    end
    t_ns = ($realtime - t_rel) / 1000.0;
  endtask
  task automatic wait_state(input logic [3:0] s, input real max_ns, output bit ok);
    real t0;
    t0 = $realtime;
    ok = 0;
    while ($realtime - t0 < max_ns * 1000.0) begin
      if (dut.state == s) begin ok = 1; break; end
      #1000.0;
    end
  endtask

  // true phase lock of the model: |fb - ref| at the PFD under 100 ps (the model bench's false-lock test)
  function automatic bit model_locked();
    return (pfd_err_ps < 100.0) && (pfd_err_ps > -100.0);
  endfunction

  `include "cases.svh"

  initial begin
    seed = 20261220;                          // fixed seed
    void'($urandom(seed));
    defaults();
    run_cases();
    $display("BENCH DONE %0d cases, %0d failures", n_cases, n_fail);
    $finish;
  end
endmodule
