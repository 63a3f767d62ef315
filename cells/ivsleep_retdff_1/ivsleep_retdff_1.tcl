# ------------------------------------------------------------------
# ivsleep_retdff_1.tcl    retention flip-flop, balloon latch on KVDD
# ------------------------------------------------------------------
source build/template/ivsleep_16t.tcl
source template/draw.tcl

# ---- layout table ------------------------------------------------
# One P strip under VPWR and one N strip over VGND, read left to right:
# master, clock buffers, slave, slave output and restore, RETQ latch,
# then the balloon on KVDD. Each slot is a lane of li1: a node (n)
# between gates, a gate (g), or a break (b) between two diffusions. A
# node names its P and N nets ("x" for a series node with no contact,
# "-" for no diffusion), a gate its P and N gate nets ("-" for no
# device). The track lists give the met1 tracks that the lane reaches
# on its P and N side. On a gate a "p" track takes a poly contact with
# no met1, and a track over a strip (below 4 or above 11) is reached by
# li1 from the nearest poly contact of the lane.
#
# The P and N chains are ordered so that each clock, rq and rqb gate
# of one side sits over the gate of the same net on the other, and the
# poly runs through. Where a lane still holds two nets, the P net's
# contact sits two tracks or more above the N net's. Node and gate
# lanes sit 0.345 um apart, series nodes 0.23 um, and the end nodes of
# two diffusions 0.52 um (gap). A sixth field on a node widens it,
# where the lanes beside it hold contacts on neighbouring tracks.
set x0    0.405
set gap   0.52

set slots {
    {k pmos    nmoslvt}

    {n VPWR  VGND  {}       {}}
    {g D     m2    {8}      {6}   1.00 0.42}
    {n db    x     {13}     {}}
    {g ckp   ckp   {5}      {}    0.84 0.42}
    {n m1    m1    {7}      {}}
    {g ckn   ckn   {4}      {}    0.42 0.64}
    {n x     db    {}       {13}}
    {g m2    D     {10}     {8}   0.42 0.65}
    {n VPWR  VGND  {}       {}}
    {g m1    m1    {7}      {}    1.00 0.65}
    {n m2    m2    {6 10 8} {}    0.46}
    {b}

    {n ckn   ckn   {4}      {}}
    {g CLK   CLK   {7p}     {}    1.00 0.65}
    {n VPWR  VGND  {}       {}}
    {g ckn   ckn   {4}      {}    1.00 0.65}
    {n ckp   ckp   {5}      {}    0.46}
    {b}

    {n VPWR  VGND  {}       {}}
    {g m2    s2    {8}      {6}   0.84 0.42}
    {n x     x     {}       {}}
    {g ckn   ckn   {4}      {}    0.84 0.42}
    {n sp    sn    {12}     {2}}
    {g ckp   ckp   {5}      {}    0.42 0.64}
    {n x     x     {}       {}}
    {g s2    m2    {11}     {8}   0.42 0.64}
    {n VPWR  VGND  {}       {}}
    {b}

    {n -     VGND  {}       {}}
    {g -     b1    {}       {7p 13} 0  0.42}
    {n sp    x     {12}     {}    0.46}
    {g rqb   rqb   {4p 1}   {}    0.84 0.42}
    {n s1    s1    {8}      {}}
    {g rq    rq    {4p 3}   {}    0.42 0.64}
    {n x     sn    {}       {2}   0.46}
    {g b1    -     {7p 13}  {}    0.42 0}
    {n VPWR  -     {}       {}}
    {b}

    {n s2    s2    {6 11 9} {}    0.46}
    {g s1    s1    {8}      {}    0.84 0.64}
    {n VPWR  VGND  {}       {}}
    {g s1    s1    {8}      {}    1.00 0.65}
    {n Q     Q     {}       {}}
    {b}

    {n rq    rq    {6 10 3} {}    0.46}
    {g rqb   rqb   {7}      {}    0.84 0.64}
    {n VPWR  VGND  {}       {}}
    {g rq    RETN  {10}     {8}   0.42 0.64}
    {n x     rin   {}       {11}  0.46}
    {g ckn   ckn   {4}      {}    0.42 0.64}
    {n rqb   rqb   {7 1}    {}}
    {g ckp   ckp   {5}      {}    0.84 0.42}
    {n rin   x     {11}     {}}
    {g RETN  rq    {8}      {6}   0.84 0.42}
    {n VPWR  x     {}       {}}
    {g RETN  RETN  {8 12}   {}    0.84 0.42}
    {n rqb   VGND  {7}      {}    0.46}
    {b}

    {k pmoshvt nmos}
    {n b2    b2    {7}      {}}
    {g b1    b1    {10p 13} {}    0.42 0.42}
    {n KVDD  VGND  {}       {}}
    {g -     b2    {}       {7}   0    0.42}
    {n s2    x     {9}      {}}
    {g retnb retnb {4}      {}    0.64 0.42}
    {n b1    b1    {13}     {}    0.46}
    {g RETN  RETN  {10p 12} {}    0.42 0.64}
    {n x     s2    {}       {9}}
    {g b2    -     {7}      {}    0.42 0}
    {n KVDD  VGND  {}       {}    0.46}
    {g RETN  RETN  {10p 12} {}    0.42 0.42}
    {n retnb retnb {4}      {}}
}

