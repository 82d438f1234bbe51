# The KLayout runner (the kit's sky130A_mr.drc, feol and beol on), on every
# cell: zero on the cell rebuilt from source; an li1 shape added 0.005 um
# closer than li.3 allows is reported as exactly one li.3, one at exactly
# li.3 adds nothing; a report without the deck's feol and beol checks is
# refused.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $root tests tools gds_edit.tcl]

# The li1 rectangle that reaches furthest right (um), of those at least
# 0.34 um tall (a one-li1-wide copy of it then meets li1's minimum area)
# and li.3 clear of the rails' li1 strips (so the copy meets nothing else).
proc rightmost {gds cell} {
    set L [fetsize::lef::layout $gds $cell]
    set u [dict get $L dbu]
    set r [fetsize::tech rules]
    set clear [expr {[dict get $r mcon] / 2.0 + [dict get $r li_space]}]
    lassign [dict get $L boundary] - - - top
    set best {}
    dict for {net layers} [dict get $L rects] {
        if {![dict exists $layers li1]} continue
        foreach r [dict get $layers li1] {
            lassign [lmap v $r { expr {$v * $u} }] x1 y1 x2 y2
            if {$y2 - $y1 < 0.34 - 1e-9 || $y1 < $clear - 1e-9 || $y2 > $top * $u - $clear + 1e-9} continue
            if {$best eq "" || [lindex $r 2] > [lindex $best 2]} { set best $r }
        }
    }
    return [lmap v $best { expr {$v * $u} }]
}

proc added {gap} {
    global gds cell dir x2 y1 y2 lw
    # an li1 rectangle gap um right of the rightmost shape
    set name kdrc_li3_$gap
    set copy [file join $dir $name.gds]
    set a [format %.3f [expr {$x2 + $gap}]]
    gds_edit $gds $cell $copy add 67/20 $a $y1 [format %.3f [expr {$a + $lw}]] $y2
    return [fetsize::klayout::drc $copy $cell [file join $dir $name]]
}
# What the damage adds to the clean cell's report.
proc extra {r} {
    set out {}
    dict for {rule n} [dict get $r rules] {
        set was [expr {[dict exists $::clean rules $rule] ? [dict get $::clean rules $rule] : 0}]
        if {$n != $was} { dict set out $rule [expr {$n - $was}] }
    }
    return $out
}

each_cell cell {
    set dir [fetsize::run_dir $cell kdrc]
    set painted [fetsize::extract::paint $cell {} $dir]
    set gds [file join $dir $cell.gds]
    set rules [fetsize::tech rules]
    set grid [spec kit manufacturing_grid]

    set clean [fetsize::klayout::drc $gds $cell [file join $dir clean]]
    set limit [spec tolerances drc_errors]
    check {[dict get $clean count] <= $limit} \
        "KLayout deck: $cell has [dict get $clean count] errors (limit $limit) [dict get $clean rules]"

    # An li1 rectangle right of the cell's rightmost li1 shape, outside the
    # cell where nothing else is near, as tall as that shape and one li1
    # width wide.
    lassign [rightmost $gds $cell] x1 y1 x2 y2
    set sp [dict get $rules li_space]
    set lw [dict get $rules li_width]
    set below [format %.3f [expr {$sp - $grid}]]
    set r [added $below]
    check {[extra $r] eq {li.3 1}} "$cell: li1 at $below um (li.3 = $sp): exactly one li.3 added"
    puts "caught: $cell: li1 spacing $below um below li.3 $sp -> [extra $r]"
    set r [added [format %.3f $sp]]
    check {[extra $r] eq {} && [dict get $r count] == [dict get $clean count]} "$cell: li1 at exactly $sp um adds nothing"
}

# The deck checks nothing unless feol and beol are set: a report without
# their categories must not pass for a clean one.
set rdb [file join $dir kdrc_partial.lyrdb]
fetsize::write_file $rdb "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <categories>\n  <category>\n   <name>li.3</name>\n  </category>\n </categories>\n <items>\n </items>\n</report-database>\n"
must_fail {FE-0803:*poly.2*} { fetsize::klayout::verdict $rdb } "a report without the feol checks (no poly.2 category)"
