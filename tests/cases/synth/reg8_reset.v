// ------------------------------------------------------------------
// reg8_reset.v    8-bit register with an asynchronous reset
// ------------------------------------------------------------------
module reg8_reset (
  input            clk,
  input            retn,
  input            reset_n,
  input      [7:0] d,
  output reg [7:0] q
);
  always @(posedge clk or negedge reset_n)
    if (!reset_n) q <= 8'd0;
    else          q <= d;
endmodule
