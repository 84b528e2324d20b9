namespace eval mux_front {
    # rows: nmos bottoms, INA/INB strap, Y lane, well edge, pmos tops, select tracks
    variable bottom 0.69
    variable strap 1.15
    variable lane 1.68
    variable well [expr {$bottom + 0.75 + 0.34}]
    variable top [expr {$well + 0.18 + 1.0}]
    variable height [dev::q [expr {$top + 1.09}]]
    variable sel_track 2.2
    variable selb_track 2.62
    variable gap 0.6
}

proc mux_front::reflect {axis x} {
    return [expr {2.0 * $axis - $x}]
}

# Transmission gate at x, nmos 4 x 0.5 under pmos 4 x 1, each column joined from bottom to top: even columns
# to the strap, odd ones to the lane. The nmos gate rises along its pad line to its track, the pmos gate comes
# down to its track 0.46 further out.
proc mux_front::gate {x nmos_track pmos_track} {
    variable bottom
    variable strap
    variable lane
    variable top
    variable sel_track
    variable selb_track
    dev::mos nlvt $x $bottom 0.5 0.15 4 $bottom [expr {$bottom + 0.5}]
    set p [dev::mos p $x [expr {$top - 1.0}] 1.0 0.15 4 [expr {$top - 1.0}] $top]
    set columns [dict get $p columns]
    for {set i 0} {$i < 5} {incr i} {
        set cx [lindex $columns $i]
        dev::rect m1 [expr {$cx - 0.115}] $bottom [expr {$cx + 0.115}] $top
        if {$i % 2 == 0} {
            dev::via1 $cx $strap
        } else {
            dev::via1 $cx $lane
        }
    }

    # Both lines cross both tracks with a via landing at each, whichever track they take, so that the two
    # sides keep the same metal1 next to INA and INB.
    set low [expr {min($sel_track, $selb_track)}]
    set high [expr {max($sel_track, $selb_track)}]
    dev::rect m1 [expr {$x - 0.39}] [expr {$bottom + 0.6}] [expr {$x - 0.16}] $high
    dev::rect m1 [expr {$x - 0.85}] [expr {$top + 0.1}] [expr {$x - 0.16}] [expr {$top + 0.33}]
    dev::rect m1 [expr {$x - 0.85}] $low [expr {$x - 0.62}] [expr {$top + 0.33}]
    foreach line_x [list [expr {$x - 0.275}] [expr {$x - 0.735}]] {
        foreach track [list $low $high] {
            dev::rect m1 [expr {$line_x - 0.16}] [expr {$track - 0.13}] [expr {$line_x + 0.16}] [expr {$track + 0.13}]
        }
    }
    dev::via1 [expr {$x - 0.275}] $nmos_track
    dev::via1 [expr {$x - 0.735}] $pmos_track
    return $columns
}

# Inverter or dummy load at x: nmos nf x wn on the bottom line, pmos 3 x 1 from the top line, gates joined in
# poly. An inverter brings its drains to the lane, a load ties every column to its rail.
proc mux_front::pair {x kind wn nf load} {
    variable bottom
    variable lane
    variable top
    variable height
    set n [dev::mos $kind $x $bottom $wn 0.15 $nf 0.24 [expr {$load ? $bottom + $wn : $lane + 0.115}]]
    set yp [expr {$top - 1.0}]
    set p [dev::mos p $x $yp 1.0 0.15 3 $yp $top]
    set columns [dict get $p columns]
    for {set i 0} {$i < 4} {incr i} {
        set cx [lindex $columns $i]
        if {$i % 2 == 0 || $load} {
            dev::rect m1 [expr {$cx - 0.115}] [expr {$top - 0.1}] [expr {$cx + 0.115}] [expr {$height - 0.24}]
        } else {
            dev::rect m1 [expr {$cx - 0.115}] [expr {$lane - 0.1}] [expr {$cx + 0.115}] [expr {$yp + 0.1}]
        }
    }
    if {$load} {
        foreach cx [lindex [dict get $n columns] 1] {
            dev::rect m1 [expr {$cx - 0.115}] 0.24 [expr {$cx + 0.115}] [expr {$bottom + 0.1}]
        }
    } else {
        dev::rect m1 [expr {[lindex $columns 1] - 0.115}] [expr {$lane - 0.1}] \
            [expr {[lindex $columns 3] + 0.115}] [expr {$lane + 0.13}]
    }
    for {set i 0} {$i < min($nf, 3)} {incr i} {
        set gx [expr {$x + 0.29 + $i * 0.44}]
        dev::rect poly $gx [expr {$bottom + $wn + 0.3}] [expr {$gx + 0.15}] [expr {$yp - 0.05}]
    }
    return [dict create n [dict get $n columns] p $columns]
}

