# Function, for every cell: ngspice on the R+C extracted netlist reproduces
# the committed Verilog model, every output of it, for every input vector
# (every static state and every single-input transition, both ways:
# bench::walk) at each sign-off corner, at full swing, unloaded; with a
# 2 kohm load to either rail on every output the swing gate must trip.
# Each vector is held bench::vector_step and sampled at its end; every
# output must already be at that level a quarter step before (else the
# bench, not the cell, is wrong: a hold too short).
# The expected outputs come from simulating the .v with Icarus, not from a
# table typed here; the pins and their directions from the cell's Liberty and
# Verilog (checked against the netlist's subckt). Damaged copies of the
# netlist (the cell's damage table, tests/cases/damage/<cell>.tcl) must be
# caught by the function gate for the reason their table names (an output
# at a named vector against the model): any other outcome fails the test
# (tests/judge.tcl). One whose table says "must pass" is no function change
# at DC and must pass here: its table names the gate that catches it. A
# copy of the first cell's netlist with a syntax error (bench::crash_net)
# runs in a deck of its own: the judge must call it a failure of the bench,
# not caught.
# A sequential cell (an ff in its Liberty; tests/benches/seq.tcl) runs its
# own sequence instead of the walk: every data edge in each clock phase,
# the capture of each state on a rising clock, a falling clock with the
# data at the other state's levels (no capture), and four holds of 1 us
# (clock stopped high, then low, each state) with the data toggling: the
# state output's extremes over each hold must stay at the held level. Before
# the first rising clock the model's state is x: those samples are not
# compared (and only those).
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests benches bench.tcl]

set corners [bench::corners]
set step $bench::vector_step    ;# each vector's hold (deck.tcl), sampled at its end
set seq_step 2e-9               ;# a sequential cell's short vectors: CLK->Q at ss settled
set tmax 50e-12                 ;# levels, not timing: a 50 ps step bound
set seq_tmax 200e-12            ;# a sequential cell's 4 us: its edges are the sources' breakpoints

# the gate and its misses
source [file join $::root tests benches function.tcl]

# The model's samples are x (a flop's unknown state) only before its first
# rising clock: an x later is a model that does not capture.
proc first_known {model vectors expect} {
    set clk [lsearch [dict get $model inputs] [dict get $model ff clock]]
    set seen 0
    set prev 0
    foreach vec $vectors k [lsearch -all $vectors *] {
        set c [lindex $vec $clk]
        if {$c && !$prev} { set seen 1 }
        set prev $c
        foreach o [dict get $model outputs] {
            if {$seen && [lindex [dict get $expect $o] $k] ni {0 1}} {
                error "[dict get $model cell]: the Verilog model's $o is [lindex [dict get $expect $o] $k] at vector [expr {$k + 1}], after a rising [dict get $model ff clock]"
            }
        }
    }
}

set jobs {}
foreach cell [bench::cells] {
    bench::try_cell $cell {
        set model [bench::model $cell]
        set inputs [dict get $model inputs]
        set durs {}
        set watch {}
        if {[bench::is_seq $model]} {
            lassign [bench::seq_walk $model $seq_step] vectors durs watch
            set extra [dict create watch $watch watch_outs [bench::state_outputs $model]]
        } else {
            set vectors [bench::walk [llength $inputs]]
            set extra {}
        }
        dict set vecs $cell $vectors
        set dmg [bench::damages $cell function]

        # The model first: a missing .v fails here, before any simulation.
        set run [bench::run_dir $cell bench_function]
        set expect [bench::verilog_expect [bench::view $cell v "Verilog model"] $cell $inputs \
                        [dict get $model outputs] $vectors [expr {$step * 1e9}] $run [lmap d $durs {expr {$d * 1e9}}]]
        dict set exp $cell $expect
        if {[bench::is_seq $model]} { first_known $model $vectors $expect }
        set says [lmap o [dict get $model outputs] {
            set ys [join [dict get $expect $o] {}]
            if {[string length $ys] > 40} { set ys "[string range $ys 0 39]..." }
            string cat $o " = " $ys
        }]
        if {[bench::is_seq $model]} {
            puts "ok: $cell: Verilog model gives [join $says {, }] over [llength $vectors] vectors of [join $inputs {, }] (every data edge in each clock phase, captures of 0 and 1, a falling clock without capture, [llength $watch] holds of [format %.3g [expr {$bench::hold_total * 1e6}]] us with the clock stopped high and low)"
        } else {
            puts "ok: $cell: Verilog model gives [join $says {, }] over [llength $vectors] vectors of [join $inputs {, }] ([expr {1 << [llength $inputs]}] states, every single-input transition both ways)"
        }

        foreach corner $corners {
            set net [bench::slurp [bench::netlist $cell $corner]]
            if {$corner eq [lindex $corners 0]} { puts "ok: [bench::check_pins $model $net]" }
            set duts [dict create $cell $net]
            dict for {k d} $dmg {
                dict set duts $k [bench::rename [bench::damage_net $net [dict get $d how]] $cell $k]
            }
            set d [bench::run_dir $cell bench_function/$corner]
            dict for {k v} $duts { if {$k ne $cell} { bench::spit [file join $d $k.spice] $v } }
            set cases [list [bench::func nom $cell {*}$extra] \
                           [bench::func ldhi $cell rl 2e3 {*}$extra] [bench::func ldlo $cell rh 2e3 {*}$extra]]
            foreach k [dict keys $dmg] { lappend cases [bench::func $k $k {*}$extra] }
            dict set jobs $cell/$corner [list $d [bench::deck $corner $model $duts $cases $vectors $step [expr {[llength $durs] ? $seq_tmax : $tmax}] $durs]]
            dict set all $cell/$corner $cases
            # the crash copy: the first cell's, at the first corner, alone in its deck
            if {$cell eq [lindex [bench::cells] 0] && $corner eq [lindex $corners 0]} {
                set d [bench::run_dir $cell bench_function/crash]
                set cduts [dict create crash [bench::crash_net $net $cell crash]]
                bench::spit [file join $d crash.spice] [dict get $cduts crash]
                set crash [bench::func crash crash {*}$extra]
                dict set jobs crash [list $d [bench::deck $corner $model $cduts [list $crash] $vectors $step [expr {[llength $durs] ? $seq_tmax : $tmax}] $durs]]
                set crash_of [list $cell $corner $crash]
            }
        }
    }
}
set res [bench::run $jobs]

