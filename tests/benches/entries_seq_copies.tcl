# Test 52's copies of a sequential cell's Liberty (tests/02_cells/52_liberty_entries.tcl,
# after entries_seq.tcl): entries just past their tolerance on each side,
# and planted faults (a factor of 2, swapped edges and senses, a clock's
# arc on the falling edge, a wrong next_state, pulse widths halved or
# swapped, min for max), each judged by seq_gate, each with the miss that
# gate must say (a glob on the entry it names; tests/judge.tcl).

# --- copies ---------------------------------------------------------------------------

# Copies with one entry just past its tolerance on each side (fail) and
# just inside (pass): the clock's arc's cell_rise and rise_power at the
# damage point, the clock's rise_power at the first slew, the pulse width
# high at the first searched slew, the leakiest state. name -> {text must why}.
proc seq_just_past {L cell model s vdd} {
    set u [lib::units $L]
    set clk [dict get $model ff clock]
    set a [lindex [bench::arcs_of $model $clk edge] 0]
    set pt $::dmg_point
    set f [dict get $s arcs [bench::arc_tag $a] $pt]
    lassign $pt i j
    set items {}
    set t [bench::group $L $model $a]
    set p [bench::group $L $model $a internal_power]
    set ca [bench::arc_name $model $a]
    lappend items delay "$ca cell_rise at [pt_id $pt]" [list lib::patch_entry $L [lib::table $L $t cell_rise] $i $j] [dict get $f cell_rise] [dict get $u time] 0
    # the arc's entry judged with the clock pin's beside it (lib_arc_energy):
    # the values just past are of the sum, the entry the sum less that part
    set part [expr {[lindex [lib_arc_energy $L $cell $model $a $p rise_power $pt $f] 0] - [entry $L $p rise_power $pt $f [dict get $u energy]]}]
    lappend items energy "$ca rise_power[lindex [lib_arc_energy $L $cell $model $a $p rise_power $pt $f] 1] at [pt_id $pt]" \
        [list lib::patch_entry $L [lib::table $L $p rise_power] $i $j] [arc_energy $f rise $vdd] [dict get $u energy] $part
    set f0 [dict get $s arcs [bench::arc_tag $a] [list 0 0]]
    set tb [lib::table1 $L [pin_power_of $L $cell $clk] rise_power]
    lappend items energy "$clk rise_power (the output steady) at [bench::fmt transition [dict get $f0 slew]]" \
        [list lib::patch_table1 $L $tb] [dict get $f0 clk_rise_energy] [dict get $u energy] 0
    set k [lindex [dict keys [dict get $s mpw high]] 0]
    set g [bench::constraint_group $L $cell $clk min_pulse_width]
    set tb [lib::ctable $L $g rise_constraint]
    lappend items delay "$clk min_pulse_width high (rise_constraint) at [bench::fmt transition [lindex [dict get $tb rel] $k]]" [list lib::patch_centry $L $tb $k 0] [dict get $s mpw high $k] [dict get $u time] 0
    set out {}
    foreach {kind what patch sim unit part} $items {
        foreach v [bench::just_past $kind $sim] must {fail fail pass pass} side {hi lo hi lo} {
            set x [expr {($v - $part) / $unit}]
            set text [expr {[lindex $patch 0] eq "lib::patch_table1"
                ? [{*}$patch [list apply {{v x} {format %.10g $v}} $x] 0]
                : [{*}$patch [list apply {{v x} {format %.10g $v}} $x]]}]
            dict set out "$what just [expr {$must eq "fail" ? "past" : "inside"}] $side ([bench::fmt $kind $v], bench [bench::fmt $kind $sim])" \
                [list $text $must "[judge::lit $what]*: *, past the $kind tolerance*"]
        }
    }
    return $out
}

