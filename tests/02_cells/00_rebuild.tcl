# Every cell present is rebuilt from its generating Tcl: layout, GDS, the
# LVS netlist and the R+C netlist of each phase-1 corner.
source [file join [file dirname [info script]] .. lib.tcl]
foreach cell [cells] {
    set dir [fetsize::build_dir $cell]
    set r [fetsize::extract::all $cell {} $dir]
    fetsize::write_file [file join $dir .rebuilt] "from source\n"
    foreach f [list [dict get $r mag] [dict get $r gds] [dict get $r lvs] {*}[dict values [dict get $r rc]]] {
        check {[file size $f] > 0} "$cell: [file tail $f] written"
    }
    foreach corner [fetsize::corners 1] {
        set nl [fetsize::read_file [dict get $r rc $corner]]
        check {[regexp -line {^R\d+ } $nl] && [regexp -line {^C\d+ } $nl]} "$cell: the $corner netlist carries R and C"
    }
}
