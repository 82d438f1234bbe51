# Gate c: the merged GDS of dcoen_ring (kit cells, fe_dcoen_1's GDS and the
# routing) passes the kit's KLayout deck sky130A_mr.drc with feol and beol
# on (the verdict is the <item> count of the report). Limit from both
# sides: two met1 rectangles added in the die margin 0.005 um closer than
# m1.2 add an error; at exactly m1.2 they add none.
source [file join [file dirname [info script]] .. lib.tcl]

set block dcoen_ring
set r [fetsize::block::ensure $block]
set d [dict get $r drc]
set rd [fetsize::block::run_dir $block main]
set gds [file join $rd $block.gds]
set base [dict get $d count]

# damaged copies: two met1 rectangles in the die's bottom-left margin
set s [dict get [fetsize::tech rules] met1_space]
set cases [fetsize::build_dir blocks $block cases]
file mkdir $cases
proc with_pair {gds out gap} {
    set x2 [format %.3f [expr {1.0 + $gap}]]
    fetsize::klayout::python block_edit.py $gds $out \
        --rect 68/20 0.5 0.5 1.0 1.5 --rect 68/20 $x2 0.5 [expr {$x2 + 0.5}] 1.5
    return $out
}
set n [dict create]
foreach {tag gap} [list inside $s past [expr {$s - 0.005}]] {
    set g [with_pair $gds [file join $cases $block.m1_$tag.gds] $gap]
    dict set n $tag [fetsize::block::drc $g $block [file join $cases drc_m1_$tag]]
}
check {[dict get $n inside count] == $base} "met1 pair at m1.2 = $s um adds no error"
set past [dict get $n past]
if {[dict get $past count] <= $base || ![dict exists $past rules m1.2]} {
    error "not caught: met1 pair at [expr {$s - 0.005}] um"
}
puts "caught: met1 pair at [expr {$s - 0.005}] um (m1.2 x [dict get $past rules m1.2])"

check {$base == [spec tolerances drc_errors]} "merged GDS: $base KLayout DRC errors [dict get $d rules]"
