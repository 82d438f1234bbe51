# Liberty entry types against the independent bench (tests/benches), for every
# cell at each sign-off corner. The arcs, their conditions and the pins come
# from the cell's Liberty and Verilog (tests/benches/cell.tcl). Checked (the
# gate: tests/benches/entries.tcl):
#   every timing group of every output (each input's arc to it; a group per
#   `when`, its when and sdf_cond selecting the same state, as a trim cell's
#   per code or a select's two senses; a default group against the slowest
#   state the bench measures): cell_rise/fall and both transitions at four
#   table points, internal power (supply energy of the edge minus
#   C_load*V^2/2) at the same points, timing_sense and timing_type against
#   the simulated behaviour; a trim cell's per-code delays in the bench's
#   order (tolerances.tcl code_order); every input's capacitance (rise, fall,
#   mean) against the charge over a whole edge in the states the bench runs;
#   leakage per state and the cell's mean; each output's function against
#   its DC level in every state; each output's limits; the area against the
#   layout boundary; the header's thresholds against spec.yaml. An entry or
#   group the bench does not cover fails (coverage).
# Then, on copies of the Liberty in build/ (tests/benches/entries_copies.tcl):
# each numeric entry type just past its tolerance on each side fails and just
# inside passes; a factor of 2, a swapped edge, a swapped sense, min for max,
# exchanged arcs (and codes, code bits, the whens of one pin's groups, two
# outputs' functions) are caught. Damaged netlists (the cell's damage
# table, tests/cases/damage/<cell>.tcl) are caught by the same gate against
# the committed Liberty. Each copy and damaged netlist counts as caught
# only when the entry gate names the entry it changed past its tolerance
# (or, for a damaged netlist, what its table says the gate must say); any
# other outcome fails the test (tests/judge.tcl). A copy of the first
# cell's netlist with a syntax error, in a deck of its own: the judge must
# call it a failure of the bench, not caught.
# A sequential cell (an ff in its Liberty) has its own cases, gate and
# copies (tests/benches/entries_seq.tcl): its clock's arc and data arcs at
# the points, the clock's and the data's pin power, capacitances, the
# minimum pulse width found by the benches' bisection, leakage per state of
# the inputs and the stored state; copies just past, a factor of 2, swapped
# edges and senses, a falling-edge arc, a wrong next_state, min for max.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests benches bench.tcl]

set corners [bench::corners]
# 0-based (slew, load) table points of every arc (and code): {6 0} is where
# rise and fall part most at ss, the last the largest; a cell may name its
# own in cells/<cell>/<cell>.bench.tcl (points).
set default_points {{0 0} {3 3} {6 0} {6 6}}
set cap_point {0 0}                 ;# pin capacitance: charge over the whole edge, lightest point
set dmg_point {3 3}
set timing_entries {cell_rise delay cell_fall delay rise_transition transition fall_transition transition}
set power_entries {rise_power rise fall_power fall}
source [file join $::root tests benches entries.tcl]
source [file join $::root tests benches entries_copies.tcl]
set seq_cap_point {2 0}             ;# a sequential cell's capacitances: 0.053 ns, the lightest load
set dpow_points {0 3 6}             ;# its data pin's power (when the clock is high) at these slews
set mpw_points {0}                  ;# its min_pulse_width at these clock transitions (0-based)
source [file join $::root tests benches entries_seq.tcl]
source [file join $::root tests benches entries_seq_copies.tcl]

# --- the simulation ------------------------------------------------------------

# The table axes (slew, load) of the cell's first timing group.
proc axes {L cell model} {
    set a [lindex [dict get $model arcs] 0]
    set t [lib::table $L [bench::group $L $model $a] cell_rise]
    list [dict get $t slew] [dict get $t load]
}

# A case of arc a at point pt (its output loaded and measured; a cap
# case's a has no out: no output may move).
proc arc_case {id dut a pt slews loads} {
    lassign $pt i j
    set y [expr {[dict exists $a out] ? [dict get $a out] : ""}]
    set c [bench::arc $id $dut [dict get $a pin] [lindex $slews $i] [lindex $loads $j] [lindex [dict get $a hold] 0] $y]
    dict merge $c [dict create tag [dict get $a tag] pt $pt]
}

