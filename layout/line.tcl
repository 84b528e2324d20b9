# Run by make layout in a scratch folder: LAYOUT_SRC names this folder, LAYOUT_OUT the GDS to write.
set src $env(LAYOUT_SRC)
foreach part {devices dcell mux_front tap_buf} {
    source [file join $src $part.tcl]
}

# TILES
set tile(dcell_kf3) [dcell::draw dcell_kf3 3]
set tile(dcell_kf1) [dcell::draw dcell_kf1 1]
set tile(mux_front) [mux_front::draw mux_front]
set tile(tap_buf) [tap_buf::draw tap_buf]

proc pin {cell name {axis x}} {
    lassign [dict get $::tile($cell) pins $name] x y
    return [expr {$axis eq "x" ? $x : $y}]
}

proc size {cell what} {
    return [dict get $::tile($cell) $what]
}

# FLOORPLAN
# Stages in the order 1 4 2 3 from the multiplexer, so that every stage-to-stage hop and the return to the
# multiplexer span two slots: a ring laid 1 2 3 4 would give stage 4 alone a wire of four slots back to B.
set slots {1 4 2 3}
set wd [size dcell_kf1 width]
if {[size dcell_kf3 width] != $wd || [size dcell_kf3 height] != [size dcell_kf1 height]} {
    error "the two stage tiles differ in size"
}
set hd [size dcell_kf1 height]
set wm [size mux_front width]
set ht [size tap_buf height]
set wt [size tap_buf width]

# channel tracks on metal3, levels from the stage row down: the multiplexer's own nets (left of the stages) share
# levels with the stage hops, so the channel, which every stage output crosses to its tap, stays short. A VSS
# shield runs between INB and INA, and each dummy output has a track of Y1's length: YDB beside S4 as Y1 is,
# YDA beside REFB (review R30)
set level {S1 0 SEL 0 S2 1 INB 1 S3 2 SHIELD 2 YDB 2 S4 3 INA 3 Y1 4 YDA 4 REFB 5}
set pitch 1.0
set hc [expr {0.9 + [tcl::mathfunc::max {*}[dict values $level]] * $pitch + 1.0}]
set ytap 0.0
set ychan [expr {$ytap + $ht}]
set yrow [expr {$ychan + $hc}]
foreach {t n} $level {
    set ytrack($t) [expr {$yrow - 0.9 - $n * $pitch}]
    set used($n) {}
}
set xstage0 [expr {$wm + 1.3}]
foreach k {1 2 3 4} {
    set xs($k) [expr {$xstage0 + [lsearch $slots $k] * $wd}]
    set cell($k) [expr {$k == 1 ? "dcell_kf3" : "dcell_kf1"}]
}
set xrow_end [expr {$xstage0 + 4 * $wd}]

# core box (left: the dummy tap's loads and the left ports' run; right: the bias decoupling), then the VSS guard
# ring, the VDD ring in its own well, and the ports' ends outside both
set hm [size mux_front height]
set xcore1 -8.0
set xcore2 [expr {$xrow_end + 7.0}]
set ycore1 -2.2
set ycore2 [expr {$yrow + max($hd, $hm)}]
set pgap 0.7
set pring [list [expr {$xcore1 - $pgap - 0.29}] [expr {$ycore1 - $pgap - 0.29}] \
    [expr {$xcore2 + $pgap + 0.29}] [expr {$ycore2 + $pgap + 0.29}]]
set nring [list [expr {[lindex $pring 0] - 0.8 - 1.0}] [expr {[lindex $pring 1] - 0.8 - 1.0}] \
    [expr {[lindex $pring 2] + 0.8 + 1.0}] [expr {[lindex $pring 3] + 0.8 + 1.0}]]
lassign $nring xout1 yout1 xout2 yout2
set xout1 [expr {$xout1 - 0.4}]
set yout1 [expr {$yout1 - 0.4}]
set xout2 [expr {$xout2 + 0.4}]
set yout2 [expr {$yout2 + 0.4}]

proc place {cell name x y} {
    box values [dev::q $x]um [dev::q $y]um [dev::q $x]um [dev::q $y]um
    getcell $cell child 0 0
    identify $name
}

