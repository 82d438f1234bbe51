# Bad input ends in a numbered error and writes nothing: widths and finger
# counts of fe_dcoen_1 just past each limit fail, just inside pass (checked
# without painting), keyword errors, unknown cells and commands.
source [file join [file dirname [info script]] .. lib.tcl]
set cell fe_dcoen_1
fetsize::extract::load_cell $cell
set tech [fetsize::tech]
set nmin [dict get $tech devices nfet w_min]
set pmin [dict get $tech devices pfet w_min]
set g [dict get $tech rules grid]
upvar #0 ::${cell}::cell geom
set nmax [dict get $geom wn_max]
set pmax [dict get $geom wp_max]
proc ok {w} { ::fe_dcoen_1::_check $::tech [dict merge [::fe_dcoen_1::_defaults] $w] }

must_fail "FE-0103:*" {ok [list wn [expr {$nmin - $g}]]} "wn one grid step below the nfet minimum"
ok [list wn $nmin]; puts "ok: wn at the nfet minimum"
must_fail "FE-0103:*" {ok [list wp [expr {$pmin - $g}]]} "wp one grid step below the pfet minimum"
ok [list wp $pmin]; puts "ok: wp at the pfet minimum"
must_fail "FE-0104:*" {ok {wn 0.551}} "wn off the grid"
must_fail "FE-0105:*" {ok [list wn [expr {$nmax + $g}]]} "wn one grid step above the floorplan's room"
ok [list wn $nmax]; puts "ok: wn at the floorplan's room"
must_fail "FE-0105:*" {ok [list wp [expr {$pmax + $g}]]} "wp one grid step above the floorplan's room"
set fmax [dict get $geom nf_max]
must_fail "FE-0107:*" {ok {nf 0}} "nf one finger below the least"
ok {nf 1}; puts "ok: nf at one finger"
must_fail "FE-0107:*" {ok [list nf [expr {$fmax + 1}]]} "nf one finger above the floorplan's most"
ok [list nf $fmax]; puts "ok: nf at the floorplan's most"
must_fail "FE-0106:*" {ok {nf 1.5}} "nf not a whole number"
must_fail "FE-0101:*" {ok {wx 0.5}} "unknown width"
must_fail "FE-0102:*" {ok {wn abc}} "width not a number"

# Through the command line: the error, exit 1, and no build folder.
set dir [file join $root build errors_case]
file delete -force $dir
set rc [catch {exec tclsh tcl/main.tcl paint -cell $cell -widths "wn 0.3" -dir $dir 2>@1} out]
check {$rc && [string match "FE-0103:*" $out] && ![file exists $dir]} "a bad width exits non-zero with FE-0103 and writes nothing"
must_fail "FE-0001:*" {fetsize::parse_args p {-cell x} {-cel y}} "unknown keyword"
must_fail "FE-0002:*" {fetsize::parse_args p {-cell x} {-cell}} "keyword without a value"
must_fail "FE-0003:*" {fetsize::parse_args p {-cell !required} {}} "missing required keyword"
must_fail "FE-0020:*" {fetsize::cell_dir fe_nosuch_1} "unknown cell"
set rc [catch {exec tclsh tcl/main.tcl frobnicate 2>@1} out]
check {$rc && [string match "FE-0004:*" $out]} "unknown command"
set rc [catch {exec tclsh tcl/main.tcl tune -cell $cell -iterations -1 2>@1} out]
check {$rc && [string match "FE-0903:*" $out]} "a negative iteration count"
