retention: RETDFF_1 clock to Q, setup and hold of D and RETN, restore
* ------------------------------------------------------------------
* retention.sp    RETDFF_1 timing and restore on the schematic
* ------------------------------------------------------------------
* Run with a corner file appended, for example
*   ngspice -b tests/cases/spec/retention.sp tests/cases/spec/ss_100C_1v60.inc
*
* Clock to Q and the D searches run at kvdd_ratio 1.0. The RETN
* searches and the restore run once for each of 0.95 and 1.05.

.include cells.inc

* ---- bench values ------------------------------------------------
.param kvdd_ratio = 1.0
.param kvdd       = {kvdd_ratio*vdd}
.param t_slew     = 100p
.param c_q        = 10f
.param c_rail     = 1p
.param r_rail     = 1meg
.csparam vdd_v    = {vdd}
.csparam kvdd_v   = {kvdd}
.csparam t_slew   = {t_slew}

* ---- supplies ----------------------------------------------------
* RTIE holds VPWR on an ideal source for the timing runs and is
* opened for the restore runs, where HEADER_8 alone feeds the rail.
VDD    vdd        0 {vdd}
VPWR   vpwr_ideal 0 {vdd}
RTIE   vpwr_ideal vpwr 1m
VKVDD  kvdd       0 {kvdd}
VSLEEP sleep      0 PWL(0 0 1n 0)
XHEAD  sleep kvdd vdd 0 vpwr ivsleep_header_8
RRAIL  vpwr       0 {r_rail}
CRAIL  vpwr       0 {c_rail}

* ---- inputs ------------------------------------------------------
* The .control block writes every waveform before each run.
VCLK   clk        0 PWL(0 0 1n 0)
VD     d          0 PWL(0 0 1n 0)
VRETN  retn       0 PWL(0 {kvdd} 1n {kvdd})

* ---- RETDFF_1 ----------------------------------------------------
XDUT   clk d retn kvdd vdd 0 vpwr q ivsleep_retdff_1
CQ     q          0 {c_q}

.control
set num_threads=1
option noinit

* ---- timing runs -------------------------------------------------
* A first CLK pulse, 1 ns wide so that the slave and the balloon have
* settled at ss (0.6 ns clock to Q) before CLK falls, loads the old
* bit. The edge at t_edge is the one under test, and CLK falls again
* 1.1 ns later. D or RETN moves at t_edge - x (setup) or t_edge + x
* (hold), so x is the offset of the 50% points. Each search bisects x
* over a fixed bracket.
let t_preset     = 50p
let t_open       = 1.05n
let t_store      = 1.2n
let t_edge       = 1.8n
let t_fall       = t_edge + 1.1n
let t_judge      = t_fall + t_slew + 450p
let t_stop       = t_judge + 50p
let t_force      = t_stop - 20p
let t_half       = t_edge + 0.5*t_slew
let x_low        = -300p
let x_setup_high = 400p
let x_hold_high  = 900p
let steps        = 9

* ---- restore runs ------------------------------------------------
* The same first CLK loads the bit, RETN falls at t_store, SLEEP rises
* at 2 ns, and the window is long enough for 1 pF and 1 Mohm to take
* VPWR below 0.1 of vdd.
let t_sleep         = 2n
let t_wake          = t_sleep + 4u
let t_wake_half     = t_wake + 0.1n
let t_restore_stop  = t_wake + 20n
let t_restore_force = t_restore_stop - 20p

* ---- jobs --------------------------------------------------------
* Jobs 0 and 1 give the reference clock to Q, 2 to 13 are searches,
* and 14 and 15 put RETN's fall at retn_hold_ps.
*   shape    0 D before the edge, 1 D after it, 2 RETN rising before
*            it, 3 RETN falling before it, 4 RETN rising after it,
*            5 RETN falling after it
*   bit      the value that next_state gives
*   moves    Q changes at the edge
*   balloon  b1 and b2 are judged as well as Q
*   mode     0 reference, 1 search, 2 fixed offset
* The RETN jobs turn D opposite to Q at t_store, so a wrong RETQ shows.
compose shape   values 0 0 0 0 1 1 2 2 3 3 4 4 5 5 5 5
compose bit     values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose moves   values 1 1 1 1 1 1 1 1 0 0 0 0 1 1 1 1
compose balloon values 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1
compose mode    values 0 0 1 1 1 1 1 1 1 1 1 1 1 1 2 2

