# Test 52's gate for a sequential cell (an ff in its Liberty; sourced by
# tests/02_cells/52_liberty_entries.tcl after entries.tcl). Every entry
# against the benches' own figures:
#   the clock's arc (CLK->Q rising_edge: lines_clkq) and the data arcs
#   (D->Z, the clock held after one pulse) at the table points: delays,
#   transitions, internal power (supply energy of the edge - C_load V^2/2;
#   a clock's arc whose header says its tables leave out the clock's own
#   rise: its entry plus the clock pin's, lib_arc_energy),
#   timing_sense and timing_type as the bench saw them, the output's edge
#   on the clock as next_state says;
#   the clock pin's internal power (its edges with the output steady, the
#   mean over the data levels) at the points' clock slews, and the data
#   pin's (when the clock is high: its edge's supply energy with the clock
#   high less with it low, outputs at the lightest load) at the slews of
#   dpow_points; each input's capacitance (the clock's over its own edges,
#   the data's over its arc's) at the cap point;
#   min_pulse_width high (rise_constraint) and low (fall_constraint) found
#   by the benches' bisection (constraint.tcl) at mpw_points, under the
#   Liberty's stated criterion;
#   leakage per state of the inputs and the stored state (two runs: a
#   transient sets it, an operating point from there: seq.tcl) and its
#   mean; each output's function against its level in every state;
#   limits, pins, area, header; and coverage.
# s, the simulation of one dut: arcs {tag {pt figs}} clk {pt figs} dpow
# {k {rise J fall J}} caps {pin figs} leak {sid W} dc {sid {out V}} mpw
# {high|low {k s}}; a damaged netlist's also stuck {tag why}: the arcs whose
# output did not switch, or moved on a clock edge that must not capture.

set seq_covered {
    cell        {area cell_leakage_power leakage_power pg_pin pin ff dont_touch dont_use}
    ff          {clocked_on next_state}
    input       {capacitance rise_capacitance fall_capacitance direction max_transition clock
                 related_ground_pin related_power_pin internal_power timing}
    output      {direction function max_capacitance max_transition power_down_function
                 related_ground_pin related_power_pin timing internal_power}
    timing      {related_pin when sdf_cond timing_sense timing_type cell_rise cell_fall rise_transition fall_transition}
    constraint  {related_pin timing_type rise_constraint fall_constraint violation_delay_degrade_pct}
    internal_power {related_pin when rise_power fall_power}
    pg_pin      {pg_type voltage_name related_bias_pin physical_connection}
}

proc seq_coverage {L cell model} {
    set out {}
    set g [lib::cell $L $cell]
    set cov $::seq_covered
    set name_of {{it} { expr {[dict get $it kind] eq "group" ? [dict get $it type] : [dict get $it name]} }}
    foreach it [dict get $g items] {
        set n [apply $name_of $it]
        if {$n ni [dict get $cov cell]} { lappend out "cell: $n not covered" }
        if {$n eq "ff"} {
            foreach x [dict get $it items] {
                if {[apply $name_of $x] ni [dict get $cov ff]} { lappend out "ff: [apply $name_of $x] not covered" }
            }
        }
    }
    foreach p [lib::groups $g pin] {
        set name [lindex [dict get $p args] 0]
        set role [expr {$name in [dict get $model outputs] ? "output" : "input"}]
        foreach it [dict get $p items] {
            set n [apply $name_of $it]
            if {$n ni [dict get $cov $role]} { lappend out "pin $name: $n not covered" }
            if {[dict get $it kind] ne "group"} continue
            set kind [expr {$n eq "timing" && $role eq "input" ? "constraint" : $n}]
            if {![dict exists $cov $kind]} continue
            foreach x [dict get $it items] {
                if {[apply $name_of $x] ni [dict get $cov $kind]} { lappend out "pin $name $n: [apply $name_of $x] not covered" }
            }
        }
    }
    foreach p [lib::groups $g pg_pin] {
        foreach it [dict get $p items] {
            if {[dict get $it name] ni [dict get $cov pg_pin]} { lappend out "pg_pin [dict get $p args]: [dict get $it name] not covered" }
        }
    }
    # every group the bench judges, and no other: outputs' timing and power
    # groups are the arcs'; an input's power group is the clock's own or the
    # data's (when the clock); its timing groups the constraints
    foreach type {timing internal_power} {
        set found [lmap a [dict get $model arcs] {
            if {[catch {bench::group $L $model $a $type} x]} continue
            dict get $x s
        }]
        foreach o [dict get $model outputs] {
            foreach t [lib::groups [lib::pin $L $cell $o] $type] {
                if {[dict get $t s] ni $found} { lappend out "$o $type group related to [lib::attr $t related_pin ""] is no arc's" }
            }
        }
    }
    foreach pin [dict get $model inputs] {
        set n [llength [lib::groups [lib::pin $L $cell $pin] internal_power]]
        if {$n > 1} { lappend out "$pin has $n internal_power groups" }
    }
    return $out
}

