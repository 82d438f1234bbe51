# Shared by the tests: the package, the spec, and small assertions.
set ::root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $::root tcl]
package require fetsize
package require yaml

# The sign-off spec: the committed copy of ../shared/spec/spec.yaml (see
# tests/fixtures/SOURCES), or the file FETSIZE_SPEC names.
proc spec {args} {
    if {![info exists ::spec]} {
        set f [expr {[info exists ::env(FETSIZE_SPEC)] ? $::env(FETSIZE_SPEC)
                     : [file join $::root tests fixtures spec.yaml]}]
        if {![file exists $f]} { error "spec.yaml not found at $f" }
        set ::spec [yaml::yaml2dict -file $f]
    }
    return [dict get $::spec {*}$args]
}

# The model cards of a models section (spec.yaml's corners) for a test's
# own deck: the section of spec.yaml's model library written in, its
# includes made absolute. A `.lib <file> <section>` card cost ngspice 45
# 3.6-4.4 s of CPU a session to load, the section written in 0.17 s (the
# same cards, so the same models).
proc model_cards {section} {
    set lib [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [spec models]]
    set f [open $lib]
    set text [read $f]
    close $f
    if {![regexp -nocase -lineanchor "^\\.lib\\s+$section\\s*\n(.*?)^\\.endl\\s+$section\\s*\$" $text -> body]} {
        error "models $lib: no section $section"
    }
    set dir [file dirname $lib]
    regsub -all -nocase -lineanchor {^\.include\s+"?([^"\s/][^"\s]*)"?\s*$} $body ".include \"$dir/\\1\"" body
    return $body
}

proc check {cond msg} {
    if {![uplevel 1 [list expr $cond]]} { error "check failed: $msg" }
    puts "ok: $msg"
}

# The body must fail with an error whose message matches pattern.
proc must_fail {pattern body msg} {
    if {![catch {uplevel 1 $body} err]} { error "not caught: $msg" }
    if {![string match $pattern $err]} { error "$msg: wrong error: $err" }
    puts "caught: $msg"
}

# A gate's list of problems must not be empty.
proc caught {fails msg} {
    if {![llength $fails]} { error "not caught: $msg" }
    puts "caught: $msg ([lindex $fails 0])"
}

# A gate run on a copy that must fail or pass: bad is the gate's catch
# code, msg its message. Prints the caught/ok line, errors otherwise.
proc verdict {must bad msg caught ok} {
    if {$must eq "fail"} {
        if {!$bad} { error "not caught: $caught" }
        puts "caught: $caught"
    } else {
        if {$bad} { error "$ok should pass: $msg" }
        puts "ok: $ok"
    }
}

proc near {a b rel abs} { expr {abs($a - $b) <= max($rel * abs($b), $abs)} }

# The cell as tests/02_cells/00_rebuild.tcl rebuilt it from source into
# build/<cell>/; built again here if that has not run or a source (the
# cell's Tcl, the painter, the template, tech data) changed since. A test
# that damages works on a copy.
proc built {cell} {
    set dir [fetsize::build_dir $cell]
    set mark [file join $dir .rebuilt]
    set srcs [list [file join $::root cells $cell $cell.tcl] [file join $::root tcl paint.tcl] \
                  [file join $::root tcl template.tcl] {*}[glob [file join $::root tech *.tcl]]]
    set stale [expr {![file exists $mark]}]
    foreach f $srcs {
        if {!$stale && [file mtime $f] > [file mtime $mark]} { set stale 1 }
    }
    if {$stale} {
        fetsize::extract::all $cell {} $dir
        fetsize::write_file $mark "from source\n"
    }
    return $dir
}

