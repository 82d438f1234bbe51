# Sequential cells as the benches see them: a cell whose Liberty has an ff
# group (fe_tdcbin_1: a master-slave flop sampling on CLK's rising edge).
# Its clocked output's arcs (CLK->Q rising_edge) and its input pins'
# constraints (setup, hold, pulse width) are read from the Liberty by the
# benches' own reader; their stimulus, the captured state and the pass
# criterion are the benches' own (no code shared with the characteriser).
# Needs bench.tcl. The constraint searches: constraint.tcl.

# The ff group of a cell's Liberty: {state IQ nstate IQ_N clock CLK next
# "!D" data {D}} (data: the inputs other than the clock), or {} for a
# combinational cell. The clock is a pin (its rising edge): the bench knows
# no other.
proc bench::ff_of {L cell inputs} {
    set ffs [lib::groups [lib::cell $L $cell] ff]
    if {![llength $ffs]} { return {} }
    if {[llength $ffs] > 1} { error "bench: $cell has [llength $ffs] ff groups" }
    set f [lindex $ffs 0]
    lassign [dict get $f args] q qn
    set clk [lib::attr $f clocked_on]
    if {$clk ni $inputs} { error "bench: $cell ff clocked_on '$clk' is not an input pin (a rising edge of one is all the bench knows)" }
    foreach k [dict get $f items] {
        if {[dict get $k kind] ne "simple" || [dict get $k name] ni {clocked_on next_state}} {
            error "bench: $cell ff: [dict get $k name] is more than the bench knows (clocked_on, next_state)"
        }
    }
    dict create state $q nstate $qn clock $clk next [lib::attr $f next_state] \
        data [lsearch -all -inline -not $inputs $clk]
}

proc bench::is_seq {model} { expr {[dict size [dict get $model ff]] > 0} }

# The constraint groups of the input pins: {pin related type tag}; the
# types the benches search (constraint.tcl), anything else is an error.
proc bench::constraints_of {L cell inputs} {
    set out {}
    foreach pin $inputs {
        foreach t [lib::groups [lib::pin $L $cell $pin] timing] {
            set type [lib::attr $t timing_type ""]
            if {$type ni {setup_rising hold_rising min_pulse_width}} {
                error "bench: $cell pin $pin timing_type '$type': the benches know setup_rising, hold_rising and min_pulse_width on an input"
            }
            lappend out [dict create pin $pin related [lib::attr $t related_pin] type $type tag ${pin}_$type]
        }
    }
    return $out
}

# A clocked output's arc: from the ff's clock, rising_edge; its data held
# so that the edge changes the state (the case sets them, lines_clkq).
proc bench::edge_arc {model pin out type when multi} {
    set ff [dict get $model ff]
    if {![dict size $ff]} { error "bench: [dict get $model cell] $pin->$out is $type but the cell has no ff" }
    if {$type ne "rising_edge" || $pin ne [dict get $ff clock]} {
        error "bench: [dict get $model cell] $pin->$out $type: the flop's outputs change on [dict get $ff clock]'s rising edge (rising_edge from [dict get $ff clock])"
    }
    if {$when ne ""} { error "bench: [dict get $model cell] $pin->$out: a when on a clocked arc" }
    if {[dict get $model functions $out] ne [dict get $ff state] && [dict get $model functions $out] ne "![dict get $ff state]"} {
        error "bench: [dict get $model cell] $out function '[dict get $model functions $out]' is not the ff's state"
    }
    dict create pin $pin out $out when "" sdf "" kind edge type $type hold [list {}] \
        tag [expr {$multi ? "${pin}_$out" : $pin}]
}

# The state the ff takes from data levels (a dict over its data pins).
proc bench::next_of {model data} {
    lib::eval_bool [dict get $model ff next] [dict merge $data [dict create [dict get $model ff clock] 1]]
}

# Data levels that make the ff take state q: the first found.
proc bench::data_for {model q} {
    foreach st [states [dict get $model ff data]] {
        if {[next_of $model $st] == $q} { return $st }
    }
    error "bench: [dict get $model cell]: no data levels give state $q"
}

# An output's level in a state (inputs and the state variable).
proc bench::out_of {model out state} {
    set ff [dict get $model ff]
    set s [dict merge $state [dict create [dict get $ff nstate] [expr {![dict get $state [dict get $ff state]]}]]]
    lib::eval_bool [dict get $model functions $out] $s
}

# Outputs that follow the state (not the inputs): the ones whose function
# names the state variable.
proc bench::state_outputs {model} {
    set ff [dict get $model ff]
    lmap o [dict get $model outputs] {
        expr {[regexp "\\m([dict get $ff state]|[dict get $ff nstate])\\M" [dict get $model functions $o]] ? $o : [continue]}
    }
}

