# The width loop. For each candidate: paint, extract R+C per corner, one
# ngspice session per corner (the corners at once), score by the cell's
# bench (tcl/score.tcl), pin access; then move: a trim cell's main drive
# scaled by its LSB against the target (lsb_move), its bit widths rescaled
# by their measured weights in the best ring (bit_move), the last
# kept one-key move once more (again), or one width (seeded choice,
# coarse-to-fine steps; an integer key such as a finger count by whole
# steps); keep the move if the score improves. The count of candidates
# is fixed. One progress line per candidate.

namespace eval fetsize::loop {}

# Evaluate one width dict in its own run folder (over: floorplan overrides).
proc fetsize::loop::evaluate {cell widths dir {over {}}} {
    set r [::fetsize::extract::paint $cell $widths $dir $over]
    set f [dict get $r shapes frame]
    set area [expr {[dict get $f width] * [dict get $f height]}]
    return [judge $cell $dir [dict get $r widths] $area [::fetsize::access::of_layout $cell $dir]]
}

# Evaluate a layout already in dir (a copy edited by hand or by a test) as
# evaluate does a painted candidate: the same access gate, then R+C per
# corner and the score; the area is the layout's own boundary. widths only
# label the result.
proc fetsize::loop::evaluate_layout {cell dir {widths {}}} {
    ::fetsize::extract::load_cell $cell
    set v [::fetsize::access::view $cell $dir]
    return [judge $cell $dir $widths [expr {[dict get $v w] * [dict get $v h]}] \
                [::fetsize::access::of_view $v]]
}

# The loop's access gate: the control pins short of access points.
proc fetsize::loop::gate {cell acc} {
    upvar #0 ::${cell}::cell geom
    return [::fetsize::access::short $acc [dict get $geom control] \
                [dict get [::fetsize::tech tune] access_min]]
}

# The gates and the score of a candidate laid out in dir, with its pin
# access acc. A candidate whose control pin is short of access points is
# rejected before any simulation; a ring that is not strictly monotonic
# after it. Returns {widths area access short figs score why}: why lists
# the reasons of a rejection (score Inf).
proc fetsize::loop::judge {cell dir widths area acc} {
    set short [gate $cell $acc]
    set e [dict create widths $widths area $area access $acc short $short]
    if {[llength $short]} {
        return [dict merge $e [dict create figs {} score Inf why $short]]
    }
    set figs [::fetsize::score::figures $cell $dir]
    set why [::fetsize::score::reject $cell $figs]
    set score [expr {[llength $why] ? "Inf" : [::fetsize::score::value $cell $figs $area]}]
    return [dict merge $e [dict create figs $figs score $score why $why]]
}

# The next candidate: one key moved by the step of this iteration (a key
# with whole-number bounds, a finger count, by 1), in a seeded direction,
# clamped to the cell's range and the grid.
proc fetsize::loop::propose {best ranges step seen} {
    set keys [lsort [dict keys $ranges]]
    for {set try 0} {$try < 2 * [llength $keys]} {incr try} {
        set k [lindex $keys [expr {int(rand() * [llength $keys])}]]
        set dir [expr {rand() < 0.5 ? -1 : 1}]
        lassign [dict get $ranges $k] lo hi
        # a key with whole-number bounds (fingers) moves by whole steps
        set st [expr {[string is integer -strict $lo] && [string is integer -strict $hi] ? 1 : $step}]
        foreach d [list $dir [expr {-$dir}]] {
            set w [expr {[dict get $best $k] + $d * $st}]
            set w [::fetsize::um [expr {min($hi, max($lo, $w))}]]
            set cand [dict replace $best $k $w]
            if {$cand ni $seen} { return $cand }
        }
    }
    return ""
}

