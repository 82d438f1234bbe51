# The loop's informed moves, on made-up ring figures (nothing painted or
# simulated), for every cell whose bench is a ring: the LSB move scales the
# main drive by LSB / target (clamped to its range, none when it rounds to
# the present value); the bit-weights move scales each bit's width by its
# ideal over its measured weight, raising the set so none falls below its
# range; a kept one-key move is repeated once, clamped, never to a
# candidate already tried.
source [file join [file dirname [info script]] .. lib.tcl]

# Periods (s) of a ring whose bit i takes weight(i) ps off the period.
proc periods {weights} {
    set out {}
    for {set k 0} {$k < (1 << [llength $weights])} {incr k} {
        set p 1000.0
        set i 0
        foreach w $weights { if {$k & (1 << $i)} { set p [expr {$p - $w}] }; incr i }
        lappend out [expr {$p * 1e-12}]
    }
    return $out
}
# A candidate's record as the loop keeps it: widths and per-corner figures.
proc record {widths weights} {
    set p [periods $weights]
    set f [dict create periods $p lsb [fetsize::codes::lsb $p]]
    set figs [dict create]
    foreach c [fetsize::corners 1] { dict set figs $c $f }
    return [dict create widths $widths figs $figs]
}

set rings [lmap c [cells] { if {![fetsize::codes::has_ring $c]} continue; set c }]
foreach cell $rings {
    set g [set ::${cell}::cell]
    set b [dict get $g bench]
    set ranges [dict get $g ranges]
    set target [fetsize::score::lsb_target $cell]
    set bits [dict get $b bit_widths]
    set w0 [fetsize::extract::params $cell {}]

    # ---- LSB move ----
    set k [dict get $b lsb_width]
    lassign [dict get $ranges $k] lo hi
    set mid [expr {($lo + $hi) / 2}]
    set w [dict replace $w0 $k $mid]
    # binary bit weights 1 2 4 8 x q ps make an LSB of q
    foreach {q want what} [list \
            [expr {2.0 * $target}] [expr {min($hi, 2 * $mid)}] "an LSB twice the target doubles $k (to its range's top)" \
            [expr {$target / 3.0}] [expr {max($lo, round($mid / 3.0))}] "an LSB a third of the target takes $k to a third (or its range's foot)" \
            [expr {$target * 1.01}] $mid "an LSB 1 % over the target leaves $k (it rounds to the same)"] {
        set e [record $w [lmap i {1 2 4 8} { expr {$i * $q} }]]
        set m [fetsize::loop::lsb_move $cell $e $ranges]
        set got [expr {$m eq "" ? $mid : [dict get $m $k]}]
        check {$got == $want && ($m eq "" || [dict remove $m $k] eq [dict remove $w $k])} "$cell: $what: $k $mid -> $got"
    }

    # ---- bit-weights move ----
    # bit 3 weighs 10 where 8 is due: it is scaled least and sits at its
    # range's foot; the others keep their ratio to it
    set w $w0
    foreach t $bits { dict set w $t [lindex [dict get $ranges $t] 0] }
    set weights {1.0 2.0 4.0 10.0}
    set e [record $w $weights]
    set m [fetsize::loop::bit_move $cell $e $ranges]
    set lsb [expr {17.0 / 15}]
    set scale [lmap t $bits i {0 1 2 3} { expr {(1 << $i) / ([lindex $weights $i] / $lsb)} }]
    set ok 1
    foreach t $bits s $scale {
        set lo [lindex [dict get $ranges $t] 0]
        set want [fetsize::um [expr {$lo * $s / [lindex $scale end]}]]
        if {[dict get $m $t] != $want} { set ok 0 }
    }
    check {$ok && [dict get $m [lindex $bits end]] == [lindex [dict get $ranges [lindex $bits end]] 0]} \
        "$cell: bit 3 too heavy (10 for 8): [lmap t $bits { dict get $m $t }] ([lindex $bits end] at its foot, the rest in ratio)"
    set e [record $w {1.0 2.0 4.0 8.0}]
    check {[fetsize::loop::bit_move $cell $e $ranges] eq $w} "$cell: exact binary weights leave the bit widths as they are"
    set e [record $w {1.0 -2.0 4.0 8.0}]
    check {[fetsize::loop::bit_move $cell $e $ranges] eq ""} "$cell: a bit that lengthens the period gives no bit move"
}

# ---- the repeated move ----
set a {mf 6 wn 0.5}
check {[fetsize::loop::delta $a {mf 7 wn 0.5}] eq {mf 1}} "the kept move mf +1 is named"
check {[fetsize::loop::delta $a {mf 7 wn 0.6}] eq ""} "a move of two keys is not repeated"
set ranges {mf {2 8} wn {0.42 0.65}}
check {[fetsize::loop::again {mf 7 wn 0.5} {mf 1} $ranges {}] eq {mf 8 wn 0.5}} "mf +1 repeated: 7 -> 8"
check {[fetsize::loop::again {mf 8 wn 0.5} {mf 1} $ranges {}] eq ""} "mf +1 at the range's top goes nowhere: no move"
check {[fetsize::loop::again {mf 6 wn 0.6} {wn 0.08} $ranges {}] eq {mf 6 wn 0.65}} "wn +0.08 from 0.6 is clamped to 0.65"
check {[fetsize::loop::again {mf 6 wn 0.5} {wn 0.08} $ranges {{mf 6 wn 0.58}}] eq ""} "a repeat already tried is not proposed"
