// ------------------------------------------------------------------
// reg8_aobuf.v    8-bit register with RETN through an AOBUF_8
// ------------------------------------------------------------------
module reg8_aobuf (
  input            clk,
  input            retn,
  input            load,
  input      [7:0] d,
  output reg [7:0] q
);
  wire retn_ao;

  ivsleep_aobuf_8 retention_buffer (.A(retn), .X(retn_ao));

  always @(posedge clk)
    if (load) q <= d;
endmodule
