// mystrobe_cosim: the logic as one d_cosim instance of the behavioural loop (Verilator through
// `ngspice vlnggen`), with the register-bus master that the C bring-up drives (bus_master.c, by DPI).
// vlnggen reorders ports, so the wrapper has one input and one output vector; in the d_cosim instance
// their nodes are listed most significant bit first:
//   vin  [10:0] = ref_clk fb_clk rst_n j7 j6 j5 j4 j3 j2 j1 j0
//   vout [28:0] = fw_done fw_rc2 fw_rc1 fw_rc0 err lock en_cp en_div en_rf en_bias t3 t2 t1 t0 k1 k0
//                 c3 c2 c1 c0 b3 b2 b1 b0 tsel1 tsel0 hold div_rstb pfd_rst
// (t = ip_code, k = inj_bias, c = ilfd_code, b = vco_code: the model's port names).
// Bus: the master presents a transaction on a falling edge of ref_clk, the logic takes it on the next
// rising edge, and the master completes it (taking rdata for a read) on the falling edge after, where it
// presents the next: one access a reference cycle, none while ref is stopped.
module mystrobe_cosim (
  input  logic [10:0] vin,
  output logic [28:0] vout
);
  import "DPI-C" function void mystrobe_cosim_tick(input int rdata, output int addr, output int wdata,
                                                    output int we, output int re, output int done,
                                                    output int rc);
  logic        ref_clk, fb_clk, rst_n;
  logic [7:0]  j;
  assign {ref_clk, fb_clk, rst_n, j} = vin;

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

  assign vout = {fw_done, fw_rc, err, lock, en_cp, en_div, en_rf, en_bias, ip_code, inj_bias,
                 ilfd_code, vco_code, tsel, hold, div_rstb, pfd_rst};
endmodule
