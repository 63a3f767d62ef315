aobuf_load: AOBUF_8 on KVDD into a fixed load
* ------------------------------------------------------------------
* aobuf_load.sp    always-on buffer delay into 250 fF
* ------------------------------------------------------------------
* Load, slew and measures are kept equal to the schematic deck
* tests/cases/spec/aobuf_load.sp, so that the extracted figures compare
* with the target set from it. signoff sets kvdd_ratio for each run in
* place of the sweep there.

* ---- bench values ------------------------------------------------
.param kvdd   = {kvdd_ratio*vdd}
.param c_load = 250f
.param t_slew = 100p

* ---- supplies and input ------------------------------------------
* VPWR is held at vdd only to give the port a node; the cell leaves it
* unconnected.
VDD    vdd   0 {vdd}
VPWR   vpwr  0 {vdd}
VKVDD  kvdd  0 {kvdd}
VA     a     0 PWL(0 0 1n 0 {1n+t_slew} {kvdd} 3n {kvdd} {3n+t_slew} 0)

* ---- AOBUF_8 -----------------------------------------------------
XAO    a kvdd vdd 0 vpwr x ivsleep_aobuf_8
CAO    x 0 {c_load}

.control
set num_threads=1

* ---- transient ---------------------------------------------------
tran 1p 5n 0 5p

let k_half = 0.5*vecmax(v(kvdd))
meas tran ao_rise trig v(a) val=$&k_half rise=1 targ v(x) val=$&k_half rise=1
meas tran ao_fall trig v(a) val=$&k_half fall=1 targ v(x) val=$&k_half fall=1

* ---- figures -----------------------------------------------------
let aobuf_8_rise_ps  = ao_rise*1e12
let aobuf_8_fall_ps  = ao_fall*1e12
let aobuf_8_delay_ps = aobuf_8_rise_ps
if aobuf_8_fall_ps > aobuf_8_rise_ps
  let aobuf_8_delay_ps = aobuf_8_fall_ps
end
print aobuf_8_rise_ps aobuf_8_fall_ps aobuf_8_delay_ps
.endc
.end
