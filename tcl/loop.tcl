# The width loop. Candidates go in batches (tcl/batch.tcl): each painted
# and extracted R+C per corner in its own run folder, a worker each, the
# batch simulated together in one ngspice session per corner (the corners
# at once), each scored by the cell's bench (tcl/score.tcl) with its pin
# access. A batch is formed from the best so far: the informed moves first
# -- a trim cell's main drive scaled by its LSB against the target
# (lsb_move), its bit widths rescaled by their measured weights in the best
# ring (bit_move), the last kept one-key move once more (again) -- then
# seeded one-key moves (coarse-to-fine steps; an integer key such as a
# finger count by whole steps); the best of the batch is kept if it lowers
# the score. The count of candidates is fixed. One progress line per
# candidate.

namespace eval fetsize::loop {}

# Evaluate one width dict in its own run folder.
proc fetsize::loop::evaluate {cell widths dir} {
    set r [::fetsize::extract::paint $cell $widths $dir]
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

# The gates and the score of a candidate laid out in dir, alone, with its
# pin access acc. A candidate whose control pin is short of access points is
# rejected before any simulation; a ring that is not strictly monotonic
# after it. Returns {widths area access short figs score why}: why lists
# the reasons of a rejection (score Inf).
proc fetsize::loop::judge {cell dir widths area acc} {
    set e [record $cell $widths $area $acc]
    if {[llength [dict get $e short]]} { return $e }
    set figs [::fetsize::score::figures $cell $dir]
    dict set e elmore [::fetsize::elmore::bench $cell $dir]
    return [verdict $cell $e $figs]
}

# A candidate's record before simulation, rejected (score Inf) when its
# control pins are short of access points.
proc fetsize::loop::record {cell widths area acc} {
    set short [gate $cell $acc]
    set e [dict create widths $widths area $area access $acc short $short]
    if {[llength $short]} { return [dict merge $e [dict create figs {} score Inf why $short]] }
    return $e
}

# The record with its figures, the bench's rejections and the score.
proc fetsize::loop::verdict {cell e figs} {
    set why [::fetsize::score::reject $cell $figs]
    set score [expr {[llength $why] ? "Inf" : [::fetsize::score::value $cell $figs [dict get $e area]]}]
    return [dict merge $e [dict create figs $figs score $score why $why]]
}

# Evaluate a batch: cands is a list of {widths dir}, a run folder each;
# bdir the batch's run folder (its decks and sessions). Every candidate is
# painted and extracted at once (batch::prepare); those that pass the
# access gate are ordered by their Elmore estimates (order) and the first
# keep of them simulated together. Returns the records in cands' order; a
# candidate ranked out has no figs and `ranked` {rank of n}.
proc fetsize::loop::evaluate_batch {cell cands bdir {keep ""}} {
    set preps [::fetsize::batch::prepare $cell $cands]
    set es [lmap p $preps { record $cell [dict get $p widths] [dict get $p area] [dict get $p access] }]
    set live [lmap p $preps e $es { if {[llength [dict get $e short]]} continue; set p }]
    set live [order $cell $live]
    if {$keep eq ""} { set keep [llength $live] }
    set sim [lrange $live 0 [expr {$keep - 1}]]
    set figs [dict create]
    foreach p $sim f [::fetsize::batch::figures $cell $sim $bdir] { dict set figs [dict get $p dir] $f }
    set rank [dict create]
    set k 0
    foreach p $live { dict set rank [dict get $p dir] [list [incr k] [llength $live] [dict get $p estimate] [dict get $p elmore]] }
    return [lmap p $preps e $es {
        set d [dict get $p dir]
        if {[dict exists $rank $d]} {
            lassign [dict get $rank $d] r n est el
            dict set e elmore $el
            dict set e estimate $est
            dict set e ranked [list $r $n]
        }
        if {[dict exists $figs $d]} {
            verdict $cell $e [dict get $figs $d]
        } else { set e }   ;# rejected at the gate, or ranked out
    }]
}

# The hook between a batch's extraction and its simulation: the prepared
# candidates ({widths area access nets dir}, each dir holding its R+C
# netlists <cell>.<corner>.rc.spice) in the order they are simulated, by
# the score their Elmore estimate gives them (elmore::score), each figure
# scaled by the gap ngspice / Elmore measured on the best candidate so far
# (the variable gap, set by run). Each gets elmore (the raw estimate) and
# estimate (that score).
proc fetsize::loop::order {cell preps} {
    variable gap
    if {![info exists gap]} { set gap {} }
    set out {}
    foreach p $preps {
        set el [::fetsize::elmore::bench $cell [dict get $p dir]]
        set sc [::fetsize::elmore::score $cell [::fetsize::elmore::calibrate $el $gap] [dict get $p area]]
        lappend out [dict merge $p [dict create elmore $el estimate $sc]]
    }
    set i 0
    set keyed [lmap p $out { list [incr i] [dict get $p estimate] }]
    return [lmap k [lsort -real -index 1 $keyed] { lindex $out [expr {[lindex $k 0] - 1}] }]
}

# The next candidate: one key moved by step (a key with whole-number
# bounds, a finger count, by 1), in a seeded direction, clamped to the
# cell's range and the grid; after as many seeded tries as the keys have
# directions, every key and direction in order. Empty when every such move
# was tried (is in seen).
proc fetsize::loop::propose {best ranges step seen} {
    set keys [lsort [dict keys $ranges]]
    for {set try 0} {$try < 2 * [llength $keys]} {incr try} {
        set k [lindex $keys [expr {int(rand() * [llength $keys])}]]
        set dir [expr {rand() < 0.5 ? -1 : 1}]
        foreach d [list $dir [expr {-$dir}]] {
            set cand [moved $best $ranges $step $k $d]
            if {$cand ni $seen} { return $cand }
        }
    }
    foreach k $keys {
        foreach d {1 -1} {
            set cand [moved $best $ranges $step $k $d]
            if {$cand ni $seen} { return $cand }
        }
    }
    return ""
}

# best with key k moved by d steps (a key with whole-number bounds, a
# finger count, by whole ones), clamped to its range and the grid.
proc fetsize::loop::moved {best ranges step k d} {
    lassign [dict get $ranges $k] lo hi
    set st [expr {[string is integer -strict $lo] && [string is integer -strict $hi] ? 1 : $step}]
    set w [::fetsize::um [expr {min($hi, max($lo, [dict get $best $k] + $d * $st))}]]
    return [dict replace $best $k $w]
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

# The steps a candidate of index n of the count may take, coarse to fine:
# its own (the steps run coarse to fine over the count) and every finer one.
proc fetsize::loop::steps_of {n iterations} {
    set steps [dict get [::fetsize::tech tune] steps]
    lrange $steps [expr {min(($n - 1) * [llength $steps] / max($iterations, 1), [llength $steps] - 1)}] end
}

# The one place a batch's candidates are formed: candidates n, n+1 ... of
# the count, at most size of them and never past the count, each new (not
# in seen) and distinct. First the moves informed by the best candidate's
# record e (LSB, bit weights) and the last kept one-key move once more
# (repeated), then seeded one-key moves, each at its own step or, when
# every move of that step was tried, the next finer one. Returns a list of
# {n widths how}; shorter than asked when every one-key move from best was
# tried at every step.
proc fetsize::loop::proposals {cell best e last seen n iterations size {pool 1}} {
    upvar #0 ::${cell}::cell geom
    set ranges [dict get $geom ranges]
    set out {}
    set taken $seen
    set left [expr {$pool * min($size, $iterations - $n + 1)}]
    foreach {how cand} [list LSB [lsb_move $cell $e $ranges] "bit weights" [bit_move $cell $e $ranges] \
                            repeated [again $best $last $ranges $seen]] {
        if {[llength $out] >= $left} break
        if {$cand eq "" || $cand in $taken} continue
        lappend out [list [expr {$n + [llength $out]}] $cand $how]
        lappend taken $cand
    }
    while {[llength $out] < $left} {
        set k [expr {$n + [llength $out]}]
        set cand ""
        foreach st [steps_of $k $iterations] {
            set cand [propose $best $ranges $st $taken]
            if {$cand ne ""} break
        }
        if {$cand eq ""} break
        lappend out [list $k $cand seeded]
        lappend taken $cand
    }
    return $out
}

# Run the loop: the start point alone, then batches of at most `size`
# candidates until `iterations` candidates are evaluated (or no move from
# the best is left untried). Returns {best ... rows {...}} and writes
# nothing to the sources (see writeback). Each row has n (its index in the
# count), kept (start, yes, no, rejected) and why.
proc fetsize::loop::run {cell iterations seed {start {}} {size 1}} {
    ::fetsize::extract::load_cell $cell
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
    variable gap [::fetsize::elmore::gap [dict get $e figs] [dict get $e elmore]]
    set pool [dict get [::fetsize::tech tune] elmore_pool]
    set last {}   ;# the last kept one-key move {key delta}
    set i 1
    set b 0
    while {$i <= $iterations} {
        # pool x the batch proposed, painted and extracted; the Elmore
        # estimate ranks them and the batch's worth is simulated
        set cands [proposals $cell $best $best_e $last $seen $i $iterations $size $pool]
        if {![llength $cands]} break   ;# every move from the best was tried
        incr b
        foreach c $cands { lappend seen [lindex $c 1] }
        set keep [expr {min($size, $iterations - $i + 1)}]
        set es [evaluate_batch $cell [lmap c $cands {
            list [lindex $c 1] [::fetsize::build_dir $cell run tune [lindex $c 0]]
        }] [::fetsize::run_dir $cell tune/b$b] $keep]
        # the count goes on by the candidates evaluated (simulated, or
        # rejected at the gate); those ranked out are reported unnumbered
        set cands [lmap c $cands e $es {
            if {[dict exists $e figs]} { lset c 0 $i; incr i } else { lset c 0 - }
            set c
        }]
        # the batch's lowest score, if it lowers the best so far
        set win -1
        set low $score
        foreach c $cands e $es {
            if {![dict exists $e figs]} continue
            if {![llength [dict get $e why]] && [dict get $e score] < $low} {
                set low [dict get $e score]
                set win [lsearch -exact $cands $c]
            }
        }
        set from $best
        set prev $score
        if {"repeated" in [lmap c $cands { lindex $c 2 }]} { set last {} }   ;# a repeat is tried once
        foreach c $cands e $es {
            lassign $c n cand how
            if {![dict exists $e figs]} {
                lassign [dict get $e ranked] r nr
                set kept "ranked out"
                set why [format "%s move: not simulated, Elmore estimate %s, rank %d of %d" $how [num %.3f [dict get $e estimate]] $r $nr]
            } elseif {[llength [dict get $e why]]} {
                set kept rejected
                set why [join [dict get $e why] {; }]
            } elseif {[lsearch -exact $cands $c] == $win} {
                set kept yes
                set why "$how move: lower score than the best so far"
                set last [expr {$how in {"bit weights" LSB} ? {} : [delta $from $cand]}]
                set best $cand
                set best_e $e
                set score [dict get $e score]
                set gap [::fetsize::elmore::gap [dict get $e figs] [dict get $e elmore]]
            } elseif {[dict get $e score] < $prev} {
                set kept no
                set why "$how move: lower score than the best so far, but not the lowest of its batch"
            } else {
                set kept no
                set why "$how move: score not lower than the best"
            }
            if {![dict exists $e score]} { dict set e score Inf }
            lappend rows [dict merge $e [dict create n $n kept $kept why $why]]
            progress $cell $n $iterations $e "$kept: $why"
        }
    }
    return [dict create best $best score $score rows $rows seed $seed iterations $iterations batch $size]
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
    set kind [::fetsize::score::kind [dict get $geom bench]]
    set ring [expr {$kind eq "ring"}]
    set s "# $cell: width tuning\n\n"
    append s "Made by `make tune CELL=$cell`: [dict get $result iterations] iterations after the start "
    set out [llength [lsearch -all -exact [lmap r [dict get $result rows] {dict get $r n}] -]]
    append s "point ([expr {[llength [dict get $result rows]] - 1 - $out}] candidates evaluated, $out more ranked out by "
    append s "their Elmore estimates; fewer when every "
    append s "move from the best was tried), seed [dict get $result seed], in batches of "
    append s "[dict get $result batch] (the best of a batch kept if it lowers the score). Each candidate is "
    append s "painted, extracted with R and C "
    append s "in each corner's Magic extract style and simulated "
    set size [dict get $result batch]
    set per [::fetsize::batch::per_session $cell $size]
    append s [expr {$per == 1 ? "in one ngspice session per corner of its own (a batch's sessions at once): "
                    : $per >= $size ? "with the rest of its batch in one ngspice session per corner: "
                    : "with at most [expr {$per - 1}] others of its batch in one ngspice session per corner: "}]
    # a kind may describe itself and give its own columns (K::text,
    # K::columns, K::cells: tcl/tdc.tcl)
    set ns [::fetsize::score::ns $cell]
    set own [expr {[info commands ${ns}::cells] ne ""}]
    append s [switch -- $kind { ring { ring_text $cell } line { line_text } default {
        expr {[info commands ${ns}::text] ne "" ? [${ns}::text] : [chain_text]} } }]
    append s " Moves, the first one not yet tried: [moves_text $ring]"
    append s " A candidate whose control pin has fewer than "
    append s "[dict get $t access_min] access points is rejected.\n\n"
    append s [elmore_text $ring]
    set corners [::fetsize::corners 1]
    set pins [dict get $geom control]
    set cols [expr {$ring ? {P0/P15 (ps) | Elmore P0/P15 (ps)} : {tr/tf (ps) | Elmore tr/tf (ps)}}]
    set more [expr {$ring ? {LSB (ps) | worst DNL (LSB) | margin (LSB) | E (fJ)} : $own ? [${ns}::columns] : {E (fJ)}}]
    set hdr "| # | widths (um) |"
    foreach c $corners { append hdr " $c $cols | $more |" }
    append hdr " area (um2) | access [join $pins /] (worst) | score | kept |"
    set n [llength [regexp -all -inline {\|} $hdr]]
    append s "$hdr\n|[string repeat { --- |} [expr {$n - 1}]]\n"
    foreach r [dict get $result rows] {
        set line "| [dict get $r n] | [dict get $r widths] |"
        foreach c $corners {
            append line [expr {$ring ? [ring_cells $r $c] : $own ? [${ns}::cells $r $c] : [chain_cells $r $c]}]
        }
        set acc [lmap p $pins {dict get $r access $p min}]
        append line [format " %.2f | %s | %s | %s |" [dict get $r area] [join $acc /] \
                         [score_text [expr {$kind ne {chain}}] [dict get $r score]] [kept_text $r]]
        append s "$line\n"
    }
    append s "\nChosen: [dict get $result best] (score [score_text [expr {$kind ne {chain}}] [dict get $result score]]).\n"
    append s [gap_text $result $ring]
    return $s
}

# How the Elmore estimate is made and used, for the report.
proc fetsize::loop::elmore_text {ring} {
    set t [::fetsize::tech tune]
    set s "Elmore (tcl/elmore.tcl): each candidate's R+C netlist at each corner, before any simulation, "
    append s "switch-level stages timed by the Elmore delay of their conducting network (device resistance "
    append s "and gate, junction and overlap capacitance per um measured from the kit's models by ngspice, "
    append s "AD/PD and wiring capacitance from the extraction), the bench's loads (the next stage's input "
    append s "net); [expr {$ring ? {the ring's period at the first and the last code} : {the bench arc's output edges}}]. "
    append s "Each step proposes [dict get $t elmore_pool] x the batch, ranks them by the score their Elmore "
    append s "figures give (scaled by the gap ngspice / Elmore of the best candidate so far) and simulates the "
    append s "batch's worth of the best ranked; the rest are listed as ranked out.\n\n"
    return $s
}

# The gap between Elmore and ngspice on the chosen candidate.
proc fetsize::loop::gap_text {result ring} {
    set best [dict get $result best]
    foreach r [dict get $result rows] {
        if {[dict get $r widths] ne $best || ![dict exists $r elmore] || ![dict size [dict get $r figs]]} continue
        set parts {}
        dict for {c f} [dict get $r figs] {
            set el [dict get $r elmore $c]
            if {$ring} {
                set p [dict get $f periods]
                lappend parts [format "%s P0 %.2f, P%d %.2f, LSB %.2f" $c \
                    [expr {[lindex [dict get $el periods] 0] / [lindex $p 0]}] [expr {[llength $p] - 1}] \
                    [expr {[lindex [dict get $el periods] 1] / [lindex $p end]}] [expr {[dict get $el lsb] / [dict get $f lsb]}]]
            } else {
                lappend parts [format "%s rise %.2f, fall %.2f" $c [expr {[dict get $el tr] / [dict get $f tr]}] \
                    [expr {[dict get $el tf] / [dict get $f tf]}]]
            }
        }
        return "Elmore over ngspice at the chosen widths: [join $parts {; }].\n"
    }
    return ""
}

proc fetsize::loop::line_text {} {
    set s "the delay-line bench (tcl/line.tcl, tech/line.tcl): [::fetsize::line::data units] units in a line, "
    append s "the first two passing the edge on (S = 1), the third turning it back, the fourth its load; the "
    append s "second measured on its own supply. tr/tf: its unit delay for a rising / falling edge, forward "
    append s "(IN -> FO) plus return (RI -> RO), 50 %; E: its supply energy per output transition. Score "
    append s "(lower is better): [::fetsize::line::formula]."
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
    set el [expr {[dict exists $r elmore $c] ? [format "%.1f / %.1f" [expr {[dict get $r elmore $c tr] * 1e12}] \
                                                    [expr {[dict get $r elmore $c tf] * 1e12}]] : "-"}]
    if {![dict exists $r figs $c]} { return " - | $el | - |" }
    set f [dict get $r figs $c]
    format " %.1f / %.1f | %s | %.2f |" [expr {[dict get $f tr] * 1e12}] \
        [expr {[dict get $f tf] * 1e12}] $el [expr {[dict get $f e] * 1e15}]
}

proc fetsize::loop::ring_cells {r c} {
    set el [expr {[dict exists $r elmore $c] ? [format "%.1f / %.1f" [expr {[lindex [dict get $r elmore $c periods] 0] * 1e12}] \
                                                    [expr {[lindex [dict get $r elmore $c periods] 1] * 1e12}]] : "-"}]
    if {![dict exists $r figs $c]} { return " - | $el | - | - | - | - |" }
    set f [dict get $r figs $c]
    set p [dict get $f periods]
    set d [dict get $f worst_dnl]
    set m [dict get $f margin]
    format " %.1f / %.1f | %s | %.2f | %s | %s | %.2f |" [expr {[lindex $p 0] * 1e12}] \
        [expr {[lindex $p end] * 1e12}] $el [expr {[dict get $f lsb] * 1e12}] \
        [num %.3f $d] [num %.3f $m] [expr {[dict get $f e] * 1e15}]
}

proc fetsize::cmd::tune {args} {
    set t [::fetsize::tech tune]
    set o [::fetsize::parse_args tune [list -cell !required -start {} \
              -iterations [dict get $t iterations] -seed [dict get $t seed] \
              -batch [dict get $t batch] -srcdir ""] $args]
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
    set size [dict get $o batch]
    if {![string is integer -strict $size] || $size < 1} {
        ::fetsize::fail 0906 "tune: -batch must be a count >= 1 (candidates evaluated together), not '$size'"
    }
    foreach f [list $cell.tcl $cell.cdl] {
        if {![file exists [file join $src $f]]} {
            ::fetsize::fail 0905 "tune: -srcdir '$src' has no $f to write the widths back into"
        }
    }
    set r [::fetsize::loop::run $cell $n [dict get $o seed] [dict get $o start] $size]
    ::fetsize::loop::writeback $cell $r $src
    puts "$cell: chose [dict get $r best] (score [format %.1f [dict get $r score]]); wrote $src"
}
