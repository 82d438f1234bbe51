# The Liberty entries' gate against the independent bench (tests/benches/
# entries.tcl `gate`, the verdict of 02_cells/52_liberty_entries; the
# tolerances of tests/benches/tolerances.tcl) over several items with one
# failing and the rest passing, fed made-up figures (nothing simulated):
# for every cell, the bench's figures of every arc (each code's, each
# state's group; a sequential cell's clock and data arcs, judged by its
# own gate, seq_gate of tests/benches/entries_seq.tcl) at a table point,
# at every corner, made equal to the committed Liberty's (delays,
# transitions, the energy of an edge as the Liberty's figure for it plus
# C_load V^2 / 2, the sense, the edge a capture gives) pass. Then
# one entry of one arc at one corner is set 1.1 times the tolerance under
# the Liberty's (the Liberty above the bench), then over it (below), at the
# first item (first corner, arc, entry) and the last: the gate must fail at
# that corner naming that entry alone, and pass at every other corner. An
# item is an arc's own entry that leaves its default group's reference
# (the slowest member, or each entry the largest) as it was: one that moves
# it fails the default group too, by design.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests benches bench.tcl]

set corners [bench::corners]
set timing_entries {cell_rise delay cell_fall delay rise_transition transition fall_transition transition}
set power_entries {rise_power rise fall_power fall}
source [file join $::root tests benches entries.tcl]
source [file join $::root tests benches entries_seq.tcl]

# The bench figures of arc a equal to the Liberty's at pt (SI).
proc honest_arc {L model a pt vdd} {
    set cell [dict get $model cell]
    set u [lib::units $L]
    set t [bench::group $L $model $a]
    set p [bench::group $L $model $a internal_power]
    set tbl [lib::table $L $t cell_rise]
    lassign $pt i j
    set f [dict create slew [lindex [dict get $tbl slew] $i] load [lindex [dict get $tbl load] $j] \
               sense [lib::attr $t timing_sense]]
    foreach {e kind} $::timing_entries {
        dict set f $e [expr {[lib::at [lib::table $L $t $e] $i $j] * [dict get $u time]}]
    }
    set half [expr {[dict get $f load] * $vdd * $vdd / 2}]
    foreach {e edge} $::power_entries {
        dict set f ${edge}_energy [expr {[lib_energy $L $model $a $e $pt $f] + $half}]
    }
    if {[dict get $a kind] eq "edge"} { dict set f out_on_in_rise [ff_says $L $cell $model [dict get $a out]] }
    return $f
}

# The Liberty's energy (J) of an arc's edge at pt, as its gate takes it.
proc lib_energy {L model a e pt f} {
    set p [bench::group $L $model $a internal_power]
    if {[bench::is_seq $model]} { return [lindex [lib_arc_energy $L [dict get $model cell] $model $a $p $e $pt $f] 0] }
    entry $L $p $e $pt $f [dict get [lib::units $L] energy]
}

# The cell's gate on s: entries' gate, or a sequential cell's, without the
# header, coverage and code order (the figures judged are the arcs').
proc judged {L cell model s vdd} {
    if {[bench::is_seq $model]} { return [seq_gate $L $cell $model $s $vdd 0] }
    gate $L $cell $model $s $vdd "" 0 0
}

# The simulation s of a cell: every arc with figures of its own (not a
# default group: the gate judges that against its members') at pt.
proc honest {L model pt vdd} {
    set s {}
    foreach a [dict get $model arcs] {
        if {[dict get $a kind] eq "default"} continue
        dict set s arcs [bench::arc_tag $a] $pt [honest_arc $L $model $a $pt $vdd]
    }
    return $s
}

# The default groups' references in s (their figures), as the gate takes them.
proc refs {model s pt} {
    lmap a [dict get $model arcs] {
        if {[dict get $a kind] ne "default"} continue
        reference $model $s $a $pt
    }
}

