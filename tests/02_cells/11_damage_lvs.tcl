# LVS gate (fetsize::signoff::lvs), both sides, on every cell: an untouched
# copy of the built layout matches the hand CDL; each deliberate test bug
# below is a damaged copy of that layout, its target found in the copy's
# own layout (the GDS's nets, the extraction's devices), and counts as
# caught only when the gate names the class of mismatch it must cause
# (tests/tools/lvs_damage.tcl lvs_expect); a copy whose layout netlist is
# garbled must be judged a failure of the bench (FE-0506), not caught.
# fe_dcotrim4_1's layout joins its stacks' inner nodes with li1: its inner
# node is cut by its own test, 12_damage_lvs_trim.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $root tests tools lvs_damage.tcl]

# The deliberate test bugs: {case what class}, the class of the LVS
# gate's problem that must name each (the layout loses or changes a pin's
# connection, so netgen's pin matching fails; a node split in two leaves
# nets without a counterpart).
set bugs {
    contact "the poly contacts of the first input removed (its gates float)" "pins do not match"
    swap    "the labels of the first two inputs swapped (neither cell is symmetric in them)" "pins do not match"
    inner   "an nMOS series node's diffusion cut between its two gates" "badnets"
}

each_cell cell {
    set dir [built $cell]
    set cdl [file join $root cells $cell $cell.cdl]
    lassign [dict get [info_of $cell] inputs] A B

    set ok [damage_text $cell ${cell}_lvs_inside {}]
    set lay [fetsize::extract::lvs $cell $ok]
    lvs_expect pass "" "$cell: an untouched copy" $cell $ok $lay $cdl
    set gA [gated_by $lay $cell $A]
    set gB [gated_by $lay $cell $B]

    foreach {case what class} $bugs {
        set gate "the LVS gate (fetsize::signoff::lvs), its problem '$class ...'"
        switch -- $case {
            contact {
                set edit ""
                set cuts [gate_contacts $cell [file join $dir $cell.gds] $A]
                check {[llength $cuts] > 0} "$cell: $A's poly contacts found in its GDS ([llength $cuts])"
                foreach r $cuts {
                    lassign $r x1 y1 x2 y2
                    append edit "box values ${x1}um ${y1}um ${x2}um ${y2}um\nerase pc\n"
                }
                set copy [damage $cell ${cell}_lvs_contact $edit]
                set what "$cell: the poly contacts of $A removed"
            }
            swap {
                set copy [damage_text $cell ${cell}_lvs_swap [list " $A\$" " TMP" " $B\$" " $A" " TMP\$" " $B"]]
                set what "$cell: the labels of $A and $B swapped"
            }
            inner {
                set n [series_node $cell $ok]
                if {$n eq ""} {
                    set own [file join $root tests 02_cells 12_damage_lvs_trim.tcl]
                    check {[regexp "\nset cell $cell\n" [fetsize::read_file $own]]} \
                        "$cell: no uncontacted nMOS series node in its layout; its own test (12_damage_lvs_trim) cuts an inner node"
                    continue
                }
                lassign $n node x1 y1 x2 y2
                set m [expr {($x1 + $x2) / 2.0}]
                set copy [damage $cell ${cell}_lvs_inner "box values [fetsize::um [expr {$m - 0.05}]]um [fetsize::um [expr {$y1 - 0.05}]]um [fetsize::um [expr {$m + 0.05}]]um [fetsize::um [expr {$y2 + 0.05}]]um\nerase ndiff"]
                set what "$cell: the series node $node cut between its gates ($x1..$x2 um)"
            }
        }
        bug_note $copy 11_damage_lvs.tcl $what $gate
        set l [fetsize::extract::lvs $cell $copy]
        # the damage is in the copy's extraction
        switch -- $case {
            contact { check {![llength [gated_by $l $cell $A]]} "$what: no device of the copy is gated by $A" }
            swap    { check {[gated_by $l $cell $A] eq $gB && [gated_by $l $cell $B] eq $gA} "$what: the copy's $A gates what $B gated and the reverse" }
            inner   {
                set e [ext_of $cell $copy]
                set uses [llength [lsearch -all [concat {*}[lmap d [dict get $e devices] { lrange $d 5 7 }]] $node]]
                check {$uses < 2} "$what: the copy has no node $node joining two devices"
            }
        }
        lvs_expect fail $class $what $cell $copy $l $cdl
    }

    # the bench crashed: the copy's layout netlist with its .subckt card
    # misspelt (netgen reads no cell from it)
    set copy [damage_text $cell ${cell}_lvs_crash {}]
    set l [fetsize::extract::lvs $cell $copy]
    fetsize::write_file $l [regsub -nocase -line {^\.subckt } [fetsize::read_file $l] {.subckx }]
    bug_note $copy 11_damage_lvs.tcl "$cell: the layout netlist's .subckt card misspelt" \
        "none: the LVS gate must stop with FE-0506 (netgen did not compare), a failure of the bench"
    lvs_crash "$cell: the layout netlist's .subckt card misspelt" $cell $copy $l $cdl
}
