# A cell as the benches see it: pins, function, arcs and their conditions
# read from its committed Liberty and Verilog model by the benches' own
# readers (liberty.tcl, bench::verilog_ports), and from the per-cell table
# (cells.tcl) where those cannot say it. Pin names come from these views,
# not from the cell's info dict; the tests check them against the netlist.

# Cells: the suite's cells (tests/lib.tcl: every folder cells/<cell>/ holding
# <cell>.tcl, the central cells first, fe_dcoen_1 the first of them).
proc bench::cells {} { ::cells }

# The folder of a cell's committed views (fetsize::cell_dir: cells/<cell>/,
# or its study's folder before it joins the library).
proc bench::dir {cell} { ::fetsize::cell_dir $cell }

proc bench::view {cell ext what} { need [file join [dir $cell] $cell.$ext] $what }

# The committed Liberty of a corner, read once.
proc bench::liberty {cell corner} {
    variable libs
    if {![info exists libs($cell,$corner)]} {
        set libs($cell,$corner) [lib::load [view $cell $corner.lib Liberty]]
    }
    return $libs($cell,$corner)
}

# --- states ------------------------------------------------------------------------

# Every input state, as dicts pin -> 0/1, the first input the most significant.
proc bench::states {inputs} {
    lmap v [lsort -unique [walk [llength $inputs]]] { state $inputs $v }
}

proc bench::state {inputs values} {
    set s [dict create]
    foreach p $inputs v $values { dict set s $p $v }
    return $s
}

# "A=1 EN=0", and a short id "10".
proc bench::label {state} { join [lmap {p v} $state {format %s=%s $p $v}] " " }
proc bench::sid {state} { join [dict values $state] "" }

# A trim code as the states of its bus (LSB first), and back.
proc bench::code_state {bus code} {
    set s [dict create]
    foreach p $bus b [lsearch -all $bus *] { dict set s $p [expr {($code >> $b) & 1}] }
    return $s
}
proc bench::code_of {bus state} {
    set k 0
    foreach p $bus b [lsearch -all $bus *] { incr k [expr {[dict get $state $p] << $b}] }
    return $k
}

# --- the model -----------------------------------------------------------------------

# The cell's model, from the Liberty of the first corner and the Verilog:
#   inputs    the Verilog port order, the same set as the Liberty's input pins
#   outputs   the Verilog port order, the same set as the Liberty's outputs;
#             output: the one output of a single-output cell (else absent)
#   functions output -> the Liberty's function; function: the first's
#   pg        supply and bulk pins -> p (primary_power, nwell) or 0
#   code      the table's code bus (a trim cell), else empty
#   arcs      one per timing group of each output: pin, out, when, sdf_cond,
#             kind (only: the one group of its pin to that output; when: a
#             conditional group; default: the unconditional group beside
#             conditional ones; edge: a clocked output's arc from its
#             clock's edge, seq.tcl), hold (the side-input states it is
#             measured at; for a default group, every state of its pin's
#             conditional groups) and tag (an id-safe name)
#   ff        a sequential cell's ff group (seq.tcl bench::ff_of), else empty
#   constraints  its input pins' constraint groups (setup, hold, pulse width)
proc bench::model {cell} {
    variable models
    if {[info exists models($cell)]} { return $models($cell) }
    set L [liberty $cell [lindex [corners] 0]]
    set g [lib::cell $L $cell]
    set lin {}; set lout {}
    foreach p [lib::groups $g pin] {
        set d [lib::attr $p direction]
        if {$d eq "input"} { lappend lin [lindex [dict get $p args] 0] }
        if {$d eq "output"} { lappend lout [lindex [dict get $p args] 0] }
    }
    lassign [verilog_ports [view $cell v "Verilog model"] $cell] vin vout
    if {[lsort $vin] ne [lsort $lin] || [lsort $vout] ne [lsort $lout]} {
        error "bench: $cell pins differ: Liberty inputs $lin outputs $lout, Verilog inputs $vin outputs $vout"
    }
    if {![llength $vout]} { error "bench: $cell has no output" }
    set pg {}
    foreach p [lib::groups $g pg_pin] {
        set t [lib::attr $p pg_type]
        dict set pg [lindex [dict get $p args] 0] [expr {$t in {primary_power nwell} ? "p" : $t in {primary_ground pwell} ? 0 : [error "bench: pg_type $t"]}]
    }
    set fn [dict create]
    foreach o $vout { dict set fn $o [lib::attr [lib::pin $L $cell $o] function] }
    set m [dict create cell $cell inputs $vin outputs $vout pg $pg functions $fn \
               function [dict get $fn [lindex $vout 0]] code [table $cell code] \
               ff [ff_of $L $cell $vin] constraints [constraints_of $L $cell $vin]]
    if {[llength $vout] == 1} { dict set m output [lindex $vout 0] }
    foreach b [dict get $m code] {
        if {$b ni $vin} { error "bench: code bit $b of cells/$cell/$cell.bench.tcl is not an input of $cell" }
    }
    dict set m arcs [arcs $cell $L $m]
    set models($cell) $m
}

