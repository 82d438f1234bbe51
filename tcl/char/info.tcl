# A cell's logic as the characteriser and every view read it (namespace
# fetsize::char, see tcl/char.tcl): the checks of its `info` dict, its
# outputs with their functions, and its timing records in one normalised
# form, whether the info has the single-output keys (output, function,
# arcs, sense, when) or the multi-output ones:
#   output    {FO RO}: the output pins
#   function  {FO "(IN&S)" RO "..."}: each output's Liberty function
#   timing    {{from IN to FO side {S 1 RI 0} when "S" sense positive_unate} ...}:
#             a timing group per record (type combinational, the default;
#             a sequential cell's rising_edge records: tcl/char/ff.tcl); `side` holds every other input
#             while `from` toggles, `when` (optional) is the group's Liberty
#             when, a product of input literals ("!IN&RI") that the side
#             levels satisfy
# A pin pair whose every group has a `when` also gets a group without one
# (`default`), so that STA and SDF with no condition have an arc; see timing.
# A sequential cell (tcl/char/seq.tcl) adds
#   ff           {state {IQ IQN} clocked_on CLK next_state "!D"}: the Liberty
#                ff group; output functions may name the state ("IQ")
#   timing       records {from CLK to Q type rising_edge} (no side, no sense:
#                the output follows the stored state, non_unate as the kit's)
#   constraints  {{pin D related CLK type setup_rising} {pin D related CLK
#                type hold_rising} {pin CLK type min_pulse_width}}

# Whether info is in the multi-output form.
proc fetsize::char::multi {info} { dict exists $info timing }

# The output pins with their Liberty functions: {pin function ...}.
proc fetsize::char::outputs {info} {
    if {![multi $info]} { return [list [dict get $info output] [dict get $info function]] }
    return [concat {*}[lmap o [dict get $info output] { list $o [dict get $info function $o] }]]
}

# The bench net of an output: `out` for a cell with one, out_<pin> else.
proc fetsize::char::onet {info pin} {
    expr {[llength [dict get $info output]] == 1 ? "out" : "out_[string tolower $pin]"}
}

# The value (0/1) of a Liberty function (! & * | + ^, parentheses, 0 1) at
# levels {pin 0|1 ...}.
proc fetsize::char::logic {f levels} {
    set e [string map {+ | * &} [regsub -all {[A-Za-z_]\w*} $f {$v(&)}]]
    dict for {p b} $levels { set v($p) $b }
    if {[regexp {[^-$v()A-Za-z_0-9!&|^ ]} $e] || [catch {expr {!![expr $e]}} y]} {
        ::fetsize::fail 0447 "function \"$f\" is not a Liberty function of the inputs (! & | ^ and parentheses)"
    }
    return $y
}

# The pins a Liberty function names, in order of appearance.
proc fetsize::char::vars {f} {
    set v {}
    foreach t [regexp -all -inline {[A-Za-z_]\w*} $f] { if {$t ni $v} { lappend v $t } }
    return $v
}

# A `when` (product of literals "!IN&RI") as {pin level ...}, or a numbered
# error naming what.
proc fetsize::char::literals {when what} {
    set out {}
    foreach t [split [string map {" " ""} $when] &] {
        if {![regexp {^(!?)([A-Za-z_]\w*)$} $t -> neg p]} {
            ::fetsize::fail 0465 "$what: when \"$when\" is not a product of input literals (\"!IN&RI\")"
        }
        dict set out $p [expr {$neg eq "" ? 1 : 0}]
    }
    return $out
}

# sdf_cond and Verilog `if` condition of a `when`, its literals in order:
# "!IN&RI" -> "IN==1'b0 && RI==1'b1".
proc fetsize::char::when_sdf {when} {
    join [lmap {p b} [literals $when when] { string cat $p "==1'b$b" }] " && "
}

# ---------------------------------------------------------------- checks

