# tests/tools/gds_edit.py (damaged copies of a cell's GDS, see its header)
# with KLayout's Python module, as fetsize::klayout::python runs the
# product's scripts: its output, or an error with its last lines.
proc gds_edit {args} {
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    if {[catch {exec $py [file join $::root tests tools gds_edit.py] {*}$args 2>@1} out]} {
        error "tests/tools/gds_edit.py failed: [join [lrange [split $out \n] end-4 end] { | }]"
    }
    return $out
}
