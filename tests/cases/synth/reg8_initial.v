// ------------------------------------------------------------------
// reg8_initial.v    8-bit register with an initial value
// ------------------------------------------------------------------
module reg8_initial (
  input            clk,
  input            retn,
  input      [7:0] d,
  output reg [7:0] q = 8'h5a
);
  always @(posedge clk)
    q <= d;
endmodule