set loaded {ldhi "every output loaded, 2 kohm to VGND" ldlo "every output loaded, 2 kohm to VPWR"}
foreach cell [bench::cells] {
    bench::try_cell $cell {
        set model [bench::model $cell]
        set dmg [bench::damages $cell function]
        set vectors [dict get $vecs $cell]
        foreach corner $corners {
            set vdd [bench::vdd $corner]
            set r [dict get $res $cell/$corner]
            foreach c [dict get $all $cell/$corner] {
                set id [dict get $c id]
                set outcome [judge::run {gate $model $r $c [llength $vectors] [dict get $exp $cell] $vdd $vectors}]
                if {$id eq "nom"} {
                    # settled: a quarter step before the sample every output was at that level
                    set early [bench::func_samples $r $c [llength $vectors] $model e]
                    set late [bench::func_samples $r $c [llength $vectors] $model]
                    foreach o [dict get $model outputs] {
                        foreach v1 [dict get $early $o] v2 [dict get $late $o] vec $vectors y [dict get $exp $cell $o] {
                            if {$y ne "x" && [bench::level $v1 $vdd] ne [bench::level $v2 $vdd]} {
                                error "bench: $cell $corner $o at [bench::label [bench::state [dict get $model inputs] $vec]]: [format %.3f $v1] V a quarter step before the sample, [format %.3f $v2] V at it: the vectors are held too short"
                            }
                        }
                    }
                    lassign $outcome kind detail
                    if {$kind eq "bench"} { error $detail }
                    if {$kind eq "caught"} { error "$cell $corner: the extracted netlist differs from the model: [join [lrange [lindex $detail 1] 0 3] {; }]" }
                    if {[dict exists $c watch]} {
                        set nx [llength [lsearch -all [join [dict values [dict get $exp $cell]]] x]]
                        puts "ok: $cell $corner: the extracted netlist equals the model ([join [dict get $model outputs] {, }]) on all [llength $vectors] vectors ($nx samples of the state before the first capture not compared), full swing within $bench::swing of VDD, settled a quarter of each vector's hold before; [join [dict get $c watch_outs] {, }] held at full swing through [llength [dict get $c watch]] holds of [format %.3g [expr {$bench::hold_total * 1e6}]] us (CLK stopped high and low, each state, D toggling $bench::hold_toggles times)"
                    } else {
                        puts "ok: $cell $corner: the extracted netlist equals the model ([join [dict get $model outputs] {, }]) on all [llength $vectors] vectors, full swing within $bench::swing of VDD, settled a quarter of the [expr {$step * 1e9}] ns hold before"
                    }
                    continue
                }
                # A loaded output must leave the swing: the swing gate is live.
                if {[dict exists $loaded $id]} {
                    judge::expect fail "$cell $corner [dict get $loaded $id]" function {* V (bad), model *} $outcome
                    continue
                }
                set d [dict get $dmg $id]
                if {[dict get $d must] eq "pass"} {
                    # No function change at DC: it must pass here (else the
                    # damage is not the one described); its table names the
                    # gate that catches it.
                    judge::expect pass "$cell $corner damaged netlist, [dict get $d what] (the same function at DC; caught by [lindex [split [dict get $d gate] \;] 0])" function "" $outcome
                    continue
                }
                judge::expect fail "$cell $corner damaged netlist, [dict get $d what]" function [dict get $d must] $outcome
            }
        }
    }
}

# The crash copy: a failure of the bench, not caught.
if {[info exists crash_of]} {
    lassign $crash_of cell corner c
    set outcome [judge::run {gate [bench::model $cell] [dict get $res crash] $c [llength [dict get $vecs $cell]] [dict get $exp $cell] [bench::vdd $corner] [dict get $vecs $cell]}]
    judge::expect crash "$cell $corner netlist with a syntax error (a device line cut short)" function "" $outcome
}

# The swing limit itself, just past and just inside, on each side.
foreach corner $corners {
    set vdd [bench::vdd $corner]
    set e [expr {0.001 * $vdd}]
    set lim [expr {$bench::swing * $vdd}]
    foreach {v want txt} [list \
            [expr {$vdd - $lim - $e}] bad "a 1 just below VDD - swing" \
            [expr {$vdd - $lim + $e}] 1   "a 1 just inside VDD - swing" \
            [expr {$lim + $e}]        bad "a 0 just above swing" \
            [expr {$lim - $e}]        0   "a 0 just inside swing"] {
        set got [bench::level $v $vdd]
        if {$got ne $want} { error "swing check: $txt ([format %.4f $v] V) gave $got" }
        puts "[expr {$want eq "bad" ? "caught" : "ok"}]: $corner swing check, $txt ([format %.4f $v] V)"
    }
}
bench::finish
