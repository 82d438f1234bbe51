# Liberty entry types against the independent bench (tests/benches), for every
# cell at each sign-off corner. The arcs, their conditions and the pins come
# from the cell's Liberty and Verilog (tests/benches/cell.tcl). Checked:
#   every timing group of the output (each input's arc; a trim cell's group
#   per code, its when and sdf_cond selecting the same state, and its default
#   group against the slowest code the bench measures): cell_rise/fall and
#   both transitions at four table points, internal power (supply energy of
#   the edge minus C_load*V^2/2) at the same points, timing_sense and
#   timing_type against the simulated behaviour; a trim cell's per-code
#   delays in the bench's order (tolerances.tcl code_order); every input's
#   capacitance (rise, fall, mean) against the charge over a whole edge in the
#   states the bench runs; leakage per state and the cell's mean; the function
#   against the DC output of every state; the output's limits; the area
#   against the layout boundary; the header's thresholds against spec.yaml.
#   An entry or group the bench does not cover fails (coverage).
# Then, on copies of the Liberty in build/: each numeric entry type just past
# its tolerance on each side fails and just inside passes; a factor of 2, a
# swapped edge, a swapped sense, min for max, exchanged arcs (and codes, and
# code bits) are caught. Damaged netlists (cells/<cell>/<cell>.bench.tcl) are
# caught by the same gate against the committed Liberty.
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

proc pt_id {pt} { join $pt "" }

# --- the simulation ------------------------------------------------------------

# The table axes (slew, load) of the cell's first timing group.
proc axes {L cell model} {
    set a [lindex [dict get $model arcs] 0]
    set t [lib::table $L [bench::group $L $model $a] cell_rise]
    list [dict get $t slew] [dict get $t load]
}

proc arc_case {id dut a pt slews loads {out 1}} {
    lassign $pt i j
    set c [bench::arc $id $dut [dict get $a pin] [lindex $slews $i] [lindex $loads $j] [lindex [dict get $a hold] 0] $out]
    dict merge $c [dict create tag [bench::arc_tag $a] pt $pt]
}

# Cases of a corner: each measured arc (not default groups: those are
# judged against their states' arcs) at each point and the cap point; inputs
# with no arc at the cap point with the others all 0 and all 1; the static
# states; the damaged netlists at the damage point.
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
            set a [dict create pin $pin kind cap hold [list [bench::state $side [lrepeat [llength $side] $v]]]]
            lappend out [dict merge [arc_case cap_${pin}_$v $cell $a $::cap_point $slews $loads 0] [dict create tag cap_$pin]]
        }
    }
    foreach st [bench::states [dict get $model inputs]] {
        lappend out [bench::static s[bench::sid $st] $cell $st]
    }
    dict for {k d} [bench::table $cell damage_entries] {
        foreach a $measured {
            if {[dict exists $d codes] && [llength [dict get $model code]]
                && [bench::code_of [dict get $model code] [lindex [dict get $a hold] 0]] ni [dict get $d codes]} continue
            lappend out [arc_case ${k}_[bench::arc_tag $a] $k $a $::dmg_point $slews $loads]
        }
    }
    return $out
}

# Bench results as figures: dut -> {arcs {tag {pt figs}} caps {pin {figs ...}}
# leak {sid W} dc {sid V}}.
proc figures {cell r cases vdd} {
    set sim [dict create]
    foreach c $cases {
        set dut [dict get $c dut]
        switch [dict get $c kind] {
            arc {
                set f [bench::arc_figures $r $c $vdd]
                dict set f slew [dict get $c slew]
                dict set f load [dict get $c load]
                if {[dict get $c out]} {
                    dict set sim $dut arcs [dict get $c tag] [dict get $c pt] $f
                }
                if {$dut eq $cell && [dict get $c pt] eq $::cap_point} {
                    set pin [dict get $c pin]
                    set l [expr {[dict exists $sim $dut caps $pin] ? [dict get $sim $dut caps $pin] : {}}]
                    dict set sim $dut caps $pin [linsert $l end $f]
                }
            }
            static {
                set f [bench::static_figures $r $c $vdd]
                dict set sim $dut leak [bench::sid [dict get $c state]] [dict get $f leakage]
                dict set sim $dut dc [bench::sid [dict get $c state]] [dict get $f y]
            }
        }
    }
    return $sim
}

