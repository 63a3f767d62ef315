retdff_energy: RETDFF_1 supply energy per clock cycle with D toggling
* ------------------------------------------------------------------
* retdff_energy.sp    second simulation of the flip-flop cycle energy
* ------------------------------------------------------------------
* Run from the project's root after signoff extract:
*   ngspice -b tests/cases/char/retdff_energy.sp tests/cases/spec/tt_025C_1v80.inc

.include build/extracted/ivsleep_retdff_1.spice

* ---- bench values ------------------------------------------------
.param kvdd_ratio = 1.0
.param t_period   = 8n
.param t_ramp     = 0.25n
.param c_q        = 5f
.csparam vdd_v    = {vdd}
.csparam kvdd_v   = {kvdd_ratio*vdd}
.csparam t_period = {t_period}
.csparam c_q      = {c_q}

* ---- supplies ----------------------------------------------------
VPWR  vpwr 0 {vdd}
VKVDD kvdd 0 {kvdd_ratio*vdd}
VDD   vdd  0 {vdd}
VRETN retn 0 {kvdd_ratio*vdd}

* ---- clock and data ----------------------------------------------
* Full-swing ramps of 0.25 ns give 0.15 ns from 20% to 80%. D moves
* 2 ns before each rising CLK, CLK is high for 2 ns, and the cycle ends
* 3 ns after CLK falls.
VCLK clk 0 PULSE(0 {vdd} 3n {t_ramp} {t_ramp} {t_period/4 - t_ramp} {t_period})
VD   d   0 PULSE(0 {vdd} 1n {t_ramp} {t_ramp} {t_period - t_ramp} {2*t_period})

* ---- RETDFF_1 ----------------------------------------------------
XDUT clk d retn kvdd vdd 0 vpwr q ivsleep_retdff_1
CQ   q    0 {c_q}

.option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-12

.control
set num_threads=1

* ---- run ---------------------------------------------------------
* Two cycles settle the flop from its power-up state, then four are
* measured, two with Q rising and two with Q falling.
let cycles  = 4
let t_start = 2*t_period
let t_stop  = t_start + cycles*t_period
tran 1p $&t_stop 0 10p

* ---- Q takes D in every measured cycle ---------------------------
let toggles = 0
let k = 0
while k lt cycles
  let t_high = t_start + (k + 0.5)*t_period
  meas tran q_now find v(q) at=$&t_high
  let want    = (1 - k + 2*floor(k/2))*vdd_v
  let toggles = toggles + (abs(q_now - want) lt 0.1*vdd_v)
  let k = k + 1
end

* ---- supply energy -----------------------------------------------
* Every supply above 0 V counts, VDD (n-well) as well, as in the
* characteriser. The flop still draws up to a few tenths of a microwatt
* for nanoseconds after each edge, so the static power is read at the
* operating point that the run starts from, with CLK and D low.
let p_all    = -(vdd_v*i(vpwr) + kvdd_v*i(vkvdd) + vdd_v*i(vdd))
let p_static = p_all[0]
meas tran q_vpwr integ i(vpwr)  from=$&t_start to=$&t_stop
meas tran q_kvdd integ i(vkvdd) from=$&t_start to=$&t_stop
meas tran q_vdd  integ i(vdd)   from=$&t_start to=$&t_stop

* Each rising Q draws C V^2 for the load, which the Liberty leaves out.
let e_vpwr_fj   = -vdd_v*q_vpwr/cycles*1e15
let e_kvdd_fj   = -kvdd_v*q_kvdd/cycles*1e15
let e_vdd_fj    = -vdd_v*q_vdd/cycles*1e15
let e_static_fj = p_static*t_period*1e15
let e_load_fj   = 0.5*c_q*vdd_v*vdd_v*1e15
let e_cycle_fj  = e_vpwr_fj + e_kvdd_fj + e_vdd_fj - e_static_fj - e_load_fj
let p_static_nw = p_static*1e9
print toggles
print e_vpwr_fj e_kvdd_fj e_vdd_fj p_static_nw e_static_fj e_load_fj
print e_cycle_fj
quit
.endc
.end