# The info's form: its outputs and functions, the pins its functions name;
# then the timing records of either form (numbered errors, FE-0447 on the
# form, FE-0448 on a single-output `when`, FE-0464..0467 on a record).
proc fetsize::char::check {info} {
    foreach k {function inputs output} {
        if {![dict exists $info $k]} { ::fetsize::fail 0447 "info has no '$k'" }
    }
    set ins [dict get $info inputs]
    set outs [dict get $info output]
    if {[multi $info]} {
        foreach k {arcs sense when} {
            if {[dict exists $info $k]} { ::fetsize::fail 0447 "info has both 'timing' and '$k' (the single-output form)" }
        }
        if {[catch {dict keys [dict get $info function]} fk] || [lsort $fk] ne [lsort $outs]} {
            ::fetsize::fail 0447 "function must give each output ($outs) its function: {FO \"...\" RO \"...\"}"
        }
    } else {
        if {[llength $outs] != 1} { ::fetsize::fail 0447 "outputs $outs: a cell with several outputs needs a 'timing' list" }
        foreach k {arcs sense} {
            if {![dict exists $info $k]} { ::fetsize::fail 0447 "info has no '$k'" }
        }
        conds $info
    }
    foreach p $outs { if {$p in $ins} { ::fetsize::fail 0447 "$p is both an input and an output" } }
    ff_check $info
    set known [concat $ins [state_vars $info]]
    foreach {o f} [outputs $info] {
        foreach p [vars $f] {
            if {$p ni $known} { ::fetsize::fail 0447 "function of $o names $p, not an input ($ins)[expr {[seq $info] ? " nor the ff state" : ""}]" }
        }
    }
    timing $info
    seq_check $info
    return $info
}

# One record of a multi-output `timing` list, checked: the dict with side
# in input order.
proc fetsize::char::record {info rec} {
    set ins [dict get $info inputs]
    set outs [dict get $info output]
    if {[catch {dict size $rec}]} { ::fetsize::fail 0464 "timing record '$rec' is not a dict" }
    foreach k [dict keys $rec] {
        if {$k ni {from to side when sense type}} { ::fetsize::fail 0464 "timing record $rec: unknown key '$k'" }
    }
    if {[dict exists $rec type] && [dict get $rec type] ne "combinational"} { return [edge_record $info $rec] }
    foreach k {from to side sense} {
        if {![dict exists $rec $k]} { ::fetsize::fail 0464 "timing record $rec: no '$k'" }
    }
    set from [dict get $rec from]
    set to [dict get $rec to]
    set what "timing $from->$to"
    if {$from ni $ins} { ::fetsize::fail 0464 "$what: $from is not an input ($ins)" }
    if {$to ni $outs} { ::fetsize::fail 0464 "$what: $to is not an output ($outs)" }
    set side {}
    foreach p $ins {
        if {$p eq $from} continue
        if {![dict exists $rec side $p]} { ::fetsize::fail 0464 "$what: side does not hold $p (it holds every input but $from)" }
        set b [dict get $rec side $p]
        if {$b ni {0 1}} { ::fetsize::fail 0464 "$what: side level of $p is '$b', not 0 or 1" }
        dict set side $p $b
    }
    foreach p [dict keys [dict get $rec side]] {
        if {![dict exists $side $p]} { ::fetsize::fail 0464 "$what: side names $p, not an input other than $from" }
    }
    set when [expr {[dict exists $rec when] ? [dict get $rec when] : ""}]
    if {$when ne ""} {
        dict for {p b} [literals $when $what] {
            if {![dict exists $side $p]} { ::fetsize::fail 0465 "$what: when \"$when\" names $p, not a side input" }
            if {[dict get $side $p] != $b} { ::fetsize::fail 0465 "$what: when \"$when\" is false at the side levels ($side)" }
        }
    }
    if {[llength [lmap p [vars [dict get [outputs $info] $to]] { if {$p in $ins} continue; set p }]]} {
        ::fetsize::fail 0474 "$what: $to = [dict get [outputs $info] $to] is the ff state: its record is {from CLK to $to type rising_edge}"
    }
    sense_check $info $from $to $side [dict get $rec sense] $what
    return [dict create from $from to $to sense [dict get $rec sense] side $side when $when \
                sdf [expr {$when eq "" ? "" : [when_sdf $when]}] default 0 members {} state "" type combinational]
}

