kitflop_leak: dfxtp_1 static power at two values of gmin
* ------------------------------------------------------------------
* kitflop_leak.sp    kit flop leakage against the gmin floor
* ------------------------------------------------------------------
* Run from the project's root after make kit:
*   ngspice -b tests/cases/study/kitflop_leak.sp tests/cases/spec/tt_025C_1v80.inc

.include build/kit/extracted/sky130_fd_sc_hd__dfxtp_1.spice
.csparam vdd_v = {vdd}

* ---- supplies and inputs -----------------------------------------
VPWR vpwr 0 {vdd}
VPB  vpb  0 {vdd}
VCLK clk  0 0
VD   d    0 0

* ---- flop --------------------------------------------------------
XFLOP clk d 0 0 vpb vpwr q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1

* ---- operating points --------------------------------------------
* The characteriser runs at ngspice's default gmin of 1e-12 S, which
* sits across every junction of the cell.
op
let p_default_nw = -vdd_v*(i(vpwr) + i(vpb))*1e9
print p_default_nw
option gmin=1e-15
op
let p_small_nw = -vdd_v*(i(vpwr) + i(vpb))*1e9
print p_small_nw
quit
.endc
.end
