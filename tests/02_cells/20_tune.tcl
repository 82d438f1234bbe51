# The width loop, for every cell present: the committed tuning report, the
# generator's _defaults and the hand CDL agree on the chosen widths; the
# loop, re-run from the report's start point with its seed for one
# candidate, reproduces the report's first two rows (same widths, figures
# within 1 %) and writes the widths back into a scratch copy of the sources.
source [file join [file dirname [info script]] .. lib.tcl]

proc rows {md} {
    set out {}
    foreach line [split $md \n] {
        if {[regexp {^\| (\d+) \| ([^|]+) \|(.*)$} $line -> n w rest]} {
            set nums [regexp -all -inline {[0-9]+\.[0-9]+} $rest]
            lappend out [list $n [string trim $w] $nums]
        }
    }
    return $out
}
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
    foreach i {0 1} {
        lassign [lindex $committed $i] n w nums
        lassign [lindex $again $i] n2 w2 nums2
        check {$w eq $w2} "$cell: row $i: same widths ($w)"
        set ok [expr {[llength $nums] == [llength $nums2]}]
        foreach a $nums b $nums2 { if {![near $b $a 0.01 0.05]} { set ok 0 } }
        check {$ok} "$cell: row $i: delays, energies and score within 1 %"
    }
    regexp {Chosen: ([^(]+) \(} [fetsize::read_file [file join $scratch $cell.tune.md]] -> c2
    set c2 [string trim $c2]
    check {[string match "*return {$c2} ;# tuned*" [fetsize::read_file [file join $scratch $cell.tcl]]]} "$cell: written back into the generator's _defaults"
    set cdl2 [fetsize::read_file [file join $scratch $cell.cdl]]
    check {[fetsize::loop::cdl_widths $cell $cdl2 $c2] eq $cdl2 && [regexp {w=} $cdl2]} "$cell: written back into the hand CDL"
}

set cells [cells]
check {[llength $cells] > 0} "cells present: $cells"
foreach cell $cells { tune_case $cell }
