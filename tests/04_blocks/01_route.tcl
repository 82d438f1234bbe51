# Gate b: OpenROAD places dcoen_ring (fe_dcoen_1, kit inverters and kit
# flops, -additional_sites) at the spec's utilisation or more and routes it
# with no DRT-0073 (no access point) and no routing DRC violation; the stock
# placer's steps after the project's legalizer must succeed.
# Limits from both sides where they have two: utilisation 0.05% under the
# spec fails and the spec value passes; one DRT-0073 or one route violation
# fails and none passes. Damaged copies, each caught only by the gate and
# reason it names (tests/blocks.tcl): a routing report with one violation
# added, and one missing; and, each a copy of the project with one file
# made a deliberate test bug and the product's `block` command run on it
# unchanged, a LEF with a met1 obstruction over fe_dcoen_1's pins
# (DRT-0073), a legalizer that leaves the global placement as it is
# (detailed_placement fails: FE-0607), a cell moved off its site after
# detailed_placement (improve_placement fails: FE-0608), and the block's
# netlist with a syntax error (the bench crashes: not caught).
source [file join [file dirname [info script]] .. lib.tcl]
source [file join [file dirname [info script]] .. blocks.tcl]

set block dcoen_ring
set r [fetsize::block::ensure $block]
foreach l [fetsize::block::summary $r] { puts "  $l" }
set p [dict get $r pnr]
set pct [expr {100 * [spec blocks dco64 utilisation]}]

check {[fetsize::block::gate_route $p] eq ""} "routed: [dict get $p drt0073] DRT-0073, [dict get $p route_drc] route DRC violations"
check {[fetsize::block::gate_util [dict get $p util_logic] $pct] eq ""} \
    [format "utilisation %.1f%% >= %s%% (%.1f%% with taps)" [expr {100 * [dict get $p util_logic]}] $pct [expr {100 * [dict get $p util]}]]
set log [fetsize::read_file [file join [fetsize::block::run_dir $block main] pnr.log]]
check {[string first "Detailed placement improvement" $log] >= 0 && ![regexp -line {^\[(?:WARNING|ERROR) DPL-} $log]} \
    "detailed_placement and improve_placement ran on the legalized placement with no DPL warning or error"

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
must_catch [fetsize::block::gate_util [expr {$u - 0.0005}] $pct] "util: utilisation * below $pct%" "utilisation 0.05% under the spec"
must_pass [fetsize::block::gate_util $u $pct] "utilisation exactly at the spec passes"
set ok [dict merge $p {done 1 ended "" drt0073 0 route_drc 0}]
must_pass [fetsize::block::gate_route $ok] "0 DRT-0073 and 0 route violations pass"
must_catch [fetsize::block::gate_route [dict merge $ok {drt0073 1}]] "route: 1 DRT-0073 *" "one DRT-0073"
must_catch [fetsize::block::gate_route [dict merge $ok {route_drc 1}]] "route: 1 routing DRC violations" "one route DRC violation"

# damaged copies of the router's report: one violation more is counted; a
# report that is not there is a route check that did not run
set rd [fetsize::block::run_dir $block main]
set cases [case_dir $block route_reports]
set bad [file join $cases route_drc_plus1.rpt]
fetsize::write_file $bad "[fetsize::read_file [file join $rd route_drc.rpt]]violation type: Short\n  srcs: net_a net_b\n  bbox = ( 5, 5 ) - ( 5.1, 5.2 ) on Layer met1\n"
set n [fetsize::block::count_drc_report $bad]
check {$n == [dict get $p route_drc] + 1} "the report with one violation added counts $n"
must_catch [fetsize::block::gate_route [dict merge $ok [list route_drc $n]]] "route: $n routing DRC violations" \
    "a route report with one violation added"
set n [fetsize::block::count_drc_report [file join $cases no_such_route_drc.rpt]]
must_catch [fetsize::block::gate_route [dict merge $ok [list route_drc $n]]] "route: did not run: no detailed-route DRC report" \
    "no detailed-route DRC report"

# damaged copy: a met1 obstruction over fe_dcoen_1's pin pads leaves the
# router no access point (DRT-0073), and the flow stops there
set copy [project_copy $block access]
set lef [file join $copy cells fe_dcoen_1 fe_dcoen_1.lef]
regexp {SIZE (\S+) BY} [fetsize::read_file $lef] -> w
plant $lef # "a met1 obstruction over every pin pad of fe_dcoen_1;\nthe route gate must stop routing with DRT-0073 (no access point)." \
    [list {^  OBS$} "  OBS\n      LAYER met1 ;\n        RECT 0.000 0.400 $w 5.040 ;"]
set d [flow_in $copy $block]
must_catch [dict get $d fails] "route: * DRT-0073 (no access point)" "fe_dcoen_1 pins under a met1 obstruction"

# damaged copy: the legalizer stacks every cell on one spot, so
# detailed_placement has to move them all at 90 % and cannot (DPL-0036)
set copy [project_copy $block legalize]
plant [file join $copy tcl openroad legalize.tcl] # "the legalizer puts every movable cell on one spot, 10 um into the die;\nthe route gate must stop the flow with FE-0607 (detailed_placement failed)." \
    [list {^(proc fetsize::or::legalize \{\} \{)$} "\\1
    foreach i \[\[ord::get_db_block\] getInsts\] {
        if {\[\$i getPlacementStatus\] eq \"PLACED\"} { \$i setLocation \[dbu 10\] \[dbu 10\] }
    }
    return 0"]
set d [flow_in $copy $block]
must_catch [dict get $d fails] "route: did not run: *FE-0607: detailed_placement failed*" "a legalizer that stacks every cell on one spot"

# damaged copy: a cell moved off its site after detailed_placement; the
# placer's own legality check inside improve_placement warns, which must
# fail the step
set copy [project_copy $block improve]
plant [file join $copy tcl openroad pnr.tcl] # "after detailed_placement u_ring6 is moved to the die's corner, off every row;\nthe route gate must stop the flow with FE-0608 (improve_placement failed)." \
    [list {^(\s*placer_step 0607 detailed_placement)$} "\\1\n    \[\[ord::get_db_block\] findInst u_ring6\] setLocation 0 0"]
set d [flow_in $copy $block]
must_catch [dict get $d fails] "route: did not run: *FE-0608: improve_placement failed*" "a cell off its site before improve_placement"

# a copy that crashes the bench: the block's netlist with a syntax error
set copy [project_copy $block netlist_syntax]
plant [file join $copy blocks $block $block.v] // "u_ring6's statement has lost its semicolon: openroad cannot read the netlist;\nno gate can catch a fault here: the bench fails." \
    [list {^(\s*sky130_fd_sc_hd__inv_1 u_ring6 \(.*\));$} {\1}]
set d [flow_in $copy $block]
must_be_bench [dict get $d fails] "route: * DRT-0073 (no access point)" "the block's netlist with a syntax error"