load line -silent
edit
place mux_front xmux 0 $yrow
foreach k {1 2 3 4} {
    place $cell($k) xd$k $xs($k) $yrow
}

# taps under their stages, IN below the stage's OUT; the REFB dummy under the multiplexer
set xtref [expr {[pin mux_front A] - [pin tap_buf IN]}]
set spans [list [list $xtref [expr {$xtref + $wt}]]]
foreach k {1 2 3 4} {
    set xt($k) [expr {$xs($k) + [pin $cell($k) OUT] - [pin tap_buf IN]}]
    lappend spans [list $xt($k) [expr {$xt($k) + $wt}]]
    place tap_buf xtap$k $xt($k) $ytap
}
place tap_buf xtapref $xtref $ytap
set spans [lsort -real -index 0 $spans]
for {set i 1} {$i < [llength $spans]} {incr i} {
    if {[lindex $spans $i 0] < [lindex $spans [expr {$i - 1}] 1]} {
        error "two taps overlap: $spans"
    }
}
if {[lindex $spans end 1] > $xcore2} {
    error "a tap runs past the core: $spans"
}

# WIRES
proc m2 {x y1 y2} {
    dev::rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

proc m3 {x1 x2 y} {
    dev::rect m3 [expr {min($x1, $x2) - 0.165}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.165}] [expr {$y + 0.15}]
}

# a net on its track: verticals from the row's pins (tops) and from tap inputs (bottoms), the track from its
# leftmost to its rightmost point (ends: more x without a drop), stretched to length on the side given
proc net {track tops bottoms {ends {}} {length 0} {stretch right}} {
    set y $::ytrack($track)
    set xs $ends
    foreach x $tops {
        m2 $x $::yrow $y
        dev::via2 $x $y
        lappend xs $x
    }
    foreach x $bottoms {
        m2 $x $::ychan $y
        dev::via2 $x $y
        lappend xs $x
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$length > $x2 - $x1} {
        if {$stretch eq "right"} {
            set x2 [expr {$x1 + $length}]
        } else {
            set x1 [expr {$x2 - $length}]
        }
    }
    set n [dict get $::level $track]
    foreach span $::used($n) {
        lassign $span a b
        if {$x1 < $b + 0.5 && $x2 > $a - 0.5} {
            error "track $track runs into another net on its level"
        }
    }
    lappend ::used($n) [list $x1 $x2]
    m3 $x1 $x2 $y
    return [expr {$x2 - $x1}]
}

# RING
foreach k {1 2 3 4} {
    set xo($k) [expr {$xs($k) + [pin $cell($k) OUT]}]
    set xi($k) [expr {$xs($k) + [pin $cell($k) IN]}]
}
set xi(B) [pin mux_front B]
set longest [tcl::mathfunc::max [expr {abs($xi(2) - $xo(1))}] [expr {abs($xi(3) - $xo(2))}] \
    [expr {abs($xi(4) - $xo(3))}] [expr {abs($xi(B) - $xo(4))}]]

# each OUT straight down to its tap's IN, through the channel; every hop's track stretched to about the longest
foreach k {1 2 3 4} {
    m2 $xo($k) $yrow $ychan
}
# trims (um) on the longest hop's length, set from the extraction so that the four stage outputs carry equal
# wire: the hops' neighbours on the channel differ. S4's is 3 um shorter for YDB's track beside it; S4 still
# carries 0.46 fF more than before that track (10.00 against 9.54 fF), its far end having no neighbour to give up
set trim {S1 4.8 S2 -3.1 S3 3.9 S4 -8.2}
set len(S1) [net S1 [list $xo(1) $xi(2)] {} {} [expr {$longest + [dict get $trim S1]}] right]
set len(S2) [net S2 [list $xo(2) $xi(3)] {} {} [expr {$longest + [dict get $trim S2]}] left]
set len(S3) [net S3 [list $xo(3) $xi(4)] {} {} [expr {$longest + [dict get $trim S3]}] left]
set len(S4) [net S4 [list $xo(4) $xi(B)] {} {} [expr {$longest + [dict get $trim S4]}] right]
set len(Y1) [net Y1 [list [pin mux_front Y] $xi(1)] {}]

