# CI order: the central cells with the blocks, then the
# sequential cells with their Liberty arcs, then every further cell; a
# later group runs only when the earlier ones passed, and the runner says
# so when it stops one. First the grouping of the cells present, then the
# runner itself on a made-up tree (tests/cases/groups/): a failure in a
# group stops the groups after it, a pass lets them run.
source [file join [file dirname [info script]] .. lib.tcl]

set groups [ci_groups]
set seen {}
foreach {g l} $groups {
    foreach c $l {
        set seq [dict exists [fetsize::char::cell $c] ff]
        switch -- $g {
            central    { check {!$seq && $c in [spec cells release_1]} "$c: central, combinational" }
            sequential { check {$seq} "$c: sequential (an ff in its info)" }
            further    { check {!$seq && $c ni [spec cells release_1]} "$c: a further cell" }
        }
        lappend seen $c
    }
}
check {[lsort $seen] eq [lsort [all_cells]]} "every cell present is in exactly one group"
set order [lmap {g l} $groups { set g }]
set want [lmap g {central sequential further} { if {$g ni $order} continue; set g }]
check {$order eq $want} "groups in the request's order: [join $order {, }]"

# FETSIZE_CELLS naming no cell, or a cell not present, fails the test that
# reads it (its cells would be none: a pass having checked nothing)
set probe [fetsize::build_dir tests cells_probe.tcl]
file mkdir [file dirname $probe]
fetsize::write_file $probe "source [list [file join $::root tests lib.tcl]]\nputs \[cells\]\n"
foreach {v what} {{} "no cell" {fe_nosuch_1} "a cell not present"} {
    set rc [catch {exec env FETSIZE_CELLS=$v tclsh $probe 2>@1} out]
    check {$rc && [string match "*FETSIZE_CELLS names*" $out]} "caught: FETSIZE_CELLS naming $what fails the test that reads it"
}

# The runner on the made-up tree: its groups a, b, c of one cell each; the
# one test fails when FAIL_FOR names its group's cells.
set tree [fetsize::build_dir cases groups]
file delete -force $tree
file mkdir [file join $tree tests 02_cells]
file copy [file join $::root tests run.tcl] [file join $tree tests]
file copy [file join $::root tests cases groups lib.tcl] [file join $tree tests]
file copy [file join $::root tests cases groups 00_one.tcl] [file join $tree tests 02_cells]
# the level's first test builds what another reads: in each group that one
# waits for its own group's first
foreach t {00_head 01_after} { file copy [file join $::root tests cases groups $t.tcl] [file join $tree tests 02_cells] }

proc runner {fail_for} {
    set env [list FAKE_GROUPS {central a sequential b further c} FAIL_FOR $fail_for FETSIZE_JOBS 2]
    foreach {k v} $env { set ::env($k) $v }
    catch {exec [info nameofexecutable] [file join $::tree tests run.tcl] 2>@1} out
    foreach {k v} $env { unset ::env($k) }
    return $out
}
set out [runner none]
check {[regexp {9 passed, 0 failed} $out]} "all groups pass: each group's tests run (9 passed, 0 failed)"
foreach g {sequential further} {
    set log [fetsize::read_file [file join $tree build tests $g.02_cells.01_after.out]]
    check {[string match "after: * read *" $log] && [lindex $log 1] eq [lindex $log 3]} "group $g: a level's second test started after its own group's first ([string trim $log])"
}
foreach {g c} {central a sequential b further c} {
    set log [fetsize::read_file [file join $tree build tests $g.02_cells.00_one.out]]
    check {[string trim $log] eq "cells: $c"} "group $g's test ran over its own cell $c"
}
foreach {fail stopped} {a {sequential further} b further} {
    set out [runner $fail]
    check {[regexp {0 failed} $out] == 0} "a failure in the group of $fail is counted"
    foreach g $stopped {
        check {[regexp "== group $g \[^\n\]*not run" $out]} "group $g not run after the group of $fail failed, and the runner says so"
    }
    check {[regexp {\d+ passed, 1 failed} $out]} "closing line after the stop: [lindex [regexp -inline {\d+ passed, \d+ failed} $out] 0]"
}

# a run that chose no test fails (a pattern matching none), before any group
set rc [catch {exec env {FAKE_GROUPS=central a} FETSIZE_JOBS=1 [info nameofexecutable] [file join $tree tests run.tcl] 09_nosuch 2>@1} out]
check {$rc && [string match "FE-0006:*09_nosuch*" $out] && ![string match "*passed*" $out]} "caught: a test run that chose no test fails (FE-0006)"
