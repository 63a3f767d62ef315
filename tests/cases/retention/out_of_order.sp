out_of_order: RETDFF_1 retention sequences taken out of order
* ------------------------------------------------------------------
* out_of_order.sp    RETDFF_1 store, sleep and restore out of order
* ------------------------------------------------------------------
* Run from the repository root with a corner file appended, for example
*   ngspice -b tests/cases/retention/out_of_order.sp tests/cases/spec/ss_100C_1v60.inc
*
* x0 stores 0 and x1 stores 1 behind a HEADER_8 with 1 Mohm on VPWR,
* as in retention_cycle.sp. Each sequence is named with its amount:
*   in_order            RETN falls before SLEEP, rises after wake
*   sleep_first_N       RETN falls N ns after SLEEP starts to rise
*   retn_pulse_N        RETN high for N ns in the middle of the window
*   early_restore_N     VPWR held at N of vdd from wake on by a source,
*                       RETN rising 40 ns later and VPWR going to vdd
*                       500 ns after that
*   early_restore_0_forced  as early_restore_0, with s1 of x1 forced
*                       to 0.4 V for 300 ns and released 100 ns before
*                       VPWR rises, as for case S2
* Printed for each kvdd_ratio and sequence, a bit counting as lost when
* its node is not within 10% of its rail:
*   balloon_lost_zero, balloon_lost_one   b1 and b2 at the end of sleep,
*                                         or of the held rail
*   q_lost_zero, q_lost_one               Q once VPWR is back at vdd

.include ../spec/cells.inc

* ---- bench values ------------------------------------------------
.param kvdd_ratio = 1.0
.param kvdd       = {kvdd_ratio*vdd}
.param t_sleep    = 1u
.param t_wake     = {20n + t_sleep}
.param t_ramp     = 20n
.param t_restore  = {t_wake + 2*t_ramp}
.param t_held     = 500n
.param c_rail     = 200f
.param c_q        = 10f
.csparam vdd_v     = {vdd}
.csparam t_wake    = {t_wake}
.csparam t_ramp    = {t_ramp}
.csparam t_restore = {t_restore}
.csparam t_held    = {t_held}

* ---- supplies and header -----------------------------------------
* RHOLD ties VPWR to VHOLD only for the early_restore sequences.
VDD    vdd   0 {vdd}
VKVDD  kvdd  0 {kvdd}
VSLEEP sleep 0 PWL(0 0 1n 0)
XHEAD  sleep kvdd vdd 0 vpwr ivsleep_header_8
RFLOAT vpwr  0 1meg
CRAIL  vpwr  0 {c_rail}
VHOLD  hold  0 PWL(0 0 1n 0)
RHOLD  hold  vpwr 1e12

* ---- inputs ------------------------------------------------------
VRETN  retn 0 PWL(0 {kvdd} 1n {kvdd})
VCLK   clk  0 PWL(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0)
VD0    d0   0 PWL(0 0 12n 0 12.1n {vdd})
VD1    d1   0 PWL(0 {vdd} 12n {vdd} 12.1n 0)

* ---- forcing of x1's s1 -----------------------------------------
.model force sw vt=0.5 vh=0.1 ron=10 roff=1e12
VFORCE fctl  0 PWL(0 0 1n 0)
VHIGH  fhigh 0 0.4
SF1S1  x1.s1 fhigh fctl 0 force

* ---- flops -------------------------------------------------------
X0     clk d0 retn kvdd vdd 0 vpwr q0 ivsleep_retdff_1
X1     clk d1 retn kvdd vdd 0 vpwr q1 ivsleep_retdff_1
CQ0    q0   0 {c_q}
CQ1    q1   0 {c_q}

.control
set num_threads=1

* ---- sequences ---------------------------------------------------
*   kind 0 in order, 1 sleep first, 2 RETN pulse, 3 early restore,
*   4 early restore with forcing
set names = ( in_order sleep_first_5 sleep_first_50 sleep_first_200 sleep_first_500 retn_pulse_1 retn_pulse_3 retn_pulse_10 retn_pulse_30 retn_pulse_60 early_restore_0 early_restore_0.2 early_restore_0.38 early_restore_0.95 early_restore_0_forced )
compose kind   values 0 1  1   1    1    2  2  2   2   2   3 3   3    3    4
compose amount values 0 5n 50n 200n 500n 1n 3n 10n 30n 60n 0 0.2 0.38 0.95 0

