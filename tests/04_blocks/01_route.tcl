# Gate b: OpenROAD places dcoen_ring (fe_dcoen_1, kit inverters and kit
# flops, -additional_sites) at the spec's utilisation or more and routes it
# with no DRT-0073 (no access point) and no routing DRC violation.
# Limits from both sides where they have two: utilisation 0.05% under the
# spec fails and the spec value passes; one DRT-0073 or one route violation
# fails and none passes. Damage: a routing report with one violation added,
# and a LEF with a met1 obstruction over fe_dcoen_1's pins (DRT-0073).
source [file join [file dirname [info script]] .. lib.tcl]

set block dcoen_ring
set r [fetsize::block::ensure $block]
foreach l [fetsize::block::summary $r] { puts "  $l" }
set p [dict get $r pnr]
set pct [expr {100 * [spec blocks dco64 utilisation]}]

check {[fetsize::block::gate_route $p] eq ""} "routed: [dict get $p drt0073] DRT-0073, [dict get $p route_drc] route DRC violations"
check {[fetsize::block::gate_util [dict get $p util_logic] $pct] eq ""} \
    [format "utilisation %.1f%% >= %s%% (%.1f%% with taps)" [expr {100 * [dict get $p util_logic]}] $pct [expr {100 * [dict get $p util]}]]

# the kit's tap cell, one per hd row in each aligned column
set def [fetsize::read_file [file join [fetsize::block::run_dir $block main] $block.def]]
set taps [regexp -all -inline -line {^\s*- TAP_\d+ (\S+) \+ \w+ \( (\d+) (\d+) \)} $def]
set masters [lsort -unique [lmap {- m x y} $taps { set m }]]
set xs [lsort -unique [lmap {- m x y} $taps { set x }]]
check {$masters eq [list [spec kit tap_cell]]} "taps are the kit's [spec kit tap_cell]"
check {[llength $taps] / 4 == [llength $xs] * [dict get $p core_rows]} \
    "[expr {[llength $taps] / 4}] taps: [llength $xs] aligned column(s) x [dict get $p core_rows] rows"

# just past and just inside each limit
set u [expr {$pct / 100.0}]
caught [fetsize::block::gate_util [expr {$u - 0.0005}] $pct] "utilisation 0.05% under the spec"
check {[fetsize::block::gate_util $u $pct] eq ""} "utilisation exactly at the spec passes"
set ok [dict merge $p {done 1 drt0073 0 route_drc 0}]
check {[fetsize::block::gate_route $ok] eq ""} "0 DRT-0073 and 0 route violations pass"
caught [fetsize::block::gate_route [dict merge $ok {drt0073 1}]] "one DRT-0073"
caught [fetsize::block::gate_route [dict merge $ok {route_drc 1}]] "one route DRC violation"

# damage: the router's report with one violation more is counted
set rd [fetsize::block::run_dir $block main]
set bad [fetsize::build_dir blocks $block cases route_drc_plus1.rpt]
file mkdir [file dirname $bad]
fetsize::write_file $bad "[fetsize::read_file [file join $rd route_drc.rpt]]violation type: Short\n  srcs: net_a net_b\n  bbox = ( 5, 5 ) - ( 5.1, 5.2 ) on Layer met1\n"
set n [fetsize::block::count_drc_report $bad]
caught [fetsize::block::gate_route [dict merge $ok [list route_drc $n]]] "a route report with one violation added ($n counted)"

# damage: a met1 obstruction over fe_dcoen_1's pin pads leaves the router
# no access point (DRT-0073), and the flow stops there
set clef [file join $root cells fe_dcoen_1 fe_dcoen_1.lef]
set lef [fetsize::read_file $clef]
regexp {SIZE (\S+) BY} $lef -> w
set rect "RECT 0.000 0.400 $w 5.040 ;"
set lef [regsub {\n  OBS\n} $lef "\n  OBS\n      LAYER met1 ;\n        $rect\n"]
check {[string first $rect $lef] >= 0} "damaged LEF has the met1 obstruction ($rect)"
set dlef [fetsize::build_dir blocks $block cases fe_dcoen_1.met1_obs.lef]
fetsize::write_file $dlef $lef
set lefs [lmap l [dict get [fetsize::block::config $block cases] ADDITIONAL_LEFS] {
    expr {[file normalize $l] eq [file normalize $clef] ? $dlef : $l}
}]
set d [fetsize::block::flow $block -run damage_access -overrides [list ADDITIONAL_LEFS $lefs]]
check {[dict get $d pnr drt0073] > 0} "the blocked pins give [dict get $d pnr drt0073] DRT-0073"
caught [fetsize::block::gate_route [dict get $d pnr]] "fe_dcoen_1 pins under a met1 obstruction"
