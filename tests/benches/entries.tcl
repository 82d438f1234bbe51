# Test 52's gate (tests/02_cells/52_liberty_entries.tcl): every entry of a
# cell's Liberty against the bench's figures of the cell, and the coverage
# of what the bench does not simulate. The test sets the table points
# (::points, ::cap_point, ::dmg_point) and the entries (::timing_entries,
# ::power_entries) before sourcing this; needs bench.tcl.
#
# s, the simulation of one dut: arcs {tag {pt figs}} caps {pin {figs ...}}
# leak {sid W} dc {sid {out V}} (the test's figures); a damaged netlist's
# also stuck {tag why}: the arcs whose output did not switch (bench::stuck).

proc pt_id {pt} { join $pt "" }


# The timing type the simulation shows: combinational when output out is a
# memoryless function of the inputs (every state of the walk, whatever came
# before, gives the DC level of that state). walk: out -> samples.
proc sim_type {model s walk vectors vdd out} {
    foreach v [dict get $walk $out] vec $vectors {
        set sid [join $vec ""]
        if {[bench::level $v $vdd] ne [bench::level [dict get $s dc $sid $out] $vdd]} { return sequential }
    }
    return combinational
}

# The figures an arc is judged by at a point, and what they are: its own;
# for a default group its states' arcs (members): the slowest's (largest
# cell_rise + cell_fall), or when the members switch the output in both
# senses each entry the largest of theirs, the sense non_unate (the table
# STA reads whichever edge comes). {} when a member was not simulated there.
proc reference {model s a pt} {
    if {[dict get $a kind] ne "default"} {
        set tag [bench::arc_tag $a]
        if {![dict exists $s arcs $tag $pt]} { return {} }
        return [list [dict get $s arcs $tag $pt] ""]
    }
    set fs {}
    foreach b [bench::arcs_of $model [dict get $a pin] when [dict get $a out]] {
        if {[lindex [dict get $b hold] 0] ni [dict get $a hold]} continue
        set tag [bench::arc_tag $b]
        if {![dict exists $s arcs $tag $pt]} { return {} }
        lappend fs [list [dict get $s arcs $tag $pt] [bench::arc_name $model $b]]
    }
    if {[llength [lsort -unique [lmap x $fs {dict get [lindex $x 0] sense}]]] > 1} {
        set f [lindex $fs 0 0]
        foreach k {cell_rise cell_fall rise_transition fall_transition rise_energy fall_energy} {
            dict set f $k [tcl::mathfunc::max {*}[lmap x $fs {dict get [lindex $x 0] $k}]]
        }
        dict set f sense non_unate
        return [list $f " (each the largest of [join [lmap x $fs {lindex $x 1}] {, }])"]
    }
    set best {}
    foreach x $fs {
        set f [lindex $x 0]
        set d [expr {[dict get $f cell_rise] + [dict get $f cell_fall]}]
        if {$best eq "" || $d > [lindex $best 0]} { set best [list $d $x] }
    }
    lassign [lindex $best 1] f name
    list $f " (the slowest: $name)"
}

# --- the gate ------------------------------------------------------------------

# What the bench does not simulate but still judges, with why (coverage):
# any other simple attribute or group in the cell, a pin, a timing or an
# internal_power group is a miss.
set covered {
    cell        {area cell_leakage_power leakage_power pg_pin pin dont_touch dont_use}
    input       {capacitance rise_capacitance fall_capacitance direction max_transition clock
                 related_ground_pin related_power_pin}
    output      {direction function max_capacitance max_transition power_down_function
                 related_ground_pin related_power_pin timing internal_power}
    timing      {related_pin when sdf_cond timing_sense timing_type cell_rise cell_fall rise_transition fall_transition}
    internal_power {related_pin when rise_power fall_power}
    pg_pin      {pg_type voltage_name related_bias_pin physical_connection}
}

