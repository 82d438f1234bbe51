# The coarse step against the fine trim: for every coarse
# delay unit (bench kind line), its unit delay measured on the line bench
# (R+C, tt and ss) against the trim cell tech/line.tcl names: the trim's
# 16 fine codes must cover one coarse step (a ring period passes the unit
# twice) at each corner, and the code after the last fine one must still
# step forward. The trim's LSB is its datasheet's (the ring bench's,
# checked against an independent ring by 53_datasheet). The gate is shown
# to fail just past its limit and pass just inside.
source [file join [file dirname [info script]] .. lib.tcl]
set trim [fetsize::line::data trim]
set sheet [fetsize::read_file [file join $root cells $trim $trim.datasheet.md]]
foreach corner [fetsize::corners 1] {
    if {![regexp "Cell / kit stage: LSB ps.*?$corner (\[0-9.\]+) /" $sheet -> lsb($corner)]} {
        error "cells/$trim/$trim.datasheet.md states no LSB at $corner"
    }
    set lsb($corner) [expr {$lsb($corner) * 1e-12}]
}
set n 0
each_cell cell {
    fetsize::extract::load_cell $cell
    if {[fetsize::score::kind [dict get [set ::${cell}::cell] bench]] ne "line"} continue
    incr n
    set figs [fetsize::score::figures $cell [built $cell]]
    foreach corner [fetsize::corners 1] {
        set u [dict get $figs $corner unit]
        set c [fetsize::line::coverage $lsb($corner) $u]
        check {[dict get $c covers] && [dict get $c step_lsb] > 0} [format \
            "%s at %s: unit delay %.1f ps (rise %.1f, fall %.1f), coarse step %.1f ps = %.3f x 16 LSB of %s (LSB %.1f ps); the code after the 16th fine one steps %.2f LSB" \
            $cell $corner [expr {$u * 1e12}] [expr {[dict get $figs $corner tr] * 1e12}] [expr {[dict get $figs $corner tf] * 1e12}] \
            [expr {2 * $u * 1e12}] [dict get $c ratio] $trim [expr {$lsb($corner) * 1e12}] [dict get $c step_lsb]]
        # the gate just past and just inside each limit: the unit at the
        # trim's coverage (S = 16 LSB) and at its monotonic floor (S = 15 LSB)
        set full [expr {[fetsize::line::data codes] * $lsb($corner) / [fetsize::line::data crossings]}]
        set floor [expr {([fetsize::line::data codes] - 1) * $lsb($corner) / [fetsize::line::data crossings]}]
        foreach {u2 want what} [list [expr {$full * 1.001}] 0 "a unit 0.1 % past 16 LSB" [expr {$full * 0.999}] 1 "a unit 0.1 % inside 16 LSB" \
                                    [expr {$floor * 0.999}] 0 "a unit 0.1 % under 15 LSB" [expr {$floor * 1.001}] 1 "a unit 0.1 % over 15 LSB"] {
            set c2 [fetsize::line::coverage $lsb($corner) $u2]
            set ok [expr {[dict get $c2 covers] && [dict get $c2 step_lsb] > 0}]
            if {$ok != $want} { error "the coverage gate at $corner misjudges $what" }
            puts "[expr {$want ? "ok" : "caught"}]: $corner: $what [expr {$want ? "passes" : "fails"}]"
        }
    }
}
# a CI group whose cells have no coarse unit (FETSIZE_CELLS) checks none;
# the whole library must have one
set lines [lmap c [all_cells] {
    fetsize::extract::load_cell $c
    if {[fetsize::score::kind [dict get [set ::${c}::cell] bench]] ne "line"} continue
    set c
}]
if {[llength [cells]] < [llength [all_cells]] && ![llength [lmap c $lines { if {$c ni [cells]} continue; set c }]]} {
    puts "ok: no coarse unit among this group's cells ([join [cells] {, }]); the library's: [join $lines {, }]"
} else {
    check {$n > 0} "$n coarse unit(s) checked against $trim"
}
