# Gate b: each block (blocks/<block>: dco64, tdc32; every cell of the
# library, kit flops and glue Yosys synthesised) through the stock ORFS
# Makefile with orfs/fetsize.mk, at the spec's utilisation or more (cells
# without taps over the core, from ORFS's report), routed with no DRT-0073
# (no access point) and no routing DRC violation; the stock detailed
# placement ran on the project's legalizer's placement
# (PRE_DETAIL_PLACE_TCL) with no DPL warning or error; the kit's taps in
# aligned columns. This test goes first in its level: it builds what the
# library lacks (tests/blocks.tcl library) and runs each block's flow,
# which the rest of the level reads.
# Limits from both sides where they have two: utilisation 0.05% under the
# spec fails and the spec value passes (a report without the areas is a
# check that did not run); one DRT-0073 or one route violation fails and
# none passes; the flow's final report stopped by one error fails. Damaged
# copies, each caught only by the gate and reason it names
# (tests/blocks.tcl): a routing report with one violation added, and one
# missing; and, on the block whose table (tests/cases/blocks/<block>.tcl)
# runs the fragment's copies, each a copy of the project with one file made
# a deliberate test bug and the product's `block` command run on it
# unchanged, the library's LEF with a met1 obstruction over fe_dcoen_1's
# pins (DRT-0073), a legalizer that stacks every cell on one spot and a
# fragment without the legalizer's hook (the stock detailed placement
# fails at 90 %: DPL-0036), and the block's RTL with a syntax error (the
# bench crashes: not caught).
source [file join [file dirname [info script]] .. lib.tcl]
source [file join [file dirname [info script]] .. blocks.tcl]

