// ------------------------------------------------------------------
// reg8_load.v    8-bit register with a load enable
// ------------------------------------------------------------------
module reg8_load (
  input            clk,
  input            retn,
  input            load,
  input      [7:0] d,
  output reg [7:0] q
);
  always @(posedge clk)
    if (load) q <= d;
endmodule