# --- cases --------------------------------------------------------------------------

# The input pin power group of pin (one, whatever its when): {} when none.
proc pin_power_of {L cell pin} {
    set g [lib::groups [lib::pin $L $cell $pin] internal_power]
    expr {[llength $g] ? [lindex $g 0] : {}}
}

# The cases of a corner: each arc at each point and the cap point; the data
# pins' power edges (clock high and low) at dpow_points; the states.
proc seq_cases {cell model L} {
    lassign [axes $L $cell $model] slews loads
    set ff [dict get $model ff]
    set out {}
    foreach a [dict get $model arcs] {
        foreach pt [lsort -unique [list {*}$::points $::seq_cap_point]] {
            lappend out [arc_case [bench::arc_tag $a]_[pt_id $pt] $cell $a $pt $slews $loads]
        }
    }
    foreach p [dict get $ff data] {
        set a [lindex [bench::arcs_of $model $p only] 0]
        foreach k $::dpow_points {
            foreach c {0 1} {
                set h [dict create [dict get $ff clock] $c]
                set cs [bench::arc dpow_${p}_${k}_$c $cell $p [lindex $slews $k] [lindex $loads 0] $h [dict get $a out]]
                lappend out [dict merge $cs [dict create tag dpow pt [list $k 0] energy_only 1]]
            }
        }
    }
    foreach st [bench::seq_states $model] {
        lappend out [bench::seqstatic s[bench::sid $st] $cell $st]
    }
    return $out
}

# The pulse width searches of a corner: a deck per clock slew of mpw_points.
proc seq_mpw_jobs {cell model L corner net} {
    set clk [dict get $model ff clock]
    set g [bench::constraint_group $L $cell $clk min_pulse_width]
    set tb [lib::ctable $L $g rise_constraint]
    set crit [bench::criterion $L $cell $model]
    set jobs {}
    foreach k $::mpw_points {
        set cs [lindex [dict get $tb rel] $k]
        set searches {}
        foreach kind {mpw_high mpw_low} {
            foreach e {rise fall} { lappend searches [bench::search ${kind}_${e}_$k $kind $e $cs [lindex [dict get $tb rel] 0] [dict get $crit load]] }
        }
        set d [bench::run_dir $cell bench_entries/$corner/mpw$k]
        dict set jobs $cell/$corner/mpw$k [list $d [bench::search_deck $corner $model $cell [dict create $cell $net] $searches [dict get $crit pushout]]]
    }
    return $jobs
}

# --- figures --------------------------------------------------------------------------

