# ------------------------------------------------------------------
# ivsleep_header_8.tcl    header switch, pfet_01v8, 16 um
# ------------------------------------------------------------------
source cells/header.tcl
header ivsleep_header_8 pmos 8 10
quit -noprompt
