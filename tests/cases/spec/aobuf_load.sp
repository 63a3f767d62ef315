aobuf_load: AOBUF_8 on KVDD into a fixed load
* ------------------------------------------------------------------
* aobuf_load.sp    always-on buffer delay into 250 fF
* ------------------------------------------------------------------
* Run with a corner file appended, for example
*   ngspice -b tests/cases/spec/aobuf_load.sp tests/cases/spec/ss_100C_1v60.inc
*
* A is a straight ramp of 100 ps from 0% to 100% of KVDD, and X drives
* 250 fF. Delays are 50% of KVDD to 50% of KVDD, and aobuf_8_delay_ps
* is the larger of rise and fall. Printed once for each kvdd_ratio.

.include cells.inc

* ---- bench values ------------------------------------------------
.param kvdd_ratio = 1.0
.param kvdd       = {kvdd_ratio*vdd}
.param c_load     = 250f
.param t_slew     = 100p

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

foreach ratio 0.95 1.05
  alterparam kvdd_ratio = $ratio
  reset

* ---- transient ---------------------------------------------------
  tran 1p 5n 0 5p

  let k_half = 0.5*vecmax(v(kvdd))
  meas tran ao_rise trig v(a) val=$&k_half rise=1 targ v(x) val=$&k_half rise=1
  meas tran ao_fall trig v(a) val=$&k_half fall=1 targ v(x) val=$&k_half fall=1

* ---- figures -----------------------------------------------------
  let kvdd_ratio       = $ratio
  let aobuf_8_rise_ps  = ao_rise*1e12
  let aobuf_8_fall_ps  = ao_fall*1e12
  let aobuf_8_delay_ps = aobuf_8_rise_ps
  if aobuf_8_fall_ps > aobuf_8_rise_ps
    let aobuf_8_delay_ps = aobuf_8_fall_ps
  end
  print kvdd_ratio aobuf_8_rise_ps aobuf_8_fall_ps aobuf_8_delay_ps
end
.endc
.end