# signal pins (lane net, track), and the balloon and slave storage nodes
set pins {
    CLK  in   7
    D    in   8
    RETN in   8
    Q    out  10
}
set probes {b1 13 b2 7 s1 8 s2 6}

array set level {
    ptop      4.90
    nbottom   0.56
}

# half sizes of a cut and a gate, and the diffusion beside a contact
set h      [expr {[ivs::rule cut] / 2.0}]
set g      [expr {[ivs::rule gate] / 2.0}]
set endcap [ivs::rule endcap]
set edge   [expr {$h + [ivs::rule diff_side]}]

# ---- helpers -----------------------------------------------------

proc y {track} {
    return [ivs::track $track]
}

# li1 along a lane from y1 to y2
proc lane {x y1 y2} {
    ivs::rect locali [expr {$x - $::h}] [expr {min($y1, $y2)}] [expr {$x + $::h}] [expr {max($y1, $y2)}]
}

# the track numbers of a list, and whether a track is a pin only
proc track_of {entry} {
    return [string trimright $entry p]
}
proc pin_only {entry} {
    return [string match *p $entry]
}

# ---- lane positions ----------------------------------------------
# Step from a node to its neighbours: contacted nodes 0.345 um, plain
# series nodes 0.23 um, or the node's own spacing.
proc step {slot} {
    lassign $slot kind pnet nnet ptracks ntracks spacing
    if {$spacing ne ""} {
        return $spacing
    }
    if {$pnet in {x -} && $nnet in {x -}} {
        return 0.23
    }
    return 0.345
}

set x      $x0
set lanes  {}
set last   ""
set broken 0
foreach slot $slots {
    set kind [lindex $slot 0]
    if {$kind eq "k"} {
        lappend lanes [list $slot 0]
        continue
    }
    if {$kind eq "b"} {
        set broken 1
        continue
    }
    if {$last ne ""} {
        if {$broken} {
            set x [expr {$x + $gap}]
        } elseif {$kind eq "g"} {
            set x [expr {$x + [step $last]}]
        } else {
            set x [expr {$x + [step $slot]}]
        }
    }
    lappend lanes [list $slot $x]
    set broken 0
    if {$kind eq "n"} {
        set last $slot
    }
}
# 0.29 um past the last lane keeps its diffusion 0.135 um and the
# threshold implants 0.38 um off the cell edge
set right [expr {$x + 0.29}]
set sites [expr {int(ceil($right / $::ivs(site_width) - 1e-9))}]
set width [expr {$sites * $::ivs(site_width)}]

