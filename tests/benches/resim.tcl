# Test 51's gate (tests/02_cells/51_arc_resim.tcl): the arcs a cell
# re-simulates, the table point, and the gate itself, the verdict on each
# entry of each arc against the bench's figures. Apart from the test so
# that made-up figures can be judged by the same gate (tests/02_cells/
# 63_one_arc.tcl). The test sets ::first_point before calling point_of;
# needs bench.tcl.
set entries {cell_rise delay cell_fall delay rise_transition transition fall_transition transition}

# The arcs a cell re-simulates: the resim pin's arc (to out, for a cell of
# several outputs), or its groups at codes; or the arcs named pin->out.
proc resim_arcs {cell model} {
    set r [bench::table $cell resim]
    set names [expr {[dict exists $r arcs] ? [dict get $r arcs]
                     : [dict exists $r pin] ? [list [dict get $r pin]->[expr {[dict exists $r out] ? [dict get $r out] : "*"}]]
                     : [error "$cell: no resim arc in cells/$cell/$cell.bench.tcl"]}]
    set out {}
    foreach n $names {
        lassign [split [string map {-> >} $n] >] pin to
        if {[dict exists $r codes]} {
            lappend out {*}[lmap k [dict get $r codes] {bench::arc_at_code $model $pin $k}]
            continue
        }
        set a [lmap x [bench::arcs_of $model $pin * $to] {expr {[dict get $x kind] ne "default" ? $x : [continue]}}]
        if {[llength $a] != 1} { error "$cell: $n has [llength $a] measured arcs; name one (pin->out) or codes in cells/$cell/$cell.bench.tcl" }
        lappend out {*}$a
    }
    return $out
}

proc group_of {L cell model a} { bench::group $L $model $a }

# The gate: each entry of each arc at the point against the bench figures
# (a clock's arc: also its timing_type, the edge the bench saw capture).
# The ok lines, or the gate's mismatch listing every miss.
proc gate {L cell model arcs point figs} {
    set u [dict get [lib::units $L] time]
    set out {}
    set bad {}
    foreach a $arcs {
        set t [group_of $L $cell $model $a]
        set f [dict get $figs [bench::arc_tag $a]]
        if {[dict get $a kind] eq "edge"} {
            set tt [lib::attr $t timing_type ""]
            set msg "[bench::arc_name $model $a] timing_type: liberty $tt, bench rising_edge"
            if {$tt ne "rising_edge"} { lappend bad "$msg (the output moves on the clock's rise, not on its fall)" } else { lappend out $msg }
        }
        foreach {e kind} $::entries {
            set v [expr {[lib::at [lib::table $L $t $e] {*}$point] * $u}]
            set msg "[bench::arc_name $model $a] $e: liberty [bench::fmt $kind $v], bench [bench::fmt $kind [dict get $f $e]]"
            if {[bench::within $kind $v [dict get $f $e]]} { lappend out $msg } else { lappend bad "$msg, [bench::limit $kind]" }
        }
    }
    if {[llength $bad]} { judge::mismatch resim $bad }
    return $out
}

# The table point: the first diagonal point from first_point on at which
# every entry of every arc is large enough for the relative part of the
# tolerance to govern (else the 5.5% copies would not be past it).
proc point_of {L cell model arcs} {
    set u [dict get [lib::units $L] time]
    for {set k [lindex $::first_point 0]} {$k < 7} {incr k} {
        set ok 1
        foreach a $arcs {
            foreach {e kind} $::entries {
                set v [expr {[lib::at [lib::table $L [group_of $L $cell $model $a] $e] $k $k] * $u}]
                set tol [dict get $bench::tol $kind]
                if {[dict get $tol rel] * $v <= 1.2 * [dict get $tol abs]} { set ok 0 }
            }
        }
        if {$ok} { return [list $k $k] }
    }
    error "$cell: no table point where the relative tolerance governs"
}