* ---- working vectors ---------------------------------------------
* Every vector that outlives a run is made here, in the constant plot,
* because a vector first made after tran belongs to that run's plot.
let v_half     = 0.5*vdd_v
let v_band     = 0.9*vdd_v
let kv         = kvdd_v
let result     = vector(16)*0
let reference  = vector(2)*0
let restored   = vector(2)*0
let wake_ratio = vector(2)*0
let search_ps  = vector(12)*0
let job        = 0
let shape_now  = 0
let bit_now    = 0
let q_old      = 0
let low        = 0
let high       = 0
let x          = 0
let count      = 0
let step       = 0
let t_move     = 0
let t_moved    = 0
let v_old      = 0
let v_new      = 0
let delay      = 0
let held       = 0
let pass       = 0
let errors     = 0
let clk_to_q_ps      = 0
let d_setup_ps       = 0
let d_hold_ps        = 0
let retn_setup_ps    = 0
let retn_hold_ps     = 0
let retn_hold_errors = 0
let restore_ns       = 0
let vpwr_wake_ratio  = 0

* ---- waveform corners --------------------------------------------
let t_preset_end = t_preset + t_slew
let t_open_end   = t_open + t_slew
let t_store_end  = t_store + t_slew
let t_edge_end   = t_edge + t_slew
let t_fall_end   = t_fall + t_slew
let t_sleep_end  = t_sleep + 0.2n
let t_wake_end   = t_wake + 0.2n

set jobs_d    = ( 0 1 2 3 4 5 )
set jobs_retn = ( 0 1 6 7 8 9 10 11 12 13 14 15 )

