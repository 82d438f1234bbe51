# The tapering study (studies/nand4): its three variants of
# fe_study_nand4 (untapered, tapered in the textbook's ratio, as the loop
# left it) repainted, extracted with R and C and simulated again by the
# study's own bench (studies/nand4/taper.tcl: one ngspice session per
# variant and corner), each variant's layout LVS-matched against the hand
# CDL at its widths, and every figure of the committed report
# studies/nand4/nand4.taper.md (ngspice delay and Elmore prediction, each
# input, edge, load and corner) held to the regenerated one within
# spec.yaml's tolerances.liberty_regenerated (1 % or 0.5 ps, whichever is
# larger), as 40_liberty_regen holds each Liberty figure. The widths the
# report states are the variants' (tapered from the textbook's ratio in
# tests/fixtures, widest at the rail, the same total as untapered; loop
# from the loop's report). Copies of the report with one figure moved just
# past the tolerance (relative and absolute, either side) fail and just
# inside pass; the untapered and tapered tables swapped fail. The cell's
# width checks and the stack's width step (series node length) are shown
# to fail just past their limits and pass just inside.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root studies nand4 taper.tcl]

set cell $taper::cell
set tol [spec tolerances liberty_regenerated]
set rel [dict get $tol rel]
set abs [expr {[dict get $tol abs_ns] * 1e-9}]
set md [file join $::root studies nand4 nand4.taper.md]
set text [fetsize::read_file $md]

# ---- the widths the report states ----
set W [taper::widths]
set u [dict get $W untapered]
set t [dict get $W tapered]
check {[taper::stack $u] == [taper::stack $t]} "tapered and untapered: the same nMOS per stack ([taper::stack $t] um)"
check {[dict get $t wa] > [dict get $t wb] && [dict get $t wb] > [dict get $t wc] && [dict get $t wc] > [dict get $t wd]} \
    "tapered from the rail: wa > wb > wc > wd ([dict get $t wa] [dict get $t wb] [dict get $t wc] [dict get $t wd])"
set special [fetsize::tech devices]
set special [dict get $special nfet_special_below]
dict for {v w} $W {
    foreach k {wa wb wc wd} {
        if {[dict get $w $k] < $special} { error "$v: $k [dict get $w $k] below $special (special_nfet)" }
    }
    check {[regexp -line "^### $v: (.*) \\(area (\[0-9.\]+) um2\\)$" $text -> ws area] && $ws eq $w} \
        "the report's $v widths are the study's ($w)"
}

# ---- the cell's checks, just past and just inside its limits ----
proc widths_ok {w} { fetsize::extract::params $::cell $w }
foreach {w code what} {
    {wa 0.415} 0103 "wa one grid step under 0.42 (special_nfet below)"
    {wd 0.655} 0105 "wd one grid step over the floorplan's 0.65"
    {wp 0.98}  0105 "wp one grid step over the floorplan's 0.975"
    {wb 0.551} 0104 "wb off the grid"
    {we 0.5}   0101 "an unknown width"
} {
    must_fail "FE-$code:*" [list widths_ok $w] $what
}
widths_ok {wa 0.42 wd 0.65 wp 0.975}
puts "ok: wa 0.42, wd 0.65, wp 0.975 (just inside) pass"

# ---- the width step of the stack: series nodes of 0.325 (poly.7 + poly.4)
# and the cell's 0.33 pass, 0.32 not. Each is a patched copy of the study's
# generator (its floorplan's `node` 0.33 replaced), painted and checked by
# the product, unchanged, in a scratch copy of the package (tcl/, tech/,
# cells/, klayout/ and the study's folder) in a tclsh of its own; 0.32 is a
# deliberate test bug the DRC gate must catch as poly.4 ----
set scratch [fetsize::run_dir $cell taper_node]
file delete -force $scratch
file mkdir [file join $scratch studies]
file copy [file join $root tcl] [file join $root tech] [file join $root cells] [file join $root klayout] $scratch
file copy [file join $root studies nand4] [file join $scratch studies]
set gen [file join $root studies nand4 $cell.tcl]
set src [fetsize::read_file $gen]
foreach node {0.32 0.325 0.33} want {fail pass pass} {
    set head [expr {$want eq "fail"
        ? "# Deliberate test bug, made by tests/05_studies/01_taper.tcl: series nodes of $node um\n# (the floorplan's node 0.33 replaced). The gate that must catch it: the\n# DRC gate (fetsize::signoff::drc), rule poly.4.\n"
        : "# A copy made by tests/05_studies/01_taper.tcl: series nodes of $node um (the\n# floorplan's node 0.33 replaced), just inside the DRC gate's limit: it must pass.\n"}]
    if {[regsub -line {^(\s+node\s+)0\.33 \\$} $src "\\1$node \\\\" body] != 1} { error "no 'node 0.33' line in $gen" }
    fetsize::write_file [file join $scratch studies nand4 $cell.tcl] $head$body
    set dir [file join $scratch build taper_node_$node]
    set r [exec tclsh << [join [list "lappend auto_path [file join $scratch tcl]" "package require fetsize" \
        [list fetsize::extract::paint $cell $t $dir] \
        "puts \"FETSIZE-DRC \[list \[fetsize::signoff::drc $cell [list $dir] [list $t]\]\]\""] \n] 2>@1]
    if {![regexp {FETSIZE-DRC ([^\n]*)} $r -> d]} { error "the DRC gate gave no result on the $node um copy: $r" }
    set d [lindex $d 0]
    if {$want eq "fail"} {
        set rule [lsearch -inline -glob [dict get $d report] "*poly.4*"]
        if {$rule eq ""} { error "not caught as poly.4: tapered stack with $node um series nodes: [dict get $d errors] errors [dict get $d report]" }
        puts "caught: tapered stack with $node um series nodes ($rule)"
    } else {
        check {[dict get $d errors] == 0} "tapered stack with $node um series nodes: DRC clean (Magic, KLayout; taps, array, kit, mix)"
    }
}
file delete -force $scratch

