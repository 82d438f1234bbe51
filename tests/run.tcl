# The test suite: tclsh tests/run.tcl ?-j N? ?glob ...?
# Tests are numbered by level, as OpenRAM's are:
#   00_format  spec, tech data, command line, errors
#   01_primitives  the painter's primitives
#   02_cells   each cell: the build stage (00_rebuild: layout, Liberty,
#              ring, code density, tau and views into build/), then DRC,
#              LVS, simulation, access, views, damage, reading the build
#   04_blocks  placed and routed blocks
#   05_studies the studies' reports
# A test is a Tcl script run in its own tclsh; it passes when it exits 0 and,
# where a golden <test>.ok stands beside it, its output equals the golden.
#
# N tests run at once (-j, else FETSIZE_JOBS, else one per core), each in
# its own tclsh writing only its own run folders. The format tests (level
# 00, seconds in all) run one at a time before anything else: they check
# that bad input writes nothing under build/. The first test of a level
# builds what the rest of the level reads (02_cells/00_rebuild the cells,
# 04_blocks/01_route the routed block), so the rest of a level waits for it.
# Among the tests ready, the heaviest starts first (its weight: the seconds
# tests/weights gives it, measured on a named run; a test it does not list
# counts as the heaviest listed), so no long test is left to run alone at
# the end. This run's seconds are written to build/tests/weights (copy it
# over tests/weights, with the run named in its header, to re-measure).
# A line per test as it ends, with the cases its gates caught (planted
# faults, copies just past a limit); per group, the test-minutes it took
# and each cell's share (a test's `time: <cell> <seconds>` lines,
# tests/lib.tcl each_cell); the suite ends with "N passed, N failed".
#
# CI groups (tests/lib.tcl ci_groups), in the request's order: the central
# cells with the blocks, then the sequential cells with their Liberty arcs,
# then every further cell. A group's cell tests run over its own cells
# (FETSIZE_CELLS); the first group runs every level, a later one the levels
# that run per cell (00_format, 02_cells), and only once every group before
# it has passed: otherwise the runner says which group it stops and why.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc cores {} {
    if {[info exists ::env(FETSIZE_JOBS)]} { return $::env(FETSIZE_JOBS) }
    if {[catch {exec nproc} n]} { return 1 }
    return $n
}
set jobs [cores]
set pats {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    if {[lindex $argv $i] eq "-j"} { set jobs [lindex $argv [incr i]]; continue }
    lappend pats [lindex $argv $i]
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "FE-0005: tests/run.tcl: -j wants a count >= 1, not '$jobs'"
    exit 2
}
# the tests' own pools (the build stage's) take as many workers
set env(FETSIZE_JOBS) $jobs
if {![llength $pats]} { set pats * }

