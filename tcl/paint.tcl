# Layout primitives in the gen_rect / gen_wire / gen_contact / gen_tran
# pattern (Weste & Harris, exercise 8.6), for Magic's sky130A technology.
# Runs inside Magic. Coordinates are microns; each primitive paints and
# returns the extents it drew ({x1 y1 x2 y2}, or a dict for composites).
# Design rules come in as the dict `p` (tech/rules.tcl merged with the
# cell's parameters), never as literals.

namespace eval fetsize::paint {
    namespace export gen_* centre
    variable grid 0.005
}

# Microns to Magic internal units (0.005 um); off-grid input is an error.
proc fetsize::paint::u {v} {
    variable grid
    set n [expr {round($v / $grid)}]
    if {abs($n * $grid - $v) > 1e-6} {
        error "FE-0201: coordinate $v is off the $grid um grid"
    }
    return $n
}

proc fetsize::paint::snap {v} {
    variable grid
    return [format %.3f [expr {round($v / $grid) * $grid}]]
}

proc fetsize::paint::gen_rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "FE-0202: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
    return [list [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

# A wire of width w from (x1,y1) to (x2,y2), square ends.
proc fetsize::paint::gen_wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    return [gen_rect $layer [snap [expr {min($x1,$x2) - $h}]] [snap [expr {min($y1,$y2) - $h}]] \
                            [snap [expr {max($x1,$x2) + $h}]] [snap [expr {max($y1,$y2) + $h}]]]
}

# A contact cut centred on (x,y) with the li1 it needs.
#   ndc, pdc: diffusion contact (the diffusion is drawn by gen_tran)
#   pc:       poly contact with its poly pad, wider in x (licon.8a)
#   mcon:     li1-met1 contact (met1 drawn by the caller: rails, pads)
# li1 covers the cut and extends li_surround_end in y (li.5).
proc fetsize::paint::gen_contact {p type x y} {
    set c [dict get $p licon]
    if {$type eq "mcon"} { set c [dict get $p mcon] }
    set h [expr {$c / 2.0}]
    set cut [list [snap [expr {$x - $h}]] [snap [expr {$y - $h}]] \
                  [snap [expr {$x + $h}]] [snap [expr {$y + $h}]]]
    lassign $cut x1 y1 x2 y2
    set le [dict get $p li_surround_end]
    switch -- $type {
        ndc - pdc {
            gen_rect locali $x1 [snap [expr {$y1 - $le}]] $x2 [snap [expr {$y2 + $le}]]
            gen_rect [expr {$type eq "ndc" ? "ndiffc" : "pdiffc"}] {*}$cut
        }
        pc {
            set ps [dict get $p poly_surround]
            set pe [dict get $p poly_surround_end]
            gen_rect poly [snap [expr {$x1 - $pe}]] [snap [expr {$y1 - $ps}]] \
                          [snap [expr {$x2 + $pe}]] [snap [expr {$y2 + $ps}]]
            gen_rect locali $x1 [snap [expr {$y1 - $le}]] $x2 [snap [expr {$y2 + $le}]]
            gen_rect polycont {*}$cut
        }
        mcon {
            gen_rect locali {*}$cut
            gen_rect viali {*}$cut
        }
        default { error "FE-0203: unknown contact type '$type'" }
    }
    return $cut
}

# The y centres of the contacts that fit in [lo, hi] (cut edges), centred,
# at the licon pitch.
proc fetsize::paint::contact_column {p lo hi} {
    set c [dict get $p licon]
    set pitch [expr {$c + [dict get $p licon_space]}]
    set n [expr {int(floor(($hi - $lo - $c) / $pitch + 1e-9)) + 1}]
    if {$n < 1} { error "FE-0204: no room for a contact between $lo and $hi" }
    set span [expr {$c + ($n - 1) * $pitch}]
    set y0 [snap [expr {($lo + $hi - $span) / 2.0 + $c / 2.0}]]
    set ys {}
    for {set i 0} {$i < $n} {incr i} { lappend ys [snap [expr {$y0 + $i * $pitch}]] }
    return $ys
}

# A row of transistors on one diffusion strip, Magic standard-cell FETs.
#   type   n or p
#   x0     left edge of the diffusion
#   y0 y1  bottom and top of the diffusion (the gate width is y1 - y0)
#   cols   left to right: "c" a contacted source/drain, "d" an uncontacted
#          one (a series node), "e" an uncontacted one at a row end, "g" a
#          gate; contacts are kept inside
#          [cy0, cy1] so their li1 clears whatever lies beyond.
#   spans  optional {column-index {lo hi}}: a contact column's own range
#          in place of [cy0, cy1] (a column cut short to let li1 pass)
# Returns a dict: x of each gate and contact column, contacts per column,
# and the diffusion extents.
proc fetsize::paint::gen_tran {p type x0 y0 y1 cols {cy0 ""} {cy1 ""} {spans {}}} {
    set l   [dict get $p poly_width]
    set c   [dict get $p licon]
    set cg  [dict get $p licon_gate]
    set de  [dict get $p diff_surround]
    set dee [dict get $p diff_surround_end]
    set sp  [dict get $p poly_space]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set fet  [expr {$type eq "n" ? "scnfet" : "scpfet"}]
    set cut  [expr {$type eq "n" ? "ndc" : "pdc"}]
    if {$cy0 eq ""} { set cy0 [snap [expr {$y0 + $dee}]] }
    if {$cy1 eq ""} { set cy1 [snap [expr {$y1 - $dee}]] }
    set x $x0
    set out [dict create gates {} contacts {}]
    set n [llength $cols]
    for {set i 0} {$i < $n} {incr i} {
        set k [lindex $cols $i]
        set first [expr {$i == 0}]
        set last  [expr {$i == $n - 1}]
        switch -- $k {
            g {
                gen_rect $fet $x $y0 [snap [expr {$x + $l}]] $y1
                dict lappend out gates [snap [expr {$x + $l / 2.0}]]
                set x [snap [expr {$x + $l}]]
            }
            c {
                # outer columns: diffusion surround; inner: contact-to-gate both sides
                set left  [expr {$first ? $de : $cg}]
                set right [expr {$last  ? $de : $cg}]
                set w [expr {$left + $c + $right}]
                gen_rect $diff $x $y0 [snap [expr {$x + $w}]] $y1
                set xc [snap [expr {$x + $left + $c / 2.0}]]
                set r [list $cy0 $cy1]
                if {[dict exists $spans $i]} { set r [dict get $spans $i] }
                set ys [contact_column $p {*}$r]
                foreach yc $ys { gen_contact $p $cut $xc $yc }
                # one li1 strip over the column: per-contact li1 leaves a
                # 0.01 um gap between contacts at the licon pitch (li.3)
                set h [expr {$c / 2.0}]
                set le [dict get $p li_surround_end]
                gen_rect locali [snap [expr {$xc - $h}]] [snap [expr {[lindex $ys 0] - $h - $le}]] \
                                [snap [expr {$xc + $h}]] [snap [expr {[lindex $ys end] + $h + $le}]]
                dict lappend out contacts [list $xc $ys]
                set x [snap [expr {$x + $w}]]
            }
            d - e {
                # same pitch as a contacted node; "e", an end column, takes
                # the end surround on its outer side, as an end contact does
                set w [expr {$c + 2 * $cg}]
                if {$k eq "e"} { set w [expr {($first ? $de : $cg) + $c + ($last ? $de : $cg)}] }
                gen_rect $diff $x $y0 [snap [expr {$x + $w}]] $y1
                set x [snap [expr {$x + $w}]]
            }
            default { error "FE-0205: unknown column kind '$k'" }
        }
    }
    dict set out extent [list $x0 $y0 $x $y1]
    return $out
}

# An inverter of `fingers` parallel fingers in one row: an n strip at the
# row's VGND side and a p strip at its VPWR side sharing the poly gate
# columns across the band, every source/drain contacted (Weste & Harris
# ex. 8.6 gen_inv; the wiring is the caller's).
#   wn wp  finger widths; x: centre of the first contact column
#   row    bottom (an hd row) or top (the flipped row of the double height)
#   opts   lead   first contact centre to first gate centre (default: the
#                 contacted pitch); wider where a neighbour's diffusion of
#                 another width ends at a shared first contact
#          nleft pleft  c: own first contact column; e: the first contact
#                 is a neighbour's, only the source/drain extension is drawn
#          nalign rail: n strip from yn0; band: n strip ending at yn1
#          ncut pcut  {lo hi} range of the cuts (bottom-row y)
# Rows are given in bottom-row coordinates (yn0 yn1 yp1 from p) and
# mirrored for the top row. Returns gates (x), ncontacts and pcontacts
# ({x ys} per contacted column), the n and p diffusion extents and the
# extent of the gate poly, in cell coordinates.
proc fetsize::paint::gen_inv {p fingers wn wp x row {opts {}}} {
    set pw [dict get $p poly_width]
    set a  [pitch $p]
    set o [dict merge [dict create lead $a nleft c pleft c nalign rail ncut {} pcut {}] $opts]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "FE-0206: gen_inv: finger count '$fingers' is not a whole number >= 1"
    }
    foreach v [list $wn $wp $x [dict get $o lead]] { u $v }   ;# FE-0201 when off grid
    set x [snap $x]
    set yn0 [dict get $p yn0]
    if {[dict get $o nalign] eq "band"} { set yn0 [snap [expr {[dict get $p yn1] - $wn}]] }
    set yn1 [snap [expr {$yn0 + $wn}]]
    set yp1 [dict get $p yp1]
    set yp0 [snap [expr {$yp1 - $wp}]]
    set dee [dict get $p diff_surround_end]
    set low [expr {[dict get $p li_low] + [dict get $p li_surround_end]}]
    set ncut [dict get $o ncut]
    if {$ncut eq ""} { set ncut [list [snap [expr {max($yn0 + $dee, $low)}]] [snap [expr {$yn1 - $dee}]]] }
    set pcut [dict get $o pcut]
    if {$pcut eq ""} { set pcut [list [snap [expr {$yp0 + $dee}]] [snap [expr {$yp1 - $dee}]]] }
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [snap [expr {$x + [dict get $o lead] + 2 * $a * $k}]]
    }
    set out [dict create gates $gates]
    foreach {t y0 y1 cut left} [list n $yn0 $yn1 $ncut [dict get $o nleft] \
                                     p $yp0 $yp1 $pcut [dict get $o pleft]] {
        set s [inv_strip $p $t $row $x $gates $y0 $y1 $cut $left]
        dict set out ${t}contacts [dict get $s contacts]
        dict set out $t [dict get $s extent]
    }
    # each gate column: n endcap, band, p endcap in one rectangle
    set ec [dict get $p poly_endcap]
    set lo [snap [expr {$yn0 - $ec}]]
    set hi [snap [expr {$yp1 + $ec}]]
    foreach g $gates {
        gen_rect poly {*}[row_rect $p $row [snap [expr {$g - $pw / 2.0}]] $lo [snap [expr {$g + $pw / 2.0}]] $hi]
    }
    dict set out poly [row_rect $p $row [snap [expr {[lindex $gates 0] - $pw / 2.0}]] $lo \
                                         [snap [expr {[lindex $gates end] + $pw / 2.0}]] $hi]
    return $out
}

