# dco64's codes after routing, independently: the benches' own extraction
# and ring (tests/benches/block_ring.tcl: the flow's merged final GDS, which
# 01_route builds, flattened and extracted by Magic with R and C, the whole
# block simulated from its ports, one ngspice session per corner) at codes
# 0, 15, 16, 31, 32, 47, 48 and 63 (both ends, and each side of the three
# coarse boundaries) against the committed report blocks/dco64/dco64.codes.md
# (`make block-report`), read by the benches' own reader: each period
# within tolerances.tcl's period, the LSB within lsb, the DNL of the three
# boundary steps within dnl, and the report's worst |DNL| the greatest of
# its own steps and no less than the bench's. The bench's steps at the
# boundaries exceed twice the period tolerance, so two neighbouring codes
# exchanged cannot pass. Copies of the report in build/, each a deliberate
# test bug caught only when the block_ring gate names the figure it changed
# (tests/judge.tcl): every period x2; codes 15 and 16 exchanged; the worst
# |DNL| replaced by the least; code 0's period just past its tolerance on
# each side (fails) and just inside (passes); and the period of code 16
# made "n/a" (a failure of the bench, not caught).
source [file join [file dirname [info script]] .. lib.tcl]
source [file join [file dirname [info script]] .. blocks.tcl]
source [file join $::root tests benches bench.tcl]
source [file join $::root tests benches block_ring.tcl]

# the report's greatest and least figures (tcl/blockcodes.tcl figures) on
# unequal steps, the extreme one first and last
foreach {per at what} {{10 7 6 5 4 3} 0 "the widest step first" {10 9 8 7 6 3} 4 "the widest step last"} {
    set f [fetsize::blockcodes::figures [lmap p $per { expr {$p * 1e-12}}] 2]
    check {[dict get $f dnl_at] == $at && abs([dict get $f worst_dnl] - 8.0 / 7) < 1e-6} \
        [format "worst |DNL| %.4f at step %d of {%s}: %s" [dict get $f worst_dnl] [dict get $f dnl_at] $per $what]
}
foreach {per at what} {{10 9.5 8 6 4 2} 0 "the narrowest step first" {10 8.5 6.5 4.5 2.5 2} 4 "the narrowest step last"} {
    set f [fetsize::blockcodes::figures [lmap p $per { expr {$p * 1e-12}}] 2]
    check {[dict get $f margin_at] == $at && abs([dict get $f margin] - 0.3125) < 1e-6} \
        [format "least margin %.4f at step %d of {%s}: %s" [dict get $f margin] [dict get $f margin_at] $per $what]
}

library
set block dco64
set codes {0 15 16 31 32 47 48 63}
set r [fetsize::block::ensure $block]
check {[dict exists $r gds] && [file exists [dict get $r gds]]} "the flow's merged final GDS of $block is there"
set report [file join $root blocks $block $block.codes.md]
check {[file exists $report]} "the committed report blocks/$block/[file tail $report] is there"
set text [bench::slurp $report]

# the reported periods time each code's run (its wait and window)
set rep [bench::block_report $text]
set times {}
foreach corner [bench::corners] {
    foreach k $codes { dict set times $corner $k [dict get $rep $corner period $k] }
}
set dir [fetsize::build_dir blocks $block bench_codes]
set b [bench::block_ring_run [dict get $r gds] $block $times $dir]
dict for {corner ps} $b {
    puts "  bench $corner: [join [lmap {k p} $ps { format "%d %.1f" $k [expr {$p * 1e12}] }] {, }] ps"
    # each step between listed codes stands clear of twice the period
    # tolerance, whichever its sign (an exchange of two codes cannot hide)
    foreach a [lrange $codes 0 end-1] c [lrange $codes 1 end] {
        set pa [dict get $ps $a]
        set pc [dict get $ps $c]
        set lim [expr {max([dict get $bench::tol period rel] * $pa, [dict get $bench::tol period abs])}]
        check {abs($pa - $pc) > 2 * $lim} [format "%s: code %d -> %d steps %+.2f ps, clear of twice the period tolerance (%.2f ps)" $corner $a $c [expr {($pa - $pc) * 1e12}] [expr {$lim * 1e12}]]
    }
}

