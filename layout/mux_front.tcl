namespace eval mux_front {
    # rows: nmos bottoms, the pass gates' nmos top, pmos bottoms, height
    variable yn 1.15
    variable tn [expr {$yn + 2.0}]
    variable yp [expr {$tn + 3.51}]
    variable height 11.5

    # gate tracks above the pass gates' nmos: selb, SEL, selb
    variable track [dict create lower [expr {$tn + 1.325}] mid [expr {$tn + 1.755}] upper [expr {$tn + 2.185}]]

    # columns from the axis out, B's side
    variable inverter 1.47
    variable load 2.5
    variable select 3.53
    # The left margin keeps A's pin 3.6 um from the edge. The line places its reference tap by A's pin, and a
    # tap further left would meet the dummy tap loads beside the multiplexer.
    variable half_left [expr {max($select + 0.66 + 0.7, $inverter + 0.1 + 3.6)}]
    variable half_right [expr {$load + 0.585 + 0.7}]
}

# Source/drain column at x over a diffusion from y1 to y2: contacts and li, and metal1 the diffusion's height
# unless the column is li only.
proc mux_front::column {kind x y1 y2 metal} {
    lassign [dev::types $kind] diff contact
    set c1 [expr {$x - 0.085}]
    set c2 [expr {$x + 0.085}]
    dev::rect $contact $c1 [expr {$y1 + 0.06}] $c2 [expr {$y2 - 0.06}]
    dev::rect li $c1 [expr {$y1 - 0.02}] $c2 [expr {$y2 + 0.02}]
    if {$metal} {
        dev::rect viali $c1 [expr {$y1 + 0.06}] $c2 [expr {$y2 - 0.06}]
        dev::rect m1 [expr {$c1 - 0.03}] $y1 [expr {$c2 + 0.03}] $y2
    }
}

# Single-finger transistors in one diffusion from y to y + w: columns at the given x, a gate centred
# between each pair; the gate poly reaches 0.13 past both diffusion edges. Metal: 1 or 0 per column (li only).
proc mux_front::row {kind columns y w metal} {
    lassign [dev::types $kind] diff contact channel
    set y2 [expr {$y + $w}]
    dev::rect $diff [expr {[lindex $columns 0] - 0.145}] $y [expr {[lindex $columns end] + 0.145}] $y2
    foreach a [lrange $columns 0 end-1] b [lrange $columns 1 end] {
        set g [expr {($a + $b) / 2.0}]
        dev::rect poly [expr {$g - 0.075}] [expr {$y - 0.13}] [expr {$g + 0.075}] [expr {$y2 + 0.13}]
        dev::rect $channel [expr {$g - 0.075}] $y [expr {$g + 0.075}] $y2
    }
    foreach x $columns m $metal {
        column $kind $x $y $y2 $m
    }
}

