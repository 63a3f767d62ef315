power_cycle: stand-in domain for the rail dip at a clock edge
* ------------------------------------------------------------------
* power_cycle.sp    VPWR dip when nine BUF_16 loads switch
* ------------------------------------------------------------------
* Run with a corner file appended, for example
*   ngspice -b tests/cases/spec/power_cycle.sp tests/cases/spec/ss_100C_1v60.inc
*
* RETDFF_1 is not drawn, so this deck keeps only the part of the
* power cycle that sets the header count. n_headers HEADER_8 feed one
* VPWR rail of c_rail, and nine BUF_16 (eight Q buffers and the clock
* buffer) each lift 100 fF at the same edge. A rises as a straight
* ramp of t_slew (0% to 100%) at 2 ns.
*   vpwr_edge_ratio  lowest VPWR from 2 ns to 8 ns, as a share of vdd
* The same figure is then printed for other header counts.
*
* c_rail is taken at the low end of the 0.5 pF to 2 pF expected for
* the block, because less rail capacitance gives the deeper dip.

.include cells.inc

* ---- bench values ------------------------------------------------
.param n_headers  = 16
.param c_rail     = 0.5p
.param c_load     = 100f
.param t_slew     = 100p

* ---- supplies and headers ----------------------------------------
* The headers are written as one device with m = 8 per header. An m on
* the ivsleep_header_8 instance replaces the inner m in ngspice rather
* than multiplying it.
VDD    vdd   0 {vdd}
VSLEEP sleep 0 0
XHEAD  vpwr sleep vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m={8*n_headers}
CRAIL  vpwr 0 {c_rail}

* ---- switching load ----------------------------------------------
VA     a 0 PWL(0 0 2n 0 {2n+t_slew} {vdd})
XB1    a vdd 0 vpwr x1 ivsleep_buf_16
XB2    a vdd 0 vpwr x2 ivsleep_buf_16
XB3    a vdd 0 vpwr x3 ivsleep_buf_16
XB4    a vdd 0 vpwr x4 ivsleep_buf_16
XB5    a vdd 0 vpwr x5 ivsleep_buf_16
XB6    a vdd 0 vpwr x6 ivsleep_buf_16
XB7    a vdd 0 vpwr x7 ivsleep_buf_16
XB8    a vdd 0 vpwr x8 ivsleep_buf_16
XB9    a vdd 0 vpwr x9 ivsleep_buf_16
CX1    x1 0 {c_load}
CX2    x2 0 {c_load}
CX3    x3 0 {c_load}
CX4    x4 0 {c_load}
CX5    x5 0 {c_load}
CX6    x6 0 {c_load}
CX7    x7 0 {c_load}
CX8    x8 0 {c_load}
CX9    x9 0 {c_load}

.control
set num_threads=1

* ---- figure at n_headers -----------------------------------------
tran 1p 8n 0 10p
meas tran v_low min v(vpwr) from=2n to=8n
let vpwr_edge_ratio = v_low/vecmax(v(vdd))
print vpwr_edge_ratio

* ---- header count sweep ------------------------------------------
foreach count 4 8 10 12 20 24
  alterparam n_headers = $count
  reset
  tran 1p 8n 0 10p
  meas tran v_low min v(vpwr) from=2n to=8n
  let edge_ratio_$count = v_low/vecmax(v(vdd))
  print edge_ratio_$count
end
.endc
.end
