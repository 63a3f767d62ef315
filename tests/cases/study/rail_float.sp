rail_float: level of a switched-off VPWR with and without the 1 Mohm stand-in
* ------------------------------------------------------------------
* rail_float.sp    where VPWR settles behind an off header
* ------------------------------------------------------------------
* Run with a corner file appended, for example
*   ngspice -b tests/cases/study/rail_float.sp tests/cases/spec/ss_100C_1v60.inc
*
* Each header, with SLEEP at KVDD, feeds a domain of 40 INV_8-sized
* inverters (20 with A at VGND, 20 with A at their own VPWR) and
* c_rail. Printed for kvdd_ratio 1.0 and 0.95, for each header:
*   vpwr_float_v      operating point, nothing else on VPWR
*   vpwr_with_1meg_v  operating point, 1 Mohm from VPWR to VGND
*   tran_vpwr_v       VPWR 20 s after SLEEP rises, from a rail at vdd
*   nlvt_width_um     total nfet_01v8_lvt off-width, the domain's own
*                     104 um included, that holds VPWR at 0.1 vdd
*
* The domain pushes current into VPWR by itself at a low rail. Its
* PMOS diffusions on VPWR sit in the VDD well and leak from it, so
* nlvt_width_um is taken with the domain in place. AS and AD are 0
* here, so only the gate-edge part of that junction is modelled, and
* an extracted netlist will leak more.

.include ../spec/cells.inc

* ---- bench values ------------------------------------------------
.param kvdd_ratio = 1.0
.param kvdd       = {kvdd_ratio*vdd}
.param c_rail     = 0.5p
.param r_stand_in = 1meg
.param t_off      = 10n

* ---- stand-in domain ---------------------------------------------
* The 20 inverters of each input state share every node voltage, so
* each group is written as one inverter with 20 times the fingers.
.subckt domain_40 VDD VGND VPWR
XPL y_low  VGND VPWR VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=2   nf=1 m=80
XNL y_low  VGND VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=80
XPH y_high VPWR VPWR VDD  sky130_fd_pr__pfet_01v8     L=0.15 W=2   nf=1 m=80
XNH y_high VPWR VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=80
CR  VPWR   VGND {c_rail}
.ends

* ---- supplies ----------------------------------------------------
VDD    vdd   0 {vdd}
VKVDD  kvdd  0 {kvdd}
VSLEEP sleep 0 PWL(0 0 {t_off} 0 {t_off+0.2n} {kvdd})

* ---- HEADER_8 ----------------------------------------------------
* F floats, R has the 1 Mohm stand-in, T is the transient copy, and H
* has VPWR held at 0.1 vdd by a source that takes the current which
* further nfet_01v8_lvt off-width would have to sink.
X8F    kvdd  kvdd vdd 0 vpwr_8f ivsleep_header_8
XD8F   vdd 0 vpwr_8f domain_40
X8R    kvdd  kvdd vdd 0 vpwr_8r ivsleep_header_8
XD8R   vdd 0 vpwr_8r domain_40
R8R    vpwr_8r 0 {r_stand_in}
X8T    sleep kvdd vdd 0 vpwr_8t ivsleep_header_8
XD8T   vdd 0 vpwr_8t domain_40
X8H    kvdd  kvdd vdd 0 vpwr_8h ivsleep_header_8
XD8H   vdd 0 vpwr_8h domain_40
V8H    vpwr_8h 0 {0.1*vdd}

* ---- HEADERHVT_8 -------------------------------------------------
XHF    kvdd  kvdd vdd 0 vpwr_hf ivsleep_headerhvt_8
XDHF   vdd 0 vpwr_hf domain_40
XHR    kvdd  kvdd vdd 0 vpwr_hr ivsleep_headerhvt_8
XDHR   vdd 0 vpwr_hr domain_40
RHR    vpwr_hr 0 {r_stand_in}
XHT    sleep kvdd vdd 0 vpwr_ht ivsleep_headerhvt_8
XDHT   vdd 0 vpwr_ht domain_40
XHH    kvdd  kvdd vdd 0 vpwr_hh ivsleep_headerhvt_8
XDHH   vdd 0 vpwr_hh domain_40
VHH    vpwr_hh 0 {0.1*vdd}

* ---- nfet_01v8_lvt off-current at 0.1 vdd ------------------------
XNOFF  n_drain 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
VNOFF  n_drain 0 {0.1*vdd}

.control
set num_threads=1

foreach ratio 1.0 0.95
  alterparam kvdd_ratio = $ratio
  reset

* ---- operating point ---------------------------------------------
  op
  let kvdd_ratio = $ratio
  let n_per_um   = -i(vnoff)/1.3
  let header_8_vpwr_float_v        = v(vpwr_8f)
  let header_8_vpwr_with_1meg_v    = v(vpwr_8r)
  let header_8_nlvt_width_um       = 104 + i(v8h)/n_per_um
  let headerhvt_8_vpwr_float_v     = v(vpwr_hf)
  let headerhvt_8_vpwr_with_1meg_v = v(vpwr_hr)
  let headerhvt_8_nlvt_width_um    = 104 + i(vhh)/n_per_um
  print kvdd_ratio
  print header_8_vpwr_float_v header_8_vpwr_with_1meg_v header_8_nlvt_width_um
  print headerhvt_8_vpwr_float_v headerhvt_8_vpwr_with_1meg_v headerhvt_8_nlvt_width_um

* ---- transient check ---------------------------------------------
* The hvt rail at ss takes about 10 s to settle, because the inverter
* outputs float on fA. Steps of 10 ms end on a different level, so
* the largest step is held at 2 ms.
  tran 1n 20 0 2m
  meas tran v8_10s find v(vpwr_8t) at=10
  meas tran v8_20s find v(vpwr_8t) at=20
  meas tran vh_10s find v(vpwr_ht) at=10
  meas tran vh_20s find v(vpwr_ht) at=20
  let header_8_tran_vpwr_v    = v8_20s
  let headerhvt_8_tran_vpwr_v = vh_20s
  print header_8_tran_vpwr_v headerhvt_8_tran_vpwr_v
end
.endc
.end
