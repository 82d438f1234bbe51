# Test 50's gate (tests/02_cells/50_function.tcl): one instance's samples
# against the Verilog model's outputs, every output at every vector at full
# swing (bench::level), and a sequential cell's holds. Apart from the test
# so that made-up samples can be judged by the same gate (tests/02_cells/
# 65_one_vector.tcl). Needs bench.tcl.

# Compare one instance's samples (out -> volts per vector) with the model's
# outputs (out -> levels); returns the misses.
proc misses {model vectors samples expect vdd} {
    set out {}
    foreach o [dict get $model outputs] {
        foreach v [dict get $samples $o] y [dict get $expect $o] vec $vectors {
            if {$y eq "x"} continue        ;# a flop's state before its first capture (checked: first_known)
            set l [bench::level $v $vdd]
            if {$l ne $y} {
                lappend out [format "%s: %s %.3f V (%s), model %s" [bench::label [bench::state [dict get $model inputs] $vec]] $o $v $l $y]
            }
        }
    }
    return $out
}

# A sequential cell's holds: each state output's extremes over each hold
# at the held level, at full swing (watch: {first last clock state}).
proc watch_misses {model r c watch expect vdd} {
    set out {}
    foreach o [dict get $c watch_outs] {
        set k 0
        foreach w $watch {
            lassign $w i j clk q
            incr k
            set hi [bench::get $r [dict get $c id]_wmax${k}_[string tolower $o]]
            set lo [bench::get $r [dict get $c id]_wmin${k}_[string tolower $o]]
            set y [lindex [dict get $expect $o] $j]
            if {[bench::level $hi $vdd] ne $y || [bench::level $lo $vdd] ne $y} {
                lappend out [format "%s held with CLK stopped %s (state %s, data toggling): between %.3f and %.3f V, model %s" \
                    $o [expr {$clk ? "high" : "low"}] $q $lo $hi $y]
            }
        }
    }
    return $out
}

# The function gate on one instance's samples: its misses against the model
# (an output at a vector, or a state output over a hold), raised as the
# gate's mismatch; a sample the bench did not measure is a bench failure.
proc gate {model r c n expect vdd vectors} {
    set m [misses $model $vectors [bench::func_samples $r $c $n $model] $expect $vdd]
    if {[dict exists $c watch]} {
        lappend m {*}[watch_misses $model $r $c [dict get $c watch] $expect $vdd]
    }
    if {[llength $m]} { judge::mismatch function $m }
}
