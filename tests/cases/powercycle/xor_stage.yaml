# ------------------------------------------------------------------
# xor_stage.yaml    SSINV_8's pins with a stage that is no inverter
# ------------------------------------------------------------------
# Test input: Y follows A in one sleep mode and inverts it in the
# other, so the deck cannot tell which word a d port loads.
kind: logic
pg_pins: {KVDD: backup_power, VDD: nwell, VGND: primary_ground, VPWR: primary_power}
inputs:  {A: VPWR, SLEEP: KVDD, SLEEP_B: KVDD}
outputs:
  Y: {function: "A ^ SLEEP_B", power: VPWR}
legal: "SLEEP ^ SLEEP_B"
