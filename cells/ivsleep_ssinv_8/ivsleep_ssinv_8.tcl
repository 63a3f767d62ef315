# ------------------------------------------------------------------
# ivsleep_ssinv_8.tcl    sleepy-stack inverter, Y = !A
# ------------------------------------------------------------------
source build/template/ivsleep_16t.tcl
source template/draw.tcl

# ---- layout table ------------------------------------------------
# The N strip starts one column to the right of the P strip, so that
# the four A gates of both strips line up and run through. The P sleep
# device has three short fingers to make that offset: with two, both
# strips would start in the same column, and the SLEEP_B contact left
# of the N sleep gates would lie within 0.19 um of the N diffusion.
set sites  9
set x0     0.405
set pnets  {VPWR n1 VPWR n1 VPWR n1 Y n1}
set nnets  {-    m1 VGND m1 VGND m1 Y m1}

array set level {
    pmos_bottom  2.90
    sleep_top    4.235
    pmos_top     4.90
    nmos_bottom  0.56
    nmos_top     1.86
    m1_bar       1.845
    n1_bar       2.625
    sleep_b      1.995
    sleep        2.55
}

# pin      grid  track
array set pins {
    A        {4    6}
    Y        {7    6}
    SLEEP_B  {0    5}
    SLEEP    {0    7}
}

set pmos  [list pmoshvt 3 $level(sleep_top) pmos 4 $level(pmos_top)]
set nmos  [list nmos 2 $level(nmos_top) nmoslvt 4 $level(nmos_top)]
set first [lindex $pmos 1]

# half sizes of a cut, a gate and the pads of ivs::polycont
set h      [expr {[ivs::rule cut] / 2.0}]
set g      [expr {[ivs::rule gate] / 2.0}]
set endcap [ivs::rule endcap]
set pad    [expr {$h + 0.08}]

# ---- helpers -----------------------------------------------------

proc poly_bar {x1 x2 y1 y2} {
    ivs::rect poly $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

# li1 bar at y from column x1 to column x2
proc li_bar {x1 x2 y} {
    ivs::rect locali [expr {$x1 - $::h}] [expr {$y - $::h}] [expr {$x2 + $::h}] [expr {$y + $::h}]
}

# A pin's li1 square, joined on its track to the li1 of its net at x
proc pin_to {name direction x} {
    lassign $::pins($name) column track
    set xp [ivs::column $column]
    set yp [ivs::track $track]
    ivs::rect locali [expr {min($xp - $::h, $x)}] [expr {$yp - $::h}] \
        [expr {max($xp + $::h, $x)}] [expr {$yp + $::h}]
    ivs::pin $name $column $track $direction
    return $yp
}

# ---- frame and devices -------------------------------------------
ivs::begin ivsleep_ssinv_8 $sites {A SLEEP SLEEP_B KVDD VDD VGND VPWR Y}
ivs::frame

set width  [expr {$sites * $::ivs(site_width)}]
set height $::ivs(site_height)
lassign [ivs::strip $x0 $level(pmos_bottom) $pmos] columns gates
ivs::strip [lindex $columns 1] $level(nmos_bottom) $nmos
set pcuts [ivs::cuts $level(pmos_bottom) $level(pmos_top)]
set scuts [ivs::cuts $level(pmos_bottom) $level(sleep_top)]
set ncuts [ivs::cuts $level(nmos_bottom) $level(nmos_top)]

# ---- supplies ----------------------------------------------------
# Columns left of the shared one belong to the short sleep fingers.
set shared [lindex $columns $first]
foreach x $columns p $pnets n $nnets {
    if {$p eq "VPWR"} {
        ivs::strap $x [expr {$x < $shared ? $scuts : $pcuts}] $height
    }
    if {$n eq "VGND"} {
        ivs::strap $x $ncuts 0
    }
}

# ---- stack nodes n1 and m1 ---------------------------------------
# Their columns reach across the middle to a li1 bar each.
set pli [expr {[lindex $pcuts 0] - $h - [ivs::rule li_end]}]
set nli [expr {[lindex $ncuts end] + $h + [ivs::rule li_end]}]
set n1 {}
set m1 {}
foreach x $columns p $pnets n $nnets {
    if {$p eq "n1"} {
        ivs::rect locali [expr {$x - $h}] [expr {$level(n1_bar) - $h}] [expr {$x + $h}] $pli
        lappend n1 $x
    }
    if {$n eq "m1"} {
        ivs::rect locali [expr {$x - $h}] $nli [expr {$x + $h}] [expr {$level(m1_bar) + $h}]
        lappend m1 $x
    }
}
li_bar [lindex $n1 0] [lindex $n1 end] $level(n1_bar)
li_bar [lindex $m1 0] [lindex $m1 end] $level(m1_bar)

# ---- input A: four gates from N to P, one poly bar ---------------
set a  [lrange $gates $first end]
set ya [ivs::track [lindex $pins(A) 1]]
foreach x $a {
    ivs::rect poly [expr {$x - $g}] [expr {$level(nmos_top) + $endcap}] \
        [expr {$x + $g}] [expr {$level(pmos_bottom) - $endcap}]
}
poly_bar [expr {[lindex $a 0] - $g}] [expr {[lindex $a end] + $g}] [expr {$ya - $pad}] [expr {$ya + $pad}]
set contacts [lrange $columns $first+1 $first+2]
foreach x $contacts {
    ivs::polycont $x $ya
}
pin_to A in [expr {[lindex $contacts end] + $pad}]

# ---- output Y: met1 from N to P, pin beside A --------------------
set y [lindex $columns [lsearch -exact $pnets Y]]
ivs::strap $y [concat $ncuts $pcuts]
ivs::mcon $y [pin_to Y out [expr {$y - $h}]]

# ---- SLEEP_B and SLEEP: contacts left of the sleep gates ---------
# SLEEP_B drives the two N sleep gates, SLEEP the three P ones.
set xs    [lindex $columns 0]
set edge  [expr {$xs - $h - 0.05}]
set right [expr {[lindex $gates $first-1] + $g}]

set yb $level(sleep_b)
poly_bar $edge $right [expr {$level(nmos_top) + $endcap}] [expr {$yb + $pad}]
ivs::polycont $xs $yb
pin_to SLEEP_B in [expr {$xs + $pad}]

set ys $level(sleep)
poly_bar $edge $right [expr {$ys - $pad}] [expr {$level(pmos_bottom) - $endcap}]
ivs::polycont $xs $ys
pin_to SLEEP in [expr {$xs + $pad}]

# ---- substrate and implants --------------------------------------
ivs::substrate $level(nmos_bottom) $level(nmos_top)

# HVTP and LVTN are left as Magic grows them, 0.38 um or more from
# every edge.
ivs::bands

ivs::finish build/mag
quit -noprompt