library
foreach block [fetsize::block::names] {
    set r [fetsize::block::ensure $block]
    puts "  $block:"
    foreach l [fetsize::block::summary $r] { puts "  $l" }
    set p [dict get $r pnr]
    set pct [expr {100 * [spec blocks $block utilisation]}]
    set c [fetsize::block::config $block]

    check {[fetsize::block::gate_route $p] eq ""} "routed: [dict get $p drt0073] DRT-0073, [dict get $p route_drc] route DRC violations"
    check {[fetsize::block::gate_util [dict get $p util_logic] $pct] eq ""} \
        [format "utilisation %.1f%% >= %s%% (cells without taps; %.1f%% with them, as ORFS reports it)" \
             [expr {100 * [dict get $p util_logic]}] $pct [expr {100 * [dict get $p util]}]]
    set rd [fetsize::block::run_dir $block main]
    set log [fetsize::read_file [file join $rd flow.log]]
    check {[regexp -line {^fetsize: \d+ cells legalized for detailed placement$} $log] && [string first "Detailed placement improvement" $log] >= 0} \
        "the stock detailed placement ran on the project's legalizer's placement"
    check {![regexp -line {^\[(?:WARNING|ERROR) DPL-} $log]} "no DPL warning or error in the whole flow (placement, CTS, global route)"
    set used [lsort -unique [lmap i [dict get [fetsize::block::read_verilog [file join $rd $block.v]] insts] { lindex $i 1 }]]
    set own [lmap x [fetsize::cells] { if {$x ni $used} continue; set x }]
    check {$own eq [fetsize::cells] && [spec blocks $block uses] eq "every cell"} "$block uses every cell of the library: [join $own {, }]"

    # the kit's tap cell, one per hd row in each aligned column
    set def [fetsize::read_file [file join [fetsize::block::orfs_dir $c $rd results] 6_final.def]]
    set taps [regexp -all -inline -line {^\s*- TAP_\d+ (\S+) \+ \w+ \( (\d+) (\d+) \)} $def]
    set masters [lsort -unique [lmap {- m x y} $taps { set m }]]
    set xs [lsort -unique [lmap {- m x y} $taps { set x }]]
    set rows [llength [regexp -all -line -inline {^ROW \S+ unithd } $def]]
    check {$masters eq [list [spec kit tap_cell]]} "taps are the kit's [spec kit tap_cell]"
    check {[llength $taps] / 4 == [llength $xs] * $rows && [dict get $p taps] == [llength $taps] / 4} \
        "[expr {[llength $taps] / 4}] taps: [llength $xs] aligned column(s) x $rows hd rows"
}

# just past and just inside each limit
set u [expr {$pct / 100.0}]
must_catch [fetsize::block::gate_util [expr {$u - 0.0005}] $pct] "util: utilisation * below $pct%" "utilisation 0.05% under the spec"
must_pass [fetsize::block::gate_util $u $pct] "utilisation exactly at the spec passes"
must_be_bench [fetsize::block::gate_util "(no report)" $pct] "util: utilisation * below $pct%" "ORFS's report without its areas"
must_pass [fetsize::block::gate_report [dict merge $p {stopped {}}]] "a final report that ran to its end passes"
must_catch [fetsize::block::gate_report [dict merge $p {stopped {{[ERROR PSM-0069] Check connectivity failed on VSS.}}}]] \
    "report: the flow's final report stopped: *PSM-0069*" "a final report stopped by one error"
set ok [dict merge $p {done 1 ended "" drt0073 0 route_drc 0}]
must_pass [fetsize::block::gate_route $ok] "0 DRT-0073 and 0 route violations pass"
must_catch [fetsize::block::gate_route [dict merge $ok {drt0073 1}]] "route: 1 DRT-0073 *" "one DRT-0073"
must_catch [fetsize::block::gate_route [dict merge $ok {route_drc 1}]] "route: 1 routing DRC violations" "one route DRC violation"

# damaged copies of the router's report: one violation more is counted; a
# report that is not there is a route check that did not run
set rpt [file join [fetsize::block::orfs_dir $c $rd reports] 5_route_drc.rpt]
set cases [case_dir $block route_reports]
set bad [file join $cases route_drc_plus1.rpt]
fetsize::write_file $bad "[fetsize::read_file $rpt]violation type: Short\n  srcs: net_a net_b\n  bbox = ( 5, 5 ) - ( 5.1, 5.2 ) on Layer met1\n"
set n [fetsize::block::count_drc_report $bad]
check {$n == [dict get $p route_drc] + 1} "the report with one violation added counts $n"
must_catch [fetsize::block::gate_route [dict merge $ok [list route_drc $n]]] "route: $n routing DRC violations" \
    "a route report with one violation added"
set n [fetsize::block::count_drc_report [file join $cases no_such_route_drc.rpt]]
must_catch [fetsize::block::gate_route [dict merge $ok [list route_drc $n]]] "route: did not run: no detailed-route DRC report" \
    "no detailed-route DRC report"

set block [fragment_block]
set c [fetsize::block::config $block]
set rd [fetsize::block::run_dir $block main]
set p [dict get [fetsize::block::ensure $block] pnr]
set ok [dict merge $p {done 1 ended "" drt0073 0 route_drc 0}]

# damaged copy: a met1 obstruction over fe_dcoen_1's pin pads in the
# library's LEF leaves the router no access point (DRT-0073), and the flow
# stops there
set copy [project_copy $block access]
set lef [file join $copy build lib fetsize.lef]
regexp {MACRO fe_dcoen_1\s.*?SIZE (\S+) BY} [fetsize::read_file $lef] -> w
plant $lef # "a met1 obstruction over every pin pad of fe_dcoen_1;\nthe route gate must stop routing with DRT-0073 (no access point)." \
    [list {^(MACRO fe_dcoen_1\n(?:.*\n)*?)  OBS\n} "\\1  OBS\n      LAYER met1 ;\n        RECT 0.000 0.400 $w 5.040 ;\n"]
set d [flow_in $copy $block]
must_catch [dict get $d fails] "route: * DRT-0073 (no access point)" "fe_dcoen_1 pins under a met1 obstruction"

# damaged copy: the legalizer stacks every cell on one spot, so the stock
# detailed placement has to move them all at 90 % and cannot (DPL-0036)
set copy [project_copy $block legalize]
plant [file join $copy tcl openroad legalize.tcl] # "the legalizer puts every movable cell on one spot, 10 um into the die;\nthe route gate must stop the flow at detailed placement (DPL-0036)." \
    [list {^(proc fetsize::or::legalize \{\} \{)$} "\\1
    set n 0
    foreach i \[\[ord::get_db_block\] getInsts\] {
        if {\[\$i getPlacementStatus\] eq \"PLACED\"} { \$i setLocation \[dbu 10\] \[dbu 10\]; incr n }
    }
    return \$n"]
set d [flow_in $copy $block]
must_catch [dict get $d fails] "route: did not run: *DPL-0036*" "a legalizer that stacks every cell on one spot"

# damaged copy: the fragment without the legalizer's hook: the stock
# detailed placement alone fails with mixed heights at 90 %
set copy [project_copy $block no_legalizer]
plant [file join $copy orfs fetsize.mk] # "the legalizer's hook left out (no PRE_DETAIL_PLACE_TCL);\nthe route gate must stop the flow at the stock detailed placement (DPL-0036)." \
    [list {^export PRE_DETAIL_PLACE_TCL .*\n} ""]
set d [flow_in $copy $block]
must_catch [dict get $d fails] "route: did not run: *DPL-0036*" "the fragment without its legalizer hook"

# a copy that crashes the bench: the block's RTL with a syntax error
set copy [project_copy $block rtl_syntax]
plant [file join $copy blocks $block $block.v] // "[lindex [block_case $block syntax] 1]'s statement has lost its semicolon: Yosys cannot read the RTL;\nno gate can catch a fault here: the bench fails." \
    [list "^(\\s*[block_case $block syntax]\\(.*\\));\$" {\1}]
set d [flow_in $copy $block]
must_be_bench [dict get $d fails] "route: * DRT-0073 (no access point)" "the block's RTL with a syntax error"