# An empty folder for a damaged copy: build/damage/<case>/.
proc damage_dir {case} {
    set dir [fetsize::build_dir damage $case]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# A damaged copy of the built layout: build/damage/<case>/<cell>.mag after
# the Magic commands in edit (units microns, snap internal).
proc damage {cell case edit} {
    set dir [damage_dir $case]
    file copy [file join [built $cell] $cell.mag] $dir
    fetsize::magic $dir "units microns\nsnap internal\nload $cell\n$edit\nselect top cell\nsave $cell\n" damage.log
    return $dir
}

# A damaged copy made by editing the .mag text: pairs of {from to} regsubs.
proc damage_text {cell case subs} {
    set dir [damage_dir $case]
    set t [fetsize::read_file [file join [built $cell] $cell.mag]]
    foreach {from to} $subs {
        if {![regsub -all -line $from $t $to t]} { error "damage $case: '$from' not in the layout" }
    }
    fetsize::write_file [file join $dir $cell.mag] $t
    return $dir
}

# The cells present (a folder with its generating Tcl), in CI order: the
# central cells as spec.yaml's release_1 lists them, then every other cell.
proc all_cells {} {
    set all [lmap d [glob -nocomplain -type d -directory [file join $::root cells] *] {
        set c [file tail $d]
        if {![file exists [file join $d $c.tcl]]} continue
        set c
    }]
    set first [lmap c [spec cells release_1] { if {$c ni $all} continue; set c }]
    return [concat $first [lsort [lmap c $all { if {$c in $first} continue; set c }]]]
}

# The cells a test runs over: every cell present, or those of the CI group
# the runner gives in FETSIZE_CELLS (tests/run.tcl). FETSIZE_CELLS naming a
# cell that is not present, or no cell at all, is an error: a test over no
# cell would pass having checked nothing.
proc cells {} {
    if {![info exists ::env(FETSIZE_CELLS)]} { return [all_cells] }
    set all [all_cells]
    foreach c $::env(FETSIZE_CELLS) {
        if {$c ni $all} { error "FETSIZE_CELLS names '$c', which is not a cell present (cells: [join $all {, }])" }
    }
    set out [lmap c $all { if {$c ni $::env(FETSIZE_CELLS)} continue; set c }]
    if {![llength $out]} { error "FETSIZE_CELLS names no cell ('$::env(FETSIZE_CELLS)')" }
    return $out
}

# The CI groups, in the order CI runs them (the request's order): the
# central cells (release_1) that are combinational, with the blocks; the
# sequential cells (an `ff` in their info) with their Liberty arcs; every
# further cell. {name cells ...}, a group with no cell left out.
proc ci_groups {} {
    set central {}; set seq {}; set further {}
    foreach c [all_cells] {
        if {[dict exists [fetsize::char::cell $c] ff]} {
            lappend seq $c
        } elseif {$c in [spec cells release_1]} {
            lappend central $c
        } else {
            lappend further $c
        }
    }
    set out {}
    foreach {g l} [list central $central sequential $seq further $further] {
        if {[llength $l]} { lappend out $g $l }
    }
    return $out
}

# A simulation setting of the convergence check (tests/bench/converge.tcl,
# tests/00_format/08_converge.tcl) as it is now: its store (tech:
# fetsize::tech; tdc: tech/tdc.tcl; tau: tech/tdc_tau.tcl; bring: the
# independent ring's, tests/benches/ring.tcl sourced) and key path.
proc setting {store path} {
    switch -- $store {
        tech  { return [dict get [fetsize::tech] {*}$path] }
        tdc   { return [fetsize::tdc::data {*}$path] }
        tau   { return [fetsize::tau::data {*}$path] }
        bring { return [dict get $bench::ring_settings {*}$path] }
        default { error "unknown setting store $store" }
    }
}

# The cell's logic (function, inputs, output, arcs) from its own folder.
proc info_of {cell} { fetsize::char::cell $cell }

# The body run for one cell, timed: a line `time: <cell> <seconds>` that
# tests/run.tcl adds up into each cell's test-minutes (what one more cell
# costs CI). each_cell: foreach over the test's cells (`cells`), each timed.
proc time_cell {cell body} {
    set t0 [clock milliseconds]
    set rc [catch {uplevel 1 $body} msg opts]
    puts [format "time: %s %.1f" $cell [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {$rc in {3 4}} { return -code $rc }
    return -options $opts $msg
}
proc each_cell {var body} {
    upvar 1 $var c
    foreach c [cells] {
        set rc [catch {uplevel 1 [list time_cell $c $body]} msg opts]
        if {$rc == 3} break
        if {$rc == 4} continue
        if {$rc} { return -options $opts $msg }
    }
}
