# Coordinates are microns on the 5 nm grid. A transistor is drawn with its diffusion along x and its gates
# vertical, every source and drain column contacted up to metal1, and its gates joined by a poly strip above the
# diffusion that ends in one contact at the left. The caller joins the metal1 columns with its own straps.

namespace eval dev {
    variable sd 0.29      ;# source/drain region: 0.17 contact and 0.06 to each gate
    variable cut 0.17
}

proc dev::q {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc dev::rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um [q [expr {max($x1, $x2)}]]um \
        [q [expr {max($y1, $y2)}]]um
    paint $layer
}

proc dev::label {name layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    magic::label $name center $layer
    magic::port make
}

# MOS CHANNEL TYPES
proc dev::types {kind} {
    switch $kind {
        n    {return {ndiff ndiffc nfet}}
        nlvt {return {ndiff ndiffc nfetlvt}}
        p    {return {pdiff pdiffc pfet}}
        default {error "unknown device kind $kind"}
    }
}

# Draws one transistor with its diffusion's lower left corner at (x, y) and returns a dict: columns (the x
# centres of the nf+1 source/drain columns, left first; even ones are sources), gate (the centre of the gate
# pad's metal1), width and the diffusion's top. The metal1 columns cover their contact and run on to ys
# (sources) or yd (drains).
proc dev::mos {kind x y w l nf ys yd} {
    variable sd
    variable cut
    lassign [types $kind] diff contact channel
    set length [expr {$nf * $l + ($nf + 1) * $sd}]
    rect $diff $x $y [expr {$x + $length}] [expr {$y + $w}]

    # gates and their strip
    set strip_lo [expr {$y + $w + 0.15}]
    set strip_hi [expr {$strip_lo + 0.27}]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x + $sd + $i * ($l + $sd)}]
        rect poly $gx [expr {$y - 0.13}] [expr {$gx + $l}] $strip_hi
        rect $channel $gx $y [expr {$gx + $l}] [expr {$y + $w}]
    }
    rect poly [expr {$x - 0.44}] $strip_lo [expr {$x + $length - $sd}] $strip_hi
    set px1 [expr {$x - 0.36}]
    rect polycont $px1 [expr {$strip_lo + 0.05}] [expr {$px1 + $cut}] [expr {$strip_lo + 0.22}]
    rect li [expr {$px1 - 0.08}] [expr {$strip_lo + 0.05}] [expr {$px1 + $cut + 0.08}] [expr {$strip_lo + 0.22}]
    rect viali $px1 [expr {$strip_lo + 0.05}] [expr {$px1 + $cut}] [expr {$strip_lo + 0.22}]
    rect m1 [expr {$px1 - 0.03}] [expr {$strip_lo - 0.05}] [expr {$px1 + $cut + 0.03}] [expr {$strip_lo + 0.32}]

    # source and drain columns
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + $i * ($l + $sd) + $sd / 2.0}]
        lappend columns [q $cx]
        set c1 [expr {$cx - $cut / 2.0}]
        set c2 [expr {$cx + $cut / 2.0}]
        set cy1 [expr {$y + 0.06}]
        set cy2 [expr {$y + $w - 0.06}]
        rect $contact $c1 $cy1 $c2 $cy2
        rect li $c1 [expr {$cy1 - 0.08}] $c2 [expr {$cy2 + 0.08}]
        rect viali $c1 $cy1 $c2 $cy2
        set end [expr {$i % 2 == 0 ? $ys : $yd}]
        rect m1 [expr {$c1 - 0.03}] [expr {min($end, $cy1 - 0.06)}] [expr {$c2 + 0.03}] [expr {max($end, $cy2 + 0.06)}]
    }
    return [dict create columns $columns gate [list [q [expr {$px1 + $cut / 2.0}]] [q [expr {$strip_lo + 0.135}]]] \
        length [q $length] top [q [expr {$y + $w}]]]
}

# Body tie row: a tap diffusion from x1 to x2 at y, contacted along its length, with li and metal1 over it.
proc dev::tap {kind x1 y x2} {
    if {$kind eq "n"} {
        set diff nsubdiff; set contact nsubdiffcont
    } else {
        set diff psubdiff; set contact psubdiffcont
    }
    rect $diff $x1 $y $x2 [expr {$y + 0.29}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y + 0.06}] [expr {$x2 - 0.12}] [expr {$y + 0.23}]
    rect li [expr {$x1 + 0.12}] [expr {$y - 0.02}] [expr {$x2 - 0.12}] [expr {$y + 0.31}]
    rect viali [expr {$x1 + 0.12}] [expr {$y + 0.06}] [expr {$x2 - 0.12}] [expr {$y + 0.23}]
    rect m1 [expr {$x1 + 0.03}] $y [expr {$x2 - 0.03}] [expr {$y + 0.29}]
}

# Metal1 to metal2 via at (x, y), with both metals' enclosures. Magic paints via1 at 0.26 (the cut and its
# 0.055 enclosure); both metals reach 0.03 further left and right.
proc dev::via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Metal2 to metal3 via at (x, y).
proc dev::via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Net name on a wire, not a port.
proc dev::name {name layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    magic::label $name center $layer
}

# Runs body in the caller's frame with every rect, label and name reflected about the line x = axis, so that
# one drawing procedure gives both halves of a mirrored layout. Calls nest: the innermost axis applies first.
proc dev::mirror {axis body} {
    variable mirror_axes
    if {![info exists mirror_axes] || [llength $mirror_axes] == 0} {
        set mirror_axes {}
        foreach command {rect label name} {
            rename $command ${command}_direct
            proc $command {args} [string map [list COMMAND ${command}_direct] {
                variable mirror_axes
                lassign [lrange $args end-3 end] x1 y1 x2 y2
                foreach a [lreverse $mirror_axes] {
                    lassign [list [expr {2.0 * $a - $x2}] [expr {2.0 * $a - $x1}]] x1 x2
                }
                COMMAND {*}[lrange $args 0 end-4] $x1 $y1 $x2 $y2
            }]
        }
    }
    lappend mirror_axes $axis
    catch {uplevel 1 $body} result options
    set mirror_axes [lrange $mirror_axes 0 end-1]
    if {[llength $mirror_axes] == 0} {
        foreach command {rect label name} {
            rename $command {}
            rename ${command}_direct $command
        }
    }
    return -options $options $result
}

# A row tile's frame: its nwell from well_y to the top, the p-tap 0.13 up (its implant stays inside), the n-tap
# at the top, and the labelled supply rails.
proc dev::frame {width height well_y} {
    rect nwell 0 $well_y $width $height
    tap p 0.7 0.13 [expr {$width - 0.7}]
    tap n 0.7 [expr {$height - 0.47}] [expr {$width - 0.7}]
    rect m1 0 0 $width 0.48
    rect m1 0 [expr {$height - 0.48}] $width $height
    label VSS m1 0 0 $width 0.48
    label VDD m1 0 [expr {$height - 0.48}] $width $height
}