# The output's function at the side levels must switch with from, as the
# sense says (FE-0466).
proc fetsize::char::sense_check {info from to side sense what} {
    if {$sense ni {positive_unate negative_unate}} {
        ::fetsize::fail 0466 "$what: sense '$sense' is neither positive_unate nor negative_unate"
    }
    set f [dict get [outputs $info] $to]
    set y0 [logic $f [dict merge $side [list $from 0]]]
    set y1 [logic $f [dict merge $side [list $from 1]]]
    if {$y0 == $y1} { ::fetsize::fail 0466 "$what: $to = $f stays $y0 while $from toggles at $side" }
    if {($y1 == 1) != ($sense eq "positive_unate")} {
        ::fetsize::fail 0466 "$what: $to = $f goes $y0->$y1 as $from rises at $side, not $sense"
    }
}

# ---------------------------------------------------------------- records

# The cell's timing groups, normalised, in the order the Liberty writes
# them (by output, then by input pin as first named): a list of dicts
#   from to   the input and the output
#   sense     positive_unate, negative_unate (non_unate: a default over
#             groups of both senses)
#   side      every other input's level while from toggles (input order)
#   when sdf  the group's Liberty when and sdf_cond ("" none)
#   state     the condition state of a single-output `when` arc, else ""
#   type      combinational, or rising_edge (a clock arc: no side, sense
#             non_unate)
#   default   1: the group without when of a pin pair whose every group has
#             one, not simulated; its tables come from its members (indices
#             of the pair's groups): the slowest group's (largest cell_rise +
#             cell_fall), or for members of both senses each entry the
#             largest of theirs. It comes first of its pair.
# A single-output arc with `when` {pin {c0 c1 ..}} is a default and one
# group per state of c0.. (side: its side inputs, the state's levels, other
# inputs 0); a plain arc one group with no when.
proc fetsize::char::timing {info} {
    if {![multi $info]} { return [single_timing $info] }
    set recs {}
    foreach rec [dict get $info timing] { lappend recs [record $info $rec] }
    set seen {}
    foreach r $recs {
        set k [list [dict get $r from] [dict get $r to] [dict get $r when]]
        if {$k in $seen} { ::fetsize::fail 0467 "timing [lindex $k 0]->[lindex $k 1] when \"[lindex $k 2]\" given twice" }
        lappend seen $k
    }
    set out {}
    foreach o [dict get $info output] {
        set froms {}
        foreach r $recs { if {[dict get $r to] eq $o && [dict get $r from] ni $froms} { lappend froms [dict get $r from] } }
        foreach p $froms {
            set grp [lmap r $recs { if {[dict get $r to] ne $o || [dict get $r from] ne $p} continue; set r }]
            if {[llength [lsearch -all -exact [lmap r $grp {dict get $r when}] ""]] > 1} {
                ::fetsize::fail 0467 "timing $p->$o: two groups without a when"
            }
            if {[lsearch -exact [lmap r $grp {dict get $r when}] ""] < 0} {
                set senses [lsort -unique [lmap r $grp {dict get $r sense}]]
                set n [llength $out]
                lappend out [dict create from $p to $o side {} when "" sdf "" state "" default 1 type combinational \
                    sense [expr {[llength $senses] == 1 ? $senses : "non_unate"}] \
                    members [lmap r $grp { incr n }]]
            }
            lappend out {*}$grp
        }
    }
    return $out
}

# The records of the single-output form (see timing).
proc fetsize::char::single_timing {info} {
    set W [conds $info]
    set o [dict get $info output]
    set sense [dict get $info sense]
    set out {}
    dict for {pin - } [dict get $info arcs] {
        sense_check $info $pin $o [levels $info $pin ""] $sense "arc $pin->$o"
        if {![dict exists $info when $pin]} {
            lappend out [dict create from $pin to $o sense $sense side [levels $info $pin ""] when "" sdf "" \
                             state "" default 0 members {} type combinational]
            continue
        }
        set n [llength $out]
        set ss [states [llength $W]]
        lappend out [dict create from $pin to $o sense $sense side {} when "" sdf "" state "" default 1 \
                         members [lmap s $ss { incr n }] type combinational]
        foreach s $ss {
            lappend out [dict create from $pin to $o sense $sense side [levels $info $pin $s] \
                             when [cond_when $W $s] sdf [cond_sdf $W $s] state $s default 0 members {} type combinational]
        }
    }
    return $out
}

