# ------------------------------------------------------------------
# pdn.tcl    power grid of ivsleep rows: rails, met4 straps, always-on straps
# ------------------------------------------------------------------
# Source after platform/settings.tcl and platform/global_connect.tcl.

# ---- always-on straps --------------------------------------------
# pdngen removes straps that reach none of its own shapes, and the VDD
# and KVDD stripes belong to the cells, so these straps are drawn here.
# Each crosses every stripe of its net with a stack of via2 and via3
# cuts under a met3 plate the size of the crossing, and carries a pin.
proc always_on_straps {nets} {
    global strap_width strap_pitch strap_offset strap_step
    set block [ord::get_db_block]
    set tech  [[ord::get_db] getTech]
    set met3  [$tech findLayer met3]
    set met4  [$tech findLayer met4]
    set via2  [$tech findVia M2M3_PR]
    set via3  [$tech findVia M3M4_PR]
    set core  [$block getCoreArea]
    set cut   [ord::microns_to_dbu 0.40]
    set inset [ord::microns_to_dbu 0.165]
    set width [ord::microns_to_dbu $strap_width]
    set pitch [ord::microns_to_dbu $strap_pitch]
    set step  [ord::microns_to_dbu $strap_step]
    set height [ord::microns_to_dbu $::ivs(site_height)]
    set count 0

    foreach net $nets slot {2 3} {
        set dbnet [$block findNet $net]
        if {$dbnet eq "NULL"} { error "no net $net" }
        set key    [string tolower $net]
        set centre [ord::microns_to_dbu $::ivs(${key}_centre)]
        set half   [ord::microns_to_dbu [expr {$::ivs(${key}_width) / 2.0}]]
        set swire  [odb::dbSWire_create $dbnet ROUTED]
        set bterm  [odb::dbBTerm_create $dbnet $net]
        $bterm setSigType POWER
        $bterm setIoType INOUT
        $bterm setSpecial

        set x1 [expr {[$core xMin] + [ord::microns_to_dbu $strap_offset] + $slot * $step}]
        while {$x1 + $width <= [$core xMax]} {
            set x2 [expr {$x1 + $width}]
            odb::dbSBox_create $swire $met4 $x1 [$core yMin] $x2 [$core yMax] STRIPE
            set pin [odb::dbBPin_create $bterm]
            odb::dbBox_create $pin $met4 $x1 [$core yMin] $x2 [$core yMax]
            $pin setPlacementStatus FIRM

            foreach row [$block getRows] {
                set bottom [[$row getBBox] yMin]
                set y [expr {[$row getOrient] eq "R0" ? $bottom + $centre : $bottom + $height - $centre}]
                odb::dbSBox_create $swire $met3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] STRIPE
                set xc [expr {($x1 + $x2) / 2}]
                set n  [expr {(($x2 - $x1) / 2 - $inset) / $cut}]
                for {set k [expr {-$n}]} {$k <= $n} {incr k} {
                    odb::dbSBox_create $swire $via2 [expr {$xc + $k * $cut}] $y STRIPE
                    odb::dbSBox_create $swire $via3 [expr {$xc + $k * $cut}] $y STRIPE
                    incr count
                }
            }
            incr x1 $pitch
        }
    }
    puts "flow: $count via2 and via3 stacks to the VDD and KVDD stripes"
}

# ---- rails and straps -------------------------------------------
# VPWR and VGND run as met1 followpins along the rails, with met4
# straps and via stacks that pdngen draws; VPWR stacks land in the
# met2-free band around the rail. Each strap group holds VGND, VPWR,
# VDD and KVDD in that order, strap_step apart.
set_voltage_domain -name CORE -power VPWR -ground VGND -secondary_power {VDD KVDD}
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width $::ivs(rail_width) -followpins
add_pdn_stripe -grid grid -layer met4 -width $strap_width -pitch $strap_pitch \
    -offset $strap_offset -spacing [expr {$strap_step - $strap_width}] \
    -starts_with GROUND -nets {VGND VPWR}
add_pdn_connect -grid grid -layers {met1 met4}
pdngen
always_on_straps {VDD KVDD}