# A move informed by a ring candidate's LSB (bench lsb_width: the width
# key of the drive the trim steps are measured against, the main
# inverter's fingers, so that the LSB goes about as 1 / its value): that
# key scaled by the LSB at the score's lsb_corner over the cell's target,
# rounded to a whole step (a finger count) or the grid, clamped to its
# range. Empty when the cell names no lsb_width, e has no ring or the
# scaled value rounds to the present one.
proc fetsize::loop::lsb_move {cell e ranges} {
    upvar #0 ::${cell}::cell geom
    set b [dict get $geom bench]
    if {![dict exists $b lsb_width] || ![dict size [dict get $e figs]]} { return "" }
    set k [dict get $b lsb_width]
    set corner [dict get [::fetsize::tech tune] ring lsb_corner]
    set lsb [expr {[dict get $e figs $corner lsb] * 1e12}]
    if {$lsb <= 0} { return "" }
    set v [expr {[dict get $e widths $k] * $lsb / [::fetsize::score::lsb_target $cell]}]
    lassign [dict get $ranges $k] lo hi
    set v [expr {min($hi, max($lo, $v))}]
    set v [expr {[string is integer -strict $lo] ? round($v) : [::fetsize::um $v]}]
    if {$v == [dict get $e widths $k]} { return "" }
    return [dict replace [dict get $e widths] $k $v]
}

# The one key that b changes from a, and by how much: {key delta}; empty
# when more or fewer than one key changed.
proc fetsize::loop::delta {a b} {
    set out {}
    dict for {k v} $b {
        if {$v != [dict get $a $k]} { lappend out $k [expr {$v - [dict get $a $k]}] }
    }
    expr {[llength $out] == 2 ? $out : {}}
}

# The kept move {key delta} made once more from best, clamped to the range
# and the grid; empty when there is none, it goes nowhere or was tried.
proc fetsize::loop::again {best last ranges seen} {
    if {![llength $last]} { return "" }
    lassign $last k d
    lassign [dict get $ranges $k] lo hi
    set w [::fetsize::um [expr {min($hi, max($lo, [dict get $best $k] + $d))}]]
    set cand [dict replace $best $k $w]
    if {$w == [dict get $best $k] || $cand in $seen} { return "" }
    return $cand
}

# A move informed by a ring candidate's periods (bench bit_widths: the
# width key of each code bit, LSB first): each bit's measured weight is its
# mean period step over every pair of codes that differ in that bit alone,
# in LSB, at each corner; its width is scaled by the ideal weight 2^i over
# the measured one (the mean over corners), the set raised together if one
# would fall below its range. Empty when the cell has no bits or e no ring.
proc fetsize::loop::bit_move {cell e ranges} {
    upvar #0 ::${cell}::cell geom
    set b [dict get $geom bench]
    if {![dict exists $b bit_widths] || ![dict size [dict get $e figs]]} { return "" }
    set keys [dict get $b bit_widths]
    set n [llength $keys]
    set want {}
    foreach k $keys {
        set i [lsearch $keys $k]
        set sum 0.0
        set cnt 0
        dict for {c f} [dict get $e figs] {
            set p [dict get $f periods]
            set lsb [dict get $f lsb]
            for {set code 0} {$code < (1 << $n)} {incr code} {
                if {$code & (1 << $i)} continue
                set sum [expr {$sum + ([lindex $p $code] - [lindex $p [expr {$code | (1 << $i)}]]) / $lsb}]
                incr cnt
            }
        }
        set d [expr {$sum / $cnt}]
        if {$d <= 0} { return "" }
        lappend want $k [expr {[dict get $e widths $k] * (1 << $i) / $d}]
    }
    set raise 1.0
    foreach {k w} $want { set raise [expr {max($raise, [lindex [dict get $ranges $k] 0] / $w)}] }
    set out [dict get $e widths]
    foreach {k w} $want {
        lassign [dict get $ranges $k] lo hi
        dict set out $k [::fetsize::um [expr {min($hi, max($lo, $w * $raise))}]]
    }
    return $out
}

# One progress line per candidate.
proc fetsize::loop::progress {cell n iterations e kept} {
    set sc [dict get $e score]
    puts "tune $cell: candidate $n/$iterations [dict get $e widths]: score [num %.3f $sc], $kept"
    flush stdout
}