proc coverage {L cell model} {
    set out {}
    set g [lib::cell $L $cell]
    set names {}
    foreach it [dict get $g items] {
        set n [expr {[dict get $it kind] eq "group" ? [dict get $it type] : [dict get $it name]}]
        if {$n ni [dict get $::covered cell]} { lappend out "cell: $n not covered" }
    }
    foreach p [lib::groups $g pin] {
        set name [lindex [dict get $p args] 0]
        set role [expr {$name in [dict get $model outputs] ? "output" : "input"}]
        foreach it [dict get $p items] {
            set n [expr {[dict get $it kind] eq "group" ? [dict get $it type] : [dict get $it name]}]
            if {$n ni [dict get $::covered $role]} { lappend out "pin $name: $n not covered" }
            if {[dict get $it kind] eq "group" && [dict get $it type] in {timing internal_power}} {
                foreach x [dict get $it items] {
                    set m [expr {[dict get $x kind] eq "group" ? [dict get $x type] : [dict get $x name]}]
                    if {$m ni [dict get $::covered [dict get $it type]]} { lappend out "pin $name [dict get $it type]: $m not covered" }
                }
            }
        }
    }
    foreach p [lib::groups $g pg_pin] {
        foreach it [dict get $p items] {
            if {[dict get $it name] ni [dict get $::covered pg_pin]} { lappend out "pg_pin [dict get $p args]: [dict get $it name] not covered" }
        }
    }
    # every timing and power group of each output is the group of one of the
    # model's arcs (each arc's group is found by its state: bench::group)
    foreach type {timing internal_power} {
        set found {}
        foreach a [dict get $model arcs] {
            if {![catch {bench::group $L $model $a $type} g]} { lappend found [dict get $g s] }
        }
        foreach o [dict get $model outputs] {
            foreach t [lib::groups [lib::pin $L $cell $o] $type] {
                if {[dict get $t s] ni $found} {
                    lappend out "$o $type group [lib::attr $t related_pin ""] when '[lib::attr $t when ""]' is no arc's"
                }
            }
        }
    }
    return $out
}

# Checks {kind what liberty bench} of everything the simulation s covers.
proc checks {L cell model s vdd walk {order 1}} {
    set u [lib::units $L]
    set out {}
    set full [dict exists $s leak]      ;# the committed netlist, not a damaged one
    foreach a [dict get $model arcs] {
        set pin [dict get $a pin]
        set name [bench::arc_name $model $a]
        if {[dict exists $s stuck [bench::arc_tag $a]]} {
            lappend out [list stuck "$name: [dict get $s stuck [bench::arc_tag $a]]"]
            continue
        }
        set t [bench::group $L $model $a]
        set p [bench::group $L $model $a internal_power]
        set when [lib::attr $t when ""]
        if {$when ne ""} {
            set sdf [lib::attr $t sdf_cond ""]
            set side [lsearch -all -inline -not [dict get $model inputs] $pin]
            set same [expr {$sdf ne ""}]
            foreach st [bench::states $side] {
                if {$same && [lib::eval_sdf $sdf $st] != [lib::eval_bool $when $st]} { set same 0 }
            }
            lappend out [list exact "$name sdf_cond selects the state of its when" \
                             [expr {$same ? "same" : "'$sdf'"}] same]
        }
        set senses {}
        foreach pt $::points {
            set ref [reference $model $s $a $pt]
            if {![llength $ref]} continue
            lassign $ref f by
            lappend senses [dict get $f sense]
            foreach {e kind} $::timing_entries {
                set v [entry $L $t $e $pt $f [dict get $u time]]
                lappend out [list $kind "$name $e at [pt_id $pt]$by" $v [dict get $f $e]]
            }
            foreach {e edge} $::power_entries {
                set v [entry $L $p $e $pt $f [dict get $u energy]]
                set half [expr {[dict get $f load] * $vdd * $vdd / 2}]
                lappend out [list energy "$name $e at [pt_id $pt]$by" $v [expr {[dict get $f ${edge}_energy] - $half}]]
            }
        }
        if {[llength $senses]} {
            set sense [lsort -unique $senses]
            lappend out [list exact "$name timing_sense" [lib::attr $t timing_sense] \
                             [expr {[llength $sense] == 1 ? $sense : "non_unate"}]]
        }
        if {$walk ne ""} {
            lappend out [list exact "$name timing_type" [lib::attr $t timing_type] \
                             [sim_type $model $s {*}$walk $vdd [dict get $a out]]]
        }
    }
    if {$order} { lappend out {*}[order_checks $L $cell $model $s $u] }
    if {$full} {
        lappend out {*}[cap_checks $L $cell $model $s $u] {*}[leak_checks $L $cell $model $s $u $vdd] \
            {*}[limit_checks $L $cell $model $s $u] {*}[pin_checks $L $cell $model]
        lassign [bench::boundary $cell] w h
        lappend out [list area "area" [lib::attr [lib::cell $L $cell] area] [expr {$w * $h}]]
    }
    return $out
}

