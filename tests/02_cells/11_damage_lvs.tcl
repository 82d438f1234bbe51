# LVS gate, both sides, for every cell whose generator reports its poly
# contacts and an inner node (fe_dcotrim4_1 has its own, 12_damage_lvs_trim):
# an untouched copy matches the hand CDL; the only contact of the first
# input's gate removed, the first two inputs swapped (neither cell is
# symmetric in them), and an inner node of an nMOS stack cut must each fail.
source [file join [file dirname [info script]] .. lib.tcl]
each_cell cell {
    fetsize::extract::load_cell $cell
    set shapes [fetsize::read_file [file join [built $cell] $cell.shapes]]
    if {![dict exists $shapes contacts] || ![dict exists $shapes inner]} {
        puts "  $cell: no contacts/inner reported (its LVS damage test is its own)"
        continue
    }
    set p [dict merge [fetsize::tech rules] [set ::${cell}::cell]]
    lassign [dict get [fetsize::char::cell $cell] inputs] A B

    set dir [damage_text $cell ${cell}_lvs_inside {}]
    check {[lvs_of $cell $dir] eq ""} "$cell: an untouched copy matches"

    # A's poly contact, as the generator reports it
    lassign [dict get $shapes contacts $A] xc yc
    set c [expr {[dict get $p licon] / 2.0}]
    set dir [damage $cell ${cell}_lvs_contact "box values [expr {$xc - $c}]um [expr {$yc - $c}]um [expr {$xc + $c}]um [expr {$yc + $c}]um\nerase pc"]
    set l [lvs_of $cell $dir]
    puts "  $l"
    check {$l ne ""} "caught: $cell: the only contact of $A's gate removed"

    set dir [damage_text $cell ${cell}_lvs_swap [list " $A\$" " TMP" " $B\$" " $A" " TMP\$" " $B"]]
    set l [lvs_of $cell $dir]
    puts "  $l"
    check {$l ne ""} "caught: $cell: $A and $B swapped"

    # an inner node: a sliver across the diffusion of its column (x, the
    # diffusion's y span), as the generator reports it
    lassign [dict get $shapes inner] mid n0 n1
    set cut0 [fetsize::um [expr {$mid - 0.05}]]
    set cut1 [fetsize::um [expr {$mid + 0.05}]]
    set dir [damage $cell ${cell}_lvs_inner "box values ${cut0}um [expr {$n0 - 0.05}]um ${cut1}um [expr {$n1 + 0.05}]um\nerase ndiff"]
    set l [lvs_of $cell $dir]
    puts "  $l"
    check {$l ne ""} "caught: $cell: an inner node of an nMOS stack cut"
}
