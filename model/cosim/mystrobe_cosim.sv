// mystrobe_cosim: the logic as one d_cosim instance of the behavioural loop (Verilator through
// `ngspice vlnggen`), with the register-bus master that the C bring-up drives (bus_master.c, by DPI).
// vlnggen reorders ports, so the wrapper has one input and one output vector; in the d_cosim instance
// their nodes are listed most significant bit first:
//   vin  [19:0] = frc_en frc_b3 frc_b2 frc_b1 frc_b0 frc_a3 frc_a2 frc_a1 frc_a0 ref_clk fb_clk rst_n
//                 j7 j6 j5 j4 j3 j2 j1 j0
//   vout [29:0] = frc_on fw_done fw_rc2 fw_rc1 fw_rc0 err lock en_cp en_div en_rf en_bias
//                 t3 t2 t1 t0 k1 k0 c3 c2 c1 c0 b3 b2 b1 b0 tsel1 tsel0 hold div_rstb pfd_rst
// (t = ip_code, k = inj_bias, c = ilfd_code, b = vco_code: the model's port names; frc_on: the band force
// below is applied). vlnggen's shim reads an output bit as (port & (1 << i)), an int: 31 bits at most.
// Band force (the harness's, design review R41): with frc_en high, once the search has decided (the logic in
// CLOSE, LOCKDET or LOCKED) on a band of the tie (frc_b or frc_a), the model is given band frc_b's row of the
// logic's own table, with the logic's own trim (clamp(TRIMTAB[REF] + ip_adj, 0, 15)), in place of the chosen
// band's row, and frc_on rises: from the ref edge after the decision, the edge at which the logic itself
// applies the chosen row (CLOSE). The search itself runs unforced; a search that ends outside the tie leaves
// frc_on low and the logic's own outputs. The logic is not changed. With frc_en low the outputs are its own.
// Bus: the master presents a transaction on a falling edge of ref_clk, the logic takes it on the next
// rising edge, and the master completes it (taking rdata for a read) on the falling edge after, where it
// presents the next: one access a reference cycle, none while ref is stopped.
module mystrobe_cosim (
  input  logic [19:0] vin,
  output logic [29:0] vout
);
  import "DPI-C" function void mystrobe_cosim_tick(input int rdata, output int addr, output int wdata,
                                                    output int we, output int re, output int done,
                                                    output int rc);
  logic        ref_clk, fb_clk, rst_n;
  logic [7:0]  j;
  logic        frc_en;
  logic [3:0]  frc_b, frc_a;
  assign {frc_en, frc_b, frc_a, ref_clk, fb_clk, rst_n, j} = vin;

  logic [5:0]  addr;
  logic [15:0] wdata, rdata;
  logic        we, re;
  logic        fw_done;
  logic [2:0]  fw_rc;
  logic        pfd_rst, div_rstb, hold, lock, err;
  logic [1:0]  tsel, inj_bias;
  logic [3:0]  vco_code, ilfd_code, ip_code;
  logic        en_bias, en_rf, en_div, en_cp;

  mystrobe_logic u_logic (
    .ref_clk, .fb_clk, .rst_n, .j, .addr, .wdata, .we, .re, .rdata,
    .pfd_rst, .div_rstb, .hold, .tsel, .vco_code, .ilfd_code, .inj_bias, .ip_code,
    .en_bias, .en_rf, .en_div, .en_cp, .lock, .err
  );

  // Bus master: bus_master.c runs the bring-up as a coroutine and answers with the next transaction.
  always @(negedge ref_clk or negedge rst_n) begin
    // DPI carries C ints; only their low bits mean anything
    /* verilator lint_off UNUSEDSIGNAL */
    int a, d, w, r, dn, rc;
    /* verilator lint_on UNUSEDSIGNAL */
    if (!rst_n) begin
      addr <= '0; wdata <= '0; we <= 1'b0; re <= 1'b0;
    end else begin
      mystrobe_cosim_tick({16'd0, rdata}, a, d, w, r, dn, rc);
      addr    <= a[5:0];
      wdata   <= d[15:0];
      we      <= w[0];
      re      <= r[0];
      fw_done <= dn[0];
      fw_rc   <= rc[2:0];
    end
  end

  initial begin
    fw_done = 1'b0;
    fw_rc = 3'd0;
  end

  // the band force: the logic's state encoding (STATUS[11:8]) CLOSE 4, LOCKDET 5, LOCKED 6
  logic              forced;
  logic [13:0]       frow;
  logic signed [5:0] fsum;
  logic [3:0]        f_ip;
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) forced <= 1'b0;
    else        forced <= frc_en && (u_logic.state == 4'd4 || u_logic.state == 4'd5 || u_logic.state == 4'd6) &&
                          (u_logic.band == frc_b || u_logic.band == frc_a);
  end
  always_comb begin
    frow   = u_logic.table_q[frc_b];
    fsum   = $signed({2'b00, u_logic.trimtab[u_logic.cfg_ref]}) + $signed({{2{frow[13]}}, frow[13:10]});
    f_ip   = (fsum < 6'sd0) ? 4'd0 : (fsum > 6'sd15) ? 4'd15 : fsum[3:0];
  end

  assign vout = {forced, fw_done, fw_rc, err, lock, en_cp, en_div, en_rf, en_bias,
                 forced ? f_ip : ip_code, forced ? frow[9:8] : inj_bias, forced ? frow[7:4] : ilfd_code,
                 forced ? frow[3:0] : vco_code, tsel, hold, div_rstb, pfd_rst};
endmodule
