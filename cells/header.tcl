# ------------------------------------------------------------------
# header.tcl    PMOS header switch, VDD to VPWR, gate SLEEP
# ------------------------------------------------------------------
source build/template/ivsleep_16t.tcl
source template/draw.tcl

proc header {name device fingers sites} {
    ivs::begin $name $sites {SLEEP KVDD VDD VGND VPWR}
    ivs::frame

    set height $::ivs(site_height)
    set width  [expr {$sites * $::ivs(site_width)}]
    set pitch  [ivs::rule pitch]
    set bottom 2.90
    set top    4.90
    set x0     [expr {($width - $fingers * $pitch) / 2.0}]
    set columns [lindex [ivs::strip $x0 $bottom [list $device $fingers $top]] 0]

    # ---- gate bar and SLEEP --------------------------------------
    set track  [ivs::track 7]
    set first  [expr {$x0 + 0.5 * $pitch - 0.075}]
    set last   [expr {$x0 + ($fingers - 0.5) * $pitch + 0.075}]
    ivs::rect poly $first [expr {$track - 0.165}] $last [expr {$bottom - [ivs::rule endcap]}]
    set contacts {}
    foreach x $columns k [lsort -integer [lsearch -all $columns *]] {
        if {$k % 2 == 1} {
            ivs::polycont $x $track
            lappend contacts $x
        }
    }
    ivs::rect locali [expr {[lindex $contacts 0] - 0.165}] [expr {$track - 0.085}] \
        [expr {[lindex $contacts end] + 0.165}] [expr {$track + 0.085}]
    ivs::pin SLEEP [expr {int($width / 2.0 / $::ivs(grid_pitch))}] 7 in

    # ---- drains up to VPWR, sources down to the VDD stripe -------
    set ys [ivs::cuts $bottom $top]
    foreach x $columns k [lsort -integer [lsearch -all $columns *]] {
        foreach y $ys {
            ivs::mcon $x $y
        }
        set low [expr {[lindex $ys 0] - 0.145}]
        if {$k % 2 == 1} {
            ivs::rect metal1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] $height
        } else {
            ivs::rect metal1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] [expr {[lindex $ys end] + 0.145}]
            ivs::via1 $x $::ivs(vdd_centre)
        }
    }

    # ---- implants -----------------------------------------------
    # HVTP is left as Magic grows it, 0.4 um or more from every edge.
    ivs::bands

    ivs::finish build/mag
}
