# DRC gate, both sides: the A pad pushed 0.005 um towards the Y spine
# (li1 spacing 0.165 < li.3 0.17) must fail in Magic and in KLayout, in the
# tap and array arrangements; the same edit that keeps exactly 0.17 passes.
source [file join [file dirname [info script]] .. lib.tcl]
set cell fe_dcoen_1
fetsize::extract::load_cell $cell
set shapes [fetsize::read_file [file join [built $cell] $cell.shapes]]
lassign [lindex [dict get $shapes pins A] 0] x1 y1 x2 y2
set sp [dict get [fetsize::tech rules] li_space]
set g [dict get [fetsize::tech rules] grid]

proc widen {x1 y1 x2 y2 by} {
    # a strip on the pad's left edge, so its gap to the spine shrinks by `by`
    return "box values [expr {$x1 - $by}]um ${y1}um ${x1}um ${y2}um\npaint locali"
}
# inside: the pad left where it is, drawn again over itself (gap stays 0.17)
set dir [damage $cell li_space_inside "box values ${x1}um ${y1}um [expr {$x1 + 0.1}]um ${y2}um\npaint locali"]
set d [fetsize::signoff::drc $cell $dir]
check {[dict get $d errors] == 0} "li1 gap at exactly li.3 ([format %.3f $sp] um): no DRC error"

set dir [damage $cell li_space_cut [widen $x1 $y1 $x2 $y2 $g]]
set d [fetsize::signoff::drc $cell $dir]
set rep [join [dict get $d report] \n]
puts $rep
check {[dict get $d errors] > 0} "li1 gap [format %.3f [expr {$sp - $g}]] um: DRC errors"
check {[regexp {magic fe_dcoen_1_taps: \d+ x [^\n]*li\.3} $rep]} "caught by Magic drc(full) (li.3), cell between taps"
check {[regexp {magic fe_dcoen_1_array: \d+ x [^\n]*li\.3} $rep]} "caught by Magic drc(full) (li.3), abutment array"
check {[regexp {klayout fe_dcoen_1_taps: \d+ x li\.3} $rep]} "caught by the KLayout deck (li.3), cell between taps"
check {[regexp {klayout fe_dcoen_1_array: \d+ x li\.3} $rep]} "caught by the KLayout deck (li.3), abutment array"
