# Gate c: the final GDS of each block (ORFS's merge of the kit cells, the
# library's GDS and the routing) passes the kit's KLayout deck sky130A_mr.drc with feol
# and beol on (the verdict is the <item> count of the report). Limit from
# both sides: two met1 rectangles added in the die margin 0.005 um closer
# than m1.2 must be caught by the deck's rule m1.2; at exactly m1.2 they add
# nothing (tests/tools/block_edit.py writes both copies). A copy that
# crashes the bench: the final GDS cut in half (KLayout cannot read it,
# writes no report: not caught). The damaged copies judge the deck, the
# same for every block: they run on one (tests/blocks.tcl fragment_block).
source [file join [file dirname [info script]] .. lib.tcl]
source [file join [file dirname [info script]] .. blocks.tcl]

library
foreach block [fetsize::block::names] {
    set d [dict get [fetsize::block::ensure $block] drc]
    check {[dict get $d count] == [spec tolerances drc_errors]} "$block's final GDS: [dict get $d count] KLayout DRC errors [dict get $d rules]"
}
set block [fragment_block]
set r [fetsize::block::ensure $block]
set gds [dict get $r gds]

# damaged copies: two met1 rectangles in the die's bottom-left margin,
# m1.2 apart (inside) and 0.005 um closer (past); each copy's deliberate
# bug is these two rectangles, and the deck's m1.2 must catch the past one
set s [dict get [fetsize::tech rules] met1_space]
set cases [case_dir $block drc]
proc with_pair {gds out gap} {
    set x2 [format %.3f [expr {1.0 + $gap}]]
    gds_with $gds $out [list [list 68/20 0.5 0.5 1.0 1.5] [list 68/20 $x2 0.5 [expr {$x2 + 0.5}] 1.5]]
}
set want "drc: * KLayout DRC errors: *m1.2 *"
foreach {tag gap} [list inside $s past [expr {$s - 0.005}]] {
    set g [with_pair $gds [file join $cases $block.m1_$tag.gds] $gap]
    dict set n $tag [outcome drc { fetsize::block::gate_drc [fetsize::block::drc $g $block [file join $cases drc_m1_$tag]] }]
}
must_pass [dict get $n inside] "met1 pair at m1.2 = $s um adds no error"
must_catch [dict get $n past] $want "met1 pair at [expr {$s - 0.005}] um"

# a copy that crashes the bench: the final GDS cut in half
set f [open $gds rb]
set bytes [read $f]
close $f
set cut [file join $cases $block.cut.gds]
set f [open $cut wb]
puts -nonewline $f [string range $bytes 0 [expr {[string length $bytes] / 2}]]
close $f
set d [outcome drc { fetsize::block::gate_drc [fetsize::block::drc $cut $block [file join $cases drc_cut]] }]
must_be_bench $d $want "the final GDS cut in half"
