# ------------------------------------------------------------------
# lanes.tcl    RETDFF_1 floor plans drawn from a lane table
# ------------------------------------------------------------------
# Study generator, not the cell's own. It reads FLOORPLAN (default
# floorplan_42.tcl beside it) and writes ivsleep_retdff_1.mag into OUT
# (default build/study). With NETS set, the met1 and li1 length and
# the diffusion of every net go to that file as well.
source build/template/ivsleep_16t.tcl
source template/draw.tcl

# half sizes of a cut and a gate, and the diffusion beside a contact
set h      [expr {[ivs::rule cut] / 2.0}]
set g      [expr {[ivs::rule gate] / 2.0}]
set endcap [ivs::rule endcap]
set edge   [expr {$h + [ivs::rule diff_side]}]
set li_end [ivs::rule li_end]

# ---- spacing rules (um) ------------------------------------------
# Centre distances between a lane and its neighbour. A contacted node
# sits 0.215 um from a gate (licon.11), and 0.345 um where its li1
# meets the li1 of the gate's contacts (li.3). Series nodes keep two
# gates 0.46 um apart, so that a poly pad clears the next gate. Where
# the threshold implant changes, two gates sit 0.57 um apart
# (lvtn.3b), and two diffusions 0.52 um (difftap.3 with contacts).
array set space {
    contact   0.215
    li1       0.345
    series    0.23
    mcon      0.43
    split     0.57
    gap       0.52
    li1_gap   0.17
    pdiff     0.235
    ndiff     0.19
    right     0.305
    notch     1
    overhang  0.11
    differ    0.475
}

# the floor plan may override any of these
set here [file dirname [info script]]
set plan [expr {[info exists env(FLOORPLAN)] ? $env(FLOORPLAN) : [file join $here floorplan_42.tcl]}]
source $plan

proc y {track} {
    return [ivs::track $track]
}

# li1 along a lane from y1 to y2
proc lane {x y1 y2} {
    ivs::rect locali [expr {$x - $::h}] [expr {min($y1, $y2)}] [expr {$x + $::h}] [expr {max($y1, $y2)}]
}

proc track_of {entry} {
    return [string trimright $entry p]
}
proc pin_only {entry} {
    return [string match *p $entry]
}
proc open_node {net} {
    return [expr {$net ni {x -}}]
}

# ---- lanes -------------------------------------------------------
# Each lane is {slot kind devices broken}, where devices names the P
# and N device types in force and broken marks a lane that starts a
# new diffusion.
set lanes  {}
set kinds  {pmos nmoslvt}
set broken 0
foreach slot $slots {
    switch -- [lindex $slot 0] {
        k { set kinds [lrange $slot 1 2] }
        b { set broken 1 }
        default {
            lappend lanes [list $slot [lindex $slot 0] $kinds $broken]
            set broken 0
        }
    }
}
set count [llength $lanes]

# ---- diffusion widths of the nodes -------------------------------
# A contacted node holds the wider of its two neighbouring gates.
# Its contacts cover only the narrower of the two, so that the wider
# diffusion can stop at the node's lane, clear of the narrower gate's
# poly end (poly.4).
set widths {}
set narrow {}
for {set i 0} {$i < $count} {incr i} {
    lappend widths {0 0}
    lappend narrow {0 0}
}
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $lanes $i] slot kind
    if {$kind ne "g"} {
        continue
    }
    lassign $slot - pnet nnet ptracks ntracks pw nw
    foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
        lassign [lindex $widths $j] wp wn
        lset widths $j [list [expr {max($wp, $pw)}] [expr {max($wn, $nw)}]]
        lassign [lindex $narrow $j] np nn
        if {$space(notch)} {
            set np [expr {$pw == 0 ? $np : ($np == 0 ? $pw : min($np, $pw))}]
            set nn [expr {$nw == 0 ? $nn : ($nn == 0 ? $nw : min($nn, $nw))}]
        } else {
            set np [expr {max($np, $pw)}]
            set nn [expr {max($nn, $nw)}]
        }
        lset narrow $j [list $np $nn]
    }
}

