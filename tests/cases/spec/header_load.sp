header_load: HEADER_8 and HEADERHVT_8 waking a loaded domain
* ------------------------------------------------------------------
* header_load.sp    header wake-up and droop at rated load
* ------------------------------------------------------------------
* Run with a corner file appended, for example
*   ngspice -b tests/cases/spec/header_load.sp tests/cases/spec/ss_100C_1v60.inc
*
* Each header has its own VDD source, a resistor that draws its rated
* current at 0.95 vdd, and c_domain. SLEEP falls from KVDD to 0 V at
* t_wake as a straight ramp of t_slew (0% to 100%).
*   delay_ns  SLEEP falling through 50% of KVDD to VPWR rising through 50% of vdd
*   wake_ns   SLEEP falling through 50% of KVDD to VPWR rising through 90% of vdd
*   droop_mv  vdd less VPWR, 40 ns after t_wake
*   rush_ma   highest current drawn from the header's VDD source during wake

.include cells.inc

* ---- bench values ------------------------------------------------
.param kvdd_ratio = 1.0
.param kvdd       = {kvdd_ratio*vdd}
.param rated_8    = 0.27m
.param rated_hvt  = 0.22m
.param c_domain   = 1p
.param t_slew     = 0.2n
.param t_wake     = 20n

* ---- supplies and SLEEP ------------------------------------------
VKVDD  kvdd  0 {kvdd}
VSLEEP sleep 0 PWL(0 {kvdd} {t_wake} {kvdd} {t_wake+t_slew} 0)

* ---- HEADER_8 ----------------------------------------------------
VDD8   vdd_8 0 {vdd}
X8     sleep kvdd vdd_8 0 vpwr_8 ivsleep_header_8
R8     vpwr_8 0 {0.95*vdd/rated_8}
C8     vpwr_8 0 {c_domain}

* ---- HEADERHVT_8 -------------------------------------------------
VDDHVT vdd_hvt 0 {vdd}
XHVT   sleep kvdd vdd_hvt 0 vpwr_hvt ivsleep_headerhvt_8
RHVT   vpwr_hvt 0 {0.95*vdd/rated_hvt}
CHVT   vpwr_hvt 0 {c_domain}

.control
set num_threads=1

* ---- transient ---------------------------------------------------
* 20 ps largest step. The ramp's corners and the error control take
* finer steps through the edge.
tran 1p 60n 0 20p

let vdd_v  = vecmax(v(vdd_8))
let k_half = 0.5*vecmax(v(kvdd))
let v_half = 0.5*vdd_v
let v_wake = 0.9*vdd_v
let i_8    = -i(vdd8)
let i_hvt  = -i(vddhvt)

* ---- HEADER_8 ----------------------------------------------------
meas tran d8  trig v(sleep) val=$&k_half fall=1 targ v(vpwr_8) val=$&v_half rise=1
meas tran w8  trig v(sleep) val=$&k_half fall=1 targ v(vpwr_8) val=$&v_wake rise=1
meas tran vp8 find v(vpwr_8) at=60n
meas tran pk8 max i_8 from=19n to=40n

* ---- HEADERHVT_8 -------------------------------------------------
meas tran dh  trig v(sleep) val=$&k_half fall=1 targ v(vpwr_hvt) val=$&v_half rise=1
meas tran wh  trig v(sleep) val=$&k_half fall=1 targ v(vpwr_hvt) val=$&v_wake rise=1
meas tran vph find v(vpwr_hvt) at=60n
meas tran pkh max i_hvt from=19n to=40n

* ---- figures -----------------------------------------------------
let header_8_delay_ns    = d8*1e9
let header_8_droop_mv    = (vdd_v - vp8)*1e3
let header_8_wake_ns     = w8*1e9
let header_8_rush_ma     = pk8*1e3
let headerhvt_8_delay_ns = dh*1e9
let headerhvt_8_droop_mv = (vdd_v - vph)*1e3
let headerhvt_8_wake_ns  = wh*1e9
let headerhvt_8_rush_ma  = pkh*1e3
print header_8_delay_ns header_8_droop_mv header_8_wake_ns header_8_rush_ma
print headerhvt_8_delay_ns headerhvt_8_droop_mv headerhvt_8_wake_ns headerhvt_8_rush_ma
.endc
.end
