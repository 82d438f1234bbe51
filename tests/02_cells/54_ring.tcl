# The trim ring, independently, for every ring cell (cells/<cell>/<cell>.bench.tcl
# ring): the benches' own hand-written ring (tests/benches/ring.sp: spec.yaml
# codes.trim_bench, the start gate and four stages at the same code, all from
# their R+C netlists) at each sign-off corner, every code in one ngspice
# session, against the period per code the project reports (the cell's
# datasheet and tune report, read by the benches' own parser): each period
# within tolerances.tcl's period; a reported DNL within dnl of the bench's
# (and its LSB, and the energy per period: the ring's supply energy). The bench's own periods are strictly monotonic (spec.yaml
# codes.monotonic) and the tolerance tells adjacent codes apart. Copies of
# the report in build/: each period just past its tolerance on each side
# fails and just inside passes (so do a reported DNL and LSB); all periods
# x2 and x0.5, periods measured between unlike edges, code bits 1 and 2
# exchanged, the two closest codes exchanged and every period given the
# fastest code's are caught: each only when the ring gate names the figure
# it changed (a period, DNL, LSB or energy) past its tolerance; any other
# outcome fails the test (tests/judge.tcl). A copy of the first cell's
# first report with a period the reader cannot read ("n/a") must be judged
# a failure of the bench, not caught.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests benches bench.tcl]
source [file join $::root tests benches ring.tcl]

set corners [bench::corners]
# the ring's step bound and window (tests/benches/ring.tcl)
dict with bench::ring_settings {}

# The reported figures: the code tables of the datasheet and the tune report
# (bench::code_tables): ext -> corner -> code -> {period ...}.
proc reported {cell} {
    set out {}
    foreach ext {datasheet.md tune.md} {
        set f [file join [bench::dir $cell] $cell.$ext]
        if {![file exists $f]} continue
        set t [bench::code_tables [bench::slurp $f]]
        dict unset t at
        dict for {corner codes} $t {
            dict for {code v} $codes {
                if {[dict exists $v period]} { dict set out $ext $corner $code period [dict get $v period] }
            }
        }
    }
    return $out
}

# The gate: every ring figure of a report's text (period, DNL and LSB per code,
# the summary line's LSB and DNL max) against the bench.
proc gate {text bench codes} {
    set ok {}
    set bad {}
    set rep [bench::code_tables $text]
    set sum [bench::code_summary $text]
    foreach corner $::corners {
        if {![dict exists $rep $corner]} { lappend bad "no period per code at $corner"; continue }
        set b [dict get $bench $corner]
        set periods [dict map {k v} $b {dict get $v period}]
        lassign [bench::lsb_dnl $periods] lsb dnl
        set dmax [tcl::mathfunc::max {*}[lmap x [dict values $dnl] {expr {abs($x)}}]]
        foreach code $codes {
            if {![dict exists $rep $corner $code period]} { lappend bad "$corner code $code: no period"; continue }
            set v [dict get $rep $corner $code]
            set msg "$corner code $code period: report [bench::fmt delay [dict get $v period]], bench [bench::fmt delay [dict get $b $code period]]"
            if {[bench::within period [dict get $v period] [dict get $b $code period]]} { lappend ok $msg } else { lappend bad "$msg, [bench::limit period]" }
            if {[dict exists $v dnl] && [dict exists $dnl $code]} {
                set msg [format "%s code %d DNL: report %.3f LSB, bench %.3f LSB" $corner $code [dict get $v dnl] [dict get $dnl $code]]
                if {abs([dict get $v dnl] - [dict get $dnl $code]) <= [dict get $bench::tol dnl abs]} { lappend ok $msg } else { lappend bad "$msg, [bench::limit dnl]" }
            }
            if {[dict exists $v lsb]} {
                set msg "$corner code $code LSB: report [bench::fmt delay [dict get $v lsb]], bench [bench::fmt delay $lsb]"
                if {[bench::within lsb [dict get $v lsb] $lsb]} { lappend ok $msg } else { lappend bad "$msg, [bench::limit lsb]" }
            }
        }
        if {[dict exists $sum $corner lsb]} {
            set msg "$corner LSB: report [bench::fmt delay [dict get $sum $corner lsb]], bench [bench::fmt delay $lsb]"
            if {[bench::within lsb [dict get $sum $corner lsb] $lsb]} { lappend ok $msg } else { lappend bad "$msg, [bench::limit lsb]" }
        }
        if {[dict exists $sum $corner energy]} {
            # one figure per corner: within tolerance of the ring's supply
            # energy per period at some code (it moves little with the code)
            set es [lmap c $codes {dict get $b $c energy_ring}]
            set lo [tcl::mathfunc::min {*}$es]
            set hi [tcl::mathfunc::max {*}$es]
            set v [dict get $sum $corner energy]
            set msg "$corner energy per period: report [bench::fmt energy $v], bench ring [bench::fmt energy $lo] .. [bench::fmt energy $hi] (its four stages [bench::fmt energy [dict get $b 0 energy_stages]] at code 0)"
            if {[bench::within energy $v $lo] || [bench::within energy $v $hi] || ($v >= $lo && $v <= $hi)} { lappend ok $msg } else { lappend bad "$msg, [bench::limit energy]" }
        }
        if {[dict exists $sum $corner dnl_max]} {
            set msg [format "%s DNL max: report %.3f LSB, bench %.3f LSB" $corner [dict get $sum $corner dnl_max] $dmax]
            if {abs([dict get $sum $corner dnl_max] - $dmax) <= [dict get $bench::tol dnl abs]} { lappend ok $msg } else { lappend bad "$msg, [bench::limit dnl]" }
        }
    }
    if {[llength $bad]} { judge::mismatch ring $bad }
    return $ok
}

