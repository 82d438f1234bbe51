# Test 52's copies of a sequential cell's Liberty (tests/02_cells/52_liberty_entries.tcl,
# after entries_seq.tcl): entries just past their tolerance on each side,
# and planted faults (a factor of 2, swapped edges and senses, a clock's
# arc on the falling edge, a wrong next_state, pulse widths halved or
# swapped, min for max), each judged by seq_gate.

# --- copies ---------------------------------------------------------------------------

# Copies with one entry just past its tolerance on each side (fail) and
# just inside (pass): the clock's arc's cell_rise and rise_power at the
# damage point, the clock's rise_power at the first slew, the pulse width
# high at the first searched slew, the leakiest state. name -> {text must}.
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
    lappend items delay "CLK->Q cell_rise at [pt_id $pt]" [list lib::patch_entry $L [lib::table $L $t cell_rise] $i $j] [dict get $f cell_rise] [dict get $u time] 0
    # the arc's entry judged with the clock pin's beside it (lib_arc_energy):
    # the values just past are of the sum, the entry the sum less that part
    set part [expr {[lindex [lib_arc_energy $L $cell $model $a $p rise_power $pt $f] 0] - [entry $L $p rise_power $pt $f [dict get $u energy]]}]
    lappend items energy "CLK->Q rise_power[lindex [lib_arc_energy $L $cell $model $a $p rise_power $pt $f] 1] at [pt_id $pt]" \
        [list lib::patch_entry $L [lib::table $L $p rise_power] $i $j] [arc_energy $f rise $vdd] [dict get $u energy] $part
    set f0 [dict get $s arcs [bench::arc_tag $a] [list 0 0]]
    set tb [lib::table1 $L [pin_power_of $L $cell $clk] rise_power]
    lappend items energy "$clk rise_power at [bench::fmt transition [dict get $f0 slew]]" \
        [list lib::patch_table1 $L $tb] [dict get $f0 clk_rise_energy] [dict get $u energy] 0
    set k [lindex [dict keys [dict get $s mpw high]] 0]
    set g [bench::constraint_group $L $cell $clk min_pulse_width]
    lappend items delay "$clk min_pulse_width high at index [expr {$k + 1}]" [list lib::patch_centry $L [lib::ctable $L $g rise_constraint] $k 0] [dict get $s mpw high $k] [dict get $u time] 0
    set out {}
    foreach {kind what patch sim unit part} $items {
        foreach v [bench::just_past $kind $sim] must {fail fail pass pass} side {hi lo hi lo} {
            set x [expr {($v - $part) / $unit}]
            set text [expr {[lindex $patch 0] eq "lib::patch_table1"
                ? [{*}$patch [list apply {{v x} {format %.10g $v}} $x] 0]
                : [{*}$patch [list apply {{v x} {format %.10g $v}} $x]]}]
            dict set out "$what just [expr {$must eq "fail" ? "past" : "inside"}] $side ([bench::fmt $kind $v], bench [bench::fmt $kind $sim])" [list $text $must]
        }
    }
    return $out
}

# Planted faults, each must be caught: name -> text.
proc seq_planted {L cell model s} {
    set out {}
    set clk [dict get $model ff clock]
    set ca [lindex [bench::arcs_of $model $clk edge] 0]
    set t [bench::group $L $model $ca]
    set p [bench::group $L $model $ca internal_power]
    foreach e {cell_rise cell_fall rise_transition fall_transition} {
        dict set out "CLK->Q $e x2" [scale_table $L $t $e 2]
        dict set out "CLK->Q $e x0.5" [scale_table $L $t $e 0.5]
    }
    dict set out "CLK->Q rise_power x2" [scale_table $L $p rise_power 2]
    dict set out "CLK->Q cell_rise and cell_fall swapped" [swap_tables $L $t cell_rise cell_fall]
    dict set out "CLK->Q rise_power and fall_power swapped" [swap_tables $L $p rise_power fall_power]
    dict set out "CLK->Q timing_type falling_edge" [lib::patch_attr $L $t timing_type falling_edge]
    foreach a [dict get $model arcs] {
        if {[dict get $a kind] eq "edge"} continue
        set ta [bench::group $L $model $a]
        set name [bench::arc_name $model $a]
        dict set out "$name cell_fall x0.5" [scale_table $L $ta cell_fall 0.5]
        set sense [lib::attr $ta timing_sense]
        dict set out "$name timing_sense swapped" [lib::patch_attr $L $ta timing_sense [expr {$sense eq "positive_unate" ? "negative_unate" : "positive_unate"}]]
        dict set out "$name timing_type rising_edge" [lib::patch_attr $L $ta timing_type rising_edge]
    }
    set ff [lindex [lib::groups [lib::cell $L $cell] ff] 0]
    set nx [lib::attr $ff next_state]
    dict set out "ff next_state !($nx)" [lib::patch_attr $L $ff next_state "!($nx)"]
    set g [pin_power_of $L $cell $clk]
    dict set out "$clk rise_power x2" [lib::patch_table1 $L [lib::table1 $L $g rise_power] {apply {{x} {expr {$x * 2}}}}]
    foreach p [dict get $model ff data] {
        set gd [pin_power_of $L $cell $p]
        dict set out "$p rise_power (when $clk) x2" [lib::patch_table1 $L [lib::table1 $L $gd rise_power] {apply {{x} {expr {$x * 2}}}}]
        set dp [lib::pin $L $cell $p]
        dict set out "$p capacitance x0.5" [lib::patch_attr $L $dp capacitance [expr {[lib::attr $dp capacitance] * 0.5}]]
    }
    set cp [lib::pin $L $cell $clk]
    dict set out "$clk capacitance x2" [lib::patch_attr $L $cp capacitance [expr {[lib::attr $cp capacitance] * 2}]]
    set gm [bench::constraint_group $L $cell $clk min_pulse_width]
    dict set out "$clk min_pulse_width high halved" [lib::patch_ctable $L [lib::ctable $L $gm rise_constraint] {apply {{x} {expr {$x * 0.5}}}}]
    dict set out "$clk min_pulse_width low x2" [lib::patch_ctable $L [lib::ctable $L $gm fall_constraint] {apply {{x} {expr {$x * 2}}}}]
    set lps [lib::groups [lib::cell $L $cell] leakage_power]
    set lp [lindex $lps 0]
    dict set out "leakage [lib::attr $lp when] x2" [lib::patch_attr $L $lp value [expr {[lib::attr $lp value] * 2}]]
    set vals [lmap x $lps {lib::attr $x value}]
    set lo [tcl::mathfunc::min {*}[dict values [dict get $s leak]]]
    set hi [tcl::mathfunc::max {*}[dict values [dict get $s leak]]]
    if {![bench::within leakage $hi $lo]} {
        set text [dict get $L text]
        for {set k 0} {$k < [llength $vals]} {incr k} {
            set L2 [lib::from_text $text]
            set text [lib::patch_attr $L2 [lindex [lib::groups [lib::cell $L2 $cell] leakage_power] $k] value [tcl::mathfunc::min {*}$vals]]
        }
        dict set out "min for max: every state's leakage given the minimum" $text
    }
    dict set out "area x2" [lib::patch_attr $L [lib::cell $L $cell] area [expr {[lib::attr [lib::cell $L $cell] area] * 2}]]
    set q [lib::pin $L $cell [dict get $ca out]]
    dict set out "[dict get $ca out] max_capacitance x2" [lib::patch_attr $L $q max_capacitance [expr {[lib::attr $q max_capacitance] * 2}]]
    return $out
}
