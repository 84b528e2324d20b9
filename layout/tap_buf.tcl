namespace eval tap_buf {
    # rows: nmos bottoms, drain lane, well edge, pmos tops
    variable bottom 0.69
    variable lane_low [expr {$bottom + 0.8 + 0.14}]
    variable lane_high [expr {$lane_low + 0.23}]
    variable well [expr {$bottom + 0.8 + 0.34}]
    variable top [expr {$well + 0.18 + 1.2}]
    variable height [dev::q [expr {$top + 1.09}]]
}

# Inverter at x: nmos standing on the bottom row, pmos hanging from the top row, gates joined in poly, drains
# on the lane.
proc tap_buf::inverter {x l wn nfn wp nfp {to_lane 1}} {
    variable bottom
    variable lane_low
    variable lane_high
    variable top
    variable height
    set n [dev::mos n $x $bottom $wn $l $nfn 0.24 $lane_high]
    set yp [expr {$top - $wp}]
    set p [dev::mos p $x $yp $wp $l $nfp $yp $top]

    # pmos sources up, drains down
    set columns [dict get $p columns]
    for {set i 0} {$i < [llength $columns]} {incr i} {
        set cx [lindex $columns $i]
        if {$i % 2 == 0} {
            dev::rect m1 [expr {$cx - 0.115}] [expr {$top - 0.1}] [expr {$cx + 0.115}] [expr {$height - 0.24}]
        } else {
            dev::rect m1 [expr {$cx - 0.115}] $lane_low [expr {$cx + 0.115}] [expr {$yp + 0.1}]
        }
    }
    if {$nfp > 2} {
        dev::rect m1 [expr {[lindex $columns 1] - 0.115}] $lane_low [expr {[lindex $columns end] + 0.115}] $lane_high
    }

    # gates
    for {set i 0} {$i < min($nfn, $nfp)} {incr i} {
        set gx [expr {$x + 0.29 + $i * ($l + 0.29)}]
        dev::rect poly $gx [expr {$bottom + $wn + 0.3}] [expr {$gx + $l}] [expr {$yp - 0.05}]
    }
    if {$to_lane} {
        dev::rect m1 [expr {$x - 0.39}] [expr {$bottom + $wn + 0.1}] [expr {$x - 0.16}] $lane_high
    }
    return [dict create out [lindex $columns 1] pad [expr {$x - 0.275}] gate [dict get $p gate] \
        end [expr {$x + max([dict get $n length], [dict get $p length])}]]
}

# Takes away the gate strip and pad that dev::mos draws beside a one-finger nmos at x, whose gate is then
# driven through the pmos's poly only. On the input inverter they would add 0.2 fF to the stage output.
proc tap_buf::unpad {x wn} {
    variable bottom
    set strip [expr {$bottom + $wn + 0.15}]
    box values [dev::q [expr {$x - 0.5}]]um [dev::q [expr {$strip - 0.1}]]um [dev::q [expr {$x - 0.1}]]um \
        [dev::q [expr {$strip + 0.4}]]um
    foreach layer {poly polycont li viali m1} {
        erase $layer
    }
    box values [dev::q [expr {$x - 0.1}]]um [dev::q $strip]um [dev::q [expr {$x + 0.29}]]um \
        [dev::q [expr {$strip + 0.27}]]um
    erase poly
}

# Output to the next inverter's pad along the lane.
proc tap_buf::bridge {from to net} {
    variable lane_low
    variable lane_high
    dev::rect m1 [expr {$from - 0.115}] $lane_low [expr {$to + 0.115}] $lane_high
    dev::name $net m1 [expr {$from - 0.115}] $lane_low [expr {$to + 0.115}] $lane_high
}

proc tap_buf::pin {name x} {
    variable lane_low
    variable lane_high
    set y [expr {($lane_low + $lane_high) / 2.0}]
    dev::via1 $x $y
    dev::rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$y + 0.13}]
    dev::label $name m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$y + 0.13}]
}

proc tap_buf::draw {name} {
    variable well
    variable height
    variable lane_low
    variable lane_high
    set pitch 0.6
    cellname create $name
    load $name
    set x1 [dev::q [expr {0.7 + 2 * 0.69 + 0.805 + $pitch + 1.61}]]

    # input inverter and the out path
    set inv1 [inverter $x1 0.15 0.52 1 0.99 1 0]
    unpad $x1 0.52
    set p [inverter [expr {[dict get $inv1 end] + $pitch}] 0.16 0.43 1 0.75 1]
    set q [inverter [expr {[dict get $p end] + $pitch}] 0.15 0.65 1 1.16 1]
    set d [inverter [expr {[dict get $q end] + $pitch}] 0.15 0.525 2 0.87 2]
    bridge [dict get $inv1 out] [dict get $p pad] X
    bridge [dict get $p out] [dict get $q pad] NP
    bridge [dict get $q out] [dict get $d pad] NQ
    set out_x [dict get $d out]
    pin OUT $out_x
    set width [dev::q [expr {[dict get $d end] + 0.7}]]

    # outb path, mirrored to the left of the input inverter's pad
    set axis [expr {$x1 - 0.69}]
    dev::mirror $axis {
        set a [inverter $x1 0.225 0.42 1 1.19 1]
        set b [inverter [expr {[dict get $a end] + $pitch}] 0.15 0.8 2 1.2 3]
        bridge [dict get $a out] [dict get $b pad] NA
        pin OUTB [dict get $b out]
    }
    set outb_x [expr {2.0 * $axis - [dict get $b out]}]
    set a_pad [expr {2.0 * $axis - [dict get $a pad]}]

    # X: the input inverter's output to both paths
    set lane_y [expr {($lane_low + $lane_high) / 2.0}]
    dev::via1 [dict get $inv1 out] $lane_y
    dev::via1 $a_pad $lane_y
    dev::rect m2 [expr {$a_pad - 0.16}] [expr {$lane_y - 0.13}] [expr {[dict get $inv1 out] + 0.16}] [expr {$lane_y + 0.13}]

    # IN from the top edge onto the input inverter's pmos gate pad
    lassign [dict get $inv1 gate] in_x in_y
    dev::via1 $in_x $in_y
    dev::rect m2 [expr {$in_x - 0.15}] [expr {$in_y - 0.13}] [expr {$in_x + 0.15}] $height
    dev::label IN m2 [expr {$in_x - 0.15}] [expr {$in_y - 0.13}] [expr {$in_x + 0.15}] $height

    # wells, taps and rails
    dev::frame $width $height $well

    set pin_top [expr {$lane_y + 0.13}]
    return [dict create width $width height $height pins [dict create \
        IN [list [dev::q $in_x] [dev::q [expr {($in_y - 0.13 + $height) / 2.0}]] metal2] \
        OUT [list [dev::q $out_x] [dev::q [expr {$pin_top / 2.0}]] metal2] \
        OUTB [list [dev::q $outb_x] [dev::q [expr {$pin_top / 2.0}]] metal2]]]
}