# Run the loop. Returns {best ... rows {...}} and writes nothing to the
# sources (see writeback). Each row has kept (start, yes, no, rejected) and
# why.
proc fetsize::loop::run {cell iterations seed {start {}}} {
    ::fetsize::extract::load_cell $cell
    upvar #0 ::${cell}::cell geom
    set t [::fetsize::tech tune]
    set steps [dict get $t steps]
    expr {srand($seed)}
    set best [::fetsize::extract::params $cell $start]
    set seen [list $best]
    set e [evaluate $cell $best [::fetsize::run_dir $cell tune/0]]
    if {[llength [dict get $e short]]} {
        ::fetsize::fail 0901 "$cell: start point rejected: [join [dict get $e short] {; }]"
    }
    set why [expr {[llength [dict get $e why]] ? "start, [join [dict get $e why] {; }]" : "start"}]
    set rows [list [dict merge $e [dict create n 0 kept start why $why]]]
    progress $cell 0 $iterations $e $why
    set score [dict get $e score]
    set best_e $e
    set last {}   ;# the last kept one-key move {key delta}
    for {set i 1} {$i <= $iterations} {incr i} {
        set step [lindex $steps [expr {min(($i - 1) * [llength $steps] / max($iterations, 1), [llength $steps] - 1)}]]
        # the LSB's move and the bits' move from the best ring first, then
        # the last kept one-key move once more (it went downhill), else a
        # seeded one
        set cand [lsb_move $cell $best_e [dict get $geom ranges]]
        set how "LSB"
        if {$cand eq "" || $cand in $seen} {
            set cand [bit_move $cell $best_e [dict get $geom ranges]]
            set how "bit weights"
        }
        if {$cand eq "" || $cand in $seen} {
            set cand [again $best $last [dict get $geom ranges] $seen]
            set how "repeated"
        }
        if {$cand eq ""} {
            set cand [propose $best [dict get $geom ranges] $step $seen]
            set how "seeded"
        }
        if {$cand eq ""} continue   ;# every move of this step was tried: next step
        lappend seen $cand
        set e [evaluate $cell $cand [::fetsize::run_dir $cell tune/$i]]
        if {$how eq "repeated"} { set last {} }   ;# a repeat is tried once
        if {[llength [dict get $e why]]} {
            set kept rejected
            set why [join [dict get $e why] {; }]
        } elseif {[dict get $e score] < $score} {
            set kept yes
            set why "$how move: lower score than the best so far"
            set last [expr {$how in {"bit weights" LSB} ? {} : [delta $best $cand]}]
            set best $cand
            set best_e $e
            set score [dict get $e score]
        } else {
            set kept no
            set why "$how move: score not lower than the best"
        }
        lappend rows [dict merge $e [dict create n $i kept $kept why $why]]
        progress $cell $i $iterations $e "$kept: $why"
    }
    return [dict create best $best score $score rows $rows seed $seed iterations $iterations]
}

