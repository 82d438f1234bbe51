# The benches' own per-cell table, one file a cell beside its other views:
# cells/<cell>/<cell>.bench.tcl sets `bench` to a dict of only what neither
# the cell's Liberty nor its Verilog model can say (they give the pins, the
# function, the arcs and their conditions). Not the characteriser's data
# and not the cell's info dict: written by hand for the benches. Fields:
#
#   code        a trim cell's code bus, LSB first (code = sum Ti * 2^i)
#   resim       the arcs test 51 re-simulates: pin (and out, for a cell of
#               several outputs), and the codes for a trim cell; or arcs
#               {pin->out ...}
#   hold        pin->out -> {side value ...}: side inputs of an arc that its
#               Liberty `when` leaves open (the return input of a forward
#               arc, say; a flop's clock beside its data arc), at the levels
#               the arc is measured at
#   unit        a cell of several outputs: {path {IN->FO + RI->RO} when S}, the
#               arcs whose delays add up to its unit delay (test 53 judges
#               the datasheet's headline and its row beside the kit by it)
#   points      test 52's table points, if not its default four
#   ring        the cell is a ring stage: test 54 runs spec.yaml's
#               codes.trim_bench ring of it (ring.sp)
#   ring_start  a start gate's ring input (a) and enable (en) pins
# The damaged netlists tests 50 and 52 plant are deliberate test bugs, not
# what a view needs: each cell's are in its damage table under tests/
# (tests/cases/damage/<cell>.tcl; tests/benches/damage.tcl).
# Read when first asked, from the cell's own folder (fetsize::cell_dir:
# cells/<cell>/, or a study's folder before the cell joins the library).
namespace eval bench { variable table [dict create] }

# A cell's table entry (empty when the cell has none) and one field of it.
proc bench::table {cell {key ""} {default ""}} {
    variable table
    if {![dict exists $table $cell]} {
        set f [file join [::fetsize::cell_dir $cell] $cell.bench.tcl]
        dict set table $cell [expr {[file exists $f] ? [apply {{file} { source $file; set bench }} $f] : {}}]
    }
    set e [dict get $table $cell]
    if {$key eq ""} { return $e }
    expr {[dict exists $e $key] ? [dict get $e $key] : $default}
}