# ---- li1 and met1 of every lane ----------------------------------
# Per lane: the y ranges of its li1, and the met1 tracks it contacts
# as {net track}. Nothing here depends on x.
proc node_li1 {i} {
    global lanes narrow level h li_end ivs
    lassign [lindex $lanes $i] slot
    lassign $slot - pnet nnet ptracks ntracks
    lassign [lindex $narrow $i] pw nw
    set ranges {}
    set mcons  {}
    set pcuts {}
    set ncuts {}
    if {[open_node $pnet]} {
        set pcuts [ivs::cuts [expr {$level(ptop) - $pw}] $level(ptop)]
    }
    if {[open_node $nnet]} {
        set ncuts [ivs::cuts $level(nbottom) [expr {$level(nbottom) + $nw}]]
    }
    switch -- $pnet {
        x - - {}
        VPWR {
            lappend ranges [list [expr {[lindex $pcuts 0] - $h - $li_end}] $ivs(site_height)]
        }
        KVDD {
            lappend ranges [list [expr {$ivs(kvdd_centre) - $h}] [expr {[lindex $pcuts end] + $h + $li_end}]]
            lappend mcons [list KVDD 11]
        }
        default {
            set low  [expr {[lindex $pcuts 0] - $h - $li_end}]
            set high [expr {[lindex $pcuts end] + $h + $li_end}]
            if {$pnet eq $nnet} {
                set low [expr {[lindex $ncuts 0] - $h - $li_end}]
            }
            foreach t $ptracks {
                set low  [expr {min($low, [y $t] - $h)}]
                set high [expr {max($high, [y $t] + $h)}]
                lappend mcons [list $pnet $t]
            }
            lappend ranges [list $low $high]
        }
    }
    switch -- $nnet {
        x - - {}
        VGND {
            lappend ranges [list 0 [expr {[lindex $ncuts end] + $h + $li_end}]]
        }
        default {
            if {$nnet ne $pnet} {
                set low  [expr {[lindex $ncuts 0] - $h - $li_end}]
                set high [expr {[lindex $ncuts end] + $h + $li_end}]
                foreach t $ntracks {
                    set low  [expr {min($low, [y $t] - $h)}]
                    set high [expr {max($high, [y $t] + $h)}]
                    lappend mcons [list $nnet $t]
                }
                lappend ranges [list $low $high]
            } else {
                foreach t $ntracks {
                    lappend mcons [list $nnet $t]
                }
            }
        }
    }
    return [list $ranges $mcons $pcuts $ncuts]
}

# Poly contacts sit in the band between the strips; a track over a
# strip is reached by li1 from the nearest contact of the lane.
proc gate_li1 {i} {
    global lanes h
    lassign [lindex $lanes $i] slot
    lassign $slot - pnet nnet ptracks ntracks
    set ranges {}
    set mcons  {}
    set pads   {}
    foreach net [list $pnet $nnet] tracks [list $ptracks $ntracks] {
        if {$tracks eq "<"} {
            continue
        }
        set ys {}
        foreach item $tracks {
            set t [track_of $item]
            if {$t >= 4 && $t <= 11} {
                lappend ys [y $t]
                lappend pads [list $net $t]
                lappend ranges [list [expr {[y $t] - $h - 0.08}] [expr {[y $t] + $h + 0.08}]]
            }
        }
        foreach item $tracks {
            set t [track_of $item]
            if {$t > 11} {
                lappend ranges [list [tcl::mathfunc::max {*}$ys] [expr {[y $t] + $h}]]
            } elseif {$t < 4} {
                lappend ranges [list [expr {[y $t] - $h}] [tcl::mathfunc::min {*}$ys]]
            }
            if {![pin_only $item]} {
                lappend mcons [list $net $t]
            }
        }
    }
    return [list $ranges $mcons $pads]
}

set info {}
for {set i 0} {$i < $count} {incr i} {
    if {[lindex $lanes $i 1] eq "n"} {
        lappend info [node_li1 $i]
    } else {
        lappend info [gate_li1 $i]
    }
}

# ---- lane positions ----------------------------------------------
proc overlaps {ranges others gap} {
    foreach a $ranges {
        foreach b $others {
            if {[lindex $a 0] < [lindex $b 1] + $gap && [lindex $b 0] < [lindex $a 1] + $gap} {
                return 1
            }
        }
    }
    return 0
}

proc near_tracks {mcons others} {
    foreach a $mcons {
        foreach b $others {
            if {abs([lindex $a 1] - [lindex $b 1]) <= 1 && [lindex $a 0] ne [lindex $b 0]} {
                return 1
            }
        }
    }
    return 0
}

