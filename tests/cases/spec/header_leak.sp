header_leak: HEADER_8 and HEADERHVT_8 off-current into a grounded VPWR
* ------------------------------------------------------------------
* header_leak.sp    header sleep leakage at both KVDD ends
* ------------------------------------------------------------------
* Run with a corner file appended, for example
*   ngspice -b tests/cases/spec/header_leak.sp tests/cases/spec/ss_100C_1v60.inc
*
* SLEEP is held at KVDD and VPWR at 0 V by its own source. The figure
* is the current that this source sinks, so it holds the channel and
* the drain junction together. Printed once for each kvdd_ratio.

.include cells.inc

* ---- bench values ------------------------------------------------
.param kvdd_ratio = 1.0
.param kvdd       = {kvdd_ratio*vdd}

* ---- supplies ----------------------------------------------------
VKVDD  kvdd  0 {kvdd}
VDD8   vdd_8   0 {vdd}
VDDHVT vdd_hvt 0 {vdd}

* ---- headers -----------------------------------------------------
X8     kvdd kvdd vdd_8   0 vpwr_8   ivsleep_header_8
VPWR8  vpwr_8   0 0
XHVT   kvdd kvdd vdd_hvt 0 vpwr_hvt ivsleep_headerhvt_8
VPWRHVT vpwr_hvt 0 0

.control
set num_threads=1

foreach ratio 0.95 1.0 1.05
  alterparam kvdd_ratio = $ratio
  reset
  op
  let kvdd_ratio                = $ratio
  let header_8_sleep_leak_na    = i(vpwr8)*1e9
  let headerhvt_8_sleep_leak_na = i(vpwrhvt)*1e9
  print kvdd_ratio header_8_sleep_leak_na headerhvt_8_sleep_leak_na
end
.endc
.end
