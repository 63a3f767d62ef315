# ------------------------------------------------------------------
# switchbuf.yaml    pins and function of the ideal switch buffer
# ------------------------------------------------------------------
kind: logic
pg_pins: {VGND: primary_ground, VPWR: primary_power}
inputs:  {A: VPWR}
outputs:
  Y: {function: "A", power: VPWR}
