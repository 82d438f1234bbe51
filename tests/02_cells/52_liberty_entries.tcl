# Liberty entry types against the independent bench (tests/benches), at tt and
# ss: delays and transitions of both arcs (A->Y, EN->Y) at three table points,
# internal power (supply energy of the edge minus C_load*V^2/2), leakage per
# state, pin capacitance of A and EN, function, timing_sense and timing_type
# against the simulated behaviour, and the header's thresholds against
# spec.yaml. Tolerances: tests/benches/tolerances.tcl. Then, on copies of the
# Liberty in build/: each numeric entry type just past its tolerance on each
# side fails and just inside passes; a factor of 2, a swapped edge, a swapped
# sense and min for max are caught. Damaged netlists (A and EN swapped inside,
# one A nMOS finger cut off Y) are caught by the same gate.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests benches bench.tcl]

set cell fe_dcoen_1
set corners {tt_025C_1v80 ss_100C_1v60}
set inputs {A EN}
set points {{0 0} {3 3} {6 0} {6 6}} ;# 0-based (slew, load); {6 0}: rise and fall part most at ss; the last is the largest
set cap_point {2 0}                 ;# pin capacitance: slew 0.053 ns, lightest load
set dmg_point {3 3}
set tmax 2e-12                      ;# time step bound: 2 ps is within 0.3% at these points
set states {{0 0} {0 1} {1 0} {1 1}} ;# {A EN}
set timing_entries {cell_rise delay cell_fall delay rise_transition transition fall_transition transition}
set power_entries {rise_power rise fall_power fall}

# --- the simulation ------------------------------------------------------------

proc damaged {text cell} {
    dict create \
        dmg_swap [bench::rename [bench::swap_gates $text nfet A EN] $cell dmg_swap] \
        dmg_ycut1 [bench::rename [bench::edit $text nfet A Y 1 {bench::cut Y}] $cell dmg_ycut1]
}

proc pt_id {pt} { join $pt "" }

# Cases of a corner: arcs of each input at each point and the cap point,
# the static states, the vector walk; the damaged netlists at one point.
proc cases_of {cell L} {
    set tbl [lib::table $L [lib::timing $L $cell Y A] cell_rise]
    set out {}
    foreach pin $::inputs {
        foreach pt [lsort -unique [list {*}$::points $::cap_point]] {
            lassign $pt i j
            lappend out [bench::arc ${pin}_[pt_id $pt] $cell $pin \
                             [lindex [dict get $tbl slew] $i] [lindex [dict get $tbl load] $j]]
        }
        foreach d {dmg_swap dmg_ycut1} {
            lassign $::dmg_point i j
            lappend out [bench::arc ${d}_$pin $d $pin \
                             [lindex [dict get $tbl slew] $i] [lindex [dict get $tbl load] $j]]
        }
    }
    foreach st $::states { lappend out [bench::static s[join $st ""] $cell $st] }
    lappend out [bench::func walk $cell]
    return $out
}

# Bench results as figures: dut -> {arcs {pin {pt figs}} leak {state W} dc {state V} walk {V...}}
proc figures {r cases vdd} {
    set sim [dict create]
    foreach c $cases {
        set dut [dict get $c dut]
        switch [dict get $c kind] {
            arc {
                set pt [expr {[string match dmg_* $dut] ? $::dmg_point
                              : [split [lindex [split [dict get $c id] _] end] ""]}]
                set f [bench::arc_figures $r $c $vdd]
                dict set f slew [dict get $c slew]
                dict set f load [dict get $c load]
                dict set sim $dut arcs [dict get $c pin] $pt $f
            }
            static {
                set f [bench::static_figures $r $c $vdd]
                dict set sim $dut leak [dict get $c state] [dict get $f leakage]
                dict set sim $dut dc [dict get $c state] [dict get $f y]
            }
            func { dict set sim $dut walk [bench::func_samples $r $c [llength $::vectors]] }
        }
    }
    return $sim
}

