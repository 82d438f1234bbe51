# DRC gate, both sides, on every cell: the two li1 shapes of different nets
# that face each other at exactly li.3 (the first such pair in the layout)
# are brought one grid step closer (0.165 < 0.17), which the DRC gate must
# catch for li.3 and nothing else, in Magic drc(full) and in the KLayout
# deck, between taps and in the abutment array; the same edit that keeps
# exactly li.3 passes. A copy with no layout in its folder (a missing file)
# crashes the gate: the judge must call it a failure of the bench, not
# caught (tests/judge.tcl).
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests judge.tcl]
set sp [dict get [fetsize::tech rules] li_space]
set g [dict get [fetsize::tech rules] grid]

# The first pair of li1 rectangles of different nets with an x gap of
# exactly li.3 and a common y span: {left-rect right-rect} in um.
proc facing {cell} {
    set L [fetsize::lef::layout [file join [built $cell] $cell.gds] $cell]
    set u [dict get $L dbu]
    set gap [expr {round($::sp / $u)}]
    set all {}
    dict for {net layers} [dict get $L rects] {
        if {[dict exists $layers li1]} { foreach r [dict get $layers li1] { lappend all [list $net $r] } }
    }
    foreach a $all {
        foreach b $all {
            lassign $a na ra; lassign $b nb rb
            if {$na eq $nb && $na ne ""} continue
            lassign $ra ax1 ay1 ax2 ay2; lassign $rb bx1 by1 bx2 by2
            set y1 [expr {max($ay1, $by1)}]; set y2 [expr {min($ay2, $by2)}]
            if {$bx1 - $ax2 == $gap && $y2 - $y1 >= round(0.17 / $u)} {
                return [lmap v [list $ax2 $y1 $bx1 $y2] { expr {$v * $u} }]
            }
        }
    }
    error "$cell: no li1 pair at exactly li.3"
}

# The DRC gate on a layout copy: every error of both decks, on every
# arrangement, is a miss ("magic <arrangement>: N x <rule>", "klayout ...").
proc drc_gate {cell dir} {
    set d [fetsize::signoff::drc $cell $dir]
    if {[dict get $d errors] > 0} { judge::mismatch drc [dict get $d report] }
}

each_cell cell {
    fetsize::extract::load_cell $cell
    lassign [facing $cell] x1 y1 x2 y2
    puts "  $cell: li1 of two nets face each other across x [format %.3f $x1]..[format %.3f $x2], y [format %.3f $y1]..[format %.3f $y2]"
    # inside: li1 painted again over the left shape's edge (the gap stays li.3)
    set dir [damage $cell ${cell}_li_space_inside "box values [expr {$x1 - 0.1}]um ${y1}um ${x1}um ${y2}um\npaint locali"]
    judge::expect pass "$cell: li1 gap at exactly li.3 ([format %.3f $sp] um)" drc "" [judge::run {drc_gate $cell $dir}]

    # just past: the left shape one grid step wider, into the gap
    set dir [damage $cell ${cell}_li_space_cut "box values ${x1}um ${y1}um [expr {$x1 + $g}]um ${y2}um\npaint locali"]
    set outcome [judge::run {drc_gate $cell $dir}]
    set what "$cell: li1 gap [format %.3f [expr {$sp - $g}]] um"
    foreach tool {magic klayout} {
        foreach where {taps array} {
            set why [expr {$tool eq "magic" ? "magic ${cell}_$where: * x *li.3*" : "klayout ${cell}_$where: * x li.3"}]
            judge::expect fail "$what, [expr {$tool eq "magic" ? "Magic drc(full)" : "the KLayout deck"}], [expr {$where eq "taps" ? "cell between taps" : "abutment array"}]" drc $why $outcome
        }
    }
    # li.3 and nothing else: another rule would be a damage other than the one named
    foreach m [lindex $outcome 1 1] {
        if {![string match "*li.3*" $m]} { error "$what: the DRC gate also says '$m': not the li.3 damage alone" }
    }

    # the crash copy: the layout missing from the copy's folder
    set dir [damage_dir ${cell}_missing]
    judge::expect crash "$cell: a layout copy whose .mag is missing" drc "" [judge::run {drc_gate $cell $dir}]
}
