# The convergence check that chooses each bench's simulation step and
# window (`make converge`; a benchmark of the settings, not a test): every
# bench is run as its tech data sets it, with its step bound cut to a
# fifth, and with its window doubled, on the cells it serves, and every
# figure the run gives must agree with the two references within a tenth
# of the tolerance of the gate that judges that figure. The report,
# tests/bench/converge.md, names its run and ends with the settings it
# checked and the verdicts; tests/00_format/08_converge.tcl holds the tech
# data to those settings, so a step or window changed without this check
# run again fails CI.
#
#   tclsh tests/bench/converge.tcl ?bench ...?     (default: every bench)
#
# Benches (each at tt_025C_1v80, the fastest sign-off corner: the
# shortest edges ask the finest step):
#   char     tcl/char.tcl on fe_dcoen_1: timing step (tmax_frac) and energy
#            step (energy_frac) cut together; window: the holds
#            (hold_min, settle_r) doubled. Every table entry, capacitance
#            and leakage. Gates: tests 51/52 (tolerances.arc_resimulated
#            for times; the benches' energy, capacitance and leakage ones)
#   chain    tcl/score.tcl chain on fe_dcoen_1 and line (tcl/line.tcl) on
#   line     fe_dcdlnand_1: tech/tune.tcl tstep; window: its period doubled.
#            Delays and energy. Gate: the tuning report's figures, which
#            20_tune holds within 1 %
#   bins     tcl/tdc.tcl on fe_tdcbin_1: tstep and offset_tstep; its
#            window is set by its clock pulses (no free span). Delays,
#            energies, crossings within 1 % (20_tune); the sampling points
#            within their own bisection's resolution
#   ring     tcl/codes.tcl on fe_dcotrim4_1, codes 0 1 2 15: tstep; window:
#            one period more skipped before the one measured. Periods
#            within tolerances period (54_ring), steps within its dnl
#   density  tcl/density.tcl on fe_tdcbin_1: density_tstep; window: q_read
#            doubled. The line's crossings within dnl_lsb_max of a bin
#            (25_density), the codes at a fixed list of intervals equal
#   tau      tcl/tau.tcl on fe_tdcbin_1 and on its kit bin (inv_1 +
#            dfxtp_1), the D rise: tmax; window doubled.
#            tau within 10 % (46_tdc_sheet's independent tau)
#   bring    the independent ring (tests/benches/ring.tcl) on
#            fe_dcotrim4_1, codes 0 15: its tmax; window: one period more
#            skipped. Periods within tolerances period
# The independent benches' decks (tests/benches/deck.tcl tmax_for) are
# checked where they run: 52_liberty_entries re-runs one arc of each cell
# at a 1 ps bound within a tenth of the tolerance.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests lib.tcl]
source [file join $root tests benches bench.tcl]
source [file join $root tests benches ring.tcl]
set corner tt_025C_1v80

# ---------------------------------------------------------------- settings

# A setting: store and key path (tests/lib.tcl setting).
proc getv {store path} { setting $store $path }
proc setv {store path v} {
    getv $store $path   ;# loads the store
    switch -- $store {
        tech  { dict set ::fetsize::tech {*}$path $v }
        tdc   { dict set ::fetsize::tdc::data {*}$path $v }
        tau   { dict set ::fetsize::tau::data {*}$path $v }
        bring { dict set bench::ring_settings {*}$path $v }
    }
}

# The benches: {name {steps {{store path} ...} window {{store path how}
# ...} run proc}}; how: x2 (doubled) or +1 (one more).
set benches {
    char    {steps {{tech {liberty sim tmax_frac}} {tech {liberty sim energy_frac}}}
             window {{tech {liberty sim hold_min} x2} {tech {liberty sim settle_r} x2}} run run_char}
    chain   {steps {{tech {tune tstep}}} window {{tech {tune period} x2}} run run_chain}
    line    {steps {{tech {tune tstep}}} window {{tech {tune period} x2}} run run_line}
    bins    {steps {{tdc tstep} {tdc offset_tstep}} window {} run run_bins}
    ring    {steps {{tech {codes tstep}}} window {{tech {codes settle} +1}} run run_ring}
    density {steps {{tdc density_tstep}} window {{tdc q_read x2}} run run_density}
    tau     {steps {{tau {sim tmax}}} window {{tau {bench window} x2}} run run_tau}
    bring   {steps {{bring tmax}} window {{bring skip +1}} run run_bring}
}

# ---------------------------------------------------------------- runs
# Each returns {figure {value rel abs} ...}: its tolerance a tenth of the
# gate's (SI units).

