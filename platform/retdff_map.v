// ------------------------------------------------------------------
// retdff_map.v    plain flip-flop onto ivsleep_retdff_1
// ------------------------------------------------------------------
// RETN is tied to x here; synth.tcl joins each RETN to the retention
// net straight after this map, so that no constant or user net stays.

(* techmap_celltype = "$_DFF_P_" *)
module retdff_map (
  input  C,
  input  D,
  output Q
);
  ivsleep_retdff_1 _TECHMAP_REPLACE_ (
    .CLK  (C),
    .D    (D),
    .RETN (1'bx),
    .Q    (Q)
  );
endmodule