# A trim cell's per-code delays in the bench's order: wherever the bench puts
# code i more than the code_order margin slower than code j, so must the
# Liberty (codes exchanged or a code bit swapped fail here even when each
# entry alone is within tolerance).
proc order_checks {L cell model s u} {
    if {![llength [dict get $model code]]} { return {} }
    set out {}
    foreach pt $::points {
        foreach e {cell_rise cell_fall} {
            set b {}; set l {}
            foreach a [dict get $model arcs] {
                if {[dict get $a kind] ne "when" || ![dict exists $s arcs [bench::arc_tag $a] $pt]} continue
                set k [bench::code_of [dict get $model code] [lindex [dict get $a hold] 0]]
                set f [dict get $s arcs [bench::arc_tag $a] $pt]
                dict set b $k [dict get $f $e]
                dict set l $k [entry $L [bench::group $L $model $a] $e $pt $f [dict get $u time]]
            }
            set bad {}
            set n 0
            dict for {i bi} $b {
                dict for {j bj} $b {
                    if {$bi - $bj > [bench::order_margin $bi] } {
                        incr n
                        if {[dict get $l $i] <= [dict get $l $j]} {
                            lappend bad [format "code %d (bench %s) slower than code %d (bench %s) but liberty %s <= %s" \
                                $i [bench::fmt delay $bi] $j [bench::fmt delay $bj] [bench::fmt delay [dict get $l $i]] [bench::fmt delay [dict get $l $j]]]
                        }
                    }
                }
            }
            if {![dict size $b]} continue
            lappend out [list exact "code order of $e at [pt_id $pt] ($n pairs apart by more than the margin)" \
                             [expr {[llength $bad] ? [lindex $bad 0] : "kept"}] kept]
        }
    }
    return $out
}

# Every input's capacitance within tolerance of the range the bench measures
# over the states it runs (an arc's states, or the others all 0 and all 1).
proc cap_checks {L cell model s u} {
    set out {}
    set c [dict get $u cap]
    foreach pin [dict get $model inputs] {
        set fs [dict get $s caps $pin]
        set g [lib::pin $L $cell $pin]
        foreach {attr key} {capacitance mean rise_capacitance cin_rise fall_capacitance cin_fall} {
            set v [lib::attr $g $attr ""]
            if {$v eq "" && $attr ne "capacitance"} continue
            if {$v eq ""} { error "liberty: $pin has no capacitance" }
            set vals [lmap f $fs {
                expr {$key eq "mean" ? ([dict get $f cin_rise] + [dict get $f cin_fall]) / 2 : [dict get $f $key]}
            }]
            lappend out [list range "$pin $attr ([llength $vals] states)" [expr {$v * $c}] \
                             [list [tcl::mathfunc::min {*}$vals] [tcl::mathfunc::max {*}$vals]] capacitance]
        }
    }
    return $out
}

# Pin directions as the Verilog model says; an input's max_transition is the
# largest slew its arcs' tables hold; no input is a clock (combinational).
proc pin_checks {L cell model} {
    set out {}
    lassign [axes $L $cell $model] slews
    foreach pin [dict get $model inputs] {
        set g [lib::pin $L $cell $pin]
        lappend out [list exact "$pin direction" [lib::attr $g direction] input]
        set mt [lib::attr $g max_transition ""]
        if {$mt ne ""} {
            lappend out [list exact "$pin max_transition = largest table slew" \
                [format %.6g [expr {$mt * [dict get [lib::units $L] time]}]] [format %.6g [lindex $slews end]]]
        }
        lappend out [list exact "$pin clock" [lib::attr $g clock false] false]
    }
    foreach o [dict get $model outputs] {
        lappend out [list exact "$o direction" [lib::attr [lib::pin $L $cell $o] direction] output]
    }
    return $out
}