# Input from a bottom pin: metal2 up to a via at 0.75 (below the strap), metal1 on along the pad line.
proc mux_front::input {name x top_y} {
    set pad_x [expr {$x - 0.275}]
    dev::rect m2 [expr {$pad_x - 0.15}] 0 [expr {$pad_x + 0.15}] 0.88
    dev::label $name m2 [expr {$pad_x - 0.15}] 0 [expr {$pad_x + 0.15}] 0.88
    dev::via1 $pad_x 0.75
    dev::rect m1 [expr {$x - 0.39}] 0.62 [expr {$x - 0.16}] $top_y
    return $pad_x
}

# positions from the axis out
proc mux_front::places {axis y_wire} {
    variable gap
    set pass_x [expr {$axis + 1.0}]
    set dummy_x [expr {$pass_x + 4.0}]
    set inverter_x [expr {$dummy_x + 2.05 + $gap + 0.44}]
    set load_x [expr {$inverter_x + 1.61 + $gap + 0.44}]
    set dummy_left [expr {$dummy_x + 0.585 - 0.16}]
    set dummy_right [expr {$dummy_left + $y_wire}]
    return [dict create pass_x $pass_x dummy_x $dummy_x inverter_x $inverter_x load_x $load_x \
        dummy_left $dummy_left dummy_right $dummy_right end [expr {max($dummy_right, $load_x + 1.61)}]]
}

# One side, drawn as B's to the right of the axis; A's is its mirror image. From the axis out: the pass gate
# into Y (mirrored, its gate lines outside so that Y stays short), the dummy gate, the input inverter and the
# dummy stage input. The dummy output's wire is as long as Y's lane and pin together.
proc mux_front::side {axis in out dummy pass_nmos pass_pmos dummy_nmos dummy_pmos y_wire} {
    variable bottom
    variable strap
    variable lane
    set place [places $axis $y_wire]
    dict with place {}

    set centre [expr {$pass_x + 1.025}]
    dev::mirror $centre {
        set local [gate $pass_x $pass_nmos $pass_pmos]
    }
    set pass_columns {}
    foreach column $local {
        lappend pass_columns [reflect $centre $column]
    }
    gate $dummy_x $dummy_nmos $dummy_pmos
    set inverter [pair $inverter_x n 0.75 2 0]
    pair $load_x nlvt 0.75 2 1

    # input and output of the inverter
    set in_x [input $in $inverter_x [expr {$bottom + 0.75 + 0.3}]]
    set inverter_out [lindex [dict get $inverter n] 1]
    dev::via1 $inverter_out $strap
    set strap_left [expr {[lindex $pass_columns 4] - 0.16}]
    set strap_right [expr {$inverter_out + 0.16}]
    dev::rect m2 $strap_left [expr {$strap - 0.13}] $strap_right [expr {$strap + 0.13}]
    set out_x [dev::q [expr {($strap_left + $strap_right) / 2.0}]]
    dev::rect m2 [expr {$out_x - 0.15}] 0 [expr {$out_x + 0.15}] [expr {$strap - 0.13}]
    dev::label $out m2 [expr {$out_x - 0.15}] 0 [expr {$out_x + 0.15}] [expr {$strap - 0.13}]

    # dummy output to the dummy stage input
    set load_pad [expr {$load_x - 0.275}]
    dev::via1 $load_pad $lane
    dev::rect m2 $dummy_left [expr {$lane - 0.13}] $dummy_right [expr {$lane + 0.13}]
    dev::name $dummy m2 $dummy_left [expr {$lane - 0.13}] $dummy_right [expr {$lane + 0.13}]

    return [dict create y_outer [expr {[lindex $pass_columns 1] + 0.16}] dummy_pad [expr {$dummy_x - 0.275}] \
        in $in_x out $out_x]
}