# Distance from lane i - 1 to lane i, which are a node and a gate in
# either order, or two nodes across a break.
proc step {i} {
    global lanes info space
    lassign [lindex $lanes $i] slot kind devices broken
    set before [lindex $lanes [expr {$i - 1}] 0]
    if {$broken} {
        return $space(gap)
    }
    set node [expr {$kind eq "n" ? $slot : $before}]
    lassign $node - pnet nnet - - least
    set contacted [expr {[open_node $pnet] || [open_node $nnet]}]
    set d [expr {$contacted ? $space(contact) : $space(series)}]
    if {$least ne ""} {
        set d [expr {max($d, $least)}]
    }

    set a [lindex $info [expr {$i - 1}]]
    set b [lindex $info $i]
    if {[overlaps [lindex $a 0] [lindex $b 0] $space(li1_gap)]} {
        set d [expr {max($d, $space(li1))}]
    }
    if {[near_tracks [lindex $a 1] [lindex $b 1]]} {
        set d [expr {max($d, $space(mcon))}]
    }
    return $d
}

# Two gates across a node: 0.57 um where the threshold implant
# changes, and 0.48 um where their poly pads meet (poly.2).
proc pads_meet {a b} {
    foreach one [lindex $::info $a 2] {
        foreach two [lindex $::info $b 2] {
            if {abs([y [lindex $one 1]] - [y [lindex $two 1]]) < 0.33 + 0.21} {
                return 1
            }
        }
    }
    return 0
}

# Where a wider gate's diffusion runs past a contacted node towards a
# narrower gate, the narrower gate's poly contacts keep licon.9 or
# licon.14 from it. Returns the least distance from the node to gate g.
proc pad_clear {g other node} {
    global lanes level space
    set least 0
    foreach field {1 2} clear [list $space(pdiff) $space(ndiff)] {
        if {![open_node [lindex $lanes $node 0 $field]] || [lindex $lanes $other 0 $field] eq "-"} {
            continue
        }
        set w [lindex $lanes $other 0 [expr {$field + 4}]]
        if {$field == 1} {
            set low [expr {$level(ptop) - $w}];  set high $level(ptop)
        } else {
            set low $level(nbottom);  set high [expr {$level(nbottom) + $w}]
        }
        foreach pad [lindex $::info $g 2] {
            set yc [y [lindex $pad 1]]
            if {$yc + 0.085 > $low - $clear && $yc - 0.085 < $high + $clear} {
                set least [expr {max($least, $space(overhang) + 0.085 + $clear)}]
            }
        }
    }
    return $least
}

# Gate g is narrower than the other gate across a contacted node, so
# the other's diffusion runs past the node and g's poly end keeps
# poly.4 from it.
proc narrower {g other node} {
    global lanes
    foreach field {1 2} {
        if {[open_node [lindex $lanes $node 0 $field]]
            && [lindex $lanes $g 0 [expr {$field + 4}]] < [lindex $lanes $other 0 [expr {$field + 4}]]
            && [lindex $lanes $g 0 $field] ne "-" && [lindex $lanes $other 0 $field] ne "-"} {
            return 1
        }
    }
    return 0
}

set x $x0
set xs [list $x]
for {set i 1} {$i < $count} {incr i} {
    set x [expr {$x + [step $i]}]
    if {$space(notch) && ![lindex $lanes $i 3]} {
        if {[lindex $lanes $i 1] eq "n" && $i + 1 < $count && ![lindex $lanes [expr {$i + 1}] 3]} {
            set x [expr {max($x, [lindex $xs end] + [pad_clear [expr {$i - 1}] [expr {$i + 1}] $i])}]
            if {[narrower [expr {$i - 1}] [expr {$i + 1}] $i]} {
                set x [expr {max($x, [lindex $xs end] + $space(differ) - $space(contact))}]
            }
        }
        if {[lindex $lanes $i 1] eq "g" && $i >= 2 && ![lindex $lanes [expr {$i - 1}] 3]} {
            set x [expr {max($x, [lindex $xs end] + [pad_clear $i [expr {$i - 2}] [expr {$i - 1}]])}]
            if {[narrower $i [expr {$i - 2}] [expr {$i - 1}]]} {
                set x [expr {max($x, [lindex $xs end] + $space(differ) - $space(contact))}]
            }
        }
    }
    lassign [lindex $lanes $i] slot kind devices
    if {$kind eq "g" && $i >= 2 && [lindex $lanes [expr {$i - 2}] 1] eq "g"
        && ![lindex $lanes $i 3] && ![lindex $lanes [expr {$i - 1}] 3]} {
        set before [lindex $xs end-1]
        set least 0
        if {$devices ne [lindex $lanes [expr {$i - 2}] 2]} {
            set least $space(split)
        }
        if {[pads_meet [expr {$i - 2}] $i]} {
            set least [expr {max($least, 0.48)}]
        }
        set x [expr {max($x, $before + $least)}]
    }

    lappend xs $x
    if {[info exists env(STEPS)]} {
        puts "step $i [lrange [lindex $lanes $i 0] 0 2] [format %.3f [expr {$x - [lindex $xs end-1]}]]"
    }
}
# past the last lane, the diffusion and the threshold implants clear
# the cell edge
set right [expr {$x + $space(right)}]
set sites [expr {int(ceil($right / $::ivs(site_width) - 1e-9))}]
set width [expr {$sites * $::ivs(site_width)}]

