kitflop_energy: dfxtp_1 and sdfbbp_1 supply energy per clock cycle with D toggling
* ------------------------------------------------------------------
* kitflop_energy.sp    second simulation of the kit flops' cycle energy
* ------------------------------------------------------------------
* Run from the project's root after make kit:
*   ngspice -b tests/cases/char/kitflop_energy.sp tests/cases/spec/tt_025C_1v80.inc

.include build/kit/extracted/sky130_fd_sc_hd__dfxtp_1.spice
.include build/kit/extracted/sky130_fd_sc_hd__sdfbbp_1.spice

* ---- bench values ------------------------------------------------
.param t_period   = 8n
.param t_ramp     = 0.25n
.param c_q        = 5f
.csparam vdd_v    = {vdd}
.csparam t_period = {t_period}
.csparam c_q      = {c_q}

* ---- supplies ----------------------------------------------------
* Each flop has its own sources, so that their currents stay apart.
VPWR1 vpwr1 0 {vdd}
VPB1  vpb1  0 {vdd}
VPWR2 vpwr2 0 {vdd}
VPB2  vpb2  0 {vdd}

* ---- clock and data ----------------------------------------------
* Full-swing ramps of 0.25 ns give 0.15 ns from 20% to 80%. D moves
* 2 ns before each rising CLK, CLK is high for 2 ns, and the cycle ends
* 3 ns after CLK falls.
VCLK clk 0 PULSE(0 {vdd} 3n {t_ramp} {t_ramp} {t_period/4 - t_ramp} {t_period})
VD   d   0 PULSE(0 {vdd} 1n {t_ramp} {t_ramp} {t_period - t_ramp} {2*t_period})

* ---- flops -------------------------------------------------------
* sdfbbp_1 with scan off, set and reset released and Q_N open, as in
* kit/sky130_fd_sc_hd__sdfbbp_1.yaml
XFLOP1 clk d 0 0 vpb1 vpwr1 q1 sky130_fd_sc_hd__dfxtp_1
XFLOP2 clk d vpwr2 0 0 vpwr2 0 0 vpb2 vpwr2 q2 qn2 sky130_fd_sc_hd__sdfbbp_1
CQ1    q1 0 {c_q}
CQ2    q2 0 {c_q}

.option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-12

.control
set num_threads=1

* ---- run ---------------------------------------------------------
* Two cycles settle the flops from their power-up state, then four are
* measured, two with Q rising and two with Q falling.
let cycles  = 4
let t_start = 2*t_period
let t_stop  = t_start + cycles*t_period
tran 1p $&t_stop 0 10p

* ---- Q takes D in every measured cycle ---------------------------
* Q is read 1 ns before the cycle ends, since sdfbbp_1 at ss takes
* about 1 ns from CLK to Q.
let toggles_1 = 0
let toggles_2 = 0
let k = 0
while k lt cycles
  let t_high = t_start + (k + 1)*t_period - 1n
  let want   = (1 - k + 2*floor(k/2))*vdd_v
  meas tran q_now find v(q1) at=$&t_high
  let toggles_1 = toggles_1 + (abs(q_now - want) lt 0.1*vdd_v)
  meas tran q_now find v(q2) at=$&t_high
  let toggles_2 = toggles_2 + (abs(q_now - want) lt 0.1*vdd_v)
  let k = k + 1
end

* ---- supply energy -----------------------------------------------
* VPWR and the n-well (VPB) count, as in the characteriser. The static
* power is read at the operating point that the run starts from.
let p_all_1    = -vdd_v*(i(vpwr1) + i(vpb1))
let p_all_2    = -vdd_v*(i(vpwr2) + i(vpb2))
let p_static_1 = p_all_1[0]
let p_static_2 = p_all_2[0]
meas tran q_vpwr_1 integ i(vpwr1) from=$&t_start to=$&t_stop
meas tran q_vpb_1  integ i(vpb1)  from=$&t_start to=$&t_stop
meas tran q_vpwr_2 integ i(vpwr2) from=$&t_start to=$&t_stop
meas tran q_vpb_2  integ i(vpb2)  from=$&t_start to=$&t_stop

* Each rising Q draws C V^2 for the load, which the Liberty leaves out.
let e_load_fj     = 0.5*c_q*vdd_v*vdd_v*1e15
let e_vpwr_1_fj   = -vdd_v*q_vpwr_1/cycles*1e15
let e_vpb_1_fj    = -vdd_v*q_vpb_1/cycles*1e15
let e_static_1_fj = p_static_1*t_period*1e15
let e_cycle_1_fj  = e_vpwr_1_fj + e_vpb_1_fj - e_static_1_fj - e_load_fj
let e_vpwr_2_fj   = -vdd_v*q_vpwr_2/cycles*1e15
let e_vpb_2_fj    = -vdd_v*q_vpb_2/cycles*1e15
let e_static_2_fj = p_static_2*t_period*1e15
let e_cycle_2_fj  = e_vpwr_2_fj + e_vpb_2_fj - e_static_2_fj - e_load_fj
print toggles_1 toggles_2
print e_vpwr_1_fj e_vpb_1_fj e_static_1_fj e_load_fj
print e_vpwr_2_fj e_vpb_2_fj e_static_2_fj
print e_cycle_1_fj
print e_cycle_2_fj
quit
.endc
.end
