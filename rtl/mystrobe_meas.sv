// mystrobe_meas: one frequency measurement. On start it waits `settle` ref cycles (the VCO, the vint
// tie and the sampler's 4-cycle pipeline settle), then sums dp over W ref cycles. At the VCO's target
// (fb = ref) the sum is 16 W; off = sum - 16 W is the offset in 1/16 fb steps: one count is
// 2 fref / W at the VCO (400 MHz / W at 200 MHz; 6.25 MHz at W = 64), positive when the VCO is fast.
module mystrobe_meas (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               start,    // one-cycle pulse; restarts a measurement in progress
  input  logic               abort,    // drops a measurement in progress
  input  logic [7:0]         settle,   // settle cycles (>= 4)
  input  logic [1:0]         wsel,     // W = 32 << wsel
  input  logic [6:0]         dp,
  output logic               done,     // one-cycle pulse with off valid
  output logic signed [15:0] off
);
  logic        busy, in_win;
  logic [8:0]  cnt;
  logic [15:0] sum;
  logic [8:0]  w;

  assign w = 9'd32 << wsel;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      busy   <= 1'b0;
      in_win <= 1'b0;
      cnt    <= '0;
      sum    <= '0;
      done   <= 1'b0;
      off    <= '0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        busy   <= 1'b0;
        in_win <= 1'b0;
      end else if (start) begin
        busy   <= 1'b1;
        in_win <= 1'b0;
        cnt    <= {1'b0, settle};
      end else if (busy && !in_win) begin
        if (cnt <= 9'd1) begin
          in_win <= 1'b1;
          cnt    <= w;
          sum    <= '0;
        end else begin
          cnt <= cnt - 9'd1;
        end
      end else if (busy && in_win) begin
        sum <= sum + {9'd0, dp};
        cnt <= cnt - 9'd1;
        if (cnt == 9'd1) begin
          busy   <= 1'b0;
          in_win <= 1'b0;
          done   <= 1'b1;
          off    <= $signed(sum + {9'd0, dp}) - $signed({3'd0, w, 4'd0});
        end
      end
    end
  end
endmodule