# The levels (0/1) every input but pin holds for the single-output arc from
# pin in condition state cond ("" none): its side inputs, the condition
# pins, others 0.
proc fetsize::char::levels {info pin cond} {
    set W [conds $info]
    set out {}
    foreach p [dict get $info inputs] {
        if {$p eq $pin} continue
        if {[dict exists $info arcs $pin $p]} {
            dict set out $p [dict get $info arcs $pin $p]
        } elseif {$p in $W && $cond ne ""} {
            dict set out $p [lindex [lsb_bits $cond [llength $W]] [lsearch $W $p]]
        } else {
            dict set out $p 0
        }
    }
    return $out
}

# The input pins with an arc (a timing group from them).
proc fetsize::char::arc_pins {info} {
    set out {}
    foreach g [timing $info] { if {[dict get $g from] ni $out} { lappend out [dict get $g from] } }
    return $out
}

# The output edges of an input rise and fall, by a group's sense.
proc fetsize::char::out_edges {sense} {
    expr {$sense eq "negative_unate" ? {fall rise} : {rise fall}}
}

# ---------------------------------------------------------------- conditions

# The condition pins (LSB first) shared by every single-output arc with
# `when`, or {}. Condition pins are inputs with no arc and are no arc's side
# input.
proc fetsize::char::conds {info} {
    if {![dict exists $info when]} { return {} }
    set W {}
    dict for {pin ps} [dict get $info when] {
        if {![dict exists $info arcs $pin]} {
            ::fetsize::fail 0448 "when: $pin has no arc"
        }
        if {$W ne "" && $ps ne $W} {
            ::fetsize::fail 0448 "when: arcs condition on different pins ($W, $ps)"
        }
        set W $ps
    }
    foreach p $W {
        if {$p ni [dict get $info inputs] || [dict exists $info arcs $p]} {
            ::fetsize::fail 0448 "when: condition pin $p is not an input without an arc"
        }
    }
    dict for {pin side} [dict get $info arcs] {
        if {[dict exists $info when $pin]} {
            foreach {q v} $side {
                if {$q in $W} { ::fetsize::fail 0448 "when: $q is both a side input and a condition of $pin" }
            }
        }
    }
    return $W
}

# Liberty `when` of a condition state (MSB first): "!T3&!T2&T1&T0".
proc fetsize::char::cond_when {W s} {
    join [lmap p [lreverse $W] b [lreverse [lsb_bits $s [llength $W]]] {
        expr {$b ? $p : "!$p"}
    }] &
}

# sdf_cond and the Verilog specify condition of a state, the same string:
# "T3==1'b0 && T2==1'b0 && T1==1'b1 && T0==1'b1".
proc fetsize::char::cond_sdf {W s} {
    join [lmap p [lreverse $W] b [lreverse [lsb_bits $s [llength $W]]] {
        string cat $p "==1'b$b"
    }] " && "
}

# Bits of s, LSB first.
proc fetsize::char::lsb_bits {s n} {
    set b {}
    for {set i 0} {$i < $n} {incr i} { lappend b [expr {($s >> $i) & 1}] }
    return $b
}

# Bits of state s, first input most significant.
proc fetsize::char::state_bits {s n} {
    set b {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} { lappend b [expr {($s >> $i) & 1}] }
    return $b
}

# Liberty `when` of state s of pins: "!A&EN" style.
proc fetsize::char::when {pins s} {
    set terms {}
    foreach pin $pins b [state_bits $s [llength $pins]] {
        lappend terms [expr {$b ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc fetsize::char::states {n} {
    set out {}
    for {set s 0} {$s < (1 << $n)} {incr s} { lappend out $s }
    return $out
}