# LEFT PORTS
# REFB feeds multiplexer input A and the dummy tap, on a track longer than S4's by refb_more, so that it carries
# S4's wire (S4 also carries its stage's output column and the hop's drops)
set refb_more 32.0
set xport $xout1
set xref_in [expr {$xtref + [pin tap_buf IN]}]
set len(REFB) [net REFB [list [pin mux_front A]] [list $xref_in] [list $xport] [expr {$len(S4) + $refb_more}] right]
set len(SEL) [net SEL [list [pin mux_front SEL]] {} [list $xport]]
# INA drops two levels further than INB, across INB's track and the shield (a crossing that both nets see alike)
set len(INB) [net INB [list [pin mux_front INB]] {} [list $xport]]
set len(INA) [net INA [list [pin mux_front INA]] {} [list $xport]]
# the shield from the VSS ring past INB's pin, on a stack to the ring
set xshield [expr {[lindex $pring 0] + 0.145}]
net SHIELD {} {} [list $xshield [expr {[pin mux_front INB] + 0.5}]]
dev::via2 $xshield $ytrack(SHIELD)
dev::via1 $xshield $ytrack(SHIELD)
# dummy outputs: Y1's track length each, from the dummy's plate outward, plus trims (um). At Y1's length YDB
# carried 6.37 fF against Y1's 5.91 and INB still rose 3.9 ps early in the injected cycle (inject bench, tt,
# N = 8): INB's load there also lacks Y1's floating share, so YDB runs 8 um longer (7.36 fF), short of S3's
# track. YDA, driven only by the idle INA, runs under INA's track and is cut to about Y1's wire
set dummy_trim {YDB 8.0 YDA -7.5}
set len(YDB) [net YDB [list [pin mux_front YDB]] {} {} [expr {$len(Y1) + [dict get $dummy_trim YDB]}] right]
set len(YDA) [net YDA [list [pin mux_front YDA]] {} {} [expr {$len(Y1) + [dict get $dummy_trim YDA]}] left]

