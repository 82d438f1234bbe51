# LVS gate, both sides: an untouched copy matches the hand CDL; the only
# contact of A's gate removed, A and EN swapped, and the node between the two
# nMOS of one row cut must each fail.
source [file join [file dirname [info script]] .. lib.tcl]
set cell fe_dcoen_1
fetsize::extract::load_cell $cell
set shapes [fetsize::read_file [file join [built $cell] $cell.shapes]]
set p [dict merge [fetsize::tech rules] [set ::${cell}::cell]]

set dir [damage_text $cell lvs_inside {}]
check {[lvs_of $cell $dir] eq ""} "an untouched copy matches"

# A's poly contact, as the generator reports it
lassign [dict get $shapes contacts A] xc yc
set c [expr {[dict get $p licon] / 2.0}]
set dir [damage $cell lvs_contact "box values [expr {$xc - $c}]um [expr {$yc - $c}]um [expr {$xc + $c}]um [expr {$yc + $c}]um\nerase pc"]
set l [lvs_of $cell $dir]
puts "  $l"
check {$l ne ""} "caught: the only contact of A's gate removed"

set dir [damage_text $cell lvs_swap {{ A$} { TMP} { EN$} { A} { TMP$} { EN}}]
set l [lvs_of $cell $dir]
puts "  $l"
check {$l ne ""} "caught: A and EN swapped"

# bottom row inner node: a sliver across the diffusion of its first inner
# node column (between an A and an EN gate), as the generator reports it
lassign [dict get $shapes inner] mid n0 n1
set cut0 [fetsize::um [expr {$mid - 0.05}]]
set cut1 [fetsize::um [expr {$mid + 0.05}]]
set dir [damage $cell lvs_inner "box values ${cut0}um [expr {$n0 - 0.05}]um ${cut1}um [expr {$n1 + 0.05}]um\nerase ndiff"]
set l [lvs_of $cell $dir]
puts "  $l"
check {$l ne ""} "caught: the node between the two nMOS of the bottom row cut"