# The timing type the simulation shows: combinational when the output is a
# memoryless function of the inputs (every state of the walk, whatever came
# before, gives the DC level of that state).
proc sim_type {s vdd} {
    foreach v [dict get $s walk] vec $::vectors {
        if {[bench::level $v $vdd] ne [bench::level [dict get $s dc $vec] $vdd]} { return sequential }
    }
    return combinational
}

proc sim_sense {s pin} {
    lsort -unique [lmap {pt f} [dict get $s arcs $pin] {dict get $f sense}]
}

# --- the gate ------------------------------------------------------------------

# Checks {kind what liberty bench} of everything the simulation s covers.
proc checks {L cell s vdd} {
    set u [lib::units $L]
    set out {}
    set full [dict exists $s leak]      ;# the committed netlist, not a damaged one
    foreach pin $::inputs {
        set t [lib::timing $L $cell Y $pin]
        set p [lib::power $L $cell Y $pin]
        set sense [sim_sense $s $pin]
        lappend out [list exact "$pin->Y timing_sense" [lib::attr $t timing_sense] \
                         [expr {[llength $sense] == 1 ? $sense : "non_unate"}]]
        if {[dict exists $s walk]} {
            lappend out [list exact "$pin->Y timing_type" [lib::attr $t timing_type] [sim_type $s $vdd]]
        }
        foreach pt $::points {
            if {![dict exists $s arcs $pin $pt]} continue
            set f [dict get $s arcs $pin $pt]
            foreach {e kind} $::timing_entries {
                set v [entry $L $t $e $pt $f [dict get $u time]]
                lappend out [list $kind "$pin->Y $e at [pt_id $pt]" $v [dict get $f $e]]
            }
            foreach {e edge} $::power_entries {
                set v [entry $L $p $e $pt $f [dict get $u energy]]
                set half [expr {[dict get $f load] * $vdd * $vdd / 2}]
                lappend out [list energy "$pin->Y $e at [pt_id $pt]" $v [expr {[dict get $f ${edge}_energy] - $half}]]
            }
        }
        if {$full} {
            set f [dict get $s arcs $pin $::cap_point]
            set g [lib::pin $L $cell $pin]
            set c [dict get $u cap]
            lappend out [list capacitance "$pin capacitance" [expr {[lib::attr $g capacitance] * $c}] \
                             [expr {([dict get $f cin_rise] + [dict get $f cin_fall]) / 2}]]
            foreach e {rise fall} {
                set v [lib::attr $g ${e}_capacitance ""]
                if {$v ne ""} {
                    lappend out [list capacitance "$pin ${e}_capacitance" [expr {$v * $c}] [dict get $f cin_$e]]
                }
            }
        }
    }
    if {$full} {
        lappend out {*}[leak_checks $L $cell $s $u $vdd] {*}[limit_checks $L $cell $s $u]
    }
    return $out
}

# The output's limits: max_capacitance is the load of the table's last point,
# which the bench simulates with the largest slew; max_transition is the worst
# output transition the bench sees there.
proc limit_checks {L cell s u} {
    set pt [lindex $::points end]
    set worst 0
    foreach pin $::inputs {
        set f [dict get $s arcs $pin $pt]
        set worst [expr {max($worst, [dict get $f rise_transition], [dict get $f fall_transition])}]
    }
    set y [lib::pin $L $cell Y]
    list [list capacitance "Y max_capacitance" [expr {[lib::attr $y max_capacitance] * [dict get $u cap]}] [dict get $f load]] \
         [list transition "Y max_transition" [expr {[lib::attr $y max_transition] * [dict get $u time]}] $worst]
}

# A table entry in SI, after checking the table's index is the point simulated.
proc entry {L grp e pt f unit} {
    set tbl [lib::table $L $grp $e]
    lassign $pt i j
    foreach ax {slew load} k [list $i $j] {
        if {abs([lindex [dict get $tbl $ax] $k] - [dict get $f $ax]) > 1e-3 * [dict get $f $ax]} {
            error "$e: $ax index [expr {$k + 1}] is not the point simulated"
        }
    }
    expr {[lib::at $tbl $i $j] * $unit}
}

