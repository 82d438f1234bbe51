# The loop's informed moves, on made-up ring figures (nothing painted or
# simulated), for every cell whose bench is a ring: the LSB move scales the
# main drive by LSB / target (clamped to its range, none when it rounds to
# the present value); the bit-weights move scales each bit's width by its
# ideal over its measured weight, raising the set so none falls below its
# range; a kept one-key move is repeated once, clamped, never to a
# candidate already tried; a batch's proposals (below) put the informed
# moves first, then seeded ones, all new and distinct, within the count.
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

# ---- a batch's proposals (loop::proposals, the one place a batch is formed) ----
# Candidates n, n+1 ... of the count, at most size and never past the
# count, each new and distinct: the informed moves first (LSB, bit weights,
# repeated), then seeded one-key moves, each at its own step or the next
# finer one when that step's moves were all tried; a batch of one is the
# loop of one candidate at a time (the first informed move that applies,
# else a seeded one); the same seed proposes the same batch.
proc batch {cell best e last seen n iterations size seed} {
    expr {srand($seed)}
    fetsize::loop::proposals $cell $best $e $last $seen $n $iterations $size
}
foreach cell [cells] {
    set g [set ::${cell}::cell]
    set ranges [dict get $g ranges]
    # every key inside its range, so that each has moves both ways
    set best [fetsize::extract::params $cell [dict map {k r} $ranges {
        lassign $r lo hi
        expr {[string is integer -strict $lo] ? ($lo + $hi) / 2 : [fetsize::um [expr {($lo + $hi) / 2.0}]]}
    }]]
    set ring [fetsize::codes::has_ring $cell]
    if {$ring} {
        # an LSB twice the target and bit 3 too heavy: both informed moves apply
        set q [expr {2.0 * [fetsize::score::lsb_target $cell]}]
        set e [record $best [lmap i {1.0 2.0 4.0 10.0} { expr {$i * $q} }]]
    } else {
        set e [dict create widths $best figs {}]
    }
    # a kept one-key move of the first key with room to repeat it
    set last {}
    dict for {k r} $ranges {
        lassign $r lo hi
        set st [expr {[string is integer -strict $lo] ? 1 : 0.02}]
        if {[dict get $best $k] + $st <= $hi} { set last [list $k $st]; break }
        if {[dict get $best $k] - $st >= $lo} { set last [list $k -$st]; break }
    }
    set want [expr {$ring ? {LSB {bit weights} repeated} : {repeated}}]
    set cands [batch $cell $best $e $last [list $best] 1 24 8 7]
    set hows [lmap c $cands { lindex $c 2 }]
    set ws [lmap c $cands { lindex $c 1 }]
    check {[llength $cands] == 8 && [lrange $hows 0 [llength $want]-1] eq $want
           && [lsort -unique [lrange $hows [llength $want] end]] eq "seeded"} \
        "$cell: a batch of 8: the informed moves first ([join $want {, }]), then seeded ones: $hows"
    check {[llength [lsort -unique $ws]] == 8 && $best ni $ws} "$cell: its 8 candidates are distinct and none was tried"
    check {[lmap c $cands { lindex $c 0 }] eq {1 2 3 4 5 6 7 8}} "$cell: numbered 1..8 of the count"
    foreach c $cands {
        lassign $c - w how
        if {$how ne "seeded"} continue
        set moved [lmap k [dict keys $w] { if {[dict get $w $k] == [dict get $best $k]} continue; set k }]
        if {[llength $moved] != 1} { error "$cell: seeded move $w moves [llength $moved] keys" }
        lassign [dict get $ranges [lindex $moved 0]] lo hi
        set v [dict get $w [lindex $moved 0]]
        if {$v < $lo || $v > $hi} { error "$cell: seeded move $w leaves the range" }
    }
    puts "ok: $cell: each seeded move moves one key within its range"
    check {[batch $cell $best $e $last [list $best] 1 24 8 7] eq $cands} "$cell: the same seed proposes the same batch"
    # a batch of one: the first informed move that applies, then the next
    set one [batch $cell $best $e $last [list $best] 1 24 1 7]
    check {[llength $one] == 1 && [lindex $one 0 2] eq [lindex $want 0]} "$cell: a batch of one is the first informed move ([lindex $want 0])"
    set two [batch $cell $best $e $last [list $best [lindex $one 0 1]] 1 24 1 7]
    set next [expr {$ring ? "bit weights" : "seeded"}]
    check {[lindex $two 0 2] eq $next} "$cell: with it tried, a batch of one is the next ($next)"
    # the count: candidates 22..24 of 24 leave room for 3; 25 of 24 for none
    set tail [batch $cell $best $e $last [list $best] 22 24 8 7]
    check {[lmap c $tail { lindex $c 0 }] eq {22 23 24}} "$cell: from 22 of 24, a batch of 8 has 3 candidates (22 23 24)"
    check {![llength [batch $cell $best $e $last [list $best] 25 24 8 7]]} "$cell: past the count, no candidate"
    # a batch larger than the one-key moves from best: every one of them
    # once (at most 2 per key and step), then none is left
    set all [batch $cell $best {widths {} figs {}} {} [list $best] 1 100 100 7]
    set nsteps [llength [dict get [fetsize::tech tune] steps]]
    check {[lsort -unique [lmap c $all { lindex $c 2 }]] eq "seeded" && [llength $all] < 100
           && [llength $all] <= 2 * [dict size $ranges] * $nsteps} \
        "$cell: a batch of 100: [llength $all] distinct seeded moves, every one-key move from the best (at most 2 per key and step)"
    set seen [concat [list $best] [lmap c $all { lindex $c 1 }]]
    check {![llength [batch $cell $best {widths {} figs {}} {} $seen 1 100 100 7]]} "$cell: with every one of them tried, no candidate"
}