# ---- frame -------------------------------------------------------
ivs::begin ivsleep_retdff_1 $sites {CLK D RETN KVDD VDD VGND VPWR Q}
ivs::frame

# ---- diffusion and gates -----------------------------------------
# Each gate's diffusion runs from the node on its left to the node on
# its right, so that a contacted node holds the wider of its two
# neighbours. A "-" side has no device.
proc open_node {net} {
    return [expr {$net ni {x -}}]
}

set count [llength $lanes]
set widths {}
for {set i 0} {$i < $count} {incr i} {
    lappend widths {0 0}
}
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $lanes $i] slot x
    set kind [lindex $slot 0]
    if {$kind eq "k"} {
        lassign $slot - pdevice ndevice
        continue
    }
    if {$kind ne "g"} {
        continue
    }
    lassign $slot - pnet nnet ptracks ntracks pw nw
    set left  [lindex $lanes [expr {$i - 1}] 1]
    set right [lindex $lanes [expr {$i + 1}] 1]
    set lslot [lindex $lanes [expr {$i - 1}] 0]
    set rslot [lindex $lanes [expr {$i + 1}] 0]
    set pbottom [expr {$level(ptop) - $pw}]
    set ntop    [expr {$level(nbottom) + $nw}]
    lassign [lindex $widths [expr {$i - 1}]] lp ln
    lset widths [expr {$i - 1}] [list [expr {max($lp, $pw)}] [expr {max($ln, $nw)}]]
    lassign [lindex $widths [expr {$i + 1}]] rp rn
    lset widths [expr {$i + 1}] [list [expr {max($rp, $pw)}] [expr {max($rn, $nw)}]]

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

    # poly: one strip for a shared gate net, one a side for a split lane
    set ptip [expr {$level(ptop) + $endcap}]
    set ntip [expr {$level(nbottom) - $endcap}]
    if {$pnet eq $nnet} {
        ivs::rect poly [expr {$x - $g}] $ntip [expr {$x + $g}] $ptip
    } else {
        if {$pnet ne "-"} {
            set pc [y [track_of [lindex $ptracks 0]]]
            ivs::rect poly [expr {$x - $g}] [expr {$pc - $h}] [expr {$x + $g}] $ptip
        }
        if {$nnet ne "-"} {
            set nc [y [track_of [lindex $ntracks 0]]]
            ivs::rect poly [expr {$x - $g}] $ntip [expr {$x + $g}] [expr {$nc + $h}]
        }
    }
    # the device types paint over the poly
    if {$pnet ne "-"} {
        ivs::rect $pdevice [expr {$x - $g}] $pbottom [expr {$x + $g}] $level(ptop)
    }
    if {$nnet ne "-"} {
        ivs::rect $ndevice [expr {$x - $g}] $level(nbottom) [expr {$x + $g}] $ntop
    }
}

# ---- gate contacts -----------------------------------------------
# Poly contacts sit on tracks 4 to 11. A track over a strip is reached
# by li1 from the nearest contact of the lane.
set mcons {}
foreach entry $lanes {
    lassign $entry slot x
    if {[lindex $slot 0] ne "g"} {
        continue
    }
    lassign $slot - pnet nnet ptracks ntracks
    foreach net [list $pnet $nnet] tracks [list $ptracks $ntracks] {
        if {$tracks eq ""} {
            continue
        }
        set ys {}
        foreach item $tracks {
            set t [track_of $item]
            if {$t >= 4 && $t <= 11} {
                ivs::polycont $x [y $t] y
                lappend ys [y $t]
            }
        }
        foreach item $tracks {
            set t [track_of $item]
            if {$t > 11} {
                lane $x [tcl::mathfunc::max {*}$ys] [expr {[y $t] + $h}]
            } elseif {$t < 4} {
                lane $x [tcl::mathfunc::min {*}$ys] [expr {[y $t] - $h}]
            }
            if {![pin_only $item]} {
                lappend mcons [list $net $t $x]
            }
        }
    }
}