# Contact centre to gate centre at the contacted pitch (licon.11a).
proc fetsize::paint::pitch {p} {
    return [expr {[dict get $p licon] / 2.0 + [dict get $p licon_gate] + [dict get $p poly_width] / 2.0}]
}

# A bottom-row y, or a rectangle given in bottom-row y, placed in the row
# being drawn (top: mirrored about the middle of the double height).
proc fetsize::paint::row_y {p row y} {
    if {$row ne "top"} { return $y }
    return [snap [expr {[dict get $p cell_height] - $y}]]
}
proc fetsize::paint::row_rect {p row x1 y1 x2 y2} {
    lassign [lsort -real [list [row_y $p $row $y1] [row_y $p $row $y2]]] y1 y2
    return [list $x1 $y1 $x2 $y2]
}

# One strip of gen_inv: diffusion between the gates, the FETs, a contact
# column at x (unless left is e) and after every gate. Returns the extent
# and the contacts {{x ys} ...}.
proc fetsize::paint::inv_strip {p t row x gates y0 y1 cut left} {
    set pw [dict get $p poly_width]
    set c  [dict get $p licon]
    set de [dict get $p diff_surround]
    set le [dict get $p li_surround_end]
    set a  [pitch $p]
    set diff [expr {$t eq "n" ? "ndiff" : "pdiff"}]
    set fet  [expr {$t eq "n" ? "scnfet" : "scpfet"}]
    set ct   [expr {$t eq "n" ? "ndc" : "pdc"}]
    set xs [lmap g $gates {snap [expr {$g + $a}]}]
    if {$left eq "c"} {
        set x1 [snap [expr {$x - $c / 2.0 - $de}]]
        set xs [linsert $xs 0 $x]
    } else {
        set x1 [snap [expr {[lindex $gates 0] - $pw / 2.0 - [dict get $p diff_sd_ext]}]]
    }
    set x2 [snap [expr {[lindex $xs end] + $c / 2.0 + $de}]]
    lassign [row_rect $p $row $x1 $y0 $x2 $y1] - r0 - r1
    set prev $x1
    foreach g $gates {
        gen_rect $diff $prev $r0 [snap [expr {$g - $pw / 2.0}]] $r1
        set prev [snap [expr {$g + $pw / 2.0}]]
    }
    gen_rect $diff $prev $r0 $x2 $r1
    foreach g $gates { gen_rect $fet [snap [expr {$g - $pw / 2.0}]] $r0 [snap [expr {$g + $pw / 2.0}]] $r1 }
    set out {}
    lassign $cut lo hi
    foreach xc $xs {
        set ys [lsort -real [lmap y [contact_column $p $lo $hi] {row_y $p $row $y}]]
        foreach yc $ys { gen_contact $p $ct $xc $yc }
        # one li1 strip over the column (per-contact li1 leaves li.3 gaps)
        gen_rect locali [snap [expr {$xc - $c / 2.0}]] [snap [expr {[lindex $ys 0] - $c / 2.0 - $le}]] \
                        [snap [expr {$xc + $c / 2.0}]] [snap [expr {[lindex $ys end] + $c / 2.0 + $le}]]
        lappend out [list $xc $ys]
    }
    return [dict create extent [list $x1 $r0 $x2 $r1] contacts $out]
}

# Port label: a small square on the shape's layer at (x,y), made a port
# with the kit cells' index, class and use. Labels must not touch each
# other (Magic's "port make" wants exactly one under the box).
proc fetsize::paint::gen_port {layer name idx class use x y} {
    set h 0.085
    box values [u [snap [expr {$x - $h}]]] [u [snap [expr {$y - $h}]]] \
               [u [snap [expr {$x + $h}]]] [u [snap [expr {$y + $h}]]]
    label $name FreeSans 20 0 0 0 c $layer
    port make $idx
    port class $class
    port use $use
    return [list $x $y]
}

# Centre of a rectangle, on grid.
proc fetsize::paint::centre {r} {
    lassign $r x1 y1 x2 y2
    return [list [snap [expr {($x1 + $x2) / 2.0}]] [snap [expr {($y1 + $y2) / 2.0}]]]
}