# The timing type the simulation shows: combinational when the output is a
# memoryless function of the inputs (every state of the walk, whatever came
# before, gives the DC level of that state).
proc sim_type {model s walk vectors vdd} {
    foreach v $walk vec $vectors {
        set sid [join $vec ""]
        if {[bench::level $v $vdd] ne [bench::level [dict get $s dc $sid] $vdd]} { return sequential }
    }
    return combinational
}

# The tag whose figures an arc is judged by at a point: its own, or for a
# default group the slowest (largest mean delay) of its states' arcs.
proc source_tag {model s a pt} {
    if {[dict get $a kind] ne "default"} { return [bench::arc_tag $a] }
    set best ""
    set worst -1
    foreach h [dict get $a hold] {
        foreach b [bench::arcs_of $model [dict get $a pin] when] {
            if {[lindex [dict get $b hold] 0] ne $h} continue
            set tag [bench::arc_tag $b]
            if {![dict exists $s arcs $tag $pt]} { return "" }
            set f [dict get $s arcs $tag $pt]
            set d [expr {[dict get $f cell_rise] + [dict get $f cell_fall]}]
            if {$d > $worst} { set worst $d; set best $tag }
        }
    }
    return $best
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
        set role [expr {$name eq [dict get $model output] ? "output" : "input"}]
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
    # every timing and power group of the output is the group of one of the
    # model's arcs (each arc's group is found by its state: bench::group)
    set y [lib::pin $L $cell [dict get $model output]]
    foreach type {timing internal_power} {
        set found {}
        foreach a [dict get $model arcs] {
            if {![catch {bench::group $L $model $a $type} g]} { lappend found [dict get $g s] }
        }
        foreach t [lib::groups $y $type] {
            if {[dict get $t s] ni $found} {
                lappend out "$type group [lib::attr $t related_pin ""] when '[lib::attr $t when ""]' is no arc's"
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
    set y [dict get $model output]
    foreach a [dict get $model arcs] {
        set pin [dict get $a pin]
        set when [dict get $a when]
        set name [bench::arc_name $model $a]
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
            set tag [source_tag $model $s $a $pt]
            if {$tag eq "" || ![dict exists $s arcs $tag $pt]} continue
            set f [dict get $s arcs $tag $pt]
            lappend senses [dict get $f sense]
            set by ""
            if {[dict get $a kind] eq "default"} {
                foreach b [dict get $model arcs] {
                    if {[bench::arc_tag $b] eq $tag} { set by " (the slowest: [bench::arc_name $model $b])" }
                }
            }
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
                             [sim_type $model $s {*}$walk $vdd]]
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
    set y [dict get $model output]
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
    lappend out [list exact "[dict get $model output] direction" [lib::attr [lib::pin $L $cell [dict get $model output]] direction] output]
    return $out
}

# The output's limits: max_capacitance is the load of the table's last point,
# which the bench simulates with the largest slew; max_transition is the worst
# output transition the bench sees there, over every arc.
proc limit_checks {L cell model s u} {
    set pt [lindex $::points end]
    set worst 0
    set load 0
    dict for {tag pts} [dict get $s arcs] {
        if {![dict exists $pts $pt]} continue
        set f [dict get $pts $pt]
        set worst [expr {max($worst, [dict get $f rise_transition], [dict get $f fall_transition])}]
        set load [dict get $f load]
    }
    set y [lib::pin $L $cell [dict get $model output]]
    list [list capacitance "[dict get $model output] max_capacitance" [expr {[lib::attr $y max_capacitance] * [dict get $u cap]}] $load] \
         [list transition "[dict get $model output] max_transition" [expr {[lib::attr $y max_transition] * [dict get $u time]}] $worst]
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
    set fn [lib::attr [lib::pin $L $cell [dict get $model output]] function]
    foreach st $all {
        lappend out [list exact "function $fn at [bench::label $st]" [lib::eval_bool $fn $st] \
            [bench::level [dict get $s dc [bench::sid $st]] $vdd]]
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

# Run the checks; error listing every miss, else the ok lines. walk: {samples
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
            }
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

proc points_of {cell} { bench::table $cell points $::default_points }

set jobs {}
foreach cell [bench::cells] {
    bench::try_cell $cell {
        set model [bench::model $cell]
        set points [points_of $cell]
        if {![dict size [bench::table $cell damage_entries]]} {
            error "$cell: no damaged netlists in cells/$cell/$cell.bench.tcl (damage_entries)"
        }
        dict set vecs $cell [bench::walk [llength [dict get $model inputs]]]
        foreach corner $corners {
            set L [bench::liberty $cell $corner]
            set net [bench::slurp [bench::netlist $cell $corner]]
            set duts [dict create $cell $net]
            dict for {k d} [bench::table $cell damage_entries] {
                dict set duts $k [bench::rename [bench::damage_net $net [dict get $d how]] $cell $k]
            }
            set cases [cases_of $cell $model $L]
            set jobs [dict merge $jobs [bench::jobs $cell bench_entries $corner $model $duts $cases]]
            dict set all $cell/$corner $cases
            # the walk (timing_type) on its own: levels only, a 50 ps step bound
            set d [bench::run_dir $cell bench_entries/$corner/walk]
            dict set jobs $cell/$corner/walk [list $d [bench::deck $corner $model [dict create $cell $net] \
                [list [bench::func walk $cell]] [dict get $vecs $cell] 0.5e-9 50e-12]]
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
set raw [bench::run $jobs]
set res [bench::by_corner $raw]

# --- Liberty copies: just past, and planted faults -----------------------------

# The measured arc judged by just-past copies: the first non-default arc.
proc first_arc {model} {
    foreach a [dict get $model arcs] { if {[dict get $a kind] ne "default"} { return $a } }
}

# Copies with one entry of the first arc at the damage point (or leakage /
# capacitance) set to the just-past values around the bench figure:
# name -> {text must}.
proc just_past_copies {L cell model s vdd} {
    set u [lib::units $L]
    set pt $::dmg_point
    set a [first_arc $model]
    set name [bench::arc_name $model $a]
    set f [dict get $s arcs [bench::arc_tag $a] $pt]
    set y [dict get $model output]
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
            dict set out "$name $e at [pt_id $pt] just [expr {$must eq "fail" ? "past" : "inside"}] $side ([bench::fmt $kind $v], bench [bench::fmt $kind $sim])" [list $text $must]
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
            dict set out "$what just [expr {$must eq "fail" ? "past" : "inside"}] $side ([bench::fmt $kind $v], bench $shown)" [list $text $must]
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
    set y [dict get $model output]
    set best {}
    foreach a [bench::arcs_of $model [dict get [first_arc $model] pin] when] {
        foreach b [bench::arcs_of $model [dict get $a pin] when] {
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
        dict set out "[bench::arc_name $model $a] cell_rise at [pt_id $pt] just [expr {$must eq "fail" ? "below" : "above"}] [bench::arc_name $model $b]'s ([bench::fmt delay $v]; bench gap [bench::fmt delay $gap], the closest pair past the margin)" [list $text $must]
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

# Text with each given table of group (of arc b) replaced by the same table
# of arc a; copies chained through re-parsing (spans move).
proc copy_tables {text cell model a b entries {type timing}} {
    set y [dict get $model output]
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

# Planted faults, each must be caught: name -> text.
proc planted {L cell model s} {
    set out {}
    set y [dict get $model output]
    set a [first_arc $model]
    set name [bench::arc_name $model $a]
    set t [bench::group $L $model $a]
    set p [bench::group $L $model $a internal_power]
    foreach e {cell_rise cell_fall rise_transition fall_transition} {
        dict set out "$name $e x2" [scale_table $L $t $e 2]
        dict set out "$name $e x0.5" [scale_table $L $t $e 0.5]
    }
    foreach e {rise_power fall_power} {
        dict set out "$name $e x2" [scale_table $L $p $e 2]
        dict set out "$name $e x0.5" [scale_table $L $p $e 0.5]
    }
    foreach lp [lrange [lib::groups [lib::cell $L $cell] leakage_power] 0 3] {
        set w [lib::attr $lp when]
        dict set out "leakage $w x2" [lib::patch_attr $L $lp value [expr {[lib::attr $lp value] * 2}]]
        dict set out "leakage $w x0.5" [lib::patch_attr $L $lp value [expr {[lib::attr $lp value] * 0.5}]]
    }
    foreach pin [dict get $model inputs] {
        set g [lib::pin $L $cell $pin]
        dict set out "$pin capacitance x2" [lib::patch_attr $L $g capacitance [expr {[lib::attr $g capacitance] * 2}]]
        dict set out "$pin capacitance x0.5" [lib::patch_attr $L $g capacitance [expr {[lib::attr $g capacitance] * 0.5}]]
    }
    set yp [lib::pin $L $cell $y]
    dict set out "$y max_capacitance x2" [lib::patch_attr $L $yp max_capacitance [expr {[lib::attr $yp max_capacitance] * 2}]]
    dict set out "$y max_transition x0.5" [lib::patch_attr $L $yp max_transition [expr {[lib::attr $yp max_transition] * 0.5}]]
    dict set out "area x2" [lib::patch_attr $L [lib::cell $L $cell] area [expr {[lib::attr [lib::cell $L $cell] area] * 2}]]
    # Swapped edges.
    dict set out "$name cell_rise and cell_fall swapped" [swap_tables $L $t cell_rise cell_fall]
    dict set out "$name rise/fall_transition swapped" [swap_tables $L $t rise_transition fall_transition]
    dict set out "$name rise/fall_power swapped" [swap_tables $L $p rise_power fall_power]
    # Swapped sense and type, a wrong function.
    set sense [lib::attr $t timing_sense]
    dict set out "$name timing_sense [expr {$sense eq "positive_unate" ? "negative_unate" : "positive_unate"}]" \
        [lib::patch_attr $L $t timing_sense [expr {$sense eq "positive_unate" ? "negative_unate" : "positive_unate"}]]
    dict set out "$name timing_type rising_edge" [lib::patch_attr $L $t timing_type rising_edge]
    set fn [lib::attr $yp function]
    dict set out "function !($fn)" [lib::patch_attr $L $yp function "!($fn)"]
    # Min for max: the slowest arc given the fastest arc's delays; a default
    # group given the fastest arc's tables.
    lassign [extremes $model $s] slow fast
    dict set out "min for max: [bench::arc_name $model $slow] delays given [bench::arc_name $model $fast]'s" \
        [copy_tables [dict get $L text] $cell $model $fast $slow {cell_rise cell_fall}]
    foreach d [lmap x [dict get $model arcs] {expr {[dict get $x kind] eq "default" ? $x : [continue]}}] {
        dict set out "min for max: [bench::arc_name $model $d] given [bench::arc_name $model $fast]'s tables" \
            [copy_tables [dict get $L text] $cell $model $fast $d {cell_rise cell_fall rise_transition fall_transition}]
    }
    # Min for max: every state's leakage given the least leaky state's.
    set vals [lmap lp [lib::groups [lib::cell $L $cell] leakage_power] {lib::attr $lp value}]
    set text [dict get $L text]
    for {set k 0} {$k < [llength $vals]} {incr k} {
        set L2 [lib::from_text $text]
        set text [lib::patch_attr $L2 [lindex [lib::groups [lib::cell $L2 $cell] leakage_power] $k] value \
                      [tcl::mathfunc::min {*}$vals]]
    }
    dict set out "min for max: every state's leakage given the minimum" $text
    # The slowest and fastest arcs exchanged (NAND2: A and EN; trim: two codes).
    dict set out "[bench::arc_name $model $slow] and [bench::arc_name $model $fast] exchanged" \
        [exchange [dict get $L text] $cell $model $slow $fast]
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
        dict set out "code bits $b1 and $b2 exchanged in every when and sdf_cond" [join $lines \n]
        # two adjacent codes' delays exchanged: each within the delay tolerance
        # of the other, out of the bench's order
        dict set out "codes 7 and 8's cell_rise and cell_fall exchanged" [exchange [dict get $L text] $cell $model \
            [bench::arc_at_code $model [dict get $a pin] 7] [bench::arc_at_code $model [dict get $a pin] 8] \
            {timing {cell_rise cell_fall}}]
    }
    return $out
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
    set y [dict get $model output]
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
        puts "ok: $cell $corner $name at [pt_id $pt]: [bench::compare energy "supply energy per cycle, liberty rise_power + fall_power + C_load*V^2 ([bench::fmt energy $cv2])" [expr {$lr + $lf + $cv2}] [expr {$er + $ef}]]; a rise draws [bench::fmt energy $er] >= C_load*V^2"
    }
}

# --- judge -----------------------------------------------------------------------

foreach cell [bench::cells] {
    bench::try_cell $cell {
        set model [bench::model $cell]
        set points [points_of $cell]
        set vectors [dict get $vecs $cell]
        foreach corner $corners {
            set L [bench::liberty $cell $corner]
            set vdd [bench::vdd $corner]
            set sim [figures $cell [dict get $res $cell/$corner] [dict get $all $cell/$corner] $vdd]
            set s [dict get $sim $cell]
            set wc [bench::func walk $cell]
            set walk [list [bench::func_samples [dict get $raw $cell/$corner/walk] $wc [llength $vectors]] $vectors]
            foreach line [gate $L $cell $model $s $vdd $walk] { puts "ok: $cell $corner $line" }
            reconcile $L $cell $model $s $vdd $corner

            # The bench's own step bound against 1 ps, at the damage point.
            set c [dict get $stepcase $cell/$corner]
            set f1 [bench::arc_figures [dict get $raw $cell/$corner/step] $c $vdd]
            set f [dict get $s arcs [dict get $c tag] $dmg_point]
            foreach {e kind} $timing_entries {
                set d [expr {abs([dict get $f $e] - [dict get $f1 $e])}]
                set lim [expr {0.1 * max([dict get $bench::tol $kind rel] * [dict get $f1 $e], [dict get $bench::tol $kind abs])}]
                if {$d > $lim} { error "$cell $corner: step bound moves $e by [bench::fmt $kind $d] (> a tenth of the tolerance)" }
            }
            puts "ok: $cell $corner [bench::arc_name $model [first_arc $model]] at [pt_id $dmg_point]: the bench's step bound agrees with 1 ps within a tenth of the tolerance"

            set dir [file join $::root build $cell run bench_entries $corner libs]
            dict for {name tm} [just_past_copies $L $cell $model $s $vdd] {
                lassign $tm text must
                set bad [catch {gate [lib::from_text $text] $cell $model $s $vdd "" 1 0} msg]
                verdict $must $bad $msg "$cell $corner Liberty copy, $name" "$cell $corner Liberty copy, $name"
            }
            dict for {name tm} [order_copies $L $cell $model $s] {
                lassign $tm text must
                set bad [catch {gate [lib::from_text $text] $cell $model $s $vdd "" 1 only} msg]
                verdict $must $bad $msg "$cell $corner Liberty copy, $name" "$cell $corner Liberty copy, $name"
            }
            set k 0
            dict for {name text} [planted $L $cell $model $s] {
                lib::write_text [file join $dir planted[incr k].lib] $text
                if {![catch {gate [lib::from_text $text] $cell $model $s $vdd $walk} msg]} {
                    error "not caught: $cell $corner Liberty copy, $name"
                }
                puts "caught: $cell $corner Liberty copy, $name: [lindex [split [string range $msg 10 end] \;] 0]"
            }

            # Damaged netlists against the committed Liberty, at the damage point.
            dict for {dut d} [bench::table $cell damage_entries] {
                set ds [dict get $sim $dut]
                if {![catch {gate $L $cell $model $ds $vdd "" 0} msg]} { error "not caught: $cell $corner netlist with [dict get $d what]" }
                puts "caught: $cell $corner netlist with [dict get $d what]: [lindex [split [string range $msg 10 end] \;] 0]"
            }
        }
    }
}
bench::finish
