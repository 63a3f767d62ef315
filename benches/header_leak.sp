header_leak: HEADER_8 and HEADERHVT_8 off-current into a grounded VPWR
* ------------------------------------------------------------------
* header_leak.sp    header sleep leakage into a grounded VPWR
* ------------------------------------------------------------------
* Bias and figures are kept equal to the schematic deck
* tests/cases/spec/header_leak.sp, so that the extracted figures compare
* with the targets set from it. The deck runs one operating point, and
* signoff sets kvdd_ratio for each run in place of the sweep there.

* ---- bench values ------------------------------------------------
.param kvdd = {kvdd_ratio*vdd}

* ---- supplies ----------------------------------------------------
VKVDD   kvdd    0 {kvdd}
VDD8    vdd_8   0 {vdd}
VDDHVT  vdd_hvt 0 {vdd}

* ---- headers -----------------------------------------------------
* VPWR is held at 0 V by its own source, whose current carries the
* channel and the drain junction together.
X8      kvdd kvdd vdd_8   0 vpwr_8   ivsleep_header_8
VPWR8   vpwr_8   0 0
XHVT    kvdd kvdd vdd_hvt 0 vpwr_hvt ivsleep_headerhvt_8
VPWRHVT vpwr_hvt 0 0

.control
set num_threads=1

op
let header_8_sleep_leak_na    = i(vpwr8)*1e9
let headerhvt_8_sleep_leak_na = i(vpwrhvt)*1e9
print header_8_sleep_leak_na headerhvt_8_sleep_leak_na
.endc
.end
