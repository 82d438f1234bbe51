# Pin access by the project's rule: a pin is reachable at a crossing of an
# x and a y met1 track where an L1M1 via fits: its mcon lies inside the
# pin's li1 (all li1 of the pin's net) and its met1 pad keeps met1 spacing
# from every met1 shape of another net (rails, internal met1). The count is
# taken at every placement phase of the cell on the site grid against the
# met1 tracks, in all four orientations; the worst case counts. Rows sit on
# multiples of the cell height (16 met1 pitches), so the y phase is the
# same in every row and both y orientations (the tracks are symmetric in a
# row pair).
#
# All arithmetic is in integer grid units (0.005 um) so phases are exact.

namespace eval fetsize::access {}

proc fetsize::access::g {v} {
    if {![string is double -strict $v]} { ::fetsize::fail 1005 "pin access: '$v' is not a coordinate" }
    expr {int(round($v / 0.005))}
}

# The via's met1 pad, as the platform's L1M1_PR (0.29 x 0.23), either way.
proc fetsize::access::pads {} {
    return {{0.145 0.115} {0.115 0.145}}
}

# Points of one pin in one placement, all in grid units. rects: li1
# {x1 y1 x2 y2} in cell coordinates already oriented; met1: blockage rects
# likewise; xoff: the cell origin's x modulo the track pitch.
proc fetsize::access::count {rects met1 w h xoff} {
    set t [dict get [::fetsize::tech template] tracks met1]
    set r [::fetsize::tech rules]
    set xp [g [dict get $t x_pitch]]; set x0 [g [dict get $t x_offset]]
    set yp [g [dict get $t y_pitch]]; set y0 [g [dict get $t y_offset]]
    set hm [expr {[g [dict get $r mcon]] / 2}]
    set sp [g [dict get $r met1_space]]
    set grown [lmap pad [pads] {
        lmap v $pad { expr {[g $v] + $sp} }
    }]
    set pts {}
    # x tracks in cell coordinates: x0 + k*xp - xoff
    for {set xt [expr {($x0 - $xoff) % $xp}]} {$xt <= $w} {incr xt $xp} {
        for {set yt $y0} {$yt <= $h} {incr yt $yp} {
            if {![inside $rects $xt $yt $hm]} continue
            foreach pad $grown {
                if {[clear $met1 $xt $yt {*}$pad]} {
                    lappend pts [list $xt $yt]
                    break
                }
            }
        }
    }
    return $pts
}

# The mcon (half size hm) centred at (x,y) lies inside the union of the
# rectangles: one holds it, or the pieces it straddles cover it (a pin's
# li1 comes as the slabs of a merged shape).
proc fetsize::access::inside {rects x y hm} {
    set cut [list [expr {$x - $hm}] [expr {$y - $hm}] [expr {$x + $hm}] [expr {$y + $hm}]]
    lassign $cut cx1 cy1 cx2 cy2
    set near {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$cx1 >= $x1 && $cx2 <= $x2 && $cy1 >= $y1 && $cy2 <= $y2} { return 1 }
        if {$cx2 > $x1 && $cx1 < $x2 && $cy2 > $y1 && $cy1 < $y2} { lappend near $r }
    }
    expr {[llength $near] > 1 && [::fetsize::lef::outside $cut $near] == 0}
}

# No met1 rectangle within the pad grown by the spacing (open intervals:
# touching at exactly the spacing is legal).
proc fetsize::access::clear {met1 x y hx hy} {
    foreach r $met1 {
        lassign $r x1 y1 x2 y2
        if {$x + $hx > $x1 && $x - $hx < $x2 && $y + $hy > $y1 && $y - $hy < $y2} {
            return 0
        }
    }
    return 1
}

proc fetsize::access::orient {rects o w h} {
    set out {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$o in {MY R180}} { lassign [list [expr {$w - $x2}] [expr {$w - $x1}]] x1 x2 }
        if {$o in {MX R180}} { lassign [list [expr {$h - $y2}] [expr {$h - $y1}]] y1 y2 }
        lappend out [list $x1 $y1 $x2 $y2]
    }
    return $out
}

# Worst case over phases and orientations for every pin.
# pins: {name {rects}}; met1: rects; all in um. Returns {name {min N worst
# {phase o}}}: phase k puts the cell's origin k sites from a track-aligned x.
proc fetsize::access::worst {pins met1 w h} {
    set t [::fetsize::tech template]
    set site [g [dict get $t site_width]]
    set xp [g [dict get $t tracks met1 x_pitch]]
    # phases repeat after lcm(site, pitch) / site sites
    set a $site; set b $xp
    while {$b} { lassign [list $b [expr {$a % $b}]] a b }
    set nphase [expr {$xp / $a}]
    set W [g $w]; set H [g $h]
    set M [lmap r $met1 { lmap v $r { g $v } }]
    set res [dict create]
    dict for {pin rects} $pins {
        set R [lmap r $rects { lmap v $r { g $v } }]
        set min -1
        foreach o {R0 MX MY R180} {
            set pr [orient $R $o $W $H]
            set pm [orient $M $o $W $H]
            for {set k 0} {$k < $nphase} {incr k} {
                set n [llength [count $pr $pm $W $H [expr {($k * $site) % $xp}]]]
                if {$min < 0 || $n < $min} { set min $n; set at [list $k $o] }
            }
        }
        dict set res $pin [dict create min $min worst $at]
    }
    return $res
}

