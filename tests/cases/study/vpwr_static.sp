vpwr_static: VPWR charge and currents of the block's domain
* ------------------------------------------------------------------
* vpwr_static.sp    inputs of the power cycle hand checks
* ------------------------------------------------------------------
* Run from the project's root after signoff extract, for example
*   mkdir -p build/study
*   ngspice -b tests/cases/study/vpwr_static.sp tests/cases/spec/ss_100C_1v60.inc
*
* The block's VPWR domain as power_cycle instances it (16 HEADER_8,
* 4 HEADERHVT_8, 8 SSINV_8 in sleep mode, 8 RETDFF_1 and DISCHARGE_1)
* on the extracted cells, with VPWR held by VRAIL. At kvdd_ratio 0.95:
*   c_vpwr_pf       VPWR capacitance at 1.0, 0.5 and 0.1 of vdd (ac)
*   q_wake_pc       charge from 0.02 to 0.9 of vdd, headers off
*   t_static_ns     sum of C dV over the net pull-down current, from
*                   vdd to 0.1 vdd, with SLEEP at KVDD
*   r_dis_ohm       a second DISCHARGE_1 alone, 50 mV over its current
*   r_on_ohm        the 20 headers with SLEEP at 0 V, VPWR 50 mV low
*   vt_v, beta      square-law fit of the headers' current into VPWR
*                   at 0 V, with their gates at 0 V and at 0.6 V
* It also writes the headers' current into VPWR over the gate and
* rail voltages to build/study/header_iv.txt.

.include build/extracted/ivsleep_header_8.spice
.include build/extracted/ivsleep_headerhvt_8.spice
.include build/extracted/ivsleep_ssinv_8.spice
.include build/extracted/ivsleep_retdff_1.spice
.include build/extracted/ivsleep_discharge_1.spice

* ---- bench values ------------------------------------------------
.param kvdd_ratio = 0.95
.param kvdd       = {kvdd_ratio*vdd}
.csparam vdd_v    = {vdd}
.csparam kvdd_v   = {kvdd}

* ---- supplies and inputs -----------------------------------------
VDD    vdd     0 {vdd}
VKVDD  kvdd    0 {kvdd}
VRAIL  vpwr_s  0 DC {vdd} AC 1
RRAIL  vpwr_s  vpwr 1m
VSLEEP sleep   0 {kvdd}
VSLPB  sleep_b 0 0
VRETN  retn    0 0
VCLK   clk     0 0
VD     d       0 0

* ---- domain ------------------------------------------------------
XH0   sleep kvdd vdd 0 vpwr ivsleep_header_8
XH1   sleep kvdd vdd 0 vpwr ivsleep_header_8
XH2   sleep kvdd vdd 0 vpwr ivsleep_header_8
XH3   sleep kvdd vdd 0 vpwr ivsleep_header_8
XH4   sleep kvdd vdd 0 vpwr ivsleep_header_8
XH5   sleep kvdd vdd 0 vpwr ivsleep_header_8
XH6   sleep kvdd vdd 0 vpwr ivsleep_header_8
XH7   sleep kvdd vdd 0 vpwr ivsleep_header_8
XH8   sleep kvdd vdd 0 vpwr ivsleep_header_8
XH9   sleep kvdd vdd 0 vpwr ivsleep_header_8
XH10  sleep kvdd vdd 0 vpwr ivsleep_header_8
XH11  sleep kvdd vdd 0 vpwr ivsleep_header_8
XH12  sleep kvdd vdd 0 vpwr ivsleep_header_8
XH13  sleep kvdd vdd 0 vpwr ivsleep_header_8
XH14  sleep kvdd vdd 0 vpwr ivsleep_header_8
XH15  sleep kvdd vdd 0 vpwr ivsleep_header_8
XT0   sleep kvdd vdd 0 vpwr ivsleep_headerhvt_8
XT1   sleep kvdd vdd 0 vpwr ivsleep_headerhvt_8
XT2   sleep kvdd vdd 0 vpwr ivsleep_headerhvt_8
XT3   sleep kvdd vdd 0 vpwr ivsleep_headerhvt_8
XS0   d sleep sleep_b kvdd vdd 0 vpwr p0 ivsleep_ssinv_8
XS1   d sleep sleep_b kvdd vdd 0 vpwr p1 ivsleep_ssinv_8
XS2   d sleep sleep_b kvdd vdd 0 vpwr p2 ivsleep_ssinv_8
XS3   d sleep sleep_b kvdd vdd 0 vpwr p3 ivsleep_ssinv_8
XS4   d sleep sleep_b kvdd vdd 0 vpwr p4 ivsleep_ssinv_8
XS5   d sleep sleep_b kvdd vdd 0 vpwr p5 ivsleep_ssinv_8
XS6   d sleep sleep_b kvdd vdd 0 vpwr p6 ivsleep_ssinv_8
XS7   d sleep sleep_b kvdd vdd 0 vpwr p7 ivsleep_ssinv_8
XF0   clk p0 retn kvdd vdd 0 vpwr q0 ivsleep_retdff_1
XF1   clk p1 retn kvdd vdd 0 vpwr q1 ivsleep_retdff_1
XF2   clk p2 retn kvdd vdd 0 vpwr q2 ivsleep_retdff_1
XF3   clk p3 retn kvdd vdd 0 vpwr q3 ivsleep_retdff_1
XF4   clk p4 retn kvdd vdd 0 vpwr q4 ivsleep_retdff_1
XF5   clk p5 retn kvdd vdd 0 vpwr q5 ivsleep_retdff_1
XF6   clk p6 retn kvdd vdd 0 vpwr q6 ivsleep_retdff_1
XF7   clk p7 retn kvdd vdd 0 vpwr q7 ivsleep_retdff_1
XDIS   sleep kvdd vdd 0 vpwr ivsleep_discharge_1