proc mux_front::draw {name} {
    variable bottom
    variable strap
    variable lane
    variable well
    variable top
    variable height
    variable sel_track
    variable selb_track
    cellname create $name
    load $name

    # Y's wire: the lane out to the outer columns and the pin below it
    set y_half [expr {1.0 + 2.05 - 0.145 - 0.44 + 0.16}]
    set y_wire [expr {2.0 * $y_half + $lane - 0.13}]
    set half [expr {[dict get [places 0 $y_wire] end] + 0.7}]
    set axis [dev::q $half]
    set width [dev::q [expr {2.0 * $half}]]

    set b [side $axis B INB YDB $selb_track $sel_track $sel_track $selb_track $y_wire]
    dev::mirror $axis {
        set a [side $axis A INA YDA $sel_track $selb_track $selb_track $sel_track $y_wire]
    }

    # select inverter on the axis
    set select_x [expr {$axis - 0.365}]
    dev::mos n $select_x $bottom 0.42 0.15 1 0.24 [expr {$lane + 0.115}]
    set select_pmos [dev::mos p $select_x [expr {$top - 0.84}] 0.84 0.15 1 [expr {$top - 0.84}] $top]
    lassign [dict get $select_pmos columns] source drain
    dev::rect m1 [expr {$source - 0.115}] [expr {$top - 0.1}] [expr {$source + 0.115}] [expr {$height - 0.24}]
    dev::rect m1 [expr {$drain - 0.115}] [expr {$lane - 0.115}] [expr {$drain + 0.115}] [expr {$top - 0.74}]
    dev::rect poly [expr {$select_x + 0.29}] [expr {$bottom + 0.42 + 0.3}] [expr {$select_x + 0.44}] \
        [expr {$top - 0.89}]
    set sel_x [input SEL $select_x $sel_track]
    dev::via1 $sel_x $sel_track
    dev::via1 $drain $selb_track

    # selb repeats SEL's line on the other side of the axis, so that INA and INB see the same metal1
    set selb_x [reflect $axis $sel_x]
    dev::rect m1 [expr {$selb_x - 0.115}] 0.62 [expr {$selb_x + 0.115}] [expr {$sel_track + 0.13}]
    foreach y [list 0.75 $sel_track] {
        dev::rect m1 [expr {$selb_x - 0.16}] [expr {$y - 0.13}] [expr {$selb_x + 0.16}] [expr {$y + 0.13}]
    }
    dev::rect m1 $drain $bottom $selb_x [expr {$bottom + 0.23}]

    # tracks
    set track_end [expr {[dict get $b dummy_pad] + 0.16}]
    foreach track [list $sel_track $selb_track] {
        dev::rect m2 [reflect $axis $track_end] [expr {$track - 0.13}] $track_end [expr {$track + 0.13}]
    }
    dev::name selb m2 [reflect $axis $track_end] [expr {$selb_track - 0.13}] $track_end [expr {$selb_track + 0.13}]

    # Y: the lane across the axis and the pin on it
    set y_end [dict get $b y_outer]
    dev::rect m2 [reflect $axis $y_end] [expr {$lane - 0.13}] $y_end [expr {$lane + 0.13}]
    dev::rect m2 [expr {$axis - 0.15}] 0 [expr {$axis + 0.15}] [expr {$lane + 0.13}]
    dev::label Y m2 [expr {$axis - 0.15}] 0 [expr {$axis + 0.15}] [expr {$lane + 0.13}]

    # wells, taps and rails
    dev::rect nwell 0 $well $width $height
    dev::tap p 0.7 0.13 [expr {$width - 0.7}]
    dev::tap n 0.7 [expr {$height - 0.47}] [expr {$width - 0.7}]
    dev::rect m1 0 0 $width 0.48
    dev::rect m1 0 [expr {$height - 0.48}] $width $height
    dev::label VSS m1 0 0 $width 0.48
    dev::label VDD m1 0 [expr {$height - 0.48}] $width $height

    set input_pin [dev::q 0.44]
    set strap_pin [dev::q [expr {($strap - 0.13) / 2.0}]]
    return [dict create width $width height $height pins [dict create \
        A [list [dev::q [reflect $axis [dict get $a in]]] $input_pin metal2] \
        B [list [dev::q [dict get $b in]] $input_pin metal2] \
        SEL [list [dev::q $sel_x] $input_pin metal2] \
        Y [list [dev::q $axis] [dev::q [expr {($lane + 0.13) / 2.0}]] metal2] \
        INA [list [dev::q [reflect $axis [dict get $a out]]] $strap_pin metal2] \
        INB [list [dev::q [dict get $b out]] $strap_pin metal2]]]
}