proc seq_figures {cell model r cases vdd statics mpw {only ""}} {
    set sim [dict create]
    set clk [dict get $model ff clock]
    foreach c $cases {
        set dut [dict get $c dut]
        if {$only ne "" && $dut ne $only} continue
        if {[dict get $c kind] eq "seqstatic"} {
            set y {}
            foreach o [dict get $model outputs] { dict set y $o [bench::get $statics [dict get $c id]_y_[string tolower $o]] }
            dict set sim $dut leak [bench::sid [dict get $c state]] [expr {-$vdd * [bench::get $statics [dict get $c id]_i]}]
            dict set sim $dut dc [bench::sid [dict get $c state]] $y
            continue
        }
        # a damaged netlist's output may not switch at all: that is its
        # figure, from the levels the bench measured (else a bench failure)
        if {[catch {bench::arc_figures $r $c $vdd $model} f]} {
            if {$dut eq $cell} { error $f }
            dict set sim $dut stuck [dict get $c tag] [bench::stuck $r $c $vdd $model $f]
            continue
        }
        dict set f slew [dict get $c slew]
        dict set f load [dict get $c load]
        if {[dict get $c tag] eq "dpow"} {
            # the input's edges: q1 its rise, q2 its fall
            lassign [dict get $c pt] k
            set lvl [dict get $c hold $clk]
            foreach e {rise fall} n {1 2} {
                dict set sim $dut dpow [dict get $c pin] $k $lvl $e [expr {-$vdd * [bench::get $r [dict get $c id]_q$n]}]
            }
            dict set sim $dut dpow [dict get $c pin] $k slew [dict get $c slew]
            continue
        }
        if {[dict get $c pin] eq $clk} {
            if {$dut ne $cell && [llength [set moved [bench::clk_moves $r $c $vdd $model]]]} {
                dict set sim $dut stuck [dict get $c tag] [join $moved ", "]
                continue
            }
            set g [bench::clk_figures $r $c $vdd $model]
            set f [dict merge $f $g]
            # the output rose on one clock rise and fell on the other
            dict set f sense [expr {[dict get $f out_on_in_rise] ne [dict get $f out_on_in_fall] ? "non_unate" : "same_edge"}]
        }
        dict set sim $dut arcs [dict get $c tag] [dict get $c pt] $f
        if {[dict get $c pt] eq $::seq_cap_point} {
            dict set sim $dut caps [dict get $c pin] $f
        }
    }
    dict for {key r} $mpw {
        lassign [split $key /] - - job
        set k [string range $job 3 end]
        foreach kind {high low} {
            set v [tcl::mathfunc::max {*}[lmap e {rise fall} {bench::search_value $r mpw_${kind}_${e}_$k}]]
            dict set sim $cell mpw $kind $k $v
        }
    }
    return $sim
}

# --- the gate --------------------------------------------------------------------------

