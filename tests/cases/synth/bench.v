// ------------------------------------------------------------------
// bench.v    mapped register against its RTL, cycle by cycle
// ------------------------------------------------------------------
// The RTL has no retention, so its clock edge is withheld in every
// cycle that RETN is low; the mapped register must hold just the same.
`timescale 1ns/1ps

module bench;
  reg        clk     = 1'b0;
  reg        rtl_clk = 1'b0;
  reg        retn    = 1'b1;
  reg        load    = 1'b1;
  reg  [7:0] d       = 8'd0;
  wire [7:0] q_rtl;
  wire [7:0] q_gate;
  integer    seed    = `SEED;
  integer    cycle;

  // ---- registers -------------------------------------------------
`ifdef LOAD
  `RTL  rtl  (.clk(rtl_clk), .retn(retn), .load(load), .d(d), .q(q_rtl));
  `GATE gate (.clk(clk),     .retn(retn), .load(load), .d(d), .q(q_gate));
`else
  `RTL  rtl  (.clk(rtl_clk), .retn(retn), .d(d), .q(q_rtl));
  `GATE gate (.clk(clk),     .retn(retn), .d(d), .q(q_gate));
`endif

  // ---- stimulus --------------------------------------------------
  // Inputs change in the low phase, 5 ns before the rising edge. The
  // first cycle always loads, so that both registers leave X.
  initial begin
    for (cycle = 0; cycle < `CYCLES; cycle = cycle + 1) begin
      d    = $random(seed);
      load = (cycle == 0) ? 1'b1 : $random(seed);
      retn = !((cycle >= 40 && cycle < 46) || (cycle >= 120 && cycle < 123));
      #5;
      clk     = 1'b1;
      rtl_clk = retn;
      #5;
      clk     = 1'b0;
      rtl_clk = 1'b0;
      $display("cycle %0d %b %b %b %b %b", cycle, retn, load, d, q_rtl, q_gate);
    end
    $finish;
  end
endmodule
