retn_glitch: a short low glitch on RETN just after a rising CLK
* ------------------------------------------------------------------
* retn_glitch.sp    RETDFF_1, low RETN glitch after the edge
* ------------------------------------------------------------------
* Run from the repository root with a corner file appended, for example
*   ngspice -b tests/cases/retention/retn_glitch.sp tests/cases/spec/ss_100C_1v60.inc
*
* x0 goes from 0 to 1 at the edge and x1 from 1 to 0, both with RETN = 1,
* so next_state is the new bit. A second edge 4 ns later takes the old
* bit back with RETN = 1 throughout. For each kvdd_ratio, glitch start
* (50% points, after CLK's) and width (at 50%), the deck prints
*   q_wrong_fall      flops whose Q is not the new bit
*   balloon_wrong_fall  flops whose b1 and b2 do not hold it
* 1 ns after the next falling CLK, and q_wrong_next and
* balloon_wrong_next for the old bit 1 ns after the second edge's
* falling CLK. A node holds a bit when it is within 10% of its rail.

.include ../spec/cells.inc

* ---- bench values ------------------------------------------------
.param kvdd_ratio = 1.0
.param kvdd       = {kvdd_ratio*vdd}
.param t_slew     = 100p
.param c_q        = 10f
.csparam vdd_v    = {vdd}
.csparam t_slew   = {t_slew}

* ---- supplies and inputs -----------------------------------------
* CLK stays high 2 ns after the edge under test, so that every glitch
* ends before it falls.
VDD    vdd  0 {vdd}
VPWR   vpwr 0 {vdd}
VKVDD  kvdd 0 {kvdd}
VCLK   clk  0 PWL(0 0 50p 0 150p {vdd} 1.05n {vdd} 1.15n 0
+                 1.8n 0 1.9n {vdd} 3.8n {vdd} 3.9n 0
+                 5.8n 0 5.9n {vdd} 7.8n {vdd} 7.9n 0)
VD0    d0   0 PWL(0 0 1.2n 0 1.3n {vdd} 5.0n {vdd} 5.1n 0)
VD1    d1   0 PWL(0 {vdd} 1.2n {vdd} 1.3n 0 5.0n 0 5.1n {vdd})
VRETN  retn 0 PWL(0 {kvdd} 1n {kvdd})

* ---- flops -------------------------------------------------------
X0     clk d0 retn kvdd vdd 0 vpwr q0 ivsleep_retdff_1
X1     clk d1 retn kvdd vdd 0 vpwr q1 ivsleep_retdff_1
CQ0    q0   0 {c_q}
CQ1    q1   0 {c_q}

.control
set num_threads=1

* ---- glitches ----------------------------------------------------
* Glitch edges are 40 ps, so that a 50 ps glitch still reaches 0 V.
set starts = ( 100 200 300 400 500 )
set widths = ( 50 100 200 500 1000 )

* ---- working vectors ---------------------------------------------
let t_half             = 1.8n + 0.5*t_slew
let t_glitch_edge      = 40p
let t_fall             = 3.8n + t_slew + 1n
let t_next             = 7.8n + t_slew + 1n
let band               = 0.9
let kv                 = 0
let t_down             = 0
let t_low              = 0
let t_up               = 0
let t_high             = 0
let x0_new             = 0
let x1_new             = 0
let x0_old             = 0
let x1_old             = 0
let q_wrong_fall       = 0
let balloon_wrong_fall = 0
let q_wrong_next       = 0
let balloon_wrong_next = 0

foreach ratio 0.95 1.05
  let kv = $ratio*vdd_v
  alter vkvdd = $&kv
  echo "kvdd_ratio = $ratio"

  foreach start $starts
    foreach width $widths

      * drive
      let t_down = t_half + $start*1e-12 - 0.5*t_glitch_edge
      let t_low  = t_down + t_glitch_edge
      let t_up   = t_down + $width*1e-12
      let t_high = t_up + t_glitch_edge
      alter vretn pwl = [ 0 $&kv $&t_down $&kv $&t_low 0 $&t_up 0 $&t_high $&kv ]
      tran 1p $&t_next 0 20p

      * after the next falling CLK, x0 new bit 1 and x1 new bit 0
      meas tran q0_fall  find v(q0)    at=$&t_fall
      meas tran q1_fall  find v(q1)    at=$&t_fall
      meas tran b10_fall find v(x0.b1) at=$&t_fall
      meas tran b20_fall find v(x0.b2) at=$&t_fall
      meas tran b11_fall find v(x1.b1) at=$&t_fall
      meas tran b21_fall find v(x1.b2) at=$&t_fall
      let x0_new             = (b10_fall gt band*kv)*(b20_fall lt (1 - band)*kv)
      let x1_new             = (b11_fall lt (1 - band)*kv)*(b21_fall gt band*kv)
      let q_wrong_fall       = (q0_fall lt band*vdd_v) + (q1_fall gt (1 - band)*vdd_v)
      let balloon_wrong_fall = 2 - x0_new - x1_new

      * after the second edge, old bits back
      meas tran q0_next  find v(q0)    at=$&t_next
      meas tran q1_next  find v(q1)    at=$&t_next
      meas tran b10_next find v(x0.b1) at=$&t_next
      meas tran b20_next find v(x0.b2) at=$&t_next
      meas tran b11_next find v(x1.b1) at=$&t_next
      meas tran b21_next find v(x1.b2) at=$&t_next
      let x0_old             = (b10_next lt (1 - band)*kv)*(b20_next gt band*kv)
      let x1_old             = (b11_next gt band*kv)*(b21_next lt (1 - band)*kv)
      let q_wrong_next       = (q0_next gt (1 - band)*vdd_v) + (q1_next lt band*vdd_v)
      let balloon_wrong_next = 2 - x0_old - x1_old

      echo "start_ps = $start"
      echo "width_ps = $width"
      echo "q_wrong_fall = $&q_wrong_fall"
      echo "balloon_wrong_fall = $&balloon_wrong_fall"
      echo "q_wrong_next = $&q_wrong_next"
      echo "balloon_wrong_next = $&balloon_wrong_next"
      destroy all
    end
  end
end
.endc
.end
