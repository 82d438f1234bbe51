# The build stage: every cell rebuilt from source and every product figure
# computed once, into build/, cells x corners in parallel (a worker a core,
# a run folder each), so that every test and view after it reads what it
# checks instead of simulating it again.
#
#   1. layouts: each cell painted from its generating Tcl and extracted
#      (LVS netlist, R+C netlist per phase-1 corner): build/<cell>/
#   2. figures, a task per cell and corner, the heaviest first: the
#      Liberty (tcl/char.tcl), a trim cell's ring (tcl/codes.tcl), a TDC
#      bin's code density and tau (tcl/density.tcl, tcl/tau.tcl); each
#      lands in its content-keyed cache (build/<cell>/char/,
#      build/ring_cache/, build/density_cache/, build/<cell>/tau/), where
#      the views and the tests find it
#   3. views of each cell into build/lib/<cell>/ (LEF, Liberty per corner,
#      Verilog, datasheet, a TDC bin's code-density report, a trim cell's
#      period plot), from those caches; the tests compare the committed
#      views with these
# A task's weight is its seconds in tests/weights (group `build`), else
# its kind's estimate below; this build's seconds go to
# build/lib/weights. Progress: a line per task as it ends.

namespace eval fetsize::build {
    # seconds of a task on one core when tests/weights has none (the
    # order they start in, heaviest first, is all they decide)
    variable estimate {layout 10 char 200 ring 120 density 250 tau 180 views 20 signoff 30}
}

# The figure tasks of a cell: {kind corner ...}.
proc fetsize::build::figure_tasks {cell} {
    set out {}
    set info [::fetsize::char::cell $cell]
    foreach corner [::fetsize::corners 1] {
        lappend out char $corner
        if {[::fetsize::codes::has_ring $cell]} { lappend out ring $corner }
        if {[::fetsize::density::has_bins $cell]} { lappend out density $corner }
        if {[dict exists $info ff]} { lappend out tau $corner }
    }
    return $out
}

# The Tcl a task runs in its own tclsh.
proc fetsize::build::script {kind cell corner} {
    switch -- $kind {
        layout  { return "fetsize::extract::all $cell" }
        char    { return "fetsize::char::libraries $cell $corner" }
        ring    { return "fetsize::codes::bench $cell -corners $corner -rundir \[fetsize::run_dir $cell build_ring_$corner\]" }
        density { return "fetsize::density::cell $cell {} $corner" }
        tau     { return "fetsize::tau::figures $cell cell $corner" }
        views   { return "fetsize::views::write $cell [list [dir $cell]] 0 0" }
        signoff { return "fetsize::build::signoff $cell" }
    }
}

# build/lib/<cell>/: the views the build writes.
proc fetsize::build::dir {cell} { ::fetsize::build_dir lib $cell }

# Weights: {task seconds} from tests/weights' `build` lines.
proc fetsize::build::weights {} {
    set out {}
    set f [file join $::fetsize::root tests weights]
    if {![file exists $f]} { return $out }
    foreach line [split [::fetsize::read_file $f] \n] {
        if {[llength $line] == 3 && [lindex $line 0] eq "build"} { dict set out [lindex $line 1] [lindex $line 2] }
    }
    return $out
}

# Run tasks {name kind cell corner ...} in a pool of `jobs` child tclsh,
# heaviest first; a line per task as it ends. A task that fails is a
# numbered error naming it and its log, once the running ones have ended.
proc fetsize::build::pool {tasks jobs} {
    variable estimate
    variable st
    set w [weights]
    set items {}
    foreach {name kind cell corner} $tasks {
        set sec [expr {[dict exists $w $name] ? [dict get $w $name] : [dict get $estimate $kind]}]
        lappend items [list $sec $name $kind $cell $corner]
    }
    set st(todo) [lsort -real -decreasing -index 0 $items]
    set st(running) 0
    set st(n) [llength $items]
    set st(done) 0
    set st(failed) {}
    set st(jobs) $jobs
    set st(secs) {}
    set st(t0) [clock milliseconds]
    start
    if {$st(running)} { vwait ::fetsize::build::st(all) }
    if {[llength $st(failed)]} {
        ::fetsize::fail 0870 "build: [llength $st(failed)] task(s) failed: [join $st(failed) {; }]"
    }
    return $st(secs)
}

