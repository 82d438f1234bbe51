# The arc re-simulation's gate (tests/benches/resim.tcl, the verdict of
# 02_cells/51_arc_resim, spec.yaml tolerances.arc_resimulated) over several
# items with one failing and the rest passing, fed made-up figures
# (nothing simulated): for every cell, the bench's figures of every arc it
# re-simulates (its codes, its arcs), at every corner, made equal to the
# committed Liberty's entries at the table's middle point, pass; then one
# entry of one arc at one corner is set 1.1 times the tolerance under the
# Liberty's (the Liberty above the bench), then over it (below), the first
# item (first corner, first arc, first entry) and the last (last corner,
# last arc, last entry): the gate must fail at that corner naming that
# entry alone, and pass at every other corner.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests benches bench.tcl]
source [file join $::root tests benches resim.tcl]

set corners [bench::corners]

# The bench figures equal to the Liberty's at point: {tag {entry value}}.
proc honest {L cell model arcs point} {
    set u [dict get [lib::units $L] time]
    set figs {}
    foreach a $arcs {
        set t [group_of $L $cell $model $a]
        foreach {e kind} $::entries {
            dict set figs [bench::arc_tag $a] $e [expr {[lib::at [lib::table $L $t $e] {*}$point] * $u}]
        }
    }
    return $figs
}

foreach cell [bench::cells] {
    bench::try_cell $cell {
        set model [bench::model $cell]
        set arcs [resim_arcs $cell $model]
        set figs {}
        set Ls {}
        foreach corner $corners {
            set L [bench::liberty $cell $corner]
            dict set Ls $corner $L
            set tbl [lib::table $L [group_of $L $cell $model [lindex $arcs 0]] cell_rise]
            set point [list [expr {[llength [dict get $tbl slew]] / 2}] [expr {[llength [dict get $tbl load]] / 2}]]
            dict set figs $corner [honest $L $cell $model $arcs $point]
            judge::expect pass "$cell $corner: the bench's figures equal to the Liberty's, [llength $arcs] arc(s) at point [join $point {}]" resim "" \
                [judge::run {gate $L $cell $model $arcs $point [dict get $figs $corner]}]
        }
        set items {}
        foreach corner $corners {
            foreach a $arcs {
                foreach {e kind} $entries { lappend items [list $corner $a $e $kind] }
            }
        }
        foreach {k side} {-1.1 "the Liberty above the bench" 1.1 "the Liberty below the bench"} {
            foreach it [list [lindex $items 0] [lindex $items end]] pos {first last} {
                lassign $it bad a e kind
                set tag [bench::arc_tag $a]
                set v [dict get $figs $bad $tag $e]
                set t [dict get $bench::tol $kind]
                set sim [expr {$v + $k * max([dict get $t rel] * abs($v), [dict get $t abs])}]
                set name "[bench::arc_name $model $a] $e"
                foreach corner $corners {
                    set f [dict get $figs $corner]
                    if {$corner eq $bad} { dict set f $tag $e $sim }
                    set L [dict get $Ls $corner]
                    set o [judge::run {gate $L $cell $model $arcs $point $f}]
                    set what "$cell: $name at $bad, the $pos item, bench [bench::fmt $kind $sim] against the Liberty's [bench::fmt $kind $v] ($side, [format %.1f [expr {abs($k)}]] x the tolerance); judged at $corner"
                    if {$corner ne $bad} {
                        judge::expect pass $what resim "" $o
                        continue
                    }
                    judge::expect fail $what resim "[judge::lit $name]: *, past the $kind tolerance*" $o
                    set misses [lindex $o 1 1]
                    if {[llength $misses] != 1} { error "$what: [llength $misses] misses, not that one alone: [join $misses {; }]" }
                }
            }
        }
    }
}
bench::finish
