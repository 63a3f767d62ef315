# ------------------------------------------------------------------
# synth.tcl    maps RTL onto ivsleep retention flip-flops
# ------------------------------------------------------------------
# yosys -c platform/synth.tcl, with SYNTH_RTL, SYNTH_TOP,
# SYNTH_RETENTION and SYNTH_NETLIST set; doc/using.rst gives the rest.

proc fail {message} {
    puts stderr "synth: $message"
    exit 1
}

proc setting {name default} {
    expr {[info exists ::env($name)] ? $::env($name) : $default}
}

proc required {name} {
    set value [setting $name ""]
    if {$value eq ""} { fail "$name is not set" }
    return $value
}

proc readable {what path} {
    if {![file isfile $path]} { fail "missing $what: $path" }
    if {![file readable $path]} { fail "cannot read $what: $path" }
}

# Objects in a selection, read back from the log
proc selected {selection} {
    set listing [yosys tee -q -s result.string select -list {*}$selection]
    set names {}
    foreach line [split $listing "\n"] {
        set line [string trim $line]
        if {$line ne ""} { lappend names $line }
    }
    return $names
}

# A pin of a cell read from Liberty
proc has_pin {cell kind pin} {
    expr {[lsearch -exact [selected [list =$cell/$kind:$pin]] $cell/$pin] >= 0}
}

proc shown {names} {
    set names [lsort -dictionary [lmap name $names { lindex [split $name /] end }]]
    set shown [lrange $names 0 3]
    if {[llength $names] > 4} { lappend shown "..." }
    join $shown ", "
}

# ---- settings ----------------------------------------------------
set root      [file normalize [file join [file dirname [info script]] ..]]
set rtl       [required SYNTH_RTL]
set top       [required SYNTH_TOP]
set retention [required SYNTH_RETENTION]
set netlist   [required SYNTH_NETLIST]
set liberty   [setting SYNTH_LIBERTY $root/lib/ivsleep__tt_025C_1v80.lib]
set techmap   $root/platform/retdff_map.v
set flop      ivsleep_retdff_1
set always_on ivsleep_aobuf_8

if {[info exists ::env(SYNTH_KIT_LIBERTY)]} {
    set kit $::env(SYNTH_KIT_LIBERTY)
} elseif {[info exists ::env(PDK_ROOT)]} {
    set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
} else {
    fail "PDK_ROOT is not set, so the kit Liberty cannot be found (or set SYNTH_KIT_LIBERTY)"
}

# Inputs
foreach file $rtl { readable "RTL file" $file }
readable "library Liberty" $liberty
readable "kit Liberty"     $kit
readable "techmap file"    $techmap
file mkdir [file dirname $netlist]

# ---- read --------------------------------------------------------
yosys read_liberty -lib $liberty
yosys read_liberty -lib $kit

# Cells the recipe places
foreach {file cell pins} [list $liberty $flop {i:CLK i:D i:RETN o:Q} \
                             $kit sky130_fd_sc_hd__conb_1 {o:HI o:LO} \
                             $kit sky130_fd_sc_hd__buf_2 {i:A o:X}] {
    foreach pin $pins {
        lassign [split $pin :] kind name
        if {![has_pin $cell $kind $name]} { fail "$file has no $cell with pin $name" }
    }
}

foreach file $rtl {
    yosys read_verilog -sv $file
}
yosys hierarchy -check -top $top

# The retention net comes from outside the domain, either straight from
# an input port or through an always-on buffer that the RTL instances.
if {[llength [selected [list $top/w:$retention]]] != 1} {
    fail "$top has no net $retention for the retention net"
}
if {[llength [selected [list $top/w:$retention $top/s:1 %i]]] != 1} {
    fail "retention net $retention of $top is wider than one bit"
}
set port     [selected [list $top/i:$retention]]
set buffered [selected [list $top/t:$always_on %x:+\[X\] $top/w:$retention %i]]
if {[llength $port] + [llength $buffered] != 1} {
    fail "retention net $retention of $top is neither an input port nor the X of $always_on"
}

# ---- generic synthesis -------------------------------------------
# keep holds the net's name until RETN is joined to it; an unread
# buffer output would otherwise be swept away.
yosys setattr -set keep 1 $top/w:$retention
yosys synth -top $top -flatten -noabc
yosys rename -wire -suffix _reg $top/t:\$_*FF* $top/t:\$_DLATCH* $top/t:\$_SR_*

# ---- flip-flops --------------------------------------------------
# Storage that the cell cannot take
set asynchronous [selected [list $top/t:\$_DFF_???_ $top/t:\$_DFFE_????_ \
                                 $top/t:\$_DFFSR_* $top/t:\$_DFFSRE_* \
                                 $top/t:\$_ALDFF_* $top/t:\$_ALDFFE_* \
                                 $top/t:\$_SR_*]]
if {[llength $asynchronous] > 0} {
    fail "$top has [llength $asynchronous] flip-flop bits with an asynchronous reset or set\
          ([shown $asynchronous]); $flop has neither, so use a synchronous reset"
}
set latches [selected [list $top/t:\$_DLATCH*]]
if {[llength $latches] > 0} {
    fail "$top has [llength $latches] latch bits ([shown $latches]); the library has no latch"
}
set initial [selected [list $top/a:init]]
if {[llength $initial] > 0} {
    yosys log -stderr "synth: warning: initial values on [shown $initial] are dropped"
}

# Enables and synchronous resets become logic in front of D, so that
# RETN never carries user logic.
yosys select -set instanced $top/t:$flop
yosys dfflegalize -cell {$_DFF_P_} 01
yosys techmap -map $techmap

# ---- retention net -----------------------------------------------
# Cells that the RTL instances keep their own RETN, and the check
# below judges them with the rest.
yosys cd $top
foreach cell [selected [list t:$flop @instanced %d]] {
    yosys connect -port [lindex [split $cell /] end] RETN $retention
}
yosys cd ..

# ---- logic -------------------------------------------------------
# The library has no plain inverter or buffer yet, so every inverter,
# buffer and mux goes to sky130_fd_sc_hd. ivsleep_ssinv_8 and
# ivsleep_aobuf_8 are never picked: they need sleep pins or KVDD.
yosys opt -full
yosys abc -liberty $kit -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*
yosys opt_clean -purge
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys opt_clean -purge

# ---- checks ------------------------------------------------------
set flops [selected [list $top/t:$flop]]
set stray [selected [list $top/t:$flop $top/w:$retention %co:+\[RETN\] %d]]
if {[llength $stray] > 0} {
    fail "[llength $stray] of [llength $flops] $flop RETN pins are not on $retention\
          ([shown $stray])"
}
set generic [selected [list $top/t:\$*]]
if {[llength $generic] > 0} {
    fail "generic cells are left after mapping ([shown $generic])"
}

yosys tee -o [file rootname $netlist].stat stat -liberty $liberty -liberty $kit
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist
yosys log -stdout "synth: $top: [llength $flops] of [llength $flops] RETN pins on $retention"