# ---- frame -------------------------------------------------------
ivs::begin ivsleep_retdff_1 $sites {CLK D RETN KVDD VDD VGND VPWR Q}
ivs::frame

# y of the first contact on one side of gate lane i (field 3 for P,
# 4 for N), following a bridge to its source
proc contact_y {i field} {
    set tracks [lindex $::lanes $i 0 $field]
    if {$tracks eq "<"} {
        return [contact_y [expr {$i - 2}] $field]
    }
    if {$tracks eq ""} {
        return ""
    }
    return [y [track_of [lindex $tracks 0]]]
}

# a strip's diffusion from x1 to x2, w wide from its outer edge
proc diffusion {layer x1 x2 w} {
    if {$layer eq "pdiff"} {
        ivs::rect pdiff $x1 [expr {$::level(ptop) - $w}] $x2 $::level(ptop)
    } else {
        ivs::rect ndiff $x1 $::level(nbottom) $x2 [expr {$::level(nbottom) + $w}]
    }
}

# ---- diffusion and gates -----------------------------------------
# Each gate's diffusion runs from the node on its left to the node on
# its right. A "-" side has no device.
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $lanes $i] slot kind devices
    if {$kind ne "g"} {
        continue
    }
    lassign $devices pdevice ndevice
    lassign $slot - pnet nnet ptracks ntracks pw nw
    set x     [lindex $xs $i]
    set left  [lindex $xs [expr {$i - 1}]]
    set right [lindex $xs [expr {$i + 1}]]
    set lslot [lindex $lanes [expr {$i - 1}] 0]
    set rslot [lindex $lanes [expr {$i + 1}] 0]
    set pbottom [expr {$level(ptop) - $pw}]
    set ntop    [expr {$level(nbottom) + $nw}]

    if {!$space(notch)} {
        if {$pnet ne "-"} {
            set le [expr {[open_node [lindex $lslot 1]] ? $edge : 0}]
            set re [expr {[open_node [lindex $rslot 1]] ? $edge : 0}]
            ivs::rect pdiff [expr {$left - $le}] $pbottom [expr {$right + $re}] $level(ptop)
        }
        if {$nnet ne "-"} {
            set le [expr {[open_node [lindex $lslot 2]] ? $edge : 0}]
            set re [expr {[open_node [lindex $rslot 2]] ? $edge : 0}]
            ivs::rect ndiff [expr {$left - $le}] $level(nbottom) [expr {$right + $re}] $ntop
        }
    } else {
        foreach net [list $pnet $nnet] field {1 2} layer {pdiff ndiff} w [list $pw $nw] {
            if {$net eq "-"} {
                continue
            }
            set low  [expr {[open_node [lindex $lslot $field]] ? $left - $space(overhang) : $left}]
            set high [expr {[open_node [lindex $rslot $field]] ? $right + $space(overhang) : $right}]
            diffusion $layer $low $high $w
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {[open_node [lindex $lanes $j 0 $field]]} {
                    set xj [lindex $xs $j]
                    diffusion $layer [expr {$xj - $edge}] [expr {$xj + $edge}] [lindex $narrow $j [expr {$field - 1}]]
                }
            }
        }
    }

    # poly: one strip for a shared gate net, one a side for a split lane
    set ptip [expr {$level(ptop) + $endcap}]
    set ntip [expr {$level(nbottom) - $endcap}]
    set pc [contact_y $i 3]
    set nc [contact_y $i 4]
    if {$pnet eq $nnet} {
        ivs::rect poly [expr {$x - $g}] $ntip [expr {$x + $g}] $ptip
    } else {
        if {$pnet ne "-"} {
            ivs::rect poly [expr {$x - $g}] [expr {$pc - $h}] [expr {$x + $g}] $ptip
        }
        if {$nnet ne "-"} {
            ivs::rect poly [expr {$x - $g}] $ntip [expr {$x + $g}] [expr {$nc + $h}]
        }
    }

    # a gate marked "<" takes its net by poly from the gate two lanes
    # to its left, across the node between them
    foreach field {3 4} side {P N} {
        if {[lindex $slot $field] ne "<"} {
            continue
        }
        set before [expr {$i - 2}]
        set net [lindex $slot [expr {$field - 2}]]
        if {[lindex $lanes $before 1] ne "g" || [lindex $lanes $before 0 [expr {$field - 2}]] ne $net} {
            error "lane $i: no $side gate of $net two lanes to the left to bridge from"
        }
        set yb [contact_y $i $field]
        ivs::rect poly [lindex $xs $before] [expr {$yb - $g}] $x [expr {$yb + $g}]
    }
    if {$pnet ne "-"} {
        ivs::rect $pdevice [expr {$x - $g}] $pbottom [expr {$x + $g}] $level(ptop)
    }
    if {$nnet ne "-"} {
        ivs::rect $ndevice [expr {$x - $g}] $level(nbottom) [expr {$x + $g}] $ntop
    }
}

