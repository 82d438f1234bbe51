# The build stage (tcl/build.tcl, `make lib`) for this group's cells: each
# rebuilt from its generating Tcl (layout, GDS, the LVS netlist and the
# R+C netlist of each phase-1 corner), its figures computed once (Liberty
# per corner, a trim cell's ring, a TDC bin's code density and tau) and
# its views written into build/lib/<cell>/, cells x corners in parallel on
# the runner's workers. The rest of the level reads what this wrote. An
# extraction run again gives the same bytes, so the build regenerates to
# the last digit whatever the run or the count of workers.
source [file join [file dirname [info script]] .. lib.tcl]
set b [fetsize::build::cells [cells] [fetsize::batch::jobs]]
# each cell's share of the build: its tasks' seconds
dict for {task t} [dict get $b secs] {
    set c [lindex [split $task :] 1]
    if {$c in [cells]} { puts [format "time: %s %.1f" $c $t] }
}
foreach cell [cells] {
    set dir [fetsize::build_dir $cell]
    foreach f [list $cell.mag $cell.gds $cell.lvs.spice {*}[lmap c [fetsize::corners 1] { string cat $cell.$c.rc.spice }]] {
        check {[file size [file join $dir $f]] > 0} "$cell: $f written"
    }
    foreach corner [fetsize::corners 1] {
        set nl [fetsize::read_file [file join $dir $cell.$corner.rc.spice]]
        check {[regexp -line {^R\d+ } $nl] && [regexp -line {^C\d+ } $nl]} "$cell: the $corner netlist carries R and C"
    }
    # the same layout extracted again, in the same folder, gives the same
    # bytes (ext2spice's order of the C cards changes between runs:
    # fetsize::extract::canonical fixes it; Magic's sums follow its
    # addresses: fetsize::magic_cmd fixes them for a folder), so every
    # figure from it regenerates to the last digit; the build's netlist is
    # put back whatever the outcome
    set corner [lindex [fetsize::corners 1] 0]
    set nl [file join $dir $cell.$corner.rc.spice]
    set first [fetsize::read_file $nl]
    try {
        set again [fetsize::read_file [fetsize::extract::rc $cell $dir $corner]]
    } finally {
        fetsize::write_file $nl $first
    }
    check {$again eq $first} "$cell: its $corner R+C netlist extracted again is the same, byte for byte"
    set v [dict get $b views $cell]
    set want [list $cell.lef $cell.v $cell.datasheet.md {*}[lmap c [fetsize::corners 1] { string cat $cell.$c.lib }]]
    if {[fetsize::density::has_bins $cell]} { lappend want $cell.density.md }
    if {[fetsize::codes::has_ring $cell]} { lappend want $cell.period.png }
    foreach f $want {
        check {[file exists [file join $v $f]] && [file size [file join $v $f]] > 0} "$cell: build/lib/$cell/$f written"
    }
}
