ssinv_load: SSINV_8 in active mode, with INV_8 beside it
* ------------------------------------------------------------------
* ssinv_load.sp    sleepy-stack inverter delay into a fixed load
* ------------------------------------------------------------------
* Run with a corner file appended, for example
*   ngspice -b tests/cases/spec/ssinv_load.sp tests/cases/spec/ss_100C_1v60.inc
*
* A is a straight ramp of 100 ps from 0% to 100% (60 ps from 20% to
* 80%), and Y drives 50 fF. Delays are 50% of vdd to 50% of vdd.
* ssinv_8_delay_ps is the larger of rise and fall. inv_8_delay_ps is
* printed for comparison only.

.include cells.inc

* ---- bench values ------------------------------------------------
.param kvdd_ratio = 1.0
.param kvdd       = {kvdd_ratio*vdd}
.param c_load     = 50f
.param t_slew     = 100p

* ---- supplies and inputs -----------------------------------------
* VPWR is an ideal source, because the headers have a bench of their own.
VDD    vdd   0 {vdd}
VPWR   vpwr  0 {vdd}
VKVDD  kvdd  0 {kvdd}
VSLEEP sleep   0 0
VSLPB  sleep_b 0 {kvdd}
VA     a     0 PWL(0 0 1n 0 {1n+t_slew} {vdd} 3n {vdd} {3n+t_slew} 0)

* ---- cells -------------------------------------------------------
XSS    a sleep sleep_b kvdd vdd 0 vpwr y_ss ivsleep_ssinv_8
CSS    y_ss  0 {c_load}
XINV   a vdd 0 vpwr y_inv ivsleep_inv_8
CINV   y_inv 0 {c_load}

.control
set num_threads=1

* ---- transient ---------------------------------------------------
tran 1p 5n 0 5p

let v_half = 0.5*vecmax(v(vdd))
meas tran ss_fall  trig v(a) val=$&v_half rise=1 targ v(y_ss)  val=$&v_half fall=1
meas tran ss_rise  trig v(a) val=$&v_half fall=1 targ v(y_ss)  val=$&v_half rise=1
meas tran inv_fall trig v(a) val=$&v_half rise=1 targ v(y_inv) val=$&v_half fall=1
meas tran inv_rise trig v(a) val=$&v_half fall=1 targ v(y_inv) val=$&v_half rise=1

* ---- figures -----------------------------------------------------
let ssinv_8_fall_ps = ss_fall*1e12
let ssinv_8_rise_ps = ss_rise*1e12
let inv_8_fall_ps   = inv_fall*1e12
let inv_8_rise_ps   = inv_rise*1e12
let ssinv_8_delay_ps = ssinv_8_rise_ps
if ssinv_8_fall_ps > ssinv_8_rise_ps
  let ssinv_8_delay_ps = ssinv_8_fall_ps
end
let inv_8_delay_ps = inv_8_rise_ps
if inv_8_fall_ps > inv_8_rise_ps
  let inv_8_delay_ps = inv_8_fall_ps
end
print ssinv_8_fall_ps ssinv_8_rise_ps ssinv_8_delay_ps
print inv_8_fall_ps inv_8_rise_ps inv_8_delay_ps
.endc
.end
