# Every width the loop may choose paints a clean cell: for every cell, the
# corners of its width ranges (all at the minimum, all at the maximum, and
# the two alternating ones over the sorted keys, which move neighbouring
# widths apart) pass DRC (both decks, every arrangement) and LVS against
# the hand CDL with those widths, and keep their pin access; the cell's
# width follows.
source [file join [file dirname [info script]] .. lib.tcl]
foreach cell [cells] {
    fetsize::extract::load_cell $cell
    set ranges [dict get [set ::${cell}::cell] ranges]
    set keys [lsort [dict keys $ranges]]
    set corners {}
    foreach pick {{0 0} {1 1} {0 1} {1 0}} {
        set w [dict create]
        set i 0
        foreach k $keys {
            dict set w $k [lindex [dict get $ranges $k] [lindex $pick [expr {$i % 2}]]]
            incr i
        }
        lappend corners $w
    }
    set cdl [fetsize::read_file [file join $root cells $cell $cell.cdl]]
    set n 0
    foreach w $corners {
        set dir [fetsize::run_dir $cell range_[incr n]]
        set sch [file join $dir $cell.cdl]
        fetsize::write_file $sch [fetsize::loop::cdl_widths $cell $cdl [fetsize::extract::params $cell $w]]
        set r [fetsize::signoff::cell $cell $dir $w $sch]
        set width [fetsize::extract::width $cell $w]
        check {[dict get $r drc errors] == 0} "$cell $w (width $width um): DRC clean"
        check {[dict get $r lvs] eq ""} "$cell $w: LVS matches"
        check {[dict get $r short] eq ""} "$cell $w: control pins keep their access points"
    }
}
