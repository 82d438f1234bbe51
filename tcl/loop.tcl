# The width loop. For each candidate: paint, extract R+C per corner, one
# ngspice session per corner, score delay, energy, area and pin access;
# then move one width (seeded choice, coarse-to-fine steps) and keep the
# move if the score improves. The count of candidates is fixed.

namespace eval fetsize::loop {}

# Evaluate one width dict in its own run folder (over: floorplan overrides).
# A candidate whose control pin is short of access points is rejected
# before any simulation.
proc fetsize::loop::evaluate {cell widths dir {over {}}} {
    upvar #0 ::${cell}::cell geom
    set r [::fetsize::extract::paint $cell $widths $dir $over]
    set acc [::fetsize::access::of_layout $cell $dir]
    set short [::fetsize::access::short $acc [dict get $geom control] \
                   [dict get [::fetsize::tech tune] access_min]]
    set f [dict get $r shapes frame]
    set area [expr {[dict get $f width] * [dict get $f height]}]
    set e [dict create widths [dict get $r widths] area $area access $acc short $short]
    if {[llength $short]} {
        return [dict merge $e {figs {} score Inf}]
    }
    set figs [dict create]
    foreach corner [::fetsize::corners 1] {
        set nl [::fetsize::extract::rc $cell $dir $corner]
        dict set figs $corner [::fetsize::score::corner $cell $nl $corner [dict get $geom bench] $dir]
    }
    return [dict merge $e [dict create figs $figs score [::fetsize::score::value $figs $area]]]
}

# Evaluate a layout already in dir (a copy edited by hand or by a test) as
# evaluate does a painted candidate: the same access gate, then R+C per
# corner and the score; the area is the layout's own boundary. widths only
# label the result.
proc fetsize::loop::evaluate_layout {cell dir {widths {}}} {
    ::fetsize::extract::load_cell $cell
    upvar #0 ::${cell}::cell geom
    set v [::fetsize::access::view $cell $dir]
    set acc [::fetsize::access::of_view $v]
    set short [::fetsize::access::short $acc [dict get $geom control] \
                   [dict get [::fetsize::tech tune] access_min]]
    set area [expr {[dict get $v w] * [dict get $v h]}]
    set e [dict create widths $widths area $area access $acc short $short]
    if {[llength $short]} {
        return [dict merge $e {figs {} score Inf}]
    }
    set figs [dict create]
    foreach corner [::fetsize::corners 1] {
        set nl [::fetsize::extract::rc $cell $dir $corner]
        dict set figs $corner [::fetsize::score::corner $cell $nl $corner [dict get $geom bench] $dir]
    }
    return [dict merge $e [dict create figs $figs score [::fetsize::score::value $figs $area]]]
}

# The next candidate: one width moved by the step of this iteration, in a
# seeded direction, clamped to the cell's range and the grid.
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

# Run the loop. Returns {best ... rows {...}} and writes nothing to the
# sources (see writeback).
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
    set rows [list [dict merge $e {n 0 kept start}]]
    set score [dict get $e score]
    for {set i 1} {$i <= $iterations} {incr i} {
        set step [lindex $steps [expr {min(($i - 1) * [llength $steps] / max($iterations, 1), [llength $steps] - 1)}]]
        set cand [propose $best [dict get $geom ranges] $step $seen]
        if {$cand eq ""} continue   ;# every move of this step was tried: next step
        lappend seen $cand
        set e [evaluate $cell $cand [::fetsize::run_dir $cell tune/$i]]
        set kept no
        if {[llength [dict get $e short]]} {
            set kept rejected
        } elseif {[dict get $e score] < $score} {
            set kept yes
            set best $cand
            set score [dict get $e score]
        }
        lappend rows [dict merge $e [dict create n $i kept $kept]]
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

proc fetsize::loop::report {cell result} {
    set corners [::fetsize::corners 1]
    set s "# $cell: width tuning\n\n"
    append s "Made by `make tune CELL=$cell`: [dict get $result iterations] iterations after the start "
    append s "point ([expr {[llength [dict get $result rows]] - 1}] candidates evaluated; an iteration whose "
    append s "every move was already tried evaluates none), seed [dict get $result seed]. Each candidate is "
    append s "painted, extracted with R and C "
    append s "in each corner's Magic extract style and simulated in one ngspice session per corner: "
    append s "the cell between two copies of itself (FO1, [expr {[dict get [::fetsize::tech tune] wire_cap] * 1e15}] fF "
    append s "wire on each output). Delay: mean of the middle stage's rise and fall (50 %); energy: its "
    append s "supply energy per transition. Score (lower is better): [::fetsize::score::formula] "
    append s "(tech/tune.tcl). A candidate whose control pin has fewer than "
    append s "[dict get [::fetsize::tech tune] access_min] access points is rejected.\n\n"
    set hdr "| # | widths (um) |"
    foreach c $corners { append hdr " $c tr/tf (ps) | E (fJ) |" }
    append hdr " area (um2) | access A/EN (worst) | score | kept |"
    append s "$hdr\n|[string repeat { --- |} [expr {6 + 2 * [llength $corners]}]]\n"
    foreach r [dict get $result rows] {
        set line "| [dict get $r n] | [dict get $r widths] |"
        foreach c $corners {
            if {![dict exists $r figs $c]} { append line " - | - |"; continue }
            set f [dict get $r figs $c]
            append line [format " %.1f / %.1f | %.2f |" [expr {[dict get $f tr] * 1e12}] \
                             [expr {[dict get $f tf] * 1e12}] [expr {[dict get $f e] * 1e15}]]
        }
        set acc [lmap p {A EN} {dict get $r access $p min}]
        set sc [dict get $r score]
        append line [format " %.2f | %s | %s | %s |" [dict get $r area] [join $acc /] \
                         [expr {$sc eq "Inf" ? "-" : [format %.1f $sc]}] [dict get $r kept]]
        append s "$line\n"
    }
    append s "\nChosen: [dict get $result best] (score [format %.1f [dict get $result score]]).\n"
    return $s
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
