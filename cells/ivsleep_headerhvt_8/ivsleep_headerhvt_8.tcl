# ------------------------------------------------------------------
# ivsleep_headerhvt_8.tcl    header switch, pfet_01v8_hvt, 16 um
# ------------------------------------------------------------------
source cells/header.tcl
header ivsleep_headerhvt_8 pmoshvt 8 10
quit -noprompt
