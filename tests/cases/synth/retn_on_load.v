// ------------------------------------------------------------------
// retn_on_load.v    hand-placed RETDFF_1 with RETN on a load enable
// ------------------------------------------------------------------
module retn_on_load (
  input  clk,
  input  retn,
  input  load,
  input  d,
  output q
);
  ivsleep_retdff_1 held (.CLK(clk), .D(d), .RETN(load), .Q(q));
endmodule