# Checks {kind what liberty bench} of everything s covers (full: the
# committed netlist, not a damaged one).
proc seq_checks {L cell model s vdd} {
    set u [lib::units $L]
    set out {}
    set full [dict exists $s leak]
    set clk [dict get $model ff clock]
    foreach a [dict get $model arcs] {
        set name [bench::arc_name $model $a]
        if {[dict exists $s stuck [bench::arc_tag $a]]} {
            lappend out [list stuck "$name: [dict get $s stuck [bench::arc_tag $a]]"]
            continue
        }
        set t [bench::group $L $model $a]
        set p [bench::group $L $model $a internal_power]
        set senses {}
        foreach pt $::points {
            if {![dict exists $s arcs [bench::arc_tag $a] $pt]} continue
            set f [dict get $s arcs [bench::arc_tag $a] $pt]
            lappend senses [dict get $f sense]
            foreach {e kind} $::timing_entries {
                lappend out [list $kind "$name $e at [pt_id $pt]" [entry $L $t $e $pt $f [dict get $u time]] [dict get $f $e]]
            }
            foreach {e edge} $::power_entries {
                lassign [lib_arc_energy $L $cell $model $a $p $e $pt $f] v how
                lappend out [list energy "$name $e$how at [pt_id $pt]" $v [arc_energy $f $edge $vdd]]
            }
        }
        if {![llength $senses]} continue
        set sense [lsort -unique $senses]
        lappend out [list exact "$name timing_sense" [lib::attr $t timing_sense ""] [expr {[llength $sense] == 1 ? $sense : "non_unate"}]]
        if {[dict get $a kind] eq "edge"} {
            lappend out [list exact "$name timing_type" [lib::attr $t timing_type ""] rising_edge]
            # the state the clock's first measured rise takes, as this
            # Liberty's ff and function say, against the output's edge seen
            set f [dict get $s arcs [bench::arc_tag $a] [lindex $::points 0]]
            lappend out [list exact "$name: the output's edge on a capture as the ff's next_state says" \
                             [ff_says $L $cell $model [dict get $a out]] [dict get $f out_on_in_rise]]
        } else {
            lappend out [list exact "$name timing_type" [lib::attr $t timing_type combinational] combinational]
        }
    }
    if {!$full} { return $out }
    # the clock pin's own power at the points' clock slews; its capacitance
    set g [pin_power_of $L $cell $clk]
    if {![llength $g]} { error "liberty: $clk has no internal_power" }
    set ca [lindex [bench::arcs_of $model $clk edge] 0]
    foreach k [lsort -unique -integer [lmap pt $::points {lindex $pt 0}]] {
        set pt [lsearch -inline -index 0 $::points $k]
        set f [dict get $s arcs [bench::arc_tag $ca] $pt]
        foreach e {rise fall} {
            set tb [lib::table1 $L $g ${e}_power]
            set k [lsearch -exact -real [lmap x [dict get $tb slew] {format %.6g $x}] [format %.6g [dict get $f slew]]]
            if {$k < 0} { error "liberty: $clk ${e}_power has no index at [bench::fmt transition [dict get $f slew]]" }
            lappend out [list energy "$clk ${e}_power (the output steady) at [bench::fmt transition [dict get $f slew]]" \
                             [expr {[lindex [dict get $tb values] $k] * [dict get $u energy]}] [dict get $f clk_${e}_energy]]
        }
    }
    set f [dict get $s caps $clk]
    set cp [lib::pin $L $cell $clk]
    foreach {attr key} {capacitance mean rise_capacitance clk_rise_cin fall_capacitance clk_fall_cin} {
        set v [lib::attr $cp $attr ""]
        if {$v eq "" && $attr ne "capacitance"} continue
        set b [expr {$key eq "mean" ? ([dict get $f clk_rise_cin] + [dict get $f clk_fall_cin]) / 2 : [dict get $f $key]}]
        lappend out [list capacitance "$clk $attr" [expr {$v * [dict get $u cap]}] $b]
    }
    # the data pins: power (when the clock is high), capacitance
    foreach p [dict get $model ff data] {
        set g [pin_power_of $L $cell $p]
        if {![llength $g]} { error "liberty: $p has no internal_power" }
        lappend out [list exact "$p internal_power when" [lib::attr $g when ""] $clk]
        dict for {k d} [dict get $s dpow $p] {
            foreach e {rise fall} {
                set tb [lib::table1 $L $g ${e}_power]
                if {abs([lindex [dict get $tb slew] $k] - [dict get $d slew]) > 1e-3 * [dict get $d slew]} { error "$p ${e}_power: index [expr {$k + 1}] is not the slew simulated" }
                lappend out [list energy "$p ${e}_power (when $clk: $clk high less low) at [bench::fmt transition [dict get $d slew]]" \
                                 [expr {[lindex [dict get $tb values] $k] * [dict get $u energy]}] [expr {[dict get $d 1 $e] - [dict get $d 0 $e]}]]
            }
        }
        set f [dict get $s caps $p]
        set dp [lib::pin $L $cell $p]
        foreach {attr key} {capacitance mean rise_capacitance cin_rise fall_capacitance cin_fall} {
            set v [lib::attr $dp $attr ""]
            if {$v eq "" && $attr ne "capacitance"} continue
            set b [expr {$key eq "mean" ? ([dict get $f cin_rise] + [dict get $f cin_fall]) / 2 : [dict get $f $key]}]
            lappend out [list capacitance "$p $attr" [expr {$v * [dict get $u cap]}] $b]
        }
    }
    # minimum pulse width, high and low
    set g [bench::constraint_group $L $cell $clk min_pulse_width]
    foreach {kind tab} {high rise_constraint low fall_constraint} {
        set tb [lib::ctable $L $g $tab]
        dict for {k v} [dict get $s mpw $kind] {
            lappend out [list delay "$clk min_pulse_width $kind ($tab) at [bench::fmt transition [lindex [dict get $tb rel] $k]]" \
                             [expr {[lib::at $tb $k 0] * [dict get $u time]}] $v]
        }
    }
    lappend out {*}[seq_leak_checks $L $cell $model $s $u $vdd]
    lappend out {*}[limit_checks $L $cell $model $s $u]
    foreach pin [dict get $model inputs] {
        set g [lib::pin $L $cell $pin]
        lappend out [list exact "$pin direction" [lib::attr $g direction] input]
        lappend out [list exact "$pin clock" [lib::attr $g clock false] [expr {$pin eq $clk ? "true" : "false"}]]
        set mt [lib::attr $g max_transition ""]
        if {$mt ne ""} {
            lassign [axes $L $cell $model] slews
            lappend out [list exact "$pin max_transition = largest table slew" \
                [format %.6g [expr {$mt * [dict get $u time]}]] [format %.6g [lindex $slews end]]]
        }
    }
    foreach o [dict get $model outputs] {
        lappend out [list exact "$o direction" [lib::attr [lib::pin $L $cell $o] direction] output]
    }
    lassign [bench::boundary $cell] w h
    lappend out [list area "area" [lib::attr [lib::cell $L $cell] area] [expr {$w * $h}]]
    return $out
}

