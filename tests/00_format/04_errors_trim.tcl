# fe_dcotrim4_1's _check, both sides of each limit, without painting: nMOS
# widths below 0.42 (special_nfet) or the pMOS minimum, above what the
# floorplan holds (wn, wp, and the ti that the top band's two poly levels
# cap), off grid, finger counts outside the floorplan's range or not whole,
# unknown keys, non-numbers. The cell's width grows with mf.
source [file join [file dirname [info script]] .. lib.tcl]
set cell fe_dcotrim4_1
fetsize::extract::load_cell $cell
set tech [fetsize::tech]
set g [dict get $tech rules grid]
set nmin [expr {max([dict get $tech devices nfet w_min], [dict get $tech devices nfet_special_below])}]
set pmin [dict get $tech devices pfet w_min]
upvar #0 ::${cell}::cell geom
proc ok {w} { ::fe_dcotrim4_1::_check $::tech [dict merge [::fe_dcotrim4_1::_defaults] $w] }
proc step {v d} { format %.3f [expr {$v + $d * $::g}] }

foreach k {wn t0 t3} {
    must_fail "FE-0103:*" {ok [list $k [step $nmin -1]]} "$k one grid step below the nfet minimum $nmin"
    ok [list $k $nmin]; puts "ok: $k at the nfet minimum"
}
must_fail "FE-0103:*" {ok [list wp [step $pmin -1]]} "wp one grid step below the pfet minimum"
ok [list wp $pmin]; puts "ok: wp at the pfet minimum"
foreach {k max} [list wn [dict get $geom wn_max] wp [dict get $geom wp_max] t1 [dict get $geom t_max] t2 [dict get $geom t_max]] {
    must_fail "FE-0105:*" {ok [list $k [step $max 1]]} "$k one grid step above the floorplan's room"
    ok [list $k $max]; puts "ok: $k at the floorplan's room ($max)"
}
must_fail "FE-0104:*" {ok {t2 0.551}} "t2 off the grid"
foreach {mf why} [list [expr {[dict get $geom mf_min] - 1}] "one finger below the floorplan's range" \
                       [expr {[dict get $geom mf_max] + 1}] "one finger above the floorplan's range" \
                       8.5 "not a whole finger count"] {
    must_fail "FE-0106:*" {ok [list mf $mf]} "mf $mf: $why"
}
foreach mf [list [dict get $geom mf_min] [dict get $geom mf_max]] {
    ok [list mf $mf]; puts "ok: mf $mf inside the floorplan's range"
}
must_fail "FE-0101:*" {ok {t4 0.5}} "unknown width"
must_fail "FE-0102:*" {ok {t1 abc}} "width not a number"
lassign [dict get $geom ranges mf] lo hi
set w0 [fetsize::extract::width $cell [list mf $lo]]
set w1 [fetsize::extract::width $cell [list mf $hi]]
check {$w1 > $w0} "the cell widens with mf: $w0 um at mf $lo, $w1 um at mf $hi"