# Every state of a sequential cell: its inputs and the ff's state variable.
proc bench::seq_states {model} {
    set vars [list {*}[dict get $model inputs] [dict get $model ff state]]
    states $vars
}

# --- the function walk of a sequential cell -------------------------------------

# Vectors over the inputs (in order) with their durations and the stretches
# a state output must not move: {vectors durs watch}, watch a list of
# {first last} vector indices (0-based). The sequence: every data edge with
# the clock low and with it high (Z = !D both ways in both phases), a
# capture of each state on a rising clock, a falling clock with the data at
# the other state's levels (no capture), and four holds of hold_total each
# (the clock stopped high, then low, with each state), the data toggling
# hold_toggles times while held. step: a short vector's duration.
namespace eval bench { variable hold_total 1.0e-6 hold_toggles 4 }
proc bench::seq_walk {model step} {
    variable hold_total
    variable hold_toggles
    set ff [dict get $model ff]
    set clk [dict get $ff clock]
    set inputs [dict get $model inputs]
    set d0 [data_for $model 0]
    set d1 [data_for $model 1]
    set vecs {}
    set durs {}
    set watch {}
    # a vector: data levels (a dict) and the clock level
    set put {{data c {dur ""}} {
        upvar 1 vecs vecs durs durs inputs inputs clk clk step step
        lappend vecs [lmap p $inputs {expr {$p eq $clk ? $c : [dict get $data $p]}}]
        lappend durs [expr {$dur eq "" ? $step : $dur}]
    }}
    set seq [list $d0 0   $d0 1   $d1 1   $d1 0   $d0 0   $d1 0   $d1 1   $d0 1   $d0 0   $d0 1   $d0 0]
    foreach {d c} $seq { apply $put $d $c }
    # holds: {clock level, state held}; the state captured first
    set seg [expr {$hold_total / $hold_toggles}]
    foreach {c q} {1 1 0 1 1 0 0 0} {
        set dq [expr {$q ? $d1 : $d0}]
        set dn [expr {$q ? $d0 : $d1}]
        apply $put $dq 0
        apply $put $dq 1
        if {!$c} { apply $put $dq 0 }
        set first [llength $vecs]
        for {set k 0} {$k < $hold_toggles} {incr k} {
            apply $put [expr {$k % 2 ? $dq : $dn}] $c $seg
        }
        lappend watch [list $first [expr {[llength $vecs] - 1}] $c $q]
    }
    apply $put $d0 0
    list $vecs $durs $watch
}

# --- the clock's arc (CLK->Q) ------------------------------------------------------

