// mystrobe_sync: two-flop synchroniser for a level (or a Gray-coded bus, where only one bit moves at
// a time) entering the clk domain. Asynchronous reset to RST.
module mystrobe_sync #(
  parameter int          WIDTH = 1,
  parameter logic [WIDTH-1:0] RST = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);
  logic [WIDTH-1:0] s1;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s1 <= RST;
      q  <= RST;
    end else begin
      s1 <= d;
      q  <= s1;
    end
  end
endmodule
