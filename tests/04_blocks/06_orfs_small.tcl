# The library in a user's design: fe_small (tests/cases/orfs_small: each
# cell of the library once, kit flops, Yosys glue) through the stock ORFS
# Makefile on sky130hd with the platform's defaults (its power grid, its
# placer, its clock tree, 50 % utilisation) and orfs/fetsize.mk included
# in one line of its config.mk, FETSIZE_HOME from the environment. Its
# gates: route (no DRT-0073, no route DRC), rails (no supply pin on the
# other supply's rail or on none) and LVS of the final GDS (Magic + netgen
# against the flow's final netlist). Damaged copies, each a copy of the
# project with one file made a deliberate test bug and the product's flow
# run on it unchanged, caught only by the gate and reason named
# (tests/blocks.tcl): the fragment without its PDN hook (pdngen's
# follow-pins across the double-height rows: the rail check and LVS must
# fail; the stock flow's IR-drop analysis may stop its final report with
# PSM-0069, which names no cause, and nothing else may fail). A copy that crashes the bench: the library not built
# (no build/lib/fetsize.lef: the flow stops with FE-0650, not caught).
source [file join [file dirname [info script]] .. lib.tcl]
source [file join [file dirname [info script]] .. blocks.tcl]

library
set name orfs_small
set gates {route rails lvs}
set cfg [file join $root tests cases $name config.mk]
set rd [fetsize::build_dir blocks $name main]
set r [fetsize::block::flow_of $cfg $rd -gates $gates]
foreach l [fetsize::block::summary $r] { puts "  $l" }
check {[regexp -line {^\s*include \$\(FETSIZE_HOME\)/orfs/fetsize\.mk$} [fetsize::read_file $cfg]]} \
    "the design's config.mk includes the fragment in one line: include \$(FETSIZE_HOME)/orfs/fetsize.mk"
set c [fetsize::block::config_of $cfg]
set top [dict get $c DESIGN_NAME]
set used [lsort -unique [lmap i [dict get [fetsize::block::read_verilog [file join $rd $top.v]] insts] { lindex $i 1 }]]
set own [lmap x [fetsize::cells] { if {$x ni $used} continue; set x }]
check {$own eq [fetsize::cells]} "$top uses every cell of the library: [join $own {, }]"
check {[dict get $r fails] eq ""} "routed with [dict get $r pnr drt0073] DRT-0073 and [dict get $r pnr route_drc] route DRC violations,\
 [dict get $r rails other] of [dict get $r rails pins] supply pins on the other supply's rail and [dict get $r rails none] on none, LVS: Circuits match uniquely"
set log [fetsize::read_file [file join $rd flow.log]]
foreach hook {{\d+ taps of \S+ in aligned columns every \d+ sites} {\d+ double-height rows hidden from pdngen} \
              {\d+ double-height rows restored after pdngen} {\d+ cells legalized for detailed placement}} {
    check {[regexp -line "^fetsize: $hook$" $log]} "the fragment's hook ran: [regexp -inline -line "fetsize: $hook" $log]"
}

# damaged copy: the fragment without its PDN hook
set copy [project_copy $name pdn]
file mkdir [file join $copy tests cases]
file copy [file dirname $cfg] [file join $copy tests cases]
plant [file join $copy orfs fetsize.mk] # "the PDN hook left out: pdngen sees the double-height rows;\nevery second VGND rail of them becomes VDD: the rail check and the LVS gate must fail." \
    [list {^export (PRE|POST)_PDN_TCL .*\n} ""]
set d [design_in $copy [file join $copy tests cases $name config.mk] [file join $copy build blocks $name main] $gates]
set others [lsearch -all -inline -not -regexp [dict get $d fails] {^(rails|lvs): }]
check {[llength $others] <= 1 && [lsearch -not -glob $others "report: the flow's final report stopped: *PSM-*"] < 0} \
    "the copy without the PDN hook routes clean; the flow's own IR-drop analysis, if anything, stops its final report without naming the cause ([join $others {; }])"
must_catch [dict get $d fails] "rails: * supply pins on the other supply's rail: *" "the PDN hook left out (the rail check)"
must_catch [dict get $d fails] "lvs: final result is not a unique match" "the PDN hook left out (LVS)"

# a copy that crashes the bench: the library not built
set copy [project_copy $name nolib]
file mkdir [file join $copy tests cases]
file copy [file dirname $cfg] [file join $copy tests cases]
file delete [file join $copy build lib fetsize.lef]
fetsize::write_file [file join $copy build lib README] "deliberate test bug: fetsize.lef removed (the library not built); the flow must stop with FE-0650, a failure of the bench.\n"
set d [design_in $copy [file join $copy tests cases $name config.mk] [file join $copy build blocks $name main] $gates]
must_be_bench [dict get $d fails] "rails: * supply pins on the other supply's rail: *" "the library not built"
check {[string match "*FE-0650: the fetsize library is not built: *fetsize.lef is missing; run `make lib`*" [dict get $d fails]]} \
    "the flow stopped with FE-0650, naming the missing view and make lib"