# ---- the batch size and the workers, both sides of each gate ----
rename fetsize::loop::run real_run
proc fetsize::loop::run {cell n seed start size} { error "LOOP batch $size" }
must_fail {FE-0906:*} {fetsize::cmd::tune -cell fe_dcoen_1 -batch 0} "tune -batch 0"
must_fail {FE-0906:*} {fetsize::cmd::tune -cell fe_dcoen_1 -batch 2.5} "tune -batch 2.5"
catch {fetsize::cmd::tune -cell fe_dcoen_1 -batch 1} msg
check {$msg eq "LOOP batch 1"} "tune -batch 1 reaches the loop with batches of one"
catch {fetsize::cmd::tune -cell fe_dcoen_1} msg
check {$msg eq "LOOP batch [dict get [fetsize::tech tune] batch]"} "tune without -batch: batches of tech/tune.tcl's [dict get [fetsize::tech tune] batch]"
rename fetsize::loop::run {}
rename real_run fetsize::loop::run
set keep [array get env FETSIZE_JOBS]
set env(FETSIZE_JOBS) 0
must_fail {FE-0311:*} {fetsize::batch::jobs} "FETSIZE_JOBS 0"
set env(FETSIZE_JOBS) 1
check {[fetsize::batch::jobs] == 1} "FETSIZE_JOBS 1: one worker at a time"
unset env(FETSIZE_JOBS)
array set env $keep
# sessions of a batch (tech/tune.tcl per_session {jobs n}): the whole
# batch in one per corner when the workers are no more than the corners,
# fewer per session with more workers but never under n; a ring's one each
set nc [llength [fetsize::corners 1]]
foreach cell [cells] {
    set per [dict get [fetsize::tech tune] per_session [fetsize::score::kind [dict get [set ::${cell}::cell] bench]]]
    foreach jobs [list $nc [expr {2 * $nc}] [expr {8 * $nc}]] {
        set env(FETSIZE_JOBS) $jobs
        set want [expr {[lindex $per 0] ne "jobs" ? $per : max([lindex $per 1], (8 + $jobs / $nc - 1) / ($jobs / $nc))}]
        check {[fetsize::batch::per_session $cell 8] == $want} "$cell: with $jobs workers, $want of a batch of 8 per session (per_session $per)"
    }
}
unset env(FETSIZE_JOBS)
array set env $keep
