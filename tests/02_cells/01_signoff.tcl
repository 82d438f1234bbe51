# Sign-off of every cell as the build stage (02_cells/00_rebuild, tcl/build.tcl)
# ran it on the cell rebuilt from source, read from
# build/lib/<cell>/<cell>.signoff.tcl (not run again): Magic drc(full) and the
# kit's KLayout deck report zero on the cell between kit taps, in an abutment
# array, among kit cells and beside the other cells; LVS matches the hand CDL
# (by name and by position); every control pin keeps two access points in
# every placement (the outputs are reported); no kit cell is XOR-equal.
source [file join [file dirname [info script]] .. lib.tcl]
each_cell cell {
    set f [file join [fetsize::build::dir $cell] $cell.signoff.tcl]
    check {[file exists $f]} "$cell: the build stage's sign-off, read (not run again)"
    set r [fetsize::read_file $f]
    fetsize::extract::load_cell $cell
    set d [dict get $r drc]
    foreach l [dict get $d report] { puts "  $l" }
    check {[dict get $d errors] == [spec tolerances drc_errors]} "$cell: DRC 0 errors, both decks: between taps, abutment array, among kit cells, beside the other cells"
    check {[dict get $r lvs] eq ""} "$cell: LVS matches the hand CDL"
    set acc [dict get $r access]
    foreach pin [dict get [set ::${cell}::cell] control] {
        check {[dict get $acc $pin min] >= [spec pin_access min_points_control_pin]} \
            "$cell: pin $pin: [dict get $acc $pin min] access points in the worst placement"
    }
    foreach pin [dict get [::fetsize::char::cell $cell] output] {
        puts "  $cell: pin $pin: [dict get $acc $pin min] access points in the worst placement"
    }
    check {[dict get $r kit_equal] eq ""} "$cell: no sky130_fd_sc_hd cell is XOR-equal in diff, poly and met1"
}
# LVS that cannot run fails: netgen off PATH, with the last match's
# reports left in the folder, is a numbered error (FE-0506), never a match
set cell [lindex [cells] 0]
set dir [built $cell]
set keep $env(PATH)
set env(PATH) [join [lmap p [split $keep :] { if {[file executable [file join $p netgen]]} continue; set p }] :]
set bad [catch {fetsize::signoff::lvs $dir [file join $dir $cell.lvs.spice] [file join $root cells $cell $cell.cdl] $cell} msg]
set env(PATH) $keep
check {$bad && [string match "FE-0506:*" $msg]} "caught: $cell: LVS with netgen off PATH and a matching report of the last run left beside it: FE-0506, not a match"
set l [fetsize::signoff::lvs $dir [file join $dir $cell.lvs.spice] [file join $root cells $cell $cell.cdl] $cell]
check {$l eq ""} "$cell: LVS matches again with netgen back on PATH"
