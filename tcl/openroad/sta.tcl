# Timing of a routed block in OpenSTA: sta -no_init -no_splash -exit sta.tcl, run by
# tcl/block_sta.tcl with the config in the environment. Every corner of
# STA_CORNERS reads the kit's Liberty and the library's (FE_LIBS_<corner>),
# the flow's final netlist (FE_RUN_DIR/<design>.v) under the block's SDC,
# its clocks propagated through the tree the flow built, and the OpenRCX
# SPEF extracted at the RC corner it pairs with (<design>.<corner>.spef,
# tcl/openroad/rcx.tcl): a corner is
# never timed without its parasitics, so a missing SPEF stops sta here
# (FE-0606), and each corner's annotation is reported for the gate (every
# net but the rails must have parasitics; the output pins left open,
# which drive no load, are listed as such).
# Prints per corner its annotation ("FE-STA parasitics <corner>:" and
# sta's report) and one "FE-STA <corner> setup <slack> hold <slack>" line
# (ns), then the limit (max slew, fanout, capacitance) violators under
# "FE-STA limits:", then each TDC bin's clock and data arrival per corner
# ("FE-STA bin ...") and an SDF per corner; "FE-STA-DONE" last.
set design $::env(DESIGN_NAME)
set rd $::env(FE_RUN_DIR)
set corners $::env(STA_CORNERS)

define_corners {*}$corners
foreach corner $corners {
    foreach lib $::env(FE_LIBS_$corner) { read_liberty -corner $corner $lib }
}
read_verilog [file join $rd $design.v]
link_design $design
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
foreach corner $corners {
    set spef [file join $rd $design.$corner.spef]
    if {![file exists $spef]} {
        error "FE-0606: no SPEF for $corner ($spef): a block is not timed without its parasitics"
    }
    read_spef -name $corner -corner $corner $spef
}
# output pins the netlist leaves open (conb_1's unused tie, an output
# nobody reads): no net, or a net with no other pin, so no parasitics
set open {}
foreach inst [get_cells *] {
    foreach lp [get_lib_pins -quiet -of_objects [get_lib_cells -of_objects $inst]] {
        if {[get_property $lp direction] ne "output"} continue
        set name [get_full_name $inst]/[get_property $lp name]
        set pin [get_pins -quiet $name]
        set net [expr {$pin in {"" NULL} ? "" : [get_nets -quiet -of_objects $pin]}]
        if {$net in {"" NULL} || [llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] < 2} {
            lappend open $name
        }
    }
}
puts "FE-STA open: [lsort $open]"
foreach corner $corners {
    puts "FE-STA parasitics $corner:"
    report_parasitic_annotation -name $corner -report_unannotated
}

foreach corner $corners {
    report_checks -scenes $corner -path_delay max -fields {slew cap fanout} -digits 3
    report_checks -scenes $corner -path_delay min -digits 3
    set scene [sta::find_scene $corner]
    set s [expr {[sta::worst_slack_scene $scene max] * 1e9}]  ;# seconds -> ns
    set h [expr {[sta::worst_slack_scene $scene min] * 1e9}]
    puts [format "FE-STA %s setup %.3f hold %.3f" $corner $s $h]
}
# The ring runs on its own, so no constrained path crosses the project's
# ring cells: show the unconstrained path through each of them (its delays
# come from their Liberty).
foreach cell $::env(FETSIZE_LIB_CELLS) {
    foreach inst [get_cells -filter "ref_name == $cell"] {
        foreach pin [get_pins -of_objects $inst -filter "direction == output"] {
            report_checks -unconstrained -through $pin -digits 3
        }
    }
}
puts "FE-STA limits:"
report_check_types -max_slew -max_fanout -max_capacitance -violators -digits 3
# The TDC bins (every fe_tdcbin_1 whose D an input port reaches: a TDC's
# line from START; dco64's divider bin is reached from no port): per
# corner, the clock's arrival at the bin's CLK (the capture clock of the
# setup check at its D: the clock port through the flow's tree, its SPEF)
# and the data's arrival at its D from a rising input (START's edge down
# the line), both ns, printed "FE-STA bin <corner> <inst> clock <ns> data
# <ns>". With the SDC's derates at 1 for these lines only (they come after
# the gate's figures and limits), so that the skew and the bin are the routed block's
# delays, not the derated bounds that the slack uses.
set_timing_derate -early 1.0
set_timing_derate -late 1.0
proc fe_bin_line {corner inst} {
    sta::redirect_string_begin
    report_checks -scenes $corner -rise_from [all_inputs -no_clocks] -to [get_pins $inst/D] \
        -path_delay max -format full_clock_expanded -digits 4
    set t [sta::redirect_string_end]
    set data -
    set clock -
    if {[regexp -line {^\s*(\S+)\s+data arrival time$} $t -> a]} { set data $a }
    set cap [string range $t [string first "data arrival time" $t] end]
    if {[regexp -line {^\s*\S+\s+(\S+)\s+clock \S+ \(rise edge\)$} $cap -> edge]
        && [regexp -line "^\\s*\\S+\\s+(\\S+)\\s+\\^ [string map {[ \\[ ] \\] . \\.} $inst]/CLK \\(" $cap -> at]} {
        set clock [format %.4f [expr {$at - $edge}]]
    }
    return "clock $clock data $data"
}
foreach corner $corners {
    foreach inst [get_cells -quiet -filter "ref_name == fe_tdcbin_1"] {
        set name [get_full_name $inst]
        puts "FE-STA bin $corner $name [fe_bin_line $corner $name]"
    }
}
# SDF of each corner (derates at 1) for the gate-level simulation of the
# routed netlist: <design>.<corner>.sdf beside the SPEF. Every delay with
# its typical value (-include_typ), which a simulator reads by default;
# write_sdf leaves the header's VOLTAGE and TEMPERATURE without one
# ("1.800::1.800"), so it is filled with their value, the same at both
# ends for one scene (a header whose ends differ is left as written).
proc fe_sdf_typ {path} {
    set f [open $path]
    set t [read $f]
    close $f
    foreach key {VOLTAGE TEMPERATURE} {
        if {[regexp "\\($key (\\S+)::(\\S+)\\)" $t all lo hi] && $lo eq $hi} {
            set t [string map [list $all "($key $lo:$lo:$hi)"] $t]
        }
    }
    set f [open $path w]
    puts -nonewline $f $t
    close $f
}
foreach corner $corners {
    set sdf [file join $rd $design.$corner.sdf]
    write_sdf -scene $corner -include_typ -digits 4 -no_timestamp $sdf
    fe_sdf_typ $sdf
}
puts "FE-STA-DONE"
