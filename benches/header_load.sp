header_load: HEADER_8 and HEADERHVT_8 waking a loaded domain
* ------------------------------------------------------------------
* header_load.sp    header wake-up and droop at rated load
* ------------------------------------------------------------------
* Loads, slew and measures are kept equal to the schematic deck
* tests/cases/spec/header_load.sp, so that the extracted figures compare
* with the targets set from it.

* ---- bench values ------------------------------------------------
.param rated_8   = 0.27m
.param rated_hvt = 0.22m
.param c_domain  = 1p
.param t_slew    = 0.2n
.param t_wake    = 20n
.param kvdd      = {kvdd_ratio*vdd}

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
