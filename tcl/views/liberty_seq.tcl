# The Liberty writer's parts for a sequential cell (info `ff`; the writer:
# tcl/views/liberty.tcl; the figures: tcl/char/seq.tcl, constraint.tcl):
# the ff group, input pin power, setup/hold and pulse width groups, and
# the header lines that say how they were measured. As the kit's
# sky130_fd_sc_hd flops: templates power_inputs_1, constraint_3_0_1,
# vio_3_3_1 (index_1 the clock's transition, index_2 the data's).

namespace eval fetsize::views {}

proc fetsize::views::seq_templates {} {
    set i1 [q [join [lmap x [D slews] {incr j1}] ", "]]
    set n [llength [D seq transitions]]
    set it [q [join [lmap x [D seq transitions] {incr j2}] ", "]]
    return [list "    power_lut_template (\"power_inputs_1\") \{" \
        "        variable_1 : \"input_transition_time\";" "        index_1($i1);" "    \}" \
        "    lu_table_template (\"constraint_${n}_0_1\") \{" \
        "        variable_1 : \"related_pin_transition\";" "        index_1($it);" "    \}" \
        "    lu_table_template (\"vio_${n}_${n}_1\") \{" \
        "        variable_1 : \"related_pin_transition\";" \
        "        variable_2 : \"constrained_pin_transition\";" \
        "        index_1($it);" "        index_2($it);" "    \}"]
}

# The header lines: the state, the constraints' criterion, pin power.
proc fetsize::views::method_seq {info r} {
    set c [::fetsize::char::clock_pin $info]
    set ff [dict get $info ff]
    set sq [D seq]
    set ld [lindex [D loads] [dict get $sq load]-1]
    set outs [join [lmap {o f} [::fetsize::char::outputs $info] { string cat "$o = $f" }] ", "]
    set samp [join [lmap {o f} [::fetsize::char::outputs $info] {
        if {![seq_follows $info $o]} continue
        string cat "$o = " [expr {[::fetsize::char::out_of_state $info $o 1] ? [dict get $ff next_state] : "!([dict get $ff next_state])"}]
    }] ", "]
    set L [list " * Sequential: ff ([join [dict get $ff state] {, }]) takes next_state [dict get $ff next_state] at each rising $c; $outs." \
        " * The element inverts and the flop samples its output: $samp as sampled." \
        " * Each operating point holds the state: the storage nodes of both latches tied to their" \
        " * levels by switches (1 ohm on, 1e15 ohm off; the master's only while $c is high), opened" \
        " * before an edge that must move them. $c->Q (rising_edge, non_unate as the kit writes it):" \
        " * $c rises with the data set long before so that Q rises, and so that it falls. Its" \
        " * internal_power is that edge's energy less C_load VDD^2 / 2 less $c's own rise_power at the" \
        " * same transition (a power tool adds the clock pin's to the arc's, as with the kit's flops)." \
        " * Setup, hold and minimum pulse width: bisection, [dict get $sq steps] steps per entry, the answer the" \
        " * passing end of the last interval." {*}[pre_lines $c] \
        " * Pass: Q ends at the value the edge must give (within" \
        " * [dict get $sq settle_pct] % of its rail, [dict get $sq end_after] ns past the limit) and its 50 % crossing comes at most" \
        " * [dict get $sq degrade] % later after $c's 50 % than the $c->Q of the table at the same $c transition" \
        " * (violation_delay_degrade_pct), every output loaded with [fmt $ld] pF. Times 50 % to 50 %." \
        " * setup_rising / hold_rising: index_1 $c's transition, index_2 the data's; rise_constraint" \
        " * the data rising. min_pulse_width: rise_constraint $c high, fall_constraint $c low, the" \
        " * larger over Q rising and falling; a pulse narrower than its own ramp (transition / 0.6)" \
        " * does not reach the rail, so a pulse that passes there gives the ramp." \
        " * Input pin power: $c's edges with the data steady (Q does not move), the mean over the data" \
        " * levels; $c's capacitance from the same edges. [join [::fetsize::char::data_pins $info] {, }] (when $c): its edge with $c" \
        " * high less the same edge with $c low, outputs at [fmt [lindex [D loads] 0]] pF: the arcs from it are" \
        " * measured with $c low, so this is what $c high changes (the master closed)." \
        " * Leakage: the states of the inputs and of the stored state (as Q shows it)."]
    return $L
}

