# Test 52's copies of a Liberty (tests/02_cells/52_liberty_entries.tcl):
# entries just past their tolerance on each side, and planted faults (a
# factor of 2, swapped edges and senses, min for max, exchanged arcs, codes
# and whens), each judged by the gate of entries.tcl, each with the miss
# that gate must say (a glob, tests/judge.tcl): the entry it changed, past
# its tolerance. Sourced by the test after entries.tcl.

# The measured arc judged by just-past copies: the first non-default arc.
proc first_arc {model} {
    foreach a [dict get $model arcs] { if {[dict get $a kind] ne "default"} { return $a } }
}

# Copies with one entry of the first arc at the damage point (or leakage /
# capacitance) set to the just-past values around the bench figure:
# name -> {text must why}.
proc just_past_copies {L cell model s vdd} {
    set u [lib::units $L]
    set pt $::dmg_point
    set a [first_arc $model]
    set name [bench::arc_name $model $a]
    set f [dict get $s arcs [bench::arc_tag $a] $pt]
    set out {}
    set t [bench::group $L $model $a]
    set p [bench::group $L $model $a internal_power]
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
            dict set out "$name $e at [pt_id $pt] just [expr {$must eq "fail" ? "past" : "inside"}] $side ([bench::fmt $kind $v], bench [bench::fmt $kind $sim])" \
                [list $text $must "[judge::lit "$name $e at [pt_id $pt]"]: *, past the $kind tolerance*"]
        }
    }
    # Leakage of the leakiest state; the capacitance of the first arc's pin
    # (a single state's, as the cap point of that arc).
    set leak [dict get $s leak]
    set top [lindex [lsort -stride 2 -index 1 -real -decreasing $leak] 0]
    foreach lp [lib::groups [lib::cell $L $cell] leakage_power] {
        set st [lmap x [bench::states [dict get $model inputs]] { expr {[lib::eval_bool [lib::attr $lp when] $x] ? $x : [continue]} }]
        if {[bench::sid [lindex $st 0]] eq $top} { set g $lp; set lst [lindex $st 0] }
    }
    set caps [lmap f [dict get $s caps [dict get $a pin]] {expr {([dict get $f cin_rise] + [dict get $f cin_fall]) / 2}}]
    set items [list leakage "leakage [bench::label $lst]" $g value [dict get $leak $top] [dict get $u leak]]
    # (the gate names a pin's capacitance "A capacitance (2 states)")
    if {[llength $caps] == 1} {
        lappend items capacitance "[dict get $a pin] capacitance" [lib::pin $L $cell [dict get $a pin]] capacitance [lindex $caps 0] [dict get $u cap]
    } else {
        # a range: just past above its top and below its bottom
        lappend items caprange "[dict get $a pin] capacitance" [lib::pin $L $cell [dict get $a pin]] capacitance \
            [list [tcl::mathfunc::min {*}$caps] [tcl::mathfunc::max {*}$caps]] [dict get $u cap]
    }
    foreach {kind what grp attr sim unit} $items {
        if {$kind eq "caprange"} {
            lassign $sim lo hi
            lassign [bench::just_past capacitance $hi] fhi - phi -
            lassign [bench::just_past capacitance $lo] - flo - plo
            set vals [list $fhi $flo $phi $plo]
            set kind capacitance
            set sim "$lo .. $hi"
            set shown "[bench::fmt capacitance $lo] .. [bench::fmt capacitance $hi]"
        } else {
            set vals [bench::just_past $kind $sim]
            set shown [bench::fmt $kind $sim]
        }
        foreach v $vals must {fail fail pass pass} side {hi lo hi lo} {
            set text [lib::patch_attr $L $grp $attr [format %.10g [expr {$v / $unit}]]]
            dict set out "$what just [expr {$must eq "fail" ? "past" : "inside"}] $side ([bench::fmt $kind $v], bench $shown)" \
                [list $text $must "[judge::lit $what][expr {$kind eq "capacitance" ? " (*" : ""}]: *, past the $kind tolerance*"]
        }
    }
    return $out
}

