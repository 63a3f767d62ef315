retn_early_return: RETN falling while CLK is high, Q and RETQ through the edge
* ------------------------------------------------------------------
* retn_early_return.sp    RETDFF_1, Q returning before CLK falls
* ------------------------------------------------------------------
* Run from the repository root with a corner file and a netlist that
* holds .subckt ivsleep_retdff_1 appended, for example
*   ngspice -b -D hold_ps=1153 tests/cases/retention/retn_early_return.sp
*       tests/cases/spec/ss_100C_1v60.inc build/extracted/ivsleep_retdff_1.spice
* on one line, or tests/cases/spec/cells.inc for the schematic. -D hold_ps
* adds one offset, the middle RETN hold entry of that corner's Liberty,
* rounded up. The RETQ nodes rq and rqb are read as xN.rq and xN.rqb,
* which signoff extract keeps from the schematic.
*
* CLK and RETN ramp over t_ramp, 150 ps from 20% to 80% as at the
* middle entry of Liberty's RETN hold table. A first CLK pulse loads
* the old bit with RETN = 1, D then turns to the new bit, and the edge
* under test is followed by 2 ns of CLK high. x0 goes from 0 to 1 and
* x1 from 1 to 0. RETN's 50% point falls offset_ps after CLK's.
*
* Every level is folded to a share of its rail, 0 at the old bit and 1
* at the new one (b2 holds the inverse of b1). Printed for each
* kvdd_ratio, offset and flop:
*   q_new             Q within 10% of the new bit before CLK falls
*   q_returned        Q crossed 50% towards the new bit and then back
*                     again before CLK falls
*   q_peak            highest Q before CLK falls
*   rq_after_retn_ps  rq's 50% fall less RETN's
*   rq_after_clk_ps   rq's 50% fall less CLK's falling 50% point
*   q_back_after_rq_ps  Q's 50% return less rq's fall, only when
*                     q_returned is 1
*   b1_at_retn, b2_at_retn  balloon levels at RETN's 50% point
*   b1_at_rq          b1 at rq's 50% fall
*   q_end, b1_end, b2_end   levels 1 ns after CLK's falling 50% point
*   q_new_end         Q within 10% of the new bit there
*   balloon_new_end   b1 and b2 both within 10% of the new bit there

* ---- bench values ------------------------------------------------
.param kvdd_ratio = 1.0
.param kvdd       = {kvdd_ratio*vdd}
.param t_ramp     = 250p
.param c_q        = 10f
.csparam vdd_v    = {vdd}
.csparam t_ramp   = {t_ramp}

* ---- supplies and inputs -----------------------------------------
* The .control block writes CLK, D and RETN before each run.
VDD    vdd  0 {vdd}
VPWR   vpwr 0 {vdd}
VKVDD  kvdd 0 {kvdd}
VCLK   clk  0 PWL(0 0 1n 0)
VD0    d0   0 PWL(0 0 1n 0)
VD1    d1   0 PWL(0 {vdd} 1n {vdd})
VRETN  retn 0 PWL(0 {kvdd} 1n {kvdd})

* ---- flops -------------------------------------------------------
X0     clk d0 retn kvdd vdd 0 vpwr q0 ivsleep_retdff_1
X1     clk d1 retn kvdd vdd 0 vpwr q1 ivsleep_retdff_1
CQ0    q0   0 {c_q}
CQ1    q1   0 {c_q}

.control
set num_threads=1

* ---- offsets -----------------------------------------------------
set offsets = ( 100 200 300 400 450 500 550 600 650 700 800 900 1000 1100 1200 1300 )
if $?hold_ps
  set offsets = ( $offsets $hold_ps )
end

* ---- timing ------------------------------------------------------
* Edges are given by the start of their ramp, and t_*_half is the 50%
* point.
let t_preset      = 50p
let t_open        = 1.05n
let t_store       = 1.35n
let t_edge        = 1.8n
let t_high        = 2n
let t_fall        = t_edge + t_high
let t_edge_half   = t_edge + 0.5*t_ramp
let t_fall_half   = t_fall + 0.5*t_ramp
let t_judge       = t_fall_half + 1n
let t_stop        = t_judge + 50p
let t_force       = t_stop - 20p
let t_window      = t_fall_half - 10p
let t_preset_end  = t_preset + t_ramp
let t_open_end    = t_open + t_ramp
let t_store_end   = t_store + t_ramp
let t_edge_end    = t_edge + t_ramp
let t_fall_end    = t_fall + t_ramp

