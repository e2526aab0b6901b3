// mystrobe_phase: the fb phase in 1/16 steps, sampled by ref (design review R10; second review,
// cases 1 and 3).
//
// Stage 0 (js0, grs0, gfs0): the first flops on j[7:0] and on the two Gray counts, all clocked by
// ref_clk. In the chip these flops sit beside the divider and take their clock from the PFD's own
// ref node, so the sampling instant is the PFD's (case 3); only the stages after them see the logic's
// clock tree. Stages 1 and 2: two-flop synchronisers. A Johnson ring moves one bit a state and a Gray
// count one bit an edge, so a metastable first flop costs at most one count or the old count.
// Stage 3: the phase decoded from stage 2 (p, below) and its step dp are registered, so the decode and
// the step fit one ref cycle on their own and the measurement and the lock detector start from flops.
//
// Johnson state s: s = popcount(j) for j7 = 0 (states 0..7) and s = 16 - popcount(j) for j7 = 1
// (states 8..15); one state a divider clock period (312.5 ps in lock). fb is not j7 two states late
// (blocks/tspc_div16.sp: its retiming flop takes the ring's last node two clock edges after the ring
// moves): j7 falls at 15 -> 0 and rises at 7 -> 8, so fb rises at 1 -> 2 and falls at 9 -> 10, and is
// high in states 2..9. The divider leaves reset in state 3 with fb high (its pins two states ahead of the
// clock edges counted after release; rtl/mystrobe_fbcount.sv), and fb first rises 16 clock edges after
// release.
// Count selection (case 1): gr moves just after 1 -> 2, gf just after 9 -> 10 (the retiming flop's
// clock-to-fb and the counters' delays, a few hundred ps). The sampled state picks the count whose own
// edge lies at least two states (625 ps in lock, less those delays) before it and six states after it:
//   s = 4..11  -> n = gr                 (gf may be moving near s = 10; gr = gf - 1 from there)
//   s = 0..3   -> n = gf                 (gr may be moving near s = 2; gf = gr + 1 before it, gf = gr after)
//   s = 12..15 -> n = gf - 1             (gf = gr + 1 there)
// The phase p = {n, s} counts fb cycles modulo 8 in 1/16 steps; dp = p - p(previous ref cycle) modulo
// 128 is the fb advance in one ref cycle, unambiguous for fb < 8 ref, so sums of dp over a window have
// no modulo-16 alias.
module mystrobe_phase (
  input  logic       ref_clk,
  input  logic       rst_n,       // ref-domain reset (asynchronous assert, released on ref)
  input  logic [7:0] j,
  input  logic [2:0] gr,          // fb domain, Gray
  input  logic [2:0] gf,          // fb domain, Gray
  output logic [3:0] state,       // sampled Johnson state (4 ref cycles old: stages 0 to 3)
  output logic [6:0] p_out,       // phase {n, state}, as state
  output logic [6:0] dp,          // p_out - the p_out before it, modulo 128
  output logic       moved        // either Gray count changed between the two samples behind dp
);
  logic [7:0] js0, js2;
  logic [2:0] grs0, gfs0, grs2, gfs2, grs3, gfs3;
  logic [3:0] s;                  // Johnson state decoded from stage 2
  logic [6:0] p;                  // phase {n, s} decoded from stage 2 (3 ref cycles old)

  // Stage 0: the sampling flops (beside the divider in the chip).
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      js0  <= '0;
      grs0 <= '0;
      gfs0 <= '0;
    end else begin
      js0  <= j;
      grs0 <= gr;
      gfs0 <= gf;
    end
  end

  // Stages 1 and 2.
  mystrobe_sync #(.WIDTH(14)) u_sync (
    .clk(ref_clk), .rst_n(rst_n), .d({js0, grs0, gfs0}), .q({js2, grs2, gfs2})
  );

  function automatic logic [2:0] gray2bin(input logic [2:0] g);
    return {g[2], g[2] ^ g[1], g[2] ^ g[1] ^ g[0]};
  endfunction

  logic [3:0] ones;
  logic [2:0] n;
  always_comb begin
    ones = 4'd0;
    for (int i = 0; i < 8; i++) ones = ones + {3'd0, js2[i]};
    s = js2[7] ? 4'(5'd16 - {1'b0, ones}) : ones;
    if (s >= 4'd4 && s <= 4'd11) n = gray2bin(grs2);
    else if (s <= 4'd3)          n = gray2bin(gfs2);
    else                         n = gray2bin(gfs2) - 3'd1;
    p = {n, s};
  end

  // Stage 3.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      p_out <= '0;
      dp    <= '0;
      grs3  <= '0;
      gfs3  <= '0;
      moved <= 1'b0;
    end else begin
      p_out <= p;
      dp    <= p - p_out;
      grs3  <= grs2;
      gfs3  <= gfs2;
      moved <= (grs3 != grs2) || (gfs3 != gfs2);
    end
  end
  assign state = p_out[3:0];
endmodule