* ---- DISCHARGE_1 alone -------------------------------------------
VALONE alone   0 0.05
XALONE sleep kvdd vdd 0 alone ivsleep_discharge_1

.control
set num_threads=1
let omega = 2*3.14159265*1e6

* ---- working vectors ---------------------------------------------
* Made here, in the constant plot, so that they outlive each analysis.
let steps     = 40
let dv        = 0.9*vdd_v/steps
let dq        = 0.88*vdd_v/steps
let k         = 0
let v_now     = 0
let i_now     = 0
let c_now     = 0
let t_sum     = 0
let q_sum     = 0
let c_top     = 0
let c_mid     = 0
let c_low     = 0
let i_full    = 0
let i_part    = 0
let r_on_ohm  = 0
let r_dis_ohm = 0

* ---- capacitance and the static fall time ------------------------
* 40 steps from vdd to 0.1 vdd, C and current taken at each midpoint
while k lt steps
  let v_now = vdd_v - (k + 0.5)*dv
  alter vrail dc = v_now
  op
  let i_now = -i(vrail)
  ac lin 1 1meg 1meg
  let c_now = -imag(i(vrail))/omega
  let t_sum = t_sum + c_now*dv/i_now
  if k = 0
    let c_top = c_now
  end
  if k = 19
    let c_mid = c_now
  end
  if k = 39
    let c_low = c_now
  end
  let k = k + 1
end
let t_static_ns = t_sum*1e9
let c_vpwr_pf   = c_top*1e12
print t_static_ns c_vpwr_pf c_mid c_low

* ---- DISCHARGE_1 alone, 50 mV on its VPWR -------------------------
op
let r_dis_ohm = -0.05/i(valone)
print r_dis_ohm

* ---- wake charge, headers off ------------------------------------
alter vsleep dc = kvdd_v
let k = 0
while k lt steps
  let v_now = 0.02*vdd_v + (k + 0.5)*dq
  alter vrail dc = v_now
  ac lin 1 1meg 1meg
  let c_now = -imag(i(vrail))/omega
  let q_sum = q_sum + c_now*dq
  let k = k + 1
end
let q_wake_pc = q_sum*1e12
print q_wake_pc

* ---- headers on --------------------------------------------------
alter vsleep dc = 0
let v_now = vdd_v - 0.05
alter vrail dc = v_now
op
let r_on_ohm = 0.05/i(vrail)
alter vrail dc = 0
op
let i_full = i(vrail)
alter vsleep dc = 0.6
op
let i_part = i(vrail)
let root_full = sqrt(i_full)
let root_part = sqrt(i_part)
let vt_v = vdd_v - 0.6*root_full/(root_full - root_part)
let beta = 2*((root_full - root_part)/0.6)^2
print r_on_ohm vt_v beta i_full i_part

* ---- header current table ----------------------------------------
* Current into VPWR over the gate and rail voltages, for the
* quasi-static wake of tests/cases/study/wake_static.py.
dc vrail 0 $&vdd_v 0.02 vsleep 0 $&kvdd_v 0.02
wrdata build/study/header_iv.txt i(vrail)
.endc
.end
