ssinv_load: SSINV_8 in active mode into a fixed load
* ------------------------------------------------------------------
* ssinv_load.sp    sleepy-stack inverter delay into 50 fF
* ------------------------------------------------------------------
* Load, slew and measures are kept equal to the schematic deck
* tests/cases/spec/ssinv_load.sp, so that the extracted figures compare
* with the targets set from it. Its INV_8 reference is left out,
* because INV_8 has no layout and inverter_study compares the variants.

* ---- bench values ------------------------------------------------
.param kvdd   = {kvdd_ratio*vdd}
.param c_load = 50f
.param t_slew = 100p

* ---- supplies and inputs -----------------------------------------
* VPWR is an ideal source, because the headers have a bench of their own.
VDD    vdd     0 {vdd}
VPWR   vpwr    0 {vdd}
VKVDD  kvdd    0 {kvdd}
VSLEEP sleep   0 0
VSLPB  sleep_b 0 {kvdd}
VA     a       0 PWL(0 0 1n 0 {1n+t_slew} {vdd} 3n {vdd} {3n+t_slew} 0)

* ---- SSINV_8 -----------------------------------------------------
XSS    a sleep sleep_b kvdd vdd 0 vpwr y_ss ivsleep_ssinv_8
CSS    y_ss 0 {c_load}

.control
set num_threads=1

* ---- transient ---------------------------------------------------
tran 1p 5n 0 5p

let v_half = 0.5*vecmax(v(vdd))
meas tran ss_fall trig v(a) val=$&v_half rise=1 targ v(y_ss) val=$&v_half fall=1
meas tran ss_rise trig v(a) val=$&v_half fall=1 targ v(y_ss) val=$&v_half rise=1

* ---- figures -----------------------------------------------------
let ssinv_8_fall_ps  = ss_fall*1e12
let ssinv_8_rise_ps  = ss_rise*1e12
let ssinv_8_delay_ps = ssinv_8_rise_ps
if ssinv_8_fall_ps > ssinv_8_rise_ps
  let ssinv_8_delay_ps = ssinv_8_fall_ps
end
print ssinv_8_fall_ps ssinv_8_rise_ps ssinv_8_delay_ps
.endc
.end