set chosen {}
foreach f [lsort [glob -nocomplain tests/\[0-9\]*/*.tcl]] {
    set name [file rootname [string range $f 6 end]]
    foreach p $pats {
        if {[string match $p $name]} { lappend chosen $f; break }
    }
}
if {![llength $chosen]} {
    puts stderr "FE-0006: tests/run.tcl: no test matches '[join $pats {' '}]' (tests are tests/<level>/<name>.tcl)"
    exit 2
}
source [file join $root tests lib.tcl]
set groups [ci_groups]

# Weights: {group test} -> seconds, from tests/weights ("group test seconds"
# lines; # comments).
set weights {}
set wfile [file join $root tests weights]
if {[file exists $wfile]} {
    set fh [open $wfile]
    foreach line [split [read $fh] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} {
            puts stderr "FE-0007: tests/weights: not 'group test seconds': '$line'"
            exit 2
        }
        dict set weights [lrange $line 0 1] [lindex $line 2]
    }
    close $fh
}
set heaviest [expr {[dict size $weights] ? [tcl::mathfunc::max {*}[dict values $weights]] : 0}]
proc weight {f} {
    set k [list $::group [name_of $f]]
    expr {[dict exists $::weights $k] ? [dict get $::weights $k] : $::heaviest}
}
set measured {}
# The levels a group after the first runs.
set per_cell {00_format 02_cells}

# A group's tests, and the first test of each of its levels (it goes first).
proc group_tests {i} {
    set out {}
    foreach f $::chosen {
        if {$i > 0 && [lindex [file split $f] 1] ni $::per_cell} continue
        lappend out $f
    }
    set ::first {}
    foreach f $out {
        set lvl [lindex [file split $f] 1]
        if {![dict exists $::first $lvl]} { dict set ::first $lvl $f }
    }
    return $out
}
set log [file join $root build tests]
file mkdir $log

set passed 0
set failed {}
set done {}
set running 0
set active {}
set t_start [clock milliseconds]

proc name_of {f} { file rootname [string range $f 6 end] }

# A test may start when the first test of its level has finished (or is
# it), a block test when the cells' build stage has; a format test only
# alone, and any other only after every format test.
proc ready {f} {
    set lvl [lindex [file split $f] 1]
    if {$lvl eq "00_format"} { return [expr {!$::running}] }
    foreach g $::tests { if {[lindex [file split $g] 1] eq "00_format"} { return 0 } }
    foreach g $::active { if {[lindex [file split $g] 1] eq "00_format"} { return 0 } }
    # the blocks read the library the cells' build stage writes
    if {$lvl eq "04_blocks" && [dict exists $::first 02_cells] && [dict get $::first 02_cells] ni $::done} { return 0 }
    set head [dict get $::first $lvl]
    expr {$head eq $f || $head in $::done}
}

proc start {} {
    while {$::running < $::jobs} {
        set pick ""
        foreach f $::tests {
            if {[ready $f] && ($pick eq "" || [weight $f] > [weight $pick])} { set pick $f }
        }
        if {$pick eq ""} return
        set ::tests [lsearch -all -inline -not -exact $::tests $pick]
        lappend ::active $pick
        set ch [open |[list [info nameofexecutable] $pick 2>@1] r]
        fconfigure $ch -blocking 0
        dict set ::out $ch ""
        dict set ::began $ch [clock milliseconds]
        fileevent $ch readable [list collect $ch $pick]
        incr ::running
    }
}

proc collect {ch f} {
    dict append ::out $ch [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc [catch {close $ch}]
    set text [dict get $::out $ch]
    set secs [format %.1f [expr {([clock milliseconds] - [dict get $::began $ch]) / 1000.0}]]
    finish $f $rc $text $secs
    incr ::running -1
    lappend ::done $f
    set ::active [lsearch -all -inline -not -exact $::active $f]
    start
    if {!$::running && ![llength $::tests]} { set ::all_done 1 }
}

proc finish {f rc out secs} {
    set name [name_of $f]
    set ok [file rootname $f].ok
    set why ""
    if {$rc} {
        set why "exit status"
    } elseif {[file exists $ok]} {
        set fh [open $ok]; set want [string trimright [read $fh]]; close $fh
        if {[string trimright $out] ne $want} { set why "output differs from [file tail $ok]" }
    }
    set fh [open [file join $::log $::group.[string map {/ .} $name].out] w]
    puts $fh $out; close $fh
    lappend ::measured "$::group $name $secs"
    if {![dict exists $::gsecs $::group]} { dict set ::gsecs $::group 0.0 }
    dict set ::gsecs $::group [expr {[dict get $::gsecs $::group] + $secs}]
    # each cell's share: its `time:` lines (sessions that overlapped are
    # scaled so that the shares add up to the test's seconds); the rest is
    # the test's own, shared by its cells
    set per {}
    foreach {- c t} [regexp -all -inline -line {^time: (\S+) ([0-9.]+)$} $out] {
        if {![dict exists $per $c]} { dict set per $c 0.0 }
        dict set per $c [expr {[dict get $per $c] + $t}]
    }
    set inc [tcl::mathop::+ 0.0 {*}[dict values $per]]
    set k [expr {$inc > $secs ? $secs / $inc : 1.0}]
    dict set per "(shared)" [expr {max(0.0, $secs - $inc)}]
    dict for {c t} $per {
        if {![dict exists $::csecs $::group $c]} { dict set ::csecs $::group $c 0.0 }
        dict set ::csecs $::group $c [expr {[dict get $::csecs $::group $c] + ($c eq "(shared)" ? $t : $k * $t)}]
    }
    if {$why eq ""} {
        incr ::passed
        puts "ok   $name \[$::group\] (${secs}s)"
        # what the test's gates caught (planted faults, just-past cases), and
        # the copies that crash a bench, judged a failure of the bench
        # (tests/judge.tcl, tests/tools/lvs_damage.tcl, tests/blocks.tcl)
        foreach line [split $out \n] {
            if {[regexp {^\s*(ok: )?(caught|bench|crash copy)[: ]} $line]} { puts "     | [string trim $line]" }
        }
    } else {
        lappend ::failed "$name \[$::group\]"
        puts "FAIL $name \[$::group\] (${secs}s): $why"
        foreach line [lrange [split [string trimright $out] \n] end-15 end] { puts "     | $line" }
    }
    flush stdout
}

set gsecs {}
set csecs {}
# A group's test-minutes, and each cell's share.
proc minutes {group} {
    if {![dict exists $::gsecs $group]} return
    set parts [lmap {c t} [dict get $::csecs $group] { format "%s %.1f" $c [expr {$t / 60.0}] }]
    puts [format "== group %s: %.1f test-minutes (%s)" $group [expr {[dict get $::gsecs $group] / 60.0}] [join $parts {, }]]
}
set gi 0
foreach {group gcells} $groups {
    if {[llength $failed]} {
        set n [llength [group_tests $gi]]
        puts "== group $group ([join $gcells {, }]): not run, $n tests: an earlier group failed ([join $failed {, }])"
        lappend stopped $group
        incr gi
        continue
    }
    set tests [group_tests $gi]
    set done {}   ;# a level's first test waits for its own group's head
    set ::env(FETSIZE_CELLS) $gcells
    puts "== group $group ([join $gcells {, }]): [llength $tests] tests, $jobs at a time"
    if {[llength $tests]} {
        set all_done 0
        start
        vwait all_done
    }
    minutes $group
    incr gi
}
set mins [format %.1f [expr {([clock milliseconds] - $t_start) / 60000.0}]]
set fh [open [file join $log weights] w]
puts $fh "# seconds per test, this run: $jobs workers, nproc [catch {exec nproc} n; set n], [clock format [clock seconds] -gmt 1]"
puts $fh [join $measured \n]
close $fh
if {[llength $failed]} { puts "failed: [join [lsort $failed] {, }]" }
puts "suite: $mins minutes with $jobs workers"
if {[info exists stopped]} { puts "stopped: group(s) [join $stopped {, }] not run" }
puts "$passed passed, [llength $failed] failed"
exit [expr {[llength $failed] ? 1 : 0}]
