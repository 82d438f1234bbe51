# Shared by the project's scripts run inside openroad: the hooks of
# orfs/fetsize.mk (taps, the power grid's rows, the legalizer) inside the
# stock ORFS flow, and the gates' own runs on its result (rails, rcx).
# Everything they need comes from the environment, as in ORFS: the design's
# config.mk with orfs/fetsize.mk over the platform's, plus FE_RUN_DIR (the
# run folder) for the gates' runs.
namespace eval fetsize::or {}

proc fetsize::or::env {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    if {$default ne ""} { return $default }
    error "FE-0601: $name is not set (the design's config.mk, orfs/fetsize.mk or the platform)"
}

proc fetsize::or::out {file} { file join [env FE_RUN_DIR] $file }

proc fetsize::or::um {dbu} { expr {$dbu / double([[ord::get_db_block] getDbUnitsPerMicron])} }
proc fetsize::or::dbu {um} { expr {round($um * [[ord::get_db_block] getDbUnitsPerMicron])} }

# Key=value lines for the Tcl side (tcl/block.tcl reads them as a dict).
proc fetsize::or::metrics {file d} {
    set f [open [out $file] w]
    dict for {k v} $d { puts $f [list $k $v] }
    close $f
}
