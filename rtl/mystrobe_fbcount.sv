// mystrobe_fbcount: 3-bit Gray counts of fb edges, one kept on fb's rising edge (gr) and one on its
// falling edge (gf) (design review R10; second review, case 1). Each is held in Gray code in its own
// flops, so a ref-clocked sample taken while it moves reads the old or the new count, never a third.
// The phase sampler reads whichever of the two is not moving at its sampling instant.
//
// Reset (cnt_rst_n low) while the divider is held (div_rstb low): the divider then sits in its preset
// Johnson state 3 (design review R23: fb rises 16 clock edges after release, through the divider's
// retiming flop) with fb high, so both counts start at 0 with fb high and, from then on, gr = gf while fb
// is high and gr = gf - 1 while it is low. A divider reset from fb low gives one fb rise, which keeps
// the relation. cnt_rst_n is rst_n AND the logic's div_rstb flop: both edges of it come while fb is
// static (held divider), so the counters see no recovery hazard.
module mystrobe_fbcount (
  input  logic       fb_clk,
  input  logic       cnt_rst_n,
  output logic [2:0] gr,      // Gray count of fb rising edges
  output logic [2:0] gf       // Gray count of fb falling edges
);
  function automatic logic [2:0] gray_inc(input logic [2:0] g);
    logic [2:0] b;
    b[2] = g[2];
    b[1] = g[2] ^ g[1];
    b[0] = g[2] ^ g[1] ^ g[0];
    b = b + 3'd1;
    return b ^ (b >> 1);
  endfunction

  always_ff @(posedge fb_clk or negedge cnt_rst_n) begin
    if (!cnt_rst_n) gr <= 3'b000;
    else            gr <= gray_inc(gr);
  end

  always_ff @(negedge fb_clk or negedge cnt_rst_n) begin
    if (!cnt_rst_n) gf <= 3'b000;
    else            gf <= gray_inc(gf);
  end
endmodule
