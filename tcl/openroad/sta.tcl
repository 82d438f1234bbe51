# Timing of a routed block in OpenSTA: sta -no_init -no_splash -exit sta.tcl, run by
# tcl/block.tcl with the config in the environment. Every corner of
# STA_CORNERS reads the kit's Liberty and the project's cells' Liberty
# (FE_LIBS_<corner>); the RCX corner also reads the OpenRCX SPEF.
# Prints one "FE-STA <corner> setup <slack> hold <slack>" line a corner (ns),
# then the limit (max slew, fanout, capacitance) violators.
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
set spef [file join $rd $design.spef]
if {[file exists $spef]} { read_spef -corner $::env(RCX_CORNER) $spef }

foreach corner $corners {
    report_checks -scenes $corner -path_delay max -fields {slew cap fanout} -digits 3
    report_checks -scenes $corner -path_delay min -digits 3
    set scene [sta::find_scene $corner]
    set s [expr {[sta::worst_slack_scene $scene max] * 1e9}]  ;# seconds -> ns
    set h [expr {[sta::worst_slack_scene $scene min] * 1e9}]
    puts [format "FE-STA %s setup %.3f hold %.3f" $corner $s $h]
}
# The ring is the clock's source, so no constrained path crosses the
# project's cells: show the unconstrained path through each of them (its
# delays come from their Liberty).
foreach cell $::env(FE_CELLS) {
    foreach inst [get_cells -filter "ref_name == $cell"] {
        foreach pin [get_pins -of_objects $inst -filter "direction == output"] {
            report_checks -unconstrained -through $pin -digits 3
        }
    }
}
puts "FE-STA limits:"
report_check_types -max_slew -max_fanout -max_capacitance -violators
puts "FE-STA-DONE"