# Value of an output's function (the first output's by default) in a state
# (the bench's evaluator).
proc bench::logic {model state {out ""}} {
    if {$out eq ""} { set out [lindex [dict get $model outputs] 0] }
    lib::eval_bool [dict get $model functions $out] $state
}

# Side states of pin (dicts over the other inputs) in which output out
# depends on pin.
proc bench::sensitizing {model pin out} {
    set side [lsearch -all -inline -not [dict get $model inputs] $pin]
    set res {}
    foreach s [states $side] {
        if {[logic $model [dict merge $s [dict create $pin 0]] $out] != [logic $model [dict merge $s [dict create $pin 1]] $out]} {
            lappend res $s
        }
    }
    return $res
}

# The side states a when condition selects.
proc bench::when_states {model pin when} {
    set side [lsearch -all -inline -not [dict get $model inputs] $pin]
    set out {}
    foreach s [states $side] {
        if {[lib::eval_bool $when $s]} { lappend out $s }
    }
    return $out
}

# The states that agree with every level of part (pin -> 0/1).
proc bench::narrow {states part} {
    lmap s $states {
        set ok 1
        dict for {p v} $part {
            if {![dict exists $s $p]} { error "bench: hold names $p, not a side input" }
            if {[dict get $s $p] != $v} { set ok 0 }
        }
        expr {$ok ? $s : [continue]}
    }
}

# The arcs of every output's timing groups. A group's side inputs that its
# when leaves open (a forward arc's return input, say) are held as the
# table's hold says for pin->out (cells/<cell>/<cell>.bench.tcl).
proc bench::arcs {cell L model} {
    set arcs {}
    set holds [table $cell hold]
    set multi [expr {[llength [dict get $model outputs]] > 1}]
    set used {}
    foreach out [dict get $model outputs] {
        set groups [lib::groups [lib::pin $L $cell $out] timing]
        foreach t $groups {
            set pin [lib::attr $t related_pin]
            set when [lib::attr $t when ""]
            set key $pin->$out
            # a clocked output's arc (seq.tcl): its clock's edge
            set type [lib::attr $t timing_type combinational]
            if {$type ne "combinational"} {
                lappend arcs [edge_arc $model $pin $out $type $when $multi]
                continue
            }
            set open [expr {[dict exists $holds $key] ? [dict get $holds $key] : {}}]
            if {[llength $open]} { lappend used $key }
            set a [dict create pin $pin out $out when $when sdf [lib::attr $t sdf_cond ""]]
            set sens [sensitizing $model $pin $out]
            set base [expr {$multi ? "${pin}_$out" : $pin}]
            if {$when ne ""} {
                set st [narrow [when_states $model $pin $when] $open]
                if {[llength $st] != 1} { error "bench: $cell $key when '$when' selects [llength $st] side states, not one: name the others in cells/$cell/$cell.bench.tcl (hold $key)" }
                if {[lindex $st 0] ni $sens} { error "bench: $cell when '$when' does not let $pin reach $out" }
                dict set a kind when
                dict set a hold $st
                dict set a tag ${base}_[sid [lindex $st 0]]
            } else {
                set conds {}
                foreach t2 $groups {
                    if {[lib::attr $t2 related_pin] eq $pin && [lib::attr $t2 when ""] ne ""} {
                        lappend conds {*}[narrow [when_states $model $pin [lib::attr $t2 when]] $open]
                    }
                }
                set sens [narrow $sens $open]
                if {[llength $conds]} {
                    dict set a kind default
                    dict set a hold $conds
                    dict set a tag ${base}_dflt
                } elseif {[llength $sens] == 1} {
                    dict set a kind only
                    dict set a hold $sens
                    dict set a tag $base
                } else {
                    error "bench: $cell $key has no when and [llength $sens] sensitizing side states: say which in cells/$cell/$cell.bench.tcl (hold $key)"
                }
            }
            lappend arcs $a
        }
    }
    foreach key [dict keys $holds] {
        if {$key ni $used} { error "bench: cells/$cell/$cell.bench.tcl hold $key: no such arc in the Liberty" }
    }
    return $arcs
}

