# Pin access by the project's rule: a pin is reachable at a crossing of an
# x and a y met1 track where an L1M1 via fits: its mcon lies inside one of
# the pin's li1 rectangles and its met1 pad keeps met1 spacing from every
# met1 shape of the cell (rails, obstructions). The count is taken at every
# placement phase of the cell on the site grid against the met1 tracks, in
# all four orientations; the worst case counts. Rows sit on multiples of
# the cell height (16 met1 pitches), so the y phase is the same in every
# row and both y orientations (the tracks are symmetric in a row pair).
#
# All arithmetic is in integer grid units (0.005 um) so phases are exact.

namespace eval fetsize::access {}

proc fetsize::access::g {v} { expr {int(round($v / 0.005))} }

# The via's met1 pad, as the platform's L1M1_PR (0.29 x 0.23), either way.
proc fetsize::access::pads {} {
    return {{0.145 0.115} {0.115 0.145}}
}

# Points of one pin in one placement. rects: li1 {x1 y1 x2 y2} in cell
# coordinates already oriented; met1: blockage rects likewise; xoff: the
# cell origin's x modulo the track pitch (grid units).
proc fetsize::access::count {rects met1 w h xoff} {
    set t [dict get [::fetsize::tech template] tracks met1]
    set r [::fetsize::tech rules]
    set xp [g [dict get $t x_pitch]]; set x0 [g [dict get $t x_offset]]
    set yp [g [dict get $t y_pitch]]; set y0 [g [dict get $t y_offset]]
    set hm [expr {[g [dict get $r mcon]] / 2}]
    set sp [g [dict get $r met1_space]]
    set pts {}
    # x tracks in cell coordinates: x0 + k*xp - xoff
    for {set xt [expr {($x0 - $xoff) % $xp}]} {$xt <= [g $w]} {incr xt $xp} {
        for {set yt $y0} {$yt <= [g $h]} {incr yt $yp} {
            if {![inside $rects $xt $yt $hm]} continue
            foreach pad [pads] {
                lassign $pad px py
                set px [g $px]; set py [g $py]
                if {[clear $met1 $xt $yt [expr {$px + $sp}] [expr {$py + $sp}]]} {
                    lappend pts [list $xt $yt]
                    break
                }
            }
        }
    }
    return $pts
}

# mcon (half size hm) centred at (x,y) inside one rectangle.
proc fetsize::access::inside {rects x y hm} {
    foreach r $rects {
        lassign [lmap v $r {g $v}] x1 y1 x2 y2
        if {$x - $hm >= $x1 && $x + $hm <= $x2 && $y - $hm >= $y1 && $y + $hm <= $y2} {
            return 1
        }
    }
    return 0
}

# No met1 rectangle within the pad grown by the spacing (open intervals:
# touching at exactly the spacing is legal).
proc fetsize::access::clear {met1 x y hx hy} {
    foreach r $met1 {
        lassign [lmap v $r {g $v}] x1 y1 x2 y2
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
# pins: {name {rects}}; met1: rects; returns {name {min N worst {phase o}}}.
proc fetsize::access::worst {pins met1 w h} {
    set t [::fetsize::tech template]
    set site [g [dict get $t site_width]]
    set xp [g [dict get $t tracks met1 x_pitch]]
    # phases repeat after lcm(site, pitch) / site sites
    set a $site; set b $xp
    while {$b} { lassign [list $b [expr {$a % $b}]] a b }
    set nphase [expr {$xp / $a}]
    set res [dict create]
    dict for {pin rects} $pins {
        set min -1
        foreach o {R0 MX MY R180} {
            set pr [orient $rects $o $w $h]
            set pm [orient $met1 $o $w $h]
            for {set k 0} {$k < $nphase} {incr k} {
                set n [llength [count $pr $pm $w $h [expr {($k * $site) % $xp}]]]
                if {$min < 0 || $n < $min} { set min $n; set at [list $k $o] }
            }
        }
        dict set res $pin [dict create min $min worst $at]
    }
    return $res
}

# The gate: the control pins that have fewer points than the limit.
proc fetsize::access::short {result pins limit} {
    set bad {}
    foreach pin $pins {
        set n [dict get $result $pin min]
        if {$n < $limit} { lappend bad "$pin has $n access point[expr {$n == 1 ? {} : {s}}] (needs $limit)" }
    }
    return $bad
}

# From the painter's shapes dict (build/<cell>/<cell>.shapes): pins and the
# met1 rails.
proc fetsize::access::of_shapes {shapes} {
    set f [dict get $shapes frame]
    set met1 [lmap {n r} [dict get $f rails] {set r}]
    return [worst [dict get $shapes pins] $met1 [dict get $f width] [dict get $f height]]
}
