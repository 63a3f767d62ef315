discharge: VPWR pull-down of the block in sleep and at wake
* ------------------------------------------------------------------
* discharge.sp    sizing of DISCHARGE_1 on the block's domain
* ------------------------------------------------------------------
* Run with a corner file appended, for example
*   ngspice -b tests/cases/spec/discharge.sp tests/cases/spec/ss_100C_1v60.inc
*
* The block's domain from the stand-ins: 16 HEADER_8 and 4 HEADERHVT_8
* on one VPWR, 8 SSINV_8 and 8 RETDFF_1, one AOBUF_8 driving SLEEP
* and one DISCHARGE_1. The stand-ins have no diffusion areas and no
* wiring. On the extracted cells the same domain showed 0.93 pF on
* VPWR at ss and 1.6 V (ac), and these stand-ins 0.53 pF, so c_extra
* adds the 0.4 pF that they lack and 0.1 pF for the block's rails.
* Printed for kvdd_ratio 0.95 and 1.05:
*   discharge_ns          SLEEP rising through 50% of KVDD to VPWR
*                         falling through 0.1 vdd
*   vpwr_window_ratio     VPWR at the end of a 1 us window, share of vdd
*   discharge_wake_ratio  highest DISCHARGE_1 current while the block
*                         wakes, over the highest header current

.include cells.inc

* ---- bench values ------------------------------------------------
.param kvdd_ratio = 1.0
.param kvdd       = {kvdd_ratio*vdd}
.param c_extra    = 0.5p
.param t_sleep    = 5n
.param t_wake     = {t_sleep + 1u}
.param t_stop     = {t_wake + 15n}

* ---- supplies and control ----------------------------------------
VDD    vdd     0 {vdd}
VHDR   vdd     vdd_sw 0
VKVDD  kvdd    0 {kvdd}
VA     a       0 PWL(0 0 {t_sleep} 0 {t_sleep+0.1n} {kvdd} {t_wake} {kvdd} {t_wake+0.1n} 0)
VSB    sleep_b 0 PWL(0 {kvdd} {t_sleep} {kvdd} {t_sleep+0.1n} 0 {t_wake} 0 {t_wake+0.1n} {kvdd})
VRETN  retn    0 {kvdd}
VCLK   clk     0 0
VD     d       0 0
XAO    a kvdd vdd 0 vpwr sleep ivsleep_aobuf_8

* ---- switches ----------------------------------------------------
XH1    sleep kvdd vdd_sw 0 vpwr ivsleep_header_8
XH2    sleep kvdd vdd_sw 0 vpwr ivsleep_header_8
XH3    sleep kvdd vdd_sw 0 vpwr ivsleep_header_8
XH4    sleep kvdd vdd_sw 0 vpwr ivsleep_header_8
XH5    sleep kvdd vdd_sw 0 vpwr ivsleep_header_8
XH6    sleep kvdd vdd_sw 0 vpwr ivsleep_header_8
XH7    sleep kvdd vdd_sw 0 vpwr ivsleep_header_8
XH8    sleep kvdd vdd_sw 0 vpwr ivsleep_header_8
XH9    sleep kvdd vdd_sw 0 vpwr ivsleep_header_8
XH10   sleep kvdd vdd_sw 0 vpwr ivsleep_header_8
XH11   sleep kvdd vdd_sw 0 vpwr ivsleep_header_8
XH12   sleep kvdd vdd_sw 0 vpwr ivsleep_header_8
XH13   sleep kvdd vdd_sw 0 vpwr ivsleep_header_8
XH14   sleep kvdd vdd_sw 0 vpwr ivsleep_header_8
XH15   sleep kvdd vdd_sw 0 vpwr ivsleep_header_8
XH16   sleep kvdd vdd_sw 0 vpwr ivsleep_header_8
XT1    sleep kvdd vdd_sw 0 vpwr ivsleep_headerhvt_8
XT2    sleep kvdd vdd_sw 0 vpwr ivsleep_headerhvt_8
XT3    sleep kvdd vdd_sw 0 vpwr ivsleep_headerhvt_8
XT4    sleep kvdd vdd_sw 0 vpwr ivsleep_headerhvt_8
VDIS   vpwr    vpwr_dis 0
XDIS   sleep kvdd vdd 0 vpwr_dis ivsleep_discharge_1

* ---- domain ------------------------------------------------------
XS1    d sleep sleep_b kvdd vdd 0 vpwr p1 ivsleep_ssinv_8
XS2    d sleep sleep_b kvdd vdd 0 vpwr p2 ivsleep_ssinv_8
XS3    d sleep sleep_b kvdd vdd 0 vpwr p3 ivsleep_ssinv_8
XS4    d sleep sleep_b kvdd vdd 0 vpwr p4 ivsleep_ssinv_8
XS5    d sleep sleep_b kvdd vdd 0 vpwr p5 ivsleep_ssinv_8
XS6    d sleep sleep_b kvdd vdd 0 vpwr p6 ivsleep_ssinv_8
XS7    d sleep sleep_b kvdd vdd 0 vpwr p7 ivsleep_ssinv_8
XS8    d sleep sleep_b kvdd vdd 0 vpwr p8 ivsleep_ssinv_8
XF1    clk p1 retn kvdd vdd 0 vpwr q1 ivsleep_retdff_1
XF2    clk p2 retn kvdd vdd 0 vpwr q2 ivsleep_retdff_1
XF3    clk p3 retn kvdd vdd 0 vpwr q3 ivsleep_retdff_1
XF4    clk p4 retn kvdd vdd 0 vpwr q4 ivsleep_retdff_1
XF5    clk p5 retn kvdd vdd 0 vpwr q5 ivsleep_retdff_1
XF6    clk p6 retn kvdd vdd 0 vpwr q6 ivsleep_retdff_1
XF7    clk p7 retn kvdd vdd 0 vpwr q7 ivsleep_retdff_1
XF8    clk p8 retn kvdd vdd 0 vpwr q8 ivsleep_retdff_1
CX     vpwr    0 {c_extra}

.control
set num_threads=1
foreach ratio 0.95 1.05
  alterparam kvdd_ratio = $ratio
  reset
  let kvdd_ratio = $ratio
  tran 10p 1.02u 0 2n
  let v_mid  = 0.5*kvdd_ratio*vecmax(v(vdd))
  let v_low  = 0.1*vecmax(v(vdd))
  meas tran t_asleep when v(sleep)=v_mid rise=1
  meas tran t_low    when v(vpwr)=v_low fall=1
  meas tran v_window find v(vpwr) at=1.005u
  meas tran i_dis    max i(vdis) from=1.005u to=1.02u
  meas tran i_hdr    max i(vhdr) from=1.005u to=1.02u
  let discharge_ns         = (t_low - t_asleep)*1e9
  let vpwr_window_ratio    = v_window/vecmax(v(vdd))
  let discharge_wake_ratio = i_dis/i_hdr
  print kvdd_ratio discharge_ns vpwr_window_ratio discharge_wake_ratio
end
.endc
.end