# The internal energy of an arc's output edge by the bench: the supply
# energy of the edge less C_load VDD^2 / 2.
proc arc_energy {f edge vdd} {
    expr {[dict get $f ${edge}_energy] - [dict get $f load] * $vdd * $vdd / 2}
}

# The Liberty's figure for it: the arc's internal_power entry; for a clock's
# arc whose header says its tables leave out the clock's own rise ("less
# <clock>'s own rise_power"), that entry plus the clock pin's rise_power at
# the same transition, which a power tool adds (the sum is the edge's
# energy; the clock pin's own figure is judged on its own). {J what}.
proc lib_arc_energy {L cell model a p e pt f} {
    set u [lib::units $L]
    set v [entry $L $p $e $pt $f [dict get $u energy]]
    if {[dict get $a kind] ne "edge" || ![clock_less $L $model]} { return [list $v ""] }
    set clk [dict get $model ff clock]
    set tb [lib::table1 $L [pin_power_of $L $cell $clk] rise_power]
    set k [lindex $pt 0]
    if {abs([lindex [dict get $tb slew] $k] - [dict get $f slew]) > 1e-3 * [dict get $f slew]} { error "$clk rise_power: index [expr {$k + 1}] is not the slew simulated" }
    list [expr {$v + [lindex [dict get $tb values] $k] * [dict get $u energy]}] " + $clk rise_power"
}
proc clock_less {L model} {
    regexp "less [dict get $model ff clock]'s own rise_power" [dict get $L text]
}