# Cases of a corner: each measured arc (not default groups: those are
# judged against their states' arcs) at each point and the cap point; inputs
# with no arc at the cap point with the others all 0 and all 1; the static
# states; the damaged netlists at the damage point (or the points their
# entry names).
proc cases_of {cell model L} {
    lassign [axes $L $cell $model] slews loads
    set out {}
    set measured {}
    foreach a [dict get $model arcs] {
        if {[dict get $a kind] eq "default"} continue
        lappend measured $a
        foreach pt [lsort -unique [list {*}$::points $::cap_point]] {
            lappend out [arc_case [bench::arc_tag $a]_[pt_id $pt] $cell $a $pt $slews $loads]
        }
    }
    foreach pin [dict get $model inputs] {
        if {[llength [bench::arcs_of $model $pin]]} continue
        set side [lsearch -all -inline -not [dict get $model inputs] $pin]
        foreach v {0 1} {
            set a [dict create pin $pin kind cap tag cap_$pin hold [list [bench::state $side [lrepeat [llength $side] $v]]]]
            lappend out [arc_case cap_${pin}_$v $cell $a $::cap_point $slews $loads]
        }
    }
    foreach st [bench::states [dict get $model inputs]] {
        lappend out [bench::static s[bench::sid $st] $cell $st]
    }
    dict for {k d} [bench::damages $cell entries] {
        set pts [expr {[dict exists $d points] ? [dict get $d points] : [list $::dmg_point]}]
        foreach pt $pts {
            if {$pt ni $::points} { error "$cell: damage $k point $pt is not one of the table points $::points" }
        }
        foreach a $measured {
            if {[dict exists $d codes] && [llength [dict get $model code]]
                && [bench::code_of [dict get $model code] [lindex [dict get $a hold] 0]] ni [dict get $d codes]} continue
            foreach pt $pts {
                lappend out [arc_case ${k}_[bench::arc_tag $a]_[pt_id $pt] $k $a $pt $slews $loads]
            }
        }
    }
    return $out
}

# Bench results as figures: dut -> {arcs {tag {pt figs}} caps {pin {figs ...}}
# leak {sid W} dc {sid {out V}}}, of every dut or only one. A damaged
# netlist's arc whose output did not switch: stuck {tag why} (bench::stuck;
# any other failure to measure it is a failure of the bench).
proc figures {cell model r cases vdd {only ""}} {
    set sim [dict create]
    foreach c $cases {
        set dut [dict get $c dut]
        if {$only ne "" && $dut ne $only} continue
        switch [dict get $c kind] {
            arc {
                if {[catch {bench::arc_figures $r $c $vdd $model} f]} {
                    if {$dut eq $cell} { error $f }
                    dict set sim $dut stuck [dict get $c tag] [bench::stuck $r $c $vdd $model $f]
                    continue
                }
                dict set f slew [dict get $c slew]
                dict set f load [dict get $c load]
                if {[dict get $c y] ne ""} {
                    dict set sim $dut arcs [dict get $c tag] [dict get $c pt] $f
                }
                if {$dut eq $cell && [dict get $c pt] eq $::cap_point} {
                    set pin [dict get $c pin]
                    set l [expr {[dict exists $sim $dut caps $pin] ? [dict get $sim $dut caps $pin] : {}}]
                    dict set sim $dut caps $pin [linsert $l end $f]
                }
            }
            static {
                set f [bench::static_figures $r $c $vdd $model]
                dict set sim $dut leak [bench::sid [dict get $c state]] [dict get $f leakage]
                dict set sim $dut dc [bench::sid [dict get $c state]] [dict get $f y]
            }
        }
    }
    return $sim
}

# --- run -----------------------------------------------------------------------

proc points_of {cell} { bench::table $cell points $::default_points }