# ---- gate contacts -----------------------------------------------
set mcons {}
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $lanes $i] slot kind
    if {$kind ne "g"} {
        continue
    }
    set x [lindex $xs $i]
    lassign $slot - pnet nnet ptracks ntracks
    foreach pad [lindex $info $i 2] {
        ivs::polycont $x [y [lindex $pad 1]] y
    }
    foreach range [lindex $info $i 0] {
        lane $x {*}$range
    }
    foreach item [lindex $info $i 1] {
        lappend mcons [list {*}$item $x]
    }
}

# ---- node contacts and lanes -------------------------------------
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $lanes $i] slot kind
    if {$kind ne "n"} {
        continue
    }
    set x [lindex $xs $i]
    lassign [lindex $info $i] ranges lane_mcons pcuts ncuts
    foreach cy $pcuts {
        ivs::rect pdiffc [expr {$x - $h}] [expr {$cy - $h}] [expr {$x + $h}] [expr {$cy + $h}]
    }
    foreach cy $ncuts {
        ivs::rect ndiffc [expr {$x - $h}] [expr {$cy - $h}] [expr {$x + $h}] [expr {$cy + $h}]
    }
    foreach range $ranges {
        lane $x {*}$range
    }
    foreach item $lane_mcons {
        lassign $item net t
        if {$net eq "KVDD"} {
            ivs::mcon $x [y $t] x
            ivs::via1 $x [y $t] x
        } else {
            lappend mcons [list {*}$item $x]
        }
    }
}

