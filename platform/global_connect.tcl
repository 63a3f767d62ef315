# ------------------------------------------------------------------
# global_connect.tcl    the four supplies of ivsleep cells, each its own net
# ------------------------------------------------------------------
# VPWR is the switched rail that the headers drive; VDD is the true
# supply and the N-well; KVDD is the always-on supply. A platform that
# ties VPWR to VDD shorts every header.
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VDD  -inst_pattern .* -pin_pattern {^VDD$}  -power
add_global_connection -net KVDD -inst_pattern .* -pin_pattern {^KVDD$} -power
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VGND$} -ground
global_connect
