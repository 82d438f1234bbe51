# Gate d: Magic extracts the merged GDS of dcoen_ring and netgen compares it
# with a schematic written from the block's own netlist (kit CDL for the kit
# cells, the hand CDL for the project's cells), judged on "Circuits match
# uniquely", property errors and pin matching, not on netgen's exit code.
# Damaged copies, each caught only by the gate and netgen mismatch class it
# names (tests/blocks.tcl): LVS must see the VGND rails, so a copy of the
# project whose pdn script lets pdngen see the double-height rows (the
# pitfall of notes/pnr.md: every second VGND rail of them becomes VPWR)
# routes clean, passes the KLayout deck and STA, yet fails LVS with the
# block's pins unmatched; a netlist with one ring inverter fed from the
# wrong stage fails with nets that do not match. A copy that crashes the
# bench: the netlist with a syntax error (the schematic cannot be written:
# not caught).
source [file join [file dirname [info script]] .. lib.tcl]
source [file join [file dirname [info script]] .. blocks.tcl]

set block dcoen_ring
set r [fetsize::block::ensure $block]
check {[dict get $r lvs] eq ""} "LVS of the merged GDS: Circuits match uniquely, pins and properties match"
# both VGND rails of fe_dcoen_1 are pins of their own, each on the block's VGND
set lay [fetsize::read_file [file join [fetsize::block::run_dir $block main] lvs $block.lay.spice]]
regexp -line {^\.subckt fe_dcoen_1 (.*)$} $lay -> pins
set rails [lsearch -all -inline -glob $pins VGND*]
regexp -line {^X\S+ (.*) fe_dcoen_1$} $lay -> nets
set on [lmap p $rails { lindex $nets [lsearch -exact $pins $p] }]
check {[llength $rails] == 2 && [lsort -unique $on] eq "VGND"} "fe_dcoen_1's two VGND rails ($rails) are extracted apart and each meets the block's VGND"

# LVS of the routed GDS against a netlist copy, in a folder of its own
set c [fetsize::block::config $block cases_lvs]
set v [fetsize::read_file [lindex [dict get $c SYNTH_NETLIST_FILES] 0]]
set gds [file join [fetsize::block::run_dir $block main] $block.gds]
proc lvs_with {c gds case text} {
    set dir [case_dir [dict get $c DESIGN_NAME] $case]
    set bv [file join $dir [dict get $c DESIGN_NAME].v]
    fetsize::write_file $bv $text
    return [outcome lvs { fetsize::block::gate_lvs [fetsize::block::lvs [dict replace $c SYNTH_NETLIST_FILES $bv] $gds [file join $dir lvs]] }]
}
must_pass [lvs_with $c $gds same $v] "LVS against an unchanged copy of the netlist, in a folder of its own, matches"

# damage: the netlist with u_ring6 fed from r4 instead of r5
set bad [string map {"u_ring6 (.A(r5)" "u_ring6 (.A(r4)"} $v]
check {$bad ne $v} "damaged netlist differs in u_ring6's input"
set bad "// deliberate test bug: u_ring6 fed from r4 instead of r5; the LVS gate must fail with nets that do not match.\n$bad"
must_catch [lvs_with $c $gds ring6 $bad] "lvs: badnets in *$block*" "netlist with u_ring6 fed from the wrong stage"

# damage: pdngen sees the double-height rows (a copy of the project whose
# pdn script does not hide them), run through the product's block command
set copy [project_copy $block pdn]
plant [file join $copy tcl openroad pdn.tcl] # "pdngen is let see the double-height rows (they are not hidden while it runs);\nevery second VGND rail of them becomes VPWR: the LVS gate must fail with the block's pins unmatched." \
    [list {^(\s*set saved )\[dh_rows_hide\]$} {\1{}}]
set d [flow_in $copy $block]
set others [lsearch -all -inline -not -glob [dict get $d fails] {lvs: *}]
check {$others eq ""} "the pitfall run fails no other gate: it routes clean, passes the KLayout deck and STA"
must_catch [dict get $d fails] "lvs: pins do not match" "pdngen turned double-height VGND rails to VPWR"
set lay [fetsize::read_file [file join $copy build blocks $block main lvs $block.lay.spice]]
regexp -line "^\\.subckt $block (.*)$" $lay -> ports
check {"VGND" ni $ports} "the extracted block has no VGND of its own any more (ports: $ports)"

# a copy that crashes the bench: the netlist with a syntax error
set bad [regsub {(u_ring6 [^;]*);} $v {\1}]
check {$bad ne $v} "the netlist's u_ring6 statement lost its semicolon"
set bad "// deliberate test bug: u_ring6's statement has lost its semicolon; the schematic cannot be written from it: no gate can catch a fault here, the bench fails.\n$bad"
must_be_bench [lvs_with $c $gds syntax $bad] "lvs: badnets in *$block*" "the netlist with a syntax error"
