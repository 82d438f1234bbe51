# Shared by the block scripts run inside openroad. Everything they need comes
# from the environment, as in ORFS: the block's config.mk over the platform's,
# evaluated by make in tcl/block.tcl, plus FE_RUN_DIR (the run folder).
namespace eval fetsize::or {}

proc fetsize::or::env {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    if {$default ne ""} { return $default }
    error "FE-0601: $name is not set (block config.mk or platform)"
}

proc fetsize::or::out {file} { file join [env FE_RUN_DIR] $file }

proc fetsize::or::um {dbu} { expr {$dbu / double([[ord::get_db_block] getDbUnitsPerMicron])} }
proc fetsize::or::dbu {um} { expr {round($um * [[ord::get_db_block] getDbUnitsPerMicron])} }

# Tech and cell LEFs, the tt Liberty set, the hand netlist and the SDC.
proc fetsize::or::load_design {} {
    read_lef [env TECH_LEF]
    read_lef [env SC_LEF]
    foreach lef [env ADDITIONAL_LEFS] { read_lef $lef }
    foreach lib [env LIB_FILES] { read_liberty $lib }
    foreach v [env SYNTH_NETLIST_FILES] { read_verilog $v }
    link_design [env DESIGN_NAME]
    read_sdc [env SDC_FILE]
}

proc fetsize::or::find_site {name} {
    foreach lib [[ord::get_db] getLibs] {
        set s [$lib findSite $name]
        if {$s ne "NULL"} { return $s }
    }
    error "FE-0602: site $name is in no LEF"
}

# Key=value lines for the Tcl side (tcl/block.tcl reads them as a dict).
proc fetsize::or::metrics {file d} {
    set f [open [out $file] w]
    dict for {k v} $d { puts $f [list $k $v] }
    close $f
}
