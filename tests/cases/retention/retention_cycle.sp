retention_cycle: RETDFF_1 store, sleep, wake and restore at schematic level
* ------------------------------------------------------------------
* retention_cycle.sp    RETDFF_1 power cycle on the schematic
* ------------------------------------------------------------------
* Run with a corner file appended, for example
*   ngspice -b tests/cases/retention/retention_cycle.sp tests/cases/spec/ss_100C_1v60.inc
*
* Four flops share one VPWR behind a HEADER_8. x0 and x1 store 0 and 1.
* x0f and x1f store the same, and late in sleep their slave nodes are
* forced to the opposite bit and released, so that only the balloon
* can bring the bit back. x0h and x1h store the same again, but their
* CLK rises before sleep and stays high through wake and restore, with
* 1 fF more on rqb, so that the RETQ latch does not power up open. Their
* RETQ latch nodes are forced with the slave nodes of x0f and x1f, rq
* to 0.4 V and rqb to 0 V.
* VPWR is pulled to 0 V through 1 Mohm.
*
*    0 ns   RETN = 1, D0 = 0, D1 = 1, rising CLK at 2 and 6 ns
*   10 ns   RETN falls (store), CLK low
*   12 ns   D inverted, rising CLK at 14 ns with RETN = 0 (must hold)
*   20 ns   SLEEP rises, sleep window of t_sleep
*           slave nodes of x0f and x1f forced from t_force for 100 ns
*   wake    SLEEP falls over t_ramp, so that VPWR comes up slowly,
*           RETN low, CLK low
*   restore RETN rises 2 t_ramp after wake, CLK of x0h and x1h falls
*           5 ns later, and a rising CLK 10 ns later takes D
*
* Figures, each for kvdd_ratio 0.95 and 1.05:
*   balloon_margin   least margin of a balloon node to the rail of its
*                    bit over the sleep window, as a share of KVDD
*   q_errors_*       flops whose Q differs from the stored bit after
*                    wake, after restore, and from D after the next edge
*   q_errors_clk_high  the same for x0h and x1h after restore, with
*                    their CLK still high, and once it has fallen

.include ../spec/cells.inc

* ---- bench values ------------------------------------------------
.param kvdd_ratio = 1.0
.param kvdd       = {kvdd_ratio*vdd}
.param t_sleep    = 2u
.param t_force    = {20n + t_sleep - 500n}
.param t_wake     = {20n + t_sleep}
.param t_ramp     = 20n
.param t_restore  = {t_wake + 2*t_ramp}
.param c_rail     = 200f
.param c_q        = 10f
.csparam t_wake   = {t_wake}
.csparam t_restore = {t_restore}
.csparam t_stop   = {t_restore + 20n}

* ---- supplies and header -----------------------------------------
VDD    vdd   0 {vdd}
VKVDD  kvdd  0 {kvdd}
VSLEEP sleep 0 PWL(0 0 20n 0 20.2n {kvdd} {t_wake} {kvdd} {t_wake+t_ramp} 0)
XHEAD  sleep kvdd vdd 0 vpwr ivsleep_header_8
RFLOAT vpwr  0 1meg
CRAIL  vpwr  0 {c_rail}

* ---- control inputs, driven from the always-on supply ------------
VRETN  retn 0 PWL(0 {kvdd} 10n {kvdd} 10.1n 0 {t_restore} 0 {t_restore+0.1n} {kvdd})
VCLK   clk  0 PWL(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 6n 0 6.1n {vdd} 8n {vdd} 8.1n 0
+                 14n 0 14.1n {vdd} 16n {vdd} 16.1n 0
+                 {t_restore+10n} 0 {t_restore+10.1n} {vdd} {t_restore+12n} {vdd} {t_restore+12.1n} 0)
VCLKH  clkh 0 PWL(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 6n 0 6.1n {vdd} 8n {vdd} 8.1n 0
+                 19n 0 19.1n {vdd}
+                 {t_restore+5n} {vdd} {t_restore+5.1n} 0 {t_restore+10n} 0 {t_restore+10.1n} {vdd}
+                 {t_restore+12n} {vdd} {t_restore+12.1n} 0)
VD0    d0   0 PWL(0 0 12n 0 12.1n {vdd})
VD1    d1   0 PWL(0 {vdd} 12n {vdd} 12.1n 0)

* ---- flops -------------------------------------------------------
X0     clk d0 retn kvdd vdd 0 vpwr q0  ivsleep_retdff_1
X1     clk d1 retn kvdd vdd 0 vpwr q1  ivsleep_retdff_1
X0F    clk d0 retn kvdd vdd 0 vpwr q0f ivsleep_retdff_1
X1F    clk d1 retn kvdd vdd 0 vpwr q1f ivsleep_retdff_1
X0H    clkh d0 retn kvdd vdd 0 vpwr q0h ivsleep_retdff_1
X1H    clkh d1 retn kvdd vdd 0 vpwr q1h ivsleep_retdff_1
CSK0H  x0h.rqb 0 1f
CSK1H  x1h.rqb 0 1f
CQ0    q0  0 {c_q}
CQ1    q1  0 {c_q}
CQ0F   q0f 0 {c_q}
CQ1F   q1f 0 {c_q}
CQ0H   q0h 0 {c_q}
CQ1H   q1h 0 {c_q}