# Leakage per state (each state once), the cell's leakage as their mean, and
# the function against the DC output of each state.
proc leak_checks {L cell s u vdd} {
    set out {}
    set g [lib::cell $L $cell]
    set seen {}
    foreach lp [lib::groups $g leakage_power] {
        set when [lib::attr $lp when]
        set st [lsearch -all -inline -not [lmap x $::states {
            expr {[lib::eval_bool $when [dict create A [lindex $x 0] EN [lindex $x 1]]] ? $x : "-"}
        }] -]
        if {[llength $st] != 1} { error "leakage_power when '$when' is not one state" }
        set st [lindex $st 0]
        lappend seen $st
        lappend out [list leakage "leakage A=[lindex $st 0] EN=[lindex $st 1]" \
                         [expr {[lib::attr $lp value] * [dict get $u leak]}] [dict get $s leak $st]]
    }
    if {[lsort $seen] ne [lsort $::states]} { error "leakage_power states [lsort $seen], want all of $::states" }
    set cl [lib::attr $g cell_leakage_power ""]
    if {$cl ne ""} {
        set m [expr {[tcl::mathop::+ {*}[dict values [dict get $s leak]]] / [llength $::states]}]
        lappend out [list leakage "cell_leakage_power (mean of states)" [expr {$cl * [dict get $u leak]}] $m]
    }
    set fn [lib::attr [lib::pin $L $cell Y] function]
    foreach st $::states {
        lappend out [list exact "function $fn at A=[lindex $st 0] EN=[lindex $st 1]" \
            [lib::eval_bool $fn [dict create A [lindex $st 0] EN [lindex $st 1]]] \
            [bench::level [dict get $s dc $st] $vdd]]
    }
    return $out
}

# Header thresholds and derate: the bench measures by spec.yaml's.
proc header_checks {L} {
    set t [spec liberty threshold_pct]
    set out {}
    foreach {a k} {input_threshold_pct input output_threshold_pct output
                   slew_lower_threshold_pct slew_lower slew_upper_threshold_pct slew_upper} {
        foreach e {rise fall} {
            lappend out [list number "${a}_$e" [lib::attr $L ${a}_$e] [dict get $t $k]]
        }
    }
    lappend out [list number slew_derate_from_library [lib::attr $L slew_derate_from_library] \
                     [spec liberty slew_derate_from_library]]
    return $out
}

# Run the checks; error listing every miss, else the ok lines.
proc gate {L cell s vdd {header 1}} {
    set ok {}
    set bad {}
    set all [checks $L $cell $s $vdd]
    if {$header} { lappend all {*}[header_checks $L] }
    foreach c $all {
        lassign $c kind what lv sv
        switch $kind {
            exact { set pass [expr {$lv eq $sv}]; set msg "$what: liberty $lv, bench $sv" }
            number { set pass [expr {$lv == $sv}]; set msg "$what: liberty $lv, spec $sv" }
            default {
                set pass [bench::within $kind $lv $sv]
                set msg "$what: liberty [bench::fmt $kind $lv], bench [bench::fmt $kind $sv]"
            }
        }
        if {$pass} { lappend ok $msg } else { lappend bad $msg }
    }
    if {[llength $bad]} { error "mismatch: [join $bad {; }]" }
    return $ok
}

# --- run -----------------------------------------------------------------------

set vectors [bench::walk 2]
set jobs {}
foreach corner $corners {
    set L [lib::load [bench::need [file join $::root cells $cell $cell.$corner.lib] Liberty]]
    set net [bench::slurp [bench::netlist $cell $corner]]
    set duts [dict merge [dict create $cell $net] [damaged $net $cell]]
    set d [bench::run_dir $cell bench_entries/$corner]
    dict for {k v} $duts { if {$k ne $cell} { bench::spit [file join $d $k.spice] $v } }
    set cases [cases_of $cell $L]
    dict set jobs $corner [list $d [bench::deck $corner $duts $cases $vectors 2e-9 $tmax]]
    dict set libs $corner $L
    dict set all $corner $cases
}
set res [bench::run $jobs]

