# The code density of a TDC line (tcl/density.tcl).
# The gate, both sides, on doctored runs (Q levels made from chosen code
# edges, so the sweep's decoding is exercised too): a code width of DNL
# exactly at spec codes.dnl_lsb_max passes on each side and one step past
# fails; an LSB at spec codes.tdc_bin_ps_max passes and one step over
# fails; a code that goes back and a bubble in the thermometer fail; a
# sweep that misses code 0 or the last code fails. Both START edges: the
# falling edge's runs decoded (its bins idle the other way); widths taken
# from refined code edges (not the sweep's counts) at and just past the
# DNL limit; a corner where only one edge is past its DNL or LSB limit
# fails, each edge in turn, named by that edge; an edge missing fails; the
# worse edge is the larger LSB in both orders. Then, for every cell
# whose bench is bins, on its build's R+C extraction at the phase-1 corners
# (one session per corner, both edges, the corners at once): every code met
# in order, no bubble, every edge refined, and the LSB of the worse edge at
# the limit corner and every |DNL| within the spec, or past it while UNMET
# lists "<cell> codes.tdc_bin_ps_max" (its row naming that LSB and edge) /
# "<cell> codes.dnl_lsb_max".
source [file join [file dirname [info script]] .. lib.tcl]

set lim [spec codes dnl_lsb_max]
set cmax [fetsize::tdc::data limit_corner]
set bmax [spec codes tdc_bin_ps_max $cmax]
check {[fetsize::tdc::data dnl_lsb_max] == $lim} "tech/tdc.tcl dnl_lsb_max is spec codes.dnl_lsb_max ($lim)"
check {[fetsize::tdc::data bin_ps_max] == $bmax} "tech/tdc.tcl bin_ps_max is spec codes.tdc_bin_ps_max at $cmax ($bmax ps)"

# Runs of a made-up line: code edges edges (ps, ascending, one per bin),
# STOP swept from -step to past the last edge by step (ps); each run's Q
# as a bin of the line would hold it (idle level, or the other once the
# edge has passed it). swap: {run bin} whose Q is flipped (a bubble or a
# code that goes back).
proc made_runs {edges step {flip {}} {se rise}} {
    set vdd 1.8
    set out {}
    set i 0
    for {set x -$step} {$x <= [lindex $edges end] + 3 * $step} {set x [expr {$x + $step}]} {
        set qs {}
        set k 0
        foreach e $edges {
            incr k
            set passed [expr {$x >= $e - 1e-9}]
            if {[list $i $k] in $flip} { set passed [expr {!$passed}] }
            set high [expr {[fetsize::density::idle_high $k $se] ? !$passed : $passed}]
            lappend qs [expr {$high ? $vdd : 0.0}]
        }
        lappend out [list [expr {$x * 1e-12}] $qs]
        incr i
    }
    return $out
}
# Edges from code widths (ps): the first code starts at 0.
proc edges {widths} {
    set e [list 0.0]
    foreach w $widths { lappend e [expr {[lindex $e end] + $w}] }
    return $e
}
# refine: pass the code edges themselves as the bisection's (s)
proc figs {widths {step 0.25} {flip {}} {e rise} {refine 0}} {
    set ed [edges $widths]
    fetsize::density::figures [made_runs $ed $step $flip $e] [expr {$step * 1e-12}] 1.8 $e \
        [expr {$refine ? [lmap x $ed { expr {$x * 1e-12} }] : {}}]
}
proc both_case {want cf what {bin ""}} {
    set bad [fetsize::density::gate_both $cf $::lim $bin]
    if {$want eq "fail"} { caught $bad $what } else { check {$bad eq ""} "$what passes" }
    return $bad
}
proc gate_case {want f what {bin ""}} {
    set bad [fetsize::density::gate $f $::lim $bin]
    if {$want eq "fail"} { caught $bad $what } else {
        check {$bad eq ""} "$what passes ([format {LSB %.2f ps, worst |DNL| %.3f} [expr {[dict get $f lsb] * 1e12}] [dict get $f worst_dnl]])"
    }
}
set n [fetsize::tdc::data density_bins]
# LSB 25 ps (exact in 0.25 ps steps); one code wide and one narrow by d LSB
proc pair {d} {
    set w [lrepeat [expr {$::n - 1}] 25.0]
    lset w 2 [expr {25.0 * (1 + $d)}]
    lset w 4 [expr {25.0 * (1 - $d)}]
    return $w
}
set f [figs [lrepeat [expr {$n - 1}] 25.0]]
check {[llength [dict get $f widths]] == $n - 1 && abs([dict get $f lsb] - 25e-12) < 1e-16 && [dict get $f worst_dnl] < 1e-9} \
    "equal codes decoded: [expr {$n - 1}] widths of 25 ps from the made-up Q levels"