* ---- working vectors ---------------------------------------------
let t_store      = 10n
let t_rise       = 20n
let t_rise_end   = 20.2n
let t_pulse      = 20n + 0.5*(t_wake - 20n)
let t_wake_end   = t_wake + t_ramp
let t_restore_up = t_restore + 0.1n
let t_held_end   = t_restore + t_held
let t_full       = t_held_end + t_ramp
let t_force      = t_restore + 100n
let t_forced     = t_force + 300n
let t_force_on   = t_force + 1n
let t_force_off  = t_forced + 1n
let t_judge      = t_full + 50n
let band         = 0.9
let kv           = 0
let number       = 0
let value        = 0
let t_fall       = 0
let t_fall_end   = 0
let t_pulse_end  = 0
let t_pulse_up   = 0
let t_pulse_off  = 0
let t_balloon    = 0
let v_held       = 0
let balloon_lost_zero = 0
let balloon_lost_one  = 0
let q_lost_zero       = 0
let q_lost_one        = 0

foreach ratio 0.95 1.05
  let kv = $ratio*vdd_v
  alter vkvdd = $&kv
  echo "kvdd_ratio = $ratio"

  let number = 0
  foreach name $names
    let value = amount[number]

    * drive, in order unless changed below
    let t_fall     = t_store
    let t_fall_end = t_store + 0.1n
    let t_balloon  = t_wake - 1n
    alter rhold = 1e12
    alter vforce pwl = [ 0 0 1n 0 ]
    alter vsleep pwl = [ 0 0 $&t_rise 0 $&t_rise_end $&kv $&t_wake $&kv $&t_wake_end 0 ]
    alter vretn pwl = [ 0 $&kv $&t_fall $&kv $&t_fall_end 0 $&t_restore 0 $&t_restore_up $&kv ]
    if kind[number] = 1
      let t_fall     = t_rise + value
      let t_fall_end = t_fall + 0.1n
      alter vretn pwl = [ 0 $&kv $&t_fall $&kv $&t_fall_end 0 $&t_restore 0 $&t_restore_up $&kv ]
    end
    if kind[number] = 2
      let t_pulse_end = t_pulse + value
      let t_pulse_up  = t_pulse + 0.1n
      let t_pulse_off = t_pulse_end + 0.1n
      alter vretn pwl = [ 0 $&kv $&t_fall $&kv $&t_fall_end 0 $&t_pulse 0 $&t_pulse_up $&kv $&t_pulse_end $&kv $&t_pulse_off 0 $&t_restore 0 $&t_restore_up $&kv ]
    end
    if kind[number] gt 2
      * SLEEP stays high and VHOLD carries the rail.
      let v_held    = value*vdd_v
      let t_balloon = t_held_end - 1n
      alter rhold = 1
      alter vsleep pwl = [ 0 0 $&t_rise 0 $&t_rise_end $&kv ]
      alter vhold pwl = [ 0 $&vdd_v $&t_rise $&vdd_v 220n 0 $&t_wake 0 $&t_wake_end $&v_held $&t_held_end $&v_held $&t_full $&vdd_v ]
    end
    if kind[number] = 4
      alter vforce pwl = [ 0 0 $&t_force 0 $&t_force_on 1 $&t_forced 1 $&t_force_off 0 ]
    end
    tran 10p $&t_judge 0 0.25n

    * judge, x0 stored 0 and x1 stored 1
    meas tran b10    find v(x0.b1) at=$&t_balloon
    meas tran b20    find v(x0.b2) at=$&t_balloon
    meas tran b11    find v(x1.b1) at=$&t_balloon
    meas tran b21    find v(x1.b2) at=$&t_balloon
    meas tran q0_end find v(q0)    at=$&t_judge
    meas tran q1_end find v(q1)    at=$&t_judge
    let balloon_lost_zero = 1 - (b10 lt (1 - band)*kv)*(b20 gt band*kv)
    let balloon_lost_one  = 1 - (b11 gt band*kv)*(b21 lt (1 - band)*kv)
    let q_lost_zero       = q0_end gt (1 - band)*vdd_v
    let q_lost_one        = q1_end lt band*vdd_v
    echo "sequence = $name"
    echo "balloon_lost_zero = $&balloon_lost_zero"
    echo "balloon_lost_one = $&balloon_lost_one"
    echo "q_lost_zero = $&q_lost_zero"
    echo "q_lost_one = $&q_lost_one"
    destroy all
    let number = number + 1
  end
end
.endc
.end