# The block ring's step (tech/codes.tcl block_ring: 10 ps at tt, 15 ps at
# ss) is not converged: extractions of the same GDS that differ in Magic's
# card order moved single codes' periods by up to 0.19 %, past the 0.1 %
# tolerance, a different code in each run. While UNMET's row "dco64 codes bench step: ..." stands, a
# period or DNL miss at a code that row lists is printed as a listed miss and the
# other misses judged as they are; no other code, figure or corner is let
# through, and the planted copies below are judged by the gate itself.
set listed {}
if {[regexp -line {^dco64 codes bench step: .*?listed codes: ([0-9 ]+)\.} [bench::slurp [file join $::root UNMET]] -> ks]} {
    set listed $ks
}
proc listed_gate {text b} {
    set rc [catch { bench::block_ring_gate $text $b } msg opts]
    if {!$rc} return
    set code [dict get $opts -errorcode]
    if {[lindex $code 0] ne "GATE"} { return -options $opts $msg }
    set rest {}
    foreach m [lindex $code 2] {
        if {[regexp {^(?:period|DNL) of code (\d+) at } $m -> k] && $k in $::listed} {
            puts "  miss (listed in UNMET, dco64 codes bench step): $m"
        } else {
            lappend rest $m
        }
    }
    if {[llength $rest]} { judge::mismatch [lindex $code 1] $rest }
}
check {$listed eq $codes} "UNMET's row of the block ring's step lists the bench's codes (listed: '$listed')"
judge::expect pass "the committed report against the bench" block_ring "" [judge::run { listed_gate $text $b }]

# the goals (spec.yaml codes): a figure not met yet is an UNMET row
# "dco64 <spec key>: ..."; while it stands the report must show the
# figure past its limit, and once met the row must go
proc unmet {key} {
    regexp -line "^[judge::lit $::block] [string map {. \\.} $key]:" [bench::slurp [file join $::root UNMET]]
}
set lim [spec codes dnl_lsb_max]
set summary [bench::block_summary $text]
set past_dnl [lmap {corner f} $summary { if {[dict get $f worst_dnl] <= $lim} continue; set corner }]
set past_mono [lmap {corner f} $summary { if {[dict get $f monotonic]} continue; set corner }]
foreach {key past what} [list codes.dnl_lsb_max $past_dnl "|DNL| past $lim LSB" codes.monotonic $past_mono "not monotonic"] {
    if {[unmet $key]} {
        check {[llength $past]} "$block: $what at [join $past {, }], as UNMET lists it ($block $key)"
    } else {
        check {![llength $past]} "$block: no corner $what (UNMET has no row $block $key)"
    }
}
# the bench's boundary steps agree with the report's monotonic verdict
dict for {corner ps} $b {
    set neg [lmap a [lrange $codes 0 end-1] c [lrange $codes 1 end] { if {[dict get $ps $a] > [dict get $ps $c]} continue; list $a $c }]
    if {[llength $neg]} {
        check {$corner in $past_mono} "$corner: the bench's step [join [lindex $neg 0] { -> }] does not fall, and the report says not monotonic"
    }
}