# ---- regenerate ----
set t0 [clock milliseconds]
set F [taper::figures [fetsize::run_dir $cell taper_test]]
puts "regenerated 3 variants x [llength [fetsize::corners 1]] corners in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
dict for {v f} $F {
    set cdl [taper::cdl [dict get $f widths] [file join [dict get $f dir] $cell.cdl]]
    set l [fetsize::signoff::lvs [dict get $f dir] [dict get $f lvs] $cdl $cell]
    check {![llength $l]} "$v: LVS matches the hand CDL at its widths"
    regexp -line "^### $v: .* \\(area (\[0-9.\]+) um2\\)$" $text -> area
    check {abs($area - [dict get $f area]) < 0.005} "$v: area [format %.2f [dict get $f area]] um2 as reported"
}

# ---- the committed figures against the regenerated ones ----
set n [dict size [taper::flat $F]]
set bad [taper::check $text $F $rel $abs]
foreach b [lrange $bad 0 9] { puts "off: $b" }
check {![llength $bad]} "all [expr {2 * $n}] figures of nand4.taper.md within $rel or [dict get $tol abs_ns] ns of the regenerated ones"

# ---- just past and just inside, on copies of the report ----
# The report with the figure of key (variant corner input_edge_load) in
# column what (ngspice or Elmore) set to x seconds.
proc edited {text key what x} {
    lassign $key v c k
    lassign [split $k _] in e ld
    set col [expr {($e eq "fall" ? 3 : 5) + ($what eq "Elmore")}]
    set out {}
    set cur ""
    foreach line [split $text \n] {
        regexp {^### (\S+):} $line -> cur
        set cells [split $line |]
        if {$cur eq $v && [llength $cells] == 9 &&
            [lmap i {1 2 3} {string trim [lindex $cells $i]}] eq [list $c $ld $in]} {
            lset cells [expr {$col + 1}] " [format %.2f [expr {$x * 1e12}]] "
            set line [join $cells |]
        }
        lappend out $line
    }
    return [join $out \n]
}
proc verdict {want text msg} {
    set bad [taper::check $text $::F $::rel $::abs]
    if {$want eq "fail"} {
        if {![llength $bad]} { error "not caught: $msg" }
        puts "caught: $msg ([lindex $bad 0])"
    } else {
        if {[llength $bad]} { error "$msg should pass: [lindex $bad 0]" }
        puts "ok: $msg passes"
    }
}
# where the relative limit governs (the largest figure) and where the
# absolute one does (the smallest, if it is under abs / rel)
set all {}
dict for {k p} [taper::flat $F] {
    lappend all [list $k ngspice [lindex $p 0]] [list $k Elmore [lindex $p 1]]
}
set small [lindex [lsort -real -index 2 $all] 0]
# the largest figure, and the largest ngspice one
foreach big [list [lindex [lsort -real -index 2 $all] end] \
                 [lindex [lsort -real -index 2 [lsearch -all -inline -index 1 $all ngspice]] end]] {
    lassign $big k what x
    check {$rel * $x > $abs} "[taper::ps $x] ps ($k $what): the relative limit governs"
    foreach f {1.011 0.989 1.009 0.991} want {fail fail pass pass} {
        verdict $want [edited $text $k $what [expr {$x * $f}]] "$k $what x$f"
    }
}
lassign $small k what x
if {$rel * $x < $abs} {
    puts "ok: [taper::ps $x] ps ($k $what): the absolute limit governs"
    foreach d {0.55e-12 -0.55e-12 0.45e-12 -0.45e-12} want {fail fail pass pass} {
        verdict $want [edited $text $k $what [expr {$x + $d}]] "$k $what [format %+.2f [expr {$d * 1e12}]] ps"
    }
} else {
    puts "note: no figure under [taper::ps [expr {$abs / $rel}]] ps, where the absolute limit would govern"
}
set swapped [string map {"### untapered:" "### tapered:" "### tapered:" "### untapered:"} $text]
verdict fail $swapped "the untapered and tapered tables swapped"
