# ------------------------------------------------------------------
# gatedbuf.yaml    gated switch buffer with EN tied high
# ------------------------------------------------------------------
kind: logic
pg_pins: {VGND: primary_ground, VPWR: primary_power}
inputs:  {A: VPWR}
outputs:
  Y: {function: "A", power: VPWR}
tied: {EN: VPWR}
open: [YB]