# Each output's limits: max_capacitance is the load of the table's last
# point, which the bench simulates with the largest slew; max_transition is
# the worst transition of that output the bench sees there, over its arcs.
proc limit_checks {L cell model s u} {
    set pt [lindex $::points end]
    set out {}
    foreach o [dict get $model outputs] {
        set worst 0
        set load 0
        foreach a [dict get $model arcs] {
            if {[dict get $a out] ne $o || ![dict exists $s arcs [bench::arc_tag $a] $pt]} continue
            set f [dict get $s arcs [bench::arc_tag $a] $pt]
            set worst [expr {max($worst, [dict get $f rise_transition], [dict get $f fall_transition])}]
            set load [dict get $f load]
        }
        set y [lib::pin $L $cell $o]
        lappend out [list capacitance "$o max_capacitance" [expr {[lib::attr $y max_capacitance] * [dict get $u cap]}] $load] \
            [list transition "$o max_transition" [expr {[lib::attr $y max_transition] * [dict get $u time]}] $worst]
    }
    return $out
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
proc leak_checks {L cell model s u vdd} {
    set out {}
    set g [lib::cell $L $cell]
    set inputs [dict get $model inputs]
    set all [bench::states $inputs]
    set seen {}
    foreach lp [lib::groups $g leakage_power] {
        set when [lib::attr $lp when]
        set st [lmap x $all { expr {[lib::eval_bool $when $x] ? $x : [continue]} }]
        if {[llength $st] != 1} { error "leakage_power when '$when' is not one state" }
        set st [lindex $st 0]
        lappend seen [bench::sid $st]
        lappend out [list leakage "leakage [bench::label $st]" \
                         [expr {[lib::attr $lp value] * [dict get $u leak]}] [dict get $s leak [bench::sid $st]]]
    }
    if {[lsort $seen] ne [lsort [lmap x $all {bench::sid $x}]]} {
        error "leakage_power states [lsort $seen], want all [llength $all] of [join $inputs {, }]"
    }
    set cl [lib::attr $g cell_leakage_power ""]
    if {$cl ne ""} {
        set m [expr {[tcl::mathop::+ {*}[dict values [dict get $s leak]]] / [llength $all]}]
        lappend out [list leakage "cell_leakage_power (mean of states)" [expr {$cl * [dict get $u leak]}] $m]
    }
    foreach o [dict get $model outputs] {
        set fn [lib::attr [lib::pin $L $cell $o] function]
        foreach st $all {
            lappend out [list exact "$o function $fn at [bench::label $st]" [lib::eval_bool $fn $st] \
                [bench::level [dict get $s dc [bench::sid $st] $o] $vdd]]
        }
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

# Run the checks; the gate's mismatch listing every miss (a figure past its
# tolerance says which), else the ok lines. walk: {samples
# vectors} of the function walk, or empty; order 0 leaves out the code order
# (the entries' own just-past copies judge the tolerance gate alone: a value
# within tolerance may well be out of order); order only: that gate alone.
proc gate {L cell model s vdd {walk ""} {header 1} {order 1}} {
    set ok {}
    set bad {}
    if {$order eq "only"} {
        set all [order_checks $L $cell $model $s [lib::units $L]]
    } else {
        set all [checks $L $cell $model $s $vdd $walk $order]
    }
    if {$header} {
        lappend all {*}[header_checks $L]
        foreach m [coverage $L $cell $model] { lappend bad $m }
    }
    foreach c $all {
        lassign $c kind what lv sv k2
        switch $kind {
            exact { set pass [expr {$lv eq $sv}]; set msg "$what: liberty $lv, bench $sv" }
            number { set pass [expr {$lv == $sv}]; set msg "$what: liberty $lv, spec $sv" }
            range {
                lassign $sv lo hi
                set pass [expr {[bench::within $k2 $lv $lo] || [bench::within $k2 $lv $hi] || ($lv >= $lo && $lv <= $hi)}]
                set msg "$what: liberty [bench::fmt $k2 $lv], bench [bench::fmt $k2 $lo] .. [bench::fmt $k2 $hi]"
                if {!$pass} { append msg ", [bench::limit $k2]" }
            }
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