# ---- met1 tracks -------------------------------------------------
# Each net runs on a track from its leftmost to its rightmost contact.
array set span {}
foreach item $mcons {
    lassign $item net t x
    if {[lsearch -exact $mcons [list $net [expr {$t - 1}] $x]] < 0} {
        ivs::mcon $x [y $t] x
    }
    set key "$net,$t"
    if {[info exists span($key)]} {
        lassign $span($key) a b
        set span($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}
# two contacts of one net on neighbouring tracks of a lane form one pad
foreach one $mcons {
    foreach two $mcons {
        lassign $one net t x
        lassign $two net2 t2 x2
        if {$net eq $net2 && abs($x - $x2) < 1e-6 && $t2 == $t + 1} {
            ivs::rect metal1 [expr {$x - 0.145}] [y $t] [expr {$x + 0.145}] [y $t2]
        }
    }
}
foreach key [lsort [array names span]] {
    lassign [split $key ,] net t
    lassign $span($key) a b
    if {$b > $a} {
        ivs::rect metal1 $a [expr {[y $t] - 0.07}] $b [expr {[y $t] + 0.07}]
    }
}

# Two nets on one track must not meet: their spans keep one mcon pad
# apart, and no contact of another net lies inside a span.
foreach key [array names span] {
    lassign [split $key ,] net t
    lassign $span($key) a b
    foreach item $mcons {
        lassign $item other ot ox
        if {$ot == $t && $other ne $net && $ox > $a - $space(mcon) + 1e-6 && $ox < $b + $space(mcon) - 1e-6} {
            error "met1 track $t: $other at x = $ox meets the span of $net ($a to $b)"
        }
    }
}

# ---- pins and probes ---------------------------------------------
# A pin is the li1 of its lane at one track, the first lane of its net
# that reaches there.
proc lane_of {net kinds} {
    foreach entry $::lanes x $::xs {
        lassign $entry slot kind
        if {$kind in $kinds && $net in [lrange $slot 1 2]} {
            return $x
        }
    }
    error "no lane for $net"
}
foreach {name direction t} $pins {
    set x [lane_of $name {n g}]
    ivs::port $name locali [expr {$x - $h}] [expr {[y $t] - $h}] [expr {$x + $h}] [expr {[y $t] + $h}] \
        signal $direction
}
foreach {name t} $probes {
    set x [lane_of $name n]
    ivs::box [expr {$x - $h}] [expr {[y $t] - $h}] [expr {$x + $h}] [expr {[y $t] + $h}]
    magic::label $name FreeSans 0 0 0 0 c locali
}

# ---- li1 rails --------------------------------------------------
# The rail contacts sit on the cell edges at multiples of the site
# width, as the tap's do, so that the cells of a mirrored row above or
# below meet them exactly or 0.46 um away.
foreach rail [list 0 $::ivs(site_height)] {
    ivs::rect locali 0 [expr {$rail - $h}] $width [expr {$rail + $h}]
    for {set k 1} {$k < $sites} {incr k} {
        set xr [expr {$k * $::ivs(site_width)}]
        ivs::rect viali [expr {$xr - $h}] [expr {$rail - $h}] [expr {$xr + $h}] [expr {$rail + $h}]
    }
}

# ---- substrate and implants --------------------------------------
ivs::substrate $level(nbottom) [expr {$level(nbottom) + 0.42}]
ivs::bands

# ---- net report --------------------------------------------------
# met1 and li1 length and the diffusion area and perimeter of every
# net, P and N apart, for the wiring estimate.
if {[info exists env(NETS)]} {
    array set report {}
    proc add {net key value} {
        global report
        if {![info exists report($net,$key)]} {
            set report($net,$key) 0.0
        }
        set report($net,$key) [expr {$report($net,$key) + $value}]
    }
    foreach key [array names span] {
        lassign [split $key ,] net t
        lassign $span($key) a b
        add $net met1 [expr {$b - $a}]
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $lanes $i] slot kind
        lassign $slot - pnet nnet
        set ranges [lindex $info $i 0]
        foreach range $ranges {
            lassign $range low high
            # li1 belongs to the side it starts from
            set net [expr {$low > 2.72 ? $pnet : $nnet}]
            if {$net eq "-"} {
                set net [expr {$pnet eq "-" ? $nnet : $pnet}]
            }
            if {$net ni {VPWR VGND KVDD x - ""}} {
                add $net li1 [expr {$high - $low}]
            }
        }
        if {$kind ne "n"} {
            continue
        }
        lassign [lindex $widths $i] pw nw
        set x [lindex $xs $i]
        set left  [expr {$i > 0 ? [lindex $xs [expr {$i - 1}]] + $g : $x - $edge}]
        set right [expr {$i < $count - 1 ? [lindex $xs [expr {$i + 1}]] - $g : $x + $edge}]
        if {$i < $count - 1 && [lindex $lanes [expr {$i + 1}] 3]} {
            set right [expr {$x + $edge}]
        }
        if {$i > 0 && [lindex $lanes $i 3]} {
            set left [expr {$x - $edge}]
        }
        set length [expr {$right - $left}]
        foreach net [list $pnet $nnet] side {p n} w [list $pw $nw] {
            if {$net ni {- ""} && $w > 0} {
                add "$side:$net" area [expr {$length * $w}]
                add "$side:$net" perimeter [expr {2 * $length}]
            }
        }
    }
    set out [open $env(NETS) w]
    puts $out "# Generated by cells/ivsleep_retdff_1/study/lanes.tcl from [file tail $plan]"
    puts $out "sites $sites"
    foreach key [lsort [array names report]] {
        lassign [split $key ,] net what
        puts $out [format "%-12s %-10s %.4f" $net $what $report($key)]
    }
    close $out
}

ivs::finish [expr {[info exists env(OUT)] ? $env(OUT) : "build/study"}]
quit -noprompt
