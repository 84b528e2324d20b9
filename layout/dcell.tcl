namespace eval dcell {
    variable width 16.0
    variable x0 1.2           ;# left edge of the fine PMOS rows
}

# m1 column of a device, extended from y1 to y2
proc dcell::column {x y1 y2} {
    dev::rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# m1 strap, via sized
proc dcell::strap {x1 x2 y} {
    dev::rect m1 $x1 $y $x2 [expr {$y + 0.26}]
}

proc dcell::m2v {x y1 y2 {half 0.13}} {
    dev::rect m2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc dcell::m2h {x1 x2 y} {
    dev::rect m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc dcell::col {device i} {
    return [lindex [dict get $device columns] $i]
}

proc dcell::pad {device} {
    return [dict get $device gate]
}

# Joins the gate strips of two devices drawn side by side at the same top.
proc dcell::poly_bridge {left right top} {
    set x1 [expr {[col $left end] - 0.145}]
    set x2 [expr {[lindex [pad $right] 0] - 0.085}]
    dev::rect poly $x1 [expr {$top + 0.15}] $x2 [expr {$top + 0.42}]
}

# Joins each gate finger of an NMOS to the finger of the PMOS drawn above it at the same x (shared gate).
proc dcell::gate_riser {device l ybottom ytop} {
    foreach x [lrange [dict get $device columns] 0 end-1] {
        set gx [expr {$x + 0.145}]
        dev::rect poly $gx $ybottom [expr {$gx + $l}] $ytop
    }
}

# Source/drain segments: one m1 strap for each leg over the columns that belong to it.
proc dcell::segments {columns y} {
    foreach leg [dict keys $columns] {
        set xs [lsort -real [dict get $columns $leg]]
        strap [expr {[lindex $xs 0] - 0.115}] [expr {[lindex $xs end] + 0.115}] $y
    }
}

# Fine legs, pair with the switches below the PMOS units. t is the bottom of the p-tap under the
# pair; the n-tap above is drawn by the caller. nmos is a list of {x nf leg}; legs maps each
# even PMOS column (left first) to its leg.
proc dcell::pair_below {t pnf legs nmos} {
    variable x0
    variable width
    set yn [expr {$t + 0.83}]
    set yp [expr {$yn + 1.43}]
    set rail [expr {$t + 0.43}]
    set link [expr {$yn + 1.03}]
    strap 1.0 [expr {$width - 1.6}] $rail

    set segments [dict create]
    set pads {}
    foreach {x nf leg} $nmos {
        set d [dev::mos n $x $yn 0.42 0.15 $nf $rail [expr {$link + 0.26}]]
        lappend pads $leg [pad $d]
        for {set i 1} {$i <= $nf} {incr i 2} {
            dict lappend segments $leg [col $d $i]
        }
    }
    set d [dev::mos p $x0 $yp 0.42 1.0 $pnf $link [expr {$yp + 1.32}]]
    for {set i 0} {$i <= $pnf} {incr i 2} {
        dict lappend segments [lindex $legs [expr {$i / 2}]] [col $d $i]
    }
    segments $segments $link
    return [dict create rail [expr {$rail + 0.13}] link [expr {$link + 0.13}] bias [pad $d] \
        switches $pads ntap [expr {$yp + 1.03}]]
}

# Fine legs, pair with the switches above the PMOS units. u is the bottom of the n-tap below; the
# p-tap above (returned as ptap) is drawn by the caller. legs maps each odd PMOS column.
proc dcell::pair_above {u pnf legs nmos} {
    variable x0
    variable width
    set yp [expr {$u + 0.56}]
    set link [expr {$yp + 1.03}]
    set yn [expr {$yp + 1.43}]
    set rail [expr {$yn + 1.03}]

    set segments [dict create]
    set d [dev::mos p $x0 $yp 0.42 1.0 $pnf $u [expr {$link + 0.26}]]
    set bias [pad $d]
    for {set i 1} {$i <= $pnf} {incr i 2} {
        dict lappend segments [lindex $legs [expr {($i - 1) / 2}]] [col $d $i]
    }
    set pads {}
    foreach {x nf leg} $nmos {
        set d [dev::mos n $x $yn 0.42 0.15 $nf $link [expr {$rail + 0.26}]]
        lappend pads $leg [pad $d]
        for {set i 0} {$i <= $nf} {incr i 2} {
            dict lappend segments $leg [col $d $i]
        }
    }
    segments $segments $link
    strap 1.0 [expr {$width - 1.6}] $rail
    return [dict create rail [expr {$rail + 0.13}] link [expr {$link + 0.13}] bias $bias \
        switches $pads ptap [expr {$yn + 1.43}]]
}

# A bare row of L = 0.15 devices with its lower left corner at (x, y): the diffusion, the channels and every
# column contacted to local interconnect, up to metal1 only for the columns listed in metal; the gates' poly is
# drawn by the caller. The first region is lead longer. Returns the column x centres, left first.
proc dcell::row {kind x y w gates metal {lead 0.0}} {
    lassign [dev::types $kind] diff contact channel
    dev::rect $diff $x $y [expr {$x + $lead + $gates * 0.15 + ($gates + 1) * 0.29}] [expr {$y + $w}]
    set columns {}
    for {set i 0} {$i <= $gates} {incr i} {
        set cx [expr {$x + 0.145 + $i * 0.44 + ($i > 0 ? $lead : 0.0)}]
        lappend columns [dev::q $cx]
        if {$i < $gates} {
            set gx [expr {$x + $lead + 0.29 + $i * 0.44}]
            dev::rect $channel $gx $y [expr {$gx + 0.15}] [expr {$y + $w}]
        }
        set c1 [expr {$cx - 0.085}]
        set c2 [expr {$cx + 0.085}]
        dev::rect $contact $c1 [expr {$y + 0.06}] $c2 [expr {$y + $w - 0.06}]
        dev::rect li $c1 [expr {$y - 0.02}] $c2 [expr {$y + $w + 0.02}]
        if {$i in $metal} {
            dev::rect viali $c1 [expr {$y + 0.06}] $c2 [expr {$y + $w - 0.06}]
            dev::rect m1 [expr {$c1 - 0.03}] $y [expr {$c2 + 0.03}] [expr {$y + $w}]
        }
    }
    return $columns
}

# Local interconnect column from y1 to y2
proc dcell::li_column {x y1 y2} {
    dev::rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Local interconnect to metal1 at (x, y)
proc dcell::li_via {x y} {
    dev::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    dev::rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# Poly contact at (x, y) up to local interconnect, and to a metal1 pad if metal is set; the caller draws the
# poly around it.
proc dcell::contact {x y {metal 1}} {
    dev::rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    dev::rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    if {$metal} {
        li_via $x $y
    }
}

proc dcell::draw {name kf} {
    variable width
    variable x0
    cellname create $name
    load $name
    set w $width
    set pins [dict create]

    # ---------------- output stage, input switches and mirrors ----------------
    dev::tap p 0.825 0.13 [expr {$w - 0.825}]

    # mirrors at the left, their drains strapped to the switches' outer columns
    set xn [dev::mos n 1.2 1.0 1.5 0.3 6 0.2 2.9]
    set ntap_bottom 10.97
    set ntap_top [expr {$ntap_bottom + 0.29}]
    set xp [dev::mos p 1.79 4.2 3.0 0.3 6 3.8 $ntap_top]

    # The signal devices are bare rows with their gates drawn as long poly lines: every v1 gate runs from its
    # NMOS to its PMOS, so v1 is the switches' drain column and one poly join in the gap between the rows.
    set yn 3.2
    set yp 4.2
    # the inverter's supply regions are drawn longer, to keep its supply columns off the OUT columns
    set lead 0.6
    set lines [list 6.19 [expr {7.19 + $lead}] [expr {8.19 + $lead}] [expr {8.63 + $lead}] [expr {9.63 + $lead}] \
        [expr {10.07 + $lead}]]
    lassign $lines g_in g_min g_14 g_13 g_18 g_17
    set top_in [expr {$yp + 3.0 + 0.13}]
    dev::rect poly $g_in 1.15 [expr {$g_in + 0.15}] $top_in
    dev::rect poly $g_min [expr {$yn - 2.0 - 0.13}] [expr {$g_min + 0.15}] [expr {$yp + 5.2 + 0.13}]
    foreach g [list $g_14 $g_13] {
        dev::rect poly $g [expr {$yn - 0.42 - 0.13}] [expr {$g + 0.15}] [expr {$yp + 1.0 + 0.13}]
    }
    dev::rect poly $g_18 [expr {$yn - 0.42 - 0.13}] [expr {$g_18 + 0.15}] 4.01
    dev::rect poly $g_17 3.74 [expr {$g_17 + 0.15}] [expr {$yp + 0.42 + 0.13}]
    dev::rect poly $g_18 3.74 [expr {$g_17 + 0.15}] 4.01

    # NMOS row, tops at yn; PMOS row, bottoms at yp. Columns go up to metal1 only where listed, so that the
    # Schmitt core's nodes and supplies stay on local interconnect beside the signal columns.
    set xsn [row nlvt [expr {$g_in - 0.29}] [expr {$yn - 1.5}] 1.5 1 {}]
    set xmin [row n [expr {$g_min - 0.29 - $lead}] [expr {$yn - 2.0}] 2.0 1 {0 1} $lead]
    set schn [row nlvt [expr {$g_14 - 0.29}] [expr {$yn - 0.42}] 0.42 2 {}]
    set xm18 [row n [expr {$g_18 - 0.29}] [expr {$yn - 0.42}] 0.42 1 {1}]
    set xsp [row p [expr {$g_in - 0.29}] $yp 3.0 1 {}]
    set xmip [row p [expr {$g_min - 0.29 - $lead}] $yp 5.2 1 {0 1} $lead]
    set schp [row p [expr {$g_14 - 0.29}] $yp 1.0 2 {}]
    set xm17 [row p [expr {$g_17 - 0.29}] $yp 0.42 1 {1}]

    # v1: the switches' shared drain column and the join to the gate lines, all on local interconnect
    set v1_x [lindex $xsn 1]
    li_column $v1_x [expr {$yn - 0.1}] [expr {$yp + 0.1}]
    dev::name v1 li [expr {$v1_x - 0.08}] 3.8 [expr {$v1_x + 0.08}] 4.0
    set pc_x [expr {$g_in + 0.15 + 0.21 + 0.165}]
    dev::rect poly [expr {$pc_x - 0.165}] 3.4 [expr {$pc_x + 0.165}] 3.67
    dev::rect poly $pc_x 3.46 [expr {$g_13 + 0.15}] 3.61
    contact $pc_x 3.535 0
    li_column [expr {$v1_x + 0.085}] 3.45 3.62

    # sn and sp: the switches' outer columns to the mirror straps
    set sn_x [lindex $xsn 0]
    strap 1.82 [expr {$sn_x + 0.145}] 2.64
    li_via $sn_x 2.77
    set sp_x [lindex $xsp 0]
    strap 1.82 [expr {$sp_x + 0.145}] 3.8
    li_column $sp_x 3.8 [expr {$yp + 0.1}]
    li_via $sp_x 3.93

    # OUT: both inverter drains, the Schmitt outputs and the feedback gates
    set out_x [lindex $xmin 1]
    column $out_x [expr {$yn - 2.0}] 4.0
    dev::rect li [expr {$out_x - 0.085}] [expr {$yn - 0.3}] [expr {[lindex $schn 0] + 0.085}] [expr {$yn - 0.06}]
    column [lindex $xmip 1] 3.74 [expr {$yp + 5.2}]
    dev::rect li [expr {$out_x - 0.085}] [expr {$yp + 0.06}] [expr {[lindex $schp 0] + 0.085}] [expr {$yp + 0.3}]
    set fb_x [expr {($g_18 + $g_17 + 0.15) / 2.0}]
    contact $fb_x 3.875
    dev::rect m1 [expr {$out_x - 0.115}] 3.74 [expr {$fb_x + 0.145}] 4.0

    # x below the NMOS rows and y above the PMOS rows, off the gap, on metal1 only between the devices
    set x_strap 2.3
    set y_strap [expr {$yp + 1.14}]
    foreach column [list [lindex $schn 1] [lindex $xm18 0]] {
        li_column $column $x_strap [expr {$yn - 0.3}]
        li_via $column [expr {$x_strap + 0.13}]
    }
    foreach column [list [lindex $schp 1] [lindex $xm17 0]] {
        li_column $column [expr {$yp + 0.3}] [expr {$y_strap + 0.26}]
        li_via $column [expr {$y_strap + 0.13}]
    }
    strap [expr {[lindex $schn 1] - 0.145}] [expr {[lindex $xm18 0] + 0.145}] $x_strap
    strap [expr {[lindex $schp 1] - 0.145}] [expr {[lindex $xm17 0] + 0.145}] $y_strap

    # supplies: the row ends to the taps; the feedback devices' far columns on metal2
    column [lindex $xmin 0] 0.2 $yn
    li_column [lindex $schn 2] 0.3 $yn
    column [lindex $xmip 0] $yp $ntap_top
    set vdd_via [expr {$y_strap + 0.26 + 0.255}]
    li_column [lindex $schp 2] $yp [expr {$vdd_via + 0.1}]
    li_via [lindex $schp 2] $vdd_via
    column [lindex $schp 2] [expr {$vdd_via - 0.115}] $ntap_top
    # XM18's supply goes up right of XM17, not over the OUT strap
    set vdd_x [expr {[lindex $xm17 1] + 0.435}]
    dev::rect m1 [lindex $xm18 1] [expr {$yn - 0.34}] $vdd_x [expr {$yn - 0.08}]
    dev::via1 $vdd_x [expr {$yn - 0.21}]
    m2v $vdd_x [expr {$yn - 0.34}] [expr {$ntap_top - 0.01}]
    dev::via1 $vdd_x [expr {$ntap_bottom + 0.145}]
    set vss_x [lindex $xm17 1]
    dev::via1 $vss_x [expr {$yp + 0.21}]
    m2v $vss_x 1.17 [expr {$yp + 0.34}]
    dev::via1 $vss_x 1.3
    dev::rect m1 [expr {$vss_x - 0.13}] 0.2 [expr {$vss_x + 0.13}] 1.43

    # IN and OUT pins, right under the switch gates and the inverter drains
    set in_x [expr {$g_in + 0.075}]
    dev::rect poly [expr {$in_x - 0.135}] 1.135 [expr {$in_x + 0.135}] 1.465
    contact $in_x 1.3
    dev::via1 $in_x 1.3
    m2v $in_x 0 1.43 0.15
    dev::label IN m2 [expr {$in_x - 0.15}] 0 [expr {$in_x + 0.15}] 1.0
    dict set pins IN [list [dev::q $in_x] 0.500 m2]
    dev::via1 $out_x 1.33
    m2v $out_x 0 1.46 0.15
    dev::label OUT m2 [expr {$out_x - 0.15}] 0 [expr {$out_x + 0.15}] 1.0
    dict set pins OUT [list [dev::q $out_x] 0.500 m2]
    dev::tap n 0.825 $ntap_bottom [expr {$w - 0.825}]

    # ---------------- local diodes, band copies and their decoupling ----------------
    # PMOS row: tops aligned for the poly bridges, sources on the n-tap below
    set pt [expr {$ntap_top + 0.27 + 5.0}]
    dev::rect nwell 0 4.0 $w [expr {$pt + 0.43}]
    set level1 [expr {$pt + 0.61}]
    set level2 [expr {$pt + 1.01}]
    set xpbr [dev::mos p 1.2 [expr {$pt - 2.0}] 2.0 0.3 $kf $ntap_bottom [expr {$level1 + 0.26}]]
    set xdpb [dev::mos p 3.85 [expr {$pt - 2.0}] 2.0 0.3 1 $ntap_bottom [expr {$level1 + 0.26}]]
    poly_bridge $xpbr $xdpb $pt
    # diodes in the finger width of their mirrors (W 3 and 1.5 fingers bin differently)
    set xdpf [dev::mos p 5.4 [expr {$pt - 3.0}] 3.0 0.3 2 $ntap_bottom [expr {$level1 + 0.26}]]
    set xcpf [dev::mos p 8.7 [expr {$pt - 5.0}] 5.0 5.0 1 $ntap_bottom $ntap_bottom]
    poly_bridge $xdpf $xcpf $pt
    foreach d [list $xdpb $xdpf] {
        lassign [pad $d] gx gy
        dev::rect m1 [expr {$gx - 0.115}] $gy [expr {$gx + 0.115}] [expr {$level1 + 0.1}]
    }

    # NMOS row: bottoms aligned above the channel, sources up to the p-tap
    set nb [expr {$pt + 1.41}]
    set t0 [expr {$nb + 3.11}]
    set xdr [dev::mos n 1.2 $nb 1.5 0.3 2 $level1 $t0]
    set xnb [dev::mos n 4.44 $nb 1.0 0.5 [expr {$kf + 1}] $level1 $t0]
    set xnm [dev::mos n 8.95 $nb 1.0 0.3 2 $nb $t0]
    column [col $xnm 0] $level2 [expr {$nb + 0.1}]
    column [col $xnm 2] $level1 [expr {$nb + 0.1}]

    # channel straps
    strap 0.795 3.23 $level1
    strap [expr {[lindex [pad $xdpb] 0] - 0.115}] [expr {[col $xnb 0] + 0.115}] $level1
    strap [expr {[lindex [pad $xdpf] 0] - 0.115}] [expr {[col $xnm 2] + 0.115}] $level1
    set vnf_x [lindex [pad $xnm] 0]
    strap [expr {$vnf_x - 0.13}] [expr {[col $xnm 0] + 0.115}] $level2

    # vnr to the XDR diode and the XN gate
    set vnr_x [lindex [pad $xdr] 0]
    dev::via1 $vnr_x [lindex [pad $xdr] 1]
    dev::via1 $vnr_x [expr {$level1 + 0.13}]
    dev::via1 $vnr_x [lindex [pad $xn] 1]
    m2v $vnr_x [expr {[lindex [pad $xn] 1] - 0.13}] [expr {[lindex [pad $xdr] 1] + 0.13}]

    # vpf to the XP gate
    set vpf_x 5.6
    dev::via1 $vpf_x [expr {$level1 + 0.13}]
    lassign [pad $xp] gx gy
    dev::via1 $gx $gy
    m2v $vpf_x [expr {$gy - 0.13}] [expr {$level1 + 0.26}]
    m2h [expr {$gx - 0.13}] [expr {$vpf_x + 0.13}] $gy

    # vnf diode
    dev::via1 $vnf_x [lindex [pad $xnm] 1]
    dev::via1 $vnf_x [expr {$level2 + 0.13}]

    # VBN down to the band copies
    set vbn_y [expr {$nb + 2.02}]
    lassign [pad $xnb] gx gy
    dev::via1 $gx $gy
    m2v $gx [expr {$gy - 0.13}] $vbn_y
    dev::via2 $gx $vbn_y

    # ---------------- vnr decoupling, fine legs and code switches ----------------
    # XCNR in one finger in its own row, its gate on the vnr column; diffusions and body on VSS
    dev::tap p 0.825 $t0 [expr {$w - 0.825}]
    set xcnr [dev::mos n 3.275 [expr {$t0 + 0.6}] 5.0 5.0 1 [expr {$t0 + 0.1}] [expr {$t0 + 0.1}]]

    # rows of 8 units from the bottom: R5 in four, R4 in two, R3, R2 to R0, then the F legs alike
    set specs [list \
        below 8 {5 5 5 5 5} {1.875 8 5} \
        above 8 {5 5 5 5} {1.875 8 5} \
        below 8 {5 5 5 5 5} {1.875 8 5} \
        above 8 {5 5 5 5} {1.875 8 5} \
        below 8 {4 4 4 4 4} {4.275 8 4} \
        above 8 {4 4 4 4} {4.275 8 4} \
        below 8 {3 3 3 3 3} {5.775 8 3} \
        above 7 {2 2 1 0} {2.575 4 2 6.675 2 1 9.875 1 0} \
        below 8 {5 5 5 5 5} {3.575 8 5} \
        above 8 {5 5 5 5} {3.575 8 5} \
        below 8 {5 5 5 5 5} {3.575 8 5} \
        above 8 {5 5 5 5} {3.575 8 5} \
        below 8 {4 4 4 4 4} {5.025 8 4} \
        above 8 {4 4 4 4} {5.025 8 4} \
        below 8 {3 3 3 3 3} {7.975 8 3} \
        above 7 {2 2 1 0} {3.075 4 2 7.175 2 1 10.375 1 0}]
    set pairs {}
    set t [expr {$t0 + 6.3}]
    dev::tap p 0.825 $t [expr {$w - 0.825}]
    set ptaps [list $t0 $t]
    set ntaps {}
    foreach {orient pnf legs nmos} $specs {
        if {$orient eq "below"} {
            set p [pair_below $t $pnf $legs $nmos]
            set u [dict get $p ntap]
            dev::tap n 0.825 $u [expr {$w - 0.825}]
            dev::rect nwell 0 [expr {$t + 2.08}] $w [expr {$u + 1.2}]
            lappend ntaps $u
        } else {
            set p [pair_above $u $pnf $legs $nmos]
            set t [dict get $p ptap]
            lappend ptaps $t
        }
        lappend pairs $p
    }
    set top_ptap [lindex $ptaps end]
    foreach y [lrange $ptaps 2 end-1] {
        dev::tap p 0.825 $y [expr {$w - 0.825}]
    }
    dev::tap p 0.825 $top_ptap [expr {$w - 1.35}]
    set h [expr {$top_ptap + 0.29 + 1.08}]

    # code bits: one m2 column from each pin down to its switch gates
    set bits {
        R {5 1.6 4 4.0 3 5.5 2 2.3 1 6.4 0 9.6}
        F {5 3.3 4 4.75 3 7.7 2 2.8 1 6.9 0 10.1}
    }
    foreach {edge columns} $bits first {0 8} {
        foreach {leg x} $columns {
            set lowest $h
            foreach p [lrange $pairs $first [expr {$first + 7}]] {
                foreach {l xy} [dict get $p switches] {
                    if {$l != $leg} continue
                    lassign $xy gx gy
                    if {abs($gx - $x) > 0.001} {error "switch $edge$leg gate at $gx, column at $x"}
                    dev::via1 $x $gy
                    set lowest [expr {min($lowest, $gy)}]
                }
            }
            m2v $x [expr {$lowest - 0.13}] $h 0.15
            dev::label $edge$leg m2 [expr {$x - 0.15}] [expr {$h - 1.0}] [expr {$x + 0.15}] $h
            dict set pins $edge$leg [list [dev::q $x] [dev::q [expr {$h - 0.5}]] m2]
        }
    }

    # VBPF: the gates of every fine row on one m2 column
    set ys {}
    foreach p $pairs {
        lassign [dict get $p bias] gx gy
        dev::via1 $gx $gy
        lappend ys $gy
    }
    m2v $gx [expr {[lindex $ys 0] - 0.13}] [expr {[lindex $ys end] + 0.13}]
    set bias_x $gx

    # vnr and vnf columns through the rows; links between the rows of legs 5 and 4
    set vnr_trunk 3.0
    dev::via1 $vnr_trunk [expr {$level1 + 0.13}]
    foreach p [lrange $pairs 0 7] {
        dev::via1 $vnr_trunk [dict get $p rail]
    }
    m2v $vnr_trunk $level1 [expr {[dict get [lindex $pairs 7] rail] + 0.13}]
    lassign [pad $xcnr] gx gy
    if {abs($gx - $vnr_trunk) > 0.001} {error "XCNR gate at $gx, vnr column at $vnr_trunk"}
    dev::via1 $gx $gy
    foreach p [lrange $pairs 8 15] {
        dev::via1 $vnf_x [dict get $p rail]
    }
    m2v $vnf_x $level2 [expr {[dict get [lindex $pairs 15] rail] + 0.13}]
    set link_x 8.2
    foreach {first last} {0 3 4 5 8 11 12 13} {
        for {set i $first} {$i <= $last} {incr i} {
            dev::via1 $link_x [dict get [lindex $pairs $i] link]
        }
        m2v $link_x [dict get [lindex $pairs $first] link] [dict get [lindex $pairs $last] link]
    }

    # supply columns near the right edge, tied to every tap row and to both rails
    set vss_trunk [expr {$w - 1.45}]
    set vdd_trunk [expr {$w - 0.98}]
    dev::rect m1 [expr {$vss_trunk - 0.13}] 0.2 [expr {$vss_trunk + 0.13}] 1.43
    dev::via1 $vss_trunk 1.3
    foreach y $ptaps {
        dev::via1 $vss_trunk [expr {$y + 0.145}]
    }
    m2v $vss_trunk 1.17 [expr {$top_ptap + 0.275}]
    dev::via1 $vdd_trunk [expr {$ntap_bottom + 0.145}]
    foreach y $ntaps {
        dev::via1 $vdd_trunk [expr {$y + 0.145}]
    }
    set spur [expr {$h - 1.35}]
    dev::rect m1 [expr {$vdd_trunk - 0.13}] [expr {$spur - 0.13}] [expr {$vdd_trunk + 0.13}] $h
    dev::via1 $vdd_trunk $spur
    # widened to the right: the signal devices at the bottom draw the stage's current through it
    m2v $vdd_trunk [expr {$ntap_bottom + 0.015}] [expr {$spur + 0.13}]
    dev::rect m2 $vdd_trunk [expr {$ntap_bottom + 0.015}] [expr {$vdd_trunk + 0.26}] [expr {$spur + 0.13}]

    # bias rails on metal3, each between two shields
    set vbpf_y [expr {[lindex $ptaps 2] + 0.145}]
    foreach {net y} [list VSS [expr {$vbn_y - 0.7}] VBN $vbn_y VSS [expr {$vbn_y + 0.7}] \
            VDD [expr {$vbpf_y - 0.7}] VBPF $vbpf_y VDD [expr {$vbpf_y + 0.7}]] {
        dev::rect m3 0 [expr {$y - 0.2}] $w [expr {$y + 0.2}]
        switch $net {
            VSS {dev::via2 $vss_trunk $y}
            VDD {dev::via2 $vdd_trunk $y}
            VBPF {dev::via2 $bias_x $y}
        }
    }
    dev::label VBN m3 0 [expr {$vbn_y - 0.2}] $w [expr {$vbn_y + 0.2}]
    dev::label VBPF m3 0 [expr {$vbpf_y - 0.2}] $w [expr {$vbpf_y + 0.2}]
    dict set pins VBN [list [dev::q [expr {$w / 2}]] [dev::q $vbn_y] m3]
    dict set pins VBPF [list [dev::q [expr {$w / 2}]] [dev::q $vbpf_y] m3]

    # supply rails
    dev::rect m1 0 0 $w 0.48
    dev::label VSS m1 0 0 $w 0.48
    dev::rect m1 0 [expr {$h - 0.48}] $w $h
    dev::label VDD m1 0 [expr {$h - 0.48}] $w $h
    dict set pins VSS [list [dev::q [expr {$w / 2}]] 0.240 m1]
    dict set pins VDD [list [dev::q [expr {$w / 2}]] [dev::q [expr {$h - 0.24}]] m1]

    set span {{y} {list [dev::q [expr {$y - 0.2}]] [dev::q [expr {$y + 0.2}]]}}
    set rails [dict create VBN [list [apply $span $vbn_y]] VBPF [list [apply $span $vbpf_y]] \
        VSS [list [apply $span [expr {$vbn_y - 0.7}]] [apply $span [expr {$vbn_y + 0.7}]]] \
        VDD [list [apply $span [expr {$vbpf_y - 0.7}]] [apply $span [expr {$vbpf_y + 0.7}]]]]
    return [dict create width [dev::q $w] height [dev::q $h] pins $pins rails $rails]
}