# Planted faults, each must be caught: name -> {text why}, why the miss
# seq_gate must say (a glob on the entry it names).
proc seq_planted {L cell model s} {
    set out {}
    set clk [dict get $model ff clock]
    set ca [lindex [bench::arcs_of $model $clk edge] 0]
    set cn [bench::arc_name $model $ca]
    set t [bench::group $L $model $ca]
    set p [bench::group $L $model $ca internal_power]
    set past {{what kind} { return "[judge::lit $what]*: *, past the $kind tolerance*" }}
    foreach e {cell_rise cell_fall rise_transition fall_transition} {
        set k [expr {[string match cell_* $e] ? "delay" : "transition"}]
        dict set out "$cn $e x2" [list [scale_table $L $t $e 2] [apply $past "$cn $e at " $k]]
        dict set out "$cn $e x0.5" [list [scale_table $L $t $e 0.5] [apply $past "$cn $e at " $k]]
    }
    dict set out "$cn rise_power x2" [list [scale_table $L $p rise_power 2] [apply $past "$cn rise_power" energy]]
    dict set out "$cn cell_rise and cell_fall swapped" [list [swap_tables $L $t cell_rise cell_fall] [apply $past "$cn cell_" delay]]
    dict set out "$cn rise_power and fall_power swapped" [list [swap_tables $L $p rise_power fall_power] [apply $past "$cn " energy]]
    dict set out "$cn timing_type falling_edge" [list [lib::patch_attr $L $t timing_type falling_edge] "[judge::lit "$cn timing_type"]: liberty falling_edge, bench rising_edge"]
    foreach a [dict get $model arcs] {
        if {[dict get $a kind] eq "edge"} continue
        set ta [bench::group $L $model $a]
        set name [bench::arc_name $model $a]
        dict set out "$name cell_fall x0.5" [list [scale_table $L $ta cell_fall 0.5] [apply $past "$name cell_fall at " delay]]
        set sense [lib::attr $ta timing_sense]
        set to [expr {$sense eq "positive_unate" ? "negative_unate" : "positive_unate"}]
        dict set out "$name timing_sense swapped" [list [lib::patch_attr $L $ta timing_sense $to] "[judge::lit "$name timing_sense"]: liberty $to, bench *"]
        dict set out "$name timing_type rising_edge" [list [lib::patch_attr $L $ta timing_type rising_edge] "[judge::lit "$name timing_type"]: liberty rising_edge, bench combinational"]
    }
    set ff [lindex [lib::groups [lib::cell $L $cell] ff] 0]
    set nx [lib::attr $ff next_state]
    dict set out "ff next_state !($nx)" [list [lib::patch_attr $L $ff next_state "!($nx)"] "[judge::lit $cn]: the output's edge on a capture as the ff's next_state says: *"]
    set g [pin_power_of $L $cell $clk]
    dict set out "$clk rise_power x2" [list [lib::patch_table1 $L [lib::table1 $L $g rise_power] {apply {{x} {expr {$x * 2}}}}] \
                                           [apply $past "$clk rise_power (the output steady) at " energy]]
    foreach p [dict get $model ff data] {
        set gd [pin_power_of $L $cell $p]
        dict set out "$p rise_power (when $clk) x2" [list [lib::patch_table1 $L [lib::table1 $L $gd rise_power] {apply {{x} {expr {$x * 2}}}}] \
                                                         [apply $past "$p rise_power (when $clk: " energy]]
        set dp [lib::pin $L $cell $p]
        dict set out "$p capacitance x0.5" [list [lib::patch_attr $L $dp capacitance [expr {[lib::attr $dp capacitance] * 0.5}]] \
                                                [apply $past "$p capacitance" capacitance]]
    }
    set cp [lib::pin $L $cell $clk]
    dict set out "$clk capacitance x2" [list [lib::patch_attr $L $cp capacitance [expr {[lib::attr $cp capacitance] * 2}]] \
                                            [apply $past "$clk capacitance" capacitance]]
    set gm [bench::constraint_group $L $cell $clk min_pulse_width]
    dict set out "$clk min_pulse_width high halved" [list [lib::patch_ctable $L [lib::ctable $L $gm rise_constraint] {apply {{x} {expr {$x * 0.5}}}}] \
                                                         [apply $past "$clk min_pulse_width high " delay]]
    dict set out "$clk min_pulse_width low x2" [list [lib::patch_ctable $L [lib::ctable $L $gm fall_constraint] {apply {{x} {expr {$x * 2}}}}] \
                                                    [apply $past "$clk min_pulse_width low " delay]]
    set lps [lib::groups [lib::cell $L $cell] leakage_power]
    set lp [lindex $lps 0]
    dict set out "leakage [lib::attr $lp when] x2" [list [lib::patch_attr $L $lp value [expr {[lib::attr $lp value] * 2}]] \
                                                        [apply $past "leakage [lib::attr $lp when]" leakage]]
    set vals [lmap x $lps {lib::attr $x value}]
    set lo [tcl::mathfunc::min {*}[dict values [dict get $s leak]]]
    set hi [tcl::mathfunc::max {*}[dict values [dict get $s leak]]]
    if {![bench::within leakage $hi $lo]} {
        set text [dict get $L text]
        for {set k 0} {$k < [llength $vals]} {incr k} {
            set L2 [lib::from_text $text]
            set text [lib::patch_attr $L2 [lindex [lib::groups [lib::cell $L2 $cell] leakage_power] $k] value [tcl::mathfunc::min {*}$vals]]
        }
        dict set out "min for max: every state's leakage given the minimum" [list $text [apply $past "leakage " leakage]]
    }
    dict set out "area x2" [list [lib::patch_attr $L [lib::cell $L $cell] area [expr {[lib::attr [lib::cell $L $cell] area] * 2}]] \
                                [apply $past area area]]
    set q [lib::pin $L $cell [dict get $ca out]]
    dict set out "[dict get $ca out] max_capacitance x2" [list [lib::patch_attr $L $q max_capacitance [expr {[lib::attr $q max_capacitance] * 2}]] \
                                                              [apply $past "[dict get $ca out] max_capacitance" capacitance]]
    return $out
}
