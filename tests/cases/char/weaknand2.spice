* ------------------------------------------------------------------
* weaknand2.spice    two-input NAND with minimum nfets, on kit models
* ------------------------------------------------------------------
* Both nfets have the kit's least width of 0.42 um, and the pfets twice
* that, so the falling output through the nfet stack is the weaker edge.
.subckt weaknand2 A B VGND VPWR Y
XP1 Y   A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
XP2 Y   B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
XN1 Y   A mid  VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.0588 pd=1.38 ps=0.70
XN2 mid B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1134 pd=0.70 ps=1.38
.ends