# A copy the reader cannot read (the crash copy): code 0's period at corner
# made "n/a". A deliberate test bug: the ring gate must not call it caught.
proc garble {text corner} {
    set t [bench::code_tables $text]
    if {![dict exists $t at [list $corner 0 period]]} { error "garble: no period of code 0 at $corner" }
    lassign [dict get $t at [list $corner 0 period]] k col p
    set lines [split $text \n]
    set row [bench::md_cells [lindex $lines $k]]
    set parts [split [lindex $row $col] /]
    lset parts $p " n/a "
    lset row $col [string trim [join $parts /]]
    lset lines $k "| [join $row { | }] |"
    join $lines \n
}

proc patch {text corner code what value} { bench::code_patch $text $corner $code $what $value }

# The text with the summary line's figure (lsb or dnl_max, SI) of a corner replaced.
proc patch_summary {text corner key value} {
    set label [dict get {lsb {LSB ps} dnl_max {DNL max LSB} energy {energy per period fJ}} $key]
    set v [format %.6g [expr {$key eq "lsb" ? $value / 1e-12 : $key eq "energy" ? $value / 1e-15 : $value}]]
    set re "([string map {{ } {\s+}} $label]\[^;\]*?$corner\\s+)(\\S+)"
    if {![regsub $re $text "\\1$v" text]} { error "patch: no $label of $corner" }
    return $text
}

# --- run -------------------------------------------------------------------------------

set cells [lmap c [bench::cells] {expr {[bench::table $c ring 0] ? $c : [continue]}}]
if {![llength $cells]} {
    # No cell is a ring stage yet: the gate has nothing to judge. Said, not skipped silently.
    puts "ok: no cell present is a ring stage (cells/<cell>/<cell>.bench.tcl ring): cells [join [bench::cells] {, }]"
    exit 0
}
set jobs {}
foreach cell $cells {
    bench::try_cell $cell {
        set model [bench::model $cell]
        set codes [lsearch -all [lrepeat [expr {1 << [llength [dict get $model code]]}] x] x]
        dict set codesof $cell $codes
        set rep [reported $cell]
        if {![dict size $rep]} { error "$cell: no period per code in its datasheet or tune report" }
        dict set reps $cell $rep
        foreach corner $corners {
            # Each code runs long enough for skip + count + 1.5 periods of the
            # longest period reported for it, and a fifth more: a report that
            # states it far too short leaves the measurement short, and fails.
            set tstops {}
            foreach code $codes {
                set p 0
                dict for {ext r} $rep {
                    if {[dict exists $r $corner $code period]} { set p [expr {max($p, [dict get $r $corner $code period])}] }
                }
                if {$p == 0} { error "$cell: no period reported for code $code at $corner" }
                dict set tstops $code [expr {0.15e-9 + 1.2 * ($skip + $count + 1.5) * $p}]
            }
            set d [bench::run_dir $cell bench_ring/$corner]
            dict set jobs $cell/$corner [list $d [bench::ring_deck $corner $cell $codes $tstops $tmax $skip $count]]
        }
    }
}
set res [bench::run $jobs]