proc fetsize::build::start {} {
    variable st
    while {$st(running) < $st(jobs) && [llength $st(todo)]} {
        set st(todo) [lassign $st(todo) it]
        lassign $it - name kind cell corner
        set log [::fetsize::build_dir lib logs [string map {: .} $name].log]
        file mkdir [file dirname $log]
        set script "lappend auto_path [list [file join $::fetsize::root tcl]]\npackage require fetsize\n"
        append script "if {\[catch {[script $kind $cell $corner]} m\]} { puts stderr \$m; exit 1 }\n"
        set ch [open |[list [info nameofexecutable] << $script 2>@1] r]
        fconfigure $ch -blocking 0
        set lg [open $log w]
        fileevent $ch readable [list ::fetsize::build::ended $ch $lg $name $log [clock milliseconds]]
        incr st(running)
    }
}

proc fetsize::build::ended {ch lg name log t0} {
    variable st
    puts -nonewline $lg [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set bad [catch {close $ch}]
    close $lg
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    incr st(running) -1
    incr st(done)
    dict set st(secs) $name $secs
    if {$bad} {
        set tail [lrange [split [string trim [::fetsize::read_file $log]] \n] end-2 end]
        lappend st(failed) "$name ([join $tail { }]; see $log)"
    }
    puts [format "build: %-40s %s in %.0f s (%d/%d, %.0f s in all)" $name [expr {$bad ? "FAILED" : "done"}] \
              $secs $st(done) $st(n) [expr {([clock milliseconds] - $st(t0)) / 1000.0}]]
    flush stdout
    start
    if {!$st(running)} { set st(all) 1 }
}

# The build of cells with `jobs` workers: layouts, figures, views. Returns
# {views {cell dir} secs {task seconds}}.
proc fetsize::build::cells {cells jobs} {
    set t0 [clock milliseconds]
    # the trim ring's start gate is built with the cells (its R+C netlist
    # is in every ring)
    set layouts $cells
    foreach c $cells {
        if {[::fetsize::codes::has_ring $c]} {
            set start [dict get [::fetsize::codes::settings $c] start]
            if {$start ni $layouts} { lappend layouts $start }
        }
    }
    set tasks {}
    foreach c $layouts { lappend tasks layout:$c layout $c "" }
    set secs [pool $tasks $jobs]
    foreach c $layouts {
        ::fetsize::write_file [file join [::fetsize::build_dir $c] .rebuilt] "from source\n"
    }
    set tasks {}
    foreach c $cells {
        foreach {kind corner} [figure_tasks $c] { lappend tasks $kind:$c:$corner $kind $c $corner }
    }
    set secs [dict merge $secs [pool $tasks $jobs]]
    set tasks {}
    foreach c $cells {
        file delete -force [dir $c]
        file mkdir [dir $c]
        lappend tasks views:$c views $c "" signoff:$c signoff $c ""
    }
    set secs [dict merge $secs [pool $tasks $jobs]]
    collect $cells
    # this build's seconds, over those of earlier builds of other cells
    # (a CI group builds its own cells)
    set f [::fetsize::build_dir lib weights]
    set all {}
    if {[file exists $f]} {
        foreach line [split [::fetsize::read_file $f] \n] {
            if {[llength $line] == 3 && [lindex $line 0] eq "build"} { dict set all [lindex $line 1] [lindex $line 2] }
        }
    }
    dict for {k v} $secs { dict set all $k [format %.0f $v] }
    ::fetsize::write_file $f "# seconds per build task, [clock format [clock seconds] -gmt 1], $jobs workers\n[join [lmap {k v} $all {string cat "build $k $v"}] \n]\n"
    puts [format "build: %d cells in %.1f min with %d workers; views in build/lib/<cell>/" \
              [llength $cells] [expr {([clock milliseconds] - $t0) / 60000.0}] $jobs]
    return [dict create views [dict create {*}[concat {*}[lmap c $cells { list $c [dir $c] }]]] secs $secs]
}

# Sign-off of a cell rebuilt in a folder of its own (build/<cell>/signoff:
# the build's layout folder stays as the figure tasks left it): DRC both
# decks in every arrangement, LVS against the hand CDL, the control pins'
# access, the XOR against the kit; the result dict into
# build/lib/<cell>/<cell>.signoff.tcl for the tests and the summary.
proc fetsize::build::signoff {cell} {
    set r [::fetsize::signoff::cell $cell [::fetsize::build_dir $cell signoff]]
    ::fetsize::write_file [file join [dir $cell] $cell.signoff.tcl] "$r\n"
}

# The library in one folder, build/lib/: each cell's GDS and CDL beside its
# views, one LEF of every cell (fetsize.lef) and one Liberty per corner
# (fetsize.<corner>.lib), as a flow reads them (orfs/fetsize.mk).
proc fetsize::build::collect {cells} {
    foreach c $cells {
        file copy -force [::fetsize::build_dir $c $c.gds] [dir $c]
        file copy -force [file join [::fetsize::cell_dir $c] $c.cdl] [dir $c]
    }
    set all [lsort [concat $cells [lmap c [::fetsize::cells] { if {$c in $cells || ![file isdir [dir $c]]} continue; set c }]]]
    ::fetsize::write_file [::fetsize::build_dir lib fetsize.lef] \
        [::fetsize::views::merge::lef [lmap c $all { file join [dir $c] $c.lef }]]
    foreach corner [::fetsize::corners 1] {
        ::fetsize::write_file [::fetsize::build_dir lib fetsize.$corner.lib] \
            [::fetsize::views::merge::liberty [lmap c $all { file join [dir $c] $c.$corner.lib }] fetsize__$corner]
    }
}

# The summary: a row per cell of the library folder (cell, sites, area,
# DRC errors, LVS, its first arc's delay rise / fall at tt at the
# datasheet point), and whether each regenerated view equals the committed
# one (the tests judge them: 30_lef byte for byte, 40_liberty_regen within
# spec.yaml's tolerance).
proc fetsize::build::summary {cells} {
    set pt [::fetsize::char::data datasheet]
    set sw [dict get [::fetsize::tech template] site_width]
    set corner [lindex [::fetsize::corners 1] 0]
    set L [list [format "%-16s %5s %8s %5s %-8s %-22s %s" cell sites "area um2" DRC LVS "first arc at $corner" "views against cells/<cell>/"]]
    foreach c $cells {
        set so [dict create]
        catch { set so [::fetsize::read_file [file join [dir $c] $c.signoff.tcl]] }
        set lib [file join [dir $c] $c.$corner.lib]
        set L2 [::fetsize::views::lib::read $lib $c]
        set area [::fetsize::views::lib::attr $L2 area]
        set g [lindex [::fetsize::char::timing [::fetsize::char::cell $c]] 0]
        set arc [format "%s->%s %.1f/%.1f ps" [dict get $g from] [dict get $g to] \
                     {*}[lmap e {cell_rise cell_fall} {
                         expr {[::fetsize::views::lib::at [::fetsize::views::lib::table [::fetsize::views::lib::group \
                             [::fetsize::views::lib::timing_of $L2 [dict get $g from] "" [dict get $g to]] $e]] \
                             [dict get $pt slew] [dict get $pt load]] * 1e3}
                     }]]
        set same {}
        foreach f [lsort [glob -nocomplain -tails -directory [dir $c] $c.*]] {
            set cf [file join [::fetsize::cell_dir $c] $f]
            if {![file exists $cf] || [string match *.signoff.tcl $f] || [string match *.gds $f]} continue
            lappend same "[string range $f [string length $c] end] [expr {[::fetsize::read_file $cf] eq [::fetsize::read_file [file join [dir $c] $f]] ? {same} : {differs}}]"
        }
        set drc [expr {[dict exists $so drc] ? [dict get $so drc errors] : "-"}]
        set lvs [expr {![dict exists $so lvs] ? "-" : [llength [dict get $so lvs]] ? "MISMATCH" : "match"}]
        lappend L [format "%-16s %5d %8.2f %5s %-8s %-22s %s" $c [expr {round([::fetsize::extract::width $c] / $sw)}] \
                       $area $drc $lvs $arc [join $same {, }]]
    }
    return $L
}

namespace eval fetsize::cmd {}

proc fetsize::cmd::lib {args} {
    set o [::fetsize::parse_args lib {-cells "" -jobs ""} $args]
    set cells [dict get $o cells]
    if {$cells eq ""} { set cells [::fetsize::cells] }
    foreach c $cells { ::fetsize::cell_dir $c }
    set jobs [dict get $o jobs]
    if {$jobs eq ""} { set jobs [::fetsize::batch::jobs] }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        ::fetsize::fail 0871 "lib: -jobs must be a count >= 1, not '$jobs'"
    }
    ::fetsize::build::cells $cells $jobs
    foreach line [::fetsize::build::summary $cells] { puts $line }
}
