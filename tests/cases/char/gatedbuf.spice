* ------------------------------------------------------------------
* gatedbuf.spice    switch buffer that passes only with EN high
* ------------------------------------------------------------------
* The switch buffer of switchbuf.spice with a second 1 kohm switch in
* its pull-up, closed only while EN is high, so Y rises in 2 R C ln 2
* and falls in R C ln 2. YB is a complement that nothing loads.
.model ideal_switch sw vt={vdd/2} vh=0 ron=1k roff=1e12

.subckt gatedbuf A EN VGND VPWR Y YB
CA    A    VGND 5f
SUP   VPWR up   A VGND ideal_switch
SEN   up   Y    EN VGND ideal_switch
SDOWN Y    VGND VPWR A ideal_switch
SBUP  VPWR YB   VPWR A ideal_switch
SBDN  YB   VGND A VGND ideal_switch
RLEAK VPWR VGND 1e9
.ends
