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
# netlist (cells/<cell>/<cell>.bench.tcl) must fail; one marked "dc same" is no
# function change and must pass here: the test that catches it is named.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests benches bench.tcl]

set corners [bench::corners]
set step $bench::vector_step    ;# each vector's hold (deck.tcl), sampled at its end
set tmax 50e-12                 ;# levels, not timing: a 50 ps step bound

# Compare one instance's samples (out -> volts per vector) with the model's
# outputs (out -> levels); returns the misses.
proc misses {model vectors samples expect vdd} {
    set out {}
    foreach o [dict get $model outputs] {
        foreach v [dict get $samples $o] y [dict get $expect $o] vec $vectors {
            set l [bench::level $v $vdd]
            if {$l ne $y} {
                lappend out [format "%s: %s %.3f V (%s), model %s" [bench::label [bench::state [dict get $model inputs] $vec]] $o $v $l $y]
            }
        }
    }
    return $out
}

set jobs {}
foreach cell [bench::cells] {
    bench::try_cell $cell {
        set model [bench::model $cell]
        set inputs [dict get $model inputs]
        set vectors [bench::walk [llength $inputs]]
        dict set vecs $cell $vectors
        set dmg [bench::table $cell damage_function]
        if {![dict size $dmg]} { error "$cell: no damaged netlists in cells/$cell/$cell.bench.tcl (damage_function)" }

        # The model first: a missing .v fails here, before any simulation.
        set run [bench::run_dir $cell bench_function]
        set expect [bench::verilog_expect [bench::view $cell v "Verilog model"] $cell $inputs \
                        [dict get $model outputs] $vectors [expr {$step * 1e9}] $run]
        dict set exp $cell $expect
        set says [lmap o [dict get $model outputs] {
            set ys [join [dict get $expect $o] {}]
            if {[string length $ys] > 40} { set ys "[string range $ys 0 39]..." }
            string cat $o " = " $ys
        }]
        puts "ok: $cell: Verilog model gives [join $says {, }] over [llength $vectors] vectors of [join $inputs {, }] ([expr {1 << [llength $inputs]}] states, every single-input transition both ways)"

        foreach corner $corners {
            set net [bench::slurp [bench::netlist $cell $corner]]
            if {$corner eq [lindex $corners 0]} { puts "ok: [bench::check_pins $model $net]" }
            set duts [dict create $cell $net]
            dict for {k d} $dmg {
                dict set duts $k [bench::rename [bench::damage_net $net [dict get $d how]] $cell $k]
            }
            set d [bench::run_dir $cell bench_function/$corner]
            dict for {k v} $duts { if {$k ne $cell} { bench::spit [file join $d $k.spice] $v } }
            set cases [list [bench::func nom $cell] \
                           [bench::func ldhi $cell rl 2e3] [bench::func ldlo $cell rh 2e3]]
            foreach k [dict keys $dmg] { lappend cases [bench::func $k $k] }
            dict set jobs $cell/$corner [list $d [bench::deck $corner $model $duts $cases $vectors $step $tmax]]
            dict set all $cell/$corner $cases
        }
    }
}
set res [bench::run $jobs]

set loaded {ldhi "every output loaded, 2 kohm to VGND" ldlo "every output loaded, 2 kohm to VPWR"}
foreach cell [bench::cells] {
    bench::try_cell $cell {
        set model [bench::model $cell]
        set dmg [bench::table $cell damage_function]
        set vectors [dict get $vecs $cell]
        foreach corner $corners {
            set vdd [bench::vdd $corner]
            set r [dict get $res $cell/$corner]
            foreach c [dict get $all $cell/$corner] {
                set id [dict get $c id]
                set m [misses $model $vectors [bench::func_samples $r $c [llength $vectors] $model] [dict get $exp $cell] $vdd]
                if {$id eq "nom"} {
                    # settled: a quarter step before the sample every output was at that level
                    set early [bench::func_samples $r $c [llength $vectors] $model e]
                    set late [bench::func_samples $r $c [llength $vectors] $model]
                    foreach o [dict get $model outputs] {
                        foreach v1 [dict get $early $o] v2 [dict get $late $o] vec $vectors {
                            if {[bench::level $v1 $vdd] ne [bench::level $v2 $vdd]} {
                                error "bench: $cell $corner $o at [bench::label [bench::state [dict get $model inputs] $vec]]: [format %.3f $v1] V a quarter step before the sample, [format %.3f $v2] V at it: the vectors are held too short"
                            }
                        }
                    }
                    if {[llength $m]} { error "$cell $corner: the extracted netlist differs from the model: [join [lrange $m 0 3] {; }]" }
                    puts "ok: $cell $corner: the extracted netlist equals the model ([join [dict get $model outputs] {, }]) on all [llength $vectors] vectors, full swing within $bench::swing of VDD, settled a quarter of the [expr {$step * 1e9}] ns hold before"
                    continue
                }
                # A loaded output must leave the swing: the swing gate is live.
                if {[dict exists $loaded $id]} {
                    if {![llength $m]} { error "not caught: $cell $corner [dict get $loaded $id]" }
                    puts "caught: $cell $corner [dict get $loaded $id]: [lindex $m 0]"
                    continue
                }
                set d [dict get $dmg $id]
                if {[dict exists $d dc] && [dict get $d dc] eq "same"} {
                    # No function change at DC: it must pass here (else the damage
                    # is not the one described); test 52 catches it by its delays.
                    if {[llength $m]} { error "$cell $corner: [dict get $d what] changed the function: [lindex $m 0]" }
                    puts "ok: $cell $corner: damaged netlist, [dict get $d what]: no function change at DC, as expected (caught by 52_liberty_entries: its delays against the Liberty)"
                    continue
                }
                if {![llength $m]} { error "not caught: $cell $corner damaged netlist, [dict get $d what]" }
                puts "caught: $cell $corner damaged netlist, [dict get $d what]: [lindex $m 0]"
            }
        }
    }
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