# The code order gate's limit: of the pairs of codes the bench sets apart by
# more than the margin at the damage point, the closest; its slower code's
# cell_rise set just below the faster code's fails, just above passes.
proc order_copies {L cell model s} {
    if {![llength [dict get $model code]]} { return {} }
    set u [lib::units $L]
    set pt $::dmg_point
    set best {}
    foreach a [bench::arcs_of $model [dict get [first_arc $model] pin] when] {
        foreach b [bench::arcs_of $model [dict get $a pin] when [dict get $a out]] {
            set da [dict get $s arcs [bench::arc_tag $a] $pt cell_rise]
            set db [dict get $s arcs [bench::arc_tag $b] $pt cell_rise]
            if {$da - $db > [bench::order_margin $da] && ($best eq "" || $da - $db < [lindex $best 0])} {
                set best [list [expr {$da - $db}] $a $b]
            }
        }
    }
    lassign $best gap a b
    set ta [bench::group $L $model $a]
    set lb [entry $L [bench::group $L $model $b] cell_rise $pt \
                [dict get $s arcs [bench::arc_tag $b] $pt] [dict get $u time]]
    set out {}
    lassign $pt i j
    foreach k {0.9999 1.0001} must {fail pass} {
        set v [expr {$lb * $k}]
        set text [lib::patch_entry $L [lib::table $L $ta cell_rise] $i $j [list apply {{v x} {format %.10g $v}} [expr {$v / [dict get $u time]}]]]
        dict set out "[bench::arc_name $model $a] cell_rise at [pt_id $pt] just [expr {$must eq "fail" ? "below" : "above"}] [bench::arc_name $model $b]'s ([bench::fmt delay $v]; bench gap [bench::fmt delay $gap], the closest pair past the margin)" \
            [list $text $must "code order of cell_rise at [pt_id $pt] *: liberty code *"]
    }
    return $out
}

# The measured arcs, slowest and fastest by the bench's mean delay at the
# damage point.
proc extremes {model s} {
    set l {}
    foreach a [dict get $model arcs] {
        if {[dict get $a kind] eq "default"} continue
        set f [dict get $s arcs [bench::arc_tag $a] $::dmg_point]
        lappend l [list [expr {[dict get $f cell_rise] + [dict get $f cell_fall]}] $a]
    }
    set l [lsort -real -index 0 $l]
    list [lindex $l end 1] [lindex $l 0 1]
}

# The fastest measured arc (the bench's mean delay at the damage point) that
# is not one of default group d's states' arcs; the fastest of those when
# every arc is (a trim cell's per-code groups).
proc fastest_besides {model s d} {
    set best {}
    foreach a [dict get $model arcs] {
        if {[dict get $a kind] eq "default"} continue
        set own [expr {[dict get $a pin] eq [dict get $d pin] && [dict get $a out] eq [dict get $d out]
                       && [lindex [dict get $a hold] 0] in [dict get $d hold]}]
        set f [dict get $s arcs [bench::arc_tag $a] $::dmg_point]
        set key [list $own [expr {[dict get $f cell_rise] + [dict get $f cell_fall]}]]
        if {$best eq "" || [lindex $key 0] < [lindex $best 0]
            || ([lindex $key 0] == [lindex $best 0] && [lindex $key 1] < [lindex $best 1])} {
            set best [list {*}$key $a]
        }
    }
    lindex $best 2
}

# Text with each given table of group (of arc b) replaced by the same table
# of arc a; copies chained through re-parsing (spans move).
proc copy_tables {text cell model a b entries {type timing}} {
    foreach e $entries {
        set L2 [lib::from_text $text]
        set ga [bench::group $L2 $model $a $type]
        set gb [bench::group $L2 $model $b $type]
        set text [lib::patch_table $L2 [lib::table $L2 $gb $e] [dict get [lib::table $L2 $ga $e] values]]
    }
    return $text
}

# Text with the tables of arcs a and b exchanged (all, or the given ones:
# type -> entries).
proc exchange {text cell model a b {tables {timing {cell_rise cell_fall rise_transition fall_transition}
                                             internal_power {rise_power fall_power}}}} {
    set orig [lib::from_text $text]
    dict for {type es} $tables { set text [copy_tables $text $cell $model $a $b $es $type] }
    # b's original tables into a
    foreach {type es} $tables {
        foreach e $es {
            set L2 [lib::from_text $text]
            set vb [dict get [lib::table $orig [bench::group $orig $model $b $type] $e] values]
            set text [lib::patch_table $L2 [lib::table $L2 [bench::group $L2 $model $a $type] $e] $vb]
        }
    }
    return $text
}

