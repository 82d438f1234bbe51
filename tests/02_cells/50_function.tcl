# Function: ngspice on the R+C extracted netlist reproduces the committed
# Verilog model for every input vector (every static state and every
# single-input transition, both ways) at tt and ss, at full swing. The
# expected outputs come from simulating the .v with Icarus, not from a table
# typed here. Damaged copies of the netlist must fail.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests benches bench.tcl]

set cell fe_dcoen_1
set vfile [file join $::root cells $cell $cell.v]
set corners {tt_025C_1v80 ss_100C_1v60}
set vectors [bench::walk 2]          ;# {A EN} pairs
set step 2e-9

# The model first: a missing .v fails here, before any simulation.
set run [bench::run_dir $cell bench_function]
set expect [bench::verilog_expect $vfile $cell $vectors [expr {$step * 1e9}] $run]
puts "ok: Verilog model gives Y = [join $expect {}] over [llength $vectors] vectors"

# Damaged copies of the extracted netlist, each its own subckt in the deck.
proc damaged {text cell} {
    set d [dict create]
    # Both fingers of the A nMOS cut off Y: the pull-down is open.
    dict set d dmg_ycut [bench::edit $text nfet A Y all {bench::cut Y}]
    # One A nMOS finger given the pfet model.
    dict set d dmg_model [bench::edit $text nfet A Y 1 {bench::remodel sky130_fd_pr__pfet_01v8}]
    dict map {k v} $d { bench::rename $v $cell $k }
}

# Compare one instance's samples with the model; returns the misses.
proc misses {samples expect vdd} {
    set out {}
    foreach v $samples y $expect vec $::vectors {
        set l [bench::level $v $vdd]
        if {$l ne $y} { lappend out [format "A=%s EN=%s: %.3f V (%s), model %s" {*}$vec $v $l $y] }
    }
    return $out
}

set what [dict create \
    ldhi "loaded output, 20 kohm to VGND" ldlo "loaded output, 20 kohm to VPWR" \
    dmg_ycut "damaged netlist, A nMOS (both fingers) cut off Y" \
    dmg_model "damaged netlist, one A nMOS finger given the pfet model"]
set jobs {}
foreach corner $corners {
    set net [bench::slurp [bench::netlist $cell $corner]]
    set duts [dict merge [dict create $cell $net] [damaged $net $cell]]
    set d [bench::run_dir $cell bench_function/$corner]
    dict for {k v} $duts { if {$k ne $cell} { bench::spit [file join $d $k.spice] $v } }
    set cases [list [bench::func nom $cell] \
                   [bench::func ldhi $cell rl 2e4] [bench::func ldlo $cell rh 2e4]]
    foreach k [dict keys $duts] { if {$k ne $cell} { lappend cases [bench::func $k $k] } }
    dict set jobs $corner [list $d [bench::deck $corner $duts $cases $vectors $step]]
    dict set all $corner $cases
}
set res [bench::run $jobs]

foreach corner $corners {
    set vdd [dict get [bench::corner $corner] vdd]
    set r [dict get $res $corner]
    foreach c [dict get $all $corner] {
        set id [dict get $c id]
        set m [misses [bench::func_samples $r $c [llength $vectors]] $expect $vdd]
        if {$id eq "nom"} {
            if {[llength $m]} { error "$corner: extracted netlist differs from the model: [join $m {; }]" }
            puts "ok: $corner: extracted netlist equals the model on all [llength $vectors] vectors, full swing within $bench::swing of VDD"
        } else {
            if {![llength $m]} { error "not caught: $corner [dict get $what $id]" }
            puts "caught: $corner [dict get $what $id]: [lindex $m 0]"
        }
    }
}

# The swing limit itself, just past and just inside, on each side.
foreach corner $corners {
    set vdd [dict get [bench::corner $corner] vdd]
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