# The gate: the control pins that have fewer points than the limit. A pin
# the count does not hold, or whose count is not a whole number, is an
# error: the gate cannot judge it (a string comparison would pass "x").
proc fetsize::access::short {result pins limit} {
    set bad {}
    foreach pin $pins {
        if {![dict exists $result $pin min]} { ::fetsize::fail 1004 "pin access: no count for pin $pin" }
        set n [dict get $result $pin min]
        if {![string is entier -strict $n] || $n < 0} { ::fetsize::fail 1004 "pin access: pin $pin's count '$n' is not a whole number" }
        if {$n < $limit} { lappend bad "$pin has $n access point[expr {$n == 1 ? {} : {s}}] (needs $limit)" }
    }
    return $bad
}

# ---- the layout -------------------------------------------------------------

# Access of every signal pin of the layout in dir (<cell>.gds beside
# <cell>.mag), as worst returns it, each pin's entry also giving its
# direction from the .mag port. A pin's own met1 does not block it; every
# other net's met1 does.
proc fetsize::access::of_layout {cell dir} {
    return [of_view [view $cell $dir]]
}

# The same from a view (below) already read.
proc fetsize::access::of_view {V} {
    set res [dict create]
    dict for {pin p} [dict get $V pins] {
        set r [worst [dict create $pin [dict get $p li1]] [dict get $p block] \
                   [dict get $V w] [dict get $V h]]
        dict set res $pin [dict merge [dict get $r $pin] [list direction [dict get $p direction]]]
    }
    return $res
}

# What the rule reads from a layout, in um from the boundary's lower left
# (origin: that corner in the layout's coordinates):
#   {w h origin {x y} pins {pin {direction D li1 {rects} block {rects}}}}
# The nets come from the GDS as the LEF writer reads it (klayout/cell_nets.py:
# nets named by the port labels, joined through contacts); the signal pins
# and their directions from the .mag's ports. A pin with no li1 of its own
# (unlabelled, or shorted into another net) keeps an empty list: 0 points.
# One KLayout run.
proc fetsize::access::view {cell dir} {
    set L [::fetsize::lef::layout [gds $cell $dir] $cell]
    set M [::fetsize::lef::mag [file join $dir $cell.mag] [dict get $L dbu]]
    set base [list [dict get $L dbu] {*}[lrange [dict get $L boundary] 0 1]]
    set met1 {}
    dict for {net byl} [dict get $L rects] {
        if {![dict exists $byl met1]} continue
        foreach r [dict get $byl met1] { lappend met1 [list $net $r] }
    }
    set pins [dict create]
    foreach pin [lsort [dict keys [dict get $M ports]]] {
        lassign [dict get $M ports $pin] class use
        if {$use ne "signal"} continue
        set li1 [lmap r [::fetsize::lef::net_rects $L $pin li1] { local $cell $base li1 $r }]
        set block {}
        foreach nr $met1 {
            lassign $nr net r
            if {$net ne $pin} { lappend block [local $cell $base met1 $r] }
        }
        dict set pins $pin [dict create direction $class li1 $li1 block $block]
    }
    lassign [local $cell $base boundary [dict get $L boundary]] - - w h
    lassign $base d bx by
    set origin [list [::fetsize::um [expr {$bx * $d}]] [::fetsize::um [expr {$by * $d}]]]
    return [dict create w $w h $h origin $origin pins $pins]
}

# A rectangle in database units as um from the boundary's corner (base:
# dbu x0 y0); off the manufacturing grid is an error, so the rule's grid
# arithmetic stays exact.
proc fetsize::access::local {cell base what r} {
    lassign $base d x0 y0
    set q [expr {round([dict get [::fetsize::tech rules] grid] / $d)}]
    foreach v $r {
        if {$v % $q} { ::fetsize::fail 1001 "$cell: $what at $r (database units) is off the grid" }
    }
    lassign $r x1 y1 x2 y2
    return [lmap v [list [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {$x2 - $x0}] [expr {$y2 - $y0}]] {
        ::fetsize::um [expr {$v * $d}]
    }]
}

# <cell>.gds in dir, written from <cell>.mag by Magic when it is missing or
# older than the .mag (a copy edited by hand, a test's damaged copy).
proc fetsize::access::gds {cell dir} {
    set mag [file join $dir $cell.mag]
    set gds [file join $dir $cell.gds]
    if {![file exists $mag]} { ::fetsize::fail 1002 "no layout $mag" }
    if {![file exists $gds] || [file mtime $gds] < [file mtime $mag]} {
        ::fetsize::magic $dir "load $cell -silent\nselect top cell\ngds write $cell.gds\n" gds_write.log
        if {![file exists $gds]} { ::fetsize::fail 1003 "Magic wrote no $gds (see gds_write.log)" }
    }
    return $gds
}