# Planted faults, each must be caught: name -> {text why}, why the miss the
# gate must say (a glob on the entry it names).
proc planted {L cell model s} {
    set out {}
    set a [first_arc $model]
    set name [bench::arc_name $model $a]
    set t [bench::group $L $model $a]
    set p [bench::group $L $model $a internal_power]
    foreach e {cell_rise cell_fall rise_transition fall_transition} {
        dict set out "$name $e x2" [list [scale_table $L $t $e 2] "[judge::lit "$name $e at "]*, past the * tolerance*"]
        dict set out "$name $e x0.5" [list [scale_table $L $t $e 0.5] "[judge::lit "$name $e at "]*, past the * tolerance*"]
    }
    foreach e {rise_power fall_power} {
        dict set out "$name $e x2" [list [scale_table $L $p $e 2] "[judge::lit "$name $e at "]*, past the energy tolerance*"]
        dict set out "$name $e x0.5" [list [scale_table $L $p $e 0.5] "[judge::lit "$name $e at "]*, past the energy tolerance*"]
    }
    foreach lp [lrange [lib::groups [lib::cell $L $cell] leakage_power] 0 3] {
        set w [lib::attr $lp when]
        # the gate names the state its when selects
        set st [lindex [lmap x [bench::states [dict get $model inputs]] { expr {[lib::eval_bool $w $x] ? $x : [continue]} }] 0]
        set why "[judge::lit "leakage [bench::label $st]"]: *, past the leakage tolerance*"
        dict set out "leakage $w x2" [list [lib::patch_attr $L $lp value [expr {[lib::attr $lp value] * 2}]] $why]
        dict set out "leakage $w x0.5" [list [lib::patch_attr $L $lp value [expr {[lib::attr $lp value] * 0.5}]] $why]
    }
    foreach pin [dict get $model inputs] {
        set g [lib::pin $L $cell $pin]
        set why "[judge::lit "$pin capacitance ("]*: *, past the capacitance tolerance*"
        dict set out "$pin capacitance x2" [list [lib::patch_attr $L $g capacitance [expr {[lib::attr $g capacitance] * 2}]] $why]
        dict set out "$pin capacitance x0.5" [list [lib::patch_attr $L $g capacitance [expr {[lib::attr $g capacitance] * 0.5}]] $why]
    }
    foreach y [dict get $model outputs] {
        set yp [lib::pin $L $cell $y]
        dict set out "$y max_capacitance x2" [list [lib::patch_attr $L $yp max_capacitance [expr {[lib::attr $yp max_capacitance] * 2}]] \
                                                 "[judge::lit "$y max_capacitance"]: *, past the capacitance tolerance*"]
        dict set out "$y max_transition x0.5" [list [lib::patch_attr $L $yp max_transition [expr {[lib::attr $yp max_transition] * 0.5}]] \
                                                   "[judge::lit "$y max_transition"]: *, past the transition tolerance*"]
    }
    dict set out "area x2" [list [lib::patch_attr $L [lib::cell $L $cell] area [expr {[lib::attr [lib::cell $L $cell] area] * 2}]] \
                                "area: *, past the area tolerance*"]
    # Swapped edges.
    dict set out "$name cell_rise and cell_fall swapped" [list [swap_tables $L $t cell_rise cell_fall] "[judge::lit $name] cell_* at *, past the delay tolerance*"]
    dict set out "$name rise/fall_transition swapped" [list [swap_tables $L $t rise_transition fall_transition] "[judge::lit $name] *_transition at *, past the transition tolerance*"]
    dict set out "$name rise/fall_power swapped" [list [swap_tables $L $p rise_power fall_power] "[judge::lit $name] *_power at *, past the energy tolerance*"]
    # Swapped sense (the first arc of each output and sense) and type, a
    # wrong function (each output's), two outputs' functions exchanged.
    set seen {}
    foreach b [dict get $model arcs] {
        if {[dict get $b kind] eq "default"} continue
        set tb [bench::group $L $model $b]
        set sense [lib::attr $tb timing_sense]
        if {[list [dict get $b out] $sense] in $seen} continue
        lappend seen [list [dict get $b out] $sense]
        set to [expr {$sense eq "positive_unate" ? "negative_unate" : "positive_unate"}]
        dict set out "[bench::arc_name $model $b] timing_sense $to" [list [lib::patch_attr $L $tb timing_sense $to] "[judge::lit "[bench::arc_name $model $b] timing_sense"]: liberty $to, bench *"]
    }
    dict set out "$name timing_type rising_edge" [list [lib::patch_attr $L $t timing_type rising_edge] "[judge::lit "$name timing_type"]: liberty rising_edge, bench *"]
    foreach y [dict get $model outputs] {
        set fn [lib::attr [lib::pin $L $cell $y] function]
        dict set out "$y function !($fn)" [list [lib::patch_attr $L [lib::pin $L $cell $y] function "!($fn)"] "[judge::lit "$y function !($fn) at "]*"]
    }
    if {[llength [dict get $model outputs]] > 1} {
        lassign [dict get $model outputs] y1 y2
        set f1 [lib::attr [lib::pin $L $cell $y1] function]
        set f2 [lib::attr [lib::pin $L $cell $y2] function]
        set L2 [lib::from_text [lib::patch_attr $L [lib::pin $L $cell $y2] function $f1]]
        dict set out "functions of $y1 and $y2 exchanged" [list [lib::patch_attr $L2 [lib::pin $L2 $cell $y1] function $f2] "[judge::lit "$y1 function $f2 at "]*"]
    }
    # Two conditional groups of one pin and output (no code bus: a trim
    # cell's are judged by its code bits below) with their when and
    # sdf_cond exchanged: each state then reads the other's tables and sense.
    if {![llength [dict get $model code]]} {
        set done {}
        foreach b [dict get $model arcs] {
            set key [list [dict get $b pin] [dict get $b out]]
            set pair [bench::arcs_of $model {*}[lreplace $key 1 0 when]]
            if {[llength $pair] < 2 || $key in $done} continue
            lappend done $key
            dict set out "whens of [join [lmap x [lrange $pair 0 1] {bench::arc_name $model $x}] { and }] exchanged" \
                [list [exchange_when $L $model {*}[lrange $pair 0 1]] "[judge::lit [bench::arc_name $model [lindex $pair 0]]] *"]
        }
    }
    # Min for max: the slowest arc given the fastest arc's delays; a default
    # group given the fastest arc's tables.
    lassign [extremes $model $s] slow fast
    dict set out "min for max: [bench::arc_name $model $slow] delays given [bench::arc_name $model $fast]'s" \
        [list [copy_tables [dict get $L text] $cell $model $fast $slow {cell_rise cell_fall}] "[judge::lit [bench::arc_name $model $slow]] cell_* at *, past the delay tolerance*"]
    # (the fastest arc not among the default's own states: a pin pair with
    # one conditional group has a default equal to it)
    foreach d [lmap x [dict get $model arcs] {expr {[dict get $x kind] eq "default" ? $x : [continue]}}] {
        set f [fastest_besides $model $s $d]
        dict set out "min for max: [bench::arc_name $model $d] given [bench::arc_name $model $f]'s tables" \
            [list [copy_tables [dict get $L text] $cell $model $f $d {cell_rise cell_fall rise_transition fall_transition}] \
                 "[judge::lit [bench::arc_name $model $d]] * at *, past the * tolerance*"]
    }
    # Min for max: every state's leakage given the least leaky state's, where
    # the bench sets the leakiest state apart from the least leaky by more
    # than the tolerance (else the two are one figure to any gate).
    set vals [lmap lp [lib::groups [lib::cell $L $cell] leakage_power] {lib::attr $lp value}]
    set lo [tcl::mathfunc::min {*}[dict values [dict get $s leak]]]
    set hi [tcl::mathfunc::max {*}[dict values [dict get $s leak]]]
    if {![bench::within leakage $hi $lo]} {
        set text [dict get $L text]
        for {set k 0} {$k < [llength $vals]} {incr k} {
            set L2 [lib::from_text $text]
            set text [lib::patch_attr $L2 [lindex [lib::groups [lib::cell $L2 $cell] leakage_power] $k] value \
                          [tcl::mathfunc::min {*}$vals]]
        }
        dict set out "min for max: every state's leakage given the minimum" [list $text "leakage *: *, past the leakage tolerance*"]
    } else {
        puts "ok: $cell: the bench's leakage of every state lies within the tolerance of the least leaky's ([bench::fmt leakage $lo] .. [bench::fmt leakage $hi]): no min for max to plant"
    }
    # The slowest and fastest arcs exchanged (NAND2: A and EN; trim: two codes).
    dict set out "[bench::arc_name $model $slow] and [bench::arc_name $model $fast] exchanged" \
        [list [exchange [dict get $L text] $cell $model $slow $fast] "[judge::lit [bench::arc_name $model $slow]] * at *, past the * tolerance*"]
    # A trim cell: code bits 1 and 2 exchanged in every when and sdf_cond.
    set bus [dict get $model code]
    if {[llength $bus] >= 3} {
        lassign [lrange $bus 1 2] b1 b2
        set lines {}
        foreach line [split [dict get $L text] \n] {
            if {[regexp {^\s*(when|sdf_cond)\s*:} $line]} {
                set line [regsub -all "\\m$b1\\M" $line @@]
                set line [regsub -all "\\m$b2\\M" $line $b1]
                set line [string map [list @@ $b2] $line]
            }
            lappend lines $line
        }
        dict set out "code bits $b1 and $b2 exchanged in every when and sdf_cond" \
            [list [join $lines \n] "[judge::lit "[dict get $a pin]->[dict get $a out] code "]* cell_* at *, past the delay tolerance*"]
        # two adjacent codes' delays exchanged: each within the delay tolerance
        # of the other, out of the bench's order
        dict set out "codes 7 and 8's cell_rise and cell_fall exchanged" [list [exchange [dict get $L text] $cell $model \
            [bench::arc_at_code $model [dict get $a pin] 7] [bench::arc_at_code $model [dict get $a pin] 8] \
            {timing {cell_rise cell_fall}}] "code order of cell_* at *: liberty code *"]
    }
    return $out
}

# Text with the when and sdf_cond of arcs a and b's timing and power groups
# exchanged (later groups first, so earlier spans hold).
proc exchange_when {L model a b} {
    set edits {}
    foreach type {timing internal_power} {
        set ga [bench::group $L $model $a $type]
        set gb [bench::group $L $model $b $type]
        lappend edits [list [dict get $ga s] $gb] [list [dict get $gb s] $ga]
    }
    set text [dict get $L text]
    foreach e [lsort -integer -decreasing -index 0 $edits] {
        lassign $e at from
        foreach attr {sdf_cond when} {
            set v [lib::attr $from $attr ""]
            set L2 [lib::from_text $text]
            set g [lib::find_at $L2 $at]
            if {$v ne "" && [lib::attr $g $attr ""] ne ""} { set text [lib::patch_attr $L2 $g $attr $v] }
        }
    }
    return $text
}

proc scale_table {L g e k} {
    set tbl [lib::table $L $g $e]
    lib::patch_table $L $tbl [lmap r [dict get $tbl values] {lmap x $r {expr {$x * $k}}}]
}

proc swap_tables {L g a b} {
    set va [dict get [lib::table $L $g $a] values]
    set vb [dict get [lib::table $L $g $b] values]
    set L2 [lib::from_text [lib::patch_table $L [lib::table $L $g $a] $vb]]
    # the group starts where it did: the patch lies inside it
    set g2 [lib::find_at $L2 [dict get $g s]]
    lib::patch_table $L2 [lib::table $L2 $g2 $b] $va
}

# The energy convention, shown on the largest point (notes/spice.md): the
# supply gives a rising edge at least C_load*V^2 (the load's charge comes
# from it), and over a cycle the supply energy is rise_power + fall_power +
# C_load*V^2. A table written as supply energy minus C_load*V^2 (or as the
# raw supply energy) fails the gate's per-edge compare instead.
proc reconcile {L cell model s vdd corner} {
    set pt [lindex $::points end]
    set u [lib::units $L]
    foreach a [dict get $model arcs] {
        if {[dict get $a kind] eq "default"} continue
        set f [dict get $s arcs [bench::arc_tag $a] $pt]
        set cv2 [expr {[dict get $f load] * $vdd * $vdd}]
        set er [dict get $f rise_energy]
        set ef [dict get $f fall_energy]
        set name [bench::arc_name $model $a]
        if {$er < $cv2} { error "$cell $corner $name: supply energy of a rise [bench::fmt energy $er] < C_load*V^2 [bench::fmt energy $cv2]" }
        set p [bench::group $L $model $a internal_power]
        set lr [expr {[lib::at [lib::table $L $p rise_power] {*}$pt] * [dict get $u energy]}]
        set lf [expr {[lib::at [lib::table $L $p fall_power] {*}$pt] * [dict get $u energy]}]
        # a clock's arc whose tables leave out the clock's own rise (entries_seq.tcl)
        if {[dict get $a kind] eq "edge"} {
            set lr [lindex [lib_arc_energy $L $cell $model $a $p rise_power $pt $f] 0]
            set lf [lindex [lib_arc_energy $L $cell $model $a $p fall_power $pt $f] 0]
        }
        puts "ok: $cell $corner $name at [pt_id $pt]: [bench::compare energy "supply energy per cycle, liberty rise_power + fall_power + C_load*V^2 ([bench::fmt energy $cv2])" [expr {$lr + $lf + $cv2}] [expr {$er + $ef}]]; a rise draws [bench::fmt energy $er] >= C_load*V^2"
    }
}
