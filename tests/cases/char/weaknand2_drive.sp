weaknand2_drive: DC output current of the weak NAND's pull-down and pull-up
* ------------------------------------------------------------------
* weaknand2_drive.sp    drive currents for the weak NAND's hand check
* ------------------------------------------------------------------
* Run from the project's root:
*   ngspice -b tests/cases/char/weaknand2_drive.sp tests/cases/spec/tt_025C_1v80.inc

.include tests/cases/char/weaknand2.spice

* ---- pull-down: both inputs high ---------------------------------
VPWR1 vpwr1 0 {vdd}
VA1   a1    0 {vdd}
XFALL a1 a1 0 vpwr1 y1 weaknand2
VY1   y1    0 0

* ---- pull-up: A low, B high --------------------------------------
VPWR2 vpwr2 0 {vdd}
VA2   a2    0 0
VB2   b2    0 {vdd}
XRISE a2 b2 0 vpwr2 y2 weaknand2
VY2   y2    0 0

.control
set num_threads=1
dc VY1 0 1.8 0.09
meas dc fall_0v36 find i(VY1) at=0.36
meas dc fall_0v90 find i(VY1) at=0.90
meas dc fall_1v35 find i(VY1) at=1.35
meas dc fall_1v44 find i(VY1) at=1.44
meas dc fall_1v80 find i(VY1) at=1.80
dc VY2 0 1.8 0.09
meas dc rise_0v00 find i(VY2) at=0.00
meas dc rise_0v36 find i(VY2) at=0.36
meas dc rise_0v45 find i(VY2) at=0.45
meas dc rise_0v90 find i(VY2) at=0.90
meas dc rise_1v44 find i(VY2) at=1.44
.endc
.end
