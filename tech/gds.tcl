# ------------------------------------------------------------------
# gds.tcl    writes a cell's GDS with Magic
# ------------------------------------------------------------------
# Run from the project root with CELL set; reads build/mag, writes
# build/gds.
set cell $env(CELL)
path search [concat build/mag [path search]]
load $cell
file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