gate_case pass [figs [pair $lim]] "DNL +$lim and -$lim (codes 3 and 5), at the limit,"
gate_case fail [figs [pair [expr {$lim + 0.01}]]] "DNL +-[expr {$lim + 0.01}] LSB (one 0.25 ps step past)"
set w [pair $lim]; lset w 2 [expr {[lindex $w 2] + 0.25}]; lset w 4 [expr {[lindex $w 4] - 0.25}]
gate_case fail [figs $w] "code 3 one step wider and code 5 one step narrower than DNL +-$lim"
check {abs([lindex [dict get [figs [pair 0.2]] inl] end]) < 1e-9 && abs([lindex [dict get [figs [pair 0.2]] inl] 2] - 0.2) < 1e-9} \
    "INL: the running sum of the DNL, 0 at the last code"
# the bin width at the limit corner
set step [expr {$bmax / 100.0}]
gate_case pass [figs [lrepeat [expr {$n - 1}] $bmax] $step] "an LSB of $bmax ps" $bmax
gate_case fail [figs [lrepeat [expr {$n - 1}] [expr {$bmax + $step}]] $step] "an LSB one step ([format %.2f $step] ps) over $bmax ps" $bmax
# codes out of order and bubbles
set ok [lrepeat [expr {$n - 1}] 25.0]
set f [figs $ok 0.25 {{150 4}}]
gate_case fail $f "bin 4's Q wrong in one run (code 4 -> 5 -> 4: [dict get $f bubbles] bubble(s))"
check {![dict get $f monotonic]} "that run's code goes back: not monotonic"
set f [figs $ok 0.25 {{150 1}}]
gate_case fail $f "bin 1 reads not passed once the edge passed bins 1..6"
set runs [made_runs [edges $ok] 0.25]
gate_case fail [fetsize::density::figures [lrange $runs 10 end] 0.25e-12 1.8] "a sweep that starts past code 0"
gate_case fail [fetsize::density::figures [lrange $runs 0 end-20] 0.25e-12 1.8] "a sweep that ends before code $n"

# ---- both START edges, refined edges ----
set f [figs [lrepeat [expr {$n - 1}] 25.0] 0.25 {} fall]
check {abs([dict get $f lsb] - 25e-12) < 1e-16 && [dict get $f worst_dnl] < 1e-9 && [dict get $f monotonic] && ![dict get $f bubbles]} \
    "falling START: its bins idle the other way, decoded to [expr {$n - 1}] widths of 25 ps"
set f [fetsize::density::figures [made_runs [edges [lrepeat [expr {$n - 1}] 25.0]] 0.25 {} fall] 0.25e-12 1.8 rise]
check {[dict get $f bubbles] > 0 || [dict get $f first] != 0} "a falling START's runs read as a rising one's: not a clean sweep (the edge matters to the decode)"
# a coarse sweep (10 ps) whose refined edges give DNL +-lim exactly: the
# widths are the edges', not the counts' (37.5 ps is no whole count of 10)
gate_case pass [figs [pair $lim] 10.0 {} rise 1] "refined edges at DNL +-$lim on a 10 ps sweep"
set w [pair $lim]; lset w 2 [expr {[lindex $w 2] + 0.01}]; lset w 4 [expr {[lindex $w 4] - 0.01}]
gate_case fail [figs $w 10.0 {} rise 1] "refined edges 0.01 ps past DNL +-$lim on a 10 ps sweep"
check {abs([lindex [dict get [figs [pair 0.2] 10.0 {} fall 1] widths] 2] - 30e-12) < 1e-18} "a refined width: 30 ps on a 10 ps sweep"
set good [figs [lrepeat [expr {$n - 1}] 25.0] 0.25 {} rise]
set goodf [figs [lrepeat [expr {$n - 1}] 25.0] 0.25 {} fall]
set badr [figs [pair [expr {$lim + 0.01}]] 0.25 {} rise]
set badf [figs [pair [expr {$lim + 0.01}]] 0.25 {} fall]
both_case pass [dict create rise $good fall $goodf] "both edges within the DNL limit"
set m [both_case fail [dict create rise $good fall $badf] "the falling edge alone past the DNL limit"]
check {[llength $m] && [llength [lsearch -all $m "falling START: code *"]] == [llength $m]} "  named by the falling edge only: [lindex $m 0]"
set m [both_case fail [dict create rise $badr fall $goodf] "the rising edge alone past the DNL limit"]
check {[llength $m] && [llength [lsearch -all $m "rising START: code *"]] == [llength $m]} "  named by the rising edge only: [lindex $m 0]"
set okb [figs [lrepeat [expr {$n - 1}] $bmax] $step {} rise]
set okbf [figs [lrepeat [expr {$n - 1}] $bmax] $step {} fall]
set overr [figs [lrepeat [expr {$n - 1}] [expr {$bmax + $step}]] $step {} rise]
set overf [figs [lrepeat [expr {$n - 1}] [expr {$bmax + $step}]] $step {} fall]
both_case pass [dict create rise $okb fall $okbf] "both edges' LSB at $bmax ps" $bmax
set m [both_case fail [dict create rise $okb fall $overf] "the falling edge's LSB alone one step over $bmax ps" $bmax]
check {$m eq [lsearch -all -inline $m "falling START: LSB *"]} "  named by the falling edge only: [lindex $m 0]"
set m [both_case fail [dict create rise $overr fall $okbf] "the rising edge's LSB alone one step over $bmax ps" $bmax]
check {$m eq [lsearch -all -inline $m "rising START: LSB *"]} "  named by the rising edge only: [lindex $m 0]"
both_case fail [dict create rise $good] "a corner with no falling START"
both_case fail [dict create fall $goodf] "a corner with no rising START"
check {[fetsize::density::worse [dict create rise $okb fall $overf]] eq "fall" && [fetsize::density::worse [dict create rise $overr fall $okbf]] eq "rise"} \
    "the worse edge is the larger LSB, in both orders"