* ---- forcing of the slave nodes ----------------------------------
* s1 holds the inverse of Q and s2 holds Q. A node that held 1 is
* pulled to 0 V, and one that held 0 to 0.4 V, the level that a
* stranded high node keeps on a dead rail.
.model force sw vt=0.5 vh=0.1 ron=10 roff=1e12
VFORCE fctl 0 PWL(0 0 {t_force} 0 {t_force+1n} 1 {t_force+100n} 1 {t_force+101n} 0)
VLOW   flow  0 0
VHIGH  fhigh 0 0.4
SF0S1  x0f.s1 flow  fctl 0 force
SF0S2  x0f.s2 fhigh fctl 0 force
SF1S1  x1f.s1 fhigh fctl 0 force
SF1S2  x1f.s2 flow  fctl 0 force
SF0HQ  x0h.rq  fhigh fctl 0 force
SF0HB  x0h.rqb flow  fctl 0 force
SF1HQ  x1h.rq  fhigh fctl 0 force
SF1HB  x1h.rqb flow  fctl 0 force

.control
set num_threads=1

foreach ratio 0.95 1.05
  alterparam kvdd_ratio = $ratio
  reset
  * A largest step of 1 ns let the balloon of x0f flip during a slow
  * wake at ss; 0.5 ns and 0.25 ns did not.
  tran 10p $&t_stop 0 0.25n

  * balloon nodes over the sleep window, from 100 ns after SLEEP rises
  let k = vecmax(v(kvdd))
  meas tran b1_0_max  max v(x0.b1)  from=120n to=$&t_wake
  meas tran b2_0_min  min v(x0.b2)  from=120n to=$&t_wake
  meas tran b1_1_min  min v(x1.b1)  from=120n to=$&t_wake
  meas tran b2_1_max  max v(x1.b2)  from=120n to=$&t_wake
  meas tran b1_0f_max max v(x0f.b1) from=120n to=$&t_wake
  meas tran b2_0f_min min v(x0f.b2) from=120n to=$&t_wake
  meas tran b1_1f_min min v(x1f.b1) from=120n to=$&t_wake
  meas tran b2_1f_max max v(x1f.b2) from=120n to=$&t_wake
  let margin = vector(8)
  let margin[0] = 1 - b1_0_max/k
  let margin[1] = b2_0_min/k
  let margin[2] = b1_1_min/k
  let margin[3] = 1 - b2_1_max/k
  let margin[4] = 1 - b1_0f_max/k
  let margin[5] = b2_0f_min/k
  let margin[6] = b1_1f_min/k
  let margin[7] = 1 - b2_1f_max/k
  let balloon_margin = vecmin(margin)

  * rail at the end of the window, and the forced slave nodes
  meas tran vpwr_end find v(vpwr) at=$&t_wake
  let vpwr_sleep_ratio = vpwr_end/vecmax(v(vdd))
  meas tran s2_1f_forced find v(x1f.s2) at=$&t_wake
  meas tran s2_0f_forced find v(x0f.s2) at=$&t_wake

  * Q before sleep, after wake, after restore and after the next edge
  let vh = 0.5*vecmax(v(vdd))
  let t_hold  = 19n
  let t_woken = t_restore-1n
  let t_rest  = t_restore+9n
  let t_high  = t_restore+4n
  let t_next  = t_restore+19n
  meas tran q0_hold  find v(q0)  at=$&t_hold
  meas tran q1_hold  find v(q1)  at=$&t_hold
  meas tran q0_woken find v(q0)  at=$&t_woken
  meas tran q1_woken find v(q1)  at=$&t_woken
  meas tran q0f_woken find v(q0f) at=$&t_woken
  meas tran q1f_woken find v(q1f) at=$&t_woken
  meas tran q0_rest  find v(q0)  at=$&t_rest
  meas tran q1_rest  find v(q1)  at=$&t_rest
  meas tran q0f_rest find v(q0f) at=$&t_rest
  meas tran q1f_rest find v(q1f) at=$&t_rest
  meas tran q0h_high find v(q0h) at=$&t_high
  meas tran q1h_high find v(q1h) at=$&t_high
  meas tran q0h_rest find v(q0h) at=$&t_rest
  meas tran q1h_rest find v(q1h) at=$&t_rest
  meas tran q0_next  find v(q0)  at=$&t_next
  meas tran q1_next  find v(q1)  at=$&t_next
  let q_errors_hold  = (q0_hold gt vh) + (q1_hold lt vh)
  let q_errors_woken = (q0_woken gt vh) + (q1_woken lt vh) + (q0f_woken gt vh) + (q1f_woken lt vh)
  let q_errors_rest  = (q0_rest gt vh) + (q1_rest lt vh) + (q0f_rest gt vh) + (q1f_rest lt vh)
  let q_errors_next  = (q0_next lt vh) + (q1_next gt vh)
  let q_errors_clk_high = (q0h_high gt vh) + (q1h_high lt vh) + (q0h_rest gt vh) + (q1h_rest lt vh)

  echo "kvdd_ratio = $ratio"
  print balloon_margin vpwr_sleep_ratio s2_1f_forced s2_0f_forced
  print q_errors_hold q_errors_woken q_errors_rest q_errors_next q_errors_clk_high
end
.endc
.end
