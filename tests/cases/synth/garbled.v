// ------------------------------------------------------------------
// garbled.v    register cut off before endmodule
// ------------------------------------------------------------------
module garbled (
  input            clk,
  input            retn,
  input      [7:0] d,
  output reg [7:0] q
);
  always @(posedge clk)
    q <= 
