# The width loop, for every cell present: the committed tuning report, the
# generator's _defaults and the hand CDL agree on the chosen widths; the
# loop, re-run from the report's start point with its seed for one
# candidate, reproduces the report's start row and the row of the candidate
# it simulates (its first batch proposes the first moves of the report's:
# the same widths are in the report, simulated or ranked out by their
# Elmore estimates; every figure both rows have within 1 %) and writes the
# widths back into a scratch copy of the sources.
source [file join [file dirname [info script]] .. lib.tcl]

# The report's rows: {n widths cells}, cells the columns after the widths
# but the verdict (a "-" where the row has no figure).
proc rows {md} {
    set out {}
    foreach line [split $md \n] {
        if {[regexp {^\| (\d+|-) \| ([^|]+) \|(.*)$} $line -> n w rest]} {
            lappend out [list $n [string trim $w] [lmap c [lrange [split $rest |] 0 end-2] {string trim $c}]]
        }
    }
    return $out
}

# Cells a and b agree: every number in a column both have within 1 % (0.05
# absolute); a column one of them lacks ("-") is not compared. Returns the
# count compared, -1 when one differs.
proc agree {a b} {
    set n 0
    foreach x $a y $b {
        if {$x eq "-" || $y eq "-"} continue
        set nx [regexp -all -inline {[0-9]+\.[0-9]+} $x]
        set ny [regexp -all -inline {[0-9]+\.[0-9]+} $y]
        if {[llength $nx] != [llength $ny]} { return -1 }
        foreach u $nx v $ny {
            if {![near $v $u 0.01 0.05]} { return -1 }
            incr n
        }
    }
    return $n
}
# The columns of a simulated row (its number not "-") whose figure does
# not parse: "-", "n/a", empty, or no number. A simulated candidate has
# every figure; one that does not parse fails the check, never skips it.
proc unparsed {row} {
    set out {}
    set i 0
    foreach x [lindex $row 2] {
        if {$x in {- n/a ""} || ![regexp {[0-9]} $x]} { lappend out "column [expr {$i + 3}] '$x'" }
        incr i
    }
    return $out
}
foreach {case row} {
    "a '-' in a simulated row"   {1 {wn 0.5} {{1.0 / 2.0} - 3.0}}
    "an 'n/a' in a simulated row" {1 {wn 0.5} {{1.0 / 2.0} n/a 3.0}}
    "an empty figure"            {1 {wn 0.5} {{1.0 / 2.0} {} 3.0}}
} {
    caught [unparsed $row] "$case fails the report check"
}
check {![llength [unparsed {1 {wn 0.5} {{1.0 / 2.0} 2/2 3.0}}]]} "a row of numbers passes the report check"

# One cell: its report, sources and a one-candidate rerun.
proc tune_case {cell} {
    global root
    set src [file join $root cells $cell]
    fetsize::extract::load_cell $cell
    set f [file join $src $cell.tune.md]
    check {[file exists $f]} "$cell: its tuning report cells/$cell/$cell.tune.md is committed (make tune CELL=$cell)"
    set md [fetsize::read_file $f]
    regexp {Chosen: ([^(]+) \(} $md -> chosen
    set chosen [string trim $chosen]
    check {$chosen eq [::${cell}::_defaults]} "$cell: the report's choice ($chosen) is the generator's _defaults"
    set cdl [fetsize::read_file [file join $src $cell.cdl]]
    check {[fetsize::loop::cdl_widths $cell $cdl $chosen] eq $cdl} "$cell: the hand CDL carries the chosen widths"
    regexp {seed (\d+)} $md -> seed
    set committed [rows $md]
    set start [lindex $committed 0 1]

    set scratch [fetsize::build_dir $cell run tune_test_src]
    file delete -force $scratch
    file mkdir $scratch
    foreach ext {tcl cdl} { file copy [file join $src $cell.$ext] $scratch }
    set rc [catch {exec tclsh tcl/main.tcl tune -cell $cell -iterations 1 -seed $seed \
                       -start $start -srcdir $scratch 2>@1} out]
    puts $out
    check {!$rc} "$cell: the loop runs one candidate from the report's start point"
    set again [rows [fetsize::read_file [file join $scratch $cell.tune.md]]]
    lassign [lindex $committed 0] - w nums
    lassign [lindex $again 0] - w2 nums2
    check {$w eq $w2} "$cell: start row: same widths ($w)"
    foreach {what r} [list "the committed start row" [lindex $committed 0] "the rerun's start row" [lindex $again 0]] {
        set u [unparsed $r]
        check {![llength $u]} "$cell: every figure of $what parses[expr {[llength $u] ? ": [join $u {, }]" : ""}]"
    }
    check {[agree $nums $nums2] > 0} "$cell: start row: delays, Elmore figures, energies and score within 1 %"
    # the candidate the rerun simulated, and its row in the committed report
    set sim [lsearch -inline -index 0 $again 1]
    check {$sim ne ""} "$cell: the rerun simulated one candidate"
    set u [unparsed $sim]
    check {![llength $u]} "$cell: every figure of the rerun's candidate parses[expr {[llength $u] ? ": [join $u {, }]" : ""}]"
    lassign $sim - w2 nums2
    set row [lsearch -inline -index 1 -exact $committed $w2]
    check {$row ne ""} "$cell: its widths ($w2) are in the committed report (row [lindex $row 0])"
    set k [agree [lindex $row 2] $nums2]
    check {$k > 0} "$cell: its row: the $k figures both have within 1 %"
    regexp {Chosen: ([^(]+) \(} [fetsize::read_file [file join $scratch $cell.tune.md]] -> c2
    set c2 [string trim $c2]
    check {[string match "*return {$c2} ;# tuned*" [fetsize::read_file [file join $scratch $cell.tcl]]]} "$cell: written back into the generator's _defaults"
    set cdl2 [fetsize::read_file [file join $scratch $cell.cdl]]
    check {[fetsize::loop::cdl_widths $cell $cdl2 $c2] eq $cdl2 && [regexp {w=} $cdl2]} "$cell: written back into the hand CDL"
}

set cells [cells]
check {[llength $cells] > 0} "cells present: $cells"
each_cell cell { tune_case $cell }
