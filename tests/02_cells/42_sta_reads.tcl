# OpenSTA reads each committed Liberty of each cell without an error or a
# warning, links a netlist that uses the cell, and computes the delays and
# slews of every arc of every pin pair at the datasheet point that the
# project's own Liberty reader interpolates from one of the pair's timing
# groups (so the tables' orientation and units read the same in both);
# each group with a `when` (each code of a trim cell, each record of a cell
# with several outputs) has its own delay under set_case_analysis of the
# pins its when names, and with no case analysis a pair takes its default
# group's (the slowest). Damaged copies are caught by the same gate: a
# closing brace lost (syntax error), a function naming an unknown pin, a
# table row short of an entry. A sequential cell (info `ff`), clocked on its
# clock pin: sta's library setup and hold time of each data edge and its
# required pulse width are the project's reader's constraint tables at the
# datasheet point's transition.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests views.tcl]

each_cell cell {
    puts "== $cell"
    set work [fetsize::build_dir $cell sta_reads]
    file delete -force $work
    file mkdir $work
    set libs {}
    foreach corner [fetsize::corners 1] { dict set libs $corner [file join $::root cells $cell $cell.$corner.lib] }
    sta_cases $cell $libs $work
    if {[fetsize::char::seq [fetsize::char::cell $cell]]} { sta_seq_cases $cell $libs $work }
}