proc arc_tol {} { set a [spec tolerances arc_resimulated]; list [expr {[dict get $a rel] / 10}] [expr {[dict get $a abs_ns] * 1e-10}] }
proc btol {kind} { set t [dict get $bench::tol $kind]; list [expr {[dict get $t rel] / 10}] [expr {[dict get $t abs] / 10}] }

proc run_char {tag} {
    set cell fe_dcoen_1
    set r [fetsize::char::corner $cell $::corner [fetsize::run_dir $cell conv_$tag]]
    set out {}
    set sc [fetsize::char::data scale]
    foreach g [dict get $r groups] {
        if {![dict exists $g tables]} continue
        set id "[dict get $g from]->[dict get $g to]"
        dict for {q rows} [dict get $g tables] {
            set kind [expr {[string match *power $q] ? "energy" : "time"}]
            lassign [expr {$kind eq "energy" ? [btol energy] : [arc_tol]}] rel abs
            set i 0
            foreach row $rows {
                set j 0
                foreach v $row {
                    set k [expr {$kind eq "energy" ? [dict get $sc energy] : [dict get $sc time]}]
                    dict set out "$id $q $i,$j" [list [expr {$v * $k}] $rel $abs]
                    incr j
                }
                incr i
            }
        }
    }
    lassign [btol capacitance] rel abs
    dict for {p c} [dict get $r caps] {
        dict for {e v} $c { dict set out "cap $p $e" [list [expr {$v * [dict get $sc cap]}] $rel $abs] }
    }
    lassign [btol leakage] rel abs
    dict for {w v} [dict get $r leakage] { dict set out "leakage $w" [list [expr {$v * [dict get $sc leakage]}] $rel $abs] }
    return $out
}

