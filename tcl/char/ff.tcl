# The info of a sequential cell (namespace fetsize::char; tcl/char.tcl,
# tcl/char/info.tcl): its `ff` group, its rising_edge timing records and its
# `constraints`, checked with numbered errors (FE-0474..0477). The bench
# that measures them: tcl/char/seq.tcl.
#   ff           {state {IQ IQN} clocked_on CLK next_state "!D"}
#   timing       ... {from CLK to Q type rising_edge}: Q's function names
#                the state ("IQ"); no side and no sense (the kit writes
#                these arcs non_unate: the edge of Q is the data's)
#   constraints  {pin D related CLK type setup_rising|hold_rising} of a data
#                input against the clock, {pin CLK type min_pulse_width}

# Whether info is a sequential cell's.
proc fetsize::char::seq {info} { dict exists $info ff }

# The ff state names a function may use ({IQ IQN}), {} for a
# combinational cell.
proc fetsize::char::state_vars {info} {
    if {![seq $info]} { return {} }
    if {[catch {dict get $info ff state} st]} { return {} }
    return $st
}

# The ff's clock and data inputs (inputs other than the clock).
proc fetsize::char::clock_pin {info} { dict get $info ff clocked_on }
proc fetsize::char::data_pins {info} {
    set c [clock_pin $info]
    lmap p [dict get $info inputs] { if {$p eq $c} continue; set p }
}

# The ff's next state at data levels {D 0 ...}.
proc fetsize::char::next_state {info levels} {
    logic [dict get $info ff next_state] $levels
}

# An output's level when the state is iq (its function of IQ / IQN).
proc fetsize::char::out_of_state {info out iq} {
    lassign [state_vars $info] s sn
    logic [dict get [outputs $info] $out] [list $s $iq $sn [expr {!$iq}]]
}

# A rising_edge record, checked: the group dict (sense non_unate, no side).
proc fetsize::char::edge_record {info rec} {
    set what "timing [expr {[dict exists $rec from] ? [dict get $rec from] : "?"}]->[expr {[dict exists $rec to] ? [dict get $rec to] : "?"}]"
    if {[dict get $rec type] ne "rising_edge"} {
        ::fetsize::fail 0474 "$what: type '[dict get $rec type]' is neither combinational nor rising_edge"
    }
    if {![seq $info]} { ::fetsize::fail 0474 "$what: a rising_edge record needs an 'ff' group" }
    foreach k {from to} {
        if {![dict exists $rec $k]} { ::fetsize::fail 0464 "timing record $rec: no '$k'" }
    }
    foreach k {side when sense} {
        if {[dict exists $rec $k]} { ::fetsize::fail 0474 "$what: a rising_edge record has no '$k' (the output follows the stored state)" }
    }
    set from [dict get $rec from]
    set to [dict get $rec to]
    if {$from ne [clock_pin $info]} { ::fetsize::fail 0474 "$what: a rising_edge arc starts at the ff's clock [clock_pin $info]" }
    if {$to ni [dict get $info output]} { ::fetsize::fail 0464 "$what: $to is not an output ([dict get $info output])" }
    set f [dict get [outputs $info] $to]
    set vs [vars $f]
    if {![llength $vs] || [llength [lmap p $vs { if {$p in [state_vars $info]} continue; set p }]]} {
        ::fetsize::fail 0474 "$what: $to = $f is not a function of the ff state alone ([state_vars $info])"
    }
    return [dict create from $from to $to sense non_unate side {} when "" sdf "" default 0 members {} \
                state "" type rising_edge]
}