# The header's lines on the pre-cycle of the constraint trials
# (tech/liberty.tcl seq pre; tcl/char/seq.tcl precondition).
proc fetsize::views::pre_lines {c} {
    set p [D seq pre]
    set names {setup setup_rising hold hold_rising high "min_pulse_width high" low "min_pulse_width low"}
    set ks [lmap {k n} $names { if {![dict exists $p wait $k]} continue; format "%s %g" $n [dict get $p wait $k] }]
    if {![llength $ks]} { return [list " * Each trial starts from the operating point, the switches opened before its edge."] }
    list " * Constraint trials are preconditioned by one clock cycle, as a flop in use: $c high and" \
        " * then low [format %g [dict get $p phase]] ns each (edges of transition [format %g [dict get $p slew]] ns), the switches opened before it," \
        " * the data at the level of the state it keeps (a hold trial's and a pulse's then moved, $c" \
        " * still high, to the level the trial starts from). The trials so preconditioned and the" \
        " * wait (ns) from the cycle to their own stimulus:" " * [join $ks {, }]." \
        " * The $c->Q reference needs none: with the data set long before, a cycle moves it by at" \
        " * most 0.5 ps."
}

# The ff group, after cell_leakage_power as the kit's.
proc fetsize::views::ff_group {info} {
    set ff [dict get $info ff]
    lassign [dict get $ff state] s sn
    return [list "        ff ([q $s],[q $sn]) \{" \
        "            clocked_on : [q [dict get $ff clocked_on]];" \
        "            next_state : [q [dict get $ff next_state]];" "        \}"]
}

# A 1-D table over the slews (power_inputs_1).
proc fetsize::views::table1 {ind name template index vals} {
    list "$ind$name ([q $template]) \{" "$ind    index_1([indices $index]);" \
        "$ind    values([indices $vals]);" "$ind\}"
}

# An input pin's internal_power group, {} when it has none.
proc fetsize::views::pin_power_group {r pin} {
    if {![dict exists $r pin_power $pin]} { return {} }
    set p [dict get $r pin_power $pin]
    set ind "                "
    set L [list "            internal_power () \{"]
    lappend L {*}[table1 $ind fall_power power_inputs_1 [D slews] [dict get $p fall_power]]
    lappend L {*}[table1 $ind rise_power power_inputs_1 [D slews] [dict get $p rise_power]]
    if {[dict exists $p when]} { lappend L "                when : [q [dict get $p when]];" }
    lappend L "            \}"
    return $L
}

# An input pin's constraint timing groups (setup/hold of a data input,
# the clock's min_pulse_width), in the info's order.
proc fetsize::views::constraint_groups {r pin} {
    set ind "                "
    set ts [D seq transitions]
    set n [llength $ts]
    set deg [D seq degrade]
    set L {}
    foreach con [dict get $r constraints] {
        if {[dict get $con pin] ne $pin} continue
        set t [dict get $con tables]
        lappend L "            timing () \{"
        set mpw [expr {[dict get $con type] eq "min_pulse_width"}]
        foreach tab {fall_constraint rise_constraint} {
            if {$tab eq "rise_constraint"} { lappend L "                related_pin : [q [dict get $con related]];" }
            if {$mpw} {
                lappend L {*}[table1 $ind $tab constraint_${n}_0_1 $ts [dict get $t $tab]]
            } else {
                lappend L "$ind$tab ([q vio_${n}_${n}_1]) \{" "$ind    index_1([indices $ts]);" \
                    "$ind    index_2([indices $ts]);" \
                    "$ind    values([join [lmap row [dict get $t $tab] { indices $row }] ", \\\n$ind        "]);" "$ind\}"
            }
        }
        lappend L "                timing_type : [q [dict get $con type]];" \
            "                violation_delay_degrade_pct : [fmt $deg];" "            \}"
    }
    return $L
}
