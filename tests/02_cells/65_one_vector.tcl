# The function gate (tests/benches/function.tcl, the verdict of
# 02_cells/50_function; the swing of tests/benches/tolerances.tcl) over
# several items with one failing and the rest passing, fed made-up samples
# (nothing simulated): for every cell, its model's outputs over the walk of
# its inputs (every state, every single-input transition) at every corner,
# the expected levels made up, the samples at the rails: the gate passes.
# Then one sample of one output at one vector at one corner is set just
# past the swing limit, a 1 just below VDD - swing (the high side) and a 0
# just above swing (the low side), at the first such item (first corner,
# first output, first vector of that level) and the last: the gate must
# fail at that corner naming that output at that vector alone, and pass at
# every other corner.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests benches bench.tcl]
source [file join $::root tests benches function.tcl]

set corners [bench::corners]

# Made-up expected levels: output i at a vector is the parity of its bits
# and i, so that every output has both levels over the walk.
proc made_up {model vectors} {
    set e {}
    set i 0
    foreach o [dict get $model outputs] {
        dict set e $o [lmap v $vectors { expr {([tcl::mathop::+ {*}$v] + $i) % 2} }]
        incr i
    }
    return $e
}

# Samples as the bench reads them (bench::func_samples): {id_f<k>_<out> volts}.
proc samples {model c expect vdd} {
    set r {}
    foreach o [dict get $model outputs] {
        set k 0
        foreach y [dict get $expect $o] {
            dict set r [dict get $c id]_f[incr k]_[string tolower $o] [expr {$y ? $vdd : 0.0}]
        }
    }
    return $r
}

set c [dict create id nom]
foreach cell [bench::cells] {
    bench::try_cell $cell {
        set model [bench::model $cell]
        set vectors [bench::walk [llength [dict get $model inputs]]]
        set n [llength $vectors]
        set expect [made_up $model $vectors]
        set rs {}
        foreach corner $corners {
            set vdd [bench::vdd $corner]
            dict set rs $corner [samples $model $c $expect $vdd]
            judge::expect pass "$cell $corner: [join [dict get $model outputs] {, }] at the rails on all $n vectors" function "" \
                [judge::run {gate $model [dict get $rs $corner] $c $n $expect $vdd $vectors}]
        }
        # the items of each level, in order: {corner output vector-index}
        set items {0 {} 1 {}}
        foreach corner $corners {
            foreach o [dict get $model outputs] {
                foreach y [dict get $expect $o] k [lsearch -all $vectors *] { dict lappend items $y [list $corner $o $k] }
            }
        }
        foreach {level side} {1 "a 1 just below VDD - swing" 0 "a 0 just above swing"} {
            set its [dict get $items $level]
            foreach it [list [lindex $its 0] [lindex $its end]] pos {first last} {
                lassign $it bad o k
                set vdd [bench::vdd $bad]
                set e [expr {0.001 * $vdd}]
                set lim [expr {$bench::swing * $vdd}]
                set v [expr {$level ? $vdd - $lim - $e : $lim + $e}]
                set lab [bench::label [bench::state [dict get $model inputs] [lindex $vectors $k]]]
                foreach corner $corners {
                    set r [dict get $rs $corner]
                    if {$corner eq $bad} { dict set r [dict get $c id]_f[expr {$k + 1}]_[string tolower $o] $v }
                    set vd [bench::vdd $corner]
                    set out [judge::run {gate $model $r $c $n $expect $vd $vectors}]
                    set what "$cell: $o at vector [expr {$k + 1}] ($lab) at $bad, the $pos item of level $level: $side ([format %.4f $v] V); judged at $corner"
                    if {$corner ne $bad} {
                        judge::expect pass $what function "" $out
                        continue
                    }
                    judge::expect fail $what function "[judge::lit $lab]: $o * V (bad), model $level" $out
                    set m [lindex $out 1 1]
                    if {[llength $m] != 1} { error "$what: [llength $m] misses, not that one alone: [join [lrange $m 0 3] {; }]" }
                }
            }
        }
    }
}
bench::finish
