// ------------------------------------------------------------------
// reg8.v    8-bit register loaded on every clock
// ------------------------------------------------------------------
module reg8 (
  input            clk,
  input            retn,
  input      [7:0] d,
  output reg [7:0] q
);
  always @(posedge clk)
    q <= d;
endmodule