foreach cell $cells {
    bench::try_cell $cell {
        set codes [dict get $codesof $cell]
        set bench {}
        foreach corner $corners {
            set b [bench::ring_figures [dict get $res $cell/$corner] $codes $count [bench::vdd $corner]]
            dict set bench $corner $b
            set periods [dict map {k v} $b {dict get $v period}]
            lassign [bench::lsb_dnl $periods] lsb dnl
            # rise to rise and fall to fall agree: the ring has settled
            foreach code $codes {
                set p [dict get $b $code period]
                set q [dict get $b $code period_fall]
                if {abs($p - $q) > 0.1 * [bench::order_margin $p]} {
                    error "$cell $corner code $code: rise-to-rise [bench::fmt delay $p] and fall-to-fall [bench::fmt delay $q] differ: not settled"
                }
            }
            # strictly monotonic: the period falls as the code grows
            foreach a [lrange $codes 0 end-1] c [lrange $codes 1 end] {
                if {[dict get $periods $c] >= [dict get $periods $a]} {
                    error "$cell $corner: period of code $c [bench::fmt delay [dict get $periods $c]] >= code $a's [bench::fmt delay [dict get $periods $a]]: not monotonic"
                }
            }
            set worst [tcl::mathfunc::max {*}[lmap x [dict values $dnl] {expr {abs($x)}}]]
            puts [format "ok: %s %s bench ring: periods %s (code 0) .. %s (code %d), strictly monotonic; LSB %s, max |DNL| %.3f LSB (spec %s)" \
                $cell $corner [bench::fmt delay [dict get $periods 0]] [bench::fmt delay [dict get $periods [lindex $codes end]]] \
                [lindex $codes end] [bench::fmt delay $lsb] $worst [spec codes dnl_lsb_max]]
            # the tolerance tells adjacent codes apart, or a swapped code could pass
            set steps [lmap a [lrange $codes 0 end-1] c [lrange $codes 1 end] {expr {[dict get $periods $a] - [dict get $periods $c]}}]
            set minstep [tcl::mathfunc::min {*}$steps]
            set tolp [expr {max([dict get $bench::tol period rel] * [dict get $periods 0], [dict get $bench::tol period abs])}]
            if {$minstep <= 2 * $tolp} {
                error "$cell $corner: smallest step [bench::fmt delay $minstep] is within twice the period tolerance [bench::fmt delay $tolp]: the gate cannot tell a swapped code"
            }
            puts "ok: $cell $corner smallest step [bench::fmt delay $minstep] > twice the period tolerance [bench::fmt delay $tolp]"
        }

        dict for {ext rep} [dict get $reps $cell] {
            set f [file join [bench::dir $cell] $cell.$ext]
            set text [bench::slurp $f]
            foreach line [gate $text $bench $codes] { puts "ok: $cell $ext $line" }

            # --- copies in build/ ---
            set dir [file join $::root build $cell run bench_ring copies]
            file mkdir $dir
            set n 0
            set judge {{name text must why} {
                upvar 1 bench bench codes codes dir dir n n cell cell ext ext
                lib::write_text [file join $dir $ext.[incr n]] $text
                judge::expect $must "$cell $ext copy, $name" ring $why [judge::run {gate $text $bench $codes}]
            }}
            foreach corner $corners {
                set b [dict get $bench $corner]
                # just past, both sides, at the slowest and the fastest code
                foreach code [list 0 [lindex $codes end]] {
                    set sim [dict get $b $code period]
                    foreach v [bench::just_past period $sim] must {fail fail pass pass} side {hi lo hi lo} {
                        apply $judge "$corner code $code period just [expr {$must eq "fail" ? "past" : "inside"}] $side ([bench::fmt delay $v], bench [bench::fmt delay $sim])" \
                            [patch $text $corner $code period $v] $must "[judge::lit "$corner code $code period"]: *, past the period tolerance*"
                    }
                }
                # a reported DNL (the first step's) and LSB, and the summary
                # line's LSB and DNL max, just past and inside
                set periods [dict map {k v} $b {dict get $v period}]
                lassign [bench::lsb_dnl $periods] lsb dnl
                set full [bench::code_tables $text]
                set sum [bench::code_summary $text]
                set tol [dict get $bench::tol dnl abs]
                set dm [tcl::mathfunc::max {*}[lmap x [dict values $dnl] {expr {abs($x)}}]]
                set items {}
                # {what patch kind reference the-miss-the-gate-names}
                if {[dict exists $full $corner 0 dnl]} { lappend items "code 0 DNL" [list patch $text $corner 0 dnl] dnl [dict get $dnl 0] "$corner code 0 DNL" }
                if {[dict exists $full $corner 0 lsb]} { lappend items "code 0 LSB" [list patch $text $corner 0 lsb] lsb $lsb "$corner code 0 LSB" }
                if {[dict exists $sum $corner lsb]} { lappend items "summary LSB" [list patch_summary $text $corner lsb] lsb $lsb "$corner LSB" }
                if {[dict exists $sum $corner dnl_max]} { lappend items "summary DNL max" [list patch_summary $text $corner dnl_max] dnl $dm "$corner DNL max" }
                if {[dict exists $sum $corner energy]} {
                    set es [lmap c $codes {dict get $b $c energy_ring}]
                    lassign [bench::just_past energy [tcl::mathfunc::max {*}$es]] fhi - phi -
                    lassign [bench::just_past energy [tcl::mathfunc::min {*}$es]] - flo - plo
                    foreach v [list $fhi $flo $phi $plo] must {fail fail pass pass} side {hi lo hi lo} {
                        apply $judge "$corner summary energy per period just [expr {$must eq "fail" ? "past" : "inside"}] $side ([bench::fmt energy $v])" \
                            [patch_summary $text $corner energy $v] $must "[judge::lit "$corner energy per period"]: *, past the energy tolerance*"
                    }
                }
                foreach {what cmd kind ref miss} $items {
                    set vals [expr {$kind eq "dnl" ? [list [expr {$ref + 1.05 * $tol}] [expr {$ref - 1.05 * $tol}] [expr {$ref + 0.95 * $tol}] [expr {$ref - 0.95 * $tol}]]
                                    : [bench::just_past lsb $ref]}]
                    foreach v $vals must {fail fail pass pass} side {hi lo hi lo} {
                        set shown [expr {$kind eq "dnl" ? [format "%.3f LSB, bench %.3f" $v $ref] : "[bench::fmt delay $v], bench [bench::fmt delay $ref]"}]
                        apply $judge "$corner $what just [expr {$must eq "fail" ? "past" : "inside"}] $side ($shown)" [{*}$cmd $v] $must \
                            "[judge::lit $miss]: *, past the $kind tolerance*"
                    }
                }
                set t2 $text; set t3 $text; set t4 $text; set t5 $text
                foreach code $codes {
                    set p [dict get $rep $corner $code period]
                    set t2 [patch $t2 $corner $code period [expr {$p * 2}]]
                    set t3 [patch $t3 $corner $code period [expr {$p * 0.5}]]
                    set t4 [patch $t4 $corner $code period [dict get $b $code unlike]]
                    set t5 [patch $t5 $corner $code period [dict get $rep $corner [lindex $codes end] period]]
                }
                set why "[judge::lit "$corner code 0 period"]: *, past the period tolerance*"
                apply $judge "$corner every period x2" $t2 fail $why
                apply $judge "$corner every period x0.5" $t3 fail $why
                apply $judge "$corner periods measured between unlike edges (a rise to the next fall)" $t4 fail $why
                apply $judge "$corner min for max: every period given the fastest code's" $t5 fail $why
                # code bits 1 and 2 exchanged: code k reports the figure of k with those bits swapped
                set t6 $text
                foreach code $codes {
                    set b1 [expr {($code >> 1) & 1}]; set b2 [expr {($code >> 2) & 1}]
                    set k [expr {($code & ~6) | ($b1 << 2) | ($b2 << 1)}]
                    if {$k != $code} { set t6 [patch $t6 $corner $code period [dict get $rep $corner $k period]] }
                }
                apply $judge "$corner code bits 1 and 2 exchanged" $t6 fail "[judge::lit "$corner code 2 period"]: *, past the period tolerance*"
                # the two adjacent codes closest in period exchanged
                set best {}
                foreach a [lrange $codes 0 end-1] c [lrange $codes 1 end] {
                    set d [expr {[dict get $b $a period] - [dict get $b $c period]}]
                    if {$best eq "" || $d < [lindex $best 0]} { set best [list $d $a $c] }
                }
                lassign $best d a c
                set t7 [patch [patch $text $corner $a period [dict get $rep $corner $c period]] $corner $c period [dict get $rep $corner $a period]]
                apply $judge "$corner codes $a and $c exchanged (the closest pair, [bench::fmt delay $d] apart)" $t7 fail \
                    "[judge::lit "$corner code $a period"]: *, past the period tolerance*"
            }
            # The crash copy (the first cell's first report): a period the reader cannot read.
            if {$cell eq [lindex $cells 0] && $ext eq [lindex [dict keys [dict get $reps $cell]] 0]} {
                apply $judge "code 0's period at [lindex $corners 0] 'n/a' (a figure the reader cannot read)" [garble $text [lindex $corners 0]] crash ""
            }
        }
    }
}
bench::finish