# ---- node contacts and lanes -------------------------------------
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $lanes $i] slot x
    if {[lindex $slot 0] ne "n"} {
        continue
    }
    lassign $slot - pnet nnet ptracks ntracks
    lassign [lindex $widths $i] pw nw
    set pli {}
    set nli {}
    if {[open_node $pnet]} {
        set ys [ivs::cuts [expr {$level(ptop) - $pw}] $level(ptop)]
        foreach cy $ys {
            ivs::rect pdiffc [expr {$x - $h}] [expr {$cy - $h}] [expr {$x + $h}] [expr {$cy + $h}]
        }
        set pli [list [expr {[lindex $ys 0] - $h}] [expr {[lindex $ys end] + $h}]]
    }
    if {[open_node $nnet]} {
        set ys [ivs::cuts $level(nbottom) [expr {$level(nbottom) + $nw}]]
        foreach cy $ys {
            ivs::rect ndiffc [expr {$x - $h}] [expr {$cy - $h}] [expr {$x + $h}] [expr {$cy + $h}]
        }
        set nli [list [expr {[lindex $ys 0] - $h}] [expr {[lindex $ys end] + $h}]]
    }

    # P side
    switch -- $pnet {
        x - - {}
        VPWR {
            lane $x [expr {[lindex $pli 0] - [ivs::rule li_end]}] $::ivs(site_height)
        }
        KVDD {
            set yk $::ivs(kvdd_centre)
            lane $x [expr {$yk - $h}] [expr {[lindex $pli 1] + [ivs::rule li_end]}]
            ivs::mcon $x $yk x
            ivs::via1 $x $yk x
        }
        default {
            set low  [expr {[lindex $pli 0] - [ivs::rule li_end]}]
            set high [expr {[lindex $pli 1] + [ivs::rule li_end]}]
            if {$pnet eq $nnet} {
                set low [expr {[lindex $nli 0] - [ivs::rule li_end]}]
            }
            foreach t $ptracks {
                set low  [expr {min($low, [y $t] - $h)}]
                set high [expr {max($high, [y $t] + $h)}]
                lappend mcons [list $pnet $t $x]
            }
            lane $x $low $high
        }
    }

    # N side, when not joined to the P side already
    switch -- $nnet {
        x - - {}
        VGND {
            lane $x 0 [expr {[lindex $nli 1] + [ivs::rule li_end]}]
        }
        default {
            if {$nnet ne $pnet} {
                set low  [expr {[lindex $nli 0] - [ivs::rule li_end]}]
                set high [expr {[lindex $nli 1] + [ivs::rule li_end]}]
                foreach t $ntracks {
                    set low  [expr {min($low, [y $t] - $h)}]
                    set high [expr {max($high, [y $t] + $h)}]
                    lappend mcons [list $nnet $t $x]
                }
                lane $x $low $high
            }
        }
    }
}

# ---- met1 tracks -------------------------------------------------
# Each net runs on a track from its leftmost to its rightmost contact.
array set span {}
foreach item $mcons {
    lassign $item net t x
    ivs::mcon $x [y $t] x
    set key "$net,$t"
    if {[info exists span($key)]} {
        lassign $span($key) a b
        set span($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}
foreach key [array names span] {
    lassign [split $key ,] net t
    lassign $span($key) a b
    if {$b > $a} {
        ivs::rect metal1 $a [expr {[y $t] - 0.07}] $b [expr {[y $t] + 0.07}]
    }
}

# ---- pins and probes ---------------------------------------------
# A pin is the li1 of its lane at one track, the first lane of its net
# that reaches there.
proc lane_of {net kinds} {
    foreach entry $::lanes {
        lassign $entry slot x
        if {[lindex $slot 0] in $kinds && $net in [lrange $slot 1 2]} {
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

ivs::finish build/mag
quit -noprompt