# A loop bench's figures at the corner on the cell's build: {name {v rel abs}}.
proc loop_figs {cell tag} {
    set dir [fetsize::run_dir $cell conv_$tag]
    file copy -force [fetsize::build_dir $cell $cell.mag] $dir
    set f [dict get [fetsize::score::figures $cell $dir] $::corner]
    return $f
}
proc run_chain {tag} {
    set out {}
    dict for {k v} [loop_figs fe_dcoen_1 $tag] { dict set out $k [list $v 0.001 1e-16] }
    return $out
}
proc run_line {tag} {
    set out {}
    dict for {k v} [loop_figs fe_dcdlnand_1 $tag] { dict set out $k [list $v 0.001 1e-16] }
    return $out
}
proc run_bins {tag} {
    set out {}
    lassign [fetsize::tdc::data offset_window] lo hi
    set res [expr {($hi - $lo) / (1 << [fetsize::tdc::data offset_steps])}]
    dict for {k v} [loop_figs fe_tdcbin_1 $tag] {
        if {![string is double -strict $v]} continue
        # sampling points (s*) are bisected: their own resolution
        dict set out $k [list $v 0.001 [expr {[string match s* $k] ? $res : 1e-16}]]
    }
    return $out
}
proc run_ring {tag} {
    set cell fe_dcotrim4_1
    set s [fetsize::codes::settings $cell]
    set nets [list $::corner [dict create $cell [fetsize::build_dir $cell $cell.$::corner.rc.spice] \
                                  start [fetsize::codes::start_netlist fe_dcoen_1 $::corner]]]
    set codes {0 1 2 15}
    set p [dict get [fetsize::codes::periods_at $cell $nets $s $codes [fetsize::run_dir $cell conv_$tag]] $::corner]
    lassign [btol period] rel abs
    set out {}
    dict for {k v} $p { dict set out "period $k" [list $v $rel $abs] }
    # steps, within a tenth of the dnl tolerance of the mean step of codes 0..2
    set lsb [expr {([dict get $p 0] - [dict get $p 2]) / 2}]
    set dnl [expr {[dict get $bench::tol dnl abs] / 10}]
    foreach {a b} {0 1 1 2} { dict set out "step $a-$b" [list [expr {[dict get $p $a] - [dict get $p $b]}] 0 [expr {$dnl * $lsb}]] }
    return $out
}
proc run_density {tag} {
    set cell fe_tdcbin_1
    set nl [fetsize::build_dir $cell $cell.$::corner.rc.spice]
    set b [fetsize::tdc::pins $cell]
    set map [dict create [dict get $b in] D [dict get $b clk] CLK [dict get $b q] Q [dict get $b out] Z]
    set order [lmap p [fetsize::score::pins $nl $cell] { expr {[dict exists $map $p] ? [dict get $map $p] : $p} }]
    set vdd [fetsize::spice::corner $::corner vdd]
    set n [fetsize::tdc::data density_bins]
    set h [expr {$vdd / 2.0}]
    set dt [fetsize::tdc::data density_tstep]
    set ctl [list "tran $dt [expr {[fetsize::tdc::data t_start] + 2e-9}] 0 $dt"]
    for {set k 1} {$k <= $n} {incr k} { lappend ctl "meas tran zc$k when v(z$k)=$h cross=1" "echo FSR zc$k \$&zc$k" }
    set r [fetsize::spice::run [fetsize::run_dir $cell conv_${tag}_line] $::corner \
               [fetsize::density::circuit $nl $cell $order $vdd] [join $ctl \n] line]
    set eb [expr {([dict get $r zc$n] - [dict get $r zc1]) / ($n - 1)}]
    set tol [expr {[spec codes dnl_lsb_max] / 10 * $eb}]
    set out {}
    for {set k 1} {$k <= $n} {incr k} { dict set out "crossing $k" [list [dict get $r zc$k] 0 $tol] }
    # the codes at a fixed list of intervals (STOP after START): the middle
    # of bins 1..n at this run's line
    set xs {}
    set f [fetsize::tdc::full]
    set s50 [expr {[fetsize::tdc::data t_start] + $f / 2}]
    for {set k 1} {$k < $n} {incr k} { lappend xs [expr {([dict get $r zc$k] + [dict get $r zc[expr {$k + 1}]]) / 2 - $s50}] }
    set c [dict get [fetsize::density::codes_at $cell [list $::corner $nl] $order [list $::corner $xs] \
                         [fetsize::run_dir $cell conv_${tag}_codes]] $::corner]
    set k 0
    dict for {x code} $c { dict set out "code in bin [incr k]" [list $code 0 0] }
    return $out
}
proc run_tau {tag} {
    set cell fe_tdcbin_1
    set out {}
    # the cell and the kit bin beside it on its datasheet (dfxtp_1)
    foreach who {cell kit} {
        lassign [fetsize::tau::subject $cell $who $::corner] path sub
        set dir [fetsize::run_dir $cell conv_${tag}_$who]
        set S [fetsize::spice::start $dir $::corner [fetsize::tau::cards $path $sub $::corner] tau]
        try {
            set e [fetsize::tau::edge S $::corner rise]
        } finally {
            fetsize::spice::stop S
        }
        dict set out "$who tau rise" [list [dict get $e tau] 0.01 0]
    }
    return $out
}
proc run_bring {tag} {
    set cell fe_dcotrim4_1
    set codes {0 15}
    dict with bench::ring_settings {}
    set tstops {}
    foreach code $codes { dict set tstops $code [expr {0.15e-9 + 1.2 * ($skip + $count + 1.5) * ($code ? 0.9e-9 : 1.45e-9)}] }
    set d [bench::run_dir $cell conv_$tag]
    set res [bench::run [dict create $cell/$::corner [list $d [bench::ring_deck $::corner $cell $codes $tstops $tmax $skip $count]]]]
    set b [bench::ring_figures [dict get $res $cell/$::corner] $codes $count [bench::vdd $::corner]]
    lassign [btol period] rel abs
    set out {}
    dict for {code f} $b { dict set out "period $code" [list [dict get $f period] $rel $abs] }
    return $out
}

# ---------------------------------------------------------------- check

# Figures of a bench with its settings changed by `change` {{store path
# value} ...}, the others as the tech data has them.
proc with {change run tag} {
    set saved {}
    foreach c $change {
        lassign $c store path v
        lappend saved [list $store $path [getv $store $path]]
        setv $store $path $v
    }
    try {
        return [$run $tag]
    } finally {
        foreach c $saved { setv {*}$c }
    }
}

# The worst figure of base against ref: {name diff limit ok}.
proc worst {base ref} {
    foreach k [dict keys $ref] { if {[string match "the run *failed*" $k]} { return [list $k failed - 0] } }
    set w {}
    set wr -1
    dict for {k x} $base {
        lassign $x v rel abs
        if {![dict exists $ref $k]} { return [list $k missing - 0] }
        set u [lindex [dict get $ref $k] 0]
        set lim [expr {max($rel * abs($u), $abs)}]
        set d [expr {abs($v - $u)}]
        set r [expr {$lim > 0 ? $d / $lim : ($d > 0 ? Inf : 0)}]
        if {$r > $wr} { set wr $r; set w [list $k $d $lim [expr {$d <= $lim}]] }
    }
    return $w
}

