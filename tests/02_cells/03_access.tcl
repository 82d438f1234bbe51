# Pin-access gate, both sides. The rule (an unblocked met1 x/y track crossing
# over the pin's li1 shape) counted over every placement phase and flip:
# a pin with one point in its worst placement fails, two pass; a met1 shape
# at exactly met1 spacing from the via pad leaves the point, 0.005 closer
# takes it. Then a layout of fe_dcoen_1 whose pads hold only one met1 y-track
# is rejected by the loop's score.
source [file join [file dirname [info script]] .. lib.tcl]
set min [spec pin_access min_points_control_pin]
set H [spec template cell_height]
set W 1.84
set y0 [spec tracks met1 y_offset]; set yp [spec tracks met1 y_pitch]
set m [expr {[dict get [fetsize::tech rules] mcon] / 2.0}]
# a 0.51 wide pad (one x-track in every phase) over one or two y-tracks
set yt [expr {$y0 + 3 * $yp}]
set one [list [list 0.3 [expr {$yt - $m}] 0.81 [expr {$yt + $m}]]]
set two [list [list 0.3 [expr {$yt - $m}] 0.81 [expr {$yt + $yp + $m}]]]
set r [fetsize::access::worst [dict create P1 $one P2 $two] {} $W $H]
check {[dict get $r P1 min] == 1 && [llength [fetsize::access::short $r P1 $min]] == 1} "one access point in the worst placement fails"
check {[dict get $r P2 min] == 2 && [llength [fetsize::access::short $r P2 $min]] == 0} "two access points pass"

# blockage side: met1 above the upper track, at exactly spacing from the
# via pad (0.115 half-height in y or 0.145 rotated: the lower one counts)
set sp [dict get [fetsize::tech rules] met1_space]
set ytop [expr {$yt + $yp}]
set edge [expr {$ytop + 0.115 + $sp}]
set at  [list [list 0 $edge $W [expr {$edge + 0.2}]]]
set in  [list [list 0 [expr {$edge - 0.005}] $W [expr {$edge + 0.2}]]]
set r1 [fetsize::access::worst [dict create P2 $two] $at $W $H]
set r2 [fetsize::access::worst [dict create P2 $two] $in $W $H]
check {[dict get $r1 P2 min] == 2} "met1 at exactly met1.2 from the via pad leaves the point"
check {[dict get $r2 P2 min] == 1} "met1 0.005 um closer blocks it: the pin falls to one point"

# The real cell through the loop's own evaluation: pads cut to one y-track.
set cell fe_dcoen_1
fetsize::extract::load_cell $cell
set g [set ::${cell}::cell]
set lo [dict get $g pad_lo]
set over [dict create pad_hi [fetsize::um [expr {$lo + 2 * $m}]]]
set e [fetsize::loop::evaluate $cell {} [fetsize::run_dir $cell access_one] $over]
set bad [dict get $e short]
puts "  $bad"
check {[llength $bad] == 2 && [dict get $e score] eq "Inf"} "caught: fe_dcoen_1 with its A and EN pads shrunk to one access point is rejected by the score"
set acc [fetsize::access::of_shapes [fetsize::read_file [file join [built $cell] $cell.shapes]]]
check {[fetsize::access::short $acc [dict get $g control] $min] eq ""} "fe_dcoen_1 as drawn passes"
