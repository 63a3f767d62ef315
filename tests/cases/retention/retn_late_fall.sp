retn_late_fall: RETN falling after a rising CLK that moves the slave
* ------------------------------------------------------------------
* retn_late_fall.sp    RETDFF_1, RETN falling just after the edge
* ------------------------------------------------------------------
* Run from the repository root with a corner file appended, for example
*   ngspice -b -D hold_ps=408 tests/cases/retention/retn_late_fall.sp tests/cases/spec/ss_100C_1v60.inc
* where -D hold_ps adds one offset, the retn_hold_ps that
* tests/cases/spec/retention.sp prints at that corner, rounded up.
*
* x0 goes from 0 to 1 at the edge and x1 from 1 to 0. RETN's 50% point
* falls offset_ps after CLK's. Printed for each kvdd_ratio and offset:
*   balloon_new_bits  flops whose b1 and b2 hold the new bit
*   balloon_old_bits  flops whose b1 and b2 still hold the old bit
*   q_wrong_bits      flops whose Q is not next_state (the new bit)
* all read 1 ns after the next falling CLK. A node holds a bit when it
* is within 10% of that bit's rail.

.include ../spec/cells.inc

* ---- bench values ------------------------------------------------
.param kvdd_ratio = 1.0
.param kvdd       = {kvdd_ratio*vdd}
.param t_slew     = 100p
.param c_q        = 10f
.csparam vdd_v    = {vdd}
.csparam t_slew   = {t_slew}

* ---- supplies and inputs -----------------------------------------
VDD    vdd  0 {vdd}
VPWR   vpwr 0 {vdd}
VKVDD  kvdd 0 {kvdd}
VCLK   clk  0 PWL(0 0 50p 0 150p {vdd} 1.05n {vdd} 1.15n 0 1.8n 0 1.9n {vdd} 2.9n {vdd} 3.0n 0)
VD0    d0   0 PWL(0 0 1.2n 0 1.3n {vdd})
VD1    d1   0 PWL(0 {vdd} 1.2n {vdd} 1.3n 0)
VRETN  retn 0 PWL(0 {kvdd} 1n {kvdd})

* ---- flops -------------------------------------------------------
X0     clk d0 retn kvdd vdd 0 vpwr q0 ivsleep_retdff_1
X1     clk d1 retn kvdd vdd 0 vpwr q1 ivsleep_retdff_1
CQ0    q0   0 {c_q}
CQ1    q1   0 {c_q}

.control
set num_threads=1

* ---- offsets -----------------------------------------------------
set offsets = ( 100 200 250 300 350 400 500 700 )
if $?hold_ps
  set offsets = ( $offsets $hold_ps )
end

* ---- working vectors ---------------------------------------------
let t_edge           = 1.8n
let t_judge          = 2.9n + t_slew + 1n
let band             = 0.9
let kv               = 0
let t_move           = 0
let t_moved          = 0
let x0_new           = 0
let x0_old           = 0
let x1_new           = 0
let x1_old           = 0
let balloon_new_bits = 0
let balloon_old_bits = 0
let q_wrong_bits     = 0

foreach ratio 0.95 1.05
  let kv = $ratio*vdd_v
  alter vkvdd = $&kv
  echo "kvdd_ratio = $ratio"

  foreach offset $offsets
    let t_move  = t_edge + $offset*1e-12
    let t_moved = t_move + t_slew
    alter vretn pwl = [ 0 $&kv $&t_move $&kv $&t_moved 0 ]
    tran 1p $&t_judge 0 20p

    * judge, x0 new bit 1 and x1 new bit 0
    meas tran q0_end  find v(q0)    at=$&t_judge
    meas tran q1_end  find v(q1)    at=$&t_judge
    meas tran b10_end find v(x0.b1) at=$&t_judge
    meas tran b20_end find v(x0.b2) at=$&t_judge
    meas tran b11_end find v(x1.b1) at=$&t_judge
    meas tran b21_end find v(x1.b2) at=$&t_judge
    let x0_new           = (b10_end gt band*kv)*(b20_end lt (1 - band)*kv)
    let x0_old           = (b10_end lt (1 - band)*kv)*(b20_end gt band*kv)
    let x1_new           = (b11_end lt (1 - band)*kv)*(b21_end gt band*kv)
    let x1_old           = (b11_end gt band*kv)*(b21_end lt (1 - band)*kv)
    let balloon_new_bits = x0_new + x1_new
    let balloon_old_bits = x0_old + x1_old
    let q_wrong_bits     = (q0_end lt band*vdd_v) + (q1_end gt (1 - band)*vdd_v)
    echo "offset_ps = $offset"
    echo "balloon_new_bits = $&balloon_new_bits"
    echo "balloon_old_bits = $&balloon_old_bits"
    echo "q_wrong_bits = $&q_wrong_bits"
    destroy all
  end
end
.endc
.end