# s with arc tag's entry e set so that the Liberty's v lies k times the
# tolerance of kind off it; {s the planted figure}.
proc plant {s tag pt e kind v k vdd} {
    set t [dict get $bench::tol $kind]
    set x [expr {$v + $k * max([dict get $t rel] * abs($v), [dict get $t abs])}]
    if {$kind eq "energy"} {
        set f [dict get $s arcs $tag $pt]
        set key [expr {$e eq "rise_power" ? "rise_energy" : "fall_energy"}]
        dict set s arcs $tag $pt $key [expr {$x + [dict get $f load] * $vdd * $vdd / 2}]
    } else {
        dict set s arcs $tag $pt $e $x
    }
    list $s $x
}

foreach cell [bench::cells] {
    bench::try_cell $cell {
        set model [bench::model $cell]
        set Ls {}; set ss {}
        foreach corner $corners {
            set L [bench::liberty $cell $corner]
            dict set Ls $corner $L
            set tbl [lib::table $L [bench::group $L $model [lindex [dict get $model arcs] 0]] cell_rise]
            set pt [list [expr {[llength [dict get $tbl slew]] / 2}] [expr {[llength [dict get $tbl load]] / 2}]]
            set ::points [list $pt]
            set vdd [bench::vdd $corner]
            dict set ss $corner [honest $L $model $pt $vdd]
            judge::expect pass "$cell $corner: the bench's figures equal to the Liberty's, [llength [dict get $model arcs]] arcs at point [pt_id $pt]" entries "" \
                [judge::run {judged $L $cell $model [dict get $ss $corner] $vdd}]
        }
        # the items, each side: {corner tag e kind name}, those leaving every
        # default group's reference as it was
        foreach {k side} {-1.1 "the Liberty above the bench" 1.1 "the Liberty below the bench"} {
            set items {}
            foreach corner $corners {
                set L [dict get $Ls $corner]
                set s [dict get $ss $corner]
                set vdd [bench::vdd $corner]
                set before [refs $model $s $pt]
                foreach a [dict get $model arcs] {
                    if {[dict get $a kind] eq "default"} continue
                    set tag [bench::arc_tag $a]
                    foreach {e kind} [concat $timing_entries {*}[lmap {e edge} $power_entries {list $e energy}]] {
                        set f [dict get $s arcs $tag $pt]
                        set v [expr {$kind eq "energy" ? [lib_energy $L $model $a $e $pt $f]
                                     : [lib::at [lib::table $L [bench::group $L $model $a] $e] {*}$pt] * [dict get [lib::units $L] time]}]
                        lassign [plant $s $tag $pt $e $kind $v $k $vdd] s2 x
                        if {[refs $model $s2 $pt] ne $before} continue
                        lappend items [list $corner $tag $e $kind [bench::arc_name $model $a] $v $x $s2]
                    }
                }
            }
            if {![llength $items]} { error "$cell: no arc entry leaves its default group's reference as it was ($side)" }
            foreach it [list [lindex $items 0] [lindex $items end]] pos {first last} {
                lassign $it bad tag e kind name v x s2
                set why "[judge::lit "$name $e"]* at [pt_id $pt]: *, past the $kind tolerance*"
                foreach corner $corners {
                    set L [dict get $Ls $corner]
                    set s [expr {$corner eq $bad ? $s2 : [dict get $ss $corner]}]
                    set vdd [bench::vdd $corner]
                    set out [judge::run {judged $L $cell $model $s $vdd}]
                    set what "$cell: $name $e at $bad, the $pos of [llength $items] items, bench [bench::fmt $kind $x] against the Liberty's [bench::fmt $kind $v] ($side, [format %.1f [expr {abs($k)}]] x the tolerance); judged at $corner"
                    if {$corner ne $bad} {
                        judge::expect pass $what entries "" $out
                        continue
                    }
                    judge::expect fail $what entries $why $out
                    set m [lindex $out 1 1]
                    if {[llength $m] != 1} { error "$what: [llength $m] misses, not that one alone: [join [lrange $m 0 3] {; }]" }
                }
            }
        }
    }
}
bench::finish