set fetsize::codes::cache 0
set fetsize::density::cache 0
set pick [expr {[llength $argv] ? $argv : [dict keys $benches]}]
foreach c {fe_dcoen_1 fe_dcdlnand_1 fe_dcotrim4_1 fe_tdcbin_1} { fetsize::extract::all $c }
set rows {}
set settings {}
set t00 [clock seconds]
foreach name $pick {
    if {![dict exists $benches $name]} { error "converge: no bench $name (benches: [dict keys $benches])" }
    set b [dict get $benches $name]
    set t0 [clock seconds]
    set steps [lmap s [dict get $b steps] { list {*}$s [getv {*}$s] }]
    set wins [lmap s [dict get $b window] { lassign $s st p how; list $st $p [getv $st $p] $how }]
    dict set settings $name [concat [lmap s $steps { list [lindex $s 0] [lindex $s 1] [lindex $s 2] }] \
                                    [lmap w $wins { lrange $w 0 2 }]]
    puts "converge $name: [join [lmap s $steps { string cat [join [lindex $s 1] .] " " [lindex $s 2] }] {, }]"
    flush stdout
    # a run that fails (a measure, a fit) is a verdict, not converged
    if {[catch {with {} [dict get $b run] ${name}_base} base]} {
        lappend rows [list $name "as set: [lindex [split $base \n] 0]" - - - - 0 0]
        continue
    }
    if {[catch {with [lmap s $steps { list [lindex $s 0] [lindex $s 1] [expr {[lindex $s 2] / 5.0}] }] [dict get $b run] ${name}_fine} fine]} {
        set fine [dict create "the run at a fifth of the step failed: [lindex [split $fine \n] 0]" {0 0 0}]
    }
    lassign [worst $base $fine] k d lim ok
    lappend rows [list $name "step [join [lmap s $steps { string cat [join [lindex $s 1] .] " " [lindex $s 2] }] {, }]" \
                      "a fifth of it" $k $d $lim $ok [dict size $base]]
    if {[llength $wins]} {
        set long [lmap w $wins {
            lassign $w st p v how
            list $st $p [expr {$how eq "x2" ? 2 * $v : $v + 1}]
        }]
        if {[catch {with $long [dict get $b run] ${name}_long} lw]} {
            set lw [dict create "the run with the longer window failed: [lindex [split $lw \n] 0]" {0 0 0}]
        }
        lassign [worst $base $lw] k d lim ok
        lappend rows [list $name "window [join [lmap w $wins { string cat [join [lindex $w 1] .] " " [lindex $w 2] }] {, }]" \
                          [join [lmap w $wins { string cat [lindex $w 3] }] {, }] $k $d $lim $ok [dict size $base]]
    } else {
        lappend rows [list $name "window" "set by the stimulus (no free span)" - 0 0 1 0]
    }
    puts "converge $name: [expr {[clock seconds] - $t0}] s: [lrange [lindex $rows end-1] 3 6] / [lrange [lindex $rows end] 3 6]"
    flush stdout
}

# ---------------------------------------------------------------- report
proc g {x} { expr {[string is double -strict $x] ? [format %.4g $x] : $x} }
set commit [expr {[catch {exec git -C $root rev-parse --short HEAD} c] ? "(no git)" : $c}]
if {![catch {exec git -C $root status --porcelain -- tcl tech tests/benches} st] && $st ne ""} { append commit " with local changes" }
set L [list "# Convergence of each bench's step and window" "" \
    "Made by `make converge` (`tclsh tests/bench/converge.tcl`): [clock format $t00 -format {%Y-%m-%d} -gmt 1], commit $commit,\
     $corner, [expr {[clock seconds] - $t00}] s. Each bench as the tech data sets it, against its step bound cut\
     to a fifth and against its window lengthened; the worst figure of each, its difference and the limit (a tenth\
     of the tolerance of the gate that judges it; the benches and gates: the script's opening comment)." "" \
    "| bench | setting | reference | worst figure | difference | limit | figures | verdict |" \
    "| --- | --- | --- | --- | --- | --- | --- | --- |"]
foreach r $rows {
    lassign $r name what ref k d lim ok n
    lappend L "| $name | $what | $ref | $k | [g $d] | [g $lim] | $n | [expr {$ok ? "converged" : "NOT converged"}] |"
}
set verdicts [lmap r $rows { list [lindex $r 0] [lindex $r 1] [expr {[lindex $r 6] ? "converged" : "not"}] }]
lappend L "" "## Settings checked" "" "Read by tests/00_format/08_converge.tcl, which holds the tech data to them." "" \
    "```tcl" [list settings $settings verdicts $verdicts] "```"
set f [file join $root tests bench converge.md]
if {[llength $argv]} { set f [file join [fetsize::build_dir] converge_partial.md] }
fetsize::write_file $f "[join $L \n]\n"
puts "converge: $f"
