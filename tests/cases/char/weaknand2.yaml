# ------------------------------------------------------------------
# weaknand2.yaml    pins and function of the weak test NAND
# ------------------------------------------------------------------
kind: logic
pg_pins: {VGND: primary_ground, VPWR: primary_power}
inputs:  {A: VPWR, B: VPWR}
outputs:
  Y: {function: "!(A&B)", power: VPWR}
