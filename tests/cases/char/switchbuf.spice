* ------------------------------------------------------------------
* switchbuf.spice    ideal switch buffer with hand-known figures
* ------------------------------------------------------------------
* Two switches that flip exactly at half of vdd pull Y through 1 kohm,
* so a delay is R C ln 2 and a 20-80 slew R C ln 4 at any input slew.
* A carries 5 fF, and 1 Gohm from VPWR to VGND is the only leakage.
.model ideal_switch sw vt={vdd/2} vh=0 ron=1k roff=1e12

.subckt switchbuf A VGND VPWR Y
CA    A    VGND 5f
SUP   VPWR Y    A VGND ideal_switch
SDOWN Y    VGND VPWR A ideal_switch
RLEAK VPWR VGND 1e9
.ends