set jobs {}
foreach cell [bench::cells] {
    bench::try_cell $cell {
        set model [bench::model $cell]
        set points [points_of $cell]
        set dmg [bench::damages $cell entries]
        dict set vecs $cell [bench::walk [llength [dict get $model inputs]]]
        if {[bench::is_seq $model]} {
            foreach corner $corners {
                set L [bench::liberty $cell $corner]
                set net [bench::slurp [bench::netlist $cell $corner]]
                set duts [dict create $cell $net]
                set cases [seq_cases $cell $model $L]
                lassign [axes $L $cell $model] slews loads
                dict for {k d} $dmg {
                    dict set duts $k [bench::rename [bench::damage_net $net [dict get $d how]] $cell $k]
                    foreach a [dict get $model arcs] {
                        lappend cases [arc_case ${k}_[bench::arc_tag $a]_[pt_id $dmg_point] $k $a $dmg_point $slews $loads]
                    }
                }
                set timed [lmap c $cases {expr {[dict get $c kind] eq "arc" ? $c : [continue]}}]
                set statics [lmap c $cases {expr {[dict get $c kind] eq "seqstatic" ? $c : [continue]}}]
                set jobs [dict merge $jobs [bench::jobs $cell bench_entries $corner $model $duts $timed] \
                              [seq_mpw_jobs $cell $model $L $corner $net]]
                dict set sjobs $cell/$corner [list [bench::run_dir $cell bench_entries/$corner/static] $corner $model [dict create $cell $net] $statics]
                dict set all $cell/$corner $cases
            }
            continue
        }
        foreach corner $corners {
            set L [bench::liberty $cell $corner]
            set net [bench::slurp [bench::netlist $cell $corner]]
            set duts [dict create $cell $net]
            dict for {k d} $dmg {
                dict set duts $k [bench::rename [bench::damage_net $net [dict get $d how]] $cell $k]
            }
            set cases [cases_of $cell $model $L]
            set jobs [dict merge $jobs [bench::jobs $cell bench_entries $corner $model $duts $cases]]
            dict set all $cell/$corner $cases
            # the walk (timing_type) on its own: levels only, a 50 ps step bound
            set d [bench::run_dir $cell bench_entries/$corner/walk]
            dict set jobs $cell/$corner/walk [list $d [bench::deck $corner $model [dict create $cell $net] \
                [list [bench::func walk $cell]] [dict get $vecs $cell] $bench::vector_step 50e-12]]
            # the step check: the first arc at the damage point with a 1 ps bound
            lassign [axes $L $cell $model] slews loads
            set a [lindex [lmap a [dict get $model arcs] {expr {[dict get $a kind] ne "default" ? $a : [continue]}}] 0]
            set c [arc_case step $cell $a $dmg_point $slews $loads]
            set d [bench::run_dir $cell bench_entries/$corner/step]
            dict set jobs $cell/$corner/step [list $d [bench::deck $corner $model [dict create $cell $net] [list $c] {} 2e-9 1e-12]]
            dict set stepcase $cell/$corner $c
        }
    }
}
# The crash copy: the first cell's netlist with a syntax error, its first
# arc at the damage point, in a deck of its own at the first corner.
set cell [lindex [bench::cells] 0]
if {$cell ne "" && [bench::ok_cell $cell]} {
    bench::try_cell $cell {
        set corner [lindex $corners 0]
        set L [bench::liberty $cell $corner]
        set model [bench::model $cell]
        lassign [axes $L $cell $model] slews loads
        set cduts [dict create crash [bench::crash_net [bench::slurp [bench::netlist $cell $corner]] $cell crash]]
        set c [arc_case crash_[pt_id $dmg_point] crash [first_arc $model] $dmg_point $slews $loads]
        set d [bench::run_dir $cell bench_entries/crash]
        bench::spit [file join $d crash.spice] [dict get $cduts crash]
        dict set jobs crash [list $d [bench::deck $corner $model $cduts [list $c] {} 2e-9 [bench::tmax_for [bench::window $c]]] \
                                 $corner [list $c] [bench::tmax_for [bench::window $c]] $model $cduts]
        set crash_of [list $cell $corner $c]
    }
}
set raw [bench::run_cases $jobs]
set res [bench::by_corner [dict filter $raw script {k v} {expr {![string match */mpw* $k] && $k ne "crash"}}]]
set stat [expr {[info exists sjobs] ? [bench::run_statics $sjobs] : {}}]

# --- judge -----------------------------------------------------------------------