# The ff group (FE-0475), before the timing records are read.
proc fetsize::char::ff_check {info} {
    if {![seq $info]} return
    if {![multi $info]} { ::fetsize::fail 0477 "a sequential cell gives its arcs as 'timing' records" }
    set ff [dict get $info ff]
    if {[catch {dict size $ff}]} { ::fetsize::fail 0475 "ff '$ff' is not a dict" }
    foreach k [dict keys $ff] {
        if {$k ni {state clocked_on next_state}} { ::fetsize::fail 0475 "ff: unknown key '$k'" }
    }
    foreach k {state clocked_on next_state} {
        if {![dict exists $ff $k]} { ::fetsize::fail 0475 "ff has no '$k'" }
    }
    set ins [dict get $info inputs]
    set st [dict get $ff state]
    if {[llength $st] != 2 || [lindex $st 0] eq [lindex $st 1]} {
        ::fetsize::fail 0475 "ff state '$st' is not two names (the state and its inverse: {IQ IQN})"
    }
    foreach s $st {
        if {![regexp {^[A-Za-z_]\w*$} $s] || $s in $ins || $s in [dict get $info output]} {
            ::fetsize::fail 0475 "ff state $s is not a name of its own (a pin's, or not a name)"
        }
    }
    set c [dict get $ff clocked_on]
    if {$c ni $ins} { ::fetsize::fail 0475 "ff clocked_on $c is not an input ($ins)" }
    set n [dict get $ff next_state]
    foreach p [vars $n] {
        if {$p ni $ins || $p eq $c} { ::fetsize::fail 0475 "ff next_state \"$n\" names $p, not a data input" }
    }
    set ds [data_pins $info]
    set lv [concat {*}[lmap p $ds { list $p 0 }]]
    logic $n $lv
    if {![llength [vars $n]]} { ::fetsize::fail 0475 "ff next_state \"$n\" names no data input" }
}

# The constraints (FE-0476) and what a sequential cell must have (FE-0477),
# after the timing records.
proc fetsize::char::seq_check {info} {
    if {![seq $info]} {
        if {[dict exists $info constraints]} { ::fetsize::fail 0476 "constraints without an 'ff' group" }
        return
    }
    set c [clock_pin $info]
    set st [state_vars $info]
    set ds [data_pins $info]
    set edges [lmap g [timing $info] { if {[dict get $g type] ne "rising_edge"} continue; dict get $g to }]
    foreach {o f} [outputs $info] {
        if {[llength [lmap p [vars $f] { if {$p ni $st} continue; set p }]] && $o ni $edges} {
            ::fetsize::fail 0477 "$o = $f follows the ff state and has no rising_edge record ({from $c to $o type rising_edge})"
        }
    }
    if {![dict exists $info constraints]} { ::fetsize::fail 0477 "a sequential cell has 'constraints' (setup_rising, hold_rising, min_pulse_width)" }
    set seen {}
    foreach r [dict get $info constraints] {
        if {[catch {dict size $r}]} { ::fetsize::fail 0476 "constraint '$r' is not a dict" }
        foreach k [dict keys $r] {
            if {$k ni {pin related type}} { ::fetsize::fail 0476 "constraint $r: unknown key '$k'" }
        }
        foreach k {pin type} {
            if {![dict exists $r $k]} { ::fetsize::fail 0476 "constraint $r: no '$k'" }
        }
        set p [dict get $r pin]
        set t [dict get $r type]
        switch -- $t {
            setup_rising - hold_rising {
                if {$p ni $ds} { ::fetsize::fail 0476 "constraint $t on $p: not a data input ($ds)" }
                if {![dict exists $r related] || [dict get $r related] ne $c} {
                    ::fetsize::fail 0476 "constraint $t on $p: related must be the clock $c"
                }
            }
            min_pulse_width {
                if {$p ne $c} { ::fetsize::fail 0476 "constraint min_pulse_width on $p: not the clock $c" }
                if {[dict exists $r related] && [dict get $r related] ne $c} {
                    ::fetsize::fail 0476 "constraint min_pulse_width: related must be the clock $c itself"
                }
            }
            default { ::fetsize::fail 0476 "constraint on $p: type '$t' is none of setup_rising, hold_rising, min_pulse_width" }
        }
        if {[list $p $t] in $seen} { ::fetsize::fail 0476 "constraint $t on $p given twice" }
        lappend seen [list $p $t]
    }
    foreach t {setup_rising hold_rising} {
        foreach p $ds {
            if {[list $p $t] ni $seen} { ::fetsize::fail 0477 "data input $p has no $t constraint" }
        }
    }
    if {[list $c min_pulse_width] ni $seen} { ::fetsize::fail 0477 "the clock $c has no min_pulse_width constraint" }
}

# The constraints, each {pin related type} (related the clock).
proc fetsize::char::constraints {info} {
    if {![seq $info]} { return {} }
    lmap r [dict get $info constraints] {
        dict create pin [dict get $r pin] related [clock_pin $info] type [dict get $r type]
    }
}