foreach phase 0 1
  if $phase = 0
    set ratios = ( 1.0 )
    set jobs   = ( $jobs_d )
  else
    set ratios = ( 0.95 1.05 )
    set jobs   = ( $jobs_retn )
  end

  foreach ratio $ratios
    let kv     = $ratio*vdd_v
    let errors = 0
    alter vkvdd = $&kv
    alter rtie = 1m
    alter vsleep pwl = [ 0 0 1n 0 ]
    alter vclk pwl = [ 0 0 $&t_preset 0 $&t_preset_end $&vdd_v $&t_open $&vdd_v $&t_open_end 0 $&t_edge 0 $&t_edge_end $&vdd_v $&t_fall $&vdd_v $&t_fall_end 0 ]

    * ---- searches ------------------------------------------------
    foreach number $jobs
      let job       = $number
      let shape_now = shape[job]
      let bit_now   = bit[job]
      let low       = x_low
      let high      = x_setup_high
      if shape_now = 1
        let high = x_hold_high
      end
      if shape_now gt 3
        let high = x_hold_high
      end
      let q_old = bit_now
      if moves[job] = 1
        let q_old = 1 - bit_now
      end
      let count = 1
      if mode[job] = 1
        let count = steps
      end

      let step = 0
      while step lt count
        if mode[job] = 0
          let x = high
        end
        if mode[job] = 1
          let x = 0.5*(low + high)
        end
        if mode[job] = 2
          let x = ceil(retn_hold_ps)*1e-12
        end

        * drive
        let t_move = t_edge - x
        if shape_now = 1
          let t_move = t_edge + x
        end
        if shape_now gt 3
          let t_move = t_edge + x
        end
        let t_moved = t_move + t_slew
        let v_old   = q_old*vdd_v
        let v_new   = (1 - q_old)*vdd_v
        if shape_now = 0
          alter vd pwl = [ 0 $&v_old $&t_move $&v_old $&t_moved $&v_new ]
        end
        if shape_now = 1
          alter vd pwl = [ 0 $&v_old $&t_store $&v_old $&t_store_end $&v_new $&t_move $&v_new $&t_moved $&v_old ]
        end
        if shape_now gt 1
          alter vd pwl = [ 0 $&v_old $&t_store $&v_old $&t_store_end $&v_new ]
        end
        if shape_now lt 2
          alter vretn pwl = [ 0 $&kv 1n $&kv ]
        end
        if shape_now = 2
          alter vretn pwl = [ 0 $&kv $&t_store $&kv $&t_store_end 0 $&t_move 0 $&t_moved $&kv ]
        end
        if shape_now = 3
          alter vretn pwl = [ 0 $&kv $&t_move $&kv $&t_moved 0 ]
        end
        if shape_now = 4
          alter vretn pwl = [ 0 $&kv $&t_store $&kv $&t_store_end 0 $&t_move 0 $&t_moved $&kv ]
        end
        if shape_now = 5
          alter vretn pwl = [ 0 $&kv $&t_move $&kv $&t_moved 0 ]
        end

        tran 1p $&t_stop 0 20p

        * judge
        * Q and the balloon are read 0.45 ns after the next falling CLK,
        * because a RETN that falls just after the rising edge can leave
        * the old bit in the balloon, and the slave takes it back only
        * when CLK falls. Each node is folded so that its good level is
        * high. The steps at t_half and t_force give every run a crossing,
        * so the measure never fails.
        let q_good  = bit_now*v(q) + (1 - bit_now)*(vdd_v - v(q))
        let b1_good = bit_now*v(xdut.b1) + (1 - bit_now)*(kv - v(xdut.b1))
        let b2_good = bit_now*(kv - v(xdut.b2)) + (1 - bit_now)*v(xdut.b2)
        let q_edge  = q_good - (time lt t_half)*2*vdd_v + (time ge t_force)*2*vdd_v
        meas tran t_cross when q_edge=$&v_half rise=1
        meas tran q_start find q_good  at=$&t_edge
        meas tran q_end   find q_good  at=$&t_judge
        meas tran q_least min  q_good  from=$&t_edge to=$&t_judge
        meas tran b1_end  find b1_good at=$&t_judge
        meas tran b2_end  find b2_good at=$&t_judge
        let delay = t_cross - t_half
        let held  = (q_end ge v_band)*(1 - balloon[job] + balloon[job]*(b1_end ge 0.9*kv)*(b2_end ge 0.9*kv))
        let pass  = held*(moves[job]*(q_start lt v_half)*(delay le 1.1*reference[bit_now]) + (1 - moves[job])*(q_least gt v_half))

        * bisect
        if mode[job] = 1
          let high = pass*x + (1 - pass)*high
          let low  = pass*low + (1 - pass)*x
        end
        destroy all
        let step = step + 1
      end

      if mode[job] = 0
        let reference[bit_now] = delay
      end
      if mode[job] = 1
        let result[job] = high
      end
      if mode[job] = 2
        let errors = errors + 1 - held
      end
      if job = 13
        let retn_hold_ps = vecmax(result[10,13])*1e12
      end
    end
    let search_ps = result[2,13]*1e12

    * ---- figures -------------------------------------------------
    if $phase = 0
      let clk_to_q_ps = vecmax(reference)*1e12
      let d_setup_ps  = vecmax(result[2,3])*1e12
      let d_hold_ps   = vecmax(result[4,5])*1e12
      echo "kvdd_ratio = $ratio"
      print clk_to_q_ps d_setup_ps d_hold_ps
    else
      let retn_setup_ps    = vecmax(result[6,9])*1e12
      let retn_hold_errors = errors

      * restore
      * 0.25 ns largest step, because restore_ns moves with the step. On
      * the schematic at ss, 5 ns and 1 ns gave 1.242 ns, 0.25 ns gave
      * 1.218 ns, and reltol 1e-4 gave 1.199 ns at 5 ns and 1.197 ns at
      * 0.25 ns. At 100 ns the balloon's stack nodes rang to -1 V in the
      * sleep window at ss and the balloon flipped.
      alter rtie = 1e12
      alter vclk pwl = [ 0 0 $&t_preset 0 $&t_preset_end $&vdd_v $&t_open $&vdd_v $&t_open_end 0 ]
      alter vretn pwl = [ 0 $&kv $&t_store $&kv $&t_store_end 0 ]
      alter vsleep pwl = [ 0 0 $&t_sleep 0 $&t_sleep_end $&kv $&t_wake $&kv $&t_wake_end 0 ]
      foreach stored 0 1
        let bit_now = $stored
        let v_old   = bit_now*vdd_v
        alter vd pwl = [ 0 $&v_old 1n $&v_old ]
        tran 10p $&t_restore_stop 0 0.25n
        meas tran vpwr_at_wake find v(vpwr) at=$&t_wake
        let q_good = bit_now*v(q) + (1 - bit_now)*(vdd_v - v(q))
        let q_wake = q_good - (time lt t_wake_half)*2*vdd_v + (time ge t_restore_force)*2*vdd_v
        meas tran t_restored when q_wake=$&v_band rise=last
        let restored[bit_now]   = t_restored - t_wake_half
        let wake_ratio[bit_now] = vpwr_at_wake/vdd_v
        destroy all
      end
      let restore_ns      = vecmax(restored)*1e9
      let vpwr_wake_ratio = vecmax(wake_ratio)
      echo "kvdd_ratio = $ratio"
      print retn_setup_ps retn_hold_ps retn_hold_errors restore_ns vpwr_wake_ratio
    end
    print search_ps
  end
end
.endc
.end
