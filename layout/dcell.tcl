namespace eval dcell {
    variable width 24.0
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
    set yn [expr {$t + 0.83}]
    set yp [expr {$yn + 1.43}]
    set rail [expr {$t + 0.43}]
    set link [expr {$yn + 1.03}]
    strap 1.0 22.4 $rail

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
    strap 1.0 22.4 $rail
    return [dict create rail [expr {$rail + 0.13}] link [expr {$link + 0.13}] bias $bias \
        switches $pads ptap [expr {$yn + 1.43}]]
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

    # starved inverter column: XN, XSN, XSP, XP stacked from VSS to VDD; the switches sit at the
    # right end of their mirrors, next to the output stage, to keep v1 short
    set xn [dev::mos n 1.2 1.0 1.5 0.3 6 0.2 2.84]
    set xsn [dev::mos nlvt 3.86 3.3 0.75 0.15 2 2.64 4.6]
    dev::rect m1 1.82 2.64 5.0 2.84
    set ntap_bottom 10.97
    set ntap_top [expr {$ntap_bottom + 0.29}]
    set xsp [dev::mos p 3.86 4.85 1.5 0.15 2 4.3 7.22]
    set xp [dev::mos p 1.79 7.36 3.0 0.3 6 6.96 $ntap_top]
    strap 1.82 5.59 6.96

    # v1: switch drains to the output stage gates, kept to one short strap
    set xo 6.25
    dev::rect m1 3.89 4.3 [expr {$xo - 0.16}] 4.6

    # output stage: inverter (XMIN/XMIP), Schmitt stacks, feedback devices
    set xmin [dev::mos n $xo 2.05 2.0 0.15 1 0.2 4.92]
    set xmip [dev::mos p $xo 5.06 5.2 0.15 1 4.66 $ntap_top]
    gate_riser $xmin 0.15 4.4 5.0

    set x1 [expr {$xo + 1.4}]
    set schn [dev::mos nlvt $x1 3.63 0.42 0.15 2 3.63 4.05]
    set schp [dev::mos p $x1 5.06 1.0 0.15 2 5.06 6.06]
    gate_riser $schn 0.15 4.4 5.0
    poly_bridge $xmin $schn 4.05
    column [col $schn 0] 0.2 3.7
    column [col $schn 1] 3.14 3.7
    column [col $schn 2] 4.0 4.92
    column [col $schp 0] 5.1 $ntap_top
    column [col $schp 1] 5.1 6.96
    column [col $schp 2] 4.66 5.2

    set x2 [expr {$x1 + 1.9}]
    set xm18 [dev::mos n $x2 3.63 0.42 0.15 1 3.63 4.05]
    column [col $xm18 0] 3.14 3.7
    column [col $xm18 1] 2.8 3.7
    strap [expr {[col $schn 1] - 0.115}] [expr {[col $xm18 0] + 0.115}] 3.14
    lassign [pad $xm18] gx gy
    dev::rect m1 [expr {$gx - 0.115}] $gy [expr {$gx + 0.115}] 4.8
    set vdd_x [col $xm18 1]
    dev::via1 $vdd_x 2.93
    m2v $vdd_x 2.8 [expr {$ntap_top - 0.01}]
    dev::via1 $vdd_x [expr {$ntap_bottom + 0.145}]

    set x3 [expr {$x2 + 1.3}]
    set xm17 [dev::mos p $x3 5.06 0.42 0.15 1 5.06 5.48]
    column [col $xm17 0] 5.1 6.96
    column [col $xm17 1] 5.1 7.33
    lassign [pad $xm17] gx gy
    dev::rect m1 [expr {$gx - 0.115}] 4.8 [expr {$gx + 0.115}] $gy
    strap [expr {[col $schp 1] - 0.115}] [expr {[col $xm17 0] + 0.115}] 6.7
    set vss_x [col $xm17 1]
    dev::via1 $vss_x 7.2
    m2v $vss_x 1.17 7.33
    dev::via1 $vss_x 1.3
    dev::rect m1 [expr {$vss_x - 0.13}] 0.2 [expr {$vss_x + 0.13}] 1.43

    # OUT strap over the gate band
    strap [expr {[col $xmip 0] - 0.115}] [expr {[lindex [pad $xm17] 0] + 0.115}] 4.66

    # IN and OUT pins, and their wires
    set in_x [lindex [pad $xsn] 0]
    dev::via1 $in_x [lindex [pad $xsn] 1]
    dev::via1 $in_x [lindex [pad $xsp] 1]
    m2v $in_x 0 [expr {[lindex [pad $xsp] 1] + 0.13}] 0.15
    dev::label IN m2 [expr {$in_x - 0.15}] 0 [expr {$in_x + 0.15}] 1.0
    dict set pins IN [list [dev::q $in_x] 0.500 m2]
    set out_x [col $xmin 1]
    dev::via1 $out_x 4.79
    m2v $out_x 0 4.92 0.15
    dev::label OUT m2 [expr {$out_x - 0.15}] 0 [expr {$out_x + 0.15}] 1.0
    dict set pins OUT [list [dev::q $out_x] 0.500 m2]

    dev::tap n 0.825 $ntap_bottom [expr {$w - 0.825}]

    # ---------------- local diodes, band copies and their decoupling ----------------
    # PMOS row: tops aligned for the poly bridges, sources on the n-tap below
    set pt [expr {$ntap_top + 0.27 + 3.0}]
    dev::rect nwell 0 4.5 $w [expr {$pt + 0.43}]
    set level1 [expr {$pt + 0.61}]
    set level2 [expr {$pt + 1.01}]
    set xpbr [dev::mos p 1.2 [expr {$pt - 2.0}] 2.0 0.3 $kf $ntap_bottom [expr {$level1 + 0.26}]]
    set xdpb [dev::mos p 3.85 [expr {$pt - 2.0}] 2.0 0.3 1 $ntap_bottom [expr {$level1 + 0.26}]]
    poly_bridge $xpbr $xdpb $pt
    # diodes in the finger width of their mirrors (W 3 and 1.5 fingers bin differently)
    set xdpf [dev::mos p 5.4 [expr {$pt - 3.0}] 3.0 0.3 2 $ntap_bottom [expr {$level1 + 0.26}]]
    set xcpf [dev::mos p 8.7 [expr {$pt - 2.5}] 2.5 5.0 2 $ntap_bottom $pt]
    column [col $xcpf 1] $ntap_bottom [expr {$pt - 2.4}]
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
    # XCNR: both diffusion columns and the body on VSS
    set xcnr [dev::mos n 11.5 $nb 2.5 5.0 2 $nb $t0]
    column [col $xcnr 0] [expr {$nb + 2.4}] $t0
    column [col $xcnr 2] [expr {$nb + 2.4}] $t0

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

    # ---------------- fine legs and code switches ----------------
    # pairs from the bottom: R5 in two halves, R4, R3 to R0, then the F legs alike
    set r3210 {3 3 3 3 2 2 1 0}
    set specs [list \
        below 16 {5 5 5 5 5 5 5 5 5} {6.275 16 5} \
        above 16 {5 5 5 5 5 5 5 5} {6.275 16 5} \
        below 16 {4 4 4 4 4 4 4 4 4} {10.275 16 4} \
        above 15 $r3210 {2.6 8 3 12.6 4 2 17.6 2 1 20.2 1 0} \
        below 16 {5 5 5 5 5 5 5 5 5} {7.275 16 5} \
        above 16 {5 5 5 5 5 5 5 5} {7.275 16 5} \
        below 16 {4 4 4 4 4 4 4 4 4} {14.275 16 4} \
        above 15 $r3210 {4.6 8 3 13.6 4 2 16.8 2 1 20.9 1 0}]
    set pairs {}
    set t $t0
    dev::tap p 0.825 $t [expr {$w - 0.825}]
    set ptaps [list $t]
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
    foreach y [lrange $ptaps 1 end-1] {
        dev::tap p 0.825 $y [expr {$w - 0.825}]
    }
    dev::tap p 0.825 $top_ptap 22.65
    set h [expr {$top_ptap + 0.29 + 1.08}]

    # code bits: one m2 column from each pin down to its switch gates
    set bits {
        R {5 6.0 4 10.0 3 2.325 2 12.325 1 17.325 0 19.925}
        F {5 7.0 4 14.0 3 4.325 2 13.325 1 16.525 0 20.625}
    }
    foreach {edge columns} $bits first {0 4} {
        foreach {leg x} $columns {
            set lowest $h
            foreach p [lrange $pairs $first [expr {$first + 3}]] {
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

    # vnr and vnf columns through the rows; lr5 links between the two halves of leg 5
    set vnr_trunk 3.0
    dev::via1 $vnr_trunk [expr {$level1 + 0.13}]
    foreach p [lrange $pairs 0 3] {
        dev::via1 $vnr_trunk [dict get $p rail]
    }
    m2v $vnr_trunk $level1 [expr {[dict get [lindex $pairs 3] rail] + 0.13}]
    set xcnr_gate [pad $xcnr]
    dev::via1 [lindex $xcnr_gate 0] [lindex $xcnr_gate 1]
    dev::via1 [lindex $xcnr_gate 0] [dict get [lindex $pairs 0] rail]
    m2v [lindex $xcnr_gate 0] [expr {[lindex $xcnr_gate 1] - 0.13}] \
        [expr {[dict get [lindex $pairs 0] rail] + 0.13}]
    foreach p [lrange $pairs 4 7] {
        dev::via1 $vnf_x [dict get $p rail]
    }
    m2v $vnf_x $level2 [expr {[dict get [lindex $pairs 7] rail] + 0.13}]
    foreach {first x} {0 14.5 4 18.5} {
        set y1 [dict get [lindex $pairs $first] link]
        set y2 [dict get [lindex $pairs [expr {$first + 1}]] link]
        dev::via1 $x $y1
        dev::via1 $x $y2
        m2v $x $y1 $y2
    }

    # supply columns: VSS at 22.55, VDD at 23.02, tied to every tap row and to both rails
    set vss_trunk 22.55
    set vdd_trunk 23.02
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
    m2v $vdd_trunk [expr {$ntap_bottom + 0.015}] [expr {$spur + 0.13}]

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
