# The width checks of fe_dcdlnand_1 and fe_tdcbin_1 (each generator's
# _check, run through fetsize::extract::params before anything is painted),
# on both sides of their limits, without painting: every width key one
# grid step below its device's minimum (nMOS: the larger of nfet w_min and
# nfet_special_below, under which Magic extracts special_nfet; pMOS: pfet
# w_min) and one grid step over the floorplan's maximum (the cell's
# wn_max or wp_max) fails with the numbered error naming that key; at
# exactly each limit it passes. (fe_dcoen_1's and fe_dcotrim4_1's cases
# are 00_errors' and 04_errors_trim's.)
source [file join [file dirname [info script]] .. lib.tcl]
set tech [fetsize::tech]
set g [dict get $tech rules grid]
set nmin [expr {max([dict get $tech devices nfet w_min], [dict get $tech devices nfet_special_below])}]
set pmin [dict get $tech devices pfet w_min]
proc step {v d} { format %.3f [expr {$v + $d * $::g}] }

foreach cell {fe_dcdlnand_1 fe_tdcbin_1} {
    if {$cell ni [all_cells]} { error "$cell is not a cell present" }
    fetsize::extract::load_cell $cell
    upvar #0 ::${cell}::cell geom
    set keys [dict keys [::${cell}::_defaults]]
    check {[llength $keys] > 0} "$cell: its width keys ([join $keys {, }])"
    foreach k $keys {
        # the device by the key's second letter (wn*, wp*), as _check takes it
        switch -- [string index $k 1] {
            n { set dev nfet; set min $nmin; set max [dict get $geom wn_max] }
            p { set dev pfet; set min $pmin; set max [dict get $geom wp_max] }
            default { error "$cell: width key $k is neither wn* nor wp*" }
        }
        set lo [step $min -1]
        set hi [step $max 1]
        must_fail "FE-0103: $cell: $k $lo is below the $dev minimum*" [list fetsize::extract::params $cell [list $k $lo]] \
            "$cell $k $lo, one grid step below the $dev minimum $min"
        must_fail "FE-0105: $cell: $k $hi exceeds $max*" [list fetsize::extract::params $cell [list $k $hi]] \
            "$cell $k $hi, one grid step over the floorplan's maximum $max"
        foreach v [list $min $max] {
            fetsize::extract::params $cell [list $k $v]
            puts "ok: $cell $k $v (at the limit, $min..$max) passes"
        }
    }
}
