// mystrobe_refwd: the fb-clocked reference watchdog (design review R9). The ref domain sends ref_tog,
// a flop output that changes every second ref cycle; here it passes a two-flop synchroniser and its
// changes restart a count of fb rising edges. At the 16th fb rising edge with no change, lost rises:
// the top clears the lock pin and forces hold with it combinationally, with no ref edge needed. lost
// stays high until the ref domain, running again, has seen it and answers on ack (four-phase
// handshake): the ref domain restarts its sequencer and raises ack on the same ref edge, so the lock
// flop is already low when lost falls. All flops reset asynchronously by rst_n; fb is static while rst_n
// is released (the divider is held from reset), so the release is safe in this domain.
module mystrobe_refwd #(
  parameter int LIMIT = 16          // fb cycles without a ref toggle before lost
) (
  input  logic fb_clk,
  input  logic rst_n,
  input  logic ref_tog,             // from the ref domain (a flop)
  input  logic ack,                 // from the ref domain (a flop): lost has been seen
  output logic lost
);
  logic       tog_s, tog_d, ack_s;
  logic [4:0] cnt;

  mystrobe_sync #(.WIDTH(2)) u_sync (
    .clk(fb_clk), .rst_n(rst_n), .d({ref_tog, ack}), .q({tog_s, ack_s})
  );

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      tog_d <= 1'b0;
      cnt   <= '0;
      lost  <= 1'b0;
    end else begin
      tog_d <= tog_s;
      if (tog_s != tog_d) cnt <= '0;
      else if (cnt != 5'(LIMIT)) cnt <= cnt + 5'd1;
      // set while the count stands at its limit with no change, so an ack still high from an earlier
      // loss cannot clear a new one; cleared by ack once ref toggles again
      if (tog_s == tog_d && cnt >= 5'(LIMIT - 1)) lost <= 1'b1;
      else if (ack_s) lost <= 1'b0;
    end
  end
endmodule
