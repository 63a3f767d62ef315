# ------------------------------------------------------------------
# extract.tcl    capacitance-only extraction of one kit cell
# ------------------------------------------------------------------
# Run with CELL set, from the folder that is to hold the netlist;
# reads the kit's .mag, writes CELL.spice there.

# ---- cell --------------------------------------------------------
crashbackups stop
drc off
set cell $env(CELL)
set mag $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag/$cell.mag
if {![file exists $mag]} {
    puts "Error: no layout $mag"
    quit -noprompt
}
load $mag
select top cell
expand

# ---- extraction --------------------------------------------------
# The settings are those of signoff extract. The kit's .mag lies in the
# read-only PDK, so the .ext files are written here (extract do local).
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o $cell.spice
puts "\nEXTRACTED $cell"
quit -noprompt
