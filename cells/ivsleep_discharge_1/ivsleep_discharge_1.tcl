# ------------------------------------------------------------------
# ivsleep_discharge_1.tcl    VPWR pull-down, long-channel nfet_01v8
# ------------------------------------------------------------------
source build/template/ivsleep_16t.tcl
source template/draw.tcl

# ---- layout table ------------------------------------------------
# The 2 um channel runs along the row. Standing across it, the device
# would need 2.53 um of diffusion between the VGND edge and the N-well
# spacing, where 2.25 um is free. Along the row the diffusion is
# 2.56 um wide, which the 0.135 um edge clearance puts into 7 sites.
set sites  7
set length 2.0
dict set ivs::rules gate  $length
dict set ivs::rules pitch [expr {$length + 0.31}]

array set level {
    nmos_bottom  0.56
    nmos_top     0.98
}

# pin      grid  track
array set pins {
    SLEEP    {3    4}
}

# ---- frame and device --------------------------------------------
ivs::begin ivsleep_discharge_1 $sites {SLEEP KVDD VDD VGND VPWR}
ivs::frame

set width  [expr {$sites * $::ivs(site_width)}]
set height $::ivs(site_height)
set x0     [expr {($width - [ivs::rule pitch]) / 2.0}]
lassign [ivs::strip $x0 $level(nmos_bottom) [list nmos 1 $level(nmos_top)]] columns gates
lassign $columns source drain
set ncuts [ivs::cuts $level(nmos_bottom) $level(nmos_top)]

# ---- source to VGND, drain to VPWR -------------------------------
ivs::strap $source $ncuts 0
ivs::strap $drain  $ncuts $height

# ---- gate contact and SLEEP --------------------------------------
lassign $pins(SLEEP) column track
set xg  [lindex $gates 0]
set yg  [ivs::track $track]
set pad [expr {[ivs::rule cut] / 2.0 + 0.05}]
ivs::rect poly [expr {$xg - $pad}] [expr {$level(nmos_top) + [ivs::rule endcap]}] \
    [expr {$xg + $pad}] $yg
ivs::polycont $xg $yg
ivs::pin SLEEP $column $track in

# ---- substrate and implants --------------------------------------
ivs::substrate $level(nmos_bottom) $level(nmos_top)
ivs::bands

ivs::finish build/mag
quit -noprompt
