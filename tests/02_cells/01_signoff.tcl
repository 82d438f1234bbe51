# Sign-off of fe_dcoen_1 as built from source: Magic drc(full) and the kit's
# KLayout deck report zero on the cell between kit taps and in an abutment
# array; LVS matches the hand CDL; A and EN keep two access points in every
# placement; no kit cell is XOR-equal.
source [file join [file dirname [info script]] .. lib.tcl]
set cell fe_dcoen_1
set dir [built $cell]
fetsize::extract::load_cell $cell
set d [fetsize::signoff::drc $cell $dir]
foreach l [dict get $d report] { puts "  $l" }
check {[dict get $d errors] == [spec tolerances drc_errors]} "DRC: 0 errors, both decks: between taps, abutment array, among kit cells"
set l [fetsize::signoff::lvs $dir [file join $dir $cell.lvs.spice] [file join $root cells $cell $cell.cdl] $cell]
check {$l eq ""} "LVS matches the hand CDL"
set acc [fetsize::access::of_layout $cell $dir]
foreach pin {A EN} {
    check {[dict get $acc $pin min] >= [spec pin_access min_points_control_pin]} \
        "pin $pin: [dict get $acc $pin min] access points in the worst placement"
}
set same [fetsize::klayout::xor_kit [file join $dir $cell.gds] $cell]
check {$same eq ""} "no sky130_fd_sc_hd cell is XOR-equal in diff, poly and met1"