# --- Liberty copies: just past, and planted faults -----------------------------

# Copies with one entry of A->Y at the middle point (or leakage / capacitance)
# set to the just-past values around the bench figure: name -> {text must}.
proc just_past_copies {L cell s vdd} {
    set u [lib::units $L]
    set pt $::dmg_point
    set f [dict get $s arcs A $pt]
    set out {}
    set t [lib::timing $L $cell Y A]
    set p [lib::power $L $cell Y A]
    set items {}
    foreach {e kind} $::timing_entries {
        lappend items $kind $e $t [dict get $f $e] [dict get $u time]
    }
    foreach {e edge} $::power_entries {
        set half [expr {[dict get $f load] * $vdd * $vdd / 2}]
        lappend items energy $e $p [expr {[dict get $f ${edge}_energy] - $half}] [dict get $u energy]
    }
    foreach {kind e g sim unit} $items {
        lassign $pt i j
        foreach v [bench::just_past $kind $sim] must {fail fail pass pass} side {hi lo hi lo} {
            set text [lib::patch_entry $L [lib::table $L $g $e] $i $j [list apply {{v x} {format %.10g $v}} [expr {$v / $unit}]]]
            dict set out "A->Y $e at [pt_id $pt] just [expr {$must eq "fail" ? "past" : "inside"}] $side ([bench::fmt $kind $v], bench [bench::fmt $kind $sim])" [list $text $must]
        }
    }
    # Leakage of the leakiest state, and the capacitance of A.
    set st {1 1}
    foreach lp [lib::groups [lib::cell $L $cell] leakage_power] {
        if {[lib::eval_bool [lib::attr $lp when] [dict create A 1 EN 1]]} { set g $lp }
    }
    set cf [dict get $s arcs A $::cap_point]
    foreach {kind what grp attr sim unit} [list \
            leakage "leakage A=1 EN=1" $g value [dict get $s leak $st] [dict get $u leak] \
            capacitance "A capacitance" [lib::pin $L $cell A] capacitance \
                [expr {([dict get $cf cin_rise] + [dict get $cf cin_fall]) / 2}] [dict get $u cap]] {
        foreach v [bench::just_past $kind $sim] must {fail fail pass pass} side {hi lo hi lo} {
            set text [lib::patch_attr $L $grp $attr [format %.10g [expr {$v / $unit}]]]
            dict set out "$what just [expr {$must eq "fail" ? "past" : "inside"}] $side ([bench::fmt $kind $v], bench [bench::fmt $kind $sim])" [list $text $must]
        }
    }
    return $out
}

