# Every width the loop may choose paints a clean cell: the four corners of
# fe_dcoen_1's width ranges pass DRC (both decks, taps and array) and LVS
# against the hand CDL with those widths, and keep their pin access.
source [file join [file dirname [info script]] .. lib.tcl]
set cell fe_dcoen_1
fetsize::extract::load_cell $cell
set ranges [dict get [set ::${cell}::cell] ranges]
lassign [dict get $ranges wn] n0 n1
lassign [dict get $ranges wp] p0 p1
set cdl [fetsize::read_file [file join $root cells $cell $cell.cdl]]
foreach wn [list $n0 $n1] {
    foreach wp [list $p0 $p1] {
        set w [dict create wn $wn wp $wp]
        set dir [fetsize::run_dir $cell range_${wn}_$wp]
        set sch [file join $dir $cell.cdl]
        fetsize::write_file $sch [fetsize::loop::cdl_widths $cell $cdl $w]
        set r [fetsize::signoff::cell $cell $dir $w $sch]
        check {[dict get $r drc errors] == 0} "$w: DRC clean"
        check {[dict get $r lvs] eq ""} "$w: LVS matches"
        check {[dict get $r short] eq ""} "$w: control pins keep their access points"
    }
}
