# LVS gate (fetsize::signoff::lvs) on fe_dcotrim4_1, both sides: an
# untouched copy of the built layout matches the hand CDL; each deliberate
# test bug below is a damaged copy of that layout and counts as caught only
# when the gate names the class of mismatch it must cause
# (tests/tools/lvs_damage.tcl lvs_expect): T0's only poly contact removed (found
# in the GDS), the A and enable gates of one trim unit exchanged (bit 0's
# p stack: VPWR-A-p-T0b-Y instead of VPWR-T0b-p-A-Y), and an inner node cut
# (the li1 line m joining one pair of A and T3 nMOS fingers). The last two
# are placed by the generator's own floorplan procedures (plan, levels),
# which draw the cell. A copy whose layout netlist was never extracted (a
# missing file) must be judged a failure of the bench (FE-0506), not caught.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $root tests tools lvs_damage.tcl]
set cell fe_dcotrim4_1
if {$cell ni [cells]} { puts "$cell is not among this run's cells ([cells])"; return }
time_cell $cell {
fetsize::extract::load_cell $cell
set t [fetsize::tech]
set p [dict merge [dict get $t rules] [dict get $t template] [set ::${cell}::cell] [::${cell}::_defaults]]
set pl [::${cell}::plan $p]
set H [dict get $p cell_height]
set cdl [file join $root cells $cell $cell.cdl]
set dir [built $cell]
proc box {x1 y1 x2 y2} {
    return "box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]"
}
# A damaged copy, its note, its LVS netlist
proc copy_of {case edit what gate} {
    set d [damage $::cell $case $edit]
    bug_note $d 12_damage_lvs_trim.tcl $what $gate
    return [fetsize::extract::lvs $::cell $d]
}

set ok [damage_text $cell lvs_trim_inside {}]
set lay [fetsize::extract::lvs $cell $ok]
lvs_expect pass "" "an untouched copy" $cell $ok $lay $cdl

# Deliberate test bug: T0's only poly contact removed; T0's pin is left
# on no gate, so the LVS gate must say "pins do not match".
set cuts [gate_contacts $cell [file join $dir $cell.gds] T0]
check {[llength $cuts] == 1} "T0 has one poly contact in the GDS"
lassign [lindex $cuts 0] x1 y1 x2 y2
set what "the only contact of T0 removed"
set l [copy_of lvs_trim_contact "[box $x1 $y1 $x2 $y2]\nerase pc" $what "the LVS gate, its problem 'pins do not match'"]
check {![llength [gated_by $l $cell T0]]} "$what: no device of the copy is gated by T0"
lvs_expect fail "pins do not match" $what $cell [file dirname $l] $l $cdl

# Deliberate test bug: bit 0's p stack, the A gate (first gate) and the T0b
# gate (second) exchanged; the stack's devices and nets stay, only which
# gate sits next to Y changes, so the LVS gate must say
# "final result is not a unique match" with a device without a
# counterpart ("badelements"). Cut the A column in the middle and the T0b
# column between its FET and the bus; join the A gate's upper part to the
# T0b bus, and the T0b gate's lower part to the A column below the cut.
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
set what "A and T0b gates exchanged in bit 0's p stack"
set l [copy_of lvs_trim_swap $edit $what "the LVS gate, its problem 'badelements ...'"]
set moved {}
foreach g [gated_by $l $cell A] { if {$g ni [gated_by $lay $cell A]} { lappend moved $g } }
check {[llength $moved] == 1 && "VPWR" in [lindex $moved 0]} "$what: one of the copy's A pMOS now on VPWR ($moved)"
lvs_expect fail "badelements" $what $cell [file dirname $l] $l $cdl

# Deliberate test bug: the li1 line m of bit 3's first half period cut
# where it crosses the middle; the node splits in two, so the LVS gate must
# say "badnets".
set b3 [dict get $pl bits 3]
set xm [lindex [dict get $b3 cx] [lsearch [dict get $b3 ct] M]]
set r [dict get $p row_height]
set what "the node m between a pair of A and T3 nMOS cut"
set l [copy_of lvs_trim_inner "[box [expr {$xm - 0.1}] [expr {$r - 0.1}] [expr {$xm + 0.1}] [expr {$r + 0.1}]]\nerase locali" \
           $what "the LVS gate, its problem 'badnets ...'"]
check {[llength [dict get [fetsize::netlist::parse $l $cell] devices]] == [llength [dict get [fetsize::netlist::parse $lay $cell] devices]]} \
    "$what: the copy has the untouched copy's devices"
lvs_expect fail "badnets" $what $cell [file dirname $l] $l $cdl

# The bench crashed: a copy whose layout netlist was never extracted
set d [damage_text $cell lvs_trim_crash {}]
bug_note $d 12_damage_lvs_trim.tcl "a copy whose layout netlist was never extracted (a missing file)" \
    "none: the LVS gate must stop with FE-0506 (netgen did not compare), a failure of the bench"
lvs_crash "a copy whose layout netlist was never extracted" $cell $d [file join $d $cell.lvs.spice] $cdl
}
