// ------------------------------------------------------------------
// latch.v    8-bit transparent latch
// ------------------------------------------------------------------
module latch (
  input            retn,
  input            enable,
  input      [7:0] d,
  output reg [7:0] q
);
  always @*
    if (enable) q = d;
endmodule
