# Damaged copies of an extracted netlist, for the benches' planted faults:
# each cell's damage table (tests/cases/damage/<cell>.tcl, read below) says
# how, and what the gate that must catch it must say. Needs bench.tcl (pins).
#
# Extracted device lines: X<n> d g s b model params. A node's base name drops
# Magic's .tN/.nN suffix. Where a node has no label of its own (a gate's
# output inside the cell, a stack's inner node) a table names it by a
# selector "type:g1:g2": the one node that is no pin and that devices of
# type gated by g1 and devices gated by g2 both touch (by drain or source).
# In a NAND2 nfet:A:B is its stack's inner node and pfet:A:B its output;
# inv:g names an inverter's output by its input (below).
proc bench::base {node} { regsub {\.[tn][0-9]+$} $node "" }

proc bench::device {w type} {
    expr {[string match -nocase x* [lindex $w 0]] && [llength $w] >= 6
          && [string match *__${type}_01v8 [lindex $w 5]]}
}

# The subckt's pins, from its own first .subckt line.
proc bench::own_pins {text} {
    pins $text [lindex [regexp -inline -nocase -line {^\.subckt\s+(\S+)} $text] 1]
}

# Non-pin nodes (base names) that devices of type gated by g touch.
proc bench::inner_of {text type g} {
    set pins [own_pins $text]
    set on {}
    foreach line [split $text \n] {
        set w [regexp -inline -all {\S+} $line]
        if {![device $w $type] || [base [lindex $w 2]] ne $g} continue
        foreach k {1 3} {
            set n [base [lindex $w $k]]
            if {[string toupper $n] ni $pins && $n ni $on} { lappend on $n }
        }
    }
    return $on
}

# Nodes shared by type devices gated by a and by b (no pin).
proc bench::shared {text type a b} {
    set nb [inner_of $text $type $b]
    lmap n [inner_of $text $type $a] { expr {$n in $nb ? $n : [continue]} }
}

# A node name, or a selector resolved to its one node: type:g1:g2, or
# inv:g (the output of the inverter gated by g: the node that is no pin
# which an nfet gated by g joins to a pin and a pfet gated by g joins to a
# pin; g a name or itself inv:.., so inv:inv:CLK is a clock buffer's output).
proc bench::node {text sel} {
    if {[regexp {^inv:(.+)$} $sel -> g]} {
        set g [node $text $g]
        set pins [own_pins $text]
        set on {nfet {} pfet {}}
        foreach line [split $text \n] {
            set w [regexp -inline -all {\S+} $line]
            foreach type {nfet pfet} {
                if {![device $w $type] || [base [lindex $w 2]] ne $g} continue
                foreach {k o} {1 3 3 1} {
                    set n [base [lindex $w $k]]
                    if {[string toupper $n] ni $pins && [string toupper [base [lindex $w $o]]] in $pins} { dict lappend on $type $n }
                }
            }
        }
        set n [lsort -unique [lmap x [dict get $on nfet] {expr {$x in [dict get $on pfet] ? $x : [continue]}}]]
        if {[llength $n] != 1} { error "bench: selector $sel names [llength $n] nodes ([join $n {, }]), not one" }
        return [lindex $n 0]
    }
    if {![regexp {^(nfet|pfet):([^:]+):([^:]+)$} $sel -> type a b]} { return $sel }
    set n [shared $text $type $a $b]
    if {[llength $n] != 1} { error "bench: selector $sel names [llength $n] nodes ([join $n {, }]), not one" }
    return [lindex $n 0]
}

# Apply cmd to each device line of model type (nfet/pfet) whose gate is pin and
# that touches every node of touch (any terminal, by base name; pin and
# touch may be selectors); count: how many (all or N). cmd gets the word list
# {name d g s b model ...} and returns the new list; a selector among its
# words is resolved too.
proc bench::edit {text type pin touch count cmd} {
    set pin [node $text $pin]
    set touch [lmap t $touch {node $text $t}]
    set cmd [lmap t $cmd {node $text $t}]
    set out {}
    set n 0
    foreach line [split $text \n] {
        set w [regexp -inline -all {\S+} $line]
        if {[device $w $type] && [base [lindex $w 2]] eq $pin
            && ($count eq "all" || $n < $count)} {
            set terms [lmap t [lrange $w 1 4] {base $t}]
            set all 1
            foreach t $touch { if {$t ni $terms} { set all 0 } }
            if {$all} {
                incr n
                set line [join [{*}$cmd $w] " "]
            }
        }
        lappend out $line
    }
    if {!$n} { error "bench: no $type device with gate $pin touching $touch" }
    return [join $out \n]
}

# Terminal(s) on node cut off to a fresh dangling node.
proc bench::cut {node w} {
    foreach k {1 3} {
        if {[base [lindex $w $k]] eq $node} { lset w $k cut_[lindex $w 0]_$k }
    }
    return $w
}