# Write the chosen widths into the cell's sources in srcdir: the _defaults
# of <cell>.tcl and the w= of the hand CDL (by device name, per the cell's
# cdl_widths map), and the report <cell>.tune.md.
proc fetsize::loop::writeback {cell result srcdir} {
    upvar #0 ::${cell}::cell geom
    set best [dict get $result best]
    set tcl [file join $srcdir $cell.tcl]
    set src [::fetsize::read_file $tcl]
    if {![regsub {return \{[^\}]*\} ;# tuned} $src "return {$best} ;# tuned" src]} {
        ::fetsize::fail 0902 "$tcl: no '_defaults' line marked ';# tuned'"
    }
    set cdl [file join $srcdir $cell.cdl]
    set text [cdl_widths $cell [::fetsize::read_file $cdl] $best]
    ::fetsize::write_file $tcl $src
    ::fetsize::write_file $cdl $text
    ::fetsize::write_file [file join $srcdir $cell.tune.md] [report $cell $result]
}

# The hand CDL with its device widths set from a width dict: only the w=
# of each device line changes. The cell's cdl_widths maps device names
# (glob patterns, first match) to Tcl expressions of the width keys.
proc fetsize::loop::cdl_widths {cell text widths} {
    upvar #0 ::${cell}::cell geom
    set map [dict get $geom cdl_widths]
    set lines {}
    foreach line [split $text \n] {
        set dev [lindex [regexp -inline {^X\S+} $line] 0]
        foreach {name e} [expr {$dev eq "" ? {} : [dict get $geom cdl_widths]}] {
            if {[string match $name $dev]} {
                set w [apply {{vars e} { dict with vars {}; expr $e }} $widths $e]
                regsub {w=[0-9.]+} $line "w=[::fetsize::um $w]" line
                break
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# The tuning report <cell>.tune.md: how candidates were judged, then every
# candidate's figures at each corner, its access, score and verdict.
proc fetsize::loop::report {cell result} {
    upvar #0 ::${cell}::cell geom
    set t [::fetsize::tech tune]
    set ring [expr {[::fetsize::score::kind [dict get $geom bench]] eq "ring"}]
    set s "# $cell: width tuning\n\n"
    append s "Made by `make tune CELL=$cell`: [dict get $result iterations] iterations after the start "
    append s "point ([expr {[llength [dict get $result rows]] - 1}] candidates evaluated; an iteration whose "
    append s "every move was already tried evaluates none), seed [dict get $result seed]. Each candidate is "
    append s "painted, extracted with R and C "
    append s "in each corner's Magic extract style and simulated in one ngspice session per corner: "
    append s [expr {$ring ? [ring_text $cell] : [chain_text]}]
    append s " Moves, the first one not yet tried: [moves_text $ring]"
    append s " A candidate whose control pin has fewer than "
    append s "[dict get $t access_min] access points is rejected.\n\n"
    set corners [::fetsize::corners 1]
    set pins [dict get $geom control]
    set cols [expr {$ring ? {P0/P15 (ps)} : {tr/tf (ps)}}]
    set more [expr {$ring ? {LSB (ps) | worst DNL (LSB) | margin (LSB) | E (fJ)} : {E (fJ)}}]
    set hdr "| # | widths (um) |"
    foreach c $corners { append hdr " $c $cols | $more |" }
    append hdr " area (um2) | access [join $pins /] (worst) | score | kept |"
    set n [llength [regexp -all -inline {\|} $hdr]]
    append s "$hdr\n|[string repeat { --- |} [expr {$n - 1}]]\n"
    foreach r [dict get $result rows] {
        set line "| [dict get $r n] | [dict get $r widths] |"
        foreach c $corners {
            append line [expr {$ring ? [ring_cells $r $c] : [chain_cells $r $c]}]
        }
        set acc [lmap p $pins {dict get $r access $p min}]
        append line [format " %.2f | %s | %s | %s |" [dict get $r area] [join $acc /] \
                         [score_text $ring [dict get $r score]] [kept_text $r]]
        append s "$line\n"
    }
    append s "\nChosen: [dict get $result best] (score [score_text $ring [dict get $result score]]).\n"
    return $s
}

proc fetsize::loop::moves_text {ring} {
    set t [::fetsize::tech tune]
    set s ""
    if {$ring} {
        append s "the main drive scaled by the best candidate's LSB over the target (LSB move); the "
        append s "bit widths scaled by their measured weights (bit weights move); "
    }
    append s "the last kept one-key move once more (repeated); one width moved by a seeded choice, "
    append s "[join [dict get $t steps] {, }] um by iteration (a finger count by 1)."
    return $s
}

proc fetsize::loop::score_text {ring sc} {
    num [expr {$ring ? "%.3f" : "%.1f"}] $sc
}

# A figure as text; an infinite one (no LSB, a rejected score) as "-".
# (Not through expr: it would drop the trailing zeros.)
proc fetsize::loop::num {fmt v} {
    if {$v in {Inf -Inf}} { return - }
    return [format $fmt $v]
}

proc fetsize::loop::kept_text {r} {
    set k [dict get $r kept]
    if {![dict exists $r why] || $k eq "start" && [dict get $r why] eq "start"} { return $k }
    if {$k eq "start"} { return [dict get $r why] }
    return "$k: [dict get $r why]"
}

proc fetsize::loop::chain_text {} {
    set t [::fetsize::tech tune]
    set s "the cell between two copies of itself (FO1, [expr {[dict get $t wire_cap] * 1e15}] fF "
    append s "wire on each output). Delay: mean of the middle stage's rise and fall (50 %); energy: its "
    append s "supply energy per transition. Score (lower is better): [::fetsize::score::formula] "
    append s "(tech/tune.tcl)."
    return $s
}

proc fetsize::loop::ring_text {cell} {
    set c [::fetsize::codes::settings $cell]
    set w [dict get [::fetsize::tech tune] ring]
    set n [expr {1 << [llength [dict get $c bits]]}]
    set s "the code-to-period ring (tcl/codes.tcl): [dict get $c start] and [dict get $c stages] stages "
    set wire [dict get $c wire_cap]
    append s "of the cell, every stage at the same code, "
    append s "[expr {$wire > 0 ? "[expr {$wire * 1e15}] fF on each ring node" : "no wire"}]; one session runs all $n codes ([expr {[dict get $c tstep] * 1e12}] ps step; the "
    append s "period over [dict get $c measure] whole cycle(s) after [dict get $c settle] skipped). P0/P[expr {$n - 1}]: "
    append s "the period at codes 0 and [expr {$n - 1}]; LSB = (P0 - P[expr {$n - 1}]) / [expr {$n - 1}]; "
    append s "DNL of a step = step / LSB - 1, worst |DNL| over the steps; margin = smallest step / LSB; "
    append s "E: energy per transition of a trim stage (supply charge x VDD over the measured periods / "
    append s "transitions, mean over codes). A ring not strictly monotonic at a corner is rejected. "
    append s "Score (lower is better): [dict get $w w_dnl] x worst-corner |DNL| + [dict get $w w_lsb] x "
    append s "|ln(LSB at [dict get $w lsb_corner] / [::fetsize::score::lsb_target $cell] ps)| + "
    append s "[dict get $w w_energy] x mean over corners of ln(E / 1 fJ) + [dict get $w w_area] x ln(area / 1 um2)."
    return $s
}

proc fetsize::loop::chain_cells {r c} {
    if {![dict exists $r figs $c]} { return " - | - |" }
    set f [dict get $r figs $c]
    format " %.1f / %.1f | %.2f |" [expr {[dict get $f tr] * 1e12}] \
        [expr {[dict get $f tf] * 1e12}] [expr {[dict get $f e] * 1e15}]
}

proc fetsize::loop::ring_cells {r c} {
    if {![dict exists $r figs $c]} { return " - | - | - | - | - |" }
    set f [dict get $r figs $c]
    set p [dict get $f periods]
    set d [dict get $f worst_dnl]
    set m [dict get $f margin]
    format " %.1f / %.1f | %.2f | %s | %s | %.2f |" [expr {[lindex $p 0] * 1e12}] \
        [expr {[lindex $p end] * 1e12}] [expr {[dict get $f lsb] * 1e12}] \
        [num %.3f $d] [num %.3f $m] [expr {[dict get $f e] * 1e15}]
}

proc fetsize::cmd::tune {args} {
    set t [::fetsize::tech tune]
    set o [::fetsize::parse_args tune [list -cell !required -start {} \
              -iterations [dict get $t iterations] -seed [dict get $t seed] -srcdir ""] $args]
    set cell [dict get $o cell]
    set src [dict get $o srcdir]
    if {$src eq ""} { set src [::fetsize::cell_dir $cell] }
    set n [dict get $o iterations]
    if {![string is integer -strict $n] || $n < 0} {
        ::fetsize::fail 0903 "tune: -iterations must be a count >= 0, not '$n'"
    }
    if {![string is integer -strict [dict get $o seed]]} {
        ::fetsize::fail 0904 "tune: -seed must be an integer, not '[dict get $o seed]'"
    }
    foreach f [list $cell.tcl $cell.cdl] {
        if {![file exists [file join $src $f]]} {
            ::fetsize::fail 0905 "tune: -srcdir '$src' has no $f to write the widths back into"
        }
    }
    set r [::fetsize::loop::run $cell $n [dict get $o seed] [dict get $o start]]
    ::fetsize::loop::writeback $cell $r $src
    puts "$cell: chose [dict get $r best] (score [format %.1f [dict get $r score]]); wrote $src"
}
