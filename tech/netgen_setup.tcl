# ------------------------------------------------------------------
# netgen_setup.tcl    the kit's Netgen set-up for sky130A
# ------------------------------------------------------------------
# signoff's lvs check runs Netgen with the kit's set-up. This file is
# for a Netgen run outside signoff while a cell is being drawn:
#   netgen -batch lvs "layout.spice CELL" "build/spice/CELL.spice CELL" tech/netgen_setup.tcl
source $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