# Planted faults, each must be caught: name -> text.
proc planted {L cell} {
    set out {}
    set tA [lib::timing $L $cell Y A]
    set tE [lib::timing $L $cell Y EN]
    set pA [lib::power $L $cell Y A]
    set pE [lib::power $L $cell Y EN]
    foreach e {cell_rise cell_fall rise_transition fall_transition} {
        dict set out "A->Y $e x2" [scale_table $L $tA $e 2]
        dict set out "A->Y $e x0.5" [scale_table $L $tA $e 0.5]
    }
    foreach e {rise_power fall_power} {
        dict set out "A->Y $e x2" [scale_table $L $pA $e 2]
        dict set out "A->Y $e x0.5" [scale_table $L $pA $e 0.5]
    }
    foreach lp [lib::groups [lib::cell $L $cell] leakage_power] {
        set w [lib::attr $lp when]
        dict set out "leakage $w x2" [lib::patch_attr $L $lp value [expr {[lib::attr $lp value] * 2}]]
        dict set out "leakage $w x0.5" [lib::patch_attr $L $lp value [expr {[lib::attr $lp value] * 0.5}]]
    }
    foreach pin $::inputs {
        set g [lib::pin $L $cell $pin]
        dict set out "$pin capacitance x2" [lib::patch_attr $L $g capacitance [expr {[lib::attr $g capacitance] * 2}]]
        dict set out "$pin capacitance x0.5" [lib::patch_attr $L $g capacitance [expr {[lib::attr $g capacitance] * 0.5}]]
    }
    set y [lib::pin $L $cell Y]
    dict set out "Y max_capacitance x2" [lib::patch_attr $L $y max_capacitance [expr {[lib::attr $y max_capacitance] * 2}]]
    dict set out "Y max_transition x0.5" [lib::patch_attr $L $y max_transition [expr {[lib::attr $y max_transition] * 0.5}]]
    # Swapped edges.
    dict set out "A->Y cell_rise and cell_fall swapped" [swap_tables $L $cell A timing cell_rise cell_fall]
    dict set out "A->Y rise/fall_transition swapped" [swap_tables $L $cell A timing rise_transition fall_transition]
    dict set out "A->Y rise/fall_power swapped" [swap_tables $L $cell A power rise_power fall_power]
    # Swapped sense and type.
    dict set out "A->Y timing_sense positive_unate" [lib::patch_attr $L $tA timing_sense positive_unate]
    dict set out "EN->Y timing_sense non_unate" [lib::patch_attr $L $tE timing_sense non_unate]
    dict set out "A->Y timing_type rising_edge" [lib::patch_attr $L $tA timing_type rising_edge]
    dict set out "function A|EN" [lib::patch_attr $L [lib::pin $L $cell Y] function "!(A|EN)"]
    # Min for max: the slow arc (EN->Y) given the fast arc's (A->Y) delays.
    set text [dict get $L text]
    foreach e {cell_rise cell_fall} {
        set L2 [lib::from_text $text]
        set text [lib::patch_table $L2 [lib::table $L2 [lib::timing $L2 $cell Y EN] $e] \
                      [dict get [lib::table $L2 [lib::timing $L2 $cell Y A] $e] values]]
    }
    dict set out "min for max: EN->Y delays given A->Y's" $text
    # Min for max: every state's leakage given the least leaky state's.
    set vals [lmap lp [lib::groups [lib::cell $L $cell] leakage_power] {lib::attr $lp value}]
    set text [dict get $L text]
    set n [llength $vals]
    for {set k 0} {$k < $n} {incr k} {
        set L2 [lib::from_text $text]
        set text [lib::patch_attr $L2 [lindex [lib::groups [lib::cell $L2 $cell] leakage_power] $k] value \
                      [tcl::mathfunc::min {*}$vals]]
    }
    dict set out "min for max: every state's leakage given the minimum" $text
    # A and EN swapped in the Liberty: their timing tables exchanged.
    set text [dict get $L text]
    foreach e {cell_rise cell_fall rise_transition fall_transition} {
        set L2 [lib::from_text $text]
        set a [dict get [lib::table $L2 [lib::timing $L2 $cell Y A] $e] values]
        set b [dict get [lib::table $L2 [lib::timing $L2 $cell Y EN] $e] values]
        set L2 [lib::from_text [lib::patch_table $L2 [lib::table $L2 [lib::timing $L2 $cell Y A] $e] $b]]
        set text [lib::patch_table $L2 [lib::table $L2 [lib::timing $L2 $cell Y EN] $e] $a]
    }
    dict set out "A and EN timing exchanged" $text
    return $out
}

proc scale_table {L g e k} {
    set tbl [lib::table $L $g $e]
    lib::patch_table $L $tbl [lmap r [dict get $tbl values] {lmap x $r {expr {$x * $k}}}]
}

proc swap_tables {L cell pin grp a b} {
    set g [lib::$grp $L $cell Y $pin]
    set va [dict get [lib::table $L $g $a] values]
    set vb [dict get [lib::table $L $g $b] values]
    set L2 [lib::from_text [lib::patch_table $L [lib::table $L $g $a] $vb]]
    lib::patch_table $L2 [lib::table $L2 [lib::$grp $L2 $cell Y $pin] $b] $va
}

