# Every layout the loop may choose signs off: each corner of fe_dcoen_1's
# ranges (every key, the finger count included, at its low and high end)
# passes DRC (both decks, every arrangement) and LVS against the hand CDL
# with those widths, keeps its pin access, and equals no kit cell.
source [file join [file dirname [info script]] .. lib.tcl]
set cell fe_dcoen_1
fetsize::extract::load_cell $cell
set ranges [dict get [set ::${cell}::cell] ranges]
set corners {{}}
dict for {k r} $ranges {
    set next {}
    foreach c $corners {
        foreach v $r { lappend next [dict merge $c [list $k $v]] }
    }
    set corners $next
}
check {[llength $corners] == 1 << [dict size $ranges]} "[llength $corners] corners of [join [dict keys $ranges] {, }]"
set cdl [fetsize::read_file [file join $root cells $cell $cell.cdl]]
foreach w $corners {
    set dir [fetsize::run_dir $cell range_[string map {" " _} $w]]
    set sch [file join $dir $cell.cdl]
    fetsize::write_file $sch [fetsize::loop::cdl_widths $cell $cdl $w]
    set r [fetsize::signoff::cell $cell $dir $w $sch]
    foreach l [dict get $r drc report] { puts "  $l" }
    set wd [fetsize::extract::width $cell $w]
    check {[dict get $r drc errors] == 0} "$w ($wd um wide): DRC clean"
    check {[dict get $r lvs] eq ""} "$w: LVS matches"
    check {[dict get $r short] eq ""} "$w: control pins keep their access points"
    check {[dict get $r kit_equal] eq ""} "$w: no kit cell is XOR-equal"
}