# A figure not met yet is listed in UNMET, a line "<cell> <spec key>: ...".
proc unmet {cell key} {
    set f [file join $::root UNMET]
    if {![file exists $f]} { return 0 }
    foreach line [split [fetsize::read_file $f] \n] {
        if {[regexp "^\\s*[string map {. \\.} $cell]\\s+[string map {. \\.} $key]\\M" $line]} { return 1 }
    }
    return 0
}

# ---- the cells with a bins bench ----
set bins [lmap c [cells] { if {![fetsize::density::has_bins $c]} continue; set c }]
puts "cells with a bins bench: [expr {[llength $bins] ? $bins : {none}}]"
each_cell cell { if {$cell ni $bins} continue
    set t0 [clock seconds]
    set figs [fetsize::density::cell $cell [built $cell]]
    puts "$cell code density in [expr {[clock seconds] - $t0}] s (corners at once):"
    foreach line [fetsize::density::summary $figs] { puts "  $line" }
    dict for {corner cf} $figs {
        check {[dict get $cf cached]} "$cell $corner: the build stage's code density, read (not run again)"
        foreach e [fetsize::density::edges] {
            set f [dict get $cf $e]
            set at "$cell $corner [fetsize::density::edge_name $e] START"
            puts "  $at DNL (LSB): [lmap x [dict get $f dnl] {format %+.3f $x}]; INL (LSB): [lmap x [dict get $f inl] {format %+.3f $x}]"
            check {[dict get $f first] == 0 && [dict get $f final] == $n} "$at: the sweep met code 0 and code $n"
            check {[dict get $f monotonic] && ![dict get $f bubbles]} "$at: codes monotonic in the interval, no bubble"
            check {[llength [dict get $f edges]] == $n} "$at: all $n code edges refined"
        }
        set bad [lsearch -all -inline [fetsize::density::gate_both $cf $lim] "* START: code *"]
        if {[unmet $cell codes.dnl_lsb_max]} {
            check {$bad ne ""} "$cell $corner: |DNL| past $lim LSB, as UNMET lists it (a met figure leaves UNMET): [lindex $bad 0]"
        } else {
            check {$bad eq ""} "$cell $corner: every |DNL| of both edges within $lim LSB[expr {$bad eq {} ? {} : ": $bad"}]"
        }
    }
    set bad [lsearch -all -inline [fetsize::density::gate_both [dict get $figs $cmax] $lim $bmax] "* START: LSB *"]
    if {[unmet $cell codes.tdc_bin_ps_max]} {
        check {$bad ne ""} "$cell $cmax: LSB past $bmax ps, as UNMET lists it (a met figure leaves UNMET): [lindex $bad 0]"
        set w [fetsize::density::worse [dict get $figs $cmax]]
        set lsb [format %.1f [expr {[dict get $figs $cmax $w lsb] * 1e12}]]
        set row [lsearch -inline -regexp [split [fetsize::read_file [file join $::root UNMET]] \n] "^$cell codes\\.tdc_bin_ps_max"]
        check {[string first "$lsb ps" $row] >= 0 && [string first "[fetsize::density::edge_name $w] START" $row] >= 0} \
            "$cell UNMET row names the worse edge's LSB ($lsb ps, [fetsize::density::edge_name $w] START)"
    } else {
        check {$bad eq ""} "$cell $cmax: LSB within $bmax ps[expr {$bad eq {} ? {} : ": $bad"}]"
    }
}
