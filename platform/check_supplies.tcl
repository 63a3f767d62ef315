# ------------------------------------------------------------------
# check_supplies.tcl    stops on a shorted header or an open supply pin
# ------------------------------------------------------------------
# Every supply pin of every instance must be on a net, VPWR never on
# the net of VDD or KVDD, and VGND on no power net.
proc ivsleep_check_supplies {} {
    set faults {}
    foreach inst [[ord::get_db_block] getInsts] {
        set nets [dict create]
        foreach iterm [$inst getITerms] {
            set pin [[$iterm getMTerm] getName]
            if {$pin ni {VPWR VDD KVDD VGND}} {
                continue
            }
            set net [$iterm getNet]
            if {$net eq "NULL"} {
                lappend faults "[$inst getName]: $pin is on no net"
                continue
            }
            dict set nets $pin [$net getName]
        }
        foreach other {VDD KVDD VGND} {
            if {[dict exists $nets VPWR] && [dict exists $nets $other]
                && [dict get $nets VPWR] eq [dict get $nets $other]} {
                lappend faults "[$inst getName]: VPWR and $other on one net ([dict get $nets VPWR])"
            }
        }
        foreach power {VDD KVDD} {
            if {[dict exists $nets VGND] && [dict exists $nets $power]
                && [dict get $nets VGND] eq [dict get $nets $power]} {
                lappend faults "[$inst getName]: VGND and $power on one net ([dict get $nets VGND])"
            }
        }
    }
    if {[llength $faults]} {
        set shown [lrange $faults 0 9]
        if {[llength $faults] > 10} {
            lappend shown "and [expr {[llength $faults] - 10}] more"
        }
        error "supply connections: [llength $faults] faults; a VPWR pin of an ivsleep\
            cell is the switched rail and needs platform/global_connect.tcl:\n  [join $shown "\n  "]"
    }
    return [llength [[ord::get_db_block] getInsts]]
}