# A clock edge arc as lines_arc's cases are (the same measure names, so
# arc_figures reads it): instance a the output rising, b falling. Each: a
# first rising clock captures the other state, the data moves while the
# clock is low, then the measured rise (t0) captures it; then a fall and
# another rise with the data unchanged (q3, q4: the clock's own energy,
# the output must not move).
proc bench::lines_clkq {c pins vdd model} {
    set id [dict get $c id]
    set y [dict get $c y]
    set ff [dict get $model ff]
    set th [thresholds]
    set rc [ramp [dict get $c slew]]
    # the flop's output stage is small (deck.tcl flop_settle_r)
    variable flop_settle_r
    set w [expr {[window $c] + ($flop_settle_r - 3e4) * [dict get $c load]}]
    set t1 0.1e-9
    set fall [expr {$t1 + $w}]
    set td [expr {$fall + $rc + 0.2e-9}]
    set t0 [expr {$fall + $rc + 1.0e-9}]
    set t4 [expr {$t0 + $w}]
    set t5 [expr {$t4 + $w}]
    set tstop [expr {$t5 + $w}]
    set vi [expr {[dict get $th in] * $vdd}]
    set vo [expr {[dict get $th out] * $vdd}]
    set vl [expr {[dict get $th lo] * $vdd}]
    set vh [expr {[dict get $th hi] * $vdd}]
    set clk [list 0 0 $t1 0 [expr {$t1 + $rc}] $vdd $fall $vdd [expr {$fall + $rc}] 0 $t0 0 [expr {$t0 + $rc}] $vdd \
                 $t4 $vdd [expr {$t4 + $rc}] 0 $t5 0 [expr {$t5 + $rc}] $vdd]
    set net {}
    set m {}
    foreach k {1 2} x {a b} want {1 0} {
        set i $id$x
        set st [expr {[out_of $model $y [dict create [dict get $ff state] 1]] == $want}]
        set new [data_for $model $st]
        set old [data_for $model [expr {!$st}]]
        set mp [pg_map $model p_$i]
        dict set mp [dict get $ff clock] c_$i
        foreach o [dict get $model outputs] { dict set mp $o [ynode $i $o] }
        lappend net "Xe_$i p_$i env_static" "Vc_$i c_$i 0 PWL([join [lmap v $clk {num $v}] { }])"
        dict for {p v0} $old {
            set v1 [dict get $new $p]
            dict set mp $p d_${i}_[string tolower $p]
            lappend net "Vd_${i}_[string tolower $p] d_${i}_[string tolower $p] 0 PWL(0 [expr {$v0 * $vdd}] [num $td] [expr {$v0 * $vdd}] [num [expr {$td + 20e-12}]] [expr {$v1 * $vdd}])"
        }
        lappend net [inst Xd_$i [dict get $c dut] $pins $mp] [format "Cl_$i [ynode $i $y] 0 %g" [dict get $c load]]
        set yn [ynode $i $y]
        lappend m ".meas tran ${id}_d$k trig v(c_$i) val=$vi td=[num $t0] rise=1 targ v($yn) val=$vo td=[num $t0] cross=1" \
            ".meas tran ${id}_s$k trig v($yn) val=$vl td=[num $t0] cross=1 targ v($yn) val=$vh td=[num $t0] cross=1"
        foreach {n from} [list $k $t0 [expr {$k + 2}] $t4 [expr {$k + 4}] $t5] {
            lappend m ".meas tran ${id}_q$n integ i(v.xe_$i.vp) from=[num $from] to=[num [expr {$from + $w}]]" \
                ".meas tran ${id}_c$n integ i(vc_$i) from=[num $from] to=[num [expr {$from + $w}]]"
        }
        foreach o [dict get $model outputs] {
            set lo [string tolower $o]
            lappend m ".meas tran ${id}_u${k}_$lo find v([ynode $i $o]) at=[num $t0]" \
                ".meas tran ${id}_v${k}_$lo find v([ynode $i $o]) at=[num $t4]" \
                ".meas tran ${id}_z${k}_$lo find v([ynode $i $o]) at=[num [expr {$tstop - 0.01e-9}]]"
        }
    }
    return [dict create net $net meas $m ctl {} tstop $tstop]
}

# The clock's own edges of a CLK->Q case (the output steady): supply
# energy of its fall and of its rise with the data unchanged, the mean of
# the two instances, and its charge; the outputs must not have moved.
proc bench::clk_figures {r c vdd model} {
    set moved [clk_moves $r $c $vdd $model]
    if {[llength $moved]} { error "bench: [dict get $c id]: [join $moved {, }]" }
    set id [dict get $c id]
    set f {}
    foreach {name a b} {fall 3 4 rise 5 6} {
        dict set f clk_${name}_energy [expr {-$vdd * ([get $r ${id}_q$a] + [get $r ${id}_q$b]) / 2}]
        dict set f clk_${name}_cin [expr {abs([get $r ${id}_c$a] + [get $r ${id}_c$b]) / 2 / $vdd}]
    }
    return $f
}

# The outputs that moved on a CLK->Q case's clock edges that must not
# capture (its fall, and a rise with the data unchanged), by the levels
# measured across them: for the cell a failure of the bench's stimulus, for
# a damaged netlist a figure its gate reports.
proc bench::clk_moves {r c vdd model} {
    variable settle
    set id [dict get $c id]
    set out {}
    foreach k {1 2} {
        foreach o [dict get $model outputs] {
            set lo [string tolower $o]
            set v [get $r ${id}_v${k}_$lo]
            set z [get $r ${id}_z${k}_$lo]
            if {abs($z - $v) > $settle * $vdd} { lappend out [format "%s moves (%.3f -> %.3f V) on a clock edge that must not capture" $o $v $z] }
        }
    }
    return $out
}

# --- a sequential cell's static states ----------------------------------------------

# A static state of a flop (inputs and the state variable). A closed latch
# has no operating point of its own (the DC solution may land anywhere, its
# metastable point too), and a transient does not settle it either: a node
# between two off devices charges by leakage over milliseconds. So two
# runs: a transient sets the state (the data first give it, the clock
# rises, and falls again when the state's clock is low, then the data move
# to the state's levels) and reads every node of the instance at its end;
# then an operating point with those as .nodeset lands in that state.
namespace eval bench { variable static_run 6e-9 }
proc bench::seqstatic {id dut state} {
    dict create kind seqstatic id $id dut $dut state $state
}

