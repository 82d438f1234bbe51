# Gate d: Magic extracts the merged GDS of dcoen_ring and netgen compares it
# with a schematic written from the block's own netlist (kit CDL for the kit
# cells, the hand CDL for fe_dcoen_1), judged on "Circuits match uniquely",
# property errors and pin matching, not on netgen's exit code.
# LVS must see the VGND rails: a run whose pdngen kept the double-height
# rows (the pitfall of notes/pnr.md: every second VGND rail of them becomes
# VPWR) routes clean yet fails LVS. A netlist with one ring inverter fed
# from the wrong stage fails too.
source [file join [file dirname [info script]] .. lib.tcl]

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

# damage: the netlist with u_ring6 fed from r4 instead of r5
set c [fetsize::block::config $block cases]
set v [fetsize::read_file [lindex [dict get $c SYNTH_NETLIST_FILES] 0]]
set bad [string map {"u_ring6 (.A(r5)" "u_ring6 (.A(r4)"} $v]
check {$bad ne $v} "damaged netlist differs in u_ring6's input"
set cases [fetsize::build_dir blocks $block cases]
file mkdir $cases
set bv [file join $cases $block.ring6.v]
fetsize::write_file $bv $bad
set gds [file join [fetsize::block::run_dir $block main] $block.gds]
caught [fetsize::block::lvs [dict replace $c SYNTH_NETLIST_FILES $bv] $gds [file join $cases lvs_ring6]] \
    "netlist with u_ring6 fed from the wrong stage"

# damage: pdngen sees the double-height rows
set d [fetsize::block::flow $block -run damage_pdn -overrides {PDN_HIDE_DH_ROWS 0}]
check {[fetsize::block::gate_route [dict get $d pnr]] eq ""} "the pitfall run routes clean (the router does not see it)"
caught [dict get $d lvs] "pdngen turned double-height VGND rails to VPWR"
set lay [fetsize::read_file [file join [fetsize::block::run_dir $block damage_pdn] lvs $block.lay.spice]]
regexp -line "^\\.subckt $block (.*)$" $lay -> ports
check {"VGND" ni $ports} "the extracted block has no VGND of its own any more (ports: $ports)"
