# ------------------------------------------------------------------
# xschemrc    xschem start-up for the ivsleep cells
# ------------------------------------------------------------------
set ivsleep_cells [file normalize [file join [file dirname [info script]] .. cells]]

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :$ivsleep_cells
