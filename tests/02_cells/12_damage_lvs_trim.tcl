# LVS gate on fe_dcotrim4_1, both sides: an untouched copy matches the hand
# CDL; the only contact of a node (T0's poly cut under its pad) removed,
# the A and enable gates of one trim unit exchanged (bit 0's p stack:
# VPWR-A-p-T0b-Y instead of VPWR-T0b-p-A-Y), and an inner node cut (the
# line m joining one pair of A and T3 nMOS fingers) must each fail.
source [file join [file dirname [info script]] .. lib.tcl]
set cell fe_dcotrim4_1
fetsize::extract::load_cell $cell
set t [fetsize::tech]
set p [dict merge [dict get $t rules] [dict get $t template] [set ::${cell}::cell] [::${cell}::_defaults]]
set pl [::${cell}::plan $p]
set H [dict get $p cell_height]
set um {v {format %.3fum $v}}
proc box {x1 y1 x2 y2} {
    return "box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]"
}

set dir [damage_text $cell lvs_trim_inside {}]
check {[lvs_of $cell $dir] eq ""} "an untouched copy matches"

# T0's only poly contact: its cut, centred on the plan's cut
lassign [dict get $pl cuts T0] x y
set c [expr {[dict get $p licon] / 2.0}]
set dir [damage $cell lvs_trim_contact "[box [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]]\nerase pc"]
set l [lvs_of $cell $dir]
puts "  $l"
check {$l ne ""} "caught: the only contact of T0 removed"

# Bit 0's p stack (top row): A gate (first gate) and T0b gate (second)
# exchanged. Cut the A column in the middle and the T0b column between its
# FET and the bus; join the A gate's upper part to the T0b bus, and the
# T0b gate's lower part to the A column below the cut.
lassign [dict get $pl bits 0 gx] ga gt
set L [::${cell}::levels $p 0]
set pw [expr {[dict get $p poly_width] / 2.0}]
set yp [expr {$H - [dict get $p yp1]}]               ;# top-row pMOS edge at the middle
set pin [expr {$yp + [dict get $L tp]}]              ;# and its band edge
set bus [expr {$H - [lindex [dict get $L bus] 0]}]   ;# far edge of the T0b bus
set edit [join [list \
    "[box [expr {$ga - $pw}] [expr {$yp - 0.25}] [expr {$ga + $pw}] [expr {$yp - 0.05}]]\nerase poly" \
    "[box [expr {$gt - $pw}] [expr {$pin + 0.05}] [expr {$gt + $pw}] [expr {$pin + 0.30}]]\nerase poly" \
    "[box [expr {$ga - $pw}] $pin [expr {$ga + $pw}] $bus]\npaint poly" \
    "[box [expr {$ga - $pw}] [expr {$yp - 0.45}] [expr {$gt + $pw}] [expr {$yp - 0.30}]]\npaint poly" \
    "[box [expr {$gt - $pw}] [expr {$yp - 0.45}] [expr {$gt + $pw}] $yp]\npaint poly"] \n]
set dir [damage $cell lvs_trim_swap $edit]
set l [lvs_of $cell $dir]
puts "  $l"
check {$l ne ""} "caught: A and T0b gates exchanged in bit 0's p stack"

# The m line of bit 3's first half period, cut where it crosses the middle
set b3 [dict get $pl bits 3]
set xm [lindex [dict get $b3 cx] [lsearch [dict get $b3 ct] M]]
set r [dict get $p row_height]
set dir [damage $cell lvs_trim_inner "[box [expr {$xm - 0.1}] [expr {$r - 0.1}] [expr {$xm + 0.1}] [expr {$r + 0.1}]]\nerase locali"]
set l [lvs_of $cell $dir]
puts "  $l"
check {$l ne ""} "caught: the node m between a pair of A and T3 nMOS cut"