foreach cell [bench::cells] {
    bench::try_cell $cell {
        set model [bench::model $cell]
        set points [points_of $cell]
        set vectors [dict get $vecs $cell]
        if {[bench::is_seq $model]} {
            foreach corner $corners {
                set L [bench::liberty $cell $corner]
                set vdd [bench::vdd $corner]
                set mpw [dict filter $raw key $cell/$corner/mpw*]
                set r [dict get $res $cell/$corner]
                set sim [seq_figures $cell $model $r [dict get $all $cell/$corner] $vdd [dict get $stat $cell/$corner] $mpw $cell]
                set s [dict get $sim $cell]
                foreach line [seq_gate $L $cell $model $s $vdd] { puts "ok: $cell $corner $line" }
                reconcile $L $cell $model $s $vdd $corner
                set dir [file join $::root build $cell run bench_entries $corner libs]
                set k 0
                dict for {name tm} [seq_just_past $L $cell $model $s $vdd] {
                    lassign $tm text must why
                    lib::write_text [file join $dir past[incr k].lib] $text
                    judge::expect $must "$cell $corner Liberty copy, $name" entries $why \
                        [judge::run {seq_gate [lib::from_text $text] $cell $model $s $vdd 0}]
                }
                set k 0
                dict for {name tw} [seq_planted $L $cell $model $s] {
                    lassign $tw text why
                    lib::write_text [file join $dir planted[incr k].lib] $text
                    judge::expect fail "$cell $corner Liberty copy, $name" entries $why \
                        [judge::run {seq_gate [lib::from_text $text] $cell $model $s $vdd}]
                }
                # damaged netlists: their figures and the gate, judged together
                dict for {dut d} [bench::damages $cell entries] {
                    judge::expect fail "$cell $corner netlist with [dict get $d what]" entries [dict get $d must] [judge::run {
                        seq_gate $L $cell $model [dict get [seq_figures $cell $model $r [dict get $all $cell/$corner] $vdd {} {} $dut] $dut] $vdd 0
                    }]
                }
            }
            continue
        }
        foreach corner $corners {
            set L [bench::liberty $cell $corner]
            set vdd [bench::vdd $corner]
            set r [dict get $res $cell/$corner]
            set s [dict get [figures $cell $model $r [dict get $all $cell/$corner] $vdd $cell] $cell]
            set wc [bench::func walk $cell]
            set walk [list [bench::func_samples [dict get $raw $cell/$corner/walk] $wc [llength $vectors] $model] $vectors]
            foreach line [gate $L $cell $model $s $vdd $walk] { puts "ok: $cell $corner $line" }
            reconcile $L $cell $model $s $vdd $corner

            # The bench's own step bound against 1 ps, at the damage point.
            set c [dict get $stepcase $cell/$corner]
            set f1 [bench::arc_figures [dict get $raw $cell/$corner/step] $c $vdd $model]
            set f [dict get $s arcs [dict get $c tag] $dmg_point]
            foreach {e kind} $timing_entries {
                set d [expr {abs([dict get $f $e] - [dict get $f1 $e])}]
                set lim [expr {0.1 * max([dict get $bench::tol $kind rel] * [dict get $f1 $e], [dict get $bench::tol $kind abs])}]
                if {$d > $lim} { error "$cell $corner: step bound moves $e by [bench::fmt $kind $d] (> a tenth of the tolerance)" }
            }
            puts "ok: $cell $corner [bench::arc_name $model [first_arc $model]] at [pt_id $dmg_point]: the bench's step bound agrees with 1 ps within a tenth of the tolerance"

            set dir [file join $::root build $cell run bench_entries $corner libs]
            dict for {name tm} [just_past_copies $L $cell $model $s $vdd] {
                lassign $tm text must why
                judge::expect $must "$cell $corner Liberty copy, $name" entries $why \
                    [judge::run {gate [lib::from_text $text] $cell $model $s $vdd "" 1 0}]
            }
            dict for {name tm} [order_copies $L $cell $model $s] {
                lassign $tm text must why
                judge::expect $must "$cell $corner Liberty copy, $name" entries $why \
                    [judge::run {gate [lib::from_text $text] $cell $model $s $vdd "" 1 only}]
            }
            set k 0
            dict for {name tw} [planted $L $cell $model $s] {
                lassign $tw text why
                lib::write_text [file join $dir planted[incr k].lib] $text
                judge::expect fail "$cell $corner Liberty copy, $name" entries $why \
                    [judge::run {gate [lib::from_text $text] $cell $model $s $vdd $walk}]
            }

            # Damaged netlists against the committed Liberty, at the damage
            # point: their figures and the gate, judged together.
            dict for {dut d} [bench::damages $cell entries] {
                judge::expect fail "$cell $corner netlist with [dict get $d what]" entries [dict get $d must] [judge::run {
                    gate $L $cell $model [dict get [figures $cell $model $r [dict get $all $cell/$corner] $vdd $dut] $dut] $vdd "" 0
                }]
            }
        }
    }
}

# The crash copy: judged as a damaged netlist is, it must be a failure of
# the bench, not caught.
if {[info exists crash_of]} {
    lassign $crash_of cell corner c
    set model [bench::model $cell]
    set L [bench::liberty $cell $corner]
    set vdd [bench::vdd $corner]
    set what "$cell $corner netlist with a syntax error (a device line cut short)"
    if {[bench::is_seq $model]} {
        judge::expect crash $what entries "" [judge::run {
            seq_gate $L $cell $model [dict get [seq_figures $cell $model [dict get $raw crash] [list $c] $vdd {} {} crash] crash] $vdd 0
        }]
    } else {
        judge::expect crash $what entries "" [judge::run {
            gate $L $cell $model [dict get [figures $cell $model [dict get $raw crash] [list $c] $vdd crash] crash] $vdd "" 0
        }]
    }
}
bench::finish