# ---- copies of the report, each a deliberate test bug -------------------------------
set cases [case_dir $block codes_report]
proc copy_of {name says text} {
    set f [file join $::cases $name.md]
    bench::spit $f "<!-- deliberate test bug: $says -->\n$text"
    return [bench::slurp $f]
}
# a period cell of the per-code table (ps) replaced through a script on the old value
proc edit_period {text corner code script} {
    set lines [split $text \n]
    set h [lsearch -regexp $lines {^\| code \| period }]
    set head [lmap c [lrange [split [lindex $lines $h] |] 1 end-1] { string trim $c }]
    set col [expr {[lsearch -exact $head "period $corner (ps)"] + 1}]
    set i [lsearch -regexp $lines "^\\| $code \\|"]
    if {$col < 1 || $i < 0} { error "edit: no period of code $code at $corner" }
    set row [split [lindex $lines $i] |]
    lset row $col " [apply [list v $script] [string trim [lindex $row $col]]] "
    lset lines $i [join $row |]
    join $lines \n
}
set corners [dict keys $b]
set c0 [lindex $corners 0]

set t $text
foreach corner $corners {
    for {set k 0} {$k < 64} {incr k} { set t [edit_period $t $corner $k { format %.1f [expr {2 * $v}] }] }
}
judge::expect fail "every period x2" block_ring "period of code 0 at $c0:*" \
    [judge::run { bench::block_ring_gate [copy_of x2 "every period doubled; the block_ring gate must name code 0's period" $t] $b }]

set t $text
foreach corner $corners {
    set a [format %.1f [expr {[dict get $rep $corner period 15] * 1e12}]]
    set z [format %.1f [expr {[dict get $rep $corner period 16] * 1e12}]]
    set t [edit_period $t $corner 15 [list string cat $z]]
    set t [edit_period $t $corner 16 [list string cat $a]]
}
judge::expect fail "codes 15 and 16 exchanged" block_ring "period of code 15 at $c0:*" \
    [judge::run { bench::block_ring_gate [copy_of swap "the periods of codes 15 and 16 exchanged; the block_ring gate must name code 15's period" $t] $b }]

# the worst |DNL| replaced by the least |DNL| of the per-code column
set t $text
foreach corner $corners {
    set least [tcl::mathfunc::min {*}[lmap x [dict values [dict get $rep $corner dnl]] { expr {abs($x)} }]]
    set w [dict get $rep $corner worst_dnl]
    set n [regsub -line "^(\\| $corner \\|(?:\[^|\]*\\|){3}) [format %.3f $w] " $t "\\1 [format %.3f $least] " t]
    if {!$n} { error "edit: no worst |DNL| [format %.3f $w] in the summary row of $corner" }
}
judge::expect fail "the worst |DNL| taken as the least" block_ring "worst |DNL| at $c0:*" \
    [judge::run { bench::block_ring_gate [copy_of best "the summary's worst |DNL| is the least |DNL| of the steps; the block_ring gate must name the worst |DNL|" $t] $b }]

# code 0 just past its tolerance on each side, and just inside
set p [dict get $b $c0 0]
set lim [expr {max([dict get $bench::tol period rel] * $p, [dict get $bench::tol period abs])}]
foreach {f must what} {1.02 fail "code 0's period just past its tolerance, long" -1.02 fail "code 0's period just past its tolerance, short" \
                       0.98 pass "code 0's period just inside its tolerance, long" -0.98 pass "code 0's period just inside its tolerance, short"} {
    set v [format %.4f [expr {($p + $f * $lim) * 1e12}]]
    set t [edit_period $text $c0 0 [list string cat $v]]
    if {$must eq "pass"} {
        judge::expect pass $what block_ring "" [judge::run { listed_gate $t $b }]
    } else {
        judge::expect fail $what block_ring "period of code 0 at $c0:*" \
            [judge::run { bench::block_ring_gate [copy_of tol "code 0's period moved past its tolerance; the block_ring gate must name it" $t] $b }]
    }
}

# a period the reader cannot read: a failure of the bench, not caught
set t [edit_period $text $c0 16 { string cat n/a }]
judge::expect crash "code 16's period n/a" block_ring "" \
    [judge::run { bench::block_ring_gate [copy_of garbled "code 16's period is n/a; the reader must fail, a failure of the bench" $t] $b }]
