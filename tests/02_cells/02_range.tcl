# Every layout the loop may choose signs off: for every cell, the corners of
# its ranges (every key, finger counts included, at its low and high end:
# all 2^n corners where n <= 3 keys, else all at the minimum, all at the
# maximum and the two alternating ones over the sorted keys, which move
# neighbouring widths apart) pass DRC (both decks, every arrangement) and
# LVS against the hand CDL with those widths, keep their pin access, and
# equal no kit cell; the cell's width follows.
source [file join [file dirname [info script]] .. lib.tcl]

proc corners {ranges} {
    set keys [lsort [dict keys $ranges]]
    if {[llength $keys] <= 3} {
        set out {{}}
        foreach k $keys {
            set next {}
            foreach c $out { foreach v [dict get $ranges $k] { lappend next [dict merge $c [list $k $v]] } }
            set out $next
        }
        return $out
    }
    set out {}
    foreach pick {{0 0} {1 1} {0 1} {1 0}} {
        set w [dict create]
        set i 0
        foreach k $keys { dict set w $k [lindex [dict get $ranges $k] [lindex $pick [expr {[incr i] % 2}]]] }
        lappend out $w
    }
    return $out
}

each_cell cell {
    fetsize::extract::load_cell $cell
    set ranges [dict get [set ::${cell}::cell] ranges]
    set cdl [fetsize::read_file [file join $root cells $cell $cell.cdl]]
    set n 0
    foreach w [corners $ranges] {
        set dir [fetsize::run_dir $cell range_[incr n]]
        set sch [file join $dir $cell.cdl]
        fetsize::write_file $sch [fetsize::loop::cdl_widths $cell $cdl [fetsize::extract::params $cell $w]]
        set r [fetsize::signoff::cell $cell $dir $w $sch]
        foreach l [dict get $r drc report] { puts "  $l" }
        set wd [fetsize::extract::width $cell $w]
        check {[dict get $r drc errors] == 0} "$cell $w ($wd um wide): DRC clean"
        check {[dict get $r lvs] eq ""} "$cell $w: LVS matches"
        check {[dict get $r short] eq ""} "$cell $w: control pins keep their access points"
        check {[dict get $r kit_equal] eq ""} "$cell $w: no kit cell is XOR-equal"
    }
}