# Poly contact centred at (x, y) with its li, 0.27 wide and 0.33 tall; with m1, also the li-metal1 cut.
proc mux_front::poly_contact {x y {m1 0}} {
    dev::rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    dev::rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    dev::rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    if {$m1} {
        dev::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# Via1 with its long enclosure vertical, for columns at the 0.44 pitch; with li, on a li-only column.
proc mux_front::via {x y {li 0}} {
    if {$li} {
        dev::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    dev::rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    dev::rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    dev::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Inverter with its drain column at x, gate at x + 0.22 and source at x + 0.44; the input contact sits below
# the nmos, drawn toward the drain to clear the source's li down to the tap. Returns the input's x.
proc mux_front::inverter {x wn wp drain_metal} {
    variable yn
    variable yp
    variable height
    set s [expr {$x + 0.44}]
    set g [expr {$x + 0.22}]
    row n [list $x $s] $yn $wn [list $drain_metal 1]
    row p [list $x $s] $yp $wp [list $drain_metal 1]
    dev::rect poly [expr {$g - 0.075}] [expr {$yn + $wn}] [expr {$g + 0.075}] $yp

    # Li over the gate's run between the rows, contacted at both ends. In poly alone the 4 um run would put
    # about 1.3 kohm before the pmos gate.
    foreach cy [list [expr {$yn + $wn + 0.4}] [expr {$yp - 0.4}]] {
        poly_contact $g $cy
    }
    dev::rect li [expr {$g - 0.085}] [expr {$yn + $wn + 0.4}] [expr {$g + 0.085}] [expr {$yp - 0.4}]

    dev::rect li [expr {$s - 0.085}] 0.31 [expr {$s + 0.215}] [expr {$yn + 0.06}]
    dev::rect m1 [expr {$s - 0.115}] [expr {$yp + $wp}] [expr {$s + 0.115}] [expr {$height - 0.24}]

    set in_x [expr {$g - 0.12}]
    poly_contact $in_x 0.785 1
    dev::rect poly [expr {$g - 0.075}] 0.785 [expr {$g + 0.075}] $yn
    via $in_x 0.785
    return $in_x
}

# One side, drawn as B's to the right of the axis; A's is its mirror image. The gates dict names each gate's
# net by row and position (inner beside Y, outer beside the dummy output). A li riser takes each gate to its
# track, selb to the lower track from the nmos and to the upper one from the pmos, SEL to the middle one.
proc mux_front::side {axis in out dummy gates} {
    variable yn
    variable tn
    variable yp
    variable height
    variable track
    variable inverter
    variable load
    variable half_right
    set y_x $axis
    set in_tg [expr {$axis + 0.44}]
    set dummy_x [expr {$axis + 0.88}]

    # pass gate and dummy gate in one diffusion, sharing the input's column
    row nlvt [list $y_x $in_tg $dummy_x] $yn 2.0 {0 0 0}
    row p [list $y_x $in_tg $dummy_x] $yp 4.0 {0 0 0}

    foreach {position offset} {inner 0.24 outer 0.66} {
        set x [expr {$axis + $offset}]
        set g [expr {$axis + ($position eq "inner" ? 0.22 : 0.66)}]
        set ny [expr {$tn + ($position eq "inner" ? 0.365 : 0.905)}]
        set py [expr {$tn + ($position eq "inner" ? 3.145 : 2.605)}]
        dev::rect poly [expr {$g - 0.075}] [expr {$tn + 0.13}] [expr {$g + 0.075}] $ny
        dev::rect poly [expr {$g - 0.075}] $py [expr {$g + 0.075}] [expr {$yp - 0.13}]
        poly_contact $x $ny
        poly_contact $x $py
        set n_track [expr {[dict get $gates n $position] eq "SEL" ? "mid" : "lower"}]
        set p_track [expr {[dict get $gates p $position] eq "SEL" ? "mid" : "upper"}]
        set nt [dict get $track $n_track]
        set pt [dict get $track $p_track]
        dev::rect li [expr {$x - 0.085}] $ny [expr {$x + 0.085}] [expr {$nt + 0.115}]
        dev::rect li [expr {$x - 0.085}] [expr {$pt - 0.115}] [expr {$x + 0.085}] $py
        foreach t [list $nt $pt] {
            dev::rect viali [expr {$x - 0.085}] [expr {$t - 0.085}] [expr {$x + 0.085}] [expr {$t + 0.085}]
        }
    }

    # input inverter
    set in_x [inverter [expr {$axis + $inverter}] 1.5 3.0 0]
    dev::rect m2 [expr {$in_x - 0.15}] 0 [expr {$in_x + 0.15}] 0.945
    dev::label $in m2 [expr {$in_x - 0.15}] 0 [expr {$in_x + 0.15}] 0.945

    # inverter output: straps across the dummy column at the middle of both rows, the riser on the inverter's
    # drain
    set drain [expr {$axis + $inverter}]
    set ys [expr {$yn + 1.0}]
    set yps [expr {$yp + 2.0}]
    foreach y [list $ys $yps] {
        via $in_tg $y 1
        via $drain $y 1
        dev::rect m2 [expr {$in_tg - 0.13}] [expr {$y - 0.13}] [expr {$drain + 0.13}] [expr {$y + 0.13}]
    }
    dev::rect m2 [expr {$drain - 0.07}] $ys [expr {$drain + 0.07}] $yps
    set out_x [expr {$axis + 0.95}]
    dev::rect m2 [expr {$out_x - 0.15}] 0 [expr {$out_x + 0.15}] [expr {$ys + 0.13}]
    dev::label $out m2 [expr {$out_x - 0.15}] 0 [expr {$out_x + 0.15}] [expr {$ys + 0.13}]

    # dummy output: riser between the rows, and metal1 out to the dummy stage input's gate
    via $dummy_x [expr {$tn - 0.16}] 1
    via $dummy_x [expr {$yp + 0.16}] 1
    dev::rect m2 [expr {$dummy_x - 0.07}] [expr {$tn - 0.16}] [expr {$dummy_x + 0.07}] [expr {$yp + 0.16}]
    dev::name $dummy m2 [expr {$dummy_x - 0.07}] [expr {$tn - 0.16}] [expr {$dummy_x + 0.07}] [expr {$yp + 0.16}]
    set yd [expr {$tn + 0.915}]
    dev::via1 $dummy_x $yd

    # dummy stage input: gate on the dummy output, both columns on the rails
    set l1 [expr {$axis + $load}]
    set l2 [expr {$l1 + 0.44}]
    set lg [expr {$l1 + 0.22}]
    row nlvt [list $l1 $l2] $yn 1.5 {1 1}
    row p [list $l1 $l2] $yp 3.0 {1 1}
    dev::rect poly [expr {$lg - 0.075}] [expr {$yn + 1.5}] [expr {$lg + 0.075}] $yp
    poly_contact $lg $yd 1
    dev::rect m1 [expr {$dummy_x - 0.16}] [expr {$yd - 0.115}] [expr {$lg + 0.145}] [expr {$yd + 0.115}]
    # A poly plate between the rows and a metal2 plate over the dummy stage input add to the dummy output; the
    # plate runs down to the tile's edge, where the line takes the dummy output into its channel beside Y's track.
    set x1 [expr {$axis + $inverter + 0.82}]
    set x2 [expr {$axis + $half_right - 0.7}]
    dev::rect poly $x1 [expr {$tn + 0.2}] $x2 [expr {$yp - 0.2}]
    dev::rect m2 [expr {$x1 + 0.5}] 0 $x2 [expr {$yp + 3.0}]
    dev::via1 [expr {$l1 + 0.2}] $yd
    foreach x [list $l1 $l2] {
        dev::rect li [expr {$x - 0.085}] 0.31 [expr {$x + 0.085}] [expr {$yn + 0.06}]
        dev::rect m1 [expr {$x - 0.115}] [expr {$yp + 3.0}] [expr {$x + 0.115}] [expr {$height - 0.24}]
    }
    return [dict create in $in_x out $out_x dummy [expr {($x1 + 0.5 + $x2) / 2.0}]]
}

proc mux_front::draw {name} {
    variable yn
    variable tn
    variable yp
    variable height
    variable track
    variable select
    variable half_left
    variable half_right
    cellname create $name
    load $name

    set axis [dev::q $half_left]
    set width [dev::q [expr {$half_left + $half_right}]]

    set b [side $axis B INB YDB {n {inner selb outer SEL} p {inner SEL outer selb}}]
    dev::mirror $axis {
        set a [side $axis A INA YDA {n {inner SEL outer selb} p {inner selb outer SEL}}]
    }

    # Y's metal2 runs from its pin over the nmos column, taken at both ends, to the pmos column's foot. The
    # pmos column's li carries its current to the foot (about 100 ohm), which costs less delay than metal2
    # along the column would in capacitance.
    foreach y [list [expr {$yn + 0.16}] [expr {$tn - 0.16}] [expr {$yp + 0.16}]] {
        via $axis $y 1
    }
    dev::rect m2 [expr {$axis - 0.07}] [expr {$yn + 0.16}] [expr {$axis + 0.07}] [expr {$yp + 0.16}]
    dev::rect m2 [expr {$axis - 0.15}] 0 [expr {$axis + 0.15}] [expr {$yn + 0.32}]
    dev::label Y m2 [expr {$axis - 0.15}] 0 [expr {$axis + 0.15}] [expr {$yn + 0.32}]

    # select inverter, left of A's dummy stage input; its output rises across the tracks
    dev::mirror $axis {
        set sel_x [inverter [expr {$axis + $select}] 1.89 3.78 1]
        set drain [expr {$axis + $select}]
        via $drain [expr {$yn + 0.21}]
        via $drain [expr {$yp + 0.16}]
        dev::rect m2 [expr {$drain - 0.07}] [expr {$yn + 0.21}] [expr {$drain + 0.07}] [expr {$yp + 0.16}]
        dev::via1 $drain [dict get $track lower]
        dev::via1 $drain [dict get $track upper]
        poly_contact [expr {$drain + 0.22}] [dict get $track mid] 1
        dev::rect m2 [expr {$sel_x - 0.15}] 0 [expr {$sel_x + 0.15}] 0.945
        dev::label SEL m2 [expr {$sel_x - 0.15}] 0 [expr {$sel_x + 0.15}] 0.945
    }
    set sel_x [expr {2.0 * $axis - $sel_x}]

    # The tracks run as far on both sides of the axis as the loads, so that INA and INB cross the same metal.
    set left [expr {$axis - $select - 0.37}]
    set right [expr {$axis + $half_right - 0.7}]
    foreach t {lower mid upper} {
        set y [dict get $track $t]
        dev::rect m1 $left [expr {$y - 0.115}] $right [expr {$y + 0.115}]
    }
    set y [dict get $track lower]
    dev::name selb m1 $left [expr {$y - 0.115}] $right [expr {$y + 0.115}]

    # wells, taps and rails
    dev::frame $width $height [expr {$tn + 1.5}]

    set input_pin [dev::q 0.4725]
    set out_pin [dev::q [expr {($yn + 1.13) / 2.0}]]
    return [dict create width $width height [dev::q $height] pins [dict create \
        A [list [dev::q [expr {2.0 * $axis - [dict get $a in]}]] $input_pin metal2] \
        B [list [dev::q [dict get $b in]] $input_pin metal2] \
        SEL [list [dev::q $sel_x] $input_pin metal2] \
        Y [list [dev::q $axis] [dev::q [expr {($yn + 0.32) / 2.0}]] metal2] \
        INA [list [dev::q [expr {2.0 * $axis - [dict get $a out]}]] $out_pin metal2] \
        INB [list [dev::q [dict get $b out]] $out_pin metal2] \
        YDA [list [dev::q [expr {2.0 * $axis - [dict get $a dummy]}]] $input_pin metal2] \
        YDB [list [dev::q [dict get $b dummy]] $input_pin metal2]]]
}