proc bench::remodel {model w} { lset w 5 $model; return $w }

# The gates a and b exchanged inside the stacks they share: every device of
# type gated by a or b that touches an inner node (no pin) lying between a
# device gated by a and one gated by b. In a NAND2 that is every A and EN
# nMOS; in a trim cell the tristate units of enable b, not the main inverter
# nor the inverter that makes b's complement; in a cell of several NAND2s
# only the stack where a and b meet.
proc bench::swap_gates {text type a b} {
    set a [node $text $a]
    set b [node $text $b]
    set inner [shared $text $type $a $b]
    if {![llength $inner]} { error "bench: no inner node between $type devices gated by $a and by $b" }
    set out {}
    foreach line [split $text \n] {
        set w [regexp -inline -all {\S+} $line]
        set g [lindex $w 2]
        if {[device $w $type] && [base $g] in [list $a $b]
            && ([base [lindex $w 1]] in $inner || [base [lindex $w 3]] in $inner)} {
            set from [base $g]
            set to [expr {$from eq $a ? $b : $a}]
            lset w 2 $to[string range $g [string length $from] end]
            set line [join $w " "]
        }
        lappend out $line
    }
    return [join $out \n]
}

# A damaged copy of a netlist by a table entry's how (tests/cases/damage/<cell>.tcl):
# {edit type gate touch count cmd} or {swap type a b}.
proc bench::damage_net {text how} {
    set args [lassign $how op]
    switch $op {
        edit { edit $text {*}$args }
        swap { swap_gates $text {*}$args }
        default { error "bench: damage '$op'" }
    }
}

# --- the damage tables -----------------------------------------------------------
# A cell's damaged netlists are test bugs, not views: they live under tests/,
# one file a cell, tests/cases/damage/<cell>.tcl (a new cell's folder holds
# its views and nothing else; its damage table is written there, and tests
# 50 and 52 fail for a cell without one). The file calls, for each damaged
# netlist,
#   damage <test> <name> {
#       bug   "deliberate test bug: <what is damaged>"       (the first line)
#       gate  "<which gate must catch it>"                    (the second)
#       must  {<what that gate must say: a glob on one of its misses>}
#       how   {<the damage: edit ... or swap ..., above>}
#       ?points {{i j} ..}? ?codes {k ..}?   (entries: where the damage shows)
#   }
# test: function (test 50's function gate) or entries (test 52's entry gate
# against the committed Liberty). must "pass": the damage changes nothing
# that test's gate sees, and its gate text names the gate that does see it.
namespace eval bench { variable damages [dict create] }

# The damaged netlists of a cell for a test: name -> {bug gate must how ...
# what}, what being the bug without its "deliberate test bug: ".
proc bench::damages {cell test} {
    variable damages
    variable root
    if {![dict exists $damages $cell]} {
        set f [file join $root tests cases damage $cell.tcl]
        if {![file exists $f]} { error "bench: $cell has no damage table (tests/cases/damage/$cell.tcl)" }
        namespace eval ::bench::dfile {
            variable defs {}
            proc damage {test name fields} {
                variable defs
                set keys [dict keys $fields]
                if {[lrange $keys 0 1] ne {bug gate} || ![string match "deliberate test bug: ?*" [dict get $fields bug]]} {
                    error "damage $test $name: its first lines must be bug \"deliberate test bug: ...\" and gate (which gate must catch it)"
                }
                foreach k {must how} { if {$k ni $keys} { error "damage $test $name: no $k" } }
                foreach k $keys { if {$k ni {bug gate must how points codes}} { error "damage $test $name: unknown field $k" } }
                if {$test ni {function entries}} { error "damage $test $name: the test is function or entries" }
                dict set fields what [string range [dict get $fields bug] [string length "deliberate test bug: "] end]
                dict set defs $test $name $fields
            }
        }
        namespace eval ::bench::dfile [list source $f]
        dict set damages $cell $::bench::dfile::defs
        namespace delete ::bench::dfile
    }
    set d [dict get $damages $cell]
    if {![dict exists $d $test] || ![dict size [dict get $d $test]]} {
        error "bench: $cell has no $test damage in tests/cases/damage/$cell.tcl"
    }
    dict get $d $test
}

# A copy of a netlist that crashes the bench (each test judges one: it must
# be a failure of the bench, never caught): the cell's subckt renamed to
# name and one device line cut short, so ngspice cannot parse it.
proc bench::crash_net {text cell name} {
    set out {}
    set done 0
    foreach line [split [rename $text $cell $name] \n] {
        set w [regexp -inline -all {\S+} $line]
        if {!$done && [device $w nfet]} {
            # a deliberate test bug: the device line without its gate,
            # source, bulk and model (a syntax error to ngspice)
            set line "[lindex $w 0] [lindex $w 1]"
            set done 1
        }
        lappend out $line
    }
    if {!$done} { error "bench: no nfet line in $cell's netlist to cut short" }
    join $out \n
}