# The inner nodes of a netlist's subckt (every device terminal that is no
# pin), in order of first use.
proc bench::inner_nodes {text} {
    set pins [own_pins $text]
    set seen {}
    set in 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set w [regexp -inline -all {\S+} $line]
        set k [string tolower [string index [lindex $w 0] 0]]
        if {[string match -nocase .subckt* [lindex $w 0]]} { set in 1; continue }
        if {[string match -nocase .ends* [lindex $w 0]]} break
        if {!$in} continue
        set nodes [switch -- $k { x { lrange $w 1 4 } r - c { lrange $w 1 2 } default { list } }]
        foreach n $nodes {
            if {[string toupper $n] in $pins || $n in {0 gnd}} continue
            if {![dict exists $seen $n]} { dict set seen $n 1 }
        }
    }
    dict keys $seen
}

# Stage 1 (transient): the state set, every inner node read at the end.
proc bench::lines_seqstatic {c pins vdd model} {
    variable static_run
    set id [dict get $c id]
    set ff [dict get $model ff]
    set st [dict get $c state]
    set clk [dict get $ff clock]
    set first [data_for $model [dict get $st [dict get $ff state]]]
    set map [pg_map $model p_$id]
    set net [list "Xe_$id p_$id env_static"]
    set cl [list 0 0 0.1e-9 0 0.15e-9 $vdd]
    if {![dict get $st $clk]} { lappend cl 0.6e-9 $vdd 0.65e-9 0 }
    dict set map $clk c_$id
    lappend net "Vc_$id c_$id 0 PWL([join [lmap v $cl {num $v}] { }])"
    foreach p [dict get $ff data] {
        set n d_${id}_[string tolower $p]
        dict set map $p $n
        set a [expr {[dict get $first $p] * $vdd}]
        set b [expr {[dict get $st $p] * $vdd}]
        lappend net "Vd_${id}_[string tolower $p] $n 0 PWL(0 $a 1e-9 $a 1.02e-9 $b)"
    }
    foreach o [dict get $model outputs] { dict set map $o [ynode $id $o] }
    lappend net [inst Xd_$id [dict get $c dut] $pins $map]
    set m {}
    set k 0
    foreach n [dict get $c nodes] {
        lappend m ".meas tran ${id}_n[incr k] find v(xd_$id.$n) at=[num $static_run]"
    }
    return [dict create net $net meas $m ctl {} tstop $static_run]
}

# Stage 2 (operating point): the state's levels held, every inner node
# started where stage 1 left it (nodeset: vals, by node), the supply
# current and the outputs read.
proc bench::lines_seqop {c pins vdd model} {
    set id [dict get $c id]
    set ff [dict get $model ff]
    set st [dict get $c state]
    set hold [dict create]
    foreach p [dict get $model inputs] { dict set hold $p [dict get $st $p] }
    lassign [holds $id $hold] map hnet
    set map [dict merge [pg_map $model p_$id] $map]
    set ctl [list "let ${id}_i = i(v.xe_$id.vp)" "echo BENCH ${id}_i \$&${id}_i"]
    foreach o [dict get $model outputs] {
        dict set map $o [ynode $id $o]
        set k ${id}_y_[string tolower $o]
        lappend ctl "let $k = v([ynode $id $o])" "echo BENCH $k \$&$k"
    }
    set net [list [inst Xd_$id [dict get $c dut] $pins $map] {*}$hnet "Xe_$id p_$id env_static"]
    foreach n [dict get $c nodes] v [dict get $c vals] { lappend net ".nodeset v(xd_$id.$n)=$v" }
    return [dict create net $net meas {} ctl $ctl tstop 0]
}

# Static figures of every state of each job (tag -> {dir corner model
# duts cases}, the cases seqstatic): both stages, two sessions at a time.
# Returns tag -> results, as bench::run (id_i, id_y_<out>).
proc bench::run_statics {jobs} {
    set one {}
    dict for {tag j} $jobs {
        lassign $j d corner model duts cases
        set cs [lmap c $cases { dict set c nodes [inner_nodes [dict get $duts [dict get $c dut]]] }]
        dict set jobs $tag [list $d $corner $model $duts $cs]
        dict set one $tag [list [run_dir_at $d/tran] [deck $corner $model $duts $cs {} 2e-9 20e-12]]
    }
    set r1 [run $one]
    set two {}
    dict for {tag j} $jobs {
        lassign $j d corner model duts cs
        set r [dict get $r1 $tag]
        set cs [lmap c $cs {
            set k 0
            dict set c vals [lmap n [dict get $c nodes] { get $r [dict get $c id]_n[incr k] }]
            dict set c kind seqop
        }]
        dict set two $tag [list [run_dir_at $d/op] [deck $corner $model $duts $cs]]
    }
    run $two
}