proc port {name layer x y} {
    dev::label $name $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
foreach t {REFB SEL INA INB} {
    port $t m3 [expr {$xport + 0.2}] $ytrack($t)
}

# CODE BITS, up from each stage's top edge
foreach k {1 2 3 4} {
    foreach edge {R F} {
        for {set j 0} {$j < 6} {incr j} {
            set x [expr {$xs($k) + [pin $cell($k) $edge$j]}]
            m2 $x [expr {$yrow + $hd}] $yout2
            port ${edge}${k}_$j m2 $x [expr {$yout2 - 0.2}]
        }
    }
}

# TAP OUTPUTS, down from each tap's bottom edge
set phase {1 {P0 P180} 2 {P45 P225} 3 {P90 P270} 4 {P135 P315}}
foreach k {1 2 3 4} {
    lassign [dict get $phase $k] true complement
    foreach {p name} [list OUT $true OUTB $complement] {
        set x [expr {$xt($k) + [pin tap_buf $p]}]
        m2 $x $ytap $yout1
        port $name m2 $x [expr {$yout1 + 0.2}]
    }
}

# DUMMY TAP LOADS (line_loads XLT, XLC): gates on the dummy tap's outputs, bodies and diffusions on VSS
proc mos_cap {kind x y w l rail} {
    set d [dev::mos $kind $x $y $w $l 1 $rail $rail]
    set cx [lindex [dict get $d columns] 1]
    dev::rect m1 [expr {$cx - 0.115}] $rail [expr {$cx + 0.115}] [expr {$y + $w}]
    return [dict get $d gate]
}
set xt_ref_out [expr {$xtref + [pin tap_buf OUT]}]
set xt_ref_outb [expr {$xtref + [pin tap_buf OUTB]}]
set xl [expr {$xtref - 0.6}]
if {$xl - 6.0 < $xcore1} {
    error "the dummy tap's loads run past the core's left edge"
}
dev::tap p [expr {$xl - 6.0}] 0.1 $xl
set gate_t [mos_cap n [expr {$xl - 2.5}] 1.2 1.1 1 0.24]
set gate_c [mos_cap n [expr {$xl - 5.3}] 1.2 1.1 1 0.24]
lassign $gate_t gx gy
dev::via1 $gx $gy
m2 $gx $gy -1.0
dev::via2 $gx -1.0
m3 $gx $xt_ref_out -1.0
dev::via2 $xt_ref_out -1.0
m2 $xt_ref_out -1.0 $ytap
lassign $gate_c gx gy
dev::via1 $gx $gy
m2 $gx $gy -1.6
dev::rect m2 $gx -1.75 $xt_ref_outb -1.45
m2 $xt_ref_outb -1.6 $ytap

# BIAS DECOUPLING (line_loads XDN, XDP) beside stage 3, on the bias rails carried through from the stages
set rails [dict get $tile(dcell_kf1) rails]
foreach {net spans} $rails {
    foreach span $spans {
        lassign $span y1 y2
        dev::rect m3 $xrow_end [expr {$yrow + $y1}] $xout2 [expr {$yrow + $y2}]
    }
}
foreach net {VBN VBPF} {
    lassign [lindex [dict get $rails $net] 0] y1 y2
    set ybias($net) [expr {$yrow + ($y1 + $y2) / 2.0}]
    port $net m3 [expr {$xout2 - 0.2}] $ybias($net)
}
set xdec [expr {$xrow_end + 1.2}]
dev::tap p [expr {$xrow_end + 0.7}] [expr {$yrow + 0.1}] [expr {$xcore2 - 0.2}]
set g [mos_cap n $xdec [expr {$yrow + 1.4}] 3.5 3.5 [expr {$yrow + 0.24}]]
lassign $g gx gy
dev::via1 $gx $gy
m2 $gx $gy $ybias(VBN)
dev::via2 $gx $ybias(VBN)
set ytop_rail [expr {$yrow + $hd - 0.24}]
set yp [expr {$yrow + $hd - 0.48 - 1.0 - 3.5}]
dev::rect nwell [expr {$xrow_end + 1.3}] [expr {$yp - 1.2}] [expr {$xcore2 - 0.2}] [expr {$yrow + $hd}]
dev::tap n [expr {$xrow_end + 1.6}] [expr {$yrow + $hd - 0.47}] [expr {$xcore2 - 0.5}]
set g [mos_cap p [expr {$xdec + 1.0}] $yp 3.5 3.5 $ytop_rail]
lassign $g gx gy
dev::via1 $gx $gy
m2 $gx $gy $ybias(VBPF)
dev::via2 $gx $ybias(VBPF)

# SUPPLIES: the rows' rails run from ring to ring; VSS meets the inner ring, VDD crosses it on metal2
proc ring {kind box} {
    lassign $box x1 y1 x2 y2
    set w 0.29
    foreach seg [list [list $x1 $y1 $x2 [expr {$y1 + $w}]] [list $x1 [expr {$y2 - $w}] $x2 $y2] \
                     [list $x1 $y1 [expr {$x1 + $w}] $y2] [list [expr {$x2 - $w}] $y1 $x2 $y2]] {
        lassign $seg a b c d
        if {$kind eq "p"} {
            dev::rect psubdiff $a $b $c $d
        } else {
            dev::rect nsubdiff $a $b $c $d
        }
        dev::rect li $a $b $c $d
        dev::rect m1 $a $b $c $d
    }
    # contacts along each side, clear of the corners
    set cut [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    foreach seg [list [list [expr {$x1 + 0.5}] [expr {$y1 + 0.06}] [expr {$x2 - 0.5}] [expr {$y1 + 0.23}]] \
                     [list [expr {$x1 + 0.5}] [expr {$y2 - 0.23}] [expr {$x2 - 0.5}] [expr {$y2 - 0.06}]] \
                     [list [expr {$x1 + 0.06}] [expr {$y1 + 0.5}] [expr {$x1 + 0.23}] [expr {$y2 - 0.5}]] \
                     [list [expr {$x2 - 0.23}] [expr {$y1 + 0.5}] [expr {$x2 - 0.06}] [expr {$y2 - 0.5}]]] {
        lassign $seg a b c d
        dev::rect $cut $a $b $c $d
        dev::rect viali $a $b $c $d
    }
}
ring p $pring
lassign $nring a b c d
dev::rect nwell [expr {$a - 0.36}] [expr {$b - 0.36}] [expr {$c + 0.36}] [expr {$b + 0.65}]
dev::rect nwell [expr {$a - 0.36}] [expr {$d - 0.65}] [expr {$c + 0.36}] [expr {$d + 0.36}]
dev::rect nwell [expr {$a - 0.36}] [expr {$b - 0.36}] [expr {$a + 0.65}] [expr {$d + 0.36}]
dev::rect nwell [expr {$c - 0.65}] [expr {$b - 0.36}] [expr {$c + 0.36}] [expr {$d + 0.36}]
ring n $nring

set xp1 [lindex $pring 0]
set xp2 [lindex $pring 2]
set xn1 [lindex $nring 0]
set xn2 [lindex $nring 2]
foreach {y1 y2} [list $ytap [expr {$ytap + 0.48}] $yrow [expr {$yrow + 0.48}]] {
    dev::rect m1 $xp1 $y1 $xp2 $y2
}
# the stage row's VDD rail passes over the multiplexer where that tile is lower than a stage
if {$hm < $hd} {
    set row_vdd [list [list [expr {$yrow + $hd - 0.48}] [expr {$xp1 + 0.59}] [expr {$xp2 - 0.59}]]]
} else {
    set row_vdd [list [list [expr {$yrow + $hd - 0.48}] [expr {$xp1 + 0.59}] 0.55] \
        [list [expr {$yrow + $hd - 0.48}] $xstage0 [expr {$xp2 - 0.59}]]]
}
set vdd_rails [concat [list [list [expr {$ytap + $ht - 0.48}] [expr {$xp1 + 0.59}] [expr {$xp2 - 0.59}]]] $row_vdd]
foreach rail $vdd_rails {
    lassign $rail y1 xa xb
    dev::rect m1 $xa $y1 $xb [expr {$y1 + 0.48}]
}

# each bridge: three cuts on the rail, three along the ring
proc bridge {x_ring x_rail ym} {
    set dir [expr {$x_rail > $x_ring ? 1 : -1}]
    foreach k {0 1 2} {
        dev::via1 [expr {$x_rail + $dir * 0.45 * $k}] $ym
        dev::via1 $x_ring [expr {$ym + 0.4 * ($k - 1)}]
    }
    dev::rect m2 $x_ring [expr {$ym - 0.13}] [expr {$x_rail + $dir * 0.9}] [expr {$ym + 0.13}]
    dev::rect m2 [expr {$x_ring - 0.16}] [expr {$ym - 0.56}] [expr {$x_ring + 0.16}] [expr {$ym + 0.56}]
}
foreach y1 [list [expr {$ytap + $ht - 0.48}] [expr {$yrow + $hd - 0.48}]] {
    set ym [expr {$y1 + 0.24}]
    bridge [expr {$xn1 + 0.145}] [expr {$xp1 + 0.29 + 0.45}] $ym
    bridge [expr {$xn2 - 0.145}] [expr {$xp2 - 0.29 - 0.45}] $ym
}

# the stages' metal3 shields run on to both rings, VSS's to the inner one, VDD's to the outer, each end on a stack
foreach net {VSS VDD} {
    set x1 [expr {$net eq "VSS" ? $xp1 + 0.145 : $xn1 + 0.145}]
    set x2 [expr {$net eq "VSS" ? $xp2 - 0.145 : $xn2 - 0.145}]
    foreach span [dict get $rails $net] {
        lassign $span a b
        set y [expr {$yrow + ($a + $b) / 2.0}]
        dev::rect m3 [expr {$x1 - 0.165}] [expr {$yrow + $a}] $xstage0 [expr {$yrow + $b}]
        foreach x [list $x1 $x2] {
            dev::via2 $x $y
            dev::via1 $x $y
        }
    }
}

# the multiplexer's own VDD rail, when its tile is shorter or taller than a stage's
if {$hm != $hd} {
    dev::rect m1 0.05 [expr {$yrow + min($hm, $hd) - 0.48}] 0.55 [expr {$yrow + max($hm, $hd)}]
}
lassign $pring a b c d
dev::label VSS m1 $a $b [expr {$a + 0.29}] [expr {$b + 2.0}]
lassign $nring a b c d
dev::label VDD m1 $a $b [expr {$a + 0.29}] [expr {$b + 2.0}]

# OUTPUT
select top cell
gds write $env(LAYOUT_OUT)
quit -noprompt