# The energy convention, shown on the largest point (notes/spice.md): the
# supply gives a rising edge at least C_load*V^2 (the load's charge comes
# from it), and over a cycle the supply energy is rise_power + fall_power +
# C_load*V^2. A table written as supply energy minus C_load*V^2 (or as the
# raw supply energy) fails the gate's per-edge compare instead.
proc reconcile {L cell s vdd corner} {
    set pt [lindex $::points end]
    set u [lib::units $L]
    foreach pin $::inputs {
        set f [dict get $s arcs $pin $pt]
        set cv2 [expr {[dict get $f load] * $vdd * $vdd}]
        set er [dict get $f rise_energy]
        set ef [dict get $f fall_energy]
        if {$er < $cv2} { error "$corner $pin: supply energy of a rise [bench::fmt energy $er] < C_load*V^2 [bench::fmt energy $cv2]" }
        set p [lib::power $L $cell Y $pin]
        set lr [expr {[lib::at [lib::table $L $p rise_power] {*}$pt] * [dict get $u energy]}]
        set lf [expr {[lib::at [lib::table $L $p fall_power] {*}$pt] * [dict get $u energy]}]
        puts "ok: $corner $pin->Y at [pt_id $pt]: [bench::compare energy "supply energy per cycle, liberty rise_power + fall_power + C_load*V^2 ([bench::fmt energy $cv2])" [expr {$lr + $lf + $cv2}] [expr {$er + $ef}]]; a rise draws [bench::fmt energy $er] >= C_load*V^2"
    }
}

# --- judge -----------------------------------------------------------------------

foreach corner $corners {
    set L [dict get $libs $corner]
    set vdd [dict get [bench::corner $corner] vdd]
    set sim [figures [dict get $res $corner] [dict get $all $corner] $vdd]
    set s [dict get $sim $cell]
    foreach line [gate $L $cell $s $vdd] { puts "ok: $corner $line" }
    reconcile $L $cell $s $vdd $corner

    set dir [file join $::root build $cell run bench_entries $corner libs]
    dict for {name tm} [just_past_copies $L $cell $s $vdd] {
        lassign $tm text must
        set bad [catch {gate [lib::from_text $text] $cell $s $vdd} msg]
        verdict $must $bad $msg "$corner Liberty copy, $name" "$corner Liberty copy, $name"
    }
    set k 0
    dict for {name text} [planted $L $cell] {
        lib::write_text [file join $dir planted[incr k].lib] $text
        if {![catch {gate [lib::from_text $text] $cell $s $vdd} msg]} {
            error "not caught: $corner Liberty copy, $name"
        }
        puts "caught: $corner Liberty copy, $name: [lindex [split [string range $msg 10 end] \;] 0]"
    }

    # Damaged netlists against the committed Liberty, at the damage point.
    foreach {dut what} {dmg_swap "A and EN gates swapped inside" dmg_ycut1 "one A nMOS finger cut off Y"} {
        set ds [dict get $sim $dut]
        if {![catch {gate $L $cell $ds $vdd 0} msg]} { error "not caught: $corner netlist with $what" }
        puts "caught: $corner netlist with $what: [lindex [split [string range $msg 10 end] \;] 0]"
    }
    # The swap is visible because the arcs differ: A (next to Y) is the fast input.
    set ds [dict get $sim dmg_swap arcs]
    set apart 0
    foreach {e kind} $timing_entries {
        set a [dict get $s arcs A $dmg_point $e]
        set b [dict get $s arcs EN $dmg_point $e]
        set differ [expr {![bench::within $kind $a $b]}]
        incr apart $differ
        puts "[expr {$differ ? "ok" : "note"}]: $corner $e at [pt_id $dmg_point]: A->Y [bench::fmt $kind $a], EN->Y [bench::fmt $kind $b][expr {$differ ? " differ" : " (within tolerance)"}]; with A and EN swapped inside: A->Y [bench::fmt $kind [dict get $ds A $dmg_point $e]], EN->Y [bench::fmt $kind [dict get $ds EN $dmg_point $e]]"
    }
    if {!$apart} { error "$corner: A->Y and EN->Y are too close to tell a swap" }
}