# The output's edge (rise/fall) when the clock captures the data that make
# the state 1 (lines_clkq's instance a) by this Liberty's ff and function.
proc ff_says {L cell model out} {
    set ffs [lib::groups [lib::cell $L $cell] ff]
    if {[llength $ffs] != 1} { return "no ff" }
    set f [lindex $ffs 0]
    lassign [dict get $f args] q qn
    set d [bench::data_for $model 1]
    set nxt [lib::eval_bool [lib::attr $f next_state] [dict merge $d [dict create [dict get $model ff clock] 1]]]
    set fn [lib::attr [lib::pin $L $cell $out] function]
    set v [lib::eval_bool $fn [dict create $q $nxt $qn [expr {!$nxt}]]]
    set was [lib::eval_bool $fn [dict create $q [expr {!$nxt}] $qn $nxt]]
    expr {$v == $was ? "none" : $v ? "rise" : "fall"}
}

# Leakage per state (when over the inputs and the state as the outputs
# show it), the mean, and each output's function in every state.
proc seq_leak_checks {L cell model s u vdd} {
    set out {}
    set g [lib::cell $L $cell]
    set ff [dict get $model ff]
    set all [bench::seq_states $model]
    # a state as the Liberty's expressions read it: inputs, state, outputs
    set full [lmap st $all {
        set x [dict merge $st [dict create [dict get $ff nstate] [expr {![dict get $st [dict get $ff state]]}]]]
        foreach o [dict get $model outputs] { dict set x $o [bench::out_of $model $o $st] }
        list $st $x
    }]
    set seen {}
    foreach lp [lib::groups $g leakage_power] {
        set when [lib::attr $lp when]
        set hit [lmap sx $full {expr {[lib::eval_bool $when [lindex $sx 1]] ? [lindex $sx 0] : [continue]}}]
        if {[llength $hit] != 1} { error "leakage_power when '$when' is [llength $hit] states, not one" }
        set st [lindex $hit 0]
        lappend seen [bench::sid $st]
        lappend out [list leakage "leakage $when" [expr {[lib::attr $lp value] * [dict get $u leak]}] [dict get $s leak [bench::sid $st]]]
    }
    if {[lsort $seen] ne [lsort [lmap x $all {bench::sid $x}]]} {
        error "leakage_power states [lsort $seen], want all [llength $all] of the inputs and the state"
    }
    set cl [lib::attr $g cell_leakage_power ""]
    if {$cl ne ""} {
        set m [expr {[tcl::mathop::+ {*}[dict values [dict get $s leak]]] / [llength $all]}]
        lappend out [list leakage "cell_leakage_power (mean of states)" [expr {$cl * [dict get $u leak]}] $m]
    }
    foreach o [dict get $model outputs] {
        set fn [lib::attr [lib::pin $L $cell $o] function]
        foreach sx $full {
            lassign $sx st x
            set ll [bench::level [dict get $s dc [bench::sid $st] $o] $vdd]
            lappend out [list exact "$o function $fn at [bench::label $st]" [lib::eval_bool $fn $x] $ll]
        }
    }
    return $out
}

# Run the checks: the gate's mismatch listing every miss, else the ok lines.
proc seq_gate {L cell model s vdd {header 1}} {
    set ok {}
    set bad {}
    set all [seq_checks $L $cell $model $s $vdd]
    if {$header} {
        lappend all {*}[header_checks $L]
        foreach m [seq_coverage $L $cell $model] { lappend bad $m }
    }
    foreach c $all {
        lassign $c kind what lv sv
        switch $kind {
            exact { set pass [expr {$lv eq $sv}]; set msg "$what: liberty $lv, bench $sv" }
            number { set pass [expr {$lv == $sv}]; set msg "$what: liberty $lv, spec $sv" }
            stuck { set pass 0; set msg $what }
            default {
                set pass [bench::within $kind $lv $sv]
                set msg "$what: liberty [bench::fmt $kind $lv], bench [bench::fmt $kind $sv]"
                if {!$pass} { append msg ", [bench::limit $kind]" }
            }
        }
        if {$pass} { lappend ok $msg } else { lappend bad $msg }
    }
    if {[llength $bad]} { judge::mismatch entries $bad }
    return $ok
}
