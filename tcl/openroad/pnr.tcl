# Place and route one block: openroad -exit -no_init pnr.tcl, run by
# tcl/block.tcl in the block's run folder with the config in the environment.
# Writes <design>.{odb,def,v}, <design>.<corner>.spef for each STA corner
# and pnr.metrics into FE_RUN_DIR.
set dir [file dirname [file normalize [info script]]]
foreach f {common floorplan legalize} { source [file join $dir $f.tcl] }
namespace eval fetsize::or {}

proc fetsize::or::place {} {
    set_thread_count [env NUM_CORES]
    global_placement -skip_io -density [env PLACE_DENSITY]
    place_pins -hor_layers [env IO_PLACER_H] -ver_layers [env IO_PLACER_V]
    global_placement -density [env PLACE_DENSITY]
    set n [legalize]
    # the stock placer only polishes the legal placement here; a step that
    # fails or warns stops the flow (kept out, it would leave a placement
    # nobody checked)
    placer_step 0607 detailed_placement
    placer_step 0608 improve_placement
    check_placement -verbose
    return $n
}

# One step of the stock placer: its messages go to the log as they are; an
# error, or a warning or error line of the placer (DPL) among its messages,
# ends the script with FE-<code> (the flow then stops: no FE-PNR-DONE).
proc fetsize::or::placer_step {code cmd} {
    set ::fetsize::or::step_cmd $cmd
    with_output_to_variable out {
        set ::fetsize::or::step [catch {uplevel #0 $::fetsize::or::step_cmd} ::fetsize::or::step_msg]
    }
    puts -nonewline $out
    set bad [regexp -all -inline -line {^\[(?:WARNING|ERROR) DPL-\d+\].*$} $out]
    if {$::fetsize::or::step} { lappend bad $::fetsize::or::step_msg }
    if {[llength $bad]} { error "FE-$code: $cmd failed: [join $bad {; }]" }
}

# Cells over the core, with and without the taps (fill comes later).
proc fetsize::or::utilisation {core_area} {
    set all 0.0
    set logic 0.0
    foreach inst [[ord::get_db_block] getInsts] {
        set m [$inst getMaster]
        set a [expr {[um [$m getWidth]] * [um [$m getHeight]]}]
        set all [expr {$all + $a}]
        if {[$m getName] ne [env TAP_CELL_NAME]} { set logic [expr {$logic + $a}] }
    }
    return [list [expr {$all / $core_area}] [expr {$logic / $core_area}]]
}

proc fetsize::or::route {} {
    source [file join [env PLATFORM_DIR] fastroute.tcl]
    global_route -congestion_iterations 30
    detailed_route -output_drc [out route_drc.rpt] -or_seed [env OR_SEED] -verbose 1
}

# OpenRCX: a SPEF for each corner sta times, extracted with the rules of
# the RC corner it pairs with (tech/corners.tcl; FE_RCX_RULES_<corner>).
proc fetsize::or::rcx {} {
    define_process_corner -ext_model_index 0 X
    foreach corner [env STA_CORNERS] {
        extract_parasitics -ext_model_file [env FE_RCX_RULES_$corner]
        write_spef [out [env DESIGN_NAME].$corner.spef]
    }
}

proc fetsize::or::run {} {
    set design [env DESIGN_NAME]
    load_design
    set fp [floorplan]
    set ntaps [taps]
    set nplaced [place]
    set area [expr {[dict get $fp core_w] * [dict get $fp core_h]}]
    lassign [utilisation $area] util util_logic
    uplevel #0 [list source [env PDN_TCL]]
    filler_placement [env FILL_CELLS]
    check_placement -verbose
    route
    rcx
    write_db [out $design.odb]
    write_def [out $design.def]
    write_verilog -remove_cells [concat [env TAP_CELL_NAME] [env FILL_CELLS]] [out $design.v]
    metrics pnr.metrics [dict merge $fp [dict create taps $ntaps placed $nplaced \
        util $util util_logic $util_logic core_area $area]]
    puts "FE-PNR-DONE"
}

fetsize::or::run