# The arcs of a pin, of kind (* for all), to output out (* for any).
proc bench::arcs_of {model pin {kind *} {out *}} {
    set res {}
    foreach a [dict get $model arcs] {
        if {[dict get $a pin] eq $pin && [string match $kind [dict get $a kind]]
            && [string match $out [dict get $a out]]} { lappend res $a }
    }
    return $res
}

# The arc of pin at a code (a trim cell): its conditional group.
proc bench::arc_at_code {model pin code} {
    set st [code_state [dict get $model code] $code]
    foreach a [arcs_of $model $pin when] {
        set h [lindex [dict get $a hold] 0]
        set match 1
        dict for {p v} $st { if {[dict get $h $p] != $v} { set match 0 } }
        if {$match} { return $a }
    }
    error "bench: [dict get $model cell] has no $pin arc at code $code"
}

# A short, id-safe tag of an arc: its pin (and output, for a cell of
# several) and, for a conditional group, the hold state's bits.
proc bench::arc_tag {a} { dict get $a tag }

# What a test says of an arc: "A->Y", "A->Y (code 5)", "S->RO when !IN&RI".
proc bench::arc_name {model a} {
    set s "[dict get $a pin]->[dict get $a out]"
    switch [dict get $a kind] {
        when {
            set h [lindex [dict get $a hold] 0]
            if {[llength [dict get $model code]]} {
                append s " code [code_of [dict get $model code] $h]"
            } else {
                append s " when [dict get $a when]"
            }
        }
        only - edge {}
        default { append s " default group" }
    }
    return $s
}

# The netlist's subckt pins equal the views' pins.
proc bench::check_pins {model text} {
    set cell [dict get $model cell]
    set want [lsort [list {*}[dict get $model inputs] {*}[dict get $model outputs] {*}[dict keys [dict get $model pg]]]]
    set got [lsort [pins $text $cell]]
    if {$got ne $want} { error "bench: $cell netlist pins $got, views' pins $want" }
    return "$cell pins [join $got { }]: netlist, Liberty and Verilog agree"
}

# The group of type (timing, internal_power) of an arc in a Liberty L: its
# output's group related to the arc's pin whose when holds in the arc's state
# (a when-arc), or the one without a when. Found by the state, not the text,
# so a when written otherwise (or a copy with code bits exchanged) is judged
# by what it selects.
proc bench::group {L model a {type timing}} {
    set cell [dict get $model cell]
    set y [lib::pin $L $cell [dict get $a out]]
    set hits {}
    foreach g [lib::groups $y $type] {
        if {[lib::attr $g related_pin ""] ne [dict get $a pin]} continue
        set w [lib::attr $g when ""]
        if {[dict get $a kind] eq "when"} {
            if {$w ne "" && [lib::eval_bool $w [lindex [dict get $a hold] 0]]} { lappend hits $g }
        } elseif {$w eq ""} {
            lappend hits $g
        }
    }
    if {[llength $hits] != 1} { error "liberty: [llength $hits] $type groups for [arc_name $model $a]" }
    return [lindex $hits 0]
}
