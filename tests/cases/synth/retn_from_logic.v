// ------------------------------------------------------------------
// retn_from_logic.v    retention net gated by user logic
// ------------------------------------------------------------------
module retn_from_logic (
  input            clk,
  input            retn,
  input            load,
  input      [7:0] d,
  output reg [7:0] q
);
  wire retn_gated = retn & load;

  always @(posedge clk)
    q <= d;
endmodule