* ---- working vectors ---------------------------------------------
let band   = 0.9
let kv     = 0
let t_move = 0
let t_retn = 0
let t_done = 0

alter vclk pwl = [ 0 0 $&t_preset 0 $&t_preset_end $&vdd_v $&t_open $&vdd_v $&t_open_end 0 $&t_edge 0 $&t_edge_end $&vdd_v $&t_fall $&vdd_v $&t_fall_end 0 ]
alter vd0 pwl = [ 0 0 $&t_store 0 $&t_store_end $&vdd_v ]
alter vd1 pwl = [ 0 $&vdd_v $&t_store $&vdd_v $&t_store_end 0 ]

foreach ratio 0.95 1.05
  let kv = $ratio*vdd_v
  alter vkvdd = $&kv
  echo "kvdd_ratio = $ratio"

  foreach offset $offsets
    let t_retn = t_edge_half + $offset*1e-12
    let t_move = t_retn - 0.5*t_ramp
    let t_done = t_move + t_ramp
    alter vretn pwl = [ 0 $&kv $&t_move $&kv $&t_done 0 ]
    tran 1p $&t_stop 0 20p
    echo "offset_ps = $offset"

    foreach flop 0 1

      * fold, x0 new bit 1 and x1 new bit 0
      if $flop = 0
        let q_good  = v(q0)/vdd_v
        let b1_good = v(x0.b1)/kv
        let b2_good = 1 - v(x0.b2)/kv
        let rq_good = v(x0.rq)/vdd_v
      else
        let q_good  = 1 - v(q1)/vdd_v
        let b1_good = 1 - v(x1.b1)/kv
        let b2_good = v(x1.b2)/kv
        let rq_good = v(x1.rq)/vdd_v
      end

      * Q towards the new bit
      * The steps at the window's ends give every measure a crossing,
      * so a Q that never moves reads t_force and not a failed measure.
      let q_rise = q_good - (time lt t_edge_half)*2 + (time ge t_force)*2
      meas tran t_half_new when q_rise=0.5 rise=1
      meas tran t_new      when q_rise=$&band rise=1
      meas tran q_peak     max q_good from=$&t_edge_half to=$&t_fall_half
      let q_new = t_new lt t_fall_half

      * Q back towards the old bit
      let t_from = t_half_new + 10p
      let t_from = t_from - (t_from gt t_window)*(t_from - t_window)
      let q_fall = q_good + (time lt t_from)*2 - (time ge t_force)*2
      meas tran t_back  when q_fall=0.5 fall=1
      meas tran q_least min q_good from=$&t_from to=$&t_fall_half
      let q_returned = (t_half_new lt t_window)*(q_least lt 0.5)

      * RETQ clear
      let rq_fall = rq_good + (time lt t_edge_half)*2 - (time ge t_force)*2
      meas tran t_rq when rq_fall=0.5 fall=1
      let rq_after_retn_ps = (t_rq - t_retn)*1e12
      let rq_after_clk_ps  = (t_rq - t_fall_half)*1e12

      * balloon as RETN and rq fall
      meas tran b1_at_retn find b1_good at=$&t_retn
      meas tran b2_at_retn find b2_good at=$&t_retn
      meas tran b1_at_rq   find b1_good at=$&t_rq

      * after the falling CLK
      meas tran q_end  find q_good  at=$&t_judge
      meas tran b1_end find b1_good at=$&t_judge
      meas tran b2_end find b2_good at=$&t_judge
      let q_new_end       = q_end gt band
      let balloon_new_end = (b1_end gt band)*(b2_end gt band)

      echo "flop = $flop"
      echo "q_new = $&q_new"
      echo "q_returned = $&q_returned"
      echo "q_peak = $&q_peak"
      echo "rq_after_retn_ps = $&rq_after_retn_ps"
      echo "rq_after_clk_ps = $&rq_after_clk_ps"
      if q_returned gt 0
        let q_back_after_rq_ps = (t_back - t_rq)*1e12
        echo "q_back_after_rq_ps = $&q_back_after_rq_ps"
      end
      echo "b1_at_retn = $&b1_at_retn"
      echo "b2_at_retn = $&b2_at_retn"
      echo "b1_at_rq = $&b1_at_rq"
      echo "q_end = $&q_end"
      echo "b1_end = $&b1_end"
      echo "b2_end = $&b2_end"
      echo "q_new_end = $&q_new_end"
      echo "balloon_new_end = $&balloon_new_end"
    end
    destroy all
  end
end
.endc
.end
